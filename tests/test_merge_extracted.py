# =============================================================================
# test_merge_extracted.py  parallel fingers and capacitors merged
# =============================================================================
from pathlib import Path

import pytest

from tools import merge_extracted

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def merged_case():
    text, counts = merge_extracted.merge(CASE.read_text())
    devices = {}
    for line in text.splitlines():
        if line[:1] in ("X", "C"):
            devices[line.split()[0]] = line
    return text, counts, devices


def parameters(line):
    return {key: float(value) for key, value in (token.split("=") for token in line.split() if "=" in token)}


# --- MOSFETs ---------------------------------------------------------------------

def test_parallel_fingers_become_one_device():
    _, counts, devices = merged_case()
    assert (counts["mosfets_before"], counts["mosfets_after"]) == (5, 3)
    assert "X1" not in devices and "X2" not in devices
    assert devices["X0"].split()[1:6] == ["out", "gate", "in", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    assert parameters(devices["X0"])["w"] == pytest.approx(18.0)


def test_swapped_finger_keeps_its_junctions_on_their_nets():
    _, _, devices = merged_case()
    values = parameters(devices["X0"])
    assert values["ad"] == pytest.approx(0.87 + 0.87 + 0.87)
    assert values["as"] == pytest.approx(1.74 + 0.87 + 0.87)
    assert values["pd"] == pytest.approx(6.29 * 3)
    assert values["ps"] == pytest.approx(12.58 + 6.29 * 2)


def test_other_length_stays_apart():
    _, _, devices = merged_case()
    assert parameters(devices["X3"])["l"] == pytest.approx(0.15)
    assert parameters(devices["X4"])["l"] == pytest.approx(0.5)


def test_resistors_and_subcircuit_line_unchanged():
    text, _, devices = merged_case()
    original = CASE.read_text().splitlines()
    assert ".subckt switch_pair vdd vss in out gate gate_n" in text.splitlines()
    assert devices["X5"] in original and devices["X6"] in original


# --- Capacitors ------------------------------------------------------------------

def test_capacitors_merged_per_net_pair():
    text, counts, devices = merged_case()
    assert (counts["capacitors_before"], counts["capacitors_after"]) == (4, 3)
    assert float(devices["C0"].split()[3]) == pytest.approx(4e-15)
    assert merge_extracted.total_capacitance(text) == pytest.approx(merge_extracted.total_capacitance(CASE.read_text()))


# --- Errors and command line ------------------------------------------------------

@pytest.mark.parametrize("text", [".subckt a x y\nX0 x y x x sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends a\n",
                                  ".subckt a x y\nC0 x y 1f\n",
                                  ".subckt a x y\nX0 x y x sky130_fd_pr__res_high_po_0p35 l=2.2\n.ends a\n"])
def test_refuses_what_it_cannot_merge(text):
    with pytest.raises(merge_extracted.MergeError):
        merge_extracted.merge(text)


def test_command_line(tmp_path, capsys):
    target = tmp_path / "merged" / "switch_pair.spice"
    assert merge_extracted.main(["switch_pair", "--input", str(CASE), "--output", str(target)]) == 0
    printed = capsys.readouterr().out
    assert "5 ->      3" in printed and "4 ->      3" in printed
    assert target.read_text().count("sky130_fd_pr__pfet_01v8_lvt") == 1
