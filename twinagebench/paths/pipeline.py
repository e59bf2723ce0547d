from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import TwinageError, liberty
from ..corners import built_corners
from ..kit import unit_scale

COMMAND = "python -m twinagebench paths"
TOP = "pipeline"

INVERTER = "sg13g2_inv_1"
STAGES_PER_KIND = 2
# data values clocked in after reset, one for each measured edge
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

    def gates(self, resolved):
        """The clock gates among the other cells, which sit on the register's clock pin."""
        return [cell for cell in self.other_cells if resolved[cell].entry.clock_gate]

    def masters(self, resolved):
        """The other cells that are no clock gate: the master latch on the register's data pin."""
        return [cell for cell in self.other_cells if cell not in self.gates(resolved)]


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


# the corner libraries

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
    corners = built_corners()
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

