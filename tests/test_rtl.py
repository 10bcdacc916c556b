import sys
from pathlib import Path

import pytest

try:
    from cocotb_tools.runner import get_runner
    from cocotb_tools.check_results import get_results
except ImportError:
    from cocotb.runner import get_runner
    from cocotb.runner import get_results

ROOT = Path(__file__).resolve().parents[1]
COCOTB_DIR = ROOT / "tests" / "cocotb"
RTL = ROOT / "rtl"

LOOP_CTRL_PRESETS = {"BAND": 11, "FTW_INIT": 201, "DTC_CODE": 19, "N_DIV": 16,
                     "KP": 700, "KI": 900, "SAT": 22}

LOGIC_SOURCES = ["serial_divide.sv", "regs.sv", "band_search.sv", "retime_cal.sv", "sequencer.sv",
                 "loop_filter.sv", "lock_detect.sv", "metsync_logic.sv"]

BENCHES = {
    "loop_filter": (["loop_filter.sv"], {}),
    "lock_detect": (["lock_detect.sv"], {}),
    "loop_ctrl": (["loop_filter.sv", "lock_detect.sv", "loop_ctrl.sv"], LOOP_CTRL_PRESETS),
    "metsync_logic": (LOGIC_SOURCES, {}),
    "serial_divide": (["serial_divide.sv"], {}),
    "serial_divide_24": (["serial_divide.sv"], {"WIDTH": 24}),
}

# the simulator's Python imports the model and the cocotb modules
for path in (ROOT, COCOTB_DIR):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))


@pytest.mark.parametrize("top", sorted(BENCHES))
def test_rtl(top, tmp_path):
    sources, parameters = BENCHES[top]
    bench, top = top, top.removesuffix("_24")
    runner = get_runner("icarus")
    runner.build(
        sources=[RTL / name for name in sources],
        hdl_toplevel=top,
        parameters=parameters,
        build_dir=tmp_path / bench,
        always=True,
        timescale=("1ns", "1ps"),
    )
    environment = {f"LOOP_CTRL_{name}": str(value) for name, value in parameters.items()}
    results = runner.test(
        hdl_toplevel=top,
        test_module=f"test_{top}",
        build_dir=tmp_path / bench,
        test_dir=tmp_path / bench,
        seed=1,
        extra_env=environment,
    )
    count, failed = get_results(Path(results))
    assert count > 0, "no cocotb test ran"
    assert failed == 0, f"{failed} of {count} cocotb tests failed"
