import re
from pathlib import Path

import pytest

from twinagebench import methods, nbti, profiles
from twinagebench.profiles import ProfileError
from conftest import resolved

ROOT = Path(__file__).resolve().parent.parent
PICO = 1e-12


def error(fresh, method, reference):
    return methods.Error("sg13g2_dfrbp_2", "uniform", "toggle", "clock-to-Q", "CLK_to_Q", "RESET_B1", 0.0186,
                         0.001, "cell_rise", fresh * PICO, method * PICO, reference * PICO)


def test_the_ageing_error_of_one_point_matches_a_hand_calculation():
    # the method ages the delay by 2.7 ps and the reference by 5.8 ps
    found = error(220.3, 223.0, 226.1)
    assert found.ageing_error / PICO == pytest.approx(-3.1)
    assert found.delay_error == pytest.approx((223.0 - 226.1) / 226.1 * 100)
    assert found.optimistic


@pytest.mark.parametrize("method, optimistic", [(225.7, False), (225.5, True), (226.5, False)])
def test_a_method_is_optimistic_only_past_the_resolution(method, optimistic):
    assert error(220.3, method, 226.1).optimistic is optimistic


@pytest.mark.parametrize("values, expected", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([3.0, -1.0], 3.0),
                                              ([-1.0, 3.0], 3.0)])
def test_the_worst_error_is_the_greatest_magnitude_in_either_order(values, expected):
    assert methods.worst(values) == expected


def test_no_error_has_no_worst():
    with pytest.raises(methods.MethodsError, match="no value"):
        methods.worst([])


def study_delays(cell, variants, drop=None):
    grid = cell.kit_grids["Q"]
    delays = {}
    for arc in cell.entry.arcs:
        if methods.arc_class(cell.entry, arc) is None:
            continue
        for state in arc.states:
            for point in methods.SAMPLE_POINTS:
                for edge in methods.EDGES:
                    for number, variant in enumerate(variants):
                        key = (cell.name, variant, arc.name, state.name, grid.index_1[point.slew],
                               grid.index_2[point.load], edge)
                        delays[key] = (200.0 + number) * PICO
    if drop:
        delays.pop(next(key for key in delays if key[1] == drop))
    return delays


def test_every_sample_point_gives_one_error_for_each_method():
    cell = resolved("sg13g2_dfrbp_2")
    delays = study_delays(cell, ["fresh", "uniform", "per_transistor", "reference_toggle"])
    found = methods.errors(delays, [cell], methods.METHODS, ["toggle"], methods.SAMPLE_POINTS)
    assert len(found) == 2 * 2 * 2 * 2
    assert sorted({round(item.ageing_error / PICO, 6) for item in found}) == [-2.0, -1.0]


def test_a_missing_reference_point_fails_the_study():
    cell = resolved("sg13g2_dfrbp_2")
    delays = study_delays(cell, ["fresh", "uniform", "per_transistor", "reference_toggle"], drop="reference_toggle")
    with pytest.raises(methods.MethodsError, match="no reference_toggle delay of sg13g2_dfrbp_2"):
        methods.errors(delays, [cell], methods.METHODS, ["toggle"], methods.SAMPLE_POINTS)


def test_an_unknown_method_is_refused():
    catalogue = profiles.load_profiles()
    with pytest.raises(methods.MethodsError, match="unknown method median"):
        methods.method_shifts("median", resolved("sg13g2_dfrbp_2"), nbti.load_constants(), catalogue["toggle"])


def test_an_unknown_profile_is_refused():
    with pytest.raises(ProfileError, match="unknown profile sleep"):
        methods.variants(resolved("sg13g2_dfrbp_2"), methods.METHODS, ["sleep"], nbti.load_constants(),
                         profiles.load_profiles())


def test_the_uniform_method_puts_the_static_shift_on_every_pmos():
    constants = nbti.load_constants()
    cell = resolved("sg13g2_dfrbp_2")
    shifts = methods.method_shifts("uniform", cell, constants, profiles.load_profiles()["toggle"])
    assert len(shifts) == 17
    assert set(shifts.values()) == {nbti.shift(duty=1.0, constants=constants)}


def test_the_release_and_reset_arcs_are_not_studied():
    cell = resolved("sg13g2_dlhrq_1")
    classes = {arc.name: methods.arc_class(cell.entry, arc) for arc in cell.entry.arcs}
    assert classes["D_to_Q"] == "latch D-to-Q"
    assert classes["GATE_to_Q"] == "clock-to-Q"
    assert classes["RESET_B_to_Q"] is None
    assert classes["RESET_B_release_to_Q"] is None


def test_the_ageing_error_of_the_committed_report_point_matches_its_three_delays():
    text = (ROOT / "reports" / "methods.md").read_text()
    match = re.search(r"is \(([-\d.]+) - ([-\d.]+)\) - \(([-\d.]+) - ([-\d.]+)\) = ([-\d.]+) ps", text)
    assert match, "reports/methods.md has no point given in full"
    method, fresh, reference, fresh_again, stated = (float(value) for value in match.groups())
    assert fresh == fresh_again
    assert (method - fresh) - (reference - fresh) == pytest.approx(stated, abs=0.0015)
