"""Datasheet tables and plots"""

import argparse
import csv
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import fit

ROOT = Path(__file__).resolve().parent.parent
NOT_RUN = "not run"
CORNERS = ("tt", "ss", "ff")
CONFIGS = ("signoff/dualgain.toml", "signoff/dualgain_core.toml")
LIMITS = "signoff/dualgain.limits.toml"
NOISE_PARTS = (
    ("column_e", "follower and sink, sampled twice"),
    ("ktc_e", "kT/C of the two HG samples"),
    ("az_e", "autozero sample on x"),
    ("read_e", "CDS amplifier in the read"),
    ("sn_e", "charge moved on SN"),
)
TIMING_SIGNALS = ("rst", "hdr", "tx", "b_lr", "s_lr", "b_hr", "s_hr", "b_hs", "s_hs",
                  "b_ls", "s_ls", "az", "rx_h", "rd_h", "valid_h", "rx_l", "rd_l", "valid_l")
STEP_TICKS = (0, 10, 20, 30, 45, 63, 113)
INTENDED_SOURCE = {"model": "model", "seqtb": "RTL and model", "flow": "routed RTL"}
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
PNG_DPI = 100


class InputError(ValueError):
    pass


def warn(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def number(text, what):
    """Return a finite float, or raise with the name of what was read."""
    if not NUMBER.match(text):
        raise InputError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{what}: '{text}' is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path.read_text(errors="replace")


# ---- run readers ---------------------------------------------------------------------

def printed(text, names, where="log"):
    """Return the figures that a run printed as 'name = number', for the names asked."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{where}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{where}: no printed value of " + ", ".join(missing))
    return found


def values_csv(path):
    """Return the rows of signoff's values.csv as dicts with a float value."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value", "unit", "netlist"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise InputError(f"{path}: header is not row,where,value,unit,netlist")
    entries = []
    for number_, entry in enumerate(reader, 2):
        if None in entry or any(entry[key] is None for key in needed):
            raise InputError(f"{path} line {number_} has the wrong number of fields")
        entry = dict(entry)
        entry["value"] = number(entry["value"].strip(), f"{path} line {number_}")
        entries.append(entry)
    return entries


def report(path):
    """Return signoff's report.json as a dict with its figures and checks."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise InputError(f"{path} has no checks")
    return data


def record(path, columns):
    """Return the named columns of a whitespace-separated record with a '#' header line."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise InputError(f"{path}: the first line is not a '#' header naming the columns")
    names = lines[0][1:].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise InputError(f"{path}: no column " + ", ".join(missing))
    result = {name: [] for name in columns}
    for number_, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path} line {number_} has {len(fields)} fields, not {len(names)}")
        for name in columns:
            result[name].append(number(fields[names.index(name)], f"{path} line {number_}"))
    if len(result[columns[0]]) < 2:
        raise InputError(f"{path} holds fewer than two points")
    return result


def lginl_points(folder):
    """Return packets (e-), LG signals (V), full scale (e-) and INL (% FS) of one lginl run."""
    folder = Path(folder)
    deck = read_text(folder / "inl_frames.sp")
    packets = {}
    for match in re.finditer(r"^Xpd(\d+)\s.*\bpd_model\s+packet=(\S+)", deck, re.M):
        packets[int(match.group(1))] = number(match.group(2), f"{folder}/inl_frames.sp packet")
    count = len(packets)
    if count < 3 or sorted(packets) != list(range(1, count + 1)):
        raise InputError(f"{folder}/inl_frames.sp: the packets are not numbered 1 to N")
    names = [f"lg{index}_mv" for index in range(1, count + 1)] + ["full_scale_ke", "inl_pct"]
    figures = printed(read_text(folder / "command.log"), names, f"{folder}/command.log")
    charges = [packets[index] for index in range(1, count + 1)]
    signals = [figures[f"lg{index}_mv"] * 1e-3 for index in range(1, count + 1)]
    return charges, signals, figures["full_scale_ke"] * 1e3, figures["inl_pct"]


def deviations_pct(charges, signals, full_scale):
    """Return each point's deviation from the least-squares line, in % of full scale."""
    slope, intercept = fit.line(charges, signals)
    span = slope * full_scale
    if span == 0:
        raise InputError("the fitted line is flat")
    return [100.0 * (s - (slope * q + intercept)) / span for q, s in zip(charges, signals)]


def noise_parts(folder):
    """Return the noise parts, the total (e- rms) and the HG gain (uV/e-) of one noise run."""
    names = [name for name, _ in NOISE_PARTS] + ["hg_noise_e", "hg_gain_uv"]
    return printed(read_text(Path(folder) / "command.log"), names, f"{folder}/command.log")


def trim_points(folder):
    """Return the codes and ratios that one trim run measured at 27 C and 1.8 V, and its pick."""
    path = Path(folder) / "command.log"
    text = read_text(path)
    figures = printed(text, ["ratio_mid", "code", "ratio", "ratio_err_pct"], str(path))
    points = {16: figures["ratio_mid"]}
    for match in re.finditer(r"^ratio at code (\d+), 27 C and 1\.8 V: (\S+)$", text, re.M):
        points[int(match.group(1))] = number(match.group(2), f"{path}: ratio")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 31:
        raise InputError(f"{path}: code {code} is not a trim code")
    return sorted(points.items()), int(code), figures


def timing(text):
    """Return the Icarus dump as a list of (time in ns, {signal: level})."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise InputError("the timing dump has no '#' header")
    names = lines[0][1:].split()
    if names[0] != "time_ns" or not set(TIMING_SIGNALS + ("start",)) <= set(names):
        raise InputError("the timing dump does not name time_ns, start and every output")
    samples = []
    for number_, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"timing dump line {number_} has {len(fields)} fields")
        if any(field not in ("0", "1") for field in fields[1:]):
            raise InputError(f"timing dump line {number_} holds an unknown level: {line}")
        levels = {name: int(field) for name, field in zip(names[1:], fields[1:])}
        samples.append((number(fields[0], f"timing dump line {number_}"), levels))
    return samples


def start_tick(samples):
    """Return the time of the clock edge that first sees start high."""
    for time, levels in samples:
        if levels["start"]:
            return time
    raise InputError("the timing dump never sees start")


def deck_cells(folder):
    """Return the subcircuits that the decks of one run folder instantiate."""
    names = set()
    for deck in Path(folder).rglob("*.sp"):
        joined = re.sub(r"\n\+", " ", read_text(deck))
        for line in joined.splitlines():
            if re.match(r"^\s*x", line, re.I):
                fields = [field for field in line.split() if "=" not in field]
                if len(fields) > 1:
                    names.add(fields[-1].lower())
    return names


def extracted_cells(folder):
    """Return the cells that a run's cells.spice takes from an extracted layout."""
    text = read_text(Path(folder) / "cells.spice")
    return {match.group(1).lower()
            for match in re.finditer(r"^\*\s*(\S+), extracted by", text, re.M)}


def source(bench_folder):
    """Return what a bench simulates: the extracted core, the schematic or the bench model."""
    runs = sorted(path for path in Path(bench_folder).iterdir() if path.is_dir())
    if not runs:
        raise InputError(f"{bench_folder} holds no run")
    cells = deck_cells(runs[0])
    if cells & extracted_cells(runs[0]):
        return "extracted core"
    if any(cell.startswith("sky130_") or cell.startswith("dg_") for cell in cells):
        return "schematic"
    return "bench model"


# ---- rows ----------------------------------------------------------------------------

def worst(values, minimum=None, maximum=None):
    """Return the value with the least margin to its limits."""
    if not values:
        raise InputError("no value to judge")

    def margin(value):
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins) if margins else 0.0
    return min(values, key=margin)


def figure_text(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    prefix = "sigma " if spec.get("statistic") == "sigma" else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{prefix}{figure_text(low)} to {figure_text(high)}{unit}"
    if low is not None:
        return f"{prefix}at least {figure_text(low)}{unit}"
    if high is not None:
        return f"{prefix}at most {figure_text(high)}{unit}"
    return "no limit"


def place(where):
    """Return signoff's 'ff temp=-20 vdd=1.89' as 'ff, -20 C, 1.89 V'."""
    if "," in where:
        return where
    parts = []
    for field in where.split():
        if field.startswith("temp="):
            parts.append(f"{field[5:]} C")
        elif field.startswith("vdd="):
            parts.append(f"{field[4:]} V")
        elif parts and parts[-1] == "sample":
            parts[-1] = f"sample {field}"
        else:
            parts.append(field)
    return ", ".join(parts)


def load_specs(root):
    """Return the specification's rows and the project's own rows, each with its configuration."""
    locked = tomllib.loads(read_text(root / LIMITS))
    locked_names = [spec["name"] for spec in locked.get("spec", [])]
    specification, own = [], []
    for config in CONFIGS:
        data = tomllib.loads(read_text(root / config))
        name = Path(config).stem
        if "include" in data:
            data.setdefault("spec", [])
            data["spec"] = tomllib.loads(read_text(root / data["include"])).get("spec", []) + data["spec"]
        for spec in data.get("spec", []):
            entry = dict(spec, config=name)
            (specification if spec["name"] in locked_names else own).append(entry)
    return specification, own


class Runs:
    """The folders that signoff leaves, read once per configuration."""

    def __init__(self, runs):
        self.path = Path(runs)
        self.values = {}
        self.reports = {}
        self.sources = {}

    def config_values(self, config):
        if config not in self.values:
            try:
                self.values[config] = values_csv(self.path / config / "spec" / "values.csv")
            except InputError as error:
                warn(str(error))
                self.values[config] = None
        return self.values[config]

    def config_report(self, config):
        if config not in self.reports:
            try:
                self.reports[config] = report(self.path / config / "report.json")
            except InputError as error:
                warn(str(error))
                self.reports[config] = None
        return self.reports[config]

    def bench_source(self, config, bench):
        key = (config, bench)
        if key not in self.sources:
            try:
                self.sources[key] = source(self.path / config / "spec" / bench)
            except (InputError, OSError) as error:
                warn(f"source of {bench}: {error}")
                self.sources[key] = NOT_RUN
        return self.sources[key]


def row_cells(spec, runs, commit):
    """Return the table cells of one row: limit, typical at tt, worst, where, source, run."""
    name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
    bench = spec["figure"].split(".")[0]
    cells = [name, limit_text(spec), NOT_RUN, NOT_RUN, "", INTENDED_SOURCE.get(bench, ""), ""]
    entries = runs.config_values(spec["config"])
    report_data = runs.config_report(spec["config"])
    found = [entry for entry in entries or [] if entry["row"] == spec["name"]]
    if not found:
        warn(f"{spec['name']}: no value in the runs")
        return cells
    values = [entry["value"] for entry in found]
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    typical = [entry["value"] for entry in found if entry["where"].split()[0].rstrip(",") == "tt"]
    if typical:
        cells[2] = figure_text(worst(typical, spec.get("min"), spec.get("max"))) + unit
    elif not set(spec.get("corners", CORNERS)) & {"tt"}:
        cells[2] = f"{', '.join(spec['corners'])} only"
    figure = None
    if report_data:
        figure = report_data.get("figures", {}).get(f"spec.{spec['name']}")
    if not isinstance(figure, (int, float)):
        warn(f"{spec['name']}: no figure in report.json, worst taken from values.csv")
        figure = worst(values, spec.get("min"), spec.get("max"))
    where = [entry["where"] for entry in found
             if abs(entry["value"] - figure) <= 1e-9 * max(1.0, abs(figure))]
    status = status_of(report_data, spec["name"])
    cells[3] = figure_text(figure) + unit + ("" if status != "fail" else " (not met)")
    cells[4] = place(where[0]) if where else NOT_RUN
    if found[0]["netlist"] == "layout":
        cells[5] = "extracted cell"
    elif bench not in INTENDED_SOURCE:
        cells[5] = runs.bench_source(spec["config"], bench)
    cells[6] = f"{bench}, {commit}" if commit else bench
    return cells


def status_of(report_data, name):
    if not report_data:
        return None
    for check in report_data["checks"].values():
        for item in check.get("items", []):
            if item.get("name") == name:
                return item.get("status")
    return None


# ---- reStructuredText ------------------------------------------------------------------

def generated_header(command):
    return f".. Generated by {command}. Do not edit, run the command again.\n\n"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell) if str(cell) else " "
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return "\n".join(lines) + "\n"


def figure_rst(image, caption):
    return f".. figure:: {image}\n   :width: 100%\n\n   {caption}\n"


# ---- plots ---------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def save(figure, path, command):
    figure.savefig(path, dpi=PNG_DPI, metadata={"Description": f"Generated by {command}"})
    pyplot().close(figure)
    size = Path(path).stat().st_size
    print(f"wrote {path} ({size // 1024} kB)", flush=True)
    if size > 80 * 1024:
        warn(f"{path} is {size // 1024} kB, over 80 kB")


def plot_lg(points, path, command):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6),
                                         gridspec_kw={"height_ratios": [3, 2]})
    for corner, (charges, signals, full_scale, inl) in points.items():
        kilo = [charge / 1e3 for charge in charges]
        slope, intercept = fit.line(charges, signals)
        line = top.plot(kilo, [signal * 1e3 for signal in signals], "o", markersize=4,
                        label=f"{corner}, full scale {full_scale / 1e3:.0f} ke-")[0]
        top.plot([0, full_scale / 1e3], [intercept * 1e3, (slope * full_scale + intercept) * 1e3],
                 color=line.get_color(), linewidth=0.8)
        bottom.plot(kilo, deviations_pct(charges, signals, full_scale), "o-", markersize=3,
                    color=line.get_color(), linewidth=0.8, label=f"{corner}, INL {inl:.2f} % FS")
    top.set_ylabel("LG signal X0 - out (mV)")
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("deviation (% FS)")
    bottom.set_xlabel("packet (ke-)")
    low, high = bottom.get_ylim()
    bottom.set_ylim(low - 0.35 * (high - low), high)
    bottom.legend(fontsize=8, loc="lower left", ncol=3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, command)


def plot_model_transfer(records, path, command):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(records), figsize=(3.3 * len(records), 3.4))
    axes = axes if len(records) > 1 else [axes]
    for axis, (title, data) in zip(axes, records.items()):
        axis.plot([charge / 1e3 for charge in data["charge_e"]], data["out_v"], linewidth=1)
        axis.set_title(title, fontsize=9, loc="left")
        axis.set_xlabel("packet (ke-)")
        axis.set_ylabel("out (V)")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, command)


def plot_ratio(model, trims, path, command):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    if model:
        axis.plot(model["code"], model["ratio"], "-", color="gray", linewidth=1, label="model")
    for corner, (points, code, _) in trims.items():
        codes = [point[0] for point in points]
        ratios = [point[1] for point in points]
        line = axis.plot(codes, ratios, "o", markersize=5, label=f"{corner}, code {code} picked")[0]
        axis.plot([code], [dict(points)[code]], "o", markersize=10, fillstyle="none",
                  color=line.get_color())
    axis.axhspan(19.8, 20.2, color="green", alpha=0.12, label="20 within 1 %")
    axis.set_xlabel("trim code")
    axis.set_ylabel("HG / LG gain ratio")
    axis.set_xlim(-0.5, 31.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path, command)


def plot_noise(parts, path, command):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    names = [name for name, _ in NOISE_PARTS] + ["hg_noise_e"]
    labels = ["follower, sink", "kT/C", "az on x", "read", "SN charge", "total"]
    width = 0.8 / len(parts)
    for index, (corner, figures) in enumerate(parts.items()):
        axis.bar([position + (index - (len(parts) - 1) / 2) * width for position in range(len(names))],
                 [figures[name] for name in names], width, label=corner)
    axis.axhline(25, color="red", linewidth=0.8, linestyle="--", label="limit 25 e-")
    axis.set_xticks(range(len(names)))
    axis.set_xticklabels(labels, fontsize=8)
    axis.set_ylabel("e- rms at SN")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path, command)


def plot_timing(samples, path, command):
    plt = pyplot()
    origin = start_tick(samples)
    figure, axis = plt.subplots(figsize=(8, 5.8))
    for row, name in enumerate(TIMING_SIGNALS):
        times, levels = [], []
        for time, sample in samples:
            times.append((time - origin) / 1e3)
            levels.append(sample[name])
        base = len(TIMING_SIGNALS) - 1 - row
        axis.step(times, [base + 0.7 * level for level in levels], where="post", linewidth=1)
        axis.text(times[0] - 0.2, base + 0.2, name, ha="right", fontsize=8)
    for number_, (low, high) in enumerate(zip(STEP_TICKS, STEP_TICKS[1:]), 1):
        axis.axvline(low / 10, color="gray", linewidth=0.5, linestyle=":")
        axis.text((low + high) / 20, len(TIMING_SIGNALS) + 0.1, str(number_), ha="center", fontsize=8)
    axis.axvline(STEP_TICKS[-1] / 10, color="gray", linewidth=0.5, linestyle=":")
    axis.set_yticks([])
    axis.set_xlabel("time from the clock edge that sees start (us), one tick is 0.1 us")
    axis.set_xlim(-0.5, samples[-1][0] / 1e3 - origin / 1e3)
    axis.set_ylim(-0.3, len(TIMING_SIGNALS) + 0.6)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    figure.tight_layout()
    save(figure, path, command)


# ---- sections --------------------------------------------------------------------------

def commit_of(runs):
    """Return the short commit and run date of the project that holds the runs, if known."""
    project = Path(runs).resolve().parent.parent
    if not (project / ".git").exists() or not shutil.which("git"):
        return None, None
    result = subprocess.run(["git", "-C", str(project), "log", "-1", "--format=%h"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        return None, None
    dirty = subprocess.run(["git", "-C", str(project), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    commit = result.stdout.strip() + (" with uncommitted changes" if dirty else "")
    stamps = [path.stat().st_mtime for path in Path(runs).glob("*/report.json")]
    date = None
    if stamps:
        date = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).date().isoformat()
    return commit, date


CHECKOUT = {}


def project_commit():
    """Return the commit of the checkout, as it stood before this run wrote anything."""
    if "commit" not in CHECKOUT:
        commit, _ = commit_of(ROOT / "build" / "signoff")
        CHECKOUT["commit"] = commit or "unknown"
    return CHECKOUT["commit"]


def not_run_sentence(rows):
    names = [f"``{row[0].split()[0]}``" for row in rows if row[3] == NOT_RUN]
    if not names:
        return ""
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f" The run holds no figure of {listed}, so {'it is' if len(names) == 1 else 'they are'} not run."


def verdicts(runs):
    sentences = []
    for config in CONFIGS:
        name = Path(config).stem
        data = runs.config_report(name)
        if data is None:
            sentences.append(f"The run of ``{config}`` left no report, so its rows are not run.")
            continue
        sentence = f"The run of ``{config}`` ended in SIGNOFF {data.get('verdict', 'with no verdict')}"
        layout = []
        for check in ("drc", "lvs"):
            items = data["checks"].get(check, {}).get("items", [])
            if items:
                passed = all(item.get("status") == "pass" for item in items)
                layout.append(f"{check.upper()} {'clean' if check == 'drc' else 'matched'} on "
                              f"{', '.join(item['name'] for item in items)}" if passed
                              else f"{check.upper()} failing")
        sentences.append(sentence + (" with " + " and ".join(layout) if layout else "") + ".")
    return " ".join(sentences)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dualgain.datasheet")
    parser.add_argument("--runs", default="build/signoff", help="folder of signoff's runs")
    parser.add_argument("--model", default="build/model", help="folder of the model's records")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet")
    parser.add_argument("--label", default="", help="name of the run in captions")
    arguments = parser.parse_args(argv)

    project_commit()
    runs_path = Path(arguments.runs)
    doc = Path(arguments.doc)
    model = Path(arguments.model)
    command = f"make datasheet RUNS={arguments.runs}" + (f' LABEL="{arguments.label}"' if arguments.label else "")
    commit, date = commit_of(runs_path)
    label = arguments.label or (f"signoff run of commit {commit}" + (f" on {date}" if date else "")
                                if commit else f"signoff run in {arguments.runs}")
    print(f"datasheet from {runs_path} ({label}), model records from {model}", flush=True)
    if not runs_path.is_dir():
        warn(f"{runs_path} is missing, so every row is not run")
    runs = Runs(runs_path)
    header = generated_header(command)
    problems = 0

    # tabulate the specification's rows and the own rows
    print("tables of the rows", flush=True)
    specification, own = load_specs(ROOT)
    columns = ["Row", "Limit", "Typical (tt)", "Worst", "Where", "Source", "Run"]
    widths = [16, 16, 12, 14, 16, 12, 14]
    rows = [row_cells(spec, runs, commit) for spec in specification]
    (doc / "datasheet_rows.rst").write_text(
        header + f"The figures come from the {label}.{not_run_sentence(rows)}\n\n"
        + list_table(columns, rows, widths))
    rows = [row_cells(spec, runs, commit) for spec in own]
    (doc / "datasheet_own.rst").write_text(
        header + f"The figures come from the {label}. {verdicts(runs)}{not_run_sentence(rows)}\n\n"
        + list_table(columns, rows, widths))

    # tabulate the conversion gains at code 16
    print("conversion gain", flush=True)
    gain_rows = []
    for corner in CORNERS:
        path = runs_path / "dualgain" / "spec" / "chain" / corner / "run.log"
        try:
            figures = printed(read_text(path), ["hg_uv_per_e", "lg_uv_per_e", "ratio"], str(path))
            gain_rows.append([corner] + [figure_text(figures[name])
                                         for name in ("hg_uv_per_e", "lg_uv_per_e", "ratio")])
        except InputError as error:
            warn(f"chain at {corner}: {error}")
            gain_rows.append([corner, NOT_RUN, NOT_RUN, NOT_RUN])
    (doc / "datasheet_gain.rst").write_text(
        header + list_table(["Corner", "HG gain (uV/e-)", "LG gain (uV/e-)", "Ratio at code 16"],
                            gain_rows, [10, 20, 20, 20])
        + f"\nThe gains are the slopes that the chain runs of the {label} printed, HG from 0 to "
        "20 ke- and LG from 0 to 400 ke-, at code 16 (transistors with the extracted core).\n")

    # plot the LG transfer and INL
    print("LG transfer and INL", flush=True)
    points = {}
    for corner in CORNERS:
        try:
            points[corner] = lginl_points(runs_path / "dualgain" / "spec" / "lginl" / corner)
        except (InputError, fit.FitError) as error:
            warn(f"lginl at {corner}: {error}")
    text = header
    if points:
        plot_lg(points, doc / "datasheet_lg.png", command)
        missing = [corner for corner in CORNERS if corner not in points]
        text += figure_rst(
            "datasheet_lg.png",
            "LG transfer at code 0 and its deviation from the least-squares line, ten frames "
            "from 5 to 95 % of each corner's own full scale at the corner's supply, as printed "
            f"by the lginl runs (transistors with the extracted core, {label})."
            + (f" The {', '.join(missing)} run is not run." if missing else ""))
    else:
        problems += 1
        text += "The LG transfer and INL plot is not run, because no lginl run was found.\n"
    (doc / "datasheet_lg.rst").write_text(text)

    # plot the model's transfer records
    print("model transfer records", flush=True)
    records = {}
    for name, title in (("hg_transfer", "HG transfer on the model"),
                        ("lg_transfer", "LG transfer on the model")):
        try:
            records[title] = record(model / f"{name}.txt", ("charge_e", "out_v"))
        except InputError as error:
            warn(f"model record {name}: {error}")
    text = header
    if records:
        plot_model_transfer(records, doc / "datasheet_model.png", command)
        text += figure_rst(
            "datasheet_model.png",
            f"Transfer curves of the real-number model, from its records in {model} of the "
            f"checkout at commit {project_commit()} (model, not transistors).")
    if len(records) < 2:
        text += ("\nThe model's HG transfer and its knee are not run.\n" if "HG transfer on the model" not in records
                 else "") + ("\nThe model's LG transfer is not run.\n" if "LG transfer on the model" not in records
                             else "")
    (doc / "datasheet_model.rst").write_text(text)

    # tabulate the trim and plot the ratio at each code
    print("gain ratio at each code", flush=True)
    try:
        ratio_model = record(model / "ratio_codes.txt", ("code", "ratio"))
    except InputError as error:
        warn(f"model record ratio_codes: {error}")
        ratio_model = None
    trims = {}
    for corner in CORNERS:
        try:
            trims[corner] = trim_points(runs_path / "dualgain" / "spec" / "trim" / f"{corner}_temp_27_vdd_1.8")
        except InputError as error:
            warn(f"trim at {corner}: {error}")
    text = header
    trim_rows = []
    for corner in CORNERS:
        if corner in trims:
            _, code, figures = trims[corner]
            trim_rows.append([corner, f"{figures['ratio_mid']:.3f}", str(code),
                              f"{figures['ratio']:.3f}", f"{figures['ratio_err_pct']:.2f} %"])
        else:
            trim_rows.append([corner, NOT_RUN, NOT_RUN, NOT_RUN, NOT_RUN])
    text += list_table(["Corner", "Ratio at code 16", "Code picked", "Ratio at the code", "Error from 20"],
                       trim_rows, [10, 18, 14, 18, 16])
    text += (f"\nThe table comes from the trim runs at 27 C and 1.8 V of the {label} "
             "(transistors with the extracted core).\n\n")
    if trims or ratio_model:
        plot_ratio(ratio_model, trims, doc / "datasheet_ratio.png", command)
        caption = ("Gain ratio against trim code. The dots are the codes that the trim procedure "
                   f"measured at 27 C and 1.8 V in the trim runs of the {label} (transistors "
                   "with the extracted core), and the ring marks the code picked.")
        caption += (f" The line is the model, from {model}/ratio_codes.txt of the checkout at "
                    f"commit {project_commit()}." if ratio_model
                    else " The model's ratio at every code is not run.")
        text += figure_rst("datasheet_ratio.png", caption)
    else:
        problems += 1
        text += "The plot of the ratio at each code is not run.\n"
    (doc / "datasheet_ratio.rst").write_text(text)

    # tabulate and plot the noise parts
    print("noise parts by corner", flush=True)
    parts = {}
    for corner in CORNERS:
        try:
            parts[corner] = noise_parts(runs_path / "dualgain" / "spec" / "noise" / corner)
        except InputError as error:
            warn(f"noise at {corner}: {error}")
    text = header
    noise_rows = []
    for name, meaning in NOISE_PARTS + (("hg_noise_e", "total, in quadrature"),
                                        ("hg_gain_uv", "HG gain at out (uV/e-)")):
        noise_rows.append([meaning] + [figure_text(parts[corner][name]) if corner in parts else NOT_RUN
                                       for corner in CORNERS])
    text += list_table(["Part (e- rms)"] + list(CORNERS), noise_rows, [40, 12, 12, 12])
    text += (f"\nThe parts are printed by the noise runs of the {label} (transistors with the "
             "extracted core). They are an estimate from .noise, kT/C and the shot noise of the "
             "charge moved on SN, because ngspice has no periodic noise analysis.\n\n")
    if parts:
        plot_noise(parts, doc / "datasheet_noise.png", command)
        text += figure_rst("datasheet_noise.png",
                           f"HG read noise parts by corner, referred to SN (estimate, {label}, "
                           "extracted core).")
    else:
        problems += 1
    (doc / "datasheet_noise.rst").write_text(text)

    # draw one frame of the sequencer from Icarus
    print("sequencer timing in Icarus", flush=True)
    text = header
    try:
        samples = timing(icarus_dump(ROOT / "build" / "datasheet"))
        plot_timing(samples, doc / "datasheet_timing.png", command)
        text += figure_rst(
            "datasheet_timing.png",
            "One frame of the sequencer's outputs, drawn from an Icarus run of rtl/dg_seq.sv with "
            "a 10 MHz clock and one start pulse (bench/dg_seq_timing.sv). The numbers on top "
            "are the steps of the sequence.")
    except InputError as error:
        warn(f"timing: {error}")
        problems += 1
        text += "The timing diagram is not run, because the Icarus run of the sequencer failed.\n"
    (doc / "datasheet_timing.rst").write_text(text)

    print(f"datasheet tables and plots written to {doc}"
          + (f", {problems} plot(s) not run" if problems else ""), flush=True)
    return 0


def icarus_dump(folder):
    """Run the sequencer's timing testbench in Icarus and return what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "dg_seq_timing.vvp"
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise InputError("iverilog or vvp is not on the path")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "dg_seq_timing", "-o", str(image),
                            str(ROOT / "rtl/dg_seq.sv"), str(ROOT / "bench/dg_seq_timing.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise InputError("iverilog failed: " + build.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise InputError("vvp failed: " + run.stderr.strip())
    return "\n".join(line for line in run.stdout.splitlines()
                     if not line.startswith(("VCD", "dg_seq_timing.sv")) and "$finish" not in line)


if __name__ == "__main__":
    sys.exit(main())
