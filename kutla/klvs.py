import os
import re
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from kutla.celllist import InputError, Usage, cell_paths
from kutla.kits import get_kit

KIT = get_kit("sg13g2")
DECK = Path(KIT.signoff_name) / "libs.tech/klayout/tech/lvs/run_lvs.py"     # under $PDK_ROOT
RUN_ROOT = Path("build/klvs")
TIME_LIMIT = 300        # seconds for one cell; a cell takes about four
WORKERS = 4

# Verdict lines that the deck writes to its log
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

# Element letter and terminal count of every model the conversion knows (PREFIX_MAP of the deck's globals)
ELEMENTS = {
    "sg13_lv_nmos": ("M", 4),
    "sg13_lv_pmos": ("M", 4),
    "sg13_hv_nmos": ("M", 4),
    "sg13_hv_pmos": ("M", 4),
    "cap_cmim": ("C", 2),
}
LENGTH = re.compile(r"^\d+(\.\d+)?([eE][-+]?\d+)?u$")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
COMPARE_ERROR = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")     # an error of the comparer in the .lvsdb text
REPORTED = 3            # mismatched devices or nets named in one line


# INPUTS

def find_deck(option):
    if option is not None:
        deck = Path(option)
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise InputError("PDK_ROOT is not set, so the kit's LVS deck can't be found")
        deck = Path(root) / DECK
    if not deck.is_file():
        raise InputError(f"no LVS deck at {deck}")
    return deck.resolve()


def find_interpreter():
    name = os.environ.get("PYTHON_EXE") or "python3"
    found = shutil.which(name)
    if found is None:
        raise InputError(f"no Python interpreter '{name}' (PYTHON_EXE)")
    try:
        subprocess.run([found, "-c", "import klayout.db"], capture_output=True, check=True, timeout=60)
    except subprocess.CalledProcessError:
        raise InputError(f"the interpreter {found} has no klayout module") from None
    except subprocess.TimeoutExpired:
        raise InputError(f"the interpreter {found} did not import klayout within a minute") from None
    return found


# SCHEMATIC COPY

def schematic_copy(spice, cell, target):
    """Write the deck's form of our netlist to target and return how many shorted devices were left out.

    Every line must be one that we write, so anything else fails here rather than in the deck.
    """
    try:
        lines = spice.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"no netlist at {spice}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"can't read the netlist {spice}: {error}") from None

    written = []
    opened = closed = False
    shorted = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{spice.name} line {number}"
        if not words or words[0].startswith("*"):
            written.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if opened:
                raise InputError(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != cell:
                raise InputError(f"{where}: .subckt is not named {cell}")
            opened = True
            written.append(line)
        elif keyword == ".ends":
            if not opened or closed:
                raise InputError(f"{where}: .ends without its .subckt")
            closed = True
            written.append(line)
        elif words[0][0] in "Xx":
            if not opened or closed:
                raise InputError(f"{where}: {words[0]} outside the .subckt")
            line, dropped = device_line(words, where)
            shorted += dropped
            if line:
                written.append(line)
        else:
            raise InputError(f"{where}: can't read '{line.strip()}'")
    if not opened:
        raise InputError(f"{spice.name} has no .subckt")
    if not closed:
        raise InputError(f"{spice.name} has no .ends")

    target.write_text("\n".join(written) + "\n")
    return shorted


def device_line(words, where):
    """(line, 0) for a device in the deck's form, or ("", 1) for a shorted one."""
    name, *rest = words
    parameters = {}
    while rest and "=" in rest[-1]:
        key, _, value = rest.pop().partition("=")
        parameters[key.upper()] = value
    if not rest:
        raise InputError(f"{where}: {name} has no model")
    *nets, model = rest
    if model not in ELEMENTS:
        raise InputError(f"{where}: {name} has model '{model}', not one of {', '.join(ELEMENTS)}")
    letter, terminals = ELEMENTS[model]
    if len(nets) != terminals:
        raise InputError(f"{where}: {name} has {len(nets)} nets, {model} takes {terminals}")
    bad = [net for net in nets if not NET.match(net)]
    if bad:
        raise InputError(f"{where}: {name} has a net '{bad[0]}' that is not a plain SPICE name")
    if sorted(parameters) != ["L", "W"]:
        raise InputError(f"{where}: {name} must have W and L only, not {' '.join(sorted(parameters)) or 'none'}")
    for key in ("W", "L"):
        if not LENGTH.match(parameters[key]):
            raise InputError(f"{where}: {name} {key}={parameters[key]} is not a length in um such as 0.5u")

    # SHORTED DEVICES
    # The deck removes every device whose terminals are all on one net from the layout side
    # (purge_devices in its RF MOS model mapping), never from the schematic side. Such a device
    # can only ever stay unmatched, so we leave it out of the copy as well.
    if len(set(nets)) == 1:
        return "", 1

    # The deck's reader takes devices as M and C elements; an X line would become a blackbox
    # subcircuit without devices.
    return f"{letter}{name[1:]} {' '.join(nets)} {model} W={parameters['W']} L={parameters['L']}", 0


# DECK RUN

def run_deck(python, deck, gds, netlist, cell, folder):
    command = [python, str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
               "--run_mode=deep", f"--run_dir={folder}"]
    # run_lvs.py starts klayout in a shell of its own, so a time-out ends the whole process group.
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               errors="replace", start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return None, ""
    (folder / "run_lvs.out").write_text(output)
    return process.returncode, output


def deck_error(output):
    """The first error that KLayout or run_lvs.py printed, else the last line."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("ERROR:"):
            return re.sub(r"^ERROR: (In \S+: )?", "", line)
    for line in lines:
        if "| ERROR " in line:
            return line.split("|", 2)[2].strip()
    return lines[-1] if lines else "no output"


# VERDICT

def describe(device):
    values = " ".join(f"{definition.name}={device.parameter(definition.name):g}"
                      for definition in device.device_class().parameter_definitions() if definition.is_primary)
    return f"{device.expanded_name()} ({device.device_class().name} {values})"


def differences(xref, pair):
    found = []
    for devices in xref.each_device_pair(pair):
        if devices.status() == db.NetlistCrossReference.Match:
            continue
        layout, schematic = devices.first(), devices.second()
        if layout and schematic:
            found.append(f"layout {describe(layout)} differs from schematic {describe(schematic)}")
        elif layout:
            found.append(f"layout {describe(layout)} is not in the schematic")
        else:
            found.append(f"schematic {describe(schematic)} is not in the layout")
    if not found:
        for nets in xref.each_net_pair(pair):
            if nets.status() != db.NetlistCrossReference.Match:
                names = [net.name if net else "none" for net in (nets.first(), nets.second())]
                found.append(f"net {names[0]} (layout) against {names[1]} (schematic)")
    if len(found) > REPORTED:
        found = found[:REPORTED] + [f"{len(found) - REPORTED} more"]
    return found


def read_report(path, cell):
    """(status, differences) of the cell's circuit pair in the deck's .lvsdb."""
    if not path.is_file():
        raise InputError(f"the deck wrote no report {path.name}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise InputError(f"can't read the report {path.name}: {str(error).splitlines()[0]}") from None
    # KLayout reads a file that is no .lvsdb at all without complaint, and gives no cross-reference.
    xref = lvs.xref()
    if xref is None:
        raise InputError(f"can't read the report {path.name}: it holds no comparison")
    for pair in xref.each_circuit_pair():
        if pair.first() is not None and pair.first().name == cell:
            return pair.status(), differences(xref, pair)
    raise InputError(f"the report {path.name} has no circuit {cell}")


def compare_errors(path):
    """Error messages of the comparer, such as a port mismatch, which the Python API does not give."""
    try:
        text = path.read_text(errors="replace")
    except OSError:
        return []
    return [message.replace("\\'", "'") for message in COMPARE_ERROR.findall(text)][:REPORTED]


def judge(folder, cell, base, returncode, output):
    """(matched, reason) from the deck's exit status, its log's verdict line and its report.

    A match needs all three to agree. base is the stem under which the deck names its log and report.
    """
    if returncode is None:
        return False, f"no verdict within {TIME_LIMIT} s"
    if returncode != 0:
        return False, f"the deck exited with status {returncode}: {deck_error(output)}"

    log = folder / f"{base}.log"
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        return False, f"the deck wrote no log {log.name}"
    except OSError as error:
        return False, f"can't read the deck's log {log.name}: {error.strerror}"
    matched = sum(line.rstrip().endswith(MATCH) for line in text.splitlines())
    mismatched = sum(line.rstrip().endswith(MISMATCH) for line in text.splitlines())
    if matched + mismatched != 1:
        state = "no verdict" if matched + mismatched == 0 else f"{matched + mismatched} verdicts"
        return False, f"the deck's log {log.name} has {state}"

    try:
        status, found = read_report(folder / f"{base}.lvsdb", cell)
    except InputError as error:
        return False, str(error)
    if matched and status == db.NetlistCrossReference.Match:
        return True, "match"
    if matched:
        return False, f"the log says the netlists match, the report says {status} for {cell}"
    if status == db.NetlistCrossReference.Match:
        messages = compare_errors(folder / f"{base}.lvsdb") or ["every device and net is paired"]
        return False, "netlists don't match: " + "; ".join(messages)
    return False, "netlists don't match: " + "; ".join(found or [f"report status {status}"])


# CELL CHECK

def check_cell(gds, deck, python, run_root):
    """(matched, line) for one GDS and the netlist beside it."""
    cell = gds.stem
    folder = run_root / cell
    try:
        if not gds.is_file():
            raise InputError(f"no GDS at {gds}")
        spice = gds.with_suffix(".spice")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        netlist = folder / f"{cell}.schematic.spice"
        shorted = schematic_copy(spice, cell, netlist)
    except InputError as error:
        return False, f"klvs FAIL {cell}: {error}"

    returncode, output = run_deck(python, deck, gds.resolve(), netlist.resolve(), cell, folder.resolve())
    # run_lvs.py names its log and report after the layout file up to its first dot.
    matched, reason = judge(folder, cell, gds.name.split(".")[0], returncode, output)
    if not matched:
        return False, f"klvs FAIL {cell}: {reason}"
    left_out = f" ({shorted} shorted devices left out)" if shorted else ""
    return True, f"klvs match {cell}{left_out}"


def main(argv=None):
    parser = Usage(prog="python3 -m kutla.klvs",
                   description="Run the SG13G2 kit's KLayout LVS deck on cells and their netlists.")
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files, each with <stem>.spice beside it")
    parser.add_argument("--list", type=Path, dest="listing", help="file of cell names, one a line, beside their GDS")
    parser.add_argument("--deck", help="run_lvs.py to use instead of the kit's")
    parser.add_argument("--out", type=Path, default=RUN_ROOT, help="folder for the run folders, one per cell")
    try:
        args = parser.parse_args(argv)
        paths = cell_paths(args.gds, args.listing)
        names = [path.stem for path in paths]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise InputError(f"cell {', '.join(twice)} named more than once")
        deck = find_deck(args.deck)
        python = find_interpreter()
    except InputError as error:
        print(f"klvs: error: {error}", file=sys.stderr)
        return 2

    failed = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for matched, line in pool.map(lambda gds: check_cell(gds, deck, python, args.out), paths):
            print(line, flush=True)
            failed += not matched
    verdict = "FAIL" if failed else "PASS"
    print(f"klvs {verdict}: {len(paths)} cells, {len(paths) - failed} match, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
