import math

import numpy as np

from model import linear, plant
from model.params import F_REF

T_REF = 1 / F_REF
F_OUT = 800e6
N_OUT = 16
LOW_HZ = 10e3
HIGH_HZ = 25e6
REFERENCE_DBC_HZ = -140.0
QUANTISED_CODES = range(5, 12)
POINTS = 2000


def integrated_jitter_s(offsets_hz, phase_psd_rad2_hz, carrier_hz=F_OUT, low=LOW_HZ, high=HIGH_HZ):
    """RMS time jitter from a one-sided phase PSD, integrated between low and high."""
    offsets = np.asarray(offsets_hz, dtype=float)
    psd = np.asarray(phase_psd_rad2_hz, dtype=float)
    if offsets.ndim != 1 or offsets.shape != psd.shape or len(offsets) < 2:
        raise ValueError("need matching offset and PSD vectors")
    if np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("offsets must increase and the PSD must be finite and non-negative")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError(f"PSD covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    inside = (offsets >= low * (1 - 1e-9)) & (offsets <= high * (1 + 1e-9))
    variance = np.trapezoid(psd[inside], offsets[inside])
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def offset_grid(low=LOW_HZ, high=HIGH_HZ, points=POINTS):
    return np.geomspace(low, high, points)


def dco_phase_noise_dbc(noise, offsets_hz, carrier_hz=F_OUT):
    """Free-running DCO phase noise at the carrier, dBc/Hz.

    The noise entry gives the DCO frequency of its run (frequency_hz) and a table
    phase_noise of (offset Hz, dBc/Hz) estimated from the impulse sensitivity and the
    device noise. The table is interpolated in log offset, extended at its end slopes,
    and scaled to the carrier by 20 log of the frequency ratio.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    try:
        run_hz = float(noise["frequency_hz"])
        table = np.asarray(noise["phase_noise"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ValueError("noise entry lacks frequency_hz or a phase_noise table") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError("phase_noise must list increasing (offset, dBc/Hz) pairs")
    if not (run_hz > 0 and np.all(np.isfinite(table)) and np.all(table[:, 0] > 0)):
        raise ValueError("phase noise table or frequency garbled")
    logs = np.log10(offsets)
    known = np.log10(table[:, 0])
    slope = np.diff(table[:, 1]) / np.diff(known)
    level = np.interp(logs, known, table[:, 1])
    below, above = logs < known[0], logs > known[-1]
    level[below] = table[0, 1] + slope[0] * (logs[below] - known[0])
    level[above] = table[-1, 1] + slope[-1] * (logs[above] - known[-1])
    return level + 20 * math.log10(carrier_hz / run_hz)


def quantisation_variance_s2(thresholds_s, codes=QUANTISED_CODES):
    """Time variance of the TDC error with the phase spread evenly over the codes near lock."""
    widths = np.diff(np.asarray(thresholds_s, dtype=float))
    # code c reads between thresholds c - 1 and c
    chosen = np.array([widths[code - 1] for code in codes])
    if np.any(chosen <= 0):
        raise ValueError("TDC code widths must be positive")
    return float(np.sum(chosen**3) / 12 / np.sum(chosen))


def white_sample_psd(variance_s2, carrier_hz=F_OUT):
    """One-sided output phase PSD of a white time error sampled at the reference rate."""
    return (2 * math.pi * carrier_hz) ** 2 * variance_s2 * 2 * T_REF


def spectra(params, loop=None, offsets_hz=None, n=N_OUT):
    """Output phase PSD (rad^2/Hz at 800 MHz) of each source after the loop."""
    offsets = offset_grid() if offsets_hz is None else np.asarray(offsets_hz, dtype=float)
    loop = linear.loop_at(params, n) if loop is None else loop
    step, _ = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    closed = np.abs(loop.closed_loop(offsets)) ** 2
    error = np.abs(loop.error_transfer(offsets)) ** 2
    fine = np.abs(loop.fine_step_transfer(offsets)) ** 2
    noise = params.noise
    carrier = n * F_REF

    if "tdc_jitter_s" not in noise or "retime_jitter_s" not in noise:
        raise ValueError("noise entry lacks tdc_jitter_s or retime_jitter_s")
    thermal = float(noise["tdc_jitter_s"]) ** 2 + float(noise["retime_jitter_s"]) ** 2
    reference = 2 * 10 ** (REFERENCE_DBC_HZ / 10) * n**2
    return offsets, {
        "dco": 2 * 10 ** (dco_phase_noise_dbc(noise, offsets, carrier) / 10) * error,
        "tdc_quantisation": white_sample_psd(quantisation_variance_s2(params.tdc_thresholds_s), carrier) * closed,
        "fine_step": white_sample_psd(step**2 / 12, carrier) * fine,
        "reference": reference * closed,
        "thermal": white_sample_psd(thermal, carrier) * closed,
    }


def jitter_by_source(params, loop=None, n=N_OUT):
    """RMS jitter in seconds of each source and their root sum of squares (total).

    These are estimates. The DCO and edge noise come from simulated impulse sensitivities
    and device noise, because ngspice has no periodic noise analysis and its devices are
    silent in transient. The quantisation terms are taken as white.
    """
    offsets, psd = spectra(params, loop, n=n)
    carrier = n * F_REF
    result = {name: integrated_jitter_s(offsets, values, carrier) for name, values in psd.items()}
    result["total"] = math.sqrt(sum(value**2 for value in result.values()))
    return result


def plot_phase_noise(params, path, title, loop=None, n=N_OUT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, psd = spectra(params, loop, n=n)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(offsets)
    for name, values in psd.items():
        axis.semilogx(offsets, 10 * np.log10(values / 2), label=name.replace("_", " "))
        total += values
    axis.semilogx(offsets, 10 * np.log10(total / 2), color="black", linewidth=2, label="total")
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
