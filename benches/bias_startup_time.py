#!/usr/bin/env python3
# =============================================================================
# bias_startup_time.py  start-up time of the bias alone
# =============================================================================
"""Prints time_us: from the supply at 90% until ib_mop and ib_ota are within 10% of their
operating-point values, for good.
Prints no value where the operating point is dead or the currents never settle within the run."""

import sys
from pathlib import Path

import numpy as np

from coomag import settling

CURRENT_WINDOW = 0.10
TRANSIENT = ("vdd", "ib_mop", "ib_ota")
OUTPUTS = ("ib_mop", "ib_ota")


def measure(folder, final_supply):
    """Seconds from the supply's 90% to the outputs' final entry into their windows, or None."""
    reference = settling.reference(Path(folder) / "bias_startup_op.data", OUTPUTS, "bias_startup_time")
    if reference is None:
        return None
    time, waves = settling.read_pairs(Path(folder) / "bias_startup.data", TRANSIENT)
    settled = np.ones(len(time), dtype=bool)
    for name in OUTPUTS:
        settled &= settling.within(waves[name], reference[name], CURRENT_WINDOW * abs(reference[name]))
    return settling.from_supply(time, waves["vdd"], final_supply, settled)


def main(argv=None):
    return settling.start_up_main("bias_startup_time", __doc__, measure, "the bias currents", argv)


if __name__ == "__main__":
    sys.exit(main())
