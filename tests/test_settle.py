"""CDS settling from waveforms"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dualgain import fit, settle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
X0 = 1.2


def record(hg_tau, lg_tau, hg_step=0.8, lg_step=0.9, hg_hold=4.5e-6):
    """Return rows of two frames: a held HG read then a short LG read, a short HG read then a held LG read."""
    rd_h = [(2.0e-6, 2.0e-6 + hg_hold), (12.0e-6, 13.4e-6)]
    rd_l = [(8.0e-6, 9.4e-6), (14.0e-6, 18.5e-6)]
    az_low = [(1.9e-6, rd_h[0][1] + 0.1e-6), (7.9e-6, 9.5e-6), (11.9e-6, 13.5e-6), (13.9e-6, 18.6e-6)]
    steps = [(rd_h[0][0], hg_step, hg_tau), (rd_l[0][0], 0.05, 20e-9),
             (rd_h[1][0], 1.1, 20e-9), (rd_l[1][0], lg_step, lg_tau)]
    rows = []
    for k in range(19001):
        t = k * 1e-9
        az = 0.0 if any(a <= t < b for a, b in az_low) else VDD
        out = X0
        for (rise, step, tau), (low, high) in zip(steps, az_low):
            if rise <= t < high:
                out = X0 - step * (1.0 - math.exp(-(t - rise) / tau))
        kick = rd_h[0][0] <= t < rd_h[0][0] + 50e-9
        rows.append([t, out, az,
                     VDD if any(a <= t < b for a, b in rd_h) else 0.0,
                     VDD if any(a <= t < b for a, b in rd_l) else 0.0,
                     X0 + (0.5 if kick else 0.0), 0.35 + (0.4 if kick else 0.0), VDD])
    return rows


def test_exponential_settles_in_tau_times_ln_1000():
    result = settle.figures(record(100e-9, 50e-9))
    assert result["t_settle_hg_us"] == pytest.approx(0.1 * math.log(1000), rel=0.01)
    assert result["t_settle_lg_us"] == pytest.approx(0.05 * math.log(1000), rel=0.01)
    assert result["hg_step_v"] == pytest.approx(0.8, rel=1e-4)
    assert result["lg_step_v"] == pytest.approx(0.9, rel=1e-4)


def test_worse_read_wins_in_both_orders():
    slow_lg = settle.figures(record(100e-9, 200e-9))
    slow_hg = settle.figures(record(200e-9, 100e-9))
    assert slow_lg["t_settle_us"] == pytest.approx(slow_lg["t_settle_lg_us"])
    assert slow_hg["t_settle_us"] == pytest.approx(slow_hg["t_settle_hg_us"])
    assert slow_lg["t_settle_us"] == pytest.approx(0.2 * math.log(1000), rel=0.01)
    assert slow_hg["t_settle_us"] == pytest.approx(0.2 * math.log(1000), rel=0.01)


def test_a_slow_read_prints_past_two_us():
    result = settle.figures(record(400e-9, 50e-9))
    assert result["t_settle_us"] == pytest.approx(0.4 * math.log(1000), rel=0.01)
    assert result["t_settle_us"] > 2.0


def test_peaks_of_x_and_m_in_the_held_hg_read():
    result = settle.figures(record(100e-9, 50e-9))
    assert result["x_peak_v"] == pytest.approx(1.7)
    assert result["x_over_vdd_v"] == pytest.approx(1.7 - VDD)
    assert result["m_peak_v"] == pytest.approx(0.75)
    assert result["m_min_v"] == pytest.approx(0.35)


def test_a_read_not_held_fails():
    with pytest.raises(fit.FitError, match="0 reads held"):
        settle.figures(record(100e-9, 50e-9, hg_hold=1.4e-6))


def test_a_flat_read_fails():
    with pytest.raises(fit.FitError, match="no step"):
        settle.figures(record(100e-9, 50e-9, hg_step=0.0))


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "dualgain.settle"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    rows = record(100e-9, 300e-9)
    (tmp_path / "settle.txt").write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    proc = run_post(tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert "t_settle_us = 2.07" in proc.stdout
    assert "m_peak_v = 0.75" in proc.stdout


def test_post_fails_on_missing_or_garbled_record(tmp_path):
    proc = run_post(tmp_path)
    assert proc.returncode != 0 and "missing" in proc.stderr
    (tmp_path / "settle.txt").write_text((CASES / "settle_garbled.txt").read_text())
    proc = run_post(tmp_path)
    assert proc.returncode != 0 and "garbled" in proc.stderr
    assert "t_settle_us" not in proc.stdout
