import re
from pathlib import Path

import pytest

from twinagebench import stress
from conftest import resolved

CASES = Path(__file__).parent / "cases"


def refused(call, text):
    with pytest.raises(stress.StressError, match=re.escape(text)):
        call()


# stress tables

@pytest.mark.parametrize("name, text", [
    ("stress_fraction_text.csv", "row 2 holds a field that is no number"),
    ("stress_short_row.csv", "row 2 does not have 10 fields"),
    ("stress_long_row.csv", "row 2 does not have 10 fields"),
    ("stress_unknown_kind.csv", "row 2: kind 'partial' is not one of"),
    ("stress_fraction_above.csv", "row 2: a fraction, count or shift is out of range"),
    ("stress_columns.csv", "has the columns"),
    ("stress_empty.csv", "holds no row"),
])
def test_a_bad_stress_table_is_refused(name, text):
    refused(lambda: stress.read_stress(CASES / name), text)


def test_a_row_with_a_garbled_period_is_refused():
    refused(lambda: stress.read_stress(CASES / "stress_period_text.csv"), "row 2")


def test_a_missing_stress_table_is_refused(tmp_path):
    refused(lambda: stress.read_stress(tmp_path / "stress.csv"), "is missing")


def test_shifts_of_a_whole_cell():
    cell = resolved("sg13g2_dfrbp_2")
    rows = stress.read_stress(CASES / "stress_dfrbp_2.csv")
    found = stress.shifts(cell, path=CASES / "stress_dfrbp_2.csv")

    assert found == {row["device"]: pytest.approx(row["shift_mv"] * 1e-3) for row in rows}
    assert len(found) == 17


@pytest.mark.parametrize("name, text", [
    ("stress_dfrbp_2_no_xp7.csv", "has no row of sg13g2_dfrbp_2 XP7 under profile toggle"),
    ("stress_no_dfrbp_2.csv", "has no row of sg13g2_dfrbp_2 under profile toggle"),
    ("stress_dfrbp_2_nmos.csv", "names XN2, which is no PMOS of sg13g2_dfrbp_2"),
])
def test_shifts_refuse_a_table_that_does_not_match_the_cell(name, text):
    refused(lambda: stress.shifts(resolved("sg13g2_dfrbp_2"), path=CASES / name), text)


def test_shifts_refuse_a_device_named_twice():
    refused(lambda: stress.shifts(resolved("sg13g2_dfrbp_2"), path=CASES / "stress_dfrbp_2_twice.csv"), "XP1")
