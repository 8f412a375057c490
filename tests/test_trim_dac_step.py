# =============================================================================
# test_trim_dac_step.py  trim DAC step and span figures
# =============================================================================
import numpy as np
import pytest

from benches import trim_dac_step

STEP = 62.5e-6      # V a code
CODES = np.arange(256)


def two_stage(boundary=1.02, level=0.892):
    """A DAC whose every 16th step, the coarse boundary, is larger by `boundary`."""
    steps = np.where(CODES[1:] % 16 == 0, boundary * STEP, STEP)
    return level + np.concatenate([[0.0], np.cumsum(steps)])


def write(folder, dac, mid, codes=CODES):
    table = np.column_stack([codes, dac, codes, mid])
    np.savetxt(folder / "trim_dac_dc.data", table)


# --- Figures ---------------------------------------------------------------------

def test_ideal_dac_has_no_step_error():
    dac = 0.892 + CODES * STEP
    values = trim_dac_step.figures(dac, dac)
    assert values["worst_step_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["span_mv"] == pytest.approx(16.0)
    assert values["mid_offset_uv"] == pytest.approx(0.0, abs=1e-9)


def test_fine_steps_read_against_a_boundary_mid_step():
    values = trim_dac_step.figures(two_stage(), two_stage())
    assert values["worst_step_pct"] == pytest.approx(100 * (1 / 1.02 - 1))
    assert values["mid_step_uv"] == pytest.approx(1.02 * STEP * 1e6)


def test_one_short_unit_is_the_worst_step():
    dac = two_stage(boundary=1.0)
    dac[8:] -= 0.06 * STEP
    values = trim_dac_step.figures(dac, dac)
    assert values["worst_step_code"] == 7
    assert values["worst_step_pct"] == pytest.approx(-6.0)


def test_falling_mid_step_fails():
    with pytest.raises(trim_dac_step.StepError):
        trim_dac_step.figures(-two_stage(), two_stage())


# --- Table ------------------------------------------------------------------------

def test_table_reads_back(tmp_path):
    write(tmp_path, two_stage(), two_stage() + 1e-7)
    _, dac, mid = trim_dac_step.transfer(tmp_path / "trim_dac_dc.data")
    assert mid[128] - dac[128] == pytest.approx(1e-7)


def test_short_sweep_fails(tmp_path):
    write(tmp_path, two_stage()[:255], two_stage()[:255], CODES[:255])
    with pytest.raises(trim_dac_step.StepError):
        trim_dac_step.transfer(tmp_path / "trim_dac_dc.data")


def test_unordered_codes_fail(tmp_path):
    write(tmp_path, two_stage(), two_stage(), CODES[::-1])
    with pytest.raises(trim_dac_step.StepError):
        trim_dac_step.transfer(tmp_path / "trim_dac_dc.data")
