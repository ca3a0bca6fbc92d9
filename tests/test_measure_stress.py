# ============================================================================
# test_measure_stress.py    device list and terminal stress figure
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pocsteer.measure import MeasureError, read, stress
from pocsteer.measure.__main__ import main
from pocsteer.measure.netlist import devices
from specs import bound

CASES = Path(__file__).parent / "cases"
DECK = ["stress_top.sp", "stress_cells.spice", "stress_models.lib"]

# The case's devices as ngspice names them, d g s b
LV = {
    "xb.x1.xn": ("xb.mid", "a", "xb.x1.s", "0"),
    "xb.x1.xp": ("xb.mid", "a", "vdd", "vdd"),
    "xb.x2.xn": ("y", "xb.mid", "xb.x2.s", "0"),
    "xb.x2.xp": ("y", "xb.mid", "vdd", "vdd"),
}
HV = {"xb.xh": ("y", "a", "vddh", "gnd")}
NODES = ["a", "vdd", "vddh", "xb.mid", "xb.x1.s", "xb.x2.s", "y"]


@pytest.fixture
def deck(tmp_path):
    for name in DECK:
        shutil.copy(CASES / name, tmp_path)
    return tmp_path / DECK[0]


def write(path, time, columns):
    """A wrdata file of the given node voltages, named as wrdata all names them."""
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet(time):
    return {node: np.zeros(len(time)) for node in NODES}


# ---------------------------------------------------------------------------
# Device list
# ---------------------------------------------------------------------------

def test_devices_flattened_to_ngspice_names(deck):
    found = devices(deck, "lv")
    assert {device.name: device.nodes for device in found} == LV
    assert {device.model for device in found} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert {device.name: device.nodes for device in devices(deck, "hv")} == HV


def test_names_match_what_ngspice_writes(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = deck.parent / "stress.dat"

    # The same figure from the hand-written device list
    wave = read(data)
    volts = lambda node: np.zeros(len(wave.time)) if node in ("0", "gnd") else wave[node]
    expected = max(abs(volts(a) - volts(b)).max()
                   for nodes in LV.values() for i, a in enumerate(nodes) for b in nodes[i + 1:])
    assert stress.measure(deck, data, "lv").volts == pytest.approx(expected, rel=1e-12)

    # VDDH ramps to 3.3 V against the hv device's grounded bulk
    assert stress.measure(deck, data, "hv").volts == pytest.approx(3.3, rel=1e-6)


def test_kind_missing_from_the_netlist_fails(tmp_path):
    deck = tmp_path / "lv_only.sp"
    deck.write_text("lv only\nx1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.end\n")
    assert len(devices(deck, "lv")) == 1
    with pytest.raises(MeasureError, match="no sg13_hv_nmos or sg13_hv_pmos device"):
        devices(deck, "hv")


def test_devices_after_end_and_in_control_are_not_read(tmp_path):
    deck = tmp_path / "ends.sp"
    deck.write_text("ends\nx1 a b 0 0 sg13_lv_nmos\n.control\nx2 a b 0 0 sg13_lv_nmos\n.endc\n"
                    ".end\nx3 a b 0 0 sg13_lv_nmos\n")
    assert [device.name for device in devices(deck, "lv")] == ["x1"]


@pytest.mark.parametrize("text, problem", [
    ("x1 a b 0 0 nocell\n", "subcircuit nocell is defined nowhere"),
    ("x1 a b 0 sg13_lv_nmos\n", "x1 has 3 nodes"),
    (".subckt c p q\nx1 p q 0 0 sg13_lv_nmos\n.ends\nx2 a c\n", "x2 has 1 nodes, c has 2 ports"),
    (".subckt c p\nx1 p 0 0 0 sg13_lv_nmos\n", "has no .ends"),
    (".subckt c p\n.subckt d q\n.ends\n.ends\n", "a .subckt inside"),
    (".subckt c p\nx1 p c\n.ends\nx0 a c\n", "nest deeper"),
    (".include absent.spice\n", "absent.spice: no such file"),
    (".lib absent.lib typ\n", "absent.lib: no such file"),
    (".subckt c p\nx1 p 0 0 0 sg13_lv_nmos\n.ends\n.subckt c p\nx1 p 0 0 0 sg13_lv_pmos\n.ends\nx0 a c\n",
     "bad.sp line 5: .subckt c is defined twice"),
    (".subckt\n.ends\n", "bad.sp line 2: .subckt without a name"),
    ("x1 a b 0 0 sg13_lv_nmos\n.ends\n", "bad.sp line 3: .ends without .subckt"),
    ("x1 w=1u\n", "bad.sp line 2: instance x1 names no subcircuit"),
    (".include\n", "bad.sp line 2: .include names no file"),
    (".include bad.sp\n", "bad.sp line 2: .*bad.sp includes itself"),
    ("+ x1 a b 0 0 sg13_lv_nmos\n", "bad.sp line 2: continuation with no line before it"),
])
def test_bad_netlists_fail(tmp_path, text, problem):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad netlist\n" + text + ".end\n")
    with pytest.raises(MeasureError, match=problem):
        devices(deck, "lv")


def test_continuation_opening_an_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n+ x1 a b 0 0 sg13_lv_nmos\n")
    deck = tmp_path / "top.sp"
    deck.write_text("top\n.include cells.spice\nx1 a b 0 0 sg13_lv_nmos\n.end\n")
    with pytest.raises(MeasureError, match="cells.spice line 2: continuation with no line before it"):
        devices(deck, "lv")


def test_unreadable_netlist_fails(deck, monkeypatch):
    def refuse(self, *args, **options):
        raise OSError(5, "Input/output error")

    with monkeypatch.context() as patch:
        patch.setattr(Path, "read_text", refuse)
        with pytest.raises(MeasureError, match="stress_top.sp: cannot read: .*Input/output error"):
            devices(deck, "lv")


@pytest.mark.parametrize("title", ["xor bench", "x9 a b 0 0 sg13_lv_nmos", "+ continued", ".subckt c p"])
def test_title_line_is_not_read(tmp_path, title):
    deck = tmp_path / "titled.sp"
    deck.write_text(f"{title}\nx1 a b 0 0 sg13_lv_nmos\n.end\n")
    assert [device.name for device in devices(deck, "lv")] == ["x1"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.sp: no such file"):
        devices(tmp_path / "absent.sp", "lv")


def test_unknown_kind_is_refused(deck):
    with pytest.raises(ValueError):
        devices(deck, "thick")


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------

def test_hand_calculation(deck, tmp_path):
    # A ramps 0 to 1.5 V and Y falls 1.2 V to 0 over 10 ns, MID sits at 0.6 V.
    # The largest lv voltage is A against ground at 10 ns, gate to source
    # and bulk of xb.x1.xn (1.5 V). A against VDD at 0 ns is only 1.2 V.
    time = np.linspace(0, 10e-9, 11)
    nodes = quiet(time)
    nodes["a"] = 1.5 * time / 10e-9
    nodes["y"] = 1.2 * (1 - time / 10e-9)
    nodes["vdd"][:] = 1.2
    nodes["xb.mid"][:] = 0.6
    result = stress.measure(deck, write(tmp_path / "data.dat", time, nodes), "lv")
    assert result.volts == pytest.approx(1.5, rel=1e-9)
    assert result.device == "xb.x1.xn" and result.terminals in (("g", "s"), ("g", "b"))
    assert result.time_ns == pytest.approx(10)
    assert result.devices == 4


def printed(capsys, kind):
    """The figure line of the command's output, as the sign-off reads it."""
    lines = capsys.readouterr().out.splitlines()
    name, value = lines[0].split(" = ")
    assert name == f"{kind}_stress_v"
    return float(value), lines[1]


@pytest.mark.parametrize("past, passes", [(0.0, True), (0.01, False)])
def test_limit(deck, tmp_path, capsys, past, passes):
    # The drain of xb.x2.xn dips below ground while its source sits 0.1 V
    # under the limit. The difference need not be exact in floating point
    # (1.55 V against -0.1 V is 1.6500000000000001), so the printed figure is
    # compared.
    limit = bound("lv_stress", "max")
    time = np.linspace(0, 4e-9, 5)
    nodes = quiet(time)
    nodes["y"] = np.array([0, 0, -0.1 - past, 0, 0])
    nodes["xb.x2.s"] = np.array([0, 0.5, limit - 0.1, 0.5, 0])
    data = write(tmp_path / "data.dat", time, nodes)
    assert main(["stress", "--kind", "lv", str(deck), str(data)]) == 0
    volts, where = printed(capsys, "lv")
    assert volts == pytest.approx(limit + past, abs=1e-9)
    assert (volts <= limit) == passes
    assert where == "stress: 4 lv devices, largest between d and s of xb.x2.xn at 2.0000 ns"


@pytest.mark.parametrize("high, low", [
    ("xb.x1.s", "xb.x2.s"), ("xb.x2.s", "xb.x1.s"), ("a", "y"), ("y", "a"), ("vdd", "xb.x1.s"),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_peak_on_any_terminal_of_any_device(deck, tmp_path, high, low, sign):
    # Two bumps at different times on nodes of different devices
    time = np.linspace(0, 4e-9, 5)
    nodes = quiet(time)
    nodes[high] = sign * np.array([0, 0, 0, 1.6, 0])
    nodes[low] = sign * np.array([0, 1.2, 0, 0, 0])
    result = stress.measure(deck, write(tmp_path / "data.dat", time, nodes), "lv")
    assert result.volts == pytest.approx(1.6)
    assert result.time_ns == pytest.approx(3)
    terminals = dict(zip("dgsb", LV[result.device]))
    assert high in (terminals[result.terminals[0]], terminals[result.terminals[1]])


def test_kind_counts_only_its_own_devices(deck, tmp_path):
    time = np.linspace(0, 4e-9, 5)
    nodes = quiet(time)
    nodes["xb.x1.s"] = np.array([0, 2.5, 0, 0, 0])
    nodes["vddh"] = np.array([0, 1, 2, 2, 2])
    data = write(tmp_path / "data.dat", time, nodes)
    assert stress.measure(deck, data, "lv").volts == pytest.approx(2.5)
    assert stress.measure(deck, data, "hv").volts == pytest.approx(2.0)


# ---------------------------------------------------------------------------
# Thick-oxide devices
# ---------------------------------------------------------------------------

HV_PAIR = ("hv pair\n"
           "xn dn gn sn bn sg13_hv_nmos w=1u l=0.45u\n"
           "xp dp gp sp bp sg13_hv_pmos w=1u l=0.45u\n"
           ".end\n")


def hv_pair(tmp_path, peaks):
    """The pair deck and a file of its nodes, quiet but for peaks {node: (row, volts)}."""
    deck = tmp_path / "hv_pair.sp"
    deck.write_text(HV_PAIR)
    time = np.linspace(0, 4e-9, 5)
    nodes = {f"{terminal}{side}": np.zeros(len(time)) for side in "np" for terminal in "dgsb"}
    for node, (row, volts) in peaks.items():
        nodes[node][row] = volts
    return deck, write(tmp_path / "data.dat", time, nodes)


@pytest.mark.parametrize("high, low", [("n", "p"), ("p", "n")])
def test_hv_peak_on_either_kind(tmp_path, high, low):
    # 3.4 V on one device's drain at 3 ns, 3.0 V on the other's gate at 1 ns
    deck, data = hv_pair(tmp_path, {f"d{high}": (3, 3.4), f"g{low}": (1, 3.0)})
    result = stress.measure(deck, data, "hv")
    assert result.volts == pytest.approx(3.4, abs=1e-9)
    assert result.device == f"x{high}" and result.terminals[0] == "d"
    assert result.time_ns == pytest.approx(3)
    assert result.devices == 2


@pytest.mark.parametrize("past, passes", [(0.0, True), (0.01, False)])
@pytest.mark.parametrize("side", ["n", "p"])
def test_hv_limit(tmp_path, capsys, side, past, passes):
    # The drain below ground, the source 0.1 V under the limit
    limit = bound("hv_stress", "max")
    deck, data = hv_pair(tmp_path, {f"d{side}": (2, -0.1 - past), f"s{side}": (2, limit - 0.1)})
    assert main(["stress", "--kind", "hv", str(deck), str(data)]) == 0
    volts, where = printed(capsys, "hv")
    assert volts == pytest.approx(limit + past, abs=1e-9)
    assert (volts <= limit) == passes
    assert where == f"stress: 2 hv devices, largest between d and s of x{side} at 2.0000 ns"


def test_hv_kind_missing_fails_with_data(tmp_path):
    # A deck of thin-oxide devices only, with every node written
    deck = tmp_path / "lv_only.sp"
    deck.write_text("lv only\nx1 a b c d sg13_lv_nmos w=1u l=0.13u\n.end\n")
    time = np.linspace(0, 4e-9, 5)
    data = write(tmp_path / "data.dat", time, {node: time * 0 + 1.0 for node in "abcd"})
    with pytest.raises(MeasureError, match="no sg13_hv_nmos or sg13_hv_pmos device"):
        stress.measure(deck, data, "hv")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("node", ["xb.x1.s", "xb.mid", "vdd"])
def test_missing_terminal_node_fails(deck, tmp_path, node):
    time = np.linspace(0, 4e-9, 5)
    nodes = quiet(time)
    del nodes[node]
    with pytest.raises(MeasureError, match=rf"data.dat: no vector for node {node} "):
        stress.measure(deck, write(tmp_path / "data.dat", time, nodes), "lv")


def test_garbled_data_fails(deck):
    with pytest.raises(MeasureError, match="wrdata_text.dat"):
        stress.measure(deck, CASES / "wrdata_text.dat", "lv")


def test_missing_data_fails(deck, tmp_path):
    with pytest.raises(MeasureError, match="absent.dat: no such file"):
        stress.measure(deck, tmp_path / "absent.dat", "lv")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_the_figure(deck, tmp_path, capsys):
    time = np.linspace(0, 4e-9, 5)
    nodes = quiet(time)
    nodes["vddh"] = np.array([0, 1, 2, 3.3, 3.3])
    data = str(write(tmp_path / "data.dat", time, nodes))
    assert main(["stress", "--kind", "lv", str(deck), data]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "lv_stress_v = 0"
    assert main(["stress", "--kind", "hv", str(deck), data]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "hv_stress_v = 3.3"
    assert all("=" not in line for line in lines[1:])


@pytest.mark.parametrize("kind", ["lv", "hv"])
def test_command_fails_without_a_figure(deck, tmp_path, capsys, kind):
    lone = tmp_path / "lone.sp"
    lone.write_text("lone\nx1 a b 0 0 sg13_hv_nmos\n.end\n")
    time = np.linspace(0, 4e-9, 5)
    data = str(write(tmp_path / "data.dat", time, {"a": time * 0, "b": time * 0}))
    failing = [[str(tmp_path / "absent.sp"), data],
               [str(deck), str(tmp_path / "absent.dat")],
               [str(deck), str(CASES / "wrdata_no_header.dat")]]
    if kind == "lv":
        failing.append([str(lone), data])
    for paths in failing:
        assert main(["stress", "--kind", kind, *paths]) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert len(captured.err.splitlines()) == 1


def test_command_needs_a_kind(deck, capsys):
    assert main(["stress", str(deck), "data.dat"]) == 2
    assert main(["stress", "--kind", "thick", str(deck), "data.dat"]) == 2
