"""Measurements shared by the trim and step benches: the trim search, trip points and the trim range."""

import math


class MeasurementError(ValueError):
    pass


def search(decide):
    """Six decisions of the trim search on a comparator reading.

    decide(sgn, mag, half) returns the read-back cmp (True while the comparator sees in below vth).
    The first decision is taken with the DAC off and sets sgn; each magnitude bit from the top is
    then tried with half off and kept while cmp still equals sgn. Returns (sgn, mag, trials), where
    trials lists (sgn, mag tried, previous mag, cmp) for every decision.
    """
    first = _bit(decide(0, 0, 0))
    sgn, mag, trials = first, 0, [(0, 0, 0, first)]
    for bit in range(4, -1, -1):
        trial = mag | 1 << bit
        reading = _bit(decide(sgn, trial, 0))
        trials.append((sgn, trial, mag, reading))
        if reading == sgn:
            mag = trial
    return sgn, mag, trials


def _bit(reading):
    if reading not in (0, 1, True, False):
        raise MeasurementError(f"comparator reading {reading!r} is not a logic level")
    return int(reading)


def logic_level(volts, vdd):
    """A settled logic node: 1 above 70 % of vdd, 0 below 30 %, otherwise an error."""
    if not math.isfinite(volts) or 0.3 * vdd <= volts <= 0.7 * vdd:
        raise MeasurementError(f"node at {volts:.3f} V is no logic level at vdd {vdd} V")
    return int(volts > 0.5 * vdd)


def crossing(x, y, level, rising):
    """The one x at which y crosses level in the given direction (either, for None), interpolated."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasurementError("a crossing needs two equal sequences of at least two points")
    found = []
    for i in range(1, len(y)):
        a, b = y[i - 1] - level, y[i] - level
        if any(map(math.isnan, (a, b, x[i - 1], x[i]))):
            raise MeasurementError("a sequence holds NaN")
        up, down = a < 0 <= b, a >= 0 > b
        if (up or down) if rising is None else (up if rising else down):
            found.append(x[i - 1] + (x[i] - x[i - 1]) * a / (a - b))
    if len(found) != 1:
        direction = {None: "", True: "rising ", False: "falling "}[rising]
        raise MeasurementError(f"expected one {direction}crossing of {level:g}, found {len(found)}")
    return found[0]


def trip_points(vin, out, level, out_falls_on_rise=True):
    """Up and down trip points from one sweep of vin up and then down.

    out is the comparator's output sampled with vin. trig falls as in rises through the threshold,
    so by default the up trip point is where out falls on the rising part of the sweep.
    """
    if len(vin) != len(out) or len(vin) < 4:
        raise MeasurementError("a trip-point sweep needs equal input and output sequences")
    turn = max(range(len(vin)), key=vin.__getitem__)
    if turn in (0, len(vin) - 1):
        raise MeasurementError("the sweep does not go up and then down")
    up = crossing(vin[:turn + 1], out[:turn + 1], level, rising=not out_falls_on_rise)
    down = crossing(vin[turn:], out[turn:], level, rising=out_falls_on_rise)
    return up, down


def offset_and_hysteresis(up, down, threshold):
    """Offset is the mid-point of the two edges less the threshold, hysteresis half their difference."""
    if up < down:
        raise MeasurementError(f"the up trip point {up:.6f} V lies below the down one {down:.6f} V")
    return (up + down) / 2 - threshold, (up - down) / 2


def trim_range(raw, full_up, full_down):
    """The smaller of the two full-scale shifts of the trip mid-point, signed.

    full_up is the mid-point at level +31.5, which acts as a rise of in and so lowers the trip
    point; full_down is the mid-point at level -31.5. A DAC that shifts the wrong way gives a
    negative range.
    """
    return min(raw - full_up, full_down - raw)


def read_columns(path):
    """Vectors from an ngspice wrdata file written with wr_vecnames: {name: values}.

    wrdata repeats the scale before each vector, so the scale is kept once. A missing file, a
    short or non-numeric row, or a file with no rows fails.
    """
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data rows")
    names, rows = lines[0], []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names) or any(map(math.isnan, row)):
            raise MeasurementError(f"{path}:{number}: {len(row)} numbers under {len(names)} names")
        rows.append(row)
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, [row[index] for row in rows])
    return columns


def switching_value(values, reading, level):
    """The one entry of values at which reading crosses level, in either direction, interpolated.

    values and reading are sampled together along a sweep, and reading must cross level exactly
    once over the whole sweep.
    """
    return crossing(values, reading, level, rising=None)


def trim_mode_offset(switching_out2, held_out2, gain):
    """Input-referred offset seen in trim mode, signed as the normal-mode offset.

    switching_out2 is the stage-2 differential output at which cmp switches in trim mode,
    held_out2 the same output at the held word in trim mode, and gain the signed gain from in
    to that output in normal mode. The result is how far in would have to move from vth to
    bring the stage-2 output to the switching point.
    """
    if not all(map(math.isfinite, (switching_out2, held_out2, gain))) or abs(gain) < 1e-3:
        raise MeasurementError(f"no input-referred offset from a gain of {gain!r}")
    return (switching_out2 - held_out2) / gain
