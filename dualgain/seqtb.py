"""Sequencer testbench and reset test in Icarus"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "dg_seq.sv"
MODEL = ROOT / "model" / "dg_channel.sv"
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(-?\d+)\s*$")

# testbench top, its sources, and the count that it must print
RUNS = (
    ("seq_tb", (SEQUENCER, MODEL, ROOT / "bench" / "seq_tb.sv"), "failures"),
    ("seq_reset_tb", (SEQUENCER, ROOT / "bench" / "seq_reset_tb.sv"), "unknown_outputs"),
)


class BenchError(RuntimeError):
    pass


def simulate(top, sources, folder):
    """Compile and run one testbench, echo its report and return the counts that it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in sources:
        if not source.is_file():
            raise BenchError(f"source missing: {source}")

    # compile
    image = folder / f"{top}.vvp"
    print(f"compiling {top}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                           + [str(source) for source in sources],
                           capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(build.stdout + build.stderr)
    if build.stdout or build.stderr:
        print(build.stdout + build.stderr, end="", flush=True)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} did not compile (iverilog exited with {build.returncode})")

    # run
    print(f"running {top}", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(log)
    counts = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
        else:
            print(line, flush=True)
    if run.returncode != 0:
        raise BenchError(f"{top} exited with {run.returncode}")
    if "$finish called" not in log:
        raise BenchError(f"{top} stopped before its end")
    return counts


def main():
    figures = {}
    details = {}
    try:
        env = spice.environment(("SIGNOFF_DIR",))
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        for top, sources, figure in RUNS:
            counts = simulate(top, sources, folder)
            if figure not in counts:
                raise BenchError(f"{top} printed no {figure}")
            if counts[figure] < 0:
                raise BenchError(f"{top} printed {figure} = {counts[figure]}, so a check did not run")
            figures[figure] = counts.pop(figure)
            details.update(counts)
    except (spice.SimulationError, BenchError, OSError) as error:
        print(f"sequencer testbench failed: {error}", file=sys.stderr)
        return 1

    for figure, count in {**details, **figures}.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
