# ============================================================================
# schematic.py    xschem schematic, symbol and netlist of a cell
# ============================================================================

import functools
import os
import re
import subprocess
import tempfile
from pathlib import Path

from pocsteer import kit

HEADER     = "v {xschem version=3.4.7 file_version=1.2}"
PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
PITCH      = 160
COLUMNS    = 6
NAME       = re.compile(r"[A-Za-z_]\w*")
NET        = re.compile(r"[^\s{}\"\\=]+")
INSTANCE   = r"^C \{(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)\}$"


class SchematicError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Kit symbols
# ---------------------------------------------------------------------------


@functools.lru_cache(maxsize=None)
def kit_symbol(model):
    """Type, pin centres and template keys of a symbol in the kit's sg13g2_pr."""
    path = kit.tech_dir() / "xschem" / "sg13g2_pr" / f"{model}.sym"
    if not NAME.fullmatch(model) or not path.is_file():
        return None
    text = path.read_text()
    kind = re.search(r"^K \{type=(\w+)", text, re.M)
    template = re.search(r'template="(.*?)(?<!\\)"', text, re.S)
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M)
    return {"type": kind.group(1) if kind else "",
            "pins": [(pin, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
                     for x1, y1, x2, y2, pin in boxes],
            "keys": set(re.findall(r"^(\w+)=", template.group(1), re.M)) if template else set()}


def length(value, unit):
    """A length in um as text, rounded to 1 nm."""
    nanometres = round(float(value) * 1e3)
    if nanometres <= 0:
        raise SchematicError(f"length {value!r} must be positive")
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".") + unit


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------


class Schematic:
    def __init__(self, name):
        if not NAME.fullmatch(name):
            raise SchematicError(f"cell name {name!r} is not a plain identifier")
        self.name, self.ports, self.devices, self.instances = name, [], [], []

    def port(self, name, direction="inout"):
        if direction not in PIN_SYMBOL:
            raise SchematicError(f"{self.name}: port {name}: direction={direction!r}, use in, out or inout")
        self._check_net("port", name)
        if name in (port for port, _ in self.ports):
            raise SchematicError(f"{self.name}: port {name} is given twice")
        self.ports.append((name, direction))

    def mos(self, name, model, d, g, s, b, w, l, ng=1):
        symbol = kit_symbol(model)
        if symbol is None or symbol["type"] not in ("nmos", "pmos"):
            raise SchematicError(f"{self.name}: {name}: model={model!r} is no MOS symbol of {kit.NAME}")
        if type(ng) is not int or ng < 1:
            raise SchematicError(f"{self.name}: {name}: ng={ng!r} must be 1 or more")
        params = {"l": length(l, "u"), "w": length(w, "u"), "ng": ng, "m": 1,
                  "model": model, "spiceprefix": "X"}
        self._add(name, model, {"D": d, "G": g, "S": s, "B": b}, params)

    def resistor(self, name, model, a, b, w, l, segments=1, **extra):
        symbol = kit_symbol(model)
        if symbol is None or symbol["type"] != "res":
            raise SchematicError(f"{self.name}: {name}: model={model!r} is no resistor symbol of {kit.NAME}")
        if type(segments) is not int or segments < 1:
            raise SchematicError(f"{self.name}: {name}: segments={segments!r} must be 1 or more")
        if str(extra.pop("m", 1)) != "1":
            raise SchematicError(f"{self.name}: {name}: m must be 1, repeat the instance instead")
        unknown = set(extra) - (symbol["keys"] - {"name", "w", "l", "b", "model", "spiceprefix"})
        if unknown:
            raise SchematicError(f"{self.name}: {name}: {model} has no parameter "
                                 f"{', '.join(sorted(unknown))}")
        for key, value in extra.items():
            self._check_net(key, str(value))

        # Each segment is l long, and b counts the bends that join them
        params = {"w": length(w, "e-6"), "l": length(l, "e-6"), "model": model,
                  **{key: str(value) for key, value in extra.items()},
                  "spiceprefix": "X", "b": segments - 1, "m": 1}
        self._add(name, model, {"P": a, "M": b}, params)

    def instance(self, name, cell, nets):
        """An instance of another cell of this writer, its ports joined to nets by name."""
        if not isinstance(cell, Schematic):
            raise SchematicError(f"{self.name}: {name}: {cell!r} is no cell of the schematic writer")
        if cell.name == self.name:
            raise SchematicError(f"{self.name}: {name}: a cell cannot hold itself")
        ports = [port for port, _ in cell.ports]
        missing = [port for port in ports if port not in nets]
        unknown = sorted(set(nets) - set(ports))
        if missing or unknown:
            raise SchematicError(f"{self.name}: {name}: {cell.name} ports {', '.join(missing)} not joined"
                                 if missing else f"{self.name}: {name}: {cell.name} has no port {', '.join(unknown)}")
        if not re.fullmatch(r"[xX]\w*", name):
            raise SchematicError(f"{self.name}: instance name {name!r} must start with x")
        self._add(name, cell.name, dict(nets), None)
        self.instances.append(cell)

    def _check_net(self, what, net):
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise SchematicError(f"{self.name}: {what} {net!r} is not a plain net name")

    def _add(self, name, model, nets, params):
        if not NAME.fullmatch(name):
            raise SchematicError(f"{self.name}: device name {name!r} is not a plain identifier")
        if name.lower() in (device[0].lower() for device in self.devices):
            raise SchematicError(f"{self.name}: device {name} is given twice")
        for pin, net in nets.items():
            self._check_net(f"{name} pin {pin}", net)
        self.devices.append((name, model, nets, params))

    def write(self, folder):
        """Write the schematic and symbol of this cell and of every cell below it."""
        cells = self.cells()
        for cell in cells:
            if not cell.ports:
                raise SchematicError(f"{cell.name}: a cell needs at least one port")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (folder / f"{cell.name}.sch").write_text(cell._schematic_text())
            (folder / f"{cell.name}.sym").write_text(cell._symbol_text())
        return {"sch": folder / f"{self.name}.sch", "sym": folder / f"{self.name}.sym"}

    def _schematic_text(self):
        lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
        labels = 0

        # Ports in a column left of the devices
        for index, (port, direction) in enumerate(self.ports):
            labels += 1
            lines.append(f"C {{{PIN_SYMBOL[direction]}}} {-PITCH} {40 * index} 0 0 "
                         f"{{name=p{labels} lab={port}}}")

        # Devices on a grid, a net label on each pin
        # Own cells go on a wider grid below the devices, by their symbol in
        # the same folder and with no m.
        kit_devices = [device for device in self.devices if device[3] is not None]
        below = PITCH * (len(kit_devices) // COLUMNS + 2)
        placed = {"kit": 0, "own": 0}
        for name, model, nets, params in self.devices:
            if params is None:
                index = placed["own"]
                x, y = 2 * PITCH * (index % COLUMNS), below + 3 * PITCH * (index // COLUMNS)
                lines.append(f"C {{{model}.sym}} {x} {y} 0 0 {{name={name}}}")
                pins = self._cell(model).pins()
                placed["own"] += 1
            else:
                index = placed["kit"]
                x, y = PITCH * (index % COLUMNS), PITCH * (index // COLUMNS)
                body = "\n".join(f"{key}={value}" for key, value in params.items())
                lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n{body}\n}}")
                pins = kit_symbol(model)["pins"]
                placed["kit"] += 1
            for pin, pin_x, pin_y in pins:
                labels += 1
                flip = 1 if pin_x >= 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {flip} "
                             f"{{name=p{labels} sig_type=std_logic lab={nets[pin]}}}")
        return "\n".join(lines) + "\n"

    def _cell(self, name):
        return next(cell for cell in self.instances if cell.name == name)

    def cells(self):
        """This cell and every cell below it, each once, this one first."""
        found = {self.name: self}
        for cell in self.instances:
            for inner in cell.cells():
                if found.setdefault(inner.name, inner) is not inner:
                    raise SchematicError(f"{self.name}: two different cells are named {inner.name}")
        return list(found.values())

    def pins(self):
        """Symbol pins as (port, x, y), in port order."""
        return [(port, 80 * side, y) for port, _, side, y in self._pin_places()]

    def _pin_places(self):
        rows, places = {-1: 0, 1: 0}, []
        for port, direction in self.ports:
            side = -1 if direction == "in" else 1
            rows[side] += 1
            places.append((port, direction, side, 20 * rows[side]))
        return places

    def _symbol_text(self):
        rows, pins = {-1: 0, 1: 0}, []

        # Pins in port order, which xschem takes for the .subckt line
        for port, direction, side, y in self._pin_places():
            rows[side] += 1
            pins += [f"L 7 {60 * side} {y} {80 * side} {y} {{}}",
                     f"B 5 {80 * side - 2.5} {y - 2.5} {80 * side + 2.5} {y + 2.5} "
                     f"{{name={port} dir={direction}}}",
                     f"T {{{port}}} {55 * side} {y - 4} 0 {int(side > 0)} 0.2 0.2 {{}}"]

        height = 20 * max(rows.values()) + 20
        return "\n".join([
            HEADER, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
            "V {}", "S {}", "E {}",
            "L 4 -60 0 60 0 {}", f"L 4 -60 {height} 60 {height} {{}}",
            f"L 4 -60 0 -60 {height} {{}}", f"L 4 60 0 60 {height} {{}}",
            f"T {{@symname}} -55 {height + 5} 0 0 0.3 0.3 {{}}", "T {@name} -55 -20 0 0 0.2 0.2 {}",
            *pins]) + "\n"


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------


def netlist(sch_path, out_path, env=None):
    sch = Path(sch_path).resolve()
    if not sch.is_file():
        raise SchematicError(f"netlist: schematic {sch} is missing")
    if not sch.read_text(errors="replace").startswith("v {xschem"):
        raise SchematicError(f"netlist: {sch} is no xschem schematic")
    out = Path(out_path).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)

    # The kit's xschemrc builds its library path from PDK, which the shell
    # may set to another kit, and reads PWD, so both are set here. xschem can
    # exit 1 with no netlist when $HOME/.xschem is missing or when many runs
    # start in the same second, so the folder is made and undo stays in memory.
    run_env = dict(os.environ if env is None else env)
    run_env.setdefault("PDK_ROOT", str(kit.pdk_root()))
    run_env.update(PDK=kit.NAME, PWD=str(out.parent))

    # xschem 3.4.7 names the option top_is_subckt. Its lvs_netlist would
    # switch to the kit's lvs_format, which writes M devices where Magic's
    # extraction writes subcircuit calls.
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(out.parent), "-N", out.name, str(sch)]
    with tempfile.TemporaryDirectory(prefix="xschem-home-") as spare:
        run_env["HOME"] = run_env.get("HOME") or spare
        (Path(run_env["HOME"]) / ".xschem").mkdir(parents=True, exist_ok=True)
        try:
            result = subprocess.run(command, env=run_env, cwd=out.parent, capture_output=True,
                                    text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SchematicError(f"netlist: xschem did not run: {error}") from error
    if result.returncode != 0:
        raise SchematicError(f"netlist: xschem exited {result.returncode} on {sch}\n"
                             f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if not out.is_file():
        raise SchematicError(f"netlist: xschem wrote no {out}")

    kept, block = trim_netlist(out.read_text(), sch.stem, out)
    out.write_text("\n".join(kept) + "\n")
    check_netlist(sch, block)
    check_cells(sch, "\n".join(kept), out)
    return out


def check_cells(sch, text, where):
    """Check every own cell below sch against its schematic in the same folder."""
    waiting, checked = [sch], {sch.stem}
    while waiting:
        for name, _ in re.findall(INSTANCE, waiting.pop().read_text(), re.M):
            if name not in checked:
                checked.add(name)
                inner = sch.with_name(f"{name}.sch")
                check_netlist(inner, trim_netlist(text, name, where)[1])
                waiting.append(inner)


def trim_netlist(text, name, where):
    """Comments and .subckt blocks of a netlist, and the block of the cell."""

    # xschem ends a plain netlist with .end and may put code blocks at top
    # level, outside every cell. Only comments and .subckt blocks are kept,
    # so the file holds subcircuits and nothing that runs.
    kept, blocks, block = [], [], None
    for line in re.sub(r"\n\+[ \t]*", " ", text).splitlines():
        word = (line.split() or [""])[0].lower()
        if word == ".subckt" and block is None:
            block = []
        if block is not None:
            block.append(line)
            if word == ".ends":
                blocks.append(block)
                kept += block
                block = None
        elif line.startswith("*"):
            kept.append(line)

    cells = [block for block in blocks if block[0].split()[1:2] == [name]]
    if block is not None or len(cells) != 1:
        raise SchematicError(f"netlist: {where} holds no single .subckt {name} ... .ends block")
    return kept, cells[0]


def check_netlist(sch, block):
    """Compare the .subckt block with the ports and kit devices of the .sch."""
    text = sch.read_text()
    header = block[0].split()
    ports = re.findall(r"^C \{(?:devices/)?i?o?pin\.sym\} .*?\blab=(\S+?)\}", text, re.M)
    symbol = sch.with_suffix(".sym")
    order = re.findall(r"^B 5 .*?\{name=(\S+)", symbol.read_text(), re.M) if symbol.is_file() else ports
    if not ports or header[2:] != order or sorted(order) != sorted(ports):
        raise SchematicError(f"netlist: .subckt ports {header[2:]} differ from the pins {order}")

    devices = {line.split()[0]: line.split() for line in block[1:] if line.strip() and line[:1] not in "*."}

    # Own cells: the instance names its cell last, with one node a port
    for cell, name in re.findall(INSTANCE, text, re.M):
        inner = sch.with_name(f"{cell}.sym")
        pins = re.findall(r"^B 5 .*?\{name=(\S+)", inner.read_text(), re.M) if inner.is_file() else []
        tokens = devices.get(name)
        if not pins or tokens is None or tokens[-1] != cell or len(tokens) != len(pins) + 2:
            raise SchematicError(f"netlist: instance {name} of {cell} ({len(pins)} ports) "
                                 f"is missing or differs in the netlist: {' '.join(tokens or [])}")
    instances = re.findall(r"^C \{sg13g2_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{(.*?)\}", text, re.M | re.S)
    for model, body in instances:
        params = dict(re.findall(r"(\w+)=(\S+)", body))
        params.setdefault("name", "?")
        tokens = devices.get(params.get("spiceprefix", "") + params["name"])
        wanted = [f"{key}={params[key]}" for key in ("w", "l", "ng", "m", "b") if key in params]
        if tokens is None or model not in tokens or not set(wanted) <= set(tokens):
            raise SchematicError(f"netlist: {params['name']} ({model} {' '.join(wanted)}) "
                                 f"is missing or differs in the netlist: {' '.join(tokens or [])}")
