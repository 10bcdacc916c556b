import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc_bench

VDD = 1.8


def ideal_codes(delays_ps, step_ps, offset_ps):
    codes = tdc_bench.BITS // 2 + np.floor((np.asarray(delays_ps) - offset_ps) / step_ps + 0.5)
    return np.clip(codes, 0, tdc_bench.BITS).astype(int)


def levels_for(codes):
    bits = np.arange(tdc_bench.BITS)[None, :] < np.asarray(codes)[:, None]
    return np.where(bits, VDD, 0.0)


@pytest.mark.parametrize("step, offset", [(30.0, 12.0), (30.0, -12.0), (22.0, 0.0), (44.0, 35.0)])
def test_ideal_tdc_gives_its_step_and_offset(step, offset):
    delays = tdc_bench.sweep_delays()
    result = tdc_bench.analyse_sweep(delays, ideal_codes(delays, step, offset))
    assert result["tdc_step_ps"] == pytest.approx(step, abs=1.5)
    assert result["tdc_offset_ps"] == pytest.approx(offset, abs=5.0)
    assert result["tdc_monotonic"] == 1


def test_order_of_the_sweep_does_not_matter():
    delays = tdc_bench.sweep_delays()
    codes = ideal_codes(delays, 30.0, 12.0)
    order = np.argsort(delays)
    assert tdc_bench.analyse_sweep(delays[order], codes[order]) == tdc_bench.analyse_sweep(delays, codes)


def test_a_code_that_steps_back_is_not_monotonic():
    delays = np.sort(tdc_bench.sweep_delays())
    codes = ideal_codes(delays, 30.0, 0.0)
    middle = int(np.argmax(codes == 9))
    codes[middle] = 7
    assert tdc_bench.analyse_sweep(delays, codes)["tdc_monotonic"] == 0


def test_swapped_inputs_fail():
    delays = tdc_bench.sweep_delays()
    with pytest.raises(ValueError):
        tdc_bench.analyse_sweep(delays, tdc_bench.BITS - ideal_codes(delays, 30.0, 0.0))


def test_sweep_short_of_the_span_fails():
    delays = tdc_bench.sweep_delays(half_span_ps=150.0)
    with pytest.raises(ValueError):
        tdc_bench.analyse_sweep(delays, ideal_codes(delays, 30.0, 0.0))


@pytest.mark.parametrize("codes", [[], [0, 16], [0, 3, 17, 16], [0, 2.5, 8, 16]])
def test_garbled_codes_fail(codes):
    delays = np.linspace(-100.0, 100.0, len(codes))
    with pytest.raises(ValueError):
        tdc_bench.analyse_sweep(delays, codes)


def test_mismatched_or_repeated_delays_fail():
    delays = tdc_bench.sweep_delays()
    codes = ideal_codes(delays, 30.0, 0.0)
    with pytest.raises(ValueError):
        tdc_bench.analyse_sweep(delays[:-1], codes)
    repeated = delays.copy()
    repeated[1] = repeated[0]
    with pytest.raises(ValueError):
        tdc_bench.analyse_sweep(repeated, codes)
    with pytest.raises(ValueError):
        tdc_bench.analyse_sweep(np.where(delays > 0, np.nan, delays), codes)


def test_ones_count_reads_levels():
    codes = np.array([0, 1, 8, 15, 16])
    assert list(tdc_bench.ones_count(levels_for(codes), VDD)) == list(codes)


def test_ones_count_counts_bubbles():
    levels = levels_for([8])
    levels[0, 3] = 0.0
    levels[0, 10] = VDD
    assert tdc_bench.ones_count(levels, VDD)[0] == 8


def test_level_between_rails_fails():
    levels = levels_for([8])
    levels[0, 5] = 0.5 * VDD
    with pytest.raises(ValueError):
        tdc_bench.ones_count(levels, VDD)


def test_wrong_number_of_outputs_fails():
    with pytest.raises(ValueError):
        tdc_bench.ones_count(np.zeros((3, tdc_bench.BITS - 1)), VDD)


def test_sweep_is_fixed_and_covers_both_ends():
    first, second = tdc_bench.sweep_delays(), tdc_bench.sweep_delays()
    assert np.array_equal(first, second)
    assert len(np.unique(first)) == tdc_bench.SWEEP_POINTS
    assert first.min() < -0.9 * tdc_bench.SWEEP_PS and first.max() > 0.9 * tdc_bench.SWEEP_PS


def test_stop_source_places_each_edge_at_its_delay():
    text = tdc_bench.stop_source([0.0, 250.0])
    times = [float(field[:-1]) for field in text.split()[0::2]]
    assert times[0] == pytest.approx(tdc_bench.FIRST_EDGE * 1e12)
    assert times[4] == pytest.approx((tdc_bench.FIRST_EDGE + tdc_bench.PERIOD) * 1e12 + 250.0)
    assert times[2] - times[0] == pytest.approx((tdc_bench.EDGE + tdc_bench.STOP_WIDTH) * 1e12)


def write_table(path, rows, names):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")


def test_read_table_rejects_garbled_rows(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(vdd)\n0 1.8\n1e-9\n")
    with pytest.raises(ValueError):
        tdc_bench.read_table(path)


def test_supply_power_of_a_constant_current(tmp_path):
    time = np.linspace(0.0, 100e-9, 201)
    table = {"time": time, "i(vtdc)": np.full_like(time, -0.5e-3), "v(vdd)": np.full_like(time, VDD)}
    assert tdc_bench.supply_power(table, 10e-9, 90e-9) == pytest.approx(0.9e-3, rel=1e-6)
    with pytest.raises(ValueError):
        tdc_bench.supply_power(table, 200e-9, 300e-9)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tdc_bench.main() != 0
    assert "=" not in capsys.readouterr().out


def synthetic_table(delays_ps, codes, change_at=None):
    time = np.arange(0.0, tdc_bench.FIRST_EDGE + (len(delays_ps) + 1) * tdc_bench.PERIOD, 10e-12)
    edges = tdc_bench.FIRST_EDGE + np.arange(len(delays_ps)) * tdc_bench.PERIOD + np.asarray(delays_ps) * 1e-12
    cycle = np.searchsorted(edges, time, side="right") - 1
    held = np.where(cycle >= 0, np.asarray(codes)[np.maximum(cycle, 0)], 0)
    if change_at is not None:
        held = np.where(time >= change_at, held + 1, held)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for k in range(tdc_bench.BITS):
        table[f"v(therm{k})"] = np.where(held > k, VDD, 0.0)
    return table


def test_read_codes_takes_each_code_at_the_read_time():
    delays, codes = [-300.0, 150.0, 20.0], [0, 13, 9]
    assert list(tdc_bench.read_codes(synthetic_table(delays, codes), delays)) == codes


def test_outputs_that_change_before_the_next_edge_fail():
    delays, codes = [-300.0, 150.0, 20.0], [0, 13, 9]
    change = tdc_bench.FIRST_EDGE + tdc_bench.PERIOD + tdc_bench.READ_DELAY + 1e-9
    with pytest.raises(ValueError):
        tdc_bench.read_codes(synthetic_table(delays, codes, change_at=change), delays)


def test_transient_cut_short_fails():
    delays, codes = [-300.0, 150.0, 20.0], [0, 13, 9]
    table = synthetic_table(delays, codes)
    keep = table["time"] < tdc_bench.FIRST_EDGE + 2 * tdc_bench.PERIOD
    with pytest.raises(ValueError):
        tdc_bench.read_codes({name: values[keep] for name, values in table.items()}, delays)
