"""Line fits, linearity and gain ratio"""

import math


class FitError(ValueError):
    pass


def line(x, y):
    """Return slope and intercept of the least-squares line through the points."""
    if len(x) != len(y) or len(x) < 2:
        raise FitError("a line needs two or more points of equal count")
    if any(not math.isfinite(value) for value in list(x) + list(y)):
        raise FitError("a point is not a finite number")
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    sxx = sum((value - mean_x) ** 2 for value in x)
    if sxx == 0:
        raise FitError("all points have the same abscissa")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def inl_pct(charge, signal, full_scale):
    """Largest deviation from the least-squares line, in % of the full-scale signal."""
    slope, intercept = line(charge, signal)
    span = abs(slope * full_scale)
    if span == 0:
        raise FitError("the fitted line is flat")
    worst = max(abs(s - (slope * q + intercept)) for q, s in zip(charge, signal))
    return 100.0 * worst / span


def slope(q_low, s_low, q_high, s_high):
    """Return the slope between two exposures."""
    if q_high == q_low:
        raise FitError("two exposures of equal charge give no slope")
    return (s_high - s_low) / (q_high - q_low)


def ratio(hg_slope, lg_slope):
    """Return the high-to-low gain ratio."""
    if lg_slope == 0 or not math.isfinite(lg_slope) or not math.isfinite(hg_slope):
        raise FitError("the low-gain slope is zero or not finite")
    return hg_slope / lg_slope


def ratio_error_pct(value, target=20.0):
    return 100.0 * abs(value / target - 1.0)

