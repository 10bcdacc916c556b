import math

import numpy as np


def read_waveforms(path, columns=()):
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
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise ValueError(f"{path}: time does not increase")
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


def cycle_counts(dco_edges, div_edges):
    dco_edges = _increasing("dco edges", dco_edges)
    div_edges = _increasing("divided edges", div_edges, least=2)
    return np.diff(np.searchsorted(dco_edges, div_edges))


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


def lock_check(ref_edges, fb_edges, dco_edges, n, tdc_step_s, tdc_offset_s, window_start, cycles=20):
    if tdc_step_s <= 0:
        raise ValueError("TDC step must be positive")
    dco_edges = _increasing("dco edges", dco_edges)

    ref, fb = _paired_edges(ref_edges, fb_edges, tdc_offset_s, window_start, dco_edges[-1])
    if len(ref) < cycles + 1:
        raise ValueError(f"{max(len(ref) - 1, 0)} reference cycles in the window, {cycles} needed")
    ref, fb = ref[-(cycles + 1):], fb[-(cycles + 1):]

    counts = cycle_counts(dco_edges, fb)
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


def reference_spur(dco_edges, f_ref, t0, t1):
    dco_edges = _increasing("dco edges", dco_edges)
    periods = math.floor((t1 - t0) * f_ref)
    if periods < 2:
        raise ValueError("spur window holds fewer than two reference periods")

    # whole reference periods only, so the tone at f_ref falls exactly on a bin
    t_stop = t0 + periods / f_ref
    edges = dco_edges[(dco_edges >= t0) & (dco_edges < t_stop)]
    if dco_edges[0] > t0 or dco_edges[-1] < t_stop or len(edges) < 4 * periods:
        raise ValueError("DCO edges do not cover the spur window")

    # time error against the best-fit edge line
    k = np.arange(len(edges)) - (len(edges) - 1) / 2
    period = np.sum(k * (edges - edges.mean())) / np.sum(k * k)
    error = edges - edges.mean() - period * k

    amplitude = abs(2 / len(edges) * np.sum(error * np.exp(-2j * np.pi * f_ref * (edges - t0))))
    beta = 2 * np.pi / period * amplitude
    return 20 * math.log10(beta / 2)


def dco_frequency_per_cycle(dco_edges, ref_edges):
    dco_edges = _increasing("dco edges", dco_edges)
    ref_edges = _increasing("reference edges", ref_edges, least=2)
    first = np.searchsorted(dco_edges, ref_edges[:-1])
    last = np.searchsorted(dco_edges, ref_edges[1:]) - 1
    if np.any(last - first < 1):
        raise ValueError("a reference cycle holds fewer than two DCO edges")
    return ref_edges[:-1], (last - first) / (dco_edges[last] - dco_edges[first])
