# ============================================================================
# ring.py    ptap and ntap guard rings
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from ..draw import Canvas
from .base import Primitive, ParameterError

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
    kind: str = "ptap"
    width: float = 0.8
    inner_w: float = 10.0
    inner_h: float = 10.0
    name: str = "ring"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ParameterError(f"kind: {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.width < 0.46:
            raise ParameterError(f"width: {self.width} um is below 0.46 um, the narrowest contacted ring")
        if self.inner_w < 1.0 or self.inner_h < 1.0:
            raise ParameterError("inner: the opening must be at least 1 um each way")

    @property
    def net(self):
        return "VSS" if self.kind == "ptap" else "VDD"

    @property
    def ports(self):
        return [self.net]

    def draw(self, layout):
        top = layout.create_cell(self.name)
        canvas = Canvas(layout, top)
        outer = db.DBox(0, 0, self.inner_w + 2 * self.width, self.inner_h + 2 * self.width)
        draw_ring(canvas, outer, self.width, self.kind)
        canvas.pin("Metal1", self.net, 0, 0, outer.right, self.width)
        return top

    def schematic(self, sheet):
        sheet.port(self.net, "inout")
