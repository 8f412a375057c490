# =============================================================================
# test_comparator_offset.py  comparator thresholds from staircase decisions
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import comparator_offset

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def staircase():
    """The deck's 241 levels (V), climbed then descended."""
    levels = np.concatenate([np.arange(-25, -5) * 1e-3, np.arange(-100, 101) * 50e-6, np.arange(6, 26) * 1e-3])
    return np.concatenate([levels, levels[::-1]])


def table(up, down, flips=()):
    """A 100 ns table of the staircase and the bit of a comparator whose threshold is `up` on the
    climb and `down` on the descent, with the decisions of the clocks in `flips` inverted."""
    levels = staircase()
    climbing = np.arange(len(levels)) < len(levels) // 2
    high = np.where(climbing, levels > up, levels > down)
    high[list(flips)] = ~high[list(flips)]
    time = np.arange(10 * len(levels)) * 1e-7
    clock = np.minimum((time / 1e-6).astype(int), len(levels) - 1)
    # bit takes each decision at the middle of its clock and holds it into the next clock's first half
    decided = np.where(time % 1e-6 >= 0.5e-6 - 1e-12, clock, np.maximum(clock - 1, 0))
    return np.column_stack([time, levels[clock], np.where(high[decided], VDD, 0.0)])


def figures(data):
    return comparator_offset.figures(*comparator_offset.decisions(data, VDD))


# --- Figures ---------------------------------------------------------------------

def test_known_thresholds_give_offset_and_hysteresis():
    values = figures(table(1.21e-3, -0.79e-3))
    assert values["threshold_up_mv"] == pytest.approx(1.225, abs=1e-6)
    assert values["threshold_down_mv"] == pytest.approx(-0.775, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(0.225, abs=1e-6)
    assert values["offset_abs_mv"] == pytest.approx(0.225, abs=1e-6)
    assert values["hysteresis_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["resolution_mv"] == pytest.approx(0.05, abs=1e-9)
    assert values["wrong_decisions"] == 0


def test_negative_offset_keeps_its_sign_and_magnitude():
    values = figures(table(-2.01e-3, -3.01e-3))
    assert values["offset_mv"] == pytest.approx(-2.525, abs=1e-6)
    assert values["offset_abs_mv"] == pytest.approx(2.525, abs=1e-6)


def test_climb_and_descent_are_not_swapped():
    values = figures(table(0.51e-3, -1.49e-3))
    assert values["threshold_up_mv"] > values["threshold_down_mv"]
    values = figures(table(-1.49e-3, 0.51e-3))
    assert values["threshold_up_mv"] < values["threshold_down_mv"]
    assert values["hysteresis_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_a_stray_decision_above_the_threshold_is_outvoted():
    levels = staircase()
    stray = int(np.flatnonzero(levels[:241] > 0.31e-3)[0]) + 4
    values = figures(table(0.31e-3, 0.31e-3, flips=[stray]))
    assert values["threshold_up_mv"] == pytest.approx(0.325, abs=1e-6)
    assert values["wrong_decisions"] == 1


# --- Failures ----------------------------------------------------------------

def test_inverted_bit_fails():
    data = table(0.2e-3, -0.2e-3)
    data[:, 2] = VDD - data[:, 2]
    with pytest.raises(comparator_offset.OffsetError, match="do not turn from low to high"):
        figures(data)


def test_threshold_beyond_the_staircase_fails():
    with pytest.raises(comparator_offset.OffsetError, match="do not turn"):
        figures(table(30e-3, 28e-3))


@pytest.mark.parametrize("up, down", [(9.5e-3, -0.2e-3), (0.2e-3, -9.5e-3)])
def test_either_threshold_in_the_coarse_steps_fails(up, down):
    with pytest.raises(comparator_offset.OffsetError, match="coarser than"):
        figures(table(up, down))


def test_undecided_bit_fails():
    data = table(0.2e-3, -0.2e-3)
    data[:, 2] = 0.5 * VDD
    with pytest.raises(comparator_offset.OffsetError, match="undecided"):
        figures(data)


def test_climb_only_fails():
    data = table(0.2e-3, -0.2e-3)[: 10 * 241]
    with pytest.raises(comparator_offset.OffsetError, match="climb and descend"):
        figures(data)


def run(folder):
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, "-m", "benches.comparator_offset"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_the_figures(tmp_path):
    np.savetxt(tmp_path / "comparator_offset.data", table(1.21e-3, -0.79e-3))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "offset_abs_mv = 0.2250" in done.stdout


def test_missing_table_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_garbled_table_fails(tmp_path):
    (tmp_path / "comparator_offset.data").write_text("0 -0.025 1.8\n1e-7 oops 1.8\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not a numeric table" in done.stderr
