from pathlib import Path

import pytest

from twinagebench import arcs, characterise, spice
from twinagebench.kit import Kit, Subckt

CASES = Path(__file__).resolve().parent / "cases"


class CaseKit(Kit):
    def subckt(self, cell):
        lines = (CASES / "capacitance_plain.sp").read_text().splitlines()
        return Subckt(cell, lines[1].split()[2:], lines[2:-1], "\n".join(lines[1:]) + "\n")


@pytest.mark.ngspice
def test_charge_over_swing_gives_a_known_capacitor(tmp_path):
    # 3 fF to ground and 2 fF to an output held at ground through 1 kohm add up to 5 fF
    kit = CaseKit()
    cell = arcs.Cell("case_capacitor", ("A",), ("Y",), {"Y": "A"}, {}, (),
                     capacitance_states={"A": arcs.State(())})
    corner = characterise.corners()["typ"]
    header = kit.header("typ")
    job, windows = characterise.capacitance_job("case", cell, "A", cell.capacitance_states["A"], corner, header,
                                                {"Y": 1e-15}, CASES / "capacitance_plain.sp", kit)
    result = spice.run(job, tmp_path, kit)

    found = characterise.measure_capacitance(result, cell, "A", windows, corner.vdd)

    assert found["rise"] == pytest.approx(5e-15, rel=0.01)
    assert found["fall"] == pytest.approx(5e-15, rel=0.01)


def test_capacitance_of_a_failed_run_is_refused(tmp_path):
    job = spice.Job("failed", "* deck\n.end\n", ["capacitance.raw"])
    result = spice.Result(job, tmp_path, "ngspice exited with 1")
    cell = characterise.arcs.cell("sg13g2_dfrbp_2")
    with pytest.raises(spice.RunError, match="exited"):
        characterise.measure_capacitance(result, cell, "CLK", [("rise", 0.0, 1e-9)], 1.2)
