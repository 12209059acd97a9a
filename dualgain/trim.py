"""Gain-ratio trim procedure"""

import sys
from pathlib import Path

from . import fit, frame, spice

TARGET = 20.0
MID_CODE = 16
CODES = 32
FIELDS = (5000, 25000)
ABOVE_CLIP = (60000, 150000)
MERGE = (150000, 400000)
VERIFY_FIELDS = FIELDS + ABOVE_CLIP + MERGE[1:]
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


def by_packet(packets, high, low):
    """Return the HG and LG signals of each packet."""
    if len(high) != len(packets) or len(low) != len(packets):
        raise fit.FitError(f"{len(high)} HG and {len(low)} LG signals for {len(packets)} packets")
    if len(set(packets)) != len(packets):
        raise fit.FitError("two frames have the same packet")
    return {packet: (hg, lg) for packet, hg, lg in zip(packets, high, low)}


def slope(signal, pair, gain):
    """Return the slope of one gain (0 for HG, 1 for LG) between the two packets of a pair."""
    for packet in pair:
        if packet not in signal:
            raise fit.FitError(f"no frame of {packet} e-")
    return fit.slope(pair[0], signal[pair[0]][gain], pair[1], signal[pair[1]][gain])


def ratio(signal):
    """Return the gain ratio from the flat-field pair."""
    return fit.ratio(slope(signal, FIELDS, 0), slope(signal, FIELDS, 1))


def kink_pct(signal):
    """Return the LG slope above the HG clip against the slope below it, in %, signed."""
    below = slope(signal, FIELDS, 1)
    if below == 0:
        raise fit.FitError("the LG slope below the HG clip is zero")
    return 100.0 * (slope(signal, ABOVE_CLIP, 1) / below - 1.0)


def merge_ratio(signal):
    """Return the HG gain at 20 ke- over the LG gain at 400 ke-, the ratio that a merge uses."""
    return fit.ratio(slope(signal, FIELDS, 0), slope(signal, MERGE, 1))


def signed_error_pct(value, target=TARGET):
    return 100.0 * (value / target - 1.0)


def measure(header, netlist, code, folder, name, packets=FIELDS):
    """Return the signals of flat fields at one code, one frame each in one transient.

    With the plate precharge the first frame after power-up reads like the rest, so no frame
    is discarded."""
    high, low = frame.run(header, netlist, packets, code, folder, name,
                          options=frame.SLOPE_OPTIONS)
    return by_packet(packets, high, low)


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
        ratio_mid = ratio(measure(trim_header, netlist, MID_CODE, folder, "trim_mid"))
        capacitance = lg_capacitance(trim_header, netlist, folder)
        first = nearest(predict(ratio_mid, capacitance))
        print(f"ratio at code {MID_CODE}: {ratio_mid:.4f}, code picked: {first}", flush=True)

        # Verify the code, then pick again from both ratios. At 27 C and 1.8 V the same
        # transient runs on through the HG clip to 400 ke- for the LG kink and the merge
        # ratio; the later frames leave the flat-field pair as it is.
        at_trim = abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6
        verified = measure(trim_header, netlist, first, folder, "trim_verify",
                           VERIFY_FIELDS if at_trim else FIELDS)
        ratio_first = ratio(verified)
        expected = predict_two(ratio_mid, first, ratio_first, capacitance)
        code = nearest(expected)
        print(f"ratio at code {first}, 27 C and 1.8 V: {ratio_first:.4f}, code kept: {code}, "
              f"expected {expected[code]:.4f}", flush=True)
        if at_trim:
            kink = kink_pct(verified)
            merge = merge_ratio(verified)
            print(f"LG slope at code {first} from {ABOVE_CLIP[0] // 1000} to "
                  f"{ABOVE_CLIP[1] // 1000} ke- against {FIELDS[0] // 1000} to "
                  f"{FIELDS[1] // 1000} ke-: {kink:+.3f} %, merge ratio {merge:.4f}", flush=True)

        # measure the kept code at the run's supply and temperature, unless the verification did
        if at_trim and code == first:
            ratio_run = ratio_first
        else:
            run_header = spice.corner_header(env["SIGNOFF_HEADER"], vdd, temp)
            ratio_run = ratio(measure(run_header, netlist, code, folder, "trim_held"))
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
    if at_trim:
        print(f"kink_code = {first}")
        print(f"lg_kink_pct = {kink:.4f}")
        print(f"ratio_merge = {merge:.5f}")
        print(f"ratio_merge_err_pct = {signed_error_pct(merge):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
