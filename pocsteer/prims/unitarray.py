# ============================================================================
# unitarray.py    common-centroid unit current-source array
# ============================================================================

from dataclasses import dataclass, field, replace
from functools import cached_property

import klayout.db as db

from .. import devices, kit, placement
from ..draw import STRIP, STRIP_VIA_ENCLOSURE, TAP_HEIGHT, Canvas, width_for
from .base import (Primitive, ParameterError, cell_name, check_finger, check_gate_grid, choice, count, counts,
                   current, length, show)
from .ring import Ring

UNIT_CURRENT_MA = 3.2 / 31
UNITS_MOST = 127

# ---------------------------------------------------------------------------
# Site geometry, um
# ---------------------------------------------------------------------------

TAP_GAP = 0.30
COLUMN_GAP = 1.00
GATE_BAR_TOP = 0.32
SOURCE_BAR = (0.55, 2.35)
DRAIN_BAR = (3.20, 4.40)
BUS_WIDTH = 1.00
BUS_SPACE = 0.60
SEGMENT_SPACE = 0.80
STRAP_WIDTH = 2.00
# Finger width. The drain bar sits at a fixed height, so a narrower finger
# brings the gate line within M2.b of it. Taps lie only below and above each
# row, so a wider finger leaves diffusion more than LU.b from a tap.
FINGER_LEAST = 3.28
FINGER_MOST = 38.5

# The VSS straps are centred on the ring sides. Past this reach inside the tap
# rows, their vias meet those of the dummy column.
STRAP_REACH = 0.30

# Tap rows and ring each carry pSD grown by pSD.c1, and pSD.b lies between
SPACING_LEAST = round(kit.RULES["pSD.b"] + 2 * kit.RULES["pSD.c1"], 4)


@dataclass(frozen=True)
class UnitArray(Primitive):
    """The unit current-source array."""

    command = "unitarray"
    function_name = "unit_array"
    cells = {"cs31": {}, "cs31seg": {"groups": (8, 8, 8, 4, 2, 1)}, "cs127": {"units": 127}}

    units: int = count(31, 1, UNITS_MOST, "unit current sources")
    pattern: str = choice("centroid", placement.PATTERNS, "placement of the groups")
    dummies: int = count(1, 0, 4, "rings of dummy units around the core")
    ring: str = choice("ptap", ("ptap", "none"), "guard ring")
    groups: tuple = counts(1, UNITS_MOST, "units of each drain port, adding up to units, binary by default")
    w: float = length(48.0, kit.WMIN, 200.0, "total width of a unit")
    l: float = length(2.0, kit.LMIN["hv"], 20.0, "length of a unit")
    fingers: int = count(8, 1, 32, "fingers of a unit")
    spacing: float = length(1.0, SPACING_LEAST, 10.0, "space from the tap rows to the guard ring")
    name: str = cell_name("cell name, cs and the unit count by default")
    unit_ma: float = current(UNIT_CURRENT_MA, 0.001, 1.0, "unit current that the wires are sized for")
    wires: list = field(default_factory=list, init=False, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        check_finger(self.w, self.fingers, FINGER_LEAST, FINGER_MOST)
        check_gate_grid("l", "a gate length", self.l)
        if self.groups is None:
            object.__setattr__(self, "groups", tuple(placement.default_groups(self.units)))
        else:
            object.__setattr__(self, "groups", tuple(self.groups))
        if sum(self.groups) != self.units:
            raise ParameterError(f"groups: {list(self.groups)} adds up to {sum(self.groups)}, "
                                 f"it must be counts of 1 or more adding up to units = {self.units}")
        if self.name is None:
            object.__setattr__(self, "name", f"cs{self.units}")
        try:
            self.placed
        except placement.PlacementError as error:
            raise ParameterError(f"groups: {list(self.groups)} cannot be placed, {error}; on the centroid pattern "
                                 "the odd unit of each odd group must sit near the centre, which takes "
                                 "at most four one-unit groups") from error

        # Source bars carry half of their row each way
        row_units = max(sum(1 for group in row if group is not None) for row in self.sites)
        needed = width_for(row_units * self.unit_ma / 2, "Metal2", kit.RULES["Mn.a"])
        if SOURCE_BAR[1] - SOURCE_BAR[0] < needed:
            raise ParameterError(f"units: a row of {row_units} units needs a {needed} um source bar, more than "
                                 f"the {SOURCE_BAR[1] - SOURCE_BAR[0]:.2f} um drawn, so units must be fewer")

        # Straps carry half of the array each
        strap = width_for(self.units * self.unit_ma / 2, "Metal3", STRAP_WIDTH)
        least = round((strap - Ring.width) / 2 - STRAP_REACH, 4)
        most = self.__dataclass_fields__["spacing"].metadata["most"]
        if least > most:
            raise ParameterError(f"units: {self.units} units need a {strap} um VSS strap, which reaches over the "
                                 f"dummy column at every spacing up to {show(most)} um, so units must be fewer")
        if self.spacing < least - 1e-9:
            raise ParameterError(f"spacing: {show(self.spacing)} um puts the {strap} um VSS strap of {self.units} "
                                 f"units over the dummy column, it must be {show(least)} to {show(most)} um")

    def grouped(self, groups, name=None):
        """The same array regrouped, with device, pattern, dummies and ring kept."""
        if isinstance(groups, list):
            groups = tuple(groups)
        return replace(self, groups=groups, name=name or self.name)

    @cached_property
    def placed(self):
        """Core rows, core columns and the core grid of group indices."""
        return placement.place(self.units, list(self.groups), self.pattern)

    @cached_property
    def sites(self):
        """The core padded with the dummy rings, None on every dummy site."""
        rows, columns, core = self.placed
        pad = self.dummies
        sites = [[None] * (columns + 2 * pad) for _ in range(rows + 2 * pad)]
        for row in range(rows):
            for column in range(columns):
                sites[row + pad][column + pad] = core[row][column]
        return sites

    @property
    def ring_kind(self):
        return None if self.ring == "none" else self.ring

    @property
    def ports(self):
        return ["G"] + [f"D{index}" for index in range(len(self.groups))] + ["VSS"]

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def draw(self, layout):
        sites = self.sites
        total_rows = len(sites)
        total_columns = len(sites[0])
        ring_width = Ring.width

        device = devices.mos("sg13_hv_nmos", self.w, self.l, self.fingers)
        device_cell = device.load_into(layout)
        terminals = device.terminals()
        activ = _activ_box(layout, device_cell)
        strips = [x for x, y in device.strips()]
        sources = strips[0::2]
        drains = strips[1::2]
        gate_pads = [xy for name, xy in terminals.items() if name.startswith("G")]
        gate_y = gate_pads[0][1]
        device_box = device_cell.bbox().to_dtype(layout.dbu)

        top = layout.create_cell(self.name)
        canvas = Canvas(layout, top)
        self.wires.clear()

        # Site pitch
        device_bottom = TAP_HEIGHT + TAP_GAP - device_box.bottom
        gate_bar = (gate_y - 0.08, gate_y + GATE_BAR_TOP)
        pitch_y = kit.snap(device_bottom + gate_bar[1] + TAP_GAP)
        # Column buses, left to right in each column from the Activ edge
        unit_current = self.unit_ma
        buses = []
        for column in range(total_columns):
            present = sorted({line[column] for line in sites if line[column] is not None})
            placed = []
            for slot, group in enumerate(present):
                count = sum(1 for line in sites if line[column] == group)
                width = width_for(count * unit_current, "Metal3", BUS_WIDTH)
                placed.append((group, count, 1.0 + slot * (BUS_WIDTH + BUS_SPACE + 1.0), width))
            buses.append(placed)

        # A short unit with many groups in its column is widened by its drain
        # bar, so that every bus lands on the bar of its own site.
        site_width = max([activ.width()] + [offset + width for placed in buses for _, _, offset, width in placed])
        pitch_x = kit.snap(site_width + COLUMN_GAP)
        x0 = -activ.left
        strip_half = STRIP / 2

        row_units = [sum(1 for group in row if group is not None) for row in sites]

        # Units and dummies
        for row in range(total_rows):
            base_y = row * pitch_y
            for column in range(total_columns):
                base_x = column * pitch_x
                group = sites[row][column]
                origin_x = base_x + x0
                origin_y = base_y + device_bottom
                top.insert(db.CellInstArray(device_cell.cell_index(),
                                            db.Trans(canvas.dbu(origin_x), canvas.dbu(origin_y))))
                activ_bottom = origin_y + activ.bottom
                gate_low = origin_y + gate_bar[0]
                gate_high = origin_y + gate_bar[1]
                canvas.box("Metal1", origin_x + activ.left + 0.36, gate_low,
                           origin_x + activ.right - 0.36, gate_high)

                # Sources down to the tap row
                tied = sources if group is not None else sources + drains
                for x in tied:
                    canvas.box("Metal1", origin_x + x - strip_half, base_y + TAP_HEIGHT / 2,
                               origin_x + x + strip_half, activ_bottom + 0.2)
                    canvas.vias("Via1", origin_x + x - strip_half, base_y + SOURCE_BAR[0],
                                origin_x + x + strip_half, base_y + SOURCE_BAR[1], enclosure=STRIP_VIA_ENCLOSURE)

                if group is None:
                    # Dummy gate tied up to the next tap row
                    canvas.box("Metal1", origin_x + activ.left + 0.36, gate_low,
                               origin_x + activ.left + 1.0, base_y + pitch_y + TAP_HEIGHT / 2)
                    continue

                # Gate bar to the row's gate line
                canvas.vias("Via1", origin_x + activ.left + 0.36, gate_low,
                            origin_x + activ.right - 0.36, gate_high)

                # Drain bar
                canvas.box("Metal2", origin_x + activ.left, base_y + DRAIN_BAR[0],
                           origin_x + activ.left + site_width, base_y + DRAIN_BAR[1])
                for x in drains:
                    canvas.vias("Via1", origin_x + x - strip_half, base_y + DRAIN_BAR[0],
                                origin_x + x + strip_half, base_y + DRAIN_BAR[1], enclosure=STRIP_VIA_ENCLOSURE)

        # Tap rows and source bars
        left_edge = -COLUMN_GAP / 2
        right_edge = total_columns * pitch_x - COLUMN_GAP / 2
        grow = kit.RULES["pSD.c1"]
        for row in range(total_rows + 1):
            base_y = row * pitch_y
            canvas.box("Activ", left_edge, base_y, right_edge, base_y + TAP_HEIGHT)
            canvas.box("pSD", left_edge - grow, base_y - grow, right_edge + grow, base_y + TAP_HEIGHT + grow)
            canvas.contacts(left_edge, base_y, right_edge, base_y + TAP_HEIGHT)
            canvas.box("Metal1", left_edge, base_y, right_edge, base_y + TAP_HEIGHT)
        for row in range(total_rows):
            base_y = row * pitch_y
            row_ma = row_units[row] * unit_current / 2
            canvas.wire("Metal2", left_edge, base_y + SOURCE_BAR[0], right_edge, base_y + SOURCE_BAR[1],
                        "VSS", row_ma)
        array_top = total_rows * pitch_y + TAP_HEIGHT

        # Gate lines
        core_rows = [row for row in range(total_rows) if row_units[row]]
        strap_width = width_for(self.units * unit_current / 2, "Metal3", STRAP_WIDTH)
        gate_x = left_edge - ring_width - self.spacing - strap_width - 3 * BUS_SPACE - BUS_WIDTH
        for row in core_rows:
            origin_y = row * pitch_y + device_bottom
            canvas.box("Metal2", gate_x, origin_y + gate_bar[0], right_edge, origin_y + gate_bar[1])
        gate_low = core_rows[0] * pitch_y + device_bottom + gate_bar[0]
        gate_high = core_rows[-1] * pitch_y + device_bottom + gate_bar[1]
        canvas.box("Metal3", gate_x, gate_low, gate_x + BUS_WIDTH, gate_high)
        for row in core_rows:
            origin_y = row * pitch_y + device_bottom
            canvas.vias("Via2", gate_x, origin_y + gate_bar[0], gate_x + BUS_WIDTH, origin_y + gate_bar[1])
        canvas.pin("Metal3", "G", gate_x, gate_low, gate_x + BUS_WIDTH, gate_high)

        # Guard ring and supply straps
        ring_box = db.DBox(left_edge - self.spacing - ring_width, -self.spacing - ring_width,
                           right_edge + self.spacing + ring_width, array_top + self.spacing + ring_width)
        if self.ring == "ptap":
            canvas.ring(ring_box, ring_width, "ptap")
        for side in (left_edge - self.spacing - ring_width, right_edge + self.spacing):
            strap_x1 = side - (strap_width - ring_width) / 2
            strap_x2 = strap_x1 + strap_width
            canvas.box("Metal1", strap_x1, ring_box.bottom, strap_x2, ring_box.top)
            canvas.wire("Metal3", strap_x1, ring_box.bottom, strap_x2, ring_box.top, "VSS",
                        self.units * unit_current / 2)
            for row in range(total_rows + 1):
                base_y = row * pitch_y
                canvas.box("Metal1", min(strap_x1, left_edge), base_y, max(strap_x2, right_edge), base_y + TAP_HEIGHT)
            for row in range(total_rows):
                base_y = row * pitch_y
                y1, y2 = base_y + SOURCE_BAR[0], base_y + SOURCE_BAR[1]
                canvas.box("Metal2", strap_x1, y1, strap_x2, y2)
                canvas.vias("Via1", strap_x1, y1, strap_x2, y2)
                canvas.vias("Via2", strap_x1, y1, strap_x2, y2)
            canvas.pin("Metal3", "VSS", strap_x1, ring_box.bottom, strap_x2, ring_box.top)

        # Column drain buses
        segment_y = ring_box.top + 2.0
        segment_rows = {}
        for index, group in enumerate(self.groups):
            width = width_for(group * unit_current, "Metal4", BUS_WIDTH)
            segment_rows[index] = (segment_y, segment_y + width)
            segment_y += width + SEGMENT_SPACE
        spans = {}
        for column, placed in enumerate(buses):
            for group, count, offset, width in placed:
                bus_x1 = column * pitch_x + x0 + activ.left + offset
                bus_x2 = bus_x1 + width
                lowest = min(row for row in range(total_rows) if sites[row][column] == group)
                seg_low, seg_high = segment_rows[group]
                canvas.wire("Metal3", bus_x1, lowest * pitch_y + DRAIN_BAR[0], bus_x2, seg_high,
                            f"D{group}", count * unit_current)
                for row in range(total_rows):
                    if sites[row][column] == group:
                        canvas.vias("Via2", bus_x1, row * pitch_y + DRAIN_BAR[0], bus_x2, row * pitch_y + DRAIN_BAR[1])
                canvas.vias("Via3", bus_x1, seg_low, bus_x2, seg_high)
                low, high = spans.get(group, (bus_x1, bus_x2))
                spans[group] = (min(low, bus_x1), max(high, bus_x2))

        # Segment buses
        for index, group in enumerate(self.groups):
            seg_low, seg_high = segment_rows[index]
            low, high = spans[index]
            pin_x = right_edge + self.spacing + ring_width + 2.0
            canvas.wire("Metal4", low, seg_low, pin_x + 2.0, seg_high, f"D{index}", group * unit_current)
            canvas.pin("Metal4", f"D{index}", pin_x, seg_low, pin_x + 2.0, seg_high)

        # Thick-oxide cover for the whole array
        canvas.thick_oxide(ring_box)
        self.wires.extend(canvas.wires)
        return top

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self, sheet):
        count = 0
        dummy = 0
        for line in self.sites:
            for group in line:
                if group is None:
                    dummy += 1
                    sheet.mos(f"MD{dummy}", "sg13_hv_nmos", "VSS", "VSS", "VSS", "VSS",
                              self.w, self.l, self.fingers)
                else:
                    count += 1
                    sheet.mos(f"MU{count}", "sg13_hv_nmos", f"D{group}", "G", "VSS", "VSS",
                              self.w, self.l, self.fingers)


def _activ_box(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    return region.bbox().to_dtype(layout.dbu)
