import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from kutla.lf7.measure import FIGURE_NAME, NUMBER, TableError, read_table

BOLTZMANN = 1.380649e-23    # J/K
ZERO_CELSIUS = 273.15       # K
GRID_TOLERANCE = 1e-6       # of the end time
COUNT_TOLERANCE = 1e-6      # relative, on samples per period and periods held
LEAK_TOLERANCE = 1e-3       # steps
MIN_PERIODS = 4
MIN_SAMPLES = 32            # per period
MIN_BAND_ROWS = 10
SPREAD_HEADER = "row,where,value,unit,netlist"


def _real(table, name):
    values = table.vector(name)
    if np.any(values.imag != 0):
        raise TableError(f"{table.path}: {name} is complex, a real vector is expected")
    return values.real


def _require_inside(table, what, frequency):
    low, high = table.frequency[0], table.frequency[-1]
    if not low <= frequency <= high:
        raise TableError(f"{table.path}: the {what} {frequency:g} Hz lies outside the table ({low:g} to {high:g} Hz)")


# DISTORTION

def thd_pct(table, frequency, harmonics=9):
    if not (math.isfinite(frequency) and frequency > 0):
        raise TableError(f"the tone frequency {frequency:g} Hz is not positive")
    if harmonics < 3:
        raise TableError(f"harmonics {harmonics} leaves out the third")
    time, out = table.time, _real(table, "out")

    # wrdata prints nine significant digits, so in a long table two neighbouring times can differ from the
    # step by 1e-5 of it. Each time is compared with the straight grid instead, within 1e-6 of the end time.
    step = (time[-1] - time[0]) / (len(time) - 1)
    offset = np.abs(time - (time[0] + step * np.arange(len(time))))
    worst = np.argmax(offset)
    if offset[worst] > GRID_TOLERANCE * time[-1]:
        raise TableError(f"{table.path}: the time step is not uniform, time {time[worst]:g} s lies "
                         f"{offset[worst] / step:.3g} steps off the grid of {step:g} s")

    # samples and periods
    per_period = 1 / (frequency * step)
    if harmonics * frequency > (1 + COUNT_TOLERANCE) / (2 * step):
        raise TableError(f"{table.path}: the step {step:g} s is too coarse for harmonic {harmonics} "
                         f"({harmonics * frequency:g} Hz is above half the sample rate)")
    if per_period < MIN_SAMPLES * (1 - COUNT_TOLERANCE):
        raise TableError(f"{table.path} has {per_period:.6g} samples per period of {frequency:g} Hz, "
                         f"fewer than {MIN_SAMPLES}")
    held = (time[-1] - time[0]) * frequency
    periods = math.floor(held * (1 + COUNT_TOLERANCE))
    if periods < MIN_PERIODS:
        raise TableError(f"{table.path} holds {held:.6g} periods of {frequency:g} Hz, fewer than {MIN_PERIODS}")

    # A window that is not a whole number of steps spreads the fundamental into the harmonic bins.
    samples = round(periods * per_period)
    if abs(samples - periods * per_period) > LEAK_TOLERANCE:
        raise TableError(f"{table.path}: {periods} periods of {frequency:g} Hz span {periods * per_period:.6f} "
                         f"steps, not a whole number, so the harmonics would leak")

    # coherent bins
    spectrum = np.fft.rfft(out[-samples:])
    amplitude = 2 / samples * np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    fundamental = amplitude[0]
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise TableError(f"{table.path}: out has no fundamental at {frequency:g} Hz")
    return {
        "thd_pct": float(100 * np.sqrt(np.sum(amplitude[1:] ** 2)) / fundamental),
        "h2_pct": float(100 * amplitude[1] / fundamental),
        "h3_pct": float(100 * amplitude[2] / fundamental),
        "fund_ua": float(fundamental * 1e6),
    }


# NOISE

def table_gm(table):
    """The bench's gm, written beside the noise as a constant column gm."""
    column = _real(table, "gm")
    if not np.all(column == column[0]):
        raise TableError(f"{table.path}: the gm column is not constant")
    return float(column[0])


def noise_factor(table, temp, gm=None, spot=10e6, band=(1e5, 5e7)):
    if gm is None:
        gm = table_gm(table)
    if not (math.isfinite(gm) and gm > 0):
        raise TableError(f"gm {gm:g} S is not positive")
    if not (math.isfinite(temp) and temp > -ZERO_CELSIUS):
        raise TableError(f"the temperature {temp:g} degC is not above absolute zero")
    frequency, density = table.frequency, _real(table, "onoise")
    if np.any(density <= 0):
        index = np.argmax(density <= 0)
        raise TableError(f"{table.path}: onoise is {density[index]:g} at {frequency[index]:g} Hz, not positive")
    psd = density ** 2
    thermal = 4 * BOLTZMANN * (temp + ZERO_CELSIUS) * gm

    # spot
    _require_inside(table, "spot frequency", spot)
    f_spot = np.interp(np.log(spot), np.log(frequency), psd / thermal)

    # band
    low, high = band
    if not low < high:
        raise TableError(f"the band {low:g} to {high:g} Hz is empty")
    _require_inside(table, "band edge", low)
    _require_inside(table, "band edge", high)
    rows = np.count_nonzero((frequency >= low) & (frequency <= high))
    if rows < MIN_BAND_ROWS:
        raise TableError(f"{table.path} has {rows} rows from {low:g} to {high:g} Hz, fewer than {MIN_BAND_ROWS}")
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, psd)
    power = np.trapezoid(np.concatenate(([edges[0]], psd[inside], [edges[1]])),
                         np.concatenate(([low], frequency[inside], [high])))
    return {
        "f_spot": float(f_spot),
        "f_band": float(power / (high - low) / thermal),
        "inoise_band_na": float(np.sqrt(power) * 1e9),
    }


# INTEGRATOR PHASE

def phase_error(table, frequency):
    _require_inside(table, "frequency", frequency)
    values = table.vector("h")
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise TableError(f"{table.path}: h is zero at {table.frequency[np.argmax(magnitude == 0)]:g} Hz")
    log_frequency = np.log(table.frequency)

    # wrapped into (-180, 180]
    phase = np.interp(np.log(frequency), log_frequency, np.degrees(np.unwrap(np.angle(values))))
    error = 180 - (90 - phase) % 360

    # first fall through unity
    gain = np.log(magnitude)
    falls = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if not falls.size:
        raise TableError(f"{table.path}: |h| never falls through 1")
    index = falls[0] + 1
    share = gain[index - 1] / (gain[index - 1] - gain[index])
    span = log_frequency[index - 1: index + 1]
    unity = np.exp(span[0] + share * (span[1] - span[0]))
    return {"phase_err_deg": float(error), "fu_mhz": float(unity / 1e6)}


def _lines(path, what):
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"can't read {path}: {error}") from None


# LEAST OF A GROUP

def least(path, prefix):
    stem = prefix.rstrip("_")
    if not FIGURE_NAME.fullmatch(stem):
        raise TableError(f"the prefix {prefix!r} gives no figure name")
    path = Path(path)
    lines = _lines(path, "run log")
    if not any(line.strip() for line in lines):
        raise TableError(f"{path} is empty")

    # Anything after the number is left alone, because the log lines of .meas can carry at= and the like.
    pattern = re.compile(rf"\s*({re.escape(prefix)}\w+)\s*=\s*(\S*)")
    figures = {}
    for number, line in enumerate(lines, 1):
        match = pattern.match(line)
        if not match:
            continue
        name, field = match.groups()
        if not NUMBER.fullmatch(field):
            raise TableError(f"{path} line {number}: {name} = {field!r} is not a number")
        value = float(field)
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {name} = {field} is out of range")
        if figures.get(name, value) != value:
            raise TableError(f"{path} line {number}: {name} = {field}, and {figures[name]:g} earlier")
        figures[name] = value
    if len(figures) < 2:
        raise TableError(f"{path} has {len(figures)} figures named {prefix}..., fewer than 2")
    return {f"{stem}_min": min(figures.values())}


# SATURATION MARGIN

SHOW_FIELDS = ("vds", "vdsat", "vgs", "w", "m")
SHORTED_V = 1e-3            # |vds| and |vgs| of a shorted dummy, V
TRIODE_VDS = 10e-3          # quiescent |vds| under which a conducting device is taken as triode, V
TRIODE_VGS = 0.3            # least |vgs| of such a device, V
TRIODE_TOLERANCE = 0.01     # relative, on the total width of the triode devices


def read_show(path, prefix):
    """Instance figures of every MOS whose name starts with `prefix`, from ngspice's `show m : ...`."""
    path = Path(path)
    lines = _lines(path, "device table")

    devices = {}
    names = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("BSIM") or fields[0] == "model":
            continue
        if fields[0] == "device":
            names = fields[1:]
            for name in names:
                if name in devices:
                    raise TableError(f"{path} line {number}: device {name} appears twice")
                devices[name] = {}
            continue
        if names is None:
            raise TableError(f"{path} line {number}: a figure row before any device row")
        key, values = fields[0], fields[1:]
        if len(values) != len(names):
            raise TableError(f"{path} line {number}: {len(values)} values of {key} for {len(names)} devices")
        for name, field in zip(names, values):
            if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise TableError(f"{path} line {number}: {key} of {name} is {field!r}, not a number")
            devices[name][key] = float(field)

    chosen = {}
    for name, figures in devices.items():
        if not name.startswith(prefix):
            continue
        missing = [key for key in SHOW_FIELDS if key not in figures]
        if missing:
            raise TableError(f"{path}: device {name} has no {', '.join(missing)}")
        chosen[name[len(prefix):].split(".")[0]] = figures
    if not chosen:
        raise TableError(f"{path} holds no device under {prefix}")
    return chosen


def saturation(quiet_path, peak_paths, triode_width, prefix="m.xdut."):
    """Least |vds| - |vdsat| in mV over the quiescent point and the peaks.

    Shorted dummies, and the triode devices (conducting with almost no |vds| at the
    quiescent point), are left out; the triode devices' total width, in um, must
    equal `triode_width`, so that nothing else is left out unnoticed.
    """
    quiet = read_show(quiet_path, prefix)
    points = [quiet] + [read_show(path, prefix) for path in peak_paths]
    for path, point in zip(peak_paths, points[1:]):
        if set(point) != set(quiet):
            odd = sorted(set(point) ^ set(quiet))
            raise TableError(f"{path}: devices differ from the quiescent point's ({', '.join(odd[:4])})")

    judged, width = [], 0.0
    for name, figures in quiet.items():
        vds, vgs = abs(figures["vds"]), abs(figures["vgs"])
        if vds < SHORTED_V and vgs < SHORTED_V:
            continue
        if vds < TRIODE_VDS and vgs >= TRIODE_VGS:
            width += figures["w"] * figures["m"] * 1e6
            continue
        judged.append(name)
    if abs(width - triode_width) > TRIODE_TOLERANCE * triode_width:
        raise TableError(f"{quiet_path}: the triode devices are {width:.4g} um wide in total, not {triode_width:g} um")
    if not judged:
        raise TableError(f"{quiet_path}: no device is left to judge")
    margins = [(abs(point[name]["vds"]) - abs(point[name]["vdsat"])) * 1e3 for point in points for name in judged]
    return {"sat_min": min(margins), "sat_devices": len(judged), "triode_w_um": width}


# SPREAD OVER CORNERS

def spread(path, row, corners, around, relative=False):
    """Least and greatest of one signoff row over the named corners, from the row's
    values.csv, and its greatest distance from the value at the corner `around`, in the
    row's unit or, with `relative`, in percent of that value."""
    path = Path(path)
    lines = _lines(path, "values table")
    if not lines or lines[0].strip() != SPREAD_HEADER:
        raise TableError(f"{path}: the first line is not {SPREAD_HEADER!r}")
    if around not in corners:
        raise TableError(f"the reference corner {around} is not among the corners")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 5:
            raise TableError(f"{path} line {number}: {len(fields)} fields, not 5")
        name, where, field = fields[:3]
        if name != row or where not in corners:
            continue
        if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
            raise TableError(f"{path} line {number}: {row} at {where} = {field!r} is not a number")
        if where in values:
            raise TableError(f"{path} line {number}: {row} at {where} appears twice")
        values[where] = float(field)
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise TableError(f"{path}: no value of {row} at {', '.join(missing)}")
    centre = values[around]
    if relative and centre == 0:
        raise TableError(f"{path}: {row} is zero at {around}, so a relative spread has no meaning")
    distances = [abs(value - centre) / (abs(centre) / 100 if relative else 1) for value in values.values()]
    return {f"{row}_least": min(values.values()), f"{row}_greatest": max(values.values()), f"{row}_spread": max(distances)}


def pending_keys(path):
    return {line.split()[0] for line in _lines(Path(path), "pending list") if line.strip() and not line.startswith("#")}


def spread_verdict(figures, row, limit, listed):
    """Exit status of the spread check: a miss passes only while its pending row stands,
    and a pending row under a spread that is met must go, as signoff treats its own rows."""
    missed = figures[f"{row}_spread"] > limit
    if missed and not listed:
        return 1, f"{row} spread {figures[f'{row}_spread']:.6g} is more than {limit:g} and no pending row lists it"
    if not missed and listed:
        return 1, f"{row} spread {figures[f'{row}_spread']:.6g} is within {limit:g}: remove its pending row"
    return 0, f"{row} spread {figures[f'{row}_spread']:.6g}, limit {limit:g}: {'missed, listed' if missed else 'met'}"


# COMMAND LINE

def _band(text):
    try:
        low, high = (float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not low,high in Hz") from None
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.otameasure",
                                     description="Print unit OTA figures from the output of an ngspice bench.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    thd = kinds.add_parser("thd", help="harmonics of out from a wrdata transient table")
    thd.add_argument("file")
    thd.add_argument("--frequency", type=float, required=True, help="tone frequency, Hz")
    thd.add_argument("--harmonics", type=int, default=9, help="highest harmonic summed")

    noise = kinds.add_parser("noise", help="noise factor from a wrdata table of onoise")
    noise.add_argument("file")
    noise.add_argument("--temp", type=float, required=True, help="degC")
    noise.add_argument("--gm", type=float, help="S; by default the table's gm column")
    noise.add_argument("--spot", type=float, default=10e6, help="Hz")
    noise.add_argument("--band", type=_band, default=(1e5, 5e7), help="low,high in Hz")

    phase = kinds.add_parser("phase", help="phase error and unity-gain frequency of the integrator h")
    phase.add_argument("file")
    phase.add_argument("--frequency", type=float, required=True, help="Hz")

    sat = kinds.add_parser("saturation", help="least saturation margin from ngspice device tables")
    sat.add_argument("quiet", help="show table at the quiescent point")
    sat.add_argument("peaks", nargs="+", help="show tables at the swing peaks")
    sat.add_argument("--triode-width", type=float, required=True, help="total width of the triode devices, um")
    sat.add_argument("--prefix", default="m.xdut.")

    spreads = kinds.add_parser("spread", help="spread of a signoff row over corners, from spec/values.csv")
    spreads.add_argument("file")
    spreads.add_argument("--row", required=True)
    spreads.add_argument("--max", type=float, required=True, help="greatest spread allowed")
    spreads.add_argument("--corners", required=True, help="comma-separated corner names")
    spreads.add_argument("--around", required=True, help="the corner whose value the others are measured from")
    spreads.add_argument("--relative", action="store_true", help="distances in percent of that value")
    spreads.add_argument("--pending", required=True, help="the pending list")
    spreads.add_argument("--key", required=True, help="the pending row that lists a miss")

    group = kinds.add_parser("least", help="least of the figures in a run log whose names start with a prefix")
    group.add_argument("file")
    group.add_argument("--prefix", required=True)
    args = parser.parse_args(argv)

    try:
        if args.kind == "thd":
            figures = thd_pct(read_table(args.file, scale="time"), args.frequency, args.harmonics)
        elif args.kind == "noise":
            figures = noise_factor(read_table(args.file), args.temp, args.gm, args.spot, args.band)
        elif args.kind == "phase":
            figures = phase_error(read_table(args.file), args.frequency)
        elif args.kind == "saturation":
            figures = saturation(args.quiet, args.peaks, args.triode_width, args.prefix)
        elif args.kind == "spread":
            corners = [corner for corner in args.corners.split(",") if corner]
            if len(corners) < 2:
                raise TableError("a spread needs at least two corners")
            figures = spread(args.file, args.row, corners, args.around, args.relative)
            status, line = spread_verdict(figures, args.row, args.max, args.key in pending_keys(args.pending))
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            print(line)
            return status
        else:
            figures = least(args.file, args.prefix)
    except TableError as error:
        print(f"otameasure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
