import klayout.db as db

from kutla.kits import KitError
from kutla.prim.cell import Port, Ring
from kutla.prim.draw import cut_positions, label, polygon, rect

RING_KINDS = ("p", "n")

# A ring is contacted every 6 um rather than at the minimum pitch. The resistance
# extraction makes a node of every contact, and at the minimum pitch the rings of the
# unit OTA gave its supplies about 100 000 resistors, which ngspice could not simulate
# in the time that CI has.
CONTACT_PITCH = 6.0     # um


def ring_width(kit):
    return kit.nm("contact_size") + 2 * kit.nm("tap_enclose_contact_one")


def _frame(inner, width):
    outer = inner.enlarged(width, width)
    shape = db.Polygon(outer)
    shape.insert_hole(inner)
    return shape


def _side_cuts(cell, role, inner, width, inset, size, space, pitch):
    """Square cuts along the four sides of a frame, at most `pitch` apart on each side. The
    corners are left out, so that every side keeps a cut of its own however short it is."""
    grid = cell.kit.nm("grid")
    spread = max(space, pitch - size)
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    offset = (width - size) // 2 // grid * grid
    for y in (bottom - width + offset, top + offset):
        for x in cut_positions(left + inset, right - inset, size, spread, grid):
            rect(cell, role, x, y, x + size, y + size)
    clear = space - (width - inset - offset - size) + 10
    for x in (left - width + offset, right + offset):
        for y in cut_positions(bottom + max(clear, 0), top - max(clear, 0), size, spread, grid):
            rect(cell, role, x, y, x + size, y + size)


def draw_ring(cell, kind, inner, net, group, fill_well=True):
    """Closed tap ring around the opening `inner` (dbu), contacted and strapped in first metal."""
    kit = cell.kit
    if kind not in RING_KINDS:
        raise KitError(f"ring must be one of {', '.join(RING_KINDS)}, not '{kind}'")
    width = ring_width(kit)
    implant = kit.nm("implant_enclose_diff")

    # TAP AND IMPLANT
    polygon(cell, "tap", _frame(inner, width))
    implant_inner = inner.enlarged(-implant, -implant)
    implant_role = "pplus" if kind == "p" else "nplus"
    if kit.has(implant_role):
        polygon(cell, implant_role, _frame(implant_inner, width + 2 * implant))
    if kind == "n" and fill_well:
        margin = kit.nm("nwell_enclose_ntap") + 20
        outer = inner.enlarged(width + margin, width + margin)
        rect(cell, "nwell", outer.left, outer.bottom, outer.right, outer.top)

    # CONTACTS, LOCAL INTERCONNECT, FIRST METAL
    size, space = kit.nm("contact_size"), kit.nm("contact_space")
    pitch = round(CONTACT_PITCH / kit.dbu)
    _side_cuts(cell, "contact", inner, width, kit.nm("tap_enclose_contact_one"), size, space, pitch)
    strap = kit.nm("contact_size") + 2 * kit.nm(f"{kit.contact_metal}_enclose_contact_one")
    trim = (width - strap) // 2
    strap_inner = inner.enlarged(trim, trim)
    if kit.has("local"):
        polygon(cell, "local", _frame(strap_inner, strap))
        via = kit.nm("local_via_size")
        _side_cuts(cell, "local_via", inner, width, trim + kit.nm("m1_enclose_local_via_one"), via,
                   kit.nm("local_via_space"), pitch)
    polygon(cell, "m1", _frame(strap_inner, strap))

    # PORT
    grid = kit.nm("grid")
    x_mid = (inner.left + inner.right) // 2 // grid * grid
    pin = db.Box(x_mid - strap, inner.bottom - width + trim, x_mid + strap, inner.bottom - trim)
    label(cell, "m1", pin, net)
    ring = Ring(kind=kind, net=net, inner=inner, width=width, group=group)
    cell.rings.append(ring)
    return ring, Port(net, "m1", pin)
