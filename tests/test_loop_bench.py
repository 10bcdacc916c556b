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
        "tdc_step": 30e-12, "tdc_offset": 12e-12,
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


def test_block_params_keep_the_tdc_step_and_offset():
    from model import plant
    divider = {n: 140e-12 for n in range(7, 18)}
    params = loop_bench.block_params(blocks_for_test(), divider, 80e-12, "tt", 1.8, 27)
    step, offset = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    assert step == pytest.approx(30e-12) and offset == pytest.approx(12e-12)
    assert plant.tdc_count(params.tdc_thresholds_s, 12e-12) == 8
    assert plant.tdc_count(params.tdc_thresholds_s, 12e-12 + 4 * 30e-12) == 12
    assert plant.dco_frequency(params, 8, 256) == pytest.approx(800e6)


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
