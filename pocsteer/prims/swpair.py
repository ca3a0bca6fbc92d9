# ============================================================================
# swpair.py    interdigitated differential switch pair
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, kit
from ..draw import Canvas, width_for
from .base import Primitive, ParameterError, check_finger, check_length, check_name, check_positive
from .ring import draw_ring

FLAVOURS = {"lv": "sg13_lv_nmos", "hv": "sg13_hv_nmos"}

# ---------------------------------------------------------------------------
# Geometry, um
# ---------------------------------------------------------------------------

FINGER_GAP = 0.60
STRIP = 0.26
LINE_SPACE = 0.40
LINE_LEAST = 0.40
RING_WIDTH = 0.80
RING_SPACE = 0.60


@dataclass(frozen=True)
class SwitchPair(Primitive):
    w: float = 2.0
    l: float = 0.13
    fingers: int = 4
    flavour: str = "lv"
    current_ma: float = 0.826
    name: str = None
    wires: list = field(default_factory=list, compare=False, repr=False)

    def __post_init__(self):
        if self.flavour not in FLAVOURS:
            raise ParameterError(f"flavour: {self.flavour!r} is not one of {', '.join(FLAVOURS)}")
        check_positive("fingers", self.fingers, 1)
        check_length("l", self.l, self.flavour)
        check_finger(self.w, self.fingers)
        if self.current_ma <= 0:
            raise ParameterError(f"current: {self.current_ma} mA must be above 0")
        if self.current_ma / self.fingers > STRIP * kit.CURRENT_MA_PER_UM["Metal1"]:
            raise ParameterError(f"current: {self.current_ma} mA over {self.fingers} fingers exceeds "
                                 f"{STRIP * kit.CURRENT_MA_PER_UM['Metal1']:.2f} mA a finger on Metal1")
        if self.name is None:
            object.__setattr__(self, "name", "sw1")
        check_name(self.name)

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
        ring_box = db.DBox(-RING_SPACE - RING_WIDTH, below["DN"][0] - RING_SPACE - RING_WIDTH,
                           len(owners) * pitch - FINGER_GAP + RING_SPACE + RING_WIDTH,
                           above["GN"][1] + RING_SPACE + RING_WIDTH)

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
                    canvas.box("Metal1", x + strip - half, ring_box.bottom + RING_WIDTH / 2, x + strip + half, strip_y)
                canvas.box("Metal1", x + gate_x - half, gate_y, x + gate_x + half, ring_box.top - RING_WIDTH / 2)
                continue

            drain = "DP" if owner == "P" else "DN"
            gate = "GP" if owner == "P" else "GN"
            for strip, net in ((left_x, "S"), (right_x, drain)):
                y1, y2 = below[net]
                canvas.wire("Metal1", x + strip - half, y1, x + strip + half, strip_y, net,
                            self.current_ma / self.fingers)
                canvas.vias("Via1", x + strip - half, y1, x + strip + half, y2, enclosure=0.035)
            y1, y2 = above[gate]
            canvas.box("Metal1", x + gate_x - half, gate_y, x + gate_x + half, y2)
            canvas.vias("Via1", x + gate_x - half, y1, x + gate_x + half, y2, enclosure=0.035)

        draw_ring(canvas, ring_box, RING_WIDTH, "ptap")
        canvas.pin("Metal1", "B", ring_box.left, ring_box.bottom, ring_box.right, ring_box.bottom + RING_WIDTH)
        if self.flavour == "hv":
            margin = 0.4
            canvas.box("ThickGateOx", ring_box.left - margin, ring_box.bottom - margin,
                       ring_box.right + margin, ring_box.top + margin)
        self.wires.clear()
        self.wires.extend(canvas.wires)
        return top

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self, sheet):
        for port in self.ports:
            sheet.port(port, "inout")
        finger = round(self.w / self.fingers, 4) * 1e-6
        length = self.l * 1e-6
        counts = {"P": 0, "N": 0}
        for owner in self.order():
            counts[owner] += 1
            drain, gate = ("DP", "GP") if owner == "P" else ("DN", "GN")
            sheet.mos(f"M{owner}{counts[owner]}", self.model, drain, gate, "S", "B", finger, length, 1)
        for index in (1, 2):
            sheet.mos(f"MX{index}", self.model, "B", "B", "B", "B", finger, length, 1)

