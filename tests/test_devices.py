# ============================================================================
# test_devices.py    Magic devices, SG13_dev PCell fallback, refusals
# ============================================================================

import os
import shutil
import sys
import warnings
from pathlib import Path

import klayout.db as db
import pytest

from pocsteer import devices, kit
from pocsteer.devices import DeviceError

CASES = Path(__file__).parent / "cases"
KLAYOUT = shutil.which("klayout")

FAKE_MAGIC = {
    "exits non-zero": "#!/bin/sh\nexit 1\n",
    "writes no GDS":  "#!/bin/sh\nexit 0\n",
    "draws nothing": (
        f"#!{sys.executable}\n"
        "import re, sys\n"
        "import klayout.db as db\n"
        "script = open(sys.argv[-1]).read()\n"
        "layout = db.Layout()\n"
        "layout.create_cell(re.search(r'load (\\S+)', script).group(1))\n"
        "layout.write(re.search(r'gds write (\\S+)', script).group(1))\n"
    ),
}


@pytest.fixture
def cache(tmp_path, monkeypatch):
    folder = tmp_path / "devices"
    monkeypatch.setenv("POCSTEER_DEVICES", str(folder))
    return folder


def tool_folder(tmp_path, tools):
    """A folder for PATH that holds only the named tools."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    for name, text in tools.items():
        path = folder / name
        if isinstance(text, Path):
            path.symlink_to(text)
        else:
            path.write_text(text)
            path.chmod(0o755)
    return folder


@pytest.fixture
def magic_missing(tmp_path, monkeypatch):
    folder = tool_folder(tmp_path, {"klayout": Path(KLAYOUT)})
    monkeypatch.setenv("PATH", str(folder))


def pcell(model, w, l, ng):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        return devices.mos(model, w, l, ng)


def read(device):
    layout = db.Layout()
    layout.read(str(device.gds))
    return layout, layout.cell(device.cell_name)


def region(layout, cell, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
# Magic path
# ---------------------------------------------------------------------------


def test_magic_device_strips_labels_and_cache(cache):
    device = devices.mos("sg13_hv_nmos", 48, 2, 8)
    assert device.source == "magic"
    assert len(device.strips()) == 9
    gates = sorted(name for name in device.terminals() if name.startswith("G"))
    assert gates == [f"G{index}" for index in range(8)]
    stamp = device.gds.stat().st_mtime_ns

    again = devices.mos("sg13_hv_nmos", 48, 2, 8)
    assert again.gds == device.gds
    assert again.cell_name == device.cell_name
    assert again.gds.stat().st_mtime_ns == stamp


def test_gate_pads_from_shapes_match_magic_labels(cache, tmp_path):
    for w, l, ng in ((0.3, 0.13, 2), (1.0, 0.13, 1), (48, 2, 8)):
        device = devices.mos("sg13_hv_nmos" if l > 1 else "sg13_lv_nmos", w, l, ng)
        labelled = {name: xy for name, xy in device.terminals().items() if name.startswith("G")}

        layout, cell = read(device)
        cell.clear(layout.layer(*kit.LAYERS["Metal1.text"]))
        bare_gds = tmp_path / f"bare_{ng}.gds"
        layout.write(str(bare_gds))
        bare = devices.Device(device.model, w, l, ng, bare_gds, device.cell_name)
        found = bare.terminals()

        assert sorted(found) == sorted(labelled)
        for name, (x, y) in labelled.items():
            assert found[name] == pytest.approx((x, y), abs=1e-6)


# ---------------------------------------------------------------------------
# SG13_dev PCell fallback
# ---------------------------------------------------------------------------


def test_pcell_when_magic_is_missing(cache, magic_missing):
    with pytest.warns(RuntimeWarning, match="magic is not on PATH"):
        device = devices.mos("sg13_lv_nmos", 2, 0.13, 4)
    assert device.source == "pcell"
    assert device.gds.parent == cache

    layout, cell = read(device)
    assert [top.name for top in layout.top_cells()] == [device.cell_name]
    assert device.cell_name.startswith("sg13_lv_nmos_")
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        assert not region(layout, cell, name).is_empty(), name
    for name in ("Metal1.pin", "Metal1.text"):
        assert layout.find_layer(*kit.LAYERS[name]) is None, name
    assert len(device.strips()) == 5
    placed = db.Layout()
    assert not region(placed, device.load_into(placed), "Activ").is_empty()

    # Metal1 minimum area (M1.d)
    need = kit.RULES["M1.d"] / layout.dbu ** 2
    assert all(polygon.area() >= need for polygon in region(layout, cell, "Metal1").each())


def test_pcell_short_fingers_meet_minimum_areas(cache, magic_missing):
    device = pcell("sg13_lv_nmos", 0.3, 0.13, 2)
    layout, cell = read(device)
    unit = layout.dbu ** 2
    assert all(polygon.area() * unit >= kit.RULES["M1.d"] - 1e-9
               for polygon in region(layout, cell, "Metal1").each())
    assert all(polygon.area() * unit >= kit.RULES["Gat.e"] - 1e-9
               for polygon in region(layout, cell, "GatPoly").each())
    assert len(device.strips()) == 3


@pytest.mark.parametrize("axis, width, height, grown", [
    ("x", 300, 300, None),
    ("x", 300, 299, (310, 299)),
    ("y", 300, 299, (300, 309)),
    ("y", 160, 260, (160, 570)),
])
def test_grow_to_area(axis, width, height, grown):
    layout = db.Layout()
    cell = layout.create_cell("pad")
    shapes = cell.shapes(layout.layer(*kit.LAYERS["Metal1"]))
    shapes.insert(db.Box(0, 0, width, height))
    devices._grow_to_area(layout, cell, "Metal1", 0.09, axis)
    boxes = sorted((shape.bbox().width(), shape.bbox().height()) for shape in shapes.each())
    if grown is None:
        assert boxes == [(width, height)]
    else:
        assert grown in boxes
        assert grown[0] * grown[1] >= 90000


def test_pcell_device_has_no_gate_pad(cache, magic_missing):
    device = pcell("sg13_lv_nmos", 1.0, 0.13, 1)
    with pytest.raises(DeviceError, match="no gate pad"):
        device.terminals()


@pytest.mark.parametrize("failure", sorted(FAKE_MAGIC))
def test_pcell_when_magic_fails(cache, tmp_path, monkeypatch, failure):
    folder = tool_folder(tmp_path, {"magic": FAKE_MAGIC[failure], "klayout": Path(KLAYOUT)})
    monkeypatch.setenv("PATH", str(folder))
    with pytest.warns(RuntimeWarning, match="magic"):
        device = devices.mos("sg13_lv_nmos", 2, 0.13, 4)
    assert device.source == "pcell"
    assert len(device.strips()) == 5


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_pcell_hv_device_under_thick_oxide(cache, magic_missing, model):
    device = pcell(model, 2, 0.45, 2)
    assert device.source == "pcell"
    layout, cell = read(device)
    activ = region(layout, cell, "Activ")
    assert not activ.is_empty()
    assert (activ - region(layout, cell, "ThickGateOx")).is_empty()


def test_magic_and_pcell_devices_do_not_share_a_cache_entry(cache, tmp_path, monkeypatch):
    path = os.environ["PATH"]
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path, {"klayout": Path(KLAYOUT)})))
    fallback = pcell("sg13_lv_nmos", 2, 0.13, 4)
    monkeypatch.setenv("PATH", path)
    magic = devices.mos("sg13_lv_nmos", 2, 0.13, 4)
    assert (magic.source, fallback.source) == ("magic", "pcell")
    assert magic.cell_name != fallback.cell_name
    assert magic.gds != fallback.gds
    assert magic.gds.exists() and fallback.gds.exists()

    # A cached Magic device is taken ahead of the PCell
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    again = devices.mos("sg13_lv_nmos", 2, 0.13, 4)
    assert (again.source, again.gds) == ("magic", magic.gds)


def test_pcell_cache_hit(cache, magic_missing):
    first = pcell("sg13_lv_pmos", 2, 0.13, 2)
    stamp = first.gds.stat().st_mtime_ns
    second = pcell("sg13_lv_pmos", 2, 0.13, 2)
    assert second.gds == first.gds
    assert second.gds.stat().st_mtime_ns == stamp


# ---------------------------------------------------------------------------
# Both generators failing
# ---------------------------------------------------------------------------


def test_no_magic_and_no_klayout(cache, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path, {})))
    with pytest.raises(DeviceError) as caught:
        devices.mos("sg13_lv_nmos", 2, 0.13, 4)
    message = str(caught.value)
    assert "magic is not on PATH" in message
    assert "klayout is not on PATH" in message
    assert not list(cache.glob("*.gds"))


def test_garbled_klayout_output(cache, tmp_path, monkeypatch):
    garbled = CASES / "garbled_layout.txt"
    script = f"#!/bin/sh\nfor last; do :; done\n{shutil.which('cp')} {garbled} \"${{last#out=}}\"\n"
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path, {"klayout": script})))
    with pytest.raises(DeviceError, match="unreadable GDS"):
        devices.mos("sg13_lv_nmos", 2, 0.13, 4)


def test_missing_kit(cache, magic_missing, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeviceError, match="PDK_ROOT"):
        devices.mos("sg13_lv_nmos", 2, 0.13, 4)


# ---------------------------------------------------------------------------
# PCell output checks
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def hv_pcell_device(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hv")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("POCSTEER_DEVICES", str(folder / "devices"))
        patch.setenv("PATH", str(tool_folder(folder, {"klayout": Path(KLAYOUT)})))
        return pcell("sg13_hv_nmos", 2, 0.45, 2)


@pytest.fixture
def hv_pcell(hv_pcell_device):
    """The hv PCell layout, read afresh for each test to change."""
    return read(hv_pcell_device)


def test_pcell_check_takes_the_request(hv_pcell):
    layout, cell = hv_pcell
    devices._check_pcell(layout, cell, "sg13_hv_nmos", 1.0, 0.45, 2)


@pytest.mark.parametrize("finger, length, ng", [
    (1.001, 0.45, 2),
    (0.999, 0.45, 2),
    (1.0, 0.451, 2),
    (1.0, 0.449, 2),
    (1.0, 0.45, 1),
    (1.0, 0.45, 3),
])
def test_pcell_check_refuses_other_sizes(hv_pcell, finger, length, ng):
    layout, cell = hv_pcell
    with pytest.raises(DeviceError, match="SG13_dev PCell"):
        devices._check_pcell(layout, cell, "sg13_hv_nmos", finger, length, ng)


def test_pcell_check_refuses_an_uncontacted_strip(hv_pcell):
    layout, cell = hv_pcell
    contacts = layout.layer(*kit.LAYERS["Cont"])
    leftmost = min(shape.bbox().left for shape in cell.shapes(contacts).each())
    for shape in list(cell.shapes(contacts).each()):
        if shape.bbox().left == leftmost:
            cell.shapes(contacts).erase(shape)
    with pytest.raises(DeviceError, match="contacted 2 of the 3 strips"):
        devices._check_pcell(layout, cell, "sg13_hv_nmos", 1.0, 0.45, 2)


@pytest.mark.parametrize("shrink", ["none", "left", "right", "bottom", "top", "all"])
def test_thick_oxide_added_where_activ_lacks_it(hv_pcell, shrink):
    layout, cell = hv_pcell
    oxide = layout.layer(*kit.LAYERS["ThickGateOx"])
    activ = region(layout, cell, "Activ").bbox()
    cell.clear(oxide)

    # Oxide short of Activ by one database unit on one side
    box = activ.enlarged(10, 10)
    if shrink == "left":
        box.left = activ.left + 1
    elif shrink == "right":
        box.right = activ.right - 1
    elif shrink == "bottom":
        box.bottom = activ.bottom + 1
    elif shrink == "top":
        box.top = activ.top - 1
    if shrink != "all":
        cell.shapes(oxide).insert(box)
    before = cell.shapes(oxide).size()

    devices._cover_thick_oxide(layout, cell, "sg13_hv_nmos")
    assert (region(layout, cell, "Activ") - region(layout, cell, "ThickGateOx")).is_empty()
    assert cell.shapes(oxide).size() == before + (0 if shrink == "none" else 1)


def test_thick_oxide_left_off_lv(hv_pcell):
    layout, cell = hv_pcell
    oxide = layout.layer(*kit.LAYERS["ThickGateOx"])
    cell.clear(oxide)
    devices._cover_thick_oxide(layout, cell, "sg13_lv_nmos")
    assert cell.shapes(oxide).is_empty()


# ---------------------------------------------------------------------------
# Refused requests
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("model, w, l, ng, message", [
    ("nokit_nmos",   1.0,   0.13, 1, "nokit_nmos"),
    ("sg13_lv_nmos", 1.0,   0.13, 0, "fingers"),
    ("sg13_lv_nmos", 1.0,   0.12, 1, "lv minimum"),
    ("sg13_hv_nmos", 1.0,   0.4,  1, "hv minimum"),
    ("sg13_hv_pmos", 1.0,   0.44, 1, "hv minimum"),
    ("sg13_lv_nmos", 0.14,  0.13, 1, "kit minimum"),
    ("sg13_lv_nmos", 0.155, 0.13, 1, "10 nm gate grid"),
    ("sg13_lv_nmos", 0.62,  0.13, 4, "10 nm gate grid"),
    ("sg13_lv_nmos", 1.505, 0.13, 1, "10 nm gate grid"),
    ("sg13_hv_nmos", 1.5,   0.455, 1, "10 nm gate grid"),
])
def test_refused(cache, model, w, l, ng, message):
    with pytest.raises(DeviceError, match=message):
        devices.mos(model, w, l, ng)
    assert not cache.exists() or not list(cache.iterdir())


def test_limits_taken(cache, magic_missing):
    assert pcell("sg13_lv_nmos", 0.15, 0.13, 1).source == "pcell"
    assert pcell("sg13_hv_nmos", 0.3, 0.45, 1).source == "pcell"


def test_short_fingers_keep_their_strips_apart(cache):
    device = devices.mos("sg13_lv_nmos", 0.3, 0.13, 2)
    assert device.source == "magic"
    assert len(device.strips()) == 3
    assert sorted(name for name in device.terminals() if name.startswith("G")) == ["G0", "G1"]
