# =============================================================================
# settling.py  time until waveforms stay inside their windows
# =============================================================================
import numpy as np

from . import wrdata

HOLD_S = 10e-6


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
