import shutil
from pathlib import Path

import pytest

from twinagebench import TwinageError, build, liberty, sources
from twinagebench.paths import comparison
from twinagebench.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
FRAGMENT = ROOT / "liberty" / "cells" / "typ" / "sg13g2_dlhrq_1.lib"
COPIED = ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models", "libs.tech/ngspice/osdi",
          "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
          "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture
def copied(tmp_path, kit):
    """A copy of the kit files that the build reads, in a folder of the kit's own name."""
    root = tmp_path / kit.name
    for relative in COPIED:
        source, target = kit.root / relative, root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return root


def edited(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_an_unchanged_copy_of_the_kit_leaves_the_committed_fragments_current(copied):
    assert build.library_digest(kit=Kit(copied)) == liberty.file_digest(FRAGMENT)


def test_a_changed_model_line_makes_the_committed_fragments_stale(copied):
    edited(copied / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib", "toxovdo       =  2e-09",
           "toxovdo       =  2.1e-09")

    assert build.library_digest(kit=Kit(copied)) != liberty.file_digest(FRAGMENT)


def test_a_changed_cell_netlist_makes_the_committed_fragments_stale(copied):
    edited(copied / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", "w=420.00n", "w=430.00n")

    assert build.library_digest(kit=Kit(copied)) != liberty.file_digest(FRAGMENT)


def test_the_kit_digest_ignores_where_the_kit_is_installed(copied, kit):
    assert sources.kit_digest(Kit(copied)) == sources.kit_digest(kit)


def test_a_kit_without_its_cell_netlists_cannot_be_digested(copied):
    (copied / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").unlink()

    with pytest.raises(TwinageError, match="sg13g2_stdcell.spice"):
        sources.kit_digest(Kit(copied))


def test_a_changed_model_line_makes_the_paths_report_stale(copied):
    report = ROOT / "reports" / "paths.md"
    assert comparison.report_digest(ROOT / "liberty", kit=Kit(copied)) == liberty.file_digest(report)

    edited(copied / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib", "toxovdo       =  2e-09",
           "toxovdo       =  2.1e-09")

    assert comparison.report_digest(ROOT / "liberty", kit=Kit(copied)) != liberty.file_digest(report)
