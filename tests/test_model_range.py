import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from model_range import RangeError, devices, outside

CASES = ROOT / "tests" / "cases" / "model_range"


def test_known_devices():
    found, parametric = devices((CASES / "devices.spice").read_text())
    sizes = {name: (length, finger) for name, length, finger in found}
    assert sizes["XMinside"] == pytest.approx((8e-6, 10e-6))
    assert sizes["XMwide"] == pytest.approx((8e-6, 40e-6))
    assert parametric == ["XMswitch"]
    assert "XRnot_a_device" not in sizes


def test_outside_devices_are_named():
    assert outside((CASES / "devices.spice").read_text()) == ["XMlong", "XMwide"]


def test_garbled_geometry_fails():
    with pytest.raises(RangeError):
        outside("XMbad a b c d sg13_lv_nmos w=2x l=1u\n")
    with pytest.raises(RangeError):
        outside("XMbad a b c d sg13_lv_nmos l=1u\n")


@pytest.mark.parametrize("cell", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.stem)
def test_cells_inside_the_model_range(cell):
    assert outside(cell.read_text()) == []
