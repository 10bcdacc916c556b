import copy
import math

from model import edge, plant
from model.params import F_REF

SETTLE_CYCLES = 100
HOLD_CYCLES = 400
BISECTIONS = 10
STEP_CEILING_V = 0.2
SPUR_DBC = -35.0
LIMIT_CYCLE_DBC = -45.0


def locked_loop(params, n=16):
    """The whole logic locked at N after a cold start and some settling."""
    loop = edge.ClosedLoop(params, n)
    loop.cold_start(n)
    for _ in range(SETTLE_CYCLES):
        loop.cycle()
    if not loop.outputs["locked"]:
        raise ValueError(f"the loop does not hold lock at N = {n} before the step")
    return loop


def holds_lock(locked, params, step_v, cycles=HOLD_CYCLES):
    """True when a vdda step of step_v, taken in lock, never drops lock."""
    loop = copy.deepcopy(locked)
    frequency = plant.dco_frequency(params, loop.outputs["band"], loop.outputs["ftw"])
    loop.plant.drift = params.supply_hz_per_v * step_v / frequency
    for _ in range(cycles):
        if not loop.cycle()["locked"]:
            return False
    return True


def largest_step_v(params, n=16, ceiling=STEP_CEILING_V):
    """Largest vdda step, up or down, that the loop rides through, found by bisection."""
    if not params.supply_hz_per_v > 0:
        raise ValueError("supply sensitivity must be measured and positive")
    locked = locked_loop(params, n)
    worst = ceiling
    for sign in (1, -1):
        if holds_lock(locked, params, sign * ceiling):
            continue
        low, high = 0.0, ceiling
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if holds_lock(locked, params, sign * middle):
                low = middle
            else:
                high = middle
        worst = min(worst, low)
    return worst


def supply_spur_share_dbc(spur_dbc=SPUR_DBC, limit_cycle_dbc=LIMIT_CYCLE_DBC):
    """What the spur row leaves for supply ripple once the fine word's limit cycle is counted."""
    remainder = 10 ** (spur_dbc / 10) - 10 ** (limit_cycle_dbc / 10)
    return 10 * math.log10(remainder)


def ripple_limit_v(params, spur_dbc=None, ripple_hz=F_REF):
    """Amplitude of vdda ripple at the reference rate that gives the spur.

    The loop samples at the reference rate, so ripple there aliases to a constant phase
    and is not corrected. The DCO is frequency modulated with index K_v A / f_m, and each
    sideband stands at half the index.
    """
    spur = supply_spur_share_dbc() if spur_dbc is None else spur_dbc
    if not params.supply_hz_per_v > 0:
        raise ValueError("supply sensitivity must be measured and positive")
    return 2 * ripple_hz * 10 ** (spur / 20) / params.supply_hz_per_v
