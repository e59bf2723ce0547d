from dataclasses import replace
from pathlib import Path

import pytest

from twinagebench import devices, methods, nbti, paths, pool, profiles
from twinagebench.methods import simulation
from twinagebench.methods.shifts import equivalents
from twinagebench.spread.deck import simulate, spread_jobs
from twinagebench.spread.study import SAMPLE_CELL, study_samples
from twinagebench.spread.variation import load_variation
from conftest import refused, resolved

COMMITTED = Path(__file__).resolve().parent.parent / "liberty"


class _Handed(Exception):
    pass


def contents(jobs):
    """Each job as the run store keys it: name, deck, raw names and each include's bytes by file name."""
    return [(job.name, job.deck, tuple(job.raws), tuple((Path(path).name, Path(path).read_bytes())
                                                       for path in job.includes)) for job in jobs]


@pytest.fixture
def handed(monkeypatch):
    """The contents of every batch handed to pool.run_all, which stops the stage before any deck runs."""
    batches = []

    def record(jobs, *arguments, **options):
        batches.append(contents(jobs))
        raise _Handed()

    monkeypatch.setattr(pool, "run_all", record)
    return batches


# profiles

def test_the_profile_jobs_are_the_jobs_that_run(tmp_path, kit, handed):
    cells = [resolved("sg13g2_dfrbp_2")]
    catalogue = profiles.load_profiles()
    constants = nbti.load_constants()

    first = profiles.profile_jobs(cells, catalogue, profiles.fresh_netlists(cells, tmp_path / "first"), kit, constants)
    second = profiles.profile_jobs(cells, catalogue, profiles.fresh_netlists(cells, tmp_path / "second"), kit,
                                   constants)
    assert len(first) > 1
    assert contents(first) == contents(second)

    with pytest.raises(_Handed):
        profiles.run(cells, catalogue, profiles.fresh_netlists(cells, tmp_path / "run"), kit, constants,
                     runs=tmp_path / "runs")
    assert handed == [contents(first)]


# drain current

def test_the_drain_job_is_the_job_that_runs(tmp_path, kit, handed):
    first, second = devices.drain_jobs(), devices.drain_jobs()
    assert len(first) == 1
    assert contents(first) == contents(second)

    with pytest.raises(_Handed):
        devices.drain_currents(runs=tmp_path / "runs", kit=kit)
    assert handed == [contents(first)]


# spread

def test_the_spread_jobs_are_the_jobs_that_run(tmp_path, kit, handed):
    cell = resolved(SAMPLE_CELL)
    samples = study_samples(cell, load_variation())[:2]

    first, plans = spread_jobs(cell, samples, kit, tmp_path / "first")
    second, _ = spread_jobs(cell, samples, kit, tmp_path / "second")
    assert [sample.number for sample, _ in plans] == [-1, 0]
    assert contents(first) == contents(second)

    with pytest.raises(_Handed):
        simulate(cell, samples, kit, tmp_path / "runs", tmp_path / "run")
    assert handed == [contents(first)]


# methods

def sample_cell():
    cell = resolved(methods.SAMPLE_CELL)
    kept = tuple(arc for arc in cell.entry.arcs if arc.name in methods.SAMPLE_ARCS)
    return replace(cell, entry=replace(cell.entry, arcs=kept))


def made_up_sensitivities(cell):
    """Every studied table: even ones slowed by all but the first PMOS, odd ones cancelling and so undefined."""
    pmos = [device for device, _, kind in cell.transistors if kind == "pmos"]
    tables = [methods.Table(cell.name, arc.name, state.name, edge)
              for arc, state in methods.studied(cell) for edge in methods.EDGES]
    found = {}
    for number, table in enumerate(tables):
        if number % 2:
            found[table] = {device: (1 if index % 2 else -1) * 1e-11 for index, device in enumerate(pmos)}
        else:
            found[table] = {device: (-1 if index == 0 else 1) * (index + 1 + number) * 1.37e-12
                            for index, device in enumerate(pmos)}
    return found


def test_the_methods_jobs_are_the_jobs_of_both_batches(tmp_path, kit, handed, monkeypatch):
    cells = [sample_cell()]
    found = made_up_sensitivities(cells[0])
    study = (methods.METHODS, list(methods.SAMPLE_PROFILES), methods.SAMPLE_POINTS, kit)

    first = methods.study_jobs(cells, found, *study, folder=tmp_path / "first")
    second = methods.study_jobs(cells, found, *study, folder=tmp_path / "second")
    assert contents(first) == contents(second)
    shifts = equivalents(cells, found, nbti.load_constants(), profiles.load_profiles())
    assert any(item.shift is None for item in shifts) and any(item.shift is not None for item in shifts)

    # the sensitivities' batch stops the first run, and the second run is given the made-up sensitivities
    with pytest.raises(_Handed):
        methods.simulate(cells, *study, runs=tmp_path / "runs", folder=tmp_path / "run")
    monkeypatch.setattr(simulation, "sensitivities", lambda *arguments, **options: found)
    with pytest.raises(_Handed):
        methods.simulate(cells, *study, runs=tmp_path / "runs", folder=tmp_path / "run")
    assert len(handed) == 2 and handed[0] and handed[1]
    assert handed[0] + handed[1] == contents(first)


def test_a_sensitivity_table_reads_back_the_same_floats_in_order(tmp_path):
    found = made_up_sensitivities(sample_cell())
    table = next(iter(found))
    found[table] = {**found[table], next(iter(found[table])): 0.1 + 0.2}
    path = methods.write_sensitivity_table(found, ["Generated by pytest.", "sources digest: none"],
                                           tmp_path / "sensitivities.csv")

    assert path.read_text().startswith("# Generated by pytest.\n# sources digest: none\ncell,")
    read = methods.read_sensitivity_table(path)
    assert read == found
    assert [list(devices) for devices in read.values()] == [list(devices) for devices in found.values()]


def test_a_missing_sensitivity_table_is_refused(tmp_path):
    path = tmp_path / "sensitivities.csv"
    refused(lambda: methods.read_sensitivity_table(path), path, "missing")


def test_a_sensitivity_that_is_no_number_is_refused(tmp_path):
    path = methods.write_sensitivity_table(made_up_sensitivities(sample_cell()), ["Generated by pytest."],
                                           tmp_path / "sensitivities.csv")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(",", 1)[0] + ",fast"
    path.write_text("\n".join(lines) + "\n")
    refused(lambda: methods.read_sensitivity_table(path), path, "line 4", "'fast' is no number")


def test_a_sensitivity_table_without_a_column_is_refused(tmp_path):
    path = methods.write_sensitivity_table(made_up_sensitivities(sample_cell()), ["Generated by pytest."],
                                           tmp_path / "sensitivities.csv")
    lines = [line.rsplit(",", 1)[0] for line in path.read_text().splitlines()[1:]]
    path.write_text("\n".join(lines) + "\n")
    refused(lambda: methods.read_sensitivity_table(path), path, "columns")


# paths

def test_the_path_jobs_are_the_jobs_that_run(tmp_path, kit, handed):
    first = paths.path_jobs(COMMITTED, tmp_path / "first" / "pipeline.v", tmp_path / "first", kit)
    second = paths.path_jobs(COMMITTED, tmp_path / "second" / "pipeline.v", tmp_path / "second", kit)
    assert len(first) == 2
    assert contents(first) == contents(second)

    with pytest.raises(_Handed):
        paths.check(COMMITTED, tmp_path / "run" / "pipeline.v", tmp_path / "run", kit=kit, runs=tmp_path / "runs")
    assert handed == [contents(first)]
