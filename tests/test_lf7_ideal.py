import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kutla.lf7 import ideal, measure, model, reference
from kutla.lf7.size import match_d, match_n

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "lf7_ideal" / "lf7_ideal.sp"
FC = 50e6

# Twenty frequencies from fc/20 to 2 fc, one of them where a subtracted 2 : 1 sum would put its notch.
FREQUENCIES = np.sort(np.append(np.geomspace(FC / 20, 2 * FC, 19), 0.576 * FC))


@pytest.fixture(scope="module")
def taus():
    return match_d()


@pytest.fixture(scope="module")
def exact_weights(taus):
    alpha5, alpha7 = match_n(taus)
    return alpha5, -(2 * alpha5 + alpha7)


def run(folder, netlist_text, **params):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lf7_ideal.sp").write_text(netlist_text)
    (folder / "ac.sp").write_text(ideal.bench(params=params))
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_table(folder / "ac.txt")


def at(table, name, frequency):
    values = table.vector(name)
    magnitude = np.interp(np.log(frequency), np.log(table.frequency), 20 * np.log10(np.abs(values)))
    delay = np.interp(np.log(frequency), np.log(table.frequency), measure.group_delay(table.frequency, values))
    return magnitude, delay


def worst(table, name, system):
    magnitude, delay = at(table, name, FREQUENCIES)
    expected_magnitude, expected_delay = reference.response(system, FREQUENCIES)
    return np.max(np.abs(magnitude - expected_magnitude)), np.max(np.abs(delay / expected_delay - 1))


# FIXTURE

def test_fixture_is_the_generator_output():
    command = "python3 -m kutla.lf7.ideal --out tests/cases/lf7_ideal"
    assert FIXTURE.read_text() == ideal.netlist(command=command)


# AGAINST THE SCIPY MODEL

def test_netlisted_weights_match_the_model(tmp_path, taus):
    table = run(tmp_path, FIXTURE.read_text())
    for name, system in (("lp", reference.model("lp", FC)), ("out", reference.model("out", FC, (2, -5), taus))):
        magnitude, delay = worst(table, name, system)
        assert magnitude <= 0.01, name
        assert delay <= 0.001, name


def test_exact_weights_match_h(tmp_path, exact_weights):
    w5, w7 = exact_weights
    table = run(tmp_path, FIXTURE.read_text(), wn5=w5 / 2, wn7=-w7 / 5)
    magnitude, delay = worst(table, "out", reference.model("out", FC))
    assert magnitude <= 0.01
    assert delay <= 0.001


def test_measurements_on_the_ideal_netlist(tmp_path, exact_weights):
    w5, w7 = exact_weights
    table = run(tmp_path, FIXTURE.read_text(), wn5=w5 / 2, wn7=-w7 / 5)
    fc = measure.fc_hz(table, "lp")
    assert fc / FC == pytest.approx(0.99837, abs=2e-5)
    assert measure.gdr_pct(table, "out", fc) == pytest.approx(0.50, abs=0.05)
    assert measure.gdr_pct(table, "lp", fc) == pytest.approx(0.50, abs=0.05)
    assert measure.boost_db(table, "out", fc) == pytest.approx(3.01, abs=0.02)


def test_netlisted_weights_raise_the_boost(tmp_path):
    table = run(tmp_path, FIXTURE.read_text())
    fc = measure.fc_hz(table, "lp")
    assert measure.boost_db(table, "out", fc) == pytest.approx(3.033, abs=0.005)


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
    original = next(row for row in text.splitlines() if row.startswith(line.split()[0] + " "))
    name, first, second, *rest = original.split()
    text = text.replace(original, " ".join([name, second, first, *rest]))
    table = run(tmp_path, text)
    magnitude, _ = worst(table, "out", reference.model("out", FC, (2, -5), taus))
    assert magnitude > 0.01


# NODAL MODEL AGAINST NGSPICE

@pytest.mark.parametrize("options", [{"gain": 40}, {"pole": 50}, {"gain": 20, "pole": 20}])
def test_nodal_model_matches_ngspice(tmp_path, taus, options):
    table = run(tmp_path, ideal.netlist(FC, taus=taus, **options))
    lp, out = model.solve(FREQUENCIES / FC, taus, **options)
    for name, values in (("lp", lp), ("out", out)):
        magnitude, delay = at(table, name, FREQUENCIES)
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
