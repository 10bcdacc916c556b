import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import edge, linear, plant, supply  # noqa: E402
from model.logic import ACQUIRE, ADDRESS, RESET, TRACK, field  # noqa: E402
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


def test_gain_cases_read_the_logic_registers(params):
    cases = edge.gain_cases(params, shifts=(0.0,), starts=(16,), n_values=(8, 16), count_errors=(-1, 1))
    assert [(case["n"], case["count_error"], case["cold"]) for case in cases] == [
        (16, 0, True), (8, -1, False), (8, 1, False), (16, -1, False), (16, 1, False)]
    by_case = {(case["n"], case["count_error"]): case for case in cases if not case["cold"]}
    # a band read one count wider gives smaller gains
    assert by_case[16, 1]["kp"] < by_case[16, -1]["kp"]
    assert by_case[8, 1]["kp"] < by_case[8, -1]["kp"]
    for case in cases:
        assert case["loop"].kp == case["kp"] / 256
        assert 1e6 < case["loop"].bandwidth_hz() < 10e6


def test_the_logic_sets_the_loop_gain_it_is_given(params):
    cases = edge.gain_cases(params, shifts=(0.0,), starts=(16,), n_values=(8, 12, 16), count_errors=(0,))
    design = RESET["GAIN_P"] / 256
    for case in cases:
        assert 0.8 * design < linear.normalised_gain(case["loop"]) < 1.25 * design


def test_moved_bands_reach_the_cold_start_table(params):
    tables = {}
    for shift in (-0.002, 0.002):
        loop = edge.ClosedLoop(plant.moved_bands(params, shift), 16)
        loop.cold_start(16)
        tables[shift] = loop.logic.search.table
    # 0.4% of 64-cycle counts of 353 to 1510
    differences = [high - low for low, high in zip(tables[-0.002], tables[0.002])]
    assert min(differences) >= 0 and 4 <= differences[31] <= 8 and differences[0] <= 3


def synthetic_case(label, n, plant_gain, kp, ki=16):
    return dict(label=label, n=n, kp=kp, loop=linear.Loop(plant_gain, kp / 256, ki / 4096, 0.2))


def test_gain_rows_pick_the_worst_in_either_order():
    cases = [synthetic_case("mid", 16, 1.0, 38), synthetic_case("wide", 12, 1.4, 30),
             synthetic_case("narrow", 16, 0.7, 44, 48), synthetic_case("small", 8, 0.9, 26, 8)]
    gains = [case["loop"].kp * case["loop"].plant_gain for case in cases]
    assert len(set(np.round(gains, 6))) == 4
    for order in (cases, cases[::-1]):
        rows = edge.gain_rows(order)
        assert rows["bw_min_mhz"][1]["label"] == rows["loop_gain_min"][1]["label"] == "small"
        assert rows["bw_max_mhz"][1]["label"] == rows["loop_gain_max"][1]["label"] == "wide"
        assert rows["peaking_db"][1]["label"] == "narrow"
        assert rows["peaking_db"][0] == pytest.approx(cases[2]["loop"].peaking_db())
        assert rows["loop_gain_min"][0] == pytest.approx(min(gains))
        assert rows["loop_gain_max"][0] == pytest.approx(max(gains))
        assert rows["bw_min_mhz"][0] == pytest.approx(cases[3]["loop"].bandwidth_hz() / 1e6)
        assert rows["kp_n16_min"] == (38, cases[0])
        assert rows["kp_n16_max"] == (44, cases[2])


@pytest.mark.parametrize("change", ["empty", "no loop", "not a dict", "bad n", "float kp", "unstable", "open",
                                    "no n16"])
def test_garbled_gain_cases_fail(change):
    cases = [synthetic_case("mid", 16, 1.0, 38), synthetic_case("small", 8, 0.9, 20)]
    if change == "empty":
        cases = []
    elif change == "no loop":
        del cases[1]["loop"]
    elif change == "not a dict":
        cases[1] = cases[1]["loop"]
    elif change == "bad n":
        cases[1]["n"] = 20
    elif change == "float kp":
        cases[1]["kp"] = float("nan")
    elif change == "unstable":
        cases[1]["loop"] = linear.Loop(8.0, 0.25, 1 / 64)
    elif change == "open":
        cases[1] = synthetic_case("open", 8, 0.9, 0, 0)
    else:
        cases = cases[1:]
    with pytest.raises(ValueError):
        edge.gain_rows(cases)


def stick(level):
    def prepare(loop):
        loop.stuck_din = level
        loop.watch_lock_flag = True
    return prepare


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_din_reaches_the_calibration(params, level):
    locked = edge.ClosedLoop(params, 16)
    locked.cold_start(16)
    plain = edge.relocked(locked, 12)
    assert field("STATUS", plain.logic.read(ADDRESS["STATUS"]), "cal_failed") == 0
    cycles, stuck = edge.relock_time(locked, 12, limit=2000, prepare=stick(level))
    assert field("STATUS", stuck.logic.read(ADDRESS["STATUS"]), "cal_failed") == 1
    assert locked.stuck_din is None and not locked.watch_lock_flag


def test_stuck_helpers_relock_within_the_budget_and_keep_lock_in_tracking(params):
    cases = edge.stuck_relocks(params, n_values=(8, 13, 16))
    assert len(cases) == 12
    assert all(case["cal_failed"] == 1 for case in cases)
    cycles, within, _ = edge.stuck_rows(cases)
    assert within == 12 and cycles <= edge.RELOCK_BUDGET_CYCLES
    edge.check_lock_flag(cases)


class FlagLogic:
    """A logic that asserts locked in whatever state it is told."""

    def __init__(self, state):
        self.state = state

    def cycle(self, **reading):
        return dict(edge.plant.IDLE_OUTPUTS, locked=1)

    def read(self, address):
        return self.state << 8 | 1


def test_lock_flag_outside_tracking_is_caught(params):
    loop = edge.ClosedLoop(params, 16)
    loop.watch_lock_flag = True
    loop.logic = FlagLogic(TRACK)
    loop.cycle()
    assert loop.lock_flag_outside == []
    loop.logic = FlagLogic(ACQUIRE)
    loop.cycle()
    assert loop.lock_flag_outside == [(2, "acquire")]
    case = dict(start=16, target=8, level=1, lock_flag_outside=loop.lock_flag_outside)
    with pytest.raises(edge.LockFlagError):
        edge.check_lock_flag([dict(case, lock_flag_outside=[]), case])
    edge.check_lock_flag([dict(case, lock_flag_outside=[])])


def test_stuck_rows_count_in_either_order():
    cases = [dict(cycles=100), dict(cycles=260), dict(cycles=250), dict(cycles=180)]
    for order in (cases, cases[::-1]):
        assert edge.stuck_rows(order)[:2] == (260, 3)
    never = cases + [dict(cycles=None)]
    for order in (never, never[::-1]):
        assert edge.stuck_rows(order)[:2] == (edge.RELOCK_LIMIT, 3)
    with pytest.raises(ValueError):
        edge.stuck_rows([])
    with pytest.raises(ValueError):
        edge.stuck_rows(cases + [dict(cycles=edge.RELOCK_LIMIT + 1)])
