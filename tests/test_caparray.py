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
from kutla.prim.caparray import (DUMMY, MAX_SLOTS, TRIM, capacitance, grid_shape, place, track_order, trim_order,
                                 trim_slots, unit_from_text, unit_range, unit_side, weights_from_text)
from kutla.sweep import POINTS, SKY130_POINTS

ROOT = Path(__file__).resolve().parents[1]
KITS = {name: get_kit(name) for name in ("sky130", "sg13g2")}
KIT_NAMES = list(KITS)
MODELS = {"sky130": "sky130_fd_pr__cap_mim_m3_1", "sg13g2": "cap_cmim"}

# sky130_fd_pr__cap_mim_m3_1 at tt, libs.tech/combined/continuous/parameters_cap_nom.spice
sw_cap_mim_ca = 2e-15     # F/um2
sw_cap_mim_dw = 1.5e-07   # m

# cap_cmim at cap_typ: cap_carea in libs.tech/ngspice/models/cornerCAP.lib and CJSW of
# cmim_core in capacitors_mod.lib. cap_cmim divides W and L by 1e-6 before the core.
cap_carea = 1.5e-15       # F/um2
CJSW = 40e-18             # F/um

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


def hand_value_sg13g2(w, l):
    """C in fF of one W x L um MIM from the cmim_core model card."""
    return (cap_carea * w * l + CJSW * 2 * (w + l)) * 1e15


HAND = {"sky130": hand_value, "sg13g2": hand_value_sg13g2}


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return KITS[request.param]


def shapes(cell, role, purpose="drawing"):
    kit = cell.kit
    layer = kit.layer(role) if purpose == "drawing" else kit.pin_layers[role][purpose]
    return list(cell.top.shapes(cell.layout.layer(*layer)).each())


def region(cell, role):
    return db.Region(cell.top.shapes(cell.layout.layer(*cell.kit.layer(role))))


def units_on(cell, port):
    """Capm rectangles whose top plate the drawn metal joins to a port."""
    plate, top, capm = (region(cell, role) for role in ("plate", "top", "capm"))
    links = region(cell, "top_via") - capm
    contacts = region(cell, "cap_via") & capm
    start = db.Region(port.box)
    lower = plate.interacting(start) if port.role == "plate" else db.Region()
    upper = top.interacting(start) if port.role == "top" else db.Region()
    while True:
        grown_lower = (lower + plate.interacting(links & upper)).merged()
        grown_upper = (upper + top.interacting(links & grown_lower)).merged()
        if grown_lower.area() == lower.area() and grown_upper.area() == upper.area():
            break
        lower, upper = grown_lower, grown_upper
    return [polygon.bbox() for polygon in capm.interacting(contacts & upper).each()]


# HAND CALCULATION

def test_unit_value_against_model_card():
    kit = KITS["sky130"]
    cell = caparray(kit, 50.0, [3, 11, 16], dummy_ring=True)
    capm = {(round(shape.box.width() * kit.dbu, 4), round(shape.box.height() * kit.dbu, 4))
            for shape in shapes(cell, "capm")}
    assert capm == {(4.85, 4.85)}
    expected = 3 * hand_value(4.85, 4.85)
    assert cell.values["c1"] == pytest.approx(expected, rel=0.005)
    assert f"c1       {expected:.2f} fF" in cell.summary()


def test_trim_value_against_model_card():
    kit = KITS["sky130"]
    cell = caparray(kit, 50.0, [16.4, 8], dummy_ring=True)
    trim = [device for device in cell.devices if device.name.endswith("trim")]
    assert len(trim) == 1
    assert trim[0].w == 4.85 and trim[0].l < 4.85
    assert cell.values["c1"] == pytest.approx(16 * hand_value(4.85, 4.85) + hand_value(trim[0].w, trim[0].l), rel=0.005)
    assert cell.values["c1"] == pytest.approx(16.4 * hand_value(4.85, 4.85), rel=0.005)


def grid_step_value(kit, side_um):
    """Value in fF of one grid step of trim length on a unit of the given side."""
    grid = kit.rule("grid")
    return capacitance(kit, side_um, grid) - capacitance(kit, side_um, 0.0)


@pytest.mark.parametrize("unit, weights", [
    (25.0, [12.6, 12.6]), (25.0, [4.5, 4.5]), (25.0, [34.6, 34.6]), (50.0, [16.4, 8.7]), (50.0, [8.7, 16.4]),
    (50.0, [5.7, 3.45, 9.9]), (123.4, [16.4, 3, 5.3]),
])
def test_each_capacitor_is_its_weight_within_the_trim_grid(kit, unit, weights):
    cell = caparray(kit, unit, weights, dummy_ring=True)
    side = unit_side(kit, unit) * kit.dbu
    one = capacitance(kit, side, side)
    step = grid_step_value(kit, side)
    for index, weight in enumerate(weights):
        error = abs(cell.values[f"c{index + 1}"] - weight * one)
        assert error <= step / 2 + 1e-9, (index, error, step)
        trims = [device for device in cell.devices if device.name == f"C{index + 1}_trim"]
        assert len(trims) == (weight != math.floor(weight))


# The least trim of a 25 fF unit is 0.325 of it on SKY130 and 0.498 on SG13G2.
def test_equal_weights_draw_equal_sides(kit):
    cell = caparray(kit, 25.0, [12.6, 12.6], dummy_ring=True)
    assert cell.values["c1"] == pytest.approx(cell.values["c2"], rel=1e-12)
    trims = sorted((device for device in cell.devices if device.name.endswith("_trim")), key=lambda device: device.name)
    assert [device.name for device in trims] == ["C1_trim", "C2_trim"]
    assert (trims[0].w, trims[0].l) == (trims[1].w, trims[1].l)


def test_drawn_trims_of_equal_weights_mirror_about_the_centre(kit):
    cell = caparray(kit, 25.0, [12.6, 12.6], dummy_ring=True)
    boxes = [shape.box for shape in shapes(cell, "capm")]
    side = max(box.height() for box in boxes)
    short = [box for box in boxes if box.height() < side]
    assert len(short) == 2
    by_name = {port.name: port for port in cell.ports}
    first, second = ([box for box in units_on(cell, by_name[net]) if box.height() < side] for net in ("c1", "c2"))
    assert len(first) == 1 and len(second) == 1
    first, second = first[0], second[0]
    outline = db.Region(boxes).bbox()
    # the slots of the two trims (each drawn from its slot's lower edge) mirror about the centre
    assert first.width() == second.width() and first.height() == second.height()
    assert first.left + second.right == outline.left + outline.right
    assert (first.bottom + side) + second.bottom == outline.bottom + outline.top


def test_two_trims_in_the_netlist():
    cell = caparray(KITS["sky130"], 25.0, [12.4, 12.4], dummy_ring=True)
    lines = cell.spice().splitlines()
    assert lines[1] == ".subckt caparray_u25f_w12p4_12p4_ring c1 c2 bot"
    assert "XC1_trim c1 bot sky130_fd_pr__cap_mim_m3_1 W=3.385 L=1.265" in lines
    assert "XC2_trim c2 bot sky130_fd_pr__cap_mim_m3_1 W=3.385 L=1.265" in lines


def test_command_line_text_gives_the_slot_count():
    from kutla.cli import ALLOWED
    assert f"at most {MAX_SLOTS} units and trim units" in ALLOWED["--weights"]


def test_command_line_refuses_garbled_weights(tmp_path):
    import subprocess
    import sys
    command = [sys.executable, "-m", "kutla.cli", "prim", "caparray", "--kit", "sky130", "--unit", "25f",
               "--weights", "12.4;12.4", "--dummy-ring"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 2
    assert "--weights must be numbers separated by commas" in result.stderr
    assert not any(tmp_path.rglob("*.gds"))


def test_kit_parameters_are_the_model_cards():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
    text = path.read_text()
    found = {name: float(re.search(rf"^\.param\s+{name}\s*=\s*{{([-+.\deE]+)\+corner_factor", text, re.M).group(1))
             for name in ("sw_cap_mim_ca", "sw_cap_mim_dw")}
    assert found == {"sw_cap_mim_ca": sw_cap_mim_ca, "sw_cap_mim_dw": sw_cap_mim_dw}
    mim = KITS["sky130"].extra["mim"]
    assert (mim["ca"], mim["dw"], mim["cp"]) == pytest.approx((sw_cap_mim_ca * 1e15, sw_cap_mim_dw * 1e6, 0.0))


def test_sg13g2_unit_value_against_model_card():
    kit = KITS["sg13g2"]
    cell = caparray(kit, 50.0, [3, 11, 16], dummy_ring=True)
    capm = {(round(shape.box.width() * kit.dbu, 4), round(shape.box.height() * kit.dbu, 4))
            for shape in shapes(cell, "capm")}
    assert capm == {(5.72, 5.72)}
    # the perimeter term is 1.8 % of this unit
    expected = 3 * hand_value_sg13g2(5.72, 5.72)
    assert cell.values["c1"] == pytest.approx(expected, rel=1e-4)
    assert f"c1       {expected:.2f} fF" in cell.summary()


def test_sg13g2_trim_value_against_model_card():
    kit = KITS["sg13g2"]
    cell = caparray(kit, 50.0, [16.4, 8], dummy_ring=True)
    trim = [device for device in cell.devices if device.name.endswith("trim")]
    assert len(trim) == 1
    assert trim[0].w == 5.72 and trim[0].l < 5.72
    expected = 16 * hand_value_sg13g2(5.72, 5.72) + hand_value_sg13g2(trim[0].w, trim[0].l)
    assert cell.values["c1"] == pytest.approx(expected, rel=1e-4)
    assert cell.values["c1"] == pytest.approx(16.4 * hand_value_sg13g2(5.72, 5.72), rel=0.005)


def test_sg13g2_kit_parameters_are_the_model_cards():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    corners = (models / "cornerCAP.lib").read_text()
    sections = dict(re.findall(r"^\.LIB\s+(\w+)\n(.*?)^\.ENDL", corners, re.M | re.S))
    area = {name: re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", sections[name], re.M).group(1)
            for name in ("cap_typ", "cap_bcs", "cap_wcs")}
    assert area == {"cap_typ": "1.5E-15", "cap_bcs": "0.9*1.5E-15", "cap_wcs": "1.1*1.5E-15"}
    assert float(area["cap_typ"]) == cap_carea

    core = (models / "capacitors_mod.lib").read_text()
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", core, re.M).group(1)
    values = dict(re.findall(r"(\w+)=(\S+)", card))
    assert values["CJ"] == "cap_carea"
    assert float(values["CJSW"]) == CJSW
    subckt = re.search(r"^\.subckt cap_cmim .*?^\.ends cap_cmim", core, re.M | re.S).group(0)
    assert re.search(r"^\.param sf=1E-6$", subckt, re.M)
    assert "cmim_core l=l/sf w=w/sf scale=1" in subckt

    mim = KITS["sg13g2"].extra["mim"]
    assert (mim["ca"], mim["dw"], mim["cp"]) == pytest.approx((cap_carea * 1e15, 0.0, CJSW * 1e15))


def test_unit_is_nearest_on_grid(kit):
    for request in (unit_range(kit)[0], 10.0, 50.0, 123.4, 200.0, 1000.0):
        cell = caparray(kit, request, [1])
        side = cell.devices[0].w
        drawn = capacitance(kit, side, side)
        for other in (side - 0.005, side + 0.005):
            assert abs(drawn - request) <= abs(capacitance(kit, other, other) - request)


# The smallest SG13G2 unit is the least MIM that holds the 2 x 2 Vmim contact:
# 2 x 0.42 um cuts, 0.42 um apart, 0.36 um inside the MIM on each side.
@pytest.mark.parametrize("name, side", [("sky130", 1.0), ("sg13g2", 1.98)])
def test_smallest_unit_is_the_least_capm(name, side):
    cell = caparray(KITS[name], "min", [1])
    assert cell.name == "caparray_umin_w1"
    assert (cell.devices[0].w, cell.devices[0].l) == (side, side)
    assert cell.values["c1"] == pytest.approx(HAND[name](side, side), rel=1e-4)


# REFUSALS

def refused_cases(name):
    kit = KITS[name]
    least, most = unit_range(kit)
    # the shortest trim of a 50 fF unit: 1 um of 4.85 um on SKY130, 1.98 um of 5.72 um on SG13G2
    past_trim = {"sky130": 16.229, "sg13g2": 16.351}[name]
    at_trim = {"sky130": 16.23, "sg13g2": 16.352}[name]
    return [
        (name, dict(unit=least - 0.001, weights=[1]), "--unit"),
        (name, dict(unit=most + 0.01, weights=[1]), "--unit"),
        (name, dict(unit="50f", weights=[1]), "--unit"),
        (name, dict(unit=float("nan"), weights=[1]), "--unit"),
        (name, dict(unit=True, weights=[1]), "--unit"),
        (name, dict(unit=50.0, weights=[0.999]), "--weights"),
        (name, dict(unit=50.0, weights=[]), "--weights"),
        (name, dict(unit=50.0, weights=[1] * 17), "--weights"),
        (name, dict(unit=50.0, weights=[257]), "--weights"),
        (name, dict(unit=50.0, weights=[255.5, 1]), "--weights"),
        (name, dict(unit=50.0, weights=[253.5, 1.5, 1]), "--weights"),
        (name, dict(unit=50.0, weights=[past_trim]), "--weights"),
        (name, dict(unit=50.0, weights=[at_trim, past_trim - 8]), "--weights"),
        (name, dict(unit=50.0, weights=[past_trim, at_trim - 8]), "--weights"),
        (name, dict(unit=50.0, weights=[12.4, float("nan")]), "--weights"),
        (name, dict(unit=50.0, weights=[3, float("inf")]), "--weights"),
        (name, dict(unit=50.0, weights="3,11,16"), "--weights"),
        (name, dict(unit=50.0, weights=[3], dummy_ring="yes"), "--dummy-ring"),
    ]


REFUSED = [case for name in KIT_NAMES for case in refused_cases(name)]


@pytest.mark.parametrize("name, arguments, option", REFUSED, ids=[f"{case[0]}-{case[1]}" for case in REFUSED])
def test_refusal_names_option_and_draws_nothing(name, arguments, option, monkeypatch):
    def drawn(*_):
        raise AssertionError("a refused array was drawn")

    monkeypatch.setattr(GENERATOR, "new_cell", drawn)
    with pytest.raises(KitError) as error:
        caparray(KITS[name], **arguments)
    message = str(error.value)
    assert message.startswith(option)
    assert "\n" not in message


def accepted_cases(name):
    kit = KITS[name]
    least, most = unit_range(kit)
    at_trim = {"sky130": 16.23, "sg13g2": 16.352}[name]
    return [
        (name, dict(unit=least, weights=[1])),
        (name, dict(unit=most, weights=[1])),
        (name, dict(unit=50.0, weights=[1])),
        (name, dict(unit=50.0, weights=[1] * 16)),
        (name, dict(unit=50.0, weights=[256])),
        (name, dict(unit=50.0, weights=[254.5, 1])),
        (name, dict(unit=50.0, weights=[at_trim])),
        (name, dict(unit=50.0, weights=[at_trim, at_trim - 8])),
        (name, dict(unit=50.0, weights=[2.5, 3.5])),
        (name, dict(unit=50.0, weights=[253.5, 1.5])),
        (name, dict(unit=50.0, weights=[1.5] * 16)),
    ]


ACCEPTED = [case for name in KIT_NAMES for case in accepted_cases(name)]


@pytest.mark.parametrize("name, arguments", ACCEPTED, ids=[f"{case[0]}-{case[1]}" for case in ACCEPTED])
def test_limits_are_allowed(name, arguments):
    assert caparray(KITS[name], **arguments).devices


@pytest.mark.parametrize("name, fraction", [("sky130", "0.230"), ("sg13g2", "0.352")])
def test_trim_refusal_gives_smallest_fraction(name, fraction):
    with pytest.raises(KitError, match=rf"fractions from {re.escape(fraction)} to 1"):
        caparray(KITS[name], 50.0, [16.2])


def test_kit_without_mim_is_refused(kit):
    nokit = dataclasses.replace(kit, name="nokit", extra={})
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
    assert weights_from_text("12.4,12.4") == [12.4, 12.4]
    for text in ("3,,16", "3;11", "", "12.4.4,12.4", "12.4,", "12,4;12,4"):
        with pytest.raises(KitError, match="^--weights"):
            weights_from_text(text)


# PORTS AND DEVICES

def test_port_order_and_labels(kit):
    cell = caparray(kit, 50.0, [3, 11, 16], dummy_ring=True)
    assert cell.port_names == ["c1", "c2", "c3", "bot"]
    assert list(cell.values) == ["c1", "c2", "c3"]
    texts = {shape.text.string for role in ("plate", "top") for shape in shapes(cell, role, "label")}
    assert texts == set(cell.port_names)
    assert {port.role for port in cell.ports} == {"plate", "top"}


@pytest.mark.parametrize("unit, weights, ring, units, dummies", [
    ("min", [1], False, 1, 0),
    (50.0, [3, 11, 16], False, 30, 0),
    (50.0, [3, 11, 16], True, 30, 7 * 8 - 30),
    (200.0, [8, 8], True, 16, 6 * 6 - 16),
    (50.0, [16.4, 8], True, 25, 7 * 7 - 25),
    (50.0, [5, 7, 2], False, 14, 2),
    (25.0, [12.6, 12.6], True, 26, 7 * 8 - 26),
    (50.0, [16.4, 8.5], False, 26, 5 * 6 - 26),
])
def test_device_count(kit, unit, weights, ring, units, dummies):
    cell = caparray(kit, unit, weights, dummy_ring=ring)
    assert len(cell.devices) == units + dummies
    assert len(shapes(cell, "capm")) == len(cell.devices)
    shorted = [device for device in cell.devices if device.terminals == ("bot", "bot")]
    assert len(shorted) == dummies
    assert all(device.model == MODELS[kit.name] for device in cell.devices)
    for index, weight in enumerate(weights):
        net = f"c{index + 1}"
        mine = [device for device in cell.devices if device.terminals == (net, "bot")]
        assert len(mine) == math.ceil(weight)


def summary_of(cell):
    nets = sorted({device.terminals for device in cell.devices})
    return (cell.name, cell.port_names, len(cell.devices),
            {terminals: sum(device.terminals == terminals for device in cell.devices) for terminals in nets})


def test_sky130_points_are_drawn_only_on_sky130():
    from kutla import sweep
    names = {kit.name: [cell.name for cell in sweep.cells(kit)] for kit in KITS.values()}
    assert "caparray_u25f_w12p4_12p4_ring" in names["sky130"]
    assert "caparray_u25f_w12p4_12p4_ring" not in names["sg13g2"]
    assert len(names["sky130"]) == len(POINTS) + len(SKY130_POINTS)
    assert len(names["sg13g2"]) == len(POINTS)


def test_both_kits_give_the_same_ports_and_devices_at_every_sweep_point():
    points = [arguments for primitive, arguments in POINTS if primitive is caparray]
    assert len(points) == 6
    for arguments in points:
        sky130, sg13g2 = (caparray(KITS[name], **arguments) for name in KIT_NAMES)
        assert summary_of(sky130) == summary_of(sg13g2)
        assert [port.role for port in sky130.ports] == [port.role for port in sg13g2.ports]


@pytest.mark.parametrize("name, line", [
    ("sky130", "XC1_trim c1 bot sky130_fd_pr__cap_mim_m3_1 W=4.85 L=1.85"),
    ("sg13g2", "XC1_trim c1 bot cap_cmim W=5.72u L=2.255u"),
])
def test_netlist_lines(name, line):
    cell = caparray(KITS[name], 50.0, [16.4, 8], dummy_ring=True)
    lines = cell.spice().splitlines()
    assert lines[1] == ".subckt caparray_u50f_w16p4_8_ring c1 c2 bot"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 49
    assert line in devices
    assert all(" m=" not in line.lower() for line in devices)


# SG13G2 units are 49.993 fF, the nearest on its 5 nm grid.
@pytest.mark.parametrize("name, rel", [("sky130", 1e-6), ("sg13g2", 2e-4)])
def test_values_written_beside_the_gds(tmp_path, name, rel):
    cell = caparray(KITS[name], 50.0, [3, 11, 16])
    cell.write(tmp_path)
    values = json.loads((tmp_path / f"{cell.name}.values.json").read_text())
    assert values == pytest.approx({"c1": 150.0, "c2": 550.0, "c3": 800.0}, rel=rel)


def test_names(kit):
    assert caparray(kit, 50.0, [3, 11, 16], dummy_ring=True).name == "caparray_u50f_w3_11_16_ring"
    assert caparray(kit, 200.0, [8, 8]).name == "caparray_u200f_w8_8"
    assert caparray(kit, 50.0, [16.4, 8], dummy_ring=True).name == "caparray_u50f_w16p4_8_ring"


def test_every_vertex_on_grid(kit):
    grid = kit.nm("grid")
    cell = caparray(kit, 123.4, [16.4, 3, 5], dummy_ring=True)
    for index in cell.layout.layer_indexes():
        for shape in cell.top.shapes(index).each():
            if not shape.is_text():
                box = shape.bbox()
                assert box.left % grid == 0 and box.bottom % grid == 0
                assert box.right % grid == 0 and box.top % grid == 0


@pytest.mark.parametrize("weights", [[16.4, 8, 3], [12.4, 12.4], [3.5, 16.4, 8.7]])
def test_drawn_wiring_reaches_every_unit(kit, weights):
    cell = caparray(kit, 50.0, weights, dummy_ring=True)
    by_name = {port.name: port for port in cell.ports}
    for index, weight in enumerate(weights):
        assert len(units_on(cell, by_name[f"c{index + 1}"])) == math.ceil(weight)
    dummies = [device for device in cell.devices if device.terminals == ("bot", "bot")]
    assert len(units_on(cell, by_name["bot"])) == len(dummies)


# COMMON CENTROID

CENTRED = [
    ([3, 11, 16], []), ([8, 8], []), ([16, 8], [0]), ([1], []), ([5, 7, 2], []),
    ([2, 3], []), ([1, 2, 4, 8, 16], []), ([16], [0]), ([3], [0]), ([9, 9, 9], [0]),
    ([1, 3], [0]), ([100, 100, 56], []), ([1, 1, 1, 1], []),
    ([12, 12], [0, 1]), ([4, 4], [0, 1]), ([34, 34], [0, 1]), ([16, 8], [0, 1]), ([8, 16], [1, 0]),
    ([9, 9, 9], [0, 1, 2]), ([3, 5], [0, 1]),
]


@pytest.mark.parametrize("counts, trims", CENTRED, ids=[f"{case[0]}+{len(case[1])}trims" for case in CENTRED])
def test_centroid_within_half_a_pitch(counts, trims):
    rows, columns = grid_shape(sum(counts) + len(trims))
    placed = place(counts, rows, columns, trims)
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
    placed = place(counts, rows, columns, [0])
    trims = [slot for slot, owner in placed.items() if owner == (TRIM, 0)]
    assert trims == [(rows - 1, columns - 1)]


@pytest.mark.parametrize("counts", [[12, 12], [4, 4], [34, 34], [22, 22], [16, 9]])
def test_two_trims_mirror_each_other(counts):
    rows, columns = grid_shape(sum(counts) + 2)
    placed = place(counts, rows, columns, [0, 1])
    first, second = ([slot for slot, owner in placed.items() if owner == (TRIM, index)] for index in (0, 1))
    assert first == [(rows - 1, columns - 1)]
    assert second == [(0, 0)]
    assert sum(owner == DUMMY for owner in placed.values()) == rows * columns - sum(counts) - 2


def test_trim_slots_are_outermost_mirrored_pairs():
    assert trim_slots(5, 6, 4) == [(4, 5), (0, 0), (4, 0), (0, 5)]
    assert trim_slots(1, 2, 1) == [(0, 1)]
    assert trim_slots(1, 2, 2) == [(0, 1), (0, 0)]
    slots = trim_slots(3, 3, 9)
    assert slots[:4] == [(2, 2), (0, 0), (2, 0), (0, 2)]
    assert slots[-1] == (1, 1)
    assert sorted(slots) == [(row, column) for row in range(3) for column in range(3)]


@pytest.mark.parametrize("trims, order", [
    ({}, []), ({0: 5}, [0]), ({0: 5, 1: 5}, [0, 1]), ({0: 5, 1: 7}, [0, 1]), ({0: 7, 1: 5}, [0, 1]),
    ({0: 5, 1: 7, 2: 5}, [0, 2, 1]), ({0: 7, 1: 5, 2: 5}, [1, 2, 0]), ({1: 3, 4: 3, 6: 9, 7: 9}, [1, 4, 6, 7]),
])
def test_equal_trims_take_a_mirrored_pair(trims, order):
    assert trim_order(trims) == order


@pytest.mark.parametrize("units, order", [({0: 5, 1: 2}, [0, 1]), ({0: 1, 1: 4}, [1, 0]), ({0: 2, 1: 2}, [0, 1]),
                                          ({2: 3, 0: 1, 1: 3}, [1, 2, 0])])
def test_capacitor_with_most_units_in_a_row_takes_the_nearest_track(units, order):
    assert track_order(units) == order


def test_dummies_take_the_outer_slots():
    rows, columns = grid_shape(14)
    placed = place([5, 7, 2], rows, columns, [])
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    reach = {owner: max(math.hypot(slot[0] - centre[0], slot[1] - centre[1])
                        for slot, other in placed.items() if other == owner)
             for owner in set(placed.values())}
    nearest_dummy = min(math.hypot(slot[0] - centre[0], slot[1] - centre[1])
                        for slot, owner in placed.items() if owner == DUMMY)
    assert nearest_dummy == max(reach.values())


def test_drawn_centroid_of_the_user_array(kit):
    cell = caparray(kit, 50.0, [3, 11, 16], dummy_ring=True)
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
