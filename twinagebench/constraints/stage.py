from pathlib import Path

from .. import arcs, liberty, pool, spice, store, stress
from ..sources import reading_digest
from ..stamp import UNSTAMPED, Stamp
from . import ageing, causes, check, fragment, groups
from . import centres
from .centres import measure_cell
from .replay import halvings_of, replayed_jobs, settled_checks, written_values
from .tables import PROCEDURES

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = ROOT / "reports" / "constraints.md"
CELLS = arcs.LIBRARY_CELLS


def fragment_paths(folder, corner_name):
    return sorted((Path(folder) / "constraints" / corner_name).glob("*.lib"))


def kept(cell, folder, kit):
    """The value of every point of a cell's committed constraint files, by (corner, constraint name, state name,
    position), and the outcome of every centre check that they settle, by centre key, for a build that bisects
    and checks only what its refinement adds."""
    measurer, points, values, cuts = written_values(cell, "typ", folder, kit)
    known = {(point.corner, point.constraint.name, point.setting.name, point.position): values[point.key]
             for point in points}
    return known, settled_checks(measurer, values, cuts, folder)


def stage(cell, corner_names, kit, folder, command, ledger=None, runs=spice.RUNS, known=None, settled=None):
    """Measures a cell's constraints and writes one fragment per corner.

    Each fragment is written first without its stamp, and then again with the store keys of the trials
    that a replay of its searches renders, the very decks that the currency check renders from it.
    Returns the tables by corner and a left-out row for each table that a failed point or centre keeps out.
    """
    measurer, found, missed, failures, cuts = measure_cell(cell, corner_names, kit=kit, runs=runs, ledger=ledger,
                                                           known=known, settled=settled)
    cuts = {name: rounds for name, rounds in cuts.items() if rounds}
    searched = list(measurer.corners)

    # the tables that still miss are kept apart for the next build, since a replay needs their values
    files = ((found, False), (missed, True))
    for corner in measurer.corners:
        for tables, left_out in files:
            path = fragment.path_of(folder, cell.name, corner, left_out)
            if tables.get(corner):
                fragment.write(folder, cell.name, corner, measurer.constraints, tables[corner], command, UNSTAMPED,
                               searched, cuts, left_out)
            elif path.exists():
                path.unlink()
    setup, reading = pool.own_setup(kit), reading_digest("constraints", kit=kit)
    kept = [corner for corner in measurer.corners if found.get(corner) or missed.get(corner)]
    replayed = replayed_jobs(cell, kept[0], folder, kit) if kept else {}
    for corner in kept:
        stamp = Stamp.of([f"{store.key(job, setup, kit)} {outcome}" for job, outcome in replayed[corner]], reading,
                         setup)
        for tables, left_out in files:
            if tables.get(corner):
                fragment.write(folder, cell.name, corner, measurer.constraints, tables[corner], command, stamp,
                               searched, cuts, left_out)
    written = [corner for corner in measurer.corners if found.get(corner)]
    rows = {}
    for key, reason in sorted(failures.items(), key=lambda item: repr(item[0])):
        rows.setdefault((key[0], key[1]), f"left-out:{cell.name}/{key[0]}/{key[1]}  {reason}")

    # the reports read each table as its fragment holds it, as they do for a cell that is not bisected again
    tables = {corner: committed_tables(cell, corner, kit, folder) for corner in written}
    return {"corners": tables}, list(rows.values())


def derate_rows(results):
    """Rows of the derate table for the constraints that every result writes at both corners: aged minus fresh in
    ps."""
    rows = []
    for result in results:
        corners = result.get("constraints", {}).get("corners", {})
        if "typ" not in corners or "aged10y" not in corners:
            continue

        # a table left out at either corner has no ageing
        shared = [name for name in corners["typ"] if name in corners["aged10y"]]
        found = ageing.differences(result["cell"], {name: corners["typ"][name] for name in shared},
                                   {name: corners["aged10y"][name] for name in shared}, result["time_unit"])
        for row in ageing.summary(found):
            name = row["constraint"]
            kind = next(kind for kind in ("rise_constraint", "fall_constraint") if name.endswith(kind))
            rows.append({"cell": row["cell"], "arc": name[:-len(kind) - 1], "state": row["state"], "table": kind,
                         "least_ps": row["least_ps"], "median_ps": row["median_ps"],
                         "greatest_ps": row["greatest_ps"], "points": row["points"]})
    return rows


def write_report(results, resolved, kit, command, stamp, path=REPORT):
    cells = []
    for result in results:
        corners = result.get("constraints", {}).get("corners")
        if corners:
            cells.append((refined_constraints(resolved[result["cell"]], kit, next(iter(corners))), corners,
                          result["time_unit"]))
    text, found = ageing.report(cells, command, stamp)
    rows = stress.read_stress(stress.STRESS)
    Path(path).write_text(text + "\n".join(causes.section(found, resolved, rows)) + "\n")
    return path


def refined_constraints(cell, kit, corner_name, folder=liberty.COMMITTED):
    """The constraints of a cell on the grids that its committed fragment at a corner records."""
    cuts = halvings_of(fragment.head_path(folder, cell.name, corner_name))
    return [centres.refined(constraint, cuts.get(constraint.name, []))
            for constraint in groups.constraints(cell, kit, PROCEDURES)]


def committed_tables(cell, corner_name, kit, folder):
    """{constraint name: {state name: rows}} of a committed constraint fragment, for a cell that is not bisected again.

    A corner that leaves every table out has no fragment and no tables, but it must have its file of left-out
    tables.
    """
    path = fragment.path_of(folder, cell.name, corner_name)
    if fragment.head_path(folder, cell.name, corner_name) != path:
        return {}
    committed = check.committed_values(path)
    found = {}
    for constraint in groups.constraints(cell, kit, PROCEDURES):
        for setting in constraint.settings:
            when = setting.state.when if constraint.conditional else None
            key = (constraint.pin, constraint.related_pin, constraint.timing_type, constraint.kind, when)
            if key in committed:
                found.setdefault(constraint.name, {})[setting.name] = committed[key]
    return found
