#!/usr/bin/env python3
# =============================================================================
# loopgain.py  phase margin from Middlebrook double injection
# =============================================================================
"""Reads the two AC runs of each loop mode from the run folder and prints pm_<mode>_deg.

Usage: loopgain.py MODE [MODE ...], in a deck's post step ($SIGNOFF_DIR) or with --dir.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from coomag import wrdata


class MeasurementError(Exception):
    pass


def read_complex(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file (x re im per vector)."""
    try:
        table = wrdata.read(path, 3 * count)
    except wrdata.TableError as error:
        raise MeasurementError(str(error)) from None
    if table.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two frequencies")
    frequency = table[:, 0]
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    for k in range(1, count):
        if not np.allclose(table[:, 3 * k], frequency):
            raise MeasurementError(f"{path}: the vectors do not share one frequency axis")
    return frequency, vectors


def loop_gain(va, vb, ia, ib):
    """Middlebrook's T from the voltage (va driver side, vb load side) and current injections."""
    tv = -va / vb
    ti = ia / ib
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |T| through 1, and that frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop has no gain to cross over")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise MeasurementError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")
    k = falls[0]

    # Unity crossing by log interpolation
    x0, x1 = math.log(frequency[k]), math.log(frequency[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    share = y0 / (y0 - y1)
    crossing = math.exp(x0 + share * (x1 - x0))

    # Phase unwrapped from the lowest frequency, where negative feedback gives T near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasurementError(f"T has {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz, so the loop is not a negative-feedback loop")
    at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + at_crossing, crossing


def measure(folder, mode):
    frequency, (va, vb) = read_complex(Path(folder) / f"loop_{mode}_v.data", 2)
    other, (ia, ib) = read_complex(Path(folder) / f"loop_{mode}_i.data", 2)
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise MeasurementError(f"the two runs of loop {mode} have different frequency axes")
    return phase_margin(frequency, loop_gain(va, vb, ia, ib))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("modes", nargs="+")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    for mode in arguments.modes:
        try:
            margin, crossing = measure(arguments.dir, mode)
        except MeasurementError as error:
            print(f"loopgain: loop {mode}: {error}", file=sys.stderr)
            return 1
        print(f"pm_{mode}_deg = {margin:.3f}", flush=True)
        print(f"loop {mode} crosses unity at {crossing:.4g} Hz", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
