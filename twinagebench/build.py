import json
import shutil
import sys
from pathlib import Path

from . import TwinageError, arcs, characterise, constraints, delay_reports, derate, fragments, liberty, pool, stress
from .cells import GRIDS, resolve_all
from .corners import built_corners
from .currency import files, runs
from .currency.check import Currency, shown
from .kit import Kit
from .sources import reading_digest
from .stamp import Stamp, read

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "characterise"
SAMPLE = ROOT / "build" / "sample"
FULL_COMMAND = "make"
SAMPLE_COMMAND = "make sample"
# CI runs the toggle transients and the fastest constraint points of these cells at every corner
SAMPLE_CELLS = ("sg13g2_dfrbp_2", "sg13g2_slgcp_1")
# CI rebuilds the delay tables of the clock gate at every corner. The flip-flop's aged delay tables left this
# sample when its constraint points came into CI, which would otherwise pass 40 minutes on two idle cores.
SAMPLE_CORNERS = {"sg13g2_slgcp_1": ("typ", "aged10y")}


class BuildError(TwinageError):
    pass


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


# stamps of what the build writes

def delay_stamps(name, history, corner_names, kit):
    """The stamp of a cell's delay fragment at each corner, from the decks its recorded history renders."""
    setup = pool.own_setup(kit)
    reading = reading_digest("delay", kit=kit)
    return {corner: Stamp.of(runs.keys(runs.delay_jobs(name, corner, kit, history), setup, kit), reading, setup)
            for corner in corner_names}


def derived_stamp(kind, inputs, kit, data=()):
    """The stamp of a file made from other generated files, from the stamps those files carry."""
    return Stamp.derived(reading_digest(kind, kit=kit, data=data), [read(path) for path in inputs])


def write_manifests(paths, command, kit):
    currency = Currency(kit=kit)
    for path in paths:
        if path in currency.files:
            currency.write_manifest(path, command)


# the build

def result_with_tables(name, kit, ledger):
    """A cell's saved result where it matches its committed fragments, else the cell characterised on its history.

    The run store keeps every run, so a cell characterised again on its committed history runs no deck that
    the store holds.
    """
    resolved = resolve_all([name], kit, GRIDS)[name]
    try:
        result = load(name)
    except BuildError:
        result = None
    history = resolved.committed_grid().get("history") if resolved.committed is not None else None
    corners = ["typ"] if name in arcs.HELPER_CELLS else list(built_corners())
    if result is not None and result.get("history") == history and sorted(result["corners"]) == sorted(corners):
        return result
    return characterise.characterise(resolved, corners, history=history, kit=kit, ledger=ledger)


def check_stress(currency, corner_names):
    """Refuses to build an aged corner from a stale stress table, naming why the table is stale."""
    corners = built_corners()
    if not any(corners[name].aged for name in corner_names):
        return
    verdict = currency.verdict(files.STRESS)
    if not verdict.current:
        raise BuildError(f"{shown(files.STRESS)} is stale, since {verdict.reason}, so the aged netlists cannot be "
                         f"built from it: run {stress.COMMAND} first")


def stale_cells(currency, verdicts):
    """The cells whose delay fragments and whose constraint fragments are stale, each with the first reason."""
    delay, timing = {}, {}
    for verdict in verdicts:
        spec = currency.files[verdict.path]
        if verdict.current or spec.group is None or spec.group[0] not in ("delay", "constraints"):
            continue
        target = delay if spec.group[0] == "delay" else timing
        target.setdefault(spec.group[1], f"{shown(verdict.path)}: {verdict.reason}")
    return delay, timing


def full(folder=liberty.COMMITTED, command=FULL_COMMAND, ledger=None, everything=False, keep_points=False):
    """Builds the cells whose fragments are stale, or every cell, and then every file made from the fragments.

    With keep_points, the constraint points of the committed fragments keep their values and only the points
    that refinement adds are bisected. Returns the results and the left-out arcs.
    """
    kit = Kit()
    currency = Currency(folder, kit)
    verdicts = [currency.verdict(path) for path, spec in currency.files.items()
                if spec.kind in ("delay", "constraints")]
    delay, timing = stale_cells(currency, verdicts)
    if everything or delay or timing:
        check_stress(currency, built_corners())
    names = [*arcs.LIBRARY_CELLS, *arcs.HELPER_CELLS]
    for name in names:
        for source, what in ((delay, "delay tables"), (timing, "constraints")):
            if everything or name in source:
                print(f"build: {name} {what} to build: {source.get(name, 'every cell is built')}",
                      file=sys.stderr, flush=True)
    resolved = resolve_all(names, kit, GRIDS)

    results, left_out, written = [], {}, []
    for name in names:
        corners = ["typ"] if name in arcs.HELPER_CELLS else None
        if everything or name in delay:
            result = characterise.characterise(resolved[name], corners, kit=kit, ledger=ledger)
            stamps = delay_stamps(name, result["history"], list(result["corners"]), kit)
            target = folder / "helper" if name in arcs.HELPER_CELLS else folder
            missed = fragments.write_fragments(resolved[name], result, target, command, stamps)
            written += [files.fragment(folder, corner, name) for corner in result["corners"]]
            if missed and name in arcs.LIBRARY_CELLS:
                left_out[name] = missed
            if missed and name in arcs.HELPER_CELLS:
                raise BuildError(f"helper cell {name} misses an interval centre: {missed}")
        else:
            result = result_with_tables(name, kit, ledger)
        if name in constraints.CELLS:
            measure = everything or name in timing
            known, settled = (constraints.kept(resolved[name], folder, kit) if measure and keep_points
                              else (None, None))
            constraint_stage(result, resolved[name], None, kit, folder, command, ledger, measure=measure, known=known,
                             settled=settled)
            if measure:
                written += [path for path in files.constraint_fragments(folder) + files.left_out_fragments(folder)
                            if path.stem == name]
        save(result)
        results.append(result)

    library = [result for result in results if result["cell"] in arcs.LIBRARY_CELLS]
    helpers = [result for result in results if result["cell"] in arcs.HELPER_CELLS]
    write_grids(results, command, kit)
    written += fragments.write_libraries(folder, library, command, kit)
    written.append(fragments.helper_library(folder, helpers, command, kit))
    written += write_reports(library, helpers, resolved, command, kit)
    write_manifests(sorted(set(written)) + [GRIDS], command, kit)
    return results, left_out


def write_grids(results, command, kit):
    inputs = files.delay_fragments() + files.helper_fragments()
    fragments.write_grids({result["cell"]: fragments.grid_entry(result) for result in results}, command,
                          derived_stamp("grids", inputs, kit), GRIDS)


def constraint_stage(result, cell, corner_names, kit, folder, command, ledger, measure=True, known=None,
                     settled=None):
    """Adds a cell's constraint tables and left-out rows to its result, bisected again or read from its fragments."""
    if measure:
        found, rows = constraints.stage(cell, corner_names, kit, folder, command, ledger, known=known,
                                        settled=settled)
        result["constraints"] = dict(found, left_out=rows)
        return
    corners = {corner: constraints.committed_tables(cell, corner, kit, folder)
               for corner in (corner_names or built_corners())}
    result["constraints"] = {"corners": corners, "left_out": []}


def write_reports(results, helper_results, resolved, command, kit):
    """The accuracy, derate, state-spread, pin capacitance and constraint reports, from every cell's result."""
    delay = files.delay_fragments() + files.helper_fragments()
    timing = files.constraint_fragments()
    report = derived_stamp("delay report", delay, kit)
    rows = delay_reports.write_centres(results + helper_results, delay_reports.CENTRES_FULL, command, report)
    delay_reports.write_worst_centres(rows, delay_reports.CENTRES, command, report)
    delay_reports.write_accuracy_report(results + helper_results, resolved, rows,
                                        ROOT / "reports" / "accuracy_centres.md", command, report)
    derate.write(liberty.COMMITTED, command, derived_stamp("derate", files.delay_fragments() + timing, kit), kit,
                 resolved)
    delay_reports.write_state_spread(results, resolved, ROOT / "reports" / "state_spread.md", command, report)
    delay_reports.write_pin_capacitance(results + helper_results, delay_reports.PIN_CAPACITANCE, command, report)
    constraints.write_report(results, resolved, kit, command,
                             derived_stamp("constraint report", timing, kit, (files.STRESS,)))
    return [delay_reports.CENTRES, ROOT / "reports" / "accuracy_centres.md", delay_reports.DERATE,
            delay_reports.DERATE_REPORT, ROOT / "reports" / "state_spread.md", delay_reports.PIN_CAPACITANCE,
            constraints.REPORT]


def some(cell_names, corner_names=None, folder=liberty.COMMITTED, command=FULL_COMMAND, ledger=None):
    """Characterises the named cells at the named corners and merges them with the committed others.

    A corner built alone follows each cell's committed refinement history, so it runs the decks of the build
    that refined the grid. Returns the results, the left-out arcs, and the reports that could not be rewritten
    with the reason.
    """
    known_corners = list(built_corners())
    cell_names = chosen(cell_names, arcs.LIBRARY_CELLS, "cell")
    corner_names = chosen(corner_names or known_corners, known_corners, "corner")
    partial = set(corner_names) != set(known_corners)
    kit = Kit()

    # the other cells are merged as committed, so they must be current
    currency = Currency(folder, kit)
    check_stress(currency, corner_names)
    others = [path for path in files.delay_fragments(folder) + files.constraint_fragments(folder)
              if path.stem not in cell_names and path.parent.name in corner_names]
    for path in others:
        verdict = currency.verdict(path)
        if not verdict.current:
            raise BuildError(f"{shown(path)} is stale ({verdict.reason}), so run {FULL_COMMAND} first")

    resolved = resolve_all([*arcs.LIBRARY_CELLS, *arcs.HELPER_CELLS], kit, GRIDS)
    results, left_out, written = [], {}, []
    for name in cell_names:
        history = committed_history(resolved[name]) if partial else None
        result = characterise.characterise(resolved[name], corner_names, history=history, kit=kit, ledger=ledger)
        constraint_stage(result, resolved[name], corner_names, kit, folder, command, ledger)
        stamps = delay_stamps(name, result["history"], corner_names, kit)
        missed = fragments.write_fragments(resolved[name], result, folder, command, stamps)
        written += [files.fragment(folder, corner, name) for corner in corner_names]
        written += [path for path in files.constraint_fragments(folder, corner_names)
                    + files.left_out_fragments(folder, corner_names) if path.stem == name]
        if missed:
            left_out[name] = missed
        results.append(result)
        save(merged_result(result, corner_names) if partial else result)
    written += fragments.write_libraries(folder, results, command, kit, corner_names=corner_names)
    if not partial:
        cells = json.loads(GRIDS.read_text())["cells"]
        fragments.write_grids(cells | {result["cell"]: fragments.grid_entry(result) for result in results}, command,
                              derived_stamp("grids", files.delay_fragments() + files.helper_fragments(), kit), GRIDS)
        written.append(GRIDS)
    write_manifests(written, command, kit)
    others = [name for name in arcs.LIBRARY_CELLS if name not in cell_names]
    return results, left_out, (f"the reports cover every cell, so {FULL_COMMAND} rewrites them with "
                               f"{', '.join(others)}" if others else None)


def committed_history(cell):
    history = cell.committed_grid().get("history")
    if not history:
        raise BuildError(f"{shown(GRIDS)} records no refinement history of {cell.name}, so build it at every "
                         "corner first")
    return history


def merged_result(result, corner_names):
    """A corner's result merged into the saved result of the cell's other corners, where both share a history."""
    try:
        saved = load(result["cell"])
    except BuildError:
        return result
    if saved.get("history") != result["history"]:
        return result
    saved["corners"].update(result["corners"])
    saved["centres"] = [check for check in saved["centres"] if check["corner"] not in corner_names]
    saved["centres"] += result["centres"]
    if "constraints" in result:
        saved.setdefault("constraints", {"corners": {}})["corners"].update(result["constraints"]["corners"])
    return saved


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
                 f"wall {wall:.0f} s, {cores} {'core' if cores == 1 else 'cores'}")
    return lines


def sample(cells=SAMPLE_CORNERS, folder=liberty.BUILT, command=SAMPLE_COMMAND):
    """CI's rebuild: each sample cell at its corners, the fixed subset of centres, merged libraries.

    cells maps each cell to its corner names, or to None for every corner.
    """
    kit = Kit()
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
        setup, reading = pool.own_setup(kit), reading_digest("delay", kit=kit)
        stamps = {corner: Stamp.of([], reading, setup) for corner in result["corners"]}
        fragments.write_fragments(resolved[name], result, folder, command, stamps)
        picoseconds = result["time_unit"] / 1e-12
        for (corner, arc), check in fragments.misses(result).items():
            failures.append(f"{name} {corner} {arc} {check['table']}: interpolation off by "
                            f"{check['error'] * picoseconds:.3f} ps at slew {check['slew']} and load "
                            f"{check['load']} in library units (limit {check['limit'] * picoseconds:.3f} ps)")
    fragments.write_libraries(folder, results, command, kit, committed=liberty.COMMITTED)
    delay_reports.write_centres(results, Path(folder) / "accuracy_centres_sample.csv", command,
                                Stamp.of([], reading_digest("delay report", kit=kit), None))

    # the helper inverters are not in the sample, so the timed paths take the committed library
    helper = files.helper_library(liberty.COMMITTED)
    shutil.copy(helper, Path(folder) / helper.name)
    return results, failures
