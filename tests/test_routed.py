"""Tests of the routed netlist's converter"""

import os
from pathlib import Path

import pytest

from jinpeak.routed import PORT_ORDER, NetlistError, convert, main, read_kit

CASE = Path(__file__).parent / "cases" / "routed"
KIT = CASE / "kit.spice"


@pytest.fixture
def kit():
    return read_kit([KIT])


@pytest.fixture
def netlist():
    return (CASE / "jp_ctrl.v").read_text()


def edit(netlist, old, new):
    assert old in netlist
    return netlist.replace(old, new)


def instances(spice):
    lines = [line.split() for line in spice.splitlines() if line.startswith("x")]
    return {words[0]: words[1:] for words in lines}


def test_kit_pins_and_devices(kit):
    assert kit["sky130_fd_sc_hd__dfrtp_1"]["pins"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_fd_sc_hd__diode_2"]["devices"] == 1
    assert kit["sky130_fd_sc_hd__fill_1"]["devices"] == 0


def test_known_answer(kit, netlist):
    spice, kept, dropped, constants = convert(netlist, kit)
    header = spice.splitlines()[0].split()
    assert header[:2] == [".subckt", "jp_ctrl_routed"]
    assert header[2:] == PORT_ORDER
    cells = instances(spice)
    assert cells["xclock_gate"] == ["CLK", "ENABLE", "VSSD", "VSSD", "vddd_clock_gate", "vddd_clock_gate",
                                    "gclk", "sky130_fd_sc_hd__dlclkp_1"]
    assert cells["xcount_0___DFF_PN0"] == ["gclk", "n000", "RST_N", "VSSD", "VSSD", "VDDD", "VDDD", "count_0",
                                         "sky130_fd_sc_hd__dfrtp_1"]
    assert cells["xn101"][0] == "WC9"
    assert cells["xn102"][:2] == ["count_0", "HC3"]
    assert cells["xn102"][6] == "PD"
    assert cells["xoutput1"][0] == "VSSD"
    assert cells["xoutput1"][5] == "VALID"
    assert "vclock_gate VDDD vddd_clock_gate 0" in spice.splitlines()
    assert kept["sky130_fd_sc_hd__decap_3"] == 1
    assert kept["sky130_fd_sc_hd__diode_2"] == 1
    assert dropped == {"sky130_fd_sc_hd__fill_1": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    assert constants == 1


def test_open_pins_get_nodes_of_their_own(kit, netlist):
    spice, *_ = convert(netlist, kit)
    sum_node = instances(spice)["xn102"][7]
    assert sum_node not in PORT_ORDER
    assert spice.count(f" {sum_node} ") == 1


def test_clock_gate_can_share_the_supply(kit, netlist):
    spice, *_ = convert(netlist, kit, separate_clock_gate=False)
    assert "vclock_gate" not in spice
    assert instances(spice)["xclock_gate"][4:6] == ["VDDD", "VDDD"]


def test_missing_port_fails(kit, netlist):
    with pytest.raises(NetlistError):
        convert(edit(edit(netlist, " input peak;\n", ""), "    peak,\n", ""), kit)


def test_unknown_cell_fails(kit, netlist):
    with pytest.raises(NetlistError):
        convert(edit(netlist, "sky130_fd_sc_hd__inv_1 _101_", "nokit_inv_1 _101_"), kit)


def test_wrong_pin_fails(kit, netlist):
    with pytest.raises(NetlistError):
        convert(edit(netlist, ".Y(_000_)", ".Z(_000_)"), kit)


def test_open_supply_fails(kit, netlist):
    with pytest.raises(NetlistError):
        convert(edit(netlist, ".VPWR(VDD),\n    .CLK(gclk));", ".VPWR(),\n    .CLK(gclk));"), kit)


def test_missing_clock_gate_fails(kit, netlist):
    with pytest.raises(NetlistError):
        convert(edit(netlist, " clock_gate (", " other_gate ("), kit)


def test_garbled_netlist_fails(tmp_path, kit):
    garbled = tmp_path / "garbled.v"
    garbled.write_text("jp_ctrl arm clk;\n")
    assert main([str(garbled), str(tmp_path / "out.spice"), "--kit", str(KIT)]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_files_fail(tmp_path):
    assert main([str(tmp_path / "absent.v"), str(tmp_path / "out.spice"), "--kit", str(KIT)]) == 1
    assert main([str(CASE / "jp_ctrl.v"), str(tmp_path / "out.spice"), "--kit", str(tmp_path / "absent")]) == 1


def test_written_file(tmp_path):
    out = tmp_path / "routed.spice"
    assert main([str(CASE / "jp_ctrl.v"), str(out), "--kit", str(KIT)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* ")
    assert ".ends jp_ctrl_routed" in lines
    cells = [number for number, line in enumerate(lines) if line.startswith(".subckt sky130_fd_sc_hd__")]
    assert len(cells) == 6
    assert min(cells) > lines.index(".ends jp_ctrl_routed")


def test_real_kit_holds_the_cells(netlist):
    from jinpeak.routed import default_kit
    kit = read_kit(default_kit())
    spice, kept, dropped, _ = convert(netlist, kit)
    assert sum(kept.values()) == 7
    assert instances(spice)["xclock_gate"][-1] == "sky130_fd_sc_hd__dlclkp_1"
