import re
from pathlib import Path

from .. import liberty
from . import bisection
from .check import committed_values, entry, table_key
from .groups import ConstraintError
from .tables import WRITTEN_STEP, Measurer

SEARCHED = re.compile(r"corners searched together: ([\w ]+?) \*/")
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


def searched_corners(path):
    """The corners whose searches ran together, as a constraint fragment names them."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReplayError(f"constraint fragment {path} cannot be read ({error.strerror})") from error
    found = SEARCHED.search(text[:4000])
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
    measurer, points, values = written_values(cell, corner_name, folder, kit, netlists, halvings)
    return searched_jobs(measurer, points, values, halvings)


def written_values(cell, corner_name, folder=liberty.COMMITTED, kit=None, netlists=None,
                   halvings=bisection.HALVINGS):
    """The measurer of the corners searched together with one fragment's, and the step of every written value.

    The fragments of every corner searched together are read, since one corner's values start another's
    searches. A point whose table no fragment holds is left out, as its runs made no written value.
    """
    folder = Path(folder)
    corner_names = searched_corners(folder / "constraints" / corner_name / f"{cell.name}.lib")
    if corner_name not in corner_names:
        raise ReplayError(f"the constraint fragment of {cell.name} at {corner_name} names other corners searched")
    options = {} if netlists is None else {"netlists": netlists}
    measurer = Measurer(cell, corner_names, kit=kit, **options)

    points, values = [], {}
    for corner in corner_names:
        path = folder / "constraints" / corner / f"{cell.name}.lib"
        committed = committed_values(path)
        for point in [point for point in measurer.points() if point.corner == corner]:
            if table_key(point) not in committed:
                continue
            points.append(point)
            values[point.key] = exact_value(entry(committed, point), point.procedure.bracket, halvings,
                                            measurer.time, f"{path}: {point.describe()}")
    return measurer, points, values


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
