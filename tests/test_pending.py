from pathlib import Path

import pytest

from twinagebench import cli, fragments, pending, refinement
from conftest import refused

CASES = Path(__file__).parent / "cases"


def rows_of(name):
    return pending.accuracy_rows_in(CASES / name)


def test_left_out_rows_are_no_accuracy_rows():
    assert rows_of("pending_left_out.txt") == []
    assert pending.left_out_arcs((CASES / "pending_left_out.txt").read_text()) == [
        ("sg13g2_dfrbp_2", "aged10y", "CLK_to_Q"), ("sg13g2_dlhrq_1", "typ", "D_to_Q")]


@pytest.mark.parametrize("name, found", [
    ("pending_arcs.txt", ["twinagebench:arcs:sg13g2_dfrbp_2  CLK to Q is over its accuracy limit"]),
    ("pending_kit_median.txt", ["spec:ship:typical-corner  the kit median error of the typical corner is over "
                                "its limit"]),
    ("pending_reference_and_timed_path.txt", [
        "twinagebench:reference  the reference simulation disagrees with the library",
        "spec:paths:pipeline  a timed path of the pipeline is over its limit"]),
])
def test_accuracy_rows_are_found(name, found):
    assert rows_of(name) == found


def test_beside_left_out_rows_only_the_accuracy_row_is_found():
    assert rows_of("pending_left_out_and_accuracy.txt") == [
        "spec:accuracy:centres  every interval centre of sg13g2_dfrbp_2 is within the bound"]


@pytest.mark.parametrize("name, words", [
    ("pending_no_key.txt", ["line 3", "no key"]),
    ("pending_left_out_short_key.txt", ["line 2", "left-out:CELL/CORNER/ARC"]),
    ("pending_left_out_no_error.txt", ["line 2", "no measured error"]),
])
def test_a_garbled_pending_list_fails(name, words):
    refused(lambda: rows_of(name), *words)


def test_a_list_of_comments_alone_holds_no_accuracy_row():
    assert rows_of("pending_no_row.txt") == []


def test_an_empty_list_holds_no_accuracy_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("")

    assert pending.accuracy_rows_in(path) == []


def test_a_missing_pending_list_fails(tmp_path):
    refused(lambda: pending.accuracy_rows_in(tmp_path / "pending"), tmp_path / "pending", "missing")


@pytest.mark.parametrize("name, code", [
    ("pending_left_out.txt", 0),
    ("pending_no_row.txt", 0),
    ("pending_left_out_and_accuracy.txt", 1),
    ("pending_left_out_no_error.txt", 1),
    ("absent.txt", 1),
])
def test_the_command_fails_on_an_accuracy_row_or_an_unread_list(name, code, capsys):
    assert cli.main(["pending", str(CASES / name)]) == code

    output = capsys.readouterr()
    if name == "pending_left_out_and_accuracy.txt":
        assert "spec:accuracy:centres" in output.out and "left-out:" not in output.out


def missed(measured, interpolated):
    return {"error": interpolated - measured, "measured": measured, "time_unit": 1e-9,
            "limit": refinement.accuracy_limit(measured, 1e-9)}


@pytest.mark.parametrize("check", [missed(0.200, 0.2112), missed(0.020, 0.0176)])
def test_the_build_writes_left_out_rows_that_the_list_takes(check):
    row = fragments.left_out_row("sg13g2_dfrbp_2", "aged10y", "CLK_to_Q", check)

    assert pending.accuracy_rows(row) == []
    assert pending.left_out_arcs(row) == [("sg13g2_dfrbp_2", "aged10y", "CLK_to_Q")]
