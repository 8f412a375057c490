# =============================================================================
# test_model.py  known answers of the behavioural model's loop
# =============================================================================
import numpy as np
import pytest

import model
from model import noise


def chain_at(mv_per_mt):
    """Ideal chain with a MOP gain that puts `mv_per_mt` at the modulator input."""
    p = model.ideal_parameters()
    gain = mv_per_mt * 1e-3 / p.sensor_v_mt
    return p.with_changes(mop_output_v=gain * p.mop_input_v)


# --- Names the logic bench imports ---------------------------------------------------

def test_ideal_parameters_are_design_values():
    p = model.ideal_parameters()
    assert p.sensor_v_mt == pytest.approx(12.4e-6)
    assert p.mop_output(1e-3) == pytest.approx(0.101)
    assert (p.vref_v, p.cin_f, p.ci_f / p.cin_f, p.ota_gain) == (0.160, p.cref_f, 4.0, np.inf)
    assert p.kick_residue == 0 and p.white_v_rthz == 0 and p.flicker_v2 == 0


def test_bitstream_is_zeros_and_ones_from_a_reset_integrator():
    bits = model.bitstream(model.ideal_parameters(), 0.0, 8)
    assert bits.dtype == np.uint8 and len(bits) == 8
    # A reset integrator sits at 0 V, which the comparator takes as high
    assert bits.tolist() == [1, 0, 1, 0, 1, 0, 1, 0]


def test_count_is_sum_of_two_bit_minus_one():
    assert model.count([1, 1, 1, 0]) == 2
    assert model.count([0, 0, 0, 1]) == -2
    assert model.count(np.array([1, 0] * 8, dtype=np.uint8)) == 0


@pytest.mark.parametrize("bad", [[], [0, 2, 1], [0.5, 1]])
def test_count_refuses_other_values(bad):
    with pytest.raises(model.ModelError):
        model.count(bad)


def test_seeded_bitstream_repeats_and_seeds_differ():
    p = model.ideal_parameters().with_changes(white_v_rthz=2e-6)
    first, again, other = (model.bitstream(p, 3.0, 4096, seed=s) for s in (5, 5, 6))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# --- Known answers --------------------------------------------------------------

def test_codes_per_mt_at_1240_uv_per_mt():
    p = chain_at(1.240)
    fields = np.array([-100.0, -37.0, 0.0, 1.0, 25.0, 100.0])
    assert 65536 * 1.240 / 160 == pytest.approx(507.9, abs=0.01)
    assert model.codes(p, fields) == pytest.approx(507.904 * fields, abs=1.0)


def test_doubled_mop_gain_doubles_the_code():
    single, double = (model.codes(chain_at(g), [30.0, -30.0]) for g in (1.240, 2.480))
    assert double == pytest.approx(2 * single, abs=2)


def test_sign_of_field():
    p = model.ideal_parameters()
    plus, minus = model.codes(p, [20.0, -20.0])
    assert plus > 10000 and minus < -10000


def test_reading_with_residual_is_exact_after_few_clocks():
    p = chain_at(1.240)
    for field, clocks in ((80.0, 256), (-80.0, 256), (13.7, 17)):
        assert model.reading(p, field, clocks) == pytest.approx(field * 1.240 / 160, abs=1e-9)


def test_gain_matches_the_chain():
    assert model.gain_mv_mt(chain_at(1.240)) == pytest.approx(1.240, rel=1e-6)
    assert model.gain_mv_mt(chain_at(2.0)) == pytest.approx(2.0, rel=1e-6)


def test_overload_clips_at_full_scale():
    p = chain_at(2.480)
    assert model.codes(p, [100.0])[0] == 65536
    # The first decision from a reset integrator is high whatever the field
    assert model.codes(p, [-100.0])[0] == -65534


def test_kick_residue_lowers_the_gain():
    p = chain_at(1.240).with_changes(rf_ohm=10e3, cb_f=5e-12, sampling_s=100e-9)
    expected = 0.5 / 5.5 * np.exp(-100e-9 / (10e3 * 5.5e-12))
    assert p.kick_residue == pytest.approx(expected)
    assert model.gain_mv_mt(p) == pytest.approx(1.240 * (1 - expected), rel=1e-6)


def test_finite_ota_gain_leaks_the_integrator():
    ideal = chain_at(1.240)
    low = ideal.with_changes(ota_gain=20.0)
    assert model.gain_mv_mt(low) < 0.99 * model.gain_mv_mt(ideal)
    assert model.gain_mv_mt(ideal.with_changes(ota_gain=1e5)) == pytest.approx(1.240, rel=1e-4)


def test_ota_offset_reads_as_twice_its_value_at_the_input():
    p = chain_at(1.240).with_changes(ota_offset_v=1e-3)
    # Cin and Cref both see the offset, so the modulator reads (1 + Cref/Cin) x 1 mV
    assert model.codes(p, [0.0])[0] == pytest.approx(2e-3 / 0.160 * 65536, abs=2)


# --- Noise records ------------------------------------------------------------

def test_white_record_has_its_density():
    rng = np.random.default_rng(1)
    record = noise.white(rng, 4, 65536, 10e-9, 1e-6)
    assert record.std() == pytest.approx(10e-9 * np.sqrt(0.5e6), rel=0.01)


def test_flicker_average_matches_the_integral():
    k, conversions = (0.5e-6) ** 2, 400
    rng = np.random.default_rng(7)
    averages = noise.flicker(rng, conversions, 65536, k, 0.1, 1e-6).mean(axis=1)
    expected = noise.average_variance(0.0, k, 0.1, 65536, 1e-6)
    # The spread of a variance estimate from n Gaussian draws is sqrt(2/n), 7% for 400
    assert averages.var() == pytest.approx(expected, rel=3 * np.sqrt(2 / conversions))
    # Flicker from 0.1 Hz is mostly below the record's bins, which a factor of 2 would show
    assert expected > 2 * noise.average_variance(0.0, k, 7.6, 65536, 1e-6)


def test_model_noise_through_the_loop():
    p = chain_at(1.240).with_changes(white_v_rthz=200e-9, flicker_v2=(2e-6) ** 2)
    spread = model.codes(p, np.zeros(60), seed=3).std(ddof=1)
    sigma_v = np.sqrt(noise.average_variance(200e-9, (2e-6) ** 2, 0.1, 65536, 1e-6))
    assert spread == pytest.approx(sigma_v * 100 * 65536 / 0.160, rel=0.35)


def test_flicker_corner_above_the_first_bin_is_refused():
    with pytest.raises(model.ModelError):
        noise.flicker(np.random.default_rng(0), 1, 65536, 1e-12, 5.0, 1e-6)


# --- Short modes ---------------------------------------------------------------------

def test_running_codes_carry_the_integrator_across_blocks():
    # 31.25 mT gives D = 0.25 at 1.240 mV/mT, so each 256-sample sum is 64 within 2 counts
    p = chain_at(1.240)
    field = 0.25 * 160.0 / 1.240
    codes = model.running_codes(p, [field, -field], 256, 8)
    assert codes.shape == (2, 8)
    assert np.all(np.abs(codes[0] - 64 * 256) <= 2 * 256)
    assert np.all(np.abs(codes[1] + 64 * 256) <= 2 * 256)
    # The running sum is exact, so the mean over the blocks is within 2 counts of the whole run
    assert abs(codes[0].sum() / 256 - 0.25 * 256 * 8) <= 2


def test_running_codes_are_scaled_to_the_full_length():
    p = chain_at(1.240)
    short = model.running_codes(p, [50.0], 1024, 4)[0]
    full = model.codes(p, [50.0])[0]
    assert np.all(np.abs(short - full) <= 2 * 64 + 2)


def test_running_codes_refuse_a_length_that_does_not_divide():
    with pytest.raises(model.ModelError):
        model.running_codes(model.ideal_parameters(), [0.0], 1000, 4)
    with pytest.raises(model.ModelError):
        model.running_codes(model.ideal_parameters(), [0.0], 256, 0)
