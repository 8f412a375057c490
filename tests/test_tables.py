# =============================================================================
# test_tables.py  sources named in the results table
# =============================================================================
from tools import tables

NETLIST = "schematic, MOP core extracted"


def test_transistor_row_names_its_netlist():
    assert tables.source({"figure": "convert.gain_mv_mt"}, NETLIST) == NETLIST


def test_model_rows_name_the_model():
    assert tables.source({"figure": "model.resolution_mt"}, NETLIST) == f"model from block runs on the {NETLIST}"
    assert tables.source({"figure": "convert.model_error_pct"}, NETLIST).startswith("model against the transistors")


def test_logic_and_flow_rows():
    assert tables.source({"figure": "logic.failures"}, NETLIST) == "RTL in Icarus"
    assert "OpenROAD" in tables.source({"figure": "flow.setup_slack_ns"}, NETLIST)
