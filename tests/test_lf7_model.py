import math
import os
import subprocess

import numpy as np
import pytest

from kutla.lf7 import ideal, model
from kutla.lf7.size import PAPER_D, match_d

FC = ideal.FC


@pytest.fixture(scope="module")
def taus():
    return match_d()


def nearest(values, target):
    return min(values, key=lambda value: abs(value - target))


# POLES OF THE PAPER'S FILTER

def test_lossless_poles_are_the_roots_of_d(taus):
    found = model.poles(taus)
    roots = np.roots([float(c) for c in PAPER_D][::-1])
    assert len(found) == 7
    assert max(abs(nearest(roots, value) - value) for value in found) < 1e-9
    assert max(abs(nearest(found, value) - value) for value in roots) < 1e-9
    assert model.least_damped(found) == pytest.approx(-0.572788 + 2.245480j, abs=1e-6)


def test_poles_are_sorted_least_damped_first(taus):
    found = model.poles(taus, pole=8)
    assert len(found) == 14
    assert np.all(np.diff(found.real) <= 0)


@pytest.mark.parametrize("options", [{"lead": math.radians(-6)}, {"lead": math.radians(4)}, {"pole": 5},
                                     {"gain": 30, "tune": 1.2}])
def test_poles_are_roots_of_the_nodal_determinant(taus, options):
    # Second calculation: det(diag(loss + s tau) - g(s) M) from the stand-in's g(s) at each pole.
    scale, zero, lag = model.stand_in(options.get("lead"), options.get("pole"), options.get("tune", 1.0))
    loss = model.loads() / options["gain"] if "gain" in options else np.zeros(7)
    coupling = model.coupling_matrix()
    for value in model.poles(taus, **options):
        gm = scale * (1 + zero * value) / (1 + lag * value)
        matrix = np.diag(loss + value * np.asarray(taus)) - gm * coupling
        singular = np.linalg.svd(matrix, compute_uv=False)
        assert singular[-1] / singular[0] < 1e-10, value


@pytest.mark.parametrize("degrees", [-6.0, -1.5, 2.5])
def test_stand_in_has_the_gm_at_fc(degrees):
    scale, zero, lag = model.stand_in(math.radians(degrees), tune=1.3)
    assert scale * (1 + zero * 1j) / (1 + lag * 1j) == pytest.approx(1.3 * np.exp(1j * math.radians(degrees)),
                                                                      abs=1e-12)


def test_lag_crosses_between_six_and_seven_degrees(taus):
    # The least-damped pair of the lossless filter at tune 1 reaches the imaginary axis.
    before = model.least_damped(model.poles(taus, lead=math.radians(-6)))
    after = model.least_damped(model.poles(taus, lead=math.radians(-7)))
    assert before.real == pytest.approx(-0.0328, abs=5e-4) and after.real == pytest.approx(0.0392, abs=5e-4)
    assert 2.2 < after.imag < before.imag < 2.3


def test_lag_moves_the_pair_right_and_lead_moves_it_left(taus):
    paper = model.least_damped(model.poles(taus))
    pairs = {degrees: nearest(model.poles(taus, lead=math.radians(degrees)), paper)
             for degrees in (-4, -2, 0, 1, 2, 3)}
    reals = [pairs[degrees].real for degrees in sorted(pairs)]
    assert np.all(np.diff(reals) < 0)
    assert pairs[0] == pytest.approx(paper, abs=1e-12)
    poles = [model.least_damped(model.poles(taus, pole=pole)).real for pole in (30, 12, 8, 5)]
    assert np.all(np.diff(poles) > 0)


def test_loss_damps_the_pair(taus):
    assert (model.least_damped(model.poles(taus, gain=30)).real
            < model.least_damped(model.poles(taus)).real - 0.01)


@pytest.mark.parametrize("values, expected", [
    ([-0.5 + 2j, -0.5 - 2j, -0.2 + 0j], -0.2),
    ([-0.2 + 0j, -0.5 - 2j, -0.5 + 2j], -0.2),
    ([-0.3 - 2j, -0.8 + 1j, -0.3 + 2j], -0.3 + 2j),
    ([-0.8 + 1j, -0.3 + 2j, -0.3 - 2j], -0.3 + 2j),
])
def test_least_damped_in_both_orders(values, expected):
    assert model.least_damped(values) == expected


# REFUSED INPUTS

@pytest.mark.parametrize("change, problem", [
    (dict(taus=[0.2, 0.5, 0.6, 0.7, 0.8, 1.0, math.nan]), "taus"),
    (dict(taus=[0.2, 0.5, 0.6, 0.7, 0.8, 1.0, 0.0]), "taus"),
    (dict(taus=[0.2, 0.5, 0.6, 0.7, 0.8, -1.0, 1.5]), "taus"),
    (dict(taus=[0.2, 0.5, 0.6, 0.7, 0.8, 1.0]), "taus"),
    (dict(lead=-0.1, pole=5.0), "not both"),
    (dict(pole=0.0), "pole"),
    (dict(pole=math.inf), "pole"),
    (dict(lead=math.nan), "phase"),
    (dict(lead=-math.pi / 2), "phase"),
    (dict(tune=0.0), "gm scale"),
    (dict(loss=[0.1, 0.0, 0.0, math.inf, 0.0, 0.0, 0.0]), "loss"),
])
def test_refused_inputs(taus, change, problem):
    arguments = {"taus": taus, **change}
    with pytest.raises(ValueError, match=problem):
        model.poles(**arguments)


# AGAINST AN NGSPICE TRANSIENT OF THE IDEAL NETLIST

def transient(folder, taus, pole, stop, step=0.02e-9):
    """lp after a balanced 0.5 uA, 0.5 ns current pulse into n1, as (time, current)."""
    (folder / "lf7_ideal.sp").write_text(ideal.netlist(FC, taus=taus, pole=pole))
    (folder / "tran.sp").write_text("\n".join([
        "* lf7_ideal tran: lp after a current pulse into n1",
        f".param gm={ideal.GM:g} tune=1 gcm={ideal.GM:g} wn5=1 wn7=1",
        ".include lf7_ideal.sp",
        "xf inp inn outp outn lpp lpn lf7_ideal",
        "iinp 0 inp pulse(0 0.5u 1n 0.1n 0.1n 0.5n 1)",
        "iinn inn 0 pulse(0 0.5u 1n 0.1n 0.1n 0.5n 1)",
        "vlpp lpp 0 0",
        "vlpn lpn 0 0",
        "voutp outp 0 0",
        "voutn outn 0 0",
        ".options reltol=1e-7 abstol=1e-18",
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let lp = i(vlpp) - i(vlpn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tran.txt lp",
        ".endc",
        ".end",
        ""]))
    done = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0 and "error" not in done.stdout.lower(), done.stdout + done.stderr
    data = np.loadtxt(folder / "tran.txt", skiprows=1)
    return data[:, 0], data[:, 1]


def ringing(time, value, start, stop):
    """Envelope rate in 1/s and ringing frequency in Hz from the zero crossings and half-cycle peaks."""
    keep = (time >= start) & (time <= stop)
    time, value = time[keep], value[keep]
    index = np.flatnonzero(np.signbit(value[1:]) != np.signbit(value[:-1]))
    crossings = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    peaks = [np.max(np.abs(value[(time > first) & (time < second)]))
             for first, second in zip(crossings[:-1], crossings[1:])]
    rate = np.polyfit((crossings[:-1] + crossings[1:]) / 2, np.log(peaks), 1)[0]
    return rate, (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 2


@pytest.mark.parametrize("pole, window, grows", [(5, (40e-9, 120e-9), True), (12, (40e-9, 150e-9), False)])
def test_ringing_after_a_pulse_matches_the_least_damped_pole(tmp_path, taus, pole, window, grows):
    # The next pair decays faster by 0.4 times 2 pi fc or more, so it is gone by the window.
    found = model.poles(taus, pole=pole)
    least = model.least_damped(found)
    assert (least.real > 0) is grows
    assert max(value.real for value in found if abs(value - least) > 1e-6 and abs(value - least.conjugate()) > 1e-6) \
        < least.real - 0.4

    time, value = transient(tmp_path, taus, pole, window[1] + 5e-9)
    rate, frequency = ringing(time, value, *window)
    assert rate / (2 * math.pi * FC) == pytest.approx(least.real, rel=0.15)
    assert frequency / FC == pytest.approx(least.imag, rel=0.15)


# SERIES BRANCH

@pytest.mark.parametrize("options", [{}, {"lead": math.radians(-7)}, {"lead": math.radians(3)}, {"pole": 6}])
def test_series_poles_are_roots_of_the_nodal_determinant(taus, options):
    taus = np.asarray(taus)
    mim, theta = 0.8 * taus, np.linspace(0.02, 0.14, 7)
    coupling = model.coupling_matrix()
    scale, zero, lag = model.stand_in(options.get("lead"), options.get("pole"), 1.0)

    def determinant(s):
        gm = scale * (1 + zero * s) / (1 + lag * s)
        admittance = s * (taus - mim) + s * mim / (1 + s * theta)
        return np.linalg.det(np.diag(admittance) - gm * coupling)

    found = model.poles(taus, series=(mim, theta), **options)
    # seven nodes, seven branches, and a gm state per node read where the gm has a pole
    assert len(found) == 14 + (7 if "pole" in options or options.get("lead", 0) < 0 else 0)
    for value in found[:6]:
        assert abs(determinant(value)) < 1e-8 * abs(determinant(value + 0.1j))


def test_series_solve_against_the_node_admittance_by_hand(taus):
    taus = np.asarray(taus)
    mim, theta = 0.5 * taus, np.full(7, 0.1)
    lp, _ = model.solve(np.array([0.7]), taus, series=(mim, theta))
    # the same with the branch folded into a complex capacitance at 0.7
    s = 0.7j
    folded = (taus - mim) + mim / (1 + s * theta)
    matrix = np.diag(s * folded) - model.coupling_matrix()
    voltage = np.linalg.solve(matrix, np.eye(7)[0])
    assert lp[0] == pytest.approx(voltage[6])


def test_a_vanishing_branch_time_constant_is_no_branch(taus):
    plain = model.least_damped(model.poles(taus, lead=math.radians(-5)))
    tiny = model.least_damped(model.poles(taus, lead=math.radians(-5), series=(0.8 * np.asarray(taus), 1e-9)))
    assert tiny == pytest.approx(plain, abs=1e-6)


def test_series_lead_damps_a_lag_that_grows(taus):
    lag = math.radians(-7)
    assert model.least_damped(model.poles(taus, lead=lag)).real > 0
    found = [model.least_damped(model.poles(taus, lead=lag, series=(0.8 * np.asarray(taus), theta))).real
             for theta in (0.02, 0.05, 0.1)]
    assert found[0] > found[1] > found[2]
    assert found[1] < -0.1


@pytest.mark.parametrize("series, problem", [
    ((np.full(7, -0.1), 0.1), "not finite and >= 0"),
    ((0.1, np.nan), "not finite and >= 0"),
    ((10.0, 0.1), "exceeds taus"),
    (("a", 0.1), "not \\(mim, theta\\) per node"),
    ((np.ones(3), 0.1), "not \\(mim, theta\\) per node"),
])
def test_refused_series(taus, series, problem):
    with pytest.raises(ValueError, match=problem):
        model.poles(taus, series=series)
    with pytest.raises(ValueError, match=problem):
        model.solve(np.array([1.0]), taus, series=series)
