"""Trim step of the two far channels of the array, with every DAC on the shared references."""

import os
import sys
from pathlib import Path

import array_fixture as fixture
import measure

LEVELS = 64
REFERENCE_LEGS = 17
IREF = 1e-6
RAMP = 1e-6
WAIT = 120e-6
HOLD = 2e-6
EDGE = 1e-9
MAX_STEP = 0.5e-6
# balance servo: 1 nF charged at 15 mS per volt of stage-1 output, about 30 ns with stage 1's gain
SERVO_C = 1e-9
SERVO_G = 15e-3
SETTLED = 2e-6
CHECK_BEFORE = 0.3e-6


def level_word(level):
    """(sgn, mag) of level index 0 (level -31.5) to 63 (level +31.5)."""
    return (0, 31 - level) if level < 32 else (1, level - 32)


def level_start(level):
    return RAMP + WAIT + level * HOLD


def word_sources(vdd):
    """PWL sources of both far channels' words: level -31.5 from the ramp on, one level up each HOLD."""
    lines = []
    for bit in ("sgn", "mag0", "mag1", "mag2", "mag3", "mag4"):
        values = []
        for level in range(LEVELS):
            sgn, mag = level_word(level)
            values.append(sgn if bit == "sgn" else mag >> int(bit[3]) & 1)
        points = [(0.0, 0.0), (RAMP, vdd * values[0])]
        for level in range(1, LEVELS):
            if values[level] != values[level - 1]:
                start = level_start(level)
                points += [(start, vdd * values[level - 1]), (start + EDGE, vdd * values[level])]
        wave = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
        for channel in fixture.FAR:
            pin = fixture.word_pin(channel, bit)
            lines.append(f"v{pin} {pin} 0 pwl({wave})")
    return lines


def deck(vdd, vth):
    def connect(pin):
        if pin in ("vss", "trim_en"):
            return "0"
        if pin in ("vdd", "iref", "vth", "in7"):
            return pin
        words = [fixture.word_pin(channel, bit) for channel in fixture.FAR for bit in fixture.BITS if bit != "half"]
        if pin.startswith(("sgn", "mag", "half")) and pin not in words:
            return "vdd"
        if pin.startswith(("in", "trig", "cmp")):
            return f"open_{pin}"
        return None

    legs = [f"@n.xdut.xiref.xnm{leg}.nsg13_lv_nmos[ids]" for leg in range(1, REFERENCE_LEGS + 1)]
    saves = " ".join(f"i(v.xdut.xch{channel}.vsense_p) i(v.xdut.xch{channel}.vsense_n)" for channel in fixture.FAR)
    currents = "\n".join(f"let dac{channel} = {fixture.dac_current(channel)}" for channel in fixture.FAR)
    stop = level_start(LEVELS)
    return "\n".join((
        fixture.header("LIPCOM8 far-channel trim step"),
        f".param vdd={vdd} vth={vth}",
        "",
        "* supply ramp from 0, so no operating point of the array is needed",
        f"vsup vdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
        "iref vdd iref 1u",
        "* 10 pF at iref, a pad and a real source; with 1 pF the run at slow_cold, vth 1.0 V stopped on",
        "* a timestep too small at iref just after the ramp",
        "cref iref 0 10p",
        "vthr vth_src 0 {vth}",
        "rth vth_src vth 2k",
        "",
        "* balance servo",
        "* The integrator moves channel 7's input until its stage-1 outputs are equal, so in7 at",
        "* the end of each level is the input that balances them.",
        f"gservo 0 servo xdut.xch7.trim_p xdut.xch7.trim_n {SERVO_G:.6g}",
        f"cservo servo 0 {SERVO_C:.6g}",
        "eservo in_src vth_src servo 0 1",
        "rin in_src in7 2k",
        "",
        "* far channels' words, the others at full scale",
        *word_sources(vdd),
        "",
        fixture.instance(connect),
        "",
        ".control",
        "set num_threads=1",
        f"save v(vdd) v(in7) v(xdut.vssd_r) v(xdut.vssd_0) v(xdut.vssd_7) {saves}",
        f"save {' '.join(legs)}",
        f"tran 0.1u {stop:.9g} 0 {MAX_STEP:.6g}",
        currents,
        "let ground0 = v(xdut.vssd_0) - v(xdut.vssd_r)",
        "let ground7 = v(xdut.vssd_7) - v(xdut.vssd_r)",
        f"let legs = {' + '.join(legs)}",
        "set wr_vecnames",
        "wrdata step8.txt v(in7) dac0 dac7 ground0 ground7 legs",
        ".endc",
        ".end",
        "",
    ))


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise measure.MeasurementError(f"the run ends before {moment * 1e6:.3f} us")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vth = float(os.environ["SIGNOFF_VTH"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = fixture.run(folder, "step8", deck(vdd, vth), ("time", "v(in7)", "dac0", "dac7", "ground0", "ground7", "legs"))
    time = data["time"]

    # every level read just before the next word, and checked against a reading CHECK_BEFORE earlier
    ends = [level_start(level + 1) - 2 * EDGE for level in range(LEVELS)]
    balance = [value_at(time, data["v(in7)"], end) for end in ends]
    for level, end in enumerate(ends):
        drift = abs(balance[level] - value_at(time, data["v(in7)"], end - CHECK_BEFORE))
        if drift > SETTLED:
            raise measure.MeasurementError(f"the balance of level {level - 31.5:+.1f} still moves by {1e6 * drift:.2f} uV")
    dac = {channel: [value_at(time, data[f"dac{channel}"], end) for end in ends] for channel in fixture.FAR}

    # Channel 7's steps are those of its balance. Channel 0 has no core in the bench, and its core
    # turns DAC current into input exactly as channel 7's does, so its step is channel 7's scaled
    # by the ratio of the two DACs' current changes over the same level.
    steps = {7: [1e3 * (before - after) for before, after in zip(balance, balance[1:])]}
    change = {channel: [b - a for a, b in zip(dac[channel], dac[channel][1:])] for channel in fixture.FAR}
    if any(delta == 0 for delta in change[7]):
        raise measure.MeasurementError("channel 7's DAC current does not change between two levels")
    steps[0] = [step * zero / seven for step, zero, seven in zip(steps[7], change[0], change[7])]

    with open(folder / "steps.txt", "w") as table:
        table.write("level balance7_mv_from_vth dac0_ua dac7_ua\n")
        for level in range(LEVELS):
            table.write(f"{level - 31.5:+.1f} {1e3 * (balance[level] - vth):.4f} "
                        f"{1e6 * dac[0][level]:.5f} {1e6 * dac[7][level]:.5f}\n")

    # ground and vbu gate current at level +31.5
    ground = {channel: 1e3 * value_at(time, data[f"ground{channel}"], ends[-1]) for channel in fixture.FAR}

    # Whatever iref brings to vbu and the 17 reference diodes do not carry is drawn by the gates on
    # vbu (the reference devices' own gates and the junctions on vbu are counted in).
    vbu_gate = 1e9 * (IREF - value_at(time, data["legs"], ends[-1]))

    every = steps[0] + steps[7]
    print(f"min_mv = {min(every):.4f}")
    print(f"max_mv = {max(every):.4f}")
    for channel in fixture.FAR:
        print(f"ch{channel}_min_mv = {min(steps[channel]):.4f}")
        print(f"ch{channel}_max_mv = {max(steps[channel]):.4f}")
        print(f"ground{channel}_mv = {ground[channel]:.4f}")
    print(f"ground_mv = {max(ground.values()):.4f}")
    print(f"vbu_gate_na = {vbu_gate:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"array step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
