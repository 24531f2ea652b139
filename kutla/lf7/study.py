import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from kutla.lf7 import ideal, measure, model, reference
from kutla.lf7.size import circuit_weights, match_d, match_n

FC = 50e6
TUNE_STEPS = 20                 # search steps before a case is given up
TUNE_TOLERANCE = 1e-5           # fc within this fraction of 50 MHz
BAND = np.geomspace(0.2, 1.5, 61)
C7_UNITS = (8, 12, 16, 24, 32)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    """One ideal-gm filter: time constants, out weights, loss and pole."""
    taus: tuple
    w5: float
    w7: float
    w6: float = 0.0
    gain: float = None
    pole: float = None
    sides: tuple = ()            # (node, p scale, n scale)

    @classmethod
    def netlisted(cls, **changes):
        return cls(tuple(match_d()), 2.0, -5.0, **changes)

    @classmethod
    def exact(cls, **changes):
        taus = match_d()
        return cls(tuple(taus), *circuit_weights(match_n(taus)), **changes)

    def weights(self):
        found = {"n5": self.w5, "n7": self.w7}
        if self.w6:
            found["n6"] = self.w6
        return found


@dataclass
class Result:
    name: str
    tune: float
    fc_untuned: float
    fc: float
    gdr_out: float
    gdr_lp: float
    boost_out: float
    runs: int
    design: Design = field(repr=False, default=None)


# NGSPICE RUNS

def run_netlist(text, folder, **params):
    """One AC run of a netlist of lf7_ideal in the bench of kutla.lf7.ideal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lf7_ideal.sp").write_text(text)
    (folder / "ac.sp").write_text(ideal.bench(params=params))
    table = folder / "ac.txt"
    table.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise StudyError(f"ngspice failed in {folder} (see ngspice.log)")
    return measure.read_table(table)


def simulate(design, tune, folder):
    extra = {"n6": design.w6} if design.w6 else None
    text = ideal.netlist(FC, taus=design.taus, gain=design.gain, pole=design.pole, extra=extra,
                         sides={node: (p, n) for node, p, n in design.sides})
    return run_netlist(text, folder, tune=tune, wn5=design.w5 / 2, wn7=-design.w7 / 5)


def search(name, run):
    """Move the gm scale until fc of lp is 50 MHz, as the code search of a bench would.

    run(tune) gives a table over frequency in Hz. Returns the gm scale, fc before
    the search, the last table, its fc and the number of runs.
    """
    tune = 1.0
    fc_untuned = None
    for step in range(1, TUNE_STEPS + 1):
        table = run(tune)
        fc = measure.fc_hz(table, "lp")
        fc_untuned = fc_untuned or fc
        if abs(fc / FC - 1) <= TUNE_TOLERANCE:
            return tune, fc_untuned, table, fc, step
        tune *= FC / fc
    raise StudyError(f"{name}: fc not within {TUNE_TOLERANCE:g} of 50 MHz after {TUNE_STEPS} runs")


def retune(name, design, folder):
    tune, fc_untuned, table, fc, runs = search(name, lambda tune: simulate(design, tune, folder))
    return Result(name, tune, fc_untuned, fc, measure.gdr_pct(table, "out", fc),
                  measure.gdr_pct(table, "lp", fc), measure.boost_db(table, "out", fc), runs, design)


# AGAINST THE SCIPY MODEL

# Twenty frequencies from fc/20 to 2 fc, one of them where a subtracted 2 : 1 sum would put its notch.
FREQUENCIES = np.sort(np.append(np.geomspace(FC / 20, 2 * FC, 19), 0.576 * FC))


def at(table, name, frequency):
    """Magnitude in dB and group delay of a table's vector, interpolated in log frequency."""
    values = table.vector(name)
    grid = np.log(table.frequency)
    magnitude = np.interp(np.log(frequency), grid, 20 * np.log10(np.abs(values)))
    delay = np.interp(np.log(frequency), grid, measure.group_delay(table.frequency, values))
    return magnitude, delay


def compare(table, name, system, frequency=FREQUENCIES):
    """Worst magnitude error in dB and worst relative group-delay error against a scipy system."""
    magnitude, delay = at(table, name, frequency)
    expected_magnitude, expected_delay = reference.response(system, frequency)
    return np.max(np.abs(magnitude - expected_magnitude)), np.max(np.abs(delay / expected_delay - 1))


def crossed(text, element):
    """The netlist with the two output terminals of one VCCS exchanged."""
    line = next((row for row in text.splitlines() if row.split()[:1] == [element]), None)
    if line is None:
        raise StudyError(f"no element {element} in the netlist")
    name, first, second, *rest = line.split()
    return text.replace(line, " ".join([name, second, first, *rest]))


def reference_check(folder):
    taus = match_d()
    exact = Design.exact()
    text = ideal.netlist(FC, taus=taus)
    netlisted = run_netlist(text, Path(folder) / "reference_netlisted")
    weighted = run_netlist(text, Path(folder) / "reference_exact", wn5=exact.w5 / 2, wn7=-exact.w7 / 5)
    cases = [("+2 : -5, lp", netlisted, "lp", reference.model("lp", FC)),
             ("+2 : -5, out", netlisted, "out", reference.model("out", FC, (2, -5), taus)),
             ("exact weights, out", weighted, "out", reference.model("out", FC))]
    for element in ("g_g3_2", "g_ga5_1"):
        table = run_netlist(crossed(text, element), Path(folder) / f"reference_{element}")
        cases.append((f"+2 : -5, out, {element} crossed", table, "out", reference.model("out", FC, (2, -5), taus)))

    lines = ["| netlist | worst magnitude error (dB) | worst group-delay error (%) |", "|---|---|---|"]
    for name, table, vector, system in cases:
        magnitude, delay = compare(table, vector, system)
        lines.append(f"| {name} | {magnitude:.5f} | {100 * delay:.4f} |")
    lines += ["", "| weights | fc / 50 MHz | out ripple (%) | lp ripple (%) | out boost (dB) |", "|---|---|---|---|---|"]
    for name, table in (("+2 : -5", netlisted), ("exact", weighted)):
        fc = measure.fc_hz(table, "lp")
        lines.append(f"| {name} | {fc / FC:.5f} | {measure.gdr_pct(table, 'out', fc):.3f} "
                     f"| {measure.gdr_pct(table, 'lp', fc):.3f} | {measure.boost_db(table, 'out', fc):.3f} |")
    return "\n".join(lines)


# PRE-DISTORTION

def lp_corner():
    """Half-power point of 1/D(s), normalised."""
    system = reference.model("lp", 1 / (2 * math.pi))
    level = lambda omega: reference.response(system, [omega / (2 * math.pi)])[0][0] + measure.HALF_POWER_DB
    return brentq(level, 0.5, 2)


def predistort(design, node6=False, against="out", weights_fixed=False):
    """Time constants and out weights fitted so that the lossy filter meets H(s).

    against="out" fits tau, w5 (w7 = -1 - w5 at dc) and, with node6, a node-6
    weight to the whole H(s) at out, or tau alone with weights_fixed. against="lp"
    fits tau alone to 1/D(s), the pre-distortion against D(s) only. The fit is
    to magnitude and group delay from fc/5 to 1.5 fc, both in closed form.
    """
    target = reference.model(against, 1 / (2 * math.pi))
    magnitude_target, delay_target = reference.response(target, np.concatenate([[1e-4], BAND]) / (2 * math.pi))
    magnitude_target = magnitude_target[1:] - magnitude_target[0]
    delay_target = delay_target[1:]
    corner_at = lp_corner()
    points = np.concatenate([[1e-4, corner_at], BAND])
    chosen = 0 if against == "lp" else 1

    def unpack(vector):
        taus = tuple(np.exp(vector[:7]))
        if against == "lp" or weights_fixed:
            return replace(design, taus=taus)
        w5 = vector[7]
        w6 = vector[8] if node6 else 0.0
        return replace(design, taus=taus, w5=w5, w7=-1 - w5, w6=w6)

    def residuals(vector):
        trial = unpack(vector)
        options = dict(weights=trial.weights(), gain=trial.gain, pole=trial.pole)
        values = model.solve(points, trial.taus, **options)
        delays = model.group_delays(BAND, trial.taus, **options)
        gain_db = 20 * np.log10(np.abs(values[chosen]))
        magnitude = gain_db[2:] - gain_db[0] - magnitude_target
        delay = (delays[chosen] - delay_target) / delay_target.mean()
        found = [magnitude / 0.05, delay / 0.005]

        # The code search sets fc from lp, so lp must keep its half-power point where 1/D(s) has it.
        if against == "out":
            lp_db = 20 * np.log10(np.abs(values[0][:2]))
            found.append([(lp_db[1] - lp_db[0] + measure.HALF_POWER_DB) / 0.001])
        return np.concatenate(found)

    if against == "lp" or weights_fixed:
        vector = np.log(np.array(design.taus))
    else:
        scale = -1 / (design.w5 + design.w7)
        vector = np.concatenate([np.log(design.taus), [design.w5 * scale], [0.0] if node6 else []])
    fit = least_squares(residuals, vector, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not fit.success:
        raise StudyError(f"pre-distortion did not converge: {fit.message}")
    return unpack(fit.x)


# NODE LOSS AS THE PLAN COUNTS IT

def model_table(name, taus, **options):
    """lp and out of the nodal model as a table over frequency in Hz, with fc = 1 at 50 MHz."""
    frequency = np.geomspace(1e3, 1e9, 2401)
    lp, out = model.solve(frequency / FC, taus, **options)
    return measure.Table(name, frequency, {"lp": lp, "out": out})


def modelled(name, taus, **options):
    """fc (normalised), ripples and boost of the nodal model without a code search."""
    table = model_table(name, taus, **options)
    fc = measure.fc_hz(table, "lp")
    return (fc / FC, measure.gdr_pct(table, "out", fc), measure.gdr_pct(table, "lp", fc),
            measure.boost_db(table, "out", fc))


def node_loss_table():
    taus = match_d()
    w5, w7 = circuit_weights(match_n(taus))
    weights = {"n5": w5, "n7": w7}
    lines = ["| loss | fc / 50 MHz | out ripple (%) | lp ripple (%) | out boost (dB) |", "|---|---|---|---|---|"]
    cases = [("1/20 on every node", {"loss": np.full(7, 1 / 20)}),
             ("1/10 on every node", {"loss": np.full(7, 1 / 10)}),
             ("gain 40 per output", {"gain": 40}),
             ("gain 20 per output", {"gain": 20})]
    for name, options in cases:
        fc, gdr_out, gdr_lp, boost = modelled(name, taus, weights=weights, **options)
        lines.append(f"| {name} | {fc:.3f} | {gdr_out:.2f} | {gdr_lp:.2f} | {boost:.2f} |")
    return "\n".join(lines)


# STUDY TABLES

LOSS_CASES = (
    ("ideal", {}),
    ("gain 40", {"gain": 40}),
    ("gain 30", {"gain": 30}),
    ("gain 20", {"gain": 20}),
    ("pole 100 fc", {"pole": 100}),
    ("pole 50 fc", {"pole": 50}),
    ("pole 20 fc", {"pole": 20}),
)


def losses(folder, weights="netlisted"):
    base = Design.netlisted if weights == "netlisted" else Design.exact
    return [retune(name, base(**case), Path(folder) / f"{weights}_{name.replace(' ', '_')}")
            for name, case in LOSS_CASES]


def predistorted(folder, method):
    found = []
    for name, case in LOSS_CASES[1:]:
        design = Design.exact(**case)
        if method == "d_only":
            design = predistort(design, against="lp")
        elif method == "tau_counts":
            design = predistort(Design.netlisted(**case), weights_fixed=True)
        else:
            design = predistort(design, node6=(method == "whole_n6"))
        found.append(retune(name, design, Path(folder) / f"{method}_{name.replace(' ', '_')}"))
    return found


def c7_fault(folder, design, label):
    found = []
    for units in C7_UNITS:
        faulted = replace(design, sides=(("n7", (units - 1) / units, 1.0),))
        found.append(retune(f"{units} units", faulted, Path(folder) / f"c7_{label}_{units}"))
    return found


def markdown(results, extra=False):
    lines = ["| case | fc before search (MHz) | gm scale | out ripple (%) | lp ripple (%) | out boost (dB) |"
             + (" w5 | w7 | w6 |" if extra else ""),
             "|---|---|---|---|---|---|" + ("---|---|---|" if extra else "")]
    for result in results:
        row = (f"| {result.name} | {result.fc_untuned / 1e6:.2f} | {result.tune:.4f} | {result.gdr_out:.2f} "
               f"| {result.gdr_lp:.2f} | {result.boost_out:.2f} |")
        if extra:
            design = result.design
            row += f" {design.w5:.4f} | {design.w7:.4f} | {design.w6:.4f} |"
        lines.append(row)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.study",
                                     description="Loss, pole and C7-fault study on the ideal-gm filter.")
    parser.add_argument("part", choices=("reference", "losses", "nodeloss", "predistort", "c7", "all"))
    parser.add_argument("--folder", default="build/lf7/study")
    args = parser.parse_args(argv)
    try:
        if args.part in ("reference", "all"):
            print("## Ideal-gm netlist against the scipy model, 20 frequencies\n")
            print(reference_check(args.folder) + "\n")
        if args.part in ("losses", "all"):
            for weights in ("netlisted", "exact"):
                print(f"## Loss and pole cases, {weights} out weights, no pre-distortion\n")
                print(markdown(losses(args.folder, weights)) + "\n")
        if args.part in ("nodeloss", "all"):
            print("## Nodal model, exact out weights, no code search\n")
            print(node_loss_table() + "\n")
        if args.part in ("predistort", "all"):
            for method, title in (("d_only", "tau against D(s) only"),
                                  ("tau_counts", "tau against the whole H(s) at out, out weights kept at +2 : -5"),
                                  ("whole", "tau and out weights against the whole H(s) at out"),
                                  ("whole_n6", "tau and out weights against the whole H(s) at out, with a node-6 path")):
                print(f"## Pre-distortion: {title}\n")
                print(markdown(predistorted(args.folder, method), extra=True) + "\n")
        if args.part in ("c7", "all"):
            print("## One unit dropped from one C7 array\n")
            print("### Ideal filter, netlisted out weights\n")
            print(markdown(c7_fault(args.folder, Design.netlisted(), "ideal")) + "\n")
            for gain in (40, 30):
                design = predistort(Design.exact(gain=gain), node6=True)
                print(f"### Gain {gain} per output, pre-distorted with a node-6 path\n")
                print(markdown(c7_fault(args.folder, design, f"gain{gain}")) + "\n")
    except (StudyError, measure.TableError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
