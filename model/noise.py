# =============================================================================
# noise.py  seeded white and 1/f noise records
# =============================================================================
"""Noise records at the MOP input, one row a conversion, sampled at the clock rate.

The 1/f part is shaped in the frequency domain over a record twice the conversion's length,
and the band from the flicker corner up to half that record's bin is carried by tones of
Gaussian amplitude, each with the power of the 1/f integral over its own band. A conversion
lasts 65.5 ms, so most of the flicker from 0.1 Hz lies in those tones.
"""

import numpy as np

from .parameters import ModelError

TONE_BANDS = 24
BATCH = 16


def white(rng, conversions, samples, density_v_rthz, clock_s):
    """White noise of one-sided density `density_v_rthz` up to half the clock rate."""
    sigma = density_v_rthz * np.sqrt(0.5 / clock_s)
    return rng.normal(0.0, sigma, (conversions, samples))


def bin_powers(flicker_v2, bins):
    """1/f power of each FFT bin k (k >= 1), the integral of K/f from k - 1/2 to k + 1/2 bins."""
    k = np.asarray(bins, dtype=float)
    return flicker_v2 * np.log((k + 0.5) / (k - 0.5))


def tone_bands(from_hz, to_hz, bands=TONE_BANDS):
    """Log-spaced band edges, the tones' frequencies (geometric centres) and their 1/f weights."""
    if not 0 < from_hz < to_hz:
        raise ModelError(f"the tones need 0 < {from_hz} < {to_hz} Hz")
    edges = np.geomspace(from_hz, to_hz, bands + 1)
    return np.sqrt(edges[:-1] * edges[1:]), np.log(edges[1:] / edges[:-1])


def flicker(rng, conversions, samples, flicker_v2, from_hz, clock_s):
    """1/f noise of density K/f (V^2/Hz, K = flicker_v2) from `from_hz` up to half the clock rate."""
    length = 2 * samples
    bin_hz = 1.0 / (length * clock_s)
    if from_hz >= bin_hz / 2:
        raise ModelError(f"the flicker corner {from_hz} Hz lies above the first FFT bin's band")
    out = np.empty((conversions, samples))
    if flicker_v2 == 0:
        out[:] = 0.0
        return out
    bins = np.arange(1, length // 2 + 1)
    sigma = np.sqrt(bin_powers(flicker_v2, bins))
    tone_hz, tone_weight = tone_bands(from_hz, bin_hz / 2)
    tone_sigma = np.sqrt(flicker_v2 * tone_weight)
    time = np.arange(samples) * clock_s
    phase = 2 * np.pi * np.outer(tone_hz, time)
    cosine, sine = np.cos(phase), np.sin(phase)
    for start in range(0, conversions, BATCH):
        rows = min(BATCH, conversions - start)

        # Bins of the long record
        spectrum = np.zeros((rows, length // 2 + 1), dtype=complex)
        spectrum[:, 1:] = (rng.normal(size=(rows, len(bins))) - 1j * rng.normal(size=(rows, len(bins)))) * sigma * (length / 2)
        record = np.fft.irfft(spectrum, n=length, axis=1)[:, :samples]

        # Tones below the first bin
        a = rng.normal(size=(rows, len(tone_hz))) * tone_sigma
        b = rng.normal(size=(rows, len(tone_hz))) * tone_sigma
        out[start:start + rows] = record + a @ cosine + b @ sine
    return out


def record(parameters, conversions, samples, seed):
    """White plus 1/f noise at the MOP input, one row a conversion, from one seed."""
    rng = np.random.default_rng(seed)
    total = white(rng, conversions, samples, parameters.white_v_rthz, parameters.clock_s)
    total += flicker(rng, conversions, samples, parameters.flicker_v2, parameters.flicker_from_hz, parameters.clock_s)
    return total


def average_response(f_hz, samples, clock_s):
    """|H(f)|^2 of the plain average of `samples` clock samples."""
    x = np.pi * np.asarray(f_hz, dtype=float) * clock_s
    return (np.sin(samples * x) / (samples * np.sin(x))) ** 2


def average_variance(white_v_rthz, flicker_v2, from_hz, samples, clock_s, points=40000):
    """Variance of the average of `samples` samples: white^2/(2 N T) plus the 1/f integral from
    `from_hz` to half the clock rate, weighted by the average's response."""
    # Above 20 nulls the response's sin^2 is replaced by its mean of 1/2, because a grid fine
    # enough to follow it up to half the clock rate would be far too long.
    split = 20.0 / (samples * clock_s)
    low = np.geomspace(from_hz, split, points)
    high = np.geomspace(split, 0.5 / clock_s, points)
    envelope = 0.5 / (samples * np.sin(np.pi * high * clock_s)) ** 2
    flicker_part = (np.trapezoid(flicker_v2 / low * average_response(low, samples, clock_s), low)
                    + np.trapezoid(flicker_v2 / high * envelope, high))
    return white_v_rthz ** 2 / (2 * samples * clock_s) + flicker_part


def spectrum_variance(f_hz, density_v_rthz, samples, clock_s, points=200000):
    """Variance of the average of `samples` samples for a tabulated density, interpolated in log-log
    and integrated over the table's own band."""
    f, density = np.asarray(f_hz, dtype=float), np.asarray(density_v_rthz, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("a noise table needs rising frequencies and one density each")
    if np.any(f <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise table needs positive finite values")
    grid = np.geomspace(f[0], f[-1], points)
    power = np.exp(np.interp(np.log(grid), np.log(f), np.log(density ** 2)))
    return np.trapezoid(power * average_response(grid, samples, clock_s), grid)
