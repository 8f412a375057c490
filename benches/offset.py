#!/usr/bin/env python3
# =============================================================================
# offset.py  offset after trim over temperature and supply
# =============================================================================
"""One mismatch sample at one process corner: trim at 27 C and 1.8 V, then the residual offset at
-40/27/125 C and 1.62/1.8/1.98 V, referred to the field with the gain of the same run. Prints
residual_mt."""

import sys

from coomag import chain, corner, dc_bench, sensor, session, trim
from coomag.corner import TYPICAL

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)


def measure(folder):
    bench = dc_bench.Bench(folder)
    bench.set(code=chain.MID_CODE, vdd=TYPICAL.vdd, temp=TYPICAL.temp, amps=0.0)
    amps_per_mt = bench.sensor_scale()
    untrimmed = bench.offset()
    code, trimmed, tried = bench.trim_search()
    gain_mv_mt = bench.gain_mv_mt(amps_per_mt)

    residuals = {}
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            bench.set(temp=temp, vdd=vdd)
            residuals[(temp, vdd)] = bench.offset()
    worst = trim.worst(residuals.values())
    where = next(key for key, value in residuals.items() if value == worst)
    bench.spice.close()
    each = {condition_name(temp, vdd): trim.field_mt(value, gain_mv_mt) for (temp, vdd), value in residuals.items()}
    return {"untrimmed_mv": untrimmed * 1e3, "trim_code": code, "codes_tried": len(tried), "trimmed_uv": trimmed * 1e6,
            "gain_mv_mt": gain_mv_mt, "residual_mt": abs(trim.field_mt(worst, gain_mv_mt)),
            "worst_temp": where[0], "worst_vdd": where[1], "transient_ops": bench.spice.fallbacks, **each}


def condition_name(temp, vdd):
    """The figure of the signed residual at one condition, as residual_m40c_1v62_mt."""
    return f"residual_{'m' if temp < 0 else ''}{abs(temp):.0f}c_{vdd:.2f}".replace(".", "v") + "_mt"


def main():
    try:
        figures = measure(corner.run_folder("offset"))
    except (corner.CornerError, session.SpiceError, trim.TrimError, sensor.SensorError, chain.ChainError) as exc:
        print(f"offset: {exc}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
