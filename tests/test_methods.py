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


VARIANTS = ["fresh", "uniform", "per_transistor", "equivalent", "reference_toggle"]


def test_every_sample_point_gives_one_error_for_each_method():
    cell = resolved("sg13g2_dfrbp_2")
    found = methods.errors(study_delays(cell, VARIANTS), [cell], methods.METHODS, ["toggle"], methods.SAMPLE_POINTS)
    assert len(found) == 2 * 2 * 2 * 3
    assert sorted({round(item.ageing_error / PICO, 6) for item in found}) == [-3.0, -2.0, -1.0]


def test_an_undefined_table_leaves_only_its_own_points_out():
    cell = resolved("sg13g2_dfrbp_2")
    delays = {key: value for key, value in study_delays(cell, VARIANTS).items()
              if not (key[1] == "equivalent" and key[2] == "CLK_to_Q" and key[6] == "cell_fall")}
    undefined = [methods.Table(cell.name, "CLK_to_Q", "RESET_B1", "cell_fall")]
    found = methods.errors(delays, [cell], methods.METHODS, ["toggle"], methods.SAMPLE_POINTS, undefined=undefined)
    equivalent = [(item.arc, item.edge) for item in found if item.method == "equivalent"]
    assert len(equivalent) == 2 * 3
    assert ("CLK_to_Q", "cell_fall") not in equivalent
    assert ("CLK_to_Q", "cell_rise") in equivalent


def test_a_defined_table_without_its_equivalent_delay_fails_the_study():
    cell = resolved("sg13g2_dfrbp_2")
    delays = study_delays(cell, VARIANTS, drop="equivalent")
    with pytest.raises(methods.MethodsError, match="no equivalent delay of sg13g2_dfrbp_2"):
        methods.errors(delays, [cell], methods.METHODS, ["toggle"], methods.SAMPLE_POINTS)


def test_a_missing_reference_point_fails_the_study():
    cell = resolved("sg13g2_dfrbp_2")
    delays = study_delays(cell, VARIANTS, drop="reference_toggle")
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


# equivalent gate shift

@pytest.mark.parametrize("sensitivities", [{"XP0": 0.8, "XP1": -0.2}, {"XP1": -0.2, "XP0": 0.8}])
def test_the_equivalent_shift_weights_sensitivities_of_both_signs_in_either_order(sensitivities):
    # (0.8 * 4 mV - 0.2 * 367 mV) / (0.8 - 0.2) = -117 mV
    shifts = {"XP0": 0.004, "XP1": 0.367}
    assert methods.equivalent_shift(sensitivities, shifts) == pytest.approx(-0.117)


def test_the_weights_belong_to_their_devices():
    # the same two sensitivities on the other devices: (-0.2 * 4 mV + 0.8 * 367 mV) / 0.6 = 488 mV
    shifts = {"XP0": 0.004, "XP1": 0.367}
    assert methods.equivalent_shift({"XP0": -0.2, "XP1": 0.8}, shifts) == pytest.approx(0.488)


@pytest.mark.parametrize("sensitivities, defined", [
    ({"XP0": 0.601, "XP1": -0.399}, True),
    ({"XP0": 0.599, "XP1": -0.401}, False),
    ({"XP0": -0.601, "XP1": 0.399}, True),
    ({"XP0": -0.599, "XP1": 0.401}, False),
    ({"XP0": 0.0, "XP1": 0.0}, False),
])
def test_a_nearly_cancelling_sum_is_refused_past_its_share(sensitivities, defined):
    shifts = {"XP0": 0.004, "XP1": 0.010}
    if defined:
        assert methods.equivalent_shift(sensitivities, shifts) == pytest.approx(
            (sensitivities["XP0"] * 0.004 + sensitivities["XP1"] * 0.010) / sum(sensitivities.values()))
    else:
        with pytest.raises(methods.UndefinedShift, match="below 0.2"):
            methods.equivalent_shift(sensitivities, shifts)


@pytest.mark.parametrize("sensitivities, words", [
    ({}, "no sensitivity"),
    ({"XP0": 0.5}, "different devices: XP1"),
    ({"XP0": 0.5, "XP1": 0.1, "XP2": 0.1}, "different devices: XP2"),
    ({"XP0": 0.5, "XP1": float("nan")}, "sensitivity of XP1"),
    ({"XP0": 0.5, "XP1": "0.1"}, "sensitivity of XP1"),
])
def test_garbled_sensitivities_are_refused(sensitivities, words):
    with pytest.raises(methods.MethodsError, match=words):
        methods.equivalent_shift(sensitivities, {"XP0": 0.004, "XP1": 0.010})


def test_the_equivalent_method_has_no_shift_for_a_whole_cell():
    with pytest.raises(methods.MethodsError, match="for each table"):
        methods.method_shifts("equivalent", resolved("sg13g2_dfrbp_2"), nbti.load_constants(),
                              profiles.load_profiles()["toggle"])


def check(sensitivity, wider):
    return methods.Check(methods.Table("sg13g2_dfrbp_2", "CLK_to_Q", "RESET_B1", "cell_rise"), "XP2",
                         sensitivity * 1e-9, wider * 1e-9)


@pytest.mark.parametrize("sensitivity, wider, passed", [
    (0.119, 0.100, True), (0.121, 0.100, False), (0.081, 0.100, True), (0.079, 0.100, False),
    (-0.119, -0.100, True), (-0.121, -0.100, False), (0.050, -0.050, False), (-0.050, 0.050, False),
])
def test_the_sensitivity_check_needs_the_sign_and_a_fifth(sensitivity, wider, passed):
    assert check(sensitivity, wider).passed is passed


# histograms

def test_a_histogram_counts_each_value_once_with_edges_going_up():
    edges = (-1.0, 0.0, 1.0)
    assert methods.histogram([-2.0, -1.0, -0.5, 0.0, 0.999, 1.0, 5.0], edges) == [1, 2, 2, 2]
    assert methods.histogram([], edges) == [0, 0, 0, 0]


@pytest.mark.parametrize("values, edges, words", [
    ([float("nan")], (-1.0, 1.0), "cannot bin"),
    ([float("inf")], (-1.0, 1.0), "cannot bin"),
    ([0.0], (1.0, -1.0), "do not rise"),
    ([0.0], (1.0, 1.0), "do not rise"),
])
def test_a_garbled_histogram_input_is_refused(values, edges, words):
    with pytest.raises(methods.MethodsError, match=words):
        methods.histogram(values, edges)


def test_the_histograms_count_every_error_of_their_method_and_class():
    found = [error(220.3, 220.3 + 0.3 * number, 226.1) for number in range(40)]
    found += [methods.Error("sg13g2_dlhrq_1", "per_transistor", "toggle", "latch D-to-Q", "D_to_Q", "S", 0.0186,
                            0.001, "cell_fall", 100 * PICO, 101 * PICO, 99 * PICO)]
    counts = methods.histograms(found)
    for kind in methods.BINS:
        assert sum(counts[("uniform", "clock-to-Q", kind)]) == 40
        assert sum(counts[("per_transistor", "latch D-to-Q", kind)]) == 1
        assert sum(counts[("equivalent", "gated clock", kind)]) == 0


def report_tables(text, heading):
    section = text.split(f"### {heading}\n", 1)[1].split("\n#", 1)[0]
    return [line.strip("|").split(" | ") for line in section.splitlines() if line.startswith("| ")]


@pytest.mark.parametrize("method", methods.METHODS)
def test_the_committed_histogram_counts_sum_to_the_points_they_plot(method):
    text = (ROOT / "reports" / "methods.md").read_text()
    rows = report_tables(text, methods.TITLES[method].capitalize())
    header, bins, total = rows[0], rows[2:-1], rows[-1]
    assert total[0].strip() == "points"
    for column, name in enumerate(header):
        if name.strip() in methods.CLASSES:
            assert sum(int(row[column]) for row in bins) == int(total[column])

    # the points of each class under every profile, from the report's table by class and cell
    table = text.split("## By method, profile, arc class and cell", 1)[1].split("\n## ", 1)[0]
    points = {}
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] == methods.TITLES[method]:
            points[cells[2]] = points.get(cells[2], 0) + int(cells[4])
    for column, name in enumerate(header):
        if name.strip() in methods.CLASSES:
            assert int(total[column]) == points.get(name.strip(), 0)
    assert (ROOT / "reports" / "methods" / f"{method}.png").is_file()


# averaged delay

def test_the_averaged_delay_weights_the_two_means_alike():
    # ((100 + 200) / 2 + 300) / 2 = 225 ps, where the mean of all three would be 200 ps
    assert methods.averaged_delay([100 * PICO, 200 * PICO], [300 * PICO]) / PICO == pytest.approx(225.0)
    assert methods.averaged_delay([300 * PICO], [100 * PICO, 200 * PICO]) / PICO == pytest.approx(225.0)


@pytest.mark.parametrize("rising, falling", [([], [1.0]), ([1.0], [])])
def test_the_averaged_delay_needs_both_edges(rising, falling):
    with pytest.raises(methods.MethodsError, match="rising and falling"):
        methods.averaged_delay(rising, falling)


def test_a_method_without_a_table_has_no_averaged_delay_but_a_missing_fresh_delay_fails():
    cell = resolved("sg13g2_dfrbp_2")
    delays = study_delays(cell, VARIANTS, drop="equivalent")
    rows = methods.averaged_delays(delays, [cell], methods.METHODS, {cell.name: ["toggle"]}, methods.SAMPLE_POINTS)
    assert [row.values["equivalent"] for row in rows].count(None) == 1
    assert rows[0].values["fresh"] / PICO == pytest.approx(200.0)
    with pytest.raises(methods.MethodsError, match="no fresh delay"):
        methods.averaged_delays(study_delays(cell, VARIANTS, drop="fresh"), [cell], methods.METHODS,
                                {cell.name: ["toggle"]}, methods.SAMPLE_POINTS)


def test_the_committed_averaged_delay_matches_its_listed_delays():
    text = (ROOT / "reports" / "methods.md").read_text()
    match = re.search(r"its rising delays are ([-\d., ]+) ps and its falling delays ([-\d., ]+) ps, so its averaged "
                      r"delay is ([-\d.]+) ps", text)
    assert match, "reports/methods.md gives no averaged delay in full"
    rising, falling = ([float(value) for value in group.split(", ")] for group in match.groups()[:2])
    stated = float(match.group(3))
    assert (sum(rising) / len(rising) + sum(falling) / len(falling)) / 2 == pytest.approx(stated, abs=0.0015)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_median_magnitude_and_the_furthest_shortfall(order):
    # ageing errors of -3, +1 and -2 ps
    found = [error(220.0, 220.0, 223.0), error(220.0, 221.0, 220.0), error(220.0, 220.0, 222.0)][::order]
    [row] = methods.summary(found, ("method",))
    assert row.count == 3
    assert row.median_ageing / PICO == pytest.approx(-2.0)
    assert row.median_absolute / PICO == pytest.approx(2.0)
    assert row.worst_ageing / PICO == pytest.approx(-3.0)
    assert row.optimistic == 2
    assert row.shortfall.ageing_error / PICO == pytest.approx(-3.0)
