"""Headroom bench: the smallest Vds - Vdsat of the core's gain devices and tail mirrors, the DAC
unit legs and the bias's reference and mirror legs, at the trip point."""

import os
import sys
from pathlib import Path

import core_devices
import measure
from fixture import NOMINAL_STEP, ROOT, Bench
from step_levels import balanced_input

LEVELS = (31.5, -31.5, 0.5, -0.5)
BALANCE_LIMIT = 1e-3  # V between the stage-1 outputs at the operating point
TOP = "lipcom"


def level_word(level):
    return {"sgn": int(level > 0), "mag": int(abs(level) - 0.5), "half": 1}


def instances(top_text):
    """{block: instance path in the analog top} for the blocks that the row holds, through the
    channel level."""
    circuits = core_devices.subcircuits(top_text)
    found = {}

    def visit(circuit, prefix):
        for line in circuits[circuit][1]:
            words = [word for word in line.split() if "=" not in word]
            if words[-1] in core_devices.RULES:
                if words[-1] in found:
                    raise measure.MeasurementError(f"{words[-1]} is placed twice in {TOP}")
                found[words[-1]] = prefix + words[0]
            elif words[0].lower().startswith("x") and words[-1] in circuits:
                visit(words[-1], f"{prefix}{words[0]}.")

    if TOP not in circuits:
        raise measure.MeasurementError(f"the analog top {TOP} is not defined")
    visit(TOP, "")
    missing = set(core_devices.RULES) - set(found)
    if missing:
        raise measure.MeasurementError(f"{TOP} does not place {', '.join(sorted(missing))}")
    return found


def top_text():
    return "".join((ROOT / f"spice/{name}.sp").read_text() for name in ("lipcom_channel", TOP))


def judged_devices(netlist, top_text):
    """(probe path, device, role) of every device that the row holds, block by block."""
    circuits = core_devices.subcircuits(netlist)
    devices = []
    for block, instance in instances(top_text).items():
        for device, role in core_devices.RULES[block](core_devices.flatten(circuits, block)):
            devices.append((f"{instance}.{device.path}", device, role))
    return devices


def device_value(bench, path, device, quantity):
    bench.spice.command(f"let headroom_probe = @n.xdut.{path}.n{device.model}[{quantity}]")
    return bench.spice.value("headroom_probe")


def main():
    devices = judged_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), top_text())
    bench = Bench("headroom")
    readings = {}
    for level in LEVELS:
        bench.word(**level_word(level))
        # coarse about the nominal balance (the whole trim range if that misses), then fine
        expected = bench.vth - level * NOMINAL_STEP
        try:
            balance = balanced_input(bench, expected - 8e-3, expected + 8e-3, step=1e-3)
        except measure.MeasurementError:
            balance = balanced_input(bench, bench.vth - 0.045, bench.vth + 0.045, step=2e-3)
        balance = balanced_input(bench, balance - 1e-3, balance + 1.02e-3, step=0.25e-3)

        # operating point with in held at the balance found by the sweep
        bench.spice.command(f"alter vin dc = {balance:.7g}")
        bench.spice.command(f"alter @vin[pwl] = [ 0 {balance:.7g} 1 {balance:.7g} ]")
        bench.spice.command("op")
        difference = bench.spice.value("xdut.xchannel.trim_p") - bench.spice.value("xdut.xchannel.trim_n")
        if abs(difference) > BALANCE_LIMIT:
            raise measure.MeasurementError(f"stage-1 outputs {difference * 1e3:.2f} mV apart at level {level:+g}")

        # PSP reports vds and vdss in the device's own orientation, so pMOS signs
        # and drain and source swapped by the extraction need no care here
        for path, device, role in devices:
            vds, vdss = device_value(bench, path, device, "vds"), device_value(bench, path, device, "vdss")
            readings.setdefault(role, []).append(((level, path), vds, vdss))

    print(f"devices = {len(devices)}")
    worst = None
    for role, group in readings.items():
        margin, (level, path) = core_devices.smallest_margin(group)
        print(f"{role.replace(' ', '_')}_mv = {margin * 1e3:.2f}")
        print(f"least margin of the {role} group in {path} at level {level:+g}")
        if worst is None or margin < worst[0]:
            worst = (margin, role, path, level)
    margin, role, path, level = worst
    print(f"least margin in {path} ({role}) at level {level:+g}")
    print(f"margin_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, RuntimeError, OSError, KeyError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
