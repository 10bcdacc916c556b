import copy

import numpy as np

from model import linear, plant
from model.logic import ADDRESS, TRACK, Logic, acquisition_gains, field
from model.loop_filter import BOOST_CYCLES, LoopFilter
from model.params import F_REF, N_RANGE

SAT_VALUE = 20
COLD_START_LIMIT = 6000
RELOCK_LIMIT = 1000
PHASE_SHIFTS = (0.0, 0.25, 0.5, 0.75)
TABLE_DRIFTS = (0.0, -0.02, 0.02)
DRIFT_RAMP_CYCLES = 500
WRITE_LATENCY_LIMIT = 4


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
    """The bit-exact logic closed around the plant, one reference cycle a call."""

    def __init__(self, params, n=16, seed=None):
        self.logic = Logic()
        self.plant = plant.Plant(params, n=n, seed=seed)
        self.outputs = self.logic.current_outputs()
        self.cycles = 0

    def cycle(self):
        reading = self.plant.cycle(self.outputs)
        self.outputs = self.logic.cycle(**reading)
        self.cycles += 1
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


def relock_time(locked_loop, n, count_error=0, phase_shift=0.0, limit=RELOCK_LIMIT):
    """Reference cycles from a DIVIDE write to lock, on a copy of a locked loop.

    phase_shift moves the DCO by that share of its period at the write, which sets
    where the divider restarts against the reference.
    """
    loop = copy.deepcopy(locked_loop)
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


def relock_cases(params, n_values=N_RANGE, phase_shifts=PHASE_SHIFTS, count_errors=(-1, 0, 1),
                 table_drifts=TABLE_DRIFTS):
    """Relock of every ordered pair of N, start phases, count errors and band tables.

    A table drift d makes the band table with the DCO running d faster than at the
    step, as a table made at another temperature and supply would be. The loop then
    locks, the drift is ramped out in tracking, and N is stepped. Count errors are
    taken with the table of the step's own conditions.
    """
    cases = []
    for drift in table_drifts:
        for start in n_values:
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


def relocked_loops(params, n_values=N_RANGE, count_errors=(-1, 0, 1), start=16):
    """The linear loop at every N and count error, {(n, error): Loop}, as the logic leaves it
    after a relock.

    The logic's own kp, ki, band, fine word and DTC code are read once it locks, with
    the high end of the band's table entry read a count off, as a 64-cycle count can be.
    The gains are taken at the locked code.
    """
    locked = ClosedLoop(params, start)
    locked.cold_start(start)
    loops = {}
    for n in n_values:
        band = linear.logic_band(params, n)
        for error in count_errors:
            loop = copy.deepcopy(locked)
            loop.logic.search.table[2 * band + 1] += error
            cycles, loop = relock_time(loop, n)
            if cycles is None:
                raise ValueError(f"no relock to N = {n} with a count error of {error}")
            registers = loop.logic.regs
            outputs = loop.outputs
            loops[n, error] = linear.locked_loop(params, n, outputs["band"], outputs["ftw"], registers.kp,
                                                 registers.ki, outputs["dtc_code"])
    return loops
