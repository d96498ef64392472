"""Untrimmed offset sigma of each view from a run of the offset bench over mismatch samples.

Usage: python3 scripts/sigma.py SAMPLES NAME=RUN_FOLDER NAME=RUN_FOLDER
"""

import math
import re
import statistics
import sys
from pathlib import Path

from measure import MeasurementError

FIGURE = re.compile(r"^raw_offset_mv = (\S+)$")
Z_975 = 1.959964


def read_offsets(folder, samples):
    """raw_offset_mv of every sample run of the offset bench at one corner, in sample order; there
    must be exactly samples of them, whatever the draw numbers them."""
    runs = {}
    for log in Path(folder, "spec", "offset").glob("*_sample_*/command.log"):
        number = int(log.parent.name.rsplit("_", 1)[1])
        values = [FIGURE.match(line.strip()) for line in log.read_text().splitlines()]
        values = [match.group(1) for match in values if match]
        if len(values) != 1:
            raise MeasurementError(f"{log}: {len(values)} raw_offset_mv lines")
        try:
            runs[number] = float(values[0])
        except ValueError:
            raise MeasurementError(f"{log}: raw_offset_mv {values[0]!r} is not a number") from None
        if not math.isfinite(runs[number]):
            raise MeasurementError(f"{log}: raw_offset_mv is {values[0]}")
    if len(runs) != samples:
        raise MeasurementError(f"{folder}: {len(runs)} sample runs, not {samples}")
    return [runs[number] for number in sorted(runs)]


def chi_square_quantile(p, freedom):
    """Wilson and Hilferty's cube-root approximation, within 0.1 % for 20 or more degrees of freedom."""
    z = statistics.NormalDist().inv_cdf(p)
    scale = 2 / (9 * freedom)
    return freedom * (1 - scale + z * math.sqrt(scale)) ** 3


def sigma_interval(values):
    """Sample sigma and its 95 % confidence interval for a normal population."""
    if len(values) < 3:
        raise MeasurementError(f"a sigma needs three samples or more, not {len(values)}")
    sigma, freedom = statistics.stdev(values), len(values) - 1
    return (sigma, sigma * math.sqrt(freedom / chi_square_quantile(0.975, freedom)),
            sigma * math.sqrt(freedom / chi_square_quantile(0.025, freedom)))


def ratio_test(first, second):
    """Ratio of two sample sigmas and the two-sided probability that independent draws of one
    population differ by as much, from the normal approximation to the log of the ratio."""
    ratio = statistics.stdev(first) / statistics.stdev(second)
    spread = math.sqrt(1 / (2 * (len(first) - 1)) + 1 / (2 * (len(second) - 1)))
    z = abs(math.log(ratio)) / spread
    return ratio, 2 * (1 - statistics.NormalDist().cdf(z))


def main(arguments):
    if len(arguments) != 3 or any("=" not in argument for argument in arguments[1:]):
        raise MeasurementError("usage: sigma.py SAMPLES NAME=RUN_FOLDER NAME=RUN_FOLDER")
    samples = int(arguments[0])
    views = [argument.split("=", 1) for argument in arguments[1:]]
    offsets = {name: read_offsets(folder, samples) for name, folder in views}
    for name, values in offsets.items():
        sigma, low, high = sigma_interval(values)
        print(f"{name}: {len(values)} samples, mean {statistics.mean(values):+.3f} mV, "
              f"sigma {sigma:.3f} mV, 95 % interval {low:.3f} to {high:.3f} mV")
    (first, a), (second, b) = offsets.items()
    ratio, probability = ratio_test(a, b)
    print(f"sigma {first} over {second}: {ratio:.3f}, two-sided probability {probability:.3f} for one population")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, ValueError) as error:
        print(f"sigma: {error}", file=sys.stderr)
        sys.exit(1)
