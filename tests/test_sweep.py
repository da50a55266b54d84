"""Tests of the deck sweep"""

import pytest

from jinpeak.sweep import build_deck, kept, parse_jobs, parse_sweeps

DECK = """Bench title
.include $ROOT/spice/jp_channel.spice
.param qfc = 1
.param other=3
iq 0 in pulse(0 {qfc*1e-15/50n} 7u 1n 1n 49n 1)
.end
"""


def test_parameter_is_set_and_root_replaced():
    text = build_deck(DECK, {"qfc": "0.5"}, "/project", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "Bench title"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".param qfc = 0.5" in lines
    assert ".param qfc = 1" not in lines
    assert ".param other=3" in lines
    assert ".include /project/spice/jp_channel.spice" in lines


def test_missing_parameter_fails():
    with pytest.raises(ValueError):
        build_deck(DECK, {"arrival": "1"}, "/project", "h", "n")


def test_empty_deck_fails():
    with pytest.raises(ValueError):
        build_deck("", {"qfc": "1"}, "/project", "h", "n")


def test_sweeps_are_parsed():
    assert parse_sweeps(["qfc=0.5,1,20"]) == [("qfc", ["0.5", "1", "20"])]
    assert parse_sweeps(["mode=0,1", "offset=-1,0"]) == [("mode", ["0", "1"]), ("offset", ["-1", "0"])]


@pytest.mark.parametrize("argument", ["qfc", "qfc=", "Qfc=1", "qfc=1,x"])
def test_bad_sweep_fails(argument):
    with pytest.raises(ValueError):
        parse_sweeps([argument])


def test_no_sweep_is_one_run():
    assert parse_sweeps([]) == []


def test_only_figures_points_and_messages_are_kept():
    assert kept("held_error_mv = -5.48", "linearity")
    assert kept("held_point 0.5 15.43", "linearity")
    assert kept("linearity: no VALID at 0.5 fC", "linearity")
    assert not kept("t_valid             =  8.6e-06", "linearity")
    assert not kept("vdda                                       1.8", "linearity")
    assert not kept("xch.xbias.pdb                              1.8", "linearity")
    assert not kept("Note: Starting dynamic gmin stepping", "linearity")
    assert not kept("function: other bench", "linearity")


def test_jobs_are_split_off():
    assert parse_jobs(["--jobs", "4", "benches/blind.sp", "mode=0,1"]) == (4, ["benches/blind.sp", "mode=0,1"])
    assert parse_jobs(["benches/blind.sp"]) == (1, ["benches/blind.sp"])


@pytest.mark.parametrize("arguments", [["--jobs"], ["--jobs", "0", "deck.sp"], ["--jobs", "x", "deck.sp"]])
def test_bad_jobs_fail(arguments):
    with pytest.raises(ValueError):
        parse_jobs(arguments)
