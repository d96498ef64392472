import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic8_bench  # noqa: E402


def test_settle_wait_of_the_search():
    assert logic8_bench.settle_wait_clocks((ROOT / logic8_bench.SEARCH).read_text()) == 2400


@pytest.mark.parametrize("text", [
    "localparam int SETTLE_WAIT_CLOCKS = 2400;\n",
    "localparam int unsigned SETTLE_WAIT_CLOCKS = 24 * 100;\n",
    "localparam int unsigned SETTLE_WAIT_CLOCKS = 2400;\nlocalparam int unsigned SETTLE_WAIT_CLOCKS = 1200;\n",
    "// localparam int unsigned SETTLE_WAIT_CLOCKS = 2400; left out\n",
])
def test_settle_wait_not_read_fails(text):
    with pytest.raises(ValueError):
        logic8_bench.settle_wait_clocks(text)


def test_parameter_files_differ_only_in_offset_and_noise():
    first = logic8_bench.model_parameters(-24.7, 0.0).splitlines()
    second = logic8_bench.model_parameters(11.7, 0.2).splitlines()
    changed = [a.split()[0] for a, b in zip(first, second) if a != b]
    assert changed == ["offset_mv", "noise_mv"]


def test_every_case_has_eight_offsets_and_a_unique_name():
    runs = logic8_bench.cases()
    assert len({run[0] for run in runs}) == len(runs)
    assert all(len(run[2]) == logic8_bench.CHANNELS for run in runs)
