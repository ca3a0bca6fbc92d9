# ============================================================================
# capacitance.py    wiring capacitance of nets in an extracted netlist
# ============================================================================

import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from pocsteer.measure.netlist import _logical_lines, _strip
from pocsteer.measure.waveform import MeasureError

# Magic names the pieces of an R/C-extracted net NET__label3xn12 and so on.
PIECE = "__"
ELEMENTS = set("cdmqrx")
COMMANDS = {".subckt", ".ends", ".end", ".global"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?")


@dataclass
class Capacitance:
    path: Path
    farads: dict
    capacitors: int
    pieces: dict


def number(text):
    """A SPICE number with its scale and an optional F, or None."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match[1]) * SCALES.get(match[2], 1.0)


def net_of(node):
    return node.split(PIECE, 1)[0]


def _capacitors(path):
    """Every capacitor of a flat netlist as (node, node, farads)."""
    found, subckts = [], 0
    for line in _logical_lines(path):
        text = _strip(line.text).lower()
        words = text.split()
        if not words:
            continue
        head = words[0]

        if head.startswith("."):
            if head not in COMMANDS:
                raise MeasureError(f"{line.where()}: {head} is not read in an extracted netlist")
            if head == ".subckt":
                subckts += 1
                if subckts > 1:
                    raise MeasureError(f"{line.where()}: a second .subckt, the figure reads a flat netlist")
            continue

        if head[0] not in ELEMENTS or len(words) < 3:
            raise MeasureError(f"{line.where()}: not an element of an extracted netlist: {line.text!r}")
        if head[0] != "c":
            continue

        # Only the plain form is taken, since a model or multiplier would
        # change the value that the line seems to give.
        value = number(words[3]) if len(words) == 4 else None
        if value is None or value < 0:
            raise MeasureError(f"{line.where()}: capacitor {line.text.split()[0]} is not 'name node node value': "
                               f"{line.text!r}")
        found.append((words[1], words[2], value))
    return found


def measure(path, nets):
    """Capacitance of each named net to every other net, summed over its pieces."""
    path = Path(path)
    capacitors = _capacitors(path)
    wanted = [net.lower() for net in nets]
    if not wanted:
        raise MeasureError("no net named")

    farads, touched, pieces = Counter(), Counter(), {net: set() for net in wanted}
    for first, second, value in capacitors:
        ends = (net_of(first), net_of(second))
        for node, net in ((first, ends[0]), (second, ends[1])):
            if net in pieces:
                pieces[net].add(node)
                touched[net] += 1

        # A capacitor between two pieces of one net is inside it.
        if ends[0] == ends[1]:
            continue
        for net in ends:
            if net in pieces:
                farads[net] += value

    for net in wanted:
        if not touched[net]:
            raise MeasureError(f"{path}: no capacitor on net {net}, nor on a piece {net}{PIECE}*")
        if not farads[net]:
            raise MeasureError(f"{path}: net {net} has capacitors only between its own pieces")
    return Capacitance(path, {net: farads[net] for net in wanted}, len(capacitors),
                       {net: len(pieces[net]) for net in wanted})


def report(result):
    lines = [f"{net}_ff = {farads * 1e15:.6g}" for net, farads in result.farads.items()]
    lines.append(f"capacitance: {result.capacitors} capacitors in {result.path.name}, "
                 + ", ".join(f"{net} on {count} node{'s' if count != 1 else ''}" for net, count in result.pieces.items()))
    return lines
