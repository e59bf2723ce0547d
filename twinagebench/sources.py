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
STRESS_TABLE = "profiles"
METHODS_REPORT = "methods"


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


def imported(tree, root, name):
    """Package modules that module name imports anywhere in its text, including inside functions.

    A relative import resolves from the module's own package, and a module counts with the packages above it,
    since importing it runs their __init__.py first.
    """
    parts = [] if name == "__init__" else name.split(".")
    package = parts if _module_file(root, name).name == "__init__.py" else parts[:-1]
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level > 0:
            if node.level - 1 > len(package):
                raise SourcesError(f"module {name} imports from beyond the {PACKAGE} package")
            base = package[:len(package) - node.level + 1]
            targets = [(base + node.module.split(".") if node.module else base, node.names)]
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == PACKAGE:
            targets = [(node.module.split(".")[1:], node.names)]
        elif isinstance(node, ast.Import):
            targets = [(alias.name.split(".")[1:], []) for alias in node.names
                       if alias.name.split(".")[0] == PACKAGE]
        else:
            continue
        for target, aliases in targets:
            for end in range(1, len(target) + 1):
                module = ".".join(target[:end])
                if not _module_file(root, module).is_file():
                    raise SourcesError(f"module {name} imports {module}, which is missing")
                names.add(module)

            # a name imported from a package may be a class of its __init__, not a module
            for alias in aliases:
                module = ".".join([*target, alias.name])
                if alias.name != "*" and _module_file(root, module).is_file():
                    names.add(module)
    return names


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
        parts = name.split(".")
        packages = {".".join(parts[:end]) for end in range(1, len(parts))}
        waiting += sorted((imported(tree, root, name) | packages) - modules)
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


def kit_files(kit):
    """The kit files that the decks and the build read: models, OSDI, cell netlists, LEF and Liberty."""
    found = [kit.spiceinit, kit.cell_spice, kit.lef, kit.liberty("typ")]
    for folder in (kit.models, kit.osdi):
        found += sorted(path for path in folder.rglob("*") if path.is_file())
    return found


def kit_digest(kit):
    """sha256 over the kit files the build reads, each named relative to the kit so that its place does not count."""
    hasher = hashlib.sha256()
    hash_files(hasher, [path.relative_to(kit.root) for path in kit_files(kit)], kit.root)
    return hasher.hexdigest()


def digest(entry, root=ROOT, kit=None):
    """The digest of an entry module's sources, and of the kit's files where the outputs read the kit."""
    own = digest_of(files(entry, root), root)
    if kit is None:
        return own
    return hashlib.sha256(f"{own}\0{kit_digest(kit)}".encode()).hexdigest()

