import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from twinagebench import arcs, liberty, stamp
from twinagebench.kit import Kit, Template
from twinagebench.stamp import Stamp
from twinagebench.corners import Corner
from conftest import refused, resolved

CASES = Path(__file__).parent / "cases"
CELL = "sg13g2_dfrbp_2"
COMMAND = "pytest tests/test_liberty.py"
STAMP = Stamp("d" * 64, "e" * 64, "f" * 64)
OTHER = Stamp("a" * 64, "e" * 64, "f" * 64)
READING = "c" * 64
TYP = Corner("typ", 1.2, 25.0, False)
TEMPLATE = Template("case_delay_2x2", "input_net_transition", "total_output_net_capacitance",
                    [0.02, 0.5], [0.001, 0.3])

# made-up values whose digits give their row (index_1) and column (index_2)
TABLES = {
    "CLK_to_Q": {"cell_rise": [[0.111, 0.112], [0.121, 0.122]],
                 "cell_fall": [[0.211, 0.212], [0.221, 0.222]],
                 "rise_transition": [[0.0311, 0.312], [0.0321, 0.322]],
                 "fall_transition": [[0.0411, 0.412], [0.0421, 0.422]]},
    "CLK_to_Q_N": {"cell_rise": [[0.511, 0.512], [0.521, 0.522]],
                   "cell_fall": [[0.611, 0.612], [0.621, 0.622]],
                   "rise_transition": [[0.0711, 0.712], [0.0721, 0.722]],
                   "fall_transition": [[0.0811, 0.812], [0.0821, 0.822]]},
}
# clear and preset arcs: four states, the slowest differing by point
CLEAR_STATES = ("CLK0_D0", "CLK0_D1", "CLK1_D0", "CLK1_D1")
CLEAR_TABLES = {
    "RESET_B_to_Q": {state: {"cell_fall": [[0.9 + number / 1000, 0.95], [0.99, 0.9 + number / 100]],
                             "fall_transition": [[0.05, 0.4], [0.06, 0.41]]}
                     for number, state in enumerate(CLEAR_STATES)},
    "RESET_B_to_Q_N": {state: {"cell_rise": [[0.8, 0.85 + number / 1000], [0.88, 0.89]],
                               "rise_transition": [[0.04, 0.3], [0.05, 0.31]]}
                       for number, state in enumerate(CLEAR_STATES)},
}
CAPACITANCE = {"CLK": {"rise": 0.0021, "fall": 0.0019},
               "D": {"rise": 0.0014, "fall": 0.0016},
               "RESET_B": {"rise": 0.0031, "fall": 0.0033}}


def result():
    index = {"template": TEMPLATE.name, "index_1": TEMPLATE.index_1, "index_2": TEMPLATE.index_2}
    return {
        "cell": CELL,
        "area": 54.432,
        "indexes": {"Q": dict(index), "Q_N": dict(index)},
        "corners": {"typ": {
            "tables": {**{arc: {"RESET_B1": tables} for arc, tables in TABLES.items()}, **CLEAR_TABLES},
            "capacitance": CAPACITANCE,
        }},
    }


def write_fragment(folder, source_digest, name=CELL):
    path = Path(folder) / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.fragment(resolved(CELL), "typ", result(), COMMAND, source_digest))
    return path


@pytest.fixture(scope="module")
def header():
    return Kit().header("typ")


# slowest state

def test_slowest_takes_greatest_in_both_orders():
    first = {"cell_rise": [[1.0, 4.0], [3.0, 2.0]], "cell_fall": [[5.0, 1.0], [1.0, 5.0]]}
    second = {"cell_rise": [[2.0, 3.0], [1.0, 4.0]], "cell_fall": [[1.0, 6.0], [6.0, 1.0]]}
    expected = {"cell_rise": [[2.0, 4.0], [3.0, 4.0]], "cell_fall": [[5.0, 6.0], [6.0, 5.0]]}

    assert liberty.slowest({"SCE0": first, "SCE1": second}) == expected
    assert liberty.slowest({"SCE1": second, "SCE0": first}) == expected


def test_slowest_follows_states_that_cross_over():
    # one state is slower at small loads, the other at large loads
    small_slow = {"cell_rise": [[0.30, 0.50], [0.40, 0.60]]}
    large_slow = {"cell_rise": [[0.25, 0.55], [0.35, 0.65]]}
    expected = {"cell_rise": [[0.30, 0.55], [0.40, 0.65]]}

    assert liberty.slowest({"SCE0": small_slow, "SCE1": large_slow}) == expected
    assert liberty.slowest({"SCE1": large_slow, "SCE0": small_slow}) == expected


@pytest.mark.parametrize("other", [
    [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]],
    [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]],
    [[1.0, 2.0], [3.0, 4.0, 5.0]],
    [[1.0, 2.0], [3.0]],
])
def test_slowest_refuses_tables_of_different_shapes(other):
    square = {"cell_rise": [[1.0, 2.0], [3.0, 4.0]]}

    refused(lambda: liberty.slowest({"SCE0": square, "SCE1": {"cell_rise": other}}), "cell_rise", "SCE1")
    refused(lambda: liberty.slowest({"SCE1": {"cell_rise": other}, "SCE0": square}), "cell_rise", "SCE0")


def test_slowest_refuses_states_with_different_tables():
    refused(lambda: liberty.slowest({"SCE0": {"cell_rise": [[1.0]], "cell_fall": [[1.0]]},
                                     "SCE1": {"cell_rise": [[2.0]]}}), "SCE0", "SCE1")


def test_slowest_refuses_no_state():
    refused(lambda: liberty.slowest({}), "no state")


# stamps

def test_the_stamp_reads_what_fragment_wrote(tmp_path):
    assert stamp.read(write_fragment(tmp_path, STAMP)) == STAMP


def test_a_file_without_a_runs_digest_is_refused():
    path = CASES / "liberty_no_digest.lib"

    refused(lambda: stamp.read(path), path, "runs digest")


def test_a_missing_file_has_no_stamp(tmp_path):
    refused(lambda: stamp.read(tmp_path / "absent.lib"), tmp_path / "absent.lib")


# merge

def test_the_merged_stamp_follows_each_fragment(tmp_path, header):
    first = write_fragment(tmp_path / "first", STAMP)
    other = write_fragment(tmp_path / "other", OTHER)

    one = stamp.parse(liberty.merge(TYP, [first], header, COMMAND, READING, [TEMPLATE]), "one")
    two = stamp.parse(liberty.merge(TYP, [other], header, COMMAND, READING, [TEMPLATE]), "two")

    assert one.runs != two.runs
    assert one.reading == two.reading
    assert one.setup == two.setup == STAMP.setup
    assert one == Stamp.derived(READING, [STAMP])


def test_merge_refuses_fragment_without_stamp(header):
    path = CASES / "liberty_no_digest.lib"

    refused(lambda: liberty.merge(TYP, [path], header, COMMAND, READING, [TEMPLATE]), path, "runs digest")


def test_merge_refuses_a_missing_constraint_fragment(tmp_path, header):
    cell = write_fragment(tmp_path, STAMP)
    missing = tmp_path / "constraints" / f"{CELL}.lib"

    refused(lambda: liberty.constraint_templates([missing]), missing, "cannot be read")
    refused(lambda: liberty.merge(TYP, [cell], header, COMMAND, READING, [TEMPLATE], constraints={CELL: missing}),
            missing, "cannot be read")


@pytest.fixture
def merged(tmp_path, header):
    text = liberty.merge(TYP, [write_fragment(tmp_path, STAMP)], header, COMMAND, READING, [TEMPLATE])
    path = tmp_path / "merged.lib"
    path.write_text(text)
    return path


def named(groups, name):
    found = [group for group in groups if str(group.args[0]).strip('"') == name]
    assert len(found) == 1, name
    return found[0]


def test_merged_library_names_corner_and_sources(merged):
    library = parse_liberty(merged.read_text())

    assert str(library.args[0]) == "twinagebench_typ_1p20V_25C"
    assert stamp.read(merged) == Stamp.derived(READING, [STAMP])
    assert COMMAND in merged.read_text().splitlines()[0]
    template = named(library.get_groups("lu_table_template"), TEMPLATE.name)
    assert template.get_array("index_1").tolist() == [TEMPLATE.index_1]
    assert float(library.get_attribute("slew_derate_from_library")) == 1


def test_merged_cell_pins_and_storage(merged):
    cell = named(parse_liberty(merged.read_text()).get_groups("cell"), CELL)

    assert float(cell.get_attribute("area")) == pytest.approx(54.432)
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"CLK", "D", "RESET_B", "Q", "Q_N"}
    assert str(pins["CLK"].get_attribute("clock")) == "true"
    assert pins["D"].get_attribute("clock") is None
    for pin, values in CAPACITANCE.items():
        assert float(pins[pin].get_attribute("rise_capacitance")) == values["rise"]
        assert float(pins[pin].get_attribute("fall_capacitance")) == values["fall"]
    assert str(pins["Q"].get_attribute("function")).strip('"') == "IQ"
    assert str(pins["Q_N"].get_attribute("function")).strip('"') == "IQN"

    storage = cell.get_groups("ff")
    assert len(storage) == 1
    assert [str(arg) for arg in storage[0].args] == ["IQ", "IQN"]
    assert str(storage[0].get_attribute("clear")).strip('"') == "!RESET_B"
    assert str(storage[0].get_attribute("clocked_on")).strip('"') == "CLK"
    assert str(storage[0].get_attribute("next_state")).strip('"') == "D"


@pytest.mark.parametrize("pin, arc", [("Q", "CLK_to_Q"), ("Q_N", "CLK_to_Q_N")])
def test_merged_tables_keep_rows_and_columns(merged, pin, arc):
    cell = named(parse_liberty(merged.read_text()).get_groups("cell"), CELL)
    timings = [timing for timing in named(cell.get_groups("pin"), pin).get_groups("timing")
               if str(timing.get_attribute("related_pin")).strip('"') == "CLK"]

    # one state per clock arc, so the slowest group is the only one
    assert len(timings) == 1
    timing = timings[0]
    assert str(timing.get_attribute("timing_type")) == "rising_edge"
    assert str(timing.get_attribute("related_pin")).strip('"') == "CLK"
    assert timing.get_attribute("when") is None
    for kind, values in TABLES[arc].items():
        table = timing.get_groups(kind)[0]
        assert str(table.args[0]) == TEMPLATE.name
        assert table.get_array("index_1").tolist() == [TEMPLATE.index_1]
        assert table.get_array("index_2").tolist() == [TEMPLATE.index_2]
        numpy.testing.assert_array_equal(table.get_array("values"), numpy.array(values))


# derate table

FRESH = {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[0.10, 0.20], [0.40, 0.50]]}}}}
AGED = {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[0.11, 0.19], [0.44, 0.50]]}}}}
NS = 1e-9


def test_derate_rows_give_aged_over_fresh_and_aged_minus_fresh_in_ps():
    rows = liberty.derate_rows(CELL, FRESH, AGED, NS)

    ratios = {(row["slew_index"], row["load_index"]): row["ratio"] for row in rows}
    assert ratios == pytest.approx({(0, 0): 1.1, (0, 1): 0.95, (1, 0): 1.1, (1, 1): 1.0})
    differences = {(row["slew_index"], row["load_index"]): row["aged_minus_fresh_ps"] for row in rows}
    assert differences == pytest.approx({(0, 0): 10.0, (0, 1): -10.0, (1, 0): 40.0, (1, 1): 0.0})
    assert {(row["cell"], row["arc"], row["state"], row["table"]) for row in rows} == {
        (CELL, "CLK_to_Q", "RESET_B1", "cell_rise")}


def test_derate_rows_take_the_time_unit_given():
    # the same tables in ps: a difference of 10 units is 10 ps, not 10 ns
    fresh = {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[100.0, 200.0]]}}}}
    aged = {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[110.0, 200.4]]}}}}

    rows = liberty.derate_rows(CELL, fresh, aged, 1e-12)

    assert [row["aged_minus_fresh_ps"] for row in rows] == pytest.approx([10.0, 0.4])
    assert [row["class"] for row in rows] == ["slower", "within"]


def one_point(difference_ps, fresh=0.2):
    """Fresh and aged tables in ns of one point whose aged value lies difference_ps from the fresh one."""
    return ({"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[fresh]]}}}},
            {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[fresh + difference_ps * 1e-3]]}}}})


@pytest.mark.parametrize("difference_ps, kind", [
    (-0.5001, "faster"), (-0.5, "within"), (-0.4999, "within"), (0.0, "within"),
    (0.4999, "within"), (0.5, "within"), (0.5001, "slower"), (-12.0, "faster"), (12.0, "slower")])
def test_a_point_is_faster_or_slower_only_beyond_the_resolution(difference_ps, kind):
    (row,) = liberty.derate_rows(CELL, *one_point(difference_ps), NS)

    assert row["aged_minus_fresh_ps"] == pytest.approx(difference_ps, abs=1e-9)
    assert row["class"] == kind
    (summary,) = liberty.derate_summary([row])
    assert [summary[key] for key in ("faster_beyond_resolution", "within_resolution",
                                     "slower_beyond_resolution", "points")] == [
        kind == "faster", kind == "within", kind == "slower", 1]


def test_a_ratio_below_1_within_the_resolution_is_no_finding():
    # 0.9999 on a 2 ns delay is 0.2 ps: below 1, yet within what the step rule resolves
    (row,) = liberty.derate_rows(CELL, *one_point(-0.2, fresh=2.0), NS)

    assert row["ratio"] == pytest.approx(0.9999)
    assert row["class"] == "within"


@pytest.mark.parametrize("value", [0.0, -0.1])
def test_derate_rows_refuse_non_positive_fresh_value(value):
    fresh = {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[0.10, 0.20], [value, 0.50]]}}}}

    refused(lambda: liberty.derate_rows(CELL, fresh, AGED, NS), CELL, "CLK_to_Q", "cell_rise", "not positive")


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan"), float("inf")])
def test_derate_rows_refuse_a_garbled_aged_value(value):
    aged = {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[0.11, 0.19], [value, 0.50]]}}}}

    refused(lambda: liberty.derate_rows(CELL, FRESH, aged, NS), CELL, "CLK_to_Q", "cell_rise", "aged value",
            "slew index 1", "load index 0")


@pytest.mark.parametrize("aged", [
    {"tables": {}},
    {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_fall": [[0.11, 0.19], [0.44, 0.50]]}}}},
    {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[0.11, 0.19]]}}}},
    {"tables": {"CLK_to_Q": {"RESET_B1": {"cell_rise": [[0.11, 0.19, 0.3], [0.44, 0.50, 0.6]]}}}},
])
def test_derate_rows_refuse_missing_or_other_aged_table(aged):
    refused(lambda: liberty.derate_rows(CELL, FRESH, aged, NS), CELL, "CLK_to_Q", "cell_rise", "aged")


@pytest.mark.parametrize("time_unit", [0.0, -1e-9, float("nan"), None, "1ns"])
def test_derate_rows_refuse_a_time_unit_that_is_no_positive_number(time_unit):
    refused(lambda: liberty.derate_rows(CELL, FRESH, AGED, time_unit), CELL, "time unit")


def summary_rows(ratios, differences_ps=None):
    differences_ps = differences_ps or [0.0] * len(ratios)
    return [{"cell": CELL, "arc": "CLK_to_Q", "state": "RESET_B1", "table": "cell_rise", "ratio": ratio,
             "aged_minus_fresh_ps": difference} for ratio, difference in zip(ratios, differences_ps)]


@pytest.mark.parametrize("ratios", [[0.9, 1.05, 1.2], [1.2, 1.05, 0.9], [1.05, 1.2, 0.9]])
def test_derate_summary_least_median_greatest(ratios):
    (summary,) = liberty.derate_summary(summary_rows(ratios))

    assert summary["least"] == 0.9
    assert summary["median"] == 1.05
    assert summary["greatest"] == 1.2
    assert summary["points"] == 3


def test_derate_summary_counts_add_up_to_the_points():
    differences = [-3.0, -0.5001, -0.4999, 0.0, 0.4999, 0.5001, 7.0]
    rows = summary_rows([1.0 + difference / 1000 for difference in differences], differences)

    (summary,) = liberty.derate_summary(rows)

    assert (summary["faster_beyond_resolution"], summary["within_resolution"],
            summary["slower_beyond_resolution"]) == (2, 3, 2)
    assert summary["points"] == len(differences) == (
        summary["faster_beyond_resolution"] + summary["within_resolution"] + summary["slower_beyond_resolution"])


def test_derate_summary_keeps_tables_apart():
    rows = summary_rows([1.1, 1.3], [3.0, 9.0]) + [
        dict(row, table="cell_fall") for row in summary_rows([0.8, 0.9], [-4.0, -0.3])]

    summaries = {summary["table"]: summary for summary in liberty.derate_summary(rows)}

    assert (summaries["cell_rise"]["least"], summaries["cell_rise"]["greatest"]) == (1.1, 1.3)
    assert (summaries["cell_fall"]["least"], summaries["cell_fall"]["greatest"]) == (0.8, 0.9)
    assert summaries["cell_fall"]["median"] == pytest.approx(0.85)
    assert [summaries["cell_fall"][key] for key in ("faster_beyond_resolution", "within_resolution",
                                                    "slower_beyond_resolution", "points")] == [1, 1, 0, 2]
    assert [summaries["cell_rise"][key] for key in ("faster_beyond_resolution", "within_resolution",
                                                    "slower_beyond_resolution", "points")] == [0, 0, 2, 2]


@pytest.mark.parametrize("pin, arc, kind, timing_type", [("Q", "RESET_B_to_Q", "cell_fall", "clear"),
                                                         ("Q_N", "RESET_B_to_Q_N", "cell_rise", "preset")])
def test_clear_arcs_give_each_state_and_the_slowest(merged, pin, arc, kind, timing_type):
    cell = named(parse_liberty(merged.read_text()).get_groups("cell"), CELL)
    timings = [timing for timing in named(cell.get_groups("pin"), pin).get_groups("timing")
               if str(timing.get_attribute("related_pin")).strip('"') == "RESET_B"]

    # four states with when and sdf_cond, and one group without when
    conditioned = {str(timing.get_attribute("when")).strip('"'): timing for timing in timings
                   if timing.get_attribute("when") is not None}
    assert set(conditioned) == {"!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"}
    assert str(conditioned["CLK&!D"].get_attribute("sdf_cond")).strip('"') == "CLK == 1'b1 && D == 1'b0"
    default = [timing for timing in timings if timing.get_attribute("when") is None]
    assert len(default) == 1
    assert str(default[0].get_attribute("timing_type")) == timing_type
    slowest = default[0].get_groups(kind)[0].get_array("values").tolist()
    expected = liberty.slowest(CLEAR_TABLES[arc])[kind]
    assert slowest == expected
    assert not default[0].get_groups("cell_rise" if kind == "cell_fall" else "cell_fall")


# scan flip-flop with clear and preset

def scan_result():
    """sg13g2_sdfbbp_1 with made-up tables whose value grows with the state's place in its arc."""
    cell = arcs.cell("sg13g2_sdfbbp_1")
    index = {"template": TEMPLATE.name, "index_1": TEMPLATE.index_1, "index_2": TEMPLATE.index_2}
    tables = {}
    for arc in cell.arcs:
        tables[arc.name] = {state.name: {kind: [[0.1 + number / 100, 0.2], [0.3, 0.4 + number / 100]]
                                         for kind in arc.tables}
                            for number, state in enumerate(arc.states)}
    capacitance = {pin: {"rise": 0.002, "fall": 0.0021} for pin in cell.inputs}
    return cell, {"cell": cell.name, "area": 63.504, "indexes": {"Q": dict(index), "Q_N": dict(index)},
                  "corners": {"typ": {"tables": tables, "capacitance": capacitance}}}


def test_scan_flip_flop_fragment_states_its_storage_and_every_state(tmp_path, header):
    cell, found = scan_result()
    path = tmp_path / f"{cell.name}.lib"
    path.write_text(liberty.fragment(resolved(cell.name), "typ", found, COMMAND, STAMP))
    library = parse_liberty(liberty.merge(TYP, [path], header, COMMAND, READING, [TEMPLATE]))
    group = named(library.get_groups("cell"), cell.name)

    (storage,) = group.get_groups("ff")
    assert str(storage.get_attribute("next_state")).strip('"') == "(SCE*SCD)+(!SCE*D)"
    assert str(storage.get_attribute("preset")).strip('"') == "!SET_B"
    assert str(storage.get_attribute("clear_preset_var1")) == "H"
    assert str(storage.get_attribute("clear_preset_var2")) == "L"
    for pin in ("Q", "Q_N"):
        timings = named(group.get_groups("pin"), pin).get_groups("timing")
        for arc in (arc for arc in cell.arcs if arc.pin == pin):
            mine = [timing for timing in timings if str(timing.get_attribute("related_pin")).strip('"') ==
                    arc.related_pin]
            whens = sorted(str(timing.get_attribute("when")).strip('"') for timing in mine
                           if timing.get_attribute("when") is not None)
            assert whens == sorted(state.when for state in arc.states)
            (default,) = [timing for timing in mine if timing.get_attribute("when") is None]
            assert str(default.get_attribute("timing_type")) == arc.timing_type
            last = found["corners"]["typ"]["tables"][arc.name][arc.states[-1].name]
            for kind in arc.tables:
                numpy.testing.assert_allclose(default.get_groups(kind)[0].get_array("values"), last[kind],
                                              rtol=1e-6)


# latches and the clock gate

LATCHES = ("sg13g2_dlhrq_1", "sg13g2_dllrq_1")
CLOCK_GATE = "sg13g2_slgcp_1"
GATE_ROLES = {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin", "SCE": "clock_gate_test_pin",
              "GCLK": "clock_gate_out_pin"}


def made_up_result(cell):
    """Made-up tables whose states cross over: a later state is slower at the first load, faster at the last."""
    index = {"template": TEMPLATE.name, "index_1": TEMPLATE.index_1, "index_2": TEMPLATE.index_2}
    tables = {}
    for arc in cell.arcs:
        tables[arc.name] = {state.name: {kind: [[0.1 + number / 100, 0.25 - number / 100],
                                                [0.3 + number / 100, 0.45 - number / 100]]
                                         for kind in arc.tables}
                            for number, state in enumerate(arc.states)}
    capacitance = {pin: {"rise": 0.002 + number / 10000, "fall": 0.0019 + number / 10000}
                   for number, pin in enumerate(cell.inputs)}
    return {"cell": cell.name, "area": 27.216, "indexes": {output: dict(index) for output in cell.outputs},
            "corners": {"typ": {"tables": tables, "capacitance": capacitance}}}


def write_cell_fragment(folder, name):
    path = Path(folder) / f"{name}.lib"
    path.write_text(liberty.fragment(resolved(name), "typ", made_up_result(arcs.cell(name)), COMMAND, STAMP))
    return path


def merged_cell(folder, header, name):
    text = liberty.merge(TYP, [write_cell_fragment(folder, name)], header, COMMAND, READING, [TEMPLATE])
    return named(parse_liberty(text).get_groups("cell"), name)


def text_of(group, attribute):
    return str(group.get_attribute(attribute)).strip('"')


def related(timings, pin):
    return [timing for timing in timings if text_of(timing, "related_pin") == pin]


@pytest.mark.parametrize("name, enable, function, edge", [
    ("sg13g2_dlhrq_1", "GATE", "GATE", "rising_edge"),
    ("sg13g2_dllrq_1", "GATE_N", "!GATE_N", "falling_edge"),
])
def test_latch_fragment_states_its_latch_group_and_arcs(tmp_path, header, name, enable, function, edge):
    cell = merged_cell(tmp_path, header, name)
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}

    assert not cell.get_groups("ff")
    (storage,) = cell.get_groups("latch")
    assert [str(arg) for arg in storage.args] == ["IQ", "IQN"]
    assert (text_of(storage, "enable"), text_of(storage, "data_in"), text_of(storage, "clear")) == \
        (function, "D", "!RESET_B")
    assert [pin for pin, group in pins.items() if group.get_attribute("clock") is not None] == [enable]
    assert text_of(pins[enable], "clock") == "true"
    assert cell.get_attribute("clock_gating_integrated_cell") is None

    timings = pins["Q"].get_groups("timing")
    (data,) = related(timings, "D")
    assert (text_of(data, "timing_type"), text_of(data, "timing_sense")) == ("combinational", "positive_unate")
    assert data.get_attribute("when") is None
    (clock,) = related(timings, enable)
    assert (text_of(clock, "timing_type"), text_of(clock, "timing_sense")) == (edge, "non_unate")


def test_clock_gate_fragment_names_its_pins_and_passing_states(tmp_path, header):
    cell = merged_cell(tmp_path, header, CLOCK_GATE)
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    arc = arcs.cell(CLOCK_GATE).arc("CLK", "GCLK")
    tables = made_up_result(arcs.cell(CLOCK_GATE))["corners"]["typ"]["tables"][arc.name]

    assert text_of(cell, "clock_gating_integrated_cell") == "latch_posedge_precontrol"
    assert set(pins) == set(GATE_ROLES)
    for pin, group in pins.items():
        for role in GATE_ROLES.values():
            if role == GATE_ROLES[pin]:
                assert text_of(group, role) == "true", f"{pin} lacks {role}"
            else:
                assert group.get_attribute(role) is None, f"{pin} carries {role}"
    assert text_of(pins["GCLK"], "function") == "CLK * IQ"
    assert text_of(pins["GCLK"], "state_function") == "CLK * IQ"
    (storage,) = cell.get_groups("latch")
    assert (text_of(storage, "enable"), text_of(storage, "data_in")) == ("!CLK", "GATE + SCE")

    # three states, each with its own tables, and the slowest of them without when
    timings = pins["GCLK"].get_groups("timing")
    assert len(timings) == 4 and len(related(timings, "CLK")) == 4
    for timing in timings:
        assert (text_of(timing, "timing_type"), text_of(timing, "timing_sense")) == \
            ("combinational", "positive_unate")
    conditioned = {text_of(timing, "when"): timing for timing in timings if timing.get_attribute("when") is not None}
    assert set(conditioned) == {"!GATE&SCE", "GATE&!SCE", "GATE&SCE"}
    for state in arc.states:
        values = conditioned[state.when].get_groups("cell_rise")[0].get_array("values")
        numpy.testing.assert_allclose(values, tables[state.name]["cell_rise"], rtol=1e-6)
    (default,) = [timing for timing in timings if timing.get_attribute("when") is None]
    numpy.testing.assert_allclose(default.get_groups("cell_fall")[0].get_array("values"),
                                  liberty.slowest(tables)["cell_fall"], rtol=1e-6)


@pytest.fixture
def latch_library(tmp_path, header):
    fragments = [write_cell_fragment(tmp_path, name) for name in (*LATCHES, CLOCK_GATE)]
    path = tmp_path / "latches.lib"
    path.write_text(liberty.merge(TYP, fragments, header, COMMAND, READING, [TEMPLATE]))
    return path


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on the path, so the library cannot be read by it"
    return found


def test_opensta_reads_the_latches_and_clock_gate_without_warning(latch_library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {latch_library}\n"
                      "foreach cell [get_lib_cells */*] { puts \"read [get_full_name $cell]\" }\n")

    finished = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)

    log = finished.stdout + finished.stderr
    assert finished.returncode == 0, log
    assert not [line for line in log.splitlines() if line.startswith(("Warning", "Error"))], log
    read = sorted(line.split("/")[-1] for line in log.splitlines() if line.startswith("read "))
    assert read == sorted((*LATCHES, CLOCK_GATE)), log


def test_yosys_full_reader_takes_the_latches_and_clock_gate(latch_library):
    finished = subprocess.run([tool("yosys"), "-p", f"read_liberty {latch_library}"],
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)

    log = finished.stdout + finished.stderr
    assert finished.returncode == 0, log
    assert "ERROR" not in log, log
    assert "Imported 3 cell types" in log, log


# arcs left out

def timing_groups(text):
    """(pin, related pin, when) of every timing group of a fragment, with repeats."""
    cell = parse_liberty(text)
    return sorted((str(pin.args[0]), text_of(timing, "related_pin"), text_of(timing, "when"))
                  for pin in cell.get_groups("pin") for timing in pin.get_groups("timing"))


# the clear arc writes four states and the slowest group, the clock arc of one state only the slowest
@pytest.mark.parametrize("left_out, pin, related_pin, groups", [("RESET_B_to_Q", "Q", "RESET_B", 5),
                                                                ("CLK_to_Q_N", "Q_N", "CLK", 1)])
def test_a_left_out_arc_loses_every_timing_group_and_the_others_stay(left_out, pin, related_pin, groups):
    whole = timing_groups(liberty.fragment(resolved(CELL), "typ", result(), COMMAND, STAMP))

    without = timing_groups(liberty.fragment(resolved(CELL), "typ", result(), COMMAND, STAMP, left_out={left_out}))

    assert len([group for group in whole if group[:2] == (pin, related_pin)]) == groups
    assert without == [group for group in whole if group[:2] != (pin, related_pin)]


def test_a_fragment_refuses_to_leave_out_an_arc_the_cell_lacks():
    refused(lambda: liberty.fragment(resolved(CELL), "typ", result(), COMMAND, STAMP, left_out={"D_to_Q"}),
            CELL, "D_to_Q")


def test_a_fragment_refuses_to_leave_out_every_arc():
    every = {arc.name for arc in arcs.cell(CELL).arcs}

    refused(lambda: liberty.fragment(resolved(CELL), "typ", result(), COMMAND, STAMP, left_out=every),
            "every arc")
