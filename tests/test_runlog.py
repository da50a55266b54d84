"""Tests of the run-log checks"""

import pytest

from jinpeak.runlog import check_operating_points, main


def test_clean_log_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: Starting true gmin stepping\nNote: True gmin stepping completed\nenc_e = 300\n")
    check_operating_points(path)


def test_fallback_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ValueError):
        check_operating_points(path)
    assert main(["runlog", str(path)]) == 1


def test_missing_and_empty_logs_fail(tmp_path):
    assert main(["runlog", str(tmp_path / "absent.log")]) == 1
    empty = tmp_path / "run.log"
    empty.write_text("")
    assert main(["runlog", str(empty)]) == 1
