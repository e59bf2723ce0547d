import pytest

from twinagebench import arcs, refinement
from twinagebench.refinement import CentreCheck

from conftest import refused

NANOSECOND = 1e-9
CELL = arcs.cell("sg13g2_dfrbp_2")
INDEXES = {"Q": ([0.0186, 0.0966, 0.174], [0.001, 0.0468, 0.078]),
           "Q_N": ([0.0186, 0.0966, 0.174], [0.001, 0.0468, 0.078])}


def check(measured, interpolated, slew_error=0.0, load_error=0.0, arc="CLK_to_Q_N", intervals=(1, 0)):
    return CentreCheck("typ", arc, "RESET_B1", "fall_transition", intervals[0], intervals[1], 0.05, 0.02,
                       measured, interpolated, slew_error, load_error, NANOSECOND)


def test_bound_is_two_picoseconds_below_forty_and_five_percent_above():
    assert refinement.accuracy_limit(0.020, NANOSECOND) == pytest.approx(0.002)
    assert refinement.accuracy_limit(0.040, NANOSECOND) == pytest.approx(0.002)
    assert refinement.accuracy_limit(0.100, NANOSECOND) == pytest.approx(0.005)
    assert refinement.accuracy_limit(-0.100, NANOSECOND) == pytest.approx(0.005)
    assert refinement.accuracy_limit(20e-12, 1.0) == pytest.approx(2e-12)


def test_centre_passes_just_inside_the_bound_and_fails_just_past_it():
    assert check(0.100, 0.1049999).passed
    assert not check(0.100, 0.1050001).passed
    assert check(0.100, 0.0950001).passed
    assert not check(0.100, 0.0949999).passed
    assert check(0.020, 0.0219999).passed
    assert not check(0.020, 0.0220001).passed


@pytest.mark.parametrize("slew_error, load_error, axes", [
    (0.004, 0.001, [1]),
    (0.001, 0.004, [2]),
    (0.004, 0.004, [1, 2]),
    (0.001, 0.001, [1, 2]),
])
def test_a_miss_is_put_down_to_the_axis_that_bends(slew_error, load_error, axes):
    assert check(0.100, 0.110, slew_error, load_error).axes() == axes


def test_refinement_splits_only_the_failing_interval_of_its_own_output():
    refined, changed = refinement.refine(INDEXES, [check(0.100, 0.110, 0.001, 0.004, intervals=(1, 0)),
                                         check(0.100, 0.101, arc="CLK_to_Q", intervals=(0, 1))], CELL)

    assert changed
    assert refined["Q"] == INDEXES["Q"]
    assert refined["Q_N"][0] == INDEXES["Q_N"][0]
    assert refined["Q_N"][1] == pytest.approx([0.001, 0.0239, 0.0468, 0.078])


def test_refinement_on_the_slew_axis_keeps_the_kit_points():
    refined, _ = refinement.refine(INDEXES, [check(0.100, 0.110, 0.004, 0.001, intervals=(1, 0))], CELL)

    assert refined["Q_N"][0] == pytest.approx([0.0186, 0.0966, 0.1353, 0.174])
    assert refined["Q_N"][1] == INDEXES["Q_N"][1]


def test_refinement_aims_at_half_the_bound():
    assert check(0.100, 0.1025).on_target
    assert not check(0.100, 0.10251).on_target
    assert check(0.100, 0.09751).on_target
    assert not check(0.100, 0.09749).on_target
    assert check(0.020, 0.020999).on_target
    assert not check(0.020, 0.02101).on_target


def test_centres_on_target_leave_the_grid_alone():
    refined, changed = refinement.refine(INDEXES, [check(0.100, 0.1024)], CELL)

    assert not changed
    assert refined == INDEXES


def test_a_centre_inside_the_bound_but_past_the_target_is_refined():
    refined, changed = refinement.refine(INDEXES, [check(0.100, 0.104, 0.001, 0.004, intervals=(1, 0))], CELL)

    assert changed
    assert refined["Q_N"][1] == pytest.approx([0.001, 0.0239, 0.0468, 0.078])


@pytest.mark.parametrize("count, subset, expected", [(7, True, [0, 3, 5]), (9, True, [0, 4, 7]),
                                                     (7, False, [0, 1, 2, 3, 4, 5]), (2, True, [0])])
def test_ci_checks_the_first_middle_and_last_interval(count, subset, expected):
    assert refinement.chosen_intervals(list(range(count)), subset) == expected


@pytest.mark.parametrize("count_1, count_2, expected", [(7, 7, {(0, 0), (3, 3), (5, 5)}),
                                                       (7, 2, {(0, 0), (3, 0), (5, 0)}),
                                                       (2, 9, {(0, 0), (0, 4), (0, 7)})])
def test_ci_checks_each_chosen_interval_of_either_axis_once(count_1, count_2, expected):
    assert refinement.chosen_pairs(list(range(count_1)), list(range(count_2)), True) == expected
    assert len(refinement.chosen_pairs(list(range(count_1)), list(range(count_2)), False)) == \
        max(count_1 - 1, 1) * max(count_2 - 1, 1)


def test_a_wide_miss_cuts_its_interval_into_more_parts():
    # missed by 8.8 times the target: bilinear error falls with the square of the interval, so three parts
    refined, _ = refinement.refine(INDEXES, [check(0.100, 0.122, 0.001, 0.020, intervals=(1, 1))], CELL)

    assert refined["Q_N"][1] == pytest.approx([0.001, 0.0468, 0.0572, 0.0676, 0.078])


@pytest.mark.parametrize("order", [1, -1])
def test_the_wider_miss_of_one_interval_sets_its_parts_in_either_order(order):
    checks = [check(0.100, 0.106, 0.001, 0.006, intervals=(1, 1)),
              check(0.100, 0.122, 0.001, 0.020, intervals=(1, 1))][::order]

    refined, _ = refinement.refine(INDEXES, checks, CELL)

    assert refined["Q_N"][1] == pytest.approx([0.001, 0.0468, 0.0572, 0.0676, 0.078])


@pytest.mark.parametrize("interval, expected", [(0, None), (1, 2), (2, 3)])
def test_an_interval_keeps_its_check_only_where_no_point_was_added_inside_it(interval, expected):
    assert refinement.renumbered([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 2.0, 3.0], interval) == expected


def test_a_single_point_axis_keeps_its_one_interval_while_it_stays():
    assert refinement.renumbered([0.5], [0.5], 0) == 0
    assert refinement.renumbered([0.5], [0.25, 0.5], 0) is None


def test_standing_checks_are_renumbered_and_the_cut_ones_dropped():
    refined = {"Q": INDEXES["Q"], "Q_N": (INDEXES["Q_N"][0], [0.001, 0.0239, 0.0468, 0.078])}
    checks = [check(0.100, 0.110, intervals=(1, 0)), check(0.100, 0.101, intervals=(1, 1)),
              check(0.100, 0.101, arc="CLK_to_Q", intervals=(0, 1))]

    kept, pairs = refinement.standing_checks(checks, INDEXES, refined, CELL)

    assert [(found.arc, found.interval_1, found.interval_2) for found in kept] == [("CLK_to_Q_N", 1, 2),
                                                                                  ("CLK_to_Q", 0, 1)]
    assert pairs == {"Q_N": {(1, 2)}, "Q": {(0, 1)}}


@pytest.mark.parametrize("old, new, interval, words", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 2, "outside"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], -1, "outside"),
    ([0.0, 1.0, 2.0], [0.0, 1.5, 2.0], 0, "lost a point"),
])
def test_a_garbled_renumbering_is_refused(old, new, interval, words):
    refused(lambda: refinement.renumbered(old, new, interval), words)
