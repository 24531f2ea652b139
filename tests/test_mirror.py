import statistics

import klayout.db as db
import pytest

from kutla.kits import KitError, get_kit
from kutla.prim import mirror
from kutla.prim.mirror import centroid_sequence, centroid_sequence_many, device_letters, parse_ratio

KITS = [get_kit("sky130"), get_kit("sg13g2")]


def centroids(sequence):
    return [statistics.mean(k for k, device in enumerate(sequence) if device == letter) for letter in "AB"]


@pytest.mark.parametrize("reference, output", [(5, 6), (6, 5), (1, 4), (4, 1), (2, 2), (4, 16), (3, 6), (10, 12)])
def test_both_devices_share_the_row_centre(reference, output):
    sequence = centroid_sequence(reference, output)
    assert sequence.count("A") == reference and sequence.count("B") == output
    centre = (len(sequence) - 1) / 2
    assert centroids(sequence) == [centre, centre]
    assert sequence == sequence[::-1]


def test_units_are_spread_and_not_bunched():
    sequence = "".join(centroid_sequence(5, 6))
    assert "BBBB" not in sequence and "AAA" not in sequence


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_both_counts_odd_is_refused(kit):
    with pytest.raises(KitError, match="both odd"):
        centroid_sequence(3, 5)
    with pytest.raises(KitError, match="both odd"):
        mirror(kit, "nfet", "1:1", 2)


@pytest.mark.parametrize("text", ["5-6", "0:1", "1:100", ":3", "5:6:7", "a:b", ""])
def test_bad_ratio_is_refused(text):
    with pytest.raises(KitError, match="--ratio"):
        parse_ratio(text)


def test_ratio_limits():
    assert parse_ratio("1:99") == (1, 99)
    assert parse_ratio("5:6") == (5, 6)


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_units_must_fill_the_ratio(kit):
    with pytest.raises(KitError, match="multiple of 11"):
        mirror(kit, "nfet", "5:6", 12, "p")
    cell = mirror(kit, "nfet", "5:6", 22, "p")
    kinds = [device.name.rstrip("0123456789") for device in cell.devices]
    assert kinds.count("A") == 10 and kinds.count("B") == 12 and kinds.count("D") == 4


@pytest.mark.parametrize("kind, ring", [("nfet", "n"), ("pfet", "p"), ("nfet", "x")])
@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_ring_of_the_other_kind_is_refused(kind, ring, kit):
    with pytest.raises(KitError, match="--ring"):
        mirror(kit, kind, "1:1", 4, ring)


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_reference_is_diode_connected_and_ports_in_order(kit):
    cell = mirror(kit, "nfet", "5:6", 11, "p")
    assert cell.port_names == ["dref", "dout", "s", "b"]
    for device in cell.devices:
        drain, gate, source, bulk = device.terminals
        if device.name.startswith("A"):
            assert (drain, gate, source) == ("dref", "dref", "s")
        elif device.name.startswith("B"):
            assert (drain, gate, source) == ("dout", "dref", "s")
        else:
            assert (drain, gate, source) == ("b", "b", "b")
        assert bulk == "b"


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_ring_record_follows_the_request(kit):
    ringed = mirror(kit, "nfet", "1:4", 5, "p")
    assert [(group.ring, len(group.gates)) for group in ringed.groups] == [("p", 9)]
    assert mirror(kit, "pfet", "1:4", 5, "none").groups == []


@pytest.mark.parametrize("kit, size", [(KITS[0], (2.0, 1.0)), (KITS[1], (2.0, 3.0))], ids=["sky130", "sg13g2"])
def test_unit_size_defaults_to_the_kits_and_can_be_given(kit, size):
    assert {(device.w, device.l) for device in mirror(kit, "nfet", "1:4", 5, "p").devices} == {size}
    assert {(device.w, device.l) for device in mirror(kit, "nfet", "1:4", 5, "p", w=4, l=0.5).devices} == {(4, 0.5)}


# LATCH-UP WITHOUT A RING

def tap_columns_and_gates(cell):
    """Tap columns (diffusion without poly over it) and gate-bearing diffusion, from the layout."""
    kit = cell.kit
    layout, top = cell.layout, cell.top
    def region(role):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(role))))
    diffusion = (region("diff") + region("tap")).merged()
    poly = region("poly")
    return diffusion.not_interacting(poly), diffusion.interacting(poly)


def farthest_in_layout(cell):
    columns, active = tap_columns_and_gates(cell)
    boxes = [polygon.bbox() for polygon in columns.each()]
    worst = 0
    for polygon in active.each():
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, 10):
            worst = max(worst, min(max(column.left - x, x - column.right, 0) for column in boxes))
    return worst * cell.kit.dbu


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
@pytest.mark.parametrize("units", [10, 15, 20, 25])
def test_rows_without_ring_keep_every_diffusion_near_a_tap(kit, units):
    reach = kit.rule("latchup_tap_distance")
    try:
        cell = mirror(kit, "pfet", "1:4", units, "none")
    except KitError as error:
        assert "--ring" in str(error)
        return
    columns, _ = tap_columns_and_gates(cell)
    assert columns.count() in (2, 3)
    assert farthest_in_layout(cell) <= reach


def test_centre_tap_appears_exactly_when_the_end_taps_fall_short():
    kit = KITS[1]
    reach = kit.rule("latchup_tap_distance")
    counts = {}
    for units in (5, 10):
        plain = mirror(kit, "pfet", "1:4", units, "none", l=1)
        counts[units] = tap_columns_and_gates(plain)[0].count()
        assert farthest_in_layout(plain) <= reach
    assert counts == {5: 2, 10: 2}
    long_row = mirror(kit, "pfet", "1:4", 10, "none")
    columns, _ = tap_columns_and_gates(long_row)
    assert columns.count() == 3
    # the centre column sits on the row's axis of symmetry
    xs = sorted(polygon.bbox().center().x for polygon in columns.each())
    assert xs[1] - xs[0] == xs[2] - xs[1]


def test_odd_row_too_long_for_end_taps_is_refused():
    with pytest.raises(KitError, match="--ring n"):
        mirror(KITS[1], "pfet", "5:6", 11 * 3, "none")
    assert mirror(KITS[1], "pfet", "5:6", 11 * 3, "n").groups


# SEVERAL OUTPUTS

@pytest.mark.parametrize("counts", [[4, 6, 6], [1, 4, 4], [8, 2, 2, 2], [2, 2, 2], [4, 2, 2], [6, 3, 2]])
def test_every_device_of_a_bank_shares_the_row_centre(counts):
    sequence = centroid_sequence_many(counts)
    letters = device_letters(len(counts))
    assert [sequence.count(letter) for letter in letters] == counts
    assert sequence == sequence[::-1]
    centre = (len(sequence) - 1) / 2
    for letter in letters:
        assert statistics.mean(k for k, device in enumerate(sequence) if device == letter) == centre


def test_bank_with_two_odd_counts_is_refused():
    with pytest.raises(KitError, match="2 are odd"):
        centroid_sequence_many([2, 3, 3])


def test_bank_letters_leave_d_to_the_dummies():
    assert device_letters(5) == ["A", "B", "C", "E", "F"]
    assert device_letters(12) == ["A", "B", "C", "E", "F", "G", "H", "J", "K", "L", "M", "N"]


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_bank_of_eleven_outputs(kit):
    cell = mirror(kit, "pfet", ":".join(["1"] * 12), 24, "n", outputs=11)
    assert cell.port_names == ["dref"] + [f"dout{k}" for k in range(1, 12)] + ["s", "b"]
    drains = dict(zip(device_letters(12), ["dref"] + [f"dout{k}" for k in range(1, 12)]))
    counts = {}
    for device in cell.devices:
        letter = device.name.rstrip("0123456789")
        counts[letter] = counts.get(letter, 0) + 1
        if letter != "D":
            assert device.terminals == (drains[letter], "dref", "s", "b")
    assert counts == {**{letter: 2 for letter in drains}, "D": 4}


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_bank_ports_and_terminals(kit):
    cell = mirror(kit, "nfet", "2:3:3", 16, "p", w=1.25, l=0.35, outputs=2)
    assert cell.port_names == ["dref", "dout1", "dout2", "s", "b"]
    drains = {"A": "dref", "B": "dout1", "C": "dout2", "D": "b"}
    counts = {}
    for device in cell.devices:
        letter = device.name.rstrip("0123456789")
        counts[letter] = counts.get(letter, 0) + 1
        drain, gate, source, bulk = device.terminals
        assert drain == drains[letter]
        assert (gate, source) == (("b", "b") if letter == "D" else ("dref", "s"))
    assert counts == {"A": 4, "B": 6, "C": 6, "D": 4}
    assert [group.ring for group in cell.groups] == ["p"]


@pytest.mark.parametrize("ratio, units, ring, message", [
    ("2:3", 16, "p", "3 whole numbers"),
    ("2:3:3:3", 16, "p", "3 whole numbers"),
    ("2:0:3", 10, "p", "3 whole numbers"),
    ("2:3:3", 12, "p", "multiple of 8"),
    ("2:3:3", 8, "p", "at most one count may be odd"),
    ("2:3:3", 16, "none", "--ring must be p"),
    ("2:3:3", 16, "n", "--ring must be p"),
])
def test_bad_bank_is_refused(ratio, units, ring, message):
    with pytest.raises(KitError, match=message):
        mirror(KITS[0], "nfet", ratio, units, ring, outputs=2)


@pytest.mark.parametrize("outputs", [0, 12, 1.5])
def test_output_count_out_of_range_is_refused(outputs):
    with pytest.raises(KitError, match="outputs"):
        mirror(KITS[0], "nfet", "1:1:1", 6, "p", outputs=outputs)


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_one_output_draws_as_before(kit):
    plain = mirror(kit, "pfet", "5:6", 11, "n")
    explicit = mirror(kit, "pfet", "5:6", 11, "n", outputs=1)
    assert plain.name == explicit.name
    assert plain.top.bbox() == explicit.top.bbox()
    assert plain.spice() == explicit.spice()
