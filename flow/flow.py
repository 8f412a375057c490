#!/usr/bin/env python3
# =============================================================================
# flow.py  mdc_logic through OpenROAD-flow-scripts on sky130hd
# =============================================================================
"""Runs the stock flow from $FLOW_HOME into a work folder under $SIGNOFF_DIR (build/flow when
run by hand), times the final ODB with its SPEF at the slow and fast corners, and prints
setup_slack_ns, hold_slack_ns and route_violations. It then prints each input group's setup and
hold and each output group's clock-to-out at the pins, one "timing: pin" or "timing: output" line
a group and corner."""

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
# Port groups of the pin timing and the bits of each
INPUT_GROUPS = {"rst_n": 1, "trim_in": 8, "tm_shift": 1, "tm_bitstream": 1, "osr": 2, "pd": 1, "spin": 1, "bit_in": 1}
OUTPUT_GROUPS = {"code": 18, "code_valid": 1, "code_ready": 1, "int_rst": 1, "trim_out": 8, "test_out": 1, "s": 1, "hold": 1}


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


def pin_timing(text):
    """Each port group's figures at each corner from interface.tcl's lines: the largest setup and
    hold of an input group's bits, and the smallest and largest clock-to-out of an output group's.
    Every bit of every group must be reported exactly once at each corner."""
    ports = {}
    for line in text.splitlines():
        if not line.startswith("interface: "):
            continue
        found = re.fullmatch(r"interface: (?:input (?P<input>[\w\[\]]+) setup (?P<setup>\S+) hold (?P<hold>\S+)"
                             r"|output (?P<output>[\w\[\]]+) min (?P<min>\S+) max (?P<max>\S+)) at (?P<corner>\w+)", line)
        if not found:
            raise FlowError(f"unreadable pin timing line '{line}'")
        kind = "input" if found["input"] else "output"
        port = found[kind]
        pair = (found["setup"], found["hold"]) if kind == "input" else (found["min"], found["max"])
        try:
            values = tuple(float(value) for value in pair)
        except ValueError as error:
            raise FlowError(f"unreadable figure in '{line}'") from error
        if not all(math.isfinite(value) for value in values):
            raise FlowError(f"figure not finite in '{line}'")
        key = (kind, port, found["corner"])
        if key in ports:
            raise FlowError(f"{kind} {port} at {found['corner']} reported twice")
        ports[key] = values

    figures = {}
    for kind, groups in (("input", INPUT_GROUPS), ("output", OUTPUT_GROUPS)):
        for corner in CORNERS:
            for group, width in groups.items():
                names = [group] if width == 1 else [f"{group}[{bit}]" for bit in range(width)]
                missing = [name for name in names if (kind, name, corner) not in ports]
                if missing:
                    raise FlowError(f"no pin timing for {kind} {', '.join(missing)} at {corner}")
                values = [ports.pop((kind, name, corner)) for name in names]
                if kind == "input":
                    figures[kind, group, corner] = (max(v[0] for v in values), max(v[1] for v in values))
                else:
                    figures[kind, group, corner] = (min(v[0] for v in values), max(v[1] for v in values))
    if ports:
        raise FlowError(f"pin timing for ports outside the groups: {', '.join(sorted(' '.join(key) for key in ports))}")
    return figures


def pin_lines(figures):
    lines = []
    for (kind, group, corner), (first, second) in figures.items():
        if kind == "input":
            lines.append(f"timing: pin {group} setup {first:.3f} ns hold {second:.3f} ns at {corner}")
        else:
            lines.append(f"timing: output {group} clock-to-out min {first:.3f} max {second:.3f} ns at {corner}")
    return lines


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


def sta(work, script, env):
    """Runs flow/SCRIPT.tcl in OpenROAD on the routed block, logs it in the work folder and
    returns its output."""
    done = subprocess.run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW / f"{script}.tcl")],
                          env=env, capture_output=True, text=True, timeout=600)
    (work / f"{script}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"the {script} run stopped with exit {done.returncode}, see {work / f'{script}.log'}")
    return done.stdout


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
    timing = sta(work, "timing", env)
    if not setup_clean(timing):
        raise FlowError(f"check_setup found unconstrained paths, see {work / 'timing.log'}")
    setup, hold = worst_slacks(timing)
    pins = pin_timing(sta(work, "interface", env))
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs / "5_2_route.json", work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt")
    return setup, hold, violations, die_area(logs / "6_report.json"), pins


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    start = time.monotonic()
    try:
        setup, hold, violations, area, pins = run_flow(work)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s wall, work folder {work}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"die_area_um2 = {area:.0f}")
    print("\n".join(pin_lines(pins)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
