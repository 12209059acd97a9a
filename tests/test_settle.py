"""CDS settling from waveforms"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dualgain import datasheet, fit, settle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
X0 = 1.2


def record(hg_tau, lg_tau, hg_step=0.8, lg_step=0.9, hg_hold=4.5e-6, gate_kick=0.0):
    """Return rows of two frames: a held HG read then a short LG read, a short HG read then a held LG read.

    Each x-side gate closes 0.15 us before its read, while autozero still holds out, and
    gate_kick lifts m for 50 ns there."""
    rd_h = [(2.0e-6, 2.0e-6 + hg_hold), (12.0e-6, 13.4e-6)]
    rd_l = [(8.0e-6, 9.4e-6), (14.0e-6, 18.5e-6)]
    rx_h = [(rise - 0.15e-6, fall) for rise, fall in rd_h]
    rx_l = [(rise - 0.15e-6, fall) for rise, fall in rd_l]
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
        gate = rx_h[0][0] <= t < rx_h[0][0] + 50e-9
        level = [VDD if any(a <= t < b for a, b in pulses) else 0.0
                 for pulses in (rx_h, rd_h, rx_l, rd_l)]
        rows.append([t, out, az, *level, X0 + (0.5 if kick else 0.0),
                     0.35 + (0.4 if kick else 0.0) + (gate_kick if gate else 0.0), VDD])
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


def test_peak_of_m_as_the_x_side_gate_closes():
    result = settle.figures(record(100e-9, 50e-9, gate_kick=1.2))
    assert result["m_peak_v"] == pytest.approx(1.55)
    assert result["t_settle_hg_us"] == pytest.approx(0.1 * math.log(1000), rel=0.01)


def test_a_read_without_its_x_side_gate_fails():
    rows = record(100e-9, 50e-9)
    for row in rows:
        row[settle.COLUMNS.index("rx_h")] = 0.0
    with pytest.raises(fit.FitError, match="x-side"):
        settle.figures(rows)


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


def control_table():
    """Return the column names and the (time in ns, levels) rows of the settle control table."""
    names, rows = None, []
    for line in (ROOT / "bench" / "settle_controls.txt").read_text().splitlines():
        fields = line.split()
        if line.startswith("* time"):
            names = fields[2:]
        elif fields and not line.startswith("*"):
            rows.append((int(fields[0].removesuffix("ns")),
                         [int(field.removesuffix("s")) for field in fields[1:]]))
    return names, rows


def test_control_table_follows_the_sequencer(tmp_path):
    names, rows = control_table()
    deck = (ROOT / "bench" / "settle.sp").read_text().replace("\n+", " ")
    vector = deck[deck.index("Acontrols [") + 11:].split("]")[0].split()
    assert [name.removesuffix("_d") for name in vector] == names

    samples = datasheet.timing(datasheet.icarus_dump(tmp_path))
    origin = datasheet.start_tick(samples)
    sequencer = {round((time - origin) / 100): levels for time, levels in samples}
    idle = {name: int(name in ("rst", "hdr", "az")) for name in names}

    def table_at(moment):
        return dict(zip(names, [levels for time, levels in rows if time <= moment][-1]))

    # frame A holds its HG read from tick 86 and frame B its LG read from tick 110, 33 ticks each
    for start, held in ((1350, 86), (16450, 110)):
        for tick in range(150):
            source = tick if tick < held else held - 1 if tick < held + 33 else tick - 33
            expected = idle if source > 112 else {name: sequencer[source][name] for name in names}
            assert table_at(start + 100 * tick + 50) == expected, f"tick {tick} of the frame at {start} ns"
