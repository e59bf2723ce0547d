import ast
import hashlib
from pathlib import Path

from . import TwinageError

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = "twinagebench"

# the module whose import closure makes each kind of generated file
LIBRARY = "build"
NBTI_REPORT = "nbti"
DRAIN_CURRENT_REPORT = "devices"
PATHS_REPORT = "paths"


class SourcesError(TwinageError):
    pass


def _tree(root, name):
    path = Path(root) / PACKAGE / f"{name}.py"
    try:
        return path, ast.parse(path.read_text(), str(path))
    except OSError as error:
        raise SourcesError(f"module {name} cannot be read ({error.strerror})") from error
    except SyntaxError as error:
        raise SourcesError(f"module {name} cannot be parsed ({error.msg}, line {error.lineno})") from error


def imported(tree, root):
    """Package modules that a module imports anywhere in its text, including inside functions."""
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module is None:
                names.update(alias.name for alias in node.names)
            elif node.level == 1:
                names.add(node.module.split(".")[0])
            elif node.level == 0 and node.module and node.module.split(".")[0] == PACKAGE:
                parts = node.module.split(".")
                if len(parts) > 1:
                    names.add(parts[1])
                else:
                    names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == PACKAGE and len(parts) > 1:
                    names.add(parts[1])
    # a name imported from the package itself may be a class of __init__, not a module
    return {name for name in names if (Path(root) / PACKAGE / f"{name}.py").is_file()}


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


def files(entry, root=ROOT):
    """Every source file that the outputs of one entry module depend on, relative to root, sorted."""
    root = Path(root)
    modules, waiting = set(), ["__init__", entry]
    found = set()
    while waiting:
        name = waiting.pop()
        if name in modules:
            continue
        modules.add(name)
        path, tree = _tree(root, name)
        found.add(path.relative_to(root).as_posix())
        for read in declared_reads(tree, path):
            if not (root / read).is_file():
                raise SourcesError(f"module {name} reads {read}, which is missing")
            found.add(read)
        waiting += sorted(imported(tree, root) - modules)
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


def digest_of(paths, root=ROOT):
    """sha256 over each file's path relative to root and its bytes, in the given order."""
    hasher = hashlib.sha256()
    hash_files(hasher, paths, root)
    return hasher.hexdigest()


def digest(entry, root=ROOT):
    return digest_of(files(entry, root), root)

