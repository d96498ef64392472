import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import core_devices  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def roles(name):
    text = (CASES / name).read_text()
    return {device.path: role for device, role in core_devices.judged(core_devices.flatten(core_devices.subcircuits(text)))}


def test_schematic_devices_and_roles():
    assert roles("core_schematic.sp") == {
        "xs1.xm1": "pair", "xs1.xm2": "pair",
        "xs1.xmb": "mirror", "xs1.xmt1": "tail", "xs1.xmt2": "tail",
        "xs3.xmb": "mirror", "xs3.xmt1": "tail",
    }


def test_extracted_devices_and_roles():
    # swapped drain and source (x3, x8), fingers as devices, a dummy (x9) and switches (x0, x1, x14)
    assert roles("core_extracted.sp") == {
        "x2": "pair", "x3": "pair", "x4": "pair", "x5": "pair",
        "x6": "mirror", "x7": "tail", "x8": "tail",
        "x15": "mirror", "x16": "tail",
    }


def test_hierarchical_nets_are_joined_through_ports():
    text = (CASES / "core_schematic.sp").read_text()
    devices = {device.path: device for device in core_devices.flatten(core_devices.subcircuits(text))}
    assert devices["xs1.xm1"].drain == "mid_p"
    assert devices["xs3.xm2"].gate == "mid_p"
    assert devices["xs1.xm1"].source == devices["xs1.xmt1"].drain == "xs1/tail"
    assert devices["xs3.xm1"].source == "xs3/tail"


@pytest.mark.parametrize("name", ["core_garbled.sp", "core_empty.sp", "core_no_pair.sp", "no_such_file.sp"])
def test_bad_netlists_fail(name):
    with pytest.raises((MeasurementError, OSError)):
        roles(name)


def test_mos_with_three_nodes_fails():
    text = ".subckt lipcom_core a b vss\nxm1 a b vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(MeasurementError):
        core_devices.flatten(core_devices.subcircuits(text))


def test_wrong_port_count_fails():
    text = ".subckt inner a b c\n.ends\n.subckt lipcom_core a b\nx1 a b inner\n.ends\n"
    with pytest.raises(MeasurementError):
        core_devices.flatten(core_devices.subcircuits(text))


def test_smallest_margin_in_either_order():
    readings = [("a", 0.300, 0.130), ("b", 0.195, 0.160), ("c", 0.250, 0.100)]
    assert core_devices.smallest_margin(readings) == (pytest.approx(0.035), "b")
    assert core_devices.smallest_margin(readings[::-1]) == (pytest.approx(0.035), "b")


def test_negative_margin_is_kept():
    margin, key = core_devices.smallest_margin([("a", 0.100, 0.160), ("b", 0.090, 0.110)])
    assert (margin, key) == (pytest.approx(-0.060), "a")


@pytest.mark.parametrize("readings", [[], [("a", float("nan"), 0.1)], [("a", 0.2, float("inf"))]])
def test_missing_or_unread_values_fail(readings):
    with pytest.raises(MeasurementError):
        core_devices.smallest_margin(readings)
