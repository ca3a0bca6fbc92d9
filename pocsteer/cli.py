# ============================================================================
# cli.py    the pocsteer command
# ============================================================================

import argparse
import math
import re
import signal
import sys
from pathlib import Path

from . import kit
from .devices import DeviceError
from .prims.base import UNITS, ParameterError, allowed, show
from .schematic import SchematicError
from .usage import Parser, UsageError

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([munpfk]?)\s*")


class Stopped(BaseException):
    """A run stopped by a signal, raised so that every cleanup runs."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


def number(text, unit="u"):
    """Parse '2u', '0.13u', '3.2m' or a plain number in the given unit; returns SI units."""
    match = NUMBER.fullmatch(str(text))
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not match.group(2):
        value *= SCALE[unit]
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def ohms(text):
    return number(text, "")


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
# Options from the registry
# ---------------------------------------------------------------------------

def unit_ratio(text):
    if not re.fullmatch(r"\s*\d+\s*:\s*\d+\s*", str(text)):
        raise argparse.ArgumentTypeError(f"{text!r} is not a ratio of whole unit counts")
    return str(text)


BLOCKS = ("prims", "dac5")

def amperes(text):
    return number(text, "")


READERS = {"length": number, "resistance": ohms, "current": amperes, "count": whole, "counts": groups,
           "ratio": unit_ratio, "choice": str, "name": str}


def reader(meta):
    """The option's type, whose refusal also gives the allowed range."""
    parse = READERS[meta["kind"]]

    def read(text):
        try:
            return parse(text)
        except argparse.ArgumentTypeError as error:
            raise argparse.ArgumentTypeError(f"{error}, it must be {allowed(meta)}") from None

    read.__name__ = meta["kind"]
    return read


def describe(item):
    meta = item.metadata
    parts = [meta["about"]]
    if item.default is not None:
        unit = f" {UNITS[meta['kind']]}" if meta["kind"] in UNITS else ""
        parts.append(f"default {show(item.default)}{unit}")
    parts.append(allowed(meta))
    text = "; ".join(parts)
    if meta["kind"] == "length":
        text += " (a plain number is in um, or give a suffix: 2u, 130n)"
    if meta["kind"] == "resistance":
        text += " (a plain number is in ohm, or give a suffix: 1.5k)"
    if meta["kind"] == "current":
        text += " (a plain number is in A, or give a suffix: 3.2m)"
    if meta["kind"] == "counts":
        text += ", given with commas (8,8,8,4,2,1)"
    return text.replace("%", "%%")


def add_options(sub, generator):
    """One option a parameter, spelled with hyphens."""
    for item in generator.command_parameters():
        sub.add_argument(f"--{item.name.replace('_', '-')}", dest=item.name, type=reader(item.metadata),
                         default=argparse.SUPPRESS, metavar=item.metadata["kind"].upper(), help=describe(item))
    sub.add_argument("-o", "--output", required=True, metavar="FOLDER",
                     help="folder for the views, made if missing; other files in it are kept")


def build_parser():
    from . import blocks, prims

    parser = Parser(prog="pocsteer", description="Layout primitives for current-steering converters on IHP SG13G2.")
    parser.add_argument("--kit", default=kit.NAME, help=f"PDK name; default {kit.NAME}, the only one accepted")
    top = parser.add_subparsers(dest="group", required=True, parser_class=Parser)

    prim = top.add_parser("prim", help="write one primitive's views").add_subparsers(
        dest="prim", required=True, parser_class=Parser)
    for primitive in prims.PRIMITIVES:
        sub = prim.add_parser(primitive.command, help=primitive.__doc__,
                              description=f"{primitive.__doc__} Writes its GDS, schematic, symbol and netlist.")
        add_options(sub, primitive)

    block = top.add_parser("block", help="write one block's views").add_subparsers(
        dest="block", required=True, parser_class=Parser)
    for kind in blocks.BLOCKS:
        add_options(block.add_parser(kind.command, help=kind.__doc__,
                                     description=f"{kind.__doc__} Writes its schematic, symbol and netlist, "
                                                 "with the schematics and symbols of its own cells."), kind)

    cells = top.add_parser("cells", help="write every cell of a sign-off, or list the ringed ones")
    cells.add_argument("--block", choices=sorted(BLOCKS), default="prims",
                       help="the sign-off whose cells are written (default prims)")
    cells.add_argument("-o", "--output", metavar="FOLDER", help="folder that gets one folder of views a cell")
    cells.add_argument("--rings", action="store_true",
                       help="print the name, ring kind and ring spacing in um of every ringed cell, and the block "
                            "whose GDS holds a cell that has none of its own")
    return parser


def join_negative(argv):
    """Join '--w -2u' into '--w=-2u', which argparse would read as two options."""
    joined = []
    for token in argv:
        previous = joined[-1] if joined else ""
        if re.fullmatch(r"-\.?\d.*", token) and previous.startswith("--") and "=" not in previous:
            joined[-1] = f"{previous}={token}"
        else:
            joined.append(token)
    return joined


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------


def make(args):
    from . import blocks, prims

    if args.group == "block":
        generator = blocks.by_command()[args.block]
    else:
        generator = prims.by_command()[args.prim]
    options = {}
    for item in generator.command_parameters():
        if item.name in args:
            options[item.name] = getattr(args, item.name)
    return generator.from_metres(options)


def block_cells(block):
    from . import cells, prims

    return {"prims": prims.cells, "dac5": cells.dac5}[block]()


def ringed(block):
    """Name, cell and host of every ringed cell, the host being the cell whose GDS holds it."""
    own = block_cells(block)
    for name, cell in own.items():
        if cell.ring_kind:
            yield name, cell, name

    # Parts drawn only inside a block, such as dac5's array
    for host, cell in own.items():
        for name, part in getattr(cell, "parts", {}).items():
            if part.ring_kind and name not in own:
                yield name, part, host


def run_cells(args):
    if args.rings:
        for name, cell, host in ringed(args.block):
            inside = f" {host}" if host != name else ""
            print(f"{name} {cell.ring_kind} {show(float(cell.spacing))}{inside}")
        return 0
    if args.output is None:
        raise UsageError("the following arguments are required: -o/--output, or give --rings")
    if not args.output.strip():
        raise ParameterError("output: an empty path names no folder, it must name a folder for the cells")
    for name, cell in block_cells(args.block).items():
        folder = cell.write(Path(args.output) / name)
        print(f"pocsteer: wrote {name} to {folder}")
    return 0


def stop(number, frame):
    raise Stopped(number)


def main(argv=None):
    handlers = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGHUP)}
    try:
        return run(sys.argv[1:] if argv is None else list(argv))
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


def run(argv):
    try:
        args = build_parser().parse_args(join_negative(argv))
        kit.tech_dir(args.kit)
        if args.group == "cells":
            return run_cells(args)
        primitive = make(args)
        folder = primitive.write(args.output)
    except (UsageError, ParameterError, kit.KitError) as error:
        print(f"pocsteer: {error}", file=sys.stderr)
        return 2
    except (DeviceError, SchematicError) as error:
        print(f"pocsteer: {error}", file=sys.stderr)
        return 1
    except Stopped as stopped:
        print(f"pocsteer: stopped by signal {stopped.number}", file=sys.stderr)
        return 128 + stopped.number
    except KeyboardInterrupt:
        print("pocsteer: interrupted", file=sys.stderr)
        return 128 + signal.SIGINT
    print(f"pocsteer: wrote {primitive.name} to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
