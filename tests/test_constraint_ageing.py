import math

import pytest

from twinagebench.constraints import ageing, check
from twinagebench.constraints.groups import Constraint, Setting
from twinagebench.stamp import Stamp

from conftest import refused, state

NS = 1e-9
HOLD = "D_hold_rising_CLK_rise_constraint"


def test_a_negative_hold_that_grows_and_one_that_crosses_zero_age_by_their_difference():
    fresh = {HOLD: {"RESET_B1": [[-0.300, -0.005, 0.100]]}}
    aged = {HOLD: {"RESET_B1": [[-0.270, 0.003, 0.095]]}}
    rows = ageing.differences("sg13g2_dfrbp_2", fresh, aged, NS)
    assert [row["aged_minus_fresh_ps"] for row in rows] == pytest.approx([30.0, 8.0, -5.0])
    (summary,) = ageing.summary(rows)
    assert (summary["least_ps"], summary["median_ps"], summary["greatest_ps"]) == pytest.approx((-5.0, 8.0, 30.0))


def test_a_table_of_states_also_ages_its_greatest():
    fresh = {HOLD: {"a": [[0.10, 0.20]], "b": [[0.15, 0.10]]}}
    aged = {HOLD: {"a": [[0.11, 0.20]], "b": [[0.15, 0.12]]}}
    found = {row["state"]: row for row in ageing.summary(ageing.differences("cell", fresh, aged, NS))}
    assert sorted(found) == ["a", "b", "greatest"]
    assert found["greatest"]["least_ps"] == pytest.approx(0.0)
    assert found["greatest"]["greatest_ps"] == pytest.approx(0.0)
    assert found["a"]["greatest_ps"] == pytest.approx(10.0)


def test_a_missing_aged_table_or_a_value_that_is_no_number_is_refused():
    fresh = {HOLD: {"RESET_B1": [[0.1]]}}
    refused(lambda: ageing.differences("cell", fresh, {}, NS), "no table")
    refused(lambda: ageing.differences("cell", fresh, {HOLD: {"RESET_B1": [[0.1, 0.2]]}}, NS), "differs in shape")
    refused(lambda: ageing.differences("cell", fresh, {HOLD: {"RESET_B1": [[math.nan]]}}, NS), "not a number")
    refused(lambda: ageing.differences("cell", fresh, fresh, 0.0), "not a positive number")


def test_the_kit_error_is_our_greatest_state_less_the_kit():
    constraint = Constraint("cell", "D", "CLK", "setup_rising", "rise_constraint", "CONSTRAINT_4x4", (0.1,),
                            (0.1, 0.2, 0.3), ((0.110, 0.040, -0.030),), ())
    # 0.125 - 0.110, 0.030 - 0.040 and 0.000 - (-0.030): 15, -10 and 30 ps
    error, magnitude = ageing.kit_error(constraint, {"a": [[0.125, 0.030, 0.000]], "b": [[0.120, 0.020, -0.010]]}, NS)
    assert error == pytest.approx(15.0)
    assert magnitude == pytest.approx(15.0)
    refused(lambda: ageing.kit_error(constraint, {"a": [[0.1]]}, NS), "differs in shape")


class FakeMeasurer:
    """Bisects nothing: every point comes back at the value the test gives it."""
    found = {}
    time = NS

    def __init__(self, cell, corner_names, **ignored):
        setting = Setting(state(RESET_B=1), 0)
        self.constraint = Constraint(cell.name, "D", "CLK", "setup_rising", "rise_constraint", "CONSTRAINT_4x4",
                                     (0.0186,), (0.0186,), ((0.11,),), (setting,))

    def points(self, positions):
        from twinagebench.constraints.tables import Point
        return [Point(corner, self.constraint, self.constraint.settings[0], 0, 0) for corner in ("typ", "aged10y")]

    def measure(self, points):
        return {point.key: self.found[point.corner] for point in points}, {}


@pytest.mark.parametrize("difference, passed", [(0.49e-12, True), (0.51e-12, False), (-0.51e-12, False)])
def test_a_bisected_point_may_differ_from_its_entry_by_half_a_picosecond(tmp_path, monkeypatch, difference, passed):
    for corner in ("typ", "aged10y"):
        path = tmp_path / "constraints" / corner / "sg13g2_dfrbp_2.lib"
        path.parent.mkdir(parents=True)
        path.write_text("/* runs digest: x */\ncell (sg13g2_dfrbp_2) {\n  pin (D) {\n    timing () {\n"
                        '      related_pin : "CLK";\n      timing_type : setup_rising;\n'
                        '      rise_constraint (CONSTRAINT_4x4) {\n        index_1 ("0.0186");\n'
                        '        index_2 ("0.0186");\n        values ( \\\n          "0.12" \\\n        );\n'
                        "      }\n    }\n  }\n}\n")
    monkeypatch.setattr(check, "Measurer", FakeMeasurer)
    FakeMeasurer.found = {"typ": 0.12e-9 + difference, "aged10y": 0.12e-9}
    lines, problems = check.compare(["sg13g2_dfrbp_2"], folder=tmp_path)
    assert len(lines) == 2
    assert (problems == []) is passed


def test_the_kit_error_of_a_refined_table_reads_the_kit_grid_alone():
    constraint = Constraint("cell", "D", "CLK", "setup_rising", "rise_constraint", "CONSTRAINT_4x4", (0.1,),
                            (0.1, 0.15, 0.2), ((0.100, 0.050),), kit_index=((0.1,), (0.1, 0.2)))

    error, magnitude = ageing.kit_error(constraint, {"a": [[0.125, 0.900, 0.040]]}, NS)

    assert error == pytest.approx(7.5) and magnitude == pytest.approx(17.5)
    garbled = Constraint(**{**constraint.__dict__, "index_2": (0.1, 0.15, 0.25)})
    refused(lambda: ageing.kit_error(garbled, {"a": [[0.125, 0.900, 0.040]]}, NS), "differs in shape")


def test_the_report_gives_each_table_its_ageing_and_kit_error():
    setting = Setting(state(RESET_B=1), 0)
    setup = Constraint("sg13g2_dfrbp_2", "D", "CLK", "setup_rising", "rise_constraint", "CONSTRAINT_4x4", (0.1,),
                       (0.1, 0.2), ((0.100, 0.050),), (setting,))
    hold = Constraint("sg13g2_dfrbp_2", "D", "CLK", "hold_rising", "rise_constraint", "CONSTRAINT_4x4", (0.1,),
                      (0.1, 0.2), ((-0.300, -0.100),), (setting,))
    corners = {"typ": {setup.name: {"RESET_B1": [[0.110, 0.060]]}, hold.name: {"RESET_B1": [[-0.300, -0.090]]}},
               "aged10y": {setup.name: {"RESET_B1": [[0.114, 0.061]]}, hold.name: {"RESET_B1": [[-0.270, -0.091]]}}}
    text, found = ageing.report([([setup, hold], corners, NS)], "pytest", Stamp("d" * 64, "e" * 64, "f" * 64))
    assert ("| sg13g2_dfrbp_2 | D_setup_rising_CLK | rise_constraint | 1 | 1 x 2 | 60.0 | 110.0 | 61.0 | 114.0 | +1.00 | "
            "+2.50 | +4.00 | +10.0 | 10.0 |") in text
    assert "grows the most with age is sg13g2_dfrbp_2 D_hold_rising_CLK rise_constraint, by up to +30.00 ps" in text
    assert "falls the most is sg13g2_dfrbp_2 D_hold_rising_CLK rise_constraint, by -1.00 ps" in text
    refused(lambda: ageing.report([([setup], {"typ": corners["typ"]}, NS)], "pytest", Stamp("d" * 64, "e" * 64, "f" * 64)), "no constraint")


def test_the_derate_table_takes_each_constraint_in_ps_without_a_ratio():
    from twinagebench.constraints import derate_rows
    result = {"cell": "sg13g2_dfrbp_2", "time_unit": NS, "constraints": {"corners": {
        "typ": {HOLD: {"RESET_B1": [[-0.300, 0.010]]}}, "aged10y": {HOLD: {"RESET_B1": [[-0.270, 0.004]]}}}}}
    (row,) = derate_rows([result, {"cell": "sg13g2_dlhrq_1", "time_unit": NS}])
    assert (row["arc"], row["state"], row["table"]) == ("D_hold_rising_CLK", "RESET_B1", "rise_constraint")
    assert (row["least_ps"], row["greatest_ps"]) == pytest.approx((-6.0, 30.0))
    assert "least" not in row and "median" not in row


@pytest.mark.parametrize("left_out", ["typ", "aged10y"])
def test_the_derate_table_has_no_row_of_a_table_left_out_at_either_corner(left_out):
    from twinagebench.constraints import derate_rows
    setup = HOLD.replace("hold", "setup")
    corners = {corner: {HOLD: {"RESET_B1": [[-0.300, 0.010]]}, setup: {"RESET_B1": [[0.100, 0.120]]}}
               for corner in ("typ", "aged10y")}
    del corners[left_out][setup]
    rows = derate_rows([{"cell": "sg13g2_dfrbp_2", "time_unit": NS, "constraints": {"corners": corners}}])
    assert [row["arc"] for row in rows] == ["D_hold_rising_CLK"]
