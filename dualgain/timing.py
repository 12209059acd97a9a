"""Seconds of each testbench from the runs that signoff leaves"""

import sys
from pathlib import Path


def run_seconds(folder):
    """Return the span of file times in one run folder, from its first file to its last.

    Links are left out, because the sequencer's link carries the time of its build."""
    times = [path.lstat().st_mtime for path in folder.rglob("*")
             if path.is_file() and not path.is_symlink()]
    if not times:
        raise ValueError(f"no files in {folder}")
    return max(times) - min(times)


def bench_seconds(spec):
    """Return, for each testbench folder, its run count and the seconds summed over its runs."""
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise ValueError(f"no runs in {bench}")
        table[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dualgain.timing BUILD/signoff", file=sys.stderr)
        return 2
    root = Path(argv[1])
    configs = sorted(path for path in root.glob("*/spec") if path.is_dir())
    if not configs:
        print(f"timing: no runs under {root}", file=sys.stderr)
        return 1
    for spec in configs:
        print(f"seconds of each testbench in {spec.parent.name}, summed over its runs:")
        try:
            table = bench_seconds(spec)
        except (OSError, ValueError) as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        for name, (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
            print(f"  {name:12s} {runs:4d} runs {seconds:8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
