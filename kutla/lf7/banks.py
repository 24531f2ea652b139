import argparse
import os
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kutla import pelgrom
from kutla.kits import KitError, get_kit
from kutla.lf7.cells import BANK, BIAS_INPUT, OTAS, banks
from kutla.lf7.measure import TableError
from kutla.lf7.otameasure import read_show
from kutla.lf7.otanet import read_subckt
from kutla.prim.mirror import device_letters

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"ss_cold_low": ("ss", 1.62, -40), "tt": ("tt", 1.8, 27)}
CONTROL = (5e-6, 40e-6)       # A, the control current's range
BIAS = 10e-6                  # A
MISMATCH_CONTROL = 40e-6
MARGIN = 0.05                 # V, least Vsd - Vdsat of an output
SEEDS = 16
JOBS = 3
SIMULATION_TIMEOUT = 300      # s
SHOW_FILE = "show.txt"
OUTPUT_LETTERS = device_letters(OTAS + 1)[1:]


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    control: float        # A
    seed: int = 0         # 0 runs the corner without mismatch


# OTA PORT DEVICES

def port_diodes(schematic_text, port):
    """(model, W, L, count) of the OTA's diode on a port: drain and gate on the port, source and bulk on vss."""
    try:
        devices = read_subckt(schematic_text).devices.values()
    except ValueError as error:
        raise CheckError(f"can't read the OTA schematic: {error}") from None
    found = [(device.model, device.w, device.l, device.m) for device in devices
             if device.nets == (port, port, "vss", "vss")]
    if len(found) != 1:
        raise CheckError(f"the OTA schematic has {len(found)} diodes on {port}, not one")
    return found[0]


def _diode_lines(prefix, node, diode):
    model, w, l, count = diode
    return [f"x{prefix}_{index} {node} {node} 0 0 {model} W={w:g} L={l:g}" for index in range(1, count + 1)]


# DECK

def deck(case, library, folder, control_diode, bias_diode):
    process, vdd, temp = CORNERS[case.corner]
    section = f"{process}_mm" if case.seed else process
    outputs = [f"k{index}" for index in range(1, OTAS + 1)]
    biases = [f"j{index}" for index in range(1, OTAS + 1)]
    lines = [f"* lf7 mirror banks at {case.corner}: {case.control * 1e6:g} uA control current and "
             f"{BIAS * 1e6:g} uA bias current into the diodes of {OTAS} OTAs",
             f".lib {library} {section}",
             f".temp {temp}"]
    if case.seed:
        lines.append(f".option seed={case.seed}")
    lines += [f".include {folder / 'lf7_bank.spice'}",
              f".include {folder / 'lf7_ibn.spice'}",
              f"vdd vdd 0 {vdd}",
              "",
              "* CONTROL CURRENT",
              f"ictl ictl 0 {case.control:g}",
              f"xctl ictl {' '.join(outputs)} vdd vdd lf7_bank"]
    for index, node in enumerate(outputs, 1):
        lines += _diode_lines(f"mc{index}", node, control_diode)
    lines += ["",
              "* BIAS CURRENT",
              f"ibias vdd ibias {BIAS:g}",
              "xibn ibias pb 0 0 lf7_ibn",
              f"xbias pb {' '.join(biases)} vdd vdd lf7_bank"]
    for index, node in enumerate(biases, 1):
        lines += _diode_lines(f"mb{index}", node, bias_diode)
    lines += ["",
              ".control",
              "op",
              f"show m : vds vdsat vgs id gm w l m > {SHOW_FILE}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(case, text, folder):
    run = folder / case.name
    run.mkdir(parents=True, exist_ok=True)
    (run / SHOW_FILE).unlink(missing_ok=True)
    (run / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                                timeout=SIMULATION_TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise CheckError(f"{case.name}: ngspice did not finish in {SIMULATION_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if line.lower().lstrip().startswith(("error", "warning"))]
    if result.returncode != 0 or errors:
        raise CheckError(f"{case.name}: ngspice failed (exit status {result.returncode}): "
                         f"{'; '.join(errors[:3]) or log.strip().splitlines()[-1:]}")
    return run / SHOW_FILE


# FIGURES

def _units(table, letter):
    units = {name: figures for name, figures in table.items() if name.rstrip("0123456789") == f"x{letter.lower()}"}
    if not units:
        raise CheckError(f"no unit of device {letter} in the device table")
    return units


def _device_current(table, letter):
    return sum(abs(figures["id"]) for figures in _units(table, letter).values())


def _least_margin(table, letters):
    return min(abs(figures["vds"]) - abs(figures["vdsat"])
               for letter in letters for figures in _units(table, letter).values())


def figures(show_path, vdd, control):
    """Least saturation margins and port voltages in V, and output current errors in % of the currents
    into the block's ictl and ibias ports."""
    try:
        control_table = read_show(show_path, "m.xctl.")
        bias = read_show(show_path, "m.xbias.")
        bias_input = read_show(show_path, "m.xibn.")
    except TableError as error:
        raise CheckError(str(error)) from None
    found = {"control_margin": _least_margin(control_table, OUTPUT_LETTERS),
             "bias_margin": _least_margin(bias, OUTPUT_LETTERS),
             "bias_input_margin": _least_margin(bias_input, ["B"]),
             "ictl_v": vdd - abs(next(iter(_units(control_table, "A").values()))["vgs"]),
             "ibias_v": abs(next(iter(_units(bias_input, "A").values()))["vgs"])}
    for name, table, port in (("control", control_table, control), ("bias", bias, BIAS)):
        found[f"{name}_errors"] = [100 * (_device_current(table, letter) / port - 1) for letter in OUTPUT_LETTERS]
    for name, table in (("control", control_table), ("bias_input", bias_input)):
        unit = next(iter(_units(table, "B").values()))
        found[f"{name}_gm_over_id"] = abs(unit["gm"] / unit["id"])
    return found


def mismatch(samples):
    """Sigma in % of each output's error over the samples, and of an output against the mean of its bank."""
    if len(samples) < 2:
        raise CheckError(f"{len(samples)} mismatch samples, at least 2 are needed")
    per_output = [statistics.stdev(sample[index] for sample in samples) for index in range(OTAS)]
    squares = sum((error - statistics.fmean(sample)) ** 2 for sample in samples for error in sample)
    return {"sigma_output_pct": statistics.fmean(per_output), "sigma_output_worst_pct": max(per_output),
            "sigma_against_bank_pct": (squares / (len(samples) * (OTAS - 1))) ** 0.5}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.banks",
                                     description="Operating point and mismatch of the lf7 mirror banks, outside signoff.")
    parser.add_argument("--ota", default="build/cells/lf7_ota.spice", help="xschem netlist of the unit OTA")
    parser.add_argument("--out", default="build/lf7/sky130/banks")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args(argv)

    try:
        kit = get_kit("sky130")
        if not os.environ.get("PDK_ROOT"):
            raise CheckError("PDK_ROOT is not set, so the kit's models can't be found")
        library = Path(os.environ["PDK_ROOT"]) / kit.extra["model_library"]
        if not library.is_file():
            raise CheckError(f"no model library {library}")
        if shutil.which("ngspice") is None:
            raise CheckError("ngspice is not on PATH")
        out = Path(args.out).resolve()
        folder = out / "cells"
        for cell in banks(kit):
            cell.write(folder)
        try:
            schematic = Path(args.ota).read_text()
        except OSError as error:
            raise CheckError(f"can't read the OTA schematic netlist {args.ota}: {error.strerror}") from None
        control_diode, bias_diode = port_diodes(schematic, "ictl"), port_diodes(schematic, "ibias")

        cases = [Case(f"{corner}_{control * 1e6:g}u", corner, control) for corner in CORNERS for control in CONTROL]
        cases += [Case(f"tt_mm_{seed}", "tt", MISMATCH_CONTROL, seed) for seed in range(1, args.seeds + 1)]

        def one(case):
            text = deck(case, library, folder, control_diode, bias_diode)
            return figures(simulate(case, text, out), CORNERS[case.corner][1], case.control)

        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = dict(zip(cases, pool.map(one, cases)))
        spread = mismatch([results[case]["control_errors"] for case in cases if case.seed])

        # kit mismatch of one output against the diode, and of lf7_ibn's output
        hand = []
        for case in cases:
            if case.corner == "tt" and not case.seed:
                gm_over_id = results[case]["control_gm_over_id"]
                hand.append((f"lf7_bank at {case.control * 1e6:g} uA", gm_over_id, pelgrom.expected_sigma_pct(
                    None, kit.model(BANK["kind"]), BANK["w"], BANK["l"], BANK["units"] // (OTAS + 1), gm_over_id)))
        typical = next(case for case in cases if case.corner == "tt" and not case.seed)
        gm_over_id = results[typical]["bias_input_gm_over_id"]
        hand.append((f"lf7_ibn at {BIAS * 1e6:g} uA", gm_over_id, pelgrom.expected_sigma_pct(
            None, kit.model(BIAS_INPUT["kind"]), BIAS_INPUT["w"], BIAS_INPUT["l"], BIAS_INPUT["units"] // 2, gm_over_id)))
    except (CheckError, KitError, OSError, ValueError) as error:
        print(f"banks: error: {error}", file=sys.stderr)
        return 1

    print(f"{'case':<18} {'control':>9} {'ctl margin':>11} {'bias margin':>12} {'ibn margin':>11} "
          f"{'ctl error':>16} {'bias error':>16} {'ictl':>7} {'ibias':>7}")
    passed = True
    for case in cases:
        if case.seed:
            continue
        found = results[case]
        least = min(found["control_margin"], found["bias_margin"], found["bias_input_margin"])
        passed &= case.corner != "ss_cold_low" or least >= MARGIN
        control_errors, bias_errors = found["control_errors"], found["bias_errors"]
        print(f"{case.name:<18} {case.control * 1e6:>7g}uA {found['control_margin'] * 1e3:>9.0f}mV "
              f"{found['bias_margin'] * 1e3:>10.0f}mV {found['bias_input_margin'] * 1e3:>9.0f}mV "
              f"{min(control_errors):>7.2f}..{max(control_errors):.2f}% {min(bias_errors):>7.2f}..{max(bias_errors):.2f}% "
              f"{found['ictl_v']:>6.3f}V {found['ibias_v']:>6.3f}V")
    print(f"mismatch at {MISMATCH_CONTROL * 1e6:g} uA, tt: {args.seeds} seeds, "
          f"sigma of an output {spread['sigma_output_pct']:.3f} % (worst output {spread['sigma_output_worst_pct']:.3f} %), "
          f"against its bank's mean {spread['sigma_against_bank_pct']:.3f} %")
    for what, gm_over_id, sigma in hand:
        print(f"kutla.pelgrom, {what}, tt, gm/Id {gm_over_id:.3g} 1/V: sigma of an output {sigma:.3f} %")
    if not passed:
        print(f"banks: an output at ss_cold_low keeps less than {MARGIN * 1e3:g} mV of saturation margin", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
