"""Writes the ramp cases beside this file (python3 tests/cases/make_cases.py); the .txt files here are its output."""

from pathlib import Path

HERE = Path(__file__).parent


def ideal_comparator(vin, up, down, vdd=1.2):
    """trig of a comparator with trip points up and down: high while in is below them."""
    out, high = [], True
    for v in vin:
        if high and v > up:
            high = False
        elif not high and v < down:
            high = True
        out.append(vdd if high else 0.0)
    return out


def ramp(start, stop, points):
    return [start + (stop - start) * i / (points - 1) for i in range(points)]


def write(name, vin, out):
    """Columns as ngspice's wrdata gives them with wr_vecnames set: time and value for each vector."""
    lines = [" time v(in) time v(trig)"]
    lines += [f" {i * 1e-8:.6e} {a:.7e} {i * 1e-8:.6e} {b:.4e}" for i, (a, b) in enumerate(zip(vin, out))]
    (HERE / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    # threshold 0.98 V, offset +1.5 mV, hysteresis 6 mV: up 0.9875, down 0.9755
    vin = ramp(0.96, 1.00, 401) + ramp(1.00, 0.96, 401)[1:]
    write("ramp_known.txt", vin, ideal_comparator(vin, 0.9875, 0.9755))

    # the same ramp with a chattering output on the way up
    out = ideal_comparator(vin, 0.9875, 0.9755)
    for i in range(150, 153):
        out[i] = 0.0
    write("ramp_chatter.txt", vin, out)

    # a sweep that never turns
    vin_up = ramp(0.96, 1.00, 401)
    write("ramp_no_turn.txt", vin_up, ideal_comparator(vin_up, 0.9875, 0.9755))

    # a file cut short in the middle of a row
    text = (HERE / "ramp_known.txt").read_text().splitlines()
    (HERE / "ramp_garbled.txt").write_text("\n".join(text[:300]) + "\n 3.0e-06 0.99\n")
