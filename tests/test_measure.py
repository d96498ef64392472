import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 0.8e-3


def comparator(offset):
    """cmp of a noiseless comparator in trim mode whose input offset is `offset` volts.

    The DAC at level L (mag plus half a unit, signed by sgn) acts as L steps of input rise.
    """
    def decide(sgn, mag, half):
        level = (mag + 0.5 * half) * (1 if sgn else -1)
        return int(offset + level * STEP < 0)
    return decide


@pytest.mark.parametrize("offset", [-24e-3, -9.3e-3, -0.5e-3, -0.1e-3, 0.2e-3, 3.1e-3, 17.7e-3, 24.9e-3])
def test_search_leaves_at_most_half_a_step(offset):
    sgn, mag, trials = measure.search(comparator(offset))
    level = (mag + 0.5) * (1 if sgn else -1)
    assert len(trials) == 6
    assert abs(offset + level * STEP) <= STEP / 2 + 1e-12


def test_search_known_word():
    # -9.3 mV needs +11.6 steps: sgn 1, and the mid-points 11 and 12 bracket it
    sgn, mag, _ = measure.search(comparator(-9.3e-3))
    assert (sgn, mag) == (1, 11)
    sgn, mag, _ = measure.search(comparator(9.3e-3))
    assert (sgn, mag) == (0, 11)


def test_search_with_swapped_dac_sign_runs_away():
    def swapped(sgn, mag, half):
        return comparator(-9.3e-3)(1 - sgn, mag, half)
    sgn, mag, _ = measure.search(swapped)
    level = (mag + 0.5) * (1 if sgn else -1)
    assert abs(-9.3e-3 + level * STEP) > 10e-3


def test_search_rejects_a_reading_that_is_no_level():
    with pytest.raises(measure.MeasurementError):
        measure.search(lambda sgn, mag, half: 0.5)


def test_logic_level():
    assert measure.logic_level(1.15, 1.2) == 1
    assert measure.logic_level(0.05, 1.2) == 0
    with pytest.raises(measure.MeasurementError):
        measure.logic_level(0.6, 1.2)
    with pytest.raises(measure.MeasurementError):
        measure.logic_level(float("nan"), 1.2)


def test_trip_points_of_known_ramp():
    data = measure.read_columns(CASES / "ramp_known.txt")
    up, down = measure.trip_points(data["v(in)"], data["v(trig)"], 0.6)
    offset, hysteresis = measure.offset_and_hysteresis(up, down, 0.98)
    # case written with up 0.9875 V and down 0.9755 V on a 0.1 mV grid
    assert offset == pytest.approx(1.5e-3, abs=0.1e-3)
    assert hysteresis == pytest.approx(6.0e-3, abs=0.1e-3)


def test_swapped_edges_are_refused():
    data = measure.read_columns(CASES / "ramp_known.txt")
    with pytest.raises(measure.MeasurementError):
        measure.trip_points(data["v(in)"], data["v(trig)"], 0.6, out_falls_on_rise=False)
    with pytest.raises(measure.MeasurementError):
        measure.offset_and_hysteresis(0.9755, 0.9875, 0.98)


@pytest.mark.parametrize("name", ["ramp_chatter.txt", "ramp_no_turn.txt"])
def test_bad_ramps_fail(name):
    data = measure.read_columns(CASES / name)
    with pytest.raises(measure.MeasurementError):
        measure.trip_points(data["v(in)"], data["v(trig)"], 0.6)


@pytest.mark.parametrize("name", ["ramp_garbled.txt", "no_such_file.txt"])
def test_unreadable_input_fails(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(CASES / name)


def test_trim_range_takes_the_smaller_shift_in_either_order():
    assert measure.trim_range(0.980, 0.955, 1.008) == pytest.approx(0.025)
    assert measure.trim_range(0.980, 0.952, 1.005) == pytest.approx(0.025)


def test_trim_range_of_a_dac_that_shifts_the_wrong_way_is_negative():
    assert measure.trim_range(0.980, 1.005, 0.955) < 0


def trim_mode_sweep(switching_out2, cmp_falls=True, points=81):
    """Stage-2 output and cmp along a probe sweep, for a stage 3 that switches at switching_out2."""
    out2 = [-4e-3 + 8e-3 * i / (points - 1) for i in range(points)]
    low, high = (0.0, 1.2) if cmp_falls else (1.2, 0.0)
    return out2, [low if v > switching_out2 else high for v in out2]


@pytest.mark.parametrize("cmp_falls", [True, False])
def test_switching_value_of_known_sweep(cmp_falls):
    out2, cmp = trim_mode_sweep(1.03e-3, cmp_falls)
    # grid of 0.1 mV, so the interpolated point lies within one grid step
    assert measure.switching_value(out2, cmp, 0.6) == pytest.approx(1.03e-3, abs=0.1e-3)


def test_switching_value_refuses_chatter_no_crossing_and_bad_input():
    out2, cmp = trim_mode_sweep(1.03e-3)
    chatter = cmp[:]
    chatter[20] = 0.0
    with pytest.raises(measure.MeasurementError):
        measure.switching_value(out2, chatter, 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.switching_value(out2, [1.2] * len(out2), 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.switching_value(out2, cmp[:-1], 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.switching_value(out2[:40] + [float("nan")] + out2[41:], cmp, 0.6)


def test_trim_mode_offset_known_answer_and_sign():
    # stage 3 switches at +3 mV, the held word leaves the stage-2 output at -2 mV, gain -25:
    # in must fall by 0.2 mV to reach the switching point
    assert measure.trim_mode_offset(3e-3, -2e-3, -25.0) == pytest.approx(-0.2e-3, abs=0.005e-3)
    assert measure.trim_mode_offset(3e-3, -2e-3, 25.0) == pytest.approx(0.2e-3, abs=0.005e-3)
    assert measure.trim_mode_offset(-2e-3, 3e-3, 25.0) == pytest.approx(-0.2e-3, abs=0.005e-3)


@pytest.mark.parametrize("gain", [0.0, float("nan"), float("inf")])
def test_trim_mode_offset_refuses_a_missing_gain(gain):
    with pytest.raises(measure.MeasurementError):
        measure.trim_mode_offset(3e-3, -2e-3, gain)


def test_transient_fallback_is_counted():
    from ngshared import Ngspice
    spice = Ngspice.__new__(Ngspice)
    spice.log = open("/dev/null", "w")
    spice.errors, spice.fallbacks = [], 0
    for line in ("stdout Note: Starting source stepping", "stdout Warning: source stepping failed",
                 "stdout Note: Transient op started", "stdout Note: Transient op finished successfully"):
        spice._print(line.encode(), 0, None)
    assert spice.fallbacks == 1
    assert spice.errors == []
