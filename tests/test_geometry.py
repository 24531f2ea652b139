import klayout.db as db
import pytest

from kutla.kits import KitError, get_kit
from kutla.prim import fet, pair
from kutla.prim.mos import arrange, pair_sequence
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
    for sky130, sg13g2 in zip(SWEEPS["sky130"], SWEEPS["sg13g2"], strict=True):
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
