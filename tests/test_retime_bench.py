import importlib.util
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / 'benches' / 'retime_bench.py'
sys.path.insert(0, str(BENCH.parent))
spec = importlib.util.spec_from_file_location('retime_bench', BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1250.0


def line_delays(first=500.0, step=150.0):
    return [first + step * code for code in range(32)]


def sweep_text(delays_ps, start_s=0.45e-9):
    lines = ['Circuit: * dtc tap sweep', 'fb                                         1.8']
    for code, delay in enumerate(delays_ps):
        lines.append(f'bench_tap {code} {start_s:.6E} {start_s + delay * 1e-12:.6E}')
    return '\n'.join(lines) + '\nbench done\n'


def window_samples(low, high, spacing=10.0, shift=3.0):
    offsets = [shift + spacing * index for index in range(int(PERIOD / spacing))]
    din = [1 if (offset - low) % PERIOD < (high - low) % PERIOD else 0 for offset in offsets]
    return offsets, din


# steps

def test_steps_of_an_even_line():
    steps = bench.tap_steps(line_delays())
    assert len(steps) == 31
    assert steps == pytest.approx([150.0] * 31)


def test_step_extremes_both_orders():
    delays = line_delays()
    for index in range(5, 32):
        delays[index] += 20.0
    for index in range(20, 32):
        delays[index] -= 30.0
    assert bench.step_extremes(delays) == pytest.approx((120.0, 170.0))

    delays = line_delays()
    for index in range(5, 32):
        delays[index] -= 30.0
    for index in range(20, 32):
        delays[index] += 20.0
    assert bench.step_extremes(delays) == pytest.approx((120.0, 170.0))


def test_steps_reject_short_or_bad_sweeps():
    with pytest.raises(bench.BenchError):
        bench.tap_steps(line_delays()[:31])
    delays = line_delays()
    delays[7] = float('nan')
    with pytest.raises(bench.BenchError):
        bench.tap_steps(delays)
    delays[7] = -1.0
    with pytest.raises(bench.BenchError):
        bench.tap_steps(delays)


def test_parse_taps_converts_to_ps():
    delays = bench.parse_taps(sweep_text(line_delays(first=600.0, step=120.0)))
    assert delays[0] == pytest.approx(600.0, abs=0.01)
    assert delays[31] == pytest.approx(600.0 + 31 * 120.0, abs=0.01)


def test_parse_taps_rejects_failed_missing_and_garbled():
    lines = sweep_text(line_delays()).splitlines()
    failed = [line if not line.startswith('bench_tap 5 ') else 'bench_tap 5 4.500000E-10 -1'
              for line in lines]
    missing = [line for line in lines if not line.startswith('bench_tap 31 ')]
    garbled = [line if not line.startswith('bench_tap 12 ') else line + ' 7' for line in lines]
    unreadable = [line if not line.startswith('bench_tap 20 ') else 'bench_tap 20 x 1e-9'
                  for line in lines]
    for broken in (failed, missing, garbled, unreadable, []):
        with pytest.raises(bench.BenchError):
            bench.parse_taps('\n'.join(broken))


# window

def test_sampling_offset_counts_to_the_next_edge():
    assert bench.sampling_offset(1000.0, 1100.0, PERIOD) == pytest.approx(100.0)
    assert bench.sampling_offset(1100.0, 1000.0, PERIOD) == pytest.approx(1150.0)


def test_window_known_answer():
    offsets, din = window_samples(40.0, 440.0)
    width, fall, gap = bench.window_from_samples(offsets, din, PERIOD)
    assert width == pytest.approx(400.0, abs=10.0)
    assert fall == pytest.approx(40.0, abs=5.0)
    assert gap == pytest.approx(10.0)


def test_window_across_the_sampling_edge_and_in_any_order():
    offsets, din = window_samples(-60.0, 340.0)
    width, fall, _ = bench.window_from_samples(offsets, din, PERIOD)
    assert width == pytest.approx(400.0, abs=10.0)
    assert fall == pytest.approx(-60.0, abs=5.0)
    reversed_answer = bench.window_from_samples(offsets[::-1], din[::-1], PERIOD)
    assert reversed_answer[:2] == pytest.approx((width, fall))


def test_window_rejects_broken_patterns():
    offsets, din = window_samples(40.0, 440.0)
    with pytest.raises(bench.BenchError):
        bench.window_from_samples(offsets, [0] * len(din), PERIOD)
    split = list(din)
    split[80] = 1
    with pytest.raises(bench.BenchError):
        bench.window_from_samples(offsets, split, PERIOD)
    with pytest.raises(bench.BenchError):
        bench.window_from_samples(offsets, din[:-1], PERIOD)
    with pytest.raises(bench.BenchError):
        bench.window_from_samples(offsets, [2] + din[1:], PERIOD)


def window_text(clock_s=0.34e-9, supply=1.8, probes=None):
    if probes is None:
        probes = [(2e-9 + index * 1e-11, 2.3e-9 + index * 1e-11, 1.8 * (index % 2), 0.0)
                  for index in range(bench.COARSE_PROBES + 2 * bench.BISECTIONS)]
    lines = [f'bench_probe {delay:.6E} {divdel:.6E} {din:.6E} {fb:.6E}'
             for delay, divdel, din, fb in probes]
    lines.append(f'bench_clock {clock_s:.6E} {supply}')
    return '\n'.join(lines) + '\n'


def test_parse_window_offsets_and_bits():
    offsets, din, retime_offsets, retime_bits = bench.parse_window(window_text(), PERIOD)
    assert len(offsets) == bench.COARSE_PROBES + 2 * bench.BISECTIONS
    assert offsets[0] == pytest.approx((340.0 - 2300.0) % PERIOD)
    assert din[:3] == [0, 1, 0]
    assert retime_bits[:3] == [0, 0, 0]
    assert retime_offsets[0] == pytest.approx(offsets[0])
    early = [(2e-9, 1.84e-9, 0.0, 1.8)] * (bench.COARSE_PROBES + 2 * bench.BISECTIONS)
    offsets, _, retime_offsets, retime_bits = bench.parse_window(window_text(probes=early), PERIOD)
    assert offsets[0] == pytest.approx(1000.0)
    assert retime_offsets[0] == pytest.approx(-250.0)
    assert retime_bits[0] == 1


def test_parse_window_splits_levels_at_half_supply():
    count = bench.COARSE_PROBES + 2 * bench.BISECTIONS
    probes = [(2e-9, 2.3e-9, 0.95, 0.85)] * (count - 1) + [(2e-9, 2.3e-9, 0.85, 0.95)]
    _, din, _, retime_bits = bench.parse_window(window_text(probes=probes), PERIOD)
    assert din[0] == 1 and din[-1] == 0
    assert retime_bits[0] == 0 and retime_bits[-1] == 1


def test_parse_window_rejects_bad_runs():
    count = bench.COARSE_PROBES + 2 * bench.BISECTIONS
    with pytest.raises(bench.BenchError):
        bench.parse_window(window_text().replace('bench_clock', 'clock'), PERIOD)
    short = '\n'.join(window_text().splitlines()[1:])
    with pytest.raises(bench.BenchError):
        bench.parse_window(short, PERIOD)
    for probe in ((2e-9, 2.3e-9, -1.0, 0.0), (2e-9, 2.3e-9, 0.0, -1.0), (2e-9, -1.0, 0.0, 0.0)):
        with pytest.raises(bench.BenchError):
            bench.parse_window(window_text(probes=[probe] * count), PERIOD)
    with pytest.raises(bench.BenchError):
        bench.parse_window(window_text().replace(' 0.000000E+00\n', '\n', 1), PERIOD)


def test_flat_din_reads_the_level_or_none():
    assert bench.flat_din(window_text()) is None
    assert bench.flat_din(window_text() + 'bench_flat 1\n') == 1
    assert bench.flat_din(window_text() + 'bench_flat 0\n') == 0


def test_flat_din_rejects_garbled_and_repeated_lines():
    for tail in ('bench_flat 0.5\n', 'bench_flat 2\n', 'bench_flat 1\nbench_flat 1\n'):
        with pytest.raises(bench.BenchError):
            bench.flat_din(window_text() + tail)


def test_parse_window_counts_only_the_coarse_probes_when_flat():
    probes = [(2e-9 + index * 1e-11, 2.3e-9 + index * 1e-11, 1.8, 0.0) for index in range(10)]
    text = window_text(probes=probes) + 'bench_flat 1\n'
    _, din, _, _ = bench.parse_window(text, PERIOD, 10)
    assert din == [1] * 10
    with pytest.raises(bench.BenchError):
        bench.parse_window(text, PERIOD, 10 + 2 * 4)


def test_setup_point_known_answer_in_any_order():
    offsets = [-100.0, -20.0, 30.0, 34.0, 38.0, 42.0, 200.0, 600.0]
    bits = [0, 0, 0, 0, 1, 1, 1, 1]
    assert bench.setup_point(offsets, bits) == pytest.approx((36.0, 4.0))
    assert bench.setup_point(offsets[::-1], bits[::-1]) == pytest.approx((36.0, 4.0))


def test_setup_offset_is_a_bound_in_either_order():
    assert bench.setup_offset(36.0, 4.0, 40.0, 2.0) == pytest.approx(7.0)
    assert bench.setup_offset(40.0, 2.0, 36.0, 4.0) == pytest.approx(7.0)
    assert bench.setup_offset(36.0, 2.4, 36.0, 2.4) == pytest.approx(2.4)


def test_setup_point_rejects_a_flop_that_does_not_switch_once():
    offsets = [-100.0, -20.0, 30.0, 34.0, 38.0, 42.0]
    with pytest.raises(bench.BenchError):
        bench.setup_point(offsets, [0, 0, 1, 0, 1, 1])
    with pytest.raises(bench.BenchError):
        bench.setup_point(offsets, [1, 1, 1, 1, 1, 1])
    with pytest.raises(bench.BenchError):
        bench.setup_point(offsets, [1, 1, 1, 0, 0, 0])
    with pytest.raises(bench.BenchError):
        bench.setup_point(offsets[:1], [0])


# helper power-down

def test_edge_shift_takes_the_worst_edge_in_either_order():
    assert bench.edge_shift([100.0, 200.0], [103.0, 195.0]) == pytest.approx(5.0)
    assert bench.edge_shift([103.0, 195.0], [100.0, 200.0]) == pytest.approx(5.0)
    assert bench.edge_shift([100.0, 200.0], [108.0, 201.0]) == pytest.approx(8.0)


def test_parse_shift():
    text = 'bench_fb 1 4.32238E-09 6.75138E-09\nbench_fb 0 4.32022E-09 6.74761E-09\n'
    assert bench.parse_shift(text) == pytest.approx(3.77, abs=0.01)
    with pytest.raises(bench.BenchError):
        bench.parse_shift(text.splitlines()[0])
    with pytest.raises(bench.BenchError):
        bench.parse_shift(text.replace('6.75138E-09', '-1'))
    with pytest.raises(bench.BenchError):
        bench.edge_shift([], [])


# set-up and exit status

def test_kit_cells_copies_only_the_named_cells(tmp_path):
    library = tmp_path / bench.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text('.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a\n.ends\n\n'
                       '.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 b\n.ends\n')
    text = bench.kit_cells(['sky130_fd_sc_hd__inv_1'], tmp_path)
    assert 'inv_1' in text and 'buf_1' not in text
    with pytest.raises(bench.BenchError):
        bench.kit_cells(['sky130_fd_sc_hd__buf_2'], tmp_path)


def test_failed_simulation_raises(tmp_path, monkeypatch):
    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout='Error: fatal\n', stderr='')
    monkeypatch.setattr(bench.subprocess, 'run', fake_run)
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(tmp_path, 'deck', '* deck\n.end\n')

    def quiet_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout='no marker\n', stderr='')
    monkeypatch.setattr(bench.subprocess, 'run', quiet_run)
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(tmp_path, 'deck', '* deck\n.end\n')


def signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv('SIGNOFF_HEADER', str(tmp_path / 'header.spice'))
    monkeypatch.setenv('SIGNOFF_NETLIST', str(tmp_path / 'netlist.spice'))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    (tmp_path / 'header.spice').write_text('.param vdd=1.8\n')
    monkeypatch.setattr(bench, 'prepare', lambda folder: folder)


def calibrated(*args, **kwargs):
    return {8: 0.41, 12: 0.33, 16: 0.38}, {16: (5, 2.25e-9)}, 47


def fake_benches(monkeypatch, fall=40.0):
    monkeypatch.setattr(bench, 'measure_dtc', lambda *args: line_delays())
    monkeypatch.setattr(bench, 'measure_window', lambda *args, **kwargs: (400.0, fall, 3.0, 2.0))
    monkeypatch.setattr(bench, 'measure_setup', lambda *args: 60e-12)
    monkeypatch.setattr(bench, 'measure_launch', lambda *args: (0.8e-9, -30e-12))
    monkeypatch.setattr(bench, 'calibrate', calibrated)


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    fake_benches(monkeypatch)

    def failing(*args, **kwargs):
        raise bench.BenchError('simulation failed')
    monkeypatch.setattr(bench, 'calibrate', failing)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out

    monkeypatch.setattr(bench, 'calibrate', calibrated)
    monkeypatch.setattr(bench, 'measure_window', failing)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out

    fake_benches(monkeypatch)
    monkeypatch.setattr(bench, 'measure_launch', failing)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    fake_benches(monkeypatch, fall=600.0)
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert 'margin_ui = 0.330' in out
    assert 'margin_worst_n = 12' in out
    assert 'dtc_step_min_ps = 150.0' in out
    assert 'delay_at_code_ns = 2.250' in out
    assert 'setup_ps = 60.0' in out
    assert 'din_window_ps = 400.0' in out
    assert 'din_fall_ps = 600.0' in out
    assert 'helper_shift_ps = 2.00' in out
    assert 'codes_read = 47' in out


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv('SIGNOFF_HEADER', raising=False)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out


# calibration on transistors

def test_din_per_code_reads_clean_levels():
    time = [0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9]
    din = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert bench.din_per_code(time, din, [0.5e-9, 2e-9, 4e-9], 1.8) == [0, 1, 0]


def test_din_per_code_leaves_a_mid_rail_read_undecided():
    time = [0.0, 1e-9, 2e-9]
    din = [0.0, 0.9, 1.8]
    assert bench.din_levels(time, din, [1e-9, 0.5e-9], 1.8) == pytest.approx([0.9, 0.45])
    # clean below 0.36 V and above 1.44 V
    reads = [0.1e-9, 0.39e-9, 0.41e-9, 1e-9, 1.59e-9, 1.61e-9, 1.9e-9]
    assert bench.din_per_code(time, din, reads, 1.8) == [0, 0, None, None, None, 1, 1]
    # the same levels on a falling din
    assert bench.din_per_code(time, din[::-1], reads, 1.8) == [1, 1, None, None, None, 0, 0]


def test_din_per_code_rejects_missing_and_garbled():
    time = [0.0, 1e-9, 2e-9]
    din = [0.0, 0.9, 1.8]
    for broken in ((time, din, [3e-9], 1.8), (time, din, [-1e-12], 1.8), (time, din[:2], [0.5e-9], 1.8),
                   (time, [0.0, float('nan'), 1.8], [0.5e-9], 1.8), ([0.0, float('nan'), 2e-9], din, [0.5e-9], 1.8),
                   ([], [], [0.5e-9], 1.8), (time, din, [0.5e-9], 0.0), ([time], [din], [0.5e-9], 1.8)):
        with pytest.raises(bench.BenchError):
            bench.din_per_code(*broken)
        with pytest.raises(bench.BenchError):
            bench.din_levels(*broken)


def test_levels_at_rejects_a_level_between_the_rails():
    time = [0.0, 1e-9, 2e-9]
    assert bench.levels_at(time, [0.0, 0.0, 1.8], [0.5e-9, 2e-9], 1.8, 'divdel') == [0, 1]
    with pytest.raises(bench.BenchError, match='divdel is between the rails at 1.000 ns'):
        bench.levels_at([0.0, 0.9e-9, 1e-9, 1.1e-9, 2e-9], [0.0, 0.0, 0.9, 0.0, 0.0], [0.5e-9, 1e-9], 1.8, 'divdel')


def test_sampling_margin_uses_the_setup_point_not_the_clock():
    clock = [1000e-12, 2000e-12, 3000e-12]
    assert bench.sampling_margin(1200e-12, clock, 100e-12, 1000e-12) == pytest.approx(0.3)
    assert bench.sampling_margin(1400e-12, clock, 100e-12, 1000e-12) == pytest.approx(0.5)
    assert bench.sampling_margin(1850e-12, clock, 100e-12, 1000e-12) == pytest.approx(0.05)
    assert bench.sampling_margin(1200e-12, clock, 0.0, 1000e-12) == pytest.approx(0.2)


def test_sampling_margin_rejects_missing_edges():
    with pytest.raises(bench.BenchError):
        bench.sampling_margin(1200e-12, [], 100e-12, 1000e-12)
    with pytest.raises(bench.BenchError):
        bench.sampling_margin(9000e-12, [1000e-12, 2000e-12], 100e-12, 1000e-12)


def test_least_margin_in_both_orders():
    assert bench.least_margin({8: 0.41, 16: 0.29}) == (0.29, 16)
    assert bench.least_margin({8: 0.29, 16: 0.41}) == (0.29, 8)
    with pytest.raises(bench.BenchError):
        bench.least_margin({})
    with pytest.raises(bench.BenchError):
        bench.least_margin({8: float('nan'), 16: 0.4})


SETUP_LINES = """bench_setup 1.0E-10 1.5500E-08 1.5600E-08 1.5800E-08
bench_setup -5.0E-11 1.5500E-08 1.5450E-08 1.6900E-08
bench_setup 2.5E-11 1.5500E-08 1.5525E-08 1.6800E-08
bench_setup 6.2E-11 1.5500E-08 1.5562E-08 1.5790E-08
bench_setup 4.4E-11 1.5500E-08 1.5544E-08 1.6780E-08
bench_setup 5.3E-11 1.5500E-08 1.5553E-08 1.5800E-08
bench_setup 4.8E-11 1.5500E-08 1.5548E-08 1.6790E-08
bench_setup 5.0E-11 1.5500E-08 1.5550E-08 1.5900E-08
bench_setup 4.9E-11 1.5500E-08 1.5549E-08 1.6790E-08
bench done
"""

LAUNCH_LINE = 'bench_launch 1.4000E-08 1.4733E-08 1.4586E-08\nbench done\n'


def test_parse_setup_known_answer():
    assert bench.parse_setup(SETUP_LINES, 1.25e-9) == pytest.approx(49.5e-12, abs=0.01e-12)


def test_parse_launch_known_answer():
    launch, skew = bench.parse_launch(LAUNCH_LINE)
    assert launch == pytest.approx(0.733e-9)
    # the sampling edge comes 586 ps after the launch, 39 ps before half a period
    assert skew == pytest.approx(-39e-12)


def test_parse_launch_rejects_missing_failed_and_garbled():
    for broken in ('bench done\n', LAUNCH_LINE.replace('1.4733E-08', '-1'),
                   LAUNCH_LINE.replace('1.4586E-08', '1.6000E-08'), LAUNCH_LINE.replace(' 1.4586E-08', ''),
                   LAUNCH_LINE + LAUNCH_LINE, LAUNCH_LINE.replace('1.4586E-08', 'x')):
        with pytest.raises(bench.BenchError):
            bench.parse_launch(broken)


def test_parse_setup_rejects_missing_garbled_and_crossed_probes():
    lines = SETUP_LINES.splitlines()
    with pytest.raises(bench.BenchError):
        bench.parse_setup('\n'.join(lines[:-3]), 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.parse_setup(SETUP_LINES.replace('1.5548E-08 1.6790E-08', '1.5548E-08 x'), 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.parse_setup(SETUP_LINES.replace('1.5553E-08 1.5800E-08', '1.5553E-08 1.6800E-08'), 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.parse_setup(SETUP_LINES.replace('1.5548E-08 1.6790E-08', '1.5548E-08 -1'), 1.25e-9)


def synthetic_waves(sweep, delays, din_bits, vdd=1.8, clock_skew=0.0, extra_divdel=None):
    """Piecewise-linear waveforms of one sweep with known edges."""
    edge = 20e-12
    time = np.arange(0.0, sweep.stop + sweep.period, 2e-12)

    def square(starts, width):
        wave = np.zeros_like(time)
        for start in starts:
            wave += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
        return vdd * wave

    clock_starts = [0.5e-9 + k * sweep.period + clock_skew for k in range(int(sweep.stop / sweep.period) + 2)]
    launches = [0.5e-9 + (bench.RESET_CYCLES + sweep.modulus + index * sweep.modulus) * sweep.period
                for index in range(len(sweep.codes))]
    divided = [launch + 150e-12 for launch in launches]
    divdel = [start + delay for start, delay in zip(divided, delays)] + list(extra_divdel or [])
    din = np.zeros_like(time)
    for index, bit in enumerate(din_bits):
        din[time > divdel[index] + 1e-9] = vdd * bit
    return {
        'time': time,
        'v(clk)': square([start - edge / 2 for start in clock_starts], sweep.period / 2),
        'v(clk_b)': square([start + sweep.period / 2 - edge / 2 for start in clock_starts], sweep.period / 2),
        'v(divout)': square([start - edge / 2 for start in divided], 2.5e-9),
        'v(xcell.divdel)': square([start - edge / 2 for start in sorted(divdel)], 2.5e-9),
        'v(din)': din,
        'v(fb)': np.zeros_like(time),
    }, launches, divdel


def test_sweep_result_reads_din_and_edges_from_waveforms():
    sweep = bench.Sweep(16, [2, 3, 4, 9, 10, 11], 0.87)
    delays = [1.0e-9 + 150e-12 * code for code in range(6)]
    bits = [1, 0, 0, 1, 1, 0]
    waves, launches, divdel = synthetic_waves(sweep, delays, bits)
    result = bench.SweepResult(sweep, waves, 1.8)
    assert result.din == bits
    assert result.launches == pytest.approx(launches, abs=1e-12)
    assert result.divdel == pytest.approx(divdel, abs=1e-12)
    assert result.delays == pytest.approx([delay + 150e-12 for delay in delays], abs=1e-12)
    margin = bench.sampling_margin(result.divdel[2], result.sampling, 50e-12, sweep.period)
    # divdel at 1.45 ns after launch, sampling points at 0.575 ns + k * 1.25 ns
    assert margin == pytest.approx(0.3, abs=0.002)


def test_sweep_result_rejects_missing_and_extra_edges():
    sweep = bench.Sweep(16, [0, 1, 2, 3], 0.87)
    delays = [1.0e-9 + 150e-12 * code for code in range(4)]
    waves, _, divdel = synthetic_waves(sweep, delays, [1, 0, 0, 1])
    short = dict(waves, **{'v(divout)': np.where(waves['time'] > divdel[2] - 1e-9, 0.0, waves['v(divout)'])})
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, short, 1.8)
    glitch, _, _ = synthetic_waves(sweep, delays, [1, 0, 0, 1], extra_divdel=[divdel[1] + 3e-9])
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, glitch, 1.8)
    garbled = dict(waves, **{'v(din)': np.where(waves['time'] > divdel[1] + 1e-9, np.nan, waves['v(din)'])})
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, garbled, 1.8)
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, dict(waves, **{'v(din)': waves['v(din)'][:-1]}), 1.8)
    # divdel must be low when the code changes, not merely below half the supply
    divdel_wave = np.where(np.abs(waves['time'] - sweep.updates[1]) < 50e-12, 0.8, waves['v(xcell.divdel)'])
    stuck = dict(waves, **{'v(xcell.divdel)': divdel_wave})
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, stuck, 1.8)


def test_sweep_result_leaves_mid_rail_reads_undecided():
    sweep = bench.Sweep(16, [0, 1, 2, 3], 0.87)
    delays = [1.0e-9 + 150e-12 * code for code in range(4)]
    waves, _, divdel = synthetic_waves(sweep, delays, [1, 0, 0, 1])
    # din sits at 1.0 V through the read of the second code and 0.7 V through the third
    din = waves['v(din)'].copy()
    din[(waves['time'] > divdel[1] + 1e-9) & (waves['time'] <= divdel[2] + 1e-9)] = 1.0
    din[(waves['time'] > divdel[2] + 1e-9) & (waves['time'] <= divdel[3] + 1e-9)] = 0.7
    result = bench.SweepResult(sweep, dict(waves, **{'v(din)': din}), 1.8)
    assert result.undecided == pytest.approx({1: 1.0, 2: 0.7})
    # the planning bits take such levels against half the supply
    assert result.din == [1, 1, 0, 1]
    assert bench.SweepResult(sweep, waves, 1.8).undecided == {}


def test_sweep_plan_launches_from_the_divider_count():
    below = bench.Sweep(9, [4, 5, 9], 0.87)
    assert below.launches[0] == pytest.approx(0.5e-9 + 11 / 450e6)
    assert below.launches[2] - below.launches[0] == pytest.approx(2 * 20e-9)
    top = bench.Sweep(16, [0, 1, 2], 0.87)
    assert top.launches[0] == pytest.approx(0.5e-9 + 19 / 800e6)
    assert top.updates[0] - top.launches[0] == pytest.approx(0.87 * 20e-9)


def test_predicted_delays_prefer_measured_codes():
    taps = line_delays(first=500.0, step=150.0)
    delays = bench.predicted_delays(taps, {0: 1.0e-9})
    assert delays[5] == pytest.approx(1.75e-9)
    delays = bench.predicted_delays(taps, {0: 1.0e-9, 1: 1.2e-9, 2: 1.33e-9})
    assert delays[1] == pytest.approx(1.2e-9)
    assert delays[4] == pytest.approx(1.63e-9)
    with pytest.raises(bench.BenchError):
        bench.predicted_delays(taps, {3: 1.0e-9})


def test_sweep_sets_each_code_before_its_divided_edge():
    sweep = bench.Sweep(16, [3, 4, 8, 12], 0.87)
    levels = {bit: sweep.code_levels(bit, 1.8) for bit in range(5)}

    def code_at(time):
        return sum(int(np.interp(time, *zip(*levels[bit])) > 0.9) << bit if len(levels[bit]) > 1
                   else int(levels[bit][0][1] > 0.9) << bit for bit in range(5))
    assert [code_at(launch) for launch in sweep.launches] == [3, 4, 8, 12]
    with pytest.raises(bench.BenchError):
        bench.Sweep(16, [], 0.87)
    with pytest.raises(bench.BenchError):
        bench.Sweep(16, [3, 32], 0.87)


# which codes settle the calibration

def falling_din(delays, fall, period, window=350e-12):
    """din of every code for a window that ends (din falls) at fall modulo the period."""
    return [1 if 0 < (fall - delay) % period <= window else 0 for delay in delays]


def readings_of(codes, delays, din):
    return {code: (din[code], delays[code]) for code in codes}


EVEN = [1.0e-9 + 150e-12 * code for code in range(32)]


def test_full_din_of_the_even_line_known_answer():
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    assert bench.calibration.falling_crossings(din) == [5, 13]
    assert bench.judged_code(readings_of(range(32), EVEN, din), 0.97e-9, 1.25e-9) == (8, False)


def test_judged_code_from_the_codes_around_the_crossings():
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    codes = [4, 5, 12, 13]
    assert bench.judged_code(readings_of(codes, EVEN, din), 0.97e-9, 1.25e-9) == (8, False)
    # dict order does not matter
    assert bench.judged_code(readings_of(codes[::-1], EVEN, din), 0.97e-9, 1.25e-9) == (8, False)
    assert bench.judged_code(readings_of([4, 5, 8, 12, 13], EVEN, din), 0.97e-9, 1.25e-9) == (8, False)


def test_judged_code_is_undecided_without_both_sides_or_the_code():
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    for codes in ([5, 8, 12, 13], [4, 5, 8, 13], [4, 5], [8]):
        with pytest.raises(bench.Undecided):
            bench.judged_code(readings_of(codes, EVEN, din), 0.97e-9, 1.25e-9)
    # code 0 could lie a period before the first crossing read
    with pytest.raises(bench.Undecided):
        bench.judged_code(readings_of([4, 5, 8, 12, 13], EVEN, din), 0.3e-9, 1.25e-9)
    assert bench.judged_code(readings_of([0, 4, 5, 8, 12, 13], EVEN, din), 0.3e-9, 1.25e-9) == (8, False)


def test_judged_code_with_one_crossing_needs_the_last_code():
    delays = [1.0e-9 + 70e-12 * code for code in range(32)]
    din = falling_din(delays, 2.0e-9, 2.5e-9)
    assert bench.calibration.calibrated_code(din) == (25, False)
    assert bench.judged_code(readings_of([14, 15, 31], delays, din), 0.97e-9, 2.5e-9) == (25, False)
    with pytest.raises(bench.Undecided):
        bench.judged_code(readings_of([14, 15, 25], delays, din), 0.97e-9, 2.5e-9)


def test_judged_code_rejects_irregular_and_garbled_readings():
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    readings = readings_of([4, 5, 8, 12, 13], EVEN, din)
    # crossings 0.65 period apart cannot both be where din falls
    moved = {**readings, 12: (1, 2.35e-9), 13: (0, 2.5e-9)}
    with pytest.raises(bench.Irregular):
        bench.judged_code(moved, 0.97e-9, 1.25e-9)
    with pytest.raises(bench.Irregular):
        bench.judged_code({**readings, 8: (0, 1.7e-9)}, 0.97e-9, 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.judged_code({**readings, 8: (2, 2.2e-9)}, 0.97e-9, 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.judged_code({**readings, 8: (0, float('nan'))}, 0.97e-9, 1.25e-9)


def test_planned_codes_known_answer():
    assert bench.planned_codes(EVEN, 1.62e-9, 1.25e-9, [0.0] * 32, 0.97e-9) == {4, 5, 12, 13}
    # 25 ps later, code 4 passes the fall point too
    assert bench.planned_codes(EVEN, 1.62e-9, 1.25e-9, [25e-12] * 32, 0.97e-9) == {3, 4, 5, 12, 13}
    # code 0 may lie just past the point a period earlier
    assert bench.planned_codes(EVEN, 1.62e-9, 1.25e-9, [0.0] * 32, 0.3e-9) == {0, 1, 4, 5, 12, 13}
    delays = [1.0e-9 + 70e-12 * code for code in range(32)]
    assert bench.planned_codes(delays, 2.0e-9, 2.5e-9, [0.0] * 32, 0.97e-9) == {14, 15, 31}
    # with one crossing past the middle, the chosen code lies below every code read
    din = falling_din(delays, 2.75e-9, 2.5e-9)
    assert bench.calibration.calibrated_code(din) == (15, False)
    assert bench.planned_codes(delays, 2.75e-9, 2.5e-9, [0.0] * 32, 0.97e-9) == {15, 24, 25, 31}


def test_planned_codes_settle_what_every_code_would():
    steps = np.random.default_rng(3).uniform(135e-12, 165e-12, 31)
    delays = list(0.73e-9 + np.concatenate([[0.0], np.cumsum(steps)]))
    for period in (1.25e-9, 1.6667e-9, 2.5e-9):
        for fall in np.linspace(0.0, period, 37, endpoint=False):
            din = falling_din(delays, fall, period)
            expected = bench.calibration.calibrated_code(din)
            codes = bench.planned_codes(delays, fall, period, [0.0] * 32, delays[0] - 30e-12)
            assert bench.judged_code(readings_of(codes, delays, din), delays[0] - 30e-12, period) == expected
            # a fall point off by 20 ps is read around, or left undecided, never judged wrong
            codes = bench.planned_codes(delays, fall + 20e-12, period, [25e-12] * 32, delays[0] - 30e-12)
            try:
                assert bench.judged_code(readings_of(codes, delays, din), delays[0] - 30e-12, period) == expected
            except bench.Undecided:
                pass


def test_holds_no_fall_counts_whole_periods():
    interval = (1.6e-9, 1.7e-9)
    assert bench.holds_no_fall(interval, 1.75e-9, 2.8e-9, 1.25e-9)
    assert not bench.holds_no_fall(interval, 1.75e-9, 2.9e-9, 1.25e-9)
    assert not bench.holds_no_fall(interval, 0.3e-9, 0.5e-9, 1.25e-9)
    assert bench.holds_no_fall(interval, 0.46e-9, 1.59e-9, 1.25e-9)


def test_falling_interval_narrows_over_periods():
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    low, high = bench.falling_interval(readings_of([4, 5, 12, 13], EVEN, din), 1.25e-9)
    assert (low, high) == pytest.approx((1.6e-9, 1.7e-9))
    assert bench.falling_interval(readings_of([6, 7, 8], EVEN, din), 1.25e-9) is None


def test_planner_reads_around_an_open_span():
    # din falls 1.62 ns after the launch: the sampling edge comes at 0.625 ns, 255 ps after
    planner = bench.Planner(line_delays(first=500.0, step=150.0), {0: 1.0e-9}, 0.255e-9, 0.0, 1.0e-9, 1.25e-9)
    # with no measured code near, code 4 may already pass the point
    assert planner.codes({}) == {3, 4, 5, 12, 13}
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    readings = {code: (din[code], EVEN[code], 0.0, None) for code in (4, 5, 12, 13)}
    # din falls at 0.35 to 0.5 ns a period earlier, so a span up to 1.45 ns holds no fall to read around
    open_span = bench.Undecided('codes 1 to 4 were not read', (0.97e-9, 1.45e-9))
    assert planner.codes(readings, open_span) == planner.codes(readings) == {4, 5, 12, 13}
    assert planner.judge(readings) == (8, False)
    assert planner.fall_offset(readings) == pytest.approx((0.255e-9, 0.0))
    # din seen to fall 0.3 ns later: the middle of the crossings read, give or take half their width
    late = falling_din(EVEN, 1.92e-9, 1.25e-9)
    readings = {code: (late[code], EVEN[code], 0.0, None) for code in (6, 7, 14, 15)}
    offset, spread = planner.fall_offset(readings)
    # both pairs place the fall in (1.9, 2.0] ns, 0.625 ns + 1.25 ns is the next sampling edge
    assert offset == pytest.approx(0.625e-9 + 1.25e-9 - 1.95e-9)
    assert spread == pytest.approx(50e-12)


def test_planner_reads_no_further_than_the_second_crossing():
    planner = bench.Planner(line_delays(first=500.0, step=150.0), {0: 1.0e-9}, 0.255e-9, 0.0, 1.0e-9, 1.25e-9)
    # din falls in (1.6, 1.75] ns and every 1.25 ns on, between codes 4 and 5, 12 and 13, 20 and 21
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    readings = {code: (din[code], EVEN[code], 0.0, None) for code in (4, 5, 11, 12)}
    with pytest.raises(bench.Undecided) as past:
        planner.judge(readings)
    assert past.value.span == pytest.approx((2.8e-9, float('inf')))
    assert past.value.found == 1
    # one crossing is read, so only the next fall is read around, never the falls a period later
    assert planner.codes(readings, past.value) - set(readings) == {13, 14}
    readings.update({code: (din[code], EVEN[code], 0.0, None) for code in (13, 14)})
    assert planner.judge(readings) == bench.calibration.calibrated_code(din) == (8, False)
    # a gap with no crossing below it is read around its first two falls
    readings = {code: (din[code], EVEN[code], 0.0, None) for code in (0, 1, 20, 21)}
    with pytest.raises(bench.Undecided) as gap:
        planner.judge(readings)
    assert gap.value.span == pytest.approx((1.15e-9, 4.0e-9))
    assert gap.value.found == 0
    assert planner.codes(readings, gap.value) - set(readings) == {3, 4, 5, 11, 12, 13}


def test_calibrate_at_stops_reading_at_the_second_crossing():
    line = FakeLine()
    planner = planner_at(16, line)
    # din falls between codes 5 and 6 and a period later between 14 and 15, which the first sweep missed
    first = line.read(16, [4, 5, 6, 12, 13, 14], 0.92, 'sweep_n16_0')
    readings, choices = bench.calibrate_at(16, 0.92, planner, line, lambda text: None, first)
    assert choices == {(): bench.calibration.calibrated_code(line.din(16))} == {(): (10, False)}
    assert [name for _, _, name, _ in line.sweeps] == ['sweep_n16_0', 'sweep_n16_1']
    assert max(line.sweeps[-1][1]) <= 16


def test_planner_reads_between_a_one_and_a_zero():
    planner = bench.Planner(line_delays(first=500.0, step=150.0), {0: 1.0e-9}, 0.255e-9, 0.0, 1.0e-9, 1.25e-9)
    # din as if it fell 0.3 ns later than expected
    din = falling_din(EVEN, 1.92e-9, 1.25e-9)
    readings = {code: (din[code], EVEN[code], 0.0, None) for code in (3, 4, 5, 8, 12, 13)}
    with pytest.raises(bench.Undecided):
        planner.judge(readings)
    assert {6, 7} <= planner.codes(readings)


def test_edge_at_a_code_between_codes_read():
    taps = line_delays(first=500.0, step=150.0)
    # the sweep's steps come out 2 % longer than the tap sweep's
    readings = {5: (0, 1.75e-9, 21.75e-9, [1.0e-9]), 13: (0, 2.974e-9, 182.974e-9, [2.0e-9])}
    edge, delay, sampling = bench.edge_at(8, readings, taps)
    assert delay == pytest.approx(1.75e-9 + 3 * 153e-12)
    assert edge == pytest.approx(21.75e-9 + 3 * 153e-12)
    assert sampling == [1.0e-9]
    assert bench.edge_at(13, readings, taps)[1] == pytest.approx(2.974e-9)
    for outside in (4, 14):
        with pytest.raises(bench.BenchError):
            bench.edge_at(outside, readings, taps)
    with pytest.raises(bench.BenchError):
        bench.edge_at(8, {5: readings[5], 13: (0, 1.7e-9, 0.0, [])}, taps)


def test_every_deck_carries_the_wire_estimates_beside_the_cell(tmp_path):
    header, netlist = tmp_path / 'header.spice', tmp_path / 'cells.spice'
    decks = [bench.dtc_deck(header, netlist), bench.window_deck(header, netlist, PERIOD),
             bench.setup_deck(header, netlist), bench.launch_deck(header, netlist, 1.8),
             bench.sweep_deck(header, netlist, 1.8, bench.Sweep(12, [3, 4], 0.87), 'sweep')]
    for deck in decks:
        lines = [line.split(';')[0].split() for line in deck.splitlines()]
        assert ['cw_fb', 'fb', '0', '10f'] in lines
        assert ['cw_din', 'din', '0', '15f'] in lines
        assert sum(1 for line in lines if line and line[-1] == 'retime_cell') == 1


def largest_steps(deck):
    units = {'p': 1e-12, 'n': 1e-9}
    steps = []
    for line in deck.splitlines():
        fields = line.split()
        if fields[:1] == ['tran']:
            assert len(fields) == 5, line
            text = fields[4]
            steps.append(float(text[:-1]) * units[text[-1]] if text[-1] in units else float(text))
    assert steps
    return steps


def test_every_deck_takes_fifty_steps_a_dco_cycle(tmp_path):
    header, netlist = tmp_path / 'header.spice', tmp_path / 'cells.spice'
    for modulus in bench.MODULI:
        sweep = bench.Sweep(modulus, [3, 4], 0.87)
        steps = largest_steps(bench.sweep_deck(header, netlist, 1.8, sweep, 'sweep'))
        assert max(steps) <= sweep.period / 50 * 1.001
        assert max(steps) >= sweep.period / 100
    fastest = PERIOD * 1e-12
    decks = [bench.launch_deck(header, netlist, 1.8), bench.setup_deck(header, netlist),
             bench.window_deck(header, netlist, PERIOD),
             bench.window_deck(header, netlist, PERIOD, bench.CALIBRATION_PROBES),
             bench.dtc_deck(header, netlist)]
    for deck in decks:
        assert max(largest_steps(deck)) <= fastest / 50 * 1.001


def test_largest_steps_reads_suffixes_and_needs_a_tran_line():
    assert largest_steps('tran 2p 5n 0 20p\ntran 10p 1e-07 0 2.5e-11\n') == pytest.approx([20e-12, 25e-12])
    with pytest.raises(AssertionError):
        largest_steps('* no analysis\n.end\n')
    with pytest.raises(AssertionError):
        largest_steps('tran 10p 1e-07\n')


def test_sweep_clock_complement_follows_the_one_source(tmp_path):
    deck = bench.sweep_circuit(tmp_path / 'h', tmp_path / 'n', 1.8, bench.Sweep(11, [3, 4], 0.87))
    assert deck.count('pulse(') == 1
    assert 'eclkb clkb_source 0 vdd clk_source 1' in deck


def test_planner_searches_when_nothing_read_falls():
    planner = bench.Planner(line_delays(first=500.0, step=150.0), {0: 1.0e-9}, 0.255e-9, 0.0, 1.0e-9, 1.25e-9)
    readings = {code: (1, EVEN[code], 0.0, None) for code in (4, 5, 12, 13)}
    codes = planner.codes(readings)
    # within three steps of the falls expected at 1.62 ns and 2.87 ns
    assert set(range(2, 8)) <= codes and set(range(10, 16)) <= codes
    assert not codes & {0, 1, 17, 18}


# sweeps at once

PATIENCE_SECONDS = 60

def wait_until(condition, seconds=PATIENCE_SECONDS):
    deadline = time.monotonic() + seconds
    while not condition():
        assert time.monotonic() < deadline, 'timed out'
        time.sleep(0.01)


def test_slots_hold_at_most_their_count():
    slots = bench.Slots(2)
    inside, most, lock = [0], [0], threading.Lock()

    def run(_):
        with slots.held():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.2)
            with lock:
                inside[0] -= 1

    with ThreadPoolExecutor(6) as pool:
        list(pool.map(run, range(6)))
    assert most[0] == 2


def test_slots_serve_the_lower_rank_first_in_either_order():
    for ranks in ((1, 0), (0, 1)):
        slots = bench.Slots(1)
        order, started = [], threading.Event()

        def run(rank):
            with slots.held(rank):
                order.append(rank)

        with slots.held():
            threads = [threading.Thread(target=run, args=(rank,)) for rank in ranks]
            for thread in threads:
                thread.start()
                wait_until(lambda: len(slots.queue) == threads.index(thread) + 1)
        for thread in threads:
            thread.join()
        assert order == [0, 1]


def test_slots_start_gathered_runs_in_rank_order_in_either_order():
    for ranks in ((0.5, 0.0, 0.25), (0.0, 0.25, 0.5)):
        slots = bench.Slots(1)
        order = []

        def run(rank):
            with slots.held(rank):
                order.append(rank)

        with slots.gathered(len(ranks)):
            threads = [threading.Thread(target=run, args=(rank,)) for rank in ranks]
            for thread in threads:
                # nothing starts before the last of them is queued
                assert order == []
                thread.start()
                time.sleep(0.05)
            for thread in threads:
                thread.join(timeout=PATIENCE_SECONDS)
        assert order == [0.0, 0.25, 0.5]


def test_slots_release_gathered_runs_when_one_never_comes():
    slots = bench.Slots(2)
    order = []

    def run():
        with slots.held():
            order.append('started')

    with slots.gathered(3):
        worker = threading.Thread(target=run)
        worker.start()
        worker.join(timeout=0.1)
        assert worker.is_alive()
        slots.release()
        worker.join(timeout=PATIENCE_SECONDS)
    assert order == ['started']


def test_sweep_parts_known_answer():
    assert bench.sweep_parts([4, 5, 12, 13]) == [[4, 5, 12, 13]]
    assert bench.sweep_parts(list(range(8))) == [list(range(8))]
    assert bench.sweep_parts(list(range(9))) == [[0, 1, 2, 3], [4, 5, 6, 7, 8]]
    parts = bench.sweep_parts(list(range(31, 4, -1)))
    assert parts == [list(range(5, 14)), list(range(14, 23)), list(range(23, 32))]
    assert len(bench.sweep_parts(list(range(32)))) == bench.SIMULATORS


class FakeLine:
    """din and delays of every code at each modulus, from a window that ends at a
    fixed time before the sampling edge, read as the sweeps would."""

    def __init__(self, fall=1.62e-9, window=350e-12, broken=None, gap=None, levels=None, sampled=False,
                 before_sampling=None, gather=0):
        self.fall, self.window, self.broken, self.gap = fall, window, broken, gap
        self.levels, self.sampled = levels or {}, sampled
        self.before_sampling, self.gather = before_sampling, gather
        self.sweeps, self.sizes = [], []
        self.running = self.most_running = 0
        self.deadline = None
        self.lock = threading.Condition()

    def delays(self, modulus):
        return [0.73e-9 + 2e-12 * (modulus - 8) + 150e-12 * code for code in range(32)]

    def din(self, modulus):
        period = 1 / (modulus * bench.REFERENCE_HZ)
        window = self.window if self.gap is None else period - self.gap
        # with before_sampling, din falls that long before the sampling edge half a period after launch
        fall = self.fall if self.before_sampling is None else period / 2 - self.before_sampling
        return falling_din(self.delays(modulus), fall, period, window)

    def read(self, modulus, codes, phase, name, rank=0, size=None):
        with self.lock:
            self.sweeps.append((modulus, list(codes), name, rank))
            self.sizes.append(size)
            self.running += 1
            self.most_running = max(self.most_running, self.running)
            self.lock.notify_all()
            # a read that gathers waits for that many side by side, which reads in turn never reach
            if self.deadline is None:
                self.deadline = time.monotonic() + PATIENCE_SECONDS
            self.lock.wait_for(lambda: self.most_running >= self.gather,
                               timeout=max(0.0, self.deadline - time.monotonic()))
            self.running -= 1
        if self.broken is not None and self.broken in codes:
            raise bench.BenchError('ngspice failed')
        delays, din = self.delays(modulus), self.din(modulus)
        readings = {code: (din[code], delays[code], 1e-6 + delays[code], np.array([1e-6 + delays[code] + 0.4e-9]))
                    for code in codes}
        if self.sampled:
            # launches at 1 us, clk_b rising half a period after each clock edge
            period = 1 / (modulus * bench.REFERENCE_HZ)
            sampling = 1e-6 + period / 2 + period * np.arange(-1, 8)
            readings = {code: reading[:3] + (sampling,) for code, reading in readings.items()}
        for code, level in self.levels.get(modulus, {}).items():
            if code in readings:
                readings[code] = (int(level > 0.9),) + readings[code][1:4] + (level,)
        return readings


def planner_at(modulus, line, fall_offset=None):
    period = 1 / (modulus * bench.REFERENCE_HZ)
    launch = line.delays(modulus)[0]
    if fall_offset is None:
        fall_offset = period / 2 - line.fall % period
    return bench.Planner(line_delays(first=500.0, step=150.0), {0: launch}, fall_offset, 0.0, launch, period)


def test_calibrate_at_settles_from_the_first_readings():
    line = FakeLine()
    planner = planner_at(16, line)
    first = line.read(16, sorted(planner.codes({})), 0.92, 'sweep_n16_0')
    readings, choices = bench.calibrate_at(16, 0.92, planner, line, lambda text: None, first)
    # din falls between codes 5 and 6 and a period later between 14 and 15
    assert choices == {(): bench.calibration.calibrated_code(line.din(16))} == {(): (10, False)}
    assert len(line.sweeps) == 1
    assert readings == first


def test_calibrate_at_reads_every_code_when_no_crossing_is_found():
    # din falls half a period away from where the plan looks for it, in a narrow gap
    line = FakeLine(fall=1.62e-9 + 0.625e-9, window=1.1e-9)
    planner = planner_at(16, FakeLine())
    notes = []
    readings, choices = bench.calibrate_at(16, 0.92, planner, line, notes.append)
    assert choices == {(): bench.calibration.calibrated_code(line.din(16))}
    assert sorted(readings) == list(range(32))
    assert any('no crossing read yet' in text for text in notes)
    # later sweeps run behind the first sweeps, and no code is read twice
    assert all(rank == 1 for *_, rank in line.sweeps)
    read = [code for _, codes, _, _ in line.sweeps for code in codes]
    assert len(read) == len(set(read)) == 32


def test_calibrate_at_takes_every_code_again_after_irregular_readings():
    line = FakeLine()
    planner = planner_at(16, line)
    din, delays = line.din(16), line.delays(16)
    # crossings half a period apart cannot both be where din falls
    first = {code: (din[code], delays[code], 0.0, None) for code in (5, 6)}
    first.update({9: (1, delays[9], 0.0, None), 10: (0, delays[10], 0.0, None)})
    notes = []
    readings, choices = bench.calibrate_at(16, 0.92, planner, line, notes.append, first)
    assert any('do not repeat' in text for text in notes)
    assert [codes for _, codes, name, _ in line.sweeps] == [list(range(32))]
    assert choices == {(): bench.calibration.calibrated_code(din)}
    assert readings[10][0] == din[10]


def test_calibrate_at_fails_with_a_failed_sweep():
    line = FakeLine(fall=1.62e-9 + 0.625e-9, window=1.1e-9, broken=20)
    with pytest.raises(bench.BenchError):
        bench.calibrate_at(16, 0.92, planner_at(16, FakeLine()), line, lambda text: None)


def test_bench_read_joins_the_parts_of_a_long_plan(monkeypatch):
    runs = []

    class Result:
        def __init__(self, sweep):
            self.din = [code % 2 for code in sweep.codes]
            self.delays = [1e-9 + 150e-12 * code for code in sweep.codes]
            self.divdel = [2e-6 + delay for delay in self.delays]
            self.sampling = np.array([sweep.codes[0] * 1e-9])
            self.undecided = {1: 0.7}

    def fake_sweep(header, netlist, vdd, workdir, sweep, name, rank=0):
        runs.append((name, sweep.codes, rank))
        return Result(sweep)

    monkeypatch.setattr(bench, 'run_sweep', fake_sweep)
    circuit = bench.Bench('h', 'n', 1.8, Path('.'))
    readings = circuit.read(12, list(range(3, 23)), 0.87, 'sweep_n12_all', rank=1)
    assert sorted(runs) == [('sweep_n12_all_0', [3, 4, 5, 6, 7, 8, 9], 1),
                            ('sweep_n12_all_1', [10, 11, 12, 13, 14, 15], 1),
                            ('sweep_n12_all_2', [16, 17, 18, 19, 20, 21, 22], 1)]
    assert sorted(readings) == list(range(3, 23))
    assert readings[14][:3] == pytest.approx((0, 1e-9 + 14 * 150e-12, 2e-6 + 1e-9 + 14 * 150e-12))
    # each reading keeps the sampling edges of its own sweep
    assert readings[14][3][0] == pytest.approx(10e-9)
    assert readings[22][3][0] == pytest.approx(16e-9)
    # a level between the rails stays with its own code
    assert bench.undecided_reads(readings) == {4: 0.7, 11: 0.7, 17: 0.7}
    runs.clear()
    assert sorted(circuit.read(12, [5, 4], 0.87, 'sweep_n12_0')) == [4, 5]
    assert runs == [('sweep_n12_0', [4, 5], 0)]
    runs.clear()
    circuit.read(12, list(range(12)), 0.87, 'sweep_n12_0', size=4)
    assert sorted(runs) == [('sweep_n12_0_0', [0, 1, 2, 3], 0), ('sweep_n12_0_1', [4, 5, 6, 7], 0),
                            ('sweep_n12_0_2', [8, 9, 10, 11], 0)]
    assert circuit.read(12, [], 0.87, 'sweep_n12_1') == {}


def test_calibrate_plans_every_first_sweep_from_the_opening_runs(monkeypatch):
    line = FakeLine(before_sampling=150e-12, gather=len(bench.MODULI))
    monkeypatch.setattr(bench, 'Bench', lambda *args: line)
    notes = []
    taps = line_delays(first=500.0, step=150.0)
    launch = line.delays(8)[0]
    margins, chosen, read = bench.calibrate('h', 'n', 1.8, Path('.'), taps, 150e-12, 60e-12, notes.append,
                                            (launch, 0.0))
    for modulus in bench.MODULI:
        assert chosen[modulus][0] == bench.calibration.calibrated_code(line.din(modulus))[0]
        period = 1 / (modulus * bench.REFERENCE_HZ)
        plan = bench.Planner(taps, {0: launch}, 150e-12, 0.0, launch, period,
                             stretch=bench.sweep_stretch(period)).codes({})
        assert [(codes, name) for number, codes, name, _ in line.sweeps if number == modulus] == \
            [(sorted(plan), f'sweep_n{modulus}_0')]
    assert read == sum(len(codes) for _, codes, _, _ in line.sweeps)
    # the longest first sweeps take the simulators first, and all go before any later sweep
    ranks = {modulus: rank for modulus, _, _, rank in line.sweeps}
    assert all(0 <= rank < 1 for rank in ranks.values())
    by_rank = sorted(line.sweeps, key=lambda sweep: sweep[3])
    steps = [bench.sweep_steps(modulus, len(codes)) for modulus, codes, _, _ in by_rank]
    assert steps == sorted(steps, reverse=True)
    assert ranks[16] < ranks[8]
    # the first sweeps do not wait for each other
    assert line.most_running == len(bench.MODULI)
    lines = [text for text in notes if text.startswith('n = ') and ': din ' in text]
    assert [int(text.split()[2].rstrip(':')) for text in lines] == list(bench.MODULI)


def test_calibrate_at_without_search_reads_the_rest_at_once():
    line = FakeLine(fall=1.62e-9 + 0.625e-9, window=1.1e-9)
    planner = planner_at(16, FakeLine())
    first = line.read(16, sorted(planner.codes({})), 0.92, 'sweep_n16_0')
    readings, choices = bench.calibrate_at(16, 0.92, planner, line, lambda text: None, first, search=False)
    assert choices == {(): bench.calibration.calibrated_code(line.din(16))}
    assert [name for _, _, name, _ in line.sweeps] == ['sweep_n16_0', 'sweep_n16_all']
    assert sorted(readings) == list(range(32))


def calibrate_on(monkeypatch, line, fall_offset, setup=60e-12):
    monkeypatch.setattr(bench, 'Bench', lambda *args: line)
    notes = []
    result = bench.calibrate('h', 'n', 1.8, Path('.'), line_delays(first=500.0, step=150.0), fall_offset, setup,
                             notes.append, (line.delays(8)[0], 0.0))
    names = {modulus: [name for number, _, name, _ in line.sweeps if number == modulus] for modulus in bench.MODULI}
    return result, names, notes


def test_calibrate_searches_around_a_fall_found_at_another_modulus(monkeypatch):
    line = FakeLine(before_sampling=150e-12)
    # the window puts the fall 600 ps from where din falls
    (margins, chosen, read), names, notes = calibrate_on(monkeypatch, line, 750e-12)
    for modulus in bench.MODULI:
        assert chosen[modulus][0] == bench.calibration.calibrated_code(line.din(modulus))[0]
    missed = [modulus for modulus in bench.MODULI if f'n = {modulus}: no crossing read yet' in notes]
    assert len(missed) >= 6
    # at most one reads every code, the others find the fall in one search
    readers = [modulus for modulus in missed if f'sweep_n{modulus}_all' in names[modulus]]
    assert len(readers) <= 1
    for modulus in missed:
        if modulus not in readers:
            assert names[modulus][:2] == [f'sweep_n{modulus}_0', f'sweep_n{modulus}_1']
            assert f'sweep_n{modulus}_all' not in names[modulus]
    # a search is split finer, because the calibration waits on it
    searches = [size for sweep, size in zip(line.sweeps, line.sizes) if sweep[2].endswith('_1')]
    assert searches and set(searches) == {bench.PART_CODES[1]}


def test_calibrate_without_a_window_fall_plans_from_the_lowest_modulus(monkeypatch):
    line = FakeLine(before_sampling=600e-12)
    (margins, chosen, read), names, notes = calibrate_on(monkeypatch, line, None)
    for modulus in bench.MODULI:
        assert chosen[modulus][0] == bench.calibration.calibrated_code(line.din(modulus))[0]
    # the sweep at n = 8 expects the fall at the sampling point, misses and reads every code
    assert 'n = 8: no crossing read yet' in notes
    assert names[8] == ['sweep_n8_0', 'sweep_n8_all']
    order = [name for _, _, name, _ in line.sweeps]
    for modulus in bench.MODULI[1:]:
        assert names[modulus][0] == f'sweep_n{modulus}_0'
        assert order.index(f'sweep_n{modulus}_0') > order.index('sweep_n8_all')
        assert f'sweep_n{modulus}_all' not in names[modulus]
        assert f'n = {modulus}: no crossing read yet' not in notes


def test_calibrate_reports_a_fall_after_irregular_first_readings(monkeypatch):
    line = FakeLine(before_sampling=150e-12)
    real = bench.falling_interval

    # the first readings at n = 12 do not repeat at the period, so it reads every code
    def falling_interval(readings, period):
        if period == pytest.approx(1 / (12 * bench.REFERENCE_HZ)) and 0 < len(readings) < 32:
            raise bench.Irregular('crossings do not repeat')
        return real(readings, period)

    monkeypatch.setattr(bench, 'falling_interval', falling_interval)
    outcome = []
    worker = threading.Thread(target=lambda: outcome.append(calibrate_on(monkeypatch, line, 750e-12)))
    worker.start()
    worker.join(timeout=PATIENCE_SECONDS)
    assert not worker.is_alive()
    (margins, chosen, read), names, notes = outcome[0]
    for modulus in bench.MODULI:
        assert chosen[modulus][0] == bench.calibration.calibrated_code(line.din(modulus))[0]
    assert names[12] == ['sweep_n12_0', 'sweep_n12_all']


def test_calibrate_lets_waiting_moduli_go_when_one_fails(monkeypatch):
    line = FakeLine(before_sampling=600e-12, broken=0)
    outcome = []

    def run():
        try:
            calibrate_on(monkeypatch, line, None)
        except bench.BenchError as error:
            outcome.append(error)

    worker = threading.Thread(target=run)
    worker.start()
    worker.join(timeout=PATIENCE_SECONDS)
    assert not worker.is_alive()
    assert len(outcome) == 1
    assert {modulus for modulus, *_ in line.sweeps} == {8}


def test_sweep_stretch_known_answer():
    # a 50 ps step at n = 8 is 30 ps above the tap sweep's, a 25 ps step at n = 16 is 5 ps
    assert bench.sweep_stretch(2.5e-9) == pytest.approx(0.015)
    assert bench.sweep_stretch(1.25e-9) == pytest.approx(0.0025)
    assert bench.sweep_stretch(0.5e-9) == 0.0
    for period in (0.0, -1e-9, float('nan'), float('inf')):
        with pytest.raises(bench.BenchError):
            bench.sweep_stretch(period)


def test_planner_stretches_the_tap_delays_above_code_0():
    taps = line_delays(first=500.0, step=150.0)
    planner = bench.Planner(taps, {0: 1e-9}, 150e-12, 0.0, 1e-9, 2.5e-9, stretch=0.02)
    assert planner.taps[0] == 500.0
    assert planner.taps[10] == pytest.approx(500.0 + 1500.0 * 1.02)
    # a fall 2.55 ns past code 0 lies between codes 16 and 17 on the line, and between 16 and 17
    # once stretched, but 2.4 ns lies between 15 and 16 only on the plain line
    plain = bench.Planner(taps, {0: 1e-9}, 150e-12, 0.0, 1e-9, 2.5e-9)
    assert bench.predicted_delays(planner.taps, {0: 1e-9})[16] == pytest.approx(1e-9 + 2.448e-9)
    assert bench.predicted_delays(plain.taps, {0: 1e-9})[16] == pytest.approx(1e-9 + 2.4e-9)


def test_sweep_steps_grow_with_codes_and_modulus():
    # n = 8: 11 periods to the first launch, 0.82 of a cycle past it and 0.1 ns
    assert bench.sweep_steps(8, 1) == pytest.approx((0.5e-9 + 11 * 2.5e-9 + 0.82 * 20e-9 + 0.1e-9) / 50e-12)
    assert bench.sweep_steps(8, 2) - bench.sweep_steps(8, 1) == pytest.approx(20e-9 / 50e-12)
    assert bench.sweep_steps(16, 2) - bench.sweep_steps(16, 1) == pytest.approx(20e-9 / 25e-12)
    assert bench.sweep_steps(16, 4) > bench.sweep_steps(8, 4)
    with pytest.raises(bench.BenchError):
        bench.sweep_steps(8, 0)


def test_falls_give_the_nearest_modulus_in_either_order():
    for order in ((14, 10), (10, 14)):
        falls = bench.Falls([8, 10, 12, 14, 16], [10, 12, 14])
        offsets = {10: (100e-12, 10e-12), 14: (200e-12, 20e-12)}
        for modulus in order:
            falls.found(modulus, *offsets[modulus])
        falls.missed(12)
        assert falls.nearest(12) == offsets[10]
        assert falls.nearest(13) == offsets[14]
        assert falls.nearest(8) == offsets[10]
        assert falls.nearest(16) == offsets[14]


def waiting_for(falls, modulus, answers):
    worker = threading.Thread(target=lambda: answers.append((modulus, falls.nearest(modulus))))
    worker.start()
    worker.join(timeout=0.2)
    return worker


def test_falls_wait_for_every_first_sweep():
    falls = bench.Falls([8, 9, 10], [8, 9, 10])
    answers = []
    falls.missed(9)
    worker = waiting_for(falls, 9, answers)
    falls.found(8, 100e-12, 10e-12)
    worker.join(timeout=0.2)
    # n = 10 may still find a nearer fall
    assert worker.is_alive()
    falls.found(10, 200e-12, 20e-12)
    worker.join(timeout=PATIENCE_SECONDS)
    assert answers == [(9, (100e-12, 10e-12))]


def test_falls_choose_the_lowest_modulus_to_read_every_code():
    falls = bench.Falls([8, 9, 10], [8, 9, 10])
    answers = []
    falls.missed(9)
    falls.missed(10)
    later = waiting_for(falls, 9, answers)
    assert later.is_alive()
    falls.missed(8)
    # n = 9 waits for n = 8, which reads every code
    later.join(timeout=0.2)
    assert later.is_alive()
    assert falls.nearest(8) is None
    falls.found(8, 150e-12, 30e-12)
    later.join(timeout=PATIENCE_SECONDS)
    assert answers == [(9, (150e-12, 30e-12))]
    # once every code was read without a fall, every other calibration reads every code too
    falls = bench.Falls([8, 9, 10], [8])
    falls.missed(8)
    assert falls.nearest(8) is None
    falls.missed(8, every_code=True)
    assert falls.nearest(9) is None and falls.nearest(10) is None


def test_falls_reject_garbled_offsets_and_raise_after_a_failure():
    falls = bench.Falls([8, 9], [8, 9])
    for offset, spread in ((float('nan'), 0.0), (100e-12, -1e-12), (float('inf'), 0.0), (100e-12, float('nan'))):
        with pytest.raises(bench.BenchError):
            falls.found(8, offset, spread)
    errors = []

    def wait():
        try:
            falls.nearest(9)
        except bench.BenchError as error:
            errors.append(error)

    worker = threading.Thread(target=wait)
    worker.start()
    worker.join(timeout=0.2)
    assert worker.is_alive()
    falls.fail()
    worker.join(timeout=PATIENCE_SECONDS)
    assert not worker.is_alive() and len(errors) == 1


def test_lost_readings_hold_no_crossing():
    planner = planner_at(16, FakeLine())
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    assert not bench.lost(readings_of([4, 5, 12, 13], EVEN, din), planner)
    assert bench.lost(readings_of([6, 7, 8], EVEN, din), planner)
    assert not bench.lost({}, planner)
    # crossings that do not repeat at the period are left to the judgement
    irregular = {**readings_of([4, 5], EVEN, din), 8: (1, EVEN[8]), 9: (0, EVEN[9])}
    assert not bench.lost(irregular, planner)


# din between the rails

def test_resolved_choices_take_each_undecided_read_both_ways():
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    readings = {code: (din[code], EVEN[code], 0.0, None, None) for code in range(32)}
    assert bench.resolved_choices(readings) == {(): (8, False)}
    # code 5 reads 0 in truth; read as 1 it moves the first crossing to code 6
    readings[5] = (1, EVEN[5], 0.0, None, 1.2)
    assert bench.resolved_choices(readings) == {(0,): (8, False), (1,): (9, False)}
    readings[13] = (0, EVEN[13], 0.0, None, 0.5)
    assert bench.resolved_choices(readings) == {(0, 0): (8, False), (0, 1): (9, False),
                                                (1, 0): (9, False), (1, 1): (9, False)}


def test_resolved_choices_keep_a_failed_resolution():
    din = [0] * 32
    readings = {code: (din[code], EVEN[code]) for code in range(32)}
    readings[3] = (0, EVEN[3], 0.0, None, 0.8)
    assert bench.resolved_choices(readings) == {(0,): (16, True), (1,): (14, False)}


def test_resolved_choices_need_every_code_and_few_undecided_reads():
    din = falling_din(EVEN, 1.62e-9, 1.25e-9)
    readings = {code: (din[code], EVEN[code], 0.0, None, None) for code in range(32)}
    with pytest.raises(bench.BenchError):
        bench.resolved_choices({code: readings[code] for code in range(31)})
    for code in range(10):
        readings[code] = readings[code][:4] + (0.9,)
    assert len(bench.resolved_choices(readings)) == 1024
    readings[10] = readings[10][:4] + (0.9,)
    with pytest.raises(bench.BenchError):
        bench.resolved_choices(readings)


def test_worst_choice_takes_the_lower_margin_in_either_order():
    # sampling points at 10.6 ns + k * 1.25 ns, divdel 150 ps later each code
    sampling = 10.6e-9 + 1.25e-9 * np.arange(-2, 6)
    readings = {code: (0, 1e-9 + 150e-12 * code, 10e-9 + 150e-12 * code, sampling) for code in range(32)}
    # code 8 lies 0.6 ns from a sampling point and code 11 0.2 ns
    for choices in ({(0,): (8, False), (1,): (11, False)}, {(0,): (11, False), (1,): (8, False)}):
        margin, choice = bench.worst_choice(choices, readings, line_delays(), 0.0, 1.25e-9)
        assert margin == pytest.approx(0.16)
        assert choice == (11, False)
    margin, choice = bench.worst_choice({(): (8, False)}, readings, line_delays(), 0.0, 1.25e-9)
    assert (margin, choice) == (pytest.approx(0.48), (8, False))
    # the setup point, not the clock, sets the margin
    assert bench.worst_choice({(): (11, False)}, readings, line_delays(), 100e-12, 1.25e-9)[0] == \
        pytest.approx(0.08)
    with pytest.raises(bench.BenchError):
        bench.worst_choice({}, readings, line_delays(), 0.0, 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.worst_choice({(): (8, False)}, {7: readings[7]}, line_delays(), 0.0, 1.25e-9)


@pytest.mark.parametrize('level, extra, path', [(1.0, [], 'din between the rails at codes [5]'),
                                                (0.8, [], 'din between the rails at codes [5]'),
                                                (0.8, [4], 'do not repeat')])
def test_calibrate_at_reads_every_code_after_a_read_between_the_rails(level, extra, path):
    # code 5 reads 1 in truth. Taken at 0.8 V as 0 beside code 4, it gives crossings that do not repeat.
    line = FakeLine(levels={16: {5: level}})
    planner = planner_at(16, line)
    first = line.read(16, sorted(planner.codes({}) | set(extra)), 0.92, 'sweep_n16_0')
    assert 5 in first
    notes = []
    readings, choices = bench.calibrate_at(16, 0.92, planner, line, notes.append, first)
    assert choices == {(0,): (9, False), (1,): (10, False)}
    assert sorted(readings) == list(range(32))
    assert bench.undecided_reads(readings) == {5: level}
    assert any(path in text for text in notes)
    assert 'n = 16: reading every code' in notes
    assert line.sweeps[-1][2] == 'sweep_n16_all'


def test_calibrate_gives_the_worst_margin_over_the_resolutions(monkeypatch):
    def run(line):
        monkeypatch.setattr(bench, 'Bench', lambda *args: line)
        notes = []
        margins, chosen, _ = bench.calibrate('h', 'n', 1.8, Path('.'), line_delays(first=500.0, step=150.0),
                                             1.25e-9 - line.fall, 60e-12, notes.append,
                                             (line.delays(8)[0], 0.0))
        return margins, chosen, notes

    margins, chosen, notes = run(FakeLine(sampled=True))
    assert not any('between the rails' in text for text in notes)
    # divdel at code 10 comes 2.246 ns after its launch, 431 ps past the sampling point at 1.815 ns
    assert chosen[16][0] == 10
    assert margins[16] == pytest.approx(0.431 / 1.25, abs=1e-3)

    worst, worst_chosen, worst_notes = run(FakeLine(sampled=True, levels={16: {5: 1.0}}))
    # read as 0, code 5 moves the choice to code 9, 281 ps past that sampling point
    assert worst_chosen[16][0] == 9
    assert worst[16] == pytest.approx(0.281 / 1.25, abs=1e-3)
    assert 'n = 16: din between the rails at codes 5 (1.00 V); read as 0 code 9, as 1 code 10' in worst_notes
    assert any(text.startswith('n = 16: din ') and ' 5:? ' in text for text in worst_notes)
    assert {modulus: margin for modulus, margin in worst.items() if modulus != 16} == \
        {modulus: margin for modulus, margin in margins.items() if modulus != 16}
