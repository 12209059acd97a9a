"""Simulator output, frames, INL log and noise"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dualgain import fit, frame, noise, plot, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_values_read_numbers():
    log = "gain = 2.5e-05\nratio=20.1\n"
    assert spice.values(log, ["gain", "ratio"]) == {"gain": 2.5e-05, "ratio": 20.1}


def test_values_missing_fails():
    with pytest.raises(spice.SimulationError, match="no value for ratio"):
        spice.values("gain = 1\n", ["ratio"])


def test_values_garbled_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.values("ratio = abc\n", ["ratio"])


def test_frame_signals_are_x0_minus_out():
    high, low = frame.signals((CASES / "frames_two.log").read_text(), 2)
    assert high[0] == pytest.approx(1.0e-3)
    assert high[1] == pytest.approx(0.55)
    assert low[0] == pytest.approx(-1.0e-3)
    assert low[1] == pytest.approx(0.0265)
    # out falls with light, so a bright frame gives a positive signal
    assert high[1] > high[0] and low[1] > low[0]


def test_frame_garbled_log_fails():
    with pytest.raises(spice.SimulationError):
        frame.signals((CASES / "frames_garbled.log").read_text(), 1)


def test_frame_measures_use_the_right_edges():
    lines = frame.measures(2)
    assert "meas tran x0h2 find v(out) when v(az)=0.9 fall=3" in lines
    assert "meas tran x0l2 find v(out) when v(az)=0.9 fall=4" in lines
    assert "meas tran outh2 find v(out) when v(valid_h)=0.9 fall=2" in lines


def test_cds_weight():
    assert noise.cds_weight(0.0, 1e-6) == pytest.approx(0.0)
    assert noise.cds_weight(0.5e6, 1e-6) == pytest.approx(4.0)
    assert noise.cds_weight(1e6, 1e-6) == pytest.approx(0.0, abs=1e-12)


def test_integrate_flat_spectrum():
    rows = spice.table(CASES / "spectrum_flat.txt", 2)
    power = noise.integrate([(row[0], row[1]) for row in rows])
    assert power == pytest.approx(1e-16 * (1e6 - 1.0), rel=1e-9)


def test_integrate_weighted_low_frequency_is_suppressed():
    rows = [(f, 1e-6) for f in (1.0, 2.0, 3.0)]
    assert noise.integrate(rows, 1.5e-6) < 1e-20
    with pytest.raises(fit.FitError):
        noise.integrate([(2.0, 1.0), (1.0, 1.0)])


def test_table_garbled_fails():
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.table(CASES / "spectrum_garbled.txt", 2)
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.table(CASES / "no_such_file.txt", 2)


def test_hold_capacitance_from_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'parameters_cap_high.spice'}\n")
    value = noise.hold_capacitance(CASES / "sh_netlist.spice", header)
    # four units in the extracted forms, one of them with its plates the other way round
    expected = 4 * 2.23e-15 * (7.76 + 0.245) ** 2
    assert value == pytest.approx(expected, rel=1e-9)
    # the LG reset capacitor is one unit only
    lone = noise.hold_capacitance(CASES / "sh_netlist.spice", header, "lr_top", "lr_bot")
    assert lone == pytest.approx(expected / 4, rel=1e-9)


def test_hold_capacitance_without_its_net_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'parameters_cap_high.spice'}\n")
    with pytest.raises(spice.SimulationError, match="between hs_top and hs_bot"):
        noise.hold_capacitance(CASES / "sh_netlist.spice", header, "hs_top", "hs_bot")


def test_hold_capacitance_without_cell_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'parameters_cap_high.spice'}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(spice.SimulationError, match="dg_sh_caps"):
        noise.hold_capacitance(netlist, header)


def test_corner_header_replaces_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -20\n.param vdd=1.71\n.include x.spice\n")
    text = spice.corner_header(header, 1.8, 27.0)
    assert ".temp 27.0" in text and ".param vdd=1.8" in text and ".include x.spice" in text


def run_module(module, env_extra):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_noise_and_fullscale_outside_signoff_fail():
    for module in ("dualgain.noise", "dualgain.fullscale", "dualgain.inl"):
        proc = run_module(module, {})
        assert proc.returncode != 0
        assert "not run by signoff" in proc.stderr


def test_plot_reads_waveforms_and_fails_on_garbage(tmp_path):
    good = tmp_path / "frame.txt"
    good.write_text("time v(out)\n0 1.2\n1e-6 1.1\n")
    assert plot.read(good)["v(out)"] == [1.2, 1.1]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(out)\n0 1.2 3\n")
    with pytest.raises(spice.SimulationError):
        plot.read(bad)


def test_plot_needs_every_read_gate(tmp_path):
    names = ["time"] + [name for _, panel in plot.PANELS for name in panel]
    assert "v(rx_h)" in names and "v(rx_l)" in names
    plot.check({name: [0.0] for name in names})
    with pytest.raises(spice.SimulationError, match="lacks v\\(rx_l\\)"):
        plot.check({name: [0.0] for name in names if name != "v(rx_l)"})


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run("* empty\n.end\n", tmp_path, "empty")


def test_noise_phases_hold_the_right_switches():
    track = noise.controls("track")
    assert "Rs_hr high s_hr 1k" in track and "Rb_hr high b_hr 1k" in track
    assert "Rrd_h low rd_h 1k" in track and "Rs_hs low s_hs 1k" in track
    assert "Rrx_h low rx_h 1k" in track
    autozero = noise.controls("az")
    assert "Raz high az 1k" in autozero and "Rrx_h high rx_h 1k" in autozero
    assert "Rrd_h low rd_h 1k" in autozero and "Rrx_l low rx_l 1k" in autozero
    read = noise.controls("read")
    assert "Rrd_h high rd_h 1k" in read and "Rrx_h high rx_h 1k" in read and "Raz low az 1k" in read
    assert "Rrx_l low rx_l 1k" in read and "Rrd_l low rd_l 1k" in read
    assert len(autozero) == len(noise.CONTROLS) == 15


def test_moved_electrons_from_two_frames():
    # 6 fF on SN: 26.7 uV per electron; a dark fall of 0.267 mV is 10 e- leaving SN
    per_electron = 1.602176634e-19 / 6e-15
    dark = 10 * per_electron
    bright = dark + 10000 * per_electron
    assert noise.moved_electrons(dark, bright, 10000) == pytest.approx(10.0, rel=1e-9)
    # SN rising in the dark is charge arriving, with the opposite sign
    assert noise.moved_electrons(-dark, bright - 2 * dark, 10000) == pytest.approx(-10.0, rel=1e-9)


def test_moved_electrons_needs_a_falling_sn():
    with pytest.raises(fit.FitError, match="does not fall"):
        noise.moved_electrons(1e-3, 1e-3, 10000)
    with pytest.raises(fit.FitError, match="does not fall"):
        noise.moved_electrons(0.3, 0.1, 10000)


def test_sn_measures_use_each_frame_sample_edge():
    lines = noise.sn_measures(2)
    # the search starts past each frame's precharge, inside its LG reset step
    assert "meas tran snr1 find v(sn) when v(b_hr)=0.9 fall=1 td=2.9e-06" in lines
    assert "meas tran sns2 find v(sn) when v(b_hs)=0.9 fall=1 td=1.49e-05" in lines


def test_noise_controls_drive_every_switch_of_the_channel():
    text = (ROOT / "bench" / "noise_tb.inc").read_text().replace("\n+", " ")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    instance = next(line for line in lines if line.lower().startswith("xdut"))
    pins = set(instance.split()[1:-1])
    driven = {net for line in lines if line is not instance for net in line.split()[1:3]}
    assert pins - driven - {"0"} == set(noise.CONTROLS)
