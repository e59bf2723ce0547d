import math

import pytest

from twinagebench.constraints import bisection, centres, fragment, replay
from twinagebench.constraints.groups import Constraint, ConstraintError
from twinagebench.constraints.tables import Measurer

from conftest import resolved

KIT = (0.0186, 0.51636, 1.263, 2.5074)


def table(index_1, index_2):
    return Constraint("cell", "D", "CLK", "setup_rising", "rise_constraint", "CONSTRAINT_4x4", index_1, index_2,
                      ((0.0,),))


def test_a_table_checks_the_centre_of_every_interval_of_either_axis_at_every_point_of_the_other():
    found = centres.centres_of(KIT, KIT)

    assert len(found) == 2 * 3 * 4
    assert found[(1, 0, 3)] == (0.26748, 2.5074) and found[(2, 2, 1)] == (0.51636, 1.8852)
    assert centres.centres_of(KIT, None) == {(1, interval, 0): (centres.middle(KIT, interval),) * 2
                                            for interval in range(3)}


def test_a_halving_checks_the_centres_that_it_made_and_keeps_the_others():
    first, second = centres.rounds((KIT, KIT), [((0,), ())])

    assert len(first.centres) == 24 and first.index_1 == KIT
    assert second.index_1 == (0.0186, 0.26748, 0.51636, 1.263, 2.5074) and second.index_2 == KIT
    # the two halves of the first interval at each of the four points of the other axis, and the centres
    # of the second axis along the new row
    assert second.centres == {(1, 0, point) for point in range(4)} | {(1, 1, point) for point in range(4)} | {
        (2, interval, 1) for interval in range(3)}


def test_a_second_halving_checks_only_what_is_new():
    steps = centres.rounds((KIT, KIT), [((0,), (2,)), ((1,), ())])

    assert len(steps[2].index_1) == 6 and len(steps[2].index_2) == 5
    positions = [centres.centres_of(step.index_1, step.index_2) for step in steps]
    checked = [{positions[number][centre] for centre in step.centres} for number, step in enumerate(steps)]
    assert not checked[0] & checked[1] and not checked[1] & checked[2] and not checked[0] & checked[2]
    # every centre of the last grid was checked in the round that made it or in an earlier one
    assert set().union(*checked) >= set(positions[2].values())


def test_a_pulse_width_halves_its_one_axis():
    first, second = centres.rounds((KIT, None), [((2,), ())])

    assert first.centres == {(1, 0, 0), (1, 1, 0), (1, 2, 0)}
    assert second.index_1 == (0.0186, 0.51636, 1.263, 1.8852, 2.5074) and second.index_2 is None
    assert second.centres == {(1, 2, 0), (1, 3, 0)}


def test_a_pulse_width_has_no_second_index_to_halve():
    with pytest.raises(ConstraintError, match="no index_2"):
        centres.rounds((KIT, None), [((0,), (0,))])


def test_the_centre_is_the_point_a_halving_adds():
    assert centres.middle(KIT, 0) in centres.halved(KIT, {0})
    assert centres.middle(KIT, 2) == centres.halved(KIT, {2})[3]


def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval():
    constraint = table((1.0, 2.0, 4.0), (10.0, 30.0))
    rows = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]

    # middle of the first interval of both axes
    assert centres.interpolated(constraint, rows, (1.5, 20.0)) == pytest.approx((1 + 2 + 3 + 5) / 4)
    # a quarter into the last interval of the first axis, three quarters along the second
    low, high = 3.0 + 0.75 * (5.0 - 3.0), 7.0 + 0.75 * (11.0 - 7.0)
    assert centres.interpolated(constraint, rows, (2.5, 25.0)) == pytest.approx(low + 0.25 * (high - low))
    # a pulse width's one row
    assert centres.interpolated(table((1.0, 2.0, 4.0), None), [[1.0, 3.0, 11.0]], (3.0, 3.0)) == pytest.approx(7.0)


@pytest.mark.parametrize("value, least, greatest", [
    (100e-12, 100e-12 / 1.05, 100e-12 / 0.95),
    (20e-12, 18e-12, 22e-12),
    (-100e-12, -100e-12 / 0.95, -100e-12 / 1.05),
    (-20e-12, -22e-12, -18e-12),
    (0.0, -2e-12, 2e-12),
])
def test_the_accepted_skews_are_five_percent_of_the_measured_value_or_two_picoseconds(value, least, greatest):
    found = centres.accepted(value)

    assert found == pytest.approx((least, greatest), abs=1e-18)
    # a measured value just past either end misses the bound of the interpolated value
    for measured, inside in ((found[0], True), (found[0] - abs(found[0]) * 1e-6 - 1e-18, False),
                             (found[1], True), (found[1] + abs(found[1]) * 1e-6 + 1e-18, False)):
        limit = max(0.05 * abs(measured), 2e-12)
        assert (abs(value - measured) <= limit * (1 + 1e-9)) == inside


def test_the_check_skews_are_bisection_steps_just_inside_the_accepted_skews():
    bracket = (-2e-9, 2e-9)
    low, high = centres.check_skews(bracket, 100e-12)
    least, greatest = centres.accepted(100e-12)
    step = 4e-9 / 2 ** bisection.HALVINGS
    search = bisection.Search(bracket, bisection.HALVINGS)
    steps = {round((skew - bracket[0]) / step) for skew in (low, high)}

    assert least <= low < least + step and greatest - step < high <= greatest
    assert all(search.skew(index) in (low, high) for index in steps)


def test_a_check_past_the_end_of_its_bracket_needs_no_run():
    low, high = centres.check_skews((0.0, 4e-9), 1e-12)

    assert low is None and high is not None
    low, high = centres.check_skews((0.0, 4e-9), 4e-9)
    assert low is not None and high is None


def test_grid_values_move_with_a_halving():
    values = {("typ", "setup", "s", 1, 1): 5.0, ("typ", "hold", "s", 1, 1): 7.0}
    found = centres.renumbered(values, "setup", (KIT, KIT), (centres.halved(KIT, {0}), centres.halved(KIT, {0})))

    assert found == {("typ", "setup", "s", 2, 2): 5.0, ("typ", "hold", "s", 1, 1): 7.0}


def test_the_halvings_written_in_a_fragment_are_read_back(tmp_path):
    cuts = {"D_setup_rising_CLK_rise_constraint": [((0,), (0, 2)), ((1,), ()), ((), (0,))],
            "CLK_min_pulse_width_CLK_rise_constraint": [((0, 1), ())]}
    path = tmp_path / "fragment.lib"
    path.write_text("\n".join(fragment.halving_lines(cuts)) + "\ncell (x) {\n}\n")

    assert replay.halvings_of(path) == cuts


@pytest.mark.parametrize("line, words", [
    ("/* halved in round 1 of D_setup: index_1 intervals zero */", "cannot be read"),
    ("/* halved in round 1 of D_setup: index_1 intervals , index_2 intervals 0 */", "cannot be read"),
    ("/* halved in round 2 of D_setup: index_1 intervals 0 */", "out of order"),
])
def test_a_garbled_halving_line_is_refused(tmp_path, line, words):
    path = tmp_path / "fragment.lib"
    path.write_text(line + "\ncell (x) {\n}\n")

    with pytest.raises(replay.ReplayError, match=words):
        replay.halvings_of(path)


class Curved:
    """A measurer whose least passing skew bends like a setup time against the constrained slew."""

    def __init__(self, measurer):
        self.measurer = measurer

    @staticmethod
    def least(position):
        return 40e-12 + 120e-12 * math.sqrt(position[0]) + 10e-12 * position[1]

    def install(self, monkeypatch):
        step = 4e-9 / 2 ** bisection.HALVINGS

        def reference(points):
            return {}

        def verdicts(asked, by_key):
            return {(key, skew): bisection.Verdict(skew >= self.least(by_key[key].position)) for key, skew in asked}

        def measure(points, halvings=bisection.HALVINGS, known=None):
            return {point.key: -2e-9 + math.ceil((self.least(point.position) + 2e-9) / step) * step
                    for point in points}, {}

        monkeypatch.setattr(self.measurer, "reference", reference)
        monkeypatch.setattr(self.measurer, "verdicts", verdicts)
        monkeypatch.setattr(self.measurer, "measure", measure)


def test_refinement_halves_the_first_interval_of_a_bent_table_until_its_centres_pass(monkeypatch, kit, tmp_path):
    measurer = Measurer(resolved("sg13g2_dfrbp_2"), ["typ"], kit=kit, runs=tmp_path / "runs",
                        netlists=tmp_path / "netlists")
    measurer.constraints = [constraint for constraint in measurer.constraints
                            if constraint.name == "D_setup_rising_CLK_rise_constraint"]
    curved = Curved(measurer)
    curved.install(monkeypatch)
    values, failures = measurer.measure(measurer.points())

    values, failures, cuts = centres.refine(measurer, values, failures, rounds_left=3)

    name = "D_setup_rising_CLK_rise_constraint"
    assert failures == {}
    assert cuts[name] and cuts[name][0][0] == (0,)
    refined = measurer.constraint(name)
    last = centres.rounds(refined.kit_index, cuts[name])[-1]
    assert (last.index_1, last.index_2) == (refined.index_1, refined.index_2)
    assert len(values) == len(refined.index_1) * len(refined.index_2) * len(refined.settings)


def test_a_table_that_still_misses_after_the_last_round_is_left_out_with_its_error(monkeypatch, kit, tmp_path):
    measurer = Measurer(resolved("sg13g2_dfrbp_2"), ["typ"], kit=kit, runs=tmp_path / "runs",
                        netlists=tmp_path / "netlists")
    name = "D_setup_rising_CLK_rise_constraint"
    measurer.constraints = [constraint for constraint in measurer.constraints if constraint.name == name]
    Curved(measurer).install(monkeypatch)
    values, failures = measurer.measure(measurer.points())

    values, failures, cuts = centres.refine(measurer, values, failures, rounds_left=0)

    assert cuts[name] == []
    ((key, reason),) = failures.items()
    assert key[:2] == ("typ", name) and "error -" in reason


def test_a_left_out_table_gives_the_error_of_its_first_missed_centre_in_either_order(monkeypatch, kit, tmp_path):
    measurer = Measurer(resolved("sg13g2_dfrbp_2"), ["typ"], kit=kit, runs=tmp_path / "runs",
                        netlists=tmp_path / "netlists")
    name = "D_setup_rising_CLK_rise_constraint"
    constraint = measurer.constraint(name)
    Curved(measurer).install(monkeypatch)
    found = []
    for position in ((0.1, 0.5), (0.05, 2.0)):
        point = centres.Point("typ", constraint, constraint.settings[0], 0, 0, between=position)
        found.append((point.key, (centres.Check(point, 1, 0, Curved.least(position) + 20e-12, None, None), "misses")))

    for order in (found, found[::-1]):
        ((key, reason),) = centres.missed_errors(measurer, dict(order)).items()
        assert "at 0.05 ns, 2 ns, the first of 2 centres" in reason
        # the bisection's step of 0.244 ps lies between the two
        assert 19.75 < float(reason.rsplit("error ", 1)[1].split()[0]) <= 20.0
