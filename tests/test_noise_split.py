# =============================================================================
# test_noise_split.py  MOP noise by device group
# =============================================================================
import re

import numpy as np
import pytest

from coomag import chain
from tools import noise_split as split

CORE = (chain.ROOT / "cells" / "mop_core.spice").read_text()
COUNTS = {"main pair": 8, "aux pair": 8, "folding sources": 2, "cascodes": 4, "sinks": 2, "CMFB": 20}
PORTS = {"vdd", "vss", "inp", "inn", "magp", "magn", "auxp", "auxn", "outp", "outn", "vcm", "ib", "sensep", "sensen", "pd"}


def counts(groups):
    found = dict.fromkeys(split.GROUPS, 0)
    for name in groups.values():
        found[name] += 1
    return found


def as_extracted(text):
    """The core as an extraction sees it: devices renumbered, inner nets unnamed, drain and
    source swapped on every MOSFET, and port nets split into labelled pieces."""
    names = {}
    lines, number = [], 0
    for line in split.netlist.logical_lines(text):
        words = line.split()
        if words[0].lower().startswith(".") or "sky130_fd_pr__" not in line:
            lines.append(line)
            continue
        model = next(k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__"))
        nodes = []
        for node in words[1:model]:
            low = node.lower()
            if low in PORTS:
                nodes.append(f"{low}__label{number % 3}xt{number}")
            else:
                nodes.append(names.setdefault(low, f"a_{len(names)}_n{3 * len(names)}#"))
        if "fet" in words[model]:
            nodes[0], nodes[2] = nodes[2], nodes[0]
        lines.append(" ".join([f"X{number}", *nodes, *words[model:]]))
        number += 1
    return "\n".join(lines)


# --- Grouping -------------------------------------------------------------------

def test_schematic_core_groups():
    groups = split.core_groups(split.core_devices(CORE))
    found = counts(groups)
    assert {name: found[name] for name in COUNTS} == COUNTS
    assert groups["xmp0"] == "main pair" and groups["xan3"] == "aux pair"
    assert groups["xmfp3"] == "sinks" and groups["xmfn0"] == "folding sources" and groups["xmfp2"] == "cascodes"
    assert groups["xar0"] == "CMFB" and groups["xmpdp"] == "rest" and groups["xmop0"] == "rest"


def test_renumbered_extraction_gives_the_same_groups():
    found = counts(split.core_groups(split.core_devices(as_extracted(CORE))))
    assert {name: found[name] for name in COUNTS} == COUNTS


def test_device_paths_reach_their_leaf():
    groups = {"xmp0": "main pair"}
    assert split.device_group("m.xmop.xcore.xmp0.msky130_fd_pr__nfet_01v8", groups) == "main pair"
    assert split.device_group("r.xmop.xdac.xlower.xrend0.x0.rbody", groups) == "trim string"
    assert split.device_group("m.xmop.xdac.x12.msky130_fd_pr__pfet_01v8", groups) == "DAC switches"
    assert split.device_group("r.xmop.xfb.x3.rbody", groups) == "feedback network"
    assert split.device_group("rrefp", groups) == "rest"
    with pytest.raises(split.SplitError):
        split.device_group("m.xmop.xcore.x99.msky130_fd_pr__nfet_01v8", groups)


# --- Contributions -----------------------------------------------------------------

def plot(main=1.0, sinks=2.0, total=None):
    frequency = np.array([0.1, 1.0, 10.0, 1e4])
    output = np.hypot(main, sinks) if total is None else total
    ones = np.ones_like(frequency)
    return {
        "frequency": frequency,
        "inoise_spectrum": 1e-9 * ones,
        "onoise_spectrum": output * ones,
        "onoise.m.xmop.xcore.xmp0.msky130_fd_pr__nfet_01v8": main * ones,
        "onoise.m.xmop.xcore.xmp0.msky130_fd_pr__nfet_01v8.1overf": 0.9 * main * ones,
        "onoise.m.xmop.xcore.xmp0.msky130_fd_pr__nfet_01v8.id": 0.4 * main * ones,
        "onoise_r.xmop.xcore.xmfp3.rbody": sinks * ones,
        "onoise_r.xmop.xcore.xmfp3.rbody_thermal": sinks * ones,
    }


GROUPS = {"xmp0": "main pair", "xmfp3": "sinks"}


def test_generators_inside_a_device_are_not_counted_twice():
    totals = split.device_totals(plot())
    assert sorted(totals) == ["m.xmop.xcore.xmp0.msky130_fd_pr__nfet_01v8", "r.xmop.xcore.xmfp3.rbody"]


def test_group_power_at_the_input():
    # 1e-9 A over an output of sqrt(5) V, times 4/gm with gm = 4e-4, refers 1 V at the output to 1e-5/sqrt(5) V
    frequency, powers, group_counts, total = split.split(plot(), GROUPS, 4e-4)
    assert powers["main pair"][1] == pytest.approx(1e-10 / 5, rel=1e-9)
    assert powers["sinks"][1] == pytest.approx(4e-10 / 5, rel=1e-9)
    assert total[1] == pytest.approx(1e-10, rel=1e-9)
    assert group_counts["sinks"] == 1


def test_shares_follow_the_larger_group_in_either_order():
    rows, whole = split.figures(*split.split(plot(main=1.0, sinks=2.0), GROUPS, 4e-4))
    assert split.leading(rows, "flicker") == "sinks"
    assert rows["sinks"]["variance"] / whole["variance"] == pytest.approx(0.8, rel=1e-6)
    rows, _ = split.figures(*split.split(plot(main=2.0, sinks=1.0), GROUPS, 4e-4))
    assert split.leading(rows, "white") == "main pair"


def test_missing_contribution_fails():
    with pytest.raises(split.SplitError, match="add up"):
        split.split(plot(total=3.0), GROUPS, 4e-4)


# --- Raw file -------------------------------------------------------------------------

def write_raw(path, vectors, garble=False):
    names = list(vectors)
    points = len(vectors["frequency"])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines += ["Values:"]
    for point in range(points):
        for k, name in enumerate(names):
            value = "abc" if garble and k == 2 and point == 1 else f"{vectors[name][point]:.15e}"
            lines.append(f" {point}\t{value}" if k == 0 else f"\t{value}")
    path.write_text("\n".join(lines) + "\n")


def test_raw_file_round_trip(tmp_path):
    write_raw(tmp_path / "noise.raw", plot())
    vectors = split.read_raw(tmp_path / "noise.raw")
    assert vectors["onoise_spectrum"] == pytest.approx(np.full(4, np.sqrt(5)))
    assert vectors["frequency"][-1] == pytest.approx(1e4)


def test_garbled_raw_file_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", plot(), garble=True)
    with pytest.raises(split.SplitError, match="not a number"):
        split.read_raw(tmp_path / "noise.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(split.SplitError, match="missing"):
        split.read_raw(tmp_path / "noise.raw")


def test_short_raw_file_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", plot())
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "noise.raw").write_text(re.sub(r"\n[^\n]*\n$", "\n", text))
    with pytest.raises(split.SplitError):
        split.read_raw(tmp_path / "noise.raw")
