import json
import math
from dataclasses import dataclass
from pathlib import Path

from kutla.kits import KitError, get_kit
from kutla.prim import caparray, mirror
from kutla.prim.cell import new_cell
from kutla.prim.mos import arrange, draw_row, ordered_ports, renumber

DATA = Path(__file__).resolve().parent / "data"
NODES = tuple(f"n{k}" for k in range(1, 8))
LEAST_UNITS = 4           # whole units of one side of a node
OTAS = 11
KEYS = {"kit", "unit_ff", "unit_side_um", "nodes", "lead_w_um"}
OPTIONAL_KEYS = {"note", "refusals", "mim_ff", "predicted"}

# MIRROR BANKS
# One bank copies the control current to the OTAs' ictl diodes, a second one the bias
# current to their ibias diodes. L sets the output mismatch and W the diode's gate
# voltage at ss_cold_low (design note "lf7 on SKY130", Mirror banks).
BANK = dict(kind="pfet", w=24, l=3, units=2 * (OTAS + 1), ring="n", outputs=OTAS,
            ratio=":".join(["1"] * (OTAS + 1)))
BIAS_INPUT = dict(kind="nfet", w=4, l=4, units=4, ring="p", ratio="1:1")

# LEAD DEVICES
# An NMOS in triode between each side's bottom plate and vss gives every integrator the
# phase lead that offsets the lag of the OTA's gm.
LEAD_KIND = "nfet"
LEAD_L = 0.15             # um
LEAD_FINGER_MAX = 2.0     # um

# SCHEMATIC PORT ORDERS
# The xschem schematic of lf7 instantiates these cells by port position.
PORTS = {
    **{f"lf7_c{k}{side}": ("c1", "bot") for k in range(1, 8) for side in "pn"},
    **{f"lf7_l{k}": ("dp", "dn", "g", "s", "b") for k in range(1, 8)},
    "lf7_bank": ("dref", *(f"dout{k}" for k in range(1, OTAS + 1)), "s", "b"),
    "lf7_ibn": ("dref", "dout", "s", "b"),
}


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    path: Path
    kit: str
    unit_ff: float
    unit_side_um: float
    nodes: dict           # node -> units per side
    lead_w_um: dict       # node -> total W of one side's lead device


def default_record(kit_name):
    return DATA / f"lf7_{kit_name}_capacitors.json"


# CAPACITOR RECORD

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def node_problems(table):
    missing = [node for node in NODES if node not in table]
    unknown = sorted(set(table) - set(NODES))
    return ([f"no node {', '.join(missing)}"] if missing else []) + ([f"unknown node {', '.join(unknown)}"] if unknown else [])


def read_record(path, kit_name):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"there is no capacitor record {path} (kutla lf7 size writes it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"can't read the capacitor record {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"the capacitor record {path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise RecordError(f"the capacitor record {path} is not a JSON object")

    missing = sorted(KEYS - record.keys())
    unknown = sorted(record.keys() - KEYS - OPTIONAL_KEYS)
    if missing or unknown:
        problems = ([f"no {', '.join(missing)}"] if missing else []) + ([f"unknown {', '.join(unknown)}"] if unknown else [])
        raise RecordError(f"{path}: {' and '.join(problems)}")
    if record["kit"] != kit_name:
        raise RecordError(f"{path} is the record of kit {record['kit']!r}, not {kit_name}")
    refusals = record.get("refusals", [])
    if not isinstance(refusals, list) or not all(isinstance(reason, str) for reason in refusals):
        raise RecordError(f"{path}: refusals is {refusals!r}, not a list of the sizing's reasons")
    for key in ("unit_ff", "unit_side_um"):
        if not is_number(record[key]) or record[key] <= 0:
            raise RecordError(f"{path}: {key} is {record[key]!r}, not a positive number")

    nodes = record["nodes"]
    if not isinstance(nodes, dict):
        raise RecordError(f"{path}: nodes is {nodes!r}, not an object of units per side by node")
    problems = node_problems(nodes)
    if problems:
        raise RecordError(f"{path}: {' and '.join(problems)}")
    for node in NODES:
        weight = nodes[node]
        # A list or text would stand for several trims or a weight we don't read.
        if not is_number(weight):
            raise RecordError(f"{path}: {node} is {weight!r}, not one number of units per side "
                              "(whole units and at most one fractional trim)")
        if weight < LEAST_UNITS:
            raise RecordError(f"{path}: {node} has {weight:g} units per side, fewer than {LEAST_UNITS}")

    widths = record["lead_w_um"]
    if not isinstance(widths, dict):
        raise RecordError(f"{path}: lead_w_um is {widths!r}, not an object of lead device W in um by node")
    problems = node_problems(widths)
    if problems:
        raise RecordError(f"{path}: lead_w_um has {' and '.join(problems)}")
    least = get_kit(kit_name).w_range[0]
    for node in NODES:
        width = widths[node]
        if not is_number(width):
            raise RecordError(f"{path}: lead_w_um of {node} is {width!r}, not a W in um")
        if width < least - 1e-9:
            raise RecordError(f"{path}: lead_w_um of {node} is {width:g} um, below the least W of {kit_name} "
                              f"({least:g} um)")
    return Record(path, record["kit"], float(record["unit_ff"]), float(record["unit_side_um"]),
                  {node: float(nodes[node]) for node in NODES}, {node: float(widths[node]) for node in NODES})


# CELLS

def check_ports(cell):
    wanted = PORTS[cell.name]
    if tuple(cell.port_names) != wanted:
        raise KitError(f"{cell.name} has ports {' '.join(cell.port_names)}, but the lf7 schematic "
                       f"connects {' '.join(wanted)}")
    return cell


def arrays(kit, record):
    found = []
    for k, node in enumerate(NODES, 1):
        weight = record.nodes[node]
        for side in "pn":
            name = f"lf7_c{k}{side}"
            try:
                cell = caparray(kit, record.unit_ff, [weight], dummy_ring=True, name=name)
            except KitError as error:
                raise KitError(f"{name} ({node}, {weight:g} units per side): {error}") from None
            found.append(check_ports(cell))
    return found


def lead_fingers(kit, w):
    """Fingers and finger width in um of a lead device of about w um in all.

    The finger width is w over the fingers snapped up to the grid, which keeps the finger
    count of the W that it gives.
    """
    least, most = kit.w_range
    grid = kit.rule("grid")
    if not is_number(w):
        raise KitError(f"a lead device W must be a number of um, not {w!r}")
    if w < least - 1e-9:
        raise KitError(f"W {w:g} um is below the kit's least W of {least:g} um")
    if w > most + 1e-9:
        raise KitError(f"W {w:g} um is above the kit's greatest W of {most:g} um")
    fingers = math.ceil(w / LEAD_FINGER_MAX - 1e-9)
    width = math.ceil(w / fingers / grid - 1e-6) * grid
    return fingers, round(width, 6)


def lead_sequence(fingers):
    """Fingers of the p side (A) and the n side (B) in one row: AB, ABBA, ABBAAB and on."""
    return [letter for index in range(fingers) for letter in ("AB" if index % 2 == 0 else "BA")]


def lead(kit, k, w):
    """Lead devices of both sides of node k, W um each, in one row inside a p ring."""
    name = f"lf7_l{k}"
    try:
        fingers, width = lead_fingers(kit, w)
        # A record's W is drawn as it stands, never snapped.
        if abs(fingers * width - w) > 1e-6:
            raise KitError(f"W over {fingers} gives fingers of {w / fingers:.6g} um, off the {kit.rule('grid'):g} um "
                           f"grid (the nearest W above is {fingers * width:g} um)")
    except KitError as error:
        raise KitError(f"{name} ({NODES[k - 1]}, lead W {w:g} um): {error}") from None
    cell = new_cell(kit, name)
    nets = {"A": ("dp", "g", "s"), "B": ("dn", "g", "s")}
    islands = arrange(lead_sequence(fingers), nets)
    row = draw_row(cell, LEAD_KIND, width, LEAD_L, islands, ["s", "dp", "dn"], ["g"], ring="p")
    cell.devices = renumber(row.devices)
    cell.ports = ordered_ports(row.ports, PORTS[name])
    return check_ports(cell)


def leads(kit, record):
    return [lead(kit, k, record.lead_w_um[node]) for k, node in enumerate(NODES, 1)]


def banks(kit):
    return [check_ports(mirror(kit, name="lf7_bank", **BANK)),
            check_ports(mirror(kit, name="lf7_ibn", **BIAS_INPUT))]


def cells(kit, record):
    if kit.name != "sky130":
        raise KitError(f"the lf7 cells are not built yet on {kit.name}; only sky130 has its bank sizes")
    return arrays(kit, record) + leads(kit, record) + banks(kit)
