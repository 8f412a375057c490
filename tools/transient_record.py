#!/usr/bin/env python3
# =============================================================================
# transient_record.py  sample choice and record of the 0 mT readings
# =============================================================================
import argparse
import statistics
import sys
from pathlib import Path

from coomag import wrdata
from coomag.corner import TYPICAL
from tools import records

CORNER = TYPICAL.name
AGREEMENT_MT = 2.0
COMMAND = "python3 -m benches.offset_transient SAMPLE_FOLDER OUT, both samples at once"


def offset_samples(folder):
    """residual_mt of each sample of an offset run at typical, by sample number."""
    found = {}
    for log in (Path(folder) / "spec" / "offset").glob(f"{CORNER}_sample_*/command.log"):
        found[int(log.parent.name.rpartition("_sample_")[2])] = records.figures(log)
    if len(found) < 2:
        raise records.RecordError(f"{folder} holds {len(found)} offset samples at {CORNER}, fewer than two")
    return found


def pick(residuals):
    """The worst sample, and the other one nearest the median residual (the lower number on a tie)."""
    worst = max(sorted(residuals), key=lambda n: residuals[n])
    middle = statistics.median(residuals.values())
    median = min((n for n in sorted(residuals) if n != worst), key=lambda n: abs(residuals[n] - middle))
    return worst, median


def ota_offsets(figures, data_path, cref_over_cin=1.0):
    """The OTA's offset in reset (mV) in the DC session and at the transient's first point. The DC one
    is the residual less the MOP output, over 1 + Cref/Cin, and the transient one is the integrator
    output at t = 0. It does not depend on the trim path, so equal values show the same draw."""
    dc = (figures["dc_residual_mv"] - figures["mop_dc_mv"]) / (1 + cref_over_cin)
    try:
        # time, bit, time, integrator output, time, int_rst, as the reading deck writes them
        table = wrdata.read(data_path, 6)
    except wrdata.TableError as error:
        raise records.RecordError(str(error)) from None
    if table[0, 0] != 0.0:
        raise records.RecordError(f"{data_path} does not start at t = 0")
    return dc, float(table[0, 3]) * 1e3


def build(folder, mismatch, run):
    folder, mismatch = Path(folder), Path(mismatch)
    chosen = (folder / "samples").read_text().split()
    if len(chosen) != 2:
        raise records.RecordError(f"{folder / 'samples'} does not name two samples")
    worst, median = (int(n) for n in chosen)
    dc_run = offset_samples(mismatch)
    _, netlists = records.values(mismatch / "spec" / "values.csv")
    _, cpu = records.times([folder / f"sample_{n}.time" for n in (worst, median)])
    wall = max(records.times([folder / f"sample_{n}.time"])[0] for n in (worst, median))

    rows, differing, broken = [], [], []
    for number, role in ((worst, "worst at tt"), (median, "near the median")):
        figures, messages = records.printed(folder / f"sample_{number}.log")
        earlier = dc_run[number]
        needed = ("seed", "trim_code", "untrimmed_mv", "mop_dc_mv", "mop_transient_mv", "dc_mt", "transient_mt", "difference_mt")
        if records.exit_code(folder / f"sample_{number}.exit") != 0 or any(name not in figures for name in needed):
            broken.append(f"sample {number}: " + (" ".join(messages)[:200] or "no output"))
            rows.append([number, role, "failed", "", "", "", "", "", "", ""])
            continue
        ota_dc, ota_start = ota_offsets(figures, folder / f"sample_{number}" / "reading.data")
        rows.append([number, role, f"{figures['seed']:.0f}",
                     f"{earlier['trim_code']:.0f} / {figures['trim_code']:.0f}",
                     f"{earlier['untrimmed_mv']:.3f} / {figures['untrimmed_mv']:.3f}",
                     f"{ota_dc:.4f} / {ota_start:.4f}",
                     f"{figures['mop_dc_mv']:.3f} / {figures['mop_transient_mv']:.3f}",
                     f"{figures['dc_mt']:+.2f}", f"{figures['transient_mt']:+.2f}", f"{figures['difference_mt']:+.2f}"])
        if abs(figures["difference_mt"]) > AGREEMENT_MT:
            differing.append(f"sample {number} ({figures['difference_mt']:+.2f} mT)")

    lines = [records.first_line("tools/transient_record.py", "offset-transient"), "",
             f"# Transient offset at 0 mT against the DC offset, run {run}", "",
             f"Two mismatch samples of the offset run at {CORNER} were read again: the sample with the worst",
             "residual, and the sample nearest the median residual. Each one is trimmed by the offset bench's",
             "own search at 27 C and 1.8 V and its DC residual at that code is taken. The clocked converter then",
             "makes one 0 mT reading at the same code (20 clocks in reset, 256 counted clocks and the final",
             "integrator residual). Both figures are referred to the field with the typical gain of run C2.",
             "Both decks include the sample's own signoff header and netlist, so they draw the same seed. The",
             "OTA's offset in reset, which the trim path does not touch, is the same in the DC session and at",
             "the transient's first point, and this shows that the same sample was drawn. The MOP output at the",
             "trimmed code is given from both decks beside it.", ""]
    lines += records.facts(run, records.commit(folder), records.netlist_words(netlists, mismatch), COMMAND, wall, cpu)
    lines += ["", "The two samples are given in the table below (first offset run / this run where both are shown).", ""]
    lines += records.table(["Sample", "Chosen as", "Seed", "Trim code", "Untrimmed (mV)", "OTA offset, DC / transient (mV)",
                            "MOP output, DC / transient (mV)",
                            "DC residual (mT)", "Transient (mT)", "Difference (mT)"], rows)
    lines += [""]
    if broken:
        lines += ["These readings failed: " + "; ".join(broken) + "."]
    if differing:
        lines += [f"The transient reading differs from the DC residual by more than {AGREEMENT_MT:g} mT for "
                  + " and ".join(differing) + ". The design notes give the cause."]
    elif not broken:
        lines += [f"Both readings agree with their DC residuals within {AGREEMENT_MT:g} mT."]
    return lines, not broken


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    choose = commands.add_parser("pick")
    choose.add_argument("mismatch")
    write = commands.add_parser("record")
    write.add_argument("folder")
    write.add_argument("mismatch")
    write.add_argument("output")
    write.add_argument("--run", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "pick":
            found = offset_samples(arguments.mismatch)
            print(*pick({n: figures["residual_mt"] for n, figures in found.items()}))
            return 0
        lines, complete = build(arguments.folder, arguments.mismatch, arguments.run)
    except (records.RecordError, OSError, KeyError, ValueError) as error:
        print(f"transient_record: {error}", file=sys.stderr)
        return 1
    records.write(arguments.output, lines)
    if not complete:
        print("transient_record: a reading failed; see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
