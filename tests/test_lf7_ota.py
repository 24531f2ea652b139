import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import kutla.lf7.ota as generator
from kutla.kits import KitError, get_kit
from kutla.lf7.ota import (NAME, PORTS, ROWS, SIDES, check_table, connection_classes, differences, layout_devices, ota,
                           place_rows, scaling_differences, schematic_devices)
from kutla.lf7.otanet import SCHEMATIC, netlist, read_devices
from kutla.ringcheck import check_cell

KIT = get_kit("sky130")
ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "lf7_ota" / "lf7_ota_ref.spice"
USER_LINE = "kutla lf7 ota --kit sky130"
GARBLED = ".subckt lf7_ota vdd\nxm1 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"     # three nets, no bulk


@pytest.fixture(scope="module")
def built():
    spines = {}
    draw_spines = generator.draw_spines

    def recorded(top, found):
        boxes = draw_spines(top, found)
        spines.update(boxes)
        return boxes

    # The cell keeps no record of its spines, so they are taken from draw_spines as it runs.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(generator, "draw_spines", recorded)
        cell = ota(KIT)
    return cell, spines


@pytest.fixture(scope="module")
def cell(built):
    return built[0]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist(SCHEMATIC, tmp_path_factory.mktemp("cells")).read_text()


@pytest.fixture(scope="module")
def reference():
    return REFERENCE.read_text()


def table_row(name):
    return next(row for row in ROWS if row.name == name)


def changed(name, **fields):
    """The table with one row's fields replaced."""
    return tuple(dataclasses.replace(row, **fields) if row.name == name else row for row in ROWS)


def edited(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    return result


def refused(rows):
    with pytest.raises(KitError) as error:
        check_table(rows)
    message = str(error.value)
    assert "\n" not in message
    return message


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
    devices = {**table_row("cascode").devices, "a": ("mk1", "o1", "vcas", "c2")}
    found = differences(ota(KIT, rows=changed("cascode", devices=devices)), schematic)
    assert found
    assert any("c1/o1 gate vcas" in line and "not drawn" in line for line in found)


def test_wrong_width_in_the_table_is_caught(schematic):
    found = differences(ota(KIT, rows=changed("degeneration", w=0.9)), schematic)
    assert "sky130_fd_pr__nfet_01v8 sa/sb gate g1 bulk vss L=1: W=0.9 drawn, 1.65 in the schematic" in found


def test_every_schematic_device_is_named_by_a_row(reference):
    named = {device[0] for row in ROWS for device in row.devices.values()}
    assert named == {name.removeprefix("x") for name in read_devices(reference)}


# FINGER WIDTHS OF MIRRORS

def test_mirror_families_keep_one_finger_scale(cell, schematic):
    assert scaling_differences(cell, schematic) == []


@pytest.mark.parametrize("w, sequence, factor", [(3, "-" + "bce" * 2 + "-", "1.5"),
                                                 (1, "-" + "bce" * 6 + "-", "0.5")])
def test_outputs_scaled_apart_from_their_diode_are_caught(schematic, w, sequence, factor):
    mirror = table_row("mirror_p")
    outputs = {letter: mirror.devices[letter] for letter in "bce"}
    kept = dataclasses.replace(mirror, sequence="-aaaa-", devices={"a": mirror.devices["a"]})
    apart = dataclasses.replace(mirror, name="mirror_outputs", w=w, sequence=sequence, devices=outputs,
                                band=mirror.band + 0.5)
    rows = tuple(row for old in ROWS for row in ((kept, apart) if old.name == "mirror_p" else (old,)))
    planted = ota(KIT, rows=rows)
    assert differences(planted, schematic) == []
    found = scaling_differences(planted, schematic)
    assert len(found) == 1
    assert found[0].startswith("sky130_fd_pr__nfet_01v8 gate dp L=0.28: fingers drawn at")
    assert f"{factor} for c1/vss, c2/vss, ep/vss" in found[0]
    assert "1 for dp/vss" in found[0]


def test_one_device_drawn_with_two_finger_widths_is_caught(schematic):
    fold_p, fold_n = table_row("fold_p"), table_row("fold_n")
    others = {letter: device for letter, device in fold_n.devices.items() if letter != "N"}
    rows = {row.name: row for row in ROWS}
    rows["fold_p"] = dataclasses.replace(fold_p, sequence=fold_p.sequence[:-1] + "".join(others) + "N" * 13 + "-",
                                         devices={**fold_p.devices, **others, "N": fold_n.devices["N"]})
    rows["fold_n"] = dataclasses.replace(fold_n, w=2.6, sequence="-" + "N" * 10 + "-", devices={"N": fold_n.devices["N"]})
    planted = ota(KIT, rows=tuple(rows.values()))
    assert differences(planted, schematic) == []
    assert scaling_differences(planted, schematic) == [
        "sky130_fd_pr__pfet_01v8 dn/vdd gate pbf L=1: fingers of 2, 2.6 drawn for W=2 in the schematic"]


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
    assert found == ["sky130_fd_pr__nfet_01v8 g2/sb gate g2 bulk vss L=2: W=0.42 drawn, not in the schematic"]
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


# TABLE

def test_letter_without_a_device_is_refused():
    message = refused(changed("shift", sequence="-QZR-"))
    assert message == "row shift: no device for the letters Z"


def test_letter_left_unplaced_is_refused():
    message = refused(changed("shift", sequence="-Q-"))
    assert message == "row shift: the letters R are not placed"


def test_table_without_a_port_is_refused():
    rows = ROWS
    for name in ("sense", "clamp"):
        row = table_row(name)
        devices = {letter: tuple("ya" if net == "vcm" else net for net in device) for letter, device in row.devices.items()}
        rows = tuple(dataclasses.replace(old, devices=devices) if old.name == name else old for old in rows)
    assert refused(rows) == "the OTA table reaches no device from port vcm"


def test_repeated_row_is_refused():
    assert refused(ROWS + (table_row("tail_a"),)) == "the OTA table repeats the row tail_a"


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
    groups = {group.name: group.ring for group in cell.groups}
    assert groups == {"nfet": "p", "pfet": "n"}
    for device in cell.devices:
        assert device.group == device.model.removeprefix("sky130_fd_pr__").removesuffix("_01v8")
    assert {ring.group: ring.kind for ring in cell.rings} == groups


def test_sides_keep_mirrored_spines(cell, built):
    spines = built[1]
    metal = db.Region(cell.top.shapes(cell.layout.layer(*KIT.layer("m3"))))
    assert all((db.Region(box) - metal).is_empty() for box in spines.values())
    grid = KIT.nm("grid")
    for net, image in SIDES.items():
        sides, image_sides = ({side for name, side in spines if name == wanted} for wanted in (net, image))
        assert sides in ({"o"}, {"l"}), net
        assert image_sides == ({"o"} if sides == {"o"} else {"r"}), image
        left = spines[(net, next(iter(sides)))].center().x
        right = spines[(image, next(iter(image_sides)))].center().x
        assert left < 0 < right, net
        assert abs(left + right) <= grid, net


def test_signal_spines_lie_over_the_rows_and_the_rest_in_the_channels(cell, built):
    spines = built[1]
    parts = [part.box for part in place_rows(KIT, ROWS)]
    left, right = min(box.left for box in parts), max(box.right for box in parts)
    over = {name for name, side in spines if side == "o"}
    assert {"inp", "inn", "o1", "o2", "o3", "o4", "dp", "dn", "ep", "en"} <= over
    assert {name for name, side in spines if side != "o"} >= {"vdd", "vss"}
    for (name, side), box in spines.items():
        assert (left < box.left and box.right < right) == (side == "o"), name


def test_ring_check_passes_on_the_written_cell(cell, tmp_path):
    cell.write(tmp_path)
    lines = check_cell(tmp_path / f"{NAME}.gds")
    assert [state for state, _ in lines] == ["ok", "ok"], lines


def test_ring_check_fails_without_a_ring(cell, tmp_path):
    gds, _ = cell.write(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    taps = top.shapes(layout.layer(*KIT.layer("tap")))
    tap = db.Region(taps)
    ring = next(item for item in cell.rings if item.group == "nfet")

    # open the p ring on its left side
    middle = ring.inner.center().y
    cut = db.Box(ring.inner.left - ring.width, middle - 200, ring.inner.left, middle + 200)
    taps.clear()
    taps.insert(tap - db.Region(cut))
    layout.write(str(gds))

    failed = [text for state, text in check_cell(gds) if state == "fail"]
    assert len(failed) == 1 and " nfet: no closed p ring" in failed[0], failed


# COMMAND LINE

def test_user_line(tmp_path, cell):
    words = USER_LINE.split()
    result = subprocess.run([sys.executable, "-m", "kutla.cli"] + words[1:], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "build" / "lf7" / "sky130"
    assert sorted(path.name for path in folder.iterdir()) == ["lf7_ota.gds", "lf7_ota.rings.json", "lf7_ota.spice"]
    assert "cell     lf7_ota" in result.stdout
    assert "size     " in result.stdout
    assert f"devices  {len(cell.devices)}" in result.stdout
    assert f"ports    {' '.join(PORTS)}" in result.stdout


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="--kit must be one of sky130, sg13g2, not 'nokit'"):
        get_kit("nokit")
    with pytest.raises(KitError, match="not built yet on nokit"):
        ota(dataclasses.replace(KIT, name="nokit"))

    words = USER_LINE.replace("sky130", "nokit").split()
    result = subprocess.run([sys.executable, "-m", "kutla.cli"] + words[1:], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("kutla: error: argument --kit: invalid choice: 'nokit'")
    assert "(allowed: one of sky130, sg13g2)" in result.stderr
    assert not (tmp_path / "build").exists()
