"""Sequencer through the stock flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "dg_seq"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
UNTIMED_NS = 1.0e6
STAGE = re.compile(r"^Running \S+, stage (\S+)")


class FlowError(RuntimeError):
    pass


def run_flow(work):
    """Run the stock flow up to its final report and return the folders of the run."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    folders = {kind: work / kind / PLATFORM / DESIGN / "base"
               for kind in ("logs", "reports", "results")}
    target = folders["logs"] / "6_report.log"
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=4",
               str(target)]
    print(f"running the stock flow on {PLATFORM}, log in {work / 'flow.log'}", flush=True)
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            if stage:
                print(f"stage {stage.group(1)}", flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow exited with {status}, see {work / 'flow.log'}")
    return folders


def route_violations(folders):
    """Return the detailed router's count of violations."""
    path = folders["logs"] / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"route metrics missing: {path}")
    metrics = json.loads(path.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{path.name} has no {key}")
    return int(metrics[key])


def corner_slacks(folders):
    """Return the worst setup and hold slack at each corner, read from the final report."""
    path = folders["reports"] / "corner_slack.txt"
    if not path.is_file():
        raise FlowError(f"corner slack report missing: {path}")
    slacks = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(setup|hold) (\w+) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path.name} has an unparsed line: {line!r}")
        try:
            slack = float(match.group(3))
        except ValueError:
            raise FlowError(f"{path.name} has no number in {line!r}") from None
        # The timer gives an infinite or huge slack where no path of that kind was timed.
        if not math.isfinite(slack) or abs(slack) > UNTIMED_NS:
            raise FlowError(f"{path.name} has no finite slack in {line!r}")
        slacks[match.group(1), match.group(2)] = slack
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FlowError(f"{path.name} has no {check} slack at {corner}")
    return slacks


def check_derates(folders):
    """Raise unless the constraints of the final report carry the 5 % derates."""
    path = folders["results"] / "6_1_fill.sdc"
    if not path.is_file():
        raise FlowError(f"final constraints missing: {path}")
    found = {}
    for match in re.finditer(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$",
                             path.read_text(), re.M):
        found[match.group(1)] = float(match.group(2))
    for kind, factor in DERATES.items():
        if kind not in found or abs(found[kind] - factor) > 1e-6:
            raise FlowError(f"{path.name} has no {kind} derate of {factor}")


def main():
    try:
        env = spice.environment(("SIGNOFF_DIR",))
        work = Path(env["SIGNOFF_DIR"]).resolve() / "orfs"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)

        # run synthesis to the final report
        folders = run_flow(work)

        # read the router's and the timer's figures
        violations = route_violations(folders)
        print(f"route violations: {violations}", flush=True)
        slacks = corner_slacks(folders)
        for (check, corner), slack in sorted(slacks.items()):
            print(f"{check} slack at {corner}: {slack:.4f} ns", flush=True)
        check_derates(folders)
    except (spice.SimulationError, FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in CORNERS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
