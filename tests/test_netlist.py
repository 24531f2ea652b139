import re

import pytest

from kutla.kits import get_kit
from kutla.netlist import NetlistError, subckt_text
from kutla.prim import degeneration, fet, pair
from kutla.prim.cell import Device

KIT = get_kit("sky130")


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_one_line_per_finger_with_model_w_and_l():
    cell = fet(KIT, "nfet", 2, 0.5, 5)
    lines = device_lines(cell.spice())
    assert len(lines) == 5
    for line in lines:
        assert line.split()[5] == "sky130_fd_pr__nfet_01v8"
        assert line.endswith("W=2 L=0.5")


def test_no_nf_and_no_m():
    text = pair(KIT, 10, 0.5, 8, "ABBA", 2).spice()
    assert not re.search(r"\bnf\s*=", text, re.IGNORECASE)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert not re.search(r"\bmult\s*=", text, re.IGNORECASE)


def test_dummies_are_shorted_devices():
    lines = device_lines(pair(KIT, 1, 0.15, 2, "AB", 3).spice())
    dummies = [line for line in lines if line.startswith("XD")]
    assert len(dummies) == 6
    for line in dummies:
        assert line.split()[1:5] == ["b", "b", "b", "b"]


def test_pair_device_counts_and_nets():
    lines = device_lines(pair(KIT, 1, 0.15, 4, "ABAB", 0, "split").spice())
    a = [line.split() for line in lines if line.startswith("XA")]
    b = [line.split() for line in lines if line.startswith("XB")]
    assert len(a) == len(b) == 4
    assert {tuple(words[1:5]) for words in a} == {("da", "ga", "sa", "b")}
    assert {tuple(words[1:5]) for words in b} == {("db", "gb", "sb", "b")}


def test_degeneration_joins_the_two_sources():
    lines = device_lines(degeneration(KIT, "nfet", 4, 1, 2).spice())
    assert [line.split()[1:5] for line in lines] == [["sa", "g", "sb", "b"]] * 2


def test_subckt_ports_follow_the_cell():
    text = pair(KIT, 1, 0.15, 2, "ABBA", 0).spice()
    assert ".subckt pair_nfet_w1_l0p15_u2_abba_d0_common da db ga gb s b" in text
    assert text.rstrip().endswith(".ends")


def test_bad_inputs_are_refused():
    device = Device("M1", "sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"), 1.0, 0.15)
    with pytest.raises(NetlistError):
        subckt_text("bad name", ["d", "g", "s", "b"], [device])
    with pytest.raises(NetlistError):
        subckt_text("cell", ["d", "d", "s", "b"], [device])
    with pytest.raises(NetlistError):
        subckt_text("cell", ["d", "g", "s", "b", "x"], [device])
    with pytest.raises(NetlistError):
        subckt_text("cell", ["d", "g", "s", "b"], [device, device])
    with pytest.raises(NetlistError):
        subckt_text("cell", ["d", "g", "s", "b"], [Device("M1", "m", ("d", "g", "s", "b"), 0.0, 0.15)])
    with pytest.raises(NetlistError):
        subckt_text("cell", ["d"], [Device("M1", "m", ("d", "g-1", "s", "b"), 1.0, 0.15)])
