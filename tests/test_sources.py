import ast
import shutil
from pathlib import Path

import pytest

from twinagebench import sources
from conftest import refused

ROOT = sources.ROOT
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


# what each kind of file is read by

def test_every_listed_reading_module_exists():
    for kind, modules in sources.READING.items():
        found = sources.reading_files(kind)
        for name in modules:
            assert f"twinagebench/{name.replace('.', '/')}" in " ".join(found), f"{kind}: {name}"


def test_the_delay_tables_are_read_by_no_constraint_or_study_code():
    found = sources.reading_files("delay")

    assert "twinagebench/characterise.py" in found and "twinagebench/raw.py" in found
    assert not [name for name in found if name.startswith(("twinagebench/constraints/", "twinagebench/methods/",
                                                             "twinagebench/spread/", "twinagebench/paths/"))]


def test_the_constraint_code_reads_no_delay_table():
    found = sources.reading_files("constraints")

    assert "twinagebench/constraints/bisection.py" in found
    assert "twinagebench/characterise.py" not in found and "twinagebench/measure.py" not in found

    # the interval centres of constraint tables are held to the bound that refinement.py gives once
    assert "twinagebench/refinement.py" in found


def test_a_data_file_of_a_reading_module_is_covered():
    assert "data/nbti.toml" in sources.reading_files("nbti")
    assert {"data/nbti.toml", "data/profiles.toml"} <= set(sources.reading_files("stress"))
    assert "data/variation.toml" in sources.reading_files("spread")
    assert {"synth/map.tcl", "sta/paths.tcl"} <= set(sources.reading_files("paths"))


def test_a_generated_data_file_is_read_without_its_comment_lines(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# runs digest: 1\na,b\n1,2\n")
    first = sources.rows_digest(path)

    path.write_text("# runs digest: 2\na,b\n1,2\n")
    assert sources.rows_digest(path) == first
    path.write_text("# runs digest: 2\na,b\n1,3\n")
    assert sources.rows_digest(path) != first


def test_the_kit_files_read_are_the_typical_header_and_the_lef(kit):
    names = [name for name, _ in sources.reading_parts("delay", kit=kit) if name.startswith("kit ")]

    assert len(names) == 2 and any(name.endswith(".lef") for name in names)
    assert any("typ_1p20V_25C" in name for name in names)


def test_an_unknown_kind_is_refused():
    refused(lambda: sources.reading_files("nokit"), "nokit")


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
    (copy / "data" / "nbti.toml").unlink()

    refused(lambda: sources.reading_files("nbti", copy), "nbti", "data/nbti.toml", "missing")


def test_reads_that_are_not_a_tuple_of_paths_are_refused(copy):
    append(copy / "twinagebench" / "table.py", "\nREADS = ('data/nbti.toml', 3)\n")

    refused(lambda: sources.reading_files("delay", copy), "table.py", "READS")


def test_reads_that_are_not_a_literal_are_refused(copy):
    append(copy / "twinagebench" / "table.py", "\nREADS = tuple(['data/nbti.toml'])\n")

    refused(lambda: sources.reading_files("delay", copy), "table.py", "READS", "literal")


def test_a_module_that_cannot_be_parsed_is_refused(copy):
    append(copy / "twinagebench" / "table.py", "\ndef broken(:\n")

    refused(lambda: sources.reading_files("delay", copy), "table", "parsed")


def test_a_missing_module_is_refused(tmp_path):
    (tmp_path / "twinagebench").mkdir()

    refused(lambda: sources.reading_files("nbti", tmp_path), "module nbti", "cannot be read")


def test_a_reading_digest_follows_a_module_and_no_unlisted_one(copy, kit):
    before = sources.reading_digest("nbti", copy, kit)

    append(copy / "twinagebench" / "arcs.py", "\n# one more comment line\n")
    assert sources.reading_digest("nbti", copy, kit) == before
    append(copy / "twinagebench" / "nbti.py", "\n# one more comment line\n")
    assert sources.reading_digest("nbti", copy, kit) != before


def test_files_are_relative_to_the_project(copy):
    found = sources.reading_files("delay", copy)

    assert found == sources.reading_files("delay")
    assert all(not Path(name).is_absolute() for name in found)
