"""Hysteresis and offset from the ramp that benches/hysteresis.sp writes."""

import os
import sys
from pathlib import Path

import measure


def main():
    data = measure.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "ramp.txt")
    vdd, vth = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VTH"])
    up, down = measure.trip_points(data["v(in)"], data["v(trig)"], vdd / 2)
    offset, hysteresis = measure.offset_and_hysteresis(up, down, vth)
    print(f"hysteresis_mv = {hysteresis * 1e3:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print(f"hysteresis bench failed: {error}", file=sys.stderr)
        sys.exit(1)
