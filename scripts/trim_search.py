"""Trim bench for one mismatch sample: the search as operating points, then the trimmed and raw trip points."""

import sys

import measure
from fixture import NOMINAL_STEP, STAGE2, Bench, word_bits

RAMP_RATE = 2e3  # V/s, 2 mV/us
FAST_SEGMENT = 0.5e-6
RAW_SPAN, RAW_STEP = 25e-3, 0.2e-3

# The trimmed word's trip points lie within the offset limit plus the widest hysteresis
# of vth, so the ramp is slow only from 2 to 11 mV either side.
TRIMMED_SPAN = 12e-3
TRIMMED_TRIP, TRIMMED_WINDOW = 6.5e-3, 4.5e-3

# A step of 0.72 to 0.92 mV puts level 31.5 within 3.2 mV of 31.5 nominal steps, and the
# band adds up to 9 mV either side.
FULL_WINDOW, FULL_SPAN, FULL_STEP = 16e-3, 55e-3, 0.25e-3
DECISION_TIME = 6.4e-6  # 256 clocks at 40 MHz
RESOLUTION = 0.15e-3
PROBE_SPAN = 600e-9  # A, about six DAC units either side
PROBE_STEP = 10e-9
PROBE_FINE_STEP = 0.5e-9


class ProbedBench(Bench):
    """The fixture with a bench current sink on trim_p, idle at 0 A, that acts as a continuous DAC."""

    def __init__(self, name, solver="klu"):
        super().__init__(name, solver, "iprobe xdut.xchannel.trim_p 0 dc 0")

    def probe_sweep(self, start, stop, step):
        self.spice.command(f"dc iprobe {start:.6g} {stop:.6g} {step:.6g}")
        out2 = [p - n for p, n in zip(self.spice.vector(STAGE2[0]), self.spice.vector(STAGE2[1]))]
        cmp = self.spice.vector("cmp")
        self.spice.command("alter @iprobe[dc] = 0")
        return out2, cmp


    def sweep_trips(self, low, high, step):
        """Up and down trip points from DC sweeps from low to high and back, which keep the latch
        state from point to point, and the count of points that ngspice solved as transients; no
        trip points where that count is not zero."""
        up_in, up_out = self.sweep(low, high, step)
        fallbacks = self.spice.fallbacks
        down_in, down_out = self.sweep(high, low, step)
        fallbacks += self.spice.fallbacks
        if fallbacks:
            return None, None, fallbacks
        up, down = measure.trip_points(up_in + down_in[1:], up_out + down_out[1:], self.vdd / 2)
        return up, down, 0

    def windowed_ramp(self, low, high, up, down, window, rate):
        """Trip points from a ramp from low to high and back that runs at rate within window of the
        expected up and down trip points and takes FAST_SEGMENT for each stretch between."""
        points = [(0, low), (FAST_SEGMENT, low)]
        for level, slow in ((up - window, False), (up + window, True), (high, False), (high, False),
                            (down + window, False), (down - window, True), (low, False)):
            span = abs(level - points[-1][1]) / rate if slow else FAST_SEGMENT
            points.append((points[-1][0] + span, level))
        self.input_steps(points)
        self.transient(points[-1][0], step=2e-9, largest=10e-9)
        vin, trig = self.spice.vector("in"), self.spice.vector("trig")
        self.input_steps([(0, self.vth), (1, self.vth)])
        ramp_up, ramp_down = measure.trip_points(vin, trig, self.vdd / 2)
        if abs(ramp_up - up) > window or abs(ramp_down - down) > window:
            raise measure.MeasurementError(f"the ramp trips {ramp_up:.6f} and {ramp_down:.6f} V lie outside its slow parts")
        return ramp_up, ramp_down

    def transient(self, stop, step=0.5e-9, largest=1e-9):
        self.spice.command(f"tran {step:.6g} {stop:.6g} 0 {largest:.6g}")
        return self.spice.vector("time")

    def input_steps(self, points):
        self.spice.command("alter @vin[pwl] = [ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + " ]")


def stage2(bench):
    return bench.spice.value(STAGE2[0]) - bench.spice.value(STAGE2[1])


def ramp_trips(bench, low, high, up, down, window, **word):
    """Up and down trip points from a ramp over low to high that runs at RAMP_RATE within window of
    the expected ones; a ramp at RAMP_RATE over the whole span where either lies outside it."""
    bench.word(**word)
    try:
        return bench.windowed_ramp(low, high, up, down, window, RAMP_RATE)
    except measure.MeasurementError as error:
        print(f"ramp_trips: {error} at {word}, ramped whole", file=sys.stderr)
    return measure.trip_points(*bench.ramp(low, high, RAMP_RATE), bench.vdd / 2)


def mid_point(bench, centre, span, step, **word):
    """Mid-point of the up and down trip points from DC sweeps over centre +- span.

    Where ngspice had to solve a point of either sweep as a transient, the latch may have settled
    the wrong way there, so the trip points are taken from a ramp instead.
    """
    bench.word(**word)
    low, high = centre - span, centre + span
    up, down, fallbacks = bench.sweep_trips(low, high, step)
    if fallbacks:
        print(f"mid_point: {fallbacks} sweep points solved as transients at {word}, taken from a ramp",
              file=sys.stderr)
        up, down = measure.trip_points(*bench.ramp(low, high, RAMP_RATE), bench.vdd / 2)
    return (up + down) / 2


def full_scale_mid_point(bench, raw, sgn):
    """Mid-point at level +-31.5, swept first about where a step of NOMINAL_STEP puts it, then over
    FULL_SPAN about vth if the trip points lie outside that window."""
    word = {"sgn": sgn, "mag": 31, "half": 1}
    expected = raw + (-31.5 if sgn else 31.5) * NOMINAL_STEP
    try:
        return mid_point(bench, expected, FULL_WINDOW, FULL_STEP, **word)
    except measure.MeasurementError as error:
        print(f"full_scale_mid_point: {error} about {expected:.4f} V, swept over the whole span", file=sys.stderr)
    return mid_point(bench, bench.vth, FULL_SPAN, FULL_STEP, **word)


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
    up, down = ramp_trips(bench, bench.vth - TRIMMED_SPAN, bench.vth + TRIMMED_SPAN, bench.vth + TRIMMED_TRIP,
                          bench.vth - TRIMMED_TRIP, TRIMMED_WINDOW, sgn=sgn, mag=mag, half=1)
    offset, hysteresis = measure.offset_and_hysteresis(up, down, bench.vth)

    trim_mode = trim_mode_offset(bench, sgn, mag, gain)

    raw = mid_point(bench, bench.vth, RAW_SPAN, RAW_STEP)
    full_up = full_scale_mid_point(bench, raw, 1)
    full_down = full_scale_mid_point(bench, raw, 0)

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
