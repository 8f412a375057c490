# =============================================================================
# dc_bench.py  the converter at DC with its integrator in reset
# =============================================================================
"""The integrator is held in reset, so the OTA output shows its own offset. The chain's offset at
the modulator input is the MOP output offset plus (1 + Cref/Cin) times the OTA offset, because the
running integrator sees the OTA offset on both capacitors."""

import re
from pathlib import Path

from . import board, chain, netlist, sensor, session, trim
from .corner import TYPICAL

CREF_OVER_CIN = 1.0
FIELD_MT = 80.0
# The trim DAC's fine taps sit behind up to 600 kOhm and its idle selector branches float, so at
# the default reltol of 1e-3 an operating point may stop hundreds of uV short on the aux gates.
# At 1e-5 the error is about 9 uV, a seventh of a code.
# The session solves with KLU, as the convert bench does.
RELTOL = 1e-5
# With the clock low at DC, phase 2 holds and the comparator's SR latch may rest at its undecided
# operating point near 0.8 V, where both reference selectors conduct. Up to 174 uA then ran from
# refp to refn through the 100 ohm board resistors, and the trim DAC's span, fed from the same
# pins, shrank by up to 22%. The session holds the clock high (phase 1, selectors open) and
# refuses an operating point whose reference current, less the trim string's own (about 1 uA,
# read from the string's end resistors in the same operating point), exceeds 1 uA.
REF_SOURCES = (("vrefp", "refp_in", "refp"), ("vrefn", "refn_in", "refn"))
REF_OHMS = board.SOURCE_OHMS
REF_EXCESS_AMPS_MAX = 1e-6
DAC_PATH = "xdut.xmop.xdac"
DAC_CELL = "trim_dac"

# The kit's res_high_po is rhead and rbody in series between two plate capacitors, and its
# fixed-width variants wrap it as x0, so rhead carries each one's whole DC current.
KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_high_po(_\dp\d\d)?$")


def _ports(text, cell):
    for line in netlist.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise chain.ChainError(f"the netlist has no .subckt {cell}")


def pin_resistors(text, cell, pin, path):
    """The current vectors of the resistors in `cell`, through its own subcircuits, that end on the
    net `pin`, each with +1 where the current flows out of the pin. Only capacitors may share the
    pin with them, so that their currents are all that the cell draws from it."""
    defined = {words[1] for words in (line.lower().split() for line in netlist.logical_lines(text))
               if words[0] == ".subckt" and len(words) > 1}
    try:
        body = netlist.subcircuit(text, cell)
    except netlist.NetlistError as error:
        raise chain.ChainError(str(error)) from None
    found = []
    for line in body:
        words = line.lower().split()
        nodes = [word for word in words[1:] if "=" not in word]
        if pin not in nodes[:-1] or words[0][0] == "c":
            continue
        model = nodes[-1]
        if words[0][0] == "x" and KIT_RESISTOR.match(model) and pin in nodes[:2]:
            probe = "x0.rhead" if KIT_RESISTOR.match(model)[1] else "rhead"
            found.append((f"@r.{path}.{words[0]}.{probe}[i]", 1 if nodes[0] == pin else -1))
        elif words[0][0] == "x" and model in defined:
            for port, net in zip(_ports(text, model), nodes[:-1]):
                if net == pin:
                    found += pin_resistors(text, model, port, f"{path}.{words[0]}")
        else:
            raise chain.ChainError(f"{words[0]} in {cell} ends on {pin}, and only resistors can be probed there")
    return found


def check_reference(pin, pin_amps, string_amps):
    """Refuses a reference current beyond the trim string's own of more than 1 uA. Both currents
    flow into the pin from the board."""
    excess = pin_amps - string_amps
    if abs(excess) > REF_EXCESS_AMPS_MAX:
        raise chain.ChainError(f"{excess * 1e6:.2f} uA beyond the trim string's {string_amps * 1e6:.2f} uA flows into "
                               f"{pin} at DC, which moves the trim DAC's span")
    return excess


class Bench:
    """The converter held in reset, with its trim pins, supply, temperature and sensor under control."""

    def __init__(self, folder):
        self.folder = Path(folder)
        deck = chain.deck("Converter offset at DC, integrator in reset", chain.MID_CODE, 0.0, 1.0, "", clock_high=True)
        (self.folder / "offset.sp").write_text(deck)
        self.spice = session.Session(self.folder / "offset.sp", self.folder / "offset.log")
        self.spice.command("option klu")
        self.spice.command(f"option reltol={RELTOL}")
        self.vdd = TYPICAL.vdd
        self.code = chain.MID_CODE
        self.amps = 0.0
        text = chain.netlist_text()
        self.string_probes = {pin: pin_resistors(text, DAC_CELL, pin, DAC_PATH) for _, _, pin in REF_SOURCES}
        if not all(self.string_probes.values()):
            raise chain.ChainError(f"no resistor of {DAC_CELL} ends on refp or refn")

    def set(self, code=None, vdd=None, temp=None, amps=None):
        if vdd is not None:
            self.vdd = vdd
            for source in ("vvdd", "vbench", "vclk"):
                self.spice.command(f"alter {source} dc={vdd}")
        if code is not None or vdd is not None:
            self.code = self.code if code is None else code
            for k, bit in enumerate(chain.bits(self.code)):
                self.spice.command(f"alter vtrim{k} dc={self.vdd * bit}")
        if temp is not None:
            self.spice.command(f"option temp={temp}")
        if amps is not None:
            self.amps = amps
            self.spice.command(f"alter isens dc={amps:.9g}")

    def offset(self):
        """Offset at the modulator input, in V. Only the MOP and the OTA in reset are read; the
        comparator's state matters only through the reference current, which operating_point checks."""
        self.operating_point()
        mop = self.spice.scalar(f"v({chain.MOP_OUT[0]}) - v({chain.MOP_OUT[1]})")
        ota = self.spice.scalar(f"v({chain.VINT[0]}) - v({chain.VINT[1]})")
        return trim.input_offset(mop, ota, CREF_OVER_CIN)

    def operating_point(self):
        self.spice.operating_point(allow_transient=True)
        for _, outside, pin in REF_SOURCES:
            amps = self.spice.scalar(f"v({outside}) - v({pin})") / REF_OHMS
            string = sum(sign * self.spice.scalar(vector) for vector, sign in self.string_probes[pin])
            check_reference(pin, amps, string)

    def gm_sum(self):
        self.operating_point()
        devices = sensor.main_pair(chain.netlist_text())
        return sum(self.spice.scalar(vector) for vector in sensor.gm_vectors(devices, chain.PAIR_PATH))

    def sensor_scale(self):
        """Sensor current for 1 mT, from the main pair's gm at the present operating point."""
        return sensor.current(self.gm_sum(), 1.0)

    def trim_search(self):
        """The offset bench's trim search at the present conditions; leaves the code found set."""
        def offset_at(code):
            self.set(code=code)
            return self.offset()

        code, trimmed, tried = trim.search(offset_at)
        self.set(code=code)
        return code, trimmed, tried

    def gain_mv_mt(self, amps_per_mt):
        """DC gain from readings at +-FIELD_MT; leaves the sensor at 0 mT."""
        self.set(amps=amps_per_mt * FIELD_MT)
        plus = self.offset()
        self.set(amps=-amps_per_mt * FIELD_MT)
        minus = self.offset()
        self.set(amps=0.0)
        return (plus - minus) * 1e3 / (2 * FIELD_MT)
