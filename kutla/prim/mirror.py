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


def parse_ratios(ratio, count):
    """A ratio of one reference and several outputs, such as 2:3:3."""
    parts = ratio.split(":") if isinstance(ratio, str) else []
    if len(parts) != count or not all(re.fullmatch(r"[1-9][0-9]?", part) for part in parts):
        raise KitError(f"--ratio must be {count} whole numbers from 1 to 99 as REF:OUT1:OUT2..., "
                       f"such as {':'.join(['2'] + ['3'] * (count - 1))}, not '{ratio}'")
    return [int(part) for part in parts]


def centroid_sequence_many(counts):
    """One row of units of several devices (A first, then B, C, E, ...), mirror-symmetric
    about its centre. As centroid_sequence, for any number of devices."""
    letters = device_letters(len(counts))
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    if len(odd) > 1:
        shown = ", ".join(f"{letter} {count}" for letter, count in zip(letters, counts))
        raise KitError(f"--units gives {shown} units, of which {len(odd)} are odd and cannot share "
                       "a centre in one row; at most one count may be odd")
    halves = [count // 2 for count in counts]
    placed = [0] * len(counts)
    half = []
    for _ in range(sum(halves)):
        # the device furthest behind its even share goes next
        index = min((k for k in range(len(counts)) if placed[k] < halves[k]),
                    key=lambda k: ((placed[k] + 0.5) / halves[k], k))
        half.append(letters[index])
        placed[index] += 1
    return half + odd + half[::-1]


OUTPUT_LETTERS = "BCEFGHJKLMN"  # D names the dummies


def device_letters(count):
    return ["A"] + list(OUTPUT_LETTERS[:count - 1])


def mirror(kit, kind="nfet", ratio="1:1", units=4, ring="none", w=None, l=None, dummies=2, name=None, outputs=1):
    check_kind(kind)
    unit_w, unit_l = kit.extra["mirror_unit"]
    w = unit_w if w is None else w
    l = unit_l if l is None else l
    check_size(kit, w, l)
    check_count(outputs, "outputs", 1, len(OUTPUT_LETTERS))
    if outputs > 1:
        return _bank(kit, kind, ratio, units, ring, w, l, dummies, name, outputs)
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


def _bank(kit, kind, ratio, units, ring, w, l, dummies, name, outputs):
    """One diode reference and several outputs in one common-centroid row, with ports
    dref, dout1 to doutN, s and b."""
    counts = parse_ratios(ratio, outputs + 1)
    check_count(units, "--units", 1, 64)
    if units % sum(counts):
        raise KitError(f"--units must be a multiple of {sum(counts)} for --ratio {ratio}, not {units}")
    check_count(dummies, "--dummies", 0, 8)
    if ring != RING_FOR[kind]:
        raise KitError(f"--ring must be {RING_FOR[kind]} for an {kind} mirror with several outputs, not '{ring}'")
    scale = units // sum(counts)
    sequence = centroid_sequence_many([count * scale for count in counts])

    tag = "to".join(str(count) for count in counts)
    cell = new_cell(kit, name or f"mirror_{kind}_w{size_tag(w)}_l{size_tag(l)}_r{tag}_u{units}_d{dummies}_ring{ring}")
    outputs_named = [f"dout{k}" for k in range(1, outputs + 1)]
    letters = device_letters(outputs + 1)
    nets = {"A": ("dref", "dref", "s"), "D": (BULK, BULK, BULK)}
    nets.update({letter: (net, "dref", "s") for letter, net in zip(letters[1:], outputs_named)})
    ends = arrange(["D"] * dummies, nets) if dummies else []
    islands = ends + arrange(sequence, nets) + ends
    top = ["dref"] + ([BULK] if dummies else [])
    row = draw_row(cell, kind, w, l, islands, ["s", "dref"] + outputs_named + [BULK], top, ring=None, taps=True)
    place_in_ring(cell, ring, row)
    surround(cell, ring, row)
    cell.devices = renumber(row.devices)
    cell.ports = ordered_ports(row.ports, ["dref"] + outputs_named + ["s", BULK])
    return cell
