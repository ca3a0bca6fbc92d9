# ============================================================================
# netlist.py    kit transistors of a deck, flattened to ngspice names
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from pocsteer.measure.waveform import MeasureError

KINDS = {
    "lv": ("sg13_lv_nmos", "sg13_lv_pmos"),
    "hv": ("sg13_hv_nmos", "sg13_hv_pmos"),
}
TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}
DEPTH = 50


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple


@dataclass
class _Line:
    path: Path
    number: int
    text: str

    def where(self):
        return f"{self.path} line {self.number}"


@dataclass
class _Subckt:
    ports: list
    body: list


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _strip(text):
    text = re.sub(r"(^|\s)[$;].*", "", text)
    text = re.sub(r"//.*", "", text)
    return re.sub(r"\s*=\s*", "=", text.strip())


def _logical_lines(path, title=False):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    # ngspice takes the first line of a deck as its title, whatever it holds
    if title:
        raw[:1] = [""]

    lines = []
    for number, text in enumerate(raw, 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path} line {number}: continuation with no line before it")
            lines[-1].text += " " + stripped[1:]
            continue
        lines.append(_Line(path, number, stripped))
    return lines


def _target(line, word):
    name = line.text.split(None, 1)[1] if len(line.text.split(None, 1)) > 1 else ""
    name = name.split()[0].strip("'\"") if name else ""
    if not name:
        raise MeasureError(f"{line.where()}: {word} names no file")
    target = Path(name)
    return target if target.is_absolute() else line.path.parent / target


def _read(path, library, seen, top=False):
    """The element and .subckt lines of a deck and its .include files."""
    lines, control = [], False
    for line in _logical_lines(path, title=top):
        head = line.text.split()[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".end" and top:
            break
        elif head in (".include", ".inc"):
            target = _target(line, head)
            if target.resolve() in seen:
                raise MeasureError(f"{line.where()}: {target} includes itself")
            lines += _read(target, library, seen | {target.resolve()})
        elif head == ".lib" and len(line.text.split()) >= 3:
            _library(_target(line, head), library, set())
        else:
            line.text = _strip(line.text).lower()
            if line.text:
                lines.append(line)
    return lines


def _library(path, names, seen):
    """Names of the subcircuits that a model library defines; they are not expanded."""
    path = Path(path)
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    for line in _logical_lines(path):
        words = line.text.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
        elif head in (".include", ".inc") or (head == ".lib" and len(words) >= 3):
            _library(_target(line, head), names, seen)


def _ports(words):
    ports = []
    for word in words:
        if "=" in word or word == "params:":
            break
        ports.append(word)
    return ports


def _split(lines):
    top, subckts, inside = [], {}, None
    for line in lines:
        words = line.text.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise MeasureError(f"{line.where()}: a .subckt inside .subckt {inside} is not read")
            if len(words) < 2:
                raise MeasureError(f"{line.where()}: .subckt without a name")
            inside = words[1]
            if inside in subckts:
                raise MeasureError(f"{line.where()}: .subckt {inside} is defined twice")
            subckts[inside] = _Subckt(_ports(words[2:]), [])
        elif words[0] == ".ends":
            if inside is None:
                raise MeasureError(f"{line.where()}: .ends without .subckt")
            inside = None
        elif inside is not None:
            subckts[inside].body.append(line)
        else:
            top.append(line)
    if inside is not None:
        raise MeasureError(f"{lines[-1].path}: .subckt {inside} has no .ends")
    return top, subckts


# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------

def devices(path, kind):
    """Every device of one kind in a deck, with its d g s b nodes as ngspice names them."""
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}, use one of {sorted(KINDS)}")
    models = KINDS[kind]
    path = Path(path)
    library = set()
    top, subckts = _split(_read(path, library, {path.resolve()}, top=True))
    globals_ = set(GROUND)
    for line in top:
        words = line.text.split()
        if words[0] == ".global":
            globals_ |= set(words[1:])

    found = []

    def walk(body, prefix, ports, depth):
        if depth > DEPTH:
            raise MeasureError(f"{path}: subcircuits nest deeper than {DEPTH}, one must call itself")

        def node(name):
            if name in ports:
                return ports[name]
            if name in globals_ or not prefix:
                return name
            return prefix + name

        for line in body:
            words = line.text.split()
            if not words[0].startswith("x"):
                continue
            nodes = _ports(words[1:])
            if not nodes:
                raise MeasureError(f"{line.where()}: instance {words[0]} names no subcircuit")
            *nodes, subckt = nodes
            name = prefix + words[0]
            if subckt in KINDS["lv"] + KINDS["hv"]:
                if len(nodes) != len(TERMINALS):
                    raise MeasureError(f"{line.where()}: {words[0]} has {len(nodes)} nodes, "
                                       f"{subckt} takes d g s b")
                if subckt in models:
                    found.append(Device(name, subckt, tuple(node(n) for n in nodes)))
            elif subckt in subckts:
                cell = subckts[subckt]
                if len(nodes) != len(cell.ports):
                    raise MeasureError(f"{line.where()}: {words[0]} has {len(nodes)} nodes, "
                                       f"{subckt} has {len(cell.ports)} ports")
                inner = dict(zip(cell.ports, (node(n) for n in nodes)))
                walk(cell.body, name + ".", inner, depth + 1)
            elif subckt not in library:
                raise MeasureError(f"{line.where()}: subcircuit {subckt} is defined nowhere")

    walk(top, "", {}, 0)
    if not found:
        raise MeasureError(f"{path}: no {' or '.join(models)} device in the netlist")
    return found
