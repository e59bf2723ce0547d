from . import arcs, constraints, delay_reader, delay_reports
from .cells import GRIDS, resolve_all
from .currency import files
from .kit import Kit

CORNERS = ("typ", "aged10y")


def written_result(cell, folder, kit):
    """A cell's delay and constraint tables at both corners as its fragments hold them, with the arcs that one
    corner leaves out of its library dropped from both, and the names of those arcs."""
    delay = {corner: delay_reader.delay_tables(cell.entry, files.fragment(folder, corner, cell.name))
             for corner in CORNERS}
    shared = set(delay[CORNERS[0]]) & set(delay[CORNERS[1]])
    dropped = sorted(set(delay[CORNERS[0]]) ^ set(delay[CORNERS[1]]))
    result = {"cell": cell.name, "time_unit": kit.header("typ").time_scale,
              "corners": {corner: {"tables": {arc: tables for arc, tables in delay[corner].items() if arc in shared}}
                          for corner in CORNERS}}
    if cell.name in constraints.CELLS:
        result["constraints"] = {"corners": {corner: constraints.committed_tables(cell, corner, kit, folder)
                                             for corner in CORNERS}}
    return result, dropped


def write(folder, command, stamp, kit=None, resolved=None):
    """Writes the derate table and report from the committed fragments with the stamp derived from theirs, and
    returns the arcs that only one corner holds.

    The fragments hold six significant digits, so a ratio here can differ in its last digit from one taken
    from a build's results in memory, and the table always agrees with the libraries.
    """
    kit = kit or Kit()
    resolved = resolved or resolve_all(arcs.LIBRARY_CELLS, kit, GRIDS)
    results, dropped = [], []
    for name in arcs.LIBRARY_CELLS:
        result, missing = written_result(resolved[name], folder, kit)
        results.append(result)
        dropped += [f"{name} {arc}" for arc in missing]
    delay_reports.write_derate(results, delay_reports.DERATE, delay_reports.DERATE_POINTS,
                               delay_reports.DERATE_REPORT, command, stamp)
    return dropped
