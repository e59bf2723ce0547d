import ast
import shutil
from pathlib import Path

import pytest

from twinagebench import build, paths, sources
from conftest import refused

ROOT = sources.ROOT


@pytest.fixture
def copy(tmp_path):
    """The package and every file a module declares it reads, copied into a project of its own."""
    shutil.copytree(ROOT / "twinagebench", tmp_path / "twinagebench", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("decks", "data", "synth", "sta"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "twinagebench.limits.toml", tmp_path / "signoff")
    return tmp_path


def append(path, text):
    path.write_text(path.read_text() + text)


# what each output is made from

def test_a_change_to_the_path_check_leaves_the_libraries_current(copy):
    before = build.library_digest(copy)
    paths_before = sources.digest(sources.PATHS_REPORT, copy)

    append(copy / "twinagebench" / "paths.py", "\n# one more comment line\n")

    assert build.library_digest(copy) == before
    assert sources.digest(sources.PATHS_REPORT, copy) != paths_before


def test_a_new_study_module_leaves_the_libraries_current(copy):
    before = build.library_digest(copy)

    (copy / "twinagebench" / "profiles.py").write_text("from . import arcs, nbti\n\nREADS = ()\n")

    assert build.library_digest(copy) == before


@pytest.mark.parametrize("changed", ["decks/edge.sp", "decks/capacitance.sp", "data/nbti.toml",
                                     "twinagebench/measure.py"])
def test_a_change_to_what_a_measurement_reads_makes_the_libraries_stale(copy, changed):
    before = build.library_digest(copy)

    append(copy / changed, "\n* one more comment line\n" if changed.endswith(".sp") else "\n# one more line\n")

    assert build.library_digest(copy) != before


def test_a_deck_template_of_the_path_check_leaves_the_libraries_current(copy):
    before = build.library_digest(copy)

    append(copy / "decks" / "pipeline.sp", "* one more comment line\n")

    assert build.library_digest(copy) == before


def test_the_library_is_made_from_the_modules_the_build_imports():
    found = sources.files(sources.LIBRARY)

    assert "twinagebench/characterise.py" in found
    assert "decks/edge.sp" in found
    assert "twinagebench/paths.py" not in found
    assert "twinagebench/cli.py" not in found


def test_an_import_inside_a_function_counts(copy):
    append(copy / "twinagebench" / "table.py", "\n\ndef later():\n    from . import paths\n    return paths\n")

    assert "twinagebench/paths.py" in sources.files(sources.LIBRARY, copy)


def test_the_paths_report_follows_the_timed_libraries(tmp_path):
    shutil.copy(ROOT / "liberty" / "twinagebench_typ_1p20V_25C.lib", tmp_path)
    before = paths.report_digest(tmp_path)

    append(tmp_path / "twinagebench_typ_1p20V_25C.lib", "/* one more comment */\n")

    assert paths.report_digest(tmp_path) != before


# every file a module reads is declared

def rendered_templates(tree):
    found = set()
    for node in ast.walk(tree):
        if (isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", None)) == "render"
                and node.args and isinstance(node.args[0], ast.Constant)):
            found.add(node.args[0].value)
    return found


@pytest.mark.parametrize("module", sorted(path.stem for path in (ROOT / "twinagebench").glob("*.py")))
def test_every_rendered_deck_template_is_declared(module):
    path = ROOT / "twinagebench" / f"{module}.py"
    tree = ast.parse(path.read_text())

    declared = sources.declared_reads(tree, path)

    for template in rendered_templates(tree):
        assert f"decks/{template}" in declared, f"{module} renders {template} but does not declare it in READS"


def test_every_deck_template_and_data_file_is_read_by_some_module():
    declared = set()
    for path in (ROOT / "twinagebench").glob("*.py"):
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
