# =============================================================================
# dc_bench.py  the converter at DC with its integrator in reset
# =============================================================================
"""The integrator is held in reset, so the OTA output shows its own offset. The chain's offset at
the modulator input is the MOP output offset plus (1 + Cref/Cin) times the OTA offset, because the
running integrator sees the OTA offset on both capacitors."""

from pathlib import Path

from . import board, chain, sensor, session, trim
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
# refuses an operating point that draws more reference current than the trim string's own,
# about 1 uA (1.25 uA with the resistors at their low corner).
REF_SOURCES = (("vrefp", "refp_in", "refp"), ("vrefn", "refn_in", "refn"))
REF_OHMS = board.SOURCE_OHMS
REF_AMPS_MAX = 2e-6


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
            if abs(amps) > REF_AMPS_MAX:
                raise chain.ChainError(f"{amps * 1e6:.1f} uA flows into {pin} at DC, which moves the trim DAC's span")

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
