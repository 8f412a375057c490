# =============================================================================
# test_loopgain.py  Middlebrook loop gain and phase margin
# =============================================================================
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loopgain

FREQUENCY = np.logspace(0, 9, 181)


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def injections(amplifier, source_impedance, load_impedance):
    """Node quantities of a driver with output impedance Zs, E = -A vb, into a load Zl."""
    vb = load_impedance / (source_impedance + load_impedance + amplifier * load_impedance)
    va = vb - 1
    node = 1 / (1 / load_impedance + (1 + amplifier) / source_impedance)
    ia = node * (1 + amplifier) / source_impedance
    ib = node / load_impedance
    return va, vb, ia, ib


def exact_margin(dc_gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = dc_gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


def write(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


# --- Known answer -------------------------------------------------------------

def test_known_two_pole_loop_with_loaded_break(tmp_path):
    source = 30e3 * np.ones_like(FREQUENCY)
    load = 1 / (1 / 60e3 + 2j * np.pi * FREQUENCY * 2e-12)
    amplifier = two_pole(FREQUENCY, 1e4, 100.0, 3e6)
    write(tmp_path / "loop_dm_v.data", FREQUENCY, *injections(amplifier, source, load)[:2])
    write(tmp_path / "loop_dm_i.data", FREQUENCY, *injections(amplifier, source, load)[2:])

    true_gain = amplifier * load / (source + load)
    margin, crossing = loopgain.measure(tmp_path, "dm")
    expected, _ = loopgain.phase_margin(FREQUENCY, true_gain)
    assert margin == pytest.approx(expected, abs=0.05)

    voltage_only, _ = loopgain.phase_margin(FREQUENCY, -injections(amplifier, source, load)[0] / injections(amplifier, source, load)[1])
    assert abs(voltage_only - margin) > 2


def test_phase_margin_matches_closed_form():
    dc_gain, pole1, pole2 = 3e3, 100.0, 2e5
    expected, crossing = exact_margin(dc_gain, pole1, pole2)
    frequency = np.logspace(0, 9, 901)
    margin, found = loopgain.phase_margin(frequency, two_pole(frequency, dc_gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(crossing, rel=0.01)
    assert 40 < margin < 60


def test_single_pole_gives_ninety_degrees():
    margin, _ = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e3, 10.0, 1e15))
    assert margin == pytest.approx(90, abs=0.5)


# --- Wrong sign and bad input ----------------------------------------------------

def test_positive_feedback_is_refused():
    with pytest.raises(loopgain.MeasurementError, match="not a negative-feedback"):
        loopgain.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1e3, 10.0, 1e6))


def test_loop_without_gain_is_refused():
    with pytest.raises(loopgain.MeasurementError, match="no gain"):
        loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 10.0, 1e6))


def test_missing_file_fails(tmp_path):
    assert loopgain.main(["dm", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_cm_v.data").write_text("1 2 3 4 5 6\nnot a number\n")
    (tmp_path / "loop_cm_i.data").write_text("1 2 3 4 5 6\n2 2 3 2 5 6\n")
    assert loopgain.main(["cm", "--dir", str(tmp_path)]) == 1


def test_short_table_fails(tmp_path):
    (tmp_path / "loop_cm_v.data").write_text("1 2 3 4\n2 2 3 4\n")
    with pytest.raises(loopgain.MeasurementError, match="columns"):
        loopgain.read_complex(tmp_path / "loop_cm_v.data", 2)


# --- Injection directions in ngspice ---------------------------------------------

def test_ngspice_injection_matches_known_loop(tmp_path):
    deck = tmp_path / "loop_known.sp"
    deck.write_text((Path(__file__).parent / "cases" / "loop_known.sp").read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]

    frequency = np.logspace(0, 9, 361)
    s = 2j * np.pi * frequency
    amplifier = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    load = 1 / (1 / 60e3 + s * 2e-12)
    expected, _ = loopgain.phase_margin(frequency, amplifier * load / (20e3 + load))

    margin, _ = loopgain.measure(tmp_path, "dm")
    assert margin == pytest.approx(expected, abs=0.2)
