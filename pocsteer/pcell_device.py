# ============================================================================
# pcell_device.py    SG13_dev device PCell written to GDS
# ============================================================================

# Run as `klayout -zz -r pcell_device.py` with -rd pcell, params and out,
# where params holds the PCell's parameters as key=value words. KLayout
# defines those names as strings before the script starts.

import sys

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("SG13_dev is not loaded, KLAYOUT_PATH must hold the kit's klayout folder", file=sys.stderr)
    sys.exit(2)
if library.layout().pcell_declaration(pcell) is None:
    print(f"SG13_dev has no PCell {pcell}", file=sys.stderr)
    sys.exit(2)

# The PCells take their sizes as strings with a unit, such as '2u'
values = dict(word.split("=", 1) for word in params.split())
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("device")
device = layout.create_cell(pcell, "SG13_dev", values)
if device is None:
    print(f"SG13_dev refused {pcell} {params}", file=sys.stderr)
    sys.exit(2)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
