import os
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


def pulse_wave(time, rising, width=0.5e-9, vdd=1.8, edge=10e-12):
    wave = np.zeros_like(time)
    for start in rising:
        up = np.clip((time - start) / edge + 0.5, 0, 1)
        down = np.clip((time - start - width) / edge + 0.5, 0, 1)
        wave += vdd * (up - down)
    return wave


def open_loop_waves(first_divided=45.124e-9, clock_to_fb=150e-12, code=0, delays=None):
    """An open-loop run: clk_b at 0.625 ns + k 1.25 ns, one divided edge, fb from the clk_b edge
    that follows it through the DTC at code."""
    delays = delays if delays is not None else 1e-9 + 40e-12 * np.arange(32)
    time = np.linspace(0, 60e-9, 120001)
    sampling = 0.625e-9 + 1.25e-9 * np.arange(47)
    launch = sampling[np.searchsorted(sampling, first_divided + delays[code])]
    return {"time": time, "v(vss_chip)": np.zeros_like(time), "v(dco_out_b)": pulse_wave(time, sampling),
            "v(div_out)": pulse_wave(time, [5e-9, first_divided], width=3e-9),
            "v(fb)": pulse_wave(time, [launch + clock_to_fb], width=10e-9)}, {"dtc_delays": delays}


def test_first_fb_follows_the_clk_b_edge_after_the_delayed_edge():
    waves, blocks = open_loop_waves()
    assert loop_bench.first_fb_at_code(waves, blocks, 0, 1.8) == pytest.approx(47.025e-9, abs=1e-12)
    assert loop_bench.first_fb_at_code(waves, blocks, 10, 1.8) == pytest.approx(47.025e-9, abs=1e-12)
    assert loop_bench.first_fb_at_code(waves, blocks, 28, 1.8) == pytest.approx(48.275e-9, abs=1e-12)
    waves, blocks = open_loop_waves(code=28)
    assert loop_bench.first_fb_at_code(waves, blocks, 0, 1.8) == pytest.approx(47.025e-9, abs=1e-12)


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
    behavioural = loop_bench.behavioural_models([(0, 700e6), (8191, 900e6)]) if top != "ctrl" else None
    if behavioural:
        options.update(divider_delay=124e-12, divider_path=100e-12)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    deck = loop_bench.loop_deck(tmp_path, header, "cells.spice", ("logic.vvp", top), 21e-9, 100e-9, [],
                                loop_bench.PROBES, behavioural, **options)
    return deck.read_text().splitlines()


@pytest.mark.parametrize("top", ["ctrl", "settle", "whole"])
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
    phase = np.array([4.0] + [0.0] * 10)
    held = plant.dco_frequency(params, 8, 256)
    runs = {}
    for offset_lsb in (0.0, 2.0, -2.0):
        result = {"details": {"phase_error_steps": phase}, "frequency": held + offset_lsb * blocks["gain_hz"],
                  "word": 256, "kp": 0, "ki": 0}
        runs[offset_lsb] = loop_bench.model_trajectory(params, result, (8, 256, 10), 30e-12, 12e-12)
    step_per_lsb = 16 * blocks["gain_hz"] / 800e6**2 / blocks["tdc_step"]
    assert runs[0.0][0] == pytest.approx(4.0, abs=0.05) and np.ptp(runs[0.0]) < 0.05
    assert runs[2.0][-1] - runs[2.0][0] == pytest.approx(-10 * 2 * step_per_lsb, rel=0.05)
    assert runs[-2.0][-1] - runs[-2.0][0] == pytest.approx(10 * 2 * step_per_lsb, rel=0.05)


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
        result = {"details": {"phase_error_steps": np.full(6, 4.3)}, "frequency": 800e6, "word": 256,
                  "kp": 400, "ki": 20}
        trajectories.append(loop_bench.model_trajectory(params, result, (8, 256, 10), 30e-12, 12e-12))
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
    for thread in later:
        thread.start()
        time.sleep(0.05)
    gate.set()
    for thread in first + later:
        thread.join(5)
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
    ten = {"passed": True, "codes": (8, 256, 10), "cpu": 2.0, "clock_to_fb": 80e-12, "frequency": 800e6,
           "word": 256, "kp": 0, "ki": 0, "details": {"phase_error_steps": np.array([4.0] + [0.0] * 10)}}
    fakes = {
        "measure_dco": run(dict(dco, measured_bands=list(range(16)))),
        "start_snapshot": run((Path("start.ic"), 1.0)),
        "measure_tdc_block": run({key: blocks[key] for key in ("tdc_step", "tdc_offset", "tdc_thresholds")}),
        "measure_dtc_delays": run(np.array(blocks["dtc_delays"])),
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
    assert any(text.startswith("settled codes: band 8, fine word 255, dtc code 10; ten-cycle run codes: band 8, "
                               "fine word 256, dtc code 10") for text in notes)
    assert 1 < busy["most"] <= loop_bench.SIMULATION_SLOTS and not slots.cancelled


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
