from dataclasses import dataclass, field

from . import TwinageError


class ArcError(TwinageError):
    pass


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
    data_pin: str = None
    inverting: bool = False

    @property
    def name(self):
        return f"{self.related_pin}_to_{self.pin}"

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


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict
    storage: dict
    arcs: tuple
    clock_pins: tuple = ()
    clear_pin: str = None
    clear_level: int = 0
    capacitance_states: dict = field(default_factory=dict)

    def arc(self, related_pin, pin):
        for arc in self.arcs:
            if arc.related_pin == related_pin and arc.pin == pin:
                return arc
        raise ArcError(f"{self.name} has no arc from {related_pin} to {pin}")

    def untimed_outputs(self, pin):
        return [output for output in self.outputs if output != pin]


def _state(**levels):
    return State(tuple(sorted(levels.items())))


def check_state(cell, arc, state):
    """Refuses a state in which the arc cannot switch its output."""
    levels = dict(state.levels)
    for pin in levels:
        if pin not in cell.inputs or pin in (arc.related_pin, arc.data_pin):
            raise ArcError(f"{cell.name} {arc.name}: state {state.name} sets pin {pin}, which is no side input")
    if cell.clear_pin and levels.get(cell.clear_pin) == cell.clear_level:
        raise ArcError(f"{cell.name} {arc.name}: state {state.name} holds {cell.clear_pin} active, "
                       "so the output cannot switch")
    missing = [pin for pin in cell.inputs if pin not in levels and pin not in (arc.related_pin, arc.data_pin)]
    if missing:
        raise ArcError(f"{cell.name} {arc.name}: state {state.name} leaves {', '.join(missing)} unset")
    return state


RESET_HIGH = _state(RESET_B=1)
CLOCK_AND_DATA = tuple(_state(CLK=clock, D=data) for clock in (0, 1) for data in (0, 1))

CELLS = {
    "sg13g2_dfrbp_2": Cell(
        name="sg13g2_dfrbp_2",
        inputs=("CLK", "D", "RESET_B"),
        outputs=("Q", "Q_N"),
        functions={"Q": "IQ", "Q_N": "IQN"},
        storage={"group": "ff", "variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D",
                 "clear": "!RESET_B"},
        arcs=(
            Arc("CLK", "Q", "rising_edge", "non_unate", (RESET_HIGH,), data_pin="D"),
            Arc("CLK", "Q_N", "rising_edge", "non_unate", (RESET_HIGH,), data_pin="D", inverting=True),
            # the clear pin reaches both outputs, from a stored 1, with the clock and D at either level
            Arc("RESET_B", "Q", "clear", "positive_unate", CLOCK_AND_DATA),
            Arc("RESET_B", "Q_N", "preset", "negative_unate", CLOCK_AND_DATA, inverting=True),
        ),
        clock_pins=("CLK",),
        clear_pin="RESET_B",
        clear_level=0,
        capacitance_states={
            "CLK": _state(D=0, RESET_B=1),
            "D": _state(CLK=0, RESET_B=1),
            "RESET_B": _state(CLK=0, D=0),
        },
    ),
    # the inverter of the pipeline's helper library
    "sg13g2_inv_1": Cell(
        name="sg13g2_inv_1",
        inputs=("A",),
        outputs=("Y",),
        functions={"Y": "!A"},
        storage={},
        arcs=(Arc("A", "Y", "combinational", "negative_unate", (_state(),), inverting=True),),
        capacitance_states={"A": _state()},
    ),
}

LIBRARY_CELLS = ("sg13g2_dfrbp_2",)
HELPER_CELLS = ("sg13g2_inv_1",)


def cell(name):
    if name not in CELLS:
        raise ArcError(f"cell {name} has no arc table")
    return CELLS[name]
