#!/usr/bin/env python3
# =============================================================================
# headroom.py  smallest saturation margin of the MOP core
# =============================================================================
"""Reads ngspice's device listing (show m : vds vgs vdsat) from the run folder and prints
margin_mv, the least |vds| - |vdsat| over the MOSFETs of the MOP core, and the device that sets it.
Dummies (drain, gate and source on one net, so vds and vgs are both zero) are left out and counted.

Usage: headroom.py [--dir DIR] [--prefix m.xcore.]
"""

import argparse
import os
import sys
from pathlib import Path


class ListingError(Exception):
    pass


def read_listing(path):
    """Device name -> {quantity: value} from the blocks of an ngspice `show` listing."""
    devices = {}
    names = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ListingError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] in ("vds", "vgs", "vdsat"):
            if names is None or len(words) != len(names) + 1:
                raise ListingError(f"{path}:{number}: '{words[0]}' row does not match its device row")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise ListingError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
            for name, value in zip(names, values):
                devices.setdefault(name, {})[words[0]] = value
    return devices


DUMMY_V = 1e-6


def is_dummy(quantities):
    return abs(quantities["vds"]) < DUMMY_V and abs(quantities.get("vgs", 1.0)) < DUMMY_V


def least_margin(devices, prefix):
    """(margin in V, device name, dummies left out) of the device with the least |vds| - |vdsat| under prefix."""
    margins = []
    dummies = 0
    for name, quantities in devices.items():
        if not name.startswith(prefix):
            continue
        if "vds" not in quantities or "vdsat" not in quantities:
            raise ListingError(f"{name} lacks vds or vdsat")
        if is_dummy(quantities):
            dummies += 1
            continue
        margins.append((abs(quantities["vds"]) - abs(quantities["vdsat"]), name))
    if not margins:
        raise ListingError(f"no device under '{prefix}' in the listing")
    return (*min(margins), dummies)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--prefix", default="m.xcore.")
    args = parser.parse_args()
    try:
        margin, name, dummies = least_margin(read_listing(Path(args.dir) / "devices.txt"), args.prefix)
    except ListingError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"least margin at {name}, {dummies} dummies left out")
    print(f"margin_mv = {margin * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
