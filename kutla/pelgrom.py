import argparse
import ast
import dataclasses
import functools
import json
import math
import operator
import os
import re
import statistics
import sys
from pathlib import Path

from kutla.kits import KitError, get_kit

KIT = get_kit("sky130")
LIBRARY = KIT.extra["model_library"]
SECTION = KIT.extra["mismatch_section"]
MODELLED = ("delvto", "mulu0")  # threshold shift and mobility factor of the BSIM instance

DEFAULT_MODEL = KIT.model("nfet")
DEFAULT_ROW = "pair_offset_mc"
DEFAULT_BENCH = "pair"
DEFAULT_SIZE = {"w": 10.0, "l": 0.5, "units": 8}


class ReportError(RuntimeError):
    pass


# SPICE CARDS

@functools.lru_cache(maxsize=None)
def _cards(path):
    """Statements of a SPICE file, with continuations joined and comments dropped, and their first line numbers."""
    try:
        lines = path.read_text(errors="replace").split("\n")
    except OSError as error:
        raise KitError(f"can't read {path}: {error.strerror}") from None
    cards = []
    for number, line in enumerate(lines, 1):
        line = re.sub(r"\s(;|\$\s).*", "", line).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and cards:
            cards[-1][1] += " " + line[1:].strip()
        else:
            cards.append([number, line])
    return tuple((number, text) for number, text in cards)


def _assignments(text):
    """{name: expression} of 'name = value' pairs. A value runs up to the next name, so '{a} + b' stays whole."""
    marks = list(re.finditer(r"(?<![<>!=\w])([A-Za-z_][\w.]*)\s*=(?!=)", text))
    found = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end(): following.start() if following else len(text)].strip()
        found[mark[1].lower()] = value
    return found


def _section_files(library, name):
    """The .param cards and the included files of one section of a model library, in order."""
    text = _read(library)
    match = re.search(rf"(?ims)^\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if not match:
        raise KitError(f"{library} has no section {name}")
    params, files = {}, []
    for line in match[1].split("\n"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            params.update((key, (value, library)) for key, value in _assignments(line[6:]).items())
        elif keyword == ".include" and len(words) > 1:
            files.append(library.parent / words[1].strip("\"'"))
        elif keyword == ".lib" and len(words) > 2:
            inner_params, inner_files = _section_files(library.parent / words[1].strip("\"'"), words[2])
            params.update(inner_params)
            files += inner_files
    return params, files


def _read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"can't read {path}: {error.strerror}") from None


@dataclasses.dataclass
class Subcircuit:
    name: str
    path: Path
    header: dict
    params: dict
    instance: dict
    instance_line: int


@functools.lru_cache(maxsize=None)
def _kit(kit_root, model):
    """Global parameters of the mismatch section and the subcircuit that defines the model."""
    library = Path(kit_root, LIBRARY)
    if not library.is_file():
        raise KitError(f"no {KIT.name} model library under {kit_root} (looked for {library})")
    params, files = _section_files(library, SECTION)
    found = None
    for path in files:
        inside = None
        for number, card in _cards(path):
            keyword = card.split()[0].lower()
            if keyword == ".subckt":
                words = card.split()
                inside = words[1].lower() if len(words) > 1 else ""
                if inside == model.lower():
                    # ngspice keeps the first definition of a subcircuit, so a later one is skipped.
                    if found:
                        inside = ""
                    else:
                        found = Subcircuit(model, path, _assignments(" ".join(words[2:])), {}, {}, 0)
            elif keyword == ".ends":
                inside = None
            elif inside is None and keyword == ".param":
                params.update((key, (value, path)) for key, value in _assignments(card[6:]).items())
            elif found and inside == model.lower():
                if keyword == ".param":
                    found.params.update(_assignments(card[6:]))
                elif keyword[0] == "m":
                    if found.instance:
                        raise KitError(f"{model} in {path} holds more than one transistor; this estimate reads one")
                    found.instance, found.instance_line = _assignments(card), number
    if not found:
        raise KitError(f"section {SECTION} of {library} defines no subcircuit {model}")
    if not found.instance:
        raise KitError(f"{model} in {found.path} has no transistor line")
    return params, found


# EXPRESSIONS

_SUFFIX = {"t": "e12", "g": "e9", "meg": "e6", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15"}
_FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10, "abs": abs,
              "min": min, "max": max, "pow": pow}
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}
_NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Constant, ast.Load,
          ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


def _python(expression):
    text = expression.strip()
    text = re.sub(r"[{}'\"]", " ", text).strip().replace("^", "**")
    text = re.sub(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])[a-z]*\b",
                  lambda match: match[1] + _SUFFIX[match[2].lower()], text)
    # Names are prefixed because the kit uses some that Python reserves (as, in).
    text = re.sub(r"(?<![\w.])([a-z_]\w*)", r"_\1", text.lower())
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise KitError(f"can't read the expression {expression!r}") from None
    if not all(isinstance(node, _NODES) for node in ast.walk(tree)):
        raise KitError(f"the expression {expression!r} uses a form this reader does not evaluate")
    return tree


class _Scope:
    """Evaluates the model's parameters with chosen values for its random draws. Every AGAUSS or GAUSS call is one draw."""

    def __init__(self, kit_params, subcircuit, given):
        self.kit_params = kit_params
        self.local = {**subcircuit.header, **subcircuit.params, **{key: repr(value) for key, value in given.items()}}
        self.subcircuit = subcircuit
        self.draws = {}
        self.seen = set()
        self.values = {}

    def value(self, name, stack=()):
        if name in self.values:
            return self.values[name]
        if name in stack:
            raise KitError(f"the parameter {name} of {self.subcircuit.name} depends on itself")
        shared = name not in self.local
        if not shared:
            text, where = self.local[name], f"{self.subcircuit.name} in {self.subcircuit.path}"
        elif name in self.kit_params:
            text, where = self.kit_params[name][0], str(self.kit_params[name][1])
        else:
            raise KitError(f"the kit defines no parameter {name}, which {self.subcircuit.name} uses (section {SECTION})")
        try:
            self.values[name] = self.evaluate(text, (*stack, name), shared)
        except (ArithmeticError, ValueError) as error:
            raise KitError(f"can't evaluate {name} = {text} from {where}: {error}") from None
        return self.values[name]

    def evaluate(self, text, stack=(), shared=False):
        return self._node(_python(text).body, stack, ("shared" if shared else "own", stack[-1] if stack else "", text))

    def _node(self, node, stack, origin):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id[1:], stack)
        if isinstance(node, ast.UnaryOp):
            operand = self._node(node.operand, stack, origin)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            return _OPERATORS[type(node.op)](self._node(node.left, stack, origin), self._node(node.right, stack, origin))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [self._node(argument, stack, origin) for argument in node.args]
            name = node.func.id[1:]
            if name in ("agauss", "gauss"):
                key = (origin, node.col_offset)
                self.seen.add(key)
                draw = self.draws.get(key, 0.0)
                mean, spread, sigmas = (arguments + [1.0])[:3]
                return mean + spread / sigmas * draw if name == "agauss" else mean * (1 + spread / sigmas * draw)
            if name in _FUNCTIONS:
                return float(_FUNCTIONS[name](*arguments))
        raise KitError(f"the expression {origin[2]!r} uses a form this reader does not evaluate")


# MISMATCH OF ONE DEVICE

@dataclasses.dataclass
class FingerMismatch:
    """Standard deviations of one device instance of the model, as the kit draws them."""

    model: str
    w: float
    l: float
    sigma_vt: float  # volts
    sigma_beta: float  # relative
    source: str


def finger_mismatch(kit_root, model, w, l):
    kit_root = _kit_root(kit_root)
    if not (w > 0 and l > 0 and math.isfinite(w * l)):
        raise ValueError(f"w and l must be positive (got w={w}, l={l})")
    kit_params, subcircuit = _kit(str(kit_root), model)

    def instance_values(draws):
        scope = _Scope(kit_params, subcircuit, {"w": float(w), "l": float(l)})
        scope.draws = draws
        return {name: scope.evaluate(text, (f"instance {name}",)) for name, text in subcircuit.instance.items()}, scope.seen

    base, seen = instance_values({})
    spread = {name: 0.0 for name in base}

    # A draw in a global parameter is shared by every instance, so it is process spread and cancels in a pair.
    for key in sorted(key for key in seen if key[0][0] == "own"):
        moved, _ = instance_values({key: 1.0})
        for name in base:
            spread[name] += (moved[name] - base[name]) ** 2
    varied = {name for name, total in spread.items() if total > 0}
    if unknown := sorted(varied - set(MODELLED)):
        raise KitError(f"{model} draws mismatch on {', '.join(unknown)}, which this estimate does not model")
    if "delvto" not in varied:
        raise KitError(f"{model} has no threshold mismatch in section {SECTION} of the kit")
    sigma_beta = math.sqrt(spread["mulu0"]) / base["mulu0"] if "mulu0" in varied else 0.0
    return FingerMismatch(model, w, l, math.sqrt(spread["delvto"]), sigma_beta,
                          f"{subcircuit.path}:{subcircuit.instance_line}")


def _kit_root(kit_root):
    if kit_root is None:
        kit_root = os.environ.get("PDK_ROOT")
        if not kit_root:
            raise KitError("PDK_ROOT is not set, so the kit's mismatch parameters can't be read")
    return Path(kit_root)


def expected_sigma_pct(kit_root, model, w, l, units, gm_over_id):
    """Standard deviation of 100*(I_A - I_B)/mean for two devices of `units` parallel instances each."""
    if isinstance(units, bool) or not (isinstance(units, int) and units > 0):
        raise ValueError(f"units must be a positive whole number (got {units!r})")
    if not (gm_over_id > 0 and math.isfinite(gm_over_id)):
        raise ValueError(f"gm_over_id must be positive and finite (got {gm_over_id!r})")
    finger = finger_mismatch(kit_root, model, w, l)

    # Each instance draws its own offset, so a device of n units averages n draws and the pair differs by two devices.
    pair = math.sqrt(2 / units)
    return 100 * math.hypot(gm_over_id * finger.sigma_vt * pair, finger.sigma_beta * pair)


# SIGNOFF REPORT

@dataclasses.dataclass
class Comparison:
    row: str
    figure: str
    samples: int
    measured_sigma_pct: float
    hand_sigma_pct: float
    ratio: float
    lo: float
    hi: float

    @property
    def passed(self):
        return self.lo <= self.ratio <= self.hi

    def __bool__(self):
        return self.passed


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{what} is {value!r}, not a finite number")
    return float(value)


def read_sigma(report_json_path, config_row_name):
    """(figure name, sample count, sigma) of a Monte Carlo row in signoff's report.json."""
    path = Path(report_json_path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"there is no report {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"can't read the report {path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise ReportError(f"{path} holds no figures")
    figures = report["figures"]

    # A row whose cell has no layout yet is run on the schematic and reported under its own name.
    for figure, item_name in ((f"spec.{config_row_name}", config_row_name),
                              (f"spec.{config_row_name}.schematic", f"{config_row_name}/schematic")):
        if figure in figures:
            break
    else:
        raise ReportError(f"{path} has no figure for the row {config_row_name}")
    sigma = _number(figures[figure], figure)
    if sigma < 0:
        raise ReportError(f"{figure} is {sigma}, and a standard deviation can't be negative")

    items = report.get("checks", {}).get("spec", {}).get("items", [])
    texts = [item.get("text", "") for item in items if isinstance(item, dict) and item.get("name") == item_name]
    if len(texts) != 1:
        raise ReportError(f"{path} has {len(texts)} spec items named {item_name}, not one")
    match = re.search(r", sigma of (\d+) samples$", texts[0])
    if not match:
        raise ReportError(f"the row {config_row_name} is not the sigma of one set of samples: {texts[0]!r}")
    return figure, int(match[1]), sigma


def compare(report_json_path, config_row_name, hand_sigma_pct, lo=0.7, hi=1.4):
    """The measured sigma of the row over the hand sigma. The result is true only if that ratio lies within lo to hi."""
    hand = hand_sigma_pct
    if isinstance(hand, bool) or not isinstance(hand, (int, float)) or not (0 < hand < math.inf) or not 0 < lo <= hi:
        raise ValueError(f"need a positive finite hand sigma and 0 < lo <= hi (got {hand!r}, {lo!r}, {hi!r})")
    figure, samples, measured = read_sigma(report_json_path, config_row_name)
    return Comparison(config_row_name, figure, samples, measured, hand, measured / hand, lo, hi)


def sampled_gm_over_id(report_json_path, bench):
    """Mean of the gm_over_id that the bench printed in each mismatch sample beside the report."""
    logs = sorted(Path(report_json_path).parent.glob(f"spec/{bench}/*_sample_*/run.log"))
    values = []
    for log in logs:
        found = re.findall(r"(?m)^gm_over_id = (\S+)\s*$", log.read_text(errors="replace"))
        if len(found) != 1:
            raise ReportError(f"{log} prints gm_over_id {len(found)} times, not once")
        try:
            values.append(_number(float(found[0]), f"gm_over_id in {log}"))
        except ValueError:
            raise ReportError(f"gm_over_id in {log} is {found[0]!r}, not a number") from None
    if not values:
        raise ReportError(f"no sample of bench {bench} beside {report_json_path} printed gm_over_id")
    return statistics.fmean(values), len(values)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutla.pelgrom",
                                     description="Compare a Monte Carlo offset row of signoff with the kit's own mismatch.")
    parser.add_argument("report", help="signoff's report.json")
    parser.add_argument("--row", default=DEFAULT_ROW)
    parser.add_argument("--bench", default=DEFAULT_BENCH, help="the bench whose samples printed gm_over_id")
    parser.add_argument("--gm-over-id", type=float, help="in 1/V; read from the sample logs when not given")
    parser.add_argument("--model", default=DEFAULT_MODEL)
    parser.add_argument("--w", type=float, default=DEFAULT_SIZE["w"], help="um, one unit")
    parser.add_argument("--l", type=float, default=DEFAULT_SIZE["l"], help="um")
    parser.add_argument("--units", type=int, default=DEFAULT_SIZE["units"], help="units in each device")
    parser.add_argument("--lo", type=float, default=0.7)
    parser.add_argument("--hi", type=float, default=1.4)
    args = parser.parse_args(argv)
    try:
        read_sigma(args.report, args.row)
        if args.gm_over_id is None:
            gm_over_id, count = sampled_gm_over_id(args.report, args.bench)
            origin = f"mean of {count} sample runs"
        else:
            gm_over_id, origin = args.gm_over_id, "given"
        finger = finger_mismatch(None, args.model, args.w, args.l)
        hand = expected_sigma_pct(None, args.model, args.w, args.l, args.units, gm_over_id)
        result = compare(args.report, args.row, hand, args.lo, args.hi)
    except (KitError, ReportError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"row             {result.row} ({result.figure}, sigma of {result.samples} samples)")
    print(f"device          {args.model} w={args.w:g} l={args.l:g} um, {args.units} units each side")
    beta = f"{100 * finger.sigma_beta:.4g} %" if finger.sigma_beta else "none in the model"
    print(f"kit mismatch    one unit: sigma Vt {1e3 * finger.sigma_vt:.4g} mV, sigma beta {beta} ({finger.source})")
    print(f"gm/Id           {gm_over_id:.4g} 1/V ({origin})")
    print(f"hand sigma      {result.hand_sigma_pct:.4g} %")
    print(f"measured sigma  {result.measured_sigma_pct:.4g} %")
    print(f"ratio           {result.ratio:.4g} ({'within' if result.passed else 'outside'} {args.lo:g} to {args.hi:g})")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
