import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import device_area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_areas():
    result = device_area.areas((CASES / "device_listing.txt").read_text())
    # 20 x 0.13 + 6.8 + 6.8 um² of nmos plus a 26 x 10 um MIM in the bootstrap
    assert result["bootstrap"] == pytest.approx(2.6 + 13.6 + 260.0)
    # 36 x 0.13 + 1 + 2 um² of pmos in a driver
    assert result["dac_driver"] == pytest.approx(4.68 + 3.0)
    assert set(result) == {"bootstrap", "dac_driver"}


def test_garbled_number_fails():
    text = (CASES / "device_listing.txt").read_text().replace("6.800000000000000e-12", "6.8x-12", 1)
    with pytest.raises(device_area.ListingError):
        device_area.areas(text)


def test_empty_listing_fails():
    with pytest.raises(device_area.ListingError):
        device_area.areas("Error: incomplete or empty netlist\n")


def test_unknown_block_fails():
    text = (CASES / "device_listing.txt").read_text().replace("xtop.xda10.xpr", "xtop.xqq.xpr")
    with pytest.raises(device_area.ListingError):
        device_area.areas(text)


def test_multiplier_counts_every_copy():
    # the driver's pmos line with mult=3 counts three times its 7.68 um²
    text = (CASES / "device_listing.txt").read_text()
    line = next(l for l in text.splitlines() if "n.xtop.xda10.xpr" in l)
    result = device_area.areas(text.replace(line, line + "     mult=    3.000000000000000e+00"))
    assert result["dac_driver"] == pytest.approx(3 * (4.68 + 3.0))


def test_garbled_multiplier_fails():
    text = (CASES / "device_listing.txt").read_text()
    line = next(l for l in text.splitlines() if "n.xtop.xda10.xpr" in l)
    with pytest.raises(device_area.ListingError):
        device_area.areas(text.replace(line, line + "     mult=    3.0x+00"))
