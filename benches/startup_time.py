#!/usr/bin/env python3
# =============================================================================
# startup_time.py  bias and MOP start-up time from a supply ramp
# =============================================================================
"""Prints time_us: from the supply at 90% until the output common modes of the MOP and of the
integrator's OTA are within 20 mV of vcm and the bias and MOP currents are within 10% of their
operating-point values, for good.
Prints no value where that never happens before the end of the run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import wrdata

CM_WINDOW_V = 0.020
CURRENT_WINDOW = 0.10
SUPPLY_SHARE = 0.90
HOLD_S = 10e-6
LEAST_CURRENT_A = 1e-6
TRANSIENT = ("vdd", "outp", "outn", "vcm", "ib_mop", "ib_ota", "i_mop", "ota_outp", "ota_outn")
OUTPUT_PAIRS = (("outp", "outn"), ("ota_outp", "ota_outn"))
OPERATING_POINT = ("ib_mop", "ib_ota", "i_mop")


class StartupError(Exception):
    pass


def read_pairs(path, names):
    """The x column and one column a name from an ngspice wrdata file of real vectors (x y pairs)."""
    try:
        table = wrdata.read(path, 2 * len(names))
    except wrdata.TableError as error:
        raise StartupError(str(error)) from None
    return table[:, 0], {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def settle_time(time, supply, final_supply, settled):
    """Seconds from the supply's 90% crossing to the start of the final settled stretch, or None."""
    time, supply, settled = np.asarray(time), np.asarray(supply), np.asarray(settled, dtype=bool)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise StartupError("the transient is empty or runs backwards in time")
    above = np.nonzero(supply >= SUPPLY_SHARE * final_supply)[0]
    if not len(above):
        raise StartupError(f"the supply never reaches {SUPPLY_SHARE:.0%} of {final_supply} V")
    start = time[above[0]]
    if not settled[-1]:
        return None
    unsettled = np.nonzero(~settled)[0]
    begin = time[unsettled[-1] + 1] if len(unsettled) else time[0]
    if time[-1] - begin < HOLD_S:
        return None
    return max(begin - start, 0.0)


def settled_mask(waves, reference):
    settled = np.ones(len(waves["vcm"]), dtype=bool)
    for positive, negative in OUTPUT_PAIRS:
        settled &= np.abs((waves[positive] + waves[negative]) / 2 - waves["vcm"]) <= CM_WINDOW_V
    for name in OPERATING_POINT:
        settled &= np.abs(waves[name] - reference[name]) <= CURRENT_WINDOW * abs(reference[name])
    return settled


def measure(folder, final_supply):
    _, operating = read_pairs(Path(folder) / "startup_op.data", OPERATING_POINT)
    reference = {name: float(values[0]) for name, values in operating.items()}
    dead = [name for name in OPERATING_POINT if abs(reference[name]) < LEAST_CURRENT_A]
    if dead:
        print(f"startup_time: the operating point has no current in {', '.join(dead)}, so it is the dead state", flush=True)
        return None
    time, waves = read_pairs(Path(folder) / "startup.data", TRANSIENT)
    return settle_time(time, waves["vdd"], final_supply, settled_mask(waves, reference))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    if not np.isfinite(arguments.vdd):
        print("startup_time: the supply voltage is unknown (SIGNOFF_VDD or --vdd)", flush=True)
        return 1
    try:
        seconds = measure(arguments.dir, arguments.vdd)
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
