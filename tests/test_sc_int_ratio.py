# =============================================================================
# test_sc_int_ratio.py  integrator charge ratio for both values of bit
# =============================================================================
import pytest

from benches import sc_int_ratio

DRIFT_V = 0.2e-3


def samples(step_cin, step_cref, start=0.01):
    """Six samples with the null window's drift in every window."""
    values = [start, start + DRIFT_V]
    for step in (step_cin, step_cref):
        values += [values[-1] + 1e-3, values[-1] + 1e-3 + step + DRIFT_V]
    return values


def write(folder, bit, values):
    name = dict(sc_int_ratio.BITS)[bit]
    (folder / name).write_text("".join(f" {k:d} {value:.9e}\n" for k, value in enumerate(values)))


def test_steps_remove_the_drift():
    drift, step_cin, step_cref = sc_int_ratio.steps(samples(0.040, -0.030))
    assert drift == pytest.approx(DRIFT_V)
    assert step_cin == pytest.approx(0.040)
    assert step_cref == pytest.approx(-0.030)


# Bit high: positive input, Cref step opposite. Bit low: negative input, Cref step opposite.
@pytest.mark.parametrize("step_cin,step_cref,expected", [(0.040, -0.040, 1.0), (-0.040, 0.040, 1.0),
                                                         (0.040, -0.0398, 0.995), (-0.040, 0.080, 2.0),
                                                         (0.040, 0.040, -1.0), (-0.040, 0.0, 0.0)])
def test_signed_ratio(step_cin, step_cref, expected):
    assert sc_int_ratio.ratio(step_cin, step_cref) == pytest.approx(expected)


def test_both_bits_read_one(tmp_path):
    write(tmp_path, "high", samples(0.040, -0.0401))
    write(tmp_path, "low", samples(-0.040, 0.0399))
    figures = sc_int_ratio.measure(tmp_path)
    assert figures["ratio_bit_high"] == pytest.approx(1.0025, abs=1e-6)
    assert figures["ratio_bit_low"] == pytest.approx(0.9975, abs=1e-6)
    assert figures["step_cin_low_mv"] == pytest.approx(-40.0)


@pytest.mark.parametrize("bit", ["high", "low"])
def test_reversed_reference_reads_minus_one(tmp_path, bit):
    good = {"high": samples(0.040, -0.040), "low": samples(-0.040, 0.040)}
    good[bit] = {"high": samples(0.040, 0.040), "low": samples(-0.040, -0.040)}[bit]
    for name, values in good.items():
        write(tmp_path, name, values)
    assert sc_int_ratio.measure(tmp_path)["ratio"] == pytest.approx(-1.0)


def test_open_bit_low_path_reads_zero(tmp_path):
    write(tmp_path, "high", samples(0.040, -0.040))
    write(tmp_path, "low", samples(-0.040, 0.0))
    assert sc_int_ratio.measure(tmp_path)["ratio"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.995, 1.002), (1.002, 0.995)])
def test_worst_in_both_orders(first, second):
    assert sc_int_ratio.worst([first, second]) == 0.995


def test_worst_keeps_the_sign():
    assert sc_int_ratio.worst([1.001, -1.0]) == -1.0
    assert sc_int_ratio.worst([1.02, 0.99]) == 1.02


def test_missing_file_fails(tmp_path):
    write(tmp_path, "high", samples(0.040, -0.040))
    with pytest.raises(sc_int_ratio.RatioError, match="missing"):
        sc_int_ratio.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    write(tmp_path, "high", samples(0.040, -0.040))
    (tmp_path / dict(sc_int_ratio.BITS)["low"]).write_text(" 0 1.0e-2\n 1 nan\n")
    with pytest.raises(sc_int_ratio.RatioError):
        sc_int_ratio.measure(tmp_path)
    (tmp_path / dict(sc_int_ratio.BITS)["low"]).write_text(" 0 1.0e-2\n 1 x\n")
    with pytest.raises(sc_int_ratio.RatioError):
        sc_int_ratio.measure(tmp_path)


def test_short_file_fails(tmp_path):
    write(tmp_path, "high", samples(0.040, -0.040))
    write(tmp_path, "low", samples(-0.040, 0.040)[:4])
    with pytest.raises(sc_int_ratio.RatioError, match="4 samples"):
        sc_int_ratio.measure(tmp_path)


def test_no_input_step_fails(tmp_path):
    write(tmp_path, "high", samples(0.040, -0.040))
    write(tmp_path, "low", samples(0.0, 0.040))
    with pytest.raises(sc_int_ratio.RatioError, match="no charge"):
        sc_int_ratio.measure(tmp_path)
