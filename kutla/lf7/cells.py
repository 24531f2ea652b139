import json
import math
from dataclasses import dataclass
from pathlib import Path

from kutla.kits import KitError
from kutla.prim import caparray, mirror

DATA = Path(__file__).resolve().parent / "data"
NODES = tuple(f"n{k}" for k in range(1, 8))
LEAST_UNITS = 4           # whole units of one side of a node
OTAS = 11
KEYS = {"kit", "unit_ff", "unit_side_um", "nodes"}
OPTIONAL_KEYS = {"note", "refusals", "mim_ff", "predicted"}

# MIRROR BANKS
# One bank copies the control current to the OTAs' ictl diodes, a second one the bias
# current to their ibias diodes. L sets the output mismatch and W the diode's gate
# voltage at ss_cold_low (design note "lf7 on SKY130", Mirror banks).
BANK = dict(kind="pfet", w=24, l=3, units=2 * (OTAS + 1), ring="n", outputs=OTAS,
            ratio=":".join(["1"] * (OTAS + 1)))
BIAS_INPUT = dict(kind="nfet", w=4, l=4, units=4, ring="p", ratio="1:1")

# SCHEMATIC PORT ORDERS
# The xschem schematic of lf7 instantiates these cells by port position.
PORTS = {
    **{f"lf7_c{k}": ("c1", "c2", "bot") for k in range(1, 8)},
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


def default_record(kit_name):
    return DATA / f"lf7_{kit_name}_capacitors.json"


# CAPACITOR RECORD

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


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
    missing = [node for node in NODES if node not in nodes]
    unknown = sorted(set(nodes) - set(NODES))
    if missing or unknown:
        problems = ([f"no node {', '.join(missing)}"] if missing else []) + ([f"unknown node {', '.join(unknown)}"] if unknown else [])
        raise RecordError(f"{path}: {' and '.join(problems)}")
    for node in NODES:
        weight = nodes[node]
        # A list or text would stand for several trims or a weight we don't read.
        if not is_number(weight):
            raise RecordError(f"{path}: {node} is {weight!r}, not one number of units per side "
                              "(whole units and at most one fractional trim)")
        if weight < LEAST_UNITS:
            raise RecordError(f"{path}: {node} has {weight:g} units per side, fewer than {LEAST_UNITS}")
    return Record(path, record["kit"], float(record["unit_ff"]), float(record["unit_side_um"]),
                  {node: float(nodes[node]) for node in NODES})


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
        try:
            cell = caparray(kit, record.unit_ff, [weight, weight], dummy_ring=True, name=f"lf7_c{k}")
        except KitError as error:
            raise KitError(f"lf7_c{k} ({node}, {weight:g} units per side): {error}") from None
        found.append(check_ports(cell))
    return found


def banks(kit):
    return [check_ports(mirror(kit, name="lf7_bank", **BANK)),
            check_ports(mirror(kit, name="lf7_ibn", **BIAS_INPUT))]


def cells(kit, record):
    if kit.name != "sky130":
        raise KitError(f"the lf7 cells are not built yet on {kit.name}; only sky130 has its bank sizes")
    return arrays(kit, record) + banks(kit)
