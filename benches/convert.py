#!/usr/bin/env python3
# =============================================================================
# convert.py  whole-chain readings, gain, supply current, test mode
# =============================================================================
"""Readings of the transistor-level converter on its bench.

Under signoff (one corner a run) it prints gain_mv_mt, idd_ma, testmode_error_pct,
count_mismatch and model_error_pct. With --field B it makes one reading at that field, at typical
or at the corner that --corner names, and gives the behavioural model's 65536-sample code at the
same field. mdc_logic runs in every
reading through d_cosim: it drives the trim pins and int_rst, and its count must equal the one
decoded from bit.
"""

import argparse
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import model
from coomag import chain, corner, logic_cosim, reading, sensor, wrdata
from coomag.converter import (CLOCKS, FIELD_MT, TESTMODE_FACTOR_MT, TYPICAL_GAIN_MV_MT, ConvertError, count_mismatch,
                              run_readings, sensor_scale)

# Seed of the model's noise in the main job's conversion
MODEL_SEED = 1

# The modulator overloads where the field's signal reaches the reference: 160 mV over the typical
# gain that was measured, 127.8 mT (the specification's 129 mT is at the planned 1.240 mV/mT)
FULL_SCALE_MT = reading.VREF_MV / TYPICAL_GAIN_MV_MT

# Tools of the main job, and the kit that it simulates
TOOLS = ("ngspice", "iverilog", "vvp", "make")
BUILD_TOOLS = ("magic", "netgen", "signoff")

# CPU seconds a clock of a reading at tt with every leaf extracted (run C9), for the estimate
CPU_S_PER_CLOCK = 1.16

# Exit status of every refusal (bad argument, missing tool or kit), as argparse's own
REFUSED = 2


class Refusal(Exception):
    pass


def model_error_pct(model_gain, gain):
    if not gain > 0 or not model_gain > 0:
        raise ConvertError(f"gains of {model_gain!r} and {gain!r} mV/mT cannot be compared")
    return 100.0 * (model_gain / gain - 1.0)


def model_agreement(folder, gain, core=None):
    """The model's gain from +-80 mT readings as long as the transistor ones, sized by block runs
    at this corner, and its error in % against the transistors' gain of the same run."""
    parameters, _ = model.parameters_at(folder, core)
    model_gain = model.gain_mv_mt(parameters, FIELD_MT, CLOCKS)
    return model_gain, model_error_pct(model_gain, gain)


def signoff_run(folder, vdd):
    amps_per_mt, gm_sum = sensor_scale(folder)
    plan = [("plus", FIELD_MT, logic_cosim.Pins(chain.MID_CODE)), ("minus", -FIELD_MT, logic_cosim.Pins(chain.MID_CODE)),
            ("shifted", 0.0, logic_cosim.Pins(chain.MID_CODE, tm_shift=1))]
    if logic_cosim.trim_out(chain.MID_CODE, 1) != chain.SHIFTED_CODE:
        raise ConvertError("the logic's shifted trim is not the bench's shifted code")
    results, cpu_per_clock, wall = run_readings(folder, plan, amps_per_mt, vdd)
    d_plus, d_minus, d_shift = (results[name]["d"] for name in ("plus", "minus", "shifted"))

    print(f"gm_sum_us = {gm_sum * 1e6:.4f}")
    for name in ("plus", "minus", "shifted"):
        print(f"d_{name} = {results[name]['d']:.6f}")
        print(f"residual_{name}_mv = {results[name]['residual'] * 1e3:.4f}")
        print(f"count_{name}_bench = {results[name]['bench_count']}")
        print(f"count_{name}_logic = {results[name]['logic_count']}")
        print(f"int_rst_fall_{name}_us = {results[name]['fall'] * 1e6:.4f}")
        print(f"clocks_{name} = {results[name]['clocks']}")
    gain = reading.gain_mv_mt(d_plus, d_minus)
    model_gain, model_error = model_agreement(folder, gain)
    print(f"count_mismatch = {count_mismatch(results)}")
    print(f"gain_mv_mt = {gain:.5f}")
    print(f"model_gain_mv_mt = {model_gain:.5f}")
    print(f"model_error_pct = {model_error:.4f}")
    print(f"idd_ma = {np.mean([r['idd'] for r in results.values()]) * 1e3:.5f}")
    for pin in ("refp", "refn", "vcm"):
        print(f"i{pin}_mean_ua = {np.mean([r['references'][pin]['mean'] for r in results.values()]) * 1e6:.4f}")
        print(f"i{pin}_peak_ua = {max((r['references'][pin]['peak'] for r in results.values()), key=abs) * 1e6:.3f}")
    print(f"shift_mt = {reading.testmode_factor_mt(d_plus, d_minus, d_shift):.4f}")
    print(f"testmode_error_pct = {reading.testmode_error_pct(d_plus, d_minus, d_shift, TESTMODE_FACTOR_MT):.4f}")
    print(f"cpu_s_per_clock = {cpu_per_clock:.4f}")
    print(f"wall_s = {wall:.1f}")


def progress(total_cpu_s):
    """A reporter for run_readings: the reading's CPU time against the estimate."""
    def report(wall_s, cpu_s, share):
        simulated = f"{100 * share:.0f}% simulated" if share is not None else "simulated time not yet in the log"
        spent = f"{cpu_s / 60:.1f} of {total_cpu_s / 60:.1f} estimated CPU min" if cpu_s is not None else "CPU time unknown"
        print(f"  running {wall_s / 60:4.1f} min: {simulated}, {spent}", flush=True)
    return report


def main_job(field_mt, code, folder, clocks, core):
    here = corner.chosen()
    pins = logic_cosim.Pins(code)
    estimate_s = CPU_S_PER_CLOCK * (pins.fall_edge() + clocks + 1)
    print(f"Reading at {here.name}, {1e-6 / chain.clock_s():g} MHz: about {estimate_s / 60:.1f} CPU min "
          f"(at {CPU_S_PER_CLOCK} CPU s a clock, run C9); progress every minute", flush=True)
    amps_per_mt, _ = sensor_scale(folder, core)
    results, cpu_per_clock, _ = run_readings(folder, [("reading", field_mt, pins)], amps_per_mt, here.vdd, clocks, core,
                                             report=progress(estimate_s))
    if count_mismatch(results):
        raise ConvertError(f"the logic counts {results['reading']['logic_count']}, the bench decodes {results['reading']['bench_count']}")
    d = results["reading"]["d"]
    parameters, _ = model.parameters_at(folder, core)
    code_65536, field_read = model.conversion(parameters, field_mt, seed=MODEL_SEED)

    print(f"Transistors at {here.name}, {clocks} clocks at {1e-6 / chain.clock_s():g} MHz from a reset integrator, "
          f"{'drawn leaves extracted' if core else 'schematics'}")
    print(f"  field applied        {field_mt:10.3f} mT")
    print(f"  ones                 {results['reading']['ones']:10d}")
    print(f"  logic count          {results['reading']['logic_count']:10d}")
    print(f"  reading D            {d:10.6f}")
    print(f"  field read           {d * reading.VREF_MV / TYPICAL_GAIN_MV_MT:10.3f} mT at the typical gain")
    print(f"  supply current       {results['reading']['idd'] * 1e3:10.4f} mA")
    for pin, current in results["reading"]["references"].items():
        print(f"  {pin + ' current':<20} {current['mean'] * 1e6:10.3f} uA mean, {current['peak'] * 1e6:.1f} uA peak")
    print(f"  CPU per clock        {cpu_per_clock:10.3f} s")
    print("Model sized by block runs at the same corner at 1 MHz, noise estimated from .noise")
    print(f"  code, 65536 samples  {code_65536:10d}")
    print(f"  field read           {field_read:10.3f} mT")


def check_arguments(arguments):
    """Every argument of the main job, before anything is built or simulated."""
    field = arguments.field
    if not math.isfinite(field):
        raise Refusal(f"--field {field} is not a finite number")
    if not -FULL_SCALE_MT < field < FULL_SCALE_MT:
        raise Refusal(f"--field {field:g} mT is outside the full scale, which is strictly between "
                      f"-{FULL_SCALE_MT:.1f} and +{FULL_SCALE_MT:.1f} mT")
    if not 0 <= arguments.code <= 255:
        raise Refusal(f"--code {arguments.code} is outside 0 to 255")
    if not logic_cosim.RESET_CLOCKS <= arguments.clocks <= CLOCKS:
        raise Refusal(f"--clocks {arguments.clocks} is outside {logic_cosim.RESET_CLOCKS} (the logic's reset length) "
                      f"to {CLOCKS} (its shortest conversion)")
    if not (math.isfinite(arguments.clock_mhz) and 0.5 <= arguments.clock_mhz <= 2.0):
        raise Refusal(f"--clock-mhz {arguments.clock_mhz:g} is outside 0.5 to 2 MHz")
    try:
        return corner.named(arguments.corner)
    except corner.CornerError as error:
        raise Refusal(str(error)) from None


def check_setup(schematic):
    """The tools and the kit, before anything is built or simulated."""
    tools = TOOLS + (() if schematic else BUILD_TOOLS)
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise Refusal(f"{', '.join(missing)} not found on PATH; the README's set-up section lists the tools that the main job needs")
    try:
        chain.kit_folder()
    except chain.ChainError as error:
        raise Refusal(str(error)) from None


def build_extraction():
    """Draws and extracts every drawn leaf that is missing or older than its script (make extract)."""
    print("Building the drawn leaves' layouts and extractions (make extract)", flush=True)
    done = subprocess.run(["make", "--no-print-directory", "-C", str(chain.ROOT), "extract"], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        print(done.stdout, end="", file=sys.stderr)
        raise ConvertError("make extract failed, see its output above")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--field", type=float,
                        help=f"field in mT for one reading, strictly inside +-{FULL_SCALE_MT:.1f} mT (the typical full scale)")
    parser.add_argument("--code", type=int, default=chain.MID_CODE, help="trim code, 0 to 255 (default 128)")
    parser.add_argument("--clocks", type=int, default=CLOCKS,
                        help=f"clocks in the reading, {logic_cosim.RESET_CLOCKS} to {CLOCKS} (default {CLOCKS})")
    parser.add_argument("--corner", default=corner.TYPICAL.name,
                        help=f"a corner of signoff/mdc.toml or crossings/crossings.toml (default {corner.TYPICAL.name})")
    parser.add_argument("--clock-mhz", type=float, default=1.0, help="clock frequency, 0.5 to 2 MHz (default 1)")
    parser.add_argument("--dir", help="run folder (default: a new temporary one)")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics, not the drawn leaves' extractions")
    arguments = parser.parse_args(argv)
    try:
        if arguments.field is not None:
            try:
                here = check_arguments(arguments)
                check_setup(arguments.schematic)
            except Refusal as error:
                print(f"convert: {error}", file=sys.stderr, flush=True)
                return REFUSED
            corner.choose(here)
            chain.set_clock(1e-6 / arguments.clock_mhz)
            if not arguments.schematic:
                build_extraction()
            folder = Path(arguments.dir or tempfile.mkdtemp(prefix="coomag_"))
            folder.mkdir(parents=True, exist_ok=True)
            print(f"Run folder {folder}", flush=True)
            main_job(arguments.field, arguments.code, folder, arguments.clocks, None if arguments.schematic else chain.EXTRACTED)
        else:
            signoff_run(corner.run_folder("convert"), corner.current(outside=None).vdd)
    except (corner.CornerError, ConvertError, chain.ChainError, logic_cosim.CosimError, reading.ReadingError, sensor.SensorError, wrdata.TableError,
            model.ModelError, OSError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
