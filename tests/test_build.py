import pytest

from twinagebench import build


def centre(error, limit, table="cell_rise", corner="typ", arc="CLK_to_Q"):
    return {"corner": corner, "arc": arc, "table": table, "error": error, "limit": limit,
            "passed": abs(error) <= limit}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_miss_of_an_arc_is_kept_in_either_order(order):
    # the larger error is the smaller share of its own bound
    checks = [centre(0.004, 0.002, "cell_rise"), centre(0.009, 0.005, "cell_fall")][::order]

    found = build.misses({"centres": checks})

    assert list(found) == [("typ", "CLK_to_Q")]
    assert found[("typ", "CLK_to_Q")]["table"] == "cell_rise"


def test_passing_centres_are_no_miss():
    assert build.misses({"centres": [centre(0.002, 0.002), centre(-0.002, 0.002)]}) == {}


def test_misses_are_kept_apart_by_corner_and_arc():
    checks = [centre(0.003, 0.002, corner="typ"), centre(0.003, 0.002, corner="aged10y"),
              centre(0.003, 0.002, arc="CLK_to_Q_N")]

    assert set(build.misses({"centres": checks})) == {("typ", "CLK_to_Q"), ("aged10y", "CLK_to_Q"),
                                                      ("typ", "CLK_to_Q_N")}
