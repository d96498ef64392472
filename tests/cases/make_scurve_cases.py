"""Writes the threshold-scan cases beside this file (python3 tests/cases/make_scurve_cases.py)."""

import random
from pathlib import Path
from statistics import NormalDist

HERE = Path(__file__).parent
PULSES = 400


def scan(edge, centre, sigma, rising, generator, points=33):
    """Binomial hit counts over +-5 sigma about centre."""
    lines = []
    for i in range(points):
        threshold = centre + sigma * (-5 + 10 * i / (points - 1))
        probability = NormalDist(centre, sigma).cdf(threshold)
        if not rising:
            probability = 1 - probability
        hits = sum(generator.random() < probability for _ in range(PULSES))
        lines.append(f"{edge} {threshold:.7f} {hits} {PULSES}")
    return lines


if __name__ == "__main__":
    # pulse level 0.9 V, offset +0.4 mV, hysteresis 6 mV, noise 0.2 mV: trigger edge at vth 0.9056 V,
    # release edge at 0.8936 V
    generator = random.Random(7)
    lines = scan("down", 0.9056, 0.2e-3, True, generator) + scan("up", 0.8936, 0.2e-3, False, generator)
    (HERE / "scurve_known.txt").write_text("\n".join(lines) + "\n")

    # no edge in the scan: every point near half
    flat = [f"down {0.9 + 1e-4 * i:.7f} {PULSES // 2 + i % 3} {PULSES}" for i in range(21)]
    (HERE / "scurve_flat.txt").write_text("\n".join(flat) + "\n")

    # a bare step, no point inside the edge
    step = [f"down {0.9 + 1e-4 * i:.7f} {0 if i < 10 else PULSES} {PULSES}" for i in range(21)]
    (HERE / "scurve_step.txt").write_text("\n".join(step) + "\n")

    (HERE / "scurve_empty.txt").write_text("")

    # a scan cut short in the middle of a row
    (HERE / "scurve_garbled.txt").write_text("\n".join(lines[:20]) + "\ndown 0.9061\n")
