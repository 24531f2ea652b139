import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

MIN_ROWS = 10
DC_RATIO = 100          # first frequency at most fc/100
BAND = (1 / 5, 1.5)     # ripple band, times fc
MIN_BAND_POINTS = 20
HALF_POWER_DB = 10 * math.log10(2)     # fc level below the first row's gain, 3.0103 dB
EARLY = (5e-9, 45e-9)   # s, out's swing while the pulse into n1 lasts and just after
LATE = (105e-9, 145e-9) # s, the same 100 ns later
MIN_WINDOW_POINTS = 50
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_NAME = re.compile(r"[A-Za-z_]\w*")
SCALES = {"frequency": "AC", "time": "transient"}   # first column, and the analysis that writes it


class TableError(Exception):
    pass


class Table:
    def __init__(self, path, axis, vectors, scale="frequency"):
        self.path = path
        self.axis = axis
        self.scale = scale
        self.vectors = vectors

    @property
    def frequency(self):
        return self.axis

    @property
    def time(self):
        return self.axis

    def vector(self, name):
        if name not in self.vectors:
            raise TableError(f"{self.path} has no vector {name} (it has {', '.join(self.vectors)})")
        return self.vectors[name]


# TABLE

def _columns(path, names, scale="frequency"):
    """Column indices of each vector. A name given twice in a row is complex (real, imaginary), once is real."""
    if not names or names[0] != scale:
        raise TableError(f"{path}: the header does not start with {scale}")
    columns, index = {}, 1
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if name in columns or name == scale:
            raise TableError(f"{path}: the header names {name} other than once or twice in a row")
        columns[name] = list(range(index, index + width))
        index += width
    if not columns:
        raise TableError(f"{path}: the header names no vector")
    return columns


def read_table(path, scale="frequency"):
    """A table over frequency (positive) or over time (from zero up), increasing in either case."""
    if scale not in SCALES:
        raise ValueError(f"scale is one of {', '.join(SCALES)}, not {scale!r}")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"no {SCALES[scale]} table at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"can't read {path}: {error}") from None
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise TableError(f"{path} is empty")

    names = numbered[0][1]
    columns = _columns(path, names, scale)
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise TableError(f"{path} line {number} has {len(fields)} fields, the header {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise TableError(f"{path} line {number}: {field!r} is not a number")
        row = [float(field) for field in fields]
        if not np.all(np.isfinite(row)):
            raise TableError(f"{path} line {number} holds a value out of range")
        if scale == "frequency" and row[0] <= 0:
            raise TableError(f"{path} line {number}: frequency {fields[0]} is not positive")
        if row[0] < 0:
            raise TableError(f"{path} line {number}: {scale} {fields[0]} is negative")
        if rows and row[0] <= rows[-1][0]:
            raise TableError(f"{path} line {number}: {scale} {fields[0]} does not increase")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise TableError(f"{path} has {len(rows)} rows, fewer than {MIN_ROWS}")

    data = np.array(rows)
    vectors = {}
    for name, (first, *second) in columns.items():
        vectors[name] = data[:, first] + 1j * (data[:, second[0]] if second else 0)
    return Table(path, data[:, 0], vectors, scale)


# FIGURES

def _gain_db(table, name):
    magnitude = np.abs(table.vector(name))
    if np.any(magnitude == 0):
        frequency = table.frequency[np.argmax(magnitude == 0)]
        raise TableError(f"{table.path}: {name} is zero at {frequency:g} Hz")
    return 20 * np.log10(magnitude)


def _require_dc(table, fc):
    if table.frequency[0] > fc / DC_RATIO:
        raise TableError(f"{table.path} starts at {table.frequency[0]:g} Hz, above fc/{DC_RATIO} "
                         f"({fc / DC_RATIO:g} Hz), so its first row does not stand for dc")


def fc_hz(table, vector="lp"):
    gain = _gain_db(table, vector)
    target = gain[0] - HALF_POWER_DB
    below = np.flatnonzero(gain <= target)
    if not below.size:
        raise TableError(f"{table.path}: {vector} never falls {HALF_POWER_DB:.4f} dB below its gain "
                         f"at {table.frequency[0]:g} Hz")

    # first downward crossing
    index = below[0]
    span = np.log(table.frequency[index - 1: index + 1])
    share = (target - gain[index - 1]) / (gain[index] - gain[index - 1])
    fc = float(np.exp(span[0] + share * (span[1] - span[0])))
    _require_dc(table, fc)
    return fc


def group_delay(frequency, values):
    # The phase must move less than pi from row to row, or it unwraps wrongly and the delay there is wrong.
    phase = np.unwrap(np.angle(values))
    return -np.gradient(phase, 2 * np.pi * np.asarray(frequency), edge_order=2)


def gdr_pct(table, vector="out", fc=None):
    if fc is None:
        fc = fc_hz(table, "lp")
    low, high = BAND[0] * fc, BAND[1] * fc
    frequency = table.frequency
    if not frequency[0] < low:
        raise TableError(f"{table.path} starts at {frequency[0]:g} Hz, not below fc/5 ({low:g} Hz)")
    if not frequency[-1] > high:
        raise TableError(f"{table.path} ends at {frequency[-1]:g} Hz, not above 1.5 fc ({high:g} Hz)")
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise TableError(f"{table.path} has {np.count_nonzero(inside)} points from fc/5 to 1.5 fc, "
                         f"fewer than {MIN_BAND_POINTS}")

    delay = group_delay(frequency, table.vector(vector))
    edges = np.interp([low, high], frequency, delay)
    band = np.concatenate(([low], frequency[inside], [high]))
    delay = np.concatenate(([edges[0]], delay[inside], [edges[1]]))
    mean = np.trapezoid(delay, band) / (high - low)
    if not mean > 0:
        raise TableError(f"{table.path}: the mean group delay of {vector} from fc/5 to 1.5 fc is not positive")
    return float((delay.max() - delay.min()) / mean * 100)


def boost_db(table, vector="out", fc=None):
    if fc is None:
        fc = fc_hz(table, "lp")
    _require_dc(table, fc)
    if fc > table.frequency[-1]:
        raise TableError(f"{table.path} ends at {table.frequency[-1]:g} Hz, below fc ({fc:g} Hz)")
    gain = _gain_db(table, vector)
    at_fc = np.interp(np.log(fc), np.log(table.frequency), gain)
    return float(at_fc - gain[0])


def span_pct(fc_low, fc_high, target=50e6):
    """The smaller of fc_high / target - 1 and 1 - fc_low / target, in %."""
    if not fc_low < fc_high:
        raise TableError(f"fc at the lowest control current ({fc_low / 1e6:g} MHz) is not below the one at the "
                         f"highest ({fc_high / 1e6:g} MHz)")
    return 100 * min(fc_high / target - 1, 1 - fc_low / target)


def _swing(table, values, window):
    """Peak-to-peak of values over the rows inside window, both ends included."""
    inside = (table.time >= window[0]) & (table.time <= window[1])
    count = np.count_nonzero(inside)
    if count < MIN_WINDOW_POINTS:
        raise TableError(f"{table.path} has {count} points from {window[0] * 1e9:g} to {window[1] * 1e9:g} ns, "
                         f"fewer than {MIN_WINDOW_POINTS}")
    return float(np.ptp(values[inside]))


def ring_pct(table, vector="out"):
    """Peak-to-peak of a transient's vector in LATE over its peak-to-peak in EARLY, in %."""
    if table.time[0] > EARLY[0]:
        raise TableError(f"{table.path} starts at {table.time[0] * 1e9:g} ns, after {EARLY[0] * 1e9:g} ns")
    if table.time[-1] < LATE[1]:
        raise TableError(f"{table.path} ends at {table.time[-1] * 1e9:g} ns, before {LATE[1] * 1e9:g} ns")
    values = table.vector(vector)
    if np.any(values.imag != 0):
        raise TableError(f"{table.path}: {vector} is complex, not a transient's real vector")
    values = values.real
    early = _swing(table, values, EARLY)
    late = _swing(table, values, LATE)
    if early == 0:
        raise TableError(f"{table.path}: {vector} does not move from {EARLY[0] * 1e9:g} to {EARLY[1] * 1e9:g} ns")
    return 100 * late / early


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.measure",
                                     description="Print lf7 figures from ngspice wrdata AC or transient tables.")
    parser.add_argument("kind", choices=("fc", "gd", "boost", "span", "pulse"),
                        help="fc of lp; or fc with the group-delay ripple or the boost of out; or fc of lp at "
                             "the lowest (file) and the highest (--high) control current with the tuning span; "
                             "or the ringing of out after a pulse at the lowest (file), the middle (--mid) and "
                             "the highest (--high) control current, from transient tables")
    parser.add_argument("file")
    parser.add_argument("--name", default="fc_mhz", help="name of the fc figure, kind fc only")
    parser.add_argument("--high", help="table at the highest control current, kinds span and pulse only")
    parser.add_argument("--mid", help="table at the control current nearest 50 MHz, kind pulse only")
    args = parser.parse_args(argv)
    if args.name != "fc_mhz" and args.kind != "fc":
        parser.error("--name applies to kind fc only")
    if (args.high is None) == (args.kind in ("span", "pulse")):
        parser.error("--high is needed by kinds span and pulse and by no other")
    if (args.mid is None) == (args.kind == "pulse"):
        parser.error("--mid is needed by kind pulse and by no other")
    if not FIGURE_NAME.fullmatch(args.name):
        parser.error(f"{args.name!r} is not a figure name")

    if args.kind == "span":
        return span_main(args.file, args.high)
    if args.kind == "pulse":
        return pulse_main(args.file, args.mid, args.high)
    try:
        table = read_table(args.file)
        fc = fc_hz(table, "lp")
        figures = {args.name: fc / 1e6}
        if args.kind == "gd":
            figures["gdr_pct"] = gdr_pct(table, "out", fc)
        elif args.kind == "boost":
            figures["boost_db"] = boost_db(table, "out", fc)
    except TableError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def span_main(low_path, high_path):
    """fc at each end of the control range, each printed where it can be read, and the span where both can.

    A table that can't be read prints an error and leaves its figure out, so that the row
    that needs it fails as not measured while the other end is still judged. The exit
    status is 1 when neither end can be read.
    """
    found = {}
    for name, path in (("fc_low_mhz", low_path), ("fc_high_mhz", high_path)):
        try:
            found[name] = fc_hz(read_table(path), "lp")
        except TableError as error:
            print(f"measure: error: {error}", file=sys.stderr)
    figures = {name: value / 1e6 for name, value in found.items()}
    if len(found) == 2:
        try:
            figures["span_pct"] = span_pct(found["fc_low_mhz"], found["fc_high_mhz"])
        except TableError as error:
            print(f"measure: error: {error}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if found else 1


def pulse_main(low_path, mid_path, high_path):
    """The ringing at each control current, and the greatest, or no figure at all.

    Every table is read, and each that can't be measured prints an error; then nothing is
    printed on stdout and the exit status is 1, because the row is judged on the greatest.
    """
    figures, failed = {}, False
    for name, path in (("ring_low_pct", low_path), ("ring_mid_pct", mid_path), ("ring_high_pct", high_path)):
        try:
            figures[name] = ring_pct(read_table(path, scale="time"), "out")
        except TableError as error:
            print(f"measure: error: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    figures["ring_pct"] = max(figures.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
