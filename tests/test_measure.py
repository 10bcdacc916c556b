import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches"), str(Path(__file__).resolve().parents[1])]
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


def test_read_waveforms_merges_repeated_times_when_asked(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(ref)\n 0 0\n 2e-12 1\n 2e-12 1.8\n 3e-12 1.7\n")
    waves = measure.read_waveforms(path, ("v(ref)",), merge_repeats=True)
    assert list(waves["time"]) == [0, 2e-12, 3e-12]
    assert list(waves["v(ref)"]) == [0, 1.8, 1.7]
    path.write_text(" time v(ref)\n 0 0\n 2e-12 1\n 1e-12 1.8\n")
    with pytest.raises(ValueError):
        measure.read_waveforms(path, ("v(ref)",), merge_repeats=True)
    path.write_text(" time v(ref)\n 2e-12 1\n 2e-12 1.8\n")
    with pytest.raises(ValueError):
        measure.read_waveforms(path, ("v(ref)",), merge_repeats=True)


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


def test_reference_counts_known_answer():
    ref, fb, dco = loop_edges(np.zeros(40))
    assert np.all(measure.reference_counts(ref, dco) == N)
    ref, fb, dco = loop_edges(np.zeros(40), drop_dco_in_cycle=30)
    counts = measure.reference_counts(ref, dco)
    assert np.sum(counts != N) == 1
    assert counts[np.argmax(counts != N)] == N - 1


def test_reference_counts_dco_edge_at_the_reference_edge():
    # a DCO edge 1 ps after every reference edge, with the reference moving by 3 ps
    ref = 3e-9 + np.arange(30) / F_REF + np.resize([3e-12, -3e-12], 30)
    dco = 3e-9 + 1e-12 + np.arange(int(30 * F_DCO / F_REF) + 20) / F_DCO
    assert np.all(measure.reference_counts(ref, dco) == N)


def test_reference_counts_missing_edges_fail():
    ref, fb, dco = loop_edges(np.zeros(40))
    with pytest.raises(ValueError):
        measure.reference_counts(ref, dco[dco < ref[-1] - 5e-9])
    with pytest.raises(ValueError):
        measure.reference_counts(ref[:1], dco)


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


def test_lock_check_wrong_frequency():
    # fb keeps step with the reference, as a divide by 17 would, while the DCO runs 1/16 fast
    ref, fb, dco = loop_edges(np.full(40, 0.5))
    fast = 0.2e-9 + np.arange(int((ref[-1] + 5e-9) * F_DCO * 17 / 16)) / (F_DCO * 17 / 16)
    locked, details = measure.lock_check(ref, fb, fast, N, TDC_STEP, TDC_OFFSET, 0.2e-6)
    assert locked == 0
    assert details["wrong_counts"] == 20
    assert np.all(details["counts"] == N + 1)


def test_lock_check_small_frequency_error():
    # fb is every 16th edge of a DCO 0.1% fast, so it walks 0.67 steps a cycle
    ref = 3e-9 + np.arange(40) / F_REF
    dco = 0.2e-9 + np.arange(int((ref[-1] + 5e-9) * F_DCO)) / (F_DCO * 1.001)
    start = np.searchsorted(dco, ref[0] + TDC_OFFSET)
    fb = dco[start::N][:40]
    locked, details = measure.lock_check(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, 0.2e-6)
    assert locked == 0
    assert abs(details["worst_phase_steps"]) > 2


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


# ten cycles from a phase step

def test_step_trajectory_reads_from_the_start_edge():
    ref, fb, dco = loop_edges(4 * 0.6 ** np.arange(40))
    details = measure.step_trajectory(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, ref[2], cycles=10)
    assert details["phase_error_steps"][0] == pytest.approx(4 * 0.6**2, abs=1e-6)
    assert len(details["counts"]) == 10 and len(details["phase_error_steps"]) == 11
    assert details["wrong_counts"] == 0 and details["ref_times"][0] == ref[2]


@pytest.mark.parametrize("sign", [1, -1])
def test_step_trajectory_keeps_the_sign_and_the_worst(sign):
    ref, fb, dco = loop_edges(sign * (3 + 0.3 * np.arange(40)))
    details = measure.step_trajectory(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, ref[0], cycles=10)
    assert details["worst_phase_steps"] == pytest.approx(sign * 6.0, abs=1e-6)
    # the same edges read with the wrong sign of the TDC offset move by twice the offset
    moved = measure.step_trajectory(ref, fb, dco, N, TDC_STEP, -TDC_OFFSET, ref[0], cycles=10)
    assert moved["phase_error_steps"][0] - sign * 3 == pytest.approx(2 * TDC_OFFSET / TDC_STEP, abs=1e-6)


def test_step_trajectory_counts_a_missing_dco_edge():
    ref, fb, dco = loop_edges(4 * 0.6 ** np.arange(40), drop_dco_in_cycle=5)
    details = measure.step_trajectory(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, ref[0], cycles=10)
    assert details["wrong_counts"] == 1 and details["counts"][5] == N - 1


def test_step_trajectory_cannot_judge():
    ref, fb, dco = loop_edges(4 * 0.6 ** np.arange(40))
    with pytest.raises(ValueError):
        measure.step_trajectory(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, ref[-3], cycles=10)
    with pytest.raises(ValueError):
        measure.step_trajectory(ref, fb, dco, N, TDC_STEP, TDC_OFFSET, ref[0] + 7e-9, cycles=10)
    with pytest.raises(ValueError):
        measure.step_trajectory(ref, np.delete(fb, 4), dco, N, TDC_STEP, TDC_OFFSET, ref[0], cycles=10)


# the correction check of the two ten-cycle runs

KP, KI, SAT = 160, 96, 20
PLANT_STEPS_PER_LSB = 0.25


def quantised_run(start, kp=KP, ki=KI, plant=PLANT_STEPS_PER_LSB, drift=0.0, cycles=10, open_loop=False, sign=1):
    """A quantised PI loop with one cycle of latency and TDC thresholds half a step from zero.

    ftw[k] is the word after reference edge k and runs the DCO over the period that follows,
    so a late fb (positive phase) must raise the word. drift is a frequency error in steps a
    cycle.
    """
    from model.loop_filter import BOOST_CYCLES, LoopFilter

    loop = LoopFilter(kp, ki, SAT, ftw_init=256)
    loop.cycles = BOOST_CYCLES
    phase, ftw, therm = [float(start)], [256], []
    for _ in range(cycles + 1):
        count = int(np.clip(np.floor(phase[-1] + 8.5), 0, 16))
        therm.append((1 << count) - 1)
        word = 256 if open_loop else 256 + sign * (loop.update(therm[-1]) - 256)
        phase.append(phase[-1] + drift - plant * (ftw[-1] - 256))
        ftw.append(word)
    return {"counts": np.full(cycles, N), "phase": np.array(phase[:cycles + 1]),
            "therm": np.array(therm), "ftw": np.array(ftw[:cycles + 1])}


def quantised_pair(**options):
    return {4: quantised_run(4, **options), -4: quantised_run(-4, **options)}


def test_a_closed_pair_passes():
    pair = quantised_pair(drift=0.1)
    passed, details = measure.correction_check(pair, N, KP, KI, SAT)
    assert passed == 1
    # 160/256 LSB a step, so a reading of 4 moves the word by 2.5 LSB, rounded half up
    assert details[4]["first_change"] == details[4]["predicted_change"] == 3
    assert details[-4]["first_change"] == details[-4]["predicted_change"] == -2
    assert all(abs(run["final_phase"]) <= 1.5 for run in details.values())


def test_an_open_loop_fails():
    pair = quantised_pair(open_loop=True, drift=0.3)
    passed, details = measure.correction_check(pair, N, KP, KI, SAT)
    assert passed == 0
    assert not details[4]["sign_ok"] and not details[4]["size_ok"] and not details[4]["final_ok"]


def test_a_still_open_loop_fails_without_drift():
    passed, details = measure.correction_check(quantised_pair(open_loop=True), N, KP, KI, SAT)
    assert passed == 0 and details[4]["first_change"] == 0 and abs(details[4]["final_phase"]) == 4


def test_a_wrong_sign_fails():
    passed, details = measure.correction_check(quantised_pair(sign=-1), N, KP, KI, SAT)
    assert passed == 0
    assert not details[4]["sign_ok"] and not details[-4]["sign_ok"]


def test_twice_the_predicted_change_fails():
    pair = quantised_pair(kp=2 * KP)
    passed, details = measure.correction_check(pair, N, KP, KI, SAT)
    assert passed == 0
    assert details[4]["first_change"] == 5 and details[4]["predicted_change"] == 3
    assert not details[4]["size_ok"] and not details[-4]["size_ok"]


def test_one_failing_run_fails_the_pair_in_either_order():
    for bad in (4, -4):
        pair = quantised_pair()
        pair[bad] = quantised_run(bad, open_loop=True)
        passed, details = measure.correction_check(pair, N, KP, KI, SAT)
        assert passed == 0 and not details[bad]["passed"] and details[-bad]["passed"]


def test_a_wrong_count_fails():
    pair = quantised_pair()
    pair[-4]["counts"][3] = N + 1
    passed, details = measure.correction_check(pair, N, KP, KI, SAT)
    assert passed == 0 and details[-4]["wrong_counts"] == 1 and details[4]["counts_ok"]


def test_a_start_on_the_wrong_side_fails():
    pair = quantised_pair()
    pair[4], pair[-4] = quantised_run(-4), quantised_run(4)
    passed, details = measure.correction_check(pair, N, KP, KI, SAT)
    assert passed == 0 and not details[4]["start_ok"] and not details[-4]["start_ok"]


@pytest.mark.parametrize("garble", [
    lambda pair: pair.pop(-4),
    lambda pair: pair.update({-2: pair[4]}),
    lambda pair: pair[4].pop("therm"),
    lambda pair: pair[4].update(ftw=pair[4]["ftw"][:-1]),
    lambda pair: pair[4].update(counts=pair[4]["counts"][:-1]),
    lambda pair: pair[4]["phase"].__setitem__(5, np.nan),
    lambda pair: pair[4].update(ftw=pair[4]["ftw"] + 0.5),
    lambda pair: pair[4].update(ftw=pair[4]["ftw"] + 300),
    lambda pair: pair[-4].update(therm=-pair[-4]["therm"]),
])
def test_garbled_or_missing_runs_raise(garble):
    pair = quantised_pair()
    garble(pair)
    with pytest.raises(ValueError):
        measure.correction_check(pair, N, KP, KI, SAT)


@pytest.mark.parametrize("kp, ki, sat", [(0, KI, SAT), (KP, 4096, SAT), (KP, KI, 0), (160.0, KI, SAT), (None, KI, SAT)])
def test_garbled_gains_raise(kp, ki, sat):
    with pytest.raises(ValueError):
        measure.correction_check(quantised_pair(), N, kp, ki, sat)


def test_half_difference_cancels_a_shared_drift():
    plus, minus = quantised_run(4, drift=0.2)["phase"], quantised_run(-4, drift=0.2)["phase"]
    half = measure.half_difference(plus, minus)
    assert len(half) == 10 and half[0] == pytest.approx((plus[1] - minus[1]) / 2)
    still = measure.half_difference(quantised_run(4)["phase"], quantised_run(-4)["phase"])
    assert np.max(np.abs(half - still)) < 1.0
    with pytest.raises(ValueError):
        measure.half_difference(plus, minus[:-1])
    with pytest.raises(ValueError):
        measure.half_difference(plus[:2], minus[:2])
    with pytest.raises(ValueError):
        measure.half_difference(np.where(np.arange(11) == 3, np.inf, plus), minus)


# settled frequency

def test_settled_frequency_skips_the_start():
    # the first ten periods run 1% long, as a ring does after a uic start
    periods = np.where(np.arange(40) < 10, 1.01, 1.0) / F_DCO
    edges = 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    assert measure.settled_frequency(edges, 0.0) == pytest.approx(F_DCO, rel=1e-9)
    assert measure.settled_frequency(edges, 0.0, settle_cycles=0) < F_DCO * 0.999
    with pytest.raises(ValueError):
        measure.settled_frequency(edges[:25], 0.0)
    with pytest.raises(ValueError):
        measure.settled_frequency(edges[::-1], 0.0)


def test_settled_frequency_stops_at_the_end():
    # the word changes at 60 ns and the period shortens by 1% from there
    periods = np.where(np.arange(80) < 48, 1.0, 1 / 1.01) / F_DCO
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    change = edges[48]
    assert measure.settled_frequency(edges, 0.0, end=change + 1e-12) == pytest.approx(F_DCO, rel=1e-9)
    assert measure.settled_frequency(edges, 0.0) > F_DCO * 1.003
    assert measure.settled_frequency(edges, change, settle_cycles=0) == pytest.approx(1.01 * F_DCO, rel=1e-9)
    with pytest.raises(ValueError):
        measure.settled_frequency(edges, 0.0, end=edges[25])


# step comparison

def pi_loop(start, gain, cycles=10):
    """Phase error of a PI loop with one cycle of latency, in steps."""
    alpha, beta = 0.25 * gain, 0.25**2 / 4 * gain
    phase, frequency, integral, readings = [start], 0.0, 0.0, [0.0]
    for _ in range(cycles):
        integral += beta * readings[-1]
        frequency = alpha * readings[-1] + integral
        readings.append(phase[-1])
        phase.append(phase[-1] - frequency)
    return np.array(phase)


def test_step_error_known_answer():
    transistor = np.array([4.0, 2.0, -2.0, 0.0])
    model = np.array([4.0, 2.0, -1.0, 1.0])
    assert measure.step_error_pct(transistor, transistor) == 0
    assert measure.step_error_pct(transistor, model) == pytest.approx(100 * np.sqrt(2 / 4) / np.sqrt(24 / 4))


def test_step_error_catches_twice_the_loop_gain():
    transistor = pi_loop(4.0, 1.0)
    assert measure.step_error_pct(transistor, pi_loop(4.0, 1.05)) < 20
    assert measure.step_error_pct(transistor, pi_loop(4.0, 2.0)) > 20
    assert measure.step_error_pct(transistor, -pi_loop(4.0, 1.0)) > 100


def test_step_error_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.step_error_pct([4.0, 2.0], [4.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        measure.step_error_pct([4.0, np.nan], [4.0, 2.0])
    with pytest.raises(ValueError):
        measure.step_error_pct([0.0, 0.0], [4.0, 2.0])
    with pytest.raises(ValueError):
        measure.step_error_pct([4.0], [4.0])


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
    spur, _, _ = measure.reference_spur(modulated_edges(beta), F_REF, 1.5e-6, 1.99e-6)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)
    doubled, _, _ = measure.reference_spur(modulated_edges(2 * beta), F_REF, 1.5e-6, 1.99e-6)
    assert doubled - spur == pytest.approx(6.02, abs=0.1)


def test_reference_spur_over_ten_cycles():
    spur, _, tone = measure.reference_spur(modulated_edges(0.02), F_REF, 1.5e-6, 1.7e-6)
    assert spur == pytest.approx(-40.0, abs=0.5)
    assert tone < -70


def test_tone_at_half_the_reference_shows():
    spur, frequency, tone = measure.reference_spur(modulated_edges(0.02, f_mod=F_REF / 2), F_REF, 1.5e-6, 1.7e-6)
    assert frequency == pytest.approx(25e6)
    assert tone == pytest.approx(-40.0, abs=0.5)
    assert spur < -80


def test_loudest_tone_is_picked_in_either_order():
    base = modulated_edges(0.0)
    for first, second in ((0.02, 0.01), (0.01, 0.02)):
        edges = base + (first * np.sin(2 * np.pi * 20e6 * base) + second * np.sin(2 * np.pi * 35e6 * base)) / (2 * np.pi * F_DCO)
        _, frequency, tone = measure.reference_spur(edges, F_REF, 1.5e-6, 1.7e-6)
        assert frequency == pytest.approx(20e6 if first > second else 35e6)
        assert tone == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.5)


def test_reference_spur_ignores_a_decaying_step():
    # a 100 ps phase step decaying over a few cycles, as in the ten-cycle run
    edges = modulated_edges(0.02)
    step = 100e-12 * np.exp(-np.clip(edges - 1.5e-6, 0, None) / 60e-9)
    spur, _, _ = measure.reference_spur(edges + step, F_REF, 1.5e-6, 1.7e-6)
    assert spur == pytest.approx(-40.0, abs=1.0)


def test_reference_spur_clean_and_off_frequency():
    assert measure.reference_spur(modulated_edges(0.0), F_REF, 1.5e-6, 1.99e-6)[0] < -150
    assert measure.reference_spur(modulated_edges(0.02, f_mod=2 * F_REF), F_REF, 1.5e-6, 1.99e-6)[0] < -80


def test_reference_spur_short_window_raises():
    edges = modulated_edges(0.02)
    with pytest.raises(ValueError):
        measure.reference_spur(edges, F_REF, 1.5e-6, 1.55e-6)
    with pytest.raises(ValueError):
        measure.reference_spur(edges[:1000], F_REF, 1.0e-6, 1.5e-6)


def test_worst_spur_takes_the_highest_in_either_order():
    quiet, loud = (-48.0, 25e6, -31.0), (-41.0, 10e6, -37.0)
    for readings in ((quiet, loud), (loud, quiet)):
        assert measure.worst_spur(readings) == (-41.0, 25e6, -31.0)
    with pytest.raises(ValueError):
        measure.worst_spur([])
    with pytest.raises(ValueError):
        measure.worst_spur([quiet, (-40.0, 10e6)])
    with pytest.raises(ValueError):
        measure.worst_spur([quiet, (-np.inf, 10e6, -30.0)])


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


def test_spectrum_window_tolerates_a_slightly_short_span():
    frequencies, _ = measure.edge_spectrum(modulated_edges(0.02), 1.5e-6, 1.7e-6 - 1e-15, F_REF)
    assert frequencies[0] == pytest.approx(10e6) and frequencies[-1] == pytest.approx(F_REF)
