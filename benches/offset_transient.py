#!/usr/bin/env python3
# =============================================================================
# offset_transient.py  0 mT reading against the DC trimmed offset
# =============================================================================
"""One mismatch sample of an offset run at typical, taken from its signoff folder (header with its
seed, and netlist): trimmed on the DC offset bench, then read for 256 clocks at 0 mT at that code.
Prints both offsets referred to the field with the typical gain, and the MOP output of both decks
at the trimmed code, which shows that the two decks drew the same sample."""

import argparse
import os
import re
import resource
import shutil
import sys
import time
from pathlib import Path

from coomag import chain, converter, dc_bench, reading, sensor, session, trim, wrdata
from coomag.corner import TYPICAL

NAME = "reading"
MOP_PROBE = "mop_start"


def seed(header_text):
    found = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise chain.ChainError("the header does not set exactly one mismatch seed")
    return int(found[0])


def with_probe(deck_text):
    """The reading deck, also saving the MOP outputs and printing their difference at the first point,
    which is the transient's operating point with the integrator still in reset."""
    outp, outn = chain.MOP_OUT
    if deck_text.count("\nsave ") != 1 or deck_text.count(".endc") != 1:
        raise chain.ChainError("the reading deck no longer has one save line and one control block")
    deck_text = deck_text.replace("\nsave ", f"\nsave v({outp}) v({outn}) ", 1)
    return deck_text.replace(".endc", f"let {MOP_PROBE} = v({outp})[0] - v({outn})[0]\nprint {MOP_PROBE}\n.endc", 1)


def printed(log_text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
    if len(found) != 1:
        raise chain.ChainError(f"the log prints {name} {len(found)} times, not once")
    return float(found[0])


def dc_part(folder):
    bench = dc_bench.Bench(folder)
    bench.set(code=chain.MID_CODE, vdd=TYPICAL.vdd, temp=TYPICAL.temp, amps=0.0)
    amps_per_mt = bench.sensor_scale()
    untrimmed = bench.offset()
    code, _, _ = bench.trim_search()
    trimmed = bench.offset()
    mop = bench.spice.scalar(f"v({chain.MOP_OUT[0]}) - v({chain.MOP_OUT[1]})")
    gain_mv_mt = bench.gain_mv_mt(amps_per_mt)
    bench.spice.close()
    return {"amps_per_mt": amps_per_mt, "untrimmed_mv": untrimmed * 1e3, "trim_code": code,
            "dc_residual_mv": trimmed * 1e3, "dc_gain_mv_mt": gain_mv_mt, "mop_dc_mv": mop * 1e3,
            "transient_ops": bench.spice.fallbacks}


def transient_part(folder, code, amps_per_mt):
    text, reset = converter.reading_deck(NAME, 0.0, code, amps_per_mt)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    process, log = chain.start(with_probe(text), folder, NAME)
    status = process.wait()
    log.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_text = (Path(folder) / f"{NAME}.log").read_text(errors="replace")
    chain.check(log_text, status, Path(folder) / f"{NAME}.log")
    d, signs, residual = converter.decode(folder, NAME, reset, TYPICAL.vdd)
    clocks = converter.CLOCKS + chain.RESET_CLOCKS + 1
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"reading_d": d, "ones": int((signs > 0).sum()), "integrator_mv": residual * 1e3,
            "mop_transient_mv": printed(log_text, MOP_PROBE) * 1e3, "cpu_s_per_clock": cpu / clocks,
            "transient_wall_s": time.time() - wall}


def measure(sample_folder, folder):
    sample_folder, folder = Path(sample_folder), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        if not (sample_folder / name).is_file():
            raise chain.ChainError(f"{sample_folder / name} is missing")
        shutil.copy(sample_folder / name, folder / name)
    os.environ["SIGNOFF_HEADER"] = str((folder / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((folder / "cells.spice").resolve())

    figures = {"seed": seed((folder / "header.spice").read_text())}
    figures |= dc_part(folder)
    figures |= transient_part(folder, figures["trim_code"], figures["amps_per_mt"])
    typical = converter.TYPICAL_GAIN_MV_MT
    figures["dc_mt"] = figures["dc_residual_mv"] / typical
    figures["transient_mt"] = figures["reading_d"] * reading.VREF_MV / typical
    figures["difference_mt"] = figures["transient_mt"] - figures["dc_mt"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sample", help="signoff folder of one offset sample at tt_27C_1v80")
    parser.add_argument("folder", help="run folder")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.sample, arguments.folder)
    except (session.SpiceError, trim.TrimError, sensor.SensorError, chain.ChainError, reading.ReadingError,
            wrdata.TableError, converter.ConvertError, OSError, ValueError) as error:
        print(f"offset_transient: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
