import re
from pathlib import Path

import pytest

from twinagebench import pool, spice
from twinagebench.constraints import bisection, check, trial as trials
from twinagebench.constraints.tables import Measurer

from conftest import resolved

CASES = Path(__file__).parent / "cases"
COMMITTED = Path(__file__).resolve().parent.parent / "liberty"
SETUP = "D_setup_rising_CLK_rise_constraint"
MEASURED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
ABSENT = re.compile(r"measure\s+\w+\s+when\(WHEN\) : out of interval")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("runs")


def measurer(name, runs, kit, bound=bisection.BOUND):
    return Measurer(resolved(name), ["typ"], kit=kit, runs=runs, netlists=runs.parent / "netlists", bound=bound)


def fastest(found, *names):
    return [point for point in found.points({(0, 0)}) if point.constraint.name in names]


def test_a_flip_flop_setup_and_a_clock_gate_hold_straddle_at_their_fastest_point(runs, kit):
    # no halving: each bracket's safe end must pass and its unsafe end fail
    for name, constraints in [("sg13g2_dfrbp_2", [SETUP]),
                              ("sg13g2_slgcp_1", ["GATE_hold_rising_CLK_rise_constraint",
                                                  "GATE_hold_rising_CLK_fall_constraint"])]:
        found = measurer(name, runs, kit)
        points = fastest(found, *constraints)
        assert len(points) == len(constraints)
        values, failures = found.measure(points, halvings=0)
        assert failures == {}
        assert sorted(values.values()) == [2e-9] * len(points)


def test_a_latch_setup_and_recovery_straddle_at_their_fastest_point(runs, kit):
    # D moves Q while GATE is high, so the reference's crossing is timed from the D edge
    found = measurer("sg13g2_dlhrq_1", runs, kit)
    points = fastest(found, "D_setup_falling_GATE_rise_constraint", "RESET_B_recovery_falling_GATE_rise_constraint")
    values, failures = found.measure(points, halvings=0)
    assert failures == {} and sorted(values.values()) == [2e-9, 2e-9]
    setup = next(point for point in points if point.constraint.timing_type == "setup_falling")
    (crossing,) = found.references[setup.key].outputs["Q"].crossings
    assert bisection.moving_edge(found.references[setup.key], crossing.time) == "constrained"


def test_a_scan_select_setup_and_a_low_latch_setup_and_recovery_straddle_at_their_fastest_point(runs, kit):
    # the scan enable's setup is measured capturing either level, with D and SCD apart
    for name, constraints in [("sg13g2_sdfrbpq_1", ["SCE_setup_rising_CLK_rise_constraint",
                                                    "SCE_setup_rising_CLK_fall_constraint"]),
                              ("sg13g2_dllrq_1", ["D_setup_rising_GATE_N_rise_constraint",
                                                  "RESET_B_recovery_rising_GATE_N_rise_constraint"])]:
        found = measurer(name, runs, kit)
        points = fastest(found, *constraints)
        assert len(points) == {"sg13g2_sdfrbpq_1": 4, "sg13g2_dllrq_1": 2}[name]
        values, failures = found.measure(points, halvings=0)
        assert failures == {}
        assert sorted(values.values()) == [2e-9] * len(points)


def test_the_release_of_set_against_reset_straddles_at_its_fastest_point(runs, kit):
    found = measurer("sg13g2_sdfbbp_1", runs, kit)
    points = [point for point in fastest(found, "SET_B_non_seq_setup_rising_RESET_B_rise_constraint",
                                         "SET_B_non_seq_hold_rising_RESET_B_rise_constraint")
              if point.setting.name == "CLK1"]
    values, failures = found.measure(points, halvings=0)
    assert failures == {} and sorted(values.values()) == [2e-9, 2e-9]

    # the setup's safe order releases SET_B first, so the reset wins and Q falls at that release
    setup = next(point for point in points if point.constraint.timing_type == "non_seq_setup_rising")
    (crossing,) = found.references[setup.key].outputs["Q"].crossings
    assert crossing.direction == "fall"
    assert bisection.moving_edge(found.references[setup.key], crossing.time) == "constrained"
    hold = next(point for point in points if point.constraint.timing_type == "non_seq_hold_rising")
    assert found.references[hold.key].outputs["Q"].crossings == ()


def test_the_clock_gates_enable_latch_passes_at_its_safe_end(runs, kit):
    # an enable that falls before CLK keeps GCLK low at 2 ns, and the trial must keep it low as well
    found = measurer("sg13g2_slgcp_1", runs, kit)
    (point,) = fastest(found, "GATE_setup_rising_CLK_fall_constraint")
    values, failures = found.measure([point], halvings=0)
    assert failures == {} and values == {point.key: 2e-9}
    reference = found.references[point.key]
    assert reference.outputs["GCLK"].crossings == ()


def meas_observation(found, point, skew, runs, kit):
    """The outputs of a plain deck whose crossings and levels come from ngspice's own .meas, not from a raw file."""
    made = found.trial(point, skew)
    vdd = found.corners["typ"].vdd
    measures = []
    for output in found.cell.entry.outputs:
        name = output.lower()
        window = f"from={made.start:.6e} to={made.stop:.6e}"
        measures += [f".meas tran {name}_first find v({name}) at={made.start:.6e}",
                     f".meas tran {name}_last find v({name}) at={made.stop:.6e}",
                     f".meas tran {name}_high max v({name}) {window}",
                     f".meas tran {name}_low min v({name}) {window}"]
        for direction in ("rise", "fall"):
            level = vdd * found.levels[direction]
            measures += [f".meas tran {name}_{direction}{count} when v({name})={level:g} {direction}={count} {window}"
                         for count in (1, 2, 3)]
    fields = trials.fields(found.cell, found.corners["typ"], made, found.netlists["typ"])
    deck = spice.DeckTemplate((CASES / "constraint_meas.sp").read_text()).substitute(fields, measures="\n".join(measures))
    result = pool.run(spice.Job(f"meas {skew:.4e}", deck, [], [found.netlists["typ"]]), runs, kit)

    # ngspice logs a crossing that does not happen as an error, which here only says the output crosses fewer times
    log = (result.folder / "ngspice.log").read_text()
    errors = [line for line in log.splitlines() if "error" in line.lower() and not ABSENT.search(line)]
    assert not errors, errors
    values = {key: float(value) for key, value in MEASURED.findall(log)}
    outputs = {}
    for output in found.cell.entry.outputs:
        name = output.lower()
        crossings = [bisection.Crossing(values[f"{name}_{direction}{count}"], direction)
                     for direction in ("rise", "fall") for count in (1, 2, 3) if f"{name}_{direction}{count}" in values]
        outputs[output] = bisection.Trace(tuple(sorted(crossings, key=lambda item: item.time)), values[f"{name}_first"],
                                          values[f"{name}_last"], values[f"{name}_low"], values[f"{name}_high"])
    return bisection.Observation(outputs, made.measured)


def judged_at_written(name, constraint, state, output, short, runs, kit):
    """The reference's crossing directions, and the pass test of plain .meas decks at the written value and short of it."""
    found = measurer(name, runs, kit)
    point = next(point for point in fastest(found, constraint) if state in (None, point.setting.name))
    # the written value of a table left out of the library stands among the tables that miss
    committed = check.all_committed_values(COMMITTED, name, "typ")
    written = check.entry(committed, point) * found.time
    reference = meas_observation(found, point, 2e-9, runs, kit)
    directions = [crossing.direction for crossing in reference.outputs[output].crossings]
    at = bisection.judge(reference, meas_observation(found, point, written, runs, kit), 1.2)
    before = bisection.judge(reference, meas_observation(found, point, written - short, runs, kit), 1.2)
    return directions, at, before


def test_plain_meas_decks_pass_at_the_written_setup_and_fail_a_picosecond_short(runs, kit):
    directions, at, short = judged_at_written("sg13g2_dfrbp_2", SETUP, None, "Q", 1e-12, runs, kit)
    assert directions == ["rise"]
    assert at.passed, at.reason
    assert not short.passed
    assert "beyond 10%" in short.reason


def test_a_tighter_pass_test_moves_the_setup_and_runs_its_own_steps(runs, kit):
    values, ran = {}, {}
    for bound in (0.10, 0.05):
        found = measurer("sg13g2_dfrbp_2", runs, kit, bound=bound)
        found.ledger = []
        (point,) = fastest(found, SETUP)
        measured, failures = found.measure([point])
        assert failures == {}
        values[bound] = measured[point.key]
        ran[bound] = sum(stage.decks - stage.kept for stage in found.ledger)

    # Each step is judged again under the new bound: the skews both searches share come from the store, and
    # those where the searches part are new decks.
    assert values[0.05] > values[0.10] + 1e-12
    assert 0 < ran[0.05] < ran[0.10]


def test_plain_meas_decks_pass_at_the_clock_gates_written_high_pulse_and_fail_a_picosecond_short(runs, kit):
    # signoff finds no input sequence that shows this pulse, so this second simulation stands in for it
    directions, at, short = judged_at_written("sg13g2_slgcp_1", "CLK_min_pulse_width_CLK_rise_constraint",
                                              "GATE1_SCE0", "GCLK", 1e-12, runs, kit)
    assert directions == ["rise", "fall"]
    assert at.passed, at.reason
    assert not short.passed


def test_plain_meas_decks_find_the_written_preset_pulse_within_a_quarter_picosecond(runs, kit):
    directions, at, short = judged_at_written("sg13g2_sdfbbp_1", "SET_B_min_pulse_width_SET_B_fall_constraint",
                                              "CLK1_RESET_B1", "Q", 0.25e-12, runs, kit)
    assert directions == ["rise"]
    assert at.passed, at.reason
    assert not short.passed


def test_plain_meas_decks_pass_at_the_written_release_of_set_against_reset_and_fail_a_picosecond_short(runs, kit):
    # the clear wins where SET_B is released first, so Q falls at SET_B's edge
    directions, at, short = judged_at_written("sg13g2_sdfbbp_1", "SET_B_non_seq_setup_rising_RESET_B_rise_constraint",
                                              "CLK1", "Q", 1e-12, runs, kit)
    assert directions == ["fall"]
    assert at.passed, at.reason
    assert not short.passed


def test_plain_meas_decks_pass_at_the_written_reset_pulse_of_an_open_latch_and_fail_a_picosecond_short(runs, kit):
    # signoff finds no input sequence that shows this pulse, so this second simulation stands in for it
    directions, at, short = judged_at_written("sg13g2_dlhrq_1", "RESET_B_min_pulse_width_RESET_B_fall_constraint",
                                              "D1_GATE1", "Q", 1e-12, runs, kit)
    assert directions == ["fall", "rise"]
    assert at.passed, at.reason
    assert not short.passed
