import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402
from model import plant  # noqa: E402
from model.params import BlockParams  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_block_params.json"


@pytest.fixture
def params():
    return BlockParams.load(CASE)


def held(params, n=16, dtc_code=10, **changes):
    band = plant.nearest_band(params, n * plant.F_REF)
    outputs = dict(plant.IDLE_OUTPUTS, band=band, ftw=256, dtc_code=dtc_code, div_n=n, helper_en=1)
    outputs.update(changes)
    return outputs


def make(params, outputs, start_phase_s=0.0):
    return plant.Plant(params, n=outputs["div_n"], band=outputs["band"], ftw=outputs["ftw"],
                       dtc_code=outputs["dtc_code"], start_phase_s=start_phase_s)


def phases(dut, outputs, cycles):
    result = []
    for _ in range(cycles):
        dut.cycle(outputs)
        result.append(dut.phase_error_s)
    return result


@pytest.mark.parametrize("n, ftw", [(16, 100), (16, 400), (8, 300)])
def test_phase_walks_by_the_period_error(params, n, ftw):
    outputs = held(params, n=n, ftw=ftw)
    frequency = plant.dco_frequency(params, outputs["band"], ftw)
    walk = phases(make(params, outputs), outputs, 4)
    expected = n / frequency - plant.T_REF
    assert walk[2] - walk[1] == pytest.approx(expected, rel=1e-6)
    assert walk[0] == pytest.approx(0.0, abs=1e-15)


def test_period_is_linear_in_the_word_between_points(params):
    band = 11
    low, high = params.band_low_hz[band], params.band_high_hz[band]
    middle = plant.dco_frequency(params, band, 256)
    assert 1 / middle == pytest.approx((1 / low) * (255 / 511) + (1 / high) * (256 / 511))
    assert middle < (low + high) / 2
    params.fine_points = {band: [(256, middle + 2e6)]}
    assert plant.dco_frequency(params, band, 256) == pytest.approx(middle + 2e6)
    assert 1 / plant.dco_frequency(params, band, 128) == pytest.approx((1 / low + 1 / (middle + 2e6)) / 2)
    assert plant.dco_frequency(params, band, 256, drift=0.01) == pytest.approx((middle + 2e6) * 1.01)


def test_band_ends_interpolate_as_numpy_does(params):
    band = 11
    first, last = 1 / params.band_low_hz[band], 1 / params.band_high_hz[band]
    for ftw in (0, 1, 100, 256, 510, 511):
        assert plant.interpolate(ftw, first, last) == np.interp(ftw, (0, 511), (first, last))
        assert plant.interpolate(ftw, last, first) == np.interp(ftw, (0, 511), (last, first))
    assert plant.dco_frequency(params, band, 0) == params.band_low_hz[band]


@pytest.mark.parametrize("phase_ps, count", [(0.0, 8), (16.0, 9), (-16.0, 7), (44.0, 9), (46.0, 10),
                                             (-500.0, 0), (500.0, 16)])
def test_tdc_reads_the_first_fb_edge(params, phase_ps, count):
    outputs = held(params)
    dut = make(params, outputs, start_phase_s=phase_ps * 1e-12)
    therm = dut.cycle(outputs)["therm"]
    assert therm == (1 << count) - 1
    assert dut.phase_error_s == pytest.approx(phase_ps * 1e-12, abs=1e-15)


def test_step_and_offset_of_the_thresholds(params):
    step, offset = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    assert step == pytest.approx(30e-12)
    assert offset == pytest.approx(0.0, abs=1e-15)
    shifted = [threshold + 12e-12 for threshold in params.tdc_thresholds_s]
    assert plant.tdc_step_and_offset(shifted)[1] == pytest.approx(12e-12)


@pytest.mark.parametrize("direction, sign", [(1, 1), (0, -1)])
def test_slip_toggle_moves_fb_one_dco_period_once(params, direction, sign):
    outputs = held(params, ftw=plant.fine_word(params, 11, 800e6))
    dut = make(params, outputs)
    before = phases(dut, outputs, 2)
    after = phases(dut, dict(outputs, slip=1, slip_dir=direction), 6)
    period = 1 / plant.dco_frequency(params, outputs["band"], outputs["ftw"])
    jumps = [later - earlier for earlier, later in zip(before[-1:] + after, after)]
    big = [jump for jump in jumps if abs(jump) > period / 2]
    assert len(big) == 1
    assert big[0] == pytest.approx(sign * period, rel=0.01)
    assert jumps.index(big[0]) == 3


def test_divider_reset_holds_fb_and_releases_after_n_edges(params):
    outputs = held(params, ftw=plant.fine_word(params, 11, 800e6))
    dut = make(params, outputs)
    dut.cycle(outputs)
    for _ in range(3):
        dut.cycle(dict(outputs, div_rst=1))
    assert dut.next_launch is None
    released = dut.theta
    dut.cycle(outputs)
    assert dut.next_launch - 16 == pytest.approx(__import__("math").ceil(released) + 15)


def test_counter_counts_dco_cycles_in_its_window(params):
    outputs = held(params, ftw=200)
    frequency = plant.dco_frequency(params, outputs["band"], 200)
    dut = make(params, outputs)
    dut.cycle(dict(outputs, cnt_clr=1))
    for _ in range(64):
        dut.cycle(dict(outputs, cnt_win=1))
    count = dut.cycle(outputs)["cnt"]
    assert abs(count - 64 * plant.T_REF * frequency) <= 1
    assert dut.cycle(outputs)["cnt"] == count
    assert dut.cycle(dict(outputs, cnt_clr=1))["cnt"] == 0


def test_count_error_knob_offsets_the_reading(params):
    outputs = held(params, ftw=200)
    readings = []
    for error in (0, -1, 1):
        dut = make(params, outputs)
        dut.count_error = error
        for _ in range(32):
            dut.cycle(dict(outputs, cnt_win=1))
        readings.append(dut.cycle(outputs)["cnt"])
    assert readings[1] == readings[0] - 1
    assert readings[2] == readings[0] + 1


def test_din_sweep_finds_crossings_one_period_apart(params):
    outputs = held(params, n=8)
    period = 1 / plant.dco_frequency(params, outputs["band"], outputs["ftw"])
    readings, margins = [], []
    for code in range(32):
        dut = make(params, dict(outputs, dtc_code=code))
        dut.cycle(dict(outputs, dtc_code=code))
        readings.append(dut.cycle(dict(outputs, dtc_code=code))["din"])
        margins.append(dut.margin_ui)
    first, second = calibration.falling_crossings(readings)
    assert (second - first) * 150e-12 == pytest.approx(period, abs=150e-12)
    code, failed = calibration.calibrated_code(readings)
    assert not failed
    assert margins[code] > 0.3
    assert min(margins) < 0.1


def test_helpers_off_read_zero(params):
    outputs = held(params)
    readings = set()
    for code in range(32):
        dut = make(params, dict(outputs, dtc_code=code, helper_en=0))
        readings.add(dut.cycle(dict(outputs, dtc_code=code, helper_en=0))["din"])
    assert readings == {0}


def test_missing_or_bad_outputs_fail(params):
    outputs = held(params)
    dut = make(params, outputs)
    with pytest.raises(KeyError):
        dut.cycle({name: value for name, value in outputs.items() if name != "cnt_win"})
    with pytest.raises(ValueError):
        dut.cycle(dict(outputs, div_n=17))
    with pytest.raises(ValueError):
        dut.cycle(dict(outputs, ftw=512))
    with pytest.raises(ValueError):
        plant.Plant(params, n=7)


def test_garbled_params_fail(params):
    params.tdc_thresholds_s = params.tdc_thresholds_s[::-1]
    with pytest.raises(ValueError):
        plant.Plant(params)


@pytest.mark.parametrize("offset_ps", [300.0, -300.0])
def test_h1_offset_moves_the_din_crossing(params, offset_ps):
    outputs = held(params, n=8)

    def crossing(offset_s):
        params.h1_offset_s = offset_s
        readings = []
        for code in range(32):
            dut = make(params, dict(outputs, dtc_code=code))
            dut.cycle(dict(outputs, dtc_code=code))
            readings.append(dut.cycle(dict(outputs, dtc_code=code))["din"])
        return calibration.falling_crossings(readings)[0]

    shift = crossing(offset_ps * 1e-12) - crossing(0.0)
    # a later h1 setup point meets the sampling edge at a shorter dtc delay
    assert shift == pytest.approx(-offset_ps / 150.0, abs=1)


@pytest.mark.parametrize("shift", [0.002, -0.002])
def test_moved_bands_move_every_frequency(params, shift):
    params.fine_points = {12: [(100, 800e6)]}
    moved = plant.moved_bands(params, shift)
    for band, ftw in ((0, 0), (7, 300), (12, 100), (12, 400), (15, 511)):
        assert plant.dco_frequency(moved, band, ftw) == pytest.approx(
            (1 + shift) * plant.dco_frequency(params, band, ftw), rel=1e-12)
    assert params.band_low_hz[0] != moved.band_low_hz[0] and params.fine_points[12] == [(100, 800e6)]
    with pytest.raises(ValueError):
        plant.moved_bands(params, -1.0)
