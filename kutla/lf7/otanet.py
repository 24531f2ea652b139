import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "lf7_ota.sch"
XSCHEMRC = ROOT / "cells" / "xschemrc"
XSCHEM_TIMEOUT = 120    # s
TERMINALS = ("drain", "gate", "source", "bulk")
TOKEN = re.compile(r"""\s*([^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}]+)|[^\s='"{}]+)""")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple     # drain gate source bulk
    model: str
    w: float        # um
    l: float        # um
    m: int
    nf: int


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: dict   # by name, in netlist order


# PARSER

def _tokens(line, number):
    tokens, position = [], 0
    while position < len(line.rstrip()):
        match = TOKEN.match(line, position)
        if not match:
            raise ValueError(f"line {number}: can't read {line[position:].strip()!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def _number(device, key, value, number):
    if not NUMBER.fullmatch(value):
        raise ValueError(f"line {number}: {device} {key}={value} is not a plain number")
    return float(value)


def _count(device, key, value, number):
    count = _number(device, key, value, number)
    if count < 1 or count != int(count):
        raise ValueError(f"line {number}: {device} {key}={value} is not a positive whole number")
    return int(count)


def _device(line, number):
    name, *tokens = _tokens(line.lower(), number)
    positional = [token for token in tokens if "=" not in token]
    if tokens[:len(positional)] != positional:
        raise ValueError(f"line {number}: {name} has a net or model after its parameters")
    if len(positional) != len(TERMINALS) + 1:
        raise ValueError(f"line {number}: {name} has {len(positional)} nets and model, "
                         f"expected drain gate source bulk and a model")
    parameters = dict(token.split("=", 1) for token in tokens[len(positional):])
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"line {number}: {name} has no {key.upper()}")

    # xschem writes both mult and m from the kit symbol's mult
    counts = {_count(name, key, parameters[key], number) for key in ("m", "mult") if key in parameters}
    if len(counts) > 1:
        raise ValueError(f"line {number}: {name} has mult={parameters['mult']} and m={parameters['m']}")
    return Device(name=name, nets=tuple(positional[:-1]), model=positional[-1],
                  w=_number(name, "W", parameters["w"], number),
                  l=_number(name, "L", parameters["l"], number),
                  m=counts.pop() if counts else 1,
                  nf=_count(name, "nf", parameters["nf"], number) if "nf" in parameters else 1)


def logical_lines(text):
    """Joins continuation lines and drops comments; yields (first line number, text)."""
    pending = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise ValueError(f"line {number}: continuation without a line to continue")
            pending = (pending[0], pending[1] + " " + stripped[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def read_subckt(text):
    header, devices, ended = None, {}, False
    for number, line in logical_lines(text):
        keyword = line.split()[0].lower()
        if header is None or ended:
            if keyword == ".subckt":
                if header is not None:
                    raise ValueError(f"line {number}: a second .subckt")
                fields = line.lower().split()
                if len(fields) < 2 or any("=" in field for field in fields):
                    raise ValueError(f"line {number}: can't read the .subckt line")
                header = (fields[1], tuple(fields[2:]))
            continue
        if keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            device = _device(line, number)
            if device.name in devices:
                raise ValueError(f"line {number}: {device.name} appears twice")
            devices[device.name] = device
        else:
            raise ValueError(f"line {number}: {line.split()[0]} is not a subcircuit device line")
    if header is None:
        raise ValueError("no .subckt line")
    if not ended:
        raise ValueError(f"no .ends after .subckt {header[0]}")
    return Subckt(name=header[0], ports=header[1], devices=devices)


def read_devices(text):
    return read_subckt(text).devices


# COMPARISON

def compare(netlist_text, reference_text):
    netlist, reference = read_subckt(netlist_text), read_subckt(reference_text)
    differences = []
    if netlist.name != reference.name:
        differences.append(f"subcircuit {netlist.name}, reference {reference.name}")
    if netlist.ports != reference.ports:
        differences.append(f"ports {' '.join(netlist.ports)}, reference {' '.join(reference.ports)}")

    for name in reference.devices:
        if name not in netlist.devices:
            differences.append(f"{name}: missing from the netlist")
    for name in netlist.devices:
        if name not in reference.devices:
            differences.append(f"{name}: not in the reference")

    for name, want in reference.devices.items():
        got = netlist.devices.get(name)
        if got is None:
            continue
        for terminal, net, reference_net in zip(TERMINALS, got.nets, want.nets):
            if net != reference_net:
                differences.append(f"{name}: {terminal} {net}, reference {reference_net}")
        if got.model != want.model:
            differences.append(f"{name}: model {got.model}, reference {want.model}")
        for label, value, reference_value in (("W", got.w, want.w), ("L", got.l, want.l)):
            if not math.isclose(value, reference_value, rel_tol=1e-9):
                differences.append(f"{name}: {label}={value:g}, reference {reference_value:g}")
        for label, value, reference_value in (("m", got.m, want.m), ("nf", got.nf, want.nf)):
            if value != reference_value:
                differences.append(f"{name}: {label}={value}, reference {reference_value}")
    return differences


# XSCHEM NETLIST

def check_netlist(text, cell):
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", text, re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"the netlist has no .subckt {cell} line")
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"the netlist lacks symbols: {'; '.join(missing)}")


def netlist(schematic, out_dir):
    schematic, out_dir = Path(schematic).resolve(), Path(out_dir)
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{schematic.stem}.spice"

    # A netlist left over from an earlier run must not pass for this one.
    target.unlink(missing_ok=True)
    command = ["xschem", "--rcfile", str(XSCHEMRC), "-n", "-s", "-q", "-x", "-r",
               "-o", str(out_dir.resolve()), "-N", target.name, str(schematic)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not finish {schematic.name} in {XSCHEM_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if line.startswith("Error") or "Symbol not found" in line]
    if result.returncode != 0 or errors:
        raise NetlistError(f"xschem failed on {schematic.name} (exit status {result.returncode}):\n"
                           + "\n".join(dict.fromkeys(errors) or log.splitlines()[-10:]))
    if not target.is_file():
        raise NetlistError(f"xschem wrote no {target}")
    check_netlist(target.read_text(), schematic.stem)
    return target


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.otanet",
                                     description="Netlist an xschem schematic as a subcircuit.")
    parser.add_argument("schematic", nargs="?", default=str(SCHEMATIC))
    parser.add_argument("--out", default="build/cells", help="folder of the netlist")
    args = parser.parse_args(argv)
    try:
        target = netlist(args.schematic, args.out)
        devices = read_devices(target.read_text())
    except (NetlistError, ValueError, OSError) as error:
        print(f"otanet: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target} ({len(devices)} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
