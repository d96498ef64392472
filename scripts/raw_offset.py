"""Offset bench: the trip-point mid-point with the DAC off, before any trim."""

import sys

import measure
import trim_search


def main():
    bench = trim_search.ProbedBench("offset")
    raw = trim_search.mid_point(bench, bench.vth, trim_search.RAW_SPAN, trim_search.RAW_STEP)
    print(f"raw_offset_mv = {(raw - bench.vth) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, RuntimeError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
