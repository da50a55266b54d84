"""Results of the controller's flow"""

import json
import math
import sys
from pathlib import Path

RUN = Path("sky130hd/jp_ctrl/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = (
    "finish__design__instance__count",
    "finish__design__instance__count__class:tap_cell",
    "finish__design__instance__area",
    "finish__design__die__area",
)


class ReportError(ValueError):
    pass


def read_slacks(path):
    """Slack of each check at each corner, from the flow's corner report."""
    slacks = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CHECKS or words[1] not in CORNERS:
            raise ReportError(f"{path}:{number}: unread line: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {words[2]}") from None
        # OpenSTA gives a huge slack when no path is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}:{number}: no path timed for {words[0]} at {words[1]}")
        if (words[0], words[1]) in slacks:
            raise ReportError(f"{path}:{number}: {words[0]} at {words[1]} given twice")
        slacks[(words[0], words[1])] = value
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """Least slack of one check over the corners, and the corner that sets it."""
    corner = min(CORNERS, key=lambda name: slacks[(check, name)])
    return slacks[(check, corner)], corner


def read_metrics(path, keys):
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: no number for {key}")
        values[key] = value
    return values


def summarize(work):
    work = Path(work)
    slacks = read_slacks(work / "reports" / RUN / "6_corner_slack.rpt")
    route = read_metrics(work / "logs" / RUN / "5_2_route.json", ROUTE_KEYS)
    finish = read_metrics(work / "logs" / RUN / "6_report.json", FINISH_KEYS)
    for key, value in route.items():
        if value < 0 or value != int(value):
            raise ReportError(f"{key} is not a count: {value}")
    return slacks, route, finish


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jinpeak.flow FLOW_WORK_DIR", file=sys.stderr)
        return 2
    try:
        slacks, route, finish = summarize(argv[1])
    except (OSError, ReportError) as error:
        print(f"flow: {error}")
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {slacks[('setup', corner)]:.3f} ns, "
              f"hold slack {slacks[('hold', corner)]:.3f} ns")
    drc, antenna = (int(route[key]) for key in ROUTE_KEYS)
    cells = int(finish[FINISH_KEYS[0]] - finish[FINISH_KEYS[1]])
    print(f"flow: {drc} routing DRC violations, {antenna} nets breaking the antenna rule")
    print(f"flow: {cells} cells besides taps and fills, {finish[FINISH_KEYS[2]]:.0f} um2 of cells "
          f"on a die of {finish[FINISH_KEYS[3]]:.0f} um2")

    setup, setup_corner = worst(slacks, "setup")
    hold, hold_corner = worst(slacks, "hold")
    print(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
