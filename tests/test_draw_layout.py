# =============================================================================
# test_draw_layout.py  a failed drawing keeps the last good GDS
# =============================================================================
import os
import subprocess

from coomag import chain

DRAW = chain.ROOT / "tools" / "draw_layout.sh"
GOOD = b"last good GDS"


def draw(folder, script, env):
    (folder / "layout").mkdir()
    (folder / "layout" / "leaf.tcl").write_text(script)
    (folder / "build" / "layout").mkdir(parents=True)
    (folder / "build" / "layout" / "leaf.gds").write_bytes(GOOD)
    return subprocess.run([str(DRAW), "leaf"], cwd=folder, capture_output=True, text=True, timeout=120, env=env)


def test_missing_kit_keeps_the_last_gds(tmp_path):
    done = draw(tmp_path, "quit -noprompt\n", os.environ | {"PDK_ROOT": str(tmp_path / "nokit")})
    assert done.returncode != 0
    assert "no sky130A kit" in done.stderr
    assert (tmp_path / "build" / "layout" / "leaf.gds").read_bytes() == GOOD


def test_script_error_keeps_the_last_gds_and_prints_it(tmp_path):
    done = draw(tmp_path, "no_such_command 1 2\ngds write build/layout/leaf.gds\nquit -noprompt\n", os.environ)
    assert done.returncode != 0
    assert "no_such_command" in done.stderr
    assert (tmp_path / "build" / "layout" / "leaf.gds").read_bytes() == GOOD


def test_unset_kit_root_keeps_the_last_gds(tmp_path):
    env = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAGICRC")}
    done = draw(tmp_path, "quit -noprompt\n", env)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
    assert (tmp_path / "build" / "layout" / "leaf.gds").read_bytes() == GOOD
