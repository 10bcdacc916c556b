import bisect
import copy
import math

import numpy as np

from model.params import F_REF, FTW_MAX

T_REF = 1 / F_REF
TDC_BITS = 16
COUNTER_BITS = 12

# a slip toggle shortens or lengthens the divided cycle that starts at the second
# divided edge after it, as the synchroniser in the divider does
SLIP_LATENCY_EDGES = 2

# the counter enable passes two flops on falling DCO edges
COUNTER_SYNC_EDGES = 2

IDLE_OUTPUTS = dict(band=0, ftw=0, dtc_code=0, div_n=16, div_rst=0, slip=0, slip_dir=0,
                    helper_en=0, cnt_win=0, cnt_clr=0)


def dco_frequency(params, band, ftw, drift=0.0):
    """Frequency at a code, with the period linear between the fine points of the band and its ends.

    The fine word adds varactor capacitance in equal units, so the ring's period, not its
    frequency, is close to linear in the word (within 0.2% in band 14 at tt).
    """
    if not (0 <= band < len(params.band_low_hz) and 0 <= ftw <= FTW_MAX):
        raise ValueError(f"code band {band}, ftw {ftw} out of range")
    fine = params.fine_points.get(band)
    if fine:
        points = {0: params.band_low_hz[band], FTW_MAX: params.band_high_hz[band]}
        points.update(dict(fine))
        words = sorted(points)
        period = np.interp(ftw, words, [1 / points[word] for word in words])
    else:
        period = interpolate(ftw, 1 / params.band_low_hz[band], 1 / params.band_high_hz[band])
    return float(1 / period) * (1 + drift)


def interpolate(ftw, first, last):
    """Period at ftw between the band ends, with the operations of np.interp.

    The loop model calls this every reference cycle, where np.interp on a scalar costs
    several times more than the arithmetic. The results are the same to the bit.
    """
    if ftw == 0:
        return first
    if ftw == FTW_MAX:
        return last
    return (last - first) / FTW_MAX * ftw + first


def tdc_count(thresholds_s, phase_s):
    """Ones count for a phase fb - ref, 0 and 16 beyond the span."""
    return bisect.bisect_right(thresholds_s, phase_s)


def thermometer(count):
    return (1 << count) - 1


def tdc_step_and_offset(thresholds_s):
    """Least-squares step of the thresholds, and their mean as the zero-error phase."""
    thresholds = np.asarray(thresholds_s, dtype=float)
    index = np.arange(TDC_BITS) - (TDC_BITS - 1) / 2
    step = float(np.dot(index, thresholds - thresholds.mean()) / np.dot(index, index))
    return step, float(thresholds.mean())


class Plant:
    """The analog blocks of metsync, one reference period a call.

    Cycle k spans kT to (k+1)T, with the rising reference edge k at kT. The logic's
    outputs change on that edge and are held over the cycle, so the DCO code, the DTC
    code and the counter window take effect at kT. cycle() returns what the logic
    sees for that period:

    therm  the TDC code read on the falling reference edge kT + T/2. It is taken from
           the last fb edge before then, against the nearest rising reference edge,
           which is what rtl/loop_filter.sv samples on its falling edge.
    din    the level of din just before the next rising edge (k+1)T. The logic's own
           two synchronising flops come after it.
    cnt    the counter output just before (k+1)T.

    Times of DCO edges follow the DCO phase theta in cycles, with rising edges at whole
    theta and falling edges (rising clk_b) at theta + 1/2. The frequency of the code held
    in a reference period applies from its start. dco_en and bias_en are not modelled,
    so the DCO always runs.

    The knobs are drift (relative frequency offset), extra_delay_s (added to the divided
    path, as a temperature or supply change would), count_error (added to a finished
    count), inject_slip() and fb_jitter_s (random fb jitter, seeded). A start phase is
    given at construction, and adding to theta later moves the DCO phase.
    """

    def __init__(self, params, n=16, band=None, ftw=256, dtc_code=0, start_phase_s=0.0,
                 drift=0.0, seed=None, fb_jitter_s=0.0):
        self.params = params.check()
        self.thresholds = np.asarray(params.tdc_thresholds_s, dtype=float)
        if not 8 <= n <= 16:
            raise ValueError(f"N = {n} outside 8 to 16")
        if band is None:
            band = nearest_band(params, n * F_REF)
        if not abs(start_phase_s) < T_REF / 2:
            raise ValueError("start phase must lie within half a reference period")

        # knobs
        self.drift = drift
        self.extra_delay_s = 0.0
        self.count_error = 0
        self.fb_jitter_s = fb_jitter_s
        self.random = np.random.default_rng(seed)

        # divider
        self.next_launch = 0.0
        self.slips = []
        self.slip_level = 0
        self.reset_level = 0

        # retiming and tdc
        self.setup_points = []
        self.samplings = []
        self.din_updates = []
        self.fb_edges = []
        self.din = 0
        self.margin_ui = math.nan
        self.phase_error_s = math.nan

        # counter
        self.count = 0
        self.enable = 0
        self.window_level = 0

        # place launch 0 so that its fb edge lands start_phase_s after reference edge 0,
        # then run the period before it
        period = 1 / dco_frequency(params, band, ftw, drift)
        delay = self.launch_delay(n, dtc_code)
        sampling = math.ceil(delay / period - 0.5) + 0.5
        launch = start_phase_s - params.clock_to_fb_s - sampling * period
        self.time = -T_REF
        self.theta = (-launch - T_REF) / period
        self.cycles = -1
        held = dict(IDLE_OUTPUTS, band=band, ftw=ftw, dtc_code=dtc_code, div_n=n)
        self.cycle(held)

    def launch_delay(self, n, dtc_code):
        """DCO rising edge to the retiming flop's setup point."""
        p = self.params
        return p.divider_delay_s[n] + p.dtc_delay_s[dtc_code] + p.setup_s + self.extra_delay_s

    def inject_slip(self, cycles=1):
        """Lengthen (positive) or shorten the next divided cycle by whole DCO cycles."""
        if self.next_launch is not None:
            self.next_launch += cycles

    def frequency(self, outputs):
        return dco_frequency(self.params, outputs["band"], outputs["ftw"], self.drift)

    def cycle(self, outputs):
        missing = [name for name in IDLE_OUTPUTS if name not in outputs]
        if missing:
            raise KeyError(f"outputs lack {missing}")
        p = self.params
        start, end = self.time, self.time + T_REF
        period = 1 / self.frequency(outputs)
        first = self.theta
        last = first + T_REF / period

        def time_at(theta):
            return start + (theta - first) * period

        # divider reset and slip requests
        n = outputs["div_n"]
        if n not in p.divider_delay_s:
            raise ValueError(f"no divider delay for N = {n}")
        if outputs["div_rst"]:
            self.next_launch = None
        elif self.reset_level:
            self.next_launch = math.ceil(first) + n - 1
        self.reset_level = outputs["div_rst"]
        if outputs["slip"] != self.slip_level:
            self.slips.append([SLIP_LATENCY_EDGES, 1 if outputs["slip_dir"] else -1])
        self.slip_level = outputs["slip"]

        # divided edges launched in this period
        while self.next_launch is not None and self.next_launch < last:
            launch = time_at(self.next_launch)
            self.setup_points.append(launch + self.launch_delay(n, outputs["dtc_code"]))
            modulus = n
            for slip in self.slips:
                slip[0] -= 1
                if slip[0] == 0:
                    modulus += slip[1]
            self.slips = [slip for slip in self.slips if slip[0] > 0]
            self.next_launch += modulus

        # the retiming flop takes the first falling edge at or after each setup point
        for point in [point for point in self.setup_points if point < end]:
            theta = first + (point - start) / period
            sampling = math.ceil(theta - 0.5) + 0.5
            self.margin_ui = min(sampling - theta, theta - sampling + 1)
            self.samplings.append(sampling)

            # h1 samples at its own setup point, h1_offset_s from the retiming flop's
            helper = theta + p.h1_offset_s / period
            self.din_updates.append((point + p.h1_offset_s + p.window_s, math.ceil(helper - 0.5) + 0.5))
        self.setup_points = [point for point in self.setup_points if point >= end]

        for sampling in [sampling for sampling in self.samplings if sampling < last]:
            jitter = self.fb_jitter_s * self.random.standard_normal() if self.fb_jitter_s else 0.0
            self.fb_edges.append(time_at(sampling) + p.clock_to_fb_s + jitter)
        self.samplings = [sampling for sampling in self.samplings if sampling >= last]

        # helpers: din reads 1 when a falling edge lies within the window after the setup point
        for update, sampling in [item for item in self.din_updates if item[0] < end]:
            self.din = 1 if time_at(sampling) < update else 0
        self.din_updates = [item for item in self.din_updates if item[0] >= end]

        # tdc, read on the falling reference edge
        read = start + T_REF / 2
        earlier = [edge for edge in self.fb_edges if edge < read]
        if earlier:
            fb = earlier[-1]
            self.phase_error_s = fb - round(fb / T_REF) * T_REF
            count = tdc_count(self.thresholds, self.phase_error_s)
        else:
            count = 0
        self.fb_edges = earlier[-1:] + [edge for edge in self.fb_edges if edge >= read]

        # counter, rising edges while the synchronised window is high
        window = outputs["cnt_win"]
        if window != self.window_level:
            switch = math.floor(first - 0.5) + 0.5 + COUNTER_SYNC_EDGES
        else:
            switch = last
        counted = 0
        if self.enable:
            counted += rising_edges_between(first, min(switch, last))
        if window and switch < last:
            counted += rising_edges_between(switch, last)
        self.enable = window if switch < last else self.enable
        self.window_level = window
        self.count = 0 if outputs["cnt_clr"] else (self.count + counted) % (1 << COUNTER_BITS)
        reading = self.count + self.count_error if window == 0 and self.count else self.count

        self.theta = last
        self.time = end
        self.cycles += 1
        din = self.din if outputs["helper_en"] else 0
        return dict(therm=thermometer(count), din=din, cnt=reading % (1 << COUNTER_BITS))


def rising_edges_between(low, high):
    """Whole theta values in [low, high)."""
    return max(0, math.ceil(high) - math.ceil(low))


def nearest_band(params, frequency):
    """The band whose fine range holds the frequency nearest its middle."""
    best = None
    for band, (low, high) in enumerate(zip(params.band_low_hz, params.band_high_hz)):
        if low <= frequency <= high:
            distance = abs((frequency - low) / (high - low) - 0.5)
            if best is None or distance < best[1]:
                best = (band, distance)
    if best is None:
        raise ValueError(f"no band reaches {frequency / 1e6:.1f} MHz")
    return best[0]


def fine_word(params, band, frequency, drift=0.0):
    """Nearest fine word to a frequency in a band."""
    words = np.arange(FTW_MAX + 1)
    frequencies = np.array([dco_frequency(params, band, int(word), drift) for word in words])
    return int(words[np.argmin(np.abs(frequencies - frequency))])


def moved_bands(params, shift):
    """A copy of the block parameters with every DCO frequency moved by the share shift."""
    if not abs(shift) < 0.5:
        raise ValueError(f"band shift {shift} is not a small share")
    moved = copy.deepcopy(params)
    factor = 1 + shift
    moved.band_low_hz = [hz * factor for hz in params.band_low_hz]
    moved.band_high_hz = [hz * factor for hz in params.band_high_hz]
    moved.fine_points = {band: [(ftw, hz * factor) for ftw, hz in points]
                         for band, points in params.fine_points.items()}
    return moved.check()
