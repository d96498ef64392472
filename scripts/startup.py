"""Start-up bench: benches/startup.sp with the constant-gm core's devices named as the netlist names them."""

import os
import re
import subprocess
import sys
from pathlib import Path

import core_devices
import measure
from fixture import ROOT

DECK = ROOT / "benches" / "startup.sp"
FIGURES = ("settle_ramp_us", "settle_held_us", "settle_us", "dac_settle_us", "loop_gain", "loop_gain_probe", "core_ua", "r_b_kohm")


def deck(template, names, vdd, ramp_us):
    """The deck with the simulated netlists included and the bias devices renamed."""
    text = template.replace(".include spice/lipcom_channel.sp\n.include spice/lipcom.sp", "\n".join((
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/lipcom_channel.sp",
        f".include {ROOT}/spice/lipcom.sp")))
    text, count = re.subn(r"^\.param vdd=\S+ (.*)ramp_us=\S+", rf".param vdd={vdd} \1ramp_us={ramp_us}", text, flags=re.M)
    if count != 1:
        raise measure.MeasurementError("the start-up deck has no .param line with vdd and ramp_us")

    def rename(match):
        if match.group(1) not in names:
            raise measure.MeasurementError(f"the start-up deck reads {match.group(1)}, which the rules do not find")
        return f"@n.xdut.xbias.{names[match.group(1)].path}."

    return re.sub(r"@n\.xdut\.xbias\.(\w+)\.", rename, text)


def figures(output):
    """The deck's printed figures, each exactly once."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in values:
                raise measure.MeasurementError(f"{match.group(1)} is printed twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise measure.MeasurementError(f"the start-up run printed no {', '.join(missing)}")
    return values


def main():
    circuits = core_devices.subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    names = core_devices.constant_gm(core_devices.flatten(circuits, core_devices.BIAS))
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "startup.sp"
    path.write_text(deck(DECK.read_text(), names, os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_RAMP_US"]))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / "startup.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^error|fatal|timestep too small", run.stdout + run.stderr, flags=re.M | re.I):
        raise measure.MeasurementError(f"ngspice failed on the start-up deck, see {folder / 'startup.log'}")
    for name, value in figures(run.stdout).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
