"""Bit-exact reference of rtl/loop_filter.sv and rtl/lock_detect.sv.

One call of update() stands for one reference cycle: the TDC code read on the
falling edge of ref_clk and the fine word written on the following rising edge.
"""

FRACTION_BITS = 12          # integrator and ki in 1/4096 of a fine-word LSB
KP_TO_FRACTION = 16         # kp is in 1/256 LSB, so 16 units of 1/4096
FTW_MAX = 511
INTEGRATOR_MAX = ((FTW_MAX + 1) << FRACTION_BITS) - 1
BOOST_CYCLES = 16
ZERO_ERROR_COUNT = 8

LOCK_CYCLES = 16
LOCK_WINDOW = 2
LOSS_RUN = 4
LOSS_SPACING = 64


def clamp(value, low, high):
    return max(low, min(high, value))


def decode(therm, sat_value):
    """Ones count of the 16-bit TDC code: (error, saturated, step)."""
    count = bin(therm & 0xFFFF).count("1")
    error = count - ZERO_ERROR_COUNT
    if count == 16:
        return error, True, sat_value
    if count == 0:
        return error, True, -sat_value
    return error, False, error


class LoopFilter:
    """With boost off, as in manual mode, kp is never doubled."""

    def __init__(self, kp, ki, sat_value=20, ftw_init=256, boost=True):
        self.kp = kp
        self.ki = ki
        self.sat_value = sat_value
        self.ftw_init = ftw_init
        self.boost = boost
        self.reset()

    def reset(self):
        """Reset, or enable low: preset word, integrator and boost restart."""
        self.integrator = self.ftw_init << FRACTION_BITS
        self.ftw = self.ftw_init
        self.cycles = 0

    def update(self, therm):
        error, saturated, step = decode(therm, self.sat_value)

        kp = 2 * self.kp if self.boost and self.cycles < BOOST_CYCLES else self.kp
        proportional = kp * step * KP_TO_FRACTION
        half = 1 << (FRACTION_BITS - 1)
        word = (self.integrator + proportional + half) >> FRACTION_BITS
        self.ftw = clamp(word, 0, FTW_MAX)

        self.integrator = clamp(self.integrator + self.ki * step, 0, INTEGRATOR_MAX)
        self.cycles += 1
        return self.ftw


class LockDetect:
    def __init__(self):
        self.reset()

    def reset(self):
        self.locked = False
        self.lock_lost = False
        self.good_run = 0
        self.sat_run = 0
        self.since_saturated = None

    def update(self, error, saturated):
        """One reading; returns (locked, lock_lost) after the rising edge."""
        self.lock_lost = False

        if not self.locked:
            good = not saturated and abs(error) <= LOCK_WINDOW
            self.good_run = self.good_run + 1 if good else 0
            self.locked = self.good_run >= LOCK_CYCLES
            return self.locked, self.lock_lost

        if self.since_saturated is not None:
            self.since_saturated += 1
            if self.since_saturated >= LOSS_SPACING:
                self.since_saturated = None

        if saturated:
            self.sat_run += 1
            if self.sat_run >= LOSS_RUN or self.since_saturated is not None:
                self.reset()
                self.lock_lost = True
            else:
                self.since_saturated = 0
        else:
            self.sat_run = 0
        return self.locked, self.lock_lost
