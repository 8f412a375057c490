# =============================================================================
# test_corner.py  corners by name, their model files, the bench clock
# =============================================================================
import subprocess
import sys

import pytest

from coomag import chain, converter, corner


def write(path, text):
    path.write_text(text)
    return path


def test_corners_of_both_files_by_name(tmp_path):
    first = write(tmp_path / "a.toml", '[[corner]]\nname = "tt_27C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    second = write(tmp_path / "b.toml", '[[corner]]\nname = "ff_0C_1v80"\nprocess = "ff"\nvdd = 1.8\ntemp = 0\nres = "low"\ncap = "high"\n'
                   '[[corner]]\nname = "tt_27C_1v80"\nprocess = "ss"\nvdd = 1.6\ntemp = 27\n')
    corners = corner.listed((first, second))
    assert list(corners) == ["tt_27C_1v80", "ff_0C_1v80"]
    assert corners["tt_27C_1v80"].process == "tt"
    assert corner.named("ff_0C_1v80", (first, second)) == corner.Corner("ff_0C_1v80", "ff", 1.8, 0.0, "low", "high")
    with pytest.raises(corner.CornerError, match="the corners are tt_27C_1v80, ff_0C_1v80"):
        corner.named("nokit_27C_1v80", (first, second))


def test_incomplete_or_missing_file_fails(tmp_path):
    broken = write(tmp_path / "a.toml", '[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(corner.CornerError, match="incomplete"):
        corner.listed((broken,))
    with pytest.raises(corner.CornerError, match="cannot read"):
        corner.listed((tmp_path / "none.toml",))


def kit_with(tmp_path, names):
    library = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in names:
        (library / name).parent.mkdir(parents=True, exist_ok=True)
        (library / name).write_text("")
    return tmp_path / "sky130A"


def test_typical_passives_are_the_library_section(tmp_path):
    lines = corner.model_lines(corner.Corner("ss_27C_1v80", "ss", 1.8, 27.0), tmp_path / "kit")
    assert lines == [f".lib {tmp_path}/kit/libs.tech/combined/sky130.lib.spice ss"]


def test_high_passives_take_their_own_files(tmp_path):
    here = corner.Corner("ss_m40C_1v62", "ss", 1.62, -40.0, "high", "low")
    names = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice", "continuous/parameters_cap_low.spice",
             *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             "corners/ss.spice", "corners/ss/specialized_cells.spice", "rescap/res_high__cap_low.spice",
             "rescap/res_high__cap_low__lin.spice"]
    kit = kit_with(tmp_path, names)
    includes = [line.split()[1] for line in corner.model_lines(here, kit) if line.startswith(".include")]
    assert includes == [str(kit / "libs.tech" / "combined" / name) for name in names]
    (kit / "libs.tech" / "combined" / "rescap/res_high__cap_low.spice").unlink()
    with pytest.raises(corner.CornerError, match="res_high__cap_low.spice"):
        corner.model_lines(here, kit)
    with pytest.raises(corner.CornerError, match="not typical, low or high"):
        corner.model_lines(corner.Corner("x", "ss", 1.62, -40.0, "wide", "low"), kit)


def test_chosen_corner_reaches_the_deck_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    here = corner.named("ss_m40C_1v62")
    corner.choose(here)
    try:
        lines = chain.header_and_netlist(chain.EXTRACTED)
    except chain.ChainError as error:
        pytest.fail(f"the extracted leaves are built by make extract before the tests: {error}")
    finally:
        corner.choose(corner.TYPICAL)
    assert ".temp -40" in lines and ".param vdd=1.62" in lines
    assert any(line.endswith("parameters_res_high.spice") for line in lines)


def test_unset_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(chain.ChainError, match="PDK_ROOT is not set"):
        chain.kit_folder()


def test_clock_period_moves_every_instant():
    try:
        chain.set_clock(1e-6 / 1.2)
        instants = chain.decision_instants(70 / 1.2e6 + 5e-9, 3)
        assert instants[0] == pytest.approx((70 + chain.DECISION_PHASE) / 1.2e6)
        assert instants[2] - instants[1] == pytest.approx(1 / 1.2e6)
        assert chain.residual_after_s() == pytest.approx(0.5 / 1.2e6)
        assert "pulse(0 {vdd} 0 2n 2n 4.14667e-07 8.33333e-07)" in chain.bench(128, 0.0, 20e-6)
        with pytest.raises(chain.ChainError, match="outside 0.5 to 2 us"):
            chain.set_clock(3e-6)
    finally:
        chain.set_clock(chain.CLOCK_S)
    assert chain.decision_instants(70e-6 + 5e-9, 1)[0] == pytest.approx((70 + chain.DECISION_PHASE) * 1e-6)


def test_a_long_reading_is_reported_while_it_runs(tmp_path):
    seen = []
    log = tmp_path / "reading.log"
    log.write_text("Reference value :  0.00000e+00 Reference value :  2.5e-06\n")
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.35)"])
    assert converter.wait(process, lambda *figures: seen.append(figures), every_s=0.1, log_path=log, stop_s=1e-5) == 0
    assert len(seen) >= 2
    assert all(wall > 0 for wall, _, _ in seen) and all(cpu is None or cpu >= 0 for _, cpu, _ in seen)
    assert seen[-1][0] > seen[0][0]
    assert seen[0][2] == pytest.approx(0.25)


def test_simulated_time_of_a_missing_or_bare_log(tmp_path):
    assert converter.simulated_s(tmp_path / "none.log") is None
    (tmp_path / "bare.log").write_text("Circuit: reading\n")
    assert converter.simulated_s(tmp_path / "bare.log") is None
