import pytest

from twinagebench import arcs, cells, characterise, pool, spice, stimulus
from twinagebench.kit import Kit
from twinagebench.raw import read_raw
from twinagebench.corners import built_corners, write_netlist

CELL = arcs.cell("sg13g2_sdfbbp_1")
LEVELS = {"H": 1, "L": 0}
RAMP = 50e-12


def both_active(kit, corner, folder, first):
    """Output levels once clear and preset are both held active, the pin named first going low first."""
    resolved = cells.resolve(CELL.name, kit)
    netlist = write_netlist(resolved, corner, folder / "netlist")
    waves = {pin: stimulus.Waveform(1 if pin in CELL.asynchronous_pins() else 0, corner.vdd)
             for pin in CELL.inputs}
    second = "SET_B" if first == "RESET_B" else "RESET_B"
    waves[first].to(0, 0.5e-9, RAMP)
    waves[second].to(0, 1.5e-9, RAMP)
    deck = spice.render(
        "capacitance.sp",
        **stimulus.cell_fields(f"{CELL.name} clear and preset active", resolved, corner, netlist,
                               "\n".join(f"V{pin} {pin} 0 PWL({wave.pwl()})" for pin, wave in waves.items()),
                               [f"CLOAD_{output} {output} 0 1e-15" for output in CELL.outputs]),
        step="3e-12", stop="3e-9", vectors="v(q) v(q_n)")
    result = pool.run(spice.Job(f"both_active_{first}", deck, ["capacitance.raw"], [netlist]), folder / "runs", kit).check()
    plot = read_raw(result.raws[0])[0]
    time = plot.vector("time")
    found = {}
    for output in CELL.outputs:
        wave = plot.vector(f"v({output.lower()})")
        before, after = wave[time < 1.4e-9][-1], wave[-1]
        found[output] = (round(before / corner.vdd), after / corner.vdd)
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("first", ["RESET_B", "SET_B"])
def test_clear_and_preset_together_give_the_stored_levels_of_the_ff_group(tmp_path, first):
    corner = built_corners()["typ"]
    found = both_active(Kit(), corner, tmp_path, first)

    expected = {"Q": LEVELS[CELL.storage["clear_preset_var1"]], "Q_N": LEVELS[CELL.storage["clear_preset_var2"]]}
    # the first pin alone put the outputs at its own levels, so either way one of them moved
    assert found["Q"][0] == (0 if first == "RESET_B" else 1)
    for output, level in expected.items():
        assert abs(found[output][1] - level) < 0.01, f"{output} settles at {found[output][1]:.3f} of the supply"


@pytest.mark.ngspice
def test_unselected_scan_data_pin_leaves_the_clear_arc_alone(tmp_path):
    # the clear and preset arcs hold SCD low with SCE low, which this comparison justifies
    kit = Kit()
    cell = cells.resolve("sg13g2_sdfrbpq_1", kit)
    arc = cell.entry.arc("RESET_B", "Q")
    characteriser = characterise.Characteriser(cell, ["typ"], kit=kit, runs=tmp_path / "runs",
                                               netlists=tmp_path / "netlist")
    index = cell.kit_grids[arc.pin]
    slew, load = index.index_1[2], index.index_2[2]
    states = {scan: arcs.State(tuple(sorted({**dict(arc.states[0].levels), "SCD": scan}.items())))
              for scan in (0, 1)}
    points = [stimulus.Point("typ", arc, state, slew, [load]) for state in states.values()]

    measured = characteriser.measure(points, {"Q": (index.index_1, index.index_2)}, "scan_data")

    low, high = (measured[("typ", arc.name, state.name, slew)] for state in states.values())
    for table in arc.tables:
        difference = (high[table][load] - low[table][load]) * characteriser.time
        assert abs(difference) < 0.5e-12, f"{table} moves by {difference * 1e12:.3f} ps with SCD"
