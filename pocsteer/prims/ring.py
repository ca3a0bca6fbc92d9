# ============================================================================
# ring.py    ptap and ntap guard rings
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from .. import devices
from ..draw import Canvas
from .base import Primitive, ParameterError, check_name

KINDS = ("ptap", "ntap")


def draw_ring(canvas, outer, width, kind):
    """A closed tap ring of Activ, implant, contacts and Metal1 inside outer."""
    if kind not in KINDS:
        raise ParameterError(f"ring: {kind!r} is not one of {', '.join(KINDS)}")
    sides = [
        (outer.left, outer.bottom, outer.right, outer.bottom + width),
        (outer.left, outer.top - width, outer.right, outer.top),
        (outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        (outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    ]
    implant = "pSD" if kind == "ptap" else "nSD"
    for x1, y1, x2, y2 in sides:
        canvas.box("Activ", x1, y1, x2, y2)
        canvas.box("Metal1", x1, y1, x2, y2)
    for x1, y1, x2, y2 in sides[:2]:
        canvas.contacts(x1, y1, x2, y2)
    for x1, y1, x2, y2 in sides[2:]:
        canvas.contacts(x1, y1 + 0.3, x2, y2 - 0.3)
    grow = 0.03
    canvas.box(implant, outer.left - grow, outer.bottom - grow, outer.right + grow, outer.bottom + width + grow)
    canvas.box(implant, outer.left - grow, outer.top - width - grow, outer.right + grow, outer.top + grow)
    canvas.box(implant, outer.left - grow, outer.bottom, outer.left + width + grow, outer.top)
    canvas.box(implant, outer.right - width - grow, outer.bottom, outer.right + grow, outer.top)
    if kind == "ntap":
        well = 0.31
        canvas.box("NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
        inner = db.DBox(outer.left + width + well, outer.bottom + width + well,
                        outer.right - width - well, outer.top - width - well)
        return inner
    return outer


@dataclass(frozen=True)
class Ring(Primitive):
    """A guard ring around a one-finger transistor whose bulk is the ring."""

    kind: str = "ptap"
    width: float = 0.8
    spacing: float = 1.0
    name: str = "ring"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ParameterError(f"kind: {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.width < 0.46:
            raise ParameterError(f"width: {self.width} um is below 0.46 um, the narrowest contacted ring")
        if self.spacing < 0.3:
            raise ParameterError(f"spacing: {self.spacing} um is below 0.3 um")
        check_name(self.name)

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
        device = devices.mos(self.model, 1.0, 0.13, 1)
        cell = device.load_into(layout)
        box = cell.bbox().to_dtype(layout.dbu)
        (left_x, strip_y), (right_x, _) = device.strips()
        gate_x, gate_y = device.terminals()["G"]

        top = layout.create_cell(self.name)
        canvas = Canvas(layout, top)
        inset = self.width + self.spacing + 1.5
        top.insert(db.CellInstArray(cell.cell_index(),
                                    db.Trans(canvas.dbu(inset - box.left), canvas.dbu(inset - box.bottom))))
        x0 = inset - box.left
        y0 = inset - box.bottom
        for name, x in (("D", left_x), ("S", right_x)):
            canvas.pin("Metal1", name, x0 + x - 0.1, y0 + strip_y - 0.1, x0 + x + 0.1, y0 + strip_y + 0.1)
        canvas.pin("Metal1", "G", x0 + gate_x - 0.1, y0 + gate_y - 0.05, x0 + gate_x + 0.1, y0 + gate_y + 0.05)

        outer = db.DBox(0, 0, 2 * inset + box.width(), 2 * inset + box.height())
        if self.kind == "ntap":
            well = 1.0
            canvas.box("NWell", inset - well, inset - well, inset + box.width() + well, inset + box.height() + well)
            outer = db.DBox(-1.0, -1.0, outer.right + 1.0, outer.top + 1.0)
        draw_ring(canvas, outer, self.width, self.kind)
        canvas.pin("Metal1", self.net, outer.left, outer.bottom, outer.right, outer.bottom + self.width)
        return top

    def schematic(self, sheet):
        for port in self.ports:
            sheet.port(port, "inout")
        sheet.mos("M1", self.model, "D", "G", "S", self.net, 1e-6, 0.13e-6, 1)
