import itertools
import re
from dataclasses import dataclass, replace

from . import TwinageError


class ArcError(TwinageError):
    pass


# Liberty boolean functions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    found = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if name:
            found.append(("pin", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif other in "!*&+|^()":
            found.append((other, other))
        else:
            raise ArcError(f"function {text!r}: character {other!r} is not understood")
    return found


def pins_of(text):
    """The pin names a Liberty function reads."""
    return sorted({value for kind, value in _tokens(text) if kind == "pin"})


def evaluate(text, levels):
    """Value (0 or 1) of a Liberty function. Inversion binds first, then XOR, then AND, then OR."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("+", "|"):
            take()
            value |= both()
        return value

    def both():
        value = exclusive()
        while peek() in ("*", "&"):
            take()
            value &= exclusive()
        return value

    def exclusive():
        value = inverted()
        while peek() == "^":
            take()
            value ^= inverted()
        return value

    def inverted():
        if peek() == "!":
            take()
            return 1 - inverted()
        if peek() == "(":
            take()
            value = either()
            if peek() != ")":
                raise ArcError(f"function {text!r} has an unclosed parenthesis")
            take()
            return value
        if peek() == "pin":
            name = take()[1]
            if name not in levels:
                raise ArcError(f"function {text!r} reads pin {name}, which has no level")
            return int(levels[name])
        if peek() == "constant":
            return take()[1]
        raise ArcError(f"function {text!r} is not understood")

    value = either()
    if position != len(tokens):
        raise ArcError(f"function {text!r} is not understood")
    return value


# states and arcs

@dataclass(frozen=True)
class State:
    """Levels of the side inputs while an arc is timed."""
    levels: tuple

    @property
    def name(self):
        return "_".join(f"{pin}{level}" for pin, level in self.levels) or "always"

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.levels)

    def level(self, pin):
        return dict(self.levels)[pin]


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    states: tuple
    inverting: bool = False
    # the output follows an open latch's data once the clear or preset pin lets go
    release: bool = False

    @property
    def name(self):
        return f"{self.related_pin}_{'release_' if self.release else ''}to_{self.pin}"

    @property
    def conditional(self):
        """True where the arc needs its state's when even alone: a release exists only while the latch is open."""
        return len(self.states) > 1 or self.release

    @property
    def edges(self):
        """Output edges the arc produces: clear drives its output low and preset drives it high."""
        if self.timing_type == "clear":
            return ("fall",)
        if self.timing_type == "preset":
            return ("rise",)
        return ("rise", "fall")

    @property
    def tables(self):
        return tuple(f"{kind}_{edge}" if kind == "cell" else f"{edge}_{kind}"
                     for edge in self.edges for kind in ("cell", "transition"))

    @property
    def clocked(self):
        return self.timing_type in ("rising_edge", "falling_edge")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict
    storage: dict
    arcs: tuple
    scan_enable: str = None
    clock_gate: dict = None

    def arc(self, related_pin, pin):
        for arc in self.arcs:
            if arc.related_pin == related_pin and arc.pin == pin:
                return arc
        raise ArcError(f"{self.name} has no arc from {related_pin} to {pin}")

    def untimed_outputs(self, pin):
        return [output for output in self.outputs if output != pin]

    def inverted(self, output):
        """True where the output carries the storage group's second variable."""
        return self.functions[output] == self.storage["variables"][1]

    def active_pin(self, key, function):
        """(pin, active level) of a storage group function that reads one pin."""
        pins = pins_of(function)
        if len(pins) != 1:
            raise ArcError(f"{self.name}: {key} function {function!r} must read one pin")
        active = [level for level in (0, 1) if evaluate(function, {pins[0]: level})]
        if len(active) != 1:
            raise ArcError(f"{self.name}: {key} function {function!r} has no single active level")
        return pins[0], active[0]

    def asynchronous(self, key):
        """(pin, active level) of the storage group's clear or preset function, or (None, None)."""
        if key not in self.storage:
            return None, None
        return self.active_pin(key, self.storage[key])

    @property
    def latch(self):
        return self.storage.get("group") == "latch"

    @property
    def storing_function(self):
        """The function whose value the storage group takes: next_state of an ff, data_in of a latch."""
        return self.storage.get("next_state") or self.storage.get("data_in")

    def clock(self):
        """(pin, active level) of the storage group's clock: the level that stores or lets data through."""
        function = self.storage.get("clocked_on") or self.storage.get("enable")
        if function is None:
            raise ArcError(f"{self.name} has no clocked_on or enable function")
        return self.active_pin("clock", function)

    @property
    def clock_pins(self):
        """The pin of the clocked_on or enable function, which Liberty marks as a clock."""
        if "clocked_on" not in self.storage and "enable" not in self.storage:
            return ()
        return (self.clock()[0],)

    def acts_on(self, pin):
        """The stored level that a clear or preset pin changes: 1 for the clear pin, 0 for the preset pin."""
        return 1 if pin == self.clear_pin else 0

    def transparent(self, levels):
        """True where a latch's enable is active at the given levels."""
        if not self.latch:
            return False
        pin, active = self.clock()
        return pin in levels and levels[pin] == active

    @property
    def clear_pin(self):
        return self.asynchronous("clear")[0]

    @property
    def clear_level(self):
        return self.asynchronous("clear")[1]

    def asynchronous_pins(self):
        """{pin: active level} of the clear and preset pins."""
        found = {}
        for key in ("clear", "preset"):
            pin, level = self.asynchronous(key)
            if pin:
                found[pin] = level
        return found

    def data_pins(self):
        """The inputs that next_state or data_in reads, apart from the scan enable that selects between them."""
        if self.storing_function is None:
            return []
        return [pin for pin in pins_of(self.storing_function) if pin != self.scan_enable]

    def selected_data_pin(self, levels):
        """The data pin that next_state follows when the other pins hold the given levels."""
        found = [pin for pin in self.data_pins() if self.follows(pin, levels)]
        if len(found) != 1:
            raise ArcError(f"{self.name}: the storage group follows {len(found)} data pins at "
                           + ", ".join(f"{pin}={level}" for pin, level in sorted(levels.items())))
        return found[0]

    def follows(self, pin, levels):
        function = self.storing_function
        others = {name: level for name, level in levels.items() if name != pin}
        return evaluate(function, {**others, pin: 0}) != evaluate(function, {**others, pin: 1})


def data_pin(cell, arc, state):
    """The pin whose edge a clock arc carries to its output in a state: the one data pin the state leaves free."""
    if not arc.clocked:
        return None
    levels = dict(state.levels)
    free = [pin for pin in cell.data_pins() if pin not in levels]
    if len(free) != 1:
        return None
    return free[0]


def check_state(cell, arc, state):
    """Refuses a state in which the arc cannot switch its output."""
    levels = dict(state.levels)
    where = f"{cell.name} {arc.name}: state {state.name}"
    for pin in levels:
        if pin not in cell.inputs or pin == arc.related_pin:
            raise ArcError(f"{where} sets pin {pin}, which is no side input")
    for pin, active in cell.asynchronous_pins().items():
        if pin != arc.related_pin and levels.get(pin) == active:
            raise ArcError(f"{where} holds {pin} active, so the output cannot switch")
    free = [pin for pin in cell.inputs if pin not in levels and pin != arc.related_pin]
    data = data_pin(cell, arc, state)
    missing = [pin for pin in free if pin != data]
    if missing:
        raise ArcError(f"{where} leaves {', '.join(missing)} unset")
    if arc.clocked:
        if data is None:
            taken = [pin for pin in cell.data_pins() if pin in levels]
            raise ArcError(f"{where} sets pin {', '.join(taken)}, so no data pin is left to clock")
        if not cell.follows(data, levels):
            key = "next_state" if "next_state" in cell.storage else "data_in"
            raise ArcError(f"{where}: {key} does not follow {data}, so the output cannot switch")
    elif arc.timing_type == "combinational" and cell.clock_gate:
        if not passes_clock(cell, levels):
            raise ArcError(f"{where} latches a 0, so {arc.pin} passes no clock edge")
    elif arc.timing_type == "combinational" and cell.latch:
        if not cell.transparent(levels):
            raise ArcError(f"{where} closes the latch, so {arc.related_pin} cannot reach {arc.pin}")
        if not cell.follows(arc.related_pin, levels):
            raise ArcError(f"{where}: data_in does not follow {arc.related_pin}, so the output cannot switch")
    elif arc.release:
        if not cell.transparent(levels):
            raise ArcError(f"{where} closes the latch, so releasing {arc.related_pin} leaves {arc.pin} where it is")
        if not shows(cell, arc.related_pin, levels):
            raise ArcError(f"{where} opens the latch on data {1 - cell.acts_on(arc.related_pin)}, which "
                           f"{arc.related_pin} also drives, so its release cannot switch the output")
    elif arc.timing_type in ("clear", "preset") and cell.transparent(levels):
        # an open latch shows its data, which must stand at the level the asynchronous pin changes
        if not shows(cell, arc.related_pin, levels):
            raise ArcError(f"{where} opens the latch on data {1 - cell.acts_on(arc.related_pin)}, which "
                           f"{arc.related_pin} already drives, so the output cannot switch")
    return state


def shows(cell, pin, levels):
    """True where a latch held open at the given levels shows the level that a clear or preset pin changes."""
    return evaluate(cell.storing_function, levels) == cell.acts_on(pin)


def passes_clock(cell, levels):
    """True where a clock gate's latch, open while the clock is low, stores a level that passes the clock."""
    variable = cell.storage["variables"][0]
    stored = evaluate(cell.storing_function, levels)
    clock, out = cell.clock_gate["clock"], cell.clock_gate["out"]
    outputs = [evaluate(cell.functions[out], {**levels, clock: level, variable: stored}) for level in (0, 1)]
    return outputs == [0, 1]


# the storage group as logic, for the pin capacitance states

def held(cell, levels, stored):
    """(IQ, IQN) once the inputs settle at levels with no clock edge, from a stored IQ."""
    active = {}
    for key in ("clear", "preset"):
        pin, level = cell.asynchronous(key)
        active[key] = pin is not None and levels[pin] == level
    if active["clear"] and active["preset"]:
        both = tuple(cell.storage.get(key) for key in ("clear_preset_var1", "clear_preset_var2"))
        if any(value not in ("H", "L") for value in both):
            raise ArcError(f"{cell.name}: clear and preset together give {both}, which is no level")
        return tuple(1 if value == "H" else 0 for value in both)
    if active["clear"]:
        return 0, 1
    if active["preset"]:
        return 1, 0
    if cell.transparent(levels):
        stored = evaluate(cell.storing_function, levels)
    return stored, 1 - stored


def stepped(cell, before, after, stored):
    """IQ after the inputs move from before to after, with the edge a flip-flop's clock may make."""
    if "clocked_on" in cell.storage:
        clock, active = cell.clock()
        if before[clock] != active and after[clock] == active:
            stored = evaluate(cell.storing_function, before)
    return held(cell, after, stored)[0]


def outputs(cell, levels, stored):
    """Every output's level at the given inputs and stored IQ."""
    variables = dict(zip(cell.storage.get("variables", ()), held(cell, levels, stored) if cell.storage else ()))
    return {output: evaluate(cell.functions[output], {**levels, **variables}) for output in cell.outputs}


def _flipped(levels, pin):
    return {**levels, pin: 1 - levels[pin]}


def writing(cell, target, stored):
    """The shortest order of single-pin moves from power-up to the target levels that leaves IQ at stored.

    Power-up holds every input low and IQ at either level, so a move counts only where it brings
    both starting values to the same IQ. Returns the list of levels after each move.
    """
    start = {pin: 0 for pin in cell.inputs}
    first = (tuple(sorted(start.items())), frozenset(held(cell, start, value)[0] for value in (0, 1)))
    goal = (tuple(sorted(target.items())), frozenset((stored,)))
    paths = {first: []}
    frontier = [first]
    while frontier and goal not in paths:
        following = []
        for key in frontier:
            levels = dict(key[0])
            for pin in cell.inputs:
                moved = _flipped(levels, pin)
                found = (tuple(sorted(moved.items())),
                         frozenset(stepped(cell, levels, moved, value) for value in key[1]))
                if found not in paths:
                    paths[found] = paths[key] + [moved]
                    following.append(found)
        frontier = following
    if goal not in paths:
        raise ArcError(f"{cell.name}: no order of input moves writes IQ={stored} at "
                       + ", ".join(f"{pin}={level}" for pin, level in sorted(target.items())))
    return paths[goal]


def check_capacitance_state(cell, pin, state):
    """Refuses a state in which a rise and fall of pin moves an output or leaves a storage cell changed.

    The state holds every other input and, for a storage cell, the stored IQ. The pin starts low.
    """
    levels = dict(state.levels)
    variable = cell.storage["variables"][0] if cell.storage else None
    stored = levels.pop(variable, 0) if variable else 0
    where = f"{cell.name} {pin}: capacitance state {state.name}"
    if sorted(levels) != sorted(other for other in cell.inputs if other != pin):
        raise ArcError(f"{where} does not hold every other input")
    low, high = {**levels, pin: 0}, {**levels, pin: 1}
    if variable is None:
        return state
    if held(cell, low, stored)[0] != stored:
        raise ArcError(f"{where} cannot hold {variable}={stored} while {pin} is low")
    risen = stepped(cell, low, high, stored)
    fallen = stepped(cell, high, low, risen)
    before = outputs(cell, low, stored)
    if outputs(cell, high, risen) != before or outputs(cell, low, fallen) != before or fallen != stored:
        raise ArcError(f"{where} lets an output or the stored value switch")
    return state


def capacitance_states(cell, pin):
    """Every state in which pin can rise and fall with no output switching.

    Each other input takes both levels and, in a storage cell, the stored IQ takes both levels as well.
    A cell without storage moves its output with the pin, so only its side inputs are varied.
    """
    others = [other for other in cell.inputs if other != pin]
    variable = [cell.storage["variables"][0]] if cell.storage else []
    found = []
    for values in itertools.product((0, 1), repeat=len(others) + len(variable)):
        state = State(tuple(sorted(zip(others + variable, values))))
        try:
            check_capacitance_state(cell, pin, state)
        except ArcError:
            continue
        found.append(state)
    if not found:
        raise ArcError(f"{cell.name} {pin}: no state lets the pin move without an output switching")
    return tuple(found)


def _state(**levels):
    return State(tuple(sorted(levels.items())))


def clock_states(cell, related_pin):
    """Every state in which a clock edge moves the output.

    Clear and preset are held inactive, the scan enable takes both levels so that each data pin is
    clocked in turn, and every data pin that the state leaves unselected takes both levels.
    """
    asynchronous = cell.asynchronous_pins()
    found = []
    for data in cell.data_pins():
        others = [pin for pin in cell.inputs if pin not in (related_pin, data) and pin not in asynchronous]
        for values in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, values))
            levels.update({pin: 1 - active for pin, active in asynchronous.items()})
            if cell.follows(data, levels):
                found.append(State(tuple(sorted(levels.items()))))
    return tuple(found)


def asynchronous_states(cell, related_pin):
    """Every state of a clear or preset arc: the clock and the data pin it would store at both levels.

    The other asynchronous pin is held inactive and the scan enable low. A data pin that next_state
    then ignores is held low too, since it reaches no storage node.
    """
    asynchronous = cell.asynchronous_pins()
    held = {pin: 1 - active for pin, active in asynchronous.items() if pin != related_pin}
    if cell.scan_enable:
        held[cell.scan_enable] = 0
    for pin in cell.data_pins():
        trial = {other: held.get(other, 0) for other in cell.inputs if other != related_pin}
        if not cell.follows(pin, trial):
            held[pin] = 0
    others = [pin for pin in cell.inputs if pin != related_pin and pin not in held]
    found = [State(tuple(sorted({**held, **dict(zip(others, values))}.items())))
             for values in itertools.product((0, 1), repeat=len(others))]

    # an open latch whose data already stands where the pin drives it cannot switch
    return tuple(state for state in found if not cell.transparent(dict(state.levels))
                 or shows(cell, related_pin, dict(state.levels)))


def transparent_states(cell, data):
    """Every state of a latch's data arc: the enable open, clear and preset inactive, other inputs at both levels."""
    clock, active = cell.clock()
    asynchronous = cell.asynchronous_pins()
    others = [pin for pin in cell.inputs if pin not in (clock, data) and pin not in asynchronous]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = {**dict(zip(others, values)), clock: active}
        levels.update({pin: 1 - active_level for pin, active_level in asynchronous.items()})
        if cell.follows(data, levels):
            found.append(State(tuple(sorted(levels.items()))))
    return tuple(found)


def gate_states(cell):
    """Every state in which a clock gate passes its clock: each level of the other inputs that latches a 1."""
    clock = cell.clock_gate["clock"]
    others = [pin for pin in cell.inputs if pin != clock]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        if passes_clock(cell, levels):
            found.append(State(tuple(sorted(levels.items()))))
    return tuple(found)


def asynchronous_arcs(cell):
    """Clear and preset arcs to every output."""
    found = []
    for key in ("clear", "preset"):
        pin, _ = cell.asynchronous(key)
        if pin is None:
            continue
        states = asynchronous_states(cell, pin)
        for output in cell.outputs:
            # clear drives IQ low: a clear arc on the true output, a preset arc on the inverted one
            drives_low = (key == "clear") != cell.inverted(output)
            found.append(Arc(pin, output, "clear" if drives_low else "preset",
                             "positive_unate" if drives_low else "negative_unate", states,
                             inverting=cell.inverted(output)))
    return found


def release_arcs(cell):
    """The release of each clear or preset pin of a latch to every output, in the states that open the latch.

    The output then moves from the level the pin forced to the data's level, so a released clear is
    timed as a preset arc, as the kit writes it.
    """
    if not cell.latch:
        return []
    found = []
    for key in ("clear", "preset"):
        pin, active = cell.asynchronous(key)
        if pin is None:
            continue
        states = tuple(state for state in asynchronous_states(cell, pin) if cell.transparent(dict(state.levels)))
        for output in cell.outputs:
            rises = (key == "clear") != cell.inverted(output)
            found.append(Arc(pin, output, "preset" if rises else "clear",
                             "positive_unate" if rises == (active == 0) else "negative_unate", states,
                             inverting=cell.inverted(output), release=True))
    return found


def clock_arcs(cell):
    """The clock or enable arc to every output, on the edge that makes the storage group active."""
    clock, active = cell.clock()
    states = clock_states(cell, clock)
    return [Arc(clock, output, "rising_edge" if active else "falling_edge", "non_unate", states,
                inverting=cell.inverted(output)) for output in cell.outputs]


def flip_flop(cell):
    """The cell with its clock arcs to every output and its clear and preset arcs."""
    return replace(cell, arcs=tuple(clock_arcs(cell) + asynchronous_arcs(cell)))


def latch(cell):
    """The cell with its data arcs while open, its enable arcs and its clear and preset arcs."""
    found = []
    for data in cell.data_pins():
        states = transparent_states(cell, data)
        for output in cell.outputs:
            found.append(Arc(data, output, "combinational",
                             "negative_unate" if cell.inverted(output) else "positive_unate", states,
                             inverting=cell.inverted(output)))
    return replace(cell, arcs=tuple(found + clock_arcs(cell) + asynchronous_arcs(cell) + release_arcs(cell)))


def clock_gate(cell):
    """The cell with its clock arc in every state that passes the clock."""
    arc = Arc(cell.clock_gate["clock"], cell.clock_gate["out"], "combinational", "positive_unate", gate_states(cell))
    return replace(cell, arcs=(arc,))


CELLS = {cell.name: cell for cell in (
    flip_flop(Cell(
        name="sg13g2_dfrbp_2",
        inputs=("CLK", "D", "RESET_B"),
        outputs=("Q", "Q_N"),
        functions={"Q": "IQ", "Q_N": "IQN"},
        storage={"group": "ff", "variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D",
                 "clear": "!RESET_B"},
        arcs=(),
    )),
    flip_flop(Cell(
        name="sg13g2_sdfrbpq_1",
        inputs=("CLK", "D", "RESET_B", "SCD", "SCE"),
        outputs=("Q",),
        functions={"Q": "IQ"},
        storage={"group": "ff", "variables": ("IQ", "IQN"), "clocked_on": "CLK",
                 "next_state": "(SCE*SCD)+(!SCE*D)", "clear": "!RESET_B"},
        arcs=(),
        scan_enable="SCE",
    )),
    flip_flop(Cell(
        name="sg13g2_sdfbbp_1",
        inputs=("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"),
        outputs=("Q", "Q_N"),
        functions={"Q": "IQ", "Q_N": "IQN"},
        # with clear and preset both active the transistors hold Q high and Q_N low
        storage={"group": "ff", "variables": ("IQ", "IQN"), "clocked_on": "CLK",
                 "next_state": "(SCE*SCD)+(!SCE*D)", "clear": "!RESET_B", "preset": "!SET_B",
                 "clear_preset_var1": "H", "clear_preset_var2": "L"},
        arcs=(),
        scan_enable="SCE",
    )),
    latch(Cell(
        name="sg13g2_dlhrq_1",
        inputs=("D", "GATE", "RESET_B"),
        outputs=("Q",),
        functions={"Q": "IQ"},
        storage={"group": "latch", "variables": ("IQ", "IQN"), "enable": "GATE", "data_in": "D",
                 "clear": "!RESET_B"},
        arcs=(),
    )),
    latch(Cell(
        name="sg13g2_dllrq_1",
        inputs=("D", "GATE_N", "RESET_B"),
        outputs=("Q",),
        functions={"Q": "IQ"},
        storage={"group": "latch", "variables": ("IQ", "IQN"), "enable": "!GATE_N", "data_in": "D",
                 "clear": "!RESET_B"},
        arcs=(),
    )),
    # the enable latch is open while CLK is low, so GCLK carries whole clock pulses
    clock_gate(Cell(
        name="sg13g2_slgcp_1",
        inputs=("CLK", "GATE", "SCE"),
        outputs=("GCLK",),
        functions={"GCLK": "CLK * IQ"},
        storage={"group": "latch", "variables": ("IQ", "IQN"), "enable": "!CLK", "data_in": "GATE + SCE"},
        arcs=(),
        clock_gate={"kind": "latch_posedge_precontrol", "clock": "CLK", "enable": "GATE", "test": "SCE",
                    "out": "GCLK"},
    )),
    # the inverter of the pipeline's helper library
    Cell(
        name="sg13g2_inv_1",
        inputs=("A",),
        outputs=("Y",),
        functions={"Y": "!A"},
        storage={},
        arcs=(Arc("A", "Y", "combinational", "negative_unate", (_state(),), inverting=True),),
    ),
)}

LIBRARY_CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1",
                 "sg13g2_slgcp_1")
HELPER_CELLS = ("sg13g2_inv_1",)


def cell(name):
    if name not in CELLS:
        raise ArcError(f"cell {name} has no arc table")
    return CELLS[name]
