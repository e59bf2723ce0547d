from dataclasses import dataclass, replace

from .. import profiles
from ..kit import Kit
from ..sources import ROOT
from ..stamp import UNSTAMPED
from .errors import BINS, Error, averaged_delay, averaged_delays, errors, histogram, histograms, summary, worst
from .report import (COMMAND, FIGURES, GENERATED, REPORT, SENSITIVITY_TABLE, read_sensitivity_table,
                     write_averaged, write_points, write_report, write_sensitivities, write_sensitivity_table)
from .shifts import (CHECK_STEP, CLASSES, EDGES, METHODS, SAMPLE_POINTS, STEP, STUDY_POINTS, TITLES, Check,
                     MethodsError, Table, UndefinedShift, arc_class, checked, equivalent_shift, method_shifts, studied,
                     variants)
from .simulation import differences, offset_plans, sensitivity_plans, simulate, study_jobs

# a small sample of the study for a quick run; its sensitivity check is also a test
SAMPLE_CELL = "sg13g2_dfrbp_2"
SAMPLE_ARCS = ("CLK_to_Q",)
SAMPLE_PROFILES = ("toggle", "hold_low")


@dataclass
class Study:
    errors: list
    failures: list
    points: tuple
    equivalents: list
    check: Check
    averaged: list


def study(names=None, sample=False, kit=None, ledger=None):
    """Runs the study: every built cell and profile, or its small sample."""
    from .. import arcs, cells as resolution
    kit = kit or Kit()
    if sample:
        cell = resolution.resolve(SAMPLE_CELL, kit)
        arcs_kept = tuple(arc for arc in cell.entry.arcs if arc.name in SAMPLE_ARCS)
        resolved = [replace(cell, entry=replace(cell.entry, arcs=arcs_kept))]
        points, profile_names = SAMPLE_POINTS, list(SAMPLE_PROFILES)
    else:
        resolved = list(resolution.resolve_all(names or arcs.LIBRARY_CELLS, kit).values())
        points, profile_names = STUDY_POINTS, None
    simulation = simulate(resolved, METHODS, profile_names, points, kit, ledger=ledger)
    catalogue = profiles.load_profiles()
    undefined = [item.table for item in simulation.equivalents if item.shift is None]
    found, chosen = [], {}
    for cell in resolved:
        chosen[cell.name] = profile_names or [name for name in catalogue if cell.name in catalogue[name].cells]
        found += errors(simulation.delays, [cell], METHODS, chosen[cell.name], points, simulation.failures, undefined)
    averaged = averaged_delays(simulation.delays, resolved, METHODS, chosen, points)
    return Study(found, simulation.failures, points, simulation.equivalents, simulation.check, averaged)


def write(study, sample=False):
    """Writes the study's lists into build/ and its report: reports/methods.md and the sensitivity table beside it,
    or the sample's into build/."""
    if not sample:
        lists = [write_points(study.errors), write_sensitivities(study.equivalents), write_averaged(study.averaged)]
        write_sensitivity_table({item.table: item.sensitivities for item in study.equivalents},
                                [GENERATED.format(command=COMMAND), *UNSTAMPED.lines()])
        return write_report(study, lists=[item.relative_to(ROOT).as_posix() for item in lists])
    folder = ROOT / "build"
    lists = [write_points(study.errors, folder / "methods_sample_points.csv"),
             write_sensitivities(study.equivalents, folder / "methods_sample_sensitivities.csv"),
             write_averaged(study.averaged, folder / "methods_sample_tdlay.csv")]
    return write_report(study, folder / "methods_sample.md", f"{COMMAND} --sample", figures=folder / "methods_sample",
                        lists=[item.relative_to(ROOT).as_posix() for item in lists])
