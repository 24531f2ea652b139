import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import sympy as sp

from kutla.kits import get_kit
from kutla.lf7 import capacitors, cells, otaports
from kutla.lf7.structure import INPUT_NODE, NODES, TABLE, check, drivers, summation

# LEAP-FROG FILTER PAPER, SECTION III
# D(s) in ascending powers of s, and the printed solution, kept as text so that
# the number of printed digits is known.
PAPER_D = ("1", "3.176156", "4.676709", "4.255922", "2.554179", "1.095656", "0.291094", "0.055617")
PAPER_TAU = ("0.19106", "0.47905", "0.64409", "0.74214", "0.84224", "1.00706", "1.49877")
PAPER_ALPHA = {"alpha5": "0.662536", "alpha7": "0.337464"}

ROOT_TOLERANCE = 0.005          # real zero pair at +-1, design review R1
RESIDUAL_TOLERANCE = 1e-12      # solved D(s) against the paper's coefficients

s = sp.Symbol("s")
TAU = sp.symbols("tau1:8", positive=True)


OTA_KITS = ("sky130",)     # kits whose unit OTA is built and has a port record

# Figures of the capacitor record against a fresh sizing. One unit moved at any node moves
# its MIM by 25 fF and the predicted figures by far more than these.
RECORD_TOLERANCE = {"mim_ff": 0.01, "gdr_pct": 0.001, "boost_db": 0.001, "pole_re_wc": 0.001, "pole_f_fc": 0.001}
FIGURES = {"gdr_pct", "boost_db"}
POLE_FIGURES = {"pole_re_wc", "pole_f_fc"}     # a record written before the pole check holds neither


class SizeError(Exception):
    pass


def derive(table=TABLE, weights=None):
    """D(s), N(s) of lp and N(s) of out from the structure table, normalised to D(0) = 1.

    Gains are in unit gm and every capacitor is tau_k. weights maps a node to the
    weight of its path into out; without it the table's unit-output counts are used.
    """
    check(table)
    voltage = {node: sp.Symbol(f"V_{node}") for node in NODES}
    equations = []
    for tau, node in zip(TAU, NODES):
        current = sum(item.sign * voltage[ota.reads] for ota, item in drivers(table)[node])
        if node == INPUT_NODE:
            current += 1
        equations.append(sp.Eq(tau * s * voltage[node], current))
    solution = sp.solve(equations, list(voltage.values()), dict=True)
    if len(solution) != 1:
        raise SizeError("the node equations of the structure table have no single solution")
    solution = solution[0]

    if weights is None:
        weights = summation(table, "out")
    lp = sum(solution[voltage[node]] * count for node, count in summation(table, "lp").items())
    out = sum(solution[voltage[node]] * weight for node, weight in weights.items())

    numerator_lp, denominator = sp.fraction(sp.cancel(sp.together(lp)))
    scale = sp.Poly(denominator, s).coeff_monomial(1)
    denominator = sp.expand(denominator / scale)
    numerator_out = sp.cancel(sp.together(out * denominator))
    if not numerator_out.is_polynomial(s):
        raise SizeError("out does not share the denominator of lp")
    return (sp.Poly(denominator, s), sp.Poly(sp.expand(numerator_lp / scale), s),
            sp.Poly(sp.expand(numerator_out), s))


def cauer(coefficients):
    """Time constants of a lossy-first leap-frog chain from D(s), by continued fraction.

    Odd(D)/Even(D) = tau1 s + 1/(tau2 s + 1/(tau3 s + ...)) for a chain whose first
    integrator carries the loss.
    """
    even = sum(sp.Rational(c) * s**k for k, c in enumerate(coefficients) if k % 2 == 0)
    odd = sum(sp.Rational(c) * s**k for k, c in enumerate(coefficients) if k % 2 == 1)
    numerator, denominator = sp.Poly(odd, s), sp.Poly(even, s)
    taus = []
    while not denominator.is_zero:
        quotient, remainder = sp.div(numerator, denominator)
        if quotient.degree() != 1 or quotient.coeff_monomial(1) != 0 or quotient.coeff_monomial(s) <= 0:
            raise SizeError("D(s) does not expand as a leap-frog chain with positive time constants")
        taus.append(quotient.coeff_monomial(s))
        numerator, denominator = denominator, remainder
    return taus


def match_d(table=TABLE, coefficients=PAPER_D):
    """Solve the table's D(s) coefficients against the given ones for tau1 .. tau7."""
    denominator, _, _ = derive(table)
    target = [sp.Rational(c) for c in coefficients]
    if denominator.degree() != len(target) - 1:
        raise SizeError(f"the structure table gives D(s) of order {denominator.degree()}, not {len(target) - 1}")
    equations = [denominator.coeff_monomial(s**k) - target[k] for k in range(1, len(target))]
    start = [sp.Float(value, 30) for value in cauer(coefficients)]
    if len(start) != len(TAU):
        raise SizeError("D(s) does not give seven time constants")
    try:
        solved = sp.nsolve(equations, TAU, start, prec=30, tol=1e-25)
    except (ValueError, ZeroDivisionError) as error:
        raise SizeError(f"the table's D(s) can't be matched to the paper's: {error}") from None
    solved = [float(value) for value in solved]
    residual = max(abs(float(eq.subs(dict(zip(TAU, solved)))) / float(target[k + 1]))
                   for k, eq in enumerate(equations))
    if residual > RESIDUAL_TOLERANCE or min(solved) <= 0:
        raise SizeError(f"the table's D(s) does not reach the paper's (relative residual {residual:.2e})")
    return solved


def match_n(taus, table=TABLE):
    """alpha5 and alpha7 from N(s) = s^2 - 1 with out = alpha5 (V5 - V7) - (alpha5 + alpha7) V7."""
    alpha5, alpha7 = sp.symbols("alpha5 alpha7")
    _, _, numerator = derive(table, weights={"n5": alpha5, "n7": -(2 * alpha5 + alpha7)})
    numerator = sp.Poly(numerator.as_expr().subs(dict(zip(TAU, taus))), s)
    equations = [sp.expand(numerator.coeff_monomial(s**2)) - 1,
                 sp.expand(numerator.coeff_monomial(1)) + 1,
                 sp.expand(numerator.coeff_monomial(s))]
    solution = sp.solve(equations, [alpha5, alpha7], dict=True)
    if len(solution) != 1:
        raise SizeError("N(s) of the structure table can't be matched to s^2 - 1")
    return float(solution[0][alpha5]), float(solution[0][alpha7])


def circuit_weights(alphas):
    """w5 and w7 of out = alpha5 (V5 - V7) - (alpha5 + alpha7) V7."""
    alpha5, alpha7 = alphas
    return alpha5, -(2 * alpha5 + alpha7)


def netlisted_zeros(taus, table=TABLE):
    _, _, numerator = derive(table)
    coefficients = [float(c) for c in sp.Poly(numerator.as_expr().subs(dict(zip(TAU, taus))), s).all_coeffs()]
    return [complex(root) for root in sp.Poly(coefficients, s).nroots()]


def rounding_bounds(coefficients=PAPER_D):
    """Worst-case shift of each tau from rounding the paper's D(s) to its printed digits."""
    bounds = [0.0] * len(TAU)
    base = [float(t) for t in cauer(coefficients)]
    for k, text in enumerate(coefficients[1:], start=1):
        half = 0.5 * 10 ** -decimals(text)
        step = 1e-4 * half
        moved = list(coefficients)
        moved[k] = repr(float(text) + step)
        shifted = [float(t) for t in cauer(moved)]
        for index in range(len(TAU)):
            bounds[index] += abs(shifted[index] - base[index]) / step * half
    return bounds


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


@dataclass
class Row:
    name: str
    solved: float
    paper: str
    bound: float

    @property
    def printed(self):
        return f"{self.solved:.{decimals(self.paper)}f}"

    @property
    def allowed(self):
        return 0.5 * 10 ** -decimals(self.paper) + self.bound

    @property
    def difference(self):
        return self.solved - float(self.paper)

    @property
    def agrees(self):
        return abs(self.difference) <= self.allowed


@dataclass
class Size:
    kit: str
    fc: float
    taus: list
    alphas: tuple
    rows: list
    zeros: list
    netlisted: dict
    notes: list = field(default_factory=list)
    ota_load: dict = None       # the unit OTA's port record, where the kit has one
    sizing: object = None       # capacitors.Sizing, where the kit's OTA is built

    @property
    def weights(self):
        return circuit_weights(self.alphas)

    @property
    def zero_error(self):
        """Largest distance of the netlisted zeros from the real pair at +-1, relative."""
        if len(self.zeros) != 2:
            return math.inf
        positive = max(self.zeros, key=lambda z: z.real)
        negative = min(self.zeros, key=lambda z: z.real)
        return max(abs(positive - 1), abs(negative + 1))

    @property
    def passed(self):
        return all(row.agrees for row in self.rows) and self.zero_error <= ROOT_TOLERANCE

    @property
    def refusals(self):
        return self.sizing.refusals if self.sizing else []

    def as_json(self):
        return {
            "kit": self.kit,
            "fc_hz": self.fc,
            "tau": dict(zip((f"tau{k}" for k in range(1, 8)), self.taus)),
            "tau_s": dict(zip((f"tau{k}" for k in range(1, 8)), (t / (2 * math.pi * self.fc) for t in self.taus))),
            "alpha5": self.alphas[0],
            "alpha7": self.alphas[1],
            "w5": self.weights[0],
            "w7": self.weights[1],
            "netlisted_weights": self.netlisted,
            "netlisted_zeros": [[z.real, z.imag] for z in self.zeros],
            "paper": [{"name": r.name, "solved": r.solved, "paper": r.paper, "allowed": r.allowed,
                       "agrees": r.agrees} for r in self.rows],
            "capacitors": capacitor_json(self.sizing) if self.sizing else None,
            "capacitor_record": record_data(self) if self.sizing else None,
            "ota_ports_ff": self.ota_load["corners"] if self.ota_load else None,
            "ota_ports_netlist": self.ota_load["netlist"] if self.ota_load else None,
            "notes": self.notes,
            "refusals": self.refusals,
            "passed": self.passed,
        }


def size(kit, fc, table=TABLE, evaluations=None, with_capacitors=True):
    taus = match_d(table)
    alphas = match_n(taus, table)
    bounds = rounding_bounds()
    rows = [Row(f"tau{k}", tau, paper, bound)
            for k, (tau, paper, bound) in enumerate(zip(taus, PAPER_TAU, bounds), start=1)]

    # The paper's alphas follow from its tau6 and tau7, so their bound comes from those two.
    relative = bounds[5] / taus[5] + bounds[6] / taus[6]
    rows.append(Row("alpha5", alphas[0], PAPER_ALPHA["alpha5"], alphas[0] * relative))
    rows.append(Row("alpha7", alphas[1], PAPER_ALPHA["alpha7"], alphas[0] * relative))

    result = Size(kit, fc, taus, alphas, rows, netlisted_zeros(taus, table), summation(table, "out"))
    result.ota_load = ota_load(kit)
    if result.ota_load is None:
        result.notes.append(f"no unit OTA on {kit} yet, so no port capacitances and no capacitors")
        return result
    if not with_capacitors:
        result.notes.append("capacitors not sized in this call")
        return result
    if fc != capacitors.FC:
        raise SizeError(f"the unit OTA's port record was taken at {capacitors.FC / 1e6:g} MHz, "
                        f"so capacitors can be sized for that fc only, not {fc / 1e6:g} MHz")
    try:
        result.sizing = capacitors.size_capacitors(kit, taus, evaluations=evaluations or capacitors.FIT_EVALUATIONS)
    except (capacitors.CapacitorError, otaports.PortError) as error:
        raise SizeError(str(error)) from None
    result.notes += result.sizing.notes
    return result


def ota_load(kit):
    """The port record of the kit's unit OTA; a kit whose OTA is built must have one."""
    path = otaports.data_path(kit)
    if kit not in OTA_KITS:
        return None
    try:
        return otaports.read_record(path)
    except otaports.PortError as error:
        raise SizeError(str(error)) from None


def report(result):
    lines = [f"lf7 size: kit {result.kit}, fc {result.fc / 1e6:g} MHz", "",
             "Coefficients matched to D(s) and N(s) of the leap-frog filter paper, Section III",
             f"{'name':8} {'solved':>10} {'printed':>10} {'paper':>10} {'allowed':>10}  agrees"]
    for row in result.rows:
        lines.append(f"{row.name:8} {row.solved:10.7f} {row.printed:>10} {row.paper:>10} "
                     f"{row.allowed:10.1e}  {'yes' if row.agrees else 'NO'}")
    lines.append("allowed: half a unit of the paper's last digit, plus the shift that rounding its D(s) "
                 "coefficients can cause")
    w5, w7 = result.weights
    lines += ["", f"circuit weights: w5 = {w5:.6f}, w7 = {w7:.6f} (w7/w5 = {w7 / w5:.4f})",
              "netlisted weights (unit outputs): " + ", ".join(
                  f"{node} {count:+d}" for node, count in sorted(result.netlisted.items())),
              "zeros of the netlisted N(s): " + ", ".join(
                  f"{z.real:+.6f}{z.imag:+.6f}j" for z in sorted(result.zeros, key=lambda z: z.real)),
              f"distance from the real pair at +-1: {100 * result.zero_error:.3f} % "
              f"(limit {100 * ROOT_TOLERANCE:g} %)", ""]
    lines.append(f"time constants at fc = {result.fc / 1e6:g} MHz, tau_k / (2 pi fc):")
    lines.append("  " + "  ".join(f"tau{k} {t / (2 * math.pi * result.fc) * 1e9:.4f} ns"
                                  for k, t in enumerate(result.taus, start=1)))
    if result.ota_load:
        corners = result.ota_load["corners"]
        lines += ["", f"unit OTA port capacitance, fF, {result.ota_load['netlist']} netlist, differential drive at 50 MHz:",
                  f"  {'port':6} {'least':>8} {'tt':>8} {'greatest':>8}"]
        for port in otaports.PORTS:
            values = [corner[port] for corner in corners.values()]
            typical = corners.get("tt", {}).get(port, math.nan)
            lines.append(f"  {port:6} {min(values):8.2f} {typical:8.2f} {max(values):8.2f}")
    if result.sizing:
        lines += ["", *capacitor_report(result.sizing)]
    lines += ["", *(f"note: {note}" for note in result.notes)]
    lines += [f"refused: {reason}" for reason in result.refusals]
    return "\n".join(lines)


# CAPACITORS

def capacitor_report(sizing):
    typical = abs(sizing.gm_typical)
    lines = [f"capacitors a side, unit OTA gm {typical * 1e6:.1f} uS at tt, unit {sizing.unit:.3f} fF "
             f"({sizing.side:.3f} um square), wiring allowance {sizing.allowance:g} fF a side:",
             f"  {'node':4} {'MIM fF':>8} {'units':>8} {'trim':>5} {'tau err %':>9} {'device':>7} {'OTA wire':>8} "
             f"{'wiring':>7} {'total':>8} {'share %':>7} {'MIM ss':>8} {'MIM ff':>8} {'paper':>8} {'lead W um':>9}"]
    for node, paper, (count, width) in zip(sizing.nodes, sizing.paper(), sizing.lead_fingers or [(0, 0)] * 7):
        whole = math.floor(node.units)
        trim = node.units - whole
        lines.append(f"  {node.name:4} {node.mim:8.1f} {whole:8d} {trim:5.2f} {100 * node.residual:+9.3f} "
                     f"{node.load.device:7.1f} {node.load.ota_wiring:8.1f} {node.load.wiring:7.1f} {node.total:8.1f} "
                     f"{100 * node.share:7.1f} {node.mim_high:8.1f} {node.mim_low:8.1f} {paper:8.1f} "
                     f"{count:3d}x{width:<5g}")
    lines.append("  device and OTA wire: the unit OTA's ports at tt (schematic, and extracted less schematic); "
                 "MIM ss and ff: the drawn MIM at the high and low cap corners; paper: its capacitors scaled to "
                 "50 MHz and this gm; lead: fingers of the lead device, L = 0.15 um, "
                 + ("none" if sizing.lead_time is None else
                    f"R C {sizing.lead_time * 1e9:g} ns at tt where the least W allows"))
    lines += ["", "predicted out at every corner, each retuned to 50 MHz on the gm scale; extracted OTA with the "
                  "wiring allowance, C7 less one unit on one side, and the schematic OTA with no wiring; pole: the "
                  "least-damped pole's real part in 2 pi fc (positive grows) and its frequency:",
              f"  {'corner':13} {'gm scale':>8} {'gdr %':>7} {'boost dB':>8} {'pole re':>7} {'MHz':>6} "
              f"{'C7 fault gdr %':>14} {'schematic gdr %':>15} {'boost dB':>8} {'pole re':>7} {'MHz':>6}"]
    for found, faulted, schematic in zip(sizing.responses, sizing.fault, sizing.schematic_responses):
        lines.append(f"  {found.corner:13} {found.tune:8.4f} {found.gdr:7.2f} {found.boost:8.2f} {found.decay:+7.3f} "
                     f"{found.pole_fc * capacitors.FC / 1e6:6.1f} {faulted.gdr:14.2f} {schematic.gdr:15.2f} "
                     f"{schematic.boost:8.2f} {schematic.decay:+7.3f} {schematic.pole_fc * capacitors.FC / 1e6:6.1f}")
    worst = sizing.worst
    least = capacitors.least_damped(sizing.responses)
    lines += [f"worst ripple {worst.gdr:.2f} % at {worst.corner}; with one unit taken from one side of C7 "
              f"{max(found.gdr for found in sizing.fault):.2f} %",
              f"least-damped pole {least.decay:+.3f} times 2 pi fc at {least.pole_fc * capacitors.FC / 1e6:.1f} MHz "
              f"at {least.corner} (every pole must decay at {capacitors.DECAY_MARGIN:g} or faster)",
              f"n1's parasitic share {100 * sizing.nodes[0].share:.1f} % costs {sizing.share_cost:+.2f} points "
              f"of worst-corner ripple (limit {capacitors.SHARE_COST_LIMIT:g})"]
    return lines


def predicted_figures(responses, gm_scale=False):
    """Predicted figures by corner, as the record and size.json hold them."""
    return {found.corner: {**({"gm_scale": found.tune} if gm_scale else {}), "gdr_pct": found.gdr,
                           "boost_db": found.boost, "pole_re_wc": found.decay, "pole_f_fc": found.pole_fc}
            for found in responses}


def capacitor_json(sizing):
    return {
        "unit_ff": sizing.unit,
        "unit_side_um": sizing.side,
        "wiring_allowance_ff": sizing.allowance,
        "gm_tt_us": [sizing.gm_typical.real * 1e6, sizing.gm_typical.imag * 1e6],
        "nodes": {node.name: {
            "units": node.units,
            "mim_ff": node.mim,
            "mim_fitted_ff": node.target,
            "mim_high_ff": node.mim_high,
            "mim_low_ff": node.mim_low,
            "device_ff": node.load.device,
            "ota_wiring_ff": node.load.ota_wiring,
            "wiring_ff": node.load.wiring,
            "total_ff": node.total,
            "tau_residual": node.residual,
            "share": node.share,
        } for node in sizing.nodes},
        "lead_time_ns": None if sizing.lead_time is None else sizing.lead_time * 1e9,
        "lead_w_um": lead_record(sizing),
        "lead_fingers": {node.name: list(fingers) for node, fingers in zip(sizing.nodes, sizing.lead_fingers or ())},
        "paper_scaled_ff": dict(zip((node.name for node in sizing.nodes), sizing.paper())),
        "predicted": predicted_figures(sizing.responses, gm_scale=True),
        "c7_less_one_unit_gdr_pct": {found.corner: found.gdr for found in sizing.fault},
        "predicted_schematic": predicted_figures(sizing.schematic_responses, gm_scale=True),
        "n1_share_cost_points": sizing.share_cost,
    }


# CAPACITOR RECORD

def record_data(result):
    """The capacitor record that kutla lf7 cells draws the arrays from, with the figures it was sized for."""
    sizing = result.sizing
    return {
        "note": f"Written by kutla lf7 size --kit {result.kit} --fc {result.fc / 1e6:g}M --record; not edited by hand.",
        "kit": result.kit,
        "unit_ff": sizing.unit,
        "unit_side_um": sizing.side,
        "nodes": {node.name: node.units for node in sizing.nodes},
        "mim_ff": {node.name: node.mim for node in sizing.nodes},
        "lead_w_um": lead_record(sizing),
        "predicted": predicted_figures(sizing.responses),
        "refusals": sizing.refusals,
    }


def lead_record(sizing):
    """Total W of each node's lead device, a side, in um; none for a sizing without lead devices."""
    if sizing.lead_fingers is None:
        return {}
    return {node.name: round(count * width, 4) for node, (count, width) in zip(sizing.nodes, sizing.lead_fingers)}


def record(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record_data(result), indent=2) + "\n")
    return path


def read_capacitor_record(path, kit):
    """A capacitor record as kutla lf7 cells reads it, which must also hold the figures it was sized for."""
    try:
        cells.read_record(path, kit)
    except cells.RecordError as error:
        raise SizeError(str(error)) from None
    data = json.loads(Path(path).read_text())
    mim = data.get("mim_ff")
    if not isinstance(mim, dict) or set(mim) != set(NODES) or not all(cells.is_number(mim[node]) for node in NODES):
        raise SizeError(f"{path}: mim_ff is {mim!r}, not the drawn MIM in fF of every node")
    predicted = data.get("predicted")
    if not isinstance(predicted, dict) or not predicted:
        raise SizeError(f"{path}: predicted is {predicted!r}, not the predicted figures by corner")
    for corner, figures in predicted.items():
        if (not isinstance(figures, dict) or set(figures) not in (FIGURES, FIGURES | POLE_FIGURES)
                or not all(cells.is_number(value) for value in figures.values())):
            raise SizeError(f"{path}: predicted at {corner} is {figures!r}, not gdr_pct and boost_db, "
                            "with or without pole_re_wc and pole_f_fc")
    return data


def record_differences(committed, fresh):
    """What differs between two capacitor records of one kit, as lines; none when they agree.

    The units and trims that the layout draws must agree exactly, and the figures within
    RECORD_TOLERANCE. A figure that only one of them holds (a record written before the pole
    check holds no pole figures) is a difference too.
    """
    kit = get_kit(fresh["kit"])
    found = []
    if committed["kit"] != fresh["kit"]:
        return [f"kit {committed['kit']} in the record, {fresh['kit']} from the sizing"]
    sides = [round(record["unit_side_um"] / kit.dbu) for record in (committed, fresh)]
    if sides[0] != sides[1]:
        return [f"unit side {sides[0]} against {sides[1]} nm"]
    side = sides[0] * kit.dbu
    for node in NODES:
        drawn = [(record["nodes"][node], *capacitors.trim_of(kit, side, record["nodes"][node]))
                 for record in (committed, fresh)]
        if drawn[0] != drawn[1]:
            found.append("{}: {} units ({} whole and a trim of {} nm) in the record, {} ({} and {} nm) from the "
                         "sizing".format(node, *drawn[0], *drawn[1]))
        if committed.get("lead_w_um", {}).get(node) != fresh["lead_w_um"][node]:
            found.append(f"{node}: lead device {committed.get('lead_w_um', {}).get(node)} um in the record, "
                         f"{fresh['lead_w_um'][node]} um from the sizing")
        difference = fresh["mim_ff"][node] - committed["mim_ff"][node]
        if abs(difference) > RECORD_TOLERANCE["mim_ff"]:
            found.append(f"{node}: MIM {committed['mim_ff'][node]:.4f} fF in the record, {difference:+.4f} fF "
                         "from the sizing")
    if set(committed["predicted"]) != set(fresh["predicted"]):
        found.append("the record and the sizing predict other corners")
    else:
        unmatched = sorted({name for corner, figures in committed["predicted"].items()
                            for name in set(figures) ^ set(fresh["predicted"][corner])})
        if unmatched:
            found.append(f"{', '.join(unmatched)} in only one of the record and the sizing")
        for corner, figures in committed["predicted"].items():
            for name, value in figures.items():
                if name not in fresh["predicted"][corner]:
                    continue
                difference = fresh["predicted"][corner][name] - value
                if abs(difference) > RECORD_TOLERANCE[name]:
                    found.append(f"{corner}: {name} {value:.4f} in the record, {difference:+.4f} from the sizing")
    if committed.get("refusals", []) != fresh["refusals"]:
        found.append("the refusals differ")
    return found


def write(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "size.json"
    path.write_text(json.dumps(result.as_json(), indent=2) + "\n")
    return path
