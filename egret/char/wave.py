# ------------------------------------------------------------------------------
# wave.py          crossings, slews and charge of a transient
# ------------------------------------------------------------------------------

import numpy

from egret.char.ngspice import CharError


class Wave:
    def __init__(self, time, columns):
        self.time = numpy.asarray(time, dtype=float)
        self.columns = {name: numpy.asarray(values, dtype=float) for name, values in columns.items()}

    @classmethod
    def read(cls, path, vectors):
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise CharError(f"no wave file {path}: {error}")
        if not lines:
            raise CharError(f"empty wave file {path}")
        rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            if len(fields) != len(vectors) + 1:
                raise CharError(f"{path}:{number}: expected {len(vectors) + 1} columns: '{line}'")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise CharError(f"{path}:{number}: garbled line '{line}'")
        if len(rows) < 2:
            raise CharError(f"{path} holds fewer than two time points")
        data = numpy.array(rows)
        if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
            raise CharError(f"{path} holds a value that is not finite, or time runs back")
        return cls(data[:, 0], {name: data[:, index + 1] for index, name in enumerate(vectors)})

    def __getitem__(self, name):
        return self.columns[name]

    # ==========================================================================
    # Measures
    # ==========================================================================

    def cross(self, name, level, rising, after=0.0, before=None):
        """First time after 'after' at which the vector crosses level in the given sense."""
        values = self.columns[name]
        time = self.time
        start = max(int(numpy.searchsorted(time, after, side="left")) - 1, 0)
        end = len(time) if before is None else int(numpy.searchsorted(time, before, side="right"))
        for index in range(start, min(end, len(time)) - 1):
            low, high = values[index], values[index + 1]
            if rising and low < level <= high or not rising and low > level >= high:
                fraction = (level - low) / (high - low)
                moment = time[index] + fraction * (time[index + 1] - time[index])
                if moment >= after:
                    return moment
        return None

    def slew(self, name, swing, rising, after=0.0, low=0.2, high=0.8):
        """Time between the low and high fractions of the swing, in the edge's sense."""
        first, second = (low, high) if rising else (high, low)
        start = self.cross(name, first * swing, rising, after)
        if start is None:
            return None
        end = self.cross(name, second * swing, rising, start)
        return None if end is None else end - start

    def charge(self, name, start, end):
        """Integral of a vector from start to end, by the trapezoid rule."""
        time = self.time
        slack = 1e-6 * (time[-1] - time[0])
        if start < time[0] - slack or end > time[-1] + slack or end <= start:
            raise CharError(f"charge window {start:.4g} to {end:.4g} lies outside the transient")
        inside = (time > start) & (time < end)
        points = numpy.concatenate(([start], time[inside], [end]))
        values = numpy.interp(points, time, self.columns[name])
        return float(numpy.trapezoid(values, points))

    def at(self, name, moment):
        return float(numpy.interp(moment, self.time, self.columns[name]))
