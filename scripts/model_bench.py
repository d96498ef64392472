"""Model bench: the real-number model's parameters from transistor runs, then the model against them."""

import os
import subprocess
import sys
from pathlib import Path

import measure
import scurve
import step_levels
import trim_search
from fixture import ROOT, word_bits

# Fit set
# DAC off at five thresholds, the 64 levels and the trim-mode offset at the middle one
FIT_THRESHOLDS = (0.75, 0.8125, 0.875, 0.9375, 1.0)
SHIFT_THRESHOLD = 0.875
DELAY_THRESHOLD = 1.0

# Check set, not used by the fit
# Two thresholds between fitted ones, each with five words that have half off. A word with half
# off lies midway between two measured levels, so the model interpolates both threshold and word.
CHECK_THRESHOLDS = (0.78, 0.97)
CHECK_WORDS = ((0, 27), (0, 9), (1, 4), (1, 16), (1, 31))

SWEEP_STEP = 0.05e-3
RAMP_RATE = 200  # V/s
RAMP_SPAN = 0.5e-3
COARSE_RATE = 2e3  # V/s
WINDOW_MARGIN = 2.5e-3
FIRST_HYSTERESIS = 9e-3
OVERDRIVES = (1e-3, 3e-3, 10e-3, 30e-3)
DELAY_HOLD = 150e-9
DELAY_REST = 30e-3
TRIM_STEP_UNITS = 2
WHITE_NOISE_HZ = 3e6  # above the flicker corner, below the stage bandwidth

MODEL_STEP = 0.01e-3
SCAN_POINTS = 33
SCAN_SIGMAS = 5
SCAN_PULSES = 400
SCAN_REST = 5e-3


class Transistors(trim_search.ProbedBench):
    """The analog top with the threshold under control as well as the word and input."""

    def threshold(self, vth):
        self.spice.command(f"alter @vthr[dc] = {vth:.6g}")
        self.vth = vth

    def trip_points(self, centre, hysteresis, **word):
        """Up and down trip points from DC sweeps up and then down across centre +- hysteresis.

        Each sweep starts outside the band, where the latch has one state, and keeps it from point
        to point. Where ngspice solved a point as a transient the latch may have settled the wrong
        way, so both trip points are then taken from ramps instead.
        """
        self.word(**word)
        low, high = centre - hysteresis - WINDOW_MARGIN, centre + hysteresis + WINDOW_MARGIN
        up_in, up_out = self.sweep(low, high, SWEEP_STEP)
        fallbacks = self.spice.fallbacks
        down_in, down_out = self.sweep(high, low, SWEEP_STEP)
        fallbacks += self.spice.fallbacks
        up, down = measure.trip_points(up_in + down_in[1:], up_out + down_out[1:], self.vdd / 2)
        if not fallbacks:
            return up, down
        print(f"trip_points: {fallbacks} sweep points solved as transients at {word}, taken from ramps", file=sys.stderr)
        return self.ramp_trip_points(low, high)

    def ramp_trip_points(self, low, high):
        """Trip points from a ramp at COARSE_RATE, refined by one that is slow only about each of them.

        A trig delay of 40 ns moves a trip point by 0.08 mV at COARSE_RATE and by 0.008 mV at RAMP_RATE.
        """
        up, down = measure.trip_points(*self.ramp(low, high, COARSE_RATE), self.vdd / 2)
        return self.windowed_ramp(low, high, up, down, RAMP_SPAN, RAMP_RATE)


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
    time = bench.transient(1e-6)
    moved = edge_time(time, bench.spice.vector("sgn"), 0, 1e-6, bench.vdd / 2, True)
    cmp = bench.spice.vector("cmp")
    settled = edge_time(time, cmp, 0, 1e-6, bench.vdd / 2, cmp[-1] > cmp[0])
    return 1e9 * (settled - moved)


def stretch(bench):
    """Time from trim_en falling to trig rising, with in held well below the threshold."""
    bench.input_steps([(0, bench.vth - DELAY_REST), (1, bench.vth - DELAY_REST)])
    bench.switch(word_bits(trim_en=1), word_bits(trim_en=0), at=20e-9)
    time = bench.transient(1e-6)
    fell = edge_time(time, bench.spice.vector("trim_en"), 0, 1e-6, bench.vdd / 2, False)
    rose = edge_time(time, bench.spice.vector("trig"), 0, 1e-6, bench.vdd / 2, True)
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
    spice.command("let model_gain = mag(v(xdut.xcore.out2p, xdut.xcore.out2n))")
    gain = spice.value("model_gain")
    spice.command("noise v(xdut.xcore.out2p, xdut.xcore.out2n) vin dec 20 1k 10g")
    total = spice.value("onoise_total")

    # the totals land in plot noiseN, the spectrum in the one before it
    totals = spice.lib.ngSpice_CurPlot().decode()
    spectrum = f"noise{int(totals.removeprefix('noise')) - 1}"
    frequency, density = spice.vector(f"{spectrum}.frequency"), spice.vector(f"{spectrum}.onoise_spectrum")
    spice.command("alter rin noisy = 1")
    spice.command("alter @vin[acmag] = 0")
    white = min(zip(frequency, density), key=lambda pair: abs(pair[0] - WHITE_NOISE_HZ))[1]
    return 1e3 * total / gain, 1e9 * white ** 2 / (2 * total ** 2)


def shift_table(bench):
    """Stage-1 balance input at each of the 64 levels less the one with the DAC off, in volts."""
    bench.word()
    off = step_levels.balanced_input(bench, bench.vth - 3e-3, bench.vth + 3e-3)
    balance = step_levels.level_balances(bench)
    return [level - off for level in balance]


def interpolate(x, xs, ys):
    """Piecewise-linear, held flat beyond the ends, as the model looks its tables up."""
    if x <= xs[0]:
        return ys[0]
    for i in range(1, len(xs)):
        if x <= xs[i]:
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    return ys[-1]


def word_shift(shift, sgn, mag):
    """The shift of a word with half off, midway between its two neighbouring levels, or none with the DAC off."""
    if mag == 0:
        return 0.0
    index = (mag if sgn else -mag) + 31.5
    return (shift[int(index - 0.5)] + shift[int(index + 0.5)]) / 2


def write_parameters(path, fit, shift, trim_mode, overdrive_table, noise_figures, trim_delay_ns, stretch_ns):
    vths = [row[0] for row in fit]
    lines = [
        f"vth_points {len(fit)}",
        "vth_v " + " ".join(f"{vth:.6f}" for vth in vths),
        "offset_mv " + " ".join(f"{1e3 * ((up + down) / 2 - vth):.5f}" for vth, up, down in fit),
        "hysteresis_mv " + " ".join(f"{1e3 * (up - down) / 2:.5f}" for _, up, down in fit),
        f"trim_mode_mv {1e3 * trim_mode:.5f}",
        "shift_mv " + " ".join(f"{1e3 * value:.5f}" for value in shift),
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Transistors("model", solver="sparse")

    # DAC off at the fit thresholds
    fit, hysteresis = [], FIRST_HYSTERESIS
    for vth in FIT_THRESHOLDS:
        bench.threshold(vth)
        centre = vth + ((fit[-1][1] + fit[-1][2]) / 2 - fit[-1][0] if fit else 0.0)
        up, down = bench.trip_points(centre, hysteresis)
        fit.append((vth, up, down))
        hysteresis = (up - down) / 2
    vths = [row[0] for row in fit]
    offsets = [(up + down) / 2 - vth for vth, up, down in fit]
    hystereses = [(up - down) / 2 for _, up, down in fit]

    # levels and trim mode at the middle threshold
    bench.threshold(SHIFT_THRESHOLD)
    shift = shift_table(bench)
    gain = trim_search.gain_to_stage2(bench, 1, 0)
    trim_mode_trip = trim_search.trim_mode_offset(bench, 1, 0, gain)
    centre = SHIFT_THRESHOLD + interpolate(SHIFT_THRESHOLD, vths, offsets) + shift[32]
    up, down = bench.trip_points(centre, interpolate(SHIFT_THRESHOLD, vths, hystereses), sgn=1, mag=0, half=1)
    trim_mode = trim_mode_trip - ((up + down) / 2 - SHIFT_THRESHOLD)

    # delays, stretch and noise at 1.0 V with the DAC off
    bench.threshold(DELAY_THRESHOLD)
    _, up, down = fit[vths.index(DELAY_THRESHOLD)]
    overdrive_table = delay_tables(bench, up, down)
    trim_delay_ns = trim_delay(bench)
    stretch_ns = stretch(bench)
    noise_figures = noise(bench)

    parameters = folder / "lipcom_model.txt"
    write_parameters(parameters, fit, shift, trim_mode, overdrive_table, noise_figures, trim_delay_ns, stretch_ns)

    # check set on the transistors
    checks = []
    for vth in CHECK_THRESHOLDS:
        bench.threshold(vth)
        for sgn, mag in CHECK_WORDS:
            centre = vth + interpolate(vth, vths, offsets) + word_shift(shift, sgn, mag)
            up, down = bench.trip_points(centre, interpolate(vth, vths, hystereses), sgn=sgn, mag=mag, half=0)
            checks.append((vth, sgn, mag, 0, up, down))

    # the same trip points from the model
    rows = [("fit", vth, 0, 0, 0, up, down) for vth, up, down in fit] + [("check",) + row for row in checks]
    settle_ns = 2 * max(overdrive_table[0] + overdrive_table[1] + [trim_delay_ns]) + 20
    jobs = [f"{vth:.6f} {sgn} {mag} {half} {down - WINDOW_MARGIN:.7f} {up + WINDOW_MARGIN:.7f}"
            for _, vth, sgn, mag, half, up, down in rows]
    results = run_model(folder, "model_trips", "model_trips_tb.sv", parameters, jobs,
                        ["+model_noise_off", f"+step_v={MODEL_STEP:g}", f"+settle_ns={settle_ns:.1f}"])
    if len(results) != len(rows):
        raise RuntimeError(f"the model gave {len(results)} trip pairs for {len(rows)} jobs")
    table = ["set vth_v sgn mag half transistor_up_v transistor_down_v model_up_v model_down_v"]
    errors = {"fit": 0.0, "check": 0.0}
    for row, line in zip(rows, results):
        model_up, model_down = (float(word) for word in line.split())
        table.append(" ".join(str(value) for value in row[:5]) + f" {row[5]:.7f} {row[6]:.7f} {model_up:.7f} {model_down:.7f}")
        errors[row[0]] = max(errors[row[0]], abs(model_up - row[5]), abs(model_down - row[6]))
    (folder / "model_trips.txt").write_text("\n".join(table) + "\n")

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

    steps = [1e3 * (before - after) for before, after in zip(shift, shift[1:])]
    print(f"trip_error_mv = {1e3 * errors['check']:.4f}")
    print(f"fit_trip_error_mv = {1e3 * errors['fit']:.4f}")
    print(f"table_step_min_mv = {min(steps):.4f}")
    print(f"table_step_max_mv = {max(steps):.4f}")
    print(f"trim_mode_mv = {1e3 * trim_mode:.4f}")
    print(f"scurve_offset_mv = {1e3 * scan_offset:.4f}")
    print(f"scurve_given_offset_mv = {1e3 * interpolate(scan_vth, vths, offsets):.4f}")
    print(f"scurve_hysteresis_mv = {1e3 * scan_hysteresis:.4f}")
    print(f"scurve_given_hysteresis_mv = {1e3 * interpolate(scan_vth, vths, hystereses):.4f}")
    print(f"scurve_noise_mv = {1e3 * (trigger.sigma + release.sigma) / 2:.4f}")
    print(f"scurve_given_noise_mv = {noise_figures[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
