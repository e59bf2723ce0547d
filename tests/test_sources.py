import ast
import shutil
from pathlib import Path

import pytest

from twinagebench import build, sources
from twinagebench.paths.comparison import report_digest
from conftest import refused

ROOT = sources.ROOT
PATH_CHECK = sorted(path.name for path in (ROOT / "twinagebench" / "paths").glob("*.py"))
MODULES = sorted((ROOT / "twinagebench").rglob("*.py"))


@pytest.fixture
def copy(tmp_path):
    """The package and every file a module declares it reads, copied into a project of its own."""
    shutil.copytree(ROOT / "twinagebench", tmp_path / "twinagebench", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("decks", "data", "synth", "sta"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "twinagebench.limits.toml", tmp_path / "signoff")
    (tmp_path / "liberty").mkdir()
    shutil.copy(ROOT / "liberty" / "stress.csv", tmp_path / "liberty")
    return tmp_path


def append(path, text):
    path.write_text(path.read_text() + text)


# what each output is made from

@pytest.mark.parametrize("module", PATH_CHECK)
def test_a_change_to_the_path_check_leaves_the_libraries_current(copy, module):
    before = build.library_digest(copy)
    paths_before = sources.digest(sources.PATHS_REPORT, copy)

    append(copy / "twinagebench" / "paths" / module, "\n# one more comment line\n")

    assert build.library_digest(copy) == before
    assert sources.digest(sources.PATHS_REPORT, copy) != paths_before


def test_a_new_study_module_leaves_the_libraries_current(copy):
    before = build.library_digest(copy)

    (copy / "twinagebench" / "sizing.py").write_text("from . import arcs, nbti, profiles\n\nREADS = ()\n")

    assert build.library_digest(copy) == before


@pytest.mark.parametrize("changed", ["decks/edge.sp", "decks/capacitance.sp", "liberty/stress.csv",
                                     "twinagebench/measure.py"])
def test_a_change_to_what_a_measurement_reads_makes_the_libraries_stale(copy, changed):
    before = build.library_digest(copy)

    append(copy / changed, "\n* one more comment line\n" if changed.endswith(".sp") else "\n# one more line\n")

    assert build.library_digest(copy) != before


# The libraries follow the stress table itself, so a new stress file goes stale first and the libraries after it.
@pytest.mark.parametrize("changed", ["data/nbti.toml", "data/profiles.toml", "decks/profile.sp",
                                     "twinagebench/profiles.py"])
def test_a_change_to_the_stress_measurement_makes_the_stress_table_stale(copy, changed):
    before = build.library_digest(copy)
    stress_before = sources.digest(sources.STRESS_TABLE, copy)

    append(copy / changed, "\n* one more comment line\n" if changed.endswith(".sp") else "\n# one more line\n")

    assert sources.digest(sources.STRESS_TABLE, copy) != stress_before
    assert build.library_digest(copy) == before


def test_a_deck_template_of_the_path_check_leaves_the_libraries_current(copy):
    before = build.library_digest(copy)

    append(copy / "decks" / "pipeline.sp", "* one more comment line\n")

    assert build.library_digest(copy) == before


def test_the_library_is_made_from_the_modules_the_build_imports():
    found = sources.files(sources.LIBRARY)

    assert "twinagebench/characterise.py" in found
    assert "decks/edge.sp" in found
    assert not [name for name in found if name.startswith("twinagebench/paths/")]
    assert "twinagebench/cli.py" not in found


def test_the_paths_report_is_made_from_every_module_of_the_path_check():
    found = sources.files(sources.PATHS_REPORT)

    assert [name for name in found if name.startswith("twinagebench/paths/")] == [
        f"twinagebench/paths/{module}" for module in PATH_CHECK]
    assert {"decks/pipeline.sp", "synth/map.tcl", "sta/paths.tcl", "twinagebench/characterise.py"} <= set(found)


def test_an_import_inside_a_function_counts(copy):
    append(copy / "twinagebench" / "table.py", "\n\ndef later():\n    from . import paths\n    return paths\n")

    found = sources.files(sources.LIBRARY, copy)

    assert "twinagebench/paths/__init__.py" in found
    assert "twinagebench/paths/timing.py" in found


def test_the_paths_report_follows_the_timed_libraries(tmp_path):
    shutil.copy(ROOT / "liberty" / "twinagebench_typ_1p20V_25C.lib", tmp_path)
    before = report_digest(tmp_path)

    append(tmp_path / "twinagebench_typ_1p20V_25C.lib", "/* one more comment */\n")

    assert report_digest(tmp_path) != before


# modules of a subpackage

def project(root, modules):
    """A package of its own in root, holding each module's text under its file name inside the package."""
    for name, text in {"__init__.py": "class TwinageError(Exception):\n    pass\n", **modules}.items():
        path = root / "twinagebench" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_a_subpackage_follows_relative_imports_of_its_siblings(tmp_path):
    project(tmp_path, {
        "study/__init__.py": "from .first import run\n",
        "study/first.py": "from . import second\n\n\ndef run():\n    from .third import later\n    return later\n",
        "study/second.py": "READS = ('decks/second.sp',)\n",
        "study/third.py": "later = 1\n",
        "study/unused.py": "",
    })
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks" / "second.sp").write_text("* second\n")
    closure = ["decks/second.sp", "twinagebench/__init__.py", "twinagebench/study/__init__.py",
               "twinagebench/study/first.py", "twinagebench/study/second.py", "twinagebench/study/third.py"]

    assert sources.files("study", tmp_path) == closure
    assert sources.files("study.third", tmp_path) == closure


def test_a_subpackage_module_follows_imports_of_the_parent_package(tmp_path):
    project(tmp_path, {
        "arcs.py": "from . import table\n",
        "table.py": "",
        "kit.py": "",
        "spice.py": "",
        "study/__init__.py": "from .. import TwinageError, arcs\nfrom ..kit import Kit\n",
        "study/first.py": "import twinagebench.spice\n",
    })

    assert sources.files("study", tmp_path) == [
        "twinagebench/__init__.py", "twinagebench/arcs.py", "twinagebench/kit.py", "twinagebench/study/__init__.py",
        "twinagebench/table.py"]
    assert "twinagebench/spice.py" in sources.files("study.first", tmp_path)


def test_a_flat_module_that_imports_a_subpackage_module_counts_the_package(tmp_path):
    project(tmp_path, {
        "build.py": "from .study.first import run\n",
        "study/__init__.py": "",
        "study/first.py": "run = 1\n",
        "study/second.py": "",
    })

    assert sources.files("build", tmp_path) == [
        "twinagebench/__init__.py", "twinagebench/build.py", "twinagebench/study/__init__.py",
        "twinagebench/study/first.py"]


# every file a module reads is declared

def rendered_templates(tree):
    found = set()
    for node in ast.walk(tree):
        if (isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", None)) == "render"
                and node.args and isinstance(node.args[0], ast.Constant)):
            found.add(node.args[0].value)
    return found


@pytest.mark.parametrize("path", MODULES, ids=lambda path: path.relative_to(ROOT / "twinagebench").as_posix())
def test_every_rendered_deck_template_is_declared(path):
    module = path.relative_to(ROOT / "twinagebench").as_posix()
    tree = ast.parse(path.read_text())

    declared = sources.declared_reads(tree, path)

    for template in rendered_templates(tree):
        assert f"decks/{template}" in declared, f"{module} renders {template} but does not declare it in READS"


def test_every_deck_template_and_data_file_is_read_by_some_module():
    declared = set()
    for path in MODULES:
        declared.update(sources.declared_reads(ast.parse(path.read_text()), path))

    for folder in ("decks", "data"):
        for path in (ROOT / folder).iterdir():
            assert f"{folder}/{path.name}" in declared, f"no module declares {folder}/{path.name}"


# refusals

def test_a_declared_file_that_is_missing_is_refused(copy):
    (copy / "decks" / "edge.sp").unlink()

    refused(lambda: sources.files(sources.LIBRARY, copy), "characterise", "decks/edge.sp", "missing")


def test_reads_that_are_not_a_tuple_of_paths_are_refused(copy):
    append(copy / "twinagebench" / "table.py", "\nREADS = ('decks/edge.sp', 3)\n")

    refused(lambda: sources.files(sources.LIBRARY, copy), "table.py", "READS")


def test_reads_that_are_not_a_literal_are_refused(copy):
    append(copy / "twinagebench" / "table.py", "\nREADS = tuple(['decks/edge.sp'])\n")

    refused(lambda: sources.files(sources.LIBRARY, copy), "table.py", "READS", "literal")


def test_a_module_that_cannot_be_parsed_is_refused(copy):
    append(copy / "twinagebench" / "table.py", "\ndef broken(:\n")

    refused(lambda: sources.files(sources.LIBRARY, copy), "table", "parsed")


def test_a_missing_module_is_refused(tmp_path):
    (tmp_path / "twinagebench").mkdir()

    refused(lambda: sources.files(sources.LIBRARY, tmp_path), "module build", "cannot be read")


def test_a_subpackage_module_that_cannot_be_parsed_is_refused(tmp_path):
    project(tmp_path, {"study/__init__.py": "from . import first\n", "study/first.py": "def broken(:\n"})

    refused(lambda: sources.files("study", tmp_path), "module study.first", "parsed")


def test_a_relative_import_of_a_missing_module_is_refused(tmp_path):
    project(tmp_path, {"study/__init__.py": "from .absent import run\n"})

    refused(lambda: sources.files("study", tmp_path), "module study", "imports study.absent", "missing")


def test_a_subpackage_without_its_init_is_refused(tmp_path):
    project(tmp_path, {"study/first.py": ""})

    refused(lambda: sources.files("study.first", tmp_path), "module study", "cannot be read")


def test_a_relative_import_beyond_the_package_is_refused(tmp_path):
    project(tmp_path, {"study/__init__.py": "from ... import arcs\n"})

    refused(lambda: sources.files("study", tmp_path), "module study", "beyond")


def test_digest_follows_content_and_name(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n")
    (tmp_path / "b.sp").write_text("* a\n")

    first = sources.digest_of(["a.sp"], tmp_path)

    assert sources.digest_of(["b.sp"], tmp_path) != first
    (tmp_path / "a.sp").write_text("* b\n")
    assert sources.digest_of(["a.sp"], tmp_path) != first


def test_digest_of_a_missing_file_is_refused(tmp_path):
    refused(lambda: sources.digest_of(["absent.sp"], tmp_path), "absent.sp", "cannot be read")


def test_files_are_relative_to_the_project(copy):
    found = sources.files(sources.LIBRARY, copy)

    assert found == sources.files(sources.LIBRARY)
    assert all(not Path(name).is_absolute() for name in found)
