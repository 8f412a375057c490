# =============================================================================
# test_bias_startup_time.py  start-up time of the bias alone
# =============================================================================
import numpy as np
import pytest

from benches import bias_startup_time

TIME = np.linspace(0, 100e-6, 10001)
REFERENCE = {"ib_mop": 10e-6, "ib_ota": 9e-6}


def waves(mop_settle, ota_settle, vdd=1.62, supply_ramp=1e-6):
    return {
        "vdd": np.clip(TIME / supply_ramp, 0, 1) * vdd,
        "ib_mop": np.where(TIME >= mop_settle, REFERENCE["ib_mop"], 0.0),
        "ib_ota": np.where(TIME >= ota_settle, REFERENCE["ib_ota"], 0.0),
    }


def write(folder, shape, reference=REFERENCE):
    columns = []
    for name in bias_startup_time.TRANSIENT:
        columns += [TIME, shape[name]]
    np.savetxt(folder / "bias_startup.data", np.column_stack(columns))
    operating = [[1.62, reference[name]] for name in bias_startup_time.OUTPUTS]
    np.savetxt(folder / "bias_startup_op.data", np.array(operating).reshape(1, -1))


# --- Known answers ------------------------------------------------------------

def test_time_runs_from_the_supply_at_ninety_percent(tmp_path):
    write(tmp_path, waves(mop_settle=20e-6, ota_settle=20e-6))
    assert bias_startup_time.measure(tmp_path, 1.62) == pytest.approx(19.1e-6, abs=0.02e-6)


def test_later_output_sets_the_time_in_either_order(tmp_path):
    write(tmp_path, waves(mop_settle=30e-6, ota_settle=5e-6))
    late_mop = bias_startup_time.measure(tmp_path, 1.62)
    write(tmp_path, waves(mop_settle=5e-6, ota_settle=30e-6))
    late_ota = bias_startup_time.measure(tmp_path, 1.62)
    assert late_mop == pytest.approx(29.1e-6, abs=0.02e-6)
    assert late_ota == pytest.approx(29.1e-6, abs=0.02e-6)


def test_last_exit_from_the_window_counts(tmp_path):
    shape = waves(mop_settle=3e-6, ota_settle=3e-6)
    shape["ib_ota"][(TIME >= 12e-6) & (TIME < 15e-6)] *= 1.2
    write(tmp_path, shape)
    assert bias_startup_time.measure(tmp_path, 1.62) == pytest.approx(14.1e-6, abs=0.02e-6)


def test_window_is_ten_percent(tmp_path):
    shape = waves(mop_settle=2e-6, ota_settle=2e-6)
    shape["ib_mop"] = shape["ib_mop"] * 0.92
    write(tmp_path, shape)
    assert bias_startup_time.measure(tmp_path, 1.62) == pytest.approx(1.1e-6, abs=0.02e-6)
    shape["ib_mop"] = shape["ib_mop"] / 0.92 * 0.88
    write(tmp_path, shape)
    assert bias_startup_time.measure(tmp_path, 1.62) is None


def test_negative_probe_currents_are_timed_the_same(tmp_path):
    shape = waves(mop_settle=20e-6, ota_settle=8e-6)
    shape["ib_mop"], shape["ib_ota"] = -shape["ib_mop"], -shape["ib_ota"]
    write(tmp_path, shape, {name: -value for name, value in REFERENCE.items()})
    assert bias_startup_time.measure(tmp_path, 1.62) == pytest.approx(19.1e-6, abs=0.02e-6)


def test_settling_too_late_to_hold_gives_no_time(tmp_path):
    write(tmp_path, waves(mop_settle=95e-6, ota_settle=2e-6))
    assert bias_startup_time.measure(tmp_path, 1.62) is None


def test_dead_operating_point_gives_no_time(tmp_path):
    write(tmp_path, waves(mop_settle=2e-6, ota_settle=2e-6), {"ib_mop": 1e-9, "ib_ota": 9e-6})
    assert bias_startup_time.measure(tmp_path, 1.62) is None


def test_figure_is_printed_in_microseconds(tmp_path, capsys):
    write(tmp_path, waves(mop_settle=20e-6, ota_settle=20e-6))
    assert bias_startup_time.main(["--dir", str(tmp_path), "--vdd", "1.62"]) == 0
    assert "time_us = 19.100" in capsys.readouterr().out


# --- Bad input ------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    assert bias_startup_time.main(["--dir", str(tmp_path), "--vdd", "1.62"]) == 1


def test_garbled_file_fails(tmp_path):
    write(tmp_path, waves(mop_settle=2e-6, ota_settle=2e-6))
    (tmp_path / "bias_startup.data").write_text("0 1 2\nx y z\n")
    assert bias_startup_time.main(["--dir", str(tmp_path), "--vdd", "1.62"]) == 1


def test_missing_column_fails(tmp_path):
    write(tmp_path, waves(mop_settle=2e-6, ota_settle=2e-6))
    table = np.loadtxt(tmp_path / "bias_startup.data")
    np.savetxt(tmp_path / "bias_startup.data", table[:, :4])
    assert bias_startup_time.main(["--dir", str(tmp_path), "--vdd", "1.62"]) == 1


def test_unknown_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write(tmp_path, waves(mop_settle=2e-6, ota_settle=2e-6))
    assert bias_startup_time.main(["--dir", str(tmp_path)]) == 1


def test_supply_that_never_rises_fails(tmp_path):
    shape = waves(mop_settle=2e-6, ota_settle=2e-6)
    shape["vdd"] = shape["vdd"] * 0.5
    write(tmp_path, shape)
    assert bias_startup_time.main(["--dir", str(tmp_path), "--vdd", "1.62"]) == 1
