# ============================================================================
# dac5.py    5-bit current-steering DAC block
# ============================================================================

from dataclasses import dataclass, field, replace
from functools import cached_property

from .. import cells
from ..cells import dac5_bias
from ..prims.base import ParameterError, Primitive, cell_name, count, show
from ..prims.loads import Loads
from ..prims.unitarray import UnitArray

IBIAS_MA = 0.1
UNIT = {"w": 48.0, "l": 2.0, "fingers": 8}

# Full-scale range, mA
# The VCAS feed (142 uA) must stay 1.25 times the replica unit, which caps a
# unit at 113.6 uA. Below 2.88 mA the block cannot meet its full-scale row.
IFS_LEAST = 2.88
IFS_MOST  = 3.52

# Decoder
# dac5_logic decodes the two MSBs to three unary segments and passes three
# binary LSBs, one path each.
DECODED = (3, 3)

PORTS = ["D4", "D3", "D2", "D1", "D0", "CLK", "IBIAS", "OUTP", "OUTN",
         "VTT", "VDDH", "VDDL", "VSS"]
DIRECTIONS = {**{port: "in" for port in PORTS[:7]}, "OUTP": "out", "OUTN": "out"}


def full_scale(default, least, most, about):
    return field(default=default, metadata=dict(kind="current", least=least, most=most, about=about,
                                                option=True))


def array_field(about):
    return field(default=None, metadata=dict(kind="array", about=about, option="python"))


@dataclass(frozen=True)
class Dac5(Primitive):
    """The 5-bit current-steering DAC."""

    command = "dac5"
    function_name = "dac5"
    cells = {"dac5": {}}
    directions = DIRECTIONS

    msb_unary: int = count(3, 1, 31, "unary segments that the MSBs are decoded to")
    lsb_binary: int = count(3, 1, 6, "binary segments of the LSBs")
    ifs: float = full_scale(3.2, IFS_LEAST, IFS_MOST, "full-scale current from 100 uA at IBIAS")
    array: UnitArray = array_field("unit array, regrouped into the segments; 31 units of 48 um / 2 um "
                                   "in 8 fingers by default")
    name: str = cell_name("cell name, dac5 by default")
    wires: list = field(default_factory=list, init=False, compare=False, repr=False)

    def __post_init__(self):
        super().__post_init__()
        if self.name is None:
            object.__setattr__(self, "name", "dac5")

        # Segmentation against the array
        units = sum(self.segments)
        given = self.array if self.array is not None else UnitArray()
        if given.units != units:
            if self.array is None:
                raise ParameterError(f"msb_unary, lsb_binary: {self.msb_unary} unary and {self.lsb_binary} binary "
                                     f"segments add up to {units} units, they must add up to the "
                                     f"{given.units} of the array")
            raise ParameterError(f"array: {given.units} units, it must have the {units} units that "
                                 f"{self.msb_unary} unary and {self.lsb_binary} binary segments add up to")
        if (self.msb_unary, self.lsb_binary) != DECODED:
            raise ParameterError(f"msb_unary, lsb_binary: {self.msb_unary} and {self.lsb_binary}, the retiming "
                                 f"logic decodes two MSBs and three LSBs, so they must be "
                                 f"{DECODED[0]} and {DECODED[1]}")
        unit = {key: getattr(given, key) for key in UNIT}
        if unit != UNIT:
            raise ParameterError(f"array: a unit of {show(given.w)} um / {show(given.l)} um in {given.fingers} "
                                 f"fingers, the bias mirrors to a unit of {show(UNIT['w'])} um / "
                                 f"{show(UNIT['l'])} um in {UNIT['fingers']} fingers, so it must be that unit")

        # Regrouped array, wired for the block's unit current
        try:
            regrouped = replace(given, groups=self.segments, name=f"cs{units}seg", unit_ma=self.unit_ma)
        except ParameterError as error:
            raise ParameterError(f"array: {error}") from None
        object.__setattr__(self, "array", regrouped)

    # -----------------------------------------------------------------------
    # Structure
    # -----------------------------------------------------------------------

    @property
    def segments(self):
        """Units of each segment, unary first, as drain ports of the array."""
        unary = 2 ** self.lsb_binary
        return (unary,) * self.msb_unary + tuple(2 ** bit for bit in reversed(range(self.lsb_binary)))

    @property
    def unit_ma(self):
        return self.ifs / sum(self.segments)

    @property
    def reference_um(self):
        """The bias reference's width, which mirrors 100 uA to one unit."""
        return round(UNIT["w"] * IBIAS_MA / self.unit_ma, 2)

    @property
    def ports(self):
        return PORTS

    ring_kind = None

    @cached_property
    def parts(self):
        """The block's own cells by name, each once."""
        leg_ma = round(self.ifs * 1.1, 4)
        found = {self.array.name: self.array}
        for units in self.segments:
            pair = cells.switch_pair(units, self.unit_ma)
            found[pair.name] = pair
        found["dac5_cascode"] = cells.cascode(leg_ma)
        found["dac5_loads"] = Loads(current_ma=leg_ma, ring="ptap", name="dac5_loads")
        found["dac5_bias"] = cells.bias(self.reference_um)
        found["dac5_logic"] = cells.logic()
        return found

    # -----------------------------------------------------------------------
    # Views
    # -----------------------------------------------------------------------

    def draw(self, layout):
        from .dac5_layout import Floorplan

        floorplan = Floorplan(self, layout)
        top = floorplan.draw()
        self.wires.clear()
        self.wires.extend(floorplan.canvas.wires)
        return top

    def schematic(self, sheet):
        parts = {name: part.sheet() for name, part in self.parts.items()}

        # Retiming logic
        logic = {port: port for port in ("D4", "D3", "D2", "D1", "D0", "CLK", "VDDL", "VSS")}
        for path in range(1, len(self.segments) + 1):
            logic.update({f"GN{path}": f"GN{path}", f"GP{path}": f"GP{path}"})
        sheet.instance("xlogic", parts["dac5_logic"], logic)

        # Switch pairs, one a segment
        # A control at 1 raises GN, which steers the segment into OUTN.
        for path, units in enumerate(self.segments, 1):
            sheet.instance(f"xsw{path}", parts[f"dac5_sw{units}"],
                           {"DP": "DRP", "DN": "DRN", "GP": f"GP{path}", "GN": f"GN{path}",
                            "S": f"CS{path}", "B": "VSS"})

        # Unit array
        drains = {f"D{index}": f"CS{index + 1}" for index in range(len(self.segments))}
        sheet.instance("xarray", parts[self.array.name], {"G": "VBN", **drains, "VSS": "VSS"})

        # Output cascodes and loads
        for leg in ("P", "N"):
            sheet.instance(f"xcas{leg.lower()}", parts["dac5_cascode"],
                           {"D": f"OUT{leg}", "G": "VCAS", "S": f"DR{leg}", "VBN": "VBN", "VSS": "VSS"})
        sheet.instance("xloads", parts["dac5_loads"],
                       {"A1": "VTT", "B1": "OUTP", "A2": "VTT", "B2": "OUTN", "VSS": "VSS"})

        # Bias, with a keep-alive sink on each drain bus
        sheet.instance("xbias", parts["dac5_bias"],
                       {"IBIAS": "IBIAS", "VBN": "VBN", "VCAS": "VCAS", "KA1": "DRP", "KA2": "DRN",
                        "VDDH": "VDDH", "VDDL": "VDDL", "VSS": "VSS"})
