# ============================================================================
# loads.py    matched rppd load resistor pair
# ============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, kit
from ..devices import BODY_STEP, DeviceError
from ..draw import Canvas, width_for
from .base import Primitive, ParameterError, cell_name, choice, count, current, length, resistance, show
from .ring import Ring

MODEL = "rppd"

# ---------------------------------------------------------------------------
# Geometry, um
# ---------------------------------------------------------------------------

# Magic's own resistor spacing in an array of rppd devices
SEGMENT_GAP = 0.48
HEAD_GAP = 0.30
BAR_SPACE = 0.40
BAR_LEAST = 1.00
PIN_LENGTH = 1.00
LENGTH_MOST = 100.0


def step_up(value):
    """Round a width in um up to the 10 nm step of a resistor body."""
    return round(math.ceil(value / BODY_STEP - 1e-6) * BODY_STEP, 4)


def step(value):
    return round(round(value / BODY_STEP) * BODY_STEP, 4)


@dataclass(frozen=True)
class Loads(Primitive):
    """Two matched rppd load resistors."""

    command = "loads"
    function_name = "loads"
    cells = {"rl50": {}}

    value: float = resistance(50.0, 1.0, 5000.0, "resistance of each load")
    segments: int = count(4, 1, 16, "parallel segments of each load")
    w: float = length(2.0, kit.RULES["Rppd.a"], 20.0, "least segment width, widened where the current needs it")
    name: str = cell_name("cell name, rl and the value by default (rl50)")
    current_ma: float = current(3.52, 0.001, 20.0, "full-scale current of each load")
    ring: str = choice("none", ("none", "ptap"), "guard ring, which ties the resistor bodies to VSS")
    spacing: float = length(1.0, 0.6, 10.0, "space from the cell's drawn shapes to the guard ring")
    wires: list = field(default_factory=list, init=False, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        length_least = kit.RULES["Rppd.e"]
        if not length_least - 1e-9 <= self.length <= LENGTH_MOST + 1e-9:
            model = kit.rppd()
            least = math.ceil(model.ohm(self.width, length_least) / self.segments * 10) / 10
            most = math.floor(model.ohm(self.width, LENGTH_MOST) / self.segments * 10) / 10
            side = "below" if self.length < length_least else "above"
            bound = f"the {show(length_least)} um of Rppd.e" if side == "below" else f"{show(LENGTH_MOST)} um"
            raise ParameterError(f"value: {show(float(self.value))} ohm needs segments {self.length:.2f} um long, "
                                 f"{side} {bound}, so with {self.segments} segments of {show(self.width)} um "
                                 f"it must be {show(least)} to {show(most)} ohm")
        if self.name is None:
            object.__setattr__(self, "name", "rl" + show(float(self.value)).replace(".", "p"))

    @property
    def ring_kind(self):
        return None if self.ring == "none" else self.ring

    @property
    def ports(self):
        return ["A1", "B1", "A2", "B2"] + (["VSS"] if self.ring_kind else [])

    # -----------------------------------------------------------------------
    # Sizes
    # -----------------------------------------------------------------------

    @property
    def segment_ma(self):
        return self.current_ma / self.segments

    @property
    def contacts(self):
        """Contacts that each end of a segment needs for its current."""
        return math.ceil(self.segment_ma / kit.CONT_MA - 1e-9)

    @property
    def width(self):
        """Segment width in um: w, or wider where the body or its contacts need it."""
        body = self.segment_ma / kit.RPPD_MA_PER_UM
        row = (2 * kit.RULES["Cnt.c"] + self.contacts * kit.RULES["Cnt.a"]
               + (self.contacts - 1) * kit.RULES["Cnt.b"])
        return step_up(max(self.w, body, row))

    @property
    def length(self):
        """Segment body length in um for the value at the typical corner."""
        return step(kit.rppd().length(self.width, self.value * self.segments))

    @property
    def designed_ohm(self):
        """Each load as drawn, at the typical corner and 27 C."""
        return kit.rppd().ohm(self.width, self.length) / self.segments

    def corner_ohm(self, corner, temp):
        return kit.rppd().ohm(self.width, self.length, corner, temp) / self.segments

    def order(self):
        """Segment owners left to right, 1 and 2 in ABBA order."""
        return (["1", "2", "2", "1"] * self.segments)[:2 * self.segments]

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def draw(self, layout):
        device = devices.resistor(MODEL, self.width, self.length)
        cell = device.load_into(layout)
        heads = device.heads()
        if len(heads) != 2 or min(cuts for _, cuts in heads) < self.contacts:
            raise DeviceError(f"{device.cell_name} has {[cuts for _, cuts in heads]} contacts at its ends, "
                              f"{self.contacts} are needed for {self.segment_ma:.3f} mA")

        def region(name):
            return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))

        body = region("RPPD").bbox().to_dtype(layout.dbu)
        extension = region("EXTBlock").bbox().to_dtype(layout.dbu)
        blocked = region("SalBlock").bbox().to_dtype(layout.dbu)
        (bottom, _), (top_head, _) = [(box.moved(-body.left, -body.bottom), cuts) for box, cuts in heads]

        top = layout.create_cell(self.name)
        canvas = Canvas(layout, top)
        pitch = step(self.width + SEGMENT_GAP)
        owners = ["dummy"] + self.order() + ["dummy"]
        last = (len(owners) - 1) * pitch

        # Bars: each load has one inner and one outer bar, so both see the
        # same stub lengths.
        bar = width_for(self.current_ma, "Metal2", BAR_LEAST)
        inner_top = top_head.top + HEAD_GAP
        outer_top = inner_top + bar + BAR_SPACE
        inner_bottom = bottom.bottom - HEAD_GAP - bar
        outer_bottom = inner_bottom - BAR_SPACE - bar
        bars = {
            "A1": (inner_top, inner_top + bar),
            "A2": (outer_top, outer_top + bar),
            "B2": (inner_bottom, inner_bottom + bar),
            "B1": (outer_bottom, outer_bottom + bar),
        }

        for index, owner in enumerate(owners):
            x = index * pitch
            top.insert(db.CellInstArray(cell.cell_index(),
                                        db.Trans(canvas.dbu(x - body.left), canvas.dbu(-body.bottom))))
            left, right = x + bottom.left, x + bottom.right

            # Dummy segments have both ends on the A bar of the load beside
            # them, so LVS drops them as shorted devices.
            if owner == "dummy":
                net = "A1" if index == 0 else "A2"
                canvas.box("Metal1", left, bottom.bottom, right, bars[net][1])
                canvas.vias("Via1", left, bars[net][0], right, bars[net][1])
                continue

            for net, head_edge in ((f"A{owner}", top_head.bottom), (f"B{owner}", bottom.top)):
                y1, y2 = bars[net]
                stub = (min(head_edge, y1), max(head_edge, y2))
                canvas.wire("Metal1", left, stub[0], right, stub[1], net, self.segment_ma)
                cuts = canvas.vias("Via1", left, y1, right, y2)
                if cuts * kit.VIA_MA < self.segment_ma - 1e-9:
                    raise ParameterError(f"w: {cuts} Via1 cuts on a {show(self.width)} um segment carry less than "
                                         f"{self.segment_ma:.3f} mA, so w must be wider")

        for net, (y1, y2) in bars.items():
            canvas.wire("Metal2", bottom.left, y1, last + bottom.right, y2, net, self.current_ma)
            canvas.pin("Metal2", net, bottom.left, y1, bottom.left + PIN_LENGTH, y2)

        # Implant, extension block and silicide block each form one box over
        # all segments, which closes the narrow gaps between the devices.
        for name, box in (("pSD", extension), ("EXTBlock", extension), ("SalBlock", blocked)):
            canvas.box(name, box.left - body.left, box.bottom - body.bottom,
                       last + box.right - body.left, box.top - body.bottom)
        # Guard ring
        # rppd has no tap of its own, so the ring is the bodies' only tie.
        if self.ring_kind:
            inner = top.dbbox()
            outer = inner.enlarged(self.spacing + Ring.width, self.spacing + Ring.width)
            canvas.ring(outer, Ring.width, self.ring_kind)
            canvas.pin("Metal1", "VSS", outer.left, outer.bottom, outer.right, outer.bottom + Ring.width)

        self.wires.clear()
        self.wires.extend(canvas.wires)
        return top

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self, sheet):
        body = {"body": "VSS"} if self.ring_kind else {}
        placed = {"1": 0, "2": 0}
        for owner in self.order():
            placed[owner] += 1
            sheet.resistor(f"R{owner}_{placed[owner]}", MODEL, f"A{owner}", f"B{owner}", self.width, self.length,
                           **body)
        for index, net in ((1, "A1"), (2, "A2")):
            sheet.resistor(f"RX{index}", MODEL, net, net, self.width, self.length, **body)
