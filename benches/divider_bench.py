#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import edge_times, read_waveforms
from simulate import bench_main, control_header, copy_kit_cells, run_ngspice, signoff_paths

KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2"]

MODULI = range(7, 18)
PRIMING_MODULUS = 7
FAST_PERIOD = 1e-9
LOCKED_PERIOD = 1.25e-9
EDGE = 100e-12
RESET_CYCLES = 3
COUNTED_CYCLES = 2

# the slip run holds n = 16 at the locked rate. Its first output edge comes
# FIRST_EDGE_CYCLES clock edges after reset is released, which places the
# toggles planned below relative to the output edges.
SLIP_MODULUS = 16
FIRST_EDGE_CYCLES = 16
# (output cycle, offset in clock periods from the clock edge that launches
# that output edge, slip_dir). slip_dir switches with its toggle, as the logic
# does, so a change of direction waits three output cycles.
TOGGLES = [
    (0, 6.4, 0),
    (2, 0.3, 0),
    (5, -1.0, 1),
    (8, 0.1, 1),
]
# a slip has landed three output cycles after its toggle, and the check
# allows four
SLIP_DELAY_CYCLES = 3
TAIL_CYCLES = 3
LATEST_SLIP_CYCLES = 4


def _increasing(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ValueError(f"{name}: need at least {least} edges, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: edge times must be finite and increasing")
    return values


def cycle_counts(clock_edges, out_edges):
    """Clock edges launched between successive output edges."""
    clock_edges = _increasing("clock", clock_edges, 2)
    out_edges = _increasing("output", out_edges, 2)
    if out_edges[0] <= clock_edges[0] or out_edges[-1] > clock_edges[-1] + np.median(np.diff(clock_edges)):
        raise ValueError("output edges must lie inside the clock record")
    return np.diff(np.searchsorted(clock_edges, out_edges))


def launch_delays(clock_edges, out_edges):
    """Delay of each output edge after the last clock edge before it."""
    clock_edges = _increasing("clock", clock_edges, 1)
    out_edges = _increasing("output", out_edges, 1)
    index = np.searchsorted(clock_edges, out_edges) - 1
    if np.any(index < 0):
        raise ValueError("an output edge comes before the first clock edge")
    return out_edges - clock_edges[index]


def pulse_widths(rising, falling):
    """High time of each pulse that starts at a rising edge and ends in the record."""
    rising = _increasing("rising", rising, 1)
    falling = _increasing("falling", falling, 1)
    widths = []
    for start in rising:
        later = falling[falling > start]
        if len(later) == 0:
            break
        widths.append(later[0] - start)
    if not widths:
        raise ValueError("no complete output pulse")
    return np.array(widths)


def output_figures(delays, widths, spread=50e-12):
    """Longest clock to output delay and narrowest pulse, in ns. The delays must
    agree within spread, or the output edge is not tied to one clock edge."""
    delays = np.asarray(delays, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if delays.size == 0 or widths.size == 0 or not np.all(np.isfinite(delays)) or not np.all(np.isfinite(widths)):
        raise ValueError("no delays or pulse widths to report")
    if np.any(delays <= 0) or np.any(widths <= 0):
        raise ValueError("delays and widths must be positive")
    if np.ptp(delays) > spread:
        raise ValueError(f"clock to output delay spreads {np.ptp(delays) * 1e12:.0f} ps")
    return delays.max() * 1e9, widths.min() * 1e9


def moduli_ok(counts_by_modulus, least=COUNTED_CYCLES):
    """Every counted cycle equals its modulus, with enough cycles counted."""
    if not counts_by_modulus:
        raise ValueError("no moduli were counted")
    for modulus, counts in counts_by_modulus.items():
        counts = np.asarray(counts)
        if counts.size < least or np.any(counts != modulus):
            return False
    return True


def slips_ok(counts, out_edges, toggles, modulus, latest_cycles=LATEST_SLIP_CYCLES):
    """Each toggle (time, direction) gives exactly one cycle of modulus -1 or +1
    that ends after the toggle and within latest_cycles output cycles of it,
    and every other cycle equals the modulus."""
    counts = np.asarray(counts)
    out_edges = np.asarray(out_edges, dtype=float)
    if len(out_edges) != len(counts) + 1:
        raise ValueError("counts and output edges do not match")
    if not toggles:
        raise ValueError("no slip toggles")
    odd = np.nonzero(counts != modulus)[0]
    if len(odd) != len(toggles):
        return False
    period = np.median(np.diff(out_edges))
    for k, (when, direction) in zip(odd, sorted(toggles)):
        if direction not in (0, 1):
            raise ValueError(f"slip direction {direction!r}")
        expected = modulus + 1 if direction else modulus - 1
        if counts[k] != expected:
            return False
        if not when < out_edges[k + 1] < when + latest_cycles * period:
            return False
    return True


def supply_voltage(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise RuntimeError(f"{header}: no vdd parameter")
    return float(found[-1])


class Plan:
    """Stimulus times: a fast section stepping through every modulus under reset,
    then a section at the locked rate with n = 16 and slip toggles."""

    def __init__(self):
        self.clock = []
        self.levels = {name: [(0.0, 0)] for name in ("rst", "n0", "n1", "n2", "n3", "n4", "slip", "slip_dir")}
        self.segments = []
        self.toggles = []
        self.t = 2e-9

    def set(self, name, when, level):
        self.levels[name].append((when, level))

    def run_clock(self, period, cycles):
        start = self.t
        for k in range(cycles):
            self.clock.append((start + k * period, period))
        self.t = start + cycles * period
        return start

    def reset_to(self, modulus, period):
        start = self.run_clock(period, RESET_CYCLES)
        self.set("rst", start + 0.4 * period, 1)
        for bit in range(5):
            self.set(f"n{bit}", start + 1.4 * period, (modulus >> bit) & 1)
        release = start + (RESET_CYCLES - 0.6) * period
        self.set("rst", release, 0)
        return start, release

    def fast_section(self):
        # the slip synchroniser powers up in an unknown state and may add one
        # slip after the first release, so a short uncounted run comes first
        self.reset_to(PRIMING_MODULUS, FAST_PERIOD)
        self.run_clock(FAST_PERIOD, (COUNTED_CYCLES + 1) * PRIMING_MODULUS + 1)
        for modulus in MODULI:
            reset, release = self.reset_to(modulus, FAST_PERIOD)
            self.run_clock(FAST_PERIOD, (COUNTED_CYCLES + 1) * modulus + 1)
            self.segments.append((modulus, reset, release, self.t, FAST_PERIOD))

    def slip_section(self):
        _, release = self.reset_to(SLIP_MODULUS, LOCKED_PERIOD)
        first_launch = release + (FIRST_EDGE_CYCLES - 0.4) * LOCKED_PERIOD
        for cycle, offset, direction in TOGGLES:
            # every slip already made has moved the output edges by one period
            shift = sum(1 if earlier else -1 for done, _, earlier in TOGGLES if done <= cycle - SLIP_DELAY_CYCLES)
            when = first_launch + (cycle * SLIP_MODULUS + offset + shift) * LOCKED_PERIOD
            self.set("slip_dir", when, direction)
            self.set("slip", when, 1 - self.levels["slip"][-1][1])
            self.toggles.append(direction)
        last = TOGGLES[-1][0] + TAIL_CYCLES
        cycles = round((first_launch - self.t) / LOCKED_PERIOD) + last * SLIP_MODULUS + 1
        self.run_clock(LOCKED_PERIOD, cycles)
        self.slip_stop = self.t

    def clock_pwl(self, vdd):
        points = [(0.0, 0.0)]
        for start, period in self.clock:
            points += [(start, 0.0), (start + EDGE, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE, 0.0)]
        return points

    def level_pwl(self, name, vdd):
        points = [(0.0, self.levels[name][0][1] * vdd)]
        for when, level in self.levels[name][1:]:
            points += [(when, points[-1][1]), (when + EDGE, level * vdd)]
        return points


def pwl_text(points):
    pairs = [f"{t * 1e9:.4f}n {v:.4g}" for t, v in points]
    lines = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def deck(header, netlist, vdd, plan):
    sources = [f"vclk clk_src 0 {pwl_text(plan.clock_pwl(vdd))}"]
    buffers = []
    for name in plan.levels:
        sources.append(f"v{name} {name}_src 0 {pwl_text(plan.level_pwl(name, vdd))}")
        buffers.append(f"r{name} {name}_src {name}_a 100")
        buffers.append(f"xb{name} {name}_a 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    stop = plan.slip_stop
    return f"""* divider moduli and slips
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"

vsup vdd 0 {{vdd}}
{chr(10).join(sources)}

* the dco clock buffer stands in as a kit clkbuf_4
rclk clk_src clk_a 100
xdriver clk_a 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
{chr(10).join(buffers)}

xdivider clk rst n0 n1 n2 n3 n4 slip slip_dir out vdd 0 divider
* the dtc input
xload out 0 0 vdd vdd dtc_in sky130_fd_sc_hd__inv_2

{control_header()}
tran 20p {stop * 1e9:.3f}n 0 20p
wrdata divider.txt v(clk) v(out) v(rst) v(slip)
.endc
.end
"""


def inside(edges, start, stop):
    return edges[(edges > start) & (edges < stop)]


def figures():
    header, netlist, folder = signoff_paths()
    vdd = supply_voltage(header)
    copy_kit_cells(KIT_CELLS, folder)
    plan = Plan()
    plan.fast_section()
    plan.slip_section()
    run_ngspice(folder, "divider", deck(header, netlist, vdd, plan))

    waves = read_waveforms(folder / "divider.txt", ["v(clk)", "v(out)", "v(rst)", "v(slip)"])
    t = waves["time"]
    half = vdd / 2
    clock = edge_times(t, waves["v(clk)"], half)
    rising = edge_times(t, waves["v(out)"], half)
    falling = edge_times(t, waves["v(out)"], half, rising=False)
    reset_rise = edge_times(t, waves["v(rst)"], half)
    reset_fall = edge_times(t, waves["v(rst)"], half, rising=False)
    slip_pin = np.sort(np.concatenate((edge_times(t, waves["v(slip)"], half), edge_times(t, waves["v(slip)"], half, rising=False))))
    # the first release belongs to the priming run
    reset_fall = reset_fall[1:]
    if len(reset_fall) != len(plan.segments) + 1 or len(slip_pin) != len(TOGGLES):
        raise ValueError("reset or slip pins did not switch as planned")

    # every modulus at 1.25 times the locked rate
    counts_by_modulus = {}
    latencies = {}
    delays = []
    held_quiet = True
    for (modulus, reset, release, stop, period), released in zip(plan.segments, reset_fall):
        asserted = inside(reset_rise, reset, release)
        if len(asserted) != 1:
            raise ValueError(f"n = {modulus}: reset pin did not rise once")
        if len(inside(rising, asserted[0] + 2 * period, released)):
            held_quiet = False
        edges = inside(rising, released, stop)
        if len(edges) < 2:
            raise ValueError(f"n = {modulus}: {len(edges)} output edges after reset")
        counts_by_modulus[modulus] = cycle_counts(clock, edges)
        latencies[modulus] = int(np.searchsorted(clock, edges[0]) - np.searchsorted(clock, released))
        delays.append(launch_delays(clock, edges))

    # slips at the locked rate
    stop = plan.slip_stop
    released = reset_fall[-1]
    edges = inside(rising, released, stop)
    if len(edges) < 3:
        raise ValueError(f"slip run: {len(edges)} output edges")
    slip_latency = int(np.searchsorted(clock, edges[0]) - np.searchsorted(clock, released))
    counts = cycle_counts(clock, edges)
    toggles = list(zip(slip_pin, plan.toggles))
    nearest = min(np.min(np.abs(edges - when)) for when in slip_pin)
    if nearest > 0.5 * LOCKED_PERIOD:
        raise ValueError(f"no toggle within half a clock period of an output edge ({nearest * 1e9:.2f} ns)")
    delays.append(launch_delays(clock, edges))
    widths = pulse_widths(edges, inside(falling, released, stop + LOCKED_PERIOD))

    clock_to_out, pulse_min = output_figures(np.concatenate(delays), widths)
    known_start = slip_latency == latencies[SLIP_MODULUS] == FIRST_EDGE_CYCLES
    moduli = moduli_ok(counts_by_modulus) and held_quiet and known_start
    slips = slips_ok(counts, edges, toggles, SLIP_MODULUS)

    return {
        "moduli_ok": int(moduli),
        "slips_ok": int(slips),
        "pulse_min_ns": f"{pulse_min:.3f}",
        "clk_to_out_ns": f"{clock_to_out:.3f}",
    }


if __name__ == "__main__":
    sys.exit(bench_main("divider", figures))
