#!/usr/bin/env python3
# =============================================================================
# comparator_offset.py  comparator thresholds from staircase decisions
# =============================================================================
"""Reads the differential input and bit that comparator_offset.sp writes on its 100 ns grid, takes
one decision a clock at 0.9 us into the clock, and finds the threshold of the climb and of the
descent. The offset is the centre of the two and the hysteresis their distance apart."""

import os
import sys
from pathlib import Path

import numpy as np

from coomag import wrdata

CLOCK_S = 1e-6
DECISION_S = 0.9e-6
LEAST_CLOCKS = 8
FINEST_STEP_V = 50e-6


class OffsetError(Exception):
    pass


def decisions(table, vdd):
    """The input level (V) and decision (bit high) of every whole clock in the table."""
    time, level, bit = table[:, 0], table[:, 1], table[:, 2]
    if np.any(np.diff(time) <= 0):
        raise OffsetError("the time column does not rise")
    clocks = int(np.floor((time[-1] - DECISION_S) / CLOCK_S + 1e-6)) + 1
    if clocks < LEAST_CLOCKS:
        raise OffsetError(f"{clocks} clocks, fewer than {LEAST_CLOCKS}")
    instants = DECISION_S + CLOCK_S * np.arange(clocks)
    bits = np.interp(instants, time, bit)
    if np.any((bits > 0.2 * vdd) & (bits < 0.8 * vdd)):
        raise OffsetError("bit is undecided at a decision instant")
    return np.interp(instants, time, level), bits > 0.5 * vdd


def threshold(levels, high):
    """The level where the decisions turn from low to high: the cut between sorted levels that
    leaves the fewest low decisions above it and high decisions below it, the middle of the cuts
    that tie. Returns the threshold, the width of its bracket and the number of decisions on the
    wrong side of it."""
    order = np.argsort(levels, kind="stable")
    levels, high = levels[order], high[order]
    wrong = np.array([np.count_nonzero(high[:cut]) + np.count_nonzero(~high[cut:]) for cut in range(len(levels) + 1)])
    best = np.flatnonzero(wrong == wrong.min())
    if best[0] == 0 or best[-1] == len(levels):
        raise OffsetError(f"the decisions do not turn from low to high between {levels[0] * 1e3:.3f} "
                          f"and {levels[-1] * 1e3:.3f} mV")
    middles = (levels[best - 1] + levels[best]) / 2
    widths = levels[best] - levels[best - 1]
    return float(np.mean(middles)), float(np.max(widths)), int(wrong.min())


def figures(levels, high):
    """Thresholds of the climb and the descent, split at the highest level."""
    top = int(np.argmax(levels))
    climb, descent = slice(0, top + 1), slice(top, None)
    if top < LEAST_CLOCKS // 2 or len(levels) - top < LEAST_CLOCKS // 2:
        raise OffsetError("the staircase does not both climb and descend")
    if np.any(np.diff(levels[climb]) < 0) or np.any(np.diff(levels[descent]) > 0):
        raise OffsetError("the staircase is not monotonic on each side of its top")
    up, up_width, up_wrong = threshold(levels[climb], high[climb])
    down, down_width, down_wrong = threshold(levels[descent], high[descent])
    if max(up_width, down_width) > FINEST_STEP_V * 1.001:
        raise OffsetError(f"a threshold lies between levels {max(up_width, down_width) * 1e3:.3f} mV apart, "
                          f"coarser than {FINEST_STEP_V * 1e3:.2f} mV")
    offset = (up + down) / 2
    return {
        "threshold_up_mv": up * 1e3,
        "threshold_down_mv": down * 1e3,
        "offset_mv": offset * 1e3,
        "offset_abs_mv": abs(offset) * 1e3,
        "hysteresis_mv": (up - down) * 1e3,
        "resolution_mv": max(up_width, down_width) * 1e3,
        "wrong_decisions": up_wrong + down_wrong,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        values = figures(*decisions(wrdata.read(folder / "comparator_offset.data", 3), vdd))
    except (wrdata.TableError, OffsetError) as error:
        sys.exit(f"comparator_offset: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
