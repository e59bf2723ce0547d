from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import TwinageError, characterise, nbti, netlist, pool, profiles, spice, stimulus
from ..corners import built_corners
from ..kit import Kit
from ..sources import ROOT
from .shifts import (CHECK_STEP, EDGES, METHODS, SENSITIVITY_POINT, STEP, STUDY_POINTS, Check, MethodsError, Table,
                     checked, equivalents, studied, variants)

RUNS = spice.RUNS
NETLISTS = ROOT / "build" / "methods" / "netlist"

# A static shift drives an output far more weakly than the shipped corner, so the study's phases settle as
# this many times the greatest load of their deck would, on every variant alike.
SETTLING_LOADS = 10.0


# decks

@dataclass
class Plan:
    cell: object
    variant: str
    method: str
    arc: object
    state: object
    slew: float
    loads: list
    job: object = None
    stimulus: object = None
    # the one edge a per-table variant stands for, or None where both edges count
    edge: str = None
    offset: tuple = None


def plans(cell, variant, netlist_path, corner, points, kit, method=None, tables=None, settling=SETTLING_LOADS):
    """One deck for each study slew of every studied arc and state of a resolved cell."""
    header = kit.header("typ")
    farad, second = header.capacitance_scale, header.time_scale
    smallest = {output: cell.kit_grids[output].index_2[0] * farad for output in cell.entry.outputs}
    found = []
    for arc, state in studied(cell, tables):
        grid = cell.kit_grids[arc.pin]
        slews = {}
        for point in points:
            slews.setdefault(grid.index_1[point.slew], set()).add(grid.index_2[point.load])
        for number, (slew, loads) in enumerate(sorted(slews.items())):
            loads = sorted(loads)
            name = f"{variant}/{cell.name}/{arc.name}/{state.name}/slew{number}"
            job, stim = stimulus.edge_job(name, cell, arc, state, corner, slew * second,
                                          [load * farad for load in loads], smallest, header, netlist_path,
                                          largest=settling * loads[-1] * farad, settling=settling)
            found.append(Plan(cell, variant, method or variant, arc, state, slew, loads, job, stim))
    return found


def write_offsets(cell, variant, offsets, folder=None):
    """The cell with a series gate source on each named device. Unlike an aged netlist it may lower a threshold."""
    path = Path(folder or NETLISTS) / variant / f"{cell.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.gate_sources(cell.subckt, offsets))
    return path


def offset_plans(cell, corner, kit, devices, step, tables=None, folder=None):
    """Each PMOS's threshold raised and lowered by step, at the sensitivity point, with the library's settling."""
    found = []
    for device in devices:
        for sign, word in ((1, "up"), (-1, "down")):
            variant = f"{device}_{word}{round(step * 1000)}mV"
            path = write_offsets(cell, variant, {device: sign * step}, folder)
            for plan in plans(cell, variant, path, corner, [SENSITIVITY_POINT], kit, "sensitivity", tables, 1.0):
                plan.offset = (device, sign * step)
                found.append(plan)
    return found


# measurements

def measured_at(plan, result, index, header, vdd):
    """{edge: delay in seconds} of one deck at its load of that index."""
    part = replace(result, job=replace(result.job, raws=[result.job.raws[index]]))
    values = characterise.measure_edge(part, plan.arc, plan.stimulus, [plan.loads[index] * header.capacitance_scale],
                                       header, vdd)
    return {edge: values[edge][0] for edge in EDGES}


def measured(plan, result, header, vdd):
    """{(load, edge): delay in seconds} of one deck."""
    found = {}
    for index, load in enumerate(plan.loads):
        for edge, value in measured_at(plan, result, index, header, vdd).items():
            found[(load, edge)] = value
    return found


def differences(work, results, header, vdd):
    """{Table: {device: S in seconds per volt}} by central difference over each device's raised and lowered decks."""
    delays = {}
    for plan, result in zip(work, results):
        # a sensitivity deck that fails stops the study: its cell is the fresh cell within a few millivolts
        device, offset = plan.offset
        for (_, edge), value in measured(plan, result, header, vdd).items():
            table = Table(plan.cell.name, plan.arc.name, plan.state.name, edge)
            delays.setdefault(table, {}).setdefault(device, {})[offset] = value
    found = {}
    for table, devices in delays.items():
        found[table] = {}
        for device, values in devices.items():
            if len(values) != 2:
                raise MethodsError(f"{table.cell} {device}: {len(values)} offset runs for {table.arc}, not 2")
            low, high = sorted(values)
            found[table][device] = (values[high] - values[low]) / (high - low)
    return found


def sensitivity_plans(cells, corner, kit, step=STEP, folder=None):
    """The offset decks of every PMOS of the cells, the study's first batch."""
    work = []
    for cell in cells:
        pmos = [device for device, _, kind in cell.transistors if kind == "pmos"]
        work += offset_plans(cell, corner, kit, pmos, step, folder=folder)
    return work


def sensitivities(cells, corner, kit, runs, ledger=None, step=STEP, folder=None):
    """{Table: {device: S}} of every studied table of the cells, at the sensitivity point."""
    header = kit.header("typ")
    work = sensitivity_plans(cells, corner, kit, step, folder)
    results = pool.run_all([plan.job for plan in work], runs, kit, label="sensitivities", ledger=ledger)
    return differences(work, results, header, corner.vdd)


# the study's runs

@dataclass(frozen=True)
class Failure:
    cell: str
    method: str
    arc: str
    state: str
    slew: float
    load: float
    reason: str
    # the one edge of a per-table method, or None for both
    edge: str = None


@dataclass
class Simulation:
    delays: dict
    failures: list
    equivalents: list = field(default_factory=list)
    check: Check = None


@dataclass
class Batch:
    """The study's second batch: the check's decks, then the study's, and the equivalent shift of every table."""
    checks: list
    work: list
    tables: list
    # the table and device of the check, or None without the equivalent method
    checked: tuple = None

    @property
    def jobs(self):
        return [plan.job for plan in self.checks + self.work]


def study_corners():
    """The fresh corner and the aged one."""
    corners = built_corners()
    return corners["typ"], next(corner for corner in corners.values() if corner.aged)


def study_plans(cells, found, names, profile_names, points, kit, constants, catalogue, folder=None):
    """The second batch, whose equivalent shifts come from the sensitivities found."""
    fresh, aged = study_corners()
    folder = Path(folder or NETLISTS)
    checks, tables, checked_at = [], [], None
    if "equivalent" in names:
        tables = equivalents(cells, found, constants, catalogue)
        checked_cell, table, device = checked(cells, found)
        checks = offset_plans(checked_cell, fresh, kit, [device], CHECK_STEP, {(table.arc, table.state)}, folder)
        checked_at = (table, device)

    work = []
    for cell in cells:
        chosen = list(profile_names) if profile_names is not None else \
            [name for name in catalogue if cell.name in catalogue[name].cells]
        for variant, shifts in variants(cell, names, chosen, constants, catalogue).items():
            path = netlist.write(cell, variant, shifts, folder=folder)
            work += plans(cell, variant, path, fresh if shifts is None else aged, points, kit)
        for item in tables:
            if item.table.cell != cell.name or item.shift is None:
                continue
            # The shift goes on every PMOS as computed. It may be negative where some weights are, so it is
            # written as an offset, not through the aged netlist's check.
            variant = f"equivalent_{item.table.edge}/{item.table.arc}/{item.table.state}"
            pmos = [name for name, _, kind in cell.transistors if kind == "pmos"]
            path = write_offsets(cell, variant, {name: item.shift for name in pmos}, folder)
            for plan in plans(cell, variant, path, aged, points, kit, "equivalent",
                              {(item.table.arc, item.table.state)}):
                plan.edge = item.table.edge
                work.append(plan)
    return Batch(checks, work, tables, checked_at)


def study_jobs(cells, sensitivities, names=METHODS, profile_names=None, points=STUDY_POINTS, kit=None,
               folder=None):
    """Both batches' decks in run order, from committed sensitivities {Table: {device: S}} instead of runs."""
    kit = kit or Kit()
    constants = nbti.load_constants()
    catalogue = profiles.load_profiles()
    fresh, _ = study_corners()
    first = sensitivity_plans(cells, fresh, kit, folder=folder) if "equivalent" in names else []
    batch = study_plans(cells, sensitivities, names, profile_names, points, kit, constants, catalogue, folder)
    return [plan.job for plan in first] + batch.jobs


def simulate(cells, names=METHODS, profile_names=None, points=STUDY_POINTS, kit=None, runs=RUNS, ledger=None,
             folder=None):
    """Every study delay in seconds, by (cell, variant, arc, state, slew, load, edge), each method's failures, the
    equivalent shift of every table and the check of one sensitivity."""
    kit = kit or Kit()
    constants = nbti.load_constants()
    catalogue = profiles.load_profiles()
    header = kit.header("typ")
    fresh, _ = study_corners()

    # sensitivities first, since they set each table's equivalent shift
    found = sensitivities(cells, fresh, kit, runs, ledger, folder=folder) if "equivalent" in names else {}
    batch = study_plans(cells, found, names, profile_names, points, kit, constants, catalogue, folder)
    results = pool.run_all(batch.jobs, runs, kit, label="methods", ledger=ledger)

    check = None
    if batch.checks:
        table, device = batch.checked
        wider = differences(batch.checks, results[:len(batch.checks)], header, fresh.vdd)[table][device]
        check = Check(table, device, found[table][device], wider)
        if not check.passed:
            raise MethodsError(f"sensitivity of {device} to {table.cell} {table.arc} {table.state} {table.edge} is "
                               f"{found[table][device] * 1e9:+.4f} ps/mV at {STEP * 1e3:g} mV and "
                               f"{wider * 1e9:+.4f} ps/mV at {CHECK_STEP * 1e3:g} mV")

    # A method's cell that fails a point is a finding and is listed. A fresh or reference point that fails
    # fails the study.
    delays, failures = {}, []
    for plan, result in zip(batch.work, results[len(batch.checks):]):
        for index, load in enumerate(plan.loads):
            try:
                values = measured_at(plan, result, index, header, fresh.vdd)
            except TwinageError as error:
                if plan.method not in names:
                    raise
                failures.append(Failure(plan.cell.name, plan.method, plan.arc.name, plan.state.name, plan.slew, load,
                                        str(error), plan.edge))
                continue
            for edge, value in values.items():
                if plan.edge is None or plan.edge == edge:
                    delays[(plan.cell.name, plan.method, plan.arc.name, plan.state.name, plan.slew, load, edge)] = \
                        value
    return Simulation(delays, failures, batch.tables, check)
