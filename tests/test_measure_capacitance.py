# ============================================================================
# test_measure_capacitance.py    net capacitance of extracted netlists
# ============================================================================

from pathlib import Path

import pytest

from pocsteer.measure import MeasureError
from pocsteer.measure.__main__ import main
from pocsteer.measure.capacitance import measure, number

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "capacitance_small.spice"

# The small case by hand, fF. C5 joins two pieces of A and is left out, and
# AB is a net of its own, not a piece of A.
SUMS = {
    "a":   2.0 + 3.0 + 0.5 + 1.25 + 0.125,
    "b":   0.5 + 4.0 + 6.5,
    "out": 1.25 + 0.25 + 0.125,
    "vss": 2.0 + 3.0 + 4.0 + 100.0 + 0.25 + 6.5,
    "ab":  100.0,
}


def femtofarads(path, nets):
    return {net: farads * 1e15 for net, farads in measure(path, nets).farads.items()}


def flat(path, capacitors):
    """A one-cell netlist of the given capacitor lines."""
    lines = ["* case", ".subckt case A B VSS", *capacitors, ".ends case"]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Sums
# ---------------------------------------------------------------------------

def test_hand_sums():
    found = femtofarads(SMALL, list(SUMS))
    assert found == pytest.approx(SUMS, rel=1e-12)


def test_pieces_are_counted():
    result = measure(SMALL, ["A", "B", "OUT"])
    assert result.pieces == {"a": 2, "b": 2, "out": 2}
    assert result.capacitors == 10


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("backwards", [False, True])
def test_either_order(tmp_path, swap, backwards):
    # Unequal values on both ends, so a reading of one end or one line shows
    capacitors = []
    for line in SMALL.read_text().replace("\n+", "").splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            if swap:
                words[1], words[2] = words[2], words[1]
            capacitors.append(" ".join(words))
    if backwards:
        capacitors.reverse()
    found = femtofarads(flat(tmp_path / "order.spice", capacitors), list(SUMS))
    assert found == pytest.approx(SUMS, rel=1e-12)


def test_comments_and_continuations_are_read(tmp_path):
    path = flat(tmp_path / "notes.spice", ["$ a note", "C1 A VSS 1f ; inline", "C2 A", "+ VSS", "+ 2f"])
    assert femtofarads(path, ["A"]) == pytest.approx({"a": 3.0})


def test_net_of_pieces_only(tmp_path):
    path = flat(tmp_path / "pieces.spice", ["C1 N__a VSS 1f", "C2 VSS N__b 2.5f", "C3 N__a N__b 9f"])
    assert femtofarads(path, ["N"]) == pytest.approx({"n": 3.5})


def test_names_are_case_blind():
    assert femtofarads(SMALL, ["a"]) == femtofarads(SMALL, ["A"])


def test_net_shared_by_two_named_nets():
    # C2 counts once for A and once for B
    found = femtofarads(SMALL, ["A", "B"])
    assert found["a"] + found["b"] == pytest.approx(SUMS["a"] + SUMS["b"])


@pytest.mark.parametrize("text, farads", [
    ("1f", 1e-15), ("1fF", 1e-15), ("1F", 1e-15), ("2.5e-15", 2.5e-15), (".5p", 0.5e-12),
    ("3meg", 3e6), ("3m", 3e-3), ("1E-12", 1e-12), ("7", 7.0), ("2pF", 2e-12),
])
def test_spice_numbers(text, farads):
    assert number(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["2q", "1farad", "f", "1e", "1.2.3", "--1", "1 f"])
def test_garbled_numbers(text):
    assert number(text) is None


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net", ["CS7", "O", "A_", "n1"])
def test_absent_net_fails(net):
    with pytest.raises(MeasureError, match=f"no capacitor on net {net.lower()}"):
        measure(SMALL, ["A", net])


def test_net_with_only_inner_capacitors_fails(tmp_path):
    path = flat(tmp_path / "inner.spice", ["C1 A A__n1 1f", "C2 B VSS 1f"])
    with pytest.raises(MeasureError, match="net a has capacitors only between its own pieces"):
        measure(path, ["A"])


def test_garbled_case_fails():
    with pytest.raises(MeasureError, match="capacitance_garbled.spice line 5: capacitor C1 is not"):
        measure(CASES / "capacitance_garbled.spice", ["A"])


@pytest.mark.parametrize("line, problem", [
    ("C1 A VSS", "line 3: capacitor C1 is not"),
    ("C1 A VSS 2q", "line 3: capacitor C1 is not"),
    ("C1 A VSS -1f", "line 3: capacitor C1 is not"),
    ("C1 A VSS 1f m=2", "line 3: capacitor C1 is not"),
    ("C1 A VSS cmim w=1u l=1u", "line 3: capacitor C1 is not"),
    ("Z1 A VSS 1f", "line 3: not an element"),
    ("R1 A", "line 3: not an element"),
    ("\x00\x17garbage", "line 3: not an element"),
    (".include other.spice", r"line 3: \.include is not read"),
    (".ends case\n.subckt other A", r"line 4: a second \.subckt"),
])
def test_garbled_line_fails(tmp_path, line, problem):
    path = flat(tmp_path / "bad.spice", [line, "C2 A VSS 1f"])
    with pytest.raises(MeasureError, match=problem):
        measure(path, ["A"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.spice: no such file"):
        measure(tmp_path / "absent.spice", ["A"])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_the_figures(capsys):
    assert main(["capacitance", str(SMALL), "A", "VSS"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["a_ff = 6.875", "vss_ff = 115.75"]
    assert all("=" not in line for line in lines[2:])


def test_command_fails_without_a_figure(tmp_path, capsys):
    failing = [[str(tmp_path / "absent.spice"), "A"],
               [str(CASES / "capacitance_garbled.spice"), "A"],
               [str(SMALL), "A", "CS7"]]
    for arguments in failing:
        assert main(["capacitance", *arguments]) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert len(captured.err.splitlines()) == 1


def test_command_needs_a_net(capsys):
    assert main(["capacitance", str(SMALL)]) == 2
