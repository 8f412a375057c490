#!/usr/bin/env python3
# =============================================================================
# area.py  area of every drawn leaf from its sign-off run
# =============================================================================
"""Area of each analog leaf, LEAF.area_um2 of its last sign-off run (build/signoff/LEAF/report.json)."""

import argparse
import json
import sys
from pathlib import Path

from coomag.chain import LEAVES

ROOT = Path(__file__).resolve().parents[1]


class AreaError(Exception):
    pass


def measured(leaf, signoff_dir=ROOT / "build" / "signoff"):
    path = Path(signoff_dir) / leaf / "report.json"
    if not path.is_file():
        raise AreaError(f"{leaf}: no sign-off run in {path.parent}")
    try:
        return float(json.loads(path.read_text())["figures"][f"{leaf}.area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AreaError(f"{leaf}: {path} holds no {leaf}.area_um2 ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("leaves", nargs="*", default=list(LEAVES), help="leaves (default: all eight)")
    parser.add_argument("--signoff-dir", default=str(ROOT / "build" / "signoff"))
    arguments = parser.parse_args(argv)
    areas, errors = {}, []
    for leaf in arguments.leaves:
        try:
            areas[leaf] = measured(leaf, arguments.signoff_dir)
        except AreaError as error:
            errors.append(str(error))
    if errors:
        print("area: " + "\narea: ".join(errors), file=sys.stderr)
        print("area: `make area` runs each leaf's sign-off first; by hand, `signoff run signoff/LEAF.toml` for each leaf named",
              file=sys.stderr)
        return 1
    print(f"{'Leaf':<12s} {'area (um2)':>11s}")
    for leaf, value in areas.items():
        print(f"{leaf:<12s} {value:11.0f}")
    print(f"{'total':<12s} {sum(areas.values()):11.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
