"""Tests of the blind window"""

import pytest

from jinpeak.blind import lost, main, read_points, window


def refresh_points():
    """Arrivals every 100 ns from -1200 ns, lost from -700 to -300 ns."""
    rows = []
    for offset in range(-1200, 500, 100):
        caught = not -700 <= offset <= -300
        rows.append((offset + 0.2, caught, -4.7 if caught else 0.0))
    return rows


def test_lost_is_no_valid_or_a_large_error():
    assert lost((0, False, 0.0))
    assert lost((0, True, 10.5))
    assert lost((0, True, -12.0))
    assert not lost((0, True, -4.7))


def test_window_counts_lost_arrivals():
    share, width, step = window(refresh_points())
    assert step == pytest.approx(0.1)
    assert width == pytest.approx(0.5)
    assert share == pytest.approx(100 * 5 / 17)


def write_log(path, refresh, reset):
    lines = [f"blind_point 0 {o} {int(c)} {e}" for o, c, e in refresh]
    lines += [f"blind_point 1 {o} {int(c)} {e}" for o, c, e in reset]
    path.write_text("sweep: blind run\n" + "\n".join(lines) + "\n")


def test_log_and_refresh_share(tmp_path, capsys):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("parameter int REFRESH_CYCLES = 2000,\n")
    log = tmp_path / "sweep.log"
    reset = [(o, o > -400, -4.7) for o in range(-1200, 500, 100)]
    write_log(log, refresh_points(), reset)
    points = read_points(log)
    assert len(points[0]) == 17 and len(points[1]) == 17
    assert main(["blind", str(log), str(rtl)]) == 0
    out = capsys.readouterr().out
    assert "refresh_loss_pct = 0.5000" in out
    assert "reset_blind_us = 0.9000" in out


def test_unbracketed_refresh_window_fails(tmp_path, capsys):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("parameter int REFRESH_CYCLES = 2000,\n")
    log = tmp_path / "sweep.log"
    refresh = refresh_points()
    refresh[0] = (refresh[0][0], False, 0.0)
    write_log(log, refresh, [(o, True, -4.7) for o in range(-1200, 500, 100)])
    assert main(["blind", str(log), str(rtl)]) == 1
    assert "refresh_loss_pct" not in capsys.readouterr().out


def test_missing_mode_fails(tmp_path):
    log = tmp_path / "sweep.log"
    write_log(log, refresh_points(), [])
    with pytest.raises(ValueError):
        read_points(log)
