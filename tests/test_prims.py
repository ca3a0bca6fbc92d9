# ============================================================================
# test_prims.py    unit array, switch pair and ring primitives
# ============================================================================

import re
from collections import Counter

import klayout.db as db
import pytest

from pocsteer import draw, kit, prims, schematic
from pocsteer.checks import enclosure
from pocsteer.draw import width_for
from pocsteer.prims import ParameterError, unitarray
from pocsteer.prims.unitarray import UnitArray

BINARY = [16, 8, 4, 2, 1]
SEGMENTED = [8, 8, 8, 4, 2, 1]
PORTS = {
    "cs31": ["G", "D0", "D1", "D2", "D3", "D4", "VSS"],
    "sw1":  ["DP", "DN", "GP", "GN", "S", "B"],
    "ring": ["D", "G", "S", "VSS"],
}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """cs31, sw1 and ring written once, each into its own folder."""
    folder = tmp_path_factory.mktemp("views")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        prims.unit_array(31, pattern="centroid", dummies=1, ring="ptap").write(folder / "cs31")
        prims.switch_pair(2e-6, 0.13e-6, 4).write(folder / "sw1")
        prims.ring("ptap").write(folder / "ring")
    return folder


def subckt(path):
    lines = path.read_text().splitlines()
    header = next(line.split() for line in lines if line.startswith(".subckt"))
    devices = [line.split() for line in lines if line.startswith("X")]
    return header, devices


def save(primitive, path):
    layout, top = primitive.layout()
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(path), options)
    return path


def overloaded(wires):
    return [wire for wire in wires
            if wire[2] * kit.CURRENT_MA_PER_UM[wire[1]] < wire[3] - 1e-9]


# ---------------------------------------------------------------------------
# Python calls
# ---------------------------------------------------------------------------

def test_unit_array_call():
    array = prims.unit_array(31, pattern="centroid", dummies=1)
    assert array.name == "cs31"
    assert array.groups == tuple(BINARY)
    assert array.ports == PORTS["cs31"]


def test_grouped_keeps_device():
    array = prims.unit_array(31, pattern="centroid", dummies=1)
    segmented = array.grouped(SEGMENTED)
    kept = ("w", "l", "fingers", "pattern", "dummies", "ring")
    assert [getattr(segmented, key) for key in kept] == [getattr(array, key) for key in kept]
    assert segmented.groups == tuple(SEGMENTED)
    assert segmented.ports == ["G", "D0", "D1", "D2", "D3", "D4", "D5", "VSS"]


@pytest.mark.parametrize("groups", [[8, 8, 8, 4, 2], [8, 8, 8, 4, 2, 2]], ids=str)
def test_grouped_refuses_wrong_sum(groups):
    with pytest.raises(ParameterError, match="groups: .*units = 31"):
        prims.unit_array(31).grouped(groups)


@pytest.mark.parametrize("groups", [BINARY, SEGMENTED], ids=str)
def test_groupings_build_layout(groups):
    layout, top = prims.unit_array(31).grouped(groups).layout()
    assert top.name == "cs31"
    assert not top.bbox().empty()


def call(function, options, parameter):
    label = ",".join(f"{key}={value}" for key, value in options.items())
    return pytest.param(function, options, parameter, id=f"{function.__name__}-{label}")


@pytest.mark.parametrize("function, options, parameter", [
    call(prims.unit_array, {"units": 0}, "units: .*from 1 to 127"),
    call(prims.unit_array, {"l": 0.4e-6}, "l: .*0.45 to 20 um"),
    call(prims.unit_array, {"fingers": 0}, "fingers: .*from 1 to 32"),
    call(prims.unit_array, {"pattern": "spiral"}, "pattern: .*centroid"),
    call(prims.unit_array, {"ring": "moat"}, "ring: .*ptap"),
    call(prims.unit_array, {"groups": [8, 8, 8, 4, 2]}, "groups: .*units = 31"),
    call(prims.switch_pair, {"l": 0.12e-6}, "l: .*0.13 to 10 um"),
    call(prims.switch_pair, {"l": 0.4e-6, "flavour": "hv"}, "l: .*0.45 um"),
    call(prims.switch_pair, {"w": 0.5e-6, "fingers": 4}, "w: .*0.15 to 33 um a finger"),
    call(prims.switch_pair, {"flavour": "xv"}, "flavour: .*lv, hv"),
    call(prims.ring, {"kind": "moat"}, "kind: .*ptap, ntap"),
])
def test_bad_call_is_refused(function, options, parameter):
    with pytest.raises(ParameterError, match=parameter):
        function(**options)


def test_fractional_dummies_are_refused():
    with pytest.raises(ParameterError, match="dummies"):
        prims.unit_array(31, dummies=1.5)


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", PORTS)
def test_view_files(views, name):
    folder = views / name
    kinds = ("gds", "sch", "sym", "spice")
    assert {item.name for item in folder.iterdir()} == {f"{name}.{kind}" for kind in kinds}
    assert list(views.glob(".*")) == []


def test_cs31_netlist(views):
    header, devices = subckt(views / "cs31" / "cs31.spice")
    assert header == [".subckt", "cs31", *PORTS["cs31"]]

    # 4 x 8 core in a 6 x 10 site grid, the rest dummies
    assert len(devices) == 60
    assert all(device[5:9] == ["sg13_hv_nmos", "w=48u", "l=2u", "ng=8"] for device in devices)
    drains = Counter(device[1] for device in devices)
    assert drains == {"D0": 16, "D1": 8, "D2": 4, "D3": 2, "D4": 1, "VSS": 29}
    assert all(device[2] == "G" for device in devices if device[1] != "VSS")


def test_sw1_netlist(views):
    header, devices = subckt(views / "sw1" / "sw1.spice")
    assert header == [".subckt", "sw1", *PORTS["sw1"]]
    assert all(device[5:9] == ["sg13_lv_nmos", "w=0.5u", "l=0.13u", "ng=1"] for device in devices)
    pairs = Counter((device[1], device[2]) for device in devices)
    assert pairs == {("DP", "GP"): 4, ("DN", "GN"): 4, ("B", "B"): 2}


@pytest.mark.parametrize("name", PORTS)
def test_no_multiplier(views, name):
    text = (views / name / f"{name}.spice").read_text()
    multipliers = re.findall(r"\bm=(\S+)", text)
    assert multipliers
    assert all(float(value) <= 1 for value in multipliers)


@pytest.mark.parametrize("name", PORTS)
def test_port_labels_in_top_cell(views, name):
    layout = db.Layout()
    layout.read(str(views / name / f"{name}.gds"))
    [top] = layout.top_cells()
    assert top.name == name
    metals = {kit.LAYERS[metal][0] for metal in kit.METALS}
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25 and info.layer in metals:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert set(PORTS[name]) <= labels


# ---------------------------------------------------------------------------
# Failed write
# ---------------------------------------------------------------------------

def broken_netlist(*args, **kwargs):
    raise schematic.SchematicError("netlist: stopped by the test")


def test_failed_write_leaves_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "netlist", broken_netlist)
    with pytest.raises(schematic.SchematicError, match="stopped by the test"):
        prims.switch_pair().write(tmp_path / "sw1")
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_folder(tmp_path, monkeypatch, views):
    out = tmp_path / "sw1"
    out.mkdir()
    before = {}
    for item in (views / "sw1").iterdir():
        before[item.name] = item.read_bytes()
        (out / item.name).write_bytes(before[item.name])
    before["keep.txt"] = b"keep\n"
    (out / "keep.txt").write_bytes(before["keep.txt"])

    monkeypatch.setattr(schematic, "netlist", broken_netlist)
    with pytest.raises(schematic.SchematicError):
        prims.switch_pair().write(out)
    assert {item.name: item.read_bytes() for item in out.iterdir()} == before
    assert list(tmp_path.iterdir()) == [out]


# ---------------------------------------------------------------------------
# Current density
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("current, metal, width", [
    (2.0, "Metal2", 1.0),
    (2.01, "Metal2", 1.1),
    (1.0, "Metal1", 1.0),
    (1.01, "Metal1", 1.1),
    (0.1, "Metal4", 0.4),
])
def test_width_for(current, metal, width):
    assert width_for(current, metal, 0.4) == pytest.approx(width)


def test_width_for_unknown_metal():
    with pytest.raises(KeyError):
        width_for(1.0, "Metal9", 0.4)


@pytest.mark.parametrize("groups", [BINARY, SEGMENTED], ids=str)
def test_array_wires_meet_rating(groups):
    array = prims.unit_array(31).grouped(groups)
    layout, top = array.layout()
    assert array.wires
    assert overloaded(array.wires) == []

    # Segment buses on Metal4, one per group, 3.2 mA in all
    buses = {net: current for net, metal, width, current in array.wires if metal == "Metal4"}
    assert buses == {f"D{index}": pytest.approx(size * unitarray.UNIT_CURRENT_MA)
                     for index, size in enumerate(groups)}
    assert sum(buses.values()) == pytest.approx(3.2)

    # Every recorded wire is a drawn box of that width
    for net, metal, width, current in array.wires:
        boxes = top.shapes(layout.layer(*kit.LAYERS[metal])).each()
        sizes = [min(box.dbox.width(), box.dbox.height()) for box in boxes]
        assert any(abs(size - width) < 0.001 for size in sizes), (net, metal, width)


def test_switch_pair_wires_meet_rating():
    pair = prims.switch_pair()
    pair.layout()
    assert overloaded(pair.wires) == []
    nets = {(net, metal) for net, metal, width, current in pair.wires}
    assert {("S", "Metal2"), ("DP", "Metal2"), ("DN", "Metal2")} <= nets
    assert {("S", "Metal1"), ("DP", "Metal1"), ("DN", "Metal1")} <= nets


def test_source_bars_just_past_the_limit():
    # A row of 8 units at 0.9 mA puts 3.6 mA on each half of a 1.8 um Metal2
    # bar, the rating exactly. The default 103 uA unit would need 70 units in
    # a row, which no core shape below several thousand units reaches.
    fits = UnitArray(units=31, unit_ma=0.9, spacing=3.0)
    fits.layout()
    bars = [wire for wire in fits.wires if wire[:2] == ("VSS", "Metal2")]
    assert bars
    assert overloaded(bars) == []
    with pytest.raises(ParameterError, match="source bar"):
        UnitArray(units=31, unit_ma=0.91, spacing=3.0).layout()


def test_large_array_wires_meet_rating():
    array = prims.unit_array(127)
    array.layout()
    assert overloaded(array.wires) == []


# ---------------------------------------------------------------------------
# Guard ring enclosure
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cs31", "sw1", "ring"])
def test_written_cells_are_enclosed(views, name):
    cell = prims.cells()[name]
    [result] = enclosure.check(views / name / f"{name}.gds", [name], cell.ring_kind, cell.spacing)
    assert result.ok, result.problems


def test_array_ring_space(views):
    [result] = enclosure.check(views / "cs31" / "cs31.gds", ["cs31"], "ptap", UnitArray().spacing)
    expected = unitarray.COLUMN_GAP / 2 + UnitArray().spacing
    assert expected == pytest.approx(1.5)
    assert result.min_space_um == pytest.approx(expected, abs=0.01)


def test_array_without_ring_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(draw.Canvas, "ring", lambda *args, **kwargs: None)
    path = save(prims.unit_array(31), tmp_path / "cs31.gds")
    [result] = enclosure.check(path, ["cs31"], "ptap", UnitArray().spacing)
    assert not result.ok
    assert "no closed ptap ring" in result.problems[0]


# ---------------------------------------------------------------------------
# Kit and placement
# ---------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.tech_dir("nokit")


@pytest.mark.parametrize("primitive, model, count", [
    (prims.unit_array(31), "sg13_hv_nmos", 60),
    (prims.switch_pair(), "sg13_lv_nmos", 10),
], ids=["cs31", "sw1"])
def test_device_instances(primitive, model, count):
    layout, top = primitive.layout()
    assert sum(1 for instance in top.each_inst() if instance.cell.name.startswith(model)) == count


# ---------------------------------------------------------------------------
# Drain vias
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("groups, options", [
    (BINARY, {}),
    (SEGMENTED, {}),
    (BINARY, {"l": 0.45e-6}),
    (BINARY, {"w": 12e-6, "fingers": 2}),
], ids=["binary", "segmented", "short gates", "two fingers"])
def test_every_unit_has_the_same_drain_vias(groups, options):
    layout, top = prims.unit_array(31, groups=groups, **options).layout()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))

    height = round((unitarray.DRAIN_BAR[1] - unitarray.DRAIN_BAR[0]) / layout.dbu)
    bars = [bar for bar in region("Metal2").merged().each() if bar.bbox().height() == height]
    via1, via2 = region("Via1"), region("Via2")
    counts = Counter()
    for bar in bars:
        inside = db.Region(bar)
        counts[((via1 & inside).count(), (via2 & inside).count())] += 1
    assert len(bars) == 31
    assert len(counts) == 1
    (first, second), = counts
    assert first > 0 and second > 0

    # A narrow unit's buses must still land wholly on its own bar
    assert (via2 - region("Metal2")).is_empty()
