"""Headroom bench: the smallest Vds - Vdsat of the core's gain devices and tail mirrors at the trip point."""

import os
import sys
from pathlib import Path

import core_devices
import measure
from fixture import Bench
from step_levels import balanced_input

LEVELS = (31.5, -31.5, 0.5, -0.5)
BALANCE_LIMIT = 1e-3  # V between the stage-1 outputs at the operating point


def level_word(level):
    return {"sgn": int(level > 0), "mag": int(abs(level) - 0.5), "half": 1}


def device_value(bench, device, quantity):
    bench.spice.command(f"let headroom_probe = @n.xdut.xcore.{device.path}.n{device.model}[{quantity}]")
    return bench.spice.value("headroom_probe")


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    devices = core_devices.judged(core_devices.flatten(core_devices.subcircuits(netlist)))
    bench = Bench("headroom")
    readings = []
    for level in LEVELS:
        bench.word(**level_word(level))
        balance = balanced_input(bench, bench.vth - 0.045, bench.vth + 0.045)

        # operating point with in held at the balance found by the sweep
        bench.spice.command(f"alter vin dc = {balance:.7g}")
        bench.spice.command(f"alter @vin[pwl] = [ 0 {balance:.7g} 1 {balance:.7g} ]")
        bench.spice.command("op")
        difference = bench.spice.value("xdut.trim_p") - bench.spice.value("xdut.trim_n")
        if abs(difference) > BALANCE_LIMIT:
            raise measure.MeasurementError(f"stage-1 outputs {difference * 1e3:.2f} mV apart at level {level:+g}")

        # PSP reports vds and vdss in the device's own orientation, so pMOS signs
        # and drain and source swapped by the extraction need no care here
        for device, role in devices:
            vds, vdss = device_value(bench, device, "vds"), device_value(bench, device, "vdss")
            readings.append(((level, device.path, role), vds, vdss))

    margin, (level, path, role) = core_devices.smallest_margin(readings)
    print(f"devices = {len(devices)}")
    print(f"least margin in {path} ({role}) at level {level:+g}")
    print(f"margin_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, RuntimeError, OSError, KeyError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
