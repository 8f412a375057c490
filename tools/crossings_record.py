#!/usr/bin/env python3
# =============================================================================
# crossings_record.py  record of the corner-crossings run
# =============================================================================
import argparse
import sys
import tomllib
from pathlib import Path

from tools import records

COMMAND = ("signoff sim crossings/crossings.toml mop_loop ota_loop startup offset mop_headroom, "
           "and convert at tt_27C_1v80 and the four crossings")
SIMULATIONS = ("sim", "convert")


def judge(value, row):
    if value is None:
        return "missing"
    if "min" in row and value < row["min"]:
        return "fail"
    if "max" in row and value > row["max"]:
        return "fail"
    return "pass"


def limit(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def worst(found, row):
    """The sample value nearest its bound's wrong side: the largest against a max, the smallest against a min."""
    if not found:
        return None
    return max(found) if "max" in row else min(found)


def runs(folder, bench, corner):
    """The log of each run of a bench at a corner: one a sample for mismatch rows."""
    logs = []
    for simulation in SIMULATIONS:
        spec = Path(folder) / simulation / "spec" / bench
        logs += sorted(spec.glob(f"{corner}_sample_*/command.log")) + sorted(spec.glob(f"{corner}_sample_*/post.log"))
        if not logs:
            logs += [path for path in (spec / corner / "post.log", spec / corner / "command.log") if path.is_file()]
    return logs


def terms(goal):
    """The row names A and B of a goal of the form spec.A / spec.B."""
    numerator, _, denominator = (part.strip() for part in goal["value"].partition("/"))
    if not numerator.startswith("spec.") or not denominator.startswith("spec."):
        raise records.RecordError(f"goal {goal['figure']} is not a ratio of two rows: {goal['value']}")
    return numerator.removeprefix("spec."), denominator.removeprefix("spec.")


def ratio(goal, values):
    """Value of a goal of the form spec.A / spec.B from the rows' values, or None."""
    numerator, denominator = terms(goal)
    top, bottom = values.get(numerator), values.get(denominator)
    if top is None or not bottom:
        return None
    return top / bottom


def number(value, digits):
    return "no value" if value is None else f"{value:.{digits}f}"


def build(folder, config, run):
    folder = Path(folder)
    setup = tomllib.loads(Path(config).read_text())
    corners = [corner["name"] for corner in setup["corner"]]
    rows = setup["spec"]
    _, netlists = records.values(folder / "sim" / "spec" / "values.csv")
    wall, cpu = records.times([folder / f"{simulation}.time" for simulation in SIMULATIONS])

    # Values come from each run's own log, because signoff leaves a whole row out of
    # values.csv when one of its runs prints no value.
    cells, failures, missing, notes, row_values = [], [], [], [], {}
    for row in rows:
        bench, name = row["figure"].split(".")
        line = [row["name"], limit(row)]
        for corner in corners:
            if corner not in row.get("corners", corners):
                line.append("")
                continue
            found = []
            logs = runs(folder, bench, corner)
            for log in logs:
                figures, messages = records.printed(log)
                if name in figures:
                    found.append(figures[name])
                else:
                    notes.append(f"{bench} at {corner} printed no {name}: " + (" ".join(messages)[:160] or "nothing"))
            value = worst(found, row) if len(found) == len(logs) else None
            if len(row.get("corners", corners)) == 1:
                row_values[row["name"]] = value
            verdict = judge(value, row)
            if verdict == "missing":
                missing.append(f"{row['name']} at {corner}")
                line.append("no value **fail**")
                continue
            text = f"{value:.4g}" + (f" (worst of {len(found)})" if len(found) > 1 else "")
            if verdict == "fail":
                failures.append(f"{row['name']} at {corner}")
                text += " **fail**"
            line.append(text)
        cells.append(line)

    # Each goal holds one crossing's row against the typical one
    goals = []
    by_name = {row["name"]: row for row in rows}
    for goal in setup.get("goal", []):
        numerator, denominator = terms(goal)
        value = ratio(goal, row_values)
        verdict = judge(value, goal)
        if verdict == "missing":
            missing.append(goal["figure"])
        elif verdict == "fail":
            failures.append(goal["figure"])
        where = by_name.get(numerator, {}).get("corners", [numerator])
        goals.append([where[0] if len(where) == 1 else numerator, number(row_values.get(numerator), 4),
                      number(row_values.get(denominator), 4), number(value, 4) + ("" if verdict == "pass" else " **fail**"),
                      limit(goal)])

    samples = []
    for log in sorted((folder / "sim" / "spec" / "offset").glob("*/command.log")):
        printed = records.figures(log)
        corner, _, sample = log.parent.name.rpartition("_sample_")
        samples.append([corner, sample, f"{printed['untrimmed_mv']:.2f}", f"{printed['trim_code']:.0f}",
                        f"{printed['residual_mt']:.2f}", f"{printed['worst_temp']:g} C, {printed['worst_vdd']:g} V"])

    lines = [records.first_line("tools/crossings_record.py", "crossings"), "",
             f"# Corner crossings, run {run}", "",
             "Each block's shortest bench was run once at the crossings that the specification's ranges allow,",
             "outside CI, and judged against the specification's limits. The start-up bench runs at each",
             "crossing's own temperature and supply. The offset row takes two mismatch samples, the fewest",
             "that signoff draws, and each sample is trimmed at 27 C and 1.8 V. The convert bench runs at",
             "typical and at every crossing, and each crossing's gain is held within 1% of the typical gain.", ""]
    lines += records.facts(run, records.commit(folder), records.netlist_words(netlists, folder / "sim"), COMMAND, wall, cpu)
    lines += ["", "The rows at each crossing are given in the table below."]
    lines += [""] + records.table(["Row", "Limit", *corners], cells)
    if goals:
        lines += ["", "The conversion gain at each crossing and its ratio to the typical gain are given in the table below."]
        lines += [""] + records.table(["Crossing", "Gain (mV/mT)", "Typical (mV/mT)", "Ratio", "Limit of the ratio"], goals)
    if samples:
        lines += ["", "The offset samples are given in the table below, with the untrimmed offset at the modulator input."]
        lines += [""] + records.table(["Crossing", "Sample", "Untrimmed (mV)", "Trim code", "Residual (mT)", "Worst at"], samples)
    lines += [""]
    if notes:
        lines += ["The runs below printed no value, and their own messages are given."]
        lines += [""] + [f"- {note}" for note in notes] + [""]
    if failures or missing:
        lines += ["Not met: " + ", ".join(failures + missing) + "."]
    else:
        lines += ["Every row was met at every crossing."]
    exits = [records.exit_code(folder / f"{simulation}.exit") for simulation in SIMULATIONS]
    if any(exits) and not (failures or missing):
        raise records.RecordError("signoff failed although every row is in limits; read its output")
    return lines, not failures and not missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("config")
    parser.add_argument("output")
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args(argv)
    try:
        lines, complete = build(arguments.folder, arguments.config, arguments.run)
    except (records.RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_record: {error}", file=sys.stderr)
        return 1
    records.write(arguments.output, lines)
    if not complete:
        print("crossings_record: a row is not met or has no value; see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
