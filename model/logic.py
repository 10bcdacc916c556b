"""Bit-exact copy of rtl/metsync_logic.sv, one call a reference cycle."""

import math

from model.calibration import CODES, PARK_CODE, SINGLE_CROSSING_OFFSET
from model.loop_filter import LockDetect, LoopFilter

F_REF = 50e6
FTW_MAX = 511
BANDS = 16

BIAS_CYCLES = 50
DCO_START_CYCLES = 4
SEARCH_WINDOW = 64
VERIFY_WINDOW = 32
SAT_VALUE = 20
RELOCK_TIMEOUT = 250
WALK_LIMIT = 24
RAMP_OFFSET = 4
RAMP_LIMIT = 255
DIVIDE_STEPS = 16

# kp = GAIN_P * GAIN_SCALE * n / (kc * tdc_scale), with kc the 64-cycle count across a band
GAIN_SCALE = SEARCH_WINDOW * FTW_MAX
# The engine works with the local width in quarter counts, so both of its scales carry a 4.
# The ramp gives 7.5 (up + down) / (up down RAMP_OFFSET) TDC steps a cycle for each LSB.
LOCAL_FRACTION = 4
LOCAL_GAIN_SCALE = LOCAL_FRACTION * GAIN_SCALE
RAMP_SCALE = LOCAL_FRACTION * 15 * SEARCH_WINDOW * FTW_MAX // (2 * RAMP_OFFSET)
FIT_WORD_LOW = 128
FIT_WORD_HIGH = 383
FIT_SHIFT = 11
WORD_MASK = 0xFFFFFFFF
RECIPROCAL_N = {n: round(65536 / n) for n in range(8, 17)}

IDLE, BIAS, SEARCH, RECOUNT, SELECT, CAL, WALK, ACQUIRE, TRACK, RAMP, MANUAL = range(11)
STATE_NAMES = ["idle", "bias", "search", "recount", "select", "cal", "walk", "acquire",
               "track", "ramp", "manual"]

REGISTERS = {
    "CONTROL": (0, {"start": (0, 1), "use_table": (1, 1), "manual": (2, 1)}),
    "DIVIDE": (1, {"n": (0, 5)}),
    "GAIN_P": (2, {"gain": (0, 8)}),
    "GAIN_I": (3, {"gain": (0, 8)}),
    "TDC_SCALE": (4, {"scale": (0, 16)}),
    "TABLE_INDEX": (5, {"band": (0, 4), "end": (4, 1)}),
    "TABLE_DATA": (6, {"count": (0, 12)}),
    "MANUAL": (7, {"band": (0, 4), "dtc_code": (4, 5)}),
    "MANUAL_FTW": (8, {"ftw": (0, 9)}),
    "KP": (9, {"kp": (0, 12)}),
    "KI": (10, {"ki": (0, 12)}),
    "STATUS": (16, {"locked": (0, 1), "cal_failed": (1, 1), "refused": (2, 1),
                    "scale_failed": (3, 1), "state": (8, 4)}),
    "CODES": (17, {"band": (0, 4), "dtc_code": (4, 5)}),
    "FTW": (18, {"ftw": (0, 9)}),
    "EVENTS": (19, {"recounts": (0, 8), "locks": (8, 8)}),
    "DIVIDE_ACTIVE": (20, {"n": (0, 5)}),
}
ADDRESS = {name: address for name, (address, _) in REGISTERS.items()}

RESET = {"DIVIDE": 16, "GAIN_P": 40, "GAIN_I": 24, "TDC_SCALE": 625, "MANUAL": (16 << 4) | 8,
         "MANUAL_FTW": 256, "KP": 256, "KI": 154}
GAIN_MAX = 4095


def field(name, value, part):
    low, width = REGISTERS[name][1][part]
    return (value >> low) & ((1 << width) - 1)


def tdc_scale_register(tdc_step_s):
    """TDC_SCALE is the reference period in TDC steps."""
    if not tdc_step_s > 0:
        raise ValueError(f"TDC step {tdc_step_s} s is not positive")
    value = round(1 / (F_REF * tdc_step_s))
    if not 1 <= value <= 0xFFFF:
        raise ValueError(f"TDC step {tdc_step_s} s gives TDC_SCALE {value}")
    return value


def table_entry(frequency_hz):
    """DCO cycles in a 64-cycle count at a frequency, as band search stores them."""
    return min(4095, int(frequency_hz * SEARCH_WINDOW / F_REF))


def table_address(index):
    """Table entry of a TABLE_INDEX value, band[3:0] and end in bit 4."""
    return ((index & 0xF) << 1) | (index >> 4 & 1)


def table_index(address):
    return (address >> 1) | (address & 1) << 4


def acquisition_gains(kp, ki):
    """Filter gains until lock is declared: 3/2 of the tracking kp and twice its ki."""
    return min(kp + (kp >> 1), GAIN_MAX), min(2 * ki, GAIN_MAX)


def table_writes(band_low_hz, band_high_hz):
    """Register writes that load the whole band table from TABLE_INDEX 0."""
    writes = [(ADDRESS["TABLE_INDEX"], 0)]
    for low, high in zip(band_low_hz, band_high_hz):
        writes += [(ADDRESS["TABLE_DATA"], table_entry(low)), (ADDRESS["TABLE_DATA"], table_entry(high))]
    return writes


def gain_registers(gain_p, gain_i, kc, tdc_scale, n):
    """(kp, ki) for a fine-word gain of kc counts across the whole fine range.

    These are the logic's registers only where the local gain equals the band's average;
    tracking_gains gives them for a band table.
    """
    return tuple(clamp(divide(gain * GAIN_SCALE * n + (kc * tdc_scale >> 1), kc * tdc_scale), 1, 4095)
                 for gain in (gain_p, gain_i))


def local_target(low, high, n):
    """The locked frequency, 64 n counts, held inside the band."""
    target = n * SEARCH_WINDOW
    if target < low:
        return low
    if target > high:
        return high
    return target


def local_width(low, high, n):
    """Fine-word gain at the locked frequency f in quarter counts, 4 kc f**2 / (low high).

    The period is close to linear in the fine word, so the gain at f is the band's average
    times f**2 / (low high). A band without width counts as one count wide at its average.
    """
    kc = high - low if high > low else 1
    if high <= low:
        return LOCAL_FRACTION * kc
    target = local_target(low, high, n)
    first = divide((kc * target << 6) + (high >> 1), high)
    return max(divide(first * target + (low << 3), low << 4), 1)


def fit_usable(low, high, n, word):
    """The locked word can serve as a third point of the band: the word in the middle half of
    the fine range, the locked frequency strictly inside the band, and a band narrower than an
    octave."""
    return fit_usable_at(low, high, local_target(low, high, n), word)


def fit_usable_at(low, high, target, word):
    return FIT_WORD_LOW <= word <= FIT_WORD_HIGH and low < target < high and high < 2 * low


def ramp_width(low, high, n, word):
    """Fine-word gain in quarter counts at a word where the loop is locked at N, for the TDC ramp.

    The word runs at f = 64 N counts to within a fraction of an LSB, so with the band ends it is
    a third point of the band. The period is taken as a quadratic in the word through the three,
    and its slope there is 4 f (b (f - low) / (a low) + a (high - f) / (b high)), with a the word
    and b = 511 - a. Where the fit is not usable this is the local_width rule.
    """
    for name, value, top in (("band end", low, 4095), ("band end", high, 4095), ("fine word", word, FTW_MAX)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise ValueError(f"{name} {value!r} is outside 0 to {top}")
    if isinstance(n, bool) or not isinstance(n, int) or not 8 <= n <= 16:
        raise ValueError(f"N = {n!r} is outside 8 to 16")
    if not fit_usable(low, high, n, word):
        return local_width(low, high, n)
    target = local_target(low, high, n)
    rest = FTW_MAX - word
    first = divide((target * rest << FIT_SHIFT) + (word * low >> 1), word * low)
    second = divide((target * word << FIT_SHIFT) + (rest * high >> 1), rest * high)
    return (first * (target - low) + second * (high - target) + 256) >> (FIT_SHIFT - 2)


def engine_gains(gain_p, gain_i, width, tdc_scale, n):
    """(kp, ki) from a local width in quarter counts, as the sequencer's engine divides them."""
    denominator = width * tdc_scale
    return tuple(clamp(divide(gain * n * LOCAL_GAIN_SCALE + (denominator >> 1), denominator), 1, GAIN_MAX)
                 for gain in (gain_p, gain_i))


def tracking_gains(band_low_hz, band_high_hz, tdc_scale, n, band, gain_p=RESET["GAIN_P"], gain_i=RESET["GAIN_I"]):
    """KP and KI as the logic computes them in tracking at N in a band, from the table that
    table_writes loads and a TDC_SCALE register value."""
    if len(band_low_hz) != BANDS or len(band_high_hz) != BANDS:
        raise ValueError(f"the table needs {BANDS} bands, got {len(band_low_hz)} and {len(band_high_hz)}")
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    for frequency in (band_low_hz[band], band_high_hz[band]):
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band {band} end {frequency} Hz is not a positive frequency")
    for name, value in (("DIVIDE", n), ("TDC_SCALE", tdc_scale), ("GAIN_P", gain_p), ("GAIN_I", gain_i)):
        if (isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 0xFFFF
                or not Registers.accepted(ADDRESS[name], value)):
            raise ValueError(f"{name} = {value!r} is refused by the register block")
    low, high = table_entry(band_low_hz[band]), table_entry(band_high_hz[band])
    return engine_gains(gain_p, gain_i, local_width(low, high, n), tdc_scale, n)


def clamp(value, low, high):
    return max(low, min(high, value))


def divide(numerator, denominator):
    if numerator >= denominator << 16:
        return 0xFFFF
    return numerator // denominator


def band_width(table, band):
    low, high = table[2 * band], table[2 * band + 1]
    return high - low if high > low else 1


def band_metric(table, band, target):
    """(outside, distance, width): twice the distance from the middle of the band when the
    target lies in it, else the distance from its nearest end."""
    low, high = table[2 * band], table[2 * band + 1]
    width = band_width(table, band)
    if low <= target <= high:
        return 0, abs(2 * target - low - high), width
    if target < low:
        return 1, low - target, width
    return 1, target - high, width


def shortened(metric):
    """Distance and width shifted right until the width fits 7 bits."""
    _, distance, width = metric
    shift = max(0, width.bit_length() - 7)
    return (distance & 0xFFF) >> shift, width >> shift


def better(first, second):
    """First metric strictly ahead of the second, by share of the fine range when both hold the target."""
    if first[0] != second[0]:
        return not first[0]
    if first[0]:
        return first[1] < second[1]
    near_first, span_first = shortened(first)
    near_second, span_second = shortened(second)
    return near_first * span_second < near_second * span_first


def nearest_band(table, target):
    """Band holding the target nearest the middle of its fine range, else the band with the nearest end.

    Four lanes of four bands are scanned in four cycles and merged in two, the lower band
    kept on a tie.
    """
    metrics = [band_metric(table, band, target) for band in range(BANDS)]
    lanes = [(4 * lane, metrics[4 * lane]) for lane in range(4)]
    for step in range(1, 4):
        lanes = scan_lanes(metrics, lanes, step)
    return pick(merge_pairs(lanes))[0]


def scan_lanes(metrics, lanes, step):
    """Each lane's (band, metric) against the lane's band at this step."""
    result = []
    for lane, best in enumerate(lanes):
        band = 4 * lane + step
        result.append((band, metrics[band]) if better(metrics[band], best[1]) else best)
    return result


def pick(pair):
    return pair[1] if better(pair[1][1], pair[0][1]) else pair[0]


def merge_pairs(lanes):
    return [pick(lanes[0:2]), pick(lanes[2:4])]


def interpolate(target, low, width, reciprocal):
    """Fine word for a target count, from the band's low end, width and 511 * 4096 / width."""
    return min((clamp(target - low, 0, width) * reciprocal + 2048) >> 12, FTW_MAX)


class SerialDivide:
    """Restoring divider, one quotient bit a cycle, saturating at 0xFFFF."""

    def __init__(self):
        self.count = 0
        self.result = 0
        self.done = 0

    def step(self, start, numerator, denominator):
        if start:
            self.count = DIVIDE_STEPS
            self.result = divide(numerator, denominator)
            self.done = 0
        elif self.count:
            self.count -= 1
            self.done = int(self.count == 0)
        else:
            self.done = 0


class Registers:
    def __init__(self):
        self.control = 0
        self.n = RESET["DIVIDE"]
        self.gain_p = RESET["GAIN_P"]
        self.gain_i = RESET["GAIN_I"]
        self.tdc_scale = RESET["TDC_SCALE"]
        self.table_index = 0
        self.manual_band = RESET["MANUAL"] & 0xF
        self.manual_code = RESET["MANUAL"] >> 4
        self.manual_ftw = RESET["MANUAL_FTW"]
        self.kp = RESET["KP"]
        self.ki = RESET["KI"]
        self.refused = 0
        self.control_pulse = 0
        self.n_pulse = 0
        self.gains_pulse = 0
        self.rdata = 0

    @staticmethod
    def accepted(address, data):
        if address == 0:
            return data < 8
        if address == 1:
            return 8 <= data <= 16
        if address in (2, 3):
            return 1 <= data <= 255
        if address == 4:
            return data != 0
        if address == 5:
            return data < 32
        if address == 6:
            return data < 4096
        if address == 7:
            return data < 512
        if address == 8:
            return data <= FTW_MAX
        if address in (9, 10):
            return 1 <= data <= 4095
        return False

    def table_write(self, write, address, data):
        """Table port driven straight from the bus, written on the same edge."""
        if write and address == 6 and self.accepted(address, data):
            return 1, table_address(self.table_index), data
        return 0, 0, 0

    def step(self, write, address, data, read_address, status, s):
        self.rdata = status.get(read_address, 0)
        self.control_pulse = self.n_pulse = self.gains_pulse = 0

        # internal updates, which a bus write on the same edge overrides
        if s["scale_we"]:
            self.tdc_scale = s["scale_value"]
        if s["gains_we"]:
            self.kp = s["kp_value"]
            self.ki = s["ki_value"]

        if not write:
            return
        ok = self.accepted(address, data)
        self.refused = int(not ok)
        if not ok:
            return
        if address == 0:
            self.control = data
            self.control_pulse = 1
        elif address == 1:
            self.n = data
            self.n_pulse = 1
        elif address == 2:
            self.gain_p = data
            self.gains_pulse = 1
        elif address == 3:
            self.gain_i = data
            self.gains_pulse = 1
        elif address == 4:
            self.tdc_scale = data
            self.gains_pulse = 1
        elif address == 5:
            self.table_index = data
        elif address == 6:
            self.table_index = table_index((table_address(self.table_index) + 1) & 31)
        elif address == 7:
            self.manual_band = data & 0xF
            self.manual_code = data >> 4
        elif address == 8:
            self.manual_ftw = data
        elif address == 9:
            self.kp = data
        elif address == 10:
            self.ki = data


class BandSearch:
    (IDLE, COUNT, SCALE_A, SCALE, SCALE_B, CHOOSE, CHOOSE_B, CHOOSE_C, LOAD, RECIPROCAL,
     INTERPOLATE, INTERPOLATE_B, CORRECT, CORRECT_B, RATIO_A, RATIO_A2, RATIO_B, RATIO, CHOOSE_D,
     CHOOSE_A) = range(20)
    TABLE, VERIFY, RECOUNT = range(3)

    def __init__(self):
        self.state = self.IDLE
        self.purpose = 0
        self.long_window = 0
        self.timer = 0
        self.index = 0
        self.band = 0
        self.word = 256
        self.target = 0
        self.reciprocal = 0
        self.tried = 0
        self.count_value = 0
        self.count_product = 0
        self.count_here = 0
        self.error = 0
        self.product = 0
        self.offset = 0
        self.end_width = 1
        self.scale_n = 0
        self.step_size = 0
        self.lanes = [(0, (0, 0, 1))] * 4
        self.following = [(0, (0, 0, 1))] * 4
        self.pairs = [(0, (0, 0, 1))] * 2
        self.choose_step = 0
        self.numerator = 0
        self.denominator = 0
        self.kc = 1
        self.band_low = 0
        self.band_high = 0
        self.done = 0
        self.target_ready = 0
        self.div_start = 0
        self.cnt_win = 0
        self.cnt_clr = 0
        self.table = [0] * 32
        self.divider = SerialDivide()

    def start_count(self, purpose, long_window):
        self.state = self.COUNT
        self.purpose = purpose
        self.long_window = long_window
        self.timer = 0
        self.cnt_clr = 1
        self.cnt_win = 0

    def step(self, s, table_port):
        table = self.table
        state = self.state
        divider_done = self.divider.done
        quotient = self.divider.result
        self.divider.step(self.div_start, self.numerator, self.denominator)
        self.kc = band_width(table, self.band)
        self.band_low, self.band_high = table[2 * self.band], table[2 * self.band + 1]
        self.div_start = 0
        self.done = 0
        self.target_ready = 0
        cnt = s["cnt"]
        next_table = None

        if not s["bs_active"]:
            self.state = self.IDLE
            self.cnt_win = 0
            self.cnt_clr = 0
        elif s["bs_start"]:
            self.tried = 0
            if s["bs_mode"] == 0:
                self.index = 0
                self.band = 0
                self.word = 0
                self.start_count(self.TABLE, 1)
            elif s["bs_mode"] == 1:
                if s["rescale"]:
                    self.end_width = band_width(table, s["last_band"])
                    self.state = self.SCALE_A
                else:
                    self.target = s["target64"]
                    self.state = self.CHOOSE
            else:
                self.word = s["seq_word"]
                self.start_count(self.RECOUNT, 0)
        elif state == self.COUNT:
            window = SEARCH_WINDOW if self.long_window else VERIFY_WINDOW
            timer = self.timer + 1
            self.cnt_clr = 0
            self.cnt_win = int(2 <= timer <= window + 1)
            self.timer = timer & 0x7F
            if timer == window + 4:
                if self.purpose == self.TABLE:
                    next_table = (self.index, cnt)
                self.count_done(s, cnt)
        elif state == self.SCALE_A:
            # the width is read at the start, and the low end and N here
            self.count_product = table[2 * s["last_band"]] + ((self.end_width * s["last_word"] + 256) >> 9)
            self.scale_n = s["n"]
            self.state = self.SCALE
        elif state == self.SCALE:
            self.count_product *= self.scale_n
            self.state = self.SCALE_B
        elif state == self.SCALE_B:
            self.target = (self.count_product * RECIPROCAL_N[s["last_n"]] + 32768) >> 16
            self.state = self.CHOOSE
        elif state == self.CHOOSE:
            # each metric is formed from the table in the cycle that registers it
            self.following = [(4 * lane, band_metric(table, 4 * lane, self.target)) for lane in range(4)]
            self.choose_step = 1
            self.state = self.CHOOSE_A
        elif state == self.CHOOSE_A:
            self.lanes = self.following
            self.following = [(4 * lane + 1, band_metric(table, 4 * lane + 1, self.target)) for lane in range(4)]
            self.choose_step = 2
            self.state = self.CHOOSE_B
        elif state == self.CHOOSE_B:
            # each lane's next band is registered a cycle ahead of its comparison
            self.lanes = [following if better(following[1], best[1]) else best
                          for best, following in zip(self.lanes, self.following)]
            step = self.choose_step
            self.following = [(4 * lane + step, band_metric(table, 4 * lane + step, self.target))
                              for lane in range(4)]
            if step == 0:
                self.state = self.CHOOSE_C
            self.choose_step = (step + 1) & 3
        elif state == self.CHOOSE_C:
            self.pairs = merge_pairs(self.lanes)
            self.state = self.CHOOSE_D
        elif state == self.CHOOSE_D:
            self.band = pick(self.pairs)[0]
            self.state = self.LOAD
        elif state == self.LOAD:
            width = band_width(table, self.band)
            self.numerator = (FTW_MAX << 12) + (width >> 1)
            self.denominator = width
            self.div_start = 1
            self.state = self.RECIPROCAL
        elif state == self.RECIPROCAL:
            if divider_done:
                self.reciprocal = quotient
                self.offset = clamp(self.target - table[2 * self.band], 0, band_width(table, self.band))
                self.state = self.INTERPOLATE
        elif state == self.INTERPOLATE:
            self.product = self.offset * self.reciprocal + 2048
            self.state = self.INTERPOLATE_B
        elif state == self.INTERPOLATE_B:
            self.word = min(self.product >> 12, FTW_MAX)
            self.start_count(self.VERIFY, 0)
        elif state == self.CORRECT:
            error = self.error
            self.step_size = 0 if abs(error) <= 1 else (2 * error * self.reciprocal + 2048) >> 12
            self.state = self.CORRECT_B
        elif state == self.CORRECT_B:
            word = self.word + self.step_size
            if word < 0 and self.band > 0 and not self.tried:
                self.band -= 1
                self.tried = 1
                self.state = self.LOAD
            elif word > FTW_MAX and self.band < BANDS - 1 and not self.tried:
                self.band += 1
                self.tried = 1
                self.state = self.LOAD
            else:
                self.word = clamp(word, 0, FTW_MAX)
                self.done = 1
                self.state = self.IDLE
        elif state == self.RATIO_A:
            self.end_width = band_width(table, self.band)
            self.state = self.RATIO_A2
        elif state == self.RATIO_A2:
            # the width is read in RATIO_A and the low end here
            self.count_here = table[2 * self.band] + ((self.end_width * self.word + 256) >> 9)
            self.state = self.RATIO_B
        elif state == self.RATIO_B:
            self.numerator = s["target64"] * self.count_here + self.count_value
            self.denominator = 2 * self.count_value
            self.div_start = 1
            self.state = self.RATIO
        elif state == self.RATIO:
            if divider_done:
                self.target = quotient
                self.target_ready = 1
                self.state = self.CHOOSE

        if table_port[0]:
            table[table_port[1]] = table_port[2]
        if next_table is not None:
            table[next_table[0]] = next_table[1]

    def count_done(self, s, cnt):
        self.cnt_win = 0
        if self.purpose == self.TABLE:
            if self.index == 31:
                self.done = 1
                self.state = self.IDLE
            else:
                self.index += 1
                self.band = self.index >> 1
                self.word = FTW_MAX if self.index & 1 else 0
                self.start_count(self.TABLE, 1)
        elif self.purpose == self.RECOUNT:
            self.count_value = cnt
            self.state = self.RATIO_A
        else:
            self.error = s["n"] * VERIFY_WINDOW - cnt
            self.state = self.CORRECT


class RetimeCal:
    IDLE, SWEEP = range(2)

    def __init__(self):
        self.state = self.IDLE
        self.code = PARK_CODE
        self.helper_en = 0
        self.sync = [0, 0]
        self.timer = 0
        self.previous = 0
        self.first = 0
        self.crossings = 0
        self.good_codes = {}
        self.failed = 0
        self.done = 0

    def fallback(self, n):
        """Last good code for N, or the park code where there is none."""
        return self.good_codes.get(n, PARK_CODE)

    def finish(self, code):
        self.code = code
        self.helper_en = 0
        self.done = 1
        self.state = self.IDLE

    def step(self, s):
        reading = self.sync[1]
        self.sync = [s["din"], self.sync[0]]
        self.done = 0
        n = s["n_active"]

        if not s["cal_active"]:
            self.state = self.IDLE
            self.helper_en = 0
        elif s["cal_start"]:
            self.state = self.SWEEP
            self.helper_en = 1
            self.failed = 0
            self.timer = 0
            self.code = 0
            self.previous = 0
            self.crossings = 0
        elif self.state == self.SWEEP:
            timer = self.timer
            self.timer = timer + 1
            if (timer + 1) % 2 == 0 and (timer + 1) // 2 < CODES:
                self.code = (timer + 1) // 2
            if timer % 2 == 1 and timer >= 3:
                code = (timer - 3) // 2
                crossing = code >= 1 and self.previous == 1 and reading == 0
                self.previous = reading
                found = None
                if crossing and self.crossings == 1:
                    found = (self.first + code - 1) // 2
                elif code == CODES - 1 and (self.crossings or crossing):
                    first = code if crossing else self.first
                    found = first - SINGLE_CROSSING_OFFSET if first >= CODES // 2 else first + SINGLE_CROSSING_OFFSET
                if crossing and not self.crossings:
                    self.first = code
                    self.crossings = 1
                if found is not None:
                    if 8 <= n <= 16:
                        self.good_codes[n] = found
                    self.finish(found)
                elif code == CODES - 1:
                    # one sweep only, so that the relock keeps its timeout
                    self.failed = 1
                    self.finish(self.fallback(n))


class Sequencer:
    (G_IDLE, G_LOCAL_A, G_LOCAL_B, G_LOCAL_C, G_LOCAL_WAIT, G_SCALE_A, G_SCALE_B, G_SCALE_C, G_SCALE_WAIT,
     G_GAIN_A, G_GAIN_B, G_GAIN_WAIT, G_FIT_A, G_FIT_B, G_FIT_C, G_FIT_D, G_FIT_E, G_FIT_F, G_FIT_G, G_FIT_H,
     G_FIT_I, G_FIT_J, G_FIT_K, G_FIT_SUM) = range(24)
    WALKING = (SELECT, CAL, WALK, ACQUIRE)

    def __init__(self):
        self.state = IDLE
        self.timer = 0
        self.relock_timer = 0
        self.div_rst = 0
        self.bias_en = 0
        self.dco_en = 0
        self.slip = 0
        self.slip_dir = 0
        self.n_active = RESET["DIVIDE"]
        self.seq_word = 256
        self.bs_start = 0
        self.bs_mode = 0
        self.rescale = 0
        self.cal_start = 0
        self.filter_en = 0
        self.bs_drive = 0
        self.measured = 0
        self.have_lock = 0
        self.last_band = 0
        self.last_word = 0
        self.last_n = RESET["DIVIDE"]
        self.walk_step = 0
        self.walk_late = 0
        self.walk_toggles = 0
        self.walk_recent = 0
        self.walk_back = 0
        self.ramp_phase = 0
        self.ramp_timer = 0
        self.ramp_mark = 0
        self.ramp_seen = 0
        self.ramp_up = 0
        self.ramp_down = 0
        self.ramp_word = 0
        self.recounts = 0
        self.locks = 0
        self.scale_failed = 0
        self.g_state = self.G_IDLE
        self.g_pending_gains = 0
        self.g_pending_scale = 0
        self.g_pending_local = 0
        self.g_div_start = 0
        self.q_use = 0
        self.g_second = 0
        self.g_scale = 0
        self.g_target = 0
        self.local_width = LOCAL_FRACTION
        self.ramp_width = LOCAL_FRACTION
        self.g_product = 0
        self.g_factor = 0
        self.g_numerator = 0
        self.g_rounding = 0
        self.g_denominator = 0
        self.span_below = 0
        self.span_above = 0
        self.scale_we = 0
        self.scale_value = 0
        self.gains_we = 0
        self.gains_landing = 0
        self.kp_value = 0
        self.ki_value = 0
        self.divider = SerialDivide()

    def go_select(self, s, rescale):
        self.state = SELECT
        self.bs_start = 1
        self.bs_mode = 1
        self.rescale = rescale
        self.div_rst = 1
        self.filter_en = 0
        self.relock_timer = 0
        self.seq_word = s["ftw"]

    def go_recount(self, s):
        self.state = RECOUNT
        self.bs_start = 1
        self.bs_mode = 2
        self.div_rst = 1
        self.filter_en = 0
        self.seq_word = s["ftw"]
        self.recounts = min(self.recounts + 1, 255)

    def gains_busy(self):
        """Lock is not qualified in acquisition until the filter runs the new gains, two cycles
        after gains_we."""
        pending = (self.g_state != self.G_IDLE or self.g_pending_gains or self.g_pending_scale
                   or self.g_pending_local or self.gains_we or self.gains_landing)
        return int(self.state == ACQUIRE and bool(pending))

    def step(self, s):
        self.engine(s)
        state = self.state
        self.bs_drive = int(state in (SEARCH, RECOUNT, SELECT))
        self.bs_start = 0
        self.cal_start = 0
        ones = s["ones"]
        saturated = ones in (0, 16)
        late = int(ones > 8)
        moved = True

        if s["control_pulse"]:
            control = s["control"]
            if control & 4:
                # a running filter stops for one cycle, so that it restarts from MANUAL_FTW
                self.state = MANUAL
                self.filter_en = 1 - self.filter_en
                self.bias_en = 1
                self.dco_en = 1
                self.div_rst = 0
                self.n_active = s["n"]
            elif control & 1:
                self.state = BIAS
                self.timer = 0
                self.bias_en = 1
                self.dco_en = 0
                self.div_rst = 1
                self.filter_en = 0
                self.measured = 0
                self.have_lock = 0
                self.scale_failed = 0
            else:
                self.state = IDLE
                self.bias_en = 0
                self.dco_en = 0
                self.div_rst = 0
                self.filter_en = 0
            return
        if s["n_pulse"] and state in (RECOUNT, SELECT, CAL, WALK, ACQUIRE, TRACK, RAMP):
            self.go_select(s, self.have_lock)
            return

        if state == BIAS:
            self.timer = (self.timer + 1) & 0xFF
            if self.timer == BIAS_CYCLES:
                self.dco_en = 1
            if self.timer == BIAS_CYCLES + DCO_START_CYCLES:
                if s["control"] & 2:
                    self.go_select(s, 0)
                else:
                    self.state = SEARCH
                    self.bs_start = 1
                    self.bs_mode = 0
        elif state == SEARCH:
            if s["bs_done"]:
                self.go_select(s, 0)
        elif state == RECOUNT:
            if s["bs_target_ready"]:
                self.state = SELECT
                self.relock_timer = 0
        elif state == SELECT:
            self.n_active = s["n"]
            if s["bs_done"]:
                self.seq_word = s["bs_word"]
                self.state = CAL
                self.cal_start = 1
                self.div_rst = 0
                self.g_pending_local = 1
                self.g_pending_gains = 1
            else:
                moved = False
        elif state == CAL:
            if s["cal_done"]:
                self.state = WALK
                self.walk_step = 0
                self.walk_toggles = 0
                self.walk_recent = 0
            else:
                moved = False
        elif state == WALK:
            moved = self.walk(saturated, late)
        elif state == ACQUIRE:
            if s["locked"]:
                if not self.measured and not s["control"] & 2:
                    self.state = RAMP
                    self.ramp_word = s["filter_word"]
                    self.seq_word = min(s["filter_word"] + RAMP_OFFSET, FTW_MAX)
                    self.filter_en = 0
                    self.ramp_phase = 0
                    self.ramp_timer = 0
                else:
                    self.state = TRACK
                    self.have_lock = 1
                    self.locks = min(self.locks + 1, 255)
            else:
                moved = False
        elif state == TRACK:
            self.last_band = s["band"]
            self.last_word = s["filter_word"]
            self.last_n = self.n_active
            if s["lock_lost"]:
                self.go_recount(s)
        elif state == RAMP:
            self.ramp(ones)
        elif state == MANUAL:
            self.filter_en = 1

        if state in self.WALKING and not moved:
            self.relock_timer = (self.relock_timer + 1) & 0xFF
            if self.relock_timer == RELOCK_TIMEOUT:
                self.go_recount(s)

    def walk(self, saturated, late):
        """One step of the phase walk; False while it goes on.

        A toggle shows in the reading five cycles later, so the toggles of the last four
        cycles are still on their way when the sign changes. They are let through, slip_dir
        is turned, and as many toggles go the other way. A saturated reading that flips
        before any toggle has arrived is fb drifting across half a reference period, and
        the walk goes on.
        """
        step = self.walk_step
        toggled = 0
        self.walk_step = step + 1
        if step == 2:
            if not saturated:
                self.acquire()
                return True
            self.walk_late = late
            self.slip_dir = 1 - late
        elif step == 3:
            toggled = 1
        elif step == 5:
            in_flight = bin(self.walk_recent).count("1")
            if saturated and (late == self.walk_late or self.walk_toggles == in_flight):
                if self.walk_toggles >= WALK_LIMIT:
                    self.acquire()
                    return True
                toggled = 1
                self.walk_step = 4
            else:
                self.walk_back = bin(self.walk_recent).count("1")
                if self.walk_back == 0:
                    self.acquire()
                    return True
        elif step == 7:
            self.slip_dir ^= 1
        elif step == 8:
            toggled = 1
            self.walk_back -= 1
            if not self.walk_back:
                self.walk_step = 10
        elif step == 9:
            self.walk_step = 8
        elif step == 12:
            self.acquire()
            return True
        if toggled:
            self.slip ^= 1
            self.walk_toggles += 1
        self.walk_recent = ((self.walk_recent << 1) | toggled) & 0xF
        return False

    def acquire(self):
        self.state = ACQUIRE
        self.filter_en = 1

    def ramp(self, ones):
        phase = self.ramp_phase
        timer = self.ramp_timer
        seen = self.ramp_seen
        self.ramp_timer = (timer + 1) & 0xFF
        w0 = self.ramp_word
        if phase == 3:
            self.acquire()
            self.relock_timer = 0
            self.measured = 1
            if self.ramp_up and self.ramp_down:
                self.g_pending_scale = 1
            else:
                self.scale_failed = 1
            return
        if timer == RAMP_LIMIT:
            self.scale_failed = 1
            self.ramp_up = 0
            self.seq_word = w0
            self.ramp_phase = 3
            return
        if phase == 0:
            if ones == 0:
                self.seq_word = max(w0 - RAMP_OFFSET, 0)
                self.ramp_phase = 1
                self.ramp_timer = 0
                self.ramp_seen = 0
        elif phase == 1:
            if not seen and ones >= 1:
                self.ramp_mark = timer
                self.ramp_seen = 1
            if seen and ones == 16:
                self.ramp_up = timer - self.ramp_mark
                self.seq_word = min(w0 + RAMP_OFFSET, FTW_MAX)
                self.ramp_phase = 2
                self.ramp_timer = 0
                self.ramp_seen = 0
        else:
            if not seen and ones <= 15:
                self.ramp_mark = timer
                self.ramp_seen = 1
            if seen and ones == 0:
                self.ramp_down = timer - self.ramp_mark
                self.seq_word = w0
                self.ramp_phase = 3

    def engine(self, s):
        """Local width, then the ramp's width and the TDC scale from a ramp, then kp and ki.

        Every product is registered before a sum is formed from it, one multiply a cycle.
        """
        done = self.divider.done
        result = self.divider.result
        self.divider.step(self.g_div_start, (self.g_numerator + self.g_rounding) & WORD_MASK, self.g_denominator)
        self.g_div_start = 0
        self.scale_we = 0
        self.gains_landing = self.gains_we
        self.gains_we = 0
        pulse = s["gains_pulse"] and self.state in (ACQUIRE, TRACK)
        kc, low, high = s["kc"], s["band_low"], s["band_high"]
        state = self.g_state

        if state == self.G_IDLE:
            if self.g_pending_local or self.g_pending_scale or self.g_pending_gains:
                if self.g_pending_local:
                    self.g_target = local_target(low, high, self.n_active)
                    self.g_state = self.G_LOCAL_A
                elif self.g_pending_scale:
                    self.g_state = self.G_FIT_A
                else:
                    self.g_state = self.G_GAIN_A
                self.g_scale = self.g_pending_scale
                self.g_second = 0
                self.q_use = s["tdc_scale"]
                self.g_pending_local = 0
                self.g_pending_scale = 0
                self.g_pending_gains = 0
        elif state == self.G_LOCAL_A:
            self.g_product = kc * self.g_target
            self.g_state = self.G_LOCAL_B
        elif state == self.G_LOCAL_B:
            if high <= low:
                self.local_width = LOCAL_FRACTION * kc
                self.g_second = 0
                self.g_state = self.G_FIT_A if self.g_scale else self.G_GAIN_A
            else:
                self.g_numerator = (self.g_product << 6) & WORD_MASK
                self.g_rounding = high >> 1
                self.g_denominator = high
                self.g_div_start = 1
                self.g_state = self.G_LOCAL_C
        elif state == self.G_LOCAL_C:
            if done:
                self.g_numerator = result * self.g_target
                self.g_rounding = low << 3
                self.g_denominator = low << 4
                self.g_div_start = 1
                self.g_state = self.G_LOCAL_WAIT
        elif state == self.G_LOCAL_WAIT:
            if done:
                self.local_width = max(result, 1)
                self.g_second = 0
                self.g_state = self.G_FIT_A if self.g_scale else self.G_GAIN_A
        elif state == self.G_FIT_A:
            self.span_below = (self.g_target - low) & 0xFFF
            self.span_above = (high - self.g_target) & 0xFFF
            if not fit_usable_at(low, high, self.g_target, self.ramp_word):
                self.ramp_width = self.local_width
                self.g_state = self.G_SCALE_A
            else:
                self.g_state = self.G_FIT_B
        elif state == self.G_FIT_B:
            self.g_denominator = self.ramp_word * low
            self.g_state = self.G_FIT_C
        elif state == self.G_FIT_C:
            self.g_numerator = (FTW_MAX - self.ramp_word) * self.g_target
            self.g_state = self.G_FIT_D
        elif state == self.G_FIT_H:
            self.g_numerator = self.ramp_word * self.g_target
            self.g_state = self.G_FIT_I
        elif state in (self.G_FIT_D, self.G_FIT_I):
            self.g_numerator = (self.g_numerator << FIT_SHIFT) & WORD_MASK
            self.g_rounding = self.g_denominator >> 1
            self.g_div_start = 1
            self.g_state = self.G_FIT_E if state == self.G_FIT_D else self.G_FIT_J
        elif state in (self.G_FIT_E, self.G_FIT_J):
            if done:
                self.g_state = self.G_FIT_F if state == self.G_FIT_E else self.G_FIT_K
        elif state == self.G_FIT_F:
            # the quotient stays in the divider until its next start
            self.g_product = result * self.span_below
            self.g_state = self.G_FIT_G
        elif state == self.G_FIT_G:
            self.g_denominator = (FTW_MAX - self.ramp_word) * high
            self.g_state = self.G_FIT_H
        elif state == self.G_FIT_K:
            self.g_numerator = result * self.span_above
            self.g_state = self.G_FIT_SUM
        elif state == self.G_FIT_SUM:
            total = (self.g_product + self.g_numerator + 256) & WORD_MASK
            self.ramp_width = (total >> (FIT_SHIFT - 2)) & 0xFFFF
            self.g_state = self.G_SCALE_A
        elif state == self.G_SCALE_A:
            self.g_product = self.ramp_up * self.ramp_down
            self.g_factor = (self.ramp_up + self.ramp_down) * self.n_active
            self.g_state = self.G_SCALE_B
        elif state == self.G_SCALE_B:
            self.g_denominator = self.g_product * self.ramp_width
            self.g_product = self.g_factor * RAMP_SCALE
            self.g_state = self.G_SCALE_C
        elif state == self.G_SCALE_C:
            self.g_numerator = self.g_product
            self.g_rounding = self.g_denominator >> 1
            self.g_div_start = 1
            self.g_state = self.G_SCALE_WAIT
        elif state == self.G_SCALE_WAIT:
            if done:
                self.q_use = max(result, 1)
                self.scale_we = 1
                self.scale_value = self.q_use
                self.g_second = 0
                self.g_state = self.G_GAIN_A
        elif state == self.G_GAIN_A:
            self.g_denominator = self.local_width * self.q_use
            self.g_factor = (s["gain_i"] if self.g_second else s["gain_p"]) * self.n_active
            self.g_state = self.G_GAIN_B
        elif state == self.G_GAIN_B:
            self.g_numerator = self.g_factor * LOCAL_GAIN_SCALE
            self.g_rounding = self.g_denominator >> 1
            self.g_div_start = 1
            self.g_state = self.G_GAIN_WAIT
        elif done:
            if not self.g_second:
                self.kp_value = clamp(result, 1, GAIN_MAX)
                self.g_second = 1
                self.g_state = self.G_GAIN_A
            else:
                self.ki_value = clamp(result, 1, GAIN_MAX)
                self.gains_we = 1
                self.g_state = self.G_IDLE
        if pulse:
            self.g_pending_gains = 1


class Logic:
    def __init__(self):
        self.reset()

    def reset(self):
        self.regs = Registers()
        self.search = BandSearch()
        self.cal = RetimeCal()
        self.seq = Sequencer()
        self.filter = LoopFilter(RESET["KP"], RESET["KI"], SAT_VALUE, ftw_init=256)
        self.detector = LockDetect()
        self.filter_kp = RESET["KP"]
        self.filter_ki = RESET["KI"]
        self.sample = 0x00FF
        self.reading = 8
        self.pending = None
        self.read_address = 0
        self.outputs = self.current_outputs()

    def write(self, address, data):
        """Queue a register write for the next cycle."""
        self.pending = (address, data)

    def filter_word(self):
        return clamp((self.filter.integrator + 2048) >> 12, 0, FTW_MAX)

    def locked(self):
        """Lock as reported, only in tracking and in manual mode."""
        return int(self.detector.locked and self.seq.state in (TRACK, MANUAL))

    def comb(self):
        regs, search, cal, seq = self.regs, self.search, self.cal, self.seq
        manual = seq.state in (IDLE, MANUAL)
        if seq.filter_en:
            ftw = self.filter.ftw
        elif seq.bs_drive:
            ftw = search.word
        elif manual:
            ftw = regs.manual_ftw
        else:
            ftw = seq.seq_word
        return dict(
            ftw=ftw,
            band=regs.manual_band if manual else search.band,
            dtc_code=regs.manual_code if manual else cal.code,
        )

    def status(self, comb):
        regs, seq = self.regs, self.seq
        return {
            0: regs.control, 1: regs.n, 2: regs.gain_p, 3: regs.gain_i, 4: regs.tdc_scale,
            5: regs.table_index, 6: self.search.table[table_address(regs.table_index)],
            7: (regs.manual_code << 4) | regs.manual_band, 8: regs.manual_ftw, 9: regs.kp, 10: regs.ki,
            16: (self.locked() | self.cal.failed << 1 | regs.refused << 2
                 | seq.scale_failed << 3 | seq.state << 8),
            17: comb["band"] | comb["dtc_code"] << 4,
            18: comb["ftw"],
            19: seq.recounts | seq.locks << 8,
            20: seq.n_active,
        }

    def read(self, address):
        return self.status(self.comb()).get(address, 0)

    def current_outputs(self):
        comb = self.comb()
        seq = self.seq
        return dict(band=comb["band"], ftw=comb["ftw"], dtc_code=comb["dtc_code"], div_n=seq.n_active,
                    div_rst=seq.div_rst, slip=seq.slip, slip_dir=seq.slip_dir,
                    helper_en=self.cal.helper_en, dco_en=seq.dco_en, bias_en=seq.bias_en,
                    cnt_win=self.search.cnt_win, cnt_clr=self.search.cnt_clr,
                    locked=self.locked(), reg_rdata=self.regs.rdata)

    def cycle(self, therm, din, cnt, reg_write=None, reg_addr=None, reg_wdata=0):
        """One reference cycle: therm read on the falling edge, the rest on the rising edge.

        Without bus inputs a queued write is applied, and reg_rdata follows read_address.
        """
        if reg_write is None:
            reg_write = 0
            if self.pending is not None:
                reg_write = 1
                reg_addr, reg_wdata = self.pending
                self.pending = None
        if reg_addr is None:
            reg_addr = self.read_address
        self.sample = therm & 0xFFFF

        regs, search, cal, seq = self.regs, self.search, self.cal, self.seq
        # the sequencer and lock detector take the reading a cycle later, on the rising edge
        reading = self.reading
        self.reading = bin(self.sample).count("1")
        comb = self.comb()
        s = dict(
            din=din & 1, cnt=cnt & 0xFFF, ones=reading,
            ftw=comb["ftw"], band=comb["band"], filter_word=self.filter_word(),
            kc=search.kc, band_low=search.band_low, band_high=search.band_high, n_active=seq.n_active,
            control=regs.control, n=regs.n, target64=regs.n * SEARCH_WINDOW,
            gain_p=regs.gain_p, gain_i=regs.gain_i, tdc_scale=regs.tdc_scale,
            control_pulse=regs.control_pulse, n_pulse=regs.n_pulse, gains_pulse=regs.gains_pulse,
            scale_we=seq.scale_we, scale_value=seq.scale_value,
            gains_we=seq.gains_we, kp_value=seq.kp_value, ki_value=seq.ki_value,
            bs_active=int(seq.state in (SEARCH, RECOUNT, SELECT)), bs_start=seq.bs_start,
            bs_mode=seq.bs_mode, rescale=seq.rescale,
            last_band=seq.last_band, last_word=seq.last_word, last_n=seq.last_n, seq_word=seq.seq_word,
            bs_done=search.done, bs_target_ready=search.target_ready, bs_word=search.word,
            cal_active=int(seq.state == CAL), cal_start=seq.cal_start, cal_done=cal.done,
            locked=int(self.detector.locked), lock_lost=int(self.detector.lock_lost),
        )
        status = self.status(comb)
        table_port = regs.table_write(reg_write, reg_addr & 0x1F, reg_wdata & 0xFFFF)
        filter_enable = seq.filter_en
        detect_enable = filter_enable and not seq.gains_busy()
        kp, ki = self.filter_kp, self.filter_ki
        if seq.state in (IDLE, TRACK, MANUAL) or (regs.control_pulse and regs.control & 4):
            gear = regs.kp, regs.ki
        else:
            gear = acquisition_gains(regs.kp, regs.ki)
        ftw_init = regs.manual_ftw if regs.control & 4 else seq.seq_word
        boost = seq.state != MANUAL

        regs.step(reg_write, reg_addr & 0x1F, reg_wdata & 0xFFFF, reg_addr & 0x1F, status, s)
        search.step(s, table_port)
        cal.step(s)
        seq.step(s)
        self.filter.kp, self.filter.ki, self.filter.ftw_init = kp, ki, ftw_init
        self.filter.boost = boost
        if filter_enable:
            self.filter.update(self.sample)
        else:
            self.filter.reset()
        if detect_enable:
            self.detector.update(reading - 8, reading in (0, 16))
        else:
            self.detector.reset()
        self.filter_kp, self.filter_ki = gear
        self.outputs = self.current_outputs()
        return dict(self.outputs)
