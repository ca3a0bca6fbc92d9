# ============================================================================
# test_loads.py    rppd load resistor pair
# ============================================================================

import argparse
import shutil
import warnings
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from pocsteer import cli, devices, kit, prims
from pocsteer.checks import enclosure
from pocsteer.prims import ParameterError
from pocsteer.prims.loads import Loads

CASES = Path(__file__).parent / "cases"
MODELS = kit.pdk_root() / kit.NAME / "libs.tech" / "ngspice" / "models"

# Kit model values, as the SG13G2 Process Specification (section 2.8) and
# the rppd model card give them
SHEET_TYP = 260.0
WIDENING = 0.012
HEAD = 35.0


@pytest.fixture(scope="module")
def rl50(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views") / "rl50"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        prims.loads().write(folder)
    return folder


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    [top] = layout.top_cells()
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
# Kit model values
# ---------------------------------------------------------------------------

def test_model_values_come_from_the_kit():
    model = kit.rppd()
    assert model.sheet == {"typ": SHEET_TYP, "bcs": 234.0, "wcs": 286.0}
    assert model.widening == pytest.approx(WIDENING)
    assert model.head == pytest.approx(HEAD)
    assert (model.tc1, model.tc2, model.tc1_head) == pytest.approx((170e-6, 0.4e-6, -950e-6))


@pytest.mark.parametrize("w, l, simulated", [
    (2.0, 1.0, 164.2247),
    (2.0, 2.0, 293.4493),
    (2.0, 4.0, 551.8986),
    (4.0, 2.0, 147.1112),
])
def test_segment_resistance_matches_ngspice(w, l, simulated):
    # Simulated in ngspice with the kit's rppd subcircuit at res_typ, 27 C and
    # 1 mV, which puts the head resistance rzspec / w at each end.
    assert kit.rppd().ohm(w, l) == pytest.approx(simulated, abs=1e-3)


@pytest.fixture
def broken_kit(tmp_path, monkeypatch):
    """A kit whose corner library lacks the rppd sheet resistance."""
    models = tmp_path / "kit" / kit.NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(CASES / "cornerRES_without_rppd.lib", models / "cornerRES.lib")
    shutil.copy(MODELS / "resistors_mod.lib", models / "resistors_mod.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return models


def test_missing_sheet_resistance_is_a_kit_error(broken_kit):
    with pytest.raises(kit.KitError, match="^kit: .*cornerRES.lib gives no rsh_rppd at res_typ"):
        kit.rppd()


def test_missing_model_file_is_a_kit_error(broken_kit):
    (broken_kit / "resistors_mod.lib").unlink()
    shutil.copy(MODELS / "cornerRES.lib", broken_kit / "cornerRES.lib")
    with pytest.raises(kit.KitError, match="^kit: cannot read .*resistors_mod.lib"):
        kit.rppd()


def test_command_refuses_a_broken_kit(broken_kit, tmp_path, capsys):
    out = tmp_path / "runs"
    out.mkdir()
    assert cli.main(["prim", "loads", "-o", str(out / "rl50")]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("pocsteer: kit:")
    assert list(out.iterdir()) == []


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

def test_rl50_size_follows_the_sheet_resistance():
    loads = prims.loads()
    assert (loads.value, loads.segments) == (50, 4)

    # 3.52 mA over four segments needs 0.73 um of body and three contacts,
    # so the 2 um floor stands.
    assert loads.width == 2.0
    expected = (50 * 4 - 2 * HEAD / 2.0) * (2.0 + WIDENING) / SHEET_TYP
    assert expected == pytest.approx(1.2768, abs=1e-4)
    assert abs(loads.length - expected) <= devices.BODY_STEP / 2
    assert loads.length == 1.28
    assert loads.designed_ohm == pytest.approx(50.0, rel=0.005)


def test_rl50_is_drawn_at_its_size(rl50):
    loads = prims.loads()
    layout, top = read(rl50 / "rl50.gds")
    bodies = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, top, "RPPD").each()]
    assert len(bodies) == 10
    assert all(abs(body.width() - loads.width) < 1e-6 for body in bodies)
    assert all(abs(body.height() - loads.length) < 1e-6 for body in bodies)


@pytest.mark.parametrize("corner, temp", [("typ", 27), ("wcs", 125), ("bcs", -40)])
def test_corner_ends_stay_in_the_limits(corner, temp):
    # The sheet corner and the body and head temperature coefficients at both
    # ends, against the 40 to 60 ohm of load_resistance
    assert 40 <= prims.loads().corner_ohm(corner, temp) <= 60


def test_width_grows_for_the_current():
    # One segment carries 3.52 mA, which its twelve end contacts set
    one = prims.loads(segments=1)
    assert one.contacts == 12
    assert one.width == pytest.approx(4.04)

    # 3 mA a segment needs 2.5 um of body and ten contacts in 3.36 um
    assert Loads(current_ma=12.0, segments=4).width == pytest.approx(3.36)


def test_segments_carry_their_current(rl50):
    loads = prims.loads()
    assert loads.segment_ma <= loads.width * kit.RPPD_MA_PER_UM
    assert loads.segment_ma <= loads.contacts * kit.CONT_MA
    device = devices.resistor("rppd", loads.width, loads.length)
    assert [cuts for _, cuts in device.heads()] == [6, 6]


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def test_wires_meet_rating():
    loads = prims.loads()
    loads.layout()
    over = [wire for wire in loads.wires if wire[2] * kit.CURRENT_MA_PER_UM[wire[1]] < wire[3] - 1e-9]
    assert over == []
    bars = {net: current for net, metal, width, current in loads.wires if metal == "Metal2"}
    assert bars == {"A1": 3.52, "A2": 3.52, "B1": 3.52, "B2": 3.52}
    stubs = Counter(net for net, metal, width, current in loads.wires if metal == "Metal1")
    assert stubs == {net: 4 for net in ("A1", "A2", "B1", "B2")}


def test_blocks_and_implant_cover_every_body(rl50):
    layout, top = read(rl50 / "rl50.gds")
    poly = region(layout, top, "GatPoly") + region(layout, top, "RPPD")
    grow = round(kit.RULES["Rppd.d"] / layout.dbu)
    for name in ("EXTBlock", "pSD"):
        assert (poly.sized(grow) - region(layout, top, name)).is_empty(), name
        assert region(layout, top, name).count() == 1, name
    assert (region(layout, top, "RPPD") - region(layout, top, "SalBlock")).is_empty()


def test_ports_are_labelled_on_metal2(rl50):
    layout, top = read(rl50 / "rl50.gds")
    labels = {shape.text_string for shape in top.shapes(layout.layer(*kit.LAYERS["Metal2.text"])).each()
              if shape.is_text()}
    assert labels == {"A1", "B1", "A2", "B2"}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_netlist(rl50):
    lines = (rl50 / "rl50.spice").read_text().splitlines()
    header = next(line.split() for line in lines if line.startswith(".subckt"))
    assert header == [".subckt", "rl50", "A1", "B1", "A2", "B2"]
    resistors = [line.split() for line in lines if line.startswith("X")]
    assert all(device[4:] == ["rppd", "w=2e-6", "l=1.28e-6", "m=1", "b=0"] for device in resistors)
    assert Counter((device[1], device[2]) for device in resistors) == {
        ("A1", "B1"): 4, ("A2", "B2"): 4, ("A1", "A1"): 1, ("A2", "A2"): 1}


def test_segments_interleave():
    assert prims.loads().order() == ["1", "2", "2", "1", "1", "2", "2", "1"]


# ---------------------------------------------------------------------------
# Registry and refusals
# ---------------------------------------------------------------------------

def test_loads_is_in_the_registry():
    assert Loads in prims.PRIMITIVES
    assert prims.cells()["rl50"] == Loads(name="rl50")
    parser = cli.build_parser()
    [groups] = [action for action in parser._actions if isinstance(action, argparse._SubParsersAction)]
    [primitives] = [action for action in groups.choices["prim"]._actions
                    if isinstance(action, argparse._SubParsersAction)]
    assert "loads" in primitives.choices


@pytest.mark.parametrize("options, parameter", [
    ({"value": 0}, "value: 0 ohm is below the range, it must be 1 to 5000 ohm"),
    ({"value": -50}, "value: -50 ohm is below the range"),
    ({"value": 20}, "value: 20 ohm needs segments 0.35 um long, below the 0.5 um of Rppd.e"),
    ({"value": 4999}, "value: 4999 ohm needs segments .* um long, above 100 um"),
    ({"value": "50"}, "value: '50' is not a finite number"),
    ({"w": 0.4e-6}, "w: 0.4 um is below the range, it must be 0.5 to 20 um"),
    ({"segments": 2.5}, "segments: 2.5 is not whole"),
    ({"segments": 17}, "segments: 17 is above the range"),
], ids=str)
def test_bad_call_is_refused(options, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}"):
        prims.loads(**options)


def test_value_range_of_a_refusal_builds():
    # The ends of the range that a refusal names must both build
    with pytest.raises(ParameterError) as caught:
        prims.loads(value=20)
    least, most = (float(text) for text in str(caught.value).split("must be ")[1].split(" ohm")[0].split(" to "))
    for value in (least, most):
        loads = prims.loads(value=value)
        assert kit.RULES["Rppd.e"] <= loads.length <= 100


def test_pcell_fallback_draws_the_same_body(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "klayout").symlink_to(shutil.which("klayout"))
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("POCSTEER_DEVICES", str(tmp_path / "devices"))
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        device = devices.resistor("rppd", 2.0, 1.28)
    assert device.source == "pcell"
    layout = db.Layout()
    layout.read(str(device.gds))
    cell = layout.cell(device.cell_name)
    body = region(layout, cell, "RPPD").bbox().to_dtype(layout.dbu)
    assert (round(body.width(), 3), round(body.height(), 3)) == (2.0, 1.28)
    assert not region(layout, cell, "EXTBlock").is_empty()
    assert [cuts for _, cuts in device.heads()] == [6, 6]


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------
# rppd has no tap, so a block's loads are ringed and their bodies tied to the
# ring's VSS. The enclosure check takes the resistor bodies as the devices.

@pytest.fixture(scope="module")
def ringed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views") / "dac5_loads"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        Loads(ring="ptap", name="dac5_loads").write(folder)
    return folder


def test_ringed_loads_tie_their_bodies_to_vss(ringed):
    lines = (ringed / "dac5_loads.spice").read_text().splitlines()
    header = next(line.split() for line in lines if line.startswith(".subckt"))
    assert header == [".subckt", "dac5_loads", "A1", "B1", "A2", "B2", "VSS"]
    resistors = [line.split() for line in lines if line.startswith("X")]
    assert len(resistors) == 10 and all(device[3] == "VSS" for device in resistors)


def test_ringed_loads_pass_the_enclosure_check(ringed):
    loads = Loads(ring="ptap", name="dac5_loads")
    [result] = enclosure.check(ringed / "dac5_loads.gds", ["dac5_loads"], loads.ring_kind, loads.spacing)
    assert result.ok, result.problems
    assert result.min_space_um >= loads.spacing


def test_ringed_loads_too_close_fail(ringed):
    # The bodies sit further in than the drawn spacing, so the check is held
    # to a spacing just past the one it measures
    [measured] = enclosure.check(ringed / "dac5_loads.gds", ["dac5_loads"], "ptap", 1.0)
    [result] = enclosure.check(ringed / "dac5_loads.gds", ["dac5_loads"], "ptap",
                               measured.min_space_um + 0.005)
    assert result.problems == [f"resistor body is {measured.min_space_um:.3f} um from the ptap ring, "
                               f"below {measured.min_space_um + 0.005:.3f} um"]


def test_loads_without_ring_fail_the_enclosure_check(rl50):
    [result] = enclosure.check(rl50 / "rl50.gds", ["rl50"], "ptap", 1.0)
    assert result.problems == ["no closed ptap ring around the resistor body"]


def test_ring_ports_and_kind():
    assert Loads().ring_kind is None and Loads().ports == ["A1", "B1", "A2", "B2"]
    assert Loads(ring="ptap").ring_kind == "ptap"
    with pytest.raises(ParameterError, match="ring: 'nwell' is not one of none, ptap"):
        Loads(ring="nwell")
