import shutil
from pathlib import Path

import pytest

from twinagebench.kit import KIT, Kit
from conftest import refused

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_2"
CLOCK_GATE = "sg13g2_slgcp_1"


def kit_files(kit):
    """Where the reader looks for each file, relative to the kit folder."""
    return {
        "liberty": kit.liberty("typ").relative_to(kit.root),
        "lef": kit.lef.relative_to(kit.root),
        "spice": kit.cell_spice.relative_to(kit.root),
        "spiceinit": kit.spiceinit.relative_to(kit.root),
    }


def kit_tree(tmp_path, **sources):
    """A kit folder in tmp_path holding only the files given, each copied from a path."""
    places = kit_files(Kit())
    root = tmp_path / KIT
    root.mkdir()
    for key, source in sources.items():
        target = root / places[key]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return Kit(root=root)


# the kit's own files

def test_typ_header_thresholds_and_units(kit):
    header = kit.header("typ")

    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert header[name] == 50
    for edge in ("rise", "fall"):
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80
    assert header["slew_derate_from_library"] == 1
    assert header.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance_scale == pytest.approx(1e-12, rel=1e-12)


def test_clock_to_q_uses_its_own_load_index(kit):
    found = kit.cell_index(CELL, "Q", "CLK", "rising_edge")

    assert found.template == "TIMING_DELAY_7x7ds1"
    assert len(found.index_1) == 7 and len(found.index_2) == 7
    assert found.index_2[-1] == pytest.approx(0.6)

    # the template's own load axis stops at 0.3 pF, so the cell's index was read
    template = kit.header("typ").templates[found.template]
    assert template.index_2[-1] == pytest.approx(0.3)


def test_timing_group_without_type_is_combinational(kit):
    (cell,) = kit._parse("typ", [CLOCK_GATE]).get_groups("cell")
    (gated,) = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "GCLK"]
    (timing,) = gated.get_groups("timing")
    assert timing.get_attribute("timing_type") is None

    found = kit.cell_index(CLOCK_GATE, "GCLK", "CLK", "combinational")

    assert found.template == "TIMING_DELAY_7x7ds1"
    assert len(found.index_1) == 7
    assert found.index_2[-1] == pytest.approx(0.3)


@pytest.mark.parametrize("pin, timing_type", [
    ("GCLK", "rising_edge"),
    ("GCLK", "falling_edge"),
    # GATE's groups from CLK are setup and hold checks, which are no combinational arc
    ("GATE", "combinational"),
])
def test_other_timing_type_on_the_clock_gate_is_refused(kit, pin, timing_type):
    refused(lambda: kit.cell_index(CLOCK_GATE, pin, "CLK", timing_type),
            CLOCK_GATE, f"no {timing_type} arc from CLK to {pin}")


def test_kit_arc_without_delay_table_is_refused(kit):
    refused(lambda: kit.cell_index(CLOCK_GATE, "CLK", "CLK", "min_pulse_width"),
            CLOCK_GATE, "min_pulse_width arc from CLK to CLK has no delay table")


def test_output_index_of_q_n(kit):
    found = kit.output_index(CELL, "Q_N")

    assert found.template == "TIMING_DELAY_7x7ds1"
    assert found.index_2[-1] == pytest.approx(0.6)


def test_area_from_lef(kit):
    assert kit.area(CELL) == pytest.approx(54.432)


def test_subckt_keeps_port_order(kit):
    lines = kit.cell_spice.read_text().splitlines()
    declaration = next(line for line in lines if line.split()[:2] == [".subckt", CELL])

    subckt = kit.subckt(CELL)

    assert subckt.ports == declaration.split()[2:]
    assert subckt.ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert subckt.text.splitlines()[0] == declaration
    assert subckt.text.endswith(".ends\n")
    assert subckt.devices()


# missing kit

@pytest.mark.parametrize("call, name", [
    (lambda kit: kit.header("typ"), "sg13g2_stdcell_typ_1p20V_25C.lib"),
    (lambda kit: kit.subckt(CELL), "sg13g2_stdcell.spice"),
    (lambda kit: kit.area(CELL), "sg13g2_stdcell.lef"),
    (lambda kit: kit.spiceinit, ".spiceinit"),
    (lambda kit: kit.models, "cornerMOSlv.lib"),
])
def test_missing_kit_file_is_named(tmp_path, call, name):
    kit = kit_tree(tmp_path)

    refused(lambda: call(kit), tmp_path, name, "missing")


def test_kit_without_lef_still_reads_the_rest(tmp_path, kit):
    partial = kit_tree(tmp_path, liberty=kit.liberty("typ"), spice=kit.cell_spice)

    assert partial.subckt(CELL).ports == kit.subckt(CELL).ports
    assert partial.header("typ")["slew_derate_from_library"] == 1
    refused(lambda: partial.area(CELL), tmp_path, "sg13g2_stdcell.lef")


def test_wrong_kit_name(tmp_path):
    refused(lambda: Kit(root=tmp_path / "nokit"), "nokit", KIT)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    refused(Kit, "PDK_ROOT")


def test_pdk_root_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    refused(lambda: Kit().cell_spice, tmp_path / KIT, "missing")


def test_unknown_corner(kit):
    refused(lambda: kit.liberty("slow"), "slow")


# Liberty header cases

def test_header_case_is_read_as_written(tmp_path):
    header = kit_tree(tmp_path, liberty=CASES / "kit_header.lib").header("typ")

    assert header["input_threshold_pct_rise"] == 55
    assert header["input_threshold_pct_fall"] == 45
    assert header["output_threshold_pct_rise"] == 60
    assert header["output_threshold_pct_fall"] == 40
    assert (header["slew_lower_threshold_pct_rise"], header["slew_upper_threshold_pct_rise"]) == (30, 70)
    assert (header["slew_lower_threshold_pct_fall"], header["slew_upper_threshold_pct_fall"]) == (10, 90)
    assert header["slew_derate_from_library"] == 0.5
    assert header.time_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.capacitance_scale == pytest.approx(1e-15, rel=1e-12)
    template = header.templates["case_delay_2x2"]
    assert (template.index_1, template.index_2) == ([5, 50], [1, 20])


@pytest.mark.parametrize("case, words", [
    ("kit_garbled_header.lib", ["cannot be read"]),
    ("kit_no_slew_derate.lib", ["slew_derate_from_library", "missing"]),
    ("kit_empty_slew_derate.lib", ["slew_derate_from_library", "not a number"]),
    ("kit_zero_slew_derate.lib", ["slew_derate_from_library", "not positive"]),
    ("kit_slew_reversed.lib", ["slew thresholds 70.0 and 30.0 of rise"]),
    ("kit_slew_equal.lib", ["slew thresholds 10.0 and 10.0 of fall"]),
    ("kit_input_threshold_100.lib", ["input_threshold_pct_rise", "100"]),
    ("kit_capacitance_unit_nf.lib", ["capacitive_load_unit", "nf"]),
])
def test_bad_header_is_refused_with_its_file(tmp_path, case, words):
    kit = kit_tree(tmp_path, liberty=CASES / case)

    refused(lambda: kit.header("typ"), kit.liberty("typ"), *words)


# unknown cells and pins

@pytest.mark.parametrize("call, name", [
    (lambda kit, cell: kit.subckt(cell), "sg13g2_stdcell.spice"),
    (lambda kit, cell: kit.cell_index(cell, "Q", "CLK", "rising_edge"), "sg13g2_stdcell_typ_1p20V_25C.lib"),
    (lambda kit, cell: kit.output_index(cell, "Q"), "sg13g2_stdcell_typ_1p20V_25C.lib"),
    (lambda kit, cell: kit.area(cell), "sg13g2_stdcell.lef"),
])
@pytest.mark.parametrize("cell", ["sg13g2_nocell", "sg13g2_dfrbp"])
def test_unknown_cell_is_refused(kit, call, name, cell):
    # sg13g2_dfrbp is the start of real cell names, which must not be taken for it
    message = refused(lambda: call(kit, cell), f"cell {cell} ", name)

    assert f"{cell}_" not in message


def test_unknown_arc_and_pin(kit):
    refused(lambda: kit.cell_index(CELL, "Q", "D", "rising_edge"), CELL, "D", "Q")
    refused(lambda: kit.output_index(CELL, "GCLK"), CELL, "GCLK")


def test_cell_without_size(tmp_path):
    kit = kit_tree(tmp_path, lef=CASES / "kit_no_size.lef")

    refused(lambda: kit.area("case_cell"), "case_cell", "SIZE", kit.lef)
    assert kit.area("case_sized") == pytest.approx(10.0)
