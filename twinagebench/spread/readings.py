import math
import numbers
from dataclasses import dataclass

import numpy

from .. import switch_level
from .deck import schedule
from .network import cell_stages, paths_of, sequence, switching
from .variation import EDGES, SpreadError

# the reduced readings of section 2.4, each fitted by the PCA of equation 12 and the surface of equation 13
LITERAL, EDGE_AWARE, PER_STAGE = "literal", "edge-aware", "per-stage"
READINGS = (LITERAL, EDGE_AWARE, PER_STAGE)


def _offsets_cover(devices, offsets):
    for device in devices:
        if device not in offsets:
            raise SpreadError(f"the offsets lack {device}")
        value = offsets[device]
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise SpreadError(f"the offset of {device} is {value!r}, not a finite number")


def equivalent(components, paths, offsets):
    """(worst, best) of one kind of offset summed over the given components.

    Worst takes the greatest pull-up path and the greatest pull-down path of each component, best the least
    of each. A component without a path of one side adds nothing for that side.
    """
    if not components:
        raise SpreadError("no component is given, so the arc has no equivalent parameter")
    for component in components:
        if component not in paths:
            raise SpreadError(f"no paths are given for the component of {', '.join(component.devices)}")
        _offsets_cover(component.devices, offsets)

    worst = best = 0.0
    for component in components:
        for side in paths[component]:
            values = [sum(offsets[device] for device in path) for path in side]
            if values:
                worst += max(values)
                best += min(values)
    return worst, best


def edge_equivalent(stages, offsets):
    """(worst, best) of one kind of offset summed over the stages of an edge.

    Each stage takes the greatest and the least of every chain of the network that drives its node to its new
    level, whether or not the chain conducts.
    """
    if not stages:
        raise SpreadError("no stage is given, so the edge has no equivalent parameter")
    worst = best = 0.0
    for stage in stages:
        _offsets_cover(stage.component.devices, offsets)
        values = [sum(offsets[device] for device in chain) for chain in stage.chains]
        if not values:
            raise SpreadError(f"no {stage.kind} chain reaches {stage.node}")
        worst += max(values)
        best += min(values)
    return worst, best


def stage_worst(stages, offsets):
    """The worst value of one kind of offset for each stage of an edge, over its conducting chains."""
    if not stages:
        raise SpreadError("no stage is given, so the edge has no per-stage parameter")
    found = []
    for stage in stages:
        _offsets_cover(stage.component.devices, offsets)
        if not stage.conducting:
            raise SpreadError(f"no {stage.kind} chain to {stage.node} conducts once the edge has settled")
        found.append(max(sum(offsets[device] for device in chain) for chain in stage.conducting))
    return found


# arcs of the study

@dataclass(frozen=True)
class Arc:
    """One timed output edge of one arc in its first state, with the components that switch in it and the
    stages on its path."""
    name: str
    state: str
    edge: str
    components: tuple
    paths: dict
    stages: tuple


def study_arcs(cell, header, vdd):
    network = switch_level.switches(cell)
    found = []
    for segment in schedule(cell, header, vdd)[0]:
        entries, written = sequence(segment.stimulus, vdd)
        moving = switching(cell, entries, written)
        for edge in EDGES:
            if edge in segment.arc.tables:
                on_path = cell_stages(cell, segment.stimulus, vdd, segment.arc, edge.removeprefix("cell_"))
                found.append(Arc(segment.arc.name, segment.state.name, edge, moving, paths_of(moving, network),
                                 on_path))
    return found


def variables(reading, arc, samples):
    """Samples by variables of one reading of one arc's edge, less any column that depends on earlier ones.

    Where every stage has a single chain, the edge-aware worst and best are the same sum, and a surface on
    both would stop at its principal components.
    """
    if reading == LITERAL:
        rows = [[*equivalent(arc.components, arc.paths, sample.threshold),
                 *equivalent(arc.components, arc.paths, sample.length)] for sample in samples]
    elif reading == EDGE_AWARE:
        rows = [[*edge_equivalent(arc.stages, sample.threshold), *edge_equivalent(arc.stages, sample.length)]
                for sample in samples]
    elif reading == PER_STAGE:
        rows = [[*stage_worst(arc.stages, sample.threshold), *stage_worst(arc.stages, sample.length)]
                for sample in samples]
    else:
        raise SpreadError(f"{reading!r} is no reading of {', '.join(READINGS)}")
    return independent(numpy.array(rows))


def joined_variables(reading, arcs, samples):
    """One reading's variables of every arc's edge side by side, for the averaged delay."""
    return independent(numpy.column_stack([variables(reading, arc, samples) for arc in arcs]))


def independent(columns):
    """The columns in order, less each that repeats earlier ones, is their linear sum or never moves."""
    kept, rank = [], 0
    for index in range(columns.shape[1]):
        trial = kept + [index]
        standard = columns[:, trial] - columns[:, trial].mean(axis=0)
        scale = standard.std(axis=0)
        if numpy.any(scale == 0):
            continue
        found = numpy.linalg.matrix_rank(standard / scale)
        if found > rank:
            kept, rank = trial, found
    return columns[:, kept]


def full_variables(cell, samples):
    """Samples x twice the transistors: every threshold offset, then every length offset."""
    devices = [device for device, _, _ in cell.transistors]
    return numpy.array([[sample.threshold[device] for device in devices] + [sample.length[device] for device in devices]
                        for sample in samples])

