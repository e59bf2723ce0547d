import hashlib
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import TwinageError, arcs, characterise, liberty, measure, netlist, sources, spice
from .kit import HEADER_ATTRIBUTES, Kit, unit_scale
from .raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "pipeline.v"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
REPORT = ROOT / "reports" / "paths.md"
OUTPUT = ROOT / "build" / "paths"
LIBRARIES = ROOT / "build" / "liberty"
COMMAND = "python -m twinagebench paths"
READS = ("decks/pipeline.sp", "synth/map.tcl", "sta/paths.tcl")
TOP = "pipeline"

INVERTER = "sg13g2_inv_1"
STAGES_PER_KIND = 2
CLOCK_TRANSITION = 100e-12
OUTPUT_LOAD = 20e-15
LIMIT_PERCENT = 10.0
# the report lists at most this many paths per edge, far above any pipeline we generate
PATH_LIMIT = 1000

# stimulus
RESET_RELEASE = 0.5e-9
SETUP = 1e-9
CLOCK_LOW = 0.1e-9
SIMULATION_STEP = 1e-12
DATA_SEQUENCE = (1, 0)


class PathsError(TwinageError):
    pass


# pipeline stages, one entry for each register kind

@dataclass(frozen=True)
class Stage:
    """One register kind of the pipeline and the Verilog of one stage.

    The stage's cell drives q, and its other cells sit in front of that one, the master latch of a latch
    pair or the clock gate of a gated flip-flop. An inferred stage is written as RTL for Yosys to map. A scan
    flip-flop is instantiated, since dfflibmap maps only cells whose next_state is a single pin, and its
    unused inputs are tied to constants. A stage with an enable reads an input port of its own, so that each
    clock gate gates one flip-flop.
    """
    cell: str
    verilog: str
    inferred: bool
    other_cells: tuple = ()
    enable: bool = False
    output: str = "Q"
    reset_value: int = 0

    @property
    def cells(self):
        return (self.cell, *self.other_cells)

    @property
    def gates(self):
        """The clock gates among the other cells, which sit on the register's clock pin."""
        return [cell for cell in self.other_cells if arcs.cell(cell).clock_gate]

    @property
    def masters(self):
        """The other cells that are no clock gate: the master latch on the register's data pin."""
        return [cell for cell in self.other_cells if cell not in self.gates]


def _flop_verilog(enabled=False):
    load = "else if ({enable}) {q} <= {d};\n" if enabled else "else {q} <= {d};\n"
    return "  always @(posedge clk or negedge rst_n)\n    if (!rst_n) {q} <= 1'b{reset};\n    " + load


def _scan_stage(cell, path, extra=""):
    data, scan, enable = ("{d}", "1'b0", "1'b0") if path == "d" else ("1'b0", "{d}", "1'b1")
    return Stage(cell, f"  {cell} {{q}}_register (.CLK(clk), .D({data}), .SCD({scan}), .SCE({enable}), "
                       f".RESET_B(rst_n){extra}, .Q({{q}}));\n", inferred=False)


FLOP = "sg13g2_dfrbp_2"
MASTER_LATCH = "sg13g2_dllrq_1"
SLAVE_LATCH = "sg13g2_dlhrq_1"
CLOCK_GATE = "sg13g2_slgcp_1"

STAGES = {
    FLOP: Stage(FLOP, _flop_verilog(), inferred=True),
    "sg13g2_sdfrbpq_1 D path": _scan_stage("sg13g2_sdfrbpq_1", "d"),
    "sg13g2_sdfrbpq_1 scan path": _scan_stage("sg13g2_sdfrbpq_1", "scan"),
    "sg13g2_sdfbbp_1 D path": _scan_stage("sg13g2_sdfbbp_1", "d", ", .SET_B(1'b1), .Q_N()"),
    "sg13g2_sdfbbp_1 scan path": _scan_stage("sg13g2_sdfbbp_1", "scan", ", .SET_B(1'b1), .Q_N()"),
    # the master is open while clk is low and the slave while it is high, so q moves on the rising edge
    "latch pair": Stage(
        SLAVE_LATCH,
        "  reg {q}_master;\n"
        "  always @*\n"
        "    if (!rst_n) {q}_master = 1'b{reset};\n"
        "    else if (!clk) {q}_master = {d};\n"
        "  always @*\n"
        "    if (!rst_n) {q} = 1'b{reset};\n"
        "    else if (clk) {q} = {q}_master;\n",
        inferred=True,
        other_cells=(MASTER_LATCH,),
    ),
    f"{FLOP} behind {CLOCK_GATE}": Stage(FLOP, _flop_verilog(enabled=True), inferred=True,
                                          other_cells=(CLOCK_GATE,), enable=True),
}
CONSTANTS = {"1'b0": 0, "1'b1": 1}


@dataclass
class Library:
    path: Path
    name: str
    cells: list
    attributes: dict

    def number(self, key):
        if key not in self.attributes:
            raise PathsError(f"library {self.path.name} has no {key}")
        try:
            return float(self.attributes[key])
        except (TypeError, ValueError) as error:
            raise PathsError(f"library {self.path.name}: {key} is not a number") from error

    @property
    def time_scale(self):
        return _scale(self, "time_unit", "s")

    @property
    def capacitance_scale(self):
        value = self.attributes.get("capacitive_load_unit")
        if not isinstance(value, (list, tuple)) or len(value) != 2:
            raise PathsError(f"library {self.path.name} has no capacitive_load_unit")
        return _scale_of(self, f"{value[0]}{value[1].lower()}", "f", "capacitive_load_unit")


def _scale(library, key, base):
    if key not in library.attributes:
        raise PathsError(f"library {library.path.name} has no {key}")
    return _scale_of(library, str(library.attributes[key]).strip('"'), base, key)


def _scale_of(library, text, base, key):
    try:
        return unit_scale(text, base)
    except TwinageError as error:
        raise PathsError(f"library {library.path.name}: {key} {text!r} is not understood") from error


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"library {path.name} is missing from {path.parent}")
    try:
        group = parse_liberty(path.read_text())
    except Exception as error:
        raise PathsError(f"library {path.name} cannot be read ({error})") from error
    cells = [str(cell.args[0]).strip('"') for cell in group.get_groups("cell")]
    attributes = {}
    for attribute in group.attributes:
        value = attribute.value
        if isinstance(value, list):
            value = [str(part).strip('"') for part in value]
        elif not isinstance(value, (int, float)):
            value = str(value).strip('"')
        attributes[attribute.name] = value
    return Library(path, str(group.args[0]).strip('"'), cells, attributes)


def library_paths(folder):
    """{corner name: merged library} and the helper library, named as the build writes them."""
    folder = Path(folder)
    corners = characterise.corners()
    found = {name: folder / f"{liberty.library_name(corner)}.lib" for name, corner in corners.items()}
    helper = folder / f"{liberty.helper_library_name(corners['typ'])}.lib"
    return found, helper


# the generated pipeline

@dataclass
class Pipeline:
    kinds: list
    stages: dict
    left_out: dict
    without_stage: list
    text: str = ""

    def stage(self, number):
        return self.stages[self.kinds[number]]

    @property
    def cells(self):
        return sorted({cell for kind in self.kinds for cell in self.stages[kind].cells})

    @property
    def inferred_cells(self):
        return sorted({cell for kind in self.kinds if self.stages[kind].inferred
                       for cell in self.stages[kind].cells})

    @property
    def endpoints(self):
        return [f"out{number}" for number in range(len(self.kinds))]

    @property
    def enables(self):
        """{stage number: its enable port} of every stage that has one."""
        return {number: f"en{number}" for number in range(len(self.kinds)) if self.stage(number).enable}

    @property
    def left_out_kinds(self):
        return [kind for kind in self.stages if kind not in self.kinds]


def choose_stages(libraries, stages=STAGES, per_kind=STAGES_PER_KIND):
    """Stages of every kind whose cells are all in every corner library, in table order."""
    chosen, left_out = [], {}
    for kind, stage in stages.items():
        lacking = {}
        for cell in stage.cells:
            missing = [library.path.name for library in libraries if cell not in library.cells]
            if missing:
                lacking[cell] = missing
        if lacking:
            left_out.update(lacking)
        else:
            chosen += [kind] * per_kind
    if not chosen:
        raise PathsError("no register kind is in every library: "
                         + "; ".join(f"{cell} is missing from {', '.join(names)}"
                                     for cell, names in left_out.items()))
    present = sorted({cell for library in libraries for cell in library.cells})
    staged = {cell for stage in stages.values() for cell in stage.cells}
    without_stage = [cell for cell in present if cell not in staged]
    return Pipeline(chosen, dict(stages), left_out, without_stage)


def verilog(pipeline, command=COMMAND):
    count = len(pipeline.kinds)
    endpoints = pipeline.endpoints
    enables = pipeline.enables
    lines = [
        f"// Generated by twinagebench.paths ({command}). Do not edit.",
        f"// Known endpoints: {count}, the output ports {endpoints[0]} to {endpoints[-1]}.",
        "// Each stage's Q reaches its own output port and the next stage's data pin",
        f"// through an inverter. The inverters are {INVERTER} instances, because abc",
        "// refuses a liberty file with a single cell class, which the helper library is.",
    ]
    if enables:
        lines += ["// Each enable port gates one stage's clock and is held high in the simulation,",
                  "// so that its clock gate passes every clock edge."]
    if pipeline.left_out:
        for cell, names in pipeline.left_out.items():
            lines.append(f"// {cell} is left out: it is missing from {', '.join(names)}.")
    inputs = ["clk", "rst_n", "din", *enables.values()]
    lines += ["", f"module {TOP} ({', '.join(inputs + endpoints)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in endpoints]
    lines += [f"  {'reg' if pipeline.stage(number).inferred else 'wire'} q{number};" for number in range(count)]
    lines += [f"  wire d{number};" for number in range(1, count)]
    for number, kind in enumerate(pipeline.kinds):
        data = "din" if number == 0 else f"d{number}"
        stage = pipeline.stage(number)
        lines += ["", f"  // stage {number}, {kind}"]
        lines.append(stage.verilog.format(q=f"q{number}", d=data, reset=stage.reset_value,
                                          enable=enables.get(number)).rstrip("\n"))
        lines.append(f"  {INVERTER} out{number}_inverter (.A(q{number}), .Y(out{number}));")
        if number + 1 < count:
            lines.append(f"  {INVERTER} d{number + 1}_inverter (.A(q{number}), .Y(d{number + 1}));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def generate(libraries, path, stages=STAGES, per_kind=STAGES_PER_KIND, command=COMMAND):
    pipeline = choose_stages(libraries, stages, per_kind)
    pipeline.text = verilog(pipeline, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(pipeline.text)
    return pipeline


def expected_edges(pipeline, sequence=DATA_SEQUENCE):
    """Output direction of every endpoint at each measured clock edge, by zero-delay evaluation."""
    state = [pipeline.stage(number).reset_value for number in range(len(pipeline.kinds))]
    edges = []
    for value in sequence:
        previous = list(state)
        state = [value] + [1 - q for q in previous[:-1]]
        directions = {}
        for number, endpoint in enumerate(pipeline.endpoints):
            if state[number] == previous[number]:
                raise PathsError(f"{endpoint} does not toggle on clock edge {len(edges) + 1} "
                                 f"with data {sequence}")
            directions[endpoint] = "fall" if state[number] else "rise"
        edges.append(directions)
    return edges


# mapping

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
    """The clock-gate pins of a cell of the arc table: clock, enable, test and out."""
    pins = arcs.cell(cell).clock_gate
    if not pins:
        raise PathsError(f"{cell} is no clock gate in the arc table")
    return pins


def clock_gates(pipeline):
    """{cell: clock-gate pins} of the clock gates that the chosen stages use."""
    return {cell: clock_gate_pins(cell) for number in pipeline.enables
            for cell in pipeline.stage(number).other_cells}


def synthesise(design, library, helper, folder, pipeline):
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
    tests = sorted({pins["test"] for pins in clock_gates(pipeline).values()})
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


def check_mapping(mapped, pipeline):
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
        for cell in stage.gates:
            _check_clock_gate(mapped, number, drivers[0], cell, pipeline.enables.get(number))
        for cell in stage.masters:
            _check_master(mapped, number, drivers[0], cell)


def _driven_by(mapped, net, cell, pins):
    """Instances of cell whose given output pins drive net."""
    return [instance for instance in mapped.instances if instance.cell == cell
            and any(pin in instance.pins and mapped.net(instance.pins[pin]) == mapped.net(net) for pin in pins)]


def _check_clock_gate(mapped, number, register, cell, enable):
    where = f"{mapped.path.name}: q{number}"
    if enable is None:
        raise PathsError(f"{where} sits behind a {cell} but has no enable port")
    pins = clock_gate_pins(cell)
    clock = arcs.cell(register.cell).clock_pins[0]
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


def _check_master(mapped, number, register, cell):
    where = f"{mapped.path.name}: q{number}"
    data = arcs.cell(register.cell).data_pins()
    if len(data) != 1:
        raise PathsError(f"{where}: {register.cell} has data pins {', '.join(data)}, so no single master sits "
                         "in front of it")
    net = register.pins.get(data[0], "nothing")
    masters = _driven_by(mapped, net, cell, arcs.cell(cell).outputs)
    if len(masters) != 1:
        raise PathsError(f"{where}: {data[0]} of {register.name} ({register.cell}) is on {net}, which "
                         f"{len(masters)} {cell} drive, not one")


# static timing

@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    edge: str
    arrival: float
    rows: list


PATH_LINES = {
    "startpoint": re.compile(r"Startpoint: (\S+) \((.+)\)"),
    "endpoint": re.compile(r"Endpoint: (\S+) \((.+)\)"),
    "group": re.compile(r"Path Group: (\S+)"),
    "type": re.compile(r"Path Type: max"),
    "header": re.compile(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description"),
    "rule": re.compile(r"-+"),
    # an instance pin and its cell, or a port and its direction
    "row": re.compile(r"\s*(?:(?P<cap>\d+\.\d+)\s+)?(?P<slew>\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
                      r"(?P<time>-?\d+\.\d+) (?P<edge>[\^v]) (?P<pin>\S+) \((?P<cell>[^()]+)\)"),
    "arrival": re.compile(r"\s+(-?\d+\.\d+)\s+data arrival time"),
    "closing": re.compile(r"-+"),
    "unconstrained": re.compile(r"\(Path is unconstrained\)"),
}
# the line kinds of one path, in order; "row" repeats until the arrival line
FOLLOWS = {"startpoint": "endpoint", "endpoint": "group", "group": "type", "type": "header",
           "header": "rule", "rule": "row", "arrival": "closing", "closing": "unconstrained",
           "unconstrained": "startpoint"}


def parse_report(text, name):
    """Paths of an OpenSTA full_clock_expanded report. Any line outside the expected layout fails the report."""
    paths, expected = [], "startpoint"
    for number, line in enumerate(text.splitlines(), 1):
        where = f"report {name} line {number}"
        if "No paths found" in line:
            raise PathsError(f"{where}: OpenSTA found no paths")
        if not line.strip():
            continue
        kind = expected
        if expected == "row or arrival":
            kind = "row" if PATH_LINES["row"].fullmatch(line) else "arrival"
        match = PATH_LINES[kind].fullmatch(line)
        if match is None:
            raise PathsError(f"{where} is not understood (expected {kind}): {line.strip()!r}")
        if kind == "startpoint":
            paths.append({"startpoint": match.group(1), "rows": []})
        elif kind == "endpoint":
            if match.group(2) != "output port":
                raise PathsError(f"{where}: endpoint {match.group(1)} is a {match.group(2)}, not an output port")
            paths[-1]["endpoint"] = match.group(1)
        elif kind == "row":
            paths[-1]["rows"].append(match.groupdict())
        elif kind == "arrival":
            paths[-1]["arrival"] = float(match.group(1))
        expected = "row or arrival" if kind == "row" else FOLLOWS[kind]
    if expected != "startpoint":
        raise PathsError(f"report {name} ends inside a path (expected {expected})")
    if not paths:
        raise PathsError(f"report {name} holds no path")
    return [_timed_path(path, name) for path in paths]


def _timed_path(path, name):
    rows = path["rows"]
    if not rows:
        raise PathsError(f"report {name}: path to {path['endpoint']} has no rows")
    last = rows[-1]
    if last["pin"] != path["endpoint"]:
        raise PathsError(f"report {name}: path to {path['endpoint']} ends at {last['pin']}")
    if abs(float(last["time"]) - path["arrival"]) > 1e-3:
        raise PathsError(f"report {name}: path to {path['endpoint']} arrives at {path['arrival']} but its last "
                         f"row says {last['time']}")
    edge = "rise" if last["edge"] == "^" else "fall"
    return TimedPath(path["startpoint"], path["endpoint"], edge, path["arrival"], rows)


def arrivals(paths, endpoints, name):
    """{endpoint: {edge: arrival}}, refusing a report whose paths differ from the known endpoints."""
    found = {}
    for edge in ("rise", "fall"):
        reported = [path.endpoint for path in paths if path.edge == edge]
        if len(reported) != len(endpoints):
            raise PathsError(f"report {name}: {len(reported)} {edge} paths for the pipeline's "
                             f"{len(endpoints)} known endpoints")
        if sorted(reported) != sorted(endpoints):
            raise PathsError(f"report {name}: {edge} paths end at {', '.join(sorted(reported))}, not at "
                             f"{', '.join(endpoints)}")
    for path in paths:
        found.setdefault(path.endpoint, {})[path.edge] = path.arrival
    return found


def check_clock(paths, transition, name):
    """Every path starts at the clock port, rising with the stated transition (library units)."""
    for path in paths:
        first = path.rows[0]
        if (first["pin"], first["cell"]) != ("clk", "in"):
            raise PathsError(f"report {name}: path to {path.endpoint} starts at {first['pin']} ({first['cell']}), "
                             "not at the clock port clk")
        # the report prints four decimals
        if first["edge"] != "^" or abs(float(first["slew"]) - transition) > 0.5e-4:
            raise PathsError(f"report {name}: path to {path.endpoint} starts at {first['pin']} with "
                             f"{first['edge']} slew {first['slew']}, not a rising clock of {transition:g}")


def _rising_row(rows, cell, pin):
    """Index of the first row on a rising pin of a cell instance, or None."""
    for index, row in enumerate(rows):
        if row["cell"] == cell and row["pin"].rpartition("/")[2] == pin and row["edge"] == "^":
            return index
    return None


def check_stages(paths, pipeline, name):
    """Every path passes the rising clock pin of its stage's register, behind the out pin of its clock gate.

    The slave of a latch pair counts as the register, so its path starts at the enable that opens it, and
    a gated flip-flop's path carries the clock gate's delay on its clock side.
    """
    for path in paths:
        if path.endpoint not in pipeline.endpoints:
            raise PathsError(f"report {name}: {path.endpoint} is no endpoint of the pipeline")
        number = pipeline.endpoints.index(path.endpoint)
        stage = pipeline.stage(number)
        where = f"report {name}: {path.edge} path to {path.endpoint}"
        clock = arcs.cell(stage.cell).clock_pins[0]
        register = _rising_row(path.rows, stage.cell, clock)
        if register is None:
            raise PathsError(f"{where} passes no rising {clock} of a {stage.cell}")
        for cell in stage.other_cells:
            if not arcs.cell(cell).clock_gate:
                continue
            out = clock_gate_pins(cell)["out"]
            gate = _rising_row(path.rows, cell, out)
            if gate is None or gate > register:
                raise PathsError(f"{where} has no rising {out} of a {cell} in front of its {stage.cell}, "
                                 "so the clock gate is not timed")


def time_paths(mapped, library, helper, pipeline, folder):
    """OpenSTA arrivals (s) of the rise and the fall at every endpoint."""
    endpoints = pipeline.endpoints
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (mapped, library.path, helper.path, STA_SCRIPT):
        if not Path(path).is_file():
            raise PathsError(f"{Path(path).name} is missing from {Path(path).parent}")
    if len(endpoints) > PATH_LIMIT:
        raise PathsError(f"{len(endpoints)} endpoints are more than the report lists ({PATH_LIMIT})")
    report = folder / "paths.rpt"
    if report.exists():
        report.unlink()
    for other in (library, helper):
        for key in ("time_unit", "capacitive_load_unit"):
            if other.attributes.get(key) != library.attributes.get(key):
                raise PathsError(f"{helper.path.name} and {library.path.name} differ in {key}")
    env = dict(os.environ, TWINAGEBENCH_LIBRARY=str(library.path), TWINAGEBENCH_HELPER=str(helper.path),
               TWINAGEBENCH_NETLIST=str(mapped), TWINAGEBENCH_TOP=TOP,
               TWINAGEBENCH_CLOCK_TRANSITION=f"{CLOCK_TRANSITION / library.time_scale:.6g}",
               TWINAGEBENCH_LOAD=f"{OUTPUT_LOAD / library.capacitance_scale:.6g}",
               TWINAGEBENCH_PATH_LIMIT=str(PATH_LIMIT), TWINAGEBENCH_REPORT=str(report))
    log = folder / "sta.log"
    _run_tool([_tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, env,
              f"OpenSTA on {Path(mapped).name} with {library.path.name}")
    # a warning here means a cell, pin or port that OpenSTA dropped
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(("Warning", "Error")):
            raise PathsError(f"OpenSTA on {library.path.name}: {line.strip()}")
    if not report.is_file():
        raise PathsError(f"OpenSTA wrote no report for {library.path.name}")
    paths = parse_report(report.read_text(), report.name)
    check_clock(paths, CLOCK_TRANSITION / library.time_scale, report.name)
    found = arrivals(paths, endpoints, report.name)
    check_stages(paths, pipeline, report.name)
    return {endpoint: {edge: value * library.time_scale for edge, value in edges.items()}
            for endpoint, edges in found.items()}


# transistor-level run

SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}


def write_cell_netlists(mapped, corner, pipeline, kit, folder):
    """Netlist of every cell: the corner's flip-flops, and the kit's fresh inverter as in the helper."""
    paths = {}
    for cell in sorted({instance.cell for instance in mapped.instances}):
        if cell in arcs.HELPER_CELLS:
            paths[cell] = netlist.write(cell, "typ", None, kit=kit, folder=folder)
        elif cell in pipeline.cells:
            paths[cell] = characterise.write_netlist(cell, corner, kit, folder)
        else:
            raise PathsError(f"{mapped.path.name}: no netlist for cell {cell}")
    return paths


def instance_lines(mapped, kit):
    taken = {name.lower() for name in SUPPLIES} | {"0"}
    nets = {mapped.net(net) for instance in mapped.instances for net in instance.pins.values()
            if net not in CONSTANTS}
    clashes = sorted(net for net in nets if net.lower() in taken)
    if clashes:
        raise PathsError(f"{mapped.path.name}: net {clashes[0]} collides with a supply node")
    lines = []
    for instance in mapped.instances:
        ports = kit.subckt(instance.cell).ports
        unknown = sorted(set(instance.pins) - set(ports))
        if unknown:
            raise PathsError(f"{mapped.path.name}: {instance.name} connects {unknown[0]}, "
                             f"which {instance.cell} does not have")
        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif instance.pins.get(port) in CONSTANTS:
                nodes.append("VDD" if CONSTANTS[instance.pins[port]] else "VSS")
            elif port in instance.pins:
                nodes.append(mapped.net(instance.pins[port]))
            elif port in arcs.cell(instance.cell).outputs:
                nodes.append(f"open_{instance.name}_{port}")
            else:
                raise PathsError(f"{mapped.path.name}: input {port} of {instance.name} is not connected")
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")
    return lines


@dataclass
class Phase:
    start: float
    end: float
    directions: dict


def stimulus(header, vdd, edges, enables=()):
    """Reset, data, clock and enable waveforms, and the measured phase of each clock edge."""
    def swing(direction):
        ramp = measure.ramp(0.0, CLOCK_TRANSITION, vdd, direction,
                            header[f"slew_lower_threshold_pct_{direction}"],
                            header[f"slew_upper_threshold_pct_{direction}"], header["slew_derate_from_library"])
        return ramp[1][0] - ramp[0][0]

    rise, fall = swing("rise"), swing("fall")
    length = characterise.phase_length(rise, OUTPUT_LOAD)
    reset = characterise.Waveform(0, vdd)
    data = characterise.Waveform(0, vdd)
    clock = characterise.Waveform(0, vdd)

    # reset first, then one clock edge for each data value
    reset.to(1, RESET_RELEASE, characterise.SIDE_RAMP)
    time = RESET_RELEASE + characterise.SIDE_RAMP
    phases = []
    for value, directions in zip(DATA_SEQUENCE, edges):
        data.to(value, time + CLOCK_LOW, characterise.SIDE_RAMP)
        start = time + CLOCK_LOW + characterise.SIDE_RAMP + SETUP
        clock.to(1, start, rise)
        phases.append(Phase(start, start + length, directions))
        clock.to(0, start + length, fall)
        time = start + length + fall

    # enables high from time 0, so every clock gate passes every edge
    waves = {"clk": clock, "rst_n": reset, "din": data}
    waves.update({port: characterise.Waveform(1, vdd) for port in enables})
    return waves, phases, time + CLOCK_LOW


def simulation_job(name, mapped, corner, pipeline, header, kit, netlists):
    edges = expected_edges(pipeline)
    waves, phases, stop = stimulus(header, corner.vdd, edges, pipeline.enables.values())
    for port in waves:
        if port not in mapped.inputs:
            raise PathsError(f"{mapped.path.name} has no input {port}")
    for port in mapped.inputs:
        if port not in waves:
            raise PathsError(f"{mapped.path.name}: input {port} has no waveform in the stimulus")
    cell_netlists = write_cell_netlists(mapped, corner, pipeline, kit, netlists)
    deck = spice.render(
        "pipeline.sp",
        title=f"{TOP} {corner.name}, mapped from {mapped.path.name}",
        includes="\n".join(f".include {path}" for path in cell_netlists.values()),
        temperature=f"{corner.temperature:g}",
        vdd=f"{corner.vdd:g}",
        sources="\n".join(f"V{port} {port} 0 PWL({wave.pwl()})" for port, wave in waves.items()),
        instances="\n".join(instance_lines(mapped, kit)),
        loads="\n".join(f"CLOAD_{port} {mapped.net(port)} 0 {OUTPUT_LOAD:.6e}" for port in mapped.outputs),
        step=f"{SIMULATION_STEP:.3e}",
        stop=f"{stop:.6e}",
        vectors=" ".join(["v(clk)"] + [f"v({mapped.net(port).lower()})" for port in pipeline.endpoints]),
    )
    return spice.Job(name, deck, ["pipeline.raw"]), phases


def measure_delays(result, mapped, pipeline, phases, header, vdd, corner_name):
    """Delay (s) from the clock's input threshold to each output's threshold, inside each edge's phase."""
    result.check()
    plot = read_raw(result.raws[0])[0]
    time = plot.vector("time")
    clock = plot.vector("v(clk)")
    found = {}
    for number, phase in enumerate(phases, 1):
        for endpoint, direction in phase.directions.items():
            output = plot.vector(f"v({mapped.net(endpoint).lower()})")
            try:
                delay = measure.delay(time, clock, output, vdd, "rise", direction, phase.start, phase.end,
                                      header["input_threshold_pct_rise"],
                                      header[f"output_threshold_pct_{direction}"],
                                      input_name="clk", output_name=endpoint)
                measure.settled(time, output, vdd, "high" if direction == "rise" else "low", phase.end,
                                name=endpoint)
            except TwinageError as error:
                raise PathsError(f"{corner_name} clock edge {number}: {error}") from error
            if direction in found.get(endpoint, {}):
                raise PathsError(f"{corner_name}: {endpoint} {direction} is measured twice")
            found.setdefault(endpoint, {})[direction] = delay
    for endpoint in pipeline.endpoints:
        if set(found.get(endpoint, {})) != {"rise", "fall"}:
            raise PathsError(f"{corner_name}: {endpoint} was not measured on both edges")
    return found


# comparison

@dataclass
class Row:
    corner: str
    endpoint: str
    edge: str
    sta: float
    simulated: float

    @property
    def error(self):
        return (self.sta - self.simulated) / self.simulated * 100.0

    @property
    def passed(self):
        return abs(self.error) <= LIMIT_PERCENT


@dataclass
class Twin:
    endpoint: str
    edge: str
    fresh: Row
    aged: Row

    @property
    def simulated_slower(self):
        return self.aged.simulated > self.fresh.simulated

    @property
    def sta_slower(self):
        return self.aged.sta > self.fresh.sta


def compare(corner, sta, simulated):
    """One row for each endpoint and edge, pairing the STA arrival with the simulated edge it names."""
    if sorted(sta) != sorted(simulated):
        raise PathsError(f"{corner}: OpenSTA times {', '.join(sorted(sta))} and ngspice measured "
                         f"{', '.join(sorted(simulated))}")
    rows = []
    for endpoint in sorted(sta, key=_natural):
        for edge in ("rise", "fall"):
            if edge not in sta[endpoint] or edge not in simulated[endpoint]:
                raise PathsError(f"{corner}: {endpoint} has no {edge} on both sides")
            if simulated[endpoint][edge] <= 0:
                raise PathsError(f"{corner}: simulated {endpoint} {edge} delay is not positive")
            rows.append(Row(corner, endpoint, edge, sta[endpoint][edge], simulated[endpoint][edge]))
    return rows


def twins(rows, corners):
    """Each aged row beside the row of its fresh corner at the same supply and temperature."""
    found = []
    for aged in [corner for corner in corners.values() if corner.aged]:
        fresh = [corner for corner in corners.values() if not corner.aged and corner.vdd == aged.vdd
                 and corner.temperature == aged.temperature]
        if len(fresh) != 1:
            raise PathsError(f"corner {aged.name} has {len(fresh)} fresh twins")
        fresh_rows = {(row.endpoint, row.edge): row for row in rows if row.corner == fresh[0].name}
        aged_rows = {(row.endpoint, row.edge): row for row in rows if row.corner == aged.name}
        if sorted(fresh_rows) != sorted(aged_rows):
            raise PathsError(f"corners {fresh[0].name} and {aged.name} time different paths")
        for key, row in aged_rows.items():
            found.append(Twin(key[0], key[1], fresh_rows[key], row))
    return found


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# the whole check

@dataclass
class Outcome:
    pipeline: Pipeline
    rows: list
    twins: list
    libraries: dict

    @property
    def failures(self):
        found = [f"{row.corner} {row.endpoint} {row.edge}: STA {row.sta * 1e12:.1f} ps is {row.error:+.2f}% "
                 f"from ngspice {row.simulated * 1e12:.1f} ps (limit {LIMIT_PERCENT:g}%)"
                 for row in self.rows if not row.passed]
        for twin in self.twins:
            for side, slower, fresh, aged in (("ngspice", twin.simulated_slower, twin.fresh.simulated,
                                               twin.aged.simulated),
                                              ("STA", twin.sta_slower, twin.fresh.sta, twin.aged.sta)):
                if not slower:
                    found.append(f"{twin.aged.corner} {twin.endpoint} {twin.edge}: {side} aged {aged * 1e12:.1f} ps "
                                 f"is not slower than fresh {fresh * 1e12:.1f} ps")
        return found


def check(library_folder=LIBRARIES, design=DESIGN, output=OUTPUT, command=COMMAND, kit=None, runs=spice.RUNS):
    kit = kit or Kit()
    corners = characterise.corners()
    corner_paths, helper_path = library_paths(library_folder)
    libraries = {name: read_library(path) for name, path in corner_paths.items()}
    helper = read_library(helper_path)
    if INVERTER not in helper.cells:
        raise PathsError(f"{INVERTER} is missing from {helper.path.name}")
    pipeline = generate(list(libraries.values()), design, command=command)

    output = Path(output)
    timed, jobs, plans = {}, [], {}
    for name, corner in corners.items():
        library = libraries[name]
        folder = output / name
        mapped_path = synthesise(design, library, helper, folder, pipeline)
        mapped = read_netlist(mapped_path)
        check_mapping(mapped, pipeline)
        timed[name] = time_paths(mapped_path, library, helper, pipeline, folder)
        job, phases = simulation_job(f"paths/{name}", mapped, corner, pipeline, _header(library, helper),
                                     kit, output / "netlist")
        jobs.append(job)
        plans[name] = (mapped, phases)

    results = spice.run_all(jobs, runs, kit, label="paths")
    rows = []
    for (name, corner), result in zip(corners.items(), results):
        mapped, phases = plans[name]
        simulated = measure_delays(result, mapped, pipeline, phases, _header(libraries[name], helper), corner.vdd,
                                   name)
        rows += compare(name, timed[name], simulated)
    return Outcome(pipeline, rows, twins(rows, corners), libraries)


HEADER_KEYS = tuple(key for key in HEADER_ATTRIBUTES if "threshold" in key or key == "slew_derate_from_library")


def _header(library, helper):
    """Thresholds and slew derate, which the corner's library and the helper must share."""
    found = {}
    for key in HEADER_KEYS:
        value = library.number(key)
        if helper.number(key) != value:
            raise PathsError(f"{helper.path.name} and {library.path.name} differ in {key}")
        found[key] = value
    return found


# table and report

def table(outcome):
    lines = ["| corner | endpoint | edge | STA ps | ngspice ps | error % |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in outcome.rows:
        lines.append(f"| {row.corner} | {row.endpoint} | {row.edge} | {row.sta * 1e12:.1f} | "
                     f"{row.simulated * 1e12:.1f} | {row.error:+.2f} |")
    return lines


def twin_table(outcome):
    lines = ["| endpoint | edge | fresh ngspice ps | aged ngspice ps | fresh STA ps | aged STA ps |",
             "| --- | --- | --- | --- | --- | --- |"]
    for twin in outcome.twins:
        lines.append(f"| {twin.endpoint} | {twin.edge} | {twin.fresh.simulated * 1e12:.1f} | "
                     f"{twin.aged.simulated * 1e12:.1f} | {twin.fresh.sta * 1e12:.1f} | {twin.aged.sta * 1e12:.1f} |")
    return lines


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name


def _stage_sentences(pipeline):
    """One sentence on each latch pair and gated stage kind of the pipeline."""
    found = []
    for kind in dict.fromkeys(pipeline.kinds):
        stage = pipeline.stages[kind]
        for cell in stage.masters:
            found.append(f"Each {kind} stage holds a master {cell}, open while the clock is low, in front of a "
                         f"slave {stage.cell}, open while it is high, so that its Q moves on the rising clock "
                         "edge as a flip-flop's does.")
        for cell in stage.gates:
            pins = clock_gate_pins(cell)
            found.append(f"Each {kind} stage gives its flip-flop an enable port of its own, which Yosys turns "
                         f"into an {cell} clock gate on the flip-flop's clock with {pins['test']} tied low, and "
                         "ngspice holds that port high so that the gate passes every clock edge.")
    return "".join(f" {sentence}" for sentence in found)


def report_digest(library_folder, root=ROOT):
    """The path check's own sources and the content of every library it timed."""
    corner_paths, helper_path = library_paths(library_folder)
    timed = [path.name for path in [*corner_paths.values(), helper_path] if path.is_file()]
    both = sources.digest(sources.PATHS_REPORT, root) + sources.digest_of(timed, library_folder)
    return hashlib.sha256(both.encode()).hexdigest()


def write_report(outcome, path, command, library_folder, design):
    pipeline = outcome.pipeline
    failures = outcome.failures
    counts = ", ".join(f"{pipeline.kinds.count(kind)} of {kind}" for kind in dict.fromkeys(pipeline.kinds))
    last = pipeline.endpoints[-1]
    lines = [f"<!-- Generated by twinagebench.paths ({command}). Do not edit. -->",
             f"<!-- sources digest: {report_digest(library_folder)} -->", "",
             "# Timed paths of the pipeline", "",
             "## Design", "",
             f"The pipeline in `{_shown(design)}` has {len(pipeline.kinds)} register stages ({counts}). "
             f"Each stage's Q drives an {INVERTER} to its own output port and another to the next stage's data "
             f"pin, so the pipeline has {len(pipeline.endpoints)} endpoints. The last stage drives only its output "
             f"inverter, so the Q behind {last} carries a lighter load than the others. A D path stage of a scan "
             "flip-flop ties SCE and SCD low, and a scan path stage ties SCE high and D low, so that OpenSTA and "
             f"ngspice see the same constants.{_stage_sentences(pipeline)}", "",
             f"Yosys mapped the pipeline onto each corner's library in `{_shown(library_folder)}` together with "
             "the helper library. OpenSTA timed the rise and the fall at every output port with propagated "
             f"clocks, a {CLOCK_TRANSITION * 1e12:g} ps transition at the clock port and "
             f"{OUTPUT_LOAD * 1e15:g} fF on each output, and reported each path from the clock port with the "
             "clock network expanded, so that a clock gate's delay is part of its path. One ngspice run of each "
             "mapped netlist used the corner's netlist of every library cell in it and the kit's fresh inverter, "
             "the same loads, and a straight clock "
             "ramp with the same transition between the libraries' slew thresholds, at a "
             f"{SIMULATION_STEP * 1e12:g} ps time step. Both sides time each path from the clock port's "
             "input threshold to the output port's output threshold on the same clock edge.", ""]
    if pipeline.left_out:
        lines += ["Stage kinds left out of the pipeline because a library lacks one of their cells:", ""]
        for kind in pipeline.left_out_kinds:
            missing = [f"{cell} is missing from {', '.join(names)}" for cell, names in pipeline.left_out.items()
                       if cell in pipeline.stages[kind].cells]
            lines.append(f"- {kind}, since {' and '.join(missing)}")
        lines.append("")
    if pipeline.without_stage:
        lines += ["Library cells that have no stage kind in the generator yet, so no path times them: "
                  + ", ".join(pipeline.without_stage) + ".", ""]
    lines += ["## Paths", "",
              f"The error is the STA arrival against the ngspice delay, and every path must be within "
              f"{LIMIT_PERCENT:g}%.", ""]
    lines += table(outcome)
    lines += ["", "## Ageing", "",
              "Every aged path must be slower than its fresh twin, in ngspice and in STA.", ""]
    lines += twin_table(outcome)
    lines += ["", "## Outcome", ""]
    if failures:
        lines.append(f"The check failed on {len(failures)} counts:")
        lines += [""] + [f"- {failure}" for failure in failures]
    else:
        worst = max(outcome.rows, key=lambda row: abs(row.error))
        lines.append(f"The check passed. The largest error is {worst.error:+.2f}%, on {worst.corner} "
                     f"{worst.endpoint} {worst.edge}.")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(library_folder=LIBRARIES, command=COMMAND, design=DESIGN, report=REPORT, output=OUTPUT, runs=spice.RUNS):
    """Runs the path check on the libraries in library_folder, prints the table and returns 0 or 1."""
    try:
        outcome = check(library_folder, design, output, command, runs=runs)
        write_report(outcome, report, command, library_folder, design)
    except TwinageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, names in outcome.pipeline.left_out.items():
        print(f"left out of the pipeline: {cell}, missing from {', '.join(names)}")
    print("\n".join(table(outcome)))
    failures = outcome.failures
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0

