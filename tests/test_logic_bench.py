import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start_16" classname="logic_cases" file="x.py" lineno="1" time="1.0"/>
    <testcase name="slips" classname="logic_cases" file="x.py" lineno="1" time="1.0">
      <failure message="CaseFailure: no relock after two slips"/>
    </testcase>
    <testcase name="reset_outputs" classname="logic_cases" file="x.py" lineno="1" time="0.1"/>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_parse_results_known_answer(tmp_path):
    results = logic_bench.parse_results(write(tmp_path, RESULTS))
    assert [(name, passed) for name, passed, _ in results] == [
        ("cold_start_16", True), ("slips", False), ("reset_outputs", True)]
    assert "no relock" in results[1][2]


def test_parse_results_error_counts_as_failure(tmp_path):
    text = RESULTS.replace('<failure message="CaseFailure: no relock after two slips"/>',
                           '<error message="crash"/>')
    results = logic_bench.parse_results(write(tmp_path, text))
    assert [passed for _, passed, _ in results] == [True, False, True]


@pytest.mark.parametrize("text", [
    "",
    "<testsuites><testsuite>",
    "<testsuites><testsuite name='all'></testsuite></testsuites>",
    "<testsuites><testsuite><testcase name='a'><skipped/></testcase></testsuite></testsuites>",
    "<testsuites><testsuite><testcase/></testsuite></testsuites>",
])
def test_parse_results_refuses_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        logic_bench.parse_results(write(tmp_path, text))


def test_parse_results_missing_file(tmp_path):
    with pytest.raises(ValueError):
        logic_bench.parse_results(tmp_path / "absent.xml")


def test_read_reset(tmp_path):
    assert logic_bench.read_reset(write(tmp_path, json.dumps({"reset_unknown_outputs": 3}), "r.json")) == 3
    assert logic_bench.read_reset(write(tmp_path, json.dumps({"reset_unknown_outputs": 0}), "r.json")) == 0
    for bad in ({}, {"reset_unknown_outputs": -1}, {"reset_unknown_outputs": "x"},
                {"reset_unknown_outputs": 1.5}):
        with pytest.raises(ValueError):
            logic_bench.read_reset(write(tmp_path, json.dumps(bad), "r.json"))
    with pytest.raises(ValueError):
        logic_bench.read_reset(tmp_path / "absent.json")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert "iverilog" in capsys.readouterr().err
