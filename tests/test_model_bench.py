import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

import model_bench  # noqa: E402
import simulate  # noqa: E402
import tdc_bench  # noqa: E402


def ideal_codes(delays_ps, thresholds_ps):
    return np.searchsorted(np.asarray(thresholds_ps), np.asarray(delays_ps), side="right")


def uneven_thresholds():
    widths = [21.0 if k % 2 else 56.0 for k in range(15)]
    return np.concatenate(([0.0], np.cumsum(widths))) - 300.0


@pytest.mark.parametrize("thresholds", [np.arange(16) * 30.0 - 225.0, uneven_thresholds()])
def test_thresholds_come_back_within_the_sweep_spacing(thresholds):
    delays = tdc_bench.sweep_delays(model_bench.TDC_HALF_SPAN_PS, model_bench.TDC_POINTS)
    found = np.array(model_bench.thresholds_from_sweep(delays, ideal_codes(delays, thresholds))) * 1e12
    spacing = 2 * model_bench.TDC_HALF_SPAN_PS / model_bench.TDC_POINTS
    assert np.max(np.abs(found - thresholds)) < spacing


def test_thresholds_ignore_the_order_and_a_stray_reading():
    thresholds = np.arange(16) * 30.0 - 225.0
    delays = tdc_bench.sweep_delays(model_bench.TDC_HALF_SPAN_PS, model_bench.TDC_POINTS)
    codes = ideal_codes(delays, thresholds)
    order = np.argsort(delays)
    assert model_bench.thresholds_from_sweep(delays[order], codes[order]) == model_bench.thresholds_from_sweep(delays, codes)
    stray = codes.copy()
    stray[np.argmin(np.abs(delays - 10.0))] += 1
    found = np.array(model_bench.thresholds_from_sweep(delays, stray)) * 1e12
    spacing = 2 * model_bench.TDC_HALF_SPAN_PS / model_bench.TDC_POINTS
    assert np.max(np.abs(found - thresholds)) < 2 * spacing


@pytest.mark.parametrize("change", ["reversed", "short", "narrow", "garbled"])
def test_bad_sweeps_fail(change):
    thresholds = np.arange(16) * 30.0 - 225.0
    delays = tdc_bench.sweep_delays(model_bench.TDC_HALF_SPAN_PS, model_bench.TDC_POINTS)
    codes = ideal_codes(delays, thresholds)
    if change == "reversed":
        codes = 16 - codes
    elif change == "short":
        delays, codes = delays[:20], codes[:20]
    elif change == "narrow":
        codes = ideal_codes(delays, thresholds * 3)
    else:
        codes = codes.copy()
        codes[3] = 17
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.thresholds_from_sweep(delays, codes)


def test_divider_delay_is_taken_per_modulus():
    clock = np.arange(400) * 1e-9
    rising = []
    segments = []
    for index, (modulus, delay) in enumerate([(8, 150e-12), (9, 170e-12)]):
        start = index * 200
        rising += [clock[start + k * modulus] + delay for k in range(1, 5)]
        segments.append((modulus, clock[start] - 0.5e-9, clock[start + 199]))
    delays = model_bench.delays_by_modulus(segments, clock, np.array(rising))
    assert delays[8] == pytest.approx(150e-12)
    assert delays[9] == pytest.approx(170e-12)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.delays_by_modulus([(10, 500e-9, 600e-9)], clock, np.array(rising))


def test_next_sweep_centres_on_the_zero_error_delay():
    thresholds = np.arange(16) * 86.0 - 7.5 * 86.0 + 344.0
    delays = tdc_bench.sweep_delays(400.0, 96)
    centre, half_span = model_bench.next_sweep(delays, ideal_codes(delays, thresholds), 400.0)
    assert centre == pytest.approx(344.0, abs=30)
    assert half_span == pytest.approx(860.0, rel=0.1)
    assert model_bench.next_sweep(delays, np.full(96, 16), 400.0) == (0.0, 800.0)


def test_a_code_no_delay_read_is_placed_inside_its_gap():
    thresholds = np.arange(16) * 30.0 - 225.0
    thresholds[8] = thresholds[7] + 2.0
    delays = tdc_bench.sweep_delays(model_bench.TDC_HALF_SPAN_PS, model_bench.TDC_POINTS)
    codes = ideal_codes(delays, thresholds)
    assert not np.any(codes == 8)
    found = np.array(model_bench.thresholds_from_sweep(delays, codes)) * 1e12
    assert np.all(np.diff(found) > 0)
    spacing = 2 * model_bench.TDC_HALF_SPAN_PS / model_bench.TDC_POINTS
    assert np.max(np.abs(found - thresholds)) < 1.5 * spacing


def test_two_lanes_make_one_set_of_block_params(monkeypatch):
    case = json.loads((ROOT / "tests" / "cases" / "model_block_params.json").read_text())
    dco_keys = ("band_low_hz", "band_high_hz", "supply_hz_per_v", "noise", "dtc_delay_s")
    fixed = ("corner", "vdd", "temp")
    monkeypatch.setattr(model_bench, "dco_and_noise", lambda *arguments: {key: case[key] for key in dco_keys})
    monkeypatch.setattr(model_bench, "other_blocks", lambda *arguments: {
        key: value for key, value in case.items() if key not in dco_keys + fixed + ("fine_points",)})
    params = model_bench.measure_blocks("header", "netlist", ROOT, case["corner"], case["vdd"], case["temp"])
    assert params.tdc_thresholds_s == case["tdc_thresholds_s"]
    assert params.band_high_hz == case["band_high_hz"]

    def broken(*arguments):
        raise model_bench.ModelBenchError("the TDC sweep does not reach codes 0 and 16")
    monkeypatch.setattr(model_bench, "other_blocks", broken)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.measure_blocks("header", "netlist", ROOT, case["corner"], case["vdd"], case["temp"])


def fake_tdc(thresholds_ps, reads):
    def read_points(header, netlist, workdir, delays):
        reads.append(np.array(delays))
        return ideal_codes(delays, thresholds_ps)
    return read_points


def test_a_sweep_that_saturates_is_read_once_in_its_own_order(monkeypatch, tmp_path):
    monkeypatch.setattr(simulate, "copy_kit_cells", lambda names, folder: None)
    reads = []
    monkeypatch.setattr(model_bench, "read_points", fake_tdc(np.arange(16) * 30.0 - 225.0, reads))
    model_bench.tdc_thresholds("header", "netlist", tmp_path)
    assert len(reads) == 1
    assert list(reads[0]) == list(tdc_bench.sweep_delays(model_bench.TDC_HALF_SPAN_PS, model_bench.TDC_POINTS))


def test_the_wider_sweep_reads_only_new_delays(monkeypatch, tmp_path):
    monkeypatch.setattr(simulate, "copy_kit_cells", lambda names, folder: None)
    thresholds = (np.arange(16) - 7.5) * 59.0 + 100.0
    reads = []
    monkeypatch.setattr(model_bench, "read_points", fake_tdc(thresholds, reads))
    found = np.array(model_bench.tdc_thresholds("header", "netlist", tmp_path)) * 1e12
    assert len(reads) == 2
    first, wider = reads
    assert np.all((wider < first.min()) | (wider > first.max())) and len(wider) < len(first)
    spacing = 2 * 590.0 / model_bench.TDC_POINTS
    assert np.max(np.abs(found - thresholds)) < spacing
    monkeypatch.setattr(model_bench, "read_points", fake_tdc(thresholds + 5000.0, []))
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.tdc_thresholds("header", "netlist", tmp_path)


def sweep_results(params, flagged=False):
    from model import linear

    def gain(shift, n, kp, cold=False):
        loop = linear.locked_loop(params, n, 11 if n == 16 else 5, 256, kp, 70)
        return dict(shift=shift, start=16, n=n, count_error=0, cold=cold, band=11, ftw=256, dtc_code=16,
                    kp=kp, ki=70, loop=loop)

    gains = [gain(0.002, 16, 150), gain(0.0, 16, 130, cold=True), gain(0.0, 16, 140), gain(0.0, 8, 90)]
    relocks = [dict(start=16, target=8, cycles=190, margin_ui=0.41),
               dict(start=8, target=16, cycles=205, margin_ui=0.38)]
    stuck = [dict(start=16, target=8, level=level, cycles=cycles, margin_ui=margin, lock_flag_outside=[])
             for level, cycles, margin in ((0, 240, 0.2), (1, 300, 0.3), (0, None, 0.1))]
    if flagged:
        stuck[1]["lock_flag_outside"] = [(44, "acquire")]
    return relocks, stuck, gains, 0.012


def test_figures_take_the_worst_of_every_sweep(monkeypatch, tmp_path):
    params = model_bench.BlockParams.load(ROOT / "tests" / "cases" / "model_block_params.json")
    results = sweep_results(params)
    monkeypatch.setattr(model_bench, "run_sweeps", lambda params: results)
    monkeypatch.setattr(model_bench.jitter, "jitter_by_source", lambda params, loop: dict(dco=3e-12, total=5e-12))
    figures = model_bench.model_figures(params, tmp_path, "tt")
    gains = [case["loop"].kp * case["loop"].plant_gain for case in results[2]]
    assert float(figures["loop_gain_min"]) == pytest.approx(min(gains), abs=1e-4)
    assert float(figures["loop_gain_max"]) == pytest.approx(max(gains), abs=1e-4)
    assert (figures["kp_n16_min"], figures["kp_n16_max"]) == ("130", "150")
    assert figures["relock_us"] == "4.100"
    assert figures["relock_stuck_us"] == "20.000"
    assert figures["relock_stuck_within_5us"] == "1"
    assert figures["relock_stuck_margin_min_ui"] == "0.100"
    assert model_bench.nominal_loop(results[2]) is results[2][2]["loop"]
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.nominal_loop(results[2][:2] + results[2][3:])


def test_a_lock_flag_outside_tracking_fails_the_bench(monkeypatch, tmp_path, capsys):
    params = model_bench.BlockParams.load(ROOT / "tests" / "cases" / "model_block_params.json")
    monkeypatch.setattr(model_bench, "run_sweeps", lambda params: sweep_results(params, flagged=True))
    monkeypatch.setattr(model_bench.jitter, "jitter_by_source", lambda params, loop: dict(dco=3e-12, total=5e-12))
    with pytest.raises(RuntimeError, match="acquire"):
        model_bench.model_figures(params, tmp_path, "tt")
    assert "relock_stuck_within_5us = 1" in capsys.readouterr().err
