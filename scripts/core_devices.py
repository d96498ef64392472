"""The devices that the headroom row holds, found by their connections in a netlist.

The same rules read the schematics (stage subcircuits under lipcom_core, unit subcircuits under
lipcom_dac) and the flat extracted leaves, whose devices are renumbered but whose labelled nets
keep their names.
"""

import math
from dataclasses import dataclass

from measure import MeasurementError

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUPPLIES = {"vdd", "vss"}
CORE = "lipcom_core"
BIAS = "lipcom_bias"
DAC = "lipcom_dac"

# Ports of the bias and the DAC that the rules start from
SINK_GATE = "vbu"
CASCODE_GATE = "vbuc"
LEG_OUTPUTS = ("ib1", "ib2", "ib3", "vbuc")


@dataclass(frozen=True)
class Mos:
    path: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def polarity(self):
        return MOS_MODELS[self.model]

    @property
    def diffusions(self):
        return {self.drain, self.source}

    def other_diffusion(self, net):
        return self.source if self.drain == net else self.drain


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(" $")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    circuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasurementError(f"unexpected .subckt line: {line}")
            current = words[1]
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif current is not None:
            circuits[current][1].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return circuits


def flatten(circuits, top=CORE):
    """Every MOS below the subcircuit top, named by its instance path as ngspice names it."""
    if top not in circuits:
        raise MeasurementError(f"the netlist holds no subcircuit {top}")
    devices = []

    def expand(name, nets, prefix):
        ports, body = circuits[name]
        for line in body:
            words = line.split()
            if words[0][0] == "m":
                raise MeasurementError(f"a MOS must be a kit subcircuit instance: {line}")
            if words[0][0] != "x":
                continue
            head = [word for word in words if "=" not in word]
            instance, model, nodes = head[0], head[-1], head[1:-1]
            local = [nets.get(node, prefix + node) for node in nodes]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise MeasurementError(f"a MOS needs four nodes: {line}")
                devices.append(Mos(prefix.replace("/", ".") + instance, model, local[0], local[1], local[2]))
            elif model in circuits:
                inner_ports = circuits[model][0]
                if len(nodes) != len(inner_ports):
                    raise MeasurementError(f"{instance} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)} ports")
                expand(model, dict(zip(inner_ports, local)), prefix + instance + "/")

    ports = circuits[top][0]
    expand(top, {port: port for port in ports}, "")
    return devices


def active(device, control=frozenset()):
    """Not a dummy (gate on a supply, or drain and source on one net) and not a switch."""
    return device.gate not in control | SUPPLIES and len(device.diffusions) == 2


def judged(devices):
    """The core's devices that the headroom row holds, as (device, role) in netlist order.

    Roles: "pair" for the input devices of the resistor-loaded stages, "tail" for tail mirror
    outputs, "mirror" for the diodes that feed them. Left out are the trim_en switches and the
    trim_en inverter, dummies, and the active-load stage (its pair drains meet pMOS drains), which
    has latched to one side at the trip point, so its load and output devices sit in triode by design.
    """
    control = {"trim_en"}
    switched_n = {device.other_diffusion("vss") for device in devices
                  if device.polarity == "n" and device.gate == "trim_en" and "vss" in device.diffusions}
    switched_p = {device.other_diffusion("vdd") for device in devices
                  if device.polarity == "p" and device.gate == "trim_en" and "vdd" in device.diffusions}
    control |= switched_n & switched_p

    nmos = [device for device in devices if device.polarity == "n" and active(device, control)]
    pmos_diffusions = {net for device in devices if device.polarity == "p" for net in device.diffusions}

    tails = [device for device in nmos if "vss" in device.diffusions and device.other_diffusion("vss") not in SUPPLIES]
    tail_nets = {device.other_diffusion("vss") for device in tails}
    pairs, real_tails = [], set()
    for net in tail_nets:
        members = [device for device in nmos if net in device.diffusions and "vss" not in device.diffusions]
        if len({device.gate for device in members}) < 2:
            continue
        real_tails.add(net)
        if not any(device.other_diffusion(net) in pmos_diffusions for device in members):
            pairs += members
    tails = [device for device in tails if device.other_diffusion("vss") in real_tails]
    mirror_gates = {device.gate for device in tails}
    mirrors = [device for device in nmos
               if device.gate in mirror_gates and device.diffusions == {device.gate, "vss"}]

    if not pairs:
        raise MeasurementError("no resistor-loaded differential pair found in the core")
    if not tails:
        raise MeasurementError("no tail mirror found in the core")
    roles = {id(device): "pair" for device in pairs}
    roles |= {id(device): "tail" for device in tails}
    roles |= {id(device): "mirror" for device in mirrors}
    return [(device, roles[id(device)]) for device in devices if id(device) in roles]


def dac_judged(devices):
    """The DAC's unit sinks (gate on vbu, source on vss) and the cascodes (gate on vbuc) above them.

    Every unit and the half cell count, enabled or not, since a disabled unit keeps its current
    flowing into vdd. The switches and the inverters are left out.
    """
    nmos = [device for device in devices if device.polarity == "n" and active(device)]
    sinks = [device for device in nmos if device.gate == SINK_GATE and "vss" in device.diffusions]
    drains = {device.other_diffusion("vss") for device in sinks}
    cascodes = [device for device in nmos if device.gate == CASCODE_GATE and device.diffusions & drains]
    if not sinks:
        raise MeasurementError(f"no unit sink (nMOS with its gate on {SINK_GATE}) found in the DAC")
    for net in drains:
        # parallel fingers of one cascode lead to one net
        above = {device.other_diffusion(net) for device in cascodes if net in device.diffusions}
        if len(above) != 1:
            raise MeasurementError(f"unit sink drain {net} meets {len(above)} cascodes")
    roles = {id(device): "unit sink" for device in sinks}
    roles |= {id(device): "unit cascode" for device in cascodes}
    return [(device, roles[id(device)]) for device in devices if id(device) in roles]


def bias_judged(devices):
    """The bias's iref reference legs and the pMOS mirror legs that leave it.

    Reference legs: the sinks with gate and drain on vbu, and the cascodes stacked on them. Mirror
    legs: the pMOS chain from each bias output (stage tails, DAC cascode bias) up to vdd, with
    parallel fingers taken together. The constant-gm core, its start-up and the diodes that feed
    the mirrors hold their own operating point and are left to the start-up row.
    """
    nmos = [device for device in devices if device.polarity == "n" and active(device)]
    pmos = [device for device in devices if device.polarity == "p" and active(device)]
    sinks = [device for device in nmos if device.gate == SINK_GATE and device.diffusions == {SINK_GATE, "vss"}]
    cascodes = [device for device in nmos if SINK_GATE in device.diffusions and "vss" not in device.diffusions]
    legs = []
    for output in LEG_OUTPUTS:
        net, chain = output, []
        while net != "vdd":
            step = [device for device in pmos if net in device.diffusions and device not in chain]
            above = {device.other_diffusion(net) for device in step}
            if len(above) != 1 or len(chain) > 4:
                raise MeasurementError(f"the mirror leg to {output} does not lead to vdd through one pMOS at {net}")
            chain += step
            net = above.pop()
        legs += chain
    leg_mirrors = [device for device in legs if "vdd" in device.diffusions]
    leg_cascodes = [device for device in legs if "vdd" not in device.diffusions]

    for name, group in (("reference sink", sinks), ("reference cascode", cascodes)):
        if not group:
            raise MeasurementError(f"no {name} found in the bias")
    roles = {id(device): "reference sink" for device in sinks}
    roles |= {id(device): "reference cascode" for device in cascodes}
    roles |= {id(device): "mirror leg cascode" for device in leg_cascodes}
    roles |= {id(device): "mirror leg" for device in leg_mirrors}
    return [(device, roles[id(device)]) for device in devices if id(device) in roles]


RULES = {CORE: judged, BIAS: bias_judged, DAC: dac_judged}


def constant_gm(devices):
    """{schematic name: device} of the constant-gm core's devices that the start-up bench reads.

    xm1 is the diode on vbn, xm2a to xm2d the four devices from nmid to degen, xpm1 and xpm2 the
    pMOS mirror devices under the cascodes to vbp and vbnc, and xpc2 to xpc5 the pMOS cascodes to
    vbnc and the three stage outputs.
    """
    active_devices = [device for device in devices if active(device)]

    def find(polarity, gate, nets):
        return [device for device in active_devices
                if device.polarity == polarity and device.gate == gate and set(nets) <= device.diffusions]

    found = {"xm1": find("n", "vbn", ["vbn", "vss"]),
             "xm2": sorted(find("n", "vbn", ["nmid", "degen"]), key=lambda device: device.path)}
    for name, drain in (("xpc1", "vbp"), ("xpc2", "vbnc"), ("xpc3", "ib1"), ("xpc4", "ib2"), ("xpc5", "ib3")):
        found[name] = find("p", "vbpc", [drain])
    for leg in ("1", "2"):
        cascodes = found["xpc" + leg]
        if len(cascodes) == 1:
            middle = cascodes[0].other_diffusion("vbp" if leg == "1" else "vbnc")
            found["xpm" + leg] = find("p", "vbp", ["vdd", middle])
    if len(found.get("xm2", [])) != 4:
        raise MeasurementError(f"the constant-gm core needs four xm2 devices, found {len(found.get('xm2', []))}")
    names = {f"xm2{letter}": device for letter, device in zip("abcd", found.pop("xm2"))}
    for name in ("xm1", "xpc1", "xpc2", "xpc3", "xpc4", "xpc5", "xpm1", "xpm2"):
        if len(found.get(name, [])) != 1:
            raise MeasurementError(f"the constant-gm core's {name} is not one device in the netlist")
        names[name] = found[name][0]
    return names


def smallest_margin(readings):
    """(vds - vdss, key) of the reading with the least margin; readings are (key, vds, vdss)."""
    worst = None
    for key, vds, vdss in readings:
        if not all(map(math.isfinite, (vds, vdss))):
            raise MeasurementError(f"{key}: vds {vds} or vdss {vdss} is not a number")
        margin = vds - vdss
        if worst is None or margin < worst[0]:
            worst = (margin, key)
    if worst is None:
        raise MeasurementError("no device was read")
    return worst
