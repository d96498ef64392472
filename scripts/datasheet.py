"""Draws the datasheet's plots from one sign-off run of signoff/lipcom.toml.

python3 scripts/datasheet.py build/signoff/lipcom doc
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import scurve  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")


class DataError(Exception):
    pass


def figures(path):
    """name = number lines of a bench log."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def folders(run, bench, pattern):
    found = sorted((run / "spec" / bench).glob(pattern))
    if not found:
        raise DataError(f"no {bench} runs matching {pattern} under {run}")
    return found


def axes(title, xlabel, ylabel):
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.4)
    return figure, axis


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


# Trip points against threshold
def trip_points(run, target):
    figure, axis = axes("Trip points at level +1/2, extracted core (hysteresis bench)\n"
                        "solid: release (in rising), dashed: trigger (in falling)", "vth (V)", "trip point - vth (mV)")
    for corner in CORNERS:
        for vdd, marker in (("1.08", "v"), ("1.2", "o"), ("1.32", "^")):
            points = []
            for folder in folders(run, "hysteresis", f"{corner}_vdd_{vdd}_vth_*"):
                vth = float(folder.name.rsplit("_", 1)[1])
                values = figures(folder / "post.log")
                centre, width = values["offset_mv"], values["hysteresis_mv"]
                points.append((vth, centre + width, centre - width))
            points.sort()
            vths = [p[0] for p in points]
            label = f"{corner}, {vdd} V"
            axis.plot(vths, [p[1] for p in points], marker=marker, color=COLOURS[corner], label=label)
            axis.plot(vths, [p[2] for p in points], marker=marker, color=COLOURS[corner], linestyle="--")
    axis.legend(fontsize=6, ncol=3, loc="center")
    save(figure, target)


# Trim levels and steps
def trim_levels(run, target):
    figure, (levels_axis, steps_axis) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for corner in CORNERS:
        # the nominal runs only, not the mismatch samples
        for folder in [f for f in folders(run, "step", f"{corner}_vth_*") if "_sample_" not in f.name]:
            rows = (folder / "levels.txt").read_text().split("\n")[1:]
            table = [tuple(map(float, row.split())) for row in rows if row.strip()]
            if len(table) != 64:
                raise DataError(f"{folder}/levels.txt holds {len(table)} levels, not 64")
            level = [row[0] for row in table]
            balance = [row[1] for row in table]
            steps = [before - after for before, after in zip(balance, balance[1:])]
            style = "-" if folder.name.endswith("1.0") else ":"
            label = f"{corner}, vth {folder.name.rsplit('_', 1)[1]} V"
            levels_axis.plot(level, balance, style, color=COLOURS[corner], label=label)
            steps_axis.plot([(a + b) / 2 for a, b in zip(level, level[1:])], steps, style, color=COLOURS[corner], label=label)
    levels_axis.set_title("Input that balances stage 1", fontsize=10)
    levels_axis.set_xlabel("trim level (steps)")
    levels_axis.set_ylabel("balance - vth (mV)")
    steps_axis.set_title("Step between adjacent levels", fontsize=10)
    steps_axis.set_xlabel("trim level (steps)")
    steps_axis.set_ylabel("step (mV)")
    steps_axis.axhline(0.65, color="grey", linewidth=0.6)
    steps_axis.axhline(1.0, color="grey", linewidth=0.6)
    for axis in (levels_axis, steps_axis):
        axis.grid(True, linewidth=0.4)
    steps_axis.legend(fontsize=6)
    save(figure, target)


# Offset before and after trim
def offsets(run, target):
    figure, axis = axes("Offset before and after trim, 20 samples a corner (trim bench)", "sample", "offset (mV)")
    for position, corner in enumerate(CORNERS):
        raw, residual = [], []
        for folder in folders(run, "trim", f"{corner}_vth_*_sample_*"):
            values = figures(folder / "command.log")
            raw.append((int(folder.name.rsplit("_", 1)[1]), values["raw_offset_mv"]))
            residual.append((int(folder.name.rsplit("_", 1)[1]), values["residual_mv"]))
        raw.sort()
        residual.sort()
        shift = 0.25 * (position - 1)
        axis.plot([s + shift for s, _ in raw], [v for _, v in raw], "o", markersize=3, color=COLOURS[corner], label=f"{corner}, before")
        axis.plot([s + shift for s, _ in residual], [v for _, v in residual], "x", markersize=4, color=COLOURS[corner], label=f"{corner}, after")
    for limit in (-1.0, 1.0):
        axis.axhline(limit, color="grey", linewidth=0.6)
    axis.legend(fontsize=6, ncol=3)
    save(figure, target)


def model_parameters(run, corner):
    """The model bench's parameter file at one corner, as {key: [values]}."""
    path = folders(run, "model", corner)[0] / "lipcom_model.txt"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return {words[0]: [float(w) for w in words[1:]] for words in (line.split() for line in path.read_text().splitlines()) if words}


# Delay against overdrive
def delay(run, target):
    figure, axis = axes("Delay from in crossing the trip point to trig, extracted core (model bench)", "overdrive (mV)", "delay (ns)")
    for corner in CORNERS:
        # sign-off runs the model bench at every corner; a run without one leaves it out
        if corner != "tt" and not (run / "spec" / "model" / corner).is_dir():
            print(f"datasheet: no model run at {corner}, delay plot without it")
            continue
        table = model_parameters(run, corner)
        axis.plot(table["overdrive_mv"], table["delay_down_ns"], "o-", color=COLOURS[corner], label=f"{corner}, trig rising")
        axis.plot(table["overdrive_mv"], table["delay_up_ns"], "s--", color=COLOURS[corner], label=f"{corner}, trig falling")
    axis.set_xscale("log")
    axis.legend(fontsize=6, ncol=2)
    save(figure, target)


# S-curve of the model with its noise
def s_curve(run, target):
    folder = folders(run, "model", "tt")[0]
    scans = scurve.read_scan(folder / "model_scurve_results.txt")
    thresholds, hits, pulses = scans["down"]
    result = scurve.fit(thresholds, hits, pulses)
    origin = result.centre
    figure, axis = axes("Trigger probability against vth, model at tt with its noise", "vth - fitted 50 % point (mV)", "trigger probability")
    axis.plot([1e3 * (x - origin) for x in thresholds], [k / n for k, n in zip(hits, pulses)], "o", markersize=3, label="model, pulses counted")
    fine = [origin + result.sigma * (i / 20.0 - 4.0) for i in range(161)]
    sign = 1.0 if result.rising else -1.0
    axis.plot([1e3 * (x - origin) for x in fine], [scurve.GAUSS.cdf(sign * (x - origin) / result.sigma) for x in fine], "-", label=f"error-function fit, sigma {1e3 * result.sigma:.3f} mV")
    axis.legend(fontsize=7)
    save(figure, target)


# Photomultiplier pulses
def pulses(run, target):
    figure, axis = axes("Pulses, vth 20 mV below the baseline, 20 ns recovery", "pulse depth below baseline (mV)", "clean triggers")
    line = re.compile(r"^depth (\d+) mV: rises (\d+), falls (\d+)")
    for position, corner in enumerate(CORNERS):
        depths, clean = [], []
        for text in (folders(run, "pulse", f"{corner}_tau_20n")[0] / "run.log").read_text().splitlines():
            match = line.match(text.strip())
            if match:
                depths.append(int(match.group(1)))
                clean.append(1 if match.group(2) == "1" and match.group(3) == "1" else 0)
        if not depths:
            raise DataError(f"no pulse lines for {corner}")
        axis.step(depths, [c + 0.03 * (position - 1) for c in clean], where="mid", color=COLOURS[corner], label=corner)
    axis.set_xscale("log")
    axis.legend(fontsize=7)
    save(figure, target)


def main(run, target):
    run, target = Path(run), Path(target)
    trip_points(run, target / "datasheet_trip_points.png")
    trim_levels(run, target / "datasheet_trim_levels.png")
    offsets(run, target / "datasheet_offsets.png")
    pulses(run, target / "datasheet_pulses.png")
    delay(run, target / "datasheet_delay.png")
    s_curve(run, target / "datasheet_scurve.png")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (DataError, scurve.MeasurementError, KeyError, ValueError, TypeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
