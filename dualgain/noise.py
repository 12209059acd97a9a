"""High-gain read noise estimate"""

import math
import re
import sys
from pathlib import Path

from . import fit, frame, spice

BOLTZMANN = 1.380649e-23
CDS_TIME = 1.5e-6
READ_TIME = 1.2e-6
GAIN_PACKETS = (0, 10000)
SAMPLES_AFTER = 1.6e-6


def cds_weight(frequency, interval):
    """Return the power weight of a difference of two samples taken an interval apart."""
    return 2.0 * (1.0 - math.cos(2.0 * math.pi * frequency * interval))


def integrate(rows, interval=None, scale=1.0):
    """Integrate a spectral density (frequency, V/rtHz) by trapezoids, with CDS weighting if given."""
    if len(rows) < 2:
        raise fit.FitError("a spectrum needs two or more points")
    total = 0.0
    for (f0, s0), (f1, s1) in zip(rows, rows[1:]):
        if f1 <= f0:
            raise fit.FitError("spectrum frequencies are not rising")
        p0, p1 = s0 * s0, s1 * s1
        if interval is not None:
            p0 *= scale * cds_weight(f0, interval)
            p1 *= scale * cds_weight(f1, interval)
        total += 0.5 * (p0 + p1) * (f1 - f0)
    return total


def mim_parameters(header):
    """Return the MIM area capacitance and width offset of the corner that the header loads."""
    text = Path(header).read_text()
    match = re.search(r"(\S*parameters_cap_\w+\.spice)", text)
    if not match:
        raise spice.SimulationError("header names no capacitor parameter file")
    params = Path(match.group(1)).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", params)
        if not found:
            raise spice.SimulationError(f"{name} not found in {match.group(1)}")
        values[name] = float(found.group(1)) + float(found.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def length_um(text):
    """Return a device length in um from a netlist value such as 7.76, 7.76u or 7.76e-06."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text.strip(), re.I)
    if not match:
        raise spice.SimulationError(f"device length is not a number: {text}")
    value = float(match.group(1))
    if match.group(2):
        return value
    return value * 1e6 if value < 1e-3 else value


def hold_capacitance(netlist, header, top="hr_top", bottom="hr_bot"):
    """Return the MIM capacitance between the plates of one hold capacitor of dg_sh_caps."""
    text = Path(netlist).read_text().replace("\n+", " ")
    block = re.search(r"^\s*\.subckt\s+dg_sh_caps\b(.*?)^\s*\.ends", text, re.S | re.I | re.M)
    if not block:
        raise spice.SimulationError("netlist has no dg_sh_caps")
    area, offset = mim_parameters(header)
    total = 0.0
    for line in block.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or not re.search(r"cap_mim_m3_1$", fields[3], re.I):
            continue
        if {fields[1].lower(), fields[2].lower()} != {top, bottom}:
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(fields[4:]).lower()))
        if "w" not in values or "l" not in values:
            raise spice.SimulationError(f"MIM device without w and l: {line.strip()}")
        count = float(values.get("mf", values.get("m", "1")))
        total += count * area * (length_um(values["w"]) + offset) * (length_um(values["l"]) + offset)
    if total == 0:
        raise spice.SimulationError(f"dg_sh_caps has no cap_mim_m3_1 between {top} and {bottom}")
    return total


PROBES = {"track": "v(xdut.col)", "az": "v(out)", "read": "v(out)"}
CONTROLS = ("rst", "hdr", "s_lr", "s_hr", "s_hs", "s_ls", "b_lr", "b_hr", "b_hs", "b_ls",
            "az", "rx_h", "rd_h", "rx_l", "rd_l")

# The HG pair's x-side gate closes one tick before autozero opens, so x is sampled with the
# HG reset capacitor on it, and the read has both HG read gates closed.
ASSERTED = {"track": ("s_hr", "b_hr", "az"), "az": ("az", "rx_h"), "read": ("rx_h", "rd_h")}
TRANSFER = "mag((v(xdut.hr_top) - v(xdut.hr_bot)) / v(xdut.col))"


def controls(phase):
    """Return the static control lines of one phase, each through the sequencer's 1 kohm."""
    return [f"R{name} {'high' if name in ASSERTED[phase] else 'low'} {name} 1k" for name in CONTROLS]


def noise_deck(header, netlist, phase, sn_level):
    """Return a .noise deck of the channel held in one phase by static controls, SN at its HG level."""
    lines = [f"* dualgain noise, {phase} phase", header, f".include {netlist}",
             f".param sn_level={sn_level:.4f}",
             spice.inline(spice.ROOT / "bench/noise_tb.inc"), *controls(phase),
             ".control", "set noaskquit", "op",
             f"noise {PROBES[phase]} vsn dec 20 10 1g",
             "setplot noise1",
             "wrdata spectrum.txt onoise_spectrum"]
    if phase == "track":
        lines += ["ac dec 20 10 1g", f"let transfer = {TRANSFER}", "wrdata transfer.txt transfer"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def spectrum(header, netlist, phase, folder, sn_level):
    """Return the output noise density of one phase; in track, as it reaches the hold capacitor."""
    spice.run(noise_deck(header, netlist, phase, sn_level), folder / phase, f"noise_{phase}")
    rows = spice.table(folder / phase / "spectrum.txt", 2)
    if phase != "track":
        return [(row[0], row[1]) for row in rows]
    transfer = spice.table(folder / phase / "transfer.txt", 2)
    if len(transfer) != len(rows) or any(abs(a[0] / b[0] - 1) > 1e-6 for a, b in zip(rows, transfer)):
        raise spice.SimulationError("noise and transfer frequencies differ")
    return [(row[0], row[1] * gain[1]) for row, gain in zip(rows, transfer)]


def sn_measures(frames):
    """Return meas lines for SN at the end of the HG reset and HG signal samples of each frame.

    SN is read as each bottom-plate switch opens, one tick before its top-plate switch. The
    top-plate switch's opening kicks the column and, through the follower, SN by a few mV that
    differ between the reset and signal plates' gates, and it moves no charge onto SN. The plate
    precharges also pulse b_hr and b_hs, at the start of the frame and after the HG read. Their
    first pulse ends 0.75 us after the start pulse and the HG reset sample 2.85 us after it, so
    each frame's edges are searched from 1.6 us on."""
    lines = []
    for number in range(1, frames + 1):
        after = frame.START + (number - 1) * frame.PERIOD + SAMPLES_AFTER
        lines += [f"meas tran snr{number} find v(sn) when v(b_hr)=0.9 fall=1 td={after:.4g}",
                  f"meas tran sns{number} find v(sn) when v(b_hs)=0.9 fall=1 td={after:.4g}"]
    return lines


def moved_electrons(drop_dark, drop_bright, packet):
    """Return the charge, in electrons, that leaves SN between the HG samples of a dark frame.

    drop_dark and drop_bright are the falls of SN between the two samples in a dark frame and in
    a frame with the packet, so the packet alone gives the volts per electron on SN."""
    per_electron = (drop_bright - drop_dark) / packet
    if not per_electron > 0:
        raise fit.FitError(f"SN does not fall with the packet: {per_electron:g} V per electron")
    return drop_dark / per_electron


def main():
    try:
        env = spice.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"))
        header_path = env["SIGNOFF_HEADER"]
        netlist = env["SIGNOFF_NETLIST"]
        folder = Path(env["SIGNOFF_DIR"])
        kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
        header = Path(header_path).read_text()

        # HG gain at out and the charge moved on SN, from a dark frame and a lit one
        log = spice.run(frame.deck(header, netlist, GAIN_PACKETS, 16, sn_measures(2)),
                        folder, "noise_gain")
        high, _ = frame.signals(log, 2)
        gain = fit.slope(GAIN_PACKETS[0], high[0], GAIN_PACKETS[1], high[1])
        if gain <= 0:
            raise fit.FitError(f"HG gain is not positive: {gain}")
        level = spice.values(log, ["snr1", "sns1", "snr2", "sns2"])
        moved = moved_electrons(level["snr1"] - level["sns1"], level["snr2"] - level["sns2"],
                                GAIN_PACKETS[1] - GAIN_PACKETS[0])
        sn_level = level["snr1"]
        print(f"SN at the HG reset sample: {sn_level:.4f} V, charge moved on SN between the HG "
              f"samples of the dark frame: {moved:.1f} e-", flush=True)

        # follower, sink and bias through the sampling switch, two samples
        track = integrate(spectrum(header, netlist, "track", folder, sn_level), CDS_TIME)
        print(f"column noise sampled twice: {math.sqrt(track) * 1e6:.1f} uV", flush=True)

        # amplifier at az and read
        autozero = integrate(spectrum(header, netlist, "az", folder, sn_level), READ_TIME, 0.5)
        read = integrate(spectrum(header, netlist, "read", folder, sn_level), READ_TIME, 0.5)
        print(f"az sample on x: {math.sqrt(autozero) * 1e6:.1f} uV, "
              f"read: {math.sqrt(read) * 1e6:.1f} uV", flush=True)

        # kT/C of the two HG hold capacitors
        hold = hold_capacitance(netlist, header_path)
        sampling = 2.0 * BOLTZMANN * kelvin / hold
        print(f"kT/C of two {hold * 1e15:.0f} fF samples: {math.sqrt(sampling) * 1e6:.1f} uV", flush=True)
    except (spice.SimulationError, fit.FitError, OSError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1

    # The shot noise of N electrons that cross onto or off SN is the square root of N.
    parts = {name: math.sqrt(power) / gain for name, power in
             (("column", track), ("az", autozero), ("read", read), ("ktc", sampling))}
    parts["sn"] = math.sqrt(abs(moved))
    print("hg_noise_e is an estimate from .noise, kT/C and the shot noise of the charge moved "
          "on SN, not a periodic noise analysis")
    print(f"hg_gain_uv = {gain * 1e6:.3f}")
    print(f"sn_level_v = {sn_level:.4f}")
    print(f"sn_moved_e = {moved:.2f}")
    for name, value in parts.items():
        print(f"{name}_e = {value:.2f}")
    print(f"hg_noise_e = {math.sqrt(sum(value ** 2 for value in parts.values())):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
