import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from kutla.lf7.measure import HALF_POWER_DB, TableError, boost_db, fc_hz, gdr_pct, group_delay, main, read_table

ROOT = Path(__file__).resolve().parents[1]
FC = 1e6                # Hz, half-power point of the Bessel lowpass
START = 1e3             # Hz, first row of a normal table
PER_DECADE = 200
TAU = 1 / (2 * math.pi * FC)    # s, mean group delay of the constructed responses


# TABLES

def log_grid(start, stop, per_decade=PER_DECADE):
    return np.geomspace(start, stop, round(math.log10(stop / start) * per_decade) + 1)


def write_table(path, frequency, vectors):
    """Writes the table as ngspice 45 wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = ["frequency"], [frequency]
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


def bessel(frequency, order=3):
    b, a = signal.bessel(order, 1, analog=True, norm="mag")
    return signal.freqs(b, a, frequency / FC)[1]


def half_power_point(start, order=3):
    """The frequency where the Bessel lowpass is exactly 10 log10(2) dB below its gain at start."""
    reference = 20 * np.log10(abs(bessel(np.array([start]), order)[0]))
    drop = lambda f: 20 * np.log10(abs(bessel(np.array([f]), order)[0])) - reference + HALF_POWER_DB
    return optimize.brentq(drop, 0.5 * FC, 1.5 * FC, xtol=1e-9)


FC_READ = half_power_point(START)


def band(fc):
    low, high = 2 * math.pi * fc / 5, 2 * math.pi * 1.5 * fc
    return low, high, high - low


def sine_delay(frequency, ripple_pct, fc):
    """Group delay TAU (1 + a sin) over one period across the band, so its ripple is 2a and its mean TAU."""
    low, _, width = band(fc)
    omega = 2 * math.pi * frequency
    amplitude = ripple_pct / 200
    phase = -TAU * (omega - amplitude * width / (2 * math.pi) * np.cos(2 * math.pi * (omega - low) / width))
    return np.exp(1j * phase)


def sloped_delay(frequency, ripple_pct, fc, falling):
    """Group delay that changes linearly across the band, so its extremes are the band edges."""
    low, high, width = band(fc)
    omega = 2 * math.pi * frequency
    slope = (ripple_pct / 100) / width * (-1 if falling else 1)
    phase = -TAU * (omega + slope * (omega - (low + high) / 2) ** 2 / 2)
    return np.exp(1j * phase)


def boosted(frequency, boost, start, fc):
    """The Bessel lowpass times 1 + (f/fz)^2, with fz set so out rises by boost dB from start to fc."""
    ratio = 10 ** ((boost + HALF_POWER_DB) / 20)
    inverse = (ratio - 1) / (fc ** 2 - ratio * start ** 2)
    return bessel(frequency) * (1 + inverse * frequency ** 2)


def good_table(path, ripple=4.0, boost=3.0):
    frequency = log_grid(START, 10 * FC)
    return write_table(path, frequency, {
        "lp": bessel(frequency),
        "gain": np.abs(bessel(frequency)),
        "out": np.abs(boosted(frequency, boost, START, FC_READ)) * sine_delay(frequency, ripple, FC_READ),
    })


# FC AND GROUP DELAY

def test_real_and_complex_vectors(tmp_path):
    table = read_table(good_table(tmp_path / "ac.txt"))
    assert list(table.vectors) == ["lp", "gain", "out"]
    assert table.frequency.dtype == float
    assert np.all(table.vector("gain").imag == 0)
    assert np.allclose(table.vector("gain").real, np.abs(table.vector("lp")), rtol=1e-7)
    assert np.any(table.vector("lp").imag != 0)


# Measured on 200 points per decade: fc within 1e-8 of the exact half-power point for orders 2, 3 and 7.
@pytest.mark.parametrize("order", [2, 3, 7])
def test_fc_at_exact_level(tmp_path, order):
    frequency = log_grid(START, 1e9)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"lp": bessel(frequency, order)}))
    assert fc_hz(table) == pytest.approx(half_power_point(START, order), rel=5e-5)


def test_fc_at_half_power(tmp_path):
    frequency = log_grid(START, 1e9)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"lp": bessel(frequency)}))
    assert fc_hz(table) == pytest.approx(FC, rel=5e-4)


# Measured on 200 points per decade: at most 0.03 % from the closed form at any point, end points included.
def test_single_pole_group_delay(tmp_path):
    pole = 1e6
    frequency = log_grid(START, 1e9)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"out": 1 / (1 + 1j * frequency / pole)}))
    omega, omega_pole = 2 * np.pi * table.frequency, 2 * np.pi * pole
    expected = (1 / omega_pole) / (1 + (omega / omega_pole) ** 2)
    assert np.max(np.abs(group_delay(table.frequency, table.vector("out")) / expected - 1)) < 1e-3


def test_fc_needs_a_crossing(tmp_path):
    frequency = log_grid(START, 0.5 * FC)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"lp": bessel(frequency)}))
    with pytest.raises(TableError, match="never falls 3.0103 dB"):
        fc_hz(table)


# lp falls linearly in log frequency from 100 kHz to 1 MHz and then stays flat, so a crossing reads exactly.
@pytest.mark.parametrize("drop, passes", [(HALF_POWER_DB + 1e-4, True), (HALF_POWER_DB - 1e-4, False)])
def test_fc_level_is_half_power(tmp_path, drop, passes):
    frequency = log_grid(START, 10 * FC)
    share = np.clip(np.log10(frequency / 1e5), 0, 1)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"lp": 10 ** (-drop * share / 20)}))
    if passes:
        assert fc_hz(table) == pytest.approx(1e5 * 10 ** (HALF_POWER_DB / drop), rel=1e-7)
    else:
        with pytest.raises(TableError, match="never falls"):
            fc_hz(table)


# DC REFERENCE

@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_fc_first_frequency_at_fc_over_100(tmp_path, factor, passes):
    start = FC_READ / 100 * factor
    frequency = log_grid(start, 1e9)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"lp": bessel(frequency)}))
    if passes:
        assert fc_hz(table) == pytest.approx(half_power_point(start), rel=5e-5)
    else:
        with pytest.raises(TableError, match="does not stand for dc"):
            fc_hz(table)


@pytest.mark.parametrize("factor, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_boost_first_frequency_at_fc_over_100(tmp_path, factor, passes):
    frequency = log_grid(FC / 100 * factor, 1e9)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"out": bessel(frequency)}))
    if passes:
        assert math.isfinite(boost_db(table, fc=FC))
    else:
        with pytest.raises(TableError, match="does not stand for dc"):
            boost_db(table, fc=FC)


# RIPPLE BAND

@pytest.mark.parametrize("factor, passes", [(1 + 1e-4, True), (1 - 1e-4, False)])
def test_table_end_at_one_and_a_half_fc(tmp_path, factor, passes):
    frequency = log_grid(START, 1.5 * FC * factor)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"out": sloped_delay(frequency, 5, FC, True)}))
    if passes:
        assert gdr_pct(table, fc=FC) == pytest.approx(5, abs=1e-3)
    else:
        with pytest.raises(TableError, match="not above 1.5 fc"):
            gdr_pct(table, fc=FC)


@pytest.mark.parametrize("factor, passes", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_table_start_at_fc_over_5(tmp_path, factor, passes):
    frequency = log_grid(FC / 5 * factor, 10 * FC)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"out": sloped_delay(frequency, 5, FC, True)}))
    if passes:
        assert gdr_pct(table, fc=FC) == pytest.approx(5, abs=1e-3)
    else:
        with pytest.raises(TableError, match="not below fc/5"):
            gdr_pct(table, fc=FC)


@pytest.mark.parametrize("count, passes", [(20, True), (19, False)])
def test_points_inside_band(tmp_path, count, passes):
    inside = FC / 5 * 7.5 ** ((np.arange(count) + 0.5) / count)
    frequency = np.concatenate(([0.9 * FC / 5], inside, [1.1 * 1.5 * FC]))
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"out": sloped_delay(frequency, 5, FC, True)}))
    if passes:
        assert gdr_pct(table, fc=FC) == pytest.approx(5, abs=1e-3)
    else:
        with pytest.raises(TableError, match="19 points"):
            gdr_pct(table, fc=FC)


# SPECIFICATION LIMITS

# Measured on 200 points per decade: the ripple reads within 0.003 points, and the boost within 0.0001 dB.
@pytest.mark.parametrize("ripple", [4.9, 5.1])
def test_ripple_near_five_percent(tmp_path, ripple):
    table = read_table(good_table(tmp_path / "ac.txt", ripple=ripple))
    assert gdr_pct(table) == pytest.approx(ripple, abs=0.02)


@pytest.mark.parametrize("boost", [1.98, 2.02, 3.98, 4.02])
def test_boost_near_two_and_four_db(tmp_path, boost):
    table = read_table(good_table(tmp_path / "ac.txt", boost=boost))
    assert boost_db(table) == pytest.approx(boost, abs=0.005)


# The interior points alone read 0.02 points low here, and a plain mean over the points puts it 0.02 to 0.06 points off.
@pytest.mark.parametrize("falling", [True, False])
def test_ripple_extremes_at_band_edges(tmp_path, falling):
    frequency = log_grid(START, 10 * FC)
    table = read_table(write_table(tmp_path / "ac.txt", frequency, {"out": sloped_delay(frequency, 5, FC, falling)}))
    delay = group_delay(table.frequency, table.vector("out"))
    inside = (table.frequency > FC / 5) & (table.frequency < 1.5 * FC)
    assert (np.argmax(delay[inside]) == 0) == falling
    assert gdr_pct(table, fc=FC) == pytest.approx(5, abs=1e-4)


# BAD TABLES

def good_text(tmp_path):
    return good_table(tmp_path / "good.txt").read_text().splitlines(keepends=True)


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + [" ".join(fields) + "\n"] + lines[row + 1:]


BAD_TABLES = {
    "empty": lambda lines: [],
    "blank": lambda lines: ["\n", "   \n"],
    "header not frequency": lambda lines: [lines[0].replace("frequency", "freq     ")] + lines[1:],
    "header name apart": lambda lines: [" frequency lp out lp\n"] + [
        " ".join(line.split()[:4]) + "\n" for line in lines[1:]],
    "header name three times": lambda lines: [lines[0].replace("gain", "out ")] + lines[1:],
    "missing field": lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1]) + "\n"] + lines[6:],
    "extra field": lambda lines: lines[:5] + [lines[5].rstrip() + " 1.0\n"] + lines[6:],
    "not a number": lambda lines: replace_field(lines, 7, 2, "1.2x-03"),
    "nan": lambda lines: replace_field(lines, 7, 1, "nan"),
    "minus nan": lambda lines: replace_field(lines, 7, 3, "-nan"),
    "inf": lambda lines: replace_field(lines, 7, 4, "inf"),
    "overflow": lambda lines: replace_field(lines, 7, 4, "1e999"),
    "zero frequency": lambda lines: replace_field(lines, 1, 0, "0.00000000e+00"),
    "repeated frequency": lambda lines: lines[:8] + [lines[7]] + lines[8:],
    "decreasing frequency": lambda lines: lines[:7] + [lines[8], lines[7]] + lines[9:],
    "nine rows": lambda lines: lines[:10],
}


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def assert_fails(capsys, kind, path):
    code, out, err = run(capsys, kind, path)
    assert code == 1
    assert out == ""
    assert err.startswith("measure: error: ") and str(path) in err and err.count("\n") == 1


@pytest.mark.parametrize("case", BAD_TABLES)
def test_bad_table(tmp_path, capsys, case):
    path = tmp_path / "ac.txt"
    path.write_text("".join(BAD_TABLES[case](good_text(tmp_path))))
    with pytest.raises(TableError, match=re.escape(str(path))):
        read_table(path)
    for kind in ("fc", "gd", "boost"):
        assert_fails(capsys, kind, path)


def test_missing_file(tmp_path, capsys):
    with pytest.raises(TableError, match="no AC table"):
        read_table(tmp_path / "ac.txt")
    for kind in ("fc", "gd", "boost"):
        assert_fails(capsys, kind, tmp_path / "ac.txt")


def test_missing_vector(tmp_path, capsys):
    frequency = log_grid(START, 10 * FC)
    path = write_table(tmp_path / "ac.txt", frequency, {"lp": bessel(frequency)})
    with pytest.raises(TableError, match="no vector out"):
        read_table(path).vector("out")
    for kind in ("gd", "boost"):
        assert_fails(capsys, kind, path)
    other = write_table(tmp_path / "other.txt", frequency, {"out": bessel(frequency)})
    assert_fails(capsys, "fc", other)


def test_no_figure_when_a_later_one_fails(tmp_path, capsys):
    frequency = log_grid(START, 1.4 * FC)
    path = write_table(tmp_path / "ac.txt", frequency, {"lp": bessel(frequency), "out": bessel(frequency)})
    assert fc_hz(read_table(path)) == pytest.approx(FC_READ, rel=5e-5)
    assert_fails(capsys, "gd", path)


# COMMAND LINE

def figures(text):
    lines = text.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    return dict(line.split(" = ") for line in lines)


def test_command_line(tmp_path, capsys):
    path = good_table(tmp_path / "ac.txt", ripple=4.0, boost=3.0)
    table = read_table(path)
    fc = f"{fc_hz(table) / 1e6:.6g}"

    code, out, err = run(capsys, "fc", path)
    assert (code, err, figures(out)) == (0, "", {"fc_mhz": fc})
    assert float(fc) == pytest.approx(FC_READ / 1e6, rel=5e-5)

    code, out, err = run(capsys, "fc", path, "--name", "fc_low_mhz")
    assert (code, err, figures(out)) == (0, "", {"fc_low_mhz": fc})

    code, out, err = run(capsys, "gd", path)
    assert (code, err, list(figures(out))) == (0, "", ["fc_mhz", "gdr_pct"])
    assert figures(out) == {"fc_mhz": fc, "gdr_pct": f"{gdr_pct(table):.6g}"}
    assert float(figures(out)["gdr_pct"]) == pytest.approx(4.0, abs=0.02)

    code, out, err = run(capsys, "boost", path)
    assert (code, err, list(figures(out))) == (0, "", ["fc_mhz", "boost_db"])
    assert figures(out) == {"fc_mhz": fc, "boost_db": f"{boost_db(table):.6g}"}
    assert float(figures(out)["boost_db"]) == pytest.approx(3.0, abs=0.005)


@pytest.mark.parametrize("argv", [["ripple", "ac.txt"], ["gd", "ac.txt", "--name", "fc_low_mhz"],
                                  ["fc", "ac.txt", "--name", "fc mhz"]])
def test_command_line_usage(tmp_path, capsys, argv):
    good_table(tmp_path / "ac.txt")
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / arg) if arg == "ac.txt" else arg for arg in argv])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_module_entry(tmp_path):
    path = good_table(tmp_path / "ac.txt")
    command = [sys.executable, "-m", "kutla.lf7.measure"]
    done = subprocess.run([*command, "boost", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and list(figures(done.stdout)) == ["fc_mhz", "boost_db"]
    done = subprocess.run([*command, "gd", str(tmp_path / "none.txt")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("measure: error: no AC table")


# TUNING SPAN

def shifted_table(path, scale):
    """The Bessel lowpass moved so that its half-power point lies at scale times 50 MHz."""
    frequency = log_grid(50 * START, 500 * FC)
    return write_table(path, frequency, {"lp": bessel(frequency / (50 * scale))})


@pytest.mark.parametrize("low, high, span", [(0.8, 1.3, 20.0), (0.7, 1.2, 20.0), (0.9, 1.5, 10.0)])
def test_span_takes_the_smaller_side_in_both_orders(tmp_path, capsys, low, high, span):
    low_path = shifted_table(tmp_path / "low.txt", low)
    high_path = shifted_table(tmp_path / "high.txt", high)
    code, out, err = run(capsys, "span", low_path, "--high", high_path)
    assert code == 0, err
    found = figures(out)
    assert set(found) == {"fc_low_mhz", "fc_high_mhz", "span_pct"}
    fc_low, fc_high = float(found["fc_low_mhz"]), float(found["fc_high_mhz"])
    assert fc_low == pytest.approx(low * 50 * FC_READ / 1e6, rel=1e-3)
    assert fc_high == pytest.approx(high * 50 * FC_READ / 1e6, rel=1e-3)
    assert float(found["span_pct"]) == pytest.approx(100 * min(fc_high / 50 - 1, 1 - fc_low / 50), abs=1e-3)
    assert float(found["span_pct"]) == pytest.approx(span, abs=0.1)


@pytest.mark.parametrize("low, high, above", [(19.99, 20.01, False), (20.01, 19.99, False)])
def test_span_near_twenty_percent(low, high, above):
    # either side just under 20 % makes the span just under it
    from kutla.lf7.measure import span_pct
    found = span_pct(50e6 * (1 - low / 100), 50e6 * (1 + high / 100))
    assert found == pytest.approx(min(low, high), abs=1e-9)
    assert (found >= 20) == above


def test_span_refuses_swapped_tables(tmp_path, capsys):
    low_path = shifted_table(tmp_path / "low.txt", 1.2)
    high_path = shifted_table(tmp_path / "high.txt", 0.8)
    code, out, err = run(capsys, "span", low_path, "--high", high_path)
    assert set(figures(out)) == {"fc_low_mhz", "fc_high_mhz"} and "is not below" in err


def test_span_needs_both_tables(tmp_path, capsys):
    low_path = shifted_table(tmp_path / "low.txt", 0.8)
    with pytest.raises(SystemExit):
        run(capsys, "span", low_path)
    with pytest.raises(SystemExit):
        run(capsys, "fc", low_path, "--high", low_path)
    capsys.readouterr()
    assert_fails(capsys, "fc", tmp_path / "missing.txt")

    # one end that can't be read leaves out its figure and the span, and keeps the other
    code, out, err = run(capsys, "span", low_path, "--high", tmp_path / "missing.txt")
    assert code == 0 and set(figures(out)) == {"fc_low_mhz"} and "no AC table" in err
    code, out, err = run(capsys, "span", tmp_path / "missing.txt", "--high", low_path)
    assert code == 0 and set(figures(out)) == {"fc_high_mhz"} and "no AC table" in err
    code, out, err = run(capsys, "span", tmp_path / "missing.txt", "--high", tmp_path / "missing.txt")
    assert code == 1 and out == "" and err.count("measure: error:") == 2


# RINGING AFTER A PULSE

STEP = 0.1e-9           # s, the bench's transient step
RING_F = 100e6          # Hz, a tone whose extremes fall on the 0.1 ns grid, so its peak-to-peak reads exactly


def write_wave(path, time, out):
    """Writes a transient table as ngspice 45 wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in ("time", "out"))]
    lines += [f"{t: .10e} {value: .10e} " for t, value in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_time(start=0.0, stop=150e-9):
    return np.arange(round(start / STEP), round(stop / STEP) + 1) * STEP


def enveloped(time, early=1.0, late=1.0, switch=75e-9):
    """A 100 MHz cosine of amplitude early up to switch and late after it."""
    return np.where(time < switch, early, late) * np.cos(2 * np.pi * RING_F * time)


def exponential(time, tau, f=90e6):
    """A sinusoid from 5 ns on that decays (tau > 0) or grows (tau < 0) with time constant tau."""
    since = np.clip(time - 5e-9, 0, None)
    return np.exp(-since / tau) * np.sin(2 * np.pi * f * since)


def ring_of(path):
    from kutla.lf7.measure import ring_pct
    return ring_pct(read_table(path, scale="time"))


def test_ring_of_decaying_sinusoid(tmp_path):
    time = bench_time()
    found = ring_of(write_wave(tmp_path / "low.txt", time, exponential(time, 10e-9)))
    # the envelope falls by e^-10 over 100 ns
    assert 0 < found < 0.01
    assert found == pytest.approx(100 * math.exp(-10), rel=0.2)


def test_ring_of_growing_sinusoid(tmp_path):
    time = bench_time()
    found = ring_of(write_wave(tmp_path / "low.txt", time, exponential(time, -20e-9)))
    # the envelope rises by e^5 over 100 ns
    assert found > 1000
    assert found == pytest.approx(100 * math.exp(5), rel=0.2)


@pytest.mark.parametrize("late, below", [(0.0999, True), (0.1001, False)])
def test_ring_near_ten_percent(tmp_path, late, below):
    time = bench_time()
    found = ring_of(write_wave(tmp_path / "low.txt", time, enveloped(time, 1.0, late)))
    assert found == pytest.approx(100 * late, abs=1e-6)
    assert (found < 10) == below


def test_ring_window_ends_count(tmp_path):
    # a spike just inside each end of a window counts; one just outside does not
    from kutla.lf7.measure import EARLY, LATE
    time = bench_time()
    out = np.zeros_like(time)
    row = lambda t: round(t / STEP)
    out[row(EARLY[0])] = 1.0
    out[row(EARLY[0]) - 1] = out[row(EARLY[1]) + 1] = -9.0
    out[row(LATE[1])] = 0.5
    out[row(LATE[0]) - 1] = out[row(LATE[1]) + 1] = 9.0
    assert ring_of(write_wave(tmp_path / "low.txt", time, out)) == pytest.approx(50, abs=1e-9)


def pulse_tables(tmp_path, lates):
    time = bench_time()
    return [write_wave(tmp_path / f"{name}.txt", time, enveloped(time, 1.0, late))
            for name, late in zip(("low", "mid", "high"), lates)]


@pytest.mark.parametrize("lates", list(itertools.permutations((0.05, 0.2, 0.5))))
def test_pulse_takes_the_greatest_in_every_order(tmp_path, capsys, lates):
    low, mid, high = pulse_tables(tmp_path, lates)
    code, out, err = run(capsys, "pulse", low, "--mid", mid, "--high", high)
    assert (code, err) == (0, "")
    found = figures(out)
    assert list(found) == ["ring_low_pct", "ring_mid_pct", "ring_high_pct", "ring_pct"]
    for name, late in zip(("ring_low_pct", "ring_mid_pct", "ring_high_pct"), lates):
        assert float(found[name]) == pytest.approx(100 * late, abs=1e-6)
    assert float(found["ring_pct"]) == pytest.approx(50, abs=1e-6)


def short_window(which, count):
    """A table with count points in the early or the late window, and plenty in the other."""
    inside = {"early": np.linspace(5e-9, 45e-9, count), "late": np.linspace(105e-9, 145e-9, count)}
    filler = {"early": np.linspace(5e-9, 45e-9, 401), "late": np.linspace(105e-9, 145e-9, 401)}
    other = "late" if which == "early" else "early"
    time = np.concatenate(([0, 1e-9, 2e-9, 3e-9], inside[which], filler[other], np.arange(50, 101) * 1e-9, [150e-9]))
    return np.sort(time)


# Each bad table: a function of (tmp_path, path) that writes it, and what the error says.
def _bad_wave(time, out, extra=None):
    def write(tmp_path, path):
        write_wave(path, time, out)
        if extra:
            extra(path)
    return write


def _edit(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


_TIME = bench_time()
BAD_PULSE_TABLES = {
    "missing": (lambda tmp_path, path: None, "no transient table"),
    "empty": (_bad_wave(_TIME, enveloped(_TIME), lambda p: p.write_text("")), "is empty"),
    "header frequency": (_bad_wave(_TIME, enveloped(_TIME), lambda p: _edit(
        p, lambda lines: [lines[0].replace("time", "frequency")] + lines[1:])), "does not start with time"),
    "not a number": (_bad_wave(_TIME, enveloped(_TIME), lambda p: _edit(
        p, lambda lines: replace_field(lines, 30, 1, "1.0x-03"))), "is not a number"),
    "missing field": (_bad_wave(_TIME, enveloped(_TIME), lambda p: _edit(
        p, lambda lines: replace_field(lines, 30, 1, ""))), "has 1 fields"),
    "decreasing time": (_bad_wave(_TIME, enveloped(_TIME), lambda p: _edit(
        p, lambda lines: lines[:30] + [lines[31], lines[30]] + lines[32:])), "does not increase"),
    "no out": (_bad_wave(_TIME, enveloped(_TIME), lambda p: _edit(
        p, lambda lines: [lines[0].replace("out", "lp ")] + lines[1:])), "has no vector out"),
    "complex out": (lambda tmp_path, path: path.write_text(
        " time out out\n" + "".join(f"{t:.10e} {v:.10e} 1.0e-06\n" for t, v in zip(_TIME, enveloped(_TIME)))),
        "is complex"),
    "ends before 145 ns": (_bad_wave(bench_time(stop=144.9e-9), enveloped(bench_time(stop=144.9e-9))),
                           "ends at 144.9 ns"),
    "starts after 5 ns": (_bad_wave(bench_time(start=5.1e-9), enveloped(bench_time(start=5.1e-9))),
                          "starts at 5.1 ns"),
    "49 early points": (_bad_wave(short_window("early", 49), enveloped(short_window("early", 49))),
                        "49 points from 5 to 45 ns"),
    "49 late points": (_bad_wave(short_window("late", 49), enveloped(short_window("late", 49))),
                       "49 points from 105 to 145 ns"),
    "flat early": (_bad_wave(_TIME, enveloped(_TIME, early=0.0, late=1.0, switch=50e-9)),
                   "does not move from 5 to 45 ns"),
}


@pytest.mark.parametrize("case", BAD_PULSE_TABLES)
@pytest.mark.parametrize("position", ["low", "mid", "high"])
def test_pulse_refuses_bad_table(tmp_path, capsys, case, position):
    write, message = BAD_PULSE_TABLES[case]
    paths = dict(zip(("low", "mid", "high"), pulse_tables(tmp_path, (0.05, 0.2, 0.5))))
    bad = tmp_path / "bad.txt"
    write(tmp_path, bad)
    paths[position] = bad
    code, out, err = run(capsys, "pulse", paths["low"], "--mid", paths["mid"], "--high", paths["high"])
    assert code == 1
    assert out == ""
    assert err.startswith("measure: error: ") and str(bad) in err and message in err and err.count("\n") == 1


@pytest.mark.parametrize("case, passes", [("starts at 5 ns", True), ("ends at 145 ns", True),
                                          ("50 early points", True), ("50 late points", True)])
def test_pulse_limits_that_pass(tmp_path, case, passes):
    time = {"starts at 5 ns": bench_time(start=5e-9), "ends at 145 ns": bench_time(stop=145e-9),
            "50 early points": short_window("early", 50), "50 late points": short_window("late", 50)}[case]
    found = ring_of(write_wave(tmp_path / "low.txt", time, enveloped(time, 1.0, 0.3)))
    assert math.isfinite(found) and found > 0


def test_pulse_reports_every_bad_table(tmp_path, capsys):
    code, out, err = run(capsys, "pulse", tmp_path / "a.txt", "--mid", tmp_path / "b.txt", "--high", tmp_path / "c.txt")
    assert code == 1 and out == "" and err.count("measure: error: no transient table") == 3


@pytest.mark.parametrize("argv", [["pulse", "low.txt", "--high", "low.txt"], ["pulse", "low.txt", "--mid", "low.txt"],
                                  ["pulse", "low.txt"], ["span", "low.txt", "--high", "low.txt", "--mid", "low.txt"],
                                  ["fc", "low.txt", "--mid", "low.txt"],
                                  ["pulse", "low.txt", "--mid", "low.txt", "--high", "low.txt", "--name", "x"]])
def test_pulse_command_line_usage(tmp_path, capsys, argv):
    pulse_tables(tmp_path, (0.05, 0.2, 0.5))
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / arg) if arg.endswith(".txt") else arg for arg in argv])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_pulse_module_entry(tmp_path):
    low, mid, high = pulse_tables(tmp_path, (0.05, 0.2, 0.5))
    command = [sys.executable, "-m", "kutla.lf7.measure", "pulse"]
    done = subprocess.run([*command, str(low), "--mid", str(mid), "--high", str(high)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stderr == ""
    assert figures(done.stdout) == {"ring_low_pct": "5", "ring_mid_pct": "20", "ring_high_pct": "50", "ring_pct": "50"}
    done = subprocess.run([*command, str(low), "--mid", str(tmp_path / "none.txt"), "--high", str(high)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("measure: error: no transient table")
