"""CDS settling from the settle testbench's waveforms"""

import math
import os
import sys
from pathlib import Path

from . import fit, spice

COLUMNS = ("time", "out", "az", "rx_h", "rd_h", "rx_l", "rd_l", "x", "m", "vdd")
HOLD = 4.4e-6
BAND = 1e-3


def crossings(time, signal, level, rising):
    """Return the interpolated times at which the signal crosses the level in one direction."""
    found = []
    for k in range(1, len(time)):
        before, after = signal[k - 1] - level, signal[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def value_at(time, signal, moment):
    """Return the signal linearly interpolated at one moment inside the record."""
    if not time[0] <= moment <= time[-1]:
        raise fit.FitError(f"{moment:.4g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return signal[low] + share * (signal[high] - signal[low])


def held_read(time, line, level, hold=HOLD):
    """Return the rise and fall of the one pulse on a read line that lasts longer than hold."""
    rises = crossings(time, line, level, True)
    falls = crossings(time, line, level, False)
    held = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        fall = later[0] if later else time[-1]
        if fall - rise > hold:
            held.append((rise, fall))
    if len(held) != 1:
        raise fit.FitError(f"{len(held)} reads held longer than {hold * 1e6:.1f} us, not one")
    return held[0]


def last_rise(time, line, level, moment):
    """Return the last rise of a control line at or before the moment."""
    rises = [rise for rise in crossings(time, line, level, True) if rise <= moment]
    if not rises:
        raise fit.FitError("no x-side read gate closes before the read")
    return rises[-1]


def settle_time(time, out, start, final_time, start_level, band=BAND):
    """Return the time from start until out stays within band of its step around its final value."""
    final = value_at(time, out, final_time)
    step = start_level - final
    if step == 0:
        raise fit.FitError("the read makes no step")
    limit = band * abs(step)
    window = [k for k in range(len(time)) if start <= time[k] <= final_time]
    if len(window) < 2:
        raise fit.FitError("too few samples between the read and its final value")
    outside = [k for k in window if abs(out[k] - final) > limit]
    if not outside:
        return 0.0, step
    last = outside[-1]
    if last == window[-1]:
        return time[last] - start, step

    # interpolate the last exit from the band
    before = abs(out[last] - final) - limit
    after = abs(out[last + 1] - final) - limit
    exit_time = time[last] + (time[last + 1] - time[last]) * before / (before - after)
    return exit_time - start, step


def level_before(time, az, out, level, moment):
    """Return out at the last fall of az before the moment, the level that the read steps from."""
    falls = [fall for fall in crossings(time, az, level, False) if fall < moment]
    if not falls:
        raise fit.FitError("no autozero release before the read")
    return value_at(time, out, falls[-1])


def figures(rows):
    """Return the settle figures of the two held reads from the table's rows."""
    if len(rows) < 3:
        raise fit.FitError("the record is too short")
    if any(not math.isfinite(value) for row in rows for value in row):
        raise fit.FitError("the record holds a value that is not a finite number")
    column = {name: [row[k] for row in rows] for k, name in enumerate(COLUMNS)}
    time = column["time"]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise fit.FitError("time does not rise")
    supply = column["vdd"][0]
    if supply <= 0:
        raise fit.FitError("no supply in the record")
    half = 0.5 * supply

    result = {}
    for gain, gate, line in (("hg", "rx_h", "rd_h"), ("lg", "rx_l", "rd_l")):
        rise, _ = held_read(time, column[line], half)
        first = last_rise(time, column[gate], half, rise)
        final_time = rise + HOLD
        start = level_before(time, column["az"], column["out"], half, rise)
        seconds, step = settle_time(time, column["out"], rise, final_time, start)
        result[f"t_settle_{gain}_us"] = seconds * 1e6
        result[f"{gain}_step_v"] = step
        if gain == "hg":
            # The x-side gate closes during autozero, and x and m move with it, so the peaks
            # are taken from there.
            window = [k for k in range(len(time)) if first <= time[k] <= final_time]
            result["x_peak_v"] = max(column["x"][k] for k in window)
            result["x_over_vdd_v"] = result["x_peak_v"] - value_at(time, column["vdd"], rise)
            result["m_peak_v"] = max(column["m"][k] for k in window)
            result["m_min_v"] = min(column["m"][k] for k in window)
    result["t_settle_us"] = max(result["t_settle_hg_us"], result["t_settle_lg_us"])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise spice.SimulationError("SIGNOFF_DIR unset: not run by signoff")
        rows = spice.table(Path(folder) / "settle.txt", len(COLUMNS))
        result = figures(rows)
    except (spice.SimulationError, fit.FitError) as error:
        print(f"settling failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
