# ============================================================================
# dac5_logic.py    dac5 decoder, retiming flip-flops and switch drivers
# ============================================================================

from dataclasses import replace

from .rows import Mos, Row

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
L    = 0.13

PORTS = ["D4", "D3", "D2", "D1", "D0", "CLK",
         "GN1", "GP1", "GN2", "GP2", "GN3", "GP3",
         "GN4", "GP4", "GN5", "GP5", "GN6", "GP6",
         "VDDL", "VSS"]

# Slave outputs, labelled for the benches' initial conditions
SLAVES = tuple(f"{net}{path}" for net in ("Q", "QB") for path in range(1, 7))

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------
# Path k, left to right: segment, unit count, driver units, decoder gate and
# its inputs. Every gate gives the complement of its control, one stage deep.
# The driver units of the binary paths were trimmed on the extracted netlist,
# because a small driver's own output wiring weighs more against its switch.

PATHS = [
    (1, "S1", 8, 8,   "nor",  "D4", "D3"),
    (2, "S2", 8, 8,   "nand", "D4", "D4"),
    (3, "S3", 8, 8,   "nand", "D4", "D3"),
    (4, "B2", 4, 5,   "nand", "D2", "D2"),
    (5, "B1", 2, 5,   "nand", "D1", "D1"),
    (6, "B0", 1, 4.5, "nand", "D0", "D0"),
]

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# Each entry is (total width in um, fingers). The drive and spare entries
# are one driver unit's share, repeated for each driver unit of the path.

SIZES = {
    "nand_n":         (6.00, 2),
    "nand_p":         (6.00, 2),
    "nor_n":          (3.00, 1),
    "nor_p":          (28.00, 4),
    "pass_n":         (5.00, 2),
    "pass_p":         (6.00, 2),
    "master_n":       (6.00, 2),
    "master_p":       (12.00, 4),
    "hold_n":         (0.30, 1),
    "hold_p":         (0.50, 1),
    "pass_slave_n":   (4.00, 2),
    "pass_slave_p":   (6.00, 2),
    "slave_n":        (6.00, 2),
    "slave_p":        (14.00, 4),
    "keep_n":         (0.30, 1),
    "keep_p":         (0.50, 1),
    "local_n":        (3.00, 1),
    "local_p":        (6.00, 2),
    "drive_n":        (1.00, 1),
    "drive_p":        (1.10, 1),
    "spare_n":        (1.00, 1),
    "spare_p":        (1.10, 1),
}

UNITS_MOST = 8


def nmos(name, d, g, s, size):
    w, ng = SIZES[size]
    return Mos(f"N{name}", NMOS, d, g, s, "VSS", w, L, ng)


def pmos(name, d, g, s, size):
    w, ng = SIZES[size]
    return Mos(f"P{name}", PMOS, d, g, s, "VDDL", w, L, ng)


def repeated(make, name, d, g, s, size, count):
    """One device of count units; a half unit is drawn in half-width fingers."""
    part = make(name, d, g, s, size)
    fingers = int(count) if count == int(count) else int(2 * count)
    return replace(part, w=round(part.w * count, 2), ng=part.ng * fingers)


def clocked(name, k, out, data, enable, enable_bar, size):
    """Clocked inverter; the clock devices sit at the output."""
    middle_n, middle_p = f"{name}N{k}", f"{name}P{k}"
    return ([nmos(f"{name}C{k}", out, enable, middle_n, f"{size}_n"),
             nmos(f"{name}D{k}", middle_n, data, "VSS", f"{size}_n")],
            [pmos(f"{name}C{k}", out, enable_bar, middle_p, f"{size}_p"),
             pmos(f"{name}D{k}", middle_p, data, "VDDL", f"{size}_p")])


# ---------------------------------------------------------------------------
# One path
# ---------------------------------------------------------------------------

def path(index, units, gate, first, second):
    """NMOS and PMOS parts of path index, decoder first, drivers last."""
    k = index
    complement = f"CB{k}"
    clock_bar = f"KB{k}"
    n, p = [], []

    # Decoder gate
    if gate == "nand":
        n += [nmos(f"GA{k}", complement, first, f"GS{k}", "nand_n"),
              nmos(f"GB{k}", f"GS{k}", second, "VSS", "nand_n")]
        p += [pmos(f"GA{k}", complement, first, "VDDL", "nand_p"),
              pmos(f"GB{k}", complement, second, "VDDL", "nand_p")]
    else:
        n += [nmos(f"GA{k}", complement, first, "VSS", "nor_n"),
              nmos(f"GB{k}", complement, second, "VSS", "nor_n")]
        p += [pmos(f"GA{k}", f"GS{k}", first, "VDDL", "nor_p"),
              pmos(f"GB{k}", complement, second, f"GS{k}", "nor_p")]

    # Master, open while CLK is low
    n.append(nmos(f"MT{k}", f"M{k}", clock_bar, complement, "pass_n"))
    p.append(pmos(f"MT{k}", f"M{k}", "CLK", complement, "pass_p"))
    hold_n, hold_p = clocked("MH", k, f"M{k}", f"MB{k}", "CLK", clock_bar, "hold")
    n += hold_n
    p += hold_p
    n.append(nmos(f"MI{k}", f"MB{k}", f"M{k}", "VSS", "master_n"))
    p.append(pmos(f"MI{k}", f"MB{k}", f"M{k}", "VDDL", "master_p"))

    # Local clock complement
    n.append(nmos(f"K{k}", clock_bar, "CLK", "VSS", "local_n"))
    p.append(pmos(f"K{k}", clock_bar, "CLK", "VDDL", "local_p"))

    # Slave, open while CLK is high. Both storage nodes are written at once
    # from MB, Q through a pass gate and QB through a clocked inverter. Their
    # NMOS open on CLK itself, so a falling node leads and each driver's
    # rising gate leads its falling one.
    n.append(nmos(f"SQ{k}", f"Q{k}", "CLK", f"MB{k}", "pass_slave_n"))
    p.append(pmos(f"SQ{k}", f"Q{k}", clock_bar, f"MB{k}", "pass_slave_p"))
    slave_n, slave_p = clocked("SB", k, f"QB{k}", f"MB{k}", "CLK", clock_bar, "slave")
    n += slave_n
    p += slave_p
    n += [nmos(f"RQ{k}", f"Q{k}", f"QB{k}", "VSS", "keep_n"),
          nmos(f"RB{k}", f"QB{k}", f"Q{k}", "VSS", "keep_n")]
    p += [pmos(f"RQ{k}", f"Q{k}", f"QB{k}", "VDDL", "keep_p"),
          pmos(f"RB{k}", f"QB{k}", f"Q{k}", "VDDL", "keep_p")]

    # Drivers and spares
    # Spare gates load every slave as eight driver units do.
    spare = UNITS_MOST - units
    n += [repeated(nmos, f"DN{k}", f"GN{k}", f"QB{k}", "VSS", "drive_n", units),
          repeated(nmos, f"DP{k}", f"GP{k}", f"Q{k}", "VSS", "drive_n", units)]
    p += [repeated(pmos, f"DN{k}", f"GN{k}", f"QB{k}", "VDDL", "drive_p", units),
          repeated(pmos, f"DP{k}", f"GP{k}", f"Q{k}", "VDDL", "drive_p", units)]
    if spare:
        n += [repeated(nmos, f"EN{k}", "VSS", f"QB{k}", "VSS", "spare_n", spare),
              repeated(nmos, f"EP{k}", "VSS", f"Q{k}", "VSS", "spare_n", spare)]
        p += [repeated(pmos, f"EN{k}", "VDDL", f"QB{k}", "VDDL", "spare_p", spare),
              repeated(pmos, f"EP{k}", "VDDL", f"Q{k}", "VDDL", "spare_p", spare)]
    return n, p


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def rows():
    """NMOS row below, PMOS row above; paths 1 to 6 left to right."""
    paths = [path(entry[0], *entry[3:]) for entry in PATHS]
    n = tuple(part for group in paths for part in group[0])
    p = tuple(part for group in paths for part in group[1])
    return [Row(n), Row(p, well="VDDL")]
