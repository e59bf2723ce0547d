import bisect
import math
import statistics
from dataclasses import dataclass

from .. import liberty
from .shifts import CLASSES, EDGES, METHODS, MethodsError, arc_class, studied

# the derate table's resolution: ageing within it is no ageing at all
RESOLUTION = liberty.DERATE_RESOLUTION_PS * 1e-12


@dataclass(frozen=True)
class Error:
    cell: str
    method: str
    profile: str
    arc_class: str
    arc: str
    state: str
    slew: float
    load: float
    edge: str
    fresh: float
    method_delay: float
    reference: float

    @property
    def delay_error(self):
        """The method's aged delay against the reference, in percent."""
        return (self.method_delay - self.reference) / self.reference * 100.0

    @property
    def ageing_error(self):
        """The method's ageing (aged minus fresh) less the reference's ageing, in seconds."""
        return (self.method_delay - self.fresh) - (self.reference - self.fresh)

    @property
    def optimistic(self):
        """True where the method predicts less ageing than the reference by more than the resolution."""
        return self.ageing_error < -RESOLUTION


def skipped(failures=(), undefined=()):
    """(cell, method, arc, state, slew or None, load or None, edge) of every point a method has no delay for."""
    found = set()
    for item in failures:
        for edge in ([item.edge] if item.edge else EDGES):
            found.add((item.cell, item.method, item.arc, item.state, item.slew, item.load, edge))
    for table in undefined:
        found.add((table.cell, "equivalent", table.arc, table.state, None, None, table.edge))
    return found


def errors(delays, cells, names, profile_names, points, failures=(), undefined=()):
    """Every method's error at every study point against each profile's reference.

    A missing point fails the study, unless it is a method's point listed among its failures or a table whose
    equivalent shift is undefined.
    """
    left = skipped(failures, undefined)
    found = []
    for cell in cells:
        for arc, state in studied(cell):
            kind = arc_class(cell.entry, arc)
            grid = cell.kit_grids[arc.pin]
            places = sorted({(grid.index_1[point.slew], grid.index_2[point.load]) for point in points})
            for slew, load in places:
                for edge in EDGES:
                    def delay(variant):
                        key = (cell.name, variant, arc.name, state.name, slew, load, edge)
                        if key not in delays:
                            raise MethodsError(f"no {variant} delay of {cell.name} {arc.name} {state.name} "
                                               f"{edge} at slew {slew:g} and load {load:g}")
                        return delays[key]
                    for name in profile_names:
                        reference = delay(f"reference_{name}")
                        for method in names:
                            if {(cell.name, method, arc.name, state.name, slew, load, edge),
                                    (cell.name, method, arc.name, state.name, None, None, edge)} & left:
                                continue
                            found.append(Error(cell.name, method, name, kind, arc.name, state.name, slew, load,
                                               edge, delay("fresh"), delay(method), reference))
    return found


# summaries

def worst(values):
    """The value of greatest magnitude, the first of equal magnitudes."""
    if not values:
        raise MethodsError("no value to pick the worst of")
    return max(values, key=abs)


@dataclass(frozen=True)
class Row:
    key: tuple
    count: int
    median_ageing: float
    worst_ageing: float
    median_absolute: float
    median_delay: float
    worst_delay: float
    optimistic: int
    # the point of greatest shortfall among the optimistic ones
    shortfall: Error = None


def summary(found, keys):
    """One row of ageing and delay errors for each group of errors that agree in keys."""
    groups = {}
    for item in found:
        groups.setdefault(tuple(getattr(item, key) for key in keys), []).append(item)
    rows = []
    for key, items in groups.items():
        ageing = [item.ageing_error for item in items]
        delay = [item.delay_error for item in items]
        short = [item for item in items if item.optimistic]
        rows.append(Row(key, len(items), statistics.median(ageing), worst(ageing),
                        statistics.median(abs(value) for value in ageing), statistics.median(delay), worst(delay),
                        len(short), min(short, key=lambda item: item.ageing_error) if short else None))
    return rows


# histograms

# Bin edges of each error. Each bin holds its lower edge and not its upper one, and the outer bins are open,
# so every finite error lands in exactly one bin.
BINS = {
    "ageing": (-1000.0, -100.0, -10.0, -2.0, -0.5, 0.5, 2.0, 10.0, 100.0, 1000.0),
    "delay": (-50.0, -10.0, -2.0, -0.5, -0.1, 0.1, 0.5, 2.0, 10.0, 50.0),
}
BIN_TITLES = {"ageing": "ageing error (ps)", "delay": "delay error (%)"}


def figure(item, kind):
    """The error of one point as the histograms bin it: the ageing error in ps, the delay error in percent."""
    return item.ageing_error * 1e12 if kind == "ageing" else item.delay_error


def histogram(values, edges):
    """Counts below the first edge, between each pair of edges, and at or above the last edge."""
    if list(edges) != sorted(set(edges)):
        raise MethodsError(f"histogram edges {edges} do not rise")
    counts = [0] * (len(edges) + 1)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MethodsError(f"cannot bin {value!r}")
        counts[bisect.bisect_right(edges, value)] += 1
    return counts


def bin_labels(edges):
    labels = [f"below {edges[0]:g}"]
    labels += [f"{low:g} to {high:g}" for low, high in zip(edges, edges[1:])]
    return labels + [f"{edges[-1]:g} and above"]


def histograms(found):
    """{(method, class, kind): counts} of every method and arc class, for both errors."""
    counts = {}
    for method in METHODS:
        for kind in CLASSES:
            rows = [item for item in found if item.method == method and item.arc_class == kind]
            for error in BINS:
                counts[(method, kind, error)] = histogram([figure(item, error) for item in rows], BINS[error])
    return counts


# averaged delay

def averaged_delay(rising, falling):
    """The paper's equation 1: the mean of the rising delays and the mean of the falling delays, averaged."""
    if not rising or not falling:
        raise MethodsError(f"the averaged delay needs rising and falling delays, not {len(rising)} and "
                           f"{len(falling)}")
    return (statistics.fmean(rising) + statistics.fmean(falling)) / 2.0


@dataclass(frozen=True)
class Averaged:
    cell: str
    profile: str
    point: str
    # {column: seconds, or None where a method has no delay for some table}
    values: dict
    # the delays behind each column, {column: (rising, falling)}
    delays: dict


def averaged_delays(delays, cells, names, chosen, points):
    """The averaged delay of each cell and profile at each study point, fresh, reference and each method."""
    found = []
    for cell in cells:
        for point in points:
            for name in chosen[cell.name]:
                columns = {"fresh": "fresh", "reference": f"reference_{name}", **{method: method for method in names}}
                values, behind = {}, {}
                for column, variant in columns.items():
                    rising, falling, missing = [], [], False
                    for arc, state in studied(cell):
                        grid = cell.kit_grids[arc.pin]
                        for edge, into in (("cell_rise", rising), ("cell_fall", falling)):
                            key = (cell.name, variant, arc.name, state.name, grid.index_1[point.slew],
                                   grid.index_2[point.load], edge)
                            if key in delays:
                                into.append(delays[key])
                            else:
                                missing = True
                    if missing and variant in names:
                        values[column] = None
                    elif missing:
                        raise MethodsError(f"no {variant} delay of {cell.name} at the {point.label} point")
                    else:
                        values[column] = averaged_delay(rising, falling)
                    behind[column] = (rising, falling)
                found.append(Averaged(cell.name, name, point.label, values, behind))
    return found
