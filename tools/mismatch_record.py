#!/usr/bin/env python3
# =============================================================================
# mismatch_record.py  record of the 30-sample offset run
# =============================================================================
import argparse
import statistics
import sys
from pathlib import Path

from benches.offset import SUPPLIES, TEMPERATURES, condition_name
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


def by_condition(found):
    """Mean and worst signed residual (mT) at each condition by (temp, vdd), and the supply
    sensitivity at 27 C (mT/V) as mean, sigma and worst over the samples; None where a sample lacks
    the residuals by condition."""
    names = {(temp, vdd): condition_name(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES}
    if not all(name in figures for figures in found.values() for name in names.values()):
        return None
    table = {}
    for key, name in names.items():
        values = [figures[name] for figures in found.values()]
        table[key] = (statistics.mean(values), max(values, key=abs))
    span = SUPPLIES[-1] - SUPPLIES[0]
    slopes = [(figures[names[(27.0, SUPPLIES[-1])]] - figures[names[(27.0, SUPPLIES[0])]]) / span for figures in found.values()]
    return table, (statistics.mean(slopes), statistics.stdev(slopes), max(slopes, key=abs))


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
    conditions, slopes, lacking = [], [], []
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
        split = by_condition(found)
        if split is None:
            lacking.append(corner)
            continue
        table, (mean, sigma, worst) = split
        conditions += [[corner, f"{temp:g}", f"{vdd:g}", f"{table[(temp, vdd)][0]:+.2f}", f"{table[(temp, vdd)][1]:+.2f}"]
                       for temp in TEMPERATURES for vdd in SUPPLIES]
        slopes.append([corner, f"{mean:+.2f} / {sigma:.2f}", f"{worst:+.2f}"])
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
    if conditions:
        lines += ["", "The signed residual at each temperature and supply is given in the table below, as the mean over",
                  "the samples and the sample furthest from zero.", ""]
        lines += records.table(["Corner", "Temperature (C)", "Supply (V)", "Mean (mT)", "Worst (mT)"], conditions)
        lines += ["", "The supply sensitivity of the trimmed offset at 27 C, from 1.62 to 1.98 V, is given in the table",
                  "below (mean / sample standard deviation over the samples, and the sample furthest from zero).", ""]
        lines += records.table(["Corner", "Mean / sigma (mT/V)", "Worst (mT/V)"], slopes)
    if lacking:
        lines += ["", f"The samples at {', '.join(lacking)} carry no residual by condition, so no table by condition is given there."]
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
