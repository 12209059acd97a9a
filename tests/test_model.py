"""Channel model testbench, its parsing and fits"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dualgain import fit, model, records, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BITS = (1.1e-15, 2.3e-15, 4.5e-15, 9.2e-15, 18.4e-15)


def test_codes_parse_and_fit_to_bits():
    values = model.capacitances((CASES / "model_codes.log").read_text())
    assert len(values) == 32
    assert values[0] == pytest.approx(98.0e-15)
    base, bits, residual = model.trim_fit(values)
    assert base == pytest.approx(98.0e-15, rel=1e-6)
    for found, expected in zip(bits, BITS):
        assert found == pytest.approx(expected, rel=1e-4)
    assert residual < 1e-19


def test_garbled_code_raises():
    with pytest.raises(spice.SimulationError):
        model.capacitances((CASES / "model_codes_garbled.log").read_text())


def test_missing_code_raises():
    text = (CASES / "model_codes.log").read_text().replace("code 31:", "cod 31:")
    with pytest.raises(spice.SimulationError, match="31"):
        model.capacitances(text)


def test_follower_fit_recovers_a_quadratic():
    rows = [(0.6 + 0.01 * step, 0.2 + 0.98 * (0.6 + 0.01 * step - 1.2) + 0.02 * (0.6 + 0.01 * step - 1.2) ** 2)
            for step in range(121)]
    terms, residual = model.follower_fit(rows, 0.7, 1.7)
    assert terms["follower_center"] == pytest.approx(1.2)
    assert terms["follower_level"] == pytest.approx(0.2, abs=1e-9)
    assert terms["follower_gain"] == pytest.approx(0.98, rel=1e-9)
    assert terms["follower_curvature"] == pytest.approx(0.02, rel=1e-6)
    assert residual < 1e-9
    with pytest.raises(fit.FitError):
        model.follower_fit(rows, 1.9, 2.0)


def test_subtraction_terms():
    # out = X0 - 0.995 d_own + 0.007 d_other + 0.026, over no signal, an own step and an other step
    own = [0.0, 0.25, 0.0]
    other = [0.0, 0.0, 0.5]
    out = [1.2 - 0.995 * mine + 0.007 * theirs + 0.026 for mine, theirs in zip(own, other)]
    gain, cross, offset = model.cds_terms([1.2] * 3, out, own, other)
    assert gain == pytest.approx(0.995)
    assert cross == pytest.approx(0.007)
    assert offset == pytest.approx(0.026)
    with pytest.raises(fit.FitError, match="separate"):
        model.cds_terms([1.2] * 3, out, [0.0, 0.25, 0.5], [0.0, 0.0, 0.0])
    with pytest.raises(fit.FitError, match="three"):
        model.cds_terms([1.2] * 2, out[:2], own[:2], other[:2])


def subtraction_measures(cross_low):
    """Measures of four deck cycles for a read with gains 1.004 (HG) and 1.002 (LG), offsets of
    -13 and -14 mV, an HG cross share of 0.03 % and an LG cross share cross_low(d_HG)."""
    levels = model.cycle_levels(1.22, 1.14, 0.25, 0.5, 0.6)
    value = {}
    for number, cycle in enumerate(levels, 1):
        high = cycle["hr"] - cycle["hs"]
        low = cycle["lr"] - cycle["ls"]
        value.update({f"col_{pair}{number}": level for pair, level in cycle.items()})
        value.update({f"x0h{number}": 1.2, f"x0l{number}": 1.2,
                      f"outh{number}": 1.2 - 1.004 * high + 0.0003 * low - 0.013,
                      f"outl{number}": 1.2 - 1.002 * low + cross_low(high) * high - 0.014})
    return value


def test_subtraction_terms_take_each_read_from_its_cycles():
    terms = model.subtraction_terms(subtraction_measures(lambda high: -0.002))
    assert terms["cds_gain_high"] == pytest.approx(1.004)
    assert terms["cds_gain_low"] == pytest.approx(1.002)
    assert terms["cds_cross_high"] == pytest.approx(0.0003)
    assert terms["cds_cross_low"] == pytest.approx(-0.002)
    assert terms["cds_offset_high"] == pytest.approx(-0.013)
    assert terms["cds_offset_low"] == pytest.approx(-0.014)

    # a share that shrinks with the step is taken at the larger step of the fourth cycle
    terms = model.subtraction_terms(subtraction_measures(lambda high: -0.003 if high < 0.5 else -0.001))
    assert terms["cds_cross_low"] == pytest.approx(-0.001)
    assert terms["cds_gain_high"] == pytest.approx(1.004)

    value = subtraction_measures(lambda high: -0.002)
    del value["outl4"]
    with pytest.raises(fit.FitError, match="outl4"):
        model.subtraction_terms(value)


def test_records_and_the_gain_slope():
    records = model.read_records(CASES / "model_records.txt")
    assert [record["charge_e"] for record in records] == [0.0, 0.0, 10000.0]
    signals = model.high_signals(records)
    gain = fit.slope(0.0, signals[1], 10000.0, signals[2])
    assert gain == pytest.approx(24.26e-6)


def test_gains_take_each_slope_from_its_own_frames():
    packets = (0, 0, 10000, 25000)
    high = [0.0005, 0.0002, 0.0002 + 10000 * 24e-6, 0.95]
    low = [0.0009, 0.0003, 0.0003 + 10000 * 1.25e-6, 0.0003 + 25000 * 1.2e-6]
    high_gain, low_gain = model.gains(packets, high, low)
    assert high_gain == pytest.approx(24e-6)
    assert low_gain == pytest.approx(1.2e-6)

    # a gain that falls with light, or a frame short, is an error
    with pytest.raises(fit.FitError, match="not positive"):
        model.gains(packets, high, [-value for value in low])
    with pytest.raises(fit.FitError, match="not 4"):
        model.gains(packets[:3], high[:3], low[:3])


def test_garbled_record_raises():
    with pytest.raises(spice.SimulationError, match="line 3"):
        model.read_records(CASES / "model_records_garbled.txt")
    with pytest.raises(spice.SimulationError, match="missing"):
        model.read_records(CASES / "no_such_records.txt")


def test_parameters_round_trip(tmp_path):
    values = {"sn_capacitance": 6.427e-15, "follower_gain": 0.9859, "noise_high": 3.9e-4}
    model.write_parameters(values, tmp_path)
    assert model.read_parameters(tmp_path) == pytest.approx(values)
    text = (tmp_path / model.PARAMETER_FILE).read_text()
    assert ".sn_capacitance(6.427e-15)," in text


def test_garbled_parameters_raise(tmp_path):
    (tmp_path / model.PARAMETER_TABLE).write_text((CASES / "model_parameters_garbled.txt").read_text())
    with pytest.raises(spice.SimulationError, match="line 3"):
        model.read_parameters(tmp_path)
    with pytest.raises(spice.SimulationError, match="missing"):
        model.read_parameters(tmp_path / "nowhere")


def test_error_formula():
    assert model.error_pct(24.0e-6, 24.0e-6) == 0.0
    assert model.error_pct(24.72e-6, 24.0e-6) == pytest.approx(3.0)
    assert model.error_pct(23.28e-6, 24.0e-6) == pytest.approx(3.0)
    with pytest.raises(fit.FitError):
        model.error_pct(24.0e-6, 0.0)
    with pytest.raises(fit.FitError):
        model.error_pct(float("nan"), 24.0e-6)


def test_full_scale_finds_the_knee():
    charges = [0, 100, 200, 300, 400, 500]
    outputs = [1.2, 1.1, 1.0, 0.95, 0.95, 0.95]
    assert model.full_scale(charges, outputs) == 300
    with pytest.raises(fit.FitError, match="still moves"):
        model.full_scale(charges, [1.2, 1.1, 1.0, 0.9, 0.8, 0.7])


def test_dynamic_range():
    assert model.dynamic_range_db(500000, 15) == pytest.approx(20 * math.log10(500000 / 15))
    with pytest.raises(fit.FitError):
        model.dynamic_range_db(500000, 0)


def test_photodiode_terms_come_from_its_model():
    capacitance, stop = model.pd_parameters()
    assert capacitance == pytest.approx(0.3e-15)
    assert stop == pytest.approx(0.8)


def sn_points(levels, vdd):
    lines = model.cds_stimulus(levels, vdd)
    source = next(line for line in lines if line.startswith("Vsn "))
    values = [float(field) for field in source[source.index("(") + 1:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def sn_at(points, moment):
    level = points[0][1]
    for time, value in points:
        if time <= moment:
            level = value
    return level


def test_stimulus_keeps_sn_still_while_a_plate_tracks():
    levels = model.cycle_levels(1.82, 1.74, 0.25, 0.5, 0.6)
    points = sn_points(levels, 1.8)
    moments = [time for time, _ in points]
    assert all(b >= a for a, b in zip(moments, moments[1:]))
    plates = {name: windows for name, windows in model.cycle_windows().items() if name.startswith("s_")}
    assert len(plates) == 4
    for start in (model.CYCLE_START + number * model.CYCLE for number in range(4)):
        for windows in plates.values():
            for begin, end in windows:
                inside = [t for t in moments if start + begin * 1e-6 <= t <= start + end * 1e-6]
                assert not inside


def test_stimulus_holds_sn_at_its_reset_level_for_precharges_and_reads():
    levels = model.cycle_levels(1.82, 1.74, 0.25, 0.5, 0.6)
    points = sn_points(levels, 1.8)
    for number, cycle in enumerate(levels):
        start = model.CYCLE_START + number * model.CYCLE
        for pair, (begin, end) in model.WINDOWS.items():
            assert sn_at(points, start + 0.5 * (begin + end) * 1e-6) == pytest.approx(cycle[pair])
        for moment in (model.PRECHARGE[0] + 0.05, model.RESET_MOVE + 0.05, model.READ["rd_h"][0],
                       model.HIGH_PRECHARGE[0] + 0.05, model.READ["rd_l"][1] - 0.05):
            assert sn_at(points, start + moment * 1e-6) == pytest.approx(1.8)


def test_cycle_windows_follow_the_sequencer():
    windows = model.cycle_windows()

    # bottom plates open one tick before their top plates, in every window
    for pair in model.WINDOWS:
        bottoms, tops = windows[f"b_{pair}"], windows[f"s_{pair}"]
        assert len(bottoms) == len(tops) == (3 if pair in ("hr", "hs") else 2)
        for (b_begin, b_end), (s_begin, s_end) in zip(bottoms, tops):
            assert s_begin == pytest.approx(b_begin)
            assert s_end - b_end == pytest.approx(0.1)

    # the x-side gate closes one tick before autozero opens, the m-side gate one tick after
    for read, (az_begin, az_end) in zip(("h", "l"), model.AZ_LOW):
        x_begin, x_end = windows[f"rx_{read}"][0]
        m_begin, m_end = windows[f"rd_{read}"][0]
        assert az_begin - x_begin == pytest.approx(0.1)
        assert m_begin - az_begin == pytest.approx(0.1)
        assert x_end == pytest.approx(m_end)
        assert az_end - m_end == pytest.approx(0.1)

    # the HG precharge falls between the HG read and the LG read
    for pair in ("hr", "hs"):
        begin, end = windows[f"s_{pair}"][2]
        assert begin >= model.READ["rd_h"][1] and end <= model.READ["rx_l"][0]


def test_main_outside_signoff_fails_clearly():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "dualgain.model"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "not run by signoff" in proc.stderr


def test_knee_of_a_clipped_line():
    charges = [0, 10, 20, 30, 40, 50]
    outputs = [1.0, 0.9, 0.8, 0.799, 0.798, 0.797]
    assert records.knee(charges, outputs) == 20
    with pytest.raises(fit.FitError, match="does not fall"):
        records.knee(charges, [1.0, 0.9, 0.8, 0.7, 0.6, 0.5])
