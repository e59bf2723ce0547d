from pathlib import Path

from .. import arcs, pool, spice, store, stress
from ..sources import reading_digest
from ..stamp import UNSTAMPED, Stamp
from . import ageing, causes, check, fragment, groups
from .replay import replayed_jobs
from .tables import PROCEDURES, measure_cell

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = ROOT / "reports" / "constraints.md"
CELLS = arcs.LIBRARY_CELLS


def fragment_paths(folder, corner_name):
    return sorted((Path(folder) / "constraints" / corner_name).glob("*.lib"))


def stage(cell, corner_names, kit, folder, command, ledger=None, runs=spice.RUNS):
    """Measures a cell's constraints and writes one fragment per corner.

    Each fragment is written first without its stamp, and then again with the store keys of the trials
    that a replay of its searches renders, the very decks that the currency check renders from it.
    Returns the tables by corner and a left-out row for each table that a failed point keeps out.
    """
    measurer, found, _, failures = measure_cell(cell, corner_names, kit=kit, runs=runs, ledger=ledger)
    searched = list(measurer.corners)
    for corner in measurer.corners:
        path = Path(folder) / "constraints" / corner / f"{cell.name}.lib"
        if found.get(corner):
            fragment.write(folder, cell.name, corner, measurer.constraints, found[corner], command, UNSTAMPED,
                           searched)
        elif path.exists():
            path.unlink()
    setup, reading = pool.own_setup(kit), reading_digest("constraints", kit=kit)
    written = [corner for corner in measurer.corners if found.get(corner)]
    replayed = replayed_jobs(cell, written[0], folder, kit) if written else {}
    for corner in written:
        stamp = Stamp.of([f"{store.key(job, setup, kit)} {outcome}" for job, outcome in replayed[corner]], reading,
                         setup)
        fragment.write(folder, cell.name, corner, measurer.constraints, found[corner], command, stamp, searched)
    rows = {}
    for key, reason in sorted(failures.items()):
        rows.setdefault((key[0], key[1]), f"left-out:{cell.name}/{key[0]}/{key[1]}  {reason}")

    # the reports read each table as its fragment holds it, as they do for a cell that is not bisected again
    tables = {corner: committed_tables(cell, corner, kit, folder) for corner in written}
    return {"corners": tables}, list(rows.values())


def derate_rows(results):
    """Rows of the derate table for the constraints of every result with both corners: aged minus fresh in ps."""
    rows = []
    for result in results:
        corners = result.get("constraints", {}).get("corners", {})
        if "typ" not in corners or "aged10y" not in corners:
            continue
        found = ageing.differences(result["cell"], corners["typ"], corners["aged10y"], result["time_unit"])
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
            cells.append((groups.constraints(resolved[result["cell"]], kit, PROCEDURES), corners, result["time_unit"]))
    text, found = ageing.report(cells, command, stamp)
    rows = stress.read_stress(stress.STRESS)
    Path(path).write_text(text + "\n".join(causes.section(found, resolved, rows)) + "\n")
    return path


def committed_tables(cell, corner_name, kit, folder):
    """{constraint name: {state name: rows}} of a committed constraint fragment, for a cell that is not bisected again."""
    path = Path(folder) / "constraints" / corner_name / f"{cell.name}.lib"
    committed = check.committed_values(path)
    found = {}
    for constraint in groups.constraints(cell, kit, PROCEDURES):
        for setting in constraint.settings:
            when = setting.state.when if constraint.conditional else None
            key = (constraint.pin, constraint.related_pin, constraint.timing_type, constraint.kind, when)
            if key in committed:
                found.setdefault(constraint.name, {})[setting.name] = committed[key]
    return found
