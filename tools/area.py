#!/usr/bin/env python3
# =============================================================================
# area.py  area estimate of the undrawn blocks
# =============================================================================
"""Area of each leaf: measured where the leaf is drawn, else estimated from its schematic.

A drawn leaf's area is LEAF.area_um2 of its last sign-off run (build/signoff/LEAF/report.json).
Passive arrays (poly resistors and MIM capacitors) of an undrawn leaf are taken at PASSIVE_FACTOR
times their outline, and its transistors and cells are scaled by the drawn MOP core's area less its
passives over its transistors' area.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from coomag.chain import LEAVES

ROOT = Path(__file__).resolve().parents[1]
DRAWN = "mop_core"

# Device outlines beyond the drawn W and L, in um: diffusion ends of a MOSFET, the contact heads of
# a poly resistor and the enclosure of a MIM capacitor.
MOS_DIFFUSION_UM = 0.58
RES_WIDTH_UM = 0.8
RES_HEADS_UM = 4.0
MIM_ENCLOSURE_UM = 1.0
# Spacing and dummies of a resistor or capacitor array, an assumed figure
PASSIVE_FACTOR = 1.5


class AreaError(Exception):
    pass


def parameters(line):
    return {key.lower(): float(value) for key, value in re.findall(r"\b(\w+)=([-+0-9.eE]+)", line)}


def lef_sizes(lef_text):
    sizes = {}
    for name, width, height in re.findall(r"MACRO (\S+).*?SIZE ([0-9.]+) BY ([0-9.]+)", lef_text, re.S):
        sizes[name] = float(width) * float(height)
    return sizes


def device_area(line, cell_sizes):
    """Area in um2 of one instance line of a leaf schematic, and whether it is a passive."""
    line = re.sub(r"\s\$\s.*$", "", line)
    model = next((token for token in line.split() if token.startswith("sky130_")), None)
    if model is None:
        raise AreaError(f"no kit device in: {line.strip()}")
    values = parameters(line)
    count = values.get("mf", 1.0) * values.get("mult", 1.0) * values.get("m", 1.0)
    if model.startswith("sky130_fd_sc_"):
        if model not in cell_sizes:
            raise AreaError(f"{model} is not in the cell library's LEF")
        return cell_sizes[model] * count, False
    try:
        width, length = values["w"], values["l"]
    except KeyError:
        raise AreaError(f"no W or L in: {line.strip()}") from None
    if "__nfet" in model or "__pfet" in model:
        return width * (length + 2 * MOS_DIFFUSION_UM) * count, False
    if "__res_" in model:
        return (width + RES_WIDTH_UM) * (length + RES_HEADS_UM) * count, True
    if "__cap_mim" in model:
        return (width + MIM_ENCLOSURE_UM) * (length + MIM_ENCLOSURE_UM) * count, True
    raise AreaError(f"no outline rule for {model}")


def leaf_area(text, cell_sizes):
    """Active and passive device area of one leaf, in um2."""
    active = passive = 0.0
    for line in text.split("\n"):
        if line[:1] in ("X", "x"):
            area, is_passive = device_area(line, cell_sizes)
            if is_passive:
                passive += area
            else:
                active += area
    return active, passive


def estimate(drawn, cell_sizes, cells_dir=ROOT / "cells"):
    """Device area and layout area of every leaf. drawn maps each drawn leaf, the MOP core among
    them, to its measured area; the other leaves' layout figures are estimates."""
    if DRAWN not in drawn:
        raise AreaError(f"the estimate scales by the drawn {DRAWN}, whose area is not given")
    areas = {leaf: leaf_area((Path(cells_dir) / f"{leaf}.spice").read_text(), cell_sizes)
             for leaf in LEAVES if leaf == DRAWN or leaf not in drawn}
    core_active, core_passive = areas[DRAWN]
    factor = (drawn[DRAWN] - PASSIVE_FACTOR * core_passive) / core_active
    if factor <= 1.0:
        raise AreaError(f"the drawn core ({drawn[DRAWN]:.0f} um2) is not larger than its devices")
    devices = {leaf: sum(areas[leaf]) for leaf in areas}
    layout = {leaf: drawn[leaf] if leaf in drawn else areas[leaf][0] * factor + areas[leaf][1] * PASSIVE_FACTOR
              for leaf in LEAVES}
    return devices, layout, factor


def measured(leaf, signoff_dir=ROOT / "build" / "signoff"):
    """LEAF.area_um2 of the leaf's last sign-off run."""
    path = Path(signoff_dir) / leaf / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
        return float(figures[f"{leaf}.area_um2"])
    except (OSError, ValueError, KeyError) as error:
        raise AreaError(f"no {leaf}.area_um2 in {path}: run signoff run signoff/{leaf}.toml ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("drawn", nargs="+", help="the drawn leaves, whose sign-off runs give their areas")
    arguments = parser.parse_args(argv)
    lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    try:
        drawn = {leaf: measured(leaf) for leaf in arguments.drawn}
        devices, layout, factor = estimate(drawn, lef_sizes(lef.read_text()))
    except (AreaError, OSError) as error:
        print(f"area: {error}")
        return 1
    print(f"{'Block':<12s} {'layout (um2)':>13s}")
    for leaf in LEAVES:
        print(f"{leaf:<12s} {layout[leaf]:13.0f}{'  drawn' if leaf in drawn else '  estimate'}")
    print(f"{'total':<12s} {sum(layout.values()):13.0f}")
    print(f"transistor layout factor from the drawn core: {factor:.2f}, passives: {PASSIVE_FACTOR:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
