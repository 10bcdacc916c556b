#!/usr/bin/env python3
"""DCO bench: both fine-word ends of every band, loaded by the real clock loads."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import simulate
from measure import edge_times

BANDS = 16
FINE_BITS = 9
FTW_MAX = 2**FINE_BITS - 1
NETLIST_CELLS = ("dco", "outbuf", "divider", "counter", "retime_cell")
COUNTER_CELLS = ("divider", "counter")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
RETIME_WIRES = (
    "cw_fb fb 0 10f ; wire estimate, 100 um to the tdc",
    "cw_din din 0 15f ; wire estimate, 150 um to the logic",
)

# rough tt periods and corner speeds, used only to size each transient
TT_PERIOD_TOP_NS = 0.915
TT_PERIOD_BAND_NS = 0.177
TT_PERIOD_FINE_NS = 0.27
PROCESS_SPEED = {"tt": 1.0, "ss": 0.92, "ff": 1.07}
SPEED_PER_VOLT = 1.6
STEP_MARGIN = 1.2
LENGTH_MARGIN = 1.12
UNKNOWN_MARGIN = 1.6

# the period is read on ring3. the edges of out are too fast for 50 points a cycle, so
# single periods of out scatter by 0.2%, against 0.02% on the ring node. from the start
# below the first cycle is up to 12% short and the second within 0.04% of the settled
# period, so the settling check only catches a ring that has not started.
POINTS_PER_CYCLE = 50
SETTLE_CYCLES = 1
MEASURED_CYCLES = 1
SETTLED_TOLERANCE = 0.25
RING_NODES = ("ring1", "ring2", "ring3")
RING_START = (0, 1, 0)
MEASURED_NODE = "ring3"
PLATE_BITS = 4
START_DELAY = 0.4e-9
FIRST_EDGE_CYCLES = 0.35
SOURCE_OHMS = 1000

# the noise bench keeps the enable start
SUPPLY_RAMP = 0.1e-9
ENABLE_DELAY = 0.35e-9
CALIBRATION_CODES = ((0, 0), (0, FTW_MAX), (BANDS - 1, 0), (BANDS - 1, FTW_MAX))
FITTED_STEP_MARGIN = 1.02
FITTED_LENGTH_MARGIN = 1.02


class MeasureError(RuntimeError):
    pass


# waveform arithmetic

def rising_crossings(time, volt, level):
    time = np.asarray(time, dtype=float)
    volt = np.asarray(volt, dtype=float)
    if time.ndim != 1 or time.shape != volt.shape or time.size < 2:
        raise MeasureError("waveform must be two equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volt))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    # a wave with no edge is left to the callers, which know how many they need
    try:
        return edge_times(time, volt, level)
    except ValueError:
        return np.empty(0)


def measured_edges(time, volt, vdd, after=0.0, settle=SETTLE_CYCLES, cycles=MEASURED_CYCLES):
    """The cycles + 1 rising mid-supply crossings that follow the first `settle` cycles after `after`."""
    if not vdd > 0:
        raise MeasureError("supply must be positive")
    edges = rising_crossings(time, volt, 0.5 * vdd)
    edges = edges[edges > after]
    if edges.size < settle + cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges after start-up, {settle + cycles + 1} needed")
    return edges[settle:settle + cycles + 1]


def frequency_from_waveform(time, volt, vdd, after=0.0, settle=SETTLE_CYCLES, cycles=MEASURED_CYCLES,
                            min_points=POINTS_PER_CYCLE, tolerance=SETTLED_TOLERANCE):
    """Mean frequency in Hz over `cycles` cycles once the ring has settled.

    The same number of cycles just before them must give the same period within
    `tolerance`, or the ring is taken as still settling."""
    if settle < cycles:
        raise MeasureError("the settling check needs as many cycles before the measurement")
    edges = measured_edges(time, volt, vdd, after, settle, cycles)
    earlier = measured_edges(time, volt, vdd, after, settle - cycles, cycles)
    period = (edges[-1] - edges[0]) / cycles
    earlier_period = (earlier[-1] - earlier[0]) / cycles
    if abs(earlier_period / period - 1) > tolerance:
        raise MeasureError(f"not settled: period {earlier_period * 1e12:.2f} ps before the measured "
                           f"{period * 1e12:.2f} ps")
    time = np.asarray(time)
    window = (time >= edges[0]) & (time <= edges[-1])
    swing = np.ptp(np.asarray(volt)[window])
    if swing < 0.8 * vdd:
        raise MeasureError(f"swing {swing:.3f} V is not rail to rail")
    points = np.count_nonzero(window)
    if points < min_points * cycles:
        raise MeasureError(f"{points / cycles:.0f} time points a cycle, {min_points} needed")
    return 1 / period


def fine_ranges(fmin, fmax):
    fmin = np.asarray(fmin, dtype=float)
    fmax = np.asarray(fmax, dtype=float)
    if fmin.shape != fmax.shape or fmin.ndim != 1 or fmin.size < 2:
        raise MeasureError("need both fine-word ends of two or more bands")
    if not (np.all(np.isfinite(fmin)) and np.all(np.isfinite(fmax))):
        raise MeasureError("band frequencies hold non-finite values")
    span = fmax - fmin
    if np.any(span <= 0):
        bad = np.nonzero(span <= 0)[0].tolist()
        raise MeasureError(f"fine word does not raise the frequency in bands {bad}")
    return span


def band_overlaps_pct(fmin, fmax):
    """Overlap of bands b and b+1 as a percentage of the smaller fine range."""
    span = fine_ranges(fmin, fmax)
    fmin = np.asarray(fmin, dtype=float)
    fmax = np.asarray(fmax, dtype=float)
    smaller = np.minimum(span[:-1], span[1:])
    return 100.0 * (fmax[:-1] - fmin[1:]) / smaller


def overlap_min_pct(fmin, fmax):
    return float(np.min(band_overlaps_pct(fmin, fmax)))


def read_waveform(path):
    """Return time, ring node, supply current and out from a wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 6:
        raise MeasureError(f"{path} has no usable waveform")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


# deck

def estimated_mhz(band, ftw):
    """Rough tt frequency, with the period linear in band and fine word."""
    period = (TT_PERIOD_TOP_NS + (BANDS - 1 - band) * TT_PERIOD_BAND_NS
              + (1 - ftw / FTW_MAX) * TT_PERIOD_FINE_NS)
    return 1e3 / period


def corner_speed(header_text):
    """Return (speed, step margin, length margin): the expected frequency against tt and its uncertainty.

    Over the corners and supply and temperature ends the ring ran up to 16% faster
    and 10% slower than this estimate."""
    process = re.search(r"parameters_fet_(\w\w)\.spice", header_text)
    temp = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", header_text, re.M | re.I)
    if not process or not temp or process.group(1) not in PROCESS_SPEED:
        return 1.0, UNKNOWN_MARGIN, UNKNOWN_MARGIN
    vdd = header_vdd(header_text)
    per_kelvin = -0.0002 - 0.0006 * (vdd - 1.71) / 0.18
    speed = (PROCESS_SPEED[process.group(1)] * (1 + SPEED_PER_VOLT * (vdd - 1.8))
             * (1 + per_kelvin * (float(temp.group(1)) - 27)))
    return speed, STEP_MARGIN, LENGTH_MARGIN


def transient_window(period, step_margin, length_margin, start_delay):
    """Return (tmax, tstop) in seconds for one code of the given period."""
    tmax = period / (POINTS_PER_CYCLE * step_margin)
    cycles = FIRST_EDGE_CYCLES + SETTLE_CYCLES + MEASURED_CYCLES
    tstop = length_margin * (start_delay + cycles * period)
    return tmax, tstop


def estimated_windows(header_text, codes):
    """(tmax, tstop) of each code from the rough estimate."""
    factor, step_margin, length_margin = corner_speed(header_text)
    return [transient_window(1e-6 / (estimated_mhz(band, ftw) * factor), step_margin, length_margin,
                             START_DELAY / factor) for band, ftw in codes]


def period_terms(band, ftw):
    return [1.0, BANDS - 1 - band, 1 - ftw / FTW_MAX]


def fitted_windows(measured, codes):
    """(tmax, tstop) of each code from periods fitted to the measured {code: period}.

    The period is taken as linear in the band and in the fine word, as in the rough
    estimate, with its three terms fitted to the calibration codes."""
    if len(measured) < 3:
        raise MeasureError("need three or more calibration codes")
    terms = np.array([period_terms(*code) for code in measured])
    coefficients, *_ = np.linalg.lstsq(terms, np.array(list(measured.values())), rcond=None)
    windows = []
    for band, ftw in codes:
        period = float(np.dot(period_terms(band, ftw), coefficients))
        if not period > 0:
            raise MeasureError(f"fitted period of code ({band}, {ftw}) is not positive")
        speed = 1e-6 / (estimated_mhz(band, ftw) * period)
        windows.append(transient_window(period, FITTED_STEP_MARGIN, FITTED_LENGTH_MARGIN, START_DELAY / speed))
    return windows


def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def subckt_nodes(text, name):
    """Lower-case node names used by the devices of one subckt."""
    match = re.search(rf"^\s*\.subckt\s+{name}\s(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not match:
        return set()
    nodes = set()
    for line in match.group(1).splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0][0].lower() in "xcmr":
            nodes.update(field.lower() for field in fields[1:] if "=" not in field)
    return nodes


def start_conditions(netlist_text, vdd, codes):
    """Initial voltages of the ring nodes and of the band-cap plates on them.

    A plate starts at ground where its switch is closed in every code of the deck, and
    at its ring node's voltage otherwise. An open switch leaves its plate floating, and a
    plate that starts elsewhere needs several cycles of keeper current to catch up. A
    closed switch pulls its plate to ground within picoseconds, but the charge it dumps
    also upsets the open plates, and the period then takes several cycles to settle."""
    start = dict(zip(RING_NODES, (vdd * level for level in RING_START)))
    for bit in range(PLATE_BITS):
        closed = all(not code_bits(*code)[f"band{bit}"] for code in codes)
        for node, volt in zip(RING_NODES, RING_START):
            start[f"band{bit}_{node}"] = 0.0 if closed else vdd * volt
    missing = sorted(set(start) - subckt_nodes(netlist_text, "dco"))
    if missing:
        raise MeasureError(f"dco lacks the nodes {', '.join(missing)} that the start sets")
    return {f"xdco.{node}": volt for node, volt in start.items()}


def kit_cells(netlist_text):
    """Copy the kit buffers that the netlist does not define already."""
    missing = [cell for cell in KIT_CELLS if cell not in subckt_names(netlist_text)]
    if not missing:
        return ""
    try:
        return simulate.kit_cells(missing, simulate.kit_library())
    except (RuntimeError, ValueError) as error:
        raise MeasureError(str(error)) from None


def header_vdd(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.M | re.I)
    if not match:
        raise MeasureError("header sets no vdd")
    return float(match.group(1))


def code_bits(band, ftw):
    if not (0 <= band < BANDS and 0 <= ftw <= FTW_MAX):
        raise MeasureError(f"code ({band}, {ftw}) out of range")
    bits = {f"band{i}": (band >> i) & 1 for i in range(4)}
    bits.update({f"ftw{i}": (ftw >> i) & 1 for i in range(FINE_BITS)})
    return bits


def write_deck(header, netlist, workdir, codes, counters=True):
    """Deck for the given codes, loaded by the divider and counter unless counters is false.

    The transients are fed in by a Session, because the later windows depend on the
    first results."""
    header_text = Path(header).read_text()
    netlist_text = Path(netlist).read_text()
    needed = NETLIST_CELLS if counters else [cell for cell in NETLIST_CELLS if cell not in COUNTER_CELLS]
    missing = [cell for cell in needed if cell not in subckt_names(netlist_text)]
    if missing:
        raise MeasureError(f"netlist lacks subckt {', '.join(missing)}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "kit_cells.spice").write_text(kit_cells(netlist_text))
    bit_names = list(code_bits(0, 0))

    vdd = header_vdd(header_text)
    start = start_conditions(netlist_text, vdd, codes)
    lines = [
        "* dco bench",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        '.include "kit_cells.spice"',
        ".options method=trap klu",
        "",
        "* Every code starts with uic, because the operating point of the dynamic divider and",
        "* counter needs slow gmin stepping. The supplies start at vdd, as a step would kick",
        "* every node through its junctions. The ring starts with one edge in flight.",
        "vsupd vdd 0 dc {vdd}",
        "vsupa vdda 0 dc {vdd}",
        f".ic v(vdd)={vdd:g} v(vdda)={vdd:g}",
        ".ic " + " ".join(f"v({node})={volt:g}" for node, volt in start.items()),
        "",
        "* static enable through a source resistance and a kit buffer",
        "ven en_source 0 dc {vdd}",
        "rven en_source en_in 100",
        "xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        f".ic v(en_in)={vdd:g} v(en)={vdd:g}",
        "",
        "* static code through a source resistance",
    ]
    for name in bit_names:
        lines.append(f"v{name} {name}_source 0 dc 0")
        lines.append(f"r{name} {name}_source {name} {SOURCE_OHMS}")
    lines += [
        "",
        "* the bias block is not in this bench and the ring leaves vbn and vbp unused",
        "xdco en vbn vbp " + " ".join(bit_names) + " out out_b vdda 0 dco",
        "rvbn vbn 0 1meg",
        "rvbp vbp vdd 1meg",
        "",
        "* clock loads, held static as in the loop run",
        "xoutbuf out clk_out vdd 0 outbuf",
        "cclk_out clk_out 0 0.5p",
        "xretime 0 0 0 out_b 0 fb din vdd 0 retime_cell",
        *RETIME_WIRES,
    ]
    if counters:
        lines += [
            "xdivider out 0 0 0 0 0 vdd 0 0 div_out vdd 0 divider",
            "xcounter out 0 0 " + " ".join(f"cnt{i}" for i in range(12)) + " vdd 0 counter",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale=false",
        ".endc",
        ".end",
        "",
    ]
    deck = workdir / "dco_bench.sp"
    deck.write_text("\n".join(lines))
    return deck, vdd


def code_commands(index, code, window, vdd):
    """Control lines that run one code and write its waveform to point<index>.txt."""
    tmax, tstop = window
    bits = code_bits(*code)
    lines = [f"* code {index}: band {code[0]} ftw {code[1]}"]
    lines += [f"alter v{name} dc={vdd * value:g}" for name, value in bits.items()]
    lines.append(f"tran {tmax / 4:.4g} {tstop:.4g} 0 {tmax:.4g} uic")
    lines.append(f"wrdata point{index}.txt v(xdco.{MEASURED_NODE}) i(vsupa) v(out)")
    lines.append("destroy all")
    return lines


class Session:
    """One ngspice process in pipe mode that runs the codes of one deck in batches.

    Each batch ends with an echo of a marker line, and the batch is done when that
    line comes back."""

    def __init__(self, header, netlist, workdir, codes, counters=True):
        self.deck, self.vdd = write_deck(header, netlist, workdir, codes, counters)
        self.header_text = Path(header).read_text()
        self.folder = self.deck.parent
        self.codes = []
        for old in self.folder.glob("point*.txt"):
            old.unlink()
        (self.folder / "commands.txt").write_text("")
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def run(self, codes, windows=None):
        """Return (frequency_mhz, dco_power_mw) of each code, by default on the rough estimate."""
        if windows is None:
            windows = estimated_windows(self.header_text, codes)
        if len(windows) != len(codes):
            raise MeasureError("need one transient window a code")
        first = len(self.codes)
        lines = []
        for index, (code, window) in enumerate(zip(codes, windows), first):
            lines += code_commands(index, code, window, self.vdd)
        marker = f"batch {first} done"
        lines.append(f"echo {marker}")
        with open(self.folder / "commands.txt", "a") as record:
            record.write("\n".join(lines) + "\n")
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise MeasureError("ngspice stopped, see ngspice.log") from None
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
        else:
            self.close(check=False)
            raise MeasureError("ngspice ended before the codes were run, see ngspice.log")
        self.codes += codes
        return [code_result(self.folder, index, code, self.vdd) for index, code in enumerate(codes, first)]

    def close(self, check=True):
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
        self.log.write(self.process.stdout.read())
        self.process.stdout.close()
        self.log.close()
        if self.process.wait() != 0 and check:
            raise MeasureError(f"ngspice exited with {self.process.returncode}, see ngspice.log")


def halves(codes):
    """Codes split by the top band bit, whose largest caps need a deck of their own.

    Their plates can start right only where that bit is the same for every code."""
    top = f"band{PLATE_BITS - 1}"
    split = {}
    for code in codes:
        split.setdefault(code_bits(*code)[top], []).append(code)
    return [split[bit] for bit in sorted(split)]


def measure(header, netlist, workdir, codes, counters=True):
    """Return a list of (frequency_mhz, dco_power_mw) for (band, ftw) codes.

    Where the codes hold the band ends of the lowest and highest bands and four or more
    others, those four run first, and the periods fitted to them size the other runs.
    Only one session computes at a time."""
    codes = [(int(band), int(ftw)) for band, ftw in codes]
    if not codes:
        raise MeasureError("no codes to measure")
    calibration = [code for code in CALIBRATION_CODES if code in codes]
    rest = [code for code in codes if code not in calibration]
    if len(calibration) < len(CALIBRATION_CODES) or len(rest) < len(CALIBRATION_CODES):
        calibration, rest = [], codes
    parts = halves(codes)
    names = ["lower", "upper"] if len(parts) == 2 else [""]
    with simulate.simulator_slot():
        results = run_sessions(header, netlist, workdir, counters, calibration, rest, parts, names)
    return [results[code] for code in codes]


def run_sessions(header, netlist, workdir, counters, calibration, rest, parts, names):
    """Results by code of every part in its own session, the calibration codes first."""
    sessions, results = [], {}
    try:
        for name, part in zip(names, parts):
            sessions.append(Session(header, netlist, Path(workdir) / name, part, counters))
            first = [code for code in calibration if code in part] if calibration else part
            results.update(zip(first, sessions[-1].run(first)))
        if calibration:
            periods = {code: 1e-6 / results[code][0] for code in calibration}
            windows = dict(zip(rest, fitted_windows(periods, rest)))
            for session, part in zip(sessions, parts):
                others = [code for code in rest if code in part]
                if others:
                    results.update(zip(others, session.run(others, [windows[code] for code in others])))
    except BaseException:
        for session in sessions:
            session.close(check=False)
        raise
    for session in sessions:
        session.close()
    return results


def code_result(folder, index, code, vdd):
    """(frequency_mhz, dco_power_mw) from the waveform of one code."""
    time, volt, current, out = read_waveform(Path(folder) / f"point{index}.txt")
    try:
        frequency = frequency_from_waveform(time, volt, vdd)
        swing = output_swing(time, volt, out, vdd)
    except MeasureError as error:
        raise MeasureError(f"code {code}: {error}") from error
    if swing < 0.8 * vdd:
        raise MeasureError(f"code {code}: out swings {swing:.3f} V, not rail to rail")
    edges = measured_edges(time, volt, vdd)
    window = (time >= edges[0]) & (time <= edges[-1])
    charge = np.trapezoid(-current[window], time[window])
    power = vdd * charge / (edges[-1] - edges[0])
    return frequency / 1e6, power * 1e3


def output_swing(time, volt, out, vdd):
    """Swing of out over the measured cycles of the ring node."""
    edges = measured_edges(time, volt, vdd)
    window = (time >= edges[0]) & (time <= edges[-1])
    return np.ptp(out[window])


def measure_frequencies(header, netlist, workdir, codes, counters=True):
    """DCO frequency in MHz for each (band, ftw) code, with the bench loading."""
    return [frequency for frequency, _ in measure(header, netlist, workdir, codes, counters)]


def band_end_codes():
    return [(band, ftw) for band in range(BANDS) for ftw in (0, FTW_MAX)]


def signoff_figures(frequencies):
    fmin = np.array(frequencies[0::2])
    fmax = np.array(frequencies[1::2])
    return {
        "fmin_mhz": float(fmin[0]),
        "fmax_mhz": float(fmax[-1]),
        "overlap_min_pct": overlap_min_pct(fmin, fmax),
    }


def plot_tuning(header, netlist, workdir, image, fine_band=14):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fine_codes = [(fine_band, ftw) for ftw in range(0, FTW_MAX + 1, 32)] + [(fine_band, FTW_MAX)]
    results = measure(header, netlist, workdir, band_end_codes() + fine_codes)
    frequencies = [frequency for frequency, _ in results]
    ends = np.array(frequencies[:2 * BANDS]).reshape(BANDS, 2)
    fine = frequencies[2 * BANDS:]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for band in range(BANDS):
        left.plot([band, band], ends[band], color="tab:blue", linewidth=5, solid_capstyle="butt")
    for target in (400, 800):
        left.axhline(target, color="grey", linewidth=0.8, linestyle="--")
    left.set_xticks(range(0, BANDS, 3))
    left.set_xlabel("band")
    left.set_ylabel("frequency (MHz)")
    left.set_title("fine range of each band")
    left.grid(alpha=0.3)
    right.plot([ftw for _, ftw in fine_codes], fine, marker=".")
    right.set_xlabel("fine word")
    right.set_ylabel("frequency (MHz)")
    right.set_title(f"band {fine_band}")
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image)
    return list(zip(band_end_codes() + fine_codes, results))


def figures():
    header, netlist, workdir = simulate.signoff_paths()
    frequencies = measure_frequencies(header, netlist, workdir, band_end_codes())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dco bench CPU time of the simulations {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    return {name: f"{value:.2f}" for name, value in signoff_figures(frequencies).items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="PNG", help="plot the tuning curves instead")
    arguments = parser.parse_args()
    if not arguments.plot:
        return simulate.bench_main("dco", figures)
    try:
        header, netlist, workdir = simulate.signoff_paths()
        for (band, ftw), (frequency, power) in plot_tuning(header, netlist, workdir, arguments.plot):
            print(f"band {band:2d} ftw {ftw:3d}: {frequency:8.2f} MHz {power:5.2f} mW")
    except (RuntimeError, OSError) as error:
        print(f"dco bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
