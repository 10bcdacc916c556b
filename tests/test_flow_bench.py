import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402

SLOW = CASES / "flow_slow.rpt"
FAST = CASES / "flow_fast.rpt"
ROUTE_LOG = CASES / "flow_route.log"
DRC = CASES / "flow_drc.rpt"
POWER = CASES / "flow_power.rpt"
CELLS = CASES / "flow_cells.txt"
MODULES = CASES / "flow_modules.json"

# worst slacks in the excerpts, ns
SLOW_SETUP, SLOW_HOLD = -1.1408, 0.2236
FAST_SETUP, FAST_HOLD = 4.3102, 0.1636
FLOPS, CELL_AREA = 1410, 196988.9


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def slack_line(value, mark=None):
    mark = mark or ("VIOLATED" if value < 0 else "MET")
    return f"{value:.4f}   slack ({mark})"


def test_parse_corner_known_answer():
    assert flow_bench.parse_corner(SLOW, "slow") == pytest.approx((SLOW_SETUP, SLOW_HOLD), abs=1e-9)
    assert flow_bench.parse_corner(FAST, "fast") == pytest.approx((FAST_SETUP, FAST_HOLD), abs=1e-9)


def test_worst_over_corners_in_both_orders(tmp_path):
    # setup is worst at slow and hold at fast in the excerpts
    worst = (SLOW_SETUP, FAST_HOLD)
    assert flow_bench.worst_slacks({"slow": SLOW, "fast": FAST}) == pytest.approx(worst, abs=1e-9)
    assert flow_bench.worst_slacks({"fast": FAST, "slow": SLOW}) == pytest.approx(worst, abs=1e-9)

    # the other corner made the worse one, setup and hold alike
    fast = edited(tmp_path, FAST, slack_line(FAST_SETUP), slack_line(-2.25))
    slow = edited(tmp_path, SLOW, slack_line(SLOW_HOLD), slack_line(0.0125))
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow_bench.worst_slacks(reports) == pytest.approx((-2.25, 0.0125), abs=1e-9)


def test_negative_slack_stays_negative(tmp_path):
    assert flow_bench.parse_corner(SLOW, "slow")[0] == pytest.approx(-1.1408, abs=1e-9)
    slow = edited(tmp_path, SLOW, slack_line(SLOW_HOLD), slack_line(-0.5))
    assert flow_bench.parse_corner(slow, "slow")[1] == pytest.approx(-0.5, abs=1e-9)
    slow = edited(tmp_path, SLOW, slack_line(SLOW_HOLD), "-0.0000   slack (VIOLATED)")
    assert flow_bench.parse_corner(slow, "slow")[1] < 0


def test_report_of_the_wrong_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        flow_bench.parse_corner(FAST, "slow")
    with pytest.raises(ValueError, match="corner"):
        flow_bench.worst_slacks({"slow": FAST, "fast": SLOW})


def test_missing_corner_fails():
    for reports in ({"slow": SLOW}, {"fast": FAST}, {}):
        with pytest.raises(ValueError, match="no report for corner"):
            flow_bench.worst_slacks(reports)


@pytest.mark.parametrize("old, new", [
    (slack_line(SLOW_SETUP), "slack (VIOLATED)"),
    (slack_line(SLOW_SETUP), slack_line(SLOW_SETUP, "MET")),
    (slack_line(SLOW_HOLD), slack_line(SLOW_HOLD, "VIOLATED")),
    (slack_line(SLOW_HOLD), "0.2236   slack (M"),
    ("Path Type: min", "Path Type: mid"),
    ("Corner: slow\n", "\n"),
])
def test_garbled_report_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        flow_bench.parse_corner(edited(tmp_path, SLOW, old, new), "slow")


def test_report_without_hold_paths_fails(tmp_path):
    text = SLOW.read_text()
    path = tmp_path / "slow.rpt"
    path.write_text(text[:text.index("Path Type: min")].rsplit("Startpoint:", 1)[0])
    with pytest.raises(ValueError, match="hold"):
        flow_bench.parse_corner(path, "slow")


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow_bench.parse_corner(tmp_path / "absent.rpt", "slow")
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(ValueError):
        flow_bench.parse_corner(tmp_path / "empty.rpt", "slow")
    with pytest.raises(ValueError):
        flow_bench.worst_slacks({"slow": SLOW, "fast": tmp_path / "absent.rpt"})


def test_route_violations_known_answer():
    assert flow_bench.route_violations(ROUTE_LOG, DRC) == (1, 2)


def test_route_violations_take_the_last_counts(tmp_path):
    clean = tmp_path / "clean.rpt"
    clean.write_text("")
    log = tmp_path / "route.log"
    log.write_text(ROUTE_LOG.read_text() + "[INFO DRT-0199]   Number of violations = 0.\n"
                   "[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0 net violations.\n")
    assert flow_bench.route_violations(log, clean) == (0, 0)


def test_route_violations_refuse_missing_or_unequal_inputs(tmp_path):
    clean = tmp_path / "clean.rpt"
    clean.write_text("")
    with pytest.raises(ValueError, match="lists 0"):
        flow_bench.route_violations(ROUTE_LOG, clean)
    with pytest.raises(ValueError):
        flow_bench.route_violations(tmp_path / "absent.log", DRC)
    with pytest.raises(ValueError):
        flow_bench.route_violations(ROUTE_LOG, tmp_path / "absent.rpt")
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(ValueError, match="no violation count"):
        flow_bench.route_violations(log, DRC)


def test_route_violations_refuse_an_unfinished_or_unchecked_route(tmp_path):
    with pytest.raises(ValueError, match="did not complete"):
        flow_bench.route_violations(edited(tmp_path, ROUTE_LOG, "[INFO DRT-0198] Complete detail routing.\n", ""), DRC)
    with pytest.raises(ValueError, match="antenna"):
        flow_bench.route_violations(edited(tmp_path, ROUTE_LOG, "[INFO ANT-0002] Found 2 net violations.\n", ""), DRC)
    with pytest.raises(ValueError, match="unread line"):
        flow_bench.route_violations(edited(tmp_path, ROUTE_LOG, "violations = 619.", "violations = many."), DRC)
    with pytest.raises(ValueError, match="unread line"):
        flow_bench.route_violations(edited(tmp_path, ROUTE_LOG, "Found 2 net", "Found two net"), DRC)


def test_power_known_answer():
    assert flow_bench.total_power_mw(POWER) == pytest.approx(104.5668, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("1.045668e-01 100.0%", "2.091336e-01 100.0%"),
    ("1.045668e-01 100.0%", "1.045668e-01"),
    ("Total                4.201647e-02", "Total                4.201647e-02 garbled"),
    ("Total ", "Sum "),
])
def test_garbled_power_report_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        flow_bench.total_power_mw(edited(tmp_path, POWER, old, new))


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow_bench.total_power_mw(tmp_path / "absent.rpt")


def test_cell_summary_known_answer():
    assert flow_bench.cell_summary(CELLS) == (FLOPS, pytest.approx(CELL_AREA, abs=0.05))


@pytest.mark.parametrize("old, new", [
    (f"flops {FLOPS}", f"flops {FLOPS}\nflops {FLOPS}"),
    (f"flops {FLOPS}", "flops"),
    (f"flops {FLOPS}", ""),
    ("cell_area_um2", "area"),
])
def test_garbled_cell_summary_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        flow_bench.cell_summary(edited(tmp_path, CELLS, old, new))


def test_module_areas_known_answer():
    areas = flow_bench.module_areas(MODULES)
    assert areas["metsync_logic"] == pytest.approx(162776.1152)
    assert areas["search"] == pytest.approx(78992.0096)
    assert areas["search.divider"] == pytest.approx(3298.1632)
    assert areas["sequencing.divider"] == pytest.approx(3975.0624)
    assert len(areas) == 9


@pytest.mark.parametrize("old, new", [
    ('"area": 162776.1152}\n}', '"area": 81388.0576}\n}'),
    ('"area": 3298.1632', '"area": -3298.1632'),
    ('"area": 611.8368', '"cells": 611.8368'),
    ('"design"', '"top"'),
    ("$metsync_logic.sequencing.divider", "$metsync_logic.search.divider"),
    ("serial_divide$metsync_logic.sequencing.divider", "divider$metsync_logic.search.divider"),
    ("},\n \"design\"", "\n \"design\""),
])
def test_garbled_module_statistics_fail(tmp_path, old, new):
    with pytest.raises(ValueError):
        flow_bench.module_areas(edited(tmp_path, MODULES, old, new))


def test_missing_module_statistics_fail(tmp_path):
    with pytest.raises(ValueError):
        flow_bench.module_areas(tmp_path / "absent.json")


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow_bench.main() == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert flow_bench.main() == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    which = shutil.which
    monkeypatch.setattr(flow_bench.shutil, "which", lambda tool: None if tool == "openroad" else which(tool))
    assert flow_bench.main() == 1
    assert "openroad" in capsys.readouterr().err


@pytest.mark.parametrize("code", [2, 0])
def test_failed_flow_or_missing_reports_fail(tmp_path, monkeypatch, capsys, code):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow_bench.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setattr(flow_bench.subprocess, "run",
                        lambda *args, **kwargs: flow_bench.subprocess.CompletedProcess(args, code))
    assert flow_bench.main() == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_figures_are_printed_with_antenna_violations_in_the_route_count(monkeypatch, capsys):
    figures = {"setup": 0.21654, "hold": -0.0312, "drc": 2, "antenna": 3, "power": 12.3456, "flops": 1200,
               "area": 150000.4, "modules": {"metsync_logic": 140000.2, "search.divider": 2500.0}}
    monkeypatch.setattr(flow_bench, "run", lambda work: figures)
    assert flow_bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"setup_slack_ns": "0.2165", "hold_slack_ns": "-0.0312", "route_violations": "5",
                       "antenna_violations": "3", "flops": "1200", "cell_area_um2": "150000",
                       "logic_power_tt_mw": "12.346", "synth_area_metsync_logic_um2": "140000",
                       "synth_area_search_divider_um2": "2500"}


def test_flow_starts_without_an_outer_make():
    outer = {"MAKEFLAGS": " -j3 --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j3", "MAKELEVEL": "2",
             "FLOW_HOME": "flow", "PATH": "/bin"}
    assert flow_bench.flow_environment(outer) == {"FLOW_HOME": "flow", "PATH": "/bin"}
    assert outer["MAKELEVEL"] == "2"


def test_constraints_keep_the_clock_and_derate():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    assert "set period 20.0" in sdc
    assert "set_timing_derate -late -cell_delay 1.05" in sdc
    assert "set_timing_derate -early -cell_delay 0.95" in sdc
    config = (ROOT / "flow" / "config.mk").read_text()
    assert "export CORNERS = slow fast" in config
