import pytest

from twinagebench import characterise, spread, stimulus
from twinagebench.kit import Kit
from twinagebench.corners import built_corners
from conftest import resolved

pytestmark = pytest.mark.ngspice

CELL = "sg13g2_dlhrq_1"


def test_the_nominal_sample_agrees_with_the_shipped_tables(tmp_path):
    kit = Kit()
    cell = resolved(CELL)
    found = spread.simulate(cell, [spread.nominal(cell)], kit, runs=tmp_path / "runs", folder=tmp_path / "netlist")
    rows = spread.nominal_differences(cell, found, kit.header("typ"))

    assert len(rows) == 12
    for arc, variant, edge, shipped, sampled in rows:
        assert abs(sampled - shipped) <= spread.AGREEMENT, f"{arc} {variant} {edge}: {sampled:.4e} against {shipped:.4e}"


def test_a_length_offset_gives_the_delay_of_a_netlist_with_that_length(tmp_path):
    kit = Kit()
    header = kit.header("typ")
    cell = resolved(CELL)
    corner = built_corners()["typ"]

    # 20 nm on the Q driver's PMOS, through the sample deck
    zero = spread.nominal(cell)
    longer = zero.__class__(0, zero.threshold, {**zero.length, "XP9": 20e-9})
    found = spread.simulate(cell, [zero, longer], kit, runs=tmp_path / "runs", folder=tmp_path / "netlist")
    key = ("D_to_Q", "fresh", "cell_rise")

    # the same length written into a copy of the kit's netlist, through the library's own deck
    lines = cell.subckt.text.splitlines()
    (line,) = [line for line in lines if line.startswith("XP9 ")]
    assert " l=130.00n " in line
    copy = tmp_path / "copy.sp"
    copy.write_text("\n".join(item.replace(" l=130.00n ", " l=150.00n ") if item == line else item
                              for item in lines) + "\n")
    arc = cell.entry.arc("D", "Q")
    grid = cell.committed_grid()["indexes"]["Q"]
    farad = header.capacitance_scale
    load = grid["index_2"][spread.POINT] * farad
    job, stim = stimulus.edge_job("copy", cell, arc, arc.states[0], corner,
                                  grid["index_1"][spread.POINT] * header.time_scale, [load],
                                  {"Q": grid["index_2"][0] * farad}, header, copy,
                                  largest=grid["index_2"][-1] * farad)
    (result,) = characterise.pool.run_all([job], tmp_path / "plain", kit, progress=False)
    plain = characterise.measure_edge(result, arc, stim, [load], header, corner.vdd)["cell_rise"][0]

    assert found[0][key] - found[-1][key] > 2e-12, "20 nm on the Q driver should slow Q's rise by over 2 ps"
    assert found[0][key] == pytest.approx(plain, abs=spread.AGREEMENT)
