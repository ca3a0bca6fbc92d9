# ============================================================================
# prims    the library's layout primitives
# ============================================================================

from .base import ParameterError
from .ring import Ring
from .swpair import SwitchPair
from .unitarray import UnitArray


def unit_array(units=31, pattern="centroid", dummies=1, ring="ptap", groups=None,
               w=48e-6, l=2e-6, fingers=8, name=None):
    """The unit current-source array; w and l in metres."""
    return UnitArray(units=units, pattern=pattern, dummies=dummies, ring=ring,
                     groups=tuple(groups) if groups else None, w=round(w * 1e6, 4),
                     l=round(l * 1e6, 4), fingers=fingers, name=name)


def ring(kind="ptap", width=0.8e-6, spacing=1e-6, name="ring"):
    """A guard ring around a one-finger transistor; sizes in metres."""
    return Ring(kind=kind, width=round(width * 1e6, 4), spacing=round(spacing * 1e6, 4), name=name)


def switch_pair(w=2e-6, l=0.13e-6, fingers=4, flavour="lv", name=None):
    """The differential switch pair; w is each side's total width in metres."""
    return SwitchPair(w=round(w * 1e6, 4), l=round(l * 1e6, 4), fingers=fingers, flavour=flavour, name=name)
