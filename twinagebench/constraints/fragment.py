from pathlib import Path

from .. import liberty
from .groups import ConstraintError


def greatest(states):
    """The greatest value over the states at every table point."""
    if not states:
        raise ConstraintError("no state to take the greatest of")
    grids = list(states.values())
    shape = [len(row) for row in grids[0]]
    for grid in grids[1:]:
        if [len(row) for row in grid] != shape:
            raise ConstraintError("the states' tables differ in shape")
    return [[max(grid[row][column] for grid in grids) for column in range(len(values))]
            for row, values in enumerate(grids[0])]


def timing_group(group, when, tables, indent=4):
    """One constraint timing group: group is the first of its constraints, tables {constraint: rows}."""
    pad = " " * indent
    lines = [f"{pad}timing () {{",
             f'{pad}  related_pin : "{group.related_pin}";',
             f"{pad}  timing_type : {group.timing_type};"]
    if when is not None:
        lines.append(f'{pad}  when : "{when.when}";')
        lines.append(f'{pad}  sdf_cond : "{when.sdf_cond}";')
    for constraint, rows in tables:
        lines.append(liberty.table_text(constraint.kind, constraint.template, constraint.index_1, constraint.index_2,
                                        rows, indent + 2))
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def halving_lines(cuts):
    """A comment line for each round that halved intervals of a constraint, from {name: [(cut_1, cut_2)]}."""
    def listed(intervals):
        return " ".join(str(interval) for interval in intervals) or "none"

    lines = []
    for name, rounds in sorted((cuts or {}).items()):
        for number, (cut_1, cut_2) in enumerate(rounds, 1):
            text = f"index_1 intervals {listed(cut_1)}"
            if cut_2:
                text += f", index_2 intervals {listed(cut_2)}"
            lines.append(f"/* halved in round {number} of {name}: {text} */")
    return lines


def path_of(folder, cell_name, corner_name, left_out=False):
    """A cell's constraint fragment at a corner, or the file of its tables that miss the bound, which the merge
    never reads."""
    return Path(folder) / ("left_out" if left_out else "constraints") / corner_name / f"{cell_name}.lib"


def head_path(folder, cell_name, corner_name):
    """The fragment whose head names the corners searched together and the halvings, or the file of tables that
    miss where every table of the corner misses."""
    path = path_of(folder, cell_name, corner_name)
    other = path_of(folder, cell_name, corner_name, left_out=True)
    return other if not path.exists() and other.exists() else path


def text(cell_name, constraints, tables, command, stamp, searched, cuts=None, left_out=False):
    """The constraint fragment of one cell at one corner, from its tables {constraint name: {state name: rows}}.

    Each timing group of the kit becomes one group without when, which carries the greatest value over the
    states, and one group with when for each state where a table of the group has more than one state.
    searched names the corners whose searches ran together, since one corner's values start another's, and
    cuts the intervals that each round of refinement halved.
    """
    lines = [f"/* {liberty.GENERATED.format(command=command)} */",
             *stamp.comment("/* ", " */"),
             *(["/* tables that miss 5% or 2 ps between grid points, kept for the next build and never merged */"]
               if left_out else []),
             f"/* corners searched together: {' '.join(searched)} */",
             *halving_lines(cuts),
             f"cell ({cell_name}) {{"]
    pins = {}
    for constraint in constraints:
        if constraint.name in tables:
            pins.setdefault(constraint.pin, {}).setdefault(constraint.group, []).append(constraint)
    if not pins:
        raise ConstraintError(f"{cell_name}: no constraint table to write")
    for pin, groups in pins.items():
        lines.append(f"  pin ({pin}) {{")
        for members in groups.values():
            states = {}
            for constraint in members:
                if constraint.conditional:
                    for setting in constraint.settings:
                        states.setdefault(setting.name, (setting.state, []))[1].append(constraint)
            for state, conditioned in states.values():
                lines.append(timing_group(members[0], state, [(constraint, tables[constraint.name][state.name])
                                                              for constraint in conditioned]))
            lines.append(timing_group(members[0], None, [(constraint, greatest(tables[constraint.name]))
                                                         for constraint in members]))
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(folder, cell_name, corner_name, constraints, tables, command, stamp, searched, cuts=None, left_out=False):
    path = path_of(folder, cell_name, corner_name, left_out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(cell_name, constraints, tables, command, stamp, searched, cuts, left_out))
    return path
