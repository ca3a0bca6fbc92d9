# ============================================================================
# test_dac5_layout.py    dac5 layout: wire widths, pins, labels, names
# ============================================================================

import klayout.db as db
import pytest

from pocsteer import blocks, kit
from pocsteer.blocks.dac5 import PORTS
from pocsteer.blocks.dac5_layout import NAME_PROPERTY, cuts_width
from pocsteer.cells import dac5_logic
from pocsteer.prims.unitarray import UnitArray
from test_prims import overloaded

PROBES = ["VBN", "VCAS", "DRP", "DRN"] + [f"CS{index}" for index in range(1, 7)]
INSTANCES = {"xarray", "xlogic", "xcasp", "xcasn", "xloads", "xbias"} | {f"xsw{path}" for path in range(1, 7)}


def drawn(block):
    layout = db.Layout()
    layout.dbu = 0.001
    top = block.draw(layout)
    return layout, top


@pytest.fixture(scope="module")
def dac5():
    block = blocks.Dac5()
    layout, top = drawn(block)
    return block, layout, top


def texts(layout, cell, datatype=25):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != datatype:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((info.layer, shape.text))
    return found


def pin_boxes(layout, cell, layer):
    index = layout.find_layer(layer, 2)
    return [] if index is None else [shape.dbbox() for shape in cell.shapes(index).each()]


# ---------------------------------------------------------------------------
# Current density
# ---------------------------------------------------------------------------

def test_every_current_wire_holds_its_metal_rule(dac5):
    block, _, _ = dac5
    assert block.wires
    assert overloaded(block.wires) == []
    nets = {net for net, _, _, _ in block.wires}
    assert {"OUTP", "OUTN", "VTT", "DRP", "DRN", "VSS", "VDDL"} <= nets
    assert {f"CS{index}" for index in range(1, 7)} <= nets


def test_rule_finds_a_wire_just_past_it():
    at_rule = ("OUTP", "Metal1", 3.52, 3.52)
    past = ("OUTP", "Metal1", 3.51, 3.52)
    upper = ("DRP", "Metal4", 1.76, 3.52)
    upper_past = ("DRP", "Metal4", 1.755, 3.52)
    assert overloaded([at_rule, upper]) == []
    assert overloaded([past, upper_past]) == [past, upper_past]
    assert overloaded([upper_past, at_rule]) == [upper_past]


def test_outputs_and_vtt_are_two_um_on_metal3_or_above(dac5):
    block, _, _ = dac5
    outputs = [wire for wire in block.wires if wire[0] in ("OUTP", "OUTN", "VTT")]
    assert outputs
    for net, metal, width, current in outputs:
        assert kit.METALS.index(metal) >= 2 and width >= 2.0, (net, metal, width)


def test_wires_follow_the_full_scale():
    low, high = blocks.Dac5(ifs=2.88), blocks.Dac5(ifs=3.52)
    drawn(low)
    drawn(high)
    widths = {block.ifs: {(net, metal): width for net, metal, width, _ in block.wires} for block in (low, high)}
    assert overloaded(low.wires) == [] and overloaded(high.wires) == []
    assert widths[3.52][("DRP", "Metal4")] >= widths[2.88][("DRP", "Metal4")]


def test_via_row_width_from_current():
    assert cuts_width(0.4, 0.0) == pytest.approx(0.3)
    assert cuts_width(0.41, 0.0) == pytest.approx(0.7)
    assert cuts_width(0.8, 0.0) == pytest.approx(0.7)
    assert cuts_width(0.81, 0.0) == pytest.approx(1.2)
    assert cuts_width(0.1, 0.6) == pytest.approx(0.6)


# ---------------------------------------------------------------------------
# Pins and probe labels
# ---------------------------------------------------------------------------

def test_every_port_is_a_pin_on_metal_in_the_top_cell(dac5):
    _, layout, top = dac5
    found = texts(layout, top)
    for port in PORTS:
        assert port in found, port
        layer, text = found[port][0]
        point = db.DPoint(text.x * layout.dbu, text.y * layout.dbu)
        assert any(box.contains(point) for box in pin_boxes(layout, top, layer)), port


def test_probed_nets_are_labelled_in_the_top_cell(dac5):
    _, layout, top = dac5
    found = texts(layout, top)
    for net in PROBES:
        assert net in found, net


def test_slave_outputs_are_labelled_in_the_logic(dac5):
    _, layout, _ = dac5
    found = texts(layout, layout.cell("dac5_logic"))
    assert set(dac5_logic.SLAVES) <= set(found)
    assert len(dac5_logic.SLAVES) == 12


def test_instances_carry_the_schematic_names(dac5):
    _, _, top = dac5
    names = {instance.property(NAME_PROPERTY) for instance in top.each_inst()}
    assert names == INSTANCES


# ---------------------------------------------------------------------------
# Arrays the block accepts
# ---------------------------------------------------------------------------
# Only the default array is signed off; these show that the floorplan draws
# every array that the block accepts, and adds no refusal of its own.

@pytest.mark.parametrize("options", [dict(pattern="row"), dict(dummies=0), dict(dummies=2)])
def test_other_arrays_are_drawn(options):
    block = blocks.Dac5(array=UnitArray(**options))
    _, top = drawn(block)
    assert overloaded(block.wires) == []
    assert len(list(top.each_inst())) == len(INSTANCES)


# ---------------------------------------------------------------------------
# Supply feeds
# ---------------------------------------------------------------------------

RETIME_IDDL_MA = 2.0


def test_block_feeds_the_logic_with_its_vddl_budget(dac5):
    block, _, _ = dac5
    feed = [wire for wire in block.wires if wire[0] == "VDDL"]
    assert feed and overloaded(feed) == []
    assert min(current for _, _, _, current in feed) >= RETIME_IDDL_MA


# The logic's VDDL pin stub is a 0.4 um Metal3 wire that the rows engine does
# not size, since a rail's taps are left out of its current rule, so the
# whole VDDL current of the retiming logic passes 0.8 mA of Metal3.
@pytest.mark.xfail(strict=True, reason="pocsteer:miss:logic_vddl_pin the logic's VDDL pin stub is 0.4 um of Metal3, "
                   "which carries 0.8 mA against the logic's own 2.0 mA VDDL row")
def test_logic_vddl_pin_carries_its_budget(dac5):
    _, layout, _ = dac5
    logic = layout.cell("dac5_logic")
    pin_layer = layout.find_layer(*kit.LAYERS["Metal3.pin"])
    text_layer = layout.find_layer(*kit.LAYERS["Metal3.text"])
    text = next(shape.text for shape in logic.shapes(text_layer).each()
                if shape.is_text() and shape.text.string == "VDDL")
    point = db.DPoint(text.x * layout.dbu, text.y * layout.dbu)
    pin = next(shape.dbbox() for shape in logic.shapes(pin_layer).each() if shape.dbbox().contains(point))
    stub = next(polygon.bbox().to_dtype(layout.dbu)
                for polygon in db.Region(logic.shapes(layout.layer(*kit.LAYERS["Metal3"]))).merged().each()
                if polygon.bbox().to_dtype(layout.dbu).contains(pin.center()))
    assert min(stub.width(), stub.height()) * kit.CURRENT_MA_PER_UM["Metal3"] >= RETIME_IDDL_MA
