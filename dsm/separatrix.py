# ============================================================================
#  separatrix.py    separatrix trace, cubic fit and crossing time
# ============================================================================

import numpy as np


class NoCrossing(ValueError):
    """A trajectory that stays on its starting side of the separatrix."""


def trace_separatrix(settles_high, q_points, qb_low, qb_high, iterations=16):
    """Bisect on the starting V(QB) for each starting V(Q).

    `settles_high(q, qb)` takes arrays of starting points and returns, for
    each, True where the cell settles with Q high. Every column of starts is
    bisected at once, so one call can be one batched simulation. Returns the
    separatrix points (q, qb).
    """
    q = np.asarray(q_points, dtype=float)
    low = np.full(q.shape, float(qb_low))
    high = np.full(q.shape, float(qb_high))

    low_side = np.asarray(settles_high(q, low), dtype=bool)
    high_side = np.asarray(settles_high(q, high), dtype=bool)
    if low_side.shape != q.shape or high_side.shape != q.shape:
        raise ValueError("classifier returned the wrong number of outcomes")
    if np.any(low_side == high_side):
        missed = q[low_side == high_side]
        raise ValueError(f"starting V(QB) range does not cross the separatrix at V(Q) = {missed}")

    for _ in range(iterations):
        middle = 0.5 * (low + high)
        outcome = np.asarray(settles_high(q, middle), dtype=bool)
        same_as_low = outcome == low_side
        low = np.where(same_as_low, middle, low)
        high = np.where(same_as_low, high, middle)
    return q, 0.5 * (low + high)


def fit_cubic(q, qb):
    """Least-squares cubic qb = c3 q^3 + c2 q^2 + c1 q + c0, highest first."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if q.size < 5 or q.shape != qb.shape:
        raise ValueError("a cubic fit needs at least 5 separatrix points")
    return np.polyfit(q, qb, 3)


def crossing_time(time, q, qb, cubic, span=None):
    """First time at which the trajectory crosses the fitted separatrix.

    The side is V(QB) minus the cubic at V(Q); the crossing is the first
    change of its sign from the starting side, interpolated linearly. With
    `span` (lowest, highest V(Q) traced) a crossing outside it is refused,
    because the cubic is not known there.
    """
    time = np.asarray(time, dtype=float)
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if not (time.shape == q.shape == qb.shape) or time.size < 2:
        raise ValueError("trajectory arrays must be equal and hold 2 or more points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("trajectory time is not increasing")

    side = qb - np.polyval(cubic, q)
    start = np.sign(side[0])
    if start == 0:
        raise ValueError("trajectory starts on the separatrix")
    crossed = np.nonzero(np.sign(side) != start)[0]
    if crossed.size == 0:
        raise NoCrossing("trajectory never crosses the separatrix")
    after = int(crossed[0])
    before = after - 1
    fraction = side[before] / (side[before] - side[after])
    if span is not None:
        where = q[before] + fraction * (q[after] - q[before])
        if not min(span) <= where <= max(span):
            raise ValueError(f"crossing at V(Q) = {where:.4g} lies outside the traced separatrix")
    return float(time[before] + fraction * (time[after] - time[before]))
