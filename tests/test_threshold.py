"""Tests of the threshold bounds"""

import pytest

from jinpeak.threshold import bounds, main, read_figures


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
    path.write_text("sweep: threshold run 1 of 1\nthreshold_mv = 9.4\nthreshold_mv = 9.3\n"
                    "noise_mv = 1.2\npeak_mv = 12.7\n")
    figures = read_figures(path)
    assert figures["threshold_mv"] == [9.4, 9.3]
    assert main(["threshold", str(path)]) == 0


def test_missing_noise_fails(tmp_path, capsys):
    path = tmp_path / "sweep.log"
    path.write_text("threshold_mv = 9.4\nthreshold_mv = 9.3\npeak_mv = 12.7\n")
    assert main(["threshold", str(path)]) == 1
    assert "ratio" not in capsys.readouterr().out
