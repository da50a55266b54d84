"""Macro supply current from the channel's and the routed controller's runs"""

import sys

from jinpeak import runlog
from jinpeak.runlog import one_figure
from jinpeak.runlog import read_figures as read_log
from jinpeak.wakeup import read_parameters

CHANNEL = ("vdda_active_ua", "vdda_down_ua", "supply_v")
CONTROLLER = ("vddd_active_ua", "vddd_down_ua", "clock_gate_down_ua")
CLOCK_NS = 50.0
TOLERANCE_CLOCKS = 0.1
SEQUENCE = ("pd_fall", "restore_rise", "restore_fall", "reset_rise", "reset_fall", "gate_rise",
            "arm_rise", "arm_fall", "pd_rise", "gate_fall")


def read_figures(path):
    """The one value of each figure that the totals need; a missing, repeated or garbled one fails."""
    with open(path) as handle:
        figures = read_log(handle)
    return {name: one_figure(figures, name) for name in CHANNEL + CONTROLLER}


def read_sequence(path):
    """The edge times of the channel run's controller sequence, in ns, by name."""
    return runlog.read_edges(path, "power_sequence", SEQUENCE)


def sequence_errors(edges, parameters):
    """Where the channel run's sequence leaves the controller's counts, one message each."""
    # The bench's WAKE_CYCLES of 0 is clamped to WAKE_MIN. The first reset starts with the peak
    # count at zero, so SETTLE_CYCLES sets its length.
    expected = [
        ("pd_fall", "restore_rise", 0, "the release"),
        ("restore_rise", "restore_fall", parameters["RESTORE_CYCLES"], "RESTORE_CYCLES"),
        ("pd_fall", "reset_rise", parameters["WAKE_MIN"], "WAKE_MIN"),
        ("reset_rise", "reset_fall", parameters["SETTLE_CYCLES"] + 1, "SETTLE_CYCLES"),
        ("reset_fall", "gate_rise", 0, "the reset's end"),
        ("gate_rise", "arm_rise", parameters["NULL_CYCLES"], "NULL_CYCLES"),
        ("arm_rise", "arm_fall", parameters["ARM_CYCLES"], "ARM_CYCLES"),
        ("pd_rise", "gate_fall", 0, "the power-down"),
    ]
    errors = []
    for start, end, count, name in expected:
        measured = (edges[end] - edges[start]) / CLOCK_NS
        if abs(measured - count) > TOLERANCE_CLOCKS:
            errors.append(f"{start} to {end} is {measured:.2f} clocks, {name} gives {count}")
    if (edges["pd_rise"] - edges["gate_rise"]) / CLOCK_NS >= parameters["REFRESH_CYCLES"]:
        errors.append("the track outlasts REFRESH_CYCLES")
    return errors


def totals(figures):
    """Power-down current in uA and active power in mW, VDDA and VDDD together."""
    for name in CHANNEL + CONTROLLER:
        if figures[name] < 0:
            raise ValueError(f"{name} is negative ({figures[name]}), so a supply runs backwards")
    pd_current = figures["vdda_down_ua"] + figures["vddd_down_ua"]
    active_power = (figures["vdda_active_ua"] + figures["vddd_active_ua"]) * figures["supply_v"] * 1e-3
    return pd_current, active_power


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jinpeak.power SWEEP_LOG CONTROLLER_RTL", file=sys.stderr)
        return 2
    try:
        errors = sequence_errors(read_sequence(argv[1]), read_parameters(argv[2]))
        if errors:
            raise ValueError("the channel run's sequence is not the controller's: " + "; ".join(errors))
        figures = read_figures(argv[1])
        pd_current, active_power = totals(figures)
    except (OSError, KeyError, ValueError) as error:
        print(f"power: {error}")
        return 1
    print("power: the channel run's sequence matches the controller's counts")
    print(f"power: powered down, VDDA {figures['vdda_down_ua']:.4g} uA, VDDD {figures['vddd_down_ua']:.4g} uA "
          f"of which the clock gate {figures['clock_gate_down_ua']:.4g} uA")
    print(f"pd_current_ua = {pd_current:.6g}")
    print(f"active_power_mw = {active_power:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
