# =============================================================================
# test_startup_time.py  start-up time from the supply ramp
# =============================================================================
import numpy as np
import pytest

from benches import startup_time

TIME = np.linspace(0, 100e-6, 10001)
REFERENCE = {"ib_mop": 10e-6, "ib_ota": 10e-6, "i_mop": 280e-6}


def waves(cm_settle, bias_settle, supply_ramp=1e-6, vdd=1.62, ota_settle=0.0):
    supply = np.clip(TIME / supply_ramp, 0, 1) * vdd
    bias = np.where(TIME >= bias_settle, 1.0, 0.0)
    common = np.where(TIME >= cm_settle, 0.90, 0.0)
    ota_common = np.where(TIME >= ota_settle, 0.90, 1.5)
    return {
        "vdd": supply, "outp": common + 0.05, "outn": common - 0.05, "vcm": np.full_like(TIME, 0.90),
        "ib_mop": bias * 10e-6, "ib_ota": bias * 10e-6, "i_mop": bias * 280e-6,
        "ota_outp": ota_common + 0.2, "ota_outn": ota_common - 0.2,
    }


def write(folder, waves_by_name, reference=REFERENCE):
    columns = []
    for name in startup_time.TRANSIENT:
        columns += [TIME, waves_by_name[name]]
    np.savetxt(folder / "startup.data", np.column_stack(columns))
    np.savetxt(folder / "startup_op.data", np.array([[1, reference[name]] for name in startup_time.OPERATING_POINT]).reshape(1, -1))


# --- Known answers --------------------------------------------------------------

def test_time_from_supply_ninety_percent(tmp_path):
    write(tmp_path, waves(cm_settle=20e-6, bias_settle=5e-6))
    assert startup_time.measure(tmp_path, 1.62) == pytest.approx(20e-6 - 0.9e-6, abs=0.02e-6)


def test_dead_bias_with_output_at_vcm_gives_no_time(tmp_path):
    write(tmp_path, waves(cm_settle=3e-6, bias_settle=1.0))
    assert startup_time.measure(tmp_path, 1.62) is None


def test_slow_bias_sets_the_time_in_either_order(tmp_path):
    write(tmp_path, waves(cm_settle=3e-6, bias_settle=40e-6))
    late_bias = startup_time.measure(tmp_path, 1.62)
    write(tmp_path, waves(cm_settle=40e-6, bias_settle=3e-6))
    late_common = startup_time.measure(tmp_path, 1.62)
    assert late_bias == pytest.approx(39.1e-6, abs=0.02e-6)
    assert late_common == pytest.approx(39.1e-6, abs=0.02e-6)


def test_late_ota_common_mode_sets_the_time(tmp_path):
    write(tmp_path, waves(cm_settle=3e-6, bias_settle=3e-6, ota_settle=30e-6))
    assert startup_time.measure(tmp_path, 1.62) == pytest.approx(29.1e-6, abs=0.02e-6)


def test_ota_common_mode_off_by_more_than_20_mv_is_not_settled(tmp_path):
    shape = waves(cm_settle=2e-6, bias_settle=2e-6)
    shape["ota_outn"] = shape["ota_outn"] + 0.05
    write(tmp_path, shape)
    assert startup_time.measure(tmp_path, 1.62) is None


def test_current_off_by_more_than_ten_percent_is_not_settled(tmp_path):
    shape = waves(cm_settle=2e-6, bias_settle=2e-6)
    shape["i_mop"] = shape["i_mop"] * 0.85
    write(tmp_path, shape)
    assert startup_time.measure(tmp_path, 1.62) is None


def test_settling_too_late_to_hold_gives_no_time(tmp_path):
    write(tmp_path, waves(cm_settle=95e-6, bias_settle=2e-6))
    assert startup_time.measure(tmp_path, 1.62) is None


def test_dead_operating_point_gives_no_time(tmp_path):
    write(tmp_path, waves(cm_settle=2e-6, bias_settle=2e-6), {"ib_mop": 0.0, "ib_ota": 10e-6, "i_mop": 280e-6})
    assert startup_time.measure(tmp_path, 1.62) is None


# --- Bad input ------------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    assert startup_time.main(["--dir", str(tmp_path), "--vdd", "1.62"]) == 1


def test_garbled_file_fails(tmp_path):
    write(tmp_path, waves(cm_settle=2e-6, bias_settle=2e-6))
    (tmp_path / "startup.data").write_text("0 1 2\nx y z\n")
    assert startup_time.main(["--dir", str(tmp_path), "--vdd", "1.62"]) == 1


def test_unknown_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path, waves(cm_settle=2e-6, bias_settle=2e-6))
    assert startup_time.main(["--dir", str(tmp_path)]) == 1


def test_supply_that_never_rises_fails(tmp_path):
    shape = waves(cm_settle=2e-6, bias_settle=2e-6)
    shape["vdd"] = shape["vdd"] * 0.5
    write(tmp_path, shape)
    with pytest.raises(startup_time.StartupError, match="never reaches"):
        startup_time.measure(tmp_path, 1.62)
