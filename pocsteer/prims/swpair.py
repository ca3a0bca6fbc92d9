# ============================================================================
# swpair.py    interdigitated differential switch pair
# ============================================================================

from dataclasses import dataclass, field
from math import ceil

import klayout.db as db

from .. import devices, kit
from ..draw import RING_SPACE, STRIP, STRIP_VIA_ENCLOSURE, Canvas, width_for
from .base import Primitive, ParameterError, cell_name, check_finger, check_length, choice, count, current, length
from .ring import Ring

FLAVOURS = {"lv": "sg13_lv_nmos", "hv": "sg13_hv_nmos"}

# ---------------------------------------------------------------------------
# Geometry, um
# ---------------------------------------------------------------------------

FINGER_GAP = 0.60
LINE_SPACE = 0.40
LINE_LEAST = 0.40

# The ring is the pair's only tap, so a finger wider than this leaves
# diffusion more than LU.b from it.
FINGER_MOST = 33.0

# Magic's gate pad on a thick-oxide finger under 0.24 um cannot grow to the
# Metal1 minimum area (M1.d) clear of its neighbours, so such fingers are
# refused before the device is made.
FINGER_LEAST = {"lv": kit.WMIN, "hv": 0.24}

STRIP_MA = STRIP * kit.CURRENT_MA_PER_UM["Metal1"]


@dataclass(frozen=True)
class SwitchPair(Primitive):
    """The differential switch pair."""

    command = "swpair"
    function_name = "switch_pair"
    cells = {"sw1": {}, "sw1hv": {"w": 4.0, "l": 0.45, "flavour": "hv"}}

    w: float = length(2.0, kit.WMIN, 200.0, "total width of each side")
    l: float = length(0.13, kit.LMIN["lv"], 10.0, "length, at least 0.45 um for hv")
    fingers: int = count(4, 1, 64, "fingers of each side, each carrying at most 0.26 mA")
    flavour: str = choice("lv", FLAVOURS, "device flavour")
    name: str = cell_name("cell name, sw1 by default")
    current_ma: float = current(0.826, 0.001, 64 * STRIP_MA, "segment current that the wires are sized for")
    wires: list = field(default_factory=list, init=False, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        check_length("l", self.l, self.flavour)
        least = ceil(self.current_ma / STRIP_MA - 1e-9)
        if self.fingers < least:
            raise ParameterError(f"fingers: {self.fingers} fingers carry {self.current_ma / self.fingers:.3f} mA each "
                                 f"of {self.current_ma} mA, above the {STRIP_MA:.2f} mA of a {STRIP} um Metal1 strip, "
                                 f"so fingers must be from {least} to 64")
        check_finger(self.w, self.fingers, FINGER_LEAST[self.flavour], FINGER_MOST)
        if self.name is None:
            object.__setattr__(self, "name", "sw1")

    ring_kind = "ptap"
    spacing = RING_SPACE

    @property
    def model(self):
        return FLAVOURS[self.flavour]

    @property
    def ports(self):
        return ["DP", "DN", "GP", "GN", "S", "B"]

    def order(self):
        """Finger owners left to right: ABBA repeated, P for A and N for B."""
        return (["P", "N", "N", "P"] * self.fingers)[:2 * self.fingers]

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def draw(self, layout):
        device = devices.mos(self.model, round(self.w / self.fingers, 4), self.l, 1)
        cell = device.load_into(layout)
        terminals = device.terminals()
        box = cell.bbox().to_dtype(layout.dbu)
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
        (left_x, strip_y), (right_x, _) = device.strips()
        gate_x, gate_y = terminals["G"]

        top = layout.create_cell(self.name)
        canvas = Canvas(layout, top)
        ring_width = Ring.width
        pitch = kit.snap(box.width() + FINGER_GAP)
        owners = ["dummy"] + self.order() + ["dummy"]

        # Line heights from the current
        line = width_for(self.current_ma, "Metal2", LINE_LEAST)
        below = {}
        y = activ.bottom - 1.0
        for net in ("S", "DP", "DN"):
            below[net] = (y - line, y)
            y -= line + LINE_SPACE
        above = {}
        y = box.top + 0.8
        for net in ("GP", "GN"):
            above[net] = (y, y + LINE_LEAST)
            y += LINE_LEAST + LINE_SPACE
        ring_box = db.DBox(-RING_SPACE - ring_width, below["DN"][0] - RING_SPACE - ring_width,
                           len(owners) * pitch - FINGER_GAP + RING_SPACE + ring_width,
                           above["GN"][1] + RING_SPACE + ring_width)

        first = pitch
        last = (len(owners) - 2) * pitch + box.width()
        for net, (y1, y2) in below.items():
            canvas.wire("Metal2", first, y1, last, y2, net, self.current_ma)
            canvas.pin("Metal2", net, first, y1, first + 1.0, y2)
        for net, (y1, y2) in above.items():
            canvas.box("Metal2", first, y1, last, y2)
            canvas.pin("Metal2", net, first, y1, first + 1.0, y2)

        half = STRIP / 2
        for index, owner in enumerate(owners):
            x = index * pitch - box.left
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(canvas.dbu(x), 0)))
            if owner == "dummy":
                for strip in (left_x, right_x):
                    canvas.box("Metal1", x + strip - half, ring_box.bottom + ring_width / 2, x + strip + half, strip_y)
                canvas.box("Metal1", x + gate_x - half, gate_y, x + gate_x + half, ring_box.top - ring_width / 2)
                continue

            drain = "DP" if owner == "P" else "DN"
            gate = "GP" if owner == "P" else "GN"
            for strip, net in ((left_x, "S"), (right_x, drain)):
                y1, y2 = below[net]
                canvas.wire("Metal1", x + strip - half, y1, x + strip + half, strip_y, net,
                            self.current_ma / self.fingers)
                canvas.vias("Via1", x + strip - half, y1, x + strip + half, y2, enclosure=STRIP_VIA_ENCLOSURE)
            y1, y2 = above[gate]
            canvas.box("Metal1", x + gate_x - half, gate_y, x + gate_x + half, y2)
            canvas.vias("Via1", x + gate_x - half, y1, x + gate_x + half, y2, enclosure=STRIP_VIA_ENCLOSURE)

        canvas.ring(ring_box, ring_width, "ptap")
        canvas.pin("Metal1", "B", ring_box.left, ring_box.bottom, ring_box.right, ring_box.bottom + ring_width)
        if self.flavour == "hv":
            canvas.thick_oxide(ring_box)
        self.wires.clear()
        self.wires.extend(canvas.wires)
        return top

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self, sheet):
        finger = round(self.w / self.fingers, 4)
        length = self.l
        counts = {"P": 0, "N": 0}
        for owner in self.order():
            counts[owner] += 1
            drain, gate = ("DP", "GP") if owner == "P" else ("DN", "GN")
            sheet.mos(f"M{owner}{counts[owner]}", self.model, drain, gate, "S", "B", finger, length, 1)
        for index in (1, 2):
            sheet.mos(f"MX{index}", self.model, "B", "B", "B", "B", finger, length, 1)

