import pytest

from twinagebench import cells, characterise, stimulus
from twinagebench.kit import Kit
from twinagebench.corners import built_corners, write_netlist

FASTEST_SLEW = 0.0186
SMALLEST_LOAD = 0.001
REFERENCE_STEP = 0.5e-12
AGREEMENT = 0.5e-12


@pytest.mark.ngspice
@pytest.mark.parametrize("arc", ["CLK_to_Q", "CLK_to_Q_N"])
def test_template_step_agrees_with_half_picosecond_run(tmp_path, arc):
    kit = Kit()
    corner = built_corners()["typ"]
    cell = cells.resolve("sg13g2_dfrbp_2", kit)
    path = write_netlist(cell, corner, tmp_path / "netlist")

    template = characterise.single_point(cell, arc, "typ", FASTEST_SLEW, SMALLEST_LOAD, path, tmp_path / "runs",
                                         kit=kit)
    reference = characterise.single_point(cell, arc, "typ", FASTEST_SLEW, SMALLEST_LOAD, path, tmp_path / "runs",
                                          step=REFERENCE_STEP, kit=kit)

    for table in characterise.TABLES:
        difference = template[table] - reference[table]
        assert abs(difference) <= AGREEMENT, f"{arc} {table}: {difference * 1e12:.3f} ps from the 0.5 ps run"


def test_light_loads_take_the_finest_step():
    assert stimulus.largest_step(1e-15) < 3.5e-12
    assert stimulus.largest_step(0.6e-12) == stimulus.STEP_LIMIT
