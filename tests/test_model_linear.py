import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear  # noqa: E402
from model.params import BlockParams  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_block_params.json"


@pytest.fixture
def params():
    return BlockParams.load(CASE)


def simulated_gain_db(loop, frequency, cycles=4000):
    """Difference equations of the loop as the RTL runs it, driven by a sine of reference phase."""
    reference = np.sin(2 * np.pi * frequency * linear.T_REF * np.arange(cycles))
    phase = np.zeros(cycles + 1)
    word = np.zeros(cycles + 1)
    integrator = 0.0
    for k in range(cycles):
        error = phase[k] - reference[k]
        word[k + 1] = integrator + loop.kp * error
        integrator += loop.ki * error
        phase[k + 1] = phase[k] - loop.plant_gain * word[k]
    half = cycles // 2
    return 20 * math.log10(np.std(phase[half:cycles]) / np.std(reference[half:]))


@pytest.mark.parametrize("frequency", [0.5e6, 2e6, 4e6, 8e6])
def test_closed_loop_matches_the_difference_equations(frequency):
    loop = linear.Loop(1.0, 0.25, 1 / 64)
    assert 20 * math.log10(abs(loop.closed_loop(frequency))) == pytest.approx(
        simulated_gain_db(loop, frequency), abs=0.05)


def test_slow_loop_meets_the_continuous_second_order_answer():
    # damping 1: the 3 dB point lies 2.482 times the natural frequency, peaking 1.25 dB
    loop = linear.Loop(1.0, 0.02, 1e-4)
    natural = math.sqrt(1e-4) * linear.F_REF / (2 * math.pi)
    assert loop.bandwidth_hz() == pytest.approx(2.482 * natural, rel=0.03)
    assert loop.peaking_db() == pytest.approx(1.25, abs=0.1)


def test_twice_the_loop_gain_widens_the_loop():
    single = linear.Loop(1.0, 0.15, 1 / 256, 0.2)
    double = linear.Loop(2.0, 0.15, 1 / 256, 0.2)
    assert double.bandwidth_hz() / single.bandwidth_hz() > 1.6
    assert single.bandwidth_hz() == pytest.approx(1.8e6, rel=0.1)


def test_latency_of_the_launch_adds_peaking():
    assert linear.Loop(1.0, 0.25, 1 / 64, 0.4).peaking_db() > linear.Loop(1.0, 0.25, 1 / 64, 0.0).peaking_db() + 0.2


def test_unstable_loop_fails():
    loop = linear.Loop(8.0, 0.25, 1 / 64)
    assert not loop.stable()
    with pytest.raises(ValueError):
        loop.bandwidth_hz()


def test_registers_follow_the_measured_plant_gain():
    kp, ki = linear.filter_registers(0.25e6, 30e-12, 16)
    plant_gain = 16 * 0.25e6 / 800e6**2 / 30e-12
    assert kp == round(64 / plant_gain)
    assert ki == round(64 / plant_gain)
    assert linear.filter_registers(0.5e6, 30e-12, 16)[0] == pytest.approx(kp / 2, abs=1)
    with pytest.raises(ValueError):
        linear.filter_registers(-0.25e6, 30e-12, 16)


def test_count_error_moves_the_gain_reading_both_ways(params):
    exact = linear.measured_gain(params, 11)
    assert linear.measured_gain(params, 11, 1) > exact > linear.measured_gain(params, 11, -1)
    counts = (params.band_high_hz[11] - params.band_low_hz[11]) * 64 / linear.F_REF
    assert linear.measured_gain(params, 11, 1) / exact == pytest.approx(1 + 1 / counts)


def test_budget_picks_the_worst_in_either_order():
    loops = [linear.Loop(gain, 0.15, 1 / 256, 0.2) for gain in (0.7, 1.4, 1.0)]
    bandwidths = [loop.bandwidth_hz() for loop in loops]
    peaks = [loop.peaking_db() for loop in loops]
    assert len(set(np.round(bandwidths, -3))) == 3 and len(set(np.round(peaks, 3))) == 3
    forward = linear.budget_rows(loops)
    backward = linear.budget_rows(loops[::-1])
    assert forward == backward
    assert forward["bw_min_mhz"] == pytest.approx(min(bandwidths) / 1e6)
    assert forward["bw_max_mhz"] == pytest.approx(max(bandwidths) / 1e6)
    assert forward["peaking_db"] == pytest.approx(max(peaks))
    with pytest.raises(ValueError):
        linear.budget_rows([])


def test_rule_loops_cover_n_and_count_errors(params):
    loops = linear.rule_loops(params)
    assert len(loops) == 27
    slow = linear.loop_at(params, 16, -1)
    fast = linear.loop_at(params, 16, 1)
    assert fast.kp < slow.kp


def test_missing_divider_delay_fails(params):
    del params.divider_delay_s[12]
    with pytest.raises(KeyError):
        linear.rule_loops(params)


def test_normalised_gain_known_answer(params):
    # band 12 spans 1.25 to 1.0 ns of period, 0.489 ps a word, so at N = 16 one LSB held a
    # cycle moves fb 7.83 ps, 0.313 of a 25 ps step, and kp = 128 halves that
    params.band_low_hz[12], params.band_high_hz[12] = 800e6, 1000e6
    params.tdc_thresholds_s = list((np.arange(16) - 7.5) * 25e-12)
    for ftw in (40, 256, 470):
        loop = linear.locked_loop(params, 16, 12, ftw, 128, 64)
        assert linear.normalised_gain(loop) == pytest.approx(0.15656, rel=0.005)
    assert linear.normalised_gain(linear.locked_loop(params, 8, 12, 256, 128, 64)) == pytest.approx(0.07828, rel=0.005)
    with pytest.raises(ValueError):
        linear.normalised_gain(linear.Loop(-0.3, 0.5, 0.01))


def test_logic_registers_follow_the_logic_tracking_gains(params):
    from model import logic, plant

    step, _ = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    scale = logic.tdc_scale_register(step)
    for n in (8, 12, 16):
        band = linear.logic_band(params, n)
        expected = logic.tracking_gains(params.band_low_hz, params.band_high_hz, scale, n, band)
        assert linear.logic_registers(params, n, band) == expected

    # a high entry read one count high widens the band, so kp falls
    band = linear.logic_band(params, 16)
    assert linear.logic_registers(params, 16, band, 1)[0] < linear.logic_registers(params, 16, band, -1)[0]
