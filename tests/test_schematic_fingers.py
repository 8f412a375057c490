# =============================================================================
# test_schematic_fingers.py  schematics against their extraction, finger by finger
# =============================================================================
from collections import Counter

import pytest

from coomag import chain
from tools import merge_extracted

ROOT = chain.ROOT
DRAWN = sorted(path.stem for path in (ROOT / "layout").glob("*.tcl") if path.stem != "geometry")
SCALE = {"u": 1e-6, "n": 1e-9}


def value(text):
    suffix = text[-1:].lower()
    if suffix in SCALE:
        return merge_extracted.number(text[:-1]) * SCALE[suffix]
    return merge_extracted.number(text)


def bodies(text):
    found, name = {}, None
    for line in merge_extracted.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name].append(line)
    return found


def fingers(cell, library, copies=1):
    """(model, W, L) of every MOSFET finger below `cell`, with its count. A dummy (drain, gate and
    source on one net) is left out, since the schematics do not hold the layout's dummies."""
    count = Counter()
    for line in library[cell]:
        if line.strip()[:1].lower() not in ("x", "m"):
            continue
        name, nets, model, parameters = merge_extracted.split_instance(line.strip())
        times = copies * round(value(parameters.get("m", "1")) * value(parameters.get("mult", "1")))
        if merge_extracted.is_mosfet(model):
            if len(set(nets[:3])) == 1:
                continue
            per_finger = value(parameters["w"]) / value(parameters.get("nf", "1"))
            count[(model.lower(), round(per_finger, 3), round(value(parameters["l"]), 3))] += (
                times * round(value(parameters.get("nf", "1"))))
        elif model.lower() in library:
            count += fingers(model.lower(), library, times)
    return count


@pytest.fixture(scope="module")
def kit_cells():
    path = chain.kit_folder() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    return bodies(path.read_text())


@pytest.mark.parametrize("leaf", DRAWN)
def test_schematic_holds_the_drawn_fingers(leaf, kit_cells):
    extracted = chain.EXTRACTED / f"{leaf}.spice"
    assert extracted.is_file(), f"{extracted} missing; make extract builds it"

    schematic = fingers(leaf, {**kit_cells, **bodies((ROOT / "cells" / f"{leaf}.spice").read_text())})
    drawn = fingers(leaf, bodies(extracted.read_text()))
    differ = {key: (schematic[key], drawn[key]) for key in schematic | drawn if schematic[key] != drawn[key]}
    assert not differ, f"fingers by (model, W, L), as (schematic, layout): {differ}"


def test_one_wide_device_against_its_fingers_is_told_apart():
    library = bodies(
        ".subckt wide a b c\nX0 a b c c sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 m=1\n.ends\n"
        ".subckt drawn a b c\n"
        + "".join(f"X{finger} a b c c sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6\n" for finger in range(6))
        + "X6 c c c c sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6\n.ends\n"
        ".subckt unit a b c\nX0 a b c c sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 m=6\n.ends\n"
        ".subckt top a b c\nX1 a b c unit\n.ends\n")
    assert fingers("wide", library) != fingers("drawn", library)
    assert fingers("top", library) == fingers("drawn", library) == Counter(
        {("sky130_fd_pr__pfet_01v8_lvt", 6.0, 0.35): 6})
