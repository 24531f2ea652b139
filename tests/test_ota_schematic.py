import re
from pathlib import Path

import pytest

from kutla.lf7.otanet import SCHEMATIC, NetlistError, check_netlist, compare, main, netlist, read_devices

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "lf7_ota" / "lf7_ota_ref.spice"
PORTS = "vdd vss inp inn o1 o2 o3 o4 ictl ibias vcm"
DEVICES = 76


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    return netlist(SCHEMATIC, tmp_path_factory.mktemp("cells")).read_text()


@pytest.fixture(scope="module")
def reference():
    return REFERENCE.read_text()


def edited(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    return changed


# XSCHEM NETLIST AGAINST THE REFERENCE

def test_reference_lists_every_device(reference):
    assert reference.splitlines()[0].startswith("* ")
    assert len(read_devices(reference)) == DEVICES


def test_netlist_matches_reference(netlisted, reference):
    assert compare(netlisted, reference) == []


def test_netlist_is_subckt_with_ports_in_order(netlisted):
    assert f".subckt lf7_ota {PORTS}" in netlisted.splitlines()
    assert netlisted.rstrip().splitlines()[-1] == ".ends"


def test_netlist_uses_kit_devices(netlisted):
    devices = read_devices(netlisted)
    assert len(devices) == DEVICES
    assert {device.model for device in devices.values()} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert all(device.nf == 1 for device in devices.values())


def test_netlist_writes_kit_multiplier(netlisted):
    line = next(line for line in netlisted.splitlines() if line.startswith("Xmta "))
    assert "L=2 W=2 nf=1" in line
    assert "mult=18 m=18" in netlisted


def test_command_line_writes_netlist(tmp_path, capsys):
    assert main([str(SCHEMATIC), "--out", str(tmp_path)]) == 0
    assert f"({DEVICES} devices)" in capsys.readouterr().out
    assert (tmp_path / "lf7_ota.spice").is_file()


# GARBLED INPUT

@pytest.mark.parametrize("pattern, replacement, difference", [
    (r"^(xmk1 .*) w=5 ", r"\1 w=4.5 ", "xmk1: W=5, reference 4.5"),
    (r"^(xm1 .*) l=0\.15", r"\1 l=0.18", "xm1: L=0.15, reference 0.18"),
    (r"^(xmp3 .*) m=6", r"\1 m=5", "xmp3: m=6, reference 5"),
    (r"^xmq2 g2 g2 sb", "xmq2 g2 g2 sa", "xmq2: source sb, reference sa"),
    (r"^xsfb yrb pbf vdd vdd sky130_fd_pr__pfet_01v8", "xsfb yrb pbf vdd vdd sky130_fd_pr__nfet_01v8",
     "xsfb: model sky130_fd_pr__pfet_01v8, reference sky130_fd_pr__nfet_01v8"),
    (r"^xtrb2 .*\n", "", "xtrb2: not in the reference"),
    (r"^\.subckt lf7_ota vdd vss inp inn", ".subckt lf7_ota vdd vss inn inp", "ports"),
])
def test_garbled_reference_is_reported(netlisted, reference, pattern, replacement, difference):
    differences = compare(netlisted, edited(reference, pattern, replacement))
    assert len(differences) == 1
    assert differences[0].startswith(difference)


def test_dropped_device_is_reported(netlisted, reference):
    assert compare(edited(netlisted, r"^Xmc1 .*\n\+.*\n", ""), reference) == ["xmc1: missing from the netlist"]


def test_netlist_without_subckt_fails(netlisted, reference):
    headless = edited(netlisted, r"^\.subckt lf7_ota .*\n", "")
    with pytest.raises(NetlistError, match="no .subckt lf7_ota"):
        check_netlist(headless, "lf7_ota")
    with pytest.raises(ValueError, match="no .subckt"):
        compare(headless, reference)


def test_netlist_of_other_cell_fails(netlisted):
    with pytest.raises(NetlistError, match="no .subckt lf7_ota"):
        check_netlist(netlisted.replace(".subckt lf7_ota ", ".subckt lf7_ota2 "), "lf7_ota")


@pytest.mark.parametrize("line, message", [
    ("xbad a b c sky130_fd_pr__nfet_01v8 w=1 l=1", "expected drain gate source bulk"),
    ("xbad a b c d sky130_fd_pr__nfet_01v8 w=1", "has no L"),
    ("xbad a b c d sky130_fd_pr__nfet_01v8 w=1u l=1", "not a plain number"),
    ("xbad a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 m=2.5", "not a positive whole number"),
    ("xbad a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 m=3", "mult=2 and m=3"),
    ("xbad a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad='0.29", "can't read"),
    ("xbad a b w=1 c d sky130_fd_pr__nfet_01v8 l=1", "after its parameters"),
    ("r1 a b 1k", "not a subcircuit device line"),
    ("xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2", "appears twice"),
])
def test_unreadable_line_raises(reference, line, message):
    with pytest.raises(ValueError, match=message):
        read_devices(reference.replace(".ends", line + "\n.ends"))


def test_missing_ends_raises(reference):
    with pytest.raises(ValueError, match="no .ends"):
        read_devices(reference.replace(".ends", ""))


def test_missing_kit_symbol_fails_netlisting(tmp_path):
    schematic = tmp_path / "lf7_ota.sch"
    schematic.write_text(SCHEMATIC.read_text().replace("sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/pfet_01v8_gone.sym"))
    (tmp_path / "lf7_ota.sym").write_text(SCHEMATIC.with_suffix(".sym").read_text())
    with pytest.raises(NetlistError):
        netlist(schematic, tmp_path / "out")
