"""Low-gain slope through the HG clip"""

import sys
from pathlib import Path

from . import fit, frame, spice

CODE = 16
PACKETS = (2000, 10000, 25000, 35000, 45000, 60000, 100000, 150000)
TABLE = "lg_slope.txt"


def rows(packets, high, low):
    """Return one row for each packet: the packet, both signals, and the LG slope from the packet before.

    The last column is that slope against the slope of the first interval, in %."""
    if len(high) != len(packets) or len(low) != len(packets) or len(packets) < 2:
        raise fit.FitError(f"{len(high)} HG and {len(low)} LG signals for {len(packets)} packets")
    if any(second <= first for first, second in zip(packets, packets[1:])):
        raise fit.FitError("the packets do not rise")
    first = fit.slope(packets[0], low[0], packets[1], low[1])
    if first == 0:
        raise fit.FitError("the first LG slope is zero")
    table = [(packets[0], high[0], low[0], None, None)]
    for k in range(1, len(packets)):
        slope = fit.slope(packets[k - 1], low[k - 1], packets[k], low[k])
        table.append((packets[k], high[k], low[k], slope, 100.0 * (slope / first - 1.0)))
    return table


def text(table, corner):
    lines = ["corner packet_ke hg_mv lg_mv lg_slope_uv_per_e lg_slope_dev_pct"]
    for packet, high, low, slope, deviation in table:
        lines.append(f"{corner} {packet / 1e3:g} {high * 1e3:.4f} {low * 1e3:.4f} "
                     + ("- -" if slope is None else f"{slope * 1e6:.5f} {deviation:+.3f}"))
    return "\n".join(lines) + "\n"


def main():
    try:
        env = spice.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"))
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        folder = Path(env["SIGNOFF_DIR"])

        # one transient through the HG clip, at the frames' usual tolerance
        high, low = frame.run(header, env["SIGNOFF_NETLIST"], PACKETS, CODE, folder, "lg_slope")
        table = rows(PACKETS, high, low)
    except (spice.SimulationError, fit.FitError, OSError) as error:
        print(f"LG slope run failed: {error}", file=sys.stderr)
        return 1

    (folder / TABLE).write_text(text(table, env["SIGNOFF_CORNER"]))
    for packet, _, _, slope, deviation in table[1:]:
        print(f"lg_slope_{packet // 1000}k_uv = {slope * 1e6:.5f}")
        print(f"lg_slope_{packet // 1000}k_dev_pct = {deviation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
