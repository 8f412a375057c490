#!/usr/bin/env python3
# =============================================================================
# plots.py  datasheet curves from recorded runs
# =============================================================================
"""Draws the datasheet's curves as small PNGs from the output of named runs.

    plots.py trim BUILD_FOLDER --run T3     trim transfer from make trim-sweep
    plots.py model RUN_FOLDER --run P1      transfer, INL and noise from the model bench
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from coomag.corner import CORNERS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots"
SIZE_IN = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        try:
            rows = list(csv.DictReader(handle))
            columns = {name: [float(row[name]) for row in rows] for name in names}
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path} holds a line that cannot be read") from None
    if not rows:
        raise PlotError(f"{path} holds no data")
    return columns


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, name):
    OUT.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote {(OUT / name).relative_to(ROOT)}")


# -----------------------------------------------------------------------------
# Trim transfer
# -----------------------------------------------------------------------------
def trim(folder, run):
    fig, (transfer, steps) = plt.subplots(1, 2, figsize=(SIZE_IN[0] * 1.6, SIZE_IN[1]), dpi=DPI)
    fig.suptitle(f"Trim transfer at the modulator input (run {run}, drawn leaves extracted)", fontsize=9)
    for corner in CORNERS:
        table = read_columns(Path(folder) / "sim/spec/trim_sweep" / corner / "trim_sweep.csv",
                             ("code", "offset_uv", "step_ratio"))
        transfer.plot(table["code"], [value * 1e-3 for value in table["offset_uv"]], linewidth=0.8, label=corner)
        steps.plot(table["code"][1:], table["step_ratio"][1:], linewidth=0.8, label=corner)
    for axes, ylabel in ((transfer, "offset (mV)"), (steps, "step over mid-code step")):
        axes.set_xlabel("trim code", fontsize=8)
        axes.set_ylabel(ylabel, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    steps.legend(fontsize=7)
    save(fig, "trim_transfer.png")


# -----------------------------------------------------------------------------
# Model curves
# -----------------------------------------------------------------------------
def model(folder, run):
    transfer = read_columns(Path(folder) / "model_transfer.csv", ("field_mt", "code", "deviation_pct_fs"))
    fig, (codes, deviation) = plt.subplots(1, 2, figsize=(SIZE_IN[0] * 1.6, SIZE_IN[1]), dpi=DPI)
    fig.suptitle(f"Transfer of one 65536-sample conversion (model, run {run})", fontsize=9)
    codes.plot(transfer["field_mt"], transfer["code"], linewidth=0.8)
    deviation.plot(transfer["field_mt"], transfer["deviation_pct_fs"], ".", markersize=3)
    for axes, ylabel in ((codes, "code"), (deviation, "deviation from best line (% FS)")):
        axes.set_xlabel("field (mT)", fontsize=8)
        axes.set_ylabel(ylabel, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    save(fig, "transfer_inl.png")

    spectrum = read_columns(Path(folder) / "model_noise.csv", ("f_hz", "input_nv_rthz", "fitted_nv_rthz"))
    fig, axes = figure(f"MOP input noise with trim DAC and network (.noise, run {run})",
                       "frequency (Hz)", "input noise (nV/rtHz)")
    axes.loglog(spectrum["f_hz"], spectrum["input_nv_rthz"], linewidth=0.8, label=".noise")
    axes.loglog(spectrum["f_hz"], spectrum["fitted_nv_rthz"], "--", linewidth=0.8, label="white plus 1/f fit")
    axes.legend(fontsize=7)
    save(fig, "input_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=("trim", "model"))
    parser.add_argument("folder")
    parser.add_argument("--run", required=True, help="name of the run that made the data")
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "trim":
            trim(arguments.folder, arguments.run)
        else:
            model(arguments.folder, arguments.run)
    except (PlotError, OSError) as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
