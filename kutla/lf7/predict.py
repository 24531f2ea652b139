import argparse
import cmath
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kutla.lf7 import measure, model, study
from kutla.lf7.otameasure import BOLTZMANN, ZERO_CELSIUS
from kutla.lf7.structure import NODES, TABLE

COLUMNS = ("corner", "gm_us", "gain", "phase_err_deg", "f_band", "temp_c")
POSITIVE = ("gm_us", "gain", "f_band")
TYPICAL = "tt"
NODE_LOADS = 2                  # output pairs on one integrator node
TAIL = 90e-6                    # I_t, A
TONE = 0.1                      # THD row's tone, times fc
NOISE_LOW = 1e5                 # Hz
NOISE_POINTS = 4001
GDR_LIMIT = 5.0                 # %
BOOST_LIMITS = (2.0, 4.0)       # dB
DR_LIMIT = 55.0                 # dB


class FiguresError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    gm: float                   # S, at the 50 MHz tuning
    gain: float                 # per output
    phase_error: float          # deg at fc, lead positive
    factor: float               # F over 100 kHz to 50 MHz
    temp: float                 # degC


@dataclass
class Prediction:
    corner: Corner
    pole: float                 # times fc, None for no pole
    note: str
    tune: float
    fc: float                   # Hz
    gdr: float
    boost: float
    noise: float                # A rms
    dr: float


# FIGURES FILE

def _number(path, number, column, text):
    if not measure.NUMBER.fullmatch(text):
        raise FiguresError(f"{path} line {number}: {column} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FiguresError(f"{path} line {number}: {column} {text} is out of range")
    if column in POSITIVE and value <= 0:
        raise FiguresError(f"{path} line {number}: {column} {text} is not positive")
    if column == "temp_c" and value <= -ZERO_CELSIUS:
        raise FiguresError(f"{path} line {number}: temp_c {text} is not above absolute zero")
    if column == "phase_err_deg" and abs(value) >= 90:
        raise FiguresError(f"{path} line {number}: phase_err_deg {text} is not within +-90")
    return value


def read_figures(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FiguresError(f"no figures file at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"can't read {path}: {error}") from None
    rows = [(number, [field.strip() for field in row])
            for number, row in enumerate(csv.reader(lines), 1) if any(field.strip() for field in row)]
    if not rows:
        raise FiguresError(f"{path} is empty")

    header = rows[0][1]
    for name in header:
        if header.count(name) > 1:
            raise FiguresError(f"{path}: the header names {name} twice")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise FiguresError(f"{path}: the header has no column {', '.join(missing)}")

    corners = {}
    for number, row in rows[1:]:
        if len(row) != len(header):
            raise FiguresError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
        fields = dict(zip(header, row))
        name = fields["corner"]
        if not name:
            raise FiguresError(f"{path} line {number} has no corner name")
        if name in corners:
            raise FiguresError(f"{path} line {number}: corner {name} is given twice")
        gm, gain, phase, factor, temp = (_number(path, number, column, fields[column]) for column in COLUMNS[1:])
        corners[name] = Corner(name, gm * 1e-6, gain, phase, factor, temp)
    if not corners:
        raise FiguresError(f"{path} has a header and no corner")
    if TYPICAL not in corners:
        raise FiguresError(f"{path} has no {TYPICAL} row, which the capacitors are fitted to")
    return list(corners.values())


# EXCESS PHASE

def phase_error(gain, pole=None):
    """Phase error at fc in degrees, lead positive, of one node alone.

    The node has tau = 1, NODE_LOADS output pairs at gain and one OTA with the
    pole. The gm that puts its unity gain at fc scales the response and leaves
    the phase, so it is left at one.
    """
    s = 1j
    gm = 1 / (1 + s / pole) if pole else 1
    return math.degrees(cmath.phase(gm / (s + NODE_LOADS / gain))) + 90


def fit_pole(gain, measured):
    """OTA pole, times fc, that gives the measured phase error with the loss of gain, and a note.

    The pole is None, and the note says why, when the measured lead leaves no lag for it.
    """
    lead = phase_error(gain)

    # The pole only adds lag, so a lead at or beyond the loss's own has no positive pole.
    lag = lead - measured
    if lag <= 0:
        return None, f"lead {measured:+.2f} deg is not below the loss's {lead:.2f} deg, no pole"
    return 1 / math.tan(math.radians(lag)), ""


# RIPPLE AND BOOST

def capacitors(gain, pole):
    """Time constants pre-distorted against H(s) at out with +2 : -5 kept, for one gain and pole."""
    return study.predistort(study.Design.netlisted(gain=gain, pole=pole), weights_fixed=True).taus


def response(name, taus, gain, pole):
    """gm scale, fc in Hz, ripple and boost of out after the gm search to 50 MHz."""
    tune, _, table, fc, _ = study.search(
        name, lambda tune: study.model_table(name, taus, gain=gain, pole=pole, tune=tune))
    return tune, fc, measure.gdr_pct(table, "out", fc), measure.boost_db(table, "out", fc)


# DYNAMIC RANGE
# The model's node equations are the circuit's divided by the unit gm, so its
# source is a current over gm and its out is the output current over the same gm.
# out for a unit source at a node is therefore the current gain from that node to
# outp/outn, and the input current maps to out through H_out alone.
# Assumptions:
# - every output pair adds white current noise of F 4kT gm, with F the band average;
# - the pairs are uncorrelated, the two of one OTA included;
# - gm is the measured gm_us, which is already at the 50 MHz tuning;
# - the pairs on out (ga5, ga7a..c) add their noise to out directly, and g7's lp
#   pair and ga7c's spare pair add none.

def summing_pairs(table=TABLE):
    return sum(item.node == "out" for ota in table for item in ota.outputs)


def noise_power(taus, gm, factor, temp, band, gain=None, pole=None, tune=1.0, table=TABLE):
    """Noise power of out over band in A^2, as {node: power} with out for the summation pairs."""
    low, high = band
    frequency = np.geomspace(low, high, NOISE_POINTS)
    density = factor * 4 * BOLTZMANN * (temp + ZERO_CELSIUS) * gm
    shares = {}
    for node, pairs in zip(NODES, model.loads(table)):
        _, out = model.solve(frequency / study.FC, taus, gain=gain, pole=pole, tune=tune, table=table, source=node)
        shares[node] = pairs * density * np.trapezoid(np.abs(out) ** 2, frequency)
    shares["out"] = summing_pairs(table) * density * (high - low)
    return shares


def signal_rms(taus, fc, gain=None, pole=None, tune=1.0):
    """rms output current at the THD row's input, a tone at fc/10 with a differential peak of I_t."""
    _, out = model.solve(TONE * fc / study.FC, taus, gain=gain, pole=pole, tune=tune)
    return abs(out[0]) * TAIL / math.sqrt(2)


def dynamic_range(taus, corner, fc, pole=None, tune=1.0):
    """Noise in A rms and dynamic range in dB on out, noise from 100 kHz to fc."""
    shares = noise_power(taus, corner.gm, corner.factor, corner.temp, (NOISE_LOW, fc), corner.gain, pole, tune)
    noise = math.sqrt(sum(shares.values()))
    return noise, 20 * math.log10(signal_rms(taus, fc, corner.gain, pole, tune) / noise)


# PREDICTION

def predict(corners):
    fitted = {corner.name: fit_pole(corner.gain, corner.phase_error) for corner in corners}
    typical = next(corner for corner in corners if corner.name == TYPICAL)
    taus = capacitors(typical.gain, fitted[TYPICAL][0])
    found = []
    for corner in corners:
        pole, note = fitted[corner.name]
        tune, fc, gdr, boost = response(corner.name, taus, corner.gain, pole)
        noise, dr = dynamic_range(taus, corner, fc, pole, tune)
        found.append(Prediction(corner, pole, note, tune, fc, gdr, boost, noise, dr))
    return found


def boost_margin(boost):
    low, high = BOOST_LIMITS
    return min(boost - low, high - boost)


def worst(predictions):
    """Worst corner of each row: most ripple, least boost margin, least dynamic range."""
    return {"gdr": max(predictions, key=lambda found: found.gdr),
            "boost": min(predictions, key=lambda found: boost_margin(found.boost)),
            "dr": min(predictions, key=lambda found: found.dr)}


def verdicts(predictions):
    chosen = worst(predictions)
    return [("gdr", f"<= {GDR_LIMIT:g} %", chosen["gdr"].gdr, chosen["gdr"].corner.name,
             chosen["gdr"].gdr <= GDR_LIMIT),
            ("boost", f"{BOOST_LIMITS[0]:g} to {BOOST_LIMITS[1]:g} dB", chosen["boost"].boost,
             chosen["boost"].corner.name, boost_margin(chosen["boost"].boost) >= 0),
            ("dr", f">= {DR_LIMIT:g} dB", chosen["dr"].dr, chosen["dr"].corner.name, chosen["dr"].dr >= DR_LIMIT)]


def report(predictions):
    width = max(len("corner"), *(len(found.corner.name) for found in predictions))
    lines = [f"{'corner':{width}}  {'pole (fc)':>9}  {'gm scale':>8}  {'gdr (%)':>7}  {'boost (dB)':>10}  "
             f"{'noise (nA rms)':>14}  {'dr (dB)':>7}  note"]
    for found in predictions:
        pole = f"{found.pole:.2f}" if found.pole else "none"
        lines.append(f"{found.corner.name:{width}}  {pole:>9}  {found.tune:8.4f}  {found.gdr:7.2f}  "
                     f"{found.boost:10.2f}  {found.noise * 1e9:14.1f}  {found.dr:7.2f}  {found.note}".rstrip())
    lines += ["", f"{'row':5}  {'limit':10}  {'worst':>7}  {'corner':{width}}  verdict"]
    for row, limit, value, corner, met in verdicts(predictions):
        lines.append(f"{row:5}  {limit:10}  {value:7.2f}  {corner:{width}}  {'met' if met else 'missed'}")
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.predict",
                                     description="Predict the ripple, boost and dynamic range of out at each corner "
                                                 "from the unit OTA's measured figures.")
    parser.add_argument("figures", help="CSV with the columns " + ",".join(COLUMNS))
    args = parser.parse_args(argv)
    try:
        predictions = predict(read_figures(args.figures))
    except (FiguresError, study.StudyError, measure.TableError) as error:
        print(f"predict: error: {error}", file=sys.stderr)
        return 1
    print(report(predictions))
    return 0


if __name__ == "__main__":
    sys.exit(main())
