# ============================================================================
# test_dac5_block.py    dac5 block: call, command, refusals, netlist
# ============================================================================

import re
import subprocess
import sys

import klayout.db as db
import pytest

from pocsteer import blocks, cli, prims
from pocsteer.blocks.dac5_layout import NAME_PROPERTY
from pocsteer.cells import dac5_bias
from pocsteer.prims import ParameterError

SEGMENTS = (8, 8, 8, 4, 2, 1)
CELLS = {"dac5", "cs31seg", "dac5_sw8", "dac5_sw4", "dac5_sw2", "dac5_sw1", "dac5_cascode",
         "dac5_loads", "dac5_bias", "dac5_logic"}


def blocks_of(path):
    """Each .subckt block of a netlist by cell name, as lists of split lines."""
    found, block = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            block = found.setdefault(words[1], [words])
        elif words[:1] == [".ends"]:
            block = None
        elif block is not None and words and not line.startswith("*"):
            block.append(words)
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(home))
        array = prims.unit_array(31, pattern="centroid", dummies=1)
        folder = blocks.dac5(array=array).write(tmp_path_factory.mktemp("out") / "dac5")
    return folder


# ---------------------------------------------------------------------------
# Segmentation
# ---------------------------------------------------------------------------

def test_segments_follow_the_counts():
    block = blocks.dac5()
    assert block.segments == SEGMENTS
    assert block.array.groups == SEGMENTS
    assert block.array.name == "cs31seg"


def test_given_array_keeps_its_pattern_and_dummies():
    block = blocks.dac5(array=prims.unit_array(31, pattern="row", dummies=2))
    assert (block.array.pattern, block.array.dummies, block.array.groups) == ("row", 2, SEGMENTS)


def test_switch_pairs_scale_with_their_segments():
    parts = blocks.dac5().parts
    for units in set(SEGMENTS):
        pair = parts[f"dac5_sw{units}"]
        assert (pair.w, pair.fingers) == (5.0 * units, units)


@pytest.mark.parametrize("ifs, width", [(3.2e-3, 46.5), (2.88e-3, 51.67), (3.52e-3, 42.27)])
def test_reference_mirrors_one_unit(ifs, width):
    # A unit of 48 um carries IBIAS x 48 / reference, a 31st of the full scale
    block = blocks.dac5(ifs=ifs)
    assert block.reference_um == width
    assert 0.1 * 48.0 / width * 31 == pytest.approx(ifs * 1e3, rel=2e-4)
    fingers, trim = dac5_bias.reference(width)
    assert fingers * dac5_bias.FINGER + trim == pytest.approx(width)
    assert dac5_bias.TRIM_LEAST <= trim < dac5_bias.FINGER + dac5_bias.TRIM_LEAST


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    ({"msb_unary": 2}, "add up to 23 units, they must add up to the 31 of the array"),
    ({"lsb_binary": 4}, "add up to 63 units, they must add up to the 31 of the array"),
    ({"msb_unary": 0}, "msb_unary: 0 is below the range, it must be a whole number from 1 to 31"),
    ({"lsb_binary": -1}, "lsb_binary: -1 is below the range, it must be a whole number from 1 to 6"),
    ({"msb_unary": 7, "lsb_binary": 2}, "they must be 3 and 3"),
    ({"ifs": 2.87e-3}, "ifs: 2.87 mA is below the range, it must be 2.88 to 3.52 mA"),
    ({"ifs": 3.53e-3}, "ifs: 3.53 mA is above the range, it must be 2.88 to 3.52 mA"),
    ({"ifs": 3.2}, "Python currents are in amperes"),
    ({"array": "cs31"}, "array: 'cs31' is not a unit array"),
])
def test_call_refusals(options, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        blocks.dac5(**options)


def test_array_with_another_unit_count_is_refused():
    array = prims.unit_array(30, groups=[8, 8, 8, 4, 2])
    with pytest.raises(ParameterError, match=r"^array: 30 units, it must have the 31 units"):
        blocks.dac5(array=array)


def test_array_with_another_unit_is_refused():
    array = prims.unit_array(31, w=24e-6, l=1e-6, fingers=4)
    with pytest.raises(ParameterError, match=r"^array: a unit of 24 um / 1 um in 4 fingers"):
        blocks.dac5(array=array)


@pytest.mark.parametrize("ifs", [2.88e-3, 3.52e-3])
def test_full_scale_ends_are_accepted(ifs):
    assert blocks.dac5(ifs=ifs).ifs == pytest.approx(ifs * 1e3)


@pytest.mark.parametrize("argv, piece", [
    (["--msb-unary", "2"], "msb_unary, lsb_binary: 2 unary and 3 binary segments add up to 23 units"),
    (["--msb-unary", "0"], "msb_unary: 0 is below the range"),
    (["--lsb-binary", "-1"], "lsb_binary: -1 is below the range"),
    (["--ifs", "2.87m"], "ifs: 2.87 mA is below the range, it must be 2.88 to 3.52 mA"),
    (["--ifs", "3.53m"], "ifs: 3.53 mA is above the range, it must be 2.88 to 3.52 mA"),
    (["--ifs", "3.2x"], "argument --ifs: '3.2x' is not a number, it must be 2.88 to 3.52 mA"),
    (["--msb_unary", "3"], "unrecognized arguments: --msb_unary"),
])
def test_command_refusals(tmp_path, capsys, argv, piece):
    code = cli.main(["block", "dac5", *argv, "-o", str(tmp_path / "new" / "dac5")])
    error = capsys.readouterr().err
    assert code == 2
    lines = error.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"pocsteer: {piece}"), error
    assert list(tmp_path.iterdir()) == []


def test_command_exit_status_in_a_process(tmp_path):
    run = subprocess.run([sys.executable, "-m", "pocsteer.cli", "block", "dac5", "--ifs", "3.53m",
                          "-o", str(tmp_path / "dac5")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 2
    assert "ifs: 3.53 mA is above the range" in run.stderr
    assert "Traceback" not in run.stderr
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def test_views_of_the_block_and_its_cells(written):
    names = {path.name for path in written.iterdir()}
    assert names == {"dac5.gds", "dac5.spice"} | {f"{cell}.{view}" for cell in CELLS for view in ("sch", "sym")}
    assert not list(written.parent.glob(".dac5.*"))


def test_netlist_holds_every_cell_once(written):
    found = blocks_of(written / "dac5.spice")
    assert set(found) == CELLS
    assert found["dac5"][0][2:] == ["D4", "D3", "D2", "D1", "D0", "CLK", "IBIAS", "OUTP", "OUTN",
                                    "VTT", "VDDH", "VDDL", "VSS"]


def test_instances_of_own_cells(written):
    found = blocks_of(written / "dac5.spice")
    instances = {words[0]: words for words in found["dac5"][1:]}
    pairs = [instances[f"xsw{path}"] for path in range(1, 7)]
    assert [pair[-1] for pair in pairs] == [f"dac5_sw{units}" for units in SEGMENTS]

    # A control at 1 steers its segment into OUTN through GN and DRN
    assert pairs[0][1:7] == ["DRP", "DRN", "GP1", "GN1", "CS1", "VSS"]
    assert instances["xcasn"][1:-1] == ["OUTN", "VCAS", "DRN", "VBN", "VSS"]
    assert instances["xarray"][1:-1] == ["VBN", "CS1", "CS2", "CS3", "CS4", "CS5", "CS6", "VSS"]
    assert instances["xbias"][1:-1] == ["IBIAS", "VBN", "VCAS", "DRP", "DRN", "VDDH", "VDDL", "VSS"]
    assert instances["xloads"][1:-1] == ["VTT", "OUTP", "VTT", "OUTN", "VSS"]


def test_no_m_on_own_cells(written):
    found = blocks_of(written / "dac5.spice")
    for words in found["dac5"][1:]:
        assert not any(word.lower().startswith("m=") for word in words), words


def test_load_bodies_are_tied_to_vss(written):
    found = blocks_of(written / "dac5.spice")
    resistors = [words for words in found["dac5_loads"][1:] if "rppd" in words]
    assert resistors and all(words[3] == "VSS" for words in resistors)


def test_block_writes_its_layout(written):
    layout = db.Layout()
    layout.read(str(written / "dac5.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["dac5"]


def test_array_keeps_its_signed_off_outline(written):
    # A refingered array would turn the 216 um x 65 um outline on end
    layout = db.Layout()
    layout.read(str(written / "dac5.gds"))
    placed = [instance for instance in layout.top_cell().each_inst()
              if instance.property(NAME_PROPERTY) == "xarray"]
    assert len(placed) == 1
    _, alone = blocks.Dac5().array.layout()
    assert placed[0].cell.name == alone.name == "cs31seg"
    assert placed[0].cell.dbbox() == alone.dbbox()
    box = placed[0].dbbox()
    outline = (alone.dbbox().width(), alone.dbbox().height())
    assert (box.width(), box.height()) == pytest.approx(outline, abs=1e-6)
    assert outline == pytest.approx((215.8, 64.8), abs=0.05)


# ---------------------------------------------------------------------------
# Composition
# ---------------------------------------------------------------------------

def test_cells_drawn_into_one_layout_share_their_devices():
    # The switch pairs share their finger device, so a second load of it
    # would show as a renamed copy
    parts = {name: part for name, part in blocks.dac5().parts.items() if name not in ("dac5_bias", "dac5_logic")}
    shared = db.Layout()
    shared.dbu = 0.001
    alone = set()
    for part in parts.values():
        part.draw(shared)
        single = db.Layout()
        single.dbu = 0.001
        part.draw(single)
        alone |= {single.cell(index).name for index in range(single.cells())}
    names = [shared.cell(index).name for index in range(shared.cells())]
    assert len(names) == len(set(names))
    assert set(names) == alone
