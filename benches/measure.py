import math

import numpy as np


def read_waveforms(path, columns=(), merge_repeats=False):
    """Columns of a wrdata file by name.

    With merge_repeats, two time points closer than the printed digits read as one, and the
    later row is kept.
    """
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty waveform file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in {names}")
    for name in ("time", *columns):
        if name not in names:
            raise ValueError(f"{path}: no column {name!r} in {names}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric row") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    time = data[:, names.index("time")]
    if np.any(np.diff(time) < 0) or (not merge_repeats and np.any(np.diff(time) == 0)):
        raise ValueError(f"{path}: time does not increase")
    data = data[np.append(np.diff(time) > 0, True)]
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two times")
    return {name: data[:, index] for index, name in enumerate(names)}


def _increasing(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ValueError(f"{name}: need at least {least} values")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: times do not increase")
    return values


def edge_times(t, v, threshold, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and voltage must be matching vectors")

    # a wave that starts past the threshold has no edge at its first sample
    before, after = v[:-1], v[1:]
    if rising:
        k = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        k = np.nonzero((before > threshold) & (after <= threshold))[0]
    if len(k) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge through {threshold} V")

    fraction = (threshold - before[k]) / (after[k] - before[k])
    return t[k] + fraction * (t[k + 1] - t[k])


def _paired_edges(ref_edges, fb_edges, tdc_offset_s, t_start, t_end):
    """Pair each reference edge with the single fb edge within half a reference period of
    t_ref + tdc_offset_s, so that an early fb edge still pairs with its own reference edge."""
    ref_edges = _increasing("reference edges", ref_edges, least=2)
    fb_edges = _increasing("fb edges", fb_edges)
    half_period = np.median(np.diff(ref_edges)) / 2

    # judge only the edges whose pairing window was fully simulated
    centre = ref_edges + tdc_offset_s
    judged = (ref_edges >= t_start) & (centre + half_period <= t_end)
    ref_edges, centre = ref_edges[judged], centre[judged]

    first = np.searchsorted(fb_edges, centre - half_period)
    found = np.searchsorted(fb_edges, centre + half_period) - first
    if np.any(found != 1):
        bad = np.argmax(found != 1)
        raise ValueError(
            f"reference edge at {ref_edges[bad] * 1e6:.4f} us pairs with {found[bad]} fb edges"
        )
    return ref_edges, fb_edges[first]


def phase_error_sequence(ref_edges, fb_edges, tdc_step_s, tdc_offset_s, t_start, t_end):
    if tdc_step_s <= 0:
        raise ValueError("TDC step must be positive")
    ref, fb = _paired_edges(ref_edges, fb_edges, tdc_offset_s, t_start, t_end)
    if len(ref) == 0:
        raise ValueError("no reference edge to judge")
    return ref, (fb - ref - tdc_offset_s) / tdc_step_s


def reference_counts(ref_edges, dco_edges):
    """DCO cycles in each reference period.

    The reference edges are moved by one fixed delay that places them midway between DCO
    edges on average, so that a DCO edge lying close to a reference edge is never booked in
    the period before it on one cycle and after it on the next.
    """
    ref_edges = _increasing("reference edges", ref_edges, least=2)
    dco_edges = _increasing("dco edges", dco_edges, least=2)
    period = np.median(np.diff(dco_edges))
    before = np.searchsorted(dco_edges, ref_edges) - 1
    if before[0] < 0 or before[-1] + 2 >= len(dco_edges):
        raise ValueError("DCO edges do not cover the reference edges")
    angle = 2 * np.pi * (ref_edges - dco_edges[before]) / period
    place = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period
    moved = ref_edges + (period / 2 - place) % period
    if moved[-1] > dco_edges[-1]:
        raise ValueError("DCO edges end before the last reference period")
    return np.diff(np.searchsorted(dco_edges, moved))


def lock_check(ref_edges, fb_edges, dco_edges, n, tdc_step_s, tdc_offset_s, window_start, cycles=20):
    """(locked, details) over the last `cycles` reference periods of the record.

    Locked needs exactly n DCO cycles in every reference period and a phase error within
    two TDC steps at every judged edge.
    """
    if tdc_step_s <= 0:
        raise ValueError("TDC step must be positive")
    dco_edges = _increasing("dco edges", dco_edges)

    ref, fb = _paired_edges(ref_edges, fb_edges, tdc_offset_s, window_start, dco_edges[-1])
    if len(ref) < cycles + 1:
        raise ValueError(f"{max(len(ref) - 1, 0)} reference cycles in the window, {cycles} needed")
    ref, fb = ref[-(cycles + 1):], fb[-(cycles + 1):]

    counts = reference_counts(ref, dco_edges)
    phase = (fb[1:] - ref[1:] - tdc_offset_s) / tdc_step_s
    worst = phase[np.argmax(np.abs(phase))]
    locked = int(np.all(counts == n) and np.all(np.abs(phase) <= 2))
    details = {
        "ref_times": ref[1:],
        "counts": counts,
        "phase_error_steps": phase,
        "worst_phase_steps": float(worst),
        "wrong_counts": int(np.sum(counts != n)),
    }
    return locked, details


def step_trajectory(ref_edges, fb_edges, dco_edges, n, tdc_step_s, tdc_offset_s, first_edge, cycles=10):
    """The reference edges from the one nearest first_edge over `cycles` periods, the DCO cycles
    in each period and the phase error at each edge in TDC steps."""
    if tdc_step_s <= 0:
        raise ValueError("TDC step must be positive")
    ref_edges = _increasing("reference edges", ref_edges, least=2)
    dco_edges = _increasing("dco edges", dco_edges)
    start = ref_edges[np.argmin(np.abs(ref_edges - first_edge))]
    half_period = np.median(np.diff(ref_edges)) / 2
    if abs(start - first_edge) > half_period / 2:
        raise ValueError(f"no reference edge near {first_edge * 1e9:.3f} ns")
    ref, fb = _paired_edges(ref_edges, fb_edges, tdc_offset_s, start - half_period / 2, dco_edges[-1])
    if len(ref) < cycles + 1:
        raise ValueError(f"{max(len(ref) - 1, 0)} reference cycles after the start, {cycles} needed")
    ref, fb = ref[:cycles + 1], fb[:cycles + 1]

    counts = reference_counts(ref, dco_edges)
    phase = (fb - ref - tdc_offset_s) / tdc_step_s
    return {
        "ref_times": ref,
        "counts": counts,
        "phase_error_steps": phase,
        "worst_phase_steps": float(phase[np.argmax(np.abs(phase))]),
        "wrong_counts": int(np.sum(counts != n)),
    }


def _run_record(start, run):
    if set(run) != {"counts", "phase", "therm", "ftw"}:
        raise ValueError(f"run from {start:+g} steps holds {sorted(run)}, not counts, phase, therm and ftw")
    phase = np.asarray(run["phase"], dtype=float)
    counts, therm, ftw = (np.asarray(run[name]) for name in ("counts", "therm", "ftw"))
    if phase.ndim != 1 or len(phase) < 2 or therm.shape != phase.shape or ftw.shape != phase.shape \
            or counts.shape != (len(phase) - 1,):
        raise ValueError(f"run from {start:+g} steps: readings, words and counts do not match")
    if not np.all(np.isfinite(phase)):
        raise ValueError(f"run from {start:+g} steps: non-finite phase error")
    for name, values, top in (("counts", counts, None), ("therm", therm, 0xFFFF), ("ftw", ftw, 511)):
        if values.dtype.kind not in "iu" or np.any(values < 0) or (top is not None and np.any(values > top)):
            raise ValueError(f"run from {start:+g} steps: {name} out of range")
    return counts, phase, therm, ftw


def correction_check(runs, n, kp, ki, sat_value, final_limit=1.5):
    """(passed, details) of runs started at opposite phase errors with the filter closed.

    runs maps the designed start phase in TDC steps to the run's counts (DCO cycles in each
    reference period), phase (phase error at each reading, in TDC steps), therm (TDC code at
    each reading) and ftw (fine word after each reference edge, the first one before the filter
    acts on a reading). Each run needs n DCO cycles in every period, a start on its designed
    side, a first word change of the sign of the start phase and within one LSB of the change
    that the bit-exact filter makes from the first reading, and a final phase within
    final_limit steps. A late fb raises the word.
    """
    from model.loop_filter import BOOST_CYCLES, LoopFilter

    for name, value, top in (("kp", kp, 4095), ("ki", ki, 4095), ("saturation value", sat_value, 31)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 < value <= top:
            raise ValueError(f"{name} {value!r} is not a register value")
    starts = sorted(runs)
    if len(starts) != 2 or not starts[0] < 0 < starts[1]:
        raise ValueError(f"need one run started early and one late, not {starts}")
    details = {}
    for start in starts:
        counts, phase, therm, ftw = _run_record(start, runs[start])
        loop = LoopFilter(kp, ki, sat_value, ftw_init=int(ftw[0]))
        loop.cycles = BOOST_CYCLES
        predicted = loop.update(int(therm[0])) - int(ftw[0])
        change = int(ftw[1]) - int(ftw[0])
        side = np.sign(start)
        checks = {
            "counts_ok": bool(np.all(counts == n)),
            "start_ok": bool(np.sign(phase[0]) == side),
            "sign_ok": bool(change != 0 and np.sign(change) == side),
            "size_ok": abs(change - predicted) <= 1,
            "final_ok": bool(abs(phase[-1]) <= final_limit),
        }
        details[start] = {**checks, "passed": all(checks.values()), "first_change": change,
                          "predicted_change": predicted, "final_phase": float(phase[-1]),
                          "wrong_counts": int(np.sum(counts != n))}
    passed = all(run["passed"] for run in details.values())
    return int(passed), details


def half_difference(plus, minus, first=1):
    """(plus - minus) / 2 of two phase trajectories, from reading `first` on."""
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.ndim != 1 or plus.shape != minus.shape or len(plus) < first + 2:
        raise ValueError("trajectories must be matching vectors that reach past the first reading")
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise ValueError("trajectory holds non-finite values")
    return (plus[first:] - minus[first:]) / 2


def settled_frequency(edges, start, settle_cycles=10, least_cycles=20, end=math.inf):
    """Mean frequency over the rising edges before end that follow settle_cycles cycles after start."""
    edges = _increasing("edges", edges, least=2)
    edges = edges[edges >= start][settle_cycles:]
    edges = edges[edges < end]
    if len(edges) < least_cycles + 1:
        raise ValueError(f"{max(len(edges) - 1, 0)} settled cycles, {least_cycles} needed")
    k = np.arange(len(edges))
    return 1 / np.polyfit(k, edges, 1)[0]


def step_error_pct(transistor, model):
    """RMS of the difference of two phase trajectories over the RMS of the first, in percent."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or len(transistor) < 2:
        raise ValueError("trajectories must be matching vectors of two or more cycles")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("trajectory holds non-finite values")
    scale = np.sqrt(np.mean(transistor**2))
    if scale == 0:
        raise ValueError("transistor trajectory is zero throughout")
    return 100 * np.sqrt(np.mean((transistor - model) ** 2)) / scale


def _window_integral(t, y, t0, t1):
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts))


def average_power(t, i_supply, vdd, t0, t1):
    """Average power in mW delivered by one supply or the sum of several.

    ngspice gives a source's current as flowing into its + terminal, so a supply that
    delivers power reads negative current. A supply that absorbs power on average is a
    wiring or sign fault and raises."""
    t = _increasing("time", t, least=2)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0}..{t1} s is not inside the run {t[0]}..{t[-1]} s")

    currents = [i_supply] if np.ndim(i_supply) == 1 else list(i_supply)
    voltages = np.broadcast_to(np.asarray(vdd, dtype=float), (len(currents),))
    total = 0.0
    for current, voltage in zip(currents, voltages):
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise ValueError("supply current and time differ in length")
        power = -voltage * _window_integral(t, current, t0, t1) / (t1 - t0)
        if power <= 0:
            raise ValueError(f"supply at {voltage} V absorbs {power * 1e3:.3f} mW")
        total += power
    return total * 1e3


def edge_spectrum(edges, t0, t1, f_ref):
    """Sideband level in dBc of each tone k / T below and at f_ref, for k >= 2.

    T is the largest whole number of reference periods in t0..t1. The edge-time error against
    the best-fit edge line is weighted by a Hann window, and each tone is read as narrow-band
    phase modulation. Returns (frequencies in Hz, levels in dBc).
    """
    edges = _increasing("clock edges", edges)
    periods = math.floor((t1 - t0) * f_ref + 1e-3)
    if periods < 4:
        raise ValueError("spectrum window holds fewer than four reference periods")
    span = periods / f_ref
    inside = edges[(edges >= t0) & (edges < t0 + span)]
    if edges[0] > t0 or edges[-1] < t0 + span or len(inside) < 4 * periods:
        raise ValueError("clock edges do not cover the spectrum window")

    k = np.arange(len(inside)) - (len(inside) - 1) / 2
    period = np.sum(k * (inside - inside.mean())) / np.sum(k * k)
    error = inside - inside.mean() - period * k
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (inside - t0) / span)

    frequencies = np.arange(2, periods + 1) / span
    phasors = np.exp(-2j * np.pi * np.outer(frequencies, inside - t0))
    amplitude = 2 * np.abs(phasors @ (window * error)) / np.sum(window)
    beta = 2 * np.pi / period * amplitude
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(beta / 2)
    return frequencies, levels


def reference_spur(edges, f_ref, t0, t1):
    """(spur at f_ref, frequency and level of the largest tone below f_ref), levels in dBc.

    The tone next to f_ref is left out, because the window spreads the spur into it.
    """
    frequencies, levels = edge_spectrum(edges, t0, t1, f_ref)
    spur = levels[-1]
    below = levels[:-2]
    if len(below) == 0:
        raise ValueError("spectrum window too short for tones below the reference")
    loudest = int(np.argmax(below))
    return float(spur), float(frequencies[loudest]), float(below[loudest])


def worst_spur(readings):
    """The highest spur and the loudest tone below the reference over reference_spur readings
    of several runs, as (spur, tone frequency, tone level)."""
    readings = list(readings)
    if not readings or any(len(reading) != 3 or not np.all(np.isfinite(reading)) for reading in readings):
        raise ValueError(f"spur readings {readings} are missing or garbled")
    spur = max(reading[0] for reading in readings)
    loudest = max(readings, key=lambda reading: reading[2])
    return float(spur), float(loudest[1]), float(loudest[2])


def dco_frequency_per_cycle(dco_edges, ref_edges):
    dco_edges = _increasing("dco edges", dco_edges)
    ref_edges = _increasing("reference edges", ref_edges, least=2)
    first = np.searchsorted(dco_edges, ref_edges[:-1])
    last = np.searchsorted(dco_edges, ref_edges[1:]) - 1
    if np.any(last - first < 1):
        raise ValueError("a reference cycle holds fewer than two DCO edges")
    return ref_edges[:-1], (last - first) / (dco_edges[last] - dco_edges[first])
