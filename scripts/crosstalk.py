"""Crosstalk bench: two victims held inside their hysteresis band while neighbours fire pulses."""

import bisect
import math
import os
import sys
import time
from pathlib import Path

import measure
from fixture import ROOT
from ngshared import Ngspice, SimulationError

CHANNELS = 8

# Victims and aggressors
# The vth pin is at the middle of the row, so the ends of the line are farthest from its 2 kOhm
# source and see the deepest dip. Each victim sits at an end next to an aggressor: ch0 is held
# triggered, since a dip of vth pushes a triggered channel towards release, and ch7 is held
# released. The single aggressor is ch1, beside the triggered victim.
TRIGGERED, RELEASED = 0, 7
AGGRESSORS = {1: (1,), 6: (1, 2, 3, 4, 5, 6)}

# Pulses
# An exponential recovery straight from 0.72 V leaves the pulse under a 0.75 V threshold for about
# 4 ns, well short of the comparator's delay, so no aggressor would fire there. Each pulse
# therefore holds its depth for the 25 ns of the delay limit before it recovers.
BASE = 1.0
LOW = 0.72
FALL = 2e-9
HOLD = 25e-9
TAU = 30e-9
PULSES = (0.8e-6, 1.0e-6)
TAIL = 0.25e-6
MEAN_WINDOW = 10e-9

# Victim preparation
# The victims start 1 mV outside their band and are ramped to their held points early. The ramp
# couples about 2 % of its swing into vthl, which then relaxes through the 100 kOhm filter, so
# the first pulse waits close to four filter time constants for that to die away.
PREPARE = (10e-9, 60e-9)
HELD = 1e-3
OUTSIDE = 1e-3

# Trip-point sweeps
# A coarse sweep down and up across vth +- COARSE_SPAN finds both victims' trip points to a step.
# A fine one then starts FINE_START outside each victim's band on the released side, crosses the
# band in a few steps, goes through the trigger point in FINE_STEP steps, crosses back and goes
# through the release point the same way, so the latch keeps its state from point to point.
COARSE_SPAN = 20e-3
COARSE_STEP = 1e-3
FINE_SPAN = 1e-3
FINE_STEP = 0.1e-3
FINE_START = 1.5e-3
CROSSING_STEPS = 10

SAVED = ([f"trig{channel}" for channel in range(CHANNELS)]
         + [f"in{channel}" for channel in (TRIGGERED, RELEASED)]
         + [f"xdut.xch{channel}.vthl" for channel in (TRIGGERED, RELEASED)]
         + [f"xdut.vth_{channel}" for channel in (TRIGGERED, RELEASED)])


def sweep_tables():
    """The pwl tables of v(x) for the victim inputs, the band scale s and the offset d, and the
    first and last x of the coarse and the fine sweep.

    An input is v(vth_src) + v(offset) + v(width) * s(x) + d(x), and s and d are zero at x = 0,
    which the transient uses. Each sweep starts next to x = 0, because source stepping scales x
    as well, and the path between must not cross a band. For the coarse sweep offset is
    COARSE_SPAN, for the fine one the start beyond the coarse release point, with width the
    coarse band.
    """
    coarse = round(2 * COARSE_SPAN / COARSE_STEP)
    fine = round(2 * FINE_SPAN / FINE_STEP)
    points = [(1, 0, 0), (1 + coarse, 0, -2 * COARSE_SPAN), (1 + 2 * coarse, 0, 0)]
    x = -1
    for scale, offset, steps in ((0, 0, CROSSING_STEPS), (-1, FINE_SPAN - FINE_START, fine),
                                 (-1, -FINE_SPAN - FINE_START, CROSSING_STEPS), (0, -FINE_SPAN - FINE_START, fine),
                                 (0, FINE_SPAN - FINE_START, 0)):
        points.append((x, scale, offset))
        x -= steps
    points = sorted(points + [(0, 0, 0)])
    scale = ", ".join(f"{x}, {s}" for x, s, _ in points)
    offset = ", ".join(f"{x}, {d:.6g}" for x, _, d in points)
    return scale, offset, (1, 1 + 2 * coarse), (-1, points[0][0])


def dip(start):
    """One pulse below the baseline: a 2 ns fall, the held depth, then an exponential recovery."""
    return (f"{BASE - LOW:.6g} * min(max((time - {start:.6g}) / {FALL:.6g}, 0), 1)"
            f" * exp(-max(time - {start:.6g} - {FALL + HOLD:.6g}, 0) / {TAU:.6g})")


def deck(vdd, vth, aggressors):
    scale, offset, *_ = sweep_tables()
    victims = []
    for channel in (TRIGGERED, RELEASED):
        victims.append(f"""voffset{channel} offset{channel} 0 dc 0 pwl(0 0 1 0)
vwidth{channel} width{channel} 0 dc 0
bin{channel} in{channel}_src 0 v = v(vth_src) + v(offset{channel}) + v(width{channel}) * pwl(v(x), {scale}) + pwl(v(x), {offset})
rin{channel} in{channel}_src in{channel} 2k""")
    inputs = []
    for channel in range(CHANNELS):
        if channel in aggressors:
            inputs.append(f"rin{channel} pulse_src in{channel} 2k")
        elif channel not in (TRIGGERED, RELEASED):
            inputs.append(f"rin{channel} idle_src in{channel} 2k")
    pulse = " - ".join(f"({dip(start)})" for start in PULSES)
    word = " ".join("high low low low low low high" for _ in range(CHANNELS))
    trig = " ".join(f"trig{channel}" for channel in range(CHANNELS))
    cmp = " ".join(f"cmp{channel}" for channel in range(CHANNELS))
    ins = " ".join(f"in{channel}" for channel in range(CHANNELS))
    loads = "\n".join(f"cload{channel} trig{channel} 0 200f" for channel in range(CHANNELS))
    victims = "\n".join(victims)
    inputs = "\n".join(inputs)
    return f"""* LIPCOM8 crosstalk bench
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/lipcom_channel.sp
.include {ROOT}/spice/lipcom8.sp
.param vdd={vdd} vth={vth}
* The array's operating point is found by gmin stepping at some corners and by source stepping
* at others, and skipping the direct iteration made gmin stepping fail at slow_cold, so ngspice's
* whole sequence is kept. The DAC's cascode nodes behind switches that are off float in DC, and
* at slow_cold that left the matrix singular until every node got 1 TOhm to ground (1 pA at the
* supply, against 40 pA of gate current a sink).
.options klu itl2=200 rshunt=1e12

vsup vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
iref vdd iref 1u
* 10 pF at iref, a pad and a real source; with 1 pF the transient at slow_cold stopped on a
* timestep too small at iref while the aggressors recovered
cref iref 0 10p

* threshold through 2 kOhm
vthr vth_src 0 {{vth}}
rth vth_src vth 2k

* victims, on the sweep path in DC and on their offsets in the transient
vx x 0 dc 0
{victims}

* aggressors, a 2 ns fall, 25 ns at depth and an exponential recovery, and the idle channels at the baseline
bpulse pulse_src 0 v = {BASE} - {pulse}
vidle idle_src 0 {BASE}
{inputs}

* every word at level +1/2, normal mode
vlow low_src 0 0
vhigh high_src 0 {{vdd}}
xlow low low_src vdig 0 sg13g2_buf_1
xhigh high high_src vdig 0 sg13g2_buf_1

xdut {ins} vth iref low
+ {word}
+ {trig} {cmp} vdd 0 lipcom8
{loads}
.end
"""


class Array:
    """The array loaded once, with the victims' sweep and held points under control."""

    def __init__(self, aggressors):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vth = float(os.environ["SIGNOFF_VTH"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = folder / "crosstalk.sp"
        path.write_text(deck(self.vdd, self.vth, aggressors))
        self.spice = Ngspice(folder / "crosstalk.log")
        self.spice.load(path)
        self.spice.command("save " + " ".join(SAVED))

    def run(self, analysis):
        """One analysis, its time noted in the command log."""
        began = time.monotonic()
        self.spice.command(analysis)
        print(f"{analysis}: {time.monotonic() - began:.1f} s", file=sys.stderr)

    def dc(self, start, stop):
        self.run(f"dc vx {start} {stop} {1 if stop > start else -1}")
        if self.spice.fallbacks:
            raise measure.MeasurementError(f"{self.spice.fallbacks} sweep points were solved as transients")
        return {channel: (self.spice.vector(f"in{channel}"), self.spice.vector(f"trig{channel}"))
                for channel in (TRIGGERED, RELEASED)}

    def set_path(self, channel, offset, width):
        self.spice.command(f"alter @voffset{channel}[dc] = {offset:.6g}")
        self.spice.command(f"alter @vwidth{channel}[dc] = {width:.6g}")


def trip_points(vin, trig, level):
    """Release (trig falls as in rises) and trigger (trig rises as in falls) from a sweep down then up."""
    turn = min(range(len(vin)), key=vin.__getitem__)
    trigger = measure.crossing(vin[:turn + 1], trig[:turn + 1], level, rising=True)
    release = measure.crossing(vin[turn:], trig[turn:], level, rising=False)
    return trigger, release


def fine_trip_points(vin, trig, level):
    """Trigger and release from the fine path, which goes down through one and up through the other."""
    turn = min(range(len(vin)), key=vin.__getitem__)
    if trig[0] > level or trig[-1] > level:
        raise measure.MeasurementError("the fine sweep does not start and end released")
    return trip_points(vin[:turn + 1] + vin[turn:], trig[:turn + 1] + trig[turn:], level)


def find_trip_points(array):
    """Each victim's trigger and release points, coarse then fine."""
    *_, coarse_range, fine_range = sweep_tables()
    level = array.vdd / 2
    for channel in (TRIGGERED, RELEASED):
        array.set_path(channel, COARSE_SPAN, 0)
    coarse = {channel: trip_points(vin, trig, level) for channel, (vin, trig) in array.dc(*coarse_range).items()}
    for channel, (trigger, release) in coarse.items():
        array.set_path(channel, release + FINE_START - array.vth, release - trigger)
    return {channel: fine_trip_points(vin, trig, level) for channel, (vin, trig) in array.dc(*fine_range).items()}


def edges(time, values, level, start, stop):
    """Rising and falling crossings of level with start <= time < stop."""
    rises = falls = 0
    for i in range(1, len(time)):
        if start <= time[i] < stop:
            a, b = values[i - 1] - level, values[i] - level
            rises += a < 0 <= b
            falls += a >= 0 > b
    return rises, falls


def value_at(time, values, at):
    """values interpolated at time `at`, which must lie within the run."""
    index = bisect.bisect_left(time, at)
    if index == len(time):
        raise measure.MeasurementError(f"no sample at {at:.4g} s")
    if index == 0:
        return values[0]
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def running_mean(times, values, window):
    """The mean of values over the last `window` at every sample at least `window` in, as (time, mean)."""
    integral = [0.0]
    for i in range(1, len(times)):
        integral.append(integral[-1] + (times[i] - times[i - 1]) * (values[i] + values[i - 1]) / 2)
    means = []
    for i, now in enumerate(times):
        if now - window >= times[0]:
            means.append((now, (integral[i] - value_at(times, integral, now - window)) / window))
    return means


def burst(array, trips, aggressors):
    """The victims brought to their held points, then the pulses; returns the figures."""
    spice, vth, level = array.spice, array.vth, array.vdd / 2
    start, stop = PREPARE
    targets = {TRIGGERED: (trips[TRIGGERED][0] - OUTSIDE, trips[TRIGGERED][1] - HELD),
               RELEASED: (trips[RELEASED][1] + OUTSIDE, trips[RELEASED][0] + HELD)}
    for channel, (first, held) in targets.items():
        a, b = first - vth, held - vth
        spice.command(f"alter @voffset{channel}[pwl] = [ 0 {a:.6g} {start:.6g} {a:.6g} {stop:.6g} {b:.6g} ]")
    end = PULSES[-1] + TAIL
    array.run(f"tran 2n {end:.6g} 0 10n")
    if spice.fallbacks:
        raise measure.MeasurementError("the transient's operating point was solved as a transient")
    times = spice.vector("time")

    toggles = 0
    for channel, triggered in ((TRIGGERED, True), (RELEASED, False)):
        trig = spice.vector(f"trig{channel}")
        if measure.logic_level(trig[0], array.vdd) != triggered:
            raise measure.MeasurementError(f"victim ch{channel} does not start {'triggered' if triggered else 'released'}")
        toggles += sum(edges(times, trig, level, 0, math.inf))

    fired = 0
    windows = list(zip(PULSES, PULSES[1:] + (math.inf,)))
    for channel in aggressors:
        trig = spice.vector(f"trig{channel}")
        fired += all(edges(times, trig, level, first, last) == (1, 1) for first, last in windows) and trig[-1] < level

    # Trip-point shift: the largest change of v(in) - v(vthl) of each victim from just before the
    # first pulse. The comparator sees exactly this difference, so it covers a move of its own input
    # as well as of its filtered threshold.
    # The same change of a 10 ns running mean tells a shift that the comparator could follow from
    # the sub-nanosecond ground bounce of simultaneous output edges, which the cmim's vss plate
    # passes to vthl.
    before = PULSES[0] - 1e-9
    shift = slow = dip_mv = 0
    for channel in (TRIGGERED, RELEASED):
        difference = [a - b for a, b in zip(spice.vector(f"in{channel}"), spice.vector(f"xdut.xch{channel}.vthl"))]
        reference = value_at(times, difference, before)
        shift = max(shift, max(abs(d - reference) for t, d in zip(times, difference) if t >= before))
        means = running_mean(times, difference, MEAN_WINDOW)
        reference = value_at([t for t, _ in means], [m for _, m in means], before)
        slow = max(slow, max(abs(m - reference) for t, m in means if t >= before))
        line = spice.vector(f"xdut.vth_{channel}")
        reference = value_at(times, line, before)
        dip_mv = max(dip_mv, max(reference - v for t, v in zip(times, line) if t >= before))
    return toggles, fired, 1e3 * shift, 1e3 * slow, 1e3 * dip_mv


def main():
    for name in ("SIGNOFF_VTH", "SIGNOFF_AGGRESSORS"):
        if name not in os.environ:
            raise measure.MeasurementError(f"{name} is not set; the rows give vth and aggressors")
    count = float(os.environ["SIGNOFF_AGGRESSORS"])
    if count not in AGGRESSORS:
        raise measure.MeasurementError(f"no aggressor set of {count} channels")
    aggressors = AGGRESSORS[int(count)]
    array = Array(aggressors)
    trips = find_trip_points(array)
    toggles, fired, shift, slow, dip_mv = burst(array, trips, aggressors)

    print(f"errors = {toggles + len(aggressors) - fired}")
    print(f"victim_toggles = {toggles}")
    print(f"aggressors_fired = {fired}")
    print(f"shift_mv = {shift:.4f}")
    print(f"shift_10ns_mv = {slow:.4f}")
    print(f"line_dip_mv = {dip_mv:.4f}")
    for channel in (TRIGGERED, RELEASED):
        trigger, release = trips[channel]
        print(f"trigger{channel}_mv = {1e3 * (trigger - array.vth):.4f}")
        print(f"release{channel}_mv = {1e3 * (release - array.vth):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, SimulationError, KeyError, ValueError) as error:
        print(f"crosstalk bench failed: {error}", file=sys.stderr)
        sys.exit(1)
