import math
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sigma  # noqa: E402
from measure import MeasurementError  # noqa: E402


def write_runs(folder, values, name="raw_offset_mv", first=1):
    for number, value in enumerate(values, first):
        run = folder / "spec" / "offset" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"{name} = {value}\n")


def test_chi_square_quantiles_of_99_freedoms():
    # tabulated values 73.361 and 128.422
    assert sigma.chi_square_quantile(0.025, 99) == pytest.approx(73.361, rel=2e-3)
    assert sigma.chi_square_quantile(0.975, 99) == pytest.approx(128.422, rel=2e-3)


def test_interval_brackets_sigma_as_tabulated():
    values = [(-1) ** i * (1 + i % 7) for i in range(100)]
    value, low, high = sigma.sigma_interval(values)
    assert value == pytest.approx(statistics.stdev(values))
    assert low / value == pytest.approx(math.sqrt(99 / 128.422), rel=2e-3)
    assert high / value == pytest.approx(math.sqrt(99 / 73.361), rel=2e-3)


def test_reads_samples_in_order(tmp_path):
    write_runs(tmp_path, [1.5, -2.0, 0.25])
    assert sigma.read_offsets(tmp_path, 3) == [1.5, -2.0, 0.25]


def test_another_draw_keeps_its_sample_order(tmp_path):
    write_runs(tmp_path, [0.5, -1.0, 3.0], first=10001)
    assert sigma.read_offsets(tmp_path, 3) == [0.5, -1.0, 3.0]


def test_a_missing_sample_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0])
    with pytest.raises(MeasurementError, match="2 sample runs, not 3"):
        sigma.read_offsets(tmp_path, 3)


def test_a_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, [1.0, "fast", 2.0])
    with pytest.raises(MeasurementError, match="not a number"):
        sigma.read_offsets(tmp_path, 3)


def test_a_run_without_the_figure_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0], name="offset_mv")
    with pytest.raises(MeasurementError, match="0 raw_offset_mv lines"):
        sigma.read_offsets(tmp_path, 2)


def test_ratio_in_both_orders_and_a_factor_of_two():
    narrow = [0.5 * (-1) ** i * (1 + i % 5) for i in range(100)]
    wide = [2 * value for value in narrow]
    ratio, probability = sigma.ratio_test(wide, narrow)
    assert ratio == pytest.approx(2.0)
    assert probability < 1e-6
    reverse, same = sigma.ratio_test(narrow, wide)
    assert reverse == pytest.approx(0.5)
    assert same == pytest.approx(probability)
    assert sigma.ratio_test(narrow, narrow)[1] == pytest.approx(1.0)
