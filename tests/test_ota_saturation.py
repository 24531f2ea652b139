from pathlib import Path

import pytest

from kutla.lf7.measure import TableError
from kutla.lf7.otameasure import main, read_show, saturation

CASES = Path(__file__).resolve().parent / "cases" / "lf7_ota" / "show_ss_hot_low"


def write_show(path, devices, prefix="m.xdut."):
    """Writes a device table as ngspice 45's `show m : vds vdsat vgs w l m` does, three devices a block."""
    names = list(devices)
    lines = []
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device" + "".join(f" {(prefix + name + '.msky130_fd_pr')[:21]:>21}" for name in block))
        lines.append("      model" + "".join(f" {'xdut.' + name + ':nshort_model':>21}" for name in block))
        for key in ("vds", "vdsat", "vgs", "w", "l", "m"):
            lines.append(f"{key:>11}" + "".join(f" {devices[name].get(key, 1e-6 if key in 'wl' else 1):>21}"
                                               for name in block))
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def device(vds, vdsat, vgs=0.8, w=1e-6, m=1):
    return {"vds": vds, "vdsat": vdsat, "vgs": vgs, "w": w, "l": 1e-6, "m": m}


def points(tmp_path, quiet, high=None, low=None):
    paths = [write_show(tmp_path / "quiet.txt", quiet)]
    for name, table in (("high", high), ("low", low)):
        paths.append(write_show(tmp_path / f"{name}.txt", table if table is not None else quiet))
    return paths


BASE = {
    "xa": device(0.40, 0.20),
    "xb": device(-0.50, -0.22),
    "xr": device(0.0, 0.05, vgs=0.9, w=1.75e-6),
    "xd": device(1e-60, 0.04, vgs=1e-60),
}


# READING

def test_committed_run_gives_the_probe_figure():
    # The bench's probe version of commit 187a7cc printed -95.6 mV at ss_hot_low, set by xmc1.
    figures = saturation(CASES / "show_quiet.txt", [CASES / "show_high.txt", CASES / "show_low.txt"], 3.5)
    assert figures["sat_min"] == pytest.approx(-95.579, abs=0.01)
    assert figures["sat_devices"] == 58
    tables = [read_show(CASES / f"show_{point}.txt", "m.xdut.") for point in ("quiet", "high", "low")]
    saturated = [name for name in tables[0] if name not in ("xmr1", "xmr2")]
    worst = min(saturated, key=lambda name: min(abs(table[name]["vds"]) - abs(table[name]["vdsat"]) for table in tables))
    assert worst in ("xmc1", "xmc2")


def test_other_instances_are_left_out():
    tables = read_show(CASES / "show_quiet.txt", "m.xdut.")
    assert len(tables) == 60
    assert all(not name.startswith("xtune") for name in tables)


@pytest.mark.parametrize("first, second", [(0.30, 0.25), (0.25, 0.30)])
def test_least_in_both_orders(tmp_path, first, second):
    quiet = dict(BASE, xa=device(first, 0.2), xb=device(second, 0.2))
    figures = saturation(*points(tmp_path, quiet)[:1], points(tmp_path, quiet)[1:], 1.75)
    assert figures["sat_min"] == pytest.approx((min(first, second) - 0.2) * 1e3)


def test_peak_sets_the_least(tmp_path):
    high = dict(BASE, xb=device(-0.25, -0.22))
    quiet, *peaks = points(tmp_path, BASE, high=high)
    assert saturation(quiet, peaks, 1.75)["sat_min"] == pytest.approx(30.0)


def test_negative_margin(tmp_path):
    low = dict(BASE, xa=device(0.15, 0.20))
    quiet, *peaks = points(tmp_path, BASE, low=low)
    assert saturation(quiet, peaks, 1.75)["sat_min"] == pytest.approx(-50.0)


# WHAT IS LEFT OUT

def test_dummy_and_triode_left_out(tmp_path):
    quiet, *peaks = points(tmp_path, BASE)
    figures = saturation(quiet, peaks, 1.75)
    assert figures["sat_devices"] == 2
    assert figures["triode_w_um"] == pytest.approx(1.75)


def test_device_just_past_the_triode_bound_is_judged(tmp_path):
    # 11 mV of vds is past the 10 mV bound, so the device counts and its margin shows.
    quiet = dict(BASE, xr=device(0.011, 0.05, vgs=0.9, w=1.75e-6))
    paths = points(tmp_path, quiet)
    with pytest.raises(TableError, match="0 um wide"):
        saturation(paths[0], paths[1:], 1.75)
    figures = saturation(paths[0], paths[1:], 0.0)
    assert figures["sat_min"] == pytest.approx(-39.0)


def test_device_just_under_the_triode_bound_is_left_out(tmp_path):
    quiet = dict(BASE, xr=device(0.009, 0.05, vgs=0.9, w=1.75e-6))
    paths = points(tmp_path, quiet)
    assert saturation(paths[0], paths[1:], 1.75)["sat_devices"] == 2


def test_off_device_with_gate_voltage_is_not_a_dummy(tmp_path):
    # A device with no vds but 2 mV of vgs is no shorted dummy; it counts as triode only above 0.3 V.
    quiet = dict(BASE, xd=device(0.0, 0.04, vgs=2e-3))
    paths = points(tmp_path, quiet)
    assert saturation(paths[0], paths[1:], 1.75)["sat_min"] == pytest.approx(-40.0)


def test_triode_width_must_match(tmp_path):
    quiet = dict(BASE, xq=device(0.001, 0.05, vgs=0.9, w=1e-6))
    paths = points(tmp_path, quiet)
    with pytest.raises(TableError, match="2.75 um wide"):
        saturation(paths[0], paths[1:], 1.75)


def test_multiplier_counts_in_the_triode_width(tmp_path):
    quiet = dict(BASE, xr=device(0.0, 0.05, vgs=0.9, w=1e-6, m=4))
    paths = points(tmp_path, quiet)
    assert saturation(paths[0], paths[1:], 4.0)["triode_w_um"] == pytest.approx(4.0)


# BAD INPUT

def test_missing_table(tmp_path):
    paths = points(tmp_path, BASE)
    with pytest.raises(TableError, match="no device table"):
        saturation(paths[0], [tmp_path / "none.txt"], 1.75)


def test_garbled_value(tmp_path):
    paths = points(tmp_path, BASE)
    paths[1].write_text(paths[1].read_text().replace("0.4 ", "0.4x", 1).replace(" 0.4\n", " 0.4x\n", 1))
    with pytest.raises(TableError, match="not a number"):
        saturation(paths[0], paths[1:], 1.75)


def test_short_row(tmp_path):
    paths = points(tmp_path, BASE)
    text = paths[0].read_text().splitlines()
    row = next(index for index, line in enumerate(text) if line.split()[:1] == ["vdsat"])
    text[row] = " ".join(text[row].split()[:-1])
    paths[0].write_text("\n".join(text) + "\n")
    with pytest.raises(TableError, match="values of vdsat"):
        saturation(paths[0], paths[1:], 1.75)


def test_missing_field(tmp_path):
    paths = points(tmp_path, BASE)
    text = [line for line in paths[0].read_text().splitlines() if line.split()[:1] != ["vdsat"]]
    paths[0].write_text("\n".join(text) + "\n")
    with pytest.raises(TableError, match="has no vdsat"):
        saturation(paths[0], paths[1:], 1.75)


def test_devices_differ_between_points(tmp_path):
    high = {name: figures for name, figures in BASE.items() if name != "xa"}
    paths = points(tmp_path, BASE, high=high)
    with pytest.raises(TableError, match="devices differ"):
        saturation(paths[0], paths[1:], 1.75)


def test_no_device_under_prefix(tmp_path):
    paths = points(tmp_path, BASE)
    with pytest.raises(TableError, match="no device under"):
        saturation(paths[0], paths[1:], 1.75, prefix="m.xother.")


def test_empty_table(tmp_path):
    paths = points(tmp_path, BASE)
    paths[0].write_text("")
    with pytest.raises(TableError, match="no device under"):
        saturation(paths[0], paths[1:], 1.75)


def test_command_line(tmp_path, capsys):
    paths = points(tmp_path, BASE)
    assert main(["saturation", *map(str, paths), "--triode-width", "1.75"]) == 0
    assert "sat_min = 200" in capsys.readouterr().out
    assert main(["saturation", *map(str, paths), "--triode-width", "3"]) == 1
