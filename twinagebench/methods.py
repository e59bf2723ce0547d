import csv
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

from . import TwinageError, characterise, liberty, nbti, netlist, profiles, sources, spice, stress
from .kit import Kit

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "methods.md"
POINTS = ROOT / "build" / "methods_points.csv"
RUNS = spice.RUNS / "methods"
NETLISTS = ROOT / "build" / "methods" / "netlist"
COMMAND = "python -m twinagebench methods"

METHODS = ("uniform", "per_transistor")
TITLES = {"uniform": "uniform worst case", "per_transistor": "per transistor"}
CLASSES = ("clock-to-Q", "latch D-to-Q", "gated clock")
EDGES = ("cell_rise", "cell_fall")
# the derate table's resolution: ageing within it is no ageing at all
RESOLUTION = liberty.DERATE_RESOLUTION_PS * 1e-12

# A static shift drives an output far more weakly than the shipped corner, so the study's phases settle as
# this many times their load would, on every variant alike.
SETTLING_LOADS = 10.0

# CI's sample of the study, which gates nothing
SAMPLE_CELL = "sg13g2_dfrbp_2"
SAMPLE_PROFILES = ("toggle", "hold_low")


class MethodsError(TwinageError):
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


def method_shifts(name, cell, constants, toggle):
    """{device: shift in volts} of a method's aged cell, fixed before any workload is known."""
    pmos = [device for device, _, kind in cell.transistors if kind == "pmos"]
    if name == "uniform":
        static = nbti.shift(duty=1.0, constants=constants)
        return {device: static for device in pmos}
    if name == "per_transistor":
        found = {item.device: item for item in profiles.computed(cell, toggle, constants["Tclk"])}
        return {device: profiles.shift(found[device], constants) for device in pmos}
    raise MethodsError(f"unknown method {name}: the methods are {', '.join(METHODS)}")


def variants(cell, names, profile_names, constants, catalogue):
    """{variant: shifts or None} of one resolved cell: fresh, each method and each profile's reference."""
    toggle = profiles.profile(catalogue, stress.DEFAULT)
    found = {"fresh": None}
    for name in names:
        found[name] = method_shifts(name, cell, constants, toggle)
    for name in profile_names:
        # an unknown profile is refused by name
        profiles.profile(catalogue, name)
        found[f"reference_{name}"] = stress.shifts(cell, name)
    return found


@dataclass
class Plan:
    cell: object
    variant: str
    arc: object
    state: object
    slew: float
    loads: list
    job: object = None
    stimulus: object = None


def plans(cell, variant, netlist_path, corner, points, kit):
    """One deck for each study slew of every studied arc and state of a resolved cell."""
    header = kit.header("typ")
    farad, second = header.capacitance_scale, header.time_scale
    smallest = {output: cell.kit_grids[output].index_2[0] * farad for output in cell.entry.outputs}
    found = []
    for arc in cell.entry.arcs:
        if arc_class(cell.entry, arc) is None:
            continue
        grid = cell.kit_grids[arc.pin]
        slews = {}
        for point in points:
            slews.setdefault(grid.index_1[point.slew], set()).add(grid.index_2[point.load])
        for state in arc.states:
            for number, (slew, loads) in enumerate(sorted(slews.items())):
                loads = sorted(loads)
                name = f"{variant}/{cell.name}/{arc.name}/{state.name}/slew{number}"
                job, stim = characterise.edge_job(name, cell, arc, state, corner, slew * second,
                                                  [load * farad for load in loads], smallest, header, netlist_path,
                                                  largest=SETTLING_LOADS * grid.index_2[-1] * farad,
                                                  settling=SETTLING_LOADS)
                found.append(Plan(cell, variant, arc, state, slew, loads, job, stim))
    return found


def simulate(cells, names=METHODS, profile_names=None, points=STUDY_POINTS, kit=None, runs=RUNS, ledger=None):
    """Every study delay in seconds, by (cell, variant, arc, state, slew, load, edge), and each method's failures."""
    kit = kit or Kit()
    constants = nbti.load_constants()
    catalogue = profiles.load_profiles()
    header = kit.header("typ")
    corners = characterise.corners()
    fresh, aged = corners["typ"], next(corner for corner in corners.values() if corner.aged)
    work = []
    for cell in cells:
        chosen = list(profile_names) if profile_names is not None else \
            [name for name in catalogue if cell.name in catalogue[name].cells]
        for variant, shifts in variants(cell, names, chosen, constants, catalogue).items():
            path = netlist.write(cell, variant, shifts, folder=NETLISTS)
            work += plans(cell, variant, path, fresh if shifts is None else aged, points, kit)
    results = spice.run_all([plan.job for plan in work], runs, kit, label="methods", ledger=ledger)

    # A method's cell that fails a point is a finding and is listed. A fresh or reference point that fails
    # fails the study.
    delays, failures = {}, []
    for plan, result in zip(work, results):
        for index, load in enumerate(plan.loads):
            part = replace(result, job=replace(result.job, raws=[result.job.raws[index]]))
            try:
                values = characterise.measure_edge(part, plan.arc, plan.stimulus, [load * header.capacitance_scale],
                                                   header, fresh.vdd)
            except TwinageError as error:
                if plan.variant not in names:
                    raise
                failures.append(Failure(plan.cell.name, plan.variant, plan.arc.name, plan.state.name, plan.slew,
                                        load, str(error)))
                continue
            for edge in EDGES:
                delays[(plan.cell.name, plan.variant, plan.arc.name, plan.state.name, plan.slew, load, edge)] = \
                    values[edge][0]
    return delays, failures


@dataclass(frozen=True)
class Failure:
    cell: str
    method: str
    arc: str
    state: str
    slew: float
    load: float
    reason: str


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


def errors(delays, cells, names, profile_names, points, failures=()):
    """Every method's error at every study point against each profile's reference.

    A missing point fails the study, unless it is a method's point listed among its failures.
    """
    failed = {(item.cell, item.method, item.arc, item.state, item.slew, item.load) for item in failures}
    found = []
    for cell in cells:
        for arc in cell.entry.arcs:
            kind = arc_class(cell.entry, arc)
            if kind is None:
                continue
            grid = cell.kit_grids[arc.pin]
            places = sorted({(grid.index_1[point.slew], grid.index_2[point.load]) for point in points})
            for state in arc.states:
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
                                if (cell.name, method, arc.name, state.name, slew, load) in failed:
                                    continue
                                found.append(Error(cell.name, method, name, kind, arc.name, state.name, slew, load,
                                                   edge, delay("fresh"), delay(method), reference))
    return found


def worst(values):
    """The value of greatest magnitude, the first of equal magnitudes."""
    if not values:
        raise MethodsError("no value to pick the worst of")
    return max(values, key=abs)


def summary(found, keys):
    """(key values, count, median and worst ageing error in s, median and worst delay error in %, optimistic)."""
    groups = {}
    for item in found:
        groups.setdefault(tuple(getattr(item, key) for key in keys), []).append(item)
    rows = []
    for key, items in groups.items():
        ageing = [item.ageing_error for item in items]
        delay = [item.delay_error for item in items]
        rows.append((key, len(items), statistics.median(ageing), worst(ageing), statistics.median(delay),
                     worst(delay), sum(item.optimistic for item in items)))
    return rows


def write_points(found, path=POINTS):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["cell", "method", "profile", "class", "arc", "state", "slew_ns", "load_pf", "edge",
                         "fresh_ps", "method_ps", "reference_ps", "ageing_error_ps", "delay_error_pct"])
        for item in found:
            writer.writerow([item.cell, item.method, item.profile, item.arc_class, item.arc, item.state,
                             f"{item.slew:g}", f"{item.load:g}", item.edge, f"{item.fresh * 1e12:.3f}",
                             f"{item.method_delay * 1e12:.3f}", f"{item.reference * 1e12:.3f}",
                             f"{item.ageing_error * 1e12:.3f}", f"{item.delay_error:.3f}"])
    return path


def report_digest(kit=None):
    return sources.digest(sources.METHODS_REPORT, ROOT, kit or Kit())


def write_report(found, failures, points, path=REPORT, command=COMMAND, digest=None):
    def ps(value):
        return f"{value * 1e12:+.2f}"

    text = [
        f"<!-- {liberty.GENERATED.format(command=command)} -->",
        f"<!-- sources digest: {digest or report_digest()} -->",
        "",
        "# Ageing methods",
        "",
        "Each method builds one aged cell before any workload is known. The uniform worst case puts the static "
        "shift on every PMOS. The per-transistor method puts on each PMOS the bound at the fraction and period "
        f"that the zero-delay evaluation computes under `{stress.DEFAULT}`. The reference for each profile is a "
        "direct simulation with each PMOS's shift from that profile's measured fraction and period in "
        "`liberty/stress.csv`. Every arc of the classes below is run in every sensitising state at the points "
        "of the kit's grid listed here, for the rise and the fall, and fresh, so that each method's ageing can "
        "be set against the reference's.",
        "",
        "| study point, on the kit's axes of the timed output |",
        "| --- |",
        *[f"| {point.label} |" for point in points],
        "",
        "The ageing error is the method's aged minus fresh delay less the reference's aged minus fresh delay, so "
        "a negative ageing error means the method is optimistic there. A point counts as optimistic only where the "
        f"method's ageing falls short by more than the {liberty.DERATE_RESOLUTION_PS} ps resolution of the derate "
        "table. The delay error is the method's aged delay against the reference's. These errors are findings "
        "and gate nothing.",
        "",
        "## By method and profile",
        "",
        "| method | profile | points | median ageing error (ps) | worst ageing error (ps) | median delay error (%) "
        "| worst delay error (%) | optimistic |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for (method, name), count, median_ageing, worst_ageing, median_delay, worst_delay, optimistic in sorted(
            summary(found, ("method", "profile")), key=lambda row: (METHODS.index(row[0][0]), row[0][1])):
        text.append(f"| {TITLES[method]} | `{name}` | {count} | {ps(median_ageing)} | {ps(worst_ageing)} | "
                    f"{median_delay:+.2f} | {worst_delay:+.2f} | {optimistic} |")
    text += [
        "",
        "## By method, profile, arc class and cell",
        "",
        "| method | profile | class | cell | points | median ageing error (ps) | worst ageing error (ps) "
        "| median delay error (%) | worst delay error (%) | optimistic |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for (method, name, kind, cell), count, median_ageing, worst_ageing, median_delay, worst_delay, optimistic \
            in sorted(summary(found, ("method", "profile", "arc_class", "cell")),
                      key=lambda row: (METHODS.index(row[0][0]), row[0][1], CLASSES.index(row[0][2]), row[0][3])):
        text.append(f"| {TITLES[method]} | `{name}` | {kind} | `{cell}` | {count} | {ps(median_ageing)} | "
                    f"{ps(worst_ageing)} | {median_delay:+.2f} | {worst_delay:+.2f} | {optimistic} |")

    text += ["", "## Points where a method's cell fails", ""]
    if failures:
        text += ["The method's aged cell gives no valid edge at these points, so they are left out of its errors "
                 "above under every profile. Each is a finding about the method.", "",
                 "| method | cell | arc | state | slew (ns) | load (pF) | reason |", "| --- | --- | --- | --- | --- | --- | --- |"]
        text += [f"| {TITLES[item.method]} | `{item.cell}` | {item.arc} | {item.state} | {item.slew:g} | {item.load:g} | "
                 f"{item.reason.split(': ', 1)[-1]} |" for item in failures]
    else:
        text.append("Every method's cell gave a valid edge at every point.")

    example = next(item for item in found if item.method == "uniform" and item.profile == stress.DEFAULT)
    text += [
        "",
        "## One point in full",
        "",
        f"At `{example.cell}` {example.arc} ({example.state}) {example.edge}, slew {example.slew:g} ns and load "
        f"{example.load:g} pF, the fresh delay is {example.fresh * 1e12:.3f} ps, the {TITLES[example.method]} method's "
        f"{example.method_delay * 1e12:.3f} ps and the `{example.profile}` reference's "
        f"{example.reference * 1e12:.3f} ps, so the ageing error is "
        f"({example.method_delay * 1e12:.3f} - {example.fresh * 1e12:.3f}) - "
        f"({example.reference * 1e12:.3f} - {example.fresh * 1e12:.3f}) = {example.ageing_error * 1e12:.3f} ps.",
        "",
        f"Every point is in `{POINTS.relative_to(ROOT)}`, which the study writes and which is not committed.",
        "",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def study(names=None, sample=False, kit=None, ledger=None):
    """Runs the study and returns its errors: every built cell and profile, or CI's sample."""
    from . import arcs, cells as resolution
    kit = kit or Kit()
    if sample:
        resolved = list(resolution.resolve_all([SAMPLE_CELL], kit).values())
        points, profile_names = SAMPLE_POINTS, list(SAMPLE_PROFILES)
    else:
        resolved = list(resolution.resolve_all(names or arcs.LIBRARY_CELLS, kit).values())
        points, profile_names = STUDY_POINTS, None
    delays, failures = simulate(resolved, METHODS, profile_names, points, kit, ledger=ledger)
    catalogue = profiles.load_profiles()
    found = []
    for cell in resolved:
        chosen = profile_names or [name for name in catalogue if cell.name in catalogue[name].cells]
        found += errors(delays, [cell], METHODS, chosen, points, failures)
    return found, failures, points
