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


def flat_fields(hg_gain=22e-6, lg_gains=(1.1e-6, 1.2e-6, 1.3e-6, 1.0e-6)):
    """Return the verification packets and signals, with one LG slope for each packet pair."""
    packets = trim.VERIFY_FIELDS
    high = [hg_gain * min(packet, 41000) for packet in packets]
    low = [0.0]
    for gain, (first, second) in zip(lg_gains, zip(packets, packets[1:])):
        low.append(low[-1] + gain * (second - first))
    return packets, high, low


def test_kink_and_merge_take_their_own_packet_pairs():
    signal = trim.by_packet(*flat_fields())
    # below the clip 1.1, from 60 to 150 ke- 1.3, from 150 to 400 ke- 1.0 uV/e-
    assert trim.ratio(signal) == pytest.approx(20.0)
    assert trim.kink_pct(signal) == pytest.approx(100 * (1.3 / 1.1 - 1))
    assert trim.merge_ratio(signal) == pytest.approx(22.0)
    assert trim.signed_error_pct(trim.merge_ratio(signal)) == pytest.approx(10.0)


def test_kink_keeps_its_sign():
    # the review's case at tt: 1.162 below and 1.265 uV/e- above the clip
    rising = trim.by_packet(*flat_fields(lg_gains=(1.162e-6, 1.2e-6, 1.265e-6, 1.265e-6)))
    falling = trim.by_packet(*flat_fields(lg_gains=(1.265e-6, 1.2e-6, 1.162e-6, 1.162e-6)))
    assert trim.kink_pct(rising) == pytest.approx(8.864, abs=1e-3)
    assert trim.kink_pct(falling) == pytest.approx(-8.142, abs=1e-3)
    assert trim.signed_error_pct(19.0) == pytest.approx(-5.0)


def test_kink_and_merge_need_their_frames():
    packets, high, low = flat_fields()
    signal = trim.by_packet(packets[:2], high[:2], low[:2])
    assert trim.ratio(signal) == pytest.approx(20.0)
    with pytest.raises(fit.FitError, match="no frame of 60000"):
        trim.kink_pct(signal)
    with pytest.raises(fit.FitError, match="no frame of 150000"):
        trim.merge_ratio(signal)
    with pytest.raises(fit.FitError, match="signals for 5 packets"):
        trim.by_packet(packets, high[:4], low)
    with pytest.raises(fit.FitError, match="same packet"):
        trim.by_packet((5000, 5000), high[:2], low[:2])
