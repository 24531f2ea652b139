import math

import numpy as np
import pytest

from kutla.kits import get_kit
from kutla.lf7 import capacitors, measure, model, size
from kutla.lf7.capacitors import CapacitorError, Corner, node_ports

KIT = get_kit("sky130")
TERMINALS = ("o1", "o2", "o3", "o4")
PORT_NAMES = ("inp", "inn", *TERMINALS)


def record(gm_us=300.0, phase_deg=0.0, gain=1e6, inputs=10.0, outputs=20.0, wiring=0.0,
           names=("tt", "ss_hot_low", "ff_cold_high")):
    """Extracted and schematic port records of a made-up OTA, equal at every corner."""
    gm = gm_us * complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))
    device = {"inp": inputs, "inn": inputs, **{terminal: outputs for terminal in TERMINALS}}
    extracted = {port: value + wiring for port, value in device.items()}
    admittance = {"gm1": [gm.real, gm.imag], "gm2": [gm.real, gm.imag],
                  **{f"g_{terminal}": gm_us / gain for terminal in TERMINALS}}
    return ({"netlist": "extracted", "corners": {name: dict(extracted) for name in names},
             "admittance": {name: dict(admittance) for name in names}},
            {"netlist": "schematic", "corners": {name: dict(device) for name in names},
             "admittance": {name: dict(admittance) for name in names}})


def ideal_filter(allowance=0.0, **changes):
    corners = capacitors.corners_from_records(*record(**changes))
    return capacitors.make_filter(KIT, corners, allowance)


# NODE LOADS

def test_node_ports_follow_the_table():
    ports = node_ports()
    # g1's loss pair and g2's feedback pair cross over onto n1: o3 on the p side
    assert ports["n1"] == {"p": ["inp", "o3", "o3"], "n": ["inn", "o2", "o2"]}
    # n5 is read by g5 and ga5, and n7 by g7 and the three ga7
    assert ports["n5"]["p"].count("inp") == 2 and ports["n7"]["p"].count("inp") == 4
    assert ports["n7"] == {"p": ["inp"] * 4 + ["o1"], "n": ["inn"] * 4 + ["o4"]}


def test_node_loads_split_device_and_wiring():
    corners = capacitors.corners_from_records(*record(inputs=10.0, outputs=20.0, wiring=5.0))
    loads = capacitors.node_loads(corners[0], allowance=7.0)
    n1 = loads[0]
    assert n1.device == pytest.approx(10 + 2 * 20)
    assert n1.ota_wiring == pytest.approx(3 * 5)
    assert n1.total == pytest.approx(10 + 2 * 20 + 3 * 5 + 7)
    assert n1.conductance == pytest.approx(2 * 300e-6 / 1e6)


def test_the_p_and_n_sides_are_averaged_in_both_orders():
    extracted, schematic = record()
    for first, second in ((12.0, 16.0), (16.0, 12.0)):
        for data in (extracted, schematic):
            data["corners"]["tt"].update(inp=first, inn=second)
        corner = capacitors.corners_from_records(extracted, schematic)[0]
        assert capacitors.node_loads(corner)[1].device == pytest.approx(14 + 2 * 20)


# RECORDS

def test_record_without_admittance_is_refused():
    extracted, schematic = record()
    extracted.pop("admittance")
    with pytest.raises(CapacitorError, match="no transconductance"):
        capacitors.corners_from_records(extracted, schematic)


def test_records_with_other_corners_are_refused():
    extracted, _ = record()
    _, schematic = record(names=("tt", "ss_hot_low"))
    with pytest.raises(CapacitorError, match="different corners"):
        capacitors.corners_from_records(extracted, schematic)


def test_unknown_process_is_refused():
    with pytest.raises(CapacitorError, match="no MIM corner"):
        capacitors.corners_from_records(*record(names=("tt", "sf_cold")))


# MIM CORNERS

def test_mim_factor_by_hand():
    # C = ca (W + dw)^2: 2.23 (3.38 + 0.245)^2 and 1.78 (3.38 + 0.055)^2 over 2.0 (3.38 + 0.15)^2
    assert capacitors.mim_factor(KIT, 3.38, "high") == pytest.approx(29.3032 / 24.9218, rel=1e-4)
    assert capacitors.mim_factor(KIT, 3.38, "low") == pytest.approx(21.0017 / 24.9218, rel=1e-4)
    assert capacitors.mim_factor(KIT, 3.38, None) == 1.0


# RESPONSE

def test_ideal_filter_gives_the_study_figures():
    # The ideal +2 : -5 filter of the study: 0.50 % ripple and 3.04 dB boost at fc.
    filter_ = ideal_filter()
    found = filter_.respond(filter_.corners[0], capacitors.start_values(filter_, size.match_d()))
    assert found.tune == pytest.approx(1.0, abs=1e-4)
    assert found.gdr == pytest.approx(0.50, abs=0.01)
    assert found.boost == pytest.approx(3.04, abs=0.01)


def test_gm_scale_puts_the_half_power_point_at_fc():
    # The paper's D(s) has its half-power point at 1.0000 rad/s, and a lossless filter whose
    # capacitors are all 1.25 times larger needs exactly 1.25 times the gm.
    taus = np.array(size.match_d())
    tune = capacitors.tune_to_fc("paper", taus, np.zeros(7), None)
    assert tune == pytest.approx(1.0, abs=1e-4)
    assert capacitors.tune_to_fc("scaled", 1.25 * taus, np.zeros(7), None) == pytest.approx(1.25 * tune, rel=1e-12)


def test_gm_scale_against_the_benches_reading():
    # A second reading of the same point: measure.fc_hz on a fine table of lp at the found scale.
    filter_ = ideal_filter(phase_deg=-1.5, gain=40)
    corner = filter_.corners[0]
    taus = filter_.taus(corner, capacitors.start_values(filter_, size.match_d()))
    loss = np.array([load.conductance for load in filter_.loads["tt"]]) / abs(corner.gm)
    lead = math.atan2(corner.gm.imag, corner.gm.real)
    tune = capacitors.tune_to_fc("tt", taus, loss, lead)
    assert abs(tune - 1) > 0.005
    points = np.concatenate([[capacitors.DC], np.linspace(0.9, 1.1, 20001)])
    lp, _ = model.solve(points, taus, loss=loss, lead=lead, tune=tune)
    assert measure.fc_hz(measure.Table("fine", points, {"lp": lp})) == pytest.approx(1.0, abs=1e-6)
    lp, _ = model.solve(points, taus, loss=loss, lead=lead, tune=tune * 1.001)
    assert measure.fc_hz(measure.Table("fine", points, {"lp": lp})) > 1.0005


def test_gm_search_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(capacitors, "TUNE_STEPS", 1)
    with pytest.raises(CapacitorError, match="did not settle"):
        capacitors.tune_to_fc("paper", 1.3 * np.array(size.match_d()), np.zeros(7), None)


@pytest.mark.parametrize("scale, problem", [(1.1e3, "left"), (9e2, None), (1e-4, "left")])
def test_gm_search_stays_within_its_range(scale, problem):
    taus = scale * np.array(size.match_d())
    if problem is None:
        assert capacitors.tune_to_fc("wide", taus, np.zeros(7), None) == pytest.approx(scale, rel=1e-3)
    else:
        with pytest.raises(CapacitorError, match=problem):
            capacitors.tune_to_fc("wide", taus, np.zeros(7), None)


def test_figures_are_continuous_in_the_capacitors():
    # Capacitors moved by parts in 1e12 move the objective by about as much, with no step.
    filter_ = ideal_filter(phase_deg=-1.0, gain=40, names=("tt", "ss_hot_low"))
    design = np.array(capacitors.start_values(filter_, size.match_d()))
    values = [capacitors.objective(filter_.responses(design * (1 + k * 1e-12)), capacitors.BOOST_BOUNDS)
              for k in range(-3, 4)]
    assert max(abs(value - values[3]) for value in values) < 1e-9


def test_lead_and_lag_move_the_boost_apart():
    taus = size.match_d()
    figures = {}
    for phase in (-2.0, 2.0):
        filter_ = ideal_filter(phase_deg=phase, gain=100)
        figures[phase] = filter_.respond(filter_.corners[0], capacitors.start_values(filter_, taus)).boost
    # a lag raises the boost and a lead lowers it, as the study's OTA pole does
    assert figures[-2.0] > 3.3 > 2.8 > figures[2.0]


# FIT

def test_bounded_fit_keeps_the_boost_that_a_ripple_only_fit_exceeds():
    filter_ = ideal_filter(phase_deg=-2.3, gain=40, names=("tt",))
    start = capacitors.start_values(filter_, size.match_d())
    free, free_found = capacitors.corner_fit(filter_, start, 1.0, bounds=None, evaluations=1000)
    # the starts that hold the boost firmly grow at 4.4 fc, and the search takes longer to lead them out
    held, held_found = capacitors.corner_fit(filter_, start, 1.0, evaluations=2000)
    assert free_found[0].boost > 4.0
    assert 2.5 <= held_found[0].boost <= 3.5
    assert held_found[0].decay <= -capacitors.DECAY_MARGIN


def nudged(records, direction):
    """The port records with every number moved by one unit in the last place."""
    def move(value):
        if isinstance(value, dict):
            return {key: move(item) for key, item in value.items()}
        if isinstance(value, list):
            return [move(item) for item in value]
        if isinstance(value, float):
            return float(np.nextafter(value, direction * math.inf))
        return value
    return tuple(move(record) for record in records)


def test_fit_lands_on_the_lattice_whatever_the_last_bits():
    records = record(phase_deg=-1.5, gain=50, names=("tt", "ss_hot_low", "ff_cold_high"))
    found = []
    for direction in (0, 1, -1):
        moved = nudged(records, direction) if direction else records
        filter_ = capacitors.make_filter(KIT, capacitors.corners_from_records(*moved))
        values, _ = capacitors.corner_fit(filter_, capacitors.start_values(filter_, size.match_d()), 1.0,
                                          evaluations=300)
        found.append(values)
    quantum = capacitors.caparray.capacitance(KIT, filter_.side, filter_.side) / capacitors.LATTICE
    assert np.all(np.abs(found[0] / quantum - np.round(found[0] / quantum)) < 1e-9)
    assert np.array_equal(found[0], found[1]) and np.array_equal(found[0], found[2])


def test_fit_stops_after_its_count_of_points(monkeypatch):
    filter_ = ideal_filter(phase_deg=-2.3, gain=40, names=("tt",))
    first = capacitors.predistort(filter_, capacitors.start_values(filter_, size.match_d()), 1.0)
    designs = []
    responses = capacitors.Filter.responses

    def counted(self, mim):
        designs.append(tuple(mim))
        return responses(self, mim)
    monkeypatch.setattr(capacitors.Filter, "responses", counted)
    capacitors.fit(filter_, first, 1.0, evaluations=40)
    # the 40 points of the search and the point it returns, which it has seen
    assert len(designs) == 41 and len(set(designs)) == 40


@pytest.mark.parametrize("objectives, kept", [
    ((5.0, 3.0, 4.0), 1),
    ((3.0, 5.0, 4.0), 0),
    ((4.0, 5.0, 3.0), 2),
    ((3.0, 3.0 - 0.5 * capacitors.FIT_IMPROVEMENT, 4.0), 0),
    ((3.0, 3.0 - 2 * capacitors.FIT_IMPROVEMENT, 4.0), 1),
])
def test_corner_fit_keeps_the_lowest_start(monkeypatch, objectives, kept):
    starts = iter(range(len(capacitors.START_BOOST_SCALES)))
    monkeypatch.setattr(capacitors, "predistort", lambda *args, **kwargs: next(starts))
    monkeypatch.setattr(capacitors, "fit", lambda filter_, start, *args: (start, [objectives[start]]))
    monkeypatch.setattr(capacitors, "objective", lambda found, bounds: found[0])
    assert capacitors.corner_fit(None, None, 1.0)[0] == kept


def test_fit_keeps_the_floor():
    filter_ = ideal_filter(inputs=60.0, outputs=70.0, names=("tt",))
    start = capacitors.start_values(filter_, size.match_d())
    assert start[0] < 0
    found, _ = capacitors.fit(filter_, capacitors.predistort(filter_, start, 100.0), 100.0, evaluations=200)
    assert min(found) >= 100.0


# UNITS

def test_drawn_value_of_whole_units_and_a_trim():
    side = capacitors.side_for(KIT, 25.0)
    unit = capacitors.caparray.capacitance(KIT, side, side)
    assert capacitors.drawn(KIT, side, 8)[0] == pytest.approx(8 * unit)
    value, fraction = capacitors.drawn(KIT, side, 8.5)
    assert fraction == pytest.approx(0.5)
    assert value == pytest.approx(8.5 * unit, rel=2e-3)


def test_choose_units_meets_every_tau():
    loads = ideal_filter(allowance=20.0).loads["tt"]
    targets = [130.0, 400.0, 560.0, 650.0, 740.0, 900.0, 1350.0]
    side, nodes = capacitors.choose_units(KIT, targets, loads)
    assert all(abs(node.residual) <= capacitors.TAU_TOLERANCE for node in nodes)
    assert all(math.floor(node.units) >= capacitors.MIN_UNITS for node in nodes)
    assert all(node.units - math.floor(node.units) < 1 for node in nodes)


@pytest.mark.parametrize("target, works", [(3.9 * 25.0, False), (4.0 * 25.0, True)])
def test_fewer_than_four_units_need_another_unit(target, works):
    loads = ideal_filter().loads["tt"]
    targets = [target, 400.0, 560.0, 650.0, 740.0, 900.0, 1350.0]
    if works:
        capacitors.choose_units(KIT, targets, loads, span=(25.0, 25.0))
    else:
        with pytest.raises(CapacitorError, match="n1 needs"):
            capacitors.choose_units(KIT, targets, loads, span=(25.0, 25.0))


def test_pinned_node_takes_four_units():
    loads = ideal_filter().loads["tt"]
    targets = [10.0, 400.0, 560.0, 650.0, 740.0, 900.0, 1350.0]
    _, nodes = capacitors.choose_units(KIT, targets, loads, pinned=("n1",))
    assert nodes[0].units == capacitors.MIN_UNITS


# SIZING

def small_ota():
    return record(gm_us=335.0, inputs=8.0, outputs=10.0, gain=200,
                  names=("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low"))


def test_sizing_of_a_small_load_is_not_refused():
    extracted, schematic = small_ota()
    # an OTA without lag needs no lead devices
    sizing = capacitors.size_capacitors("sky130", size.match_d(), extracted, schematic, evaluations=300, lead_time=None)
    assert sizing.refusals == [] or all("boost" not in reason and "n1" not in reason for reason in sizing.refusals)
    assert all(abs(node.residual) <= capacitors.TAU_TOLERANCE for node in sizing.nodes)
    assert sizing.worst.gdr < 2.0
    assert max(found.gdr for found in sizing.fault) > sizing.worst.gdr - 0.5


def test_sizing_refuses_n1_when_its_load_exceeds_tau1():
    extracted, schematic = record(gm_us=335.0, inputs=60.0, outputs=70.0, gain=200, names=("tt", "ss_hot_low"))
    sizing = capacitors.size_capacitors("sky130", size.match_d(), extracted, schematic, evaluations=1000,
                                        lead_time=None)
    assert any(reason.startswith("n1:") for reason in sizing.refusals)
    assert sizing.nodes[0].units == capacitors.MIN_UNITS


# REFUSALS

@pytest.mark.parametrize("cost, refused", [(0.25, False), (0.26, True), (-0.4, False)])
def test_share_limit(cost, refused):
    assert bool(capacitors.share_refusals(cost, 0.4)) == refused


@pytest.mark.parametrize("residual, refused", [(0.0049, False), (0.0051, True), (-0.0049, False), (-0.0051, True)])
def test_floor_limit(residual, refused):
    load = capacitors.Load(10.0, 0.0, 0.0, 10.0, 1e-6)
    nodes = [capacitors.Node("n1", 100.0, 4.0, 96.6, 110.0, residual, load),
             capacitors.Node("n2", 400.0, 16.0, 400.0, 410.0, 0.02, load)]
    assert bool(capacitors.floor_refusals(nodes, ("n1",), 24.15)) == refused
    assert bool(capacitors.floor_refusals(nodes[::-1], ("n1",), 24.15)) == refused


@pytest.mark.parametrize("boost, refused", [(2.49, True), (2.5, False), (3.5, False), (3.51, True)])
def test_boost_bounds(boost, refused):
    found = [capacitors.Response("tt", 1.0, 1.0, 3.0), capacitors.Response("ss_hot_low", 1.0, 1.0, boost)]
    assert bool(capacitors.boost_refusals(found)) == refused
    assert bool(capacitors.boost_refusals(found[::-1])) == refused


@pytest.mark.parametrize("share, costly", [(0.02, False), (0.1, True)])
def test_share_at_n1_costs_ripple(share, costly):
    # Only n1 carries a parasitic, so its tau moves against all the others at ss and ff.
    filter_ = ideal_filter(inputs=0.0, outputs=0.0, names=("tt", "ss_hot_low", "ff_cold_high"))
    design = capacitors.start_values(filter_, size.match_d())
    total = design[0]
    for name, loads in filter_.loads.items():
        loads[0] = capacitors.Load(share * total, 0.0, 0.0, share * total, loads[0].conductance)
    design[0] = (1 - share) * total
    cost = capacitors.cost_of_share(filter_, design)
    assert (cost > capacitors.SHARE_COST_LIMIT) == costly


def test_node6_path_is_fitted_and_never_worse():
    filter_ = ideal_filter(phase_deg=-1.0, gain=60, names=("tt", "ss_hot_low"))
    values, plain = capacitors.corner_fit(filter_, capacitors.start_values(filter_, size.match_d()), 1.0,
                                          evaluations=1000)
    _, with_path, weight = capacitors.fit(filter_, values, 1.0, evaluations=1000, node6=True)
    assert math.isfinite(weight)
    assert capacitors.objective(with_path, capacitors.BOOST_BOUNDS) <= capacitors.objective(
        plain, capacitors.BOOST_BOUNDS)


# POLE CHECK

def test_respond_reads_the_pole_at_the_retuned_gm():
    # Capacitors 1.25 times the paper's need 1.25 times the gm, which puts the poles back on D(s)'s.
    taus = 1.25 * np.array(size.match_d())
    found = capacitors.respond("scaled", taus, np.zeros(7), None)
    assert found.tune == pytest.approx(1.25, rel=1e-3)
    assert found.pole == pytest.approx(model.least_damped(model.poles(taus / found.tune)), abs=1e-9)
    assert found.decay == pytest.approx(-0.5728, abs=1e-3) and found.pole_fc == pytest.approx(2.2455, abs=2e-3)


@pytest.mark.parametrize("phase, gain", [(-2.0, 1e6), (2.0, 1e6), (0.0, 20)])
def test_respond_takes_the_corners_phase_and_loss(phase, gain):
    filter_ = ideal_filter(phase_deg=phase, gain=gain, names=("tt",))
    corner = filter_.corners[0]
    design = capacitors.start_values(filter_, size.match_d())
    found = filter_.respond(corner, design)
    loss = np.array([load.conductance for load in filter_.loads["tt"]]) / abs(corner.gm)
    expected = model.least_damped(model.poles(filter_.taus(corner, design), loss=loss, lead=math.radians(phase),
                                              tune=found.tune))
    assert found.pole == pytest.approx(expected, abs=1e-9)
    plain = model.least_damped(model.poles(filter_.taus(corner, design), tune=found.tune))
    assert abs(found.pole - plain) > 0.01


def response(corner, decay, frequency=2.5):
    return capacitors.Response(corner, 1.0, 1.0, 3.0, complex(decay, frequency))


@pytest.mark.parametrize("decay, refused, word", [
    (-0.101, False, None), (-0.099, True, "decays too slowly"), (0.0, True, "decays too slowly"),
    (0.001, True, "grows"), (0.4, True, "grows"),
])
def test_decay_margin(decay, refused, word):
    found = [response("tt", -0.3), response("ss_hot_low", decay)]
    for responses in (found, found[::-1]):
        lines = capacitors.pole_refusals(responses)
        assert bool(lines) == refused
        if refused:
            assert len(lines) == 1 and lines[0].startswith("ss_hot_low: ")
            assert word in lines[0] and "125.0 MHz" in lines[0] and f"{decay:+.3f}" in lines[0]


def test_real_pole_refusal_names_no_frequency():
    lines = capacitors.pole_refusals([response("ff_cold_high", -0.05, 0.0)])
    assert lines == ["ff_cold_high: real pole at fc decays too slowly, real part -0.050 times 2 pi fc, above -0.1"]


def test_least_damped_corner_in_both_orders():
    found = [response("ss_hot_low", -0.15, 2.0), response("ff_cold_high", -0.35, 3.0)]
    for responses in (found, found[::-1]):
        assert capacitors.least_damped(responses).corner == "ss_hot_low"
    found = [response("ss_hot_low", 0.2), response("ff_cold_high", 0.05)]
    assert capacitors.objective(found + [response("tt", -0.5)], None) == capacitors.objective(
        [response("tt", -0.5)] + found[::-1], None)


def test_decay_penalty_is_proportional_past_the_margin():
    def value(decay):
        return capacitors.objective([response("tt", -0.5), response("ss_hot_low", decay)], None)
    assert value(-0.2) == value(-0.1) == value(-0.5)
    assert value(-0.09) - value(-0.1) == pytest.approx(capacitors.DECAY_WEIGHT * 0.01, rel=1e-9)
    assert value(0.3) - value(0.1) == pytest.approx(capacitors.DECAY_WEIGHT * 0.2, rel=1e-9)


def test_fit_leads_an_unstable_start_out():
    # With 5 deg of lag the start pre-distorted at tt grows near 9 fc.
    filter_ = ideal_filter(phase_deg=-5.0, gain=1e6, names=("tt", "ss_hot_low"))
    start = capacitors.start_values(filter_, size.match_d())
    first = filter_.responses(capacitors.predistort(filter_, start, 1.0))
    assert all(found.decay > 1 for found in first)
    _, found = capacitors.corner_fit(filter_, start, 1.0, evaluations=400)
    assert all(response.decay <= -capacitors.DECAY_MARGIN for response in found)


# REACH AND THE ENDS OF THE CONTROL RANGE

def reaching(tune, low=0.6, high=1.5, corner="tt"):
    return capacitors.Response(corner, tune, 1.0, 3.0, complex(-0.5, 2.0), reach=(low, high))


@pytest.mark.parametrize("tune, violated", [
    (1.5 * math.exp(-capacitors.REACH_MARGIN) * 0.999, False), (1.5 * math.exp(-capacitors.REACH_MARGIN) * 1.001, True),
    (0.6 * math.exp(capacitors.REACH_MARGIN) * 1.001, False), (0.6 * math.exp(capacitors.REACH_MARGIN) * 0.999, True),
])
def test_reach_just_inside_and_outside_either_end(tune, violated):
    assert (capacitors.reach_violation(reaching(tune)) > 0) == violated


@pytest.mark.parametrize("tune, words", [(1.6, "more than full code"), (0.5, "less than code 0"), (1.0, None)])
def test_reach_refusals(tune, words):
    found = capacitors.reach_refusals([reaching(tune)])
    assert (found == []) if words is None else (len(found) == 1 and words in found[0])


def test_a_corner_without_the_ends_is_not_judged_on_reach():
    assert capacitors.reach_violation(capacitors.Response("tt", 9.0, 1.0, 3.0, complex(-0.5, 2.0))) == 0


def ended_filter(high_phase_deg):
    extracted, schematic = record(gm_us=300.0, phase_deg=-2.0, gain=100, names=("tt",))
    for data in (extracted, schematic):
        data["admittance"]["tt"]["gm_low"] = [200.0, 0.0]
        high = 500.0 * complex(math.cos(math.radians(high_phase_deg)), math.sin(math.radians(high_phase_deg)))
        data["admittance"]["tt"]["gm_high"] = [high.real, high.imag]
    return capacitors.make_filter(KIT, capacitors.corners_from_records(extracted, schematic), 0.0)


def test_full_code_with_more_lag_is_the_least_damped_and_says_so():
    design = capacitors.start_values(ended_filter(-2.0), size.match_d())
    calm = ended_filter(-2.0).respond(ended_filter(-2.0).corners[0], design)
    lagging = ended_filter(-12.0).respond(ended_filter(-12.0).corners[0], design)
    assert lagging.where == "at full code" and lagging.decay > calm.decay
    assert lagging.reach == pytest.approx((200 / 300, 500 / 300))
    assert lagging.gdr == pytest.approx(calm.gdr)
