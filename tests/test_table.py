import math

import numpy
import pytest

from twinagebench import TwinageError
from twinagebench.table import Centre, Table, split

# Each cell bends: in the first cell a plane through three corners would put the
# fourth at 6 + 8 - 5 = 9, and the table holds 10.
INDEX_1 = [1.0, 3.0, 7.0]
INDEX_2 = [10.0, 20.0, 60.0]
VALUES = [
    [5.0, 8.0, 20.0],
    [6.0, 10.0, 30.0],
    [9.0, 17.0, 60.0],
]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, VALUES)


def test_off_grid_in_both_axes(table):
    # d1 = 0.5, d2 = 0.25
    # 0.5*0.75*5 + 0.5*0.75*6 + 0.5*0.25*10 + 0.5*0.25*8 = 6.375, a plane gives 6.25
    assert table.at(2.0, 12.5) == pytest.approx(6.375, rel=1e-12)


def test_last_interval_of_both_axes(table):
    # d1 = (6 - 3)/4 = 0.75, d2 = (50 - 20)/40 = 0.75
    # 0.25*0.25*10 + 0.75*0.25*17 + 0.75*0.75*60 + 0.25*0.75*30 = 43.1875
    assert table.at(6.0, 50.0) == pytest.approx(43.1875, rel=1e-12)


def test_last_interval_of_one_axis(table):
    # d1 = 0.5 in the last interval of index_1, d2 = 0.5 in the first of index_2
    assert table.at(5.0, 15.0) == pytest.approx(0.25 * (6.0 + 9.0 + 17.0 + 10.0), rel=1e-12)
    # d1 = 0.5 in the first interval, d2 = 0.5 in the last: 0.25*(8 + 10 + 30 + 20)
    assert table.at(2.0, 40.0) == pytest.approx(17.0, rel=1e-12)


def test_below_the_grid_in_both_axes(table):
    # d1 = d2 = -0.5 on the first cell
    # 1.5*1.5*5 - 0.5*1.5*6 + 0.25*10 - 1.5*0.5*8 = 3.25
    assert table.at(0.0, 5.0) == pytest.approx(3.25, rel=1e-12)


def test_above_the_grid_in_both_axes(table):
    # d1 = (9 - 3)/4 = 1.5, d2 = (80 - 20)/40 = 1.5 on the last cell
    # 0.25*10 - 0.75*17 + 2.25*60 - 0.75*30 = 102.25
    assert table.at(9.0, 80.0) == pytest.approx(102.25, rel=1e-12)


def test_below_one_axis_and_above_the_other(table):
    # d1 = -0.5 on the first interval, d2 = 1.5 on the last
    # -0.75*8 + 0.25*10 - 0.75*30 + 2.25*20 = 19.0
    assert table.at(0.0, 80.0) == pytest.approx(19.0, rel=1e-12)
    # d1 = 1.5 on the last interval, d2 = -0.5 on the first
    # -0.75*6 + 2.25*9 - 0.75*17 + 0.25*10 = 5.5
    assert table.at(9.0, 5.0) == pytest.approx(5.5, rel=1e-12)


def test_on_grid_points(table):
    assert table.at(1.0, 10.0) == 5.0
    assert table.at(3.0, 20.0) == 10.0
    assert table.at(7.0, 10.0) == 9.0
    assert table.at(1.0, 60.0) == 20.0
    assert table.at(7.0, 60.0) == 60.0


def test_on_grid_in_one_axis_only(table):
    # d1 = 0 on row 1, d2 = 0.5: 0.5*10 + 0.5*30
    assert table.at(3.0, 40.0) == pytest.approx(20.0, rel=1e-12)
    # d1 = 0.25 on column 2 of the first interval: 0.75*20 + 0.25*30
    assert table.at(1.5, 60.0) == pytest.approx(22.5, rel=1e-12)


def test_single_point_axis_is_not_interpolated_along():
    row = Table([2.0], [10.0, 20.0, 60.0], [[1.0, 3.0, 11.0]])
    assert row.at(5.0, 15.0) == pytest.approx(2.0, rel=1e-12)
    # d2 = 1.5 on the last interval: -0.5*3 + 1.5*11
    assert row.at(-4.0, 80.0) == pytest.approx(15.0, rel=1e-12)

    column = Table([1.0, 3.0], [7.0], [[4.0], [8.0]])
    assert column.at(2.5, 100.0) == pytest.approx(7.0, rel=1e-12)

    point = Table([2.0], [10.0], [[4.0]])
    assert point.at(-1.0, 99.0) == 4.0


def test_lookup_off_a_finite_position_is_refused(table):
    with pytest.raises(TwinageError, match="index_1"):
        table.at(math.nan, 12.0)
    with pytest.raises(TwinageError, match="index_2"):
        table.at(2.0, math.inf)


def test_centres_of_every_interval(table):
    assert table.centres() == [
        Centre(0, 0, 2.0, 15.0),
        Centre(0, 1, 2.0, 40.0),
        Centre(1, 0, 5.0, 15.0),
        Centre(1, 1, 5.0, 40.0),
    ]


def test_centres_of_a_7_by_7_table():
    axis = [float(2 ** n) for n in range(7)]
    table = Table(axis, axis, numpy.ones((7, 7)))
    centres = table.centres()
    assert len(centres) == 36
    assert centres[-1] == Centre(5, 5, 48.0, 48.0)


def test_centres_of_chosen_intervals(table):
    assert table.interval_centres([1], [0]) == [Centre(1, 0, 5.0, 15.0)]
    assert table.interval_centres([1, 0], [1]) == table.interval_centres([0, 1], [1])
    assert table.interval_centres([0, 1], [1]) == [Centre(0, 1, 2.0, 40.0),
                                                   Centre(1, 1, 5.0, 40.0)]


def test_centres_of_a_single_point_axis():
    row = Table([2.0], [10.0, 20.0, 60.0], [[1.0, 3.0, 11.0]])
    assert row.centres() == [Centre(0, 0, 2.0, 15.0), Centre(0, 1, 2.0, 40.0)]


@pytest.mark.parametrize("intervals_1, intervals_2, message", [
    ([2], [0], "interval 2 of index_1"),
    ([-1], [0], "interval -1 of index_1"),
    ([0], [2], "interval 2 of index_2"),
    ([0.5], [0], "not a whole number"),
    ([], [0], "no interval of index_1"),
    ([0], [], "no interval of index_2"),
])
def test_chosen_interval_out_of_range_is_refused(table, intervals_1, intervals_2, message):
    with pytest.raises(TwinageError, match=message):
        table.interval_centres(intervals_1, intervals_2)


def test_split_keeps_the_original_points():
    assert split([1.0, 3.0, 7.0], {1: 2}).tolist() == [1.0, 3.0, 5.0, 7.0]
    assert split([1.0, 3.0, 7.0], {0: 2, 1: 2}).tolist() == [1.0, 2.0, 3.0, 5.0, 7.0]
    assert split([1.0, 3.0, 7.0], {1: 2, 0: 2}).tolist() == [1.0, 2.0, 3.0, 5.0, 7.0]


def test_split_into_several_equal_parts():
    assert split([1.0, 4.0, 7.0], {0: 3}).tolist() == [1.0, 2.0, 3.0, 4.0, 7.0]
    assert split([1.0, 4.0, 7.0], {1: 3, 0: 2}).tolist() == [1.0, 2.5, 4.0, 5.0, 6.0, 7.0]


def test_split_of_the_last_interval_of_a_kit_sized_axis():
    index = [0.1, 0.5, 1.2, 3.0, 7.0, 16.0, 46.8]
    refined = split(index, {5: 2})
    assert refined.tolist() == [0.1, 0.5, 1.2, 3.0, 7.0, 16.0, 31.4, 46.8]


@pytest.mark.parametrize("index, parts, message", [
    ([1.0, 3.0, 7.0], {2: 2}, "interval 2 of index"),
    ([1.0, 3.0, 7.0], {-1: 2}, "interval -1 of index"),
    ([1.0, 3.0, 7.0], {}, "no interval"),
    ([1.0, 3.0, 7.0], {0: 1}, "cannot be cut into 1 parts"),
    ([1.0, 3.0, 7.0], {0: 2.0}, "cannot be cut into 2.0 parts"),
    ([1.0, 3.0, 3.0], {0: 2}, "not strictly increasing"),
    ([], {0: 2}, "empty"),
])
def test_split_refuses_bad_input(index, parts, message):
    with pytest.raises(TwinageError, match=message):
        split(index, parts)


def test_split_refuses_an_interval_too_narrow_to_split():
    low = 1.0
    high = float(numpy.nextafter(low, 2.0))
    with pytest.raises(TwinageError, match="too narrow"):
        split([low, high], {0: 2})


@pytest.mark.parametrize("index_1, index_2, message", [
    ([1.0, 3.0, 3.0], INDEX_2, "index_1 is not strictly increasing"),
    ([3.0, 1.0, 7.0], INDEX_2, "index_1 is not strictly increasing"),
    (INDEX_1, [10.0, 60.0, 20.0], "index_2 is not strictly increasing"),
    ([], INDEX_2, "index_1 is empty"),
    (INDEX_1, [], "index_2 is empty"),
    ([1.0, math.nan, 7.0], INDEX_2, "index_1 holds a value that is not finite"),
    (INDEX_1, [10.0, 20.0, math.inf], "index_2 holds a value that is not finite"),
    ([[1.0, 3.0, 7.0]], INDEX_2, "index_1 must be one-dimensional"),
])
def test_bad_axes_are_refused(index_1, index_2, message):
    with pytest.raises(TwinageError, match=message):
        Table(index_1, index_2, VALUES)


def test_shapes_that_do_not_match_are_refused():
    with pytest.raises(TwinageError, match=r"shape \(2, 3\)"):
        Table(INDEX_1, INDEX_2, VALUES[:2])
    with pytest.raises(TwinageError, match=r"shape \(3, 2\)"):
        Table(INDEX_1, INDEX_2, [row[:2] for row in VALUES])

    # rows follow index_1, so a transposed table is refused
    with pytest.raises(TwinageError, match=r"the axes need \(2, 3\)"):
        Table([1.0, 3.0], INDEX_2, numpy.ones((3, 2)))
    with pytest.raises(TwinageError, match=r"the axes need \(3, 2\)"):
        Table(INDEX_1, [10.0, 20.0], numpy.ones((2, 3)))


def test_ragged_values_are_refused():
    with pytest.raises(TwinageError, match="table values"):
        Table(INDEX_1, INDEX_2, [[5.0, 8.0, 20.0], [6.0, 10.0], [9.0, 17.0, 60.0]])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_values_are_refused(bad):
    values = [row[:] for row in VALUES]
    values[2][1] = bad
    with pytest.raises(TwinageError, match="row 2, column 1"):
        Table(INDEX_1, INDEX_2, values)
