import math
from dataclasses import dataclass

from .. import TwinageError, nbti, profiles, stress

METHODS = ("uniform", "per_transistor", "equivalent")
TITLES = {"uniform": "uniform worst case", "per_transistor": "per-transistor", "equivalent": "equivalent gate shift"}
CLASSES = ("clock-to-Q", "latch D-to-Q", "gated clock")
EDGES = ("cell_rise", "cell_fall")


class MethodsError(TwinageError):
    pass


class UndefinedShift(MethodsError):
    pass


def arc_class(cell, arc):
    """The study class of an arc, or None for the clear, preset and release arcs, which the study leaves out."""
    if cell.clock_gate:
        return "gated clock"
    if arc.clocked:
        return "clock-to-Q"
    if cell.latch and arc.timing_type == "combinational":
        return "latch D-to-Q"
    return None


def studied(cell, tables=None):
    """(arc, state) of every studied arc and state of a resolved cell, or only those named in tables."""
    for arc in cell.entry.arcs:
        if arc_class(cell.entry, arc) is None:
            continue
        for state in arc.states:
            if tables is None or (arc.name, state.name) in tables:
                yield arc, state


@dataclass(frozen=True)
class StudyPoint:
    label: str
    slew: int
    load: int


# the plan's four points, by position on the kit's axes: the sign of ageing flips between the slew ends
STUDY_POINTS = (
    StudyPoint("fastest slew, smallest load", 0, 0),
    StudyPoint("slowest slew, smallest load", -1, 0),
    StudyPoint("slowest slew, largest load", -1, -1),
    StudyPoint("third slew, third load", 2, 2),
)
SAMPLE_POINTS = STUDY_POINTS[:2]

# the sensitivities and the equivalent shift are taken at the third point of each axis
SENSITIVITY_POINT = STUDY_POINTS[3]
# central difference on one PMOS's threshold, and the wider one that checks it
STEP = 0.010
CHECK_STEP = 0.020
# A sensitivity and its check at the wider step agree in sign and within this share of the check.
CHECK_SHARE = 0.2
# Where the sensitivities nearly cancel, the normalised weights grow without bound and a small change in one
# shift swings the equivalent shift (finding 5), so below this share of sum |S_i| it is undefined.
LEAST_SHARE = 0.2


# shifts of each method

def method_shifts(name, cell, constants, toggle):
    """{device: shift in volts} of a method's aged cell, fixed before any workload is known."""
    pmos = [device for device, _, kind in cell.transistors if kind == "pmos"]
    if name == "uniform":
        static = nbti.shift(duty=1.0, constants=constants)
        return {device: static for device in pmos}
    if name == "per_transistor":
        found = {item.device: item for item in profiles.computed(cell, toggle, constants["Tclk"])}
        return {device: profiles.shift(found[device], constants) for device in pmos}
    if name == "equivalent":
        raise MethodsError("the equivalent gate shift is set for each table from its sensitivities, not for a cell")
    raise MethodsError(f"unknown method {name}: the methods are {', '.join(METHODS)}")


def variants(cell, names, profile_names, constants, catalogue):
    """{variant: shifts or None} of one resolved cell: fresh, each whole-cell method and each profile's reference."""
    toggle = profiles.profile(catalogue, stress.DEFAULT)
    found = {"fresh": None}
    for name in names:
        if name != "equivalent":
            found[name] = method_shifts(name, cell, constants, toggle)
    for name in profile_names:
        # an unknown profile is refused by name
        profiles.profile(catalogue, name)
        found[f"reference_{name}"] = stress.shifts(cell, name)
    return found


# equivalent gate shift

@dataclass(frozen=True)
class Table:
    """One Liberty table of a studied arc: its arc, sensitising state and output edge."""
    cell: str
    arc: str
    state: str
    edge: str


def share(sensitivities):
    """|sum S_i| over sum |S_i|: 1 where every PMOS slows the table alike, near 0 where they cancel."""
    spread = sum(abs(value) for value in sensitivities.values())
    return abs(sum(sensitivities.values())) / spread if spread > 0 else 0.0


def equivalent_shift(sensitivities, shifts):
    """dVgate = sum(S_i dV_i) / sum(S_i) over every PMOS, refused where the sum of sensitivities nearly cancels."""
    if not sensitivities:
        raise MethodsError("no sensitivity to weight the shifts with")
    if set(sensitivities) != set(shifts):
        odd = sorted(set(sensitivities) ^ set(shifts))
        raise MethodsError(f"sensitivities and shifts name different devices: {', '.join(odd)}")
    for device, value in sensitivities.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MethodsError(f"sensitivity of {device} is not a finite number ({value!r})")
    found = share(sensitivities)
    if found < LEAST_SHARE:
        raise UndefinedShift(f"|sum S| is {found:.3f} of sum |S|, below {LEAST_SHARE}")
    return sum(sensitivities[device] * shifts[device] for device in shifts) / sum(sensitivities.values())


@dataclass(frozen=True)
class Equivalent:
    table: Table
    sensitivities: dict
    # None where the sensitivities nearly cancel
    shift: float = None


@dataclass(frozen=True)
class Check:
    """One PMOS's sensitivity at the study's step against a second simulation at the wider step."""
    table: Table
    device: str
    sensitivity: float
    wider: float

    @property
    def passed(self):
        same_sign = self.sensitivity * self.wider > 0
        return same_sign and abs(self.sensitivity - self.wider) <= CHECK_SHARE * abs(self.wider)


def equivalents(cells, found, constants, catalogue):
    """The equivalent shift of every studied table, with the toggle shifts of the per-transistor method."""
    toggle = profiles.profile(catalogue, stress.DEFAULT)
    result = []
    for cell in cells:
        shifts = method_shifts("per_transistor", cell, constants, toggle)
        for arc, state in studied(cell):
            for edge in EDGES:
                table = Table(cell.name, arc.name, state.name, edge)
                if table not in found:
                    raise MethodsError(f"no sensitivities of {cell.name} {arc.name} {state.name} {edge}")
                try:
                    result.append(Equivalent(table, found[table], equivalent_shift(found[table], shifts)))
                except UndefinedShift:
                    result.append(Equivalent(table, found[table]))
    return result


def checked(cells, found):
    """The table and device of the check: the first studied table's PMOS of greatest sensitivity."""
    cell = cells[0]
    arc, state = next(studied(cell))
    table = Table(cell.name, arc.name, state.name, EDGES[0])
    device = max(sorted(found[table]), key=lambda name: abs(found[table][name]))
    return cell, table, device
