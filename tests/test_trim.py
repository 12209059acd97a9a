"""Trim code choice"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from dualgain import fit, trim

ROOT = Path(__file__).resolve().parent.parent


def test_pick_keeps_mid_code_on_target():
    assert trim.pick(20.0) == 16


def test_pick_moves_the_right_way():
    # a high ratio needs less HDR capacitance, so a lower code
    assert trim.pick(21.0) == 16 + round((20.0 / 21.0 - 1.0) / trim.STEP)
    assert trim.pick(21.0) < 16
    assert trim.pick(19.0) > 16
    assert trim.pick(19.0) == 16 + round((20.0 / 19.0 - 1.0) / trim.STEP)


def test_pick_is_one_step_per_percent():
    assert trim.pick(20.0 / (1 + trim.STEP)) == 17
    assert trim.pick(20.0 / (1 - trim.STEP)) == 15
    assert trim.pick(20.0 / (1 + 2 * trim.STEP)) == 18


def test_pick_clips_at_the_ends():
    assert trim.pick(10.0) == 31
    assert trim.pick(40.0) == 0
    with pytest.raises(fit.FitError):
        trim.pick(0.0)


def test_main_outside_signoff_fails_clearly():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "dualgain.trim"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "not run by signoff" in proc.stderr
    assert "ratio_err_pct" not in proc.stdout


def test_measured_step_from_two_codes():
    # slow corner seen here: 20.683 at code 16 and 20.167 at code 13
    step = trim.measured_step(20.683, 20.167, 13)
    assert step == pytest.approx((20.167 / 20.683 - 1.0) / -3.0)
    assert 0.008 < step < 0.009
    assert trim.pick(20.167, step, code=13) == 12


def test_measured_step_refuses_what_it_cannot_see():
    assert trim.measured_step(20.5, 20.1, 16) is None
    # a ratio that moved against the code gives no step
    assert trim.measured_step(20.5, 20.9, 13) is None


def test_pick_from_another_code():
    assert trim.pick(19.0, 0.01, code=10) == 10 + round((20.0 / 19.0 - 1.0) / 0.01)
    with pytest.raises(fit.FitError):
        trim.pick(20.0, 0.0)
