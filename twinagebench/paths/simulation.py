from dataclasses import dataclass
from pathlib import Path

from .. import TwinageError, arcs, measure, netlist, spice
from ..kit import HEADER_ATTRIBUTES
from ..raw import read_raw
from ..stimulus import SIDE_RAMP, Waveform, phase_length
from .pipeline import DATA_SEQUENCE, TOP, PathsError, expected_edges
from .synthesis import CONSTANTS
from .timing import CLOCK_TRANSITION, OUTPUT_LOAD
from ..corners import write_netlist

READS = ("decks/pipeline.sp",)

# stimulus
RESET_RELEASE = 0.5e-9
SETUP = 1e-9
CLOCK_LOW = 0.1e-9
SIMULATION_STEP = 1e-12

SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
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


def write_cell_netlists(mapped, corner, pipeline, resolved, folder):
    """Netlist of every cell: the corner's flip-flops, and the kit's fresh inverter as in the helper."""
    paths = {}
    for cell in sorted({instance.cell for instance in mapped.instances}):
        if cell in arcs.HELPER_CELLS:
            paths[cell] = netlist.write(resolved[cell], "typ", None, folder=folder)
        elif cell in pipeline.cells:
            paths[cell] = write_netlist(resolved[cell], corner, folder)
        else:
            raise PathsError(f"{mapped.path.name}: no netlist for cell {cell}")
    return paths


def instance_lines(mapped, resolved):
    taken = {name.lower() for name in SUPPLIES} | {"0"}
    nets = {mapped.net(net) for instance in mapped.instances for net in instance.pins.values()
            if net not in CONSTANTS}
    clashes = sorted(net for net in nets if net.lower() in taken)
    if clashes:
        raise PathsError(f"{mapped.path.name}: net {clashes[0]} collides with a supply node")
    lines = []
    for instance in mapped.instances:
        if instance.cell not in resolved:
            raise PathsError(f"{mapped.path.name}: {instance.name} is a {instance.cell}, which the check did not "
                             "resolve")
        cell = resolved[instance.cell]
        ports = cell.ports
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
            elif port in cell.entry.outputs:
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
    length = phase_length(rise, OUTPUT_LOAD)
    reset = Waveform(0, vdd)
    data = Waveform(0, vdd)
    clock = Waveform(0, vdd)

    # reset first, then one clock edge for each data value
    reset.to(1, RESET_RELEASE, SIDE_RAMP)
    time = RESET_RELEASE + SIDE_RAMP
    phases = []
    for value, directions in zip(DATA_SEQUENCE, edges):
        data.to(value, time + CLOCK_LOW, SIDE_RAMP)
        start = time + CLOCK_LOW + SIDE_RAMP + SETUP
        clock.to(1, start, rise)
        phases.append(Phase(start, start + length, directions))
        clock.to(0, start + length, fall)
        time = start + length + fall

    # enables high from time 0, so every clock gate passes every edge
    waves = {"clk": clock, "rst_n": reset, "din": data}
    waves.update({port: Waveform(1, vdd) for port in enables})
    return waves, phases, time + CLOCK_LOW


def simulation_job(name, mapped, corner, pipeline, header, resolved, netlists):
    edges = expected_edges(pipeline)
    waves, phases, stop = stimulus(header, corner.vdd, edges, pipeline.enables.values())
    for port in waves:
        if port not in mapped.inputs:
            raise PathsError(f"{mapped.path.name} has no input {port}")
    for port in mapped.inputs:
        if port not in waves:
            raise PathsError(f"{mapped.path.name}: input {port} has no waveform in the stimulus")
    cell_netlists = write_cell_netlists(mapped, corner, pipeline, resolved, netlists)
    deck = spice.render(
        "pipeline.sp",
        title=f"{TOP} {corner.name}, mapped from {mapped.path.name}",
        includes="\n".join(f".include {Path(path).name}" for path in cell_netlists.values()),
        temperature=f"{corner.temperature:g}",
        vdd=f"{corner.vdd:g}",
        sources="\n".join(f"V{port} {port} 0 PWL({wave.pwl()})" for port, wave in waves.items()),
        instances="\n".join(instance_lines(mapped, resolved)),
        loads="\n".join(f"CLOAD_{port} {mapped.net(port)} 0 {OUTPUT_LOAD:.6e}" for port in mapped.outputs),
        step=f"{SIMULATION_STEP:.3e}",
        stop=f"{stop:.6e}",
        vectors=" ".join(["v(clk)"] + [f"v({mapped.net(port).lower()})" for port in pipeline.endpoints]),
    )
    return spice.Job(name, deck, ["pipeline.raw"], list(cell_netlists.values())), phases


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
