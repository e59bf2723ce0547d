import math
import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from twinagebench import arcs, nbti, profiles, switch_level
from twinagebench.stress import read_stress
from conftest import resolved

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9


@pytest.fixture(scope="module")
def constants():
    return nbti.load_constants()


@pytest.fixture(scope="module")
def committed():
    return profiles.load_profiles()


@pytest.fixture(scope="module")
def table():
    return read_stress()


def case(name):
    return profiles.load_profiles(CASES / name)


def refused(call, text, error=profiles.ProfileError):
    with pytest.raises(error, match=re.escape(text)):
        call()


def bound(fraction, period, constants):
    """The long-term bound of section 2.1.2 of the paper over the lifetime, written out from the constants."""
    lifetime = constants["lifetime"] * nbti.SECONDS_PER_YEAR
    kv = nbti.stress_rate(constants["vgs"], constants["temperature"], constants)
    c = nbti.diffusion_rate(constants["temperature"], constants)
    tox, n = constants["tox"], constants["n"]
    recovered = 2 * constants["xi1"] * tox + math.sqrt(constants["xi2"] * c * (1 - fraction) * period)
    beta = 1 - recovered / (2 * tox + math.sqrt(c * lifetime))
    return (math.sqrt(kv**2 * fraction * period) / (1 - beta ** (1 / (2 * n)))) ** (2 * n)


# refusals of a profiles file

@pytest.mark.parametrize("name, text", [
    ("profiles_no_reset.toml", "cell sg13g2_dfrbp_2 does not name input pin RESET_B"),
    ("profiles_output_pin.toml", "names Q, which is no input pin of sg13g2_dfrbp_2"),
    ("profiles_driver_square.toml", "pin D: driver 'square' is not"),
    ("profiles_driver_constant_2.toml", "pin D: driver 'constant 2' is not"),
    ("profiles_driver_pattern_01x.toml", "pin D: driver 'pattern 01x' is not"),
    ("profiles_driver_empty.toml", "pin D: driver '' is not"),
    ("profiles_driver_number.toml", "pin D: driver 5 is not"),
    ("profiles_probability_below.toml", "pin D: probability -0.001 is not a number from 0 to 1"),
    ("profiles_probability_above.toml", "pin D: probability 1.001 is not a number from 0 to 1"),
    ("profiles_probability_text.toml", "pin D: probability half is not a number from 0 to 1"),
    ("profiles_clock_on_data.toml", "pin D: only the clock pin CLK takes the clock driver"),
    ("profiles_unknown_cell.toml", "drives sg13g2_nand2_1, which is no cell of the arc table"),
    ("profiles_no_cycles.toml", "has no cycles"),
    ("profiles_no_seed.toml", "has no seed"),
    ("profiles_zero_cycles.toml", "cycles = 0 is not a whole number above 0"),
    ("profiles_bool_cycles.toml", "cycles = True is not a whole number"),
    ("profiles_unknown_key.toml", "has the unknown key period"),
    ("profiles_garbled.toml", "is not valid TOML"),
])
def test_a_bad_profiles_file_is_refused(name, text):
    refused(lambda: case(name), text)


def test_a_missing_profiles_file_is_refused(tmp_path):
    refused(lambda: profiles.load_profiles(tmp_path / "profiles.toml"), f"{tmp_path / 'profiles.toml'} does not exist")


@pytest.mark.parametrize("name, probability", [
    ("profiles_probability_zero.toml", 0.0),
    ("profiles_probability_one.toml", 1.0),
])
def test_probabilities_of_0_and_1_are_accepted(name, probability):
    driver = case(name)["burst"].drivers(arcs.CELLS["sg13g2_dfrbp_2"])["D"]
    assert driver == profiles.Driver("random", probability=probability)


def test_one_cycle_is_accepted():
    assert case("profiles_one_cycle.toml")["burst"].cycles == 1


def test_an_unknown_profile_is_refused():
    refused(lambda: profiles.profile(case("profiles_one_cell.toml"), "sleep"), "unknown profile sleep")


def test_a_cell_that_the_profile_does_not_drive_is_refused():
    burst = case("profiles_one_cell.toml")["burst"]
    refused(lambda: burst.drivers(arcs.CELLS["sg13g2_dlhrq_1"]), "profile burst does not drive sg13g2_dlhrq_1")


# the committed profiles

def test_the_committed_profiles_are_named(committed):
    assert set(committed) == {"toggle", "hold_high", "hold_low", "clock_stopped", "scan_shift", "gate_open",
                              "gate_closed"}
    assert all(item.cycles == 64 for item in committed.values())


def test_toggle_drives_every_library_cell(committed):
    assert set(committed["toggle"].cells) == set(arcs.LIBRARY_CELLS)


def test_scan_shift_drives_the_two_scan_flops(committed):
    assert set(committed["scan_shift"].cells) == {"sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"}


def test_clock_stopped_holds_each_clock_at_its_idle_level(committed):
    stopped = committed["clock_stopped"]
    assert stopped.cells
    for name in stopped.cells:
        cell = arcs.CELLS[name]
        driver = stopped.drivers(cell)[cell.clock_pins[0]]
        assert driver == profiles.Driver("constant", level=profiles.idle_level(cell)), name


# stimulus

def test_random_data_moves_while_the_clock_stands_still(committed):
    stopped = committed["clock_stopped"]
    found = profiles.events(stopped, arcs.CELLS["sg13g2_dlhrq_1"], PERIOD)
    measured = profiles.window(stopped, PERIOD)

    assert found["GATE"] == [(0.0, 0)]
    assert any(measured.start < time < measured.end for time, _ in found["D"][1:])
    for time, _ in found["D"][1:]:
        assert time / PERIOD % 1 == pytest.approx(0.25, abs=1e-9), time


def test_the_clock_rises_once_a_cycle_after_one_rise_in_the_first_phase(committed):
    toggle = committed["toggle"]
    found = profiles.events(toggle, arcs.CELLS["sg13g2_dfrbp_2"], PERIOD)
    measured = profiles.window(toggle, PERIOD)
    rises = [time for time, level in found["CLK"][1:] if level == 1]

    assert found["CLK"][0] == (0.0, 0)
    assert len([time for time in rises if time < measured.start]) == 1
    inside = [time for time in rises if measured.start <= time < measured.end]
    assert [int((time - measured.start) // PERIOD) for time in inside] == list(range(toggle.cycles))


def test_reset_clears_the_first_quarter_period(committed):
    found = profiles.events(committed["toggle"], arcs.CELLS["sg13g2_dfrbp_2"], PERIOD)
    assert found["RESET_B"] == [(0.0, 0), (0.25 * PERIOD, 1)]


def test_random_levels_follow_the_seed(committed):
    toggle = committed["toggle"]
    driver = profiles.Driver("random", probability=0.5)
    first = profiles.levels(toggle, "sg13g2_dfrbp_2", "D", driver)

    assert len(first) == toggle.cycles and set(first) == {0, 1}
    assert profiles.levels(toggle, "sg13g2_dfrbp_2", "D", driver) == first
    assert profiles.levels(replace(toggle, seed=toggle.seed + 1), "sg13g2_dfrbp_2", "D", driver) != first


def test_a_pattern_repeats(committed):
    found = profiles.levels(committed["toggle"], "sg13g2_dfrbp_2", "D", profiles.Driver("pattern", bits="011"))
    assert found == ([0, 1, 1] * 22)[:64]


# intervals and the glitch merge

CLOCK = 10e-9
EDGE = 1e-13


def waveform(edges, end, stressed=True):
    """Time and margin that start stressed or released and cross zero halfway through a short ramp at each edge."""
    level = 1.0 if stressed else -1.0
    time, margin = [0.0], [level]
    for edge in edges:
        time += [edge - EDGE, edge + EDGE]
        margin += [level, -level]
        level = -level
    return numpy.array(time + [end]), numpy.array(margin + [level])


def square(periods, extra=()):
    """Stressed for the first half of each clock period, with extra edges in between."""
    edges = [(cycle + 0.5) * CLOCK for cycle in range(periods)] + [cycle * CLOCK for cycle in range(1, periods)]
    return waveform(sorted(edges + list(extra)), periods * CLOCK)


def stress(time, margin, periods):
    found = profiles.intervals(time, margin, 0.0, periods * CLOCK)
    return profiles.stress_of("XP1", "D", found, periods * CLOCK, CLOCK)


def test_a_crossing_is_interpolated_between_samples():
    found = profiles.intervals([0.0, 1e-9, 2e-9], [-1.0, 3.0, 3.0], 0.0, 2e-9)
    assert found == [[False, pytest.approx(0.25e-9)], [True, pytest.approx(1.75e-9)]]


def test_a_square_wave_is_half_stressed_once_a_clock():
    found = stress(*square(64), 64)
    assert (found.fraction, found.intervals, found.glitches) == (pytest.approx(0.5), 64, 0)
    assert found.period == pytest.approx(CLOCK)
    assert found.period_cycles == pytest.approx(1.0)
    assert found.kind == "switching"


@pytest.mark.parametrize("share, intervals, glitches", [(0.019, 4, 1), (0.021, 5, 0)])
def test_a_short_release_is_a_glitch(share, intervals, glitches):
    dip = (1.1 * CLOCK, (1.1 + share) * CLOCK)
    found = stress(*square(4, dip), 4)
    assert (found.intervals, found.glitches) == (intervals, glitches)
    assert found.fraction == pytest.approx(0.5 - (share / 4 if glitches == 0 else 0.0))


@pytest.mark.parametrize("share, intervals, glitches", [(0.019, 4, 1), (0.021, 5, 0)])
def test_a_short_stress_is_a_glitch(share, intervals, glitches):
    pulse = (1.6 * CLOCK, (1.6 + share) * CLOCK)
    found = stress(*square(4, pulse), 4)
    assert (found.intervals, found.glitches) == (intervals, glitches)
    assert found.fraction == pytest.approx(0.5 + (share / 4 if glitches == 0 else 0.0))


@pytest.mark.parametrize("release, stressed, lengths", [
    (0.1, 0.15, {True: 10.25, False: 10.0}),
    (0.15, 0.1, {True: 10.0, False: 10.25}),
])
def test_the_shortest_glitch_is_merged_first(release, stressed, lengths):
    ring, glitches = profiles.merged([[True, 10.0], [False, release], [True, stressed], [False, 10.0]], 0.2)
    assert (len(ring), {kind: length for kind, length in ring}, glitches) == (2, lengths, 1)


def test_the_window_is_a_ring():
    found = stress(*waveform([0.5 * CLOCK, 1.5 * CLOCK, 2.5 * CLOCK, 3.5 * CLOCK], 4 * CLOCK), 4)
    assert (found.fraction, found.intervals) == (pytest.approx(0.5), 2)
    assert found.period == pytest.approx(2 * CLOCK)


def test_a_margin_touching_zero_keeps_one_stress_interval():
    found = profiles.intervals([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, 1.0, 0.0, 1.0, -1.0], 0.0, 4.0)
    stressed = profiles.stress_of("XP1", "D", found, 4.0, 1.0)
    assert (stressed.fraction, stressed.intervals, stressed.period) == (pytest.approx(0.875), 1, 4.0)


@pytest.mark.parametrize("level, fraction, kind", [(-1.0, 0.0, "never"), (1.0, 1.0, "static")])
def test_a_margin_on_one_side_is_never_or_static(level, fraction, kind):
    time = numpy.linspace(0.0, 4 * CLOCK, 41)
    found = stress(time, numpy.full_like(time, level), 4)
    assert (found.fraction, found.kind, found.intervals, found.period_cycles) == (fraction, kind, 0, None)


@pytest.mark.parametrize("time, margin, start, end, text", [
    ([0.0, 1e-9, 1e-9], [1.0, 1.0, 1.0], 0.0, 1e-9, "time does not rise"),
    ([0.0, 1e-9, 2e-9], [1.0, 1.0], 0.0, 1e-9, "matching time and margin"),
    ([0.0, 1e-9, 2e-9], [1.0, math.nan, 1.0], 0.0, 1e-9, "not finite"),
    ([0.0, 1e-9, 2e-9], [1.0, 1.0, 1.0], -1e-18, 1e-9, "lies outside the waveform"),
    ([0.0, 1e-9, 2e-9], [1.0, 1.0, 1.0], 0.0, 2.000001e-9, "lies outside the waveform"),
])
def test_a_bad_waveform_is_refused(time, margin, start, end, text):
    refused(lambda: profiles.intervals(time, margin, start, end), text)


# shifts

def switching(fraction, period):
    return profiles.Stress("XP1", "D", fraction, 17, 0, period, CLOCK)


def test_a_static_device_takes_the_static_shift(constants):
    held = profiles.Stress("XP1", "D", 1.0, 0, 0, math.inf, CLOCK)
    assert profiles.shift(held, constants) == nbti.shift(duty=1.0, constants=constants)


def test_a_device_never_stressed_takes_none(constants):
    assert profiles.shift(profiles.Stress("XP1", "D", 0.0, 0, 0, math.inf, CLOCK), constants) == 0.0


def test_a_switching_device_takes_the_bound_below_the_static_shift(constants):
    expected = bound(0.44, 3.76 * CLOCK, constants)
    assert expected < nbti.shift(duty=1.0, constants=constants)
    assert profiles.shift(switching(0.44, 3.76 * CLOCK), constants) == pytest.approx(expected, rel=1e-9)


def test_a_bound_above_the_static_shift_is_capped(constants):
    static = nbti.shift(duty=1.0, constants=constants)
    lifetime = constants["lifetime"] * nbti.SECONDS_PER_YEAR
    assert nbti.long_term_bound(lifetime / 1000.0, 0.9, constants["temperature"], constants["vgs"], 1000.0,
                                constants) > static
    assert bound(0.9, 1000.0, constants) > static
    assert profiles.shift(switching(0.9, 1000.0), constants) == static


# the committed stress table

def row_of(table, profile, device, cell="sg13g2_dfrbp_2"):
    found = [row for row in table if (row["cell"], row["profile"], row["device"]) == (cell, profile, device)]
    assert len(found) == 1, (cell, profile, device)
    return found[0]


def test_the_clock_inverter_is_stressed_half_of_each_clock(table):
    row = row_of(table, "toggle", "XP2")
    assert row["gate"] == "CLK"
    assert row["fraction"] == pytest.approx(0.5, abs=0.02)
    assert float(row["period_cycles"]) == pytest.approx(1.0, rel=0.02)


def test_reset_gates_are_never_stressed(table):
    found = [row for row in table if row["gate"] == "RESET_B"]
    assert found
    for row in found:
        assert (row["fraction"], row["kind"], row["shift_mv"]) == (0.0, "never", 0.0), row


def test_data_held_low_stresses_the_data_pmos_statically(table, constants):
    row = row_of(table, "hold_low", "XP1")
    assert (row["gate"], row["kind"]) == ("D", "static")
    assert row["shift_mv"] == pytest.approx(nbti.shift(duty=1.0, constants=constants) * 1e3, abs=1e-3)


def test_a_switching_row_takes_the_bound_at_its_own_period(table, constants):
    row = row_of(table, "toggle", "XP1")
    assert row["kind"] == "switching"
    period = float(row["period_cycles"]) * constants["Tclk"]
    assert row["shift_mv"] == pytest.approx(bound(row["fraction"], period, constants) * 1e3, rel=1e-4)


def measured_fraction(fraction):
    return profiles.Stress("XP2", "CLK", fraction, 64, 0, PERIOD, PERIOD)


@pytest.mark.parametrize("fraction, count", [(0.509, 0), (0.491, 0), (0.5101, 1), (0.4899, 1)])
def test_ci_takes_a_fraction_within_its_tolerance_and_refuses_one_just_past(fraction, count):
    committed = [{"cell": "sg13g2_dfrbp_2", "profile": "toggle", "device": "XP2", "fraction": 0.5}]
    failures = profiles.moved({("sg13g2_dfrbp_2", "toggle"): [measured_fraction(fraction)]}, committed)
    assert len(failures) == count


def test_ci_refuses_a_measured_pmos_without_a_committed_row():
    committed = [{"cell": "sg13g2_dfrbp_2", "profile": "toggle", "device": "XP3", "fraction": 0.5}]
    failures = profiles.moved({("sg13g2_dfrbp_2", "toggle"): [measured_fraction(0.5)]}, committed)
    assert failures == ["sg13g2_dfrbp_2 XP2: no committed row under toggle"]


# computed stress

def test_a_flip_flop_evaluated_with_random_data_stores_d_at_each_rising_edge(committed):
    cell = resolved("sg13g2_dfrbp_2")
    toggle = committed["toggle"]
    data = profiles.levels(toggle, cell.name, "D", toggle.drivers(cell.entry)["D"])
    measured = profiles.window(toggle, PERIOD)

    start, stored = measured.start, {}
    for length, levels in profiles.evaluation(cell, toggle, PERIOD):
        cycle, phase = divmod(round((start - measured.start) / PERIOD, 6), 1)
        if phase == 0.5:
            stored[int(cycle)] = (levels["Q"], levels["Q_N"])
        start += length

    assert len(stored) == toggle.cycles
    assert stored == {cycle: (value, 1 - value) for cycle, value in enumerate(data)}
    assert 0 < sum(data) < len(data)


def switch(device, kind, drain, gate, source):
    return switch_level.Switch(device, kind, drain, gate, source)


def inverter(name, into, out):
    return [switch(f"XP{name}", "pmos", out, into, "VDD"), switch(f"XN{name}", "nmos", out, into, "VSS")]


def test_a_settled_contention_is_refused():
    network = [switch("XP0", "pmos", "fight", "A", "VDD"), switch("XN0", "nmos", "fight", "B", "VSS")]
    fixed = {**switch_level.SUPPLIES, "A": 0, "B": 1}

    assert switch_level.settle(network, {}, fixed) == {"fight": None}
    refused(lambda: switch_level.settle(network, {}, fixed, strict=True), "fight still unknown once the evaluation settled",
            switch_level.EvaluationError)


def test_a_network_that_never_settles_is_refused():
    ring = inverter(0, "a", "b") + inverter(1, "b", "c") + inverter(2, "c", "a")
    refused(lambda: switch_level.settle(ring, {"a": 0, "b": 0, "c": 0}, dict(switch_level.SUPPLIES), passes=8),
            "did not settle within 8 passes", switch_level.EvaluationError)


def test_a_contention_during_one_pass_clears_once_the_clocked_feedback_opens():
    # a latch node written through a pass gate while its feedback gate still conducts for one pass
    network = [switch("XN0", "nmos", "store", "write", "D"), switch("XN1", "nmos", "store", "hold", "feedback"),
               *inverter(2, "store", "inverse"), *inverter(3, "inverse", "feedback"), *inverter(4, "write", "hold")]
    settled = switch_level.settle(network, {"store": 0, "inverse": 1, "feedback": 0, "hold": 1},
                              {**switch_level.SUPPLIES, "D": 1, "write": 1}, strict=True)
    assert (settled["store"], settled["inverse"], settled["hold"]) == (1, 0, 0)


def test_a_group_without_a_rail_keeps_the_charge_of_its_gate_node():
    network = [switch("XN0", "nmos", "store", "A", "stack"), switch("XN1", "nmos", "stack", "B", "VSS"),
               switch("XN2", "nmos", "out", "store", "VSS")]
    fixed = {**switch_level.SUPPLIES, "A": 1, "B": 0}
    for store, stack in ((1, 0), (0, 1)):
        found = switch_level.one_pass(network, {"store": store, "stack": stack, "out": 1 - store, **fixed}, fixed)
        assert (found["store"], found["stack"]) == (store, store)


def test_a_switch_whose_gate_is_unknown_conducts_in_no_pass():
    network = [switch("XP0", "pmos", "node", "A", "VDD"), switch("XN0", "nmos", "node", "B", "VSS")]
    fixed = {**switch_level.SUPPLIES, "A": 1, "B": None}
    assert switch_level.one_pass(network, {"node": 1, **fixed}, fixed) == {"node": 1}


def test_a_never_driven_diffusion_leaves_a_pmos_undecided_only_where_it_matters(committed):
    device = switch("XP0", "pmos", "floating", "G", "VDD")
    cell = resolved("sg13g2_dfrbp_2")
    assert profiles._stressed(device, {"G": 0, "VDD": 1}, cell, committed["toggle"]) is True
    assert profiles._stressed(device, {"G": 1, "VDD": 1}, cell, committed["toggle"]) is False
    floating = switch("XP1", "pmos", "floating", "G", "inner")
    refused(lambda: profiles._stressed(floating, {"G": 0, "inner": 0}, cell, committed["toggle"]), "undecided")


def test_computed_fractions_of_the_flip_flop_agree_with_the_measured_table(committed, table, constants):
    found = profiles.computed(resolved("sg13g2_dfrbp_2"), committed["toggle"], constants["Tclk"])
    measured = {row["device"]: row for row in table if (row["cell"], row["profile"]) == ("sg13g2_dfrbp_2", "toggle")}
    assert len(found) == len(measured) == 17
    for stress in found:
        assert stress.kind == measured[stress.device]["kind"], stress.device
        assert abs(stress.fraction - measured[stress.device]["fraction"]) <= profiles.DIFFERENCE, stress.device
