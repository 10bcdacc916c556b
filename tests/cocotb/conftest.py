# these modules run inside the simulator through tests/test_rtl.py
collect_ignore_glob = ["test_*.py"]
