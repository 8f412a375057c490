# =============================================================================
# test_headroom.py  saturation margin from ngspice's device listing
# =============================================================================
from pathlib import Path

import pytest

from benches import headroom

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


def write_listings(folder, margins_mv):
    """One listing a pair, where the output device XMOP0 has the margin given (120 mV elsewhere) and
    the CMFB device XMC2 always 180 mV."""
    for code in headroom.CODES:
        for field in headroom.FIELDS_MT:
            outp = 0.1 + margins_mv.get((code, field), 120.0) / 1000
            (folder / headroom.listing_name(code, field)).write_text(LISTING.format(outp=outp))


def test_least_margin_over_nine_pairs(tmp_path):
    write_listings(tmp_path, {(0, -129.0): 25.5, (255, 129.0): 30.1})
    figures, where = headroom.summarize(tmp_path)
    assert figures["margin_mv"] == pytest.approx(25.5)
    assert (figures["worst_code"], figures["worst_field_mt"]) == (0, -129.0)
    assert figures["margin_code255_p129mt_mv"] == pytest.approx(30.1)
    assert figures["margin_code128_0mt_mv"] == pytest.approx(120.0)
    assert len([name for name in figures if name.startswith("margin_code")]) == 9
    assert "m.xcore.xmop0" in where and "code 0, -129 mT" in where and "1 dummies" in where


@pytest.mark.parametrize("first,second,worst", [(40.0, 60.0, (0, 129.0)), (60.0, 40.0, (255, -129.0))])
def test_worst_pair_in_both_orders(tmp_path, first, second, worst):
    write_listings(tmp_path, {(0, 129.0): first, (255, -129.0): second})
    figures, _ = headroom.summarize(tmp_path)
    assert (figures["worst_code"], figures["worst_field_mt"]) == worst
    assert figures["margin_mv"] == pytest.approx(40.0)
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
