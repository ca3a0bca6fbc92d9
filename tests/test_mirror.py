# ============================================================================
# test_mirror.py    cascode mirror primitive
# ============================================================================

import math
from collections import Counter

import pytest

from pocsteer import cli, kit, prims
from pocsteer.checks import enclosure
from pocsteer.prims import ParameterError
from pocsteer.prims.mirror import INPUT, OUTPUT, CascodeMirror

from test_bad_input import refused, sandbox  # noqa: F401
from test_prims import overloaded, subckt


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """cm1 and cm1p written once, each into its own folder."""
    folder = tmp_path_factory.mktemp("mirrors")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        for name, cell in prims.cells().items():
            if isinstance(cell, CascodeMirror):
                cell.write(folder / name)
    return folder


# ---------------------------------------------------------------------------
# Ratios
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [(1, 1), (1, 2), (2, 1), (32, 31)], ids=lambda ratio: f"{ratio[0]}:{ratio[1]}")
def test_device_counts_follow_the_ratio(tmp_path, ratio):
    mirror = prims.cascode_mirror(ratio=f"{ratio[0]}:{ratio[1]}", name="cm")
    mirror.write(tmp_path / "cm")
    header, devices = subckt(tmp_path / "cm" / "cm.spice")
    assert header == [".subckt", "cm", "IN", "OUT", "VC", "VSS"]
    kinds = Counter(device[0][:3] for device in devices)
    assert kinds["XMO"] == kinds["XCO"] == ratio[0]
    assert kinds["XMI"] == kinds["XCI"] == ratio[1]

    # Output and input units by their nets
    output = [device for device in devices if device[1:4] == ["XO", "IN", "VSS"]]
    input_ = [device for device in devices if device[1:4] == ["XI", "IN", "VSS"]]
    cascodes = [device for device in devices if device[2:4] == ["VC", "XO"]], \
               [device for device in devices if device[2:4] == ["VC", "XI"]]
    assert (len(output), len(input_)) == ratio
    assert (len(cascodes[0]), len(cascodes[1])) == ratio
    assert all(device[1] == "OUT" for device in cascodes[0])
    assert all(device[1] == "IN" for device in cascodes[1])

    # Layout instances match the netlist, device cell by device cell
    layout, top = mirror.layout()
    assert sum(1 for instance in top.each_inst() if instance.cell.name.startswith("sg13_hv_nmos")) == len(devices)


@pytest.mark.parametrize("ratio", [(1, 1), (1, 2), (8, 8), (32, 31), (64, 64)], ids=str)
def test_groups_share_the_centroid(ratio):
    grid = CascodeMirror(ratio=ratio).grid()
    width = len(grid[0])
    for group in (OUTPUT, INPUT):
        sites = [(row, column) for row, line in enumerate(grid) for column, site in enumerate(line) if site == group]
        assert len(sites) == ratio[0 if group == OUTPUT else 1]
        centre_row = sum(row for row, _ in sites) / len(sites)
        centre_column = sum(column for _, column in sites) / len(sites)
        assert abs(centre_column - (width - 1) / 2) <= 1.0
        assert abs(centre_row - (len(grid) - 1) / 2) <= 1.0


def test_every_ratio_places():
    # Two odd counts with no spare site once failed, 3:5 and 33:31 among them
    most = CascodeMirror.__dataclass_fields__["ratio"].metadata["most"]
    for output in range(1, most + 1):
        for input_ in range(1, most + 1):
            assert len(CascodeMirror(ratio=(output, input_)).grid()) >= 1


@pytest.mark.parametrize("ratio", [(3, 5), (33, 31), (1, 3)], ids=str)
def test_two_odd_counts_build(tmp_path, ratio):
    mirror = CascodeMirror(ratio=ratio, name="cm")
    mirror.write(tmp_path / "cm")
    header, devices = subckt(tmp_path / "cm" / "cm.spice")
    assert sum(device[0].startswith("XMO") for device in devices) == ratio[0]


def test_ratio_forms_agree():
    assert prims.cascode_mirror(ratio="32:31") == prims.cascode_mirror(ratio=(32, 31)) == prims.cascode_mirror()
    assert prims.cascode_mirror(ratio=[1, 2]).ratio == (1, 2)
    assert prims.cascode_mirror(w=1.5e-6, cascode_l=0.45e-6).w == 1.5


def test_output_current_follows_the_ratio():
    mirror = CascodeMirror(ratio=(32, 31), input_ma=0.1)
    assert mirror.output_ma == pytest.approx(0.1 * 32 / 31)


# ---------------------------------------------------------------------------
# Written cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, rail", [("cm1", "VSS"), ("cm1p", "VDD")])
def test_ports(written, name, rail):
    header, devices = subckt(written / name / f"{name}.spice")
    assert header[2:] == ["IN", "OUT", "VC", rail]
    assert all("m=1" in device for device in devices)


@pytest.mark.parametrize("name", ["cm1", "cm1p"])
def test_written_mirrors_are_enclosed(written, name):
    cell = prims.cells()[name]
    [result] = enclosure.check(written / name / f"{name}.gds", [name], cell.ring_kind, cell.spacing)
    assert result.ok, result.problems
    assert result.min_space_um >= cell.spacing


@pytest.mark.parametrize("ratio", [(32, 31), (64, 64), (1, 64)], ids=str)
def test_mirror_wires_meet_rating(ratio):
    mirror = CascodeMirror(ratio=ratio, input_ma=2.0 if ratio[0] <= ratio[1] else 1.0)
    mirror.layout()
    assert mirror.wires
    assert overloaded(mirror.wires) == []


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("argv, parameter, piece", [
    (["--ratio", "1.5:1"], "argument --ratio", "not a ratio of whole unit counts"),
    (["--ratio", "3:2:1"], "argument --ratio", "not a ratio of whole unit counts"),
    (["--ratio", "two:one"], "argument --ratio", "not a ratio of whole unit counts"),
    (["--ratio", "-1:2"], "argument --ratio", "not a ratio of whole unit counts"),
    (["--ratio", "0:1"], "ratio:", "from 1 to 64"),
    (["--ratio", "65:1"], "ratio:", "from 1 to 64"),
    (["--ratio", "1:65"], "ratio:", "from 1 to 64"),
    (["--flavour", "nmos_lv"], "flavour:", "nmos_hv, pmos_hv"),
    (["--l", "0.44u"], "l:", "0.45 to 20 um"),
    (["--cascode-l", "0.44u"], "cascode_l:", "0.45 to 20 um"),
    (["--w", "0.235u"], "w:", "0.24 to 20 um"),
    (["--cascode-w", "0.235u"], "cascode_w:", "0.24 to 20 um"),
    (["--w", "0"], "w:", "0.24 to 20 um"),
    (["--w", "-1u"], "w:", "0.24 to 20 um"),
    (["--w", "0.255u"], "w:", "0.01 um"),
    (["--cascode-w", "0.255u"], "cascode_w:", "0.01 um"),
    (["--cascode_w", "10u"], "unrecognized arguments", "--cascode_w"),
    (["--cascode_l", "1u"], "unrecognized arguments", "--cascode_l"),
], ids=lambda value: " ".join(value) if isinstance(value, list) else None)
def test_mirror_command_refusals(sandbox, capsys, argv, parameter, piece):  # noqa: F811
    refused(sandbox, capsys, ["prim", "mirror", *argv, "-o", "out"], parameter, piece)


@pytest.mark.parametrize("options, parameter", [
    ({"ratio": "1.5:1"}, "ratio:"),
    ({"ratio": (32.0, 31)}, "ratio:"),
    ({"ratio": (True, 1)}, "ratio:"),
    ({"ratio": (1, 2, 3)}, "ratio:"),
    ({"ratio": 32 / 31}, "ratio:"),
    ({"ratio": (0, 1)}, "ratio:"),
    ({"ratio": None}, "ratio:"),
    ({"w": math.nan}, "w:"),
    ({"cascode_l": 0.4e-6}, "cascode_l:"),
    ({"flavour": "hv"}, "flavour:"),
], ids=str)
def test_bad_mirror_call(options, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}"):
        prims.cascode_mirror(**options)


def test_ratio_at_its_limits():
    for ratio in ((1, 64), (64, 1), (64, 64)):
        CascodeMirror(ratio=ratio)


def test_mirror_in_the_command():
    assert cli.build_parser().parse_args(["prim", "mirror", "--ratio", "1:2", "-o", "x"]).ratio == "1:2"
    options = cli.build_parser().parse_args(["prim", "mirror", "--cascode-w", "8u", "--cascode-l", "1u", "-o", "x"])
    assert (options.cascode_w, options.cascode_l) == pytest.approx((8e-6, 1e-6))
    assert prims.by_command()["mirror"] is CascodeMirror
    assert kit.LMIN["hv"] == CascodeMirror.__dataclass_fields__["l"].metadata["least"]
