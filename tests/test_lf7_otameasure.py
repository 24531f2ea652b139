import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kutla.lf7.measure import TableError, read_table
from kutla.lf7.otameasure import (least, main, noise_factor, pending_keys, phase_error, spread, spread_verdict,
                                  thd_pct)

ROOT = Path(__file__).resolve().parents[1]
TONE = 5e6              # Hz
AMPLITUDE = 40e-6       # A, peak of the fundamental
GM = 200e-6             # S
C = 0.5e-12             # F
TEMP = 27               # degC
THERMAL = 4 * 1.380649e-23 * (TEMP + 273.15) * GM
DEFAULTS = {
    "thd": {"frequency": TONE},
    "noise": {"temp": TEMP, "gm": GM},
    "phase": {"frequency": 10e6},
    "least": {"prefix": "gain_"},
}


# FILES

def write_table(path, scale, axis, vectors):
    """Writes the table as ngspice 45 wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale], [axis]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(path, periods=8, per_period=64, settle=0, frequency=TONE):
    """Sine with 0.2 % second and 0.5 % third harmonic, after `settle` periods of a larger distorted one."""
    step = 1 / (frequency * per_period)
    time = step * np.arange(round(periods * per_period) + 1)
    phase = 2 * np.pi * frequency * time + 0.3
    out = 1e-6 + AMPLITUDE * (np.sin(phase) + 0.002 * np.sin(2 * phase + 1) + 0.005 * np.sin(3 * phase - 0.5))
    out[time < settle / frequency] *= 3 + np.cos(phase[time < settle / frequency])
    return write_table(path, "time", time, {"out": out})


def log_grid(start, stop, per_decade=50):
    return np.geomspace(start, stop, round(math.log10(stop / start) * per_decade) + 1)


def noise_table(path, frequency=None, factor=2.0):
    frequency = log_grid(1e4, 1e9) if frequency is None else frequency
    return write_table(path, "frequency", frequency, {"onoise": np.sqrt(factor * THERMAL) * np.ones_like(frequency)})


def integrator(path, pole=math.inf, loss=0.0, start=1e5):
    frequency = log_grid(start, 1e10, 200)
    s = 2j * np.pi * frequency
    return write_table(path, "frequency", frequency, {"h": GM / (s * C + loss) * np.exp(-s / (2 * np.pi * pole))})


def run_log(path, values, prefix="gain_o"):
    lines = ["Circuit: unit ota dc gain", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{prefix}{index} = {value:.6e}" for index, value in enumerate(values, 1)]
    path.write_text("\n".join(lines + ["gain = 1.0e+00", "ngspice-45 done"]) + "\n")
    return path


def measure(kind, path, **options):
    options = DEFAULTS[kind] | options
    if kind == "least":
        return least(path, **options)
    function = {"thd": thd_pct, "noise": noise_factor, "phase": phase_error}[kind]
    return function(read_table(path, scale="time" if kind == "thd" else "frequency"), **options)


def run(capsys, kind, path, **options):
    options = DEFAULTS[kind] | options
    argv = [kind, str(path)]
    for name, value in options.items():
        argv.append(f"--{name}={','.join(map(str, value)) if isinstance(value, tuple) else value}")
    code = main(argv)
    out, err = capsys.readouterr()
    return code, out, err


# DISTORTION

def test_thd_known_harmonics(tmp_path):
    figures = thd_pct(read_table(tone(tmp_path / "tran.txt"), scale="time"), TONE)
    assert figures["thd_pct"] == pytest.approx(math.hypot(0.5, 0.2), rel=1e-5)
    assert figures["h2_pct"] == pytest.approx(0.2, rel=1e-5)
    assert figures["h3_pct"] == pytest.approx(0.5, rel=1e-5)
    assert figures["fund_ua"] == pytest.approx(AMPLITUDE * 1e6, rel=1e-7)


def test_thd_uses_last_whole_periods(tmp_path):
    table = read_table(tone(tmp_path / "tran.txt", periods=6.5, settle=0.5), scale="time")
    assert thd_pct(table, TONE)["thd_pct"] == pytest.approx(math.hypot(0.5, 0.2), rel=1e-5)


# At 7 MHz and 64 samples per period the printed steps differ by up to 3e-5 of a step.
def test_thd_printed_time_grid(tmp_path):
    table = read_table(tone(tmp_path / "tran.txt", periods=100, frequency=7e6), scale="time")
    assert thd_pct(table, 7e6)["thd_pct"] == pytest.approx(math.hypot(0.5, 0.2), rel=1e-5)


@pytest.mark.parametrize("periods, passes", [(4, True), (4 - 1 / 64, False)])
def test_thd_four_periods(tmp_path, periods, passes):
    table = read_table(tone(tmp_path / "tran.txt", periods=periods), scale="time")
    if passes:
        assert thd_pct(table, TONE)["h3_pct"] == pytest.approx(0.5, rel=1e-5)
    else:
        with pytest.raises(TableError, match="fewer than 4"):
            thd_pct(table, TONE)


@pytest.mark.parametrize("per_period, harmonics, message", [
    (32, 9, None), (31, 9, "fewer than 32"), (32, 16, None), (32, 17, "too coarse for harmonic 17"),
    (40.3, 9, "not a whole number")])
def test_thd_samples_per_period(tmp_path, per_period, harmonics, message):
    table = read_table(tone(tmp_path / "tran.txt", per_period=per_period), scale="time")
    if message is None:
        assert thd_pct(table, TONE, harmonics)["thd_pct"] == pytest.approx(math.hypot(0.5, 0.2), rel=1e-5)
    else:
        with pytest.raises(TableError, match=message):
            thd_pct(table, TONE, harmonics)


# NOISE

def test_noise_white(tmp_path):
    figures = noise_factor(read_table(noise_table(tmp_path / "noise.txt")), TEMP, GM)
    assert figures["f_spot"] == pytest.approx(2.0, rel=1e-7)
    assert figures["f_band"] == pytest.approx(2.0, rel=1e-7)
    assert figures["inoise_band_na"] == pytest.approx(math.sqrt(2 * THERMAL * (5e7 - 1e5)) * 1e9, rel=1e-7)



# The noise bench writes its gm as a constant column beside the density.
def test_noise_gm_from_table(tmp_path):
    frequency = log_grid(1e4, 1e9)
    density = np.sqrt(2.0 * THERMAL) * np.ones_like(frequency)
    path = write_table(tmp_path / "noise.txt", "frequency", frequency, {"onoise": density, "gm": GM * np.ones_like(frequency)})
    assert noise_factor(read_table(path), TEMP)["f_spot"] == pytest.approx(2.0, rel=1e-7)
    assert main(["noise", str(path), "--temp", str(TEMP)]) == 0


@pytest.mark.parametrize("column", [None, "varies"])
def test_noise_gm_column_bad(tmp_path, column):
    frequency = log_grid(1e4, 1e9)
    vectors = {"onoise": np.sqrt(THERMAL) * np.ones_like(frequency)}
    if column:
        vectors["gm"] = GM * np.linspace(1, 1.01, frequency.size)
    path = write_table(tmp_path / "noise.txt", "frequency", frequency, vectors)
    with pytest.raises(TableError, match="gm"):
        noise_factor(read_table(path), TEMP)
    assert main(["noise", str(path), "--temp", str(TEMP)]) == 1

# The trapezoid is exact for a density squared that rises linearly, so only the edges can put it off.
def test_noise_band_average(tmp_path):
    frequency = log_grid(1e4, 1e9)
    path = write_table(tmp_path / "noise.txt", "frequency", frequency,
                       {"onoise": np.sqrt(THERMAL * (1 + frequency / 1e7))})
    figures = noise_factor(read_table(path), TEMP, GM, band=(1.234e5, 4.321e7))
    assert figures["f_band"] == pytest.approx(1 + (1.234e5 + 4.321e7) / 2e7, rel=1e-7)


@pytest.mark.parametrize("count, passes", [(10, True), (9, False)])
def test_noise_rows_in_band(tmp_path, count, passes):
    frequency = np.concatenate(([1e4], np.geomspace(2e5, 4e7, count), [1e9]))
    table = read_table(noise_table(tmp_path / "noise.txt", frequency))
    if passes:
        assert noise_factor(table, TEMP, GM)["f_band"] == pytest.approx(2.0, rel=1e-7)
    else:
        with pytest.raises(TableError, match="9 rows"):
            noise_factor(table, TEMP, GM)


@pytest.mark.parametrize("spot, passes", [(1e9 * (1 - 1e-6), True), (1e9 * (1 + 1e-6), False),
                                          (1e4 * (1 + 1e-6), True), (1e4 * (1 - 1e-6), False)])
def test_noise_spot_inside_table(tmp_path, spot, passes):
    table = read_table(noise_table(tmp_path / "noise.txt"))
    if passes:
        assert noise_factor(table, TEMP, GM, spot=spot)["f_spot"] == pytest.approx(2.0, rel=1e-7)
    else:
        with pytest.raises(TableError, match="outside the table"):
            noise_factor(table, TEMP, GM, spot=spot)


# INTEGRATOR PHASE

def test_phase_ideal_integrator(tmp_path):
    figures = phase_error(read_table(integrator(tmp_path / "ac.txt")), 10e6)
    assert figures["phase_err_deg"] == pytest.approx(0, abs=1e-6)
    assert figures["fu_mhz"] == pytest.approx(GM / (2 * np.pi * C) / 1e6, rel=1e-7)


@pytest.mark.parametrize("pole, loss, expected", [
    (1e9, 0.0, -math.degrees(10e6 / 1e9)),
    (math.inf, 2e-6, math.degrees(math.atan(2e-6 / (2 * np.pi * 10e6 * C))))])
def test_phase_sign(tmp_path, pole, loss, expected):
    figures = phase_error(read_table(integrator(tmp_path / "ac.txt", pole, loss)), 10e6)
    assert figures["phase_err_deg"] == pytest.approx(expected, rel=1e-6)
    assert (figures["phase_err_deg"] > 0) == (loss > 0)


def test_phase_needs_unity_crossing(tmp_path):
    table = read_table(integrator(tmp_path / "ac.txt", start=1e8))
    with pytest.raises(TableError, match="never falls through 1"):
        phase_error(table, 1e9)
    with pytest.raises(TableError, match="outside the table"):
        phase_error(table, 10e6)


# LEAST OF A GROUP

@pytest.mark.parametrize("values, expected", [
    ([38.5, 41.0, 40.2, 39.9], 38.5), ([41.0, 40.2, 39.9, 38.5], 38.5), ([39.5, 41.0, 39.5, 40.0], 39.5)])
def test_least(tmp_path, values, expected):
    assert least(run_log(tmp_path / "run.log", values), "gain_") == {"gain_min": expected}
    assert least(tmp_path / "run.log", "gain_o") == {"gain_o_min": expected}


def test_least_repeated_name(tmp_path):
    path = run_log(tmp_path / "run.log", [38.5, 41.0])
    path.write_text(path.read_text() + "gain_o1 = 3.85e+01\n")
    assert least(path, "gain_o") == {"gain_o_min": 38.5}
    path.write_text(path.read_text() + "gain_o2 = 4.2e+01\n")
    with pytest.raises(TableError, match="gain_o2 = 4.2e"):
        least(path, "gain_o")


def test_least_needs_two(tmp_path):
    with pytest.raises(TableError, match="1 figures"):
        least(run_log(tmp_path / "run.log", [38.5]), "gain_o")


# BAD INPUTS

def rewrite(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))
    return path


def uneven(path):
    table = read_table(tone(path), scale="time")
    return rewrite(path, f"{table.time[100]: .8e}", f"{table.time[100] * 1.001: .8e}")


def constant(path, value):
    time = np.arange(8 * 64 + 1) / (64 * TONE)
    return write_table(path, "time", time, {"out": value * np.ones_like(time)})


def negative_noise(path):
    frequency = log_grid(1e4, 1e9)
    return write_table(path, "frequency", frequency, {"onoise": np.sqrt(THERMAL) * np.where(frequency > 1e6, -1, 1)})


def blank(path):
    path.write_text("\n \n")
    return path


BAD_INPUTS = {
    "missing table": ("thd", lambda path: path, {}, "no transient table"),
    "empty table": ("noise", blank, {}, "is empty"),
    "garbled number": ("thd", lambda path: rewrite(tone(path), "e-09", "x-09"), {}, "not a number"),
    "non-uniform step": ("thd", uneven, {}, "not uniform"),
    "transient header": ("phase", tone, {}, "does not start with frequency"),
    "frequency header": ("thd", noise_table, {}, "does not start with time"),
    "negative time": ("thd", lambda path: rewrite(tone(path), " 0.00000000e+00", "-1.00000000e-12"), {}, "negative"),
    "complex out": ("thd", lambda path: constant(path, 1 + 1j), {}, "complex"),
    "zero out": ("thd", lambda path: constant(path, 0.0), {}, "no fundamental"),
    "negative noise": ("noise", negative_noise, {}, "onoise is -"),
    "zero noise": ("noise", lambda path: noise_table(path, factor=0.0), {}, "onoise is 0"),
    "zero gm": ("noise", noise_table, {"gm": 0.0}, "gm 0 S"),
    "infinite gm": ("noise", noise_table, {"gm": math.inf}, "gm inf S"),
    "absolute zero": ("noise", noise_table, {"temp": -273.15}, "absolute zero"),
    "band reversed": ("noise", noise_table, {"band": (5e7, 1e5)}, "is empty"),
    "zero tone": ("thd", tone, {"frequency": 0.0}, "not positive"),
    "missing log": ("least", lambda path: path, {}, "no run log"),
    "empty log": ("least", blank, {}, "is empty"),
    "garbled figure": ("least", lambda path: rewrite(run_log(path, [1, 2]), "e+00\n", "e+0O\n"), {}, "not a number"),
    "nan figure": ("least", lambda path: rewrite(run_log(path, [1, 2]), "1.000000e+00", "nan"), {}, "not a number"),
    "no figure name": ("least", lambda path: run_log(path, [1, 2], "gain_"), {"prefix": "__"}, "no figure name"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input(tmp_path, capsys, case):
    kind, write, options, message = BAD_INPUTS[case]
    path = write(tmp_path / "bench.txt")
    with pytest.raises(TableError, match=message):
        measure(kind, path, **options)
    code, out, err = run(capsys, kind, path, **options)
    assert (code, out) == (1, "")
    assert err.startswith("otameasure: error: ") and err.count("\n") == 1


# COMMAND LINE

def figures(text):
    lines = text.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("kind, write", [("thd", tone), ("noise", noise_table), ("phase", integrator),
                                         ("least", lambda path: run_log(path, [40.0, 38.5]))])
def test_command_line(tmp_path, capsys, kind, write):
    path = write(tmp_path / "bench.txt")
    code, out, err = run(capsys, kind, path)
    assert (code, err) == (0, "")
    assert figures(out) == {name: f"{value:.6g}" for name, value in measure(kind, path).items()}


def test_command_line_names(tmp_path, capsys):
    assert list(figures(run(capsys, "thd", tone(tmp_path / "tran.txt"))[1])) == ["thd_pct", "h2_pct", "h3_pct",
                                                                                  "fund_ua"]
    assert list(figures(run(capsys, "noise", noise_table(tmp_path / "noise.txt"))[1])) == [
        "f_spot", "f_band", "inoise_band_na"]
    assert list(figures(run(capsys, "phase", integrator(tmp_path / "ac.txt"))[1])) == ["phase_err_deg", "fu_mhz"]
    assert figures(run(capsys, "least", run_log(tmp_path / "run.log", [40, 38.5]))[1]) == {"gain_min": "38.5"}


@pytest.mark.parametrize("argv", [["thd", "tran.txt"], ["noise", "tran.txt", "--temp=27", "--gm=1e-4", "--band=1e5"],
                                  ["least", "tran.txt"], ["gain", "tran.txt"]])
def test_command_line_usage(tmp_path, capsys, argv):
    tone(tmp_path / "tran.txt")
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / arg) if arg == "tran.txt" else arg for arg in argv])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_module_entry(tmp_path):
    path = tone(tmp_path / "tran.txt")
    command = [sys.executable, "-m", "kutla.lf7.otameasure"]
    done = subprocess.run([*command, "thd", str(path), "--frequency", "5e6"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and list(figures(done.stdout)) == ["thd_pct", "h2_pct", "h3_pct", "fund_ua"]
    done = subprocess.run([*command, "least", str(tmp_path / "none.log"), "--prefix", "gain_"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("otameasure: error: no run log")


# SPREAD OVER CORNERS


SPREAD_CORNERS = ["tt", "ss_cold_low", "ff_hot_low"]


def values_table(tmp_path, rows, name="values.csv"):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},deg,extracted\n"
                                                              for row, where, value in rows))
    return path


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_spread_picks_least_and_greatest_in_any_order(tmp_path, order):
    values = [("tt", -3.25), ("ss_cold_low", -2.0), ("ff_hot_low", -4.5)]
    path = values_table(tmp_path, [("phase", *values[k]) for k in order] + [("gain", "tt", 50.0)])
    figures = spread(path, "phase", SPREAD_CORNERS, "tt")
    assert figures == {"phase_least": -4.5, "phase_greatest": -2.0, "phase_spread": 1.25}
    assert spread(path, "phase", SPREAD_CORNERS, "ss_cold_low")["phase_spread"] == 2.5


def test_relative_spread_is_in_percent_of_the_reference(tmp_path):
    path = values_table(tmp_path, [("c_out", "tt", 80.0), ("c_out", "ss_cold_low", 86.0), ("c_out", "ff_hot_low", 76.0)])
    assert spread(path, "c_out", SPREAD_CORNERS, "tt", relative=True)["c_out_spread"] == pytest.approx(7.5)
    zero = values_table(tmp_path, [("c_out", "tt", 0.0), ("c_out", "ss_cold_low", 1.0), ("c_out", "ff_hot_low", 1.0)],
                        name="zero.csv")
    with pytest.raises(TableError, match="zero at tt"):
        spread(zero, "c_out", SPREAD_CORNERS, "tt", relative=True)


def test_spread_leaves_out_samples_and_other_corners(tmp_path):
    path = values_table(tmp_path, [("phase", "tt", -3.0), ("phase", "ss_cold_low", -3.5), ("phase", "ff_hot_low", -3.25),
                                   ("phase", "ss_cold_low sample 3", 9.0), ("phase", "ff_cold_high", -9.0)])
    assert spread(path, "phase", SPREAD_CORNERS, "tt")["phase_spread"] == pytest.approx(0.5)


@pytest.mark.parametrize("spread_value, listed, status", [
    (1.001, False, 1), (1.001, True, 0), (0.999, False, 0), (0.999, True, 1)])
def test_spread_verdict_just_either_side_of_the_limit(spread_value, listed, status):
    figures = {"phase_least": -3.0, "phase_greatest": -3.0 + spread_value, "phase_spread": spread_value}
    assert spread_verdict(figures, "phase", 1.0, listed)[0] == status


@pytest.mark.parametrize("rows, message", [
    ([("phase", "tt", -3.0), ("phase", "ss_cold_low", -3.5)], "no value of phase at ff_hot_low"),
    ([("phase", "tt", -3.0), ("phase", "ss_cold_low", "n/a"), ("phase", "ff_hot_low", -3.0)], "is not a number"),
    ([("phase", "tt", -3.0), ("phase", "tt", -3.1), ("phase", "ss_cold_low", -3.0), ("phase", "ff_hot_low", -3.0)],
     "appears twice"),
])
def test_spread_fails_on_a_missing_or_garbled_value(tmp_path, rows, message):
    with pytest.raises(TableError, match=message):
        spread(values_table(tmp_path, rows), "phase", SPREAD_CORNERS, "tt")


def test_spread_fails_on_a_missing_file_or_header(tmp_path):
    with pytest.raises(TableError, match="no values table"):
        spread(tmp_path / "absent.csv", "phase", SPREAD_CORNERS, "tt")
    path = tmp_path / "headless.csv"
    path.write_text("phase,tt,-3,deg,extracted\n")
    with pytest.raises(TableError, match="first line"):
        spread(path, "phase", SPREAD_CORNERS, "tt")
    path.write_text("row,where,value,unit,netlist\nphase,tt,-3\n")
    with pytest.raises(TableError, match="3 fields"):
        spread(path, "phase", SPREAD_CORNERS, "tt")
    with pytest.raises(TableError, match="reference corner"):
        spread(path, "phase", SPREAD_CORNERS, "ff_cold_high")


def test_spread_command_follows_the_pending_list(tmp_path, capsys):
    path = values_table(tmp_path, [("phase", "tt", -3.0), ("phase", "ss_cold_low", -4.5), ("phase", "ff_hot_low", -2.5)])
    listed = tmp_path / "pending"
    listed.write_text("# open\nkutla:phase_spread   missed\n")
    unlisted = tmp_path / "pending_empty"
    unlisted.write_text("# open\n")
    common = ["spread", str(path), "--row", "phase", "--corners", ",".join(SPREAD_CORNERS), "--around", "ss_cold_low",
              "--key", "kutla:phase_spread"]
    assert main(common + ["--max", "1", "--pending", str(listed)]) == 0
    assert "phase_spread = 2" in capsys.readouterr().out
    assert main(common + ["--max", "1", "--pending", str(unlisted)]) == 1
    assert main(common + ["--max", "3", "--pending", str(listed)]) == 1
    assert "remove its pending row" in capsys.readouterr().out
    assert main(common + ["--max", "3", "--pending", str(unlisted)]) == 0
    assert main(common[:-2] + ["--max", "3", "--pending", str(tmp_path / "none"), "--key", "k"]) == 1
    assert pending_keys(listed) == {"kutla:phase_spread"}
