import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from kutla.lf7.measure import NUMBER

PORTS = ("inp", "inn", "o1", "o2", "o3", "o4")
FIGURE = re.compile(r"^\s*(c_(?!in_max_ff|out_max_ff)\w+)_ff\s*=\s*(\S+)\s*$")     # a port, not the rows c_in_max and c_out_max
ADMITTANCES = ("gm1_re", "gm1_im", "gm2_re", "gm2_im", "g_o1", "g_o2", "g_o3", "g_o4",
               "gm_low_re", "gm_low_im", "gm_high_re", "gm_high_im")
ADMITTANCE = re.compile(r"^\s*(gm(?:[12]|_low|_high)_(?:re|im)|g_o\d)_us\s*=\s*(\S+)\s*$")
TRANSCONDUCTANCES = ("gm1", "gm2", "gm_low", "gm_high")    # pair 1 alone at the ends of the control range
DATA = Path(__file__).resolve().parent / "data"


class PortError(ValueError):
    pass


def data_path(kit, netlist="extracted"):
    return DATA / (f"lf7_ota_{kit}_ports.json" if netlist == "extracted" else f"lf7_ota_{kit}_ports_{netlist}.json")


def _read_figures(path, pattern, names, unit):
    """Figures `name_unit = number` that a run log prints once each, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PortError(f"no run log at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PortError(f"can't read {path}: {error}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        match = pattern.match(line)
        if not match:
            continue
        name, field = match.groups()
        if name not in names:
            raise PortError(f"{path} line {number}: no figure {name}{unit}")
        if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
            raise PortError(f"{path} line {number}: {name}{unit} = {field!r} is not a number")
        if name in figures:
            raise PortError(f"{path} line {number}: {name}{unit} printed twice")
        figures[name] = float(field)
    missing = [name for name in names if name not in figures]
    if missing:
        raise PortError(f"{path} has no figure for {', '.join(name + unit for name in missing)}")
    return figures


def read_log(path):
    """The six port capacitances, fF, that one run of lf7_ota_tb-port printed."""
    figures = _read_figures(path, FIGURE, [f"c_{port}" for port in PORTS], "_ff")
    for port in PORTS:
        if figures[f"c_{port}"] <= 0:
            raise PortError(f"{path}: c_{port}_ff = {figures[f'c_{port}']:g} is not a capacitance")
    return {port: figures[f"c_{port}"] for port in PORTS}


def read_admittance(path):
    """Each pair's transconductance (complex) and each output terminal's conductance, uS, from one run."""
    figures = _read_figures(path, ADMITTANCE, ADMITTANCES, "_us")
    found = {name: [figures[f"{name}_re"], figures[f"{name}_im"]] for name in TRANSCONDUCTANCES}
    found.update({name: figures[name] for name in ("g_o1", "g_o2", "g_o3", "g_o4")})
    _check_admittance(path, "the run", found)
    return found


def _check_admittance(path, where, values):
    if not isinstance(values, dict) or set(values) != {*TRANSCONDUCTANCES, "g_o1", "g_o2", "g_o3", "g_o4"}:
        raise PortError(f"{path} does not hold the four transconductances and four conductances at {where}")
    for pair in TRANSCONDUCTANCES:
        value = values[pair]
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(part, (int, float)) and math.isfinite(part) for part in value)):
            raise PortError(f"{path} has {pair} = {value!r} at {where}")
        if value[0] <= 0:
            raise PortError(f"{path} has {pair} = {value!r} at {where}: its real part is not positive")
    for name in ("g_o1", "g_o2", "g_o3", "g_o4"):
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PortError(f"{path} has {name} = {value!r} at {where}, not a conductance")


def corners_of(config):
    try:
        text = Path(config).read_text()
    except FileNotFoundError:
        raise PortError(f"no configuration at {config}") from None
    try:
        names = [corner["name"] for corner in tomllib.loads(text).get("corner", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PortError(f"can't read the corners of {config}: {error}") from None
    if not names:
        raise PortError(f"{config} names no corner")
    return names


def collect(folder, corners, suffix=""):
    """Port capacitances at every corner, from the bench's run folders `<corner><suffix>/run.log`."""
    return {corner: read_log(Path(folder) / f"{corner}{suffix}" / "run.log") for corner in corners}


def collect_admittance(folder, corners, suffix=""):
    return {corner: read_admittance(Path(folder) / f"{corner}{suffix}" / "run.log") for corner in corners}


def record(kit, config, netlist, values, admittance=None):
    found = {
        "note": f"Written by python3 -m kutla.lf7.otaports from the lf7_ota_tb-port runs of {config}; not edited by hand.",
        "cell": "lf7_ota",
        "kit": kit,
        "netlist": netlist,
        "unit": "fF",
        "frequency_hz": 50e6,
        "corners": values,
    }
    if admittance is not None:
        found["admittance_unit"] = "uS; a pair's transconductance as [real, imaginary]"
        found["admittance"] = admittance
    return found


def read_record(path):
    """Port capacitances by corner from a committed record, checked."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PortError(f"no port record at {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PortError(f"can't read the port record {path}: {error}") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise PortError(f"the port record {path} holds no corners")
    for corner, values in corners.items():
        if not isinstance(values, dict) or set(values) != set(PORTS):
            raise PortError(f"the port record {path} does not hold the six ports at {corner}")
        for port, value in values.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise PortError(f"the port record {path} has {port} = {value!r} at {corner}")
    admittance = data.get("admittance")
    if admittance is not None:
        if not isinstance(admittance, dict) or set(admittance) != set(corners):
            raise PortError(f"the port record {path} does not hold admittances at the corners of its capacitances")
        for corner, values in admittance.items():
            _check_admittance(path, corner, values)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.otaports",
                                     description="Write the unit OTA's port capacitances for kutla lf7 size.")
    parser.add_argument("folder", type=Path, help="the port bench's runs, one folder a corner")
    parser.add_argument("--config", type=Path, required=True, help="the signoff configuration that ran them")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", required=True, choices=("extracted", "schematic"))
    parser.add_argument("--suffix", default="", help="after the corner in each folder's name")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        corners = corners_of(args.config)
        values = collect(args.folder, corners, args.suffix)
        admittance = collect_admittance(args.folder, corners, args.suffix)
    except PortError as error:
        print(f"otaports: error: {error}", file=sys.stderr)
        return 1
    out = args.out or data_path(args.kit, args.netlist)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record(args.kit, args.config.as_posix(), args.netlist, values, admittance), indent=2) + "\n")
    print(f"written  {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
