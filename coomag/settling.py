# =============================================================================
# settling.py  time until waveforms stay inside their windows
# =============================================================================
import argparse

import numpy as np

from . import corner, wrdata

HOLD_S = 10e-6
SUPPLY_SHARE = 0.90
LEAST_CURRENT_A = 1e-6


class SettlingError(Exception):
    pass


def read_pairs(path, names):
    """The x column and one column a name from an ngspice wrdata file of real vectors (x y pairs)."""
    try:
        table = wrdata.read(path, 2 * len(names))
    except wrdata.TableError as error:
        raise SettlingError(str(error)) from None
    return table[:, 0], {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def first_crossing(time, values, level):
    """The first instant at which `values` reaches `level` from below."""
    time, values = np.asarray(time), np.asarray(values)
    above = np.nonzero(values >= level)[0]
    if not len(above):
        raise SettlingError(f"the waveform never reaches {level:.4g}")
    return float(time[above[0]])


def settle_time(time, start, settled, hold_s=HOLD_S):
    """Seconds from `start` to the beginning of the final stretch in which every sample is settled,
    or None where the run ends unsettled or holds the final stretch for less than hold_s."""
    time, settled = np.asarray(time), np.asarray(settled, dtype=bool)
    if len(time) < 2 or np.any(np.diff(time) < 0) or time.shape != settled.shape:
        raise SettlingError("the transient is empty or runs backwards in time")
    if not settled[-1]:
        return None
    unsettled = np.nonzero(~settled)[0]
    begin = time[unsettled[-1] + 1] if len(unsettled) else time[0]
    if time[-1] - begin < hold_s:
        return None
    return max(begin - start, 0.0)


def within(values, target, window):
    """Samples inside target +- window (window an absolute value or an array of them)."""
    return np.abs(np.asarray(values) - target) <= window


def reference(path, names, tool):
    """Operating-point values of `names` from a wrdata file, or None where a current is below
    LEAST_CURRENT_A, which is the dead state."""
    _, operating = read_pairs(path, names)
    values = {name: float(column[0]) for name, column in operating.items()}
    dead = [name for name in names if abs(values[name]) < LEAST_CURRENT_A]
    if dead:
        print(f"{tool}: the operating point has no current in {', '.join(dead)}, so it is the dead state", flush=True)
        return None
    return values


def from_supply(time, supply, final_supply, settled):
    """settle_time from the supply's first crossing of SUPPLY_SHARE of its final value."""
    return settle_time(time, first_crossing(time, supply, SUPPLY_SHARE * final_supply), settled)


def start_up_main(tool, description, measure, what, argv=None):
    """Post step of a start-up bench: measure(folder, vdd) in seconds or None, printed as time_us."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or corner.run_folder(tool)
        vdd = arguments.vdd if arguments.vdd is not None else corner.current(outside=None).vdd
        seconds = measure(folder, vdd)
    except (corner.CornerError, SettlingError) as error:
        print(f"{tool}: {error}", flush=True)
        return 1
    if seconds is None:
        print(f"{tool}: {what} never settle for good within the run, so there is no time_us", flush=True)
        return 0
    print(f"time_us = {seconds * 1e6:.3f}", flush=True)
    return 0
