#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

from measure import average_power, edge_times, read_waveforms
from simulate import bench_main, control_header, copy_kit_cells, run_ngspice, signoff_paths, supply_voltage

KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4"]

FREQUENCY = 800e6
LOAD = "0.5p"
SETTLE_CYCLES = 6
MEASURE_CYCLES = 8


def transition_times(t, v, low, high, rising=True):
    """Times from low to high (rising) or high to low (falling) for each whole edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not low < high:
        raise ValueError("transition needs matching vectors and low < high")
    start_level, end_level = (low, high) if rising else (high, low)
    starts = edge_times(t, v, start_level, rising)
    ends = edge_times(t, v, end_level, rising)
    durations = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            break
        # an end that belongs to a later edge means the wave never completed this one
        following = starts[starts > start]
        if len(following) and following[0] < later[0]:
            raise ValueError(f"edge at {start:.4e} s does not reach {end_level} V")
        durations.append(later[0] - start)
    if not durations:
        raise ValueError(f"no complete {'rising' if rising else 'falling'} edge")
    return np.array(durations)


def edge_figures(t, v, vdd, margin=0.1):
    """Slowest 10-90% rise and fall in seconds of a wave that swings rail to rail."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(v) == 0 or v.min() > margin * vdd or v.max() < (1 - margin) * vdd:
        raise ValueError("wave does not swing rail to rail")
    rise = transition_times(t, v, 0.1 * vdd, 0.9 * vdd, rising=True)
    fall = transition_times(t, v, 0.1 * vdd, 0.9 * vdd, rising=False)
    return float(rise.max()), float(fall.max()), len(rise), len(fall)


def figures():
    header, netlist, folder = signoff_paths()
    vdd = supply_voltage(header)
    copy_kit_cells(KIT_CELLS, folder)
    period = 1 / FREQUENCY
    t0 = SETTLE_CYCLES * period
    t1 = t0 + MEASURE_CYCLES * period

    text = f"""* output buffer into 0.5 pF
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"

vsup vdd 0 {{vdd}}
vbuf vdd vddb 0

* the DCO clock buffer stands in as a kit clkbuf_4
vclk clk_src 0 pulse(0 {{vdd}} 0.2n 100p 100p {period / 2 - 100e-12} {period})
rsource clk_src clk_a 100
xdriver clk_a 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

xbuffer clk out vddb 0 outbuf
cload out 0 {LOAD}

{control_header()}
tran 1p {t1 + 0.1 * period} 0 {period / 100}
wrdata outbuf.txt v(out) i(vbuf) v(clk)
.endc
.end
"""
    run_ngspice(folder, "outbuf", text)
    waves = read_waveforms(Path(folder) / "outbuf.txt", ["v(out)", "i(vbuf)"])
    t, out = waves["time"], waves["v(out)"]
    inside = (t >= t0) & (t <= t1)
    rise, fall, rises, falls = edge_figures(t[inside], out[inside], vdd)
    if min(rises, falls) < MEASURE_CYCLES - 1:
        raise ValueError(f"{rises} rising and {falls} falling edges in {MEASURE_CYCLES} cycles")
    power = average_power(t, -waves["i(vbuf)"], vdd, t0, t1)

    return {
        "outbuf_rise_ps": f"{rise * 1e12:.1f}",
        "outbuf_fall_ps": f"{fall * 1e12:.1f}",
        "outbuf_power_mw": f"{power:.3f}",
    }


if __name__ == "__main__":
    sys.exit(bench_main("outbuf", figures))
