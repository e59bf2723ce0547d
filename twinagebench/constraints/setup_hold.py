from .groups import ConstraintError, Move

# the constrained edge lies up to 2 ns before or after the related edge
BRACKET = (-2e-9, 2e-9)
REFERENCE = 2e-9


class Skew:
    """A constrained edge placed before the related edge by the skew (sign -1) or after it (sign +1).

    A greater skew is always the safer, so a setup and a hold are both the least skew that passes.
    """
    bracket = BRACKET
    reference = REFERENCE

    def __init__(self, name, sign):
        self.name = name
        self.sign = sign

    def before(self, constraint):
        return {constraint.pin: 1 - constraint.level, constraint.related_pin: 1 - constraint.related_level}

    def moves(self, constraint):
        return Move(constraint.pin, constraint.level), Move(constraint.related_pin, constraint.related_level)

    def edges(self, constraint, skew):
        """(role, move, time) of the measured edges, the related edge at time 0."""
        constrained, related = self.moves(constraint)
        return [("constrained", constrained, self.sign * skew), ("related", related, 0.0)]

    def sequences(self, constraint):
        """The order of the two edges at the safe end of the bracket, and at the unsafe end."""
        constrained, related = self.moves(constraint)
        safe = [constrained, related] if self.sign < 0 else [related, constrained]
        return safe, safe[::-1]

    def check(self, cell, constraint):
        if constraint.pin == constraint.related_pin:
            raise ConstraintError(f"{cell.name} {constraint.name}: the constrained pin is its own related pin")
        for pin in (constraint.pin, constraint.related_pin):
            if pin not in cell.inputs:
                raise ConstraintError(f"{cell.name} {constraint.name}: {pin} is no input")


class DataSkew(Skew):
    def check(self, cell, constraint):
        super().check(cell, constraint)
        if constraint.pin in cell.asynchronous_pins():
            raise ConstraintError(f"{cell.name} {constraint.name}: {constraint.pin} is a clear or preset pin, "
                                  "which takes a recovery or removal")
        if constraint.related_pin not in cell.clock_pins:
            raise ConstraintError(f"{cell.name} {constraint.name}: {constraint.related_pin} is not the clock")


SETUP = DataSkew("setup", -1)
HOLD = DataSkew("hold", 1)
PROCEDURES = {"setup_rising": SETUP, "setup_falling": SETUP, "hold_rising": HOLD, "hold_falling": HOLD}
