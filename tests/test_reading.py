# =============================================================================
# test_reading.py  reading, gain and test-mode arithmetic
# =============================================================================
import numpy as np
import pytest

from coomag import reading


def ideal_modulator(vin, clocks, vref=0.160, ratio=0.25):
    """First-order loop of ideal charge transfers: Vint += (Cin/Ci)(Vin - y Vref)."""
    vint, signs = 0.0, []
    for _ in range(clocks):
        y = 1 if vint >= 0 else -1
        signs.append(y)
        vint += ratio * (vin - y * vref)
    return np.array(signs), vint


# --- Known answers --------------------------------------------------------------

@pytest.mark.parametrize("vin", [0.1013, -0.0987, 0.0371, -0.124])
def test_value_recovers_input_with_residual(vin):
    signs, vint = ideal_modulator(vin, 256)
    assert reading.value(signs, vint) == pytest.approx(vin / 0.160, abs=1e-12)
    assert abs(signs.mean() - vin / 0.160) > 1e-4


def test_value_with_wrong_capacitor_ratio_misses():
    signs, vint = ideal_modulator(0.1013, 15)
    assert reading.value(signs, vint) == pytest.approx(0.1013 / 0.160, abs=1e-12)
    assert abs(reading.value(signs, vint, ci_over_cin=2.0) - 0.1013 / 0.160) > 1e-3


def test_gain_of_nominal_chain():
    d_plus, d_minus = 100.0 / 160, -100.0 / 160
    assert reading.gain_mv_mt(d_plus, d_minus) == pytest.approx(1.25)
    assert reading.gain_mv_mt(d_minus, d_plus) == pytest.approx(-1.25)


def test_testmode_error_is_zero_at_fixing_run_and_tracks_gain():
    d_plus, d_minus, d_shift = 0.60, -0.58, -0.54
    factor = reading.testmode_factor_mt(d_plus, d_minus, d_shift)
    assert reading.testmode_error_pct(d_plus, d_minus, d_shift, factor) == pytest.approx(0, abs=1e-12)

    # Electronic gain 2% higher moves both the field and the shift readings
    scale = 1.02
    error = reading.testmode_error_pct(d_plus * scale, d_minus * scale, d_shift * scale, factor)
    assert error == pytest.approx(0, abs=1e-9)

    # A shift 3% larger alone reads as a 3% error
    zero = reading.zero(d_plus, d_minus)
    larger = zero + 1.03 * (d_shift - zero)
    assert reading.testmode_error_pct(d_plus, d_minus, larger, factor) == pytest.approx(3.0, rel=1e-9)


def test_testmode_factor_sign_follows_shift():
    assert reading.testmode_factor_mt(0.6, -0.6, -0.45) == pytest.approx(-60.0)
    assert reading.testmode_factor_mt(0.6, -0.6, 0.45) == pytest.approx(60.0)


# --- Sampling and decisions ---------------------------------------------------------

def test_sample_interpolates():
    assert reading.sample([0, 1, 2], [0, 10, 0], [0.5, 1.5]).tolist() == [5, 5]


def test_decisions_threshold_and_sign():
    assert reading.decisions([0.0, 1.8, 1.6, 0.1], 1.8).tolist() == [-1, 1, 1, -1]


def test_falling_edge_interpolates_the_one_fall():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert reading.falling_edge(times, [0.0, 1.8, 1.8, 0.0, 0.0], 0.9) == pytest.approx(2.5)
    assert reading.falling_edge(times, [1.8, 1.8, 1.2, 0.0, 0.0], 0.9) == pytest.approx(2.25)


@pytest.mark.parametrize("values, times_falling", [
    ([0.0, 0.0, 0.0, 0.0, 0.0], 0),
    ([0.0, 1.8, 1.8, 1.8, 1.8], 0),
    ([1.8, 0.0, 1.8, 0.0, 0.0], 2),
])
def test_falling_edge_missing_or_repeated_fails(values, times_falling):
    with pytest.raises(reading.ReadingError, match=f"{times_falling} times"):
        reading.falling_edge([0.0, 1.0, 2.0, 3.0, 4.0], values, 0.9)


def test_falling_edge_of_garbled_waveform_fails():
    with pytest.raises(reading.ReadingError):
        reading.falling_edge([0.0, 1.0, 2.0], [1.8, float("nan"), 0.0], 0.9)
    with pytest.raises(reading.ReadingError):
        reading.falling_edge([0.0, 1.0], [1.8, 0.0, 0.0], 0.9)


def test_undecided_bit_fails():
    with pytest.raises(reading.ReadingError, match="neither"):
        reading.decisions([0.0, 0.9], 1.8)


# --- Bad input ---------------------------------------------------------------------

def test_sample_outside_run_fails():
    with pytest.raises(reading.ReadingError, match="outside"):
        reading.sample([0, 1], [0, 1], [1.5])


def test_sample_with_nan_fails():
    with pytest.raises(reading.ReadingError):
        reading.sample([0, 1, 2], [0, float("nan"), 1], [0.5])


def test_empty_reading_fails():
    with pytest.raises(reading.ReadingError):
        reading.value([], 0.0)


def test_non_finite_residual_fails():
    with pytest.raises(reading.ReadingError):
        reading.value([1, -1], float("nan"))


def test_testmode_with_zero_factor_or_gain_fails():
    with pytest.raises(reading.ReadingError):
        reading.testmode_error_pct(0.6, -0.6, -0.5, 0.0)
    with pytest.raises(reading.ReadingError):
        reading.testmode_factor_mt(0.3, 0.3, -0.5)
