import numpy

from . import TwinageError, arcs, measure, pool, spice
from .stimulus import SETTLE_BASE, SIDE_RAMP, STEP_BASE, Waveform, cell_fields
from .raw import read_raw

READS = ("decks/capacitance.sp",)


class CapacitanceError(TwinageError):
    pass


def capacitance_job(name, cell, pin, state, corner, header, smallest_loads, netlist_path):
    """Writes the state's stored value, then drives one input through a rise and a fall with the others held."""
    entry = cell.entry
    arcs.check_capacitance_state(entry, pin, state)
    levels = dict(state.levels)
    variable = entry.storage["variables"][0] if entry.storage else None
    stored = levels.pop(variable, 0) if variable else 0
    target = {**levels, pin: 0}
    if variable:
        moves = arcs.writing(entry, target, stored)
    else:
        moves = [{other: target[other] if number <= count else 0 for number, other in enumerate(entry.inputs)}
                 for count, moved in enumerate(entry.inputs) if target[moved]]

    # one input moves at a time, each given the settling time of the smallest loads
    waves = {other: Waveform(0, corner.vdd) for other in entry.inputs}
    time = 0.5e-9
    for move in moves:
        for other, wave in waves.items():
            if move[other] != wave.level:
                wave.to(move[other], time, SIDE_RAMP)
        time += SETTLE_BASE
    start = time
    windows = []
    for level in (1, 0):
        waves[pin].to(level, start, SIDE_RAMP)
        windows.append(("rise" if level else "fall", start, start + SIDE_RAMP + SETTLE_BASE))
        start += SIDE_RAMP + SETTLE_BASE
    sources = [f"V{other} {other} 0 PWL({wave.pwl()})" for other, wave in waves.items()]
    capacitors = [f"CLOAD_{output} {output} 0 {smallest_loads[output]:.6e}" for output in entry.outputs]
    deck = spice.render(
        "capacitance.sp",
        **cell_fields(f"{cell.name} {pin} capacitance {state.name} {corner.name}", cell, corner,
                                    netlist_path, "\n".join(sources), capacitors),
        step=f"{STEP_BASE:.3e}",
        stop=f"{start + 0.1e-9:.6e}",
        vectors=f"v({pin.lower()}) i(v{pin.lower()}) " + " ".join(f"v({output.lower()})" for output in entry.outputs),
    )
    return spice.Job(name, deck, ["capacitance.raw"], [netlist_path]), windows


def greatest_capacitance(states):
    """{edge: (value, state name)} of the greatest rise and fall over {state name: {edge: value}}."""
    if not states:
        raise CapacitanceError("no capacitance state to take the greatest of")
    found = {}
    for edge in ("rise", "fall"):
        name = max(states, key=lambda state: states[state][edge])
        found[edge] = (states[name][edge], name)
    return found


def measure_capacitance(result, cell, pin, windows, vdd):
    """Rise and fall capacitance (F): the charge the source delivers over the swing."""
    result.check()
    plot = read_raw(result.raws[0])[0]
    time = plot.vector("time")
    current = plot.vector(f"i(v{pin.lower()})")
    found = {}
    for direction, start, end in windows:
        # the source's branch current flows into its positive node, so charge into the pin is negative
        delivered = -measure.charge(time, current, start, end, name=f"i(v{pin.lower()})")
        if direction == "fall":
            delivered = -delivered
        if delivered <= 0:
            raise CapacitanceError(f"{result.job.name}: {direction} charge into {pin} is {delivered:.4g} C")
        found[direction] = delivered / vdd
    # a storage cell is held in a state where its outputs stay put, so the charge is the pin's own
    for output in cell.outputs if cell.storage else ():
        wave = plot.vector(f"v({output.lower()})")
        if numpy.ptp(wave[time > windows[0][1]]) > 0.5 * vdd:
            raise CapacitanceError(f"{result.job.name}: output {output} switched while {pin} was measured")
    return found


def capacitance_jobs(characteriser, indexes, tag="capacitance"):
    """A deck for every input pin of the cell in every state in which it moves no output, and each deck's plan."""
    cell = characteriser.cell
    smallest = characteriser.smallest_loads(indexes)
    jobs, plans = [], []
    for corner in characteriser.corners:
        for pin in cell.entry.inputs:
            for state in arcs.capacitance_states(cell.entry, pin):
                name = f"{cell.name}/{tag}/{corner.name}/{pin}/{state.name}"
                job, windows = capacitance_job(name, cell, pin, state, corner, characteriser.header, smallest,
                                               characteriser.netlists[corner.name])
                jobs.append(job)
                plans.append((corner, pin, state, windows))
    return jobs, plans


def capacitances(characteriser, indexes, tag="capacitance"):
    """{corner: {pin: {"rise": pF, "fall": pF, "states": {state: {"rise": pF, "fall": pF}}}}} for every input.

    Rise and fall are each the greatest over the states in which the pin moves no output.
    """
    cell = characteriser.cell
    jobs, plans = capacitance_jobs(characteriser, indexes, tag)
    results = pool.run_all(jobs, characteriser.runs, characteriser.kit, label=f"{characteriser.label} {tag}",
                           ledger=characteriser.ledger)
    states, failures = {}, []
    for result, (corner, pin, state, windows) in zip(results, plans):
        try:
            values = measure_capacitance(result, cell.entry, pin, windows, corner.vdd)
        except TwinageError as error:
            failures.append(str(error))
            continue
        states.setdefault(corner.name, {}).setdefault(pin, {})[state.name] = {
            edge: value / characteriser.farad for edge, value in values.items()}
    if failures:
        raise CapacitanceError(f"{len(failures)} capacitance decks of {cell.name} failed:\n  "
                                + "\n  ".join(failures))
    found = {}
    for corner, pins in states.items():
        for pin, values in pins.items():
            greatest = greatest_capacitance(values)
            found.setdefault(corner, {})[pin] = {"rise": greatest["rise"][0], "fall": greatest["fall"][0],
                                                 "states": values}
    return found
