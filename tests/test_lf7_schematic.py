import dataclasses
import re

import pytest

from kutla.lf7.otanet import NetlistError, netlist
from kutla.lf7.schematic import (NETLIST, OTA_PINS, PINS, PORTS, SCHEMATIC, compare, main, read,
                                 read_netlist)
from kutla.lf7.structure import TABLE

CELLS = SCHEMATIC.parent


def stale(path):
    if not path.is_file():
        return True
    text = path.read_text()
    if f"** sch_path: {SCHEMATIC}" not in text.splitlines():
        return True
    drawn = max(item.stat().st_mtime for item in CELLS.iterdir() if item.suffix in (".sch", ".sym"))
    return path.stat().st_mtime < drawn


@pytest.fixture(scope="module")
def clean():
    if stale(NETLIST):
        netlist(SCHEMATIC, NETLIST.parent)
    return read_netlist(NETLIST)


def line_of(text, instance):
    matches = re.findall(rf"^{instance} .*$", text, flags=re.MULTILINE)
    assert len(matches) == 1, instance
    return matches[0]


def rewired(text, instance, nets):
    """The netlist with some pins of one OTA moved to other nets."""
    line = line_of(text, instance)
    name, *fields = line.split()
    for pin, net in nets.items():
        fields[OTA_PINS.index(pin)] = net
    return text.replace(line, " ".join([name] + fields))


def exchanged(text, instance, first, second):
    fields = line_of(text, instance).split()[1:]
    return rewired(text, instance, {first: fields[OTA_PINS.index(second)],
                                    second: fields[OTA_PINS.index(first)]})


def flipped(table, name, pair):
    rows = []
    for ota in table:
        if ota.name == name:
            ota = dataclasses.replace(ota, outputs=tuple(
                dataclasses.replace(item, sign=-item.sign) if item.pair == pair else item
                for item in ota.outputs))
        rows.append(ota)
    return tuple(rows)


# CLEAN SCHEMATIC

def test_clean_schematic_matches_table(clean):
    assert compare(clean) == []


def test_netlist_ports_in_order(clean):
    assert read(clean).ports == PORTS
    assert f".subckt lf7 {' '.join(PORTS)}" in clean.splitlines()


def test_netlist_places_every_block(clean):
    cells = [instance.cell for instance in read(clean).instances.values()]
    assert cells.count("lf7_ota") == 11
    assert sorted(cell for cell in cells if cell.startswith("lf7_c")) == [
        f"lf7_c{k}{side}" for k in range(1, 8) for side in "np"]
    assert sorted(cell for cell in cells if cell.startswith("lf7_l")) == [f"lf7_l{k}" for k in range(1, 8)]
    assert cells.count("lf7_bank") == 2 and cells.count("lf7_ibn") == 1


def test_netlist_carries_ota_subckt(clean):
    assert read(clean).subckts["lf7_ota"] == PINS["lf7_ota"]


def test_input_node_is_named_at_the_ports(clean):
    assert line_of(clean, "xc1p").split()[1:] == ["inp", "b1p", "lf7_c1p"]
    assert line_of(clean, "xc1n").split()[1:] == ["inn", "b1n", "lf7_c1n"]


def test_symbol_pins_follow_ports():
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", (CELLS / "lf7.sym").read_text(), flags=re.MULTILINE)
    assert tuple(pins) == PORTS


@pytest.mark.parametrize("symbol, cell", [("lf7_capside.sym", "lf7_c1p"), ("lf7_lead.sym", "lf7_l1")])
def test_cell_symbol_pins_in_order(symbol, cell):
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", (CELLS / symbol).read_text(), flags=re.MULTILINE)
    assert tuple(pins) == PINS[cell]


# ONE WIRING FAULT IN THE NETLIST

@pytest.mark.parametrize("instance", ["xg3", "xg7", "xga5"])
def test_exchanged_output_pair_names_ota(clean, instance):
    differences = compare(exchanged(clean, instance, "o2", "o3"))
    assert len(differences) == 1
    assert differences[0].startswith(f"{instance}: pair 2 (o2 o3)")


def test_exchanged_forward_pair_names_ota(clean):
    differences = compare(exchanged(clean, "xg2", "o1", "o4"))
    assert differences == ["xg2: pair 1 (o1 o4) on n3n n3p, which drives n3 -1; the table has n3 +1 (n3p n3n)"]


def test_crossed_input_pair_names_ota(clean):
    differences = compare(exchanged(clean, "xg4", "inp", "inn"))
    assert differences == ["xg4: inputs (inp inn) on n4n n4p, the table reads n4 (n4p n4n)"]


def test_input_on_wrong_node(clean):
    differences = compare(rewired(clean, "xga5", {"inp": "n7p", "inn": "n7n"}))
    assert len(differences) == 1 and differences[0].startswith("xga5: inputs")


def test_spare_pair_on_signal_net(clean):
    differences = compare(rewired(clean, "xga7c", {"o3": "outp"}))
    assert differences == ["xga7c: pair 2 (o2 o3) on spare outp, which drives no node pair; "
                           "the table has spare 0 (spare spare)"]


@pytest.mark.parametrize("instance", ["xc3p", "xc3n", "xl7"])
def test_missing_capacitor_or_lead(clean, instance):
    text = re.sub(rf"^{instance} .*\n", "", clean, flags=re.MULTILINE)
    assert compare(text) == [f"{instance}: missing from the netlist"]


def test_missing_ota(clean):
    assert compare(re.sub(r"^xga7b .*\n", "", clean, flags=re.MULTILINE)) == [
        "xga7b: missing from the netlist",
        "xbctl: dout10 (ictl_ga7b) is left open",
        "xbbias: dout10 (ibias_ga7b) is left open"]


@pytest.mark.parametrize("old, new, differences", [
    ("xc5p n5p b5p", "xc5p n5n b5p", ["xc5p: c1 on n5n, expected n5p"]),
    ("xc4n n4n b4n", "xc4n n3n b4n", ["xc4n: c1 on n3n, expected n4n"]),
    ("xc1p inp b1p", "xc1p n2p b1p", ["xc1p: c1 on n2p, expected inp"]),
    ("xc6n n6n b6n", "xc6n n6n vss", ["xc6n: bot on vss, expected b6n"]),
    ("xc3p n3p b3p", "xc3p n3p b3n", ["xc3p: bot on b3n, expected b3p"]),
    ("xc2p n2p b2p lf7_c2p", "xc2p n2p b2p lf7_c2n", ["xc2p: cell lf7_c2n, expected lf7_c2p"]),
])
def test_capacitor_on_wrong_nets(clean, old, new, differences):
    assert compare(clean.replace(old, new)) == differences


def test_capacitor_sides_exchanged(clean):
    text = clean.replace("xc5p n5p b5p", "xc5p n5n b5p").replace("xc5n n5n b5n", "xc5n n5p b5n")
    assert compare(text) == ["xc5p: c1 on n5n, expected n5p", "xc5n: c1 on n5p, expected n5n"]


@pytest.mark.parametrize("old, new, differences", [
    ("xl3 b3p b3n vdd", "xl3 b3n b3p vdd", ["xl3: dp on b3n, expected b3p", "xl3: dn on b3p, expected b3n"]),
    ("xl4 b4p b4n vdd", "xl4 b4p b4n vss", ["xl4: g on vss, expected vdd"]),
    ("xl2 b2p b2n vdd", "xl2 b2p b2n vcm", ["xl2: g on vcm, expected vdd"]),
    ("xl7 b7p b7n vdd", "xl7 b7p b7n n7p", ["xl7: g on n7p, expected vdd"]),
    ("xl6 b6p b6n vdd vss vss", "xl6 b6p b6n vdd vdd vss", ["xl6: s on vdd, expected vss"]),
    ("xl6 b6p b6n vdd vss vss", "xl6 b6p b6n vdd vss vdd", ["xl6: b on vdd, expected vss"]),
    ("xl1 b1p b1n", "xl1 b2p b1n", ["xl1: dp on b2p, expected b1p"]),
    ("vss vss lf7_l5", "vss vss lf7_l6", ["xl5: cell lf7_l6, expected lf7_l5"]),
])
def test_lead_on_wrong_nets(clean, old, new, differences):
    assert compare(clean.replace(old, new)) == differences


def test_extra_instance(clean):
    text = clean.replace("xc7n n7n b7n lf7_c7n", "xc7n n7n b7n lf7_c7n\nxc8n n7n b7n lf7_c7n")
    assert compare(text) == ["xc8n: not in the table"]


# CONTROL AND BIAS CURRENTS

def test_shared_control_output(clean):
    differences = compare(rewired(clean, "xg2", {"ictl": "ictl_g1"}))
    assert "xbctl: dout1 (ictl_g1) feeds xg1 ictl, xg2 ictl, expected one OTA's ictl" in differences
    assert "xbctl: dout2 (ictl_g2) is left open" in differences


def test_shared_bias_output(clean):
    differences = compare(rewired(clean, "xga7c", {"ibias": "ibias_ga7b"}))
    assert "xbbias: dout10 (ibias_ga7b) feeds xga7b ibias, xga7c ibias, expected one OTA's ibias" in differences
    assert "xbbias: dout11 (ibias_ga7c) is left open" in differences


def test_ota_on_the_block_port(clean):
    differences = compare(rewired(clean, "xg5", {"ictl": "ictl"}))
    assert "xg5: ictl (ictl) is fed by no output of xbctl" in differences
    assert "xbctl: dout5 (ictl_g5) is left open" in differences


def test_bank_output_left_open(clean):
    text = clean.replace("ictl_g6 ibias_g6 vcm lf7_ota", "ictl_g6x ibias_g6 vcm lf7_ota")
    differences = compare(text)
    assert "xbctl: dout6 (ictl_g6) is left open" in differences
    assert "xg6: ictl (ictl_g6x) is fed by no output of xbctl" in differences


def test_control_bank_reference(clean):
    text = re.sub(r"^xbctl ictl ", "xbctl ibias ", clean, flags=re.MULTILINE)
    assert compare(text) == ["xbctl: dref on ibias, expected ictl"]


def test_bias_mirror_link(clean):
    text = re.sub(r"^xbn ibias (\S+) vss vss", r"xbn ibias \1 vdd vss", clean, flags=re.MULTILINE)
    assert compare(text) == ["xbn: s on vdd, expected vss"]
    text = re.sub(r"^xbn ibias (\S+) ", "xbn ibias ibias_g1 ", clean, flags=re.MULTILINE)
    assert "xbn: dout (ibias_g1) feeds xg1 ibias, xbbias dout1, expected xbbias dref alone" in compare(text)


# PORTS

def test_ports_out_of_order(clean):
    text = clean.replace(".subckt lf7 vdd vss ibias inp inn", ".subckt lf7 vdd vss ibias inn inp")
    assert compare(text) == [f"ports vdd vss ibias inn inp outp outn lpp lpn ictl vcm, expected {' '.join(PORTS)}"]


def test_ota_subckt_ports_changed(clean):
    text = clean.replace(".subckt lf7_ota vdd vss inp inn o1 o2 o3 o4", ".subckt lf7_ota vdd vss inp inn o1 o3 o2 o4")
    assert compare(text) == ["subcircuit lf7_ota: ports vdd vss inp inn o1 o3 o2 o4 ictl ibias vcm, "
                             "expected vdd vss inp inn o1 o2 o3 o4 ictl ibias vcm"]


# ONE FAULT IN THE TABLE

@pytest.mark.parametrize("name, pair", [("g3", 2), ("g1", 2), ("g7", 1), ("g4", 1), ("ga7a", 2)])
def test_flipped_table_sign(clean, name, pair):
    differences = compare(clean, flipped(TABLE, name, pair))
    assert len(differences) == 1
    assert differences[0].startswith(f"x{name}: pair {pair} ")


def test_table_read_node_changed(clean):
    table = tuple(dataclasses.replace(ota, reads="n6") if ota.name == "ga5" else ota for ota in TABLE)
    assert compare(clean, table) == ["xga5: inputs (inp inn) on n5p n5n, the table reads n6 (n6p n6n)"]


# GARBLED OR MISSING NETLIST

@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "no .subckt lf7 line"),
    (lambda text: text.replace(".subckt lf7 ", ".subckt lf7x "), "no .subckt lf7 line"),
    (lambda text: text[:text.index(".ends")], "no .ends after .subckt lf7"),
    (lambda text: re.sub(r"^(xg1 .*) vcm lf7_ota", r"\1 lf7_ota", text, flags=re.MULTILINE),
     "xg1 has 10 nets, lf7_ota has 11 pins"),
    (lambda text: re.sub(r"^(xg1 .*) vcm lf7_ota", r"\1 vcm vcm lf7_ota", text, flags=re.MULTILINE),
     "xg1 has 12 nets, lf7_ota has 11 pins"),
    (lambda text: re.sub(r"^(xbn .*) vss lf7_ibn", r"\1 lf7_ibn", text, flags=re.MULTILINE),
     "xbn has 3 nets, lf7_ibn has 4 pins"),
    (lambda text: re.sub(r"^(xl3 .*) vss lf7_l3", r"\1 lf7_l3", text, flags=re.MULTILINE),
     "xl3 has 4 nets, lf7_l3 has 5 pins"),
    (lambda text: re.sub(r"^(xc4p .*) lf7_c4p", r"\1 b4n lf7_c4p", text, flags=re.MULTILINE),
     "xc4p has 3 nets, lf7_c4p has 2 pins"),
    (lambda text: re.sub(r"^(xc4p .*) lf7_c4p", r"\1 lf7_c8p", text, flags=re.MULTILINE),
     "xc4p places lf7_c8p, which is not a cell of lf7"),
    (lambda text: re.sub(r"^(xc4p .*) lf7_c4p", r"\1 lf7_c4", text, flags=re.MULTILINE),
     "xc4p places lf7_c4, which is not a cell of lf7"),
    (lambda text: re.sub(r"^(xl4 .*)$", r"\1 w=1", text, flags=re.MULTILINE), "xl4 carries parameters"),
    (lambda text: re.sub(r"^(xc4p .*)$", r"\1 m=2", text, flags=re.MULTILINE), "xc4p carries parameters"),
    (lambda text: re.sub(r"^(xc4p .*)$", r"\1\nr1 b4p vss 1k", text, flags=re.MULTILINE),
     "r1 is not a subcircuit instance"),
    (lambda text: re.sub(r"^(xc4p .*)$", r"\1\n\1", text, flags=re.MULTILINE), "xc4p appears twice"),
    (lambda text: "+ vdd\n" + text, "continuation without a line to continue"),
    (lambda text: text.replace(".ends", ".ends\n.include other.spice", 1), ".include outside any subcircuit"),
    (lambda text: text.replace(".subckt lf7_ota ", ".subckt lf7 "), "a second .subckt lf7"),
])
def test_garbled_netlist_raises(clean, edit, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        compare(edit(clean))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(NetlistError, match="no netlist at"):
        read_netlist(tmp_path / "lf7.spice")


# COMMAND LINE

def test_command_line_passes_clean_netlist(clean, capsys):
    assert main([str(NETLIST)]) == 0
    assert "matches the structure table" in capsys.readouterr().out


def test_command_line_fails_on_difference(clean, tmp_path, capsys):
    path = tmp_path / "lf7.spice"
    path.write_text(exchanged(clean, "xg3", "o2", "o3"))
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "xg3: pair 2 (o2 o3)" in out and "1 differences from the structure table" in out


def test_command_line_fails_on_missing_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "lf7.spice")]) == 1
    assert "no netlist at" in capsys.readouterr().err


def test_command_line_fails_on_garbled_netlist(clean, tmp_path, capsys):
    path = tmp_path / "lf7.spice"
    path.write_text(clean[:clean.index(".ends")])
    assert main([str(path)]) == 1
    assert "no .ends" in capsys.readouterr().err


def test_command_line_netlists_schematic(tmp_path, capsys):
    assert main([str(SCHEMATIC), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "lf7.spice").is_file()
    assert "matches the structure table" in capsys.readouterr().out


@pytest.mark.parametrize("symbol", ["lf7_capside.sym", "lf7_lead.sym"])
def test_schematic_with_missing_symbol_fails(tmp_path, capsys, symbol):
    schematic = tmp_path / "lf7.sch"
    schematic.write_text(SCHEMATIC.read_text().replace(f"{{{symbol}}}", "{lf7_gone.sym}"))
    assert main([str(schematic), "--out", str(tmp_path / "out")]) == 1
    assert "schematic: error:" in capsys.readouterr().err
