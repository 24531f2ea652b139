import math
from pathlib import Path

import numpy as np
import pytest

from kutla.lf7 import ideal, measure, model, reference, study
from kutla.lf7.size import circuit_weights, match_d, match_n

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "lf7_ideal" / "lf7_ideal.sp"
FC = study.FC
FREQUENCIES = study.FREQUENCIES


@pytest.fixture(scope="module")
def taus():
    return match_d()


@pytest.fixture(scope="module")
def exact_weights(taus):
    return circuit_weights(match_n(taus))


def run(folder, text, **params):
    return study.run_netlist(text, folder, **params)


# FIXTURE

def test_fixture_is_the_generator_output():
    command = "python3 -m kutla.lf7.ideal --out tests/cases/lf7_ideal"
    assert FIXTURE.read_text() == ideal.netlist(command=command)


# AGAINST THE SCIPY MODEL

def test_netlisted_weights_match_the_model(tmp_path, taus):
    table = run(tmp_path, FIXTURE.read_text())
    for name, system in (("lp", reference.model("lp", FC)), ("out", reference.model("out", FC, (2, -5), taus))):
        magnitude, delay = study.compare(table, name, system)
        assert magnitude <= 0.01, name
        assert delay <= 0.001, name


def test_exact_weights_match_h(tmp_path, exact_weights):
    w5, w7 = exact_weights
    table = run(tmp_path, FIXTURE.read_text(), wn5=w5 / 2, wn7=-w7 / 5)
    magnitude, delay = study.compare(table, "out", reference.model("out", FC))
    assert magnitude <= 0.01
    assert delay <= 0.001


def test_measurements_on_the_ideal_netlist(tmp_path, exact_weights):
    w5, w7 = exact_weights
    table = run(tmp_path, FIXTURE.read_text(), wn5=w5 / 2, wn7=-w7 / 5)
    fc = measure.fc_hz(table, "lp")
    assert fc / FC == pytest.approx(1.00002, abs=2e-5)
    assert measure.gdr_pct(table, "out", fc) == pytest.approx(0.50, abs=0.05)
    assert measure.gdr_pct(table, "lp", fc) == pytest.approx(0.50, abs=0.05)
    assert measure.boost_db(table, "out", fc) == pytest.approx(3.0105, abs=0.001)


def test_ripple_against_the_closed_form(tmp_path):
    # Second calculation: the reference's closed-form delay on 20001 points of the band.
    table = run(tmp_path, FIXTURE.read_text())
    fc = measure.fc_hz(table, "lp")
    band = np.linspace(fc / 5, 1.5 * fc, 20001)
    _, delay = reference.response(reference.model("lp", FC), band)
    expected = 100 * (delay.max() - delay.min()) / delay.mean()
    assert measure.gdr_pct(table, "lp", fc) == pytest.approx(expected, abs=0.005)
    assert measure.gdr_pct(table, "out", fc) == pytest.approx(expected, abs=0.005)


def test_netlisted_weights_raise_the_boost(tmp_path):
    table = run(tmp_path, FIXTURE.read_text())
    fc = measure.fc_hz(table, "lp")
    assert measure.boost_db(table, "out", fc) == pytest.approx(3.038, abs=0.005)


def test_boost_by_hand():
    # |N(j)| / |N(0)| = 2 for s^2 - 1, and |D(j)| from the paper's coefficients.
    d = [float(c) for c in reference.PAPER_D]
    real = d[0] - d[2] + d[4] - d[6]
    imaginary = d[1] - d[3] + d[5] - d[7]
    boost = 20 * math.log10(2 / math.hypot(real, imaginary))
    system = reference.model("out", FC)
    magnitude, _ = reference.response(system, [1.0, FC])
    assert magnitude[1] - magnitude[0] == pytest.approx(boost, abs=1e-6)
    assert boost == pytest.approx(3.0105, abs=1e-4)


# FAULTS THE COMPARISON MUST SEE

@pytest.mark.parametrize("line", ["g_g3_2 n2p n2n", "g_ga5_1 outn outp"])
def test_swapped_pair_fails_the_comparison(tmp_path, taus, line):
    text = FIXTURE.read_text()
    crossed = study.crossed(text, line.split()[0])
    assert line in text and line not in crossed
    table = run(tmp_path, crossed)
    magnitude, _ = study.compare(table, "out", reference.model("out", FC, (2, -5), taus))
    assert magnitude > 0.01


# NODAL MODEL AGAINST NGSPICE

@pytest.mark.parametrize("options", [{"gain": 40}, {"pole": 50}, {"gain": 20, "pole": 20}])
def test_nodal_model_matches_ngspice(tmp_path, taus, options):
    table = run(tmp_path, ideal.netlist(FC, taus=taus, **options))
    lp, out = model.solve(FREQUENCIES / FC, taus, **options)
    for name, values in (("lp", lp), ("out", out)):
        magnitude, delay = study.at(table, name, FREQUENCIES)
        expected_delay = model.group_delay(FREQUENCIES / FC,
                                           lambda w: model.solve(w, taus, **options)[name == "out"])
        expected_delay = expected_delay / (2 * math.pi * FC)
        assert np.max(np.abs(magnitude - 20 * np.log10(np.abs(values)))) <= 0.01
        assert np.max(np.abs(delay / expected_delay - 1)) <= 0.001


def test_one_sided_c7_unit_is_half_a_differential_one(tmp_path, taus):
    units = 16
    table = run(tmp_path, ideal.netlist(FC, taus=taus, sides={"n7": ((units - 1) / units, 1.0)}))
    fc = measure.fc_hz(table, "lp")
    scaled = list(taus)
    scaled[6] *= 1 - 1 / (2 * units)
    frequency = np.geomspace(1e3, 1e9, 2401)
    lp, out = model.solve(frequency / FC, scaled)
    expected = measure.fc_hz(measure.Table("model", frequency, {"lp": lp, "out": out}), "lp")
    assert fc / expected == pytest.approx(1, abs=0.002)
    assert fc / FC > 1.03


@pytest.mark.parametrize("options", [{}, {"gain": 20}, {"gain": 30, "pole": 20}])
def test_closed_form_delay_of_the_model(taus, options):
    # Second calculation: the phase slope over a 1e-6 relative step.
    omega = np.linspace(0.1, 2, 30)
    lp, out = model.group_delays(omega, taus, **options)
    for index, delay in enumerate((lp, out)):
        slope = model.group_delay(omega, lambda w: model.solve(w, taus, **options)[index])
        assert delay == pytest.approx(slope, rel=1e-7)
