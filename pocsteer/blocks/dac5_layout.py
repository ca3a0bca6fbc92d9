# ============================================================================
# dac5_layout.py    dac5 floorplan, placement and top-level wiring
# ============================================================================

import math

import klayout.db as db

from .. import kit
from ..draw import Canvas, width_for

# Spaces, um
SPACE      = 1.0
CELL_SPACE = 2.0
LINE_END   = 0.10

# Least wire widths, um
GATE_WIRE   = 0.40
OUTPUT_WIRE = 2.0
SPINE_WIRE  = 2.0
BIAS_WIRE   = 0.60
STUB_WIRE   = 0.60
SOURCE_WIRE = 1.0

# Supply currents that size the feeds, mA. VDDL_MA is the retiming logic's
# budget with margin; BIAS_MA covers the bias cell's own branches.
VDDL_MA = 2.5
BIAS_MA = 1.0

# Instances carry the schematic's names, so inner nets keep their paths.
NAME_PROPERTY = 61


def grid(value):
    """Instance offsets stay on the 10 nm grid of the device gates."""
    return round(value / kit.GATE_GRID) * kit.GATE_GRID


def cuts_width(current_ma, least):
    """Width of a wire whose row of vias carries current_ma, rounded up to 0.1 um."""
    cuts = max(1, math.ceil(current_ma / kit.VIA_MA - 1e-9))
    need = 2 * kit.RULES["Vn.c1"] + cuts * kit.RULES["Vn.a"] + (cuts - 1) * kit.RULES["Vn.b"]
    return max(least, math.ceil(need * 10 - 1e-9) / 10)


# ---------------------------------------------------------------------------
# Placed cells
# ---------------------------------------------------------------------------

class Placed:
    """A cell of the block at its orientation, with its outline, pins and lines in block um.

    by="box" puts the lower left corner of the turned outline at x, y,
    by="origin" the cell's own origin, and by="left" the outline's left edge
    at x and the origin at y.
    """

    def __init__(self, cell, orientation, x, y, name, by="box"):
        self.cell = cell
        self.name = name
        self.layout = cell.layout()
        outline = cell.dbbox().transformed(orientation)
        if by in ("box", "left"):
            x -= outline.left
        if by == "box":
            y -= outline.bottom
        self.trans = db.DTrans(db.DVector(grid(x), grid(y))) * orientation
        self.box = cell.dbbox().transformed(self.trans)

    def insert(self, top):
        instance = top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        instance.set_property(NAME_PROPERTY, self.name)

    def pin(self, name, metal=None):
        """The pin box of a port, in block um."""
        for layer in ([metal] if metal else kit.METALS):
            pin_layer = self.layout.find_layer(*kit.LAYERS[f"{layer}.pin"])
            text_layer = self.layout.find_layer(*kit.LAYERS[f"{layer}.text"])
            if pin_layer is None or text_layer is None:
                continue
            for shape in self.cell.shapes(text_layer).each():
                if not shape.is_text() or shape.text.string != name:
                    continue
                point = db.DPoint(shape.text.x * self.layout.dbu, shape.text.y * self.layout.dbu)
                for box in (item.dbbox() for item in self.cell.shapes(pin_layer).each()):
                    if box.contains(point):
                        return box.transformed(self.trans)
        raise KeyError(f"{self.cell.name}: no pin {name} on {metal or 'any metal'}")

    def line(self, name, metal):
        """The whole wire under a port's pin, in block um."""
        pin = self.pin(name, metal).transformed(self.trans.inverted())
        region = db.Region(self.cell.shapes(self.layout.layer(*kit.LAYERS[metal]))).merged()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(self.layout.dbu)
            if box.contains(pin.center()):
                return box.transformed(self.trans)
        raise KeyError(f"{self.cell.name}: no {metal} wire under pin {name}")


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

class Floorplan:
    """dac5 drawn from its signed-off cells.

    The array sits at the bottom, mirrored so that its gate port faces the
    bias. Above it run the two drain buses, the switch row and the retiming
    logic, turned so that its gate edge faces down. The cascodes and loads
    stand right of the logic, and the bias on the right.
    """

    def __init__(self, block, layout):
        self.block = block
        self.layout = layout
        self.cells = {name: part.draw(layout) for name, part in block.parts.items()}
        self.top = layout.create_cell(block.name)
        self.canvas = Canvas(layout, self.top)
        self.leg_ma = round(block.ifs * 1.1, 4)
        self.segment_ma = [units * block.unit_ma for units in block.segments]

    def draw(self):
        self._place()
        for placed in [self.array, self.logic, *self.switches, *self.cascodes.values(), self.loads, self.bias]:
            placed.insert(self.top)
        self._draw_common_sources()
        self._draw_drains()
        self._draw_gates()
        self._draw_bias_wires()
        self._draw_keep_alive()
        self._draw_outputs()
        self._draw_ground()
        self._draw_vddl()
        self._draw_pins()
        return self.top

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------

    def _place(self):
        segments = len(self.block.segments)

        # Array and its segment buses
        self.array = Placed(self.cells[self.block.array.name], db.DTrans.M90, 0.0, 0.0, "xarray")
        self.buses = [self.array.line(f"D{index}", "Metal4") for index in range(segments)]

        # Drain buses, DRN nearer the array
        self.drain_width = width_for(self.leg_ma, "Metal4", 2.0)
        y = self.array.box.top + SPACE
        self.drain_y = {"DRN": (y, y + self.drain_width)}
        y += self.drain_width + SPACE
        self.drain_y["DRP"] = (y, y + self.drain_width)

        # Switch row on one origin line, over a ground line that meets every
        # pair's ring
        pairs = [self.cells[f"dac5_sw{units}"] for units in self.block.segments]
        rings = [Placed(cell, db.DTrans.R0, 0.0, 0.0, "", by="origin").pin("B", "Metal1") for cell in pairs]
        lowest = min(ring.bottom for ring in rings)
        ground_top = min(ring.top for ring in rings)
        origin = self.drain_y["DRP"][1] + SPACE - lowest + 0.4
        self.ground_line = (origin + lowest - 0.4, origin + ground_top)
        switch_top = origin + max(cell.dbbox().top for cell in pairs)

        # Logic above the switch row, turned, with the VDDL feed between them
        self.vddl_width = width_for(VDDL_MA, "Metal4", 1.0)
        self.vddl_y = (switch_top + SPACE, switch_top + SPACE + self.vddl_width)
        logic = self.cells["dac5_logic"]
        left = self.array.box.left - (logic.dbbox().width() - self.array.box.width()) / 2
        self.logic = Placed(logic, db.DTrans.R180, left, self.vddl_y[1] + SPACE, "xlogic")

        # Pairs under their paths, gate lines centred between the gate pins
        self.switches = []
        for path, cell in enumerate(pairs, 1):
            middle = (self.logic.pin(f"GN{path}").center().x + self.logic.pin(f"GP{path}").center().x) / 2
            probe = Placed(cell, db.DTrans.R0, 0.0, 0.0, "", by="origin")
            line = probe.line("S", "Metal2")
            pair = Placed(cell, db.DTrans.R0, middle - line.center().x, origin, f"xsw{path}", by="origin")
            self.switches.append(pair)
        row = sorted(self.switches, key=lambda pair: pair.box.left)
        for left_pair, right_pair in zip(row, row[1:]):
            if right_pair.box.left - left_pair.box.right < SPACE:
                raise ValueError(f"{left_pair.name} and {right_pair.name} overlap under the logic's paths")

        # Cascodes right of the logic, their ring bottoms on the ground line,
        # mirrored so that both drains face the loads between them
        cascode = self.cells["dac5_cascode"]
        ring = Placed(cascode, db.DTrans.R0, 0.0, 0.0, "", by="origin").pin("VSS", "Metal1")
        x = max(self.logic.box.right, *(pair.box.right for pair in self.switches)) + 2 * SPACE + self.vddl_width + SPACE
        y = self.ground_line[0] + 0.4 - ring.bottom
        casp = Placed(cascode, db.DTrans.M90, x, y, "xcasp", by="left")
        casn = Placed(cascode, db.DTrans.R0, casp.box.right + SPACE, y, "xcasn", by="left")
        self.cascodes = {"P": casp, "N": casn}

        # Loads above, the OUTP riser near their lines' left end
        loads = self.cells["dac5_loads"]
        probe = Placed(loads, db.DTrans.R0, 0.0, 0.0, "")
        offset = probe.line("B1", "Metal2").left - probe.box.left
        outp = casp.pin("D", "Metal3").center().x
        self.loads = Placed(loads, db.DTrans.R0, outp - OUTPUT_WIRE / 2 - LINE_END - 0.5 - offset,
                            max(casp.box.top, casn.box.top) + CELL_SPACE, "xloads")

        # Channel of the keep-alive, VCAS and VBN risers, then the bias with
        # its VBN pin level with the array's gate port
        self.channel = {net: casn.box.right + SPACE + index * (BIAS_WIRE + SPACE)
                        for index, net in enumerate(("VCAS", "VBN", "KA2", "KA1"))}
        bias = self.cells["dac5_bias"]
        probe = Placed(bias, db.DTrans.R0, 0.0, 0.0, "")
        rise = probe.pin("VBN", "Metal4").center().y - probe.box.bottom
        gate = self.array.pin("G", "Metal3")
        self.bias = Placed(bias, db.DTrans.R0, self.channel["KA1"] + BIAS_WIRE + CELL_SPACE,
                           gate.center().y - rise, "xbias")

    # -----------------------------------------------------------------------
    # Wiring helpers
    # -----------------------------------------------------------------------

    def _land(self, line, x1, x2):
        """Lengthen a Metal2 line under a wire that passes its end."""
        if x1 < line.left:
            self.canvas.box("Metal2", x1 - LINE_END, line.bottom, line.left, line.top)
        if x2 > line.right:
            self.canvas.box("Metal2", line.right, line.bottom, x2 + LINE_END, line.top)
        return db.DBox(min(x1, line.left), line.bottom, max(x2, line.right), line.top)

    def _via(self, via, x1, y1, x2, y2):
        self.canvas.vias(via, x1, y1, x2, y2)

    def _stack(self, bottom, top, x1, y1, x2, y2):
        """Pads and vias from one metal to another over one rectangle."""
        low, high = kit.METALS.index(bottom), kit.METALS.index(top)
        for index in range(low, high + 1):
            self.canvas.box(kit.METALS[index], x1, y1, x2, y2)
        for index in range(low, high):
            self.canvas.vias(kit.VIAS[kit.METALS[index]], x1, y1, x2, y2)

    def _label(self, metal, net, x, y):
        text = db.Text(net, db.Trans(self.canvas.dbu(x), self.canvas.dbu(y)))
        self.top.shapes(self.canvas.layer(f"{metal}.text")).insert(text)

    # -----------------------------------------------------------------------
    # Common-source nodes
    # -----------------------------------------------------------------------

    def _draw_common_sources(self):
        # Each node is a Metal5 riser from its segment bus to its pair's
        # source line, with one via stack at each end.
        for index, (pair, bus) in enumerate(zip(self.switches, self.buses)):
            net = f"CS{index + 1}"
            current = self.segment_ma[index]
            width = cuts_width(current, SOURCE_WIRE)
            source = pair.line("S", "Metal2")
            x = min(max(source.center().x, bus.left + width), bus.right - width)
            x = min(max(x, source.left + width / 2), source.right - width / 2)
            if not (bus.left <= x - width / 2 and x + width / 2 <= bus.right):
                raise ValueError(f"{pair.name}: its source line has no span over segment bus D{index}")
            x1, x2 = x - width / 2, x + width / 2
            self._stack("Metal2", "Metal5", x1, source.bottom, x2, source.top)
            self.canvas.wire("Metal5", x1, bus.bottom, x2, source.top, net, current)
            self._via("Via4", x1, bus.bottom, x2, bus.top)
            self._label("Metal5", net, x, (bus.top + source.bottom) / 2)

    # -----------------------------------------------------------------------
    # Drain buses
    # -----------------------------------------------------------------------

    def _draw_drains(self):
        lefts = []
        for index, pair in enumerate(self.switches):
            current = self.segment_ma[index]
            width = cuts_width(current, STUB_WIRE)
            x = pair.line("DP", "Metal2").left + LINE_END
            for net, line_name in (("DRP", "DP"), ("DRN", "DN")):
                line = pair.line(line_name, "Metal2")
                bus = self.drain_y[net]
                self.canvas.wire("Metal3", x, bus[0], x + width, line.top, net, current)
                self._via("Via2", x, line.bottom, x + width, line.top)
                self._via("Via3", x, bus[0], x + width, bus[1])
                lefts.append(x)
                x += width + SPACE / 2

        # Buses from the first stub to the cascodes and the keep-alive risers
        right = {"DRP": self.channel["KA1"] + BIAS_WIRE, "DRN": self.channel["KA2"] + BIAS_WIRE}
        for net, (y1, y2) in self.drain_y.items():
            self.canvas.wire("Metal4", min(lefts) - SPACE / 2, y1, right[net], y2, net, self.leg_ma)
            self._label("Metal4", net, min(lefts), (y1 + y2) / 2)

        # Cascode sources down to their buses
        for leg, net in (("P", "DRP"), ("N", "DRN")):
            source = self.cascodes[leg].pin("S", "Metal3")
            y1, y2 = self.drain_y[net]
            self.canvas.wire("Metal3", source.left, y1, source.right, source.top, net, self.leg_ma)
            self._via("Via3", source.left, y1, source.right, y2)

    # -----------------------------------------------------------------------
    # Switch gates
    # -----------------------------------------------------------------------

    def _draw_gates(self):
        # Each gate wire is one straight Metal3 drop. The pairs stand on one
        # line under the logic, so every path's GN drops have one length and
        # its GP drops another.
        for path, pair in enumerate(self.switches, 1):
            for name in ("GN", "GP"):
                pin = self.logic.pin(f"{name}{path}", "Metal3")
                x1, x2 = pin.center().x - GATE_WIRE / 2, pin.center().x + GATE_WIRE / 2
                line = self._land(pair.line(name, "Metal2"), x1, x2)
                self.canvas.box("Metal3", x1, line.bottom, x2, pin.top)
                self._via("Via2", x1, line.bottom, x2, line.top)

    # -----------------------------------------------------------------------
    # VBN and VCAS
    # -----------------------------------------------------------------------

    def _draw_bias_wires(self):
        # Each net rises on Metal5 in the channel and crosses both cascodes on
        # Metal5, with a via stack down to each cascode's own pin.
        half = BIAS_WIRE / 2
        pins = {"VBN": "VBN", "VCAS": "G"}
        for net, name in pins.items():
            pin = self.bias.pin(net, "Metal4")
            x = self.channel[net]
            y = pin.center().y
            self.canvas.box("Metal4", x, y - half, pin.right, y + half)
            self._via("Via4", x, y - half, x + BIAS_WIRE, y + half)

            level = self.cascodes["N"].pin(name, "Metal4")
            far = self.cascodes["P"].pin(name, "Metal4")
            self.canvas.box("Metal5", x, y - half, x + BIAS_WIRE, level.top)
            self.canvas.box("Metal5", min(far.left, level.left), level.bottom, x + BIAS_WIRE, level.top)
            for leg in ("P", "N"):
                stub = self.cascodes[leg].pin(name, "Metal4")
                self._via("Via4", stub.left, stub.bottom, stub.right, stub.top)
            self._label("Metal5", net, x + half, level.center().y)

        # VBN on to the array's gate port
        pin = self.bias.pin("VBN", "Metal4")
        gate = self.array.pin("G", "Metal3")
        y = pin.center().y
        self.canvas.box("Metal4", gate.left, y - half, self.channel["VBN"], y + half)
        self._via("Via3", gate.left, y - half, gate.right, y + half)

    # -----------------------------------------------------------------------
    # Keep-alive feeds
    # -----------------------------------------------------------------------

    def _draw_keep_alive(self):
        # Each feed rises from the bias's top edge, crosses to the channel on
        # Metal5 and falls to its drain bus.
        top = self.bias.box.top + SPACE + self.vddl_width + 2 * SPACE
        for index, (net, bus) in enumerate((("KA1", "DRP"), ("KA2", "DRN"))):
            pin = self.bias.pin(net, "Metal3")
            y = top + index * (BIAS_WIRE + 2 * SPACE)
            x = self.channel[net]
            self.canvas.box("Metal3", pin.left, pin.bottom, pin.left + BIAS_WIRE, y + BIAS_WIRE)
            self._stack("Metal3", "Metal5", pin.left, y, pin.left + BIAS_WIRE, y + BIAS_WIRE)
            self.canvas.box("Metal5", x, y, pin.left + BIAS_WIRE, y + BIAS_WIRE)
            y1, y2 = self.drain_y[bus]
            self.canvas.box("Metal5", x, y1, x + BIAS_WIRE, y + BIAS_WIRE)
            self._via("Via4", x, y1, x + BIAS_WIRE, y2)

    # -----------------------------------------------------------------------
    # Outputs and VTT
    # -----------------------------------------------------------------------

    def _draw_outputs(self):
        self.output_top = self.loads.box.top + SPACE + 1.0
        half = OUTPUT_WIRE / 2
        self.output_x = {}
        for leg, line_name in (("P", "B1"), ("N", "B2")):
            net = f"OUT{leg}"
            drain = self.cascodes[leg].pin("D", "Metal3")
            x = drain.center().x
            line = self._land(self.loads.line(line_name, "Metal2"), x - half, x + half)
            self.canvas.wire("Metal3", x - half, drain.bottom, x + half, self.output_top, net, self.leg_ma)
            self._via("Via2", x - half, line.bottom, x + half, line.top)
            self.output_x[net] = x

        # VTT between the two outputs, on both A lines
        x = (self.output_x["OUTP"] + self.output_x["OUTN"]) / 2
        lines = [self.loads.line(name, "Metal2") for name in ("A1", "A2")]
        self.canvas.wire("Metal3", x - half, min(line.bottom for line in lines), x + half, self.output_top,
                         "VTT", self.leg_ma)
        for line in lines:
            self._via("Via2", x - half, line.bottom, x + half, line.top)
        self.output_x["VTT"] = x

    # -----------------------------------------------------------------------
    # Ground
    # -----------------------------------------------------------------------

    def _draw_ground(self):
        total = self.leg_ma + VDDL_MA + BIAS_MA
        bar_width = width_for(total, "Metal3", SPINE_WIRE)
        spine_x = min(self.array.box.left, self.logic.box.left) - SPACE - SPINE_WIRE
        bar = (self.array.box.bottom - SPACE - bar_width, self.array.box.bottom - SPACE)
        corner = self.bias.pin("VSS", "Metal1")
        self.canvas.wire("Metal3", spine_x, bar[0], corner.left + 1.0, bar[1], "VSS", total)
        self.ground_bar = (spine_x, bar[0], bar[1])

        # Array straps fed from both ends of the bar
        for strap in self._pins(self.array, "VSS", "Metal3"):
            self.canvas.wire("Metal3", strap.left, bar[0], strap.right, strap.bottom + 1.0, "VSS", self.leg_ma / 2)

        # Bias, up to its ring's corner
        self.canvas.wire("Metal3", corner.left, bar[0], corner.left + 1.0, corner.top, "VSS", BIAS_MA)
        self._stack("Metal1", "Metal3", corner.left, corner.bottom, corner.left + 1.0, corner.top)

        # Spine up the left side to the logic
        logic_y = self.logic.box.center().y
        self.canvas.wire("Metal3", spine_x, bar[0], spine_x + SPINE_WIRE, logic_y + SPINE_WIRE / 2,
                         "VSS", VDDL_MA)
        self.canvas.wire("Metal1", spine_x, logic_y - SPINE_WIRE / 2, self.logic.box.left + 0.6,
                         logic_y + SPINE_WIRE / 2, "VSS", VDDL_MA / 2)
        self._stack("Metal1", "Metal3", spine_x, logic_y - SPINE_WIRE / 2, spine_x + SPINE_WIRE,
                    logic_y + SPINE_WIRE / 2)

        # Ground line under the switch row, through the cascode rings
        y1, y2 = self.ground_line
        self.canvas.box("Metal1", spine_x, y1, self.cascodes["N"].box.right - 0.4, y2)
        self._stack("Metal1", "Metal3", spine_x, y1, spine_x + SPINE_WIRE, y2)

        # Loads' ring to the cascode ring below it
        casp = self.cascodes["P"]
        x1 = max(self.loads.box.left, casp.box.left) + 0.1
        self.canvas.box("Metal1", x1, casp.box.top - 0.5, x1 + 1.0, self.loads.box.bottom + 0.5)

    def _pins(self, placed, name, metal):
        layout = placed.layout
        pin_layer = layout.find_layer(*kit.LAYERS[f"{metal}.pin"])
        text_layer = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        found = []
        for shape in placed.cell.shapes(text_layer).each():
            if shape.is_text() and shape.text.string == name:
                point = db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
                found += [item.dbbox().transformed(placed.trans) for item in placed.cell.shapes(pin_layer).each()
                          if item.dbbox().contains(point)]
        return found

    # -----------------------------------------------------------------------
    # VDDL
    # -----------------------------------------------------------------------

    def _draw_vddl(self):
        width = self.vddl_width
        pin = self.logic.pin("VDDL", "Metal3")
        y1, y2 = self.vddl_y
        x = self.logic.box.right + SPACE
        # The landing is wider than the logic's pin, so its vias carry the
        # whole VDDL budget.
        landing = max(cuts_width(VDDL_MA / 3, GATE_WIRE), width_for(VDDL_MA, "Metal3", GATE_WIRE))
        x1, x2 = pin.center().x - landing / 2, pin.center().x + landing / 2
        self.canvas.wire("Metal3", x1, y1, x2, pin.top, "VDDL", VDDL_MA)
        self._via("Via3", x1, y1, x2, y2)
        self.canvas.wire("Metal4", x1 - SPACE / 2, y1, x + width, y2, "VDDL", VDDL_MA)

        # Up past the logic and over to the bias's top edge
        top = self.bias.box.top + SPACE
        self.canvas.wire("Metal4", x, y1, x + width, top + width, "VDDL", VDDL_MA)
        bias_pin = self.bias.pin("VDDL", "Metal3")
        self.canvas.box("Metal4", x, top, bias_pin.right, top + width)
        self.canvas.box("Metal3", bias_pin.left, bias_pin.bottom, bias_pin.right, top + width)
        self._via("Via3", bias_pin.left, top, bias_pin.right, top + width)
        self.vddl_pin = (x, top, x + width, top + width)

    # -----------------------------------------------------------------------
    # Pins and probe labels
    # -----------------------------------------------------------------------

    def _draw_pins(self):
        for name in ("D4", "D3", "D2", "D1", "D0", "CLK"):
            box = self.logic.pin(name, "Metal3")
            self.canvas.pin("Metal3", name, box.left, box.bottom, box.right, box.top)
        for name in ("IBIAS", "VDDH"):
            box = self.bias.pin(name, "Metal3")
            self.canvas.pin("Metal3", name, box.left, box.bottom, box.right, box.top)
        self.canvas.pin("Metal4", "VDDL", *self.vddl_pin)
        half = OUTPUT_WIRE / 2
        for name, x in self.output_x.items():
            self.canvas.pin("Metal3", name, x - half, self.output_top - 1.0, x + half, self.output_top)
        x, y1, y2 = self.ground_bar
        self.canvas.pin("Metal3", "VSS", x, y1, x + SPINE_WIRE, y2)
