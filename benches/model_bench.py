#!/usr/bin/env python3
"""Block simulations at one corner, handed to the loop model."""

import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT)]

import dco_bench  # noqa: E402
import divider_bench  # noqa: E402
import measure  # noqa: E402
import noise_bench  # noqa: E402
import retime_bench  # noqa: E402
import simulate  # noqa: E402
import tdc_bench  # noqa: E402
from model import edge, jitter, linear, plant, supply  # noqa: E402
from model.params import BANDS, F_REF, FTW_MAX, N_RANGE, BlockParams  # noqa: E402

TDC_POINTS = 80
TDC_HALF_SPAN_PS = 400.0
TDC_SWEEPS = 2
TDC_MISREAD_LIMIT = 2
DIVIDER_TAIL_CYCLES = 3
WINDOW_PERIOD_PS = 1250.0
PLOT_CORNER = "ss_hot"
MODEL_WORKERS = 2


class ModelBenchError(RuntimeError):
    pass


# dco

def band_ends(header, netlist, folder):
    # the divider and counter are left off, as in the noise bench. they triple the run time
    # and moved a settled top-band reading by 11 ppm at tt.
    codes = [(band, ftw) for band in range(BANDS) for ftw in (0, FTW_MAX)]
    frequencies = dco_bench.measure_frequencies(header, netlist, folder / "dco_ends", codes, counters=False)
    return [f * 1e6 for f in frequencies[0::2]], [f * 1e6 for f in frequencies[1::2]]


# tdc

def thresholds_from_sweep(delays_ps, codes):
    """Phase in seconds at which the ones count passes 0 to 15.

    Each threshold lies at the cut between sorted delays that misreads the fewest
    points. Thresholds that share a cut, around a code that no delay read, are spread
    evenly over the gap between the two delays.
    """
    delays = np.asarray(delays_ps, dtype=float)
    codes = np.asarray(codes)
    if delays.ndim != 1 or delays.shape != codes.shape or len(delays) < 2 * tdc_bench.BITS:
        raise ModelBenchError("need matching delay and code vectors, two a code or more")
    if not np.all(np.isfinite(delays)) or np.any((codes < 0) | (codes > tdc_bench.BITS)):
        raise ModelBenchError("garbled TDC sweep")
    order = np.argsort(delays)
    delays, codes = delays[order], codes[order]
    if codes[0] != 0 or codes[-1] != tdc_bench.BITS:
        raise ModelBenchError("the sweep does not span codes 0 to 16")
    cuts = []
    for count in range(tdc_bench.BITS):
        above = codes > count
        # misreads for a cut before index k: points above the count before it, at or below after
        misreads = np.concatenate(([0], np.cumsum(above))) + np.concatenate((np.cumsum((~above)[::-1])[::-1], [0]))
        cut = int(np.argmin(misreads))
        if misreads[cut] > TDC_MISREAD_LIMIT or cut in (0, len(delays)):
            raise ModelBenchError(f"count {count} has no clean threshold in the sweep")
        cuts.append(cut)
    if np.any(np.diff(cuts) < 0):
        raise ModelBenchError("TDC thresholds do not increase")
    thresholds = []
    for count, cut in enumerate(cuts):
        shared = cuts.count(cut)
        place = count - cuts.index(cut) + 1
        low, high = delays[cut - 1], delays[cut]
        thresholds.append((low + (high - low) * place / (shared + 1)) * 1e-12)
    return thresholds


def next_sweep(delays_ps, codes, half_span_ps):
    """Centre and half span of a sweep that reaches both saturated codes.

    The line through the readings inside the span gives the zero-error delay and the
    step, and the new sweep covers ten steps either side. Without such readings the
    span is doubled.
    """
    delays = np.asarray(delays_ps, dtype=float)
    codes = np.asarray(codes)
    inside = (codes > 0) & (codes < tdc_bench.BITS)
    if np.count_nonzero(inside) >= 4 and len(np.unique(codes[inside])) >= 3:
        slope, intercept = np.polyfit(delays[inside], codes[inside], 1)
        if slope > 0:
            return (tdc_bench.BITS / 2 - intercept) / slope, 10 / slope
    return 0.0, 2 * half_span_ps


def read_points(header, netlist, workdir, delays):
    """Ones count at each fb delay, after warm-up cycles at the first delays."""
    cycles = np.concatenate((delays[:tdc_bench.WARMUP_CYCLES], delays))
    deck = tdc_bench.write_deck(header, netlist, workdir, cycles)
    table = tdc_bench.run_ngspice(deck)
    return tdc_bench.read_codes(table, cycles)[tdc_bench.WARMUP_CYCLES:]


def tdc_thresholds(header, netlist, folder):
    """Thresholds from a sweep of the fb delay, moved and widened once when it misses a saturated code.

    The wider sweep simulates only its delays outside the first sweep, and the thresholds
    come from the readings of both.
    """
    workdir = folder / "tdc"
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells(tdc_bench.KIT_CELLS, workdir)
    delays, codes = np.empty(0), np.empty(0, dtype=int)
    centre, half_span = 0.0, TDC_HALF_SPAN_PS
    for attempt in range(TDC_SWEEPS):
        sweep = centre + tdc_bench.sweep_delays(half_span, TDC_POINTS)
        if len(delays):
            sweep = sweep[(sweep < delays.min()) | (sweep > delays.max())]
        if len(sweep):
            delays = np.concatenate((delays, sweep))
            codes = np.concatenate((codes, read_points(header, netlist, workdir, sweep)))
        if codes.min() == 0 and codes.max() == tdc_bench.BITS:
            return thresholds_from_sweep(delays, codes)
        centre, half_span = next_sweep(delays, codes, half_span)
    raise ModelBenchError("the TDC sweep does not reach codes 0 and 16")


# divider

def delays_by_modulus(segments, clock, rising):
    """Median delay from the launching clock edge to div_out, for each modulus."""
    result = {}
    for modulus, released, stop in segments:
        edges = rising[(rising > released) & (rising < stop)]
        if len(edges) < 1:
            raise ModelBenchError(f"N = {modulus}: {len(edges)} output edges")
        result[modulus] = float(np.median(divider_bench.launch_delays(clock, edges)))
    return result


def divider_delays(header, netlist, folder, vdd):
    workdir = folder / "divider"
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.copy_kit_cells(divider_bench.KIT_CELLS, workdir)
    # the first output edges of each modulus at the fast rate, after the priming run
    plan = divider_bench.Plan()
    period = divider_bench.FAST_PERIOD
    plan.reset_to(divider_bench.PRIMING_MODULUS, period)
    plan.run_clock(period, 2 * divider_bench.PRIMING_MODULUS + 1)
    for n in N_RANGE:
        reset, release = plan.reset_to(n, period)
        plan.run_clock(period, n + DIVIDER_TAIL_CYCLES)
        plan.segments.append((n, reset, release, plan.t, period))
    plan.slip_stop = plan.t
    simulate.run_ngspice(workdir, "divider", divider_bench.deck(header, netlist, vdd, plan))
    waves = measure.read_waveforms(workdir / "divider.txt", ["v(clk)", "v(out)", "v(rst)"])
    time = waves["time"]
    clock = measure.edge_times(time, waves["v(clk)"], vdd / 2)
    rising = measure.edge_times(time, waves["v(out)"], vdd / 2)
    releases = measure.edge_times(time, waves["v(rst)"], vdd / 2, rising=False)[1:]
    if len(releases) < len(plan.segments):
        raise ModelBenchError("the divider reset did not switch as planned")
    segments = [(modulus, released, stop)
                for (modulus, _, _, stop, _), released in zip(plan.segments, releases)]
    delays = delays_by_modulus(segments, clock, rising)
    return {n: delays[n] for n in N_RANGE}


# retime cell

def retime_timing(header, netlist, folder, period_ps=WINDOW_PERIOD_PS):
    """setup, clock to fb, din window and H1 offset in seconds, against the rising clk_b edge."""
    workdir = retime_bench.prepare(folder / "retime")
    # din is read late, as the logic reads it, because at ss_hot it is still slewing 2 ns after divdel
    probes = retime_bench.CALIBRATION_PROBES
    text = retime_bench.run_ngspice(workdir, "window", retime_bench.window_deck(header, netlist, period_ps, probes))
    offsets, din_bits, retime_offsets, retime_bits = retime_bench.parse_window(text, period_ps, probes.count)
    width, fall_offset, _ = retime_bench.window_from_samples(offsets, din_bits, period_ps)
    setup, _ = retime_bench.setup_point(retime_offsets, retime_bits)
    clock_edge = retime_bench.numbers(text, "bench_clock", 2)[0][0] * 1e12
    fb = {int(state): rise * 1e12 for state, rise, _ in retime_bench.numbers(text, "bench_fb", 3)}
    if 0 not in fb:
        raise ModelBenchError("fb edge with the helpers off not measured")
    # the bench places divdel half a period before the third sampling edge
    clock_to_fb = fb[0] - (clock_edge + 3 * period_ps)
    if not 0 < clock_to_fb < period_ps:
        raise ModelBenchError(f"clock to fb of {clock_to_fb:.0f} ps")
    return {"setup_s": setup * 1e-12, "clock_to_fb_s": clock_to_fb * 1e-12,
            "window_s": width * 1e-12, "h1_offset_s": (fall_offset - setup) * 1e-12}


# model

def cpu_timed(function, *arguments):
    start = time.process_time()
    result = function(*arguments)
    return result, time.process_time() - start


# two workers of about equal length, and the stuck-helper relocks reuse the grid's cold starts

def relock_sweeps(params):
    cache = {}
    return edge.relock_cases(params, table_drifts=(0.0,), cache=cache), edge.stuck_relocks(params, cache=cache)


def drift_gain_and_supply_sweeps(params):
    drifts = [drift for drift in edge.TABLE_DRIFTS if drift != 0]
    return edge.relock_cases(params, table_drifts=drifts), edge.gain_cases(params), supply.largest_step_v(params)


def describe(case):
    keys = ("shift", "start", "n", "count_error", "cold", "band", "ftw", "dtc_code", "kp", "ki")
    return ", ".join(f"{key} {case[key]}" for key in keys)


def nominal_loop(cases):
    """The loop relocked from N = 16 to 16 with the bands where they are and no table error."""
    for case in cases:
        if case["shift"] == 0 and case["start"] == case["n"] == max(N_RANGE) and not case["cold"] \
                and case["count_error"] == 0:
            return case["loop"]
    raise ModelBenchError("no relock from N = 16 to 16 among the gain cases")


def run_sweeps(params):
    """(relock cases, stuck-helper cases, gain cases, vdda step) from two workers."""
    with ProcessPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        first = pool.submit(cpu_timed, relock_sweeps, params)
        second = pool.submit(cpu_timed, drift_gain_and_supply_sweeps, params)
        (cases, stuck), first_cpu = first.result()
        (drifted, gain_cases, vdda_step_v), second_cpu = second.result()
    print(f"relocks with the step's own table and stuck helpers: {first_cpu:.1f} s CPU; relocks with "
          f"drifted tables, gain sweep and supply step: {second_cpu:.1f} s CPU", file=sys.stderr)
    return cases + drifted, stuck, gain_cases, vdda_step_v


def model_figures(params, folder, corner):
    step, _ = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    cases, stuck, gain_cases, vdda_step_v = run_sweeps(params)

    rows = edge.gain_rows(gain_cases)
    print(f"{len(gain_cases)} gain cases, bands moved by {edge.BAND_SHIFTS}, cold starts at {edge.COLD_STARTS}",
          file=sys.stderr)
    for name, (value, case) in rows.items():
        print(f"{name} {value:.3f}: {describe(case)}", file=sys.stderr)
    loop = nominal_loop(gain_cases)
    sources = jitter.jitter_by_source(params, loop)

    relock = edge.worst_relock(cases)
    print(f"slowest of {len(cases)} relocks: {relock}", file=sys.stderr)
    # a case that never locks is given as the cycle limit, a lower bound that fails the row
    cycles = edge.RELOCK_LIMIT if relock["cycles"] is None else relock["cycles"]
    if relock["cycles"] is None:
        print(f"no relock within {edge.RELOCK_LIMIT} cycles, relock_us is a lower bound", file=sys.stderr)

    stuck_cycles, stuck_within, stuck_worst = edge.stuck_rows(stuck)
    print(f"slowest of {len(stuck)} relocks with din stuck: {stuck_worst}", file=sys.stderr)
    if stuck_worst["cycles"] is None:
        print(f"no stuck relock within {edge.RELOCK_LIMIT} cycles, relock_stuck_us is a lower bound",
              file=sys.stderr)

    figures = {
        "relock_us": f"{cycles / F_REF * 1e6:.3f}",
        "bw_min_mhz": f"{rows['bw_min_mhz'][0]:.3f}",
        "bw_max_mhz": f"{rows['bw_max_mhz'][0]:.3f}",
        "peaking_db": f"{rows['peaking_db'][0]:.3f}",
        "jitter_ps": f"{sources['total'] * 1e12:.3f}",
    }
    for name, value in sources.items():
        if name != "total":
            figures[f"jitter_{name}_ps"] = f"{value * 1e12:.3f}"
    figures["relock_margin_min_ui"] = f"{min(case['margin_ui'] for case in cases):.3f}"
    figures["loop_gain_min"] = f"{rows['loop_gain_min'][0]:.4f}"
    figures["loop_gain_max"] = f"{rows['loop_gain_max'][0]:.4f}"
    figures["kp_n16_min"] = f"{rows['kp_n16_min'][0]}"
    figures["kp_n16_max"] = f"{rows['kp_n16_max'][0]}"
    figures["relock_stuck_us"] = f"{stuck_cycles / F_REF * 1e6:.3f}"
    figures["relock_stuck_within_5us"] = f"{stuck_within}"
    figures["relock_stuck_margin_min_ui"] = f"{min(case['margin_ui'] for case in stuck):.3f}"
    figures["vdda_step_mv"] = f"{vdda_step_v * 1e3:.2f}"
    figures["vdda_ripple_mv"] = f"{supply.ripple_limit_v(params) * 1e3:.3f}"
    figures["tdc_step_ps"] = f"{step * 1e12:.2f}"
    if corner == PLOT_CORNER:
        jitter.plot_phase_noise(params, folder / "phase_noise.png",
                                f"phase noise at 800 MHz, {corner}, model from block simulations (estimate)",
                                loop=loop)

    # the figures go to the log before a lock flag outside tracking fails the bench
    try:
        edge.check_lock_flag(stuck)
    except edge.LockFlagError:
        for name, value in figures.items():
            print(f"{name} = {value}", file=sys.stderr)
        raise
    return figures


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def timed(name, function, *arguments, **keywords):
    start = time.monotonic()
    result = function(*arguments, **keywords)
    print(f"{name}: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return result


def dco_and_noise(header, netlist, folder, corner, vdd, temp):
    # no fine points are run, because a two-cycle reading wanders by about 0.1% in the slow
    # bands, too coarse for a local slope. the model takes the period as linear in the word
    # between the band ends.
    low, high = timed("band ends", band_ends, header, netlist, folder)
    probe = BlockParams(corner=corner, vdd=vdd, temp=temp, band_low_hz=low, band_high_hz=high)
    top = linear.logic_band(probe, max(N_RANGE))
    top_word = plant.fine_word(probe, top, max(N_RANGE) * F_REF)
    noise = timed("noise", noise_bench.measure, header, netlist, folder / "noise", top, top_word,
                  workers=1, dc_check=False)
    dtc = timed("dtc", retime_bench.measure_dtc, header, netlist, folder / "dtc")
    return {"band_low_hz": low, "band_high_hz": high, "supply_hz_per_v": noise["supply_hz_per_v"],
            "noise": noise, "dtc_delay_s": [delay * 1e-12 for delay in dtc]}


def other_blocks(header, netlist, folder, vdd):
    return {
        "tdc_thresholds_s": timed("tdc", tdc_thresholds, header, netlist, folder),
        "divider_delay_s": timed("divider", divider_delays, header, netlist, folder, vdd),
        **timed("retime", retime_timing, header, netlist, folder),
    }


def measure_blocks(header, netlist, folder, corner, vdd, temp):
    # two lanes of about equal length, each running one simulation at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        dco = pool.submit(dco_and_noise, header, netlist, folder, corner, vdd, temp)
        others = pool.submit(other_blocks, header, netlist, folder, vdd)
        found = {**dco.result(), **others.result()}
    return BlockParams(corner=corner, vdd=vdd, temp=temp, **found).check()


def figures():
    header, netlist, folder = simulate.signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = simulate.supply_voltage(header)
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    params = measure_blocks(header, netlist, folder, corner, vdd, temp)
    params.save(folder / "block_params.json")
    values = timed("model", model_figures, params, folder, corner)
    print(f"model bench CPU time {cpu_seconds():.0f} s", file=sys.stderr)
    return values


if __name__ == "__main__":
    sys.exit(simulate.bench_main("model", figures))
