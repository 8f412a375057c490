#!/usr/bin/env python3
# =============================================================================
# startup_time.py  bias and MOP start-up time from a supply ramp
# =============================================================================
"""Prints time_us: from the supply at 90% until the output common modes of the MOP and of the
integrator's OTA are within 20 mV of vcm and the bias and MOP currents are within 10% of their
operating-point values, for good.
Prints no value where that never happens before the end of the run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from coomag import corner, settling

CM_WINDOW_V = 0.020
CURRENT_WINDOW = 0.10
SUPPLY_SHARE = 0.90
LEAST_CURRENT_A = 1e-6
TRANSIENT = ("vdd", "outp", "outn", "vcm", "ib_mop", "ib_ota", "i_mop", "ota_outp", "ota_outn")
OUTPUT_PAIRS = (("outp", "outn"), ("ota_outp", "ota_outn"))
OPERATING_POINT = ("ib_mop", "ib_ota", "i_mop")

StartupError = settling.SettlingError


def settled_mask(waves, reference):
    settled = np.ones(len(waves["vcm"]), dtype=bool)
    for positive, negative in OUTPUT_PAIRS:
        settled &= settling.within((waves[positive] + waves[negative]) / 2, waves["vcm"], CM_WINDOW_V)
    for name in OPERATING_POINT:
        settled &= settling.within(waves[name], reference[name], CURRENT_WINDOW * abs(reference[name]))
    return settled


def measure(folder, final_supply):
    _, operating = settling.read_pairs(Path(folder) / "startup_op.data", OPERATING_POINT)
    reference = {name: float(values[0]) for name, values in operating.items()}
    dead = [name for name in OPERATING_POINT if abs(reference[name]) < LEAST_CURRENT_A]
    if dead:
        print(f"startup_time: the operating point has no current in {', '.join(dead)}, so it is the dead state", flush=True)
        return None
    time, waves = settling.read_pairs(Path(folder) / "startup.data", TRANSIENT)
    settled = settled_mask(waves, reference)
    start = settling.first_crossing(time, waves["vdd"], SUPPLY_SHARE * final_supply)
    return settling.settle_time(time, start, settled)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or corner.run_folder("startup_time")
        vdd = arguments.vdd if arguments.vdd is not None else corner.current(outside=None).vdd
    except corner.CornerError as error:
        print(f"startup_time: {error}", flush=True)
        return 1
    try:
        seconds = measure(folder, vdd)
    except StartupError as exc:
        print(f"startup_time: {exc}", flush=True)
        return 1
    if seconds is None:
        print("startup_time: the MOP and bias never settle for good within the run, so there is no time_us", flush=True)
        return 0
    print(f"time_us = {seconds * 1e6:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
