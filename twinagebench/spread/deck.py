from dataclasses import dataclass, replace
from pathlib import Path
from types import SimpleNamespace

from .. import TwinageError, characterise, pool, spice, stimulus, stress
from ..corners import built_corners
from ..kit import Kit
from .variation import EDGES, POINT, ROOT, VARIANTS, SpreadError, sampled_text

RUNS = spice.RUNS
NETLISTS = ROOT / "build" / "spread" / "netlist"
READS = ("decks/sample.sp",)


def timed_outputs(cell):
    return [output for output in cell.entry.outputs if any(arc.pin == output for arc in cell.entry.arcs)]


def node(output, variant, timed):
    return f"{output}_{variant}_{timed}"


@dataclass
class Segment:
    arc: object
    state: object
    stimulus: object
    # the transient that runs this arc's input waveforms, which arcs with the same waveforms share
    transient: int


def schedule(cell, header, vdd):
    """Every arc in its first state at the third slew of its output's grid, and the transients that run them.

    Each transient starts from the operating point, as the library's decks do. A floating node of a latch keeps
    what an earlier arc left on it, which moved a release by 1 ps when the arcs ran one after another in one
    transient. Arcs to Q and Q_N from the same input waveforms share one transient.
    """
    grids = cell.committed_grid()["indexes"]
    time, farad = header.time_scale, header.capacitance_scale
    capacitance = loads(cell, header)
    segments, transients = [], []
    for arc in cell.entry.arcs:
        index_1, index_2 = grids[arc.pin]["index_1"], grids[arc.pin]["index_2"]
        stim = stimulus.stimulus(cell.entry, arc, arc.states[0], index_1[POINT] * time, index_2[-1] * farad,
                                 header, vdd)
        waves = {pin: tuple(wave.points) for pin, wave in stim.waveforms.items()}
        stop = stim.phases_at(capacitance[arc.pin][0])[-1].end + stimulus.STOP_MARGIN
        for number, (known, _) in enumerate(transients):
            if known == waves:
                transients[number] = (known, max(transients[number][1], stop))
                break
        else:
            number = len(transients)
            transients.append((waves, stop))
        segments.append(Segment(arc, arc.states[0], stim, number))
    return segments, [stop for _, stop in transients]


def loads(cell, header):
    """{output: (sample point load, smallest load)} in farads, from the cell's own grid."""
    grids = cell.committed_grid()["indexes"]
    farad = header.capacitance_scale
    return {output: (grids[output]["index_2"][POINT] * farad, grids[output]["index_2"][0] * farad)
            for output in cell.entry.outputs}


def sample_job(cell, sample, name, netlist_path, corner, header):
    """One deck: an instance for each timed output, fresh and aged, and one transient for each arc."""
    segments, stops = schedule(cell, header, corner.vdd)
    capacitance = loads(cell, header)
    instances, capacitors, vectors = [], [], sorted({arc.related_pin.lower() for arc in cell.entry.arcs})
    for variant in VARIANTS:
        for timed in timed_outputs(cell):
            ports = [node(port, variant, timed) if port in cell.entry.outputs else port for port in cell.ports]
            instances.append(f"X{variant.upper()}_{timed} {' '.join(ports)} {cell.name}_{variant}")
            for output in cell.entry.outputs:
                load = capacitance[output][0] if output == timed else capacitance[output][1]
                capacitors.append(f"C{variant.upper()}_{timed}_{output} {node(output, variant, timed)} 0 {load:.6e}")
            vectors.append(node(timed, variant, timed).lower())
    step = min(stimulus.largest_step(capacitance[output][0]) for output in timed_outputs(cell))
    analyses = []
    for number, stop in enumerate(stops):
        segment = next(segment for segment in segments if segment.transient == number)
        for pin, wave in segment.stimulus.waveforms.items():
            analyses.append(f"alter @v{pin.lower()}[pwl] = [ {wave.pwl()} ]")
        analyses += [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                     f"write transient{number}.raw " + " ".join(f"v({vector})" for vector in vectors)]
    first = segments[0].stimulus.waveforms
    deck = spice.render("sample.sp", title=f"{cell.name} spread sample {sample.number}", netlist=Path(netlist_path).name,
                        temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
                        sources="\n".join(f"V{pin} {pin} 0 PWL({wave.pwl()})" for pin, wave in first.items()),
                        instances="\n".join(instances), loads="\n".join(capacitors), analyses="\n".join(analyses))
    return spice.Job(name, deck, [f"transient{number}.raw" for number in range(len(stops))], [netlist_path]), segments


def write_sample(cell, sample, folder, shifts):
    path = Path(folder) / f"{cell.name}_{sample.number}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sampled_text(cell, f"{cell.name}_fresh", sample)
                    + sampled_text(cell, f"{cell.name}_aged", sample, shifts))
    return path


def measured(result, cell, segments, header, vdd):
    """{(arc, variant, edge): delay in seconds} of one sample deck."""
    capacitance = loads(cell, header)
    found = {}
    for segment in segments:
        arc = segment.arc
        part = replace(result, job=replace(result.job, raws=[result.job.raws[segment.transient]]))
        for variant in VARIANTS:
            view = SimpleNamespace(pin=node(arc.pin, variant, arc.pin), related_pin=arc.related_pin,
                                   tables=arc.tables)
            values = characterise.measure_edge(part, view, segment.stimulus, [capacitance[arc.pin][0]], header,
                                               vdd)
            for edge in EDGES:
                if edge in values:
                    found[(arc.name, variant, edge)] = values[edge][0]
    return found


def deck_corner():
    """The fresh corner, whose supply and temperature the aged corner must share so that one deck holds both."""
    corners = built_corners()
    fresh = corners["typ"]
    aged = next(corner for corner in corners.values() if corner.aged)
    if (aged.vdd, aged.temperature) != (fresh.vdd, fresh.temperature):
        raise SpreadError(f"the aged corner {aged.name} is not at the fresh corner's supply and temperature, "
                          "so one deck cannot hold both")
    return fresh


def spread_jobs(cell, samples, kit=None, folder=NETLISTS):
    """The deck of every sample in sample order, with (sample, segments) of each, and its netlist in folder."""
    kit = kit or Kit()
    header = kit.header("typ")
    fresh = deck_corner()
    shifts = stress.shifts(cell, stress.DEFAULT)
    jobs, plans = [], []
    for sample in samples:
        label = "nominal" if sample.number < 0 else f"sample{sample.number:03d}"
        path = write_sample(cell, sample, Path(folder) / cell.name, shifts)
        job, segments = sample_job(cell, sample, f"{cell.name}/{label}", path, fresh, header)
        jobs.append(job)
        plans.append((sample, segments))
    return jobs, plans


def simulate(cell, samples, kit=None, runs=RUNS, folder=NETLISTS, ledger=None):
    """Every sample's delays, {number: {(arc, variant, edge): seconds}}. A failed or garbled sample fails the run."""
    kit = kit or Kit()
    header = kit.header("typ")
    fresh = deck_corner()
    jobs, plans = spread_jobs(cell, samples, kit, folder)
    results = pool.run_all(jobs, runs, kit, label=f"{cell.name} spread", ledger=ledger)
    found = {}
    for result, (sample, segments) in zip(results, plans):
        try:
            found[sample.number] = measured(result, cell, segments, header, fresh.vdd)
        except TwinageError as error:
            raise SpreadError(f"{cell.name} sample {sample.number}: {error}") from error
    return found
