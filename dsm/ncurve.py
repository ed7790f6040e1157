# ============================================================================
#  ncurve.py    critical current from the N-curve peaks
# ============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

NEWTON_STEPS = 50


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


def critical_current(voltage, current, tolerance=1e-9):
    """Find both N-curve peaks by Newton iteration on the spline slope.

    `voltage` is the swept node voltage and `current` the current injected
    into that node to hold it there. The positive peak is the largest
    injected current, the negative peak the largest extracted one.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise ValueError("voltage and current must be equal 1-D arrays")
    if voltage.size < 5:
        raise ValueError("an N-curve needs at least 5 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("N-curve holds a value that is not finite")

    steps = np.diff(voltage)
    if np.all(steps < 0):
        voltage, current = voltage[::-1], current[::-1]
    elif not np.all(steps > 0):
        raise ValueError("N-curve sweep is not monotonic")

    spline = CubicSpline(voltage, current)
    high = _peak(spline, voltage, current, +1.0, tolerance)
    low = _peak(spline, voltage, current, -1.0, tolerance)
    return CriticalCurrent(high=high, low=low)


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
