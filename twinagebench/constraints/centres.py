import math
import sys
from dataclasses import dataclass, replace

from .. import spice
from ..refinement import ACCURACY_PERCENT, ACCURACY_SECONDS
from ..table import Table, split
from . import bisection
from .groups import ConstraintError
from .tables import Measurer, Point, measure_points, written_tables

# Rounds of halving the intervals whose centres miss the bound. A table that still misses after the last
# round is left out at that corner.
ROUNDS = 3


@dataclass(frozen=True)
class Round:
    """The grid of one constraint in one round of refinement, and the interval centres it checks, each as
    (axis, interval, point): the interval of one axis at a grid point of the other."""
    index_1: tuple
    index_2: tuple
    centres: frozenset


@dataclass(frozen=True)
class Check:
    """The two trials that decide whether a centre's least passing skew lies within the bound of the table's
    interpolation there. A trial at or past its bracket's end is decided without a run, and is None."""
    point: Point
    axis: int
    interval: int
    interpolated: float
    low: float
    high: float


def middle(index, interval):
    """The centre of an interval of an index, where a halving puts its new point."""
    return halved(index[interval:interval + 2], {0})[1]


def centres_of(index_1, index_2):
    """{(axis, interval, point): position} of the centre of every interval of either axis at every grid point
    of the other. A pulse width has one axis, and its position repeats its one slew."""
    found = {}
    for interval in range(len(index_1) - 1):
        if index_2 is None:
            found[(1, interval, 0)] = (middle(index_1, interval),) * 2
            continue
        for point, other in enumerate(index_2):
            found[(1, interval, point)] = (middle(index_1, interval), other)
    for interval in range(len(index_2) - 1 if index_2 is not None else 0):
        for point, other in enumerate(index_1):
            found[(2, interval, point)] = (other, middle(index_2, interval))
    return found


def halved(index, intervals):
    if not intervals:
        return tuple(index)
    return tuple(float(value) for value in split(index, {interval: 2 for interval in intervals}))


def rounds(kit_index, cuts):
    """Every round of one constraint from the kit's index and the intervals halved after each round.

    cuts holds one (index_1 intervals, index_2 intervals) per halving. A round checks every centre whose
    position no earlier round checked, since a centre's interpolation reads only its interval's two ends,
    which stand until the interval is halved and the centre becomes a grid point.
    """
    index_1, index_2 = tuple(kit_index[0]), None if kit_index[1] is None else tuple(kit_index[1])
    checked = set()
    found = []
    for number in range(len(cuts) + 1):
        chosen = frozenset(centre for centre, position in centres_of(index_1, index_2).items()
                           if position not in checked)
        found.append(Round(index_1, index_2, chosen))
        if number == len(cuts):
            break
        checked |= {position for centre, position in centres_of(index_1, index_2).items() if centre in chosen}
        cut_1, cut_2 = (set(cut) for cut in cuts[number])
        if index_2 is None and cut_2:
            raise ConstraintError(f"a pulse width's table has no index_2 to halve in round {number + 1}")
        index_1, index_2 = halved(index_1, cut_1), None if index_2 is None else halved(index_2, cut_2)
    return found


def refined(constraint, cuts):
    """The constraint on the grid of its last round, from the kit's index and the intervals each round halved."""
    last = rounds(constraint.kit_index or (constraint.index_1, constraint.index_2), cuts)[-1]
    return replace(constraint, index_1=last.index_1, index_2=last.index_2)


def interpolated(constraint, rows, position):
    """The table's bilinear interpolation at a position, as OpenSTA reads it, in the rows' unit."""
    if constraint.index_2 is None:
        return Table(constraint.index_1, (0.0,), [[value] for value in rows[0]]).at(position[0], 0.0)
    return Table(constraint.index_1, constraint.index_2, rows).at(*position)


def accepted(value):
    """The least passing skews in seconds that lie within the bound of an interpolated value: 5% of the
    measured value or 2 ps, whichever is larger."""
    share = ACCURACY_PERCENT / 100.0
    if value > 0:
        return min(value - ACCURACY_SECONDS, value / (1 + share)), max(value + ACCURACY_SECONDS, value / (1 - share))
    if value < 0:
        return min(value - ACCURACY_SECONDS, value / (1 - share)), max(value + ACCURACY_SECONDS, value / (1 + share))
    return -ACCURACY_SECONDS, ACCURACY_SECONDS


def check_skews(bracket, value, halvings=bisection.HALVINGS):
    """The steps of the bisection's grid just inside the accepted interval of an interpolated value.

    The least passing step lies inside the interval when the lower trial fails and the upper one passes.
    The steps are those a bisection visits, so a deck of a check can be a deck of a search.
    """
    search = bisection.Search(bracket, halvings)
    unsafe, safe = bracket
    least, greatest = accepted(value)
    width = (safe - unsafe) / search.top
    low = min(max(math.ceil((least - unsafe) / width), 0), search.top)
    while low > 0 and search.skew(low - 1) >= least:
        low -= 1
    while low < search.top and search.skew(low) < least:
        low += 1
    high = max(min(math.floor((greatest - unsafe) / width), search.top), 0)
    while high < search.top and search.skew(high + 1) <= greatest:
        high += 1
    while high > 0 and search.skew(high) > greatest:
        high -= 1
    if high < low:
        raise ConstraintError(f"the accepted skews {least * 1e12:.3f} to {greatest * 1e12:.3f} ps hold no step")
    return (search.skew(low) if low > 0 else None), (search.skew(high) if high < search.top else None)


def grid_rows(constraint, values, corner, setting):
    """The rows of one state's table from values by key, or None where a point has none."""
    rows = []
    for row in range(len(constraint.index_1)):
        columns = range(len(constraint.index_2)) if constraint.index_2 is not None else (0,)
        found = [values.get((corner, constraint.name, setting.name, row, column)) for column in columns]
        if any(value is None for value in found):
            return None
        rows.append(found)
    return rows if constraint.index_2 is not None else [[row[0] for row in rows]]


def checks(corners, constraints, plan, values, halvings=bisection.HALVINGS):
    """The centre checks of one round, plan {constraint name: centres}, at every corner and state whose table
    has every grid value. constraints holds each constraint by name on the round's grid."""
    found = []
    for corner in corners:
        for name, chosen in plan.items():
            constraint = constraints[name]
            positions = centres_of(constraint.index_1, constraint.index_2)
            for setting in constraint.settings:
                rows = grid_rows(constraint, values, corner, setting)
                if rows is None:
                    continue
                for axis, interval, other in sorted(chosen):
                    position = positions[(axis, interval, other)]
                    row, column = (interval, other) if axis == 1 else (other, interval)
                    point = Point(corner, constraint, setting, row, column, between=position)
                    value = interpolated(constraint, rows, position)
                    low, high = check_skews(point.procedure.bracket, value, halvings)
                    found.append(Check(point, axis, interval, value, low, high))
    return found


def judged(measurer, found, settled=None):
    """{point key: None where the centre lies within the bound, else why not}, and {point key: reason} of the
    centres whose runs gave nothing to judge. A check whose outcome settled holds is not run."""
    settled = settled or {}
    outcomes = {check.point.key: settled[check.point.key] for check in found if check.point.key in settled}
    found = [check for check in found if check.point.key not in settled]
    failures = measurer.reference([check.point for check in found])
    live = [check for check in found if check.point.key not in failures]
    by_key = {check.point.key: check.point for check in live}
    asked = [(check.point.key, skew) for check in live for skew in (check.low, check.high) if skew is not None]
    print(f"{measurer.cell.name} constraints: {len(asked)} trials at {len(live)} interval centres",
          file=sys.stderr, flush=True)
    verdicts = measurer.verdicts(asked, by_key)
    for check in live:
        low = verdicts.get((check.point.key, check.low)) if check.low is not None else None
        high = verdicts.get((check.point.key, check.high)) if check.high is not None else None
        broken = [verdict for verdict in (low, high) if verdict is not None and verdict.broken]
        if broken:
            failures[check.point.key] = f"{check.point.describe()} between grid points: {broken[0].reason}"
        elif low is not None and low.passed:
            outcomes[check.point.key] = (f"passes at {check.low * 1e12:.2f} ps, below the bound of the table's "
                                         f"{check.interpolated * 1e12:.2f} ps")
        elif high is not None and not high.passed:
            outcomes[check.point.key] = (f"fails at {check.high * 1e12:.2f} ps, above the bound of the table's "
                                         f"{check.interpolated * 1e12:.2f} ps")
        else:
            outcomes[check.point.key] = None
    return outcomes, failures


def renumbered(values, name, old, new):
    """values with the keys of one constraint's grid points moved from the old grid to the new one."""
    (old_1, old_2), (new_1, new_2) = old, new
    found = {}
    for key, value in values.items():
        if key[1] == name and len(key) == 5:
            corner, _, state, row, column = key
            key = (corner, name, state, new_1.index(old_1[row]),
                   new_2.index(old_2[column]) if old_2 is not None else 0)
        found[key] = value
    return found


def refine(measurer, values, failures, rounds_left=ROUNDS, known=None, settled=None):
    """Checks the centre of every interval of either axis of every constraint table, at every grid point of
    the other axis, in every state and at every corner, and halves the intervals whose centres miss,
    bisecting the new grid points, until every centre passes or no round is left.

    Returns the values, the failures with the measured error of each table that still misses, and the
    intervals halved in each round of each constraint.
    """
    cuts = {constraint.name: [] for constraint in measurer.constraints}
    plan = {constraint.name: frozenset(centres_of(constraint.index_1, constraint.index_2))
            for constraint in measurer.constraints}
    missed = {}
    for number in range(rounds_left + 1):
        found = checks(measurer.corners, {constraint.name: constraint for constraint in measurer.constraints},
                       plan, values)
        outcomes, broken = judged(measurer, found, settled)
        failures.update(broken)
        missed = {check.point.key: (check, outcomes[check.point.key]) for check in found
                  if outcomes.get(check.point.key) is not None}
        if not missed or number == rounds_left:
            break
        halving = {}
        for check, _ in missed.values():
            halving.setdefault(check.point.constraint.name, (set(), set()))[check.axis - 1].add(check.interval)
        plan, added = {}, []
        for name, (cut_1, cut_2) in sorted(halving.items()):
            constraint = measurer.constraint(name)
            cuts[name].append((tuple(sorted(cut_1)), tuple(sorted(cut_2))))
            steps = rounds(constraint.kit_index or (constraint.index_1, constraint.index_2), cuts[name])
            old = (constraint.index_1, constraint.index_2)
            refined = measurer.refine(name, steps[-1].index_1, steps[-1].index_2)
            values = renumbered(values, name, old, (refined.index_1, refined.index_2))
            plan[name] = steps[-1].centres
            added += [point for point in measurer.points() if point.constraint.name == name
                      and (point.position[0] not in old[0] or (old[1] is not None and point.position[1] not in old[1]))]
        print(f"{measurer.cell.name} constraints: round {number + 1} halves intervals of {len(halving)} tables, "
              f"{len(added)} new points", file=sys.stderr, flush=True)
        found_values, found_failures = measure_points(measurer, added, known)
        values.update(found_values)
        failures.update(found_failures)
    failures.update(missed_errors(measurer, missed))
    return values, failures, cuts


def missed_errors(measurer, missed):
    """{key: reason} of each table that still misses, at each corner, with the error of its first missed centre
    by position, whose least passing skew is bisected from the interpolated value."""
    if not missed:
        return {}
    by_table = {}
    for key, (check, outcome) in sorted(missed.items(), key=lambda item: item[1][0].point.position):
        by_table.setdefault((key[0], key[1]), []).append((key, check, outcome))
    chosen = {found[0][0]: found for found in by_table.values()}
    by_key = {key: found[0][1].point for key, found in chosen.items()}
    brackets = {key: point.procedure.bracket for key, point in by_key.items()}
    guesses = {key: found[0][1].interpolated for key, found in chosen.items()}
    values, failures = bisection.bisect(brackets, lambda asked: measurer.verdicts(asked, by_key),
                                        guesses=guesses)
    reasons = {}
    for key, found in chosen.items():
        _, check, outcome = found[0]
        described = (f"{check.point.describe()} between grid points at {check.point.position[0]:g} ns, "
                     f"{check.point.position[1]:g} ns, the first of {len(found)} centres that miss")
        if key in values:
            error = (check.interpolated - values[key]) * 1e12
            reasons[key] = (f"{described}: table {check.interpolated * 1e12:.2f} ps, least passing "
                            f"{values[key] * 1e12:.2f} ps, error {error:+.2f} ps")
        else:
            reasons[key] = f"{described}: {outcome}, and its bisection failed ({failures[key]})"
    return reasons


def measure_cell(cell, corner_names=None, kit=None, runs=spice.RUNS, ledger=None, known=None, rounds_left=ROUNDS,
                 settled=None):
    """The constraint tables of one resolved cell on grids refined until their interval centres pass, the
    failed points and centres with their reasons, and the halvings of each constraint.

    Returns the tables whose centres all pass and, apart, those whose points all have values but whose
    centres still miss. known holds values found before by (corner, constraint name, state name, position),
    which are not bisected again, and settled the outcomes of centre checks made before, which do not run.
    """
    measurer = Measurer(cell, corner_names, kit=kit, runs=runs, ledger=ledger)
    values, failures = measure_points(measurer, measurer.points(), known)
    values, failures, cuts = refine(measurer, values, failures, rounds_left, known, settled)
    tables = written_tables(measurer, values)
    excluded = {(key[0], key[1]) for key in failures}
    passed, missed = {}, {}
    for corner, found in tables.items():
        for name, states in found.items():
            target = missed if (corner, name) in excluded else passed
            target.setdefault(corner, {})[name] = states
    return measurer, passed, missed, failures, cuts
