# ============================================================================
# test_measure_static.py    static bench figures on synthetic waveforms
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pocsteer.measure import MeasureError, static
from pocsteer.measure.__main__ import main
from synthetic import Waves

CASES = Path(__file__).parent / "cases"

PERIOD = 1e-9
CLOCK_RAMP = 20e-12
LSB = 1e-3
FULL_SCALE = 3.2

# Output and ITT ramp start after the CLK edge, settled long before the
# level is read over the last 200 ps of the period
DELAY = 150e-12
RAMP = 50e-12

VECTORS = ["v(clk)", "v(vddl)", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)", "v(outp)", "v(outn)", "itt"]


# ---------------------------------------------------------------------------
# Synthetic bench
# ---------------------------------------------------------------------------

class Bench(Waves):
    """Piecewise-linear waveforms of the static bench, one code a period.

    Code codes[n] is presented at the rising CLK edge at (n + 1) PERIOD, and
    the output and ITT move to its level DELAY after that edge. One more edge
    follows the last code, so every code is measured.
    """

    def __init__(self, codes=range(32), vddl=1.2):
        super().__init__(codes)
        self.vddl = vddl
        self.levels = [code * LSB for code in range(32)]
        self.currents = [FULL_SCALE] * 32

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

    def _held(self, values):
        points = [(0.0, values[self.codes[0]])]
        for index in range(1, len(self.codes)):
            begin = self.edge(index) + DELAY
            points += [(begin, values[self.codes[index - 1]]), (begin + RAMP, values[self.codes[index]])]
        return points

    def signals(self):
        return {
            "v(clk)": self._clock(),
            "v(vddl)": [(0.0, self.vddl)],
            **{f"v(d{bit})": self.data(bit) for bit in (4, 3, 2, 1, 0)},
            **self.outputs(self._held(self.levels)),
            "itt": self._held(self.currents),
        }

    def write(self, path, leave_out=(), text=None):
        return super().write(path, self.edge(len(self.codes)) + PERIOD / 4, leave_out, text)


def figures(tmp_path, bench, **options):
    return static.measure(bench.write(tmp_path / "static.dat", **options))


# ---------------------------------------------------------------------------
# Worked example
# ---------------------------------------------------------------------------

def test_worked_example(tmp_path):
    bench = Bench()
    dense = [(t * 1e-12, 0.1) for t in range(851, 900)]

    # Code 5 is read from 800 ps to 1 ns after edge 5. ITT gains a ramp from
    # 0 at 750 ps to 0.1 mA at 850 ps, held to 900 ps, sampled every 1 ps, and
    # gone at 901 ps: (50 x 0.075 + 50 x 0.1 + 1 x 0.05) / 200 = 0.044 mA.
    bench.add("itt", 5, [(750e-12, 0.0), (850e-12, 0.1), *dense, (900e-12, 0.1), (901e-12, 0.0)])

    # Code 9's level gains a ramp from 0 at 700 ps to 0.4 mV at 900 ps, held
    # with a sample every 1 ps to 1.1 ns: (100 x 0.3 + 100 x 0.4) / 200 = 0.35 mV.
    rise = [(700e-12, 0.0), (900e-12, 0.4e-3)]
    held = [(t * 1e-12, 0.4e-3) for t in range(901, 1100)]
    bench.add_output(9, rise + held + [(1100e-12, 0.4e-3), (1150e-12, 0.0)])
    result = figures(tmp_path, bench)

    assert result.ifs_ma == pytest.approx(FULL_SCALE + 0.044, abs=2e-6)
    assert result.ifs_code == 5
    assert result.lsb_mv == pytest.approx(1.0, rel=1e-9)
    assert (result.dnl_max_lsb, result.dnl_max_code) == (pytest.approx(0.35, abs=1e-4), 9)
    assert (result.dnl_min_lsb, result.dnl_min_code) == (pytest.approx(-0.35, abs=1e-4), 10)
    assert (result.inl_max_lsb, result.inl_max_code) == (pytest.approx(0.35, abs=1e-4), 9)
    assert result.inl_min_lsb == pytest.approx(0, abs=1e-4)
    assert result.dnl_abs_lsb == pytest.approx(0.35, abs=1e-4)
    assert result.inl_abs_lsb == pytest.approx(0.35, abs=1e-4)


@pytest.mark.parametrize("start, added", [
    (770e-12, 0.0),                                  # over by 790 ps
    (810e-12, 1.0 * 20 / 2 / 200),                   # wholly inside
    (795e-12, (5 * (0.5 + 1.0) / 2 + 10 / 2) / 200),  # 0.5 mA at 800 ps, peak at 805 ps
    (1000e-12, 0.0),                                 # after the next edge, in the next code's hold
])
def test_window_is_the_last_fifth(tmp_path, start, added):
    # A 1 mA triangle 20 ps wide on ITT during code 17's hold
    bench = Bench()
    bench.add("itt", 17, [(start, 0.0), (start + 10e-12, 1.0), (start + 20e-12, 0.0)])
    result = figures(tmp_path, bench)
    assert result.ifs_ma == pytest.approx(FULL_SCALE + added, abs=2e-6)
    if added:
        assert result.ifs_code == 17


def test_bits_read_against_half_of_vddl(tmp_path):
    # Data that swing only to 0.39 VDDL read as zeros, so every code but 0 is missing
    bench = Bench(vddl=1.08)
    bench.data_high = 0.7
    assert figures(tmp_path, bench).lsb_mv == pytest.approx(1.0, rel=1e-9)
    bench.data_high = 0.39
    with pytest.raises(MeasureError, match="code 0 is presented 32 times"):
        figures(tmp_path, bench)


# ---------------------------------------------------------------------------
# DNL and INL
# ---------------------------------------------------------------------------

def test_one_step_short_by_an_lsb(tmp_path):
    # Code 10 sits on code 9's level. The endpoints span 30 steps of 1 mV, so
    # the LSB is 30/31 mV and every other step is 31/30 LSB. INL(k) is
    # 31 k / 30 - k = k / 30 below code 10 and 31 (k - 1) / 30 - k =
    # (k - 31) / 30 from it.
    bench = Bench()
    bench.levels = [(code - (code >= 10)) * LSB for code in range(32)]
    result = figures(tmp_path, bench)

    assert result.lsb_mv == pytest.approx(30 / 31, rel=1e-9)
    assert (result.dnl_min_lsb, result.dnl_min_code) == (pytest.approx(-1, abs=1e-4), 10)
    assert result.dnl_max_lsb == pytest.approx(1 / 30, abs=1e-4)
    assert (result.inl_max_lsb, result.inl_max_code) == (pytest.approx(9 / 30, abs=1e-4), 9)
    assert (result.inl_min_lsb, result.inl_min_code) == (pytest.approx(-21 / 30, abs=1e-4), 10)
    assert (result.dnl_abs_lsb, result.dnl_abs_code) == (pytest.approx(1, abs=1e-4), 10)
    assert (result.inl_abs_lsb, result.inl_abs_code) == (pytest.approx(21 / 30, abs=1e-4), 10)


def endpoint_fit(levels):
    """DNL and INL lists from a straight line through the first and last level, computed in the test."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = [(levels[k] - levels[k - 1]) / lsb - 1 for k in range(1, len(levels))]
    inl = [(levels[k] - (levels[0] + k * lsb)) / lsb for k in range(len(levels))]
    return dnl, inl


@pytest.mark.parametrize("long_code, short_code", [(7, 22), (22, 7)])
@pytest.mark.parametrize("long, short", [(0.3, 0.2), (0.2, 0.3)])
def test_extremes_at_either_code(tmp_path, long_code, short_code, long, short):
    # One step long and one short, each way round and each the larger
    steps = [1.0] * 32
    steps[long_code] += long
    steps[short_code] -= short
    levels = list(np.cumsum([0.0] + steps[1:]) * LSB)
    bench = Bench()
    bench.levels = levels
    result = figures(tmp_path, bench)

    dnl, inl = endpoint_fit(levels)
    assert (result.dnl_max_lsb, result.dnl_max_code) == (pytest.approx(max(dnl), abs=1e-4), long_code)
    assert (result.dnl_min_lsb, result.dnl_min_code) == (pytest.approx(min(dnl), abs=1e-4), short_code)
    assert result.dnl_abs_code == (long_code if long > short else short_code)
    assert result.dnl_abs_lsb == pytest.approx(max(abs(value) for value in dnl), abs=1e-4)
    assert (result.inl_max_lsb, result.inl_max_code) == (pytest.approx(max(inl), abs=1e-4), inl.index(max(inl)))
    assert (result.inl_min_lsb, result.inl_min_code) == (pytest.approx(min(inl), abs=1e-4), inl.index(min(inl)))
    assert result.inl_abs_lsb == pytest.approx(max(abs(value) for value in inl), abs=1e-4)


@pytest.mark.parametrize("over, passes", [(0.0, True), (0.0002, False)])
def test_dnl_and_inl_at_and_past_limit(tmp_path, over, passes):
    # Step 12 is 1.5 LSB and step 20 is 0.5 LSB, so codes 12 to 19 sit 0.5 LSB high
    steps = [1.0] * 32
    steps[12] += 0.5 + over
    steps[20] -= 0.5 + over
    bench = Bench()
    bench.levels = list(np.cumsum([0.0] + steps[1:]) * LSB)
    result = figures(tmp_path, bench)
    assert result.dnl_max_lsb == pytest.approx(0.5 + over, abs=1e-6)
    assert result.dnl_min_lsb == pytest.approx(-0.5 - over, abs=1e-6)
    assert result.inl_max_lsb == pytest.approx(0.5 + over, abs=1e-6)
    assert (result.dnl_max_lsb <= 0.5 and result.dnl_min_lsb >= -0.5) == passes
    assert (result.inl_max_lsb <= 0.5 and result.inl_abs_lsb <= 0.5) == passes


def test_falling_output_fails(tmp_path):
    bench = Bench()
    bench.levels = [(31 - code) * LSB for code in range(32)]
    with pytest.raises(MeasureError, match="static.dat: the output falls with the code"):
        figures(tmp_path, bench)


def test_swapped_outputs_fail(tmp_path):
    path = Bench().write(tmp_path / "static.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(outp)", "v(keep)").replace("v(outn)", "v(outp)").replace("v(keep)", "v(outn)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="falls with the code"):
        static.measure(path)


# ---------------------------------------------------------------------------
# ifs_ma
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("above_code, below_code", [(4, 25), (25, 4)])
@pytest.mark.parametrize("above, below, farthest", [(3.30, 3.05, "below"), (3.35, 3.10, "above")])
def test_ifs_farthest_from_full_scale(tmp_path, above_code, below_code, above, below, farthest):
    bench = Bench()
    bench.currents[above_code] = above
    bench.currents[below_code] = below
    result = figures(tmp_path, bench)
    expected = {"above": (above, above_code), "below": (below, below_code)}[farthest]
    assert (result.ifs_ma, result.ifs_code) == (pytest.approx(expected[0], abs=2e-6), expected[1])


@pytest.mark.parametrize("current, passes", [(2.88, True), (2.8799, False), (3.52, True), (3.5201, False)])
def test_ifs_at_and_past_limit(tmp_path, current, passes):
    bench = Bench()
    bench.currents[31] = current
    result = figures(tmp_path, bench)
    assert result.ifs_ma == pytest.approx(current, abs=2e-6)
    assert (2.88 <= result.ifs_ma <= 3.52) == passes


# ---------------------------------------------------------------------------
# ngspice's own average
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter_meas")
    shutil.copy(CASES / "counter_meas.sp", folder)
    done = subprocess.run(["ngspice", "-b", "counter_meas.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, done.stdout


def test_ifs_against_ngspice_meas(deck):
    # The deck's first run is a static bench whose code 21 has the VTT
    # current farthest from 3.2 mA, averaged by meas over that code's window.
    folder, log = deck
    [average] = re.findall(r"^ifs_code21\s*=\s*(\S+)", log, re.MULTILINE)
    result = static.measure(folder / "static.dat")
    assert result.ifs_code == 21
    assert result.ifs_ma == pytest.approx(float(average), rel=1e-6)
    assert result.lsb_mv == pytest.approx(5.0, rel=1e-6)
    assert result.dnl_abs_lsb == pytest.approx(0, abs=1e-4)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vector", VECTORS)
def test_missing_vector_fails(tmp_path, vector):
    name = re.escape(vector)
    with pytest.raises(MeasureError, match=rf"static.dat: no vector {name}"):
        figures(tmp_path, Bench(), leave_out=[vector])


def test_garbled_row_fails(tmp_path):
    with pytest.raises(MeasureError, match="static.dat"):
        figures(tmp_path, Bench(), text=(40, " 1.0e-9 0.0 x"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.dat: no such file"):
        static.measure(tmp_path / "absent.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "static.dat"
    path.write_text("")
    with pytest.raises(MeasureError, match="static.dat: empty file"):
        static.measure(path)


def test_code_missing_fails(tmp_path):
    codes = [code for code in range(32) if code != 13]
    with pytest.raises(MeasureError, match="code 13 is missing from the measured edges"):
        figures(tmp_path, Bench(codes))


def test_code_twice_fails(tmp_path):
    codes = list(range(32)) + [12]
    with pytest.raises(MeasureError, match=r"code 12 is presented 2 times in the measured edges, "
                                           r"at 13.0000, 33.0000 ns"):
        figures(tmp_path, Bench(codes))


def test_last_edge_is_not_measured(tmp_path):
    # Cut after the edge that presents code 31, which then has no hold to read
    bench = Bench()
    path = bench.write(tmp_path / "static.dat")
    lines = path.read_text().splitlines()
    end = bench.edge(31) + PERIOD / 4
    kept = [line for line in lines[1:] if float(line.split()[0]) <= end]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    with pytest.raises(MeasureError, match="code 31 is missing"):
        static.measure(path)


@pytest.mark.parametrize("high, low, passes", [
    (0.61, 0.0, True), (0.59, 0.0, False), (1.0, 0.39, True), (1.0, 0.41, False),
])
def test_data_margin(tmp_path, high, low, passes):
    bench = Bench()
    bench.data_high, bench.data_low = high, low
    if passes:
        assert figures(tmp_path, bench).dnl_abs_lsb == pytest.approx(0, abs=1e-4)
    else:
        with pytest.raises(MeasureError, match="too near its threshold"):
            figures(tmp_path, bench)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_seven_figures(tmp_path, capsys):
    path = Bench().write(tmp_path / "static.dat")
    assert main(["static", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:7] == ["ifs_ma = 3.2", "dnl_max_lsb = 0", "dnl_min_lsb = 0", "inl_max_lsb = 0",
                         "inl_min_lsb = 0", "dnl_abs_lsb = 0", "inl_abs_lsb = 0"]
    assert len(lines) == 8 and "=" not in lines[7]


@pytest.mark.parametrize("damage", ["absent", "empty", "garbled", "column", "falling"])
def test_command_fails_without_figures(tmp_path, capsys, damage):
    path = tmp_path / "static.dat"
    bench = Bench()
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        bench.write(path, text=(3, " garbled"))
    elif damage == "column":
        bench.write(path, leave_out=["itt"])
    elif damage == "falling":
        bench.levels.reverse()
        bench.write(path)
    assert main(["static", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    [line] = captured.err.splitlines()
    assert str(path) in line


def test_command_needs_a_file(capsys):
    assert main(["static"]) == 2
    assert main(["static", "a.dat", "b.dat"]) == 2
