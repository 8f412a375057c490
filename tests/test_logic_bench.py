# =============================================================================
# test_logic_bench.py  result readers of the logic bench and the flow
# =============================================================================
import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "logic_shift_away.patch"
PIN_SAMPLE = ROOT / "tests" / "cases" / "interface_timing.txt"


def load_flow():
    spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_flow()
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


# -----------------------------------------------------------------------------
# Cocotb results
# -----------------------------------------------------------------------------
def write_results(folder, counts, failed=()):
    checks = folder / "checks.json"
    checks.write_text(json.dumps(counts))
    cases = "".join(f'<testcase name="{name}">{"<failure/>" if name in failed else ""}</testcase>' for name in counts)
    results = folder / "results.xml"
    results.write_text(f"<testsuites><testsuite>{cases}</testsuite></testsuites>")
    return checks, results


def test_failed_checks_add_over_cases(tmp_path):
    counts = {"a": {"checks": 10, "failures": 2, "misses": []}, "b": {"checks": 5, "failures": 3, "misses": []}}
    checks, results = write_results(tmp_path, counts, failed=("a", "b"))
    total, _ = logic.failed_checks(checks, results, ["a", "b"])
    assert total == 5


def test_failed_checks_clean_run_is_zero(tmp_path):
    counts = {"a": {"checks": 10, "failures": 0, "misses": []}}
    checks, results = write_results(tmp_path, counts)
    assert logic.failed_checks(checks, results, ["a"])[0] == 0


def test_failed_checks_missing_case_fails(tmp_path):
    counts = {"a": {"checks": 10, "failures": 0, "misses": []}}
    checks, results = write_results(tmp_path, counts)
    with pytest.raises(logic.BenchError):
        logic.failed_checks(checks, results, ["a", "b"])


def test_failed_checks_crash_without_miss_fails(tmp_path):
    counts = {"a": {"checks": 10, "failures": 0, "misses": []}}
    checks, results = write_results(tmp_path, counts, failed=("a",))
    with pytest.raises(logic.BenchError):
        logic.failed_checks(checks, results, ["a"])


def test_failed_checks_garbled_or_missing_files_fail(tmp_path):
    checks, results = write_results(tmp_path, {"a": {"checks": "ten", "failures": 0}})
    with pytest.raises(logic.BenchError):
        logic.failed_checks(checks, results, ["a"])
    checks.write_text("{")
    with pytest.raises(logic.BenchError):
        logic.failed_checks(checks, results, ["a"])
    with pytest.raises(logic.BenchError):
        logic.failed_checks(tmp_path / "none.json", results, ["a"])


def test_case_names_match_the_module():
    names = logic.case_names()
    assert "trim_restart" in names and "tm_shift_restart" in names and len(names) == len(set(names))


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
def test_unknown_bits_reads_the_count():
    text = "reset_tb: output bit 0 unknown\nreset_tb: output bit 11 unknown\nreset_tb: 900 looks, unknown bits 2\n"
    assert logic.unknown_bits(text) == (2, ["test_out", "code_valid"])
    text = "reset_tb: output bit 10 unknown\nreset_tb: output bit 29 unknown\nreset_tb: 900 looks, unknown bits 2\n"
    assert logic.unknown_bits(text) == (2, ["code_ready", "code[17]"])
    text = "reset_tb: output bit 30 unknown\nreset_tb: output bit 31 unknown\nreset_tb: 900 looks, unknown bits 2\n"
    assert logic.unknown_bits(text) == (2, ["s", "hold"])


def test_stray_strobes_read_the_count():
    assert logic.stray_strobes("reset_tb: code_ready high under rst_n or int_rst at 0 looks\n") == 0
    assert logic.stray_strobes("x\nreset_tb: code_ready high under rst_n or int_rst at 37 looks\n") == 37


@pytest.mark.parametrize("text", [
    "",
    "reset_tb: code_ready high under rst_n or int_rst at some looks\n",
    "reset_tb: code_ready high under rst_n or int_rst at 1 looks\nreset_tb: code_ready high under rst_n or int_rst at 0 looks\n",
])
def test_stray_strobes_refuse_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.stray_strobes(text)


@pytest.mark.parametrize("text", [
    "",
    "reset_tb: 900 looks, unknown bits two\n",
    "reset_tb: 0 looks, unknown bits 0\n",
    "reset_tb: output bit 3 unknown\nreset_tb: 900 looks, unknown bits 0\n",
    "reset_tb: 900 looks, unknown bits 0\nreset_tb: 900 looks, unknown bits 0\n",
])
def test_unknown_bits_refuses_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.unknown_bits(text)


def variant(tmp_path, old, new):
    text = logic.RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "mdc_logic.sv"
    path.write_text(text.replace(old, new))
    return path


@needs_icarus
@pytest.mark.parametrize("old, new, names", [
    ("            test_out <= 1'b0;", "            test_out <= test_out;", ["test_out"]),
    ("            code         <= '0;\n", "", [f"code[{i}]" for i in range(18)]),
    ("            s            <= 1'b1;\n            hold         <= 1'b0;\n            code ", "            hold         <= 1'b0;\n            code ", ["s"]),
    ("            s            <= 1'b1;\n            hold         <= 1'b0;\n            code ", "            s            <= 1'b1;\n            code ", ["hold"]),
    ("            code_valid   <= 1'b0;\n            code_ready   <= 1'b0;\n        end else if (restart",
     "            code_valid   <= 1'b0;\n            code_ready   <= bit_in;\n        end else if (restart", ["code_ready"]),
])
def test_reset_test_finds_registers_without_reset(tmp_path, old, new, names):
    assert logic.run_reset(tmp_path, variant(tmp_path, old, new))[:2] == (len(names), names)


@needs_icarus
def test_reset_test_is_clean_on_the_design(tmp_path):
    assert logic.run_reset(tmp_path) == (0, [], 0)


@needs_icarus
@pytest.mark.parametrize("old, new", [
    ("            code_valid   <= 1'b0;\n            code_ready   <= 1'b0;\n        end else if (restart",
     "            code_valid   <= 1'b0;\n            code_ready   <= 1'b1;\n        end else if (restart"),
    ("            code_valid   <= 1'b0;\n            code_ready   <= 1'b0;\n        end else if (int_rst)",
     "            code_valid   <= 1'b0;\n            code_ready   <= 1'b1;\n        end else if (int_rst)"),
])
def test_reset_test_finds_code_ready_high_in_reset(tmp_path, old, new):
    unknown, _, strays = logic.run_reset(tmp_path, variant(tmp_path, old, new))
    assert unknown == 0 and strays > 0


# -----------------------------------------------------------------------------
# Cocotb bench against the planted fault
# -----------------------------------------------------------------------------
@needs_icarus
def test_trim_codes_case_catches_the_wrong_shift(tmp_path):
    pytest.importorskip("cocotb_tools")
    faulty = tmp_path / "faulty"
    faulty.mkdir()
    shutil.copy(logic.RTL, faulty / "mdc_logic.sv")
    lines = FAULT.read_text().splitlines(keepends=True)
    diff = "".join(lines[lines.index("--- a/rtl/mdc_logic.sv\n"):])
    subprocess.run(["patch", "-s", str(faulty / "mdc_logic.sv")], input=diff, text=True, check=True)
    failures, _ = logic.run_cases(tmp_path, faulty / "mdc_logic.sv", cases=["trim_codes"])
    assert failures > 0
    clean, _ = logic.run_cases(tmp_path, logic.RTL, cases=["trim_codes"])
    assert clean == 0



@needs_icarus
@pytest.mark.parametrize("old, new, case", [
    ("                code_ready   <= 1'b1;", "                code_ready   <= ((sum + step) <<< weight) != code;", "equal_codes"),
    ("                code_ready   <= 1'b0;\n                sum          <= sum + step;", "                sum          <= sum + step;",
     "equal_codes"),
    ("                code_ready   <= 1'b1;", "                code_ready   <= sample_count == 0;", "short_modes"),
])
def test_cases_catch_a_wrong_strobe(tmp_path, old, new, case):
    pytest.importorskip("cocotb_tools")
    failures, _ = logic.run_cases(tmp_path, variant(tmp_path, old, new), cases=[case])
    assert failures > 0


@needs_icarus
def test_equal_codes_case_is_clean_on_the_design(tmp_path):
    pytest.importorskip("cocotb_tools")
    assert logic.run_cases(tmp_path, logic.RTL, cases=["equal_codes"])[0] == 0


# -----------------------------------------------------------------------------
# Flow reports
# -----------------------------------------------------------------------------
def timing_text(slow_setup, fast_setup, slow_hold, fast_hold):
    return "".join(f"timing: {corner} {check} slack {value:.4f} ns over 2 groups\n" for corner, check, value in (
        ("slow", "setup", slow_setup), ("slow", "hold", slow_hold), ("fast", "setup", fast_setup), ("fast", "hold", fast_hold)))


def test_worst_slacks_take_the_worse_corner_in_both_orders():
    assert flow.worst_slacks(timing_text(3.0, 2.0, 0.2, 0.5)) == (2.0, 0.2)
    assert flow.worst_slacks(timing_text(2.0, 3.0, 0.5, 0.2)) == (2.0, 0.2)
    assert flow.worst_slacks(timing_text(4.0, 5.0, -0.3, 0.1)) == (4.0, -0.3)


@pytest.mark.parametrize("text", [
    "",
    timing_text(1.0, 1.0, 1.0, 1.0).replace("fast hold", "fast hole"),
    timing_text(1.0, 1.0, 1.0, 1.0).replace("slack 1.0000 ns", "slack nan.x ns", 1),
    timing_text(1.0, 1.0, 1.0, 1.0).replace("slack 1.0000 ns", "slack nan ns", 1),
    timing_text(1.0, 1.0, 1.0, 1.0) + "timing: slow setup slack 0.5000 ns over 2 groups\n",
])
def test_worst_slacks_refuse_missing_or_garbled_lines(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_setup_clean_needs_an_empty_section():
    assert flow.setup_clean("x\ntiming: check_setup begin\ntiming: check_setup end\n")
    assert not flow.setup_clean("timing: check_setup begin\nWarning: There are 2 unconstrained endpoints.\ntiming: check_setup end\n")
    with pytest.raises(flow.FlowError):
        flow.setup_clean("timing: check_setup begin\n")


def test_route_violations_read_metric_and_markers(tmp_path):
    metrics, drc = tmp_path / "5_2_route.json", tmp_path / "5_route_drc.rpt"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    drc.write_text("")
    assert flow.route_violations(metrics, drc) == 3
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    drc.write_text("violation type: Short\n  srcs: a b\nviolation type: Min spacing\n  srcs: c\n")
    assert flow.route_violations(metrics, drc) == 2


def test_route_violations_refuse_missing_reports(tmp_path):
    metrics, drc = tmp_path / "5_2_route.json", tmp_path / "5_route_drc.rpt"
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc)
    metrics.write_text(json.dumps({"globalroute__overflow": 0}))
    drc.write_text("")
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc)


def test_die_area_reads_the_final_metric(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text(json.dumps({"finish__design__die__area": 14089.7, "finish__design__core__area": 12011.5}))
    assert flow.die_area(report) == pytest.approx(14089.7)


@pytest.mark.parametrize("text", ["{}", "not json", '{"finish__design__die__area": -1}'])
def test_die_area_refuses_missing_or_garbled_metric(tmp_path, text):
    report = tmp_path / "6_report.json"
    report.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.die_area(report)
    with pytest.raises(flow.FlowError):
        flow.die_area(tmp_path / "absent.json")


# -----------------------------------------------------------------------------
# Pin timing
# -----------------------------------------------------------------------------
def interface_text(changes=None, drop=(), extra=""):
    """interface.tcl's lines for every port at both corners, inputs at setup 0.2 and hold 0.3 ns
    and outputs at 1.0 to 2.0 ns, with `changes` mapping (port, corner) to other figures."""
    changes = changes or {}
    lines = []
    for corner in flow.CORNERS:
        for kind, groups, default in (("input", flow.INPUT_GROUPS, (0.2, 0.3)), ("output", flow.OUTPUT_GROUPS, (1.0, 2.0))):
            words = ("setup", "hold") if kind == "input" else ("min", "max")
            for group, width in groups.items():
                for port in [group] if width == 1 else [f"{group}[{bit}]" for bit in range(width)]:
                    if (port, corner) in drop:
                        continue
                    first, second = changes.get((port, corner), default)
                    lines.append(f"interface: {kind} {port} {words[0]} {first} {words[1]} {second} at {corner}")
    return "OpenROAD\n" + "\n".join(lines) + "\n" + extra


def test_pin_timing_reads_the_routed_sample():
    figures = flow.pin_timing(PIN_SAMPLE.read_text())
    assert len(figures) == 2 * (len(flow.INPUT_GROUPS) + len(flow.OUTPUT_GROUPS))
    # trim_in[0] has the largest setup and trim_in[7] the largest hold
    assert figures["input", "trim_in", "slow"] == (0.2233, 0.4102)
    assert figures["input", "bit_in", "fast"] == (3.5862, 0.0999)
    assert figures["input", "rst_n", "slow"] == (1.0504, 0.9830)
    assert figures["input", "spin", "fast"] == (0.1632, 0.2018)
    # code[5] has the earliest output and code[7] the latest
    assert figures["output", "code", "slow"] == (1.7891, 2.1020)
    assert figures["output", "code_ready", "fast"] == (0.6825, 0.7544)
    assert figures["output", "hold", "slow"] == (1.9998, 2.2475)


@pytest.mark.parametrize("low, high", [("trim_in[0]", "trim_in[7]"), ("trim_in[7]", "trim_in[0]")])
def test_pin_timing_takes_the_worst_input_bit_in_both_orders(low, high):
    figures = flow.pin_timing(interface_text({(low, "fast"): (0.5, -0.4), (high, "fast"): (0.1, 0.6)}))
    assert figures["input", "trim_in", "fast"] == (0.5, 0.6)
    assert figures["input", "trim_in", "slow"] == (0.2, 0.3)
    assert figures["input", "osr", "fast"] == (0.2, 0.3)


@pytest.mark.parametrize("early, late", [("code[0]", "code[17]"), ("code[17]", "code[0]")])
def test_pin_timing_takes_the_output_span_in_both_orders(early, late):
    figures = flow.pin_timing(interface_text({(early, "slow"): (0.9, 1.5), (late, "slow"): (1.2, 2.5)}))
    assert figures["output", "code", "slow"] == (0.9, 2.5)
    assert figures["output", "code_valid", "slow"] == (1.0, 2.0)


def test_pin_lines_name_each_group_and_corner():
    lines = flow.pin_lines(flow.pin_timing(interface_text({("bit_in", "slow"): (9.1372, -0.4894), ("int_rst", "fast"): (0.7683, 1.0424)})))
    assert "timing: pin bit_in setup 9.137 ns hold -0.489 ns at slow" in lines
    assert "timing: output int_rst clock-to-out min 0.768 max 1.042 ns at fast" in lines
    assert "timing: pin rst_n setup 0.200 ns hold 0.300 ns at fast" in lines
    assert len(lines) == 2 * (len(flow.INPUT_GROUPS) + len(flow.OUTPUT_GROUPS)) == 32


@pytest.mark.parametrize("text", [
    "",
    interface_text(drop={("trim_in[3]", "fast")}),
    interface_text(drop={("code_ready", "slow")}),
    interface_text(extra="interface: input pd setup 0.2 hold 0.3 at slow\n"),
    interface_text(extra="interface: input spare setup 0.2 hold 0.3 at slow\n"),
    interface_text(extra="interface: input pd setup 0.2 hold 0.3 at typical\n"),
    interface_text(extra="interface: input pd min 0.2 max 0.3 at typical\n"),
    interface_text({("pd", "slow"): ("0.2x", 0.3)}),
    interface_text({("code[4]", "fast"): (1.0, "nan")}),
])
def test_pin_timing_refuses_missing_or_garbled_lines(text):
    with pytest.raises(flow.FlowError):
        flow.pin_timing(text)
