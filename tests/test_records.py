# =============================================================================
# test_records.py  sweep records and their tables
# =============================================================================
import shutil
from pathlib import Path

import pytest

from tools import crossings_record, mismatch_record, records, tables, transient_record

CASES = Path(__file__).parent / "cases" / "records"
CONFIG = Path(__file__).parents[1] / "crossings" / "crossings.toml"


def offset_log(folder, corner, sample, **figures):
    path = Path(folder) / corner / "spec" / "offset" / f"{corner}_sample_{sample}" / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


# --- Bench output -----------------------------------------------------------------

def test_figures_of_a_bench_log():
    found = records.figures(CASES / "offset_command.log")
    assert found["trim_code"] == 109
    assert found["residual_mt"] == pytest.approx(4.307)
    assert found["worst_temp"] == 125


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.figures(CASES / "garbled_command.log")
    with pytest.raises(records.RecordError):
        records.figures(tmp_path / "command.log")


def test_printed_keeps_messages_apart(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("pm_dm_deg = 89.8\nloop dm crosses unity at 2.4e4 Hz\n")
    found, messages = records.printed(log)
    assert found == {"pm_dm_deg": 89.8}
    assert messages == ["loop dm crosses unity at 2.4e4 Hz"]


def test_times_read_after_a_failed_command():
    wall, cpu = records.times([CASES / "failed.time"])
    assert wall == pytest.approx(125.4)
    assert cpu == pytest.approx(243.6)


def test_commit_file_must_be_whole(tmp_path):
    (tmp_path / "commit").write_text("abc1234\ndirty\n")
    assert records.commit(tmp_path) == "abc1234 with uncommitted changes"
    (tmp_path / "commit").write_text("abc1234\n")
    with pytest.raises(records.RecordError):
        records.commit(tmp_path)


# --- Crossings -------------------------------------------------------------------------

@pytest.mark.parametrize("row,expected", [({"max": 25.0}, 9.0), ({"min": 55.0}, 3.0)])
def test_crossings_worst_in_both_orders(row, expected):
    assert crossings_record.worst([3.0, 9.0], row) == expected
    assert crossings_record.worst([9.0, 3.0], row) == expected


def test_crossings_judge():
    assert crossings_record.judge(54.9, {"min": 55.0}) == "fail"
    assert crossings_record.judge(25.1, {"max": 25.0}) == "fail"
    assert crossings_record.judge(None, {"max": 25.0}) == "missing"
    assert crossings_record.judge(2.8, {"max": 50.0}) == "pass"


# --- Mismatch ----------------------------------------------------------------------------

def test_mismatch_summary_known_spread(tmp_path):
    corner = "tt_27C_1v80"
    for sample, (residual, untrimmed, code) in enumerate([(2.0, 50.0, 120), (6.0, -50.0, 136), (4.0, 150.0, 110)], 1):
        offset_log(tmp_path, corner, sample, untrimmed_mv=untrimmed, trim_code=code, gain_mv_mt=1.25,
                   residual_mt=residual, worst_temp=-40 if sample == 2 else 125, worst_vdd=1.98)
    figures = mismatch_record.summary(records.samples(tmp_path, corner))
    assert figures["worst"] == 2 and figures["worst_mt"] == 6.0 and figures["worst_temp"] == -40
    assert figures["residual_mean"] == pytest.approx(4.0)
    assert figures["residual_sigma"] == pytest.approx(2.0)
    assert figures["untrimmed_mean_mv"] == pytest.approx(50.0)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(100.0)
    assert figures["untrimmed_mean_mt"] == pytest.approx(40.0)
    assert (figures["code_low"], figures["code_high"]) == (110, 136)


@pytest.mark.parametrize("first,second,worst", [(30.0, 3.0, 1), (3.0, 30.0, 2)])
def test_mismatch_worst_in_both_orders(tmp_path, first, second, worst):
    for sample, residual in ((1, first), (2, second)):
        offset_log(tmp_path, "ss_m40C_1v62", sample, untrimmed_mv=1, trim_code=128, gain_mv_mt=1.25,
                   residual_mt=residual, worst_temp=27, worst_vdd=1.8)
    figures = mismatch_record.summary(records.samples(tmp_path, "ss_m40C_1v62"))
    assert figures["worst"] == worst
    assert figures["over"] == [worst]


def test_mismatch_needs_two_samples(tmp_path):
    offset_log(tmp_path, "tt_27C_1v80", 1, untrimmed_mv=1, trim_code=128, gain_mv_mt=1.25, residual_mt=1,
               worst_temp=27, worst_vdd=1.8)
    with pytest.raises(records.RecordError):
        mismatch_record.summary(records.samples(tmp_path, "tt_27C_1v80"))


def with_conditions(slope, offset=0.0):
    from benches.offset import SUPPLIES, TEMPERATURES, condition_name
    return {condition_name(temp, vdd): offset + slope * (vdd - 1.8) for temp in TEMPERATURES for vdd in SUPPLIES}


def test_mismatch_by_condition_known_slopes(tmp_path):
    for sample, slope in ((1, 2.0), (2, -6.0), (3, 1.0)):
        offset_log(tmp_path, "tt_27C_1v80", sample, untrimmed_mv=1, trim_code=128, gain_mv_mt=1.25, residual_mt=1,
                   worst_temp=27, worst_vdd=1.8, **with_conditions(slope, offset=0.5))
    table, (mean, sigma, worst) = mismatch_record.by_condition(records.samples(tmp_path, "tt_27C_1v80"))
    assert mean == pytest.approx(-1.0)
    assert sigma == pytest.approx(4.3589, abs=1e-4)
    assert worst == pytest.approx(-6.0)
    assert table[(27.0, 1.98)][0] == pytest.approx(0.5 - 0.18)
    assert table[(27.0, 1.98)][1] == pytest.approx(0.5 + 2.0 * 0.18)
    assert table[(27.0, 1.62)][1] == pytest.approx(0.5 + 6.0 * 0.18)


def test_mismatch_without_conditions_gives_no_table(tmp_path):
    for sample in (1, 2):
        offset_log(tmp_path, "tt_27C_1v80", sample, untrimmed_mv=1, trim_code=128, gain_mv_mt=1.25, residual_mt=1,
                   worst_temp=27, worst_vdd=1.8)
    assert mismatch_record.by_condition(records.samples(tmp_path, "tt_27C_1v80")) is None


# --- Transient sample choice --------------------------------------------------------------

def test_pick_worst_and_median_in_both_orders():
    assert transient_record.pick({1: 9.0, 2: 1.0, 3: 4.0, 4: 5.0, 5: 2.0}) == (1, 3)
    assert transient_record.pick({1: 2.0, 2: 5.0, 3: 4.0, 4: 1.0, 5: 9.0}) == (5, 3)


# --- Results file ---------------------------------------------------------------------------

def test_records_follow_the_table(tmp_path):
    shutil.copy(CASES / "record.md", tmp_path / "mismatch.md")
    lines = tables.record_lines(tmp_path)
    assert lines[0] == tables.RECORDS_TITLE
    assert "### Example sweep, run E1" in lines
    assert not any(line.startswith("<!--") for line in lines)
    assert "make crossings" in lines[-1] and "make mismatch" not in lines[-1]


def test_hand_written_record_fails(tmp_path):
    shutil.copy(CASES / "hand_written.md", tmp_path / "trim-sweep.md")
    with pytest.raises(tables.TablesError):
        tables.record_lines(tmp_path)


def test_records_only_keeps_the_table(tmp_path):
    results = tmp_path / "results.md"
    results.write_text(tables.GENERATED + "tools/tables.py -->\n\n# Coomag results\n\n| Row |\n|---|\n| gain |\n")
    shutil.copy(CASES / "record.md", tmp_path / "crossings.md")
    tables.replace_records(results, tmp_path)
    tables.replace_records(results, tmp_path)
    text = results.read_text()
    assert text.count(tables.RECORDS_TITLE) == 1
    assert "| gain |" in text and "### Example sweep, run E1" in text


def run_folder(tmp_path, core_file):
    """A sign-off run folder with one value and the MOP core netlist named."""
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists").mkdir()
    if core_file:
        (tmp_path / "netlists" / core_file).write_text("* netlist\n")
        for leaf in records.LEAVES:
            if leaf != "mop_core":
                (tmp_path / "netlists" / f"{leaf}.schematic.spice").write_text("* netlist\n")
    values = tmp_path / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\nmop_pm_differential,tt_27C_1v80,89.7,deg,schematic\n")
    (tmp_path / "records").mkdir()
    return values


def test_results_name_the_extracted_core(tmp_path):
    values = run_folder(tmp_path, "mop_core.spice")
    output = tmp_path / "results.md"
    assert tables.main([str(values), str(output), "--run", "E1", "--records", str(tmp_path / "records")]) == 0
    line = next(line for line in output.read_text().split("\n") if line.startswith("| mop_pm_differential"))
    assert line.endswith("| schematic, MOP core extracted |")


def test_netlist_names_every_extracted_leaf(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for leaf in records.LEAVES:
        name = f"{leaf}.spice" if leaf in ("mop_core", "ota") else f"{leaf}.schematic.spice"
        (folder / name).write_text("* netlist\n")
    assert records.netlist_words({"schematic"}, tmp_path) == "schematic, mop_core, ota extracted"


def test_results_without_a_core_netlist_fail(tmp_path):
    values = run_folder(tmp_path, None)
    output = tmp_path / "results.md"
    assert tables.main([str(values), str(output), "--run", "E1", "--records", str(tmp_path / "records")]) == 1
    assert not output.exists()


# --- Same draw ---------------------------------------------------------------------------------

def test_ota_offsets_from_both_decks(tmp_path):
    data = tmp_path / "reading.data"
    data.write_text(" 0.0 1.8 0.0 6.0e-03 0.0 1.8\n 2.0e-11 1.8 2.0e-11 6.0e-03 2.0e-11 1.8\n")
    figures = {"dc_residual_mv": -2.0, "mop_dc_mv": -14.0}
    dc, start = transient_record.ota_offsets(figures, data)
    assert dc == pytest.approx(6.0)
    assert start == pytest.approx(6.0)
    data.write_text(" 1.0e-9 1.8 1.0e-9 6.0e-03 1.0e-9 1.8\n 2.0e-9 1.8 2.0e-9 6.0e-03 2.0e-9 1.8\n")
    with pytest.raises(records.RecordError):
        transient_record.ota_offsets(figures, data)
    with pytest.raises(records.RecordError):
        transient_record.ota_offsets(figures, tmp_path / "missing.data")


def test_crossings_ratio_of_rows():
    goal = {"figure": "gain_ratio_ff_125C_1v62", "value": "spec.gain_ff_125C_1v62 / spec.gain_crossing_typical"}
    assert crossings_record.ratio(goal, {"gain_ff_125C_1v62": 1.24, "gain_crossing_typical": 1.25}) == pytest.approx(0.992)
    assert crossings_record.ratio(goal, {"gain_ff_125C_1v62": 1.24}) is None
    with pytest.raises(records.RecordError):
        crossings_record.terms({"figure": "gain", "value": "1.24 / spec.gain_crossing_typical"})


CROSSING_GAINS = {"tt_27C_1v80": 1.25, "ss_m40C_1v62": 1.26, "ff_125C_1v62": 1.23, "ss_27C_1v80_rclow": 1.245,
                  "ff_27C_1v80_rchigh": 1.2505}


def crossings_run(folder, gains):
    """A make crossings folder in which only the convert bench has run."""
    (folder / "commit").write_text("abc1234\nclean\n")
    for simulation in crossings_record.SIMULATIONS:
        (folder / f"{simulation}.time").write_text("60 100 2\n")
        (folder / f"{simulation}.exit").write_text("1\n")
    (folder / "sim" / "spec").mkdir(parents=True)
    (folder / "sim" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nmop_headroom,tt_27C_1v80,60.9,mV,configured\n")
    (folder / "sim" / "netlists").mkdir()
    for leaf in records.LEAVES:
        (folder / "sim" / "netlists" / f"{leaf}.spice").write_text("* netlist\n")
    for corner, gain in gains.items():
        log = folder / "convert" / "spec" / "convert" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"count_mismatch = 0\ngain_mv_mt = {gain}\n")


def gain_lines(lines):
    start = lines.index("| Crossing | Gain (mV/mT) | Typical (mV/mT) | Ratio | Limit of the ratio |")
    return lines[start + 2:start + 6]


def test_crossings_record_gives_every_crossing_gain_and_ratio(tmp_path):
    crossings_run(tmp_path, CROSSING_GAINS)
    lines, complete = crossings_record.build(tmp_path, CONFIG, "E1")
    limit = "at least 0.99, at most 1.01"
    assert gain_lines(lines) == [f"| ss_m40C_1v62 | 1.2600 | 1.2500 | 1.0080 | {limit} |",
                                 f"| ff_125C_1v62 | 1.2300 | 1.2500 | 0.9840 **fail** | {limit} |",
                                 f"| ss_27C_1v80_rclow | 1.2450 | 1.2500 | 0.9960 | {limit} |",
                                 f"| ff_27C_1v80_rchigh | 1.2505 | 1.2500 | 1.0004 | {limit} |"]
    assert not complete
    assert "gain_ratio_ff_125C_1v62" in lines[-1] and "gain_ratio_ss_m40C_1v62" not in lines[-1]
    row = next(line for line in lines if line.startswith("| gain_ss_27C_1v80_rclow |"))
    assert [cell.strip() for cell in row.split("|")[3:-1]] == ["", "", "", "1.245", ""]


def test_crossings_record_without_a_crossing_reading(tmp_path):
    gains = dict(CROSSING_GAINS)
    del gains["ff_27C_1v80_rchigh"]
    crossings_run(tmp_path, gains)
    lines, complete = crossings_record.build(tmp_path, CONFIG, "E1")
    assert gain_lines(lines)[3].startswith("| ff_27C_1v80_rchigh | no value | 1.2500 | no value **fail** |")
    assert not complete and "gain_ratio_ff_27C_1v80_rchigh" in lines[-1]


def test_netlist_with_every_leaf_extracted(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for leaf in records.LEAVES:
        (folder / f"{leaf}.spice").write_text("* netlist\n")
    assert records.netlist_words({"schematic", "configured"}, tmp_path) == "every analog leaf extracted"
    (folder / "clkgen.spice").unlink()
    with pytest.raises(records.RecordError, match="clkgen"):
        records.netlist_words({"schematic"}, tmp_path)
