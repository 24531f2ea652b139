import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kutla import pelgrom

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "pelgrom" / "report.json"
SMALL_KIT = CASES / "pelgrom_kit"
NFET = "sky130_fd_pr__nfet_01v8"


def laid_out(case, folder):
    """A case as signoff leaves it, with each sample's log at spec/pair/NAME/run.log."""
    # The logs are kept as .txt because the repository ignores *.log.
    shutil.copy(CASES / case / "report.json", folder / "report.json")
    for log in (CASES / case).glob("*_sample_*.txt"):
        (folder / "spec" / "pair" / log.stem).mkdir(parents=True)
        shutil.copy(log, folder / "spec" / "pair" / log.stem / "run.log")
    return folder / "report.json"


# RATIO BOUNDS

@pytest.mark.parametrize("row, passed", [
    ("low_inside_mc", True),
    ("low_outside_mc", False),
    ("high_inside_mc", True),
    ("high_outside_mc", False),
])
def test_ratio_bounds(row, passed):
    result = pelgrom.compare(REPORT, row, 1.0)
    assert result.passed is passed
    assert bool(result) is passed


def test_bounds_can_be_tightened():
    assert pelgrom.compare(REPORT, "high_inside_mc", 1.0)
    assert not pelgrom.compare(REPORT, "high_inside_mc", 1.0, lo=0.8, hi=1.2)


# FIGURE CHOICE

@pytest.mark.parametrize("row", ["drawn_first_mc", "schematic_first_mc"])
def test_layout_figure_wins_in_either_order(row):
    result = pelgrom.compare(REPORT, row, 1.0)
    assert result.figure == f"spec.{row}"
    assert result.measured_sigma_pct == 1.2


def test_schematic_figure_before_layout():
    result = pelgrom.compare(REPORT, "unbuilt_mc", 1.0)
    assert result.figure == "spec.unbuilt_mc.schematic"
    assert result.samples == 16
    assert result.ratio == pytest.approx(1.1)


# REPORTS THAT MUST NOT PASS

def test_missing_report(tmp_path):
    with pytest.raises(pelgrom.ReportError, match="no report"):
        pelgrom.compare(tmp_path / "report.json", "pair_offset_mc", 1.0)


def test_missing_row():
    with pytest.raises(pelgrom.ReportError, match="no figure for the row absent_mc"):
        pelgrom.compare(REPORT, "absent_mc", 1.0)


@pytest.mark.parametrize("row", ["pair_offset_mc", "nan_mc", "flag_mc"])
def test_garbled_figure(row):
    with pytest.raises(pelgrom.ReportError, match="not a finite number"):
        pelgrom.compare(CASES / "pelgrom_garbled" / "report.json", row, 1.0)


def test_truncated_report():
    with pytest.raises(pelgrom.ReportError, match="can't read"):
        pelgrom.compare(CASES / "pelgrom_truncated" / "report.json", "pair_offset_mc", 1.0)


@pytest.mark.parametrize("row, reason", [
    ("pair_offset", "not the sigma"),
    ("corners_mc", "not the sigma"),
    ("negative_mc", "can't be negative"),
])
def test_row_that_is_no_single_sigma(row, reason):
    with pytest.raises(pelgrom.ReportError, match=reason):
        pelgrom.compare(REPORT, row, 1.0)


@pytest.mark.parametrize("hand", [0.0, -1.0, math.nan, math.inf, "1.6"])
def test_bad_hand_sigma(hand):
    with pytest.raises(ValueError):
        pelgrom.compare(REPORT, "pair_offset_mc", hand)


def test_garbled_gm_over_id(tmp_path):
    with pytest.raises(pelgrom.ReportError, match="not a number"):
        pelgrom.sampled_gm_over_id(laid_out("pelgrom_garbled", tmp_path), "pair")


def test_gm_over_id_is_the_sample_mean(tmp_path):
    assert pelgrom.sampled_gm_over_id(laid_out("pelgrom", tmp_path), "pair") == (19.5, 2)


def test_no_sample_logs():
    with pytest.raises(pelgrom.ReportError, match="no sample"):
        pelgrom.sampled_gm_over_id(REPORT, "pair")


# KIT PARAMETERS

def test_real_kit_threshold_mismatch():
    finger = pelgrom.finger_mismatch(None, NFET, 10, 0.5)
    assert 0 < finger.sigma_vt < 0.1
    assert math.isfinite(finger.sigma_beta) and finger.sigma_beta >= 0
    sigma = pelgrom.expected_sigma_pct(None, NFET, 10, 0.5, 8, 19.4)
    assert 0 < sigma < math.inf


def test_real_kit_scaling():
    one = pelgrom.expected_sigma_pct(None, NFET, 10, 0.5, 2, 15.0)
    four = pelgrom.expected_sigma_pct(None, NFET, 10, 0.5, 8, 15.0)
    assert four == pytest.approx(one / 2)
    assert pelgrom.expected_sigma_pct(None, NFET, 10, 0.5, 8, 20.0) > four


def test_small_kit_values():
    finger = pelgrom.finger_mismatch(SMALL_KIT, "good_nfet", 4, 1)
    assert finger.sigma_vt == pytest.approx(4e-3 * (0.01 * 8 + 0.99) / 2)
    assert finger.sigma_beta == pytest.approx(1e-2 / 2)
    sigma = pelgrom.expected_sigma_pct(SMALL_KIT, "good_nfet", 4, 1, 2, 10.0)
    assert sigma == pytest.approx(100 * math.hypot(10 * finger.sigma_vt, finger.sigma_beta))


@pytest.mark.parametrize("model, message", [
    ("missing_nfet", "sw_mm_vth0_missing"),
    ("tox_nfet", "deltox"),
    ("flat_nfet", "no threshold mismatch"),
    ("absent_nfet", "no subcircuit"),
])
def test_small_kit_refusals(model, message):
    with pytest.raises(pelgrom.KitError, match=message):
        pelgrom.finger_mismatch(SMALL_KIT, model, 4, 1)


def test_wrong_kit(tmp_path):
    with pytest.raises(pelgrom.KitError, match="nokit"):
        pelgrom.expected_sigma_pct(tmp_path / "nokit", NFET, 10, 0.5, 8, 19.4)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pelgrom.KitError, match="PDK_ROOT"):
        pelgrom.expected_sigma_pct(None, NFET, 10, 0.5, 8, 19.4)


@pytest.mark.parametrize("units, gm_over_id", [(0, 19.4), (8.0, 19.4), (8, 0.0), (8, math.nan)])
def test_bad_sizes(units, gm_over_id):
    with pytest.raises(ValueError):
        pelgrom.expected_sigma_pct(None, NFET, 10, 0.5, units, gm_over_id)


# COMMAND LINE

def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "kutla.pelgrom", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment or os.environ)


def test_command_met(tmp_path):
    done = run(laid_out("pelgrom", tmp_path))
    assert done.returncode == 0, done.stderr
    assert "hand sigma" in done.stdout and "measured sigma  1.74 %" in done.stdout
    assert "mean of 2 sample runs" in done.stdout


def test_command_missed(tmp_path):
    done = run(laid_out("pelgrom", tmp_path), "--row", "far_mc")
    assert done.returncode == 1
    assert "outside 0.7 to 1.4" in done.stdout


@pytest.mark.parametrize("arguments", [
    ("absent/report.json",),
    (REPORT, "--row", "absent_mc"),
    (CASES / "pelgrom_garbled" / "report.json", "--gm-over-id", "19.4"),
    (CASES / "pelgrom_garbled" / "report.json", "--row", "nan_mc", "--gm-over-id", "19.4"),
])
def test_command_errors(arguments):
    done = run(*arguments)
    assert done.returncode == 2
    assert done.stderr.startswith("error:")


def test_command_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run(laid_out("pelgrom", tmp_path), environment=environment)
    assert done.returncode == 2
    assert "PDK_ROOT" in done.stderr
