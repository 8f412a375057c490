#!/usr/bin/env python3
# =============================================================================
# headroom.py  MOP core saturation margin over field and trim code
# =============================================================================
"""The MOP with its bias, network and trim DAC at its operating point, at every pair of field
(0 and +-129 mT, through the sensor's bench source) and trim code (0, 128 and 255). Prints the least
|vds| - |vdsat| over the core's devices at each pair, and margin_mv, the least of all.
Dummies (drain, gate and source on one net, so vds and vgs are both zero) are left out and counted."""

import sys
from pathlib import Path

from coomag import board, chain, corner, sensor

FIELDS_MT = (0.0, 129.0, -129.0)
CODES = (0, chain.MID_CODE, 255)
CORE_PATH = "xcore"
PREFIX = f"m.{CORE_PATH}."


class ListingError(Exception):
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


def listing_name(code, field_mt):
    return f"devices_code{code}_{field_word(field_mt)}.txt"


def output_name(code, field_mt):
    return f"out_code{code}_{field_word(field_mt)}_mv"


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
{CORE_PATH}    vdd 0 inp inn magp magn auxp auxn outp outn vcm ib outp outn 0 mop_core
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
# Figures
# -----------------------------------------------------------------------------

def worst_pair(margins):
    """The (code, field) whose least margin is the smallest."""
    if not margins:
        raise ListingError("no operating point to compare")
    return min(margins, key=lambda pair: margins[pair][0])


def summarize(folder):
    margins = {(code, field_mt): least_margin(read_listing(Path(folder) / listing_name(code, field_mt)), PREFIX)
               for code in CODES for field_mt in FIELDS_MT}
    code, field_mt = worst_pair(margins)
    margin, device, dummies = margins[(code, field_mt)]
    figures = {f"margin_code{c}_{field_word(f)}_mv": value[0] * 1000 for (c, f), value in margins.items()}
    figures |= {"worst_code": code, "worst_field_mt": field_mt, "margin_mv": margin * 1000}
    return figures, f"least margin at {device}, code {code}, {field_mt:g} mT, {dummies} dummies left out"


def main():
    try:
        folder = Path(corner.run_folder("mop_headroom"))
        gm_sum, amps_per_mt = sensor_scale(folder)
        outputs = simulate(folder, gm_sum, corner.current().vdd)
        figures, where = summarize(folder)
    except (corner.CornerError, chain.ChainError, sensor.SensorError, ListingError) as error:
        print(f"headroom: {error}", flush=True)
        return 1
    print(f"gm_sum_us = {gm_sum * 1e6:.4f}")
    print(f"sensor_na_per_mt = {amps_per_mt * 1e9:.5f}")
    for name, value in outputs.items():
        print(f"{name} = {value:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if name.endswith("_mv") else f"{name} = {value:g}")
    print(where)
    return 0


if __name__ == "__main__":
    sys.exit(main())
