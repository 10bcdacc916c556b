import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402
from model import logic  # noqa: E402


def sweep(pattern, cal=None, n=16):
    """Run the calibration on din readings that follow the applied code; (code, failed, cycles)."""
    cal = logic.RetimeCal() if cal is None else cal
    signals = dict(din=0, cal_active=1, cal_start=1, n_active=n)
    cal.step(signals)
    signals["cal_start"] = 0
    for cycles in range(1, 400):
        signals["din"] = pattern[cal.code]
        cal.step(signals)
        if cal.done:
            return cal.code, cal.failed, cycles
    raise AssertionError("calibration never finished")


def crossing_pattern(first, second=None):
    """din of 1 in the window before each falling crossing, as the helpers give it."""
    pattern = [0] * 32
    for crossing in (first, second):
        if crossing is not None:
            for code in range(max(0, crossing - 4), crossing):
                pattern[code] = 1
    return pattern


def test_two_crossings_known_answer():
    assert sweep(crossing_pattern(5, 20))[:2] == (12, 0)
    assert sweep(crossing_pattern(6, 20))[:2] == (12, 0)
    assert sweep(crossing_pattern(3, 12))[:2] == (7, 0)


def test_single_crossing_moves_ten_codes_inward():
    assert sweep(crossing_pattern(22))[:2] == (12, 0)
    assert sweep(crossing_pattern(9))[:2] == (19, 0)


def test_no_crossing_parks_after_one_sweep():
    code, failed, cycles = sweep([0] * 32)
    assert (code, failed) == (16, 1)
    assert 64 <= cycles <= 68
    assert sweep([1] * 32)[:2] == (16, 1)


def test_failed_sweep_takes_the_last_good_code_for_its_n():
    cal = logic.RetimeCal()
    assert sweep(crossing_pattern(5, 20), cal, n=12)[:2] == (12, 0)
    assert sweep(crossing_pattern(22), cal, n=9)[:2] == (12, 0)
    assert sweep(crossing_pattern(3, 12), cal, n=9)[:2] == (7, 0)
    for stuck in (0, 1):
        assert sweep([stuck] * 32, cal, n=12)[:2] == (12, 1)
        assert sweep([stuck] * 32, cal, n=9)[:2] == (7, 1)
        assert sweep([stuck] * 32, cal, n=16)[:2] == (16, 1)
    assert sweep([0] * 32, logic.RetimeCal(), n=12)[:2] == (16, 1)


def test_matches_calibration_rule_on_random_readings():
    rng = random.Random(3)
    for _ in range(300):
        pattern = [rng.getrandbits(1) for _ in range(32)]
        expected = calibration.calibrated_code(pattern)
        code, failed, _ = sweep(pattern)
        assert (code, bool(failed)) == expected, pattern


def test_calibration_rule_fallback():
    assert calibration.calibrated_code([0] * 32, fallback=9) == (9, True)
    assert calibration.calibrated_code(crossing_pattern(5, 20), fallback=9) == (12, False)
    with pytest.raises(ValueError):
        calibration.calibrated_code([0] * 32, fallback=32)


def test_tdc_scale_register():
    assert logic.tdc_scale_register(32e-12) == 625
    assert logic.tdc_scale_register(45e-12) == 444
    assert logic.tdc_scale_register(22.5e-12) == 889
    for bad in (0.0, -1e-12, 1e-15):
        with pytest.raises(ValueError):
            logic.tdc_scale_register(bad)


def test_gain_registers_known_answer():
    # 64 / 256 over a plant gain of 150 * 625 / (64 * 511 * 16) steps a LSB
    assert logic.gain_registers(64, 64, 150, 625, 16) == (357, 357)
    kp_wide, _ = logic.gain_registers(64, 64, 300, 625, 16)
    assert kp_wide in (178, 179)
    kp_eight, _ = logic.gain_registers(64, 64, 150, 625, 8)
    assert kp_eight in (178, 179)
    assert logic.gain_registers(255, 1, 1, 1, 16)[0] == 4095
    assert logic.gain_registers(1, 1, 4095, 65535, 8) == (1, 1)


def counts_hz(count):
    """Frequency whose 64-cycle count is exactly count."""
    return count * logic.F_REF / logic.SEARCH_WINDOW


def table_hz(bands):
    """Band ends in Hz, with every band not given far above the targets."""
    ends = [(4000, 4001)] * 16
    for band, pair in bands.items():
        ends[band] = pair
    return [counts_hz(low) for low, _ in ends], [counts_hz(high) for _, high in ends]


def test_local_width_known_answer():
    # 500 MHz is 640 counts in a band of 600 to 700 counts: 4 * 100 * 640**2 / (600 * 700) = 390.1
    assert logic.local_width(600, 700, 10) == 390
    low, high = table_hz({5: (600, 700)})
    assert logic.tracking_gains(low, high, 625, 10, 5) == (215, 129)
    # the band average would give 209 and 126, and the inverted ratio 204
    assert logic.gain_registers(40, 24, 100, 625, 10) == (209, 126)
    assert logic.engine_gains(40, 24, 410, 625, 10)[0] == 204
    assert logic.tracking_gains(low, high, 625, 10, 5, gain_p=80, gain_i=12) == (429, 64)


def test_local_width_follows_the_target_across_the_band():
    widths = [logic.local_width(480, 640, n) for n in (8, 9, 10)]
    assert widths == sorted(widths) and widths[0] < widths[-1]
    # 4 * 160 * f**2 / (480 * 640) at 512, 576 and 640 counts
    assert widths == [546, 691, 853]


def test_tie_between_bands_gives_the_same_gains_in_either_order():
    # one ring, 1/f = k (C - c w), so 1/low - 1/high is the same in both bands; 768 counts
    # lies at the same share from the middle of each, near the top of one and the bottom of the other
    first, second = (669, 771), (764, 900)
    results = []
    for lower, upper in ((first, second), (second, first)):
        low, high = table_hz({11: lower, 12: upper})
        table = [logic.table_entry(hz) for pair in zip(low, high) for hz in pair]
        assert logic.nearest_band(table, 12 * 64) == 11
        results.append([logic.tracking_gains(low, high, 625, 12, band) for band in (11, 12)])
        average = [logic.gain_registers(40, 24, pair[1] - pair[0], 625, 12) for pair in (lower, upper)]
        assert average[0][0] > 1.25 * average[1][0] or average[1][0] > 1.25 * average[0][0]
    # local gain at 768 counts, 768**2 (1/669 - 1/771) counts across the fine range
    ideal = 40 * 64 * 511 * 12 / (768 ** 2 * (1 / 669 - 1 / 771) * 625)
    for gains in results:
        for kp, _ in gains:
            assert abs(kp / ideal - 1) < 0.01
    assert results[0][0] == results[1][1] and results[0][1] == results[1][0]


def test_local_width_outside_the_band_is_taken_at_its_end():
    # 640 counts below a band of 700 to 800, and above one of 500 to 600
    assert logic.local_width(700, 800, 10) == 350
    assert logic.local_width(500, 600, 10) == 480
    assert logic.local_width(700, 800, 8) == 350
    low, high = table_hz({3: (700, 800), 4: (500, 600)})
    assert logic.tracking_gains(low, high, 625, 10, 3) == logic.engine_gains(40, 24, 350, 625, 10)
    assert logic.tracking_gains(low, high, 625, 10, 4) == logic.engine_gains(40, 24, 480, 625, 10)


def test_zero_width_band_clamps_as_the_logic_does():
    assert logic.local_width(700, 700, 10) == 4
    assert logic.local_width(700, 650, 10) == 4
    low, high = table_hz({2: (700, 700), 3: (700, 650)})
    assert logic.tracking_gains(low, high, 625, 10, 2) == (4095, 4095)
    assert logic.tracking_gains(low, high, 625, 10, 3) == (4095, 4095)
    # a low end of zero saturates the divide, and the gains go to their floor
    assert logic.local_width(0, 700, 10) == 0xFFFF
    assert logic.engine_gains(40, 24, 0xFFFF, 65535, 16) == (1, 1)


@pytest.mark.parametrize("change", [
    dict(n=7), dict(n=17), dict(tdc_scale=0), dict(tdc_scale=70000), dict(band=16), dict(band=-1),
    dict(gain_p=0), dict(gain_i=256), dict(n=12.0),
])
def test_tracking_gains_refuses_what_the_registers_refuse(change):
    low, high = table_hz({5: (600, 700)})
    arguments = dict(tdc_scale=625, n=10, band=5) | change
    with pytest.raises(ValueError):
        logic.tracking_gains(low, high, **arguments)


def test_tracking_gains_refuses_a_garbled_table():
    low, high = table_hz({5: (600, 700)})
    with pytest.raises(ValueError):
        logic.tracking_gains(low[:15], high, 625, 10, 5)
    for bad in (float("nan"), -1e6, 0.0):
        broken = list(low)
        broken[5] = bad
        with pytest.raises(ValueError):
            logic.tracking_gains(broken, high, 625, 10, 5)


def test_divide_saturates():
    assert logic.divide(100, 7) == 14
    assert logic.divide(7, 100) == 0
    assert logic.divide(65535 * 3, 3) == 65535
    assert logic.divide(65536 * 3, 3) == 0xFFFF
    assert logic.divide(5, 0) == 0xFFFF


def test_nearest_band():
    table = [0] * 32
    for band in range(16):
        table[2 * band] = 100 + 50 * band
        table[2 * band + 1] = 200 + 50 * band
    # 340 lies in bands 3 to 5 (250-350, 300-400, 350-450 miss it), nearest the middle of band 4
    assert logic.nearest_band(table, 340) == 4
    assert logic.nearest_band(table, 325) == 3
    assert logic.nearest_band(table, 90) == 0
    assert logic.nearest_band(table, 1000) == 15
    reversed_table = table[:]
    reversed_table[8], reversed_table[9] = 390, 290
    assert logic.nearest_band(reversed_table, 340) != 4


def test_nearest_band_by_share_of_range():
    # 620 lies 20 counts from the middle of an 80-count band, at 0.75 of its range, and 80 counts
    # from the middle of a 400-count band, at 0.30 of its range: the wide band is taken
    table = [4000, 4001] * 16
    table[10:14] = [560, 640, 500, 900]
    assert logic.nearest_band(table, 620) == 6
    table[10:14] = [500, 900, 560, 640]
    assert logic.nearest_band(table, 620) == 5
    # equal shares keep the lower band, in either order
    table[10:14] = [500, 700, 550, 650]
    assert logic.nearest_band(table, 600) == 5
    table[10:14] = [550, 650, 500, 700]
    assert logic.nearest_band(table, 600) == 5


def test_nearest_band_scans_every_lane():
    table = [4000, 4001] * 16
    for band in range(16):
        table[2 * band:2 * band + 2] = [100 * band, 100 * band + 150]
        assert logic.nearest_band(table, 100 * band + 75) == band
        table[2 * band:2 * band + 2] = [4000, 4001]


def test_table_index_fields():
    # band in [3:0], end in bit 4, and the table held as 2 band + end
    assert logic.table_address(3) == 6
    assert logic.table_address(16 | 3) == 7
    assert logic.table_address(31) == 31
    assert [logic.table_index(address) for address in (0, 1, 2, 31)] == [0, 16, 1, 31]
    model = logic.Logic()
    for address, value in [(logic.ADDRESS["TABLE_INDEX"], 16 | 5), (logic.ADDRESS["TABLE_DATA"], 777),
                           (logic.ADDRESS["TABLE_DATA"], 888)]:
        model.write(address, value)
        run(model, 1)
    assert model.search.table[11] == 777
    assert model.search.table[12] == 888
    assert model.read(logic.ADDRESS["TABLE_INDEX"]) == 6 | 16
    model.write(logic.ADDRESS["TABLE_INDEX"], 16 | 5)
    run(model, 1)
    assert model.read(logic.ADDRESS["TABLE_DATA"]) == 777


def test_acquisition_gains():
    assert logic.acquisition_gains(282, 179) == (423, 358)
    assert logic.acquisition_gains(3000, 2100) == (4095, 4095)
    assert logic.acquisition_gains(1, 1) == (1, 2)


def test_interpolate_ends():
    reciprocal = logic.divide((511 << 12) + 50, 100)
    assert logic.interpolate(300, 300, 100, reciprocal) == 0
    assert logic.interpolate(400, 300, 100, reciprocal) == 511
    assert logic.interpolate(350, 300, 100, reciprocal) in (255, 256)
    assert logic.interpolate(325, 300, 100, reciprocal) in (127, 128)
    assert logic.interpolate(200, 300, 100, reciprocal) == 0
    assert logic.interpolate(500, 300, 100, reciprocal) == 511


def test_table_writes():
    writes = logic.table_writes([400e6] * 16, [480e6] * 16)
    assert writes[0] == (logic.ADDRESS["TABLE_INDEX"], 0)
    assert len(writes) == 33
    assert writes[1] == (logic.ADDRESS["TABLE_DATA"], 512)
    assert writes[2] == (logic.ADDRESS["TABLE_DATA"], 614)


def run(model, cycles):
    for _ in range(cycles):
        model.cycle(0x00FF, 0, 0)


@pytest.mark.parametrize("name, value", [("DIVIDE", 7), ("DIVIDE", 17), ("GAIN_P", 0), ("GAIN_I", 0),
                                         ("GAIN_P", 256), ("TDC_SCALE", 0), ("KP", 0), ("CONTROL", 8),
                                         ("FTW", 3)])
def test_refused_write_is_flagged_and_changes_nothing(name, value):
    model = logic.Logic()
    address = logic.ADDRESS[name]
    before = model.read(address)
    model.write(address, value)
    run(model, 2)
    assert logic.field("STATUS", model.read(logic.ADDRESS["STATUS"]), "refused") == 1
    assert model.read(address) == before
    model.write(logic.ADDRESS["DIVIDE"], 12)
    run(model, 2)
    assert logic.field("STATUS", model.read(logic.ADDRESS["STATUS"]), "refused") == 0
    assert model.read(logic.ADDRESS["DIVIDE"]) == 12


def test_every_writable_address_is_documented():
    addresses = {address for address, _ in logic.REGISTERS.values()}
    for address in range(32):
        if any(logic.Registers.accepted(address, value) for value in (1, 8, 12)):
            assert address in addresses


def test_register_read_follows_the_address():
    model = logic.Logic()
    model.read_address = logic.ADDRESS["DIVIDE"]
    outputs = model.cycle(0x00FF, 0, 0)
    assert outputs["reg_rdata"] == 16
    model.read_address = logic.ADDRESS["GAIN_P"]
    assert model.cycle(0x00FF, 0, 0)["reg_rdata"] == 40


def test_ramp_width_known_answer_on_a_straight_period():
    # 576 counts lies at word 340.7 of a band of 480 to 640 counts whose period is straight:
    # 4 * 576 * (170 * 96 / (341 * 480) + 341 * 64 / (170 * 640)) = 691.9, and the rule gives 691.2
    assert logic.ramp_width(480, 640, 9, 341) == 692
    assert logic.local_width(480, 640, 9) == 691


def bowed_width(low, high, target, word):
    """Slope at word of a period quadratic in the word through both band ends and (word, target),
    in quarter counts at the target."""
    first, last = 1 / low, 1 / high
    straight = first + (last - first) * word / logic.FTW_MAX
    curvature = (1 / target - straight) / (word * (word - logic.FTW_MAX))
    slope = (last - first) / logic.FTW_MAX + curvature * (2 * word - logic.FTW_MAX)
    return -4 * logic.FTW_MAX * target ** 2 * slope


def test_ramp_width_follows_a_bowed_period():
    # 576 counts at word 300 puts the period 2.3% below the straight line there, and the
    # local gain 5.7% below the rule's
    truth = bowed_width(480, 640, 576, 300)
    assert abs(truth - 651.7) < 0.1
    assert abs(logic.ramp_width(480, 640, 9, 300) - truth) <= 1
    assert logic.local_width(480, 640, 9) - truth > 35
    # the same point bowed the other way, at word 380, sits above the rule
    truth = bowed_width(480, 640, 576, 380)
    assert abs(logic.ramp_width(480, 640, 9, 380) - truth) <= 1
    assert truth - logic.local_width(480, 640, 9) > 35


def test_ramp_width_takes_the_rule_where_the_fit_is_not_usable():
    rule = logic.local_width(480, 640, 9)
    for word in (0, 127, 384, 511):
        assert logic.ramp_width(480, 640, 9, word) == rule
    assert logic.ramp_width(480, 640, 9, 128) != rule
    assert logic.ramp_width(480, 640, 9, 383) != rule
    # target outside the band, swapped ends, no width, and a band of an octave
    assert logic.ramp_width(600, 700, 9, 300) == logic.local_width(600, 700, 9)
    assert logic.ramp_width(640, 480, 9, 300) == logic.local_width(640, 480, 9) == 4
    assert logic.ramp_width(576, 576, 9, 300) == 4
    assert logic.ramp_width(400, 800, 9, 300) == logic.local_width(400, 800, 9)
    assert logic.ramp_width(401, 800, 9, 300) != logic.local_width(401, 800, 9)


@pytest.mark.parametrize("arguments", [
    (480, 640, 9, -1), (480, 640, 9, 512), (480, 640, 9, 300.0), (480, 640, 9, None),
    (-1, 640, 9, 300), (480, 4096, 9, 300), (480, 640, 7, 300), (480, 640, 17, 300), (480, 640, True, 300),
])
def test_ramp_width_refuses_garbled_inputs(arguments):
    with pytest.raises(ValueError):
        logic.ramp_width(*arguments)


@pytest.mark.parametrize("low, high, n, word", [(480, 640, 9, 341), (480, 640, 9, 300), (480, 640, 9, 380),
                                                (480, 640, 9, 100), (700, 800, 12, 200), (600, 700, 9, 300)])
def test_engine_fits_the_ramp_width_as_the_rule_states(low, high, n, word):
    sequencer = logic.Sequencer()
    sequencer.n_active = n
    sequencer.ramp_word = word
    sequencer.g_target = logic.local_target(low, high, n)
    sequencer.local_width = logic.local_width(low, high, n)
    sequencer.g_state = sequencer.G_FIT_A
    signals = dict(kc=high - low, band_low=low, band_high=high, gains_pulse=0, tdc_scale=625, gain_p=40,
                   gain_i=24)
    for _ in range(60):
        sequencer.engine(signals)
        if sequencer.g_state == sequencer.G_SCALE_A:
            break
    assert sequencer.g_state == sequencer.G_SCALE_A
    assert sequencer.ramp_width == logic.ramp_width(low, high, n, word)


@pytest.mark.parametrize("low, high, n", [(480, 640, 9), (700, 800, 12), (600, 700, 16), (500, 900, 8)])
def test_engine_gives_the_relock_gains_in_79_cycles(low, high, n):
    # the count is the one the relock budget holds, so a pipeline stage added to the engine fails here
    sequencer = logic.Sequencer()
    sequencer.n_active = n
    sequencer.g_pending_local = 1
    sequencer.g_pending_gains = 1
    signals = dict(kc=high - low, band_low=low, band_high=high, gains_pulse=0, tdc_scale=625, gain_p=40,
                   gain_i=24)
    for cycles in range(1, 200):
        sequencer.engine(signals)
        if sequencer.gains_we:
            break
    assert cycles == 79
    width = logic.local_width(low, high, n)
    assert sequencer.local_width == width
    assert (sequencer.kp_value, sequencer.ki_value) == logic.engine_gains(40, 24, width, 625, n)
