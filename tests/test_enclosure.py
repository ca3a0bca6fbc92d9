# ============================================================================
# test_enclosure.py    guard-ring enclosure check on synthetic layouts
# ============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from pocsteer import kit
from pocsteer.checks import enclosure
from pocsteer.draw import Canvas
from pocsteer.prims.loads import Loads
from pocsteer.prims.ring import Ring

CASES = Path(__file__).parent / "cases"
WIDTH = 0.5

# The design's ring spacing of the synthetic cells, um
SPACING = 0.3


# ---------------------------------------------------------------------------
# Layout builders, um
# ---------------------------------------------------------------------------

def _box(layout, left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(layout.dbu))


def _frame(layout, inner, width, grow=0.0):
    left, bottom, right, top = inner
    outer = _box(layout, left - width - grow, bottom - width - grow,
                 right + width + grow, top + width + grow)
    return outer - _box(layout, left + grow, bottom + grow, right - grow, top - grow)


def _put(layout, cell, name, region):
    cell.shapes(layout.layer(*kit.LAYERS[name])).insert(region)


def _device(layout, cell, bottom, implant):
    _put(layout, cell, "Activ", _box(layout, 0, bottom, 2, bottom + 1))
    _put(layout, cell, "GatPoly", _box(layout, 0.9, bottom - 0.15, 1.1, bottom + 1.15))
    _put(layout, cell, implant, _box(layout, -0.03, bottom - 0.03, 2.03, bottom + 1.03))


def make_cell(layout, name, ring=True, space=(1.0, 1.0, 1.0, 1.0), kind="ptap",
              activ_gap=False, metal_gap=False, contacts=True, rows=1,
              loose_row=False):
    """Devices at x 0..2 um, stacked 2 um apart, with an optional ring."""
    cell = layout.create_cell(name)
    implant = "nSD" if kind == "ptap" else "pSD"
    for row in range(rows):
        _device(layout, cell, 2.0 * row, implant)
    height = 2.0 * (rows - 1) + 1.0
    inner = (-space[0], -space[1], 2 + space[2], height + space[3])

    # Tap rows between devices, joined to the ring or free
    for row in range(rows - 1):
        left, right = (0, 2) if loose_row else (inner[0], inner[2])
        tap = _box(layout, left, 2.0 * row + 1.3, right, 2.0 * row + 1.7)
        _put(layout, cell, "Activ", tap)
        _put(layout, cell, "pSD", tap.sized(30))
        contact = _box(layout, 0.5, 2.0 * row + 1.42, 0.66, 2.0 * row + 1.58)
        _put(layout, cell, "Cont", contact)

    if ring:
        activ = _frame(layout, inner, WIDTH)
        metal = _frame(layout, inner, WIDTH)
        gap = _box(layout, inner[2] - 0.1, 0.2, inner[2] + WIDTH + 0.1, 0.5)
        if activ_gap:
            activ -= gap
        if metal_gap:
            metal -= gap
        _put(layout, cell, "Activ", activ)
        _put(layout, cell, "Metal1", metal)
        implant = "pSD" if kind == "ptap" else "nSD"
        _put(layout, cell, implant, _frame(layout, inner, WIDTH, 0.03))
        for x in (0.5, 1.5) if contacts else ():
            contact = _box(layout, x, inner[1] - 0.33, x + 0.16, inner[1] - 0.17)
            _put(layout, cell, "Cont", contact)
    if kind == "ntap":
        well = _box(layout, inner[0] - 1, inner[1] - 1, inner[2] + 1, inner[3] + 1)
        _put(layout, cell, "NWell", well)
    return cell


def write(tmp_path, **cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, options in cells.items():
        make_cell(layout, name, **options)
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    return path


def one(tmp_path, kind="ptap", spacing=SPACING, **options):
    path = write(tmp_path, top=options)
    [result] = enclosure.check(path, ["top"], kind=kind, spacing=spacing)
    return result


# ---------------------------------------------------------------------------
# Ring shapes
# ---------------------------------------------------------------------------

def test_good_ring_passes(tmp_path):
    result = one(tmp_path)
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(1.0)


def test_ring_removed_fails(tmp_path):
    result = one(tmp_path, ring=False)
    assert not result.ok
    assert "no closed ptap ring" in result.problems[0]


def test_gap_in_ring_activ_fails(tmp_path):
    result = one(tmp_path, activ_gap=True)
    assert not result.ok
    assert result.problems == ["no closed ptap ring around the device Activ"]


def test_gap_in_ring_metal_only_fails(tmp_path):
    result = one(tmp_path, metal_gap=True)
    assert not result.ok
    assert any("Metal1" in problem for problem in result.problems)
    assert result.problems == ["Metal1 on the ptap ring is not closed"]


def test_ring_without_contacts_fails(tmp_path):
    result = one(tmp_path, contacts=False)
    assert not result.ok
    assert any("Cont" in problem for problem in result.problems)
    assert result.problems == ["ptap ring carries no Cont"]


def test_device_outside_ring_fails(tmp_path):
    layout = db.Layout()
    cell = make_cell(layout, "top")
    _device(layout, cell, 6.0, "nSD")
    path = tmp_path / "outside.gds"
    layout.write(str(path))
    [result] = enclosure.check(path, ["top"], "ptap", SPACING)
    assert not result.ok
    assert result.problems == ["no closed ptap ring around the device Activ"]


def test_wrong_kind_fails(tmp_path):
    path = write(tmp_path, top={"kind": "ntap"})
    [as_ptap] = enclosure.check(path, ["top"], "ptap", SPACING)
    [as_ntap] = enclosure.check(path, ["top"], "ntap", SPACING)
    assert not as_ptap.ok
    assert as_ptap.problems == ["no closed ptap ring around the device Activ"]
    assert as_ntap.ok, as_ntap.problems


@pytest.mark.parametrize("loose_row", [False, True])
def test_inner_tap_row_without_ring_fails(tmp_path, loose_row):
    result = one(tmp_path, ring=False, rows=2, loose_row=loose_row)
    assert not result.ok
    assert result.problems == ["no closed ptap ring around the device Activ"]


def test_inner_tap_rows_joined_to_ring_pass(tmp_path):
    result = one(tmp_path, rows=3)
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(0.3)


def test_loose_inner_tap_rows_inside_ring_pass(tmp_path):
    assert one(tmp_path, rows=2, loose_row=True).ok


def test_cell_without_devices_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    _put(layout, cell, "Activ", _frame(layout, (0, 0, 3, 3), WIDTH))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    [result] = enclosure.check(path, ["top"], "ptap", SPACING)
    assert not result.ok
    assert result.problems == ["no device Activ or resistor body to ring"]


# ---------------------------------------------------------------------------
# Resistor bodies
# ---------------------------------------------------------------------------
# A cell with no transistor rings the bodies under its rppd marker, with the
# poly heads outside the marker as Magic draws them.

def resistor_cell(tmp_path, ring=True, space=1.0, marker=True, activ_gap=False, outside=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    _put(layout, cell, "GatPoly", _box(layout, 0, 0, 2, 0.5) + _box(layout, 0, 4.5, 2, 5))
    if marker:
        _put(layout, cell, "RPPD", _box(layout, 0, 0.5, 2, 4.5))
    if outside:
        # A second body, 3 um right of the ring
        _put(layout, cell, "GatPoly", _box(layout, 7, 0, 9, 0.5) + _box(layout, 7, 4.5, 9, 5))
        _put(layout, cell, "RPPD", _box(layout, 7, 0.5, 9, 4.5))
    if ring:
        inner = (-space, -space, 2 + space, 5 + space)
        activ = _frame(layout, inner, WIDTH)
        if activ_gap:
            activ -= _box(layout, inner[2] - 0.1, 2.0, inner[2] + WIDTH + 0.1, 2.3)
        _put(layout, cell, "Activ", activ)
        _put(layout, cell, "Metal1", _frame(layout, inner, WIDTH))
        _put(layout, cell, "pSD", _frame(layout, inner, WIDTH, 0.03))
        _put(layout, cell, "Cont", _box(layout, 0.5, inner[1] - 0.33, 0.66, inner[1] - 0.17))
    path = tmp_path / "resistor.gds"
    layout.write(str(path))
    [result] = enclosure.check(path, ["top"], "ptap", SPACING)
    return result


def test_ringed_resistor_passes(tmp_path):
    result = resistor_cell(tmp_path)
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(1.0)


def test_resistor_without_ring_fails(tmp_path):
    assert resistor_cell(tmp_path, ring=False).problems == ["no closed ptap ring around the resistor body"]


def test_resistor_spacing_at_design_passes(tmp_path):
    assert resistor_cell(tmp_path, space=SPACING).ok


def test_resistor_spacing_just_below_design_fails(tmp_path):
    result = resistor_cell(tmp_path, space=0.295)
    assert result.problems == [f"resistor body is 0.295 um from the ptap ring, below {SPACING:.3f} um"]


def test_poly_without_rppd_marker_is_no_device(tmp_path):
    result = resistor_cell(tmp_path, marker=False)
    assert result.problems == ["no device Activ or resistor body to ring"]


def test_gap_in_resistor_ring_fails(tmp_path):
    result = resistor_cell(tmp_path, activ_gap=True)
    assert result.problems == ["no closed ptap ring around the resistor body"]


def test_resistor_body_outside_ring_fails(tmp_path):
    result = resistor_cell(tmp_path, outside=True)
    assert result.problems == ["no closed ptap ring around the resistor body"]


def test_transistors_are_the_devices_of_a_mixed_cell(tmp_path):
    # A cell with a transistor is checked on its device Activ alone, so a
    # resistor body outside its ring is not seen.
    layout = db.Layout()
    cell = make_cell(layout, "top")
    _put(layout, cell, "GatPoly", _box(layout, 6, 0, 8, 0.5) + _box(layout, 6, 4.5, 8, 5))
    _put(layout, cell, "RPPD", _box(layout, 6, 0.5, 8, 4.5))
    path = tmp_path / "mixed.gds"
    layout.write(str(path))
    [result] = enclosure.check(path, ["top"], "ptap", SPACING)
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Load cells
# ---------------------------------------------------------------------------
# rl50 as the loads generator draws it: rppd bodies and no transistor. Its
# ring is the generator's, or none, or a ring drawn here by the library's
# Canvas.ring at a chosen space from the bodies. The check is held to the
# generator's ring spacing, as `pocsteer cells --rings` prints it.

LOADS_SPACING = Loads().spacing


def loads_cell(tmp_path, ring="ptap", body_space=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Loads(ring=ring).draw(layout)
    if body_space is not None:
        bodies = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["RPPD"]))).bbox().to_dtype(layout.dbu)
        outer = bodies.enlarged(body_space + Ring.width, body_space + Ring.width)
        Canvas(layout, cell).ring(outer, Ring.width, "ptap")
    path = tmp_path / f"{cell.name}.gds"
    layout.write(str(path))
    [result] = enclosure.check(path, [cell.name], "ptap", LOADS_SPACING)
    assert result.cell == "rl50"
    return result


def test_loads_in_their_ptap_ring_pass(tmp_path):
    # The generator spaces its ring from the cell's drawn shapes, and the
    # extension block stands 0.2 um past the outer bodies
    result = loads_cell(tmp_path)
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(LOADS_SPACING + 0.2)


def test_loads_with_ring_removed_fail(tmp_path):
    result = loads_cell(tmp_path, ring="none")
    assert result.problems == ["no closed ptap ring around the resistor body"]


def test_loads_ring_at_spacing_passes(tmp_path):
    result = loads_cell(tmp_path, ring="none", body_space=LOADS_SPACING)
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(LOADS_SPACING)


def test_loads_ring_just_inside_spacing_fails(tmp_path):
    result = loads_cell(tmp_path, ring="none", body_space=LOADS_SPACING - 0.005)
    assert result.min_space_um == pytest.approx(LOADS_SPACING - 0.005)
    assert result.problems == [f"resistor body is {LOADS_SPACING - 0.005:.3f} um from the ptap ring, "
                               f"below {LOADS_SPACING:.3f} um"]


# ---------------------------------------------------------------------------
# Spacing
# ---------------------------------------------------------------------------

def test_spacing_just_below_design_fails(tmp_path):
    result = one(tmp_path, space=(1.0, 1.0, 0.295, 1.0))
    assert not result.ok
    assert result.min_space_um == pytest.approx(0.295)
    assert result.problems == [f"device Activ is 0.295 um from the ptap ring, below {SPACING:.3f} um"]


def test_spacing_at_design_passes(tmp_path):
    result = one(tmp_path, space=(1.0, 1.0, 0.3, 1.0))
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(SPACING)


def test_spacing_is_the_designs_not_the_activ_rule(tmp_path):
    # 0.25 um clears the Activ space rule but not a 0.3 um design spacing
    result = one(tmp_path, space=(1.0, 1.0, 0.25, 1.0))
    assert kit.RULES["Act.b"] < 0.25
    assert not result.ok
    assert result.problems == [f"device Activ is 0.250 um from the ptap ring, below {SPACING:.3f} um"]


def test_distant_ring_is_measured(tmp_path):
    # The search doubles from 0.3 um seven times before it reaches 25 um
    result = one(tmp_path, space=(25.0, 25.0, 25.0, 25.0))
    assert result.ok, result.problems
    assert result.min_space_um == pytest.approx(25.0)


def test_spacing_wider_than_the_cell(tmp_path):
    result = one(tmp_path, spacing=100.0)
    assert result.min_space_um == pytest.approx(1.0)
    assert result.problems == ["device Activ is 1.000 um from the ptap ring, below 100.000 um"]


def test_spacing_must_be_given(tmp_path):
    with pytest.raises(ValueError, match="spacing"):
        enclosure.check(write(tmp_path, top={}), ["top"], "ptap", None)


@pytest.mark.parametrize("space", [(0.5, 1.0, 0.3, 1.0), (0.3, 1.0, 0.5, 1.0),
                                   (1.0, 0.3, 1.0, 0.5), (1.0, 0.5, 1.0, 0.3)])
def test_least_space_is_reported(tmp_path, space):
    assert one(tmp_path, space=space).min_space_um == pytest.approx(0.3)


def test_spacing_argument(tmp_path):
    assert not one(tmp_path, spacing=1.01).ok
    assert one(tmp_path, spacing=1.01).problems == ["device Activ is 1.000 um from the ptap ring, below 1.010 um"]
    assert one(tmp_path, spacing=1.0).ok
    assert one(tmp_path, spacing=1.0).min_space_um == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(enclosure.EnclosureError, match="absent.gds: no such file"):
        enclosure.check(tmp_path / "absent.gds", ["top"], "ptap", SPACING)


def test_garbled_file_fails():
    with pytest.raises(enclosure.EnclosureError, match="cannot read .*garbled_layout.txt"):
        enclosure.check(CASES / "garbled_layout.txt", ["top"], "ptap", SPACING)


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path, top={})
    [result] = enclosure.check(path, ["nocell"], "ptap", SPACING)
    assert not result.ok
    assert result.problems == ["cell nocell is not in the GDS"]


def test_empty_cell_list_fails(tmp_path):
    with pytest.raises(enclosure.EnclosureError, match="no cells given"):
        enclosure.check(write(tmp_path, top={}), [], "ptap", SPACING)


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown ring kind 'nokind'"):
        enclosure.check(write(tmp_path, top={}), ["top"], "nokind", SPACING)


@pytest.mark.parametrize("order", [["ringed", "bare"], ["bare", "ringed"]])
def test_cell_order_does_not_matter(tmp_path, order):
    path = write(tmp_path, ringed={}, bare={"ring": False})
    results = {result.cell: result for result in enclosure.check(path, order, "ptap", SPACING)}
    assert results["ringed"].ok
    assert not results["bare"].ok
    assert results["bare"].problems == ["no closed ptap ring around the device Activ"]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_exit_codes(tmp_path, capsys):
    path = str(write(tmp_path, ringed={}, bare={"ring": False}))

    assert enclosure.main([path, "ringed", "--spacing", "0.3"]) == 0
    out = capsys.readouterr().out
    assert "ringed ring ptap closed, space 1.000 um, PASS" in out
    assert out.splitlines()[-1] == "enclosure: PASS"

    for argv in ([path, "bare", "ringed"], [path, "ringed", "bare"]):
        assert enclosure.main([*argv, "--spacing", "0.3"]) == 1
        out = capsys.readouterr().out
        assert "enclosure: bare FAIL no closed ptap ring" in out
        assert out.splitlines()[-1] == "enclosure: FAIL"

    failing = ([str(tmp_path / "absent.gds"), "ringed", "--spacing", "0.3"],
               [str(CASES / "garbled_layout.txt"), "ringed", "--spacing", "0.3"],
               [path, "nocell", "--spacing", "0.3"],
               [path, "ringed", "--kind", "nokind", "--spacing", "0.3"],
               [path, "ringed", "--spacing", "0"],
               [path, "ringed"],
               [path, "--spacing", "0.3"])
    for argv in failing:
        assert enclosure.main(argv) != 0
        assert "FAIL" in capsys.readouterr().out
