from .groups import ConstraintError
from .setup_hold import Skew


class ReleaseOrder(Skew):
    """The release of one clear or preset pin placed before (setup) or after (hold) the release of the other.

    With both pins active the storage group's clear_preset_var1 and clear_preset_var2 give the outputs, so
    the order of the two releases decides the stored value. A setup protects the value that the related
    pin's own assertion gives, and a hold the value of the constrained pin's.
    """

    def check(self, cell, constraint):
        super().check(cell, constraint)
        active = cell.asynchronous_pins()
        for pin in (constraint.pin, constraint.related_pin):
            if pin not in active:
                raise ConstraintError(f"{cell.name} {constraint.name}: {pin} is no clear or preset pin")
        if constraint.level == active[constraint.pin] or constraint.related_level == active[constraint.related_pin]:
            raise ConstraintError(f"{cell.name} {constraint.name}: a non-sequential check relates two releases")


SETUP = ReleaseOrder("non-sequential setup", -1)
HOLD = ReleaseOrder("non-sequential hold", 1)
PROCEDURES = {"non_seq_setup_rising": SETUP, "non_seq_setup_falling": SETUP,
              "non_seq_hold_rising": HOLD, "non_seq_hold_falling": HOLD}
