# =============================================================================
# test_headroom.py  saturation margin from ngspice's device listing
# =============================================================================
from pathlib import Path

import math

import pytest

from benches import headroom
from coomag import chain

CASES = Path(__file__).parent / "cases"


def test_least_margin_over_the_core_only():
    devices = headroom.read_listing(CASES / "headroom_listing.txt")
    margin, name, dummies = headroom.least_margin(devices, "m.xcore.")
    assert name == "m.xcore.xmc6.msky130"
    assert margin == pytest.approx(0.046)
    assert dummies == 1


def test_row_that_does_not_match_its_devices(tmp_path):
    listing = tmp_path / "devices.txt"
    listing.write_text("     device m.xcore.a m.xcore.b\n        vds 0.5\n")
    with pytest.raises(headroom.ListingError):
        headroom.read_listing(listing)


def test_no_core_device_is_an_error():
    devices = headroom.read_listing(CASES / "headroom_listing.txt")
    with pytest.raises(headroom.ListingError):
        headroom.least_margin(devices, "m.xother.")


def test_missing_listing_is_an_error(tmp_path):
    with pytest.raises(headroom.ListingError):
        headroom.read_listing(tmp_path / "devices.txt")


# --- Field and trim code ------------------------------------------------------------

LISTING = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xcore.xmop0.msky130 m.xcore.xmc2.msky130 m.xcore.x9.msky130 m.xdac.x1.msky130
        vds              {outp:.4f}               0.4800                  0.0              0.0010
        vgs              0.6000               0.7000                  0.0              0.9000
      vdsat              0.1000               0.3000                  0.0              0.2000
"""


def listing_text(margin_mv):
    return LISTING.format(outp=0.1 + margin_mv / 1000)


def write_listings(folder, margins_mv, trimmed=False):
    """One listing a pair, where the output device XMOP0 has the margin given (120 mV elsewhere) and
    the CMFB device XMC2 always 180 mV."""
    for code in headroom.CODES:
        for field in headroom.FIELDS_MT:
            text = listing_text(margins_mv.get((code, field), 120.0))
            (folder / headroom.listing_name(code, field, trimmed)).write_text(text)


def test_least_margin_over_nine_pairs(tmp_path):
    write_listings(tmp_path, {(0, -129.0): 25.5, (255, 129.0): 30.1})
    figures, lines = headroom.summarize(tmp_path)
    assert figures["margin_mv"] == pytest.approx(25.5)
    assert (figures["worst_code"], figures["worst_field_mt"]) == (0, -129.0)
    assert figures["margin_code255_p129mt_mv"] == pytest.approx(30.1)
    assert figures["margin_code128_0mt_mv"] == pytest.approx(120.0)
    assert len([name for name in figures if name.startswith("margin_code")]) == 9
    assert "m.xcore.xmop0" in lines[0] and "code 0, -129 mT" in lines[0] and "1 dummies" in lines[0]
    assert len(lines) == 10 and "code 255, 129 mT, no offset: 30.1 mV at m.xcore.xmop0.msky130" in lines


@pytest.mark.parametrize("trimmed", [False, True])
@pytest.mark.parametrize("first,second,worst", [(40.0, 60.0, (0, 129.0)), (60.0, 40.0, (255, -129.0))])
def test_worst_pair_in_both_orders(tmp_path, first, second, worst, trimmed):
    write_listings(tmp_path, {(0, 129.0): first, (255, -129.0): second}, trimmed)
    figures, _ = headroom.summarize(tmp_path, trimmed)
    kind = "_trimmed" if trimmed else ""
    assert (figures[f"worst{kind}_code"], figures[f"worst{kind}_field_mt"]) == worst
    assert figures[f"margin{kind}_mv"] == pytest.approx(40.0)
    margins = {(0, 129.0): (first, "a", 0), (255, -129.0): (second, "b", 0)}
    assert headroom.worst_pair(margins) == worst
    assert headroom.worst_pair(dict(reversed(list(margins.items())))) == worst


def test_missing_pair_fails(tmp_path):
    write_listings(tmp_path, {})
    (tmp_path / headroom.listing_name(255, -129.0)).unlink()
    with pytest.raises(headroom.ListingError, match="devices_code255_m129mt"):
        headroom.summarize(tmp_path)


def test_garbled_pair_fails(tmp_path):
    write_listings(tmp_path, {})
    (tmp_path / headroom.listing_name(0, 0.0)).write_text(LISTING.format(outp=0.2).replace("0.3000", "0.3.00"))
    with pytest.raises(headroom.ListingError, match="unreadable"):
        headroom.summarize(tmp_path)


def test_sensor_current_and_trim_pins_at_each_pair():
    gm_sum, vdd = 120e-6, 1.62
    lines = headroom.control(gm_sum, vdd).split("\n")
    currents = [float(line.split("dc=")[1]) for line in lines if line.startswith("alter isens")]
    amps = gm_sum / 4 * 12.4e-6 * 129
    assert currents == pytest.approx([0.0, amps, -amps] * 3, abs=1e-15)
    trims = [line for line in lines if line.startswith("alter vtrim")]
    assert trims[:8] == [f"alter vtrim{k} dc=0" for k in range(8)]
    assert trims[8:16] == [f"alter vtrim{k} dc={1.62 if k == 7 else 0:g}" for k in range(8)]
    assert trims[16:] == [f"alter vtrim{k} dc=1.62" for k in range(8)]
    assert lines.count("op") == 9


# --- Offset search ------------------------------------------------------------

GAIN = 100.9


def amplifier(trim_v, gain=GAIN, bend=0.0):
    """Closed-loop output in V of a part whose trim adds trim_v at the input, bent by a cubic term."""
    def output_at(volts):
        x = volts + trim_v
        return gain * x - bend * x ** 3
    return output_at


@pytest.mark.parametrize("trim_mv", [-6.97, 6.92])
def test_offset_that_cancels_the_trim(trim_mv):
    volts, output, points = headroom.cancelling_offset(amplifier(trim_mv / 1000), 0.02e-3)
    assert volts * 1000 == pytest.approx(-trim_mv + 0.02 / GAIN, abs=0.01)
    assert abs(output - 0.02e-3) <= headroom.MATCH_V
    assert points == 2


def test_secant_after_a_first_step_of_the_wrong_sign():
    volts, output, points = headroom.cancelling_offset(amplifier(-5e-3, gain=-80.0, bend=2e4), 0.0)
    assert abs(output) <= headroom.MATCH_V
    assert volts * 1000 == pytest.approx(5.0, abs=0.02)
    assert 2 < points <= headroom.SEARCH_POINTS


def test_search_stops_by_count():
    calls = []

    def low_gain(volts):
        calls.append(volts)
        return amplifier(-7e-3, gain=80.0)(volts)

    with pytest.raises(headroom.SearchError, match="after 2 operating points"):
        headroom.cancelling_offset(low_gain, 0.0, points=2)
    assert len(calls) == 2


def test_output_that_does_not_move_fails():
    with pytest.raises(headroom.SearchError, match="stays at"):
        headroom.cancelling_offset(lambda volts: -0.7, 0.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.1"])
def test_unreadable_output_fails(bad):
    with pytest.raises(headroom.SearchError):
        headroom.cancelling_offset(lambda volts: bad, 0.0)
    with pytest.raises(headroom.SearchError):
        headroom.cancelling_offset(amplifier(1e-3), bad)


# --- Trimmed pairs on a stand-in session ---------------------------------------

class StandIn:
    """A session that answers the trimmed bench's commands with a linear MOP: the trim adds 54.7 uV
    a code from code 128, the sensor 12.4 uV/mT, and XMOP0 keeps 150 mV less a tenth of |output|."""

    def __init__(self, vdd, gm_sum):
        self.vdd, self.gm_sum = vdd, gm_sum
        self.trim = [0.0] * 8
        self.amps = self.offset_p = self.offset_n = 0.0
        self.operating_points = 0

    def command(self, text):
        words = text.split()
        if words[0] == "alter":
            value = float(words[2].removeprefix("dc="))
            if words[1].startswith("vtrim"):
                self.trim[int(words[1][5:])] = value
            elif words[1] == "isens":
                self.amps = value
            elif words[1] in ("voffp", "voffn"):
                setattr(self, f"offset_{words[1][-1]}", value)
        elif words[0] == "show":
            margin_mv = 150.0 - 100 * abs(self.output())
            Path(words[-1]).write_text(listing_text(margin_mv))
        return []

    def operating_point(self):
        self.operating_points += 1

    def code(self):
        return sum(1 << k for k, level in enumerate(self.trim) if level > self.vdd / 2)

    def output(self):
        field_v = self.amps * 4 / self.gm_sum
        return GAIN * (self.offset_p - self.offset_n + 54.7e-6 * (self.code() - 128) + field_v)

    def scalar(self, expression):
        assert expression == "v(outp) - v(outn)"
        return self.output()


def test_trimmed_pairs_on_a_linear_mop(tmp_path):
    spice = StandIn(1.62, 120e-6)
    bench = headroom.Trimmed(spice, 120e-6, 1.62)
    target, found = bench.offsets()
    assert target == pytest.approx(0.0, abs=1e-12)
    assert found[0][0] * 1000 == pytest.approx(128 * 0.0547, abs=0.01)
    assert found[255][0] * 1000 == pytest.approx(-127 * 0.0547, abs=0.01)
    assert found[128] == (0.0, target, 1)

    outputs = bench.listings(tmp_path, {code: value[0] for code, value in found.items()})
    assert outputs["out_trimmed_code0_m129mt_mv"] == pytest.approx(-GAIN * 12.4e-3 * 129, abs=1.0)
    assert outputs["out_trimmed_code255_p129mt_mv"] == pytest.approx(GAIN * 12.4e-3 * 129, abs=1.0)
    figures, lines = headroom.summarize(tmp_path, trimmed=True)
    assert figures["margin_trimmed_mv"] == pytest.approx(150.0 - 0.1 * GAIN * 12.4e-3 * 129, abs=0.1)
    assert figures["margin_trimmed_code128_0mt_mv"] == pytest.approx(150.0, abs=0.01)
    assert "offset cancelled" in lines[0]


def test_trimmed_listings_are_their_own(tmp_path):
    write_listings(tmp_path, {})
    with pytest.raises(headroom.ListingError, match="devices_trimmed_code0_0mt"):
        headroom.summarize(tmp_path, trimmed=True)


def test_garbled_trimmed_pair_fails(tmp_path):
    write_listings(tmp_path, {}, trimmed=True)
    (tmp_path / headroom.listing_name(255, 129.0, True)).write_text(listing_text(80.0).replace("0.7000", "0.7O00"))
    with pytest.raises(headroom.ListingError, match="unreadable"):
        headroom.summarize(tmp_path, trimmed=True)


def test_offset_figures_in_mv():
    found = {0: (6.9675e-3, -0.59e-3, 2), chain.MID_CODE: (0.0, 0.02e-3, 1), 255: (-6.9204e-3, 0.62e-3, 2)}
    figures, lines = headroom.offset_lines(0.02e-3, found)
    assert figures == pytest.approx({"offset_code0_mv": 6.9675, "offset_code128_mv": 0.0, "offset_code255_mv": -6.9204})
    assert lines[2] == "code 255: -6.9204 mV at the input, output 0.62 mV against 0.02 mV at code 128, operating points run: 2"
