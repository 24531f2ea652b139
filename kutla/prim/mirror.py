import re

from kutla.kits import KitError
from kutla.prim.cell import new_cell
from kutla.prim.mos import (BULK, Island, RowGeometry, arrange, check_count, check_kind, check_size, draw_row,
                            farthest_from_taps, ordered_ports, place_in_ring, renumber, size_tag, surround)

RINGS = ("none", "p", "n")
RING_FOR = {"nfet": "p", "pfet": "n"}
RATIO = re.compile(r"^([1-9][0-9]?):([1-9][0-9]?)$")


def parse_ratio(ratio):
    match = RATIO.match(ratio) if isinstance(ratio, str) else None
    if not match:
        raise KitError(f"--ratio must be two whole numbers from 1 to 99 as REF:OUT, such as 5:6, not '{ratio}'")
    return int(match.group(1)), int(match.group(2))


def centroid_sequence(reference, output):
    """One row of A (reference) and B (output) units, mirror-symmetric about its centre.

    Each half holds half of each device's units, spread evenly, and the device
    with an odd count takes the centre, so that both centroids fall on it.
    """
    if reference % 2 and output % 2:
        raise KitError(f"--units gives {reference} reference and {output} output units, both odd, "
                       "which cannot share a centre in one row; at most one count may be odd")
    half_a, half_b = reference // 2, output // 2
    half = []
    placed_a = placed_b = 0
    for index in range(half_a + half_b):
        # the device furthest behind its even share goes next
        if placed_b * half_a < placed_a * half_b or placed_a == half_a:
            half.append("B")
            placed_b += 1
        else:
            half.append("A")
            placed_a += 1
    centre = ["A"] if reference % 2 else ["B"] if output % 2 else []
    return half + centre + half[::-1]


def mirror(kit, kind="nfet", ratio="1:1", units=4, ring="none", w=None, l=None, dummies=2, name=None):
    check_kind(kind)
    unit_w, unit_l = kit.extra["mirror_unit"]
    w = unit_w if w is None else w
    l = unit_l if l is None else l
    check_size(kit, w, l)
    reference, output = parse_ratio(ratio)
    check_count(units, "--units", 1, 64)
    if units % (reference + output):
        raise KitError(f"--units must be a multiple of {reference + output} for --ratio {ratio}, not {units}")
    check_count(dummies, "--dummies", 0, 8)
    if ring not in RINGS:
        raise KitError(f"--ring must be one of {', '.join(RINGS)}, not '{ring}'")
    if ring != "none" and ring != RING_FOR[kind]:
        raise KitError(f"--ring must be none or {RING_FOR[kind]} for an {kind} mirror, not '{ring}'")
    scale = units // (reference + output)
    sequence = centroid_sequence(reference * scale, output * scale)

    tag = f"{reference}to{output}"
    cell = new_cell(kit, name or f"mirror_{kind}_w{size_tag(w)}_l{size_tag(l)}_r{tag}_u{units}_d{dummies}_ring{ring}")
    nets = {"A": ("dref", "dref", "s"), "B": ("dout", "dref", "s"), "D": (BULK, BULK, BULK)}
    ends = arrange(["D"] * dummies, nets) if dummies else []
    islands = ends + arrange(sequence, nets) + ends
    tap_after = ()

    # LATCH-UP
    # Without a ring only the tap columns tie the bulk. A row too long for the end columns gets
    # one more at its centre, where the diffusion breaks and the right half is drawn as the
    # mirror image of the left.
    geometry = RowGeometry(kit, w, l)
    reach = kit.nm("latchup_tap_distance")
    if ring == "none" and farthest_from_taps(kit, geometry, islands) > reach:
        if len(sequence) % 2:
            raise KitError(f"--units {units} with --ratio {ratio} makes a row too long for tap columns at its ends "
                           f"and leaves no centre for a third; draw it with --ring {RING_FOR[kind]}")
        half = arrange(sequence[:len(sequence) // 2], nets)
        mirrored = [Island(island.stripes[::-1], island.fingers[::-1]) for island in reversed(half)]
        islands = ends + half + mirrored + ends
        tap_after = {len(ends) + len(half) - 1}
        if farthest_from_taps(kit, geometry, islands, tap_after) > reach:
            raise KitError(f"--units {units} makes a row too long for three tap columns; draw it with --ring {RING_FOR[kind]}")
    top = ["dref"] + ([BULK] if dummies else [])
    row = draw_row(cell, kind, w, l, islands, ["s", "dref", "dout", BULK], top, ring=None, taps=True, tap_after=tap_after,
                   enclosed=ring != "none")

    # The tap columns tie the bulk, so the guard ring adds no device and no net.
    if ring != "none":
        place_in_ring(cell, ring, row)
        surround(cell, ring, row)
    cell.devices = renumber(row.devices)
    cell.ports = ordered_ports(row.ports, ["dref", "dout", "s", BULK])
    return cell
