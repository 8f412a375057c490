#!/usr/bin/env python3
# =============================================================================
# trim_sweep.py  every trim code on the DC offset bench
# =============================================================================
"""Steps the trim code from 0 to 255 at the corner's own temperature and supply, on the offset
bench with the integrator in reset, and writes trim_sweep.csv with the offset at the modulator
input, each step against the mid-code step and the field equivalent of the test-mode shift. It
then trims the part at 27 C and 1.8 V and writes conditions.csv with the offset, the gain and the
static supply current at -40/27/125 C and 1.62/1.8/1.98 V, and prints their supply sensitivities."""

import csv
import sys
from pathlib import Path

from coomag import chain, corner, dc_bench, sensor, session, trim
from coomag.trim import SWEEP_CODES, SweepError, shifted, shift_mt, step_ratios, worst_ratio

TABLE = "trim_sweep.csv"
CONDITIONS = "conditions.csv"

# The trim's own conditions, and those that the part then meets
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)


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


def conditions(folder):
    """Trim at 27 C and 1.8 V, then offset (mT at each condition's own gain), gain and supply
    current at every temperature and supply, by (temp, vdd). The clock rests high, so the current is
    the static one."""
    bench = dc_bench.Bench(folder)
    bench.set(code=chain.MID_CODE, vdd=TRIM_VDD, temp=TRIM_TEMP, amps=0.0)
    code, _, _ = bench.trim_search()
    found = {}
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            bench.set(temp=temp, vdd=vdd)
            gain_mv_mt = bench.gain_mv_mt(bench.sensor_scale())
            offset = bench.offset()
            found[(temp, vdd)] = {"offset_mt": trim.field_mt(offset, gain_mv_mt), "gain_mv_mt": gain_mv_mt,
                                  "idd_ma": -bench.spice.scalar("i(vvdd)") * 1e3}
    bench.spice.close()
    return code, found


def sensitivities(found, temp=TRIM_TEMP):
    """Offset (mT/V) and gain (%/V) against supply at one temperature, from the ends of the range."""
    low, high = found[(temp, SUPPLIES[0])], found[(temp, SUPPLIES[-1])]
    span = SUPPLIES[-1] - SUPPLIES[0]
    middle = found[(temp, TRIM_VDD)]["gain_mv_mt"]
    return ((high["offset_mt"] - low["offset_mt"]) / span,
            100 * (high["gain_mv_mt"] - low["gain_mv_mt"]) / middle / span)


def write_conditions(path, found):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["temp_c", "vdd_v", "offset_mt", "gain_mv_mt", "idd_ma"])
        for (temp, vdd), values in found.items():
            table.writerow([f"{temp:g}", f"{vdd:g}", f"{values['offset_mt']:.4f}", f"{values['gain_mv_mt']:.5f}",
                            f"{values['idd_ma']:.5f}"])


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
        ratios, shifts = write_table(Path(folder) / TABLE, offsets, gain_mv_mt)
        code, ratio = worst_ratio(ratios)
        trimmed_code, found = conditions(folder)
        write_conditions(Path(folder) / CONDITIONS, found)
        offset_mt_v, gain_pct_v = sensitivities(found)
    except (corner.CornerError, ValueError, session.SpiceError, trim.TrimError, sensor.SensorError, chain.ChainError, SweepError) as exc:
        print(f"trim_sweep: {exc}", flush=True)
        return 1

    middle = offsets[chain.MID_CODE] - offsets[chain.MID_CODE - 1]
    figures = {"codes": len(offsets), "gain_mv_mt": gain_mv_mt, "mid_step_uv": middle * 1e6,
               "span_mv": (offsets[-1] - offsets[0]) * 1e3, "worst_step_code": code, "worst_step_ratio": ratio,
               "shift128_mt": shifts[chain.MID_CODE], "transient_ops": fallbacks, "trimmed_code": trimmed_code,
               "offset_supply_mt_v": offset_mt_v, "gain_supply_pct_v": gain_pct_v}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
