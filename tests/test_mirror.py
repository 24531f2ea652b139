import statistics

import pytest

from kutla.kits import KitError, get_kit
from kutla.prim import mirror
from kutla.prim.mirror import centroid_sequence, parse_ratio

KIT = get_kit("sky130")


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


def test_both_counts_odd_is_refused():
    with pytest.raises(KitError, match="both odd"):
        centroid_sequence(3, 5)
    with pytest.raises(KitError, match="both odd"):
        mirror(KIT, "nfet", "1:1", 2)


@pytest.mark.parametrize("text", ["5-6", "0:1", "1:100", ":3", "5:6:7", "a:b", ""])
def test_bad_ratio_is_refused(text):
    with pytest.raises(KitError, match="--ratio"):
        parse_ratio(text)


def test_ratio_limits():
    assert parse_ratio("1:99") == (1, 99)
    assert parse_ratio("5:6") == (5, 6)


def test_units_must_fill_the_ratio():
    with pytest.raises(KitError, match="multiple of 11"):
        mirror(KIT, "nfet", "5:6", 12, "p")
    cell = mirror(KIT, "nfet", "5:6", 22, "p")
    kinds = [device.name.rstrip("0123456789") for device in cell.devices]
    assert kinds.count("A") == 10 and kinds.count("B") == 12 and kinds.count("D") == 4


@pytest.mark.parametrize("kind, ring", [("nfet", "n"), ("pfet", "p"), ("nfet", "x")])
def test_ring_of_the_other_kind_is_refused(kind, ring):
    with pytest.raises(KitError, match="--ring"):
        mirror(KIT, kind, "1:1", 4, ring)


def test_reference_is_diode_connected_and_ports_in_order():
    cell = mirror(KIT, "nfet", "5:6", 11, "p")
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


def test_ring_record_follows_the_request():
    ringed = mirror(KIT, "nfet", "1:4", 5, "p")
    assert [(group.ring, len(group.gates)) for group in ringed.groups] == [("p", 9)]
    assert mirror(KIT, "pfet", "1:4", 5, "none").groups == []
