import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from kutla.kits import get_kit
from kutla.lf7 import cells, otaports

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lf7-sky130.limits.toml"
KIT = get_kit("sky130")
MODEL = KIT.model(cells.LEAD_KIND)
LENGTH_UM = cells.LEAD_L
WIDTHS_UM = (0.42, 0.5, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5, 1.75, 2.0)   # finger widths measured
PROBE_VOLTS = 1e-3            # drain to source, so the device reads as its small-signal resistance
LIBRARY = Path(KIT.extra["model_library"]).parent     # under $PDK_ROOT
RESULT = re.compile(r"^\s*resistance\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class LeadError(Exception):
    pass


def record_path(kit):
    return otaports.DATA / f"lf7_{kit}_lead.json"


# CORNERS

def corners(limits=LIMITS):
    """Corners of the specification, as {name: (process, vdd, temperature, res, cap)}."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LeadError(f"can't read the corners of {limits}: {error}") from None
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                     corner.get("res"), corner.get("cap"))
        except (KeyError, TypeError, ValueError):
            raise LeadError(f"{limits}: corner {corner!r} lacks a name, process, vdd or temp") from None
    if not found:
        raise LeadError(f"{limits} names no corner")
    return found


def model_lines(process, res, cap, root):
    """Model includes of one corner, the kit's combined library with its passive corner."""
    library = Path(root) / LIBRARY
    res, cap = res or "nom", cap or "nom"
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {library}/continuous/parameters_fet_{process}.spice",
             f".include {library}/continuous/parameters_res_{res}.spice",
             f".include {library}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {library}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {library}/corners/{process}.spice",
              f".include {library}/corners/{process}/specialized_cells.spice",
              f".include {library}/rescap/{rescap}.spice",
              f".include {library}/rescap/{rescap}__lin.spice"]
    return lines


# MEASUREMENT

def deck(corner, root, width):
    process, vdd, temperature, res, cap = corner
    return "\n".join([
        "* lead device: drain-source resistance at zero bias, gate on vdd",
        *model_lines(process, res, cap, root),
        f".temp {temperature:g}",
        f"vdd g 0 {vdd:g}",
        f"vd d 0 {PROBE_VOLTS:g}",
        f"xm d g 0 0 {MODEL} W={width:g} L={LENGTH_UM:g}",
        ".control",
        "op",
        f"let resistance = {PROBE_VOLTS:g} / (-i(vd))",
        "print resistance",
        ".endc",
        ".end",
        ""])


def measure(name, corner, width, root=None):
    """Ohm um of one finger of the lead device at one corner: its resistance times its width."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise LeadError("PDK_ROOT is not set, so the kit's models can't be found")
    with tempfile.TemporaryDirectory(prefix=f"lead_{name}_") as folder:
        Path(folder, "lead.sp").write_text(deck(corner, root, width))
        try:
            done = subprocess.run(["ngspice", "-b", "lead.sp"], cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
        except FileNotFoundError:
            raise LeadError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise LeadError(f"{name}: ngspice did not finish the operating point") from None
    found = RESULT.findall(done.stdout)
    if done.returncode or len(found) != 1:
        raise LeadError(f"{name}: ngspice printed no resistance (exit {done.returncode}): {done.stderr[-300:]}")
    value = float(found[0]) * width
    if not (math.isfinite(value) and value > 0):
        raise LeadError(f"{name}: resistance {value!r} is not positive")
    return value


# RECORD

def record_data(values, kit="sky130"):
    return {"note": "Written by python3 -m kutla.lf7.lead --record from ngspice operating points; not edited by hand.",
            "kit": kit, "model": MODEL, "l_um": LENGTH_UM, "unit": "ohm um, one value for each finger width",
            "widths_um": list(WIDTHS_UM), "corners": values}


def resistance(record, corner, width):
    """Ohm of a finger of the given width at one corner, interpolated in the record's widths."""
    widths, values = record["widths_um"], record["corners"][corner]
    if not widths[0] <= width <= widths[-1]:
        raise LeadError(f"a finger of {width:g} um lies outside the record's widths, {widths[0]:g} to {widths[-1]:g} um")
    for index in range(1, len(widths)):
        if width <= widths[index]:
            share = (width - widths[index - 1]) / (widths[index] - widths[index - 1])
            return (values[index - 1] + share * (values[index] - values[index - 1])) / width
    raise LeadError(f"no width of the record holds {width:g} um")


def read_record(path, names=None):
    """Resistance times width by corner from a committed record, checked against the corner names."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LeadError(f"there is no lead record {path} (python3 -m kutla.lf7.lead --record writes it)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LeadError(f"can't read the lead record {path}: {error}") from None
    values = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(values, dict) or not values:
        raise LeadError(f"the lead record {path} holds no corners")
    if data.get("l_um") != LENGTH_UM or data.get("model") != MODEL:
        raise LeadError(f"the lead record {path} is not of {MODEL} at L = {LENGTH_UM:g} um")
    widths = data.get("widths_um")
    if (not isinstance(widths, list) or len(widths) < 2 or not all(is_positive(width) for width in widths)
            or any(later <= earlier for earlier, later in zip(widths, widths[1:]))):
        raise LeadError(f"the lead record {path} has widths {widths!r}, not two or more increasing positive numbers")
    for name, value in values.items():
        if not isinstance(value, list) or len(value) != len(widths) or not all(is_positive(item) for item in value):
            raise LeadError(f"the lead record {path} has {value!r} at {name}, not a positive resistance for each width")
    missing = sorted(set(names or ()) - set(values))
    if missing:
        raise LeadError(f"the lead record {path} holds no corner {', '.join(missing)}")
    return {"widths_um": [float(width) for width in widths],
            "corners": {name: [float(item) for item in value] for name, value in values.items()}}


def is_positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.lead",
                                     description="Resistance of the lf7 lead device at every corner.")
    parser.add_argument("--record", action="store_true", help=f"write {record_path('sky130').name}")
    args = parser.parse_args(argv)
    try:
        values = {name: [round(measure(name, corner, width), 3) for width in WIDTHS_UM]
                  for name, corner in corners().items()}
    except LeadError as error:
        print(f"lead: error: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':13} " + " ".join(f"{width:7g}" for width in WIDTHS_UM) + "  um, ohm um")
    for name, value in values.items():
        print(f"{name:13} " + " ".join(f"{item:7.1f}" for item in value))
    if args.record:
        path = record_path("sky130")
        path.write_text(json.dumps(record_data(values), indent=2) + "\n")
        print(f"written {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
