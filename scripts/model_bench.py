"""Model bench: the real-number model's parameters from transistor runs, then the model against them."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import measure
import scurve
import trim_search
from step_levels import levels
from fixture import NOMINAL_STEP, ROOT, STAGE2, word_bits

# Fit set
# DAC off at five thresholds, the 64 levels at the middle one and four of them at the others,
# the trim-mode offset at the middle one
FIT_THRESHOLDS = (0.75, 0.8125, 0.875, 0.9375, 1.0)
SHIFT_THRESHOLD = 0.875
SAMPLE_WORDS = ((0, 31), (0, 15), (1, 15), (1, 31))
DELAY_THRESHOLD = 1.0

# Check set, not used by the fit
# Two thresholds between fitted ones, each with five words that have half off. A word with half
# off lies midway between two measured levels, so the model interpolates both threshold and word.
CHECK_THRESHOLDS = (0.78, 0.97)
CHECK_WORDS = ((0, 27), (0, 9), (1, 4), (1, 16), (1, 31))

SWEEP_STEP = 0.05e-3
WINDOW_MARGIN = 1e-3
WIDE_MARGIN = 10e-3
RAMP_RATE = 200  # V/s
RAMP_SPAN = 0.5e-3
COARSE_RATE = 2e3  # V/s
FIRST_HYSTERESIS = 9e-3
LEVEL_STEP = 0.5e-3
LEVEL_MARGIN = 1e-3
FAR_LEVEL_MARGIN = 4e-3
LEVEL_SPAN = 45e-3
OVERDRIVES = (1e-3, 3e-3, 10e-3, 30e-3)
DELAY_HOLD = 150e-9
DELAY_REST = 30e-3
TRIM_STEP_UNITS = 2
EDGE_WINDOW = 0.5e-6  # over three times the longest stretch, 133 ns at slow_cold
WHITE_NOISE_HZ = 3e6  # above the flicker corner, below the stage bandwidth

MODEL_STEP = 0.01e-3
MODEL_MARGIN = 2.5e-3
SCAN_POINTS = 33
SCAN_SIGMAS = 5
SCAN_PULSES = 400
SCAN_REST = 5e-3


class Transistors(trim_search.ProbedBench):
    """The analog top with the threshold under control as well as the word and input."""

    def threshold(self, vth):
        self.spice.command(f"alter @vthr[dc] = {vth:.6g}")
        self.vth = vth

    def stage2(self):
        return [p - n for p, n in zip(self.spice.vector(STAGE2[0]), self.spice.vector(STAGE2[1]))]

    def trip_points(self, centre, hysteresis, **word):
        """Up and down trip points within WINDOW_MARGIN of the expected ones, or within
        WIDE_MARGIN where either lies outside, and the stage-2 output at each of them."""
        try:
            return self.swept_trip_points(centre, hysteresis, WINDOW_MARGIN, **word)
        except measure.MeasurementError as error:
            print(f"trip_points: {error} at {word}, swept again {1e3 * WIDE_MARGIN:g} mV wider", file=sys.stderr)
        return self.swept_trip_points(centre, hysteresis, WIDE_MARGIN, **word)

    def swept_trip_points(self, centre, hysteresis, margin, **word):
        """Trip points from DC sweeps up and then down across centre +- (hysteresis + margin).

        Each sweep starts outside the band, where the latch has one state, and keeps it from point
        to point. Where ngspice solved a point as a transient the latch may have settled the wrong
        way, so both trip points are then taken from ramps instead. The stage-2 output does not
        depend on the latch, so it is read from the up sweep, or from a sweep of its own after ramps.
        """
        self.word(**word)
        low, high = centre - hysteresis - margin, centre + hysteresis + margin
        up_in, up_out = self.sweep(low, high, SWEEP_STEP)
        fallbacks = self.spice.fallbacks
        stage2 = self.stage2()
        down_in, down_out = self.sweep(high, low, SWEEP_STEP)
        fallbacks += self.spice.fallbacks
        up, down = measure.trip_points(up_in + down_in[1:], up_out + down_out[1:], self.vdd / 2)
        if fallbacks:
            print(f"trip_points: {fallbacks} sweep points solved as transients at {word}, taken from ramps", file=sys.stderr)
            up, down = self.ramp_trip_points(low, high)
            up_in, _ = self.sweep(low, high, LEVEL_STEP)
            stage2 = self.stage2()
        return up, down, interpolate(up, up_in, stage2), interpolate(down, up_in, stage2)

    def ramp_trip_points(self, low, high):
        """Trip points from a ramp at COARSE_RATE, refined by one that is slow only about each of them.

        A trig delay of 40 ns moves a trip point by 0.08 mV at COARSE_RATE and by 0.008 mV at RAMP_RATE.
        """
        up, down = measure.trip_points(*self.ramp(low, high, COARSE_RATE), self.vdd / 2)
        return self.windowed_ramp(low, high, up, down, RAMP_SPAN, RAMP_RATE)

    def stage2_trip_points(self, centre, hysteresis, switching, margin, **word):
        """Trip points of a word from one sweep of the stage-2 output, without the latch.

        Stage 3 switches where the stage-2 output reaches its own trip levels, which do not depend
        on the word, so the up and down trip points are where the stage-2 output crosses the levels
        `switching` found with the DAC off. The sweep goes once across centre +- (hysteresis +
        margin), and over vth +- LEVEL_SPAN if either crossing lies outside it.
        """
        self.word(**word)
        for low, high in ((centre - hysteresis - margin, centre + hysteresis + margin),
                          (self.vth - LEVEL_SPAN, self.vth + LEVEL_SPAN)):
            # Whole steps up to at least high, and 20 uV more, because the limits reach ngspice
            # rounded to 10 uV and the last point could otherwise be lost.
            stop = low + math.ceil((high - low) / LEVEL_STEP) * LEVEL_STEP
            vin, _ = self.sweep(low, stop + 20e-6, LEVEL_STEP)
            stage2 = self.stage2()
            try:
                return tuple(measure.crossing(vin, [value - level for value in stage2], 0.0, None) for level in switching)
            except measure.MeasurementError as error:
                print(f"stage2_trip_points: {error} at {word} over {low:.4f} to {high:.4f} V", file=sys.stderr)
        raise measure.MeasurementError(f"no stage-2 trip points at {word}")


def window(time, values, start, stop):
    """The samples of values with start <= time <= stop."""
    indices = [i for i, t in enumerate(time) if start <= t <= stop]
    return [time[i] for i in indices], [values[i] for i in indices]


def edge_time(time, values, start, stop, level, rising):
    return measure.crossing(*window(time, values, start, stop), level, rising)


def delay_tables(bench, up, down):
    """Trig delay against overdrive beyond each trip point, from input steps with 2 ns edges.

    Each step starts DELAY_REST from the threshold on the far side, and the delay runs from in
    crossing the trip point to trig crossing half the supply.
    """
    bench.word()
    vth, points, steps = bench.vth, [(0, bench.vth + DELAY_REST)], []
    now = 0.5e-6
    for overdrive in OVERDRIVES:
        for level, trip, rising in ((down - overdrive, down, True), (vth - DELAY_REST, None, None),
                                    (up + overdrive, up, False), (vth + DELAY_REST, None, None)):
            points += [(now, points[-1][1]), (now + 2e-9, level)]
            if trip is not None:
                steps.append((now, trip, rising))
            now += 2e-9 + DELAY_HOLD
    bench.input_steps(points)
    time = bench.transient(now)
    vin, trig = bench.spice.vector("in"), bench.spice.vector("trig")
    delays = []
    for start, trip, rising in steps:
        crossed = edge_time(time, vin, start, start + DELAY_HOLD, trip, not rising)
        delays.append(1e9 * (edge_time(time, trig, start, start + DELAY_HOLD, bench.vdd / 2, rising) - crossed))
    bench.input_steps([(0, vth), (1, vth)])
    return delays[0::2], delays[1::2]


def trim_delay(bench):
    """Delay of cmp after the sign bit moves the word by 2 * TRIM_STEP_UNITS in trim mode."""
    before = word_bits(trim_en=1, sgn=0, mag=TRIM_STEP_UNITS)
    after = word_bits(trim_en=1, sgn=1, mag=TRIM_STEP_UNITS)
    bench.switch(before, after, at=20e-9)
    time = bench.transient(EDGE_WINDOW)
    moved = edge_time(time, bench.spice.vector("sgn"), 0, EDGE_WINDOW, bench.vdd / 2, True)
    cmp = bench.spice.vector("cmp")
    settled = edge_time(time, cmp, 0, EDGE_WINDOW, bench.vdd / 2, cmp[-1] > cmp[0])
    return 1e9 * (settled - moved)


def stretch(bench):
    """Time from trim_en falling to trig rising, with in held well below the threshold."""
    bench.input_steps([(0, bench.vth - DELAY_REST), (1, bench.vth - DELAY_REST)])
    bench.switch(word_bits(trim_en=1), word_bits(trim_en=0), at=20e-9)
    time = bench.transient(EDGE_WINDOW)
    fell = edge_time(time, bench.spice.vector("trim_en"), 0, EDGE_WINDOW, bench.vdd / 2, False)
    rose = edge_time(time, bench.spice.vector("trig"), 0, EDGE_WINDOW, bench.vdd / 2, True)
    bench.input_steps([(0, bench.vth), (1, bench.vth)])
    bench.word()
    return 1e9 * (rose - fell)


def noise(bench):
    """Input-referred noise from .noise at the stage-2 output, and the interval of a sampled noise.

    A noise of sigma drawn afresh every T has a low-frequency density of 2 sigma^2 T, so T is set
    to S^2 / (2 sigma^2) with S the white density. The 2 kOhm source is kept silent, so the figure
    is the comparator's own noise.
    """
    bench.word()
    spice = bench.spice
    spice.command("alter @vin[acmag] = 1")
    spice.command("alter rin noisy = 0")
    spice.command("op")
    spice.command("ac lin 1 1k 1k")
    spice.command("let model_gain = mag(v(xdut.xchannel.xcore.out2p, xdut.xchannel.xcore.out2n))")
    gain = spice.value("model_gain")
    spice.command("noise v(xdut.xchannel.xcore.out2p, xdut.xchannel.xcore.out2n) vin dec 20 1k 10g")
    total = spice.value("onoise_total")

    # the totals land in plot noiseN, the spectrum in the one before it
    totals = spice.lib.ngSpice_CurPlot().decode()
    spectrum = f"noise{int(totals.removeprefix('noise')) - 1}"
    frequency, density = spice.vector(f"{spectrum}.frequency"), spice.vector(f"{spectrum}.onoise_spectrum")
    spice.command("alter rin noisy = 1")
    spice.command("alter @vin[acmag] = 0")
    white = min(zip(frequency, density), key=lambda pair: abs(pair[0] - WHITE_NOISE_HZ))[1]
    return 1e3 * total / gain, 1e9 * white ** 2 / (2 * total ** 2)


def level_rows(bench, words, off, switching):
    """Trip-centre shift from the DAC off, in volts, and hysteresis over the DAC off's, of each word
    with half on; words in rising order of level.

    The expected centre of a level next to the two before it is extrapolated from them. Any other
    level is expected one nominal step a level from the DAC off and swept with a wider margin.
    """
    up_off, down_off = off
    centre_off, hysteresis_off = (up_off + down_off) / 2, (up_off - down_off) / 2
    measured = []
    for sgn, mag in words:
        level = units(sgn, mag, 1)
        if len(measured) > 1 and abs(level - measured[-1][0]) == 1:
            (level_a, centre_a, _), (level_b, centre_b, hysteresis) = measured[-2:]
            centre = centre_b + (centre_b - centre_a) * (level - level_b) / (level_b - level_a)
            margin = LEVEL_MARGIN
        else:
            centre, hysteresis, margin = centre_off - NOMINAL_STEP * level, hysteresis_off, FAR_LEVEL_MARGIN
        up, down = bench.stage2_trip_points(centre, hysteresis, switching, margin, sgn=sgn, mag=mag, half=1)
        measured.append((level, (up + down) / 2, (up - down) / 2))
    return ([centre - centre_off for _, centre, _ in measured],
            [hysteresis / hysteresis_off for _, _, hysteresis in measured])


def spread_row(full, sampled):
    """A row of the 64 levels that is `full` plus the difference of `sampled`, a row at the levels of
    SAMPLE_WORDS, taken linear in the level between them and zero with the DAC off."""
    every_level = [units(sgn, mag, 1) for sgn, mag in levels()]
    anchors = sorted([units(sgn, mag, 1) for sgn, mag in SAMPLE_WORDS] + [0.0])
    differences = {units(sgn, mag, 1): value - full[every_level.index(units(sgn, mag, 1))]
                   for (sgn, mag), value in zip(SAMPLE_WORDS, sampled)} | {0.0: 0.0}
    return [value + interpolate(level, anchors, [differences[anchor] for anchor in anchors])
            for level, value in zip(every_level, full)]


def interpolate(x, xs, ys):
    """Piecewise-linear, held flat beyond the ends, as the model looks its tables up."""
    if x <= xs[0]:
        return ys[0]
    for i in range(1, len(xs)):
        if x <= xs[i]:
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    return ys[-1]


def units(sgn, mag, half):
    """Signed DAC current of a word in units."""
    return (1 if sgn else -1) * (mag + 0.5 * half)


def level_value(rows, vths, current, vth, off):
    """A level table at a DAC current in units, as the model reads it: entry i holds level i - 31.5,
    so a word with half off lies midway between its two neighbouring levels; rows taken at vths are
    interpolated in vth. The DAC off has the value `off`, not the mid-point of levels -1/2 and +1/2."""
    if current == 0:
        return off
    index = current + 31.5
    return interpolate(vth, vths, [interpolate(index, range(64), row) for row in rows])


def write_parameters(path, fit, tables, trim_mode, overdrive_table, noise_figures, trim_delay_ns, stretch_ns):
    vths = [row[0] for row in fit]
    lines = [
        f"vth_points {len(fit)}",
        "vth_v " + " ".join(f"{vth:.6f}" for vth in vths),
        "offset_mv " + " ".join(f"{1e3 * ((up + down) / 2 - vth):.5f}" for vth, up, down in fit),
        "hysteresis_mv " + " ".join(f"{1e3 * (up - down) / 2:.5f}" for _, up, down in fit),
        f"trim_mode_mv {1e3 * trim_mode:.5f}",
        f"level_points {len(vths)}",
        "level_vth_v " + " ".join(f"{vth:.6f}" for vth in vths),
    ] + [
        "shift_mv " + " ".join(f"{1e3 * value:.5f}" for value in shift) for shift, _ in tables
    ] + [
        "hysteresis_scale " + " ".join(f"{value:.6f}" for value in scale) for _, scale in tables
    ] + [
        f"overdrive_points {len(OVERDRIVES)}",
        "overdrive_mv " + " ".join(f"{1e3 * value:g}" for value in OVERDRIVES),
        "delay_down_ns " + " ".join(f"{value:.3f}" for value in overdrive_table[0]),
        "delay_up_ns " + " ".join(f"{value:.3f}" for value in overdrive_table[1]),
        f"trim_delay_ns {trim_delay_ns:.3f}",
        f"noise_mv {noise_figures[0]:.5f}",
        f"noise_interval_ns {noise_figures[1]:.4f}",
        f"stretch_ns {stretch_ns:.3f}",
    ]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, name, testbench, parameters, jobs, arguments):
    """Compiles the model with one testbench and runs it on the job lines; returns its result lines."""
    image, results, log_path = folder / f"{name}.vvp", folder / f"{name}_results.txt", folder / f"{name}.log"
    jobs_path = folder / f"{name}_jobs.txt"
    jobs_path.write_text("\n".join(jobs) + "\n")
    results.unlink(missing_ok=True)
    with open(log_path, "w") as log:
        for command in (["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/lipcom_model.sv"),
                         str(ROOT / "benches" / testbench)],
                        ["vvp", "-n", str(image), f"+model_parameters={parameters}", f"+jobs={jobs_path}",
                         f"+results={results}"] + arguments):
            if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode:
                raise RuntimeError(f"{command[0]} failed, see {log_path.name}")
    if "fatal" in log_path.read_text().lower() or not results.exists():
        raise RuntimeError(f"the model stopped, see {log_path.name}")
    return results.read_text().splitlines()


def trip_errors(rows, model):
    """Model less transistor for the up and down trip points, the centre and the hysteresis of each
    row, in volts. rows hold (set, vth, sgn, mag, half, up, down), model (up, down)."""
    if len(rows) != len(model):
        raise RuntimeError(f"{len(model)} model trip pairs for {len(rows)} transistor ones")
    errors = []
    for (*_, up, down), (model_up, model_down) in zip(rows, model):
        up_error, down_error = model_up - up, model_down - down
        errors.append((up_error, down_error, (up_error + down_error) / 2, (up_error - down_error) / 2))
    return errors


def worst_error(rows, errors, kind):
    """Largest up or down trip-point error, either sign, of the rows of one set."""
    found = [max(abs(error[0]), abs(error[1])) for row, error in zip(rows, errors) if row[0] == kind]
    if not found:
        raise RuntimeError(f"no {kind} trip points to compare")
    return max(found)


def cpu_seconds():
    """CPU time of this process and of the children that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def noise_apart(vth):
    """noise() on a bench of its own under the sparse solver, since .noise gives wrong results under
    KLU and the solver of a loaded circuit cannot be changed."""
    result = subprocess.run([sys.executable, __file__, "noise", f"{vth}"], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    figures = result.stdout.split()
    if result.returncode or len(figures) != 2:
        raise RuntimeError(f"the noise run failed (exit {result.returncode})")
    return float(figures[0]), float(figures[1])


def noise_main(vth):
    bench = Transistors("model_noise", solver="sparse")
    bench.threshold(vth)
    print(*noise(bench))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times = []

    def timed(part):
        times.append((part, cpu_seconds()))

    bench = Transistors("model")
    timed("load")

    # DAC off at the fit thresholds, with the stage-2 output at which stage 3 switches
    fit, switching, hysteresis = [], [], FIRST_HYSTERESIS
    for vth in FIT_THRESHOLDS:
        bench.threshold(vth)
        centre = vth + ((fit[-1][1] + fit[-1][2]) / 2 - fit[-1][0] if fit else 0.0)
        up, down, *stage2_levels = bench.trip_points(centre, hysteresis)
        fit.append((vth, up, down))
        switching.append(stage2_levels)
        hysteresis = (up - down) / 2
    vths = [row[0] for row in fit]
    offsets = [(up + down) / 2 - vth for vth, up, down in fit]
    hystereses = [(up - down) / 2 for _, up, down in fit]
    timed("DAC-off trip points")

    # every level at the middle threshold, the sampled ones at the others
    middle = vths.index(SHIFT_THRESHOLD)
    bench.threshold(SHIFT_THRESHOLD)
    full = level_rows(bench, levels(), fit[middle][1:], switching[middle])
    timed("levels at the middle threshold")
    tables = []
    for index, vth in enumerate(vths):
        if index == middle:
            tables.append(full)
            continue
        bench.threshold(vth)
        sampled = level_rows(bench, SAMPLE_WORDS, fit[index][1:], switching[index])
        tables.append(tuple(spread_row(whole, part) for whole, part in zip(full, sampled)))
    shifts, scales = [shift for shift, _ in tables], [scale for _, scale in tables]
    timed("sampled levels")

    def predicted(vth, sgn, mag, half):
        """Centre and hysteresis of a word as the model gives them."""
        current = units(sgn, mag, half)
        centre = vth + interpolate(vth, vths, offsets) + level_value(shifts, vths, current, vth, 0.0)
        return centre, interpolate(vth, vths, hystereses) * level_value(scales, vths, current, vth, 1.0)

    # trim mode at the middle threshold, against the normal-mode centre of level +1/2
    bench.threshold(SHIFT_THRESHOLD)
    gain = trim_search.gain_to_stage2(bench, 1, 0)
    trim_mode_trip = trim_search.trim_mode_offset(bench, 1, 0, gain)
    trim_mode = trim_mode_trip - (predicted(SHIFT_THRESHOLD, 1, 0, 1)[0] - SHIFT_THRESHOLD)
    timed("trim-mode offset")

    # delays, stretch and noise at 1.0 V with the DAC off
    bench.threshold(DELAY_THRESHOLD)
    _, up, down = fit[vths.index(DELAY_THRESHOLD)]
    overdrive_table = delay_tables(bench, up, down)
    timed("delays")
    trim_delay_ns = trim_delay(bench)
    stretch_ns = stretch(bench)
    timed("trim delay and stretch")
    noise_figures = noise_apart(DELAY_THRESHOLD)
    timed("noise")

    parameters = folder / "lipcom_model.txt"
    write_parameters(parameters, fit, tables, trim_mode, overdrive_table, noise_figures, trim_delay_ns, stretch_ns)

    # check set on the transistors
    checks = []
    for vth in CHECK_THRESHOLDS:
        bench.threshold(vth)
        for sgn, mag in CHECK_WORDS:
            up, down, *_ = bench.trip_points(*predicted(vth, sgn, mag, 0), sgn=sgn, mag=mag, half=0)
            checks.append((vth, sgn, mag, 0, up, down))
    timed("check trip points")

    # the same trip points from the model
    rows = [("fit", vth, 0, 0, 0, up, down) for vth, up, down in fit] + [("check",) + row for row in checks]
    settle_ns = 2 * max(overdrive_table[0] + overdrive_table[1] + [trim_delay_ns]) + 20
    jobs = [f"{vth:.6f} {sgn} {mag} {half} {down - MODEL_MARGIN:.7f} {up + MODEL_MARGIN:.7f}"
            for _, vth, sgn, mag, half, up, down in rows]
    results = run_model(folder, "model_trips", "model_trips_tb.sv", parameters, jobs,
                        ["+model_noise_off", f"+step_v={MODEL_STEP:g}", f"+settle_ns={settle_ns:.1f}"])
    if len(results) != len(rows):
        raise RuntimeError(f"the model gave {len(results)} trip pairs for {len(rows)} jobs")
    errors = trip_errors(rows, [tuple(float(word) for word in line.split()) for line in results])
    table = ["set vth_v sgn mag half transistor_up_v transistor_down_v model_up_v model_down_v "
             "up_error_mv down_error_mv centre_error_mv hysteresis_error_mv"]
    for row, model, error in zip(rows, results, errors):
        kind, vth, sgn, mag, half, up, down = row
        table.append(f"{kind} {vth} {sgn} {mag} {half} {up:.7f} {down:.7f} {model} "
                     + " ".join(f"{1e3 * value:+.4f}" for value in error))
        print(f"{kind} vth {vth:.4f} V, level {units(sgn, mag, half):+g}: up {1e3 * error[0]:+.3f} mV, "
              f"down {1e3 * error[1]:+.3f} mV, centre {1e3 * error[2]:+.3f} mV, hysteresis {1e3 * error[3]:+.3f} mV",
              file=sys.stderr)
    (folder / "model_trips.txt").write_text("\n".join(table) + "\n")
    worst = {kind: worst_error(rows, errors, kind) for kind in ("fit", "check")}
    timed("model trip points")

    # threshold scans of the model with its noise on, both edges at one pulse level
    level = SHIFT_THRESHOLD
    offset, hysteresis = interpolate(level, vths, offsets), interpolate(level, vths, hystereses)
    sigma = 1e-3 * noise_figures[0]
    spacing = 2 * SCAN_SIGMAS * sigma / (SCAN_POINTS - 1)
    scan_jobs = [
        f"down {level:.7f} {offset + hysteresis + SCAN_REST:.7f} {offset:.7f} "
        f"{level - offset + hysteresis - SCAN_SIGMAS * sigma:.7f} {spacing:.4e} {SCAN_POINTS} {SCAN_PULSES}",
        f"up {level:.7f} {offset - hysteresis - SCAN_REST:.7f} {offset:.7f} "
        f"{level - offset - hysteresis - SCAN_SIGMAS * sigma:.7f} {spacing:.4e} {SCAN_POINTS} {SCAN_PULSES}",
    ]
    run_model(folder, "model_scurve", "model_scurve_tb.sv", parameters, scan_jobs, [f"+settle_ns={settle_ns:.1f}"])
    scans = scurve.read_scan(folder / "model_scurve_results.txt")
    if set(scans) != {"down", "up"}:
        raise RuntimeError(f"the scan holds edges {sorted(scans)}")
    trigger, release = scurve.fit(*scans["down"]), scurve.fit(*scans["up"])
    scan_offset, scan_hysteresis = scurve.offset_and_hysteresis(level, trigger, release)
    scan_vth = level - scan_offset
    timed("S-curve scans")

    # CPU time of each part
    start = 0.0
    with open(folder / "model_time.txt", "w") as record:
        for part, seconds in times:
            record.write(f"{part}: {seconds - start:.1f} s\n")
            start = seconds

    steps = [1e3 * (before - after) for before, after in zip(shifts[middle], shifts[middle][1:])]
    print(f"trip_error_mv = {1e3 * worst['check']:.4f}")
    print(f"fit_trip_error_mv = {1e3 * worst['fit']:.4f}")
    print(f"table_step_min_mv = {min(steps):.4f}")
    print(f"table_step_max_mv = {max(steps):.4f}")
    print(f"full_scale_hysteresis_scale = {max(max(scale[0], scale[-1]) for scale in scales):.4f}")
    print(f"trim_mode_mv = {1e3 * trim_mode:.4f}")
    print(f"scurve_offset_mv = {1e3 * scan_offset:.4f}")
    print(f"scurve_given_offset_mv = {1e3 * interpolate(scan_vth, vths, offsets):.4f}")
    print(f"scurve_hysteresis_mv = {1e3 * scan_hysteresis:.4f}")
    print(f"scurve_given_hysteresis_mv = {1e3 * interpolate(scan_vth, vths, hystereses):.4f}")
    print(f"scurve_noise_mv = {1e3 * (trigger.sigma + release.sigma) / 2:.4f}")
    print(f"scurve_given_noise_mv = {noise_figures[0]:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["noise"]:
            noise_main(float(sys.argv[2]))
        else:
            main()
    except (measure.MeasurementError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
