from dataclasses import dataclass, field

import klayout.db as db

from kutla.kits import KitError
from kutla.prim import degeneration, fet, mirror, pair
from kutla.prim.cell import Device, Group, Port, Ring, new_cell
from kutla.prim.draw import label, rect

NAME = "lf7_ota"
PORTS = ("vdd", "vss", "inp", "inn", "o1", "o2", "o3", "o4", "ictl", "ibias", "vcm")
BULK = {"nfet": "vss", "pfet": "vdd"}

# Nets of the p side and their images on the n side. Every other net is shared.
SIDES = {"inp": "inn", "dp": "dn", "sa": "sb", "g1": "g2", "o1": "o4", "o2": "o3",
         "c1": "c4", "c2": "c3", "ta1": "ta2", "tb1": "tb2"}
MIRROR = {**SIDES, **{right: left for left, right in SIDES.items()}}


@dataclass(frozen=True)
class Block:
    name: str
    primitive: str        # fet, pair, degeneration or mirror
    kind: str             # nfet or pfet
    w: float              # um, of one finger or unit
    l: float
    options: dict         # the primitive's own arguments
    nets: dict            # primitive port -> OTA net; the p side's for a sided block
    sided: bool = False   # drawn once per side, the n side as the mirror image
    devices: str = ""     # schematic devices that it draws, the n side's after a bar


# DEVICE GROUPS
# Placed bottom to top in this order, which keeps the spines of the signal nets short.
# Every total W and every L is the schematic's. Finger widths differ from it only where a
# common-centroid row needs even unit counts, and then by one factor for every device that
# shares the gate, because the models are binned in W and a mirror drawn with two finger
# widths would not keep its ratio.

# A and B an odd number of times each; the mirror image of either is the pattern with A and B exchanged
ODD_9 = "ABBA" * 2 + "AB" + "BAAB" * 2
ODD_13 = "ABBA" * 3 + "AB" + "BAAB" * 3

GROUPS = (
    Block("fold_a", "pair", "pfet", 2, 1, dict(units=13, pattern=ODD_13, dummies=2, sources="common"),
          dict(da="dp", db="dn", ga="pbf", gb="pbf", s="vdd"), devices="mfp mfn"),
    Block("fold_b", "pair", "pfet", 2, 1, dict(units=13, pattern=ODD_13, dummies=2, sources="common"),
          dict(da="dp", db="dn", ga="pbf", gb="pbf", s="vdd"), devices="mfp mfn"),
    Block("control_source", "mirror", "pfet", 2, 2, dict(ratio="1:1:1", units=6, outputs=2),
          dict(dref="pc", dout1="g1", dout2="g2", s="vdd"), devices="mcd mc1 mc2"),
    Block("follower", "fet", "nfet", 0.5, 1, dict(fingers=1),
          dict(d="g1", g="g1", s="sa"), sided=True, devices="mq1 | mq2"),
    Block("input_a", "pair", "nfet", 4, 0.15, dict(units=2, pattern="ABBA", dummies=2, sources="split"),
          dict(da="dp", db="dn", ga="inp", gb="inn", sa="sa", sb="sb"), devices="m1 m2"),
    Block("degeneration", "degeneration", "nfet", 1.75, 1, dict(units=1),
          dict(sa="sa", sb="sb", g="g1"), sided=True, devices="mr1 | mr2"),
    Block("input_b", "pair", "nfet", 4, 0.15, dict(units=2, pattern="ABBA", dummies=2, sources="split"),
          dict(da="dp", db="dn", ga="inp", gb="inn", sa="sa", sb="sb"), devices="m3 m4"),
    Block("control", "mirror", "nfet", 0.5, 2, dict(ratio="4:1:1:1", units=14, outputs=3),
          dict(dref="ictl", dout1="sa", dout2="sb", dout3="pc", s="vss"), devices="mc mca mcb mcp"),
    Block("tail_a", "pair", "nfet", 2, 2, dict(units=9, pattern=ODD_9, dummies=2, sources="common"),
          dict(da="sa", db="sb", ga="ibias", gb="ibias", s="vss"), devices="mta mtb"),
    Block("tail_b", "pair", "nfet", 2, 2, dict(units=9, pattern=ODD_9, dummies=2, sources="common"),
          dict(da="sa", db="sb", ga="ibias", gb="ibias", s="vss"), devices="mta mtb"),
    Block("bias", "pair", "nfet", 2, 2, dict(units=1, pattern="AB", dummies=2, sources="common"),
          dict(da="pbf", db="pbo", ga="ibias", gb="ibias", s="vss"), devices="mbf mbo"),
    Block("bias_diode", "fet", "nfet", 2, 2, dict(fingers=2),
          dict(d="ibias", g="ibias", s="vss"), devices="mb"),
    Block("cascode_bias", "fet", "nfet", 0.5, 4, dict(fingers=1),
          dict(d="vcas", g="vcas", s="vss"), devices="mnc"),
    Block("mirror", "mirror", "nfet", 1.25, 0.35, dict(ratio="2:3:3", units=16, outputs=2),
          dict(dref="dp", dout1="c1", dout2="c2", s="vss"), sided=True, devices="mdp mo1 mo2 | mdn mo4 mo3"),
    Block("trim_b", "mirror", "nfet", 1, 1, dict(ratio="1:4:4", units=9, outputs=2),
          dict(dref="yb", dout1="c2", dout2="c3", s="vss"), devices="sdb trb1 trb2"),
    Block("trim_a", "mirror", "nfet", 1, 1, dict(ratio="1:4:4", units=9, outputs=2),
          dict(dref="ya", dout1="c1", dout2="c4", s="vss"), devices="sda tra1 tra2"),
    Block("cascode", "pair", "nfet", 5, 0.35, dict(units=2, pattern="ABBA", dummies=2, sources="split"),
          dict(da="o1", db="o2", ga="vcas", gb="vcas", sa="c1", sb="c2"), sided=True, devices="mk1 mk2 | mk4 mk3"),
    Block("cmpair_b", "pair", "nfet", 2, 1, dict(units=2, pattern="ABBA", dummies=2, sources="common"),
          dict(da="vdd", db="yb", ga="o2", gb="vcm", s="tb1"), sided=True, devices="ssb1 srb1 | ssb2 srb2"),
    Block("cmtail", "pair", "nfet", 0.8, 2, dict(units=1, pattern="AB", dummies=2, sources="common"),
          dict(da="ta1", db="tb1", ga="ibias", gb="ibias", s="vss"), sided=True, devices="sta1 stb1 | sta2 stb2"),
    Block("cmpair_a", "pair", "nfet", 2, 1, dict(units=2, pattern="ABBA", dummies=2, sources="common"),
          dict(da="vdd", db="ya", ga="o1", gb="vcm", s="ta1"), sided=True, devices="ssa1 sra1 | ssa2 sra2"),
    Block("source_a", "pair", "pfet", 2, 1, dict(units=13, pattern=ODD_13, dummies=2, sources="common"),
          dict(da="o1", db="o4", ga="pbo", gb="pbo", s="vdd"), devices="mp1 mp4"),
    Block("source_b", "pair", "pfet", 2, 1, dict(units=13, pattern=ODD_13, dummies=2, sources="common"),
          dict(da="o2", db="o3", ga="pbo", gb="pbo", s="vdd"), devices="mp2 mp3"),
    Block("cm_source", "pair", "pfet", 1.6, 1, dict(units=1, pattern="AB", dummies=2, sources="common"),
          dict(da="ya", db="yb", ga="pbf", gb="pbf", s="vdd"), devices="sfa sfb"),
    Block("fold_bias", "pair", "pfet", 2, 1, dict(units=1, pattern="AB", dummies=2, sources="common"),
          dict(da="pbf", db="vcas", ga="pbf", gb="pbf", s="vdd"), devices="mpf mpc"),
    Block("source_bias", "fet", "pfet", 2, 1, dict(fingers=1),
          dict(d="pbo", g="pbo", s="vdd"), devices="mpo"),
)

# PLACEMENT AND ROUTING, um
BAND_GAP = 1.0            # between the rings of neighbouring bands, and of the two sides of a band
WELL_GAP = 2.5            # between an NMOS band and a PMOS band
CHANNEL_GAP = 1.5         # between the widest band and the first spine
SPINE_WIDTH = 0.4
SUPPLY_WIDTH = 2.0        # vdd and vss spines
SPINE_SPACE = 0.4         # m3.3cd's value, so that no spine needs to know its neighbour's width
SUPPLIES = ("vss", "vdd")
RING_VIA_PITCH = 1.0


@dataclass
class Placed:
    block: Block
    side: str             # c (centre), l or r
    cell: object          # the primitive's Cell
    trans: db.Trans
    nets: dict            # primitive port -> OTA net

    @property
    def tag(self):
        return self.block.name if self.side == "c" else f"{self.block.name}_{self.side}"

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

def mirrored(nets):
    return {port: MIRROR.get(net, net) for port, net in nets.items()}


def build_primitive(kit, block, name):
    options = dict(block.options)
    if block.primitive == "fet":
        return fet(kit, block.kind, block.w, block.l, options.pop("fingers"), name=name)
    if block.primitive == "pair":
        return pair(kit, block.w, block.l, kind=block.kind, name=name, **options)
    if block.primitive == "degeneration":
        return degeneration(kit, block.kind, block.w, block.l, options.pop("units"), name=name)
    if block.primitive == "mirror":
        ring = "p" if block.kind == "nfet" else "n"
        return mirror(kit, block.kind, w=block.w, l=block.l, ring=ring, name=name, **options)
    raise KitError(f"block {block.name}: unknown primitive '{block.primitive}'")


def check_table(groups):
    names = [block.name for block in groups]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"the OTA table repeats the block {', '.join(repeated)}")
    used = {net for block in groups for net in block.nets.values()} | set(BULK.values())
    used |= {MIRROR.get(net, net) for block in groups if block.sided for net in block.nets.values()}
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise KitError(f"the OTA table reaches no device from port {' '.join(missing)}")


# PLACEMENT

def place_bands(kit, groups):
    """Every block as one band, bottom to top: a centre block on the axis x = 0, a sided
    block as its p side left of the axis and the mirror image right of it."""
    dbu = kit.dbu
    gap = round(BAND_GAP / dbu)
    placed = []
    y = 0
    previous = None
    for block in groups:
        if previous is not None and previous != block.kind:
            y += round(WELL_GAP / dbu) - gap
        previous = block.kind
        cell = build_primitive(kit, block, f"{NAME}_{block.name}")
        nets = dict(block.nets)
        for port in cell.port_names:
            nets.setdefault(port, BULK[block.kind])
        unknown = [port for port in block.nets if port not in cell.port_names]
        if unknown:
            raise KitError(f"block {block.name}: the {block.primitive} has no port {' '.join(unknown)}")
        box = cell.top.bbox()
        dy = y - box.bottom
        if block.sided:
            dx = -gap // 2 - box.right
            dx -= dx % 10
            placed.append(Placed(block, "l", cell, db.Trans(dx, dy), nets))
            placed.append(Placed(block, "r", cell, db.Trans(db.Vector(-dx, dy)) * db.Trans(db.Trans.M90), mirrored(nets)))
        else:
            dx = -(box.left + box.right) // 2
            dx -= dx % 10
            placed.append(Placed(block, "c", cell, db.Trans(dx, dy), nets))
        y = y + box.height() + gap
    return placed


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


def draw_nwell(top, placed):
    """One n-well over each run of PMOS bands, so that the wells of neighbouring rings merge."""
    runs = []
    previous = None
    for part in placed:
        if part.block.kind == "pfet":
            if previous != "pfet":
                runs.append(part.box)
            else:
                runs[-1] += part.box
        previous = part.block.kind
    for box in runs:
        rect(top, "nwell", box.left, box.bottom, box.right, box.top)


# TRACKS

def natural_side(net):
    if net in SIDES:
        return ("l",)
    if net in MIRROR:
        return ("r",)
    return ("l", "r")


def ring_tracks(top, part):
    """Second-metal tracks over the bottom side of each ring of a part, with via1 down
    to the ring's first metal, for its bulk net."""
    kit = top.kit
    tracks = []
    via = kit.nm("via1_size")
    height = via + 2 * kit.nm("m2_enclose_via1")
    pitch = round(RING_VIA_PITCH / kit.dbu)
    for ring in part.cell.rings:
        inner = ring.inner
        centre = inner.bottom - ring.width // 2
        box = db.Box(inner.left - ring.width, centre - height // 2, inner.right + ring.width, centre + height // 2)
        box = box.transformed(part.trans)
        rect(top, "m2", box.left, box.bottom, box.right, box.top)
        x = box.left + 300
        while x + via + 300 <= box.right:
            rect(top, "via1", x, centre_y(box) - via // 2, x + via, centre_y(box) - via // 2 + via)
            x += pitch
        tracks.append(Track(BULK[part.block.kind], box, ()))
    return tracks


def centre_y(box):
    return (box.bottom + box.top) // 2


def part_tracks(top, part):
    tracks = []
    for port in part.cell.ports:
        if port.role != "m2":
            continue
        tracks.append(Track(part.nets[port.name], port.box.transformed(part.trans), ()))
    tracks += ring_tracks(top, part)
    for track in tracks:
        track.sides = (part.side,) if part.side != "c" else natural_side(track.net)
    return tracks


# SPINES

def spine_order(placed, tracks_by_part):
    order = []
    for part in placed:
        for track in tracks_by_part[part.tag]:
            if track.net not in order and track.net not in SUPPLIES:
                order.append(track.net)
    return order + [net for net in SUPPLIES if any(track.net == net for tracks in tracks_by_part.values()
                                                    for track in tracks)]


def lay_spines(kit, placed, tracks_by_part):
    """Spines of each channel, the p side's left of the bands and the n side's right
    of them at mirrored places."""
    dbu = kit.dbu
    wanted = {}
    for part in placed:
        for track in tracks_by_part[part.tag]:
            sides = wanted.setdefault(track.net, set())
            sides.update(track.sides)
    # a centre track runs to every channel that holds its net, which joins them
    for part in placed:
        if part.side == "c":
            for track in tracks_by_part[part.tag]:
                track.sides = tuple(sorted(wanted[track.net]))

    half = max(max(-part.box.left, part.box.right) for part in placed)
    edge = half + round(CHANNEL_GAP / dbu)
    spines = {}
    position = {}
    order = spine_order(placed, tracks_by_part)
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


# CELL

def ota(kit, groups=GROUPS):
    if kit.name != "sky130":
        raise KitError(f"{NAME} is not built yet on {kit.name}; only sky130 has its schematic and sizes")
    check_table(groups)
    top = new_cell(kit, NAME)

    # BANDS
    placed = place_bands(kit, groups)
    for part in placed:
        copy_shapes(top, part)
    draw_nwell(top, placed)

    # TRACKS TO THE SPINES
    tracks_by_part = {part.tag: part_tracks(top, part) for part in placed}
    spines = lay_spines(kit, placed, tracks_by_part)
    joined = set()
    for part in placed:
        for track in tracks_by_part[part.tag]:
            route_track(top, track, spines)
            if part.side == "c" and len(track.sides) == 2:
                joined.add(track.net)
    join_spines(top, spines, joined)
    boxes = draw_spines(top, spines)

    # PORTS
    for net in PORTS:
        key = (net, "l") if (net, "l") in boxes else (net, "r")
        if key not in boxes:
            raise KitError(f"port {net} has no spine")
        label(top, "m3", boxes[key], net)
        top.ports.append(Port(net, "m3", boxes[key]))

    # DEVICES AND RINGS
    for part in placed:
        for device in part.cell.devices:
            terminals = tuple(part.nets.get(net, BULK[part.block.kind]) for net in device.terminals)
            top.devices.append(Device(f"{part.tag}_{device.name}", device.model, terminals, device.w, device.l,
                                      group=part.tag))
        for group in part.cell.groups:
            top.groups.append(Group(part.tag, group.ring, [box.transformed(part.trans) for box in group.gates]))
        for ring in part.cell.rings:
            top.rings.append(Ring(ring.kind, BULK[part.block.kind], ring.inner.transformed(part.trans),
                                  ring.width, part.tag))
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
