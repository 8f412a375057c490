#!/usr/bin/env python3
# =============================================================================
# mismatch_record.py  record of the 30-sample offset run
# =============================================================================
import argparse
import statistics
import sys
from pathlib import Path

from coomag.corner import CORNERS
from tools import records

SAMPLES = 30
LIMIT_MT = 25.0
COMMAND = "signoff sim signoff/mdc.toml offset --corner C --samples 30"


def summary(found):
    """Worst residual with where it sits, spreads of residual and untrimmed offset, and the code range."""
    if len(found) < 2:
        raise records.RecordError("a spread needs two samples or more")
    numbers = sorted(found)
    residual = [found[n]["residual_mt"] for n in numbers]
    untrimmed_mv = [found[n]["untrimmed_mv"] for n in numbers]
    untrimmed_mt = [found[n]["untrimmed_mv"] / found[n]["gain_mv_mt"] for n in numbers]
    codes = [found[n]["trim_code"] for n in numbers]
    worst = max(numbers, key=lambda n: abs(found[n]["residual_mt"]))
    return {
        "worst": worst,
        "worst_mt": found[worst]["residual_mt"],
        "worst_temp": found[worst]["worst_temp"],
        "worst_vdd": found[worst]["worst_vdd"],
        "residual_mean": statistics.mean(residual),
        "residual_sigma": statistics.stdev(residual),
        "untrimmed_mean_mv": statistics.mean(untrimmed_mv),
        "untrimmed_sigma_mv": statistics.stdev(untrimmed_mv),
        "untrimmed_mean_mt": statistics.mean(untrimmed_mt),
        "untrimmed_sigma_mt": statistics.stdev(untrimmed_mt),
        "code_low": min(codes),
        "code_high": max(codes),
        "over": [n for n in numbers if found[n]["residual_mt"] > LIMIT_MT],
    }


def commits(folder):
    """The commit of the run, from one file a corner, or from one for the whole run."""
    folder = Path(folder)
    found = []
    for corner in CORNERS:
        if (folder / f"{corner}.commit").is_file():
            found.append(records.commit_file(folder / f"{corner}.commit"))
    if not found:
        return records.commit(folder)
    if len(found) != len(CORNERS):
        raise records.RecordError(f"{folder} lacks the commit of a corner")
    unique = sorted(set(found))
    return unique[0] if len(unique) == 1 else ", ".join(f"{c} ({name})" for c, name in zip(found, CORNERS))


def build(folder, run):
    folder = Path(folder)
    netlists, rows, failures, missing = set(), [], [], []
    words = set()
    time_files = []
    for corner in CORNERS:
        time_files.append(folder / f"{corner}.time")
        found = records.samples(folder, corner)
        _, named = records.values(folder / corner / "spec" / "values.csv")
        netlists |= named
        words.add(records.netlist_words(named, folder / corner))
        if len(found) != SAMPLES:
            missing.append(f"{corner} has {len(found)} of {SAMPLES} samples")
        figures = summary(found)
        rows.append([corner, len(found),
                     f"{figures['worst_mt']:.2f}",
                     f"{figures['worst']} ({figures['worst_temp']:g} C, {figures['worst_vdd']:g} V)",
                     f"{figures['residual_mean']:.2f} / {figures['residual_sigma']:.2f}",
                     f"{figures['untrimmed_mean_mv']:.1f} / {figures['untrimmed_sigma_mv']:.1f}",
                     f"{figures['untrimmed_mean_mt']:.1f} / {figures['untrimmed_sigma_mt']:.1f}",
                     f"{figures['code_low']:.0f} to {figures['code_high']:.0f}"])
        failures += [f"sample {n} at {corner} ({found[n]['residual_mt']:.2f} mT)" for n in figures["over"]]
    wall, cpu = records.times(time_files)

    lines = [records.first_line("tools/mismatch_record.py", "mismatch"), "",
             f"# Offset after trim with 30 mismatch samples, run {run}", "",
             "The offset bench ran 30 fixed-seed mismatch samples at each of the three corners, one signoff",
             "call and one output folder a corner. Each sample is trimmed at 27 C and 1.8 V and its residual is",
             "read at -40, 27 and 125 C and 1.62, 1.8 and 1.98 V, referred to the field with the gain of the",
             "same sample. The untrimmed offset is given at the modulator input and referred to the field.",
             "The wall time is the sum of the three corners' calls, which may have overlapped.", ""]
    lines += records.facts(run, commits(folder), " and ".join(sorted(words)), COMMAND, wall, cpu)
    lines += ["", "The spread at each corner is given in the table below (mean / sample standard deviation).", ""]
    lines += records.table(["Corner", "Samples", "Worst residual (mT)", "Worst sample (at)", "Residual mean / sigma (mT)",
                            "Untrimmed mean / sigma (mV)", "Untrimmed mean / sigma (mT)", "Trim codes"], rows)
    lines += [""]
    if failures or missing:
        lines += [f"Not met against the specification's {LIMIT_MT:g} mT: " + ", ".join(failures + missing) + "."]
    else:
        lines += [f"Every sample meets the specification's {LIMIT_MT:g} mT at every corner."]
    return lines, not missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args(argv)
    try:
        lines, complete = build(arguments.folder, arguments.run)
    except (records.RecordError, OSError, KeyError, ValueError) as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    records.write(arguments.output, lines)
    if not complete:
        print("mismatch_record: samples are missing; see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
