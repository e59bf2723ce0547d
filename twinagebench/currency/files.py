from dataclasses import dataclass, field
from pathlib import Path

from .. import arcs, liberty
from ..cells import GRIDS
from ..corners import built_corners
from ..sources import ROOT
from ..stress import STRESS

REPORTS = ROOT / "reports"
MANIFESTS = ROOT / "manifests"


@dataclass(frozen=True)
class Spec:
    """A committed generated file: the kind of code that wrote it, the runs its values come from, the generated
    files it was made from, and the generated data files whose rows it reads."""
    kind: str
    group: tuple = None
    inputs: tuple = field(default_factory=tuple)
    data: tuple = field(default_factory=tuple)


def fragment(folder, corner, cell):
    return Path(folder) / folder_of(cell) / corner / f"{cell}.lib"


def folder_of(cell):
    return "cells" if cell in arcs.LIBRARY_CELLS else "helper/cells"


def delay_fragments(folder=liberty.COMMITTED, cells=None):
    found = []
    for corner in built_corners():
        for cell in cells or arcs.LIBRARY_CELLS:
            path = fragment(folder, corner, cell)
            if path.is_file():
                found.append(path)
    return found


def helper_fragments(folder=liberty.COMMITTED):
    return [fragment(folder, "typ", cell) for cell in arcs.HELPER_CELLS if fragment(folder, "typ", cell).is_file()]


def constraint_fragments(folder=liberty.COMMITTED, corners=None):
    return [path for corner in corners or built_corners() for path in
            sorted((Path(folder) / "constraints" / corner).glob("*.lib"))]


def left_out_fragments(folder=liberty.COMMITTED, corners=None):
    """The files of constraint tables that miss the bound, which the merge never reads."""
    return [path for corner in corners or built_corners() for path in
            sorted((Path(folder) / "left_out" / corner).glob("*.lib"))]


def merged_library(folder, corner):
    return Path(folder) / f"{liberty.library_name(corner)}.lib"


def helper_library(folder):
    return Path(folder) / f"{liberty.helper_library_name(built_corners()['typ'])}.lib"


def catalogue(folder=liberty.COMMITTED):
    """{path: Spec} of every committed generated file, in an order where each file follows its inputs."""
    found = {}
    delay = delay_fragments(folder)
    helpers = helper_fragments(folder)
    timing = constraint_fragments(folder)
    for path in delay + helpers:
        found[path] = Spec("delay", ("delay", path.stem, path.parent.name))
    for path in timing + left_out_fragments(folder):
        found[path] = Spec("constraints", ("constraints", path.stem, path.parent.name))
    libraries = []
    for name, corner in built_corners().items():
        path = merged_library(folder, corner)
        libraries.append(path)
        found[path] = Spec("library", inputs=tuple(
            item for item in delay + timing if item.parent.name == name))
    path = helper_library(folder)
    libraries.append(path)
    found[path] = Spec("library", inputs=tuple(helpers))
    found[GRIDS] = Spec("grids", inputs=tuple(delay + helpers))
    for path in (REPORTS / "accuracy_centres.csv", REPORTS / "accuracy_centres.md", REPORTS / "state_spread.md",
                 REPORTS / "pin_capacitance.md"):
        found[path] = Spec("delay report", inputs=tuple(delay + helpers))
    for path in (ROOT / "liberty" / "derate_aged10y.csv", REPORTS / "derate_aged10y.md"):
        found[path] = Spec("derate", inputs=tuple(delay + timing))
    found[REPORTS / "constraints.md"] = Spec("constraint report", inputs=tuple(timing), data=(STRESS,))
    found[STRESS] = Spec("stress", ("profiles",))
    found[REPORTS / "stress_fractions.md"] = Spec("stress", ("profiles",))
    found[REPORTS / "nbti.md"] = Spec("nbti")
    found[REPORTS / "drain_current.md"] = Spec("drain current", ("drain current",))
    methods = (REPORTS / "methods.md", REPORTS / "methods_sensitivities.csv",
               *sorted((REPORTS / "methods").glob("*.png")))
    for path in methods:
        found[path] = Spec("methods", ("methods",), data=(STRESS,))
    found[REPORTS / "spread.md"] = Spec("spread", ("spread",))
    found[REPORTS / "paths.md"] = Spec("paths", ("paths",), inputs=tuple(libraries))
    return found


def manifest_path(path):
    """Where the manifest of a generated file lies: its path from the root under manifests/, ending in .txt."""
    return MANIFESTS / f"{Path(path).relative_to(ROOT).as_posix()}.txt"
