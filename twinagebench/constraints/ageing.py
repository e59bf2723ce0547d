import math
import statistics

from .. import liberty
from .fragment import greatest
from .groups import ConstraintError

GREATEST = "greatest"


def _picoseconds(time_unit):
    if not (isinstance(time_unit, (int, float)) and math.isfinite(time_unit) and time_unit > 0):
        raise ConstraintError(f"time unit {time_unit!r} is not a positive number of seconds")
    return time_unit / 1e-12


def with_greatest(states):
    """The state tables of one constraint and, where there is more than one state, the greatest over them."""
    return {**states, GREATEST: greatest(states)} if len(states) > 1 else dict(states)


def differences(cell_name, fresh, aged, time_unit):
    """Aged minus fresh in ps at every point of every constraint table and state, never a ratio.

    A hold of -300 ps that ages to -270 ps has grown by 30 ps, which a ratio would read as 0.90.
    """
    picoseconds = _picoseconds(time_unit)
    rows = []
    for name, states in fresh.items():
        if name not in aged:
            raise ConstraintError(f"{cell_name} {name}: the aged corner has no table")
        aged_states = with_greatest(aged[name])
        for state, grid in with_greatest(states).items():
            other = aged_states.get(state)
            if other is None or [len(row) for row in other] != [len(row) for row in grid]:
                raise ConstraintError(f"{cell_name} {name} {state}: the aged table is missing or differs in shape")
            for row, values in enumerate(grid):
                for column, value in enumerate(values):
                    for corner, found in (("fresh", value), ("aged", other[row][column])):
                        if not math.isfinite(found):
                            raise ConstraintError(f"{cell_name} {name} {state}: the {corner} value at ({row}, "
                                                  f"{column}) is not a number")
                    rows.append({"cell": cell_name, "constraint": name, "state": state, "row": row, "column": column,
                                 "fresh": value, "aged": other[row][column],
                                 "aged_minus_fresh_ps": (other[row][column] - value) * picoseconds})
    return rows


def summary(rows):
    """Least, median and greatest aged minus fresh in ps, per cell, constraint and state."""
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["constraint"], row["state"]), []).append(row["aged_minus_fresh_ps"])
    return [{"cell": cell, "constraint": name, "state": state, "least_ps": min(found),
             "median_ps": statistics.median(found), "greatest_ps": max(found), "points": len(found)}
            for (cell, name, state), found in sorted(groups.items())]


def kit_error(constraint, states, time_unit):
    """(median, median magnitude) in ps of our table less the kit's, over the group that carries the greatest value."""
    picoseconds = _picoseconds(time_unit)
    ours = on_kit_grid(constraint, greatest(states))
    kit = [list(row) for row in constraint.kit_values]
    if [len(row) for row in kit] != [len(row) for row in ours]:
        raise ConstraintError(f"{constraint.cell} {constraint.name}: the kit's table differs in shape from ours")
    errors = [(value - kit[row][column]) * picoseconds for row, values in enumerate(ours)
              for column, value in enumerate(values)]
    return statistics.median(errors), statistics.median(abs(error) for error in errors)


def on_kit_grid(constraint, rows):
    """The values of a table at the points of the kit's grid, which a refined grid keeps among its own."""
    kit_1, kit_2 = constraint.kit_index or (constraint.index_1, constraint.index_2)
    try:
        if constraint.index_2 is None:
            return [[rows[0][constraint.index_1.index(slew)] for slew in kit_1]]
        return [[rows[constraint.index_1.index(first)][constraint.index_2.index(second)] for second in kit_2]
                for first in kit_1]
    except (ValueError, IndexError) as error:
        raise ConstraintError(f"{constraint.cell} {constraint.name}: the table differs in shape from the kit's grid") from error


def extremes(states, time_unit):
    values = [value for grid in states.values() for row in grid for value in row]
    picoseconds = _picoseconds(time_unit)
    return min(values) * picoseconds, max(values) * picoseconds


def report(cells, command, stamp):
    """reports/constraints.md from each cell's constraints, its tables by corner and its time unit.

    cells is a list of (constraints, {corner: {constraint name: {state: rows}}}, time unit).
    """
    lines = [f"<!-- {liberty.GENERATED.format(command=command)} -->", *stamp.comment("<!-- ", " -->"), "",
             "# Constraints and their ageing", "",
             "Each value is the least skew or pulse width at which a trial still does what it does at 2 ns, found by "
             "14 halvings of a 4 ns bracket. Each table starts on the kit's grid and gains points where the centre "
             "of an interval misses its interpolation by more than 5% or 2 ps, and the grid column gives its points "
             "on each axis. The ageing of a constraint is the aged value less the fresh one in ps, taken over every "
             "point of the table that carries the greatest value over states. The kit's error is our `typ` table "
             "less the kit's at every point of the kit's grid.", "",
             "| cell | constraint | table | states | grid | typ least (ps) | typ greatest (ps) | aged10y least (ps) | "
             "aged10y greatest (ps) | ageing least (ps) | ageing median (ps) | ageing greatest (ps) | "
             "kit error median (ps) | kit error median magnitude (ps) |",
             "|" + " --- |" * 14]
    ageing = []
    for constraints, corners, time_unit in cells:
        for constraint in constraints:
            fresh = corners.get("typ", {}).get(constraint.name)
            aged = corners.get("aged10y", {}).get(constraint.name)
            if fresh is None or aged is None:
                continue
            found = summary(differences(constraint.cell, {constraint.name: fresh}, {constraint.name: aged}, time_unit))
            carried = found[-1] if len(fresh) == 1 else next(row for row in found if row["state"] == GREATEST)
            error, magnitude = kit_error(constraint, fresh, time_unit)
            ageing.append((constraint, carried, magnitude))
            (typ_least, typ_greatest), (aged_least, aged_greatest) = extremes(fresh, time_unit), extremes(aged, time_unit)
            grid = " x ".join(str(len(index)) for index in (constraint.index_1, constraint.index_2) if index)
            lines.append(f"| {constraint.cell} | {constraint.group} | {constraint.kind} | {len(fresh)} | {grid} | "
                         f"{typ_least:.1f} | {typ_greatest:.1f} | {aged_least:.1f} | {aged_greatest:.1f} | "
                         f"{carried['least_ps']:+.2f} | {carried['median_ps']:+.2f} | {carried['greatest_ps']:+.2f} | "
                         f"{error:+.1f} | {magnitude:.1f} |")
    if not ageing:
        raise ConstraintError("no constraint has both a fresh and an aged table")
    most = max(ageing, key=lambda item: item[1]["greatest_ps"])
    least = min(ageing, key=lambda item: item[1]["least_ps"])
    furthest = max(ageing, key=lambda item: item[2])
    lines += ["", "## Findings", "",
              f"The constraint that grows the most with age is {most[0].cell} {most[0].group} {most[0].kind}, by up "
              f"to {most[1]['greatest_ps']:+.2f} ps (median {most[1]['median_ps']:+.2f} ps). The one that falls the "
              f"most is {least[0].cell} {least[0].group} {least[0].kind}, by {least[1]['least_ps']:+.2f} ps at one "
              f"point. The table "
              f"furthest from the kit's is {furthest[0].cell} {furthest[0].group} {furthest[0].kind}, by a median "
              f"magnitude of {furthest[2]:.1f} ps."]
    return "\n".join(lines) + "\n", ageing
