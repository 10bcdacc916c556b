import logging
import random
from dataclasses import replace
from pathlib import Path

from logic_pair import ModelPair
from model import plant
from model.logic import (ACQUIRE, ADDRESS, CAL, MANUAL, RELOCK_TIMEOUT, RESET, SAT_VALUE, STATE_NAMES, TRACK,
                         WALK, acquisition_gains, field, table_writes, tdc_scale_register, tracking_gains)
from model.loop_filter import LoopFilter
from model.params import F_REF, BlockParams

CASE = Path(__file__).resolve().parents[1] / "cases" / "logic_block_params.json"
TDC_STEP_S = plant.tdc_step_and_offset(BlockParams.load(CASE).tdc_thresholds_s)[0]
MARGIN_MIN_UI = 0.3
COLD_START_LIMIT = 4000


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def load_params():
    return BlockParams.load(CASE)


class Loop:
    """The logic pair closed around the plant model, one reference cycle a step."""

    def __init__(self, pair, params, n=16, **plant_options):
        self.pair = pair
        self.params = params
        self.step_s = plant.tdc_step_and_offset(params.tdc_thresholds_s)[0]
        self.plant = plant.Plant(params, n=n, **plant_options)
        self.reading = dict(therm=0x00FF, din=0, cnt=0)
        self.din_override = None
        self.wobble = None
        self.outputs = dict(pair.outputs)

    @property
    def model(self):
        return self.pair.model

    async def cycle(self, write=None):
        din = self.reading["din"] if self.din_override is None else self.din_override
        self.outputs = await self.pair.cycle(self.reading["therm"], din, self.reading["cnt"], write)
        if self.wobble is not None:
            base, spread, rng = self.wobble
            self.plant.extra_delay_s = base + rng.uniform(-spread, spread)
        self.reading = self.plant.cycle(self.outputs)
        return self.outputs

    async def write(self, name, value):
        await self.cycle((ADDRESS[name], value))

    async def writes(self, pairs):
        for address, value in pairs:
            await self.cycle((address, value))

    async def read(self, name):
        self.pair.read_address = ADDRESS[name]
        await self.cycle()
        return self.outputs["reg_rdata"]

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def until(self, predicate, limit):
        """Cycles until predicate(outputs) holds, or None."""
        for count in range(1, limit + 1):
            await self.cycle()
            if predicate(self.outputs):
                return count
        return None

    def tracking(self, outputs):
        return outputs["locked"] and self.model.seq.state == TRACK

    async def lock(self, limit):
        return await self.until(self.tracking, limit)

    async def start(self, n, use_table=False, table_drift=0.0):
        """Register writes and a cold start; cycles to lock, or None."""
        if use_table:
            low = [f * (1 + table_drift) for f in self.params.band_low_hz]
            high = [f * (1 + table_drift) for f in self.params.band_high_hz]
            await self.writes(table_writes(low, high))
            await self.write("TDC_SCALE", tdc_scale_register(self.step_s))
        await self.write("DIVIDE", n)
        await self.write("CONTROL", 3 if use_table else 1)
        return await self.lock(COLD_START_LIMIT)

    async def relock(self, n, limit=2 * RELOCK_TIMEOUT):
        """Write N and count cycles from the write to lock."""
        await self.write("DIVIDE", n)
        await self.until(lambda outputs: self.model.seq.state != TRACK, 4)
        count = await self.lock(limit)
        return None if count is None else count + 1

    async def hold(self, cycles):
        """Cycles run with lock held throughout, and the recount count unchanged."""
        recounts = self.model.seq.recounts
        for count in range(cycles):
            await self.cycle()
            if not self.outputs["locked"] or self.model.seq.recounts != recounts:
                return count
        return cycles

    def margin(self):
        return self.plant.margin_ui

    def phase_steps(self):
        return self.plant.phase_error_s / self.step_s


def target_word(params, n):
    band = plant.nearest_band(params, n * F_REF)
    return band, plant.fine_word(params, band, n * F_REF)


def centred_code(params, n, band, ftw):
    """DTC code whose setup point lies nearest half a DCO period from the sampling edges."""
    period = 1 / plant.dco_frequency(params, band, ftw)
    best, best_distance = 0, None
    for code, delay in enumerate(params.dtc_delay_s):
        phase = ((params.divider_delay_s[n] + delay + params.setup_s) / period) % 1
        distance = min(phase, 1 - phase)
        if best_distance is None or distance < best_distance:
            best, best_distance = code, distance
    return best


def ideal_gains(params, n, band, ftw, span=16, gain_p=RESET["GAIN_P"], gain_i=RESET["GAIN_I"]):
    """kp and ki that give loop gains of gain_p / 256 and gain_i / 4096 with the local fine-word
    gain and TDC step."""
    low, high = max(0, ftw - span), min(511, ftw + span)
    gain_hz = (plant.dco_frequency(params, band, high) - plant.dco_frequency(params, band, low)) / (high - low)
    step = plant.tdc_step_and_offset(params.tdc_thresholds_s)[0]
    steps_per_lsb = n * gain_hz / (n * F_REF) ** 2 / step
    return round(gain_p / steps_per_lsb), round(gain_i / steps_per_lsb)


def start_ok(loop, count, n):
    check(count is not None, f"no lock at N = {n} within {COLD_START_LIMIT} cycles")
    check(loop.margin() >= MARGIN_MIN_UI, f"retime margin {loop.margin():.2f} UI at N = {n}")


async def cold_start(loop, n):
    """Band search, calibration, TDC step measurement and lock from power-up."""
    count = await loop.start(n)
    start_ok(loop, count, n)

    # gains as lock is declared
    model = loop.model
    scale = model.regs.tdc_scale
    truth = tdc_scale_register(loop.step_s)
    check(abs(scale / truth - 1) <= 0.12, f"TDC_SCALE {scale} against {truth}")
    kp_ideal, ki_ideal = ideal_gains(loop.params, n, loop.outputs["band"], loop.outputs["ftw"])
    check(abs(model.regs.kp / kp_ideal - 1) <= 0.2, f"kp {model.regs.kp} against {kp_ideal} at lock")
    check(abs(model.regs.ki / ki_ideal - 1) <= 0.2, f"ki {model.regs.ki} against {ki_ideal} at lock")

    held = await loop.hold(500)
    check(held == 500, f"lock lost {held} cycles after cold start")
    check(abs(loop.phase_steps()) <= 2, f"phase {loop.phase_steps():.1f} steps after cold start")
    check(abs(model.regs.kp / kp_ideal - 1) <= 0.2, f"kp {model.regs.kp} against {kp_ideal}")
    check(abs(model.regs.ki / ki_ideal - 1) <= 0.2, f"ki {model.regs.ki} against {ki_ideal}")
    check((model.filter.kp, model.filter.ki) == (model.regs.kp, model.regs.ki),
          f"tracking with kp {model.filter.kp}, ki {model.filter.ki} against KP {model.regs.kp}, KI {model.regs.ki}")
    return count


async def case_cold_start_16(pair):
    loop = Loop(pair, load_params())
    await cold_start(loop, 16)


async def case_cold_start_8(pair):
    loop = Loop(pair, load_params())
    await cold_start(loop, 8)


async def case_cold_start_15(pair):
    """The fine curve bends the other way at 750 MHz, where the f**2/(f_low*f_high) rule reads the
    local gain 16% high; TDC_SCALE still comes out right."""
    loop = Loop(pair, load_params())
    await cold_start(loop, 15)


def every_step(values=range(8, 17), first=16):
    """N values from first that step once between every ordered pair (an Euler circuit)."""
    remaining = {n: [m for m in values if m != n] for n in values}
    stack, circuit = [first], []
    while stack:
        if remaining[stack[-1]]:
            stack.append(remaining[stack[-1]].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1][1:]


async def case_n_steps(pair):
    """All 72 steps of N relock within the 5 us timeout, with no recount."""
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    worst = 0
    for n in every_step():
        count = await loop.relock(n)
        check(count is not None, f"no relock to N = {n}")
        worst = max(worst, count)
        check(count < RELOCK_TIMEOUT, f"relock to N = {n} took {count} cycles")
        check(loop.model.seq.recounts == 0, f"recount during the step to N = {n}")
        check(loop.margin() >= MARGIN_MIN_UI, f"retime margin {loop.margin():.2f} UI at N = {n}")
        await loop.run(20)
    logging.getLogger("cocotb.logic").info(f"longest relock over the N steps: {worst} cycles")
    return worst


async def case_no_crossing(pair):
    """din never falls: one sweep, the code parks at 16 with the status bit set, and the walk follows at once."""
    loop = Loop(pair, load_params())
    loop.din_override = 0
    params = loop.params
    await loop.writes(table_writes(params.band_low_hz, params.band_high_hz))
    await loop.write("CONTROL", 3)
    started = await loop.until(lambda outputs: loop.model.seq.state == CAL, 200)
    check(started is not None, "calibration never started")
    sweep = await loop.until(lambda outputs: loop.model.seq.state != CAL, 400)
    check(sweep is not None, "calibration never ended")
    check(64 <= sweep <= 70, f"calibration took {sweep} cycles, not one sweep")
    check(loop.model.seq.state == WALK, f"{STATE_NAMES[loop.model.seq.state]} after the failed sweep")
    check(loop.outputs["dtc_code"] == 16, f"code {loop.outputs['dtc_code']} instead of 16")
    check(loop.outputs["helper_en"] == 0, "helpers left on")
    status = await loop.read("STATUS")
    check(field("STATUS", status, "cal_failed") == 1, f"status {status:#06x} lacks cal_failed")
    count = await loop.lock(RELOCK_TIMEOUT)
    check(count is not None, "no lock after the failed sweep")
    check(loop.model.seq.recounts == 0, "recount after the failed sweep")


async def stuck_helpers(pair, level):
    """Relocks over N steps with din held at a level, each on the last good code for its N.

    The codes are first found with working helpers at 16, 12 and 9, so the stuck relocks
    meet N values with a code and without one.
    """
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    good = {16: loop.outputs["dtc_code"]}
    for n in (12, 9):
        count = await loop.relock(n)
        check(count is not None and count < RELOCK_TIMEOUT, f"relock to N = {n} took {count} cycles")
        good[n] = loop.outputs["dtc_code"]
        await loop.run(20)

    loop.din_override = level
    times = []
    for n in (12, 14, 9, 16, 10, 8, 12):
        count = await loop.relock(n)
        check(count is not None, f"no relock to N = {n} with din stuck at {level}")
        times.append((n, count))
        check(count < RELOCK_TIMEOUT, f"relock to N = {n} took {count} cycles with din stuck at {level}")
        status = await loop.read("STATUS")
        check(field("STATUS", status, "cal_failed") == 1, f"status {status:#06x} lacks cal_failed at N = {n}")
        expected = good.get(n, 16)
        check(loop.outputs["dtc_code"] == expected,
              f"code {loop.outputs['dtc_code']} at N = {n}, last good code {expected}")
        check(loop.model.seq.recounts == 0, f"recount during the stuck relock to N = {n}")
        await loop.run(20)
    logging.getLogger("cocotb.logic").info(f"relock cycles with din stuck at {level}: {times}")


async def case_stuck_helpers_low(pair):
    await stuck_helpers(pair, 0)


async def case_stuck_helpers_high(pair):
    await stuck_helpers(pair, 1)


async def case_single_crossing(pair):
    """A sweep shorter than one period gives one crossing, and the code moves 10 away."""
    params = load_params()
    params = replace(params, dtc_delay_s=[0.3e-9 + 90e-12 * code for code in range(32)])
    loop = Loop(pair, params, n=8)
    count = await loop.start(8, use_table=True)
    check(count is not None, "no lock with one crossing")
    cal = loop.model.cal
    check(cal.crossings == 1, f"{cal.crossings} crossings recorded, case expects one")
    expected = cal.first - 10 if cal.first >= 16 else cal.first + 10
    check(loop.outputs["dtc_code"] == expected, f"code {loop.outputs['dtc_code']} after a crossing at {cal.first}")
    check(loop.margin() >= MARGIN_MIN_UI, f"retime margin {loop.margin():.2f} UI")


async def case_late_divided_edge(pair):
    """Slow DTC steps and a divided edge that lands in the next reference cycle (R4).

    din then changes only in the second cycle of each code, so every relock must still place
    the edge inside the margin budget, 341 of 1250 ps at 800 MHz.
    """
    params = load_params()
    params = replace(params, dtc_delay_s=[0.5e-9 + 240e-12 * code for code in range(32)],
                     divider_delay_s={n: delay + 2e-9 for n, delay in params.divider_delay_s.items()})
    loop = Loop(pair, params)
    start_ok(loop, await loop.start(16, use_table=True), 16)
    worst = loop.margin()
    for n in [15, 14, 13, 12, 11, 10, 9, 16]:
        count = await loop.relock(n)
        check(count is not None, f"no relock to N = {n}")
        worst = min(worst, loop.margin())
    check(worst >= 0.27, f"retime margin {worst:.2f} UI with 240 ps steps")


async def case_band_boundary(pair):
    """800 MHz 0.1% inside one band's end and 0.1% outside its neighbour's: that band is taken."""
    target = 16 * F_REF
    for inside, edge_ratio in ((11, 1.001), (12, 0.999)):
        params = load_params()
        low, high = list(params.band_low_hz), list(params.band_high_hz)
        high[11] = low[12] = target * edge_ratio
        fine_points = {band: points for band, points in params.fine_points.items() if band not in (11, 12)}
        params = replace(params, band_low_hz=low, band_high_hz=high, fine_points=fine_points)
        loop = Loop(pair, params, n=12)
        count = await loop.start(16)
        check(count is not None, f"no lock with the target at the edge of band {inside}")
        check(loop.outputs["band"] == inside, f"band {loop.outputs['band']} instead of {inside}")
        check(loop.margin() >= MARGIN_MIN_UI, f"retime margin {loop.margin():.2f} UI")
        held = await loop.hold(300)
        check(held == 300, f"lock lost at the edge of band {inside}")
        await pair.reset_again()


async def case_slips(pair):
    """One slip keeps lock, two within 64 cycles recalibrate and relock."""
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    await loop.run(50)
    loop.plant.inject_slip(1)
    await loop.cycle()
    loop.plant.inject_slip(-1)
    held = await loop.hold(200)
    check(held == 200, f"one single-cycle slip lost lock after {held} cycles")

    for _ in range(2):
        loop.plant.inject_slip(1)
        await loop.cycle()
        loop.plant.inject_slip(-1)
        await loop.run(30)
    check(loop.model.seq.recounts == 1, "two slips within 64 cycles did not restart the relock")
    count = await loop.lock(2 * RELOCK_TIMEOUT)
    check(count is not None, "no relock after two slips")
    check(loop.margin() >= MARGIN_MIN_UI, f"retime margin {loop.margin():.2f} UI after the slips")

    loop.plant.inject_slip(1)
    count = await loop.until(lambda outputs: not outputs["locked"], 80)
    check(count is not None, "a whole-period slip kept lock")
    count = await loop.lock(2 * RELOCK_TIMEOUT)
    check(count is not None, "no relock after a whole-period slip")


async def case_drift_timeout(pair):
    """Drift out of the band: loss of lock, then a relock timeout, each recount and relock."""
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    band = loop.outputs["band"]
    loop.plant.drift = 0.12
    count = await loop.until(lambda outputs: not outputs["locked"], 400)
    check(count is not None, "12% drift kept lock")
    count = await loop.lock(3 * RELOCK_TIMEOUT)
    check(count is not None, "no relock after drift out of the band")
    check(loop.outputs["band"] != band, "relocked in the band it drifted out of")
    recounts = loop.model.seq.recounts
    check(recounts == 1, f"{recounts} recounts after loss of lock")

    await loop.write("DIVIDE", 12)
    count = await loop.until(lambda outputs: loop.model.seq.state == CAL, 100)
    check(count is not None, "relock to N = 12 never reached calibration")
    loop.plant.drift = 0.0
    count = await loop.until(lambda outputs: loop.model.seq.recounts > recounts, RELOCK_TIMEOUT + 20)
    check(count is not None, "no timeout after drift during the relock")
    count = await loop.lock(3 * RELOCK_TIMEOUT)
    check(count is not None, "no relock after the timeout")
    check(loop.margin() >= MARGIN_MIN_UI, f"retime margin {loop.margin():.2f} UI after the timeout")


async def case_stale_table(pair):
    """A table made at another temperature and supply: rescale and count keep the relock short."""
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    for step in range(60):
        loop.plant.drift = -0.0005 * (step + 1)
        await loop.run(10)
        check(loop.outputs["locked"], f"lock lost at {loop.plant.drift:.2%} drift")
    count = await loop.relock(12)
    check(count is not None and count < RELOCK_TIMEOUT, f"relock after 3% drift took {count}")
    check(loop.model.seq.recounts == 0, "recount after 3% drift")
    check(loop.margin() >= MARGIN_MIN_UI, f"retime margin {loop.margin():.2f} UI after 3% drift")

    fresh = Loop(pair, load_params())
    await pair.reset_again()
    count = await fresh.start(12, use_table=True, table_drift=0.04)
    check(count is not None and count < RELOCK_TIMEOUT, f"start from a table 4% off took {count}")
    check(fresh.margin() >= MARGIN_MIN_UI, f"retime margin {fresh.margin():.2f} UI with a table 4% off")


async def case_reset_code_on_edge(pair):
    """The reset DTC code sits on the sampling edge: the TDC step is still measured right."""
    params = load_params()
    n = 16
    band, ftw = target_word(params, n)
    period = 1 / plant.dco_frequency(params, band, ftw)
    delay = params.divider_delay_s[n] + params.dtc_delay_s[16] + params.setup_s
    extra = ((0.5 - delay / period) % 1) * period
    loop = Loop(pair, params)
    loop.wobble = (extra, 3e-12, random.Random(4))
    count = await loop.start(n)
    start_ok(loop, count, n)
    scale = loop.model.regs.tdc_scale
    truth = tdc_scale_register(loop.step_s)
    check(abs(scale / truth - 1) <= 0.12, f"TDC_SCALE {scale} against {truth}")


async def case_refused_writes(pair):
    """Out-of-range writes are flagged and change nothing, and the loop stays locked."""
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    locks = loop.model.seq.locks
    before = {name: await loop.read(name) for name in
              ("CONTROL", "DIVIDE", "GAIN_P", "GAIN_I", "TDC_SCALE", "KP", "KI", "TABLE_INDEX")}
    for name, value in [("DIVIDE", 7), ("DIVIDE", 17), ("DIVIDE", 0), ("DIVIDE", 0x8010),
                        ("GAIN_P", 0), ("GAIN_P", 256), ("GAIN_I", 0), ("TDC_SCALE", 0),
                        ("KP", 0), ("KI", 5000), ("TABLE_INDEX", 40), ("CONTROL", 8),
                        ("STATUS", 1), ("FTW", 3)]:
        await loop.write(name, value)
        status = await loop.read("STATUS")
        check(field("STATUS", status, "refused") == 1, f"{name} = {value} not flagged")
        held = await loop.hold(20)
        check(held == 20, f"lock lost after refused {name} = {value}")
        check(loop.model.seq.state == TRACK, f"state left tracking after {name} = {value}")
    after = {name: await loop.read(name) for name in before}
    check(after == before, f"registers changed: {before} to {after}")
    check(loop.model.seq.locks == locks, "a refused write caused a relock")
    await loop.write("GAIN_P", before["GAIN_P"])
    status = await loop.read("STATUS")
    check(field("STATUS", status, "refused") == 0, "refused flag kept after a valid write")


async def case_manual(pair):
    """Manual mode closes the loop at once from preset codes, four TDC steps late."""
    params = load_params()
    n = 16
    band, ftw = target_word(params, n)
    code = centred_code(params, n, band, ftw)
    kp, ki = ideal_gains(params, n, band, ftw)
    writes = [(ADDRESS["MANUAL"], band | code << 4), (ADDRESS["MANUAL_FTW"], ftw),
              (ADDRESS["KP"], kp), (ADDRESS["KI"], ki), (ADDRESS["DIVIDE"], n)]
    for address, value in writes:
        await pair.cycle(0x00FF, 0, 0, (address, value))
    loop = Loop(pair, params, n=n, band=band, ftw=ftw, dtc_code=code, start_phase_s=4 * TDC_STEP_S)
    await loop.write("CONTROL", 4)
    check(loop.model.seq.state != TRACK, "manual mode entered tracking")
    words = []
    for _ in range(3):
        words.append((await loop.cycle())["ftw"])
    check(words[-1] > ftw, f"words {words} do not rise from {ftw} with fb late")
    count = await loop.until(lambda outputs: outputs["locked"], 60)
    check(count is not None, "no lock in manual mode")
    check(abs(loop.phase_steps()) <= 2, f"phase {loop.phase_steps():.1f} steps in manual mode")


def thermometer(count):
    return (1 << count) - 1


async def manual_start(pair, band, code, ftw, kp, ki, n):
    """Manual registers with CONTROL last, then a manual start for each of +4 and -4 steps held
    on the TDC; the fine words from the start word on."""
    writes = [(ADDRESS["MANUAL"], band | code << 4), (ADDRESS["MANUAL_FTW"], ftw), (ADDRESS["KP"], kp),
              (ADDRESS["KI"], ki), (ADDRESS["DIVIDE"], n)]
    for address, value in writes:
        await pair.cycle(0x00FF, 0, 0, (address, value))
    words = {}
    for steps in (4, -4):
        await pair.cycle(0x00FF, 0, 0, (ADDRESS["CONTROL"], 4))
        trace = [(await pair.cycle(0x00FF, 0, 0))["ftw"]]
        reading = thermometer(8 + steps)
        trace += [(await pair.cycle(reading, 0, 0))["ftw"] for _ in range(8)]
        check(ftw in trace, f"words {trace} never start from {ftw}")
        words[steps] = trace[len(trace) - trace[::-1].index(ftw) - 1:]
        outputs = pair.outputs
        check((outputs["band"], outputs["dtc_code"], outputs["div_n"], outputs["div_rst"]) == (band, code, n, 0),
              f"manual outputs {outputs}")
        check(outputs["dco_en"] and outputs["bias_en"], "manual mode left the DCO or bias off")
    return words


async def case_manual_first_step(pair):
    """A manual start runs the written KP and KI from its first cycle, with no doubling of kp.

    KP of 128 is half an LSB a step, so a reading of +4 steps moves the word by 2 and the
    doubled gain would move it by 4. A CONTROL write in manual mode restarts the filter from
    MANUAL_FTW, and so does one from tracking.
    """
    band, code, ftw, kp, ki, n = 9, 21, 300, 128, 200, 12
    words = await manual_start(pair, band, code, ftw, kp, ki, n)
    for steps, expected in ((4, 2), (-4, -2)):
        check(len(words[steps]) >= 4 and words[steps][1] - ftw == expected,
              f"words {words[steps]} for {steps:+d} steps, a first change of {expected:+d} expected")
        model = LoopFilter(kp, ki, SAT_VALUE, ftw, boost=False)
        predicted = [model.update(thermometer(8 + steps)) for _ in range(len(words[steps]) - 1)]
        check(words[steps][1:] == predicted, f"words {words[steps]} against the filter model's {predicted}")

    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    words = await manual_start(pair, band, code, ftw, kp, ki, n)
    check(len(words[4]) >= 4 and words[4][1] - ftw == 2, f"words {words[4]} after tracking")


def status_trace(loop, previous):
    """Checks of one cycle's STATUS snapshot, which holds the state and locked of the cycle before."""
    status = loop.outputs["reg_rdata"]
    state = field("STATUS", status, "state")
    locked = field("STATUS", status, "locked")
    check(not locked or state in (TRACK, MANUAL), f"locked in {STATE_NAMES[state]}")
    check(previous is None or locked == previous, f"locked pin {previous} against STATUS.locked {locked}")
    return loop.outputs["locked"]


async def case_lock_trace(pair):
    """From reset through a cold start, N steps, stuck helpers and drift, locked is 1 only in tracking."""
    loop = Loop(pair, load_params())
    pair.read_address = ADDRESS["STATUS"]
    previous = None

    async def run(cycles, until=None):
        nonlocal previous
        for _ in range(cycles):
            await loop.cycle()
            previous = status_trace(loop, previous)
            if until is not None and until():
                return True
        return False

    await loop.write("DIVIDE", 16)
    await loop.cycle((ADDRESS["CONTROL"], 1))
    previous = None
    check(await run(COLD_START_LIMIT, lambda: loop.tracking(loop.outputs)), "no lock from reset")
    for n, din, drift in ((12, None, 0.0), (9, 0, 0.0), (14, 1, 0.0), (16, None, 0.12)):
        loop.din_override = din
        loop.plant.drift = drift
        await loop.cycle((ADDRESS["DIVIDE"], n))
        previous = None
        await run(3 * RELOCK_TIMEOUT if drift else RELOCK_TIMEOUT)
    check(loop.model.seq.recounts >= 1, "the trace never reached a recount")


async def case_gains_across_start_n(pair):
    """On a DCO whose period is linear in the fine word, TDC_SCALE and KP at N = 16 do not
    depend on the N of the cold start.

    The fine points are dropped, so the plant's period runs straight between the band ends,
    as the transistor DCO's does to within 0.2%. A gain taken from the band's average moves
    TDC_SCALE by 12% at N = 15 and KP at N = 16 by 6% after a cold start at N = 8.
    """
    params = replace(load_params(), fine_points={})
    for start in (8, 15):
        loop = Loop(pair, params, n=start)
        start_ok(loop, await loop.start(start), start)
        scale, truth = loop.model.regs.tdc_scale, tdc_scale_register(loop.step_s)
        check(abs(scale / truth - 1) <= 0.05, f"TDC_SCALE {scale} against {truth} after a cold start at N = {start}")
        count = await loop.relock(16)
        check(count is not None and count < RELOCK_TIMEOUT, f"relock to N = 16 took {count} cycles")
        await loop.run(5)
        kp, _ = ideal_gains(params, 16, loop.outputs["band"], loop.outputs["ftw"])
        check(abs(loop.model.regs.kp / kp - 1) <= 0.05,
              f"KP {loop.model.regs.kp} against {kp} at N = 16 after a cold start at N = {start}")
        await pair.reset_again()


async def case_cold_start_fine_tdc(pair):
    """A TDC step of 24 ps, far from the reset TDC_SCALE: the lock after the ramp uses the measured scale."""
    params = load_params()
    params = replace(params, tdc_thresholds_s=[0.75 * threshold for threshold in params.tdc_thresholds_s])
    loop = Loop(pair, params)
    await cold_start(loop, 16)


async def case_gear_shift(pair):
    """Acquisition at 3/2 kp and twice ki, tracking at KP and KI from GAIN_P and GAIN_I, held in lock."""
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    model = loop.model
    await loop.write("DIVIDE", 12)
    acquiring = await loop.until(lambda outputs: model.seq.state == ACQUIRE and not model.seq.gains_busy(),
                                 RELOCK_TIMEOUT)
    check(acquiring is not None, "relock to N = 12 never reached acquisition with its gains")
    await loop.cycle()
    check(model.seq.state == ACQUIRE, "acquisition ended before its gains were in use")
    expected = acquisition_gains(model.regs.kp, model.regs.ki)
    check((model.filter.kp, model.filter.ki) == expected,
          f"acquiring with {model.filter.kp}, {model.filter.ki} instead of {expected}")
    count = await loop.lock(RELOCK_TIMEOUT)
    check(count is not None, "no lock at N = 12")
    await loop.run(2)
    band = loop.outputs["band"]
    params = loop.params
    gains = tracking_gains(params.band_low_hz, params.band_high_hz, model.regs.tdc_scale, 12, band)
    check((model.regs.kp, model.regs.ki) == gains, f"KP, KI {model.regs.kp}, {model.regs.ki} instead of {gains}")
    check((model.filter.kp, model.filter.ki) == gains,
          f"tracking with {model.filter.kp}, {model.filter.ki} instead of {gains}")
    held = await loop.hold(300)
    check(held == 300, f"lock lost {held} cycles after the gear shift")
    check(abs(loop.phase_steps()) <= 2, f"phase {loop.phase_steps():.1f} steps in tracking")

    await loop.write("GAIN_P", 30)
    await loop.run(80)
    gains = tracking_gains(params.band_low_hz, params.band_high_hz, model.regs.tdc_scale, 12, band, gain_p=30)
    check((model.regs.kp, model.filter.kp) == (gains[0], gains[0]),
          f"KP {model.regs.kp} and filter kp {model.filter.kp} after GAIN_P = 30, {gains[0]} expected")
    check(loop.outputs["locked"] and model.seq.state == TRACK, "a GAIN_P write in tracking dropped lock")


def wrap_flip(model):
    """The walk reads a saturated flip before any of its toggles has arrived."""
    seq = model.seq
    ones = model.reading
    return (seq.state == WALK and seq.walk_step == 5 and ones in (0, 16) and int(ones > 8) != seq.walk_late
            and seq.walk_toggles == bin(seq.walk_recent).count("1"))


async def walk_across_half_period(pair, shift, drift):
    """(flip seen, cycles to lock, phase in steps six cycles into acquisition) for a relock to
    N = 12 with the DCO phase moved at the write and a drift from the start of calibration."""
    loop = Loop(pair, load_params())
    start_ok(loop, await loop.start(16, use_table=True), 16)
    await loop.run(50)
    loop.plant.theta += shift
    await loop.write("DIVIDE", 12)
    seen, acquired, phase = False, None, None
    for count in range(1, 2 * RELOCK_TIMEOUT):
        if loop.model.seq.state == CAL:
            loop.plant.drift = drift
        seen = seen or wrap_flip(loop.model)
        await loop.cycle()
        if acquired is None and loop.model.seq.state == ACQUIRE:
            acquired = count
        if acquired is not None and count == acquired + 6:
            phase = loop.phase_steps()
        if loop.tracking(loop.outputs):
            return seen, count, phase, loop
    return seen, None, phase, loop


async def case_walk_half_period(pair):
    """fb drifts across half a reference period as the walk starts: the flip is not taken as zero.

    The start is found on the Python copy alone, then run on the pair.
    """
    choice = None
    for drift in (-0.008, 0.008, -0.004, 0.004):
        for step in range(16):
            seen, *_ = await walk_across_half_period(ModelPair(), step / 16, drift)
            if seen:
                choice = step / 16, drift
                break
        if choice:
            break
    check(choice is not None, "no start found with fb drifting across half a period in the walk")
    seen, count, phase, loop = await walk_across_half_period(pair, *choice)
    check(seen, "the flip did not recur on the pair")
    period_steps = 1 / (12 * F_REF) / loop.step_s
    check(phase is not None and abs(phase) <= period_steps + 8,
          f"walk left fb {phase} steps off, a DCO period is {period_steps:.0f}")
    check(count is not None and count < RELOCK_TIMEOUT, f"relock took {count} cycles")
    check(loop.model.seq.recounts == 0, "recount after the walk")


async def case_band_share(pair):
    """800 MHz at 0.33 of a narrow band and 0.59 of a wide one: the wide band is taken, by share.

    The target is 10 MHz from the narrow band's middle and 13 MHz from the wide band's.
    """
    params = load_params()
    low, high = list(params.band_low_hz), list(params.band_high_hz)
    low[12], high[12] = 780e6, 840e6
    fine_points = {band: points for band, points in params.fine_points.items() if band != 12}
    params = replace(params, band_low_hz=low, band_high_hz=high, fine_points=fine_points)
    loop = Loop(pair, params)
    start_ok(loop, await loop.start(16, use_table=True), 16)
    check(loop.outputs["band"] == 11, f"band {loop.outputs['band']} instead of 11")
    held = await loop.hold(200)
    check(held == 200, f"lock lost {held} cycles after the start")


CASES = {
    "cold_start_16": case_cold_start_16,
    "cold_start_8": case_cold_start_8,
    "cold_start_15": case_cold_start_15,
    "n_steps": case_n_steps,
    "no_crossing": case_no_crossing,
    "single_crossing": case_single_crossing,
    "late_divided_edge": case_late_divided_edge,
    "band_boundary": case_band_boundary,
    "slips": case_slips,
    "drift_timeout": case_drift_timeout,
    "stale_table": case_stale_table,
    "reset_code_on_edge": case_reset_code_on_edge,
    "refused_writes": case_refused_writes,
    "manual": case_manual,
    "manual_first_step": case_manual_first_step,
    "stuck_helpers_low": case_stuck_helpers_low,
    "stuck_helpers_high": case_stuck_helpers_high,
    "lock_trace": case_lock_trace,
    "cold_start_fine_tdc": case_cold_start_fine_tdc,
    "gains_across_start_n": case_gains_across_start_n,
    "gear_shift": case_gear_shift,
    "walk_half_period": case_walk_half_period,
    "band_share": case_band_share,
}
