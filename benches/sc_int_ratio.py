#!/usr/bin/env python3
# =============================================================================
# sc_int_ratio.py  charge ratio Cref/Cin from the integrator's steps
# =============================================================================
"""Reads the six output samples that sc_int_charge.sp writes, before and after each p2, and prints
the output step of each window in mV and the ratio of the Cref step to the Cin step. The step of
the window that moves no charge is taken from both, which removes the charge that the switches
inject every clock."""

import os
import sys
from pathlib import Path

from coomag import wrdata

SAMPLES = ("before_null", "after_null", "before_cin", "after_cin", "before_cref", "after_cref")
LEAST_STEP_V = 1e-3


def steps(samples):
    drift, step_cin, step_cref = (samples[k + 1] - samples[k] for k in (0, 2, 4))
    return drift, step_cin - drift, step_cref - drift


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = wrdata.read(folder / "sc_int_charge.data", 2)
    except wrdata.TableError as error:
        sys.exit(f"sc_int_ratio: {error}")
    if len(table) != len(SAMPLES):
        sys.exit(f"sc_int_ratio: {len(table)} samples, not {len(SAMPLES)}")
    drift, step_cin, step_cref = steps(table[:, 1])
    if abs(step_cin) < LEAST_STEP_V:
        sys.exit(f"sc_int_ratio: the Cin step is {step_cin * 1e3:.4f} mV, so no charge moved")
    print(f"step_null_mv = {drift * 1e3:.5f}")
    print(f"step_cin_mv = {step_cin * 1e3:.5f}")
    print(f"step_cref_mv = {step_cref * 1e3:.5f}")
    print(f"ratio = {abs(step_cref / step_cin):.6f}")


if __name__ == "__main__":
    main()
