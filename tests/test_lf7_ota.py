import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kutla.kits import KitError, get_kit
from kutla.lf7.ota import (GROUPS, MIRROR, NAME, PORTS, connection_classes, differences, layout_devices, ota,
                           scaling_differences, schematic_devices)
from kutla.lf7.otanet import SCHEMATIC, netlist, read_devices
from kutla.ringcheck import check_cell

KIT = get_kit("sky130")
ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "lf7_ota" / "lf7_ota_ref.spice"
USER_LINE = "kutla lf7 ota --kit sky130"
GARBLED = ".subckt lf7_ota vdd\nxm1 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"     # three nets, no bulk


@pytest.fixture(scope="module")
def cell():
    return ota(KIT)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist(SCHEMATIC, tmp_path_factory.mktemp("cells")).read_text()


@pytest.fixture(scope="module")
def reference():
    return REFERENCE.read_text()


def changed(name, **nets):
    """The table with one block's nets changed."""
    return tuple(dataclasses.replace(block, nets={**block.nets, **nets}) if block.name == name else block
                 for block in GROUPS)


def edited(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    return result


# DEVICES AGAINST THE SCHEMATIC

def test_devices_match_xschem_netlist(cell, schematic):
    assert differences(cell, schematic) == []


def test_devices_match_reference_netlist(cell, reference):
    assert differences(cell, reference) == []


def test_total_width_of_each_kind(cell, reference):
    def totals(classes):
        result = {}
        for (model, *_), width in classes.items():
            result[model] = result.get(model, 0) + width
        return result

    drawn = totals(connection_classes(layout_devices(cell)))
    wanted = totals(connection_classes(schematic_devices(reference)[1]))
    assert drawn.keys() == wanted.keys() == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    for model in drawn:
        assert drawn[model] == pytest.approx(wanted[model], rel=1e-9)


def test_lengths_are_the_schematics(cell, reference):
    lengths = {round(device[-1], 4) for device in schematic_devices(reference)[1]}
    assert {round(device.l, 4) for device in cell.devices} <= lengths


def test_wrong_net_in_the_table_is_caught(schematic):
    planted = ota(KIT, groups=changed("cascode", sa="c2", sb="c1"))
    found = differences(planted, schematic)
    assert found
    assert any("c1/o1 gate vcas" in line and "not drawn" in line for line in found)


def test_wrong_width_in_the_table_is_caught(schematic):
    groups = tuple(dataclasses.replace(block, w=0.9) if block.name == "degeneration" else block for block in GROUPS)
    found = differences(ota(KIT, groups=groups), schematic)
    assert any("gate g1" in line and "L=1" in line and "W=0.9 drawn, 1.75 in the schematic" in line for line in found)


# FINGER WIDTHS OF MIRRORS

def resized(**blocks):
    return tuple(dataclasses.replace(block, **blocks[block.name]) if block.name in blocks else block for block in GROUPS)


def test_mirror_families_keep_one_finger_scale(cell, schematic):
    assert scaling_differences(cell, schematic) == []


@pytest.mark.parametrize("w, units, pattern, factor", [(2.6, 10, "ABBA", "1.3"), (1, 26, "ABBA", "0.5")])
def test_output_sources_scaled_apart_from_their_diode_are_caught(schematic, w, units, pattern, factor):
    options = dict(units=units, pattern=pattern, dummies=2, sources="common")
    planted = ota(KIT, groups=resized(source_a=dict(w=w, options=options), source_b=dict(w=w, options=options)))
    assert differences(planted, schematic) == []
    found = scaling_differences(planted, schematic)
    assert len(found) == 1
    assert found[0].startswith("sky130_fd_pr__pfet_01v8 gate pbo L=1: fingers drawn at")
    assert f"{factor} for o1/vdd, o2/vdd, o3/vdd, o4/vdd" in found[0]
    assert "1 for pbo/vdd" in found[0]


def test_one_device_drawn_with_two_finger_widths_is_caught(schematic):
    options = dict(units=10, pattern="ABBA", dummies=2, sources="common")
    planted = ota(KIT, groups=resized(fold_b=dict(w=2.6, options=options)))
    assert differences(planted, schematic) == []
    assert sorted(scaling_differences(planted, schematic)) == [
        f"sky130_fd_pr__pfet_01v8 {drain}/vdd gate pbf L=1: fingers of 2, 2.6 drawn for W=2 in the schematic"
        for drain in ("dn", "dp")]


def test_scaling_check_fails_on_garbled_schematic(cell):
    with pytest.raises(ValueError):
        scaling_differences(cell, GARBLED)


# COMPARISON LIMITS

def test_width_just_past_the_tolerance_is_reported(cell, reference):
    # mnc, one device of W=0.5 in the schematic; 1.1 % away on either side
    for width in ("0.4945", "0.5055"):
        found = differences(cell, edited(reference, r"^(xmnc .*) w=0\.5 ", rf"\1 w={width} "))
        assert len(found) == 1 and "gate vcas" in found[0], found


def test_width_within_the_tolerance_passes(cell, reference):
    for width in ("0.4955", "0.5045"):
        assert differences(cell, edited(reference, r"^(xmnc .*) w=0\.5 ", rf"\1 w={width} ")) == []


def test_missing_and_extra_devices_are_reported(cell, reference):
    found = differences(cell, edited(reference, r"^xmq2 .*\n", ""))
    assert found == ["sky130_fd_pr__nfet_01v8 g2/sb gate g2 bulk vss L=1: W=0.5 drawn, not in the schematic"]
    found = differences(cell, reference.replace(".ends", "xextra a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"))
    assert found == ["sky130_fd_pr__nfet_01v8 a/c gate b bulk vss L=1: W=1 in the schematic, not drawn"]


def test_port_order_difference_is_reported(cell, reference):
    found = differences(cell, edited(reference, r"^\.subckt lf7_ota vdd vss inp inn", ".subckt lf7_ota vdd vss inn inp"))
    assert len(found) == 1 and found[0].startswith("ports ")


@pytest.mark.parametrize("text", ["", "* nothing\n", GARBLED])
def test_garbled_schematic_fails(cell, text):
    with pytest.raises(ValueError):
        differences(cell, text)


def test_shorted_devices_are_left_out():
    devices = [("n", "x", "x", "x", "vss", 1.0, 1.0), ("n", "d", "g", "s", "vss", 2.0, 1.0),
               ("n", "s", "g", "d", "vss", 3.0, 1.0)]
    assert connection_classes(devices) == {("n", "g", "vss", 1.0, ("d", "s")): 5.0}


# CELL

def test_ports_in_schematic_order(cell):
    assert cell.name == NAME
    assert cell.port_names == list(PORTS) == "vdd vss inp inn o1 o2 o3 o4 ictl ibias vcm".split()
    assert cell.spice().splitlines()[1] == f".subckt lf7_ota {' '.join(PORTS)}"


def test_ports_are_labelled_on_metal_in_the_top_cell(cell):
    layer = cell.layout.layer(*KIT.pin_layers["m3"]["label"])
    texts = {shape.text.string for shape in cell.top.shapes(layer).each() if shape.is_text()}
    assert texts == set(PORTS)
    metal = db.Region(cell.top.shapes(cell.layout.layer(*KIT.layer("m3"))))
    for port in cell.ports:
        assert port.role == "m3"
        assert (db.Region(port.box) - metal).is_empty()


def test_primitives_leave_no_label_behind(cell):
    labels = {cell.layout.layer(*pins["label"]) for pins in KIT.pin_layers.values()}      # m3 and plate share one
    texts = [shape.text.string for index in labels for shape in cell.top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(PORTS)


def test_every_device_is_in_a_ringed_group(cell):
    groups = {group.name: group for group in cell.groups}
    assert all(device.group in groups for device in cell.devices)
    for device in cell.devices:
        kind = "p" if device.model.endswith("nfet_01v8") else "n"
        assert groups[device.group].ring == kind
    sided = sum(block.sided for block in GROUPS)
    assert len(groups) == len(GROUPS) + sided


def test_ring_check_passes_on_the_written_cell(cell, tmp_path):
    cell.write(tmp_path)
    lines = check_cell(tmp_path / f"{NAME}.gds")
    assert [state for state, _ in lines] == ["ok"] * len(cell.groups), lines


def test_ring_check_fails_without_a_ring(cell, tmp_path):
    gds, _ = cell.write(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    tap = db.Region(top.shapes(layout.layer(*KIT.layer("tap"))))
    ring = next(item for item in cell.rings if item.group == "tail_a")
    # cut the ring of one tail row open on its left side
    cut = db.Box(ring.inner.left - ring.width, ring.inner.center().y - 200, ring.inner.left, ring.inner.center().y + 200)
    top.shapes(layout.layer(*KIT.layer("tap"))).clear()
    top.shapes(layout.layer(*KIT.layer("tap"))).insert(tap - db.Region(cut))
    layout.write(str(gds))
    lines = check_cell(gds)
    failed = [text for state, text in lines if state == "fail"]
    assert len(failed) == 1 and " tail_a: " in failed[0]


def test_sides_are_mirror_images(cell):
    groups = {group.name: group for group in cell.groups}
    for block in GROUPS:
        if not block.sided:
            continue
        left, right = groups[f"{block.name}_l"].gates, groups[f"{block.name}_r"].gates
        flipped = sorted((-box.right, box.bottom, -box.left, box.top) for box in left)
        assert flipped == sorted((box.left, box.bottom, box.right, box.top) for box in right)


def test_sided_nets_of_the_n_side_are_the_images(cell):
    for device in cell.devices:
        if device.group.endswith("_r"):
            mirror = next(d for d in cell.devices if d.name == device.name.replace("_r_", "_l_", 1))
            assert device.terminals == tuple(MIRROR.get(net, net) for net in mirror.terminals)


def test_other_kit_is_refused():
    with pytest.raises(KitError, match="not built yet on sg13g2"):
        ota(get_kit("sg13g2"))


def test_table_without_a_port_is_refused():
    groups = tuple(dataclasses.replace(block, nets={**block.nets, "gb": "ya"}) if block.name.startswith("cmpair")
                   else block for block in GROUPS)
    with pytest.raises(KitError, match="port vcm"):
        ota(KIT, groups=groups)


def test_repeated_block_is_refused():
    with pytest.raises(KitError, match="repeats the block tail_a"):
        ota(KIT, groups=GROUPS + tuple(block for block in GROUPS if block.name == "tail_a"))


# COMMAND LINE

def test_user_line(tmp_path):
    words = USER_LINE.split()
    result = subprocess.run([sys.executable, "-m", "kutla.cli"] + words[1:], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "build" / "lf7" / "sky130"
    assert sorted(path.name for path in folder.iterdir()) == ["lf7_ota.gds", "lf7_ota.rings.json", "lf7_ota.spice"]
    assert "cell     lf7_ota" in result.stdout
    assert "size     " in result.stdout
    assert f"devices  {len(ota(KIT).devices)}" in result.stdout
    assert f"ports    {' '.join(PORTS)}" in result.stdout


def test_user_line_on_other_kit_writes_nothing(tmp_path):
    words = USER_LINE.replace("sky130", "sg13g2").split()
    result = subprocess.run([sys.executable, "-m", "kutla.cli"] + words[1:], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
    assert "not built yet" in result.stderr
    assert not (tmp_path / "build").exists()


def test_every_schematic_device_is_named_by_a_block(reference):
    named = [name for block in GROUPS for name in block.devices.replace("|", " ").split()]
    assert all(block.devices for block in GROUPS)
    assert set(named) == {name.removeprefix("x") for name in read_devices(reference)}
