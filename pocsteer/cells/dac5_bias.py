# ============================================================================
# dac5_bias.py    dac5 bias: unit reference, VCAS loop, keep-alives
# ============================================================================

from .rows import Mos, Res, Row

PORTS = ["IBIAS", "VBN", "VCAS", "KA1", "KA2", "VDDH", "VDDL", "VSS"]

HV_N = "sg13_hv_nmos"
HV_P = "sg13_hv_pmos"
LV_N = "sg13_lv_nmos"
RPPD = "rppd"

# Inner nets that the testbenches probe
LABELS = ("REFCS", "REPCS", "REPSRC", "SENSE", "AMPO", "SGATE")

# Reference, um
FINGER       = 6.0
TRIM_LEAST   = 1.0
REFERENCE_UM = 46.5


def _nmos(name, d, g, w, l, ng=1, s="VSS"):
    return Mos(name, HV_N, d, g, s, "VSS", w, l, ng)


def _pmos(name, d, g, s, w, l, ng=1):
    return Mos(name, HV_P, d, g, s, "VDDH", w, l, ng)


def _cap(name, node, w, l, ng=1):
    return Mos(name, HV_N, "VSS", node, "VSS", "VSS", w, l, ng)


def _pcap(name, node, w, l, ng=1):
    return Mos(name, HV_P, "VDDH", node, "VDDH", "VDDH", w, l, ng)


def _chain(prefix, a, b, count, w, l):
    nets = [a] + [f"{prefix}{index}" for index in range(1, count)] + [b]
    return [Res(f"{prefix}{index + 1}", RPPD, nets[index], nets[index + 1], w, l) for index in range(count)]


def reference(width):
    """Full 6 um fingers of the reference and its last finger, 1 um to 7 um wide."""
    fingers = int((width - TRIM_LEAST) // FINGER)
    return fingers, round(width - fingers * FINGER, 2)


def rows(reference_um=REFERENCE_UM):
    # Mirror row at VBN, 2 um
    # The reference is 31/32 of a unit at 3.2 mA, so an array unit carries
    # 103.23 uA from 100 uA. All of its fingers but the last are the unit's
    # 6 um finger.
    fingers, trim = reference(reference_um)
    mirrors = Row((
        _nmos("MDN1", "VSS", "VSS", 6.0, 2.0),
        _nmos("MKA1", "KA1", "VBN", 2.33, 2.0),
        _nmos("MPB", "PBIAS", "VBN", 12.0, 2.0, 2),
        _nmos("MREF1", "REFCS", "VBN", fingers * FINGER, 2.0, fingers),
        _nmos("MREP", "REPCS", "VBN", 48.0, 2.0, 8),
        _nmos("MREF2", "REFCS", "VBN", trim, 2.0),
        _nmos("MDROP", "SENSE", "VBN", 6.0, 2.0),
        _nmos("MKA2", "KA2", "VBN", 2.33, 2.0),
        _nmos("MDN2", "VSS", "VSS", 6.0, 2.0),
    ))

    # Replica switches
    # The reference's switch is gated from IBIAS, one resistor drop above VBN,
    # so IBIAS has a path while VDDL is 0. The VCAS replica follows VDDL.
    switches = Row((
        Mos("MDL1", LV_N, "VSS", "VSS", "VSS", "VSS", 5.0, 0.13),
        Mos("MSWREF", LV_N, "VBN", "IBIAS", "REFCS", "VSS", 5.0, 0.13),
        Mos("MSWREP", LV_N, "REPSRC", "VDDL", "REPCS", "VSS", 5.0, 0.13),
        Mos("MDL2", LV_N, "VSS", "VSS", "VSS", "VSS", 5.0, 0.13),
    ))

    # Replica cascode, sink and amplifier load
    loop = Row((
        _nmos("MLOADD", "AMPD", "AMPD", 10.0, 1.0),
        _nmos("MLOADO", "AMPO", "AMPD", 10.0, 1.0),
        _nmos("MSINK", "REPSRC", "SGATE", 48.0, 1.0, 4),
        _nmos("MCAS", "VCAS", "VCAS", 3.5, 0.45, s="REPSRC"),
    ))

    # Level, drop, compensation and feed filter resistors
    # RGATE is a short body between the amplifier output and the sink's gate,
    # the one point that every path of the VCAS loop passes. The bias
    # testbench injects its loop probe current across it.
    resistors = Row(tuple(
        [Res("RLEVEL", RPPD, "IBIAS", "VBN", 1.0, 11.5)]
        + [Res("RGATE", RPPD, "AMPO", "SGATE", 1.0, 2.0)]
        + _chain("RDROP", "REPSRC", "SENSE", 2, 1.0, 31.1)
        + _chain("RCOMP", "AMPO", "COMP", 4, 0.5, 9.7)
        + _chain("RFEED", "PBIAS", "FEEDG", 2, 0.5, 49.0)
    ))

    # Feed, amplifier tail and bias diode
    sources = Row((
        _pmos("MPD", "PBIAS", "PBIAS", "VDDH", 12.0, 2.0, 2),
        _pmos("MFEED", "VCAS", "FEEDG", "VDDH", 66.0, 2.0, 11),
        _pmos("MTAIL", "TAIL", "PBIAS", "VDDH", 12.0, 2.0, 2),
    ), well="VDDH")

    # Amplifier input pair
    # The sense side is 1.5 times wider on purpose, which holds the sense node
    # 50 mV to 70 mV above the replica common-source node. With VDDL at 0 that
    # node is at VSS, where the sense node cannot follow it, and without the
    # offset the amplifier would sit at its output limit and take microseconds
    # to settle.
    pair = Row((
        _pmos("MINP", "AMPD", "SENSE", "TAIL", 15.0, 1.0, 3),
        _pmos("MINN", "AMPO", "REPCS", "TAIL", 10.0, 1.0, 2),
    ), well="VDDH")

    # Feed gate filter
    # The feed's gate follows PBIAS about 200 ns behind the amplifier's tail.
    # The amplifier then holds the replica cascode's source before the feed
    # can charge VCAS towards VDDH during the VDDH ramp.
    feed_caps = Row(tuple(_pcap(f"CFEED{index}", "FEEDG", 20.0, 10.0) for index in range(1, 5)), well="VDDH")

    # VBN and VCAS decoupling, loop compensation
    vbn_caps = Row(tuple(_cap(f"CVBN{index}", "VBN", 20.0, 10.0) for index in range(1, 3)))
    vcas_caps = Row(tuple(_cap(f"CVCAS{index}", "VCAS", 20.0, 10.0) for index in range(1, 5)))
    comp_caps = Row(tuple(_cap(f"CCOMP{index}", "COMP", 20.0, 10.0) for index in range(1, 5)))

    return [mirrors, switches, loop, resistors, sources, pair, feed_caps, vbn_caps, vcas_caps, comp_caps]
