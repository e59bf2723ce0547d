from typing import NamedTuple

import numpy

from . import TwinageError


class TableError(TwinageError):
    pass


class Centre(NamedTuple):
    interval_1: int
    interval_2: int
    x1: float
    x2: float


class Table:
    """Rows of `values` follow index_1 (input transition), columns follow index_2 (load)."""

    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")
        try:
            values = numpy.array(values, dtype=numpy.float64)
        except (TypeError, ValueError) as error:
            raise TableError(f"table values are not rows of numbers ({error})") from error
        shape = (self.index_1.size, self.index_2.size)
        if values.shape != shape:
            raise TableError(f"table values have shape {values.shape}, "
                             f"the axes need {shape}")
        if not numpy.all(numpy.isfinite(values)):
            row, column = numpy.argwhere(~numpy.isfinite(values))[0]
            raise TableError(f"table value at row {row}, column {column} "
                             f"is {values[row, column]}")
        values.flags.writeable = False
        self.values = values

    def __repr__(self):
        return f"Table({self.index_1.tolist()}, {self.index_2.tolist()}, {self.values.tolist()})"

    def at(self, x1, x2):
        i, d1 = _interval(self.index_1, x1, "index_1")
        j, d2 = _interval(self.index_2, x2, "index_2")

        # a single-point axis gives d = 0, so its upper neighbour drops out
        upper_i = min(i + 1, self.index_1.size - 1)
        upper_j = min(j + 1, self.index_2.size - 1)
        v = self.values
        return float((1 - d1) * (1 - d2) * v[i, j]
                     + d1 * (1 - d2) * v[upper_i, j]
                     + d1 * d2 * v[upper_i, upper_j]
                     + (1 - d1) * d2 * v[i, upper_j])

    def centres(self):
        return self.interval_centres(range(_interval_count(self.index_1)),
                                     range(_interval_count(self.index_2)))

    def interval_centres(self, intervals_1, intervals_2):
        """A single-point axis has one interval, numbered 0, whose centre is the point."""
        chosen_1 = _chosen(self.index_1, intervals_1, "index_1")
        chosen_2 = _chosen(self.index_2, intervals_2, "index_2")
        return [Centre(i, j, _centre(self.index_1, i), _centre(self.index_2, j))
                for i in chosen_1 for j in chosen_2]


def split(index, parts):
    """The index with interval i cut into parts[i] equal pieces. The original points always stay."""
    index = _axis(index, "index")
    chosen = _chosen(index, list(parts), "index")
    if index.size == 1:
        return index.copy()
    added = []
    for interval in chosen:
        count = parts[interval]
        if isinstance(count, bool) or not isinstance(count, (int, numpy.integer)) or count < 2:
            raise TableError(f"interval {interval} of the index cannot be cut into {count!r} parts")
        low, high = index[interval], index[interval + 1]
        pieces = [float(low + (high - low) * step / count) for step in range(1, count)]
        sequence = [low, *pieces, high]
        if not all(first < second for first, second in zip(sequence, sequence[1:])):
            raise TableError(f"interval {interval} of the index, {low!r} to {high!r}, "
                             f"is too narrow to split")
        added += pieces
    return numpy.sort(numpy.concatenate((index, added)))


def _axis(values, name):
    try:
        axis = numpy.array(values, dtype=numpy.float64)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} is not a list of numbers ({error})") from error
    if axis.ndim != 1:
        raise TableError(f"{name} must be one-dimensional, not of shape {axis.shape}")
    if axis.size == 0:
        raise TableError(f"{name} is empty")
    if not numpy.all(numpy.isfinite(axis)):
        raise TableError(f"{name} holds a value that is not finite: {axis.tolist()}")
    if numpy.any(numpy.diff(axis) <= 0.0):
        raise TableError(f"{name} is not strictly increasing: {axis.tolist()}")
    axis.flags.writeable = False
    return axis


def _interval(axis, x, name):
    x = float(x)
    if not numpy.isfinite(x):
        raise TableError(f"lookup along {name} at {x}, which is not finite")
    if axis.size == 1:
        return 0, 0.0

    # OpenSTA's choice: the last point at or below x, kept off the final point
    lower = int(numpy.searchsorted(axis, x, side="right")) - 1
    lower = min(max(lower, 0), axis.size - 2)
    return lower, (x - axis[lower]) / (axis[lower + 1] - axis[lower])


def _interval_count(axis):
    return max(axis.size - 1, 1)


def _chosen(axis, intervals, name):
    count = _interval_count(axis)
    chosen = []
    for interval in intervals:
        if isinstance(interval, bool) or not isinstance(interval, (int, numpy.integer)):
            raise TableError(f"interval {interval!r} of {name} is not a whole number")
        if not 0 <= interval < count:
            raise TableError(f"interval {interval} of {name} lies outside 0 to {count - 1}")
        chosen.append(int(interval))
    if not chosen:
        raise TableError(f"no interval of {name} was chosen")
    return sorted(set(chosen))


def _centre(axis, interval):
    if axis.size == 1:
        return float(axis[0])
    return float((axis[interval] + axis[interval + 1]) / 2.0)
