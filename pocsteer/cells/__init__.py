# ============================================================================
# cells    dac5's own cells, drawn as rows of kit devices
# ============================================================================

# Segment switches
# Every segment's switch pair carries the same current density, 5 um of
# width a unit, so each common-source node sits at the same voltage.
UNIT_MA = 3.2 / 31
SEGMENTS = {"dac5_sw8": 8, "dac5_sw4": 4, "dac5_sw2": 2, "dac5_sw1": 1}


def switch_pair(units, unit_ma=UNIT_MA):
    from ..prims.swpair import SwitchPair

    return SwitchPair(name=f"dac5_sw{units}", w=5.0 * units, l=0.13, fingers=units,
                      current_ma=round(unit_ma * units, 4))


def switch_pairs():
    return {name: switch_pair(units) for name, units in SEGMENTS.items()}


def bias(reference_um=None):
    from . import dac5_bias
    from .rows import RowCell

    # The bias sits right of the array, so its outputs leave on the left.
    # Its inner nodes are labelled for the testbenches' probes.
    rows = dac5_bias.rows(reference_um or dac5_bias.REFERENCE_UM)
    return RowCell(name="dac5_bias", ports=dac5_bias.PORTS, rows=rows, ring="ptap",
                   pins={"VBN": "left", "VCAS": "left", "KA1": "top", "KA2": "top",
                         "IBIAS": "top", "VDDH": "top", "VDDL": "top"},
                   directions={"IBIAS": "in", "VDDL": "in", "VBN": "out", "VCAS": "out",
                               "KA1": "out", "KA2": "out"},
                   labels=dac5_bias.LABELS, align="centre")


def logic():
    from . import dac5_logic
    from .rows import RowCell

    # Data and clock enter from below, and each switch gate leaves on the top
    # edge above its own path, towards the switch pairs. The slave outputs
    # are labelled for the benches' initial conditions.
    inputs = ["D4", "D3", "D2", "D1", "D0", "CLK"]
    outputs = [port for port in dac5_logic.PORTS if port.startswith("G")]
    return RowCell(name="dac5_logic", ports=dac5_logic.PORTS, rows=dac5_logic.rows(), ring="ptap",
                   pins={**{port: "bottom" for port in inputs}, **{port: "top" for port in outputs},
                         "VDDL": "top"},
                   directions={**{port: "in" for port in inputs}, **{port: "out" for port in outputs}},
                   labels=dac5_logic.SLAVES)


def cascode(current_ma=3.52):
    from .rows import Mos, Row, RowCell

    # One output cascode, 80 um / 0.45 um in 5 um fingers, between dummies.
    # Its source faces the switch row below and its drain the loads above.
    dummy = ("VSS", "VSS", "VSS", "VSS", 5.0, 0.45)
    row = Row((Mos("MDL", "sg13_hv_nmos", *dummy),
               Mos("MCAS", "sg13_hv_nmos", "D", "G", "S", "VSS", 80.0, 0.45, 16),
               Mos("MDR", "sg13_hv_nmos", *dummy)))

    # Source decoupling, about 0.4 pF
    # The capacitor holds the drain bus when every switch of an idle leg turns
    # on at the 31 to 0 wrap, whose gate charge would otherwise lift the bus
    # by 0.5 V, past the switches' 1.65 V limit.
    caps = Row((Mos("MCS", "sg13_hv_nmos", "VSS", "S", "VSS", "VSS", 100.0, 1.0, 10),))

    # Output sink, five unit fingers at VBN, about 70 uA
    # The sink holds an idle output below VTT through the same wrap, which
    # cuts off the idle cascode and its keep-alive.
    sink = Row((Mos("MSK", "sg13_hv_nmos", "D", "VBN", "VSS", "VSS", 30.0, 2.0, 5),))
    return RowCell(name="dac5_cascode", ports=("D", "G", "S", "VBN", "VSS"), rows=(caps, row, sink), ring="ptap",
                   pins={"D": "top", "G": "left", "VBN": "left", "S": "bottom"},
                   directions={"G": "in", "VBN": "in"}, currents={"D": current_ma, "S": current_ma})


def dac5():
    """Every cell that the dac5 sign-off builds, by name."""
    from .. import blocks

    block = blocks.Dac5()
    return {"dac5": block, **{name: block.parts[name] for name in ("dac5_bias", "dac5_logic", "dac5_cascode",
                                                                 "dac5_loads")},
            **switch_pairs()}
