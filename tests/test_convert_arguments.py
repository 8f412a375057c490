# =============================================================================
# test_convert_arguments.py  main job refuses bad input before simulating
# =============================================================================
import os
import subprocess
import sys
import time

import pytest

from coomag import chain



def main_job(*arguments, env=None):
    start = time.time()
    done = subprocess.run([sys.executable, "-m", "benches.convert", *arguments], cwd=chain.ROOT, capture_output=True, text=True,
                          timeout=60, env=env)
    return done, time.time() - start


@pytest.mark.parametrize("arguments, message", [
    (["--field", "1000"], "outside the full scale"),
    (["--field", "-129"], "outside the full scale"),
    (["--field", "129"], "outside the full scale"),
    (["--field", "nan"], "not a finite number"),
    (["--field", "inf"], "not a finite number"),
    (["--field=-inf"], "not a finite number"),
    (["--field", "50", "--code", "300"], "outside 0 to 255"),
    (["--field", "50", "--code", "-1"], "outside 0 to 255"),
    (["--field", "50", "--clocks", "0"], "the logic's reset length"),
    (["--field", "50", "--clocks", "63"], "the logic's reset length"),
    (["--field", "50", "--clocks", "257"], "its shortest conversion"),
], ids=["field_1000", "field_minus_129", "field_129", "nan", "inf", "minus_inf", "code_300", "code_minus_1",
        "clocks_0", "clocks_63", "clocks_257"])
def test_bad_argument_stops_before_any_simulation(tmp_path, arguments, message):
    done, seconds = main_job(*arguments, "--dir", str(tmp_path / "run"))
    assert done.returncode != 0
    assert message in done.stdout
    assert "Run folder" not in done.stdout
    assert not (tmp_path / "run").exists()
    assert seconds < 30


def test_missing_kit_stops_before_any_simulation(tmp_path):
    env = os.environ | {"PDK_ROOT": str(tmp_path / "nokit")}
    done, _ = main_job("--field", "50", "--dir", str(tmp_path / "run"), env=env)
    assert done.returncode != 0
    assert "no sky130A kit" in done.stdout
    assert not (tmp_path / "run").exists()


def test_missing_tool_stops_before_any_simulation(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "python3").symlink_to(sys.executable)
    done, _ = main_job("--field", "50", "--dir", str(tmp_path / "run"), env={"PATH": str(bin_folder)})
    assert done.returncode != 0
    assert "not found on PATH" in done.stdout
    assert not (tmp_path / "run").exists()
