import importlib.util
import subprocess
import sys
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
    return line_delays(), 60e-12, {8: 0.41, 12: 0.33, 16: 0.38}, {16: (5, FakeSweep())}


class FakeSweep:
    delays = [1.5e-9 + 150e-12 * code for code in range(32)]


def test_main_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)

    def failing(*args, **kwargs):
        raise bench.BenchError('simulation failed')
    monkeypatch.setattr(bench, 'calibrate', failing)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out

    monkeypatch.setattr(bench, 'calibrate', calibrated)
    monkeypatch.setattr(bench, 'measure_window', failing)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out


def test_main_rejects_a_window_away_from_the_sampling_edge(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(bench, 'calibrate', calibrated)
    monkeypatch.setattr(bench, 'measure_window', lambda *args: (400.0, 600.0, 3.0, 2.0))
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out

    monkeypatch.setattr(bench, 'measure_window', lambda *args: (400.0, 40.0, 3.0, 2.0))
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert 'margin_ui = 0.330' in out
    assert 'margin_worst_n = 12' in out
    assert 'dtc_step_min_ps = 150.0' in out
    assert 'delay_at_code_ns = 2.250' in out
    assert 'setup_ps = 60.0' in out
    assert 'din_window_ps = 400.0' in out
    assert 'helper_shift_ps = 2.00' in out


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv('SIGNOFF_HEADER', raising=False)
    assert bench.main() != 0
    assert ' = ' not in capsys.readouterr().out


# calibration on transistors

def test_din_per_code_reads_clean_levels():
    time = [0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9]
    din = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert bench.din_per_code(time, din, [0.5e-9, 2e-9, 4e-9], 1.8) == [0, 1, 0]


def test_din_per_code_rejects_mid_rail_missing_and_garbled():
    time = [0.0, 1e-9, 2e-9]
    din = [0.0, 0.9, 1.8]
    with pytest.raises(bench.BenchError):
        bench.din_per_code(time, din, [1e-9], 1.8)
    with pytest.raises(bench.BenchError):
        bench.din_per_code(time, din, [3e-9], 1.8)
    with pytest.raises(bench.BenchError):
        bench.din_per_code(time, din[:2], [0.5e-9], 1.8)
    with pytest.raises(bench.BenchError):
        bench.din_per_code(time, [0.0, float('nan'), 1.8], [0.5e-9], 1.8)


def test_chosen_code_known_answers():
    din = [1] * 4 + [0] * 5 + [1] * 4 + [0] * 19
    assert bench.chosen_code(din) == (8, False)
    assert bench.chosen_code(din[:14]) == (8, False)
    single = [1] * 20 + [0] * 12
    assert bench.chosen_code(single) == (10, False)
    assert bench.chosen_code([0] * 32) == (16, True)


def test_chosen_code_rejects_a_short_sweep_and_garbled_readings():
    with pytest.raises(bench.BenchError):
        bench.chosen_code([1] * 4 + [0] * 5 + [1] * 3)
    with pytest.raises(bench.BenchError):
        bench.chosen_code([])
    with pytest.raises(bench.BenchError):
        bench.chosen_code([1, 2] + [0] * 30)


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


def test_predicted_crossings_and_sweep_length():
    delays = [1.0e-9 + 150e-12 * code for code in range(32)]
    # sampling points at 0.6 ns + k * 1.25 ns after the launch, less 60 ps of setup
    found = bench.crossing_codes(delays, 0.6e-9, 60e-12, 1.25e-9)
    assert [code for code, _ in found] == [6, 14, 22, 31]
    # code 5 lands 40 ps before the point at 1.25 ns, code 14 60 ps after the one at 2.5 ns
    assert [distance for _, distance in found][:2] == pytest.approx([40e-12, 60e-12], abs=1e-13)
    assert bench.codes_to_sweep(delays, 0.6e-9, 60e-12, 1.25e-9, slack=0.0) == 15
    assert bench.codes_to_sweep(delays, 0.6e-9, 60e-12, 1.25e-9, slack=50e-12) == 23
    assert bench.codes_to_sweep(delays[:5], 0.6e-9, 60e-12, 1.25e-9) == 31


SETUP_LINES = """bench_launch 1.4000E-08 1.5500E-08
bench_setup 1.0E-10 1.5500E-08 1.5600E-08 1.5800E-08
bench_setup -5.0E-11 1.5500E-08 1.5450E-08 1.6900E-08
bench_setup 2.5E-11 1.5500E-08 1.5525E-08 1.6800E-08
bench_setup 6.2E-11 1.5500E-08 1.5562E-08 1.5790E-08
bench_setup 4.4E-11 1.5500E-08 1.5544E-08 1.6780E-08
bench_setup 5.3E-11 1.5500E-08 1.5553E-08 1.5800E-08
bench_setup 4.8E-11 1.5500E-08 1.5548E-08 1.6790E-08
bench_setup 5.0E-11 1.5500E-08 1.5550E-08 1.5900E-08
bench done
"""


def test_parse_setup_and_launch_known_answer():
    assert bench.parse_setup(SETUP_LINES, 1.25e-9) == pytest.approx(49e-12, abs=0.01e-12)
    assert bench.parse_launch(SETUP_LINES) == pytest.approx(1.5e-9)


def test_parse_setup_rejects_missing_garbled_and_crossed_probes():
    lines = SETUP_LINES.splitlines()
    with pytest.raises(bench.BenchError):
        bench.parse_setup('\n'.join(lines[:-3]), 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.parse_setup(SETUP_LINES.replace('1.5548E-08 1.6790E-08', '1.5548E-08 x'), 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.parse_setup(SETUP_LINES.replace('1.5553E-08 1.5800E-08', '1.5553E-08 1.6800E-08'), 1.25e-9)
    with pytest.raises(bench.BenchError):
        bench.parse_launch(SETUP_LINES.replace('bench_launch 1.4000E-08', 'bench_launch 1.6000E-08'))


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
    launches = [0.5e-9 + (bench.RESET_CYCLES + sweep.modulus + code * sweep.modulus) * sweep.period
                for code in range(sweep.codes)]
    divided = [launch + 150e-12 for launch in launches]
    divdel = [start + delay for start, delay in zip(divided, delays)] + list(extra_divdel or [])
    din = np.zeros_like(time)
    for code, bit in enumerate(din_bits):
        din[time > divdel[code] + 1e-9] = vdd * bit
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
    sweep = bench.Sweep(16, 6, 0.87)
    delays = [1.0e-9 + 150e-12 * code for code in range(6)]
    bits = [1, 0, 0, 1, 1, 0]
    waves, launches, divdel = synthetic_waves(sweep, delays, bits)
    result = bench.SweepResult(sweep, waves, 1.8)
    assert result.din == bits
    assert result.launches == pytest.approx(launches, abs=1e-12)
    assert result.divdel == pytest.approx(divdel, abs=1e-12)
    assert result.delays == pytest.approx([delay + 150e-12 for delay in delays], abs=1e-12)
    assert result.launch_to_sampling == pytest.approx(sweep.period / 2, abs=1e-12)
    margin = bench.sampling_margin(result.divdel[2], result.sampling, 50e-12, sweep.period)
    # divdel at 1.45 ns after launch, sampling points at 0.575 ns + k * 1.25 ns
    assert margin == pytest.approx(0.3, abs=0.002)


def test_sweep_result_rejects_missing_and_extra_edges():
    sweep = bench.Sweep(16, 4, 0.87)
    delays = [1.0e-9 + 150e-12 * code for code in range(4)]
    waves, _, divdel = synthetic_waves(sweep, delays, [1, 0, 0, 1])
    short = dict(waves, **{'v(divout)': np.where(waves['time'] > divdel[2] - 1e-9, 0.0, waves['v(divout)'])})
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, short, 1.8)
    glitch, _, _ = synthetic_waves(sweep, delays, [1, 0, 0, 1], extra_divdel=[divdel[1] + 3e-9])
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, glitch, 1.8)
    late = dict(waves, **{'v(din)': np.where(waves['time'] > divdel[1] + 1e-9, 0.9, waves['v(din)'])})
    with pytest.raises(bench.BenchError):
        bench.SweepResult(sweep, late, 1.8)


def test_sweep_plan_launches_from_the_divider_count():
    below = bench.Sweep(9, 3, 0.87)
    assert below.launches[0] == pytest.approx(0.5e-9 + 11 / 450e6)
    assert below.launches[2] - below.launches[0] == pytest.approx(2 * 20e-9)
    top = bench.Sweep(16, 3, 0.87)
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
