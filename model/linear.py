import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import logic, plant
from model.params import F_REF, FTW_MAX, N_RANGE

T_REF = 1 / F_REF
ALPHA = 0.25
BETA = ALPHA**2 / 4
COUNT_CYCLES = 64
MID_CODE = 16


@dataclass
class Loop:
    """Loop gains in the units the filter sees: TDC steps and fine-word LSBs.

    plant_gain is the fb shift per LSB held over one reference cycle, in TDC steps.
    kp and ki are the filter's LSBs per step. early is the share of a divided cycle
    that still runs at the previous word, because the divided edge leaves the DCO
    launch_delay before it reaches the TDC.
    """
    plant_gain: float
    kp: float
    ki: float
    early: float = 0.0

    def open_loop(self, z):
        filter_ = self.kp + self.ki / (z - 1)
        dco = self.plant_gain * ((1 - self.early) + self.early / z) / (z - 1)
        return filter_ * dco / z

    def closed_loop(self, frequency_hz):
        """Reference (and TDC) phase to output phase."""
        loop = self.open_loop(np.exp(2j * np.pi * np.asarray(frequency_hz) * T_REF))
        return loop / (1 + loop)

    def error_transfer(self, frequency_hz):
        """DCO phase to output phase."""
        loop = self.open_loop(np.exp(2j * np.pi * np.asarray(frequency_hz) * T_REF))
        return 1 / (1 + loop)

    def fine_step_transfer(self, frequency_hz):
        """Fine-word quantisation, in LSBs, to output phase in TDC steps."""
        z = np.exp(2j * np.pi * np.asarray(frequency_hz) * T_REF)
        dco = self.plant_gain * ((1 - self.early) + self.early / z) / (z - 1)
        return -dco * self.error_transfer(frequency_hz)

    def stable(self):
        """All closed-loop poles inside the unit circle."""
        # (z - 1)^2 z^2 + g ((1 - a) z + a) (kp (z - 1) + ki) = 0
        g, a, kp, ki = self.plant_gain, self.early, self.kp, self.ki
        base = np.polymul([1, -2, 1], [1, 0, 0])
        feedback = g * np.polymul([1 - a, a], [kp, ki - kp])
        poles = np.roots(np.polyadd(base, feedback))
        return bool(np.all(np.abs(poles) < 1))

    def peaking_db(self):
        frequencies = np.geomspace(1e3, F_REF / 2, 4000)
        return float(max(0.0, 20 * np.log10(np.max(np.abs(self.closed_loop(frequencies))))))

    def bandwidth_hz(self):
        """Lowest frequency at which the closed loop falls 3 dB below its low-frequency gain."""
        if not self.stable():
            raise ValueError("the loop is unstable")
        level = 10 ** (-3 / 20)
        frequencies = np.geomspace(1e3, F_REF / 2, 4000)
        magnitude = np.abs(self.closed_loop(frequencies))
        below = np.nonzero(magnitude < level)[0]
        if len(below) == 0:
            return F_REF / 2
        upper = frequencies[below[0]]
        lower = frequencies[below[0] - 1]
        return float(brentq(lambda f: abs(self.closed_loop(f)) - level, lower, upper))


def plant_gain(n, gain_hz_per_lsb, tdc_step_s, frequency_hz=None):
    """fb shift in TDC steps for one LSB held over a reference cycle."""
    frequency = n * F_REF if frequency_hz is None else frequency_hz
    return n * gain_hz_per_lsb / frequency**2 / tdc_step_s


def filter_registers(gain_hz_per_lsb, tdc_step_s, n):
    """GAIN registers scaled to the measured plant gain: kp in 1/256, ki in 1/4096 LSB a step."""
    measured = plant_gain(n, gain_hz_per_lsb, tdc_step_s)
    if not measured > 0:
        raise ValueError(f"plant gain {measured} is not positive")
    return round(256 * ALPHA / measured), round(4096 * BETA / measured)


def local_gain(params, band, ftw, span=16):
    """Slope of the tuning line around a fine word, Hz per LSB."""
    low, high = max(0, ftw - span), min(FTW_MAX, ftw + span)
    return (plant.dco_frequency(params, band, high) - plant.dco_frequency(params, band, low)) / (high - low)


def measured_gain(params, band, count_error=0):
    """Fine-word gain from 64-cycle counts at both band ends, with a count error on the difference."""
    counts = (params.band_high_hz[band] - params.band_low_hz[band]) * COUNT_CYCLES * T_REF
    return (counts + count_error) / (COUNT_CYCLES * T_REF) / FTW_MAX


def launch_early(params, n, frequency_hz, dtc_code=MID_CODE):
    """Share of a divided cycle run before the word of that cycle is written."""
    delay = (params.divider_delay_s[n] + params.dtc_delay_s[dtc_code] + params.setup_s
             + 0.5 / frequency_hz + params.clock_to_fb_s)
    return min(delay / T_REF, 1.0)


def normalised_registers(params, n, band, count_error=0):
    """kp and ki for ALPHA and BETA from the measured gain and the fitted TDC step."""
    step, _ = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    return filter_registers(measured_gain(params, band, count_error), step, n)


def logic_registers(params, n, band, count_error=0):
    """kp and ki as the logic computes them from its band table and TDC scale, with the local
    gain at N times the reference and a count error on the band's high entry."""
    step, _ = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    low = logic.table_entry(params.band_low_hz[band])
    high = logic.table_entry(params.band_high_hz[band]) + count_error
    return logic.engine_gains(logic.RESET["GAIN_P"], logic.RESET["GAIN_I"], logic.local_width(low, high, n),
                              logic.tdc_scale_register(step), n)


def logic_band(params, n):
    """The band the logic picks for N from a table of its own 64-cycle counts."""
    table = [logic.table_entry(hz) for pair in zip(params.band_low_hz, params.band_high_hz) for hz in pair]
    return logic.nearest_band(table, n * COUNT_CYCLES)


def locked_loop(params, n, band, ftw, kp, ki, dtc_code=MID_CODE):
    """The loop held at a code with the filter's kp (1/256) and ki (1/4096), gains taken there."""
    step, _ = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    frequency = plant.dco_frequency(params, band, ftw)
    true_gain = plant_gain(n, local_gain(params, band, ftw), step, frequency)
    return Loop(true_gain, kp / 256, ki / 4096, launch_early(params, n, frequency, dtc_code))


def loop_at(params, n, count_error=0, registers=logic_registers):
    """The loop at N with registers from a rule, a count error in its gain reading."""
    band = logic_band(params, n)
    ftw = plant.fine_word(params, band, n * F_REF)
    kp, ki = registers(params, n, band, count_error)
    return locked_loop(params, n, band, ftw, kp, ki)


def rule_loops(params, count_errors=(-1, 0, 1), registers=logic_registers, n_values=N_RANGE):
    return [loop_at(params, n, error, registers) for n in n_values for error in count_errors]


def normalised_gain(loop):
    """Proportional gain around the loop, kp times the plant gain, which the logic sets to GAIN_P/256."""
    gain = loop.kp * loop.plant_gain
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"loop gain {gain} is not positive")
    return gain


def budget_rows(loops):
    """Least and greatest bandwidth and the greatest peaking of a set of loops."""
    loops = list(loops)
    if not loops:
        raise ValueError("no loops to judge")
    bandwidths = [loop.bandwidth_hz() for loop in loops]
    return {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6,
            "peaking_db": max(loop.peaking_db() for loop in loops)}
