#!/usr/bin/env python3
# =============================================================================
# headroom.py  MOP core saturation margin over field and trim code
# =============================================================================
"""The MOP with its bias, network and trim DAC at its operating point, at every pair of field
(0 and +-129 mT, through the sensor's bench source) and trim code (0, 128 and 255). Prints the least
|vds| - |vdsat| over the core's devices at each pair, and margin_mv, the least of all.
Dummies (drain, gate and source on one net, so vds and vgs are both zero) are left out and counted.

margin_trimmed_mv is the same least margin for parts trimmed to each code. At codes 0 and 255 the
offset that the code cancels is added at the core's inputs, found so that the output at zero field
comes within 1 mV of code 128's."""

import math
import sys
from pathlib import Path

from coomag import board, chain, corner, sensor, session

FIELDS_MT = (0.0, 129.0, -129.0)
CODES = (0, chain.MID_CODE, 255)
CORE_PATH = "xcore"
PREFIX = f"m.{CORE_PATH}."

# Offset search
NOMINAL_GAIN  = 101.0
MATCH_V       = 1e-3
SEARCH_POINTS = 6


class ListingError(Exception):
    pass


class SearchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Device listings
# -----------------------------------------------------------------------------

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


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------

def field_word(field_mt):
    sign = "p" if field_mt > 0 else "m" if field_mt < 0 else ""
    return f"{sign}{abs(field_mt):g}mt"


def tag(trimmed):
    return "_trimmed" if trimmed else ""


def listing_name(code, field_mt, trimmed=False):
    return f"devices{tag(trimmed)}_code{code}_{field_word(field_mt)}.txt"


def output_name(code, field_mt, trimmed=False):
    return f"out{tag(trimmed)}_code{code}_{field_word(field_mt)}_mv"


def deck(title, commands):
    trim = "\n".join(f"vtrim{k}   b{k}       0        {{vdd*{bit}}}" for k, bit in enumerate(chain.bits(chain.MID_CODE)))
    return "\n".join([title, *chain.header_and_netlist(), f"""
* --- Supply, references and bias ----------------------------------------------
vvdd     vdd      0        {{vdd}}
{board.references()}
xbias    vdd 0 ib ib_ota 0 bias
xotaload ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* --- Sensor and trim pins -----------------------------------------------------
isens    magp     magn     0
{trim}

* --- Amplifier, network and trim DAC ------------------------------------------
* A trimmed part's offset sits between the network's inputs and the core's, half on each side so that
* the gates' common mode stays put. A source at one main-pair gate would need an edit of the extracted
* core, whereas here the core, its main pair's gm reading and the sensor across magp and magn stay as drawn.
voffp    gatep    inp      0
voffn    gaten    inn      0
{CORE_PATH}    vdd 0 gatep gaten magp magn auxp auxn outp outn vcm ib outp outn 0 mop_core
xfb      outp outn inp inn vcm 0 mop_fb
xdac     vdd 0 refp refn b0 b1 b2 b3 b4 b5 b6 b7 auxp auxn trim_dac

.control
{commands.strip()}
.endc
.end
"""])


def sensor_scale(folder):
    """Sum of the main pair's gm at zero field and mid code, and the sensor current for 1 mT."""
    devices = sensor.main_pair(chain.netlist_text())
    vectors = sensor.gm_vectors(devices, CORE_PATH)
    commands = "op\n" + "\n".join(f"print {vector}" for vector in vectors)
    text = chain.run(deck("MOP operating point for the sensor scale", commands), folder, "headroom_gm")
    gm_sum = sum(sensor.read_values(text, vectors))
    return gm_sum, sensor.current(gm_sum, 1.0)


def control(gm_sum, vdd):
    """Control lines of one operating point, device listing and output reading at each pair."""
    lines = []
    for code in CODES:
        lines += [f"alter vtrim{k} dc={vdd * bit:g}" for k, bit in enumerate(chain.bits(code))]
        for field_mt in FIELDS_MT:
            output = output_name(code, field_mt)
            lines += [f"alter isens dc={sensor.current(gm_sum, field_mt):.9g}", "op",
                      f"show m : vds vgs vdsat > {listing_name(code, field_mt)}",
                      f"let {output} = (v(outp) - v(outn)) * 1000", f"print {output}"]
    return "\n".join(lines)


def simulate(folder, gm_sum, vdd):
    """Writes the nine listings; returns the differential output in mV at each pair."""
    text = chain.run(deck("MOP saturation margins over field and trim code", control(gm_sum, vdd)), folder, "headroom")
    names = [output_name(code, field_mt) for code in CODES for field_mt in FIELDS_MT]
    return dict(zip(names, sensor.read_values(text, names)))


# -----------------------------------------------------------------------------
# Trimmed parts
# -----------------------------------------------------------------------------

def cancelling_offset(output_at, target, tolerance=MATCH_V, points=SEARCH_POINTS, gain=NOMINAL_GAIN):
    """The input offset whose output lies within tolerance of target, as (volts, output, operating
    points run). Secant steps from zero offset, the first one taken with the nominal gain."""
    if not isinstance(target, (int, float)) or not math.isfinite(target):
        raise SearchError(f"the target output {target!r} is not a number")

    def at(volts):
        value = output_at(volts)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"the output with {volts * 1e3:.4f} mV at the input is {value!r}")
        return float(value)

    tried = [(0.0, at(0.0))]
    while abs(tried[-1][1] - target) > tolerance:
        if len(tried) >= points:
            volts, output = tried[-1]
            raise SearchError(f"the output is still {(output - target) * 1e3:.2f} mV from its target after "
                              f"{points} operating points ({volts * 1e3:.4f} mV at the input)")
        if len(tried) == 1:
            slope = gain
        else:
            (volts_before, output_before), (volts, output) = tried[-2:]
            if output == output_before:
                raise SearchError(f"the output stays at {output * 1e3:.2f} mV from {volts_before * 1e3:.4f} "
                                  f"to {volts * 1e3:.4f} mV at the input")
            slope = (output - output_before) / (volts - volts_before)
        volts, output = tried[-1]
        step = volts - (output - target) / slope
        tried.append((step, at(step)))
    return (*tried[-1], len(tried))


class Trimmed:
    """The same deck kept loaded, so that the offset search and the nine pairs of trimmed parts run
    without reloading the models."""

    def __init__(self, spice, gm_sum, vdd):
        self.spice = spice
        self.gm_sum = gm_sum
        self.vdd = vdd

    def set(self, code=None, field_mt=None, offset_v=None):
        if code is not None:
            for k, bit in enumerate(chain.bits(code)):
                self.spice.command(f"alter vtrim{k} dc={self.vdd * bit:g}")
        if field_mt is not None:
            self.spice.command(f"alter isens dc={sensor.current(self.gm_sum, field_mt):.9g}")
        if offset_v is not None:
            self.spice.command(f"alter voffp dc={offset_v / 2:.9g}")
            self.spice.command(f"alter voffn dc={-offset_v / 2:.9g}")

    def output(self):
        self.spice.operating_point()
        return self.spice.scalar("v(outp) - v(outn)")

    def offsets(self):
        """Offset in V at each code, with the output found and the points run; code 128's own
        output at zero field and zero offset is the target."""
        self.set(code=chain.MID_CODE, field_mt=0.0, offset_v=0.0)
        target = self.output()
        found = {chain.MID_CODE: (0.0, target, 1)}

        def output_at(volts):
            self.set(offset_v=volts)
            return self.output()

        for code in CODES:
            if code != chain.MID_CODE:
                self.set(code=code, field_mt=0.0)
                found[code] = cancelling_offset(output_at, target)
        return target, found

    def listings(self, folder, offsets):
        """Writes the nine trimmed listings; returns the differential output in mV at each pair."""
        outputs = {}
        for code in CODES:
            self.set(code=code, offset_v=offsets[code])
            for field_mt in FIELDS_MT:
                self.set(field_mt=field_mt)
                outputs[output_name(code, field_mt, True)] = self.output() * 1000
                path = (Path(folder) / listing_name(code, field_mt, True)).resolve()
                self.spice.command(f"show m : vds vgs vdsat > {path}")
        return outputs


def simulate_trimmed(folder, gm_sum, vdd):
    """The offset found at each code, as (target in V, {code: (volts, output, points)}), and the
    differential output in mV at each trimmed pair."""
    path = Path(folder) / "headroom_trimmed.sp"
    path.write_text(deck("MOP saturation margins of trimmed parts", ""))
    spice = session.Session(path, Path(folder) / "headroom_trimmed.log")
    try:
        bench = Trimmed(spice, gm_sum, vdd)
        target, found = bench.offsets()
        outputs = bench.listings(folder, {code: value[0] for code, value in found.items()})
    finally:
        spice.close()
    return target, found, outputs


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def worst_pair(margins):
    """The (code, field) whose least margin is the smallest."""
    if not margins:
        raise ListingError("no operating point to compare")
    return min(margins, key=lambda pair: margins[pair][0])


def summarize(folder, trimmed=False):
    """Figures of one set of nine listings, and a line for the worst pair followed by one for each pair."""
    margins = {(code, field_mt): least_margin(read_listing(Path(folder) / listing_name(code, field_mt, trimmed)), PREFIX)
               for code in CODES for field_mt in FIELDS_MT}
    code, field_mt = worst_pair(margins)
    margin, device, dummies = margins[(code, field_mt)]
    kind = tag(trimmed)
    figures = {f"margin{kind}_code{c}_{field_word(f)}_mv": value[0] * 1000 for (c, f), value in margins.items()}
    figures |= {f"worst{kind}_code": code, f"worst{kind}_field_mt": field_mt, f"margin{kind}_mv": margin * 1000}
    state = "offset cancelled" if trimmed else "no offset"
    lines = [f"least margin with {state} at {device}, code {code}, {field_mt:g} mT, {dummies} dummies left out"]
    lines += [f"code {c}, {f:g} mT, {state}: {value[0] * 1000:.1f} mV at {value[1]}" for (c, f), value in margins.items()]
    return figures, lines


def offset_lines(target, found):
    figures = {f"offset_code{code}_mv": found[code][0] * 1000 for code in CODES}
    lines = [f"code {code}: {volts * 1000:+.4f} mV at the input, output {output * 1000:.2f} mV against "
             f"{target * 1000:.2f} mV at code {chain.MID_CODE}, operating points run: {points}"
             for code, (volts, output, points) in ((code, found[code]) for code in CODES)]
    return figures, lines


def main():
    try:
        folder = Path(corner.run_folder("mop_headroom"))
        vdd = corner.current().vdd
        gm_sum, amps_per_mt = sensor_scale(folder)
        outputs = simulate(folder, gm_sum, vdd)
        target, found, trimmed_outputs = simulate_trimmed(folder, gm_sum, vdd)
        figures, lines = summarize(folder)
        trimmed_figures, trimmed_lines = summarize(folder, trimmed=True)
        offsets, search_lines = offset_lines(target, found)
    except (corner.CornerError, chain.ChainError, sensor.SensorError, session.SpiceError, ListingError, SearchError) as error:
        print(f"headroom: {error}", flush=True)
        return 1
    print(f"gm_sum_us = {gm_sum * 1e6:.4f}")
    print(f"sensor_na_per_mt = {amps_per_mt * 1e9:.5f}")
    for name, value in (outputs | trimmed_outputs).items():
        print(f"{name} = {value:.1f}")
    for name, value in offsets.items():
        print(f"{name} = {value:.4f}")
    for name, value in (figures | trimmed_figures).items():
        print(f"{name} = {value:.1f}" if name.endswith("_mv") else f"{name} = {value:g}")
    print("\n".join(search_lines + lines + trimmed_lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
