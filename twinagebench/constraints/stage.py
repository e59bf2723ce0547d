from pathlib import Path

from .. import arcs, spice, stress
from . import ageing, causes, fragment, groups
from .tables import PROCEDURES, measure_cell

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = ROOT / "reports" / "constraints.md"
CELLS = arcs.LIBRARY_CELLS


def fragment_paths(folder, corner_name):
    return sorted((Path(folder) / "constraints" / corner_name).glob("*.lib"))


def stage(cell, corner_names, kit, folder, command, source_digest, ledger=None, runs=spice.RUNS):
    """Measures a cell's constraints and writes one fragment per corner.

    Returns the tables by corner and a left-out row for each table that a failed point keeps out.
    """
    measurer, found, _, failures = measure_cell(cell, corner_names, kit=kit, runs=runs, ledger=ledger)
    for corner in measurer.corners:
        path = Path(folder) / "constraints" / corner / f"{cell.name}.lib"
        if found.get(corner):
            fragment.write(folder, cell.name, corner, measurer.constraints, found[corner], command, source_digest)
        elif path.exists():
            path.unlink()
    rows = {}
    for key, reason in sorted(failures.items()):
        rows.setdefault((key[0], key[1]), f"left-out:{cell.name}/{key[0]}/{key[1]}  {reason}")
    return {"corners": found}, list(rows.values())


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


def write_report(results, resolved, kit, command, source_digest, path=REPORT):
    cells = []
    for result in results:
        corners = result.get("constraints", {}).get("corners")
        if corners:
            cells.append((groups.constraints(resolved[result["cell"]], kit, PROCEDURES), corners, result["time_unit"]))
    text, found = ageing.report(cells, command, source_digest)
    rows = stress.read_stress(stress.STRESS, stress.stress_digest(kit))
    Path(path).write_text(text + "\n".join(causes.section(found, resolved, rows)) + "\n")
    return path
