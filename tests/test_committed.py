import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from twinagebench import arcs, build, delay_reports, fragments, liberty, pending, sources
from twinagebench.constraints import check
from twinagebench.kit import Kit
from twinagebench.corners import built_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def library_reading():
    return sources.reading_digest("library", kit=Kit())


def test_merged_libraries_equal_a_fresh_merge_of_the_committed_fragments(library_reading):
    kit = Kit()
    grids = json.loads(build.GRIDS.read_text())["cells"]
    for corner in built_corners().values():
        cell_paths = sorted((build.liberty.COMMITTED / "cells" / corner.name).glob("*.lib"))
        assert fragments, f"no committed fragment at {corner.name}"
        results = [{"cell": path.stem, "indexes": grids[path.stem]["indexes"]} for path in cell_paths]
        text = fragments.merge_corner(corner, cell_paths, kit.header("typ"), build.FULL_COMMAND, library_reading, results,
                                  build.constraints.fragment_paths(build.liberty.COMMITTED, corner.name))
        committed = fragments.merged_path(build.liberty.COMMITTED, corner)
        assert committed.read_text() == text, f"{committed.name} differs from a merge of the committed fragments"


# a cell whose tables all miss at a corner has no fragment there, so only cells with one are tried
@pytest.mark.parametrize("name", [name for name in ["sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1",
                                                    "sg13g2_dllrq_1"]
                                  if (build.liberty.COMMITTED / "constraints" / "typ" / f"{name}.lib").exists()])
def test_a_missing_or_garbled_fragment_of_a_scan_flop_or_latch_fails_the_merge(name, tmp_path, library_reading):
    kit = Kit()
    corner = built_corners()["typ"]
    grids = json.loads(build.GRIDS.read_text())["cells"]
    cell_paths = sorted((build.liberty.COMMITTED / "cells" / corner.name).glob("*.lib"))
    results = [{"cell": path.stem, "indexes": grids[path.stem]["indexes"]} for path in cell_paths]
    timing = build.constraints.fragment_paths(build.liberty.COMMITTED, corner.name)
    own = build.liberty.COMMITTED / "constraints" / corner.name / f"{name}.lib"
    assert own in timing
    good = own.read_text()
    for label, text in [("missing", None), ("cut", good[:len(good) // 2]), ("unclosed", good.replace("  }\n}\n", "}\n")),
                        ("other cell", good.replace(f"cell ({name})", "cell (sg13g2_dfrbp_2)"))]:
        path = tmp_path / label.replace(" ", "_") / f"{name}.lib"
        path.parent.mkdir()
        if text is not None:
            path.write_text(text)
        paths = [path if found == own else found for found in timing]
        with pytest.raises(build.liberty.LibertyError, match="constraint fragment"):
            fragments.merge_corner(corner, cell_paths, kit.header("typ"), build.FULL_COMMAND, library_reading, results,
                               paths)


def test_every_kit_constraint_table_of_a_measured_cell_is_committed_or_left_out():
    kit = Kit()
    listed = {key for key, _, _ in pending.rows(pending.read(pending.PENDING))}
    for name in build.constraints.CELLS:
        for corner in built_corners():
            path = build.liberty.COMMITTED / "constraints" / corner / f"{name}.lib"
            # a cell whose tables all miss at a corner has no fragment there
            committed = check.committed_values(path) if path.exists() else {}
            for table in kit.constraint_tables(name):
                key = (table.pin, table.related_pin, table.timing_type, table.kind, None)
                row = f"left-out:{name}/{corner}/{table.pin}_{table.timing_type}_{table.related_pin}_{table.kind}"
                assert (key in committed) != (row in listed), f"{name} {corner} {key}: committed and listed, or neither"


def test_every_committed_interval_centre_is_within_the_bound():
    _, rows = delay_reports.read_centres(delay_reports.CENTRES)
    misses = delay_reports.centre_misses(rows)
    assert not misses, "interval centres over the bound: " + "; ".join(
        f"{row['cell']} {row['corner']} {row['arc']} {row['table']} at {row['slew_ns']} ns, {row['load_pf']} pF"
        for row in misses)


def test_every_state_and_table_of_every_committed_fragment_has_its_worst_centre():
    _, rows = delay_reports.read_centres(delay_reports.CENTRES)
    grids = json.loads(build.GRIDS.read_text())["cells"]
    fragments = sorted(build.liberty.COMMITTED.glob("cells/*/*.lib")) + sorted(
        build.liberty.COMMITTED.glob("helper/cells/*/*.lib"))
    assert fragments, "no committed fragment"
    for path in fragments:
        corner = path.parent.name
        for arc in arcs.cell(path.stem).arcs:
            index = grids[path.stem]["indexes"][arc.pin]
            centres = (len(index["index_1"]) - 1) * (len(index["index_2"]) - 1)
            for state in arc.states:
                for table in arc.tables:
                    found = [row for row in rows if (row["cell"], row["corner"], row["arc"], row["state"],
                                                     row["table"]) == (path.stem, corner, arc.name, state.name, table)]
                    name = f"{path.stem} {corner} {arc.name} {state.name} {table}"
                    assert len(found) == 1, f"{name}: {len(found)} rows, not 1"
                    assert found[0]["centres"] == centres, f"{name}: {found[0]['centres']} centres, not {centres}"


def test_centre_bound_is_five_percent_or_two_picoseconds():
    row = {"measured_ps": 100.0, "interpolated_ps": 105.0}
    assert not delay_reports.centre_misses([row])
    assert delay_reports.centre_misses([dict(row, interpolated_ps=105.001)])
    small = {"measured_ps": 20.0, "interpolated_ps": 22.0}
    assert not delay_reports.centre_misses([small])
    assert delay_reports.centre_misses([dict(small, interpolated_ps=17.999)])


@pytest.mark.parametrize("name, words", [
    ("centres_garbled.csv", "row 2 cannot be read"),
    ("centres_text_count.csv", "row 2 cannot be read"),
    ("centres_zero_count.csv", "stands for no centre"),
    ("centres_no_digest.csv", "carries no runs digest"),
    ("centres_missing_column.csv", "columns are"),
    ("centres_no_row.csv", "holds no row"),
])
def test_garbled_centre_file_fails(name, words):
    with pytest.raises(delay_reports.ReportError, match=words):
        delay_reports.read_centres(CASES / name)


def test_empty_centre_file_fails(tmp_path):
    path = tmp_path / "accuracy_centres.csv"
    path.write_text("")

    with pytest.raises(delay_reports.ReportError):
        delay_reports.read_centres(path)


def test_missing_centre_file_fails(tmp_path):
    with pytest.raises(delay_reports.ReportError, match="missing"):
        delay_reports.read_centres(tmp_path / "accuracy_centres.csv")


def test_every_listed_miss_names_a_test():
    from conftest import listed_misses

    text = "\n".join(path.read_text() for path in Path(__file__).parent.glob("test_*.py"))
    for name in listed_misses():
        assert f"def {name}(" in text, f"signoff/pending lists misses:{name}, which is no test"


def committed_arcs(path):
    """(output pin, related pin) of every timing group of a committed fragment."""
    cell = parse_liberty(path.read_text())
    return {(str(pin.args[0]), str(timing.get_attribute("related_pin")).strip('"'))
            for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")}


def test_every_arc_absent_from_a_committed_fragment_is_listed_as_left_out_and_no_other():
    absent = set()
    for corner in built_corners():
        for name in arcs.LIBRARY_CELLS:
            path = liberty.COMMITTED / "cells" / corner / f"{name}.lib"
            present = committed_arcs(path) if path.is_file() else set()
            absent |= {(name, corner, arc.name) for arc in arcs.cell(name).arcs
                       if (arc.pin, arc.related_pin) not in present}
    # the constraint tables left out are covered by the test above
    delay_arcs = {(name, arc.name) for name in arcs.LIBRARY_CELLS for arc in arcs.cell(name).arcs}
    listed = {row for row in pending.left_out_arcs(pending.read(pending.PENDING)) if (row[0], row[2]) in delay_arcs}

    assert not absent - listed, f"absent from the committed fragments and not listed: {sorted(absent - listed)}"
    assert not listed - absent, f"listed in signoff/pending but not absent: {sorted(listed - absent)}"
