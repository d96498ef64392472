import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import startup  # noqa: E402
from core_devices import Mos  # noqa: E402
from measure import MeasurementError  # noqa: E402

TEMPLATE = """LIPCOM start-up
.include spice/lipcom_channel.sp
.include spice/lipcom.sp
.param vdd=1.2 vth=0.98 ramp_us=1
.control
save @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] @n.xdut.xbias.xpc3.nsg13_lv_pmos[ids]
.endc
"""
NAMES = {"xm1": Mos("x3", "sg13_lv_nmos", "vbn", "vbn", "vss"), "xpc3": Mos("x16", "sg13_lv_pmos", "ib1", "vbpc", "a_1_1#")}


@pytest.fixture(autouse=True)
def environment(monkeypatch):
    monkeypatch.setitem(os.environ, "SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setitem(os.environ, "SIGNOFF_NETLIST", "/run/cells.spice")


def test_deck_renames_devices_and_sets_parameters():
    text = startup.deck(TEMPLATE, NAMES, "1.08", "100")
    assert "@n.xdut.xbias.x3.nsg13_lv_nmos[ids]" in text
    assert "@n.xdut.xbias.x16.nsg13_lv_pmos[ids]" in text
    assert "xm1" not in text and "xpc3" not in text
    assert ".param vdd=1.08 vth=0.98 ramp_us=100" in text
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text


def test_deck_with_an_unknown_device_fails():
    with pytest.raises(MeasurementError):
        startup.deck(TEMPLATE, {"xm1": NAMES["xm1"]}, "1.2", "1")


def test_deck_without_its_parameters_fails():
    with pytest.raises(MeasurementError):
        startup.deck(TEMPLATE.replace("ramp_us=1", ""), NAMES, "1.2", "1")


PRINTED = """settle_ramp_us = 4.960000e+00
settle_held_us = 1.250000e+00
settle_us = 4.960000e+00
dac_settle_us = 1.210000e+01
loop_gain = 5.130000e-01
loop_gain_probe = 5.200000e-01
core_ua = 2.070000e+00
r_b_kohm = 2.790000e+01
"""


def test_figures_are_read():
    values = startup.figures("Circuit: LIPCOM\n" + PRINTED)
    assert values["settle_us"] == pytest.approx(4.96)
    assert values["loop_gain"] == pytest.approx(0.513)
    assert values["r_b_kohm"] == pytest.approx(27.9)


@pytest.mark.parametrize("output", [PRINTED.replace("loop_gain = 5.130000e-01\n", ""),
                                    PRINTED + "settle_us = 1.0\n", "", PRINTED.replace("2.790000e+01", "garbled")])
def test_missing_repeated_or_garbled_figures_fail(output):
    with pytest.raises((MeasurementError, ValueError)):
        startup.figures(output)
