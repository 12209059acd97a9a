"""Low-gain full scale"""

import sys
from pathlib import Path

from . import fit, frame, spice

CODE = 0
OVEREXPOSED = 1500000
CHECKS = (0.05, 0.5, 1.0)
TOLERANCE_PCT = 1.0


def deviation_pct(charges, signals):
    """Return the deviation of the last point from the line through the first two, in % of its signal."""
    slope = fit.slope(charges[0], signals[0], charges[1], signals[1])
    expected = signals[0] + slope * (charges[2] - charges[0])
    span = slope * charges[2]
    if span == 0:
        raise fit.FitError("the line through the check points is flat")
    return 100.0 * abs(signals[2] - expected) / abs(span)


def moved_charge(header, netlist, folder, name="fs_over"):
    """Return the charge, in electrons, moved with SN at 0.8 V or above in one overexposed frame."""
    _, _, moved = frame.moved(header, netlist, OVEREXPOSED, CODE, folder, name)
    if not 0 < moved < OVEREXPOSED:
        raise fit.FitError(f"moved charge {moved:.0f} e- is outside the packet")
    print(f"charge moved in the overexposed frame: {moved / 1e3:.1f} ke-", flush=True)
    return moved


def main():
    try:
        env = spice.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = env["SIGNOFF_NETLIST"]
        folder = Path(env["SIGNOFF_DIR"])

        # find the charge moved with SN at 0.8 V or above
        moved = moved_charge(header, netlist, folder)

        # confirm the line up to that charge
        charges = [round(moved * share) for share in CHECKS]
        _, low = frame.run(header, netlist, charges, CODE, folder, "fs_check")
        deviation = deviation_pct(charges, low)
        print(f"deviation at full scale: {deviation:.3f} % of full scale", flush=True)
    except (spice.SimulationError, fit.FitError, OSError) as error:
        print(f"full-scale run failed: {error}", file=sys.stderr)
        return 1

    print(f"moved_ke = {moved / 1e3:.2f}")
    print(f"fs_dev_pct = {deviation:.4f}")
    if deviation > TOLERANCE_PCT:
        print("the low-gain output leaves the line before the moved charge, so no full scale is confirmed")
        print("full_scale_ke = 0")
    else:
        print(f"full_scale_ke = {moved / 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
