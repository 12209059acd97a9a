"""Line fits, linearity and gain ratio"""

import math

import pytest

from dualgain import fit, fullscale


def test_line_known_slope_and_intercept():
    x = [0.0, 1.0, 2.0, 3.0]
    y = [1.0 - 0.5 * value for value in x]
    slope, intercept = fit.line(x, y)
    assert slope == pytest.approx(-0.5, rel=1e-12)
    assert intercept == pytest.approx(1.0, rel=1e-12)


def test_line_rejects_bad_input():
    with pytest.raises(fit.FitError):
        fit.line([1.0], [2.0])
    with pytest.raises(fit.FitError):
        fit.line([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(fit.FitError):
        fit.line([1.0, 2.0], [2.0, math.nan])


def test_inl_of_a_single_bump():
    # a 1.1 uV/e- line with one point 2.75 mV high; the fit shares the bump among points
    charge = [25000.0 + 50000.0 * step for step in range(10)]
    signal = [1.1e-6 * q for q in charge]
    signal[4] += 2.75e-3
    inl = fit.inl_pct(charge, signal, 500000.0)
    slope, intercept = fit.line(charge, signal)
    expected = 100.0 * abs(signal[4] - slope * charge[4] - intercept) / (slope * 500000.0)
    assert inl == pytest.approx(expected, rel=1e-9)
    assert 0.4 < inl < 0.5


def test_inl_sign_of_signal_does_not_matter():
    charge = [1.0, 2.0, 3.0, 4.0]
    signal = [1.0, 2.0, 3.1, 4.0]
    negative = [-value for value in signal]
    assert fit.inl_pct(charge, signal, 4.0) == pytest.approx(fit.inl_pct(charge, negative, 4.0))


def test_ratio_is_high_over_low():
    high = fit.slope(5000, 0.11, 25000, 0.55)
    low = fit.slope(5000, 0.0055, 25000, 0.0275)
    assert high == pytest.approx(22e-6)
    assert fit.ratio(high, low) == pytest.approx(20.0)
    assert fit.ratio(low, high) == pytest.approx(0.05)


def test_slope_sign_follows_the_order_of_the_points():
    assert fit.slope(5000, 0.1, 25000, 0.5) > 0
    assert fit.slope(25000, 0.1, 5000, 0.5) < 0
    with pytest.raises(fit.FitError):
        fit.slope(5000, 0.1, 5000, 0.5)


def test_ratio_rejects_a_zero_low_slope():
    with pytest.raises(fit.FitError):
        fit.ratio(1e-6, 0.0)


def test_ratio_error():
    assert fit.ratio_error_pct(20.2) == pytest.approx(1.0)
    assert fit.ratio_error_pct(19.8) == pytest.approx(1.0)
    assert fit.ratio_error_pct(40.0) == pytest.approx(100.0)


def test_inl_picks_the_larger_deviation_in_both_orders():
    charge = [float(q) for q in range(1, 11)]
    line = [2.0 * q for q in charge]
    small_first = list(line)
    small_first[2] += 0.1
    small_first[7] -= 0.3
    large_first = list(line)
    large_first[2] -= 0.3
    large_first[7] += 0.1
    only_small = list(line)
    only_small[2] += 0.1
    for signal in (small_first, large_first):
        slope, intercept = fit.line(charge, signal)
        residuals = [abs(v - slope * q - intercept) for q, v in zip(charge, signal)]
        assert fit.inl_pct(charge, signal, 10.0) == pytest.approx(100.0 * max(residuals) / (slope * 10.0))
        # the 0.3 bump sets the figure, wherever it stands
        assert fit.inl_pct(charge, signal, 10.0) > 2.5 * fit.inl_pct(charge, only_small, 10.0)


def test_full_scale_deviation():
    charges = [25000, 250000, 500000]
    line = [1.1e-6 * q for q in charges]
    fitted = fullscale.line(charges, line)
    assert fullscale.deviation_pct(fitted, charges[2], line[2], charges[2]) == pytest.approx(0.0, abs=1e-9)
    # last point 1 % of its span low, then 2 %
    assert fullscale.deviation_pct(fitted, charges[2], line[2] * 0.99, charges[2]) == pytest.approx(-1.0)
    assert fullscale.deviation_pct(fitted, charges[2], line[2] * 0.98, charges[2]) == pytest.approx(-2.0)
