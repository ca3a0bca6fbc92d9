# ============================================================================
# retime.py    capture, delay, skew and crossing of the retime bench
# ============================================================================

from dataclasses import dataclass

import numpy as np

from pocsteer.measure.waveform import MeasureError, at, crossings, read

DATA = ("d4", "d3", "d2", "d1", "d0")
PATHS = 6

# A data bit closer than this fraction of VDDL to its threshold at a CLK edge
# is refused, because the code presented at that edge is then unknown.
DATA_MARGIN = 0.1


@dataclass
class RetimeFigures:
    code_errors: int
    clk_to_gate_ps: float
    skew_ps: float
    crossing_pct: float
    edges: int
    slowest_gate: str
    slowest_edge_ns: float
    skew_edge_ns: float
    lowest_crossing_path: int
    lowest_crossing_ns: float


def controls(code):
    """Path controls 1..6 (S1, S2, S3, B2, B1, B0) of a 5-bit code."""
    d4, d3, d2, d1, d0 = ((code >> bit) & 1 for bit in (4, 3, 2, 1, 0))
    return (d4 | d3, d4, d4 & d3, d2, d1, d0)


# ---------------------------------------------------------------------------
# Edges and codes
# ---------------------------------------------------------------------------

def presented(wave):
    """Rising CLK edges through half of VDDL, VDDL at each, and the code D4 to D0 present there.

    Every edge but the last must find each bit clear of its threshold by
    DATA_MARGIN of VDDL. The last edge's code is read without that check.
    """
    time = wave.time
    vddl = wave["v(vddl)"]
    where = wave.path

    # Rising CLK edges
    times, sense = crossings(time, wave["v(clk)"], vddl / 2)
    edges = times[sense > 0]
    if len(edges) < 2:
        raise MeasureError(f"{where}: v(clk) has {len(edges)} rising edges, at least two are needed")
    supply = at(time, vddl, edges)
    low = np.flatnonzero(supply <= 0)
    if len(low):
        raise MeasureError(f"{where}: v(vddl) is {supply[low[0]]:.4g} V at the CLK edge "
                           f"at {edges[low[0]] * 1e9:.4f} ns")

    # Codes
    codes = np.zeros(len(edges), dtype=int)
    for name in DATA:
        offset = at(time, wave[f"v({name})"], edges) - supply / 2
        unsure = np.flatnonzero(abs(offset[:-1]) < DATA_MARGIN * supply[:-1])
        if len(unsure):
            edge = unsure[0]
            raise MeasureError(f"{where}: v({name}) is {offset[edge] + supply[edge] / 2:.3f} V at the "
                               f"CLK edge at {edges[edge] * 1e9:.4f} ns, too near its threshold")
        codes = 2 * codes + (offset > 0)
    return edges, supply, codes


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(path):
    """Figures of a retime bench's wrdata file, over every rising CLK edge but the last.

    A gate or pair that crosses more than once in a cycle is timed at its last
    crossing, where it settles, and its crossing level is the lowest of all.
    """
    wave = read(path)
    time = wave.time
    vddl = wave["v(vddl)"]
    half = vddl / 2
    where = wave.path

    gn = [wave[f"v(gn{path})"] for path in range(1, PATHS + 1)]
    gp = [wave[f"v(gp{path})"] for path in range(1, PATHS + 1)]
    edges, supply, codes = presented(wave)

    # Gate states at every edge
    gates = {}
    for path in range(PATHS):
        gates[f"gn{path + 1}"] = gn[path]
        gates[f"gp{path + 1}"] = gp[path]
    states = {name: at(time, values, edges) > supply / 2 for name, values in gates.items()}
    pairs = [at(time, gn[path] - gp[path], edges) > 0 for path in range(PATHS)]

    # Capture
    errors = 0
    for edge in range(len(edges) - 1):
        wanted = controls(codes[edge])
        seen_n = [states[f"gn{path + 1}"][edge + 1] for path in range(PATHS)]
        seen_p = [states[f"gp{path + 1}"][edge + 1] for path in range(PATHS)]
        if any(n != bool(w) or p != (not w) for n, p, w in zip(seen_n, seen_p, wanted)):
            errors += 1

    # CLK to gate
    slowest = (-np.inf, "", 0.0)
    for name, values in gates.items():
        times, _ = crossings(time, values, half)
        state = states[name]
        for edge in np.flatnonzero(state[1:] != state[:-1]):
            last = _last(times, edges[edge], edges[edge + 1], where, name)
            slowest = max(slowest, (last - edges[edge], name, edges[edge]))
    if slowest[1] == "":
        raise MeasureError(f"{where}: no switch gate changes state after any evaluated CLK edge")

    # Pair crossings
    meetings = [crossings(time, gn[path] - gp[path], 0.0)[0] for path in range(PATHS)]
    lowest = (np.inf, 0, 0.0)
    skew = (-np.inf, 0.0)
    for edge in range(len(edges) - 1):
        start, stop = edges[edge], edges[edge + 1]
        moments = []
        for path in range(PATHS):
            if pairs[path][edge] == pairs[path][edge + 1]:
                continue
            times = meetings[path]
            inside = times[(times >= start) & (times <= stop)]
            if not len(inside):
                raise MeasureError(f"{where}: v(gn{path + 1}) never meets v(gp{path + 1}) "
                                   f"after the CLK edge at {start * 1e9:.4f} ns")
            moments.append(inside[-1])
            level = 100 * at(time, gn[path], inside) / at(time, vddl, inside)
            worst = int(np.argmin(level))
            lowest = min(lowest, (level[worst], path + 1, inside[worst]))
        if len(moments) == PATHS:
            skew = max(skew, (max(moments) - min(moments), start))
    if lowest[1] == 0:
        raise MeasureError(f"{where}: no switch pair changes state after any evaluated CLK edge")
    if skew[0] == -np.inf:
        raise MeasureError(f"{where}: no evaluated CLK edge changes all six paths")

    # Round to 1 fs and 0.0001 %, far below the simulator's accuracy, so that
    # a figure exactly at its limit is not judged on float noise.
    return RetimeFigures(
        code_errors=errors,
        clk_to_gate_ps=round(float(slowest[0]) * 1e12, 3),
        skew_ps=round(float(skew[0]) * 1e12, 3),
        crossing_pct=round(float(lowest[0]), 4),
        edges=len(edges) - 1,
        slowest_gate=slowest[1],
        slowest_edge_ns=slowest[2] * 1e9,
        skew_edge_ns=skew[1] * 1e9,
        lowest_crossing_path=lowest[1],
        lowest_crossing_ns=lowest[2] * 1e9,
    )


def _last(times, start, stop, where, name):
    inside = times[(times >= start) & (times <= stop)]
    if not len(inside):
        raise MeasureError(f"{where}: v({name}) changes state but never crosses half of v(vddl) "
                           f"after the CLK edge at {start * 1e9:.4f} ns")
    return inside[-1]


def report(figures):
    return [
        f"code_errors = {figures.code_errors}",
        f"clk_to_gate_ps = {figures.clk_to_gate_ps:.6g}",
        f"skew_ps = {figures.skew_ps:.6g}",
        f"crossing_pct = {figures.crossing_pct:.6g}",
        f"retime: {figures.edges} edges evaluated, slowest gate {figures.slowest_gate} after the edge "
        f"at {figures.slowest_edge_ns:.4f} ns, largest skew at {figures.skew_edge_ns:.4f} ns, "
        f"lowest crossing on path {figures.lowest_crossing_path} at {figures.lowest_crossing_ns:.4f} ns",
    ]
