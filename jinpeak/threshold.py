"""Arming threshold against the noise and the 0.5 fC peak"""

import sys

from jinpeak import runlog
from jinpeak.wakeup import read_parameters

CLOCK_NS = 50.0
TOLERANCE_CLOCKS = 0.1
BENCH_HOLD_CYCLES = 40
SEQUENCE = ("gate_open", "arm_start", "arm_end", "idle_ramp", "peak_return", "gate_close",
            "hold_start", "hold_end", "reset_end", "gate_reopen", "rearm_start", "rearm_end",
            "fresh_ramp")


def read_figures(path):
    """Collect the 'name = value' figures of a log, each name with all its values."""
    with open(path) as handle:
        return runlog.read_figures(handle)


def read_sequence(path):
    """The edge times of the bench's controller sequence, in ns, by name."""
    return runlog.read_edges(path, "threshold_sequence", SEQUENCE)


def clamp(value, low, high):
    return max(low, min(high, value))


def sequence_errors(edges, parameters, hold_cycles=BENCH_HOLD_CYCLES):
    """Where the bench's sequence leaves the controller's counts, one message each."""
    hold_length = clamp(hold_cycles, parameters["VALID_DELAY"] + 2, parameters["HOLD_MAX"])

    def clocks(start, end):
        return (edges[end] - edges[start]) / CLOCK_NS

    # Counts the sequence must repeat
    expected = [
        ("gate_open", "arm_start", parameters["NULL_CYCLES"], "NULL_CYCLES"),
        ("arm_start", "arm_end", parameters["ARM_CYCLES"], "ARM_CYCLES"),
        ("gate_close", "hold_start", 2, "CLOSED and the output register"),
        ("hold_start", "hold_end", hold_length, "HOLD_CYCLES"),
        ("gate_close", "reset_end", parameters["SETTLE_CYCLES"] + 2, "SETTLE_CYCLES"),
        ("reset_end", "gate_reopen", 0, "the reset's end"),
        ("gate_reopen", "rearm_start", parameters["NULL_CYCLES"], "NULL_CYCLES"),
        ("rearm_start", "rearm_end", parameters["ARM_CYCLES"], "ARM_CYCLES"),
    ]
    errors = []
    for start, end, count, name in expected:
        measured = clocks(start, end)
        if abs(measured - count) > TOLERANCE_CLOCKS:
            errors.append(f"{start} to {end} is {measured:.2f} clocks, {name} gives {count}")

    # Bounds the sequence must keep
    if clocks("hold_end", "reset_end") < parameters["RESET_CYCLES"] - TOLERANCE_CLOCKS:
        errors.append("the reset after the hold is shorter than RESET_CYCLES")
    for track, ramp in (("gate_open", "idle_ramp"), ("gate_reopen", "fresh_ramp")):
        if clocks(track, ramp) < parameters["BLANK_CYCLES"]:
            errors.append(f"the ramp at {edges[ramp]:.0f} ns starts inside BLANK_CYCLES")
        if clocks(track, ramp) >= parameters["REFRESH_CYCLES"]:
            errors.append(f"the track before the ramp at {edges[ramp]:.0f} ns outlasts REFRESH_CYCLES")
    return errors


def bounds(thresholds_mv, noise_mv, peak_mv):
    """Ratio of the lowest threshold to the noise, and the peak less the highest threshold."""
    if len(thresholds_mv) != 2:
        raise ValueError(f"expected the fresh and idle thresholds, got {len(thresholds_mv)}")
    if noise_mv <= 0 or peak_mv <= 0:
        raise ValueError("the noise and the peak must be positive")
    return min(thresholds_mv) / noise_mv, peak_mv - max(thresholds_mv)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jinpeak.threshold LOG CONTROLLER_RTL", file=sys.stderr)
        return 2
    try:
        edges = read_sequence(argv[1])
        errors = sequence_errors(edges, read_parameters(argv[2]))
        if errors:
            raise ValueError("the bench's sequence is not the controller's: " + "; ".join(errors))
        figures = read_figures(argv[1])
        noise = figures.get("noise_mv", [])
        peak = figures.get("peak_mv", [])
        if len(noise) != 1 or len(peak) != 1:
            raise ValueError("expected one noise_mv and one peak_mv")
        ratio, margin = bounds(figures.get("threshold_mv", []), noise[0], peak[0])
    except (OSError, KeyError, ValueError) as error:
        print(f"threshold: {error}")
        return 1

    # The controller would close the gate two to three clocks after PEAK returns
    lag = (edges["gate_close"] - edges["peak_return"]) / CLOCK_NS
    print(f"threshold: sequence matches the controller's counts, gate closed {lag:.1f} clocks "
          f"after PEAK returned from the idle ramp")
    print(f"ratio = {ratio:.4f}")
    print(f"margin_mv = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
