import math
from dataclasses import dataclass, replace

from . import TwinageError
from .stimulus import Point
from .table import Table, split

ACCURACY_PERCENT = 5.0
ACCURACY_SECONDS = 2e-12
# Refinement aims at half the bound, so that interpolation and the untimed-output convention fit inside
# the bound together. The gate on centres stays at the whole bound.
REFINEMENT_SHARE = 0.5
# two rounds of midpoints were not enough for the inverter at slow slews and light loads
REFINEMENT_ROUNDS = 3


class RefinementError(TwinageError):
    pass


def accuracy_limit(value, time_unit):
    """5% of a delay or slew, or 2 ps, whichever is larger, in the same unit as value."""
    return max(abs(value) * ACCURACY_PERCENT / 100.0, ACCURACY_SECONDS / time_unit)


@dataclass
class CentreCheck:
    corner: str
    arc: str
    state: str
    table: str
    interval_1: int
    interval_2: int
    slew: float
    load: float
    measured: float
    interpolated: float
    slew_error: float
    load_error: float
    time_unit: float

    @property
    def error(self):
        return self.interpolated - self.measured

    @property
    def limit(self):
        return accuracy_limit(self.measured, self.time_unit)

    @property
    def passed(self):
        return abs(self.error) <= self.limit

    @property
    def target(self):
        return self.limit * REFINEMENT_SHARE

    @property
    def on_target(self):
        return abs(self.error) <= self.target

    def axes(self):
        """The axes to refine: each whose own share of the error exceeds half the target, else both."""
        chosen = [axis for axis, error in ((1, self.slew_error), (2, self.load_error)) if error > self.target / 2]
        return chosen or [1, 2]


def chosen_intervals(index, subset):
    count = max(len(index) - 1, 1)
    if not subset:
        return list(range(count))
    return sorted({0, count // 2, count - 1})


def chosen_pairs(index_1, index_2, subset):
    """The interval pairs whose centres are measured: every pair, or in CI's subset the first, middle and last
    interval of each axis taken together, so that each chosen interval of either axis is checked once."""
    first, second = chosen_intervals(index_1, subset), chosen_intervals(index_2, subset)
    if not subset:
        return {(one, two) for one in first for two in second}
    return {(first[min(step, len(first) - 1)], second[min(step, len(second) - 1)])
            for step in range(max(len(first), len(second)))}


def centre_points(corners, cell, indexes, subset, checked=None):
    """The decks of the interval centres still to check, and the centres of each corner and arc.

    Each centre deck also runs the grid loads that bound the chosen intervals, so that a miss can be
    put down to the slew axis (the table is wrong at a grid load) or to the load axis (the measured
    curve bends between two grid loads). Interval pairs in checked ({pin: {(interval_1, interval_2)}})
    are left out, since their checks still stand.
    """
    points, plan = [], {}
    for corner in corners:
        for arc in cell.entry.arcs:
            index_1, index_2 = indexes[arc.pin]
            first = Table(index_1, index_2, [[0.0] * len(index_2)] * len(index_1))
            done = (checked or {}).get(arc.pin, set())
            pairs = chosen_pairs(index_1, index_2, subset)
            centres = [centre for centre in first.interval_centres(chosen_intervals(index_1, subset),
                                                                   chosen_intervals(index_2, subset))
                       if (centre.interval_1, centre.interval_2) in pairs - done]
            rows = {}
            for centre in centres:
                rows.setdefault(centre.x1, set()).update(
                    {centre.x2} | {index_2[min(centre.interval_2 + step, len(index_2) - 1)] for step in (0, 1)})
            for state in arc.states:
                for slew, loads in sorted(rows.items()):
                    points.append(Point(corner.name, arc, state, slew, sorted(loads)))
            plan[(corner.name, arc.name)] = centres
    return points, plan


def centre_checks(corners, cell, indexes, tables, plan, measured, time_unit):
    """Each planned centre's measured value against the bilinear interpolation of the grid tables."""
    checks = []
    for corner in corners:
        for arc in cell.entry.arcs:
            centres = plan[(corner.name, arc.name)]
            index_2 = indexes[arc.pin][1]
            for state in arc.states:
                for centre in centres:
                    values = measured[(corner.name, arc.name, state.name, centre.x1)]
                    low = index_2[centre.interval_2]
                    high = index_2[min(centre.interval_2 + 1, len(index_2) - 1)]
                    for table in arc.tables:
                        grid = tables[corner.name][arc.name][state.name][table]
                        column = values[table]
                        at_low, at_high, at_centre = column[low], column[high], column[centre.x2]
                        share = 0.0 if high == low else (centre.x2 - low) / (high - low)
                        checks.append(CentreCheck(
                            corner.name, arc.name, state.name, table, centre.interval_1, centre.interval_2,
                            centre.x1, centre.x2, at_centre, grid.at(centre.x1, centre.x2),
                            max(abs(grid.at(centre.x1, low) - at_low), abs(grid.at(centre.x1, high) - at_high)),
                            abs(at_low + share * (at_high - at_low) - at_centre), time_unit))
    return checks


def refine(indexes, checks, cell):
    """Cuts every interval of an output's index that misses the target, for that output in every state and corner.

    Bilinear error grows with the square of the interval, so an interval whose worst centre misses
    by a ratio r of the target is cut into ceil(sqrt(r)) equal parts, and at least two.
    """
    pins = {arc.name: arc.pin for arc in cell.arcs}
    failing = {}
    for check in checks:
        if check.on_target:
            continue
        parts = max(2, math.ceil(math.sqrt(abs(check.error) / check.target)))
        slews, loads = failing.setdefault(pins[check.arc], ({}, {}))
        for axis, interval, found in ((1, check.interval_1, slews), (2, check.interval_2, loads)):
            if axis in check.axes():
                found[interval] = max(found.get(interval, 0), parts)
    refined = dict(indexes)
    for pin, (slews, loads) in failing.items():
        index_1, index_2 = indexes[pin]
        if slews:
            index_1 = [float(value) for value in split(index_1, slews)]
        if loads:
            index_2 = [float(value) for value in split(index_2, loads)]
        refined[pin] = (list(index_1), list(index_2))
    return refined, bool(failing)


def renumbered(old, new, interval):
    """The number in the new index of an interval of the old one, or None where a point was added inside it."""
    old, new = list(old), list(new)
    if not 0 <= interval < max(len(old) - 1, 1):
        raise RefinementError(f"interval {interval} lies outside the index {old}")
    if len(old) == 1:
        return 0 if new == old else None
    if old[interval] not in new or old[interval + 1] not in new:
        raise RefinementError(f"the refined index {new} lost a point of {old}")
    position = new.index(old[interval])
    return position if new[position + 1] == old[interval + 1] else None


def standing_pairs(pairs, indexes, refined):
    """{pin: {(interval_1, interval_2)}} of the checked pairs whose intervals the refined grid keeps whole, renumbered.

    Bilinear interpolation inside an interval reads only its four corners, which a refinement leaves
    measured as they were, so such a check needs no new deck.
    """
    found = {}
    for pin, checked in pairs.items():
        (old_1, old_2), (new_1, new_2) = indexes[pin], refined[pin]
        for interval_1, interval_2 in checked:
            renumbered_1 = renumbered(old_1, new_1, interval_1)
            renumbered_2 = renumbered(old_2, new_2, interval_2)
            if renumbered_1 is not None and renumbered_2 is not None:
                found.setdefault(pin, set()).add((renumbered_1, renumbered_2))
    return found


def standing_checks(checks, indexes, refined, cell):
    """The checks whose interval the refined grid keeps whole, renumbered, and their pairs by pin."""
    pins = {arc.name: arc.pin for arc in cell.arcs}
    kept = []
    for check in checks:
        (old_1, old_2), (new_1, new_2) = indexes[pins[check.arc]], refined[pins[check.arc]]
        interval_1 = renumbered(old_1, new_1, check.interval_1)
        interval_2 = renumbered(old_2, new_2, check.interval_2)
        if interval_1 is not None and interval_2 is not None:
            kept.append(replace(check, interval_1=interval_1, interval_2=interval_2))
    pairs = {}
    for check in checks:
        pairs.setdefault(pins[check.arc], set()).add((check.interval_1, check.interval_2))
    return kept, standing_pairs(pairs, indexes, refined)
