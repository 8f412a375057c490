# =============================================================================
# test_dc_bench.py  reference-current guard of the DC benches
# =============================================================================
from pathlib import Path

import pytest

from coomag import chain, dc_bench

CASES = Path(__file__).parent / "cases"
STRING_AMPS = 1.25e-6


# --- Limit --------------------------------------------------------------------------

@pytest.mark.parametrize("pin,sign", [("refp", 1), ("refn", -1)])
def test_excess_just_inside_the_limit_passes(pin, sign):
    excess = dc_bench.check_reference(pin, sign * 2.2e-6, sign * STRING_AMPS)
    assert excess == pytest.approx(sign * 0.95e-6)


@pytest.mark.parametrize("pin,sign", [("refp", 1), ("refn", -1)])
def test_excess_just_outside_the_limit_fails(pin, sign):
    with pytest.raises(chain.ChainError, match=f"1.05 uA beyond .* into {pin}"):
        dc_bench.check_reference(pin, sign * 2.3e-6, sign * STRING_AMPS)


def test_string_current_alone_passes_and_latch_fault_fails():
    assert dc_bench.check_reference("refp", STRING_AMPS, STRING_AMPS) == 0.0
    with pytest.raises(chain.ChainError):
        dc_bench.check_reference("refp", 174e-6, STRING_AMPS)


def test_missing_string_current_counts_against_the_limit():
    with pytest.raises(chain.ChainError):
        dc_bench.check_reference("refp", STRING_AMPS, 0.0)


# --- String probes ------------------------------------------------------------------

def test_schematic_probes_through_the_end_strings():
    text = (Path(chain.ROOT) / "cells" / "trim_dac.spice").read_text()
    assert dc_bench.pin_resistors(text, "trim_dac", "refp", "xdut.xmop.xdac") == [
        ("@r.xdut.xmop.xdac.xupper.xrend0.x0.rhead[i]", 1)]
    assert dc_bench.pin_resistors(text, "trim_dac", "refn", "xdut.xmop.xdac") == [
        ("@r.xdut.xmop.xdac.xlower.xrend23.x0.rhead[i]", -1)]


def test_flat_probes_carry_the_terminal_sign():
    text = (CASES / "dac_reference_pins.spice").read_text()
    assert dc_bench.pin_resistors(text, "trim_dac", "refp", "xdac") == [("@r.xdac.x34.x0.rhead[i]", -1),
                                                                         ("@r.xdac.x36.rhead[i]", 1)]


def test_transistor_on_a_reference_pin_fails():
    text = (CASES / "dac_reference_pins.spice").read_text()
    with pytest.raises(chain.ChainError, match="x7"):
        dc_bench.pin_resistors(text, "trim_dac", "refn", "xdac")


def test_missing_cell_fails():
    with pytest.raises(chain.ChainError):
        dc_bench.pin_resistors("* empty\n", "trim_dac", "refp", "xdac")
