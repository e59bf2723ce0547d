import math
from pathlib import Path

from . import TwinageError
from .kit import Subckt

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"


class NetlistError(TwinageError):
    pass


def polarity(model):
    if "pmos" in model.lower():
        return "pmos"
    if "nmos" in model.lower():
        return "nmos"
    return None


def transistors(subckt):
    """(device, gate, polarity) of every MOS instance, in netlist order."""
    found = []
    for line in subckt.body:
        words = line.split()
        if words[0][:1] not in "Xx" or len(words) < 6:
            continue
        kind = polarity(words[5])
        if kind:
            found.append((words[0], words[2], kind))
    return found


def nets(subckt):
    names = set(subckt.ports)
    for line in subckt.body:
        words = line.split()
        if words[0][:1] in "Xx":
            names.update(word for word in words[1:] if "=" not in word)
    return names


def gate_sources(subckt: Subckt, offsets: dict, prefix="VAGE"):
    """Returns the subcircuit with a series DC source in the gate of each device named in offsets.

    A positive offset always weakens the device: it raises a PMOS gate and lowers an NMOS gate,
    which shifts |Vgs| as a larger |Vt| would.
    """
    kinds = {device: (gate, kind) for device, gate, kind in transistors(subckt)}
    for device, value in offsets.items():
        if device not in kinds:
            raise NetlistError(f"{subckt.name}: offset for {device}, which is no transistor of the cell")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetlistError(f"{subckt.name}: offset of {device} is not a finite number ({value!r})")
    # ngspice folds case, so names are compared in lower case
    taken = {name.lower() for name in nets(subckt)} | {line.split()[0].lower() for line in subckt.body}
    body = []
    for line in subckt.body:
        words = line.split()
        device = words[0]
        if device not in offsets:
            body.append(line)
            continue
        gate, kind = kinds[device]
        node = f"{gate}_{device}"
        while node.lower() in taken:
            node += "_age"
        source = f"{prefix}_{device}"
        while source.lower() in taken:
            source += "_age"
        taken.update({node.lower(), source.lower()})
        words[2] = node
        value = offsets[device] if kind == "pmos" else -offsets[device]
        body.append(" ".join(words))
        body.append(f"{source} {node} {gate} DC {value:.6g}")
    header = f".subckt {subckt.name} " + " ".join(subckt.ports)
    return "\n".join([header, *body, ".ends"]) + "\n"


def aged_text(subckt, shifts):
    """The cell with the given threshold shift on every PMOS. Every PMOS must have one."""
    pmos = [device for device, _, kind in transistors(subckt) if kind == "pmos"]
    missing = [device for device in pmos if device not in shifts]
    if missing:
        raise NetlistError(f"{subckt.name}: no shift for " + ", ".join(missing))
    nmos = {device for device, _, kind in transistors(subckt) if kind == "nmos"}
    for device, value in shifts.items():
        if device in nmos:
            raise NetlistError(f"{subckt.name}: NBTI shift on {device}, which is no PMOS")
        if isinstance(value, (int, float)) and value < 0:
            raise NetlistError(f"{subckt.name}: negative NBTI shift {value} on {device}")
    return gate_sources(subckt, shifts)


def write(cell, corner, shifts=None, folder=NETLISTS):
    """Writes build/netlist/CORNER/CELL.sp of a resolved cell: the kit's subcircuit, aged where shifts are given."""
    text = cell.subckt.text if shifts is None else aged_text(cell.subckt, shifts)
    path = Path(folder) / corner / f"{cell.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
