import itertools
from dataclasses import replace

import pytest

from twinagebench import arcs
from conftest import refused, state

CELL = arcs.cell("sg13g2_dfrbp_2")
CLOCK_TO_Q = CELL.arc("CLK", "Q")
SCAN_FLOP = arcs.cell("sg13g2_sdfrbpq_1")
SET_RESET_FLOP = arcs.cell("sg13g2_sdfbbp_1")
HIGH_LATCH = arcs.cell("sg13g2_dlhrq_1")
LOW_LATCH = arcs.cell("sg13g2_dllrq_1")
CLOCK_GATE = arcs.cell("sg13g2_slgcp_1")
SCAN_MUX = "(SCE*SCD)+(!SCE*D)"


# sensitising states

def test_reset_high_is_accepted():
    assert arcs.check_state(CELL, CLOCK_TO_Q, state(RESET_B=1)) == state(RESET_B=1)


def test_reset_active_is_refused():
    refused(lambda: arcs.check_state(CELL, CLOCK_TO_Q, state(RESET_B=0)),
            "sg13g2_dfrbp_2", "CLK_to_Q", "RESET_B", "active")


@pytest.mark.parametrize("pin, reason", [
    ("CLK", "which is no side input"),
    ("D", "no data pin is left to clock"),
])
def test_state_setting_timed_pins_is_refused(pin, reason):
    levels = {"RESET_B": 1, pin: 1}

    refused(lambda: arcs.check_state(CELL, CLOCK_TO_Q, state(**levels)), f"sets pin {pin}", reason)


def test_state_with_pin_the_cell_lacks_is_refused():
    refused(lambda: arcs.check_state(CELL, CLOCK_TO_Q, state(RESET_B=1, SCE=0)), "sets pin SCE")


def test_state_leaving_side_input_unset_is_refused():
    refused(lambda: arcs.check_state(CELL, CLOCK_TO_Q, state()), "leaves RESET_B unset")


def test_clock_arcs_have_one_state_each():
    clock_arcs = [arc for arc in CELL.arcs if arc.related_pin == "CLK"]
    assert [arc.name for arc in clock_arcs] == ["CLK_to_Q", "CLK_to_Q_N"]
    for arc in clock_arcs:
        assert arc.states == (state(RESET_B=1),)
        assert arc.timing_type == "rising_edge"
        assert arcs.data_pin(CELL, arc, arc.states[0]) == "D"
        arcs.check_state(CELL, arc, arc.states[0])
    assert not CELL.arc("CLK", "Q").inverting
    assert CELL.arc("CLK", "Q_N").inverting


def test_clear_arcs_hold_clock_and_data_at_both_levels():
    expected = {state(CLK=clock, D=data) for clock in (0, 1) for data in (0, 1)}
    clear, preset = CELL.arc("RESET_B", "Q"), CELL.arc("RESET_B", "Q_N")
    assert (clear.timing_type, clear.timing_sense, clear.tables) == \
        ("clear", "positive_unate", ("cell_fall", "fall_transition"))
    assert (preset.timing_type, preset.timing_sense, preset.tables) == \
        ("preset", "negative_unate", ("cell_rise", "rise_transition"))
    for arc in (clear, preset):
        assert set(arc.states) == expected
        for side in arc.states:
            arcs.check_state(CELL, arc, side)


def test_clear_arc_state_that_sets_the_clear_pin_is_refused():
    refused(lambda: arcs.check_state(CELL, CELL.arc("RESET_B", "Q"), state(CLK=0, D=0, RESET_B=1)),
            "sets pin RESET_B")


# condition text

def test_when_and_sdf_cond_of_two_pins():
    two = state(SET_B=1, SCE=0)

    assert two.name == "SCE0_SET_B1"
    assert two.when == "!SCE&SET_B"
    assert two.sdf_cond == "SCE == 1'b0 && SET_B == 1'b1"
    assert two.level("SCE") == 0 and two.level("SET_B") == 1


def test_when_and_sdf_cond_of_one_pin():
    assert state(RESET_B=1).when == "RESET_B"
    assert state(RESET_B=1).sdf_cond == "RESET_B == 1'b1"
    assert state().name == "always"


# lookups

def test_unknown_cell_is_refused():
    refused(lambda: arcs.cell("sg13g2_nocell"), "sg13g2_nocell")


def test_unknown_arc_is_refused():
    refused(lambda: CELL.arc("D", "Q"), "sg13g2_dfrbp_2", "D", "Q")


def test_untimed_outputs():
    assert CELL.untimed_outputs("Q") == ["Q_N"]
    assert CELL.untimed_outputs("Q_N") == ["Q"]


# Liberty functions

@pytest.mark.parametrize("enable, scan_data, data", list(itertools.product((0, 1), repeat=3)))
def test_scan_mux_follows_the_scan_enable(enable, scan_data, data):
    levels = {"SCE": enable, "SCD": scan_data, "D": data}

    assert arcs.evaluate(SCAN_MUX, levels) == (scan_data if enable else data)


# each case reads differently from left to right
@pytest.mark.parametrize("text, levels, value", [
    ("!A*B", {"A": 0, "B": 0}, 0),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A*B^C", {"A": 0, "B": 0, "C": 1}, 0),
    ("A^B+C", {"A": 1, "B": 1, "C": 1}, 1),
])
def test_inversion_then_xor_then_and_then_or(text, levels, value):
    assert arcs.evaluate(text, levels) == value


@pytest.mark.parametrize("text, words", [
    ("A+B", ["pin B", "no level"]),
    ("(!A", ["unclosed parenthesis"]),
    ("A$A", ["'$'", "not understood"]),
    ("A+", ["not understood"]),
])
def test_malformed_function_is_refused(text, words):
    refused(lambda: arcs.evaluate(text, {"A": 1}), text, *words)


def test_pins_of_scan_mux():
    assert arcs.pins_of(SCAN_MUX) == ["D", "SCD", "SCE"]


# states of the flip-flops

CLOCK_AND_DATA = [f"CLK{clock}_D{data}" for clock in (0, 1) for data in (0, 1)]
SCAN_CLOCK = ["RESET_B1_SCD0_SCE0", "RESET_B1_SCD1_SCE0", "D0_RESET_B1_SCE1", "D1_RESET_B1_SCE1"]
RESET_STATES = [f"{name}_SCD0_SCE0_SET_B1" for name in CLOCK_AND_DATA]
SET_STATES = [f"{name}_RESET_B1_SCD0_SCE0" for name in CLOCK_AND_DATA]

STATES = {
    "sg13g2_dfrbp_2": {
        "CLK_to_Q": ["RESET_B1"],
        "CLK_to_Q_N": ["RESET_B1"],
        "RESET_B_to_Q": CLOCK_AND_DATA,
        "RESET_B_to_Q_N": CLOCK_AND_DATA,
    },
    "sg13g2_sdfrbpq_1": {
        "CLK_to_Q": SCAN_CLOCK,
        "RESET_B_to_Q": [f"{name}_SCD0_SCE0" for name in CLOCK_AND_DATA],
    },
    "sg13g2_sdfbbp_1": {
        "CLK_to_Q": [f"{name}_SET_B1" for name in SCAN_CLOCK],
        "CLK_to_Q_N": [f"{name}_SET_B1" for name in SCAN_CLOCK],
        "RESET_B_to_Q": RESET_STATES,
        "RESET_B_to_Q_N": RESET_STATES,
        "SET_B_to_Q": SET_STATES,
        "SET_B_to_Q_N": SET_STATES,
    },
    # an open latch on data 0 is left out of the clear arc, since Q is already low
    "sg13g2_dlhrq_1": {
        "D_to_Q": ["GATE1_RESET_B1"],
        "GATE_to_Q": ["RESET_B1"],
        "RESET_B_to_Q": ["D0_GATE0", "D1_GATE0", "D1_GATE1"],
        "RESET_B_release_to_Q": ["D1_GATE1"],
    },
    "sg13g2_dllrq_1": {
        "D_to_Q": ["GATE_N0_RESET_B1"],
        "GATE_N_to_Q": ["RESET_B1"],
        "RESET_B_to_Q": ["D0_GATE_N1", "D1_GATE_N0", "D1_GATE_N1"],
        "RESET_B_release_to_Q": ["D1_GATE_N0"],
    },
    "sg13g2_slgcp_1": {
        "CLK_to_GCLK": ["GATE0_SCE1", "GATE1_SCE0", "GATE1_SCE1"],
    },
}


@pytest.mark.parametrize("name", sorted(STATES))
def test_every_arc_has_its_states(name):
    cell = arcs.cell(name)

    assert {arc.name: sorted(side.name for side in arc.states) for arc in cell.arcs} == \
        {arc: sorted(names) for arc, names in STATES[name].items()}
    for arc in cell.arcs:
        for side in arc.states:
            arcs.check_state(cell, arc, side)


@pytest.mark.parametrize("cell, arc, levels, words", [
    (SCAN_FLOP, "CLK_to_Q", dict(RESET_B=0, SCD=0, SCE=0), ["holds RESET_B active"]),
    (SET_RESET_FLOP, "RESET_B_to_Q", dict(CLK=0, D=0, SCD=0, SCE=0, SET_B=0), ["holds SET_B active"]),
    (SCAN_FLOP, "CLK_to_Q", dict(RESET_B=1, SCD=0, SCE=1), ["next_state does not follow D"]),
    (SCAN_FLOP, "CLK_to_Q", dict(D=0, RESET_B=1, SCD=0, SCE=0), ["sets pin D, SCD", "no data pin"]),
    (SCAN_FLOP, "CLK_to_Q", dict(RESET_B=1, SCD=0), ["leaves SCE unset"]),
])
def test_scan_state_that_cannot_switch_is_refused(cell, arc, levels, words):
    timed = cell.arc(*arc.split("_to_"))

    refused(lambda: arcs.check_state(cell, timed, state(**levels)), cell.name, arc, *words)


@pytest.mark.parametrize("enable, selected", [(0, "D"), (1, "SCD")])
def test_selected_data_pin_follows_the_scan_enable(enable, selected):
    assert SCAN_FLOP.selected_data_pin({"D": 0, "SCD": 1, "SCE": enable}) == selected


@pytest.mark.parametrize("next_state, count", [("D*SCD", 0), ("D^SCD", 2)])
def test_levels_without_one_followed_data_pin_are_refused(next_state, count):
    cell = replace(SCAN_FLOP, storage={**SCAN_FLOP.storage, "next_state": next_state})

    refused(lambda: cell.selected_data_pin({"D": 0, "SCD": 0, "SCE": 0}), f"follows {count} data pins")


def test_levels_without_the_scan_enable_are_refused():
    refused(lambda: SCAN_FLOP.selected_data_pin({"D": 0, "SCD": 1}), "SCE", "no level")


# clear and preset of sdfbbp_1

@pytest.mark.parametrize("related_pin, pin, timing_type, sense, edge", [
    ("RESET_B", "Q", "clear", "positive_unate", "fall"),
    ("RESET_B", "Q_N", "preset", "negative_unate", "rise"),
    ("SET_B", "Q", "preset", "negative_unate", "rise"),
    ("SET_B", "Q_N", "clear", "positive_unate", "fall"),
])
def test_clear_drives_low_and_preset_high(related_pin, pin, timing_type, sense, edge):
    arc = SET_RESET_FLOP.arc(related_pin, pin)

    assert SET_RESET_FLOP.asynchronous_pins() == {"RESET_B": 0, "SET_B": 0}
    assert (arc.timing_type, arc.timing_sense, arc.edges) == (timing_type, sense, (edge,))
    assert arc.tables == (f"cell_{edge}", f"{edge}_transition")


# latches and the clock gate

@pytest.mark.parametrize("cell, arc, timing_type, sense", [
    (HIGH_LATCH, "D_to_Q", "combinational", "positive_unate"),
    (HIGH_LATCH, "GATE_to_Q", "rising_edge", "non_unate"),
    (HIGH_LATCH, "RESET_B_to_Q", "clear", "positive_unate"),
    (LOW_LATCH, "D_to_Q", "combinational", "positive_unate"),
    (LOW_LATCH, "GATE_N_to_Q", "falling_edge", "non_unate"),
    (LOW_LATCH, "RESET_B_to_Q", "clear", "positive_unate"),
    (CLOCK_GATE, "CLK_to_GCLK", "combinational", "positive_unate"),
])
def test_latch_and_clock_gate_arc_types(cell, arc, timing_type, sense):
    timed = cell.arc(*arc.split("_to_"))

    assert (timed.timing_type, timed.timing_sense, timed.inverting) == (timing_type, sense, False)
    assert timed.clocked == timing_type.endswith("_edge")
    if timed.clocked:
        assert [arcs.data_pin(cell, timed, side) for side in timed.states] == ["D"]


@pytest.mark.parametrize("cell, clock", [
    (HIGH_LATCH, ("GATE", 1)),
    (LOW_LATCH, ("GATE_N", 0)),
    (CLOCK_GATE, ("CLK", 0)),
    (CELL, ("CLK", 1)),
])
def test_clock_gives_pin_and_active_level(cell, clock):
    assert cell.clock() == clock


@pytest.mark.parametrize("cell, key, function, words", [
    (HIGH_LATCH, "enable", "GATE*RESET_B", ["must read one pin"]),
    (HIGH_LATCH, "enable", "1", ["must read one pin"]),
    (CELL, "clocked_on", "CLK+D", ["must read one pin"]),
    (LOW_LATCH, "enable", "GATE_N+!GATE_N", ["no single active level"]),
])
def test_clock_function_without_one_pin_and_level_is_refused(cell, key, function, words):
    changed = replace(cell, storage={**cell.storage, key: function})

    refused(changed.clock, cell.name, f"clock function {function!r}", *words)


@pytest.mark.parametrize("cell, levels, transparent", [
    (HIGH_LATCH, {"GATE": 1, "D": 0}, True),
    (HIGH_LATCH, {"GATE": 0, "D": 1}, False),
    (LOW_LATCH, {"GATE_N": 0}, True),
    (LOW_LATCH, {"GATE_N": 1}, False),
    (HIGH_LATCH, {"D": 1}, False),
    (CELL, {"CLK": 1}, False),
])
def test_only_an_open_latch_is_transparent(cell, levels, transparent):
    assert cell.transparent(levels) is transparent


@pytest.mark.parametrize("gate, scan", list(itertools.product((0, 1), repeat=2)))
def test_clock_gate_passes_the_clock_where_gate_or_scan_enable_is_high(gate, scan):
    assert arcs.passes_clock(CLOCK_GATE, {"GATE": gate, "SCE": scan}) == bool(gate or scan)


@pytest.mark.parametrize("cell, arc, levels, words", [
    (HIGH_LATCH, "D_to_Q", dict(GATE=0, RESET_B=1), ["closes the latch", "D cannot reach Q"]),
    (LOW_LATCH, "D_to_Q", dict(GATE_N=1, RESET_B=1), ["closes the latch", "D cannot reach Q"]),
    (LOW_LATCH, "D_to_Q", dict(GATE_N=0, RESET_B=0), ["holds RESET_B active"]),
    (HIGH_LATCH, "RESET_B_to_Q", dict(D=0, GATE=1), ["opens the latch on data 0", "RESET_B already drives"]),
    (LOW_LATCH, "RESET_B_to_Q", dict(D=0, GATE_N=0), ["opens the latch on data 0", "RESET_B already drives"]),
    (LOW_LATCH, "GATE_N_to_Q", dict(D=1, RESET_B=1), ["sets pin D", "no data pin"]),
    (CLOCK_GATE, "CLK_to_GCLK", dict(GATE=0, SCE=0), ["latches a 0", "GCLK passes no clock edge"]),
    (CLOCK_GATE, "CLK_to_GCLK", dict(GATE=1), ["leaves SCE unset"]),
])
def test_latch_and_clock_gate_state_that_cannot_switch_is_refused(cell, arc, levels, words):
    timed = cell.arc(*arc.split("_to_"))

    refused(lambda: arcs.check_state(cell, timed, state(**levels)), cell.name, arc, *words)


@pytest.mark.parametrize("cell, pins", [
    (CELL, ("CLK",)), (LOW_LATCH, ("GATE_N",)), (CLOCK_GATE, ("CLK",)), (arcs.cell("sg13g2_inv_1"), ()),
])
def test_clock_pins_follow_the_clocked_on_or_enable_function(cell, pins):
    assert cell.clock_pins == pins


def test_clear_acts_on_a_stored_one_and_preset_on_a_stored_zero():
    cell = arcs.cell("sg13g2_sdfbbp_1")

    assert (cell.acts_on("RESET_B"), cell.acts_on("SET_B")) == (1, 0)


@pytest.mark.parametrize("clocked_on, edge", [("CLK", "rising_edge"), ("!CLK", "falling_edge")])
def test_a_flip_flop_clock_arc_takes_the_edge_of_its_active_level(clocked_on, edge):
    unbuilt = replace(CELL, storage={**CELL.storage, "clocked_on": clocked_on}, arcs=())

    built = arcs.flip_flop(unbuilt)

    assert {arc.timing_type for arc in built.arcs if arc.related_pin == "CLK"} == {edge}
