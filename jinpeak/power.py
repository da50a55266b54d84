"""Macro supply current from the channel's and the routed controller's runs"""

import sys

from jinpeak.runlog import one_figure
from jinpeak.runlog import read_figures as read_log

CHANNEL = ("vdda_active_ua", "vdda_down_ua", "supply_v")
CONTROLLER = ("vddd_active_ua", "vddd_down_ua", "clock_gate_down_ua")


def read_figures(path):
    """The one value of each figure that the totals need; a missing, repeated or garbled one fails."""
    with open(path) as handle:
        figures = read_log(handle)
    return {name: one_figure(figures, name) for name in CHANNEL + CONTROLLER}


def totals(figures):
    """Power-down current in uA and active power in mW, VDDA and VDDD together."""
    for name in CHANNEL + CONTROLLER:
        if figures[name] < 0:
            raise ValueError(f"{name} is negative ({figures[name]}), so a supply runs backwards")
    pd_current = figures["vdda_down_ua"] + figures["vddd_down_ua"]
    active_power = (figures["vdda_active_ua"] + figures["vddd_active_ua"]) * figures["supply_v"] * 1e-3
    return pd_current, active_power


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jinpeak.power SWEEP_LOG", file=sys.stderr)
        return 2
    try:
        figures = read_figures(argv[1])
        pd_current, active_power = totals(figures)
    except (OSError, ValueError) as error:
        print(f"power: {error}")
        return 1
    print(f"power: powered down, VDDA {figures['vdda_down_ua']:.4g} uA, VDDD {figures['vddd_down_ua']:.4g} uA "
          f"of which the clock gate {figures['clock_gate_down_ua']:.4g} uA")
    print(f"pd_current_ua = {pd_current:.6g}")
    print(f"active_power_mw = {active_power:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
