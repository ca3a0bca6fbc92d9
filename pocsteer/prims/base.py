# ============================================================================
# base.py    primitive parameters, checks and view writing
# ============================================================================

import inspect
import math
import os
import re
import shutil
import tempfile
from dataclasses import MISSING, field, fields
from pathlib import Path

import klayout.db as db

from .. import kit

VIEWS = ("gds", "sch", "sym", "spice")
NAME_MOST = 64


class ParameterError(ValueError):
    """Bad input: names the parameter and the allowed range."""


# ---------------------------------------------------------------------------
# Parameter fields
# ---------------------------------------------------------------------------
# Lengths are held in um inside the library. The Python calls take metres
# and the command takes a suffix or um, and both convert at the edge.


def _bounded(kind, default, least, most, about, option=True):
    return field(default=default, metadata=dict(kind=kind, least=least, most=most, about=about, option=option))


def length(default, least, most, about, option=True):
    return _bounded("length", default, least, most, about, option)


def count(default, least, most, about, option=True):
    return _bounded("count", default, least, most, about, option)


def choice(default, choices, about, option=True):
    return field(default=default, metadata=dict(kind="choice", choices=tuple(choices), about=about, option=option))


def counts(least, most, about):
    return _bounded("counts", None, least, most, about)


def ratio(default, least, most, about):
    return _bounded("ratio", default, least, most, about)


def resistance(default, least, most, about):
    return _bounded("resistance", default, least, most, about)


def current(default, least, most, about):
    return _bounded("current", default, least, most, about, option=False)


def cell_name(about):
    return field(default=None, metadata=dict(kind="name", about=about, option=True))


def show(value):
    if isinstance(value, tuple):
        return ":".join(str(part) for part in value)
    return f"{value:g}" if isinstance(value, float) else repr(value) if isinstance(value, str) else str(value)


UNITS = {"length": "um", "current": "mA", "resistance": "ohm"}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def allowed(meta):
    """The allowed range of a parameter, as the messages and --help give it."""
    kind = meta["kind"]
    if kind in UNITS:
        return f"{show(meta['least'])} to {show(meta['most'])} {UNITS[kind]}"
    if kind == "count":
        return f"a whole number from {meta['least']} to {meta['most']}"
    if kind == "counts":
        return f"counts from {meta['least']} to {meta['most']}"
    if kind == "ratio":
        return f"two whole unit counts from {meta['least']} to {meta['most']}, output to input (as 32:31)"
    if kind == "choice":
        return f"one of {', '.join(meta['choices'])}"
    if kind == "array":
        return "a unit array made by prims.unit_array, or None for the default"
    return f"an identifier of at most {NAME_MOST} characters (a letter, then letters, digits or underscores)"


def check_field(name, meta, value):
    kind = meta["kind"]
    if kind in UNITS:
        unit = UNITS[kind]
        if not is_number(value) or not math.isfinite(value):
            raise ParameterError(f"{name}: {value!r} is not a finite number, it must be {allowed(meta)}")
        if not meta["least"] - 1e-9 <= value <= meta["most"] + 1e-9:
            side = "below" if value < meta["least"] else "above"
            raise ParameterError(f"{name}: {show(float(value))} {unit} is {side} the range, "
                                 f"it must be {allowed(meta)}")
    elif kind == "count":
        if not isinstance(value, int) or isinstance(value, bool):
            raise ParameterError(f"{name}: {value!r} is not whole, it must be {allowed(meta)}")
        if not meta["least"] <= value <= meta["most"]:
            side = "below" if value < meta["least"] else "above"
            raise ParameterError(f"{name}: {value} is {side} the range, it must be {allowed(meta)}")
    elif kind == "choice":
        if value not in meta["choices"]:
            raise ParameterError(f"{name}: {value!r} is not {allowed(meta)}")
    elif kind == "counts":
        if value is None:
            return
        if isinstance(value, (str, bytes)) or not isinstance(value, (list, tuple)):
            raise ParameterError(f"{name}: {value!r} is not a list of counts, it must be {allowed(meta)}")
        if not value:
            raise ParameterError(f"{name}: an empty list holds no group, it must be {allowed(meta)}")
        for entry in value:
            if not isinstance(entry, int) or isinstance(entry, bool) or not meta["least"] <= entry <= meta["most"]:
                raise ParameterError(f"{name}: {entry!r} in {list(value)} is not {allowed(meta)}")
    elif kind == "ratio":
        if (not isinstance(value, tuple) or len(value) != 2
                or not all(isinstance(part, int) and not isinstance(part, bool) for part in value)):
            raise ParameterError(f"{name}: {value!r} is not a ratio of whole unit counts, it must be {allowed(meta)}")
        if not all(meta["least"] <= part <= meta["most"] for part in value):
            raise ParameterError(f"{name}: {show(value)} is out of range, it must be {allowed(meta)}")
    elif kind == "array":
        from .unitarray import UnitArray

        if value is not None and not isinstance(value, UnitArray):
            raise ParameterError(f"{name}: {value!r} is not {allowed(meta)}")
    elif kind == "name":
        if value is None:
            return
        if not isinstance(value, str) or len(value) > NAME_MOST or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
            raise ParameterError(f"{name}: {value!r} is not {allowed(meta)}")


def read_ratio(value):
    """A ratio given as 'A:B' or as two counts, as a tuple; anything else is left for the check."""
    if isinstance(value, str):
        match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", value)
        return (int(match.group(1)), int(match.group(2))) if match else value
    if isinstance(value, list):
        return tuple(value)
    return value


def check_length(name, value, flavour):
    least = kit.LMIN[flavour]
    if value < least - 1e-9:
        raise ParameterError(f"{name}: {show(float(value))} um is below the {flavour} minimum, "
                             f"it must be at least {least} um")
    check_gate_grid(name, "a gate length", value)


def check_gate_grid(name, what, value):
    if not kit.on_gate_grid(value):
        raise ParameterError(f"{name}: {what} of {value:.4f} um is off the 10 nm grid that the device "
                             f"generators draw gates on, it must be a multiple of 0.01 um")


def check_finger(w, fingers, least, most):
    finger = w / fingers
    if not least - 1e-9 <= finger <= most + 1e-9:
        raise ParameterError(f"w: {show(float(w))} um over {fingers} fingers gives {finger:.3f} um a finger, "
                             f"it must be {show(least)} to {show(most)} um a finger")
    check_gate_grid("w", "a finger", finger)


# ---------------------------------------------------------------------------
# Primitive
# ---------------------------------------------------------------------------


class Primitive:
    """A generator: parameters in, GDS, schematic, symbol and netlist out.

    Subclasses are frozen dataclasses whose fields carry their defaults and
    allowed ranges. command names the primitive in the pocsteer command,
    function in the Python calls, and cells lists the cells that the prims
    sign-off builds, each with its parameters in um.
    """

    command = None
    function_name = None
    cells = {}
    ring_kind = None
    directions = {}

    def __post_init__(self):
        for item in fields(self):
            if "kind" in item.metadata:
                check_field(item.name, item.metadata, getattr(self, item.name))

    # -----------------------------------------------------------------------
    # Parameters
    # -----------------------------------------------------------------------

    @classmethod
    def parameters(cls):
        """The fields that a user sets, in call order."""
        return [item for item in fields(cls) if item.metadata.get("option")]

    @classmethod
    def command_parameters(cls):
        """The fields that the command sets; some are given only in Python."""
        return [item for item in cls.parameters() if item.metadata["option"] is True]

    @classmethod
    def call_signature(cls):
        items = []
        for item in cls.parameters():
            default = item.default
            if item.metadata["kind"] == "length":
                default = default * 1e-6
            items.append(inspect.Parameter(item.name, inspect.Parameter.POSITIONAL_OR_KEYWORD, default=default))
        return inspect.Signature(items)

    @classmethod
    def from_call(cls, *args, **options):
        """The primitive from a Python call, with lengths in metres."""
        bound = cls.call_signature().bind(*args, **options)
        return cls.from_metres(bound.arguments, python=True)

    @classmethod
    def from_metres(cls, values, python=False):
        """The primitive from parameter values with lengths in metres.

        python adds a hint on metres to the refusal of a length that is far
        above its range, which in a Python call is most often a length in um.
        """
        given = dict(values)
        for item in cls.parameters():
            value = given.get(item.name, MISSING)
            if value is MISSING:
                continue
            if item.metadata["kind"] == "length":
                if not is_number(value) or not math.isfinite(value):
                    raise ParameterError(f"{item.name}: {value!r} is not a finite length in metres, "
                                         f"it must be {allowed(item.metadata)}")
                given[item.name] = round(value * 1e6, 4)
                if python and value >= 1e-3 and given[item.name] > item.metadata["most"]:
                    raise ParameterError(f"{item.name}: {show(float(value))} m is above the range, it must be "
                                         f"{allowed(item.metadata)} (Python lengths are in metres, "
                                         f"so {show(float(item.metadata['most']))} um is "
                                         f"{show(item.metadata['most'] * 1e-6)})")
            elif item.metadata["kind"] == "current":
                if not is_number(value) or not math.isfinite(value):
                    raise ParameterError(f"{item.name}: {value!r} is not a finite current in amperes, "
                                         f"it must be {allowed(item.metadata)}")
                given[item.name] = round(value * 1e3, 9)
                if python and value >= 0.1 and given[item.name] > item.metadata["most"]:
                    raise ParameterError(f"{item.name}: {show(float(value))} A is above the range, it must be "
                                         f"{allowed(item.metadata)} (Python currents are in amperes, "
                                         f"so {show(float(item.metadata['most']))} mA is "
                                         f"{show(item.metadata['most'] * 1e-3)})")
            elif item.metadata["kind"] == "counts" and isinstance(value, list):
                given[item.name] = tuple(value)
            elif item.metadata["kind"] == "ratio":
                given[item.name] = read_ratio(value)
        return cls(**given)

    @classmethod
    def function(cls):
        """The Python call of this primitive, with lengths in metres."""

        def make(*args, **options):
            return cls.from_call(*args, **options)

        make.__name__ = make.__qualname__ = cls.function_name
        make.__signature__ = cls.call_signature()
        units = ("Lengths are in metres and currents in amperes."
                 if any(item.metadata["kind"] == "current" for item in cls.parameters()) else "Lengths are in metres.")
        lines = [f"{(cls.__doc__ or '').strip()} {units}", ""]
        for item in cls.parameters():
            lines.append(f"{item.name}: {item.metadata['about']}, {allowed(item.metadata)}")
        make.__doc__ = "\n".join(lines)
        return make

    # -----------------------------------------------------------------------
    # Views
    # -----------------------------------------------------------------------

    def draw(self, layout):
        raise NotImplementedError

    def schematic(self, sheet):
        """The devices of the cell; write() has placed the ports."""
        raise NotImplementedError

    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = self.draw(layout)
        return layout, top

    def sheet(self):
        """The cell's schematic, ports first, with every cell below it."""
        from ..schematic import Schematic

        sheet = Schematic(self.name)
        for port in self.ports:
            sheet.port(port, self.directions.get(port, "inout"))
        self.schematic(sheet)
        return sheet

    def write(self, folder):
        """Write every view into folder through a temporary folder beside it.

        A cell that holds other own cells writes their schematics and symbols
        beside its own, so that xschem finds them. A cell with no layout yet
        writes no GDS. Other files in the folder are kept. A run that fails
        or is stopped removes its temporary folder and any parent folder that
        it made.
        """
        from ..schematic import netlist

        sheet = self.sheet()
        folder = output_folder(folder, [cell.name for cell in sheet.cells()])
        layout, top = self.layout()
        made = make_parents(folder.parent)
        work = None
        try:
            work = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", dir=folder.parent))
            if layout is not None:
                options = db.SaveLayoutOptions()
                options.add_cell(top.cell_index())
                layout.write(str(work / f"{self.name}.gds"), options)

            paths = sheet.write(work)
            spice = netlist(paths["sch"], work / f"{self.name}.spice")

            # The netlist names the folder it was made in, so that line is
            # pointed at the final folder to keep rebuilt views equal.
            spice = Path(spice)
            spice.write_text(spice.read_text().replace(str(work), str(folder)))

            if folder.exists():
                output_folder(folder, [cell.name for cell in sheet.cells()])
                for item in work.iterdir():
                    os.replace(item, folder / item.name)
                work.rmdir()
            else:
                os.replace(work, folder)
        except OSError as error:
            _undo(work, made)
            raise ParameterError(f"output: cannot write {folder}: {error.strerror or error}, "
                                 "it must be a folder that can be made and written") from error
        except BaseException:
            _undo(work, made)
            raise
        return folder


# ---------------------------------------------------------------------------
# Output folder
# ---------------------------------------------------------------------------


def output_folder(folder, names):
    """The output folder as an absolute path, refused if the views of names cannot go there."""
    if folder is None or (isinstance(folder, str) and not folder.strip()):
        raise ParameterError("output: an empty path names no folder, it must name a folder to write the views into")
    folder = Path(os.path.abspath(folder))
    if folder.exists() and not folder.is_dir():
        raise ParameterError(f"output: {folder} is a file, it must be a folder or a path that can be made")
    if folder == folder.parent:
        raise ParameterError(f"output: {folder} is the root folder, it must be a folder below it")
    if folder.is_dir():
        for target in (folder / f"{name}.{view}" for name in names for view in VIEWS):
            if target.is_symlink() or (target.exists() and not target.is_file()):
                raise ParameterError(f"output: {target} is not a plain file, so the {target.suffix[1:]} view "
                                     "cannot replace it; "
                                     "it must be a folder whose view names are free or plain files")
    parent = folder.parent
    while not parent.exists():
        parent = parent.parent
    if not parent.is_dir():
        raise ParameterError(f"output: {parent} is a file, it must be a folder or a path that can be made")
    return folder


def make_parents(folder):
    """Make folder and its missing parents; returns those made, deepest first."""
    missing = []
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    made = []
    try:
        for path in reversed(missing):
            path.mkdir()
            made.insert(0, path)
    except OSError as error:
        _undo(None, made)
        raise ParameterError(f"output: cannot make {path}: {error.strerror or error}, "
                             "it must be a folder that can be made and written") from error
    return made


def _undo(work, made):
    if work is not None:
        shutil.rmtree(work, ignore_errors=True)
    for path in made:
        try:
            path.rmdir()
        except OSError:
            break
