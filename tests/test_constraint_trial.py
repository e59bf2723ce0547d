import pytest

from twinagebench import arcs
from twinagebench.constraints import groups, pulse_width, setup_hold, trial
from twinagebench.constraints.groups import Constraint, Move, Setting
from twinagebench.constraints.tables import PROCEDURES

from conftest import refused, resolved, state

VDD = 1.2


def constraint(cell, pin, related, timing_type, kind, settings=()):
    return Constraint(cell, pin, related, timing_type, kind, "CONSTRAINT_4x4", (0.0186,), (0.0186,), ((0.1,),),
                      settings)


def test_a_pulse_narrower_than_its_edges_turns_back_where_the_ramps_meet():
    # 100 ps ramps crossing half the supply 40 ps apart meet at 70% of the supply, 20 ps after the first crossing
    edges = [trial.Edge("CLK", 1, 1.0e-9, 100e-12), trial.Edge("CLK", 0, 1.04e-9, 100e-12)]
    points = trial.waveform(0, edges, VDD)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((0.95e-9, 0.0))
    assert points[2] == pytest.approx((1.02e-9, 0.7 * VDD))
    assert points[3] == pytest.approx((1.09e-9, 0.0))


def test_a_wide_pulse_reaches_its_rail():
    edges = [trial.Edge("CLK", 0, 2.0e-9, 50e-12), trial.Edge("CLK", 1, 1.0e-9, 50e-12)]
    found = [value for point in trial.waveform(0, edges, VDD) for value in point]
    assert found == pytest.approx([0.0, 0.0, 0.975e-9, 0.0, 1.025e-9, VDD, 1.975e-9, VDD, 2.025e-9, 0.0])


def test_an_edge_to_the_level_a_pin_holds_or_overtaking_another_is_refused():
    refused(lambda: trial.waveform(0, [trial.Edge("D", 0, 1e-9, 50e-12)], VDD), "already at level 0")
    overtaking = [trial.Edge("D", 1, 1e-9, 400e-12), trial.Edge("D", 0, 1.01e-9, 50e-12),
                  trial.Edge("D", 1, 1.02e-9, 50e-12)]
    refused(lambda: trial.waveform(0, overtaking, VDD), "D")


def test_setup_places_the_constrained_edge_before_the_related_one_and_hold_after():
    setup = constraint("sg13g2_dfrbp_2", "D", "CLK", "setup_rising", "rise_constraint")
    assert setup_hold.SETUP.edges(setup, 100e-12) == [("constrained", Move("D", 1), -100e-12),
                                                      ("related", Move("CLK", 1), 0.0)]
    assert setup_hold.HOLD.edges(setup, 100e-12)[0][2] == 100e-12
    safe, unsafe = setup_hold.HOLD.sequences(setup)
    assert safe == [Move("CLK", 1), Move("D", 1)] and unsafe == safe[::-1]
    pulse = constraint("sg13g2_dfrbp_2", "CLK", "CLK", "min_pulse_width", "fall_constraint")
    assert pulse_width.PULSE.edges(pulse, 0.0) == []
    assert pulse_width.PULSE.edges(pulse, 1e-10) == [("start", Move("CLK", 0), 0.0), ("end", Move("CLK", 1), 1e-10)]


def test_the_flip_flop_states_write_the_value_that_the_clock_edge_changes():
    cell = resolved("sg13g2_dfrbp_2").entry
    found = {}
    for kind in ("rise_constraint", "fall_constraint"):
        for timing_type in ("setup_rising", "hold_rising"):
            item = constraint(cell.name, "D", "CLK", timing_type, kind)
            found[(timing_type, kind)] = groups.settings(cell, item, PROCEDURES[timing_type])
    # a setup of rising D captures a 1 over a stored 0, and a hold of rising D captures the 0 over a stored 1
    assert found[("setup_rising", "rise_constraint")] == (Setting(state(RESET_B=1), 0),)
    assert found[("hold_rising", "rise_constraint")] == (Setting(state(RESET_B=1), 1),)
    assert found[("setup_rising", "fall_constraint")] == (Setting(state(RESET_B=1), 1),)
    clear = constraint(cell.name, "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")
    # with CLK low the master latch reads D during a clear pulse, and with CLK high nothing does
    pulses = groups.settings(cell, clear, pulse_width.PULSE)
    assert [(setting.name, setting.applied, setting.unread) for setting in pulses] == [
        ("CLK0_D0", "CLK0_D0", ()), ("CLK0_D1", "CLK0_D1", ()), ("CLK1", "CLK1_D0", ("D",))]


def test_the_scan_flop_holds_the_unselected_data_pin_low():
    cell = resolved("sg13g2_sdfbbp_1").entry
    high = constraint(cell.name, "CLK", "CLK", "min_pulse_width", "rise_constraint")
    assert sorted(setting.name for setting in groups.settings(cell, high, pulse_width.PULSE)) == [
        "D0_RESET_B1_SCE0_SET_B1", "D1_RESET_B1_SCE0_SET_B1", "RESET_B1_SCD0_SCE1_SET_B1",
        "RESET_B1_SCD1_SCE1_SET_B1"]
    # the scan enable's own edge selects both data pins, so both stay, at opposite levels
    select = constraint(cell.name, "SCE", "CLK", "setup_rising", "rise_constraint")
    assert [(setting.name, setting.unread) for setting in groups.settings(cell, select, setup_hold.SETUP)] == [
        ("D0_RESET_B1_SCD1_SET_B1", ()), ("D1_RESET_B1_SCD0_SET_B1", ())]
    # the two releases reach data only through the master latch, open while CLK is low
    order = constraint(cell.name, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint")
    found = groups.settings(cell, order, PROCEDURES["non_seq_setup_rising"])
    assert [(setting.name, setting.unread) for setting in found] == [
        ("CLK0_D0_SCE0", ("SCD",)), ("CLK0_SCD0_SCE1", ("D",)), ("CLK0_SCD1_SCE1", ("D",)),
        ("CLK0_D1_SCE0", ("SCD",)), ("CLK1", ("D", "SCD", "SCE"))]


def test_the_clock_gate_measures_its_enable_only_while_the_test_pin_is_low():
    cell = resolved("sg13g2_slgcp_1").entry
    setup = constraint(cell.name, "GATE", "CLK", "setup_rising", "fall_constraint")
    assert groups.settings(cell, setup, setup_hold.SETUP) == (Setting(state(SCE=0), 1),)
    high = constraint(cell.name, "CLK", "CLK", "min_pulse_width", "rise_constraint")
    assert [setting.name for setting in groups.settings(cell, high, pulse_width.PULSE)] == [
        "GATE0_SCE1", "GATE1_SCE0", "GATE1_SCE1"]


def test_the_stored_value_prefers_a_moving_output_then_a_changed_value():
    cell = resolved("sg13g2_dfrbp_2").entry
    start = {"CLK": 0, "D": 0, "RESET_B": 1}
    safe = [Move("D", 1), Move("CLK", 1)]
    assert groups.choose_stored(cell, start, safe, safe[::-1]) == 0
    assert groups.choose_stored(cell, {**start, "RESET_B": 0}, safe, safe[::-1]) is None


def test_a_recovery_of_a_data_pin_or_an_assertion_is_refused():
    cell = resolved("sg13g2_dfrbp_2").entry
    refused(lambda: PROCEDURES["recovery_rising"].check(cell, constraint(cell.name, "D", "CLK", "recovery_rising",
                                                                         "rise_constraint")), "no clear or preset pin")
    refused(lambda: PROCEDURES["recovery_rising"].check(cell, constraint(cell.name, "RESET_B", "CLK", "recovery_rising",
                                                                         "fall_constraint")), "assertion")
    refused(lambda: PROCEDURES["setup_rising"].check(cell, constraint(cell.name, "RESET_B", "CLK", "setup_rising",
                                                                      "rise_constraint")), "recovery or removal")


def test_a_non_sequential_check_relates_two_releases():
    cell = resolved("sg13g2_sdfbbp_1").entry
    check = PROCEDURES["non_seq_setup_rising"].check
    check(cell, constraint(cell.name, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint"))
    refused(lambda: check(cell, constraint(cell.name, "D", "RESET_B", "non_seq_setup_rising", "rise_constraint")),
            "D is no clear or preset pin")
    refused(lambda: check(cell, constraint(cell.name, "SET_B", "CLK", "non_seq_setup_rising", "rise_constraint")),
            "CLK is no clear or preset pin")
    refused(lambda: check(cell, constraint(cell.name, "SET_B", "RESET_B", "non_seq_setup_rising", "fall_constraint")),
            "two releases")
    refused(lambda: check(cell, constraint(cell.name, "SET_B", "RESET_B", "non_seq_setup_falling", "rise_constraint")),
            "two releases")


def test_the_order_of_the_two_releases_decides_the_stored_value():
    cell = resolved("sg13g2_sdfbbp_1").entry
    setup = constraint(cell.name, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint")
    hold = constraint(cell.name, "SET_B", "RESET_B", "non_seq_hold_rising", "rise_constraint")
    for item, level in ((setup, 0), (hold, 1)):
        procedure = PROCEDURES[item.timing_type]
        setting = groups.settings(cell, item, procedure)[0]
        ends, starts = groups.expected(cell, item, setting, procedure)
        # both pins low hold Q high; the setup's safe order releases SET_B first and so leaves the reset
        assert starts == {"Q": 1, "Q_N": 0}
        assert ends == {"Q": level, "Q_N": 1 - level}


def test_a_trial_writes_its_state_before_the_measured_edges(kit):
    cell = resolved("sg13g2_dfrbp_2")
    header = kit.header("typ")
    item = constraint(cell.name, "D", "CLK", "hold_rising", "rise_constraint")
    edges, start, stop = trial.layout(cell.entry, item, Setting(state(RESET_B=1), 1), setup_hold.HOLD, 50e-12,
                                      (18.6e-12, 18.6e-12), header, VDD, {"Q": 1e-15, "Q_N": 1e-15})
    written = [edge for edge in edges if edge.role is None]
    measured = {edge.role: edge for edge in edges if edge.role}
    assert all(edge.crossing + edge.swing / 2 <= start for edge in written)
    assert measured["constrained"].crossing - measured["related"].crossing == pytest.approx(50e-12)
    assert min(edge.crossing - edge.swing / 2 for edge in measured.values()) == pytest.approx(start)
    levels = {pin: 0 for pin in cell.entry.inputs}
    stored = None
    for edge in sorted(written, key=lambda item: item.crossing):
        after = {**levels, edge.pin: edge.level}
        stored = arcs.stepped(cell.entry, levels, after, arcs.held(cell.entry, levels, 0)[0] if stored is None else stored)
        levels = after
    assert levels == {"CLK": 0, "D": 0, "RESET_B": 1} and stored == 1
    assert stop > measured["constrained"].crossing + 1e-9


def test_an_unknown_corner_or_a_timing_type_without_procedure_is_refused(kit):
    from twinagebench.constraints.tables import Measurer
    refused(lambda: Measurer(resolved("sg13g2_dfrbp_2"), ["nocorner"], kit=kit), "corner nocorner")
    partial = {key: value for key, value in PROCEDURES.items() if key != "min_pulse_width"}
    refused(lambda: groups.constraints(resolved("sg13g2_dfrbp_2"), kit, partial), "min_pulse_width", "no procedure")


def test_each_search_starts_from_the_value_of_an_earlier_wave(kit, tmp_path):
    from twinagebench.constraints.tables import Measurer
    found = Measurer(resolved("sg13g2_dlhrq_1"), ["typ", "aged10y"], kit=kit, runs=tmp_path, netlists=tmp_path)
    pulses = {(point.corner, point.setting.name): point for point in found.points({(2, 0)})
              if point.constraint.name == "RESET_B_min_pulse_width_RESET_B_fall_constraint"}
    assert sorted(pulses) == [("aged10y", "D1_GATE1"), ("aged10y", "GATE0"), ("typ", "D1_GATE1"), ("typ", "GATE0")]
    first = pulses[("typ", "GATE0")]
    assert found.wave(first) == 0 and found.source(first) is None
    assert found.wave(pulses[("typ", "D1_GATE1")]) == 1
    assert found.source(pulses[("typ", "D1_GATE1")]) == first.key
    assert found.wave(pulses[("aged10y", "D1_GATE1")]) == 2
    assert found.source(pulses[("aged10y", "D1_GATE1")]) == pulses[("typ", "D1_GATE1")].key
