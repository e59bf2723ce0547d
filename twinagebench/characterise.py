import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import TwinageError, arcs, measure, netlist, pool, spice, stress
from .kit import Kit
from .raw import read_raw
from .table import Table, split

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "twinagebench.limits.toml"
READS = ("decks/edge.sp", "signoff/twinagebench.limits.toml", "liberty/stress.csv")

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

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

ACCURACY_PERCENT = 5.0
ACCURACY_SECONDS = 2e-12
# Refinement aims at half the bound, so that interpolation and the untimed-output convention fit inside
# the bound together. The gate on centres stays at the whole bound.
REFINEMENT_SHARE = 0.5
# two rounds of midpoints were not enough for the inverter at slow slews and light loads
REFINEMENT_ROUNDS = 3


class CharacteriseError(TwinageError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float
    aged: bool


def corners(limits=LIMITS):
    """The corners of the specification, read from the locked limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"limits file {limits} cannot be read ({error})") from error
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]),
                                          "unlike_kit" in entry)
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"limits file {limits}: corner entry {entry} is incomplete") from error
    if not found:
        raise CharacteriseError(f"limits file {limits} names no corner")
    return found


def shifts(cell, corner, table=stress.STRESS):
    """Threshold shift of every PMOS of an aged corner, from its row of the default profile in the stress table."""
    if not corner.aged:
        return None
    return stress.shifts(cell, stress.DEFAULT, table)


def write_netlist(cell, corner, folder=netlist.NETLISTS):
    return netlist.write(cell, corner.name, shifts(cell, corner), folder=folder)


# stimulus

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
            raise CharacteriseError(f"input edges overlap at {start:.4g} s")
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
            raise CharacteriseError(f"{cell.name}: a cell without clear needs a writing clock edge")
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
            raise CharacteriseError(f"{cell.name} {arc.name}: {arc.related_pin} is no clear or preset pin")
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
        raise CharacteriseError(f"{cell.name} {arc.name}: timing type {arc.timing_type} has no stimulus")
    return Stimulus(waves, phases, stop, largest_load)


# decks

def _format(values):
    return " ".join(f"{value:.6e}" for value in values)


def _cell_fields(title, cell, corner, netlist_path, sources, capacitors):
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
        **_cell_fields(f"{cell.name} {arc.name} {state.name} {corner.name} slew {slew:.4e}", cell, corner,
                       netlist_path, sources, capacitors),
        timed_loads=_format(loads),
        stops=_format([stim.phases_at(load)[-1].end + STOP_MARGIN for load in loads]),
        steps=_format(steps),
        timed_capacitor=f"CLOAD_{arc.pin}",
        vectors=f"v({arc.related_pin.lower()}) v({arc.pin.lower()})",
    )
    return spice.Job(name, deck, [f"load_{index}.raw" for index in range(len(loads))], [netlist_path]), stim


def measure_edge(result, arc, stim, loads, header, vdd):
    """Delay and transition of both output edges at every load of one deck, in seconds."""
    result.check()
    values = {table: [] for table in arc.tables}
    for load, path in zip(loads, result.raws):
        plot = read_raw(path)[0]
        time = plot.vector("time")
        source = plot.vector(f"v({arc.related_pin.lower()})")
        output = plot.vector(f"v({arc.pin.lower()})")
        for phase in stim.phases_at(load):
            edge = phase.output_direction
            where = f"{result.job.name} load {load:.4g} F"
            try:
                measure.settled(time, output, vdd, "low" if edge == "rise" else "high", phase.start,
                                name=arc.pin)
                delay = measure.delay(time, source, output, vdd, phase.input_direction, edge,
                                      phase.start, phase.end,
                                      header[f"input_threshold_pct_{phase.input_direction}"],
                                      header[f"output_threshold_pct_{edge}"],
                                      input_name=arc.related_pin, output_name=arc.pin)
                slew = measure.transition(time, output, vdd, edge, phase.start, phase.end,
                                          header[f"slew_lower_threshold_pct_{edge}"],
                                          header[f"slew_upper_threshold_pct_{edge}"],
                                          header["slew_derate_from_library"], name=arc.pin)
                measure.settled(time, output, vdd, "high" if edge == "rise" else "low", phase.end,
                                name=arc.pin)
            except TwinageError as error:
                raise CharacteriseError(f"{where}: {error}") from error
            values[f"cell_{edge}"].append(delay)
            values[f"{edge}_transition"].append(slew)
    for table, column in values.items():
        if len(column) != len(loads):
            raise CharacteriseError(f"{result.job.name}: {table} has {len(column)} points for {len(loads)} loads")
    return values


# characterisation of one cell

@dataclass
class Point:
    corner: str
    arc: object
    state: object
    slew: float
    loads: list
    # the phases are laid out for this load, so that a deck of fewer loads gives the same waveforms
    largest: float = None


class Characteriser:
    """Runs the decks of one resolved cell at every corner and holds the tables in library units."""

    def __init__(self, cell, corner_names=None, kit=None, runs=spice.RUNS, netlists=netlist.NETLISTS,
                 label=None, ledger=None):
        self.kit = kit or Kit()
        self.cell = cell
        self.header = self.kit.header("typ")
        all_corners = corners()
        names = corner_names or list(all_corners)
        unknown = [name for name in names if name not in all_corners]
        if unknown:
            raise CharacteriseError(f"corner {unknown[0]} is not in the specification")
        self.corners = [all_corners[name] for name in names]
        self.runs = Path(runs)
        self.netlists = {corner.name: write_netlist(cell, corner, netlists) for corner in self.corners}
        self.label = label or cell.name
        self.ledger = ledger
        self.time = self.header.time_scale
        self.farad = self.header.capacitance_scale

    def smallest_loads(self, indexes):
        return {pin: index[1][0] * self.farad for pin, index in indexes.items()}

    def measure(self, points, indexes, tag):
        """Runs every point (one deck each) and returns {(corner, arc, state, slew): {table: {load: value}}}."""
        jobs, plans = [], []
        for number, point in enumerate(points):
            corner = next(c for c in self.corners if c.name == point.corner)
            loads = [load * self.farad for load in point.loads]
            name = (f"{self.cell.name}/{tag}/{corner.name}/{point.arc.name}/{point.state.name}/"
                    f"slew{number:03d}")
            largest = None if point.largest is None else point.largest * self.farad
            job, stim = edge_job(name, self.cell, point.arc, point.state, corner, point.slew * self.time,
                                 loads, self.smallest_loads(indexes), self.header,
                                 self.netlists[corner.name], largest=largest)
            jobs.append(job)
            plans.append((point, corner, stim, loads))
        results = pool.run_all(jobs, self.runs, self.kit, label=f"{self.label} {tag}", ledger=self.ledger)
        failures, measured = [], {}
        for result, (point, corner, stim, loads) in zip(results, plans):
            try:
                values = measure_edge(result, point.arc, stim, loads, self.header, corner.vdd)
            except TwinageError as error:
                failures.append(str(error))
                continue
            key = (point.corner, point.arc.name, point.state.name, point.slew)
            found = measured.setdefault(key, {})
            for table, column in values.items():
                found.setdefault(table, {}).update(
                    {load: value / self.time for load, value in zip(point.loads, column)})
        if failures:
            raise CharacteriseError(f"{len(failures)} of {len(jobs)} decks of {self.cell.name} failed:\n  "
                                    + "\n  ".join(failures))
        return measured

    def grid_points(self, indexes, known=None):
        """A deck for every slew of every table, holding only the loads not in known yet."""
        points = []
        for corner in self.corners:
            for arc in self.cell.entry.arcs:
                index_1, index_2 = indexes[arc.pin]
                for state in arc.states:
                    for slew in index_1:
                        done = (known or {}).get((corner.name, arc.name, state.name, slew), {})
                        first = done.get(arc.tables[0], {})
                        loads = [load for load in index_2 if load not in first]
                        if loads:
                            points.append(Point(corner.name, arc, state, slew, loads, largest=index_2[-1]))
        return points

    def tables(self, indexes, measured):
        """{corner: {arc name: {state name: {table: Table}}}} from grid measurements."""
        found = {}
        for corner in self.corners:
            for arc in self.cell.entry.arcs:
                index_1, index_2 = indexes[arc.pin]
                for state in arc.states:
                    tables = {}
                    for table in arc.tables:
                        rows = [[measured[(corner.name, arc.name, state.name, slew)][table][load]
                                 for load in index_2] for slew in index_1]
                        tables[table] = Table(index_1, index_2, rows)
                    found.setdefault(corner.name, {}).setdefault(arc.name, {})[state.name] = tables
        return found


def accuracy_limit(value, time_unit):
    """5% of a delay or slew, or 2 ps, whichever is larger, in the same unit as value."""
    return max(abs(value) * ACCURACY_PERCENT / 100.0, ACCURACY_SECONDS / time_unit)


# interval centres and grid refinement

@dataclass
class CentreCheck:
    corner: str
    arc: str
    state: str
    table: str
    interval_1: int
    interval_2: int
    slew: float
    load: float
    measured: float
    interpolated: float
    slew_error: float
    load_error: float
    time_unit: float

    @property
    def error(self):
        return self.interpolated - self.measured

    @property
    def limit(self):
        return accuracy_limit(self.measured, self.time_unit)

    @property
    def passed(self):
        return abs(self.error) <= self.limit

    @property
    def target(self):
        return self.limit * REFINEMENT_SHARE

    @property
    def on_target(self):
        return abs(self.error) <= self.target

    def axes(self):
        """The axes to refine: each whose own share of the error exceeds half the target, else both."""
        chosen = [axis for axis, error in ((1, self.slew_error), (2, self.load_error)) if error > self.target / 2]
        return chosen or [1, 2]


def chosen_intervals(index, subset):
    count = max(len(index) - 1, 1)
    if not subset:
        return list(range(count))
    return sorted({0, count // 2, count - 1})


def chosen_pairs(index_1, index_2, subset):
    """The interval pairs whose centres are measured: every pair, or in CI's subset the first, middle and last
    interval of each axis taken together, so that each chosen interval of either axis is checked once."""
    first, second = chosen_intervals(index_1, subset), chosen_intervals(index_2, subset)
    if not subset:
        return {(one, two) for one in first for two in second}
    return {(first[min(step, len(first) - 1)], second[min(step, len(second) - 1)])
            for step in range(max(len(first), len(second)))}


def check_centres(characteriser, indexes, tables, subset, tag, checked=None):
    """Measures the centre of every chosen interval pair and compares with bilinear interpolation.

    Each centre deck also runs the grid loads that bound the chosen intervals, so that a miss can be
    put down to the slew axis (the table is wrong at a grid load) or to the load axis (the measured
    curve bends between two grid loads). Interval pairs in checked ({pin: {(interval_1, interval_2)}})
    are left out, since their checks still stand.
    """
    points, plan = [], {}
    for corner in characteriser.corners:
        for arc in characteriser.cell.entry.arcs:
            index_1, index_2 = indexes[arc.pin]
            first = Table(index_1, index_2, [[0.0] * len(index_2)] * len(index_1))
            done = (checked or {}).get(arc.pin, set())
            pairs = chosen_pairs(index_1, index_2, subset)
            centres = [centre for centre in first.interval_centres(chosen_intervals(index_1, subset),
                                                                   chosen_intervals(index_2, subset))
                       if (centre.interval_1, centre.interval_2) in pairs - done]
            rows = {}
            for centre in centres:
                rows.setdefault(centre.x1, set()).update(
                    {centre.x2} | {index_2[min(centre.interval_2 + step, len(index_2) - 1)] for step in (0, 1)})
            for state in arc.states:
                for slew, loads in sorted(rows.items()):
                    points.append(Point(corner.name, arc, state, slew, sorted(loads)))
            plan[(corner.name, arc.name)] = centres
    measured = characteriser.measure(points, indexes, tag) if points else {}
    checks = []
    for corner in characteriser.corners:
        for arc in characteriser.cell.entry.arcs:
            centres = plan[(corner.name, arc.name)]
            index_2 = indexes[arc.pin][1]
            for state in arc.states:
                for centre in centres:
                    values = measured[(corner.name, arc.name, state.name, centre.x1)]
                    low = index_2[centre.interval_2]
                    high = index_2[min(centre.interval_2 + 1, len(index_2) - 1)]
                    for table in arc.tables:
                        grid = tables[corner.name][arc.name][state.name][table]
                        column = values[table]
                        at_low, at_high, at_centre = column[low], column[high], column[centre.x2]
                        share = 0.0 if high == low else (centre.x2 - low) / (high - low)
                        checks.append(CentreCheck(
                            corner.name, arc.name, state.name, table, centre.interval_1, centre.interval_2,
                            centre.x1, centre.x2, at_centre, grid.at(centre.x1, centre.x2),
                            max(abs(grid.at(centre.x1, low) - at_low), abs(grid.at(centre.x1, high) - at_high)),
                            abs(at_low + share * (at_high - at_low) - at_centre), characteriser.time))
    return checks


def refine(indexes, checks, cell):
    """Cuts every interval of an output's index that misses the target, for that output in every state and corner.

    Bilinear error grows with the square of the interval, so an interval whose worst centre misses
    by a ratio r of the target is cut into ceil(sqrt(r)) equal parts, and at least two.
    """
    pins = {arc.name: arc.pin for arc in cell.arcs}
    failing = {}
    for check in checks:
        if check.on_target:
            continue
        parts = max(2, math.ceil(math.sqrt(abs(check.error) / check.target)))
        slews, loads = failing.setdefault(pins[check.arc], ({}, {}))
        for axis, interval, found in ((1, check.interval_1, slews), (2, check.interval_2, loads)):
            if axis in check.axes():
                found[interval] = max(found.get(interval, 0), parts)
    refined = dict(indexes)
    for pin, (slews, loads) in failing.items():
        index_1, index_2 = indexes[pin]
        if slews:
            index_1 = [float(value) for value in split(index_1, slews)]
        if loads:
            index_2 = [float(value) for value in split(index_2, loads)]
        refined[pin] = (list(index_1), list(index_2))
    return refined, bool(failing)


def renumbered(old, new, interval):
    """The number in the new index of an interval of the old one, or None where a point was added inside it."""
    old, new = list(old), list(new)
    if not 0 <= interval < max(len(old) - 1, 1):
        raise CharacteriseError(f"interval {interval} lies outside the index {old}")
    if len(old) == 1:
        return 0 if new == old else None
    if old[interval] not in new or old[interval + 1] not in new:
        raise CharacteriseError(f"the refined index {new} lost a point of {old}")
    position = new.index(old[interval])
    return position if new[position + 1] == old[interval + 1] else None


def standing_checks(checks, indexes, refined, cell):
    """The checks whose interval the refined grid keeps whole, renumbered, and their pairs by pin.

    Bilinear interpolation inside an interval reads only its four corners, which a refinement leaves
    measured as they were, so such a check needs no new deck.
    """
    pins = {arc.name: arc.pin for arc in cell.arcs}
    kept, pairs = [], {}
    for check in checks:
        (old_1, old_2), (new_1, new_2) = indexes[pins[check.arc]], refined[pins[check.arc]]
        interval_1 = renumbered(old_1, new_1, check.interval_1)
        interval_2 = renumbered(old_2, new_2, check.interval_2)
        if interval_1 is None or interval_2 is None:
            continue
        kept.append(replace(check, interval_1=interval_1, interval_2=interval_2))
        pairs.setdefault(pins[check.arc], set()).add((interval_1, interval_2))
    return kept, pairs


def characterise(cell, corner_names=None, indexes=None, subset=False, rounds=REFINEMENT_ROUNDS,
                 runs=spice.RUNS, kit=None, ledger=None):
    """Tables, capacitances and centre checks of one resolved cell at every corner, refined together."""
    characteriser = Characteriser(cell, corner_names, kit=kit, runs=runs, ledger=ledger)
    if indexes is None:
        templates = {pin: found.template for pin, found in cell.kit_grids.items()}
        indexes = {pin: (found.index_1, found.index_2) for pin, found in cell.kit_grids.items()}
    else:
        templates = {pin: value["template"] for pin, value in indexes.items()}
        indexes = {pin: (value["index_1"], value["index_2"]) for pin, value in indexes.items()}
    round_number = 0
    measured, checks, checked = {}, [], {}
    while True:
        # a refined grid runs only its new points: each load's transient is its own
        found = characteriser.measure(characteriser.grid_points(indexes, measured), indexes, f"grid{round_number}")
        for key, kinds in found.items():
            for table, values in kinds.items():
                measured.setdefault(key, {}).setdefault(table, {}).update(values)
        tables = characteriser.tables(indexes, measured)
        checks += check_centres(characteriser, indexes, tables, subset, f"centres{round_number}",
                                checked=checked)
        if round_number == rounds:
            break
        refined, changed = refine(indexes, checks, cell.entry)
        if not changed:
            break
        checks, checked = standing_checks(checks, indexes, refined, cell.entry)
        indexes = refined
        round_number += 1

    # imported here, because the capacitance module imports this one as it loads
    from . import capacitance
    capacitances = capacitance.capacitances(characteriser, indexes)
    return {
        "cell": cell.name,
        "time_unit": characteriser.time,
        "capacitance_unit": characteriser.farad,
        "area": characteriser.kit.area(cell.name),
        "rounds": round_number,
        "indexes": {pin: {"template": templates[pin], "index_1": list(index[0]), "index_2": list(index[1])}
                    for pin, index in indexes.items()},
        "corners": {
            corner.name: {
                "tables": {arc: {state: {table: value.values.tolist() for table, value in kinds.items()}
                                 for state, kinds in states.items()}
                           for arc, states in tables[corner.name].items()},
                "capacitance": capacitances[corner.name],
            }
            for corner in characteriser.corners
        },
        "centres": [dict(check.__dict__, error=check.error, limit=check.limit, passed=check.passed)
                    for check in checks],
    }


def single_point(cell, arc_name, corner_name, slew, load, netlist_path, runs, step=None, kit=None):
    """Delay and transition (s) of one arc in its first state at one slew and load (library units)."""
    kit = kit or Kit()
    arc = next((arc for arc in cell.entry.arcs if arc.name == arc_name), None)
    if arc is None:
        raise CharacteriseError(f"{cell.name} has no arc {arc_name}")
    corner = corners()[corner_name]
    header = kit.header("typ")
    smallest = {output: cell.kit_grids[output].index_2[0] * header.capacitance_scale
                for output in cell.entry.outputs}
    loads = [load * header.capacitance_scale]
    name = f"{cell.name}/point/{corner_name}/{arc.name}/{'step' if step else 'template'}"
    job, stim = edge_job(name, cell, arc, arc.states[0], corner, slew * header.time_scale, loads, smallest,
                         header, netlist_path, steps=[step] if step else None)
    result = pool.run(job, runs, kit)
    values = measure_edge(result, arc, stim, loads, header, corner.vdd)
    return {table: column[0] for table, column in values.items()}
