import re
from dataclasses import replace
from pathlib import Path

from .. import liberty
from . import bisection, centres
from .check import all_committed_values, committed_values, entry, table_key
from .fragment import head_path, path_of
from .groups import ConstraintError
from .tables import WRITTEN_STEP, Measurer

SEARCHED = re.compile(r"corners searched together: ([\w ]+?) \*/")
HALVED = re.compile(r"/\* halved in round (\d+) of (\w+): index_1 intervals (none|[\d ]+?)"
                    r"(?:, index_2 intervals ([\d ]+?))? \*/")
# written values round down a step that lies within a millionth of 10 fs above a multiple of 10 fs
BELOW = 2e-6 * WRITTEN_STEP


# the outcome of each run of a search
REFERENCE, PASS, FAIL = "reference", "pass", "fail"


class ReplayError(ConstraintError):
    pass


def exact_value(written_value, bracket, halvings, time_unit, name="value"):
    """The skew of the bisection's step that a written value was rounded up from, in seconds.

    Every written value is its least passing step rounded up to 10 fs, so it lies at or above that step
    and less than 10 fs past it. A value that lies so on no step of the bracket is refused as garbled.
    """
    search = bisection.Search(bracket, halvings)
    unsafe, safe = bracket
    seconds = written_value * time_unit
    nearest = round((seconds - unsafe) / (safe - unsafe) * search.top)
    for index in (nearest - 1, nearest, nearest + 1):
        if 0 <= index <= search.top:
            skew = search.skew(index)
            if -BELOW <= seconds - skew < WRITTEN_STEP:
                return skew
    raise ReplayError(f"{name} {written_value:g} lies on no step of the bisection within "
                      f"{WRITTEN_STEP * 1e15:g} fs, so the fragment is garbled")


def _head(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReplayError(f"constraint fragment {path} cannot be read ({error.strerror})") from error
    return text[:text.find("cell (")] if "cell (" in text else text


def halvings_of(path):
    """{constraint name: [(index_1 intervals, index_2 intervals)]} of each round that halved a table's
    intervals, as a constraint fragment records them."""
    found = {}
    for line in _head(path).splitlines():
        if "halved in round" not in line:
            continue
        match = HALVED.fullmatch(line.strip())
        if match is None:
            raise ReplayError(f"constraint fragment {path}: the line {line.strip()!r} cannot be read")
        number, name, first, second = match.groups()
        rounds = found.setdefault(name, [])
        if int(number) != len(rounds) + 1:
            raise ReplayError(f"constraint fragment {path}: round {number} of {name} is out of order")
        rounds.append((() if first == "none" else tuple(int(word) for word in first.split()),
                       tuple(int(word) for word in second.split()) if second else ()))
    return found


def searched_corners(path):
    """The corners whose searches ran together, as a constraint fragment names them."""
    found = SEARCHED.search(_head(path))
    if found is None:
        raise ReplayError(f"constraint fragment {path} names no corners searched together")
    return found.group(1).split()


def replayed_jobs(cell, corner_name, folder=liberty.COMMITTED, kit=None, netlists=None,
                  halvings=bisection.HALVINGS):
    """{corner: [(job, outcome)]} of every trial that the searches behind a cell's committed constraint fragment
    at one corner ran, for that corner and every corner searched with it, not run.

    A skew that a search visits passed exactly when it lies at or above the step of the written value, so
    the searches are driven again by that rule, and each must end on its written value.
    """
    measurer, points, values, cuts = written_values(cell, corner_name, folder, kit, netlists, halvings)
    found = searched_jobs(measurer, points, values, halvings)
    missing = missed_tables(measurer, folder)
    for corner, jobs in centre_jobs(measurer, values, cuts, halvings, missing).items():
        found[corner] += jobs
    return found


def written_values(cell, corner_name, folder=liberty.COMMITTED, kit=None, netlists=None,
                   halvings=bisection.HALVINGS):
    """The measurer of the corners searched together with one fragment's on the refined grids, the step of
    every written value, and the halvings of each constraint.

    The fragments of every corner searched together are read, since one corner's values start another's
    searches. A point whose table no fragment holds is left out, as its runs made no written value.
    """
    folder = Path(folder)
    own = head_path(folder, cell.name, corner_name)
    corner_names = searched_corners(own)
    if corner_name not in corner_names:
        raise ReplayError(f"the constraint fragment of {cell.name} at {corner_name} names other corners searched")
    options = {} if netlists is None else {"netlists": netlists}
    measurer = Measurer(cell, corner_names, kit=kit, **options)
    cuts = halvings_of(own)
    for name, rounds in cuts.items():
        grid = centres.refined(measurer.constraint(name), rounds)
        measurer.refine(name, grid.index_1, grid.index_2)

    points, values = [], {}
    for corner in corner_names:
        for path in (path_of(folder, cell.name, corner), path_of(folder, cell.name, corner, left_out=True)):
            if path.exists() and halvings_of(path) != cuts:
                raise ReplayError(f"constraint fragment {path} records other halvings than {own}")
        committed = all_committed_values(folder, cell.name, corner)
        for point in [point for point in measurer.points() if point.corner == corner]:
            if table_key(point) not in committed:
                continue
            rows = committed[table_key(point)]
            constraint = point.constraint
            shape = [len(constraint.index_2 or constraint.index_1)] * (len(constraint.index_1) if constraint.index_2
                                                                        else 1)
            if [len(row) for row in rows] != shape:
                raise ReplayError(f"{folder}: the {constraint.name} table of {cell.name} at {corner} differs in "
                                  "shape from its halvings")
            points.append(point)
            values[point.key] = exact_value(entry(committed, point), point.procedure.bracket, halvings,
                                            measurer.time, f"{cell.name} {corner}: {point.describe()}")
    return measurer, points, values, cuts


def searched_jobs(measurer, points, values, halvings=bisection.HALVINGS):
    """{corner: [(job, outcome)]} of the reference runs and every trial of the searches that ended on the values.

    The outcome of a trial is the verdict the search took from it, pass or fail. The last halving of a
    search visits the same skews whichever of its two steps is the value, so only the outcomes tell such
    values apart.
    """
    found = {corner: [] for corner in measurer.corners}
    jobs, plans = measurer.jobs([(point, point.procedure.reference) for point in points])
    for job, (point, _, _) in zip(jobs, plans):
        found[point.corner].append((job, REFERENCE))
    by_key = {point.key: point for point in points}

    def ask(asked):
        jobs, plans = measurer.jobs([(by_key[key], skew) for key, skew in asked])
        verdicts = {(key, skew): bisection.Verdict(skew >= values[key]) for key, skew in asked}
        for job, (point, skew, _) in zip(jobs, plans):
            found[point.corner].append((job, PASS if verdicts[(point.key, skew)].passed else FAIL))
        return verdicts

    ended, failures = measurer.search(points, ask, halvings)
    if failures or ended != values:
        wrong = next(iter(failures)) if failures else next(key for key in values if ended.get(key) != values[key])
        raise ReplayError(f"the replayed search of {by_key[wrong].describe()} does not end on its written value")
    return found


def missed_tables(measurer, folder):
    """(corner, constraint name) of every table that a file of tables that miss the bound holds."""
    found = set()
    for corner in measurer.corners:
        path = path_of(folder, measurer.cell.name, corner, left_out=True)
        if not path.exists():
            continue
        held = set(committed_values(path))
        for point in measurer.points():
            if point.corner == corner and table_key(point) in held:
                found.add((corner, point.constraint.name))
    return found


def replayed_checks(measurer, values, cuts, halvings=bisection.HALVINGS, missing=()):
    """(check, written value or None) of every interval centre that each round of refinement checked.

    A centre that a later round made a grid point has a written value. The last round's checks of a table in
    missing, which still misses, made no value and are left out, since which of them missed is not written.
    """
    for constraint in measurer.constraints:
        name = constraint.name
        by_position = {(key[0], key[2], constraint.index_1[key[3]],
                        constraint.index_2[key[4]] if constraint.index_2 else None): value
                       for key, value in values.items() if key[1] == name}
        kit_index = constraint.kit_index or (constraint.index_1, constraint.index_2)
        steps = centres.rounds(kit_index, cuts.get(name, []))
        for number, step in enumerate(steps):
            corners = [corner for corner in measurer.corners
                       if number < len(steps) - 1 or (corner, name) not in missing]
            earlier = replace(constraint, index_1=step.index_1, index_2=step.index_2)
            written = {(corner, name, state, step.index_1.index(first),
                        step.index_2.index(second) if step.index_2 else 0): value
                       for (corner, state, first, second), value in by_position.items()
                       if first in step.index_1 and (step.index_2 is None or second in step.index_2)}
            for check in centres.checks(corners, {name: earlier}, {name: step.centres}, written, halvings):
                first, second = check.point.position
                yield check, by_position.get((check.point.corner, check.point.setting.name, first,
                                              second if constraint.index_2 else None))


def centre_jobs(measurer, values, cuts, halvings=bisection.HALVINGS, missing=()):
    """{corner: [(job, outcome)]} of the reference run and the trials of every replayed check.

    A check whose centre has a written value passed exactly at or above it. Every other replayed check
    passed, so its lower trial failed and its upper one passed.
    """
    found = {corner: [] for corner in measurer.corners}
    for check, exact in replayed_checks(measurer, values, cuts, halvings, missing):
        point = check.point
        asked = [(point, point.procedure.reference)]
        outcomes = [REFERENCE]
        for skew, wanted in ((check.low, FAIL), (check.high, PASS)):
            if skew is not None:
                asked.append((point, skew))
                outcomes.append(wanted if exact is None else (PASS if skew >= exact else FAIL))
        jobs, _ = measurer.jobs(asked)
        found[point.corner] += list(zip(jobs, outcomes))
    return found


def settled_checks(measurer, values, cuts, folder=liberty.COMMITTED):
    """{centre key: None where the check passed, else why not} of every check that the committed files settle,
    for a build that runs only the checks that it adds."""
    found = {}
    for check, exact in replayed_checks(measurer, values, cuts, missing=missed_tables(measurer, folder)):
        low = check.low is None or exact is None or check.low < exact
        high = check.high is None or exact is None or check.high >= exact
        found[check.point.key] = None if low and high else "missed when it was checked"
    return found
