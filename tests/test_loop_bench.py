import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import loop_bench
from model import calibration


# band and fine word presets

def test_band_nearest_middle_wins_in_either_order():
    ends = [(700.0, 790.0), (760.0, 840.0), (795.0, 900.0)]
    assert loop_bench.choose_band(ends, 800.0) == 1
    assert loop_bench.choose_band(list(reversed(ends)), 800.0) == 1


def test_band_missing_target_fails():
    with pytest.raises(loop_bench.LoopError):
        loop_bench.choose_band([(700.0, 790.0), (810.0, 900.0)], 800.0)


def test_band_reversed_ends_fail():
    with pytest.raises(loop_bench.LoopError):
        loop_bench.choose_band([(840.0, 760.0)], 800.0)


def test_fine_word_interpolates_with_local_gain():
    points = [(0, 780.0), (256, 800.0 - 0.25 * 64), (511, 860.0)]
    word, gain = loop_bench.fine_word_for(points, 800.0)
    assert gain == pytest.approx((860.0 - 784.0) / 255)
    assert 256 < word < 511
    assert 784.0 + (word - 256) * gain == pytest.approx(800.0, abs=gain)


def test_fine_word_outside_range_or_not_monotonic_fails():
    with pytest.raises(loop_bench.LoopError):
        loop_bench.fine_word_for([(0, 780.0), (511, 790.0)], 800.0)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.fine_word_for([(0, 820.0), (511, 790.0)], 800.0)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.fine_word_for([(0, 800.0)], 800.0)


# filter gains

def test_filter_gains_hold_the_normalised_gains():
    kp, ki, plant = loop_bench.filter_gains(300e3, 30e-12, n=16, frequency=800e6)
    assert plant == pytest.approx(16 * 300e3 / 800e6**2 / 30e-12)
    assert kp / 256 * plant == pytest.approx(loop_bench.ALPHA, rel=0.01)
    assert ki / 4096 * plant == pytest.approx(loop_bench.BETA, rel=0.01)


def test_filter_gains_scale_inversely_with_dco_gain():
    kp_low, _, _ = loop_bench.filter_gains(300e3, 30e-12)
    kp_high, _, _ = loop_bench.filter_gains(600e3, 30e-12)
    assert kp_low == pytest.approx(2 * kp_high, abs=1)


def test_filter_gains_out_of_range_fail():
    with pytest.raises(loop_bench.LoopError):
        loop_bench.filter_gains(-300e3, 30e-12)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.filter_gains(1e3, 30e-12)


# reference placement

def test_reference_lags_fb_by_the_phase_step():
    step, offset, buffer = 30e-12, 5e-12, 200e-12
    fb = 47.3e-9
    delay = loop_bench.reference_delay(fb, offset, step, buffer, steps=4)
    ref_edge = delay + buffer
    lag = (fb - offset - ref_edge) % loop_bench.T_REF
    assert lag == pytest.approx(4 * step)
    assert 0 <= delay < loop_bench.T_REF


# calibration rule

def readings(falling):
    """din for 32 codes with falling crossings at the given codes, high in the 3 codes before each."""
    din = [0] * 32
    for code in falling:
        for before in range(max(code - 3, 0), code):
            din[before] = 1
    return din


def test_two_crossings_give_the_midpoint_rounded_down():
    assert calibration.calibrated_code(readings([3, 11])) == (6, False)
    assert calibration.calibrated_code(readings([3, 12])) == (7, False)


def test_lowest_pair_is_used():
    assert calibration.calibrated_code(readings([3, 11, 19, 27])) == (6, False)


def test_single_crossing_moves_ten_codes_towards_the_middle():
    assert calibration.calibrated_code(readings([20])) == (10, False)
    assert calibration.calibrated_code(readings([5])) == (15, False)


def test_no_crossing_parks_at_16_and_fails():
    assert calibration.calibrated_code([0] * 32) == (16, True)
    assert calibration.calibrated_code([1] * 32) == (16, True)


def test_garbled_readings_fail():
    with pytest.raises(ValueError):
        calibration.calibrated_code([0, 1] * 8)
    with pytest.raises(ValueError):
        calibration.calibrated_code([2] * 32)


def test_din_is_high_only_just_before_a_sampling_edge():
    period = 1.25e-9
    edges = [k * period for k in range(1, 10)]
    times = [period - 0.1e-9, period + 0.1e-9, 2 * period - 0.6e-9]
    assert calibration.din_readings(times, edges, 0.4 * period) == [1, 0, 0]
    with pytest.raises(ValueError):
        calibration.din_readings([20e-9], edges, 0.4 * period)


def test_edges_before_reset_release_are_dropped():
    import numpy as np
    times = np.array([0.4e-9, 2.8e-9, 47.3e-9, 67.3e-9])
    assert list(loop_bench.after_reset(times)) == [47.3e-9, 67.3e-9]
    with pytest.raises(loop_bench.LoopError):
        loop_bench.after_reset(np.array([0.4e-9, 47.3e-9]))
