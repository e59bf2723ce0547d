import re
import shutil
from pathlib import Path

import pytest

from twinagebench import TwinageError, characterise, paths
from twinagebench.kit import Kit

CASES = Path(__file__).parent / "cases"
COMMITTED = Path(__file__).parent.parent / "liberty"
FLOP = "sg13g2_dfrbp_2"
# a second flip-flop kind of the kit, present in one library only
OTHER = "sg13g2_dfrbp_1"
ENDPOINTS = ["out0", "out1", "out2", "out3"]
PS = 1e-12


def report(case):
    return (CASES / case).read_text()


def cell_group(text, cell):
    """The text of one cell group of a merged library."""
    start = re.search(r"^\s*cell \(" + re.escape(cell) + r"\) \{", text, re.M).start()
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]
    raise AssertionError(f"cell {cell} has unbalanced braces")


def libraries_with_extra_cell(folder, corner):
    """The committed libraries in folder, where one corner's library also holds a copy of FLOP named OTHER."""
    corner_paths, helper = paths.library_paths(COMMITTED)
    folder.mkdir()
    for name, path in corner_paths.items():
        text = path.read_text()
        if name == corner:
            copy = cell_group(text, FLOP).replace(f"cell ({FLOP})", f"cell ({OTHER})", 1)
            end = text.rstrip().rindex("}")
            text = text[:end] + copy + "\n}\n"
        (folder / path.name).write_text(text)
    shutil.copy(helper, folder / helper.name)
    return folder


# the OpenSTA report

def test_report_gives_every_endpoint_on_both_edges():
    found = paths.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    assert len(found) == 8
    arrivals = paths.arrivals(found, ENDPOINTS, "paths_report.rpt")
    assert sorted(arrivals) == ENDPOINTS
    for edges in arrivals.values():
        assert set(edges) == {"rise", "fall"}
        assert edges["rise"] != edges["fall"]


@pytest.mark.parametrize("case, message", [
    ("paths_report_garbled.rpt", "line 10 is not understood"),
    ("paths_report_truncated.rpt", "ends inside a path"),
    ("paths_report_empty.rpt", "holds no path"),
    ("paths_report_no_paths.rpt", "found no paths"),
])
def test_report_that_cannot_be_read_fails(case, message):
    with pytest.raises(TwinageError, match=message) as error:
        paths.parse_report(report(case), case)
    assert case in str(error.value)


def test_report_with_one_endpoint_short_fails_the_count():
    found = paths.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    for edge in ("rise", "fall"):
        with pytest.raises(TwinageError, match=f"3 {edge} paths for the pipeline's 4 known endpoints"):
            paths.arrivals([path for path in found if not (path.endpoint == "out2" and path.edge == edge)],
                           ENDPOINTS, "paths_report.rpt")
    with pytest.raises(TwinageError, match="4 rise paths for the pipeline's 5 known endpoints"):
        paths.arrivals(found, ENDPOINTS + ["out4"], "paths_report.rpt")


def test_report_must_start_on_the_stated_clock_transition():
    found = paths.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    paths.check_clock(found, 0.1, "paths_report.rpt")
    paths.check_clock(found, 0.10004, "paths_report.rpt")
    for transition in (0.10006, 0.09994):
        with pytest.raises(TwinageError, match="not a rising clock"):
            paths.check_clock(found, transition, "paths_report.rpt")


def test_report_with_an_endpoint_twice_fails():
    found = paths.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    twice = [path for path in found if path.endpoint != "out3"]
    twice += [path for path in found if path.endpoint == "out2"]
    with pytest.raises(TwinageError, match="not at out0, out1, out2, out3"):
        paths.arrivals(twice, ENDPOINTS, "paths_report.rpt")


# the generated pipeline

def library(name, cells):
    return paths.Library(Path(name), name, cells, {})


def other_stages():
    """The pipeline's own stage kinds and a copy of the flip-flop's kind under the name OTHER."""
    return {**paths.STAGES, OTHER: paths.Stage(OTHER, paths.STAGES[FLOP].verilog)}


def test_pipeline_takes_only_cells_in_every_library():
    for first, second in (([FLOP, OTHER], [FLOP]), ([FLOP], [FLOP, OTHER])):
        pipeline = paths.choose_stages([library("typ.lib", first), library("aged.lib", second)], other_stages())
        assert pipeline.kinds == [FLOP] * paths.STAGES_PER_KIND
        assert pipeline.left_out[OTHER] == ["aged.lib" if OTHER in first else "typ.lib"]
        assert pipeline.endpoints == ENDPOINTS[:paths.STAGES_PER_KIND]


def test_pipeline_gives_each_scan_flip_flop_a_d_path_and_a_scan_path():
    cells = [FLOP, "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"]
    pipeline = paths.choose_stages([library("typ.lib", cells), library("aged.lib", cells)])

    assert pipeline.cells == sorted(cells)
    assert pipeline.inferred_cells == [FLOP]
    assert not pipeline.left_out
    text = paths.verilog(pipeline)
    for number, kind in enumerate(pipeline.kinds):
        stage = pipeline.stage(number)
        declared = "reg" if stage.inferred else "wire"
        assert f"  {declared} q{number};" in text
        if kind.endswith("D path"):
            assert f".D(d{number}), .SCD(1'b0), .SCE(1'b0)" in text
        elif kind.endswith("scan path"):
            assert f".D(1'b0), .SCD(d{number}), .SCE(1'b1)" in text
    assert sum(kind.endswith("scan path") for kind in pipeline.kinds) == 2 * paths.STAGES_PER_KIND
    assert ".SET_B(1'b1)" in text


def test_pipeline_without_a_common_flip_flop_fails():
    with pytest.raises(TwinageError, match=f"{FLOP} is missing from aged.lib"):
        paths.choose_stages([library("typ.lib", [FLOP]), library("aged.lib", ["sg13g2_inv_1"])])


def test_every_output_toggles_on_both_measured_edges():
    cells = [FLOP, "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"]
    pipeline = paths.choose_stages([library("typ.lib", cells), library("aged.lib", cells)])
    first, second = paths.expected_edges(pipeline)
    assert first == {endpoint: "fall" for endpoint in pipeline.endpoints}
    assert second == {endpoint: "rise" for endpoint in pipeline.endpoints}
    with pytest.raises(TwinageError, match="out0 does not toggle on clock edge 2"):
        paths.expected_edges(pipeline, sequence=(1, 1))


def test_missing_library_fails_with_its_name(tmp_path):
    with pytest.raises(TwinageError, match="twinagebench_typ_1p20V_25C.lib is missing"):
        paths.check(tmp_path, tmp_path / "pipeline.v", tmp_path / "build")


def test_mapped_netlist_with_an_unknown_statement_fails():
    with pytest.raises(TwinageError, match="paths_mapped_garbled.v: statement 'always"):
        paths.read_netlist(CASES / "paths_mapped_garbled.v")


def test_tied_pins_of_a_mapped_netlist_reach_the_supplies():
    mapped = paths.read_netlist(CASES / "paths_mapped_tied.v")

    (register,) = [instance for instance in mapped.instances if instance.cell == "sg13g2_sdfrbpq_1"]
    assert (register.pins["D"], register.pins["SCE"]) == ("1'b0", "1'b1")
    line = next(line for line in paths.instance_lines(mapped, Kit()) if line.startswith("Xq0_register "))
    nodes = dict(zip(Kit().subckt("sg13g2_sdfrbpq_1").ports, line.split()[1:-1]))
    assert (nodes["D"], nodes["SCD"], nodes["SCE"]) == ("VSS", "d0", "VDD")
    paths.check_mapping(mapped, paths.choose_stages([library("typ.lib", ["sg13g2_sdfrbpq_1"])],
                                                     {"scan": paths.STAGES["sg13g2_sdfrbpq_1 scan path"]}, 1))


def test_mapped_netlist_with_an_unknown_constant_fails(tmp_path):
    path = tmp_path / "paths_mapped_unknown_constant.v"
    path.write_text((CASES / "paths_mapped_tied.v").read_text().replace(".SCE(1'b1)", ".SCE(1'bx)"))
    with pytest.raises(TwinageError, match="connection \".SCE\\(1'bx\\)\" of q0_register is not understood"):
        paths.read_netlist(path)


# pairing and limits

def test_comparison_pairs_each_edge_with_its_own_arrival():
    for rise, fall in ((300 * PS, 400 * PS), (400 * PS, 300 * PS)):
        rows = paths.compare("typ", {"out0": {"rise": rise, "fall": fall}},
                             {"out0": {"fall": fall, "rise": rise}})
        assert [(row.edge, row.sta, row.simulated) for row in rows] == [("rise", rise, rise), ("fall", fall, fall)]
        assert all(row.error == 0 and row.passed for row in rows)


def test_error_just_past_the_limit_fails():
    simulated = 300 * PS
    for sign in (1, -1):
        inside = paths.Row("typ", "out0", "rise", simulated * (1 + sign * 0.0999), simulated)
        outside = paths.Row("typ", "out0", "rise", simulated * (1 + sign * 0.1001), simulated)
        assert inside.passed
        assert not outside.passed


def outcome(fresh, aged):
    """Rows of one endpoint at both corners, from (sta, simulated) pairs of each corner."""
    corners = characterise.corners()
    rows = [paths.Row("typ", "out0", "rise", *fresh), paths.Row("aged10y", "out0", "rise", *aged)]
    pipeline = paths.Pipeline([FLOP], dict(paths.STAGES), {}, [])
    return paths.Outcome(pipeline, rows, paths.twins(rows, corners), {})


def test_aged_path_no_slower_than_fresh_fails():
    assert outcome((300 * PS, 301 * PS), (310 * PS, 311 * PS)).failures == []
    for fresh, aged, side in (((300 * PS, 301 * PS), (310 * PS, 299 * PS), "ngspice"),
                              ((300 * PS, 301 * PS), (299 * PS, 311 * PS), "STA"),
                              ((300 * PS, 301 * PS), (300 * PS, 301 * PS), "ngspice")):
        failures = outcome(fresh, aged).failures
        assert failures and all("not slower than fresh" in failure for failure in failures)
        assert any(f": {side} aged" in failure for failure in failures)


# yosys, OpenSTA and ngspice

def mapped_pipeline(folder, corner="typ", library_folder=COMMITTED, stages=paths.STAGES):
    corner_paths, helper_path = paths.library_paths(library_folder)
    libraries = [paths.read_library(path) for path in corner_paths.values()]
    helper = paths.read_library(helper_path)
    pipeline = paths.generate(libraries, folder / "pipeline.v", stages)
    chosen = paths.read_library(corner_paths[corner])
    dont_use = [cell for cell in chosen.cells if cell not in pipeline.inferred_cells]
    mapped = paths.synthesise(folder / "pipeline.v", chosen, helper, folder / corner, dont_use)
    return pipeline, mapped, chosen, helper


@pytest.mark.ngspice
def test_netlist_without_an_endpoint_driver_fails_the_count(tmp_path):
    pipeline, mapped, chosen, helper = mapped_pipeline(tmp_path)
    count = len(pipeline.endpoints)
    assert len(paths.time_paths(mapped, chosen, helper, pipeline.endpoints, tmp_path / "whole")) == count

    text = mapped.read_text()
    driver = re.search(r"^\s*sg13g2_inv_1 out1_inverter \(.*?\);\n", text, re.M | re.S)
    assert driver
    mapped.write_text(text[:driver.start()] + text[driver.end():])
    with pytest.raises(TwinageError, match=f"{count - 1} rise paths for the pipeline's {count} known endpoints"):
        paths.time_paths(mapped, chosen, helper, pipeline.endpoints, tmp_path / "short")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["typ", "aged10y"])
def test_cell_left_out_of_one_library_still_maps_and_times(tmp_path, corner):
    folder = libraries_with_extra_cell(tmp_path / "liberty", corner)
    stages = other_stages()
    for mapped_corner in characterise.corners():
        pipeline, mapped, chosen, helper = mapped_pipeline(tmp_path / mapped_corner, mapped_corner, folder, stages)
        assert pipeline.left_out[OTHER] == [paths.library_paths(folder)[0][
            "aged10y" if corner == "typ" else "typ"].name]
        netlist = paths.read_netlist(mapped)
        paths.check_mapping(netlist, pipeline)
        registers = sorted(pipeline.stage(number).cell for number in range(len(pipeline.kinds)))
        count = len(pipeline.endpoints)
        assert sorted(instance.cell for instance in netlist.instances) == sorted(
            registers + ["sg13g2_inv_1"] * (2 * count - 1))
        timed = paths.time_paths(mapped, chosen, helper, pipeline.endpoints, tmp_path / mapped_corner / "sta")
        assert sorted(timed, key=paths._natural) == pipeline.endpoints


@pytest.mark.ngspice
def test_committed_libraries_pass_the_path_check(tmp_path, capsys):
    code = paths.main(COMMITTED, "pytest", tmp_path / "pipeline.v", tmp_path / "paths.md", tmp_path / "build",
                      tmp_path / "runs")
    printed = capsys.readouterr()
    assert code == 0, printed.out + printed.err
    rows = [line for line in printed.out.splitlines() if line.startswith(("| typ", "| aged10y"))]
    count = int(re.search(r"Known endpoints: (\d+)", (tmp_path / "pipeline.v").read_text()).group(1))
    assert len(rows) == 2 * 2 * count
