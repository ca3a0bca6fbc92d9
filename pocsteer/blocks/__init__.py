# ============================================================================
# blocks    converters built from the primitives and own cells
# ============================================================================

from .dac5 import Dac5

# Registry
BLOCKS = (Dac5,)

dac5 = Dac5.function()


def by_command():
    return {block.command: block for block in BLOCKS}
