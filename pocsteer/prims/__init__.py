# ============================================================================
# prims    the library's layout primitives
# ============================================================================

from .base import ParameterError
from .ring import Ring
from .unitarray import UnitArray


def unit_array(units=31, pattern="centroid", dummies=1, ring="ptap", groups=None,
               w=48e-6, l=2e-6, fingers=8, name=None):
    """The unit current-source array; w and l in metres."""
    return UnitArray(units=units, pattern=pattern, dummies=dummies, ring=ring,
                     groups=tuple(groups) if groups else None, w=round(w * 1e6, 4),
                     l=round(l * 1e6, 4), fingers=fingers, name=name)


def ring(kind="ptap", width=0.8, inner_w=10.0, inner_h=10.0, name="ring"):
    return Ring(kind=kind, width=width, inner_w=inner_w, inner_h=inner_h, name=name)
