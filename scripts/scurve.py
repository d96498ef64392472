"""Error-function fit of a threshold scan: trigger counts against the scanned threshold."""

import math
from dataclasses import dataclass
from statistics import NormalDist

from measure import MeasurementError

GAUSS = NormalDist()
ITERATIONS = 100


@dataclass
class Fit:
    centre: float
    sigma: float
    rising: bool


def read_scan(path):
    """Scan lines of `edge threshold hits pulses`, as {edge: (thresholds, hits, pulses)}."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    scans = {}
    for number, words in enumerate(lines, 1):
        try:
            edge, threshold, hits, pulses = words[0], float(words[1]), int(words[2]), int(words[3])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: not an edge, a threshold and two counts") from None
        if len(words) != 4:
            raise MeasurementError(f"{path}:{number}: {len(words)} fields where 4 belong")
        for column, value in zip(scans.setdefault(edge, ([], [], [])), (threshold, hits, pulses)):
            column.append(value)
    if not scans:
        raise MeasurementError(f"{path} holds no scan")
    return scans


def fit(thresholds, hits, pulses):
    """Gaussian cumulative curve through the hit fractions, by maximum likelihood (probit).

    Returns the threshold of 50 % probability, the sigma, and whether the probability rises with
    the threshold. The scan must run from below 10 % to above 90 % and hold at least two points
    strictly between 0 and 1, since a flat scan or a bare step has no width to fit.
    """
    if not len(thresholds) == len(hits) == len(pulses) or len(thresholds) < 3:
        raise MeasurementError("a scan needs three or more points of threshold, hits and pulses")
    for x, k, n in zip(thresholds, hits, pulses):
        if not math.isfinite(x) or n < 1 or not 0 <= k <= n:
            raise MeasurementError(f"scan point {x!r} with {k!r} hits of {n!r} pulses is not a count")
    fractions = [k / n for k, n in zip(hits, pulses)]
    if min(fractions) > 0.1 or max(fractions) < 0.9:
        raise MeasurementError(f"the scan runs from {min(fractions):.2f} to {max(fractions):.2f} only, not across the edge")
    inside = [i for i, p in enumerate(fractions) if 0 < p < 1]
    if len(inside) < 2:
        raise MeasurementError("fewer than two scan points lie inside the edge, so its width is not resolved")

    # scaled threshold, so the 2x2 system stays well conditioned
    middle = sum(thresholds) / len(thresholds)
    scale = (max(thresholds) - min(thresholds)) / 2
    if scale <= 0:
        raise MeasurementError("the scan holds one threshold only")
    xs = [(x - middle) / scale for x in thresholds]

    # start from a straight line through the probits of the inner points
    a, b = _line([xs[i] for i in inside], [GAUSS.inv_cdf(fractions[i]) for i in inside])
    if b == 0:
        raise MeasurementError("the inner points of the scan have no slope")

    # iteratively reweighted least squares on P = Phi(a + b x)
    for _ in range(ITERATIONS):
        sums = [0.0] * 5
        for x, p, n in zip(xs, fractions, pulses):
            eta = a + b * x
            mean = min(max(GAUSS.cdf(eta), 1e-12), 1 - 1e-12)
            density = max(GAUSS.pdf(eta), 1e-300)
            weight = n * density * density / (mean * (1 - mean))
            target = eta + (p - mean) / density
            for j, term in enumerate((1, x, x * x, target, x * target)):
                sums[j] += weight * term
        total, sx, sxx, sz, sxz = sums
        determinant = total * sxx - sx * sx
        if determinant <= 0:
            raise MeasurementError("the fit lost its weight over the scan")
        a_new, b_new = (sxx * sz - sx * sxz) / determinant, (total * sxz - sx * sz) / determinant
        if abs(a_new - a) < 1e-10 and abs(b_new - b) < 1e-10:
            a, b = a_new, b_new
            break
        a, b = a_new, b_new
    else:
        raise MeasurementError(f"the fit did not settle within {ITERATIONS} iterations")
    if not (math.isfinite(a) and math.isfinite(b)) or b == 0:
        raise MeasurementError("the fit diverged")

    centre = middle - scale * a / b
    if not min(thresholds) <= centre <= max(thresholds):
        raise MeasurementError(f"the fitted centre {centre:.6g} lies outside the scan")
    return Fit(centre=centre, sigma=scale / abs(b), rising=b > 0)


def offset_and_hysteresis(level, down, up):
    """Offset and hysteresis from the scans of the two edges at one pulse level.

    down is the fit of the scan that triggers a released comparator (its probability rises with
    the threshold), up the fit of the scan that releases a triggered one (falling). A trigger
    needs vth above level - offset + hysteresis and a release vth below level - offset - hysteresis.
    """
    if not down.rising or up.rising:
        raise MeasurementError("the trigger scan must rise with the threshold and the release scan fall")
    if down.centre <= up.centre:
        raise MeasurementError(f"the trigger edge {down.centre:.6f} V lies below the release edge {up.centre:.6f} V")
    return level - (down.centre + up.centre) / 2, (down.centre - up.centre) / 2


def _line(xs, ys):
    if len(xs) < 2:
        raise MeasurementError("a line needs two points")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasurementError("the inner points of the scan share one threshold")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return mean_y - slope * mean_x, slope
