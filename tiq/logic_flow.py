# ----------------------------------------------------------------------------
# logic_flow.py  Stock OpenROAD flow on the calibration logic
# ----------------------------------------------------------------------------
"""Runs ORFS on tiq_cal and prints route violations and corner slacks."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tiq.measure import MeasureError, print_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "tiq_cal" / "config.mk"
STAGES = Path("sky130hd") / "tiq_cal" / "base"
CORNERS = ("slow", "fast")
CORES = 2
TARGET = "finish"

ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

def route_violations(text):
    """DRC violations left by detailed routing, from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise MeasureError(f"the route metrics are not JSON ({error})") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"the route metrics hold no count under {ROUTE_KEY} (found {value!r})")
    return value


def path_slacks(text):
    """{(corner, 'max' or 'min'): worst slack in ns} over the paths of a report_checks report."""
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise MeasureError("the corner report holds no path")
    worst = {}
    for block in blocks:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slacks = SLACK_LINE.findall(block)
        if not kind or not corner or len(slacks) != 1:
            first = block.strip().split("\n")[0]
            raise MeasureError(f"the path from {first} lacks its path type, corner or one slack line")
        try:
            slack = float(slacks[0])
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise MeasureError(f"the slack '{slacks[0]}' is not a finite number")
        key = (corner.group(1), kind.group(1))
        worst[key] = min(slack, worst.get(key, slack))
    return worst


def corner_slack(slacks, corner):
    """Worst of the setup and hold slack at one corner."""
    missing = [kind for kind in ("max", "min") if (corner, kind) not in slacks]
    if missing:
        raise MeasureError(f"the corner report has no {' or '.join(missing)} path at corner {corner}")
    return min(slacks[(corner, "max")], slacks[(corner, "min")])


def figures(work):
    """The bench's three figures from the flow's work folder."""
    route = Path(work) / "logs" / STAGES / "5_2_route.json"
    corners = Path(work) / "reports" / STAGES / "6_corners.rpt"
    for path in (route, corners):
        if not path.is_file():
            raise MeasureError(f"{path.name} was not written")
    slacks = path_slacks(corners.read_text())
    result = {"route_violations": route_violations(route.read_text())}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = corner_slack(slacks, corner)
    return result


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def run_flow(folder, flow_home):
    """Runs the flow afresh in folder/orfs, with its log in folder/flow.log; returns the exit code."""
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", TARGET]
    with open(folder / "flow.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        flow_home = os.environ["FLOW_HOME"]
    except KeyError as error:
        print(f"error: logic_flow needs SIGNOFF_DIR and FLOW_HOME ({error})")
        return 1
    code = run_flow(folder, flow_home)
    if code != 0:
        print(f"error: the flow failed (make exit {code}), see {folder / 'flow.log'}")
        return 1
    try:
        result = figures(folder / "orfs")
    except MeasureError as error:
        print(f"error: logic_flow: {error}")
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
