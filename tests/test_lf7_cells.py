import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kutla.kits import KitError, get_kit
from kutla.lf7 import cells
from kutla.lf7.cells import NODES, PORTS, RecordError, read_record
from kutla.prim import mirror
from kutla.prim.caparray import capacitance, unit_side

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "lf7_cells" / "capacitors.json"
KIT = get_kit("sky130")
BANK_PORTS = ["dref"] + [f"dout{k}" for k in range(1, 12)] + ["s", "b"]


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


def with_node(node, value):
    record = provisional()
    if value is None:
        del record["nodes"][node]
    else:
        record["nodes"][node] = value
    return record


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
                   '{"n1": NaN, "n2": 10.4, "n3": 14, "n4": 16.4, "n5": 18.4, "n6": 22.5, "n7": 34.6}}',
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


# CELLS

def test_arrays_follow_the_record(tmp_path):
    record = drawable(tmp_path)
    arrays = cells.arrays(KIT, record)
    assert [cell.name for cell in arrays] == [f"lf7_c{k}" for k in range(1, 8)]
    side = unit_side(KIT, 25.0) * KIT.dbu
    one = capacitance(KIT, side, side)
    step = capacitance(KIT, side, KIT.rule("grid")) - capacitance(KIT, side, 0.0)
    for cell, node in zip(arrays, NODES):
        weight = record.nodes[node]
        assert cell.port_names == ["c1", "c2", "bot"]
        for net in ("c1", "c2"):
            units = [device for device in cell.devices if device.terminals == (net, "bot")]
            assert len(units) == math.ceil(weight)
            assert sum(device.name.endswith("_trim") for device in units) == (weight != math.floor(weight))
            assert cell.values[net] == pytest.approx(weight * one, abs=step / 2 + 1e-9)
        assert cell.values["c1"] == pytest.approx(cell.values["c2"], rel=1e-12)
        assert any(device.terminals == ("bot", "bot") for device in cell.devices)


def test_untrimmable_fraction_names_the_node():
    with pytest.raises(KitError, match=r"^lf7_c4 \(n4, 16.2 units per side\): --weights fraction 0.2 .* "
                                       r"fractions from 0.325 to 1"):
        cells.arrays(KIT, read_record(RECORD, "sky130"))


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
    assert all(PORTS[f"lf7_c{k}"] == ("c1", "c2", "bot") for k in range(1, 8))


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
    names = [f"lf7_c{k}" for k in range(1, 8)] + ["lf7_bank", "lf7_ibn"]
    for name in names:
        for suffix in (".gds", ".spice", ".rings.json"):
            assert (folder / f"{name}{suffix}").stat().st_size > 0
        header = next(line for line in (folder / f"{name}.spice").read_text().splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == list(PORTS[name])
    assert "ports    " + " ".join(BANK_PORTS) in result.stdout


@pytest.mark.parametrize("record, words", [
    (None, "there is no capacitor record"),
    ('{"kit": "sky130",', "not JSON"),
    (with_node("n3", 3.5), "fewer than 4"),
    (changed(kit="nokit"), "not sky130"),
    (json.loads(RECORD.read_text()), "lf7_c4"),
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


def test_committed_record_draws_every_array():
    record = read_record(cells.default_record("sky130"), "sky130")
    kit = get_kit("sky130")
    for cell in cells.arrays(kit, record):
        assert cell.name.startswith("lf7_c")
