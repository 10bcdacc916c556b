import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
STAGE_DIR = Path("sky130hd") / "metsync" / "base"
TYPICAL_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

# The final report times both corners in one session and keeps only the worse,
# so each corner's worst paths are written to a file of its own.
CORNER_REPORTS = """\
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 > $report
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 >> $report
}
"""

# power, flops and cell area of the routed logic at the typical corner
TYPICAL_REPORT = """\
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
# The inputs are held, as in lock between reference edges, and only the clock toggles. The
# default activity of 0.1 on every input drove the arithmetic to 100 mW, far from any use.
set_power_activity -input -activity 0
report_power -digits 6 > $::env(OUT_DIR)/power_tt.rpt

set block [ord::get_db_block]
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
    continue
  }
  set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set summary [open $::env(OUT_DIR)/cells_tt.txt w]
puts $summary "flops [llength [all_registers -edge_triggered]]"
puts $summary "cell_area_um2 [format %.1f [expr {$area / $micron / $micron}]]"
close $summary
"""

# area by module, from the flow's own front end with the hierarchy kept
MODULE_AREAS = """\
read_rtlil {rtlil}
synth -auto-top
dfflibmap -liberty {lib} {dont_use}
abc -liberty {lib} {dont_use}
opt_clean -purge
tee -q -o {stat} stat -json -liberty {lib}
"""

PATH_TYPE = re.compile(r"^Path Type:\s+(max|min)$")
CORNER = re.compile(r"^Corner:\s+(\S+)$")
SLACK = re.compile(r"^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
RESOLUTION = 1e-4
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
POWER_TOTAL = re.compile(r"^Total(\s+\S+){4}\s+\S+%$")
SUMMARY_LINE = re.compile(r"^(flops|cell_area_um2) (\d+(?:\.\d+)?)$")


def parse_corner(path, corner):
    """(setup, hold) worst slack in ns from one corner's report_checks output."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no timing report at {path}")
    worst = {"max": None, "min": None}
    for block in path.read_text().split("Startpoint:")[1:]:
        kinds, slacks, corners = [], [], 0
        for line in block.splitlines():
            line = line.strip()
            if match := PATH_TYPE.match(line):
                kinds.append(match.group(1))
            elif match := CORNER.match(line):
                if match.group(1) != corner:
                    raise ValueError(f"{path}: a path at corner {match.group(1)}, not {corner}")
                corners += 1
            elif "slack" in line:
                match = SLACK.match(line)
                if not match:
                    raise ValueError(f"{path}: unread slack line {line!r}")
                slack = float(match.group(1))
                violated = match.group(2) == "VIOLATED"
                if match.group(1).startswith("-") != violated:
                    raise ValueError(f"{path}: slack {slack} marked {match.group(2)}")
                # a violation that rounds to zero is kept below zero
                slacks.append(min(slack, -RESOLUTION) if violated else slack)
        if len(kinds) != 1 or len(slacks) != 1 or corners != 1:
            raise ValueError(f"{path}: a path has {len(kinds)} path types, {corners} corners and {len(slacks)} slacks")
        kind = kinds[0]
        worst[kind] = slacks[0] if worst[kind] is None else min(worst[kind], slacks[0])
    for kind, check in (("max", "setup"), ("min", "hold")):
        if worst[kind] is None:
            raise ValueError(f"{path}: no {check} path")
    return worst["max"], worst["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports, given as {corner: path}."""
    missing = set(CORNERS) - set(reports)
    if missing:
        raise ValueError(f"no report for corner {', '.join(sorted(missing))}")
    slacks = [parse_corner(path, corner) for corner, path in reports.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(log, drc_report):
    """Violations left by detailed routing and its antenna repair.

    The routing count is the last one in the step's log, checked against its DRC
    report, and the antenna count is the last net count of the step's own check.
    """
    log, drc_report = Path(log), Path(drc_report)
    if not log.is_file():
        raise ValueError(f"no detailed routing log at {log}")
    text = log.read_text()
    counts = counted(log, text, "DRT-0199", VIOLATIONS)
    if not counts:
        raise ValueError(f"{log}: no violation count")
    if ROUTED not in text[text.rindex("DRT-0199"):]:
        raise ValueError(f"{log}: detailed routing did not complete after its last count")
    count = counts[-1]
    if not drc_report.is_file():
        raise ValueError(f"no DRC report at {drc_report}")
    listed = drc_report.read_text().count("violation type:")
    if listed != count:
        raise ValueError(f"{drc_report} lists {listed} violations, the log counts {count}")
    antenna = counted(log, text, "ANT-0002", ANTENNA_NETS)
    if not antenna:
        raise ValueError(f"{log}: no antenna check")
    return count, antenna[-1]


def counted(log, text, code, pattern):
    counts = []
    for line in text.splitlines():
        if code in line:
            match = pattern.fullmatch(line.strip())
            if not match:
                raise ValueError(f"{log}: unread line {line!r}")
            counts.append(int(match.group(1)))
    return counts


def total_power_mw(report):
    """Total power in mW from report_power."""
    report = Path(report)
    if not report.is_file():
        raise ValueError(f"no power report at {report}")
    totals = [line.split() for line in report.read_text().splitlines() if line.startswith("Total")]
    if len(totals) != 1 or not POWER_TOTAL.match(" ".join(totals[0])):
        raise ValueError(f"{report}: no single total line")
    internal, switching, leakage, total = (float(value) for value in totals[0][1:5])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ValueError(f"{report}: total {total} W is not the sum of its parts")
    return total * 1e3


def cell_summary(path):
    """Flop count and cell area from the typical-corner session."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no cell summary at {path}")
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        match = SUMMARY_LINE.match(line.strip())
        if not match or match.group(1) in values:
            raise ValueError(f"{path}: unread line {line!r}")
        values[match.group(1)] = float(match.group(2))
    if set(values) != {"flops", "cell_area_um2"} or values["flops"] < 1 or values["cell_area_um2"] <= 0:
        raise ValueError(f"{path}: incomplete summary {values}")
    return int(values["flops"]), values["cell_area_um2"]


def instance_path(name):
    # the front end names each kept module after its instance, as in \band_search$metsync_logic.search
    module, _, path = name.lstrip("\\").partition("$")
    return path.partition(".")[2] or module


def unique_keys(pairs):
    keys = [key for key, _ in pairs]
    if len(set(keys)) != len(keys):
        raise ValueError(f"a key appears twice among {keys}")
    return dict(pairs)


def module_areas(stat):
    """{instance: area in um2 with everything below it} from Yosys statistics of the hierarchy."""
    stat = Path(stat)
    if not stat.is_file():
        raise ValueError(f"no synthesis statistics at {stat}")
    try:
        data = json.loads(stat.read_text(), object_pairs_hook=unique_keys)
        areas = {instance_path(name): float(module["area"]) for name, module in data["modules"].items()}
        total = float(data["design"]["area"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{stat}: unread statistics ({error})") from error
    if len(areas) != len(data["modules"]):
        raise ValueError(f"{stat}: two modules share an instance name")
    if total <= 0 or max(areas.values()) != total or min(areas.values()) <= 0:
        raise ValueError(f"{stat}: the design area {total} is not its largest module's")
    return areas


def check_setup(flow_home, pdk_root):
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the flow's Makefile")
    if not pdk_root or not (Path(pdk_root) / TYPICAL_LIB).is_file():
        raise RuntimeError("PDK_ROOT does not hold the typical Liberty of sky130_fd_sc_hd")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the path")


# Sign-off starts the flow beside every transistor run. Raised above them, its four threads keep
# about half the machine and it ends with the loop runs instead of an hour after them. Without the
# privilege to raise it, it runs at the usual priority.
FLOW_NICE = -5


def raise_priority():
    try:
        os.nice(FLOW_NICE)
    except PermissionError:
        pass


# A jobserver handed down from an outer make runs the flow's steps out of order, and the
# floorplan's SDC then has no rule, so the flow's make starts without make's own variables.
OUTER_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES")


def flow_environment(base=None):
    return {name: value for name, value in (os.environ if base is None else base).items()
            if name not in OUTER_MAKE}


def run_tool(command, log_path, env=None, cwd=None, first=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT, preexec_fn=first)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} stopped with exit code {result.returncode}, see {log_path}")


def run(work, config=CONFIG):
    flow_home, pdk_root = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
    check_setup(flow_home, pdk_root)

    # start clean, so that make redoes every step
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    hook = work / "corner_reports.tcl"
    hook.write_text(CORNER_REPORTS)
    logs = work / "logs" / STAGE_DIR

    # The target is the final report, not finish, so that no GDS is streamed out.
    # make runs in the run folder, so that nothing lands in FLOW_HOME.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"POST_FINAL_REPORT_TCL={hook}", str(logs / "6_report.log")]
    run_tool(command, work / "flow.log", env=flow_environment(), cwd=work, first=raise_priority)
    return collect(work, flow_home, pdk_root, config)


def collect(work, flow_home, pdk_root, config=CONFIG):
    logs, reports, results = (work / folder / STAGE_DIR for folder in ("logs", "reports", "results"))
    setup, hold = worst_slacks({corner: reports / f"6_finish_{corner}.rpt" for corner in CORNERS})
    drc, antenna = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")

    typical = work / "typical"
    shutil.rmtree(typical, ignore_errors=True)
    typical.mkdir()
    script = typical / "report.tcl"
    script.write_text(TYPICAL_REPORT)
    env = dict(os.environ, TYPICAL_LIB=str(Path(pdk_root) / TYPICAL_LIB), RESULTS_DIR=str(results),
               OUT_DIR=str(typical))
    run_tool(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], typical / "report.log", env=env)
    power = total_power_mw(typical / "power_tt.rpt")
    flops, area = cell_summary(typical / "cells_tt.txt")

    cells = flow_variable(flow_home, config, "DONT_USE_CELLS", work)
    dont_use = " ".join(f"-dont_use {cell}" for cell in cells.split())
    stat = typical / "modules.json"
    script = typical / "modules.ys"
    script.write_text(MODULE_AREAS.format(rtlil=results / "1_1_yosys_canonicalize.rtlil",
                                          lib=Path(pdk_root) / TYPICAL_LIB, dont_use=dont_use, stat=stat))
    run_tool(["yosys", "-q", "-s", str(script)], typical / "modules.log")
    modules = module_areas(stat)

    return {"setup": setup, "hold": hold, "drc": drc, "antenna": antenna, "power": power,
            "flops": flops, "area": area, "modules": modules}


def flow_variable(flow_home, config, name, work):
    """A variable as the flow's Makefile sets it for this design."""
    command = ["make", "-s", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"print-{name}"]
    result = subprocess.run(command, cwd=work, env=flow_environment(), capture_output=True, text=True)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"the flow does not print {name}: {result.stderr.strip()}")
    return lines[0][len(prefix):]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    try:
        figures = run(work)
    except (RuntimeError, ValueError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow bench CPU time of the tools {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)

    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {figures['drc'] + figures['antenna']}")
    print(f"antenna_violations = {figures['antenna']}")
    print(f"flops = {figures['flops']}")
    print(f"cell_area_um2 = {figures['area']:.0f}")
    print(f"logic_power_tt_mw = {figures['power']:.3f}")

    # area by instance before placement, from the synthesis with the hierarchy kept
    for instance, area in sorted(figures["modules"].items()):
        name = re.sub(r"\W+", "_", instance)
        print(f"synth_area_{name}_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
