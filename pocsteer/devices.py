# ============================================================================
# devices.py    device cells from Magic or the SG13_dev PCells
# ============================================================================

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
import warnings
from pathlib import Path

import klayout.db as db

from . import kit

MODELS = {
    ("nmos", "lv"): "sg13_lv_nmos",
    ("nmos", "hv"): "sg13_hv_nmos",
    ("pmos", "lv"): "sg13_lv_pmos",
    ("pmos", "hv"): "sg13_hv_pmos",
}

PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_pmos": "pmosHV",
}

# Layers kept from a PCell. Its pin, TEXT, HeatTrans and Substrate shapes are
# annotations that Magic does not write, so they are left out.
PCELL_LAYERS = ["Activ", "GatPoly", "Cont", "nSD", "Metal1", "pSD", "NWell", "ThickGateOx"]
RESISTOR_LAYERS = ["GatPoly", "Cont", "Metal1", "pSD", "SalBlock", "RPPD", "EXTBlock"]

RESISTORS = {"rppd": "rppd"}

# Magic grows a resistor body from its centre on the 5 nm grid, so its width
# and length must be whole multiples of 10 nm to be drawn as asked.
BODY_STEP = 0.01

MAGIC_TIMEOUT   = 120
KLAYOUT_TIMEOUT = 120
PCELL_SCRIPT    = Path(__file__).with_name("pcell_device.py")


class DeviceError(RuntimeError):
    pass


def cache_dir():
    """The device cache: POCSTEER_DEVICES, else pocsteer/devices in the user's cache folder."""
    named = os.environ.get("POCSTEER_DEVICES")
    if named:
        return Path(named).absolute()
    base = os.environ.get("XDG_CACHE_HOME") or str(Path.home() / ".cache")
    return Path(base).absolute() / "pocsteer" / "devices"


# ---------------------------------------------------------------------------
# Device cell
# ---------------------------------------------------------------------------


class Device:
    """A transistor or resistor cell read back from its GDS, with its terminals.

    source names the generator that drew the cell: "magic" for Magic's
    sg13g2 device generator, "pcell" for the kit's SG13_dev PCell. A PCell
    device has no gate contact, no gate pad and no labels, so its gates end
    in bare GatPoly and terminals() refuses it. Its source and drain strips
    are found by strips() as for a Magic device.
    """

    def __init__(self, model, w, l, ng, gds, cell_name, source="magic"):
        self.model = model
        self.w = w
        self.l = l
        self.ng = ng
        self.gds = Path(gds)
        self.cell_name = cell_name
        self.source = source

    def load_into(self, layout):
        """Copy the device cell into another layout and return the new cell.

        A layout that holds the cell already gets that cell back, so the
        primitives of a block, drawn into one layout, share each device. The
        cell's name is a key of every parameter of the device.
        """
        if layout.has_cell(self.cell_name):
            return layout.cell(self.cell_name)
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
        def region(name):
            return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()

        # A strip is Metal1 over a contact on diffusion, away from the gates
        diffusion = region("Activ") - region("GatPoly")
        contacts = region("Cont") & diffusion
        found = []
        for polygon in region("Metal1").interacting(contacts).each():
            box = polygon.bbox().to_dtype(layout.dbu)
            found.append((box.center().x, box.center().y))
        return sorted(found)

    def terminals(self):
        """Terminal name to position in um.

        A Magic device is read from the labels that Magic wrote on Metal1.
        A cell without labels gives its gate pads, found as Metal1 over a
        contact on GatPoly outside Activ and named G, or G0, G1 and so on
        from the left. A cell with neither has no terminal to wire to.
        """
        layout = db.Layout()
        layout.read(str(self.gds))
        cell = layout.cell(self.cell_name)
        text_layer = layout.find_layer(*kit.LAYERS["Metal1.text"])
        found = {}
        if text_layer is not None:
            for shape in cell.shapes(text_layer).each():
                if shape.is_text():
                    text = shape.dtext
                    found[text.string] = (text.x, text.y)
        if found:
            return found

        pads = _gate_pads(layout, cell)
        if not pads:
            raise DeviceError(f"{self.cell_name} ({self.source}) has no gate pad on Metal1, "
                              "its gates must be contacted by the caller")
        if len(pads) == 1:
            return {"G": pads[0]}
        return {f"G{index}": xy for index, xy in enumerate(pads)}

    def heads(self):
        """The contacted ends of a resistor, bottom first, as (Metal1 box, cuts).

        cuts counts contacts, a bar contact as the squares that its length
        would hold, so that the current rating of either generator's heads
        can be checked.
        """
        layout = db.Layout()
        layout.read(str(self.gds))
        cell = layout.cell(self.cell_name)
        contacts = _region(layout, cell, "Cont") & _region(layout, cell, "GatPoly")
        pitch = kit.RULES["Cnt.a"] + kit.RULES["Cnt.b"]
        found = []
        for polygon in _region(layout, cell, "Metal1").interacting(contacts).each():
            cuts = 0
            for cut in (contacts & db.Region(polygon)).each():
                box = cut.bbox().to_dtype(layout.dbu)
                cuts += max(1, int((max(box.width(), box.height()) + kit.RULES["Cnt.b"]) / pitch + 1e-6))
            found.append((polygon.bbox().to_dtype(layout.dbu), cuts))
        return sorted(found, key=lambda head: head[0].bottom)


def _region(layout, cell, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _gate_pads(layout, cell):
    # Pads are told apart by their GatPoly finger, because padded Metal1 pads
    # on short gates touch their neighbours.
    poly = _region(layout, cell, "GatPoly")
    contacts = ((_region(layout, cell, "Cont") & poly) - _region(layout, cell, "Activ")) & _region(layout, cell, "Metal1")
    pads = []
    for finger in poly.interacting(contacts).each():
        centre = (contacts & db.Region(finger)).bbox().to_dtype(layout.dbu).center()
        pads.append((centre.x, centre.y))
    return sorted(pads)


def _key(source, model, w, l, ng, options):
    # The kit's folder is part of the key, because the cache outlives a project
    # and a user may have more than one copy of the kit.
    text = json.dumps([source, model, round(w, 4), round(l, 4), ng, sorted(options.items()), str(kit.pdk_root())])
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
    if not (kit.on_gate_grid(finger) and kit.on_gate_grid(l)):
        raise DeviceError(f"w, l: a finger of {finger:.4f} um by {l:.4f} um is off the 10 nm gate grid")


def mos(model, w, l, ng=1, **options):
    """Make (or take from the cache) a transistor cell.

    w is the total width in um, l the length in um, ng the finger count.
    Options go to Magic's generator (topc, botc, viasrc, viadrn, viagate).

    Where Magic is missing, fails or draws nothing, the cell comes from the
    kit's SG13_dev PCell and a RuntimeWarning names the Magic failure. The
    PCell takes none of the options and draws no gate contact, so the
    returned Device has source "pcell" and terminals() refuses it.
    """
    _check(model, w, l, ng)
    settings = {"topc": 1, "botc": 0, "viasrc": 0, "viadrn": 0, "viagate": 0}
    settings.update(options)
    return _made(model, w, l, ng, settings, f"{model} w={w} l={l} ng={ng}",
                 lambda name, gds: _generate(model, w, l, ng, settings, name, gds),
                 lambda name, gds: _generate_pcell(model, w, l, ng, name, gds))


def resistor(model, w, l):
    """Make (or take from the cache) one straight resistor of w by l um.

    Magic draws it with a row of plain contacts at each end, no bends, no
    guard ring and no vias. Where Magic fails, the kit's SG13_dev PCell draws
    it, with a bar contact at each end, and a RuntimeWarning names the Magic
    failure. Either way EXTBlock is added over the device (Rppd.d), since
    Magic writes none.
    """
    _check_resistor(model, w, l)
    settings = {"m": 1, "nx": 1, "guard": 0, "bar": 0, "vias": 0, "doports": 0}
    what = f"{model} w={w} l={l}"

    def magic(name, gds):
        options = " ".join(f"{key} {value}" for key, value in settings.items())
        layout, top = _run_magic(f"magic::gencell sg13g2::{model} r1 w {w} l {l} {options}", name, what)
        _check_body(layout, top, w, l, what)
        _add_extension_block(layout, top)
        _store(layout, gds)

    def pcell(name, gds):
        source, top = _run_pcell(RESISTORS[model], f"w={w}u l={l}u b=0", what)
        layout, cell = _pcell_layers(source, top, name, RESISTOR_LAYERS)
        _check_body(layout, cell, w, l, what)
        _add_extension_block(layout, cell)
        _store(layout, gds)

    return _made(model, w, l, 1, settings, what, magic, pcell)


def _made(model, w, l, ng, settings, what, magic, pcell):
    """A cached device cell from Magic, or else from the SG13_dev PCell with a warning."""
    folder = cache_dir()

    # Magic first
    name = f"{model}_{_key('magic', model, w, l, ng, settings)}"
    gds = folder / f"{name}.gds"
    try:
        if not gds.exists():
            magic(name, gds)
        return Device(model, w, l, ng, gds, name, "magic")
    except DeviceError as error:
        magic_failure = error

    # SG13_dev PCell
    name = f"{model}_{_key('pcell', model, w, l, ng, {})}"
    gds = folder / f"{name}.gds"
    if not gds.exists():
        try:
            pcell(name, gds)
        except DeviceError as pcell_failure:
            raise DeviceError(f"no generator made {what}\n"
                              f"magic: {magic_failure}\n"
                              f"klayout SG13_dev PCell: {pcell_failure}") from pcell_failure
    warnings.warn(f"{name} comes from the SG13_dev PCell, because {magic_failure}", RuntimeWarning, stacklevel=3)
    return Device(model, w, l, ng, gds, name, "pcell")


def _check_resistor(model, w, l):
    if model not in RESISTORS:
        raise DeviceError(f"model: {model!r} is not one of {sorted(RESISTORS)}")
    if w < kit.RULES["Rppd.a"] - 1e-9:
        raise DeviceError(f"w: {w} um is below the {model} minimum of {kit.RULES['Rppd.a']} um (Rppd.a)")
    if l < kit.RULES["Rppd.e"] - 1e-9:
        raise DeviceError(f"l: {l} um is below the {model} minimum of {kit.RULES['Rppd.e']} um (Rppd.e)")
    for name, value in (("w", w), ("l", l)):
        if abs(round(value / BODY_STEP) * BODY_STEP - value) > 1e-6:
            raise DeviceError(f"{name}: {value} um must be a multiple of {BODY_STEP} um")


def _check_body(layout, cell, w, l, what):
    # The body is drawn on the resistor layer alone, and GatPoly forms the ends
    body = _region(layout, cell, "RPPD")
    drawn = body.bbox().to_dtype(layout.dbu)
    if body.count() != 1 or abs(drawn.width() - w) > 1e-6 or abs(drawn.height() - l) > 1e-6:
        raise DeviceError(f"the generator drew a body of {drawn.width():.3f} um by {drawn.height():.3f} um "
                          f"for {what}")


def _add_extension_block(layout, cell):
    # EXTBlock covers the ends and the body by Rppd.d and the silicide block
    # as well, as the PCell draws it.
    grow = int(round(kit.RULES["Rppd.d"] / layout.dbu))
    poly = _region(layout, cell, "GatPoly") + _region(layout, cell, "RPPD")
    cover = poly.sized(grow) + _region(layout, cell, "SalBlock")
    cell.shapes(layout.layer(*kit.LAYERS["EXTBlock"])).insert(cover.bbox())


# ---------------------------------------------------------------------------
# Magic run
# ---------------------------------------------------------------------------


def _generate(model, w, l, ng, settings, name, gds):
    finger = kit.snap(w / ng)
    options = " ".join(f"{key} {value}" for key, value in settings.items())
    gencell = f"magic::gencell sg13g2::{model} m1 w {finger} l {l} nf {ng} m 1 guard 0 {options}"
    layout, top = _run_magic(gencell, name, f"{model} w={w} l={l} ng={ng}")
    _pad_metal1(layout, top)
    _store(layout, gds)


def _run_magic(gencell, name, what):
    """One gencell line in Magic batch mode; the layout and its flat top cell."""
    magic = shutil.which("magic")
    if magic is None:
        raise DeviceError("magic is not on PATH")

    with tempfile.TemporaryDirectory(prefix="pocsteer-magic-") as work:
        work = Path(work)
        script = work / "gen.tcl"
        script.write_text(
            f"load {name}_top -silent\n"
            "box 0 0 0 0\n"
            f"{gencell}\n"
            "select top cell\n"
            f"gds write {work / 'out.gds'}\n"
            "quit -noprompt\n"
        )
        try:
            run = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)],
                cwd=work, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
            )
        except (OSError, subprocess.TimeoutExpired, kit.KitError) as error:
            raise DeviceError(f"magic failed for {what}: {error}") from error
        out = work / "out.gds"
        if run.returncode != 0 or not out.exists():
            raise DeviceError(f"magic failed for {what}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

        layout = _read(out, f"magic for {what}")
        top = layout.cell(f"{name}_top")
        if top is None or top.bbox().empty():
            raise DeviceError(f"magic drew nothing for {what}")
        top.flatten(True)
        top.name = name
    return layout, top


def _store(layout, gds):
    # Each process writes its own partial file and renames it, so two builds
    # that make the same device at once never mix their output.
    gds.parent.mkdir(parents=True, exist_ok=True)
    partial = gds.with_name(f".{gds.stem}.{os.getpid()}.part.gds")
    try:
        layout.write(str(partial), db.SaveLayoutOptions())
        partial.replace(gds)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def _read(path, writer):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeviceError(f"{writer} wrote an unreadable GDS: {error}") from error
    return layout


def _pad_metal1(layout, cell, axis="x"):
    # Gate pads and short strips can be smaller than the Metal1 minimum area
    # (M1.d), so each small shape grows along the axis until it meets the
    # rule. Magic's gate pads grow along x.
    _grow_to_area(layout, cell, "Metal1", kit.RULES["M1.d"], axis)


SPACE = {"Metal1": kit.RULES["M1.b"], "GatPoly": kit.RULES["Gat.b"]}


def _grow_to_area(layout, cell, name, area, axis):
    # A small shape grows along the given axis, or along the other one where
    # that would bring it too close to a neighbour, so that short strips of
    # one device never merge into a source-drain short.
    layer = layout.layer(*kit.LAYERS[name])
    dbu = layout.dbu
    need = area / dbu / dbu
    step = int(round(kit.GRID / dbu))
    space = int(round(SPACE[name] / dbu))
    shapes = cell.shapes(layer)
    for shape in list(shapes.each()):
        box = shape.bbox()
        if box.width() * box.height() >= need:
            continue
        others = db.Region(shapes) - db.Region(box)
        grow_x = -(-(int(-(-need // box.height())) - box.width()) // step) * step
        grow_y = -(-(int(-(-need // box.width())) - box.height()) // step) * step
        half_x = -(-grow_x // (2 * step)) * step
        half_y = -(-grow_y // (2 * step)) * step
        both_x = db.Box(box.left - half_x, box.bottom, box.right + half_x, box.top)
        both_y = db.Box(box.left, box.bottom - half_y, box.right, box.top + half_y)
        one_sided = [db.Box(box.left, box.bottom, box.right, box.top + grow_y),
                     db.Box(box.left, box.bottom - grow_y, box.right, box.top),
                     db.Box(box.left, box.bottom, box.right + grow_x, box.top),
                     db.Box(box.left - grow_x, box.bottom, box.right, box.top)]
        candidates = ([both_x, both_y] if axis == "x" else [both_y, both_x]) + one_sided
        touching = others.interacting(db.Region(box))
        for grown in candidates:
            near = others.interacting(db.Region(grown.enlarged(space - 1, space - 1))) - touching
            if near.is_empty():
                shapes.insert(grown)
                break
        else:
            raise DeviceError(f"{name}: a shape at {box.to_dtype(dbu)} cannot grow to the minimum area without "
                              f"coming within {SPACE[name]} um of a neighbour")


# ---------------------------------------------------------------------------
# SG13_dev PCell run
# ---------------------------------------------------------------------------


def _generate_pcell(model, w, l, ng, name, gds):
    finger = kit.snap(w / ng)
    length = kit.snap(l)
    source, top = _run_pcell(PCELLS[model], f"w={round(finger * ng, 4)}u l={length}u ng={ng}",
                             f"{model} w={w} l={l} ng={ng}")
    layout, cell = _pcell_layers(source, top, name, PCELL_LAYERS)

    _check_pcell(layout, cell, model, finger, length, ng)
    _cover_thick_oxide(layout, cell, model)

    # The PCell draws no gate pad, so every small Metal1 shape is a source or
    # drain strip and grows along y, where nothing else is drawn.
    _pad_metal1(layout, cell, axis="y")

    # Gate poly on a finger under 0.3 um is below the GatPoly minimum area
    # (Gat.e), so it grows along the finger, away from Activ.
    _grow_to_area(layout, cell, "GatPoly", kit.RULES["Gat.e"], "y")

    _store(layout, gds)


def _run_pcell(pcell, params, what):
    """One SG13_dev PCell drawn by klayout -zz; the layout and its flat top cell."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DeviceError("klayout is not on PATH")
    try:
        klayout_path = kit.klayout_path()
    except kit.KitError as error:
        raise DeviceError(str(error)) from error

    with tempfile.TemporaryDirectory(prefix="pocsteer-pcell-") as work:
        work = Path(work)
        out = work / "out.gds"

        # KLAYOUT_HOME points at the scratch folder to keep a user's own
        # macros and settings out of the run.
        environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path), KLAYOUT_HOME=str(work))
        command = [klayout, "-zz", "-r", str(PCELL_SCRIPT),
                   "-rd", f"pcell={pcell}",
                   "-rd", f"params={params}",
                   "-rd", f"out={out}"]
        try:
            run = subprocess.run(command, cwd=work, env=environment, capture_output=True,
                                 text=True, timeout=KLAYOUT_TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise DeviceError(f"klayout failed for {what}: {error}") from error
        if run.returncode != 0 or not out.exists():
            raise DeviceError(f"klayout failed for {what}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

        source = _read(out, f"klayout for {what}")
        top = source.cell("device")
        if top is None or top.bbox().empty():
            raise DeviceError(f"the SG13_dev PCell drew nothing for {what}")
    return source, top


def _pcell_layers(source, top, name, kept):
    """A new layout whose one cell holds the merged kept layers of top."""
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(name)
    for layer_name in kept:
        index = source.find_layer(*kit.LAYERS[layer_name])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            cell.shapes(layout.layer(*kit.LAYERS[layer_name])).insert(region)
    return layout, cell


def _check_pcell(layout, cell, model, finger, length, ng):
    # The PCells clamp a size under their own minimum without an error, so
    # every gate is measured against the request.
    dbu = layout.dbu
    activ = _region(layout, cell, "Activ")
    gates = _region(layout, cell, "GatPoly") & activ
    if gates.count() != ng:
        raise DeviceError(f"the SG13_dev PCell drew {gates.count()} gates for {model}, not {ng}")
    for gate in gates.each():
        box = gate.bbox()
        if box.width() != round(length / dbu) or box.height() != round(finger / dbu):
            drawn = box.to_dtype(dbu)
            raise DeviceError(f"the SG13_dev PCell drew a {model} gate of w={drawn.height():.3f} l={drawn.width():.3f} um, "
                              f"not w={finger} l={length} um")

    # A strip without contacts is the PCell's failure on an off-grid finger
    contacts = _region(layout, cell, "Cont") & activ
    strips = _region(layout, cell, "Metal1").interacting(contacts).count()
    if strips != ng + 1:
        raise DeviceError(f"the SG13_dev PCell contacted {strips} of the {ng + 1} strips of {model}")


def _cover_thick_oxide(layout, cell, model):
    # A device wholly outside ThickGateOx is a legal thin device that LVS
    # refuses as an hv device, so ThickGateOx is added where Activ lacks it.
    if "_hv_" not in model:
        return
    activ = _region(layout, cell, "Activ")
    if (activ - _region(layout, cell, "ThickGateOx")).is_empty():
        return
    margin = int(round(kit.MARGINS["TGO.c"] / layout.dbu))
    cell.shapes(layout.layer(*kit.LAYERS["ThickGateOx"])).insert(activ.bbox().enlarged(margin, margin))
