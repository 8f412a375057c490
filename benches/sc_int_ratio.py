#!/usr/bin/env python3
# =============================================================================
# sc_int_ratio.py  charge ratio Cref/Cin for both values of bit
# =============================================================================
"""Reads the six output samples that sc_int_charge.sp writes for each value of bit, before and
after each p2, and prints each window's output step in mV, the signed ratio -step_cref/step_cin for
each bit, and ratio, the one of the two further from 1. The step of the window that moves no charge
is taken from both others, which removes the charge that the switches inject every clock."""

import os
import sys
from pathlib import Path

from coomag import wrdata

SAMPLES = ("before_null", "after_null", "before_cin", "after_cin", "before_cref", "after_cref")
BITS = (("high", "sc_int_charge_bit1.data"), ("low", "sc_int_charge_bit0.data"))
LEAST_STEP_V = 1e-3


class RatioError(Exception):
    pass


def steps(samples):
    drift, step_cin, step_cref = (samples[k + 1] - samples[k] for k in (0, 2, 4))
    return drift, step_cin - drift, step_cref - drift


# On p2 the Cin plate returns from mp to vcm while the Cref plate moves from vcm to refp (bit high)
# or to refn (bit low). The bench steps the input positive with bit high and negative with bit low,
# so in both runs the reference moves its plate against the input's, and a correct integrator gives
# -step_cref/step_cin = +Cref/Cin. A reversed reference reads -1 and an open reference path 0.
def ratio(step_cin, step_cref):
    if abs(step_cin) < LEAST_STEP_V:
        raise RatioError(f"the Cin step is {step_cin * 1e3:.4f} mV, so no charge moved")
    return -step_cref / step_cin


def worst(ratios):
    """The ratio further from 1, with its sign."""
    return max(ratios, key=lambda value: abs(value - 1))


def read_samples(path):
    try:
        table = wrdata.read(path, 2)
    except wrdata.TableError as error:
        raise RatioError(str(error)) from None
    if len(table) != len(SAMPLES):
        raise RatioError(f"{path} holds {len(table)} samples, not {len(SAMPLES)}")
    return table[:, 1]


def measure(folder):
    figures = {}
    ratios = []
    for bit, name in BITS:
        drift, step_cin, step_cref = steps(read_samples(Path(folder) / name))
        figures[f"step_null_{bit}_mv"] = drift * 1e3
        figures[f"step_cin_{bit}_mv"] = step_cin * 1e3
        figures[f"step_cref_{bit}_mv"] = step_cref * 1e3
        figures[f"ratio_bit_{bit}"] = ratio(step_cin, step_cref)
        ratios.append(figures[f"ratio_bit_{bit}"])
    figures["ratio"] = worst(ratios)
    return figures


def main():
    try:
        figures = measure(os.environ.get("SIGNOFF_DIR", "."))
    except RatioError as error:
        sys.exit(f"sc_int_ratio: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if name.startswith("ratio") else f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
