import importlib
import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares
from threadpoolctl import threadpool_limits

from kutla.kits import KitError, get_kit
from kutla.lf7 import cells as lf7_cells, lead as lead_device, measure, model, otaports
from kutla.lf7.structure import INPUT_NODE, NODES, TABLE, drivers

caparray = importlib.import_module("kutla.prim.caparray")

FC = 50e6
TERMINALS = {1: ("o1", "o4"), 2: ("o2", "o3")}
WIRING_ALLOWANCE_FF = 20.0      # a side, until the extracted lf7 gives the wiring of each node
UNIT_TARGET_FF = 25.0
UNIT_SPAN_FF = (20.0, 30.0)     # units tried around the target
MIN_UNITS = 4
TAU_TOLERANCE = 0.005           # residual of a drawn tau
SHARE_COST_LIMIT = 0.25         # points of ripple that n1's parasitic share may cost
BOOST_BOUNDS = (2.5, 3.5)       # dB, at every corner
BOOST_MARGIN = 0.01             # dB inside the bounds that the fit aims for
BOOST_WEIGHT = 10.0             # points of ripple that the fit gives for a dB of boost outside them
# The transient bench asks a pulse response to fall to a tenth within 100 ns at 50 MHz, a decay
# of 0.073 times 2 pi fc, so every pole of the model must decay at 0.1 times 2 pi fc or faster.
DECAY_MARGIN = 0.1
# Points of ripple for each unit of a pole's real part (2 pi fc) above -DECAY_MARGIN, at each corner
# and end of the control range. On the fit without lead devices, 3000 and 10000 stalled the search
# on the margin at 1.3 to 2.7 times the objective.
DECAY_WEIGHT = 1000.0
GDR_LIMIT = 5.0                 # %
GDR_MARGIN = 1.5                # points left for mismatch
BAND = np.geomspace(0.2, 1.5, 61)
DC = 1e-4
TUNE_STEPS = 30
TUNE_TOLERANCE = 1e-13          # nepers of lp at fc off its half-power level
TUNE_PROBE = 0.01               # first step of log(tune)
TUNE_LIMIT = 1e3                # the gm scale searched, either way from one
TUNE_SPAN = 0.01                # the gm scale at tt stays within 1 % of one
REACH_MARGIN = 0.02             # nepers of gm kept between 50 MHz and either end of the control range
LATTICE = 256                   # steps of the unit on which the fit places every MIM
FIT_STEPS = tuple(2.0 ** -k for k in range(3, 10))   # pattern steps, relative to each value
FIT_IMPROVEMENT = 1e-9          # points by which the objective must fall for a move
FIT_RESTARTS = 2
START_BOOST_SCALES = (0.2, 0.02, 0.002)   # dB, how firmly each start holds the boost at tt
FIT_EVALUATIONS = 6000
UNBOUNDED = -1e4               # fF, a floor that holds nothing
MIM_CORNER = {"tt": None, "ss": "high", "ff": "low"}

# LEAD
# Each side's capacitor sits behind its lead device, whose resistance puts a zero at
# 1 / (R C) in the integrator and takes back the OTA's lag near and above fc. R C of every
# node is LEAD_TIME at tt, the value of a sweep of the fit (design note "lf7 on SKY130",
# Stability). The device's resistance falls at the fast corners, where full code needs the
# most lead, and rises at ss_hot_low, where the lead costs gm.
LEAD_TIME = 0.4e-9             # s
LEAD_REFERENCE_UM = 1.0        # finger width whose corner ratios the fit uses before W is drawn

# LEAP-FROG FILTER PAPER, SECTION III
# Its capacitors at 1.35 mS and 300 MHz, printed beside ours and used for nothing else.
PAPER_GM = 1.35e-3
PAPER_FC = 300e6
PAPER_C_PF = (0.1635, 0.5608, 0.7884, 0.9237, 1.0617, 1.2891, 2.0468)


class CapacitorError(Exception):
    pass


def record_path(kit):
    return otaports.DATA / f"lf7_{kit}_capacitors.json"


# NODE LOADS

def node_ports(table=TABLE):
    """OTA ports on each side of each node, as {node: {"p": [...], "n": [...]}}.

    A port appears once for every OTA instance that puts it there.
    """
    found = {node: {"p": [], "n": []} for node in NODES}
    for ota in table:
        found[ota.reads]["p"].append("inp")
        found[ota.reads]["n"].append("inn")
    for node, items in drivers(table).items():
        for _, item in items:
            first, second = TERMINALS[item.pair]
            if item.sign < 0:
                first, second = second, first
            found[node]["p"].append(first)
            found[node]["n"].append(second)
    return found


@dataclass(frozen=True)
class Corner:
    name: str
    gm: complex                  # S, mean of the two pairs, at fc
    extracted: dict              # fF by port, extracted OTA at this corner
    device: dict                 # fF by port, schematic OTA at this corner
    wiring: dict                 # fF by port, extracted less schematic at tt
    conductance: dict            # S by output terminal
    mim: str = None              # the MIM's corner: None, "high" or "low"
    ends: dict = None            # S, pair 1's gm at 50 MHz at code 0 ("low") and full code ("high")


def corners_from_records(extracted, schematic):
    """Corners of the port records, extracted and schematic, with the MIM corner of each process."""
    if "admittance" not in extracted:
        raise CapacitorError("the extracted port record holds no transconductance or output conductance; "
                             "run the port bench again and write the record with python3 -m kutla.lf7.otaports")
    names = list(extracted["corners"])
    if set(names) != set(schematic["corners"]):
        raise CapacitorError("the extracted and schematic port records hold different corners")
    if "tt" not in names:
        raise CapacitorError("the port records hold no tt corner")
    wiring = {port: extracted["corners"]["tt"][port] - schematic["corners"]["tt"][port]
              for port in otaports.PORTS}
    found = []
    for name in names:
        process = name.split("_")[0]
        if process not in MIM_CORNER:
            raise CapacitorError(f"corner {name}: no MIM corner for process {process}")
        admittance = extracted["admittance"][name]
        gm = (complex(*admittance["gm1"]) + complex(*admittance["gm2"])) / 2 * 1e-6
        conductance = {terminal: admittance[f"g_{terminal}"] * 1e-6 for terminal in ("o1", "o2", "o3", "o4")}
        ends = {end: complex(*admittance[f"gm_{end}"]) * 1e-6 for end in ("low", "high") if f"gm_{end}" in admittance}
        found.append(Corner(name, gm, extracted["corners"][name], schematic["corners"][name], wiring,
                            conductance, MIM_CORNER[process], ends or None))
    return found


@dataclass(frozen=True)
class Load:
    """A node's parasitic at one corner, fF a side (mean of p and n), and its conductance in S."""
    device: float
    ota_wiring: float
    wiring: float
    extracted: float             # the extracted OTA's ports, which hold device and OTA wiring at this corner
    conductance: float

    @property
    def total(self):
        return self.extracted + self.wiring


def node_loads(corner, allowance=WIRING_ALLOWANCE_FF, table=TABLE):
    found = []
    for node, sides in node_ports(table).items():
        def mean(values, terminals_only=False):
            parts = [sum(values[port] for port in sides[side]
                         if not terminals_only or port.startswith("o")) for side in ("p", "n")]
            return sum(parts) / 2
        found.append(Load(mean(corner.device), mean(corner.wiring), allowance, mean(corner.extracted),
                          mean(corner.conductance, terminals_only=True)))
    return found


# MIM

def mim_factor(kit, side, corner):
    """A square unit's value at the MIM corner over its nominal value."""
    if corner is None:
        return 1.0
    nominal = kit.extra["mim"]
    try:
        moved = kit.extra["mim_corners"][corner]
    except KeyError:
        raise CapacitorError(f"kit {kit.name} has no MIM corner {corner}") from None
    return (moved["ca"] * (side + moved["dw"]) ** 2) / (nominal["ca"] * (side + nominal["dw"]) ** 2)


# RESPONSE AT ONE CORNER

@dataclass
class Response:
    corner: str
    tune: float
    gdr: float                   # % of out, fc/5 to 1.5 fc
    boost: float                 # dB of out at fc
    pole: complex = None         # least-damped pole, in 2 pi fc, imaginary part >= 0 (None only when made by hand)
    where: str = "at fc"         # the control current of that pole: at fc, code 0 or full code
    reach: tuple = None          # gm scale at code 0 and at full code, where the record holds them

    @property
    def decay(self):
        """Real part of the least-damped pole in 2 pi fc; positive for a pole that grows."""
        return self.pole.real

    @property
    def pole_fc(self):
        """Frequency of the least-damped pole in multiples of fc."""
        return self.pole.imag


ENDS = {"low": "at code 0", "high": "at full code"}
SEARCH = np.geomspace(0.25, 4.0, 49)
LEVEL = measure.HALF_POWER_DB * math.log(10) / 20     # half power in nepers


def _excess(name, taus, loss, lead, tune, weights, series=None):
    """Nepers by which lp at fc lies above its half-power level."""
    lp, _ = model.solve(np.array([DC, 1.0]), taus, loss=loss, lead=lead, tune=tune, weights=weights, series=series)
    magnitude = np.abs(lp)
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise CapacitorError(f"{name}: lp is {lp[0]:g} at dc and {lp[1]:g} at fc with a gm scale of {tune:g}")
    return math.log(magnitude[1] / magnitude[0]) + LEVEL


def tune_to_fc(name, taus, loss, lead, weights=None, series=None):
    """gm scale that puts lp's half-power point at fc.

    A secant search on log(tune) takes lp at fc to its half-power level within TUNE_TOLERANCE,
    and the first crossing read on a coarse grid, as the benches read it, must then lie at fc.
    The tolerance is far below any step of the fit, so the figures are continuous in the
    capacitors to within a few bits.
    """
    here, error = 0.0, _excess(name, taus, loss, lead, 1.0, weights, series)
    there = TUNE_PROBE
    for _ in range(TUNE_STEPS):
        if abs(error) <= TUNE_TOLERANCE:
            break
        if abs(there) > math.log(TUNE_LIMIT):
            raise CapacitorError(f"{name}: the gm search left {1 / TUNE_LIMIT:g} to {TUNE_LIMIT:g} times the unit gm")
        other = _excess(name, taus, loss, lead, math.exp(there), weights, series)
        if other == error:
            raise CapacitorError(f"{name}: lp at fc does not move with the gm scale")
        here, error, there = there, other, there - other * (there - here) / (other - error)
    else:
        raise CapacitorError(f"{name}: the gm search did not settle in {TUNE_STEPS} steps")
    tune = math.exp(here)

    points = np.concatenate([[DC], SEARCH])
    lp, _ = model.solve(points, taus, loss=loss, lead=lead, tune=tune, weights=weights, series=series)
    try:
        first = measure.fc_hz(measure.Table(name, points, {"lp": lp}), "lp")
    except measure.TableError as error:
        raise CapacitorError(f"{name}: {error}") from None
    if abs(math.log(first)) > math.log(SEARCH[1] / SEARCH[0]):
        raise CapacitorError(f"{name}: lp falls to half power first at {first:.3f} fc, not at fc")
    return tune


def respond(name, taus, loss, lead, weights=None, series=None):
    """Retune the gm scale until lp's half-power point is fc, then read out's ripple and boost.

    The least-damped pole is that of the same equations at the same gm scale, with the
    first-order stand-in of kutla.lf7.model.poles for the gm's phase.
    """
    tune = tune_to_fc(name, taus, loss, lead, weights, series)
    _, delay = model.group_delays(BAND, taus, loss=loss, lead=lead, tune=tune, weights=weights, series=series)
    _, out = model.solve(np.array([DC, 1.0]), taus, loss=loss, lead=lead, tune=tune, weights=weights, series=series)
    pole = model.least_damped(model.poles(taus, loss=loss, lead=lead, tune=tune, series=series))

    # the mean over linear frequency, as kutla.lf7.measure takes it on a bench's table
    mean = np.trapezoid(delay, BAND) / (BAND[-1] - BAND[0])
    return Response(name, tune, 100 * (delay.max() - delay.min()) / mean,
                    20 * math.log10(abs(out[1]) / abs(out[0])), pole)


@dataclass
class Filter:
    """What the capacitors of every node see at each corner."""
    kit: object
    corners: list
    loads: dict                  # corner name: [Load] by node
    side: float                  # um, side of the unit whose MIM corners are used
    weights: dict = None         # out weights by node, the table's when None
    n1_follows_others: bool = False  # n1's capacitance moves as the others' do on average (the share's cost)
    lead_time: float = None      # s, R C of every node's lead at tt; None for no lead devices
    lead_record: dict = None     # lead device resistance by corner and finger width
    lead_fingers: tuple = None   # drawn (fingers, finger width) per node; None while R C follows lead_time

    def taus(self, corner, mim):
        factor = mim_factor(self.kit, self.side, corner.mim)
        totals = np.array([value * factor + load.total for load, value in zip(self.loads[corner.name], mim)])
        if self.n1_follows_others:
            typical = np.array([value + load.total for load, value in zip(self.loads["tt"], mim)])
            first = NODES.index(INPUT_NODE)
            others = [index for index in range(len(NODES)) if index != first]
            totals[first] = typical[first] * np.mean(totals[others] / typical[others])
        return 2 * math.pi * FC * totals * 1e-15 / abs(corner.gm)

    def series(self, corner, mim):
        """(mim, theta) of every node's lead branch for kutla.lf7.model, or None without lead devices."""
        if self.lead_time is None:
            return None
        # a fit without a floor can ask for less than no MIM, which has no branch
        nominal = np.maximum(np.asarray(mim, dtype=float), 0.0)
        farads = nominal * mim_factor(self.kit, self.side, corner.mim) * 1e-15
        if self.lead_fingers is None:
            ratio = (lead_device.resistance(self.lead_record, corner.name, LEAD_REFERENCE_UM)
                     / lead_device.resistance(self.lead_record, "tt", LEAD_REFERENCE_UM))
            ohms = np.divide(self.lead_time * ratio, nominal * 1e-15, out=np.zeros_like(nominal), where=nominal > 0)
        else:
            ohms = np.array([lead_device.resistance(self.lead_record, corner.name, width) / fingers
                             for fingers, width in self.lead_fingers])
        omega = 2 * math.pi * FC
        return omega * farads / abs(corner.gm), omega * ohms * farads

    def respond(self, corner, mim):
        loss = np.array([load.conductance for load in self.loads[corner.name]]) / abs(corner.gm)
        taus, series = self.taus(corner, mim), self.series(corner, mim)
        found = respond(corner.name, taus, loss, math.atan2(corner.gm.imag, corner.gm.real), self.weights, series)

        # At code 0 and full code the same capacitors meet the gm of that control current,
        # with its own phase at 50 MHz taken as linear in frequency.
        for end, gm in (corner.ends or {}).items():
            pole = model.least_damped(model.poles(taus, loss=loss, lead=math.atan2(gm.imag, gm.real),
                                                  tune=abs(gm) / abs(corner.gm), series=series))
            if pole.real > found.pole.real:
                found = replace(found, pole=pole, where=ENDS[end])
        if corner.ends:
            found = replace(found, reach=tuple(abs(corner.ends[end]) / abs(corner.gm) for end in ("low", "high")))
        return found

    def responses(self, mim):
        return [self.respond(corner, mim) for corner in self.corners]


def make_filter(kit, corners, allowance=WIRING_ALLOWANCE_FF, side=None, weights=None, lead_time=None,
                lead_record=None, lead_fingers=None):
    if side is None:
        side = side_for(kit, UNIT_TARGET_FF)
    if lead_time is not None and lead_record is None:
        lead_record = lead_device.read_record(lead_device.record_path(kit.name), [corner.name for corner in corners])
    return Filter(kit, corners, {corner.name: node_loads(corner, allowance) for corner in corners}, side, weights,
                  lead_time=lead_time, lead_record=lead_record, lead_fingers=lead_fingers)


# FIT

def boost_violation(boost, bounds):
    if bounds is None:
        return 0.0
    low, high = bounds
    return max(0.0, low - boost, boost - high)


def decay_violation(found, margin=DECAY_MARGIN):
    """How far, in 2 pi fc, the least-damped pole's real part lies above -margin."""
    return max(0.0, found.decay + margin)


def least_damped(responses):
    """The response whose least-damped pole has the greatest real part, the first of equals."""
    return max(responses, key=lambda found: found.decay)


def reach_violation(found, margin=REACH_MARGIN):
    """How far, in nepers of gm, 50 MHz lies outside the control range at a corner, margin included."""
    if found.reach is None:
        return 0.0
    low, high = (math.log(value) for value in found.reach)
    tune = math.log(found.tune)
    return max(0.0, tune - high + margin, low + margin - tune)


def objective(responses, bounds):
    """Worst ripple, with penalties for a boost outside bounds, for a gm scale at tt away from one,
    for 50 MHz outside the control range at any corner, and for a pole at any corner that decays
    slower than DECAY_MARGIN.

    The capacitors are set for the OTA's gm at tt, where the control range was centred,
    so a fit that scaled every capacitor up to shrink n1's share would leave the code
    range behind.
    """
    typical = next(found for found in responses if found.corner == "tt")
    inner = None if bounds is None else (bounds[0] + BOOST_MARGIN, bounds[1] - BOOST_MARGIN)
    return (max(found.gdr for found in responses)
            + BOOST_WEIGHT * sum(boost_violation(found.boost, inner) for found in responses)
            + 100 * max(0.0, abs(math.log(typical.tune)) - TUNE_SPAN)
            + 100 * sum(reach_violation(found) for found in responses)
            + DECAY_WEIGHT * sum(decay_violation(found) for found in responses))


def directions(size):
    """Pattern directions in a fixed order: each axis, then each pair of axes in all four senses."""
    found = []
    for index in range(size):
        for sign in (1, -1):
            vector = np.zeros(size, dtype=np.int64)
            vector[index] = sign
            found.append(vector)
    for first in range(size):
        for second in range(first + 1, size):
            for signs in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                vector = np.zeros(size, dtype=np.int64)
                vector[[first, second]] = signs
                found.append(vector)
    return found


def fit(filter_, start, floor, bounds=BOOST_BOUNDS, evaluations=FIT_EVALUATIONS, node6=False):
    """MIM per side, fF, that minimises the worst corner's ripple with the boost held within bounds.

    A pattern search on a lattice of 1/LATTICE of the unit: from the start rounded to the
    lattice, each step of FIT_STEPS polls the directions in their fixed order, moves by the
    first that lowers the objective by FIT_IMPROVEMENT and polls again, and passes to the next
    step when none does. The steps are then run again from the point reached, at most
    FIT_RESTARTS times, while that still lowers the objective. Every point visited lies on the
    lattice, so hosts whose figures differ in the last bits visit the same points and end on
    the same one. The search stops after `evaluations` distinct points. Every value is held at
    or above floor. With node6, a weight from n6 into out is fitted too, on a lattice of
    1/LATTICE of a unit output; identical unit OTAs can't give it, and it is kept for
    comparison. Returns the values and the corner responses, and with node6 the weight as well.
    """
    quantum = caparray.capacitance(filter_.kit, filter_.side, filter_.side) / LATTICE
    size = len(start)
    # the n6 weight has no floor
    lowest = np.full(size + (1 if node6 else 0), np.iinfo(np.int64).min // 2)
    lowest[:size] = math.ceil(floor / quantum - 1e-9)
    state = np.maximum(np.round(np.asarray(start, dtype=float) / quantum).astype(np.int64), lowest[:size])
    if node6:
        state = np.append(state, 0)

    def unpack(counts):
        values = counts[:size] * quantum
        if not node6:
            return values, filter_
        return values, replace(filter_, weights={"n5": 2, "n7": -5, "n6": counts[size] / LATTICE})

    seen = {}

    def cost(counts):
        key = tuple(int(count) for count in counts)
        if key not in seen:
            values, trial = unpack(counts)
            try:
                seen[key] = objective(trial.responses(values), bounds)
            except CapacitorError:
                seen[key] = 1e6
        return seen[key]

    best = cost(state)
    order = directions(len(state))
    for _ in range(1 + FIT_RESTARTS):
        before = best
        for step in FIT_STEPS:
            moved = True
            while moved and len(seen) < evaluations:
                moved = False
                sizes = np.maximum(1, np.round(step * np.abs(state[:size]))).astype(np.int64)
                if node6:
                    sizes = np.append(sizes, max(1, round(step * LATTICE)))
                for direction in order:
                    if len(seen) >= evaluations:
                        break
                    trial = np.maximum(state + direction * sizes, lowest)
                    if np.array_equal(trial, state):
                        continue
                    value = cost(trial)
                    if value < best - FIT_IMPROVEMENT:
                        state, best, moved = trial, value, True
                        break
        if best >= before - FIT_IMPROVEMENT:
            break

    values, trial = unpack(state)
    if node6:
        return values, trial.responses(values), state[size] / LATTICE
    return values, trial.responses(values)


def corner_fit(filter_, start, floor, bounds=BOOST_BOUNDS, evaluations=FIT_EVALUATIONS, node6=False):
    """The fit from each start of START_BOOST_SCALES, keeping the lowest objective.

    Every start is pre-distorted at tt with the boost held more or less firmly, because the
    pattern search ends in the basin of its start, and a start with the boost far outside
    its bounds can end there. A later start is kept only when it is lower by FIT_IMPROVEMENT.
    """
    best = None
    for scale in START_BOOST_SCALES:
        found = fit(filter_, predistort(filter_, start, floor, boost_scale=scale), floor, bounds, evaluations, node6)
        value = objective(found[1], bounds)
        if best is None or value < best[0] - FIT_IMPROVEMENT:
            best = (value, found)
    return best[1]


def predistort(filter_, start, floor, corner="tt", boost_scale=0.2):
    """MIM per side, fF, fitted at one corner, at or above floor.

    The group delay of out from fc/5 to 1.5 fc is fitted to the paper's H(s), its boost
    to the middle of BOOST_BOUNDS, and lp's half-power point is held at fc, so that the
    gm scale stays at one there. The magnitude curve is left free, because fitting it
    too trades ripple for a few hundredths of a dB.
    """
    from kutla.lf7 import reference

    typical = next(found for found in filter_.corners if found.name == corner)
    target = reference.model("out", 1 / (2 * math.pi))
    _, delay = reference.response(target, BAND / (2 * math.pi))
    boost = sum(BOOST_BOUNDS) / 2
    loss = np.array([load.conductance for load in filter_.loads[corner]]) / abs(typical.gm)
    lead = math.atan2(typical.gm.imag, typical.gm.real)
    points = np.array([DC, 1.0])

    def residuals(vector):
        taus = filter_.taus(typical, vector * 100)
        series = filter_.series(typical, vector * 100)
        lp, out = model.solve(points, taus, loss=loss, lead=lead, weights=filter_.weights, series=series)
        _, delays = model.group_delays(BAND, taus, loss=loss, lead=lead, weights=filter_.weights, series=series)
        corner_level = 20 * math.log10(abs(lp[1]) / abs(lp[0])) + 10 * math.log10(2)
        return np.concatenate([(delays - delay) / delay.mean() / 0.005,
                               [(20 * math.log10(abs(out[1]) / abs(out[0])) - boost) / boost_scale,
                                corner_level / 0.001]])

    lower = np.full(len(start), floor / 100)
    first = np.maximum(np.asarray(start, dtype=float) / 100, lower * 1.001)
    done = least_squares(residuals, first, bounds=(lower, np.inf), xtol=1e-10, ftol=1e-10, max_nfev=2000)
    return done.x * 100


def start_values(filter_, taus):
    """MIM per side that gives the paper's tau at tt before any fit."""
    typical = next(corner for corner in filter_.corners if corner.name == "tt")
    loads = filter_.loads["tt"]
    return [tau * abs(typical.gm) / (2 * math.pi * FC) * 1e15 - load.total for tau, load in zip(taus, loads)]


# UNITS

def side_for(kit, value):
    return caparray.unit_side(kit, value) * kit.dbu


def trim_of(kit, side, units):
    """Whole units and the trim unit's length in dbu (0 for none) that a value in units draws."""
    whole = math.floor(units)
    if units - whole <= 1e-9:
        return whole, 0
    return whole, caparray.trim_length(kit, round(side / kit.dbu), units - whole)


def drawn(kit, side, units):
    """Drawn value in fF of a capacitor of whole units and at most one trim unit, and the trim's fraction."""
    whole, length = trim_of(kit, side, units)
    unit = caparray.capacitance(kit, side, side)
    if not length:
        return whole * unit, 0.0
    if length < caparray.least_side(kit):
        return None, units - whole
    return whole * unit + caparray.capacitance(kit, side, length * kit.dbu), units - whole


def drawable(kit, side, units):
    """units as drawn: the whole units and the trim unit of the grid length nearest the fraction.

    The trim's fraction is given to 4 decimals, which is finer than a grid step of its length,
    so kutla lf7 cells draws the same trim from the record.
    """
    whole, length = trim_of(kit, side, units)
    if not length:
        return float(whole)
    return whole + round(caparray.capacitance(kit, side, length * kit.dbu) / caparray.capacitance(kit, side, side), 4)


@dataclass
class Node:
    name: str
    target: float                # fF of MIM a side, fitted
    units: float                 # units a side, whole part and trim fraction
    mim: float                   # fF drawn a side at the kit's nominal
    total: float                 # fF a side at tt with the parasitic
    residual: float              # drawn tau over fitted tau, less one
    load: Load                   # at tt
    mim_high: float = None
    mim_low: float = None

    @property
    def share(self):
        return self.load.total / self.total


def choose_units(kit, targets, loads, floor_units=MIN_UNITS, span=UNIT_SPAN_FF, pinned=()):
    """Square unit nearest UNIT_TARGET_FF whose counts meet every node's tau within TAU_TOLERANCE.

    A node named in pinned takes floor_units whole units. Returns the side in um and the nodes,
    or raises CapacitorError when no unit in span works.
    """
    grid = kit.nm("grid") * kit.dbu
    low, high = (side_for(kit, value) for value in span)
    sides = sorted(np.arange(low, high + grid / 2, grid), key=lambda side: abs(caparray.capacitance(kit, side, side)
                                                                              - UNIT_TARGET_FF))
    reasons = []
    for side in sides:
        unit = caparray.capacitance(kit, side, side)
        nodes = []
        for name, target, load in zip(NODES, targets, loads):
            if name in pinned:
                units = float(floor_units)
            else:
                units = target / unit
                if units < floor_units:
                    reasons.append(f"{name} needs {units:.2f} units of {unit:.2f} fF")
                    break
                whole = math.floor(units)
                candidates = [float(whole), float(whole + 1), drawable(kit, side, units)]
                best = None
                for candidate in candidates:
                    value, _ = drawn(kit, side, candidate)
                    if value is None:
                        continue
                    error = abs((value + load.total) / (target + load.total) - 1)
                    if best is None or error < best[0]:
                        best = (error, candidate)
                units = best[1]
            value, _ = drawn(kit, side, units)
            total = value + load.total
            residual = total / (target + load.total) - 1
            if name not in pinned and abs(residual) > TAU_TOLERANCE:
                reasons.append(f"{name} is {100 * residual:+.2f} % off with units of {unit:.2f} fF")
                break
            nodes.append(Node(name, target, units, value, total, residual, load))
        else:
            return side, nodes
    raise CapacitorError("no unit from {:g} to {:g} fF meets every tau within {:g} %: {}".format(
        *span, 100 * TAU_TOLERANCE, reasons[-1] if reasons else "no unit tried"))


# REFUSALS

def cost_of_share(filter_, design):
    """Points of worst-corner ripple lost because n1's capacitance does not move as the others' do."""
    follows = replace(filter_, n1_follows_others=True).responses(design)
    return max(found.gdr for found in filter_.responses(design)) - max(found.gdr for found in follows)


def share_refusals(cost, share, limit=SHARE_COST_LIMIT):
    if cost > limit:
        return [f"n1's parasitic share of {100 * share:.0f} % costs {cost:.2f} points of ripple at the worst corner, "
                f"more than {limit:g}"]
    return []


def floor_refusals(nodes, pinned, unit, tolerance=TAU_TOLERANCE):
    """Nodes held at the floor whose floor, in the unit chosen, lies further from the fitted tau than tolerance.

    The fit's floor is counted in the target unit, so another unit moves it.
    """
    return [f"{node.name}: held at the {MIN_UNITS}-unit floor, where {MIN_UNITS} units of {unit:.2f} fF put tau "
            f"{100 * node.residual:+.2f} % off the fit" for node in nodes
            if node.name in pinned and abs(node.residual) > tolerance]


def boost_refusals(responses, bounds=BOOST_BOUNDS):
    return [f"{found.corner}: boost {found.boost:.2f} dB is outside {bounds[0]:g} to {bounds[1]:g} dB"
            for found in responses if boost_violation(found.boost, bounds)]


def reach_refusals(responses):
    found = []
    for response in responses:
        if response.reach is None:
            continue
        low, high = response.reach
        if response.tune > high:
            found.append(f"{response.corner}: 50 MHz needs {response.tune:.3f} times the gm, more than full code "
                         f"gives ({high:.3f})")
        elif response.tune < low:
            found.append(f"{response.corner}: 50 MHz needs {response.tune:.3f} times the gm, less than code 0 "
                         f"gives ({low:.3f})")
    return found


def pole_refusals(responses, margin=DECAY_MARGIN):
    found = []
    for response in responses:
        if not decay_violation(response, margin):
            continue
        where = (f"pole pair at {response.pole_fc * FC / 1e6:.1f} MHz ({response.pole_fc:.3f} fc)"
                 if response.pole_fc > 0 else "real pole")
        how = "grows" if response.decay > 0 else "decays too slowly"
        found.append(f"{response.corner}: {where} {response.where} {how}, real part {response.decay:+.3f} "
                     f"times 2 pi fc, above -{margin:g}")
    return found


# LEAD DEVICES

def lead_fingers(kit, width):
    """Fingers and finger width (um) of a lead device of total width `width`, as kutla lf7 cells draws it."""
    try:
        return lf7_cells.lead_fingers(kit, width)
    except KitError as error:
        raise CapacitorError(f"lead device: {error}") from None


def lead_widths(kit, record, lead_time, mim, corner="tt", steps=8):
    """(fingers, finger width) of every node's lead device, whose resistance with the node's MIM
    (fF a side, drawn) makes lead_time at the corner. A node whose device would be narrower
    than the kit allows takes the least width, and a smaller R C."""
    least = kit.w_range[0]
    found = []
    for value in mim:
        target = lead_time / (value * 1e-15)
        width = lead_device.resistance(record, corner, LEAD_REFERENCE_UM) * LEAD_REFERENCE_UM / target
        for _ in range(steps):
            count, finger = lead_fingers(kit, max(width, least))
            actual = lead_device.resistance(record, corner, finger) / count
            width = max(width, least) * actual / target
        found.append(lead_fingers(kit, max(width, least)))
    return found


# SIZING

@dataclass
class Sizing:
    kit: str
    corners: list
    nodes: list
    side: float                  # um
    unit: float                  # fF at the kit's nominal
    responses: list              # predicted at every corner with the drawn capacitors
    fault: list                  # the same with one unit taken from one side of C7
    share_cost: float            # points of worst-corner ripple that n1's share costs
    allowance: float
    gm_typical: complex
    refusals: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    schematic_responses: list = None   # the same capacitors with the schematic OTA and no wiring
    lead_fingers: tuple = None   # (fingers, finger width in um) of each node's lead device
    lead_time: float = None      # s

    @property
    def worst(self):
        return max(self.responses, key=lambda found: found.gdr)

    def paper(self):
        """The paper's capacitors scaled to 50 MHz and our gm at tt, fF."""
        scale = abs(self.gm_typical) / PAPER_GM * PAPER_FC / FC
        return [value * 1e3 * scale for value in PAPER_C_PF]


# One BLAS thread, so that the sums inside numpy's solves are taken in one order on every host.
@threadpool_limits.wrap(limits=1)
def size_capacitors(kit_name, taus, extracted=None, schematic=None, allowance=WIRING_ALLOWANCE_FF,
                    evaluations=FIT_EVALUATIONS, bounds=BOOST_BOUNDS, lead_time=LEAD_TIME):
    kit = get_kit(kit_name)
    if extracted is None:
        extracted = otaports.read_record(otaports.data_path(kit_name))
    if schematic is None:
        schematic = otaports.read_record(otaports.data_path(kit_name, "schematic"))
    corners = corners_from_records(extracted, schematic)
    typical = next(corner for corner in corners if corner.name == "tt")
    filter_ = make_filter(kit, corners, allowance, lead_time=lead_time)
    unit_target = caparray.capacitance(kit, filter_.side, filter_.side)
    floor = MIN_UNITS * unit_target

    # A node whose parasitic leaves less than the least array for its tau is refused, and
    # the corner fit then works around the tau that it can get.
    start = start_values(filter_, taus)
    wanted = predistort(filter_, start, UNBOUNDED)
    refusals = []
    for name in (name for name, value in zip(NODES, wanted) if value < floor):
        index = NODES.index(name)
        refusals.append(f"{name}: a fit at tt without the {MIN_UNITS}-unit floor wants {wanted[index]:.1f} fF of "
                        f"MIM a side, less than {MIN_UNITS} units ({floor:.1f} fF), because its parasitic is "
                        f"{filter_.loads['tt'][index].total:.1f} fF a side, so no array can give its tau")
    targets, _ = corner_fit(filter_, start, floor, bounds, evaluations)
    pinned = tuple(name for name, value in zip(NODES, targets) if value <= floor * (1 + 1e-9))

    side, nodes = choose_units(kit, targets, filter_.loads["tt"], pinned=pinned)
    unit = caparray.capacitance(kit, side, side)
    for node in nodes:
        node.mim_high = node.mim * mim_factor(kit, side, "high")
        node.mim_low = node.mim * mim_factor(kit, side, "low")
    mim = np.array([node.mim for node in nodes])
    fingers = None if lead_time is None else tuple(lead_widths(kit, filter_.lead_record, lead_time, mim))
    filter_ = replace(filter_, side=side, lead_fingers=fingers)
    responses = filter_.responses(mim)

    faulted = mim.copy()
    faulted[NODES.index("n7")] -= unit / 2
    fault = filter_.responses(faulted)

    # The filter's schematic holds the schematic OTA, which has neither the OTA's wiring
    # nor the allowance, so its own prediction is made for the bench runs to be read against.
    schematic_filter = make_filter(kit, corners_from_records(schematic, schematic), 0.0, side, lead_time=lead_time,
                                   lead_record=filter_.lead_record, lead_fingers=fingers)
    schematic_responses = schematic_filter.responses(mim)

    # The share's cost is read on the design fitted at tt alone, where n1 is right whether or
    # not its parasitic follows the MIM; the corner fit would otherwise lean on the share.
    share_cost = cost_of_share(filter_, predistort(filter_, start, floor))

    sizing = Sizing(kit_name, corners, nodes, side, unit, responses, fault, share_cost, allowance, typical.gm,
                    refusals, schematic_responses=schematic_responses, lead_fingers=fingers, lead_time=lead_time)
    sizing.refusals += floor_refusals(nodes, pinned, unit)
    sizing.refusals += share_refusals(share_cost, nodes[0].share)
    sizing.refusals += boost_refusals(responses, bounds)
    sizing.refusals += reach_refusals(responses)
    sizing.refusals += pole_refusals(responses)
    worst = sizing.worst
    if worst.gdr > GDR_LIMIT - GDR_MARGIN:
        sizing.notes.append(f"the worst corner ({worst.corner}, {worst.gdr:.2f} %) leaves less than "
                            f"{GDR_MARGIN:g} points to the {GDR_LIMIT:g} % ripple row for mismatch")
    return sizing


# NODE-6 PATH

@threadpool_limits.wrap(limits=1)
def node6_comparison(kit_name, taus, evaluations=FIT_EVALUATIONS):
    """Corner responses of the corner fit without and with a fitted n6 weight into out, and the weight.

    The path is fitted from the plain fit's capacitors, so it can only lower the objective.
    """
    kit = get_kit(kit_name)
    extracted = otaports.read_record(otaports.data_path(kit_name))
    schematic = otaports.read_record(otaports.data_path(kit_name, "schematic"))
    filter_ = make_filter(kit, corners_from_records(extracted, schematic))
    floor = MIN_UNITS * caparray.capacitance(kit, filter_.side, filter_.side)
    plain, without = corner_fit(filter_, start_values(filter_, taus), floor, evaluations=evaluations)
    _, with_path, weight = fit(filter_, plain, floor, evaluations=evaluations, node6=True)
    return without, with_path, weight


def main(argv=None):
    import argparse
    import sys

    from kutla.lf7.size import match_d

    parser = argparse.ArgumentParser(prog="python3 -m kutla.lf7.capacitors",
                                     description="Corner table of the capacitor fit with and without a node-6 path.")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        without, with_path, weight = node6_comparison(args.kit, match_d())
    except (CapacitorError, otaports.PortError) as error:
        print(f"capacitors: error: {error}", file=sys.stderr)
        return 1
    print(f"n6 weight into out {weight:+.4f} unit outputs")
    print(f"{'corner':13} {'gdr %':>7} {'boost dB':>8} {'gdr % n6':>8} {'boost dB n6':>11}")
    for plain, path in zip(without, with_path):
        print(f"{plain.corner:13} {plain.gdr:7.2f} {plain.boost:8.2f} {path.gdr:8.2f} {path.boost:11.2f}")
    print(f"{'worst':13} {max(found.gdr for found in without):7.2f} {'':8} {max(found.gdr for found in with_path):8.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
