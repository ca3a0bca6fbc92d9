# ============================================================================
# draw.py    klayout.db shapes, via arrays and pin labels
# ============================================================================

import math

import klayout.db as db

from . import kit

# Size, space, space in a large array and enclosure of each cut, um
CUTS = {
    "Cont": (kit.RULES["Cnt.a"], kit.RULES["Cnt.b1"], kit.RULES["Cnt.b1"], kit.RULES["Cnt.c"]),
    "Via1": (kit.RULES["V1.a"], kit.RULES["V1.b"], kit.RULES["V1.b1"], kit.RULES["V1.c1"]),
    **{via: (kit.RULES["Vn.a"], kit.RULES["Vn.b"], kit.RULES["Vn.b1"], kit.RULES["Vn.c1"])
       for via in ("Via2", "Via3", "Via4")},
}

RING_KINDS = ("ptap", "ntap")
RING_CORNER = 0.30

# Tap row height and space inside a guard ring, um
TAP_HEIGHT = 0.62
RING_SPACE = 0.60

# Metal1 strip over a device's source or drain, and its Via1 side enclosure
STRIP = 0.26
STRIP_VIA_ENCLOSURE = (STRIP - kit.RULES["V1.a"]) / 2


def _fit(width, height, enclosure, size, space):
    pitch = size + space
    columns = int(math.floor((width - 2 * enclosure - size) / pitch + 1e-9)) + 1
    rows = int(math.floor((height - 2 * enclosure - size) / pitch + 1e-9)) + 1
    return columns, rows


class Canvas:
    """Draws into one cell in um, on the kit's named layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.wires = []

    def layer(self, name):
        return self.layout.layer(*kit.LAYERS[name])

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        shape = db.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def wire(self, name, x1, y1, x2, y2, net, current_ma):
        """A current-carrying rectangle, recorded for the current-density rule."""
        self.box(name, x1, y1, x2, y2)
        width = min(abs(x2 - x1), abs(y2 - y1))
        self.wires.append((net, name, round(width, 4), current_ma))

    # -----------------------------------------------------------------------
    # Vias
    # -----------------------------------------------------------------------

    def vias(self, via, x1, y1, x2, y2, enclosure=None):
        """Fill a rectangle with a centred via array; returns the count.

        enclosure defaults to the cut's own enclosure rule.
        """
        size, space, wide, endcap = CUTS[via]
        enclosure = endcap if enclosure is None else enclosure
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns, rows = _fit(x2 - x1, y2 - y1, enclosure, size, space)
        if columns < 1 or rows < 1:
            raise ValueError(f"{via}: {x2 - x1:.3f} x {y2 - y1:.3f} um holds no via")

        # Large arrays need the wider array space (V1.b1, Vn.b1, Cnt.b1) in
        # one direction, so the rows are spread and the columns kept tight.
        limit = 4 if via == "Cont" else 3
        if columns > limit and rows > limit:
            rows = _fit(x2 - x1, y2 - y1, enclosure, size, wide)[1]
            pitch_y = size + wide
        else:
            pitch_y = size + space
        pitch = size + space
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * (pitch_y - size)
        start_x = kit.snap(x1 + (x2 - x1 - span_x) / 2)
        start_y = kit.snap(y1 + (y2 - y1 - span_y) / 2)
        for column in range(columns):
            for row in range(rows):
                left = start_x + column * pitch
                bottom = start_y + row * pitch_y
                self.box(via, left, bottom, left + size, bottom + size)
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top with vias between."""
        low = kit.METALS.index(bottom)
        high = kit.METALS.index(top)
        for index in range(low, high + 1):
            self.box(kit.METALS[index], x1, y1, x2, y2)
        for index in range(low, high):
            self.vias(kit.VIAS[kit.METALS[index]], x1, y1, x2, y2)

    def contacts(self, x1, y1, x2, y2):
        """Cont array on Activ or GatPoly with the kit's enclosure."""
        return self.vias("Cont", x1, y1, x2, y2)

    # -----------------------------------------------------------------------
    # Guard ring
    # -----------------------------------------------------------------------

    def ring(self, outer, width, kind):
        """A closed tap ring of Activ, implant, contacts and Metal1 inside outer.

        Returns the box inside the ring that a device may use.
        """
        if kind not in RING_KINDS:
            raise ValueError(f"ring: {kind!r} is not one of {', '.join(RING_KINDS)}")
        sides = [
            (outer.left, outer.bottom, outer.right, outer.bottom + width),
            (outer.left, outer.top - width, outer.right, outer.top),
            (outer.left, outer.bottom + width, outer.left + width, outer.top - width),
            (outer.right - width, outer.bottom + width, outer.right, outer.top - width),
        ]
        for x1, y1, x2, y2 in sides:
            self.box("Activ", x1, y1, x2, y2)
            self.box("Metal1", x1, y1, x2, y2)
        for x1, y1, x2, y2 in sides[:2]:
            self.contacts(x1, y1, x2, y2)

        # Side contacts stop short of the corners, where the top and bottom
        # rows already sit.
        for x1, y1, x2, y2 in sides[2:]:
            self.contacts(x1, y1 + RING_CORNER, x2, y2 - RING_CORNER)

        implant = "pSD" if kind == "ptap" else "nSD"
        grow = kit.RULES["pSD.c1"]
        self.box(implant, outer.left - grow, outer.bottom - grow, outer.right + grow, outer.bottom + width + grow)
        self.box(implant, outer.left - grow, outer.top - width - grow, outer.right + grow, outer.top + grow)
        self.box(implant, outer.left - grow, outer.bottom, outer.left + width + grow, outer.top)
        self.box(implant, outer.right - width - grow, outer.bottom, outer.right + grow, outer.top)
        if kind == "ptap":
            return outer
        well = kit.RULES["NW.c"]
        self.box("NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
        return db.DBox(outer.left + width + well, outer.bottom + width + well,
                       outer.right - width - well, outer.top - width - well)

    def thick_oxide(self, box):
        """ThickGateOx over a box, with the drawn margin past it."""
        margin = kit.MARGINS["TGO.c"]
        self.box("ThickGateOx", box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------

    def pin(self, metal, name, x1, y1, x2, y2):
        """A port: pin shape and label on the metal, in this cell."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.Text(name, db.Trans(self.dbu((x1 + x2) / 2), self.dbu((y1 + y2) / 2)))
        self.cell.shapes(self.layer(f"{metal}.text")).insert(text)


def width_for(current_ma, metal, least):
    """Narrowest legal width for a current, rounded up to 0.1 um."""
    need = current_ma / kit.CURRENT_MA_PER_UM[metal]
    return max(least, math.ceil(need * 10 - 1e-9) / 10)
