"""Logic bench: the trim search and the real-number model in Icarus, one run for each case."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic_tb.sv", "rtl/lipcom_trim.sv", "rtl/lipcom_model.sv"]

STEP_MV = 0.8
STRETCH_NS = 100.0
# the flow's clock and the slowest clock of the search
FAST_CLOCK_NS = 25.0
SLOW_CLOCK_NS = 1000.0
FULL_SCALE_MV = 31.5 * STEP_MV
# the noise that a trim decision sees on transistors, and a stress under which single readings
# go wrong two steps from the offset
DECISION_NOISE_MV = 0.2
STRESS_NOISE_MV = 3.0


def model_parameters(offset_mv, noise_mv):
    """An ideal comparator in the model's file format: level i - 31.5 lowers the trip point by that many steps."""
    shift = " ".join(f"{-STEP_MV * (i - 31.5):.4f}" for i in range(64))
    return "\n".join([
        "vth_points 1",
        "vth_v 0.98",
        f"offset_mv {offset_mv:.4f}",
        "hysteresis_mv 6.0",
        "trim_mode_mv 0.0",
        "level_points 1",
        "level_vth_v 0.98",
        f"shift_mv {shift}",
        "hysteresis_scale " + " ".join(["1.0"] * 64),
        "overdrive_points 2",
        "overdrive_mv 1.0 100.0",
        "delay_down_ns 20.0 8.0",
        "delay_up_ns 20.0 8.0",
        "trim_delay_ns 5.0",
        f"noise_mv {noise_mv:.4f}",
        "noise_interval_ns 20.0",
        f"stretch_ns {STRETCH_NS:.1f}",
    ]) + "\n"


def cases():
    """(name, scenario, offset_mv, noise_mv, clock_ns) for every run."""
    found = []

    # a quarter step either side of every trial level
    for trial in range(-31, 32):
        for side, delta in (("above", 0.25), ("below", -0.25)):
            found.append((f"offset_{trial}_{side}", "search", STEP_MV * (trial + delta), 0.0, FAST_CLOCK_NS))

    # full scale and beyond
    for sign, name in ((1, "positive"), (-1, "negative")):
        for offset in (FULL_SCALE_MV - 0.1, FULL_SCALE_MV + 0.1, FULL_SCALE_MV + 0.35, 30.0, 40.0):
            found.append((f"full_scale_{name}_{offset:.2f}", "search", sign * offset, 0.0, FAST_CLOCK_NS))

    # noise a tenth of a step from a trial level
    for trial in (0, 1, -1, 5, -8, 16, -16, 23, 31, -31):
        for noise in (DECISION_NOISE_MV, STRESS_NOISE_MV):
            found.append((f"noise_{noise:.1f}_{trial}", "search", STEP_MV * (trial + 0.1), noise, FAST_CLOCK_NS))

    # aborts, clock stop, second search and reset pulse, with words of either sign
    found.append(("sequence_positive", "sequence", 9.3, 0.0, FAST_CLOCK_NS))
    found.append(("sequence_negative", "sequence", -17.0, 0.0, FAST_CLOCK_NS))
    found.append(("vote", "vote", 0.0, 0.0, FAST_CLOCK_NS))
    found.append(("reset", "reset", 5.1, 0.0, FAST_CLOCK_NS))

    # falls in the last two clocks of every decision, at both ends of the clock range
    for clock_ns, clock_name in ((FAST_CLOCK_NS, "40MHz"), (SLOW_CLOCK_NS, "1MHz")):
        found.append((f"late_abort_{clock_name}_positive", "late_abort", 9.3, 0.0, clock_ns))
        found.append((f"late_abort_{clock_name}_negative", "late_abort", -17.0, 0.0, clock_ns))
    return found


def run_case(image, folder, name, scenario, offset_mv, noise_mv, clock_ns):
    """Failures and unknown outputs of one run, or None when it did not reach its end."""
    parameters = folder / f"{name}.txt"
    parameters.write_text(model_parameters(offset_mv, noise_mv))
    command = ["vvp", "-n", str(image), f"+model_parameters={parameters}", f"+scenario={scenario}",
               f"+case={name}", f"+offset_mv={offset_mv:.4f}", f"+noise_mv={noise_mv:.4f}",
               f"+step_mv={STEP_MV}", f"+stretch_ns={STRETCH_NS}", f"+clock_ns={clock_ns}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)

    for line in result.stdout.splitlines():
        if line.startswith("FAIL "):
            print(line)
    end = re.search(r"^end of case (\S+): checks (\d+), failures (\d+)$", result.stdout, re.M)
    # vvp reports some runtime errors on stderr and carries on with exit 0
    broken = result.stderr.strip() or "ERROR" in result.stdout
    if result.returncode != 0 or broken or end is None or end.group(1) != name:
        print(f"{name}: the simulation did not run to its end (exit {result.returncode})", file=sys.stderr)
        print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
        return None
    failures = int(end.group(3))
    if failures != sum(line.startswith("FAIL ") for line in result.stdout.splitlines()):
        print(f"{name}: failure count disagrees with the lines printed", file=sys.stderr)
        return None

    unknown = 0
    if scenario == "reset":
        counted = re.search(r"^unknown outputs (\d+)$", result.stdout, re.M)
        if counted is None:
            print(f"{name}: no count of unknown outputs", file=sys.stderr)
            return None
        unknown = int(counted.group(1))
    return int(end.group(2)), failures, unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + SOURCES,
                              capture_output=True, text=True, cwd=ROOT)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return 1

    checks = failures = unknown = 0
    complete = True
    runs = cases()
    for case in runs:
        outcome = run_case(image, folder, *case)
        if outcome is None:
            complete = False
            continue
        checks += outcome[0]
        failures += outcome[1]
        unknown += outcome[2]
    if not complete:
        return 1

    print(f"runs = {len(runs)}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
