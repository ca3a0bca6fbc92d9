# ============================================================================
# mirror.py    common-centroid cascode current mirror
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, kit, placement
from ..draw import RING_SPACE, STRIP, STRIP_VIA_ENCLOSURE, TAP_HEIGHT, Canvas, width_for
from .base import Primitive, ParameterError, cell_name, check_finger, check_length, choice, current, length, ratio
from .ring import Ring

FLAVOURS = {"nmos_hv": "sg13_hv_nmos", "pmos_hv": "sg13_hv_pmos"}
RAILS = {"nmos_hv": "VSS", "pmos_hv": "VDD"}
TAPS = {"nmos_hv": "ptap", "pmos_hv": "ntap"}

# Group indices of the placement
OUTPUT, INPUT = 0, 1

# ---------------------------------------------------------------------------
# Geometry, um
# ---------------------------------------------------------------------------

FINGER_GAP = 0.60
LINE_WIDTH = 0.40
LINE_SPACE = 0.40
TAP_CLEAR = 0.40
DEVICE_CLEAR = 0.40
BUS_WIDTH = 0.80
BUS_SPACE = 0.60

# Magic's gate pad on a thick-oxide finger under 0.24 um cannot grow to the
# Metal1 minimum area clear of its neighbours.
FINGER_LEAST = 0.24


@dataclass(frozen=True)
class CascodeMirror(Primitive):
    """The cascode current mirror."""

    command = "mirror"
    function_name = "cascode_mirror"
    cells = {"cm1": {}, "cm1p": {"ratio": (1, 1), "flavour": "pmos_hv", "w": 4.0}}

    ratio: tuple = ratio((32, 31), 1, 64, "output units to input units")
    w: float = length(1.5, FINGER_LEAST, kit.FINGER_MOST, "width of a mirror unit")
    l: float = length(2.0, kit.LMIN["hv"], 20.0, "length of a mirror unit")
    cascode_w: float = length(10.0, FINGER_LEAST, kit.FINGER_MOST, "width of a cascode unit")
    cascode_l: float = length(0.45, kit.LMIN["hv"], 20.0, "length of a cascode unit")
    flavour: str = choice("nmos_hv", FLAVOURS, "device flavour")
    name: str = cell_name("cell name, cm1 by default")
    input_ma: float = current(0.1, 0.001, 2.0, "input current that the wires are sized for")
    wires: list = field(default_factory=list, init=False, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        check_length("l", self.l, "hv")
        check_length("cascode_l", self.cascode_l, "hv")
        check_finger(self.w, 1, FINGER_LEAST, kit.FINGER_MOST)
        try:
            check_finger(self.cascode_w, 1, FINGER_LEAST, kit.FINGER_MOST)
        except ParameterError as error:
            raise ParameterError(f"cascode_{error}") from None
        if self.name is None:
            object.__setattr__(self, "name", "cm1")

    spacing = RING_SPACE

    @property
    def model(self):
        return FLAVOURS[self.flavour]

    @property
    def rail(self):
        return RAILS[self.flavour]

    @property
    def ring_kind(self):
        return TAPS[self.flavour]

    @property
    def ports(self):
        return ["IN", "OUT", "VC", self.rail]

    @property
    def output_ma(self):
        return self.input_ma * self.ratio[0] / self.ratio[1]

    def grid(self):
        """Rows of the core, each a list of INPUT, OUTPUT or None for a spare site."""
        units = self.ratio[0] + self.ratio[1]
        rows, columns, core = placement.place(units, [self.ratio[0], self.ratio[1]], "centroid")
        return [row for row in core if any(site is not None for site in row)]

    def terminals(self, level, owner):
        """Source, drain and gate nets of a unit; a dummy is tied to the rail."""
        if owner is None:
            return self.rail, self.rail, self.rail
        side = "O" if owner == OUTPUT else "I"
        if level == "mirror":
            return self.rail, f"X{side}", "IN"
        return f"X{side}", "OUT" if owner == OUTPUT else "IN", "VC"

    def lines(self, level):
        """Nets of the lines below and above a row of this level."""
        if level == "mirror":
            return ["XI", "XO"], ["IN"]
        return ["XI", "XO", "IN", "OUT"], ["VC"]

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def draw(self, layout):
        top = layout.create_cell(self.name)
        canvas = Canvas(layout, top)
        ring_width = Ring.width
        kind = self.ring_kind
        grid = self.grid()
        currents = {"XI": self.input_ma, "XO": self.output_ma, "IN": self.input_ma, "OUT": self.output_ma,
                    "VC": 0.0}
        unit_ma = {"XI": self.input_ma / self.ratio[1], "XO": self.output_ma / self.ratio[0]}
        unit_ma.update(IN=unit_ma["XI"], OUT=unit_ma["XO"])
        line_width = {net: width_for(currents[net], "Metal2", LINE_WIDTH) for net in currents}

        # Devices and row widths
        made = {}
        for level, (w, l) in (("mirror", (self.w, self.l)), ("cascode", (self.cascode_w, self.cascode_l))):
            device = devices.mos(self.model, w, l, 1)
            cell = device.load_into(layout)
            box = cell.bbox().to_dtype(layout.dbu)
            activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
            made[level] = (cell, box, activ, device.strips(), device.terminals()["G"])
        columns = len(grid[0]) + 2
        row_width = max(columns * kit.snap(box.width() + FINGER_GAP) - FINGER_GAP for _, box, _, _, _ in made.values())

        # Buses left of the rows
        nets = ["XI", "XO", "IN", "OUT", "VC"]
        bus_x = {}
        x = -BUS_SPACE
        for net in reversed(nets):
            width = width_for(currents[net], "Metal3", BUS_WIDTH)
            bus_x[net] = (x - width, x)
            x -= width + BUS_SPACE
        inner_left = x + BUS_SPACE - RING_SPACE
        inner_right = row_width + RING_SPACE
        spans = {}

        def tap_row(y):
            canvas.box("Activ", inner_left - ring_width / 2, y, inner_right + ring_width / 2, y + TAP_HEIGHT)
            grow = kit.RULES["pSD.c1"]
            canvas.box("pSD" if kind == "ptap" else "nSD", inner_left - grow, y - grow,
                       inner_right + grow, y + TAP_HEIGHT + grow)
            canvas.contacts(inner_left, y, inner_right, y + TAP_HEIGHT)
            canvas.box("Metal1", inner_left - ring_width / 2, y, inner_right + ring_width / 2, y + TAP_HEIGHT)

        # Rows, mirror units first and their cascodes above
        y = 0.0
        tap_row(y)
        for level in ("mirror", "cascode"):
            cell, box, activ, strips, gate = made[level]
            (left_x, strip_y), (right_x, _) = strips
            gate_x, gate_y = gate
            pitch = kit.snap(box.width() + FINGER_GAP)
            offset = kit.snap((row_width - (columns * pitch - FINGER_GAP)) / 2)
            below, above = self.lines(level)
            for row in grid:
                owners = [None] + list(row) + [None]
                base = y + TAP_HEIGHT + TAP_CLEAR
                rows_below = {}
                for net in below:
                    rows_below[net] = (base, base + line_width[net])
                    base += line_width[net] + LINE_SPACE
                origin_y = base - LINE_SPACE + DEVICE_CLEAR - box.bottom
                device_top = origin_y + box.top
                base = device_top + DEVICE_CLEAR
                rows_above = {}
                for net in above:
                    rows_above[net] = (base, base + line_width[net])
                    base += line_width[net] + LINE_SPACE
                next_tap = base - LINE_SPACE + TAP_CLEAR

                # Lines, from their bus to the last unit
                for net, (y1, y2) in list(rows_below.items()) + list(rows_above.items()):
                    x1 = bus_x[net][0]
                    canvas.wire("Metal2", x1, y1, row_width, y2, net, currents[net])
                    canvas.vias("Via2", x1, y1, bus_x[net][1], y2)
                    low, high = spans.get(net, (y1, y2))
                    spans[net] = (min(low, y1), max(high, y2))

                half = STRIP / 2
                for index, owner in enumerate(owners):
                    x0 = offset + index * pitch - box.left
                    top.insert(db.CellInstArray(cell.cell_index(),
                                                db.Trans(canvas.dbu(x0), canvas.dbu(origin_y))))
                    source, drain, gate_net = self.terminals(level, owner)
                    if owner is None:
                        # Dummy strips down and gate up to the tap rows
                        for strip in (left_x, right_x):
                            canvas.box("Metal1", x0 + strip - half, y + TAP_HEIGHT / 2,
                                       x0 + strip + half, origin_y + strip_y)
                        canvas.box("Metal1", x0 + gate_x - half, origin_y + gate_y,
                                   x0 + gate_x + half, next_tap + TAP_HEIGHT / 2)
                        continue

                    for strip, net in ((left_x, source), (right_x, drain)):
                        if net == self.rail:
                            canvas.box("Metal1", x0 + strip - half, y + TAP_HEIGHT / 2,
                                       x0 + strip + half, origin_y + strip_y)
                            continue
                        y1, y2 = rows_below[net]
                        canvas.wire("Metal1", x0 + strip - half, y1, x0 + strip + half, origin_y + strip_y,
                                    net, unit_ma[net])
                        canvas.vias("Via1", x0 + strip - half, y1, x0 + strip + half, y2,
                                    enclosure=STRIP_VIA_ENCLOSURE)
                    y1, y2 = rows_above[gate_net]
                    canvas.box("Metal1", x0 + gate_x - half, origin_y + gate_y, x0 + gate_x + half, y2)
                    canvas.vias("Via1", x0 + gate_x - half, y1, x0 + gate_x + half, y2,
                                enclosure=STRIP_VIA_ENCLOSURE)

                y = next_tap
                tap_row(y)

        # Buses and pins
        for net in nets:
            x1, x2 = bus_x[net]
            y1, y2 = spans[net]
            canvas.wire("Metal3", x1, y1, x2, y2, net, currents[net])
            if net in self.ports:
                canvas.pin("Metal3", net, x1, max(y1, y2 - 1.0), x2, y2)

        # Guard ring, well and thick oxide
        ring_box = db.DBox(inner_left - ring_width, -RING_SPACE - ring_width,
                           inner_right + ring_width, y + TAP_HEIGHT + RING_SPACE + ring_width)
        canvas.ring(ring_box, ring_width, kind)
        canvas.pin("Metal1", self.rail, ring_box.left, ring_box.bottom, ring_box.right, ring_box.bottom + ring_width)
        if kind == "ntap":
            well = kit.RULES["NW.e1"]
            canvas.box("NWell", ring_box.left - well, ring_box.bottom - well, ring_box.right + well, ring_box.top + well)
        canvas.thick_oxide(ring_box)
        self.wires.clear()
        self.wires.extend(canvas.wires)
        return top

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self, sheet):
        counts = {}
        for level, prefix, (w, l) in (("mirror", "M", (self.w, self.l)),
                                      ("cascode", "C", (self.cascode_w, self.cascode_l))):
            for row in self.grid():
                for owner in [None] + list(row) + [None]:
                    source, drain, gate = self.terminals(level, owner)
                    tag = prefix + ("D" if owner is None else "O" if owner == OUTPUT else "I")
                    counts[tag] = counts.get(tag, 0) + 1
                    sheet.mos(f"{tag}{counts[tag]}", self.model, drain, gate, source, self.rail, w, l, 1)
