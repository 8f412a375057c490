# =============================================================================
# trim.py  trim-code search and field-referred offset
# =============================================================================
"""Bisection for the trim code whose offset lies nearest zero, the worst offset after trim, and the
arithmetic of a sweep over every code."""

import math

from .chain import MID_CODE

CODES = (0, 255)


class TrimError(Exception):
    pass


def search(offset_at, low=CODES[0], high=CODES[1]):
    """The code with the smallest |offset| on a monotonic trim, as (code, offset, codes tried).

    Bisection brackets the zero between two neighbouring codes, and both are compared,
    because bisection alone stops on one side and can leave a whole step.
    """
    seen = {}

    def at(code):
        if code not in seen:
            value = offset_at(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"the offset at code {code} is {value!r}")
            seen[code] = float(value)
        return seen[code]

    if (at(low) > 0) == (at(high) > 0):
        code = min((low, high), key=lambda c: abs(at(c)))
        return code, at(code), sorted(seen)

    while high - low > 1:
        middle = (low + high) // 2
        if (at(middle) > 0) == (at(low) > 0):
            low = middle
        else:
            high = middle

    code = low if abs(at(low)) <= abs(at(high)) else high
    return code, at(code), sorted(seen)


def input_offset(mop_output, ota_offset, cref_over_cin=1.0):
    """Offset at the modulator input: the MOP output offset plus (1 + Cref/Cin) times the OTA offset."""
    return mop_output + (1 + cref_over_cin) * ota_offset


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise TrimError("no offsets to compare")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise TrimError(f"an offset is not a number: {values}")
    return max(values, key=abs)


def field_mt(offset_volts, gain_mv_mt):
    """An offset at the modulator input referred to the field."""
    if not gain_mv_mt or not math.isfinite(gain_mv_mt):
        raise TrimError(f"the gain {gain_mv_mt!r} cannot refer an offset to the field")
    return offset_volts * 1e3 / gain_mv_mt


# -----------------------------------------------------------------------------
# Sweep over every code
# -----------------------------------------------------------------------------

SWEEP_CODES = range(256)
SHIFT_CODES = 16
TESTMODE_LIMIT_PCT = 3.0


class SweepError(Exception):
    pass


def shifted(code):
    """The code that tm_shift applies: 16 codes toward mid-scale."""
    if not 0 <= code <= 255:
        raise SweepError(f"trim code {code} is outside 0 to 255")
    return code - SHIFT_CODES if code >= MID_CODE else code + SHIFT_CODES


def checked(offsets):
    offsets = [float(value) for value in offsets]
    if len(offsets) != len(SWEEP_CODES):
        raise SweepError(f"the sweep holds {len(offsets)} codes, not {len(SWEEP_CODES)}")
    if not all(math.isfinite(value) for value in offsets):
        raise SweepError("an offset of the sweep is not a number")
    return offsets


def step_ratios(offsets):
    """Each step offsets[k + 1] - offsets[k] over the mid-code step (code 127 to 128)."""
    offsets = checked(offsets)
    middle = offsets[MID_CODE] - offsets[MID_CODE - 1]
    if middle == 0:
        raise SweepError("the mid-code step is zero")
    return [(offsets[k + 1] - offsets[k]) / middle for k in range(len(offsets) - 1)]


def shift_mt(offsets, gain_mv_mt):
    """Field equivalent of the test-mode shift for a part trimmed at each code."""
    offsets = checked(offsets)
    return [field_mt(offsets[shifted(k)] - offsets[k], gain_mv_mt) for k in SWEEP_CODES]


def testmode_error_pct(shifts_mt, factor_mt):
    """The shift of each code read with the factor fixed at typical, against the magnetic gain.
    The factor belongs to the downward shift from code 128, so codes below mid-scale, which shift
    upward, expect it with the opposite sign."""
    if not factor_mt or not math.isfinite(factor_mt):
        raise SweepError(f"the test-mode factor {factor_mt!r} is unusable")
    if len(shifts_mt) != len(SWEEP_CODES):
        raise SweepError(f"{len(shifts_mt)} shifts, not {len(SWEEP_CODES)}")
    return [100 * (value / (factor_mt if k >= MID_CODE else -factor_mt) - 1) for k, value in enumerate(shifts_mt)]


def testable_range(errors_pct, limit_pct=TESTMODE_LIMIT_PCT, around=MID_CODE):
    """The widest run of codes, holding `around`, whose test-mode error stays within the limit.
    None where `around` itself is outside."""
    inside = [abs(value) <= limit_pct for value in errors_pct]
    if not inside[around]:
        return None
    low = around
    while low > 0 and inside[low - 1]:
        low -= 1
    high = around
    while high < len(inside) - 1 and inside[high + 1]:
        high += 1
    return low, high


def worst_ratio(ratios):
    """The step ratio farthest from 1, with its code."""
    if not ratios:
        raise SweepError("no steps to compare")
    code = max(range(len(ratios)), key=lambda k: abs(ratios[k] - 1))
    return code, ratios[code]
