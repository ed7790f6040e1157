# ============================================================================
#  spline.py    not-a-knot cubic spline for the N-curve
# ============================================================================

import numpy as np


class Spline:
    """Cubic spline through (x, y) with not-a-knot ends.

    It gives the same curve as scipy's CubicSpline with its default ends.
    Loading scipy.interpolate takes about 0.4 s of CPU, as long as a whole
    probe sweep, and the margin bench runs 505 times in CI.
    """

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 4:
            raise ValueError("a not-a-knot spline needs two equal 1-D arrays of 4 or more points")
        if not np.all(np.diff(x) > 0):
            raise ValueError("spline abscissae must rise strictly")
        self.x = x
        self.order = 0
        self.coefficients = _coefficients(x, y)

    def derivative(self, order=1):
        """The same spline differentiated `order` more times, up to the second."""
        copy = object.__new__(Spline)
        copy.x, copy.coefficients, copy.order = self.x, self.coefficients, self.order + order
        return copy

    def __call__(self, points):
        points = np.asarray(points, dtype=float)
        interval = np.clip(np.searchsorted(self.x, points, side="right") - 1, 0, self.x.size - 2)
        offset = points - self.x[interval]
        c3, c2, c1, c0 = (self.coefficients[k][interval] for k in range(4))
        if self.order == 0:
            return ((c3 * offset + c2) * offset + c1) * offset + c0
        if self.order == 1:
            return (3.0 * c3 * offset + 2.0 * c2) * offset + c1
        if self.order == 2:
            return 6.0 * c3 * offset + 2.0 * c2
        raise ValueError(f"derivative of order {self.order} is not kept")


def _coefficients(x, y):
    """Per-interval cubic coefficients, highest first, from the knot slopes."""
    width = np.diff(x)
    secant = np.diff(y) / width
    n = x.size

    # continuous second derivative at the inner knots
    matrix = np.zeros((n, n))
    right = np.zeros(n)
    for i in range(1, n - 1):
        matrix[i, i - 1] = width[i]
        matrix[i, i] = 2.0 * (width[i - 1] + width[i])
        matrix[i, i + 1] = width[i - 1]
        right[i] = 3.0 * (width[i] * secant[i - 1] + width[i - 1] * secant[i])

    # not-a-knot: one cubic across the first two and the last two intervals
    total = width[0] + width[1]
    matrix[0, 0] = width[1]
    matrix[0, 1] = total
    right[0] = ((width[0] + 2.0 * total) * width[1] * secant[0] + width[0] ** 2 * secant[1]) / total
    total = width[-1] + width[-2]
    matrix[-1, -2] = total
    matrix[-1, -1] = width[-2]
    right[-1] = (width[-1] ** 2 * secant[-2] + (2.0 * total + width[-1]) * width[-2] * secant[-1]) / total

    slope = np.linalg.solve(matrix, right)
    c2 = (3.0 * secant - 2.0 * slope[:-1] - slope[1:]) / width
    c3 = (slope[:-1] + slope[1:] - 2.0 * secant) / width ** 2
    return c3, c2, slope[:-1], y[:-1]
