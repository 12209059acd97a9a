"""gm/ID tables for sizing"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", 1),
}
LENGTHS = ["0.15", "0.5", "1", "2", "4", "8"]
CORNERS = {
    "tt": ("tt", 27, "nom", "res_typical__cap_typical"),
    "ss": ("ss", -20, "high", "res_high__cap_high"),
    "ff": ("ff", 85, "low", "res_low__cap_low"),
}
VDS = 0.9
VGS_STEP = 0.005
VGS_MAX = 1.8
HEADER = "vgs_v,gm_id_per_v,id_w_ua_per_um,gm_gds,vdsat_v"


class TableError(Exception):
    pass


def model_lines(kit, corner):
    """Include the kit's continuous models as signoff's run decks do."""
    process, temp, rescap, pair = CORNERS[corner]
    parts = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{rescap}.spice",
        f"continuous/parameters_cap_{rescap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{pair}.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1"]
    for part in parts:
        path = kit / part
        if not path.is_file():
            raise TableError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {temp}")
    return lines


def deck(kit, device, corner, width):
    """One deck per device and corner with a transistor per length."""
    model, sign = DEVICES[device]
    diffusion = 0.29
    area = width * diffusion
    perimeter = 2 * (width + diffusion)
    lines = [f"gm/ID table {device} {corner}"] + model_lines(kit, corner)
    lines.append("vg g 0 0")
    lines.append(f"vd d 0 {sign * VDS}")
    probes = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g 0 0 {model} W={width} L={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        inner = f"@m.x{index}.m{model}"
        probes += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]"]
    stop = sign * VGS_MAX
    step = sign * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"dc vg 0 {stop} {step}",
        "set wr_singlescale",
        "wrdata sweep.txt " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(path, points):
    """Read wrdata output and check its shape."""
    if not path.is_file():
        raise TableError("ngspice wrote no sweep file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"garbled sweep file: {error}") from None
    expected = 1 + 3 * len(LENGTHS)
    if data.shape != (points, expected):
        raise TableError(f"sweep file has shape {data.shape}, expected ({points}, {expected})")
    if not np.all(np.isfinite(data)):
        raise TableError("sweep file holds non-finite values")
    return data


def tables(data, sign, width):
    """Turn the raw sweep into one table per length."""
    vgs = np.abs(data[:, 0])
    result = {}
    for index, length in enumerate(LENGTHS):
        drain = np.abs(data[:, 1 + 3 * index])
        gm = np.abs(data[:, 2 + 3 * index])
        gds = np.abs(data[:, 3 + 3 * index])
        if drain[-1] <= drain[0] * 10:
            raise TableError(f"L={length}: drain current does not rise with VGS")

        # Guard the ratios where the current is still at leakage level
        tiny = np.finfo(float).tiny
        gm_id = gm / np.maximum(drain, tiny)
        gm_gds = gm / np.maximum(gds, tiny)
        vdsat = 2 * drain / np.maximum(gm, tiny)
        id_w = drain / width * 1e6
        result[length] = np.column_stack([vgs, gm_id, id_w, gm_gds, vdsat])
    return result


def run(ngspice, kit, device, corner, width, out):
    """Simulate one device at one corner and write its tables."""
    points = int(round(VGS_MAX / VGS_STEP)) + 1
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        work = Path(work)
        (work / "table.sp").write_text(deck(kit, device, corner, width))
        process = subprocess.run([ngspice, "-b", "table.sp"], cwd=work,
                                 capture_output=True, text=True)
        if process.returncode != 0:
            tail = "\n".join((process.stdout + process.stderr).splitlines()[-15:])
            raise TableError(f"ngspice exited with {process.returncode}:\n{tail}")
        data = parse(work / "sweep.txt", points)
    sign = DEVICES[device][1]
    written = []
    for length, table in tables(data, sign, width).items():
        path = out / f"{device}_{length}_{corner}.csv"
        np.savetxt(path, table, delimiter=",", header=HEADER, comments="", fmt="%.6g")
        written.append(path)
    return written


def load(device, length, corner, folder=None):
    """Read one table back as a structured array."""
    folder = Path(folder) if folder else ROOT / "build" / "gmid"
    path = folder / f"{device}_{length}_{corner}.csv"
    return np.genfromtxt(path, delimiter=",", names=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--width", type=float, default=2.0,
                        help="device width in um (at least 0.42 for the lvt device)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    args = parser.parse_args(argv)

    # Find ngspice and the kit
    ngspice = os.environ.get("NGSPICE") or shutil.which("ngspice")
    if not ngspice or not Path(ngspice).exists():
        print("gmid: ngspice not found on PATH (set NGSPICE to its path)", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 2
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if args.width < 0.42 and "nfet_01v8_lvt" in args.devices:
        print("gmid: nfet_01v8_lvt has no model below W = 0.42 um", file=sys.stderr)
        return 2

    # Run each device and corner in turn
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for corner in args.corners for device in args.devices]
    for number, (device, corner) in enumerate(jobs, 1):
        print(f"gmid: [{number}/{len(jobs)}] {device} {corner} W={args.width:g}", flush=True)
        try:
            written = run(ngspice, kit, device, corner, args.width, out)
        except (TableError, OSError) as error:
            print(f"gmid: {device} {corner} failed: {error}", file=sys.stderr)
            return 1
        print(f"gmid:   wrote {len(written)} tables", flush=True)
    print(f"gmid: done, tables in {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
