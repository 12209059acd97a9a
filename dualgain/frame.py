"""Whole-channel frames for command testbenches"""

import math

from . import spice

START = 1.3e-6
PERIOD = 12e-6
FRAME = 11.6e-6
PD_UNIT = 1e5
CLOCK_PERIOD = 100e-9

# Let the step grow past the print step where the channel is quiet. ngspice otherwise caps
# it at the print step, and a 2 ns cap costs about a sixth of a frame's run time for 0.03 mV.
MAX_STEP = "10n"
OPTIONS = ".options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear"

# Slopes between frames, such as the gain ratio, move by about 0.01 % with reltol 1e-3,
# while absolute levels move by about 0.5 mV. A run that only takes slopes can use it.
SLOPE_OPTIONS = ".options reltol=1e-3 vntol=1e-7 abstol=1e-13 method=gear"


def stop_time(frames):
    return START + (frames - 1) * PERIOD + FRAME


def clocks(frames):
    """Return the sequencer clock cycles that cover the run."""
    return math.ceil(stop_time(frames) / CLOCK_PERIOD) + 1


def measures(frames):
    """Return meas lines for the reset level X0 and the output of each pair in each frame."""
    lines = []
    for frame in range(1, frames + 1):
        lines += [
            f"meas tran x0h{frame} find v(out) when v(az)=0.9 fall={2 * frame - 1}",
            f"meas tran outh{frame} find v(out) when v(valid_h)=0.9 fall={frame}",
            f"meas tran x0l{frame} find v(out) when v(az)=0.9 fall={2 * frame}",
            f"meas tran outl{frame} find v(out) when v(valid_l)=0.9 fall={frame}",
        ]
    return lines


def photodiodes(packets):
    """Return one photodiode for each packet, collecting early in its own frame.

    Only the first couples tx to SN, so the coupling is counted once. A frame has no
    photodiode beyond its packets, because an idle instance still costs time at every step."""
    lines = []
    for frame, packet in enumerate(packets):
        start = START + frame * PERIOD + 0.2e-6
        coupling = "" if frame == 0 else " ctx=1e-21"
        lines.append(f"Xpd{frame + 1} sn tx 0 pd_model packet={packet} t_exp0={start:.4g}"
                     f" t_exp1={start + 2e-6:.4g}{coupling}")
    return lines


def deck(header, netlist, packets, code, extra=(), title="dualgain frames", options=OPTIONS):
    """Return a deck that runs one frame for each packet at one trim code."""
    frames = len(packets)
    lines = [f"* {title}", header, f".include {netlist}",
             spice.inline(spice.ROOT / "bench/channel_tb.inc"), options,
             f".param seq_clocks={clocks(frames)} code={code} seq_start={START} seq_period={PERIOD}"]
    lines += photodiodes(packets)
    lines += [".control", "set noaskquit", f"tran 2n {stop_time(frames):.4g} 0 {MAX_STEP}"]
    lines += measures(frames)
    lines += list(extra)
    lines += [".endc", ".end"]
    return "\n".join(lines)


def signals(log, frames):
    """Return the HG and LG CDS signals (X0 minus out, in V) of each frame."""
    names = []
    for frame in range(1, frames + 1):
        names += [f"x0h{frame}", f"outh{frame}", f"x0l{frame}", f"outl{frame}"]
    value = spice.values(log, names)
    high = [value[f"x0h{k}"] - value[f"outh{k}"] for k in range(1, frames + 1)]
    low = [value[f"x0l{k}"] - value[f"outl{k}"] for k in range(1, frames + 1)]
    return high, low


def run(header, netlist, packets, code, folder, name, options=OPTIONS):
    log = spice.run(deck(header, netlist, packets, code, options=options), folder, name)
    return signals(log, len(packets))


def moved(header, netlist, packet, code, folder, name):
    """Run one frame and return its signals and the charge, in electrons, that left the photodiode."""
    extra = [f"meas tran moved_end find v(xpd1.moved) at={stop_time(1) - 0.1e-6:.4g}"]
    log = spice.run(deck(header, netlist, [packet], code, extra), folder, name)
    high, low = signals(log, 1)
    charge = spice.values(log, ["moved_end"])["moved_end"] * PD_UNIT
    return high[0], low[0], charge
