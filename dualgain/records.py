"""Long records on the channel model"""

import argparse
import math
import random
import sys
from pathlib import Path

from . import fit, model, spice

LG_CODE = 16
LG_POINTS = 60
LG_TOP = 900000.0
HG_POINTS = 61
HG_TOP = 75000.0
RATIO_FIELDS = (5000.0, 25000.0)
RANDOM_SEED = 1
RANDOM_COUNT = 2000
RANDOM_RANGE = (10.0, 1000000.0)


def knee(charges, outputs, share=0.1):
    """Return the first charge after which the slope falls below a share of the first slope."""
    if len(charges) != len(outputs) or len(charges) < 3:
        raise fit.FitError("a knee needs three or more points of equal count")
    slopes = [fit.slope(q0, v0, q1, v1) for q0, v0, q1, v1 in zip(charges, outputs, charges[1:], outputs[1:])]
    if slopes[0] == 0:
        raise fit.FitError("the output does not move at the first step")
    for charge, slope in zip(charges, slopes):
        if abs(slope) < share * abs(slopes[0]):
            return charge
    raise fit.FitError("the slope does not fall over the sweep")


def write_table(path, columns, rows):
    """Write whitespace-separated rows under a '#' line naming the columns."""
    lines = ["# " + " ".join(columns)]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}, {len(rows)} rows", flush=True)


def lg_transfer(binary, folder):
    charges = [LG_TOP * step / (LG_POINTS - 1) for step in range(LG_POINTS)]
    records = model.run_model(binary, [(LG_CODE, charge) for charge in charges], folder, "lg_transfer")
    write_table(folder / "lg_transfer.txt", ("charge_e", "out_v"),
                [(record["charge_e"], record["out_low_v"]) for record in records])
    return model.full_scale(charges, [record["out_low_v"] for record in records])


def hg_transfer(binary, folder):
    charges = [HG_TOP * step / (HG_POINTS - 1) for step in range(HG_POINTS)]
    records = model.run_model(binary, [(LG_CODE, charge) for charge in charges], folder, "hg_transfer")
    write_table(folder / "hg_transfer.txt", ("charge_e", "out_v"),
                [(record["charge_e"], record["out_high_v"]) for record in records])
    return knee(charges, [record["out_high_v"] for record in records])


def ratio_codes(binary, folder):
    packets = [(code, charge) for code in range(model.CODES) for charge in RATIO_FIELDS]
    records = model.run_model(binary, packets, folder, "ratio_codes")
    rows = []
    for code in range(model.CODES):
        low, high = records[2 * code], records[2 * code + 1]
        hg = fit.slope(low["charge_e"], low["x0_high_v"] - low["out_high_v"],
                       high["charge_e"], high["x0_high_v"] - high["out_high_v"])
        lg = fit.slope(low["charge_e"], low["x0_low_v"] - low["out_low_v"],
                       high["charge_e"], high["x0_low_v"] - high["out_low_v"])
        rows.append((code, fit.ratio(hg, lg)))
    write_table(folder / "ratio_codes.txt", ("code", "ratio"), rows)
    return rows


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def random_run(parameter_folder, folder):
    """Run random packets with the model's noise on and summarise the spread of each read."""
    generator = random.Random(RANDOM_SEED)
    low, high = (math.log(limit) for limit in RANDOM_RANGE)
    charges = [math.exp(generator.uniform(low, high)) for _ in range(RANDOM_COUNT)]
    binary = model.compile_model(folder, parameter_folder, add_noise=1, seed=RANDOM_SEED)
    records = model.run_model(binary, [(LG_CODE, charge) for charge in charges], folder, "random")
    write_table(folder / "random.txt",
                ("charge_e", "out_high_v", "out_low_v", "expected_high_v", "expected_low_v"),
                [(record["charge_e"], record["out_high_v"], record["out_low_v"],
                  record["expected_high_v"], record["expected_low_v"]) for record in records])
    parameters = model.read_parameters(parameter_folder)
    spread_high = rms([r["out_high_v"] - r["expected_high_v"] for r in records])
    spread_low = rms([r["out_low_v"] - r["expected_low_v"] for r in records])
    summary = [("count", RANDOM_COUNT), ("seed", RANDOM_SEED), ("code", LG_CODE),
               ("charge_min_e", RANDOM_RANGE[0]), ("charge_max_e", RANDOM_RANGE[1]),
               ("spread_high_v", spread_high), ("noise_high_v", parameters["noise_high"]),
               ("spread_low_v", spread_low), ("noise_low_v", parameters["noise_low"])]
    Path(folder / "random_summary.txt").write_text(
        "# name value\n" + "".join(f"{name} {value:.6g}\n" for name, value in summary))
    print(f"wrote {folder / 'random_summary.txt'}", flush=True)
    return dict(summary)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Records on the channel model")
    parser.add_argument("run", type=Path, help="run folder of the model testbench")
    parser.add_argument("out", type=Path, help="folder for the records")
    parser.add_argument("records", nargs="+", choices=("lg", "hg", "ratio", "random"))
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        binary = model.compile_model(options.out, options.run)
        if "lg" in options.records:
            full = lg_transfer(binary, options.out)
            print(f"LG output stops moving from {full / 1e3:.1f} ke- at code {LG_CODE}")
        if "hg" in options.records:
            bend = hg_transfer(binary, options.out)
            print(f"HG knee at {bend / 1e3:.2f} ke-")
        if "ratio" in options.records:
            rows = ratio_codes(binary, options.out)
            print(f"ratio from {rows[0][1]:.3f} at code 0 to {rows[-1][1]:.3f} at code 31, "
                  f"{rows[16][1]:.3f} at code 16")
        if "random" in options.records:
            summary = random_run(options.run, options.out)
            print(f"{summary['count']} random packets: HG spread {summary['spread_high_v'] * 1e6:.0f} uV "
                  f"(noise {summary['noise_high_v'] * 1e6:.0f} uV), LG spread "
                  f"{summary['spread_low_v'] * 1e6:.0f} uV (noise {summary['noise_low_v'] * 1e6:.0f} uV)")
    except (spice.SimulationError, fit.FitError, OSError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
