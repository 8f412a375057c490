# =============================================================================
# sensor.py  bench MAGFET model scaled by the pair's gm
# =============================================================================
"""The bench's sensor: a current between magp and magn that equals 12.4 uV/mT at the MOP input.

A current I from magp to magn moves the two drain currents by +I and -I, a differential
imbalance of 2I, which equals 2I/gm_half at the gates. With gm_sum over both halves,
I = (gm_sum/4) x 12.4 uV/mT x B gives 12.4 uV/mT.
"""

import re

from . import netlist

SENSITIVITY_V_PER_MT = 12.4e-6
GATES = ("inp", "inn")
DRAINS = ("magp", "magn")
CELL = "mop_core"


class SensorError(Exception):
    pass


def main_pair(netlist_text, cell=CELL):
    """Names of the devices in `cell` whose gate is inp or inn and whose drain or source is magp or magn."""
    found = []
    halves = {gate: 0 for gate in GATES}
    try:
        body = netlist.subcircuit(netlist_text, cell)
    except netlist.NetlistError as error:
        raise SensorError(str(error)) from None
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if len(nodes) < 5 or not re.search(r"[np]fet", nodes[4]):
            continue
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        if gate in GATES and (drain in DRAINS or source in DRAINS):
            found.append(words[0].lower())
            halves[gate] += 1
    if not found or halves[GATES[0]] != halves[GATES[1]]:
        raise SensorError(f"{cell} has no balanced pair with gates {GATES} and drains {DRAINS}: {halves}")
    return found


def gm_vectors(devices, prefix):
    """ngspice vector names of the gm of each device under the instance path prefix (e.g. xdut.xmop.xcore)."""
    return [f"@m.{prefix}.{device}.msky130_fd_pr__nfet_01v8[gm]" for device in devices]


def read_values(log_text, names):
    """Values that ngspice's print wrote as 'name = number', in the order of names."""
    values = []
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, re.M | re.I)
        if not match:
            raise SensorError(f"the log has no value of {name}")
        try:
            values.append(float(match[1]))
        except ValueError:
            raise SensorError(f"{name} = {match[1]} is not a number") from None
    return values


def current(gm_sum, field_mt):
    """Bench current from magp to magn, in A, for a field in mT."""
    if not gm_sum > 0:
        raise SensorError(f"gm_sum = {gm_sum} is not a transconductance")
    return gm_sum / 4 * SENSITIVITY_V_PER_MT * field_mt
