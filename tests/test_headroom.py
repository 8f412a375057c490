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
