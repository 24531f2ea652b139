import importlib
import json
import math
import os
import re
import subprocess

import numpy as np
import pytest

from kutla.kits import get_kit
from kutla.lf7 import capacitors, lead
from kutla.lf7.lead import LeadError

caparray = importlib.import_module("kutla.prim.caparray")
KIT = get_kit("sky130")
CORNERS = ("tt", "ss_cold_low", "ss_cold_high", "ss_hot_low", "ss_hot_high",
           "ff_cold_low", "ff_cold_high", "ff_hot_low", "ff_hot_high")


def committed():
    return lead.read_record(lead.record_path("sky130"), CORNERS)


def write(tmp_path, data):
    path = tmp_path / "lead.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def good():
    return lead.record_data({"tt": [900.0, 800.0], "ss_hot_low": [1500.0, 1300.0]}) | {"widths_um": [0.5, 1.0]}


# RECORD

def test_corners_are_the_specification_s():
    found = lead.corners()
    assert tuple(found) == CORNERS
    assert found["tt"] == ("tt", 1.8, 27.0, None, None)
    assert found["ff_hot_low"] == ("ff", 1.62, 125.0, "low", "low")


def test_committed_record_holds_every_corner_and_width():
    record = committed()
    assert record["widths_um"] == list(lead.WIDTHS_UM)
    assert set(record["corners"]) == set(CORNERS)


def test_resistance_at_a_width_of_the_record_and_between_two():
    record = {"widths_um": [0.5, 1.0], "corners": {"tt": [900.0, 800.0]}}
    assert lead.resistance(record, "tt", 0.5) == pytest.approx(1800.0)
    assert lead.resistance(record, "tt", 1.0) == pytest.approx(800.0)
    # half way: 850 ohm um over 0.75 um
    assert lead.resistance(record, "tt", 0.75) == pytest.approx(850.0 / 0.75)


@pytest.mark.parametrize("width", [0.4999, 1.0001])
def test_resistance_outside_the_widths_is_refused(width):
    record = {"widths_um": [0.5, 1.0], "corners": {"tt": [900.0, 800.0]}}
    with pytest.raises(LeadError, match="outside the record's widths"):
        lead.resistance(record, "tt", width)


def test_good_record_is_read(tmp_path):
    found = lead.read_record(write(tmp_path, good()), ["tt", "ss_hot_low"])
    assert found["corners"]["ss_hot_low"] == [1500.0, 1300.0]


@pytest.mark.parametrize("change, problem", [
    (lambda data: "{", "can't read"),
    (lambda data: data | {"corners": {}}, "holds no corners"),
    (lambda data: data | {"l_um": 0.18}, "is not of"),
    (lambda data: data | {"widths_um": [1.0, 0.5]}, "increasing positive"),
    (lambda data: data | {"widths_um": [1.0]}, "increasing positive"),
    (lambda data: data | {"corners": {"tt": [900.0, 0.0], "ss_hot_low": [1.0, 1.0]}}, "not a positive resistance"),
    (lambda data: data | {"corners": {"tt": [900.0], "ss_hot_low": [1.0, 1.0]}}, "not a positive resistance"),
    (lambda data: data | {"corners": {"tt": [900.0, "x"], "ss_hot_low": [1.0, 1.0]}}, "not a positive resistance"),
    (lambda data: data | {"corners": {"tt": [900.0, 800.0]}}, "holds no corner ss_hot_low"),
])
def test_garbled_record_is_refused(tmp_path, change, problem):
    with pytest.raises(LeadError, match=problem):
        lead.read_record(write(tmp_path, change(good())), ["tt", "ss_hot_low"])


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(LeadError, match="there is no lead record"):
        lead.read_record(tmp_path / "none.json")


# MEASUREMENT

@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's models")
@pytest.mark.parametrize("corner", ["tt", "ss_hot_low"])
def test_committed_record_is_measured_again(corner):
    record = committed()
    index = record["widths_um"].index(1.0)
    assert lead.measure(corner, lead.corners()[corner], 1.0) == pytest.approx(record["corners"][corner][index],
                                                                               rel=1e-3)


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LeadError, match="PDK_ROOT is not set"):
        lead.measure("tt", lead.corners()["tt"], 1.0)


# A SECOND SIMULATION: one MIM behind one lead device, at 50 MHz
@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's models")
def test_branch_admittance_at_fifty_megahertz_against_the_record(tmp_path):
    side, width = 10.0, 1.0
    capacitance = caparray.capacitance(KIT, side, side) * 1e-15
    resistance = lead.resistance(committed(), "tt", width)
    deck = "\n".join([
        "* lead branch",
        *lead.model_lines("tt", None, None, os.environ["PDK_ROOT"]),
        ".temp 27",
        "vg g 0 1.8",
        "vn n 0 dc 1.1 ac 1",
        f"xc n b sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}",
        f"xm b g 0 0 {lead.MODEL} W={width:g} L={lead.LENGTH_UM:g}",
        ".control",
        "ac lin 1 50e6 50e6",
        "let y = -i(vn)",
        "print real(y) imag(y)",
        ".endc",
        ".end", ""])
    (tmp_path / "branch.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "branch.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    real = float(re.search(r"real\(y\)\s*=\s*([-+0-9.eE]+)", done.stdout).group(1))
    imaginary = float(re.search(r"imag\(y\)\s*=\s*([-+0-9.eE]+)", done.stdout).group(1))
    # y = j w C / (1 + j w R C): the lead device turns the admittance by atan(w R C)
    omega = 2 * math.pi * 50e6
    assert math.atan2(real, imaginary) == pytest.approx(math.atan(omega * resistance * capacitance), rel=0.03)
    assert math.hypot(real, imaginary) == pytest.approx(omega * capacitance / math.hypot(1, omega * resistance * capacitance),
                                                        rel=0.03)


# WIDTHS

@pytest.mark.parametrize("width, fingers", [(0.42, (1, 0.42)), (2.0, (1, 2.0)), (2.01, (2, 1.005)),
                                            (4.5, (3, 1.5))])
def test_lead_fingers(width, fingers):
    assert capacitors.lead_fingers(KIT, width) == fingers


def test_lead_fingers_below_the_least_width_are_refused():
    with pytest.raises(capacitors.CapacitorError, match="below the kit's least W"):
        capacitors.lead_fingers(KIT, 0.41)


def test_lead_widths_meet_the_time_constant():
    record = committed()
    mim = [400.0, 1000.0, 2700.0]
    for value, (count, width) in zip(mim, capacitors.lead_widths(KIT, record, 0.3e-9, mim)):
        time = lead.resistance(record, "tt", width) / count * value * 1e-15
        # one grid step of a finger moves R by about 0.5 %
        assert time == pytest.approx(0.3e-9, rel=0.01)


def test_a_small_capacitor_takes_the_least_width():
    record = committed()
    (count, width), = capacitors.lead_widths(KIT, record, 0.3e-9, [50.0])
    assert (count, width) == (1, 0.42)
    assert lead.resistance(record, "tt", width) * 50e-15 < 0.3e-9
