from dataclasses import dataclass, field

import klayout.db as db

from kutla.kits import KitError
from kutla.prim.cell import Device, Group, Port, Ring, new_cell
from kutla.prim.draw import label, rect
from kutla.prim.guardring import draw_ring, ring_width
from kutla.prim.mos import BULK as ROW_BULK, arrange, check_size, draw_row

NAME = "lf7_ota"
PORTS = ("vdd", "vss", "inp", "inn", "o1", "o2", "o3", "o4", "ictl", "ibias", "vcm")
BULK = {"nfet": "vss", "pfet": "vdd"}

# Nets of the p side and their images on the n side. Every other net is shared.
SIDES = {"inp": "inn", "dp": "dn", "sa": "sb", "g1": "g2", "o1": "o4", "o2": "o3",
         "c1": "c4", "c2": "c3", "ep": "en", "ta1": "ta2", "tb1": "tb2"}
MIRROR = {**SIDES, **{right: left for left, right in SIDES.items()}}


@dataclass(frozen=True)
class Row:
    name: str
    kind: str             # nfet or pfet
    w: float              # um, of one finger
    l: float
    sequence: str         # one letter a finger, left to right; - is a shorted dummy
    devices: dict         # letter -> (schematic device, drain, gate, source)
    band: int             # place from the bottom; the mirror rows meet at the two regions' common edge


# ROWS
# Every W and L is the schematic's, and every device is drawn in fingers of the schematic's W,
# because the models are binned in W and a mirror drawn with two finger widths would not keep
# its ratio. The NMOS rows lie in one p ring and the PMOS rows in one n ring; tap columns at
# the row ends and in its breaks hold every diffusion within the latch-up distance.
ROWS = (
    Row("tail_a", "nfet", 2, 2, "-M" + "ABBA" * 2 + "AB" + "BAAB" * 2 + "F-",
        dict(M=("mb", "ibias", "ibias", "vss"), A=("mta", "sa", "ibias", "vss"),
             B=("mtb", "sb", "ibias", "vss"), F=("mbf", "pbf", "ibias", "vss")), 0),
    Row("tail_b", "nfet", 2, 2, "-M" + "BAAB" * 2 + "BA" + "ABBA" * 2 + "-",
        dict(M=("mb", "ibias", "ibias", "vss"), A=("mta", "sa", "ibias", "vss"),
             B=("mtb", "sb", "ibias", "vss")), 1),
    Row("control_a", "nfet", 1, 2, "-CsCCACCPCAvCCAC-",
        dict(C=("mc", "ictl", "ictl", "vss"), A=("mca", "sa", "ictl", "vss"), P=("mcp", "pc", "ictl", "vss"),
             s=("sta1", "ta1", "ibias", "vss"), v=("stb2", "tb2", "ibias", "vss")), 2),
    Row("control_b", "nfet", 1, 2, "-CtCCBCCCBuCCBC-",
        dict(C=("mc", "ictl", "ictl", "vss"), B=("mcb", "sb", "ictl", "vss"),
             t=("sta2", "ta2", "ibias", "vss"), u=("stb1", "tb1", "ibias", "vss")), 3),
    Row("cascode_bias", "nfet", 0.5, 4, "-N-", dict(N=("mnc", "vcas", "vcas", "vss")), 4),
    Row("shift", "nfet", 0.42, 2, "-QR-", dict(Q=("mq1", "g1", "g1", "sa"), R=("mq2", "g2", "g2", "sb")), 5),
    Row("input", "nfet", 5, 0.15, "-ABEC-",
        dict(A=("m1", "dp", "inp", "sa"), C=("m3", "dp", "inp", "sa"), B=("m2", "dn", "inn", "sb"),
             E=("m4", "dn", "inn", "sb")), 11),
    Row("clamp", "nfet", 1, 0.15, "-XY-", dict(X=("mxa", "dp", "vcm", "sa"), Y=("mxb", "dn", "vcm", "sb")), 10),
    Row("degeneration", "nfet", 1.65, 1, "-RS-", dict(R=("mr1", "sa", "g1", "sb"), S=("mr2", "sa", "g2", "sb")), 6),
    Row("trim", "nfet", 1, 1, "-" + "dDqQeEtTuU" * 2 + "eEtTuU" * 2 + "tTuU-",
        dict(d=("sda", "ysa", "ysa", "vss"), D=("sdb", "ysb", "ysb", "vss"),
             q=("sqa", "yra", "yra", "vss"), Q=("sqb", "yrb", "yrb", "vss"),
             e=("sea", "za", "ysa", "vss"), E=("seb", "zb", "ysb", "vss"),
             t=("tra1", "c1", "yra", "vss"), T=("trb1", "c2", "yrb", "vss"),
             u=("tra2", "c4", "yra", "vss"), U=("trb2", "c3", "yrb", "vss")), 7),
    Row("sense", "nfet", 2, 0.5, "-aAbBcCdD-",
        dict(a=("ssa1", "ysa", "o1", "ta1"), A=("sra1", "yra", "vcm", "ta1"), b=("ssa2", "ysa", "o4", "ta2"),
             B=("sra2", "yra", "vcm", "ta2"), c=("ssb1", "ysb", "o2", "tb1"), C=("srb1", "yrb", "vcm", "tb1"),
             d=("ssb2", "ysb", "o3", "tb2"), D=("srb2", "yrb", "vcm", "tb2")), 8),
    Row("cascode", "nfet", 5, 0.35, "-abdccdba-",
        dict(a=("mk1", "o1", "vcas", "c1"), b=("mk2", "o2", "vcas", "c2"), c=("mk3", "o3", "vcas", "c3"),
             d=("mk4", "o4", "vcas", "c4")), 9),
    Row("mirror_p", "nfet", 2, 0.28, "-bacebacebacea-",
        dict(a=("mdp", "dp", "dp", "vss"), b=("mo1", "c1", "dp", "vss"), c=("mo2", "c2", "dp", "vss"),
             e=("mep", "ep", "dp", "vss")), 12),
    Row("mirror_n", "nfet", 2, 0.28, "-AECABECABECAB-",
        dict(A=("mdn", "dn", "dn", "vss"), B=("mo4", "c4", "dn", "vss"), C=("mo3", "c3", "dn", "vss"),
             E=("men", "en", "dn", "vss")), 13),
    Row("source_n", "pfet", 1.3, 0.65, "-" + "epq" * 6 + "-",
        dict(e=("mde", "en", "en", "vdd"), p=("mp1", "o1", "en", "vdd"), q=("mp2", "o2", "en", "vdd")), 14),
    Row("trim_source", "pfet", 1.2, 0.6, "-ztTuUZZUuTtz-",
        dict(z=("sza", "za", "za", "vdd"), t=("tpa1", "o1", "za", "vdd"), u=("tpa2", "o4", "za", "vdd"),
             Z=("szb", "zb", "zb", "vdd"), T=("tpb1", "o2", "zb", "vdd"), U=("tpb2", "o3", "zb", "vdd")), 15),
    Row("source_p", "pfet", 1.3, 0.65, "-" + "fPQ" * 6 + "-",
        dict(f=("mdf", "ep", "ep", "vdd"), P=("mp4", "o4", "ep", "vdd"), Q=("mp3", "o3", "ep", "vdd")), 16),
    Row("fold_p", "pfet", 2, 1, "-" + "P" * 13 + "abc" + "P" * 13 + "-",
        dict(P=("mfp", "dp", "pbf", "vdd"), a=("mpf", "pbf", "pbf", "vdd"), b=("sfa", "yra", "pbf", "vdd"),
             c=("sga", "ysa", "pbf", "vdd")), 17),
    Row("fold_n", "pfet", 2, 1, "-" + "N" * 13 + "xyz" + "N" * 13 + "-",
        dict(N=("mfn", "dn", "pbf", "vdd"), x=("mpc", "vcas", "pbf", "vdd"), y=("sfb", "yrb", "pbf", "vdd"),
             z=("sgb", "ysb", "pbf", "vdd")), 18),
    Row("control_source", "pfet", 4, 2, "-acabcac-",
        dict(a=("mc1", "g1", "pc", "vdd"), b=("mcd", "pc", "pc", "vdd"), c=("mc2", "g2", "pc", "vdd")), 19),
)

# PLACEMENT AND ROUTING, um
DUMMY = "-"
BAND_GAP = 1.0            # between neighbouring rows
RING_MARGIN = 1.0         # between the rows and the inner edge of their region's ring
WELL_GAP = 2.5            # between the outer edges of the p ring and the n ring
CHANNEL_GAP = 1.5         # between the widest band and the first spine
SPINE_WIDTH = 0.4
SUPPLY_WIDTH = 2.0        # vdd and vss spines
SPINE_SPACE = 0.4         # m3.3cd's value, so that no spine needs to know its neighbour's width
SPINE_MARGIN = 1.0        # between a spine over the rows and the ends of the tracks it takes
PORT_CLEARANCE = 1.2      # more between the spine of a port and any other, against coupling from the nodes
SUPPLIES = ("vss", "vdd")
RING_VIA_PITCH = 1.0


@dataclass
class Placed:
    row: Row
    cell: object          # the row's own Cell
    trans: db.Trans
    nets: dict            # row net -> OTA net

    @property
    def tag(self):
        return self.row.name

    @property
    def box(self):
        return self.cell.top.bbox().transformed(self.trans)


@dataclass
class Track:
    net: str
    box: db.Box           # m2, top-cell dbu
    sides: tuple          # channels it runs to, l, r or both


@dataclass
class Spine:
    net: str
    side: str
    x: int                # centre, dbu
    width: int
    vias: list = field(default_factory=list)    # y of every via2 row on it


# TABLE

def row_nets(row):
    """Source and drain nets of a row, and its gate nets, in order of first use."""
    bottom, top = [], []
    for letter in row.sequence:
        if letter == DUMMY:
            continue
        _, drain, gate, source = row.devices[letter]
        for net, nets in ((source, bottom), (drain, bottom), (gate, top)):
            if net not in nets:
                nets.append(net)
    return bottom, top


def check_table(rows):
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"the OTA table repeats the row {', '.join(repeated)}")
    for row in rows:
        unknown = sorted(set(row.sequence) - set(row.devices) - {DUMMY})
        if unknown:
            raise KitError(f"row {row.name}: no device for the letters {' '.join(unknown)}")
        unused = sorted(set(row.devices) - set(row.sequence))
        if unused:
            raise KitError(f"row {row.name}: the letters {' '.join(unused)} are not placed")
        if DUMMY in row.devices:
            raise KitError(f"row {row.name}: the letter {DUMMY} is kept for dummies")
    used = {net for row in rows for device in row.devices.values() for net in device[1:]} | set(BULK.values())
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise KitError(f"the OTA table reaches no device from port {' '.join(missing)}")


def build_row(kit, row):
    check_size(kit, row.w, row.l)
    cell = new_cell(kit, f"{NAME}_{row.name}")
    nets = {letter: device[1:] for letter, device in row.devices.items()}
    nets[DUMMY] = (ROW_BULK, ROW_BULK, ROW_BULK)
    islands = arrange(list(row.sequence), nets)
    bottom, top = row_nets(row)
    if DUMMY in row.sequence:
        bottom.append(ROW_BULK)
        top.append(ROW_BULK)
    drawn = draw_row(cell, row.kind, row.w, row.l, islands, bottom, top, ring=None, taps=True)
    names = {letter: device[0] for letter, device in row.devices.items()}
    counts = {}
    for device in drawn.devices:
        letter = device.name.rstrip("0123456789")
        counts[letter] = counts.get(letter, 0) + 1
        device.name = f"{names[letter]}_{counts[letter]}" if letter != DUMMY else f"dummy_{counts[letter]}"
    cell.devices = drawn.devices
    cell.ports = drawn.ports
    cell.groups = [Group(row.name, "p" if row.kind == "nfet" else "n", drawn.gates)]
    return cell


# PLACEMENT

def place_rows(kit, rows):
    """The rows of each band side by side, centred on x = 0, and the bands bottom to top,
    the PMOS bands above the NMOS ones with room for both rings between them."""
    dbu = kit.dbu
    gap = round(BAND_GAP / dbu)
    ring_room = ring_width(kit) + round((RING_MARGIN + WELL_GAP) / dbu) + ring_width(kit) + round(RING_MARGIN / dbu)
    placed = []
    y = 0
    previous = None
    for band in sorted({row.band for row in rows}):
        members = [row for row in rows if row.band == band]
        kinds = {row.kind for row in members}
        if len(kinds) > 1:
            raise KitError(f"band {band} mixes NMOS and PMOS rows")
        kind = kinds.pop()
        if previous == "nfet" and kind == "pfet":
            y += ring_room - gap
        elif previous == "pfet" and kind == "nfet":
            raise KitError("an NMOS band lies above a PMOS band; the NMOS rows must come first")
        previous = kind
        cells = [build_row(kit, row) for row in members]
        width = sum(cell.top.bbox().width() for cell in cells) + gap * (len(cells) - 1)
        x = -width // 2
        height = 0
        for row, cell in zip(members, cells):
            box = cell.top.bbox()
            dx, dy = x - box.left, y - box.bottom
            dx -= dx % 10
            nets = {net: net for port in cell.ports for net in [port.name]}
            nets[ROW_BULK] = BULK[row.kind]
            placed.append(Placed(row, cell, db.Trans(dx, dy), nets))
            x += box.width() + gap
            height = max(height, box.height())
        y += height + gap
    return placed


def region_rings(top, placed):
    """One p ring around the NMOS rows and one n ring, in its n-well, around the PMOS rows."""
    kit = top.kit
    margin = round(RING_MARGIN / kit.dbu)
    step = 2 * kit.nm("grid")
    rings = []
    for kind, ring in (("nfet", "p"), ("pfet", "n")):
        boxes = [part.box for part in placed if part.row.kind == kind]
        if not boxes:
            continue
        inner = boxes[0]
        for box in boxes[1:]:
            inner += box
        inner = inner.enlarged(margin, margin)
        inner = db.Box(inner.left // step * step, inner.bottom // step * step,
                       -(-inner.right // step) * step, -(-inner.top // step) * step)
        found, _ = draw_ring(top, ring, inner, BULK[kind], group=kind)
        rings.append(found)
        gates = [gate.transformed(part.trans) for part in placed if part.row.kind == kind
                 for group in part.cell.groups for gate in group.gates]
        top.groups.append(Group(kind, ring, gates))

    # The ring's own pin label would name a second vss or vdd port; the spines carry the ports.
    for info in kit.pin_layers["m1"].values():
        shapes = top.top.shapes(top.layout.layer(*info))
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)
    return rings


def copy_shapes(top, part):
    """Flatten a primitive into the top cell, leaving out its pins and labels."""
    kit = top.kit
    skipped = {layer for pins in kit.pin_layers.values() for layer in pins.values()}
    source = part.cell.layout
    for index in source.layer_indexes():
        info = source.get_info(index)
        if (info.layer, info.datatype) in skipped:
            continue
        target = top.top.shapes(top.layout.layer(info.layer, info.datatype))
        for shape in source.cell(part.cell.top.cell_index()).shapes(index).each():
            if not shape.is_text():
                target.insert(shape, part.trans)


# TRACKS

def natural_side(net):
    """The channel of a net: the p side's left, the n side's right, a supply both, and any
    other shared net left, so that the two sides' spines keep mirrored places."""
    if net in SIDES:
        return ("l",)
    if net in MIRROR:
        return ("r",)
    if net in SUPPLIES:
        return ("l", "r")
    return ("l",)


def ring_tracks(top, rings):
    """Second-metal tracks over the bottom side of each region ring, with via1 down to the
    ring's first metal, for its bulk net."""
    kit = top.kit
    tracks = []
    via = kit.nm("via1_size")
    height = via + 2 * kit.nm("m2_enclose_via1")
    pitch = round(RING_VIA_PITCH / kit.dbu)
    for ring in rings:
        inner = ring.inner
        centre = inner.bottom - ring.width // 2
        box = db.Box(inner.left - ring.width, centre - height // 2, inner.right + ring.width, centre + height // 2)
        rect(top, "m2", box.left, box.bottom, box.right, box.top)
        x = box.left + 300
        while x + via + 300 <= box.right:
            rect(top, "via1", x, centre_y(box) - via // 2, x + via, centre_y(box) - via // 2 + via)
            x += pitch
        tracks.append(Track(ring.net, box, natural_side(ring.net)))
    return tracks


def centre_y(box):
    return (box.bottom + box.top) // 2


def part_tracks(part):
    tracks = []
    for port in part.cell.ports:
        if port.role != "m2":
            continue
        net = part.nets[port.name]
        tracks.append(Track(net, port.box.transformed(part.trans), natural_side(net)))
    return tracks


# SPINES

def spine_order(tracks_by_part):
    """Every channel net in the order of the rows, the supplies outermost."""
    order = []
    for tracks in tracks_by_part.values():
        for track in tracks:
            if track.net not in order and track.net not in SUPPLIES:
                order.append(track.net)
    return order + [net for net in SUPPLIES if any(track.net == net for tracks in tracks_by_part.values()
                                                    for track in tracks)]


def lay_spines(kit, placed, tracks_by_part):
    """Spines of each channel, the p side's left of the bands and the n side's right
    of them at mirrored places."""
    dbu = kit.dbu
    wanted = {}
    for tracks in tracks_by_part.values():
        for track in tracks:
            sides = wanted.setdefault(track.net, set())
            sides.update(track.sides)
    # a track runs to every channel that holds its net, which joins them
    for tracks in tracks_by_part.values():
        for track in tracks:
            track.sides = tuple(sorted(wanted[track.net]))

    boxes = [part.box for part in placed] + [track.box for tracks in tracks_by_part.values() for track in tracks]
    half = max(max(-box.left, box.right) for box in boxes)
    edge = half + round(CHANNEL_GAP / dbu)
    spines = {}
    position = {}
    order = spine_order(tracks_by_part)
    # The n side's spine of a net takes the place of its image's spine on the p side.
    wanted_left = [net for net in order if "l" in wanted[net]]
    wanted_right = [MIRROR.get(net, net) for net in order if "r" in wanted[net]]
    for net in dict.fromkeys(wanted_left + wanted_right):
        width = round((SUPPLY_WIDTH if net in SUPPLIES else SPINE_WIDTH) / dbu)
        offset = edge + width // 2
        position[net] = offset - offset % 10
        edge += width + round(SPINE_SPACE / dbu)
    for net in order:
        width = round((SUPPLY_WIDTH if net in SUPPLIES else SPINE_WIDTH) / dbu)
        for side in sorted(wanted[net]):
            x = -position[net] if side == "l" else position[MIRROR.get(net, net)]
            spines[(net, side)] = Spine(net, side, x, width)
    return spines


def cut_row(top, role, spine, y, enclose):
    """As many cuts of a via role as fit across a spine at height y; returns their left edge and span."""
    kit = top.kit
    via = kit.nm(f"{role}_size")
    space = kit.nm(f"{role}_space")
    inside = spine.width - 2 * enclose
    count = max(1, (inside - via) // (via + space) + 1)
    used = count * via + (count - 1) * space
    left = spine.x - used // 2
    left -= left % 10
    for k in range(count):
        x = left + k * (via + space)
        rect(top, role, x, y - via // 2, x + via, y - via // 2 + via)
    return left, used


def via2_row(top, spine, y):
    """Via2 across a spine at height y, with the second-metal pad that holds them."""
    kit = top.kit
    via = kit.nm("via2_size")
    left, used = cut_row(top, "via2", spine, y, kit.nm("m3_enclose_via2"))
    enclose_one = kit.nm("m2_enclose_via2_one")
    enclose = kit.nm("m2_enclose_via2")
    rect(top, "m2", left - enclose_one, y - via // 2 - enclose, left + used + enclose_one, y - via // 2 + via + enclose)
    spine.vias.append(y)
    return left - enclose_one, left + used + enclose_one


def route_track(top, track, spines):
    for side in track.sides:
        spine = spines[(track.net, side)]
        y = centre_y(track.box)
        low, high = via2_row(top, spine, y)
        if side == "l" and low < track.box.left:
            rect(top, "m2", low, track.box.bottom, track.box.left, track.box.top)
        if side == "r" and high > track.box.right:
            rect(top, "m2", track.box.right, track.box.bottom, high, track.box.top)


def join_spines(top, spines, joined):
    """A fourth-metal strap across the bands between the two spines of a net that no
    centre track joins already, at the height of one of its own via2 rows."""
    kit = top.kit
    width = max(kit.nm("m4_width"), kit.nm("via3_size") + 2 * kit.nm("m4_enclose_via3"))
    width += width % 10
    pitch = width + kit.nm("m4_space") + 100
    taken = []
    for net in sorted({spine.net for spine in spines.values()}):
        if net in joined or (net, "l") not in spines or (net, "r") not in spines:
            continue
        left, right = spines[(net, "l")], spines[(net, "r")]
        heights = sorted(left.vias)
        middle = heights[len(heights) // 2]
        free = [y for y in sorted(set(heights), key=lambda y: abs(y - middle))
                if all(abs(y - other) >= pitch for other in taken)]
        if not free:
            raise KitError(f"no height is free for the strap that joins the two spines of {net}")
        y = free[0]
        taken.append(y)
        rect(top, "m4", left.x - left.width // 2, y - width // 2, right.x + right.width // 2, y - width // 2 + width)
        for spine in (left, right):
            via3_row(top, spine, y)


def via3_row(top, spine, y):
    cut_row(top, "via3", spine, y, top.kit.nm("m3_enclose_via3_one"))


def draw_spines(top, spines):
    kit = top.kit
    reach = kit.nm("via2_size") // 2 + kit.nm("m3_enclose_via2") + 50
    shortest = max(round(kit.rule("m3_min_area") / (spine.width * kit.dbu) / kit.dbu) for spine in spines.values()) + 200
    boxes = {}
    for key, spine in spines.items():
        low, high = min(spine.vias) - reach, max(spine.vias) + reach
        if high - low < shortest:
            middle = (low + high) // 2
            low, high = middle - shortest // 2, middle + shortest // 2
        low -= low % 10
        high += -high % 10
        boxes[key] = rect(top, "m3", spine.x - spine.width // 2, low, spine.x - spine.width // 2 + spine.width, high)
    return boxes


def overlay_spines(kit, tracks_by_part):
    """A third-metal spine for every signal net that has more than one track or is a port,
    placed over the rows, where its tracks need the least second metal to reach it. A
    p-side net lies left of the axis and its image at the mirrored place; spines whose
    heights overlap keep one pitch apart, and more next to a port. The ports are placed
    first. A net that finds no place is returned apart, to be taken to the channels."""
    dbu = kit.dbu
    width = round(SPINE_WIDTH / dbu)
    pitch = width + round(SPINE_SPACE / dbu)
    margin = round(SPINE_MARGIN / dbu)
    clear = round(PORT_CLEARANCE / dbu)
    reach = kit.nm("via2_size") // 2 + kit.nm("m3_enclose_via2") + 50 + round(SPINE_SPACE / dbu)
    by_net = {}
    for tracks in tracks_by_part.values():
        for track in tracks:
            if track.net not in SUPPLIES:
                by_net.setdefault(track.net, []).append(track)
    wanted = [net for net, tracks in by_net.items() if len(tracks) > 1 or net in PORTS]

    def heights(net):
        centres = [centre_y(track.box) for track in by_net[net]]
        return min(centres) - reach, max(centres) + reach

    def reach_cost(net, x):
        return sum(max(0, track.box.left + margin - x, x - track.box.right + margin) for track in by_net[net])

    everything = [track.box for tracks in by_net.values() for track in tracks]
    left_edge = min(box.left for box in everything) + margin
    right_edge = max(box.right for box in everything) - margin
    taken = []
    spines = {}
    unplaced = []

    def free(x, low, high, net):
        return all(abs(x - other) >= pitch + (clear if net in PORTS or other_net in PORTS else 0)
                   or high <= bottom or low >= top for other, bottom, top, other_net in taken)

    order = sorted((net for net in wanted if net not in MIRROR or net in SIDES),
                   key=lambda net: (net not in PORTS, heights(net)[0] - heights(net)[1], net))
    for net in order:
        low, high = heights(net)
        image = SIDES.get(net)
        right = right_edge
        if image is not None:
            if image not in by_net:
                raise KitError(f"net {net} has no image {image} among the tracks")
            image_low, image_high = heights(image)
            low, high = min(low, image_low), max(high, image_high)
            right = -pitch // 2

        def cost(x):
            return reach_cost(net, x) + (reach_cost(image, -x) if image is not None else 0)

        candidates = sorted(range(left_edge - left_edge % 10, right + 1, 10), key=lambda x: (cost(x), abs(x)))
        for x in candidates:
            if free(x, low, high, net) and (image is None or free(-x, low, high, image)):
                break
        else:
            unplaced.append(net)
            continue
        taken.append((x, low, high, net))
        spines[(net, "o")] = Spine(net, "o", x, width)
        if image is not None:
            taken.append((-x, low, high, image))
            spines[(image, "o")] = Spine(image, "o", -x, width)
    return spines, by_net, unplaced


def reach_spine(top, track, spine):
    """Via2 from a track to a spine over the rows, with the track drawn on to the spine
    where the spine lies beyond its end."""
    y = centre_y(track.box)
    low, high = via2_row(top, spine, y)
    if low < track.box.left:
        rect(top, "m2", low, track.box.bottom, track.box.left, track.box.top)
    if high > track.box.right:
        rect(top, "m2", track.box.right, track.box.bottom, high, track.box.top)


# CELL

def ota(kit, rows=ROWS):
    if kit.name != "sky130":
        raise KitError(f"{NAME} is not built yet on {kit.name}; only sky130 has its schematic and sizes")
    check_table(rows)
    top = new_cell(kit, NAME)

    # ROWS AND RINGS
    placed = place_rows(kit, rows)
    for part in placed:
        copy_shapes(top, part)
    rings = region_rings(top, placed)

    # SIGNAL SPINES OVER THE ROWS
    tracks_by_part = {part.tag: part_tracks(part) for part in placed}
    tracks_by_part["rings"] = ring_tracks(top, rings)
    signal, by_net, unplaced = overlay_spines(kit, tracks_by_part)
    for (net, _), spine in signal.items():
        for track in by_net[net]:
            reach_spine(top, track, spine)
    boxes = draw_spines(top, signal)

    # SUPPLIES, AND NETS WITH NO PLACE OVER THE ROWS, TO THE CHANNELS
    channel = set(SUPPLIES) | {net for name in unplaced for net in (name, MIRROR.get(name, name))}
    channel_tracks = {tag: [track for track in tracks if track.net in channel] for tag, tracks in tracks_by_part.items()}
    spines = lay_spines(kit, placed, channel_tracks)
    joined = set()
    for tracks in channel_tracks.values():
        for track in tracks:
            route_track(top, track, spines)
            if len(track.sides) == 2:
                joined.add(track.net)
    join_spines(top, spines, joined)
    boxes.update(draw_spines(top, spines))

    # PORTS
    for net in PORTS:
        key = next((key for key in ((net, "o"), (net, "l"), (net, "r")) if key in boxes), None)
        if key is None:
            raise KitError(f"port {net} has no spine")
        label(top, "m3", boxes[key], net)
        top.ports.append(Port(net, "m3", boxes[key]))

    # DEVICES
    for part in placed:
        for device in part.cell.devices:
            terminals = tuple(part.nets.get(net, BULK[part.row.kind]) for net in device.terminals)
            top.devices.append(Device(f"{part.tag}_{device.name}", device.model, terminals, device.w, device.l,
                                      group=part.row.kind))
    return top


# SCHEMATIC COMPARISON

def connection_classes(devices):
    """Total W of each connection class (model, gate, bulk, L and the unordered pair of
    drain and source), so that parallel devices count as one. A shorted device, whose
    drain, gate and source are one net, is left out, as LVS drops it."""
    classes = {}
    for model, drain, gate, source, bulk, w, l in devices:
        if drain == gate == source:
            continue
        key = (model, gate, bulk, round(l, 4), tuple(sorted((drain, source))))
        classes[key] = classes.get(key, 0.0) + w
    return classes


def layout_devices(cell):
    return [(device.model, *device.terminals, device.w, device.l) for device in cell.devices]


def schematic_devices(text):
    from kutla.lf7.otanet import read_subckt

    subckt = read_subckt(text)
    return subckt.ports, [(device.model, *device.nets, device.w * device.m, device.l)
                          for device in subckt.devices.values()]


def differences(cell, schematic_text, tolerance=0.01):
    """What the generator's cell draws otherwise than the schematic: ports, and device
    connections with their total W within a relative tolerance."""
    ports, devices = schematic_devices(schematic_text)
    found = []
    if tuple(cell.port_names) != tuple(ports):
        found.append(f"ports {' '.join(cell.port_names)}, schematic {' '.join(ports)}")
    drawn, wanted = connection_classes(layout_devices(cell)), connection_classes(devices)

    def name(key):
        model, gate, bulk, l, (one, other) = key
        return f"{model} {one}/{other} gate {gate} bulk {bulk} L={l:g}"

    for key in sorted(wanted.keys() - drawn.keys()):
        found.append(f"{name(key)}: W={wanted[key]:g} in the schematic, not drawn")
    for key in sorted(drawn.keys() - wanted.keys()):
        found.append(f"{name(key)}: W={drawn[key]:g} drawn, not in the schematic")
    for key in sorted(drawn.keys() & wanted.keys()):
        if abs(drawn[key] - wanted[key]) > tolerance * wanted[key]:
            found.append(f"{name(key)}: W={drawn[key]:g} drawn, {wanted[key]:g} in the schematic")
    return found


def scaling_differences(cell, schematic_text):
    """Devices that share a gate and L (a mirror and its outputs) but whose fingers are
    drawn at different fractions of the schematic's W. The models are binned in W, so
    such a mirror would not keep the schematic's ratio although every total W agrees."""
    def key(model, drain, gate, source, bulk, l):
        return (model, gate, bulk, round(l, 4), tuple(sorted((drain, source))))

    drawn, wanted = {}, {}
    for model, drain, gate, source, bulk, w, l in layout_devices(cell):
        if not drain == gate == source:
            drawn.setdefault(key(model, drain, gate, source, bulk, l), set()).add(round(w, 4))
    from kutla.lf7.otanet import read_subckt
    for device in read_subckt(schematic_text).devices.values():
        wanted.setdefault(key(device.model, *device.nets, device.l), set()).add(round(device.w, 4))

    found = []
    families = {}
    for name in sorted(drawn.keys() & wanted.keys()):
        model, gate, bulk, l, (one, other) = name
        label = f"{model} {one}/{other} gate {gate} L={l:g}"
        if len(drawn[name]) > 1 or len(wanted[name]) > 1:
            found.append(f"{label}: fingers of {', '.join(f'{w:g}' for w in sorted(drawn[name]))} drawn for "
                         f"W={', '.join(f'{w:g}' for w in sorted(wanted[name]))} in the schematic")
            continue
        factor = round(next(iter(drawn[name])) / next(iter(wanted[name])), 4)
        families.setdefault((model, gate, l), {}).setdefault(factor, []).append(f"{one}/{other}")
    for (model, gate, l), factors in sorted(families.items()):
        if len(factors) > 1:
            shown = "; ".join(f"{factor:g} for {', '.join(pairs)}" for factor, pairs in sorted(factors.items()))
            found.append(f"{model} gate {gate} L={l:g}: fingers drawn at {shown} of the schematic's W")
    return found
