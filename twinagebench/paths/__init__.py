import sys
from pathlib import Path

from .. import TwinageError, characterise, pool, spice
from ..cells import resolve_all
from ..kit import Kit
from ..sources import ROOT
from .comparison import Outcome, compare, table, twins, write_report
from .pipeline import COMMAND, INVERTER, PathsError, generate, library_paths, read_library
from .simulation import _header, measure_delays, simulation_job
from .synthesis import check_mapping, read_netlist, synthesise
from .timing import time_paths

DESIGN = ROOT / "designs" / "pipeline.v"
REPORT = ROOT / "reports" / "paths.md"
OUTPUT = ROOT / "build" / "paths"
LIBRARIES = ROOT / "build" / "liberty"


def check(library_folder=LIBRARIES, design=DESIGN, output=OUTPUT, command=COMMAND, kit=None, runs=spice.RUNS):
    kit = kit or Kit()
    corners = characterise.corners()
    corner_paths, helper_path = library_paths(library_folder)
    libraries = {name: read_library(path) for name, path in corner_paths.items()}
    helper = read_library(helper_path)
    if INVERTER not in helper.cells:
        raise PathsError(f"{INVERTER} is missing from {helper.path.name}")
    pipeline = generate(list(libraries.values()), design, command=command)
    resolved = resolve_all([*pipeline.cells, INVERTER], kit)

    output = Path(output)
    timed, jobs, plans = {}, [], {}
    for name, corner in corners.items():
        library = libraries[name]
        folder = output / name
        mapped_path = synthesise(design, library, helper, folder, pipeline, resolved)
        mapped = read_netlist(mapped_path)
        check_mapping(mapped, pipeline, resolved)
        timed[name] = time_paths(mapped_path, library, helper, pipeline, resolved, folder)
        job, phases = simulation_job(f"paths/{name}", mapped, corner, pipeline, _header(library, helper),
                                     resolved, output / "netlist")
        jobs.append(job)
        plans[name] = (mapped, phases)

    results = pool.run_all(jobs, runs, kit, label="paths")
    rows = []
    for (name, corner), result in zip(corners.items(), results):
        mapped, phases = plans[name]
        simulated = measure_delays(result, mapped, pipeline, phases, _header(libraries[name], helper), corner.vdd,
                                   name)
        rows += compare(name, timed[name], simulated)
    return Outcome(pipeline, rows, twins(rows, corners), libraries, resolved)


def main(library_folder=LIBRARIES, command=COMMAND, design=DESIGN, report=REPORT, output=OUTPUT, runs=spice.RUNS):
    """Runs the path check on the libraries in library_folder, prints the table and returns 0 or 1."""
    try:
        outcome = check(library_folder, design, output, command, runs=runs)
        write_report(outcome, report, command, library_folder, design)
    except TwinageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, names in outcome.pipeline.left_out.items():
        print(f"left out of the pipeline: {cell}, missing from {', '.join(names)}")
    print("\n".join(table(outcome)))
    failures = outcome.failures
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0

