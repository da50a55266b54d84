"""Wake-up time of the channel against an independent operating point"""

import re
import sys

CLOCK_US = 0.05
BAND_V = 2e-3


def read_parameters(path):
    """The integer parameters of a SystemVerilog module, by name."""
    with open(path) as handle:
        text = handle.read()
    return {name: int(value) for name, value in
            re.findall(r"parameter\s+int\s+([A-Z_]+)\s*=\s*(\d+)", text)}


def read_log(path):
    """Operating point, release, first reset, OUT points and reset-end samples of a run."""
    figures, marks, points, samples = {}, {}, [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=":
                figures[fields[0]] = float(fields[2])
            elif len(fields) == 2 and fields[0] in ("wake_release", "wake_reset"):
                marks[fields[0]] = float(fields[1])
            elif len(fields) == 4 and fields[0] == "wake_point":
                points.append(tuple(float(field) for field in fields[1:]))
            elif len(fields) == 3 and fields[0] == "wake_sample":
                samples.append((float(fields[1]), float(fields[2])))
    if "op_out" not in figures:
        raise ValueError(f"{path}: no op_out")
    for name in ("wake_release", "wake_reset"):
        if name not in marks:
            raise ValueError(f"{path}: no {name}")
    if len(points) < 10 or len(samples) < 3:
        raise ValueError(f"{path}: {len(points)} points and {len(samples)} reset samples")
    return figures, marks, sorted(points), sorted(samples)


def settled_from(times, values, target, band=BAND_V):
    """First time after which every value lies within band of target, or None if the last does not."""
    if abs(values[-1] - target) > band:
        return None
    start = times[0]
    for time, value in zip(times, values):
        if abs(value - target) > band:
            start = None
        elif start is None:
            start = time
    return start


def wakeup(op_out, marks, points, samples):
    """Time from the release to OUT within 2 mV of op_out for good, and OUT at the first reset's end.

    OUT is judged where it is driven and read: all through the first reset, then at the
    end of every later reset. In track it floats, and a later reset's own transient is
    never read.
    """
    release, first_reset = marks["wake_release"], marks["wake_reset"]
    after = [point for point in points if point[0] >= first_reset]
    first_end = next((point[0] for point in after if point[2] < 0.5), None)
    if first_end is None:
        raise ValueError("the first reset does not end within the run")
    judged = [(point[0], point[1]) for point in after if point[0] < first_end]
    judged += [sample for sample in samples if sample[0] >= first_reset]
    judged.sort()
    ends = [sample for sample in samples if first_reset <= sample[0] <= first_end]
    if len(judged) < 10 or not ends:
        raise ValueError("too few points in and after the first reset")
    settled = settled_from([point[0] for point in judged], [point[1] for point in judged], op_out)
    if settled is None:
        raise ValueError("OUT does not end within 2 mV of the operating point")
    return (settled - release) * 1e6, (ends[0][1] - op_out) * 1e3


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jinpeak.wakeup LOG CONTROLLER_RTL", file=sys.stderr)
        return 2
    try:
        figures, marks, points, samples = read_log(argv[1])
        parameters = read_parameters(argv[2])
        wake_us, first_mv = wakeup(figures["op_out"], marks, points, samples)
        wake_min = parameters["WAKE_MIN"]
        wake_max = parameters["WAKE_MAX"]
    except (OSError, KeyError, ValueError) as error:
        print(f"wakeup: {error}")
        return 1

    first_reset = (marks["wake_reset"] - marks["wake_release"]) * 1e6
    longest = wake_us + (wake_max - wake_min) * CLOCK_US
    print(f"wakeup: first reset {first_reset:.2f} us after PD falls, OUT {first_mv:.2f} mV from "
          f"the operating point at its end, within 2 mV for good {wake_us:.2f} us after PD falls")
    print(f"wakeup: WAKE_CYCLES is clamped to {wake_min}..{wake_max} clocks, so the first reset "
          f"comes {wake_min * CLOCK_US:g} to {wake_max * CLOCK_US:g} us after PD falls, and "
          f"OUT is settled within {longest:.2f} us at every setting")
    print(f"first_reset_mv = {first_mv:.4f}")
    print(f"wakeup_us = {wake_us:.4f}")
    print(f"wakeup_longest_us = {longest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
