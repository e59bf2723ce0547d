from dataclasses import dataclass
from pathlib import Path

from . import TwinageError, arcs, spice

READS = ("decks/edge.sp",)

# side inputs other than the measured pin switch with this full-swing time
SIDE_RAMP = 50e-12
SETUP = 1e-9
# each phase lasts the input ramp plus this settling allowance
SETTLE_BASE = 1e-9
SETTLE_PER_FARAD = 10e-9 / 1e-12
# largest time step: fine at light loads, where the output edge is a few ps long
STEP_BASE = 3e-12
STEP_PER_FARAD = 0.15e-12 / 1e-15
STEP_LIMIT = 10e-12
# the transient runs a little past the last phase, whose end is measured
STOP_MARGIN = 50e-12


class StimulusError(TwinageError):
    pass


class Waveform:
    def __init__(self, level, vdd):
        self.vdd = vdd
        self.points = [(0.0, level * vdd)]

    @property
    def level(self):
        return round(self.points[-1][1] / self.vdd)

    def to(self, level, start, swing):
        if level == self.level:
            return
        if start <= self.points[-1][0]:
            raise StimulusError(f"input edges overlap at {start:.4g} s")
        self.points.append((start, self.points[-1][1]))
        self.points.append((start + swing, level * self.vdd))

    def pwl(self):
        return " ".join(f"{time:.6e} {value:.6g}" for time, value in self.points)


@dataclass
class Phase:
    start: float
    end: float
    input_direction: str
    output_direction: str


@dataclass
class Stimulus:
    waveforms: dict
    phases: list
    stop: float
    largest_load: float
    # the last phase settles as this many times its load would
    settling: float = 1.0

    def phases_at(self, load):
        """The phases at one load. Nothing follows the last phase, so it ends as soon as that load allows."""
        last = self.phases[-1]
        swing = last.end - last.start - phase_length(0.0, self.largest_load)
        return self.phases[:-1] + [Phase(last.start, last.start + phase_length(swing, self.settling * load),
                                         last.input_direction, last.output_direction)]


def full_swing(slew, header, direction):
    lower = header[f"slew_lower_threshold_pct_{direction}"]
    upper = header[f"slew_upper_threshold_pct_{direction}"]
    return slew * header["slew_derate_from_library"] * 100.0 / (upper - lower)


def phase_length(swing, largest_load):
    return swing + SETTLE_BASE + SETTLE_PER_FARAD * largest_load


def largest_step(load):
    return min(STEP_LIMIT, STEP_BASE + STEP_PER_FARAD * load)


def stimulus(cell, arc, state, slew, largest_load, header, vdd):
    """Input waveforms and measured phases for one arc in one state, at one input slew (s)."""
    arcs.check_state(cell, arc, state)
    rise = full_swing(slew, header, "rise")
    fall = full_swing(slew, header, "fall")
    length = phase_length(max(rise, fall), largest_load)
    levels = dict(state.levels)
    asynchronous = cell.asynchronous_pins()
    waves = {}
    for pin in cell.inputs:
        waves[pin] = Waveform(levels.get(pin, 1 - asynchronous[pin] if pin in asynchronous else 0), vdd)

    # write every storage node first, by the clear pin where there is one
    time = 0.5e-9
    if cell.clear_pin:
        waves[cell.clear_pin].points = [(0.0, cell.clear_level * vdd)]
        waves[cell.clear_pin].to(levels.get(cell.clear_pin, 1 - cell.clear_level), time, SIDE_RAMP)

    phases = []
    if arc.clocked:
        if cell.clear_pin is None:
            raise StimulusError(f"{cell.name}: a cell without clear needs a writing clock edge")
        _, active = cell.clock()
        opening, closing = ("rise", "fall") if active else ("fall", "rise")
        opening_swing, closing_swing = (rise, fall) if active else (fall, rise)
        clock = waves[arc.related_pin] = Waveform(1 - active, vdd)
        data = waves[arcs.data_pin(cell, arc, state)]
        data.to(1, time + 0.5e-9, SIDE_RAMP)
        start = time + 0.5e-9 + SETUP
        for level in (1, 0):
            clock.to(active, start, opening_swing)
            output = "rise" if (level == 1) != arc.inverting else "fall"
            phases.append(Phase(start, start + length, opening, output))
            end = start + length

            # a flip-flop takes its next data while the clock is still high, a latch only once it has closed
            if cell.latch:
                clock.to(1 - active, end, closing_swing)
                data.to(1 - level, end + closing_swing + 0.1e-9, SIDE_RAMP)
                start = end + closing_swing + 0.1e-9 + SETUP
            else:
                data.to(1 - level, end, SIDE_RAMP)
                clock.to(0, end + 0.1e-9, closing_swing)
                start = end + 0.1e-9 + closing_swing + SETUP
        stop = phases[-1].end
    elif arc.timing_type == "combinational":
        source = waves[arc.related_pin]
        start = time + 0.5e-9
        for direction, swing in (("rise", rise), ("fall", fall)):
            source.to(1 if direction == "rise" else 0, start, swing)
            output = direction if not arc.inverting else ("fall" if direction == "rise" else "rise")
            phases.append(Phase(start, start + phase_length(swing, largest_load), direction, output))
            start = phases[-1].end
        stop = phases[-1].end
    elif arc.timing_type in ("clear", "preset"):
        if arc.related_pin not in asynchronous:
            raise StimulusError(f"{cell.name} {arc.name}: {arc.related_pin} is no clear or preset pin")
        active = asynchronous[arc.related_pin]

        # the output must reach its rail at the largest load before the pin moves
        settle = time + 0.5e-9 + phase_length(SIDE_RAMP, largest_load)
        if arc.release:
            # the pin holds the open latch from power-up and then lets go
            waves[arc.related_pin] = Waveform(active, vdd)
            level = 1 - active
        else:
            # the clear pin acts on a stored 1 and the preset pin on a stored 0, written by a clock edge
            stored = cell.acts_on(arc.related_pin)
            clock_pin, clock_active = cell.clock()
            data_pin = cell.selected_data_pin(levels)
            clock = waves[clock_pin] = Waveform(1 - clock_active, vdd)
            data = waves[data_pin] = Waveform(stored, vdd)
            clock.to(clock_active, time + 0.5e-9, SIDE_RAMP)
            clock.to(levels[clock_pin], settle, SIDE_RAMP)
            data.to(levels[data_pin], settle + 0.5e-9, SIDE_RAMP)
            level = active
        start = settle + 0.5e-9 + SETUP
        direction, swing = ("rise", rise) if level else ("fall", fall)
        waves[arc.related_pin].to(level, start, swing)
        phases.append(Phase(start, start + phase_length(swing, largest_load), direction, arc.edges[0]))
        stop = phases[-1].end
    else:
        raise StimulusError(f"{cell.name} {arc.name}: timing type {arc.timing_type} has no stimulus")
    return Stimulus(waves, phases, stop, largest_load)


# decks

def _format(values):
    return " ".join(f"{value:.6e}" for value in values)


def cell_fields(title, cell, corner, netlist_path, sources, capacitors):
    """Fields that every deck of one cell instance shares."""
    return {"title": title, "netlist": Path(netlist_path).name, "temperature": f"{corner.temperature:g}",
            "vdd": f"{corner.vdd:g}", "sources": sources, "ports": " ".join(cell.ports), "cell": cell.name,
            "loads": "\n".join(capacitors)}


def edge_job(name, cell, arc, state, corner, slew, loads, smallest_loads, header, netlist_path, steps=None,
             largest=None, settling=1.0):
    """One deck: one arc, one state, one input slew, every load of the timed output."""
    stim = stimulus(cell.entry, arc, state, slew, max(loads) if largest is None else largest, header, corner.vdd)
    stim.settling = settling
    sources = "\n".join(f"V{pin} {pin} 0 PWL({wave.pwl()})" for pin, wave in stim.waveforms.items())
    capacitors = [f"CLOAD_{arc.pin} {arc.pin} 0 {loads[0]:.6e}"]
    for output in cell.entry.untimed_outputs(arc.pin):
        capacitors.append(f"CLOAD_{output} {output} 0 {smallest_loads[output]:.6e}")
    steps = steps or [largest_step(load) for load in loads]
    deck = spice.render(
        "edge.sp",
        **cell_fields(f"{cell.name} {arc.name} {state.name} {corner.name} slew {slew:.4e}", cell, corner,
                       netlist_path, sources, capacitors),
        timed_loads=_format(loads),
        stops=_format([stim.phases_at(load)[-1].end + STOP_MARGIN for load in loads]),
        steps=_format(steps),
        timed_capacitor=f"CLOAD_{arc.pin}",
        vectors=f"v({arc.related_pin.lower()}) v({arc.pin.lower()})",
    )
    return spice.Job(name, deck, [f"load_{index}.raw" for index in range(len(loads))], [netlist_path]), stim



@dataclass
class Point:
    corner: str
    arc: object
    state: object
    slew: float
    loads: list
    # the phases are laid out for this load, so that a deck of fewer loads gives the same waveforms
    largest: float = None
