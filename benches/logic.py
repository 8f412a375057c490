#!/usr/bin/env python3
# =============================================================================
# logic.py  cocotb bench and reset test of mdc_logic
# =============================================================================
"""Runs the cocotb cases of tests/logic/conversion.py and the Icarus reset test on
rtl/mdc_logic.sv, in $SIGNOFF_DIR (build/logic when run by hand). Prints failures, which adds the
reset test's looks with code_ready high under reset to the cocotb misses, and unknown_outputs."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mdc_logic.sv"
CASES = ROOT / "tests" / "logic"
CASE_MODULE = "tests.logic.conversion"
RESET_BENCH = CASES / "reset_tb.sv"
OUTPUT_NAMES = (["test_out"] + [f"trim_out[{i}]" for i in range(8)] + ["int_rst", "code_ready", "code_valid"] + [f"code[{i}]" for i in range(18)]
                + ["s", "hold"])


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
def case_names(path=CASES / "conversion.py"):
    """The cases of the cocotb module, each a function under @case."""
    names = re.findall(r"^@case\(.*\)\nasync def (\w+)\(", Path(path).read_text(), flags=re.M)
    if not names:
        raise BenchError(f"{path} holds no cases")
    return names


def failed_checks(checks_path, results_path, names):
    """Failed checks over every case. Each case must have written its counts and appear in
    cocotb's results, and a case that cocotb failed must have counted a miss."""
    checks_path, results_path = Path(checks_path), Path(results_path)
    if not checks_path.exists():
        raise BenchError(f"no check counts at {checks_path}")
    if not results_path.exists():
        raise BenchError(f"no cocotb results at {results_path}")
    try:
        counts = json.loads(checks_path.read_text())
        cases = ElementTree.parse(results_path).getroot().iter("testcase")
    except (json.JSONDecodeError, ElementTree.ParseError) as error:
        raise BenchError(f"unreadable results: {error}") from error
    failed = {case.get("name"): case.find("failure") is not None or case.find("error") is not None for case in cases}

    total = 0
    for name in names:
        if name not in counts or name not in failed:
            raise BenchError(f"case {name} left no result")
        entry = counts[name]
        if not isinstance(entry.get("checks"), int) or not isinstance(entry.get("failures"), int) or entry["checks"] < 1:
            raise BenchError(f"case {name} has garbled counts {entry}")
        if failed[name] and entry["failures"] == 0:
            raise BenchError(f"cocotb failed case {name}, which counted no miss")
        total += entry["failures"]
    return total, counts


def unknown_bits(text):
    """The reset test's count of unknown output bits, from its last line."""
    found = re.findall(r"^reset_tb: (\d+) looks, unknown bits (\d+)$", text, flags=re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed no single count line")
    looks, unknown = (int(value) for value in found[0])
    if looks < 1:
        raise BenchError("the reset test looked at no outputs")
    listed = re.findall(r"^reset_tb: output bit (\d+) unknown$", text, flags=re.M)
    if len(listed) != unknown:
        raise BenchError(f"the reset test listed {len(listed)} unknown bits and counted {unknown}")
    return unknown, [OUTPUT_NAMES[int(index)] for index in listed]


def stray_strobes(text):
    """The reset test's count of looks at which code_ready was high under rst_n or int_rst."""
    found = re.findall(r"^reset_tb: code_ready high under rst_n or int_rst at (\d+) looks$", text, flags=re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed no single code_ready line")
    return int(found[0])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run_cases(folder, rtl=RTL, cases=None):
    """All cases, or those named in `cases`. Returns the failed checks and each case's counts."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is missing: {error}") from error
    build = folder / "cocotb"
    checks = folder / "checks.json"
    results = folder / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel="mdc_logic", build_dir=build, build_args=["-g2012"], timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "cocotb_build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the cocotb build failed, see {folder / 'cocotb_build.log'}") from error

    # The simulator's exit status alone says little, so the results below decide.
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel="mdc_logic", test_dir=folder, build_dir=build, results_xml=str(results),
                    testcase=cases, seed=20261223, extra_env={"LOGIC_CHECKS": str(checks)}, log_file=folder / "cocotb.log")
    except (RuntimeError, SystemExit) as error:
        print(f"logic: the cocotb run ended with {error!r}", file=sys.stderr)
    return failed_checks(checks, results, cases or case_names())


def run_reset(folder, rtl=RTL):
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(RESET_BENCH)], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"the reset test did not build: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test stopped with exit {run.returncode}")
    return unknown_bits(run.stdout) + (stray_strobes(run.stdout),)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("TMPDIR", "/tmp")
    try:
        unknown, names, strays = run_reset(folder)
        failures, counts = run_cases(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, entry in counts.items():
        print(f"logic: case {name}, {entry['checks']} checks, {entry['failures']} failed")
        for miss in entry["misses"][:10]:
            print(f"logic:   {miss}")
    if names:
        print(f"logic: unknown after reset: {' '.join(names)}")
    print(f"logic: reset test, code_ready high under rst_n or int_rst at {strays} looks")
    print(f"failures = {failures + strays}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
