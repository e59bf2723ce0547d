import math
from dataclasses import dataclass

import numpy

from .. import switch_level
from ..switch_level import SUPPLIES
from .variation import SpreadError

# the rail each kind of chain starts from
RAILS = {"pmos": "VDD", "nmos": "VSS"}


@dataclass(frozen=True)
class Component:
    """Transistors joined through their drains and sources, with their nodes, rails excluded.

    An output node drives the gate of some transistor of the cell or a port of the cell.
    """
    devices: tuple
    nodes: tuple
    outputs: tuple


def split(network, ports):
    """The channel-connected components of a switch network, in the order of their first device."""
    names = [switch.device for switch in network]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SpreadError(f"the network names {', '.join(doubled)} more than once")

    nodes = sorted({node for switch in network for node in (switch.drain, switch.source)} - set(SUPPLIES))
    edges = [(switch.drain, switch.source) for switch in network
             if switch.drain not in SUPPLIES and switch.source not in SUPPLIES]
    groups = switch_level.groups(nodes, edges)

    members = {}
    for switch in network:
        inner = [node for node in (switch.drain, switch.source) if node not in SUPPLIES]
        if not inner:
            raise SpreadError(f"{switch.device} joins only the rails, so it belongs to no component")
        members.setdefault(groups[inner[0]], []).append(switch.device)

    loads = {switch.gate for switch in network} | set(ports)
    found = []
    for group, devices in members.items():
        inside = tuple(node for node in nodes if groups[node] == group)
        found.append(Component(tuple(devices), inside, tuple(node for node in inside if node in loads)))
    return tuple(found)


def components(cell):
    """The channel-connected components of a resolved cell."""
    return split(switch_level.switches(cell), cell.ports)


# pull-up and pull-down paths

def _walk(component, network, kind, targets):
    """Every simple chain of one kind of device from its rail to a target node, listed from the rail."""
    switches = {switch.device: switch for switch in network}
    missing = [device for device in component.devices if device not in switches]
    if missing:
        raise SpreadError(f"the network lacks {', '.join(missing)} of the component at "
                          f"{', '.join(component.nodes)}")
    usable = [switches[device] for device in component.devices if switches[device].kind == kind]
    found = []

    def walk(node, visited, chain):
        for switch in usable:
            if node not in (switch.drain, switch.source):
                continue
            following = switch.source if node == switch.drain else switch.drain
            if following in visited or following in SUPPLIES:
                continue
            longer = chain + (switch.device,)
            if following in targets:
                found.append(longer)
            walk(following, visited | {following}, longer)

    walk(RAILS[kind], {RAILS[kind]}, ())
    return found


def _chains(component, network, kind):
    """Every simple chain of one kind of device from its rail to an output node, listed from the rail."""
    return _walk(component, network, kind, set(component.outputs))


def _side(component, network, kind):
    chains = {each: _chains(component, network, each) for each in RAILS}
    if not any(chains.values()):
        raise SpreadError(f"the component of {', '.join(component.devices)} has no pull-up or pull-down path "
                              "to an output node")
    return chains[kind]


def pull_up(component, network):
    """Every simple PMOS path from VDD to an output node, each as device names from VDD."""
    return tuple(_side(component, network, "pmos"))


def pull_down(component, network):
    """Every simple NMOS path from an output node to VSS, each as device names towards VSS."""
    return tuple(chain[::-1] for chain in _side(component, network, "nmos"))


def paths_of(components, network):
    """{component: (pull-up paths, pull-down paths)} of each component."""
    return {component: (pull_up(component, network), pull_down(component, network)) for component in components}


# components that switch during an arc

def switching(cell, sequence, written=1):
    """The components of a resolved cell with a node that moves during an arc.

    The sequence holds the arc's input levels in time order, and its first entry sets every input. Its
    first written entries write the stored state, and a node moves where it takes both levels from the
    last of them on. A bare diffusion node between two off switches may stay undriven, but an output node
    or a node driven to both rails is refused.
    """
    if not sequence:
        raise SpreadError(f"{cell.name}: the sequence of the arc is empty")
    if not 1 <= written <= len(sequence):
        raise SpreadError(f"{cell.name}: {written} writing entries in a sequence of {len(sequence)}")
    inputs = set(cell.entry.inputs)
    unset = sorted(inputs - set(sequence[0]))
    if unset:
        raise SpreadError(f"{cell.name}: the first entry of the sequence does not set {', '.join(unset)}")
    for index, entry in enumerate(sequence, 1):
        for pin, level in entry.items():
            if pin not in inputs:
                raise SpreadError(f"{cell.name}, entry {index} of the sequence: {pin} is no input pin")
            if level not in (0, 1) or isinstance(level, bool):
                raise SpreadError(f"{cell.name}, entry {index} of the sequence: {pin} level {level!r} is not 0 or 1")

    network = switch_level.switches(cell)
    found = components(cell)
    levels, values, seen = {}, {}, {}
    for index, entry in enumerate(sequence, 1):
        levels.update(entry)
        fixed = {**SUPPLIES, **levels}
        try:
            values = switch_level.settle(network, values, fixed, cell.ports, strict=True)
        except switch_level.EvaluationError as error:
            raise SpreadError(f"{cell.name}, entry {index} of the sequence: {error}") from None

        # one_pass leaves a node that was never driven out of its values, so it is sought here by name
        undriven = sorted(node for component in found for node in component.outputs if node not in values)
        if undriven:
            raise SpreadError(f"{cell.name}, entry {index} of the sequence: {', '.join(undriven)} still unknown "
                                  "after the first entry")
        if index >= written:
            for node, value in values.items():
                seen.setdefault(node, set()).add(value)

    moved = {node for node, found_values in seen.items() if len(found_values) > 1}
    return tuple(component for component in found if moved & set(component.nodes))




# the arc's input sequence

def sequence(stimulus, vdd):
    """(levels of every input at each moment an input settles, count of entries up to the first measured edge)."""
    entries = _entries(stimulus, vdd)
    written = sum(moment <= stimulus.phases[0].start for moment, _ in entries)
    return [levels for _, levels in entries], written


def _entries(stimulus, vdd):
    """(moment, levels) of every moment at which each input stands at a rail and one has just moved."""
    moments = sorted({moment for wave in stimulus.waveforms.values() for moment, _ in wave.points})
    entries = []
    for moment in moments:
        levels = {}
        for pin, wave in stimulus.waveforms.items():
            times = [point[0] for point in wave.points]
            value = float(numpy.interp(moment, times, [point[1] for point in wave.points]))
            if not (math.isclose(value, 0.0, abs_tol=1e-9) or math.isclose(value, vdd, abs_tol=1e-9)):
                break
            levels[pin] = round(value / vdd)
        else:
            if not entries or levels != entries[-1][1]:
                entries.append((moment, levels))
    return entries


def edge_sequence(stimulus, vdd, direction):
    """(the entries up to the measured input edge whose output moves in direction, the entry it leads to)."""
    phases = [phase for phase in stimulus.phases if phase.output_direction == direction]
    if len(phases) != 1:
        raise SpreadError(f"the stimulus has {len(phases)} phases whose output moves {direction}, not 1")
    entries = _entries(stimulus, vdd)
    before = [levels for moment, levels in entries if moment <= phases[0].start]
    after = [levels for moment, levels in entries if moment > phases[0].start]
    if not before or not after:
        raise SpreadError(f"the stimulus has no settled inputs on both sides of its {direction} phase")
    return before, after[0]


# the stages on an edge's path

@dataclass(frozen=True)
class Stage:
    """A component on an edge's path, with the network that drives its node on the path to its new level."""
    component: Component
    node: str
    level: int
    kind: str
    # every chain of that network from its rail to the node, and those that conduct once the edge has settled
    chains: tuple
    conducting: tuple


def stages(network, ports, before, after, pin, output):
    """The components on the path from pin to output, in the order their nodes settle, for one input edge.

    before holds the input levels in time order up to the edge, and its first entry sets every input, after
    holds the levels that the edge leads to. A component is on the path when a chain of gate connections runs
    from pin to output through nodes that settle one after another in the zero-delay evaluation. A chain
    conducts when each of its devices is on once the edge has settled.
    """
    if not before:
        raise SpreadError("the sequence before the edge is empty")
    moved_pins = sorted(name for name, level in after.items() if before[-1].get(name) != level)
    if moved_pins != [pin]:
        raise SpreadError(f"the edge moves {', '.join(moved_pins) or 'no input'}, not {pin} alone")

    # settle up to the edge, then pass by pass through it
    values, levels = {}, {}
    for index, entry in enumerate(before, 1):
        levels.update(entry)
        try:
            values = switch_level.settle(network, values, {**SUPPLIES, **levels}, ports, strict=True)
        except switch_level.EvaluationError as error:
            raise SpreadError(f"entry {index} before the edge: {error}") from None
    fixed = {**SUPPLIES, **levels, **after}
    try:
        settled, passes = switch_level.settling(network, values, fixed, ports, strict=True)
    except switch_level.EvaluationError as error:
        raise SpreadError(f"the edge of {pin}: {error}") from None
    moved = {node for node, value in settled.items() if values.get(node) != value}
    passes[pin] = 0

    # gate connections that run forward in time
    found = split(network, ports)
    following = {}
    for component in found:
        gates = {switch.gate for switch in network if switch.device in component.devices}
        for node in component.outputs:
            if node in moved:
                for gate in gates:
                    if gate == pin or (gate in moved and passes[gate] < passes[node]):
                        following.setdefault(gate, set()).add(node)
    preceding = {}
    for gate, nodes in following.items():
        for node in nodes:
            preceding.setdefault(node, set()).add(gate)
    reached = _reach(following, {pin})
    leading = _reach(preceding, {output})
    on_path = (reached & leading) - {pin}
    if output not in on_path:
        raise SpreadError(f"no chain of gate connections carries the edge of {pin} to {output}")

    levels_after = {**settled, **fixed}
    by_device = {switch.device: switch for switch in network}
    result = []
    for component in found:
        nodes = [node for node in component.outputs if node in on_path]
        if not nodes:
            continue
        node = max(nodes, key=lambda name: passes[name])
        kind = "pmos" if settled[node] == 1 else "nmos"
        chains = tuple(_walk(component, network, kind, {node}))
        conducting = tuple(chain for chain in chains
                           if all(by_device[device].state(levels_after.get(by_device[device].gate))
                                  for device in chain))
        result.append((passes[node], Stage(component, node, settled[node], kind, chains, conducting)))
    return tuple(stage for _, stage in sorted(result, key=lambda item: item[0]))


def _reach(following, start):
    seen, waiting = set(start), list(start)
    while waiting:
        for node in following.get(waiting.pop(), ()):
            if node not in seen:
                seen.add(node)
                waiting.append(node)
    return seen


def cell_stages(cell, stimulus, vdd, arc, direction):
    """The stages of one arc's edge in a resolved cell, from the arc's own stimulus."""
    before, after = edge_sequence(stimulus, vdd, direction)
    try:
        return stages(switch_level.switches(cell), cell.ports, before, after, arc.related_pin, arc.pin)
    except SpreadError as error:
        raise SpreadError(f"{cell.name} {arc.name} {direction}: {error}") from None
