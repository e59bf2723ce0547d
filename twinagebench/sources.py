import ast
import hashlib
from pathlib import Path

from . import TwinageError
from .stamp import digest_of

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = "twinagebench"

# The modules that read raw files, assemble the values and write each kind of generated file. Modules that
# only render decks or schedule runs are judged by the decks they render and are named nowhere here.
DELAY = ("arcs", "capacitance", "characterise", "fragments", "kit", "liberty", "measure", "raw", "refinement", "stamp",
         "table")
CONSTRAINTS = ("arcs", "constraints.bisection", "constraints.centres", "constraints.fragment", "constraints.groups",
               "constraints.non_sequential", "constraints.pulse_width", "constraints.recovery_removal",
               "constraints.setup_hold", "constraints.tables", "kit", "liberty", "raw", "refinement", "stamp", "table")
READING = {
    "delay": DELAY,
    "constraints": CONSTRAINTS,
    "library": ("fragments", "kit", "liberty", "stamp"),
    "grids": ("characterise", "fragments", "refinement", "stamp"),
    "delay report": ("capacitance", "delay_reports", "liberty", "refinement", "stamp"),
    "derate": ("constraints.ageing", "constraints.check", "constraints.groups", "constraints.stage", "delay_reader",
               "delay_reports", "derate", "liberty", "stamp"),
    "constraint report": ("constraints.ageing", "constraints.causes", "constraints.groups", "constraints.stage",
                          "liberty", "netlist", "stamp", "stress"),
    "stress": ("liberty", "nbti", "profiles", "raw", "stamp", "stress", "switch_level"),
    "nbti": ("nbti", "stamp"),
    "drain current": ("devices", "raw", "stamp"),
    "methods": ("characterise", "liberty", "measure", "methods", "methods.errors", "methods.report",
                "methods.shifts", "methods.simulation", "raw", "stamp", "stress"),
    "spread": ("characterise", "liberty", "measure", "raw", "spread", "spread.fits", "spread.network",
               "spread.readings", "spread.report", "spread.study", "spread.variation", "stamp", "switch_level"),
    "paths": ("characterise", "liberty", "measure", "paths", "paths.comparison", "paths.pipeline",
              "paths.simulation", "paths.synthesis", "paths.timing", "raw", "stamp"),
}
# kinds whose reading code takes units, thresholds or areas from the kit's Liberty header and LEF
KIT_READING = ("delay", "constraints", "derate", "library", "drain current", "methods", "spread", "paths")


class SourcesError(TwinageError):
    pass


def _module_file(root, name):
    """The file of a module named relative to the package, such as paths.timing, or of a subpackage's __init__.py."""
    folder = Path(root) / PACKAGE / Path(*name.split("."))
    package = folder / "__init__.py"
    return package if package.is_file() else folder.with_suffix(".py")


def _tree(root, name):
    path = _module_file(root, name)
    try:
        return path, ast.parse(path.read_text(), str(path))
    except OSError as error:
        raise SourcesError(f"module {name} cannot be read ({error.strerror})") from error
    except SyntaxError as error:
        raise SourcesError(f"module {name} cannot be parsed ({error.msg}, line {error.lineno})") from error


def declared_reads(tree, path):
    """The READS tuple of a module: the project files it reads, relative to the project's root."""
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "READS" for target in node.targets):
            try:
                value = ast.literal_eval(node.value)
            except ValueError as error:
                raise SourcesError(f"{path}: READS is not a literal tuple") from error
            if not isinstance(value, tuple) or not all(isinstance(item, str) for item in value):
                raise SourcesError(f"{path}: READS is not a tuple of paths")
            return value
    return ()


def reading_files(kind, root=ROOT):
    """The modules of a kind of generated file and the data files they declare, decks and scripts of runs aside."""
    if kind not in READING:
        raise SourcesError(f"no generated file is of kind {kind!r}")
    root = Path(root)
    found = set()
    for name in READING[kind]:
        path, tree = _tree(root, name)
        found.add(path.relative_to(root).as_posix())
        for read in declared_reads(tree, path):
            if read.startswith("decks/"):
                continue
            if not (root / read).is_file():
                raise SourcesError(f"module {name} reads {read}, which is missing")
            found.add(read)
    return sorted(found)


def hash_files(hasher, paths, root=ROOT):
    """Feeds each file's path as given, relative to root or absolute, and its bytes to hasher, in order."""
    for relative in paths:
        path = Path(root) / relative
        try:
            content = path.read_bytes()
        except OSError as error:
            raise SourcesError(f"source {relative} cannot be read ({error.strerror})") from error
        hasher.update(Path(relative).as_posix().encode() + b"\0")
        hasher.update(content + b"\0")


def kit_reading_files(kit):
    """The kit files that reading code takes values from: the Liberty header of the typical corner and the LEF."""
    return [kit.liberty("typ"), kit.lef]


def rows_digest(path):
    """sha256 of a generated data file without its comment lines, so that a new stamp alone changes nothing."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SourcesError(f"{path} cannot be read ({error.strerror})") from error
    return digest_of(line for line in lines if not line.startswith("#"))


def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise SourcesError(f"source {path} cannot be read ({error.strerror})") from error


def reading_parts(kind, root=ROOT, kit=None, data=()):
    """(name, sha256) of every file whose text the reading digest of a kind of generated file covers.

    data names generated data files whose rows the reading code takes, hashed without their comment lines.
    """
    root = Path(root)
    found = [(name, file_digest(root / name)) for name in reading_files(kind, root)]
    if kind in KIT_READING:
        if kit is None:
            raise SourcesError(f"the reading digest of {kind} files covers the kit, and no kit was given")
        found += [(f"kit {Path(path).relative_to(kit.root).as_posix()}", file_digest(path))
                  for path in kit_reading_files(kit)]
    found += [(f"rows {Path(path).relative_to(root).as_posix()}", rows_digest(path)) for path in data]
    return found


def reading_digest(kind, root=ROOT, kit=None, data=()):
    return digest_of(f"{name} {value}" for name, value in reading_parts(kind, root, kit, data))
