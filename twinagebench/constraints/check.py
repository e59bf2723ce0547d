from pathlib import Path

from liberty.parser import parse_liberty

from .. import liberty, spice
from ..cells import resolve_all
from ..kit import Kit
from .fragment import path_of
from .groups import ConstraintError
from .tables import Measurer

# a bisected value may differ from its committed entry by this much, twice the bisection's last bracket
TOLERANCE_PS = 0.5
# the table point of the fastest constrained and related slews
FASTEST = (0, 0)


def committed_values(path):
    """{(pin, related pin, timing type, table kind, when or None): rows} of a committed constraint fragment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConstraintError(f"constraint fragment {path} cannot be read ({error.strerror})") from error
    name, pins = liberty.constraint_pins(text, path)
    body = "\n".join(f"  pin ({pin}) {{\n{inner}\n  }}" for pin, inner in pins.items())
    try:
        cell = parse_liberty(f"library (fragment) {{\ncell ({name}) {{\n{body}\n}}\n}}\n").get_groups("cell")[0]
    except Exception as error:
        raise ConstraintError(f"constraint fragment {path} cannot be parsed ({error})") from error
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing.get_attribute("when")
            for kind in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(kind):
                    rows = [[float(number) for number in str(row).strip('"').split(",")]
                            for row in table.get_attribute("values")]
                    key = (str(pin.args[0]), str(timing.get_attribute("related_pin")).strip('"'),
                           str(timing.get_attribute("timing_type")), kind,
                           str(when).strip('"') if when is not None else None)
                    if key in found:
                        raise ConstraintError(f"constraint fragment {path} holds {key} twice")
                    found[key] = rows
    return found


def all_committed_values(folder, cell_name, corner_name):
    """committed_values of a cell's fragment at a corner together with its file of tables that miss the bound.

    Either file may be missing where every table lies in the other, but not both.
    """
    paths = [path_of(folder, cell_name, corner_name), path_of(folder, cell_name, corner_name, left_out=True)]
    present = [path for path in paths if path.exists()]
    if not present:
        raise ConstraintError(f"constraint fragment {paths[0]} cannot be read (no such file, and no file {paths[1]})")
    found = {}
    for path in present:
        values = committed_values(path)
        repeated = set(values) & set(found)
        if repeated:
            raise ConstraintError(f"constraint fragment {path} holds {sorted(repeated, key=repr)[0]}, which the "
                                  "other file of the corner holds too")
        found.update(values)
    return found


def table_key(point):
    """The key of committed_values under which a point's table stands: its state's group, or the group without when."""
    constraint = point.constraint
    when = point.setting.state.when if constraint.conditional else None
    return (constraint.pin, constraint.related_pin, constraint.timing_type, constraint.kind, when)


def entry(committed, point):
    """The committed value of a point: its state's group where the table has states, else the group without when."""
    constraint = point.constraint
    key = table_key(point)
    when = key[-1]
    if key not in committed:
        raise ConstraintError(f"the committed fragment has no {constraint.name} table"
                              + (f" for {when}" if when else ""))
    return constraint.entry(committed[key], point.row, point.column)


def compare(cell_names, corner_names=None, folder=liberty.COMMITTED, runs=spice.RUNS, kit=None, ledger=None,
            positions=(FASTEST,)):
    """Bisects the chosen points of every constraint table of the cells and compares each with its committed entry.

    Returns the lines of every comparison and the problems: a failed point, a missing entry or a difference
    over the tolerance.
    """
    kit = kit or Kit()
    lines, problems = [], []
    for cell in resolve_all(cell_names, kit).values():
        measurer = Measurer(cell, corner_names, kit=kit, runs=runs, ledger=ledger)
        points = measurer.points(set(positions))
        values, failures = measurer.measure(points)
        problems += list(failures.values())
        committed = {}
        for point in points:
            if point.key not in values:
                continue
            if point.corner not in committed:
                committed[point.corner] = all_committed_values(folder, cell.name, point.corner)
            try:
                written = entry(committed[point.corner], point) * measurer.time / 1e-12
            except ConstraintError as error:
                problems.append(f"{point.describe()}: {error}")
                continue
            found = values[point.key] / 1e-12
            line = (f"{point.describe()}: bisected {found:.3f} ps, committed {written:.3f} ps, "
                    f"difference {found - written:+.3f} ps")
            lines.append(line)
            if abs(found - written) > TOLERANCE_PS:
                problems.append(f"{line}, beyond {TOLERANCE_PS} ps")
    return lines, problems
