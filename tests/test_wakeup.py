"""Tests of the wake-up time"""

import pytest

from jinpeak.wakeup import main, read_log, read_parameters, settled_from, wakeup

OP_OUT = 0.798
MARKS = {"wake_release": 1e-6, "wake_reset": 21e-6}


def points(out_of_band_until_us, refresh_us=35.0):
    """OUT every 100 ns, a first reset from 21 to 25 us and a refresh that leaves the band."""
    rows = []
    for step in range(0, 450):
        time = 1e-6 + step * 1e-7
        out = OP_OUT + (0.004 if time < out_of_band_until_us * 1e-6 else 0.0005)
        first = 21e-6 <= time < 25e-6
        refresh = refresh_us * 1e-6 <= time < refresh_us * 1e-6 + 1.5e-7
        if refresh:
            out = OP_OUT - 0.007
        rows.append((time, out, 1.0 if first or refresh else 0.0))
    return rows


def samples(out_of_band_until_us):
    """OUT at the end of the first reset and of refreshes every 5 us."""
    rows = []
    for end_us in (24.98, 30.15, 35.3, 40.45, 45.6):
        out = OP_OUT + (0.004 if end_us < out_of_band_until_us else 0.0005)
        rows.append((end_us * 1e-6, out))
    return rows


def test_settled_from_takes_the_last_entry_into_the_band():
    times = [0, 1, 2, 3, 4, 5]
    assert settled_from(times, [5, 0, 5, 0, 0, 0], 0, band=1) == 3
    assert settled_from(times, [0] * 6, 0, band=1) == 0
    assert settled_from(times, [0, 0, 0, 0, 0, 5], 0, band=1) is None


def test_wakeup_counts_from_the_release():
    wake_us, first_mv = wakeup(OP_OUT, MARKS, points(23.0), samples(23.0))
    assert wake_us == pytest.approx(22.0, abs=0.11)
    assert first_mv == pytest.approx(0.5)


def test_out_settled_before_the_reset_counts_from_the_reset():
    wake_us, _ = wakeup(OP_OUT, MARKS, points(5.0), samples(5.0))
    assert wake_us == pytest.approx(20.0, abs=0.11)


def test_out_floating_in_track_is_not_judged():
    rows = [(t, o + (0.003 if r < 0.5 and t > 25e-6 else 0.0), r) for t, o, r in points(5.0)]
    wake_us, _ = wakeup(OP_OUT, MARKS, rows, samples(5.0))
    assert wake_us == pytest.approx(20.0, abs=0.11)


def test_late_reset_sample_out_of_band_counts():
    rows = samples(5.0)
    rows[2] = (rows[2][0], OP_OUT + 0.003)
    wake_us, _ = wakeup(OP_OUT, MARKS, points(5.0), rows)
    assert wake_us == pytest.approx(39.45, abs=0.01)


def test_unsettled_out_fails():
    with pytest.raises(ValueError):
        wakeup(OP_OUT + 0.01, MARKS, points(23.0), samples(23.0))


def test_log_and_clamp(tmp_path, capsys):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("parameter int WAKE_MIN = 400,\nparameter int WAKE_MAX = 800,\n")
    assert read_parameters(rtl) == {"WAKE_MIN": 400, "WAKE_MAX": 800}
    log = tmp_path / "sweep.log"
    lines = ["op_out = 0.798", "wake_release 1e-06", "wake_reset 2.1e-05"]
    lines += [f"wake_point {t} {o} {r}" for t, o, r in points(23.0)]
    lines += [f"wake_sample {t} {o}" for t, o in samples(23.0)]
    log.write_text("\n".join(lines) + "\n")
    figures, marks, rows, ends = read_log(log)
    assert figures["op_out"] == 0.798 and len(rows) == 450 and len(ends) == 5
    assert main(["wakeup", str(log), str(rtl)]) == 0
    out = capsys.readouterr().out
    assert "wakeup_us = 22." in out
    assert "400..800" in out


def test_missing_operating_point_fails(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text("wake_release 1e-06\nwake_reset 2.1e-05\n")
    with pytest.raises(ValueError):
        read_log(log)
