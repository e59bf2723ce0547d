import os
import shutil
from pathlib import Path

import pytest

from twinagebench import pool
from twinagebench.kit import KIT, Kit
from twinagebench.raw import read_raw
from twinagebench.spice import Job
from conftest import refused

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


def without_quit(text):
    return "\n".join(line for line in text.splitlines() if line.strip() != "quit") + "\n"


# one run

@pytest.mark.ngspice
def test_run_writes_raw_file(tmp_path, kit):
    result = pool.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    assert result.error is None
    assert result.check() is result
    assert result.folder.parent.parent == tmp_path
    for name in ("deck.sp", "ngspice.log", "rc.raw"):
        assert (result.folder / name).is_file(), name
    output = read_raw(result.raws[0])[0].vector("v(out)")
    assert output[-1] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.ngspice
def test_run_refuses_deck_without_quit(tmp_path, kit):
    # built here, since render would refuse it before any run
    result = pool.run(Job("rc", without_quit(deck("spice_rc.sp")), ["rc.raw"]), runs=tmp_path, kit=kit)

    assert result.error and "quit" in result.error
    refused(result.check, "run rc", "quit")


@pytest.mark.ngspice
def test_logged_error_fails_run(tmp_path, kit):
    result = pool.run(Job("log", deck("spice_log_error.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    # the raw file is there and ngspice exits 0, so only the log shows the failure
    assert (result.folder / "rc.raw").is_file()
    refused(result.check, "run log", "logged an error", "nosuchnode")


@pytest.mark.ngspice
def test_unknown_model_fails_run(tmp_path, kit):
    result = pool.run(Job("broken", deck("spice_unknown_model.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    refused(result.check, "run broken", "ngspice", "Error")


def test_a_deck_reading_a_file_that_is_no_include_is_refused(tmp_path, kit):
    refused(lambda: pool.run(Job("broken", deck("spice_missing_include.sp"), ["rc.raw"]), runs=tmp_path, kit=kit),
            "run broken", "spice_absent_netlist.sp", "neither one of its includes")


def test_a_deck_reading_an_absolute_path_is_refused(tmp_path, kit):
    netlist = tmp_path / "part.sp"
    netlist.write_text("* nothing\n")
    lines = deck("spice_rc.sp").splitlines(keepends=True)
    job = Job("absolute", lines[0] + f".include {netlist}\n" + "".join(lines[1:]), ["rc.raw"], [netlist])

    refused(lambda: pool.run(job, runs=tmp_path / "runs", kit=kit), "run absolute", str(netlist))


@pytest.mark.ngspice
def test_raw_file_not_written_fails_run(tmp_path, kit):
    result = pool.run(Job("rc", deck("spice_rc.sp"), ["rc.raw", "other.raw"]), runs=tmp_path, kit=kit)

    refused(result.check, "run rc", "raw file other.raw was not written")


def test_non_zero_exit_fails_run(tmp_path, kit, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = tools / "ngspice"
    shutil.copy(CASES / "spice_exit_3.sh", stand_in)
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    result = pool.run(Job("rc", deck("spice_rc.sp"), []), runs=tmp_path / "runs", kit=kit)

    message = refused(result.check, "run rc", "ngspice exited with 3")
    assert "logging" not in message


def test_missing_ngspice_fails_run(tmp_path, kit, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))

    refused(lambda: pool.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path / "runs", kit=kit),
            "ngspice is not on the path")


def test_kit_without_spiceinit_fails_run(tmp_path):
    (tmp_path / KIT).mkdir()
    kit = Kit(root=tmp_path / KIT)

    refused(lambda: pool.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path / "runs", kit=kit),
            ".spiceinit", "missing")


# pool

@pytest.mark.ngspice
def test_run_all_keeps_job_order(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "2")
    decks = {"second": "1k", "first": "2k", "third": "3k"}
    jobs = [Job(name, deck("spice_rc.sp").replace("1k", value), ["rc.raw"]) for name, value in decks.items()]

    results = pool.run_all(jobs, runs=tmp_path, kit=kit, progress=False)

    assert [result.job.name for result in results] == ["second", "first", "third"]
    assert len({result.folder for result in results}) == 3
    assert all(result.error is None for result in results)
    finals = [read_raw(result.raws[0])[0].vector("v(out)")[-1] for result in results]
    assert finals[0] > finals[1] > finals[2]


@pytest.mark.ngspice
def test_the_ledger_counts_decks_run_and_kept(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "2")
    jobs = [Job("first", deck("spice_rc.sp"), ["rc.raw"]),
            Job("second", deck("spice_rc.sp").replace("1k", "2k"), ["rc.raw"])]
    pool.run(jobs[0], runs=tmp_path, kit=kit)
    ledger = []

    pool.run_all(jobs, runs=tmp_path, kit=kit, label="rc stage", progress=False, ledger=ledger)

    stage, = ledger
    assert (stage.label, stage.decks, stage.kept, stage.cores) == ("rc stage", 2, 1, 2)
    assert stage.processor > 0 and stage.wall > 0


# the worker's setup

def kit_copy(folder):
    """The kit's ngspice folder copied under folder, as a second install of the same release."""
    kit = Kit()
    root = Path(folder) / KIT
    shutil.copytree(kit.root / "libs.tech" / "ngspice", root / "libs.tech" / "ngspice")
    return Kit(root=root)


def test_the_setup_digest_does_not_follow_the_kit_s_place(tmp_path, kit):
    ngspice = shutil.which("ngspice")

    assert pool.setup_digest(kit_copy(tmp_path), ngspice) == pool.setup_digest(kit, ngspice)


def test_the_setup_digest_follows_a_model_line_and_the_simulator(tmp_path, kit):
    ngspice = shutil.which("ngspice")
    copy = kit_copy(tmp_path / "copy")
    model = copy.models / "cornerMOSlv.lib"
    model.write_text(model.read_text().replace("mos_tt", "mos_tt\n* one more line", 1))
    simulator = tmp_path / "ngspice"
    simulator.write_bytes(Path(ngspice).read_bytes() + b"\0")

    assert pool.setup_digest(copy, ngspice) != pool.setup_digest(kit, ngspice)
    assert pool.setup_digest(kit, simulator) != pool.setup_digest(kit, ngspice)


def test_a_worker_whose_setup_differs_fails_the_task_and_names_both_digests(kit):
    own = pool.own_setup(kit)
    task = pool.task_of(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), "0" * 64)

    outcome = pool.execute(task, kit)

    assert outcome.error == f"the worker's simulator setup {own} differs from the build's {'0' * 64}"
    assert not outcome.keep and outcome.files == {}
