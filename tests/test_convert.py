# =============================================================================
# test_convert.py  reading decode from the int_rst fall, count check
# =============================================================================
import numpy as np
import pytest

from coomag import chain, converter, reading
from benches import convert

VDD = 1.8
STEP_S = 10e-9


def reading_table(fall_s, signs_by_clock, residual_v, clocks_total):
    """Table of a reading as wrdata writes it: time, bit, time, vint, time, int_rst. bit takes
    clock k's decision 5 ns after that clock's edge and holds it through the clock."""
    times = np.arange(0, clocks_total * chain.CLOCK_S, STEP_S)
    clock = np.floor((times - 5e-9) / chain.CLOCK_S).astype(int)
    bit = np.array([VDD if signs_by_clock.get(k, -1) > 0 else 0.0 for k in clock])
    vint = np.full_like(times, residual_v)
    int_rst = np.where(times < fall_s, VDD, 0.0)
    int_rst[(times >= fall_s) & (times < fall_s + 2e-9)] = VDD / 2
    return np.column_stack([times, bit, times, vint, times, int_rst])


PATTERN = [1, 1, -1, 1, 1, 1, -1, 1]


def pattern_table(fall_s, first_clock=67):
    signs = {first_clock + k: sign for k, sign in enumerate(PATTERN)}
    signs[first_clock - 1] = 1
    signs[first_clock + len(PATTERN)] = 1
    return reading_table(fall_s, signs, 0.01, first_clock + len(PATTERN) + 2)


def test_decisions_start_in_the_clock_where_int_rst_falls():
    d, signs, residual, fall = converter.decode_table(pattern_table(67.0045e-6), 67.005e-6, VDD, len(PATTERN))
    assert signs.tolist() == PATTERN
    assert fall == pytest.approx(67.0045e-6, abs=STEP_S)
    assert residual == pytest.approx(0.01)
    assert d == pytest.approx((4 + reading.CI_OVER_CIN * 0.01 / 0.160) / 8)


def test_fall_a_clock_from_the_logic_timing_fails():
    with pytest.raises(converter.ConvertError, match="int_rst falls"):
        converter.decode_table(pattern_table(66.0045e-6, first_clock=66), 67.005e-6, VDD, len(PATTERN))
    with pytest.raises(converter.ConvertError, match="int_rst falls"):
        converter.decode_table(pattern_table(68.0045e-6, first_clock=68), 67.005e-6, VDD, len(PATTERN))


def test_reading_without_int_rst_fall_fails():
    table = pattern_table(67.0045e-6)
    table[:, 5] = VDD
    with pytest.raises(reading.ReadingError, match="0 times"):
        converter.decode_table(table, 67.005e-6, VDD, len(PATTERN))


def test_count_mismatch_sums_both_signs():
    results = {"plus": {"logic_count": 10, "bench_count": 8}, "minus": {"logic_count": 3, "bench_count": 5}}
    swapped = {name: {"logic_count": r["bench_count"], "bench_count": r["logic_count"]} for name, r in results.items()}
    assert converter.count_mismatch(results) == 4
    assert converter.count_mismatch(swapped) == 4
    assert converter.count_mismatch({"plus": {"logic_count": -24, "bench_count": -24}}) == 0


def test_supply_current_missing_fails():
    assert converter.supply_current("idd_avg             =  -2.65e-04 from= 6.7e-05 to= 3.2e-04\n") == pytest.approx(2.65e-4)
    with pytest.raises(converter.ConvertError):
        converter.supply_current("no measure here\n")


def test_model_error_has_the_sign_of_the_model():
    assert convert.model_error_pct(1.2645, 1.2520) == pytest.approx(0.9984, abs=1e-4)
    assert convert.model_error_pct(1.2520, 1.2645) == pytest.approx(-0.9885, abs=1e-4)


@pytest.mark.parametrize("gains", [(1.25, 0.0), (0.0, 1.25), (float("nan"), 1.25), (1.25, -1.25)])
def test_model_error_refuses_gains_that_cannot_be_compared(gains):
    with pytest.raises(converter.ConvertError):
        convert.model_error_pct(*gains)


def test_reference_currents_are_the_sources_negated():
    log = "\n".join(["vrefp_avg           =  -1.25e-06 from= 6.7e-05 to= 3.2e-04",
                     "vrefp_max           =  3.0e-05 at= 7e-05", "vrefp_min           =  -4.5e-05 at= 8e-05",
                     "vrefn_avg           =  2.0e-06 from= 6.7e-05 to= 3.2e-04",
                     "vrefn_max           =  5.0e-05 at= 7e-05", "vrefn_min           =  -1.0e-05 at= 8e-05",
                     "vvcm_avg            =  0 from= 6.7e-05 to= 3.2e-04",
                     "vvcm_max            =  1e-06 at= 7e-05", "vvcm_min            =  -2e-06 at= 8e-05"])
    found = converter.reference_currents(log)
    assert found["refp"]["mean"] == pytest.approx(1.25e-6)
    assert found["refp"]["peak"] == pytest.approx(4.5e-5)
    assert found["refn"]["mean"] == pytest.approx(-2.0e-6)
    assert found["refn"]["peak"] == pytest.approx(-5.0e-5)
    assert found["vcm"]["peak"] == pytest.approx(2e-6)
    with pytest.raises(converter.ConvertError, match="vvcm_min"):
        converter.reference_currents(log.replace("vvcm_min", "other"))


def test_reading_deck_measures_every_reference():
    text, _ = converter.reading_deck("plus", 80.0, 128, 1e-9)
    for source in ("vrefp", "vrefn", "vvcm"):
        assert f"i({source})" in text.split("tran 10n")[0]
        for kind in ("avg", "max", "min"):
            assert f"meas tran {source}_{kind} {kind} i({source})" in text
