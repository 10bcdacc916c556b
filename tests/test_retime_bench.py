import importlib.util
import subprocess
import sys
from pathlib import Path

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


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv('SIGNOFF_HEADER', str(tmp_path / 'header.spice'))
    monkeypatch.setenv('SIGNOFF_NETLIST', str(tmp_path / 'netlist.spice'))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))

    def failing(*args):
        raise bench.BenchError('simulation failed')
    monkeypatch.setattr(bench, 'measure_dtc', failing)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out

    monkeypatch.setattr(bench, 'measure_dtc', lambda *args: line_delays())
    monkeypatch.setattr(bench, 'measure_window', failing)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out


def test_main_rejects_a_window_away_from_the_sampling_edge(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv('SIGNOFF_HEADER', str(tmp_path / 'header.spice'))
    monkeypatch.setenv('SIGNOFF_NETLIST', str(tmp_path / 'netlist.spice'))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    monkeypatch.setattr(bench, 'measure_dtc', lambda *args: line_delays())
    monkeypatch.setattr(bench, 'measure_window', lambda *args: (400.0, 600.0, 3.0, 2.0))
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out

    monkeypatch.setattr(bench, 'measure_window', lambda *args: (400.0, 40.0, 3.0, 2.0))
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert 'dtc_step_min_ps = 150.0' in out
    assert 'din_window_ps = 400.0' in out
    assert 'h1_offset_ps = 3.0' in out
    assert 'helper_shift_ps = 2.00' in out


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv('SIGNOFF_HEADER', raising=False)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out
