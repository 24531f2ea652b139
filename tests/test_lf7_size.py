import json
import subprocess
import sys
from dataclasses import replace

import pytest
import sympy as sp

from kutla.lf7 import capacitors, size
from kutla.lf7.structure import TABLE, Ota, Output, check, summation

USER_LINE = "kutla lf7 size --kit sky130 --fc 50M"


@pytest.fixture(scope="module")
def result():
    return size.size("sky130", 50e6, with_capacitors=False)


@pytest.fixture(scope="module")
def user_line(tmp_path_factory):
    """The user's line as typed, run once; it takes a minute or two for the capacitor fit."""
    folder = tmp_path_factory.mktemp("user_line")
    words = USER_LINE.split()
    done = subprocess.run([sys.executable, "-m", "kutla.cli"] + words[1:], cwd=folder, capture_output=True, text=True)
    return done, json.loads((folder / "build" / "lf7" / "sky130" / "size.json").read_text())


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


def test_committed_capacitor_record_is_the_sizing(user_line):
    _, written = user_line
    committed = json.loads(capacitors.record_path("sky130").read_text())
    assert committed["unit_ff"] == pytest.approx(written["capacitors"]["unit_ff"])
    assert committed["nodes"] == {name: node["units"] for name, node in written["capacitors"]["nodes"].items()}
    assert committed["refusals"] == written["refusals"]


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
