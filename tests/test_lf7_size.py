import copy
import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from kutla.kits import get_kit
from kutla.lf7 import capacitors, cells, otaports, size
from kutla.lf7.structure import TABLE, Ota, Output, check, summation

USER_LINE = "kutla lf7 size --kit sky130 --fc 50M"
HERE = Path(__file__).resolve().parent


@pytest.fixture(scope="module")
def result():
    return size.size("sky130", 50e6, with_capacitors=False)


# The capacitor fit on port records moved one unit in the last place, with a BLAS thread count
# asked for that the fit must not use; it prints the record it would write and the thread
# counts in force while it fitted.
NUDGED_FIT = """
import json, sys
from threadpoolctl import threadpool_info
sys.path.insert(0, sys.argv[2])
from test_lf7_capacitors import nudged
from kutla.lf7 import capacitors, otaports, size

records = nudged([otaports.read_record(otaports.data_path("sky130")),
                  otaports.read_record(otaports.data_path("sky130", "schematic"))], int(sys.argv[1]))
threads = []
fit = capacitors.fit

def counted(*args, **kwargs):
    threads.extend(pool["num_threads"] for pool in threadpool_info())
    return fit(*args, **kwargs)

capacitors.fit = counted
result = size.size("sky130", 50e6, with_capacitors=False)
result.sizing = capacitors.size_capacitors("sky130", result.taus, *records)
print(json.dumps({"record": size.record_data(result), "threads": threads}))
"""
NUDGES = {1: "4", -1: "2"}      # direction of the last bit, and the BLAS threads asked for


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The user's line as typed and the two nudged fits, started at once; each takes a minute or two."""
    folder = tmp_path_factory.mktemp("user_line")
    started = {"user": subprocess.Popen([sys.executable, "-m", "kutla.cli"] + USER_LINE.split()[1:], cwd=folder,
                                        stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)}
    for direction, threads in NUDGES.items():
        environment = {**os.environ, "OPENBLAS_NUM_THREADS": threads, "OMP_NUM_THREADS": threads}
        started[direction] = subprocess.Popen([sys.executable, "-c", NUDGED_FIT, str(direction), str(HERE)],
                                              env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                              text=True)
    done = {}
    for name, process in started.items():
        stdout, stderr = process.communicate(timeout=1800)
        done[name] = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    return folder, done


@pytest.fixture(scope="module")
def user_line(runs):
    folder, done = runs
    return done["user"], json.loads((folder / "build" / "lf7" / "sky130" / "size.json").read_text())


@pytest.fixture
def committed():
    return size.read_capacitor_record(capacitors.record_path("sky130"), "sky130")


def swapped(name, pair):
    """The table with one output pair of one OTA crossed over."""
    table = []
    for ota in TABLE:
        if ota.name == name:
            outputs = tuple(replace(item, sign=-item.sign) if item.pair == pair else item for item in ota.outputs)
            ota = replace(ota, outputs=outputs)
        table.append(ota)
    return tuple(table)


# USER LINE AS TYPED

def test_user_line(user_line):
    done, written = user_line
    rows = {line.split()[0]: line.split() for line in done.stdout.splitlines()
            if line.split()[-1:] in (["yes"], ["NO"])}
    assert rows["tau1"][2:4] == ["0.19106", "0.19106"]
    assert rows["tau7"][2:4] == ["1.49877", "1.49877"]
    assert rows["alpha5"][3] == "0.662536" and rows["alpha7"][3] == "0.337464"
    assert "w5 = 0.662539, w7 = -1.662539" in done.stdout
    assert "+0.996899+0.000000j" in done.stdout
    assert written["passed"] is True
    assert written["netlisted_weights"] == {"n5": 2, "n7": -5}


def test_user_line_prints_the_capacitors(user_line):
    done, written = user_line
    nodes = written["capacitors"]["nodes"]
    assert list(nodes) == [f"n{k}" for k in range(1, 8)]
    for name, node in nodes.items():
        assert node["units"] >= 4
        assert abs(node["tau_residual"]) <= 0.005 or name in " ".join(written["refusals"])
        assert f"\n  {name} " in done.stdout
        # the extracted netlist holds the wiring alone, so the parts stay apart
        assert {"mim_ff", "device_ff", "ota_wiring_ff", "wiring_ff"} <= set(node)
    assert set(written["capacitors"]["predicted"]) == {"tt", "ss_cold_low", "ss_cold_high", "ss_hot_low",
                                                       "ss_hot_high", "ff_cold_low", "ff_cold_high", "ff_hot_low",
                                                       "ff_hot_high"}
    assert "C7 fault gdr" in done.stdout and "paper" in done.stdout
    assert "pole re" in done.stdout and "least-damped pole" in done.stdout
    for figures in (*written["capacitors"]["predicted"].values(), *written["capacitor_record"]["predicted"].values()):
        assert {"pole_re_wc", "pole_f_fc"} <= set(figures)


def test_committed_capacitor_record_is_the_sizing(user_line, committed):
    _, written = user_line
    assert size.record_differences(committed, written["capacitor_record"]) == []


def test_fit_ends_on_the_same_units_with_the_inputs_moved_in_the_last_bit(runs, user_line):
    _, done = runs
    _, written = user_line
    for direction in NUDGES:
        assert done[direction].returncode == 0, done[direction].stderr
        found = json.loads(done[direction].stdout)
        assert size.record_differences(written["capacitor_record"], found["record"]) == []
        assert found["threads"] and set(found["threads"]) == {1}


# CAPACITOR RECORD

def moved(record, path, by):
    """A copy of the record with the figure at path, a list of keys, moved by `by`."""
    found = copy.deepcopy(record)
    place = found
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] += by
    return found


@pytest.mark.parametrize("path", [("mim_ff", "n3"), ("predicted", "ss_hot_low", "gdr_pct"),
                                  ("predicted", "ff_cold_high", "boost_db")])
@pytest.mark.parametrize("factor, differs", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_record_figures_just_past_the_tolerance(committed, path, factor, differs):
    fresh = moved(committed, path, factor * size.RECORD_TOLERANCE[path[-1] if path[0] == "predicted" else path[0]])
    assert bool(size.record_differences(committed, fresh)) is differs
    assert bool(size.record_differences(fresh, committed)) is differs


def with_poles(record):
    """A copy of the record with pole figures at every corner, as a sizing with the pole check writes it."""
    found = copy.deepcopy(record)
    for figures in found["predicted"].values():
        figures.update(pole_re_wc=-0.25, pole_f_fc=2.5)
    return found


@pytest.mark.parametrize("name", ["pole_re_wc", "pole_f_fc"])
@pytest.mark.parametrize("factor, differs", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_pole_figures_just_past_the_tolerance(committed, name, factor, differs):
    first = with_poles(committed)
    fresh = moved(first, ("predicted", "tt", name), factor * size.RECORD_TOLERANCE[name])
    assert bool(size.record_differences(first, fresh)) is differs
    assert bool(size.record_differences(fresh, first)) is differs


def without_poles(record):
    """A copy of the record without pole figures, as a sizing before the pole check wrote it."""
    found = copy.deepcopy(record)
    for figures in found["predicted"].values():
        figures.pop("pole_re_wc", None)
        figures.pop("pole_f_fc", None)
    return found


def test_record_without_pole_figures_differs_from_one_with_them(committed):
    for first, second in ((without_poles(committed), with_poles(committed)),
                          (with_poles(committed), without_poles(committed))):
        found = size.record_differences(first, second)
        assert found == ["pole_f_fc, pole_re_wc in only one of the record and the sizing"]


def test_record_with_pole_figures_is_read(tmp_path, committed):
    path = tmp_path / "capacitors.json"
    path.write_text(json.dumps(with_poles(committed)))
    assert size.read_capacitor_record(path, "sky130")["predicted"]["tt"]["pole_f_fc"] == 2.5


def test_record_units_and_trims_compare_exactly(committed):
    kit = get_kit("sky130")
    side = committed["unit_side_um"]
    units = committed["nodes"]["n2"]
    grid = kit.nm("grid")
    whole, length = capacitors.trim_of(kit, side, units)
    assert length > grid

    # one whole unit, one grid step of the trim, and the same trim written with other digits
    shorter = capacitors.caparray.capacitance(kit, side, (length - grid) * kit.dbu)
    for other in (units + 1, whole + round(shorter / committed["unit_ff"], 4), units + 2e-5):
        assert other != units
        for first, second in ((committed, moved(committed, ("nodes", "n2"), other - units)),
                              (moved(committed, ("nodes", "n2"), other - units), committed)):
            assert any(line.startswith("n2:") for line in size.record_differences(first, second))
    assert size.record_differences(committed, copy.deepcopy(committed)) == []


@pytest.mark.parametrize("change, line", [
    (lambda record: record.update(kit="sg13g2"), "kit"),
    (lambda record: record.update(unit_side_um=record["unit_side_um"] + 0.005), "unit side"),
    (lambda record: record["predicted"].pop("ff_hot_high"), "other corners"),
    (lambda record: record["refusals"].pop(), "refusals"),
])
def test_record_differences_in_kit_unit_corners_and_refusals(committed, change, line):
    fresh = copy.deepcopy(committed)
    change(fresh)
    for first, second in ((committed, fresh), (fresh, committed)):
        found = size.record_differences(first, second)
        assert len(found) == 1 and line in found[0]


def test_one_unit_moved_at_any_node_moves_the_predicted_figures_past_the_tolerance(committed):
    kit = get_kit("sky130")
    corners = capacitors.corners_from_records(otaports.read_record(otaports.data_path("sky130")),
                                              otaports.read_record(otaports.data_path("sky130", "schematic")))
    fingers = tuple(cells.lead_fingers(kit, committed["lead_w_um"][node]) for node in size.NODES)
    filter_ = capacitors.make_filter(kit, corners, side=committed["unit_side_um"], lead_time=capacitors.LEAD_TIME,
                                     lead_fingers=fingers)
    mim = np.array([committed["mim_ff"][node] for node in size.NODES])
    for index, node in enumerate(size.NODES):
        design = mim.copy()
        design[index] += committed["unit_ff"]
        fresh = copy.deepcopy(committed)
        fresh["predicted"] = {found.corner: {"gdr_pct": found.gdr, "boost_db": found.boost}
                              for found in filter_.responses(design)}
        assert any(not line.startswith("n") for line in size.record_differences(committed, fresh)), node


@pytest.mark.parametrize("change, problem", [
    (lambda text, data: "{", "not JSON"),
    (lambda text, data: json.dumps({key: value for key, value in data.items() if key != "predicted"}), "predicted"),
    (lambda text, data: json.dumps({**data, "mim_ff": {**data["mim_ff"], "n4": "0.1"}}), "mim_ff"),
    (lambda text, data: json.dumps({**data, "predicted": {**data["predicted"], "tt": {"gdr_pct": 1.0}}}),
     "predicted at tt"),
    (lambda text, data: json.dumps({**data, "predicted": {**data["predicted"], "tt": {
        **{name: value for name, value in data["predicted"]["tt"].items() if name != "pole_f_fc"},
        "pole_re_wc": -0.2}}}), "predicted at tt"),
    (lambda text, data: json.dumps({**data, "predicted": {**data["predicted"], "tt": {
        **data["predicted"]["tt"], "pole_re_wc": "-0.2", "pole_f_fc": 2.0}}}), "predicted at tt"),
    (lambda text, data: json.dumps({**data, "nodes": {**data["nodes"], "n5": math.nan}}), "n5"),
    (lambda text, data: json.dumps({**data, "kit": "nokit"}), "nokit"),
])
def test_garbled_record_is_refused(tmp_path, committed, change, problem):
    path = tmp_path / "capacitors.json"
    text = capacitors.record_path("sky130").read_text()
    path.write_text(change(text, json.loads(text)))
    with pytest.raises(size.SizeError, match=problem):
        size.read_capacitor_record(path, "sky130")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(size.SizeError, match="no capacitor record"):
        size.read_capacitor_record(tmp_path / "capacitors.json", "sky130")


@pytest.mark.xfail(strict=True, reason="kutla:lf7_size_refuses: n1's parasitic on the extracted unit OTA leaves "
                                       "less than four units for tau1, and its share costs more than a quarter point")
def test_user_line_exits_zero(user_line):
    done, written = user_line
    assert done.returncode == 0, done.stderr
    assert written["refusals"] == []


def test_bad_fc_is_refused(tmp_path):
    for fc in ("50X", "0.5M", "2G", "-50M"):
        done = subprocess.run([sys.executable, "-m", "kutla.cli", "lf7", "size", "--kit", "sky130", "--fc", fc],
                              cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 2, fc
        assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "build").exists()


# STRUCTURE TABLE

def test_table_has_eleven_otas_and_two_to_five_sum():
    check(TABLE)
    assert len(TABLE) == 11
    assert summation(TABLE, "out") == {"n5": 2, "n7": -5}
    assert summation(TABLE, "lp") == {"n7": 1}


def test_denominator_is_the_leapfrog_recursion():
    denominator, numerator_lp, _ = size.derive()
    f = [sp.Integer(1), size.TAU[0] * size.s + 1]
    for k in range(1, 7):
        f.append(size.TAU[k] * size.s * f[-1] + f[-2])
    assert sp.expand(denominator.as_expr() - f[-1]) == 0
    assert numerator_lp.as_expr() == 1


@pytest.mark.parametrize("table, problem", [
    (TABLE + (Ota("g8", "n9", (Output(1, "n1", 1), Output(2, "n2", -1))),), "reads n9"),
    (TABLE[:1] + TABLE[:], "used twice"),
    ((Ota("g1", "n1", (Output(1, "n2", 1), Output(1, "n1", -1))),) + TABLE[1:], "pairs 1 and 2"),
    ((Ota("g1", "n1", (Output(1, "n2", 1), Output(2, "spare", -1))),) + TABLE[1:], "sign"),
])
def test_garbled_table_is_refused(table, problem):
    with pytest.raises(ValueError, match=problem):
        check(table)


# COEFFICIENT MATCHING

def test_solution_agrees_with_the_paper(result):
    assert result.passed
    assert all(row.agrees for row in result.rows)
    # Rounding the paper's D(s) leaves these three one unit off in their last printed digit.
    assert {row.name for row in result.rows if row.printed != row.paper} == {"tau3", "alpha5", "alpha7"}
    assert result.weights == pytest.approx((0.662539, -1.662539), abs=1e-6)


def test_rounding_bound_against_a_second_calculation():
    # Move each coefficient of D(s) by half a unit of its last digit, solve again
    # without the linearisation, and stay within the bound.
    bounds = size.rounding_bounds()
    base = size.cauer(size.PAPER_D)
    for k in range(1, 8):
        for sign in (-1, 1):
            moved = list(size.PAPER_D)
            moved[k] = repr(float(moved[k]) + sign * 0.5e-6)
            shifted = size.cauer(moved)
            for index in range(7):
                assert abs(float(shifted[index] - base[index])) <= bounds[index] * 1.001


@pytest.mark.parametrize("offset, agrees", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [-1, 1])
def test_row_limit(offset, agrees, sign):
    row = size.Row("tau3", 0.64409, "0.64409", 3e-6)
    row = size.Row("tau3", 0.64409 + sign * offset * row.allowed, "0.64409", 3e-6)
    assert row.agrees is agrees


def test_swapped_feedback_is_refused():
    with pytest.raises(size.SizeError):
        size.match_d(swapped("g3", 2))


def test_subtracted_sum_gives_imaginary_zeros(result):
    zeros = size.netlisted_zeros(result.taus, _sum_flipped())
    assert all(abs(z.real) < 1e-9 for z in zeros)
    assert replace(result, zeros=zeros).passed is False


def _sum_flipped():
    """ga5 subtracted instead of added: out = -2 V5 - 5 V7."""
    return tuple(replace(ota, outputs=tuple(replace(item, sign=-1) for item in ota.outputs))
                 if ota.name == "ga5" else ota for ota in TABLE)


# ZERO CHECK

@pytest.mark.parametrize("zeros, passed", [
    ([1.0049, -1.0049], True),
    ([1.0051, -1.0051], False),
    ([-0.9949, 0.9949], False),
    ([-0.9951, 0.9951], True),
    ([1.0, -1.006], False),
    ([-1.006, 1.0], False),
    ([0.576j, -0.576j], False),
    ([1.0], False),
])
def test_zero_limit(result, zeros, passed):
    assert replace(result, zeros=[complex(z) for z in zeros]).passed is passed


def test_netlisted_zeros(result):
    # By hand: 2 tau6 tau7 s^2 - 3 = 0.
    zero = (3 / (2 * result.taus[5] * result.taus[6])) ** 0.5
    assert sorted(z.real for z in result.zeros) == pytest.approx([-zero, zero], abs=1e-9)
    assert zero == pytest.approx(0.996899, abs=1e-6)
    assert result.zero_error == pytest.approx(0.003101, abs=1e-6)


def test_cauer_refuses_a_polynomial_that_is_no_chain():
    with pytest.raises(size.SizeError):
        size.cauer(("1", "1", "-3", "1"))
