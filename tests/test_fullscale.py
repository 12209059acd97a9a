"""Low-gain full scale and top of range"""

import math

import pytest

from dualgain import fit, fullscale

FULL = 632500.0
GAIN = 1.1e-6


def sagging(charge, top_pct=2.0, power=10):
    """Return an LG signal that leaves its line by top_pct % of FULL at FULL, growing as charge**power."""
    return GAIN * charge - top_pct / 100 * GAIN * FULL * (charge / FULL) ** power


def test_deviation_of_a_straight_line_is_zero():
    charges = [0.05 * FULL, 0.5 * FULL]
    fitted = fullscale.line(charges, [GAIN * q + 0.01 for q in charges])
    assert fullscale.deviation_pct(fitted, FULL, GAIN * FULL + 0.01, FULL) == pytest.approx(0, abs=1e-9)


def test_sag_is_negative_in_percent_of_full_scale():
    charges = [0.05 * FULL, 0.5 * FULL]
    fitted = fullscale.line(charges, [GAIN * q for q in charges])
    # 1.13 % of full scale below the line at 99 %, as the review saw at ff and 1.89 V
    signal = GAIN * 0.99 * FULL - 0.0113 * GAIN * FULL
    assert fullscale.deviation_pct(fitted, 0.99 * FULL, signal, FULL) == pytest.approx(-1.13)
    # the same sag against half the full scale is twice the share
    assert fullscale.deviation_pct(fitted, 0.99 * FULL, signal, FULL / 2) == pytest.approx(-2.26)
    assert fullscale.deviation_pct(fitted, 0.99 * FULL, GAIN * FULL, FULL) == pytest.approx(1.0)


def test_flat_line_and_no_full_scale_fail():
    with pytest.raises(fit.FitError, match="flat"):
        fullscale.line([1e4, 2e5], [0.1, 0.1])
    fitted = fullscale.line([1e4, 2e5], [0.01, 0.2])
    with pytest.raises(fit.FitError, match="not positive"):
        fullscale.deviation_pct(fitted, 1e5, 0.1, 0.0)


def test_search_finds_the_crossing_in_few_frames():
    charges = [0.05 * FULL, 0.5 * FULL]
    fitted = fullscale.line(charges, [sagging(q) for q in charges])
    runs = []

    def error_at(charge, number):
        runs.append(number)
        return abs(fullscale.deviation_pct(fitted, charge, sagging(charge), charge))

    points = [(0.5 * FULL, 0.0), (0.99 * FULL, error_at(0.99 * FULL, 0)), (FULL, error_at(FULL, 0))]
    runs.clear()
    found = fullscale.search(points, error_at)
    assert 1 <= len(runs) <= fullscale.SEARCH_FRAMES
    # the true crossing, where the sag is 1 % of the charge's own signal
    low, high = 0.5 * FULL, FULL
    for _ in range(60):
        middle = (low + high) / 2
        if error_at(middle, 0) > 1.0:
            high = middle
        else:
            low = middle
    assert found == pytest.approx(low, rel=1e-3)
    assert 0.9 * FULL < found < 0.95 * FULL
    # and 99 % of it lies inside the tolerance
    assert -1.0 < fullscale.deviation_pct(fitted, 0.99 * found, sagging(0.99 * found), found) < -0.8


def test_search_needs_a_bracket():
    with pytest.raises(fit.FitError, match="bracket"):
        fullscale.estimate([(0.5 * FULL, 0.0), (FULL, 0.5)])
    with pytest.raises(fit.FitError, match="bracket"):
        fullscale.estimate([(0.5 * FULL, 1.5), (FULL, 2.0)])
    with pytest.raises(fit.FitError, match="falls again"):
        fullscale.estimate([(0.5 * FULL, 0.0), (0.9 * FULL, 2.0), (FULL, 0.5)])
    # a power law is met in one step, and the next point stays off the ends of the bracket
    power = math.log(2.0 / 0.5) / math.log(1 / 0.9)
    assert fullscale.estimate([(0.5 * FULL, 0.0), (0.9 * FULL, 0.5), (FULL, 2.0)]) == pytest.approx(
        0.9 * FULL * 2 ** (1 / power))
    assert fullscale.estimate([(0.5 * FULL, 0.0), (FULL, 50.0)], 0.1) == pytest.approx(0.55 * FULL)
