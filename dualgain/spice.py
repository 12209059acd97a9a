"""ngspice runs and their printed values"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", re.M)
FAILURE = re.compile(
    r"^.*(\berror\b|fatal|timestep too small|simulation interrupted|"
    r"no such vector|could not find a valid modelname).*$",
    re.M | re.I)


class SimulationError(RuntimeError):
    pass


def inline(path, root=ROOT):
    """Return a bench file's text with $ROOT filled in and its own includes inlined."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"bench file missing: {path}")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match and not match.group(1).startswith("/"):
            lines.append(inline(root / match.group(1), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def corner_header(header, vdd=None, temp=None):
    """Return signoff's header text with the supply and temperature replaced."""
    header = Path(header)
    if not header.is_file():
        raise SimulationError(f"simulation header missing: {header}")
    lines = []
    for line in header.read_text().splitlines():
        if temp is not None and re.match(r"^\s*\.temp\b", line, re.I):
            line = f".temp {temp}"
        if vdd is not None and re.match(r"^\s*\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines)


def environment(names):
    """Return signoff's variables of a command testbench, or raise when one is unset."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def run(deck, folder, name):
    """Run one deck in batch mode and return its log, or raise on any failure."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    print(f"running {name}", flush=True)
    env = dict(os.environ)
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {proc.returncode}")
    failure = FAILURE.search(log)
    if failure:
        raise SimulationError(f"{name}: {failure.group(0).strip()}")
    return log


def values(log, names):
    """Return the named values printed as 'name = number', or raise if one is missing."""
    found = {}
    for key, text in VALUE.findall(log):
        found[key.lower()] = text
    result = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise SimulationError(f"simulator output has no value for {name}")
        try:
            result[name] = float(text)
        except ValueError:
            raise SimulationError(f"simulator value of {name} is not a number: {text}") from None
    return result


def table(path, columns):
    """Read a wrdata file of columns; raise on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"simulator table missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is garbled") from None
        if len(row) != columns:
            raise SimulationError(f"{path.name} line {number} has {len(row)} columns, not {columns}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"simulator table is empty: {path}")
    return rows
