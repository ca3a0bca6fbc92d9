# ============================================================================
# synthetic.py    piecewise-linear bench waveforms for measurement tests
# ============================================================================

import numpy as np

DATA_RAMP = 30e-12
COMMON = 0.9


class Waves:
    """Waveforms of a clocked bench, written as ngspice's wrdata writes them.

    A subclass gives edge(index), the time of rising CLK edge index, and
    signals(), the vectors as (time, value) points. Data change half an
    interval before the edge that samples them.
    """

    digits = 10

    def __init__(self, codes):
        self.codes = list(codes)
        self.vddl = 1.2
        self.data_high = 1.0   # high and low data levels, as fractions of VDDL
        self.data_low = 0.0
        self.extra = {}        # vector: points added onto it

    def edge(self, index):
        raise NotImplementedError

    def add(self, vector, index, points):
        """Points (time after edge index, value) added onto a vector."""
        self.extra.setdefault(vector, []).append([(self.edge(index) + t, v) for t, v in points])

    def add_output(self, index, points):
        """Points added onto the differential output, split between OUTP and OUTN."""
        self.add("v(outp)", index, [(t, v / 2) for t, v in points])
        self.add("v(outn)", index, [(t, -v / 2) for t, v in points])

    def data(self, bit):
        high, low = self.data_high * self.vddl, self.data_low * self.vddl
        level = lambda code: high if (code >> bit) & 1 else low
        points = [(0.0, level(self.codes[0]))]
        for index in range(1, len(self.codes)):
            change = self.edge(index) - (self.edge(index) - self.edge(index - 1)) / 2
            points += [(change, level(self.codes[index - 1])),
                       (change + DATA_RAMP, level(self.codes[index]))]
        return points

    def outputs(self, output):
        """OUTP and OUTN about their common level from the differential output."""
        return {"v(outp)": [(t, COMMON + v / 2) for t, v in output],
                "v(outn)": [(t, COMMON - v / 2) for t, v in output]}

    def write(self, path, end, leave_out=(), text=None):
        signals = self.signals()
        time = sorted({0.0, end} | {round(t, 18) for points in signals.values() for t, _ in points}
                      | {round(t, 18) for shapes in self.extra.values() for points in shapes for t, _ in points})
        time = np.array(time)

        columns = {}
        for name, points in signals.items():
            t, v = zip(*points)
            columns[name] = np.interp(time, t, v)
        for name, shapes in self.extra.items():
            for points in shapes:
                t, v = zip(*points)
                columns[name] = columns[name] + np.interp(time, t, v, left=0.0, right=0.0)
        for name in leave_out:
            del columns[name]

        lines = [" " + "".join(f"{name:<16}" for name in ["time", *columns])]
        lines += [" " + "  ".join(f"{value: .{self.digits}e}" for value in row)
                  for row in np.column_stack([time, *columns.values()])]
        if text:
            lines[text[0]] = text[1]
        path.write_text("\n".join(lines) + "\n")
        return path
