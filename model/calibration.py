"""Retiming calibration: the code chosen from the helper-flop readings."""

CODES = 32
SINGLE_CROSSING_OFFSET = 10
PARK_CODE = 16


def falling_crossings(din):
    """Codes at which din first reads 0 after a 1, stopping at the second."""
    if len(din) != CODES or any(bit not in (0, 1) for bit in din):
        raise ValueError(f"din needs {CODES} readings of 0 or 1, got {din!r}")
    crossings = []
    for code in range(1, CODES):
        if din[code - 1] == 1 and din[code] == 0:
            crossings.append(code)
            if len(crossings) == 2:
                break
    return crossings


def calibrated_code(din, fallback=PARK_CODE):
    """(code, failed) as the calibration sets them.

    Two crossings b1 < b2 lie one DCO period apart and the code is their midpoint,
    (b1 + b2 - 1) // 2. With one crossing the period exceeds 15.5 codes, so the code
    moves 10 codes away from it, towards the middle of the range. With none the sweep
    has failed and the fallback stands, which the logic takes from the last good code
    for the same N.
    """
    crossings = falling_crossings(din)
    if len(crossings) == 2:
        first, second = crossings
        return (first + second - 1) // 2, False
    if len(crossings) == 1:
        (crossing,) = crossings
        if crossing >= CODES // 2:
            return crossing - SINGLE_CROSSING_OFFSET, False
        return crossing + SINGLE_CROSSING_OFFSET, False
    if not 0 <= fallback < CODES:
        raise ValueError(f"fallback code {fallback} is outside 0 to {CODES - 1}")
    return fallback, True


def din_readings(divdel_times, sampling_edges, window):
    """din for each code: 1 when a sampling edge follows divdel within the window."""
    edges = sorted(sampling_edges)
    readings = []
    for time in divdel_times:
        following = [edge for edge in edges if edge > time]
        if not following:
            raise ValueError(f"no sampling edge after divdel at {time:.4g} s")
        readings.append(1 if following[0] - time < window else 0)
    return readings
