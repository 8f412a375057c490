#!/usr/bin/env python3
# =============================================================================
# merge_extracted.py  parallel fingers and capacitors of an extraction merged
# =============================================================================
"""Writes build/merged/LEAF.spice from build/extracted/LEAF.spice with every set of parallel MOSFET
fingers as one instance and every set of parallel capacitors as one.

Fingers are parallel when they share model, W, L, gate, bulk, every other parameter and the pair of
drain and source nets in either order. The kit's models are binned by each instance's own W, so a
set of n fingers keeps W per finger and becomes m=n, with the junction areas and perimeters added up
on the net where each sits and divided by n. Fingers of two widths stay two instances. Resistors,
subcircuit calls and the .subckt line are copied unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their + continuations joined, comments and blank lines left as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].lstrip().startswith("*"):
                raise MergeError(f"continuation with nothing to continue: {line.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{text!r} is not a plain number") from None


def split_instance(line):
    """Name, nets, model and parameters (name to text) of an X or M line."""
    tokens = line.split("$")[0].split()
    positional = [token for token in tokens if "=" not in token]
    parameters = {}
    for token in tokens[len(positional):]:
        if "=" not in token:
            raise MergeError(f"a net after the parameters: {line.strip()}")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    if len(positional) < 3:
        raise MergeError(f"an instance with no nets: {line.strip()}")
    return positional[0], positional[1:-1], positional[-1], parameters


def is_mosfet(model):
    return re.search(r"[np]fet", model.lower()) is not None


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------

class Mosfet:
    def __init__(self, name, nets, model, parameters):
        missing = [key for key in SUMMED + ("w", "l") if key not in parameters]
        if missing:
            raise MergeError(f"{name} lacks {', '.join(missing)}")
        if number(parameters.get("m", "1")) != 1 or number(parameters.get("mult", "1")) != 1:
            raise MergeError(f"{name} already carries a multiplier")
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.width = number(parameters["w"])
        self.fingers = 1
        self.sums = {key: number(parameters[key]) for key in SUMMED}
        self.others = {key: value for key, value in parameters.items() if key not in SUMMED + ("w", "m", "mult")}

    def key(self):
        return (self.model, self.width, self.gate, self.bulk, frozenset((self.drain, self.source)),
                tuple(sorted(self.others.items())))

    def absorb(self, other):
        """Adds a parallel finger. A finger drawn the other way round brings its drain junction to our source."""
        swapped = other.drain != self.drain
        self.fingers += 1
        for key in SUMMED:
            self.sums[key] += other.sums[SWAPPED.get(key, key) if swapped else key]

    def line(self):
        parameters = [f"{key}={value}" for key, value in self.others.items()]
        parameters += [f"w={self.width:.6g}"]
        parameters += [f"{key}={self.sums[key] / self.fingers:.6g}" for key in SUMMED]
        parameters += [f"m={self.fingers}"]
        return " ".join([self.name, self.drain, self.gate, self.source, self.bulk, self.model, *parameters])


def capacitor(line):
    tokens = line.split("$")[0].split()
    if len(tokens) != 4:
        raise MergeError(f"a capacitor that is not NAME A B VALUE: {line.strip()}")
    return tokens[0], tokens[1], tokens[2], number(tokens[3])


def merge_body(lines):
    """Merged lines of one subcircuit body, with the counts of MOSFETs and capacitors before and after."""
    mosfets, capacitors, others = {}, {}, []
    counts = {"mosfets_before": 0, "capacitors_before": 0}
    for line in lines:
        stripped = line.strip()
        first = stripped[:1].lower()
        if first in ("x", "m"):
            name, nets, model, parameters = split_instance(stripped)
            if is_mosfet(model):
                if len(nets) != 4:
                    raise MergeError(f"{name} has {len(nets)} nets, not four")
                device = Mosfet(name, nets, model, parameters)
                counts["mosfets_before"] += 1
                if device.key() in mosfets:
                    mosfets[device.key()].absorb(device)
                else:
                    mosfets[device.key()] = device
                continue
        if first == "c":
            name, a, b, farads = capacitor(stripped)
            counts["capacitors_before"] += 1
            pair = tuple(sorted((a, b)))
            if pair in capacitors:
                capacitors[pair][1] += farads
            else:
                capacitors[pair] = [name, farads]
            continue
        others.append(line)

    body = [device.line() for device in mosfets.values()] + others
    body += [f"{name} {a} {b} {farads:.6g}" for (a, b), (name, farads) in capacitors.items()]
    counts["mosfets_after"] = len(mosfets)
    counts["capacitors_after"] = len(capacitors)
    return body, counts


def merge(text):
    """The merged netlist text and the counts of MOSFETs and capacitors before and after."""
    output, body, inside = [], [], False
    counts = {"mosfets_before": 0, "mosfets_after": 0, "capacitors_before": 0, "capacitors_after": 0}
    for line in logical_lines(text):
        word = line.strip().lower().split()[0] if line.strip() else ""
        if word == ".subckt":
            if inside:
                raise MergeError("a .subckt inside another")
            inside, body = True, []
            output.append(line)
        elif word == ".ends":
            if not inside:
                raise MergeError(".ends with no .subckt")
            merged, found = merge_body(body)
            for key in counts:
                counts[key] += found[key]
            output.extend(merged)
            output.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            output.append(line)
    if inside:
        raise MergeError("a .subckt with no .ends")
    if counts["mosfets_before"] == 0:
        raise MergeError("no MOSFET in the netlist")
    return "\n".join(output) + "\n", counts


def total_capacitance(text):
    return sum(capacitor(line)[3] for line in logical_lines(text) if line.strip()[:1].lower() == "c")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("leaf", help="leaf name, read from build/extracted/LEAF.spice")
    parser.add_argument("--input", type=Path, help="extracted netlist (default build/extracted/LEAF.spice)")
    parser.add_argument("--output", type=Path, help="merged netlist (default build/merged/LEAF.spice)")
    arguments = parser.parse_args(argv)
    source = arguments.input or ROOT / "build" / "extracted" / f"{arguments.leaf}.spice"
    target = arguments.output or ROOT / "build" / "merged" / f"{arguments.leaf}.spice"
    try:
        text = source.read_text()
        merged, counts = merge(text)
        before, after = total_capacitance(text), total_capacitance(merged)
        # Each capacitor is rounded to six digits when written, so the totals agree to about 1e-6.
        if abs(after - before) > 1e-5 * before:
            raise MergeError(f"total capacitance {before:.6g} F became {after:.6g} F")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(merged)
    except (MergeError, OSError) as error:
        print(f"merge_extracted: {error}", flush=True)
        return 1

    print(f"{arguments.leaf}: {source} -> {target}")
    print(f"  MOSFETs             {counts['mosfets_before']:6d} -> {counts['mosfets_after']:6d}")
    print(f"  capacitors          {counts['capacitors_before']:6d} -> {counts['capacitors_after']:6d}")
    print(f"  total capacitance   {before * 1e15:10.3f} fF -> {after * 1e15:10.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
