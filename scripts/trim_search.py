"""Trim bench for one mismatch sample: the search as operating points, then the trimmed and raw trip points."""

import sys

import measure
from fixture import STAGE2, Bench, word_bits

RAMP_RATE = 2e3  # V/s, 2 mV/us
DECISION_TIME = 6.4e-6  # 256 clocks at 40 MHz
RESOLUTION = 0.15e-3


def stage2(bench):
    return bench.spice.value(STAGE2[0]) - bench.spice.value(STAGE2[1])


def mid_point(bench, span, step, **word):
    """Mid-point of the up and down trip points from DC sweeps, which keep the latch state."""
    bench.word(**word)
    up_in, up_out = bench.sweep(bench.vth - span, bench.vth + span, step)
    down_in, down_out = bench.sweep(bench.vth + span, bench.vth - span, step)
    up, down = measure.trip_points(up_in + down_in[1:], up_out + down_out[1:], bench.vdd / 2)
    return (up + down) / 2


def gain_to_stage2(bench, sgn, mag):
    """Small-signal gain from in to the stage-2 differential output, by a sweep of +-1 mV about vth."""
    bench.word(sgn=sgn, mag=mag, half=1)
    vin, _ = bench.sweep(bench.vth - 1e-3, bench.vth + 1e-3, 1e-3)
    difference = [p - n for p, n in zip(bench.spice.vector(STAGE2[0]), bench.spice.vector(STAGE2[1]))]
    return abs(difference[-1] - difference[0]) / (vin[-1] - vin[0])


def main():
    bench = Bench("trim")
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
        residual = abs(residuals[(trial_sgn, trial_mag)]) / gain
        print(f"decision{5 + late_index}_residual_mv = {residual * 1e3:.4f}")
        if timed != reading and residual > RESOLUTION:
            late += 1

    # trimmed word, normal mode, ramps with hysteresis on
    bench.word(sgn=sgn, mag=mag, half=1)
    vin, trig = bench.ramp(bench.vth - 12e-3, bench.vth + 12e-3, RAMP_RATE)
    offset, hysteresis = measure.offset_and_hysteresis(*measure.trip_points(vin, trig, bench.vdd / 2), bench.vth)

    raw = mid_point(bench, 25e-3, 0.1e-3)
    full_up = mid_point(bench, 55e-3, 0.25e-3, sgn=1, mag=31, half=1)
    full_down = mid_point(bench, 55e-3, 0.25e-3, sgn=0, mag=31, half=1)

    print(f"word = {(-1 if sgn == 0 else 1) * (mag + 0.5):g}")
    print(f"gain_stage2 = {gain:.2f}")
    print(f"hysteresis_mv = {hysteresis * 1e3:.4f}")
    print(f"late_decisions = {late}")
    print(f"raw_offset_mv = {(raw - bench.vth) * 1e3:.4f}")
    print(f"range_mv = {measure.trim_range(raw, full_up, full_down) * 1e3:.4f}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, RuntimeError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
