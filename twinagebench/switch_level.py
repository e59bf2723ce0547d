from dataclasses import dataclass

from . import TwinageError


class EvaluationError(TwinageError):
    pass


# a switch-level evaluation that has not settled after this many passes is refused
PASS_LIMIT = 64
SUPPLIES = {"VDD": 1, "VSS": 0}


@dataclass(frozen=True)
class Switch:
    device: str
    kind: str
    drain: str
    gate: str
    source: str

    def state(self, gate):
        """True where the channel conducts, False where it is off, None where the gate is unknown."""
        if gate is None:
            return None
        return gate == (1 if self.kind == "nmos" else 0)


def switches(cell):
    """Every transistor of a resolved cell as a switch between its drain and source."""
    kinds = {device: kind for device, _, kind in cell.transistors}
    found = []
    for line in cell.subckt.body:
        words = line.split()
        if words and words[0] in kinds:
            found.append(Switch(words[0], kinds[words[0]], words[1], words[2], words[3]))
    return found


def groups(nodes, edges):
    """{node: group} of the nodes joined by edges, found by union of their roots."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in edges:
        parent[root(first)] = root(second)
    return {node: root(node) for node in nodes}


def one_pass(network, values, fixed, ports=()):
    """Every free node's value after one pass from the given values, None where it is unknown.

    A free node takes the rail that its channel-connected group reaches through conducting switches,
    and is unknown where it reaches both. A switch whose gate is unknown or never driven conducts in no
    pass. A group that reaches no rail keeps its value where its nodes agree.
    """
    free = sorted({node for switch in network for node in (switch.drain, switch.source)} - set(fixed))
    edges, reached = [], {}
    for switch in network:
        if not switch.state(values.get(switch.gate)):
            continue
        inner = [node for node in (switch.drain, switch.source) if node not in fixed]
        if len(inner) == 2:
            edges.append(tuple(inner))
        elif len(inner) == 1:
            rail = fixed[switch.drain if switch.drain in fixed else switch.source]
            reached.setdefault(inner[0], set()).add(rail)

    joined = groups(free, edges)
    rails, members = {}, {}
    for node in free:
        rails.setdefault(joined[node], set()).update(reached.get(node, ()))
        members.setdefault(joined[node], []).append(node)

    # In a group that reaches no rail, a node that loads a gate or a port outweighs a bare diffusion node
    # between two switches, and a node never driven since power-up holds no charge.
    large = {switch.gate for switch in network} | set(ports)
    new = {}
    for node in free:
        found = rails[joined[node]]
        group = [member for member in members[joined[node]] if member in values]
        held = {values[member] for member in group if member in large} or {values[member] for member in group}
        if len(found) == 1:
            new[node] = next(iter(found))
        elif found:
            new[node] = None
        elif held:
            new[node] = next(iter(held)) if len(held) == 1 else None
    return new


def settle(network, values, fixed, ports=(), passes=PASS_LIMIT, strict=False):
    """The free nodes' values once a pass changes nothing, from the given values at the fixed inputs.

    Strict, a node that is still unknown once settled is refused, since it is driven to both rails or
    decided only by such a node.
    """
    return settling(network, values, fixed, ports, passes, strict)[0]


def settling(network, values, fixed, ports=(), passes=PASS_LIMIT, strict=False):
    """(settled values, {node: the pass from which it holds its settled value}), as settle finds them.

    A node that ends at the value it started from holds it from pass 0.
    """
    history = [{node: value for node, value in values.items() if node not in fixed}]
    for _ in range(passes):
        following = one_pass(network, {**history[-1], **fixed}, fixed, ports)
        if following == history[-1]:
            break
        history.append(following)
    else:
        raise EvaluationError(f"the switch-level evaluation did not settle within {passes} passes at "
                              + ", ".join(f"{pin}={level}" for pin, level in sorted(fixed.items())))

    current = history[-1]
    unknown = sorted(node for node, value in current.items() if value is None)
    if strict and unknown:
        raise EvaluationError(f"{', '.join(unknown)} still unknown once the evaluation settled at "
                              + ", ".join(f"{pin}={level}" for pin, level in sorted(fixed.items())))
    settled = {}
    for node, value in current.items():
        number = len(history) - 1
        while number > 0 and node in history[number - 1] and history[number - 1][node] == value:
            number -= 1
        settled[node] = number
    return current, settled
