#!/usr/bin/env python3
# =============================================================================
# bias_startup_time.py  start-up time of the bias alone
# =============================================================================
"""Prints time_us: from the supply at 90% until ib_mop and ib_ota are within 10% of their
operating-point values, for good.
Prints no value where the operating point is dead or the currents never settle within the run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from coomag import corner, settling

CURRENT_WINDOW = 0.10
SUPPLY_SHARE = 0.90
LEAST_CURRENT_A = 1e-6
TRANSIENT = ("vdd", "ib_mop", "ib_ota")
OUTPUTS = ("ib_mop", "ib_ota")


def measure(folder, final_supply):
    """Seconds from the supply's 90% to the outputs' final entry into their windows, or None."""
    _, operating = settling.read_pairs(Path(folder) / "bias_startup_op.data", OUTPUTS)
    reference = {name: float(values[0]) for name, values in operating.items()}
    dead = [name for name in OUTPUTS if abs(reference[name]) < LEAST_CURRENT_A]
    if dead:
        print(f"bias_startup_time: the operating point has no current in {', '.join(dead)}", flush=True)
        return None

    time, waves = settling.read_pairs(Path(folder) / "bias_startup.data", TRANSIENT)
    settled = np.ones(len(time), dtype=bool)
    for name in OUTPUTS:
        settled &= settling.within(waves[name], reference[name], CURRENT_WINDOW * abs(reference[name]))
    start = settling.first_crossing(time, waves["vdd"], SUPPLY_SHARE * final_supply)
    return settling.settle_time(time, start, settled)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or corner.run_folder("bias_startup_time")
        vdd = arguments.vdd if arguments.vdd is not None else corner.current(outside=None).vdd
    except corner.CornerError as error:
        print(f"bias_startup_time: {error}", flush=True)
        return 1
    try:
        seconds = measure(folder, vdd)
    except settling.SettlingError as error:
        print(f"bias_startup_time: {error}", flush=True)
        return 1
    if seconds is None:
        print("bias_startup_time: the bias never settles for good within the run, so there is no time_us", flush=True)
        return 0
    print(f"time_us = {seconds * 1e6:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
