# ============================================================================
# unitarray.py    common-centroid unit current-source array
# ============================================================================

from dataclasses import dataclass, field, replace

import klayout.db as db

from .. import devices, kit, placement
from ..draw import Canvas, width_for
from .base import Primitive, ParameterError, check_finger, check_length, check_name, check_positive
from .ring import draw_ring

UNIT_CURRENT_MA = 3.2 / 31

# ---------------------------------------------------------------------------
# Site geometry, um
# ---------------------------------------------------------------------------

TAP_HEIGHT = 0.62
TAP_GAP = 0.30
COLUMN_GAP = 1.00
GATE_BAR_TOP = 0.32
SOURCE_BAR = (0.55, 2.35)
DRAIN_BAR = (3.20, 4.40)
BUS_WIDTH = 1.00
BUS_SPACE = 0.60
SEGMENT_SPACE = 0.80
STRAP_WIDTH = 2.00
RING_WIDTH = 0.80


@dataclass(frozen=True)
class UnitArray(Primitive):
    units: int = 31
    pattern: str = "centroid"
    dummies: int = 1
    ring: str = "ptap"
    groups: tuple = None
    w: float = 48.0
    l: float = 2.0
    fingers: int = 8
    spacing: float = 1.0
    name: str = None
    unit_ma: float = UNIT_CURRENT_MA
    wires: list = field(default_factory=list, compare=False, repr=False)

    def __post_init__(self):
        check_positive("units", self.units, 1)
        check_positive("dummies", self.dummies, 0)
        if self.ring not in ("ptap", "none"):
            raise ParameterError(f"ring: {self.ring!r} is not one of ptap, none")
        if self.pattern not in placement.PATTERNS:
            raise ParameterError(f"pattern: {self.pattern!r} is not one of {', '.join(placement.PATTERNS)}")
        check_positive("fingers", self.fingers, 1)
        check_length("l", self.l, "hv")
        check_finger(self.w, self.fingers)
        groups = tuple(self.groups) if self.groups else tuple(placement.default_groups(self.units))
        if any(group < 1 for group in groups) or sum(groups) != self.units:
            raise ParameterError(f"groups: {list(groups)} must be counts of 1 or more adding up to units = {self.units}")
        object.__setattr__(self, "groups", groups)
        if self.name is None:
            object.__setattr__(self, "name", f"cs{self.units}")
        check_name(self.name)
        try:
            self.grid()
        except placement.PlacementError as error:
            raise ParameterError(str(error)) from error

    def grouped(self, groups, name=None):
        """The same array regrouped, with device, pattern, dummies and ring kept."""
        return replace(self, groups=tuple(groups), name=name or self.name, wires=[])

    def grid(self):
        return placement.place(self.units, list(self.groups), self.pattern)

    @property
    def ports(self):
        return ["G"] + [f"D{index}" for index in range(len(self.groups))] + ["VSS"]

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def draw(self, layout):
        rows, columns, core = self.grid()
        pad = self.dummies
        total_rows = rows + 2 * pad
        total_columns = columns + 2 * pad
        sites = [[None] * total_columns for _ in range(total_rows)]
        for row in range(rows):
            for column in range(columns):
                sites[row + pad][column + pad] = core[row][column]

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
        pitch_x = kit.snap(activ.width() + COLUMN_GAP)
        x0 = -activ.left
        strip_half = 0.13

        unit_current = self.unit_ma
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
                                origin_x + x + strip_half, base_y + SOURCE_BAR[1], enclosure=0.035)

                if group is None:
                    # Dummy gate tied up to the next tap row
                    canvas.box("Metal1", origin_x + activ.left + 0.36, gate_low,
                               origin_x + activ.left + 1.0, base_y + pitch_y + TAP_HEIGHT / 2)
                    continue

                # Gate bar to the row's gate line
                canvas.vias("Via1", origin_x + activ.left + 0.36, gate_low,
                            origin_x + activ.right - 0.36, gate_high, enclosure=0.06)

                # Drain bar
                canvas.box("Metal2", origin_x + activ.left, base_y + DRAIN_BAR[0],
                           origin_x + activ.right, base_y + DRAIN_BAR[1])
                for x in drains:
                    canvas.vias("Via1", origin_x + x - strip_half, base_y + DRAIN_BAR[0],
                                origin_x + x + strip_half, base_y + DRAIN_BAR[1], enclosure=0.035)

        # Tap rows and source bars
        left_edge = -COLUMN_GAP / 2
        right_edge = total_columns * pitch_x - COLUMN_GAP / 2
        for row in range(total_rows + 1):
            base_y = row * pitch_y
            canvas.box("Activ", left_edge, base_y, right_edge, base_y + TAP_HEIGHT)
            canvas.box("pSD", left_edge - 0.03, base_y - 0.03, right_edge + 0.03, base_y + TAP_HEIGHT + 0.03)
            canvas.contacts(left_edge, base_y, right_edge, base_y + TAP_HEIGHT)
            canvas.box("Metal1", left_edge, base_y, right_edge, base_y + TAP_HEIGHT)
        for row in range(total_rows):
            base_y = row * pitch_y
            row_ma = row_units[row] * unit_current / 2
            canvas.wire("Metal2", left_edge, base_y + SOURCE_BAR[0], right_edge, base_y + SOURCE_BAR[1],
                        "VSS", row_ma)
        array_top = total_rows * pitch_y + TAP_HEIGHT
        needed = width_for(max(row_units) * unit_current / 2, "Metal2", 0.2)
        if SOURCE_BAR[1] - SOURCE_BAR[0] < needed:
            raise ParameterError(f"units: a row of {max(row_units)} units needs a {needed} um source bar, "
                                 f"more than the {SOURCE_BAR[1] - SOURCE_BAR[0]:.2f} um drawn")

        # Gate lines
        core_rows = [row for row in range(total_rows) if row_units[row]]
        strap_width = width_for(self.units * unit_current / 2, "Metal3", STRAP_WIDTH)
        gate_x = left_edge - RING_WIDTH - self.spacing - strap_width - 3 * BUS_SPACE - BUS_WIDTH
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
        ring_box = db.DBox(left_edge - self.spacing - RING_WIDTH, -self.spacing - RING_WIDTH,
                           right_edge + self.spacing + RING_WIDTH, array_top + self.spacing + RING_WIDTH)
        if self.ring == "ptap":
            draw_ring(canvas, ring_box, RING_WIDTH, "ptap")
        for side in (left_edge - self.spacing - RING_WIDTH, right_edge + self.spacing):
            strap_x1 = side - (strap_width - RING_WIDTH) / 2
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
        for column in range(total_columns):
            present = []
            for row in range(total_rows):
                group = sites[row][column]
                if group is not None and group not in present:
                    present.append(group)
            present.sort()
            for slot, group in enumerate(present):
                count = sum(1 for row in range(total_rows) if sites[row][column] == group)
                width = width_for(count * unit_current, "Metal3", BUS_WIDTH)
                bus_x1 = column * pitch_x + x0 + activ.left + 1.0 + slot * (BUS_WIDTH + BUS_SPACE + 1.0)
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
            pin_x = right_edge + self.spacing + RING_WIDTH + 2.0
            canvas.wire("Metal4", low, seg_low, pin_x + 2.0, seg_high, f"D{index}", group * unit_current)
            canvas.pin("Metal4", f"D{index}", pin_x, seg_low, pin_x + 2.0, seg_high)

        # Thick-oxide cover for the whole array
        margin = 0.4
        canvas.box("ThickGateOx", ring_box.left - margin, ring_box.bottom - margin,
                   ring_box.right + margin, ring_box.top + margin)
        self.wires.extend(canvas.wires)
        return top

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self, sheet):
        for port in self.ports:
            sheet.port(port, "inout")
        rows, columns, core = self.grid()
        pad = self.dummies
        total_rows = rows + 2 * pad
        total_columns = columns + 2 * pad
        count = 0
        dummy = 0
        for row in range(total_rows):
            for column in range(total_columns):
                inside = pad <= row < rows + pad and pad <= column < columns + pad
                group = core[row - pad][column - pad] if inside else None
                if group is None:
                    dummy += 1
                    sheet.mos(f"MD{dummy}", "sg13_hv_nmos", "VSS", "VSS", "VSS", "VSS",
                              self.w * 1e-6, self.l * 1e-6, self.fingers)
                else:
                    count += 1
                    sheet.mos(f"MU{count}", "sg13_hv_nmos", f"D{group}", "G", "VSS", "VSS",
                              self.w * 1e-6, self.l * 1e-6, self.fingers)


def _activ_box(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"])))
    return region.bbox().to_dtype(layout.dbu)
