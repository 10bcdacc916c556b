import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import edge, linear, supply  # noqa: E402
from model.params import BlockParams  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_block_params.json"


@pytest.fixture
def params():
    return BlockParams.load(CASE)


def response(params, phase_steps, cycles=40, **gains):
    band, ftw = edge.target_word(params, 16)
    return edge.step_response(params, 16, band, ftw, 16, phase_steps * 30e-12, cycles, **gains)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_step_starts_at_its_size_and_is_corrected(params, sign):
    errors = response(params, 4 * sign)
    assert errors[0] == pytest.approx(4 * sign, abs=0.01)
    assert sign * errors[3] < 1.5
    assert np.max(np.abs(errors[20:])) < 2


def test_twice_the_gain_gives_a_clearly_different_response(params):
    band, ftw = edge.target_word(params, 16)
    kp, ki = linear.filter_registers(linear.measured_gain(params, band), 30e-12, 16)
    normal = response(params, 4, 12, kp=kp, ki=ki)
    double = response(params, 4, 12, kp=2 * kp, ki=2 * ki)
    difference = np.sqrt(np.mean((normal - double) ** 2)) / np.sqrt(np.mean(normal**2))
    assert difference > 0.2


def test_ripple_limit_known_answer(params):
    params.supply_hz_per_v = 1e9
    # 1 mV at 1 GHz/V is 1 MHz deviation at 50 MHz, index 0.02, sidebands at -40 dBc
    assert supply.ripple_limit_v(params, spur_dbc=-40.0) == pytest.approx(1e-3, rel=1e-6)
    assert supply.supply_spur_share_dbc(-35.0, -45.0) == pytest.approx(-35.458, abs=1e-3)


def test_supply_step_shrinks_with_the_sensitivity(params):
    params.supply_hz_per_v = 1e9
    low = supply.largest_step_v(params)
    params.supply_hz_per_v = 2e9
    high = supply.largest_step_v(params)
    assert 0.4 < high / low < 0.6
    locked = supply.locked_loop(params)
    assert supply.holds_lock(locked, params, 0.5 * high)
    assert supply.holds_lock(locked, params, -0.5 * high)
    assert not supply.holds_lock(locked, params, 3 * high)
    assert not supply.holds_lock(locked, params, -3 * high)


def test_unmeasured_supply_sensitivity_fails(params):
    params.supply_hz_per_v = 0.0
    with pytest.raises(ValueError):
        supply.largest_step_v(params)
    with pytest.raises(ValueError):
        supply.ripple_limit_v(params)


def difference_equations(loop, kp, ki, start, cycles):
    """The linear loop with the filter's boost and whole-step readings."""
    phase, words, integrator, errors = start, [0.0, 0.0], 0.0, []
    for k in range(cycles):
        errors.append(phase)
        reading = np.floor(phase + 0.5)
        gain = 2 * kp if k < 16 else kp
        words.append(integrator + gain / 256 * reading)
        integrator += ki / 4096 * reading
        phase -= loop.plant_gain * ((1 - loop.early) * words[-2] + loop.early * words[-3])
    return np.array(errors)


@pytest.mark.parametrize("start", [4, -4])
def test_edge_and_linear_models_agree_on_a_phase_step(params, start):
    band, ftw = edge.target_word(params, 16)
    kp, ki = linear.filter_registers(linear.measured_gain(params, band), 30e-12, 16)
    loop = linear.loop_at(params, 16, registers=linear.normalised_registers)
    edges = response(params, start, 14, kp=kp, ki=ki)
    linear_errors = difference_equations(loop, kp, ki, start, 14)
    assert np.sqrt(np.mean((edges - linear_errors) ** 2)) < 0.25 * np.sqrt(np.mean(edges**2))
    doubled = difference_equations(linear.Loop(2 * loop.plant_gain, loop.kp, loop.ki, loop.early), kp, ki, start, 14)
    assert np.sqrt(np.mean((edges - doubled) ** 2)) > 0.4 * np.sqrt(np.mean(edges**2))


def test_worst_relock_picks_the_slowest_in_either_order():
    cases = [dict(cycles=150), dict(cycles=212), dict(cycles=180)]
    assert edge.worst_relock(cases)["cycles"] == 212
    assert edge.worst_relock(cases[::-1])["cycles"] == 212
    never = cases + [dict(cycles=None)]
    assert edge.worst_relock(never)["cycles"] is None
    assert edge.worst_relock(never[::-1])["cycles"] is None
    with pytest.raises(ValueError):
        edge.worst_relock([])


def test_cold_start_places_the_dtc_code_and_locks(params):
    loop = edge.ClosedLoop(params, 16)
    cycles = loop.cold_start(16)
    assert 2000 < cycles < edge.COLD_START_LIMIT
    assert loop.plant.margin_ui > 0.3
    assert loop.plant.frequency(loop.outputs) == pytest.approx(800e6, rel=0.002)


@pytest.mark.parametrize("start, target", [(16, 8), (8, 16), (12, 13)])
def test_relock_after_an_n_step(params, start, target):
    loop = edge.ClosedLoop(params, start)
    loop.cold_start(start)
    cycles, relocked = edge.relock_time(loop, target)
    assert 100 < cycles < 250
    assert relocked.plant.frequency(relocked.outputs) == pytest.approx(target * 50e6, rel=0.002)
    assert relocked.plant.margin_ui > 0.25
    assert loop.outputs["div_n"] == start


def test_relock_grid_covers_every_ordered_pair(params):
    cases = edge.relock_cases(params, n_values=(8, 11, 16), phase_shifts=(0.0, 0.5), count_errors=(0, 1),
                              table_drifts=(0.0,))
    assert len(cases) == 6 * 2 * 2
    assert {(case["start"], case["target"]) for case in cases} == {
        (a, b) for a in (8, 11, 16) for b in (8, 11, 16) if a != b}
    assert all(case["cycles"] is not None for case in cases)


def test_boost_doubles_the_first_correction(params):
    band, ftw = edge.target_word(params, 16)
    boosted = edge.step_response(params, 16, band, ftw, 16, 120e-12, 4)
    plain = edge.step_response(params, 16, band, ftw, 16, 120e-12, 4, boost=False)
    assert boosted[0] == plain[0]
    assert (boosted[1] - boosted[2]) == pytest.approx(2 * (plain[1] - plain[2]), rel=0.2)


def test_relocked_loops_read_the_logic_registers(params):
    loops = edge.relocked_loops(params, n_values=(8, 16), count_errors=(-1, 1))
    assert set(loops) == {(8, -1), (8, 1), (16, -1), (16, 1)}
    # a band read one count wider gives smaller gains
    assert loops[16, 1].kp < loops[16, -1].kp
    assert loops[8, 1].kp < loops[8, -1].kp
    assert 1e6 < loops[16, 1].bandwidth_hz() < 10e6
