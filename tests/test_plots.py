"""Tests of the datasheet plots' log readers"""

import os

import pytest

from jinpeak import plots


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_held_errors_pair_with_charges(tmp_path):
    path = write(str(tmp_path / "sweep.log"),
                 "held_point 0.5 12.0\nheld_error_mv = -5.5\nheld_point 20 500\nheld_error_mv = 1.6\n")
    assert plots.read_held_errors(path) == ([0.5, 20.0], [-5.5, 1.6])


def test_held_errors_fail_when_one_is_missing(tmp_path):
    path = write(str(tmp_path / "sweep.log"), "held_point 0.5 12.0\nheld_point 20 500\nheld_error_mv = 1.6\n")
    with pytest.raises(ValueError):
        plots.read_held_errors(path)


def test_held_errors_fail_on_an_empty_log(tmp_path):
    path = write(str(tmp_path / "sweep.log"), "sweep: linearity run 1 of 8\n")
    with pytest.raises(ValueError):
        plots.read_held_errors(path)


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.bench_log(str(tmp_path), "linearity", "tt_1v80_27C")


def test_bench_log_is_found_by_bench_and_corner(tmp_path):
    path = write(str(tmp_path / "spec" / "wakeup" / "ff_1v98_85C" / "sweep.log"), "x\n")
    assert plots.bench_log(str(tmp_path), "wakeup", "ff_1v98_85C") == path
