# ============================================================================
# cli.py    the pocsteer command
# ============================================================================

import argparse
import re
import sys

from . import kit
from .devices import DeviceError
from .prims.base import ParameterError

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def number(text, unit="u"):
    """Parse '2u', '0.13u', '3.2m' or a plain number in the given unit."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([munpfk]?)\s*", str(text))
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not match.group(2):
        value *= SCALE[unit]
    return value


def whole(text):
    if not re.fullmatch(r"\s*-?\d+\s*", str(text)):
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    return int(text)


def groups(text):
    parts = str(text).split(",")
    if not all(re.fullmatch(r"\s*\d+\s*", part) for part in parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of counts")
    return [int(part) for part in parts]


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------


def build_parser():
    parser = Parser(prog="pocsteer")
    parser.add_argument("--kit", default=kit.NAME)
    top = parser.add_subparsers(dest="group", required=True, parser_class=Parser)
    prim = top.add_parser("prim").add_subparsers(dest="prim", required=True, parser_class=Parser)

    array = prim.add_parser("unitarray")
    array.add_argument("--units", type=whole, default=31)
    array.add_argument("--pattern", default="centroid")
    array.add_argument("--dummies", type=whole, default=1)
    array.add_argument("--ring", default="ptap")
    array.add_argument("--groups", type=groups)
    array.add_argument("--w", type=number, default=48e-6)
    array.add_argument("--l", type=number, default=2e-6)
    array.add_argument("--fingers", type=whole, default=8)
    array.add_argument("--name")
    array.add_argument("-o", "--output", required=True)

    pair = prim.add_parser("swpair")
    pair.add_argument("--w", type=number, default=2e-6)
    pair.add_argument("--l", type=number, default=0.13e-6)
    pair.add_argument("--fingers", type=whole, default=4)
    pair.add_argument("--flavour", default="lv")
    pair.add_argument("--name")
    pair.add_argument("-o", "--output", required=True)

    ring = prim.add_parser("ring")
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--width", type=number, default=0.8e-6)
    ring.add_argument("--spacing", type=number, default=1e-6)
    ring.add_argument("--name", default="ring")
    ring.add_argument("-o", "--output", required=True)
    return parser


def make(args):
    from . import prims

    if args.prim == "unitarray":
        return prims.unit_array(args.units, pattern=args.pattern, dummies=args.dummies, ring=args.ring,
                                groups=args.groups, w=args.w, l=args.l, fingers=args.fingers, name=args.name)
    if args.prim == "swpair":
        return prims.switch_pair(args.w, args.l, args.fingers, flavour=args.flavour, name=args.name)
    return prims.ring(args.kind, width=args.width, spacing=args.spacing, name=args.name)


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        kit.tech_dir(args.kit)
        primitive = make(args)
        folder = primitive.write(args.output)
    except (UsageError, ParameterError, DeviceError, kit.KitError) as error:
        print(f"pocsteer: {error}", file=sys.stderr)
        return 2
    print(f"pocsteer: wrote {primitive.name} to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
