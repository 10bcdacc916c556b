import copy

import numpy as np

from model import linear, plant
from model.logic import ADDRESS, MANUAL, STATE_NAMES, TRACK, Logic, acquisition_gains, field
from model.loop_filter import BOOST_CYCLES, LoopFilter
from model.params import F_REF, N_RANGE

SAT_VALUE = 20
COLD_START_LIMIT = 6000
RELOCK_LIMIT = 1000
PHASE_SHIFTS = (0.0, 0.25, 0.5, 0.75)
TABLE_DRIFTS = (0.0, -0.02, 0.02)
DRIFT_RAMP_CYCLES = 500
WRITE_LATENCY_LIMIT = 4
BAND_SHIFTS = (-0.002, 0.0, 0.002)
COLD_STARTS = (8, 12, 16)
STUCK_LEVELS = (0, 1)
RELOCK_BUDGET_CYCLES = 250
LOCK_STATES = (TRACK, MANUAL)


class LockFlagError(RuntimeError):
    pass


def step_response(params, n, band, ftw, dtc_code, start_phase_s, cycles, kp=None, ki=None,
                  sat_value=SAT_VALUE, drift=0.0, boost=True, tdc_step_s=None, tdc_offset_s=None):
    """Phase error in TDC steps, one value a reference cycle, from a start in the phase
    start_phase_s with the PI filter closed from the first cycle.

    The error of cycle k is (fb - ref - offset) / step for the fb edge read on the falling
    reference edge k. Step and offset are fitted to the TDC thresholds unless given. The
    word written from that reading runs the DCO from reference edge k + 1. Without kp
    and ki the gains are the acquisition gains that the logic runs from the registers it
    computes from the band ends and the TDC step, until lock is declared. With boost the
    proportional gain is doubled for the first 16 cycles, as after the filter's reset.
    """
    step, offset = plant.tdc_step_and_offset(params.tdc_thresholds_s)
    step = step if tdc_step_s is None else tdc_step_s
    offset = offset if tdc_offset_s is None else tdc_offset_s
    if kp is None or ki is None:
        kp, ki = acquisition_gains(*linear.logic_registers(params, n, band))
    dut = plant.Plant(params, n=n, band=band, ftw=ftw, dtc_code=dtc_code,
                      start_phase_s=start_phase_s, drift=drift)
    loop = LoopFilter(kp, ki, sat_value, ftw_init=ftw)
    if not boost:
        loop.cycles = BOOST_CYCLES
    outputs = dict(plant.IDLE_OUTPUTS, band=band, ftw=ftw, dtc_code=dtc_code, div_n=n)
    errors = []
    for _ in range(cycles):
        reading = dut.cycle(outputs)
        errors.append((dut.phase_error_s - offset) / step)
        outputs["ftw"] = loop.update(reading["therm"])
    return np.array(errors)


def target_word(params, n, band=None):
    """Band, as the logic picks it, and nearest fine word for N times the reference."""
    band = linear.logic_band(params, n) if band is None else band
    return band, plant.fine_word(params, band, n * F_REF)


class ClosedLoop:
    """The bit-exact logic closed around the plant, one reference cycle a call.

    stuck_din forces the din that the logic reads, whatever the helpers do. With
    watch_lock_flag set, every cycle that leaves locked asserted outside tracking and
    manual mode is listed in lock_flag_outside as (cycle, state name).
    """

    def __init__(self, params, n=16, seed=None):
        self.logic = Logic()
        self.plant = plant.Plant(params, n=n, seed=seed)
        self.outputs = self.logic.current_outputs()
        self.cycles = 0
        self.stuck_din = None
        self.watch_lock_flag = False
        self.lock_flag_outside = []

    def cycle(self):
        reading = self.plant.cycle(self.outputs)
        if self.stuck_din is not None:
            reading["din"] = self.stuck_din
        self.outputs = self.logic.cycle(**reading)
        self.cycles += 1
        if self.watch_lock_flag and self.outputs["locked"]:
            state = self.state()
            if state not in LOCK_STATES:
                self.lock_flag_outside.append((self.cycles, STATE_NAMES[state]))
        return self.outputs

    def state(self):
        return field("STATUS", self.logic.read(ADDRESS["STATUS"]), "state")

    def run_until_locked(self, limit):
        """Cycles until locked is asserted in tracking, or None within the limit."""
        for count in range(1, limit + 1):
            if self.cycle()["locked"] and self.state() == TRACK:
                return count
        return None

    def cold_start(self, n, limit=COLD_START_LIMIT):
        self.logic.write(ADDRESS["DIVIDE"], n)
        self.cycle()
        self.logic.write(ADDRESS["CONTROL"], 1)
        cycles = self.run_until_locked(limit)
        if cycles is None:
            raise ValueError(f"no lock within {limit} cycles of a cold start at N = {n}")
        return cycles


def relock_time(locked_loop, n, count_error=0, phase_shift=0.0, limit=RELOCK_LIMIT, prepare=None):
    """Reference cycles from a DIVIDE write to lock, on a copy of a locked loop.

    phase_shift moves the DCO by that share of its period at the write, which sets
    where the divider restarts against the reference. prepare, when given, is called
    with the copy before the write.
    """
    loop = copy.deepcopy(locked_loop)
    if prepare is not None:
        prepare(loop)
    loop.plant.theta += phase_shift
    loop.plant.count_error = count_error
    loop.logic.write(ADDRESS["DIVIDE"], n)

    # the write reaches the sequencer a cycle or two later, and lock is dropped then
    cycles = 0
    while loop.state() == TRACK and loop.outputs["locked"]:
        loop.cycle()
        cycles += 1
        if cycles > WRITE_LATENCY_LIMIT:
            raise ValueError(f"a write of N = {n} left the loop in tracking")
    more = loop.run_until_locked(limit - cycles)
    if more is None:
        return None, loop
    reading = loop.plant.frequency(loop.outputs) / F_REF
    if abs(reading - n) > 0.01 * n:
        raise ValueError(f"locked at {reading:.2f} times the reference, N = {n}")
    return cycles + more, loop


def cold_started(params, start, drift=0.0):
    """A loop locked at N = start after a cold start with the DCO running drift fast,
    the drift then ramped out in tracking."""
    locked = ClosedLoop(params, start)
    locked.plant.drift = drift
    locked.cold_start(start)
    for k in range(DRIFT_RAMP_CYCLES):
        locked.plant.drift = drift * (1 - (k + 1) / DRIFT_RAMP_CYCLES)
        locked.cycle()

    # a drift that pins the fine word drops lock, and the logic relocks on its own
    if not (locked.outputs["locked"] and locked.state() == TRACK):
        if locked.run_until_locked(RELOCK_LIMIT) is None:
            raise ValueError(f"no lock at N = {start} after a table drift of {drift} was ramped out")
    return locked


def locked_from(cache, params, start, drift=0.0):
    """cold_started(), kept in cache under (drift, start) so that sweeps share it."""
    if (drift, start) not in cache:
        cache[drift, start] = cold_started(params, start, drift)
    return cache[drift, start]


def relock_cases(params, n_values=N_RANGE, phase_shifts=PHASE_SHIFTS, count_errors=(-1, 0, 1),
                 table_drifts=TABLE_DRIFTS, cache=None):
    """Relock of every ordered pair of N, start phases, count errors and band tables.

    A table drift d makes the band table with the DCO running d faster than at the
    step, as a table made at another temperature and supply would be. The loop then
    locks, the drift is ramped out in tracking, and N is stepped. Count errors are
    taken with the table of the step's own conditions.
    """
    cache = {} if cache is None else cache
    cases = []
    for drift in table_drifts:
        for start in n_values:
            locked = locked_from(cache, params, start, drift)
            errors = count_errors if drift == 0 else (0,)
            for target in n_values:
                if target == start:
                    continue
                for shift in phase_shifts:
                    for error in errors:
                        cycles, loop = relock_time(locked, target, error, shift)
                        cases.append(dict(start=start, target=target, phase_shift=shift, count_error=error,
                                          table_drift=drift, cycles=cycles, margin_ui=loop.plant.margin_ui))
    return cases


def worst_relock(cases):
    """The slowest case, a case that never locked first."""
    if not cases:
        raise ValueError("no relock cases")
    return max(cases, key=lambda case: (case["cycles"] is None, case["cycles"] or 0))


def gain_case(params, loop, **labels):
    """The linear loop at the logic's own kp, ki, band, fine word and DTC code, read in lock."""
    registers, outputs = loop.logic.regs, loop.outputs
    linear_loop = linear.locked_loop(params, outputs["div_n"], outputs["band"], outputs["ftw"], registers.kp,
                                     registers.ki, outputs["dtc_code"])
    return dict(labels, n=outputs["div_n"], band=outputs["band"], ftw=outputs["ftw"],
                dtc_code=outputs["dtc_code"], kp=registers.kp, ki=registers.ki, loop=linear_loop)


def gain_cases(params, shifts=BAND_SHIFTS, starts=COLD_STARTS, n_values=N_RANGE, count_errors=(-1, 0, 1)):
    """The loop as the logic sets it after each cold start and after a relock from there to every N.

    Every DCO frequency is moved by each shift, so the cold start makes its band table
    from the moved DCO. A relock with a count error has the high end of its band's
    table entry read that many counts off, as a 64-cycle count can be. The band is the
    one that the relock without the error ends in.
    """
    cases = []
    for shift in shifts:
        moved = plant.moved_bands(params, shift)
        for start in starts:
            locked = ClosedLoop(moved, start)
            locked.cold_start(start)
            cases.append(gain_case(moved, locked, shift=shift, start=start, count_error=0, cold=True))
            for target in n_values:
                plain = relocked(locked, target)
                band = plain.outputs["band"]
                for error in count_errors:
                    def misread(loop, error=error):
                        loop.logic.search.table[2 * band + 1] += error

                    loop = plain if error == 0 else relocked(locked, target, misread)
                    cases.append(gain_case(moved, loop, shift=shift, start=start, count_error=error, cold=False))
    return cases


def relocked(locked_loop, n, prepare=None):
    cycles, loop = relock_time(locked_loop, n, prepare=prepare)
    if cycles is None:
        raise ValueError(f"no relock to N = {n} within {RELOCK_LIMIT} cycles")
    return loop


def gain_rows(cases):
    """Least and greatest bandwidth, greatest peaking, the spread of the normalised loop gain,
    and of kp at N = 16, over a set of gain cases. {name: (value, case)}, each with the case
    that set it.
    """
    if not cases:
        raise ValueError("no gain cases")
    measured = []
    for case in cases:
        loop = case.get("loop") if isinstance(case, dict) else None
        if not isinstance(loop, linear.Loop) or case.get("n") not in N_RANGE or not isinstance(case.get("kp"), int):
            raise ValueError(f"garbled gain case {case!r}")
        measured.append(dict(bandwidth=loop.bandwidth_hz() / 1e6, peaking=loop.peaking_db(),
                             gain=linear.normalised_gain(loop), kp=case["kp"], case=case))
    top = [item for item in measured if item["case"]["n"] == max(N_RANGE)]
    if not top:
        raise ValueError(f"no gain case at N = {max(N_RANGE)}")

    rows = {}
    for name, choose, key, items in (("bw_min_mhz", min, "bandwidth", measured),
                                     ("bw_max_mhz", max, "bandwidth", measured),
                                     ("peaking_db", max, "peaking", measured),
                                     ("loop_gain_min", min, "gain", measured),
                                     ("loop_gain_max", max, "gain", measured),
                                     ("kp_n16_min", min, "kp", top),
                                     ("kp_n16_max", max, "kp", top)):
        chosen = choose(items, key=lambda item: item[key])
        rows[name] = chosen[key], chosen["case"]
    return rows


def stuck_relocks(params, levels=STUCK_LEVELS, n_values=N_RANGE, cache=None, limit=RELOCK_LIMIT):
    """Relock over every ordered N step with the din that the logic reads stuck at each level.

    The lock flag is watched from the write on. A relock that does not lock within the
    limit has cycles None.
    """
    cache = {} if cache is None else cache
    cases = []
    for start in n_values:
        locked = locked_from(cache, params, start)
        for target in n_values:
            if target == start:
                continue
            for level in levels:
                def stick(loop, level=level):
                    loop.stuck_din = level
                    loop.watch_lock_flag = True

                cycles, loop = relock_time(locked, target, limit=limit, prepare=stick)
                status = loop.logic.read(ADDRESS["STATUS"])
                cases.append(dict(start=start, target=target, level=level, cycles=cycles,
                                  cal_failed=field("STATUS", status, "cal_failed"), margin_ui=loop.plant.margin_ui,
                                  lock_flag_outside=list(loop.lock_flag_outside)))
    return cases


def stuck_rows(cases, limit=RELOCK_LIMIT, budget=RELOCK_BUDGET_CYCLES):
    """Slowest stuck relock in cycles, the cycle limit where one never locked, and how many
    lock within the budget."""
    worst = worst_relock(cases)
    if any(case["cycles"] is not None and not 0 < case["cycles"] <= limit for case in cases):
        raise ValueError("a relock time lies outside the cycle limit")
    within = sum(1 for case in cases if case["cycles"] is not None and case["cycles"] <= budget)
    cycles = limit if worst["cycles"] is None else worst["cycles"]
    return cycles, within, worst


def check_lock_flag(cases):
    """Raise LockFlagError when any case asserted locked outside tracking and manual mode."""
    found = [(case, event) for case in cases for event in case["lock_flag_outside"]]
    if found:
        case, (cycle, state) = found[0]
        raise LockFlagError(f"locked asserted outside tracking {len(found)} times, first in {state} at cycle "
                            f"{cycle} of a relock from N = {case['start']} to {case['target']} with din at "
                            f"{case['level']}")
