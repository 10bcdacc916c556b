import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.25e-9


def kicked_edges(delays, kick_cycles, phase=0.3, count=60, spoil=True):
    """Rising edges of a ring with kicks at the given cycles, each leaving its delay behind.

    Edges while the swing recovers are spoiled, so a fit that keeps them is caught."""
    index = np.arange(count)
    kicks = (np.asarray(kick_cycles) + phase) * PERIOD + 2e-9
    edges = 2e-9 + index * PERIOD
    for moment, delay in zip(kicks, delays):
        edges = edges + np.where(edges > moment, delay, 0.0)
        if spoil:
            recovering = (edges > moment) & (edges <= moment + bench.KICK_GUARD_CYCLES * PERIOD)
            edges = edges + np.where(recovering, 7e-12, 0.0)
    return edges, kicks


# impulse sensitivity

def test_kick_shifts_recover_each_delay():
    delays = [1e-12, -0.4e-12, 0.25e-12, 2e-12]
    edges, kicks = kicked_edges(delays, 11 + bench.KICK_SPACING_CYCLES * np.arange(4))
    period, shifts, residual = bench.kick_shifts(edges, kicks)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert shifts == pytest.approx(delays, abs=1e-17)
    assert residual < 1e-17


def test_kick_shifts_need_a_settled_edge_between_kicks():
    edges, kicks = kicked_edges([1e-12, 1e-12], [11, 12])
    with pytest.raises(bench.NoiseBenchError):
        bench.kick_shifts(edges, kicks)


def test_kick_shifts_refuse_missing_or_unordered_input():
    edges, kicks = kicked_edges([1e-12], [11])
    with pytest.raises(bench.NoiseBenchError):
        bench.kick_shifts(edges, [])
    with pytest.raises(bench.NoiseBenchError):
        bench.kick_shifts(edges[::-1], kicks)
    with pytest.raises(bench.NoiseBenchError):
        bench.kick_shifts(edges[:5], kicks)


def test_kick_phase_from_last_edge():
    edges = 2e-9 + np.arange(20) * PERIOD
    kicks = edges[[5, 9]] + np.array([0.25, 0.75]) * PERIOD
    # the edges after each kick move, and the phase is taken from the edge before it
    edges = edges + 0.1 * PERIOD * (edges > kicks[0]) - 0.05 * PERIOD * (edges > kicks[1])
    assert bench.kick_phases(edges, kicks, PERIOD) == pytest.approx([math.pi / 2, 1.3 * math.pi])
    with pytest.raises(bench.NoiseBenchError):
        bench.kick_phases(edges, [1e-9], PERIOD)


def test_isf_sign_and_scale():
    # a 5 fC kick that delays the edges by 1 ps retards the phase: 2 pi 1e-12 / 1.25e-9 rad,
    # over 5 fC / 1 pC
    gamma = bench.isf_from_shifts([1e-12, -0.5e-12], PERIOD, [5e-15, 5e-15], 1e-12)
    assert gamma == pytest.approx([-1.0053, 0.50265], rel=1e-4)
    with pytest.raises(bench.NoiseBenchError):
        bench.isf_from_shifts([1e-12], PERIOD, [0.0], 1e-12)
    with pytest.raises(bench.NoiseBenchError):
        bench.isf_from_shifts([1e-12], -PERIOD, [5e-15], 1e-12)


def test_isf_rms_and_mean():
    phases = 2 * math.pi * (np.arange(64) + 0.37) / 64
    rms, mean = bench.isf_summary(phases[::-1], 0.3 + np.cos(phases[::-1]))
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=5e-3)
    assert mean == pytest.approx(0.3, abs=2e-3)
    rms, mean = bench.isf_summary(phases, -0.3 + np.cos(phases))
    assert mean == pytest.approx(-0.3, abs=2e-3)


def test_periodic_interp_wraps_and_refuses_repeats():
    phases = np.array([0.5, 2.0, 4.0])
    values = np.array([1.0, 2.0, 3.0])
    # halfway between 4.0 and 0.5 + 2 pi, across the wrap
    across = (4.0 + 0.5 + 2 * math.pi) / 2
    assert bench.periodic_interp(phases, values, [across])[0] == pytest.approx(2.0)
    assert bench.periodic_interp(phases, values, [2 * math.pi + 0.1])[0] == pytest.approx(
        bench.periodic_interp(phases, values, [0.1])[0])
    with pytest.raises(bench.NoiseBenchError):
        bench.periodic_interp([0.5, 0.5, 2.0], values, [1.0])
    with pytest.raises(bench.NoiseBenchError):
        bench.periodic_interp([0.5, 2.0], [1.0, 2.0], [1.0])


# device noise and the ltv combination

def test_split_spectrum_floor_and_exponent():
    frequency = np.logspace(3, 10, 29)
    # flicker still twice the floor at 1 GHz
    psd = 2e-22 + 5e-14 * frequency**-0.9
    floor, exponent = bench.split_spectrum(frequency, psd)
    assert floor == pytest.approx(2e-22, rel=0.02, abs=0)
    assert exponent == pytest.approx(0.9, abs=0.02)


def test_split_spectrum_refuses_garbled_input():
    frequency = np.logspace(3, 10, 29)
    psd = 2e-22 + 1e-16 / frequency
    with pytest.raises(bench.NoiseBenchError):
        bench.split_spectrum(frequency[:9], psd[:9])
    bad = psd.copy()
    bad[4] = np.nan
    with pytest.raises(bench.NoiseBenchError):
        bench.split_spectrum(frequency, bad)
    with pytest.raises(bench.NoiseBenchError):
        bench.split_spectrum(frequency[::-1], psd)


def flat(value):
    return lambda offset: np.full(bench.PHASE_GRID, value)


def test_ltv_white_known_level():
    # 1e13 rad/C everywhere and 1e-22 A^2/Hz give S_phi = 1e4 / w^2, L = S_phi / 2
    sources = [{"sensitivity": np.full(bench.PHASE_GRID, 1e13), "white": np.full(bench.PHASE_GRID, 1e-22),
                "flicker": flat(0.0)}]
    white, flicker, total = bench.ltv_phase_noise([1e6, 1e5], sources)
    assert white == pytest.approx([-98.97, -78.97], abs=0.01)
    assert total == pytest.approx(white, abs=1e-9)
    assert np.all(flicker < -250)


def test_ltv_white_weights_noise_by_phase():
    # noise only where the sensitivity is, so mean(g^2 S) is twice mean(g^2) mean(S)
    half = np.arange(bench.PHASE_GRID) < bench.PHASE_GRID // 2
    sources = [{"sensitivity": np.where(half, 1e13, 0.0), "white": np.where(half, 1e-22, 0.0),
                "flicker": flat(0.0)}]
    white, _, _ = bench.ltv_phase_noise([1e6], sources)
    assert white[0] == pytest.approx(-98.97 - 10 * math.log10(2), abs=0.01)


def test_ltv_flicker_through_the_mean():
    grid = np.linspace(0, 2 * math.pi, bench.PHASE_GRID, endpoint=False)
    sensitivity = 1e13 * (0.2 + np.cos(grid))
    sources = [{"sensitivity": sensitivity, "white": np.full(bench.PHASE_GRID, 1e-22),
                "flicker": lambda offset: np.full(bench.PHASE_GRID, 1e-22 * 1e6 / offset)}]
    offsets = np.logspace(3, 8, 21)
    white, flicker, total = bench.ltv_phase_noise(offsets, sources)
    at = list(offsets).index(1e6)
    assert white[at] == pytest.approx(10 * math.log10(0.54e4 / (2 * (2 * math.pi * 1e6) ** 2)), abs=0.01)
    assert flicker[at] == pytest.approx(10 * math.log10(0.04e4 / (2 * (2 * math.pi * 1e6) ** 2)), abs=0.01)
    corner, slope = bench.corner_and_slope(offsets, white, flicker)
    assert corner == pytest.approx(1e6 * 0.04 / 0.54, rel=1e-3)
    assert slope == pytest.approx(1.0, abs=1e-3)


def test_ltv_flicker_cancels_across_opposite_halves():
    half = np.arange(bench.PHASE_GRID) < bench.PHASE_GRID // 2
    sensitivity = np.where(half, 1e13, -1e13)
    both = [{"sensitivity": sensitivity, "white": np.full(bench.PHASE_GRID, 1e-22), "flicker": flat(1e-20)}]
    one = [{"sensitivity": sensitivity, "white": np.full(bench.PHASE_GRID, 1e-22),
            "flicker": lambda offset: np.where(half, 1e-20, 0.0)}]
    assert bench.ltv_phase_noise([1e6], both)[1][0] < -250
    _, flicker, _ = bench.ltv_phase_noise([1e6], one)
    assert flicker[0] == pytest.approx(10 * math.log10(0.25e6 / (2 * (2 * math.pi * 1e6) ** 2)), abs=0.01)


def test_ltv_refuses_missing_or_garbled_sources():
    good = {"sensitivity": np.ones(bench.PHASE_GRID), "white": np.ones(bench.PHASE_GRID), "flicker": flat(0.0)}
    with pytest.raises(bench.NoiseBenchError):
        bench.ltv_phase_noise([1e6], [])
    with pytest.raises(bench.NoiseBenchError):
        bench.ltv_phase_noise([1e6], [dict(good, white=np.ones(5))])
    with pytest.raises(bench.NoiseBenchError):
        bench.ltv_phase_noise([1e6], [dict(good, flicker=flat(-1.0))])
    with pytest.raises(bench.NoiseBenchError):
        bench.ltv_phase_noise([-1e6], [good])


def test_corner_fit_refuses_rising_flicker():
    offsets = np.logspace(3, 8, 11)
    with pytest.raises(bench.NoiseBenchError):
        bench.corner_and_slope(offsets, np.full(11, -100.0), -100 + 10 * np.log10(offsets / 1e5))


def test_phase_noise_from_fitted_figures():
    noise = {"thermal_1mhz_dbc_hz": -110.0, "flicker_corner_hz": 1e5, "flicker_slope": 1.0}
    levels = bench.phase_noise_dbc_hz(noise, [1e5, 1e6, 1e7])
    assert levels == pytest.approx([-110 + 20 + 10 * math.log10(2), -110 + 10 * math.log10(1.1),
                                    -130 + 10 * math.log10(1.01)], abs=1e-6)


# edge jitter

def test_edge_jitter_known_value():
    # sqrt(1e-22 * 20e-12 / 2) / 100e-6
    assert bench.edge_jitter(1e-22, 20e-12, 100e-6) == pytest.approx(3.1623e-13, rel=1e-4, abs=0)
    assert bench.edge_jitter(1e-22, 20e-12, -100e-6) == pytest.approx(3.1623e-13, rel=1e-4, abs=0)
    assert bench.edge_jitter(4e-22, 20e-12, 100e-6) == pytest.approx(6.3246e-13, rel=1e-4, abs=0)


def test_edge_jitter_refuses_missing_terms():
    with pytest.raises(bench.NoiseBenchError):
        bench.edge_jitter(1e-22, 0.0, 1e-4)
    with pytest.raises(bench.NoiseBenchError):
        bench.edge_jitter(1e-22, 20e-12, 0.0)
    with pytest.raises(bench.NoiseBenchError):
        bench.edge_jitter(float("nan"), 20e-12, 1e-4)


def ramp(start, end, t0, width, time):
    return start + (end - start) * np.clip((time - t0) / width, 0, 1)


def test_trace_back_follows_the_last_input():
    time = np.linspace(0, 1e-9, 1001)
    waves = {
        "clock": ramp(0, 1.8, 100e-12, 100e-12, time),
        "early": ramp(0, 1.8, 20e-12, 20e-12, time),
        "before": ramp(1.8, 0, 90e-12, 40e-12, time),
        "middle": ramp(1.8, 0, 160e-12, 80e-12, time),
        "late": ramp(0, 1.8, 400e-12, 50e-12, time),
        "out": ramp(0, 1.8, 220e-12, 60e-12, time),
    }
    for order in (["late", "before", "middle", "early"], ["early", "middle", "before", "late"]):
        inputs = {"out": order, "middle": ["clock", "out"], "clock": []}
        path = bench.trace_back(time, waves, inputs.get, "clock", "out", 0.9, 50e-12)
        assert [node for node, _, _ in path] == ["clock", "middle", "out"]
    assert [moment for _, moment, _ in path] == pytest.approx([150e-12, 200e-12, 250e-12], abs=1e-15)
    assert [rising for _, _, rising in path] == [True, False, True]
    assert bench.onset(time, waves["clock"], 1.8, 150e-12, True) == pytest.approx(125e-12, abs=1e-15)
    assert bench.onset(time, waves["middle"], 1.8, 200e-12, False) == pytest.approx(180e-12, abs=1e-15)


def test_trace_back_refuses_a_broken_path():
    time = np.linspace(0, 1e-9, 1001)
    waves = {"clock": ramp(0, 1.8, 300e-12, 100e-12, time), "out": ramp(0, 1.8, 220e-12, 60e-12, time)}
    with pytest.raises(bench.NoiseBenchError):
        bench.trace_back(time, waves, {"out": ["clock"]}.get, "clock", "out", 0.9, 50e-12)
    with pytest.raises(bench.NoiseBenchError):
        bench.trace_back(time, waves, {"out": ["clock"]}.get, "clock", "out", 0.9, 600e-12)


# frequency and tables

def test_settled_frequency_skips_start():
    time = np.linspace(0, 50e-9, 20001)
    volt = 0.9 + 0.9 * np.sin(2 * math.pi * 800e6 * time - math.pi / 2)
    frequency, edges = bench.settled_frequency(time, volt, 0.9)
    assert frequency == pytest.approx(800e6, rel=1e-5)
    assert edges[0] == pytest.approx(10.25 / 800e6, rel=1e-4, abs=0)
    with pytest.raises(bench.NoiseBenchError):
        bench.settled_frequency(time[:8000], volt[:8000], 0.9)


def test_read_table_refuses_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-12 2\n")
    assert bench.read_table(good)["v(a)"] == pytest.approx([1, 2])
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1\n 1e-12 x\n")
    with pytest.raises(bench.NoiseBenchError):
        bench.read_table(bad)
    with pytest.raises(bench.NoiseBenchError):
        bench.read_table(tmp_path / "missing.txt")
    with pytest.raises(bench.NoiseBenchError):
        bench.read_table(good, least=3)


# netlist

def test_driver_groups_of_a_nand_stage():
    ports, devices = bench.parse_cell((CASES / "noise_cells.spice").read_text(), "stage")
    assert ports == ["en", "in", "out", "line", "vdd", "vss"]
    groups = bench.driver_groups(ports, devices, "out")
    names = sorted(sorted(device.name for device in group) for group in groups)
    assert names == [["xn1", "xn2"], ["xp1"], ["xp2"]]
    inner = bench.stack_nets(ports, devices)
    assert inner == {"mid"}
    stack = next(group for group in groups if len(group) == 2)
    assert sorted(bench.held_nets(stack, "out", inner)) == ["en", "in", "vss"]


def test_local_rail_is_found_and_ends_a_group():
    ports, devices = bench.parse_cell((CASES / "noise_cells.spice").read_text(), "railed")
    rails = bench.power_nets(ports, devices)
    assert rails == {"rail"}
    groups = bench.driver_groups(ports, devices, "out", ("vdd", "vss", *rails))
    assert sorted(device.name for group in groups for device in group) == ["xn", "xp"]
    # without the rail, the header joins the pull-up through it
    groups = bench.driver_groups(ports, devices, "out")
    assert sorted(sorted(device.name for device in group) for group in groups) == [["xhead", "xp"], ["xn"]]


def test_parse_cell_refuses_missing_or_unparsed():
    text = (CASES / "noise_cells.spice").read_text()
    with pytest.raises(bench.NoiseBenchError):
        bench.parse_cell(text, "nokit_stage")
    with pytest.raises(bench.NoiseBenchError):
        bench.parse_cell(text.replace("cw_out out vss 4f", "vbad out vss 1"), "stage")
    with pytest.raises(bench.NoiseBenchError):
        bench.parse_cell(text.replace(".ends stage", ""), "stage")
    ports, devices = bench.parse_cell(text, "stage")
    with pytest.raises(bench.NoiseBenchError):
        bench.driver_groups(ports, devices, "line")


def test_noise_deck_holds_every_net():
    ports, devices = bench.parse_cell((CASES / "noise_cells.spice").read_text(), "stage")
    inner = bench.stack_nets(ports, devices)
    group = [device for device in devices if device.name in ("xn1", "xn2")]
    deck = bench.noise_deck("trial", "header.spice", [("c0", group, inner, "out",
                                                       {"in": 0.9, "en": 1.8, "vss": 0.0}, 0.9)])
    assert "xn1_c0 c0_out c0_in c0_mid c0_vss sky130_fd_pr__nfet_01v8" in deck
    assert "noise v(c0_sense) voc0 dec" in deck
    with pytest.raises(bench.NoiseBenchError):
        bench.noise_deck("trial", "header.spice", [("c0", group, inner, "out", {"in": 0.9, "vss": 0.0}, 0.9)])


# results

def test_log_currents_reads_echo_lines():
    log = "noise\ncurrent retimes1g0 -2.044e-04\ncurrent retimes1g1 1.5e-09 \nwarning: current x y\n"
    assert bench.log_currents(log) == {"retimes1g0": pytest.approx(-2.044e-4),
                                       "retimes1g1": pytest.approx(1.5e-9, abs=0)}


def noise_entry():
    offsets = np.logspace(3, 8, 21)
    return {
        "frequency_hz": 802.2e6,
        "phase_noise": [[offset, -100.0 - 20 * math.log10(offset / 1e6)] for offset in offsets],
        "thermal_1mhz_dbc_hz": -104.0, "flicker_corner_hz": 2e6, "flicker_slope": 0.9,
        "isf": {"ring1": {"gamma_rms": 0.9, "gamma_dc": 0.1, "q_max_c": 8e-13}},
        "supply_hz_per_v": 1.02e9,
        "isf_dc_check": {"predicted_hz": 1.07e6, "measured_hz": 1.06e6},
        "retime_jitter_s": 2.4e-13, "tdc_jitter_s": 3.4e-13, "tdc_stage_jitter_s": 6.2e-14,
    }


def test_figures_of_a_noise_entry():
    values = bench.figures_of(noise_entry())
    assert values["pn_1mhz_dbc_hz"] == "-100.00"
    assert values["pn_10khz_dbc_hz"] == "-60.00"
    assert values["supply_mhz_per_v"] == "1020.00"
    assert values["retime_jitter_fs"] == "240.0"
    assert values["isf_rms_ring1"] == "0.9000"


def test_figures_of_refuses_a_short_table():
    noise = noise_entry()
    noise["phase_noise"] = [point for point in noise["phase_noise"] if point[0] > 2e4]
    with pytest.raises(bench.NoiseBenchError):
        bench.figures_of(noise)
    entry = noise_entry()
    del entry["tdc_jitter_s"]
    with pytest.raises(KeyError):
        bench.figures_of(entry)


def test_extracted_stage_keeps_its_driver_groups():
    # the wire capacitors on the stack node must not split the nmos stack
    ports, devices = bench.parse_cell((CASES / "noise_cells_extracted.spice").read_text(), "stage")
    assert ports == ["en", "in", "out", "line", "vdd", "vss"]
    assert bench.stack_nets(ports, devices) == {"net_1p2_0p4"}
    groups = bench.driver_groups(ports, devices, "out")
    assert sorted(sorted(device.name for device in group) for group in groups) == [["x0"], ["x1"], ["x2", "x3"]]


def test_ground_and_ports_of_an_extracted_cell():
    port_map = {"fb": "fb", "vss": "0"}
    assert bench.top_name("0", "xretime", port_map) is None
    assert bench.top_name("vss", "xretime", port_map) is None
    assert bench.top_name("net_1p2_0p4", "xretime", port_map) == "xretime.net_1p2_0p4"
    assert bench.bench_ports("stage", ["a", "vss"], ["a", "vss"], ["x", "0"]) == {"a": "x", "vss": "0"}
    with pytest.raises(bench.NoiseBenchError, match="ports"):
        bench.bench_ports("stage", ["vss", "a"], ["a", "vss"], ["x", "0"])


@pytest.mark.parametrize("garble", [
    ("X8 next out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "M8 next out vss vss nmos w=1 l=0.15"),
    ("X8 next out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "X8 w=1 l=0.15"),
    ("Rfloat0 net_3p1_2p0 0 1e15", ".include parasitics.spice"),
    (".ends stage", ""),
])
def test_extracted_cell_that_cannot_be_read_fails(garble):
    text = (CASES / "noise_cells_extracted.spice").read_text().replace(*garble)
    with pytest.raises(bench.NoiseBenchError):
        bench.parse_cell(text, "stage")


def test_dco_deck_runs_each_supply_case(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    runs = [("nominal", 0.0, 0.0, 6e-12, 40e-9), ("low", -0.01, 0.0, 12e-12, 40e-9), ("injected", 0.0, 1e-5, 6e-12, 40e-9)]
    deck = bench.dco_deck("trial", header, "cells.spice", 14, 187, runs, ["xdco.ring1"])
    control = deck[deck.index(".control"):].splitlines()
    trans = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(trans) == 3
    low = control[trans[0] + 3:trans[1] + 3]
    assert "alter vstep dc=-0.01" in low and "alter iinject_ring2 dc=0" in low
    assert control[trans[1]].startswith("tran 3e-12 4e-08 0 1.2e-11 uic")
    assert "wrdata low.txt v(xdco.ring1)" in low
    injected = control[trans[1] + 3:]
    assert "alter vstep dc=0" in injected and "alter iinject_ring3 dc=1e-05" in injected
    assert "vstep vdda vdda_set dc 0" in deck and "cw_fb fb 0 10f ; wire estimate, 100 um to the tdc" in deck
