from .groups import ConstraintError
from .setup_hold import Skew


class ReleaseSkew(Skew):
    """The release of a clear or preset pin, placed before (recovery) or after (removal) the related edge."""

    def check(self, cell, constraint):
        super().check(cell, constraint)
        active = cell.asynchronous_pins().get(constraint.pin)
        if active is None:
            raise ConstraintError(f"{cell.name} {constraint.name}: {constraint.pin} is no clear or preset pin")
        if constraint.level == active:
            raise ConstraintError(f"{cell.name} {constraint.name}: the {constraint.kind} of {constraint.pin} "
                                  "is its assertion, not its release")


RECOVERY = ReleaseSkew("recovery", -1)
REMOVAL = ReleaseSkew("removal", 1)
PROCEDURES = {"recovery_rising": RECOVERY, "recovery_falling": RECOVERY,
              "removal_rising": REMOVAL, "removal_falling": REMOVAL}
