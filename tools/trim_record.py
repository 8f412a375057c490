#!/usr/bin/env python3
# =============================================================================
# trim_record.py  record of the 256-code trim sweep
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

from benches.trim_sweep import CONDITIONS, TABLE
from coomag import converter, trim
from coomag.corner import CORNERS
from tools import records

TYPICAL = CORNERS[0]
REQUIRED = (107, 141)
SHOWN_CODES = (0, 16, 32, 48, 64, 80, 96, 107, 112, 128, 141, 144, 160, 176, 192, 208, 224, 240, 255)
COMMAND = "signoff sim sweeps/sweeps.toml trim_sweep --corner tt_27C_1v80,ss_m40C_1v62,ff_125C_1v98"


def read_rows(path, convert):
    """Every line of a bench's CSV table through convert(line), refusing a missing file or a bad line."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        try:
            return [convert(line) for line in csv.DictReader(handle)]
        except (KeyError, TypeError, ValueError):
            raise records.RecordError(f"{path} holds a line that cannot be read") from None


def sweep_table(path):
    """Offsets (V) by code from the bench's table, all 256 codes in order."""
    rows = read_rows(path, lambda line: (int(line["code"]), float(line["offset_uv"]) * 1e-6))
    if [code for code, _ in rows] != list(trim.SWEEP_CODES):
        raise records.RecordError(f"{path} does not hold codes 0 to 255 in order")
    return trim.checked([offset for _, offset in rows])


def condition_rows(path):
    """(temp, vdd, offset mT, gain mV/mT, idd mA) of every condition after the trim."""
    rows = read_rows(path, lambda line: tuple(float(line[name]) for name in ("temp_c", "vdd_v", "offset_mt", "gain_mv_mt", "idd_ma")))
    if len(rows) != 9:
        raise records.RecordError(f"{path} holds {len(rows)} conditions, not 9")
    return rows


def corner_figures(offsets, gain_mv_mt, factor_mt):
    shifts = trim.shift_mt(offsets, gain_mv_mt)
    errors = trim.testmode_error_pct(shifts, factor_mt)
    ratios = trim.step_ratios(offsets)
    return {"shifts": shifts, "errors": errors, "ratios": ratios, "range": trim.testable_range(errors),
            "worst": trim.worst_ratio(ratios)}


def range_text(span):
    return "none" if span is None else f"{span[0]} to {span[1]}"


def holds(span, required=REQUIRED):
    return span is not None and span[0] <= required[0] and span[1] >= required[1]


def mismatch_codes(folder):
    """The lowest and highest trim code that the offset samples of a mismatch run chose, over its corners."""
    codes = [figures["trim_code"] for corner in CORNERS
             for figures in records.samples(folder, corner).values()]
    if not codes:
        raise records.RecordError(f"{folder} holds no offset samples")
    return int(min(codes)), int(max(codes))


def build(folder, run, mismatch=None, mismatch_run=None):
    folder = Path(folder)
    required = {"R1": REQUIRED}
    if mismatch:
        required[mismatch_run] = mismatch_codes(mismatch)
    spec = folder / "sim" / "spec" / "trim_sweep"
    _, netlists = records.values(folder / "sim" / "spec" / "values.csv")
    wall, cpu = records.times([folder / "sim.time"])

    sweeps, conditions = {}, []
    for corner in CORNERS:
        printed = records.figures(spec / corner / "command.log")
        sweeps[corner] = (sweep_table(spec / corner / TABLE), printed)
        conditions += [[corner, f"{temp:g}", f"{vdd:g}", f"{offset:+.2f}", f"{gain:.4f}", f"{idd:.4f}"]
                       for temp, vdd, offset, gain, idd in condition_rows(spec / corner / CONDITIONS)]
    sensitivity = [[corner, str(int(sweeps[corner][1]["trimmed_code"])), f"{sweeps[corner][1]['offset_supply_mt_v']:+.2f}",
                    f"{sweeps[corner][1]['gain_supply_pct_v']:+.3f}"] for corner in CORNERS]
    factor_dc = trim.shift_mt(sweeps[TYPICAL][0], sweeps[TYPICAL][1]["gain_mv_mt"])[128]
    factor_transient = converter.TESTMODE_FACTOR_MT

    rows, shown, unmet = [], [], []
    for corner in CORNERS:
        offsets, printed = sweeps[corner]
        dc = corner_figures(offsets, printed["gain_mv_mt"], factor_dc)
        transient = corner_figures(offsets, printed["gain_mv_mt"], factor_transient)
        low, high = min(dc["ratios"]), max(dc["ratios"])
        code, ratio = dc["worst"]
        rows.append([corner, f"{printed['gain_mv_mt']:.4f}", f"{printed['mid_step_uv'] / 1e3:.3f}",
                     f"{printed['span_mv']:.1f}", f"{dc['shifts'][128]:.3f}",
                     f"{low:.3f} to {high:.3f}", f"{ratio:.3f} ({code} to {code + 1})",
                     range_text(dc["range"]), range_text(transient["range"])])
        shown.append([corner] + [f"{dc['errors'][k]:+.2f}" for k in SHOWN_CODES])
        for name, codes in required.items():
            if not holds(dc["range"], codes):
                unmet.append(f"{corner} misses the codes of run {name} ({range_text(dc['range'])})")

    lines = [records.first_line("tools/trim_record.py", "trim-sweep"), "",
             f"# Trim sweep over all 256 codes, run {run}", "",
             "Every trim code was stepped on the DC offset bench (integrator in reset, one loaded ngspice",
             "session, no mismatch) at each corner's own temperature and supply. The offset is read at the",
             "modulator input. A part trimmed at code k is shifted 16 codes toward mid-scale in test mode (to",
             "k - 16 from code 128 up, else to k + 16), and that shift is referred to the field with the DC",
             "magnetic gain of the same corner (+-80 mT on the same bench).", "",
             f"The test-mode error is scaled by the DC shift at code 128 at tt, {factor_dc:.3f} mT, which lies",
             f"{100 * (factor_dc / factor_transient - 1):+.3f}% from the transient factor of {factor_transient:.3f} mT that the convert bench uses.",
             "The DC factor is the one applied, because the sweep measures DC shifts, and a factor from the same",
             "bench leaves only the trim's non-linearity and its corner dependence in the error. Any difference",
             "between DC and clocked readings at typical is common to every code. The range with the transient",
             "factor is given beside it.", ""]
    lines += records.facts(run, records.commit(folder), records.netlist_words(netlists, folder / "sim"), COMMAND, wall, cpu)
    lines += ["", "The figures of each corner are given in the table below. Step ratios are each code's step over",
              "the mid-code step (code 127 to 128), and the testable range holds code 128 and every code whose",
              "test-mode error is within the specification's 3%.", ""]
    lines += records.table(["Corner", "DC gain (mV/mT)", "Mid step (mV)", "Span (mV)", "Shift at 128 (mT)",
                            "Step ratios", "Worst step", "Testable codes (DC factor)",
                            "Testable codes (transient factor)"], rows)
    lines += ["", "The test-mode error in % at selected trim codes, with the DC factor, is given in the table below.", ""]
    lines += records.table(["Corner"] + [str(k) for k in SHOWN_CODES], shown)
    lines += ["", "After each sweep the part, with no mismatch, was trimmed at 27 C and 1.8 V on the same bench and",
              "read at every temperature and supply. The offset is referred to the field with the DC gain of the",
              "same condition, and the supply current is the static one, with the clock at rest. The figures are",
              "given in the table below.", ""]
    lines += records.table(["Corner", "Temperature (C)", "Supply (V)", "Offset (mT)", "DC gain (mV/mT)", "Static supply current (mA)"],
                           conditions)
    lines += ["", "The supply sensitivities at 27 C, from 1.62 to 1.98 V, are given in the table below.", ""]
    lines += records.table(["Corner", "Trim code", "Offset (mT/V)", "Gain (%/V)"], sensitivity)
    lines += [""]
    lines += ["The trim codes that mismatch runs chose must be testable at every corner: "
              + ", ".join(f"{codes[0]} to {codes[1]} in run {name}" for name, codes in required.items()) + "."]
    if unmet:
        lines += ["Not met: " + "; ".join(unmet) + "."]
    else:
        lines += ["They are testable at every corner."]
    return lines, not unmet


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--run", required=True)
    parser.add_argument("--mismatch", help="folder of a mismatch run whose trim codes must be testable too")
    parser.add_argument("--mismatch-run", help="that run's name")
    arguments = parser.parse_args(argv)
    if bool(arguments.mismatch) != bool(arguments.mismatch_run):
        parser.error("--mismatch and --mismatch-run go together")
    try:
        lines, met = build(arguments.folder, arguments.run, arguments.mismatch, arguments.mismatch_run)
    except (records.RecordError, trim.SweepError, OSError, KeyError) as error:
        print(f"trim_record: {error}", file=sys.stderr)
        return 1
    records.write(arguments.output, lines)
    if not met:
        print("trim_record: trim codes of a mismatch run are not testable at every corner; see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
