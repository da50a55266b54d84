"""Linearity measurement of the held peak"""

import math
import sys


def best_line(xs, ys):
    """Least-squares straight line through (xs, ys), as (slope, offset)."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise ValueError("need at least three points, as many charges as values")
    if any(not math.isfinite(v) for v in list(xs) + list(ys)):
        raise ValueError("a point is not a finite number")
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("all charges are equal")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def inl_pct(charges_fc, held_mv, full_scale_fc=20.0):
    """Worst deviation from the best straight line, signed, in % of full scale.

    Full scale is the fitted swing from zero to full_scale_fc charge.
    """
    slope, offset = best_line(charges_fc, held_mv)
    span = abs(slope * full_scale_fc)
    if span == 0:
        raise ValueError("the held output does not move with charge")
    worst = 0.0
    for q, v in zip(charges_fc, held_mv):
        residual = v - (slope * q + offset)
        if abs(residual) > abs(worst):
            worst = residual
    return 100.0 * worst / span


def read_points(path):
    """Read 'charge held' pairs, one a line; a missing or garbled file fails."""
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'charge held', got {line.strip()!r}")
            points.append((float(fields[0]), float(fields[1])))
    if not points:
        raise ValueError(f"{path}: no points")
    return points


def read_log(path, key="held_point", expected=8):
    """Read the 'key charge held' lines a bench printed; too few or garbled lines fail."""
    points = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] != [key]:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}: garbled line {line.strip()!r}")
            points.append((float(fields[1]), float(fields[2])))
    if len(points) != expected:
        raise ValueError(f"{path}: {len(points)} points, expected {expected}")
    return points


def main(argv):
    if len(argv) == 2:
        points = read_points(argv[1])
    elif len(argv) == 3 and argv[1] == "--log":
        points = read_log(argv[2])
    elif len(argv) == 5 and argv[1] == "--log" and argv[3] == "--key":
        points = read_log(argv[2], key=argv[4])
    else:
        print("usage: python3 -m jinpeak.measure POINTS_FILE | --log RUN_LOG [--key KEY]", file=sys.stderr)
        return 2
    charges = [q for q, _ in points]
    held = [v for _, v in points]
    print(f"inl_pct = {inl_pct(charges, held):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
