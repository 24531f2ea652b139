import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from kutla.lf7.otanet import NetlistError, logical_lines, netlist
from kutla.lf7.structure import INPUT_NODE, NODES, OUTPUTS, SPARE, TABLE, check

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "lf7.sch"
NETLIST = ROOT / "build" / "cells" / "lf7.spice"
CELL = "lf7"
PORTS = ("vdd", "vss", "ibias", "inp", "inn", "outp", "outn", "lpp", "lpn", "ictl", "vcm")

# PINS OF THE CELLS PLACED IN LF7
OTA_PINS = ("vdd", "vss", "inp", "inn", "o1", "o2", "o3", "o4", "ictl", "ibias", "vcm")
BANK_OUTPUTS = tuple(f"dout{k}" for k in range(1, 12))     # one per filter OTA
PINS = {
    "lf7_ota": OTA_PINS,
    "lf7_bank": ("dref",) + BANK_OUTPUTS + ("s", "b"),
    "lf7_ibn": ("dref", "dout", "s", "b"),
}
SIDE_PINS = ("c1", "bot")
LEAD_PINS = ("dp", "dn", "g", "s", "b")
PINS.update({f"lf7_c{k}{side}": SIDE_PINS for k in range(1, len(NODES) + 1) for side in "pn"})
PINS.update({f"lf7_l{k}": LEAD_PINS for k in range(1, len(NODES) + 1)})
PAIRS = {1: ("o1", "o4"), 2: ("o2", "o3")}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict      # pin -> net
    line: int


@dataclass(frozen=True)
class Netlist:
    ports: tuple
    instances: dict     # by name, in netlist order
    subckts: dict       # ports of every other subcircuit in the file, by name


def sides(node):
    """Nets of a node's p and n sides."""
    if node == SPARE:
        return SPARE, SPARE
    if node == INPUT_NODE:
        return "inp", "inn"
    return f"{node}p", f"{node}n"


# PARSER

def _instance(line, number):
    name, *fields = line.lower().split()
    if not name.startswith("x"):
        raise ValueError(f"line {number}: {name} is not a subcircuit instance")
    if any("=" in field for field in fields):
        raise ValueError(f"line {number}: {name} carries parameters, which no cell of lf7 takes")
    if not fields:
        raise ValueError(f"line {number}: {name} has no nets and no cell")
    *nets, cell = fields
    pins = PINS.get(cell)
    if pins is None:
        raise ValueError(f"line {number}: {name} places {cell}, which is not a cell of lf7")
    if len(nets) != len(pins):
        raise ValueError(f"line {number}: {name} has {len(nets)} nets, {cell} has {len(pins)} pins")
    return Instance(name=name, cell=cell, nets=dict(zip(pins, nets)), line=number)


def read(text):
    """The lf7 subcircuit of an xschem netlist, and the ports of any other subcircuit beside it."""
    ports, instances, subckts = None, {}, {}
    current = None
    for number, line in logical_lines(text):
        fields = line.lower().split()
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"line {number}: .subckt inside .subckt {current}")
            if len(fields) < 2 or any("=" in field for field in fields):
                raise ValueError(f"line {number}: can't read the .subckt line")
            current = fields[1]
            if current in subckts or (current == CELL and ports is not None):
                raise ValueError(f"line {number}: a second .subckt {current}")
            if current == CELL:
                ports = tuple(fields[2:])
            else:
                subckts[current] = tuple(fields[2:])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends without .subckt")
            current = None
        elif current is None:
            if keyword != ".end":
                raise ValueError(f"line {number}: {line.split()[0]} outside any subcircuit")
        elif current == CELL:
            instance = _instance(line, number)
            if instance.name in instances:
                raise ValueError(f"line {number}: {instance.name} appears twice")
            instances[instance.name] = instance
    if current is not None:
        raise ValueError(f"no .ends after .subckt {current}")
    if ports is None:
        raise ValueError(f"no .subckt {CELL} line")
    return Netlist(ports=ports, instances=instances, subckts=subckts)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return path.read_text()


# EXPECTED CONNECTIONS

def _ota_instance(name):
    return f"x{name}"


def expected(table=TABLE):
    """Cell and the nets of every pin with a fixed net, by instance name."""
    wanted = {}
    for ota in table:
        positive, negative = sides(ota.reads)
        nets = {"vdd": "vdd", "vss": "vss", "vcm": "vcm", "inp": positive, "inn": negative}
        for item in ota.outputs:
            first, second = PAIRS[item.pair]
            p, n = sides(item.node)
            nets[first], nets[second] = (n, p) if item.sign < 0 else (p, n)
        wanted[_ota_instance(ota.name)] = ("lf7_ota", nets)

    for k, node in enumerate(NODES, 1):
        p, n = sides(node)
        wanted[f"xc{k}p"] = (f"lf7_c{k}p", {"c1": p, "bot": f"b{k}p"})
        wanted[f"xc{k}n"] = (f"lf7_c{k}n", {"c1": n, "bot": f"b{k}n"})
        wanted[f"xl{k}"] = (f"lf7_l{k}", {"dp": f"b{k}p", "dn": f"b{k}n", "g": "vdd", "s": "vss", "b": "vss"})

    wanted["xbctl"] = ("lf7_bank", {"dref": "ictl", "s": "vdd", "b": "vdd"})
    wanted["xbn"] = ("lf7_ibn", {"dref": "ibias", "s": "vss", "b": "vss"})
    wanted["xbbias"] = ("lf7_bank", {"s": "vdd", "b": "vdd"})
    return wanted


def _signed(node, sign):
    return f"{node} {sign:+d}" if sign else f"{node} 0"


def _pair_names():
    """(p net, n net) -> description of the node and sign that pair of nets makes."""
    names = {(SPARE, SPARE): _signed(SPARE, 0)}
    for node in NODES + OUTPUTS:
        p, n = sides(node)
        names[(p, n)] = _signed(node, +1)
        names[(n, p)] = _signed(node, -1)
    return names


# COMPARISON

def _fixed_pins(instance, cell, nets, table, names):
    differences = []
    if instance.cell != cell:
        return [f"{instance.name}: cell {instance.cell}, expected {cell}"]
    got = instance.nets
    if instance.cell == "lf7_ota":
        ota = next(ota for ota in table if _ota_instance(ota.name) == instance.name)
        if (got["inp"], got["inn"]) != (nets["inp"], nets["inn"]):
            differences.append(f"{instance.name}: inputs (inp inn) on {got['inp']} {got['inn']}, "
                               f"the table reads {ota.reads} ({nets['inp']} {nets['inn']})")
        for item in ota.outputs:
            first, second = PAIRS[item.pair]
            actual, wanted = (got[first], got[second]), (nets[first], nets[second])
            if actual != wanted:
                differences.append(
                    f"{instance.name}: pair {item.pair} ({first} {second}) on {' '.join(actual)}, "
                    f"which drives {names.get(actual, 'no node pair')}; the table has "
                    f"{_signed(item.node, item.sign)} ({' '.join(wanted)})")
        skip = {"inp", "inn", "o1", "o2", "o3", "o4"}
    else:
        skip = set()
    for pin, net in nets.items():
        if pin not in skip and got[pin] != net:
            differences.append(f"{instance.name}: {pin} on {got[pin]}, expected {net}")
    return differences


def _users(parsed):
    found = {}
    for instance in parsed.instances.values():
        for pin, net in instance.nets.items():
            found.setdefault(net, []).append((instance.name, pin))
    return found


def _label(users):
    return ", ".join(f"{name} {pin}" for name, pin in users) or "nothing else"


def _bank(parsed, users, bank, pin, otas, public):
    """Every OTA's pin on one output of the bank of its own, and every output on one OTA."""
    differences = []
    source = parsed.instances.get(bank)
    if source is None or source.cell != "lf7_bank":
        return differences
    for output in BANK_OUTPUTS:
        net = source.nets[output]
        others = [user for user in users[net] if user != (bank, output)]
        if net in public:
            differences.append(f"{bank}: {output} on {net}, which is a port or a filter net")
        elif not others:
            differences.append(f"{bank}: {output} ({net}) is left open")
        elif len(others) > 1 or others[0][1] != pin or others[0][0] not in otas:
            differences.append(f"{bank}: {output} ({net}) feeds {_label(others)}, expected one OTA's {pin}")
    for name in otas:
        instance = parsed.instances.get(name)
        if instance is None or instance.cell != "lf7_ota":
            continue
        net = instance.nets[pin]
        outputs = [other for other in users[net] if other[0] == bank and other[1] in BANK_OUTPUTS]
        if not outputs:
            differences.append(f"{name}: {pin} ({net}) is fed by no output of {bank}")
    return differences


def _mirror_link(parsed, users, public):
    source, sink = parsed.instances.get("xbn"), parsed.instances.get("xbbias")
    if source is None or sink is None or source.cell != "lf7_ibn" or sink.cell != "lf7_bank":
        return []
    net = source.nets["dout"]
    others = [user for user in users[net] if user != ("xbn", "dout")]
    if net in public or others != [("xbbias", "dref")]:
        return [f"xbn: dout ({net}) feeds {_label(others)}, expected xbbias dref alone"]
    return []


def compare(netlist_text, table=TABLE):
    """Differences between the lf7 subcircuit of an xschem netlist and the structure table."""
    check(table)
    parsed = read(netlist_text)
    differences = []
    if parsed.ports != PORTS:
        differences.append(f"ports {' '.join(parsed.ports)}, expected {' '.join(PORTS)}")
    for cell, ports in parsed.subckts.items():
        if cell in PINS and ports != PINS[cell]:
            differences.append(f"subcircuit {cell}: ports {' '.join(ports)}, expected {' '.join(PINS[cell])}")

    wanted = expected(table)
    for name in wanted:
        if name not in parsed.instances:
            differences.append(f"{name}: missing from the netlist")
    for name in parsed.instances:
        if name not in wanted:
            differences.append(f"{name}: not in the table")

    names = _pair_names()
    for name, (cell, nets) in wanted.items():
        if name in parsed.instances:
            differences += _fixed_pins(parsed.instances[name], cell, nets, table, names)

    # MIRRORED CURRENTS
    public = set(PORTS) | {net for _, nets in wanted.values() for net in nets.values()}
    users = _users(parsed)
    otas = [_ota_instance(ota.name) for ota in table]
    differences += _bank(parsed, users, "xbctl", "ictl", otas, public)
    differences += _bank(parsed, users, "xbbias", "ibias", otas, public)
    differences += _mirror_link(parsed, users, public)
    return differences


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.schematic",
                                     description="Compare the xschem netlist of lf7 with the structure table.")
    parser.add_argument("source", nargs="?", default=str(NETLIST),
                        help="the netlist, or a .sch schematic to netlist first")
    parser.add_argument("--out", default="build/cells", help="folder of the netlist made from a schematic")
    args = parser.parse_args(argv)
    try:
        path = Path(args.source)
        if path.suffix == ".sch":
            path = netlist(path, args.out)
        differences = compare(read_netlist(path))
    except (NetlistError, ValueError, OSError) as error:
        print(f"schematic: error: {error}", file=sys.stderr)
        return 1
    for difference in differences:
        print(difference)
    if differences:
        print(f"{path}: {len(differences)} differences from the structure table")
        return 1
    print(f"{path} matches the structure table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
