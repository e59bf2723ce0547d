import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..sources import ROOT
from .pipeline import TOP, PathsError
from .synthesis import _run_tool, _tool, clock_gate_pins

STA_SCRIPT = ROOT / "sta" / "paths.tcl"
READS = ("sta/paths.tcl",)
CLOCK_TRANSITION = 100e-12
OUTPUT_LOAD = 20e-15
# the report lists at most this many paths per edge, far above any pipeline we generate
PATH_LIMIT = 1000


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


def check_stages(paths, pipeline, resolved, name):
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
        clock = resolved[stage.cell].entry.clock_pins[0]
        register = _rising_row(path.rows, stage.cell, clock)
        if register is None:
            raise PathsError(f"{where} passes no rising {clock} of a {stage.cell}")
        for cell in stage.gates(resolved):
            out = clock_gate_pins(resolved[cell])["out"]
            gate = _rising_row(path.rows, cell, out)
            if gate is None or gate > register:
                raise PathsError(f"{where} has no rising {out} of a {cell} in front of its {stage.cell}, "
                                 "so the clock gate is not timed")


def time_paths(mapped, library, helper, pipeline, resolved, folder):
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
    check_stages(paths, pipeline, resolved, report.name)
    return {endpoint: {edge: value * library.time_scale for edge, value in edges.items()}
            for endpoint, edges in found.items()}

