import pytest

from twinagebench import arcs
from twinagebench.arcs import State
from conftest import refused

CELL = arcs.cell("sg13g2_dfrbp_2")
CLOCK_TO_Q = CELL.arc("CLK", "Q")


def state(**levels):
    return State(tuple(sorted(levels.items())))


# sensitising states

def test_reset_high_is_accepted():
    assert arcs.check_state(CELL, CLOCK_TO_Q, state(RESET_B=1)) == state(RESET_B=1)


def test_reset_active_is_refused():
    refused(lambda: arcs.check_state(CELL, CLOCK_TO_Q, state(RESET_B=0)),
            "sg13g2_dfrbp_2", "CLK_to_Q", "RESET_B", "active")


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_state_setting_timed_pins_is_refused(pin):
    levels = {"RESET_B": 1, pin: 1}

    refused(lambda: arcs.check_state(CELL, CLOCK_TO_Q, state(**levels)), f"sets pin {pin}")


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
        assert arc.data_pin == "D"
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
