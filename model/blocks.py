# =============================================================================
# blocks.py  block runs that size the behavioural model
# =============================================================================
"""Transistor runs of the MOP, the OTA, the clock generator and the integrator's passives at one
corner, through the same header and leaf netlist as the chain's benches. The three decks run at
once, one ngspice thread each."""

import math
import re
import resource
from pathlib import Path

import numpy as np

from coomag import board, chain, corner, netlist, sensor, wrdata

from .measure import white_and_flicker
from .parameters import SENSOR_V_MT, ModelError, Parameters

ROOT = chain.ROOT

BOLTZMANN = 1.380649e-23
FIELD_SPAN_MT = 129.0
DC_STEPS = 26
NOISE_BAND_HZ = (0.1, 10e3)
REF_PROBE_HZ = 1e6
CLOCK_STOP_S = 3.6e-6
GM_SUM_MIN = 1e-6
MEASURED_PERIOD = 2

# Instances of sc_int whose values the model takes, by name pattern
PASSIVES = {"cin": r"xcinp", "cref": r"xcrefp", "ci": r"xcintp\d+", "cb": r"xcbp\d*", "rf": r"xrfp\d*"}
# A res_high_po near 160 kOhm, for the noise check
NOISE_RESISTOR = "xrtest  rt_a  0  0  sky130_fd_pr__res_high_po W=1.5 L=743.7 mult=1 m=1"

SUPPLIES = f"""
* --- Supply, references and sensor ---------------------------------------------
vvdd     vdd      0        {{vdd}}
{board.references()}
xbias    vdd 0 ib_mop ib_ota 0 bias

* --- MOP with its network and the trim DAC at code 128 ------------------------------
xmop     vdd 0 ib_mop refp refn 0 0 0 0 0 0 0 vdd vcm magp magn outp outn 0 mop
isens    magp     magn     dc 0 ac 1
"""

OTA = """
* --- OTA with DC feedback through 1 GOhm and its inputs driven through 1 F --------
xota     vdd 0 ota_inp ota_inn ota_outp ota_outn vcm ib_ota ota_outp ota_outn ota
rdcp     ota_outp ota_inn  1G
rdcn     ota_outn ota_inp  1G
cacp     ota_inn  drive_n  1
cacn     ota_inp  drive_p  1
vdrivep  drive_p  0        dc 0 ac 0.5
vdriven  drive_n  0        dc 0 ac 0.5 180
"""


class BlockError(ModelError):
    pass


# --- Netlist reading --------------------------------------------------------------

def passive_instances(text, cell="sc_int", patterns=PASSIVES):
    """The instance lines of each passive the model needs, by role. Every role must be found."""
    try:
        body = netlist.subcircuit(text, cell)
    except netlist.NetlistError as error:
        raise BlockError(str(error)) from None
    chosen = {}
    for role, pattern in patterns.items():
        chosen[role] = [line for line in body if re.fullmatch(pattern, line.split()[0], re.I)]
        if not chosen[role]:
            raise BlockError(f"{cell} has no instance matching {pattern} ({role})")
    return chosen


def probe_copy(line, tag):
    """The instance with its first terminal on a probe node and the others on ground, and the source
    that drives it (1 V DC, 1 V AC)."""
    words = line.split()
    model = next((k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
    if model is None or model < 3:
        raise BlockError(f"no kit device in '{line}'")
    nodes = [f"t_{tag}"] + ["0"] * (model - 2)
    return f"x{tag} {' '.join(nodes)} {' '.join(words[model:])}\nv{tag} t_{tag} 0 dc 1 ac 1"


# --- Decks ------------------------------------------------------------------------

def _deck(title, body, control, core):
    lines = [title, *chain.header_and_netlist(core), *(f'.include "{ROOT}/cells/{parent}.spice"' for parent in ("mop",))]
    return "\n".join(lines) + "\n" + body + "\n.control\n" + control.strip() + "\n.endc\n.end\n"


def gm_expression(core):
    devices = sensor.main_pair(chain.netlist_text(core))
    return " + ".join(sensor.gm_vectors(devices, "xmop.xcore"))


def mop_dc_deck(core=None):
    # Every step of this sweep falls back to gmin stepping, with the sparse solver too. KLU
    # makes each step cost a third, and the DC sweep needs no .noise.
    control = f"""
option klu
op
let gm_sum = {gm_expression(core)}
let amps_per_mt = gm_sum / 4 * {SENSOR_V_MT}
let mop_offset = v(outp) - v(outn)
print gm_sum amps_per_mt mop_offset
let lo = -{FIELD_SPAN_MT} * amps_per_mt
let step = 2 * {FIELD_SPAN_MT} * amps_per_mt / {DC_STEPS}
let hi = {FIELD_SPAN_MT} * amps_per_mt + step / 2
dc isens $&lo $&hi $&step
let vout = v(outp) - v(outn)
wrdata mop_dc.data vout
"""
    return _deck("MOP DC transfer over the sensor current, trim at code 128", SUPPLIES, control, core)


def mop_noise_deck(core=None):
    # KLU breaks .noise, so this deck keeps the default solver.
    low, high = NOISE_BAND_HZ
    control = f"""
op
let gm_sum = {gm_expression(core)}
let ota_offset = v(ota_inn) - v(ota_inp)
print gm_sum ota_offset
ac lin 1 0.1 0.1
let ota_gain = mag((v(ota_outp) - v(ota_outn)) / (v(ota_inp) - v(ota_inn)))
print ota_gain
noise v(outp,outn) isens dec 10 {low:g} {high:g}
setplot noise1
wrdata mop_noise.data inoise_spectrum
"""
    return _deck("MOP noise at the sensor input and the OTA's DC gain", SUPPLIES + OTA, control, core)


def clock_deck(netlist_text, core=None):
    instances = passive_instances(netlist_text)
    copies, probes = [], {}
    for role, lines in instances.items():
        for k, line in enumerate(lines):
            tag = f"{role}{k}"
            copies.append(probe_copy(line, tag))
            probes.setdefault(role, []).append(tag)
    body = f"""
* --- Clock generator -------------------------------------------------------------
vvdd     vdd      0        {{vdd}}
vclk     clk_in   0        pulse(0 {{vdd}} 0 2n 2n {chain.CLOCK_S / 2 - 2e-9:.6g} {chain.CLOCK_S:.6g})
rclk     clk_in   clk      50
xclk     vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db cmp_clk 0 clkgen

* --- Copies of the integrator's passives ---------------------------------------------
{chr(10).join(copies)}

* --- Poly resistor for the noise check ----------------------------------------------
{NOISE_RESISTOR}
irt      0        rt_a     dc 1u ac 1
"""
    capacitors = "\n".join(f"let c_{tag} = mag(i(v{tag})) / (2 * pi * {REF_PROBE_HZ:g})\nprint c_{tag}"
                           for role in ("cin", "cref", "ci", "cb") for tag in probes[role])
    control = f"""
op
{chr(10).join(f"let rf_{tag} = 1 / abs(i(v{tag}))" for tag in probes["rf"])}
print {" ".join(f"rf_{tag}" for tag in probes["rf"])}
let rt_ohm = v(rt_a) / 1u
print rt_ohm
ac lin 1 {REF_PROBE_HZ:g} {REF_PROBE_HZ:g}
{capacitors}
noise v(rt_a) irt lin 1 1k 1k
setplot noise1
let rt_noise = onoise_spectrum
print rt_noise
tran 0.2n {CLOCK_STOP_S:.6g} 0 0.5n
wrdata clock.data v(p1) v(p1d)
"""
    return _deck("Clock phases, integrator passives and a poly resistor's noise", body, control, core), probes


# --- Reading the results ----------------------------------------------------------

def printed(log_text, names):
    return dict(zip(names, sensor.read_values(log_text, names)))


def crossings(times, values, level, rising):
    """Instants where `values` crosses `level` upward (rising) or downward, by linear interpolation."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    above = values >= level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    t0, t1, v0, v1 = times[edges], times[edges + 1], values[edges], values[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sampling_time(times, p1, p1d, vdd, period=MEASURED_PERIOD, clock_s=chain.CLOCK_S):
    """Time from the rise of p1d (Cin's bottom plate meets the filter) to the fall of p1 (its top
    plate opens and the sample is kept), in the given clock period."""
    start, stop = period * clock_s, (period + 1) * clock_s
    rises = [t for t in crossings(times, p1d, vdd / 2, True) if start <= t < stop]
    if len(rises) != 1:
        raise BlockError(f"p1d rises {len(rises)} times in clock period {period}")
    falls = [t for t in crossings(times, p1, vdd / 2, False) if t > rises[0]]
    if not falls or falls[0] > stop + clock_s / 2:
        raise BlockError("p1 does not fall after p1d rises")
    return falls[0] - rises[0]


def check_pair(gm_sum):
    """A MOP whose operating point leaves the main pair without current (a dead state) gives a
    sensor scale near zero, so the sweep would cover no field at all."""
    if not gm_sum >= GM_SUM_MIN:
        raise BlockError(f"the main pair's gm_sum is {gm_sum:.3g} S at the operating point: the MOP is not biased")


def transfer_table(path, amps_per_mt):
    """MOP input (V, the sensor's 12.4 uV/mT) and output (V) from the DC sweep's table."""
    table = wrdata.read(path, 2)
    if len(table) != DC_STEPS + 1:
        raise BlockError(f"{path} holds {len(table)} points, not {DC_STEPS + 1}")
    if not amps_per_mt > 0:
        raise BlockError(f"the sensor scale {amps_per_mt} A/mT is not positive")
    field_mt = table[:, 0] / amps_per_mt
    if abs(field_mt[0] + FIELD_SPAN_MT) > 0.01 or abs(field_mt[-1] - FIELD_SPAN_MT) > 0.01:
        raise BlockError(f"the sweep runs from {field_mt[0]:.3f} to {field_mt[-1]:.3f} mT, not +-{FIELD_SPAN_MT}")
    return SENSOR_V_MT * field_mt, table[:, 1]


def input_noise(path, gm_sum):
    """Noise density at the MOP input (V/rtHz) from .noise's input-referred sensor current: the
    bench's current is (gm_sum/4) x the input voltage."""
    table = wrdata.read(path, 2)
    if len(table) < 20:
        raise BlockError(f"{path} holds {len(table)} frequencies")
    return table[:, 0], table[:, 1] * 4 / gm_sum


def resistor_noise_check(noise_v_rthz, ohms, kelvin):
    """The kit's poly resistors must make thermal noise, because the trim taps' 1.1 MOhm sets most
    of the MOP's white noise. A silent model would pass for a quiet amplifier."""
    if not ohms > 0:
        raise BlockError(f"the poly resistor reads {ohms} Ohm")
    expected = math.sqrt(4 * BOLTZMANN * kelvin * ohms)
    if not 0.8 < noise_v_rthz / expected < 1.25:
        raise BlockError(f"a {ohms / 1e3:.1f} kOhm poly resistor gives {noise_v_rthz * 1e9:.2f} nV/rtHz, "
                         f"not the {expected * 1e9:.2f} of 4kTR")
    return noise_v_rthz / expected


# --- Running -------------------------------------------------------------------------

def run(folder, core=None):
    """Run the three decks in `folder` at once and build the model's parameters. Returns the
    parameters and a dict of supporting figures (including the CPU seconds of the runs)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The passives are found by their schematic names, which an extraction renumbers
    clock_text, probes = clock_deck((ROOT / "cells" / "sc_int.spice").read_text(), core)
    decks = {"mop_dc": mop_dc_deck(core), "mop_noise": mop_noise_deck(core), "clock": clock_text}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = {name: chain.start(text, folder, name) for name, text in decks.items()}
    logs = {}
    for name, (process, log) in started.items():
        code = process.wait()
        log.close()
        logs[name] = (folder / f"{name}.log").read_text(errors="replace")
        chain.check(logs[name], code, folder / f"{name}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return parameters_from(folder, logs, probes, cpu_s)


def parameters_from(folder, logs, probes, cpu_s=float("nan")):
    folder = Path(folder)
    here = corner.current()
    vdd, kelvin = here.vdd, here.kelvin

    # MOP transfer
    dc = printed(logs["mop_dc"], ["gm_sum", "amps_per_mt", "mop_offset"])
    check_pair(dc["gm_sum"])
    mop_input_v, mop_output_v = transfer_table(folder / "mop_dc.data", dc["amps_per_mt"])

    # MOP noise and OTA
    small = printed(logs["mop_noise"], ["gm_sum", "ota_offset", "ota_gain"])
    if abs(small["gm_sum"] / dc["gm_sum"] - 1) > 1e-3:
        raise BlockError(f"the two MOP decks disagree on gm_sum ({small['gm_sum']:.5g}, {dc['gm_sum']:.5g} S)")
    f_hz, density = input_noise(folder / "mop_noise.data", small["gm_sum"])
    white, flicker = white_and_flicker(f_hz, density)

    # Clock phases and passives
    names = [f"rf_{tag}" for tag in probes["rf"]] + [f"c_{tag}" for role in ("cin", "cref", "ci", "cb") for tag in probes[role]]
    values = printed(logs["clock"], names + ["rt_noise", "rt_ohm"])
    role_sum = {role: sum(values[f"{'rf' if role == 'rf' else 'c'}_{tag}"] for tag in tags) for role, tags in probes.items()}
    noise_ratio = resistor_noise_check(values["rt_noise"], values["rt_ohm"], kelvin)
    table = wrdata.read(folder / "clock.data", 4)
    sampling_s = sampling_time(table[:, 0], table[:, 1], table[:, 3], vdd)

    parameters = Parameters(
        sensor_v_mt=SENSOR_V_MT, mop_input_v=mop_input_v, mop_output_v=mop_output_v,
        white_v_rthz=white, flicker_v2=flicker, flicker_from_hz=NOISE_BAND_HZ[0],
        rf_ohm=role_sum["rf"], cb_f=role_sum["cb"], sampling_s=sampling_s,
        cin_f=role_sum["cin"], cref_f=role_sum["cref"], ci_f=role_sum["ci"],
        ota_gain=small["ota_gain"], ota_offset_v=small["ota_offset"], comparator_offset_v=0.0,
        vref_v=0.160, source="block runs")
    support = {"gm_sum_us": dc["gm_sum"] * 1e6, "amps_per_mt": dc["amps_per_mt"], "mop_offset_v": dc["mop_offset"],
               "noise_f_hz": f_hz, "noise_v_rthz": density, "resistor_noise_ratio": noise_ratio, "cpu_s": cpu_s}
    return parameters, support
