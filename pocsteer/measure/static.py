# ============================================================================
# static.py    code levels, full-scale current, DNL and INL
# ============================================================================

from dataclasses import dataclass

import numpy as np

from pocsteer.measure.retime import presented
from pocsteer.measure.waveform import MeasureError, mean, read

CODES = 32
FULL_SCALE_MA = 3.2

# A code's level is averaged over the last fifth of its hold, where the
# output has settled and the next edge has not yet moved it.
WINDOW = 0.2


@dataclass
class StaticFigures:
    ifs_ma: float
    dnl_max_lsb: float
    dnl_min_lsb: float
    inl_max_lsb: float
    inl_min_lsb: float
    dnl_abs_lsb: float
    inl_abs_lsb: float
    lsb_mv: float
    ifs_code: int
    dnl_max_code: int
    dnl_min_code: int
    dnl_abs_code: int
    inl_max_code: int
    inl_min_code: int
    inl_abs_code: int


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

def levels(wave, edges, codes, used, scope="the measured edges"):
    """Differential output (V) and VTT current (mA) of codes 0 to 31.

    used holds the indices of the edges to read, each with an edge after it,
    and must present every code exactly once. scope names them in messages.
    """
    time = wave.time
    output = wave["v(outp)"] - wave["v(outn)"]
    current = wave["itt"]
    where = wave.path

    # One edge a code
    found = {}
    for edge in used:
        found.setdefault(int(codes[edge]), []).append(int(edge))
    for code in range(CODES):
        if code not in found:
            raise MeasureError(f"{where}: code {code} is missing from {scope}")
        if len(found[code]) > 1:
            moments = ", ".join(f"{edges[edge] * 1e9:.4f}" for edge in found[code])
            raise MeasureError(f"{where}: code {code} is presented {len(found[code])} times "
                               f"in {scope}, at {moments} ns")

    # End of each hold
    level, supply = np.zeros(CODES), np.zeros(CODES)
    for code in range(CODES):
        [edge] = found[code]
        stop = edges[edge + 1]
        start = stop - WINDOW * (stop - edges[edge])
        level[code] = mean(time, output, start, stop)
        supply[code] = mean(time, current, start, stop)
    return level, supply


def linearity(level, where):
    """LSB (V), DNL of codes 1 to 31 and endpoint INL of codes 0 to 31, in LSB."""
    lsb = (level[-1] - level[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"{where}: the output falls with the code, code 31 is "
                           f"{(level[-1] - level[0]) * 1e3:.4g} mV from code 0")
    dnl = np.diff(level) / lsb - 1
    inl = (level - level[0]) / lsb - np.arange(CODES)
    return lsb, dnl, inl


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(path):
    """Figures of a static bench's wrdata file, over every rising CLK edge but the last."""
    wave = read(path)
    edges, _, codes = presented(wave)
    level, supply = levels(wave, edges, codes, range(len(edges) - 1))
    lsb, dnl, inl = linearity(level, wave.path)

    # Round to 0.0001 LSB and 1 nA, far below the simulator's accuracy, before
    # the extremes are picked, so that neither a figure at its limit nor a tie
    # between two codes is decided by float noise.
    dnl = np.round(dnl, 4) + 0.0
    inl = np.round(inl, 4) + 0.0
    supply = np.round(supply, 6) + 0.0

    ifs = int(np.argmax(abs(supply - FULL_SCALE_MA)))
    return StaticFigures(
        ifs_ma=float(supply[ifs]),
        dnl_max_lsb=float(dnl.max()),
        dnl_min_lsb=float(dnl.min()),
        inl_max_lsb=float(inl.max()),
        inl_min_lsb=float(inl.min()),
        dnl_abs_lsb=float(abs(dnl).max()),
        inl_abs_lsb=float(abs(inl).max()),
        lsb_mv=lsb * 1e3,
        ifs_code=ifs,
        dnl_max_code=int(np.argmax(dnl)) + 1,
        dnl_min_code=int(np.argmin(dnl)) + 1,
        dnl_abs_code=int(np.argmax(abs(dnl))) + 1,
        inl_max_code=int(np.argmax(inl)),
        inl_min_code=int(np.argmin(inl)),
        inl_abs_code=int(np.argmax(abs(inl))),
    )


def report(figures):
    return [
        f"ifs_ma = {figures.ifs_ma:.7g}",
        f"dnl_max_lsb = {figures.dnl_max_lsb:.6g}",
        f"dnl_min_lsb = {figures.dnl_min_lsb:.6g}",
        f"inl_max_lsb = {figures.inl_max_lsb:.6g}",
        f"inl_min_lsb = {figures.inl_min_lsb:.6g}",
        f"dnl_abs_lsb = {figures.dnl_abs_lsb:.6g}",
        f"inl_abs_lsb = {figures.inl_abs_lsb:.6g}",
        f"static: LSB {figures.lsb_mv:.6g} mV, ifs_ma at code {figures.ifs_code}, "
        f"DNL largest at code {figures.dnl_max_code}, least at code {figures.dnl_min_code}, "
        f"largest magnitude at code {figures.dnl_abs_code}, "
        f"INL largest at code {figures.inl_max_code}, least at code {figures.inl_min_code}, "
        f"largest magnitude at code {figures.inl_abs_code}",
    ]
