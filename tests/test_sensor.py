# =============================================================================
# test_sensor.py  bench sensor scale and closed-loop check
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

from coomag import sensor

ROOT = Path(__file__).resolve().parents[1]
PAIR = """
.subckt mop_core vdd vss inp inn magp magn auxp auxn outp outn vcm ib
XMP0 magp inp tail vss sky130_fd_pr__nfet_01v8 L=20 W=10 $ main pair
XMP1 magp inp tail vss sky130_fd_pr__nfet_01v8 L=20
+ W=10
XMN0 tail inn magn vss sky130_fd_pr__nfet_01v8 L=20 W=10
XMN1 magn inn tail vss sky130_fd_pr__nfet_01v8 L=20 W=10
XAP0 magp auxp auxs vss sky130_fd_pr__nfet_01v8 L=20 W=1.25
XMC0 outp inp x vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends mop_core
.subckt other a b
XMP9 magp inp tail vss sky130_fd_pr__nfet_01v8 L=20 W=10
.ends other
"""


# --- Known answers --------------------------------------------------------------

def test_main_pair_by_gate_and_drain_nets():
    assert sensor.main_pair(PAIR) == ["xmp0", "xmp1", "xmn0", "xmn1"]


def test_current_gives_specified_input_at_80_mt():
    gm_half = 400e-6
    amps = sensor.current(2 * gm_half, 80.0)
    assert 2 * amps / gm_half == pytest.approx(0.992e-3, rel=1e-9)
    assert sensor.current(2 * gm_half, -80.0) == pytest.approx(-amps)


def test_gm_vectors_name_the_kit_device():
    assert sensor.gm_vectors(["xmp0"], "xdut.xmop.xcore") == ["@m.xdut.xmop.xcore.xmp0.msky130_fd_pr__nfet_01v8[gm]"]


def test_read_values_in_order():
    log = "@m.a[gm] = 1.5e-04\n@m.b[gm] = 2.5e-04\n"
    assert sensor.read_values(log, ["@m.b[gm]", "@m.a[gm]"]) == [2.5e-4, 1.5e-4]


# --- Bad input -------------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(sensor.SensorError, match="no .subckt"):
        sensor.main_pair(".subckt other a\n.ends\n")


def test_unbalanced_pair_fails():
    with pytest.raises(sensor.SensorError, match="balanced"):
        sensor.main_pair(PAIR.replace("XMN1 magn inn", "XMN1 magn auxn"))


def test_missing_or_garbled_value_fails():
    with pytest.raises(sensor.SensorError):
        sensor.read_values("@m.a[gm] = 1e-4\n", ["@m.b[gm]"])
    with pytest.raises(sensor.SensorError):
        sensor.read_values("@m.a[gm] = nonsense\n", ["@m.a[gm]"])


def test_dead_pair_fails():
    with pytest.raises(sensor.SensorError):
        sensor.current(0.0, 80.0)


def test_device_names_reused_in_other_cells_are_not_counted():
    # Extracted cells number their devices from X0, so another cell can hold the same names.
    other = ".subckt trim_dac a b c\nXMP0 a b c vss sky130_fd_pr__nfet_01v8 L=1 W=1\nXMN0 a b c vss sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends trim_dac\n"
    assert sensor.main_pair(other + PAIR) == ["xmp0", "xmp1", "xmn0", "xmn1"]
