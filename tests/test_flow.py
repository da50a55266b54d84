"""Tests of the flow's report reader"""

import shutil
from pathlib import Path

import pytest

from jinpeak.flow import RUN, ReportError, main, read_slacks, summarize

CASE = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def slack_report(work):
    return work / "reports" / RUN / "6_corner_slack.rpt"


def route_metrics(work):
    return work / "logs" / RUN / "5_2_route.json"


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_answer(work, capsys):
    assert main(["flow", str(work)]) == 0
    values = figures(capsys)
    assert values["setup_slack_ns"] == pytest.approx(35.6745, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.0963, abs=1e-4)
    assert values["violations"] == 0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(work, capsys, order):
    slacks = {"slow": (2.5, 0.7), "fast": (4.0, -0.3)}
    lines = []
    for corner in order:
        setup, hold = slacks[corner]
        lines += [f"setup {corner} {setup}", f"hold {corner} {hold}"]
    slack_report(work).write_text("\n".join(lines) + "\n")
    assert main(["flow", str(work)]) == 0
    values = figures(capsys)
    assert values["setup_slack_ns"] == pytest.approx(2.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.3)


def test_violations_add_routing_and_antenna(work, capsys):
    route_metrics(work).write_text(
        '{"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}'
    )
    assert main(["flow", str(work)]) == 0
    assert figures(capsys)["violations"] == 5


def test_missing_corner_fails(work):
    slack_report(work).write_text("setup slow 1.0\nhold slow 0.5\nsetup fast 2.0\n")
    with pytest.raises(ReportError):
        read_slacks(slack_report(work))


@pytest.mark.parametrize("text", [
    "setup slow 1.0\nhold slow 0.5\nsetup fast 2.0\nhold fast abc\n",
    "setup slow 1.0\nhold slow 0.5\nsetup fast 2.0\nhold fast 1e30\n",
    "setup slow 1.0\nhold slow 0.5\nsetup fast 2.0\nhold fast 0.2\nwns -1\n",
    "setup slow 1.0\nhold slow 0.5\nsetup typical 2.0\nhold fast 0.2\n",
])
def test_garbled_slack_report_fails(work, text):
    slack_report(work).write_text(text)
    assert main(["flow", str(work)]) == 1


def test_garbled_route_metrics_fail(work):
    route_metrics(work).write_text('{"detailedroute__route__drc_errors": 0')
    assert main(["flow", str(work)]) == 1
    route_metrics(work).write_text('{"detailedroute__route__drc_errors": 0}')
    assert main(["flow", str(work)]) == 1


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_2_route.json", "6_report.json"])
def test_missing_report_fails(work, name):
    for path in work.rglob(name):
        path.unlink()
    with pytest.raises(OSError):
        summarize(work)
    assert main(["flow", str(work)]) == 1


def test_missing_run_fails(tmp_path):
    assert main(["flow", str(tmp_path / "absent")]) == 1
