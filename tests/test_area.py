# =============================================================================
# test_area.py  area estimate of the undrawn blocks
# =============================================================================
import pytest

from tools import area

SIZES = {"sky130_fd_sc_hd__inv_1": 1.38 * 2.72}


def test_mosfet_outline():
    line = "XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 mult=1 m=1 $ note"
    assert area.device_area(line, SIZES) == (pytest.approx(2 * (1 + 2 * 0.58)), False)


def test_passives_and_cells():
    resistor = "XR1 a b vss sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1"
    capacitor = "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=2 m=1"
    cell = "XI1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1"
    assert area.device_area(resistor, SIZES) == (pytest.approx(1.8 * 14.0), True)
    assert area.device_area(capacitor, SIZES) == (pytest.approx(2 * 11 * 21), True)
    assert area.device_area(cell, SIZES) == (pytest.approx(1.38 * 2.72), False)


def test_leaf_sums_by_kind():
    text = "\n".join(["* comment", "XR1 a b vss sky130_fd_pr__res_high_po W=1 L=10",
                      "XR2 a b vss sky130_fd_pr__res_high_po W=1 L=10", "XI1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1"])
    active, passive = area.leaf_area(text, SIZES)
    assert passive == pytest.approx(2 * 1.8 * 14.0)
    assert active == pytest.approx(1.38 * 2.72)


def test_lef_sizes():
    lef = "MACRO a_1\n  CLASS CORE ;\n  SIZE 1.5 BY 2.0 ;\nEND a_1\nMACRO b_2\n  SIZE 3 BY 2 ;\nEND b_2\n"
    assert area.lef_sizes(lef) == {"a_1": 3.0, "b_2": 6.0}


@pytest.mark.parametrize("line", ["XI1 a y sky130_fd_sc_hd__nand9_1",
                                  "XM1 d g s b sky130_fd_pr__nfet_01v8 W=2",
                                  "XQ1 c b e nokit_npn W=1 L=1"])
def test_unknown_or_garbled_device_fails(line):
    with pytest.raises(area.AreaError):
        area.device_area(line, SIZES)
