import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kutla.kits import get_kit
from kutla.prim import fet, pair
from kutla.ringcheck import main

KIT = get_kit("sky130")
ROOT = Path(__file__).resolve().parents[1]


def check(capsys, *args):
    code = main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def layer(cell, role):
    return cell.layout.layer(*KIT.layer(role))


def written(cell, folder):
    cell.write(folder)
    return folder / f"{cell.name}.gds"


def record_of(gds):
    return gds.parent / f"{gds.stem}.rings.json"


def nfet():
    return fet(KIT, "nfet", 1, 0.15, 2)


# DRAWN RING AROUND ONE GATE
# A tap frame of four arms with one contact centred on each arm, drawn straight with
# klayout.db so that each limit can be moved by one database unit.

WIDTH, CUT, INSET = 410, 170, 120      # tap width, contact size, contact inset from the outer edge
OPENING = db.Box(-1000, -1000, 3000, 1500)
OUTER = OPENING.enlarged(WIDTH, WIDTH)
GATE = [1.0, 0.0, 1.15, 0.42]
CENTRED = "centred"


def frame(put, kind, opening=OPENING, split=0, cover=None, gap=None, left_cut=CENTRED):
    outer = opening.enlarged(WIDTH, WIDTH)

    # TAP ARMS
    put("tap", db.Box(outer.left, outer.bottom, opening.right, opening.bottom))
    put("tap", db.Box(outer.left, opening.top, opening.right, outer.top))
    put("tap", db.Box(outer.left, opening.bottom, opening.left, opening.top))
    put("tap", db.Box(opening.right + split, outer.bottom, outer.right, outer.top))

    # CONTACTS
    middle = opening.center()
    half = CUT // 2
    cuts = [db.Box(middle.x - half, outer.bottom + INSET, middle.x + half, outer.bottom + INSET + CUT),
            db.Box(middle.x - half, outer.top - INSET - CUT, middle.x + half, outer.top - INSET),
            db.Box(outer.right - INSET - CUT, middle.y - half, outer.right - INSET, middle.y + half)]
    if left_cut is CENTRED:
        left_cut = db.Box(outer.left + INSET, middle.y - half, outer.left + INSET + CUT, middle.y + half)
    if left_cut is not None:
        cuts.append(left_cut)
    for cut in cuts:
        put("contact", cut)

    # IMPLANT OR WELL OF THE RING
    own = "pplus" if kind == "p" else "nwell"
    margin = (125 if kind == "p" else 180) if cover is None else cover
    covering = db.Polygon(outer.enlarged(margin, margin))
    covering.insert_hole(opening.enlarged(-margin, -margin))
    put(own, covering)

    # FOREIGN LAYER AT A GIVEN DISTANCE
    if gap is not None and kind == "p":
        put("nwell", db.Box(outer.right + gap, outer.bottom, outer.right + gap + 1000, outer.top))
    if gap is not None and kind == "n":
        put("pplus", opening.enlarged(-gap, -gap))


def drawn_case(folder, ring, rings, groups=None):
    layout = db.Layout()
    layout.dbu = KIT.dbu
    top = layout.create_cell("ringcase")

    def put(role, shape):
        top.shapes(layout.layer(*KIT.layer(role))).insert(shape)

    put("diff", db.Box(700, 0, 1450, 420))
    put("poly", db.Box(1000, -130, 1150, 550))
    for kind, options in rings:
        frame(put, kind, **options)
    gds = folder / "ringcase.gds"
    layout.write(str(gds))
    if groups is None:
        groups = [{"name": "M", "ring": ring, "gates": [GATE]}]
    record_of(gds).write_text(json.dumps({"cell": "ringcase", "kit": "sky130", "groups": groups}))
    return gds


LEFT_ARM = OUTER.left + INSET
LIMITS = [
    ("as drawn", "n", {}, None),
    ("arms abutting", "p", dict(split=0), None),
    ("arms one dbu apart", "p", dict(split=1), "no closed p ring around its 1 gate"),
    ("gate on the opening edge", "p", dict(opening=db.Box(1000, -1000, 3000, 1500)), None),
    ("gate one dbu into the tap", "p", dict(opening=db.Box(1001, -1000, 3000, 1500)), "no closed p ring"),
    ("left cut level with the opening", "p", dict(left_cut=db.Box(LEFT_ARM, -1000, LEFT_ARM + CUT, -830)), None),
    ("left cut one dbu into the corner", "p", dict(left_cut=db.Box(LEFT_ARM, -1001, LEFT_ARM + CUT, -831)),
     "no contact on its left side"),
    ("left cut on the outer edge", "p", dict(left_cut=db.Box(OUTER.left, 165, OUTER.left + CUT, 335)), None),
    ("left cut one dbu outside the tap", "p", dict(left_cut=db.Box(OUTER.left - 1, 165, OUTER.left - 1 + CUT, 335)),
     "no contact on its left side"),
    ("p+ flush with the tap", "p", dict(cover=0), None),
    ("p+ one dbu short of the tap", "p", dict(cover=-1), "not covered by the p+ implant"),
    ("n-well abutting a p ring", "p", dict(gap=0), None),
    ("n-well one dbu over a p ring", "p", dict(gap=-1), "in an n-well"),
    ("n-well flush with the tap", "n", dict(cover=0), None),
    ("n-well one dbu short of the tap", "n", dict(cover=-1), "not inside an n-well"),
    ("p+ abutting an n ring", "n", dict(gap=0), None),
    ("p+ one dbu over an n ring", "n", dict(gap=-1), "under the p+ implant"),
]


@pytest.mark.parametrize("case, kind, options, failure", LIMITS, ids=[f"{row[1]}-{row[0]}" for row in LIMITS])
def test_limits(tmp_path, capsys, case, kind, options, failure):
    gds = drawn_case(tmp_path, kind, [(kind, options)])
    code, out = check(capsys, gds)
    if failure is None:
        assert code == 0, out
        assert f"ring ok ringcase M {kind}" in out
    else:
        assert code == 1, out
        assert failure in out


# NESTED RINGS
# An enclosing ring of the right kind with contacts on every side passes whatever else
# surrounds the group. When none qualifies, one of the right kind is reported first, and
# otherwise the innermost.

AROUND = OPENING.enlarged(WIDTH + 1000, WIDTH + 1000)
NESTED = [
    ("p", ("p", {}), ("n", {}), None),
    ("n", ("p", {}), ("n", {}), None),
    ("p", ("p", dict(left_cut=None)), ("n", {}), "p ring around its 1 gate has no contact on its left side"),
    ("n", ("p", {}), ("n", dict(left_cut=None)), "n ring around its 1 gate has no contact on its left side"),
    ("p", ("p", dict(cover=-1)), ("n", {}), "its tap not covered by the p+ implant\n"),
    ("p", ("n", {}), ("p", dict(cover=-1)), "its tap not covered by the p+ implant and in an n-well\n"),
]


@pytest.mark.parametrize("ring, inner, outer, failure", NESTED)
def test_nested_rings(tmp_path, capsys, ring, inner, outer, failure):
    outer_kind, outer_options = outer
    gds = drawn_case(tmp_path, ring, [inner, (outer_kind, dict(opening=AROUND, **outer_options))])
    code, out = check(capsys, gds)
    assert code == (1 if failure else 0), out
    assert (failure or f"ring ok ringcase M {ring}") in out


# GENERATOR CELLS

GOOD = [
    lambda: fet(KIT, "nfet", 1, 0.15, 2),
    lambda: fet(KIT, "pfet", 1, 0.15, 2),
    lambda: pair(KIT, 1, 0.15, 4, "ABBA", 1),
    lambda: pair(KIT, 1, 0.15, 2, "AB", 1, sources="split", kind="pfet"),
]


@pytest.mark.parametrize("make", GOOD, ids=["fet-nfet", "fet-pfet", "pair-nfet", "pair-pfet"])
def test_generator_cell_passes(tmp_path, capsys, make):
    cell = make()
    code, out = check(capsys, written(cell, tmp_path))
    assert code == 0, out
    assert f"ring ok {cell.name} {cell.name} {cell.groups[0].ring}" in out
    assert "ring check PASS: 1 cells, 1 groups ok, 0 failed" in out


def placed(folder, cells, offsets, rotation=db.Trans.R0):
    """Generator cells as instances under a new top, with one group of all their gates."""
    layout = db.Layout()
    layout.dbu = KIT.dbu
    top = layout.create_cell("placed")
    gates = []
    for cell, offset in zip(cells, offsets):
        child = layout.create_cell(cell.name)
        child.copy_tree(cell.top)
        trans = db.Trans(offset, 0) * rotation
        top.insert(db.CellInstArray(child.cell_index(), trans))
        for box in cell.groups[0].gates:
            moved = trans * box
            gates.append([round(value * KIT.dbu, 4) for value in (moved.left, moved.bottom, moved.right, moved.top)])
    gds = folder / "placed.gds"
    layout.write(str(gds))
    group = {"name": "G", "ring": cells[0].groups[0].ring, "gates": gates}
    record_of(gds).write_text(json.dumps({"cell": "placed", "kit": "sky130", "groups": [group]}))
    return gds


def test_rotated_instance_is_flattened(tmp_path, capsys):
    gds = placed(tmp_path, [fet(KIT, "pfet", 1, 0.15, 2)], [5000], rotation=db.Trans.R90)
    code, out = check(capsys, gds)
    assert code == 0, out
    assert "ring ok placed G n" in out


@pytest.mark.parametrize("fingers", [(2, 1), (1, 2)], ids=["larger-left", "larger-right"])
def test_ring_around_part_of_the_group(tmp_path, capsys, fingers):
    cells = [fet(KIT, "nfet", 1, 0.15, count) for count in fingers]
    gds = placed(tmp_path, cells, [0, 20000])
    code, out = check(capsys, gds)
    assert code == 1, out
    assert "ring FAIL placed G: no closed p ring around its 3 gates, the best ring holds 2" in out


def test_gap_in_the_tap(tmp_path, capsys):
    cell = nfet()
    ring = cell.rings[0]
    middle = ring.inner.center().y
    tap = db.Region(cell.top.shapes(layer(cell, "tap")))
    tap -= db.Region(db.Box(ring.inner.right, middle, ring.inner.right + ring.width, middle + 1))
    cell.top.shapes(layer(cell, "tap")).clear()
    cell.top.shapes(layer(cell, "tap")).insert(tap)
    code, out = check(capsys, written(cell, tmp_path))
    assert code == 1, out
    assert f"ring FAIL {cell.name} {cell.name}: no closed p ring around its 2 gates" in out


def test_missing_ring(tmp_path, capsys):
    cell = nfet()
    cell.top.shapes(layer(cell, "tap")).clear()
    code, out = check(capsys, written(cell, tmp_path))
    assert code == 1, out
    assert "no closed p ring around its 2 gates" in out
    assert "ring check FAIL: 1 cells, 0 groups ok, 1 failed" in out


@pytest.mark.parametrize("kind, recorded", [("nfet", "n"), ("pfet", "p")])
def test_ring_of_the_wrong_kind(tmp_path, capsys, kind, recorded):
    cell = fet(KIT, kind, 1, 0.15, 2)
    cell.groups[0].ring = recorded
    code, out = check(capsys, written(cell, tmp_path))
    assert code == 1, out
    if recorded == "n":
        expected = "no closed n ring around its 2 gates, the enclosing ring has its tap not inside an n-well and under the p+ implant"
    else:
        expected = "no closed p ring around its 2 gates, the enclosing ring has its tap not covered by the p+ implant and in an n-well"
    assert expected in out


def test_ring_without_contacts_on_one_side(tmp_path, capsys):
    cell = nfet()
    inner = cell.rings[0].inner
    contacts = db.Region(cell.top.shapes(layer(cell, "contact")))
    contacts -= db.Region(db.Box(inner.left - 10000, inner.bottom - 10000, inner.left, inner.top + 10000))
    cell.top.shapes(layer(cell, "contact")).clear()
    cell.top.shapes(layer(cell, "contact")).insert(contacts)
    code, out = check(capsys, written(cell, tmp_path))
    assert code == 1, out
    assert "p ring around its 2 gates has no contact on its left side" in out


# GATES OF THE RECORD

@pytest.mark.parametrize("change", ["far away", "one dbu right"])
def test_gate_not_in_the_gds(tmp_path, capsys, change):
    cell = nfet()
    gates = cell.groups[0].gates
    if change == "far away":
        gates.append(db.Box(50000, 50000, 50150, 50420))
    else:
        gates[0] = gates[0].moved(1, 0)
    code, out = check(capsys, written(cell, tmp_path))
    assert code == 1, out
    assert "1 of its" in out and "gates not found as poly over diffusion" in out


def test_record_without_groups_passes(tmp_path, capsys):
    gds = drawn_case(tmp_path, "p", [("p", {})], groups=[])
    code, out = check(capsys, gds)
    assert code == 0, out
    assert "ring ok ringcase: no ringed group in its record" in out


# BAD INPUTS

def test_missing_gds(tmp_path, capsys):
    gds = written(nfet(), tmp_path)
    gds.unlink()
    code, out = check(capsys, gds)
    assert code == 1
    assert f"no GDS at {gds}" in out


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_gds(tmp_path, capsys, damage):
    gds = written(nfet(), tmp_path)
    if damage == "text":
        gds.write_text("not a layout\n")
    else:
        gds.write_bytes(gds.read_bytes()[:300])
    code, out = check(capsys, gds)
    assert code == 1
    assert ("is not a GDS file" if damage == "text" else "Unexpected end-of-file") in out


def test_missing_record(tmp_path, capsys):
    gds = written(nfet(), tmp_path)
    record_of(gds).unlink()
    code, out = check(capsys, gds)
    assert code == 1
    assert "no ring record at" in out


GARBLED = [
    ("not json", lambda text: text[:40], "is not JSON"),
    ("unknown kit", lambda text: text.replace('"sky130"', '"nokit"'), "kit 'nokit' is unknown"),
    ("bad ring kind", lambda text: text.replace('"ring": "p"', '"ring": "q"'), "ring must be p or n, not 'q'"),
    ("no gates", lambda text: json.dumps({**json.loads(text), "groups": [{"name": "M", "ring": "p", "gates": []}]}),
     "lists no gates"),
    ("short gate", lambda text: json.dumps({**json.loads(text), "groups": [{"name": "M", "ring": "p", "gates": [[0, 0, 1]]}]}),
     "has a gate that is not [x0, y0, x1, y1]"),
    ("other cell", lambda text: json.dumps({**json.loads(text), "cell": "other"}), "ring record names cell other"),
]


@pytest.mark.parametrize("case, damage, message", GARBLED, ids=[row[0] for row in GARBLED])
def test_garbled_record(tmp_path, capsys, case, damage, message):
    gds = written(nfet(), tmp_path)
    record = record_of(gds)
    record.write_text(damage(record.read_text()))
    code, out = check(capsys, gds)
    assert code == 1, out
    assert message in out


def test_list_naming_a_cell_without_files(tmp_path, capsys):
    cell = written(nfet(), tmp_path)
    listing = tmp_path / "sweep.txt"
    listing.write_text(f"{cell.stem}\nnothing_here\n")
    code, out = check(capsys, "--list", listing)
    assert code == 1
    assert f"ring ok {cell.stem}" in out
    assert f"ring FAIL nothing_here: no GDS at {tmp_path / 'nothing_here.gds'}" in out
    assert "ring check FAIL: 2 cells, 1 groups ok, 1 failed" in out


@pytest.mark.parametrize("text, message", [("\n\n", "names no cell"), (None, "no cell list at")],
                         ids=["empty", "missing"])
def test_list_unusable(tmp_path, capsys, text, message):
    listing = tmp_path / "sweep.txt"
    if text is not None:
        listing.write_text(text)
    code, out = check(capsys, "--list", listing)
    assert code == 2
    assert message in out


def test_command_line(tmp_path):
    names = [written(cell, tmp_path).stem for cell in (nfet(), fet(KIT, "pfet", 1, 0.15, 1))]
    (tmp_path / "sweep.txt").write_text("".join(f"{name}\n" for name in names))
    result = subprocess.run([sys.executable, "-m", "kutla.ringcheck", "--list", str(tmp_path / "sweep.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "ring check PASS: 2 cells, 2 groups ok, 0 failed"
