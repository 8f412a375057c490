# =============================================================================
# test_trim.py  trim sweep arithmetic
# =============================================================================
import pytest

from coomag import trim

STEP = 5.5e-3       # V a code at the modulator input
GAIN = 1.25         # mV/mT


def linear(step=STEP):
    return [(code - 128) * step for code in range(256)]


# --- Shift direction -------------------------------------------------------------

@pytest.mark.parametrize("code,expected", [(128, 112), (255, 239), (127, 143), (0, 16)])
def test_shift_goes_toward_mid_scale(code, expected):
    assert trim.shifted(code) == expected


def test_shift_outside_codes_fails():
    with pytest.raises(trim.SweepError):
        trim.shifted(256)


# --- Known sweep -----------------------------------------------------------------------

def test_shift_in_field_has_sign_and_size():
    shifts = trim.shift_mt(linear(), GAIN)
    assert shifts[128] == pytest.approx(-16 * 5.5 / 1.25)
    assert shifts[100] == pytest.approx(+16 * 5.5 / 1.25)


def test_step_ratio_finds_a_double_step():
    offsets = linear()
    offsets = offsets[:201] + [value + STEP for value in offsets[201:]]
    ratios = trim.step_ratios(offsets)
    assert ratios[127] == pytest.approx(1.0)
    assert ratios[200] == pytest.approx(2.0)
    assert trim.worst_ratio(ratios) == (200, pytest.approx(2.0))


@pytest.mark.parametrize("low,high", [(0.5, 1.8), (0.2, 1.3)])
def test_worst_ratio_in_both_orders(low, high):
    ratios = [1.0] * 255
    ratios[10], ratios[240] = low, high
    code, ratio = trim.worst_ratio(ratios)
    expected = 10 if abs(low - 1) > abs(high - 1) else 240
    assert code == expected
    ratios[10], ratios[240] = high, low
    assert trim.worst_ratio(ratios)[0] == 250 - expected


def test_linear_trim_is_testable_everywhere_with_its_own_factor():
    shifts = trim.shift_mt(linear(), GAIN)
    errors = trim.testmode_error_pct(shifts, shifts[128])
    assert max(abs(value) for value in errors) == pytest.approx(0.0, abs=1e-9)
    assert trim.testable_range(errors) == (0, 255)


def test_wrong_sign_factor_is_no_match():
    shifts = trim.shift_mt(linear(), GAIN)
    errors = trim.testmode_error_pct(shifts, -shifts[128])
    assert trim.testable_range(errors) is None


def test_compressed_ends_narrow_the_range():
    # Steps 5% smaller below code 60 and above code 200
    offsets, value = [], 0.0
    for code in range(256):
        offsets.append(value)
        value += STEP * (0.95 if code < 60 or code >= 200 else 1.0)
    shifts = trim.shift_mt(offsets, GAIN)
    errors = trim.testmode_error_pct(shifts, shifts[128])
    low, high = trim.testable_range(errors)
    assert errors[low - 1] < -3 and errors[high + 1] < -3
    assert 40 <= low <= 60 and 190 <= high <= 216


# --- Bad input -------------------------------------------------------------------------

def test_short_or_garbled_sweep_fails():
    with pytest.raises(trim.SweepError):
        trim.step_ratios(linear()[:-1])
    with pytest.raises(trim.SweepError):
        trim.shift_mt(linear()[:100] + [float("nan")] + linear()[101:], GAIN)
    with pytest.raises(trim.SweepError):
        trim.testmode_error_pct([1.0] * 256, 0.0)


# --- Conditions after the trim ------------------------------------------------------------

def condition_table(offset_slope=2.0, gain_slope=0.01):
    from benches import trim_sweep
    return {(temp, vdd): {"offset_mt": 0.5 + offset_slope * (vdd - 1.8) + 0.01 * temp,
                          "gain_mv_mt": 1.25 + gain_slope * (vdd - 1.8), "idd_ma": 0.26}
            for temp in trim_sweep.TEMPERATURES for vdd in trim_sweep.SUPPLIES}


def test_supply_sensitivities_have_sign_and_size():
    from benches import trim_sweep
    offset_mt_v, gain_pct_v = trim_sweep.sensitivities(condition_table())
    assert offset_mt_v == pytest.approx(2.0)
    assert gain_pct_v == pytest.approx(100 * 0.01 / 1.25)
    offset_mt_v, gain_pct_v = trim_sweep.sensitivities(condition_table(-3.0, -0.02))
    assert offset_mt_v == pytest.approx(-3.0)
    assert gain_pct_v == pytest.approx(-100 * 0.02 / 1.25)


def test_missing_condition_fails():
    from benches import trim_sweep
    table = condition_table()
    del table[(27.0, 1.98)]
    with pytest.raises(KeyError):
        trim_sweep.sensitivities(table)


def test_conditions_table_round_trip(tmp_path):
    import csv
    from benches import trim_sweep
    trim_sweep.write_conditions(tmp_path / "conditions.csv", condition_table())
    rows = list(csv.DictReader(open(tmp_path / "conditions.csv")))
    assert len(rows) == 9
    assert rows[0]["temp_c"] == "-40" and rows[0]["vdd_v"] == "1.62"
    assert float(rows[8]["gain_mv_mt"]) == pytest.approx(1.2518)


def test_record_reads_what_the_bench_writes(tmp_path):
    from benches import trim_sweep
    from tools import trim_record
    offsets = linear()
    trim_sweep.write_table(tmp_path / trim_sweep.TABLE, offsets, GAIN)
    assert trim_record.sweep_table(tmp_path / trim_sweep.TABLE) == pytest.approx(offsets, abs=1e-10)
    trim_sweep.write_conditions(tmp_path / trim_sweep.CONDITIONS, condition_table())
    rows = trim_record.condition_rows(tmp_path / trim_sweep.CONDITIONS)
    assert rows[0][:2] == (-40.0, 1.62) and rows[-1][:2] == (125.0, 1.98)
    assert rows[-1][3] == pytest.approx(1.2518)


def test_record_refuses_a_short_conditions_table(tmp_path):
    from tools import records, trim_record
    (tmp_path / "conditions.csv").write_text("temp_c,vdd_v,offset_mt,gain_mv_mt,idd_ma\n27,1.8,0.1,1.25,0.26\n")
    with pytest.raises(records.RecordError, match="1 conditions"):
        trim_record.condition_rows(tmp_path / "conditions.csv")
    with pytest.raises(records.RecordError, match="missing"):
        trim_record.condition_rows(tmp_path / "none.csv")
