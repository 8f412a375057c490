#!/usr/bin/env python3
# =============================================================================
# trim_sweep.py  every trim code on the DC offset bench
# =============================================================================
"""Steps the trim code from 0 to 255 at the corner's own temperature and supply, on the offset
bench with the integrator in reset, and writes trim_sweep.csv with the offset at the modulator
input, each step against the mid-code step and the field equivalent of the test-mode shift."""

import csv
import math
import os
import sys
from pathlib import Path

import chain
import offset
import sensor
import session
import trim

CODES = range(256)
SHIFT_CODES = 16
TESTMODE_LIMIT_PCT = 3.0


class SweepError(Exception):
    pass


# -----------------------------------------------------------------------------
# Sweep arithmetic
# -----------------------------------------------------------------------------

def shifted(code):
    """The code that tm_shift applies: 16 codes toward mid-scale."""
    if not 0 <= code <= 255:
        raise SweepError(f"trim code {code} is outside 0 to 255")
    return code - SHIFT_CODES if code >= chain.MID_CODE else code + SHIFT_CODES


def checked(offsets):
    offsets = [float(value) for value in offsets]
    if len(offsets) != len(CODES):
        raise SweepError(f"the sweep holds {len(offsets)} codes, not {len(CODES)}")
    if not all(math.isfinite(value) for value in offsets):
        raise SweepError("an offset of the sweep is not a number")
    return offsets


def step_ratios(offsets):
    """Each step offsets[k + 1] - offsets[k] over the mid-code step (code 127 to 128)."""
    offsets = checked(offsets)
    middle = offsets[chain.MID_CODE] - offsets[chain.MID_CODE - 1]
    if middle == 0:
        raise SweepError("the mid-code step is zero")
    return [(offsets[k + 1] - offsets[k]) / middle for k in range(len(offsets) - 1)]


def shift_mt(offsets, gain_mv_mt):
    """Field equivalent of the test-mode shift for a part trimmed at each code."""
    offsets = checked(offsets)
    return [trim.field_mt(offsets[shifted(k)] - offsets[k], gain_mv_mt) for k in CODES]


def testmode_error_pct(shifts_mt, factor_mt):
    """The shift of each code read with the factor fixed at typical, against the magnetic gain.
    The factor belongs to the downward shift from code 128, so codes below mid-scale, which shift
    upward, expect it with the opposite sign."""
    if not factor_mt or not math.isfinite(factor_mt):
        raise SweepError(f"the test-mode factor {factor_mt!r} is unusable")
    if len(shifts_mt) != len(CODES):
        raise SweepError(f"{len(shifts_mt)} shifts, not {len(CODES)}")
    return [100 * (value / (factor_mt if k >= chain.MID_CODE else -factor_mt) - 1) for k, value in enumerate(shifts_mt)]


def testable_range(errors_pct, limit_pct=TESTMODE_LIMIT_PCT, around=chain.MID_CODE):
    """The widest run of codes, holding `around`, whose test-mode error stays within the limit.
    None where `around` itself is outside."""
    inside = [abs(value) <= limit_pct for value in errors_pct]
    if not inside[around]:
        return None
    low = around
    while low > 0 and inside[low - 1]:
        low -= 1
    high = around
    while high < len(inside) - 1 and inside[high + 1]:
        high += 1
    return low, high


def worst_ratio(ratios):
    """The step ratio farthest from 1, with its code."""
    if not ratios:
        raise SweepError("no steps to compare")
    code = max(range(len(ratios)), key=lambda k: abs(ratios[k] - 1))
    return code, ratios[code]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def sweep(folder, vdd, temp):
    bench = offset.Bench(folder)
    bench.set(code=chain.MID_CODE, vdd=vdd, temp=temp, amps=0.0)
    gain_mv_mt = bench.gain_mv_mt(bench.sensor_scale())

    offsets = []
    for code in CODES:
        bench.set(code=code)
        offsets.append(bench.offset())
    bench.spice.close()
    return offsets, gain_mv_mt, bench.spice.fallbacks


def write_table(path, offsets, gain_mv_mt):
    ratios = step_ratios(offsets) + [float("nan")]
    shifts = shift_mt(offsets, gain_mv_mt)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["code", "offset_uv", "step_ratio", "shifted_code", "shift_mt"])
        for k in CODES:
            table.writerow([k, f"{offsets[k] * 1e6:.4f}", f"{ratios[k]:.6f}", shifted(k), f"{shifts[k]:.5f}"])
    return ratios[:-1], shifts


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_sweep: SIGNOFF_DIR is not set; run under signoff", flush=True)
        return 1
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        offsets, gain_mv_mt, fallbacks = sweep(folder, vdd, temp)
        ratios, shifts = write_table(Path(folder) / "trim_sweep.csv", offsets, gain_mv_mt)
        code, ratio = worst_ratio(ratios)
    except (KeyError, ValueError, session.SpiceError, trim.TrimError, sensor.SensorError, chain.ChainError, SweepError) as exc:
        print(f"trim_sweep: {exc}", flush=True)
        return 1

    middle = offsets[chain.MID_CODE] - offsets[chain.MID_CODE - 1]
    figures = {"codes": len(offsets), "gain_mv_mt": gain_mv_mt, "mid_step_uv": middle * 1e6,
               "span_mv": (offsets[-1] - offsets[0]) * 1e3, "worst_step_code": code, "worst_step_ratio": ratio,
               "shift128_mt": shifts[chain.MID_CODE], "transient_ops": fallbacks}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
