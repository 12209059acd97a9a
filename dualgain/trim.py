"""Gain-ratio trim procedure"""

import sys
from pathlib import Path

from . import fit, frame, spice

TARGET = 20.0
MID_CODE = 16
CODES = 32
STEP = 0.0095
FIELDS = (5000, 25000)
TRIM_VDD = 1.8
TRIM_TEMP = 27.0


def pick(ratio, step=STEP, target=TARGET, code=MID_CODE):
    """Return the code that brings a ratio measured at a code nearest the target."""
    if ratio <= 0:
        raise fit.FitError("the measured ratio is not positive")
    if step <= 0:
        raise fit.FitError("the ratio step of one code is not positive")
    code = code + round((target / ratio - 1.0) / step)
    return min(max(code, 0), CODES - 1)


def measured_step(ratio_mid, ratio_code, code):
    """Return the ratio change of one code, as a share, seen between mid code and a picked code."""
    if code == MID_CODE or ratio_mid <= 0:
        return None
    step = (ratio_code / ratio_mid - 1.0) / (code - MID_CODE)
    return step if step > 0 else None


def measure(header, netlist, code, folder, name):
    """Return the gain ratio from a flat-field pair at one code.

    A dark frame runs first and is not used, because the first frame after power-up starts
    with the hold capacitors at arbitrary levels, and their swing to the column couples into
    the held pairs beside them."""
    high, low = frame.run(header, netlist, (0,) + FIELDS, code, folder, name)
    hg = fit.slope(FIELDS[0], high[1], FIELDS[1], high[2])
    lg = fit.slope(FIELDS[0], low[1], FIELDS[1], low[2])
    return fit.ratio(hg, lg)


def main():
    try:
        env = spice.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP"))
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
        netlist = env["SIGNOFF_NETLIST"]
        trim_header = spice.corner_header(env["SIGNOFF_HEADER"], TRIM_VDD, TRIM_TEMP)

        # measure at mid code and pick
        ratio_mid = measure(trim_header, netlist, MID_CODE, folder, "trim_mid")
        code = pick(ratio_mid)
        print(f"ratio at code {MID_CODE}: {ratio_mid:.4f}, code picked: {code}", flush=True)

        # verify the code at 27 C
        ratio_code = measure(trim_header, netlist, code, folder, "trim_verify")
        print(f"ratio at code {code}, 27 C and 1.8 V: {ratio_code:.4f}", flush=True)

        # pick once more with the step just seen, where the first pick missed by half a step
        step = measured_step(ratio_mid, ratio_code, code)
        if step is not None and fit.ratio_error_pct(ratio_code) > 50.0 * step:
            better = pick(ratio_code, step, code=code)
            if better != code:
                ratio_better = measure(trim_header, netlist, better, folder, "trim_repick")
                print(f"ratio at code {better}, 27 C and 1.8 V: {ratio_better:.4f}", flush=True)
                if fit.ratio_error_pct(ratio_better) < fit.ratio_error_pct(ratio_code):
                    code, ratio_code = better, ratio_better

        # hold the code at the run's supply and temperature
        if abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6:
            ratio_run = ratio_code
        else:
            run_header = spice.corner_header(env["SIGNOFF_HEADER"], vdd, temp)
            ratio_run = measure(run_header, netlist, code, folder, "trim_held")
            print(f"ratio at code {code}, {temp:g} C and {vdd:g} V: {ratio_run:.4f}", flush=True)
    except (spice.SimulationError, fit.FitError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    print(f"ratio_mid = {ratio_mid:.5f}")
    print(f"code = {code}")
    print(f"ratio = {ratio_run:.5f}")
    print(f"ratio_err_pct = {fit.ratio_error_pct(ratio_run):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
