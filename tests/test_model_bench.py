import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402

# shift tables of an ideal DAC: level L moves the trip centre by -0.8 L mV at 0.75 V and by
# -0.7 L mV at 1.0 V
SHIFT_LOW = [-0.8e-3 * (i - 31.5) for i in range(64)]
SHIFT_HIGH = [-0.7e-3 * (i - 31.5) for i in range(64)]
VTHS = (0.75, 1.0)


@pytest.mark.parametrize("sgn, mag, shift", [(1, 4, -3.2e-3), (0, 4, 3.2e-3), (1, 31, -24.8e-3), (0, 27, 21.6e-3), (1, 0, 0.0)])
def test_word_with_half_off_lies_midway_between_levels(sgn, mag, shift):
    current = model_bench.units(sgn, mag, 0)
    assert model_bench.level_value([SHIFT_LOW], VTHS[:1], current, 0.9, 0.0) == pytest.approx(shift, abs=1e-9)


def test_half_on_reads_the_level_itself():
    assert model_bench.level_value([SHIFT_LOW], VTHS[:1], model_bench.units(1, 5, 1), 0.9, 0.0) == pytest.approx(-4.4e-3)
    assert model_bench.level_value([SHIFT_LOW], VTHS[:1], model_bench.units(0, 31, 1), 0.9, 0.0) == pytest.approx(25.2e-3)


def test_rows_interpolated_in_threshold():
    current = model_bench.units(1, 16, 1)
    rows = [SHIFT_LOW, SHIFT_HIGH]
    assert model_bench.level_value(rows, VTHS, current, 0.875, 0.0) == pytest.approx(-0.75e-3 * 16.5)
    assert model_bench.level_value(rows, VTHS, current, 0.70, 0.0) == pytest.approx(-0.8e-3 * 16.5)
    assert model_bench.level_value(rows, VTHS, current, 1.05, 0.0) == pytest.approx(-0.7e-3 * 16.5)


def test_dac_off_takes_its_own_value():
    scale = [1.0 + 0.02 * ((i - 31.5) / 31.5) ** 2 for i in range(64)]
    assert model_bench.level_value([scale], VTHS[:1], 0.0, 0.9, 1.0) == 1.0
    assert model_bench.level_value([scale], VTHS[:1], model_bench.units(1, 31, 1), 0.9, 1.0) == pytest.approx(1.02)


def test_interpolate_inside_and_beyond_the_ends():
    xs, ys = [0.75, 0.875, 1.0], [6.0, 5.0, 7.0]
    assert model_bench.interpolate(0.8125, xs, ys) == pytest.approx(5.5)
    assert model_bench.interpolate(0.9375, xs, ys) == pytest.approx(6.0)
    assert model_bench.interpolate(0.70, xs, ys) == 6.0
    assert model_bench.interpolate(1.05, xs, ys) == 7.0


def test_spread_row_carries_the_sampled_difference():
    # sampled levels of a row whose step is 0.7 mV against 0.8 mV in the full row
    sampled = [-0.7e-3 * model_bench.units(sgn, mag, 1) for sgn, mag in model_bench.SAMPLE_WORDS]
    row = model_bench.spread_row(SHIFT_LOW, sampled)
    assert row == pytest.approx(SHIFT_HIGH, abs=1e-9)


def test_spread_row_keeps_the_structure_of_the_full_row():
    # a carry 0.1 mV short between levels 15.5 and 16.5 stays in the spread row
    full = [value + (0.1e-3 if i >= 48 else 0.0) for i, value in enumerate(SHIFT_LOW)]
    sampled = [full[31 + round(model_bench.units(sgn, mag, 1) + 0.5)] for sgn, mag in model_bench.SAMPLE_WORDS]
    row = model_bench.spread_row(full, sampled)
    assert row == pytest.approx(full, abs=1e-9)
    assert row[47] - row[48] == pytest.approx(0.7e-3)


def test_trip_errors_of_centre_and_hysteresis():
    rows = [("check", 0.78, 1, 31, 0, 0.7613, 0.7490), ("check", 0.97, 0, 27, 0, 0.9974, 0.9851)]
    model = [(0.7614, 0.7490), (0.9974, 0.9853)]
    errors = model_bench.trip_errors(rows, model)
    assert errors[0] == pytest.approx((0.1e-3, 0.0, 0.05e-3, 0.05e-3), abs=1e-9)
    assert errors[1] == pytest.approx((0.0, 0.2e-3, 0.1e-3, -0.1e-3), abs=1e-9)


def test_trip_errors_of_a_short_model_run_fail():
    rows = [("fit", 0.75, 0, 0, 0, 0.756, 0.744), ("check", 0.78, 1, 4, 0, 0.7829, 0.7708)]
    with pytest.raises(RuntimeError):
        model_bench.trip_errors(rows, [(0.756, 0.744)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_of_one_set_either_order(order):
    rows = [("check", 0.78, 1, 31, 0, 0, 0), ("fit", 0.75, 0, 0, 0, 0, 0), ("check", 0.97, 0, 27, 0, 0, 0)]
    errors = [(0.1e-3, -0.3e-3, 0, 0), (0.9e-3, 0.0, 0, 0), (-0.2e-3, 0.05e-3, 0, 0)]
    rows, errors = rows[::order], errors[::order]
    assert model_bench.worst_error(rows, errors, "check") == pytest.approx(0.3e-3)
    assert model_bench.worst_error(rows, errors, "fit") == pytest.approx(0.9e-3)


def test_worst_error_without_rows_fails():
    with pytest.raises(RuntimeError):
        model_bench.worst_error([("fit", 0.75, 0, 0, 0, 0, 0)], [(0.0, 0.0, 0, 0)], "check")
