import math
from dataclasses import dataclass

import numpy

from ..corners import built_corners
from ..kit import Kit
from .deck import NETLISTS, RUNS, simulate, spread_jobs
from .fits import cross_validated, held_out, response_surface, ridge_fit
from .readings import READINGS, full_variables, joined_variables, study_arcs, variables
from .variation import EDGES, POINT, ROOT, VARIANTS, SpreadError, draw, load_variation, nominal

RIDGE = "ridge"
# the cell of the spread study's small sample
SAMPLE_CELL = "sg13g2_dlhrq_1"
# the averaged delay of equation 1, as the results name it
AVERAGED = "tdlay"


@dataclass(frozen=True)
class Fit:
    # a reading of READINGS, or RIDGE
    name: str
    unknowns: int
    samples: int
    held_out: float
    worst: float
    folds: float


@dataclass(frozen=True)
class Result:
    cell: str
    arc: str
    state: str
    edge: str
    variant: str
    nominal: float
    worst: float
    fits: tuple


def delays_of(found, numbers, arc, variant, edge):
    """The delays of the given samples, in sample order. A sample without the delay fails the study."""
    values = []
    for number in numbers:
        key = (arc, variant, edge)
        if number not in found or key not in found[number]:
            raise SpreadError(f"sample {number} has no {variant} {edge} of {arc}")
        values.append(found[number][key])
    return numpy.array(values)


def fitted(name, fit, values, delays, training):
    """Every fit takes an intercept and one slope for each variable."""
    score, worst = held_out(fit, values, delays, training)
    return Fit(name, values.shape[1] + 1, training, score, worst, cross_validated(fit, values, delays))


def averaged_delays(found, numbers, arcs, variant):
    """The averaged delay of equation 1 of each sample: the mean rising and the mean falling delay, averaged."""
    means = []
    for edge in EDGES:
        names = sorted({arc.name for arc in arcs if arc.edge == edge})
        if not names:
            raise SpreadError(f"no arc of the study has a {edge} delay")
        means.append(numpy.mean([delays_of(found, numbers, name, variant, edge) for name in names], axis=0))
    return (means[0] + means[1]) / 2


def fits(reduced, full, delays, training):
    """The response surface on each reading, then the ridge fit on every transistor's offsets."""
    return (*(fitted(reading, response_surface, reduced[reading], delays, training) for reading in READINGS),
            fitted(RIDGE, ridge_fit, full, delays, training))


def study_samples(cell, variation):
    """The nominal sample, then every sample drawn from the variation's seed, as the study runs them."""
    return [nominal(cell), *draw(cell, variation)]


def run(cell, variation=None, kit=None, runs=RUNS, ledger=None):
    """The spread study of one resolved cell: every arc and edge and the averaged delay, fresh and aged, with the
    surface on each reading and the ridge fit."""
    kit = kit or Kit()
    variation = variation or load_variation()
    header = kit.header("typ")
    vdd = built_corners()["typ"].vdd
    with_nominal = study_samples(cell, variation)
    found = simulate(cell, with_nominal, kit, runs, ledger=ledger)
    samples = with_nominal[1:]
    numbers = [sample.number for sample in samples]
    full = full_variables(cell, samples)
    arcs = study_arcs(cell, header, vdd)
    results = []
    for arc in arcs:
        reduced = {reading: variables(reading, arc, samples) for reading in READINGS}
        for variant in VARIANTS:
            delays = delays_of(found, numbers, arc.name, variant, arc.edge)
            nominal_delay = delays_of(found, [-1], arc.name, variant, arc.edge)[0]
            results.append(Result(cell.name, arc.name, arc.state, arc.edge, variant, nominal_delay,
                                  greatest(delays), fits(reduced, full, delays, variation.training)))

    # the averaged delay of equation 1 over the same arcs, each reading's variables side by side
    reduced = {reading: joined_variables(reading, arcs, samples) for reading in READINGS}
    for variant in VARIANTS:
        delays = averaged_delays(found, numbers, arcs, variant)
        nominal_delay = averaged_delays(found, [-1], arcs, variant)[0]
        results.append(Result(cell.name, AVERAGED, "", "averaged", variant, nominal_delay, greatest(delays),
                              fits(reduced, full, delays, variation.training)))
    return results, found


def greatest(values):
    """The greatest value, refusing an empty or non-finite list."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SpreadError(f"no greatest of {values!r}")
    return max(values)


# nominal against the shipped tables

# the step rule's agreement, which the nominal sample must keep with the shipped table at its point
AGREEMENT = 0.5e-12


def shipped(cell, corner, arc, state, edge, header):
    """The committed table's value at the sample point, in seconds, for one arc in one state."""
    from liberty.parser import parse_liberty

    path = ROOT / "liberty" / "cells" / corner / f"{cell.name}.lib"
    try:
        group = parse_liberty(path.read_text())
    except OSError as error:
        raise SpreadError(f"{path} cannot be read ({error.strerror})") from error
    pins = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == arc.pin]
    # a one-state arc is written as its slowest group alone, without when
    when = state.when if len(arc.states) > 1 else None
    timings = [timing for pin in pins for timing in pin.get_groups("timing")
               if str(timing.get_attribute("related_pin")).strip('"') == arc.related_pin
               and str(timing.get_attribute("timing_type")).strip('"') == arc.timing_type
               and (None if timing.get_attribute("when") is None else str(timing.get_attribute("when")).strip('"'))
               == when]
    if len(timings) != 1:
        raise SpreadError(f"{path.name}: {len(timings)} timing groups of {arc.name} in {state.name}")
    tables = timings[0].get_groups(edge)
    if len(tables) != 1:
        raise SpreadError(f"{path.name}: {arc.name} in {state.name} has {len(tables)} {edge} tables")
    grid = cell.committed_grid()["indexes"][arc.pin]
    index_1 = tables[0].get_array("index_1").tolist()[0]
    index_2 = tables[0].get_array("index_2").tolist()[0]
    slew, load = grid["index_1"][POINT], grid["index_2"][POINT]
    for axis, value in ((index_1, slew), (index_2, load)):
        if not any(math.isclose(item, value, rel_tol=1e-4) for item in axis):
            raise SpreadError(f"{path.name}: {value:g} is no point of the {arc.name} {edge} table")
    row = next(number for number, item in enumerate(index_1) if math.isclose(item, slew, rel_tol=1e-4))
    column = next(number for number, item in enumerate(index_2) if math.isclose(item, load, rel_tol=1e-4))
    return float(tables[0].get_array("values")[row][column]) * header.time_scale


def nominal_differences(cell, found, header):
    """(arc, variant, edge, shipped, sampled) of every arc at the sample point, fresh against typ and aged
    against the aged corner, from the nominal sample's delays."""
    corners = {"fresh": "typ", "aged": next(corner.name for corner in built_corners().values() if corner.aged)}
    if -1 not in found:
        raise SpreadError(f"{cell.name}: the nominal sample was not run")
    rows = []
    for arc in cell.entry.arcs:
        for variant in VARIANTS:
            for edge in EDGES:
                if edge not in arc.tables:
                    continue
                key = (arc.name, variant, edge)
                if key not in found[-1]:
                    raise SpreadError(f"{cell.name}: the nominal sample has no {variant} {edge} of {arc.name}")
                rows.append((arc.name, variant, edge, shipped(cell, corners[variant], arc, arc.states[0], edge, header),
                             found[-1][key]))
    return rows


def study(names, kit=None, ledger=None):
    """The spread study of the named cells: {cell: (results, delays)} and the resolved cells."""
    from .. import cells as resolution
    kit = kit or Kit()
    variation = load_variation()
    header = kit.header("typ")
    resolved = list(resolution.resolve_all(names, kit).values())
    found = {}
    for cell in resolved:
        results, delays = run(cell, variation, kit, ledger=ledger)
        misses = [row for row in nominal_differences(cell, delays, header) if abs(row[4] - row[3]) > AGREEMENT]
        if misses:
            raise SpreadError(f"{cell.name}: the nominal sample misses the shipped table by more than "
                              f"{AGREEMENT * 1e12:g} ps: " + ", ".join(
                                  f"{arc} {variant} {edge} {(sampled - value) * 1e12:+.3f} ps"
                                  for arc, variant, edge, value, sampled in misses))
        found[cell.name] = (results, delays)
    return resolved, found, variation, header


def study_jobs(names, kit=None, folder=NETLISTS):
    """Every deck of the spread study of the named cells in run order, with the sample netlists in folder."""
    from .. import cells as resolution
    kit = kit or Kit()
    variation = load_variation()
    jobs = []
    for cell in resolution.resolve_all(names, kit).values():
        jobs += spread_jobs(cell, study_samples(cell, variation), kit, folder)[0]
    return jobs
