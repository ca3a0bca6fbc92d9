# ============================================================================
# dac5_floorplan.py    dac5 floorplan PNG drawn from the block's GDS
# ============================================================================

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawn layers, bottom first
LAYERS = [
    ("Activ",   (1, 0),  "#a8dca8", 0),
    ("GatPoly", (5, 0),  "#e08080", 2),
    ("Metal1",  (8, 0),  "#6080e0", 3),
    ("Metal2",  (10, 0), "#c0c040", 3),
    ("Metal3",  (30, 0), "#c040c0", 2),
    ("Metal4",  (50, 0), "#009090", 2),
    ("Metal5",  (67, 0), "#f08000", 0),
]

# Scratch layers of the picture, not written back
OUTLINE = (1000, 0)
NAMES = (1001, 0)

# The block stores each instance's name under GDS property 61.
NAME_PROPERTY = 61

LABELS = {
    "xarray": "xarray  cs31seg",
    "xlogic": "xlogic  dac5_logic",
    "xbias":  "xbias  dac5_bias",
    "xcasp":  "xcasp",
    "xcasn":  "xcasn",
    "xloads": "xloads",
}
SWITCHES = [f"xsw{path}" for path in range(1, 7)]
TEXT_UM = 5.0
SWITCH_UM = 3.0
MARGIN_UM = 4.0


def instances(top):
    found = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name:
            found[str(name)] = instance.dbbox()
    missing = [name for name in [*LABELS, *SWITCHES] if name not in found]
    if missing:
        raise SystemExit(f"dac5_floorplan: {top.name} has no instance {', '.join(missing)}")
    return found


def text(shapes, string, x, y, size):
    label = db.DText(string, db.DTrans(db.DVector(x, y)))
    label.size = size
    label.halign = db.HAlign.HAlignCenter
    shapes.insert(label)


def annotate(layout, top, caption):
    outline = top.shapes(layout.layer(*OUTLINE))
    names = top.shapes(layout.layer(*NAMES))
    for name, box in instances(top).items():
        corners = [box.p1, db.DPoint(box.left, box.top), box.p2, db.DPoint(box.right, box.bottom), box.p1]
        outline.insert(db.DPath(corners, 0.6))
        if name in LABELS:
            text(names, LABELS[name], box.center().x, box.top - 2 * TEXT_UM, TEXT_UM)
        elif name in SWITCHES:
            text(names, name, box.center().x, box.bottom + 1.0, SWITCH_UM)

    # Caption in the empty corner above the logic
    whole = top.dbbox()
    text(names, caption, whole.left + 0.3 * whole.width(), whole.top - 2 * TEXT_UM, TEXT_UM * 0.7)


def style(view, source, colour, dither, width=0):
    node = lay.LayerPropertiesNode()
    node.source = f"{source[0]}/{source[1]}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = dither
    node.width = width
    view.insert_layer(view.end_layers(), node)


def mark(png, note):
    """Add a tEXt chunk after IHDR, so the file tells what made it."""
    data = Path(png).read_bytes()
    body = b"Comment\0" + note.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 4 + 4 + 13 + 4
    Path(png).write_bytes(data[:end] + chunk + data[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the dac5 floorplan picture from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    note = f"{top.name} floorplan, drawn from {Path(args.gds).name} by dac5_floorplan.py"
    annotate(layout, top, note)

    # Layers and view
    view.clear_layers()
    for _, source, colour, dither in LAYERS:
        style(view, source, colour, dither)
    style(view, OUTLINE, "#000000", 1, width=2)
    style(view, NAMES, "#000000", 1)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "2")
    view.max_hier()

    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    mark(args.png, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
