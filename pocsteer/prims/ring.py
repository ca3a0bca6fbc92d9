# ============================================================================
# ring.py    ptap and ntap guard rings
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from .. import devices, draw
from ..draw import Canvas
from .base import Primitive, cell_name, choice, length

# Ringed device and its place, um
DEVICE_W = 1.0
DEVICE_L = 0.13
DEVICE_INSET = 1.5
DEVICE_WELL = 1.0


@dataclass(frozen=True)
class Ring(Primitive):
    """A guard ring around a one-finger transistor whose bulk is the ring."""

    command = "ring"
    function_name = "ring"
    cells = {"ring": {}, "ringn": {"kind": "ntap"}}

    kind: str = choice("ptap", draw.RING_KINDS, "tap kind of the ring")
    width: float = length(0.8, 0.46, 10.0, "ring width")
    spacing: float = length(1.0, 0.3, 10.0, "space inside the ring, before the device inset")
    name: str = cell_name("cell name, ring by default")

    def __post_init__(self):
        super().__post_init__()
        if self.name is None:
            object.__setattr__(self, "name", "ring")

    @property
    def ring_kind(self):
        return self.kind

    @property
    def net(self):
        return "VSS" if self.kind == "ptap" else "VDD"

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "ptap" else "sg13_lv_pmos"

    @property
    def ports(self):
        return ["D", "G", "S", self.net]

    def draw(self, layout):
        device = devices.mos(self.model, DEVICE_W, DEVICE_L, 1)
        cell = device.load_into(layout)
        box = cell.bbox().to_dtype(layout.dbu)
        (left_x, strip_y), (right_x, _) = device.strips()
        gate_x, gate_y = device.terminals()["G"]

        top = layout.create_cell(self.name)
        canvas = Canvas(layout, top)
        inset = self.width + self.spacing + DEVICE_INSET
        top.insert(db.CellInstArray(cell.cell_index(),
                                    db.Trans(canvas.dbu(inset - box.left), canvas.dbu(inset - box.bottom))))
        x0 = inset - box.left
        y0 = inset - box.bottom
        for name, x in (("D", left_x), ("S", right_x)):
            canvas.pin("Metal1", name, x0 + x - 0.1, y0 + strip_y - 0.1, x0 + x + 0.1, y0 + strip_y + 0.1)
        canvas.pin("Metal1", "G", x0 + gate_x - 0.1, y0 + gate_y - 0.05, x0 + gate_x + 0.1, y0 + gate_y + 0.05)

        outer = db.DBox(0, 0, 2 * inset + box.width(), 2 * inset + box.height())
        if self.kind == "ntap":
            well = DEVICE_WELL
            canvas.box("NWell", inset - well, inset - well, inset + box.width() + well, inset + box.height() + well)
            outer = db.DBox(-well, -well, outer.right + well, outer.top + well)
        canvas.ring(outer, self.width, self.kind)
        canvas.pin("Metal1", self.net, outer.left, outer.bottom, outer.right, outer.bottom + self.width)
        return top

    def schematic(self, sheet):
        sheet.mos("M1", self.model, "D", "G", "S", self.net, DEVICE_W, DEVICE_L, 1)
