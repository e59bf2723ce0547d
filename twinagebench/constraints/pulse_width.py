from .groups import ConstraintError, Move

# a width of zero is no pulse at all, so the bracket's unsafe end always fails
BRACKET = (0.0, 4e-9)
REFERENCE = 2e-9


class Pulse:
    """A pulse of the pin to the constraint's level and back, its width taken between the input thresholds."""
    name = "pulse width"
    bracket = BRACKET
    reference = REFERENCE

    def before(self, constraint):
        return {constraint.pin: 1 - constraint.level}

    def edges(self, constraint, width):
        if width <= 0:
            return []
        return [("start", Move(constraint.pin, constraint.level), 0.0),
                ("end", Move(constraint.pin, 1 - constraint.level), width)]

    def sequences(self, constraint):
        return [Move(constraint.pin, constraint.level), Move(constraint.pin, 1 - constraint.level)], []

    def check(self, cell, constraint):
        if constraint.pin != constraint.related_pin:
            raise ConstraintError(f"{cell.name} {constraint.name}: a pulse width relates the pin to itself")
        if constraint.pin not in cell.inputs:
            raise ConstraintError(f"{cell.name} {constraint.name}: {constraint.pin} is no input")


PULSE = Pulse()
PROCEDURES = {"min_pulse_width": PULSE}
