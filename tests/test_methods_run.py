import pytest

from twinagebench import methods, pool
from twinagebench.methods import simulation
from twinagebench.corners import built_corners
from conftest import resolved


def sensitivities(plans, kit, runs, corner):
    results = pool.run_all([plan.job for plan in plans], runs, kit, progress=False)
    return methods.differences(plans, results, kit.header("typ"), corner.vdd)


@pytest.mark.ngspice
def test_the_greatest_sensitivity_of_the_first_table_agrees_with_its_check_at_the_wider_step(tmp_path, kit,
                                                                                            monkeypatch):
    # the study's own check, on the first table of the methods sample's cell
    monkeypatch.setattr(simulation, "NETLISTS", tmp_path / "netlist")
    cell = resolved(methods.SAMPLE_CELL)
    fresh = built_corners()["typ"]
    arc, state = next(methods.studied(cell))
    tables = {(arc.name, state.name)}
    pmos = [device for device, _, kind in cell.transistors if kind == "pmos"]

    found = sensitivities(methods.offset_plans(cell, fresh, kit, pmos, methods.STEP, tables), kit, tmp_path, fresh)
    _, table, device = methods.checked([cell], found)
    wider = sensitivities(methods.offset_plans(cell, fresh, kit, [device], methods.CHECK_STEP, tables), kit, tmp_path,
                          fresh)[table][device]
    check = methods.Check(table, device, found[table][device], wider)

    assert abs(check.sensitivity) == max(abs(value) for value in found[table].values())
    assert check.passed, (f"{device} on {table}: {check.sensitivity * 1e9:+.4f} ps/mV at "
                          f"{methods.STEP * 1e3:g} mV against {wider * 1e9:+.4f} ps/mV at "
                          f"{methods.CHECK_STEP * 1e3:g} mV")
