#!/usr/bin/env python3
# =============================================================================
# flow.py  mdc_logic through OpenROAD-flow-scripts on sky130hd
# =============================================================================
"""Runs the stock flow from $FLOW_HOME into a work folder under $SIGNOFF_DIR (build/flow when
run by hand), times the final ODB with its SPEF at the slow and fast corners, and prints
setup_slack_ns, hold_slack_ns and route_violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "mdc_logic"
PLATFORM = "sky130hd"
CORES = 2
CORNERS = ("slow", "fast")
FLOW_MINUTES = 20


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def worst_slacks(text):
    """Worst setup and hold slack over the corners from timing.tcl's lines. Every corner must
    report both checks exactly once."""
    found = {}
    for corner, check, slack in re.findall(r"^timing: (\w+) (setup|hold) slack (\S+) ns over \d+ groups$", text, flags=re.M):
        if (corner, check) in found:
            raise FlowError(f"{check} at {corner} reported twice")
        try:
            found[corner, check] = float(slack)
        except ValueError as error:
            raise FlowError(f"unreadable {check} slack '{slack}' at {corner}") from error
        if not math.isfinite(found[corner, check]):
            raise FlowError(f"{check} slack {slack} at {corner}")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return (min(found[corner, "setup"] for corner in CORNERS), min(found[corner, "hold"] for corner in CORNERS))


def setup_clean(text):
    """Whether OpenSTA's check_setup found nothing between timing.tcl's markers."""
    found = re.search(r"^timing: check_setup begin\n(.*?)^timing: check_setup end$", text, flags=re.M | re.S)
    if not found:
        raise FlowError("the timing run printed no check_setup section")
    return found.group(1).strip() == ""


def route_violations(metrics_path, drc_path):
    """Violations left by the detailed router: its final metric, and no fewer than the
    markers in its DRC report."""
    metrics_path, drc_path = Path(metrics_path), Path(drc_path)
    if not metrics_path.exists() or not drc_path.exists():
        raise FlowError(f"the router left no {metrics_path.name} or {drc_path.name}")
    try:
        count = json.loads(metrics_path.read_text())["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"no final violation count in {metrics_path}") from error
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count {count!r} in {metrics_path}")
    markers = len(re.findall(r"^\s*violation type:", drc_path.read_text(), flags=re.M))
    return max(count, markers)


def die_area(report_path):
    """The routed block's die area in um2, from the flow's final metrics."""
    report_path = Path(report_path)
    try:
        area = json.loads(report_path.read_text())["finish__design__die__area"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"no die area in {report_path}") from error
    if not isinstance(area, (int, float)) or area <= 0:
        raise FlowError(f"die area {area!r} in {report_path}")
    return float(area)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def environment():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").exists():
        raise FlowError(f"no OpenROAD flow at {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    env = dict(os.environ, TMPDIR="/tmp", LOGIC_ROOT=str(ROOT), LOGIC_SDC=str(FLOW / f"{DESIGN}.sdc"))
    return flow_home, env


def run_flow(work):
    flow_home, env = environment()
    if work.resolve().is_relative_to(Path(flow_home).resolve()):
        raise FlowError("the work folder lies inside the flow's own folder")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {work / 'make.log'}")

    results = work / "results" / PLATFORM / DESIGN / "base"
    env.update(LOGIC_ODB=str(results / "6_final.odb"), LOGIC_SPEF=str(results / "6_final.spef"))
    for name in ("LOGIC_ODB", "LOGIC_SPEF"):
        if not Path(env[name]).exists():
            raise FlowError(f"the flow wrote no {env[name]}")
    timing = subprocess.run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW / "timing.tcl")],
                            env=env, capture_output=True, text=True, timeout=600)
    (work / "timing.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0:
        raise FlowError(f"the timing run stopped with exit {timing.returncode}, see {work / 'timing.log'}")

    if not setup_clean(timing.stdout):
        raise FlowError(f"check_setup found unconstrained paths, see {work / 'timing.log'}")
    setup, hold = worst_slacks(timing.stdout)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs / "5_2_route.json", work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt")
    return setup, hold, violations, die_area(logs / "6_report.json")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    start = time.monotonic()
    try:
        setup, hold, violations, area = run_flow(work)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s wall, work folder {work}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"die_area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
