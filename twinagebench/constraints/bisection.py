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


def bisect(brackets, ask, halvings=HALVINGS, guesses=None):
    """The least passing skew of every point, searched together step by step.

    brackets maps each point's key to its (unsafe, safe) ends. ask takes a list of (key, skew) and returns
    {(key, skew): Verdict}. A point whose ends do not fail and pass as they should, or one of whose runs
    gives nothing to judge, is a failure with its reason and gets no value.

    guesses maps a key to a skew near its value, such as the fresh value of an aged point. Its search starts
    from the cell of GUESS_DEPTH halvings that holds the guess, and moves or widens that cell until it
    straddles. Every cell is one that the halvings of the whole bracket reach, so on a pass test that is
    monotonic in the skew a guessed search ends on the same value as a whole one, in fewer runs.
    """
    guesses = guesses or {}
    for key, (unsafe, safe) in brackets.items():
        if not (math.isfinite(unsafe) and math.isfinite(safe) and unsafe < safe):
            raise ConstraintError(f"point {key}: bracket ({unsafe}, {safe}) is not an interval")
    for key, guess in guesses.items():
        if key not in brackets or not (isinstance(guess, (int, float)) and math.isfinite(guess)):
            raise ConstraintError(f"point {key}: guess {guess!r} belongs to no bracket or is not a number")
    searches = {key: Search(bracket, halvings, guesses.get(key)) for key, bracket in brackets.items()}
    values, failures = {}, {}
    while True:
        for key in list(searches):
            outcome = searches[key].advance()
            if outcome is not None:
                del searches[key]
                if isinstance(outcome, str):
                    failures[key] = outcome
                else:
                    values[key] = outcome
        if not searches:
            return values, failures
        asked = [(key, index) for key, search in searches.items() for index in search.wanted()]
        verdicts = ask([(key, searches[key].skew(index)) for key, index in asked])
        for key, index in asked:
            searches[key].known[index] = verdicts[(key, searches[key].skew(index))]


# a guessed search starts from a cell of 2 ** -7 of the bracket, 31.25 ps of a 4 ns bracket
GUESS_DEPTH = 7


class Search:
    """The search of one point on a grid of 2 ** halvings steps across its bracket.

    low and high are grid indices of the cell in hand, and known holds the verdict at each index asked.
    """

    def __init__(self, bracket, halvings, guess=None, depth=GUESS_DEPTH):
        self.unsafe, self.safe = bracket
        self.top = 2 ** halvings
        self.known = {}
        if guess is None:
            self.low, self.high = 0, self.top
            return
        width = self.top >> min(depth, halvings)
        nearest = min(max(round((guess - self.unsafe) / (self.safe - self.unsafe) * self.top), 1), self.top)
        self.high = ((nearest - 1) // width + 1) * width
        self.low = self.high - width

    def skew(self, index):
        """The skew at a grid index, as the halvings reach it from the bracket's ends.

        Each skew is the mean of its cell's two ends, as a plain bisection computes it, so that a run
        of the same point and skew writes the same deck text and the run store holds it once.
        """
        low, high = 0, self.top
        low_skew, high_skew = self.unsafe, self.safe
        while index not in (low, high):
            middle, middle_skew = (low + high) // 2, (low_skew + high_skew) / 2
            if index < middle:
                high, high_skew = middle, middle_skew
            else:
                low, low_skew = middle, middle_skew
        return low_skew if index == low else high_skew

    def wanted(self):
        """The indices whose verdicts the search needs next."""
        missing = [index for index in (self.low, self.high) if index not in self.known]
        return missing or [(self.low + self.high) // 2]

    def advance(self):
        """None while the search goes on, else its value in seconds or a failure's reason."""
        while self.low in self.known and self.high in self.known:
            low, high = self.known[self.low], self.known[self.high]
            if low.broken or high.broken:
                return (low if low.broken else high).reason
            width = self.high - self.low
            if not high.passed:
                if self.high == self.top:
                    return (f"the safe end {self.safe * 1e12:.1f} ps fails ({high.reason}), so the bracket "
                            "does not straddle")
                grown = 2 * width if self.high % (2 * width) == 0 and self.high + 2 * width <= self.top else width
                self.low, self.high = self.high, self.high + grown
            elif low.passed:
                if self.low == 0:
                    return f"the unsafe end {self.unsafe * 1e12:.1f} ps passes, so the bracket does not straddle"
                grown = 2 * width if self.low % (2 * width) == 0 and self.low >= 2 * width else width
                self.low, self.high = self.low - grown, self.low
            elif width == 1:
                return self.skew(self.high)
            else:
                middle = (self.low + self.high) // 2
                if middle not in self.known:
                    return None
                if self.known[middle].broken:
                    return self.known[middle].reason
                if self.known[middle].passed:
                    self.high = middle
                else:
                    self.low = middle
        return None
