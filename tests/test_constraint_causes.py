from twinagebench import stress
from twinagebench.constraints import causes
from twinagebench.constraints.groups import Constraint

from conftest import refused, resolved


def rows(cell, shifts, static=()):
    """A made-up stress table of one cell under the default profile: each PMOS at its shift in mV."""
    found = []
    for device, _, kind in cell.transistors:
        if kind == "pmos":
            held = device in static
            found.append({"cell": cell.name, "profile": stress.DEFAULT, "device": device, "gate": device.lower(),
                          "kind": "static" if held else "switching", "shift_mv": shifts.get(device, 1.0)})
    return found


def constraint(cell, pin):
    return Constraint(cell, pin, "CLK", "setup_rising", "fall_constraint", "CONSTRAINT_4x4", (0.1,), (0.1,), ((0.1,),))


def ageing(least, greatest):
    return {"least_ps": least, "median_ps": 0.0, "greatest_ps": greatest}


def test_the_first_two_stages_of_the_clock_gates_enable_hold_the_pmos_in_series():
    cell = resolved("sg13g2_slgcp_1")
    # XP2 on SCE feeds XP3 on GATE, so both enables reach it
    for pin in ("SCE", "GATE"):
        assert {"XP2", "XP3"} <= set(causes.first_stages(cell, pin))
    assert "XP2" not in causes.first_stages(cell, "CLK")
    refused(lambda: causes.first_stages(cell, "GCLK"), "no transistor is gated by GCLK")


def test_a_static_pmos_is_named_before_a_switching_one_of_greater_shift():
    cell = resolved("sg13g2_slgcp_1")
    found, static = causes.causes(cell, "SCE", rows(cell, {"XP2": 300.0, "XP3": 400.0}, static={"XP2"}))
    assert static and [row["device"] for row in found] == ["XP2"]


def test_without_a_static_pmos_the_greatest_shift_is_named_in_either_order():
    cell = resolved("sg13g2_slgcp_1")
    for shifts in ({"XP2": 5.0, "XP3": 4.0}, {"XP2": 4.0, "XP3": 5.0}):
        found, static = causes.causes(cell, "GATE", rows(cell, shifts))
        assert not static
        assert [row["device"] for row in found] == [max(shifts, key=shifts.get)]


def test_a_stress_table_without_a_pmos_of_the_cell_is_refused():
    cell = resolved("sg13g2_slgcp_1")
    table = [row for row in rows(cell, {}) if row["device"] != "XP2"]
    refused(lambda: causes.causes(cell, "SCE", table), "no row of sg13g2_slgcp_1 XP2")


def test_the_section_traces_the_constraints_that_age_most_in_either_order():
    cell = resolved("sg13g2_slgcp_1")
    table = rows(cell, {"XP2": 366.966}, static={"XP2"})
    grows = (constraint(cell.name, "SCE"), ageing(-1.0, 900.0), 0.0)
    falls = (constraint(cell.name, "GATE"), ageing(-1100.0, 2.0), 0.0)
    small = (constraint(cell.name, "CLK"), ageing(-3.0, 4.0), 0.0)
    for found in ([grows, falls, small], [small, falls, grows]):
        lines = causes.section(found, {cell.name: cell}, table, count=2)
        traced = [line for line in lines if line.startswith(f"| {cell.name}")]
        assert [line.split(" | ")[1] for line in traced] == ["GATE_setup_rising_CLK", "SCE_setup_rising_CLK"]
        assert all("| XP2 | xp2 | static | 367.0 |" in line for line in traced)
    refused(lambda: causes.section([], {cell.name: cell}, table), "no constraint ageing")
