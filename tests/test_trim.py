# =============================================================================
# test_trim.py  trim search and offset referral
# =============================================================================
import math

import pytest

from coomag import trim

STEP = 54.7e-6


def linear_trim(offset, slope=STEP):
    return lambda code: offset + (code - 128) * slope


# --- Search on a known transfer ---------------------------------------------------

@pytest.mark.parametrize("offset,expected", [
    (1.00e-3, 146),   # zero at code 146.28, the lower neighbour is nearer
    (1.02e-3, 147),   # zero at code 146.65, the upper neighbour is nearer
    (-2.5e-3, 82),    # zero at code 82.30
    (0.0, 128),
])
def test_search_picks_nearer_code(offset, expected):
    code, left, tried = trim.search(linear_trim(-offset))
    assert code == expected
    assert abs(left) <= STEP / 2 + 1e-12
    assert len(tried) <= 11


@pytest.mark.parametrize("offset", [1.00e-3, 1.02e-3, -2.5e-3])
def test_search_on_falling_trim(offset):
    rising, _, _ = trim.search(linear_trim(-offset))
    falling, left, _ = trim.search(linear_trim(offset, -STEP))
    assert falling == rising
    assert abs(left) <= STEP / 2 + 1e-12


def test_bisection_alone_would_leave_a_whole_step():
    code, left, _ = trim.search(linear_trim(-1.0e-3))
    lower = linear_trim(-1.0e-3)(code - 1)
    assert abs(lower) > abs(left)


def test_out_of_range_keeps_nearer_end():
    assert trim.search(linear_trim(10e-3))[0] == 0
    assert trim.search(linear_trim(-10e-3))[0] == 255


def test_search_fails_on_missing_value():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan"))
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None)


# --- Offset referral -------------------------------------------------------------------

def test_input_offset_counts_ota_twice_with_equal_capacitors():
    assert trim.input_offset(100e-6, 1e-3) == pytest.approx(2.1e-3)
    assert trim.input_offset(100e-6, -1e-3) == pytest.approx(-1.9e-3)


@pytest.mark.parametrize("values", [[3e-3, -5e-3, 1e-3], [-5e-3, 1e-3, 3e-3], [1e-3, 3e-3, -5e-3]])
def test_worst_keeps_sign_in_any_order(values):
    assert trim.worst(values) == -5e-3


def test_worst_unequal_in_both_orders():
    assert trim.worst([2e-3, -1e-3]) == 2e-3
    assert trim.worst([-1e-3, 2e-3]) == 2e-3


def test_worst_fails_on_garbage():
    with pytest.raises(trim.TrimError):
        trim.worst([])
    with pytest.raises(trim.TrimError):
        trim.worst([1e-3, math.nan])


def test_field_referral():
    assert trim.field_mt(310e-6, 1.24) == pytest.approx(0.25)
    assert trim.field_mt(-31e-3, 1.24) == pytest.approx(-25.0)
    with pytest.raises(trim.TrimError):
        trim.field_mt(1e-3, 0.0)
