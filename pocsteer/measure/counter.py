# ============================================================================
# counter.py    carry settling, glitch and VDDL current at 2 GS/s
# ============================================================================

from dataclasses import dataclass

import numpy as np

from pocsteer.measure import static
from pocsteer.measure.retime import presented
from pocsteer.measure.waveform import MeasureError, at, crossings, integral, read

# Intervals within this fraction of the longest are the slow pass, and of the
# shortest the fast passes
PASS_TOLERANCE = 0.01
PASS_RATIO = 2.0

# Settling starts when the output leaves code 15 by START_BAND and ends when
# it stays within END_BAND of code 16, in LSB
START_BAND = 0.1
END_BAND = 0.5


@dataclass
class Carry:
    edge_ns: float
    settle_ps: float
    clk_to_out_ps: float
    clk_to_settle_ps: float
    glitch_pvs: float


@dataclass
class CounterFigures:
    settle_ps: float
    clk_to_out_ps: float
    clk_to_settle_ps: float
    glitch_pvs: float
    iddl_ma: float
    lsb_mv: float
    carries: list
    settle_edge_ns: float
    clk_to_out_edge_ns: float
    clk_to_settle_edge_ns: float
    glitch_edge_ns: float


# ---------------------------------------------------------------------------
# Passes
# ---------------------------------------------------------------------------

def passes(edges, where):
    """Indices of the slow and the fast edges, told apart by the interval to the next edge."""
    intervals = np.diff(edges)
    longest, shortest = intervals.max(), intervals.min()
    if longest < PASS_RATIO * shortest:
        raise MeasureError(f"{where}: the longest CLK interval, {longest * 1e12:.4g} ps, is less than "
                           f"twice the shortest, {shortest * 1e12:.4g} ps, so no slow pass is seen")
    slow = np.flatnonzero(intervals >= (1 - PASS_TOLERANCE) * longest)
    fast = np.flatnonzero(intervals <= (1 + PASS_TOLERANCE) * shortest)

    # The VDDL current is averaged from the first fast edge to the last one's
    # successor, so every edge in between must be fast.
    gaps = np.setdiff1d(np.arange(fast[0], fast[-1] + 1), fast)
    if len(gaps):
        edge = gaps[0]
        raise MeasureError(f"{where}: the CLK edge at {edges[edge] * 1e9:.4f} ns lies among the fast "
                           f"passes, {intervals[edge] * 1e12:.4g} ps before the next, but is not fast")
    return slow, fast


# ---------------------------------------------------------------------------
# Carry
# ---------------------------------------------------------------------------

def carry(time, output, start, stop, low, high, lsb, where):
    """Timing and glitch area of the output's step from low to high after the CLK edge at start."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = at(time, output, moments)
    edge = f"the carry edge at {start * 1e9:.4f} ns"

    # End of settling
    error = values - high
    if abs(error[-1]) > END_BAND * lsb:
        raise MeasureError(f"{where}: the output does not settle within {END_BAND} LSB of code 16 "
                           f"after {edge}, it is {error[-1] / lsb:+.3g} LSB away at the next edge")
    entries = np.concatenate([crossings(moments, error, side * END_BAND * lsb)[0] for side in (1, -1)])
    end = entries.max() if len(entries) else start

    # Start of settling
    moved = values - low
    if abs(moved[0]) > START_BAND * lsb:
        begin = start
    else:
        exits = np.concatenate([crossings(moments, moved, side * START_BAND * lsb)[0] for side in (1, -1)])
        if not len(exits):
            raise MeasureError(f"{where}: the output never leaves {START_BAND} LSB of code 15 after {edge}")
        begin = exits.min()
    if end < begin:
        raise MeasureError(f"{where}: after {edge} the output is within {END_BAND} LSB of code 16 "
                           f"at {end * 1e9:.4f} ns, before it leaves {START_BAND} LSB of code 15, "
                           f"so the carry step of {(high - low) / lsb:.3g} LSB is too small to time")

    # Midpoint
    # A carry step under 1 LSB puts the midpoint inside the end band, so the
    # output crosses it after it has settled. The first crossing after the
    # end is then taken, which also covers a step of exactly 1 LSB, where the
    # two moments differ only by float noise.
    middle, _ = crossings(moments, values, (low + high) / 2)
    if not len(middle):
        raise MeasureError(f"{where}: the output does not cross midway between codes 15 and 16 "
                           f"after {edge}")
    settled = middle <= end
    half = middle[settled].max() if settled.any() else middle.min()

    # Area off the ideal step at the midpoint
    area = _area(moments, values - low, start, half) + _area(moments, values - high, half, stop)

    return Carry(start * 1e9, (end - begin) * 1e12, (half - start) * 1e12,
                 (end - start) * 1e12, area * 1e12)


def _area(time, values, start, stop):
    """Integral of the magnitude, with the zero crossings as samples."""
    zeros, _ = crossings(time, values, 0.0)
    moments = np.concatenate((time, zeros))
    order = np.argsort(moments, kind="stable")
    magnitude = abs(np.concatenate((values, np.zeros(len(zeros)))))
    return integral(moments[order], magnitude[order], start, stop)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(path):
    """Figures of a counter bench's wrdata file: one slow pass, then the fast passes."""
    wave = read(path)
    time = wave.time
    output = wave["v(outp)"] - wave["v(outn)"]
    supply = wave["iddl"]
    where = wave.path

    edges, _, codes = presented(wave)
    slow, fast = passes(edges, where)

    # Slow pass
    level, _ = static.levels(wave, edges, codes, slow, scope="the slow pass")
    lsb, _, _ = static.linearity(level, where)

    # Carries
    fast_edges = set(fast.tolist())
    carries = []
    for edge in fast:
        if edge - 1 in fast_edges and codes[edge] == 16 and codes[edge - 1] == 15:
            carries.append(carry(time, output, edges[edge], edges[edge + 1],
                                 level[15], level[16], lsb, where))
    if not carries:
        raise MeasureError(f"{where}: no fast CLK edge presents code 16 after a fast edge with code 15")

    # VDDL current
    start, stop = edges[fast[0]], edges[fast[-1] + 1]
    iddl = integral(time, supply, start, stop) / (stop - start)

    # Round to 1 fs, 0.0001 fV*s and 1 nA, far below the simulator's accuracy,
    # so that a figure exactly at its limit is not judged on float noise.
    for item in carries:
        item.settle_ps = round(item.settle_ps, 3) + 0.0
        item.clk_to_out_ps = round(item.clk_to_out_ps, 3) + 0.0
        item.clk_to_settle_ps = round(item.clk_to_settle_ps, 3) + 0.0
        item.glitch_pvs = round(item.glitch_pvs, 7) + 0.0

    worst = {name: max(carries, key=lambda item: getattr(item, name))
             for name in ("settle_ps", "clk_to_out_ps", "clk_to_settle_ps", "glitch_pvs")}
    return CounterFigures(
        settle_ps=worst["settle_ps"].settle_ps,
        clk_to_out_ps=worst["clk_to_out_ps"].clk_to_out_ps,
        clk_to_settle_ps=worst["clk_to_settle_ps"].clk_to_settle_ps,
        glitch_pvs=worst["glitch_pvs"].glitch_pvs,
        iddl_ma=round(iddl, 6) + 0.0,
        lsb_mv=lsb * 1e3,
        carries=carries,
        settle_edge_ns=worst["settle_ps"].edge_ns,
        clk_to_out_edge_ns=worst["clk_to_out_ps"].edge_ns,
        clk_to_settle_edge_ns=worst["clk_to_settle_ps"].edge_ns,
        glitch_edge_ns=worst["glitch_pvs"].edge_ns,
    )


def report(figures):
    return [
        f"settle_ps = {figures.settle_ps:.6g}",
        f"clk_to_out_ps = {figures.clk_to_out_ps:.6g}",
        f"clk_to_settle_ps = {figures.clk_to_settle_ps:.6g}",
        f"glitch_pvs = {figures.glitch_pvs:.6g}",
        f"iddl_ma = {figures.iddl_ma:.7g}",
        f"counter: {len(figures.carries)} carries, LSB {figures.lsb_mv:.6g} mV, worst settle_ps after "
        f"the edge at {figures.settle_edge_ns:.4f} ns, clk_to_out_ps at {figures.clk_to_out_edge_ns:.4f} ns, "
        f"clk_to_settle_ps at {figures.clk_to_settle_edge_ns:.4f} ns, "
        f"glitch_pvs at {figures.glitch_edge_ns:.4f} ns",
    ]
