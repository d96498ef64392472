import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402

# shift table of an ideal DAC with a 0.8 mV step: level L moves the trip centre by -0.8 L mV
SHIFT = [-0.8e-3 * (i - 31.5) for i in range(64)]


@pytest.mark.parametrize("sgn, mag, shift", [(1, 4, -3.2e-3), (0, 4, 3.2e-3), (1, 31, -24.8e-3), (0, 27, 21.6e-3), (1, 0, 0.0)])
def test_word_with_half_off_lies_midway_between_levels(sgn, mag, shift):
    assert model_bench.word_shift(SHIFT, sgn, mag) == pytest.approx(shift, abs=1e-9)


def test_interpolate_inside_and_beyond_the_ends():
    xs, ys = [0.75, 0.875, 1.0], [6.0, 5.0, 7.0]
    assert model_bench.interpolate(0.8125, xs, ys) == pytest.approx(5.5)
    assert model_bench.interpolate(0.9375, xs, ys) == pytest.approx(6.0)
    assert model_bench.interpolate(0.70, xs, ys) == 6.0
    assert model_bench.interpolate(1.05, xs, ys) == 7.0
