# ============================================================================
# prims    the library's layout primitives and their registry
# ============================================================================

from .base import ParameterError, Primitive
from .loads import Loads
from .mirror import CascodeMirror
from .ring import Ring
from .swpair import SwitchPair
from .unitarray import UnitArray

# Registry
# The command, the Makefile and the prims sign-off follow this tuple, so a new
# primitive is added here and nowhere else.
PRIMITIVES = (UnitArray, SwitchPair, CascodeMirror, Loads, Ring)

unit_array = UnitArray.function()
switch_pair = SwitchPair.function()
cascode_mirror = CascodeMirror.function()
loads = Loads.function()
ring = Ring.function()


def by_command():
    return {primitive.command: primitive for primitive in PRIMITIVES}


def cells():
    """Every cell that the prims sign-off builds, by name, in registry order."""
    built = {}
    for primitive in PRIMITIVES:
        for name, options in primitive.cells.items():
            built[name] = primitive(name=name, **options)
    return built
