import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure
import plot_lock

VDD = 1.8
F_REF = 50e6
F_DCO = 800e6
N = 16
TDC_STEP = 30e-12
TDC_OFFSET = 0.1e-9


def uneven_grid(t_stop, low=5e-12, high=25e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(low, high, int(t_stop / low) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def clock_wave(t, rising, high_time, ramp=100e-12):
    falling = rising + high_time
    corners = np.column_stack((rising - ramp / 2, rising + ramp / 2, falling - ramp / 2, falling + ramp / 2))
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rising))
    return np.interp(t, corners.ravel(), levels, left=0.0, right=0.0)


def write_waves(path, columns):
    names = list(columns)
    with open(path, "w") as file:
        file.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*columns.values()):
            file.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


# waveform file

def test_read_waveforms_ngspice_layout(tmp_path):
    path = tmp_path / "run.txt"
    t = np.array([0.0, 1e-12, 3e-12, 4.5e-12])
    write_waves(path, {"time": t, "v(ref)": [0, 0.5, 1.2, 1.8], "i(vdda)": [0, -1e-3, -2e-3, -3e-3]})
    waves = measure.read_waveforms(path, ("v(ref)", "i(vdda)"))
    assert sorted(waves) == ["i(vdda)", "time", "v(ref)"]
    assert np.allclose(waves["time"], t, rtol=0, atol=1e-20)
    assert waves["v(ref)"][2] == pytest.approx(1.2)
    assert waves["i(vdda)"][3] == pytest.approx(-3e-3)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(ref)\n",
        " time v(ref)\n 0 0\n",
        " time v(ref)\n 0 0\n 1e-12 abc\n",
        " time v(ref)\n 0 0\n 1e-12\n",
        " time v(ref)\n 0 0\n 1e-12 nan\n",
        " time v(ref)\n 0 0\n 2e-12 1\n 2e-12 1.8\n",
        " time v(ref)\n 0 0\n 2e-12 1\n 1e-12 1.8\n",
        " v(ref) v(fb)\n 0 0\n 1e-12 1\n",
    ],
)
def test_read_waveforms_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_waveforms(path, ("v(ref)",))


def test_read_waveforms_missing_column_or_file(tmp_path):
    path = tmp_path / "run.txt"
    write_waves(path, {"time": [0.0, 1e-12], "v(ref)": [0.0, 1.8]})
    with pytest.raises(ValueError):
        measure.read_waveforms(path, ("v(ref)", "v(fb)"))
    with pytest.raises(OSError):
        measure.read_waveforms(tmp_path / "absent.txt")


# edges

def test_edge_times_rising_and_falling():
    t = uneven_grid(60e-9)
    rising = np.array([3e-9, 23e-9, 43e-9]) + 0.0123e-9
    v = clock_wave(t, rising, high_time=6e-9)
    assert np.allclose(measure.edge_times(t, v, VDD / 2), rising, rtol=0, atol=1e-16)
    assert np.allclose(measure.edge_times(t, v, VDD / 2, rising=False), rising + 6e-9, rtol=0, atol=1e-16)


def test_edge_times_ignores_start_level():
    t = uneven_grid(30e-9)
    v = clock_wave(t, np.array([-1e-9, 19e-9]), high_time=5e-9)
    assert v[0] == pytest.approx(VDD)
    assert np.allclose(measure.edge_times(t, v, VDD / 2), [19e-9], rtol=0, atol=1e-16)
    assert np.allclose(measure.edge_times(t, v, VDD / 2, rising=False), [4e-9, 24e-9], rtol=0, atol=1e-16)


def test_edge_times_no_edge_raises():
    t = uneven_grid(5e-9)
    with pytest.raises(ValueError):
        measure.edge_times(t, np.full_like(t, VDD), VDD / 2)
    with pytest.raises(ValueError):
        measure.edge_times(t, np.zeros(len(t) - 1), VDD / 2)


# lock

def loop_edges(phase_steps, cycles=40, drop_dco_in_cycle=None):
    ref = 3e-9 + np.arange(cycles) / F_REF
    fb = ref + TDC_OFFSET + np.asarray(phase_steps) * TDC_STEP
    dco = 0.2e-9 + np.arange(int((ref[-1] + 5e-9) * F_DCO)) / F_DCO
    if drop_dco_in_cycle is not None:
        dco = np.delete(dco, np.searchsorted(dco, fb[drop_dco_in_cycle]) + 3)
    return ref, fb, dco


def test_cycle_counts_divided_clock():
    ref, fb, dco = loop_edges(np.zeros(40))
    assert np.all(measure.cycle_counts(dco, fb) == N)
    ref, fb, dco = loop_edges(np.zeros(40), drop_dco_in_cycle=30)
    counts = measure.cycle_counts(dco, fb)
    assert counts[30] == N - 1
    assert np.sum(counts != N) == 1


def test_lock_check_counts():
    ref, fb, dco = loop_edges(np.full(40, 0.5))
    locked, details = measure.lock_check(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, 0.2e-6)
    assert locked == 1
    assert len(details["counts"]) == 20
    assert details["wrong_counts"] == 0
    assert measure.lock_check(ref, fb, dco, N - 1, TDC_STEP, TDC_OFFSET, 0.2e-6)[0] == 0

    ref, fb, dco = loop_edges(np.full(40, 0.5), drop_dco_in_cycle=30)
    locked, details = measure.lock_check(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, 0.2e-6)
    assert locked == 0
    assert details["wrong_counts"] == 1


@pytest.mark.parametrize(
    "first, second, expect_locked, worst",
    [
        (2.5, 1.5, 0, 2.5),
        (1.5, 2.5, 0, 2.5),
        (-2.5, 1.5, 0, -2.5),
        (1.5, -2.5, 0, -2.5),
        (1.5, -1.0, 1, 1.5),
        (-1.0, -1.5, 1, -1.5),
    ],
)
def test_lock_check_phase_error(first, second, expect_locked, worst):
    phase = np.full(40, 0.5)
    phase[5] = 10.0
    phase[25], phase[33] = first, second
    ref, fb, dco = loop_edges(phase)
    locked, details = measure.lock_check(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, 0.2e-6)
    assert locked == expect_locked
    assert details["worst_phase_steps"] == pytest.approx(worst, abs=1e-6)
    judged = np.argmin(np.abs(details["ref_times"] - ref[33]))
    assert details["phase_error_steps"][judged] == pytest.approx(second, abs=1e-6)


def test_lock_check_cannot_judge():
    ref, fb, dco = loop_edges(np.zeros(40))
    with pytest.raises(ValueError):
        measure.lock_check(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, 0.5e-6)
    with pytest.raises(ValueError):
        measure.lock_check(ref, np.delete(fb, 30), dco, N, TDC_STEP, TDC_OFFSET, 0.2e-6)


def test_phase_error_sequence():
    phase = 4 * 0.7 ** np.arange(40) - 0.5
    ref, fb, dco = loop_edges(phase)
    times, steps = measure.phase_error_sequence(ref, fb, TDC_STEP, TDC_OFFSET, ref[0], dco[-1])
    assert np.allclose(times, ref[:-1], rtol=0, atol=1e-18)
    assert np.allclose(steps, phase[:-1], rtol=0, atol=1e-5)
    with pytest.raises(ValueError):
        measure.phase_error_sequence(ref, fb, TDC_STEP, TDC_OFFSET, dco[-1], dco[-1])


# power

def test_average_power_constant():
    t = uneven_grid(100e-9, low=1e-12, high=500e-12)
    current = np.full_like(t, -5e-3)
    assert measure.average_power(t, current, VDD, 10e-9, 90e-9) == pytest.approx(9.0, rel=1e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, -current, VDD, 10e-9, 90e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, current, VDD, 10e-9, 200e-9)


def test_average_power_pulsed_uneven_grid():
    # dense steps inside the pulses, so a plain mean of samples would read far too high
    starts = 2e-9 + np.arange(5) * 20e-9
    corners = np.column_stack((starts, starts + 0.1e-9, starts + 5.1e-9, starts + 5.2e-9))
    pulses = [np.linspace(start, start + 5.2e-9, 521) for start in starts]
    t = np.unique(np.concatenate([np.arange(0, 100e-9, 1e-9), corners.ravel(), *pulses]))
    pulsed = np.interp(t, corners.ravel(), np.tile([0.0, -20e-3, -20e-3, 0.0], len(starts)))

    expected = VDD * 20e-3 * 5.1e-9 / 20e-9 * 1e3
    assert measure.average_power(t, pulsed, VDD, 1e-9, 81e-9) == pytest.approx(expected, rel=1e-9)
    assert np.mean(-VDD * pulsed[(t >= 1e-9) & (t <= 81e-9)]) * 1e3 > 2 * expected

    steady = np.full_like(t, -3e-3)
    total = measure.average_power(t, [steady, pulsed], [VDD, VDD], 1e-9, 81e-9)
    assert total == pytest.approx(VDD * 3 + expected, rel=1e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, [steady, -pulsed], VDD, 1e-9, 81e-9)


# reference spur

def modulated_edges(beta, f_mod=F_REF, t_stop=2e-6):
    k = np.arange(int(t_stop * F_DCO))
    ideal = 0.37e-9 + k / F_DCO
    return ideal + beta / (2 * np.pi * F_DCO) * np.sin(2 * np.pi * f_mod * ideal + 0.9)


def test_reference_spur_known_beta():
    beta = 0.02
    spur = measure.reference_spur(modulated_edges(beta), F_REF, 1.5e-6, 1.99e-6)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)
    doubled = measure.reference_spur(modulated_edges(2 * beta), F_REF, 1.5e-6, 1.99e-6)
    assert doubled - spur == pytest.approx(6.02, abs=0.1)


def test_reference_spur_clean_and_off_frequency():
    assert measure.reference_spur(modulated_edges(0.0), F_REF, 1.5e-6, 1.99e-6) < -150
    assert measure.reference_spur(modulated_edges(0.02, f_mod=2 * F_REF), F_REF, 1.5e-6, 1.99e-6) < -80


def test_reference_spur_short_window_raises():
    edges = modulated_edges(0.02)
    with pytest.raises(ValueError):
        measure.reference_spur(edges, F_REF, 1.5e-6, 1.53e-6)
    with pytest.raises(ValueError):
        measure.reference_spur(edges[:1000], F_REF, 1.0e-6, 1.5e-6)


def test_dco_frequency_per_cycle():
    ref, fb, dco = loop_edges(np.zeros(40))
    times, frequency = measure.dco_frequency_per_cycle(dco, ref)
    assert np.allclose(times, ref[:-1])
    assert np.allclose(frequency, F_DCO, rtol=1e-9)


# lock plot

def test_plot_lock_writes_png(tmp_path):
    t = uneven_grid(0.4e-6, low=10e-12, high=25e-12)
    ref, fb, dco = loop_edges(4 * 0.7 ** np.arange(20), cycles=20)
    waves = {
        "time": t,
        "v(ref)": clock_wave(t, ref, 10e-9),
        "v(fb)": clock_wave(t, fb, 5e-9),
        "v(dco)": clock_wave(t, dco, 0.625e-9, ramp=60e-12),
    }
    path = tmp_path / "loop.txt"
    write_waves(path, waves)
    png = tmp_path / "lock.png"
    args = [str(path), str(png), "--title", "loop run, tt", "--tdc-step", str(TDC_STEP), "--tdc-offset", str(TDC_OFFSET)]
    assert plot_lock.main(args) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 150_000

    waves["v(fb)"] = np.zeros_like(t)
    write_waves(path, waves)
    png.unlink()
    with pytest.raises(ValueError):
        plot_lock.main(args)
    assert not png.exists()
