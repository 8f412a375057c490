# =============================================================================
# measure.py  fits, linearity and spread of the model's results
# =============================================================================
import numpy as np

from .parameters import SAMPLES, ModelError


def _columns(x, y, least):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < least:
        raise ModelError(f"need two columns of equal length, at least {least} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("a value is not finite")
    return x, y


def best_line(x, y):
    """Least-squares straight line: slope and intercept."""
    x, y = _columns(x, y, 2)
    if np.ptp(x) == 0:
        raise ModelError("a line needs more than one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def worst_deviation(x, y):
    """The deviation from the best straight line that is largest in size, with its sign and abscissa."""
    x, y = _columns(x, y, 3)
    slope, intercept = best_line(x, y)
    deviation = y - (slope * x + intercept)
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst]), float(x[worst])


def inl_pct_fs(fields_mt, codes, full_scale=SAMPLES):
    """Largest deviation of the codes from their best straight line, in % of full scale."""
    deviation, _ = worst_deviation(fields_mt, codes)
    return 100.0 * abs(deviation) / full_scale


def spread(values):
    """rms about the mean, with n - 1 in the denominator."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a spread needs at least two finite values")
    return float(values.std(ddof=1))


def line_residual(x, y):
    """rms of the deviations from the best straight line, with n - 2 in the denominator."""
    x, y = _columns(x, y, 3)
    slope, intercept = best_line(x, y)
    deviation = y - (slope * x + intercept)
    return float(np.sqrt(np.sum(deviation ** 2) / (len(x) - 2)))


def white_and_flicker(f_hz, density):
    """Fit S(f) = W + K/f to a noise density (units/rtHz), weighting each point by its own size so
    that every decade counts alike. Returns sqrt(W) and K."""
    f, density = _columns(f_hz, density, 3)
    if np.any(f <= 0) or np.any(density <= 0):
        raise ModelError("a noise density needs positive frequencies and values")
    power = density ** 2
    design = np.column_stack([np.ones_like(f), 1.0 / f]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white < 0 or flicker < 0:
        raise ModelError(f"the noise density does not fit white plus 1/f (W = {white:.3g}, K = {flicker:.3g})")
    return float(np.sqrt(white)), float(flicker)


def fit_error(f_hz, density, white, flicker):
    """Largest ratio, in either direction, between the density and the fitted one, less 1."""
    f, density = _columns(f_hz, density, 1)
    fitted = np.sqrt(white ** 2 + flicker / f)
    ratio = density / fitted
    return float(max(ratio.max(), 1 / ratio.min()) - 1)
