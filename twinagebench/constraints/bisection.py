import math
from dataclasses import dataclass

import numpy

from .groups import ConstraintError

# A crossing may move by this share of its delay from the reference's, a standing output by this share of
# the supply, and an output ends settled within this share of the supply from its rail.
BOUND = 0.10
# 14 halvings of a 4 ns bracket leave 0.244 ps, below the 0.5 ps step rule
HALVINGS = 14


@dataclass(frozen=True)
class Crossing:
    time: float
    direction: str


@dataclass(frozen=True)
class Trace:
    """One output over a trial's measured window: its threshold crossings, its first and last values and range."""
    crossings: tuple
    first: float
    last: float
    low: float
    high: float


@dataclass(frozen=True)
class Observation:
    """The outputs of one trial, and the crossing time of each measured input edge by its role."""
    outputs: dict
    edges: dict


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str = ""
    # the run gave nothing to judge, so the point fails whatever the skew
    broken: bool = False


def crossings(time, values, levels, start, end, name="output"):
    """Every crossing of the rise level upwards and of the fall level downwards inside the window, in time order."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ConstraintError(f"{name}: time and values are not two matching series")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ConstraintError(f"{name} holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ConstraintError(f"{name}: time does not increase")
    if not time[0] <= start < end <= time[-1]:
        raise ConstraintError(f"{name}: the window {start:.4g} s to {end:.4g} s lies outside the run")
    found = []
    for direction, level in (("rise", levels["rise"]), ("fall", levels["fall"])):
        before, after = values[:-1], values[1:]
        if direction == "rise":
            segments = numpy.flatnonzero((before < level) & (after >= level))
        else:
            segments = numpy.flatnonzero((before > level) & (after <= level))
        fraction = (level - before[segments]) / (after[segments] - before[segments])
        for moment in time[segments] + fraction * (time[segments + 1] - time[segments]):
            if start <= moment <= end:
                found.append(Crossing(float(moment), direction))
    return tuple(sorted(found, key=lambda crossing: crossing.time))


def trace(time, values, levels, start, end, name="output"):
    found = crossings(time, values, levels, start, end, name)
    time = numpy.asarray(time, dtype=float)
    inside = numpy.asarray(values, dtype=float)[(time >= start) & (time <= end)]
    first = float(numpy.interp(start, time, values))
    return Trace(found, first, float(values[-1]), float(min(inside.min(), first)), float(max(inside.max(), first)))


def settled_level(value, vdd, bound=BOUND):
    """0 or 1 where the value lies within the bound's share of the supply from a rail, else None."""
    for level in (0, 1):
        if abs(value - level * vdd) <= bound * vdd:
            return level
    return None


def moving_edge(observation, time):
    """The role of the latest measured edge at or before a time: the edge that moves an output crossing then."""
    earlier = [(moment, role) for role, moment in observation.edges.items() if moment <= time]
    if not earlier:
        raise ConstraintError(f"an output crosses at {time:.4g} s, before any measured edge")
    return max(earlier)[1]


def judge(reference, trial, vdd, bound=BOUND):
    """The pass test: the trial's outputs do what they do in the reference run, at a skew or width of 2 ns.

    Each output ends settled at the reference's level. An output that crosses in the reference crosses as
    often and in the same directions, each crossing within the bound's share of its reference delay, the
    delay counted from the measured edge that moves it. An output that stands still in the reference
    moves by less than the bound's share of the supply.
    """
    for name, expected in reference.outputs.items():
        found = trial.outputs.get(name)
        if found is None:
            raise ConstraintError(f"the trial has no output {name}")
        level = settled_level(expected.last, vdd, bound)
        if level is None:
            raise ConstraintError(f"{name} ends at {expected.last:.3f} V in the reference, between the rails")
        if settled_level(found.last, vdd, bound) != level:
            return Verdict(False, f"{name} ends at {found.last:.3f} V where the reference ends at level {level}")
        if not expected.crossings:
            if found.high - found.low >= bound * vdd:
                return Verdict(False, f"{name} moves by {1e3 * (found.high - found.low):.0f} mV where the "
                                      "reference stands still")
            continue
        directions = [crossing.direction for crossing in expected.crossings]
        if [crossing.direction for crossing in found.crossings] != directions:
            return Verdict(False, f"{name} crosses {len(found.crossings)} times where the reference crosses "
                                  f"{len(directions)} times ({', '.join(directions)})")
        for wanted, seen in zip(expected.crossings, found.crossings):
            role = moving_edge(reference, wanted.time)
            if role not in trial.edges:
                return Verdict(False, f"the trial has no {role} edge to move {name}")
            delay = wanted.time - reference.edges[role]
            moved = (seen.time - trial.edges[role]) - delay
            if abs(moved) > bound * delay:
                return Verdict(False, f"{name} {wanted.direction} moves by {moved * 1e12:+.2f} ps, beyond "
                                      f"{bound:.0%} of its {delay * 1e12:.2f} ps delay from the {role} edge")
    return Verdict(True)


def bisect(brackets, ask, halvings=HALVINGS):
    """The least passing skew of every point, searched together step by step.

    brackets maps each point's key to its (unsafe, safe) ends. ask takes a list of (key, skew) and returns
    {(key, skew): Verdict}. A point whose ends do not fail and pass as they should, or one of whose runs
    gives nothing to judge, is a failure with its reason and gets no value.
    """
    values, failures = {}, {}
    for key, (unsafe, safe) in brackets.items():
        if not (math.isfinite(unsafe) and math.isfinite(safe) and unsafe < safe):
            raise ConstraintError(f"point {key}: bracket ({unsafe}, {safe}) is not an interval")
    verdicts = ask([(key, ends[1]) for key, ends in brackets.items()] + [(key, ends[0]) for key, ends in brackets.items()])
    live = {}
    for key, (unsafe, safe) in brackets.items():
        at_safe, at_unsafe = verdicts[(key, safe)], verdicts[(key, unsafe)]
        broken = [verdict for verdict in (at_safe, at_unsafe) if verdict.broken]
        if broken:
            failures[key] = broken[0].reason
        elif not at_safe.passed:
            failures[key] = f"the safe end {safe * 1e12:.1f} ps fails ({at_safe.reason}), so the bracket does not straddle"
        elif at_unsafe.passed:
            failures[key] = f"the unsafe end {unsafe * 1e12:.1f} ps passes, so the bracket does not straddle"
        else:
            live[key] = [unsafe, safe]
    for _ in range(halvings):
        asked = [(key, (ends[0] + ends[1]) / 2) for key, ends in live.items()]
        if not asked:
            break
        verdicts = ask(asked)
        for key, skew in asked:
            verdict = verdicts[(key, skew)]
            if verdict.broken:
                failures[key] = verdict.reason
                del live[key]
            else:
                live[key][1 if verdict.passed else 0] = skew
    for key, (_, safe) in live.items():
        values[key] = safe
    return values, failures
