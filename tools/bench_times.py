#!/usr/bin/env python3
# =============================================================================
# bench_times.py  time taken by each bench of a sign-off run
# =============================================================================
"""Prints, for each bench of a signoff run folder, its runs and their summed seconds.

A run's seconds span its folder's first and last written file. Every ngspice run has one thread,
so for a deck bench this is close to its CPU time. A command bench that starts several ngspice
runs at once (convert) prints its own CPU figure, which is listed beside.
"""

import re
import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else 0.0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    spec = Path(argv[0] if argv else "build/signoff/mdc") / "spec"
    if not spec.is_dir():
        print(f"bench_times: {spec} is missing", file=sys.stderr)
        return 1
    print(f"{'bench':12s} {'runs':>5s} {'seconds':>9s}  own CPU figure")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        seconds = sum(run_seconds(run) for run in runs)
        cpu = []
        for run in runs:
            log = run / "command.log"
            if log.is_file():
                cpu += re.findall(r"cpu_s_per_clock = (\S+)", log.read_text(errors="replace"))
        extra = f"cpu_s_per_clock {', '.join(cpu)}" if cpu else ""
        print(f"{bench.name:12s} {len(runs):5d} {seconds:9.0f}  {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
