import sys
from dataclasses import dataclass
from pathlib import Path

from .. import TwinageError, pool, spice
from ..cells import resolve_all
from ..corners import built_corners
from ..kit import Kit
from ..sources import ROOT
from .comparison import Outcome, compare, table, twins, write_report
from .pipeline import COMMAND, INVERTER, PathsError, generate, library_paths, read_library
from .simulation import _header, measure_delays, simulation_job
from .synthesis import check_mapping, read_netlist, synthesise
from .timing import time_paths

DESIGN = ROOT / "designs" / "pipeline.v"
REPORT = ROOT / "reports" / "paths.md"
COMMITTED_COMMAND = "python -m twinagebench paths --committed"
OUTPUT = ROOT / "build" / "paths"
LIBRARIES = ROOT / "build" / "liberty"


@dataclass
class Setup:
    """What every corner's deck is built from: the libraries, the generated pipeline and its resolved cells."""
    design: Path
    libraries: dict
    helper: object
    pipeline: object
    resolved: dict


def prepare(library_folder, design, command, kit):
    """Reads the libraries and writes the pipeline that maps onto all of them into design."""
    corner_paths, helper_path = library_paths(library_folder)
    libraries = {name: read_library(path) for name, path in corner_paths.items()}
    helper = read_library(helper_path)
    if INVERTER not in helper.cells:
        raise PathsError(f"{INVERTER} is missing from {helper.path.name}")
    pipeline = generate(list(libraries.values()), design, command=command)
    resolved = resolve_all([*pipeline.cells, INVERTER], kit)
    return Setup(design, libraries, helper, pipeline, resolved)


def corner_deck(setup, name, corner, output):
    """Maps the pipeline onto one corner's library in output/name and renders its deck, with the cell netlists in
    output/netlist. Returns the mapped netlist's path, the netlist read back, the job and the measured phases."""
    library = setup.libraries[name]
    mapped_path = synthesise(setup.design, library, setup.helper, output / name, setup.pipeline, setup.resolved)
    mapped = read_netlist(mapped_path)
    check_mapping(mapped, setup.pipeline, setup.resolved)
    job, phases = simulation_job(f"paths/{name}", mapped, corner, setup.pipeline, _header(library, setup.helper),
                                 setup.resolved, output / "netlist")
    return mapped_path, mapped, job, phases


def path_jobs(library_folder=LIBRARIES, design=DESIGN, output=OUTPUT, kit=None, command=COMMAND):
    """The deck of every corner in run order, after yosys has mapped the pipeline onto its library."""
    kit = kit or Kit()
    corners = built_corners()
    setup = prepare(library_folder, design, command, kit)
    return [corner_deck(setup, name, corner, Path(output))[2] for name, corner in corners.items()]


def check(library_folder=LIBRARIES, design=DESIGN, output=OUTPUT, command=COMMAND, kit=None, runs=spice.RUNS):
    kit = kit or Kit()
    corners = built_corners()
    setup = prepare(library_folder, design, command, kit)
    libraries, helper = setup.libraries, setup.helper

    output = Path(output)
    timed, jobs, plans = {}, [], {}
    for name, corner in corners.items():
        mapped_path, mapped, job, phases = corner_deck(setup, name, corner, output)
        timed[name] = time_paths(mapped_path, libraries[name], helper, setup.pipeline, setup.resolved,
                                 output / name)
        jobs.append(job)
        plans[name] = (mapped, phases)

    results = pool.run_all(jobs, runs, kit, label="paths")
    rows = []
    for (name, corner), result in zip(corners.items(), results):
        mapped, phases = plans[name]
        simulated = measure_delays(result, mapped, setup.pipeline, phases, _header(libraries[name], helper),
                                   corner.vdd, name)
        rows += compare(name, timed[name], simulated)
    return Outcome(setup.pipeline, rows, twins(rows, corners), libraries, setup.resolved)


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

