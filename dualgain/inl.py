"""Low-gain INL from a testbench log"""

import os
import sys
from pathlib import Path

from . import fit, spice

FULL_SCALE = 500000
SHARES = [0.05 + 0.1 * step for step in range(10)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise spice.SimulationError("SIGNOFF_DIR unset: not run by signoff")
        log_path = Path(folder) / "run.log"
        if not log_path.is_file():
            raise spice.SimulationError(f"testbench log missing: {log_path}")
        log = log_path.read_text()
        names = [f"lg{frame}" for frame in range(1, len(SHARES) + 1)]
        value = spice.values(log, names)
        charges = [share * FULL_SCALE for share in SHARES]
        signals = [value[name] for name in names]
        inl = fit.inl_pct(charges, signals, FULL_SCALE)
    except (spice.SimulationError, fit.FitError) as error:
        print(f"INL failed: {error}", file=sys.stderr)
        return 1
    print(f"inl_pct = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
