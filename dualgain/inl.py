"""Low-gain INL over the corner's own full scale"""

import sys
from pathlib import Path

from . import fit, frame, fullscale, spice

SHARES = [0.05 + 0.1 * step for step in range(10)]
PLATES = 5


def charges(full_scale):
    """Return the packets of the ten frames, 5 to 95 % of the full scale."""
    if not full_scale > 0:
        raise fit.FitError(f"full scale {full_scale} is not positive")
    return [round(full_scale * share) for share in SHARES]


def plate_measures(frames):
    """Return meas lines for the lowest level of each trim plate in the last frame."""
    start = frame.START + (frames - 1) * frame.PERIOD
    stop = frame.stop_time(frames)
    return [f"meas tran plate{bit}_min min v(xdut.plate{bit}) from={start:.4g} to={stop:.4g}"
            for bit in range(PLATES)]


def evaluate(log, packets, full_scale):
    """Return the INL in % of full scale and the lowest trim plate level from a frames log."""
    _, low = frame.signals(log, len(packets))
    inl = fit.inl_pct(packets, low, full_scale)
    plates = spice.values(log, [f"plate{bit}_min" for bit in range(PLATES)])
    return inl, min(plates.values()), low


def main():
    try:
        env = spice.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = env["SIGNOFF_NETLIST"]
        folder = Path(env["SIGNOFF_DIR"])

        # full scale of this corner and supply
        full_scale = fullscale.moved_charge(header, netlist, folder)

        # Run ten frames over it. The line fit takes out what a looser reltol moves in common,
        # and at ff the ten outputs moved by at most 0.12 mV of 1.08 V with reltol 1e-3.
        packets = charges(full_scale)
        deck = frame.deck(header, netlist, packets, fullscale.CODE, plate_measures(len(packets)),
                          title="dualgain low-gain linearity", options=frame.SLOPE_OPTIONS)
        log = spice.run(deck, folder, "inl_frames")
        inl, plate_min, low = evaluate(log, packets, full_scale)
    except (spice.SimulationError, fit.FitError, OSError) as error:
        print(f"INL failed: {error}", file=sys.stderr)
        return 1

    print(f"full_scale_ke = {full_scale / 1e3:.2f}")
    for number, signal in enumerate(low, 1):
        print(f"lg{number}_mv = {signal * 1e3:.3f}")
    print(f"inl_pct = {inl:.4f}")
    print(f"plate_min_v = {plate_min:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
