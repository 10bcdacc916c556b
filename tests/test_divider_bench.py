import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_bench as bench

PERIOD = 1.25e-9
DELAY = 0.15e-9


def clock_edges(cycles, start=1e-9):
    return start + PERIOD * np.arange(cycles)


def output_edges(clock, cycle_lengths, first=3):
    launches = first + np.concatenate(([0], np.cumsum(cycle_lengths)))
    return clock[launches] + DELAY


def test_edge_times_interpolates_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert bench.edge_times(t, v, 0.9) == pytest.approx([0.5])
    assert bench.edge_times(t, v, 0.9, rising=False) == pytest.approx([2.5])


def test_edge_times_rejects_mismatched_vectors():
    with pytest.raises(ValueError):
        bench.edge_times([0.0, 1.0, 2.0], [0.0, 1.8], 0.9)


def test_cycle_counts_known_answer():
    clock = clock_edges(200)
    lengths = [16, 16, 15, 16, 17, 16]
    assert list(bench.cycle_counts(clock, output_edges(clock, lengths))) == lengths


def test_cycle_counts_are_off_by_one_when_an_edge_is():
    clock = clock_edges(200)
    out = output_edges(clock, [16, 16, 16])
    extra = np.sort(np.append(clock, clock[10] + PERIOD / 2))
    assert list(bench.cycle_counts(extra, out)) == [17, 16, 16]
    late = out.copy()
    late[2] += PERIOD
    assert list(bench.cycle_counts(clock, late)) == [16, 17, 15]


@pytest.mark.parametrize(
    "clock, out",
    [
        ([], [1e-9, 2e-9]),
        ([1e-9, 2e-9, 3e-9], [2.5e-9]),
        ([1e-9, 3e-9, 2e-9], [1.5e-9, 2.5e-9]),
        ([1e-9, np.nan, 3e-9], [1.5e-9, 2.5e-9]),
        ([1e-9, 2e-9, 3e-9], [0.5e-9, 2.5e-9]),
        ([1e-9, 2e-9, 3e-9], [1.5e-9, 9e-9]),
    ],
)
def test_cycle_counts_rejects_bad_records(clock, out):
    with pytest.raises(ValueError):
        bench.cycle_counts(clock, out)


def test_launch_delays_use_the_rising_clock_edge():
    clock = clock_edges(100)
    out = output_edges(clock, [16, 16, 16])
    assert bench.launch_delays(clock, out) == pytest.approx([DELAY] * 4)
    falling = clock + PERIOD / 2
    assert bench.launch_delays(falling, out) == pytest.approx([DELAY + PERIOD / 2] * 4)


def test_launch_delays_reject_an_edge_before_the_clock():
    with pytest.raises(ValueError):
        bench.launch_delays([1e-9, 2e-9], [0.5e-9])


def test_pulse_widths_known_answer_and_swapped_edges():
    rising = np.array([1.0, 21.0, 41.0]) * 1e-9
    falling = rising + 2.5e-9
    assert bench.pulse_widths(rising, falling) == pytest.approx([2.5e-9] * 3)
    assert bench.pulse_widths(falling, rising) == pytest.approx([17.5e-9] * 2)


def test_pulse_widths_need_a_complete_pulse():
    with pytest.raises(ValueError):
        bench.pulse_widths([5e-9], [1e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_output_figures_pick_the_worst_in_either_order(order):
    delays = np.array([0.150, 0.160, 0.155])[::order] * 1e-9
    widths = np.array([2.60, 2.52, 2.55])[::order] * 1e-9
    clock_to_out, pulse_min = bench.output_figures(delays, widths)
    assert clock_to_out == pytest.approx(0.160)
    assert pulse_min == pytest.approx(2.52)


@pytest.mark.parametrize(
    "delays, widths",
    [
        ([0.15e-9, 0.45e-9], [2.5e-9]),
        ([], [2.5e-9]),
        ([0.15e-9], [np.nan]),
        ([-0.15e-9], [2.5e-9]),
    ],
)
def test_output_figures_reject_bad_input(delays, widths):
    with pytest.raises(ValueError):
        bench.output_figures(delays, widths)


def test_moduli_ok():
    assert bench.moduli_ok({7: [7, 7], 16: [16, 16, 16]})
    assert not bench.moduli_ok({7: [7, 7], 16: [16, 15]})
    assert not bench.moduli_ok({7: [7, 8]})
    assert not bench.moduli_ok({7: [7]})
    with pytest.raises(ValueError):
        bench.moduli_ok({})


def slip_record(lengths, toggle_cycles, directions):
    clock = clock_edges(400)
    out = output_edges(clock, lengths)
    toggles = [(out[cycle] + 3e-9, direction) for cycle, direction in zip(toggle_cycles, directions)]
    return np.array(lengths), out, toggles


def test_slips_ok_accepts_one_slip_a_toggle():
    counts, out, toggles = slip_record([16, 16, 15, 16, 16, 17, 16], [0, 3], [0, 1])
    assert bench.slips_ok(counts, out, toggles, 16)
    assert bench.slips_ok(counts, out, toggles[::-1], 16)


def test_slips_ok_catches_a_wrong_sign():
    counts, out, toggles = slip_record([16, 16, 17, 16, 16], [0], [0])
    assert not bench.slips_ok(counts, out, toggles, 16)


def test_slips_ok_catches_a_missing_or_extra_slip():
    counts, out, toggles = slip_record([16, 16, 16, 16, 16], [0], [1])
    assert not bench.slips_ok(counts, out, toggles, 16)
    counts, out, toggles = slip_record([16, 17, 16, 17, 16], [0], [1])
    assert not bench.slips_ok(counts, out, toggles, 16)


def test_slips_ok_catches_a_slip_of_two():
    counts, out, toggles = slip_record([16, 16, 14, 16, 16], [0], [0])
    assert not bench.slips_ok(counts, out, toggles, 16)


def test_slips_ok_catches_a_slip_before_its_toggle_or_long_after():
    counts, out, toggles = slip_record([15, 16, 16, 16, 16, 16, 16], [2], [0])
    assert not bench.slips_ok(counts, out, toggles, 16)
    counts, out, toggles = slip_record([16, 16, 16, 16, 16, 16, 15, 16], [0], [0])
    assert not bench.slips_ok(counts, out, toggles, 16)


def test_slips_ok_rejects_bad_input():
    counts, out, toggles = slip_record([16, 15, 16], [0], [0])
    with pytest.raises(ValueError):
        bench.slips_ok(counts, out[:-1], toggles, 16)
    with pytest.raises(ValueError):
        bench.slips_ok(counts, out, [], 16)
    with pytest.raises(ValueError):
        bench.slips_ok(counts, out, [(toggles[0][0], 2)], 16)


def test_plan_stimulus_is_ordered():
    plan = bench.Plan()
    plan.fast_section()
    plan.slip_section()
    for points in [plan.clock_pwl(1.8)] + [plan.level_pwl(name, 1.8) for name in plan.levels]:
        times = np.array([t for t, _ in points])
        assert np.all(np.diff(times) >= 0)
    assert [modulus for modulus, *_ in plan.segments] == list(bench.MODULI)
    assert len(plan.toggles) == len(bench.TOGGLES)
