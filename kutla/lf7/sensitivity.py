import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from threadpoolctl import threadpool_limits

from kutla.kits import KitError, get_kit
from kutla.lf7 import capacitors, otaports
from kutla.lf7.capacitors import CapacitorError, Corner
from kutla.lf7.size import match_d
from kutla.lf7.structure import NODES

RIPPLE_LIMIT = 3.5              # %, worst corner
BOOST_BOUNDS = capacitors.BOOST_BOUNDS
WORKERS = 3
QUICK_EVALUATIONS = 400         # points a start, enough to see the table's shape and no more
INPUTS = ("inp", "inn")
TERMINALS = ("o1", "o2", "o3", "o4")
MIM_SENSE = {"high": 1, "low": -1, None: 0}
PRESENT = "present OTA"


# CASES

@dataclass(frozen=True)
class Case:
    factor: str
    inputs: float = 0.0          # fF at an input terminal
    outputs: float = 0.0         # fF at an output terminal
    move: float = 0.0            # % of the port capacitance at ss and ff, + where the MIM is high
    lead: float = 0.0            # degrees of gm at every corner
    spread: float = 0.0          # degrees of gm added at the cold corners and taken at the hot ones
    gain: float = math.inf       # least gm / g_out of one output over the corners


PORT_CAPACITANCES = ((10.0, 20.0), (15.0, 30.0), (20.0, 40.0), (30.0, 60.0))
MOVES = (-16.0, -8.0, -4.0, 4.0, 8.0)
LEADS = (-1.0, 1.0)
SPREADS = (0.5, 0.75, 1.0, 2.0)
GAINS = (20.0, 30.0, 40.0, 60.0, 100.0)
TARGET = Case("all four", inputs=15.0, outputs=30.0, move=8.0, spread=0.5, gain=60.0)
TARGET_LEADS = (-0.25, 0.5, 1.0)


def cases():
    found = [Case(PRESENT), Case("ideal")]
    found += [Case("port C", inputs=inputs, outputs=outputs) for inputs, outputs in PORT_CAPACITANCES]
    found += [Case("device move", inputs=TARGET.inputs, outputs=TARGET.outputs, move=move) for move in MOVES]
    found += [Case("gm phase", lead=lead) for lead in LEADS] + [Case("gm phase", spread=spread) for spread in SPREADS]
    found += [Case("gain", gain=gain) for gain in GAINS]
    found += [replace(TARGET, move=sign * TARGET.move) for sign in (1, -1)]

    # A lag at tt takes MIM from n1, so the centre of the phase is tried both ways with the port C of the target.
    found += [replace(TARGET, move=-TARGET.move, lead=lead) for lead in TARGET_LEADS]

    # the least gain that passes alone, with the target's port C and with a smaller one, and a lag on the smaller
    smaller = replace(TARGET, inputs=10.0, outputs=20.0, move=-TARGET.move)
    found += [replace(TARGET, move=-TARGET.move, gain=30.0), replace(smaller, gain=30.0), replace(smaller, lead=-0.5)]
    return found


# SYNTHETIC CORNERS

def present_corners(path):
    """Corners of the unit OTA's extracted port record, whose names, MIM corners and gm the cases keep."""
    record = otaports.read_record(path)
    return capacitors.corners_from_records(record, record)


def gains_of(corners):
    return {corner.name: abs(corner.gm) * len(TERMINALS) / sum(corner.conductance.values()) for corner in corners}


def temperature_sense(name):
    """+1 at a cold corner and -1 at a hot one, the way the extracted OTA's first record moved."""
    parts = name.split("_")
    return 1 if "cold" in parts else -1 if "hot" in parts else 0


def synthetic_corners(case, present):
    """The record's corners with the case's OTA in place of the measured one.

    Names, MIM corners and the magnitude of gm come from the record. The gain keeps the
    record's spread over the corners, scaled so that its least is the case's.
    """
    gains = gains_of(present)
    least = min(gains.values())
    found = []
    for corner in present:
        # The whole port capacitance moves, which is the harsher reading: OTA wiring that
        # holds still over the corners only dilutes a device's move.
        factor = 1 + MIM_SENSE[corner.mim] * case.move / 100
        ports = {port: (case.inputs if port in INPUTS else case.outputs) * factor for port in otaports.PORTS}
        angle = math.radians(case.lead + case.spread * temperature_sense(corner.name))
        magnitude = abs(corner.gm)
        gain = case.gain * gains[corner.name] / least
        found.append(Corner(corner.name, magnitude * complex(math.cos(angle), math.sin(angle)), ports, dict(ports),
                            dict.fromkeys(otaports.PORTS, 0.0), {terminal: magnitude / gain for terminal in TERMINALS},
                            corner.mim))
    return found


def corners_for(case, present):
    return present if case.factor == PRESENT else synthetic_corners(case, present)


# FIT

@dataclass
class Outcome:
    case: Case
    corners: list
    floor: float                 # fF a side, four units of the target unit
    wanted: list = None          # fF a side that the tt fit wants without the floor
    responses: list = None
    refusal: str = None
    seconds: float = 0.0


# One BLAS thread, as kutla lf7 size fits, so that three workers use three cores.
@threadpool_limits.wrap(limits=1)
def run_case(case, corners, taus, evaluations, kit_name="sky130"):
    """The corner fit of kutla lf7 size on one case's corners, and what that command would refuse."""
    started = time.monotonic()
    kit = get_kit(kit_name)
    filter_ = capacitors.make_filter(kit, corners)
    floor = capacitors.MIN_UNITS * capacitors.caparray.capacitance(kit, filter_.side, filter_.side)
    outcome = Outcome(case, corners, floor)
    try:
        start = capacitors.start_values(filter_, taus)
        outcome.wanted = list(capacitors.predistort(filter_, start, capacitors.UNBOUNDED))
        _, outcome.responses = capacitors.corner_fit(filter_, start, floor, evaluations=evaluations)
    except (CapacitorError, np.linalg.LinAlgError) as error:
        outcome.refusal = f"the fit failed: {error}"
    else:
        short = [f"{name} wants {value:.1f} fF" for name, value in zip(NODES, outcome.wanted) if value < floor]
        if short:
            outcome.refusal = (f"{', '.join(short)} of MIM at tt, less than {capacitors.MIN_UNITS} units "
                               f"({floor:.1f} fF)")
    outcome.seconds = time.monotonic() - started
    return outcome


def run_all(found, present, evaluations, kit_name="sky130", workers=WORKERS):
    taus = match_d()
    jobs = [(case, corners_for(case, present), taus, evaluations, kit_name) for case in found]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_case, *zip(*jobs)))


# VERDICT

def summary(responses):
    """Worst ripple, its corner, and the least and greatest boost over the corners."""
    # a NaN is the worst of its figure wherever it lies, which max and min alone don't give
    worst = max(responses, key=lambda found: (math.isnan(found.gdr), found.gdr))
    boosts = [found.boost for found in responses]
    if any(math.isnan(boost) for boost in boosts):
        return worst.gdr, worst.corner, math.nan, math.nan
    return worst.gdr, worst.corner, min(boosts), max(boosts)


def verdict(outcome):
    if outcome.refusal:
        return f"refused: {outcome.refusal}"
    ripple, _, least, greatest = summary(outcome.responses)
    low, high = BOOST_BOUNDS
    reasons = []
    # written so that a NaN fails
    if not ripple <= RIPPLE_LIMIT:
        reasons.append(f"ripple {ripple:.3f} % above {RIPPLE_LIMIT:g} %")
    if not low <= least:
        reasons.append(f"boost {least:.3f} dB below {low:g} dB")
    if not greatest <= high:
        reasons.append(f"boost {greatest:.3f} dB above {high:g} dB")
    return "fail: " + ", ".join(reasons) if reasons else "pass"


# TABLE

def factor_cells(case, corners):
    if case.factor != PRESENT:
        phase = f"{case.lead:+g}" if case.lead else "0"
        if case.spread:
            phase = f"{phase} ±{case.spread:g}" if case.lead else f"±{case.spread:g}"
        gain = "∞" if math.isinf(case.gain) else f"{case.gain:g}"
        return [f"{case.inputs:g}", f"{case.outputs:g}", f"{case.move:+g}" if case.move else "0", phase, gain]
    typical = next(corner for corner in corners if corner.name == "tt")
    phases = [math.degrees(math.atan2(corner.gm.imag, corner.gm.real)) for corner in corners]
    return [f"{sum(typical.extracted[port] for port in INPUTS) / len(INPUTS):.1f}",
            f"{sum(typical.extracted[port] for port in TERMINALS) / len(TERMINALS):.1f}", "record",
            f"{min(phases):+.1f} to {max(phases):+.1f}", f"{min(gains_of(corners).values()):.0f}"]


def row(outcome):
    cells = [outcome.case.factor, *factor_cells(outcome.case, outcome.corners)]
    cells.append("–" if outcome.wanted is None else f"{outcome.wanted[0]:.1f}")
    if outcome.responses is None:
        cells += ["–"] * 4
    else:
        ripple, corner, least, greatest = summary(outcome.responses)
        cells += [f"{ripple:.2f}", corner, f"{least:.2f}", f"{greatest:.2f}"]
    cells.append(verdict(outcome))
    return "| " + " | ".join(cells) + " |"


def markdown(outcomes, evaluations, seconds, workers=WORKERS):
    lines = ["| factor | input C (fF) | output C (fF) | device move (%) | gm phase (°) | least gain "
             "| n1 MIM at tt (fF) | worst ripple (%) | worst corner | least boost (dB) | greatest boost (dB) "
             "| verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += [row(outcome) for outcome in outcomes]
    floor = outcomes[0].floor if outcomes else math.nan
    lines += ["",
              f"Pass: worst ripple {RIPPLE_LIMIT:g} % or less and boost {BOOST_BOUNDS[0]:g} to "
              f"{BOOST_BOUNDS[1]:g} dB at every corner. Refused: the fit failed, or the tt fit without the floor "
              f"wants less MIM at a node than {capacitors.MIN_UNITS} units ({floor:.1f} fF), as kutla lf7 size "
              "refuses it.",
              "Port C is a terminal's whole capacitance at tt, with no OTA wiring apart from it, and the filter's "
              f"wiring allowance of {capacitors.WIRING_ALLOWANCE_FF:g} fF a side on top. Device move: the port C at "
              "every ss and ff corner, + in the MIM's sense (up at ss). gm phase: the same at every corner, and ± "
              "added at the cold corners and taken at the hot ones, tt at the centre. Least gain: gm / g_out of one "
              "output at the worst corner, the others spread as in the present record. gm's magnitude, the corner "
              "names and the MIM corners are the record's.",
              f"Figures of the fitted MIM before the unit is chosen; corner fit of kutla lf7 size with {evaluations} "
              f"points a start and {len(capacitors.START_BOOST_SCALES)} starts, {workers} workers, "
              f"{seconds:.0f} s."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.sensitivity",
                                     description="Worst-corner ripple and boost of lf7 against four properties of "
                                                 "the unit OTA, each alone and all four together.")
    parser.add_argument("--quick", action="store_true",
                        help=f"{QUICK_EVALUATIONS} points a start in place of {capacitors.FIT_EVALUATIONS}, "
                             "for a look at the table and not for targets")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--record", type=Path, help="the unit OTA's extracted port record, the kit's by default")
    args = parser.parse_args(argv)
    try:
        kit = get_kit(args.kit)
        present = present_corners(args.record or otaports.data_path(args.kit))
        side = capacitors.side_for(kit, capacitors.UNIT_TARGET_FF)
        for corner in present:
            capacitors.mim_factor(kit, side, corner.mim)
    except (KitError, otaports.PortError, CapacitorError) as error:
        print(f"sensitivity: error: {error}", file=sys.stderr)
        return 1

    # Workers forked from here inherit these, besides the limit that each fit sets.
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    evaluations = QUICK_EVALUATIONS if args.quick else capacitors.FIT_EVALUATIONS
    started = time.monotonic()
    outcomes = run_all(cases(), present, evaluations, args.kit)
    print(markdown(outcomes, evaluations, time.monotonic() - started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
