import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
COCOTB_DIR = ROOT / "tests" / "cocotb"
SOURCES = ["serial_divide.sv", "regs.sv", "band_search.sv", "retime_cal.sv", "sequencer.sv",
           "loop_filter.sv", "lock_detect.sv", "metsync_logic.sv"]
TOP = "metsync_logic"
MODULE = "logic_cases"
RESET_TEST = "reset_outputs"


def parse_results(path):
    """[(name, passed, message)] for every test case in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"results file {path} does not parse: {error}") from error
    results = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"a test case in {path} has no name")
        problems = case.findall("failure") + case.findall("error")
        skipped = case.findall("skipped")
        if skipped:
            raise ValueError(f"test case {name} was skipped")
        message = " ".join((problem.get("message") or problem.text or "").strip() for problem in problems)
        results.append((name, not problems, message))
    if not results:
        raise ValueError(f"no test cases in {path}")
    return results


def read_reset(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"the reset test wrote no result at {path}")
    value = json.loads(path.read_text()).get("reset_unknown_outputs")
    if not isinstance(value, int) or value < 0:
        raise ValueError(f"reset result {value!r} is not a count")
    return value


def run(work):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        from cocotb.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the path")
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    reset = work / "reset.json"
    for stale in (results, reset):
        stale.unlink(missing_ok=True)

    for path in (ROOT, COCOTB_DIR):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    os.environ["PYTHONPATH"] = os.pathsep.join([str(ROOT), str(COCOTB_DIR), os.environ.get("PYTHONPATH", "")])

    runner = get_runner("icarus")
    runner.build(sources=[RTL / name for name in SOURCES], hdl_toplevel=TOP, build_dir=work,
                 always=True, timescale=("1ns", "1ps"), log_file=work / "build.log")
    try:
        runner.test(hdl_toplevel=TOP, test_module=MODULE, build_dir=work, test_dir=work,
                    results_xml=str(results), seed=1, extra_env={"LOGIC_RESET_RESULT": str(reset)},
                    log_file=work / "simulation.log")
    except SystemExit:
        # failed cases end the runner this way; the results file tells them apart from a crash
        pass
    return parse_results(results), read_reset(reset)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")) / "cocotb"
    try:
        results, reset_unknown = run(work)
    except (RuntimeError, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    cases = [result for result in results if result[0] != RESET_TEST]
    if len(cases) + 1 != len(results):
        print("logic bench: the reset test did not run", file=sys.stderr)
        return 1
    for name, passed, message in cases:
        print(f"case {name}: {'pass' if passed else 'miss, ' + message}")
    print(f"failures = {sum(not passed for _, passed, _ in cases)}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknown_outputs = {reset_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
