import sys
from pathlib import Path
from statistics import NormalDist

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import scurve  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"
SIGMA = 0.2e-3


def exact_scan(centre, sigma, rising, pulses=1000):
    thresholds = [centre + sigma * (-4 + 8 * i / 40) for i in range(41)]
    hits = []
    for x in thresholds:
        p = NormalDist(centre, sigma).cdf(x)
        hits.append(round(pulses * (p if rising else 1 - p)))
    return thresholds, hits, [pulses] * len(thresholds)


@pytest.mark.parametrize("rising", [True, False])
def test_exact_scan_gives_centre_sigma_and_direction(rising):
    result = scurve.fit(*exact_scan(0.9056, SIGMA, rising))
    assert result.rising is rising
    assert result.centre == pytest.approx(0.9056, abs=0.01e-3)
    assert result.sigma == pytest.approx(SIGMA, rel=0.03)


def test_known_case_gives_offset_hysteresis_and_noise():
    # case written with pulse level 0.9 V, offset +0.4 mV, hysteresis 6 mV and noise 0.2 mV
    scans = scurve.read_scan(CASES / "scurve_known.txt")
    down, up = scurve.fit(*scans["down"]), scurve.fit(*scans["up"])
    offset, hysteresis = scurve.offset_and_hysteresis(0.9, down, up)
    assert offset == pytest.approx(0.4e-3, abs=0.03e-3)
    assert hysteresis == pytest.approx(6.0e-3, abs=0.03e-3)
    for result in (down, up):
        assert result.sigma == pytest.approx(SIGMA, rel=0.15)


def test_swapped_edges_are_refused():
    scans = scurve.read_scan(CASES / "scurve_known.txt")
    down, up = scurve.fit(*scans["down"]), scurve.fit(*scans["up"])
    with pytest.raises(MeasurementError):
        scurve.offset_and_hysteresis(0.9, up, down)
    # a trigger edge that lies below the release edge
    with pytest.raises(MeasurementError):
        scurve.offset_and_hysteresis(0.9, scurve.Fit(0.8936, SIGMA, True), scurve.Fit(0.9056, SIGMA, False))


@pytest.mark.parametrize("name", ["scurve_flat.txt", "scurve_step.txt"])
def test_scan_without_a_resolved_edge_fails(name):
    scans = scurve.read_scan(CASES / name)
    with pytest.raises(MeasurementError):
        scurve.fit(*scans["down"])


@pytest.mark.parametrize("name", ["scurve_empty.txt", "scurve_garbled.txt", "no_such_file.txt"])
def test_unreadable_scan_fails(name):
    with pytest.raises(MeasurementError):
        scurve.read_scan(CASES / name)


def test_bad_counts_fail():
    thresholds, hits, pulses = exact_scan(0.9056, SIGMA, True)
    with pytest.raises(MeasurementError):
        scurve.fit([], [], [])
    with pytest.raises(MeasurementError):
        scurve.fit(thresholds, hits[:-1], pulses)
    with pytest.raises(MeasurementError):
        scurve.fit(thresholds, [pulses[0] + 1] + hits[1:], pulses)
    with pytest.raises(MeasurementError):
        scurve.fit(thresholds[:20] + [float("nan")] + thresholds[21:], hits, pulses)
