#!/usr/bin/env python3
# =============================================================================
# trim_dac_step.py  step uniformity and span of the trim DAC
# =============================================================================
"""Reads the trim DAC's DC sweep from the run folder and prints its step and span figures.

Usage: trim_dac_step.py, in a deck's post step ($SIGNOFF_DIR) or with --dir.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from coomag import wrdata

CODES = 256
MID_CODE = 128


class StepError(Exception):
    pass


def transfer(path):
    """The code axis, dac and mid of the sweep, one row a code."""
    table = wrdata.read(path, 4)
    if table.shape[0] != CODES:
        raise StepError(f"{path} holds {table.shape[0]} codes, not {CODES}")
    code = table[:, 0]
    if not np.allclose(code, np.arange(CODES)):
        raise StepError(f"{path} does not step the code from 0 to {CODES - 1} by one")
    return code, table[:, 1], table[:, 3]


def figures(dac, mid):
    steps = np.diff(dac)
    middle = steps[MID_CODE - 1]
    if middle <= 0:
        raise StepError(f"the mid-code step is {middle * 1e6:.4g} uV")
    error = 100 * (steps / middle - 1)
    worst = int(np.argmax(np.abs(error)))
    return {
        "worst_step_pct": error[worst],
        "worst_step_code": worst,
        "smallest_step_uv": steps.min() * 1e6,
        "mid_step_uv": middle * 1e6,
        "span_mv": (dac[-1] - dac[0]) * CODES / (CODES - 1) * 1e3,
        "mid_offset_uv": (mid[MID_CODE] - dac[MID_CODE]) * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.dir:
        print("trim_dac_step: SIGNOFF_DIR is not set and no --dir was given", flush=True)
        return 1
    try:
        _, dac, mid = transfer(Path(arguments.dir) / "trim_dac_dc.data")
        values = figures(dac, mid)
    except (wrdata.TableError, StepError) as error:
        print(f"trim_dac_step: {error}", flush=True)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
