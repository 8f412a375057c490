#!/usr/bin/env python3
# =============================================================================
# trim_sweep.py  every trim code on the DC offset bench
# =============================================================================
"""Steps the trim code from 0 to 255 at the corner's own temperature and supply, on the offset
bench with the integrator in reset, and writes trim_sweep.csv with the offset at the modulator
input, each step against the mid-code step and the field equivalent of the test-mode shift."""

import csv
import sys
from pathlib import Path

from coomag import chain, corner, dc_bench, sensor, session, trim
from coomag.trim import SWEEP_CODES, SweepError, shifted, shift_mt, step_ratios, worst_ratio


def sweep(folder, vdd, temp):
    bench = dc_bench.Bench(folder)
    bench.set(code=chain.MID_CODE, vdd=vdd, temp=temp, amps=0.0)
    gain_mv_mt = bench.gain_mv_mt(bench.sensor_scale())

    offsets = []
    for code in SWEEP_CODES:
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
        for k in SWEEP_CODES:
            table.writerow([k, f"{offsets[k] * 1e6:.4f}", f"{ratios[k]:.6f}", shifted(k), f"{shifts[k]:.5f}"])
    return ratios[:-1], shifts


def main():
    try:
        folder, here = corner.run_folder("trim_sweep"), corner.current(outside=None)
        offsets, gain_mv_mt, fallbacks = sweep(folder, here.vdd, here.temp)
        ratios, shifts = write_table(Path(folder) / "trim_sweep.csv", offsets, gain_mv_mt)
        code, ratio = worst_ratio(ratios)
    except (corner.CornerError, ValueError, session.SpiceError, trim.TrimError, sensor.SensorError, chain.ChainError, SweepError) as exc:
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
