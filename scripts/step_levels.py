"""Trim step bench: the input that balances the stage-1 outputs at each of the 64 levels."""

import os
import sys
from pathlib import Path

import measure
from fixture import NOMINAL_STEP, Bench
from ngshared import SimulationError


def levels():
    """(sgn, mag) from level -31.5 up to +31.5."""
    return [(0, mag) for mag in range(31, -1, -1)] + [(1, mag) for mag in range(32)]


def balanced_input(bench, low, high, step=0.5e-3):
    """The input at which the stage-1 outputs are equal, from a sweep of in over low to high."""
    vin, _ = bench.sweep(low, high, step)
    difference = [p - n for p, n in zip(bench.spice.vector("xdut.xchannel.trim_p"), bench.spice.vector("xdut.xchannel.trim_n"))]
    return measure.crossing(vin, difference, 0.0, rising=False)


def level_balances(bench):
    """Balance input at each of the 64 levels, in volts."""
    balance = []
    for sgn, mag in levels():
        bench.word(sgn=sgn, mag=mag, half=1)
        point = None
        if balance:
            # Two points 1 mV apart about the point one step on from the last, then 4 mV, and the
            # whole span if both miss. The limits reach ngspice rounded to 10 uV, so each sweep runs
            # 20 uV past its span to keep its last point. A sweep whose first point does not
            # converge is tried again from the next span, which starts elsewhere.
            guess = 2 * balance[-1] - balance[-2] if len(balance) > 1 else balance[-1] - NOMINAL_STEP
            for span, step in ((0.5e-3, 1e-3), (2e-3, 0.5e-3)):
                try:
                    point = balanced_input(bench, guess - span, guess + span + 20e-6, step)
                    break
                except (measure.MeasurementError, SimulationError):
                    pass
        if point is None:
            point = balanced_input(bench, bench.vth - 0.045, bench.vth + 0.045)
        balance.append(point)
    return balance


def main():
    bench = Bench("step")
    balance = level_balances(bench)

    # each level up acts as a rise of in, so the balancing input falls by one step
    steps = [1e3 * (before - after) for before, after in zip(balance, balance[1:])]
    widest = max(range(len(steps)), key=steps.__getitem__)

    # balance of each level for the datasheet's plot
    with open(Path(os.environ["SIGNOFF_DIR"]) / "levels.txt", "w") as table:
        table.write("level balance_mv_from_vth\n")
        for (sgn, mag), point in zip(levels(), balance):
            level = (mag + 0.5) * (1 if sgn else -1)
            table.write(f"{level:+.1f} {1e3 * (point - bench.vth):.4f}\n")
    print(f"centre_mv = {steps[31]:.4f}")
    print(f"widest_step = {widest}")
    print(f"min_mv = {min(steps):.4f}")
    print(f"max_mv = {max(steps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, RuntimeError) as error:
        print(f"step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
