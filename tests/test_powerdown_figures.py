# =============================================================================
# test_powerdown_figures.py  power-down current and wake-up time
# =============================================================================
import numpy as np
import pytest

from benches import powerdown_figures as figures

FALL_S = 30.25e-6
STOP_S = 91e-6
REFERENCE = {"ib_mop": 10e-6, "ib_ota": 10e-6, "i_mop": 130e-6}


def time_axis():
    # A fine grid at every clock edge, as the simulator's breakpoints give, and a coarse one between
    edges = np.arange(0, STOP_S, 0.5e-6)
    fine = (edges[:, None] + np.linspace(0, 5e-9, 11)[None, :]).ravel()
    coarse = np.arange(0, STOP_S, 20e-9)
    return np.unique(np.concatenate((fine, coarse, [FALL_S, FALL_S + 2e-9, STOP_S])))


TIME = time_axis()


def waves(wake_s=5e-6, ota_wake_s=None, pd_current=(0.3e-9, 1.5e-9, 0.7e-9), kick=0.0, ota_error=0.0, time=TIME):
    """pd falls at FALL_S; the bias and MOP settle wake_s later, the OTA output common mode
    ota_wake_s later. kick adds a 1 ns spike of that size to the OTA common mode at every edge."""
    on = time >= FALL_S + wake_s
    ota_on = time >= FALL_S + (wake_s if ota_wake_s is None else ota_wake_s)
    since_edge = np.mod(time, 0.5e-6)
    spike = np.where(since_edge < 1e-9, kick, 0.0)
    ota_common = np.where(ota_on, 0.90 + ota_error, 0.30) + spike
    powered = time < FALL_S
    return {
        "pd": np.where(powered, 1.8, 0.0),
        "outp": np.full_like(time, 0.95), "outn": np.full_like(time, 0.85), "vcm": np.full_like(time, 0.90),
        "ota_outp": ota_common + 0.1, "ota_outn": ota_common - 0.1,
        "ib_mop": np.where(on, 10e-6, 0.0), "ib_ota": np.where(on, 10e-6, 0.0),
        "i_bias": np.where(powered, pd_current[0], 30e-6),
        "i_mop": np.where(powered, pd_current[1], np.where(on, 130e-6, 20e-6)),
        "i_mod": np.where(powered, pd_current[2], 90e-6),
    }


def write(folder, shape, reference=REFERENCE, time=TIME):
    columns = []
    for name in figures.TRANSIENT:
        columns += [time, shape[name]]
    np.savetxt(folder / "powerdown.data", np.column_stack(columns))
    np.savetxt(folder / "powerdown_op.data", np.array([[1, reference[name]] for name in figures.OPERATING_POINT]).reshape(1, -1))


# --- Power-down current --------------------------------------------------------------

def test_current_is_the_sum_of_the_branches(tmp_path):
    write(tmp_path, waves(pd_current=(0.2e-6, 0.3e-6, 0.1e-6)))
    current, shares, _, _ = figures.measure(tmp_path)
    assert current == pytest.approx(0.6e-6, rel=1e-6)
    assert shares["i_mop"] == pytest.approx(0.3e-6, rel=1e-6)


def test_switching_spikes_count_by_their_charge(tmp_path):
    # 20 nA standing, plus 1 uA for 10 ns after each of two edges a clock: 20 fC a clock, 20 nA more
    edges = np.arange(0, STOP_S, 0.5e-6)
    corners = (edges[:, None] + np.array([1e-12, 2e-12, 10e-9, 10e-9 + 1e-12])).ravel()
    time = np.unique(np.concatenate((TIME, corners)))
    since_edge = time - edges[np.searchsorted(edges, time + 0.5e-12, side="right") - 1]
    shape = waves(pd_current=(0.0, 20e-9, 0.0), time=time)
    shape["i_mod"] = np.where((time < FALL_S) & (since_edge > 1.5e-12) & (since_edge < 10.0005e-9), 1e-6, 0.0)
    write(tmp_path, shape, time=time)
    current, _, _, _ = figures.measure(tmp_path)
    assert current == pytest.approx(40e-9, rel=0.01)


def test_current_after_pd_falls_is_left_out(tmp_path):
    write(tmp_path, waves(pd_current=(0.0, 1e-9, 0.0)))
    current, _, _, _ = figures.measure(tmp_path)
    assert current == pytest.approx(1e-9, rel=1e-6)


def test_drifting_current_has_no_figure(tmp_path):
    shape = waves()
    shape["i_mod"] = np.where(TIME < FALL_S, 1e-6 * TIME / FALL_S, 90e-6)
    write(tmp_path, shape)
    with pytest.raises(figures.PowerdownError, match="not settled"):
        figures.measure(tmp_path)


# --- Wake-up ----------------------------------------------------------------------------

def test_wake_time_from_the_fall_of_pd(tmp_path):
    write(tmp_path, waves(wake_s=5.5e-6))
    _, _, seconds, _ = figures.measure(tmp_path)
    # Settled from 35.75 us, so the first whole settled clock starts at 36 us
    assert seconds == pytest.approx(36e-6 - FALL_S, abs=2e-9)


def test_late_window_sets_the_time_in_either_order(tmp_path):
    write(tmp_path, waves(wake_s=3e-6, ota_wake_s=20e-6))
    late_ota = figures.measure(tmp_path)[2]
    write(tmp_path, waves(wake_s=20e-6, ota_wake_s=3e-6))
    late_bias = figures.measure(tmp_path)[2]
    assert late_ota == pytest.approx(51e-6 - FALL_S, abs=2e-9)
    assert late_bias == pytest.approx(51e-6 - FALL_S, abs=2e-9)


def test_nanosecond_kicks_do_not_unsettle_a_clock(tmp_path):
    write(tmp_path, waves(wake_s=5.5e-6, kick=0.03, ota_error=0.015))
    assert figures.measure(tmp_path)[2] == pytest.approx(36e-6 - FALL_S, abs=2e-9)


def test_common_mode_off_by_more_than_20_mv_gives_no_time(tmp_path):
    write(tmp_path, waves(ota_error=0.025))
    _, _, seconds, missed = figures.measure(tmp_path)
    assert seconds is None
    assert "OTA output common mode +25.0 mV" in missed[0]


def test_current_off_by_more_than_ten_percent_gives_no_time(tmp_path):
    write(tmp_path, waves(), {"ib_mop": 10e-6, "ib_ota": 10e-6, "i_mop": 150e-6})
    assert figures.measure(tmp_path)[2] is None


def test_settling_too_late_to_hold_gives_no_time(tmp_path):
    write(tmp_path, waves(wake_s=52e-6))
    assert figures.measure(tmp_path)[2] is None


def test_dead_operating_point_gives_no_time(tmp_path):
    write(tmp_path, waves(), {"ib_mop": 0.0, "ib_ota": 10e-6, "i_mop": 130e-6})
    _, _, seconds, missed = figures.measure(tmp_path)
    assert seconds is None and "dead state" in missed[0]


# --- Bad input --------------------------------------------------------------------------------

def test_pd_that_never_falls_fails(tmp_path):
    shape = waves()
    shape["pd"] = np.full_like(TIME, 1.8)
    write(tmp_path, shape)
    with pytest.raises(figures.PowerdownError, match="no power-down"):
        figures.measure(tmp_path)


def test_rising_pd_fails(tmp_path):
    shape = waves()
    shape["pd"] = 1.8 - shape["pd"]
    write(tmp_path, shape)
    with pytest.raises(figures.PowerdownError):
        figures.measure(tmp_path)


def test_missing_table_fails(tmp_path, capsys):
    write(tmp_path, waves())
    (tmp_path / "powerdown.data").unlink()
    assert figures.main(["--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, capsys):
    write(tmp_path, waves())
    (tmp_path / "powerdown_op.data").write_text("1.8 nan 1.8\n")
    assert figures.main(["--dir", str(tmp_path)]) == 1
    assert "wake_us" not in capsys.readouterr().out


def test_main_prints_both_figures(tmp_path, capsys):
    write(tmp_path, waves(wake_s=5.5e-6))
    assert figures.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pd_current_ua = 0.00250" in out
    assert "wake_us = 5.750" in out
