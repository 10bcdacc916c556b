import os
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
    # a first cycle 16% short, as from the start, then 1.25 ns
    periods = [1.05e-9] + [1.25e-9] * 10
    time, volt = cycles_of(periods)
    assert bench.frequency_from_waveform(time, volt, 1.8) == pytest.approx(800e6, rel=1e-6)
    edges = bench.measured_edges(time, volt, 1.8)
    assert len(edges) == bench.MEASURED_CYCLES + 1
    assert edges[0] == pytest.approx(sum(periods[:bench.SETTLE_CYCLES]) + 0.025 * 1.25e-9, rel=1e-6)


@pytest.mark.parametrize("drift", [1.4, 1 / 1.4])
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
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 -1e-3\n1e-12 0.5 1e-12 -2e-3\n")
    with pytest.raises(bench.MeasureError):
        bench.read_waveform(short)
    good = tmp_path / "good.txt"
    good.write_text("0 0 0 -1e-3 0 1.8\n1e-12 0.5 1e-12 -2e-3 1e-12 0.2\n")
    time, volt, current, out = bench.read_waveform(good)
    assert volt.tolist() == [0, 0.5] and current.tolist() == [-1e-3, -2e-3] and out.tolist() == [1.8, 0.2]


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


DCO_NODES = ["ring1", "ring2", "ring3"] + [f"band{bit}_ring{ring}" for bit in range(4) for ring in (1, 2, 3)]


def make_files(tmp_path, cells, dco_nodes=DCO_NODES):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include parameters_fet_tt.spice\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    text = ""
    for cell in cells:
        text += f".subckt {cell} a b\n"
        if cell == "dco":
            text += "".join(f"c{index} {node} b 1f ; wire\n" for index, node in enumerate(dco_nodes))
        text += ".ends\n"
    netlist.write_text(text)
    return header, netlist


def test_deck_needs_every_load_cell(tmp_path):
    cells = list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS)
    header, netlist = make_files(tmp_path, [cell for cell in cells if cell != "retime_cell"])
    with pytest.raises(bench.MeasureError, match="retime_cell"):
        bench.write_deck(header, netlist, tmp_path / "run", [(0, 0)])


def test_deck_sets_bits_and_window(tmp_path):
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS))
    deck, vdd = bench.write_deck(header, netlist, tmp_path / "run", [(3, 0), (7, 511)])
    text = deck.read_text()
    assert vdd == 1.8
    assert "set num_threads=1" in text and "method=trap" in text and "\ntran " not in text
    commands = bench.code_commands(4, (3, 300), (2e-11, 5e-9), vdd)
    assert "alter vband1 dc=1.8" in commands and "alter vband2 dc=0" in commands
    assert sum(bench.code_bits(3, 300)[f"ftw{i}"] << i for i in range(9)) == 300
    assert "alter vftw2 dc=1.8" in commands and "alter vftw0 dc=0" in commands
    assert "tran 5e-12 5e-09 0 2e-11 uic" in commands
    assert "wrdata point4.txt v(xdco.ring3) i(vsupa) v(out)" in commands
    tmax, tstop = bench.estimated_windows(header.read_text(), [(15, 511)])[0]
    assert tmax * bench.POINTS_PER_CYCLE * 1.07e9 < 1
    # supplies and enable start at vdd, the ring with ring2 high between a low ring1 and ring3.
    # the top band bit is closed in both codes, so its plates start at ground
    starts = " ".join(line for line in text.splitlines() if line.startswith(".ic ")).split()
    for node, volt in [("vdd", 1.8), ("vdda", 1.8), ("en", 1.8), ("xdco.ring1", 0), ("xdco.ring2", 1.8),
                       ("xdco.ring3", 0), ("xdco.band3_ring2", 0), ("xdco.band2_ring2", 1.8),
                       ("xdco.band0_ring2", 1.8), ("xdco.band0_ring1", 0)]:
        assert f"v({node})={volt:g}" in starts


def test_start_follows_the_ring_nodes():
    text = ".subckt dco en out vdd vss\n" + "".join(f"c{i} {node} vss 1f\n" for i, node in enumerate(DCO_NODES))
    text += ".ends dco\n.subckt other ring9 x\nc1 ring9 x 1f\n.ends\n"
    start = bench.start_conditions(text, 1.5, [(15, 0), (0, 1)])
    assert start["xdco.ring2"] == 1.5 and start["xdco.ring1"] == 0 and start["xdco.ring3"] == 0
    # with every band bit open in some code, each plate starts at its own ring node
    assert all(start[f"xdco.band{bit}_ring2"] == 1.5 for bit in range(4))
    assert all(start[f"xdco.band{bit}_ring{ring}"] == 0 for bit in range(4) for ring in (1, 3))
    assert len(start) == 15
    assert "ring9" not in bench.subckt_nodes(text, "dco") and "ring9" in bench.subckt_nodes(text, "other")


@pytest.mark.parametrize("codes, grounded", [
    ([(7, 0), (7, 511)], [3]),          # band 7 keeps only the top switch closed
    ([(8, 0), (10, 511)], [0, 2]),      # bits 0 and 2 are closed in both codes
    ([(0, 0)], [0, 1, 2, 3]),
    ([(15, 511), (0, 0)], []),
])
def test_start_grounds_plates_closed_in_every_code(codes, grounded):
    text = ".subckt dco a\n" + "".join(f"c{i} {node} a 1f\n" for i, node in enumerate(DCO_NODES)) + ".ends\n"
    start = bench.start_conditions(text, 1.8, codes)
    for bit in range(4):
        assert start[f"xdco.band{bit}_ring2"] == (0 if bit in grounded else 1.8)
        assert start[f"xdco.band{bit}_ring1"] == 0


def test_start_fails_when_the_dco_lacks_a_node(tmp_path):
    text = ".subckt dco en out vdd vss\n" + "".join(f"c{i} {node} vss 1f\n" for i, node in enumerate(DCO_NODES[:-1]))
    with pytest.raises(bench.MeasureError, match="band3_ring3"):
        bench.start_conditions(text + ".ends\n", 1.8, [(0, 0)])
    with pytest.raises(bench.MeasureError, match="ring1"):
        bench.start_conditions(".subckt outbuf a b\nc1 ring1 b 1f\n.ends\n", 1.8, [(0, 0)])
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS), DCO_NODES[1:])
    with pytest.raises(bench.MeasureError, match="ring1"):
        bench.write_deck(header, netlist, tmp_path / "run", [(0, 0)])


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


def write_point(path, periods, out_swing=1.8):
    """Waveform file of a ring with the given cycles, out swinging by out_swing and 2 mA drawn."""
    time, ring = cycles_of(periods)
    out = 0.9 + out_swing / 2 * np.where(ring > 0.9, -1.0, 1.0)
    current = np.full_like(time, -2e-3)
    np.savetxt(path, np.column_stack([time, ring, time, current, time, out]))


def test_code_result_reads_the_ring_and_checks_out(tmp_path):
    periods = [1.05e-9] + [1.25e-9] * 4
    write_point(tmp_path / "point3.txt", periods)
    frequency, power = bench.code_result(tmp_path, 3, (9, 100), 1.8)
    assert frequency == pytest.approx(800.0, rel=1e-6)
    # 2 mA from 1.8 V, integrated over the samples inside the measured cycle
    assert power == pytest.approx(3.6, rel=0.02)
    write_point(tmp_path / "point3.txt", periods, out_swing=0.9)
    with pytest.raises(bench.MeasureError, match="out swings"):
        bench.code_result(tmp_path, 3, (9, 100), 1.8)
    with pytest.raises(bench.MeasureError):
        bench.code_result(tmp_path, 4, (9, 100), 1.8)


STUB_NGSPICE = """#!{python}
import sys
sys.path.insert(0, {tests!r})
from test_dco_bench import write_point
period = 1e-9 * float({period!r})
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "tran" and {crash!r}:
        sys.exit(3)
    if words[0] == "wrdata":
        write_point(words[1], [0.8 * period] + [period] * 4)
    elif words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "quit":
        sys.exit(0)
"""


def stub_ngspice(monkeypatch, tmp_path, period_ns=1.25, crash=False):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    stub = folder / "ngspice"
    stub.write_text(STUB_NGSPICE.format(python=sys.executable, tests=str(Path(__file__).parent),
                                        period=period_ns, crash=crash))
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_session_runs_batches_through_the_pipe(monkeypatch, tmp_path):
    stub_ngspice(monkeypatch, tmp_path)
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS))
    session = bench.Session(header, netlist, tmp_path / "run", [(3, 0), (3, 511)])
    assert [round(f, 6) for f, _ in session.run([(3, 0)])] == [800.0]
    assert [round(f, 6) for f, _ in session.run([(3, 511)], [(2e-11, 6e-9)])] == [800.0]
    session.close()
    commands = (tmp_path / "run" / "commands.txt").read_text()
    assert "wrdata point0.txt" in commands and "wrdata point1.txt" in commands
    assert "tran 5e-12 6e-09 0 2e-11 uic" in commands
    assert "batch 1 done" in (tmp_path / "run" / "ngspice.log").read_text()
    with pytest.raises(bench.MeasureError):
        session.run([(3, 0)], [(1e-11, 1e-9), (1e-11, 1e-9)])


def test_session_fails_when_ngspice_stops(monkeypatch, tmp_path):
    stub_ngspice(monkeypatch, tmp_path, crash=True)
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS))
    with pytest.raises(bench.MeasureError, match="ended"):
        bench.measure_frequencies(header, netlist, tmp_path / "run", [(3, 0)])


def test_measure_through_stub_ngspice(monkeypatch, tmp_path):
    # every code reads 1/1.25 ns, whichever deck and batch it runs in
    stub_ngspice(monkeypatch, tmp_path)
    header, netlist = make_files(tmp_path, list(bench.NETLIST_CELLS) + list(bench.KIT_CELLS))
    frequencies = bench.measure_frequencies(header, netlist, tmp_path / "run", bench.band_end_codes())
    assert frequencies == pytest.approx([800.0] * 32, rel=1e-6)
    assert (tmp_path / "run" / "lower" / "point15.txt").exists() and (tmp_path / "run" / "upper" / "point15.txt").exists()


def test_output_swing_is_taken_over_the_measured_cycle():
    periods = [1.05e-9] + [1.25e-9] * 4
    time, ring = cycles_of(periods)
    edges = bench.measured_edges(time, ring, 1.8)
    # out toggles only inside the measured cycle in the first case, only outside it in the second
    inside = (time >= edges[0]) & (time <= edges[-1])
    assert bench.output_swing(time, ring, np.where(inside, ring, 0.0), 1.8) == pytest.approx(1.8)
    assert bench.output_swing(time, ring, np.where(inside, 0.0, ring), 1.8) == pytest.approx(0.0)


def test_window_holds_the_settling_and_measured_cycles():
    header = "* tt\n.include parameters_fet_tt.spice\n.temp 27\n.param vdd=1.8\n"
    codes = [(0, 0), (15, bench.FTW_MAX)]
    for (band, ftw), (tmax, tstop) in zip(codes, bench.estimated_windows(header, codes)):
        period = 1e-6 / bench.estimated_mhz(band, ftw)
        # a ring 10% slower than estimated still gives every cycle needed
        slow = 1.1 * period
        cycles = bench.FIRST_EDGE_CYCLES + bench.SETTLE_CYCLES + bench.MEASURED_CYCLES
        needed = bench.START_DELAY + cycles * slow
        assert needed < tstop < needed + period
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
        cycles = bench.FIRST_EDGE_CYCLES + bench.SETTLE_CYCLES + bench.MEASURED_CYCLES
        assert cycles * period(*code) * bench.FITTED_LENGTH_MARGIN < tstop < (cycles + 1) * period(*code)
    with pytest.raises(bench.MeasureError):
        bench.fitted_windows(dict(list(measured.items())[:2]), codes)
    with pytest.raises(bench.MeasureError):
        bench.fitted_windows({code: -value for code, value in measured.items()}, codes)


def test_measure_runs_the_calibration_codes_first(monkeypatch, tmp_path):
    calls = []

    class FakeSession:
        def __init__(self, header, netlist, workdir, codes, counters=True):
            self.name = Path(workdir).name
            calls.append((self.name, "open", list(codes)))

        def run(self, codes, windows=None):
            calls.append((self.name, list(codes), windows))
            return [(1e3 / (1.1 + (15 - band) * 0.2 + (1 - ftw / bench.FTW_MAX) * 0.3), 1.0) for band, ftw in codes]

        def close(self, check=True):
            calls.append((self.name, "close", check))

    monkeypatch.setattr(bench, "Session", FakeSession)
    codes = bench.band_end_codes()
    frequencies = bench.measure_frequencies("h", "n", tmp_path / "run", codes, counters=False)
    assert [call[:2] if call[1] in ("open", "close") else call[0] for call in calls] == [
        ("lower", "open"), "lower", ("upper", "open"), "upper", "lower", "upper", ("lower", "close"), ("upper", "close")]
    # the calibration codes run first, each in its own half and on the rough estimate
    assert calls[1][1:] == ([(0, 0), (0, bench.FTW_MAX)], None)
    assert calls[3][1:] == ([(15, 0), (15, bench.FTW_MAX)], None)
    # then bands 1 to 7 and 8 to 14, each code with its fitted window
    assert calls[4][1] == [(band, ftw) for band in range(1, 8) for ftw in (0, bench.FTW_MAX)]
    assert calls[5][1] == [(band, ftw) for band in range(8, 15) for ftw in (0, bench.FTW_MAX)]
    fitted = dict(zip(calls[4][1] + calls[5][1], calls[4][2] + calls[5][2]))
    assert fitted[(14, bench.FTW_MAX)][0] < fitted[(8, bench.FTW_MAX)][0] < fitted[(1, 0)][0]
    # every deck holds the codes it runs
    assert calls[0][2] == [code for code in codes if code[0] < 8] and calls[2][2] == [code for code in codes if code[0] >= 8]
    # results come back in the order asked for
    assert frequencies[0] == pytest.approx(1e3 / (1.1 + 3.0 + 0.3)) and frequencies[-1] == pytest.approx(1e3 / 1.1)
    assert frequencies[2] == pytest.approx(1e3 / (1.1 + 2.8 + 0.3))
    assert frequencies[17] == pytest.approx(1e3 / (1.1 + 1.4))
    # a short list runs on the rough estimate, in one deck where every code lies in one half
    calls.clear()
    bench.measure_frequencies("h", "n", tmp_path / "run", [(9, 0), (15, bench.FTW_MAX)])
    assert [call[:2] for call in calls] == [("run", "open"), ("run", [(9, 0), (15, bench.FTW_MAX)]), ("run", "close")]
    assert calls[1][2] is None
    calls.clear()
    frequencies = bench.measure_frequencies("h", "n", tmp_path / "run", [(15, bench.FTW_MAX), (0, 0)])
    assert [call[0] for call in calls if call[1] not in ("open", "close")] == ["lower", "upper"]
    assert frequencies == pytest.approx([1e3 / 1.1, 1e3 / (1.1 + 3.0 + 0.3)])


def test_measure_closes_the_sessions_when_a_code_fails(monkeypatch, tmp_path):
    closed = []

    class FailingSession:
        def __init__(self, header, netlist, workdir, codes, counters=True):
            self.name = Path(workdir).name

        def run(self, codes, windows=None):
            if self.name == "upper":
                raise bench.MeasureError("code (15, 0): not settled")
            return [(400.0, 1.0) for _ in codes]

        def close(self, check=True):
            closed.append((self.name, check))

    monkeypatch.setattr(bench, "Session", FailingSession)
    with pytest.raises(bench.MeasureError, match="not settled"):
        bench.measure_frequencies("h", "n", tmp_path / "run", bench.band_end_codes())
    assert closed == [("lower", False), ("upper", False)]
