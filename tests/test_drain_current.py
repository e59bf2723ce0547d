import re
import shutil
from pathlib import Path

import pytest

from twinagebench import TwinageError, devices
from twinagebench.devices import DrainCurrents
from twinagebench.kit import KIT, Kit

CASES = Path(__file__).parent / "cases"
COMMAND = "python -m twinagebench drain-current-report"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return devices.drain_currents(runs=tmp_path_factory.mktemp("runs"))


def currents(fresh=200e-6, series=180e-6, delvto=180e-6):
    return DrainCurrents(fresh=fresh, series=series, delvto=delvto, shift=0.05)


def kit_with(tmp_path, wrapper_case=None, model_case=None):
    """A kit tree in tmp_path with the kit's .spiceinit and model files, some of them replaced by our cases."""
    kit = Kit()
    root = tmp_path / KIT
    models = root / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(kit.spiceinit, models.parent / ".spiceinit")
    for name, case in (("sg13g2_moslv_parm.lib", model_case), ("sg13g2_moslv_mod.lib", wrapper_case)):
        shutil.copy(CASES / case if case else kit.file(*devices.MODEL_FILES, name), models / name)
    return Kit(root=root)


# simulation

@pytest.mark.ngspice
def test_series_source_matches_delvto(measured):
    assert abs(measured.series - measured.delvto) <= devices.AGREEMENT * measured.delvto


@pytest.mark.ngspice
def test_both_weaken_the_device(measured):
    assert measured.series < (1 - devices.EFFECT) * measured.fresh
    assert measured.delvto < (1 - devices.EFFECT) * measured.fresh
    devices.check(measured)


@pytest.mark.ngspice
def test_alter_reaches_delvto(measured):
    assert measured.shift == pytest.approx(devices.SHIFT)


def test_deck_uses_product_injection():
    text = devices.deck(0.05)
    assert "VAGE_XP1 g_XP1 g DC 0.05" in text
    assert "alter @n.xdelvto.xp1.nsg13_lv_pmos[delvto] = 0.05" in text
    assert "set num_threads=1" in text
    assert ".temp 25" in text


# limits of the comparison

@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_agreement_just_past_limit_fails(ratio):
    with pytest.raises(TwinageError, match="series source"):
        devices.check(currents(series=180e-6 * ratio, delvto=180e-6))


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_agreement_just_inside_limit_passes(ratio):
    devices.check(currents(series=180e-6 * ratio, delvto=180e-6))


@pytest.mark.parametrize("name", ["series", "delvto"])
def test_effect_just_short_of_limit_fails(name):
    weak = {"series": 189.9e-6, "delvto": 189.9e-6, name: 190.1e-6}
    with pytest.raises(TwinageError, match=name):
        devices.check(currents(**weak))


def test_effect_just_past_limit_passes():
    devices.check(currents(series=189.9e-6, delvto=189.9e-6))


@pytest.mark.parametrize("name", ["series", "delvto"])
def test_stronger_device_fails(name):
    stronger = {"series": 180e-6, "delvto": 180e-6, name: 230e-6}
    with pytest.raises(TwinageError, match=name):
        devices.check(currents(**stronger))


# raw files

def test_reads_three_currents():
    read = devices.read_currents(CASES / "drain_currents.txt")
    assert read.fresh == pytest.approx(211.6955527936757e-6)
    assert read.series == pytest.approx(189.2443206656045e-6)
    assert read.delvto == pytest.approx(189.0382956731281e-6)
    assert read.shift == pytest.approx(0.05)


@pytest.mark.parametrize("case, name", [
    ("drain_missing_series.txt", r"i\(vseries\)"),
    ("drain_delvto_not_altered.txt", "delvto_altered"),
    ("drain_reversed_current.txt", r"i\(vfresh\)"),
    ("drain_garbled.txt", "drain_garbled.txt"),
    ("drain_absent.txt", "drain_absent.txt"),
])
def test_bad_raw_names_input(case, name):
    with pytest.raises(TwinageError, match=name):
        devices.read_currents(CASES / case)


def test_unexpected_shift_names_delvto():
    with pytest.raises(TwinageError, match="delvto_altered"):
        devices.read_currents(CASES / "drain_currents.txt", shift=0.04)


# kit facts and report

def test_wrapper_fixes_delvto_at_zero():
    facts = devices.wrapper()
    assert facts.level == 103.6
    assert facts.model_type == "psp103va"
    assert facts.instance_line.split()[:6] == ["Nsg13_lv_pmos", "d", "g", "s", "b", "sg13g2_lv_pmos_psp"]
    assert facts.delvto_line == "+ delvto=0"
    assert facts.wrapper_file == "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"


def test_copied_kit_files_pass(tmp_path):
    assert devices.wrapper(kit_with(tmp_path)) == devices.wrapper()


def test_wrapper_moving_delvto_fails(tmp_path):
    kit = kit_with(tmp_path, wrapper_case="drain_wrapper_moved_delvto.lib")
    with pytest.raises(TwinageError, match="sg13g2_moslv_mod.lib"):
        devices.wrapper(kit)


def test_model_card_without_level_fails(tmp_path):
    kit = kit_with(tmp_path, model_case="drain_model_no_level.lib")
    with pytest.raises(TwinageError, match="sg13g2_moslv_parm.lib.*level"):
        devices.wrapper(kit)


def test_missing_wrapper_file_fails(tmp_path):
    kit = kit_with(tmp_path)
    (kit.root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mod.lib").unlink()
    with pytest.raises(TwinageError, match="sg13g2_moslv_mod.lib"):
        devices.wrapper(kit)


def test_report_states_model_wrapper_and_currents(tmp_path):
    path = devices.write_report(tmp_path / "drain_current.md", COMMAND,
                                currents=devices.read_currents(CASES / "drain_currents.txt"))
    text = path.read_text()
    lines = text.splitlines()
    assert "Generated" in lines[0] and COMMAND in lines[0]
    assert "PSP 103.6" in text and "`delvto`" in text
    assert "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib" in text
    assert "+ delvto=0" in lines
    assert "alter" in text
    assert "| fresh | 211.70 |  |" in lines
    assert any(line.startswith("| series gate source") and "| 189.24 | -10.61% |" in line for line in lines)
    assert any(line.startswith("| `delvto`") and "| 189.04 | -10.70% |" in line for line in lines)
    assert "+0.11%" in text
    assert "visible in the netlist that is simulated for sign-off" in text
    assert not re.search(r"/(opt|tmp|work|root)/", text)


def test_report_refused_when_comparison_fails(tmp_path):
    path = tmp_path / "drain_current.md"
    with pytest.raises(TwinageError, match="series source"):
        devices.write_report(path, COMMAND, currents=currents(series=170e-6, delvto=180e-6))
    assert not path.exists()
