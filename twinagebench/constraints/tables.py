import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import TwinageError, netlist, pool, spice
from ..corners import built_corners, write_netlist
from ..kit import Kit
from ..raw import read_raw
from . import bisection, groups, non_sequential, pulse_width, recovery_removal, setup_hold, trial as trials
from .groups import ConstraintError

# the step of a written value in seconds
WRITTEN_STEP = 10e-15
PROCEDURES = {**setup_hold.PROCEDURES, **recovery_removal.PROCEDURES, **non_sequential.PROCEDURES,
              **pulse_width.PROCEDURES}


@dataclass(frozen=True)
class Point:
    """One table point of one constraint in one state at one corner; a pulse width's column is 0.

    A point between the grid's points gives its slews in library units as between, and row and column
    then number the interval that holds it.
    """
    corner: str
    constraint: groups.Constraint
    setting: groups.Setting
    row: int
    column: int
    between: tuple = None

    @property
    def key(self):
        if self.between is not None:
            return (self.corner, self.constraint.name, self.setting.name, "between", *self.between)
        return (self.corner, self.constraint.name, self.setting.name, self.row, self.column)

    @property
    def position(self):
        """The constrained and related slews in library units; a pulse width has one slew."""
        if self.between is not None:
            return self.between
        index_1, index_2 = self.constraint.index_1, self.constraint.index_2
        return (index_1[self.row], index_2[self.column] if index_2 else index_1[self.row])

    @property
    def procedure(self):
        return PROCEDURES[self.constraint.timing_type]

    def describe(self):
        return (f"{self.constraint.cell} {self.corner} {self.constraint.name} state {self.setting.name} "
                f"at index ({self.row}, {self.column})")


class Measurer:
    """Runs the constraint trials of one resolved cell at its corners and bisects its points."""

    def __init__(self, cell, corner_names=None, kit=None, runs=spice.RUNS, netlists=netlist.NETLISTS, ledger=None,
                 bound=bisection.BOUND, indexes=None):
        self.kit = kit or Kit()
        self.cell = cell
        self.header = self.kit.header("typ")
        known = built_corners()
        names = corner_names or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise ConstraintError(f"corner {unknown[0]} is not in the specification")
        self.corners = {name: known[name] for name in names}
        self.runs = Path(runs)
        self.netlists = {name: write_netlist(cell, corner, netlists) for name, corner in self.corners.items()}
        self.ledger = ledger
        self.bound = bound
        self.time = self.header.time_scale
        self.loads = {output: cell.kit_grids[output].index_2[0] * self.header.capacitance_scale
                      for output in cell.entry.outputs}
        self.levels = {edge: self.header[f"output_threshold_pct_{edge}"] / 100.0 for edge in ("rise", "fall")}
        self.constraints = groups.constraints(cell, self.kit, PROCEDURES)
        self.references = {}
        for name, (index_1, index_2) in (indexes or {}).items():
            self.refine(name, index_1, index_2)

    def constraint(self, name):
        found = [constraint for constraint in self.constraints if constraint.name == name]
        if not found:
            raise ConstraintError(f"{self.cell.name} has no constraint {name}")
        return found[0]

    def refine(self, name, index_1, index_2):
        """Gives a constraint a finer index, which must hold every point of the kit's."""
        constraint = self.constraint(name)
        kit_1, kit_2 = constraint.kit_index or (constraint.index_1, constraint.index_2)
        if (index_2 is None) != (kit_2 is None) or not set(kit_1) <= set(index_1) or not set(kit_2 or ()) <= set(
                index_2 or ()):
            raise ConstraintError(f"{self.cell.name} {name}: the index {index_1}, {index_2} does not hold the kit's")
        refined = replace(constraint, index_1=tuple(index_1), index_2=None if index_2 is None else tuple(index_2))
        self.constraints = [refined if found.name == name else found for found in self.constraints]
        return refined

    def points(self, positions=None):
        """Every point of every constraint, state and corner, or only those at the given (row, column) positions."""
        found = []
        for corner in self.corners:
            for constraint in self.constraints:
                for setting in constraint.settings:
                    for row, column in constraint.points():
                        if positions is None or (row, column) in positions:
                            found.append(Point(corner, constraint, setting, row, column))
        return found

    def slews(self, point):
        constrained, related = point.position
        return constrained * self.time, related * self.time

    def trial(self, point, skew):
        return trials.trial(self.cell, point.constraint, point.setting, point.procedure, self.corners[point.corner],
                            skew, self.slews(point), self.header, self.loads)

    def jobs(self, asked):
        """The deck of every (point, skew) asked, and the trial that each deck holds."""
        jobs, plans = [], []
        for point, skew in asked:
            found = self.trial(point, skew)
            place = f"p{point.row}{point.column}" if point.between is None else f"c{point.row}{point.column}"
            name = "/".join([self.cell.name, "constraints", point.corner, point.constraint.name, point.setting.name,
                             place, f"{skew:.6e}"])
            jobs.append(trials.job(name, self.cell, self.corners[point.corner], found,
                                   self.netlists[point.corner]))
            plans.append((point, skew, found))
        return jobs, plans

    def run(self, asked, tag):
        """{(key, skew): Observation, or the reason its run gave nothing} of every (point, skew) asked."""
        jobs, plans = self.jobs(asked)
        results = pool.run_all(jobs, self.runs, self.kit, label=f"{self.cell.name} {tag}", ledger=self.ledger)
        observed = {}
        for result, (point, skew, found) in zip(results, plans):
            try:
                observed[(point.key, skew)] = self.observe(result.check(), found, point.corner)
            except TwinageError as error:
                observed[(point.key, skew)] = f"the run at {skew * 1e12:.2f} ps gives nothing to judge ({error})"
        return observed

    def observe(self, result, found, corner):
        plot = read_raw(result.raws[0])[0]
        time = plot.vector("time")
        vdd = self.corners[corner].vdd
        levels = {edge: share * vdd for edge, share in self.levels.items()}
        outputs = {output: bisection.trace(time, plot.vector(trials.OUTPUT_VECTORS.format(output.lower())), levels,
                                           found.start, found.stop, output)
                   for output in self.cell.entry.outputs}
        return bisection.Observation(outputs, found.measured)

    def reference(self, points):
        """Runs each point at 2 ns and checks it against the storage group's logic. Returns the failures."""
        print(f"{self.cell.name} constraints: reference runs of {len(points)} points", file=sys.stderr, flush=True)
        observed = self.run([(point, point.procedure.reference) for point in points], "constraints")
        failures = {}
        for point in points:
            found = observed[(point.key, point.procedure.reference)]
            if isinstance(found, str):
                failures[point.key] = f"{point.describe()}: {found}"
                continue
            ends, starts = groups.expected(self.cell.entry, point.constraint, point.setting, point.procedure)
            vdd = self.corners[point.corner].vdd
            for output, trace in found.outputs.items():
                for when, value, wanted in (("starts", trace.first, starts[output]), ("ends", trace.last, ends[output])):
                    if bisection.settled_level(value, vdd, self.bound) != wanted:
                        failures[point.key] = (f"{point.describe()}: at 2 ns {output} {when} at {value:.3f} V where "
                                               f"the storage group gives {wanted}")
            if point.key not in failures:
                self.references[point.key] = found
        return failures

    def verdicts(self, asked, by_key):
        """{(key, skew): Verdict} of every (key, skew) asked, each judged against its point's reference run."""
        observed = self.run([(by_key[key], skew) for key, skew in asked], "constraints")
        verdicts = {}
        for key, skew in asked:
            found = observed[(key, skew)]
            if isinstance(found, str):
                verdicts[(key, skew)] = bisection.Verdict(False, found, broken=True)
                continue
            try:
                verdicts[(key, skew)] = bisection.judge(self.references[key], found, self.corners[key[0]].vdd,
                                                        self.bound)
            except TwinageError as error:
                verdicts[(key, skew)] = bisection.Verdict(False, str(error), broken=True)
        return verdicts

    def measure(self, points, halvings=bisection.HALVINGS, known=None):
        """({key: least passing skew in seconds}, {key: reason}) of every point.

        The first corner's first state is searched across the whole bracket. Its other states then start
        from its value at the same point, and the other corners from the first corner's value. known holds
        values found before, which start searches as found ones do.
        """
        failures = self.reference(points)
        live = [point for point in points if point.key not in failures]
        by_key = {point.key: point for point in live}
        progress = {"wave": 0, "step": 0}

        def ask(asked):
            progress["step"] += 1
            searching = len({key for key, _ in asked})
            print(f"{self.cell.name} constraints: wave {progress['wave'] + 1} of 3, step {progress['step']}, "
                  f"{len(asked)} trials for {searching} of {len(live)} points", file=sys.stderr, flush=True)
            return self.verdicts(asked, by_key)

        def started(wave):
            progress.update(wave=wave, step=0)

        values, missed = self.search(live, ask, halvings, started, known)
        failures.update(missed)
        return values, failures

    def search(self, live, ask, halvings=bisection.HALVINGS, started=None, known=None):
        """Bisects the live points wave by wave through ask, each wave's searches starting from earlier values
        or from the known ones.

        Returns ({key: value}, {key: reason}) of the live points.
        """
        by_key = {point.key: point for point in live}
        values, failures = {}, {}
        earlier = dict(known or {})
        for wave in range(3):
            if started is not None:
                started(wave)
            members = [point for point in live if self.wave(point) == wave]
            guesses = {point.key: earlier[self.source(point)] for point in members
                       if self.source(point) in earlier}
            found, missed = bisection.bisect({point.key: point.procedure.bracket for point in members}, ask, halvings,
                                             guesses)
            values.update(found)
            earlier.update(found)
            failures.update({key: f"{by_key[key].describe()}: {reason}" for key, reason in missed.items()})
        return values, failures

    def wave(self, point):
        """0 for the first corner's first state, 1 for its other states, 2 for the other corners."""
        if point.corner != next(iter(self.corners)):
            return 2
        return 0 if point.setting == point.constraint.settings[0] else 1

    def source(self, point):
        """The key of the point of an earlier wave whose value starts this point's search."""
        wave = self.wave(point)
        if wave == 2:
            return replace(point, corner=next(iter(self.corners))).key
        if wave == 1:
            return replace(point, setting=point.constraint.settings[0]).key
        return None


def written_tables(measurer, values, excluded=()):
    """{corner: {constraint name: {state name: rows}}} in library time units, for every table all of whose points
    have values and whose (corner, constraint name) is not excluded."""
    found = {}
    for corner in measurer.corners:
        for constraint in measurer.constraints:
            if (corner, constraint.name) in excluded:
                continue
            states = {}
            for setting in constraint.settings:
                found_at = {(row, column): values.get((corner, constraint.name, setting.name, row, column))
                            for row, column in constraint.points()}
                states[setting.name] = layout(constraint, found_at)
            if all(value is not None for rows in states.values() for row in rows for value in row):
                found.setdefault(corner, {})[constraint.name] = {
                    state: [[written(value, measurer.time) for value in row] for row in rows]
                    for state, rows in states.items()}
    return found


def layout(constraint, found_at):
    """The rows of a table from its values by (row, column): a pulse width's one axis is a single row."""
    if constraint.index_2 is None:
        return [[found_at[(row, 0)] for row in range(len(constraint.index_1))]]
    return [[found_at[(row, column)] for column in range(len(constraint.index_2))]
            for row in range(len(constraint.index_1))]


def written(value, time_unit):
    """A value in library units, rounded up to 10 fs, so that the written value never lies below a skew that passed.

    Six significant digits of a value under 10 ns in ns hold 10 fs exactly.
    """
    return math.ceil(value / WRITTEN_STEP - 1e-6) * (WRITTEN_STEP / time_unit)


def known_values(points, known):
    """{key: value} of the points whose value known holds by (corner, constraint name, state name, position)."""
    found = {}
    for point in points:
        value = (known or {}).get((point.corner, point.constraint.name, point.setting.name, point.position))
        if value is not None:
            found[point.key] = value
    return found


def measure_points(measurer, points, known=None):
    """Bisects the points whose value known does not hold, and returns every point's value and the failures."""
    values = known_values(points, known)
    found, failures = measurer.measure([point for point in points if point.key not in values], known=values)
    return {**values, **found}, failures
