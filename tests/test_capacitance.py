from pathlib import Path

import pytest

from twinagebench import arcs, capacitance, cells, delay_reports, netlist, pool, spice
from twinagebench.kit import Kit, Subckt
from twinagebench.corners import built_corners, write_netlist

from conftest import refused, state

CASES = Path(__file__).resolve().parent / "cases"


class CaseKit(Kit):
    def subckt(self, cell):
        lines = (CASES / "capacitance_plain.sp").read_text().splitlines()
        return Subckt(cell, lines[1].split()[2:], lines[2:-1], "\n".join(lines[1:]) + "\n")


@pytest.mark.ngspice
def test_charge_over_swing_gives_a_known_capacitor(tmp_path):
    # 3 fF to ground and 2 fF to an output held at ground through 1 kohm add up to 5 fF
    kit = CaseKit()
    entry = arcs.Cell("case_capacitor", ("A",), ("Y",), {"Y": "A"}, {}, ())
    subckt = kit.subckt(entry.name)
    cell = cells.ResolvedCell(entry, subckt, tuple(netlist.transistors(subckt)), {})
    corner = built_corners()["typ"]
    header = kit.header("typ")
    job, windows = capacitance.capacitance_job("case", cell, "A", arcs.State(()), corner, header,
                                               {"Y": 1e-15}, CASES / "capacitance_plain.sp")
    result = pool.run(job, tmp_path, kit)

    found = capacitance.measure_capacitance(result, entry, "A", windows, corner.vdd)

    assert found["rise"] == pytest.approx(5e-15, rel=0.01)
    assert found["fall"] == pytest.approx(5e-15, rel=0.01)


def test_capacitance_of_a_failed_run_is_refused(tmp_path):
    job = spice.Job("failed", "* deck\n.end\n", ["capacitance.raw"])
    result = spice.Result(job, tmp_path, "ngspice exited with 1")
    cell = arcs.cell("sg13g2_dfrbp_2")
    with pytest.raises(spice.RunError, match="exited"):
        capacitance.measure_capacitance(result, cell, "CLK", [("rise", 0.0, 1e-9)], 1.2)


# states of the pin capacitance

FLIP_FLOP = arcs.cell("sg13g2_dfrbp_2")


def test_every_state_of_a_flip_flop_pin_keeps_its_outputs_put():
    names = {pin: [found.name for found in arcs.capacitance_states(FLIP_FLOP, pin)] for pin in FLIP_FLOP.inputs}

    assert names == {
        "CLK": ["D0_IQ0_RESET_B0", "D0_IQ0_RESET_B1", "D1_IQ0_RESET_B0", "D1_IQ1_RESET_B1"],
        "D": ["CLK0_IQ0_RESET_B0", "CLK0_IQ0_RESET_B1", "CLK0_IQ1_RESET_B1", "CLK1_IQ0_RESET_B0",
              "CLK1_IQ0_RESET_B1", "CLK1_IQ1_RESET_B1"],
        "RESET_B": ["CLK0_D0_IQ0", "CLK0_D1_IQ0", "CLK1_D0_IQ0", "CLK1_D1_IQ0"],
    }


@pytest.mark.parametrize("pin, levels, words", [
    ("CLK", dict(D=1, IQ=0, RESET_B=1), "switch"),
    ("RESET_B", dict(CLK=0, D=0, IQ=1), "cannot hold IQ=1"),
    ("D", dict(CLK=0, IQ=0), "every other input"),
    ("GATE", dict(D=1, IQ=0, RESET_B=1), "switch"),
])
def test_a_state_in_which_an_output_switches_is_refused(pin, levels, words):
    cell = arcs.cell("sg13g2_dlhrq_1") if pin == "GATE" else FLIP_FLOP
    refused(lambda: arcs.check_capacitance_state(cell, pin, state(**levels)), cell.name, pin, words)


def test_the_clock_gate_moves_its_clock_only_while_it_stores_a_zero():
    cell = arcs.cell("sg13g2_slgcp_1")

    assert [found.name for found in arcs.capacitance_states(cell, "CLK")] == ["GATE0_IQ0_SCE0"]


def test_clear_and_preset_together_hold_the_levels_of_the_ff_group():
    cell = arcs.cell("sg13g2_sdfbbp_1")
    levels = dict(CLK=0, D=0, RESET_B=0, SCD=0, SCE=0, SET_B=0)

    assert arcs.held(cell, levels, 0) == (1, 0)
    assert arcs.held(cell, dict(levels, SET_B=1), 1) == (0, 1)


@pytest.mark.parametrize("stored", [0, 1])
def test_writing_reaches_the_state_from_either_power_up_value(stored):
    target = dict(CLK=1, D=0, RESET_B=1)
    moves = arcs.writing(FLIP_FLOP, target, stored)

    assert moves[-1] == target
    for start in (0, 1):
        value, levels = start, {pin: 0 for pin in FLIP_FLOP.inputs}
        value = arcs.held(FLIP_FLOP, levels, value)[0]
        for move in moves:
            assert sum(move[pin] != levels[pin] for pin in move) == 1
            value, levels = arcs.stepped(FLIP_FLOP, levels, move, value), move
        assert value == stored


def test_writing_a_level_that_the_inputs_cannot_hold_is_refused():
    refused(lambda: arcs.writing(FLIP_FLOP, dict(CLK=0, D=0, RESET_B=0), 1), "no order", "IQ=1")


@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_rise_and_fall_are_picked_over_states_in_either_order(order):
    values = [("CLK0_D0_IQ0", {"rise": 0.0039, "fall": 0.0045}),
              ("CLK0_D1_IQ0", {"rise": 0.0044, "fall": 0.0041})][::order]

    found = capacitance.greatest_capacitance(dict(values))

    assert found == {"rise": (0.0044, "CLK0_D1_IQ0"), "fall": (0.0045, "CLK0_D0_IQ0")}


def test_no_state_gives_no_greatest():
    refused(lambda: capacitance.greatest_capacitance({}), "no capacitance state")


def spread_result(states, rise):
    return {"cell": "sg13g2_dfrbp_2", "capacitance_unit": 1e-12,
            "corners": {"typ": {"capacitance": {"RESET_B": {"rise": rise, "fall": 0.004, "states": states}}}}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_gives_the_least_and_greatest_state_in_either_order(order):
    states = dict([("CLK0_D0_IQ0", {"rise": 0.00393, "fall": 0.004}),
                   ("CLK0_D1_IQ0", {"rise": 0.00444, "fall": 0.0038})][::order])

    rise, fall = delay_reports.capacitance_spreads([spread_result(states, 0.00444)])

    assert (rise["least_state"], rise["greatest_state"]) == ("CLK0_D0_IQ0", "CLK0_D1_IQ0")
    assert (rise["least_ff"], rise["greatest_ff"]) == pytest.approx((3.93, 4.44))
    assert (fall["least_state"], fall["greatest_state"]) == ("CLK0_D1_IQ0", "CLK0_D0_IQ0")
    assert rise["states"] == fall["states"] == 2


def test_a_written_capacitance_below_the_greatest_state_is_refused():
    states = {"CLK0_D0_IQ0": {"rise": 0.00393, "fall": 0.004}, "CLK0_D1_IQ0": {"rise": 0.00444, "fall": 0.0038}}

    refused(lambda: delay_reports.capacitance_spreads([spread_result(states, 0.00393)]), "RESET_B", "not the greatest")


@pytest.mark.ngspice
def test_a_switching_output_fails_the_capacitance_deck(tmp_path, kit, monkeypatch):
    # the logic check is passed over here, so that the deck's own check of the outputs is what refuses
    corner = built_corners()["typ"]
    cell = cells.resolve(FLIP_FLOP.name, kit)
    path = write_netlist(cell, corner, tmp_path / "netlist")
    monkeypatch.setattr(arcs, "check_capacitance_state", lambda cell, pin, found: found)
    job, windows = capacitance.capacitance_job("switching", cell, "CLK", state(D=1, IQ=0, RESET_B=1), corner,
                                               kit.header("typ"), {"Q": 1e-15, "Q_N": 1e-15}, path)
    result = pool.run(job, tmp_path / "runs", kit)

    refused(lambda: capacitance.measure_capacitance(result, FLIP_FLOP, "CLK", windows, corner.vdd),
            "switched while CLK was measured")
