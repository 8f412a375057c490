#!/usr/bin/env python3
# =============================================================================
# convert.py  whole-chain readings, gain, supply current, test mode
# =============================================================================
"""Readings of the transistor-level converter on its bench.

Under signoff (one corner a run) it prints gain_mv_mt, idd_ma and testmode_error_pct.
With --field B it makes one reading at that field and prints the code and the field.
"""

import argparse
import os
import resource
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

import chain
import reading
import sensor
import wrdata

CLOCKS = 256
FIELD_MT = 80.0

# Field equivalent of the 16-code trim shift, fixed once from the typical corner's readings
# (run C2 in the README: signoff sim of the convert bench at tt_27C_1v80, schematic).
TESTMODE_FACTOR_MT = -70.435

# Typical conversion gain of run C2, for turning a reading into a field in the main job.
TYPICAL_GAIN_MV_MT = 1.2518


class ConvertError(Exception):
    pass


def sensor_scale(folder, core=None):
    """Amperes of sensor current per mT at this corner, from the main pair's gm at the operating point."""
    devices = sensor.main_pair(chain.netlist_text(core))
    vectors = sensor.gm_vectors(devices, chain.PAIR_PATH)
    control = "op\n" + "\n".join(f"print {vector}" for vector in vectors)
    text = chain.run(chain.deck("Converter operating point for the sensor scale", chain.MID_CODE, 0.0, 1e-6, control, core), folder, "sensor_op")
    gm_sum = sum(sensor.read_values(text, vectors))
    return sensor.current(gm_sum, 1.0), gm_sum


def reading_deck(name, field_mt, code, amps_per_mt, clocks=CLOCKS, core=None):
    reset = chain.RESET_FALL_S
    stop = chain.decision_instants(reset, clocks)[-1] + chain.RESIDUAL_AFTER_S + 0.05 * chain.CLOCK_S
    vint_p, vint_n = chain.VINT
    # KLU cuts the CPU time a clock by a third. Device bypass would halve it again, but it lets the
    # initial operating point converge falsely (aux gates at vdd), so it stays off.
    control = f"""
option klu
save v(bit) v({vint_p}) v({vint_n}) i(vvdd)
tran 10n {stop:.6g} 0 20n
meas tran idd_avg avg i(vvdd) from={reset:.6g} to={stop - 0.05 * chain.CLOCK_S:.6g}
let vint = v({vint_p}) - v({vint_n})
let vbit = v(bit)
wrdata {name}.data vbit vint
"""
    return chain.deck(f"Converter reading {name} at {field_mt:g} mT, trim {code}", code, amps_per_mt * field_mt, reset, control, core), reset


def decode(folder, name, reset, vdd, clocks=CLOCKS):
    table = wrdata.read(Path(folder) / f"{name}.data", 4)
    times, bit, vint = table[:, 0], table[:, 1], table[:, 3]
    instants = chain.decision_instants(reset, clocks)
    signs = reading.decisions(reading.sample(times, bit, instants), vdd)
    residual = float(reading.sample(times, vint, [instants[-1] + chain.RESIDUAL_AFTER_S])[0])
    return reading.value(signs, residual), signs, residual


def supply_current(log_text):
    for line in log_text.split("\n"):
        if line.strip().lower().startswith("idd_avg"):
            return -float(line.split("=")[1].split()[0])
    raise ConvertError("the log has no idd_avg")


def run_readings(folder, plan, amps_per_mt, vdd, clocks=CLOCKS, core=None):
    """Start every reading at once (one ngspice thread each) and decode them."""
    started = []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    for name, field_mt, code in plan:
        text, reset = reading_deck(name, field_mt, code, amps_per_mt, clocks, core)
        process, log = chain.start(text, folder, name)
        started.append((name, process, log, reset))
    results = {}
    for name, process, log, reset in started:
        code = process.wait()
        log.close()
        text = (Path(folder) / f"{name}.log").read_text(errors="replace")
        chain.check(text, code, Path(folder) / f"{name}.log")
        d, signs, residual = decode(folder, name, reset, vdd, clocks)
        results[name] = {"d": d, "ones": int((signs > 0).sum()), "residual": residual, "idd": supply_current(text)}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return results, cpu / (len(plan) * (clocks + chain.RESET_CLOCKS + 1)), time.time() - wall


def signoff_run(folder, vdd):
    amps_per_mt, gm_sum = sensor_scale(folder)
    plan = [("plus", FIELD_MT, chain.MID_CODE), ("minus", -FIELD_MT, chain.MID_CODE), ("shifted", 0.0, chain.SHIFTED_CODE)]
    results, cpu_per_clock, wall = run_readings(folder, plan, amps_per_mt, vdd)
    d_plus, d_minus, d_shift = (results[name]["d"] for name in ("plus", "minus", "shifted"))

    print(f"gm_sum_us = {gm_sum * 1e6:.4f}")
    for name in ("plus", "minus", "shifted"):
        print(f"d_{name} = {results[name]['d']:.6f}")
        print(f"residual_{name}_mv = {results[name]['residual'] * 1e3:.4f}")
    print(f"gain_mv_mt = {reading.gain_mv_mt(d_plus, d_minus):.5f}")
    print(f"idd_ma = {np.mean([r['idd'] for r in results.values()]) * 1e3:.5f}")
    print(f"shift_mt = {reading.testmode_factor_mt(d_plus, d_minus, d_shift):.4f}")
    if TESTMODE_FACTOR_MT is not None:
        print(f"testmode_error_pct = {reading.testmode_error_pct(d_plus, d_minus, d_shift, TESTMODE_FACTOR_MT):.4f}")
    print(f"cpu_s_per_clock = {cpu_per_clock:.4f}")
    print(f"wall_s = {wall:.1f}")


def main_job(field_mt, code, folder, clocks, core):
    vdd = 1.8
    amps_per_mt, _ = sensor_scale(folder, core)
    results, cpu_per_clock, _ = run_readings(folder, [("reading", field_mt, code)], amps_per_mt, vdd, clocks, core)
    d = results["reading"]["d"]
    print(f"MOP core            {'extracted' if core else 'schematic':>10s}")
    print(f"field applied       {field_mt:10.3f} mT")
    print(f"ones in {clocks:<4d} clocks  {results['reading']['ones']:10d}")
    print(f"reading D           {d:10.6f}")
    print(f"code (65536 samples){round(d * 65536):10d}")
    print(f"field read          {d * reading.VREF_MV / TYPICAL_GAIN_MV_MT:10.3f} mT")
    print(f"CPU per clock       {cpu_per_clock:10.3f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--field", type=float, help="field in mT for one reading at typical")
    parser.add_argument("--code", type=int, default=chain.MID_CODE, help="trim code")
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="clocks in the reading (default 256)")
    parser.add_argument("--dir", help="run folder (default: a new temporary one)")
    parser.add_argument("--schematic", action="store_true", help="simulate the MOP core's schematic, not its extracted layout")
    arguments = parser.parse_args(argv)
    try:
        if arguments.field is not None:
            folder = Path(arguments.dir or tempfile.mkdtemp(prefix="coomag_"))
            folder.mkdir(parents=True, exist_ok=True)
            main_job(arguments.field, arguments.code, folder, arguments.clocks, None if arguments.schematic else chain.EXTRACTED_CORE)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ConvertError("SIGNOFF_DIR is not set: run under signoff, or give --field")
            signoff_run(folder, float(os.environ["SIGNOFF_VDD"]))
    except (ConvertError, chain.ChainError, reading.ReadingError, sensor.SensorError, wrdata.TableError, OSError, ValueError) as error:
        print(f"convert: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
