#!/usr/bin/env python3
# =============================================================================
# startup_time.py  bias and MOP start-up time from a supply ramp
# =============================================================================
"""Prints time_us: from the supply at 90% until the output common modes of the MOP and of the
integrator's OTA are within 20 mV of vcm and the bias and MOP currents are within 10% of their
operating-point values, for good.
Prints no value where that never happens before the end of the run."""

import sys
from pathlib import Path

import numpy as np

from coomag import settling

CM_WINDOW_V = 0.020
CURRENT_WINDOW = 0.10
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
    reference = settling.reference(Path(folder) / "startup_op.data", OPERATING_POINT, "startup_time")
    if reference is None:
        return None
    time, waves = settling.read_pairs(Path(folder) / "startup.data", TRANSIENT)
    return settling.from_supply(time, waves["vdd"], final_supply, settled_mask(waves, reference))


def main(argv=None):
    return settling.start_up_main("startup_time", __doc__, measure, "the MOP and bias", argv)


if __name__ == "__main__":
    sys.exit(main())
