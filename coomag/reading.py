# =============================================================================
# reading.py  converter readings, gain and test-mode error
# =============================================================================
"""A reading is N clocks from a reset integrator: D = (sum(y) + (Ci/Cin) Vint/Vref) / N."""

import numpy as np

VREF_MV = 160.0
FIELD_SPAN_MT = 160.0
CI_OVER_CIN = 4.0


class ReadingError(Exception):
    pass


def sample(times, values, instants):
    """Values at the given instants, by linear interpolation of a transient waveform."""
    times, values, instants = (np.asarray(x, dtype=float) for x in (times, values, instants))
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ReadingError("the waveform is empty or its columns differ in length")
    if not np.all(np.isfinite(values)) or np.any(np.diff(times) < 0):
        raise ReadingError("the waveform holds a non-finite value or runs backwards in time")
    if len(instants) and (instants.min() < times[0] or instants.max() > times[-1]):
        raise ReadingError(f"a sampling instant lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    return np.interp(instants, times, values)


def falling_edge(times, values, threshold):
    """The one instant at which a waveform falls through the threshold, by linear interpolation."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ReadingError("the waveform is empty or its columns differ in length")
    if not np.all(np.isfinite(values)) or np.any(np.diff(times) < 0):
        raise ReadingError("the waveform holds a non-finite value or runs backwards in time")
    above = values >= threshold
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) != 1:
        raise ReadingError(f"the waveform falls through {threshold:.3g} {len(falls)} times, not once")
    k = falls[0]
    return float(times[k] + (values[k] - threshold) / (values[k] - values[k + 1]) * (times[k + 1] - times[k]))


def decisions(bit_volts, vdd):
    """+1 or -1 for each sampled comparator output. A level between 20% and 80% of vdd is no decision."""
    bit_volts = np.asarray(bit_volts, dtype=float)
    undecided = (bit_volts > 0.2 * vdd) & (bit_volts < 0.8 * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ReadingError(f"bit is {bit_volts[first]:.3f} V at sample {first}, neither low nor high")
    return np.where(bit_volts >= 0.8 * vdd, 1, -1)


def value(signs, residual_volts, vref_mv=VREF_MV, ci_over_cin=CI_OVER_CIN):
    """D of one reading from its decisions and the final differential integrator output."""
    signs = np.asarray(signs)
    if not len(signs) or not np.all(np.isin(signs, (-1, 1))):
        raise ReadingError("a reading needs decisions of +1 and -1")
    if not np.isfinite(residual_volts):
        raise ReadingError("the integrator residual is not a number")
    return (signs.sum() + ci_over_cin * residual_volts / (vref_mv * 1e-3)) / len(signs)


def gain_mv_mt(d_plus, d_minus, vref_mv=VREF_MV, field_span_mt=FIELD_SPAN_MT):
    """Conversion gain from the readings at +80 mT and -80 mT."""
    return vref_mv * (d_plus - d_minus) / field_span_mt


def zero(d_plus, d_minus):
    """The unshifted zero-field reading, the mean of the two field readings."""
    return (d_plus + d_minus) / 2


def testmode_factor_mt(d_plus, d_minus, d_shifted, vref_mv=VREF_MV):
    """The field equivalent of the trim shift in one run, with that run's magnetic gain. Fixed once
    at typical, it is the factor that turns a shift into a test-mode gain."""
    magnetic = gain_mv_mt(d_plus, d_minus, vref_mv)
    if not magnetic:
        raise ReadingError("the magnetic gain is zero")
    return vref_mv * (d_shifted - zero(d_plus, d_minus)) / magnetic


def testmode_error_pct(d_plus, d_minus, d_shifted, factor_mt, vref_mv=VREF_MV):
    """Test-mode gain, the shift read with the fixed factor, against the magnetic gain of the same
    run, in %. The ratio of the two gains is the run's shift over the fixed factor."""
    if not factor_mt:
        raise ReadingError("the test-mode factor is zero")
    return 100 * (testmode_factor_mt(d_plus, d_minus, d_shifted, vref_mv) / factor_mt - 1)
