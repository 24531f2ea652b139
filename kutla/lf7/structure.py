from dataclasses import dataclass

NODES = tuple(f"n{k}" for k in range(1, 8))
OUTPUTS = ("lp", "out")
SPARE = "spare"


@dataclass(frozen=True)
class Output:
    """One differential output pair of a unit OTA.

    Pair 1 is o1/o4 and pair 2 is o2/o3. Sign +1 puts the first terminal of the
    pair on the p side of the node, -1 crosses the pair over. A spare pair has
    sign 0: both terminals are tied to one idle node and carry no signal.
    """
    pair: int
    node: str
    sign: int


@dataclass(frozen=True)
class Ota:
    name: str
    reads: str
    outputs: tuple


def _ota(name, reads, first, second):
    return Ota(name, reads, (Output(1, *first), Output(2, *second)))


# FILTER STRUCTURE
# Every loop of the leap-frog chain is negative: forward outputs add, feedback
# outputs subtract. The boosted output is +2 unit outputs from n5 and -5 from n7.
TABLE = (
    _ota("g1", "n1", ("n2", +1), ("n1", -1)),
    _ota("g2", "n2", ("n3", +1), ("n1", -1)),
    _ota("g3", "n3", ("n4", +1), ("n2", -1)),
    _ota("g4", "n4", ("n5", +1), ("n3", -1)),
    _ota("g5", "n5", ("n6", +1), ("n4", -1)),
    _ota("g6", "n6", ("n7", +1), ("n5", -1)),
    _ota("g7", "n7", ("n6", -1), ("lp", +1)),
    _ota("ga5", "n5", ("out", +1), ("out", +1)),
    _ota("ga7a", "n7", ("out", -1), ("out", -1)),
    _ota("ga7b", "n7", ("out", -1), ("out", -1)),
    _ota("ga7c", "n7", ("out", -1), (SPARE, 0)),
)

INPUT_NODE = "n1"


def summation(table=TABLE, output="out"):
    """Signed unit-output count from each node into an output, as {node: count}."""
    counts = {}
    for ota in table:
        for item in ota.outputs:
            if item.node == output:
                counts[ota.reads] = counts.get(ota.reads, 0) + item.sign
    return counts


def drivers(table=TABLE):
    """Output pairs landing on each node, as {node: [(ota, output)]}."""
    found = {node: [] for node in NODES}
    for ota in table:
        for item in ota.outputs:
            if item.node in found:
                found[item.node].append((ota, item))
    return found


def check(table=TABLE):
    """Refuse a table that a filter netlist can't be built from."""
    names = [ota.name for ota in table]
    if len(set(names)) != len(names):
        raise ValueError("structure: an OTA name is used twice")
    known = set(NODES) | set(OUTPUTS) | {SPARE}
    for ota in table:
        if ota.reads not in NODES:
            raise ValueError(f"structure: {ota.name} reads {ota.reads}, which is not a filter node")
        if sorted(item.pair for item in ota.outputs) != [1, 2]:
            raise ValueError(f"structure: {ota.name} must have output pairs 1 and 2")
        for item in ota.outputs:
            if item.node not in known:
                raise ValueError(f"structure: {ota.name} drives unknown node {item.node}")
            if (item.sign == 0) != (item.node == SPARE) or item.sign not in (-1, 0, 1):
                raise ValueError(f"structure: {ota.name} pair {item.pair} has sign {item.sign} on {item.node}")
    read = {ota.reads for ota in table}
    for node, items in drivers(table).items():
        if not items or node not in read:
            raise ValueError(f"structure: {node} is not both driven and read")
    return table
