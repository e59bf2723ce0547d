import re
from dataclasses import dataclass
from pathlib import Path

from ..sources import ROOT
from ..stamp import UNSTAMPED
from .pipeline import INVERTER, PathsError, Pipeline
from .simulation import SIMULATION_STEP
from .synthesis import clock_gate_pins
from .timing import CLOCK_TRANSITION, OUTPUT_LOAD

LIMIT_PERCENT = 10.0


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


@dataclass
class Outcome:
    pipeline: Pipeline
    rows: list
    twins: list
    libraries: dict
    resolved: dict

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


def _stage_sentences(pipeline, resolved):
    """One sentence on each latch pair and gated stage kind of the pipeline."""
    found = []
    for kind in dict.fromkeys(pipeline.kinds):
        stage = pipeline.stages[kind]
        for cell in stage.masters(resolved):
            found.append(f"Each {kind} stage holds a master {cell}, open while the clock is low, in front of a "
                         f"slave {stage.cell}, open while it is high, so that its Q moves on the rising clock "
                         "edge as a flip-flop's does.")
        for cell in stage.gates(resolved):
            pins = clock_gate_pins(resolved[cell])
            found.append(f"Each {kind} stage gives its flip-flop an enable port of its own, which Yosys turns "
                         f"into an {cell} clock gate on the flip-flop's clock with {pins['test']} tied low, and "
                         "ngspice holds that port high so that the gate passes every clock edge.")
    return "".join(f" {sentence}" for sentence in found)


def write_report(outcome, path, command, library_folder, design):
    pipeline = outcome.pipeline
    failures = outcome.failures
    counts = ", ".join(f"{pipeline.kinds.count(kind)} of {kind}" for kind in dict.fromkeys(pipeline.kinds))
    last = pipeline.endpoints[-1]
    lines = [f"<!-- Generated by twinagebench.paths ({command}). Do not edit. -->",
             *UNSTAMPED.comment("<!-- ", " -->"), "",
             "# Timed paths of the pipeline", "",
             "## Design", "",
             f"The pipeline in `{_shown(design)}` has {len(pipeline.kinds)} register stages ({counts}). "
             f"Each stage's Q drives an {INVERTER} to its own output port and another to the next stage's data "
             f"pin, so the pipeline has {len(pipeline.endpoints)} endpoints. The last stage drives only its output "
             f"inverter, so the Q behind {last} carries a lighter load than the others. A D path stage of a scan "
             "flip-flop ties SCE and SCD low, and a scan path stage ties SCE high and D low, so that OpenSTA and "
             f"ngspice see the same constants.{_stage_sentences(pipeline, outcome.resolved)}", "",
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
