# =============================================================================
# trim.py  trim-code search and field-referred offset
# =============================================================================
"""Bisection for the trim code whose offset lies nearest zero, and the worst offset after trim."""

import math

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
