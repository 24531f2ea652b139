import json
import math

import numpy as np
import pytest

from kutla.kits import get_kit
from kutla.lf7 import capacitors, otaports, sensitivity, size
from kutla.lf7.capacitors import CapacitorError, Response
from kutla.lf7.sensitivity import Case, Outcome

KIT = get_kit("sky130")
TAUS = [float(value) for value in size.PAPER_TAU]     # the printed taus, which match_d gives to 5 digits

# A made-up port record: gm in uS at each corner and g_out of each terminal, which gives gains
# of 100 at tt, 220 at ss_cold_high and 50 at ff_hot_low, the least.
NAMES = ("tt", "ss_cold_low", "ss_cold_high", "ss_hot_low", "ss_hot_high",
         "ff_cold_low", "ff_cold_high", "ff_hot_low", "ff_hot_high")
GM_US = {"tt": 300.0, "ss": 330.0, "ff": 270.0}
G_OUT_US = {"tt": 3.0, "ss_cold_high": 1.5, "ff_hot_low": 5.4}


def made_up_record():
    admittance = {}
    for name in NAMES:
        gm = GM_US[name.split("_")[0]]
        admittance[name] = {"gm1": [gm, 2.0], "gm2": [gm, 2.0],
                            **{f"g_{terminal}": G_OUT_US.get(name, 3.0) for terminal in sensitivity.TERMINALS}}
    corners = {name: dict.fromkeys(otaports.PORTS, 50.0) for name in NAMES}
    return {"corners": corners, "admittance": admittance}


PRESENT = capacitors.corners_from_records(made_up_record(), made_up_record())


def corner(corners, name):
    return next(found for found in corners if found.name == name)


def outcome(*responses, refusal=None):
    return Outcome(Case("test"), [], 100.0, wanted=[120.0] * 7, responses=list(responses) or None, refusal=refusal)


# SYNTHETIC CORNERS

def test_corners_keep_the_records_names_mim_corners_and_gm():
    found = sensitivity.synthetic_corners(Case("test", 15.0, 30.0), PRESENT)
    assert [item.mim for item in found] == [None] + ["high"] * 4 + ["low"] * 4
    assert [item.name for item in found] == [item.name for item in PRESENT]
    assert [item.mim for item in found] == [item.mim for item in PRESENT]
    assert [abs(item.gm) for item in found] == pytest.approx([abs(item.gm) for item in PRESENT], rel=1e-12)


@pytest.mark.parametrize("name, factor", [("tt", 1.0), ("ss_hot_low", 1.08), ("ff_cold_high", 0.92)])
def test_node_loads_by_hand(name, factor):
    # A side of n1 to n4 and n6 holds one input and two outputs, n5 two and two, n7 four and one:
    # 15 + 2 * 30 = 75 and 2 * 15 + 2 * 30 = 4 * 15 + 30 = 90 fF, then the 20 fF allowance.
    found = corner(sensitivity.synthetic_corners(Case("test", 15.0, 30.0, move=8.0), PRESENT), name)
    totals = [load.total for load in capacitors.node_loads(found, allowance=20.0)]
    assert totals == pytest.approx([value * factor + 20 for value in (75, 75, 75, 75, 90, 75, 90)], rel=1e-12)

    # a move of + goes the MIM's way
    mim = capacitors.mim_factor(KIT, capacitors.side_for(KIT, capacitors.UNIT_TARGET_FF), found.mim)
    assert (mim > 1, mim < 1) == (factor > 1, factor < 1)


@pytest.mark.parametrize("name, degrees", [("tt", 0.3), ("ss_cold_low", 1.05), ("ff_cold_high", 1.05),
                                           ("ss_hot_high", -0.45), ("ff_hot_low", -0.45)])
def test_phase_leads_cold_and_lags_hot(name, degrees):
    gm = corner(sensitivity.synthetic_corners(Case("test", lead=0.3, spread=0.75), PRESENT), name).gm
    assert math.degrees(math.atan2(gm.imag, gm.real)) == pytest.approx(degrees, abs=1e-12)


def test_least_gain_is_the_cases_and_the_spread_the_records():
    found = sensitivity.synthetic_corners(Case("test", gain=40.0), PRESENT)
    gains = sensitivity.gains_of(found)
    # 270 uS over 5.4 uS at ff_hot_low, and 330 uS over 1.5 uS at ss_cold_high
    assert sensitivity.gains_of(PRESENT)["ff_hot_low"] == pytest.approx(math.hypot(270.0, 2.0) / 5.4, rel=1e-12)
    assert min(gains, key=gains.get) == "ff_hot_low" and gains["ff_hot_low"] == pytest.approx(40.0, rel=1e-12)
    assert gains["ss_cold_high"] == pytest.approx(40.0 * 220 / 50, rel=1e-4)
    assert gains["tt"] == pytest.approx(40.0 * 100 / 50, rel=1e-4)

    # n1 carries two output terminals a side, so its loss is two outputs' worth in unit gm
    low = corner(found, "ff_hot_low")
    assert capacitors.node_loads(low)[0].conductance / abs(low.gm) == pytest.approx(2 / 40.0, rel=1e-12)


def test_ideal_case_has_no_port_capacitance_and_no_loss():
    for found in sensitivity.synthetic_corners(Case("ideal"), PRESENT):
        assert set(found.extracted.values()) == {0.0} and set(found.conductance.values()) == {0.0}
        assert found.gm.imag == 0.0


def test_each_factor_alone_has_the_others_ideal():
    ideal = Case("ideal")
    for case in sensitivity.cases():
        changed = {name for name in ("inputs", "outputs", "move", "lead", "spread", "gain")
                   if getattr(case, name) != getattr(ideal, name)}
        allowed = {"port C": {"inputs", "outputs"}, "device move": {"inputs", "outputs", "move"},
                   "gm phase": {"lead", "spread"}, "gain": {"gain"}}.get(case.factor)
        if allowed is not None:
            assert changed <= allowed, case


# FIT

def test_port_capacitance_comes_off_the_mim_one_for_one():
    # The tt fit sees only each node's total, so 15 fF at an input and 30 fF at an output take
    # 75 fF a side from the MIM of n1 and 90 fF from that of n7.
    wanted = []
    for case in (Case("ideal"), Case("test", 15.0, 30.0)):
        filter_ = capacitors.make_filter(KIT, sensitivity.synthetic_corners(case, PRESENT))
        start = capacitors.start_values(filter_, TAUS)
        wanted.append(capacitors.predistort(filter_, start, capacitors.UNBOUNDED))
    assert wanted[0] - wanted[1] == pytest.approx([75, 75, 75, 75, 90, 75, 90], abs=1e-3)


def test_short_fit_of_the_ideal_case():
    found = sensitivity.run_case(Case("ideal"), sensitivity.synthetic_corners(Case("ideal"), PRESENT), TAUS, 5)
    assert found.refusal is None and len(found.responses) == 9
    # n1 with its 20 fF allowance holds tau1 at 300 uS, within the tt fit's move from the paper
    assert found.wanted[0] + 20 == pytest.approx(TAUS[0] * 300e-6 / (2 * math.pi * 50e6) * 1e15, rel=0.01)


# VERDICT

def response(name, gdr, boost):
    return Response(name, 1.0, gdr, boost)


def test_summary_picks_the_worst_least_and_greatest_in_either_order():
    found = [response("tt", 1.2, 3.1), response("ss_hot_low", 2.7, 2.6), response("ff_cold_high", 2.1, 3.4)]
    for order in (found, found[::-1]):
        assert sensitivity.summary(order) == (2.7, "ss_hot_low", 2.6, 3.4)

    found[0] = response("tt", math.nan, math.nan)
    for order in (found, found[::-1]):
        ripple, name, least, greatest = sensitivity.summary(order)
        assert name == "tt" and math.isnan(ripple) and math.isnan(least) and math.isnan(greatest)


@pytest.mark.parametrize("ripple, passed", [(3.49, True), (3.5, True), (3.51, False), (math.nan, False)])
def test_ripple_limit(ripple, passed):
    found = [response("tt", 1.0, 3.0), response("ss_hot_low", ripple, 3.0)]
    for order in (found, found[::-1]):
        assert (sensitivity.verdict(outcome(*order)) == "pass") == passed


@pytest.mark.parametrize("boost, passed", [(2.49, False), (2.5, True), (3.5, True), (3.51, False), (math.nan, False)])
def test_boost_bounds(boost, passed):
    found = [response("tt", 1.0, 3.0), response("ff_cold_high", 1.0, boost)]
    for order in (found, found[::-1]):
        assert (sensitivity.verdict(outcome(*order)) == "pass") == passed


def test_refused_case_never_passes():
    found = outcome(response("tt", 0.5, 3.0), refusal="n1 wants 84.3 fF of MIM at tt")
    assert sensitivity.verdict(found).startswith("refused")
    line = sensitivity.row(found)
    assert "refused" in line and "pass" not in line


@pytest.fixture
def fitted(monkeypatch):
    """run_case with the fits replaced: the tt fit wants the values given, the corner fit gives one passing corner."""
    def run(wanted):
        monkeypatch.setattr(capacitors, "predistort", lambda *args, **kwargs: np.array(wanted))
        monkeypatch.setattr(capacitors, "corner_fit", lambda *args, **kwargs: (wanted, [response("tt", 1.0, 3.0)]))
        return sensitivity.run_case(Case("ideal"), sensitivity.synthetic_corners(Case("ideal"), PRESENT), TAUS, 1)
    return run


@pytest.mark.parametrize("offset, refused", [(0.01, False), (-0.01, True)])
def test_node_just_under_the_floor_is_refused(fitted, offset, refused):
    side = capacitors.side_for(KIT, capacitors.UNIT_TARGET_FF)
    floor = capacitors.MIN_UNITS * capacitors.caparray.capacitance(KIT, side, side)
    for index in (0, 6):
        wanted = [500.0] * 7
        wanted[index] = floor + offset
        found = fitted(wanted)
        assert found.floor == pytest.approx(floor, rel=1e-12)
        assert sensitivity.verdict(found).startswith("refused") == refused
        assert (sensitivity.verdict(found) == "pass") == (not refused)


def test_fit_that_fails_prints_as_refused(monkeypatch):
    def failing(*args, **kwargs):
        raise CapacitorError("tt: the gm search did not settle in 30 steps")
    monkeypatch.setattr(capacitors, "predistort", lambda filter_, start, floor, **kwargs: np.array(start))
    monkeypatch.setattr(capacitors, "corner_fit", failing)
    found = sensitivity.run_case(Case("ideal"), sensitivity.synthetic_corners(Case("ideal"), PRESENT), TAUS, 1)
    assert found.responses is None
    assert sensitivity.verdict(found).startswith("refused: the fit failed")
    assert "| – | – | – | – |" in sensitivity.row(found) and "pass" not in sensitivity.row(found)


# RECORD

def garbled(data, change):
    if change == "no admittance":
        data.pop("admittance")
    elif change == "gm as text":
        data["admittance"]["ss_hot_low"]["gm1"] = "335, 5"
    elif change == "negative port":
        data["corners"]["ff_cold_high"]["o2"] = -80.0
    elif change == "no tt":
        for part in ("corners", "admittance"):
            data[part]["typical"] = data[part].pop("tt")
    return json.dumps(data)


@pytest.mark.parametrize("change", ["missing", "not json", "no admittance", "gm as text", "negative port", "no tt"])
def test_missing_or_garbled_record_fails(tmp_path, capsys, change):
    path = tmp_path / "ports.json"
    if change == "not json":
        path.write_text('{"corners": {"tt": ')
    elif change != "missing":
        path.write_text(garbled(json.loads(otaports.data_path("sky130").read_text()), change))
    assert sensitivity.main(["--record", str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1 and printed.err.startswith("sensitivity: error:")


@pytest.mark.parametrize("kit", ["nokit", "sg13g2"])
def test_kit_without_a_port_record_fails(capsys, kit):
    assert sensitivity.main(["--kit", kit]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and len(printed.err.splitlines()) == 1
