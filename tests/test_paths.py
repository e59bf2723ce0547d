import re
import shutil
from pathlib import Path

import pytest

from twinagebench import TwinageError, cells, paths, spice
from twinagebench.kit import Kit
from twinagebench.paths import comparison, simulation, synthesis, timing
from twinagebench.corners import built_corners
from twinagebench.paths.pipeline import (DATA_SEQUENCE, STAGES, STAGES_PER_KIND, Library, Pipeline, Stage,
                                         choose_stages, expected_edges, generate, library_paths,
                                         read_library, verilog)

CASES = Path(__file__).parent / "cases"
COMMITTED = Path(__file__).parent.parent / "liberty"
FLOP = "sg13g2_dfrbp_2"
# a second flip-flop kind of the kit, present in one library only
OTHER = "sg13g2_dfrbp_1"
SLAVE, MASTER, GATE = "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"
LATCH_PAIR, GATED = "latch pair", f"{FLOP} behind {GATE}"
SCAN_CELLS = ["sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"]
# storage cells with pins and functions but no timing, enough for yosys
CELLS_LIBRARY = CASES / "paths_cells.lib"
ENDPOINTS = ["out0", "out1", "out2", "out3"]
PS = 1e-12


def report(case):
    return (CASES / case).read_text()


@pytest.fixture(scope="module")
def stage_cells(kit):
    """Every cell of the stage kinds and the inverter, resolved as the check resolves them."""
    names = sorted({cell for stage in STAGES.values() for cell in stage.cells})
    return cells.resolve_all([*names, "sg13g2_inv_1"], kit)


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
    corner_paths, helper = library_paths(COMMITTED)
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


def libraries_without_cell(folder, cell):
    """The committed libraries in folder, with cell taken out of every corner's library."""
    corner_paths, helper = library_paths(COMMITTED)
    folder.mkdir()
    for path in corner_paths.values():
        text = path.read_text()
        if re.search(r"^\s*cell \(" + re.escape(cell) + r"\) \{", text, re.M):
            text = text.replace(cell_group(text, cell), "", 1)
        (folder / path.name).write_text(text)
    shutil.copy(helper, folder / helper.name)
    return folder


# the OpenSTA report

def test_report_gives_every_endpoint_on_both_edges():
    found = timing.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    assert len(found) == 8
    arrivals = timing.arrivals(found, ENDPOINTS, "paths_report.rpt")
    assert sorted(arrivals) == ENDPOINTS
    for edges in arrivals.values():
        assert set(edges) == {"rise", "fall"}
        assert edges["rise"] != edges["fall"]


@pytest.mark.parametrize("case, message", [
    ("paths_report_garbled.rpt", "line 11 is not understood"),
    ("paths_report_truncated.rpt", "ends inside a path"),
    ("paths_report_empty.rpt", "holds no path"),
    ("paths_report_no_paths.rpt", "found no paths"),
])
def test_report_that_cannot_be_read_fails(case, message):
    with pytest.raises(TwinageError, match=message) as error:
        timing.parse_report(report(case), case)
    assert case in str(error.value)


def test_report_with_one_endpoint_short_fails_the_count():
    found = timing.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    for edge in ("rise", "fall"):
        with pytest.raises(TwinageError, match=f"3 {edge} paths for the pipeline's 4 known endpoints"):
            timing.arrivals([path for path in found if not (path.endpoint == "out2" and path.edge == edge)],
                            ENDPOINTS, "paths_report.rpt")
    with pytest.raises(TwinageError, match="4 rise paths for the pipeline's 5 known endpoints"):
        timing.arrivals(found, ENDPOINTS + ["out4"], "paths_report.rpt")


def test_report_must_start_on_the_stated_clock_transition():
    found = timing.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    timing.check_clock(found, 0.1, "paths_report.rpt")
    timing.check_clock(found, 0.10004, "paths_report.rpt")
    for transition in (0.10006, 0.09994):
        with pytest.raises(TwinageError, match="not a rising clock"):
            timing.check_clock(found, transition, "paths_report.rpt")


def test_report_must_start_at_the_clock_port():
    text = report("paths_report.rpt").replace("^ clk (in)", "^ rst_n (in)", 1)
    found = timing.parse_report(text, "paths_report.rpt")
    with pytest.raises(TwinageError, match="path to out0 starts at rst_n \\(in\\), not at the clock port clk"):
        timing.check_clock(found, 0.1, "paths_report.rpt")

    # the clock pin row first, as the default format prints it
    text = re.sub(r"^.*\^ clk \(in\)\n", "", report("paths_report.rpt"), flags=re.M)
    found = timing.parse_report(text, "paths_report.rpt")
    with pytest.raises(TwinageError, match="starts at _7_/CLK \\(sg13g2_dfrbp_2\\)"):
        timing.check_clock(found, 0.1, "paths_report.rpt")


def test_report_with_an_endpoint_twice_fails():
    found = timing.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    twice = [path for path in found if path.endpoint != "out3"]
    twice += [path for path in found if path.endpoint == "out2"]
    with pytest.raises(TwinageError, match="not at out0, out1, out2, out3"):
        timing.arrivals(twice, ENDPOINTS, "paths_report.rpt")


def stage_pipeline(kinds, per_kind=1):
    """A pipeline of the given stage kinds, from a library that holds every cell they use."""
    stages = {kind: STAGES[kind] for kind in kinds}
    cells = sorted({cell for stage in stages.values() for cell in stage.cells})
    return choose_stages([library("typ.lib", cells)], stages, per_kind)


def test_report_passes_each_stage_through_its_clock_pins(stage_cells):
    flops = timing.parse_report(report("paths_report.rpt"), "paths_report.rpt")
    timing.check_stages(flops, stage_pipeline([FLOP], 4), stage_cells, "paths_report.rpt")

    found = timing.parse_report(report("paths_report_stages.rpt"), "paths_report_stages.rpt")
    pipeline = stage_pipeline([FLOP, LATCH_PAIR, GATED])
    timing.check_clock(found, 0.1, "paths_report_stages.rpt")
    arrivals = timing.arrivals(found, pipeline.endpoints, "paths_report_stages.rpt")
    timing.check_stages(found, pipeline, stage_cells, "paths_report_stages.rpt")
    gated = next(path for path in found if path.endpoint == "out2")
    assert [row["pin"] for row in gated.rows[:3]] == ["clk", "_1_/GCLK", "_2_/CLK"]
    assert arrivals["out2"]["rise"] > arrivals["out0"]["rise"]


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^.*/GCLK .*\n", "", text, flags=re.M),
     "rise path to out2 has no rising GCLK of a sg13g2_slgcp_1 in front of its sg13g2_dfrbp_2"),
    (lambda text: text.replace("^ _1_/GCLK", "v _1_/GCLK"), "rise path to out2 has no rising GCLK"),
    (lambda text: text.replace("^ _4_/GATE (sg13g2_dlhrq_1)", "v _3_/GATE_N (sg13g2_dllrq_1)", 1),
     "rise path to out1 passes no rising GATE of a sg13g2_dlhrq_1"),
    (lambda text: text.replace("^ _5_/CLK (sg13g2_dfrbp_2)", "^ _5_/CLK (sg13g2_dfrbp_1)"),
     "rise path to out0 passes no rising CLK of a sg13g2_dfrbp_2"),
])
def test_report_without_a_stage_clock_row_fails(stage_cells, change, message):
    found = timing.parse_report(change(report("paths_report_stages.rpt")), "paths_report_stages.rpt")
    with pytest.raises(TwinageError, match=message):
        timing.check_stages(found, stage_pipeline([FLOP, LATCH_PAIR, GATED]), stage_cells,
                            "paths_report_stages.rpt")


def test_report_of_a_path_through_the_master_latch_fails():
    # OpenSTA prints this line where a path runs through a latch from D to Q
    text = report("paths_report_stages.rpt").replace(
        "             0.1000    0.0000    0.0000 ^ _4_/GATE (sg13g2_dlhrq_1)\n",
        "                       0.0500    0.0500   time given to startpoint\n", 1)
    with pytest.raises(TwinageError, match="line 26 is not understood .*time given to startpoint"):
        timing.parse_report(text, "paths_report_stages.rpt")


# the generated pipeline

def library(name, cells):
    return Library(Path(name), name, cells, {})


def other_stages():
    """The pipeline's own stage kinds and a copy of the flip-flop's kind under the name OTHER."""
    return {**STAGES, OTHER: Stage(OTHER, STAGES[FLOP].verilog, inferred=True)}


def test_pipeline_takes_only_cells_in_every_library():
    for first, second in (([FLOP, OTHER], [FLOP]), ([FLOP], [FLOP, OTHER])):
        pipeline = choose_stages([library("typ.lib", first), library("aged.lib", second)], other_stages())
        assert pipeline.kinds == [FLOP] * STAGES_PER_KIND
        assert pipeline.left_out[OTHER] == ["aged.lib" if OTHER in first else "typ.lib"]
        assert pipeline.endpoints == ENDPOINTS[:STAGES_PER_KIND]


def test_pipeline_gives_each_scan_flip_flop_a_d_path_and_a_scan_path():
    cells = [FLOP, "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"]
    pipeline = choose_stages([library("typ.lib", cells), library("aged.lib", cells)])

    assert pipeline.cells == sorted(cells)
    assert pipeline.inferred_cells == [FLOP]
    assert not set(pipeline.left_out) & set(cells)
    text = verilog(pipeline)
    for number, kind in enumerate(pipeline.kinds):
        stage = pipeline.stage(number)
        declared = "reg" if stage.inferred else "wire"
        assert f"  {declared} q{number};" in text
        if kind.endswith("D path"):
            assert f".D(d{number}), .SCD(1'b0), .SCE(1'b0)" in text
        elif kind.endswith("scan path"):
            assert f".D(1'b0), .SCD(d{number}), .SCE(1'b1)" in text
    assert sum(kind.endswith("scan path") for kind in pipeline.kinds) == 2 * STAGES_PER_KIND
    assert ".SET_B(1'b1)" in text


def test_pipeline_of_every_cell_adds_latch_pairs_and_gated_stages_last():
    cells = [FLOP, *SCAN_CELLS, SLAVE, MASTER, GATE]
    pipeline = choose_stages([library("typ.lib", cells), library("aged.lib", cells)])

    assert len(pipeline.endpoints) == 14
    assert pipeline.kinds == [kind for kind in (FLOP, "sg13g2_sdfrbpq_1 D path", "sg13g2_sdfrbpq_1 scan path",
                                                "sg13g2_sdfbbp_1 D path", "sg13g2_sdfbbp_1 scan path",
                                                LATCH_PAIR, GATED) for _ in range(2)]
    assert pipeline.cells == sorted(cells)
    assert pipeline.inferred_cells == sorted([FLOP, SLAVE, MASTER, GATE])
    assert pipeline.enables == {12: "en12", 13: "en13"}
    assert not pipeline.left_out and not pipeline.left_out_kinds
    text = verilog(pipeline)
    assert "module pipeline (clk, rst_n, din, en12, en13, out0, " in text
    assert "  input en12;\n  input en13;\n" in text
    assert "  reg q10_master;\n" in text
    assert "    else if (!clk) q10_master = d10;\n" in text
    assert "    else if (clk) q10 = q10_master;\n" in text
    assert "    else if (en13) q13 <= d13;\n" in text
    assert "en11" not in text
    assert len(expected_edges(pipeline)) == len(DATA_SEQUENCE)


def test_pipeline_takes_a_kind_only_with_all_its_cells_in_every_library():
    cells = [FLOP, SLAVE, MASTER, GATE]
    pipeline = choose_stages([library("typ.lib", cells),
                              library("aged.lib", [cell for cell in cells if cell != MASTER])])
    assert pipeline.kinds == [FLOP] * 2 + [GATED] * 2
    assert pipeline.left_out[MASTER] == ["aged.lib"]
    assert SLAVE not in pipeline.left_out
    assert LATCH_PAIR in pipeline.left_out_kinds
    assert SLAVE not in pipeline.cells


def test_pipeline_without_a_common_flip_flop_fails():
    with pytest.raises(TwinageError, match=f"{FLOP} is missing from aged.lib"):
        choose_stages([library("typ.lib", [FLOP]), library("aged.lib", ["sg13g2_inv_1"])])


def test_every_output_toggles_on_both_measured_edges():
    cells = [FLOP, "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"]
    pipeline = choose_stages([library("typ.lib", cells), library("aged.lib", cells)])
    first, second = expected_edges(pipeline)
    assert first == {endpoint: "fall" for endpoint in pipeline.endpoints}
    assert second == {endpoint: "rise" for endpoint in pipeline.endpoints}
    with pytest.raises(TwinageError, match="out0 does not toggle on clock edge 2"):
        expected_edges(pipeline, sequence=(1, 1))


def test_missing_library_fails_with_its_name(tmp_path):
    with pytest.raises(TwinageError, match="twinagebench_typ_1p20V_25C.lib is missing"):
        paths.check(tmp_path, tmp_path / "pipeline.v", tmp_path / "build")


def test_mapped_netlist_with_an_unknown_statement_fails():
    with pytest.raises(TwinageError, match="paths_mapped_garbled.v: statement 'always"):
        synthesis.read_netlist(CASES / "paths_mapped_garbled.v")


def test_tied_pins_of_a_mapped_netlist_reach_the_supplies(stage_cells):
    mapped = synthesis.read_netlist(CASES / "paths_mapped_tied.v")

    (register,) = [instance for instance in mapped.instances if instance.cell == "sg13g2_sdfrbpq_1"]
    assert (register.pins["D"], register.pins["SCE"]) == ("1'b0", "1'b1")
    line = next(line for line in simulation.instance_lines(mapped, stage_cells) if line.startswith("Xq0_register "))
    nodes = dict(zip(Kit().subckt("sg13g2_sdfrbpq_1").ports, line.split()[1:-1]))
    assert (nodes["D"], nodes["SCD"], nodes["SCE"]) == ("VSS", "d0", "VDD")
    synthesis.check_mapping(mapped, choose_stages([library("typ.lib", ["sg13g2_sdfrbpq_1"])],
                                                  {"scan": STAGES["sg13g2_sdfrbpq_1 scan path"]}, 1), stage_cells)


def test_instance_of_a_cell_the_check_did_not_resolve_is_refused(stage_cells):
    mapped = synthesis.read_netlist(CASES / "paths_mapped_tied.v")
    others = {name: cell for name, cell in stage_cells.items() if name != "sg13g2_sdfrbpq_1"}

    with pytest.raises(TwinageError, match="q0_register is a sg13g2_sdfrbpq_1, which the check did not resolve"):
        simulation.instance_lines(mapped, others)


def test_mapped_netlist_with_an_unknown_constant_fails(tmp_path):
    path = tmp_path / "paths_mapped_unknown_constant.v"
    path.write_text((CASES / "paths_mapped_tied.v").read_text().replace(".SCE(1'b1)", ".SCE(1'bx)"))
    with pytest.raises(TwinageError, match="connection \".SCE\\(1'bx\\)\" of q0_register is not understood"):
        synthesis.read_netlist(path)


def test_mapped_latch_pair_and_gated_stage_pass(stage_cells):
    mapped = synthesis.read_netlist(CASES / "paths_mapped_stages.v")
    synthesis.check_mapping(mapped, stage_pipeline([LATCH_PAIR, GATED]), stage_cells)


@pytest.mark.parametrize("old, new, message", [
    (".CLK(_0_)", ".CLK(clk)", "q1: _3_ \\(sg13g2_dfrbp_2\\) is clocked from clk, not from the GCLK of one "
                               "sg13g2_slgcp_1"),
    (".GATE(en1)", ".GATE(rst_n)", "q1: GATE of _2_ \\(sg13g2_slgcp_1\\) is on rst_n, not on en1"),
    (".SCE(1'b0)", ".SCE(1'b1)", "q1: SCE of _2_ \\(sg13g2_slgcp_1\\) is on 1'b1, not tied to 1'b0"),
    (".SCE(1'b0)", ".SCE(en1)", "q1: SCE of _2_ \\(sg13g2_slgcp_1\\) is on en1, not tied to 1'b0"),
    (".D(q0_master)", ".D(din)", "q0: D of _5_ \\(sg13g2_dlhrq_1\\) is on din, which 0 sg13g2_dllrq_1 drive"),
    ("sg13g2_dllrq_1 _4_", "sg13g2_dlhrq_1 _4_", "holds 2 sg13g2_dlhrq_1, the pipeline's stages need 1"),
])
def test_mapped_stage_without_its_clock_gate_or_master_fails(tmp_path, stage_cells, old, new, message):
    path = tmp_path / "paths_mapped_stages.v"
    text = (CASES / "paths_mapped_stages.v").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TwinageError, match=message):
        synthesis.check_mapping(synthesis.read_netlist(path), stage_pipeline([LATCH_PAIR, GATED]), stage_cells)


def test_stimulus_holds_every_enable_high(monkeypatch, stage_cells):
    corner_paths, helper_path = library_paths(COMMITTED)
    header = simulation._header(read_library(corner_paths["typ"]), read_library(helper_path))
    corner = built_corners()["typ"]
    pipeline = stage_pipeline([LATCH_PAIR, GATED])

    waves, phases, stop = simulation.stimulus(header, corner.vdd, expected_edges(pipeline), ["en1"])
    assert waves["en1"].points == [(0.0, corner.vdd)]
    assert waves["en1"].pwl() == f"0.000000e+00 {corner.vdd:g}"
    assert stop > phases[-1].end

    # the deck drives the enable, and refuses an input it has no waveform for
    monkeypatch.setattr(simulation, "write_cell_netlists", lambda *arguments: {})
    mapped = synthesis.read_netlist(CASES / "paths_mapped_stages.v")
    job, _ = simulation.simulation_job("stages", mapped, corner, pipeline, header, stage_cells, None)
    assert f"Ven1 en1 0 PWL(0.000000e+00 {corner.vdd:g})" in job.deck.splitlines()
    mapped.inputs.append("en2")
    with pytest.raises(TwinageError, match="input en2 has no waveform"):
        simulation.simulation_job("stages", mapped, corner, pipeline, header, stage_cells, None)


# pairing and limits

def test_comparison_pairs_each_edge_with_its_own_arrival():
    for rise, fall in ((300 * PS, 400 * PS), (400 * PS, 300 * PS)):
        rows = comparison.compare("typ", {"out0": {"rise": rise, "fall": fall}},
                                  {"out0": {"fall": fall, "rise": rise}})
        assert [(row.edge, row.sta, row.simulated) for row in rows] == [("rise", rise, rise), ("fall", fall, fall)]
        assert all(row.error == 0 and row.passed for row in rows)


def test_error_just_past_the_limit_fails():
    simulated = 300 * PS
    for sign in (1, -1):
        inside = comparison.Row("typ", "out0", "rise", simulated * (1 + sign * 0.0999), simulated)
        outside = comparison.Row("typ", "out0", "rise", simulated * (1 + sign * 0.1001), simulated)
        assert inside.passed
        assert not outside.passed


def outcome(fresh, aged):
    """Rows of one endpoint at both corners, from (sta, simulated) pairs of each corner."""
    corners = built_corners()
    rows = [comparison.Row("typ", "out0", "rise", *fresh), comparison.Row("aged10y", "out0", "rise", *aged)]
    pipeline = Pipeline([FLOP], dict(STAGES), {}, [])
    return comparison.Outcome(pipeline, rows, comparison.twins(rows, corners), {}, {})


def test_aged_path_no_slower_than_fresh_fails():
    assert outcome((300 * PS, 301 * PS), (310 * PS, 311 * PS)).failures == []
    for fresh, aged, side in (((300 * PS, 301 * PS), (310 * PS, 299 * PS), "ngspice"),
                              ((300 * PS, 301 * PS), (299 * PS, 311 * PS), "STA"),
                              ((300 * PS, 301 * PS), (300 * PS, 301 * PS), "ngspice")):
        failures = outcome(fresh, aged).failures
        assert failures and all("not slower than fresh" in failure for failure in failures)
        assert any(f": {side} aged" in failure for failure in failures)


# yosys, OpenSTA and ngspice

def mapped_pipeline(folder, resolved, corner="typ", library_folder=COMMITTED, stages=STAGES):
    corner_paths, helper_path = library_paths(library_folder)
    libraries = [read_library(path) for path in corner_paths.values()]
    helper = read_library(helper_path)
    pipeline = generate(libraries, folder / "pipeline.v", stages)
    chosen = read_library(corner_paths[corner])
    mapped = synthesis.synthesise(folder / "pipeline.v", chosen, helper, folder / corner, pipeline, resolved)
    return pipeline, mapped, chosen, helper


def test_latch_pairs_and_gated_stages_map_onto_their_cells(tmp_path, stage_cells):
    cells = read_library(CELLS_LIBRARY)
    helper = read_library(library_paths(COMMITTED)[1])
    pipeline = generate([cells], tmp_path / "pipeline.v")
    assert pipeline.kinds == [FLOP] * 2 + [LATCH_PAIR] * 2 + [GATED] * 2

    mapped = synthesis.read_netlist(synthesis.synthesise(tmp_path / "pipeline.v", cells, helper, tmp_path / "typ",
                                                         pipeline, stage_cells))
    synthesis.check_mapping(mapped, pipeline, stage_cells)
    counts = {cell: [instance.cell for instance in mapped.instances].count(cell)
              for cell in (FLOP, SLAVE, MASTER, GATE)}
    assert counts == {FLOP: 4, SLAVE: 2, MASTER: 2, GATE: 2}
    for number, kind in enumerate(pipeline.kinds):
        (register,) = [instance for instance in mapped.instances if instance.pins.get("Q") == f"q{number}"]
        if kind == LATCH_PAIR:
            (master,) = [instance for instance in mapped.instances
                         if instance.pins.get("Q") == register.pins["D"]]
            assert (register.cell, register.pins["GATE"]) == (SLAVE, "clk")
            assert (master.cell, master.pins["GATE_N"]) == (MASTER, "clk")
        elif kind == GATED:
            (gate,) = [instance for instance in mapped.instances
                       if instance.pins.get("GCLK") == register.pins["CLK"]]
            assert register.cell == FLOP
            assert gate.cell == GATE
            assert (gate.pins["CLK"], gate.pins["GATE"], gate.pins["SCE"]) == ("clk", f"en{number}", "1'b0")
        else:
            assert (register.cell, register.pins["CLK"]) == (FLOP, "clk")


def test_library_without_the_clock_gate_leaves_the_gated_stages_out(tmp_path, stage_cells):
    folder = libraries_without_cell(tmp_path / "liberty", GATE)
    pipeline, mapped, chosen, helper = mapped_pipeline(tmp_path, stage_cells, "typ", folder)

    assert GATED in pipeline.left_out_kinds and GATED not in pipeline.kinds
    assert sorted(pipeline.left_out[GATE]) == sorted(path.name for path in library_paths(folder)[0].values())
    assert not pipeline.enables and "input en" not in pipeline.text
    netlist = synthesis.read_netlist(mapped)
    synthesis.check_mapping(netlist, pipeline, stage_cells)
    assert GATE not in {instance.cell for instance in netlist.instances}
    timed = timing.time_paths(mapped, chosen, helper, pipeline, stage_cells, tmp_path / "sta")
    assert sorted(timed, key=comparison._natural) == pipeline.endpoints


@pytest.mark.ngspice
def test_netlist_without_an_endpoint_driver_fails_the_count(tmp_path, stage_cells):
    pipeline, mapped, chosen, helper = mapped_pipeline(tmp_path, stage_cells)
    count = len(pipeline.endpoints)
    assert len(timing.time_paths(mapped, chosen, helper, pipeline, stage_cells, tmp_path / "whole")) == count

    text = mapped.read_text()
    driver = re.search(r"^\s*sg13g2_inv_1 out1_inverter \(.*?\);\n", text, re.M | re.S)
    assert driver
    mapped.write_text(text[:driver.start()] + text[driver.end():])
    with pytest.raises(TwinageError, match=f"{count - 1} rise paths for the pipeline's {count} known endpoints"):
        timing.time_paths(mapped, chosen, helper, pipeline, stage_cells, tmp_path / "short")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["typ", "aged10y"])
def test_cell_left_out_of_one_library_still_maps_and_times(tmp_path, stage_cells, corner):
    folder = libraries_with_extra_cell(tmp_path / "liberty", corner)
    stages = other_stages()
    for mapped_corner in built_corners():
        pipeline, mapped, chosen, helper = mapped_pipeline(tmp_path / mapped_corner, stage_cells, mapped_corner,
                                                           folder, stages)
        assert pipeline.left_out[OTHER] == [library_paths(folder)[0][
            "aged10y" if corner == "typ" else "typ"].name]
        netlist = synthesis.read_netlist(mapped)
        synthesis.check_mapping(netlist, pipeline, stage_cells)
        registers = sorted(cell for number in range(len(pipeline.kinds)) for cell in pipeline.stage(number).cells)
        count = len(pipeline.endpoints)
        assert sorted(instance.cell for instance in netlist.instances) == sorted(
            registers + ["sg13g2_inv_1"] * (2 * count - 1))
        timed = timing.time_paths(mapped, chosen, helper, pipeline, stage_cells, tmp_path / mapped_corner / "sta")
        assert sorted(timed, key=comparison._natural) == pipeline.endpoints


@pytest.mark.ngspice
def test_committed_libraries_pass_the_path_check(tmp_path, capsys):
    # The pipeline's transistor-level runs go to the project's run store, where the path check of
    # make check finds them again.
    code = paths.main(COMMITTED, "pytest", tmp_path / "pipeline.v", tmp_path / "paths.md", tmp_path / "build",
                      spice.RUNS)
    printed = capsys.readouterr()
    assert code == 0, printed.out + printed.err
    rows = [line for line in printed.out.splitlines() if line.startswith(("| typ", "| aged10y"))]
    count = int(re.search(r"Known endpoints: (\d+)", (tmp_path / "pipeline.v").read_text()).group(1))
    assert len(rows) == 2 * 2 * count
