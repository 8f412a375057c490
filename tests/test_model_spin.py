# =============================================================================
# test_model_spin.py  known answers of the model's spin mode
# =============================================================================
import numpy as np
import pytest

import model
from model import loop, noise

CODES_PER_MT = 65536 * 1.240 / 160
HALF_TRIM_STEP_V = 2.2 * 1.240e-3


def chain_at(mv_per_mt=1.240, offset_v=0.0):
    """Ideal chain with `mv_per_mt` at the modulator input and a static offset there."""
    p = model.ideal_parameters()
    gain = mv_per_mt * 1e-3 / p.sensor_v_mt
    return p.with_changes(mop_output_v=gain * p.mop_input_v, static_offset_v=offset_v)


def without_exchange(monkeypatch):
    monkeypatch.setattr(loop, "exchanged", lambda vint: vint)


# --- Phase sequence ---------------------------------------------------------------

@pytest.mark.parametrize("samples, phase, changes", [(65536, 512, 127), (4096, 512, 7), (1024, 512, 1), (256, 128, 1)])
def test_phases_and_holds_of_each_mode(samples, phase, changes):
    signs, counted = model.spin_phases(samples)
    assert len(signs) == samples + 32 * changes and counted.sum() == samples
    steps = np.flatnonzero(np.diff(signs)) + 1
    assert len(steps) == changes
    # Each change starts a hold of 32 clocks, and every phase counts `phase` clocks
    assert all(not counted[start:start + 32].any() and counted[start + 32] for start in steps)
    assert np.all(np.bincount(np.cumsum(np.r_[0, np.diff(signs) != 0])[counted]) == phase)
    assert signs[0] == 1 and signs[counted].sum() == 0


def test_phase_order_alternates_from_code_to_code():
    signs, counted = model.spin_phases(256, 3)
    assert len(signs) == 3 * 288
    starts = [signs[288 * code] for code in range(3)]
    assert starts == [1, -1, 1]
    # No hold where one code ends and the next begins
    assert counted[287] and counted[288] and signs[287] == signs[288]
    assert all(signs[288 * code:288 * (code + 1)][counted[:288]].sum() == 0 for code in range(3))


@pytest.mark.parametrize("samples, conversions", [(1, 1), (3, 1), (1536, 1), (256, 0)])
def test_phases_refuse_uneven_lengths(samples, conversions):
    with pytest.raises(model.ModelError):
        model.spin_phases(samples, conversions)


def test_noise_record_must_span_the_held_clocks():
    with pytest.raises(model.ModelError):
        model.run_spinning(chain_at(), [0.0], 256, 1, np.zeros((1, 256)))


# --- Static offset ------------------------------------------------------------------

def test_spin_off_keeps_the_static_offset():
    code = model.codes(chain_at(offset_v=HALF_TRIM_STEP_V), [0.0])[0]
    assert code == pytest.approx(2.2 * CODES_PER_MT, abs=2)


def test_spin_mode_cancels_the_static_offset():
    fields = np.array([0.0, 37.3, -61.7])
    for offset_v in (HALF_TRIM_STEP_V, -3e-3):
        codes = model.codes(chain_at(offset_v=offset_v), fields, spin=True)
        assert codes == pytest.approx(CODES_PER_MT * fields, abs=2)


def test_spin_reading_with_residual_is_exact():
    p = chain_at(offset_v=HALF_TRIM_STEP_V)
    for field in (80.0, -80.0, 13.7):
        assert model.reading(p, field, 256, spin=True) == pytest.approx(field * 1.240 / 160, abs=1e-9)


def exchange_cases():
    """Architecture 12.2's behavioural check: N = 256 in two phases of 128 over 1,800 cases of
    field and offset. Returns the count's errors and the reading's, in counts."""
    rng = np.random.default_rng(12)
    counts, readings = [], []
    for offset_v in rng.uniform(-80e-3, 80e-3, 30):
        fields = rng.uniform(-64.0, 64.0, 60)
        decisions, vint, sign = model.run_spinning(chain_at(offset_v=offset_v), fields, 256)
        expected = 256 * fields * CODES_PER_MT / 65536
        counts.append(decisions.sum(axis=1) - expected)
        readings.append(decisions.sum(axis=1) + sign * 4 * vint / 0.160 - expected)
    return np.concatenate(counts), np.concatenate(readings)


def test_exchange_keeps_the_count_as_without_spinning():
    counts, readings = exchange_cases()
    assert np.abs(counts).max() <= 2 and np.sqrt(np.mean(counts ** 2)) < 1.0
    assert np.abs(readings).max() < 1e-6


def test_without_exchange_the_offset_stays_in_the_count(monkeypatch):
    without_exchange(monkeypatch)
    counts, readings = exchange_cases()
    assert np.abs(counts).max() > 3.5 and np.sqrt(np.mean(counts ** 2)) > 1.3
    assert np.abs(readings).max() > 1.0


def test_without_exchange_a_long_code_keeps_part_of_the_offset(monkeypatch):
    fields = np.array([0.0, 37.3])
    exact = model.codes(chain_at(offset_v=HALF_TRIM_STEP_V), fields, spin=True)
    without_exchange(monkeypatch)
    loose = model.codes(chain_at(offset_v=HALF_TRIM_STEP_V), fields, spin=True)
    assert np.abs(loose - CODES_PER_MT * fields).max() > 3 * np.abs(exact - CODES_PER_MT * fields).max() + 2


# --- Full scale of one phase ----------------------------------------------------------

def test_field_at_one_phase_full_scale_reads_right():
    # Phase A sees the field plus the offset at 99.9% of full scale, where the loop decides high
    # on every clock but the second, from a reset integrator
    offset_v = HALF_TRIM_STEP_V
    field = (0.999 * 0.160 - offset_v) / 1.240e-3
    decisions, _, _ = model.run_spinning(chain_at(offset_v=offset_v), [field], 256)
    assert np.flatnonzero(decisions[0, :128] < 0).tolist() == [1]
    assert decisions[0].sum() == pytest.approx(256 * field * CODES_PER_MT / 65536, abs=2)


def test_field_past_one_phase_full_scale_runs_away_until_the_other_phase():
    # Phase A is past full scale by X/2, so the state grows by X/2 a clock for 128 clocks and
    # phase B, at 3X/2 below full scale, takes it back in 128/3 clocks: 43 more decisions of +1.
    offset_v = HALF_TRIM_STEP_V
    field = (0.160 - offset_v / 2) / 1.240e-3
    p = chain_at(offset_v=offset_v)
    decisions, _, _ = model.run_spinning(p, [field], 256)
    phase_b = decisions[0, 128:]
    assert np.all(decisions[0, :128] == 1)
    assert np.argmax(phase_b < 0) == 43
    # The model's integrator has no swing limit, so the code still reads the field
    assert decisions[0].sum() == pytest.approx(256 * field * CODES_PER_MT / 65536, abs=2)


# --- Back-to-back codes ---------------------------------------------------------------

@pytest.mark.parametrize("samples", [256, 1024, 4096])
def test_back_to_back_codes_keep_the_scale(samples):
    scale = 65536 // samples
    fields = np.array([-90.0, -12.3, 31.25, 77.7])
    p = chain_at(offset_v=HALF_TRIM_STEP_V)
    codes = model.running_codes(p, fields, samples, 6, spin=True)
    expected = CODES_PER_MT * fields[:, None]
    assert np.all(np.abs(codes - expected) <= 2 * scale + 1)
    # The running sum telescopes, so the mean over the codes is within 2 counts of the whole run
    assert np.all(np.abs(codes.mean(axis=1) - expected[:, 0]) <= 2 * scale / 6 + 1)


def test_spin_codes_match_spin_off_codes():
    p = chain_at()
    fields = np.array([-55.0, 20.0, 99.0])
    off = model.running_codes(p, fields, 1024, 4)
    on = model.running_codes(p, fields, 1024, 4, spin=True)
    assert np.all(np.abs(on - off) <= 4 * 64)


# --- Noise ----------------------------------------------------------------------------

def test_white_noise_is_not_removed():
    p = chain_at().with_changes(white_v_rthz=200e-9)
    spread = model.codes(p, np.zeros(40), seed=3, spin=True).std(ddof=1)
    sigma_v = 200e-9 / np.sqrt(2 * 65536 * 1e-6)
    assert spread == pytest.approx(sigma_v * 100 * 65536 / 0.160, rel=0.35)


def test_flicker_moves_to_the_spinning_frequency():
    p = chain_at().with_changes(flicker_v2=(2e-6) ** 2)
    off = model.codes(p, np.zeros(40), seed=5).std(ddof=1)
    on = model.codes(p, np.zeros(40), seed=5, spin=True).std(ddof=1)
    expected_off = np.sqrt(noise.average_variance(0.0, (2e-6) ** 2, 0.1, 65536, 1e-6)) * 100 * 65536 / 0.160
    assert off == pytest.approx(expected_off, rel=0.35)
    # A noise that spun with the field would be demodulated to DC and stay as large
    assert on < 0.15 * off
