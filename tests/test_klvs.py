import contextlib
import io
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from kutla import klvs
from kutla.kits import get_kit
from kutla.prim import fet, pair

KIT = get_kit("sg13g2")
ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/klvs/stand_in_deck.py"


def check(*args):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        code = klvs.main([str(arg) for arg in args])
    return code, out.getvalue()


def written(cell, folder):
    cell.write(folder)
    return folder / f"{cell.name}.gds"


def nfet():
    return fet(KIT, "nfet", 1, 0.13, 2)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# DECK RUNS
# One clean run and one planted mismatch are shared by the tests that read the deck's output.

@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    gds = written(nfet(), folder)
    code, out = check(gds, "--out", folder / "runs")
    return gds.stem, folder / "runs" / gds.stem, code, out


@pytest.fixture(scope="module")
def wide_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wide")
    gds = written(nfet(), folder)
    edit(gds.with_suffix(".spice"), "XM1 d g s b sg13_lv_nmos W=1u", "XM1 d g s b sg13_lv_nmos W=2u")
    code, out = check(gds, "--out", folder / "runs")
    return gds.stem, folder / "runs" / gds.stem, code, out


def test_clean_cell_matches(clean_run):
    cell, folder, code, out = clean_run
    assert code == 0, out
    assert out.splitlines() == [f"klvs match {cell}", "klvs PASS: 1 cells, 1 match, 0 failed"]
    copy = (folder / f"{cell}.schematic.spice").read_text()
    assert "MM1 d g s b sg13_lv_nmos W=1u L=0.13u" in copy
    assert "XM1" not in copy


def test_shorted_dummies_left_out(tmp_path):
    cell = pair(KIT, 1, 0.13, 2, "AB", 1)
    code, out = check(written(cell, tmp_path), "--out", tmp_path / "runs")
    assert code == 0, out
    assert f"klvs match {cell.name} (2 shorted devices left out)" in out
    copy = (tmp_path / "runs" / cell.name / f"{cell.name}.schematic.spice").read_text()
    assert "MD1" not in copy and "MA1 da ga s b" in copy


def test_planted_mismatch_wider_device(wide_run):
    cell, _, code, out = wide_run
    assert code == 1, out
    assert f"klvs FAIL {cell}: netlists don't match: " in out
    assert "(sg13_lv_nmos L=0.13 W=3 rfmode=0) is not in the layout" in out
    assert "(sg13_lv_nmos L=0.13 W=2 rfmode=0) is not in the schematic" in out
    assert out.splitlines()[-1] == "klvs FAIL: 1 cells, 0 match, 1 failed"


PLANTED = [
    ("device removed", "XM2 d g s b sg13_lv_nmos W=1u L=0.13u\n", "", "W=1 rfmode=0) is not in the layout"),
    ("dummy gate on ga", "XD1 b b b b", "XD1 b ga b b", "schematic D1 (sg13_lv_nmos L=0.13 W=1 rfmode=0) is not in the layout"),
]


@pytest.mark.parametrize("case, old, new, message", PLANTED, ids=[row[0] for row in PLANTED])
def test_planted_mismatch(tmp_path, case, old, new, message):
    cell = nfet() if case == "device removed" else pair(KIT, 1, 0.13, 2, "AB", 1)
    gds = written(cell, tmp_path)
    edit(gds.with_suffix(".spice"), old, new)
    code, out = check(gds, "--out", tmp_path / "runs")
    assert code == 1, out
    assert f"klvs FAIL {cell.name}: netlists don't match: " in out
    assert message in out


def test_top_cell_not_in_the_gds(tmp_path):
    gds = written(nfet(), tmp_path)
    other = tmp_path / "other.gds"
    gds.rename(other)
    gds.with_suffix(".spice").write_text(gds.with_suffix(".spice").read_text().replace(gds.stem, "other"))
    gds.with_suffix(".spice").rename(other.with_suffix(".spice"))
    code, out = check(other, "--out", tmp_path / "runs")
    assert code == 1, out
    assert "klvs FAIL other: the deck exited with status 1: 'source': Cell name other not found in input layout" in out


# CELL INPUTS

def test_missing_gds(tmp_path):
    gds = written(nfet(), tmp_path)
    gds.unlink()
    code, out = check(gds, "--out", tmp_path / "runs")
    assert code == 1
    assert f"klvs FAIL {gds.stem}: no GDS at {gds}" in out


def test_missing_netlist(tmp_path):
    gds = written(nfet(), tmp_path)
    gds.with_suffix(".spice").unlink()
    code, out = check(gds, "--out", tmp_path / "runs")
    assert code == 1
    assert f"klvs FAIL {gds.stem}: no netlist at {gds.with_suffix('.spice')}" in out


GARBLED = [
    ("not spice", lambda text: "this is not a netlist\n", "line 1: can't read 'this is not a netlist'"),
    ("empty", lambda text: "", "has no .subckt"),
    ("no ends", lambda text: text.replace(".ends\n", ""), "has no .ends"),
    ("other name", lambda text: text.replace(".subckt fet_nfet_w1_l0p13_f2", ".subckt other"),
     "line 2: .subckt is not named fet_nfet_w1_l0p13_f2"),
    ("second subckt", lambda text: text + text, "line 7: a second .subckt"),
    ("device outside", lambda text: text + "XM3 d g s b sg13_lv_nmos W=1u L=0.13u\n",
     "line 6: XM3 outside the .subckt"),
    ("unknown model", lambda text: text.replace("XM1 d g s b sg13_lv_nmos", "XM1 d g s b nokit_nmos"),
     "line 3: XM1 has model 'nokit_nmos'"),
    ("three nets", lambda text: text.replace("XM1 d g s b", "XM1 d g s"), "line 3: XM1 has 3 nets, sg13_lv_nmos takes 4"),
    ("no unit", lambda text: text.replace("XM1 d g s b sg13_lv_nmos W=1u", "XM1 d g s b sg13_lv_nmos W=1"),
     "line 3: XM1 W=1 is not a length in um"),
    ("no L", lambda text: text.replace("W=1u L=0.13u\nXM2", "W=1u\nXM2"), "line 3: XM1 must have W and L only, not W"),
    ("multiplier", lambda text: text.replace("L=0.13u\nXM2", "L=0.13u m=2\nXM2"),
     "line 3: XM1 must have W and L only, not L M W"),
    ("no model", lambda text: text.replace("XM1 d g s b sg13_lv_nmos W=1u L=0.13u", "XM1 W=1u L=0.13u"),
     "line 3: XM1 has no model"),
]


@pytest.mark.parametrize("case, damage, message", GARBLED, ids=[row[0] for row in GARBLED])
def test_garbled_netlist(tmp_path, case, damage, message):
    gds = written(nfet(), tmp_path)
    spice = gds.with_suffix(".spice")
    spice.write_text(damage(spice.read_text()))
    code, out = check(gds, "--out", tmp_path / "runs")
    assert code == 1, out
    assert f"klvs FAIL {gds.stem}: " in out
    assert message in out


# LISTS AND SET-UP

def test_list_naming_a_missing_cell(tmp_path):
    cell = written(nfet(), tmp_path).stem
    listing = tmp_path / "sweep.txt"
    listing.write_text(f"{cell}\nnothing_here\n")
    result = subprocess.run([sys.executable, "-m", "kutla.klvs", "--list", str(listing), "--out", str(tmp_path / "runs")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        f"klvs match {cell}",
        f"klvs FAIL nothing_here: no GDS at {tmp_path / 'nothing_here.gds'}",
        "klvs FAIL: 2 cells, 1 match, 1 failed",
    ]


@pytest.mark.parametrize("text, message", [("\n\n", "names no cell"), (None, "no cell list at")],
                         ids=["empty", "missing"])
def test_list_unusable(tmp_path, text, message):
    listing = tmp_path / "sweep.txt"
    if text is not None:
        listing.write_text(text)
    code, out = check("--list", listing)
    assert code == 2
    assert message in out


def test_cell_named_twice(tmp_path):
    gds = written(nfet(), tmp_path)
    code, out = check(gds, gds)
    assert code == 2
    assert f"cell {gds.stem} named more than once" in out


def test_no_cells():
    code, out = check()
    assert code == 2
    assert "give GDS files or --list" in out


def test_deck_that_does_not_exist(tmp_path):
    gds = written(nfet(), tmp_path)
    code, out = check(gds, "--deck", tmp_path / "run_lvs.py")
    assert code == 2
    assert f"no LVS deck at {tmp_path / 'run_lvs.py'}" in out


def test_kit_without_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, out = check(written(nfet(), tmp_path))
    assert code == 2
    assert f"no LVS deck at {tmp_path / klvs.DECK}" in out


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, out = check(written(nfet(), tmp_path))
    assert code == 2
    assert "PDK_ROOT is not set" in out


def test_missing_interpreter(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "python3"))
    code, out = check(written(nfet(), tmp_path))
    assert code == 2
    assert f"no Python interpreter '{tmp_path / 'python3'}'" in out


def test_interpreter_without_klayout(tmp_path, monkeypatch):
    interpreter = tmp_path / "python3"
    interpreter.write_text("#!/bin/sh\nexit 1\n")
    interpreter.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(interpreter))
    code, out = check(written(nfet(), tmp_path))
    assert code == 2
    assert f"the interpreter {interpreter} has no klayout module" in out


# DECK FAILURES

def stand_in(tmp_path, monkeypatch, mode):
    monkeypatch.setenv("KLVS_STAND_IN", mode)
    gds = written(nfet(), tmp_path)
    code, out = check(gds, "--deck", STAND_IN, "--out", tmp_path / "runs")
    return gds.stem, code, out


def test_deck_crash(tmp_path, monkeypatch):
    cell, code, out = stand_in(tmp_path, monkeypatch, "crash")
    assert code == 1
    assert f"klvs FAIL {cell}: the deck exited with status 3: stand-in failure in Netlist::read" in out


def test_deck_writes_nothing(tmp_path, monkeypatch):
    cell, code, out = stand_in(tmp_path, monkeypatch, "silent")
    assert code == 1
    assert f"klvs FAIL {cell}: the deck wrote no log {cell}.log" in out


def test_time_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(klvs, "TIME_LIMIT", 2)
    started = time.monotonic()
    cell, code, out = stand_in(tmp_path, monkeypatch, "hang")
    assert time.monotonic() - started < 20
    assert code == 1
    assert f"klvs FAIL {cell}: no verdict within 2 s" in out

    # The deck's own child must be gone as well.
    child = int((tmp_path / "runs" / cell / "child.pid").read_text())
    for _ in range(50):
        status = Path(f"/proc/{child}/status")
        if not status.exists() or "State:\tZ" in status.read_text():
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"the deck's child {child} still runs")


# READING THE DECK'S RESULT
# The outputs of a real run, copied and then damaged.

def copied(run, tmp_path):
    cell, folder, _, _ = run
    copy = tmp_path / cell
    shutil.copytree(folder, copy)
    return cell, copy


def test_result_as_written_matches(clean_run, tmp_path):
    cell, folder = copied(clean_run, tmp_path)
    assert klvs.judge(folder, cell, cell, 0, "") == (True, "match")


DAMAGED = [
    ("no verdict", lambda log, report: log.write_text(log.read_text().replace(klvs.MATCH, "INFO : done")),
     "the deck's log {cell}.log has no verdict"),
    ("both verdicts", lambda log, report: log.write_text(log.read_text() + f"x : {klvs.MISMATCH}\n"),
     "the deck's log {cell}.log has 2 verdicts"),
    ("no log", lambda log, report: log.unlink(), "the deck wrote no log {cell}.log"),
    ("no report", lambda log, report: report.unlink(), "the deck wrote no report {cell}.lvsdb"),
    ("truncated report", lambda log, report: report.write_text(report.read_text()[:2000]),
     "can't read the report {cell}.lvsdb"),
    ("text report", lambda log, report: report.write_text("not a report\n"), "can't read the report {cell}.lvsdb"),
    ("empty report", lambda log, report: report.write_text(""), "can't read the report {cell}.lvsdb"),
    ("log says mismatch", lambda log, report: log.write_text(log.read_text().replace(klvs.MATCH, klvs.MISMATCH)),
     "netlists don't match: every device and net is paired"),
]


@pytest.mark.parametrize("case, damage, message", DAMAGED, ids=[row[0] for row in DAMAGED])
def test_damaged_result(clean_run, tmp_path, case, damage, message):
    cell, folder = copied(clean_run, tmp_path)
    damage(folder / f"{cell}.log", folder / f"{cell}.lvsdb")
    matched, reason = klvs.judge(folder, cell, cell, 0, "")
    assert not matched
    assert reason.startswith(message.format(cell=cell)), reason


def test_report_of_another_cell(clean_run, tmp_path):
    cell, folder = copied(clean_run, tmp_path)
    (folder / f"{cell}.lvsdb").rename(folder / "other.lvsdb")
    (folder / f"{cell}.log").rename(folder / "other.log")
    assert klvs.judge(folder, "other", "other", 0, "") == (False, "the report other.lvsdb has no circuit other")


def test_log_and_report_disagree(wide_run, tmp_path):
    cell, folder = copied(wide_run, tmp_path)
    edit(folder / f"{cell}.log", klvs.MISMATCH, klvs.MATCH)
    matched, reason = klvs.judge(folder, cell, cell, 0, "")
    assert not matched
    assert reason == f"the log says the netlists match, the report says NoMatch for {cell}"


def test_exit_status_outweighs_the_log(clean_run, tmp_path):
    cell, folder = copied(clean_run, tmp_path)
    matched, reason = klvs.judge(folder, cell, cell, 1, "21-Dec-2026 | ERROR   | KLayout run failed with exit code 1.\n")
    assert not matched
    assert reason == "the deck exited with status 1: KLayout run failed with exit code 1."
