#!/usr/bin/env python3
# =============================================================================
# noise_split.py  MOP noise by device group, doc/records/noise-split.md
# =============================================================================
"""Runs .noise of the MOP with its network and the trim DAC at code 128 at tt, with every drawn
leaf from its extraction, and writes doc/records/noise-split.md: each device group's share of
the input-referred noise at 1 Hz, at 10 kHz and over one 65536-sample conversion."""

import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from coomag import chain, netlist, sensor
from model import blocks, noise
from model.parameters import SENSOR_V_MT
from tools import records

FLICKER_HZ = 1.0
WHITE_HZ = 10e3
SAMPLES = 65536
POINTS_PER_DECADE = 10
SUM_TOLERANCE = 0.01
COMMAND = "make noise-split RUN=name"
MOP_LEAVES = {"xmop.xcore": "mop_core", "xmop.xfb": "mop_fb", "xmop.xdac": "trim_dac", "xbias": "bias"}
RAILS = {"vdd", "vss", "0"}
GROUPS = ("main pair", "aux pair", "folding sources", "cascodes", "sinks", "CMFB", "trim string", "DAC switches",
          "feedback network", "rest")
FOLDED_CASCODE = ("folding sources", "cascodes", "sinks")


class SplitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck and run
# -----------------------------------------------------------------------------

def deck(core):
    low, high = blocks.NOISE_BAND_HZ
    # KLU breaks .noise, so the default solver stays. The summary count of 1 keeps every
    # device's own contribution at every frequency.
    control = f"""
op
let gm_sum = {blocks.gm_expression(core)}
print gm_sum
noise v(outp,outn) isens dec {POINTS_PER_DECADE} {low:g} {high:g} 1
setplot noise1
set filetype=ascii
write noise_split.raw
"""
    lines = ["MOP noise contributions at the sensor input, trim at code 128", *chain.header_and_netlist(core),
             f'.include "{chain.ROOT}/cells/mop.spice"']
    return "\n".join(lines) + "\n" + blocks.SUPPLIES + "\n.control\n" + control.strip() + "\n.endc\n.end\n"


def run(folder, core):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        chain.run(deck(core), folder, "noise_split")
    except (chain.ChainError, OSError) as error:
        raise SplitError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (folder / "sim.time").write_text(f"{time.monotonic() - started:.2f} {cpu_s:.2f} 0\n")
    (folder / "netlist").write_text(netlist_words(core) + "\n")
    (folder / "leaves.spice").write_text(chain.netlist_text(core))


# -----------------------------------------------------------------------------
# ngspice's ASCII raw file
# -----------------------------------------------------------------------------

def read_raw(path):
    """{vector: values} from an ASCII raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SplitError(f"{path} is not an ASCII raw file") from None
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if words:
            numbers.append(words[-1])
    try:
        table = np.array(numbers, dtype=float)
    except ValueError:
        raise SplitError(f"{path} holds a value that is not a number") from None
    if table.size != count * points or not np.all(np.isfinite(table)):
        raise SplitError(f"{path} holds {table.size} finite values, not {count} vectors of {points} points")
    table = table.reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def device_totals(vectors):
    """Each noisy device's own output density, by device name (m.xmop.xcore.xmp0.msky130_...,
    r.xmop.xfb.xr1p0.rbody, rrefp). A generator inside a device is its name plus '.' or '_' and a
    suffix, and is left out, because the device's total already holds it."""
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    parts = set()
    for name in names:
        for separator in (".", "_"):
            head, _, tail = name.rpartition(separator)
            if head in names and "." not in tail:
                parts.add(name)
    totals = {}
    for name in names - parts:
        device = name[len("onoise"):]
        if device[:1] not in "._":
            raise SplitError(f"{name} is no device contribution")
        totals[device[1:].lower()] = vectors[name]
    if not totals:
        raise SplitError("the noise plot holds no device contribution")
    return totals


# -----------------------------------------------------------------------------
# Grouping by nets
# -----------------------------------------------------------------------------

def net(name):
    """A net's name without the piece suffix that a resistance extraction adds (inp__label3xt0)."""
    return name.lower().split("__")[0]


def core_devices(text):
    """{instance: (kind, nets)} of mop_core, kind 'mos', 'res' or other, nets in the cell's own names."""
    try:
        body = netlist.subcircuit(text, "mop_core")
    except netlist.NetlistError as error:
        raise SplitError(str(error)) from None
    devices = {}
    for line in body:
        words = line.split()
        model = next((k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        kind = words[model].lower()
        kind = "mos" if "fet" in kind else "res" if "res" in kind else "other"
        devices[words[0].lower()] = (kind, [net(word) for word in words[1:model]])
    if not devices:
        raise SplitError("mop_core holds no kit device")
    return devices


def core_groups(devices):
    """Group of each mop_core instance, found from the nets that it touches."""
    mos = {name: nets for name, (kind, nets) in devices.items() if kind == "mos"}
    group = {name: "rest" for name in devices}

    def channel(name):
        return {mos[name][0], mos[name][2]}

    def free():
        return [name for name in mos if group[name] == "rest"]

    for name in free():
        gate = mos[name][1]
        if channel(name) & {"magp", "magn"} and gate in ("inp", "inn"):
            group[name] = "main pair"
        elif channel(name) & {"magp", "magn"} and gate in ("auxp", "auxn"):
            group[name] = "aux pair"

    # Folding sources and p-cascodes on the drains, then the n-cascodes and sinks below the first stage
    first = set()
    for name in free():
        if channel(name) & {"magp", "magn"}:
            group[name] = "folding sources" if channel(name) & RAILS else "cascodes"
            first |= channel(name) - {"magp", "magn"} - RAILS
    sinks = set()
    for name in free():
        if channel(name) & first and not channel(name) & RAILS:
            group[name] = "cascodes"
            sinks |= channel(name) - first
    for name in free():
        if channel(name) & sinks and channel(name) & RAILS:
            group[name] = "sinks"

    # Sense pairs, and every device that shares a channel net with them
    cmfb = set()
    for name in free():
        if mos[name][1] in ("vcm", "sensep", "sensen"):
            group[name] = "CMFB"
            cmfb |= channel(name) - RAILS
    grown = True
    while grown:
        grown = False
        for name in free():
            if channel(name) & cmfb:
                group[name] = "CMFB"
                cmfb |= channel(name) - RAILS
                grown = True
    return group


def device_group(device, core_group):
    """Group of one device of the noise plot, by its instance path."""
    kind, _, path = device.partition(".")
    if not path:
        return "rest"
    for prefix, leaf in MOP_LEAVES.items():
        if path.startswith(prefix + "."):
            instance = path[len(prefix) + 1:].split(".")[0]
            if leaf == "mop_core":
                if instance not in core_group:
                    raise SplitError(f"{device} is no instance of mop_core's netlist")
                return core_group[instance]
            if leaf == "mop_fb":
                return "feedback network"
            if leaf == "trim_dac":
                return "trim string" if kind == "r" else "DAC switches" if kind == "m" else "rest"
    return "rest"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def split(vectors, core_group, gm_sum):
    """Per group: device count and input-referred power density (V^2/Hz at the MOP input) over
    frequency, with the frequencies and the total."""
    frequency = vectors["frequency"]
    totals = device_totals(vectors)
    output = vectors["onoise_spectrum"]
    if np.any(output <= 0) or not gm_sum > 0:
        raise SplitError("the output noise or the pair's gm is not positive")
    to_input = (vectors["inoise_spectrum"] / output * 4 / gm_sum) ** 2
    powers = {name: np.zeros_like(frequency) for name in GROUPS}
    counts = dict.fromkeys(GROUPS, 0)
    for device, density in totals.items():
        name = device_group(device, core_group)
        powers[name] += density ** 2 * to_input
        counts[name] += 1
    total = output ** 2 * to_input
    summed = sum(powers.values())
    if np.max(np.abs(summed / total - 1)) > SUM_TOLERANCE:
        raise SplitError(f"the devices' contributions add up to {np.max(summed / total):.3f} of the total output noise")
    return frequency, powers, counts, total


def at(frequency, power, hz):
    k = int(np.argmin(np.abs(np.log(frequency / hz))))
    if abs(frequency[k] / hz - 1) > 1e-6:
        raise SplitError(f"the sweep has no point at {hz:g} Hz")
    return float(power[k])


def conversion_variance(frequency, power, clock_s=chain.CLOCK_S):
    if not np.any(power > 0):
        return 0.0
    return float(noise.spectrum_variance(frequency, np.sqrt(np.maximum(power, 1e-60)), SAMPLES, clock_s))


def figures(frequency, powers, counts, total):
    rows = {}
    whole = {"flicker": at(frequency, total, FLICKER_HZ), "white": at(frequency, total, WHITE_HZ),
             "variance": conversion_variance(frequency, total)}
    for name in GROUPS:
        rows[name] = {"devices": counts[name], "flicker": at(frequency, powers[name], FLICKER_HZ),
                      "white": at(frequency, powers[name], WHITE_HZ), "variance": conversion_variance(frequency, powers[name])}
    return rows, whole


def leading(rows, key):
    return max(rows, key=lambda name: rows[name][key])


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def netlist_words(core):
    drawn = [leaf for leaf in chain.LEAVES if leaf in chain.drawn_leaves()] if core is not None else []
    return "schematic, " + ", ".join(drawn) + " extracted" if drawn else "schematic, every leaf"


def record(rows, whole, run, commit_text, netlist, wall_s, cpu_s):
    def density(power):
        return f"{np.sqrt(power) * 1e9:.1f}"

    def share(part, all_):
        return f"{100 * part / all_:.1f}"

    table = []
    for name in GROUPS:
        row = rows[name]
        table.append([name, row["devices"], density(row["flicker"]), share(row["flicker"], whole["flicker"]),
                      density(row["white"]), share(row["white"], whole["white"]), share(row["variance"], whole["variance"]),
                      f"{np.sqrt(row['variance']) / SENSOR_V_MT:.3f}"])
    table.append(["all", sum(row["devices"] for row in rows.values()), density(whole["flicker"]), "100",
                  density(whole["white"]), "100", "100", f"{np.sqrt(whole['variance']) / SENSOR_V_MT:.3f}"])
    flicker, white, band = leading(rows, "flicker"), leading(rows, "white"), leading(rows, "variance")
    folded = {key: sum(rows[name][key] for name in FOLDED_CASCODE) for key in ("flicker", "white", "variance")}

    lines = [records.first_line("tools/noise_split.py", "noise-split"), "",
             f"# MOP noise by device group, run {run}", "",
             "The MOP was run in .noise at tt with its feedback network, the bias block and the trim DAC at",
             "code 128, and every device's own contribution to the output noise was kept. Each contribution",
             "is referred to the MOP input through the sensor's scale (the input current over gm_sum/4), so",
             "the shares below are shares of the input-referred noise power. The noise of a clocked circuit",
             "is an estimate from .noise.", "",
             "Devices are grouped by the nets that they touch, since an extraction renumbers them. The main",
             "and aux pairs have their gates on inp/inn or auxp/auxn and a drain on magp/magn. The folded",
             "cascode is split into the folding sources (magp/magn to a rail), the cascodes (the p-cascodes",
             "from magp/magn to the first-stage outputs and the n-cascodes below those) and the sinks under",
             "the n-cascodes. The CMFB is the sense pairs (gates on vcm or the sensed outputs) and every",
             "device that shares a channel net with them, the aux replica included. The trim string is the",
             "DAC's resistors, the DAC switches are its MOSFETs (decoder included), and the rest holds the",
             "core's bias and tails, the output stages, the nulling resistors, the bias block and the",
             "bench's reference resistors.", ""]
    lines += records.facts(run, commit_text, netlist, COMMAND, wall_s, cpu_s)
    lines += ["", "Each group's input-referred density and share at 1 Hz and 10 kHz, its share of the variance of",
              "one 65536-sample conversion (the average of 65536 samples at 1 MHz, 0.1 Hz to 10 kHz) and its",
              "rms over that conversion in field terms (12.4 uV/mT) are given in the table below. Elements",
              "counts the noise sources of the netlist, so every finger of a drawn device and every wiring",
              "resistance of a resistance extraction counts once.", ""]
    lines += records.table(["Group", "Elements", "1 Hz (nV/rtHz)", "1 Hz share (%)", "10 kHz (nV/rtHz)",
                            "10 kHz share (%)", "Conversion share (%)", "Conversion rms (mT)"], table)
    lines += ["", f"The largest share of the white floor at 10 kHz comes from the {white} ({share(rows[white]['white'], whole['white'])}%),",
              f"the largest share of the flicker at 1 Hz from the {flicker} ({share(rows[flicker]['flicker'], whole['flicker'])}%),",
              f"and the largest share of a conversion's variance from the {band} ({share(rows[band]['variance'], whole['variance'])}%).",
              f"The folded cascode as a whole holds {share(folded['flicker'], whole['flicker'])}% at 1 Hz,",
              f"{share(folded['white'], whole['white'])}% at 10 kHz and {share(folded['variance'], whole['variance'])}% of a conversion's variance."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--run", required=True)
    parser.add_argument("--schematic", action="store_true", help="every leaf from its schematic")
    parser.add_argument("--record-only", action="store_true", help="write the record from the folder's last run")
    arguments = parser.parse_args(argv)
    core = None if arguments.schematic else chain.EXTRACTED
    folder = Path(arguments.folder)
    try:
        commit_text = records.commit(folder)
        if not arguments.record_only:
            run(folder, core)
        wall_s, cpu_s = records.times([folder / "sim.time"])
        log = (folder / "noise_split.log").read_text(errors="replace")
        gm_sum = blocks.printed(log, ["gm_sum"])["gm_sum"]
        core_group = core_groups(core_devices((folder / "leaves.spice").read_text()))
        frequency, powers, counts, total = split(read_raw(folder / "noise_split.raw"), core_group, gm_sum)
        rows, whole = figures(frequency, powers, counts, total)
        lines = record(rows, whole, arguments.run, commit_text, (folder / "netlist").read_text().strip(), wall_s, cpu_s)
    except (SplitError, records.RecordError, chain.ChainError, blocks.BlockError, sensor.SensorError,
            subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    records.write(arguments.output, lines)
    print(f"noise_split: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
