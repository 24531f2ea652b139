import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from kutla.lf7 import predict, reference, study
from kutla.lf7.predict import Corner, FiguresError, Prediction, main, read_figures
from kutla.lf7.size import match_d

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "lf7_predict" / "example.csv"
FC = study.FC
THERMAL = 4 * 1.380649e-23 * 300.15     # 4kT at 27 degC
HEADER = "corner,gm_us,gain,phase_err_deg,f_band,temp_c\n"
IDEAL = Corner("ideal", 314e-6, 1e9, 0.0, 1.0, 27.0)
BAND = (predict.NOISE_LOW, FC)


@pytest.fixture(scope="module")
def taus():
    return match_d()


def netlisted_out(taus):
    return reference.model("out", FC, (2, -5), taus)


def out_gain(system, frequency):
    s = 2j * math.pi * frequency
    return abs(np.polyval(system.num, s) / np.polyval(system.den, s))


# RIPPLE AND BOOST

def test_ideal_corner_gives_the_study_figures(taus):
    tune, fc, gdr, boost = predict.response("ideal", taus, 1e9, None)
    assert abs(fc / FC - 1) <= study.TUNE_TOLERANCE
    assert gdr == pytest.approx(0.50, abs=0.05)
    assert boost == pytest.approx(3.04, abs=0.02)


# NOISE AND DYNAMIC RANGE

def test_summation_noise_by_hand(taus):
    shares = predict.noise_power(taus, IDEAL.gm, 1.0, 27.0, BAND, gain=1e9)
    assert shares["out"] == pytest.approx(7 * THERMAL * IDEAL.gm * (BAND[1] - BAND[0]), rel=1e-12)


def test_input_node_noise_against_the_reference(taus):
    # Second calculation: the closed-form H(s) of the +2 : -5 sum, which is the transfer from a current into n1.
    shares = predict.noise_power(taus, IDEAL.gm, 1.0, 27.0, BAND, gain=1e9)
    system = netlisted_out(taus)
    integral, _ = quad(lambda f: out_gain(system, f) ** 2, *BAND, limit=200)
    assert shares["n1"] == pytest.approx(2 * THERMAL * IDEAL.gm * integral, rel=1e-6)


def test_noise_scales_with_the_noise_factor(taus):
    unit = predict.noise_power(taus, IDEAL.gm, 1.0, 27.0, BAND, gain=1e9)
    scaled = predict.noise_power(taus, IDEAL.gm, 2.5, 27.0, BAND, gain=1e9)
    assert set(unit) == {"n1", "n2", "n3", "n4", "n5", "n6", "n7", "out"}
    for source, power in unit.items():
        assert scaled[source] == pytest.approx(2.5 * power, rel=1e-12)


def test_flat_noise_grows_as_the_root_of_the_band(taus):
    low = BAND[0]
    narrow = predict.noise_power(taus, IDEAL.gm, 1.0, 27.0, (low, low + 1e7), gain=1e9)["out"]
    wide = predict.noise_power(taus, IDEAL.gm, 1.0, 27.0, (low, low + 4e7), gain=1e9)["out"]
    assert math.sqrt(wide / narrow) == pytest.approx(2, rel=1e-12)


def test_dynamic_range_by_hand(taus):
    # Second calculation: the chain's state equations written out, tau_k s V_k = V(k-1) - V(k+1) with the
    # loss on n1, two pairs on every node but n7, seven pairs on out and F = 1.
    coupling = np.diag(np.ones(6), -1) - np.diag(np.ones(6), 1)
    coupling[0, 0] = -1
    weights = np.array([0, 0, 0, 0, 2, 0, -5])

    def gain(node, frequency):
        current = np.zeros(7)
        current[node] = 1
        voltage = np.linalg.solve(1j * frequency / FC * np.diag(taus) - coupling, current)
        return abs(weights @ voltage)

    power = 7 * (BAND[1] - BAND[0])
    for node, pairs in enumerate([2, 2, 2, 2, 2, 2, 1]):
        power += pairs * quad(lambda f: gain(node, f) ** 2, *BAND, limit=200)[0]
    power *= THERMAL * IDEAL.gm
    expected = 20 * math.log10(gain(0, FC / 10) * 90e-6 / math.sqrt(2) / math.sqrt(power))
    noise, dr = predict.dynamic_range(taus, IDEAL, FC)
    assert noise == pytest.approx(math.sqrt(power), rel=1e-6)
    assert dr == pytest.approx(expected, abs=1e-5)


def test_signal_by_hand(taus):
    expected = out_gain(netlisted_out(taus), FC / 10) * 90e-6 / math.sqrt(2)
    assert predict.signal_rms(taus, FC, gain=1e9) == pytest.approx(expected, rel=1e-6)


def test_doubling_gm_costs_3_db(taus):
    # The signal is fixed in current and the noise current goes as the root of gm.
    _, dr = predict.dynamic_range(taus, IDEAL, FC)
    doubled = Corner("doubled", 2 * IDEAL.gm, 1e9, 0.0, 1.0, 27.0)
    _, dr_doubled = predict.dynamic_range(taus, doubled, FC)
    assert dr - dr_doubled == pytest.approx(10 * math.log10(2), abs=1e-9)


# EXCESS PHASE

def test_pole_from_a_lag():
    pole, note = predict.fit_pole(1e9, -1.146)
    assert pole == pytest.approx(50, rel=0.005)
    assert note == ""


def test_pole_gives_back_the_measured_error():
    pole, _ = predict.fit_pole(58.7, -0.8)
    assert predict.phase_error(58.7, pole) == pytest.approx(-0.8, abs=1e-9)
    assert predict.phase_error(40) == pytest.approx(math.degrees(math.atan(2 / 40)), rel=1e-12)


def test_lead_beyond_the_loss_has_no_pole():
    pole, note = predict.fit_pole(40, 3.0)
    assert pole is None
    assert "no pole" in note


# WORST CORNER

def made(name, gdr=2.0, boost=3.0, dr=50.0):
    return Prediction(Corner(name, 3e-4, 40, 0.0, 10, 27), 20, "", 1.0, FC, gdr, boost, 1e-6, dr)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    corners = [made("first", gdr=4.2, boost=2.3, dr=52.0), made("second", gdr=5.6, boost=3.1, dr=48.0)][::order]
    chosen = predict.worst(corners)
    assert (chosen["gdr"].corner.name, chosen["gdr"].gdr) == ("second", 5.6)
    assert (chosen["boost"].corner.name, chosen["boost"].boost) == ("first", 2.3)
    assert (chosen["dr"].corner.name, chosen["dr"].dr) == ("second", 48.0)
    rows = {row: (value, corner, met) for row, _, value, corner, met in predict.verdicts(corners)}
    assert rows == {"gdr": (5.6, "second", False), "boost": (2.3, "first", True), "dr": (48.0, "second", False)}


def test_boost_outside_the_window_is_worst():
    chosen = predict.worst([made("high", boost=3.9), made("over", boost=4.1), made("low", boost=2.2)])
    assert chosen["boost"].corner.name == "over"


# BAD INPUTS

ROW = "tt,314,58.7,-0.8,96,27\n"
BAD_INPUTS = {
    "missing file": (None, "no figures file"),
    "empty file": ("", "is empty"),
    "blank lines": ("\n \n", "is empty"),
    "header only": (HEADER, "no corner"),
    "missing column": (HEADER.replace(",f_band", "") + "tt,314,58.7,-0.8,27\n", "no column f_band"),
    "column twice": (HEADER.replace("\n", ",gain\n") + ROW.replace("\n", ",58\n"), "names gain twice"),
    "short row": (HEADER + "tt,314,58.7,-0.8,96\n", "has 5 fields"),
    "comma in a number": (HEADER + ROW.replace("58.7", "58,7"), "has 7 fields"),
    "garbled number": (HEADER + ROW.replace("58.7", "5B.7"), "gain '5B.7' is not a number"),
    "nan": (HEADER + ROW.replace("96", "nan"), "f_band 'nan' is not a number"),
    "overflow": (HEADER + ROW.replace("314", "1e999"), "out of range"),
    "zero gm": (HEADER + ROW.replace("314", "0"), "gm_us 0 is not positive"),
    "negative gain": (HEADER + ROW.replace("58.7", "-58.7"), "gain -58.7 is not positive"),
    "zero noise factor": (HEADER + ROW.replace("96", "0"), "f_band 0 is not positive"),
    "absolute zero": (HEADER + ROW.replace(",27", ",-273.15"), "absolute zero"),
    "phase beyond a right angle": (HEADER + ROW.replace("-0.8", "-95"), "not within"),
    "no corner name": (HEADER + ROW.replace("tt", ""), "no corner name"),
    "duplicate corner": (HEADER + ROW + ROW.replace("314", "300"), "corner tt is given twice"),
    "no typical row": (HEADER + ROW.replace("tt", "ss_hot_low"), "no tt row"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input(tmp_path, capsys, case):
    text, message = BAD_INPUTS[case]
    path = tmp_path / "figures.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FiguresError, match=message):
        read_figures(path)
    assert main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("predict: error: ") and err.count("\n") == 1


# COMMAND LINE

def test_example(capsys):
    assert main([str(EXAMPLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line.split() for line in lines[1:5]}
    assert list(rows) == ["tt", "ss_cold_low", "ss_hot_low", "ff_hot_high"]
    assert float(rows["tt"][1]) == pytest.approx(1 / math.tan(math.radians(0.8 + math.degrees(math.atan(2 / 58.7)))),
                                                 abs=0.01)
    assert [line.split()[0] for line in lines[7:]] == ["gdr", "boost", "dr"]
    assert all(line.split()[-1] in ("met", "missed") for line in lines[7:])


def test_lead_corner_runs_without_a_pole(tmp_path, capsys):
    path = tmp_path / "figures.csv"
    path.write_text(HEADER + ROW + "ff_cold_high,300,40,3.5,80,-40\n")
    assert main([str(path)]) == 0
    row = capsys.readouterr().out.splitlines()[2]
    assert row.split()[:2] == ["ff_cold_high", "none"]
    assert row.endswith("no pole")


def test_module_entry(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kutla.lf7.predict", str(tmp_path / "none.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("predict: error: no figures file")
