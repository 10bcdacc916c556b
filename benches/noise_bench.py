#!/usr/bin/env python3
"""DCO phase noise, retime and TDC jitter and DCO supply sensitivity, estimated from block simulations."""

import argparse
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import dco_bench  # noqa: E402
import simulate  # noqa: E402
from measure import edge_times  # noqa: E402

RING_NODES = ("ring1", "ring2", "ring3")
DCO_INSTANCE = "xdco"
RETIME_INSTANCE = "xretime"
TDC_INSTANCE = "xtdc"
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2")
GROUND_NETS = ("0", "gnd")
FET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)

# dco runs
# the kick run is checked against the nominal run's period to 1e-4, so both take the same
# step. the period moves by 1.6e-4 between 100 and 200 points a cycle. the supply steps
# are read as a difference, in which that error cancels, so they take half the points.
CYCLE_POINTS = 100
STEP_POINTS = 50
SETTLE_CYCLES = 10
COUNT_CYCLES = 8
SUPPLY_STEP_V = 0.01
SUPPLY_STEPS = {"nominal": 0.0, "low": -SUPPLY_STEP_V, "high": SUPPLY_STEP_V, "injected": 0.0}
CHECK_CURRENT = 10e-6
START_CYCLES = 2.0
SOURCE_OHMS = 1000

# impulse sensitivity
# one settled edge after each kick serves the fit. at tt, spacing 2 with a guard of 1 moved
# the sensitivity by about 1% against spacing 4 with a guard of 2.
KICKS_PER_NODE = 16
KICK_SPACING_CYCLES = 2
KICK_GUARD_CYCLES = 1
KICK_FRACTION = 0.005
KICK_RAMP = 1e-12
KICK_FLAT = 3e-12
KICK_SEED = 7

# device noise
BIAS_POINTS = 16
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
NOISE_PER_DECADE = 4
PHASE_GRID = 720
OFFSETS = {1e4: "10khz", 1e5: "100khz", 1e6: "1mhz", 1e7: "10mhz"}
TABLE_START_HZ = 1e3
TABLE_STOP_HZ = 1e8
# every .noise analysis solves the whole deck, so the copies are split over several decks
NOISE_DECK_COPIES = 30

# retime and tdc edges
EDGE_STEP = 2e-12
EDGE_RISE = 100e-12
CLOCK_FIRST = 0.5e-9
DATA_RISE = 1.2e-9
CLOCK_FALL = 1.6e-9
CLOCK_EDGE = 2.6e-9
START_LEAD = 0.15e-9
EDGE_STOP = 4.2e-9
ONSET_FRACTION = 0.25
# each path from its input to the node whose last edge ends it
RETIME_PATH = ("clk_b", "fb")
TDC_START_PATH = ("start", "tap8")
TDC_STOP_PATH = ("stop", "sample")
PATH_STAGES = 40

# 800 MHz codes from the dco tuning of the last sign-off run, used when none is given
CODES_800MHZ = {"tt": (14, 187), "ss_hot": (15, 334), "ff_cold": (12, 124)}


class NoiseBenchError(RuntimeError):
    pass


# netlist

class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = tuple(nets)
        self.model = model
        self.params = params

    @property
    def fet(self):
        return bool(FET_MODEL.match(self.model)) and len(self.nets) == 4

    @property
    def channel(self):
        return (self.nets[0], self.nets[2]) if self.fet else ()

    def line(self, rename):
        return " ".join([self.name] + [rename(net) for net in self.nets] + [self.model] + self.params)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_cell(text, cell):
    """Ports and devices of one subcircuit."""
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise NoiseBenchError(f"subckt {cell} is defined twice")
            ports, inside = [word.lower() for word in words[2:]], True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith("."):
            raise NoiseBenchError(f"{cell}: unexpected {words[0]} inside the subckt")
        name = keyword
        plain = [word.lower() for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        if name.startswith("x"):
            if len(plain) < 2:
                raise NoiseBenchError(f"{cell}: unparsed line {line!r}")
            devices.append(Device(name, plain[:-1], plain[-1], params))
        elif name[0] in "crl":
            devices.append(Device(name, plain[:2], name[0], plain[2:] + params))
        else:
            raise NoiseBenchError(f"{cell}: unparsed line {line!r}")
    if ports is None:
        raise NoiseBenchError(f"netlist has no subckt {cell}")
    if inside:
        raise NoiseBenchError(f"subckt {cell} has no .ends")
    return ports, devices


def stack_nets(ports, devices):
    """Nets that only join the channels of two transistors in series.

    Wire capacitors are left out, because an extracted cell puts one on nearly every net."""
    uses = {}
    for device in devices:
        if device.model == "c":
            continue
        for position, net in enumerate(device.nets):
            channel = device.fet and position in (0, 2)
            uses.setdefault(net, []).append(channel)
    return {net for net, kinds in uses.items()
            if net not in ports and len(kinds) == 2 and all(kinds)}


def power_nets(ports, devices):
    """Local supply rails: nets that a transistor with its gate on vss ties to vdd."""
    return {device.nets[0] if device.nets[2] == "vdd" else device.nets[2] for device in devices
            if device.fet and device.nets[1] == "vss" and "vdd" in device.channel
            and not set(device.channel) & set(ports) - {"vdd"}}


def driver_groups(ports, devices, node, rails=("vdd", "vss")):
    """Channel-connected groups that drive node from a rail, each a list of devices.

    Groups meet only at node, so their noise currents are independent."""
    node = node.lower()
    inner = stack_nets(ports, devices) - set(rails)
    fets = [device for device in devices if device.fet]
    groups, seen = [], set()
    for first in fets:
        if first.name in seen or node not in first.channel:
            continue
        group, frontier, reached = [], [first], False
        while frontier:
            device = frontier.pop()
            if device.name in seen:
                continue
            seen.add(device.name)
            group.append(device)
            for net in device.channel:
                if net in rails:
                    reached = True
                if net in inner:
                    frontier += [other for other in fets if net in other.channel and other.name not in seen]
        if reached:
            groups.append(group)
    if not groups:
        raise NoiseBenchError(f"no transistor drives {node} from a rail")
    return groups


def held_nets(group, node, inner):
    nets = []
    for device in group:
        for net in device.nets:
            if net != node and net not in inner and net not in nets:
                nets.append(net)
    return nets


def bench_ports(cell, ports, expected, nets):
    """Map the cell's ports to the bench's nets, which the decks connect by position."""
    if list(ports) != list(expected):
        raise NoiseBenchError(f"{cell} ports ({' '.join(ports)}) are not the bench's ({' '.join(expected)})")
    return dict(zip(ports, nets))


def top_name(net, instance, port_map):
    """Vector name of a subcircuit net in the bench, or None for ground."""
    if net in GROUND_NETS:
        return None
    net = port_map.get(net, f"{instance}.{net}")
    return None if net in GROUND_NETS else net


# waveform arithmetic

def read_table(path, least=2):
    path = Path(path)
    try:
        with open(path) as file:
            names = file.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseBenchError(f"cannot read {path.name}: {error}") from None
    if len(names) < 2 or data.shape[1] != len(names) or len(data) < least or not np.all(np.isfinite(data)):
        raise NoiseBenchError(f"{path.name}: garbled table")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    scale = "time" if "time" in table else "frequency"
    if scale not in table or np.any(np.diff(table[scale]) <= 0):
        raise NoiseBenchError(f"{path.name}: no increasing time or frequency column")
    return table


def vector(table, net):
    if net is None:
        return np.zeros_like(table["time"])
    try:
        return table[f"v({net})"]
    except KeyError:
        raise NoiseBenchError(f"no waveform of {net}") from None


def rising_edges(time, volt, level):
    try:
        return edge_times(time, volt, level)
    except ValueError:
        return np.empty(0)


def settled_frequency(time, volt, level, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Mean frequency over count cycles after settle cycles, with the edges used."""
    edges = rising_edges(time, volt, level)
    if len(edges) < settle + count + 1:
        raise NoiseBenchError(f"{len(edges)} rising edges, {settle + count + 1} needed")
    used = edges[settle:]
    return (len(used) - 1) / (used[-1] - used[0]), used


def kick_shifts(edges, kick_times, guard_cycles=KICK_GUARD_CYCLES, first=SETTLE_CYCLES - 2):
    """Period and the edge delay (seconds) that each kick leaves behind.

    Edge k of a noiseless ring lies at t0 + k T plus the delays of the kicks before
    it. Edges within guard_cycles after a kick are left out while the swing recovers,
    and all others give t0, T and the delays in one least-squares fit."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or len(kicks) < 1 or len(edges) < first + 4:
        raise NoiseBenchError("too few edges or no kicks")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseBenchError("edge and kick times must increase")
    period = float(np.median(np.diff(edges[first:])))
    index = np.arange(len(edges))
    after = edges[:, None] > kicks[None, :]
    recovering = np.any((edges[:, None] > kicks[None, :])
                        & (edges[:, None] <= kicks[None, :] + guard_cycles * period), axis=1)
    keep = (index >= first) & ~recovering
    columns = np.column_stack([np.ones(len(edges)), index, after.astype(float)])[keep]
    counts = columns[:, 2:].sum(axis=0)
    spans = np.diff(np.concatenate([counts, [0]]))
    if np.any(counts == 0) or np.any(spans == 0):
        raise NoiseBenchError("a kick has no settled edge before the next kick or the end")
    solution, *_ = np.linalg.lstsq(columns, edges[keep], rcond=None)
    residual = edges[keep] - columns @ solution
    return float(solution[1]), solution[2:], float(np.max(np.abs(residual)))


def kick_phases(edges, kick_times, period):
    """Phase (rad, 0 to 2 pi) of each kick after the last rising edge before it."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    before = np.searchsorted(edges, kicks) - 1
    if np.any(before < 0):
        raise NoiseBenchError("a kick comes before the first edge")
    return 2 * math.pi * ((kicks - edges[before]) / period % 1.0)


def isf_from_shifts(shifts_s, period_s, charges_c, q_max_c):
    """Impulse sensitivity: phase advance per kick, over its charge in units of q_max.

    A charge that delays the edges by dt retards the phase by 2 pi dt / T."""
    shifts = np.asarray(shifts_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if not (period_s > 0 and q_max_c > 0) or np.any(charges == 0) or shifts.shape != charges.shape:
        raise NoiseBenchError("need a positive period and charge scale and a nonzero charge per kick")
    return -2 * math.pi * shifts / period_s * q_max_c / charges


def periodic_interp(phases, values, grid):
    """Periodic linear interpolation of samples at phases (rad) onto grid (rad)."""
    phases = np.asarray(phases, dtype=float) % (2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape[0] != values.shape[0] or len(phases) < 3:
        raise NoiseBenchError("need three or more samples over the cycle")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseBenchError("repeated phase")
    wide = np.concatenate([phases[-1:] - 2 * math.pi, phases, phases[:1] + 2 * math.pi])
    padded = np.concatenate([values[-1:], values, values[:1]], axis=0)
    if padded.ndim == 1:
        return np.interp(grid, wide, padded)
    return np.column_stack([np.interp(grid, wide, column) for column in padded.T])


def isf_summary(phases, gamma):
    """RMS and mean of the impulse sensitivity over the cycle."""
    grid = np.linspace(0, 2 * math.pi, PHASE_GRID, endpoint=False)
    dense = periodic_interp(phases, gamma, grid)
    return float(np.sqrt(np.mean(dense**2))), float(np.mean(dense))


def split_spectrum(frequency, psd, rounds=4):
    """Thermal floor (A^2/Hz) and flicker exponent of a drain-current noise PSD.

    The flicker part is taken as a power law from the lowest decade, and the
    floor as what is left of the top decade."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or len(frequency) < 8:
        raise NoiseBenchError("need eight or more noise points")
    if np.any(np.diff(frequency) <= 0) or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseBenchError("noise spectrum is garbled")
    if frequency[-1] < 1e3 * frequency[0]:
        raise NoiseBenchError("noise spectrum spans less than three decades")
    low = frequency <= 10 * frequency[0]
    high = frequency >= frequency[-1] / 10
    floor, exponent = float(np.min(psd[high])), 1.0
    for _ in range(rounds):
        excess = psd[low] - floor
        if np.all(excess > 0) and np.count_nonzero(low) >= 2:
            exponent = -np.polyfit(np.log(frequency[low]), np.log(excess), 1)[0]
            amplitude = np.exp(np.mean(np.log(excess) + exponent * np.log(frequency[low])))
        else:
            amplitude = 0.0
        floor = float(max(np.mean(psd[high] - amplitude * frequency[high] ** -exponent), 0.0))
    return floor, float(exponent)


def ltv_phase_noise(offsets_hz, sources):
    """Single-sideband phase noise (dBc/Hz) of the white and flicker parts, and in sum.

    Each source is a noise current into one node: sensitivity, the impulse
    sensitivity over q_max (rad/C) on a uniform phase grid, white, its thermal PSD
    (A^2/Hz) on the same grid, and flicker, a function of offset giving its flicker
    PSD on the grid. The white part goes through the mean square of the
    sensitivity, the flicker part through its mean, each weighted by the noise at
    that phase:
        L = [mean(g^2 S_white) + mean(g sqrt(S_flicker))^2] / (2 (2 pi f)^2)."""
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 1 or np.any(offsets <= 0):
        raise NoiseBenchError("offsets must be positive")
    if not sources:
        raise NoiseBenchError("no noise sources")
    white = np.zeros_like(offsets)
    flicker = np.zeros_like(offsets)
    for source in sources:
        sensitivity = np.asarray(source["sensitivity"], dtype=float)
        floor = np.asarray(source["white"], dtype=float)
        if sensitivity.shape != floor.shape or sensitivity.ndim != 1 or np.any(floor < 0):
            raise NoiseBenchError("sensitivity and noise must share one phase grid")
        white += np.mean(sensitivity**2 * floor)
        for index, offset in enumerate(offsets):
            excess = np.asarray(source["flicker"](offset), dtype=float)
            if excess.shape != floor.shape or np.any(excess < 0):
                raise NoiseBenchError("flicker noise must be non-negative on the phase grid")
            flicker[index] += np.mean(sensitivity * np.sqrt(excess)) ** 2
    scale = 2 * (2 * math.pi * offsets) ** 2
    white, flicker = white / scale, flicker / scale
    if not np.all(white > 0):
        raise NoiseBenchError("no thermal noise reaches the phase")
    return 10 * np.log10(white), 10 * np.log10(np.maximum(flicker, 1e-300)), 10 * np.log10(white + flicker)


def corner_and_slope(offsets_hz, white_dbc, flicker_dbc):
    """1/f^3 corner (Hz) and flicker slope from the two parts of the phase noise.

    The ratio of flicker to white is fitted as (corner / f)^slope over the offsets."""
    logs = np.log10(np.asarray(offsets_hz, dtype=float))
    ratio = (np.asarray(flicker_dbc, dtype=float) - np.asarray(white_dbc, dtype=float)) / 10
    used = ratio > -6
    if np.count_nonzero(used) < 2:
        return 0.0, 1.0
    slope, intercept = np.polyfit(logs[used], ratio[used], 1)
    if slope >= 0:
        raise NoiseBenchError("flicker part does not fall with offset")
    return float(10 ** (-intercept / slope)), float(-slope)


def phase_noise_dbc_hz(noise, offsets_hz):
    """Phase noise at the DCO's own frequency from the fitted figures of a noise entry."""
    offsets = np.asarray(offsets_hz, dtype=float)
    level = noise["thermal_1mhz_dbc_hz"] + 20 * np.log10(1e6 / offsets)
    return level + 10 * np.log10(1 + (noise["flicker_corner_hz"] / offsets) ** noise["flicker_slope"])


def edge_jitter(white_a2_hz, window_s, current_a):
    """RMS time error of an edge: the noise charge gathered over the window, over the current.

    Thermal noise current of one-sided PSD S on a node for a time tau moves its charge by
    sqrt(S tau / 2), and the charging current I turns that into a time error."""
    if not (white_a2_hz >= 0 and window_s > 0 and abs(current_a) > 0):
        raise NoiseBenchError("edge jitter needs a noise PSD, a positive window and a current")
    return math.sqrt(white_a2_hz * window_s / 2) / abs(current_a)


def crossings(time, volt, level, after, before=math.inf):
    """Times and directions of the crossings of level between two times."""
    found = []
    for rising in (True, False):
        try:
            times = edge_times(time, volt, level, rising=rising)
        except ValueError:
            continue
        found += [(moment, rising) for moment in times if after < moment < before]
    return sorted(found)


def trace_back(time, waves, inputs, start, end, level, after, limit=PATH_STAGES):
    """Stages of the path that brought the last edge of end, as (node, time, rising).

    From end, each step goes to the gate input of the node's drivers that crossed last
    before the node did, until it reaches start. waves maps nets to voltages and
    inputs(node) gives the gate nets of the node's drivers."""
    found = crossings(time, waves[end], level, after)
    if not found:
        raise NoiseBenchError(f"{end} has no edge after {after * 1e9:.3f} ns")
    path = [(end, *found[-1])]
    while path[0][0] != start:
        node, moment, _ = path[0]
        latest = None
        for net in inputs(node):
            if net in waves and net not in (step[0] for step in path):
                edges = crossings(time, waves[net], level, after, moment)
                if edges and (latest is None or edges[-1][0] > latest[1]):
                    latest = (net, *edges[-1])
        if latest is None:
            raise NoiseBenchError(f"no input of {node} switched before it")
        path.insert(0, latest)
        if len(path) > limit:
            raise NoiseBenchError(f"no path from {start} to {end} within {limit} stages")
    return path


def onset(time, volt, vdd, moment, rising, fraction=ONSET_FRACTION):
    """Last time before moment at which an edge had covered fraction of the swing."""
    level = vdd * (fraction if rising else 1 - fraction)
    try:
        times = edge_times(time, volt, level, rising=rising)
    except ValueError:
        raise NoiseBenchError("edge has no onset") from None
    times = times[times < moment]
    if not len(times):
        raise NoiseBenchError("edge has no onset before its crossing")
    return float(times[-1])


# decks

def corner_period(header_text, band, ftw):
    """Estimated period, and the margins on time step and run length."""
    speed, step_margin, length_margin = dco_bench.corner_speed(header_text)
    return 1e-6 / (dco_bench.estimated_mhz(band, ftw) * speed), step_margin, length_margin


def dco_deck(title, header, netlist, band, ftw, runs, saves, kicks=()):
    """One transient a run, each (name, vdda step, current into every ring node, tmax, tstop), written to name.txt."""
    vdd = dco_bench.header_vdd(Path(header).read_text())
    bits = dco_bench.code_bits(band, ftw)
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        '.include "kit_cells.spice"',
        ".options method=trap",
        "",
        f"vsupd vdd 0 pwl(0 0 {dco_bench.SUPPLY_RAMP:g} {{vdd}})",
        f"vsupa vdda_set 0 pwl(0 0 {dco_bench.SUPPLY_RAMP:g} {{vdd}})",
        "vstep vdda vdda_set dc 0",
        f"ven en_source 0 pulse(0 {{vdd}} {dco_bench.ENABLE_DELAY:g} 100p 100p 1 2)",
        "rven en_source en_in 100",
        "xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "",
        "* static code through a source resistance",
    ]
    for name, value in bits.items():
        lines.append(f"v{name} {name}_source 0 dc {vdd * value:g}")
        lines.append(f"r{name} {name}_source {name} {SOURCE_OHMS}")
    lines += [
        "",
        f"{DCO_INSTANCE} en vbn vbp " + " ".join(bits) + " out out_b vdda 0 dco",
        "rvbn vbn 0 1meg",
        "rvbp vbp vdd 1meg",
        "",
        "* the divider and counter are left off because they tripled the run time and moved",
        "* the ring frequency by less than 1 ppm in a trial. the ring sees only its tap.",
        "xoutbuf out clk_out vdd 0 outbuf",
        "cclk_out clk_out 0 0.5p",
        f"{RETIME_INSTANCE} 0 0 0 out_b 0 fb din vdd 0 retime_cell",
        *dco_bench.RETIME_WIRES,
    ]
    lines += ["", "* steady current into every ring node, off unless a run sets it"]
    lines += [f"iinject_{node} 0 {DCO_INSTANCE}.{node} dc 0" for node in RING_NODES]
    if kicks:
        lines += ["", "* charge kicks"]
        for node, times, charge in kicks:
            current = charge / (KICK_FLAT + KICK_RAMP)
            points = ["0 0"]
            for moment in times:
                start = moment - KICK_FLAT / 2 - KICK_RAMP
                points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {current:.6e}",
                           f"{start + KICK_RAMP + KICK_FLAT:.6e} {current:.6e}",
                           f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
            lines.append(f"ikick_{node} 0 {DCO_INSTANCE}.{node} pwl({' '.join(points)})")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(f"v({net})" for net in saves),
    ]
    for name, step, injected, tmax, tstop in runs:
        lines.append(f"alter vstep dc={step:g}")
        lines += [f"alter iinject_{node} dc={injected:g}" for node in RING_NODES]
        lines.append(f"tran {tmax / 4:.4g} {tstop:.6g} 0 {tmax:.4g} uic")
        lines.append(f"wrdata {name}.txt " + " ".join(f"v({net})" for net in saves))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(header, netlist, band, ftw, frequency):
    """Ring held by en low, with a 1 A probe into one ring node at a time."""
    vdd = dco_bench.header_vdd(Path(header).read_text())
    bits = dco_bench.code_bits(band, ftw)
    lines = [
        "* dco ring node capacitance",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vsupd vdd 0 {vdd}",
        "vsupa vdda 0 {vdd}",
        "ven en_source 0 dc 0",
        f"ren en_source en {SOURCE_OHMS}",
    ]
    for name, value in bits.items():
        lines.append(f"v{name} {name}_source 0 dc {vdd * value:g}")
        lines.append(f"r{name} {name}_source {name} {SOURCE_OHMS}")
    lines += [
        f"{DCO_INSTANCE} en vbn vbp " + " ".join(bits) + " out out_b vdda 0 dco",
        "rvbn vbn 0 1meg",
        "rvbp vbp vdd 1meg",
        "xoutbuf out clk_out vdd 0 outbuf",
        "cclk_out clk_out 0 0.5p",
        f"{RETIME_INSTANCE} 0 0 0 out_b 0 fb din vdd 0 retime_cell",
        *dco_bench.RETIME_WIRES,
    ]
    for node in RING_NODES:
        lines.append(f"iprobe_{node} 0 {DCO_INSTANCE}.{node} dc 0 ac 0")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for node in RING_NODES:
        others = [f"alter @iprobe_{other}[acmag] = {1 if other == node else 0}" for other in RING_NODES]
        lines += others
        lines.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        lines.append(f"wrdata cap_{node}.txt real(v({DCO_INSTANCE}.{node})) imag(v({DCO_INSTANCE}.{node}))")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_deck(header, netlist, saves):
    """Retime cell sampling a high divdel, its fb edge stopping the TDC after a reference edge."""
    therm = " ".join(f"therm{k}" for k in range(16))
    loads = "\n".join(f"xload{k} therm{k} 0 0 vdd vdd load{k} sky130_fd_sc_hd__buf_1" for k in range(16))
    start = CLOCK_EDGE + START_LEAD
    retime_wires = "\n".join(dco_bench.RETIME_WIRES)
    return f"""* retime and tdc edges
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"
.options method=trap

vsup vdd 0 {{vdd}}

* divdel rises between two clock edges, so the second one raises fb
vearly early_src 0 pwl(0 0 {DATA_RISE:.4g} 0 {DATA_RISE + EDGE_RISE:.4g} {{vdd}})
rearly early_src early_in 100
xearly early_in 0 0 vdd vdd early sky130_fd_sc_hd__buf_2
vlate late_src 0 dc 0
rlate late_src late {SOURCE_OHMS}
vsel sel_src 0 dc 0
rsel sel_src sel {SOURCE_OHMS}
vhelp help_src 0 dc 0
rhelp help_src helper_en {SOURCE_OHMS}
vclk clk_src 0 pwl(0 0 {CLOCK_FIRST:.4g} 0 {CLOCK_FIRST + EDGE_RISE:.4g} {{vdd}} {CLOCK_FALL:.4g} {{vdd}}
+ {CLOCK_FALL + EDGE_RISE:.4g} 0 {CLOCK_EDGE:.4g} 0 {CLOCK_EDGE + EDGE_RISE:.4g} {{vdd}})
rclk clk_src clk_in 100
xclk clk_in 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2
vstart start_src 0 pwl(0 0 {start:.4g} 0 {start + EDGE_RISE:.4g} {{vdd}})
rstart start_src start_in 100
xstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

{RETIME_INSTANCE} early late sel clk_b helper_en fb din vdd 0 retime_cell
{retime_wires}
{TDC_INSTANCE} start fb {therm} vdd 0 tdc
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {" ".join(f"v({net})" for net in saves)}
tran {EDGE_STEP / 4:.4g} {EDGE_STOP:.4g} 0 {EDGE_STEP:.4g}
wrdata edges.txt {" ".join(f"v({net})" for net in saves)}
quit
.endc
.end
"""


def noise_deck(title, header, copies):
    """One .noise run per copy of a driver group, its output held through an ammeter.

    copies: list of (name, devices, inner nets, output net, {net: volts}, output volts)."""
    lines = [f"* {title}", f'.include "{header}"', ""]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op"]
    for name, group, inner, node, bias, out_volts in copies:
        def rename(net, name=name, node=node, inner=inner):
            if net == node:
                return f"{name}_out"
            return f"{name}_{net}" if (net in inner or net in bias) else None
        for net, volts in bias.items():
            lines.append(f"v{name}_{net} {name}_{net} 0 dc {volts:.6f}")
        lines.append(f"vo{name} {name}_held 0 dc {out_volts:.6f} ac 1")
        lines.append(f"vam{name} {name}_out {name}_held dc 0")
        lines.append(f"h{name} {name}_sense 0 vam{name} 1")
        for device in group:
            if any(rename(net) is None for net in device.nets):
                raise NoiseBenchError(f"{device.name} has an unbiased net")
            lines.append(device.line(rename).replace(device.name, f"{device.name}_{name}", 1))
        lines.append("")
        control.append(f'echo "current {name} $&vam{name}#branch"')
    for index, (name, *_) in enumerate(copies):
        control += [
            f"noise v({name}_sense) vo{name} dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
            f"setplot noise{2 * index + 1}",
            f"wrdata noise_{name}.txt onoise_spectrum",
        ]
    lines += control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_decks(decks, workers=2):
    """Run (folder, name, text) decks, workers at a time, each on one thread, and return the logs."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(simulate.run_ngspice, folder, name, text) for folder, name, text in decks]
        return [job.result() for job in jobs]


def log_currents(log):
    found = dict(re.findall(r"^current (\S+) ([-+0-9.eE]+)\s*$", log, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


# measurement

class Run:
    """One noise measurement of a corner: paths, decks and results."""

    def __init__(self, header, netlist, workdir, band, ftw):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(workdir).resolve()
        self.band, self.ftw = int(band), int(ftw)
        dco_bench.code_bits(self.band, self.ftw)
        self.header_text = self.header.read_text()
        self.netlist_text = self.netlist.read_text()
        self.vdd = dco_bench.header_vdd(self.header_text)
        self.folder.mkdir(parents=True, exist_ok=True)

    def subfolder(self, name):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        for old in list(folder.glob("*.txt")) + list(folder.glob("*.log")):
            old.unlink()
        (folder / "kit_cells.spice").write_text(self.kit_text())
        return folder

    def kit_text(self):
        missing = [cell for cell in KIT_CELLS if cell not in dco_bench.subckt_names(self.netlist_text)]
        if not missing:
            return ""
        try:
            return simulate.kit_cells(missing, simulate.kit_library())
        except (RuntimeError, ValueError) as error:
            raise NoiseBenchError(str(error)) from None

    def dco_nets(self):
        ports, devices = parse_cell(self.netlist_text, "dco")
        bits = list(dco_bench.code_bits(0, 0))
        port_map = bench_ports("dco", ports, ["en", "vbn", "vbp", *bits, "out", "out_b", "vdd", "vss"],
                               ["en", "vbn", "vbp", *bits, "out", "out_b", "vdda", "0"])
        inner = stack_nets(ports, devices)
        groups = {node: driver_groups(ports, devices, node) for node in RING_NODES}
        return port_map, inner, groups

    # supply and settled cycle

    def supply_deck(self, folder, period, step_margin, length_margin, names=tuple(SUPPLY_STEPS)):
        """Deck text of the runs at vdda = vdd and vdd -/+ one step, and with the steady current."""
        port_map, inner, groups = self.dco_nets()
        saves = {f"{DCO_INSTANCE}.{node}" for node in RING_NODES}
        for node, node_groups in groups.items():
            for group in node_groups:
                saves.update(filter(None, (top_name(net, DCO_INSTANCE, port_map)
                                           for net in held_nets(group, node, inner))))
        runs = []
        for name in names:
            step = SUPPLY_STEPS[name]
            injected = CHECK_CURRENT if name == "injected" else 0.0
            points = STEP_POINTS if step else CYCLE_POINTS
            cycles = START_CYCLES + SETTLE_CYCLES + COUNT_CYCLES + 2
            tstop = dco_bench.ENABLE_DELAY + length_margin * cycles * period
            runs.append((name, step, injected, period / (points * step_margin), tstop))
        return dco_deck(f"dco at vdda {self.vdd:.3f} V and {SUPPLY_STEP_V * 1e3:g} mV either side", self.header,
                        self.netlist, self.band, self.ftw, runs, sorted(saves))

    def supply_results(self, folder, names=tuple(SUPPLY_STEPS)):
        results = {}
        for name in names:
            step = SUPPLY_STEPS[name]
            table = read_table(folder / f"{name}.txt")
            frequency, edges = settled_frequency(table["time"], table[f"v({DCO_INSTANCE}.ring1)"], self.vdd / 2)
            results[name] = (step, frequency, edges, table)
        return results

    # kicks

    def kick_plan(self, start_edge, period, charges):
        rng = np.random.default_rng(KICK_SEED)
        count = KICKS_PER_NODE * len(RING_NODES)
        phases = {}
        for node in RING_NODES:
            slots = rng.permutation(KICKS_PER_NODE)
            phases[node] = list((slots + rng.uniform(0.1, 0.9, KICKS_PER_NODE)) / KICKS_PER_NODE)
        plan = []
        for index in range(count):
            node = RING_NODES[index % len(RING_NODES)]
            cycle = SETTLE_CYCLES + 1 + KICK_SPACING_CYCLES * index
            plan.append((start_edge + (cycle + phases[node].pop()) * period, node, charges[node]))
        return plan

    def kick_run(self, folder, first_edge, period, charges):
        plan = self.kick_plan(first_edge, period, charges)
        tstop = plan[-1][0] + (KICK_SPACING_CYCLES + 0.5) * period
        kicks = [(node, [moment for moment, kicked, _ in plan if kicked == node], charges[node])
                 for node in RING_NODES]
        deck = dco_deck("dco charge kicks", self.header, self.netlist, self.band, self.ftw,
                        [("wave", 0.0, 0.0, period / CYCLE_POINTS, tstop)], [f"{DCO_INSTANCE}.ring1"], kicks)
        simulate.run_ngspice(folder, "kicks", deck)
        table = read_table(folder / "wave.txt")
        edges = rising_edges(table["time"], table[f"v({DCO_INSTANCE}.ring1)"], self.vdd / 2)
        times = np.array([moment for moment, _, _ in plan])
        fitted, shifts, residual = kick_shifts(edges, times)
        phases = kick_phases(edges, times, fitted)
        return plan, fitted, shifts, phases, residual

    def capacitances(self, folder, frequency):
        simulate.run_ngspice(folder, "capacitance",
                             capacitance_deck(self.header, self.netlist, self.band, self.ftw, frequency))
        result = {}
        for node in RING_NODES:
            table = read_table(folder / f"cap_{node}.txt", least=1)
            voltage = complex(table[f"real(v({DCO_INSTANCE}.{node}))"][0], table[f"imag(v({DCO_INSTANCE}.{node}))"][0])
            admittance = 1 / voltage
            capacitance = admittance.imag / (2 * math.pi * frequency)
            if not capacitance > 0:
                raise NoiseBenchError(f"{node}: no positive node capacitance")
            result[node] = capacitance
        return result

    # device noise

    def dco_copies(self, table, edges, period):
        port_map, inner, groups = self.dco_nets()
        time = table["time"]
        cycle_start = edges[-2]
        phases = 2 * math.pi * (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
        moments = cycle_start + phases / (2 * math.pi) * period
        copies, index = [], {}
        for node, node_groups in groups.items():
            out = np.interp(moments, time, vector(table, f"{DCO_INSTANCE}.{node}"))
            for number, group in enumerate(node_groups):
                nets = held_nets(group, node, inner)
                waves = {net: np.interp(moments, time, vector(table, top_name(net, DCO_INSTANCE, port_map)))
                         for net in nets}
                for point in range(BIAS_POINTS):
                    name = f"{node}g{number}p{point}"
                    bias = {net: float(waves[net][point]) for net in nets}
                    copies.append((name, group, inner, node, bias, float(out[point])))
                    index[name] = (node, number, point)
        return copies, index, phases

    def edge_setup(self):
        """Cells on the edge paths, and every net of theirs to be saved."""
        retime_ports, retime_devices = parse_cell(self.netlist_text, "retime_cell")
        tdc_ports, tdc_devices = parse_cell(self.netlist_text, "tdc")
        retime_nets = ["early", "late", "sel", "clk_b", "helper_en", "fb", "din", "vdd"]
        retime_map = bench_ports("retime_cell", retime_ports, retime_nets + ["vss"], retime_nets + ["0"])
        therm = [f"therm{k}" for k in range(16)]
        tdc_map = bench_ports("tdc", tdc_ports, ["start", "stop", *therm, "vdd", "vss"],
                              ["start", "fb", *therm, "vdd", "0"])
        retime_rails = ("vdd", "vss") + tuple(sorted(power_nets(retime_ports, retime_devices)))
        cells = {
            "retime": (RETIME_INSTANCE, retime_ports, retime_devices, retime_map, RETIME_PATH, retime_rails,
                       CLOCK_EDGE),
            "tdc_start": (TDC_INSTANCE, tdc_ports, tdc_devices, tdc_map, TDC_START_PATH, ("vdd", "vss"),
                          CLOCK_EDGE + START_LEAD),
            "tdc_stop": (TDC_INSTANCE, tdc_ports, tdc_devices, tdc_map, TDC_STOP_PATH, ("vdd", "vss"),
                         CLOCK_EDGE),
        }
        saves = set()
        for instance, _, devices, port_map, *_ in cells.values():
            saves.update(top_name(net, instance, port_map) for device in devices for net in device.nets)
        saves.discard(None)
        return cells, sorted(saves)

    def edge_copies(self, table, cells):
        time = table["time"]
        level = self.vdd / 2
        copies, timing = [], {}
        for path_name, (instance, ports, devices, port_map, (start, end), rails, trigger) in cells.items():
            inner = stack_nets(ports, devices) - set(rails)
            waves = {net: vector(table, top_name(net, instance, port_map))
                     for net in {net for device in devices for net in device.nets}}
            groups = {}

            def inputs(node, ports=ports, devices=devices, rails=rails, groups=groups):
                groups[node] = driver_groups(ports, devices, node, rails)
                return [device.nets[1] for group in groups[node] for device in group
                        if device.nets[1] not in rails and device.nets[1] != node]

            path = trace_back(time, waves, inputs, start, end, level, trigger)
            for step in range(1, len(path)):
                source, source_time, source_rising = path[step - 1]
                node, moment, _ = path[step]
                begin = onset(time, waves[source], self.vdd, source_time, source_rising)
                names = []
                for number, group in enumerate(groups[node]):
                    nets = held_nets(group, node, inner)
                    bias = {net: float(np.interp(moment, time, waves[net])) for net in nets}
                    name = f"{path_name}s{step}g{number}"
                    copies.append((name, group, inner, node, bias, level))
                    names.append(name)
                timing[(path_name, node)] = (moment - begin, names)
        return copies, timing

    def spectra(self, folder, names):
        result = {}
        for name in names:
            table = read_table(folder / f"noise_{name}.txt")
            frequency = table["frequency"]
            psd = table["onoise_spectrum"] ** 2
            result[name] = (frequency, psd)
        return result


def measure(header, netlist, workdir, band, ftw, workers=2, dc_check=True):
    """Noise entry of BlockParams for the DCO code (band, ftw), plus the supply sensitivity.

    At most workers simulations run at once. Without dc_check the run with a steady
    current is left out, and so is isf_dc_check. Every figure is an estimate from
    simulated sensitivities and device noise: ngspice has no periodic noise analysis and
    its devices are silent in transient. Keys:
      method                text naming the estimate
      band, ftw             the code measured
      frequency_hz          DCO frequency at that code, nominal vdda, settled
      phase_noise           [[offset Hz, dBc/Hz], ...] at frequency_hz, 1 kHz to 100 MHz,
                            four points a decade, thermal and flicker in sum
      thermal_1mhz_dbc_hz   the thermal (1/f^2) part alone at 1 MHz
      flicker_corner_hz     offset where the flicker part equals the thermal part
      flicker_slope         flicker part over thermal part falls as (corner / f)^slope, so
                            L(f) = thermal_1mhz_dbc_hz + 20 log10(1e6 / f)
                                   + 10 log10(1 + (flicker_corner_hz / f)^flicker_slope)
                            (phase_noise_dbc_hz evaluates it)
      isf                   {ring node: {phase_rad: [...], gamma: [...], gamma_rms, gamma_dc,
                            q_max_c, capacitance_f, swing_v}}, gamma normalised to q_max, phase
                            from the rising mid-supply crossing of ring1, positive gamma
                            advancing the phase
      supply_hz_per_v       d(frequency)/d(vdda) from runs at vdda = vdd -/+ 10 mV
      supply_points         [[vdda V, Hz], ...] of those runs and the nominal one
      retime_jitter_s       RMS time error of fb against clk_b from thermal noise
      tdc_jitter_s          RMS time error of a TDC reading at mid-code from thermal noise,
                            start path to tap 8 and stop path to the sampling clock
      tdc_stage_jitter_s    RMS time error added by one delay-line stage (median stage)
      kick_fit_residual_s   largest edge residual of the kick fit, for review
      isf_dc_check          {current_a, predicted_hz, measured_hz}: frequency shift from a
                            steady current into every ring node, predicted from the mean
                            sensitivity and measured in a transient, for review
      stage_jitter_s        {path.node: seconds} of each stage behind the two jitter figures
    """
    run = Run(header, netlist, workdir, band, ftw)
    period_guess, step_margin, length_margin = corner_period(run.header_text, run.band, run.ftw)

    # supply runs, and the retime and tdc edges beside them
    folder = run.subfolder("supply")
    edges_folder = run.subfolder("edges")
    cells, edge_saves = run.edge_setup()
    names = [name for name in SUPPLY_STEPS if dc_check or name != "injected"]
    run_decks([(folder, "dco", run.supply_deck(folder, period_guess, step_margin, length_margin, names)),
               (edges_folder, "edges", edge_deck(run.header, run.netlist, edge_saves))], workers)
    supply = run.supply_results(folder, names)
    _, frequency, nominal_edges, nominal = supply["nominal"]
    period = 1 / frequency
    (_, low_hz, _, _), (_, high_hz, _, _) = supply["low"], supply["high"]
    supply_hz_per_v = (high_hz - low_hz) / (2 * SUPPLY_STEP_V)

    # node charge scale
    kick_folder = run.subfolder("kicks")
    capacitance = run.capacitances(kick_folder, frequency)
    time = nominal["time"]
    cycle = (time >= nominal_edges[-2]) & (time <= nominal_edges[-1])
    swing = {node: float(np.ptp(nominal[f"v({DCO_INSTANCE}.{node})"][cycle])) for node in RING_NODES}
    q_max = {node: capacitance[node] * swing[node] for node in RING_NODES}

    # impulse sensitivity
    plan, fitted, shifts, phases, residual = run.kick_run(
        kick_folder, nominal_edges[0] - SETTLE_CYCLES * period, period,
        {node: KICK_FRACTION * q_max[node] for node in RING_NODES})
    if abs(fitted - period) > 1e-4 * period:
        raise NoiseBenchError(f"kick run period {fitted:.4e} s differs from the supply run's {period:.4e} s")
    isf = {}
    for node in RING_NODES:
        chosen = [index for index, (_, kicked, _) in enumerate(plan) if kicked == node]
        gamma = isf_from_shifts(shifts[chosen], fitted, [plan[index][2] for index in chosen], q_max[node])
        order = np.argsort(phases[chosen])
        rms, mean = isf_summary(phases[chosen], gamma)
        isf[node] = {
            "phase_rad": [float(value) for value in phases[chosen][order]],
            "gamma": [float(value) for value in gamma[order]],
            "gamma_rms": rms, "gamma_dc": mean, "q_max_c": q_max[node],
            "capacitance_f": capacitance[node], "swing_v": swing[node],
        }

    # a steady current moves the frequency by the mean sensitivity, which checks the
    # flicker part of the estimate against a plain transient
    checks = {}
    if dc_check:
        predicted = sum(np.mean(periodic_interp(isf[node]["phase_rad"], isf[node]["gamma"],
                                                np.linspace(0, 2 * math.pi, PHASE_GRID, endpoint=False)))
                        / q_max[node] for node in RING_NODES) * CHECK_CURRENT / (2 * math.pi)
        checks["isf_dc_check"] = {"current_a": CHECK_CURRENT, "predicted_hz": float(predicted),
                                  "measured_hz": float(supply["injected"][1] - frequency)}

    # device noise at bias points over the cycle, and at the retime and tdc crossings
    noise_folder = run.subfolder("noise")
    dco_copies, dco_index, bias_phases = run.dco_copies(nominal, nominal_edges, period)
    edge_table = read_table(edges_folder / "edges.txt")
    edge_copies, timing = run.edge_copies(edge_table, cells)
    copies = dco_copies + edge_copies
    decks = [(noise_folder, f"device_noise{first // NOISE_DECK_COPIES}",
              noise_deck("dco, retime and tdc device noise", run.header, copies[first:first + NOISE_DECK_COPIES]))
             for first in range(0, len(copies), NOISE_DECK_COPIES)]
    currents = log_currents("\n".join(run_decks(decks, workers)))
    missing = [name for name, *_ in edge_copies if name not in currents]
    if missing:
        raise NoiseBenchError(f"the device noise logs give no current of {', '.join(missing)}")
    names = [copy[0] for copy in dco_copies] + [copy[0] for copy in edge_copies]
    spectra = run.spectra(noise_folder, names)

    # ltv combination
    grid = np.linspace(0, 2 * math.pi, PHASE_GRID, endpoint=False)
    offsets = np.logspace(math.log10(TABLE_START_HZ), math.log10(TABLE_STOP_HZ),
                          int(round(NOISE_PER_DECADE * math.log10(TABLE_STOP_HZ / TABLE_START_HZ))) + 1)
    sources = []
    for node in RING_NODES:
        sensitivity = periodic_interp(isf[node]["phase_rad"], isf[node]["gamma"], grid) / q_max[node]
        groups = sorted({number for key_node, number, _ in dco_index.values() if key_node == node})
        for number in groups:
            keys = [f"{node}g{number}p{point}" for point in range(BIAS_POINTS)]
            frequency_axis = spectra[keys[0]][0]
            psd = np.array([spectra[key][1] for key in keys])
            floors = np.array([split_spectrum(frequency_axis, row)[0] for row in psd])
            excess = np.maximum(psd - floors[:, None], 0.0)
            white = periodic_interp(bias_phases, floors, grid)
            dense = periodic_interp(bias_phases, np.sqrt(excess), grid)

            def flicker(offset, axis=frequency_axis, dense=dense):
                amplitude = np.array([np.interp(np.log(offset), np.log(axis), row) for row in dense])
                return amplitude**2

            sources.append({"sensitivity": sensitivity, "white": white, "flicker": flicker})
    white_dbc, flicker_dbc, total_dbc = ltv_phase_noise(offsets, sources)
    corner, slope = corner_and_slope(offsets, white_dbc, flicker_dbc)
    thermal_1mhz = float(np.interp(6.0, np.log10(offsets), white_dbc))

    # edge jitter
    stage_jitter = {}
    for key, (window, copy_names) in timing.items():
        floor = sum(split_spectrum(*spectra[name])[0] for name in copy_names)
        current = sum(currents[name] for name in copy_names)
        stage_jitter[key] = edge_jitter(floor, window, current)
    retime = math.sqrt(sum(value**2 for (path, _), value in stage_jitter.items() if path == "retime"))
    tdc = math.sqrt(sum(value**2 for (path, _), value in stage_jitter.items() if path != "retime"))
    line = [value for (path, node), value in stage_jitter.items()
            if path == "tdc_start" and re.fullmatch(r"tap[1-8]", node)]

    return {
        "method": ("estimate: charge kicks in one noiseless transient give the impulse sensitivity, "
                   ".noise at bias points gives the device noise, combined by the linear "
                   "time-variant model; edge jitter from thermal noise charge over the charging current"),
        "band": run.band,
        "ftw": run.ftw,
        "frequency_hz": float(frequency),
        "phase_noise": [[float(offset), float(level)] for offset, level in zip(offsets, total_dbc)],
        "thermal_1mhz_dbc_hz": thermal_1mhz,
        "flicker_corner_hz": corner,
        "flicker_slope": slope,
        "isf": isf,
        "supply_hz_per_v": float(supply_hz_per_v),
        "supply_points": [[run.vdd + step, float(hz)] for step, hz, _, _ in
                          (supply["low"], supply["nominal"], supply["high"])],
        "retime_jitter_s": retime,
        "tdc_jitter_s": tdc,
        "tdc_stage_jitter_s": float(np.median(line)),
        "kick_fit_residual_s": residual,
        **checks,
        "stage_jitter_s": {f"{path}.{node}": value for (path, node), value in stage_jitter.items()},
    }


def figures_of(noise):
    levels = dict((offset, level) for offset, level in noise["phase_noise"])
    values = {"dco_mhz": f"{noise['frequency_hz'] / 1e6:.3f}"}
    for offset, label in OFFSETS.items():
        match = min(levels, key=lambda known: abs(math.log(known / offset)))
        if abs(math.log(match / offset)) > 1e-6:
            raise NoiseBenchError(f"no phase noise at {offset:g} Hz")
        values[f"pn_{label}_dbc_hz"] = f"{levels[match]:.2f}"
    values["pn_thermal_1mhz_dbc_hz"] = f"{noise['thermal_1mhz_dbc_hz']:.2f}"
    values["flicker_corner_khz"] = f"{noise['flicker_corner_hz'] / 1e3:.1f}"
    values["flicker_slope"] = f"{noise['flicker_slope']:.3f}"
    for node, entry in noise["isf"].items():
        values[f"isf_rms_{node}"] = f"{entry['gamma_rms']:.4f}"
        values[f"isf_dc_{node}"] = f"{entry['gamma_dc']:.4f}"
        values[f"q_max_{node}_fc"] = f"{entry['q_max_c'] * 1e15:.1f}"
    values["supply_mhz_per_v"] = f"{noise['supply_hz_per_v'] / 1e6:.2f}"
    values["isf_dc_check_predicted_khz"] = f"{noise['isf_dc_check']['predicted_hz'] / 1e3:.1f}"
    values["isf_dc_check_measured_khz"] = f"{noise['isf_dc_check']['measured_hz'] / 1e3:.1f}"
    values["retime_jitter_fs"] = f"{noise['retime_jitter_s'] * 1e15:.1f}"
    values["tdc_jitter_fs"] = f"{noise['tdc_jitter_s'] * 1e15:.1f}"
    values["tdc_stage_jitter_fs"] = f"{noise['tdc_stage_jitter_s'] * 1e15:.1f}"
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="DCO band, by default the corner's 800 MHz code")
    parser.add_argument("--ftw", type=int, help="DCO fine word")
    parser.add_argument("--json", metavar="PATH", help="also write the whole noise entry")
    arguments = parser.parse_args()

    def figures():
        header, netlist, workdir = simulate.signoff_paths()
        if arguments.band is None or arguments.ftw is None:
            corner = os.environ.get("SIGNOFF_CORNER", "")
            if corner not in CODES_800MHZ:
                raise NoiseBenchError(f"no 800 MHz code known for corner {corner!r}; give --band and --ftw")
            band, ftw = CODES_800MHZ[corner]
        else:
            band, ftw = arguments.band, arguments.ftw
        noise = measure(header, netlist, Path(workdir) / "noise", band, ftw)
        if arguments.json:
            Path(arguments.json).write_text(json.dumps(noise, indent=1))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"noise bench CPU time of the simulations {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
        return figures_of(noise)

    return simulate.bench_main("noise", figures)


if __name__ == "__main__":
    sys.exit(main())
