"""Start-up of the array's shared references, seen as the far channels' DAC current after a supply ramp."""

import os
import re
import sys
from pathlib import Path

import array_fixture as fixture
import measure

CLOCK_PERIOD = 25e-9
FIRST_DAC_CLOCKS = 388
SETTLED_BAND = 0.01
AFTER_RAMP = 150e-6
MAX_STEP = 0.5e-6
FINAL_WINDOW = 30e-6
FINAL_DRIFT = 0.002


TRIM_RTL = fixture.ROOT / "rtl" / "lipcom8_trim.sv"


def settle_wait_clocks():
    """The settle wait of the array's trim search, from its RTL."""
    text = TRIM_RTL.read_text()
    match = re.search(r"^\s*localparam int unsigned SETTLE_WAIT_CLOCKS = (\d+);", text, flags=re.M)
    if not match:
        raise measure.MeasurementError(f"{TRIM_RTL} has no SETTLE_WAIT_CLOCKS localparam")
    return int(match.group(1))


def deck(vdd, vth, ramp):
    """Supply from 0 over `ramp`, every word at the first DAC decision's trial (sgn 1, magnitude 16)."""

    def connect(pin):
        if pin == "vss":
            return "0"
        if pin in ("vdd", "iref", "vth", "in7"):
            return pin
        if pin == "trim_en" or pin.startswith("sgn") or pin.endswith("_4"):
            return "high"
        if pin.startswith(("mag", "half")):
            return "low"
        if pin.startswith(("in", "trig", "cmp")):
            return f"open_{pin}"
        return None

    saves = " ".join(f"i(v.xdut.xch{channel}.vsense_p) i(v.xdut.xch{channel}.vsense_n)" for channel in fixture.FAR)
    currents = "\n".join(f"let dac{channel} = {fixture.dac_current(channel)}" for channel in fixture.FAR)
    return "\n".join((
        fixture.header("LIPCOM8 array start-up of the shared references"),
        f".param vdd={vdd} vth={vth}",
        "",
        "* supply ramp from 0; the word drivers ramp with it",
        f"vsup vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})",
        "iref vdd iref 1u",
        "cref iref 0 1p",
        "vthr vth_src 0 {vth}",
        "rth vth_src vth 2k",
        "vin in_src 0 1.0",
        "rin in_src in7 2k",
        "",
        "* trim mode, every channel at the trial word of magnitude bit 4",
        "xhigh high vdd vdd 0 sg13g2_buf_1",
        "xlow low 0 vdd 0 sg13g2_buf_1",
        "",
        fixture.instance(connect),
        "",
        ".control",
        "set num_threads=1",
        f"save v(vdd) {saves}",
        f"tran 0.1u {ramp + AFTER_RAMP:.6g} 0 {MAX_STEP:.6g}",
        currents,
        "set wr_vecnames",
        "wrdata startup8.txt v(vdd) dac0 dac7",
        ".endc",
        ".end",
        "",
    ))


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise measure.MeasurementError(f"the run ends before {moment * 1e6:.2f} us")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vth = float(os.environ.get("SIGNOFF_VTH", "0.98"))
    ramp = float(os.environ["SIGNOFF_RAMP_US"]) * 1e-6
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = fixture.run(folder, "startup8", deck(vdd, vth, ramp), ("time", "v(vdd)", "dac0", "dac7"))
    time = data["time"]
    supply_90 = measure.crossing(time, data["v(vdd)"], 0.9 * vdd, rising=True)
    decision = supply_90 + (settle_wait_clocks() + FIRST_DAC_CLOCKS) * CLOCK_PERIOD

    # The last value is taken as final only if the current has stopped moving by then.
    settle, error = {}, {}
    with open(folder / "settle.txt", "w") as table:
        table.write("channel final_ua settle_us error_at_decision_pct\n")
        for channel in fixture.FAR:
            current = data[f"dac{channel}"]
            final = current[-1]
            if final <= 0:
                raise measure.MeasurementError(f"channel {channel}'s DAC current ends at {final:.4g} A")
            drift = abs(final - value_at(time, current, time[-1] - FINAL_WINDOW)) / final
            if drift > FINAL_DRIFT:
                raise measure.MeasurementError(f"channel {channel}'s DAC current still moves by {100 * drift:.3f} % "
                                               f"over the last {FINAL_WINDOW * 1e6:.0f} us")
            outside = [t for t, value in zip(time, current) if abs(value - final) > SETTLED_BAND * final]
            settle[channel] = max(0.0, (outside[-1] if outside else 0.0) - supply_90)
            error[channel] = 100 * abs(value_at(time, current, decision) - final) / final
            table.write(f"{channel} {1e6 * final:.5f} {1e6 * settle[channel]:.3f} {error[channel]:.4f}\n")

    for channel in fixture.FAR:
        print(f"settle{channel}_us = {1e6 * settle[channel]:.3f}")
        print(f"error{channel}_pct = {error[channel]:.4f}")
    print(f"settle_us = {1e6 * max(settle.values()):.3f}")
    print(f"unit_error_pct = {max(error.values()):.4f}")
    print(f"decision_us = {1e6 * (decision - supply_90):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"array start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
