import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "spice" / "lipcom_dac.sp"

# kit cells by their port order (Y, inputs..., VDD, VSS)
GATES = {
    "sg13g2_inv_1": lambda a: not a,
    "sg13g2_nor2_1": lambda a, b: not (a or b),
    "sg13g2_nand2_1": lambda a, b: not (a and b),
    "sg13g2_a21oi_1": lambda a1, a2, b1: not ((a1 and a2) or b1),
}
INPUTS = ("sgn", "mag0", "mag1", "mag2", "mag3", "mag4", "half")


def dac_body():
    text = DECK.read_text()
    body = re.search(r"^\.subckt lipcom_dac sgn .*?^\.ends lipcom_dac$", text, re.M | re.S)
    assert body, "no lipcom_dac subcircuit"
    lines = [line.split() for line in body.group(0).splitlines()[1:-1]]
    return [line for line in lines if line and not line[0].startswith("*")]


def evaluate(lines, word):
    """Logic levels of every net for one input word."""
    nets = dict(word)
    unknown = [line[0] for line in lines if line[-1].startswith("sg13g2_") and line[-1] not in GATES]
    assert not unknown, f"no logic function for {unknown}"
    gates = [line for line in lines if line[-1] in GATES]
    for _ in range(len(gates)):
        for line in gates:
            output, *inputs = line[1:-3]
            if all(net in nets for net in inputs):
                nets[output] = GATES[line[-1]](*(nets[net] for net in inputs))
    return nets


def units(lines):
    """(instance, en, enb, weight in half units) of every DAC cell."""
    weights = {"lipcom_dac_unit": 2, "lipcom_dac_half": 1}
    return [(line[0], line[1], line[2], weights[line[-1]]) for line in lines if line[-1] in weights]


@pytest.mark.parametrize("code", range(32))
def test_every_code_enables_its_units(code):
    lines = dac_body()
    word = {name: False for name in INPUTS}
    word.update({f"mag{bit}": bool(code >> bit & 1) for bit in range(5)})
    nets = evaluate(lines, word)
    current = 0
    for instance, en, enb, weight in units(lines):
        assert en in nets and enb in nets, f"{instance}: enable not driven"
        assert nets[enb] == (not nets[en]), f"{instance}: en and enb agree at code {code}"
        segment = re.fullmatch(r"xs(\d+)_\d", instance)
        if segment:
            assert nets[en] == (code >> 1 >= int(segment.group(1))), f"{instance} wrong at code {code}"
        current += weight * nets[en]
    assert current == 2 * code


def test_segments_hold_two_units_each():
    names = [instance for instance, *_ in units(dac_body())]
    for k in range(1, 16):
        assert sorted(name for name in names if re.fullmatch(rf"xs{k}_\d", name)) == [f"xs{k}_1", f"xs{k}_2"]
    assert "xu0_1" in names and "xhalf" in names and len(names) == 32
