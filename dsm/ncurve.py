# ============================================================================
#  ncurve.py    critical current from the N-curve peaks
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

NEWTON_STEPS = 50
DENSE_POINTS = 13
COVERAGE = 0.01
AGREEMENT = 2e-3


@dataclass(frozen=True)
class Peak:
    voltage: float
    current: float
    steps: int


@dataclass(frozen=True)
class CriticalCurrent:
    high: Peak
    low: Peak

    @property
    def critical(self):
        """Smaller peak magnitude; zero when the cell has lost a state."""
        return max(0.0, min(self.high.current, -self.low.current))


def critical_current(voltage, current, tolerance=1e-9, refine=None, points=DENSE_POINTS):
    """Find both N-curve peaks by Newton iteration on the spline slope.

    `voltage` is the swept node voltage and `current` the current injected
    into that node to hold it there. The positive peak is the largest
    injected current, the negative peak the largest extracted one.

    A spline through a coarse sweep overshoots a steep peak, so with
    `refine` each peak is measured again on a dense local sweep of the same
    curve. `refine(windows, points)` takes a list of (start, stop) voltage
    windows and returns one (voltage, current) table of at least `points`
    rows for each, and Newton iteration then runs on the dense spline.
    """
    voltage, current = _curve(voltage, current, "N-curve")
    spline = CubicSpline(voltage, current)
    if refine is None:
        high = _peak(spline, voltage, current, +1.0, tolerance)
        low = _peak(spline, voltage, current, -1.0, tolerance)
        return CriticalCurrent(high=high, low=low)

    points = int(points)
    if points < 5:
        raise ValueError("a dense sweep needs at least 5 points")
    peaks = {}
    spans = {}
    for sign in (+1.0, -1.0):
        signed = sign * current
        index = int(np.argmax(signed))
        if signed[index] <= 0.0:
            peaks[sign] = Peak(voltage=float(voltage[index]), current=0.0, steps=0)
        elif index == 0 or index == voltage.size - 1:
            raise ValueError("N-curve peak lies at the end of the sweep")
        else:
            # the largest sample's neighbours bracket a single peak
            spans[sign] = (index - 1, index + 1)

    if spans:
        signs = list(spans)
        windows = [(float(voltage[spans[sign][0]]), float(voltage[spans[sign][1]])) for sign in signs]
        tables = refine(windows, points)
        if not isinstance(tables, (tuple, list)) or len(tables) != len(windows):
            raise ValueError(f"refine must return one table for each of {len(windows)} windows")
        for sign, window, table in zip(signs, windows, tables):
            first, last = spans[sign]
            dense_voltage, dense_current = _dense_table(table, window, points)

            # A dense sweep of another sample or state would disagree with
            # the coarse samples it spans, so compare them first.
            spline = CubicSpline(dense_voltage, dense_current)
            spanned = slice(first, last + 1)
            scale = float(np.max(np.abs(current[spanned])))
            error = float(np.max(np.abs(spline(voltage[spanned]) - current[spanned])))
            if error > AGREEMENT * scale:
                raise ValueError(f"dense sweep differs from the coarse sweep by {error:.3g} A "
                                 f"on a peak of {scale:.3g} A")
            peaks[sign] = _peak(spline, dense_voltage, dense_current, sign, tolerance)
    return CriticalCurrent(high=peaks[+1.0], low=peaks[-1.0])


def branch_peak(voltage, drawn, tolerance=1e-9):
    """Largest current drawn from a stored high node before the cell flips.

    `voltage` is the forced node in sweep order, from the stored state down,
    and `drawn` the current taken out of the node to hold it there. Where
    the rail sags with the node, the state folds and the cell flips, after
    which the node needs current pushed in. The branch before the fold is
    splined and its peak found by Newton iteration on the slope.
    """
    voltage = np.asarray(voltage, dtype=float)
    drawn = np.asarray(drawn, dtype=float)
    if voltage.ndim != 1 or voltage.shape != drawn.shape:
        raise ValueError("branch: voltage and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(drawn))):
        raise ValueError("branch holds a value that is not finite")
    if voltage.size < 2 or not np.all(np.diff(voltage) < 0):
        raise ValueError("branch must be swept down from the stored state")

    # first point past the largest drawn current where the node needs current pushed in
    running = np.maximum.accumulate(drawn)
    flipped = np.flatnonzero((drawn < 0.0) & (running > 0.0))
    if flipped.size == 0:
        raise ValueError("the cell never flips within the sweep")
    end = int(flipped[0])
    if end < 5:
        raise ValueError(f"the branch before the flip holds {end} points, at least 5 are needed")
    branch_voltage, branch_current = voltage[:end][::-1], drawn[:end][::-1]
    spline = CubicSpline(branch_voltage, branch_current)
    return _peak(spline, branch_voltage, branch_current, +1.0, tolerance)


def _curve(voltage, current, what):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise ValueError(f"{what}: voltage and current must be equal 1-D arrays")
    if voltage.size < 5:
        raise ValueError(f"{what}: at least 5 points are needed")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError(f"{what} holds a value that is not finite")

    steps = np.diff(voltage)
    if np.all(steps < 0):
        voltage, current = voltage[::-1], current[::-1]
    elif not np.all(steps > 0):
        raise ValueError(f"{what} sweep is not monotonic")
    return voltage, current


def _dense_table(table, window, points):
    if not isinstance(table, (tuple, list)) or len(table) != 2:
        raise ValueError("a dense sweep must be a (voltage, current) pair")
    voltage, current = _curve(table[0], table[1], "dense sweep")
    if voltage.size < points:
        raise ValueError(f"dense sweep holds {voltage.size} points, asked for {points}")
    start, stop = window
    margin = COVERAGE * (stop - start)
    if voltage[0] > start + margin or voltage[-1] < stop - margin:
        raise ValueError(f"dense sweep covers {voltage[0]:.6g} to {voltage[-1]:.6g} V, "
                         f"asked for {start:.6g} to {stop:.6g} V")
    return voltage, current


def _peak(spline, voltage, current, sign, tolerance):
    signed = sign * current
    index = int(np.argmax(signed))
    if signed[index] <= 0.0:
        # no current of this sign holds the node: that state is gone
        return Peak(voltage=float(voltage[index]), current=0.0, steps=0)
    if index == 0 or index == voltage.size - 1:
        raise ValueError("N-curve peak lies at the end of the sweep")

    slope = spline.derivative(1)
    curvature = spline.derivative(2)

    # widen the bracket where the spline rings beside a steep edge
    low_index, high_index = index - 1, index + 1
    while low_index > 0 and sign * slope(voltage[low_index]) <= 0.0:
        low_index -= 1
    while high_index < voltage.size - 1 and sign * slope(voltage[high_index]) >= 0.0:
        high_index += 1
    left, right = voltage[low_index], voltage[high_index]
    if sign * slope(left) <= 0.0 or sign * slope(right) >= 0.0:
        raise ValueError("N-curve slope does not bracket its peak")

    # Newton on the slope, bisection where a step leaves the bracket
    x = float(voltage[index])
    for step in range(1, NEWTON_STEPS + 1):
        gradient = float(slope(x))
        bend = float(curvature(x))
        if sign * gradient > 0.0:
            left = x
        else:
            right = x
        guess = x - gradient / bend if bend != 0.0 else np.nan
        if not (left < guess < right) or sign * bend >= 0.0:
            guess = 0.5 * (left + right)
        if abs(guess - x) < tolerance:
            x = guess
            return Peak(voltage=float(x), current=float(spline(x)), steps=step)
        x = guess
    raise ValueError("Newton iteration on the N-curve slope did not converge")
