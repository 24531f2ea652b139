from dataclasses import dataclass

import klayout.db as db

from kutla.kits import KitError
from kutla.prim.cell import Device, Group, Port, new_cell
from kutla.prim.draw import cuts, label, rect, snap_up, to_dbu, on_grid
from kutla.prim.guardring import draw_ring

KINDS = ("nfet", "pfet")
BULK = "b"


@dataclass
class Finger:
    device: str           # device label such as A, B, M or D (dummy)
    drain: str
    gate: str
    source: str


@dataclass
class Island:
    stripes: list         # net of each source/drain stripe, left to right
    fingers: list         # one Finger per gate, between stripes k and k+1


def check_size(kit, w, l):
    w_lo, w_hi = kit.w_range
    l_lo, l_hi = kit.l_range
    if not (w_lo <= w <= w_hi) or not on_grid(kit, w):
        raise KitError(f"--w must lie from {w_lo} to {w_hi} um on the {kit.rule('grid')} um grid, not {w}")
    if not (l_lo <= l <= l_hi) or not on_grid(kit, l):
        raise KitError(f"--l must lie from {l_lo} to {l_hi} um on the {kit.rule('grid')} um grid, not {l}")


def check_kind(kind):
    if kind not in KINDS:
        raise KitError(f"--kind must be one of {', '.join(KINDS)}, not '{kind}'")


def arrange(sequence, nets):
    """Split a gate sequence into diffusion islands.

    `nets` maps a device label to (drain, gate, source). Neighbouring gates share
    a stripe when its net is a drain or source of both, otherwise the diffusion
    is broken there.
    """
    islands = []
    current = None
    for index, device in enumerate(sequence):
        drain, gate, source = nets[device]
        if current is not None and current.stripes[-1] not in (drain, source):
            current = None
        if current is None:
            following = sequence[index + 1] if index + 1 < len(sequence) else None
            first = source
            if following is not None:
                next_drain, _, next_source = nets[following]
                if source in (next_drain, next_source):
                    first = drain
            current = Island(stripes=[first], fingers=[])
            islands.append(current)
        left = current.stripes[-1]
        right = drain if left == source else source
        current.fingers.append(Finger(device, drain, gate, source))
        current.stripes.append(right)
    return islands


@dataclass
class Row:
    devices: list
    ports: list
    gates: list           # gate boxes, dbu
    taps: list            # tap column boxes, dbu
    bottom: dict          # net -> (y_low, y_high) of its bottom track
    top: dict             # net -> (y_low, y_high) of its top track


class RowGeometry:
    """Derived pitches of one transistor row, in dbu."""

    @staticmethod
    def strap_width(kit):
        """First-metal strap over a stripe, holding its via1 and its local vias or contacts."""
        below = (kit.nm("local_via_size") + 2 * kit.nm("m1_enclose_local_via") if kit.has("local")
                 else kit.nm("contact_size") + 2 * kit.nm("m1_enclose_contact"))
        return max(kit.nm("via1_size") + 2 * kit.nm("m1_enclose_via1"), below)

    @staticmethod
    def well_gap(kit):
        """Diffusion space between a row and its tap columns, where opposite implants meet."""
        enclose = kit.nm("implant_enclose_diff")
        return max(kit.nm("diff_space"), 2 * enclose, enclose + kit.nm("implant_space_opposite_diff")) + 80

    def __init__(self, kit, w, l):
        self.w = to_dbu(kit, w)
        self.l = to_dbu(kit, l)
        contact = kit.nm("contact_size")
        metal = kit.contact_metal
        self.head = max(self.l, contact + 2 * kit.nm("poly_enclose_contact"))
        self.sd = snap_up(kit, max(
            contact + 2 * kit.nm("contact_space_gate"),
            kit.nm("diff_extend_gate"),
            kit.nm("poly_space") + self.head - self.l,
            kit.nm(f"{metal}_space") + kit.nm(f"{metal}_width") - self.l,
            kit.nm("m1_space") + self.strap_width(kit) - self.l,
        ))
        self.pitch = self.l + self.sd
        self.strap = self.strap_width(kit)
        self.track = kit.nm("via1_size") + 2 * kit.nm("m2_enclose_via1")
        self.track_pitch = self.track + max(kit.nm("m2_space"), kit.nm("via1_space")) + 100
        self.gap = self.well_gap(kit)
        # gate contact above the diffusion, clear of the source/drain straps
        self.gate_contact_y = self.w + snap_up(kit, max(
            kit.nm("poly_contact_space_pdiff"),
            2 * kit.nm(f"{metal}_enclose_contact_one") + kit.nm(f"{metal}_space") + 20,
        ))


def tap_width(kit):
    return kit.nm("contact_size") + 2 * kit.nm("tap_enclose_contact_one")


def positions(kit, geo, islands, tap_after=()):
    """Left edges of every stripe and gate of each island, and of the tap columns
    at the ends and after the islands in `tap_after`, in dbu."""
    stripe_x = []
    gate_x = []
    columns = [-geo.gap - tap_width(kit)]
    x = 0
    for index, island in enumerate(islands):
        xs, gs = [], []
        for k in range(len(island.fingers)):
            xs.append(x)
            gs.append(x + geo.sd)
            x += geo.pitch
        xs.append(x)
        stripe_x.append(xs)
        gate_x.append(gs)
        x += geo.sd + geo.gap
        if index in tap_after and index < len(islands) - 1:
            columns.append(x)
            x += tap_width(kit) + geo.gap
    columns.append(x)
    return stripe_x, gate_x, columns


def farthest_from_taps(kit, geo, islands, tap_after=()):
    """Largest distance in dbu from any diffusion of the row to the nearest tap column."""
    stripe_x, _, columns = positions(kit, geo, islands, tap_after)
    width = tap_width(kit)
    spans = [(x, x + width) for x in columns]

    def distance(x):
        return min(max(left - x, x - right, 0) for left, right in spans)

    worst = 0
    for xs in stripe_x:
        left, right = xs[0], xs[-1] + geo.sd
        points = [left, right] + [(a[1] + b[0]) // 2 for a, b in zip(spans, spans[1:])
                                  if left <= (a[1] + b[0]) // 2 <= right]
        worst = max(worst, *(distance(x) for x in points))
    return worst


def draw_row(cell, kind, w, l, islands, bottom_nets, top_nets, ring="auto", opening=None, taps=False, tap_after=()):
    """Draw islands of fingers in one row, with stripes taken down to bottom
    tracks and gates up to top tracks, in second metal; returns the ports.

    `ring` is p, n, auto (the kind that ties the bulk) or None. With `taps`,
    a tap column at each end of the row, and after each island in `tap_after`,
    ties the bulk apart from any ring. A net on both a bottom and a top track
    gets a first-metal jumper at the left end of the row (a diode-connected device)."""
    kit = cell.kit
    geo = RowGeometry(kit, w, l)
    model = kit.model(kind)
    contact = kit.nm("contact_size")
    via = kit.nm("via1_size")
    grid = kit.nm("grid")

    # X POSITIONS
    stripe_x, gate_x, columns = positions(kit, geo, islands, tap_after if taps else ())

    # TRACK Y POSITIONS
    bottom_top = -600
    bottom_track = {net: (bottom_top - geo.track - k * geo.track_pitch, bottom_top - k * geo.track_pitch)
                    for k, net in enumerate(bottom_nets)}
    top_bottom = geo.gate_contact_y + contact + 600
    top_track = {net: (top_bottom + k * geo.track_pitch, top_bottom + geo.track + k * geo.track_pitch)
                 for k, net in enumerate(top_nets)}

    implant = "nplus" if kind == "nfet" else "pplus"
    local = kit.has("local")
    m1_enclose_one = kit.nm("m1_enclose_local_via_one" if local else "m1_enclose_contact_one")
    via_enclose_one = kit.nm("m1_enclose_via1_one")
    x_lo, x_hi = None, None
    npc_lo, npc_hi = None, None
    devices = []
    gate_boxes = []
    counts = {}

    for island, xs, gs in zip(islands, stripe_x, gate_x):
        left, right = xs[0], xs[-1] + geo.sd
        rect(cell, "diff", left, 0, right, geo.w)
        x_lo = left if x_lo is None else min(x_lo, left)
        x_hi = right if x_hi is None else max(x_hi, right)

        # SOURCE AND DRAIN STRIPES
        for net, sx in zip(island.stripes, xs):
            _stripe(cell, geo, sx + geo.sd // 2, bottom_track[net])

        # GATES
        for finger, gx in zip(island.fingers, gs):
            center = gx + geo.l // 2 // grid * grid
            yc = geo.gate_contact_y
            head_half = geo.head // 2
            rect(cell, "poly", gx, -kit.nm("poly_extend_gate") - 20, gx + geo.l, yc - kit.nm("poly_enclose_contact_one"))
            rect(cell, "poly", center - head_half, yc - kit.nm("poly_enclose_contact_one"),
                 center - head_half + geo.head, yc + contact + kit.nm("poly_enclose_contact_one"))
            half = contact // 2
            rect(cell, "contact", center - half, yc, center + half, yc + contact)
            if local:
                li_enclose = kit.nm("local_enclose_contact_one")
                rect(cell, "local", center - half, yc - li_enclose - 20, center + half, yc + contact + li_enclose + 20)
                rect(cell, "local_via", center - half, yc, center + half, yc + kit.nm("local_via_size"))
            track_lo, track_hi = top_track[finger.gate]
            strap_half = geo.strap // 2
            cut = _via(cell, center, (track_lo + track_hi) // 2, via)
            rect(cell, "m1", center - strap_half, yc - m1_enclose_one, center + strap_half, cut.top + via_enclose_one)
            npc_lo = center - half if npc_lo is None else min(npc_lo, center - half)
            npc_hi = center + half if npc_hi is None else max(npc_hi, center + half)

            gate_boxes.append(db.Box(gx, 0, gx + geo.l, geo.w))
            counts[finger.device] = counts.get(finger.device, 0) + 1
            devices.append(Device(name=f"{finger.device}{counts[finger.device]}", model=model,
                                  terminals=(finger.drain, finger.gate, finger.source, BULK),
                                  w=geo.w * kit.dbu, l=geo.l * kit.dbu))

    # NITRIDE POLY CUT OVER GATE CONTACTS
    if kit.has("npc"):
        enclose = kit.nm("npc_enclose_poly_contact")
        yc = geo.gate_contact_y
        rect(cell, "npc", npc_lo - enclose, yc - enclose, npc_hi + enclose, yc + contact + enclose)

    # IMPLANT
    implant_enclose = kit.nm("implant_enclose_diff")
    over_gate = max(implant_enclose, kit.nm("implant_enclose_gate"))     # gates end at the diffusion's edge
    width = tap_width(kit)
    inner = columns[1:-1] if taps else []
    edges = [x_lo] + [x for column in inner for x in (column - geo.gap, column + width + geo.gap)] + [x_hi]
    for left, right in zip(edges[::2], edges[1::2]):
        implant_rect(cell, implant, left - implant_enclose, -over_gate, right + implant_enclose, geo.w + over_gate)

    # TAP COLUMNS
    tap_kind = "p" if kind == "nfet" else "n"
    tap_boxes = []
    if taps:
        for x0 in columns:
            box = rect(cell, "tap", x0, 0, x0 + width, geo.w)
            tap_boxes.append(box)
            implant_rect(cell, "pplus" if tap_kind == "p" else "nplus", x0 - implant_enclose, -implant_enclose,
                         x0 + width + implant_enclose, geo.w + implant_enclose)
            _stripe(cell, geo, x0 + width // 2, bottom_track[BULK])
        x_lo, x_hi = tap_boxes[0].left, tap_boxes[-1].right

    # TRACKS
    ports = []
    jumped = [net for net in top_nets if net in bottom_nets and (net != BULK or ring is None)]
    jumper_x = x_lo - 100 - geo.track_pitch * len(jumped)
    track_left, track_right = x_lo - 100, x_hi + 100
    for nets, tracks in ((bottom_nets, bottom_track), (top_nets, top_track)):
        for net in nets:
            lo, hi = tracks[net]
            left = jumper_x - via // 2 - kit.nm("m2_enclose_via1_one") if net in jumped else track_left
            box = rect(cell, "m2", left, lo, track_right, hi)
            if net != BULK or taps or ring is None:
                ports.append(Port(net, "m2", box))
                label(cell, "m2", box, net)

    # JUMPERS
    for index, net in enumerate(jumped):
        x = jumper_x + index * geo.track_pitch
        low, high = bottom_track[net], top_track[net]
        half = geo.strap // 2
        lower = _via(cell, x, (low[0] + low[1]) // 2, via)
        upper = _via(cell, x, (high[0] + high[1]) // 2, via)
        rect(cell, "m1", x - half, lower.bottom - via_enclose_one, x + half, upper.top + via_enclose_one)

    row = Row(devices, ports, gate_boxes, tap_boxes, bottom_track, top_track)
    if ring is None:
        if kind == "pfet":
            enclose = max(kit.nm("nwell_enclose_pdiff"), kit.nm("nwell_enclose_ntap"))
            rect(cell, "nwell", x_lo - enclose, -enclose, x_hi + enclose, geo.w + enclose)
        return row
    if ring == "auto":
        ring = "p" if kind == "nfet" else "n"
    place_in_ring(cell, ring, row)
    surround(cell, ring, row, opening)
    return row


def place_in_ring(cell, ring, row):
    """Record the row's devices as one group that must sit inside a closed ring of this kind."""
    cell.groups.append(Group(cell.name, ring, row.gates))
    for device in row.devices:
        device.group = cell.name


def surround(cell, ring, row, opening=None):
    """Closed ring around everything drawn so far."""
    kit = cell.kit
    grid = kit.nm("grid")
    implant_enclose = kit.nm("implant_enclose_diff")
    content = cell.top.bbox()
    margin = 300
    inner = content.enlarged(margin, margin)
    if opening is not None:
        width, height = opening
        if width < inner.width() or height < inner.height():
            need = f"{inner.width() * kit.dbu:.2f} x {inner.height() * kit.dbu:.2f}"
            raise KitError(f"the ring opening must be at least {need} um to hold its device")
        center = inner.center()
        inner = db.Box(center.x - width // 2, center.y - height // 2, center.x - width // 2 + width, center.y - height // 2 + height)
    if row.taps:
        # same-kind implants of tap column and ring must keep their spacing
        clear = 2 * implant_enclose + kit.nm("implant_space")
        inner += db.Box(row.taps[0].left, row.taps[0].bottom, row.taps[-1].right, row.taps[-1].top).enlarged(clear, clear)
    step = 2 * grid      # keeps the ring's centre line on grid
    inner = db.Box(inner.left // step * step, inner.bottom // step * step,
                   -(-inner.right // step) * step, -(-inner.top // step) * step)
    ring_info, ring_port = draw_ring(cell, ring, inner, BULK, group=cell.name)
    if not any(port.name == BULK for port in row.ports):
        row.ports.append(ring_port)

    # BULK TRACKS TO THE RING
    width = ring_info.width
    for tracks in (row.bottom, row.top):
        if BULK in tracks:
            lo, hi = tracks[BULK]
            rect(cell, "m2", inner.left - width, lo, inner.right + width, hi)
            for x in (inner.left - width // 2, inner.right + width // 2):
                _via(cell, x, (lo + hi) // 2, kit.nm("via1_size"))


def _stripe(cell, geo, center, track):
    """Contacted source, drain or tap stripe strapped down to its bottom track."""
    kit = cell.kit
    contact = kit.nm("contact_size")
    enclose_one = kit.nm("diff_enclose_contact_one")
    half = contact // 2
    column = db.Box(center - half, enclose_one, center + half, geo.w - enclose_one)
    ys = _column(kit, column, contact, kit.nm("contact_space"))
    for box in ys:
        rect(cell, "contact", box.left, box.bottom, box.right, box.top)
    if kit.has("local"):
        # contacts to local interconnect, local vias up to first metal
        local_via = kit.nm("local_via_size")
        li_enclose = kit.nm("local_enclose_contact_one")
        via_column = db.Box(center - half, enclose_one, center + half, geo.w - kit.nm("m1_enclose_local_via_one"))
        vias = _column(kit, via_column, local_via, kit.nm("local_via_space"))
        for box in vias:
            rect(cell, "local_via", box.left, box.bottom, box.right, box.top)
        rect(cell, "local", center - half, min(ys[0].bottom - li_enclose, vias[0].bottom),
             center + half, max(ys[-1].top + li_enclose, vias[-1].top))
    track_lo, track_hi = track
    strap_half = geo.strap // 2
    cut = _via(cell, center, (track_lo + track_hi) // 2, kit.nm("via1_size"))
    rect(cell, "m1", center - strap_half, cut.bottom - kit.nm("m1_enclose_via1_one"), center + strap_half, geo.w)


def implant_rect(cell, role, x0, y0, x1, y1):
    """An implant box, where the kit draws that implant; a kit may imply one implant
    by the absence of the other (SG13G2's N+ Activ is Activ without pSD)."""
    if cell.kit.has(role):
        return rect(cell, role, x0, y0, x1, y1)
    return None


def _column(kit, box, size, space):
    """Cuts of one size stacked along a column box."""
    span = box.top - box.bottom
    count = max(1, (span - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    grid = kit.nm("grid")
    start = box.bottom + (span - used) // 2 // grid * grid
    return [db.Box(box.left, start + k * (size + space), box.right, start + k * (size + space) + size)
            for k in range(count)]


def _via(cell, x, y, size):
    half = size // 2
    grid = cell.kit.nm("grid")
    x0 = (x - half) // grid * grid
    y0 = (y - half) // grid * grid
    return rect(cell, "via1", x0, y0, x0 + size, y0 + size)


def size_tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# PRIMITIVES

def check_count(value, option, low, high):
    if not isinstance(value, int) or not low <= value <= high:
        raise KitError(f"{option} must be a whole number from {low} to {high}, not {value}")


def _single_row(cell, kind, w, l, count, label, terminals, ports, **options):
    """Fingers of one device in a row; terminals are its drain, gate and source nets."""
    drain, gate, source = terminals
    islands = arrange([label] * count, {label: terminals})
    row = draw_row(cell, kind, w, l, islands, [source, drain], [gate], **options)
    cell.devices = row.devices
    cell.ports = ordered_ports(row.ports, ports)
    return cell


def fet(kit, kind, w, l, fingers, name=None):
    check_kind(kind)
    check_size(kit, w, l)
    check_count(fingers, "--fingers", 1, 64)
    cell = new_cell(kit, name or f"fet_{kind}_w{size_tag(w)}_l{size_tag(l)}_f{fingers}")
    return _single_row(cell, kind, w, l, fingers, "M", ("d", "g", "s"), ["d", "g", "s", "b"])


PATTERN_LETTERS = set("AB")
SOURCES = ("common", "split")


def pair_sequence(pattern, units):
    if not pattern or set(pattern) - PATTERN_LETTERS:
        raise KitError(f"--pattern must hold only the letters A and B, not '{pattern}'")
    count_a, count_b = pattern.count("A"), pattern.count("B")
    if count_a != count_b:
        raise KitError(f"--pattern must hold as many A as B, not '{pattern}'")
    check_count(units, "--units", 1, 64)
    if units % count_a:
        raise KitError(f"--pattern {pattern} does not fit --units {units}: units must be a multiple of {count_a}")
    return list(pattern * (units // count_a))


def pair(kit, w, l, units, pattern, dummies, sources="common", kind="nfet", name=None):
    check_kind(kind)
    check_size(kit, w, l)
    sequence = pair_sequence(pattern, units)
    check_count(dummies, "--dummies", 0, 8)
    if sources not in SOURCES:
        raise KitError(f"--sources must be one of {', '.join(SOURCES)}, not '{sources}'")
    cell = new_cell(kit, name or f"pair_{kind}_w{size_tag(w)}_l{size_tag(l)}_u{units}_{pattern.lower()}_d{dummies}_{sources}")
    if sources == "common":
        nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
        bottom = ["s", "da", "db"]
        order = ["da", "db", "ga", "gb", "s", "b"]
    else:
        nets = {"A": ("da", "ga", "sa"), "B": ("db", "gb", "sb")}
        bottom = ["sa", "sb", "da", "db"]
        order = ["da", "db", "ga", "gb", "sa", "sb", "b"]
    islands = arrange(sequence, nets)
    top = ["ga", "gb"]
    if dummies:
        nets["D"] = (BULK, BULK, BULK)
        dummy = arrange(["D"] * dummies, nets)
        islands = dummy + islands + arrange(["D"] * dummies, nets)
        bottom.append(BULK)
        top.append(BULK)
    row = draw_row(cell, kind, w, l, islands, bottom, top)
    cell.devices = renumber(row.devices)
    cell.ports = ordered_ports(row.ports, order)
    return cell


def guardring(kit, ring, width_um, height_um, name=None):
    """A guard ring of the given opening holding one minimum device of the kind it suits."""
    if ring not in ("p", "n"):
        raise KitError(f"--ring must be one of p, n, not '{ring}'")
    for value, what in ((width_um, "width"), (height_um, "height")):
        if not 2.0 <= value <= 200.0 or not on_grid(kit, value):
            raise KitError(f"--{what} must lie from 2 to 200 um on the {kit.rule('grid')} um grid, not {value}")
    kind = "nfet" if ring == "p" else "pfet"
    w, l = kit.w_range[0], kit.l_range[0]
    cell = new_cell(kit, name or f"ring_{ring}_{size_tag(width_um)}x{size_tag(height_um)}")
    opening = (to_dbu(kit, width_um), to_dbu(kit, height_um))
    return _single_row(cell, kind, w, l, 1, "M", ("d", "g", "s"), ["d", "g", "s", "b"], ring=ring, opening=opening)


def degeneration(kit, kind, w, l, units, name=None):
    check_kind(kind)
    check_size(kit, w, l)
    check_count(units, "--units", 1, 64)
    cell = new_cell(kit, name or f"degen_{kind}_w{size_tag(w)}_l{size_tag(l)}_u{units}")
    return _single_row(cell, kind, w, l, units, "R", ("sa", "g", "sb"), ["sa", "sb", "g", "b"])


def renumber(devices):
    counts = {}
    for device in devices:
        letter = device.name.rstrip("0123456789")
        counts[letter] = counts.get(letter, 0) + 1
        device.name = f"{letter}{counts[letter]}"
    return devices


def ordered_ports(ports, order):
    by_name = {port.name: port for port in ports}
    missing = [name for name in order if name not in by_name]
    if missing:
        raise KitError(f"ports {' '.join(missing)} were not drawn")
    return [by_name[name] for name in order]
