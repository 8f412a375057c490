#!/usr/bin/env python3
# =============================================================================
# clkgen_gap.py  non-overlap of the clock generator's phases
# =============================================================================
"""Reads the phases, cmp_clk and pd that clkgen_gap.sp writes, finds every 50% crossing after
start-up and before pd rises, and prints the least time from each phase's fall to the other
phase's nearest rise and from each phase's fall to the nearest fall of its delayed phase, negative
where the order is wrong. With pd high, it prints
the highest level that any phase or cmp_clk reaches once pd has settled."""

import os
import sys
from pathlib import Path

import numpy as np

from coomag import wrdata

COLUMNS = ("time", "p1", "p1d", "p2", "p2d", "cmp_clk", "pd")
START_S = 2e-6
HALF_CLOCK_S = 0.5e-6
PD_SETTLE_S = 100e-9
LEAST_EDGES = 4

# (name, falling signal, rising or falling signal that must follow it, its edge)
GAPS = (
    ("gap_p1d_p2_ns", "p1d", "p2", "rise"),
    ("gap_p2d_p1_ns", "p2d", "p1", "rise"),
    ("delay_p1_p1d_ns", "p1", "p1d", "fall"),
    ("delay_p2_p2d_ns", "p2", "p2d", "fall"),
)


class GapError(Exception):
    pass


def crossings(time, wave, level, edge):
    """Times where wave crosses level upwards (rise) or downwards (fall), interpolated."""
    above = wave > level
    turns = np.flatnonzero(above[1:] != above[:-1])
    turns = turns[above[turns + 1]] if edge == "rise" else turns[~above[turns + 1]]
    t0, t1, v0, v1 = time[turns], time[turns + 1], wave[turns], wave[turns + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def least_gap(first, then, window):
    """The least signed time from each edge in `first` inside the window to the nearest edge in
    `then`, which is negative where `then` comes first. Both edges must lie within half a clock."""
    lo, hi = window
    starts = first[(first >= lo) & (first < hi)]
    if len(starts) < LEAST_EDGES or not then.size:
        raise GapError(f"{len(starts)} measured edges, fewer than {LEAST_EDGES}")
    nearest = then[np.argmin(np.abs(then[None, :] - starts[:, None]), axis=1)]
    gaps = nearest - starts
    if np.any(np.abs(gaps) >= HALF_CLOCK_S):
        raise GapError("an edge has no partner within half a clock")
    return float(gaps.min())


def figures(table, vdd):
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise GapError("the time column does not rise")
    waves = dict(zip(COLUMNS[1:], table[:, 1:].T))
    half = vdd / 2
    pd_rise = crossings(time, waves["pd"], half, "rise")
    if not pd_rise.size:
        raise GapError("pd never rises")
    window = (START_S, pd_rise[0])

    values = {}
    for name, first, then, edge in GAPS:
        falls = crossings(time, waves[first], half, "fall")
        follows = crossings(time, waves[then], half, edge)
        try:
            values[name] = least_gap(falls, follows, window) * 1e9
        except GapError as error:
            raise GapError(f"{name}: {error}") from None
    values["clkgen_gap_ns"] = min(values[name] for name, *_ in GAPS)

    resting = time >= pd_rise[0] + PD_SETTLE_S
    if np.count_nonzero(resting) < 2:
        raise GapError("pd is not held high after it rises")
    phases = np.array([waves[name][resting] for name in ("p1", "p1d", "p2", "p2d", "cmp_clk")])
    values["phases_in_pd_max_v"] = float(phases.max())
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        values = figures(wrdata.read(folder / "clkgen_gap.data", len(COLUMNS)), vdd)
    except (wrdata.TableError, GapError) as error:
        sys.exit(f"clkgen_gap: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
