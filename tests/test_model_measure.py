# =============================================================================
# test_model_measure.py  fits, linearity and spread of the model
# =============================================================================
import numpy as np
import pytest

from model import ModelError, measure, noise


# --- Straight line and linearity ------------------------------------------------

def test_best_line_of_exact_line():
    x = np.array([-3.0, -1.0, 0.5, 2.0, 7.0])
    assert measure.best_line(x, 2.5 * x - 4.0) == pytest.approx((2.5, -4.0))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_deviation_picks_largest_size_with_sign(sign, reverse):
    x = np.linspace(-100, 100, 41)
    y = 500.0 * x
    y[30] += sign * 80.0
    y[8] -= sign * 30.0
    if reverse:
        x, y = x[::-1], y[::-1]
    deviation, where = measure.worst_deviation(x, y)
    assert where == pytest.approx(50.0)
    assert np.sign(deviation) == sign and 60 < abs(deviation) < 85


def test_inl_in_percent_of_full_scale():
    x = np.linspace(-100, 100, 41)
    y = 500.0 * x + 1e-3 * x ** 3
    slope, intercept = np.polyfit(x, y, 1)
    expected = 100 * np.max(np.abs(y - slope * x - intercept)) / 65536
    assert measure.inl_pct_fs(x, y) == pytest.approx(expected)
    assert measure.inl_pct_fs(x, y, full_scale=2 * 65536) == pytest.approx(expected / 2)
    assert measure.inl_pct_fs(x, 500.0 * x) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("x, y", [([1.0, 2.0], [1.0, 2.0]), ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0]),
                                  ([1.0, 2.0, 3.0], [1.0, 2.0]), ([2.0, 2.0, 2.0], [1.0, 2.0, 3.0])])
def test_linearity_refuses_bad_columns(x, y):
    with pytest.raises(ModelError):
        measure.inl_pct_fs(x, y)


# --- Spread -------------------------------------------------------------------

def test_spread_is_sample_deviation():
    assert measure.spread([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    assert measure.spread([3.0, 1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        measure.spread([1.0])
    with pytest.raises(ModelError):
        measure.spread([1.0, np.inf])


# --- Noise fit ----------------------------------------------------------------

def test_white_and_flicker_recovers_the_parameters():
    f = np.geomspace(0.1, 1e4, 61)
    density = np.sqrt((85e-9) ** 2 + (1.4e-6) ** 2 / f)
    white, flicker = measure.white_and_flicker(f, density)
    assert white == pytest.approx(85e-9, rel=1e-6)
    assert np.sqrt(flicker) == pytest.approx(1.4e-6, rel=1e-6)
    assert measure.fit_error(f, density, white, flicker) == pytest.approx(0, abs=1e-6)
    assert measure.fit_error(f, 2 * density, white, flicker) == pytest.approx(1.0, rel=1e-6)
    assert measure.fit_error(f, density / 2, white, flicker) == pytest.approx(1.0, rel=1e-6)


def test_white_and_flicker_refuses_garbage():
    f = np.geomspace(0.1, 1e4, 11)
    with pytest.raises(ModelError):
        measure.white_and_flicker(f, -np.ones_like(f))
    with pytest.raises(ModelError):
        measure.white_and_flicker(f[:2], np.ones(2))
    # Noise rising with frequency is not white plus 1/f
    with pytest.raises(ModelError):
        measure.white_and_flicker(f, 1e-9 * np.sqrt(f))


def test_tabulated_spectrum_matches_the_formula():
    f = np.geomspace(0.1, 5e5, 400)
    density = np.sqrt((100e-9) ** 2 + (1e-6) ** 2 / f)
    table = noise.spectrum_variance(f, density, 65536, 1e-6, points=400000)
    formula = noise.average_variance(100e-9, (1e-6) ** 2, 0.1, 65536, 1e-6)
    assert table == pytest.approx(formula, rel=0.03)
    with pytest.raises(ModelError):
        noise.spectrum_variance(f[::-1], density, 65536, 1e-6)


def test_line_residual_of_a_line_with_alternating_error():
    x = np.arange(10.0)
    y = 3 * x + 1 + np.where(np.arange(10) % 2, 0.5, -0.5)
    assert measure.line_residual(x, y) == pytest.approx(np.sqrt(10 * 0.25 / 8), rel=0.05)
    assert measure.line_residual(x, 3 * x + 1) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ModelError):
        measure.line_residual([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ModelError):
        measure.line_residual([1.0, 2.0, np.nan], [1.0, 2.0, 3.0])
