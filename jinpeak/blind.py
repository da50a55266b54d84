"""Pulses lost across a refresh and across a post-hold reset"""

import statistics
import sys

from jinpeak.wakeup import read_parameters

CLOCK_US = 0.05
ERROR_MV = 10.0


def read_points(path):
    """The (mode, offset_ns, caught, error_mv) points of a sweep log, by mode."""
    points = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 5 and fields[0] == "blind_point":
                mode, offset, caught, error = (float(field) for field in fields[1:])
                points.setdefault(int(round(mode)), []).append((offset, caught > 0.5, error))
    for mode in (0, 1):
        if len(points.get(mode, [])) < 5:
            raise ValueError(f"{path}: too few arrivals in mode {mode}")
    return {mode: sorted(rows) for mode, rows in points.items()}


def lost(point):
    """A pulse with no VALID, or held more than 10 mV from its minimum."""
    _, caught, error = point
    return not caught or abs(error) > ERROR_MV


def window(points):
    """Share of arrivals lost in %, width of the lost arrivals in us, and the step in us."""
    offsets = [point[0] for point in points]
    step = statistics.median(b - a for a, b in zip(offsets, offsets[1:])) / 1e3
    count = sum(1 for point in points if lost(point))
    return 100.0 * count / len(points), count * step, step


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jinpeak.blind LOG CONTROLLER_RTL", file=sys.stderr)
        return 2
    try:
        points = read_points(argv[1])
        period_us = read_parameters(argv[2])["REFRESH_CYCLES"] * CLOCK_US
        refresh, reset = points[0], points[1]
        if lost(refresh[0]) or lost(refresh[-1]):
            raise ValueError("the sweep across the refresh does not end on caught pulses")
        if lost(reset[-1]):
            raise ValueError("the sweep across the post-hold reset does not end on a caught pulse")
    except (OSError, KeyError, ValueError) as error:
        print(f"blind: {error}")
        return 1

    refresh_pct, refresh_us, step_us = window(refresh)
    reset_pct, reset_us, _ = window(reset)
    last_lost = max(point[0] for point in reset if lost(point)) if reset_us > 0 else None
    share = 100.0 * refresh_us / period_us
    print(f"blind: refresh, {refresh_pct:.1f} % of arrivals from {refresh[0][0]:.0f} to "
          f"{refresh[-1][0]:.0f} ns lost, {refresh_us:.2f} us at {step_us * 1e3:.0f} ns steps")
    if last_lost is None:
        print(f"blind: post-hold reset, no arrival from {reset[0][0]:.0f} ns lost")
    else:
        print(f"blind: post-hold reset, {reset_pct:.1f} % of arrivals from {reset[0][0]:.0f} to "
              f"{reset[-1][0]:.0f} ns lost, the last {last_lost:.0f} ns from its end")
    print(f"blind: a refresh every {period_us:g} us of idle track loses {share:.2f} % of the pulses")
    print(f"lost_pct = {refresh_pct:.4f}")
    print(f"blind_us = {refresh_us:.4f}")
    print(f"reset_lost_pct = {reset_pct:.4f}")
    print(f"reset_blind_us = {reset_us:.4f}")
    print(f"refresh_loss_pct = {share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
