# ============================================================================
# waveform.py    ngspice wrdata files, read by vector name
# ============================================================================

import re
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def _key(name):
    name = name.strip().lower()
    voltage = re.fullmatch(r"v\(([^,()]+)\)", name)
    return voltage[1].strip() if voltage else name


class Waveform:
    """Vectors of one wrdata file over its time column."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data
        self._columns = {}
        for index, name in enumerate(self.names):
            self._columns.setdefault(_key(name), []).append(index)

    @property
    def time(self):
        return self.data[:, 0]

    def has(self, name):
        return _key(name) in self._columns

    def __getitem__(self, name):
        indices = self._columns.get(_key(name))
        if not indices:
            raise MeasureError(f"{self.path}: no vector {name}")
        first = self.data[:, indices[0]]
        for index in indices[1:]:
            if not np.array_equal(first, self.data[:, index]):
                raise MeasureError(f"{self.path}: vector {name} is written twice with different values")
        return first


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read(path):
    """A file written with wr_singlescale and wr_vecnames set: one header line, then rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names (wr_vecnames was not set)")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: the first vector is {names[0]}, not time")

    # Rows
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines) - 1} data rows, at least two are needed")
    try:
        data = np.loadtxt(lines[1:], dtype=float, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} vector names but {data.shape[1]} columns "
                           "(wr_singlescale was not set)")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path}: {names[column]} is {data[row, column]} on line {row + 2}")
    steps = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if len(steps):
        raise MeasureError(f"{path}: time runs backwards on line {steps[0] + 3}")
    return Waveform(path, names, data)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossings(time, values, level):
    """Times at which values pass level, with +1 rising and -1 falling.

    level may be an array of the same length (a threshold that moves with a
    supply). Between samples the waveform is taken as linear.
    """
    offset = np.asarray(values, dtype=float) - level
    above = offset > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = offset[index], offset[index + 1]
    fraction = before / (before - after)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def at(time, values, moments):
    """Values linearly interpolated at moments."""
    return np.interp(moments, time, values)


def integral(time, values, start, stop):
    """Integral of the piecewise-linear waveform from start to stop, ends interpolated."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(moments, time, values)
    return float(np.sum(np.diff(moments) * (samples[1:] + samples[:-1]) / 2))


def mean(time, values, start, stop):
    """Time-weighted mean of the piecewise-linear waveform from start to stop."""
    return integral(time, values, start, stop) / (stop - start)
