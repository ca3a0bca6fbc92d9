# ============================================================================
# test_measure_retime.py    retime bench figures on synthetic waveforms
# ============================================================================

import numpy as np
import pytest

from pocsteer.measure import MeasureError, retime
from pocsteer.measure.__main__ import main
from specs import bound

PERIOD = 500e-12
CLOCK_RAMP = 20e-12
DATA_RAMP = 30e-12
GATE_RAMP = 100e-12

# Ramp start after the CLK edge, so the 50 % point is 200 ps after it
DELAY = 150e-12

GATES = [f"{side}{path}" for path in range(1, 7) for side in ("gn", "gp")]
COUNT = list(range(32)) + [0, 1]
WRAPS = list(range(32)) + [0]


# ---------------------------------------------------------------------------
# Synthetic bench
# ---------------------------------------------------------------------------

class Bench:
    """Piecewise-linear waveforms of the retime bench, one code a period.

    Code k is presented at the rising CLK edge at (k + 1) PERIOD and the gates
    move to its decoded state DELAY after that edge. One more edge follows
    the last code, so every code is evaluated.
    """

    def __init__(self, codes, vddl=1.2, start=0):
        self.codes = list(codes)
        self.vddl = vddl
        self.start = start
        self.delay = {}        # (code index, gate): ramp start after the edge
        self.stuck = set()     # (code index, gate) that stay where they were
        self.glitch = {}       # (code index, gate): (start after the edge, peak)
        self.swap = False      # GN and GP exchanged
        self.data_shift = 0.0  # data change moved from the falling edge

    def edge(self, index):
        return (index + 1) * PERIOD

    def _clock(self):
        points = [(0.0, 0.0)]
        for index in range(len(self.codes) + 1):
            rise = self.edge(index)
            fall = rise + PERIOD / 2
            points += [(rise - CLOCK_RAMP / 2, 0.0), (rise + CLOCK_RAMP / 2, self.vddl),
                       (fall - CLOCK_RAMP / 2, self.vddl), (fall + CLOCK_RAMP / 2, 0.0)]
        return points

    def _data(self, bit):
        level = lambda code: self.vddl * ((code >> bit) & 1)
        points = [(0.0, level(self.codes[0]))]
        for index in range(1, len(self.codes)):
            change = self.edge(index) - PERIOD / 2 + self.data_shift
            points += [(change, level(self.codes[index - 1])),
                       (change + DATA_RAMP, level(self.codes[index]))]
        return points

    def _gate(self, gate):
        path = int(gate[2]) - 1
        high = (gate[:2] == "gn") != self.swap

        def level(code):
            control = retime.controls(code)[path]
            return self.vddl * (control == high)

        now = level(self.start)
        points = [(0.0, now)]
        for index, code in enumerate(self.codes):
            target = level(code)
            if (index, gate) in self.glitch:
                begin, peak = self.glitch[index, gate]
                begin += self.edge(index)
                points += [(begin, now), (begin + 20e-12, peak), (begin + 40e-12, now)]
            if target == now or (index, gate) in self.stuck:
                continue
            begin = self.edge(index) + self.delay.get((index, gate), DELAY)
            points += [(begin, now), (begin + GATE_RAMP, target)]
            now = target
        return points

    def write(self, path, leave_out=(), text=None):
        signals = {"v(clk)": self._clock(),
                   "v(vddl)": [(0.0, self.vddl)]}
        for bit, name in zip((4, 3, 2, 1, 0), ("d4", "d3", "d2", "d1", "d0")):
            signals[f"v({name})"] = self._data(bit)
        for gate in GATES:
            signals[f"v({gate})"] = self._gate(gate)
        for name in leave_out:
            del signals[name]

        end = self.edge(len(self.codes)) + PERIOD / 4
        time = sorted({0.0, end} | {round(t, 18) for points in signals.values() for t, _ in points})
        time = np.array(time)
        columns = [time]
        for points in signals.values():
            t, v = zip(*points)
            columns.append(np.interp(time, t, v))
        lines = [" " + "".join(f"{name:<16}" for name in ["time", *signals])]
        lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
        if text:
            lines[text[0]] = text[1]
        path.write_text("\n".join(lines) + "\n")
        return path


def figures(tmp_path, bench, **options):
    return retime.measure(bench.write(tmp_path / "retime.dat", **options))


def printed(result, name):
    """A figure as its report line gives it to the sign-off."""
    lines = dict(line.split(" = ") for line in retime.report(result)[:4])
    return float(lines[name])


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

def test_hand_calculation(tmp_path):
    # VDDL 1.1 V. At the 31 to 0 edge (code index 32) GP1 rises 12 ps after
    # the others start, and GN6 and GP6 start 30 ps late.
    bench = Bench(COUNT, vddl=1.1)
    bench.delay[(32, "gn6")] = DELAY + 30e-12
    bench.delay[(32, "gp6")] = DELAY + 30e-12
    bench.delay[(32, "gp1")] = DELAY + 12e-12
    result = figures(tmp_path, bench)

    # GN6 crosses half of VDDL at 150 + 30 + 50 ps
    assert result.code_errors == 0
    assert result.clk_to_gate_ps == pytest.approx(230, rel=1e-3)
    assert result.slowest_gate in ("gn6", "gp6")
    assert result.slowest_edge_ns == pytest.approx(33 * 0.5, rel=1e-9)

    # Path 1: GN falls from 1.1 V at 150 ps, GP rises at 162 ps, both over
    # 100 ps. They meet at (100 + 150 + 162) / 2 = 206 ps, at
    # 1.1 (206 - 162) / 100 = 0.484 V, 44 % of VDDL.
    assert result.lowest_crossing_path == 1
    assert result.crossing_pct == pytest.approx(44.0, rel=1e-3)

    # Paths 2 to 5 meet at 200 ps, path 6 at 230 ps, path 1 at 206 ps
    assert result.skew_ps == pytest.approx(30.0, rel=1e-3)
    assert result.skew_edge_ns == pytest.approx(16.5)
    assert result.edges == len(COUNT)


def test_threshold_is_half_of_vddl(tmp_path):
    # A gate that swings to 1.32 V crosses 0.66 V mid-ramp, 0.6 V 4.5 ps sooner
    result = figures(tmp_path, Bench(COUNT, vddl=1.32))
    assert result.clk_to_gate_ps == pytest.approx(200, rel=1e-4)
    assert result.crossing_pct == pytest.approx(50, rel=1e-4)


# ---------------------------------------------------------------------------
# code_errors
# ---------------------------------------------------------------------------

def test_every_code_captured(tmp_path):
    assert figures(tmp_path, Bench(COUNT)).code_errors == 0


@pytest.mark.parametrize("wrong", [
    [(1, "gn6")],
    [(33, "gp6")],
    [(16, "gn4"), (16, "gp4")],
])
def test_one_wrong_edge_is_one_error(tmp_path, wrong):
    bench = Bench(COUNT)
    bench.stuck |= set(wrong)
    assert figures(tmp_path, bench).code_errors == 1


def test_errors_counted_by_edge(tmp_path):
    bench = Bench(COUNT)
    bench.stuck |= {(6, "gp5"), (8, "gn1")}
    assert figures(tmp_path, bench).code_errors == 2


def test_gate_too_late_for_the_next_edge_is_an_error(tmp_path):
    bench = Bench(COUNT)
    bench.delay[(20, "gn5")] = PERIOD - GATE_RAMP / 2 + 1e-12
    assert figures(tmp_path, bench).code_errors == 1


def test_swapped_sense_fails_every_edge(tmp_path):
    bench = Bench(COUNT)
    bench.swap = True
    assert figures(tmp_path, bench).code_errors == len(COUNT)


def test_decoder():
    assert [retime.controls(code) for code in (0, 8, 16, 24, 7, 31)] == [
        (0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, 0), (1, 1, 0, 0, 0, 0),
        (1, 1, 1, 0, 0, 0), (0, 0, 0, 1, 1, 1), (1, 1, 1, 1, 1, 1)]


def test_thermometer_swapped_with_binary_fails(tmp_path):
    # A bench whose S1 follows D2 is read against the decoder
    bench = Bench(COUNT)
    original = retime.controls
    try:
        retime.controls = lambda code: (lambda c: (c[3],) + c[1:])(original(code))
        path = bench.write(tmp_path / "retime.dat")
    finally:
        retime.controls = original
    assert retime.measure(path).code_errors > 0


# ---------------------------------------------------------------------------
# clk_to_gate_ps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("past, passes", [(0.0, True), (1.0, False)])
def test_clk_to_gate_at_and_past_limit(tmp_path, past, passes):
    # GP3 at code 24 crosses half of VDDL this far past the limit
    limit = bound("retime_clk_to_gate", "max")
    bench = Bench(COUNT)
    bench.delay[(24, "gp3")] = (limit + past) * 1e-12 - GATE_RAMP / 2
    result = figures(tmp_path, bench)
    assert result.clk_to_gate_ps == pytest.approx(limit + past, abs=0.01)
    assert (printed(result, "clk_to_gate_ps") <= limit) == passes


@pytest.mark.parametrize("index, gate", [
    (0, "gn1"), (0, "gp6"), (32, "gn1"), (32, "gp6"),
])
def test_slowest_gate_anywhere(tmp_path, index, gate):
    # Every gate changes at the first and the last edge
    bench = Bench(WRAPS, start=31)
    bench.delay[(index, gate)] = DELAY + 40e-12
    result = figures(tmp_path, bench)
    assert result.clk_to_gate_ps == pytest.approx(240, abs=0.01)
    assert result.slowest_gate == gate
    assert result.slowest_edge_ns == pytest.approx(bench.edge(index) * 1e9)


# ---------------------------------------------------------------------------
# skew_ps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("past, passes", [(0.0, True), (0.5, False)])
def test_skew_at_and_past_limit(tmp_path, past, passes):
    # Path 4 switches this far past the limit after the others at code 32
    limit = bound("retime_skew", "max")
    late = (limit + past) * 1e-12
    bench = Bench(COUNT)
    bench.delay[(32, "gn4")] = DELAY + late
    bench.delay[(32, "gp4")] = DELAY + late
    result = figures(tmp_path, bench)
    assert result.skew_ps == pytest.approx(limit + past, abs=0.01)
    assert (printed(result, "skew_ps") <= limit) == passes


@pytest.mark.parametrize("path, shift", [(1, 10.5e-12), (1, -10.5e-12), (6, 10.5e-12), (6, -10.5e-12)])
def test_skew_either_path_either_way(tmp_path, path, shift):
    bench = Bench(COUNT)
    for side in ("gn", "gp"):
        bench.delay[(32, f"{side}{path}")] = DELAY + shift
    assert figures(tmp_path, bench).skew_ps == pytest.approx(10.5, abs=0.01)


@pytest.mark.parametrize("first", [True, False])
def test_skew_largest_of_several_edges(tmp_path, first):
    # Two 31 to 0 edges, one with 4 ps of skew and one with 11 ps
    codes = [31, 0, 5, 31, 0, 5]
    bench = Bench(codes)
    small, large = (1, 4) if first else (4, 1)
    bench.delay[(small, "gn2")] = bench.delay[(small, "gp2")] = DELAY + 4e-12
    bench.delay[(large, "gn5")] = bench.delay[(large, "gp5")] = DELAY + 11e-12
    result = figures(tmp_path, bench)
    assert result.skew_ps == pytest.approx(11, abs=0.01)
    assert result.skew_edge_ns == pytest.approx(bench.edge(large) * 1e9)


def test_skew_ignores_edges_where_a_path_stays(tmp_path):
    # 15 to 16 leaves S1 on; its other paths are 40 ps apart
    bench = Bench(COUNT)
    bench.delay[(16, "gn6")] = bench.delay[(16, "gp6")] = DELAY + 40e-12
    assert figures(tmp_path, bench).skew_ps == pytest.approx(0, abs=1e-6)


def test_gates_that_never_change_fail(tmp_path):
    # The code stays at 5, where the gates start
    with pytest.raises(MeasureError, match="retime.dat: no switch gate changes state after any evaluated CLK edge"):
        figures(tmp_path, Bench([5] * 4, start=5))


def test_pairs_that_never_change_fail(tmp_path):
    # From code 0 the code steps to 1 and stays, but GP6 is held high, so GN6
    # rises to meet it and the pair never crosses
    bench = Bench([1] * 4, start=0)
    bench.stuck |= {(index, "gp6") for index in range(4)}
    with pytest.raises(MeasureError, match="retime.dat: no switch pair changes state after any evaluated CLK edge"):
        figures(tmp_path, bench)


def test_skew_without_a_full_change_fails(tmp_path):
    with pytest.raises(MeasureError, match="no evaluated CLK edge changes all six paths"):
        figures(tmp_path, Bench(range(0, 31)))


def test_timing_at_the_settling_crossing(tmp_path):
    # GP3 overshoots GN3 for 20 ps early in the 31 to 0 cycle, then rises
    # 30 ps after the others. Path 3 meets at (100 + 150 + 180) / 2 = 215 ps.
    bench = Bench(COUNT)
    bench.glitch[(32, "gp3")] = (20e-12, 1.3)
    bench.delay[(32, "gp3")] = DELAY + 30e-12
    result = figures(tmp_path, bench)
    assert result.skew_ps == pytest.approx(15, abs=1e-3)
    assert result.clk_to_gate_ps == pytest.approx(230, abs=1e-3)
    assert result.code_errors == 0


# ---------------------------------------------------------------------------
# crossing_pct
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("past, passes", [(0.0, True), (0.5, False)])
def test_crossing_at_and_past_limit(tmp_path, past, passes):
    # GP3 falls early by e at code 24, so path 3 meets at 50 (1 - e / GATE_RAMP)
    # % of VDDL. At a 50 % limit e is 0 ps, then 1 ps. Every other pair meets
    # at 50 %, so a higher limit needs another bench.
    limit = bound("retime_crossing", "min")
    assert limit <= 50
    expected = limit - past
    bench = Bench(COUNT)
    bench.delay[(24, "gp3")] = DELAY - GATE_RAMP * (1 - expected / 50)
    result = figures(tmp_path, bench)
    assert result.crossing_pct == pytest.approx(expected, abs=0.01)
    assert (printed(result, "crossing_pct") >= limit) == passes


@pytest.mark.parametrize("index, path", [(0, 1), (0, 6), (32, 1), (32, 6)])
def test_lowest_crossing_anywhere(tmp_path, index, path):
    # A rising gate that starts late meets the falling one low
    bench = Bench(WRAPS, start=31)
    for lowest, other in ((index, path), (16, 4)):
        rising = "gn" if retime.controls(WRAPS[lowest])[other - 1] else "gp"
        bench.delay[(lowest, f"{rising}{other}")] = DELAY + (8e-12 if lowest == index else 4e-12)
    result = figures(tmp_path, bench)
    assert result.lowest_crossing_path == path
    assert result.crossing_pct == pytest.approx(100 * (GATE_RAMP - 8e-12) / (2 * GATE_RAMP), abs=0.01)


def test_runt_crossing_counts(tmp_path):
    # GP6 dips below GN6 near 0 V before path 6 switches at code 1
    bench = Bench(COUNT)
    bench.glitch[(1, "gp6")] = (20e-12, -0.12)
    result = figures(tmp_path, bench)
    assert result.crossing_pct == pytest.approx(0, abs=1e-3)
    assert result.lowest_crossing_path == 6


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vector", ["v(clk)", "v(vddl)", "v(d4)", "v(d0)", "v(gn1)", "v(gp6)"])
def test_missing_vector_fails(tmp_path, vector):
    with pytest.raises(MeasureError, match=rf"retime.dat: no vector {vector.replace('(', '.').replace(')', '.')}"):
        figures(tmp_path, Bench(COUNT), leave_out=[vector])


def test_garbled_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="retime.dat"):
        figures(tmp_path, Bench(COUNT), text=(40, " 1.0e-9 0.0 x"))


def test_one_rising_edge_fails(tmp_path):
    bench = Bench([5])
    path = bench.write(tmp_path / "retime.dat")
    lines = path.read_text().splitlines()
    end = float(bench.edge(0) + PERIOD / 2 + CLOCK_RAMP)
    kept = [line for line in lines[1:] if float(line.split()[0]) <= end]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(MeasureError, match="v\\(clk\\) has 1 rising edges"):
        retime.measure(path)


def test_clock_that_never_rises_fails(tmp_path):
    path = tmp_path / "retime.dat"
    names = ["time", "v(clk)", "v(vddl)", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)",
             *(f"v({gate})" for gate in GATES)]
    rows = [[t, 0.0, 1.2] + [0.0] * 5 + [0.0, 1.2] * 6 for t in (0.0, 1e-9, 2e-9)]
    path.write_text(" " + "  ".join(names) + "\n" + "".join(
        " " + "  ".join(f"{value: .8e}" for value in row) + "\n" for row in rows))
    with pytest.raises(MeasureError, match="has 0 rising edges"):
        retime.measure(path)


def test_data_changing_at_the_edge_fails(tmp_path):
    bench = Bench(COUNT)
    bench.data_shift = PERIOD / 2 - DATA_RAMP / 2
    with pytest.raises(MeasureError, match="too near its threshold"):
        figures(tmp_path, bench)


@pytest.mark.parametrize("into, refused", [(0.59, True), (0.61, False)])
def test_data_margin_either_side(tmp_path, into, refused):
    # Every CLK edge falls this far into the data ramps. D4 rises at code 16
    # and reads 0.59 or 0.61 of VDDL there, 0.09 or 0.11 of VDDL from its
    # threshold against a margin of 0.1.
    bench = Bench(COUNT)
    bench.data_shift = PERIOD / 2 - into * DATA_RAMP
    if refused:
        with pytest.raises(MeasureError, match=r"v\(d4\) is 0\.708 V at the CLK edge at 8\.5000 ns, too near"):
            figures(tmp_path, bench)
    else:
        assert figures(tmp_path, bench).code_errors == 0


def test_no_supply_fails(tmp_path):
    bench = Bench(COUNT)
    path = bench.write(tmp_path / "retime.dat")
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(vddl)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.0"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match=r"retime.dat: v\(vddl\) is 0 V at the CLK edge at 0\.4900 ns"):
        retime.measure(path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_four_figures(tmp_path, capsys):
    path = Bench(COUNT).write(tmp_path / "retime.dat")
    assert main(["retime", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["code_errors = 0", "clk_to_gate_ps = 200", "skew_ps = 0", "crossing_pct = 50"]
    assert all("=" not in line for line in lines[4:])


@pytest.mark.parametrize("damage", ["absent", "empty", "garbled", "column"])
def test_command_fails_without_figures(tmp_path, capsys, damage):
    path = tmp_path / "retime.dat"
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        Bench(COUNT).write(path, text=(3, " garbled"))
    elif damage == "column":
        Bench(COUNT).write(path, leave_out=["v(gn3)"])
    assert main(["retime", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    [line] = captured.err.splitlines()
    assert str(path) in line


def test_command_needs_a_file(capsys):
    assert main(["retime"]) == 2
    assert main([]) == 2
