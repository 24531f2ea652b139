import dataclasses

import klayout.db as db
import pytest

from kutla.kits import KitError, get_kit
from kutla.kits.base import Rule
from kutla.prim import fet, mirror, pair
from kutla.prim.cell import new_cell
from kutla.prim.draw import to_dbu
from kutla.prim.guardring import CONTACT_PITCH
from kutla.prim.mos import FAR, arrange, draw_row, pair_sequence
from kutla.sweep import cells

KIT = get_kit("sky130")
KITS = ("sky130", "sg13g2")
SWEEPS = {name: cells(get_kit(name)) for name in KITS}
SWEEP = [cell for name in KITS for cell in SWEEPS[name]]
MOS = [cell for cell in SWEEP if any(device.model in (cell.kit.model("nfet"), cell.kit.model("pfet"))
                                     for device in cell.devices)]


def cell_id(cell):
    return f"{cell.kit.name}-{cell.name}"


def region(cell, role):
    layer = cell.layout.layer(*cell.kit.layer(role))
    return db.Region(cell.top.begin_shapes_rec(layer))


def gates(cell):
    return list((region(cell, "poly") & region(cell, "diff")).merged().each())


@pytest.mark.parametrize("cell", MOS, ids=cell_id)
def test_each_finger_has_the_drawn_w_and_l(cell):
    found = gates(cell)
    assert len(found) == len(cell.devices)
    for gate in found:
        assert gate.is_box()
        box = gate.bbox()
        sizes = {(round(box.width() * cell.kit.dbu, 4), round(box.height() * cell.kit.dbu, 4))}
        assert sizes <= {(device.l, device.w) for device in cell.devices}


@pytest.mark.parametrize("cell", SWEEP, ids=cell_id)
def test_every_vertex_on_grid(cell):
    grid = cell.kit.nm("grid")
    for index in cell.layout.layer_indexes():
        for shape in cell.top.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % grid == 0 and point.y % grid == 0, (cell.name, point)
            for hole in range(shape.polygon.holes()):
                for point in shape.polygon.each_point_hole(hole):
                    assert point.x % grid == 0 and point.y % grid == 0


@pytest.mark.parametrize("cell", MOS, ids=cell_id)
def test_pfet_gates_sit_in_nwell_and_nfet_gates_do_not(cell):
    wells = region(cell, "nwell")
    kinds = {"pfet" if device.model == cell.kit.model("pfet") else "nfet" for device in cell.devices}
    assert len(kinds) == 1
    inside = region(cell, "poly") & region(cell, "diff") & wells
    if kinds == {"pfet"}:
        assert inside.area() == (region(cell, "poly") & region(cell, "diff")).area()
    else:
        assert inside.is_empty()


@pytest.mark.parametrize("kit", KITS)
def test_every_port_is_labelled_on_metal(kit):
    cell = pair(get_kit(kit), 10, 0.5, 8, "ABBA", 2)
    texts = set()
    for role in ("m1", "m2"):
        layer = cell.layout.layer(*cell.kit.pin_layers[role]["label"])
        texts |= {shape.text.string for shape in cell.top.shapes(layer).each() if shape.is_text()}
    assert texts == set(cell.port_names)


@pytest.mark.parametrize("kit", KITS)
def test_sweep_names_are_unique_and_enough(kit):
    names = [cell.name for cell in SWEEPS[kit]]
    assert len(names) >= 16
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("kit", KITS)
def test_sweep_matches_signoff_configuration(kit):
    import tomllib
    from pathlib import Path

    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / f"prims-{kit}.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in SWEEPS[kit]]
    assert config["kit"] == get_kit(kit).signoff_name


def test_each_sweep_point_has_the_same_ports_and_devices_on_both_kits():
    from kutla.sweep import POINTS, SKY130_POINTS
    assert len(SWEEPS["sky130"]) == len(POINTS) + len(SKY130_POINTS)
    shared = SWEEPS["sky130"][:len(POINTS)]
    for sky130, sg13g2 in zip(shared, SWEEPS["sg13g2"], strict=True):
        assert sky130.port_names == sg13g2.port_names, sky130.name
        assert len(sky130.devices) == len(sg13g2.devices), sky130.name
        for first, second in zip(sky130.devices, sg13g2.devices):
            assert first.name == second.name and first.terminals == second.terminals, sky130.name


# ARRANGEMENT OF FINGERS

def check_islands(islands, nets):
    for island in islands:
        assert len(island.stripes) == len(island.fingers) + 1
        for k, finger in enumerate(island.fingers):
            drain, _, source = nets[finger.device]
            assert {island.stripes[k], island.stripes[k + 1]} == {drain, source}


def test_common_source_abab_shares_where_it_can():
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    islands = arrange(pair_sequence("ABBA", 4), nets)
    check_islands(islands, nets)
    assert len(islands) == 1
    islands = arrange(pair_sequence("ABAB", 2), nets)
    check_islands(islands, nets)


def test_split_sources_break_at_every_a_b_boundary():
    nets = {"A": ("da", "ga", "sa"), "B": ("db", "gb", "sb")}
    sequence = pair_sequence("ABBA", 4)
    islands = arrange(sequence, nets)
    check_islands(islands, nets)
    boundaries = sum(1 for left, right in zip(sequence, sequence[1:]) if left != right)
    assert len(islands) == boundaries + 1
    for island in islands:
        assert len({finger.device for finger in island.fingers}) == 1


def test_split_pair_has_one_source_port_per_device():
    cell = pair(KIT, 1, 0.15, 2, "ABBA", 0, "split")
    assert cell.port_names == ["da", "db", "ga", "gb", "sa", "sb", "b"]


def test_pattern_must_fit_units():
    assert pair_sequence("ABBA", 4) == list("ABBAABBA")
    assert pair_sequence("ABBAABBA", 4) == list("ABBAABBA")
    with pytest.raises(KitError):
        pair_sequence("ABBA", 3)
    with pytest.raises(KitError):
        pair_sequence("ABBX", 2)
    with pytest.raises(KitError):
        pair_sequence("", 2)


@pytest.mark.parametrize("kit", KITS)
def test_size_limits_just_past_the_kit_minimum(kit):
    kit = get_kit(kit)
    low_w, low_l = kit.w_range[0], kit.l_range[0]
    fet(kit, "nfet", low_w, low_l, 1)
    with pytest.raises(KitError):
        fet(kit, "nfet", round(low_w - 0.005, 3), low_l, 1)
    with pytest.raises(KitError):
        fet(kit, "nfet", low_w, round(low_l - 0.005, 3), 1)


# NETS OF THE DRAWN METAL

def metal_nets(cell):
    """Connectivity of contacts, metal and vias only, so that poly and diffusion join
    nothing; nets are named by the port labels on first and second metal."""
    kit, layout = cell.kit, cell.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.top, []))
    chain = ["contact"] + (["local", "local_via"] if kit.has("local") else []) + ["m1", "via1", "m2"]
    layers = {role: l2n.make_layer(layout.layer(*kit.layer(role)), role) for role in chain}
    for role in chain:
        l2n.connect(layers[role])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    for role in ("m1", "m2"):
        texts = l2n.make_text_layer(layout.layer(*kit.pin_layers[role]["label"]), f"{role}_labels")
        l2n.connect(layers[role], texts)
    l2n.extract_netlist()
    return l2n, layers["contact"]


def net_at(l2n, contacts, box):
    net = l2n.probe_net(contacts, box.center())
    return net.expanded_name() if net is not None else None


def stripes_in_layout(cell):
    """Source and drain stripes of each island, left to right, as (net, area in um2)."""
    l2n, contacts = metal_nets(cell)
    poly, diff, cuts = region(cell, "poly"), region(cell, "diff"), region(cell, "contact")
    islands = []
    for island in diff.merged().interacting(poly).each():
        pieces = (db.Region(island) - poly).each()
        row = []
        for piece in sorted(pieces, key=lambda polygon: polygon.bbox().left):
            inside = cuts & db.Region(piece)
            names = {net_at(l2n, contacts, cut.bbox()) for cut in inside.each()}
            assert len(names) == 1, (cell.name, names)
            row.append((names.pop(), piece.area() * cell.kit.dbu ** 2))
        islands.append(row)
    return islands


def areas_by_net(cell):
    areas = {}
    for island in stripes_in_layout(cell):
        for net, area in island:
            areas[net] = areas.get(net, 0) + area
    return areas


# DRAIN INSIDE

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers", [2, 4, 8, 16])
def test_drain_area_no_larger_than_source_for_even_fingers(kit, kind, fingers):
    cell = fet(get_kit(kit), kind, 2, 0.5, fingers)
    areas = areas_by_net(cell)
    assert areas["d"] < areas["s"]
    [island] = stripes_in_layout(cell)
    assert island[0][0] == island[-1][0] == "s"


@pytest.mark.parametrize("kit", KITS)
def test_odd_finger_count_shares_the_ends(kit):
    cell = fet(get_kit(kit), "nfet", 2, 0.5, 3)
    areas = areas_by_net(cell)
    assert areas["d"] == pytest.approx(areas["s"])
    [island] = stripes_in_layout(cell)
    nets = [net for net, _ in island]
    assert nets.count("s") == nets.count("d") == 2 and {nets[0], nets[-1]} == {"s", "d"}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("sources, pattern", [("common", "AABB"), ("split", "ABBA"), ("split", "AABB")])
def test_pair_islands_of_even_count_end_in_sources(kit, sources, pattern):
    cell = pair(get_kit(kit), 2, 0.5, 4, pattern, 0, sources)
    found = stripes_in_layout(cell)
    for island in found:
        if len(island) % 2:
            assert island[0][0].startswith("s") and island[-1][0].startswith("s"), island
    # the outer ends of the row
    assert found[0][0][0].startswith("s") and found[-1][-1][0].startswith("s")


def test_patterns_that_keep_drains_at_the_ends():
    # A common-source island alternates drain and source, so two fingers share a drain
    # only when they are one device. ABBA and ABAB have no such neighbours at their ends.
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    assert [island.stripes for island in arrange(list("ABBAABBA"), nets)] == [
        ["da", "s", "db", "s", "da", "s", "db", "s", "da"]]
    assert [island.stripes for island in arrange(list("ABAB"), nets)] == [["da", "s", "db"], ["da", "s", "db"]]
    assert [island.stripes for island in arrange(list("AABB"), nets)] == [["s", "da", "s", "db", "s"]]


def test_arrangement_keeps_fewest_islands_then_fewest_drains():
    mirror_nets = {"A": ("dref", "dref", "s"), "B": ("dout", "dref", "s")}
    islands = arrange(list("BBABB"), mirror_nets)
    assert [island.stripes for island in islands] == [["s", "dout", "s", "dref"], ["s", "dout", "s"]]
    single = {"M": ("d", "g", "s")}
    assert sorted(arrange(["M"], single)[0].stripes) == ["d", "s"]
    assert arrange([], single) == []


# GATES CONTACTED AT BOTH ENDS

def gate_ends(cell):
    """For each gate, the contacts on its poly above and below the diffusion."""
    poly, diff, cuts = region(cell, "poly").merged(), region(cell, "diff"), region(cell, "contact")
    ends = []
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        finger = poly.interacting(db.Region(box))
        on_poly = cuts & finger
        above = [cut.bbox() for cut in on_poly.each() if cut.bbox().bottom >= box.top]
        below = [cut.bbox() for cut in on_poly.each() if cut.bbox().top <= box.bottom]
        ends.append((box, above, below))
    return ends


@pytest.mark.parametrize("cell", MOS, ids=cell_id)
def test_every_gate_is_contacted_at_both_ends_on_its_net(cell):
    l2n, contacts = metal_nets(cell)
    gate_nets = {device.terminals[1] for device in cell.devices}
    ends = gate_ends(cell)
    assert len(ends) == len(cell.devices)
    for box, above, below in ends:
        assert above and below, (cell.name, box)
        names = {net_at(l2n, contacts, cut) for cut in above + below}
        assert len(names) == 1 and names <= gate_nets, (cell.name, box, names)


@pytest.mark.parametrize("kit", KITS)
def test_wide_gate_holds_as_many_contacts_as_fit(kit):
    kit = get_kit(kit)
    cell = fet(kit, "nfet", 12, 2, 2)
    contact, space = kit.nm("contact_size"), kit.nm("contact_space")
    fit = (to_dbu(kit, 2) - 2 * kit.nm("poly_enclose_contact") - contact) // (contact + space) + 1
    assert fit == 6
    for _, above, below in gate_ends(cell):
        assert len(above) == len(below) == fit
    narrow = fet(kit, "nfet", 12, kit.l_range[0], 2)
    for _, above, below in gate_ends(narrow):
        assert len(above) == len(below) == 1


# LATCH-UP DISTANCE

def taps_and_active(cell):
    """Tap shapes (diffusion without poly: ring and tap columns) and gate-bearing diffusion."""
    diffusion = (region(cell, "diff") + region(cell, "tap")).merged()
    poly = region(cell, "poly")
    return diffusion.not_interacting(poly), diffusion.interacting(poly)


def farthest_from_a_tap(cell, step=20):
    """Largest Euclidean distance in um from a point of gate-bearing diffusion to the contacts
    of the nearest tap, sampled every `step` dbu. The contacts of a ring or column are closed
    into one shape across their spacing, and a ring counts from the inner edge of its contacts."""
    import numpy

    taps, active = taps_and_active(cell)
    close = cell.kit.nm("contact_space")
    taps = (region(cell, "contact") & taps).sized(close).merged().sized(-close)
    worst = 0.0
    for island in active.each():
        box = island.bbox()
        xs, ys = numpy.meshgrid(numpy.arange(box.left, box.right + 1, step), numpy.arange(box.bottom, box.top + 1, step))
        nearest = numpy.full(xs.shape, numpy.inf)
        for tap in taps.each():
            if tap.holes():
                hole = db.Polygon([point for point in tap.each_point_hole(0)]).bbox()
                assert box.inside(hole), cell.name
                far = numpy.minimum(numpy.minimum(xs - hole.left, hole.right - xs), numpy.minimum(ys - hole.bottom, hole.top - ys))
            else:
                outer = tap.bbox()
                dx = numpy.maximum(numpy.maximum(outer.left - xs, xs - outer.right), 0)
                dy = numpy.maximum(numpy.maximum(outer.bottom - ys, ys - outer.top), 0)
                far = numpy.hypot(dx, dy)
            nearest = numpy.minimum(nearest, far)
        worst = max(worst, float(nearest.max()))
    return worst * cell.kit.dbu


def tap_columns(cell):
    taps, _ = taps_and_active(cell)
    return [tap.bbox() for tap in taps.each() if not tap.holes()]


@pytest.mark.parametrize("cell", MOS, ids=cell_id)
def test_every_sweep_row_keeps_its_diffusion_within_the_latchup_distance(cell):
    assert farthest_from_a_tap(cell, step=50) <= cell.kit.rule("latchup_tap_distance")


LATCHUP = {"sky130": ("fet_nfet_w30_l1p065_f16", "fet_nfet_w30_l1p07_f16"),
           "sg13g2": ("fet_nfet_w40_l1p605_f16", "fet_nfet_w40_l1p61_f16")}


@pytest.mark.parametrize("kit", KITS)
def test_row_just_past_the_distance_gets_a_tap_column(kit):
    by_name = {cell.name: cell for cell in SWEEPS[kit]}
    under, past = (by_name[name] for name in LATCHUP[kit])
    reach = get_kit(kit).rule("latchup_tap_distance")
    assert tap_columns(under) == []
    # The rows bound a ring's reach from half a contact pitch beyond its contact line, so the
    # row without a column lies up to that much inside the distance.
    half_pitch = CONTACT_PITCH / 2
    assert reach - half_pitch - 0.1 < farthest_from_a_tap(under) <= reach

    # One grid step longer, the middle of the row would lie past the distance, so the row is
    # broken at its middle, eight fingers with sources at both ends on either side.
    [column] = tap_columns(past)
    assert farthest_from_a_tap(past) <= reach
    islands = stripes_in_layout(past)
    assert [len(island) for island in islands] == [9, 9]
    assert all(island[0][0] == island[-1][0] == "s" for island in islands)
    assert islands and column.left > 0
    assert past.port_names == under.port_names == ["d", "g", "s", "b"]


# BREAKS FOR LATCH-UP

def with_reach(kit, distance):
    rules = dict(kit.rules)
    rules["latchup_tap_distance"] = Rule("latchup_tap_distance", distance, "test")
    return dataclasses.replace(kit, rules=rules)


def fingers_between_columns(row):
    edges = sorted(box.left for box in row.taps)
    counts = [0] * (len(edges) - 1)
    for gate in row.gates:
        counts[sum(edge < gate.left for edge in edges) - 1] += 1
    return counts


@pytest.mark.parametrize("long_first", [True, False], ids=["long-left", "long-right"])
def test_only_the_segment_past_the_distance_is_broken(long_first):
    kit = with_reach(KIT, 4.0)
    nets = {"M": ("d", "g", "s")}
    long, short = arrange(["M"] * 12, nets), arrange(["M"] * 2, nets)
    islands = long + short if long_first else short + long
    row = draw_row(new_cell(kit, "row"), "nfet", 1, 0.5, islands, ["s", "d"], ["g"], ring=None, taps=True, tap_after={0})
    assert fingers_between_columns(row) == ([6, 6, 2] if long_first else [2, 6, 6])


@pytest.mark.parametrize("fingers", [8, 24, 48])
def test_a_ringed_row_is_broken_into_even_parts(fingers):
    kit = with_reach(KIT, 4.0)
    cell = fet(kit, "nfet", 20, 0.5, fingers)
    columns = sorted(tap_columns(cell), key=lambda box: box.left)
    assert columns
    assert farthest_from_a_tap(cell, step=50) <= 4.0
    edges = [-FAR] + [box.left for box in columns] + [FAR]
    gates = [box.bbox().left for box in (region(cell, "poly") & region(cell, "diff")).each()]
    parts = [sum(low < x < high for x in gates) for low, high in zip(edges, edges[1:])]
    assert sum(parts) == fingers and max(parts) - min(parts) <= 1, parts


def test_ring_of_a_mirror_counts_as_its_tap():
    kit = get_kit("sg13g2")
    assert len(tap_columns(mirror(kit, "pfet", "5:6", 33, "n"))) == 2


def test_distance_that_no_break_can_meet_is_refused():
    with pytest.raises(KitError, match="latch-up"):
        fet(with_reach(KIT, 0.2), "nfet", 20, 2, 4)
