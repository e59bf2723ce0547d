from pathlib import Path

from . import TwinageError, capacitance, measure, netlist, pool, spice
from .corners import built_corners, write_netlist
from .kit import Kit
from .raw import read_raw
from .refinement import (REFINEMENT_ROUNDS, centre_checks, centre_points, refine, standing_checks, standing_pairs)
from .stimulus import Point, edge_job
from .table import Table

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CharacteriseError(TwinageError):
    pass


def measure_edge(result, arc, stim, loads, header, vdd):
    """Delay and transition of both output edges at every load of one deck, in seconds."""
    result.check()
    values = {table: [] for table in arc.tables}
    for load, path in zip(loads, result.raws):
        plot = read_raw(path)[0]
        time = plot.vector("time")
        source = plot.vector(f"v({arc.related_pin.lower()})")
        output = plot.vector(f"v({arc.pin.lower()})")
        for phase in stim.phases_at(load):
            edge = phase.output_direction
            where = f"{result.job.name} load {load:.4g} F"
            try:
                measure.settled(time, output, vdd, "low" if edge == "rise" else "high", phase.start,
                                name=arc.pin)
                delay = measure.delay(time, source, output, vdd, phase.input_direction, edge,
                                      phase.start, phase.end,
                                      header[f"input_threshold_pct_{phase.input_direction}"],
                                      header[f"output_threshold_pct_{edge}"],
                                      input_name=arc.related_pin, output_name=arc.pin)
                slew = measure.transition(time, output, vdd, edge, phase.start, phase.end,
                                          header[f"slew_lower_threshold_pct_{edge}"],
                                          header[f"slew_upper_threshold_pct_{edge}"],
                                          header["slew_derate_from_library"], name=arc.pin)
                measure.settled(time, output, vdd, "high" if edge == "rise" else "low", phase.end,
                                name=arc.pin)
            except TwinageError as error:
                raise CharacteriseError(f"{where}: {error}") from error
            values[f"cell_{edge}"].append(delay)
            values[f"{edge}_transition"].append(slew)
    for table, column in values.items():
        if len(column) != len(loads):
            raise CharacteriseError(f"{result.job.name}: {table} has {len(column)} points for {len(loads)} loads")
    return values


class Characteriser:
    """Runs the decks of one resolved cell at every corner and holds the tables in library units."""

    def __init__(self, cell, corner_names=None, kit=None, runs=spice.RUNS, netlists=netlist.NETLISTS,
                 label=None, ledger=None):
        self.kit = kit or Kit()
        self.cell = cell
        self.header = self.kit.header("typ")
        all_corners = built_corners()
        names = corner_names or list(all_corners)
        unknown = [name for name in names if name not in all_corners]
        if unknown:
            raise CharacteriseError(f"corner {unknown[0]} is not built in this release")
        self.corners = [all_corners[name] for name in names]
        self.runs = Path(runs)
        self.netlists = {corner.name: write_netlist(cell, corner, netlists) for corner in self.corners}
        self.label = label or cell.name
        self.ledger = ledger
        self.time = self.header.time_scale
        self.farad = self.header.capacitance_scale

    def smallest_loads(self, indexes):
        return {pin: index[1][0] * self.farad for pin, index in indexes.items()}

    def jobs(self, points, indexes, tag):
        """One deck for each point, and the plan by which its raw files are read."""
        jobs, plans = [], []
        for number, point in enumerate(points):
            corner = next(c for c in self.corners if c.name == point.corner)
            loads = [load * self.farad for load in point.loads]
            name = (f"{self.cell.name}/{tag}/{corner.name}/{point.arc.name}/{point.state.name}/"
                    f"slew{number:03d}")
            largest = None if point.largest is None else point.largest * self.farad
            job, stim = edge_job(name, self.cell, point.arc, point.state, corner, point.slew * self.time,
                                 loads, self.smallest_loads(indexes), self.header,
                                 self.netlists[corner.name], largest=largest)
            jobs.append(job)
            plans.append((point, corner, stim, loads))
        return jobs, plans

    def measure(self, points, indexes, tag):
        """Runs every point (one deck each) and returns {(corner, arc, state, slew): {table: {load: value}}}."""
        jobs, plans = self.jobs(points, indexes, tag)
        results = pool.run_all(jobs, self.runs, self.kit, label=f"{self.label} {tag}", ledger=self.ledger)
        failures, measured = [], {}
        for result, (point, corner, stim, loads) in zip(results, plans):
            try:
                values = measure_edge(result, point.arc, stim, loads, self.header, corner.vdd)
            except TwinageError as error:
                failures.append(str(error))
                continue
            key = (point.corner, point.arc.name, point.state.name, point.slew)
            found = measured.setdefault(key, {})
            for table, column in values.items():
                found.setdefault(table, {}).update(
                    {load: value / self.time for load, value in zip(point.loads, column)})
        if failures:
            raise CharacteriseError(f"{len(failures)} of {len(jobs)} decks of {self.cell.name} failed:\n  "
                                    + "\n  ".join(failures))
        return measured

    def grid_points(self, indexes, done=None):
        """A deck for every slew of every table, holding only the loads not in done ({key: loads}) yet."""
        points = []
        for corner in self.corners:
            for arc in self.cell.entry.arcs:
                index_1, index_2 = indexes[arc.pin]
                for state in arc.states:
                    for slew in index_1:
                        measured = (done or {}).get((corner.name, arc.name, state.name, slew), set())
                        loads = [load for load in index_2 if load not in measured]
                        if loads:
                            points.append(Point(corner.name, arc, state, slew, loads, largest=index_2[-1]))
        return points

    def tables(self, indexes, measured):
        """{corner: {arc name: {state name: {table: Table}}}} from grid measurements."""
        found = {}
        for corner in self.corners:
            for arc in self.cell.entry.arcs:
                index_1, index_2 = indexes[arc.pin]
                for state in arc.states:
                    tables = {}
                    for table in arc.tables:
                        rows = [[measured[(corner.name, arc.name, state.name, slew)][table][load]
                                 for load in index_2] for slew in index_1]
                        tables[table] = Table(index_1, index_2, rows)
                    found.setdefault(corner.name, {}).setdefault(arc.name, {})[state.name] = tables
        return found


def measured_loads(measured, cell):
    """{(corner, arc, state, slew): loads} of the grid points measured so far."""
    first = {arc.name: arc.tables[0] for arc in cell.entry.arcs}
    return {key: set(kinds.get(first[key[1]], {})) for key, kinds in measured.items()}


def grid_indexes(grid):
    """{pin: (index_1, index_2)} of a grid entry {pin: {"template", "index_1", "index_2"}}."""
    return {pin: (list(value["index_1"]), list(value["index_2"])) for pin, value in grid.items()}


def grid_entry(indexes, templates):
    return {pin: {"template": templates[pin], "index_1": list(index[0]), "index_2": list(index[1])}
            for pin, index in indexes.items()}


def characterise(cell, corner_names=None, indexes=None, subset=False, rounds=REFINEMENT_ROUNDS,
                 runs=spice.RUNS, kit=None, ledger=None, history=None):
    """Tables, capacitances and centre checks of one resolved cell at every corner, refined together.

    With a history (the grid of each refinement round, as a build recorded it) the rounds follow it instead of
    the centres' errors, so that a corner built alone runs the very decks of the build that refined its grid.
    """
    characteriser = Characteriser(cell, corner_names, kit=kit, runs=runs, ledger=ledger)
    if history is not None:
        templates = {pin: value["template"] for pin, value in history[0].items()}
        indexes = grid_indexes(history[0])
    elif indexes is None:
        templates = {pin: found.template for pin, found in cell.kit_grids.items()}
        indexes = {pin: (found.index_1, found.index_2) for pin, found in cell.kit_grids.items()}
    else:
        templates = {pin: value["template"] for pin, value in indexes.items()}
        indexes = grid_indexes(indexes)
    round_number = 0
    measured, checks, checked = {}, [], {}
    recorded = [indexes]
    while True:
        # a refined grid runs only its new points: each load's transient is its own
        found = characteriser.measure(characteriser.grid_points(indexes, measured_loads(measured, cell)), indexes,
                                      f"grid{round_number}")
        for key, kinds in found.items():
            for table, values in kinds.items():
                measured.setdefault(key, {}).setdefault(table, {}).update(values)
        tables = characteriser.tables(indexes, measured)
        points, plan = centre_points(characteriser.corners, cell, indexes, subset, checked)
        centres = characteriser.measure(points, indexes, f"centres{round_number}") if points else {}
        checks += centre_checks(characteriser.corners, cell, indexes, tables, plan, centres, characteriser.time)
        if history is not None:
            if round_number == len(history) - 1:
                break
            refined = grid_indexes(history[round_number + 1])
        else:
            if round_number == rounds:
                break
            refined, changed = refine(indexes, checks, cell.entry)
            if not changed:
                break
        checks, checked = standing_checks(checks, indexes, refined, cell.entry)
        indexes = refined
        recorded.append(indexes)
        round_number += 1

    capacitances = capacitance.capacitances(characteriser, indexes)
    return {
        "cell": cell.name,
        "time_unit": characteriser.time,
        "capacitance_unit": characteriser.farad,
        "area": characteriser.kit.area(cell.name),
        "rounds": round_number,
        "indexes": grid_entry(indexes, templates),
        "history": [grid_entry(grid, templates) for grid in recorded],
        "corners": {
            corner.name: {
                "tables": {arc: {state: {table: value.values.tolist() for table, value in kinds.items()}
                                 for state, kinds in states.items()}
                           for arc, states in tables[corner.name].items()},
                "capacitance": capacitances[corner.name],
            }
            for corner in characteriser.corners
        },
        "centres": [dict(check.__dict__, error=check.error, limit=check.limit, passed=check.passed)
                    for check in checks],
    }


def planned_jobs(characteriser, history, subset=False):
    """Every deck that characterise runs on the recorded history, in its order, rendered and not run."""
    cell = characteriser.cell
    jobs, done, checked = [], {}, {}
    for round_number, grid in enumerate(history):
        indexes = grid_indexes(grid)
        points = characteriser.grid_points(indexes, done)
        jobs += characteriser.jobs(points, indexes, f"grid{round_number}")[0]
        for point in points:
            done.setdefault((point.corner, point.arc.name, point.state.name, point.slew), set()).update(point.loads)
        points, plan = centre_points(characteriser.corners, cell, indexes, subset, checked)
        jobs += characteriser.jobs(points, indexes, f"centres{round_number}")[0]
        if round_number + 1 < len(history):
            pins = {arc.name: arc.pin for arc in cell.entry.arcs}
            pairs = {pin: set(found) for pin, found in checked.items()}
            for (_, arc), centres in plan.items():
                pairs.setdefault(pins[arc], set()).update((centre.interval_1, centre.interval_2) for centre in centres)
            checked = standing_pairs(pairs, indexes, grid_indexes(history[round_number + 1]))
    indexes = grid_indexes(history[-1])
    return jobs + capacitance.capacitance_jobs(characteriser, indexes)[0]


def single_point(cell, arc_name, corner_name, slew, load, netlist_path, runs, step=None, kit=None):
    """Delay and transition (s) of one arc in its first state at one slew and load (library units)."""
    kit = kit or Kit()
    arc = next((arc for arc in cell.entry.arcs if arc.name == arc_name), None)
    if arc is None:
        raise CharacteriseError(f"{cell.name} has no arc {arc_name}")
    corner = built_corners()[corner_name]
    header = kit.header("typ")
    smallest = {output: cell.kit_grids[output].index_2[0] * header.capacitance_scale
                for output in cell.entry.outputs}
    loads = [load * header.capacitance_scale]
    name = f"{cell.name}/point/{corner_name}/{arc.name}/{'step' if step else 'template'}"
    job, stim = edge_job(name, cell, arc, arc.states[0], corner, slew * header.time_scale, loads, smallest,
                         header, netlist_path, steps=[step] if step else None)
    result = pool.run(job, runs, kit)
    values = measure_edge(result, arc, stim, loads, header, corner.vdd)
    return {table: column[0] for table, column in values.items()}
