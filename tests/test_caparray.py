import dataclasses
import importlib.util
import json
import math
import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from kutla.kits import KitError, get_kit
from kutla.prim import caparray
from kutla.prim.caparray import (DUMMY, TRIM, capacitance, grid_shape, place, unit_from_text,
                                 weights_from_text)

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# sky130_fd_pr__cap_mim_m3_1 at tt, libs.tech/combined/continuous/parameters_cap_nom.spice
sw_cap_mim_ca = 2e-15     # F/um2
sw_cap_mim_dw = 1.5e-07   # m

# kutla.prim exports the function under the module's own name
GENERATOR = importlib.import_module("kutla.prim.caparray")


def hand_value(w, l):
    """C in fF of one W x L um capm from the model card.

    models_capacitors.spice takes C = ca (W + dw) (L + dw), which is an area term, a perimeter
    term with Cp = ca dw / 2, and a constant.
    """
    ca = sw_cap_mim_ca * 1e15
    dw = sw_cap_mim_dw * 1e6
    cp = ca * dw / 2
    return ca * w * l + cp * 2 * (w + l) + ca * dw * dw


def shapes(cell, role, purpose="drawing"):
    layer = KIT.layer(role) if purpose == "drawing" else KIT.pin_layers[role][purpose]
    return list(cell.top.shapes(cell.layout.layer(*layer)).each())


def region(cell, role):
    return db.Region(cell.top.shapes(cell.layout.layer(*KIT.layer(role))))


def units_on(cell, port):
    """Capm rectangles whose top plate the drawn metal joins to a port."""
    m3, m4, via3, capm = (region(cell, role) for role in ("m3", "m4", "via3", "capm"))
    links = via3 - capm
    start = db.Region(port.box)
    third = m3.interacting(start) if port.role == "m3" else db.Region()
    fourth = m4.interacting(start) if port.role == "m4" else db.Region()
    while True:
        grown_third = (third + m3.interacting(links & fourth)).merged()
        grown_fourth = (fourth + m4.interacting(links & grown_third)).merged()
        if grown_third.area() == third.area() and grown_fourth.area() == fourth.area():
            break
        third, fourth = grown_third, grown_fourth
    return [polygon.bbox() for polygon in capm.interacting(via3 & capm & fourth).each()]


# HAND CALCULATION

def test_unit_value_against_model_card():
    cell = caparray(KIT, 50.0, [3, 11, 16], dummy_ring=True)
    capm = {(round(shape.box.width() * KIT.dbu, 4), round(shape.box.height() * KIT.dbu, 4))
            for shape in shapes(cell, "capm")}
    assert capm == {(4.85, 4.85)}
    expected = 3 * hand_value(4.85, 4.85)
    assert cell.values["c1"] == pytest.approx(expected, rel=0.005)
    assert f"c1       {expected:.2f} fF" in cell.summary()


def test_trim_value_against_model_card():
    cell = caparray(KIT, 50.0, [16.4, 8], dummy_ring=True)
    trim = [device for device in cell.devices if device.name.endswith("trim")]
    assert len(trim) == 1
    assert trim[0].w == 4.85 and trim[0].l < 4.85
    assert cell.values["c1"] == pytest.approx(16 * hand_value(4.85, 4.85) + hand_value(trim[0].w, trim[0].l), rel=0.005)
    assert cell.values["c1"] == pytest.approx(16.4 * hand_value(4.85, 4.85), rel=0.005)


def test_kit_parameters_are_the_model_cards():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
    text = path.read_text()
    found = {name: float(re.search(rf"^\.param\s+{name}\s*=\s*{{([-+.\deE]+)\+corner_factor", text, re.M).group(1))
             for name in ("sw_cap_mim_ca", "sw_cap_mim_dw")}
    assert found == {"sw_cap_mim_ca": sw_cap_mim_ca, "sw_cap_mim_dw": sw_cap_mim_dw}
    mim = KIT.extra["mim"]
    assert (mim["ca"], mim["dw"], mim["cp"]) == pytest.approx((sw_cap_mim_ca * 1e15, sw_cap_mim_dw * 1e6, 0.0))


def test_unit_is_nearest_on_grid():
    for request in (2.645, 10.0, 50.0, 123.4, 200.0, 1000.0):
        cell = caparray(KIT, request, [1])
        side = cell.devices[0].w
        drawn = capacitance(KIT, side, side)
        for other in (side - 0.005, side + 0.005):
            assert abs(drawn - request) <= abs(capacitance(KIT, other, other) - request)


def test_smallest_unit_is_the_minimum_capm():
    cell = caparray(KIT, "min", [1])
    assert cell.name == "caparray_umin_w1"
    assert (cell.devices[0].w, cell.devices[0].l) == (1.0, 1.0)
    assert cell.values["c1"] == pytest.approx(hand_value(1.0, 1.0), rel=0.005)


# REFUSALS

LEAST_UNIT = capacitance(KIT, 1.0, 1.0)
MOST_UNIT = capacitance(KIT, 30.0, 30.0)

REFUSED = [
    (dict(unit=LEAST_UNIT - 0.001, weights=[1]), "--unit"),
    (dict(unit=MOST_UNIT + 0.01, weights=[1]), "--unit"),
    (dict(unit="50f", weights=[1]), "--unit"),
    (dict(unit=float("nan"), weights=[1]), "--unit"),
    (dict(unit=True, weights=[1]), "--unit"),
    (dict(unit=50.0, weights=[0.999]), "--weights"),
    (dict(unit=50.0, weights=[]), "--weights"),
    (dict(unit=50.0, weights=[1] * 17), "--weights"),
    (dict(unit=50.0, weights=[257]), "--weights"),
    (dict(unit=50.0, weights=[255.5, 1]), "--weights"),
    (dict(unit=50.0, weights=[2.5, 3.5]), "--weights"),
    (dict(unit=50.0, weights=[16.229]), "--weights"),
    (dict(unit=50.0, weights=[3, float("inf")]), "--weights"),
    (dict(unit=50.0, weights="3,11,16"), "--weights"),
    (dict(unit=50.0, weights=[3], dummy_ring="yes"), "--dummy-ring"),
]


@pytest.mark.parametrize("arguments, option", REFUSED, ids=[str(case[0]) for case in REFUSED])
def test_refusal_names_option_and_draws_nothing(arguments, option, monkeypatch):
    def drawn(*_):
        raise AssertionError("a refused array was drawn")

    monkeypatch.setattr(GENERATOR, "new_cell", drawn)
    with pytest.raises(KitError) as error:
        caparray(KIT, **arguments)
    message = str(error.value)
    assert message.startswith(option)
    assert "\n" not in message


ACCEPTED = [
    dict(unit=LEAST_UNIT, weights=[1]),
    dict(unit=MOST_UNIT, weights=[1]),
    dict(unit=50.0, weights=[1]),
    dict(unit=50.0, weights=[1] * 16),
    dict(unit=50.0, weights=[256]),
    dict(unit=50.0, weights=[254.5, 1]),
    dict(unit=50.0, weights=[16.23]),
]


@pytest.mark.parametrize("arguments", ACCEPTED, ids=[str(case) for case in ACCEPTED])
def test_limits_are_allowed(arguments):
    assert caparray(KIT, **arguments).devices


def test_trim_refusal_gives_smallest_fraction():
    with pytest.raises(KitError, match=r"fractions from 0\.230 to 1"):
        caparray(KIT, 50.0, [16.2])


def test_kit_without_mim_is_refused():
    nokit = dataclasses.replace(KIT, name="nokit", extra={})
    with pytest.raises(KitError, match="nokit has no MIM"):
        caparray(nokit, "min", [1])


def test_command_line_values():
    assert unit_from_text("50f") == 50.0
    assert unit_from_text("12.5") == 12.5
    assert unit_from_text("min") == "min"
    assert weights_from_text("3,11,16") == [3.0, 11.0, 16.0]
    assert weights_from_text("16.4") == [16.4]
    for text in ("50p", "fifty", "-5f", ""):
        with pytest.raises(KitError, match="^--unit"):
            unit_from_text(text)
    for text in ("3,,16", "3;11", ""):
        with pytest.raises(KitError, match="^--weights"):
            weights_from_text(text)


# PORTS AND DEVICES

def test_port_order_and_labels():
    cell = caparray(KIT, 50.0, [3, 11, 16], dummy_ring=True)
    assert cell.port_names == ["c1", "c2", "c3", "bot"]
    assert list(cell.values) == ["c1", "c2", "c3"]
    texts = {shape.text.string for role in ("m3", "m4") for shape in shapes(cell, role, "label")}
    assert texts == set(cell.port_names)
    assert {port.role for port in cell.ports} == {"m3", "m4"}


@pytest.mark.parametrize("unit, weights, ring, units, dummies", [
    ("min", [1], False, 1, 0),
    (50.0, [3, 11, 16], False, 30, 0),
    (50.0, [3, 11, 16], True, 30, 7 * 8 - 30),
    (200.0, [8, 8], True, 16, 6 * 6 - 16),
    (50.0, [16.4, 8], True, 25, 7 * 7 - 25),
    (50.0, [5, 7, 2], False, 14, 2),
])
def test_device_count(unit, weights, ring, units, dummies):
    cell = caparray(KIT, unit, weights, dummy_ring=ring)
    assert len(cell.devices) == units + dummies
    assert len(shapes(cell, "capm")) == len(cell.devices)
    shorted = [device for device in cell.devices if device.terminals == ("bot", "bot")]
    assert len(shorted) == dummies
    assert all(device.model == MODEL for device in cell.devices)
    for index, weight in enumerate(weights):
        net = f"c{index + 1}"
        mine = [device for device in cell.devices if device.terminals == (net, "bot")]
        assert len(mine) == math.ceil(weight)


def test_netlist_lines():
    cell = caparray(KIT, 50.0, [16.4, 8], dummy_ring=True)
    lines = cell.spice().splitlines()
    assert lines[1] == ".subckt caparray_u50f_w16p4_8_ring c1 c2 bot"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 49
    assert "XC1_trim c1 bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=1.85" in devices
    assert all(" m=" not in line.lower() for line in devices)


def test_values_written_beside_the_gds(tmp_path):
    cell = caparray(KIT, 50.0, [3, 11, 16])
    cell.write(tmp_path)
    values = json.loads((tmp_path / f"{cell.name}.values.json").read_text())
    assert values == pytest.approx({"c1": 150.0, "c2": 550.0, "c3": 800.0}, rel=1e-6)


def test_names():
    assert caparray(KIT, 50.0, [3, 11, 16], dummy_ring=True).name == "caparray_u50f_w3_11_16_ring"
    assert caparray(KIT, 200.0, [8, 8]).name == "caparray_u200f_w8_8"
    assert caparray(KIT, 50.0, [16.4, 8], dummy_ring=True).name == "caparray_u50f_w16p4_8_ring"


def test_every_vertex_on_grid():
    grid = KIT.nm("grid")
    cell = caparray(KIT, 123.4, [16.4, 3, 5], dummy_ring=True)
    for index in cell.layout.layer_indexes():
        for shape in cell.top.shapes(index).each():
            if not shape.is_text():
                box = shape.bbox()
                assert box.left % grid == 0 and box.bottom % grid == 0
                assert box.right % grid == 0 and box.top % grid == 0


def test_drawn_wiring_reaches_every_unit():
    cell = caparray(KIT, 50.0, [16.4, 8, 3], dummy_ring=True)
    by_name = {port.name: port for port in cell.ports}
    for index, weight in enumerate([16.4, 8, 3]):
        assert len(units_on(cell, by_name[f"c{index + 1}"])) == math.ceil(weight)
    dummies = [device for device in cell.devices if device.terminals == ("bot", "bot")]
    assert len(units_on(cell, by_name["bot"])) == len(dummies)


# COMMON CENTROID

CENTRED = [
    ([3, 11, 16], False), ([8, 8], False), ([16, 8], True), ([1], False), ([5, 7, 2], False),
    ([2, 3], False), ([1, 2, 4, 8, 16], False), ([16], True), ([3], True), ([9, 9, 9], True),
    ([1, 3], True), ([100, 100, 56], False), ([1, 1, 1, 1], False),
]


@pytest.mark.parametrize("counts, trim", CENTRED, ids=[f"{case[0]}{'+trim' if case[1] else ''}" for case in CENTRED])
def test_centroid_within_half_a_pitch(counts, trim):
    rows, columns = grid_shape(sum(counts) + trim)
    placed = place(counts, rows, columns, trim)
    assert len(placed) == rows * columns
    for index, count in enumerate(counts):
        slots = [slot for slot, owner in placed.items() if owner == index]
        assert len(slots) == count
        row = sum(slot[0] for slot in slots) / count - (rows - 1) / 2
        column = sum(slot[1] for slot in slots) / count - (columns - 1) / 2
        assert abs(row) <= 0.5 and abs(column) <= 0.5, (index, row, column)


@pytest.mark.parametrize("counts", [[16, 8], [3], [1, 1, 5]])
def test_trim_is_at_the_edge(counts):
    rows, columns = grid_shape(sum(counts) + 1)
    placed = place(counts, rows, columns, True)
    trims = [slot for slot, owner in placed.items() if owner == TRIM]
    assert trims == [(rows - 1, columns - 1)]


def test_dummies_take_the_outer_slots():
    rows, columns = grid_shape(14)
    placed = place([5, 7, 2], rows, columns, False)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    reach = {owner: max(math.hypot(slot[0] - centre[0], slot[1] - centre[1])
                        for slot, other in placed.items() if other == owner)
             for owner in set(placed.values())}
    nearest_dummy = min(math.hypot(slot[0] - centre[0], slot[1] - centre[1])
                        for slot, owner in placed.items() if owner == DUMMY)
    assert nearest_dummy == max(reach.values())


def test_drawn_centroid_of_the_user_array():
    cell = caparray(KIT, 50.0, [3, 11, 16], dummy_ring=True)
    centres = [shape.box.center() for shape in shapes(cell, "capm")]
    xs = sorted({point.x for point in centres})
    ys = sorted({point.y for point in centres})
    assert len(xs) == 8 and len(ys) == 7
    core = ((xs[1] + xs[-2]) / 2, (ys[1] + ys[-2]) / 2)
    pitch = (xs[1] - xs[0], ys[1] - ys[0])
    for port, weight in zip(cell.ports, [3, 11, 16]):
        units = [box.center() for box in units_on(cell, port)]
        assert len(units) == weight
        x = sum(point.x for point in units) / weight - core[0]
        y = sum(point.y for point in units) / weight - core[1]
        assert abs(x) <= pitch[0] / 2 and abs(y) <= pitch[1] / 2


# VALUE BENCH

def load_bench():
    spec = importlib.util.spec_from_file_location("caparray_value", ROOT / "benches" / "caparray_value.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = load_bench()
PLATES = ["c1", "c2"]


def test_log_values_are_read():
    log = "Circuit: * caparray\ncap1 = 1.5576067000e+02\n\ncap2 = 5.7e+02\n"
    assert BENCH.measured_values(log, PLATES) == {"c1": 155.76067, "c2": 570.0}


@pytest.mark.parametrize("log, words", [
    ("cap1 = 1.5e+02\n", "no cap2"),
    ("cap1 = 1.5e+02\ncap2 = nan\n", "not a number"),
    ("cap1 = 1.5e+02\ncap2 = 1.2.3\n", "not a number"),
    ("cap1 = 1.5e+02\ncap1 = 1.5e+02\ncap2 = 1\n", "twice"),
    ("", "no cap1 cap2"),
    ("cap1 = 1.5e+02\ncap2 = -0.0e+00\n", "not a capacitance"),
    ("Warning: 'c.x1.c2 0 0 ' is not a valid capacitor instance line, ignored!\ncap1 = 1\ncap2 = 1\n", "Warning"),
    ("Error: no such vector cap2\ncap1 = 1\ncap2 = 1\n", "Error"),
])
def test_bad_log_fails(log, words):
    with pytest.raises(BENCH.BenchError, match=words):
        BENCH.measured_values(log, PLATES)


@pytest.mark.parametrize("measured, worst", [
    ({"c1": 101.0, "c2": 194.0}, 3.0),
    ({"c1": 97.0, "c2": 202.0}, 3.0),
])
def test_worst_value_error_in_either_order(measured, worst):
    lines = BENCH.figures(measured, {"c1": 100.0, "c2": 200.0}, [1, 2], PLATES)
    assert f"worst_err_pct = {worst:.4f}" in lines


@pytest.mark.parametrize("measured, worst", [
    ({"c1": 100.0, "c2": 200.0, "c3": 306.0}, 100 * (1 - 300 / 306)),
    ({"c1": 102.0, "c2": 200.0, "c3": 300.0}, 2.0),
])
def test_worst_ratio_error_in_either_order(measured, worst):
    found = BENCH.worst_ratio_error(measured, [1, 2, 3], ["c1", "c2", "c3"])
    assert found == pytest.approx(worst)


def test_ratio_uses_the_weights():
    assert BENCH.worst_ratio_error({"c1": 164.0, "c2": 80.0}, [16.4, 8], PLATES) == pytest.approx(0.0)
    assert BENCH.worst_ratio_error({"c1": 160.0}, [16], ["c1"]) is None


def test_printed_values_must_be_whole(tmp_path):
    path = tmp_path / "values.json"
    with pytest.raises(BENCH.BenchError, match="can't read"):
        BENCH.printed_values(path, PLATES)
    path.write_text('{"c1": 100.0, "c2": ')
    with pytest.raises(BENCH.BenchError, match="not JSON"):
        BENCH.printed_values(path, PLATES)
    path.write_text('{"c1": 100.0}')
    with pytest.raises(BENCH.BenchError, match="exactly c1 c2"):
        BENCH.printed_values(path, PLATES)
    path.write_text('{"c1": 100.0, "c2": 0}')
    with pytest.raises(BENCH.BenchError, match="not a capacitance"):
        BENCH.printed_values(path, PLATES)
    path.write_text('{"c1": 100.0, "c2": 200}')
    assert BENCH.printed_values(path, PLATES) == {"c1": 100.0, "c2": 200.0}


def test_ports_must_follow_the_weights(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt array c1 c2\n+ bot\nC1 c1 bot 1p\n.ends\n")
    assert BENCH.subckt_ports(netlist, "array") == ["c1", "c2", "bot"]
    assert BENCH.top_plates(["c1", "c2", "bot"], [1, 2], "array") == PLATES
    with pytest.raises(BENCH.BenchError, match="need c1 c2 c3 bot"):
        BENCH.top_plates(["c1", "c2", "bot"], [1, 2, 3], "array")
    with pytest.raises(BENCH.BenchError, match="no .subckt other"):
        BENCH.subckt_ports(netlist, "other")


def test_weights_text():
    assert BENCH.weights_from_text("16.4,8") == [16.4, 8.0]
    for text in ("16.4,,8", "0.5,8", "nan"):
        with pytest.raises(BENCH.BenchError):
            BENCH.weights_from_text(text)


@pytest.fixture
def bench_run(tmp_path, monkeypatch):
    """A signoff-like run folder around an array of two ideal capacitors."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt array c1 c2 bot\nC1 c1 bot 100f\nC2 c2 bot 205f\n.ends array\n")
    values = tmp_path / "array.values.json"
    values.write_text(json.dumps({"c1": 100.0, "c2": 200.0}))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_bench_measures_ideal_capacitors(bench_run, capsys):
    status = BENCH.main(["--cell", "array", "--weights", "1,2", "--values", str(bench_run / "array.values.json")])
    out = capsys.readouterr().out
    assert status == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["c1_ff"]) == pytest.approx(100.0, rel=1e-4)
    assert float(figures["c2_ff"]) == pytest.approx(205.0, rel=1e-4)
    assert float(figures["worst_err_pct"]) == pytest.approx(2.5, abs=1e-3)
    assert float(figures["worst_ratio_err_pct"]) == pytest.approx(100 * (1 - 200 / 205), abs=1e-3)


def test_bench_fails_when_the_simulation_does(bench_run, capsys):
    (bench_run / "cells.spice").write_text(".subckt array c1 c2 bot\nC1 c1 bot 100f\nC2 c2 bot\n.ends array\n")
    status = BENCH.main(["--cell", "array", "--weights", "1,2", "--values", str(bench_run / "array.values.json")])
    captured = capsys.readouterr()
    assert status != 0
    assert "worst_err_pct" not in captured.out


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status = BENCH.main(["--cell", "array", "--weights", "1,2", "--values", "array.values.json"])
    assert status != 0
    assert "SIGNOFF" in capsys.readouterr().err
