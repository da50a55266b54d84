"""Tests of the linearity measurement"""

import pytest

from jinpeak.measure import best_line, inl_pct, main, read_log, read_points

CHARGES = [0.5, 1, 2, 4, 8, 12, 16, 20]


def test_straight_line_has_no_inl():
    held = [800 - 25 * q for q in CHARGES]
    assert inl_pct(CHARGES, held) == pytest.approx(0, abs=1e-9)


def test_known_bow():
    # Quadratic bow of 2 mV at mid-scale on a 500 mV swing
    held = [800 - 25 * q + 0.02 * q * (20 - q) for q in CHARGES]
    slope, _ = best_line(CHARGES, held)
    value = inl_pct(CHARGES, held)
    assert 0.2 < abs(value) < 0.6
    assert slope == pytest.approx(-25, rel=0.02)


def test_single_outlier_sign_and_size():
    held = [800 - 25 * q for q in CHARGES]
    held[3] -= 5.0
    value = inl_pct(CHARGES, held)
    assert value < 0
    assert value == pytest.approx(-100 * 5 * 7 / 8 / 500, rel=0.1)

    held[3] += 10.0
    assert inl_pct(CHARGES, held) > 0


def test_worst_is_picked_in_either_order():
    base = [800 - 25 * q for q in CHARGES]
    first = list(base)
    first[1] += 3.0
    first[6] -= 6.0
    second = list(base)
    second[1] -= 6.0
    second[6] += 3.0
    assert inl_pct(CHARGES, first) < 0
    assert inl_pct(CHARGES, second) < 0
    assert abs(inl_pct(CHARGES, first)) > 0.8


def test_swing_doubles_halves_inl():
    held = [800 - 25 * q for q in CHARGES]
    held[4] += 2.0
    doubled = [800 - 50 * q for q in CHARGES]
    doubled[4] += 2.0
    assert inl_pct(CHARGES, held) == pytest.approx(2 * inl_pct(CHARGES, doubled), rel=0.05)


def test_flat_output_fails():
    with pytest.raises(ValueError):
        inl_pct(CHARGES, [800.0] * len(CHARGES))


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("0.5 787.5\n1 oops\n")
    with pytest.raises(ValueError):
        read_points(path)


def test_missing_input_fails(tmp_path):
    with pytest.raises(OSError):
        read_points(tmp_path / "absent.txt")


def test_empty_input_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("\n")
    with pytest.raises(ValueError):
        read_points(path)


def test_nan_fails():
    with pytest.raises(ValueError):
        inl_pct(CHARGES, [float("nan")] * len(CHARGES))


def test_log_points(tmp_path):
    from jinpeak.measure import read_log
    path = tmp_path / "run.log"
    lines = [f"held_point {q} {25 * q}" for q in CHARGES]
    path.write_text("noise\n" + "\n".join(lines) + "\n")
    points = read_log(path)
    assert points[-1] == (20.0, 500.0)


def test_log_missing_point_fails(tmp_path):
    from jinpeak.measure import read_log
    path = tmp_path / "run.log"
    path.write_text("\n".join(f"held_point {q} {25 * q}" for q in CHARGES[:-1]))
    with pytest.raises(ValueError):
        read_log(path)


def test_log_points_under_another_key(tmp_path):
    path = tmp_path / "run.log"
    charges = [0.5, 1, 2, 4, 8, 12, 16, 20]
    path.write_text("".join(f"shaper_point {q} {25.0 * q}\n" for q in charges) + "held_point 1 2\n")
    assert read_log(path, key="shaper_point") == [(q, 25.0 * q) for q in charges]
    with pytest.raises(ValueError):
        main(["measure", "--log", str(path), "--key", "held_point"])
