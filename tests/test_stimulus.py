from types import SimpleNamespace

import numpy
import pytest

from twinagebench import TwinageError, arcs, cells, characterise, stimulus
from twinagebench.arcs import State
from twinagebench.corners import Corner

CELL = arcs.cell("sg13g2_dfrbp_2")
SCAN_FLOP = arcs.cell("sg13g2_sdfrbpq_1")
SET_RESET_FLOP = arcs.cell("sg13g2_sdfbbp_1")
HIGH_LATCH = arcs.cell("sg13g2_dlhrq_1")
LOW_LATCH = arcs.cell("sg13g2_dllrq_1")
CLOCK_GATE = arcs.cell("sg13g2_slgcp_1")
SLEW = 18.6e-12
LARGEST_LOAD = 0.6e-12
VDD = 1.2
TYP = Corner("typ", VDD, 25.0, False)


@pytest.fixture(scope="module")
def header(kit):
    return kit.header("typ")


def stimulus_of(header, pin, state=None):
    arc = CELL.arc("CLK", pin)
    return stimulus.stimulus(CELL, arc, state or arc.states[0], SLEW, LARGEST_LOAD, header, VDD)


def arc_stimulus(header, cell, arc, state):
    return stimulus.stimulus(cell, arc, state, SLEW, LARGEST_LOAD, header, VDD)


def moves_inside(wave, phase):
    return [ramp for ramp in ramps(wave) if ramp[1] > phase.start and ramp[0] < phase.end]


def ramps(wave):
    """(start, end, direction) of every edge of a piecewise-linear waveform."""
    found = []
    for (start, first), (end, second) in zip(wave.points, wave.points[1:]):
        if second != first:
            found.append((start, end, "rise" if second > first else "fall"))
    return found


def level(wave, time):
    times, values = zip(*wave.points)
    return numpy.interp(time, times, values) / VDD


def capacitors(deck):
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("CLOAD_"):
            found[words[0]] = (words[1], float(words[3]))
    return found


def altered(deck):
    return [line.split()[1] for line in deck.splitlines() if line.strip().startswith("alter ")]


def composed_loads(deck):
    line = next(line for line in deck.splitlines() if line.strip().startswith("compose loads values"))
    return [float(word) for word in line.split()[3:]]


# input waveforms and phases

def test_full_swing_of_fastest_slew(header):
    assert stimulus.full_swing(SLEW, header, "rise") == pytest.approx(31e-12, rel=1e-9)
    assert stimulus.full_swing(SLEW, header, "fall") == pytest.approx(31e-12, rel=1e-9)


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_first_phase_after_reset_release_and_data(header, pin):
    stim = stimulus_of(header, pin)
    first = stim.phases[0]

    reset = stim.waveforms["RESET_B"]
    assert reset.points[0][1] == 0
    assert [direction for _, _, direction in ramps(reset)] == ["rise"]
    assert ramps(reset)[0][1] < first.start

    data_before = [ramp for ramp in ramps(stim.waveforms["D"]) if ramp[0] < first.start]
    assert data_before and all(end < first.start for _, end, _ in data_before)


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_phases_do_not_overlap(header, pin):
    phases = stimulus_of(header, pin).phases

    assert len(phases) == 2
    for phase in phases:
        assert phase.start < phase.end
    for earlier, later in zip(phases, phases[1:]):
        assert earlier.end <= later.start


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_only_the_clock_moves_inside_a_phase(header, pin):
    stim = stimulus_of(header, pin)

    for phase in stim.phases:
        clock = [ramp for ramp in ramps(stim.waveforms["CLK"]) if phase.start <= ramp[0] < phase.end]
        assert len(clock) == 1
        start, end, direction = clock[0]
        assert start == phase.start and direction == "rise" == phase.input_direction
        assert end - start == pytest.approx(31e-12, rel=1e-9)
        for side in ("D", "RESET_B"):
            for start, end, _ in ramps(stim.waveforms[side]):
                assert end <= phase.start or start >= phase.end, f"{side} moves inside a phase"


@pytest.mark.parametrize("pin, edges, data", [
    ("Q", ["rise", "fall"], [1, 0]),
    ("Q_N", ["fall", "rise"], [1, 0]),
])
def test_output_edges_follow_the_data(header, pin, edges, data):
    stim = stimulus_of(header, pin)

    assert [phase.output_direction for phase in stim.phases] == edges
    assert [level(stim.waveforms["D"], phase.start) for phase in stim.phases] == data
    assert stim.stop >= stim.phases[-1].end


def test_reset_active_is_refused(header):
    with pytest.raises(TwinageError, match="RESET_B"):
        stimulus_of(header, "Q", State((("RESET_B", 0),)))


SCAN_PATH = [side for side in SCAN_FLOP.arc("CLK", "Q").states if side.level("SCE") == 1]


@pytest.mark.parametrize("state", SCAN_PATH, ids=lambda side: side.name)
def test_scan_path_clocks_scan_data(header, state):
    stim = arc_stimulus(header, SCAN_FLOP, SCAN_FLOP.arc("CLK", "Q"), state)
    first = stim.phases[0]

    # the reset is released before the first phase
    assert {pin for pin, wave in stim.waveforms.items() if ramps(wave)} == {"CLK", "RESET_B", "SCD"}
    assert [ramp[2] for ramp in ramps(stim.waveforms["RESET_B"])] == ["rise"]
    assert ramps(stim.waveforms["RESET_B"])[0][1] < first.start
    assert stim.waveforms["D"].points == [(0.0, state.level("D") * VDD)]
    assert stim.waveforms["SCE"].points == [(0.0, VDD)]

    assert [phase.output_direction for phase in stim.phases] == ["rise", "fall"]
    assert [level(stim.waveforms["SCD"], phase.start) for phase in stim.phases] == [1, 0]
    for phase in stim.phases:
        assert not moves_inside(stim.waveforms["SCD"], phase)


SET_TO_Q = SET_RESET_FLOP.arc("SET_B", "Q")


@pytest.mark.parametrize("state", SET_TO_Q.states, ids=lambda side: side.name)
def test_set_acts_on_a_stored_zero(header, state):
    stim = arc_stimulus(header, SET_RESET_FLOP, SET_TO_Q, state)
    [phase] = stim.phases
    reset, set_pin = stim.waveforms["RESET_B"], stim.waveforms["SET_B"]

    assert reset.points[0][1] == 0
    assert [ramp[2] for ramp in ramps(reset)] == ["rise"]
    assert ramps(reset)[0][1] < phase.start

    assert set_pin.points[0][1] == VDD
    assert [(start, direction) for start, _, direction in ramps(set_pin)] == [(phase.start, "fall")]
    assert (phase.input_direction, phase.output_direction) == ("fall", "rise")
    for pin, wave in stim.waveforms.items():
        if pin != "SET_B":
            assert not moves_inside(wave, phase), f"{pin} moves inside the phase"


@pytest.mark.parametrize("state", SET_RESET_FLOP.arc("RESET_B", "Q_N").states, ids=lambda side: side.name)
def test_set_stays_inactive_while_reset_is_timed(header, state):
    stim = arc_stimulus(header, SET_RESET_FLOP, SET_RESET_FLOP.arc("RESET_B", "Q_N"), state)

    assert stim.waveforms["SET_B"].points == [(0.0, VDD)]
    assert [phase.output_direction for phase in stim.phases] == ["rise"]


# latches and the clock gate

@pytest.mark.parametrize("cell, enable, closed, opening", [
    (HIGH_LATCH, "GATE", 0, "rise"),
    (LOW_LATCH, "GATE_N", 1, "fall"),
])
def test_latch_data_moves_only_once_the_enable_has_closed(header, cell, enable, closed, opening):
    arc = cell.arc(enable, "Q")
    stim = arc_stimulus(header, cell, arc, arc.states[0])
    gate, data = stim.waveforms[enable], stim.waveforms["D"]
    closing = "fall" if opening == "rise" else "rise"

    assert gate.points[0] == (0.0, closed * VDD)
    assert [direction for _, _, direction in ramps(gate)] == [opening, closing] * 2
    assert [(start, direction) for start, _, direction in ramps(gate)][::2] == \
        [(phase.start, phase.input_direction) for phase in stim.phases]
    assert [phase.output_direction for phase in stim.phases] == ["rise", "fall"]
    assert [level(data, phase.start) for phase in stim.phases] == [1, 0]

    # every data edge falls in a stretch where the enable is closed and still
    assert ramps(data)
    for start, end, _ in ramps(data):
        assert level(gate, start) == closed and level(gate, end) == closed
        assert all(gate_end < start or gate_start > end for gate_start, gate_end, _ in ramps(gate))
    for phase in stim.phases:
        assert not moves_inside(data, phase)
        assert not moves_inside(stim.waveforms["RESET_B"], phase)


@pytest.mark.parametrize("cell, enable, open_level", [(HIGH_LATCH, "GATE", 1), (LOW_LATCH, "GATE_N", 0)])
def test_latch_data_arc_holds_the_enable_open(header, cell, enable, open_level):
    arc = cell.arc("D", "Q")
    stim = arc_stimulus(header, cell, arc, arc.states[0])

    assert stim.waveforms[enable].points == [(0.0, open_level * VDD)]
    assert ramps(stim.waveforms["RESET_B"])[-1][1] < stim.phases[0].start
    assert [(phase.input_direction, phase.output_direction) for phase in stim.phases] == \
        [("rise", "rise"), ("fall", "fall")]
    for phase in stim.phases:
        assert [pin for pin, wave in stim.waveforms.items() if moves_inside(wave, phase)] == ["D"]
        [(start, _, direction)] = moves_inside(stim.waveforms["D"], phase)
        assert (start, direction) == (phase.start, phase.input_direction)


CLOCK_TO_GATED = CLOCK_GATE.arc("CLK", "GCLK")


@pytest.mark.parametrize("state", CLOCK_TO_GATED.states, ids=lambda side: side.name)
def test_clock_gate_moves_only_its_clock(header, state):
    stim = arc_stimulus(header, CLOCK_GATE, CLOCK_TO_GATED, state)
    clock = stim.waveforms["CLK"]
    first = stim.phases[0]

    assert {pin for pin, wave in stim.waveforms.items() if ramps(wave)} == {"CLK"}
    for pin in ("GATE", "SCE"):
        assert stim.waveforms[pin].points == [(0.0, state.level(pin) * VDD)]

    # the enable latch is open while CLK is low, so it holds GATE + SCE before the first edge
    assert clock.points[0] == (0.0, 0.0)
    assert first.start > 0
    assert [(start, direction) for start, _, direction in ramps(clock)] == \
        [(phase.start, phase.input_direction) for phase in stim.phases]
    assert [phase.output_direction for phase in stim.phases] == ["rise", "fall"]


CLOSED_CLEARS = [(cell, enable, side) for cell, enable in ((HIGH_LATCH, "GATE"), (LOW_LATCH, "GATE_N"))
                 for side in cell.arc("RESET_B", "Q").states if not cell.transparent(dict(side.levels))]


@pytest.mark.parametrize("cell, enable, state", CLOSED_CLEARS, ids=lambda value: getattr(value, "name", None))
def test_closed_latch_stores_a_one_before_reset_falls(header, cell, enable, state):
    _, active = cell.clock()
    stim = arc_stimulus(header, cell, cell.arc("RESET_B", "Q"), state)
    [phase] = stim.phases
    gate, data, reset = stim.waveforms[enable], stim.waveforms["D"], stim.waveforms["RESET_B"]

    opened, closed = ramps(gate)
    assert (opened[2], closed[2]) == (("rise", "fall") if active else ("fall", "rise"))
    assert ramps(reset)[0][1] < opened[0]
    assert closed[1] < phase.start

    # D stands high from time 0 until the enable has closed, and only then takes the state's level
    assert data.points[0] == (0.0, VDD)
    assert all(start > closed[1] for start, _, _ in ramps(data))
    assert level(data, phase.start) == state.level("D")

    assert [direction for _, _, direction in ramps(reset)] == ["rise", "fall"]
    assert ramps(reset)[1][0] == phase.start
    assert (phase.input_direction, phase.output_direction) == ("fall", "fall")
    for pin, wave in stim.waveforms.items():
        if pin != "RESET_B":
            assert not moves_inside(wave, phase), f"{pin} moves inside the phase"


# loads in the deck

@pytest.fixture(scope="module")
def grids(kit):
    return {output: kit.output_index(CELL.name, output) for output in CELL.outputs}


def smallest_loads(header, grids):
    indexes = {output: (grid.index_1, grid.index_2) for output, grid in grids.items()}
    return characterise.Characteriser.smallest_loads(SimpleNamespace(farad=header.capacitance_scale), indexes)


@pytest.mark.parametrize("pin, other", [("Q", "Q_N"), ("Q_N", "Q")])
@pytest.mark.parametrize("first_load", [0, 1])
def test_deck_sweeps_only_the_timed_output(kit, header, grids, pin, other, first_load):
    # the second case starts past the grid's first load, as a deck of interval centres does
    arc = CELL.arc("CLK", pin)
    loads = [load * header.capacitance_scale for load in grids[pin].index_2[first_load:]]

    job, _ = stimulus.edge_job("case", cells.resolve(CELL.name, kit), arc, arc.states[0], TYP, SLEW, loads,
                               smallest_loads(header, grids), header, "cell.sp")

    found = capacitors(job.deck)
    assert set(found) == {f"CLOAD_{pin}", f"CLOAD_{other}"}
    assert found[f"CLOAD_{other}"][0] == other
    assert found[f"CLOAD_{other}"][1] == pytest.approx(1e-15, rel=1e-6)
    assert found[f"CLOAD_{pin}"] == (pin, pytest.approx(loads[0], rel=1e-6))
    assert altered(job.deck) == [f"CLOAD_{pin}"]
    assert composed_loads(job.deck)[:len(loads)] == pytest.approx(loads, rel=1e-6)
    assert len(job.raws) == len(loads)


@pytest.mark.parametrize("cell, related_pin", [(CELL, "RESET_B"), (HIGH_LATCH, "RESET_B"), (LOW_LATCH, "RESET_B"),
                                                (SET_RESET_FLOP, "SET_B")])
def test_written_value_settles_at_the_largest_load_before_the_asynchronous_edge(header, cell, related_pin):
    arc = next(arc for arc in cell.arcs if arc.related_pin == related_pin)
    clock, _ = cell.clock()
    for state in arc.states:
        stim = arc_stimulus(header, cell, arc, state)
        writing = ramps(stim.waveforms[clock])[0][0]
        following = min(ramp[0] for wave in stim.waveforms.values() for ramp in ramps(wave) if ramp[0] > writing)
        assert following - writing >= stimulus.phase_length(stimulus.SIDE_RAMP, LARGEST_LOAD) - 1e-15
