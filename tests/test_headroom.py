import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import core_devices  # noqa: E402
import headroom  # noqa: E402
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


def block_roles(name, block):
    text = (CASES / name).read_text()
    devices = core_devices.flatten(core_devices.subcircuits(text), block)
    return {device.path: role for device, role in core_devices.RULES[block](devices)}


def test_dac_schematic_devices_and_roles():
    assert block_roles("dac_schematic.sp", "lipcom_dac") == {
        "xhalf.xsink1": "unit sink", "xhalf.xcasc1": "unit cascode",
        "xu0_1.xsink1": "unit sink", "xu0_1.xcasc1": "unit cascode",
        "xu0_1.xsink2": "unit sink", "xu0_1.xcasc2": "unit cascode",
    }


def test_dac_extracted_devices_and_roles():
    # a swapped sink (x12), a cascode in two fingers (x13, x14), dummies (x21, x22)
    assert block_roles("dac_extracted.sp", "lipcom_dac") == {
        "x6": "unit sink", "x7": "unit cascode",
        "x12": "unit sink", "x13": "unit cascode", "x14": "unit cascode",
        "x15": "unit sink", "x16": "unit cascode",
    }


def test_bias_schematic_devices_and_roles():
    assert block_roles("bias_schematic.sp", "lipcom_bias") == {
        "xleg1.xpm": "mirror leg", "xleg1.xpc": "mirror leg cascode",
        "xleg2.xpm": "mirror leg", "xleg2.xpc": "mirror leg cascode",
        "xleg3.xpm": "mirror leg", "xleg3.xpc": "mirror leg cascode",
        "xnc1": "reference cascode", "xnc2": "reference cascode", "xnc3": "reference cascode",
        "xnm1": "reference sink", "xnm2": "reference sink", "xnm3": "reference sink",
        "xpm6": "mirror leg",
    }


def test_bias_extracted_devices_and_roles():
    # a swapped sink (x15), the ib2 cascode in two fingers (x6, x7), dummies (x10, x17, x18)
    assert block_roles("bias_extracted.sp", "lipcom_bias") == {
        "x3": "mirror leg", "x4": "mirror leg cascode",
        "x5": "mirror leg", "x6": "mirror leg cascode", "x7": "mirror leg cascode",
        "x8": "mirror leg", "x9": "mirror leg cascode",
        "x11": "reference cascode", "x12": "reference cascode", "x13": "reference cascode",
        "x14": "reference sink", "x15": "reference sink", "x16": "reference sink",
        "x19": "mirror leg",
    }


@pytest.mark.parametrize("name, block", [
    ("dac_no_cascode.sp", "lipcom_dac"), ("bias_no_leg.sp", "lipcom_bias"),
    ("core_schematic.sp", "lipcom_dac"), ("core_garbled.sp", "lipcom_bias"), ("no_such_file.sp", "lipcom_dac"),
])
def test_bad_block_netlists_fail(name, block):
    with pytest.raises((MeasurementError, OSError)):
        block_roles(name, block)


def test_blocks_are_found_in_the_analog_top():
    top = headroom.top_text()
    assert headroom.instances(top) == {"lipcom_core": "xchannel.xcore", "lipcom_bias": "xbias",
                                       "lipcom_dac": "xchannel.xdac"}
    with pytest.raises(MeasurementError):
        headroom.instances(top.replace(" lipcom_dac\n", " lipcom_dac_copy\n"))


def constant_gm_paths(text):
    devices = core_devices.flatten(core_devices.subcircuits(text), "lipcom_bias")
    return {name: device.path for name, device in core_devices.constant_gm(devices).items()}


def test_constant_gm_devices_in_the_schematic_keep_their_names():
    text = (Path(__file__).resolve().parents[1] / "spice" / "lipcom_bias.sp").read_text()
    assert constant_gm_paths(text) == {name: name for name in (
        "xm1", "xm2a", "xm2b", "xm2c", "xm2d", "xpc1", "xpc2", "xpc3", "xpc4", "xpc5", "xpm1", "xpm2")}


def test_constant_gm_devices_in_an_extraction():
    assert constant_gm_paths((CASES / "bias_core_extracted.sp").read_text()) == {
        "xm1": "x3", "xm2a": "x1", "xm2b": "x2", "xm2c": "x4", "xm2d": "x5",
        "xpc1": "x17", "xpc2": "x19", "xpc3": "x16", "xpc4": "x20", "xpc5": "x18",
        "xpm1": "x11", "xpm2": "x13",
    }


@pytest.mark.parametrize("name", ["bias_core_short.sp", "bias_extracted.sp", "core_schematic.sp"])
def test_constant_gm_core_missing_fails(name):
    with pytest.raises(MeasurementError):
        constant_gm_paths((CASES / name).read_text())
