import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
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


def test_corrected_word_moves_towards_the_target():
    assert loop_bench.corrected_word(300, 801.0e6, 250e3) == 296
    assert loop_bench.corrected_word(300, 799.0e6, 250e3) == 304
    assert loop_bench.corrected_word(300, 800.0e6, 250e3) == 300
    with pytest.raises(loop_bench.LoopError):
        loop_bench.corrected_word(300, 801.0e6, -250e3)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.corrected_word(500, 790.0e6, 250e3)


def test_first_reference_edge_follows_the_release():
    release, margin = loop_bench.RESET_RELEASE, loop_bench.FIRST_REF_MARGIN
    for delay in (0.5e-9, 6.2e-9, 5.9e-9, 19.9e-9):
        edge = loop_bench.first_reference_edge(delay)
        assert edge > release + margin
        assert edge - loop_bench.T_REF <= release + margin
        assert (edge - delay) / loop_bench.T_REF == pytest.approx(round((edge - delay) / loop_bench.T_REF))


def test_shifted_edge_scales_with_the_period():
    assert loop_bench.shifted_edge(50e-9, 800e6, 801e6) == pytest.approx(50e-9 * 800 / 801)
    assert loop_bench.shifted_edge(50e-9, 800e6, 800e6) == 50e-9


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


# behavioural oscillator

def test_dco_table_keeps_band_ends_and_fine_shape():
    ends = [(600.0 + 20 * band, 700.0 + 20 * band) for band in range(16)]
    fine = [(0, 760.0), (256, 800.0), (511, 860.0)]
    table = dict(loop_bench.dco_table(ends, fine, fine_band=5))
    assert table[512 * 5 + 256] == pytest.approx(800.0e6)
    assert table[512 * 3] == pytest.approx(660.0e6)
    assert table[512 * 3 + 511] == pytest.approx(760.0e6)
    assert table[512 * 3 + 256] == pytest.approx((660.0 + 100.0 * 40 / 100) * 1e6)
    controls = [control for control, _ in loop_bench.dco_table(ends, fine, fine_band=5)]
    assert controls == sorted(controls) and len(controls) == 48


def test_dco_table_rejects_a_falling_curve():
    ends = [(600.0, 700.0)] * 16
    with pytest.raises(loop_bench.LoopError):
        loop_bench.dco_table(ends, [(0, 760.0), (256, 750.0), (511, 860.0)], 5)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.dco_table(ends, [(64, 760.0), (511, 860.0)], 5)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.dco_table([(700.0, 600.0)] * 16, [(0, 760.0), (511, 860.0)], 5)


# settling run and model comparison

def blocks_for_test():
    return {
        "band_ends_mhz": [(600.0 + 20 * band, 700.0 + 20 * band) for band in range(16)],
        "band": 8, "fine_mhz": [(0, 760.0), (256, 800.0), (511, 860.0)], "word": 256, "gain_hz": 180e3,
        "tdc_step": 30e-12, "tdc_offset": 12e-12, "tdc_thresholds": [12e-12 + (k - 7.5) * 30e-12 for k in range(16)],
        "dtc_delays": [1e-9 + 150e-12 * code for code in range(32)],
    }


def test_register_writes_end_with_the_start():
    from model import logic
    writes = loop_bench.register_writes(blocks_for_test(), logic)
    table = [data for address, data in writes if address == logic.ADDRESS["TABLE_DATA"]]
    assert len(table) == 32
    assert table[0] == logic.table_entry(600e6) and table[-1] == logic.table_entry(1000e6)
    assert (logic.ADDRESS["DIVIDE"], 16) in writes
    assert (logic.ADDRESS["TDC_SCALE"], logic.tdc_scale_register(30e-12)) in writes
    address, data = writes[-1]
    assert address == logic.ADDRESS["CONTROL"]
    assert logic.field("CONTROL", data, "start") == 1 and logic.field("CONTROL", data, "use_table") == 1
    assert logic.field("CONTROL", data, "manual") == 0


def sweep_codes(thresholds, delays):
    return [int(np.sum(np.asarray(thresholds) <= delay)) for delay in delays]


def test_code_thresholds_sit_midway_between_readings():
    thresholds = [-230.0 + 30.0 * k for k in range(16)]
    thresholds[9] += 12.0
    delays = np.arange(-262.0, 260.0, 4.0)
    found = loop_bench.code_thresholds(delays, sweep_codes(thresholds, delays))
    assert found == pytest.approx(thresholds, abs=2.0)
    order = np.random.default_rng(1).permutation(len(delays))
    shuffled = loop_bench.code_thresholds(delays[order], np.array(sweep_codes(thresholds, delays))[order])
    assert shuffled == pytest.approx(found)


def test_code_thresholds_share_a_gap_evenly():
    delays = [-100.0, -50.0, 0.0, 50.0, 100.0]
    codes = [0, 1, 3, 3, 4]
    assert loop_bench.code_thresholds(delays, codes, bits=4) == pytest.approx(
        [-75.0, -50.0 + 50.0 / 3, -50.0 + 100.0 / 3, 75.0])


@pytest.mark.parametrize("delays, codes", [
    ([-100.0, 0.0, 100.0], [0, 2, 1]),
    ([-100.0, 0.0, 100.0], [1, 2, 16]),
    ([-100.0, 0.0, 100.0], [0, 2, 15]),
    ([-100.0, 0.0], [0, 16, 16]),
])
def test_code_thresholds_refuse_a_broken_sweep(delays, codes):
    with pytest.raises(loop_bench.LoopError):
        loop_bench.code_thresholds(delays, codes)


def test_block_params_keep_the_tdc_step_and_offset():
    from model import plant
    divider = {n: 140e-12 for n in range(7, 18)}
    params = loop_bench.block_params(blocks_for_test(), divider, 80e-12, "tt", 1.8, 27)
    step, offset = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    assert step == pytest.approx(30e-12) and offset == pytest.approx(12e-12)
    assert plant.tdc_count(params.tdc_thresholds_s, 12e-12) == 8
    assert plant.tdc_count(params.tdc_thresholds_s, 12e-12 + 4 * 30e-12) == 12
    assert plant.dco_frequency(params, 8, 256) == pytest.approx(800e6)


def word_waves(words, times, vdd=1.8):
    """Waves of the nine ftw pins holding each word from its time on, over a 0.1 V ground bounce."""
    time = np.linspace(0, times[-1] + 20e-9, 4001)
    held = np.array(words)[np.searchsorted(times, time, side="right") - 1]
    waves = {"time": time, "v(vss_chip)": np.full_like(time, 0.1)}
    for bit in range(9):
        waves[f"v(ftw{bit})"] = 0.1 + vdd * ((held >> bit) & 1)
    return waves


def test_settled_word_averages_the_last_cycles():
    ref = 30e-9 + 20e-9 * np.arange(30)
    words = [300] * 10 + [181, 182] * 10
    waves = word_waves(words, ref)
    assert loop_bench.settled_word(waves, ref, 1.8, cycles=20) == 182
    assert loop_bench.settled_word(waves, ref, 1.8, cycles=4) == 182
    assert loop_bench.settled_word(word_waves([181] * 10 + [183] * 20, ref), ref, 1.8) == 183
    assert loop_bench.settled_word(word_waves([183] * 20 + [181] * 10, ref), ref, 1.8) == 182


def test_settled_word_without_its_pins_fails():
    ref = 30e-9 + 20e-9 * np.arange(30)
    waves = word_waves([181] * 30, ref)
    del waves["v(ftw8)"]
    with pytest.raises(KeyError):
        loop_bench.settled_word(waves, ref, 1.8)


def flag_waves(changes, vdd=1.8, end=1e-6):
    """Waves of the lock flag, which starts at half the supply as the logic's outputs do, over a
    0.1 V ground bounce."""
    time = np.linspace(0, end, 100001)
    level = np.full_like(time, vdd / 2)
    level[time > 50e-9] = 0.0
    for when, high in sorted(changes):
        level[time >= when] = vdd * high
    return {"time": time, "v(vss_chip)": np.full_like(time, 0.1), "v(locked)": level + 0.1}


def test_held_flag_gives_the_rise_that_holds_to_the_end():
    waves = flag_waves([(400e-9, 1)])
    assert loop_bench.held_flag(waves, 1.8, 60e-9, 900e-9) == pytest.approx(400e-9, abs=20e-12)
    waves = flag_waves([(300e-9, 1), (350e-9, 0), (620e-9, 1)])
    assert loop_bench.held_flag(waves, 1.8, 60e-9, 900e-9) == pytest.approx(620e-9, abs=20e-12)


@pytest.mark.parametrize("changes", [[], [(400e-9, 1), (850e-9, 0)], [(950e-9, 1)], [(400e-9, 1), (950e-9, 0)]])
def test_held_flag_that_falls_or_never_rises_is_none(changes):
    assert loop_bench.held_flag(flag_waves(changes), 1.8, 60e-9, 900e-9) is None


def test_held_flag_ignores_the_level_before_the_watch():
    # the flag starts at half the supply, which is no rise
    assert loop_bench.held_flag(flag_waves([]), 1.8, 60e-9, 900e-9) is None
    assert loop_bench.held_flag(flag_waves([(30e-9, 1)]), 1.8, 60e-9, 900e-9) is None


def test_held_flag_without_its_wave_fails():
    waves = flag_waves([(400e-9, 1)])
    del waves["v(locked)"]
    with pytest.raises(loop_bench.LoopError):
        loop_bench.held_flag(waves, 1.8, 60e-9, 900e-9)


def pulse_wave(time, rising, width=0.5e-9, vdd=1.8, edge=10e-12):
    wave = np.zeros_like(time)
    for start in rising:
        up = np.clip((time - start) / edge + 0.5, 0, 1)
        down = np.clip((time - start - width) / edge + 0.5, 0, 1)
        wave += vdd * (up - down)
    return wave


def open_loop_waves(first_divided=45.124e-9, clock_to_fb=150e-12, code=0, delays=None, setup=0.0):
    """An open-loop run: clk_b at 0.625 ns + k 1.25 ns, one divided edge, fb from the clk_b edge
    whose sampling point, setup before it, follows the edge through the DTC at code."""
    delays = delays if delays is not None else 1e-9 + 40e-12 * np.arange(32)
    time = np.linspace(0, 60e-9, 120001)
    sampling = 0.625e-9 + 1.25e-9 * np.arange(47)
    launch = sampling[np.searchsorted(sampling - setup, first_divided + delays[code])]
    return {"time": time, "v(vss_chip)": np.zeros_like(time), "v(dco_out_b)": pulse_wave(time, sampling),
            "v(div_out)": pulse_wave(time, [5e-9, first_divided], width=3e-9),
            "v(fb)": pulse_wave(time, [launch + clock_to_fb], width=10e-9)}, \
        {"dtc_delays": delays, "retime_timing": {"setup_s": setup}}


def test_first_fb_follows_the_clk_b_edge_after_the_delayed_edge():
    waves, blocks = open_loop_waves()
    assert loop_bench.first_fb_at_code(waves, blocks, 0, 1.8) == pytest.approx(47.025e-9, abs=1e-12)
    assert loop_bench.first_fb_at_code(waves, blocks, 10, 1.8) == pytest.approx(47.025e-9, abs=1e-12)
    assert loop_bench.first_fb_at_code(waves, blocks, 28, 1.8) == pytest.approx(48.275e-9, abs=1e-12)
    waves, blocks = open_loop_waves(code=28)
    assert loop_bench.first_fb_at_code(waves, blocks, 0, 1.8) == pytest.approx(47.025e-9, abs=1e-12)


def test_first_fb_is_launched_past_the_sampling_point():
    # with 0.3 ns of setup code 20 lies 49 ps after a clk_b edge but 349 ps after its sampling
    # point, so the next edge takes it, while code 10 lies 51 ps before a sampling point
    waves, blocks = open_loop_waves(code=20, setup=0.3e-9)
    assert loop_bench.first_fb_at_code(waves, blocks, 20, 1.8) == pytest.approx(48.275e-9, abs=1e-12)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.first_fb_at_code(waves, blocks, 10, 1.8)


@pytest.mark.parametrize("timing", [{}, {"setup_s": "none"}])
def test_first_fb_without_the_setup_time_fails(timing):
    waves, blocks = open_loop_waves()
    blocks["retime_timing"] = timing
    with pytest.raises(loop_bench.LoopError):
        loop_bench.first_fb_at_code(waves, blocks, 0, 1.8)


@pytest.mark.parametrize("code", [20, 25])
def test_first_fb_near_a_clk_b_edge_fails(code):
    waves, blocks = open_loop_waves()
    with pytest.raises(loop_bench.LoopError):
        loop_bench.first_fb_at_code(waves, blocks, code, 1.8)


def test_first_fb_without_a_divided_edge_fails():
    waves, blocks = open_loop_waves()
    waves["v(div_out)"] = pulse_wave(waves["time"], [5e-9, 15e-9], width=3e-9)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.first_fb_at_code(waves, blocks, 10, 1.8)


def deck_text(tmp_path, top, **options):
    behavioural = loop_bench.behavioural_models([(0, 700e6), (8191, 900e6)]) if top in ("settle", "whole") else None
    if behavioural:
        options.update(divider_delay=124e-12, divider_path=100e-12)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    deck = loop_bench.loop_deck(tmp_path, header, "cells.spice", ("logic.vvp", top), 21e-9, 100e-9, [],
                                loop_bench.PROBES, behavioural, **options)
    return deck.read_text().splitlines()


@pytest.mark.parametrize("top", ["ctrl", "manual", "settle", "whole"])
def test_every_deck_carries_the_retime_wire_estimates(tmp_path, top):
    lines = deck_text(tmp_path, top)
    retime = next(index for index, line in enumerate(lines) if line.startswith("xretime "))
    beside = lines[retime + 1:retime + 4]
    assert "cw_fb fb vss_chip 10f" in beside and "cw_din din vss_chip 15f" in beside
    assert sum(line.startswith("cw_") for line in lines) == 2


def test_settle_deck_feeds_loop_ctrl_and_the_divider(tmp_path):
    lines = deck_text(tmp_path, "settle", hold=1e-6, watch=62e-9)
    core = next(line for line in lines if line.startswith("alogic "))
    inputs = core.split("] [")[0].split("[")[1].split()
    assert len(inputs) == 27 and inputs[0] == "logic_d_divider_slip_dir" and inputs[-1] == "logic_d_ref_clk"
    assert not any("din" in name or "cnt" in name for name in inputs)
    assert "xdco dco_en" in "\n".join(lines) and any(line.endswith(" dco_beh") for line in lines)
    assert "stop when time > 6.2e-08" in lines


def core_inputs(lines):
    return " ".join(line for line in lines if line.startswith("alogic_in"))


def test_manual_deck_clocks_the_writes_before_the_reset_release(tmp_path):
    lines = deck_text(tmp_path, "manual")
    core = next(line for line in lines if line.startswith("alogic "))
    inputs = core.split("] [")[0].split("[")[1].split()
    assert len(inputs) == 20 and inputs[:2] == ["logic_d_dco_clk", "logic_d_write_clk"]
    assert inputs[-1] == "logic_d_ref_clk" and "%v(dco_out)" in core_inputs(lines)
    source = next(line for line in lines if line.startswith("vwrite write_clk 0 pwl("))
    values = source[len("vwrite write_clk 0 pwl("):-1].split()
    times = [float(value) for value in values[0::2]]
    levels = values[1::2]
    assert times == sorted(times) and times[-1] < loop_bench.RESET_RELEASE - 10e-9
    assert levels.count("{vdd}") == 2 * loop_bench.WRITE_CYCLES and levels[-1] == "0"
    assert not any(line.endswith(" dco_beh") for line in lines)


def test_deck_refuses_a_mismatched_top(tmp_path):
    with pytest.raises(loop_bench.LoopError):
        loop_bench.loop_deck(tmp_path, "h", "c", ("logic.vvp", "settle"), 21e-9, 100e-9, [], loop_bench.PROBES)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.loop_deck(tmp_path, "h", "c", ("logic.vvp", "ctrl"), 21e-9, 100e-9, [], loop_bench.PROBES,
                             loop_bench.behavioural_models([(0, 700e6), (8191, 900e6)]), divider_delay=1e-10,
                             divider_path=1e-10)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.loop_deck(tmp_path, "h", "c", ("logic.vvp", "loop_top"), 21e-9, 100e-9, [], loop_bench.PROBES)


def test_model_starts_at_the_frequency_held_in_the_run():
    from model import plant
    divider = {n: 140e-12 for n in range(7, 18)}
    blocks = blocks_for_test()
    params = loop_bench.block_params(blocks, divider, 80e-12, "tt", 1.8, 27)
    held = plant.dco_frequency(params, 8, 256)
    runs = {}
    for offset_lsb in (0.0, 2.0, -2.0):
        frequency = held + offset_lsb * blocks["gain_hz"]
        runs[offset_lsb] = loop_bench.model_trajectory(params, (8, 256, 10), 1, 1, frequency, 4, 30e-12, 12e-12)
    step_per_lsb = 16 * blocks["gain_hz"] / 800e6**2 / blocks["tdc_step"]
    assert len(runs[0.0]) == 11
    assert runs[0.0][0] == pytest.approx(4.0, abs=1e-6) and np.ptp(runs[0.0]) < 0.05
    assert runs[2.0][-1] - runs[2.0][0] == pytest.approx(-10 * 2 * step_per_lsb, rel=0.05)
    assert runs[-2.0][-1] - runs[-2.0][0] == pytest.approx(10 * 2 * step_per_lsb, rel=0.05)


def test_model_starts_at_the_designed_phase_without_the_doubling():
    from model import plant
    from model.loop_filter import BOOST_CYCLES, LoopFilter
    divider = {n: 140e-12 for n in range(7, 18)}
    params = loop_bench.block_params(blocks_for_test(), divider, 80e-12, "tt", 1.8, 27)
    held = plant.dco_frequency(params, 8, 256)
    late = loop_bench.model_trajectory(params, (8, 256, 10), 400, 20, held, 4, 30e-12, 12e-12)
    early = loop_bench.model_trajectory(params, (8, 256, 10), 400, 20, held, -4, 30e-12, 12e-12)
    assert late[0] == pytest.approx(4.0, abs=1e-6) and early[0] == pytest.approx(-4.0, abs=1e-6)
    # a reading of +4 moves the word by 6 LSB without the doubling and 12 with it
    loop = LoopFilter(400, 20, 20, ftw_init=256)
    loop.cycles = BOOST_CYCLES
    change = loop.update(0x0FFF) - 256
    assert change == 6
    loop.reset()
    loop.cycles = BOOST_CYCLES
    assert loop.update(0x000F) - 256 == -change

    def moved(word):
        return 16 * (1 / held - 1 / plant.dco_frequency(params, 8, word)) / 30e-12

    assert late[1] - late[2] == pytest.approx(moved(256 + change), rel=0.02)
    assert early[1] - early[2] == pytest.approx(moved(256 - change), rel=0.02)


def quantised_run(steps, kp, ki, plant=0.15, cycles=10):
    """Readings, words and phase of a quantised PI loop with one cycle of latency, as step_run
    returns them."""
    from model.loop_filter import BOOST_CYCLES, LoopFilter
    loop = LoopFilter(kp, ki, 20, ftw_init=256)
    loop.cycles = BOOST_CYCLES
    phase, ftw, therm = [float(steps)], [256], []
    for _ in range(cycles + 1):
        count = int(np.clip(np.floor(phase[-1] + 8.5), 0, 16))
        therm.append((1 << count) - 1)
        phase.append(phase[-1] - plant * (ftw[-1] - 256))
        ftw.append(loop.update(therm[-1]))
    details = {"ref_times": 48e-9 + np.arange(cycles + 1) * 20e-9, "counts": np.full(cycles, 16),
               "phase_error_steps": np.array(phase[:cycles + 1])}
    return {"details": details, "therm": therm, "ftw": ftw[:cycles + 1]}


def placement_waves():
    time_points = np.arange(0, 60e-9, 5e-12)
    return {"time": time_points, "v(vss_chip)": np.zeros_like(time_points),
            "v(dco_out)": pulse_wave(time_points, 5e-9 + np.arange(44) * 1.25e-9, width=0.625e-9),
            "v(dco_en)": pulse_wave(time_points, [4.8e-9], width=1e-6),
            "v(ref)": pulse_wave(time_points, [41.05e-9], width=10e-9)}


def test_ten_cycles_place_both_runs_from_one_open_loop_run(monkeypatch, tmp_path):
    from model import logic
    waves = placement_waves()
    monkeypatch.setattr(loop_bench, "predicted_code", lambda *args, **options: (10, [1, 0]))
    monkeypatch.setattr(loop_bench, "clear_clock_to_fb", lambda *args: 300e-12)
    monkeypatch.setattr(loop_bench, "first_fb_at_code", lambda *args: 48e-9)
    calls = {}

    def step_run(workdir, header, netlist, blocks, writes, codes, ref_first, vdd, note, options, initial):
        calls[workdir.name] = (ref_first, writes, codes)
        kp, ki = (dict(writes)[logic.ADDRESS[name]] for name in ("KP", "KI"))
        run = quantised_run(4 if workdir.name == "late" else -4, kp, ki)
        late = workdir.name == "late"
        return dict(run, frequency=800e6, power=10.0 if late else 12.0, cpu=5.0, waves=workdir / "waves.txt",
                    start=ref_first + 20e-9, clock_to_fb=300e-12,
                    spur=(-50.0, 25e6, -40.0) if late else (-45.0, 10e6, -42.0))

    monkeypatch.setattr(loop_bench, "step_run", step_run)
    blocks = blocks_for_test()
    blocks["fine_mhz"] = [(0, 760.0), (256, 800.0), (511, 860.0)]
    opened = {"waves": waves, "ref_first": 41e-9, "cpu": 1.0}
    result = loop_bench.ten_cycles(tmp_path, "h", "c", blocks, opened, "start.ic", 1.8, lambda text: None)

    # fb 48 ns lags a reference edge at 47.818 ns, which the late run takes as its second edge
    assert calls["late"][0] == pytest.approx(27.818e-9, abs=1e-13)
    assert calls["early"][0] - calls["late"][0] == pytest.approx(8 * 30e-12, abs=1e-15)
    assert calls["late"][1:] == calls["early"][1:] and calls["late"][2] == (8, 256, 10)
    kp, ki = loop_bench.tracking_registers(blocks)
    assert (logic.ADDRESS["KP"], kp) in calls["late"][1] and (result["kp"], result["ki"]) == (kp, ki)
    assert result["passed"] == 1 and result["power"] == 10.0 and result["spur"] == (-45.0, 25e6, -40.0)
    assert result["cpu"] == 11.0 and set(result["runs"]) == {4, -4}


@pytest.mark.parametrize("clear", [True, False])
def test_ten_cycles_make_the_check_run_only_where_code_0_is_near(monkeypatch, tmp_path, clear):
    waves = placement_waves()
    monkeypatch.setattr(loop_bench, "predicted_code", lambda *args, **options: (10, [1, 0]))
    delays = {0: 300e-12 if clear else None, 16: 310e-12}
    monkeypatch.setattr(loop_bench, "clear_clock_to_fb", lambda waves, blocks, code, vdd: delays[code])
    placed = []
    monkeypatch.setattr(loop_bench, "first_fb_at_code", lambda *args: placed.append(args[-1]) or 48e-9)

    def step_run(workdir, header, netlist, blocks, writes, codes, ref_first, vdd, note, options, initial):
        from model import logic
        kp, ki = (dict(writes)[logic.ADDRESS[name]] for name in ("KP", "KI"))
        return dict(quantised_run(4 if workdir.name == "late" else -4, kp, ki), frequency=800e6, power=10.0,
                    cpu=5.0, waves=workdir / "waves.txt", start=ref_first + 20e-9, clock_to_fb=300e-12,
                    spur=(-50.0, 25e6, -40.0))

    monkeypatch.setattr(loop_bench, "step_run", step_run)
    checks = []

    def check():
        checks.append(1)
        return {"code": 16, "waves": waves, "cpu": 4.0}

    blocks = dict(blocks_for_test(), fine_mhz=[(0, 760.0), (256, 800.0), (511, 860.0)])
    notes = []
    result = loop_bench.ten_cycles(tmp_path, "h", "c", blocks, {"waves": waves, "ref_first": 41e-9, "cpu": 1.0},
                                   "start.ic", 1.8, notes.append, check)
    assert len(checks) == (0 if clear else 1)
    assert placed == [300e-12 if clear else 310e-12]
    assert result["cpu"] == (11.0 if clear else 15.0)
    assert any(text.startswith("clk_b to fb check run at dtc code 16") for text in notes) != clear


def test_ten_cycles_without_a_check_fail_where_code_0_is_near(monkeypatch, tmp_path):
    time_points = np.arange(0, 60e-9, 5e-12)
    waves = {"time": time_points, "v(vss_chip)": np.zeros_like(time_points),
             "v(dco_out)": pulse_wave(time_points, 5e-9 + np.arange(44) * 1.25e-9, width=0.625e-9)}
    monkeypatch.setattr(loop_bench, "predicted_code", lambda *args, **options: (10, [1, 0]))
    monkeypatch.setattr(loop_bench, "clear_clock_to_fb", lambda *args: None)
    blocks = dict(blocks_for_test(), fine_mhz=[(0, 760.0), (256, 800.0), (511, 860.0)])
    with pytest.raises(loop_bench.LoopError, match="no other run"):
        loop_bench.ten_cycles(tmp_path, "h", "c", blocks, {"waves": waves, "ref_first": 41e-9, "cpu": 1.0},
                              "start.ic", 1.8, lambda text: None)


def comparison_result(params, kp=267, ki=90, model_kp=None):
    """A result whose transistor runs are the model's own trajectories, at kp or at model_kp."""
    from model import plant
    held = plant.dco_frequency(params, 8, 256)
    runs = {}
    for steps in (4, -4):
        phase = loop_bench.model_trajectory(params, (8, 256, 10), model_kp or kp, ki, held, steps, 30e-12, 12e-12)
        runs[steps] = {"details": {"phase_error_steps": phase}, "frequency": held}
    return {"runs": runs, "codes": (8, 256, 10), "kp": kp, "ki": ki}


def test_step_comparison_takes_the_half_difference_from_reading_one():
    divider = {n: 140e-12 for n in range(7, 18)}
    params = loop_bench.block_params(blocks_for_test(), divider, 80e-12, "tt", 1.8, 27)
    notes = []
    result = comparison_result(params)
    assert loop_bench.step_comparison(params, result, 30e-12, 12e-12, notes.append) == pytest.approx(0, abs=1e-9)
    assert sum(text.startswith("run from") for text in notes) == 2

    # reading 0 is left out, so the model never leans on it
    result["runs"][4]["details"]["phase_error_steps"][0] += 3
    assert loop_bench.step_comparison(params, result, 30e-12, 12e-12, notes.append) == pytest.approx(0, abs=1e-9)
    result["runs"][4]["details"]["phase_error_steps"][1] += 1
    assert loop_bench.step_comparison(params, result, 30e-12, 12e-12, notes.append) > 5


def test_step_comparison_catches_twice_the_loop_gain():
    divider = {n: 140e-12 for n in range(7, 18)}
    params = loop_bench.block_params(blocks_for_test(), divider, 80e-12, "tt", 1.8, 27)
    error = loop_bench.step_comparison(params, comparison_result(params, model_kp=2 * 267), 30e-12, 12e-12,
                                       lambda text: None)
    assert error > 20


def test_tracking_registers_are_the_logic_s_own():
    from model import logic
    blocks = blocks_for_test()
    low = [low * 1e6 for low, _ in blocks["band_ends_mhz"]]
    high = [high * 1e6 for _, high in blocks["band_ends_mhz"]]
    expected = logic.tracking_gains(low, high, logic.tdc_scale_register(30e-12), 16, 8)
    assert loop_bench.tracking_registers(blocks) == expected
    blocks["band"] = 9
    assert loop_bench.tracking_registers(blocks) != expected


def test_manual_writes_load_the_table_and_end_with_manual_mode():
    from model import logic
    blocks = blocks_for_test()
    writes = loop_bench.manual_writes(blocks["band_ends_mhz"], 8, 300, 11, 267, 90, 667)
    table = [data for address, data in writes if address == logic.ADDRESS["TABLE_DATA"]]
    assert len(table) == 32 and table[0] == logic.table_entry(600e6)
    for name, data in (("TDC_SCALE", 667), ("DIVIDE", 16), ("MANUAL", 11 << 4 | 8), ("MANUAL_FTW", 300),
                       ("KP", 267), ("KI", 90)):
        assert (logic.ADDRESS[name], data) in writes
    address, data = writes[-1]
    assert address == logic.ADDRESS["CONTROL"] and logic.field("CONTROL", data, "manual") == 1
    assert logic.field("CONTROL", data, "start") == 0
    opened = loop_bench.open_writes({"band_ends_mhz": blocks["band_ends_mhz"], "band": 8, "word": 256}, 0)
    assert len(opened) == len(writes)
    assert (logic.ADDRESS["KP"], 1) in opened and (logic.ADDRESS["MANUAL"], 8) in opened


@pytest.mark.parametrize("word, kp", [(512, 267), (300, 0), (300, 4096)])
def test_manual_writes_refused_by_the_logic_fail(word, kp):
    with pytest.raises(loop_bench.LoopError):
        loop_bench.manual_writes(blocks_for_test()["band_ends_mhz"], 8, word, 11, kp, 90, 667)


def test_manual_writes_must_fit_the_write_clock(monkeypatch):
    monkeypatch.setattr(loop_bench, "WRITE_CYCLES", 41)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.manual_writes(blocks_for_test()["band_ends_mhz"], 8, 300, 11, 267, 90, 667)


DCO_START_NS = 8.2


def manual_top_trace(tmp_path, writes, ones, cycles=6):
    """Outputs of manual_top in Icarus, driven as the deck drives it, after each rising reference
    edge, with the TDC reading `ones` from the start: rows of (ftw, band, code, dco_en, bias_en,
    div_rst), and the times in ns at which div_rst falls."""
    import cosim
    cosim.build_manual_logic(tmp_path, writes, loop_bench.START_CYCLES, loop_bench.DIVIDER_RELEASE_EDGES)
    ref_first = loop_bench.first_reference_edge(loop_bench.PRE_REF_DELAY) * 1e9
    bench = tmp_path / "bench.sv"
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
  logic ref_clk = 0, rst_n = 0, write_clk = 0, dco_clk = 0;
  logic [15:0] therm = 16'h{(1 << ones) - 1:04x};
  logic [31:0] out;
  manual_top #(.START_CYCLES({loop_bench.START_CYCLES}), .RELEASE_EDGES({loop_bench.DIVIDER_RELEASE_EDGES}))
      dut(.ctrl_in({{dco_clk, write_clk, therm, rst_n, ref_clk}}), .ctrl_out(out));
  initial begin
    #{DCO_START_NS};
    forever begin dco_clk = 1; #0.625 dco_clk = 0; #0.625; end
  end
  always @(negedge out[28]) $display("release %0.3f", $realtime);
  initial #{ref_first + 20 * cycles + 5:.4f} $finish;
  initial begin
    #{loop_bench.WRITE_START * 1e9:.4f};
    repeat ({loop_bench.WRITE_CYCLES}) begin
      write_clk = 1; #{loop_bench.WRITE_PERIOD / 2 * 1e9:.4f}; write_clk = 0; #{loop_bench.WRITE_PERIOD / 2 * 1e9:.4f};
    end
  end
  initial #{loop_bench.RESET_RELEASE * 1e9:.4f} rst_n = 1;
  initial begin
    #{ref_first:.4f};
    repeat ({cycles}) begin ref_clk = 1; #10 ref_clk = 0; #10; end
  end
  initial #{loop_bench.RESET_RELEASE * 1e9 - 1:.4f} $display("%0d %0d %0d %b %b %b", out[8:0], out[12:9], out[17:13],
                                                              out[26], out[27], out[28]);
  always @(posedge ref_clk) #1 $display("%0d %0d %0d %b %b %b", out[8:0], out[12:9], out[17:13], out[26], out[27],
                                        out[28]);
endmodule
""")
    image = tmp_path / "bench.vvp"
    sources = sorted((loop_bench.ROOT / "rtl").glob("*.sv")) + [loop_bench.HERE / "manual_top.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(image), str(bench), *map(str, sources)],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line and line[0].isdigit()]
    releases = [float(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("release")]
    rows = [tuple(int(field, 2) if index >= 3 else int(field) for index, field in enumerate(row)) for row in rows]
    return rows, releases


def test_manual_logic_build_writes_the_register_file(tmp_path):
    import cosim
    image = cosim.build_manual_logic(tmp_path, [(1, 16), (0, 4)], 2, 16)
    assert image.name == "manual_top.vvp" and (tmp_path / cosim.WRITES_FILE).read_text() == "210010\n200004\n"
    for writes, start, release in (([], 2, 16), ([(1, 16)] * 65, 2, 16), ([(32, 0)], 2, 16), ([(1, 1 << 16)], 2, 16),
                                   ([(1, 16)], 0, 16), ([(1, 16)], 2, 0), ([(1, 16)], 2, 64)):
        with pytest.raises(ValueError):
            cosim.build_manual_logic(tmp_path, writes, start, release)


def test_dco_start_is_the_first_edge_after_the_enable():
    time_points = np.arange(0, 20e-9, 5e-12)
    waves = {"time": time_points, "v(vss_chip)": np.zeros_like(time_points),
             "v(dco_out)": pulse_wave(time_points, [0.5e-9, 5.2e-9, 6.45e-9], width=0.6e-9),
             "v(dco_en)": pulse_wave(time_points, [4.8e-9], width=1e-6)}
    assert loop_bench.dco_start(waves, 1.8) == pytest.approx(5.2e-9, abs=1e-12)
    waves["v(dco_en)"] = pulse_wave(time_points, [8e-9], width=1e-6)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.dco_start(waves, 1.8)


def bit_exact_words(writes, ones, cycles=6):
    """Fine words of the bit-exact logic after the same writes: the first reading is zero error,
    then the TDC reads `ones`."""
    from model import logic
    model = logic.Logic()
    for address, data in writes:
        model.cycle(0x00FF, 0, 0, reg_write=1, reg_addr=address, reg_wdata=data)
    model.cycle(0x00FF, 0, 0, reg_write=0, reg_addr=0)
    words = []
    for edge in range(cycles):
        therm = (1 << ones) - 1 if edge >= loop_bench.START_CYCLES else 0x00FF
        words.append(model.cycle(therm, 0, 0, reg_write=0, reg_addr=0)["ftw"])
    return words


@pytest.mark.parametrize("ones", [12, 4])
def test_manual_top_writes_before_the_reference_and_follows_the_logic(tmp_path, ones):
    writes = loop_bench.manual_writes(blocks_for_test()["band_ends_mhz"], 8, 300, 11, 400, 90, 667)
    trace, releases = manual_top_trace(tmp_path, writes, ones)
    assert trace[0] == (300, 8, 11, 1, 1, 1)
    # the divider leaves reset on a counted DCO edge, whatever the time of the deck's reset
    release = DCO_START_NS + 1.25 * (loop_bench.DIVIDER_RELEASE_EDGES - 1)
    assert releases == [pytest.approx(release, abs=1e-3)]
    assert all(row[1:] == (8, 11, 1, 1, 0) for row in trace[1:])
    words = [row[0] for row in trace[1:]]
    assert words[:loop_bench.START_CYCLES] == [300] * loop_bench.START_CYCLES
    assert words == bit_exact_words(writes, ones)
    assert (words[-1] > 300) == (ones > 8) and words[-1] != 300


def test_only_the_cosimulation_time_reversal_is_forgiven():
    import simulate
    text = ("Error: time reversal (7.61222e-07->7.612092161e-07) in Icarus Shim VPI!\n"
            "Note: fine\n")
    assert len(loop_bench.TIME_REVERSAL.findall(text)) == 1
    assert not simulate.FAILURE.search(loop_bench.TIME_REVERSAL.sub("", text))
    other = text + "Error: timestep too small\n"
    assert simulate.FAILURE.search(loop_bench.TIME_REVERSAL.sub("", other))


HELD_RUN_LOG = """30: condition met: stop  when time > 1e-06
doAnalyses: Too many iterations without convergence

tran simulation interrupted
Error: time reversal (5.657802e-06->5.657772423e-06) in Icarus Shim VPI!
31: condition met: stop  when v(locked) > 0.9
doAnalyses: pause requested

simulation interrupted
"""


def test_held_run_stops_are_not_failures():
    assert not loop_bench.log_failed(HELD_RUN_LOG)
    assert len(loop_bench.STOP_MESSAGE.findall(HELD_RUN_LOG)) == 2


def test_interruption_without_a_stop_fails():
    assert loop_bench.log_failed("Note: fine\ndoAnalyses: pause requested\n\nsimulation interrupted\n")
    assert loop_bench.log_failed(HELD_RUN_LOG + "doAnalyses: TRAN:  Timestep too small\n")
    assert loop_bench.log_failed(HELD_RUN_LOG.replace("pause requested", "TRAN:  Timestep too small"))


# behavioural divider

def test_divider_clock_delay_takes_off_the_output_path():
    assert loop_bench.divider_clock_delay(124e-12, 100e-12) == pytest.approx(24e-12)
    assert loop_bench.divider_clock_delay(180e-12, 100e-12) == pytest.approx(80e-12)


def test_divider_clock_delay_keeps_its_least_value():
    assert loop_bench.divider_clock_delay(100e-12, 124e-12) == loop_bench.DIVIDER_LEAST_DELAY


@pytest.mark.parametrize("target, path", [(None, 100e-12), (124e-12, 0.0), (-1e-12, 100e-12)])
def test_divider_clock_delay_without_a_delay_fails(target, path):
    with pytest.raises(loop_bench.LoopError):
        loop_bench.divider_clock_delay(target, path)


def test_divider_delays_come_from_the_model_bench_deck(monkeypatch, tmp_path):
    import model_bench
    header = tmp_path / "header.spice"
    header.write_text(".param vdd = 1.71\n")
    calls = []

    def delays(head, netlist, folder, vdd):
        calls.append((head, folder, vdd))
        return {n: 100e-12 + n * 1e-12 for n in range(8, 17)}

    monkeypatch.setattr(model_bench, "divider_delays", delays)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    found = loop_bench.divider_delays(header, tmp_path / "cells.spice", tmp_path)
    assert found[16] == pytest.approx(116e-12) and calls == [(header.resolve(), tmp_path, 1.71)]


def test_divider_delays_that_fail_raise_a_loop_error(monkeypatch, tmp_path):
    import model_bench
    header = tmp_path / "header.spice"
    header.write_text(".param vdd = 1.8\n")

    def fails(*args):
        raise model_bench.ModelBenchError("N = 16: 0 output edges")

    monkeypatch.setattr(model_bench, "divider_delays", fails)
    with pytest.raises(loop_bench.LoopError, match="N = 16"):
        loop_bench.divider_delays(header, tmp_path / "cells.spice", tmp_path)


# diagnostics

def test_diagnostics_never_read_as_figures_or_tool_errors():
    text = loop_bench.diagnostic("divider at N = 16: FileNotFoundError: ERROR in deck")
    assert " = " not in text and "Error" not in text and "ERROR" not in text


def test_a_failed_plot_costs_no_figure(tmp_path):
    notes = []
    result = {"waves": tmp_path / "missing.txt", "start": 1e-6}
    blocks = {"tdc_step": 30e-12, "tdc_offset": 0.0}
    loop_bench.plot(result, tmp_path, "test", blocks, 1.8, notes.append)
    assert len(notes) == 1 and not (tmp_path / "lock_transient.png").exists()
    loop_bench.plot(result, tmp_path, "test", blocks, "garbled", notes.append)
    assert len(notes) == 2


def test_model_reads_the_measured_thresholds():
    divider = {n: 140e-12 for n in range(7, 18)}
    trajectories = []
    for shift in (0.0, -10e-12):
        blocks = blocks_for_test()
        blocks["tdc_thresholds"][12] += shift
        params = loop_bench.block_params(blocks, divider, 80e-12, "tt", 1.8, 27)
        trajectories.append(loop_bench.model_trajectory(params, (8, 256, 10), 400, 20, 800e6, 4.3, 30e-12, 12e-12,
                                                        cycles=6))
    ideal, early = trajectories
    assert ideal[:2] == pytest.approx(early[:2], abs=0.01)
    assert early[2] < ideal[2] - 0.2


def test_snapshot_and_restart_decks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    ic = ["* ring start", ".ic v(xdco.ring1)=0"]
    start = loop_bench.loop_deck(tmp_path, header, "cells.spice", ("logic.vvp", "ctrl"), 21e-9, 100e-9, ic,
                                 loop_bench.PROBES, snapshot=1e-12, name="start").read_text().splitlines()
    assert start[start.index("stop when time > 1e-12") + 1].startswith("tran ")
    assert f"wrnodev {loop_bench.START_FILE}" in start and not any(line.startswith("wrdata") for line in start)
    assert ".ic v(xdco.ring1)=0" in start
    run = loop_bench.loop_deck(tmp_path, header, "cells.spice", ("logic.vvp", "ctrl"), 21e-9, 100e-9, ic,
                               loop_bench.PROBES, options="", initial=tmp_path / "start.ic").read_text().splitlines()
    assert f'.include "{tmp_path / "start.ic"}"' in run and ".ic v(xdco.ring1)=0" not in run
    assert next(line for line in run if line.startswith("tran ")).endswith(" uic")
    assert ".options method=trap klu" in run and any(line.startswith("wrdata waves.txt") for line in run)


# band estimate from the corner codes

def linear_period_mhz(band, ftw, base=0.9e-3, per_band=0.17e-3, fine=0.27e-3):
    """MHz of a ring whose period is linear in band and fine word, periods in microseconds."""
    return 1 / (base + (15 - band) * per_band + (1 - ftw / 511) * fine)


def test_band_estimate_recovers_a_linear_ring():
    corners = {code: linear_period_mhz(*code) for code in loop_bench.CORNER_CODES}
    ends = loop_bench.estimated_band_ends(corners)
    assert len(ends) == 16
    for band in (0, 7, 14):
        assert ends[band] == pytest.approx((linear_period_mhz(band, 0), linear_period_mhz(band, 511)), rel=1e-9)


@pytest.mark.parametrize("corners", [
    {(0, 0): 260.0, (15, 511): 1090.0},
    {(0, 0): 260.0, (0, 511): 282.0, (15, 0): -850.0, (15, 511): 1090.0},
])
def test_band_estimate_refuses_too_few_or_garbled_corners(corners):
    with pytest.raises(loop_bench.LoopError):
        loop_bench.estimated_band_ends(corners)


def test_candidates_are_the_bands_within_the_margin():
    ends = [(600.0 + 50 * band, 700.0 + 50 * band) for band in range(16)]
    # band 1 tops out 6.7% below the target and band 5 starts 6.25% above it
    assert loop_bench.candidate_bands(ends, 800.0, margin=0.0) == [2, 3, 4]
    assert loop_bench.candidate_bands(ends, 800.0, margin=0.065) == [2, 3, 4, 5]
    assert loop_bench.candidate_bands(ends, 800.0, margin=0.07) == [1, 2, 3, 4, 5]


def test_estimate_check_fails_beyond_the_margin_on_either_side():
    estimate = [(700.0, 820.0)] * 16
    loop_bench.check_estimate({11: (697.0, 826.0)}, estimate, margin=0.05)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.check_estimate({11: (660.0, 826.0)}, estimate, margin=0.05)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.check_estimate({11: (697.0, 870.0)}, estimate, margin=0.05)


def test_band_choice_keeps_the_band_numbers_of_a_mapping():
    measured = {11: (697.6, 826.2), 12: (768.6, 925.5)}
    assert loop_bench.choose_band(measured, 800.0) == 11
    assert loop_bench.choose_band(dict(reversed(list(measured.items()))), 800.0) == 11
    assert loop_bench.choose_band({11: (697.6, 826.2), 12: (740.0, 880.0)}, 800.0) == 12


class FakeDco:
    """measure_frequencies of a ring with a linear period and a bend, counting runs at once."""

    def __init__(self, bend=0.0):
        self.bend = bend
        self.codes = []
        self.running = 0
        self.most = 0
        self.lock = threading.Lock()

    def __call__(self, header, netlist, workdir, codes):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.codes += codes
        time.sleep(0.05)
        with self.lock:
            self.running -= 1
        return [linear_period_mhz(band, ftw) * (1 + self.bend * band * (15 - band) / 56) for band, ftw in codes]


def test_dco_presets_come_from_the_bands_near_the_target(monkeypatch, tmp_path):
    fake = FakeDco()
    monkeypatch.setattr(loop_bench.dco_bench, "measure_frequencies", fake)
    notes = []
    dco = loop_bench.measure_dco("h", "c", tmp_path, notes.append, every_band=False)
    ends = [(linear_period_mhz(band, 0), linear_period_mhz(band, 511)) for band in range(16)]
    assert dco["band"] == loop_bench.choose_band(ends, 800.0)
    assert dco["measured_bands"] == [band for band in range(16) if ends[band][0] <= 800 * 1.05
                                     and ends[band][1] >= 800 / 1.05]
    assert [word for word, _ in dco["fine_mhz"]] == loop_bench.FINE_WORDS
    assert [frequency for _, frequency in dco["fine_mhz"]] == pytest.approx(
        [linear_period_mhz(dco["band"], word) for word in loop_bench.FINE_WORDS])
    assert len(fake.codes) == len(set(fake.codes)) == 4 + 2 * len(dco["measured_bands"]) + 7
    assert 1 < fake.most <= loop_bench.SIMULATION_SLOTS


def test_dco_presets_fail_when_the_estimate_misses(monkeypatch, tmp_path):
    monkeypatch.setattr(loop_bench.dco_bench, "measure_frequencies", FakeDco(bend=0.12))
    with pytest.raises(loop_bench.LoopError):
        loop_bench.measure_dco("h", "c", tmp_path, lambda text: None, every_band=False)


def test_every_band_is_measured_for_the_cold_start(monkeypatch, tmp_path):
    fake = FakeDco()
    monkeypatch.setattr(loop_bench.dco_bench, "measure_frequencies", fake)
    dco = loop_bench.measure_dco("h", "c", tmp_path, lambda text: None, every_band=True)
    assert dco["measured_bands"] == list(range(16)) and len(fake.codes) == 32 + 9


def test_cold_start_refuses_an_estimated_band(tmp_path):
    blocks = dict(blocks_for_test(), measured_bands=[8])
    with pytest.raises(loop_bench.LoopError):
        loop_bench.settling_run(tmp_path, "h", "c", blocks, {16: 1e-10}, 1e-10, 1.8, print, cold_start=True)


def test_behavioural_oscillator_holds_only_the_given_bands():
    fine = [(0, 760.0), (256, 800.0), (511, 860.0)]
    controls = [control for control, _ in loop_bench.dco_table({8: (760.0, 860.0)}, fine, fine_band=8)]
    assert controls == [512 * 8, 512 * 8 + 256, 512 * 8 + 511]


# simulation slots

def test_slots_limit_the_runs_at_once_and_grant_by_priority():
    slots = loop_bench.Slots(2)
    order, gate, running, most = [], threading.Event(), [0], [0]
    lock = threading.Lock()

    def run(priority, name):
        slots.local.priority = priority
        with slots.hold():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
                order.append(name)
            gate.wait()
            time.sleep(0.02)
            with slots.hold():
                pass
            with lock:
                running[0] -= 1

    first = [threading.Thread(target=run, args=(5, f"first{index}")) for index in range(2)]
    for thread in first:
        thread.start()
    while len(order) < 2:
        time.sleep(0.01)
    later = [threading.Thread(target=run, args=(priority, name)) for priority, name in ((2, "low"), (0, "high"))]
    for count, thread in enumerate(later, 1):
        thread.start()
        while len(slots.queue) < count:
            time.sleep(0.01)
    gate.set()
    for thread in first + later:
        thread.join(60)
    assert most[0] == 2 and order[2:] in (["high", "low"], ["high"] + ["low"])
    assert order.index("high") < order.index("low")


def test_cancelled_slots_refuse_every_later_run():
    slots = loop_bench.Slots(1)
    slots.cancel()
    with pytest.raises(loop_bench.LoopError):
        with slots.hold():
            pass


def fake_ngspice(tmp_path, monkeypatch, status):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 20000 ]; do i=$((i+1)); done\n: > waves.txt\n"
                      f"echo Note: done\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("* empty\n")
    return deck


def test_a_run_counts_its_own_cpu_time(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, 0)
    before = loop_bench.SLOTS.counted_cpu
    waves, seconds = loop_bench.run_ngspice(deck, None)
    assert waves is None and seconds > 0
    assert loop_bench.SLOTS.counted_cpu == pytest.approx(before + seconds)
    assert "Note: done" in (tmp_path / "run.log").read_text()


def test_a_run_that_exits_non_zero_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, 1)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.run_ngspice(deck, None)


# clk_b to fb delay near the flop's setup time

def test_opposite_code_lies_half_a_period_away():
    delays = 1e-9 + 40e-12 * np.arange(32)
    assert loop_bench.opposite_code(delays, period=1.25e-9) == 16
    delays = 0.47e-9 + 117e-12 * np.arange(32)
    assert loop_bench.opposite_code(delays, period=1.25e-9) == 16
    assert loop_bench.opposite_code(delays, period=2.5e-9) == 11


def test_clock_to_fb_is_read_only_clear_of_a_clk_b_edge():
    waves, blocks = open_loop_waves(clock_to_fb=150e-12)
    assert loop_bench.clear_clock_to_fb(waves, blocks, 0, 1.8) == pytest.approx(150e-12, abs=1e-12)
    # codes 20 and 25 send the divided edge 49 ps and 249 ps past a clk_b edge, both within a fifth of a period
    for code in (20, 25):
        waves, blocks = open_loop_waves(clock_to_fb=150e-12, code=code)
        assert loop_bench.clear_clock_to_fb(waves, blocks, code, 1.8) is None


def test_first_fb_takes_a_clock_delay_read_at_another_code():
    waves, blocks = open_loop_waves(clock_to_fb=180e-12, code=25)
    assert loop_bench.first_fb_at_code(waves, blocks, 10, 1.8, clock_delay=150e-12) == pytest.approx(
        47.025e-9, abs=1e-12)
    assert loop_bench.first_fb_at_code(waves, blocks, 10, 1.8) == pytest.approx(47.055e-9, abs=1e-12)


def test_notes_from_runs_side_by_side_keep_whole_lines(capsys):
    texts = [f"run {index} CPU time {index} s" for index in range(40)]
    threads = [threading.Thread(target=loop_bench.note_line, args=(text,)) for text in texts]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert sorted(capsys.readouterr().err.splitlines()) == sorted(texts)


# the two runs side by side

def fake_two_runs(monkeypatch, settle_error=None, ten_error=None):
    """two_runs with every simulation replaced by a short wait in a slot, and the slots in use."""
    slots = loop_bench.Slots(loop_bench.SIMULATION_SLOTS)
    monkeypatch.setattr(loop_bench, "SLOTS", slots)
    blocks = blocks_for_test()
    busy = {"now": 0, "most": 0}
    lock = threading.Lock()

    def run(value):
        def call(*args, **options):
            with slots.hold():
                with lock:
                    busy["now"] += 1
                    busy["most"] = max(busy["most"], busy["now"])
                time.sleep(0.02)
                with lock:
                    busy["now"] -= 1
            if isinstance(value, Exception):
                raise value
            return value() if callable(value) else value
        return call

    dco = {key: blocks[key] for key in ("band_ends_mhz", "band", "fine_mhz", "word", "gain_hz")}
    runs = {steps: {"details": {"phase_error_steps": np.array([steps, steps / 2] + [0.0] * 9)}, "frequency": 800e6}
            for steps in (4, -4)}
    ten = {"passed": True, "codes": (8, 256, 10), "cpu": 2.0, "clock_to_fb": 80e-12, "frequency": 800e6,
           "word": 256, "kp": 267, "ki": 90, "runs": runs, "details": runs[4]["details"]}
    fakes = {
        "measure_dco": run(dict(dco, measured_bands=list(range(16)))),
        "start_snapshot": run((Path("start.ic"), 1.0)),
        "measure_tdc_block": run({key: blocks[key] for key in ("tdc_step", "tdc_offset", "tdc_thresholds")}),
        "measure_dtc_delays": run(np.array(blocks["dtc_delays"])),
        "helper_timing": run({"setup_s": 40e-12, "clock_to_fb_s": 300e-12, "window_s": 380e-12,
                              "h1_offset_s": 2e-12}),
        "divider_delays": run({n: 140e-12 for n in range(7, 18)}),
        "divider_path_delay": run(100e-12),
        "open_at_presets": run({"cpu": 1.0}),
        "clock_check": run({"code": 16, "cpu": 1.0}),
        "ten_cycles": run(ten_error or (lambda: dict(ten))),
        "settling_run": run(settle_error or (1, (8, 255, 10), {"worst_phase_steps": 0.5, "wrong_counts": 0,
                                                               "cpu": 3.0})),
    }
    for name, fake in fakes.items():
        monkeypatch.setattr(loop_bench, name, fake)
    return slots, busy


def test_two_runs_lock_when_both_runs_pass(monkeypatch, tmp_path):
    slots, busy = fake_two_runs(monkeypatch)
    notes = []
    result, blocks = loop_bench.two_runs(tmp_path, "h", "c", 1.8, notes.append)
    assert result["locked"] == 1 and blocks["band"] == 8 and len(blocks["dtc_delays"]) == 32
    assert blocks["retime_timing"]["window_s"] == 380e-12
    assert any(text.startswith("settled codes: band 8, fine word 255, dtc code 10; ten-cycle run codes: band 8, "
                               "fine word 256, dtc code 10") for text in notes)
    assert 1 < busy["most"] <= loop_bench.SIMULATION_SLOTS and not slots.cancelled


def test_two_runs_compare_the_half_differences(monkeypatch, tmp_path):
    fake_two_runs(monkeypatch)
    notes = []
    result, _ = loop_bench.two_runs(tmp_path, "h", "c", 1.8, notes.append)
    assert "step_error" in result and result["step_error"] > 0
    assert sum(text.startswith("run from") for text in notes) == 2
    assert not any(text.startswith("model comparison failed") for text in notes)


def test_a_failed_ten_cycle_check_fails_the_lock(monkeypatch, tmp_path):
    fake_two_runs(monkeypatch)
    passing = loop_bench.ten_cycles
    monkeypatch.setattr(loop_bench, "ten_cycles", lambda *args, **options: dict(passing(*args, **options), passed=0))
    result, _ = loop_bench.two_runs(tmp_path, "h", "c", 1.8, lambda text: None)
    assert result["locked"] == 0


def test_a_failed_settling_run_keeps_the_ten_cycles_but_not_the_lock(monkeypatch, tmp_path):
    fake_two_runs(monkeypatch, settle_error=loop_bench.LoopError("no lock"))
    notes = []
    result, _ = loop_bench.two_runs(tmp_path, "h", "c", 1.8, notes.append)
    assert result["locked"] == 0 and "settling run failed: no lock" in notes


def test_a_failed_ten_cycle_run_fails_the_bench_and_stops_the_rest(monkeypatch, tmp_path):
    slots, _ = fake_two_runs(monkeypatch, ten_error=loop_bench.LoopError("ngspice failed"))
    with pytest.raises(loop_bench.LoopError):
        loop_bench.two_runs(tmp_path, "h", "c", 1.8, lambda text: None)
    assert slots.cancelled


# calibration rule on predicted readings, with the helper lead

def predicted_waves(first_divided=45.05e-9):
    """An open-loop run with clk_b rising at 0.625 ns + k 1.25 ns and one divided edge after reset."""
    time = np.linspace(0, 60e-9, 120001)
    sampling = 0.625e-9 + 1.25e-9 * np.arange(47)
    return {"time": time, "v(vss_chip)": np.zeros_like(time), "v(dco_out_b)": pulse_wave(time, sampling),
            "v(div_out)": pulse_wave(time, [5e-9, first_divided], width=3e-9)}


def predicted_blocks(setup, h1_offset=0.0, window=400e-12):
    return {"dtc_delays": 1e-9 + 100e-12 * np.arange(32),
            "retime_timing": {"setup_s": setup, "h1_offset_s": h1_offset, "window_s": window, "clock_to_fb_s": 300e-12}}


@pytest.mark.parametrize("setup, code, crossings", [
    (200e-12, 12, (7, 19)),
    (0.0, 14, (9, 21)),
    (-200e-12, 16, (11, 23)),
    (400e-12, 10, (5, 17)),
])
def test_predicted_code_moves_the_crossings_by_the_helper_lead(setup, code, crossings):
    # divdel of code c at 46.05 + 0.1 c ns passes clk_b less its setup lead at 46.875 and 48.125 ns
    found, din = loop_bench.predicted_code(predicted_waves(), predicted_blocks(setup), 1.8, least=1)
    assert found == code
    assert calibration.falling_crossings(din) == list(crossings)
    assert din[crossings[0] - 4:crossings[0]] == [1] * 4 and din[crossings[0] - 5] == 0


def test_predicted_code_adds_the_h1_offset_to_the_setup_time():
    waves = predicted_waves()
    assert loop_bench.predicted_code(waves, predicted_blocks(150e-12, 50e-12), 1.8, least=1)[0] == 12
    assert loop_bench.predicted_code(waves, predicted_blocks(250e-12, -50e-12), 1.8, least=1)[0] == 12


@pytest.mark.parametrize("window, ones", [(400e-12, [3, 4, 5, 6]), (250e-12, [4, 5, 6])])
def test_predicted_readings_follow_the_measured_window(window, ones):
    din = loop_bench.predicted_code(predicted_waves(), predicted_blocks(200e-12, window=window), 1.8, least=1)[1]
    assert [code for code in range(12) if din[code]] == ones


@pytest.mark.parametrize("timing", [
    None,
    {"setup_s": 200e-12, "window_s": 400e-12},
    {"setup_s": "late", "h1_offset_s": 0.0, "window_s": 400e-12},
    {"setup_s": float("nan"), "h1_offset_s": 0.0, "window_s": 400e-12},
    {"setup_s": 200e-12, "h1_offset_s": 0.0, "window_s": 0.0},
    {"setup_s": 200e-12, "h1_offset_s": 0.0, "window_s": 1.3e-9},
    {"setup_s": 200.0, "h1_offset_s": 0.0, "window_s": 400e-12},
])
def test_predicted_code_without_a_sound_helper_timing_fails(timing):
    blocks = predicted_blocks(200e-12)
    if timing is None:
        del blocks["retime_timing"]
    else:
        blocks["retime_timing"] = timing
    with pytest.raises(loop_bench.LoopError):
        loop_bench.predicted_code(predicted_waves(), blocks, 1.8, least=1)


# relock run: register writes and the write that waits for lock

def test_relock_writes_end_with_a_divide_write_that_waits_for_lock():
    from model import logic
    writes = loop_bench.relock_writes(blocks_for_test(), logic)
    assert writes[:-1] == loop_bench.register_writes(blocks_for_test(), logic)
    assert writes[-1] == (logic.ADDRESS["DIVIDE"], 16, loop_bench.RELOCK_WAIT_CYCLES)


def test_register_file_carries_the_lock_wait_above_the_valid_bit(tmp_path):
    import cosim
    cosim.write_register_file(tmp_path, [(1, 16), (0, 3), (1, 16, 3), (1, 16, 255)])
    assert (tmp_path / cosim.WRITES_FILE).read_text().split() == ["210010", "200003", "e10010", "3fe10010"]
    for writes in ([(1, 16, 256)], [(1, 16, -1)], [(1, 16, 3, 0)], [(1,)], []):
        with pytest.raises(ValueError):
            cosim.write_register_file(tmp_path, writes)


STUB_LOGIC = """`timescale 1ns / 1ps
module metsync_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic [15:0] therm,
    input  logic        din,
    input  logic [11:0] cnt,
    output logic [3:0]  band,
    output logic [8:0]  ftw,
    output logic [4:0]  dtc_code,
    output logic [4:0]  div_n,
    output logic        div_rst,
    output logic        slip,
    output logic        slip_dir,
    output logic        helper_en,
    output logic        dco_en,
    output logic        bias_en,
    output logic        cnt_win,
    output logic        cnt_clr,
    output logic        locked
);
  int edge_count = 0;
  assign reg_rdata = '0;
  assign {band, ftw, dtc_code, div_n} = '0;
  assign {div_rst, slip, slip_dir, helper_en, dco_en, bias_en, cnt_win, cnt_clr} = '0;
  always @(posedge ref_clk) begin
    edge_count <= edge_count + 1;
    if (reg_write) $display("write %0d %0d %0d", edge_count, reg_addr, reg_wdata);
    if (rst_n && therm[0] != locked) $display("%s %0d", therm[0] ? "rise" : "fall", edge_count);
  end
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) locked <= 1'b0;
    else locked <= therm[0];
endmodule
"""


def loop_top_writes(tmp_path, writes, lock):
    """(writes as (edge, address, data), lock flag rises and falls as edges) of loop_top around a stub
    logic whose `locked` follows the bench's lock request, given as a Verilog expression of edge_count,
    one reference edge late."""
    import subprocess

    import cosim
    cosim.write_register_file(tmp_path, writes)
    (tmp_path / "stub.sv").write_text(STUB_LOGIC)
    (tmp_path / "bench.sv").write_text(f"""`timescale 1ns / 1ps
module bench;
  logic clock = 0, rst_n = 0, lock = 0;
  int edge_count = 0;
  logic [0:0] divider_out;
  logic [31:0] ctrl_out;
  loop_top top (.divider_in(9'd0), .ctrl_in({{12'd0, 1'b0, 15'd0, lock, rst_n, clock}}),
                .divider_out(divider_out), .ctrl_out(ctrl_out));
  always #10 clock = !clock;
  always @(posedge clock) begin
    edge_count <= edge_count + 1;
    if (edge_count == 1) rst_n <= 1'b1;
    lock <= {lock};
  end
  initial #1200 $finish;
endmodule
""")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(image), str(tmp_path / "bench.sv"),
                    str(tmp_path / "stub.sv"), str(ROOT / "benches" / "loop_top.sv")], check=True, capture_output=True)
    lines = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True,
                           text=True).stdout.splitlines()
    taken = [tuple(int(word) for word in line.split()[1:]) for line in lines if line.startswith("write ")]
    rises = [int(line.split()[1]) for line in lines if line.startswith("rise ")]
    falls = [int(line.split()[1]) for line in lines if line.startswith("fall ")]
    return taken, rises, falls


def flag_times(edges_at, indices, delay=0.3e-9):
    return np.array([edges_at[index] + delay for index in indices])


@pytest.mark.parametrize("lock, held_rise", [
    ("edge_count >= 9", 10),
    # lock drops before the count is complete, so the write waits for the second lock
    ("edge_count >= 9 && edge_count < 11 || edge_count >= 19", 20),
])
def test_loop_top_takes_a_waiting_write_where_lock_write_places_it(tmp_path, lock, held_rise):
    taken, rises, falls = loop_top_writes(tmp_path, [(1, 16), (0, 3), (1, 16, 3), (2, 40)], lock)
    assert taken[:2] == [(2, 1, 16), (3, 0, 3)]
    assert taken[2:] == [(held_rise + 4, 1, 16), (held_rise + 5, 2, 40)]

    edges_at = 10e-9 + 20e-9 * np.arange(60)
    rise, write = loop_bench.lock_write(edges_at, flag_times(edges_at, rises), flag_times(edges_at, falls), 3)
    assert rise == pytest.approx(edges_at[held_rise] + 0.3e-9)
    assert write == pytest.approx(edges_at[taken[2][0]])


def test_lock_write_needs_a_flag_that_follows_a_reference_edge():
    edges_at = 10e-9 + 20e-9 * np.arange(30)
    assert loop_bench.lock_write(edges_at, flag_times(edges_at, [26]), np.array([]), 3) is None
    assert loop_bench.lock_write(edges_at, flag_times(edges_at, [5]), flag_times(edges_at, [7]), 3) is None
    with pytest.raises(loop_bench.LoopError):
        loop_bench.lock_write(edges_at, flag_times(edges_at, [5], delay=8e-9), np.array([]), 3)


def test_held_run_ends_after_the_relock_has_held(tmp_path):
    import subprocess
    flags = {"relock": "0 0 1u 0 1.01u 1.8 1.5u 1.8 1.51u 0 2u 0 2.01u 1.8", "open": "0 0 1u 0 1.01u 1.8 1.5u 1.8 1.51u 0"}
    ends = {}
    for name, relocks in (("relock", 0), ("relock", 1), ("open", 1)):
        deck = tmp_path / "held.sp"
        deck.write_text("\n".join([
            "* held run", f"vflag locked 0 pwl({flags[name]})", "rload locked 0 1k", ".control", "set num_threads=1",
            "stop when time > 0.5u", "tran 1n 5u 0 10n", *loop_bench.held_run(5e-6, 0.1e-6, 0.9, relocks),
            "let final = time[length(time) - 1]", 'echo "final $&final"', "quit", ".endc", ".end", ""]))
        out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
        ends[name, relocks] = float(next(line.split()[1] for line in out.splitlines() if line.startswith("final")))
    assert ends["relock", 0] == pytest.approx(1.105e-6, abs=10e-9)
    assert ends["relock", 1] == pytest.approx(2.105e-6, abs=10e-9)
    assert ends["open", 1] == pytest.approx(5e-6)


# relock run: the record read from the waveform

def level_wave(changes, vdd=1.8, edge=10e-12, end=3e-6):
    """(times, volts) of a logic level that starts low and takes each (time, level) in turn."""
    times, volts, level = [0.0], [0.0], 0
    for when, new in sorted(changes):
        if new != level:
            times += [when - edge / 2, when + edge / 2]
            volts += [vdd * level, vdd * new]
            level = new
    return np.array(times + [end]), np.array(volts + [vdd * level])


def pulse_changes(rises, width):
    return [(rise, 1) for rise in rises] + [(rise + width, 0) for rise in rises]


def sampled(waves):
    grid = np.unique(np.concatenate([times for times, _ in waves.values()]))
    found = {name: np.interp(grid, times, volts) for name, (times, volts) in waves.items()}
    return {"time": grid, "v(vss_chip)": np.zeros_like(grid), **found}


PERIOD = 1.25e-9
SETUP = 150e-12


def relock_waves(lock_changes, fb_error_steps=0.0, margin=0.4, din=(1, 1, 0, 0, 1, 0), code=3, cycles=42):
    """A relock run from 1.1 us: reference edges every 20 ns, 16 DCO cycles each, the lock flag changing
    0.3 ns after the given reference edges, a sweep of codes 0 to 5 from edge 11 to edge 23 with
    helper_en high and the readings din, then `code`, and divdel `margin` of a period before the
    sampling point."""
    ref = 1.1e-6 + 20e-9 * np.arange(cycles)
    dco = ref[0] + 0.3e-9 + PERIOD * np.arange(16 * cycles + 16)
    clock_b = dco + PERIOD / 2
    waves = {
        "v(ref)": level_wave(pulse_changes(ref, 10e-9)),
        "v(dco_out)": level_wave(pulse_changes(dco, PERIOD / 2)),
        "v(dco_out_b)": level_wave(pulse_changes(clock_b, PERIOD / 2)),
        "v(fb)": level_wave(pulse_changes(ref + 12e-12 + fb_error_steps * 30e-12, 2e-9)),
        "v(xretime.divdel)": level_wave(pulse_changes(clock_b[16 * np.arange(cycles) + 8] - SETUP - margin * PERIOD,
                                                      3e-9)),
        "v(locked)": level_wave([(ref[edge] + 0.3e-9, level) for edge, level in lock_changes]),
        "v(helper_en)": level_wave([(ref[11] + 0.3e-9, 1), (ref[23] + 0.3e-9, 0)]),
    }
    # each code's first cycle reads the opposite of its second, which the logic keeps
    din_changes = []
    for index, bit in enumerate(din):
        din_changes += [(ref[11 + 2 * index] + 10e-9, 1 - bit), (ref[12 + 2 * index] + 10e-9, bit)]
    waves["v(din)"] = level_wave(din_changes)
    codes = [(ref[11 + 2 * index] + 0.3e-9, index) for index in range(len(din))] + [(ref[23] + 0.3e-9, code)]
    for bit in range(5):
        waves[f"v(code{bit})"] = level_wave([(when, value >> bit & 1) for when, value in codes])
    return sampled(waves), ref


RELOCK_BLOCKS = {"retime_timing": {"setup_s": SETUP, "h1_offset_s": 10e-12, "window_s": 400e-12},
                 "tdc_step": 30e-12, "tdc_offset": 12e-12}
RELOCKED = [(5, 1), (10, 0), (30, 1)]


def test_relock_record_reads_a_relock():
    waves, ref = relock_waves(RELOCKED)
    notes = []
    figures = loop_bench.relock_record(waves, RELOCK_BLOCKS, 1.8, notes.append, wait=3, cycles=4)
    # the write is taken at edge 5 + 3 + 1 and the flag rises 0.3 ns after edge 30
    assert figures == {"relocked": 1, "relock_us": "0.420", "relock_code": "3", "relock_margin_ui": "0.400"}
    assert any("code:din 0:1 1:1 2:0 3:0 4:1 5:0, calibration rule code 3" in text for text in notes)


@pytest.mark.parametrize("changes", [
    [(5, 1), (10, 0)],
    [(5, 1), (7, 0)],
    [(5, 1)],
    [(5, 1), (10, 0), (30, 1), (33, 0)],
], ids=["open loop after the write", "lock never held", "write never acted", "lock lost again"])
def test_relock_record_fails_without_a_held_relock(changes):
    waves, _ = relock_waves(changes)
    figures = loop_bench.relock_record(waves, RELOCK_BLOCKS, 1.8, lambda text: None, wait=3, cycles=4)
    assert figures["relocked"] == 0


def test_relock_record_fails_a_flag_without_phase_lock():
    waves, _ = relock_waves(RELOCKED, fb_error_steps=3.0)
    assert loop_bench.relock_record(waves, RELOCK_BLOCKS, 1.8, lambda text: None, wait=3, cycles=4)["relocked"] == 0


def test_relock_record_without_din_fails():
    waves, _ = relock_waves(RELOCKED)
    del waves["v(din)"]
    with pytest.raises(KeyError):
        loop_bench.relock_record(waves, RELOCK_BLOCKS, 1.8, lambda text: None, wait=3, cycles=4)


def test_sweep_readings_leave_an_unclear_din_out_of_the_rule():
    waves, ref = relock_waves(RELOCKED)
    middle = np.abs(waves["time"] - ref[15]) < 1e-9
    waves["v(din)"][middle] = 0.95
    (_, _, readings), = loop_bench.helper_sweeps(waves, ref, 1.8)
    assert readings == [(0, 1), (1, None), (2, 0), (3, 0), (4, 1), (5, 0)]
    assert loop_bench.rule_code(readings) is None


def test_rule_code_takes_a_sweep_that_stopped_at_its_second_crossing():
    assert loop_bench.rule_code(list(enumerate([1, 1, 0, 0, 1, 0]))) == 3
    assert loop_bench.rule_code(list(enumerate([0, 1, 1, 0] + [0] * 13 + [1]))) == 13
    assert loop_bench.rule_code([(1, 1), (2, 0)]) is None


@pytest.mark.parametrize("margin", [0.4, 0.1])
def test_divdel_margin_is_taken_from_the_sampling_point(margin):
    waves, ref = relock_waves(RELOCKED, margin=margin)
    margins = loop_bench.divdel_margins(waves, ref[30], SETUP, 1.8)
    assert len(margins) == 12 and margins == pytest.approx([margin] * 12, abs=1e-3)
    # the setup time of the wrong sign, twice over or left out each read another margin
    for setup in (-SETUP, 2 * SETUP, 0.0):
        assert min(loop_bench.divdel_margins(waves, ref[30], setup, 1.8)) != pytest.approx(margin, abs=0.02)


def test_divdel_margin_picks_the_least_edge_in_either_order():
    for first, second in ((0.45, 0.3), (0.3, 0.45)):
        times, volts = level_wave(pulse_changes([20e-9 - SETUP - first * PERIOD, 45e-9 - SETUP - second * PERIOD],
                                                2e-9))
        clock_times, clock_volts = level_wave(pulse_changes(1.25e-9 * np.arange(48), PERIOD / 2))
        waves = sampled({"v(xretime.divdel)": (times, volts), "v(dco_out_b)": (clock_times, clock_volts)})
        assert min(loop_bench.divdel_margins(waves, 0.0, SETUP, 1.8)) == pytest.approx(0.3, abs=1e-3)
