import csv
import json

import pytest

from twinagebench import build, cli, delay_reports, fragments, refinement, spice
from twinagebench.currency.check import Verdict
from twinagebench.stamp import Stamp
from conftest import refused, resolved

STAMP = Stamp("1" * 64, "2" * 64, "3" * 64)


def centre(error, limit, table="cell_rise", corner="typ", arc="CLK_to_Q"):
    return {"corner": corner, "arc": arc, "table": table, "error": error, "limit": limit,
            "passed": abs(error) <= limit}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_miss_of_an_arc_is_kept_in_either_order(order):
    # the larger error is the smaller share of its own bound
    checks = [centre(0.004, 0.002, "cell_rise"), centre(0.009, 0.005, "cell_fall")][::order]

    found = fragments.misses({"centres": checks})

    assert list(found) == [("typ", "CLK_to_Q")]
    assert found[("typ", "CLK_to_Q")]["table"] == "cell_rise"


def test_passing_centres_are_no_miss():
    assert fragments.misses({"centres": [centre(0.002, 0.002), centre(-0.002, 0.002)]}) == {}


def test_misses_are_kept_apart_by_corner_and_arc():
    checks = [centre(0.003, 0.002, corner="typ"), centre(0.003, 0.002, corner="aged10y"),
              centre(0.003, 0.002, arc="CLK_to_Q_N")]

    assert set(fragments.misses({"centres": checks})) == {("typ", "CLK_to_Q"), ("aged10y", "CLK_to_Q"),
                                                      ("typ", "CLK_to_Q_N")}


def row(error, limit, state="RESET_B1", table="cell_rise", interval_1=0):
    return {"cell": "sg13g2_dfrbp_2", "corner": "typ", "arc": "CLK_to_Q", "state": state, "table": table,
            "interval_1": interval_1, "interval_2": 0, "error_ps": error, "limit_ps": limit}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_centre_of_a_table_is_kept_in_either_order(order):
    # the larger error is the smaller share of its own bound
    rows = [row(4.0, 2.0, interval_1=0), row(9.0, 5.0, interval_1=1), row(-1.0, 2.0, interval_1=2)][::order]

    worst = delay_reports.worst_centres(rows)

    assert len(worst) == 1
    assert worst[0]["interval_1"] == 0
    assert worst[0]["centres"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_a_negative_error_is_the_worst_by_its_size(order):
    rows = [row(1.0, 2.0, interval_1=0), row(-1.5, 2.0, interval_1=1)][::order]

    assert delay_reports.worst_centres(rows)[0]["interval_1"] == 1


def test_worst_centres_are_kept_apart_by_state_and_table():
    rows = [row(1.0, 2.0), row(0.5, 2.0), row(0.2, 2.0, state="RESET_B0"), row(0.3, 2.0, table="cell_fall"),
            row(0.4, 2.0, table="cell_fall")]

    worst = delay_reports.worst_centres(rows)

    assert [(found["state"], found["table"], found["error_ps"], found["centres"]) for found in worst] == [
        ("RESET_B1", "cell_rise", 1.0, 2), ("RESET_B0", "cell_rise", 0.2, 1), ("RESET_B1", "cell_fall", 0.4, 2)]


def check(state, table, interval_1, interval_2, measured, interpolated, limit):
    error = interpolated - measured
    return {"corner": "typ", "arc": "CLK_to_Q", "state": state, "table": table, "interval_1": interval_1,
            "interval_2": interval_2, "slew": 0.05 + interval_1 / 10, "load": 0.02 + interval_2 / 100,
            "measured": measured, "interpolated": interpolated, "error": error, "limit": limit,
            "passed": abs(error) <= limit}


def test_written_centres_read_back_as_the_full_list_and_the_worst_of_each_table(tmp_path):
    checks = [check("RESET_B1", "cell_rise", 0, 0, 0.200, 0.201, 0.010),
              check("RESET_B1", "cell_rise", 0, 1, 0.200, 0.195, 0.010),
              check("RESET_B1", "cell_rise", 1, 0, 0.200, 0.202, 0.010),
              check("RESET_B1", "rise_transition", 0, 0, 0.040, 0.0425, 0.002),
              check("RESET_B1", "rise_transition", 0, 1, 0.040, 0.0405, 0.002),
              check("RESET_B0", "cell_rise", 0, 0, 0.210, 0.209, 0.0105)]
    result = {"cell": "sg13g2_dfrbp_2", "time_unit": 1e-9, "centres": checks}
    full_path, worst_path = tmp_path / "build" / "accuracy_centres_full.csv", tmp_path / "reports" / "centres.csv"

    rows = delay_reports.write_centres([result], full_path, "make", STAMP)
    delay_reports.write_worst_centres(rows, worst_path, "make", STAMP)
    full_stamp, full = delay_reports.read_centres(full_path, delay_reports.CENTRE_FIELDS)
    worst_stamp, worst = delay_reports.read_centres(worst_path)

    assert full_stamp == worst_stamp == STAMP
    assert [(found["interval_1"], found["interval_2"], found["error_ps"]) for found in full] == [
        (0, 0, pytest.approx(1.0)), (0, 1, pytest.approx(-5.0)), (1, 0, pytest.approx(2.0)),
        (0, 0, pytest.approx(2.5)), (0, 1, pytest.approx(0.5)), (0, 0, pytest.approx(-1.0))]
    assert [(found["state"], found["table"], found["interval_1"], found["interval_2"], found["error_ps"],
             found["limit_ps"], found["passed"], found["centres"]) for found in worst] == [
        ("RESET_B1", "cell_rise", 0, 1, pytest.approx(-5.0), pytest.approx(10.0), "yes", 3),
        ("RESET_B1", "rise_transition", 0, 0, pytest.approx(2.5), pytest.approx(2.0), "no", 2),
        ("RESET_B0", "cell_rise", 0, 0, pytest.approx(-1.0), pytest.approx(10.5), "yes", 1)]
    assert delay_reports.centre_misses(worst) == [worst[1]]


# derate of the 10-year corner

def written_rows(path):
    lines = path.read_text().splitlines()
    return [line for line in lines if line.startswith("#")], list(csv.DictReader(
        line for line in lines if not line.startswith("#")))


def test_the_derate_writes_every_point_apart_and_one_summary_row_per_table(tmp_path):
    def aged_tables(tables):
        # at every table one point 2 ps faster, two within 0.4 ps, and one 2 ps slower
        return {arc: {state: {kind: [[grid[0][0] - 0.002, grid[0][1] - 0.0004], [grid[1][0] + 0.0004,
                                                                                  grid[1][1] + 0.002]]
                              for kind, grid in kinds.items()} for state, kinds in states.items()}
                for arc, states in tables.items()}

    results = []
    for name in ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1"):
        result = made_up(name, ["typ", "aged10y"], 0.1)
        result["corners"]["aged10y"] = dict(result["corners"]["aged10y"],
                                            tables=aged_tables(result["corners"]["typ"]["tables"]))
        results.append(result)
    results.append(made_up("sg13g2_inv_1", ["typ"], 0.1))
    tables = {(result["cell"], arc, state, kind) for result in results[:2]
              for arc, states in result["corners"]["typ"]["tables"].items()
              for state, kinds in states.items() for kind in kinds}
    path, points, report = tmp_path / "liberty" / "derate.csv", tmp_path / "build" / "points.csv", \
        tmp_path / "reports" / "derate.md"
    path.parent.mkdir()
    report.parent.mkdir()
    digest = STAMP

    delay_reports.write_derate(results, path, points, report, "make", digest)

    point_comments, point_rows = written_rows(points)
    assert len(point_rows) == 4 * len(tables)
    assert {(row["cell"], row["arc"], row["state"], row["table"]) for row in point_rows} == tables
    assert tuple(point_rows[0]) == delay_reports.DERATE_POINT_FIELDS
    assert sorted(float(row["aged_minus_fresh_ps"]) for row in point_rows[:4]) == pytest.approx([-2, -0.4, 0.4, 2])
    comments, summary = written_rows(path)
    assert comments == point_comments == [f"# {line}" for line in delay_reports.header_comment("make", digest)]
    assert tuple(summary[0]) == delay_reports.DERATE_FIELDS
    assert len(summary) == len(tables)
    assert {(row["cell"], row["arc"], row["state"], row["table"]) for row in summary} == tables
    assert {(row["faster_beyond_resolution"], row["within_resolution"], row["slower_beyond_resolution"],
             row["points"]) for row in summary} == {("1", "2", "1", "4")}
    text = report.read_text()
    assert all(line in text for line in STAMP.lines())
    assert f"{len(tables)} of {4 * len(tables)} table points are faster aged" in text
    assert f"{2 * len(tables)} of the {4 * len(tables)} points lie within resolution" in text
    assert points.as_posix() in text.split("## Findings")[1]


def test_the_derate_refuses_results_without_both_corners(tmp_path):
    refused(lambda: delay_reports.write_derate([made_up("sg13g2_dfrbp_2", ["typ"], 0.1)], tmp_path / "derate.csv",
                                       tmp_path / "points.csv", tmp_path / "derate.md", "make", "0" * 64),
            "both corners")


# spread between states

def spread_result(first, second):
    """sg13g2_dfrbp_2 with two of its clear-arc states given as 2 by 2 tables, the others equal to first."""
    cell = build.arcs.cell("sg13g2_dfrbp_2")
    arc = cell.arc("RESET_B", "Q")
    index = {"index_1": [0.02, 2.5], "index_2": [0.001, 0.6]}
    states = {state.name: {"cell_fall": first, "fall_transition": first} for state in arc.states}
    states[arc.states[1].name] = {"cell_fall": second, "fall_transition": first}
    preset = {state.name: {"cell_rise": first, "rise_transition": first} for state in arc.states}
    return {"cell": cell.name, "time_unit": 1e-9, "indexes": {"Q": index, "Q_N": index},
            "corners": {"typ": {"tables": {"RESET_B_to_Q": states, "RESET_B_to_Q_N": preset}}}}, arc


@pytest.mark.parametrize("order", [1, -1])
def test_state_spread_takes_the_widest_grid_corner_in_either_order(order):
    # the states cross over: the second is faster at the first corner and slower at the last
    first, second = [[0.30, 0.50], [0.40, 0.60]], [[0.29, 0.52], [0.41, 0.66]]
    result, arc = spread_result(*[first, second][::order])

    (row,) = [row for row in delay_reports.state_spreads([result], {result["cell"]: resolved(result["cell"])})
              if row["table"] == "cell_fall"]

    assert (row["slew_ns"], row["load_pf"]) == (2.5, 0.6)
    assert row["spread_ps"] == pytest.approx(60.0)
    assert (row["fastest_ps"], row["slowest_ps"]) == (pytest.approx(600.0), pytest.approx(660.0))
    slower = arc.states[1].name if order == 1 else arc.states[0].name
    assert row["slowest"] == slower


def test_state_spread_skips_arcs_of_one_state_and_reports_equal_states_as_zero():
    first = [[0.30, 0.50], [0.40, 0.60]]
    result, _ = spread_result(first, first)

    rows = delay_reports.state_spreads([result], {result["cell"]: resolved(result["cell"])})

    assert {row["arc"] for row in rows} == {"RESET_B_to_Q", "RESET_B_to_Q_N"}
    assert all(row["spread_ps"] == 0 for row in rows)


# one cell or corner by name

def test_an_unknown_cell_is_refused_with_the_known_ones():
    message = refused(lambda: build.some(["sg13g2_nocell_1"]), "unknown cell sg13g2_nocell_1")

    for name in build.arcs.LIBRARY_CELLS:
        assert name in message


def test_an_unknown_corner_is_refused_with_the_known_ones():
    refused(lambda: build.some(["sg13g2_dfrbp_2"], ["nocorner"]), "unknown corner nocorner", "typ", "aged10y")


def test_the_command_line_refuses_an_unknown_cell(capsys):
    assert cli.main(["build", "--cells", "sg13g2_nocell_1"]) == 1

    assert "unknown cell sg13g2_nocell_1" in capsys.readouterr().err


def test_names_are_kept_in_order_and_once():
    assert build.chosen(["b", "a", "b"], ["a", "b", "c"], "cell") == ["b", "a"]


def test_a_stale_committed_fragment_is_refused_before_any_run(tmp_path, monkeypatch):
    stale = tmp_path / "cells" / "typ" / "sg13g2_dlhrq_1.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("/* a fragment without its stamp */\n")
    monkeypatch.setattr(build.characterise, "characterise", None)

    refused(lambda: build.some(["sg13g2_dfrbp_2"], ["typ"], folder=tmp_path), "sg13g2_dlhrq_1.lib", "is stale",
            "runs digest", "make")


def test_a_corner_alone_needs_a_committed_history(tmp_path, monkeypatch):
    grids = tmp_path / "grids.json"
    entry = {"rounds": 0, "indexes": made_up("sg13g2_dfrbp_2", [], 0.1)["indexes"]}
    grids.write_text(json.dumps({"cells": {"sg13g2_dfrbp_2": entry}}))
    monkeypatch.setattr(build, "GRIDS", grids)
    monkeypatch.setattr(build.characterise, "characterise", None)

    refused(lambda: build.some(["sg13g2_dfrbp_2"], ["typ"], folder=tmp_path / "liberty"), "grids.json",
            "no refinement history of sg13g2_dfrbp_2")


def test_a_corner_alone_needs_a_committed_grid(tmp_path, monkeypatch):
    grids = tmp_path / "grids.json"
    grids.write_text('{"cells": {}}')
    monkeypatch.setattr(build, "GRIDS", grids)
    monkeypatch.setattr(build.characterise, "characterise", None)

    refused(lambda: build.some(["sg13g2_dfrbp_2"], ["typ"], folder=tmp_path / "liberty"), grids,
            "no grid for sg13g2_dfrbp_2")


# benchmark

def stage(label, decks, kept, processor, wall):
    return spice.Stage(label, decks, kept, processor, wall, 8)


def test_the_benchmark_adds_the_rounds_of_a_stage_and_keeps_cells_apart():
    ledger = [stage("sg13g2_inv_1 grid0", 4, 1, 10.0, 2.0), stage("sg13g2_inv_1 centres0", 2, 0, 5.0, 1.0),
              stage("sg13g2_inv_1 grid1", 3, 0, 6.0, 1.5), stage("sg13g2_dfrbp_2 grid0", 5, 5, 0.5, 0.25)]

    lines = build.benchmark(ledger, 30.0, 9.0, 8)

    assert lines == [
        "benchmark: sg13g2_inv_1 grid: decks run 6, kept 1, processor 16 s, wall 4 s",
        "benchmark: sg13g2_inv_1 centres: decks run 2, kept 0, processor 5 s, wall 1 s",
        "benchmark: sg13g2_dfrbp_2 grid: decks run 0, kept 5, processor 0 s, wall 0 s",
        "benchmark: build: decks run 8, kept 6, processor 30 s, wall 9 s, 8 cores",
    ]


def made_up(cell_name, corner_names, value):
    cell = build.arcs.cell(cell_name)
    index = {"template": "TIMING_DELAY_7x7ds1", "index_1": [0.02, 0.5], "index_2": [0.001, 0.3]}
    tables = {arc.name: {state.name: {kind: [[value, 2 * value], [3 * value, 4 * value]] for kind in arc.tables}
                         for state in arc.states}
              for arc in cell.arcs}
    capacitance = {pin: {"rise": 0.002, "fall": 0.0021} for pin in cell.inputs}
    return {"cell": cell_name, "time_unit": 1e-9, "area": 10.0, "rounds": 1,
            "indexes": {output: dict(index) for output in cell.outputs},
            "history": [{output: dict(index) for output in cell.outputs}],
            "corners": {corner: {"tables": tables, "capacitance": capacitance} for corner in corner_names},
            "centres": []}


class AllCurrent:
    def __init__(self, *words):
        pass

    def verdict(self, path):
        return Verdict(path)


def test_one_cell_at_one_corner_is_merged_with_the_committed_others(tmp_path, monkeypatch):
    folder = tmp_path / "liberty"
    cells = ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1")
    for corner in ("typ", "aged10y"):
        (folder / "cells" / corner).mkdir(parents=True)
        for name in cells:
            (folder / "cells" / corner / f"{name}.lib").write_text(
                build.liberty.fragment(resolved(name), corner, made_up(name, [corner], 0.1), "make", STAMP))
    before = {path: path.read_bytes() for path in folder.rglob("*.lib")}
    grids = folder / "grids.json"
    fragments.write_grids({name: fragments.grid_entry(made_up(name, [], 0.1)) for name in cells}, "make", STAMP,
                          grids)
    monkeypatch.setattr(build, "GRIDS", grids)
    monkeypatch.setattr(build, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(build, "Currency", AllCurrent)
    monkeypatch.setattr(build, "write_manifests", lambda *words: None)
    built = Stamp("4" * 64, "5" * 64, "3" * 64)
    monkeypatch.setattr(build, "delay_stamps", lambda name, history, corners, kit: {corner: built for corner in corners})
    monkeypatch.setattr(build, "constraint_stage", lambda result, *words, **options: None)
    build.save(made_up("sg13g2_dlhrq_1", ["typ", "aged10y"], 0.1))
    calls = []

    def characterised(cell, corner_names=None, history=None, **options):
        calls.append((cell.name, corner_names, history))
        return made_up(cell.name, corner_names, 0.3)

    monkeypatch.setattr(build.characterise, "characterise", characterised)
    _, left_out, unwritten = build.some(["sg13g2_dlhrq_1"], ["aged10y"], folder=folder, ledger=[])

    assert calls == [("sg13g2_dlhrq_1", ["aged10y"], made_up("sg13g2_dlhrq_1", [], 0.1)["history"])]
    rebuilt = folder / "cells" / "aged10y" / "sg13g2_dlhrq_1.lib"
    assert rebuilt.read_bytes() != before[rebuilt]
    assert "0.3" in rebuilt.read_text() and build.read(rebuilt) == built
    assert all(path.read_bytes() == text for path, text in before.items() if path != rebuilt)
    merged = fragments.merged_path(folder, build.built_corners()["aged10y"]).read_text()
    assert all(f"cell ({name})" in merged for name in cells)
    assert not fragments.merged_path(folder, build.built_corners()["typ"]).exists()
    assert left_out == {}
    assert "sg13g2_dfrbp_2" in unwritten and "sg13g2_dlhrq_1" not in unwritten
    saved = build.load("sg13g2_dlhrq_1")
    assert saved["corners"]["typ"] == made_up("sg13g2_dlhrq_1", ["typ"], 0.1)["corners"]["typ"]
    assert saved["corners"]["aged10y"] == made_up("sg13g2_dlhrq_1", ["aged10y"], 0.3)["corners"]["aged10y"]


# arcs left out

def missed_centre(measured, interpolated, corner="typ", arc="CLK_to_Q", table="cell_rise"):
    limit = refinement.accuracy_limit(measured, 1e-9)
    return {"corner": corner, "arc": arc, "state": "RESET_B1", "table": table, "measured": measured,
            "interpolated": interpolated, "error": interpolated - measured, "limit": limit, "time_unit": 1e-9,
            "passed": abs(interpolated - measured) <= limit}


def test_a_missed_arc_is_left_out_and_the_rest_of_its_cell_stays(tmp_path):
    digest = {"typ": STAMP, "aged10y": STAMP}
    result = made_up("sg13g2_dfrbp_2", ["typ", "aged10y"], 0.1)
    arc_names = [arc.name for arc in build.arcs.cell("sg13g2_dfrbp_2").arcs]
    result["centres"] = [missed_centre(0.200, 0.2112), missed_centre(0.200, 0.2004, arc="CLK_to_Q_N")]
    result["centres"] += [missed_centre(0.200, 0.2112, "aged10y", arc) for arc in arc_names]
    stale = tmp_path / "cells" / "aged10y" / "sg13g2_dfrbp_2.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")

    left_out = fragments.write_fragments(resolved("sg13g2_dfrbp_2"), result, tmp_path, "make", digest)

    assert {corner: sorted(missed) for corner, missed in left_out.items()} == {
        "typ": ["CLK_to_Q"], "aged10y": sorted(arc_names)}
    assert left_out["typ"]["CLK_to_Q"] is result["centres"][0]
    written = (tmp_path / "cells" / "typ" / "sg13g2_dfrbp_2.lib").read_text()
    assert written == build.liberty.fragment(resolved("sg13g2_dfrbp_2"), "typ", result, "make", STAMP,
                                             left_out={"CLK_to_Q"})
    assert not stale.exists()


@pytest.mark.parametrize("order", [1, -1])
def test_the_row_of_a_percent_bound_miss_names_the_worst_centre_in_either_order(order):
    # the larger error in ps is the smaller share of its own bound
    checks = [missed_centre(0.200, 0.2112, table="cell_rise"), missed_centre(0.100, 0.0940, table="cell_fall")]

    (check,) = fragments.misses({"centres": checks[::order]}).values()

    assert fragments.left_out_row("sg13g2_dfrbp_2", "aged10y", "CLK_to_Q", check) == (
        "left-out:sg13g2_dfrbp_2/aged10y/CLK_to_Q  worst interval centre -6.0% against a bound of 5%")


@pytest.mark.parametrize("order", [1, -1])
def test_the_row_of_a_floor_miss_names_the_worst_centre_in_picoseconds_in_either_order(order):
    checks = [missed_centre(0.030, 0.0322, table="cell_rise"), missed_centre(0.020, 0.0224, table="cell_fall")]

    (check,) = fragments.misses({"centres": checks[::order]}).values()

    assert fragments.left_out_row("sg13g2_dlhrq_1", "typ", "D_to_Q", check) == (
        "left-out:sg13g2_dlhrq_1/typ/D_to_Q  worst interval centre +2.4 ps against a bound of 2 ps")


@pytest.mark.parametrize("measured, interpolated, text", [
    (0.200, 0.210008, "+5.004% against a bound of 5%"),
    (0.020, 0.017996, "-2.004 ps against a bound of 2 ps"),
])
def test_a_miss_just_past_its_bound_is_not_rounded_onto_it(measured, interpolated, text):
    check = missed_centre(measured, interpolated)

    assert not check["passed"]
    assert fragments.left_out_row("sg13g2_dfrbp_2", "typ", "CLK_to_Q", check).endswith(text)


def test_the_derate_report_shows_each_constraint_by_the_group_that_carries_its_greatest():
    def row(arc, state):
        return {"cell": "sg13g2_dlhrq_1", "arc": arc, "state": state, "table": "fall_constraint"}
    pulse = [row("RESET_B_min_pulse_width_RESET_B", state) for state in ("GATE0", "D1_GATE1", "greatest")]
    setup = [row("D_setup_falling_GATE", "RESET_B1")]
    for timing in (pulse + setup, setup + pulse[::-1]):
        carried = delay_reports.carried_rows(timing)
        assert sorted((found["arc"], found["state"]) for found in carried) == [
            ("D_setup_falling_GATE", "RESET_B1"), ("RESET_B_min_pulse_width_RESET_B", "greatest")]


def test_the_benchmark_of_one_core_says_core():
    lines = build.benchmark([stage("sg13g2_inv_1 grid0", 4, 1, 10.0, 2.0)], 10.0, 2.0, 1)

    assert lines[-1].endswith(", 1 core")


class StaleStress(AllCurrent):
    def verdict(self, path):
        return Verdict(path, "data/profiles.toml differs from the text it was made with")


def test_an_aged_corner_is_not_built_from_a_stale_stress_table_and_the_reason_is_named(monkeypatch):
    refused(lambda: build.check_stress(StaleStress(), ["aged10y"]), "liberty/stress.csv is stale",
            "data/profiles.toml differs", "python -m twinagebench stress")
    build.check_stress(StaleStress(), ["typ"])
