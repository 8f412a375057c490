# =============================================================================
# test_tables.py  sources named in the results table
# =============================================================================
from tools import tables

NETLIST = "schematic, MOP core extracted"


def test_transistor_row_names_its_netlist():
    assert tables.source({"figure": "convert.gain_mv_mt"}, NETLIST) == NETLIST


def test_model_rows_name_the_model():
    assert tables.source({"figure": "model.resolution_mt"}, NETLIST) == f"model from block runs, {NETLIST}"
    assert tables.source({"figure": "convert.model_error_pct"}, NETLIST).startswith("model against the transistors")


def test_logic_and_flow_rows():
    assert tables.source({"figure": "logic.failures"}, NETLIST) == "RTL in Icarus"
    assert "OpenROAD" in tables.source({"figure": "flow.setup_slack_ns"}, NETLIST)


def test_table_lists_each_row_with_its_corners():
    rows = {"wake_up": {"figure": "powerdown.wake_us", "max": 50.0, "unit": "us"}}
    values = {"wake_up": {"tt_27C_1v80": [2.5], "ff_125C_1v98": [3.25]}}
    lines = tables.table(rows, values, {"wake_up": NETLIST})
    assert lines[2].startswith("| wake_up | at most 50 | us | 2.5 |  | 3.25 | ")
    assert lines[2].endswith(f"| {NETLIST} |")
    missing = tables.table({"pd_supply_current": {"figure": "powerdown.pd_current_ua", "max": 1.0}}, {}, {})
    assert missing[2].endswith("| not measured |")
