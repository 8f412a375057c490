#!/usr/bin/env python3
# =============================================================================
# powerdown_figures.py  power-down current and wake-up time
# =============================================================================
"""Prints pd_current_ua, the IP's mean supply current over the last whole clocks before pd falls,
and wake_us, from pd's 50% crossing until the output common modes of the MOP and of the
integrator's OTA are within 20 mV of vcm and the bias and MOP currents are within 10% of their
operating-point values, for good. Prints no wake_us where that never happens before the end of
the run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from coomag import corner, settling

CLOCK_S = 1e-6
CURRENT_CLOCKS = 16
DRIFT_SHARE = 0.10
DRIFT_FLOOR_A = 5e-9
LEAST_PD_SWING_V = 1.0
CM_WINDOW_V = 0.020
CURRENT_WINDOW = 0.10
BRANCHES = ("i_bias", "i_mop", "i_mod")
TRANSIENT = ("pd", "outp", "outn", "vcm", "ota_outp", "ota_outn", "ib_mop", "ib_ota", *BRANCHES)
OUTPUT_PAIRS = {"MOP output": ("outp", "outn"), "OTA output": ("ota_outp", "ota_outn")}
OPERATING_POINT = ("ib_mop", "ib_ota", "i_mop")

PowerdownError = settling.SettlingError


# --- Clock averages -------------------------------------------------------------

def clock_means(time, values, first, count):
    """Mean of `values` over each of `count` clocks from clock number `first` (clock k spans
    k to k + 1 periods), by the trapezoid rule on the simulator's own time points."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    means = np.empty(count)
    for k in range(count):
        start, stop = (first + k) * CLOCK_S, (first + k + 1) * CLOCK_S
        if start < time[0] or stop > time[-1]:
            raise PowerdownError(f"clock {first + k} ({start * 1e6:.2f} to {stop * 1e6:.2f} us) lies outside the run")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        level = np.interp(grid, time, values)
        means[k] = np.trapezoid(level, grid) / CLOCK_S
    return means


def pd_fall(time, pd):
    """pd's 50% crossing on its way down from its level at the start to its level at the end."""
    high, low = float(pd[0]), float(pd[-1])
    if high - low < LEAST_PD_SWING_V:
        raise PowerdownError(f"pd runs from {high:.3f} V to {low:.3f} V, which is no power-down followed by a wake-up")
    return settling.first_crossing(time, -np.asarray(pd), -(high + low) / 2)


# --- Figures ----------------------------------------------------------------------

def powerdown_current(time, waves, fall):
    """Mean of the IP's supply branches (A) over the CURRENT_CLOCKS whole clocks that end before pd
    falls, with each branch's share. The two halves of that stretch must agree, or the state has
    not settled."""
    last = int(np.floor(fall / CLOCK_S))
    first = last - CURRENT_CLOCKS
    if first < 1:
        raise PowerdownError(f"pd falls at {fall * 1e6:.3f} us, before {CURRENT_CLOCKS} whole clocks of power-down")
    shares = {name: clock_means(time, waves[name], first, CURRENT_CLOCKS) for name in BRANCHES}
    total = sum(shares.values())
    early, late = total[:CURRENT_CLOCKS // 2].mean(), total[CURRENT_CLOCKS // 2:].mean()
    if abs(late - early) > max(DRIFT_SHARE * abs(late), DRIFT_FLOOR_A):
        raise PowerdownError(f"the power-down current moves from {early * 1e9:.2f} to {late * 1e9:.2f} nA "
                             f"within the last {CURRENT_CLOCKS} clocks, so it has not settled")
    return float(total.mean()), {name: float(values.mean()) for name, values in shares.items()}


def settled_clocks(time, waves, reference, first, count):
    """One flag a clock: every window holds on that clock's mean. The means are judged rather
    than the samples because each clock edge kicks the OTA output common mode by several mV for
    about a nanosecond while the integrator is held in reset."""
    means = {name: clock_means(time, waves[name], first, count) for name in TRANSIENT if name != "pd"}
    settled = np.ones(count, dtype=bool)
    for positive, negative in OUTPUT_PAIRS.values():
        settled &= settling.within((means[positive] + means[negative]) / 2, means["vcm"], CM_WINDOW_V)
    for name in OPERATING_POINT:
        settled &= settling.within(means[name], reference[name], CURRENT_WINDOW * abs(reference[name]))
    return settled, means


def never_held(means, reference):
    """The windows that the last clock misses, for the message where no time is given."""
    missed = []
    for label, (positive, negative) in OUTPUT_PAIRS.items():
        error = (means[positive][-1] + means[negative][-1]) / 2 - means["vcm"][-1]
        if abs(error) > CM_WINDOW_V:
            missed.append(f"{label} common mode {error * 1e3:+.1f} mV from vcm")
    for name in OPERATING_POINT:
        if abs(means[name][-1] - reference[name]) > CURRENT_WINDOW * abs(reference[name]):
            missed.append(f"{name} {means[name][-1] * 1e6:.3f} uA against {reference[name] * 1e6:.3f} uA")
    return missed


def wake_time(time, waves, reference, fall):
    """Seconds from pd's fall to the start of the clock from which every window holds for good,
    or None, with the windows that the run's last clock misses."""
    first = int(np.floor(fall / CLOCK_S))
    count = int(np.floor(time[-1] / CLOCK_S)) - first
    settled, means = settled_clocks(time, waves, reference, first, count)
    starts = (first + np.arange(count)) * CLOCK_S
    seconds = settling.settle_time(starts, fall, settled)
    return seconds, never_held(means, reference)


def measure(folder):
    """pd_current (A), each branch's share, wake time (s) or None, and the reason for a None."""
    _, operating = settling.read_pairs(Path(folder) / "powerdown_op.data", OPERATING_POINT)
    reference = {name: float(values[0]) for name, values in operating.items()}
    time, waves = settling.read_pairs(Path(folder) / "powerdown.data", TRANSIENT)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise PowerdownError("the transient is empty or runs backwards in time")
    fall = pd_fall(time, waves["pd"])
    current, shares = powerdown_current(time, waves, fall)
    dead = [name for name in OPERATING_POINT if abs(reference[name]) < settling.LEAST_CURRENT_A]
    if dead:
        return current, shares, None, [f"the operating point has no current in {', '.join(dead)}, so it is the dead state"]
    seconds, missed = wake_time(time, waves, reference, fall)
    return current, shares, seconds, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or corner.run_folder("powerdown_figures")
        current, shares, seconds, missed = measure(folder)
    except (corner.CornerError, PowerdownError) as error:
        print(f"powerdown_figures: {error}", flush=True)
        return 1
    print("powerdown_figures: branches in power-down " + ", ".join(f"{name} {value * 1e9:.3f} nA" for name, value in shares.items()), flush=True)
    print(f"pd_current_ua = {current * 1e6:.5f}", flush=True)
    if seconds is None:
        why = "; ".join(missed) if missed else "the windows hold for less than the last 10 us of the run"
        print(f"powerdown_figures: the MOP, OTA and bias never settle for good after pd falls, so there is no wake_us ({why})", flush=True)
        return 0
    print(f"wake_us = {seconds * 1e6:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
