import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kutla.kits import KitError, get_kit
from kutla.lf7 import cells
from kutla.lf7.cells import LEAD_FINGER_MAX, NODES, PORTS, RecordError, lead_fingers, read_record
from kutla.prim import mirror
from kutla.prim.caparray import capacitance, unit_side

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "lf7_cells" / "capacitors.json"
KIT = get_kit("sky130")
BANK_PORTS = ["dref"] + [f"dout{k}" for k in range(1, 12)] + ["s", "b"]
LEAD_PORTS = ["dp", "dn", "g", "s", "b"]
ARRAY_NAMES = [f"lf7_c{k}{side}" for k in range(1, 8) for side in "pn"]
LEAD_NAMES = [f"lf7_l{k}" for k in range(1, 8)]
CASE_LEAD_W = {"n1": 0.42, "n2": 0.84, "n3": 1.4, "n4": 1.6, "n5": 1.9, "n6": 2.3, "n7": 4.5}


def provisional():
    return json.loads(RECORD.read_text())


def write(tmp_path, record, name="capacitors.json"):
    path = tmp_path / name
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def drawable(tmp_path):
    """The provisional record with n4 and n5 moved to fractions that a 25 fF unit can trim."""
    record = provisional()
    record["nodes"].update(n4=16.4, n5=18.4)
    return read_record(write(tmp_path, record), "sky130")


# RECORD

def test_provisional_record_is_read():
    record = read_record(RECORD, "sky130")
    assert record.kit == "sky130"
    assert record.unit_ff == 25.0 and record.unit_side_um == 3.4
    assert record.nodes == {"n1": 4.0, "n2": 10.4, "n3": 14.0, "n4": 16.2, "n5": 18.3, "n6": 22.5, "n7": 34.6}
    assert list(record.nodes) == list(NODES)
    assert record.lead_w_um == CASE_LEAD_W and list(record.lead_w_um) == list(NODES)


def test_default_record_is_the_sizing_steps():
    assert cells.default_record("sky130") == ROOT / "kutla" / "lf7" / "data" / "lf7_sky130_capacitors.json"


def changed(**fields):
    record = provisional()
    for key, value in fields.items():
        if value is None:
            del record[key]
        else:
            record[key] = value
    return record


def with_node(node, value, key="nodes"):
    record = provisional()
    if value is None:
        del record[key][node]
    else:
        record[key][node] = value
    return record


def with_lead(node, value):
    return with_node(node, value, key="lead_w_um")


LEAD_TEXT = json.dumps(CASE_LEAD_W)


BAD_RECORDS = [
    ("garbled", '{"kit": "sky130", "unit_ff": 25.0, "nodes": {"n1": 4.0,', "not JSON"),
    ("not an object", "[4.0, 10.4]", "not a JSON object"),
    ("missing node", with_node("n7", None), "no node n7"),
    ("unknown node", with_node("n8", 5.0), "unknown node n8"),
    ("below four", with_node("n1", 3.999), "fewer than 4"),
    ("below four, last node", with_node("n7", 3.999), "fewer than 4"),
    ("list of parts", with_node("n4", [16, 0.2]), "at most one fractional trim"),
    ("text", with_node("n4", "16.2"), "at most one fractional trim"),
    ("flag", with_node("n4", True), "at most one fractional trim"),
    ("not finite", '{"kit": "sky130", "unit_ff": 25.0, "unit_side_um": 3.4, "nodes": '
                   '{"n1": NaN, "n2": 10.4, "n3": 14, "n4": 16.4, "n5": 18.4, "n6": 22.5, "n7": 34.6}, '
                   f'"lead_w_um": {LEAD_TEXT}}}',
     "at most one fractional trim"),
    ("wrong kit", changed(kit="nokit"), "kit 'nokit', not sky130"),
    ("no kit", changed(kit=None), "no kit"),
    ("no unit", changed(unit_ff=None), "no unit_ff"),
    ("unit as text", changed(unit_ff="25f"), "unit_ff is '25f'"),
    ("negative unit", changed(unit_ff=-25.0), "not a positive number"),
    ("no side", changed(unit_side_um=None), "no unit_side_um"),
    ("zero side", changed(unit_side_um=0), "not a positive number"),
    ("no nodes", changed(nodes=None), "no nodes"),
    ("nodes as a list", changed(nodes=[4.0] * 7), "not an object"),
    ("unknown key", changed(units_per_side=3), "unknown units_per_side"),
    ("no lead W", changed(lead_w_um=None), "no lead_w_um"),
    ("lead W as a list", changed(lead_w_um=[0.42] * 7), "lead_w_um is .*, not an object"),
    ("lead W as text", changed(lead_w_um="0.42"), "lead_w_um is '0.42', not an object"),
    ("garbled lead W", RECORD.read_text().replace('"n7": 4.5}', '"n7": 4.5'), "not JSON"),
    ("missing lead node", with_lead("n7", None), "lead_w_um has no node n7"),
    ("unknown lead node", with_lead("n8", 1.0), "lead_w_um has unknown node n8"),
    ("node W as text", with_lead("n3", "1.4"), "lead_w_um of n3 is '1.4', not a W in um"),
    ("node W as a flag", with_lead("n3", True), "lead_w_um of n3 is True"),
    ("node W as fingers", with_lead("n6", [1.15, 1.15]), r"lead_w_um of n6 is \[1.15, 1.15\]"),
    ("node W null", changed(lead_w_um=dict(CASE_LEAD_W, n6=None)), "lead_w_um of n6 is None"),
    ("node W not finite", RECORD.read_text().replace('"n5": 1.9', '"n5": Infinity'), "lead_w_um of n5 is inf"),
    ("node W below the least", with_lead("n1", 0.415),
     r"lead_w_um of n1 is 0.415 um, below the least W of sky130 \(0.42 um\)"),
    ("last node W below the least", with_lead("n7", 0.419), "lead_w_um of n7 is 0.419 um, below the least W"),
    ("negative node W", with_lead("n4", -1.6), "lead_w_um of n4 is -1.6 um, below the least W"),
]


@pytest.mark.parametrize("case, record, words", BAD_RECORDS, ids=[case[0] for case in BAD_RECORDS])
def test_bad_record_is_refused(tmp_path, case, record, words):
    with pytest.raises(RecordError, match=words):
        read_record(write(tmp_path, record), "sky130")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(RecordError, match="there is no capacitor record"):
        read_record(tmp_path / "absent.json", "sky130")


def test_least_units_and_note_are_allowed(tmp_path):
    record = with_node("n1", 4)
    del record["note"]
    assert read_record(write(tmp_path, record), "sky130").nodes["n1"] == 4.0


def test_least_lead_w_is_allowed(tmp_path):
    record = with_lead("n7", 0.42)
    assert read_record(write(tmp_path, record), "sky130").lead_w_um["n7"] == 0.42


# CELLS

def test_arrays_follow_the_record(tmp_path):
    record = drawable(tmp_path)
    arrays = cells.arrays(KIT, record)
    assert [cell.name for cell in arrays] == ARRAY_NAMES
    side = unit_side(KIT, 25.0) * KIT.dbu
    one = capacitance(KIT, side, side)
    step = capacitance(KIT, side, KIT.rule("grid")) - capacitance(KIT, side, 0.0)
    for p_side, n_side, node in zip(arrays[::2], arrays[1::2], NODES):
        weight = record.nodes[node]
        for cell in (p_side, n_side):
            assert cell.port_names == ["c1", "bot"]
            units = [device for device in cell.devices if device.terminals == ("c1", "bot")]
            assert len(units) == math.ceil(weight)
            assert sum(device.name.endswith("_trim") for device in units) == (weight != math.floor(weight))
            assert list(cell.values) == ["c1"]
            assert cell.values["c1"] == pytest.approx(weight * one, abs=step / 2 + 1e-9)
            assert any(device.terminals == ("bot", "bot") for device in cell.devices)
        assert p_side.values == n_side.values
        assert p_side.size_um() == n_side.size_um()


def test_untrimmable_fraction_names_the_node():
    with pytest.raises(KitError, match=r"^lf7_c4p \(n4, 16.2 units per side\): --weights fraction 0.2 .* "
                                       r"fractions from 0.325 to 1"):
        cells.arrays(KIT, read_record(RECORD, "sky130"))


# LEAD DEVICES

@pytest.mark.parametrize("w, fingers, width", [
    (0.42, 1, 0.42),
    (1.4, 1, 1.4),
    (LEAD_FINGER_MAX, 1, 2.0),
    (2.0000000001, 1, 2.0),
    (2.005, 2, 1.005),
    (2.3, 2, 1.15),
    (4.0, 2, 2.0),
    (4.005, 3, 1.335),
    (4.5, 3, 1.5),
    (6.0, 3, 2.0),
    (100.0, 50, 2.0),
])
def test_lead_fingers(w, fingers, width):
    assert lead_fingers(KIT, w) == (fingers, width)


@pytest.mark.parametrize("w, width", [(1.2345, 1.235), (2.001, 1.005), (4.01, 1.34), (5.999, 2.0)])
def test_lead_fingers_snap_up_and_keep_the_count(w, width):
    fingers, snapped = lead_fingers(KIT, w)
    assert snapped == width and fingers * snapped >= w
    assert lead_fingers(KIT, fingers * snapped) == (fingers, snapped)


@pytest.mark.parametrize("w, words", [
    (0.415, "W 0.415 um is below the kit's least W of 0.42 um"),
    (0.0, "W 0 um is below the kit's least W"),
    (-1.4, "W -1.4 um is below the kit's least W"),
    (100.005, "W 100.005 um is above the kit's greatest W of 100 um"),
    (math.nan, "a lead device W must be a number of um, not nan"),
    (math.inf, "a lead device W must be a number of um, not inf"),
    ("1.4", "not '1.4'"),
    (None, "not None"),
    (True, "not True"),
    ([2.0], "not [2.0]"),
])
def test_lead_w_out_of_range_is_refused(w, words):
    with pytest.raises(KitError, match=re.escape(words)):
        lead_fingers(KIT, w)


@pytest.mark.parametrize("fingers, sequence", [(1, "AB"), (2, "ABBA"), (3, "ABBAAB"), (4, "ABBAABBA")])
def test_lead_fingers_are_interleaved(fingers, sequence):
    assert "".join(cells.lead_sequence(fingers)) == sequence


def gates_by_side(cell):
    """Gate boxes of the layout, poly over diffusion, split by the drain of the device drawn there."""
    layer = {role: cell.layout.layer(*KIT.layer(role)) for role in ("poly", "diff")}
    region = {role: db.Region(cell.top.begin_shapes_rec(index)) for role, index in layer.items()}
    drawn = {polygon.bbox() for polygon in (region["poly"] & region["diff"]).each()}
    assert drawn == set(cell.groups[0].gates)
    sides = {"dp": [], "dn": []}
    for box, device in zip(cell.groups[0].gates, cell.devices):
        sides[device.terminals[0]].append(box)
    return sides


@pytest.mark.parametrize("w, fingers", [(0.42, 1), (2.3, 2), (4.5, 3), (8.0, 4)])
def test_lead_cell_holds_two_matched_sides(w, fingers):
    cell = cells.lead(KIT, 3, w)
    assert cell.name == "lf7_l3" and cell.port_names == LEAD_PORTS
    assert {(device.model, device.l) for device in cell.devices} == {(KIT.model("nfet"), 0.15)}
    assert {device.terminals[1:] for device in cell.devices} == {("g", "s", "b")}
    assert [group.ring for group in cell.groups] == ["p"] and len(cell.rings) == 1

    diffusion = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*KIT.layer("diff")))).merged()
    assert diffusion.count() == 1

    sides = gates_by_side(cell)
    assert len(sides["dp"]) == len(sides["dn"]) == fingers
    pitch = sorted(box.center().x for box in cell.groups[0].gates)
    pitch = pitch[1] - pitch[0]
    centres = [sum(box.center().x for box in boxes) / fingers for boxes in sides.values()]
    assert abs(centres[0] - centres[1]) == pytest.approx(0 if fingers % 2 == 0 else pitch / fingers, abs=1)


def test_lead_cells_draw_the_record(tmp_path):
    record = drawable(tmp_path)
    found = cells.leads(KIT, record)
    assert [cell.name for cell in found] == LEAD_NAMES
    for cell, node in zip(found, NODES):
        w = record.lead_w_um[node]
        assert cell.port_names == LEAD_PORTS
        for drain, boxes in gates_by_side(cell).items():
            assert sum(box.height() for box in boxes) * KIT.dbu == pytest.approx(w, abs=1e-9)
            assert sum(device.w for device in cell.devices if device.terminals[0] == drain) == pytest.approx(w, abs=1e-9)
    assert [len(cell.devices) // 2 for cell in found] == [1, 1, 1, 1, 1, 2, 3]


@pytest.mark.parametrize("k, w, words", [
    (3, 1.401, r"^lf7_l3 \(n3, lead W 1.401 um\): W over 1 gives fingers of 1.401 um, off the 0.005 um grid "
               r"\(the nearest W above is 1.405 um\)"),
    (7, 4.01, r"^lf7_l7 \(n7, lead W 4.01 um\): W over 3 gives fingers of 1.33667 um, off the 0.005 um grid"),
    (6, 2.005, r"^lf7_l6 \(n6, lead W 2.005 um\): W over 2 gives fingers of 1.0025 um, off"),
    (1, 0.415, r"^lf7_l1 \(n1, lead W 0.415 um\): W 0.415 um is below the kit's least W of 0.42 um"),
])
def test_undrawable_lead_names_the_node(k, w, words):
    with pytest.raises(KitError, match=words):
        cells.lead(KIT, k, w)


def test_bank_ports_and_outputs():
    bank, bias_input = cells.banks(KIT)
    assert bank.name == "lf7_bank" and bank.port_names == BANK_PORTS
    assert bias_input.name == "lf7_ibn" and bias_input.port_names == ["dref", "dout", "s", "b"]

    drains = [device.terminals[0] for device in bank.devices if device.terminals[1] == "dref"]
    assert sorted(set(drains)) == sorted(BANK_PORTS[:-2])
    assert all(drains.count(net) == 2 for net in BANK_PORTS[:-2])
    assert {(device.model, device.w, device.l) for device in bank.devices} == {(KIT.model("pfet"), 24, 3)}
    assert [group.ring for group in bank.groups] == ["n"]

    drains = [device.terminals[0] for device in bias_input.devices if device.terminals[1] == "dref"]
    assert sorted(drains) == ["dout", "dout", "dref", "dref"]
    assert {(device.model, device.w, device.l) for device in bias_input.devices} == {(KIT.model("nfet"), 4, 4)}


def test_port_table_is_the_schematics():
    assert PORTS["lf7_bank"] == tuple(BANK_PORTS)
    assert PORTS["lf7_ibn"] == ("dref", "dout", "s", "b")
    assert all(PORTS[name] == ("c1", "bot") for name in ARRAY_NAMES)
    assert all(PORTS[name] == tuple(LEAD_PORTS) for name in LEAD_NAMES)
    assert set(PORTS) == set(ARRAY_NAMES + LEAD_NAMES + ["lf7_bank", "lf7_ibn"])


def test_other_port_order_is_refused_not_renamed():
    other = mirror(KIT, "pfet", "1:1:1", 6, "n", outputs=2, name="lf7_bank")
    with pytest.raises(KitError, match="lf7_bank has ports dref dout1 dout2 s b, but the lf7 schematic connects"):
        cells.check_ports(other)


def test_other_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="not built yet on sg13g2"):
        cells.cells(get_kit("sg13g2"), drawable(tmp_path))


# COMMAND LINE

def run(arguments, cwd):
    command = [sys.executable, "-m", "kutla.cli", "lf7", "cells", "--kit", "sky130", *arguments]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_command_line_writes_every_cell(tmp_path):
    record = provisional()
    record["nodes"].update(n4=16.4, n5=18.4)
    path = write(tmp_path, record)
    result = run(["--record", str(path)], tmp_path)
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "build" / "lf7" / "sky130"
    names = ARRAY_NAMES + LEAD_NAMES + ["lf7_bank", "lf7_ibn"]
    for name in names:
        for suffix in (".gds", ".spice", ".rings.json"):
            assert (folder / f"{name}{suffix}").stat().st_size > 0
        header = next(line for line in (folder / f"{name}.spice").read_text().splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == list(PORTS[name])
    assert sorted(path.stem for path in folder.glob("*.gds")) == sorted(names)
    assert sorted(path.name for path in folder.glob("*.values.json")) == sorted(f"{name}.values.json" for name in ARRAY_NAMES)
    groups = json.loads((folder / "lf7_l7.rings.json").read_text())["groups"]
    assert [(group["name"], group["ring"], len(group["gates"])) for group in groups] == [("lf7_l7", "p", 6)]
    assert "ports    " + " ".join(BANK_PORTS) in result.stdout
    assert "ports    " + " ".join(LEAD_PORTS) in result.stdout


@pytest.mark.parametrize("record, words", [
    (None, "there is no capacitor record"),
    ('{"kit": "sky130",', "not JSON"),
    (with_node("n3", 3.5), "fewer than 4"),
    (changed(kit="nokit"), "not sky130"),
    (json.loads(RECORD.read_text()), "lf7_c4p"),
    (changed(lead_w_um=None), "no lead_w_um"),
    (with_lead("n2", 0.4), "lead_w_um of n2 is 0.4 um"),
    (dict(provisional(), nodes=dict(provisional()["nodes"], n4=16.4, n5=18.4), lead_w_um=dict(CASE_LEAD_W, n6=2.302)),
     "lf7_l6 (n6, lead W 2.302 um): W over 2 gives fingers of 1.151 um, off the 0.005 um grid"),
])
def test_command_line_fails_on_a_bad_record(tmp_path, record, words):
    path = tmp_path / "absent.json" if record is None else write(tmp_path, record)
    result = run(["--record", str(path)], tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("kutla: lf7 cells: ") and words in result.stderr
    assert not (tmp_path / "build").exists()


def test_refusals_of_the_sizing_are_read_and_checked(tmp_path):
    record = dict(provisional(), refusals=["n1: drawn with 4 units"])
    read_record(write(tmp_path, record), "sky130")
    for garbled in ("n1: drawn with 4 units", [4], {"n1": "x"}):
        with pytest.raises(RecordError, match="refusals"):
            read_record(write(tmp_path, dict(provisional(), refusals=garbled)), "sky130")


def test_committed_record_draws_every_cell():
    record = read_record(cells.default_record("sky130"), "sky130")
    drawn = cells.cells(get_kit("sky130"), record)
    assert [cell.name for cell in drawn] == ARRAY_NAMES + LEAD_NAMES + ["lf7_bank", "lf7_ibn"]
    for cell, node in zip(drawn[len(ARRAY_NAMES):], NODES):
        for drain in ("dp", "dn"):
            w = sum(device.w for device in cell.devices if device.terminals[0] == drain)
            assert w == pytest.approx(record.lead_w_um[node], abs=1e-9)
