import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_bench as bench  # noqa: E402


def clock(frequency, cycles=10, points=100, vdd=1.8, duty=0.5, delay=0.0):
    """Trapezoid clock starting low, with 5% edges."""
    time = np.arange(int(cycles * points) + 1) / (points * frequency)
    phase = ((time - delay) * frequency) % 1.0
    edge = 0.05
    high = duty - edge
    volt = np.where(phase < edge, phase / edge,
                    np.where(phase < edge + high, 1.0,
                             np.where(phase < 2 * edge + high, 1 - (phase - edge - high) / edge, 0.0)))
    volt = np.where(time < delay, 0.0, volt)
    return time, vdd * volt


def cycles_of(periods, points=100, vdd=1.8):
    """Clock whose successive cycles last the given periods, crossing mid-supply 2.5% into each."""
    starts = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.concatenate([np.linspace(start, end, points, endpoint=False)
                           for start, end in zip(starts[:-1], starts[1:])] + [starts[-1:]])
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(periods) - 1)
    phase = (time - starts[index]) / np.asarray(periods)[index]
    volt = np.interp(phase, [0.0, 0.05, 0.45, 0.55, 1.0], [0.0, 1.0, 1.0, 0.0, 0.0])
    return time, vdd * volt


# edges and frequency

def test_rising_crossings_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volt = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert bench.rising_crossings(time, volt, 0.5) == pytest.approx([0.5, 2.25])


def test_rising_edges_ignore_falling_ones():
    time, volt = clock(1e9, cycles=4, duty=0.25)
    edges = bench.measured_edges(time, volt, 1.8, settle=0, cycles=2)
    # rising mid-points sit 2.5% of a period into each cycle, falling ones at 27.5%
    assert edges[:3] * 1e9 == pytest.approx([0.025, 1.025, 2.025], abs=1e-6)


def test_frequency_known_answer():
    for frequency in (400e6, 800e6, 1.2e9):
        time, volt = clock(frequency)
        assert bench.frequency_from_waveform(time, volt, 1.8) == pytest.approx(frequency, rel=1e-6)


def test_frequency_skips_edges_before_start():
    # a supply-ramp edge at 0.1 ns must not count
    time, volt = clock(500e6, cycles=12, delay=2e-9)
    volt = volt.copy()
    volt[(time > 0.1e-9) & (time < 1.0e-9)] = 1.8
    assert bench.frequency_from_waveform(time, volt, 1.8, after=1.5e-9) == pytest.approx(500e6, rel=1e-6)


def test_frequency_is_read_after_the_start():
    # three slow start-up cycles, then 1.25 ns
    periods = [1.40e-9, 1.30e-9, 1.26e-9] + [1.25e-9] * 10
    time, volt = cycles_of(periods)
    assert bench.frequency_from_waveform(time, volt, 1.8) == pytest.approx(800e6, rel=1e-6)
    edges = bench.measured_edges(time, volt, 1.8)
    assert len(edges) == bench.MEASURED_CYCLES + 1
    assert edges[0] == pytest.approx(sum(periods[:bench.SETTLE_CYCLES]) + 0.025 * 1.25e-9, rel=1e-6)


@pytest.mark.parametrize("drift", [1.01, 1 / 1.01])
def test_frequency_refuses_a_ring_still_settling(drift):
    periods = 1.25e-9 * drift ** np.arange(14)
    time, volt = cycles_of(periods)
    with pytest.raises(bench.MeasureError, match="not settled"):
        bench.frequency_from_waveform(time, volt, 1.8)
    # the same drift well inside the tolerance passes
    periods = 1.25e-9 * (1 + (drift - 1) / 10) ** np.arange(14)
    time, volt = cycles_of(periods)
    first, last = bench.SETTLE_CYCLES, bench.SETTLE_CYCLES + bench.MEASURED_CYCLES
    span = sum(periods[first:last]) + 0.025 * (periods[last] - periods[first])
    expected = bench.MEASURED_CYCLES / span
    assert bench.frequency_from_waveform(time, volt, 1.8) == pytest.approx(expected, rel=1e-6)


def test_frequency_fails_without_enough_edges():
    time, volt = clock(800e6, cycles=bench.SETTLE_CYCLES + bench.MEASURED_CYCLES)
    with pytest.raises(bench.MeasureError):
        bench.frequency_from_waveform(time, volt, 1.8)
    with pytest.raises(bench.MeasureError):
        bench.frequency_from_waveform(time, np.zeros_like(time), 1.8)


def test_frequency_fails_on_coarse_or_small_waveforms():
    time, volt = clock(800e6, points=30)
    with pytest.raises(bench.MeasureError, match="time points"):
        bench.frequency_from_waveform(time, volt, 1.8)
    time, volt = clock(800e6)
    with pytest.raises(bench.MeasureError, match="swing"):
        bench.frequency_from_waveform(time, 0.5 * volt + 0.5, 1.8)


@pytest.mark.parametrize("mangle", ["empty", "length", "nan", "order"])
def test_frequency_rejects_garbled_waveforms(mangle):
    time, volt = clock(800e6)
    if mangle == "empty":
        time, volt = time[:0], volt[:0]
    elif mangle == "length":
        volt = volt[:-3]
    elif mangle == "nan":
        volt = volt.copy()
        volt[40] = np.nan
    else:
        time = time[::-1]
    with pytest.raises(bench.MeasureError):
        bench.frequency_from_waveform(time, volt, 1.8)


def test_read_waveform_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-12 0.1 1e-12\nnot a number\n")
    with pytest.raises(bench.MeasureError):
        bench.read_waveform(garbled)
    good = tmp_path / "good.txt"
    good.write_text("0 0 0 -1e-3\n1e-12 0.5 1e-12 -2e-3\n")
    time, volt, current = bench.read_waveform(good)
    assert volt.tolist() == [0, 0.5] and current.tolist() == [-1e-3, -2e-3]


# band overlap

def test_overlap_known_answer():
    fmin = [100.0, 110.0, 125.0]
    fmax = [115.0, 130.0, 140.0]
    # (115 - 110) / min(15, 20) and (130 - 125) / min(20, 15)
    assert bench.band_overlaps_pct(fmin, fmax) == pytest.approx([100 * 5 / 15, 100 * 5 / 15])
    assert bench.overlap_min_pct(fmin, fmax) == pytest.approx(100 * 5 / 15)


def test_overlap_uses_the_smaller_fine_range_in_both_orders():
    # smaller range in the lower band
    assert bench.overlap_min_pct([100.0, 105.0], [110.0, 125.0]) == pytest.approx(50.0)
    # smaller range in the upper band
    assert bench.overlap_min_pct([100.0, 115.0], [120.0, 125.0]) == pytest.approx(50.0)


def test_overlap_minimum_in_both_orders():
    # worst pair first
    fmin = [100.0, 108.0, 115.0, 122.0]
    fmax = [110.0, 120.0, 127.0, 134.0]
    assert bench.overlap_min_pct(fmin, fmax) == pytest.approx(20.0)
    # worst pair last
    fmin = [100.0, 105.0, 112.0, 121.6]
    fmax = [110.0, 117.0, 124.0, 133.6]
    assert bench.overlap_min_pct(fmin, fmax) == pytest.approx(20.0)


def test_gap_between_bands_is_negative():
    assert bench.overlap_min_pct([100.0, 120.0], [110.0, 130.0]) == pytest.approx(-100.0)


@pytest.mark.parametrize("fmin, fmax", [
    ([100.0, 110.0], [100.0, 120.0]),       # no fine range
    ([100.0, 110.0], [95.0, 120.0]),        # fine word lowers the frequency
    ([100.0, 110.0], [105.0]),              # missing end
    ([100.0], [105.0]),                     # one band
    ([100.0, float("nan")], [105.0, 120.0]),
])
def test_overlap_rejects_bad_bands(fmin, fmax):
    with pytest.raises(bench.MeasureError):
        bench.overlap_min_pct(fmin, fmax)


def test_signoff_figures_take_the_right_codes():
    frequencies = []
    for band in range(bench.BANDS):
        frequencies += [300.0 + 40 * band, 350.0 + 40 * band]
    figures = bench.signoff_figures(frequencies)
    assert figures["fmin_mhz"] == 300.0
    assert figures["fmax_mhz"] == 350.0 + 40 * 15
    assert figures["overlap_min_pct"] == pytest.approx(20.0)
    assert bench.band_end_codes()[:3] == [(0, 0), (0, 511), (1, 0)]


# deck

def test_code_bits():
    bits = bench.code_bits(5, 300)
    assert [bits[f"band{i}"] for i in range(4)] == [1, 0, 1, 0]
    assert sum(bits[f"ftw{i}"] << i for i in range(9)) == 300
    for code in ((16, 0), (0, 512), (-1, 0)):
        with pytest.raises(bench.MeasureError):
            bench.code_bits(*code)


def make_files(tmp_path, cells):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include parameters_fet_tt.spice\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    return header, netlist


def test_deck_needs_every_load_cell(tmp_path):
    cells = list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS)
    header, netlist = make_files(tmp_path, [cell for cell in cells if cell != "retime_cell"])
    with pytest.raises(bench.MeasureError, match="retime_cell"):
        bench.write_deck(header, netlist, tmp_path / "run", [(0, 0)])


def test_deck_sets_bits_and_window(tmp_path):
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS))
    deck, vdd = bench.write_deck(header, netlist, tmp_path / "run", [(3, 0), (15, 511)])
    text = deck.read_text()
    assert vdd == 1.8
    assert "set num_threads=1" in text and "method=trap" in text
    assert text.count("\ntran ") == 2
    assert "alter vband1 dc=1.8" in text and "alter vftw8 dc=1.8" in text
    tmax, tstop = bench.estimated_windows(header.read_text(), [(15, 511)])[0]
    assert tmax * bench.POINTS_PER_CYCLE * 1.07e9 < 1


def test_header_without_vdd_fails(tmp_path):
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS))
    header.write_text(".temp 27\n")
    with pytest.raises(bench.MeasureError):
        bench.write_deck(header, netlist, tmp_path / "run", [(0, 0)])


def test_deck_loads_and_static_code(tmp_path):
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS))
    deck, _ = bench.write_deck(header, netlist, tmp_path / "run", [(1, 2)])
    lines = deck.read_text().splitlines()
    retime = lines.index("xretime 0 0 0 out_b 0 fb din vdd 0 retime_cell")
    assert lines[retime + 1].startswith("cw_fb fb 0 10f") and lines[retime + 2].startswith("cw_din din 0 15f")
    assert f"rband0 band0_source band0 {bench.SOURCE_OHMS}" in lines
    assert any(line.startswith("xdivider out ") for line in lines)
    assert any(line.startswith("xcounter out ") for line in lines)
    # without the divider and counter, their cells are not needed either
    header, netlist = make_files(tmp_path, ["dco", "outbuf", "retime_cell"] + list(bench.KIT_CELLS))
    deck, _ = bench.write_deck(header, netlist, tmp_path / "ring", [(1, 2)], counters=False)
    text = deck.read_text()
    assert "xdivider" not in text and "xcounter" not in text and "cw_fb fb 0 10f" in text
    with pytest.raises(bench.MeasureError, match="divider"):
        bench.write_deck(header, netlist, tmp_path / "full", [(1, 2)])


def test_window_holds_the_settling_and_measured_cycles():
    header = "* tt\n.include parameters_fet_tt.spice\n.temp 27\n.param vdd=1.8\n"
    codes = [(0, 0), (15, bench.FTW_MAX)]
    for (band, ftw), (tmax, tstop) in zip(codes, bench.estimated_windows(header, codes)):
        period = 1e-6 / bench.estimated_mhz(band, ftw)
        # a ring 10% slower than estimated still gives every cycle needed
        slow = 1.1 * period
        needed = bench.ENABLE_DELAY + bench.START_DELAY + (bench.SETTLE_CYCLES + bench.MEASURED_CYCLES + 1) * slow
        assert needed < tstop < needed + 4 * period
        # and one 15% faster still gets 50 time points a cycle
        assert period / 1.15 / tmax >= bench.POINTS_PER_CYCLE


def test_fitted_windows_follow_the_calibration_codes():
    # periods exactly linear in band and word come back exactly
    def period(band, ftw):
        return 1.1e-9 + (15 - band) * 0.2e-9 + (1 - ftw / bench.FTW_MAX) * 0.3e-9

    measured = {code: period(*code) for code in bench.CALIBRATION_CODES}
    codes = [(7, 0), (7, bench.FTW_MAX), (12, 100)]
    for code, (tmax, tstop) in zip(codes, bench.fitted_windows(measured, codes)):
        assert tmax == pytest.approx(period(*code) / (bench.POINTS_PER_CYCLE * bench.FITTED_STEP_MARGIN))
        cycles = bench.SETTLE_CYCLES + bench.MEASURED_CYCLES + 1
        assert tstop > bench.ENABLE_DELAY + cycles * period(*code) * bench.FITTED_LENGTH_MARGIN
    with pytest.raises(bench.MeasureError):
        bench.fitted_windows(dict(list(measured.items())[:2]), codes)
    with pytest.raises(bench.MeasureError):
        bench.fitted_windows({code: -value for code, value in measured.items()}, codes)


def test_measure_runs_the_calibration_codes_first(monkeypatch, tmp_path):
    calls = []

    def fake_run(header, netlist, workdir, codes, counters=True, windows=None):
        calls.append((Path(workdir).name, list(codes), windows))
        return [(1e3 / (1.1 + (15 - band) * 0.2 + (1 - ftw / bench.FTW_MAX) * 0.3), 1.0) for band, ftw in codes]

    monkeypatch.setattr(bench, "run_codes", fake_run)
    codes = bench.band_end_codes()
    frequencies = bench.measure_frequencies("h", "n", tmp_path / "run", codes, counters=False)
    assert [name for name, _, _ in calls] == ["calibration", "run"]
    assert calls[0][1] == list(bench.CALIBRATION_CODES) and calls[0][2] is None
    assert len(calls[1][1]) == len(codes) - 4 and len(calls[1][2]) == len(codes) - 4
    # results come back in the order asked for
    assert frequencies[0] == pytest.approx(1e3 / (1.1 + 3.0 + 0.3)) and frequencies[-1] == pytest.approx(1e3 / 1.1)
    # a short list runs once, on the rough estimate
    calls.clear()
    bench.measure_frequencies("h", "n", tmp_path / "run", [(0, 0), (15, bench.FTW_MAX)])
    assert len(calls) == 1 and calls[0][2] is None
