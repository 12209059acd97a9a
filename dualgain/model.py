"""Channel model against the transistors"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from . import fit, frame, noise, spice

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
CODE = 16
CODES = 32
PACKETS = (0, 0, 10000, 25000)
LOW_STEP = 0.5
CYCLE_START = 0.2e-6
CYCLE = 9.0e-6
FOLLOWER_MARGIN = 0.01
PARAMETER_FILE = "dg_channel_parameters.svh"
PARAMETER_TABLE = "model_parameters.txt"
SOURCES = ("model/dg_channel_tb.sv", "model/dg_channel.sv", "rtl/dg_seq.sv")
RECORD_COLUMNS = ("frame", "code", "charge_e", "x0_high_v", "out_high_v", "x0_low_v", "out_low_v",
                  "expected_high_v", "expected_low_v")

# Windows of one cycle of the subtraction deck, start and end in us, in the order of the
# sequencer. Every plate is precharged with SN at its reset level, the four pairs sample, SN
# returns to its reset level as rst would, and the HG plates are precharged again between the
# reads. Bottom plates open one tick before top plates, and the x-side gate of a pair closes
# one tick before autozero opens.
PRECHARGE = (0.0, 0.6)
WINDOWS = {"lr": (1.0, 1.7), "hr": (1.9, 2.6), "hs": (2.8, 3.5), "ls": (3.7, 4.4)}
RESET_MOVE = 4.6
AZ_LOW = ((5.1, 6.5), (7.5, 8.9))
READ = {"rx_h": (5.0, 6.4), "rd_h": (5.2, 6.4), "rx_l": (7.4, 8.8), "rd_l": (7.6, 8.8)}
HIGH_PRECHARGE = (6.5, 7.1)
TOP_LAG = 0.1
EDGE = 1.5e-9

# The subtraction deck runs with a 20 ns step limit, not the frames' 2 ns. Its gains agreed
# with a 2 ns run to 1e-5 at tt, and it takes a fifth of the time.
STEP = "20n"


def capacitances(log):
    """Return the capacitance of each of the 32 codes, in F, from 'code N: C fF' lines."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*code\s+(\d+)\s*:\s*(\S+)\s+fF\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise spice.SimulationError(f"capacitance of code {match.group(1)} is garbled") from None
        found[int(match.group(1))] = value * 1e-15
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise spice.SimulationError(f"no capacitance for codes {missing}")
    values = [found[code] for code in range(CODES)]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise spice.SimulationError("a code's capacitance is not positive")
    return values


def trim_fit(values):
    """Fit C_HDR(code) = base + sum of bit weights; return base, the five weights and the worst residual."""
    if len(values) != CODES:
        raise fit.FitError(f"{len(values)} codes, not {CODES}")
    matrix = numpy.array([[1.0] + [float((code >> bit) & 1) for bit in range(5)]
                          for code in range(CODES)])
    solution, _, _, _ = numpy.linalg.lstsq(matrix, numpy.array(values), rcond=None)
    residual = float(numpy.max(numpy.abs(matrix @ solution - numpy.array(values))))
    return float(solution[0]), [float(weight) for weight in solution[1:]], residual


def follower_fit(rows, low, high):
    """Fit col = level + gain (sn - center) + curvature (sn - center)^2 between two SN levels."""
    points = [(sn, col) for sn, col in rows if low <= sn <= high]
    if len(points) < 5:
        raise fit.FitError(f"{len(points)} follower points between {low:.3f} and {high:.3f} V")
    center = 0.5 * (low + high)
    sn = numpy.array([point[0] for point in points]) - center
    col = numpy.array([point[1] for point in points])
    curvature, gain, level = numpy.polyfit(sn, col, 2)
    residual = float(numpy.max(numpy.abs(numpy.polyval((curvature, gain, level), sn) - col)))
    if not gain > 0:
        raise fit.FitError(f"follower gain is not positive: {gain:g}")
    return {"follower_center": center, "follower_level": float(level),
            "follower_gain": float(gain), "follower_curvature": float(curvature)}, residual


def cycle_levels(low, high, high_step, low_step, cross_step):
    """Return the SN level of each sample in four cycles: no signal, an HG step, an LG step
    and a second HG step, at which the LG read's cross share is taken."""
    return [{"lr": low, "hr": high, "hs": high, "ls": low},
            {"lr": low, "hr": high, "hs": high - high_step, "ls": low},
            {"lr": low, "hr": high, "hs": high, "ls": low - low_step},
            {"lr": low, "hr": high, "hs": high - cross_step, "ls": low}]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def window_source(name, windows, high, start_high=False):
    """Return a control source and its 1 kohm, high inside each window (or outside, if start_high)."""
    low = 0.0
    first, other = (high, low) if start_high else (low, high)
    points = [(0.0, first)]
    for begin, end in windows:
        points += [(begin, first), (begin + EDGE, other), (end, other), (end + EDGE, first)]
    return [f"V{name} {name}_source 0 {pwl(points)}", f"R{name} {name}_source {name} 1k"]


def cycle_windows():
    """Return the closed windows of every plate and read control in one cycle, in us."""
    windows = {}
    for pair, (begin, end) in WINDOWS.items():
        windows[f"b_{pair}"] = [PRECHARGE, (begin, end)]
        windows[f"s_{pair}"] = [(PRECHARGE[0], PRECHARGE[1] + TOP_LAG), (begin, end + TOP_LAG)]
    for pair in ("hr", "hs"):
        windows[f"b_{pair}"].append(HIGH_PRECHARGE)
        windows[f"s_{pair}"].append((HIGH_PRECHARGE[0], HIGH_PRECHARGE[1] + TOP_LAG))
    windows.update({name: [window] for name, window in READ.items()})
    return windows


def cds_stimulus(levels, vdd):
    """Return the sources of the subtraction deck for a list of cycles of SN levels.

    SN sits at vdd, its level while rst is asserted, for the precharges and the reads."""
    lines = []
    starts = [CYCLE_START + number * CYCLE for number in range(len(levels))]
    for name, windows in cycle_windows().items():
        lines += window_source(name, [(t + begin * 1e-6, t + end * 1e-6) for t in starts
                                      for begin, end in windows], vdd)
    lines += window_source("az", [(t + begin * 1e-6, t + end * 1e-6) for t in starts
                                  for begin, end in AZ_LOW], vdd, start_high=True)

    # Move SN between samples, while no pair tracks
    points = [(0.0, vdd)]
    for start, cycle in zip(starts, levels):
        moves = [(begin - 0.05, cycle[pair]) for pair, (begin, _) in WINDOWS.items()]
        for moment, level in moves + [(RESET_MOVE, vdd)]:
            moment = start + moment * 1e-6
            points += [(moment, points[-1][1]), (moment + 10e-9, level)]
    lines.append(f"Vsn sn_source 0 {pwl(points)}")
    return lines


def cds_measures(cycles):
    """Return meas lines for the column at each hold, X0 before each read and out at each read's end."""
    lines = []
    for number in range(cycles):
        start = CYCLE_START + number * CYCLE
        for pair, (_, end) in WINDOWS.items():
            lines.append(f"meas tran col_{pair}{number + 1} find v(xdut.col) at={start + end * 1e-6 - 5e-9:.6g}")
        for read, (begin, _) in zip(("h", "l"), AZ_LOW):
            lines.append(f"meas tran x0{read}{number + 1} find v(out) at={start + begin * 1e-6 - 5e-9:.6g}")
        for read in ("h", "l"):
            end = READ[f"rd_{read}"][1]
            lines.append(f"meas tran out{read}{number + 1} find v(out) at={start + (end - 0.05) * 1e-6:.6g}")
    return lines


def cds_terms(x0, out, own, other):
    """Return gain, cross share and offset of Vout = X0 - g d_own + c d_other + e over three cycles.

    own and other are the column differences (reset minus signal) of the pair that is read and
    of the other pair in each cycle."""
    if not len(x0) == len(out) == len(own) == len(other) == 3:
        raise fit.FitError("the subtraction needs exactly three cycles")
    matrix = numpy.array([[1.0, -mine, theirs] for mine, theirs in zip(own, other)])
    if abs(numpy.linalg.det(matrix)) < 1e-6:
        raise fit.FitError("the cycles do not separate the gain, the cross share and the offset")
    offset, gain, cross = numpy.linalg.solve(matrix, numpy.array(out) - numpy.array(x0))
    return float(gain), float(cross), float(offset)


def pd_parameters(path=spice.ROOT / "bench/pd_model.sp"):
    """Return the tx coupling capacitance and the stop level of the photodiode bench model."""
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(r"^\s*\.subckt\s+pd_model\b(.*)$", text, re.M | re.I)
    if not match:
        raise spice.SimulationError("photodiode model has no pd_model")
    values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)", match.group(1)))
    try:
        ctx = values["ctx"].lower()
        capacitance = float(ctx[:-1]) * 1e-15 if ctx.endswith("f") else float(ctx)
        stop = float(values["vpin"]) + float(values["vmargin"])
    except (KeyError, ValueError):
        raise spice.SimulationError("photodiode model lacks a numeric ctx, vpin or vmargin") from None
    return capacitance, stop


def write_parameters(parameters, folder):
    """Write the model's parameters as an override list for the testbench and as a table."""
    folder = Path(folder)
    lines = [f"      .{name}({value:.9g})," for name, value in parameters.items()]
    (folder / PARAMETER_FILE).write_text(
        "// Written by dualgain.model from its block simulations\n" + "\n".join(lines) + "\n")
    (folder / PARAMETER_TABLE).write_text(
        "# name value\n" + "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def read_parameters(folder):
    """Read the table of model parameters that a run of the model testbench left."""
    path = Path(folder) / PARAMETER_TABLE
    if not path.is_file():
        raise spice.SimulationError(f"model parameters missing: {path}")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise spice.SimulationError(f"{path.name} line {number} is garbled") from None
    if not parameters:
        raise spice.SimulationError(f"model parameters empty: {path}")
    return parameters


def compile_model(folder, parameter_folder, add_noise=0, seed=1):
    """Compile the model testbench against a parameter file; any warning is a failure."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise spice.SimulationError("iverilog or vvp is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / ("dg_channel_tb_noise.vvp" if add_noise else "dg_channel_tb.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-I", str(Path(parameter_folder).resolve()),
               "-P", f"dg_channel_tb.add_noise={int(add_noise)}",
               "-P", f"dg_channel_tb.noise_seed={int(seed)}",
               "-o", str(binary)] + [str(spice.ROOT / source) for source in SOURCES]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0 or proc.stdout.strip() or proc.stderr.strip():
        raise spice.SimulationError("model does not compile cleanly: "
                                    + (proc.stdout + proc.stderr).strip())
    return binary


def run_model(binary, packets, folder, name):
    """Run the model over frames of (code, charge) and return its records."""
    folder = Path(folder).resolve()
    packet_path = folder / f"{name}_packets.txt"
    record_path = folder / f"{name}_records.txt"
    packet_path.write_text("".join(f"{code} {charge:.1f}\n" for code, charge in packets))
    if record_path.exists():
        record_path.unlink()
    print(f"running model {name}, {len(packets)} frames", flush=True)
    proc = subprocess.run(["vvp", "-n", str(Path(binary).resolve()), f"+packets={packet_path}",
                           f"+records={record_path}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"error|fatal|warning", proc.stdout + proc.stderr, re.I):
        raise spice.SimulationError(f"model run {name} failed: {(proc.stdout + proc.stderr).strip()}")
    records = read_records(record_path)
    if len(records) != len(packets):
        raise spice.SimulationError(f"model run {name} gave {len(records)} frames, not {len(packets)}")
    return records


def read_records(path):
    """Read the model testbench's records, one dict per frame; raise on a garbled line."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"model records missing: {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(RECORD_COLUMNS):
            raise spice.SimulationError(f"{path.name} line {number} has {len(fields)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise spice.SimulationError(f"{path.name} line {number} is garbled") from None
        if any(not math.isfinite(value) for value in values):
            raise spice.SimulationError(f"{path.name} line {number} is not finite")
        records.append(dict(zip(RECORD_COLUMNS, values)))
    if not records:
        raise spice.SimulationError(f"model records empty: {path}")
    return records


def gains(packets, high, low):
    """Return the HG and LG slopes of a run of PACKETS, in V/e-.

    The HG slope is taken between the second and third frames and the LG slope between the
    second and fourth, all below the HG clip, so that offsets cancel."""
    if not len(packets) == len(high) == len(low) == len(PACKETS):
        raise fit.FitError(f"{len(packets)} packets, {len(high)} HG and {len(low)} LG signals, "
                           f"not {len(PACKETS)} of each")
    high_gain = fit.slope(packets[1], high[1], packets[2], high[2])
    low_gain = fit.slope(packets[1], low[1], packets[3], low[3])
    if not high_gain > 0 or not low_gain > 0:
        raise fit.FitError(f"gains {high_gain:g} (HG) and {low_gain:g} (LG) V/e- are not positive")
    return high_gain, low_gain


def high_signals(records):
    return [record["x0_high_v"] - record["out_high_v"] for record in records]


def low_signals(records):
    return [record["x0_low_v"] - record["out_low_v"] for record in records]


def error_pct(model_gain, transistor_gain):
    """Return |model / transistors - 1| in %."""
    if not transistor_gain > 0 or not math.isfinite(model_gain):
        raise fit.FitError(f"transistor gain {transistor_gain:g} is not positive or model gain not finite")
    return 100.0 * abs(model_gain / transistor_gain - 1.0)


def full_scale(charges, outputs, tolerance=1e-6):
    """Return the smallest charge from which the output no longer moves."""
    if len(charges) != len(outputs) or len(charges) < 3:
        raise fit.FitError("a full-scale sweep needs three or more points of equal count")
    if any(b <= a for a, b in zip(charges, charges[1:])):
        raise fit.FitError("full-scale charges are not rising")
    final = outputs[-1]
    if abs(outputs[-2] - final) > tolerance:
        raise fit.FitError("the output still moves at the end of the sweep")
    index = len(outputs) - 1
    while index > 0 and abs(outputs[index - 1] - final) <= tolerance:
        index -= 1
    if index == 0:
        raise fit.FitError("the output does not move over the sweep")
    return charges[index]


def dynamic_range_db(full_scale_e, noise_e):
    if not full_scale_e > 0 or not noise_e > 0:
        raise fit.FitError("full scale and noise must be positive")
    return 20.0 * math.log10(full_scale_e / noise_e)


def model_full_scale(binary, folder, code=0):
    """Return the model's LG full scale at a code from a coarse and a fine sweep."""
    coarse = [25000.0 * step for step in range(61)]
    records = run_model(binary, [(code, charge) for charge in coarse], folder, "full_scale_coarse")
    knee = full_scale(coarse, [record["out_low_v"] for record in records])
    fine = [knee - 25000.0 + 500.0 * step for step in range(51)] + [coarse[-1]]
    records = run_model(binary, [(code, charge) for charge in fine], folder, "full_scale_fine")
    return full_scale(fine, [record["out_low_v"] for record in records])


def block_deck(header, netlist, bench, lines=()):
    """Return a deck of one bench file on the run's cells, with lines added at its end."""
    return "\n".join([f"* {bench}", header, f".include {netlist}", frame.OPTIONS,
                      spice.inline(spice.ROOT / bench), *lines, ".end"])


def subtraction_terms(value, cycles=4):
    """Return the gains, cross shares and offsets of both read pairs and X0 from the measures.

    The HG read is fitted over the first three cycles. The LG read is fitted over the first,
    the third and the fourth, so its cross share is taken at the larger HG step."""
    kinds = ("col_lr", "col_hr", "col_hs", "col_ls", "x0h", "x0l", "outh", "outl")
    missing = [f"{kind}{number}" for number in range(1, cycles + 1) for kind in kinds
               if f"{kind}{number}" not in value]
    if missing:
        raise fit.FitError(f"subtraction measures missing: {', '.join(missing)}")

    def pick(kind, numbers):
        return [value[f"{kind}{number}"] for number in numbers]

    def differences(numbers):
        high = [r - s for r, s in zip(pick("col_hr", numbers), pick("col_hs", numbers))]
        low = [r - s for r, s in zip(pick("col_lr", numbers), pick("col_ls", numbers))]
        return high, low

    high_cycles, low_cycles = (1, 2, 3), (1, 3, 4)
    high, low = differences(high_cycles)
    gain_high, cross_high, offset_high = cds_terms(pick("x0h", high_cycles), pick("outh", high_cycles),
                                                   high, low)
    high, low = differences(low_cycles)
    gain_low, cross_low, offset_low = cds_terms(pick("x0l", low_cycles), pick("outl", low_cycles),
                                                low, high)
    zero = value["x0h1"]
    return {"output_zero": zero, "cds_gain_high": gain_high, "cds_gain_low": gain_low,
            "cds_offset_high": offset_high, "cds_offset_low": offset_low + value["x0l1"] - zero,
            "cds_cross_high": cross_high, "cds_cross_low": cross_low}


def subtraction(header, netlist, low, high, steps, vdd, folder):
    """Return the gains, cross shares and offsets of both read pairs and X0."""
    levels = cycle_levels(low, high, *steps)
    cycles = range(1, len(levels) + 1)
    control = [".control", "set noaskquit", "save v(xdut.col) v(out)",
               f"tran {STEP} {CYCLE_START + len(levels) * CYCLE:.6g}", *cds_measures(len(levels)), ".endc"]
    log = spice.run(block_deck(header, netlist, "bench/model_cds.sp", cds_stimulus(levels, vdd) + control),
                    folder, "model_cds")
    names = [f"{kind}{number}" for number in cycles
             for kind in ("col_lr", "col_hr", "col_hs", "col_ls", "x0h", "x0l", "outh", "outl")]
    return subtraction_terms(spice.values(log, names), len(levels))


def main():
    try:
        env = spice.environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP"))
        header_path = env["SIGNOFF_HEADER"]
        header = Path(header_path).read_text()
        netlist = env["SIGNOFF_NETLIST"]
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
        tx_capacitance, stop_level = pd_parameters()

        # SN capacitance and reset levels
        log = spice.run(block_deck(header, netlist, "bench/model_sn.sp"), folder, "model_sn")
        node = spice.values(log, ["c_sn", "sn_low_v", "sn_high_v"])
        if not 0 < node["c_sn"] < 1e-13:
            raise fit.FitError(f"SN capacitance out of range: {node['c_sn']:g} F")
        print(f"C_SN {node['c_sn'] * 1e15:.3f} fF, LG reset {node['sn_low_v']:.4f} V, "
              f"HG reset {node['sn_high_v']:.4f} V", flush=True)

        # HDR capacitance at every code
        log = spice.run(block_deck(header, netlist, "bench/model_hdr.sp"), folder, "model_hdr")
        base, bits, residual = trim_fit(capacitances(log))
        print(f"C_HDR at code 0 {base * 1e15:.2f} fF, bits "
              + " ".join(f"{bit * 1e15:.3f}" for bit in bits)
              + f" fF, worst code off the bit sum by {residual * 1e15:.3f} fF", flush=True)

        # follower curve and amplifier levels
        log = spice.run(block_deck(header, netlist, "bench/model_dc.sp"), folder, "model_dc")
        lowest = stop_level - tx_capacitance * vdd / node["c_sn"]
        follower, residual = follower_fit(spice.table(folder / "follower.txt", 2),
                                          lowest - FOLLOWER_MARGIN, node["sn_low_v"] + 0.02)
        clip = spice.values(log, ["out_min_v", "out_max_v"])
        print(f"follower gain {follower['follower_gain']:.4f}, worst point off the fit by "
              f"{residual * 1e3:.2f} mV; out from {clip['out_min_v']:.3f} to {clip['out_max_v']:.3f} V",
              flush=True)

        # sampling and subtraction: HG steps of the packets that the HG and LG slopes end at, and
        # a large LG step
        steps = (PACKETS[2] * ELECTRON / node["c_sn"], LOW_STEP, PACKETS[3] * ELECTRON / node["c_sn"])
        cds = subtraction(header, netlist, node["sn_low_v"], node["sn_high_v"], steps, vdd, folder)
        print(f"X0 {cds['output_zero']:.4f} V, gains {cds['cds_gain_high']:.4f} HG and "
              f"{cds['cds_gain_low']:.4f} LG, cross shares {cds['cds_cross_high'] * 100:.3f} and "
              f"{cds['cds_cross_low'] * 100:.3f} %, offsets {cds['cds_offset_high'] * 1e3:.2f} and "
              f"{cds['cds_offset_low'] * 1e3:.2f} mV", flush=True)

        # transistors, a warm-up dark frame and then the packets of the HG and LG slopes
        log = spice.run(frame.deck(header, netlist, PACKETS, CODE, noise.sn_measures(len(PACKETS)),
                                   title="dualgain model comparison frames"), folder, "model_frames")
        high, low = frame.signals(log, len(PACKETS))
        transistor_gain, transistor_low_gain = gains(PACKETS, high, low)
        level = spice.values(log, ["snr2", "sns2", "snr3", "sns3"])
        moved = noise.moved_electrons(level["snr2"] - level["sns2"], level["snr3"] - level["sns3"],
                                      PACKETS[2] - PACKETS[1])
        print(f"transistor gains {transistor_gain * 1e6:.3f} (HG) and {transistor_low_gain * 1e6:.4f} "
              f"(LG) uV/e-, charge moved on SN in the dark frame {moved:.1f} e-", flush=True)

        # noise terms at the SN level of the dark frame
        sn_level = level["snr2"]
        track = noise.integrate(noise.spectrum(header, netlist, "track", folder, sn_level), noise.CDS_TIME)
        autozero = noise.integrate(noise.spectrum(header, netlist, "az", folder, sn_level),
                                   noise.READ_TIME, 0.5)
        read = noise.integrate(noise.spectrum(header, netlist, "read", folder, sn_level),
                               noise.READ_TIME, 0.5)
        sampled_high = 2.0 * BOLTZMANN * kelvin / noise.hold_capacitance(netlist, header_path)
        sampled_low = 2.0 * BOLTZMANN * kelvin / noise.hold_capacitance(netlist, header_path,
                                                                        "lr_top", "lr_bot")
    except (spice.SimulationError, fit.FitError, OSError) as error:
        print(f"model testbench failed: {error}", file=sys.stderr)
        return 1

    parameters = {"sn_capacitance": node["c_sn"], "hdr_capacitance_code0": base}
    parameters.update({f"trim_capacitance_bit{bit}": value for bit, value in enumerate(bits)})
    parameters.update({"reset_level": node["sn_low_v"],
                       "hdr_release_step": node["sn_low_v"] - node["sn_high_v"],
                       "stop_level": stop_level, "tx_capacitance": tx_capacitance, "tx_swing": vdd})
    parameters.update(follower)
    parameters.update(cds)
    parameters.update({"out_min": clip["out_min_v"], "out_max": clip["out_max_v"]})

    # The SN shot noise is in electrons, so it is referred to out with the model's own gain.
    gain_estimate = cds["cds_gain_high"] * follower["follower_gain"] * ELECTRON / node["c_sn"]
    circuit = track + autozero + read
    parameters["noise_high"] = math.sqrt(circuit + sampled_high + abs(moved) * gain_estimate ** 2)
    parameters["noise_low"] = math.sqrt(circuit + sampled_low)

    try:
        # the model in Icarus, the same packets, then the LG full scale at code 0
        write_parameters(parameters, folder)
        binary = compile_model(folder, folder)
        records = run_model(binary, [(CODE, charge) for charge in PACKETS], folder, "model_gain")
        model_gain, model_low_gain = gains(PACKETS, high_signals(records), low_signals(records))
        full = model_full_scale(binary, folder)
        noise_e = parameters["noise_high"] / model_gain
        error = error_pct(model_gain, transistor_gain)
        low_error = error_pct(model_low_gain, transistor_low_gain)
        range_db = dynamic_range_db(full, noise_e)
    except (spice.SimulationError, fit.FitError, OSError) as failure:
        print(f"model testbench failed: {failure}", file=sys.stderr)
        return 1

    print("The figures compare the real-number model with the transistors of this run's netlist; "
          "the noise is an estimate from .noise and kT/C, not a periodic noise analysis")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"model_gain_uv = {model_gain * 1e6:.4f}")
    print(f"transistor_gain_uv = {transistor_gain * 1e6:.4f}")
    print(f"model_lg_gain_uv = {model_low_gain * 1e6:.5f}")
    print(f"transistor_lg_gain_uv = {transistor_low_gain * 1e6:.5f}")
    print(f"full_scale_ke = {full / 1e3:.2f}")
    print(f"hg_noise_e = {noise_e:.2f}")
    print(f"cg_err_pct = {error:.3f}")
    print(f"lg_cg_err_pct = {low_error:.3f}")
    print(f"dr_db = {range_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
