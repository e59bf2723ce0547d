import itertools
from dataclasses import dataclass

from .. import TwinageError, arcs


class ConstraintError(TwinageError):
    pass


@dataclass(frozen=True)
class Move:
    """One input edge of the logic's view of a trial: the pin and the level it goes to."""
    pin: str
    level: int


@dataclass(frozen=True)
class Setting:
    """A state of a constraint: the side inputs' levels, and the stored value that the trial writes before it.

    unread names the data pins that the trial holds low because the storage group never reads them. They
    stay out of the state, so its when covers both of their levels.
    """
    state: arcs.State
    stored: int
    unread: tuple = ()

    @property
    def name(self):
        return self.state.name

    @property
    def levels(self):
        return {**dict(self.state.levels), **{pin: 0 for pin in self.unread}}

    @property
    def applied(self):
        """The name of every level that the trial applies, unread pins included."""
        return arcs.State(tuple(sorted(self.levels.items()))).name


@dataclass(frozen=True)
class Constraint:
    """One constraint table of a cell as the kit writes it, with the states in which it is measured.

    level is the constrained pin's level after its edge, and related_level the related pin's. A pulse width
    has the pulsed pin as both, and level is the level of the pulse.
    """
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    kind: str
    template: str
    index_1: tuple
    index_2: tuple
    kit_values: tuple
    settings: tuple = ()
    # the kit's (index_1, index_2), which a refined table keeps among its points
    kit_index: tuple = None

    @property
    def group(self):
        return f"{self.pin}_{self.timing_type}_{self.related_pin}"

    @property
    def name(self):
        return f"{self.group}_{self.kind}"

    @property
    def level(self):
        return 1 if self.kind == "rise_constraint" else 0

    @property
    def related_level(self):
        if self.timing_type == "min_pulse_width":
            return self.level
        if self.timing_type.endswith("_rising"):
            return 1
        if self.timing_type.endswith("_falling"):
            return 0
        raise ConstraintError(f"{self.cell} {self.name}: timing type {self.timing_type} names no related edge")

    @property
    def conditional(self):
        return len(self.settings) > 1

    def entry(self, rows, row, column):
        """The value of a point in a table's rows, where a pulse width's one axis is a single row."""
        return rows[0][row] if self.index_2 is None else rows[row][column]

    def points(self):
        """(row, column) of every table point by its index_1 and index_2 positions; a pulse width's column is 0."""
        return [(row, column) for row in range(len(self.index_1))
                for column in range(len(self.index_2) if self.index_2 else 1)]


# the logic's view of a trial

def outputs(cell, levels, stored):
    found = arcs.outputs(cell, levels, stored)
    return tuple(found[name] for name in cell.outputs)


def outcome(cell, start, stored, moves):
    """The outputs after each move, repeats left out, and the stored value at the end."""
    levels = dict(start)
    seen = [outputs(cell, levels, stored)]
    for move in moves:
        after = {**levels, move.pin: move.level}
        stored = arcs.stepped(cell, levels, after, stored)
        levels = after
        found = outputs(cell, levels, stored)
        if found != seen[-1]:
            seen.append(found)
    return tuple(seen), stored


def choose_stored(cell, start, safe, unsafe):
    """The stored value to write before a trial, or None where the constraint cannot act.

    The constraint acts where the safe and unsafe orders give different outputs. Among the stored values
    for which it acts, the one whose safe order moves an output is taken first, then the one whose safe
    order changes the stored value, then the lower.
    """
    found = []
    for stored in (0, 1):
        if arcs.held(cell, start, stored)[0] != stored:
            continue
        safe_outputs, safe_stored = outcome(cell, start, stored, safe)
        unsafe_outputs, _ = outcome(cell, start, stored, unsafe)
        if safe_outputs == unsafe_outputs:
            continue
        found.append(((len(safe_outputs) > 1, safe_stored != stored, -stored), stored))
    if not found:
        return None
    return max(found)[1]


def readings(cell, start, orders):
    """The levels at which a latch of the cell stands open in a trial, and so reads its data.

    A latch reads while its enable is active. A flip-flop's master latch reads while the clock is
    inactive, up to each active edge, so its data pins matter even in a trial without a clock edge.
    """
    clock, active = cell.clock()
    found = []
    for order in orders:
        levels = dict(start)
        for move in (None, *order):
            if move is not None:
                levels = {**levels, move.pin: move.level}
            if (levels[clock] == active) == cell.latch:
                found.append(levels)
    return found


def unread(cell, free, start, orders):
    """The free data pins that the trial never reads, which it holds low.

    A trial that reads no data, such as a flip-flop's clear pulse with the clock held active, holds every
    data pin and the scan enable low. Where a scan enable selects between two data pins, the one that no
    reading selects is held low.
    """
    read = readings(cell, start, orders)
    data = [pin for pin in cell.data_pins() if pin in free]
    if not read:
        return tuple(data + [pin for pin in (cell.scan_enable,) if pin in free])
    if cell.scan_enable is None:
        return ()
    return tuple(pin for pin in data if not any(cell.follows(pin, levels) for levels in read))


def settings(cell, constraint, procedure):
    """Every state in which the constraint acts, each with the stored value its trial writes first.

    The clear and preset pins that the constraint does not move are held inactive, and every other side
    input takes both levels, apart from the data pins that the trial never reads. Those are held low and
    left out of the state.
    """
    moving = {constraint.pin, constraint.related_pin}
    held = {pin: 1 - active for pin, active in cell.asynchronous_pins().items() if pin not in moving}
    free = [pin for pin in cell.inputs if pin not in moving and pin not in held]
    safe, unsafe = procedure.sequences(constraint)
    found = []
    for values in itertools.product((0, 1), repeat=len(free)):
        levels = {**held, **dict(zip(free, values))}
        low = unread(cell, free, {**levels, **procedure.before(constraint)}, (safe, unsafe))
        levels = {**levels, **{pin: 0 for pin in low}}
        stored = choose_stored(cell, {**levels, **procedure.before(constraint)}, safe, unsafe)
        if stored is None:
            continue
        kept = tuple(sorted((pin, level) for pin, level in levels.items() if pin not in low))
        setting = Setting(arcs.State(kept), stored, low)
        if setting not in found:
            found.append(setting)
    if not found:
        raise ConstraintError(f"{cell.name} {constraint.name}: no state lets the constraint act")
    return tuple(found)


def expected(cell, constraint, setting, procedure):
    """The outputs at the end of the trial's safe order and before it, which the run at 2 ns must show."""
    safe, _ = procedure.sequences(constraint)
    start = {**setting.levels, **procedure.before(constraint)}
    seen, _ = outcome(cell, start, setting.stored, safe)
    return dict(zip(cell.outputs, seen[-1])), dict(zip(cell.outputs, seen[0]))


def constraints(cell, kit, procedures):
    """Every constraint table that the kit writes for a resolved cell, each with its states."""
    found = []
    for table in kit.constraint_tables(cell.name):
        procedure = procedures.get(table.timing_type)
        if procedure is None:
            raise ConstraintError(f"{cell.name}: the kit's timing type {table.timing_type} of pin {table.pin} "
                                  "has no procedure")
        constraint = Constraint(cell.name, table.pin, table.related_pin, table.timing_type, table.kind,
                                table.template, table.index_1, table.index_2, table.values)
        procedure.check(cell.entry, constraint)
        found.append(Constraint(**{**constraint.__dict__, "kit_index": (table.index_1, table.index_2),
                                   "settings": settings(cell.entry, constraint, procedure)}))
    if not found:
        raise ConstraintError(f"{cell.name}: the kit writes no constraint table")
    return found
