# ============================================================================
# devices.py    transistor cells from Magic's SG13G2 generators
# ============================================================================

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import kit

MODELS = {
    ("nmos", "lv"): "sg13_lv_nmos",
    ("nmos", "hv"): "sg13_hv_nmos",
    ("pmos", "lv"): "sg13_lv_pmos",
    ("pmos", "hv"): "sg13_hv_pmos",
}

MAGIC_TIMEOUT = 120


class DeviceError(RuntimeError):
    pass


def cache_dir():
    return Path(os.environ.get("POCSTEER_DEVICES", "build/devices"))


# ---------------------------------------------------------------------------
# Device cell
# ---------------------------------------------------------------------------


class Device:
    """A transistor cell read back from Magic, with its terminals by name."""

    def __init__(self, model, w, l, ng, gds, cell_name):
        self.model = model
        self.w = w
        self.l = l
        self.ng = ng
        self.gds = Path(gds)
        self.cell_name = cell_name

    def load_into(self, layout):
        """Copy the device cell into another layout and return the new cell."""
        source = db.Layout()
        source.read(str(self.gds))
        source_cell = source.cell(self.cell_name)
        target = layout.create_cell(self.cell_name)
        target.copy_tree(source_cell)

        # Magic's terminal labels stay out of the placed cell, because a label
        # such as D0 would merge with a port of the same name in extraction.
        for name in ("Metal1.text", "Metal2.text"):
            index = layout.find_layer(*kit.LAYERS[name])
            if index is not None:
                target.clear(index)
        return target

    def strips(self):
        """Centres (x, y) of the source and drain strips, left to right.

        Magic leaves the last strip of an even finger count unlabelled, so
        the strips are found from the Metal1 shapes and not from labels.
        """
        layout = db.Layout()
        layout.read(str(self.gds))
        cell = layout.cell(self.cell_name)
        region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal1"]))).merged()
        found = []
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if box.height() > box.width():
                found.append((box.center().x, box.center().y))
        return sorted(found)

    def terminals(self):
        """Label name to position in um, as Magic wrote them on Metal1."""
        layout = db.Layout()
        layout.read(str(self.gds))
        cell = layout.cell(self.cell_name)
        text_layer = layout.find_layer(*kit.LAYERS["Metal1.text"])
        found = {}
        if text_layer is None:
            return found
        for shape in cell.shapes(text_layer).each():
            if shape.is_text():
                text = shape.dtext
                found[text.string] = (text.x, text.y)
        return found


def _key(model, w, l, ng, options):
    text = json.dumps([model, round(w, 4), round(l, 4), ng, sorted(options.items())])
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def _check(model, w, l, ng):
    flavour = "hv" if "_hv_" in model else "lv"
    if model not in MODELS.values():
        raise DeviceError(f"model: {model!r} is not one of {sorted(MODELS.values())}")
    if ng < 1:
        raise DeviceError(f"fingers: {ng} is below 1")
    if l < kit.LMIN[flavour] - 1e-9:
        raise DeviceError(f"l: {l} um is below the {flavour} minimum of {kit.LMIN[flavour]} um")
    finger = w / ng
    if finger < kit.WMIN - 1e-9:
        raise DeviceError(f"w: a finger of {finger:.3f} um is below the kit minimum of {kit.WMIN} um")

    # The kit's generators leave fingers under 0.3 um without contacts unless
    # they sit on the 10 nm grid, so such widths are refused here.
    if finger < 0.3 and abs(round(finger / 0.01) * 0.01 - finger) > 1e-6:
        raise DeviceError(f"w: a finger of {finger:.4f} um under 0.3 um must be a multiple of 0.01 um")


def mos(model, w, l, ng=1, **options):
    """Make (or take from the cache) a transistor cell.

    w is the total width in um, l the length in um, ng the finger count.
    Options go to Magic's generator (topc, botc, viasrc, viadrn, viagate).
    """
    _check(model, w, l, ng)
    settings = {"topc": 1, "botc": 0, "viasrc": 0, "viadrn": 0, "viagate": 0}
    settings.update(options)
    key = _key(model, w, l, ng, settings)
    name = f"{model}_{key}"
    folder = cache_dir()
    gds = folder / f"{name}.gds"
    if not gds.exists():
        _generate(model, w, l, ng, settings, name, gds)
    return Device(model, w, l, ng, gds, name)


# ---------------------------------------------------------------------------
# Magic run
# ---------------------------------------------------------------------------


def _generate(model, w, l, ng, settings, name, gds):
    magic = shutil.which("magic")
    if magic is None:
        raise DeviceError("magic is not on PATH")
    gds.parent.mkdir(parents=True, exist_ok=True)
    finger = kit.snap(w / ng)
    options = " ".join(f"{key} {value}" for key, value in settings.items())

    with tempfile.TemporaryDirectory(prefix="pocsteer-magic-") as work:
        work = Path(work)
        script = work / "gen.tcl"
        script.write_text(
            f"load {name}_top -silent\n"
            "box 0 0 0 0\n"
            f"magic::gencell sg13g2::{model} m1 w {finger} l {l} nf {ng} m 1 guard 0 {options}\n"
            "select top cell\n"
            f"gds write {work / 'out.gds'}\n"
            "quit -noprompt\n"
        )
        run = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)],
            cwd=work, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
        )
        out = work / "out.gds"
        if run.returncode != 0 or not out.exists():
            raise DeviceError(f"magic failed for {model} w={w} l={l} ng={ng}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

        layout = db.Layout()
        layout.read(str(out))
        top = layout.cell(f"{name}_top")
        if top is None or top.bbox().empty():
            raise DeviceError(f"magic drew nothing for {model} w={w} l={l} ng={ng}")
        top.flatten(True)
        top.name = name
        _pad_metal1(layout, top)

        partial = gds.with_suffix(".part.gds")
        layout.write(str(partial), db.SaveLayoutOptions())
        partial.replace(gds)


def _pad_metal1(layout, cell):
    # Magic's gate pads on short fingers are smaller than the Metal1 minimum
    # area (M1.d), so each small pad grows along x until it meets the rule.
    layer = layout.layer(*kit.LAYERS["Metal1"])
    dbu = layout.dbu
    need = kit.RULES["M1.d"] / dbu / dbu
    shapes = cell.shapes(layer)
    for shape in list(shapes.each()):
        box = shape.bbox()
        area = box.width() * box.height()
        if area >= need:
            continue
        grow = int(-(-need // box.height())) - box.width()
        step = int(round(kit.GRID / dbu))
        grow = -(-grow // (2 * step)) * step
        shapes.insert(box.enlarged(grow, 0))
