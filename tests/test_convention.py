import pytest
from liberty.parser import parse_liberty

from twinagebench import arcs, cells, characterise, liberty, pool, stimulus
from twinagebench.corners import built_corners, write_netlist

CELL = arcs.cell("sg13g2_dfrbp_2")
ARC = CELL.arc("CLK", "Q")
CORNER = "aged10y"
STATE = "RESET_B1"
SLEW = 0.3294
LOAD = 0.216
# the decks' step rule holds a delay this close to a 0.5 ps maximum-step run (tests/test_step.py)
AGREEMENT = 0.5e-12
# least speed-up of CLK to Q with Q_N at Q's load
LOADED_SPEEDUP = 10e-12


def committed_cell_rise(slew, load):
    """CLK to Q cell_rise (library units) of the committed aged fragment at one grid point."""
    path = liberty.COMMITTED / "cells" / CORNER / f"{CELL.name}.lib"
    cell = parse_liberty(path.read_text())
    assert str(cell.args[0]).strip('"') == CELL.name, f"{path.name} holds {cell.args[0]}"
    (pin,) = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == ARC.pin]

    # a one-state arc is written as the slowest group alone, without when
    timings = [timing for timing in pin.get_groups("timing")
               if str(timing.get_attribute("related_pin")).strip('"') == ARC.related_pin
               and timing.get_attribute("when") is None]
    assert len(timings) == 1, f"{path.name}: {len(timings)} slowest CLK groups on {ARC.pin}"
    (table,) = timings[0].get_groups("cell_rise")
    index_1 = table.get_array("index_1").tolist()[0]
    index_2 = table.get_array("index_2").tolist()[0]
    assert slew in index_1 and load in index_2, f"{path.name}: ({slew}, {load}) is not a table point"
    return table.get_array("values")[index_1.index(slew)][index_2.index(load)]


def clock_to_q_rise(kit, folder, untimed_load):
    """CLK to Q cell_rise (s) of one deck at the point, with Q_N at untimed_load (library units)."""
    corner = built_corners()[CORNER]
    header = kit.header("typ")
    cell = cells.resolve(CELL.name, kit)
    indexes = cell.committed_grid()["indexes"]
    assert SLEW in indexes["Q"]["index_1"] and LOAD in indexes["Q"]["index_2"]
    (state,) = [state for state in ARC.states if state.name == STATE]

    # the phases are laid out for the grid's largest load, as in the build's decks
    loads = [LOAD * header.capacitance_scale]
    largest = indexes["Q"]["index_2"][-1] * header.capacitance_scale
    netlist = write_netlist(cell, corner, folder / "netlist")
    untimed = {"Q_N": untimed_load * header.capacitance_scale}
    job, stim = stimulus.edge_job(f"Q_N_{untimed_load:g}pF", cell, ARC, state, corner, SLEW * header.time_scale,
                                  loads, untimed, header, netlist, largest=largest)
    result = pool.run(job, folder / "runs", kit)
    return characterise.measure_edge(result, ARC, stim, loads, header, corner.vdd)["cell_rise"][0]


@pytest.mark.ngspice
def test_untimed_output_at_its_smallest_load_gives_the_table_and_loading_it_speeds_q(tmp_path, kit):
    header = kit.header("typ")
    smallest = cells.resolve(CELL.name, kit).committed_grid()["indexes"]["Q_N"]["index_2"][0]
    assert CELL.untimed_outputs(ARC.pin) == ["Q_N"]

    convention = clock_to_q_rise(kit, tmp_path, smallest)
    loaded = clock_to_q_rise(kit, tmp_path, LOAD)
    table = committed_cell_rise(SLEW, LOAD) * header.time_scale

    assert abs(convention - table) <= AGREEMENT, \
        f"Q_N at {smallest} pF: {convention * 1e12:.2f} ps, table {table * 1e12:.2f} ps"
    assert convention - loaded > LOADED_SPEEDUP, \
        (f"Q_N at {LOAD} pF: {loaded * 1e12:.2f} ps, only {(convention - loaded) * 1e12:.2f} ps faster than "
         f"{convention * 1e12:.2f} ps")
