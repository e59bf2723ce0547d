import json
from pathlib import Path

from . import TwinageError, constraints, liberty, refinement
from .cells import GRIDS, committed_grid
from .corners import built_corners
from .sources import reading_digest


class FragmentError(TwinageError):
    pass


def misses(result):
    """Arcs whose centre checks still fail after refinement: these stay out of the library."""
    found = {}
    for check in result["centres"]:
        if not check["passed"]:
            key = (check["corner"], check["arc"])
            worst = found.get(key)
            if worst is None or abs(check["error"]) / check["limit"] > abs(worst["error"]) / worst["limit"]:
                found[key] = check
    return found


def write_fragments(cell, result, folder, command, stamps):
    """Fragments of every corner without the arcs that miss; returns the left-out arcs with their worst miss.

    stamps holds each corner's stamp. A corner at which every arc misses writes no fragment.
    """
    found = misses(result)
    left_out = {}
    for corner_name in result["corners"]:
        missed = {arc: check for (corner, arc), check in found.items() if corner == corner_name}
        path = Path(folder) / "cells" / corner_name / f"{result['cell']}.lib"
        if missed:
            left_out[corner_name] = missed
        if len(missed) == len(cell.entry.arcs):
            if path.exists():
                path.unlink()
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.fragment(cell, corner_name, result, command, stamps[corner_name],
                                        left_out=set(missed)))
    return left_out


def left_out_row(cell_name, corner_name, arc_name, check):
    """The signoff/pending row of a left-out arc, from its worst interval centre."""
    if abs(check["measured"]) * refinement.ACCURACY_PERCENT / 100.0 >= check["limit"]:
        error, bound, unit = 100 * check["error"] / abs(check["measured"]), refinement.ACCURACY_PERCENT, "%"
    else:
        error, bound, unit = check["error"] * check["time_unit"] / 1e-12, refinement.ACCURACY_SECONDS / 1e-12, " ps"

    # one decimal, or more where one would round the miss down onto its bound
    digits = 1
    while round(abs(error), digits) <= bound and digits < 6:
        digits += 1
    return (f"left-out:{cell_name}/{corner_name}/{arc_name}  worst interval centre {error:+.{digits}f}{unit} "
            f"against a bound of {bound:g}{unit}")


def templates_for(kit_header, results):
    names = {index["template"] for result in results for index in result["indexes"].values()}
    missing = sorted(name for name in names if name not in kit_header.templates)
    if missing:
        raise FragmentError(f"template {missing[0]} is not in the kit's header")
    return [kit_header.templates[name] for name in sorted(names)]


def merge_corner(corner, fragment_paths, kit_header, command, reading, results, constraint_paths=()):
    templates = templates_for(kit_header, results)
    names = {template.name for template in templates}
    extra = sorted(liberty.constraint_templates(constraint_paths) - names)
    missing = [name for name in extra if name not in kit_header.templates]
    if missing:
        raise FragmentError(f"template {missing[0]} is not in the kit's header")
    templates = sorted(templates + [kit_header.templates[name] for name in extra], key=lambda template: template.name)
    return liberty.merge(corner, fragment_paths, kit_header, command, reading, templates,
                         constraints={Path(path).stem: path for path in constraint_paths})


def merged_path(folder, corner):
    return Path(folder) / f"{liberty.library_name(corner)}.lib"


def write_libraries(folder, results, command, kit, committed=None, corner_names=None):
    """Merges the fragments in folder/cells (and, for the sample, the other cells' committed ones).

    A cell without a result in results takes its grid from the committed grids.json.
    """
    header = kit.header("typ")
    given = {result["cell"]: result for result in results}
    paths = []
    for corner in built_corners().values():
        if corner_names is not None and corner.name not in corner_names:
            continue
        own = sorted((Path(folder) / "cells" / corner.name).glob("*.lib"))
        timing = constraints.fragment_paths(folder, corner.name)
        names = {path.name for path in own}
        if committed is not None:
            own += [path for path in sorted((Path(committed) / "cells" / corner.name).glob("*.lib"))
                    if path.name not in names]
            timing += [path for path in constraints.fragment_paths(committed, corner.name)
                       if path.name not in {found.name for found in timing}]
        if not own:
            continue
        cell_results = [given.get(path.stem)
                        or {"cell": path.stem, "indexes": committed_grid(path.stem, GRIDS)["indexes"]}
                        for path in own]
        text = merge_corner(corner, own, header, command, reading_digest("library", kit=kit), cell_results, timing)
        path = merged_path(folder, corner)
        path.write_text(text)
        paths.append(path)
    return paths


def helper_library(folder, results, command, kit):
    """The kit inverters of the timed paths, characterised by our own engine, merged at the typical corner."""
    corner = built_corners()["typ"]
    paths = sorted((Path(folder) / "helper" / "cells" / corner.name).glob("*.lib"))
    if not paths:
        raise FragmentError(f"no helper fragment in {Path(folder) / 'helper' / 'cells' / corner.name}")
    name = liberty.helper_library_name(corner)
    text = liberty.merge(corner, paths, kit.header("typ"), command, reading_digest("library", kit=kit),
                         templates_for(kit.header("typ"), results), name)
    path = Path(folder) / f"{name}.lib"
    path.write_text(text)
    return path


def grid_entry(result):
    return {"rounds": result["rounds"], "indexes": result["indexes"], "history": result["history"]}


def write_grids(cells, command, stamp, path=GRIDS):
    """The grid of every cell with the grids of its refinement rounds, which the currency check renders decks from."""
    Path(path).write_text(json.dumps({"comment": liberty.GENERATED.format(command=command), "stamp": stamp.lines(),
                                      "cells": cells}, indent=1) + "\n")
