"""Tests of the macro supply totals"""

import pytest

from jinpeak import power

RTL = "rtl/jp_ctrl.sv"
SEQUENCE_LINE = "power_sequence 6.634e-07 6.634e-07 1.06634e-05 1.11634e-05 1.52134e-05 1.52134e-05 1.59134e-05 1.60134e-05 3.31134e-05 3.31134e-05\n"
LOG = """sweep: power run 1 of 1
power: VDDD of the d_cosim controller's pin buffers, left out of the totals: 2 uA armed, 0.01 uA powered down
vdda_active_ua = 450
vdda_down_ua = 0.36
supply_v = 1.8
sweep: power_controller run 1 of 1
vddd_down_ua = 0.6
clock_gate_down_ua = 0.57
vddd_active_ua = 30
"""


def write(tmp_path, text):
    path = tmp_path / "sweep.log"
    path.write_text(text)
    return str(path)


def test_totals_add_both_supplies(tmp_path):
    pd_current, active_power = power.totals(power.read_figures(write(tmp_path, LOG)))
    assert pd_current == pytest.approx(0.96)
    assert active_power == pytest.approx((450 + 30) * 1.8e-3)


def test_controller_current_counts_in_power_down(tmp_path):
    more = LOG.replace("vddd_down_ua = 0.6", "vddd_down_ua = 1.6")
    pd_current, _ = power.totals(power.read_figures(write(tmp_path, more)))
    assert pd_current == pytest.approx(1.96)


def test_missing_controller_run_fails(tmp_path):
    channel_only = LOG.split("sweep: power_controller")[0]
    with pytest.raises(ValueError):
        power.read_figures(write(tmp_path, channel_only))


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(ValueError):
        power.read_figures(write(tmp_path, LOG + "vdda_down_ua = 0.1\n"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        power.read_figures(write(tmp_path, LOG.replace("supply_v = 1.8", "supply_v = 1.8V")))


def test_negative_current_fails(tmp_path):
    with pytest.raises(ValueError):
        power.totals(power.read_figures(write(tmp_path, LOG.replace("vddd_down_ua = 0.6", "vddd_down_ua = -0.6"))))


def test_missing_log_fails(tmp_path):
    assert power.main(["power", str(tmp_path / "absent.log"), RTL]) == 1


def parameters():
    return power.read_parameters(RTL)


def test_sequence_follows_the_controller(tmp_path):
    print("checking the bench's sequence against the controller's counts")
    edges = power.read_sequence(write(tmp_path, SEQUENCE_LINE + LOG))
    assert power.sequence_errors(edges, parameters()) == []


def test_short_first_reset_is_caught(tmp_path):
    print("checking that a first reset one clock short is caught")
    short = SEQUENCE_LINE.replace("1.52134e-05 1.52134e-05", "1.51634e-05 1.51634e-05")
    errors = power.sequence_errors(power.read_sequence(write(tmp_path, short)), parameters())
    assert any("SETTLE_CYCLES" in error for error in errors)


def test_missing_sequence_fails(tmp_path):
    with pytest.raises(ValueError):
        power.read_sequence(write(tmp_path, LOG))


def test_main_prints_totals(tmp_path, capsys):
    assert power.main(["power", write(tmp_path, SEQUENCE_LINE + LOG), RTL]) == 0
    out = capsys.readouterr().out
    assert "pd_current_ua = 0.96" in out


def test_main_fails_on_a_wrong_sequence(tmp_path):
    late = SEQUENCE_LINE.replace("1.59134e-05 1.60134e-05", "1.59634e-05 1.60634e-05")
    assert power.main(["power", write(tmp_path, late + LOG), RTL]) == 1
