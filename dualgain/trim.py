"""Gain-ratio trim procedure"""

import sys
from pathlib import Path

from . import fit, frame, spice

TARGET = 20.0
MID_CODE = 16
CODES = 32
FIELDS = (5000, 25000)
TRIM_VDD = 1.8
TRIM_TEMP = 27.0


def check_capacitance(capacitance):
    """Raise unless there is one LG capacitance for each code, positive and rising."""
    if len(capacitance) != CODES:
        raise fit.FitError(f"{len(capacitance)} LG capacitances, not {CODES}")
    if min(capacitance) <= 0:
        raise fit.FitError("an LG capacitance is not positive")
    if any(high <= low for low, high in zip(capacitance, capacitance[1:])):
        raise fit.FitError("the LG capacitance does not rise with the code")


def predict(ratio_mid, capacitance):
    """Return the ratio expected at every code from the ratio at mid code alone.

    The LG gain falls as 1/C_LG while the HG gain stays, so to first order the ratio scales
    with the LG capacitance of each code."""
    if ratio_mid <= 0:
        raise fit.FitError("the measured ratio is not positive")
    check_capacitance(capacitance)
    return [ratio_mid * value / capacitance[MID_CODE] for value in capacitance]


def predict_two(ratio_mid, code, ratio_code, capacitance):
    """Return the ratio expected at every code from the ratios at mid code and one more code.

    The inverse ratio is fitted as a / C_LG + b. The constant b holds the share of the HG
    pair that the LG read carries (the model's cross share), which the LG capacitance does
    not scale. At tt it makes one code step move the ratio by about 8 % more than C_LG alone
    says."""
    check_capacitance(capacitance)
    if ratio_mid <= 0 or ratio_code <= 0:
        raise fit.FitError("a measured ratio is not positive")
    if code == MID_CODE:
        return predict(ratio_mid, capacitance)
    slope = ((1 / ratio_mid - 1 / ratio_code)
             / (1 / capacitance[MID_CODE] - 1 / capacitance[code]))
    offset = 1 / ratio_mid - slope / capacitance[MID_CODE]
    expected = [slope / value + offset for value in capacitance]
    if min(expected) <= 0:
        raise fit.FitError("the fitted inverse ratio is not positive at every code")
    return [1 / value for value in expected]


def nearest(expected, target=TARGET):
    """Return the code whose expected ratio lies nearest the target."""
    return min(range(len(expected)), key=lambda code: abs(expected[code] - target))


def lg_capacitance(header, netlist, folder):
    """Return the LG capacitance of the pixel, in fF, at every code."""
    deck = "\n".join(["* LG capacitance at every trim code", header, f".include {netlist}",
                      spice.inline(spice.ROOT / "bench/lg_capacitance.inc"), ".end"])
    log = spice.run(deck, folder, "trim_capacitance")
    names = [f"c_lg_{code}" for code in range(CODES)]
    value = spice.values(log, names)
    return [value[name] for name in names]


def measure(header, netlist, code, folder, name):
    """Return the gain ratio from a flat-field pair at one code.

    A dark frame runs first and is not used, because the first frame after power-up starts
    with the hold capacitors at arbitrary levels, and their swing to the column couples into
    the held pairs beside them."""
    high, low = frame.run(header, netlist, (0,) + FIELDS, code, folder, name,
                          options=frame.SLOPE_OPTIONS)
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

        # measure at mid code and pick from the LG capacitance of each code
        ratio_mid = measure(trim_header, netlist, MID_CODE, folder, "trim_mid")
        capacitance = lg_capacitance(trim_header, netlist, folder)
        first = nearest(predict(ratio_mid, capacitance))
        print(f"ratio at code {MID_CODE}: {ratio_mid:.4f}, code picked: {first}", flush=True)

        # verify the code, then pick again from both ratios
        ratio_first = measure(trim_header, netlist, first, folder, "trim_verify")
        expected = predict_two(ratio_mid, first, ratio_first, capacitance)
        code = nearest(expected)
        print(f"ratio at code {first}, 27 C and 1.8 V: {ratio_first:.4f}, code kept: {code}, "
              f"expected {expected[code]:.4f}", flush=True)

        # Measure the kept code at the run's supply and temperature. At 27 C and 1.8 V the
        # verification serves where the code stays.
        at_trim = abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6
        if at_trim and code == first:
            ratio_run = ratio_first
        else:
            run_header = spice.corner_header(env["SIGNOFF_HEADER"], vdd, temp)
            ratio_run = measure(run_header, netlist, code, folder, "trim_held")
        print(f"ratio at code {code}, {temp:g} C and {vdd:g} V: {ratio_run:.4f}", flush=True)
    except (spice.SimulationError, fit.FitError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    print(f"ratio_mid = {ratio_mid:.5f}")
    print(f"c_lg_mid_ff = {capacitance[MID_CODE]:.3f}")
    print(f"code = {code}")
    print(f"ratio_expected = {expected[code]:.5f}")
    print(f"ratio = {ratio_run:.5f}")
    print(f"ratio_err_pct = {fit.ratio_error_pct(ratio_run):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
