import math
import shutil
from pathlib import Path

import pytest

from twinagebench import TwinageError, netlist
from twinagebench.kit import KIT, Kit
from conftest import resolved

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def cell(kit):
    return kit.subckt(CELL)


def pmos_shifts(subckt):
    devices = [device for device, _, kind in netlist.transistors(subckt) if kind == "pmos"]
    return {device: 0.001 * (number + 1) for number, device in enumerate(devices)}


def parse(text):
    """Header words, element lines by name and source lines of a written subcircuit."""
    lines = text.strip().splitlines()
    assert lines[-1] == ".ends"
    header = lines[0].split()
    elements = {line.split()[0]: line.split() for line in lines[1:-1]}
    sources = {name: words for name, words in elements.items() if name[0] in "Vv"}
    return header, elements, sources


def kit_with(tmp_path, case):
    """A kit tree in tmp_path whose cell library is one of our cases."""
    root = tmp_path / KIT
    library = root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / case, library)
    return Kit(root=root)


# sign and placement on the real cell

def test_every_pmos_and_only_pmos_gets_a_source(cell):
    shifts = pmos_shifts(cell)
    header, elements, sources = parse(netlist.aged_text(cell, shifts))
    gates = {device: gate for device, gate, _ in netlist.transistors(cell)}

    assert len(shifts) == 17
    assert set(sources) == {f"VAGE_{device}" for device in shifts}
    for device, shift in shifts.items():
        source = sources[f"VAGE_{device}"]
        plus, minus, kind, value = source[1:]
        assert elements[device][2] == plus
        assert plus == f"{gates[device]}_{device}"
        assert minus == gates[device]
        assert kind == "DC"
        assert math.isclose(float(value), shift)
    for device, gate, kind in netlist.transistors(cell):
        if kind == "nmos":
            assert elements[device][2] == gate


def test_other_lines_are_the_kit_lines(cell):
    _, elements, _ = parse(netlist.aged_text(cell, pmos_shifts(cell)))
    for line in cell.body:
        words = line.split()
        aged = elements[words[0]]
        assert aged[:2] + aged[3:] == words[:2] + words[3:]


def test_plan_example_line(cell):
    _, elements, sources = parse(netlist.aged_text(cell, {**pmos_shifts(cell), "XP4": 0.0412}))
    assert " ".join(elements["XP4"][:6]) == "XP4 Db clkpos_XP4 net6 VDD sg13_lv_pmos"
    assert " ".join(sources["VAGE_XP4"]) == "VAGE_XP4 clkpos_XP4 clkpos DC 0.0412"


def test_nmos_offset_is_negative(cell):
    _, elements, sources = parse(netlist.gate_sources(cell, {"XN2": 0.01, "XP2": 0.02}))
    assert elements["XN2"][2] == "CLK_XN2"
    assert " ".join(sources["VAGE_XN2"]) == "VAGE_XN2 CLK_XN2 CLK DC -0.01"
    assert " ".join(sources["VAGE_XP2"]) == "VAGE_XP2 CLK_XP2 CLK DC 0.02"
    assert len(sources) == 2


def test_negative_offset_on_nmos_raises_its_gate(cell):
    _, _, sources = parse(netlist.gate_sources(cell, {"XN2": -0.01}))
    assert float(sources["VAGE_XN2"][4]) == pytest.approx(0.01)


# names and ports

def test_new_names_do_not_collide_on_real_cell(cell):
    text = netlist.aged_text(cell, pmos_shifts(cell))
    _, _, sources = parse(text)
    existing = {name.lower() for name in netlist.nets(cell)} | {device.lower() for device in cell.devices()}
    new = [name.lower() for name in sources] + [words[1].lower() for words in sources.values()]
    assert len(set(new)) == len(new)
    assert not set(new) & existing


def test_taken_names_are_made_unique(tmp_path):
    case = kit_with(tmp_path, "netlist_taken_names.sp").subckt("netlist_taken_names")
    shifts = {"XP1": 0.03, "XP2": 0.03, "XP3": 0.03, "XP4": 0.03}
    header, elements, sources = parse(netlist.aged_text(case, shifts))

    existing = {name.lower() for name in netlist.nets(case)} | {device.lower() for device in case.devices()}
    assert {"a_xp1", "a_xp1_age", "vage_xp1"} <= existing
    assert elements["XP1"][2] == "A_XP1_age_age"
    assert " ".join(sources["VAGE_XP1_age"]) == "VAGE_XP1_age A_XP1_age_age A DC 0.03"
    new = [name.lower() for name in sources] + [words[1].lower() for words in sources.values()]
    assert len(set(new)) == len(new) == 8
    assert not set(new) & existing


def test_port_list_and_order_are_the_kit_ones(kit, cell):
    kit_header = next(line.split() for line in kit.cell_spice.read_text().splitlines()
                      if line.split()[:2] == [".subckt", CELL])
    header, _, _ = parse(netlist.aged_text(cell, pmos_shifts(cell)))
    assert header == kit_header
    assert header[2:] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_write_places_cell_under_corner(cell, tmp_path):
    aged = netlist.write(resolved(CELL), "aged10y", pmos_shifts(cell), folder=tmp_path)
    fresh = netlist.write(resolved(CELL), "typ", folder=tmp_path)
    assert aged == tmp_path / "aged10y" / f"{CELL}.sp"
    assert aged.read_text() == netlist.aged_text(cell, pmos_shifts(cell))
    assert fresh.read_text() == cell.text


# refused inputs

def test_missing_shift_names_device(cell):
    shifts = pmos_shifts(cell)
    del shifts["XP9"]
    with pytest.raises(TwinageError, match=r"\bXP9\b"):
        netlist.aged_text(cell, shifts)


def test_shift_on_unknown_device_names_it(cell):
    with pytest.raises(TwinageError, match=r"\bXP99\b"):
        netlist.aged_text(cell, {**pmos_shifts(cell), "XP99": 0.01})


def test_shift_on_nmos_names_it(cell):
    with pytest.raises(TwinageError, match=r"\bXN2\b"):
        netlist.aged_text(cell, {**pmos_shifts(cell), "XN2": 0.01})


def test_zero_shift_is_accepted(cell):
    _, _, sources = parse(netlist.aged_text(cell, {**pmos_shifts(cell), "XP4": 0.0}))
    assert float(sources["VAGE_XP4"][4]) == 0.0


def test_negative_shift_names_device(cell):
    with pytest.raises(TwinageError, match=r"\bXP4\b"):
        netlist.aged_text(cell, {**pmos_shifts(cell), "XP4": -1e-9})


@pytest.mark.parametrize("value", ["0.04", None, True, math.nan, math.inf])
def test_non_numeric_shift_names_device(cell, value):
    with pytest.raises(TwinageError, match=r"\bXP4\b"):
        netlist.aged_text(cell, {**pmos_shifts(cell), "XP4": value})


@pytest.mark.parametrize("value", ["-0.01", math.nan])
def test_non_numeric_offset_names_device(cell, value):
    with pytest.raises(TwinageError, match=r"\bXN2\b"):
        netlist.gate_sources(cell, {"XN2": value})


def test_wrong_kit_names_it(tmp_path):
    with pytest.raises(TwinageError, match="nokit"):
        Kit(root=tmp_path / "nokit")
