import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kutla.kits import KitError
from kutla.prim.caparray import weights_from_text as parse_weights

# The extracted arrays carry no wire resistance. At 1 MHz the few ohms or less that a kit's
# MIM model may put in series would not show either, since even 50 pF is 3 kohm there.
FREQUENCY = 1e6
BOTTOM = "bot"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# INPUTS

def weights_from_text(text):
    try:
        weights = parse_weights(text)
    except KitError as error:
        raise BenchError(str(error)) from None
    if any(not math.isfinite(weight) or weight < 1 for weight in weights):
        raise BenchError(f"--weights must be numbers of at least 1, not '{text}'")
    return weights


def subckt_ports(netlist, cell):
    """Port names of `cell` in a SPICE file, with continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"can't read the netlist {netlist}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{netlist} holds no .subckt {cell}")


def top_plates(ports, weights, cell):
    expected = [f"c{index + 1}" for index in range(len(weights))] + [BOTTOM]
    if ports != expected:
        raise BenchError(f"{cell} has ports {' '.join(ports)}, but {len(weights)} weights need {' '.join(expected)}")
    return expected[:-1]


def printed_values(path, plates):
    try:
        values = json.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"can't read the printed values {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    if not isinstance(values, dict) or sorted(values) != sorted(plates):
        raise BenchError(f"{path} must give a value for exactly {' '.join(plates)}")
    for plate in plates:
        value = values[plate]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path} gives {plate} the value {value!r}, not a capacitance in fF")
    return {plate: float(values[plate]) for plate in plates}


# DECK

def deck(cell, plates, header, netlist):
    lines = [f"* caparray value bench: {cell}, each top plate driven at {FREQUENCY:g} Hz, all other ports grounded",
             f".include {header}",
             f".include {netlist}"]
    for index, driven in enumerate(plates, start=1):
        nets = [f"drive{index}" if plate == driven else "0" for plate in plates] + ["0"]
        lines.append(f"xarray{index} {' '.join(nets)} {cell}")
        lines.append(f"vdrive{index} drive{index} 0 dc 0 ac 1")
    lines += [".control",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(1, len(plates) + 1):
        lines.append(f"let cap{index} = -imag(i(vdrive{index})) / (2 * pi * {FREQUENCY:g}) * 1e15")
        lines.append(f"print cap{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_values(log, plates):
    """Capacitance in fF of every top plate, from the ngspice log."""
    found = {}
    for line in log.splitlines():
        # ngspice skips a netlist line it can't read with no more than a warning
        if re.match(r"^\s*(warning|error)\b", line, re.IGNORECASE):
            raise BenchError(f"ngspice printed '{line.strip()}'")
        match = re.match(r"^\s*cap(\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        index = int(match.group(1))
        if not re.fullmatch(NUMBER, match.group(2)):
            raise BenchError(f"ngspice printed '{line.strip()}', which is not a number")
        if index in found:
            raise BenchError(f"ngspice printed cap{index} twice")
        found[index] = float(match.group(2))
        if found[index] <= 0:
            raise BenchError(f"ngspice measured cap{index} = {match.group(2)} fF, not a capacitance")
    missing = [f"cap{index}" for index in range(1, len(plates) + 1) if index not in found]
    if missing:
        raise BenchError(f"ngspice printed no {' '.join(missing)}")
    return {plate: found[index] for index, plate in enumerate(plates, start=1)}


# FIGURES

def value_errors(measured, printed):
    return {plate: 100 * (measured[plate] - printed[plate]) / printed[plate] for plate in printed}


def worst_ratio_error(measured, weights, plates):
    """Largest error in percent of C_i / C_j against w_i / w_j over every pair; None for one capacitor."""
    worst = None
    for first in range(len(plates)):
        for second in range(first + 1, len(plates)):
            ratio = measured[plates[first]] / measured[plates[second]]
            error = 100 * (ratio / (weights[first] / weights[second]) - 1)
            if worst is None or abs(error) > worst:
                worst = abs(error)
    return worst


def figures(measured, printed, weights, plates):
    lines = []
    errors = value_errors(measured, printed)
    for plate in plates:
        lines.append(f"{plate}_ff = {measured[plate]:.4f}")
        lines.append(f"{plate}_printed_ff = {printed[plate]:.4f}")
        lines.append(f"{plate}_err_pct = {errors[plate]:.4f}")
    lines.append(f"worst_err_pct = {max(abs(error) for error in errors.values()):.4f}")
    ratio = worst_ratio_error(measured, weights, plates)
    if ratio is not None:
        lines.append(f"worst_ratio_err_pct = {ratio:.4f}")
    return lines


# RUN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; this bench runs under signoff")
    return value


def run(cell, weights, values_path):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    plates = top_plates(subckt_ports(netlist, cell), weights, cell)
    printed = printed_values(values_path, plates)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(cell, plates, header, netlist))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise BenchError(f"can't run ngspice: {error.strerror}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with status {result.returncode}; see {folder / 'run.log'}")
    return figures(measured_values(log, plates), printed, weights, plates)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measured value and ratio of every capacitor of an extracted array.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--weights", required=True, help="weights in port order, such as 3,11,16")
    parser.add_argument("--values", required=True, help="the array's printed values (CELL.values.json)")
    args = parser.parse_args(argv)
    try:
        weights = weights_from_text(args.weights)
        lines = run(args.cell, weights, args.values)
    except BenchError as error:
        print(f"caparray_value: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
