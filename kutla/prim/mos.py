import itertools
from dataclasses import dataclass

import klayout.db as db

from kutla.kits import KitError
from kutla.prim.cell import Device, Group, Port, new_cell
from kutla.prim.draw import cut_positions, label, rect, snap_up, to_dbu, on_grid
from kutla.prim.guardring import CONTACT_PITCH, draw_ring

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
    is broken there. Of the arrangements with fewest islands, the one with fewest
    drain stripes is taken, so that sources end the islands where the finger
    count allows and the drains, which carry the signal, keep the smaller junction.
    """
    if not sequence:
        return []
    drains = {nets[device][0] for device in sequence} - {nets[device][2] for device in sequence}

    def weight(net):
        return 1 if net in drains else 0

    # BEST ARRANGEMENT BY RIGHT-HAND STRIPE
    # Each step maps the net of a finger's right stripe to (cost, previous right net, left net, new island).
    steps = []
    for index, device in enumerate(sequence):
        drain, _, source = nets[device]
        sides = [(source, drain)] if drain == source else [(source, drain), (drain, source)]
        step = {}
        for left, right in sides:
            if index == 0:
                options = [((1, weight(left) + weight(right)), None, True)]
            else:
                options = []
                for previous, (cost, *_) in steps[-1].items():
                    if previous == left:
                        options.append(((cost[0], cost[1] + weight(right)), previous, False))
                    options.append(((cost[0] + 1, cost[1] + weight(left) + weight(right)), previous, True))
            for cost, previous, new in options:
                if right not in step or cost < step[right][0]:
                    step[right] = (cost, previous, left, new)
        steps.append(step)

    # WALK BACK
    right = min(steps[-1], key=lambda net: (steps[-1][net][0], weight(net)))
    chosen = []
    for step in reversed(steps):
        _, previous, left, new = step[right]
        chosen.append((left, right, new))
        right = previous
    chosen.reverse()

    islands = []
    for device, (left, right, new) in zip(sequence, chosen):
        drain, gate, source = nets[device]
        if new:
            islands.append(Island(stripes=[left], fingers=[]))
        islands[-1].fingers.append(Finger(device, drain, gate, source))
        islands[-1].stripes.append(right)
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
        self.overhang = snap_up(kit, max(0, contact + 2 * kit.nm("poly_enclose_contact") - self.l) / 2)
        self.head = self.l + 2 * self.overhang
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
        self.contact_gap = snap_up(kit, max(
            kit.nm("poly_contact_space_pdiff"),
            2 * kit.nm(f"{metal}_enclose_contact_one") + kit.nm(f"{metal}_space") + 20,
        ))
        self.gate_contact_y = self.w + self.contact_gap

        # GATE BARS BELOW THE DIFFUSION
        # One bar of contact metal per gate net joins the lower contacts of its gates. Where the
        # contacts land on first metal, the source and drain straps cross the bars in second metal.
        self.bar_enclose = kit.nm(f"{metal}_enclose_contact_one")
        self.bar_pitch = snap_up(kit, contact + 2 * self.bar_enclose + kit.nm(f"{metal}_space") + 20)
        self.bridged = metal == "m1"
        self.vertical_pitch = snap_up(kit, self.strap + kit.nm("m1_space") + 40)


def tap_width(kit):
    return kit.nm("contact_size") + 2 * kit.nm("tap_enclose_contact_one")


def segments_of(islands, tap_after=()):
    """Islands grouped between tap columns: a column follows each island index in `tap_after`."""
    segments = [[]]
    for index, island in enumerate(islands):
        segments[-1].append(island)
        if index in tap_after and index < len(islands) - 1:
            segments.append([])
    return segments


def positions(kit, geo, segments, ends=True):
    """Left edges of every stripe and gate of each island, and of the tap columns between
    the segments and, with `ends`, at both ends of the row, in dbu."""
    stripe_x = []
    gate_x = []
    columns = [-geo.gap - tap_width(kit)] if ends else []
    x = 0
    for number, segment in enumerate(segments):
        if number:
            columns.append(x)
            x += tap_width(kit) + geo.gap
        for island in segment:
            xs, gs = [], []
            for k in range(len(island.fingers)):
                xs.append(x)
                gs.append(x + geo.sd)
                x += geo.pitch
            xs.append(x)
            stripe_x.append(xs)
            gate_x.append(gs)
            x += geo.sd + geo.gap
    if ends:
        columns.append(x)
    return stripe_x, gate_x, columns


FAR = 10 ** 12


def farthest_by_segment(kit, geo, segments, ends, inner=None):
    """Largest distance in dbu from any diffusion of each segment to the contacts of the
    nearest tap: a tap column or, with `inner` (the opening of a ring), the ring. The
    distance is taken to the contacts because the kit's latch-up check grows those."""
    stripe_x, _, columns = positions(kit, geo, segments, ends)
    enclose = kit.nm("tap_enclose_contact_one")
    taps = [(x + enclose, x + tap_width(kit) - enclose) for x in columns]
    vertical = FAR
    if inner is not None:
        # A ring is contacted every CONTACT_PITCH, so its contact line is taken half a pitch
        # further out, which bounds the distance to the nearest contact from above.
        half = round(CONTACT_PITCH / kit.dbu) // 2
        inner = inner.enlarged(enclose + half, enclose + half)
        taps += [(-FAR, inner.left), (inner.right, FAR)]
        middle = min(max((inner.bottom + inner.top) // 2, 0), geo.w)
        vertical = min(middle - inner.bottom, inner.top - middle)
    taps.sort()
    if not taps:
        return [FAR] * len(segments)

    def distance(x):
        return min(max(left - x, x - right, 0) for left, right in taps)

    middles = [(a[1] + b[0]) // 2 for a, b in zip(taps, taps[1:])]
    worst = []
    index = 0
    for segment in segments:
        far = 0
        for _ in segment:
            xs = stripe_x[index]
            index += 1
            left, right = xs[0], xs[-1] + geo.sd
            points = [left, right] + [x for x in middles if left <= x <= right]
            far = max(far, *(distance(x) for x in points))
        worst.append(min(far, vertical))
    return worst


def farthest_from_taps(kit, geo, islands, tap_after=()):
    """Largest distance in dbu from any diffusion of the row to the contacts of the nearest tap column."""
    return max(farthest_by_segment(kit, geo, segments_of(islands, tap_after), ends=True))


def stripe_cost(islands):
    """Islands and drain stripes of an arrangement, the figures that `arrange` keeps least."""
    fingers = [finger for island in islands for finger in island.fingers]
    drains = {finger.drain for finger in fingers} - {finger.source for finger in fingers}
    return len(islands), sum(net in drains for island in islands for net in island.stripes)


def split_segment(segment, parts):
    """The segment broken into `parts` segments of near equal finger count, with the breaks
    moved by at most one finger where the halves' arrangements cost less."""

    fingers = [finger for island in segment for finger in island.fingers]
    count = len(fingers)
    nets = {finger.device: (finger.drain, finger.gate, finger.source) for finger in fingers}
    sequence = [finger.device for finger in fingers]
    targets = [round(k * count / parts) for k in range(1, parts)]
    choices = [(target - 1, target, target + 1) for target in targets] if parts <= 6 else [(target,) for target in targets]
    best = None
    for cuts in itertools.product(*choices):
        bounds = [0, *cuts, count]
        if any(low >= high for low, high in zip(bounds, bounds[1:])):
            continue
        pieces = [arrange(sequence[low:high], nets) for low, high in zip(bounds, bounds[1:])]
        islands, drains = (sum(values) for values in zip(*(stripe_cost(piece) for piece in pieces)))
        rank = (islands, drains, sum(abs(cut - target) for cut, target in zip(cuts, targets)))
        if best is None or rank < best[0]:
            best = (rank, pieces)
    return best[1] if best else None


def row_length(kit, geo, segments, ends):
    stripe_x, _, columns = positions(kit, geo, segments, ends)
    return max([xs[-1] + geo.sd for xs in stripe_x] + [x + tap_width(kit) for x in columns])


def head_cuts(kit, geo, gate_x):
    """Left edges of the contacts across a gate head, as many as its length holds."""
    enclose = kit.nm("poly_enclose_contact")
    left = gate_x - geo.overhang + enclose
    right = gate_x + geo.l + geo.overhang - enclose
    return cut_positions(left, right, kit.nm("contact_size"), kit.nm("contact_space"), kit.nm("grid"))


def draw_row(cell, kind, w, l, islands, bottom_nets, top_nets, ring="auto", opening=None, taps=False, tap_after=(),
             enclosed=False):
    """Draw islands of fingers in one row, with stripes taken down to bottom
    tracks and gates up to top tracks, in second metal; returns the ports.

    `ring` is p, n, auto (the kind that ties the bulk) or None. With `taps`,
    a tap column at each end of the row, and after each island in `tap_after`,
    ties the bulk apart from any ring; `enclosed` says that the caller draws a ring
    around the row afterwards. A net on both a bottom and a top track
    gets a first-metal jumper at the left end of the row (a diode-connected device).

    Every gate is contacted at both ends: above the diffusion, strapped up to its
    top track, and below it, on a bar of its net that is tied to the same track at
    both ends of the row. Where some diffusion would lie further than the kit's
    latch-up distance from the contacts of the ring or the tap columns, the row is broken and a
    tap column is placed in the break, until none does. The cell must be empty."""
    kit = cell.kit
    geo = RowGeometry(kit, w, l)
    if ring == "auto":
        ring = "p" if kind == "nfet" else "n"
    reach = kit.nm("latchup_tap_distance")
    segments = segments_of(islands, tap_after if taps else ())

    # LATCH-UP
    # The ring's place follows from everything drawn, so the row is drawn, measured and,
    # where it falls short, broken once more and drawn again.
    while True:
        cell.top.clear_shapes()
        row = _draw(cell, kind, geo, segments, bottom_nets, top_nets, ring, taps)
        if ring is None and not taps:
            break
        inner = ring_opening(cell, row, opening) if ring is not None or enclosed else None
        worst = farthest_by_segment(kit, geo, segments, taps, inner)
        if max(worst) <= reach:
            break

        # fewest parts of the worst segment that keep it within reach, the ring moved out with the row
        index = worst.index(max(worst))
        length = row_length(kit, geo, segments, taps)
        count = sum(len(island.fingers) for island in segments[index])
        for parts in range(2, count + 1):
            trial = segments[:index] + split_segment(segments[index], parts) + segments[index + 1:]
            grown = None
            if inner is not None:
                grown = db.Box(inner.left, inner.bottom, inner.right + row_length(kit, geo, trial, taps) - length, inner.top)
            if max(farthest_by_segment(kit, geo, trial, taps, grown)[index:index + parts]) <= reach:
                break
        else:
            raise KitError("a single finger lies beyond the latch-up distance of every tap; "
                           "draw the device in more, narrower fingers")
        segments = trial

    if ring is None:
        return row
    place_in_ring(cell, ring, row)
    surround(cell, ring, row, opening)
    return row


def _draw(cell, kind, geo, segments, bottom_nets, top_nets, ring, taps):
    kit = cell.kit
    model = kit.model(kind)
    contact = kit.nm("contact_size")
    via = kit.nm("via1_size")
    grid = kit.nm("grid")
    local = kit.has("local")
    islands = [island for segment in segments for island in segment]

    # X POSITIONS
    stripe_x, gate_x, columns = positions(kit, geo, segments, taps)
    if columns and BULK not in bottom_nets:
        bottom_nets = list(bottom_nets) + [BULK]

    # Y POSITIONS
    gate_nets = [net for net in top_nets if any(finger.gate == net for island in islands for finger in island.fingers)]
    bar_y = {net: -geo.contact_gap - contact - k * geo.bar_pitch for k, net in enumerate(gate_nets)}
    lowest = min(bar_y.values()) - geo.bar_enclose
    bridge = None
    if geo.bridged:
        m1_one = kit.nm("m1_enclose_via1_one")
        lower = lowest - kit.nm("m1_space") - m1_one - via
        bridge = (m1_one, lower)
        lowest = lower - max(m1_one, kit.nm("m2_enclose_via1_one"))
    bottom_top = min(-600, lowest - 300)
    bottom_track = {net: (bottom_top - geo.track - k * geo.track_pitch, bottom_top - k * geo.track_pitch)
                    for k, net in enumerate(bottom_nets)}
    top_bottom = geo.gate_contact_y + contact + 600
    top_track = {net: (top_bottom + k * geo.track_pitch, top_bottom + geo.track + k * geo.track_pitch)
                 for k, net in enumerate(top_nets)}

    implant = "nplus" if kind == "nfet" else "pplus"
    poly_one = kit.nm("poly_enclose_contact_one")
    via_enclose_one = kit.nm("m1_enclose_via1_one")
    x_lo, x_hi = None, None
    cut_lo, cut_hi = None, None
    devices = []
    gate_boxes = []
    counts = {}
    yc = geo.gate_contact_y

    for island, xs, gs in zip(islands, stripe_x, gate_x):
        left, right = xs[0], xs[-1] + geo.sd
        rect(cell, "diff", left, 0, right, geo.w)
        x_lo = left if x_lo is None else min(x_lo, left)
        x_hi = right if x_hi is None else max(x_hi, right)

        # SOURCE AND DRAIN STRIPES
        for net, sx in zip(island.stripes, xs):
            _stripe(cell, geo, sx + geo.sd // 2, bottom_track[net], bridge)

        # GATES
        for finger, gx in zip(island.fingers, gs):
            center = gx + geo.l // 2 // grid * grid
            cuts = head_cuts(kit, geo, gx)
            yb = bar_y[finger.gate]
            rect(cell, "poly", gx, yb, gx + geo.l, yc + contact)
            for y in (yb, yc):
                rect(cell, "poly", gx - geo.overhang, y - poly_one, gx + geo.l + geo.overhang, y + contact + poly_one)
                for x in cuts:
                    rect(cell, "contact", x, y, x + contact, y + contact)
            _gate_strap(cell, geo, center, cuts, top_track[finger.gate])
            cut_lo = cuts[0] if cut_lo is None else min(cut_lo, cuts[0])
            cut_hi = cuts[-1] + contact if cut_hi is None else max(cut_hi, cuts[-1] + contact)

            gate_boxes.append(db.Box(gx, 0, gx + geo.l, geo.w))
            counts[finger.device] = counts.get(finger.device, 0) + 1
            devices.append(Device(name=f"{finger.device}{counts[finger.device]}", model=model,
                                  terminals=(finger.drain, finger.gate, finger.source, BULK),
                                  w=geo.w * kit.dbu, l=geo.l * kit.dbu))

    # NITRIDE POLY CUT OVER GATE CONTACTS
    if kit.has("npc"):
        enclose = kit.nm("npc_enclose_poly_contact")
        rect(cell, "npc", cut_lo - enclose, yc - enclose, cut_hi + enclose, yc + contact + enclose)
        rect(cell, "npc", cut_lo - enclose, min(bar_y.values()) - enclose, cut_hi + enclose,
             max(bar_y.values()) + contact + enclose)

    # IMPLANT
    implant_enclose = kit.nm("implant_enclose_diff")
    over_gate = max(implant_enclose, kit.nm("implant_enclose_gate"))     # gates end at the diffusion's edge
    width = tap_width(kit)
    inner = columns[1:-1] if taps else columns
    edges = [x_lo] + [x for column in inner for x in (column - geo.gap, column + width + geo.gap)] + [x_hi]
    for left, right in zip(edges[::2], edges[1::2]):
        implant_rect(cell, implant, left - implant_enclose, -over_gate, right + implant_enclose, geo.w + over_gate)

    # TAP COLUMNS
    tap_kind = "p" if kind == "nfet" else "n"
    tap_boxes = []
    for x0 in columns:
        box = rect(cell, "tap", x0, 0, x0 + width, geo.w)
        tap_boxes.append(box)
        implant_rect(cell, "pplus" if tap_kind == "p" else "nplus", x0 - implant_enclose, -implant_enclose,
                     x0 + width + implant_enclose, geo.w + implant_enclose)
        _stripe(cell, geo, x0 + width // 2, bottom_track[BULK], bridge)
    if taps:
        x_lo, x_hi = tap_boxes[0].left, tap_boxes[-1].right

    # VERTICALS AT THE ROW ENDS
    # Each gate bar is tied to its top track at both ends, the nearest bar on the innermost
    # vertical, so that no vertical crosses a bar; jumpers lie outside the ties.
    jumped = [net for net in top_nets if net in bottom_nets and (net != BULK or ring is None)]
    first = geo.strap + kit.nm("m1_space") + 20
    left_ties = {net: x_lo - first - k * geo.vertical_pitch for k, net in enumerate(gate_nets)}
    right_ties = {net: x_hi + first + k * geo.vertical_pitch for k, net in enumerate(gate_nets)}
    jumper_x = {net: x_lo - first - (len(gate_nets) + len(jumped) - 1 - index) * geo.vertical_pitch
                for index, net in enumerate(jumped)}
    verticals = list(left_ties.values()) + list(right_ties.values()) + list(jumper_x.values())
    end = via // 2 + kit.nm("m2_enclose_via1_one")
    track_left, track_right = min(verticals) - end, max(verticals) + end

    # GATE BARS
    for net in gate_nets:
        yb = bar_y[net]
        left, right = left_ties[net], right_ties[net]
        half = geo.strap // 2
        track_lo, track_hi = top_track[net]
        if local:
            # bar in local interconnect, local vias up to first metal at the ties
            local_via = kit.nm("local_via_size")
            margin = local_via // 2 + kit.nm("local_enclose_contact_one")
            rect(cell, "local", left - margin, yb - geo.bar_enclose, right + margin, yb + contact + geo.bar_enclose)
            bottom = yb - kit.nm("m1_enclose_local_via_one")
            for x in (left, right):
                rect(cell, "local_via", x - local_via // 2, yb, x - local_via // 2 + local_via, yb + local_via)
        else:
            rect(cell, "m1", left - half, yb - geo.bar_enclose, right + half, yb + contact + geo.bar_enclose)
            bottom = yb - geo.bar_enclose
        for x in (left, right):
            cut = _via(cell, x, (track_lo + track_hi) // 2, via)
            rect(cell, "m1", x - half, bottom, x + half, cut.top + via_enclose_one)

    # TRACKS
    ports = []
    for nets, tracks in ((bottom_nets, bottom_track), (top_nets, top_track)):
        for net in nets:
            lo, hi = tracks[net]
            box = rect(cell, "m2", track_left, lo, track_right, hi)
            if net != BULK or taps or ring is None:
                ports.append(Port(net, "m2", box))
                label(cell, "m2", box, net)

    # JUMPERS
    for net, x in jumper_x.items():
        low, high = bottom_track[net], top_track[net]
        half = geo.strap // 2
        lower = _via(cell, x, (low[0] + low[1]) // 2, via)
        upper = _via(cell, x, (high[0] + high[1]) // 2, via)
        rect(cell, "m1", x - half, lower.bottom - via_enclose_one, x + half, upper.top + via_enclose_one)

    if ring is None and kind == "pfet":
        enclose = max(kit.nm("nwell_enclose_pdiff"), kit.nm("nwell_enclose_ntap"))
        rect(cell, "nwell", x_lo - enclose, -enclose, x_hi + enclose, geo.w + enclose)
    return Row(devices, ports, gate_boxes, tap_boxes, bottom_track, top_track)


def _gate_strap(cell, geo, center, cuts, track):
    """Metal over the upper contacts of a gate and a first-metal strap up to its top track."""
    kit = cell.kit
    contact = kit.nm("contact_size")
    yc = geo.gate_contact_y
    half = geo.strap // 2
    track_lo, track_hi = track
    cut = _via(cell, center, (track_lo + track_hi) // 2, kit.nm("via1_size"))
    top = cut.top + kit.nm("m1_enclose_via1_one")
    if kit.has("local"):
        li_enclose = kit.nm("local_enclose_contact_one")
        rect(cell, "local", cuts[0], yc - li_enclose - 20, cuts[-1] + contact, yc + contact + li_enclose + 20)
        local_via = kit.nm("local_via_size")
        vias = cut_positions(cuts[0], cuts[-1] + contact, local_via, kit.nm("local_via_space"), kit.nm("grid"))
        for x in vias:
            rect(cell, "local_via", x, yc, x + local_via, yc + local_via)
        side, end = kit.nm("m1_enclose_local_via"), kit.nm("m1_enclose_local_via_one")
        rect(cell, "m1", vias[0] - side, yc - end, vias[-1] + local_via + side, yc + local_via + end)
        rect(cell, "m1", center - half, yc - end, center + half, top)
    else:
        end = kit.nm("m1_enclose_contact_one")
        rect(cell, "m1", cuts[0] - end, yc - end, cuts[-1] + contact + end, yc + contact + end)
        rect(cell, "m1", center - half, yc - end, center + half, top)


def place_in_ring(cell, ring, row):
    """Record the row's devices as one group that must sit inside a closed ring of this kind."""
    cell.groups.append(Group(cell.name, ring, row.gates))
    for device in row.devices:
        device.group = cell.name


def ring_opening(cell, row, opening=None):
    """The opening of the ring that `surround` draws around everything drawn so far."""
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
    return db.Box(inner.left // step * step, inner.bottom // step * step,
                  -(-inner.right // step) * step, -(-inner.top // step) * step)


def surround(cell, ring, row, opening=None):
    """Closed ring around everything drawn so far."""
    kit = cell.kit
    inner = ring_opening(cell, row, opening)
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


def _stripe(cell, geo, center, track, bridge=None):
    """Contacted source, drain or tap stripe strapped down to its bottom track; `bridge`
    holds the bottoms of the via1 pair that takes the strap over the gate bars in
    second metal."""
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
    via = kit.nm("via1_size")
    m1_one = kit.nm("m1_enclose_via1_one")
    cut = _via(cell, center, (track_lo + track_hi) // 2, via)
    if bridge is None:
        rect(cell, "m1", center - strap_half, cut.bottom - m1_one, center + strap_half, geo.w)
        return
    upper, lower = bridge
    x0 = cut.left
    m2_side, m2_end = kit.nm("m2_enclose_via1"), kit.nm("m2_enclose_via1_one")
    rect(cell, "via1", x0, upper, x0 + via, upper + via)
    rect(cell, "via1", x0, lower, x0 + via, lower + via)
    # On a narrow device the strap above the bridge is short, so it is widened to its least area.
    top = max(geo.w, upper + via + m1_one)
    area = kit.rule("m1_min_area") / kit.dbu ** 2
    half = max(strap_half, snap_up(kit, area / (top - upper + m1_one) / 2))
    rect(cell, "m1", center - half, upper - m1_one, center + half, top)
    rect(cell, "m2", x0 - m2_side, lower - m2_end, x0 + via + m2_side, upper + via + m2_end)
    rect(cell, "m1", center - strap_half, cut.bottom - m1_one, center + strap_half, lower + via + m1_one)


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
