import pytest

from twinagebench import cells, characterise
from twinagebench.kit import Kit
from twinagebench.corners import built_corners, write_netlist

SLEW = 0.0186
LOAD = 0.001


@pytest.mark.ngspice
def test_aged_clock_to_q_is_slower_at_fast_clock(tmp_path):
    kit = Kit()
    corners = built_corners()
    cell = cells.resolve("sg13g2_dfrbp_2", kit)
    found = {}
    for name in ("typ", "aged10y"):
        path = write_netlist(cell, corners[name], tmp_path / "netlist")
        found[name] = characterise.single_point(cell, "CLK_to_Q", name, SLEW, LOAD, path, tmp_path / "runs",
                                                kit=kit)

    for table in ("cell_rise", "cell_fall"):
        change = found["aged10y"][table] - found["typ"][table]
        assert change > 0, (f"aged clock-to-Q is not slower than fresh: {table} changes by "
                            f"{change * 1e12:.3f} ps at the 18.6 ps clock slew")
