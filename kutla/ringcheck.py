import json
import math
import sys
from pathlib import Path

import klayout.db as db

from kutla.celllist import InputError, Usage, cell_paths
from kutla.kits import KIT_NAMES, KitError, get_kit

GDS_HEADER = b"\x00\x06\x00\x02"      # HEADER record that opens every GDSII stream
RING_KINDS = ("p", "n")
SIDES = ("left", "bottom", "right", "top")


# INPUTS

def read_layout(path):
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise InputError(f"no GDS at {path}") from None
    except OSError as error:
        raise InputError(f"can't read {path}: {error.strerror}") from None

    # KLayout guesses the format from the content, so a text file can load as CIF or DXF.
    # Only a stream that opens with the GDSII header is read.
    if head != GDS_HEADER:
        raise InputError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        raise InputError(f"can't read {path}: {reason}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def read_record(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"no ring record at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"can't read the ring record {path}: {error}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"ring record {path} is not JSON ({error.msg}, line {error.lineno})") from None
    problem = record_problem(record)
    if problem:
        raise InputError(f"ring record {path} is garbled: {problem}")
    return record


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def record_problem(record):
    if not isinstance(record, dict):
        return "not a JSON object"
    for key, kind in (("cell", str), ("kit", str), ("groups", list)):
        if not isinstance(record.get(key), kind):
            return f"'{key}' is missing or not a {kind.__name__}"
    for number, group in enumerate(record["groups"], 1):
        if not isinstance(group, dict):
            return f"group {number} is not an object"
        if not isinstance(group.get("name"), str) or not group["name"]:
            return f"group {number} has no name"
        if group.get("ring") not in RING_KINDS:
            return f"group {group['name']} ring must be p or n, not {group.get('ring')!r}"
        gates = group.get("gates")
        if not isinstance(gates, list) or not gates:
            return f"group {group['name']} lists no gates"
        for gate in gates:
            if (not isinstance(gate, list) or len(gate) != 4 or not all(map(is_number, gate))
                    or gate[0] >= gate[2] or gate[1] >= gate[3]):
                return f"group {group['name']} has a gate that is not [x0, y0, x1, y1]: {gate!r}"
    return None


# FLATTENED GEOMETRY

class Shapes:
    """Shapes of the top cell and everything below it, by the kit's layer roles."""

    def __init__(self, layout, top, kit):
        self.layout = layout
        self.top = top
        self.kit = kit
        self.pplus = self.region("pplus")
        self.nwell = self.region("nwell")
        self.contacts = self.region("contact")
        self.contacts.merged_semantics = False      # each drawn cut on its own
        self.gates = {polygon.bbox() for polygon in (self.region("poly") & self.region("diff")).each()
                      if polygon.is_box()}
        self.rings = []
        for polygon in self.region("tap").merged().each():
            for index in range(polygon.holes()):
                self.rings.append((polygon, db.Polygon(list(polygon.each_point_hole(index)))))

    def region(self, role):
        index = self.layout.find_layer(*self.kit.layer(role))
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def wrong_kind(self, ring, kind):
        tap = db.Region(ring)
        problems = []
        if kind == "p":
            if not (tap - self.pplus).is_empty():
                problems.append("not covered by the p+ implant")
            if not (tap & self.nwell).is_empty():
                problems.append("in an n-well")
        else:
            if not (tap - self.nwell).is_empty():
                problems.append("not inside an n-well")
            if not (tap & self.pplus).is_empty():
                problems.append("under the p+ implant")
        return problems

    def bare_sides(self, ring, hole):
        """Sides of the ring without a contact. A contact counts for a side when it lies
        inside the tap and wholly between the extended edges of the opening, so corner
        contacts count for none."""
        opening = hole.bbox()
        found = set()
        for contact in self.contacts.inside(db.Region(ring)).each():
            box = contact.bbox()
            across = opening.left <= box.left and box.right <= opening.right
            along = opening.bottom <= box.bottom and box.top <= opening.top
            if along and box.right <= opening.left:
                found.add("left")
            if along and box.left >= opening.right:
                found.add("right")
            if across and box.top <= opening.bottom:
                found.add("bottom")
            if across and box.bottom >= opening.top:
                found.add("top")
        return [side for side in SIDES if side not in found]


# GROUP CHECK

def gate_box(gate, dbu):
    scaled = [value / dbu for value in gate]
    if any(abs(value - round(value)) > 1e-6 for value in scaled):
        return None
    return db.Box(*(round(value) for value in scaled))


def check_group(shapes, group):
    """None when the group sits in a closed, contacted ring of its kind, else what is wrong."""
    kind = group["ring"]
    count = len(group["gates"])
    gates = f"{count} gate" if count == 1 else f"{count} gates"
    dbu = shapes.layout.dbu

    # GATES
    boxes = []
    missing = []
    for gate in group["gates"]:
        box = gate_box(gate, dbu)
        if box is None or box not in shapes.gates:
            missing.append(gate)
        boxes.append(box)
    if missing:
        first = ", ".join(f"{value:g}" for value in missing[0])
        return f"{len(missing)} of its {gates} not found as poly over diffusion, first at ({first}) um"

    # CLOSED RINGS HOLDING THE GROUP
    enclosing = []
    most = 0
    for ring, hole in shapes.rings:
        opening = db.Region(hole)
        held = sum((db.Region(box) - opening).is_empty() for box in boxes)
        if held == count:
            enclosing.append((hole.area(), ring, hole))
        most = max(most, held)
    if not enclosing:
        part = f", the best ring holds {most}" if most else ""
        return f"no closed {kind} ring around its {gates}{part}"

    # KIND AND CONTACTS
    # Any enclosing ring of the right kind with contacts on all sides passes. Otherwise the
    # innermost one is reported, preferring one of the right kind.
    enclosing.sort(key=lambda item: item[0])
    findings = []
    for _, ring, hole in enclosing:
        problems = shapes.wrong_kind(ring, kind)
        sides = [] if problems else shapes.bare_sides(ring, hole)
        if not problems and not sides:
            return None
        findings.append((problems, sides))
    for problems, sides in findings:
        if not problems:
            noun = "side" if len(sides) == 1 else "sides"
            return f"{kind} ring around its {gates} has no contact on its {', '.join(sides)} {noun}"
    problems = findings[0][0]
    return f"no closed {kind} ring around its {gates}, the enclosing ring has its tap {' and '.join(problems)}"


# CELL CHECK

def check_cell(gds):
    """Lines (state, text) for one GDS and the record beside it, state being ok, empty or fail."""
    name = gds.stem
    try:
        layout, top = read_layout(gds)
        name = top.name
        record = read_record(gds.parent / f"{gds.stem}.rings.json")
        if record["cell"] != top.name:
            raise InputError(f"ring record names cell {record['cell']}, the GDS top cell is {top.name}")
        if record["kit"] not in KIT_NAMES:
            raise InputError(f"ring record kit '{record['kit']}' is unknown, not one of {', '.join(KIT_NAMES)}")
        kit = get_kit(record["kit"])
        if not record["groups"]:
            return [("empty", f"ring ok {name}: no ringed group in its record")]
        shapes = Shapes(layout, top, kit)
    except (InputError, KitError) as error:
        return [("fail", f"ring FAIL {name}: {error}")]

    lines = []
    for group in record["groups"]:
        problem = check_group(shapes, group)
        if problem:
            lines.append(("fail", f"ring FAIL {name} {group['name']}: {problem}"))
        else:
            lines.append(("ok", f"ring ok {name} {group['name']} {group['ring']}"))
    return lines


def main(argv=None):
    parser = Usage(prog="python3 -m kutla.ringcheck",
                   description="Check that every ringed device group of a cell sits in its closed guard ring.")
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files, each with <stem>.rings.json beside it")
    parser.add_argument("--list", type=Path, dest="listing", help="file of cell names, one a line, beside their GDS")
    try:
        args = parser.parse_args(argv)
        paths = cell_paths(args.gds, args.listing)
    except InputError as error:
        print(f"ringcheck: error: {error}", file=sys.stderr)
        return 2

    cells = groups = failed = 0
    for gds in paths:
        cells += 1
        for state, text in check_cell(gds):
            print(text)
            failed += state == "fail"
            groups += state == "ok"
    verdict = "FAIL" if failed else "PASS"
    print(f"ring check {verdict}: {cells} cells, {groups} groups ok, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
