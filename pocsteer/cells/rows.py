# ============================================================================
# rows.py    cells drawn as rows of kit devices
# ============================================================================

import re
from dataclasses import dataclass, field

import klayout.db as db

from .. import devices, kit
from ..devices import DeviceError
from ..draw import RING_SPACE, STRIP, STRIP_VIA_ENCLOSURE, TAP_HEIGHT, Canvas, width_for
from ..prims.base import ParameterError, Primitive, check_gate_grid


@dataclass(frozen=True)
class Mos:
    """One transistor; lengths in um, w the total width over ng fingers."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int = 1


@dataclass(frozen=True)
class Res:
    """One straight rppd body of w by l um between nets a and b."""

    name: str
    model: str
    a: str
    b: str
    w: float
    l: float


@dataclass(frozen=True)
class Row:
    """Parts placed left to right; one polarity and one oxide a row.

    align is "left" or "centre" in the cell's width, or None for the cell's.
    """

    parts: tuple
    well: str = None
    gap: float = 0.0
    tags: dict = field(default_factory=dict)
    align: str = None


# ---------------------------------------------------------------------------
# Geometry, um
# ---------------------------------------------------------------------------

PART_GAP     = 0.60
TRACK_WIDTH  = 0.40
TRACK_SPACE  = 0.40
TRACK_LEAST  = 0.60
COLUMN_WIDTH = 0.40
COLUMN_SPACE = 0.40
COLUMN_STEP  = 0.10
TAP_CLEAR    = 0.40
DEVICE_CLEAR = 0.40
SIDE_CLEAR   = 0.60
RING_WIDTH   = 0.80
PIN_LENGTH   = 1.00
TAP_CORNER   = 0.30
OXIDE_SPACE  = 1.00

# An ntap region's NWell reaches past its taps by NW.e1, and a ptap inside
# ThickGateOx keeps NW.f1 from it. Two wells of different nets need NW.b1 of
# PWell between them. The ptap row of a neighbouring region stands a further
# PTAP_ROW_MARGIN off the NWell, 1.0 um in all against the 0.62 um of NW.f1.
WELL_MARGIN     = 0.62
WELL_TO_PTAP    = 0.80
WELL_TO_WELL    = 2.00
PTAP_ROW_MARGIN = 0.20

NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS = ("sg13_lv_pmos", "sg13_hv_pmos")
RESISTORS = tuple(devices.RESISTORS)
EDGES = ("top", "bottom", "left", "right")
DIRECTIONS = ("in", "out", "inout")
ALIGNS = ("left", "centre")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------


def kind_of(part):
    if isinstance(part, Res):
        return "res"
    return "pmos" if part.model in PMOS else "nmos"


def oxide_of(part):
    return "hv" if isinstance(part, Mos) and "_hv_" in part.model else "lv"


def nets_of(part):
    if isinstance(part, Res):
        return {"a": part.a, "b": part.b}
    return {"d": part.d, "g": part.g, "s": part.s, "b": part.b}


def check_part(part):
    name = getattr(part, "name", None)
    if not isinstance(name, str) or not NET.fullmatch(name):
        raise ParameterError(f"part: {name!r} is not a plain name (a letter, then letters, digits or underscores)")
    for pin, net in nets_of(part).items():
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise ParameterError(f"{name}: net {pin}={net!r} is not a plain name "
                                 "(a letter, then letters, digits or underscores)")

    if isinstance(part, Res):
        try:
            devices._check_resistor(part.model, part.w, part.l)
        except DeviceError as error:
            raise ParameterError(f"{name}: {error}") from None
        return

    if part.model not in NMOS + PMOS:
        raise ParameterError(f"{name}: model {part.model!r} is not one of {', '.join(NMOS + PMOS + RESISTORS)}")
    if not isinstance(part.ng, int) or isinstance(part.ng, bool) or part.ng < 1:
        raise ParameterError(f"{name}: ng={part.ng!r} must be a whole number of 1 or more")
    flavour = oxide_of(part)
    if part.l < kit.LMIN[flavour] - 1e-9:
        raise ParameterError(f"{name}: l {part.l} um is below the {flavour} minimum of {kit.LMIN[flavour]} um")
    finger = part.w / part.ng
    if not kit.WMIN - 1e-9 <= finger <= kit.FINGER_MOST + 1e-9:
        raise ParameterError(f"{name}: w {part.w} um over {part.ng} fingers gives {finger:.3f} um a finger, "
                             f"it must be {kit.WMIN} to {kit.FINGER_MOST} um a finger")
    try:
        check_gate_grid("w", "a finger", finger)
        check_gate_grid("l", "a gate length", part.l)
    except ParameterError as error:
        raise ParameterError(f"{name}: {error}") from None


def check_row(index, row, ground):
    parts = tuple(row.parts)
    if not parts:
        raise ParameterError(f"row {index}: holds no part")
    for part in parts:
        if not isinstance(part, (Mos, Res)):
            raise ParameterError(f"row {index}: {part!r} is neither a Mos nor a Res")
        check_part(part)
    first = parts[0]
    for part in parts[1:]:
        if kind_of(part) != kind_of(first) or oxide_of(part) != oxide_of(first):
            raise ParameterError(f"{part.name}: a {kind_of(part)} {oxide_of(part)} part in row {index} of "
                                 f"{kind_of(first)} {oxide_of(first)} parts ({first.name}), a row holds one kind")
    kind = kind_of(first)
    if kind == "pmos":
        if not isinstance(row.well, str) or not NET.fullmatch(row.well):
            raise ParameterError(f"{first.name}: PMOS row {index} has no plain well net (well={row.well!r})")
        for part in parts:
            if part.b != row.well:
                raise ParameterError(f"{part.name}: bulk {part.b} is not the row's well net {row.well}")
    else:
        if row.well is not None:
            raise ParameterError(f"{first.name}: row {index} holds no PMOS, so it takes no well net "
                                 f"(well={row.well!r})")
        for part in parts:
            if kind == "nmos" and part.b != ground:
                raise ParameterError(f"{part.name}: NMOS bulk {part.b} is not the substrate net {ground}")
    if not isinstance(row.gap, (int, float)) or row.gap < 0:
        raise ParameterError(f"row {index}: gap {row.gap!r} must be a length of 0 um or more")
    if row.align is not None and row.align not in ALIGNS:
        raise ParameterError(f"row {index}: align {row.align!r} is not one of {', '.join(ALIGNS)}")


# ---------------------------------------------------------------------------
# Track packing
# ---------------------------------------------------------------------------


def pack(spans, space=TRACK_SPACE):
    """Left-edge packing: spans {net: (x1, x2)} to a list of tracks, each a list of nets.

    Two nets share a track where their spans are at least space apart.
    """
    tracks, ends = [], []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + space <= x1 + 1e-9:
                tracks[index].append(net)
                ends[index] = x2
                break
        else:
            tracks.append([net])
            ends.append(x2)
    return tracks


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    up: bool
    strip: bool
    row: int
    part: str
    share: float


@dataclass
class Drawing:
    """The layout state that the steps of RowCell.draw fill in turn, in um."""

    layout: db.Layout
    top: db.Cell
    canvas: Canvas
    regions: list
    width: float = 0.0
    placed: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    slots: list = field(default_factory=list)
    row_slots: dict = field(default_factory=dict)
    tap_slots: dict = field(default_factory=dict)
    channel_terms: dict = field(default_factory=dict)
    columns: dict = field(default_factory=dict)
    pinned: set = field(default_factory=set)
    left_tap: float = 0.0
    right_tap: float = 0.0
    has_well: bool = False
    ring_inner: tuple = ()
    half_of: dict = field(default_factory=dict)
    channels: dict = field(default_factory=dict)
    track_width: dict = field(default_factory=dict)
    packed: dict = field(default_factory=dict)
    slot_y: dict = field(default_factory=dict)
    track_y: dict = field(default_factory=dict)
    row_y: dict = field(default_factory=dict)
    ring_outer: tuple = ()


@dataclass(frozen=True)
class RowCell(Primitive):
    """A cell drawn as rows of parts, bottom to top, with its own taps and wiring.

    ring is "ptap" for a ptap ring round the cell, or None. pins gives the
    edge of each port's pin, top by default (the substrate net's is on the
    ring, bottom by default), and directions the symbol side of each port,
    inout by default. currents gives the largest mA that a net carries in
    any one part, for its wire widths. A rail's taps and the strips that
    reach them are not sized from it. labels names inner nets to be labelled
    on their metal, and align places rows left or centred in the width.
    """

    name: str = "rows"
    ports: tuple = ()
    rows: tuple = ()
    ring: str = "ptap"
    pins: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    ground: str = "VSS"
    directions: dict = field(default_factory=dict)
    labels: tuple = ()
    align: str = "left"
    wires: list = field(default_factory=list, init=False, compare=False, repr=False)

    def __post_init__(self):
        if not isinstance(self.name, str) or not NET.fullmatch(self.name):
            raise ParameterError(f"name: {self.name!r} is not a plain cell name")
        object.__setattr__(self, "ports", tuple(self.ports))
        object.__setattr__(self, "rows", tuple(self.rows))
        if not self.rows:
            raise ParameterError("rows: a cell needs at least one row")
        if self.ring not in ("ptap", None):
            raise ParameterError(f"ring: {self.ring!r} is not ptap or None")
        seen = set()
        for index, row in enumerate(self.rows):
            if not isinstance(row, Row):
                raise ParameterError(f"row {index}: {row!r} is not a Row")
            check_row(index, row, self.ground)
            for part in row.parts:
                if part.name in seen:
                    raise ParameterError(f"{part.name}: the name is given to two parts")
                seen.add(part.name)

        used = {net for row in self.rows for part in row.parts for net in nets_of(part).values()}
        used |= {row.well for row in self.rows if row.well}
        for port in self.ports:
            if not isinstance(port, str) or not NET.fullmatch(port):
                raise ParameterError(f"ports: {port!r} is not a plain net name")
            if port not in used:
                raise ParameterError(f"ports: {port} is on no part")
        if len(set(self.ports)) != len(self.ports):
            raise ParameterError("ports: a port is given twice")
        for port, edge in self.pins.items():
            if port not in self.ports:
                raise ParameterError(f"pins: {port} is not a port")
            if edge not in EDGES:
                raise ParameterError(f"pins: {port} edge {edge!r} is not one of {', '.join(EDGES)}")
        for port, direction in self.directions.items():
            if port not in self.ports:
                raise ParameterError(f"directions: {port} is not a port")
            if direction not in DIRECTIONS:
                raise ParameterError(f"directions: {port} direction {direction!r} is not one of "
                                     f"{', '.join(DIRECTIONS)}")
        for net, value in self.currents.items():
            if not isinstance(value, (int, float)) or value < 0:
                raise ParameterError(f"currents: {net} {value!r} must be 0 mA or more")

        if isinstance(self.labels, str):
            raise ParameterError(f"labels: {self.labels!r} is not a list of net names")
        object.__setattr__(self, "labels", tuple(self.labels))
        for net in self.labels:
            if not isinstance(net, str) or net not in used:
                raise ParameterError(f"labels: {net!r} is on no part")
            if net in self.ports:
                raise ParameterError(f"labels: {net} is a port, whose pin already carries its label")
        if len(set(self.labels)) != len(self.labels):
            raise ParameterError("labels: a net is given twice")
        if self.align not in ALIGNS:
            raise ParameterError(f"align: {self.align!r} is not one of {', '.join(ALIGNS)}")

    # -----------------------------------------------------------------------
    # Guard ring
    # -----------------------------------------------------------------------

    @property
    def ring_kind(self):
        return self.ring

    @property
    def spacing(self):
        """Least space in um from device Activ to the ptap that the ring joins."""
        return min(SIDE_CLEAR, TAP_CLEAR + DEVICE_CLEAR)

    # -----------------------------------------------------------------------
    # Structure
    # -----------------------------------------------------------------------

    def rail(self, row):
        """The net that the row's taps carry."""
        return row.well if row.well else self.ground

    def regions(self):
        """Runs of rows on one rail, as (first, last) row indices."""
        runs = []
        for index, row in enumerate(self.rows):
            if runs and self.rail(self.rows[runs[-1][0]]) == self.rail(row):
                runs[-1][1] = index
            else:
                runs.append([index, index])
        return [tuple(run) for run in runs]

    def current(self, net):
        return float(self.currents.get(net, 0.0))

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def draw(self, layout):
        top = layout.create_cell(self.name)
        drawing = Drawing(layout, top, Canvas(layout, top), self.regions())
        self._place_parts(drawing)
        self._order_slots(drawing)
        self._choose_columns(drawing)
        self._place_columns(drawing)
        self._size_strips(drawing)
        self._pack_tracks(drawing)
        self._stack_heights(drawing)

        self._draw_taps(drawing)
        self._draw_devices(drawing)
        self._draw_wiring(drawing)
        self._draw_columns(drawing)
        self._draw_labels(drawing)
        self._draw_ring(drawing)
        self._draw_thick_oxide(drawing)

        self.wires.clear()
        self.wires.extend(drawing.canvas.wires)
        return top

    # -----------------------------------------------------------------------
    # Layout plan
    # -----------------------------------------------------------------------

    def _place_parts(self, drawing):
        """Devices, placed left to right from x = 0 or centred."""
        made = {}
        for row in self.rows:
            for part in row.parts:
                key = (part.model, part.w, part.l, getattr(part, "ng", 1))
                if key not in made:
                    made[key] = self._device(drawing.layout, part)
        device_of = {part.name: made[(part.model, part.w, part.l, getattr(part, "ng", 1))]
                     for row in self.rows for part in row.parts}
        spans = [sum(device_of[part.name][1].width() for part in row.parts)
                 + (len(row.parts) - 1) * max(PART_GAP, row.gap) for row in self.rows]
        drawing.width = kit.snap(max(spans))

        for index, row in enumerate(self.rows):
            x = 0.0
            if (row.align or self.align) == "centre":
                x = kit.snap((drawing.width - spans[index]) / 2)
            items = []
            for part in row.parts:
                cell, box, pins = device_of[part.name]
                origin_x = x - box.left
                items.append((part, cell, origin_x, box))
                for pin, px, py, up, strip, share in pins:
                    net = nets_of(part)[pin]
                    drawing.terminals.append(Terminal(net, origin_x + px, py - box.bottom, up, strip, index,
                                                      part.name, share))
                x += box.width() + max(PART_GAP, row.gap)
            drawing.placed.append(items)

    def _order_slots(self, drawing):
        """Slots bottom to top.

        A region starts with a tap row, and each of its rows adds a channel
        below and one above it, then the tap row that it shares with the next.
        """
        slots, row_slots = drawing.slots, drawing.row_slots
        for number, (first, last) in enumerate(drawing.regions):
            slots.append(("tap", number))
            for index in range(first, last + 1):
                row_slots[index] = (len(slots) - 1, len(slots), len(slots) + 1, len(slots) + 2)
                slots += [("below", index), ("above", index), ("tap", number)]
        drawing.tap_slots = {number: [slot for slot, item in enumerate(slots) if item == ("tap", number)]
                             for number in range(len(drawing.regions))}

        # Where each terminal lands
        for term in drawing.terminals:
            row = self.rows[term.row]
            if term.net == self.rail(row):
                continue
            slot = row_slots[term.row][2 if term.up else 1]
            drawing.channel_terms.setdefault((term.net, slot), []).append(term)

    def _choose_columns(self, drawing):
        """Nets that need a Metal3 column, and what it joins.

        Rail regions are joined by one tap each, except ptap regions, which
        the ring already joins.
        """
        regions, slots, tap_slots = drawing.regions, drawing.slots, drawing.tap_slots
        channel_terms = drawing.channel_terms
        rails = {}
        for number, (first, _) in enumerate(regions):
            rails.setdefault(self.rail(self.rows[first]), []).append(number)
        nets = sorted({net for net, _ in channel_terms} | set(self.ports) | set(rails))
        on_ring = {self.ground} if self.ring else set()
        pinned = drawing.pinned = set(self.ports) - on_ring
        columns = drawing.columns
        for net in nets:
            slots_used = sorted(slot for name, slot in channel_terms if name == net)
            taps = []
            if net in rails:
                joined = net in on_ring or len(rails[net]) == 1
                if not slots_used and net not in pinned and joined:
                    continue
                if slots_used:
                    middle = sum(slots_used) / len(slots_used)
                else:
                    middle = len(slots) if self.pins.get(net, "top") == "top" else 0
                groups = [rails[net]] if net in on_ring else [[number] for number in rails[net]]
                for group in groups:
                    candidates = [slot for number in group for slot in tap_slots[number]]
                    taps.append(min(candidates, key=lambda slot: abs(slot - middle)))
            if len(slots_used) + len(taps) < 2 and net not in pinned:
                continue
            if not slots_used and not taps:
                raise ParameterError(f"ports: {net} has no terminal that a pin can reach")
            edge = self.pins.get(net, "top")
            low, high = min(slots_used + taps), max(slots_used + taps)
            if net in pinned:
                if edge == "top":
                    high = len(slots)
                elif edge == "bottom":
                    low = -1
            xs = [term.x for slot in slots_used for term in channel_terms[(net, slot)]]
            desired = sum(xs) / len(xs) if xs else drawing.width / 2
            columns[net] = dict(slots=slots_used, taps=sorted(set(taps)), span=(low, high), desired=desired,
                                width=width_for(self.current(net), "Metal3", COLUMN_WIDTH), x=None)

        # A cell of few narrow parts is widened until its columns fit side by
        # side.
        crowd = sum(column["width"] + COLUMN_SPACE for column in columns.values())
        drawing.width = max(drawing.width, kit.snap(crowd - COLUMN_SPACE - 2 * (SIDE_CLEAR + TAP_HEIGHT)))

    def _place_columns(self, drawing):
        """Column places, longest first, each as near its terminals as is free.

        A column may run over the side taps, since it meets them only on
        Metal3.
        """
        columns = drawing.columns
        left_tap = drawing.left_tap = -SIDE_CLEAR - TAP_HEIGHT
        right_tap = drawing.right_tap = drawing.width + SIDE_CLEAR + TAP_HEIGHT
        drawing.has_well = any(row.well for row in self.rows)
        margin = WELL_MARGIN + WELL_TO_PTAP if drawing.has_well else 0.0
        drawing.ring_inner = (left_tap - margin - RING_SPACE, right_tap + margin + RING_SPACE)
        for net in sorted(columns, key=lambda net: (columns[net]["span"][0] - columns[net]["span"][1], net)):
            column = columns[net]
            half = column["width"] / 2
            for step in range(0, 4 * int((right_tap - left_tap) / COLUMN_STEP) + 4):
                offset = (step + 1) // 2 * COLUMN_STEP * (1 if step % 2 else -1)
                x = kit.snap(column["desired"] + offset)
                if not left_tap + half <= x <= right_tap - half:
                    continue
                if all(other["x"] is None or other is column
                       or other["span"][1] < column["span"][0] or other["span"][0] > column["span"][1]
                       or abs(other["x"] - x) >= (other["width"] + column["width"]) / 2 + COLUMN_SPACE - 1e-9
                       for other in columns.values()):
                    column["x"] = x
                    break
            else:
                raise ParameterError(f"{net}: no free column for its Metal3 line across the cell")

    def _size_strips(self, drawing):
        """Metal1 strips, widened for their share of the net's current."""
        terminals, half_of = drawing.terminals, drawing.half_of
        for term in terminals:
            share = self.current(term.net) * term.share if term.net != self.rail(self.rows[term.row]) else 0.0
            half_of[id(term)] = max(STRIP, width_for(share, "Metal1", STRIP)) / 2
        for term in terminals:
            half = half_of[id(term)]
            if half <= STRIP / 2:
                continue
            crowded = [other.part for other in terminals
                       if other is not term and other.row == term.row and other.strip and other.up == term.up
                       and abs(other.x - term.x) < half + half_of[id(other)] + kit.RULES["M1.b"] - 1e-9]
            if crowded:
                raise ParameterError(f"{term.part}: {self.current(term.net) * term.share:.3f} mA on a "
                                     f"{term.net} strip needs {2 * half:.2f} um of Metal1, more than the strips' "
                                     "pitch leaves; use a longer gate or more fingers")

    def _pack_tracks(self, drawing):
        columns, half_of, channels = drawing.columns, drawing.half_of, drawing.channels
        for (net, slot), terms in drawing.channel_terms.items():
            x1 = min(term.x - half_of[id(term)] for term in terms)
            x2 = max(term.x + half_of[id(term)] for term in terms)
            if net in columns:
                half = columns[net]["width"] / 2
                x1, x2 = min(x1, columns[net]["x"] - half), max(x2, columns[net]["x"] + half)
            if x2 - x1 < TRACK_LEAST:
                grow = (TRACK_LEAST - (x2 - x1)) / 2
                x1, x2 = x1 - grow, x2 + grow
            channels.setdefault(slot, {})[net] = (kit.snap(x1), kit.snap(x2))
        drawing.packed = {slot: pack(spans) for slot, spans in channels.items()}
        drawing.track_width = {net: width_for(self.current(net), "Metal2", TRACK_WIDTH)
                               for net in {net for net, _ in drawing.channel_terms}}

    def _stack_heights(self, drawing):
        """Heights, bottom to top, and the ring's outline round them."""
        regions, slot_y, track_y, row_y = drawing.regions, drawing.slot_y, drawing.track_y, drawing.row_y
        y = 0.0
        previous = None
        for slot, (what, which) in enumerate(drawing.slots):
            if what == "tap":
                if previous is not None and previous != which:
                    wells = [self.rows[regions[number][0]].well for number in (previous, which)]
                    y += WELL_TO_WELL + 2 * WELL_MARGIN if all(wells) else WELL_MARGIN + WELL_TO_PTAP + PTAP_ROW_MARGIN
                if previous == which:
                    y += TAP_CLEAR
                slot_y[slot] = (y, y + TAP_HEIGHT)
                y += TAP_HEIGHT
                previous = which
                continue
            if what == "below":
                y += TAP_CLEAR
            base = y
            for track in drawing.packed.get(slot, []):
                size = max(drawing.track_width[net] for net in track)
                for net in track:
                    track_y[(net, slot)] = (y, y + size)
                y += size + TRACK_SPACE
            if drawing.packed.get(slot):
                y -= TRACK_SPACE
            slot_y[slot] = (base, y)
            if what == "below":
                y += DEVICE_CLEAR
                row_y[which] = y
                y += max(box.height() for _, _, _, box in drawing.placed[which])
                y += DEVICE_CLEAR
            y = kit.snap(y)

        ring_inner = drawing.ring_inner
        ring_outer = (ring_inner[0] - RING_WIDTH, -RING_SPACE - RING_WIDTH,
                      ring_inner[1] + RING_WIDTH, y + RING_SPACE + RING_WIDTH)
        if drawing.has_well and self.rows[0].well:
            ring_outer = (ring_outer[0], ring_outer[1] - WELL_MARGIN - WELL_TO_PTAP, ring_outer[2], ring_outer[3])
        if drawing.has_well and self.rows[-1].well:
            ring_outer = (ring_outer[0], ring_outer[1], ring_outer[2], ring_outer[3] + WELL_MARGIN + WELL_TO_PTAP)
        drawing.ring_outer = ring_outer

    # -----------------------------------------------------------------------
    # Layout shapes
    # -----------------------------------------------------------------------

    def _draw_taps(self, drawing):
        """Taps: rows across the region and a column at each side."""
        canvas, slot_y, tap_slots = drawing.canvas, drawing.slot_y, drawing.tap_slots
        left_tap, right_tap, ring_inner = drawing.left_tap, drawing.right_tap, drawing.ring_inner
        for number, (first, last) in enumerate(drawing.regions):
            kind = "ntap" if self.rows[first].well else "ptap"
            low = slot_y[tap_slots[number][0]][0]
            high = slot_y[tap_slots[number][-1]][1]
            x1, x2 = left_tap, right_tap
            if kind == "ptap" and self.ring:
                x1, x2 = ring_inner[0] - RING_WIDTH / 2, ring_inner[1] + RING_WIDTH / 2
            for slot in tap_slots[number]:
                self._tap(canvas, kind, x1, slot_y[slot][0], x2, slot_y[slot][1],
                          contacts=(max(x1, ring_inner[0] + TAP_CORNER), min(x2, ring_inner[1] - TAP_CORNER)))

            # Side contacts stop short of the rows, whose own contacts are there
            for x in (left_tap, right_tap - TAP_HEIGHT):
                self._tap(canvas, kind, x, low, x + TAP_HEIGHT, high, contacts=None)
                for lower, upper in zip(tap_slots[number], tap_slots[number][1:]):
                    y1, y2 = slot_y[lower][1] + TAP_CORNER, slot_y[upper][0] - TAP_CORNER
                    if y2 - y1 >= 2 * kit.RULES["Cnt.c"] + kit.RULES["Cnt.a"]:
                        canvas.contacts(x, y1, x + TAP_HEIGHT, y2)
            if kind == "ntap":
                canvas.box("NWell", left_tap - WELL_MARGIN, low - WELL_MARGIN,
                           right_tap + WELL_MARGIN, high + WELL_MARGIN)

    def _draw_devices(self, drawing):
        """Device instances and one implant across each row.

        The implant is drawn whole because a row's parts stand closer than the
        implant's own spacing.
        """
        layout, top, canvas, row_y = drawing.layout, drawing.top, drawing.canvas, drawing.row_y
        for index, items in enumerate(drawing.placed):
            for part, cell, origin_x, box in items:
                top.insert(db.CellInstArray(cell.cell_index(),
                                            db.Trans(canvas.dbu(origin_x), canvas.dbu(row_y[index] - box.bottom))))

        for index, items in enumerate(drawing.placed):
            implant = db.DBox()
            for part, cell, origin_x, box in items:
                if isinstance(part, Res):
                    continue
                for name in ("pSD", "nSD"):
                    layer = layout.find_layer(*kit.LAYERS[name])
                    if layer is not None and not cell.dbbox_per_layer(layer).empty():
                        shape = cell.dbbox_per_layer(layer).moved(origin_x, row_y[index] - box.bottom)
                        implant += shape
                        implant_layer = name
            if not implant.empty():
                canvas.box(implant_layer, implant.left, implant.bottom, implant.right, implant.top)

    def _draw_wiring(self, drawing):
        """Terminals to their tap rows or tracks, then the tracks."""
        canvas, slot_y, track_y, row_slots = drawing.canvas, drawing.slot_y, drawing.track_y, drawing.row_slots
        for term in drawing.terminals:
            row = self.rows[term.row]
            y0 = drawing.row_y[term.row] + term.y
            below, above = row_slots[term.row][0], row_slots[term.row][3]
            if term.net == self.rail(row):
                tap = slot_y[above if term.up else below]
                canvas.box("Metal1", term.x - STRIP / 2, y0, term.x + STRIP / 2, (tap[0] + tap[1]) / 2)
                continue
            slot = row_slots[term.row][2 if term.up else 1]
            y1, y2 = track_y[(term.net, slot)]
            share = self.current(term.net) * term.share
            half = drawing.half_of[id(term)]
            end = y2 if term.up else y1
            canvas.wire("Metal1", term.x - half, y0, term.x + half, end, term.net, share)
            canvas.vias("Via1", term.x - STRIP / 2, y1, term.x + STRIP / 2, y2, enclosure=STRIP_VIA_ENCLOSURE)

        for (net, slot), (y1, y2) in track_y.items():
            x1, x2 = drawing.channels[slot][net]
            canvas.wire("Metal2", x1, y1, x2, y2, net, self.current(net))

    def _draw_columns(self, drawing):
        """Metal3 columns, their vias and the pins at their ends."""
        canvas, slot_y, track_y, ring_outer = drawing.canvas, drawing.slot_y, drawing.track_y, drawing.ring_outer
        stubs = []
        for net, column in sorted(drawing.columns.items()):
            x, half = column["x"], column["width"] / 2
            ends = []
            for slot in column["slots"]:
                y1, y2 = track_y[(net, slot)]
                canvas.vias("Via2", x - half, y1, x + half, y2)
                ends += [y1, y2]
            for slot in column["taps"]:
                y1, y2 = slot_y[slot]
                canvas.box("Metal2", x - half, y1, x + half, y2)
                canvas.vias("Via1", x - half, y1, x + half, y2)
                canvas.vias("Via2", x - half, y1, x + half, y2)
                ends += [y1, y2]
            low, high = min(ends), max(ends)
            edge = self.pins.get(net, "top")
            if net in drawing.pinned:
                if edge == "top":
                    high = ring_outer[3]
                elif edge == "bottom":
                    low = ring_outer[1]
            canvas.wire("Metal3", x - half, low, x + half, high, net, self.current(net))
            if net not in drawing.pinned:
                continue
            if edge == "top":
                canvas.pin("Metal3", net, x - half, high - PIN_LENGTH, x + half, high)
            elif edge == "bottom":
                canvas.pin("Metal3", net, x - half, low, x + half, low + PIN_LENGTH)
            else:
                stubs.append(self._stub(drawing, net, edge, x, half, column, stubs))

    def _draw_labels(self, drawing):
        """Inner net labels, text only so that no port is made."""
        for net in self.labels:
            places = sorted((y1, slot) for (name, slot), (y1, _) in drawing.track_y.items() if name == net)
            if places:
                slot = places[0][1]
                x1, x2 = drawing.channels[slot][net]
                y1, y2 = drawing.track_y[(net, slot)]
                self._label(drawing.canvas, "Metal2", net, (x1 + x2) / 2, (y1 + y2) / 2)
                continue
            number = next(number for number, (first, _) in enumerate(drawing.regions)
                          if self.rail(self.rows[first]) == net)
            y1, y2 = drawing.slot_y[drawing.tap_slots[number][0]]
            self._label(drawing.canvas, "Metal1", net, drawing.width / 2, (y1 + y2) / 2)

    def _draw_ring(self, drawing):
        """Ring and substrate pin."""
        if not self.ring:
            return
        outer = db.DBox(*drawing.ring_outer)
        drawing.canvas.ring(outer, RING_WIDTH, "ptap")
        if self.ground in self.ports:
            edge = self.pins.get(self.ground, "bottom")
            sides = {"bottom": (outer.left, outer.bottom, outer.right, outer.bottom + RING_WIDTH),
                     "top": (outer.left, outer.top - RING_WIDTH, outer.right, outer.top),
                     "left": (outer.left, outer.bottom, outer.left + RING_WIDTH, outer.top),
                     "right": (outer.right - RING_WIDTH, outer.bottom, outer.right, outer.top)}
            drawing.canvas.pin("Metal1", self.ground, *sides[edge])

    def _draw_thick_oxide(self, drawing):
        """Thick-oxide bands, joined across a gap closer than TGO.e."""
        bands = []
        for index, row in enumerate(self.rows):
            if oxide_of(row.parts[0]) != "hv":
                continue
            below, above = drawing.row_slots[index][0], drawing.row_slots[index][3]
            low, high = drawing.slot_y[below][0], drawing.slot_y[above][1]
            if bands and low - bands[-1][1] < OXIDE_SPACE + 2 * kit.MARGINS["TGO.c"]:
                bands[-1][1] = high
            else:
                bands.append([low, high])
        for low, high in bands:
            drawing.canvas.thick_oxide(db.DBox(drawing.ring_outer[0], low, drawing.ring_outer[2], high))

    def _device(self, layout, part):
        """The device cell, its box and its terminals as (pin, x, y, up, strip, share).

        share is the part of the part's current that the terminal carries.
        """
        if isinstance(part, Res):
            device = devices.resistor(part.model, part.w, part.l)
            cell = device.load_into(layout)
            (low, _), (high, _) = device.heads()
            pins = [("a", low.center().x, low.center().y, False, True, 1.0),
                    ("b", high.center().x, high.center().y, True, True, 1.0)]
        else:
            device = devices.mos(part.model, part.w, part.l, part.ng)
            if device.source != "magic":
                raise ParameterError(f"{part.name}: {device.cell_name} has no gate pads to wire to")
            cell = device.load_into(layout)
            # A strip between two fingers carries two fingers' current
            strips = device.strips()
            fingers = len(strips) - 1
            if fingers != part.ng:
                raise DeviceError(f"{part.name}: {device.cell_name} shows {len(strips)} source and drain strips "
                                  f"for {part.ng} fingers")
            pins = [("d" if index % 2 == 0 else "s", x, y, False, True,
                     ((index > 0) + (index < fingers)) / fingers)
                    for index, (x, y) in enumerate(strips)]
            pins += [("g", x, y, True, False, 0.0)
                     for name, (x, y) in sorted(device.terminals().items()) if name.startswith("G")]
        # Parts are spaced by their drawn device, not by the NWell and
        # implant that they share with their neighbours in the row.
        shared = {layout.find_layer(*kit.LAYERS[name]) for name in ("NWell", "pSD", "nSD")}
        full = cell.bbox().to_dtype(layout.dbu)
        core = db.DBox()
        for layer in layout.layer_indexes():
            if layer not in shared:
                core += cell.dbbox_per_layer(layer)
        box = db.DBox(core.left, full.bottom, core.right, full.top)
        return cell, box, pins

    def _label(self, canvas, metal, net, x, y):
        text = db.Text(net, db.Trans(canvas.dbu(x), canvas.dbu(y)))
        canvas.cell.shapes(canvas.layer(f"{metal}.text")).insert(text)

    def _tap(self, canvas, kind, x1, y1, x2, y2, contacts):
        grow = kit.RULES["pSD.c1"]
        canvas.box("Activ", x1, y1, x2, y2)
        canvas.box("pSD" if kind == "ptap" else "nSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        if contacts:
            canvas.contacts(contacts[0], y1, contacts[1], y2)
        canvas.box("Metal1", x1, y1, x2, y2)

    def _stub(self, drawing, net, edge, x, half, column, stubs):
        """A Metal4 line from a side pin's column to its edge, clear of the other stubs."""
        canvas = drawing.canvas
        places = ([drawing.track_y[(net, slot)] for slot in column["slots"]]
                  + [drawing.slot_y[slot] for slot in column["taps"]])
        edge_x = drawing.ring_outer[0] if edge == "left" else drawing.ring_outer[2]
        x1, x2 = sorted((edge_x, x + (half if edge == "left" else -half)))
        for y1, y2 in places:
            if all(other[1] + COLUMN_SPACE <= y1 or other[0] >= y2 + COLUMN_SPACE
                   or other[3] + COLUMN_SPACE <= x1 or other[2] >= x2 + COLUMN_SPACE for other in stubs):
                canvas.wire("Metal4", x1, y1, x2, y2, net, self.current(net))
                canvas.vias("Via3", x - half, y1, x + half, y2)
                pin_x = (x1, x1 + PIN_LENGTH) if edge == "left" else (x2 - PIN_LENGTH, x2)
                canvas.pin("Metal4", net, pin_x[0], y1, pin_x[1], y2)
                return (y1, y2, x1, x2)
        raise ParameterError(f"pins: {net} finds no free Metal4 line to the {edge} edge")

    # -----------------------------------------------------------------------
    # Schematic
    # -----------------------------------------------------------------------

    def schematic(self, sheet):
        for row in self.rows:
            for part in row.parts:
                # The body goes to the substrate net, because the symbol's
                # default sub! is a global that the trimmed netlist drops, which
                # leaves the body floating in a schematic simulation.
                if isinstance(part, Res):
                    sheet.resistor(part.name, part.model, part.a, part.b, part.w, part.l, body=self.ground)
                else:
                    sheet.mos(part.name, part.model, part.d, part.g, part.s, part.b, part.w, part.l, part.ng)
