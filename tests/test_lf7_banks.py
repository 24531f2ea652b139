import re
from pathlib import Path

import pytest

from kutla.lf7 import banks
from kutla.lf7.banks import BIAS, MARGIN, OUTPUT_LETTERS, Case, CheckError, deck, figures, mismatch, port_diodes

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "lf7_ota" / "lf7_ota_ref.spice"
CONTROL_DIODE = ("sky130_fd_pr__nfet_01v8", 1.0, 2.0, 18)
BIAS_DIODE = ("sky130_fd_pr__nfet_01v8", 2.0, 2.0, 2)


# OTA PORT DEVICES

def test_port_diodes_of_the_ota():
    text = REFERENCE.read_text()
    assert port_diodes(text, "ictl") == CONTROL_DIODE
    assert port_diodes(text, "ibias") == BIAS_DIODE


def test_port_without_one_diode_is_refused():
    text = REFERENCE.read_text()
    with pytest.raises(CheckError, match="0 diodes on vcm"):
        port_diodes(text, "vcm")
    doubled, count = re.subn(r"^(xmc ictl .*)$", r"\1\nxmcextra ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2", text,
                             count=1, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(CheckError, match="2 diodes on ictl"):
        port_diodes(doubled, "ictl")
    with pytest.raises(CheckError, match="can't read the OTA schematic"):
        port_diodes(text.replace(".ends", ""), "ictl")


# DECK

def test_deck_copies_every_diode_once_per_ota(tmp_path):
    text = deck(Case("ss_cold_low_40u", "ss_cold_low", 40e-6), Path("/kit/sky130.lib.spice"), tmp_path,
                CONTROL_DIODE, BIAS_DIODE)
    lines = text.splitlines()
    assert lines[0].startswith("* lf7 mirror banks at ss_cold_low")
    assert ".lib /kit/sky130.lib.spice ss" in lines and ".temp -40" in lines and "vdd vdd 0 1.62" in lines
    assert "ictl ictl 0 4e-05" in lines and "ibias vdd ibias 1e-05" in lines
    assert f"xctl ictl {' '.join(f'k{k}' for k in range(1, 12))} vdd vdd lf7_bank" in lines
    assert "xibn ibias pb 0 0 lf7_ibn" in lines
    control = [line for line in lines if line.startswith("xmc")]
    bias = [line for line in lines if line.startswith("xmb")]
    assert len(control) == 11 * 18 and len(bias) == 11 * 2
    assert "xmc11_4 k11 k11 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2" in control
    assert "xmb1_2 j1 j1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2" in bias
    assert not any(re.search(r"\bm=", line, re.IGNORECASE) for line in lines)
    assert not any("seed" in line for line in lines)


def test_mismatch_deck_takes_the_kits_mismatch_section(tmp_path):
    text = deck(Case("tt_mm_3", "tt", 40e-6, seed=3), Path("/kit/sky130.lib.spice"), tmp_path,
                CONTROL_DIODE, BIAS_DIODE)
    assert ".lib /kit/sky130.lib.spice tt_mm" in text.splitlines()
    assert ".option seed=3" in text.splitlines()


# FIGURES

def show_table(path, devices):
    """An ngspice `show m` table of the given {name: figures}, three devices to a block."""
    names = list(devices)
    lines = []
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device " + " ".join(block))
        lines.append("      model " + " ".join("x:model" for _ in block))
        for key in ("vds", "vdsat", "vgs", "id", "gm", "w", "l", "m"):
            lines.append(f"{key:>11} " + " ".join(f"{devices[name][key]:>20g}" for name in block))
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def unit(vds, vdsat, vgs, current):
    return {"vds": vds, "vdsat": vdsat, "vgs": vgs, "id": current, "gm": 7 * abs(current), "w": 24e-6, "l": 3e-6, "m": 1}


def bank_devices(prefix, reference, outputs, vsd_out=-0.6, vsg=-1.4):
    devices = {f"{prefix}xa{k}.msky130_fd_pr__pfet": unit(vsg, -0.2, vsg, -reference / 2) for k in (1, 2)}
    for letter, current in zip(OUTPUT_LETTERS, outputs):
        for k in (1, 2):
            devices[f"{prefix}x{letter.lower()}{k}.msky130_fd_pr__pfet"] = unit(vsd_out, -0.2, vsg, -current / 2)
    devices[f"{prefix}xd1.msky130_fd_pr__pfet"] = unit(0.0, -0.1, 0.0, 0.0)
    return devices


def test_figures_of_a_table(tmp_path):
    outputs = [40e-6] * 11
    outputs[3] = 40.4e-6
    outputs[7] = 39.8e-6
    devices = bank_devices("m.xctl.", 40e-6, outputs)
    devices.update(bank_devices("m.xbias.", 9.9e-6, [9.9e-6] * 11, vsd_out=-0.9, vsg=-1.3))
    devices["m.xctl.xn2.msky130_fd_pr__pfet"]["vds"] = -0.5
    devices["m.xibn.xa1.msky130_fd_nfet"] = unit(0.78, 0.15, 0.78, 5e-6)
    devices["m.xibn.xb1.msky130_fd_nfet"] = unit(0.3, 0.15, 0.78, 4.95e-6)
    found = figures(show_table(tmp_path / "show.txt", devices), 1.62, 40e-6)
    assert found["control_margin"] == pytest.approx(0.3)
    assert found["bias_margin"] == pytest.approx(0.7)
    assert found["bias_input_margin"] == pytest.approx(0.15)
    assert found["ictl_v"] == pytest.approx(0.22)
    assert found["ibias_v"] == pytest.approx(0.78)
    assert found["control_errors"][3] == pytest.approx(1.0)
    assert found["control_errors"][7] == pytest.approx(-0.5)
    assert min(found["control_errors"]) == pytest.approx(-0.5) and max(found["control_errors"]) == pytest.approx(1.0)
    assert found["bias_errors"] == pytest.approx([100 * (9.9e-6 / BIAS - 1)] * 11)
    assert found["control_gm_over_id"] == pytest.approx(7)


@pytest.mark.parametrize("first, second", [(-0.5, -0.6), (-0.6, -0.5)])
def test_least_margin_in_either_order(tmp_path, first, second):
    devices = bank_devices("m.xctl.", 40e-6, [40e-6] * 11)
    devices["m.xctl.xb1.msky130_fd_pr__pfet"]["vds"] = first
    devices["m.xctl.xb2.msky130_fd_pr__pfet"]["vds"] = second
    devices.update(bank_devices("m.xbias.", 10e-6, [10e-6] * 11))
    devices["m.xibn.xa1.msky130_fd_nfet"] = unit(0.78, 0.15, 0.78, 5e-6)
    devices["m.xibn.xb1.msky130_fd_nfet"] = unit(0.3, 0.15, 0.78, 5e-6)
    found = figures(show_table(tmp_path / "show.txt", devices), 1.62, 40e-6)
    assert found["control_margin"] == pytest.approx(0.3)


def test_table_without_an_output_fails(tmp_path):
    devices = bank_devices("m.xctl.", 40e-6, [40e-6] * 10)
    devices.update(bank_devices("m.xbias.", 10e-6, [10e-6] * 11))
    devices["m.xibn.xa1.msky130_fd_nfet"] = unit(0.78, 0.15, 0.78, 5e-6)
    devices["m.xibn.xb1.msky130_fd_nfet"] = unit(0.3, 0.15, 0.78, 5e-6)
    with pytest.raises(CheckError, match=f"no unit of device {OUTPUT_LETTERS[-1]}"):
        figures(show_table(tmp_path / "show.txt", devices), 1.62, 40e-6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text("     device m.xctl.xa1.msky130\n        vds  nan\n")
    with pytest.raises(CheckError, match="not a number"):
        figures(path, 1.62, 40e-6)
    with pytest.raises(CheckError):
        figures(tmp_path / "absent.txt", 1.62, 40e-6)


def test_mismatch_of_samples():
    samples = [[1.0] + [0.0] * 10, [-1.0] + [0.0] * 10]
    found = mismatch(samples)
    assert found["sigma_output_worst_pct"] == pytest.approx(2 ** 0.5)
    assert found["sigma_output_pct"] == pytest.approx(2 ** 0.5 / 11)
    # an output against the mean of its own bank: 1 - 1/11 and -1/11 ten times, in each sample
    squares = 2 * ((10 / 11) ** 2 + 10 * (1 / 11) ** 2)
    assert found["sigma_against_bank_pct"] == pytest.approx((squares / (2 * 10)) ** 0.5)
    with pytest.raises(CheckError, match="at least 2"):
        mismatch(samples[:1])


# COMMAND LINE

def test_check_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert banks.main(["--ota", str(REFERENCE), "--out", str(tmp_path / "out")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_check_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert banks.main(["--ota", str(REFERENCE), "--out", str(tmp_path / "out")]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_check_without_ota_netlist_fails(tmp_path, capsys):
    assert banks.main(["--ota", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "can't read the OTA schematic netlist" in capsys.readouterr().err


# About 20 s: four operating points and two mismatch seeds, three at a time.
def test_banks_stay_saturated_at_ss_cold_low(tmp_path, capsys):
    status = banks.main(["--ota", str(REFERENCE), "--out", str(tmp_path / "out"), "--seeds", "2"])
    out = capsys.readouterr().out
    assert status == 0, out
    rows = {line.split()[0]: line.split() for line in out.splitlines() if line.startswith(("ss_cold_low", "tt_"))}
    assert set(rows) == {"ss_cold_low_5u", "ss_cold_low_40u", "tt_5u", "tt_40u"}
    for name in ("ss_cold_low_5u", "ss_cold_low_40u"):
        margins = [float(field[:-2]) for field in rows[name][2:5]]
        assert min(margins) >= MARGIN * 1e3
    assert "kutla.pelgrom, lf7_bank at 40 uA, tt" in out and "kutla.pelgrom, lf7_ibn at 10 uA, tt" in out
