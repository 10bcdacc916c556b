#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from measure import edge_times, read_waveforms
from simulate import bench_main, control_header, copy_kit_cells, run_ngspice, signoff_paths, supply_voltage

KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1"]
BITS = 12

# highest DCO frequency at each corner
HIGHEST_FREQUENCY = {"tt": 1.25e9, "ss_hot": 1.0e9, "ff_cold": 1.9e9}
LOW_FREQUENCY = 400e6

CLEAR_CYCLES = 8
IDLE_CYCLES = 6
RUN_ON_CYCLES = 8
SETTLE_TIME = 10e-9
EDGE_MARGIN = 0.15


def decode_count(levels, vdd, low=0.3, high=0.7):
    """Count from the bit voltages, LSB first. A level between the thresholds raises."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (BITS,) or not np.all(np.isfinite(levels)) or vdd <= 0:
        raise ValueError(f"need {BITS} finite bit voltages and a positive supply")
    undecided = (levels > low * vdd) & (levels < high * vdd)
    if np.any(undecided):
        raise ValueError(f"bits {[int(k) for k in np.nonzero(undecided)[0]]} sit between logic levels")
    bits = levels >= high * vdd
    return int(sum(int(bit) << k for k, bit in enumerate(bits)))


def expected_count(clock_falls, window_open, window_close, period, margin=EDGE_MARGIN):
    """Falling clock edges inside the window. A window edge near a clock edge raises."""
    clock_falls = np.asarray(clock_falls, dtype=float)
    if not window_open < window_close or period <= 0 or clock_falls.ndim != 1:
        raise ValueError("window must open before it closes")
    for edge in (window_open, window_close):
        if len(clock_falls) and np.min(np.abs(clock_falls - edge)) < margin * period:
            raise ValueError(f"window edge at {edge:.4e} s is too close to a clock edge")
    return int(np.sum((clock_falls > window_open) & (clock_falls < window_close)))


def highest_frequency(option):
    if option:
        return option * 1e9
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in HIGHEST_FREQUENCY:
        raise RuntimeError(f"no highest frequency for corner {corner!r}, pass --high-ghz")
    return HIGHEST_FREQUENCY[corner]


def preset_conditions(value):
    """Initial node voltages that hold the counter at value with the window closed.

    Each falling-edge stage with its clock low has x high and y equal to the inverted
    bit; with its clock high it has y low and x equal to the inverted bit. Bit 0 is
    kept inverted on q0 behind the bus inverter, and the synchroniser holds en low."""
    if not 0 <= value < 1 << BITS:
        raise ValueError(f"preset {value} does not fit in {BITS} bits")
    bits = [(value >> k) & 1 for k in range(BITS)]
    node = {
        "x_s1": 1, "y_s1": 0, "s1": 1, "x_s2": 0, "y_s2": 1, "en": 0,
        "gclkb": 1, "gclk": 0, "x0": 1, "y0": bits[0], "q0": 1 - bits[0],
    }
    for k in range(1, BITS):
        clock_high = bits[k - 1]
        node[f"x{k}"] = 1 - bits[k] if clock_high else 1
        node[f"y{k}"] = 0 if clock_high else 1 - bits[k]
    for k in range(BITS):
        node[f"cnt{k}"] = bits[k]
    return node


def clock_points(start, period, edge, pulses):
    """PWL corners of a clock that stops low after the given number of pulses."""
    lines = []
    for k in range(pulses):
        rise = start + k * period
        lines.append(f"+ {rise!r} 0 {rise + edge!r} {{vdd}} {rise + period / 2!r} {{vdd}} {rise + period / 2 + edge!r} 0")
    return "\n".join(lines)


def count_run(header, netlist, folder, vdd, name, frequency, cycles, preset, clear, hold=0.0, fine=True):
    period = 1 / frequency
    start = 1e-9
    # clear and window edges sit 3/8 of a period from the falling edges of the source
    # clock and apart from its corners, where coinciding breakpoints stall ngspice
    clear_end = start + (CLEAR_CYCLES + 0.125) * period
    window_open = start + (CLEAR_CYCLES + IDLE_CYCLES + 0.125) * period
    window_close = window_open + cycles * period
    pulses = CLEAR_CYCLES + IDLE_CYCLES + cycles + RUN_ON_CYCLES
    first_read = start + pulses * period + SETTLE_TIME
    step = period / 50 if fine else 1e-9
    # a stop time a rounding error past a breakpoint leaves ngspice a vanishing last
    # step that it reports as too small, so the stop is a whole nanosecond written
    # exactly and every source runs on past it
    stop_ns = int(np.ceil((first_read + hold) / 1e-9)) + 1
    beyond = f"{stop_ns + 1}n"
    edge = min(100e-12, period / 5)

    clear_source = f"pwl(0 {{vdd}} {clear_end} {{vdd}} {clear_end + edge} 0 {beyond} 0)" if clear else "0"
    conditions = ""
    if preset is not None:
        voltages = preset_conditions(preset)
        conditions = ".ic " + " ".join(f"v(xcounter.{node})={level * vdd}" for node, level in voltages.items()
                                       if not node.startswith("cnt"))
        conditions += "\n.ic " + " ".join(f"v(cnt{k})={voltages[f'cnt{k}'] * vdd}" for k in range(BITS))

    bits = " ".join(f"cnt{k}" for k in range(BITS))
    loads = "\n".join(f"xload{k} cnt{k} 0 0 vdd vdd load{k} sky130_fd_sc_hd__buf_1" for k in range(BITS))
    text = f"""* counter window
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"

vsup vdd 0 {{vdd}}

vclock clock_src 0 pwl(0 0
{clock_points(start, period, edge, pulses)}
+ {beyond} 0)
rclock clock_src clock_a 100
xclock clock_a 0 0 vdd vdd in sky130_fd_sc_hd__clkbuf_4

vwin win_src 0 pwl(0 0 {window_open} 0 {window_open + edge} {{vdd}} {window_close} {{vdd}} {window_close + edge} 0 {beyond} 0)
rwin win_src win_a 100
xwin win_a 0 0 vdd vdd win sky130_fd_sc_hd__buf_2

vclr clr_src 0 {clear_source}
rclr clr_src clr_a 100
xclr clr_a 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

xcounter in win clr {bits} vdd 0 counter
{loads}
{conditions}

{control_header(12)}
tran {10 * step:.4g} {stop_ns}n 0 {step:.4g}
wrdata {name}.txt v(in) v(win) {" ".join(f"v(cnt{k})" for k in range(BITS))}
.endc
.end
"""
    log = run_ngspice(folder, name, text)
    if "non-existent node" in log:
        raise RuntimeError(f"{name}: a preset names a node the counter does not have")
    columns = ["v(in)", "v(win)"] + [f"v(cnt{k})" for k in range(BITS)]
    waves = read_waveforms(Path(folder) / f"{name}.txt", columns)
    t = waves["time"]
    half = vdd / 2
    opened = edge_times(t, waves["v(win)"], half, rising=True)
    closed = edge_times(t, waves["v(win)"], half, rising=False)
    if len(opened) != 1 or len(closed) != 1:
        raise ValueError(f"{name}: window does not open and close once")
    falls = edge_times(t, waves["v(in)"], half, rising=False)
    counted = expected_count(falls, opened[0], closed[0], period)
    if counted != cycles:
        raise ValueError(f"{name}: window holds {counted} cycles, {cycles} intended")
    expected = (cycles + (0 if clear or preset is None else preset)) % (1 << BITS)

    reads = []
    for moment in (first_read, first_read + hold):
        index = min(np.searchsorted(t, moment), len(t) - 1)
        reads.append(decode_count([waves[f"v(cnt{k})"][index] for k in range(BITS)], vdd))
    return expected, reads


def count_error(read, expected):
    """Distance between two counts on the 12-bit wheel."""
    for value in (read, expected):
        if not 0 <= value < 1 << BITS:
            raise ValueError(f"count {value} does not fit in {BITS} bits")
    difference = abs(read - expected)
    return min(difference, (1 << BITS) - difference)


def figures():
    parser = argparse.ArgumentParser()
    parser.add_argument("--high-ghz", type=float, help="highest DCO frequency, overriding the corner's")
    parser.add_argument("--high-cycles", type=int, default=150)
    parser.add_argument("--low-cycles", type=int, default=60)
    parser.add_argument("--hold-us", type=float, default=3.0)
    options = parser.parse_args()

    header, netlist, folder = signoff_paths()
    vdd = supply_voltage(header)
    copy_kit_cells(KIT_CELLS, folder)
    high = highest_frequency(options.high_ghz)
    hold = options.hold_us * 1e-6

    # clear from a scattered start and count fast, then cross the top of the range at
    # 400 MHz, then hold 0xaaa and 0x555, which puts every bit once in each of its
    # leaky states (1 under a low clock, 0 under a high one)
    runs = [
        dict(name="count_high", frequency=high, cycles=options.high_cycles, preset=0xA5A, clear=True),
        dict(name="count_low", frequency=LOW_FREQUENCY, cycles=options.low_cycles,
             preset=(1 << BITS) - options.low_cycles // 2, clear=False),
        dict(name="count_hold_a", frequency=LOW_FREQUENCY, cycles=21, preset=0xAAA - 21, clear=False,
             hold=hold, fine=False),
        dict(name="count_hold_5", frequency=LOW_FREQUENCY, cycles=21, preset=0x555 - 21, clear=False,
             hold=hold, fine=False),
    ]
    errors = []
    for run in runs:
        expected, reads = count_run(header, netlist, folder, vdd, **run)
        print(f"{run['name']}: {run['frequency'] / 1e9:.3f} GHz, expected {expected}, read {reads}", file=sys.stderr)
        errors += [count_error(read, expected) for read in reads]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation cpu {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)
    return {"count_error": max(errors)}


if __name__ == "__main__":
    sys.exit(bench_main("counter", figures))
