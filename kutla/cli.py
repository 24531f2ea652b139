import argparse
import re
import sys
from pathlib import Path

from kutla.kits import KIT_NAMES, KitError, get_kit

# Allowed values, printed with any error on that option.
ALLOWED = {
    "--kit": f"one of {', '.join(KIT_NAMES)}",
    "--kind": "nfet or pfet",
    "--w": "a width in um within the kit's device range",
    "--l": "a length in um within the kit's device range",
    "--units": "a whole number from 1 to 64",
    "--fingers": "a whole number from 1 to 64",
    "--pattern": "letters A and B, as many of each, such as ABBA",
    "--dummies": "a whole number from 0 to 8",
    "--sources": "common or split",
    "--ring": "p or n (guardring); none, p for nfet or n for pfet (mirror)",
    "--ratio": "REF:OUT, two whole numbers from 1 to 99, such as 5:6",
    "--width": "an opening width in um from 2 to 200",
    "--height": "an opening height in um from 2 to 200",
    "--unit": "min or a capacitance in fF such as 50f",
    "--weights": "numbers of at least 1 separated by commas, each fractional part drawn as one trim unit, "
                 "at most 256 units and trim units in all",
    "--out": "a folder",
    "--fc": "a frequency in Hz with an optional k, M or G, such as 50M, from 1M to 1G",
}

NUMBER_LIST = re.compile(r"^-\d[\d.eE+-]*(,-?\d[\d.eE+-]*)*$")


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        match = re.search(r"argument (--[a-z-]+)", message)
        if match and match.group(1) in ALLOWED:
            message = f"{message} (allowed: {ALLOWED[match.group(1)]})"
        raise UsageError(message)


def join_negative_values(argv):
    """Glue a value that starts with a minus sign to its option, as --temp=-40,27,125.

    argparse reads such a value as an option of its own, so a list typed with a
    negative first number would otherwise be refused.
    """
    joined = []
    index = 0
    while index < len(argv):
        token = argv[index]
        if (token.startswith("--") and "=" not in token and index + 1 < len(argv)
                and NUMBER_LIST.match(argv[index + 1])):
            joined.append(f"{token}={argv[index + 1]}")
            index += 2
            continue
        joined.append(token)
        index += 1
    return joined


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None


def length(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number in um") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise argparse.ArgumentTypeError(f"'{text}' is not a number in um")
    return value


def frequency(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)([kMG]?)(?:Hz)?", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a frequency")
    value = float(match.group(1)) * {"": 1, "k": 1e3, "M": 1e6, "G": 1e9}[match.group(2)]
    if not 1e6 <= value <= 1e9:
        raise argparse.ArgumentTypeError(f"'{text}' is outside 1M to 1G")
    return value


def build_parser():
    parser = Parser(prog="kutla", description="Analog layout primitives and blocks on SKY130 and SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    prim = commands.add_parser("prim", help="draw one primitive cell, or the sweep")
    kinds = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    def common(sub):
        sub.add_argument("--kit", required=True, choices=KIT_NAMES)
        sub.add_argument("--out", default=None)

    def device(name):
        sub = kinds.add_parser(name)
        common(sub)
        sub.add_argument("--kind", default="nfet", choices=("nfet", "pfet"))
        sub.add_argument("--w", type=length, required=True)
        sub.add_argument("--l", type=length, required=True)
        return sub

    device("fet").add_argument("--fingers", type=whole, default=1)

    sub = device("pair")
    sub.add_argument("--units", type=whole, required=True)
    sub.add_argument("--pattern", required=True)
    sub.add_argument("--dummies", type=whole, default=0)
    sub.add_argument("--sources", default="common", choices=("common", "split"))

    device("degeneration").add_argument("--units", type=whole, default=1)

    sub = kinds.add_parser("mirror")
    common(sub)
    sub.add_argument("--kind", default="nfet", choices=("nfet", "pfet"))
    sub.add_argument("--w", type=length, default=None)       # the kit's mirror unit
    sub.add_argument("--l", type=length, default=None)
    sub.add_argument("--ratio", required=True)
    sub.add_argument("--units", type=whole, required=True)
    sub.add_argument("--ring", default="none", choices=("none", "p", "n"))
    sub.add_argument("--dummies", type=whole, default=2)

    sub = kinds.add_parser("guardring")
    common(sub)
    sub.add_argument("--ring", required=True, choices=("p", "n"))
    sub.add_argument("--width", type=length, required=True)
    sub.add_argument("--height", type=length, required=True)

    sub = kinds.add_parser("caparray")
    common(sub)
    sub.add_argument("--unit", required=True)
    sub.add_argument("--weights", required=True)
    sub.add_argument("--dummy-ring", action="store_true")

    sub = kinds.add_parser("sweep")
    common(sub)

    lf7 = commands.add_parser("lf7", help="the leap-frog filter")
    steps = lf7.add_subparsers(dest="step", required=True, parser_class=Parser)
    sub = steps.add_parser("size")
    common(sub)
    sub.add_argument("--fc", type=frequency, required=True)
    sub.add_argument("--record", action="store_true",
                     help="also write the capacitor record that kutla lf7 cells draws the arrays from")
    sub = steps.add_parser("ota", help="the unit OTA's layout and netlist")
    common(sub)
    sub = steps.add_parser("cells", help="capacitor arrays and mirror banks of the filter")
    common(sub)
    sub.add_argument("--record", default=None)      # the capacitor record of kutla lf7 size
    # Steps not built yet take any words, so that their lines report that rather than a usage error.
    for later in ("build", "sim"):
        sub = steps.add_parser(later, help="not built yet", prefix_chars="+")
        sub.add_argument("rest", nargs="*")

    sub = commands.add_parser("views", help="not built yet", prefix_chars="+")
    sub.add_argument("rest", nargs="*")
    return parser


def write_cells(cells, folder, rings=False):
    for cell in cells:
        gds, spice = cell.write(folder)
        print(cell.summary())
        print(f"written  {gds} {spice}" + (f" {gds.with_suffix('.rings.json')}" if rings else ""))


def lf7_size(args):
    from kutla.lf7 import size

    try:
        result = size.size(get_kit(args.kit).name, args.fc)
    except size.SizeError as error:
        print(f"kutla: lf7 size: {error}", file=sys.stderr)
        return 1
    print(size.report(result))
    path = size.write(result, Path(args.out) if args.out else Path("build") / "lf7" / args.kit)
    print(f"written  {path}")
    if args.record and result.sizing:
        print(f"written  {size.record(result, size.capacitors.record_path(result.kit))}")
    if not result.passed:
        print("kutla: lf7 size: the solution does not agree with the paper or the netlisted zeros "
              "are not a real pair at +-1", file=sys.stderr)
        return 1
    if result.refusals:
        for reason in result.refusals:
            print(f"kutla: lf7 size: {reason}", file=sys.stderr)
        return 1
    return 0


def lf7_ota(args):
    from kutla.lf7.ota import ota

    write_cells([ota(get_kit(args.kit))], Path(args.out) if args.out else Path("build") / "lf7" / args.kit, rings=True)
    return 0


def lf7_cells(args):
    from kutla.lf7 import cells

    kit = get_kit(args.kit)
    record_path = Path(args.record) if args.record else cells.default_record(kit.name)
    try:
        record = cells.read_record(record_path, kit.name)
        drawn = cells.cells(kit, record)
    except (cells.RecordError, KitError) as error:
        print(f"kutla: lf7 cells: {error}", file=sys.stderr)
        return 1
    write_cells(drawn, Path(args.out) if args.out else Path("build") / "lf7" / args.kit, rings=True)
    return 0


def draw(args):
    from kutla import prim, sweep

    kit = get_kit(args.kit)
    if args.primitive == "sweep":
        return sweep.cells(kit)
    if args.primitive == "fet":
        return [prim.fet(kit, args.kind, args.w, args.l, args.fingers)]
    if args.primitive == "pair":
        return [prim.pair(kit, args.w, args.l, args.units, args.pattern, args.dummies, args.sources, kind=args.kind)]
    if args.primitive == "degeneration":
        return [prim.degeneration(kit, args.kind, args.w, args.l, args.units)]
    if args.primitive == "caparray":
        from kutla.prim.caparray import unit_from_text, weights_from_text
        return [prim.caparray(kit, unit_from_text(args.unit), weights_from_text(args.weights), dummy_ring=args.dummy_ring)]
    if args.primitive == "mirror":
        return [prim.mirror(kit, args.kind, args.ratio, args.units, args.ring, args.w, args.l, args.dummies)]
    return [prim.guardring(kit, args.ring, args.width, args.height)]


def main(argv=None):
    argv = join_negative_values(list(sys.argv[1:] if argv is None else argv))
    try:
        args = build_parser().parse_args(argv)
        if args.command == "lf7" and args.step == "size":
            return lf7_size(args)
        if args.command == "lf7" and args.step == "ota":
            return lf7_ota(args)
        if args.command == "lf7" and args.step == "cells":
            return lf7_cells(args)
        if args.command != "prim":
            what = args.command if args.command == "views" else f"{args.command} {args.step}"
            print(f"kutla: {what} is not built yet (listed in signoff/pending)", file=sys.stderr)
            return 1
        cells = draw(args)
    except (UsageError, KitError) as error:
        print(f"kutla: error: {error}", file=sys.stderr)
        return 2

    folder = Path(args.out) if args.out else Path("build") / "prim" / args.kit
    write_cells(cells, folder)
    if args.primitive == "sweep":
        (folder / "sweep.txt").write_text("".join(f"{cell.name}\n" for cell in cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
