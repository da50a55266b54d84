"""Tests of the logic bench's runner"""

import subprocess
from pathlib import Path

import pytest

from jinpeak import logic

CASE = Path(__file__).parent / "cases" / "logic_bench.log"


def bench_lines():
    return CASE.read_text().splitlines(keepends=True)


def test_count_leaves_out_listed_misses():
    result = logic.read_log(bench_lines())
    assert result["failures"] == 2
    assert result["misses"] == {"long_fall": 3}
    assert result["checks"] == 8985 + 4914 + 1490073 + 21205
    assert result["cases"]["refresh_sweep"] == (1490073, 2)


def test_truncated_log_fails():
    lines = bench_lines()
    for end in (len(lines) - 1, len(lines) - 3, 5, 0):
        with pytest.raises(ValueError):
            logic.read_log(lines[:end])


def test_garbled_line_fails():
    lines = bench_lines()
    lines.insert(3, "case hold_255 4914 checks\n")
    with pytest.raises(ValueError, match="unexpected line"):
        logic.read_log(lines)


def test_final_count_must_add_up():
    lines = bench_lines()
    for total in ("failures = 0\n", "failures = 4\n", "failures = 5\n"):
        lines[-1] = total
        with pytest.raises(ValueError, match="final count"):
            logic.read_log(lines)


def test_case_without_summary_fails():
    lines = bench_lines()
    lines.insert(4, "case enable_drop: start\n")
    with pytest.raises(ValueError):
        logic.read_log(lines)


def test_failure_of_a_passing_case_fails():
    lines = bench_lines()
    lines.insert(1, "FAIL reset cycle 12: PD is 0, model 1\n")
    with pytest.raises(ValueError, match="printed 1 failures"):
        logic.read_log(lines)


def test_late_failure_counts():
    lines = bench_lines()
    lines.insert(-2, "FAIL hold_255: listed as a miss but passes\n")
    lines[-1] = "failures = 3\n"
    assert logic.read_log(lines)["failures"] == 3


def test_text_after_the_count_fails():
    with pytest.raises(ValueError, match="after the final count"):
        logic.read_log(bench_lines() + ["case reset: start\n"])


def test_missing_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert logic.main(["logic", "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "compilation failed" in out
    assert "failures =" not in out


def test_failed_simulation_prints_no_count(monkeypatch, tmp_path, capsys):
    def fake_run(command, **options):
        (tmp_path / "logic.vvp").write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(logic.subprocess, "run", fake_run)
    monkeypatch.setattr(logic, "run_bench", lambda command, path: (1, bench_lines()))
    assert logic.main(["logic", "--out", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_whole_log_prints_the_count(monkeypatch, tmp_path, capsys):
    def fake_run(command, **options):
        (tmp_path / "logic.vvp").write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(logic.subprocess, "run", fake_run)
    monkeypatch.setattr(logic, "run_bench", lambda command, path: (0, bench_lines()))
    assert logic.main(["logic", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 2"


def test_run_holds_back_the_count(tmp_path, capsys):
    text = "case reset: start\nfailures = 0\n"
    code, lines = logic.run_bench(["printf", text], tmp_path / "logic.log")
    assert code == 0
    assert lines == ["case reset: start\n", "failures = 0\n"]
    assert capsys.readouterr().out == "case reset: start\n"
    assert (tmp_path / "logic.log").read_text() == text
