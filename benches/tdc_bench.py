#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

import simulate

PERIOD = 20e-9
READ_DELAY = 9.8e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12
STOP_WIDTH = 2.5e-9
SWEEP_PS = 420.0
SWEEP_POINTS = 44
WARMUP_CYCLES = 2
BITS = 16
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2")


def sweep_delays(half_span_ps=SWEEP_PS, count=SWEEP_POINTS, seed=1):
    # one delay at a random place in each cell of a uniform grid, in shuffled order, so that
    # the points never alias with the step and every cycle follows an unrelated code
    rng = np.random.default_rng(seed)
    cell = 2 * half_span_ps / count
    delays = -half_span_ps + cell * (np.arange(count) + rng.uniform(0.05, 0.95, count))
    return delays[rng.permutation(count)]


def ones_count(levels, vdd):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != BITS:
        raise ValueError(f"need {BITS} output levels per sample")
    low = levels < 0.2 * vdd
    high = levels > 0.8 * vdd
    if not np.all(low | high):
        cycle = int(np.nonzero(~(low | high).all(axis=1))[0][0])
        raise ValueError(f"output between logic levels at read time, sample {cycle}")
    return high.sum(axis=1)


def analyse_sweep(delays_ps, codes):
    delays = np.asarray(delays_ps, dtype=float)
    codes = np.asarray(codes)
    if delays.ndim != 1 or delays.shape != codes.shape or len(delays) < 8:
        raise ValueError("need matching delay and code vectors, eight or more")
    if not np.all(np.isfinite(delays)):
        raise ValueError("non-finite delay")
    if np.any((codes < 0) | (codes > BITS)) or np.any(codes != np.round(codes)):
        raise ValueError(f"codes must be integers 0 to {BITS}")
    order = np.argsort(delays)
    delays, codes = delays[order], codes[order].astype(int)
    if np.any(np.diff(delays) <= 0):
        raise ValueError("repeated delay in the sweep")
    if codes[0] != 0 or codes[-1] != BITS:
        raise ValueError(f"sweep does not run from code 0 to code {BITS}")

    # straight line through the unsaturated readings
    inside = (codes > 0) & (codes < BITS)
    if inside.sum() < 4 or len(np.unique(codes[inside])) < 3:
        raise ValueError("too few readings inside the span")
    slope, intercept = np.polyfit(delays[inside], codes[inside], 1)
    if slope <= 0:
        raise ValueError("code does not rise with the fb delay")
    return {
        "tdc_step_ps": float(1 / slope),
        "tdc_offset_ps": float((BITS / 2 - intercept) / slope),
        "tdc_monotonic": int(np.all(np.diff(codes) >= 0)),
    }


def stop_source(delays_ps):
    points = []
    for cycle, delay in enumerate(delays_ps):
        rise = FIRST_EDGE + cycle * PERIOD + delay * 1e-12
        fall = rise + EDGE + STOP_WIDTH
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return " ".join(f"{t * 1e12:.1f}p {level}" for t, level in points)


def write_deck(header, netlist, workdir, delays_ps):
    cycles = len(delays_ps)
    t_stop = FIRST_EDGE + cycles * PERIOD
    therm = " ".join(f"therm{k}" for k in range(BITS))
    loads = "\n".join(
        f"xload{k} therm{k} 0 0 vdd vdd load{k} sky130_fd_sc_hd__buf_1" for k in range(BITS))
    saved = " ".join(["v(vdd)", "i(vtdc)", *(f"v(therm{k})" for k in range(BITS))])
    deck = f"""* tdc delay sweep
.include {header}
.include {netlist}
.include kit_cells.spice

vsup vdd 0 {{vdd}}
vtdc vdd_tdc 0 {{vdd}}

* reference and fb through source resistance and kit buffers
vstart start_src 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:.3f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {(PERIOD / 2 - EDGE) * 1e9:.3f}n {PERIOD * 1e9:.0f}n)
rstart start_src start_in 100
xstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
vstop stop_src 0 pwl(0 0 {stop_source(delays_ps)})
rstop stop_src stop_in 100
xstop stop_in 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2

xtdc start stop {therm} vdd_tdc 0 tdc

* logic bridges
{loads}

* trtol=1 holds edge times to about a picosecond under the 1 ns step ceiling.
* With the default the crossings wandered by 20 ps from cycle to cycle.
.options method=trap trtol=1
.control
set num_threads=1
tran 1p {t_stop * 1e9:.3f}n 0 1n
set wr_singlescale
set wr_vecnames
wrdata tdc_sweep.txt {saved}
quit
.endc
.end
"""
    path = Path(workdir) / "tdc_sweep.sp"
    path.write_text(deck)
    return path


def run_ngspice(deck):
    table = deck.parent / "tdc_sweep.txt"
    if table.exists():
        table.unlink()
    simulate.run_ngspice(deck.parent, deck.stem)
    if not table.exists():
        raise RuntimeError(f"ngspice wrote no {table.name}, see {deck.stem}.log")
    return read_table(table)


def read_table(path):
    with open(path) as file:
        names = file.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled table")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_codes(table, delays_ps):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    cycles = np.arange(len(delays_ps))
    reads = FIRST_EDGE + cycles * PERIOD + READ_DELAY
    if reads[-1] > time[-1]:
        raise ValueError("transient ends before the last read")
    levels = np.column_stack([np.interp(reads, time, table[f"v(therm{k})"]) for k in range(BITS)])
    codes = ones_count(levels, vdd)

    # outputs must still hold just before the next fb edge
    holds = FIRST_EDGE + (cycles[:-1] + 1) * PERIOD + np.asarray(delays_ps[1:]) * 1e-12 - 50e-12
    later = np.column_stack([np.interp(holds, time, table[f"v(therm{k})"]) for k in range(BITS)])
    if np.any(ones_count(later, vdd) != codes[:-1]):
        raise ValueError("outputs changed before the next fb edge")
    return codes


def supply_power(table, t0, t1):
    time, current = table["time"], table["i(vtdc)"]
    inside = (time >= t0) & (time <= t1)
    if inside.sum() < 2:
        raise ValueError("no supply samples in the power window")
    charge = np.trapezoid(current[inside], time[inside])
    return float(-charge / (time[inside][-1] - time[inside][0]) * np.median(table["v(vdd)"]))


def measure_tdc(header, netlist, workdir, with_power=False):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells(KIT_CELLS, workdir)

    sweep = sweep_delays()
    delays = np.concatenate((sweep[:WARMUP_CYCLES], sweep))
    deck = write_deck(Path(header).resolve(), Path(netlist).resolve(), workdir, delays)
    table = run_ngspice(deck)
    codes = read_codes(table, delays)[WARMUP_CYCLES:]
    result = analyse_sweep(sweep, codes)
    if with_power:
        t0 = FIRST_EDGE + WARMUP_CYCLES * PERIOD
        result["power_mw"] = supply_power(table, t0, t0 + len(sweep) * PERIOD) * 1e3
    return result


def figures():
    header, netlist, workdir = simulate.signoff_paths()
    result = measure_tdc(header, netlist, workdir, with_power=True)
    print(f"tdc supply power {result['power_mw']:.3f} mW over the sweep", file=sys.stderr)
    return {
        "tdc_step_ps": f"{result['tdc_step_ps']:.2f}",
        "tdc_offset_ps": f"{result['tdc_offset_ps']:.2f}",
        "tdc_monotonic": result["tdc_monotonic"],
    }


def main():
    return simulate.bench_main("tdc", figures)


if __name__ == "__main__":
    sys.exit(main())
