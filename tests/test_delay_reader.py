import re
import shutil
from pathlib import Path

import pytest

from twinagebench import arcs, derate, liberty
from twinagebench.delay_reader import delay_tables

from conftest import refused, resolved

COMMITTED = Path(__file__).resolve().parent.parent / "liberty"
CELL = "sg13g2_dfrbp_2"


def fragment_text(corner="typ"):
    return (COMMITTED / "cells" / corner / f"{CELL}.lib").read_text()


def first_cell_rise(text):
    """The first value of a fragment's first cell_rise table, which is CLK to Q."""
    return float(re.search(r'cell_rise \(\w+\) \{.*?values \( \\\s*"([0-9.e-]+),', text, re.DOTALL).group(1))


def without_groups(text, *lines):
    """The fragment without each timing group that holds every one of lines."""
    kept, start = [], 0
    for match in re.finditer(r"^    timing \(\) \{$", text, re.MULTILINE):
        end = text.index("\n    }\n", match.start()) + len("\n    }\n")
        group = text[match.start():end]
        if all(line in group for line in lines):
            kept.append(text[start:match.start()])
            start = end
    return "".join(kept) + text[start:]


def written(tmp_path, text, name="fragment.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


# reading

def test_every_arc_and_state_is_read_with_the_values_the_fragment_holds(tmp_path):
    entry = arcs.cell(CELL)
    found = delay_tables(entry, written(tmp_path, fragment_text()))
    assert {name: set(states) for name, states in found.items()} == {
        arc.name: {state.name for state in arc.states} for arc in entry.arcs}
    assert found["CLK_to_Q"]["RESET_B1"]["cell_rise"][0][0] == first_cell_rise(fragment_text())


def test_a_conditional_state_is_read_from_its_own_group_and_not_from_the_greatest(tmp_path):
    text = fragment_text()
    found = delay_tables(arcs.cell(CELL), written(tmp_path, text))
    states = found["RESET_B_to_Q"]
    greatest = liberty.slowest(states)["cell_fall"]
    assert any(states[name]["cell_fall"] != greatest for name in states)


def test_an_arc_left_out_of_the_library_has_no_entry(tmp_path):
    text = without_groups(fragment_text(), 'related_pin : "RESET_B"', "cell_rise")
    found = delay_tables(arcs.cell(CELL), written(tmp_path, text))
    assert "RESET_B_to_Q_N" not in found
    assert "RESET_B_to_Q" in found


def test_an_arc_that_lacks_one_state_fails(tmp_path):
    text = without_groups(fragment_text(), 'when : "CLK&D"', "cell_fall")
    refused(lambda: delay_tables(arcs.cell(CELL), written(tmp_path, text)), "RESET_B_to_Q", "CLK1_D1")


def test_a_group_held_twice_fails(tmp_path):
    text = fragment_text()
    group = re.search(r"^    timing \(\) \{$.*?\n    }\n", text, re.MULTILINE | re.DOTALL).group(0)
    refused(lambda: delay_tables(arcs.cell(CELL), written(tmp_path, text.replace(group, group + group, 1))),
            "twice")


@pytest.mark.parametrize("change", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("0.220343", "0.22o343", 1),
], ids=["cut", "letter in a value"])
def test_a_garbled_fragment_fails(tmp_path, change):
    refused(lambda: delay_tables(arcs.cell(CELL), written(tmp_path, change(fragment_text()))), "fragment.lib")


def test_a_missing_fragment_fails(tmp_path):
    refused(lambda: delay_tables(arcs.cell(CELL), tmp_path / "none.lib"), "none.lib", "cannot be read")


# derate from the written fragments

def copied(tmp_path):
    folder = tmp_path / "liberty"
    for corner in derate.CORNERS:
        for kind in ("cells", "constraints"):
            source = COMMITTED / kind / corner / f"{CELL}.lib"
            if source.exists():
                (folder / kind / corner).mkdir(parents=True, exist_ok=True)
                shutil.copy(source, folder / kind / corner / source.name)
    return folder


def test_the_derate_of_one_point_is_aged_over_fresh_as_the_two_fragments_hold_them(tmp_path, kit):
    result, dropped = derate.written_result(resolved(CELL), copied(tmp_path), kit)
    assert dropped == []
    fresh, aged = first_cell_rise(fragment_text("typ")), first_cell_rise(fragment_text("aged10y"))
    rows = liberty.derate_rows(CELL, result["corners"]["typ"], result["corners"]["aged10y"], result["time_unit"])
    row = next(row for row in rows if (row["arc"], row["table"], row["slew_index"], row["load_index"])
               == ("CLK_to_Q", "cell_rise", 0, 0))
    assert row["ratio"] == pytest.approx(aged / fresh, rel=1e-12)
    assert row["aged_minus_fresh_ps"] == pytest.approx((aged - fresh) * 1000, rel=1e-9)


def test_an_arc_that_one_corner_leaves_out_is_dropped_at_both_and_named(tmp_path, kit):
    folder = copied(tmp_path)
    path = folder / "cells" / "aged10y" / f"{CELL}.lib"
    path.write_text(without_groups(path.read_text(), 'related_pin : "RESET_B"', "cell_rise"))
    result, dropped = derate.written_result(resolved(CELL), folder, kit)
    assert dropped == ["RESET_B_to_Q_N"]
    assert all("RESET_B_to_Q_N" not in result["corners"][corner]["tables"] for corner in derate.CORNERS)
