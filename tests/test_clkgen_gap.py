# =============================================================================
# test_clkgen_gap.py  non-overlap of the clock generator's phases
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import clkgen_gap

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGE = 0.1e-9
PD_AT = 8.3e-6


def square(time, rises, falls):
    """A wave of EDGE-long ramps, high from each rise to the fall that follows it."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def phases(gap_12=0.8e-9, gap_21=0.6e-9, delay_1=1.1e-9, delay_2=0.9e-9, clocks=8, late=None):
    """Phases of a clock generator whose 50% gaps are known. p1 is high from each clock's start,
    p2 from its middle, and pd ends the last p1. late = (clock, name, seconds) delays one fall of
    one phase."""
    time = np.arange(0, 12e-6, 0.01e-9)
    starts = np.arange(clocks) * 1e-6
    p1d_fall = np.append(starts + 0.5e-6, PD_AT + 2e-9)
    p1_fall = p1d_fall - delay_1
    p2_rise = p1d_fall[:-1] + gap_12
    p2d_fall = starts + 1e-6 - 10e-9
    p2_fall = p2d_fall - delay_2
    p1_rise = np.concatenate([[2e-9], p2d_fall + gap_21])
    falls = {"p1": p1_fall, "p1d": p1d_fall, "p2": p2_fall, "p2d": p2d_fall}
    if late:
        clock, name, seconds = late
        falls[name] = falls[name].copy()
        falls[name][clock] += seconds
    waves = [
        square(time, p1_rise, falls["p1"]),
        square(time, p1_rise + 0.4e-9, falls["p1d"]),
        square(time, p2_rise, falls["p2"]),
        square(time, p2_rise + 0.3e-9, falls["p2d"]),
        square(time, p1_rise + 0.45e-9, falls["p1d"]),
        VDD * np.clip((time - PD_AT) / EDGE, 0, 1),
    ]
    return np.column_stack([time, *waves])


# --- Figures ---------------------------------------------------------------------

def test_known_gaps():
    values = clkgen_gap.figures(phases(), VDD)
    assert values["gap_p1d_p2_ns"] == pytest.approx(0.8, abs=1e-3)
    assert values["gap_p2d_p1_ns"] == pytest.approx(0.6, abs=1e-3)
    assert values["delay_p1_p1d_ns"] == pytest.approx(1.1, abs=1e-3)
    assert values["delay_p2_p2d_ns"] == pytest.approx(0.9, abs=1e-3)
    assert values["clkgen_gap_ns"] == pytest.approx(0.6, abs=1e-3)
    assert values["phases_in_pd_max_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("gaps, least", [((0.35e-9, 0.7e-9), 0.35), ((0.7e-9, 0.35e-9), 0.35)])
def test_least_gap_in_either_order(gaps, least):
    values = clkgen_gap.figures(phases(*gaps), VDD)
    assert values["clkgen_gap_ns"] == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("delays, name", [((0.45e-9, 1.0e-9), "delay_p1_p1d_ns"), ((1.0e-9, 0.45e-9), "delay_p2_p2d_ns")])
def test_least_delay_in_either_order(delays, name):
    values = clkgen_gap.figures(phases(delay_1=delays[0], delay_2=delays[1]), VDD)
    assert values[name] == pytest.approx(0.45, abs=1e-3)
    assert values["clkgen_gap_ns"] == pytest.approx(0.45, abs=1e-3)


def test_one_late_clock_sets_the_least():
    values = clkgen_gap.figures(phases(late=(5, "p1d", 0.5e-9)), VDD)
    assert values["gap_p1d_p2_ns"] == pytest.approx(0.3, abs=1e-3)


def test_start_up_clocks_are_left_out():
    values = clkgen_gap.figures(phases(late=(1, "p1d", 0.7e-9)), VDD)
    assert values["gap_p1d_p2_ns"] == pytest.approx(0.8, abs=1e-3)


def test_overlapping_phases_give_a_negative_gap():
    values = clkgen_gap.figures(phases(gap_12=-0.2e-9), VDD)
    assert values["gap_p1d_p2_ns"] == pytest.approx(-0.2, abs=1e-3)
    assert values["clkgen_gap_ns"] == pytest.approx(-0.2, abs=1e-3)


def test_delayed_phase_falling_first_gives_a_negative_delay():
    values = clkgen_gap.figures(phases(late=(4, "p2", 1.2e-9)), VDD)
    assert values["delay_p2_p2d_ns"] == pytest.approx(-0.3, abs=1e-3)


def test_phase_left_high_in_power_down_is_seen():
    data = phases()
    data[data[:, 0] > 9e-6, 3] = 1.2
    assert clkgen_gap.figures(data, VDD)["phases_in_pd_max_v"] == pytest.approx(1.2)


# --- Failures ----------------------------------------------------------------

def test_no_power_down_fails():
    data = phases()
    data[:, 6] = 0.0
    with pytest.raises(clkgen_gap.GapError, match="pd never rises"):
        clkgen_gap.figures(data, VDD)


def test_too_few_clocks_fail():
    data = phases(clocks=4)
    with pytest.raises(clkgen_gap.GapError, match="fewer than"):
        clkgen_gap.figures(data, VDD)


def run(folder):
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, "-m", "benches.clkgen_gap"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_the_figures(tmp_path):
    np.savetxt(tmp_path / "clkgen_gap.data", phases()[::5])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "clkgen_gap_ns = 0.6" in done.stdout


def test_missing_table_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_garbled_table_fails(tmp_path):
    (tmp_path / "clkgen_gap.data").write_text("0 0 0 0 0 0 0\n1e-9 0 0 0 0\n")
    done = run(tmp_path)
    assert done.returncode != 0
