import json
from dataclasses import replace
from pathlib import Path

import pytest

from twinagebench import arcs, build, cells, netlist
from conftest import refused

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_2"
INVERTER = "sg13g2_inv_1"
ONE_CELL = CASES / "grids_one_cell.json"


def test_a_known_cell_gives_its_ports_transistors_and_grids(kit):
    cell = cells.resolve(CELL, kit, ONE_CELL)

    assert cell.name == CELL and cell.entry is arcs.cell(CELL)
    assert cell.ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cell.transistors == tuple(netlist.transistors(kit.subckt(CELL)))
    assert {kind for _, _, kind in cell.transistors} == {"pmos", "nmos"}
    assert cell.kit_grids == {"Q": kit.cell_index(CELL, "Q", "CLK", "rising_edge"),
                              "Q_N": kit.cell_index(CELL, "Q_N", "CLK", "rising_edge")}
    assert cell.committed_grid() == json.loads(ONE_CELL.read_text())["cells"][CELL]


def test_a_release_takes_the_kit_grid_of_its_output(kit):
    cell = cells.resolve("sg13g2_dllrq_1", kit)

    assert [arc.name for arc in cell.entry.arcs if arc.release] == ["RESET_B_release_to_Q"]
    assert cell.kit_grids == {"Q": kit.output_index("sg13g2_dllrq_1", "Q")}


def test_an_unknown_cell_is_refused_with_the_known_ones(kit):
    message = refused(lambda: cells.resolve("sg13g2_nocell_1", kit), "unknown cell sg13g2_nocell_1")

    for name in (*arcs.LIBRARY_CELLS, *arcs.HELPER_CELLS):
        assert name in message


@pytest.mark.parametrize("grids, words", [
    (ONE_CELL, [ONE_CELL, f"has no grid for {INVERTER}"]),
    (None, ["is missing", f"{INVERTER} has no committed grid"]),
], ids=["no entry", "no file"])
def test_a_cell_without_a_committed_grid_resolves_with_none(kit, tmp_path, grids, words):
    cell = cells.resolve(INVERTER, kit, grids or tmp_path / "grids.json")

    assert cell.committed is None
    assert cell.kit_grids == {"Y": kit.cell_index(INVERTER, "Y", "A", "combinational")}
    refused(cell.committed_grid, *words)


def test_the_sample_of_a_cell_without_a_committed_grid_fails_before_any_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "GRIDS", ONE_CELL)
    monkeypatch.setattr(build.characterise, "characterise", None)

    refused(lambda: build.sample(cells={INVERTER: None}, folder=tmp_path / "liberty"), ONE_CELL,
            f"has no grid for {INVERTER}")


@pytest.mark.parametrize("case, words", [
    ("grids_garbled.json", ["cannot be read"]),
    ("grids_without_indexes.json", [f"the grid of {CELL}", "lacks"]),
])
def test_a_garbled_grids_file_is_refused(kit, case, words):
    refused(lambda: cells.resolve(CELL, kit, CASES / case), CASES / case, *words)


class SplitKit:
    """The kit, with the load index of every clear arc one point short."""

    def __init__(self, kit):
        self.kit = kit

    def cell_index(self, cell, pin, related_pin, timing_type):
        found = self.kit.cell_index(cell, pin, related_pin, timing_type)
        return replace(found, index_2=found.index_2[:-1]) if related_pin == "RESET_B" else found

    def output_index(self, cell, pin):
        return self.kit.output_index(cell, pin)


def test_arcs_of_one_output_on_different_kit_grids_are_refused(kit):
    refused(lambda: cells.kit_grids(arcs.cell(CELL), SplitKit(kit)), CELL, "arcs of Q use different kit grids")
