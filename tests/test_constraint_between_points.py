from pathlib import Path

import pytest

from twinagebench.constraints import centres, check, replay
from twinagebench.constraints.tables import Measurer, Point
from twinagebench.refinement import accuracy_limit

from conftest import resolved

COMMITTED = Path(__file__).resolve().parent.parent / "liberty"

# points between grid points where the kit's four-point grid erred, in ns
CASES = [
    ("sg13g2_sdfbbp_1", "SET_B_min_pulse_width_SET_B_fall_constraint",
     {"CLK": 0, "D": 0, "SCE": 0, "SCD": 0, "RESET_B": 1}, (0.26733, 0.26733)),
    ("sg13g2_dfrbp_2", "D_hold_rising_CLK_fall_constraint", {"RESET_B": 1}, (0.0186, 0.26733)),
]


@pytest.mark.parametrize("name, constraint_name, levels, position", CASES)
def test_a_constraint_between_grid_points_is_within_the_bound_of_the_committed_table(
        name, constraint_name, levels, position, tmp_path, kit):
    cell = resolved(name)
    committed, _, _, _ = replay.written_values(cell, "typ", COMMITTED, kit, netlists=tmp_path / "replay")
    constraint = committed.constraint(constraint_name)
    setting = next(setting for setting in constraint.settings if dict(setting.levels) == levels)
    rows = check.committed_values(COMMITTED / "constraints" / "typ" / f"{name}.lib")[
        (constraint.pin, constraint.related_pin, constraint.timing_type, constraint.kind,
         setting.state.when if constraint.conditional else None)]
    table = centres.interpolated(constraint, rows, position) * committed.time

    # bisected on the whole bracket, as a grid point is
    measurer = Measurer(cell, ["typ"], kit=kit, runs=tmp_path / "runs", netlists=tmp_path / "netlists")
    point = Point("typ", measurer.constraint(constraint_name), setting, 0, 0, between=position)
    values, failures = measurer.measure([point])
    assert not failures, failures
    measured = values[point.key]

    error = table - measured
    assert abs(error) <= accuracy_limit(measured, 1.0), (
        f"{name} {constraint_name} at {position} ns: table {table * 1e12:.2f} ps, least passing "
        f"{measured * 1e12:.2f} ps, error {error * 1e12:+.2f} ps")
