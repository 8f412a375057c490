# =============================================================================
# test_tap_check.py  latch-up tap check on drawn and made-up layouts
# =============================================================================
import json
import os
import shutil
import subprocess
import textwrap

import pytest

from coomag import chain

ROOT = chain.ROOT
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
CHECK = ROOT / "tools" / "tap_check.py"
FAULT = ROOT / "tests" / "faults" / "trim_dac_floating_taps.patch"
DRAWN = sorted(path.stem for path in (ROOT / "layout").glob("*.tcl") if path.stem != "geometry")


def run_check(*paths):
    return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, paths)], capture_output=True, text=True,
                          timeout=120)


# --- Made-up layouts -----------------------------------------------------------
# One nfet diffusion at (x, 0) and taps given as (x, y, kind, joined), drawn in um with
# the sky130 layers. A joined tap carries licon, li, mcon and metal1; a floating one stops at li.

MAKER = textwrap.dedent("""
    import json, sys
    import klayout.db as db
    diffusions, taps, nwells, path = json.loads(sys.argv[1])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaf")
    def box(layer, x, y, half):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x - half, y - half, x + half, y + half))
    for x, y in diffusions:
        box((65, 20), x, y, 0.5)
    for x1, y1, x2, y2 in nwells:
        top.shapes(layout.layer(64, 20)).insert(db.DBox(x1, y1, x2, y2))
    for x, y, joined in taps:
        box((65, 44), x, y, 0.3)
        box((66, 44), x, y, 0.085)
        box((67, 20), x, y, 0.2)
        if joined:
            box((67, 44), x, y, 0.085)
            box((68, 20), x, y, 0.17)
    layout.write(path)
""")


def make_gds(path, diffusions=(), taps=(), nwells=()):
    spec = json.dumps([list(diffusions), list(taps), list(nwells), str(path)])
    subprocess.run([PYTHON_EXE, "-c", MAKER, spec], check=True, timeout=60)
    return path


# Reach is measured from the diffusion's farthest point, here its left edge at x = -0.5 um

def test_joined_tap_within_reach_passes(tmp_path):
    # Tap's left edge at 14.3 um, 14.8 um from the far edge
    gds = make_gds(tmp_path / "leaf.gds", diffusions=[(0, 0)], taps=[(14.6, 0, True)])
    done = run_check(gds)
    assert done.returncode == 0, done.stdout
    assert "PASS" in done.stdout


def test_diffusion_beyond_reach_fails(tmp_path):
    # Tap's left edge at 14.7 um, 15.2 um from the far edge though 14.2 um from the near one
    gds = make_gds(tmp_path / "leaf.gds", diffusions=[(0, 0)], taps=[(15.0, 0, True)])
    done = run_check(gds)
    assert done.returncode == 1
    assert f"{gds}: diff 65/20 at " in done.stdout
    assert "is farther than 15 um from a joined ptap" in done.stdout


def test_reach_is_euclidean(tmp_path):
    # 10.5 um in x and in y from the far corner, 14.85 um apart
    near = make_gds(tmp_path / "near.gds", diffusions=[(0, 0)], taps=[(10.3, 10.3, True)])
    assert run_check(near).returncode == 0
    # 10.8 um in x and in y, 15.27 um apart, though each axis is within reach
    far = make_gds(tmp_path / "far.gds", diffusions=[(0, 0)], taps=[(10.6, 10.6, True)])
    assert run_check(far).returncode == 1


def test_one_floating_tap_fails(tmp_path):
    gds = make_gds(tmp_path / "leaf.gds", diffusions=[(0, 0)], taps=[(5.0, 0, True), (-5.0, 0, False)])
    done = run_check(gds)
    assert done.returncode == 1
    failures = [line for line in done.stdout.splitlines() if "not joined" in line]
    assert failures == [f"{gds}: tap 65/44 at (-5.000, 0.000) um is not joined to metal1"]
    assert "diff 65/20" not in done.stdout


def test_floating_tap_near_diffusion_does_not_count(tmp_path):
    gds = make_gds(tmp_path / "leaf.gds", diffusions=[(0, 0)], taps=[(2.0, 0, False), (40.0, 0, True)])
    done = run_check(gds)
    assert done.returncode == 1
    assert "diff 65/20 at (0.000, 0.000) um" in done.stdout


def test_tap_of_the_other_kind_does_not_count(tmp_path):
    # An ntap in an nwell beside the nfet diffusion, and a ptap out of reach
    gds = make_gds(tmp_path / "leaf.gds", diffusions=[(0, 0)], taps=[(4.0, 0, True), (30.0, 0, True)],
                   nwells=[(3.0, -1.0, 5.0, 1.0)])
    done = run_check(gds)
    assert done.returncode == 1
    assert "diff 65/20 at (0.000, 0.000) um is farther than 15 um from a joined ptap" in done.stdout


def test_pfet_needs_an_ntap_of_its_own_nwell(tmp_path):
    # Two nwells, the ntap in the right one only, 4 um from the left one's diffusion
    wells = [(-2.0, -2.0, 2.0, 2.0), (3.0, -2.0, 8.0, 2.0)]
    gds = make_gds(tmp_path / "leaf.gds", diffusions=[(0, 0), (7.0, 0)], taps=[(4.5, 0, True), (0, 10.0, True)],
                   nwells=wells)
    done = run_check(gds)
    assert done.returncode == 1
    lines = [line for line in done.stdout.splitlines() if "diff 65/20" in line]
    assert lines == [f"{gds}: diff 65/20 at (0.000, 0.000) um is farther than 15 um from a joined ntap of its nwell"]


# --- Inputs that must fail -------------------------------------------------------

def test_missing_file_fails(tmp_path):
    done = run_check(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "no such file" in done.stdout


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "leaf.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled")
    done = run_check(gds)
    assert done.returncode != 0
    assert "FAIL" in done.stdout


def test_layout_without_taps_fails(tmp_path):
    gds = make_gds(tmp_path / "leaf.gds", diffusions=[(0, 0)])
    done = run_check(gds)
    assert done.returncode != 0
    assert "no tap" in done.stdout


# --- Drawn leaves ------------------------------------------------------------------

def test_every_drawn_leaf_passes():
    gds = [ROOT / "build" / "layout" / f"{leaf}.gds" for leaf in DRAWN]
    done = run_check(*gds)
    assert done.returncode == 0, done.stdout
    assert done.stdout.count(": PASS") == len(DRAWN)


def test_planted_floating_taps_are_caught(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed, so the planted fault cannot be drawn")
    for folder in ("layout", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tools").mkdir()
    shutil.copy2(ROOT / "tools" / "draw_layout.sh", tmp_path / "tools")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    drawn = subprocess.run(["tools/draw_layout.sh", "trim_dac"], cwd=tmp_path, capture_output=True, text=True,
                           timeout=300)
    assert drawn.returncode == 0, drawn.stderr

    done = run_check(tmp_path / "build" / "layout" / "trim_dac.gds")
    assert done.returncode == 1
    assert "tap 65/44" in done.stdout and "not joined to metal1" in done.stdout
    assert "diff 65/20" in done.stdout
