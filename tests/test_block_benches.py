import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_bench
import counter_bench
import outbuf_bench
import simulate

VDD = 1.8


def trapezoid_wave(t, rises, falls, rise_time, fall_time):
    corners, levels = [], []
    for rise, fall in zip(rises, falls):
        corners += [rise, rise + rise_time, fall, fall + fall_time]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners, levels, left=0.0, right=0.0)


# supply and averages

def test_supply_voltage_reads_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vddx=3\n.temp 125\n.param vdd=1.71\n")
    assert simulate.supply_voltage(header) == pytest.approx(1.71)


def test_supply_voltage_missing_or_disagreeing_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(RuntimeError):
        simulate.supply_voltage(header)
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    with pytest.raises(RuntimeError):
        simulate.supply_voltage(header)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-6, 1001)
    y = 100e-6 * t / 1e-6
    assert bias_bench.window_mean(t, y, 0.5e-6, 1e-6) == pytest.approx(75e-6, rel=1e-6)
    assert bias_bench.window_mean(t, y, 0.0, 0.5e-6) == pytest.approx(25e-6, rel=1e-6)


def test_window_mean_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        bias_bench.window_mean(t, t, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        bias_bench.window_mean(t, t[:-1], 0.1e-6, 0.5e-6)


def test_settling_time_of_an_exponential():
    tau = 50e-9
    t = np.linspace(0, 2e-6, 200001)
    y = 100e-6 * (1 - np.exp(-(t - 1e-6) / tau))
    y[t < 1e-6] = 0.0
    settled = bias_bench.settling_time(t, y, 1e-6, 100e-6)
    assert settled == pytest.approx(tau * math.log(10), rel=1e-3)


def test_settling_time_never_settles_or_has_no_target():
    t = np.linspace(0, 1e-6, 101)
    y = np.where(t < 0.99e-6, 100e-6, 0.0)
    assert bias_bench.settling_time(t, y, 0.0, 100e-6) == float("inf")
    with pytest.raises(ValueError):
        bias_bench.settling_time(t, y, 0.0, 0.0)


# output buffer edges

def test_edge_figures_known_rise_and_fall():
    t = np.arange(0, 5e-9, 1e-12)
    v = trapezoid_wave(t, [1e-9, 3e-9], [2e-9, 4e-9], 100e-12, 60e-12)
    rise, fall, rises, falls = outbuf_bench.edge_figures(t, v, VDD)
    assert rise == pytest.approx(80e-12, abs=2e-12)
    assert fall == pytest.approx(48e-12, abs=2e-12)
    assert (rises, falls) == (2, 2)


@pytest.mark.parametrize("order", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_edge_figures_keep_the_slowest_edge(order):
    t = np.arange(0, 5e-9, 1e-12)
    corners = [1e-9, 1e-9 + order[0], 2e-9, 2.05e-9, 3e-9, 3e-9 + order[1], 4e-9, 4.05e-9]
    v = np.interp(t, corners, [0, VDD, VDD, 0] * 2)
    rise, fall, _, _ = outbuf_bench.edge_figures(t, v, VDD)
    assert rise == pytest.approx(0.8 * 150e-12, abs=2e-12)
    assert fall == pytest.approx(0.8 * 50e-12, abs=2e-12)


def test_edge_figures_reject_a_wave_short_of_the_rails():
    t = np.arange(0, 5e-9, 1e-12)
    v = 0.2 + 0.7 * trapezoid_wave(t, [1e-9, 3e-9], [2e-9, 4e-9], 100e-12, 100e-12)
    with pytest.raises(ValueError):
        outbuf_bench.edge_figures(t, v, VDD)
    with pytest.raises(ValueError):
        outbuf_bench.edge_figures(t[:0], v[:0], VDD)


def test_transition_that_turns_back_fails():
    t = np.arange(0, 4e-9, 1e-12)
    # climbs past 10% twice before it ever reaches 90%
    v = np.interp(t, [1e-9, 1.2e-9, 1.5e-9, 2e-9, 2.5e-9], [0, 0.8, 0.0, 0.0, VDD])
    with pytest.raises(ValueError):
        outbuf_bench.transition_times(t, v, 0.1 * VDD, 0.9 * VDD, rising=True)


# counter read-out

def levels_of(value, high=VDD, low=0.0):
    return [high if (value >> k) & 1 else low for k in range(12)]


@pytest.mark.parametrize("value", [0, 1, 0x800, 0xA5A, 4095])
def test_decode_count_known_values(value):
    assert counter_bench.decode_count(levels_of(value, high=1.7, low=0.05), VDD) == value


def test_decode_count_is_lsb_first():
    assert counter_bench.decode_count(levels_of(1), VDD) == 1
    assert counter_bench.decode_count(levels_of(1)[::-1], VDD) == 2048


def test_decode_count_garbled_or_missing_fails():
    levels = levels_of(0x0F0)
    levels[5] = 0.9
    with pytest.raises(ValueError):
        counter_bench.decode_count(levels, VDD)
    with pytest.raises(ValueError):
        counter_bench.decode_count(levels_of(3)[:11], VDD)
    with pytest.raises(ValueError):
        counter_bench.decode_count([float("nan")] + levels_of(3)[1:], VDD)


def test_expected_count_counts_falling_edges_inside():
    period = 1e-9
    falls = np.arange(20) * period + 0.5e-9
    assert counter_bench.expected_count(falls, 2.0e-9, 12.0e-9, period) == 10
    assert counter_bench.expected_count(falls, 2.0e-9, 7.0e-9, period) == 5


def test_expected_count_window_edge_on_a_clock_edge_fails():
    period = 1e-9
    falls = np.arange(20) * period + 0.5e-9
    with pytest.raises(ValueError):
        counter_bench.expected_count(falls, 2.52e-9, 12.0e-9, period)
    with pytest.raises(ValueError):
        counter_bench.expected_count(falls, 12.0e-9, 2.0e-9, period)


@pytest.mark.parametrize("pair", [(1, 4095), (4095, 1)])
def test_count_error_wraps_in_both_orders(pair):
    assert counter_bench.count_error(*pair) == 2


def test_count_error_plain_and_out_of_range():
    assert counter_bench.count_error(300, 200) == 100
    assert counter_bench.count_error(200, 300) == 100
    with pytest.raises(ValueError):
        counter_bench.count_error(4096, 0)


def test_preset_conditions_follow_each_clock():
    node = counter_bench.preset_conditions(0b110)
    assert (node["q0"], node["cnt0"], node["y0"]) == (1, 0, 0)
    # bit 1 is clocked by bit 0, which is low: x high, y the inverted bit
    assert (node["x1"], node["y1"], node["cnt1"]) == (1, 0, 1)
    # bit 2 is clocked by bit 1, which is high: y low, x the inverted bit
    assert (node["x2"], node["y2"], node["cnt2"]) == (0, 0, 1)
    assert node["en"] == 0
    with pytest.raises(ValueError):
        counter_bench.preset_conditions(4096)


def test_highest_frequency_by_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    assert counter_bench.highest_frequency(None) == pytest.approx(1.9e9)
    assert counter_bench.highest_frequency(1.5) == pytest.approx(1.5e9)
    monkeypatch.setenv("SIGNOFF_CORNER", "odd")
    with pytest.raises(RuntimeError):
        counter_bench.highest_frequency(None)


def test_copy_kit_cells_takes_only_the_named_cells(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / simulate.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(
        ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a b c d e\n.ends\n\n"
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX1 a b c d e\n.ends\n"
    )
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    text = simulate.copy_kit_cells(["sky130_fd_sc_hd__buf_2"], tmp_path).read_text()
    assert "buf_2" in text and "X1" in text
    assert "buf_1" not in text
    with pytest.raises(RuntimeError):
        simulate.copy_kit_cells(["sky130_fd_sc_hd__buf_4"], tmp_path)


def test_clock_points_give_whole_pulses_that_stop_low():
    lines = counter_bench.clock_points(1e-9, 2e-9, 1e-10, 2).splitlines()
    assert len(lines) == 2
    values = [float(v) for v in lines[1].replace("{vdd}", "1").split()[1:]]
    assert values == pytest.approx([3e-9, 0, 3.1e-9, 1, 4e-9, 1, 4.1e-9, 0])
