import math

import pytest

from twinagebench.constraints import bisection
from twinagebench.constraints.bisection import Crossing, Observation, Trace, Verdict, bisect, judge
from twinagebench.constraints.groups import ConstraintError

from conftest import refused

VDD = 1.2
EDGES = {"constrained": 1.0e-9, "related": 3.0e-9}


def boundary_judge(boundary, log=None):
    def ask(asked):
        if log is not None:
            log.append(list(asked))
        return {(key, skew): Verdict(skew >= boundary[key]) for key, skew in asked}
    return ask


def test_a_known_boundary_is_found_within_a_quarter_picosecond():
    boundaries = {"setup": 123.4e-12, "hold": -56.78e-12}
    values, failures = bisect({key: (-2e-9, 2e-9) for key in boundaries}, boundary_judge(boundaries))
    assert failures == {}
    for key, boundary in boundaries.items():
        assert 0 <= values[key] - boundary <= 4e-9 / 2 ** 14


def test_fourteen_halvings_follow_the_ends():
    log = []
    bisect({"point": (-2e-9, 2e-9)}, boundary_judge({"point": 0.3e-9}, log))
    assert len(log) == 1 + bisection.HALVINGS
    assert sorted(skew for _, skew in log[0]) == [-2e-9, 2e-9]


def test_a_bracket_that_does_not_straddle_is_refused():
    values, failures = bisect({"early": (-2e-9, 2e-9), "late": (-2e-9, 2e-9)},
                              boundary_judge({"early": -3e-9, "late": 3e-9}))
    assert values == {}
    assert "unsafe end -2000.0 ps passes" in failures["early"]
    assert "safe end 2000.0 ps fails" in failures["late"]


def test_a_broken_run_fails_its_point_alone():
    def ask(asked):
        return {(key, skew): Verdict(False, "no raw file", broken=True) if key == "bad" and skew == 0.0
                else Verdict(skew >= 0.1e-9) for key, skew in asked}
    values, failures = bisect({"bad": (-2e-9, 2e-9), "good": (-2e-9, 2e-9)}, ask)
    assert failures == {"bad": "no raw file"}
    assert 0 <= values["good"] - 0.1e-9 <= 0.25e-12


def test_a_bracket_that_is_no_interval_is_refused():
    refused(lambda: bisect({"point": (2e-9, -2e-9)}, boundary_judge({"point": 0})), "not an interval")
    refused(lambda: bisect({"point": (math.nan, 2e-9)}, boundary_judge({"point": 0})), "not an interval")



@pytest.mark.parametrize("boundary, guess", [
    (123.4e-12, 120e-12), (123.4e-12, 130e-12), (-56.78e-12, -400e-12), (-56.78e-12, 300e-12),
    (1.9998e-9, 1.99e-9), (-1.9998e-9, -1.99e-9), (0.0, 0.0)])
def test_a_guessed_search_ends_where_the_whole_search_ends(boundary, guess):
    whole, _ = bisect({"point": (-2e-9, 2e-9)}, boundary_judge({"point": boundary}))
    guessed, failures = bisect({"point": (-2e-9, 2e-9)}, boundary_judge({"point": boundary}),
                               guesses={"point": guess})
    assert failures == {}
    assert guessed["point"] == whole["point"]


def test_a_close_guess_takes_fewer_runs_and_a_far_one_no_value():
    close, far = [], []
    bisect({"point": (-2e-9, 2e-9)}, boundary_judge({"point": 0.3e-9}, close), guesses={"point": 0.31e-9})
    bisect({"point": (-2e-9, 2e-9)}, boundary_judge({"point": 0.3e-9}, far), guesses={"point": -1.9e-9})
    assert sum(len(step) for step in close) == 2 + bisection.HALVINGS - bisection.GUESS_DEPTH
    assert sum(len(step) for step in far) > sum(len(step) for step in close)


def test_a_guessed_search_past_either_end_is_refused():
    values, failures = bisect({"early": (-2e-9, 2e-9), "late": (-2e-9, 2e-9)},
                              boundary_judge({"early": -2.1e-9, "late": 2.1e-9}),
                              guesses={"early": -1.95e-9, "late": 1.95e-9})
    assert values == {}
    assert "unsafe end -2000.0 ps passes" in failures["early"]
    assert "safe end 2000.0 ps fails" in failures["late"]


def test_a_garbled_guess_is_refused():
    refused(lambda: bisect({"point": (-2e-9, 2e-9)}, boundary_judge({"point": 0}), guesses={"point": math.nan}),
            "not a number")
    refused(lambda: bisect({"point": (-2e-9, 2e-9)}, boundary_judge({"point": 0}), guesses={"other": 0.0}),
            "belongs to no bracket")

# the pass test

def observation(crossings=(), last=0.0, low=None, high=None, edges=EDGES, first=None):
    found = tuple(Crossing(time, direction) for time, direction in crossings)
    first = last if first is None and not crossings else (first if first is not None else VDD - last)
    low = min(first, last) if low is None else low
    high = max(first, last) if high is None else high
    return Observation({"Q": Trace(found, first, last, low, high)}, dict(edges))


REFERENCE = observation([(3.2e-9, "rise")], last=VDD)


@pytest.mark.parametrize("moved, passed", [(19.9e-12, True), (20.1e-12, False), (-19.9e-12, True), (-20.1e-12, False)])
def test_a_crossing_may_move_by_ten_percent_of_its_delay(moved, passed):
    assert judge(REFERENCE, observation([(3.2e-9 + moved, "rise")], last=VDD), VDD).passed is passed


def test_the_delay_counts_from_the_edge_that_moves_the_output():
    # a latch's D moves Q in the reference, so a trial whose D comes later is judged from its own D edge
    reference = observation([(1.15e-9, "rise")], last=VDD)
    later = observation([(2.15e-9, "rise")], last=VDD, edges={"constrained": 2.0e-9, "related": 3.0e-9})
    assert judge(reference, later, VDD).passed
    assert bisection.moving_edge(reference, 1.15e-9) == "constrained"
    assert bisection.moving_edge(REFERENCE, 3.2e-9) == "related"
    swapped = Observation(REFERENCE.outputs, {"related": 1.0e-9, "constrained": 3.0e-9})
    assert bisection.moving_edge(swapped, 3.2e-9) == "constrained"


@pytest.mark.parametrize("moves, passed", [(0.119, True), (0.121, False)])
def test_a_standing_output_may_move_by_less_than_ten_percent_of_the_supply(moves, passed):
    still = observation(last=0.0)
    assert judge(still, observation(last=0.0, low=0.0, high=moves), VDD).passed is passed


def test_an_output_that_ends_elsewhere_or_crosses_again_fails():
    assert "ends at" in judge(REFERENCE, observation([(3.2e-9, "rise")], last=0.0), VDD).reason
    extra = observation([(3.2e-9, "rise"), (3.3e-9, "fall"), (3.4e-9, "rise")], last=VDD)
    assert "crosses 3 times" in judge(REFERENCE, extra, VDD).reason
    assert "ends at" in judge(REFERENCE, observation([(3.2e-9, "rise")], last=0.7), VDD).reason


def test_a_trial_without_the_moving_edge_fails():
    alone = observation([(3.2e-9, "rise")], last=VDD, edges={"constrained": 1.0e-9})
    assert "no related edge" in judge(REFERENCE, alone, VDD).reason


def test_a_reference_between_the_rails_or_a_missing_output_is_refused():
    refused(lambda: judge(observation([(3.2e-9, "rise")], last=0.6), REFERENCE, VDD), "between the rails")
    refused(lambda: judge(REFERENCE, Observation({}, EDGES), VDD), "no output Q")
    early = observation([(0.5e-9, "rise")], last=VDD)
    refused(lambda: judge(early, early, VDD), "before any measured edge")


def test_crossings_are_found_in_both_directions_inside_the_window():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, 1.2, 1.2, 0.0, 1.2]
    found = bisection.crossings(time, values, {"rise": 0.6, "fall": 0.6}, 0.2e-9, 4e-9)
    assert found == (Crossing(0.5e-9, "rise"), Crossing(2.5e-9, "fall"), Crossing(3.5e-9, "rise"))
    assert bisection.crossings(time, values, {"rise": 0.6, "fall": 0.6}, 0.6e-9, 3.2e-9) == (Crossing(2.5e-9, "fall"),)


def test_garbled_waveforms_are_refused():
    levels = {"rise": 0.6, "fall": 0.6}
    refused(lambda: bisection.crossings([0, 1e-9, 2e-9], [0, math.nan, 1.2], levels, 0, 2e-9), "not finite")
    refused(lambda: bisection.crossings([0, 2e-9, 1e-9], [0, 1.2, 1.2], levels, 0, 1e-9), "does not increase")
    refused(lambda: bisection.crossings([0, 1e-9], [0, 1.2], levels, 0, 3e-9), "outside the run")
    refused(lambda: bisection.crossings([0, 1e-9], [0, 1.2, 0], levels, 0, 1e-9), "two matching series")
