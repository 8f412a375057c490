# =============================================================================
# test_model_figures.py  short-mode resolution of the model bench
# =============================================================================
import pytest

import model
from benches import model_figures


def codes_per_mt(parameters):
    return model.gain_mv_mt(parameters) * 1e-3 * model.SAMPLES / parameters.vref_v


def test_quantization_alone_in_each_short_mode():
    # A running first-order count is off by the difference of two integrator states, about
    # 0.82 counts rms, and one count of a 256-sample sum is 129/256 mT
    p = model.ideal_parameters()
    per_mt = codes_per_mt(p)
    at_256 = model_figures.mode_resolution(p, 256, per_mt, 7)
    at_1024 = model_figures.mode_resolution(p, 1024, per_mt, 7)
    assert at_256 == pytest.approx(0.82 * 129 / 256, rel=0.2)
    assert at_256 / at_1024 == pytest.approx(4.0, rel=0.25)


def test_white_noise_adds_in_quadrature():
    p = model.ideal_parameters()
    noisy = p.with_changes(white_v_rthz=100e-9)
    per_mt = codes_per_mt(p)
    quiet = model_figures.mode_resolution(p, 4096, per_mt, 7)
    loud = model_figures.mode_resolution(noisy, 4096, per_mt, 7)
    # 100 nV/rtHz over 4.1 ms is 1.1 uV rms, 0.089 mT at 12.4 uV/mT
    assert (loud ** 2 - quiet ** 2) ** 0.5 == pytest.approx(0.089, rel=0.2)


def test_outside_signoff_the_bench_refuses(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_figures.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_spin_mode_quantization_is_the_counter_alone():
    # Without noise or offset the demodulated loop is the plain first-order loop
    p = model.ideal_parameters()
    per_mt = codes_per_mt(p)
    for samples in (256, 1024):
        off = model_figures.mode_resolution(p, samples, per_mt, 7)
        spun = model_figures.mode_resolution(p, samples, per_mt, 7, spin=True)
        assert spun == pytest.approx(off, rel=1e-9)
    assert model_figures.mode_resolution(p, 256, per_mt, 7, spin=True) == pytest.approx(0.82 * 129 / 256, rel=0.2)


def test_spin_mode_keeps_white_noise_and_drops_flicker():
    p = model.ideal_parameters()
    per_mt = codes_per_mt(p)
    quiet = model_figures.mode_resolution(p, 4096, per_mt, 7, spin=True)
    white = model_figures.mode_resolution(p.with_changes(white_v_rthz=100e-9), 4096, per_mt, 7, spin=True)
    assert (white ** 2 - quiet ** 2) ** 0.5 == pytest.approx(0.089, rel=0.2)
    flicker = p.with_changes(flicker_v2=(5e-6) ** 2)
    off = model_figures.mode_resolution(flicker, 4096, per_mt, 7)
    spun = model_figures.mode_resolution(flicker, 4096, per_mt, 7, spin=True)
    assert spun < 0.3 * off
