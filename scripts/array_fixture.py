"""The eight-channel array with one whole channel and seven load stand-ins, built from spice/lipcom8.sp."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasurementError, read_columns

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = 8
FAR = (0, 7)
WHOLE = 7
BITS = ("sgn", "mag0", "mag1", "mag2", "mag3", "mag4", "half")


def _read(name):
    return (ROOT / "spice" / name).read_text()


def channel_ports():
    """The ports of lipcom_channel, in order, from its .subckt line."""
    header = re.search(r"^\.subckt lipcom_channel ((?:.*\n\+)*.*)$", _read("lipcom_channel.sp"), flags=re.M)
    if not header:
        raise MeasurementError("no .subckt line of lipcom_channel in spice/lipcom_channel.sp")
    return " ".join(header.group(1).replace("\n+", " ").split())


def _subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, flags=re.M | re.S)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def _line(text, pattern, what):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise MeasurementError(f"expected one {what}, found {len(found)}")
    return found[0]


def _with_dac_sense(dac_line):
    """The DAC's outputs moved to dac_p and dac_n, with 0 V sources from the load nodes into them."""
    sensed, count = re.subn(r" trim_p trim_n ", " dac_p dac_n ", dac_line)
    if count != 1:
        raise MeasurementError(f"the DAC line has no trim_p trim_n pair: {dac_line}")
    return f"{sensed}\nvsense_p trim_p dac_p 0\nvsense_n trim_n dac_n 0"


def whole_channel():
    """lipcom_channel as drawn in spice/lipcom_channel.sp, with the DAC current sensed."""
    text = _subckt(_read("lipcom_channel.sp"), "lipcom_channel")
    dac = _line(text, r"^xdac .* lipcom_dac$", "DAC in the channel")
    text = text.replace(dac, _with_dac_sense(dac))
    return text.replace(".subckt lipcom_channel ", ".subckt lipcom_channel_sensed ", 1).replace(
        ".ends lipcom_channel", ".ends lipcom_channel_sensed")


def load_channel():
    """A channel without its core: the DAC, the stage-1 loads and pair at balance, the tail diodes."""
    channel = _read("lipcom_channel.sp")
    dac = _line(channel, r"^xdac .* lipcom_dac$", "DAC in the channel")
    stage1 = _subckt(_read("lipcom_stage1.sp"), "lipcom_stage1")
    loads = [_line(stage1, rf"^{name} vdd {node} vss rppd .*$", f"stage-1 load {name}")
             for name, node in (("xr1", "trim_p"), ("xr2", "trim_n"))]
    pair = [_line(stage1, rf"^{name} {node} {gate} tail vss .*$", f"stage-1 input {name}").replace(f" {gate} tail ", " vth tail ", 1)
            for name, node, gate in (("xm1", "trim_p", "gate"), ("xm2", "trim_n", "vth"))]
    tail = re.findall(r"^xmt\d+ tail ib1 vss vss .*$", stage1, flags=re.M)
    if not tail:
        raise MeasurementError("no stage-1 tail devices in spice/lipcom_stage1.sp")
    diodes = []
    for stage, line in ((1, "ib1"), (2, "ib2"), (3, "ib3")):
        text = _subckt(_read(f"lipcom_stage{stage}.sp"), f"lipcom_stage{stage}")
        diodes.append(_line(text, rf"^xmb {line} {line} vss vss .*$", f"stage-{stage} tail diode").replace("xmb ", f"xmb{stage} ", 1))
    return "\n".join((
        f".subckt lipcom_channel_load {channel_ports()}",
        _with_dac_sense(dac),
        "",
        "* stage-1 loads",
        *loads,
        "",
        "* input pair with both gates on vth and its tail mirror",
        "* Ideal sinks of half the tail here took NR to about 30 iterations a time point, since",
        "* they pull the load nodes without bound while the supply and the bias start.",
        *pair,
        *tail,
        "",
        "* tail diodes of the three stages",
        *diodes,
        ".ends lipcom_channel_load",
    ))


def array():
    """lipcom8 renamed lipcom8_bench, channel WHOLE kept whole and the others as load stand-ins."""
    text = _subckt(_read("lipcom8.sp"), "lipcom8")
    text = text.replace(".subckt lipcom8 ", ".subckt lipcom8_bench ", 1).replace(".ends lipcom8", ".ends lipcom8_bench")
    for channel in range(CHANNELS):
        cell = "lipcom_channel_sensed" if channel == WHOLE else "lipcom_channel_load"
        pattern = rf"^(xch{channel} (?:.*\n\+)*.*) lipcom_channel$"
        text, count = re.subn(pattern, rf"\1 {cell}", text, flags=re.M)
        if count != 1:
            raise MeasurementError(f"channel {channel} is not one lipcom_channel instance in spice/lipcom8.sp")
    return text


def pins():
    """Port names of lipcom8 in order."""
    header = re.search(r"^\.subckt lipcom8 ((?:.*\n\+)*.*)$", _read("lipcom8.sp"), flags=re.M)
    return header.group(1).replace("\n+", " ").split()


def instance(connect):
    """The lipcom8_bench instance with each pin on connect(pin), which defaults to the pin's name."""
    nodes = [connect(pin) or pin for pin in pins()]
    lines, line = [], "xdut"
    for node in nodes:
        if len(line) + len(node) > 96:
            lines.append(line)
            line = "+"
        line += f" {node}"
    lines.append(line + " lipcom8_bench")
    return "\n".join(lines)


def word_pin(channel, bit):
    """The array pin of one word bit, for example mag3_2 or sgn5."""
    return f"{bit}{channel}" if bit in ("sgn", "half") else f"mag{channel}_{bit[3:]}"


def header(title):
    return "\n".join((
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        whole_channel(),
        load_channel(),
        array(),
        ".options klu",
    ))


def dac_current(channel):
    """Differential DAC output current of a channel, trim_p less trim_n, as an ngspice expression."""
    path = f"xdut.xch{channel}"
    return f"i(v.{path}.vsense_p)-i(v.{path}.vsense_n)"


def run(folder, name, text, columns):
    """Runs a deck in batch ngspice; returns the columns that its control block wrote to NAME.txt."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^error|fatal|timestep too small|aborted|no such vector", log, flags=re.M | re.I):
        raise MeasurementError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    data = read_columns(folder / f"{name}.txt")
    missing = [column for column in columns if column not in data]
    if missing:
        raise MeasurementError(f"{name}.txt has no {', '.join(missing)}")
    return data
