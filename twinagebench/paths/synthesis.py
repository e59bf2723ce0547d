import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..sources import ROOT
from .pipeline import INVERTER, TOP, PathsError

MAP_SCRIPT = ROOT / "synth" / "map.tcl"
READS = ("synth/map.tcl",)
CONSTANTS = {"1'b0": 0, "1'b1": 1}


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise PathsError(f"{name} is not on the path")
    return found


def _run_tool(command, log, env, what):
    with open(log, "w") as stream:
        process = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, stdout=stream,
                                 stderr=subprocess.STDOUT)
    if process.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise PathsError(f"{what} failed with exit code {process.returncode} ({log}):\n  "
                         + "\n  ".join(tail))


def clock_gate_pins(cell):
    """The clock-gate pins of a resolved cell: clock, enable, test and out."""
    pins = cell.entry.clock_gate
    if not pins:
        raise PathsError(f"{cell.name} is no clock gate in the arc table")
    return pins


def clock_gates(pipeline, resolved):
    """{cell: clock-gate pins} of the clock gates that the chosen stages use."""
    return {cell: clock_gate_pins(resolved[cell]) for number in pipeline.enables
            for cell in pipeline.stage(number).other_cells}


def synthesise(design, library, helper, folder, pipeline, resolved):
    """Maps the pipeline onto one corner's library and the helper library."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (design, library.path, helper.path, MAP_SCRIPT):
        if not Path(path).is_file():
            raise PathsError(f"{Path(path).name} is missing from {Path(path).parent}")
    mapped = folder / "mapped.v"
    if mapped.exists():
        mapped.unlink()

    # the scan flip-flops are instantiated, so dfflibmap and clockgate may take only the inferred kinds
    dont_use = [cell for cell in library.cells if cell not in pipeline.inferred_cells]
    tests = sorted({pins["test"] for pins in clock_gates(pipeline, resolved).values()})
    if len(tests) > 1:
        raise PathsError(f"the pipeline's clock gates name their test pins {', '.join(tests)}, "
                         "and the mapping ties only one")

    # abc hangs where TMPDIR is a long path, so yosys gets a short folder of its own
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    env = dict(os.environ, TMPDIR=str(scratch), TWINAGEBENCH_DESIGN=str(design), TWINAGEBENCH_TOP=TOP,
               TWINAGEBENCH_LIBRARY=str(library.path), TWINAGEBENCH_HELPER=str(helper.path),
               TWINAGEBENCH_NETLIST=str(mapped), TWINAGEBENCH_DONT_USE=" ".join(dont_use),
               TWINAGEBENCH_CLOCK_GATE_TEST="".join(tests))
    _run_tool([_tool("yosys"), "-c", str(MAP_SCRIPT)], folder / "yosys.log", env,
              f"yosys mapping of {Path(design).name} onto {library.path.name}")
    if not mapped.is_file():
        raise PathsError(f"yosys wrote no mapped netlist for {library.path.name}")
    return mapped


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    path: Path
    module: str
    inputs: list
    outputs: list
    instances: list
    aliases: dict = field(default_factory=dict)

    def net(self, name):
        for _ in range(len(self.aliases) + 1):
            if name not in self.aliases:
                return name
            name = self.aliases[name]
        raise PathsError(f"mapped netlist {self.path.name}: the assignments to {name} form a loop")


IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"


def read_netlist(path):
    """The flat structural Verilog that yosys writes, refusing any other construct."""
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"mapped netlist {path.name} is missing from {path.parent}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    statements = [" ".join(part.split()) for part in text.split(";")]
    if not statements or statements[-1] != "endmodule":
        raise PathsError(f"mapped netlist {path.name} does not end with endmodule")
    module, ports, instances, aliases = None, [], [], {}
    declared = {"input": [], "output": [], "wire": []}
    for statement in statements[:-1]:
        if not statement:
            continue
        match = re.fullmatch(rf"module ({IDENTIFIER}) ?\(([^()]*)\)", statement)
        if match and module is None:
            module = match.group(1)
            ports = [port.strip() for port in match.group(2).split(",") if port.strip()]
            continue
        match = re.fullmatch(rf"(input|output|wire) ({IDENTIFIER})", statement)
        if match:
            declared[match.group(1)].append(match.group(2))
            continue
        match = re.fullmatch(rf"assign ({IDENTIFIER}) = ({IDENTIFIER})", statement)
        if match:
            aliases[match.group(1)] = match.group(2)
            continue
        match = re.fullmatch(rf"({IDENTIFIER}) ({IDENTIFIER}) \((.*)\)", statement)
        if match and module is not None:
            pins = {}
            for connection in match.group(3).split(","):
                found = re.fullmatch(rf"\s*\.({IDENTIFIER})\(\s*({IDENTIFIER}|1'b[01])?\s*\)\s*", connection)
                if not found:
                    raise PathsError(f"mapped netlist {path.name}: connection {connection.strip()!r} of "
                                     f"{match.group(2)} is not understood")
                if found.group(2):
                    pins[found.group(1)] = found.group(2)
            instances.append(Instance(match.group(2), match.group(1), pins))
            continue
        raise PathsError(f"mapped netlist {path.name}: statement {statement[:80]!r} is not understood")
    if module is None:
        raise PathsError(f"mapped netlist {path.name} holds no module")
    inputs, outputs = declared["input"], declared["output"]
    if sorted(ports) != sorted(inputs + outputs):
        raise PathsError(f"mapped netlist {path.name}: port list and declarations differ")
    nets = set(inputs + outputs + declared["wire"])
    for net in [*aliases, *aliases.values()] + [net for item in instances for net in item.pins.values()
                                                if net not in CONSTANTS]:
        if net not in nets:
            raise PathsError(f"mapped netlist {path.name}: net {net} is not declared")
    return Netlist(path, module, inputs, outputs, instances, aliases)


def check_mapping(mapped, pipeline, resolved):
    """Every register went to its own stage's cells, and nothing but the pipeline's cells is left.

    A stage's other cells sit in front of the cell that drives q: a clock gate on its clock pin, any other
    cell (the master latch) on its data pin.
    """
    known = set(pipeline.cells) | {INVERTER}
    for instance in mapped.instances:
        if instance.cell not in known:
            raise PathsError(f"{mapped.path.name}: instance {instance.name} is a {instance.cell}, "
                             "which is no cell of the pipeline")
    needed = Counter(cell for number in range(len(pipeline.kinds)) for cell in pipeline.stage(number).cells)
    present = Counter(instance.cell for instance in mapped.instances if instance.cell != INVERTER)
    for cell in sorted(needed | present):
        if needed[cell] != present[cell]:
            raise PathsError(f"{mapped.path.name} holds {present[cell]} {cell}, the pipeline's stages need "
                             f"{needed[cell]}")

    outputs = {stage.cell: stage.output for stage in pipeline.stages.values()}
    for number in range(len(pipeline.kinds)):
        stage = pipeline.stage(number)
        drivers = [instance for instance in mapped.instances if instance.cell in outputs
                   and mapped.net(instance.pins.get(outputs[instance.cell], "")) == f"q{number}"]
        if len(drivers) != 1 or drivers[0].cell != stage.cell:
            found = ", ".join(f"{item.name} ({item.cell})" for item in drivers) or "nothing"
            raise PathsError(f"{mapped.path.name}: q{number} should come from one {stage.cell}, "
                             f"it comes from {found}")
        for cell in stage.gates(resolved):
            _check_clock_gate(mapped, number, drivers[0], resolved[stage.cell], resolved[cell],
                              pipeline.enables.get(number))
        for cell in stage.masters(resolved):
            _check_master(mapped, number, drivers[0], resolved[stage.cell], resolved[cell])


def _driven_by(mapped, net, cell, pins):
    """Instances of cell whose given output pins drive net."""
    return [instance for instance in mapped.instances if instance.cell == cell
            and any(pin in instance.pins and mapped.net(instance.pins[pin]) == mapped.net(net) for pin in pins)]


def _check_clock_gate(mapped, number, register, register_cell, gate_cell, enable):
    where = f"{mapped.path.name}: q{number}"
    cell = gate_cell.name
    if enable is None:
        raise PathsError(f"{where} sits behind a {cell} but has no enable port")
    pins = clock_gate_pins(gate_cell)
    clock = register_cell.entry.clock_pins[0]
    net = register.pins.get(clock, "nothing")
    gates = _driven_by(mapped, net, cell, [pins["out"]])
    if len(gates) != 1:
        raise PathsError(f"{where}: {register.name} ({register.cell}) is clocked from {net}, not from the "
                         f"{pins['out']} of one {cell}")
    gate = gates[0]
    for role, wanted in (("clock", "clk"), ("enable", enable)):
        connected = gate.pins.get(pins[role], "nothing")
        if mapped.net(connected) != mapped.net(wanted):
            raise PathsError(f"{where}: {pins[role]} of {gate.name} ({cell}) is on {connected}, not on {wanted}")
    if gate.pins.get(pins["test"]) != "1'b0":
        raise PathsError(f"{where}: {pins['test']} of {gate.name} ({cell}) is on "
                         f"{gate.pins.get(pins['test'], 'nothing')}, not tied to 1'b0")


def _check_master(mapped, number, register, register_cell, master_cell):
    where = f"{mapped.path.name}: q{number}"
    cell = master_cell.name
    data = register_cell.entry.data_pins()
    if len(data) != 1:
        raise PathsError(f"{where}: {register.cell} has data pins {', '.join(data)}, so no single master sits "
                         "in front of it")
    net = register.pins.get(data[0], "nothing")
    masters = _driven_by(mapped, net, cell, master_cell.entry.outputs)
    if len(masters) != 1:
        raise PathsError(f"{where}: {data[0]} of {register.name} ({register.cell}) is on {net}, which "
                         f"{len(masters)} {cell} drive, not one")

