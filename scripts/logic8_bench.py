"""Array logic bench: the eight-channel trim search and eight real-number models in Icarus, one run for each case."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH = "rtl/lipcom8_trim.sv"
SOURCES = ["benches/logic8_tb.sv", SEARCH, "rtl/lipcom_model.sv"]
CHANNELS = 8

STEP_MV = 0.8
STRETCH_NS = 100.0
FAST_CLOCK_NS = 25.0
SLOW_CLOCK_NS = 1000.0
FULL_SCALE_MV = 31.5 * STEP_MV
DECISION_NOISE_MV = 0.2
# Where the bench counts its clocks from, for the first vote of magnitude bit 4
SYNC_CLOCKS = 3
DECISION_CLOCKS = 256
VOTE_FIRST = 128

# The far DACs' current needs 46.7 us after the supply reaches 90 % to stay within 1 % of its
# final value (array start-up bench, fast_hot, 1 us ramp, the slowest of the three corners). With
# trim_en raised at power-up, the first vote of magnitude bit 4 must come no earlier at the
# fastest clock.
REFERENCE_SETTLE_US = 46.7

# Two channels near each end of the range in every spread. Spread A puts 24.0 mV exactly on a
# trial level, and spread B keeps every offset at least a quarter step clear of them for the
# noise case.
SPREAD_A = (-24.7, -24.1, -12.3, -3.1, 2.2, 11.7, 24.0, 24.6)
SPREAD_B = (-25.0, -24.4, -17.8, -6.6, 0.6, 8.6, 19.4, 25.0)
BEYOND = (-40.0, -30.0, -25.6, -0.2, 0.2, 25.6, 30.0, 40.0)
SEQUENCE = (9.3, -17.0, 0.5, -0.5, 21.3, -21.3, 4.1, -11.9)


def settle_wait_clocks(text):
    """The search's settle wait, from its one-line declaration in the search's source text."""
    found = re.findall(r"^\s*localparam int unsigned SETTLE_WAIT_CLOCKS = (\d+);\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{SEARCH}: no single declaration of SETTLE_WAIT_CLOCKS")
    return int(found[0])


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
    """(name, scenario, offsets_mv, noise_mv, clock_ns) for every run."""
    return [
        ("spread_a", "search", SPREAD_A, 0.0, FAST_CLOCK_NS),
        ("spread_b", "search", SPREAD_B, 0.0, FAST_CLOCK_NS),
        ("spread_a_1MHz", "search", SPREAD_A, 0.0, SLOW_CLOCK_NS),
        ("spread_b_1MHz", "search", SPREAD_B, 0.0, SLOW_CLOCK_NS),
        ("noise_spread_b", "search", SPREAD_B, DECISION_NOISE_MV, FAST_CLOCK_NS),
        ("beyond_full_scale", "search", BEYOND, 0.0, FAST_CLOCK_NS),
        # aborts in the wait and every decision, clock stop, second search and reset pulse
        ("sequence_40MHz", "sequence", SEQUENCE, 0.0, FAST_CLOCK_NS),
        ("sequence_1MHz", "sequence", SEQUENCE, 0.0, SLOW_CLOCK_NS),
        # falls in the last two clocks of the wait and of every decision, at both ends of the clock range
        ("late_abort_40MHz", "late_abort", SPREAD_A, 0.0, FAST_CLOCK_NS),
        ("late_abort_1MHz", "late_abort", SPREAD_B, 0.0, SLOW_CLOCK_NS),
        ("vote", "vote", SPREAD_A, 0.0, FAST_CLOCK_NS),
        ("power_up_40MHz", "power_up", SPREAD_A, 0.0, FAST_CLOCK_NS),
        ("power_up_1MHz", "power_up", SPREAD_B, 0.0, SLOW_CLOCK_NS),
        ("reset", "reset", SPREAD_A, 0.0, FAST_CLOCK_NS),
    ]


def run_case(image, folder, settle, name, scenario, offsets_mv, noise_mv, clock_ns):
    """(checks, failures, unknown outputs, trim clocks, residuals) of one run, or None when it did not reach its end."""
    # The bench names its models' parameter files and opens them in the case's own folder.
    case_folder = folder / name
    case_folder.mkdir(exist_ok=True)
    for channel, offset in enumerate(offsets_mv):
        (case_folder / f"channel{channel}.txt").write_text(model_parameters(offset, noise_mv))
    command = ["vvp", "-n", str(image), f"+scenario={scenario}", f"+case={name}",
               f"+noise_mv={noise_mv:.4f}", f"+step_mv={STEP_MV}", f"+stretch_ns={STRETCH_NS}",
               f"+clock_ns={clock_ns}", f"+settle_clocks={settle}"]
    command += [f"+offset{channel}_mv={offset:.4f}" for channel, offset in enumerate(offsets_mv)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=case_folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)

    lines = result.stdout.splitlines()
    for line in lines:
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
    if failures != sum(line.startswith("FAIL ") for line in lines):
        print(f"{name}: failure count disagrees with the lines printed", file=sys.stderr)
        return None

    # Every other line must be one the bench is known to print.
    known = (r"FAIL .*", r"end of case .*", r"trim clocks \d+", r"unknown outputs \d+",
             r"channel \d offset \S+ mV found level \S+ residual \S+ mV",
             r"\S+:\d+: \$finish called at \d+ \(\w+\)")
    for line in lines:
        if not any(re.fullmatch(pattern, line) for pattern in known):
            print(f"{name}: unparsed line {line!r}", file=sys.stderr)
            return None

    unknown = 0
    if scenario == "reset":
        counted = re.search(r"^unknown outputs (\d+)$", result.stdout, re.M)
        if counted is None:
            print(f"{name}: no count of unknown outputs", file=sys.stderr)
            return None
        unknown = int(counted.group(1))

    trim = [int(value) for value in re.findall(r"^trim clocks (\d+)$", result.stdout, re.M)]
    residuals = []
    for channel, offset, residual in re.findall(
            r"^channel (\d) offset (\S+) mV found level \S+ residual (\S+) mV$", result.stdout, re.M):
        if abs(float(offset)) <= FULL_SCALE_MV:
            residuals.append(abs(float(residual)))
    return int(end.group(2)), failures, unknown, trim, residuals


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic8")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        settle = settle_wait_clocks((ROOT / SEARCH).read_text())
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    image = folder / "logic8_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + SOURCES,
                              capture_output=True, text=True, cwd=ROOT)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return 1

    checks = failures = unknown = 0
    trim = set()
    residuals = []
    complete = True
    runs = cases()
    for case in runs:
        outcome = run_case(image, folder, settle, *case)
        if outcome is None:
            complete = False
            continue
        checks += outcome[0]
        failures += outcome[1]
        unknown += outcome[2]
        trim.update(outcome[3])
        residuals += outcome[4]
    if not complete:
        return 1
    if len(trim) != 1 or not residuals:
        print(f"trim clocks {sorted(trim)} and {len(residuals)} residuals over the runs", file=sys.stderr)
        return 1

    first_vote = SYNC_CLOCKS + settle + DECISION_CLOCKS + VOTE_FIRST
    checks += 1
    if first_vote * FAST_CLOCK_NS / 1000 < REFERENCE_SETTLE_US:
        print(f"FAIL the first DAC vote at {first_vote * FAST_CLOCK_NS / 1000:.1f} us at 40 MHz comes before "
              f"the shared reference settles ({REFERENCE_SETTLE_US} us)")
        failures += 1

    print(f"runs = {len(runs)}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"trim_clocks = {trim.pop()}")
    print(f"settle_wait_clocks = {settle}")
    print(f"first_vote_clock = {first_vote}")
    print(f"residual_max_mv = {max(residuals):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
