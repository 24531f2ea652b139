import numpy as np
import pytest

from kutla.lf7 import ideal, study
from kutla.lf7.size import circuit_weights, match_d, match_n


def figures(result):
    return round(result.gdr_out, 2), round(result.gdr_lp, 2), round(result.boost_out, 2)


# ROWS OF THE STUDY NOTE

@pytest.mark.parametrize("name, case, expected", [
    ("ideal", {}, (0.50, 0.50, 3.04)),
    ("gain 40", {"gain": 40}, (5.26, 4.17, 2.79)),
    ("pole 20 fc", {"pole": 20}, (9.81, 11.48, 5.17)),
])
def test_loss_rows(tmp_path, name, case, expected):
    result = study.retune(name, study.Design.netlisted(**case), tmp_path)
    assert abs(result.fc / study.FC - 1) <= study.TUNE_TOLERANCE
    assert figures(result) == expected


def test_node6_predistortion_restores_the_ideal_response(tmp_path):
    design = study.predistort(study.Design.exact(gain=40), node6=True)
    result = study.retune("gain 40", design, tmp_path)
    assert figures(result) == (0.50, 0.50, 3.01)
    assert design.w6 == pytest.approx(-0.0458, abs=1e-4)


def test_c7_row(tmp_path):
    design = study.Design.netlisted(sides=(("n7", 15 / 16, 1.0),))
    assert figures(study.retune("16 units", design, tmp_path)) == (2.46, 2.46, 3.26)


def test_node_loss_of_the_plan():
    taus = match_d()
    w5, w7 = circuit_weights(match_n(taus))
    weights = {"n5": w5, "n7": w7}
    fc, gdr_out, gdr_lp, boost = study.modelled("1/20", taus, weights=weights, loss=np.full(7, 1 / 20))
    assert round(fc, 3) == 0.987
    assert round(gdr_lp, 2) == 3.71
    assert round(gdr_out, 2) == 5.10
    assert round(boost, 2) == 2.91


# FAILURES

def test_search_that_does_not_converge_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "TUNE_STEPS", 1)
    with pytest.raises(study.StudyError, match="after 1 runs"):
        study.retune("gain 20", study.Design.netlisted(gain=20), tmp_path)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ideal, "netlist", lambda *args, **kwargs: ".subckt lf7_ideal inp\nq1 a b\n.ends\n")
    with pytest.raises(study.StudyError, match="ngspice failed"):
        study.simulate(study.Design.netlisted(), 1.0, tmp_path)


def test_crossing_a_missing_element_fails():
    with pytest.raises(study.StudyError, match="no element g_g9_1"):
        study.crossed(ideal.netlist(), "g_g9_1")
