import shutil
from pathlib import Path

import pytest

from twinagebench import TwinageError, cells, netlist, pool, sources, store
from twinagebench.kit import Kit
from twinagebench.spice import Job
from twinagebench.corners import built_corners

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models", "libs.tech/ngspice/osdi",
          "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
          "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
NGSPICE = shutil.which("ngspice")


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


def key_of(kit, folder):
    cell = cells.resolve("sg13g2_dlhrq_1", kit)
    path = netlist.write(cell, "typ", None, folder=folder)
    job = Job("case", ".include sg13g2_dlhrq_1.sp\n", [], [path])
    return store.key(job, "0" * 64, kit)


def test_an_unchanged_copy_of_the_kit_reads_and_runs_as_the_kit(copied, kit, tmp_path):
    assert sources.reading_digest("delay", kit=Kit(copied)) == sources.reading_digest("delay", kit=kit)
    assert pool.setup_digest(Kit(copied), NGSPICE) == pool.setup_digest(kit, NGSPICE)
    assert key_of(Kit(copied), tmp_path / "copied") == key_of(kit, tmp_path / "installed")


def test_a_changed_model_line_changes_the_simulator_setup(copied, kit):
    edited(copied / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib", "toxovdo       =  2e-09",
           "toxovdo       =  2.1e-09")

    assert pool.setup_digest(Kit(copied), NGSPICE) != pool.setup_digest(kit, NGSPICE)
    assert sources.reading_digest("delay", kit=Kit(copied)) == sources.reading_digest("delay", kit=kit)


def test_a_changed_cell_netlist_changes_the_key_of_its_decks(copied, kit, tmp_path):
    path = copied / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = path.read_text()
    start = text.index(".subckt sg13g2_dlhrq_1")
    width = text.index("w=", start)
    path.write_text(text[:width] + "w=1" + text[width + 2:])

    assert key_of(Kit(copied), tmp_path / "copied") != key_of(kit, tmp_path / "installed")


@pytest.mark.parametrize("relative, old, new", [
    ("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "SIZE", "SIZE  "),
    ("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib", "slew_derate_from_library",
     "slew_derate_from_library "),
])
def test_a_changed_kit_header_or_lef_changes_the_reading_digest(copied, kit, relative, old, new):
    edited(copied / relative, old, new)

    assert sources.reading_digest("delay", kit=Kit(copied)) != sources.reading_digest("delay", kit=kit)
    assert sources.reading_digest("nbti", kit=Kit(copied)) == sources.reading_digest("nbti", kit=kit)


def test_a_kit_without_its_lef_cannot_be_read(copied):
    (copied / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").unlink()

    with pytest.raises(TwinageError, match="sg13g2_stdcell.lef"):
        sources.reading_digest("delay", kit=Kit(copied))


def test_the_corners_built_are_those_of_the_tt_process():
    assert list(built_corners()) == ["typ", "aged10y"]
