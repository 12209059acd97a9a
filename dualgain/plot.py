"""Frame plot"""

import sys
from pathlib import Path

from . import spice

PANELS = (
    ("pixel", ("v(sn)", "v(xdut.hdr)", "v(xdut.col)")),
    ("CDS", ("v(xdut.x)", "v(out)")),
    ("sequencer", ("v(rst)", "v(hdr)", "v(tx)", "v(az)", "v(rx_h)", "v(rd_h)", "v(rx_l)", "v(rd_l)")),
)


def read(path):
    """Read a wrdata file written with vector names and one time scale."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"waveform file missing: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise spice.SimulationError(f"waveform file is empty: {path}")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise spice.SimulationError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise spice.SimulationError(f"{path.name} line {number} is garbled") from None
    return columns


def check(columns):
    """Raise unless the waveforms hold time and every signal of the panels."""
    missing = [name for name in ("time",) + tuple(name for _, names in PANELS for name in names)
               if name not in columns]
    if missing:
        raise spice.SimulationError("waveform file lacks " + ", ".join(missing))


def plot(columns, output):
    check(columns)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = [value * 1e6 for value in columns["time"]]
    figure, axes = pyplot.subplots(len(PANELS), 1, sharex=True, figsize=(8, 8))
    for axis, (title, names) in zip(axes, PANELS):
        for offset, name in enumerate(names):
            values = columns[name]
            if title == "sequencer":
                values = [value / 1.8 * 0.8 + 1.0 * offset for value in values]
            axis.plot(time, values, label=name.replace("v(xdut.", "v("), linewidth=1)
        axis.set_ylabel("V" if title != "sequencer" else "")
        axis.set_title(title, loc="left", fontsize=9)
        # keep the sequencer's legend off the LG read near the end of the frame
        axis.legend(fontsize=7, loc="upper left" if title == "sequencer" else "upper right", ncol=3)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dualgain.plot FRAME.txt OUTPUT.png", file=sys.stderr)
        return 2
    try:
        plot(read(argv[0]), argv[1])
    except spice.SimulationError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
