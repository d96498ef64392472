"""Trim bench for one mismatch sample: the search as operating points, then the trimmed and raw trip points."""

import os
import sys
from pathlib import Path

import fixture
import measure
from fixture import STAGE2, Bench, word_bits
from ngshared import Ngspice

RAMP_RATE = 2e3  # V/s, 2 mV/us
DECISION_TIME = 6.4e-6  # 256 clocks at 40 MHz
RESOLUTION = 0.15e-3
PROBE_SPAN = 600e-9  # A, about six DAC units either side
PROBE_STEP = 10e-9
PROBE_FINE_STEP = 0.5e-9


class ProbedBench(Bench):
    """The fixture with a bench current sink on trim_p, idle at 0 A, that acts as a continuous DAC."""

    def __init__(self, name):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vth = float(os.environ.get("SIGNOFF_VTH", "0.98"))
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = folder / f"{name}.sp"
        text = fixture.deck(self.vdd, self.vth)
        if not text.endswith("\n.end\n"):
            raise RuntimeError("the fixture deck does not end in .end, so the probe has no place")
        path.write_text(text[:-len(".end\n")] + "iprobe xdut.trim_p 0 dc 0\n.end\n")
        self.spice = Ngspice(folder / f"{name}.log")
        self.spice.load(path)

    def probe_sweep(self, start, stop, step):
        self.spice.command(f"dc iprobe {start:.6g} {stop:.6g} {step:.6g}")
        out2 = [p - n for p, n in zip(self.spice.vector(STAGE2[0]), self.spice.vector(STAGE2[1]))]
        cmp = self.spice.vector("cmp")
        self.spice.command("alter @iprobe[dc] = 0")
        return out2, cmp


def stage2(bench):
    return bench.spice.value(STAGE2[0]) - bench.spice.value(STAGE2[1])


def mid_point(bench, span, step, **word):
    """Mid-point of the up and down trip points from DC sweeps, which keep the latch state.

    Where ngspice had to solve a point of either sweep as a transient, the latch may have settled
    the wrong way there, so the trip points are taken from a ramp at RAMP_RATE instead.
    """
    bench.word(**word)
    up_in, up_out = bench.sweep(bench.vth - span, bench.vth + span, step)
    fallbacks = bench.spice.fallbacks
    down_in, down_out = bench.sweep(bench.vth + span, bench.vth - span, step)
    fallbacks += bench.spice.fallbacks
    if fallbacks:
        print(f"mid_point: {fallbacks} sweep points solved as transients at {word}, taken from a ramp",
              file=sys.stderr)
        vin, trig = bench.ramp(bench.vth - span, bench.vth + span, RAMP_RATE)
        up, down = measure.trip_points(vin, trig, bench.vdd / 2)
    else:
        up, down = measure.trip_points(up_in + down_in[1:], up_out + down_out[1:], bench.vdd / 2)
    return (up + down) / 2


def gain_to_stage2(bench, sgn, mag):
    """Signed small-signal gain from in to the stage-2 differential output, by a sweep of +-1 mV about vth."""
    bench.word(sgn=sgn, mag=mag, half=1)
    vin, _ = bench.sweep(bench.vth - 1e-3, bench.vth + 1e-3, 1e-3)
    difference = [p - n for p, n in zip(bench.spice.vector(STAGE2[0]), bench.spice.vector(STAGE2[1]))]
    return (difference[-1] - difference[0]) / (vin[-1] - vin[0])


def trim_mode_offset(bench, sgn, mag, gain):
    """The offset that the search sees at the held word, referred to the input.

    In trim mode at the held word (half on), a bench current on trim_p is swept until cmp switches,
    which gives the stage-2 output at which stage 3 switches without its hysteresis. That output
    less the stage-2 output with no probe current, over the normal-mode gain from in, is how far in
    would have to move from vth to flip the comparator in trim mode. It has the sign of the
    residual after trim and equals it when both modes have the same offset.
    """
    bench.word(trim_en=1, sgn=sgn, mag=mag, half=1)
    bench.spice.command("op")
    held = stage2(bench)
    out2, cmp = bench.probe_sweep(-PROBE_SPAN, PROBE_SPAN, PROBE_STEP)
    coarse = measure.switching_value(out2, cmp, bench.vdd / 2)

    # finer sweep over the two coarse points about the switching point
    index = min(range(len(out2)), key=lambda i: abs(out2[i] - coarse))
    current = -PROBE_SPAN + index * PROBE_STEP
    out2, cmp = bench.probe_sweep(current - 2 * PROBE_STEP, current + 2 * PROBE_STEP, PROBE_FINE_STEP)
    switching = measure.switching_value(out2, cmp, bench.vdd / 2)
    return measure.trim_mode_offset(switching, held, gain)


def main():
    bench = ProbedBench("trim")
    residuals = {}

    def decide(sgn, mag, half):
        bench.word(trim_en=1, sgn=sgn, mag=mag, half=half)
        bench.spice.command("op")
        residuals[(sgn, mag)] = stage2(bench)
        return int(bench.spice.value("cmp") > bench.vdd / 2)

    sgn, mag, trials = measure.search(decide)
    gain = gain_to_stage2(bench, sgn, mag)

    # last two decisions again as timed transients from the word before them
    late = 0
    for late_index, (before, trial) in enumerate(zip(trials[-3:-1], trials[-2:])):
        trial_sgn, trial_mag, _, reading = trial
        bench.switch(word_bits(trim_en=1, sgn=before[0], mag=before[1]), word_bits(trim_en=1, sgn=trial_sgn, mag=trial_mag))
        bench.spice.command(f"tran 5n {DECISION_TIME + 20e-9:.6g} 0 20n")
        timed = int(bench.spice.value("cmp") > bench.vdd / 2)
        residual = abs(residuals[(trial_sgn, trial_mag)] / gain)
        print(f"decision{5 + late_index}_residual_mv = {residual * 1e3:.4f}")
        if timed != reading and residual > RESOLUTION:
            late += 1

    # trimmed word, normal mode, ramps with hysteresis on
    bench.word(sgn=sgn, mag=mag, half=1)
    vin, trig = bench.ramp(bench.vth - 12e-3, bench.vth + 12e-3, RAMP_RATE)
    offset, hysteresis = measure.offset_and_hysteresis(*measure.trip_points(vin, trig, bench.vdd / 2), bench.vth)

    trim_mode = trim_mode_offset(bench, sgn, mag, gain)

    raw = mid_point(bench, 25e-3, 0.1e-3)
    full_up = mid_point(bench, 55e-3, 0.25e-3, sgn=1, mag=31, half=1)
    full_down = mid_point(bench, 55e-3, 0.25e-3, sgn=0, mag=31, half=1)

    print(f"word = {(-1 if sgn == 0 else 1) * (mag + 0.5):g}")
    print(f"gain_stage2 = {abs(gain):.2f}")
    print(f"hysteresis_mv = {hysteresis * 1e3:.4f}")
    print(f"late_decisions = {late}")
    print(f"raw_offset_mv = {(raw - bench.vth) * 1e3:.4f}")
    print(f"range_mv = {measure.trim_range(raw, full_up, full_down) * 1e3:.4f}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"residual_mv = {offset * 1e3:.4f}")
    print(f"trim_mode_mv = {trim_mode * 1e3:.4f}")
    print(f"mode_difference_mv = {(offset - trim_mode) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, RuntimeError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
