from dataclasses import dataclass
from pathlib import Path

from .. import arcs, spice
from ..stimulus import SIDE_RAMP, full_swing, largest_step, phase_length
from .groups import ConstraintError

# the moves that write the state before a trial, one every half nanosecond from here
FIRST_MOVE = 0.25e-9
MOVE_SPACING = 0.5e-9
OUTPUT_VECTORS = "v({})"
READS = ("decks/constraint.sp",)
# the moves that write each state, by the cell's text, the levels before and the stored value
WRITTEN = {}


@dataclass(frozen=True)
class Edge:
    """One input edge: its pin, the level it goes to, its input-threshold crossing and its full-swing time."""
    pin: str
    level: int
    crossing: float
    swing: float
    role: str = None


@dataclass(frozen=True)
class Trial:
    """One transient of a constraint point at one skew or width: every input edge, the measured window and loads."""
    title: str
    edges: tuple
    start: float
    stop: float
    loads: tuple
    step: float

    @property
    def measured(self):
        """{role: crossing time} of the measured edges."""
        return {edge.role: edge.crossing for edge in self.edges if edge.role}


def waveform(start_level, edges, vdd):
    """The PWL points of one pin from its level at time 0 through its edges in time order.

    An edge whose ramp begins before the previous one has reached its rail turns the waveform back where
    the two ramps meet, as a driver does on a pulse narrower than its own edges.
    """
    points = [(0.0, start_level * vdd)]
    level = start_level
    for edge in sorted(edges, key=lambda item: item.crossing):
        if edge.level == level:
            raise ConstraintError(f"pin {edge.pin} is already at level {level} at {edge.crossing:.4g} s")
        begin, end = edge.crossing - edge.swing / 2, edge.crossing + edge.swing / 2
        rail = edge.level * vdd
        last_time, last_value = points[-1]
        if begin >= last_time:
            points += [(begin, last_value), (end, rail)]
        else:
            # the previous ramp runs from points[-2] to points[-1]; meet it on the line of this one
            before_time, before_value = points[-2] if len(points) > 1 else points[-1]
            if len(points) < 2 or begin < before_time:
                raise ConstraintError(f"pin {edge.pin}: the edge at {edge.crossing:.4g} s overtakes an earlier one")
            slope_before = (last_value - before_value) / (last_time - before_time)
            slope = (rail - (1 - edge.level) * vdd) / edge.swing
            origin = (1 - edge.level) * vdd - slope * begin
            meet = (origin - (before_value - slope_before * before_time)) / (slope_before - slope)
            if not before_time < meet <= last_time:
                raise ConstraintError(f"pin {edge.pin}: the edge at {edge.crossing:.4g} s cannot meet the one before")
            points[-1] = (meet, before_value + slope_before * (meet - before_time))
            points.append((end, rail))
        level = edge.level
    return points


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def writing(cell, before, stored):
    """The moves that write a state, searched once for every trial of its point and for every skew."""
    key = (repr(cell), before, stored)
    if key not in WRITTEN:
        WRITTEN[key] = tuple(arcs.writing(cell, dict(before), stored))
    return WRITTEN[key]


def layout(cell, constraint, setting, procedure, skew, slews, header, vdd, loads):
    """Every edge of one trial: the moves that write the state, then the measured edges at the skew.

    slews are the constrained and related pins' transitions in seconds. The measured edges are shifted
    so that the first ramp begins once the state is written.
    """
    before = {**setting.levels, **procedure.before(constraint)}
    try:
        moves = writing(cell, tuple(sorted(before.items())), setting.stored)
    except arcs.ArcError as error:
        raise ConstraintError(f"{cell.name} {constraint.name} {setting.name}: {error}") from error
    edges, levels = [], {pin: 0 for pin in cell.inputs}
    for number, after in enumerate(moves):
        pin = next(pin for pin in after if after[pin] != levels[pin])
        edges.append(Edge(pin, after[pin], FIRST_MOVE + number * MOVE_SPACING, SIDE_RAMP))
        levels = after
    start = FIRST_MOVE + len(moves) * MOVE_SPACING

    measured = []
    for role, move, time in procedure.edges(constraint, skew):
        slew = slews[1] if role == "related" else slews[0]
        swing = full_swing(slew, header, "rise" if move.level else "fall")
        measured.append(Edge(move.pin, move.level, time, swing, role))
    if measured:
        shift = start - min(edge.crossing - edge.swing / 2 for edge in measured)
        measured = [Edge(edge.pin, edge.level, edge.crossing + shift, edge.swing, edge.role) for edge in measured]
        last = max(edge.crossing + edge.swing / 2 for edge in measured)
    else:
        last = start + procedure.reference
    # rounded as the deck writes it, so that the raw file reaches the window's end
    stop = float(f"{last + phase_length(0.0, max(loads.values())):.6e}")
    return edges + measured, start, stop


def trial(cell, constraint, setting, procedure, corner, skew, slews, header, loads):
    """The trial of one point at one skew or width. loads are each output's capacitance in farads."""
    edges, start, stop = layout(cell.entry, constraint, setting, procedure, skew, slews, header, corner.vdd, loads)
    title = (f"{cell.name} {constraint.name} {setting.applied} {corner.name} slews {slews[0]:.4e} {slews[1]:.4e} "
             f"skew {skew:.6e}")
    return Trial(title, tuple(edges), start, stop, tuple(sorted(loads.items())),
                 largest_step(max(loads.values())))


def fields(cell, corner, trial, netlist_path):
    """The fields of a trial deck, shared by the run deck and the second simulation's deck."""
    sources = []
    for pin in cell.entry.inputs:
        edges = [edge for edge in trial.edges if edge.pin == pin]
        sources.append(f"V{pin} {pin} 0 PWL({pwl(waveform(0, edges, corner.vdd))})")
    loads = [f"CLOAD_{pin} {pin} 0 {load:.6e}" for pin, load in trial.loads]
    return {"title": trial.title, "netlist": Path(netlist_path).name, "temperature": f"{corner.temperature:g}",
            "vdd": f"{corner.vdd:g}", "sources": "\n".join(sources), "ports": " ".join(cell.ports),
            "cell": cell.name, "loads": "\n".join(loads), "step": f"{trial.step:.6e}", "stop": f"{trial.stop:.6e}"}


def job(name, cell, corner, trial, netlist_path):
    vectors = " ".join(OUTPUT_VECTORS.format(output.lower()) for output in cell.entry.outputs)
    deck = spice.render("constraint.sp", **fields(cell, corner, trial, netlist_path), vectors=vectors)
    return spice.Job(name, deck, ["trial.raw"], [netlist_path])
