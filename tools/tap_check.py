#!/usr/bin/env python3
# =============================================================================
# tap_check.py  latch-up taps joined to metal1 and near every diffusion
# =============================================================================
"""Latch-up tap check of drawn GDS files, run with the klayout module ($PYTHON_EXE).

Magic's latch-up rule counts a tap once it is contacted to local interconnect, even when that
island reaches no net. Here a tap counts only when it is joined to metal1 through licon, li and
mcon, and every diffusion must lie within 15 um of such a tap of its own kind: a ptap outside
every nwell, or an ntap of the diffusion's own nwell.

    $PYTHON_EXE tools/tap_check.py [GDS ...]      every build/layout/*.gds when none is given
"""

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
REACH_UM = 15.0

# sky130 GDS layers
NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
METAL1  = (68, 20)

# The disc's polygon lies inside the true circle, so a diffusion passes only when it is at most
# REACH_UM from a tap in every direction (short by under 0.01% between the vertices).
DISC_VERTICES = 256


class TapCheckError(Exception):
    pass


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) == 1:
        return tops[0]
    named = [cell for cell in tops if cell.name == path.stem]
    if len(named) == 1:
        return named[0]
    raise TapCheckError(f"{len(tops)} top cells and none named {path.stem}")


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
              for k in range(DISC_VERTICES)]
    return db.Polygon(points)


def joined_taps(layout, top, layers):
    """Merged tap polygons whose net, through licon, li and mcon, holds metal1.

    Diffusion and poly are left out of the connectivity, because a transistor's channel or a
    resistor body would otherwise join a floating tap to the metal of another net.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {name: l2n.make_layer(layers[name], name) for name in ("tap", "licon", "li", "mcon", "metal1")}
    for lower, upper in (("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "metal1")):
        l2n.connect(conductors[lower])
        l2n.connect(conductors[lower], conductors[upper])
    l2n.connect(conductors["metal1"])
    l2n.extract_netlist()

    joined = db.Region()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return joined
    for net in circuit.each_net():
        taps = l2n.shapes_of_net(net, conductors["tap"], True)
        if taps.is_empty():
            continue
        if not l2n.shapes_of_net(net, conductors["metal1"], True).is_empty():
            joined += taps
    return joined.merged()


def centre(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def check(path):
    """Failure lines and a summary line for one GDS."""
    path = Path(path)
    if not path.is_file():
        raise TapCheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapCheckError(f"unreadable GDS: {str(error).splitlines()[0]}") from None
    top = top_cell(layout, path)
    top.flatten(-1, True)
    dbu = layout.dbu

    layers = {name: layout.layer(*number) for name, number in (
        ("nwell", NWELL), ("diff", DIFF), ("tap", TAP), ("licon", LICON),
        ("li", LI), ("mcon", MCON), ("metal1", METAL1))}
    region = {name: db.Region(top.begin_shapes_rec(index)).merged() for name, index in layers.items()}
    if region["tap"].is_empty():
        raise TapCheckError("no tap (65/44) at all")

    failures = []
    joined = joined_taps(layout, top, layers)
    floating = region["tap"] - joined
    for polygon in floating.each():
        failures.append(f"{path}: tap {TAP[0]}/{TAP[1]} at {centre(polygon.bbox(), dbu)} um "
                        "is not joined to metal1")

    # Reach of the joined taps of each kind
    nwell = region["nwell"]
    reach = disc(REACH_UM / dbu)
    ptap_reach = (joined - nwell).minkowski_sum(reach).merged()
    uncovered = [((region["diff"] - nwell) - ptap_reach, "a joined ptap")]
    for well in nwell.each():
        well_region = db.Region(well)
        ntap_reach = (joined & well_region).minkowski_sum(reach).merged() & well_region
        uncovered.append(((region["diff"] & well_region) - ntap_reach, "a joined ntap of its nwell"))

    far = 0
    for pieces, kind in uncovered:
        for polygon in pieces.merged().each():
            far += 1
            failures.append(f"{path}: diff {DIFF[0]}/{DIFF[1]} at {centre(polygon.bbox(), dbu)} um "
                            f"is farther than {REACH_UM:g} um from {kind}")

    taps = region["tap"].count()
    verdict = "FAIL" if failures else "PASS"
    summary = (f"{path}: {verdict}  {taps} taps, {taps - floating.count()} joined to metal1, "
               f"{region['diff'].count()} diffusions, {far} pieces beyond {REACH_UM:g} um")
    return failures, summary


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    paths = [Path(argument) for argument in arguments]
    if not paths:
        paths = sorted((ROOT / "build" / "layout").glob("*.gds"))
        if not paths:
            print(f"tap_check: no GDS in {ROOT / 'build' / 'layout'}")
            return 2

    status = 0
    for path in paths:
        try:
            failures, summary = check(path)
        except TapCheckError as error:
            print(f"{path}: FAIL  {error}")
            status = 2
            continue
        for line in failures:
            print(line)
        print(summary)
        if failures:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
