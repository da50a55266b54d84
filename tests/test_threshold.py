"""Tests of the threshold bounds"""

import pytest

from jinpeak.threshold import SEQUENCE, bounds, main, read_figures, read_sequence, sequence_errors

PARAMETERS = {"NULL_CYCLES": 14, "ARM_CYCLES": 2, "BLANK_CYCLES": 28, "REFRESH_CYCLES": 2000,
              "RESET_CYCLES": 3, "SETTLE_CYCLES": 80, "VALID_DELAY": 3, "HOLD_MAX": 200}

# Edges of the controller's own run at ss, -20 C, shifted by the 5 us cut from its first reset
EDGES_S = [514.3e-9, 1214.3e-9, 1314.4e-9, 10.5e-6, 15229.7e-9, 15364.4e-9, 15464.5e-9,
           17464.5e-9, 19464.5e-9, 19464.3e-9, 20164.3e-9, 20264.4e-9, 21.5e-6]
SEQUENCE_LINE = "threshold_sequence " + " ".join(f"{edge:.7g}" for edge in EDGES_S) + "\n"
FIGURES = "threshold_mv = 9.4\nthreshold_mv = 9.3\nnoise_mv = 1.2\npeak_mv = 12.7\n"


def test_worst_threshold_is_taken_for_each_bound():
    ratio, margin = bounds([9.0, 11.0], 1.5, 12.5)
    assert ratio == pytest.approx(6.0)
    assert margin == pytest.approx(1.5)


def test_order_of_thresholds_does_not_matter():
    assert bounds([11.0, 9.0], 1.5, 12.5) == bounds([9.0, 11.0], 1.5, 12.5)


@pytest.mark.parametrize("thresholds", [[], [9.0], [9.0, 9.5, 10.0]])
def test_two_thresholds_are_needed(thresholds):
    with pytest.raises(ValueError):
        bounds(thresholds, 1.5, 12.5)


def test_no_noise_fails():
    with pytest.raises(ValueError):
        bounds([9.0, 9.5], 0.0, 12.5)


def test_log_figures(tmp_path):
    path = tmp_path / "sweep.log"
    path.write_text("sweep: threshold run 1 of 1\n" + SEQUENCE_LINE + FIGURES)
    figures = read_figures(path)
    assert figures["threshold_mv"] == [9.4, 9.3]
    assert main(["threshold", str(path), "rtl/jp_ctrl.sv"]) == 0


def test_missing_noise_fails(tmp_path, capsys):
    path = tmp_path / "sweep.log"
    path.write_text(SEQUENCE_LINE + "threshold_mv = 9.4\nthreshold_mv = 9.3\npeak_mv = 12.7\n")
    assert main(["threshold", str(path), "rtl/jp_ctrl.sv"]) == 1
    assert "ratio" not in capsys.readouterr().out


def edges_ns():
    return {name: edge * 1e9 for name, edge in zip(SEQUENCE, EDGES_S)}


def test_controller_sequence_matches_the_counts():
    assert sequence_errors(edges_ns(), PARAMETERS) == []


def test_sequence_is_read_in_ns(tmp_path):
    path = tmp_path / "sweep.log"
    path.write_text(SEQUENCE_LINE)
    assert read_sequence(path)["gate_open"] == pytest.approx(514.3)


@pytest.mark.parametrize("name, value", [("NULL_CYCLES", 15), ("ARM_CYCLES", 3),
                                         ("SETTLE_CYCLES", 81), ("HOLD_MAX", 20),
                                         ("BLANK_CYCLES", 190), ("REFRESH_CYCLES", 190),
                                         ("RESET_CYCLES", 50)])
def test_changed_count_is_caught(name, value):
    parameters = dict(PARAMETERS, **{name: value})
    assert sequence_errors(edges_ns(), parameters)


def test_hold_one_clock_long_is_caught():
    edges = edges_ns()
    edges["hold_end"] += 50
    assert any("HOLD_CYCLES" in error for error in sequence_errors(edges, PARAMETERS))


def test_missing_sequence_fails(tmp_path, capsys):
    path = tmp_path / "sweep.log"
    path.write_text(FIGURES)
    assert main(["threshold", str(path), "rtl/jp_ctrl.sv"]) == 1
    assert "ratio" not in capsys.readouterr().out


def test_short_sequence_fails(tmp_path):
    path = tmp_path / "sweep.log"
    path.write_text(" ".join(SEQUENCE_LINE.split()[:-1]) + "\n")
    with pytest.raises(ValueError):
        read_sequence(path)
