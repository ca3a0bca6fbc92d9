# ============================================================================
# enclosure.py    guard-ring enclosure check on a GDS
# ============================================================================

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from pocsteer import kit
from pocsteer.draw import RING_KINDS
from pocsteer.usage import Parser, UsageError

KINDS = RING_KINDS


class EnclosureError(RuntimeError):
    pass


@dataclass
class EnclosureResult:
    cell: str
    ok: bool
    problems: list = field(default_factory=list)
    min_space_um: float | None = None


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def _region(layout, cell, name):
    layer, datatype = kit.LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _holes(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def _loops(region, device):
    """Polygons of region whose holes hold devices, and those holes."""
    loops, holes = db.Region(), db.Region()
    for polygon in region.each_merged():
        if polygon.holes() == 0:
            continue
        inside = _holes(polygon)
        if not (inside & device).is_empty():
            loops.insert(polygon)
            holes += inside
    return loops, holes.merged()


def _min_space(device, ring, limit):
    # Start the search at the design spacing and double it, so a large array
    # yields few edge pairs. The ring encloses the device, so a search as wide
    # as the box around both always finds a pair and ends the loop.
    span = device.bbox() + ring.bbox()
    widest = span.width() + span.height() + 1
    threshold = max(limit, 1)
    pairs = device.separation_check(ring, threshold)
    while pairs.is_empty() and threshold < widest:
        threshold = min(2 * threshold, widest)
        pairs = device.separation_check(ring, threshold)
    return min(pair.distance() for pair in pairs.each())


def _check_cell(layout, name, kind, spacing):
    result = EnclosureResult(name, False)
    cell = layout.cell(name)
    if cell is None:
        result.problems.append(f"cell {name} is not in the GDS")
        return result

    activ = _region(layout, cell, "Activ")
    gate = _region(layout, cell, "GatPoly")
    psd = _region(layout, cell, "pSD")
    nwell = _region(layout, cell, "NWell")
    device, what = activ.interacting(gate), "device Activ"

    # A cell with no transistor rings its resistor bodies. Magic draws an
    # rppd body without GatPoly, so the body is taken as the area under the
    # kit's PolyRes marker.
    if device.is_empty():
        device, what = _region(layout, cell, "RPPD"), "resistor body"
    if device.is_empty():
        result.problems.append("no device Activ or resistor body to ring")
        return result

    # Taps of the required kind
    taps = activ.not_interacting(gate)
    taps = (taps & psd) - nwell if kind == "ptap" else (taps & nwell) - psd
    ring, holes = _loops(taps, device)
    if ring.is_empty() or not (device - holes).is_empty():
        result.problems.append(f"no closed {kind} ring around the {what}")
        return result

    # Contacts and Metal1 on the ring
    if (_region(layout, cell, "Cont") & ring).is_empty():
        result.problems.append(f"{kind} ring carries no Cont")
    metal = _region(layout, cell, "Metal1") & ring
    _, metal_holes = _loops(metal, device)
    if metal_holes.is_empty() or not (device - metal_holes).is_empty():
        result.problems.append(f"Metal1 on the {kind} ring is not closed")

    # Spacing
    limit = round(spacing / layout.dbu)
    space = _min_space(device, ring, limit)
    result.min_space_um = space * layout.dbu
    if space < limit:
        result.problems.append(
            f"{what} is {result.min_space_um:.3f} um from the "
            f"{kind} ring, below {spacing:.3f} um")

    result.ok = not result.problems
    return result


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check(gds_path, cells, kind, spacing):
    """Check each cell against the ring kind and the design's ring spacing in um."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r}, use one of {KINDS}")
    if spacing is None:
        raise ValueError("spacing: the design's ring spacing must be given")
    spacing = float(spacing)
    if not spacing > 0:
        raise ValueError(f"spacing must be positive, got {spacing}")
    cells = list(cells)
    if not cells:
        raise EnclosureError("no cells given to check")

    path = Path(gds_path)
    if not path.is_file():
        raise EnclosureError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise EnclosureError(f"cannot read {path}: {error}") from error

    return [_check_cell(layout, name, kind, spacing) for name in cells]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="python3 -m pocsteer.checks.enclosure",
                     description="Check that cells are enclosed by a guard ring.")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--kind", choices=KINDS, default="ptap")
    parser.add_argument("--spacing", type=float, required=True, metavar="UM",
                        help="the design's ring spacing; device Activ, or a resistor body in a cell with no "
                             "transistor, closer to the ring fails")
    try:
        args = parser.parse_args(argv)
        results = check(args.gds, args.cells, args.kind, args.spacing)
    except (UsageError, ValueError) as error:
        print(f"enclosure: FAIL {error}")
        return 2
    except EnclosureError as error:
        print(f"enclosure: FAIL {error}")
        return 1
    except Exception as error:
        print(f"enclosure: FAIL check stopped: {error!r}")
        return 1

    for result in results:
        if result.ok:
            print(f"enclosure: {result.cell} ring {args.kind} closed, "
                  f"space {result.min_space_um:.3f} um, PASS")
        else:
            print(f"enclosure: {result.cell} FAIL {'; '.join(result.problems)}")
    passed = all(result.ok for result in results)
    print(f"enclosure: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
