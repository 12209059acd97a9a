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


def test_records_and_the_gain_slope():
    records = model.read_records(CASES / "model_records.txt")
    assert [record["charge_e"] for record in records] == [0.0, 0.0, 10000.0]
    signals = model.high_signals(records)
    gain = fit.slope(0.0, signals[1], 10000.0, signals[2])
    assert gain == pytest.approx(24.26e-6)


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


def test_stimulus_keeps_sn_still_while_a_pair_tracks():
    lines = model.cds_stimulus(model.cycle_levels(1.82, 1.74, 0.25, 0.5), 1.8)
    source = next(line for line in lines if line.startswith("Vsn "))
    values = [float(field) for field in source[source.index("(") + 1:-1].split()]
    moments = values[0::2]
    assert all(b >= a for a, b in zip(moments, moments[1:]))
    for start in (model.CYCLE_START + number * model.CYCLE for number in range(3)):
        for begin, end in model.WINDOWS.values():
            inside = [t for t in moments if start + begin * 1e-6 <= t <= start + (end + 0.1) * 1e-6]
            assert not inside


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
