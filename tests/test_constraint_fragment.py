import shutil
import subprocess
from pathlib import Path

import pytest

from twinagebench import liberty
from twinagebench.constraints import check, fragment
from twinagebench.constraints.groups import Constraint, Setting
from test_liberty import COMMAND, READING, STAMP, TEMPLATE, TYP, result

from conftest import refused, resolved, state

CASES = Path(__file__).parent / "cases"
INDEX = (0.0186, 0.51636)
SETUP = Constraint("sg13g2_dfrbp_2", "D", "CLK", "setup_rising", "rise_constraint", "CONSTRAINT_4x4", INDEX, INDEX,
                   ((0.11, 0.04), (0.27, 0.19)), (Setting(state(RESET_B=1), 0),))
PULSES = tuple(Setting(state(D=level, RESET_B=1), 1 - level) for level in (0, 1))
PULSE = Constraint("sg13g2_dfrbp_2", "CLK", "CLK", "min_pulse_width", "rise_constraint", "mpw_CONSTRAINT_4x4", INDEX,
                   None, ((0.137, 0.852),), PULSES)
# the first state is the greater at the fast slew and the second at the slow one
TABLES = {SETUP.name: {"RESET_B1": [[0.12476, 0.05011], [0.28133, 0.19902]]},
          PULSE.name: {"D0_RESET_B1": [[0.14282, 0.61]], "D1_RESET_B1": [[0.08936, 0.64014]]}}


def constraint_fragment(tmp_path, tables=TABLES, stamp=STAMP):
    text = fragment.text("sg13g2_dfrbp_2", [PULSE, SETUP], tables, COMMAND, stamp, ["typ", "aged10y"])
    path = tmp_path / "constraints" / "typ" / "sg13g2_dfrbp_2.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def cell_fragment(tmp_path):
    path = tmp_path / "cells" / "typ" / "sg13g2_dfrbp_2.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.fragment(resolved("sg13g2_dfrbp_2"), "typ", result(), COMMAND, STAMP))
    return path


@pytest.mark.parametrize("order", [("D0_RESET_B1", "D1_RESET_B1"), ("D1_RESET_B1", "D0_RESET_B1")])
def test_the_group_without_when_carries_the_greatest_state_in_either_order(order):
    states = {name: TABLES[PULSE.name][name] for name in order}
    assert fragment.greatest(states) == [[0.14282, 0.64014]]


def test_states_of_unequal_shape_are_refused():
    refused(lambda: fragment.greatest({"a": [[1.0, 2.0]], "b": [[1.0]]}), "differ in shape")
    refused(lambda: fragment.greatest({}), "no state")


def test_a_fragment_writes_each_state_and_the_greatest(tmp_path):
    path = constraint_fragment(tmp_path)
    text = path.read_text()
    assert text.count("timing () {") == 4
    assert 'when : "D&RESET_B";' in text and 'when : "!D&RESET_B";' in text
    assert '"0.14282, 0.64014"' in text
    assert "index_2" not in text.split("pin (D)")[0]
    committed = check.committed_values(path)
    assert committed[("CLK", "CLK", "min_pulse_width", "rise_constraint", None)] == [[0.14282, 0.64014]]
    assert committed[("CLK", "CLK", "min_pulse_width", "rise_constraint", "!D&RESET_B")] == [[0.14282, 0.61]]
    assert committed[("D", "CLK", "setup_rising", "rise_constraint", None)] == TABLES[SETUP.name]["RESET_B1"]


def test_the_merge_folds_the_constraints_into_their_pins(tmp_path, kit):
    header = kit.header("typ")
    templates = [TEMPLATE, header.templates["CONSTRAINT_4x4"], header.templates["mpw_CONSTRAINT_4x4"]]
    text = liberty.merge(TYP, [cell_fragment(tmp_path)], header, COMMAND, READING, templates,
                         constraints={"sg13g2_dfrbp_2": constraint_fragment(tmp_path)})
    pin = text[text.index("pin (CLK)"):]
    assert pin.index("min_pulse_width") < pin.index("pin (D)")
    assert "variable_2" not in text[text.index("lu_table_template (mpw_CONSTRAINT_4x4)"):].split("}")[0]
    path = tmp_path / "merged.lib"
    path.write_text(text)
    if shutil.which("sta"):
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nexit\n")
        run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
        assert run.returncode == 0 and "Warning" not in run.stdout + run.stderr, run.stdout + run.stderr


def test_a_missing_or_garbled_constraint_fragment_fails_the_merge(tmp_path, kit):
    header = kit.header("typ")
    cells = [cell_fragment(tmp_path)]

    def merged(path):
        return liberty.merge(TYP, cells, header, COMMAND, READING, [TEMPLATE], constraints={"sg13g2_dfrbp_2": path})

    refused(lambda: merged(tmp_path / "absent.lib"), "cannot be read")
    unstamped = tmp_path / "unstamped.lib"
    unstamped.write_text("\n".join(line for line in constraint_fragment(tmp_path).read_text().splitlines()
                                   if "digest" not in line) + "\n")
    refused(lambda: merged(unstamped), unstamped, "runs digest")
    good = constraint_fragment(tmp_path).read_text()
    for name, text in [("unbalanced", good.replace("  }\n}\n", "}\n")),
                       ("no pin", good.replace("pin (D)", "pin (SCD)")),
                       ("other cell", good.replace("cell (sg13g2_dfrbp_2)", "cell (sg13g2_dlhrq_1)")),
                       ("output pin", good.replace("pin (D)", "pin (Q)")),
                       ("no table", good.replace("rise_constraint (CONSTRAINT_4x4)", "cell_rise (CONSTRAINT_4x4)"))]:
        path = tmp_path / f"{name.replace(' ', '_')}.lib"
        path.write_text(text)
        refused(lambda: merged(path), "constraint fragment")
    alone = tmp_path / "alone.lib"
    alone.write_text(good)
    refused(lambda: liberty.merge(TYP, cells, header, COMMAND, READING, [TEMPLATE],
                                  constraints={"sg13g2_slgcp_1": alone}), "no cell fragment")
    refused(lambda: merged(CASES / "constraints_garbled.lib"), "constraint fragment")


def test_a_committed_entry_is_found_by_its_state(tmp_path):
    committed = check.committed_values(constraint_fragment(tmp_path))

    class Point:
        constraint, setting, row, column = PULSE, PULSES[1], 1, 0
    assert check.entry(committed, Point) == 0.64014
    Point.constraint = SETUP
    Point.setting, Point.row, Point.column = SETUP.settings[0], 0, 0
    assert check.entry(committed, Point) == 0.12476
    del committed[("D", "CLK", "setup_rising", "rise_constraint", None)]
    refused(lambda: check.entry(committed, Point), "no D_setup_rising_CLK_rise_constraint")


def test_the_tables_that_miss_are_read_with_the_fragment_and_never_twice(tmp_path):
    fragment.write(tmp_path, "sg13g2_dfrbp_2", "typ", [PULSE, SETUP], {SETUP.name: TABLES[SETUP.name]}, COMMAND,
                   STAMP, ["typ", "aged10y"])
    missed = fragment.write(tmp_path, "sg13g2_dfrbp_2", "typ", [PULSE, SETUP], {PULSE.name: TABLES[PULSE.name]},
                            COMMAND, STAMP, ["typ", "aged10y"], left_out=True)

    assert missed == tmp_path / "left_out" / "typ" / "sg13g2_dfrbp_2.lib"
    assert "never merged" in missed.read_text()
    found = check.all_committed_values(tmp_path, "sg13g2_dfrbp_2", "typ")
    assert {key[2] for key in found} == {"setup_rising", "min_pulse_width"}

    # the same table in both files is refused
    fragment.write(tmp_path, "sg13g2_dfrbp_2", "typ", [PULSE, SETUP], {SETUP.name: TABLES[SETUP.name]}, COMMAND,
                   STAMP, ["typ", "aged10y"], left_out=True)
    refused(lambda: check.all_committed_values(tmp_path, "sg13g2_dfrbp_2", "typ"), "other file")
    # and so is a corner with neither file
    refused(lambda: check.all_committed_values(tmp_path, "sg13g2_dfrbp_2", "aged10y"), "cannot be read")


def test_a_corner_that_leaves_every_table_out_has_no_written_tables_but_needs_its_file(tmp_path, kit):
    from twinagebench.constraints import committed_tables
    cell = resolved("sg13g2_dfrbp_2")
    fragment.write(tmp_path, cell.name, "typ", [PULSE, SETUP], TABLES, COMMAND, STAMP, ["typ", "aged10y"],
                   left_out=True)
    assert committed_tables(cell, "typ", kit, tmp_path) == {}
    refused(lambda: committed_tables(cell, "aged10y", kit, tmp_path), "aged10y", "cannot be read")
