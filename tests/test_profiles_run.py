from dataclasses import replace

import pytest

from twinagebench import cells, nbti, pool, profiles
from twinagebench.kit import Kit

pytestmark = pytest.mark.ngspice

CELL = "sg13g2_dfrbp_2"
CYCLES = 8
FINE_STEP = 2e-12
AGREEMENT = 0.005


def test_the_profile_step_gives_the_fractions_of_a_fine_step(tmp_path):
    kit = Kit()
    constants = nbti.load_constants()
    cell = cells.resolve(CELL, kit)
    toggle = replace(profiles.profile(profiles.load_profiles(), profiles.DEFAULT), cycles=CYCLES)
    netlist = profiles.fresh_netlists([cell], tmp_path / "netlist")[CELL]

    # both steps at once, one core each
    labels = {"coarse": profiles.STEP, "fine": FINE_STEP}
    jobs = [profiles.job(cell, toggle, netlist, kit, constants, name=label, step=step) for label, step in labels.items()]
    found = {label: {stress.device: stress for stress in profiles.measure(result, cell, toggle, constants)}
             for label, result in zip(labels, pool.run_all(jobs, tmp_path, kit, progress=False))}

    assert any(stress.kind == "switching" for stress in found["fine"].values())
    for device, fine in found["fine"].items():
        coarse = found["coarse"][device]
        assert coarse.kind == fine.kind, device
        assert abs(coarse.fraction - fine.fraction) <= AGREEMENT, device
