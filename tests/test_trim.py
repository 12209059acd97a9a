"""Trim code choice"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from dualgain import fit, spice, trim

ROOT = Path(__file__).resolve().parent.parent


CASES = ROOT / "tests" / "cases"


def capacitance_tt():
    log = (CASES / "lg_capacitance_tt.log").read_text()
    names = [f"c_lg_{code}" for code in range(trim.CODES)]
    value = spice.values(log, names)
    return [value[name] for name in names]


def test_pick_keeps_mid_code_on_target():
    assert trim.nearest(trim.predict(20.0, capacitance_tt())) == 16


def test_pick_moves_the_right_way():
    # a high ratio needs less HDR capacitance, so a lower code
    assert trim.nearest(trim.predict(21.0, capacitance_tt())) < 16
    assert trim.nearest(trim.predict(19.0, capacitance_tt())) > 16


def test_two_ratios_at_typical():
    # tt seen here: 21.155 at code 16, 19.864 at code 10 and 20.074 at code 11
    capacitance = capacitance_tt()
    assert trim.nearest(trim.predict(21.1547, capacitance)) == 10
    expected = trim.predict_two(21.1547, 10, 19.8641, capacitance)
    assert expected[16] == pytest.approx(21.1547)
    assert expected[10] == pytest.approx(19.8641)
    assert expected[11] == pytest.approx(20.0737, rel=2e-4)
    assert trim.nearest(expected) == 11


def test_two_ratios_at_mid_code_fall_back_to_one():
    capacitance = capacitance_tt()
    assert trim.predict_two(20.0, 16, 20.0, capacitance) == trim.predict(20.0, capacitance)


def test_pick_clips_at_the_ends():
    assert trim.nearest(trim.predict(10.0, capacitance_tt())) == 31
    assert trim.nearest(trim.predict(40.0, capacitance_tt())) == 0


def test_pick_refuses_bad_inputs():
    capacitance = capacitance_tt()
    with pytest.raises(fit.FitError):
        trim.predict(0.0, capacitance)
    with pytest.raises(fit.FitError):
        trim.predict(20.0, capacitance[:31])
    swapped = list(capacitance)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(fit.FitError):
        trim.predict(20.0, swapped)
    with pytest.raises(fit.FitError):
        trim.predict_two(21.0, 10, -1.0, capacitance)


def test_main_outside_signoff_fails_clearly():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "dualgain.trim"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "not run by signoff" in proc.stderr
    assert "ratio_err_pct" not in proc.stdout
