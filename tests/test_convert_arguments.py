# =============================================================================
# test_convert_arguments.py  main job refuses bad input before simulating
# =============================================================================
import os
import subprocess
import sys
import time

import argparse

import pytest

from benches import convert
from coomag import chain, corner


def main_job(*arguments, env=None):
    start = time.time()
    done = subprocess.run([sys.executable, "-m", "benches.convert", *arguments], cwd=chain.ROOT, capture_output=True, text=True,
                          timeout=60, env=env)
    return done, time.time() - start


@pytest.mark.parametrize("arguments, message", [
    (["--field", "1000"], "outside the full scale"),
    (["--field", "-129"], "outside the full scale"),
    (["--field", "129"], "outside the full scale"),
    (["--field", "128.5"], "outside the full scale"),
    (["--field", "-127.9"], "outside the full scale"),
    (["--field", "nan"], "not a finite number"),
    (["--field", "inf"], "not a finite number"),
    (["--field=-inf"], "not a finite number"),
    (["--field", "50", "--code", "300"], "outside 0 to 255"),
    (["--field", "50", "--code", "-1"], "outside 0 to 255"),
    (["--field", "50", "--clocks", "0"], "the logic's reset length"),
    (["--field", "50", "--clocks", "63"], "the logic's reset length"),
    (["--field", "50", "--clocks", "257"], "its shortest conversion"),
    (["--field", "50", "--corner", "nokit_27C_1v80"], "the corners are tt_27C_1v80, ss_m40C_1v62, ff_125C_1v98"),
    (["--field", "50", "--clock-mhz", "3"], "outside 0.5 to 2 MHz"),
], ids=["field_1000", "field_minus_129", "field_129", "field_128_5", "field_minus_127_9", "nan", "inf", "minus_inf", "code_300", "code_minus_1",
        "clocks_0", "clocks_63", "clocks_257", "unknown_corner", "clock_3_mhz"])
def test_bad_argument_stops_before_any_simulation(tmp_path, arguments, message):
    done, seconds = main_job(*arguments, "--dir", str(tmp_path / "run"))
    assert done.returncode == convert.REFUSED
    assert message in done.stderr
    assert "Run folder" not in done.stdout
    assert not (tmp_path / "run").exists()
    assert seconds < 30


def test_missing_kit_stops_before_any_simulation(tmp_path):
    env = os.environ | {"PDK_ROOT": str(tmp_path / "nokit")}
    done, _ = main_job("--field", "50", "--dir", str(tmp_path / "run"), env=env)
    assert done.returncode == convert.REFUSED
    assert "no sky130A kit" in done.stderr
    assert not (tmp_path / "run").exists()


def test_missing_tool_stops_before_any_simulation(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "python3").symlink_to(sys.executable)
    done, _ = main_job("--field", "50", "--dir", str(tmp_path / "run"), env={"PATH": str(bin_folder)})
    assert done.returncode == convert.REFUSED
    assert "not found on PATH" in done.stderr
    assert not (tmp_path / "run").exists()


def test_unset_kit_root_stops_before_any_build(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done, _ = main_job("--field", "50", "--dir", str(tmp_path / "run"), env=env)
    assert done.returncode == convert.REFUSED
    assert "PDK_ROOT is not set" in done.stderr
    assert "make extract" not in done.stdout + done.stderr
    assert not (tmp_path / "run").exists()


def arguments(**values):
    base = {"field": 50.0, "code": 128, "clocks": 256, "corner": corner.TYPICAL.name, "clock_mhz": 1.0}
    return argparse.Namespace(**(base | values))


def test_full_scale_is_the_typical_gain_s():
    assert convert.FULL_SCALE_MT == pytest.approx(127.8, abs=0.05)
    assert convert.check_arguments(arguments(field=127.8)) == corner.TYPICAL
    assert convert.check_arguments(arguments(field=-127.8)) == corner.TYPICAL


def test_every_listed_corner_is_accepted():
    crossing = convert.check_arguments(arguments(corner="ff_27C_1v80_rchigh"))
    assert (crossing.process, crossing.vdd, crossing.temp, crossing.res, crossing.cap) == ("ff", 1.8, 27.0, "high", "high")
    locked = convert.check_arguments(arguments(corner="ss_m40C_1v62", clock_mhz=1.2))
    assert (locked.process, locked.vdd, locked.temp) == ("ss", 1.62, -40.0)
