import csv
import json
import shutil
from pathlib import Path

from . import TwinageError, arcs, capacitance, characterise, constraints, liberty, sources
from .cells import GRIDS, committed_grid, resolve_all
from .kit import Kit

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "characterise"
CENTRES = ROOT / "reports" / "accuracy_centres.csv"
CENTRES_FULL = ROOT / "build" / "accuracy_centres_full.csv"
DERATE = ROOT / "liberty" / "derate_aged10y.csv"
PIN_CAPACITANCE = ROOT / "reports" / "pin_capacitance.md"
DERATE_POINTS = ROOT / "build" / "derate_aged10y_points.csv"
DERATE_REPORT = ROOT / "reports" / "derate_aged10y.md"
SAMPLE = ROOT / "build" / "sample"
FULL_COMMAND = "make"
SAMPLE_COMMAND = "make sample"
# CI runs the toggle transients and the fastest constraint points of these cells at every corner
SAMPLE_CELLS = ("sg13g2_dfrbp_2", "sg13g2_slgcp_1")
# CI rebuilds the delay tables of the clock gate at every corner. The flip-flop's aged delay tables left this
# sample when its constraint points came into CI, which would otherwise pass 40 minutes on two idle cores.
SAMPLE_CORNERS = {"sg13g2_slgcp_1": ("typ", "aged10y")}

CENTRE_FIELDS = ("cell", "corner", "arc", "state", "table", "interval_1", "interval_2", "slew_ns", "load_pf",
                 "measured_ps", "interpolated_ps", "error_ps", "limit_ps", "passed")
WORST_FIELDS = CENTRE_FIELDS + ("centres",)
DERATE_FIELDS = ("cell", "arc", "state", "table", "least", "median", "greatest", "least_ps", "median_ps",
                 "greatest_ps", "faster_beyond_resolution",
                 "within_resolution", "slower_beyond_resolution", "points")
DERATE_POINT_FIELDS = ("cell", "arc", "state", "table", "slew_index", "load_index", "fresh", "aged", "ratio",
                       "aged_minus_fresh_ps", "class")


class BuildError(TwinageError):
    pass


def library_digest(root=ROOT, kit=None):
    """The digest of what the libraries, their grids and their reports are made from, the kit's files included."""
    return sources.digest(sources.LIBRARY, root, kit or Kit())


def chosen(names, known, kind):
    """The named cells or corners in order, each once. An unknown name is refused with the known ones."""
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BuildError(f"unknown {kind} {unknown[0]}: the known {kind}s are {', '.join(known)}")
    return list(dict.fromkeys(names))


def save(result, folder=None):
    folder = Path(folder or RESULTS)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{result['cell']}.json"
    path.write_text(json.dumps(result, indent=1))
    return path


def load(cell_name, folder=None):
    path = Path(folder or RESULTS) / f"{cell_name}.json"
    if not path.is_file():
        raise BuildError(f"no characterisation result for {cell_name} ({path})")
    return json.loads(path.read_text())


def centre_rows(result):
    picoseconds = result["time_unit"] / 1e-12
    rows = []
    for check in result["centres"]:
        rows.append({
            "cell": result["cell"], "corner": check["corner"], "arc": check["arc"], "state": check["state"],
            "table": check["table"], "interval_1": check["interval_1"], "interval_2": check["interval_2"],
            "slew_ns": check["slew"], "load_pf": check["load"],
            "measured_ps": check["measured"] * picoseconds, "interpolated_ps": check["interpolated"] * picoseconds,
            "error_ps": check["error"] * picoseconds, "limit_ps": check["limit"] * picoseconds,
            "passed": "yes" if check["passed"] else "no",
        })
    return rows


def share_of_bound(row):
    """A centre row's error over its own limit, by which the worst centre is picked."""
    return abs(row["error_ps"]) / row["limit_ps"]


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


def write_fragments(cell, result, folder, command, source_digest):
    """Fragments of every corner without the arcs that miss; returns the left-out arcs with their worst miss.

    A corner at which every arc misses writes no fragment.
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
        path.write_text(liberty.fragment(cell, corner_name, result, command, source_digest, left_out=set(missed)))
    return left_out


def left_out_row(cell_name, corner_name, arc_name, check):
    """The signoff/pending row of a left-out arc, from its worst interval centre."""
    if abs(check["measured"]) * characterise.ACCURACY_PERCENT / 100.0 >= check["limit"]:
        error, bound, unit = 100 * check["error"] / abs(check["measured"]), characterise.ACCURACY_PERCENT, "%"
    else:
        error, bound, unit = check["error"] * check["time_unit"] / 1e-12, characterise.ACCURACY_SECONDS / 1e-12, " ps"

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
        raise BuildError(f"template {missing[0]} is not in the kit's header")
    return [kit_header.templates[name] for name in sorted(names)]


def merge_corner(corner, fragment_paths, kit_header, command, source_digest, results, constraint_paths=()):
    templates = templates_for(kit_header, results)
    names = {template.name for template in templates}
    extra = sorted(liberty.constraint_templates(constraint_paths) - names)
    missing = [name for name in extra if name not in kit_header.templates]
    if missing:
        raise BuildError(f"template {missing[0]} is not in the kit's header")
    templates = sorted(templates + [kit_header.templates[name] for name in extra], key=lambda template: template.name)
    return liberty.merge(corner, fragment_paths, kit_header, command, source_digest, templates,
                         constraints={Path(path).stem: path for path in constraint_paths})


def report_head(command, source_digest, title, text, columns):
    """The opening lines of a generated report: its generator, digest, title, text and table head."""
    return [f"<!-- {liberty.GENERATED.format(command=command)} -->", f"<!-- sources digest: {source_digest} -->", "",
            f"# {title}", "", text, "", "| " + " | ".join(columns) + " |", "|" + " --- |" * len(columns)]


def header_comment(command, source_digest):
    return [liberty.GENERATED.format(command=command), f"sources digest: {source_digest}"]


def write_centres(results, path, command, source_digest):
    rows = [row for result in results for row in centre_rows(result)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.csv_text(rows, CENTRE_FIELDS, header_comment(command, source_digest)))
    return rows


def worst_centres(rows):
    """The worst centre of each cell, corner, arc, state and table, by its error over its own limit."""
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[key] for key in ("cell", "corner", "arc", "state", "table")), []).append(row)
    return [dict(max(found, key=share_of_bound), centres=len(found))
            for found in groups.values()]


def write_worst_centres(rows, path, command, source_digest):
    worst = worst_centres(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.csv_text(worst, WORST_FIELDS, header_comment(command, source_digest)))
    return worst


def write_accuracy_report(results, resolved, rows, path, command, source_digest):
    """The worst interval centre of each cell, corner and arc, and the grid it was checked on."""
    lines = report_head(
        command, source_digest, "Interval centres",
        "Every table was measured at the centre of every interval of both axes and compared with the "
        "bilinear interpolation that OpenSTA applies. The bound is 5% or 2 ps, whichever is larger, and the "
        "grid was refined where a centre missed half of it. Each row below is the worst centre of an arc over "
        f"its states and tables, taken from every centre. The build writes every centre to `{shown(CENTRES_FULL)}`, "
        f"and `{shown(CENTRES)}` keeps the worst centre of each state and table.",
        ("cell", "corner", "arc", "grid", "refinement rounds", "centres", "worst error (ps)", "worst error (%)",
         "worst of bound"))
    for result in results:
        for corner in result["corners"]:
            for arc in resolved[result["cell"]].entry.arcs:
                found = [row for row in rows if row["cell"] == result["cell"] and row["corner"] == corner
                         and row["arc"] == arc.name]
                if not found:
                    raise BuildError(f"{result['cell']} {corner} {arc.name} has no interval centre")
                worst = max(found, key=share_of_bound)
                index = result["indexes"][arc.pin]
                lines.append(
                    f"| {result['cell']} | {corner} | {arc.name} | {len(index['index_1'])} x "
                    f"{len(index['index_2'])} | {result['rounds']} | {len(found)} | {worst['error_ps']:.3f} | "
                    f"{100 * worst['error_ps'] / worst['measured_ps']:.2f} | "
                    f"{share_of_bound(worst):.2f} |")
    path.write_text("\n".join(lines) + "\n")


def shown(path):
    """A path as a report names it: from the repository's root when it lies inside it."""
    path = Path(path)
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def write_derate(results, path, points, report, command, source_digest):
    """Every point's ratio into points (not committed), and each table's summary into path and report."""
    rows = []
    for result in results:
        corners = result["corners"]
        if "typ" in corners and "aged10y" in corners:
            rows += liberty.derate_rows(result["cell"], corners["typ"], corners["aged10y"], result["time_unit"])
    if not rows:
        raise BuildError("no cell has both corners, so there is no derate table")
    points = Path(points)
    points.parent.mkdir(parents=True, exist_ok=True)
    points.write_text(liberty.csv_text(rows, DERATE_POINT_FIELDS, header_comment(command, source_digest)))
    summary = liberty.derate_summary(rows)
    timing = constraints.derate_rows(results)
    path.write_text(liberty.csv_text(summary + timing, DERATE_FIELDS, header_comment(command, source_digest)))
    resolution = f"{liberty.DERATE_RESOLUTION_PS:g} ps"
    lines = report_head(
        command, source_digest, "Derate of the 10-year corner",
        "Each ratio is the aged table value over the fresh one at the same table point. The decks' step rule "
        f"holds delay and slew within {resolution} of a {resolution} maximum-step run, so a point counts as faster "
        f"only where aged minus fresh is below -{resolution} and as slower only where it is above {resolution}. "
        f"The others are within resolution. This table is `{shown(path)}`, which also holds the ageing of the "
        f"constraints in ps. `{command}` writes every point, with "
        f"its ratio and aged minus fresh in ps, to `{shown(points)}`, which is not committed.",
        ("cell", "arc", "state", "table", "least", "median", "greatest", "faster", "within", "slower", "points"))
    for row in summary:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['state']} | {row['table']} | {row['least']:.4f} | "
                     f"{row['median']:.4f} | {row['greatest']:.4f} | {row['faster_beyond_resolution']} | "
                     f"{row['within_resolution']} | {row['slower_beyond_resolution']} | {row['points']} |")
    faster = [row for row in rows if row["class"] == "faster"]
    within = sum(row["class"] == "within" for row in rows)
    lines += ["", "## Findings", ""]
    if faster:
        worst = min(faster, key=lambda row: row["ratio"])
        finding = (f"{len(faster)} of {len(rows)} table points are faster aged than fresh by more than "
                   f"{resolution}. The least ratio among them is {worst['ratio']:.4f} "
                   f"({worst['aged_minus_fresh_ps']:.2f} ps), on {worst['cell']} {worst['arc']} {worst['state']} "
                   f"{worst['table']} at slew index {worst['slew_index']} and load index {worst['load_index']}.")
    else:
        finding = f"No table point of the {len(rows)} is faster aged than fresh by more than {resolution}."
    lines.append(f"{finding} {within} of the {len(rows)} points lie within resolution ({resolution} or less "
                 f"either way). The full per-point list is in `{shown(points)}`.")
    if timing:
        lines += ["", "## Constraints", "",
                  "A constraint's ageing is the aged value less the fresh one in ps at each table point, never a "
                  "ratio, since a hold near zero gives a ratio of any size. Each table is shown by the group "
                  "that carries the greatest value over states, named `greatest` where there are several, and "
                  f"`{shown(path)}` holds every state.", "",
                  "| cell | constraint | state | table | least (ps) | median (ps) | greatest (ps) | points |",
                  "|" + " --- |" * 8]
        lines += [f"| {row['cell']} | {row['arc']} | {row['state']} | {row['table']} | {row['least_ps']:+.2f} | "
                  f"{row['median_ps']:+.2f} | {row['greatest_ps']:+.2f} | {row['points']} |"
                  for row in carried_rows(timing)]
    report.write_text("\n".join(lines) + "\n")
    return rows, summary


def carried_rows(timing):
    """The derate rows of the groups without when: the greatest over states, or a table's only state."""
    counts = {}
    for row in timing:
        key = (row["cell"], row["arc"], row["table"])
        counts[key] = counts.get(key, 0) + 1
    return [row for row in timing if row["state"] == constraints.ageing.GREATEST
            or counts[(row["cell"], row["arc"], row["table"])] == 1]


def state_spreads(results, resolved):
    """For each arc with more than one state, the greatest spread between its states at the grid's corners."""
    rows = []
    for result in results:
        picoseconds = result["time_unit"] / 1e-12
        for corner, found in result["corners"].items():
            for arc in resolved[result["cell"]].entry.arcs:
                if len(arc.states) < 2:
                    continue
                index = result["indexes"][arc.pin]
                last_slew, last_load = len(index["index_1"]) - 1, len(index["index_2"]) - 1
                for table in arc.tables:
                    worst = None
                    for row, column in ((0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load)):
                        values = {state.name: found["tables"][arc.name][state.name][table][row][column]
                                  for state in arc.states}
                        fastest = min(values, key=values.get)
                        slowest = max(values, key=values.get)
                        spread = values[slowest] - values[fastest]
                        if worst is None or spread > worst["spread_ps"] / picoseconds:
                            worst = {"cell": result["cell"], "corner": corner, "arc": arc.name, "table": table,
                                     "slew_ns": index["index_1"][row], "load_pf": index["index_2"][column],
                                     "fastest": fastest, "fastest_ps": values[fastest] * picoseconds,
                                     "slowest": slowest, "slowest_ps": values[slowest] * picoseconds,
                                     "spread_ps": spread * picoseconds}
                    rows.append(worst)
    return rows


def write_state_spread(results, resolved, path, command, source_digest):
    rows = state_spreads(results, resolved)
    lines = report_head(
        command, source_digest, "Spread between sensitising states",
        "An arc measured in several states gets a timing group for each state and a group without `when` "
        "that carries the slowest state at every table point. Each row gives, over the four corners of "
        "the grid, the point where the fastest and the slowest state lie furthest apart.",
        ("cell", "corner", "arc", "table", "slew (ns)", "load (pF)", "fastest state", "ps", "slowest state", "ps",
         "spread (ps)", "spread (%)"))
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['table']} | {row['slew_ns']:g} | "
                     f"{row['load_pf']:g} | {row['fastest']} | {row['fastest_ps']:.2f} | {row['slowest']} | "
                     f"{row['slowest_ps']:.2f} | {row['spread_ps']:.2f} | "
                     f"{100 * row['spread_ps'] / row['fastest_ps']:.2f} |")
    single = [f"{result['cell']} {arc.name} ({arc.states[0].name})" for result in results
              for arc in resolved[result["cell"]].entry.arcs if len(arc.states) == 1 and arc.conditional]
    if single:
        lines += ["", "These arcs are sensitised in one state only, so they have no spread. Each keeps a timing group "
                  "with that state's `when` beside its group without: " + ", ".join(single) + "."]
    path.write_text("\n".join(lines) + "\n")
    return rows


def capacitance_spreads(results):
    """For each cell, input pin, corner and edge, the least and greatest capacitance over the pin's states."""
    rows = []
    for result in results:
        femtofarads = result["capacitance_unit"] / 1e-15
        for corner, found in result["corners"].items():
            for pin, values in found["capacitance"].items():
                states = values["states"]
                greatest_states = capacitance.greatest_capacitance(states)
                for edge in ("rise", "fall"):
                    least = min(states, key=lambda state: states[state][edge])
                    greatest = greatest_states[edge][1]
                    if states[greatest][edge] != values[edge]:
                        raise BuildError(f"{result['cell']} {corner} {pin}: the written {edge} capacitance is "
                                         "not the greatest over its states")
                    rows.append({"cell": result["cell"], "pin": pin, "corner": corner, "edge": edge,
                                 "least_ff": states[least][edge] * femtofarads, "least_state": least,
                                 "greatest_ff": states[greatest][edge] * femtofarads, "greatest_state": greatest,
                                 "states": len(states)})
    return rows


def write_pin_capacitance(results, path, command, source_digest):
    rows = capacitance_spreads(results)
    lines = report_head(
        command, source_digest, "Pin capacitance over states",
        "Each input pin is driven through a rise and a fall in every state in which no output switches, with "
        "every other input at both levels and the stored value at both levels where the state can hold it. The "
        "capacitance is the charge the pin's source delivers over the swing. The library carries the greatest "
        "rise and the greatest fall value, and `capacitance` is the greater of the two. A state is named by the "
        "levels of the other inputs and the stored value IQ.",
        ("cell", "pin", "corner", "edge", "least (fF)", "state of least", "greatest (fF)", "state of greatest",
         "states"))
    for row in rows:
        lines.append(f"| {row['cell']} | {row['pin']} | {row['corner']} | {row['edge']} | {row['least_ff']:.3f} | "
                     f"{row['least_state']} | {row['greatest_ff']:.3f} | {row['greatest_state']} | "
                     f"{row['states']} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return rows


def merged_path(folder, corner):
    return Path(folder) / f"{liberty.library_name(corner)}.lib"


def write_libraries(folder, results, command, source_digest, kit, committed=None, corner_names=None):
    """Merges the fragments in folder/cells (and, for the sample, the other cells' committed ones).

    A cell without a result in results takes its grid from the committed grids.json.
    """
    header = kit.header("typ")
    given = {result["cell"]: result for result in results}
    paths = []
    for corner in characterise.corners().values():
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
        text = merge_corner(corner, own, header, command, source_digest, cell_results, timing)
        path = merged_path(folder, corner)
        path.write_text(text)
        paths.append(path)
    return paths


def helper_library(cell, result, folder, command, source_digest, kit):
    """The kit inverters of the timed paths, characterised by our own engine, at the typical corner."""
    corner = characterise.corners()["typ"]
    left_out = write_fragments(cell, result, Path(folder) / "helper", command, source_digest)
    if left_out:
        raise BuildError(f"helper cell {result['cell']} misses an interval centre: {left_out}")
    fragments = sorted((Path(folder) / "helper" / "cells" / "typ").glob("*.lib"))
    name = liberty.helper_library_name(corner)
    text = liberty.merge(corner, fragments, kit.header("typ"), command, source_digest,
                         templates_for(kit.header("typ"), [result]), name)
    path = Path(folder) / f"{name}.lib"
    path.write_text(text)
    return path


def grid_entry(result):
    return {"rounds": result["rounds"], "indexes": result["indexes"]}


def write_grids(cells, command, source_digest):
    GRIDS.write_text(json.dumps({"comment": liberty.GENERATED.format(command=command), "digest": source_digest,
                                 "cells": cells}, indent=1) + "\n")


def write_reports(results, helper_results, resolved, command, source_digest):
    """grids.json and the accuracy, derate, state-spread and pin capacitance reports, from every cell's result."""
    write_grids({result["cell"]: grid_entry(result) for result in results + helper_results}, command,
                source_digest)
    rows = write_centres(results + helper_results, CENTRES_FULL, command, source_digest)
    write_worst_centres(rows, CENTRES, command, source_digest)
    write_accuracy_report(results + helper_results, resolved, rows, ROOT / "reports" / "accuracy_centres.md",
                          command, source_digest)
    write_derate(results, DERATE, DERATE_POINTS, DERATE_REPORT, command, source_digest)
    write_state_spread(results, resolved, ROOT / "reports" / "state_spread.md", command, source_digest)
    write_pin_capacitance(results + helper_results, PIN_CAPACITANCE, command, source_digest)
    constraints.write_report(results, resolved, Kit(), command, source_digest)


def constraint_stage(result, cell, corner_names, kit, folder, command, source_digest, ledger):
    """Adds a cell's constraint tables and left-out rows to its result, where its constraints are measured."""
    if cell.name in constraints.CELLS:
        found, rows = constraints.stage(cell, corner_names, kit, folder, command, source_digest, ledger)
        result["constraints"] = dict(found, left_out=rows)


def full(cells=arcs.LIBRARY_CELLS, helpers=arcs.HELPER_CELLS, folder=liberty.COMMITTED, command=FULL_COMMAND,
         ledger=None):
    kit = Kit()
    source_digest = library_digest(kit=kit)
    resolved = resolve_all([*cells, *helpers], kit, GRIDS)
    results, left_out = [], {}
    for name in cells:
        result = characterise.characterise(resolved[name], kit=kit, ledger=ledger)
        constraint_stage(result, resolved[name], None, kit, folder, command, source_digest, ledger)
        save(dict(result, sources=source_digest))
        results.append(result)
        missed = write_fragments(resolved[name], result, folder, command, source_digest)
        if missed:
            left_out[name] = missed
    helper_results = []
    for name in helpers:
        result = characterise.characterise(resolved[name], ["typ"], kit=kit, ledger=ledger)
        save(dict(result, sources=source_digest))
        helper_results.append(result)
        helper_library(resolved[name], result, folder, command, source_digest, kit)
    write_libraries(folder, results, command, source_digest, kit)
    write_reports(results, helper_results, resolved, command, source_digest)
    return results, left_out


def current_result(cell_name, source_digest, folder=None):
    """The saved result of a cell if it was made from the current sources, else None."""
    try:
        result = load(cell_name, folder)
    except BuildError:
        return None
    return result if result.get("sources") == source_digest else None


def some(cell_names, corner_names=None, folder=liberty.COMMITTED, command=FULL_COMMAND, ledger=None):
    """Characterises the named cells at the named corners and merges them with the committed others.

    Returns the results, the left-out arcs, and the reports that could not be rewritten with the reason.
    """
    known_corners = list(characterise.corners())
    cell_names = chosen(cell_names, arcs.LIBRARY_CELLS, "cell")
    corner_names = chosen(corner_names or known_corners, known_corners, "corner")
    partial = set(corner_names) != set(known_corners)
    kit = Kit()
    source_digest = library_digest(kit=kit)

    # the other cells are merged as committed, so they must come from the same sources
    stale = [path for corner in corner_names
             for path in sorted((Path(folder) / "cells" / corner).glob("*.lib")) + constraints.fragment_paths(folder, corner)
             if path.stem not in cell_names and liberty.file_digest(path) != source_digest]
    if not partial and GRIDS.is_file() and json.loads(GRIDS.read_text()).get("digest") != source_digest:
        stale.append(GRIDS)
    if stale:
        raise BuildError(f"{stale[0]} was made from other sources, so run {FULL_COMMAND} to rebuild every cell")

    # the reports cover every cell, so every cell is resolved
    resolved = resolve_all([*arcs.LIBRARY_CELLS, *arcs.HELPER_CELLS], kit, GRIDS)
    results, left_out = [], {}
    for name in cell_names:
        if partial:
            # a corner built alone keeps the grid that every corner was refined on, and is not refined again
            grid = resolved[name].committed_grid()
            result = characterise.characterise(resolved[name], corner_names, indexes=grid["indexes"], rounds=0,
                                               kit=kit, ledger=ledger)
            result["rounds"] = grid["rounds"]
        else:
            result = characterise.characterise(resolved[name], kit=kit, ledger=ledger)
        constraint_stage(result, resolved[name], corner_names, kit, folder, command, source_digest, ledger)
        results.append(result)
        missed = write_fragments(resolved[name], result, folder, command, source_digest)
        if missed:
            left_out[name] = missed
        saved = current_result(name, source_digest)
        if partial and saved is not None and saved["indexes"] == result["indexes"]:
            saved["corners"].update(result["corners"])
            saved["centres"] = [check for check in saved["centres"] if check["corner"] not in corner_names]
            saved["centres"] += result["centres"]
            if "constraints" in result:
                saved.setdefault("constraints", {"corners": {}})["corners"].update(result["constraints"]["corners"])
            save(saved)
        else:
            save(dict(result, sources=source_digest))
    write_libraries(folder, results, command, source_digest, kit, corner_names=corner_names)

    # the reports cover every cell, so they are rewritten only when every cell has a current result
    expected = {name: known_corners for name in arcs.LIBRARY_CELLS} | {name: ["typ"] for name in arcs.HELPER_CELLS}
    whole = {name: current_result(name, source_digest) for name in expected}
    lacking = [name for name, result in whole.items()
               if result is None or sorted(result["corners"]) != sorted(expected[name])]
    if lacking:
        if not partial:
            update_grids(results, command, source_digest)
        return results, left_out, f"no current result of {', '.join(lacking)} in {RESULTS}"
    write_reports([whole[name] for name in arcs.LIBRARY_CELLS], [whole[name] for name in arcs.HELPER_CELLS],
                  resolved, command, source_digest)
    return results, left_out, None


def update_grids(results, command, source_digest):
    """Rewrites the grids of the given cells in grids.json and keeps the others."""
    cells = json.loads(GRIDS.read_text())["cells"]
    write_grids(cells | {result["cell"]: grid_entry(result) for result in results}, command, source_digest)


def benchmark(ledger, processor, wall, cores):
    """Processor and wall time of each cell's stages, the refinement rounds of a stage added together."""
    totals = {}
    for stage in ledger:
        cell, _, tag = stage.label.partition(" ")
        key = (cell, tag.rstrip("0123456789"))
        found = totals.setdefault(key, [0, 0, 0.0, 0.0])
        found[0] += stage.decks
        found[1] += stage.kept
        found[2] += stage.processor
        found[3] += stage.wall
    lines = [f"benchmark: {cell} {tag}: decks run {decks - kept}, kept {kept}, processor {processor_time:.0f} s, "
             f"wall {wall_time:.0f} s" for (cell, tag), (decks, kept, processor_time, wall_time) in totals.items()]
    decks = sum(stage.decks for stage in ledger)
    kept = sum(stage.kept for stage in ledger)
    lines.append(f"benchmark: build: decks run {decks - kept}, kept {kept}, processor {processor:.0f} s, "
                 f"wall {wall:.0f} s, {cores} cores")
    return lines


def sample(cells=SAMPLE_CORNERS, folder=liberty.BUILT, command=SAMPLE_COMMAND):
    """CI's rebuild: each sample cell at its corners, the fixed subset of centres, merged libraries.

    cells maps each cell to its corner names, or to None for every corner.
    """
    kit = Kit()
    source_digest = library_digest(kit=kit)
    resolved = resolve_all(cells, kit, GRIDS)
    if Path(folder).exists():
        shutil.rmtree(folder)
    results, failures = [], []
    for name in cells:
        result = characterise.characterise(resolved[name], cells[name],
                                           indexes=resolved[name].committed_grid()["indexes"],
                                           subset=True, rounds=0, kit=kit)
        save(result, SAMPLE)
        results.append(result)
        write_fragments(resolved[name], result, folder, command, source_digest)
        picoseconds = result["time_unit"] / 1e-12
        for (corner, arc), check in misses(result).items():
            failures.append(f"{name} {corner} {arc} {check['table']}: interpolation off by "
                            f"{check['error'] * picoseconds:.3f} ps at slew {check['slew']} and load "
                            f"{check['load']} in library units (limit {check['limit'] * picoseconds:.3f} ps)")
    write_libraries(folder, results, command, source_digest, kit, committed=liberty.COMMITTED)
    write_centres(results, Path(folder) / "accuracy_centres_sample.csv", command, source_digest)

    # the helper inverters are not in the sample, so the timed paths take the committed library
    helper = f"{liberty.helper_library_name(characterise.corners()['typ'])}.lib"
    shutil.copy(liberty.COMMITTED / helper, Path(folder) / helper)
    return results, failures


def read_centres(path, fields=WORST_FIELDS):
    """Rows of an accuracy_centres.csv with the digest it names. A garbled row is refused.

    The committed file keeps the worst centres; a full list in build/ is read with CENTRE_FIELDS.
    """
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path} is missing")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    found = liberty.DIGEST.search("\n".join(comments))
    if not found:
        raise BuildError(f"{path} carries no sources digest")
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if tuple(reader.fieldnames or ()) != tuple(fields):
        raise BuildError(f"{path}: columns are {reader.fieldnames}, not {list(fields)}")
    rows = []
    for number, row in enumerate(reader, 2):
        try:
            for key in ("slew_ns", "load_pf", "measured_ps", "interpolated_ps", "error_ps", "limit_ps"):
                row[key] = float(row[key])
            for key in ("interval_1", "interval_2", "centres"):
                if key in fields:
                    row[key] = int(row[key])
        except (TypeError, ValueError) as error:
            raise BuildError(f"{path}: row {number} cannot be read ({error})") from error
        if row["passed"] not in ("yes", "no") or None in row or None in row.values():
            raise BuildError(f"{path}: row {number} cannot be read")
        if row.get("centres", 1) < 1:
            raise BuildError(f"{path}: row {number} stands for no centre")
        rows.append(row)
    if not rows:
        raise BuildError(f"{path} holds no row")
    return found.group(1), rows


def centre_misses(rows):
    """Rows over max(5%, 2 ps), recomputed from the measured and interpolated values."""
    misses = []
    for row in rows:
        limit = max(abs(row["measured_ps"]) * characterise.ACCURACY_PERCENT / 100.0,
                    characterise.ACCURACY_SECONDS * 1e12)
        if abs(row["interpolated_ps"] - row["measured_ps"]) > limit:
            misses.append(row)
    return misses
