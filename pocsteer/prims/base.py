# ============================================================================
# base.py    shared primitive behaviour: checks and view writing
# ============================================================================

import os
import re
import shutil
import tempfile
from pathlib import Path

import klayout.db as db

from .. import kit


class ParameterError(ValueError):
    """Bad input: names the parameter and the allowed range."""


def check_positive(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name}: {value!r} must be a whole number of {least} or more")
    if value < least:
        raise ParameterError(f"{name}: {value} is below {least}, it must be a whole number of {least} or more")


def check_finger(w, fingers):
    finger = w / fingers
    if finger < kit.WMIN - 1e-9:
        raise ParameterError(f"w: {w} um over {fingers} fingers gives {finger:.3f} um a finger, below {kit.WMIN} um")
    if not kit.contacted(finger):
        raise ParameterError(f"w: a finger of {finger:.4f} um under 0.3 um must be a multiple of 0.01 um")


def check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ParameterError(f"name: {name!r} is not an identifier (a letter, then letters, digits or underscores)")


def check_length(name, value, flavour):
    least = kit.LMIN[flavour]
    if value < least - 1e-9:
        raise ParameterError(f"{name}: {value} um is below the {flavour} minimum of {least} um")


class Primitive:
    """A generator: parameters in, GDS, schematic, symbol and netlist out."""

    def draw(self, layout):
        raise NotImplementedError

    def schematic(self, sheet):
        raise NotImplementedError

    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = self.draw(layout)
        return layout, top

    def write(self, folder):
        """Write every view into folder through a temporary folder."""
        from ..schematic import Schematic, netlist

        folder = Path(folder)
        layout, top = self.layout()
        folder.parent.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", dir=folder.parent))
        try:
            options = db.SaveLayoutOptions()
            options.add_cell(top.cell_index())
            layout.write(str(work / f"{self.name}.gds"), options)

            sheet = Schematic(self.name)
            self.schematic(sheet)
            paths = sheet.write(work)
            spice = netlist(paths["sch"], work / f"{self.name}.spice")

            # The netlist names the folder it was made in, so that line is
            # pointed at the final folder to keep rebuilt views equal.
            spice = Path(spice)
            spice.write_text(spice.read_text().replace(str(work), str(folder)))

            if folder.exists():
                for item in work.iterdir():
                    target = folder / item.name
                    if target.is_dir():
                        shutil.rmtree(target)
                    os.replace(item, target)
                shutil.rmtree(work)
            else:
                os.replace(work, folder)
        except BaseException:
            shutil.rmtree(work, ignore_errors=True)
            raise
        return folder
