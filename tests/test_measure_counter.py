# ============================================================================
# test_measure_counter.py    counter bench figures on synthetic waveforms
# ============================================================================

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pocsteer.measure import MeasureError, counter
from pocsteer.measure.__main__ import main
from synthetic import Waves

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

FIRST = 1e-9
SLOW = 2e-9
FAST = 500e-12
CLOCK_RAMP = 20e-12
LSB = 1e-3
SAMPLE = 1e-12

# Output ramp start after the CLK edge, and its length
DELAY = 100e-12
RAMP = 20e-12

# Edges 0 to 31 are the slow pass, 32 to 95 the two fast passes, and edge 96
# ends the last fast interval. Code 16 of each fast pass is a carry.
CARRIES = (48, 80)
VECTORS = ["v(clk)", "v(vddl)", "v(d4)", "v(d0)", "v(outp)", "v(outn)", "itt", "iddl"]


# ---------------------------------------------------------------------------
# Synthetic bench
# ---------------------------------------------------------------------------

class Bench(Waves):
    """Piecewise-linear waveforms of the counter bench.

    The output moves to the level of each code DELAY after the edge that
    presents it, over RAMP, unless steps holds a shape for that edge: a
    function of the time after the edge giving the fraction of the step made,
    sampled every SAMPLE up to the next edge.
    """

    digits = 12

    def __init__(self):
        super().__init__(list(range(32)) * 3 + [0])
        self.intervals = [SLOW] * 32 + [FAST] * 64
        self.levels = [code * LSB for code in range(32)]
        self.iddl = (0.3, 1.5)  # slow and fast pass, mA
        self.steps = {}        # edge index: shape of its step

    def edge(self, index):
        return FIRST + sum(self.intervals[:index])

    def _clock(self):
        points = [(0.0, 0.0)]
        for index in range(len(self.codes)):
            rise = self.edge(index)
            fall = rise + FAST / 2
            points += [(rise - CLOCK_RAMP / 2, 0.0), (rise + CLOCK_RAMP / 2, self.vddl),
                       (fall - CLOCK_RAMP / 2, self.vddl), (fall + CLOCK_RAMP / 2, 0.0)]
        return points

    def _output(self):
        points = [(0.0, self.levels[self.codes[0]])]
        for index in range(1, len(self.codes) - 1):
            before, after = self.levels[self.codes[index - 1]], self.levels[self.codes[index]]
            start = self.edge(index)
            if index in self.steps:
                shape = self.steps[index]
                for after_edge in np.arange(0, self.intervals[index], SAMPLE):
                    points.append((start + after_edge, before + (after - before) * shape(after_edge)))
            else:
                points += [(start + DELAY, before), (start + DELAY + RAMP, after)]
        return points

    def _supply(self):
        slow, fast = self.iddl
        begin, end = self.edge(32), self.edge(len(self.codes) - 1)
        return [(0.0, slow), (begin - 300e-12, slow), (begin - 100e-12, fast),
                (end + 100e-12, fast), (end + 300e-12, slow)]

    def signals(self):
        return {
            "v(clk)": self._clock(),
            "v(vddl)": [(0.0, self.vddl)],
            **{f"v(d{bit})": self.data(bit) for bit in (4, 3, 2, 1, 0)},
            **self.outputs(self._output()),
            "itt": [(0.0, 3.2)],
            "iddl": self._supply(),
        }

    def write(self, path, leave_out=(), text=None):
        return super().write(path, self.edge(len(self.codes) - 1) + 400e-12, leave_out, text)


def figures(tmp_path, bench, **options):
    return counter.measure(bench.write(tmp_path / "counter.dat", **options))


def first_order(delay, tau):
    return lambda t: 0.0 if t < delay else 1 - math.exp(-(t - delay) / tau)


def ramp(delay, length):
    return lambda t: min(max((t - delay) / length, 0.0), 1.0)


def carry_step(size):
    """Levels with a carry step of size LSB and 31 LSB from code 0 to 31, each other step equal."""
    other = (31 - size) / 30
    steps = [0.0] + [size if code == 16 else other for code in range(1, 32)]
    return list(np.cumsum(steps) * LSB)


# ---------------------------------------------------------------------------
# Worked example
# ---------------------------------------------------------------------------

def test_worked_example(tmp_path):
    # A 1 LSB ramp over 20 ps from 100 ps after the edge: it leaves 0.1 LSB at
    # 102 ps and reaches 0.5 LSB of code 16 and the midpoint at 110 ps. Off
    # the ideal step at 110 ps it leaves two triangles of 10 ps x 0.5 mV / 2.
    bench = Bench()
    result = figures(tmp_path, bench)
    assert len(result.carries) == 2
    assert result.lsb_mv == pytest.approx(1.0, rel=1e-9)
    assert result.settle_ps == pytest.approx(8, abs=1e-3)
    assert result.clk_to_out_ps == pytest.approx(110, abs=1e-3)
    assert result.clk_to_settle_ps == pytest.approx(110, abs=1e-3)
    assert result.glitch_pvs == pytest.approx(2 * 10e-12 * 0.5e-3 / 2 * 1e12, abs=1e-6)
    assert result.iddl_ma == pytest.approx(1.5, abs=1e-6)
    assert result.settle_edge_ns == pytest.approx(bench.edge(48) * 1e9)


# ---------------------------------------------------------------------------
# settle_ps and clk_to_settle_ps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("size, ratio", [(1, 0.588), (10, 2.986)])
def test_first_order_settling(tmp_path, size, ratio):
    # From 0.1 LSB out, t1 = -tau ln(1 - 0.1 / S), to 0.5 LSB in, t2 = tau ln(2 S):
    # tau ln((S - 0.1) / 0.5)
    delay, tau = 80e-12, 100e-12
    bench = Bench()
    bench.levels = carry_step(size)
    for index in CARRIES:
        bench.steps[index] = first_order(delay, tau)
    result = figures(tmp_path, bench)
    assert result.settle_ps == pytest.approx(tau * math.log((size - 0.1) / 0.5) * 1e12, rel=1e-4)
    assert result.settle_ps / (tau * 1e12) == pytest.approx(ratio, abs=5e-4)
    assert result.clk_to_settle_ps == pytest.approx((delay + tau * math.log(2 * size)) * 1e12, rel=1e-4)
    assert result.clk_to_out_ps == pytest.approx((delay + tau * math.log(2)) * 1e12, rel=1e-4)


def test_slow_settling_breaks_the_limit(tmp_path):
    rows = tomllib.loads((ROOT / "signoff" / "dac5.limits.toml").read_text())["spec"]
    [limit] = [row["max"] for row in rows if row["name"] == "settling"]
    bench = Bench()
    for index in CARRIES:
        bench.steps[index] = first_order(50e-12, 430e-12)
    result = figures(tmp_path, bench)
    assert result.settle_ps == pytest.approx(430 * math.log(1.8), rel=1e-4)
    assert result.settle_ps > limit


@pytest.mark.parametrize("height, moved", [(0.09, False), (0.11, True), (-0.09, False), (-0.11, True)])
def test_start_band(tmp_path, height, moved):
    # A triangle from 10 ps to 30 ps after the edge, peaking at 20 ps, ahead
    # of the 20 ps ramp from 100 ps
    bench = Bench()
    for index in CARRIES:
        bench.add_output(index, [(10e-12, 0.0), (20e-12, height * LSB), (30e-12, 0.0)])
    result = figures(tmp_path, bench)
    start = 10 + 10 * 0.1 / abs(height) if moved else 102
    assert result.settle_ps == pytest.approx(110 - start, abs=1e-3)
    assert result.clk_to_settle_ps == pytest.approx(110, abs=1e-3)


def test_start_at_the_edge(tmp_path):
    # The output is 0.2 LSB off code 15 at the edge itself
    bench = Bench()
    for index in CARRIES:
        bench.add_output(index, [(-20e-12, 0.0), (0.0, 0.2 * LSB), (20e-12, 0.0)])
    assert figures(tmp_path, bench).settle_ps == pytest.approx(110, abs=1e-3)


@pytest.mark.parametrize("height, moved", [(0.49, False), (0.51, True), (-0.49, False), (-0.51, True)])
def test_end_band(tmp_path, height, moved):
    # A triangle from 300 ps to 340 ps, peaking at 320 ps, long after settling
    bench = Bench()
    for index in CARRIES:
        bench.add_output(index, [(300e-12, 0.0), (320e-12, height * LSB), (340e-12, 0.0)])
    result = figures(tmp_path, bench)
    end = 320 + 20 * (abs(height) - 0.5) / abs(height) if moved else 110
    assert result.clk_to_settle_ps == pytest.approx(end, abs=1e-3)
    assert result.settle_ps == pytest.approx(end - 102, abs=1e-3)


@pytest.mark.parametrize("short, settles", [(0.49, True), (0.51, False)])
def test_settled_at_the_next_edge(tmp_path, short, settles):
    # The output ramps from 100 ps to 200 ps and stops short of code 16
    bench = Bench()
    for index in CARRIES:
        bench.steps[index] = lambda t: (1 - short) * ramp(100e-12, 100e-12)(t)
    if settles:
        end = 100 + 100 * 0.5 / (1 - short)
        assert figures(tmp_path, bench).clk_to_settle_ps == pytest.approx(end, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=r"counter.dat: the output does not settle within 0.5 LSB "
                                               r"of code 16 after the carry edge at 73.0000 ns"):
            figures(tmp_path, bench)


@pytest.mark.parametrize("size", [0.4, 0.55])
def test_carry_step_too_small_fails(tmp_path, size):
    bench = Bench()
    bench.levels = carry_step(size)
    with pytest.raises(MeasureError, match="too small to time"):
        figures(tmp_path, bench)


def test_output_that_never_moves_fails(tmp_path):
    bench = Bench()
    bench.levels = carry_step(0.4)
    for index in CARRIES:
        bench.steps[index] = lambda t: 0.0
    with pytest.raises(MeasureError, match="never leaves 0.1 LSB of code 15"):
        figures(tmp_path, bench)


def test_output_moved_before_the_edge_fails(tmp_path):
    # Code 16's level is reached 40 ps before the edge that samples it
    bench = Bench()
    for index in CARRIES:
        bench.add_output(index, [(-60e-12, 0.0), (-40e-12, LSB), (DELAY, LSB), (DELAY + RAMP, 0.0)])
    with pytest.raises(MeasureError, match="does not cross midway between codes 15 and 16"):
        figures(tmp_path, bench)


# ---------------------------------------------------------------------------
# clk_to_out_ps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [180e-12, 250e-12])
def test_clk_to_out_at_the_midpoint(tmp_path, delay):
    # A 40 ps ramp is halfway 20 ps after it starts
    bench = Bench()
    for index in CARRIES:
        bench.steps[index] = ramp(delay, 40e-12)
    result = figures(tmp_path, bench)
    assert result.clk_to_out_ps == pytest.approx((delay + 20e-12) * 1e12, abs=1e-3)


@pytest.mark.parametrize("size", [0.98, 1.02])
def test_midpoint_either_side_of_the_end(tmp_path, size):
    # The 20 ps ramp is midway at 110 ps and within 0.5 LSB of code 16 at
    # 100 + 20 (S - 0.5) / S ps, which comes first when S is under 1 LSB
    bench = Bench()
    bench.levels = carry_step(size)
    result = figures(tmp_path, bench)
    assert result.clk_to_out_ps == pytest.approx(110, abs=1e-3)
    assert result.clk_to_settle_ps == pytest.approx(100 + 20 * (size - 0.5) / size, abs=1e-3)


def test_midpoint_last_before_settling(tmp_path):
    # After the ramp a dip to 0.8 LSB under code 16 crosses the midpoint down
    # at 162.5 ps and up again at 177.5 ps, where it settles
    bench = Bench()
    for index in CARRIES:
        bench.add_output(index, [(150e-12, 0.0), (170e-12, -0.8 * LSB), (190e-12, 0.0)])
    result = figures(tmp_path, bench)
    assert result.clk_to_out_ps == pytest.approx(177.5, abs=1e-3)
    assert result.clk_to_settle_ps == pytest.approx(177.5, abs=1e-3)


def test_midpoint_ignores_a_wiggle_after_settling(tmp_path):
    # With a 0.8 LSB carry step the midpoint lies 0.4 LSB under code 16. The
    # ramp passes it at 110 ps, and a 0.45 LSB dip at 300 ps, which stays
    # settled, crosses it again.
    bench = Bench()
    bench.levels = carry_step(0.8)
    for index in CARRIES:
        bench.add_output(index, [(300e-12, 0.0), (320e-12, -0.45 * LSB), (340e-12, 0.0)])
    result = figures(tmp_path, bench)
    assert result.clk_to_out_ps == pytest.approx(110, abs=1e-3)
    assert result.clk_to_settle_ps == pytest.approx(100 + 20 * 0.3 / 0.8, abs=1e-3)


# ---------------------------------------------------------------------------
# glitch_pvs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("points", [
    [(200e-12, 0.0), (250e-12, 10 * LSB), (300e-12, 0.0)],    # overshoot after the step
    [(20e-12, 0.0), (30e-12, -10 * LSB), (120e-12, 0.0)],     # dip before the step
])
def test_glitch_reads_the_triangle(tmp_path, points):
    # 10 mV over a 100 ps base is 0.5 pV*s. The 1 ps step at 150 ps adds its
    # own two triangles of 0.5 ps x 0.5 mV / 2.
    bench = Bench()
    for index in CARRIES:
        bench.steps[index] = ramp(150e-12, 1e-12)
        bench.add_output(index, points)
    result = figures(tmp_path, bench)
    assert result.glitch_pvs == pytest.approx(0.5 + 2 * 0.5 * 0.5e-3 / 2, abs=1e-6)
    assert result.clk_to_out_ps == pytest.approx(150.5, abs=1e-3)


# ---------------------------------------------------------------------------
# Worst carry
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow", CARRIES)
def test_slowest_carry_either_pass(tmp_path, slow):
    bench = Bench()
    for index in CARRIES:
        bench.steps[index] = first_order(80e-12, 120e-12 if index == slow else 60e-12)
    result = figures(tmp_path, bench)
    assert result.settle_ps == pytest.approx(120 * math.log(1.8), rel=1e-4)
    assert result.clk_to_settle_ps == pytest.approx(80 + 120 * math.log(2), rel=1e-4)
    for moment in (result.settle_edge_ns, result.clk_to_out_edge_ns, result.clk_to_settle_edge_ns,
                   result.glitch_edge_ns):
        assert moment == pytest.approx(bench.edge(slow) * 1e9)


@pytest.mark.parametrize("first, second", [CARRIES, CARRIES[::-1]])
def test_figures_picked_each_on_its_own(tmp_path, first, second):
    # The first carry settles slowly from 100 ps, with the larger area, and
    # the second steps late at 250 ps
    bench = Bench()
    bench.steps[first] = first_order(100e-12, 120e-12)
    bench.steps[second] = ramp(250e-12, 20e-12)
    result = figures(tmp_path, bench)
    assert result.settle_ps == pytest.approx(120 * math.log(1.8), rel=1e-4)
    assert result.settle_edge_ns == pytest.approx(bench.edge(first) * 1e9)
    assert result.clk_to_out_ps == pytest.approx(260, abs=1e-3)
    assert result.clk_to_out_edge_ns == pytest.approx(bench.edge(second) * 1e9)
    assert result.clk_to_settle_ps == pytest.approx(260, abs=1e-3)
    assert result.clk_to_settle_edge_ns == pytest.approx(bench.edge(second) * 1e9)
    assert result.glitch_edge_ns == pytest.approx(bench.edge(first) * 1e9)


def test_one_carry_is_enough(tmp_path):
    # The first fast pass presents 16 before 15
    bench = Bench()
    bench.codes[32 + 15], bench.codes[32 + 16] = 16, 15
    result = figures(tmp_path, bench)
    assert len(result.carries) == 1
    assert result.settle_edge_ns == pytest.approx(bench.edge(80) * 1e9)


def test_carry_needs_a_fast_edge_before_it(tmp_path):
    # The slow pass ends on code 15 and the fast passes begin on code 16, at
    # an edge whose output never settles. The one carry counted is edge 64.
    bench = Bench()
    bench.codes[:32] = [code for code in range(32) if code != 15] + [15]
    bench.codes[32:96] = list(range(16, 32)) + list(range(32)) + list(range(16))
    bench.steps[32] = first_order(250e-12, 430e-12)
    result = figures(tmp_path, bench)
    assert len(result.carries) == 1
    assert result.settle_edge_ns == pytest.approx(bench.edge(64) * 1e9)


def test_no_carry_fails(tmp_path):
    bench = Bench()
    for start in (32, 64):
        bench.codes[start + 15], bench.codes[start + 16] = 16, 15
    with pytest.raises(MeasureError, match="no fast CLK edge presents code 16 after a fast edge with code 15"):
        figures(tmp_path, bench)


# ---------------------------------------------------------------------------
# Passes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [(2.02, True), (1.98, False)])
def test_slow_pass_at_least_twice_as_long(tmp_path, ratio, passes):
    bench = Bench()
    bench.intervals[:32] = [ratio * FAST] * 32
    if passes:
        assert figures(tmp_path, bench).settle_ps == pytest.approx(8, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="is less than twice the shortest"):
            figures(tmp_path, bench)


@pytest.mark.parametrize("scale, passes", [(0.991, True), (0.989, False)])
def test_slow_interval_within_one_percent(tmp_path, scale, passes):
    bench = Bench()
    bench.intervals[20] = scale * SLOW
    if passes:
        assert figures(tmp_path, bench).settle_ps == pytest.approx(8, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="code 20 is missing from the slow pass"):
            figures(tmp_path, bench)


@pytest.mark.parametrize("scale, passes", [(1.009, True), (1.011, False)])
def test_fast_interval_within_one_percent(tmp_path, scale, passes):
    bench = Bench()
    bench.intervals[60] = scale * FAST
    if passes:
        assert figures(tmp_path, bench).iddl_ma == pytest.approx(1.5, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match=r"lies among the fast passes, 505.5 ps before the next, "
                                               r"but is not fast"):
            figures(tmp_path, bench)


def test_slow_pass_read_for_the_carry_levels(tmp_path):
    # A slow-pass level 0.3 LSB high at code 16 sets where settling ends, and
    # IDDL during the slow pass does not count
    bench = Bench()
    bench.add_output(16, [(SLOW - 500e-12, 0.0), (SLOW - 480e-12, 0.3 * LSB),
                          (SLOW + 50e-12, 0.3 * LSB), (SLOW + 70e-12, 0.0)])
    bench.add("iddl", 16, [(SLOW - 500e-12, 0.0), (SLOW - 480e-12, 1.0), (SLOW, 1.0), (SLOW + 20e-12, 0.0)])
    result = figures(tmp_path, bench)
    # Code 16's band ends 0.5 LSB under its new level, 0.8 LSB up a 1 LSB ramp
    assert result.clk_to_settle_ps == pytest.approx(100 + 0.8 * 20, abs=1e-3)
    assert result.iddl_ma == pytest.approx(1.5, abs=1e-6)


# ---------------------------------------------------------------------------
# iddl_ma
# ---------------------------------------------------------------------------

def test_iddl_over_the_fast_passes(tmp_path):
    # Triangles of 2 mA, 20 ps wide, centred on the first fast edge and on the
    # edge that ends the last fast interval, count half each. A 1 mA bump of
    # 100 ps base inside counts whole, one after the last edge not at all.
    bench = Bench()
    triangle = [(-10e-12, 0.0), (0.0, 2.0), (10e-12, 0.0)]
    bench.add("iddl", 32, triangle)
    bench.add("iddl", 96, triangle)
    bench.add("iddl", 60, [(100e-12, 0.0), (110e-12, 0.2), (111e-12, 0.22), (150e-12, 1.0), (200e-12, 0.0)])
    bench.add("iddl", 96, [(20e-12, 0.0), (40e-12, 5.0), (60e-12, 0.0)])
    result = figures(tmp_path, bench)
    window = 64 * FAST
    area = 2 * (10e-12 * 2.0 / 2) + 100e-12 * 1.0 / 2
    assert result.iddl_ma == pytest.approx(1.5 + area / window, abs=1e-6)


@pytest.mark.parametrize("fast, passes", [(2.5, True), (2.5001, False)])
def test_iddl_at_and_past_limit(tmp_path, fast, passes):
    bench = Bench()
    bench.iddl = (0.3, fast)
    result = figures(tmp_path, bench)
    assert result.iddl_ma == pytest.approx(fast, abs=1e-9)
    assert (result.iddl_ma <= 2.5) == passes


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter_meas")
    shutil.copy(CASES / "counter_meas.sp", folder)
    done = subprocess.run(["ngspice", "-b", "counter_meas.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, done.stdout


def test_iddl_against_ngspice_meas(deck):
    # meas averages IDDL from the first fast edge at 66 ns to the last edge at 98 ns
    folder, log = deck
    [average] = re.findall(r"^iddl_fast\s*=\s*(\S+)", log, re.MULTILINE)
    result = counter.measure(folder / "counter.dat")
    assert result.iddl_ma == pytest.approx(float(average), rel=1e-6)
    assert len(result.carries) == 2
    assert result.lsb_mv == pytest.approx(5.0, rel=1e-6)

    # The deck's output ramps 1 LSB over 40 ps from 100 ps after the edge
    assert result.clk_to_out_ps == pytest.approx(120, abs=0.01)
    assert result.settle_ps == pytest.approx(16, abs=0.01)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vector", VECTORS)
def test_missing_vector_fails(tmp_path, vector):
    name = re.escape(vector)
    with pytest.raises(MeasureError, match=rf"counter.dat: no vector {name}"):
        figures(tmp_path, Bench(), leave_out=[vector])


def test_garbled_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="counter.dat"):
        figures(tmp_path, Bench(), text=(40, " 1.0e-9 0.0 x"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.dat: no such file"):
        counter.measure(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "counter.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="counter.dat: empty file"):
        counter.measure(path)


def test_slow_code_twice_or_missing_fails(tmp_path):
    bench = Bench()
    bench.codes[9] = 8
    with pytest.raises(MeasureError, match="code 8 is presented 2 times in the slow pass, at 17.0000, 19.0000 ns"):
        figures(tmp_path, bench)
    bench.codes[8] = bench.codes[9] = 9
    with pytest.raises(MeasureError, match="code 8 is missing from the slow pass"):
        figures(tmp_path, bench)


def test_falling_output_fails(tmp_path):
    bench = Bench()
    bench.levels.reverse()
    with pytest.raises(MeasureError, match="counter.dat: the output falls with the code"):
        figures(tmp_path, bench)


@pytest.mark.parametrize("high, low, passes", [
    (0.61, 0.0, True), (0.59, 0.0, False), (1.0, 0.39, True), (1.0, 0.41, False),
])
def test_data_margin(tmp_path, high, low, passes):
    bench = Bench()
    bench.data_high, bench.data_low = high, low
    if passes:
        assert len(figures(tmp_path, bench).carries) == 2
    else:
        with pytest.raises(MeasureError, match="too near its threshold"):
            figures(tmp_path, bench)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_five_figures(tmp_path, capsys):
    path = Bench().write(tmp_path / "counter.dat")
    assert main(["counter", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:5] == ["settle_ps = 8", "clk_to_out_ps = 110", "clk_to_settle_ps = 110",
                         "glitch_pvs = 0.005", "iddl_ma = 1.5"]
    assert len(lines) == 6 and "=" not in lines[5]


@pytest.mark.parametrize("damage", ["absent", "empty", "garbled", "column", "unsettled"])
def test_command_fails_without_figures(tmp_path, capsys, damage):
    path = tmp_path / "counter.dat"
    bench = Bench()
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        bench.write(path, text=(3, " garbled"))
    elif damage == "column":
        bench.write(path, leave_out=["iddl"])
    elif damage == "unsettled":
        bench.steps[48] = first_order(250e-12, 430e-12)
        bench.write(path)
    assert main(["counter", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    [line] = captured.err.splitlines()
    assert str(path) in line


def test_command_needs_a_file(capsys):
    assert main(["counter"]) == 2
    assert main(["counter", "--kind", "lv", "a.dat"]) == 2
