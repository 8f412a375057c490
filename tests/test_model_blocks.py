# =============================================================================
# test_model_blocks.py  reading the block runs, without ngspice
# =============================================================================
import math
import re

import numpy as np
import pytest

from coomag import chain, sensor, wrdata
from model import ModelError, blocks


def write_table(path, rows):
    np.savetxt(path, np.asarray(rows))
    return path


# --- MOP transfer -------------------------------------------------------------

def sweep(amps_per_mt, gain_v_mt=1.25e-3, points=blocks.DC_STEPS + 1):
    field = np.linspace(-blocks.FIELD_SPAN_MT, blocks.FIELD_SPAN_MT, points)
    return np.column_stack([field * amps_per_mt, gain_v_mt * field])


def test_transfer_table_scales_current_to_input_volts(tmp_path):
    path = write_table(tmp_path / "mop_dc.data", sweep(4e-10))
    inputs, outputs = blocks.transfer_table(path, 4e-10)
    assert inputs[-1] == pytest.approx(129 * 12.4e-6)
    assert outputs[-1] / inputs[-1] == pytest.approx(1.25e-3 / 12.4e-6)


def test_transfer_table_with_wrong_scale_or_length_fails(tmp_path):
    path = write_table(tmp_path / "mop_dc.data", sweep(4e-10))
    with pytest.raises(ModelError):
        blocks.transfer_table(path, 8e-10)
    with pytest.raises(ModelError):
        blocks.transfer_table(write_table(tmp_path / "short.data", sweep(4e-10, points=9)), 4e-10)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(wrdata.TableError):
        blocks.transfer_table(tmp_path / "absent.data", 4e-10)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("-5e-08 -0.16\n-4.8e-08 nan\n")
    with pytest.raises(wrdata.TableError):
        blocks.transfer_table(garbled, 4e-10)
    garbled.write_text("-5e-08 -0.16 0.3\n")
    with pytest.raises(wrdata.TableError):
        blocks.transfer_table(garbled, 4e-10)


# --- Noise ----------------------------------------------------------------------

def test_input_noise_from_the_sensor_current(tmp_path):
    f = np.geomspace(0.1, 1e4, 51)
    path = write_table(tmp_path / "mop_noise.data", np.column_stack([f, np.full_like(f, 1e-12)]))
    frequencies, density = blocks.input_noise(path, 1.25e-4)
    assert density == pytest.approx(np.full_like(f, 1e-12 * 4 / 1.25e-4))
    with pytest.raises(ModelError):
        blocks.input_noise(write_table(tmp_path / "few.data", np.column_stack([f[:5], f[:5]])), 1.25e-4)


def test_poly_resistor_must_make_thermal_noise():
    ohms, kelvin = 160e3, 300.15
    thermal = math.sqrt(4 * blocks.BOLTZMANN * kelvin * ohms)
    assert blocks.resistor_noise_check(thermal, ohms, kelvin) == pytest.approx(1.0)
    for wrong in (0.0, thermal / 2, 2 * thermal):
        with pytest.raises(ModelError):
            blocks.resistor_noise_check(wrong, ohms, kelvin)
    with pytest.raises(ModelError):
        blocks.resistor_noise_check(thermal, 0.0, kelvin)


# --- Clock phases -------------------------------------------------------------------

def phases(p1d_rise, p1_fall, clocks=4, clock_s=1e-6, vdd=1.8):
    """Square phases with 1 ns edges: p1 high from 1 ns to p1_fall, p1d from p1d_rise to p1_fall + 1 ns."""
    times = np.arange(0, clocks * clock_s, 0.1e-9)
    local = times % clock_s

    def square(rise, fall):
        return vdd * np.clip(np.minimum(local - rise, fall - local) / 1e-9 + 0.5, 0, 1)

    return times, square(1e-9, p1_fall), square(p1d_rise, p1_fall + 1e-9)


def test_sampling_time_from_p1d_rise_to_p1_fall():
    times, p1, p1d = phases(2e-9, 480e-9)
    assert blocks.sampling_time(times, p1, p1d, 1.8) == pytest.approx(478e-9, abs=0.05e-9)
    # Swapped phases give p1's rise to p1d's fall, 2 ns longer
    assert blocks.sampling_time(times, p1d, p1, 1.8) == pytest.approx(480e-9, abs=0.05e-9)


def test_sampling_time_without_an_edge_fails():
    times, p1, p1d = phases(2e-9, 480e-9)
    with pytest.raises(ModelError):
        blocks.sampling_time(times, p1, np.zeros_like(p1d), 1.8)
    with pytest.raises(ModelError):
        blocks.sampling_time(times, np.full_like(p1, 1.8), p1d, 1.8)


def test_crossings_in_both_directions():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert blocks.crossings(times, values, 1.0, True) == pytest.approx([0.5, 2.5])
    assert blocks.crossings(times, values, 1.0, False) == pytest.approx([1.5])


# --- Netlist and logs ------------------------------------------------------------------

def test_passives_found_in_the_schematic():
    found = blocks.passive_instances(chain.netlist_text())
    assert [len(found[role]) for role in ("cin", "cref", "ci", "cb", "rf")] == [1, 1, 4, 4, 1]
    copy = blocks.probe_copy(found["rf"][0], "rf0")
    assert copy.split("\n")[0].split()[:5] == ["xrf0", "t_rf0", "0", "0", "sky130_fd_pr__res_high_po"]
    assert copy.split("\n")[1] == "vrf0 t_rf0 0 dc 1 ac 1"


def test_missing_passive_fails():
    text = re.sub(r"XCBP\d", "XCBX", chain.netlist_text())
    with pytest.raises(ModelError):
        blocks.passive_instances(text)
    with pytest.raises(ModelError):
        blocks.passive_instances(".subckt other a b\n.ends\n")


def test_unparsed_log_fails():
    assert blocks.printed("gm_sum = 1.25e-04\nota_gain = 4697\n", ["gm_sum", "ota_gain"]) == {"gm_sum": 1.25e-4, "ota_gain": 4697}
    with pytest.raises(sensor.SensorError):
        blocks.printed("gm_sum = 1.25e-04\n", ["gm_sum", "ota_gain"])
    with pytest.raises(sensor.SensorError):
        blocks.printed("gm_sum = garbage\n", ["gm_sum"])


def test_decks_are_written_for_the_schematic():
    assert "option klu" in blocks.mop_dc_deck() and "dc isens" in blocks.mop_dc_deck()
    noise_deck = blocks.mop_noise_deck()
    assert "noise v(outp,outn) isens" in noise_deck and "klu" not in noise_deck.lower()
    text, probes = blocks.clock_deck(chain.netlist_text())
    assert len(probes["ci"]) == 4 and "tran" in text and "xclk" in text


def test_unbiased_pair_fails():
    blocks.check_pair(1.25e-4)
    with pytest.raises(ModelError):
        blocks.check_pair(4.5e-11)
    with pytest.raises(ModelError):
        blocks.check_pair(float("nan"))
