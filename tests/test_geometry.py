import klayout.db as db
import pytest

from kutla.kits import KitError, get_kit
from kutla.prim import fet, pair
from kutla.prim.mos import arrange, pair_sequence
from kutla.sweep import cells

KIT = get_kit("sky130")
SWEEP = cells(KIT)
MOS = [cell for cell in SWEEP if any("fet" in device.model for device in cell.devices)]


def region(cell, role):
    layer = cell.layout.layer(*KIT.layer(role))
    return db.Region(cell.top.begin_shapes_rec(layer))


def gates(cell):
    return list((region(cell, "poly") & region(cell, "diff")).merged().each())


@pytest.mark.parametrize("cell", MOS, ids=lambda cell: cell.name)
def test_each_finger_has_the_drawn_w_and_l(cell):
    found = gates(cell)
    assert len(found) == len(cell.devices)
    for gate in found:
        assert gate.is_box()
        box = gate.bbox()
        sizes = {(round(box.width() * KIT.dbu, 4), round(box.height() * KIT.dbu, 4))}
        assert sizes <= {(device.l, device.w) for device in cell.devices}


@pytest.mark.parametrize("cell", SWEEP, ids=lambda cell: cell.name)
def test_every_vertex_on_grid(cell):
    grid = KIT.nm("grid")
    for index in cell.layout.layer_indexes():
        for shape in cell.top.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % grid == 0 and point.y % grid == 0, (cell.name, point)
            for hole in range(shape.polygon.holes()):
                for point in shape.polygon.each_point_hole(hole):
                    assert point.x % grid == 0 and point.y % grid == 0


@pytest.mark.parametrize("cell", MOS, ids=lambda cell: cell.name)
def test_pfet_gates_sit_in_nwell_and_nfet_gates_do_not(cell):
    wells = region(cell, "nwell")
    kinds = {"pfet" if "pfet" in device.model else "nfet" for device in cell.devices}
    assert len(kinds) == 1
    inside = region(cell, "poly") & region(cell, "diff") & wells
    if kinds == {"pfet"}:
        assert inside.area() == (region(cell, "poly") & region(cell, "diff")).area()
    else:
        assert inside.is_empty()


def test_every_port_is_labelled_on_metal():
    cell = pair(KIT, 10, 0.5, 8, "ABBA", 2)
    texts = set()
    for role in ("m1", "m2"):
        layer = cell.layout.layer(*KIT.pin_layers[role]["label"])
        texts |= {shape.text.string for shape in cell.top.shapes(layer).each() if shape.is_text()}
    assert texts == set(cell.port_names)


def test_sweep_names_are_unique_and_enough():
    names = [cell.name for cell in SWEEP]
    assert len(names) >= 16
    assert len(set(names)) == len(names)


def test_sweep_matches_signoff_configuration():
    import tomllib
    from pathlib import Path

    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "prims-sky130.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in SWEEP]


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


def test_size_limits_just_past_the_kit_minimum():
    low_w, low_l = KIT.w_range[0], KIT.l_range[0]
    fet(KIT, "nfet", low_w, low_l, 1)
    with pytest.raises(KitError):
        fet(KIT, "nfet", round(low_w - 0.005, 3), low_l, 1)
    with pytest.raises(KitError):
        fet(KIT, "nfet", low_w, round(low_l - 0.005, 3), 1)
