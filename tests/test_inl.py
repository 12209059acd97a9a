"""Low-gain INL over the full scale"""

from pathlib import Path

import pytest

from dualgain import fit, inl, spice

CASES = Path(__file__).resolve().parent / "cases"
FULL_SCALE = 700000


def run_log():
    return (CASES / "lginl_run.log").read_text()


def test_charges_span_5_to_95_percent_of_full_scale():
    packets = inl.charges(FULL_SCALE)
    assert len(packets) == 10
    assert packets[0] == 35000 and packets[-1] == 665000
    assert all(b - a == 70000 for a, b in zip(packets, packets[1:]))
    with pytest.raises(fit.FitError):
        inl.charges(0)


def test_plate_window_is_the_last_frame():
    lines = inl.plate_measures(10)
    assert lines[0] == "meas tran plate0_min min v(xdut.plate0) from=0.0001093 to=0.0001209"
    assert len(lines) == 5 and "v(xdut.plate4)" in lines[4]


def test_straight_line_has_no_inl_and_lowest_plate_wins():
    value, plate_min, low = inl.evaluate(run_log(), inl.charges(FULL_SCALE), FULL_SCALE)
    assert value < 1e-3
    assert plate_min == pytest.approx(0.98)
    # the LG signal is X0 minus out, so it rises with the packet
    assert low[0] == pytest.approx(1.1e-6 * 35000, rel=1e-4)
    assert low[-1] == pytest.approx(1.1e-6 * 665000, rel=1e-4)


def test_lowest_plate_in_either_order():
    log = run_log().replace("plate1_min          =  9.800000e-01", "plate1_min          =  1.400000e+00")
    log = log.replace("plate4_min          =  1.020000e+00", "plate4_min          =  -2.000000e-02")
    _, plate_min, _ = inl.evaluate(log, inl.charges(FULL_SCALE), FULL_SCALE)
    assert plate_min == pytest.approx(-0.02)


def test_bend_at_the_top_is_seen_in_percent_of_full_scale():
    # the 95 % frame loses 7.315 mV, 1 % of its signal
    log = run_log().replace("outl10               =  4.687000e-01", "outl10               =  4.760150e-01")
    packets = inl.charges(FULL_SCALE)
    value, _, low = inl.evaluate(log, packets, FULL_SCALE)
    slope, intercept = fit.line(packets, low)
    worst = max(abs(s - slope * q - intercept) for q, s in zip(packets, low))
    assert value == pytest.approx(100.0 * worst / (slope * FULL_SCALE), rel=1e-9)
    assert 0.55 < value < 0.7
    # the same frames judged against twice the full scale give half the figure
    half, _, _ = inl.evaluate(log, packets, 2 * FULL_SCALE)
    assert half == pytest.approx(value / 2, rel=1e-9)


def test_missing_plate_or_frame_fails():
    log = "\n".join(line for line in run_log().splitlines() if not line.startswith("plate3_min"))
    with pytest.raises(spice.SimulationError, match="plate3_min"):
        inl.evaluate(log, inl.charges(FULL_SCALE), FULL_SCALE)
    log = "\n".join(line for line in run_log().splitlines() if not line.startswith("outl7"))
    with pytest.raises(spice.SimulationError, match="outl7"):
        inl.evaluate(log, inl.charges(FULL_SCALE), FULL_SCALE)


def test_garbled_log_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        inl.evaluate((CASES / "frames_garbled.log").read_text(), inl.charges(FULL_SCALE), FULL_SCALE)
