# ============================================================================
# kit.py    SG13G2 layers, rule values and tool paths
# ============================================================================

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

NAME = "ihp-sg13g2"

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "SalBlock":    (28, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Metal4.text": (50, 25),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "Metal5.pin":  (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock":    (111, 0),
    "RPPD":        (128, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# ---------------------------------------------------------------------------
# Rule values, um (SG13G2 Layout Rules)
# ---------------------------------------------------------------------------

GRID = 0.005
GATE_GRID = 0.01

RULES = {
    "Act.a":  0.15,
    "Act.b":  0.21,
    "Gat.a":  0.13,
    "Gat.b":  0.18,
    "Gat.e":  0.09,
    "Cnt.a":  0.16,
    "Cnt.b":  0.18,
    "Cnt.b1": 0.20,
    "Cnt.c":  0.07,
    "pSD.b":  0.31,
    "pSD.c1": 0.03,
    "NW.c":   0.31,
    "NW.e":   0.24,
    "NW.e1":  0.62,
    "TGO.a":  0.27,
    "TGO.c":  0.34,
    "M1.a":   0.16,
    "M1.b":   0.18,
    "M1.d":   0.09,
    "Mn.a":   0.20,
    "Mn.b":   0.21,
    "Mn.e":   0.24,
    "M2.d":   0.144,
    "V1.a":   0.19,
    "V1.b":   0.22,
    "V1.b1":  0.29,
    "V1.c1":  0.05,
    "Vn.a":   0.19,
    "Vn.b":   0.22,
    "Vn.b1":  0.29,
    "Vn.c1":  0.05,
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    "Sal.a":  0.42,
    "Sal.b":  0.42,
    "LU.b":   20.0,
}

# Drawn margins, each at or above the rule that it is named after. ThickGateOx
# is drawn 0.4 um past Activ and gates, above TGO.c, so that one cover serves
# thick-oxide devices and the taps around them.
MARGINS = {
    "TGO.c":  0.40,
}

# Current density per um of wire width at the sign-off temperature (SG13G2
# Process Specification, section 2.15).
CURRENT_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0,
                     "Metal4": 2.0, "Metal5": 2.0}

# Rppd body, contacts and vias at the same temperature (SG13G2 Process
# Specification, sections 2.8 and 2.15), mA per um of width or per cut
RPPD_MA_PER_UM = 1.2
CONT_MA = 0.3
VIA_MA = 0.4

# Shortest channel of each device flavour, um
LMIN = {"lv": 0.13, "hv": 0.45}

# Narrowest finger that the kit's generators contact, um
WMIN = 0.15

# Widest finger between two tap rows, um. A wider one would put the middle of
# its diffusion more than LU.b/2 from them.
FINGER_MOST = RULES["LU.b"]

# ---------------------------------------------------------------------------
# Tool paths
# ---------------------------------------------------------------------------


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def tech_dir(name=NAME):
    if name != NAME:
        raise KitError(f"kit: unknown kit {name!r}, only {NAME} is supported")
    path = pdk_root() / name / "libs.tech"
    if not path.is_dir():
        raise KitError(f"kit: {path} is missing, set PDK_ROOT")
    return path


def magicrc(name=NAME):
    return tech_dir(name) / "magic" / "ihp-sg13g2.magicrc"


def xschemrc(name=NAME):
    return tech_dir(name) / "xschem" / "xschemrc"


def klayout_path(name=NAME):
    return tech_dir(name) / "klayout"


def on_gate_grid(value):
    """Whether a gate width or length in um lies on the generators' 10 nm grid.

    Magic draws every gate on that grid, so another size would be drawn
    rounded and differ from the schematic, and a finger under 0.3 um off it
    would get no contacts.
    """
    return abs(round(value / GATE_GRID) * GATE_GRID - value) <= 1e-6


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------------------
# Rppd model
# ---------------------------------------------------------------------------
# ngspice's default nominal temperature, since the model card sets none
TNOM = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class PolyResistor:
    """Resistance of one straight rppd segment from the kit's model values.

    sheet is in ohm per square by resistor corner, widening in um and head
    in ohm um at each end.
    """

    sheet: dict
    widening: float
    head: float
    tc1: float
    tc2: float
    tc1_head: float

    def ohm(self, w, l, corner="typ", temp=TNOM):
        """Resistance of a w by l um segment."""
        delta = temp - TNOM
        body = self.sheet[corner] * l / (w + self.widening) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
        return body + 2 * self.head / w * (1 + self.tc1_head * delta)

    def length(self, w, ohm, corner="typ"):
        """Body length in um that gives ohm at the nominal temperature."""
        return (ohm - 2 * self.head / w) * (w + self.widening) / self.sheet[corner]


def _model_text(models, name):
    path = Path(models) / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise KitError(f"kit: cannot read {path}: {error.strerror or error}") from error


def _block(text, start, end, path, what):
    match = re.search(rf"^{start}\b(.*?)^{end}\b", text, re.M | re.S | re.I)
    if match is None:
        raise KitError(f"kit: {path} holds no {what}")
    return re.sub(r"\n\+", " ", match.group(1))


def _value(text, pattern, path, what):
    match = re.search(pattern, text, re.I)
    if match is None:
        raise KitError(f"kit: {path} gives no {what}")
    return float(match.group(1))


def rppd():
    """The rppd values of the kit's ngspice models."""
    return _read_rppd(str(tech_dir() / "ngspice" / "models"))


@functools.lru_cache(maxsize=None)
def _read_rppd(models):
    path, text = _model_text(models, "cornerRES.lib")
    sheet = {}
    for corner in ("typ", "bcs", "wcs"):
        block = _block(text, rf"\.lib\s+res_{corner}", r"\.endl", path, f"res_{corner} section")
        sheet[corner] = _value(block, rf"\brsh_rppd\s*=\s*({NUMBER})", path, f"rsh_rppd at res_{corner}")

    path, text = _model_text(models, "resistors_mod.lib")
    device = _block(text, r"\.subckt\s+rppd", r"\.ends", path, "rppd subcircuit")
    card = _block(text, r"\.model\s+res_rppd", r"\.ends", path, "res_rppd model card")

    # The subcircuit widens w for the model's W, and the model card widens it
    # once more by xw, given in um.
    offset = _value(device, rf"\bweff\s*=\s*w\s*\+\s*({NUMBER})", path, "weff = w + offset for rppd")
    xw = _value(card, rf"\bxw\s*=\s*({NUMBER})", path, "xw for res_rppd")
    if not re.search(r"\brz\s*=\s*rzspec\s*/\s*w\b", device) or not re.search(r"\brc\s*=\s*rz\b", card):
        raise KitError(f"kit: {path} no longer sets the rppd head resistance as rzspec / w")
    return PolyResistor(
        sheet=sheet,
        widening=offset * 1e6 + xw,
        head=_value(device, rf"\brzspec\s*=\s*({NUMBER})", path, "rzspec for rppd") * 1e6,
        tc1=_value(card, rf"\btc1\s*=\s*({NUMBER})", path, "tc1 for res_rppd"),
        tc2=_value(card, rf"\btc2\s*=\s*({NUMBER})", path, "tc2 for res_rppd"),
        tc1_head=_value(card, rf"\btc1rc\s*=\s*({NUMBER})", path, "tc1rc for res_rppd"),
    )
