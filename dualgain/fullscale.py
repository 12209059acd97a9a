"""Low-gain full scale"""

import math
import sys
from pathlib import Path

from . import fit, frame, spice

CODE = 0
OVEREXPOSED = 1500000
LINE = (0.05, 0.5)
TOP = 0.99
TOLERANCE_PCT = 1.0
SEARCH_FRAMES = 3
CLOSE_PCT = 0.05


def line(charges, signals):
    """Return slope and intercept of the line through the first two points."""
    slope = fit.slope(charges[0], signals[0], charges[1], signals[1])
    if slope == 0:
        raise fit.FitError("the line through the check points is flat")
    return slope, signals[0] - slope * charges[0]


def deviation_pct(fitted, charge, signal, full_scale):
    """Return the signed deviation of one point from the line, in % of the full-scale signal."""
    slope, intercept = fitted
    if not full_scale > 0:
        raise fit.FitError(f"full scale {full_scale} is not positive")
    return 100.0 * (signal - (slope * charge + intercept)) / abs(slope * full_scale)


def estimate(points, margin=0.0):
    """Return the charge where the deviation reaches the tolerance, from the points run so far.

    Each point is (charge, |deviation| in % of its own charge's signal). The sag grows much
    faster than linearly near the top, close to a power of the charge, so the estimate is a
    straight line in log-log through the two points that bracket the tolerance, or through
    the bracket's outer end and the next point above it when the inner end has no sag. It is
    then kept the share margin of the bracket off either end."""
    inner = [point for point in points if point[1] <= TOLERANCE_PCT]
    outer = [point for point in points if point[1] > TOLERANCE_PCT]
    if not inner or not outer:
        raise fit.FitError("the search points do not bracket the tolerance")
    low = max(inner)
    high = min(outer)
    if not low[0] < high[0]:
        raise fit.FitError("the deviation falls again above a charge past the tolerance")
    pair = (low, high)
    if low[1] <= 0:
        above = sorted(point for point in outer if point[0] > high[0])
        pair = (high, above[0]) if above else None
    charge = None
    if pair and pair[0][1] > 0 and pair[1][1] != pair[0][1]:
        (q_a, e_a), (q_b, e_b) = pair
        power = math.log(e_b / e_a) / math.log(q_b / q_a)
        if power > 0:
            charge = q_a * (TOLERANCE_PCT / e_a) ** (1 / power)
    if charge is None:
        share = (TOLERANCE_PCT - low[1]) / (high[1] - low[1])
        charge = low[0] + share * (high[0] - low[0])
    width = high[0] - low[0]
    return min(max(charge, low[0] + margin * width), high[0] - margin * width)


def search(points, error_at, frames=SEARCH_FRAMES):
    """Return the charge where the deviation reaches the tolerance, with at most frames more runs.

    error_at(charge, number) runs frame number and returns its |deviation| in % of its own
    signal."""
    points = list(points)
    for number in range(1, frames + 1):
        charge = estimate(points, 0.05)
        error = error_at(charge, number)
        points.append((charge, error))
        if abs(error - TOLERANCE_PCT) < CLOSE_PCT:
            break
    return estimate(points)


def moved_charge(header, netlist, folder, name="fs_over"):
    """Return the charge, in electrons, moved with SN at 0.8 V or above in one overexposed frame."""
    _, _, moved = frame.moved(header, netlist, OVEREXPOSED, CODE, folder, name)
    if not 0 < moved < OVEREXPOSED:
        raise fit.FitError(f"moved charge {moved:.0f} e- is outside the packet")
    print(f"charge moved in the overexposed frame: {moved / 1e3:.1f} ke-", flush=True)
    return moved


def single_frame(header, netlist, folder, charge, name):
    """Return the LG signal of one frame of the given charge."""
    _, low = frame.run(header, netlist, [round(charge)], CODE, folder, name,
                       options=frame.SLOPE_OPTIONS)
    return low[0]


def main():
    try:
        env = spice.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = env["SIGNOFF_NETLIST"]
        folder = Path(env["SIGNOFF_DIR"])

        # find the charge moved with SN at 0.8 V or above
        moved = moved_charge(header, netlist, folder)

        # Check the line up to that charge, at 5 %, 50 %, 99 % and 100 % of it. At ff and 1.89 V
        # reltol 1e-3 moved the deviations by at most 0.03 % of full scale against 1e-4, in
        # half the time.
        charges = [round(moved * share) for share in LINE + (TOP, 1.0)]
        _, low = frame.run(header, netlist, charges, CODE, folder, "fs_check",
                           options=frame.SLOPE_OPTIONS)
        fitted = line(charges, low)
        transfer_top = deviation_pct(fitted, charges[2], low[2], moved)
        transfer_end = deviation_pct(fitted, charges[3], low[3], moved)
        print(f"deviation at 99 and 100 % of the moved charge: {transfer_top:.3f} and "
              f"{transfer_end:.3f} % of it", flush=True)

        if abs(transfer_end) <= TOLERANCE_PCT:
            full_scale = moved
            top = transfer_top
        else:
            # Search for the charge where out leaves the line by the tolerance, each point in
            # % of its own signal, with a fixed count of one-frame runs.
            points = [(charges[1], 0.0), (charges[2], abs(transfer_top) / TOP),
                      (charges[3], abs(transfer_end))]

            def error_at(charge, number):
                signal = single_frame(header, netlist, folder, charge, f"fs_search{number}")
                error = abs(deviation_pct(fitted, charge, signal, charge))
                print(f"deviation at {charge / 1e3:.1f} ke-: {error:.3f} % of its signal", flush=True)
                return error

            full_scale = search(points, error_at)

            # the top of the range in its own frame
            charge = TOP * full_scale
            signal = single_frame(header, netlist, folder, charge, "fs_top")
            top = deviation_pct(fitted, charge, signal, full_scale)
        print(f"full scale {full_scale / 1e3:.1f} ke-, deviation at 99 % of it: {top:.3f} % "
              "of full scale", flush=True)
    except (spice.SimulationError, fit.FitError, OSError) as error:
        print(f"full-scale run failed: {error}", file=sys.stderr)
        return 1

    print(f"moved_ke = {moved / 1e3:.2f}")
    print(f"fs_dev_pct = {transfer_end:.4f}")
    print(f"transfer_top_dev_pct = {transfer_top:.4f}")
    print(f"full_scale_ke = {full_scale / 1e3:.2f}")
    print(f"top_dev_pct = {top:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
