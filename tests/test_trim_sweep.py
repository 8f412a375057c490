# =============================================================================
# test_trim.py  trim sweep arithmetic
# =============================================================================
import pytest

from coomag import trim

STEP = 5.5e-3       # V a code at the modulator input
GAIN = 1.25         # mV/mT


def linear(step=STEP):
    return [(code - 128) * step for code in range(256)]


# --- Shift direction -------------------------------------------------------------

@pytest.mark.parametrize("code,expected", [(128, 112), (255, 239), (127, 143), (0, 16)])
def test_shift_goes_toward_mid_scale(code, expected):
    assert trim.shifted(code) == expected


def test_shift_outside_codes_fails():
    with pytest.raises(trim.SweepError):
        trim.shifted(256)


# --- Known sweep -----------------------------------------------------------------------

def test_shift_in_field_has_sign_and_size():
    shifts = trim.shift_mt(linear(), GAIN)
    assert shifts[128] == pytest.approx(-16 * 5.5 / 1.25)
    assert shifts[100] == pytest.approx(+16 * 5.5 / 1.25)


def test_step_ratio_finds_a_double_step():
    offsets = linear()
    offsets = offsets[:201] + [value + STEP for value in offsets[201:]]
    ratios = trim.step_ratios(offsets)
    assert ratios[127] == pytest.approx(1.0)
    assert ratios[200] == pytest.approx(2.0)
    assert trim.worst_ratio(ratios) == (200, pytest.approx(2.0))


@pytest.mark.parametrize("low,high", [(0.5, 1.8), (0.2, 1.3)])
def test_worst_ratio_in_both_orders(low, high):
    ratios = [1.0] * 255
    ratios[10], ratios[240] = low, high
    code, ratio = trim.worst_ratio(ratios)
    expected = 10 if abs(low - 1) > abs(high - 1) else 240
    assert code == expected
    ratios[10], ratios[240] = high, low
    assert trim.worst_ratio(ratios)[0] == 250 - expected


def test_linear_trim_is_testable_everywhere_with_its_own_factor():
    shifts = trim.shift_mt(linear(), GAIN)
    errors = trim.testmode_error_pct(shifts, shifts[128])
    assert max(abs(value) for value in errors) == pytest.approx(0.0, abs=1e-9)
    assert trim.testable_range(errors) == (0, 255)


def test_wrong_sign_factor_is_no_match():
    shifts = trim.shift_mt(linear(), GAIN)
    errors = trim.testmode_error_pct(shifts, -shifts[128])
    assert trim.testable_range(errors) is None


def test_compressed_ends_narrow_the_range():
    # Steps 5% smaller below code 60 and above code 200
    offsets, value = [], 0.0
    for code in range(256):
        offsets.append(value)
        value += STEP * (0.95 if code < 60 or code >= 200 else 1.0)
    shifts = trim.shift_mt(offsets, GAIN)
    errors = trim.testmode_error_pct(shifts, shifts[128])
    low, high = trim.testable_range(errors)
    assert errors[low - 1] < -3 and errors[high + 1] < -3
    assert 40 <= low <= 60 and 190 <= high <= 216


# --- Bad input -------------------------------------------------------------------------

def test_short_or_garbled_sweep_fails():
    with pytest.raises(trim.SweepError):
        trim.step_ratios(linear()[:-1])
    with pytest.raises(trim.SweepError):
        trim.shift_mt(linear()[:100] + [float("nan")] + linear()[101:], GAIN)
    with pytest.raises(trim.SweepError):
        trim.testmode_error_pct([1.0] * 256, 0.0)
