import os
import shutil
from pathlib import Path

import pytest

from twinagebench import spice
from twinagebench.kit import KIT, Kit
from twinagebench.raw import read_raw
from twinagebench.spice import Job
from conftest import launching, refused

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases_as_decks(monkeypatch):
    monkeypatch.setattr(spice, "DECKS", CASES)


def deck(name):
    return (CASES / name).read_text()


def without_quit(text):
    return "\n".join(line for line in text.splitlines() if line.strip() != "quit") + "\n"


# templates

def test_render_fills_fields(cases_as_decks):
    text = spice.render("spice_template.sp", title="rc for the runner", stop="1n")

    assert text.splitlines()[0] == "* rc for the runner"
    assert "tran 10p 1n" in text
    assert "@{" not in text


def test_render_refuses_template_without_quit(cases_as_decks):
    refused(lambda: spice.render("spice_template_no_quit.sp", title="rc", stop="1n"),
            "spice_template_no_quit.sp", "quit")


def test_render_refuses_missing_template(cases_as_decks):
    refused(lambda: spice.render("spice_absent.sp", title="rc"), "spice_absent.sp", "missing")


def test_render_refuses_missing_field(cases_as_decks):
    refused(lambda: spice.render("spice_template.sp", title="rc"), "spice_template.sp", "stop")


def test_render_refuses_malformed_field(cases_as_decks):
    refused(lambda: spice.render("spice_template_malformed.sp", title="rc", stop="1n"),
            "spice_template_malformed.sp", "malformed")


def test_real_template_names_its_missing_field():
    refused(lambda: spice.render("edge.sp", title="edge"), "edge.sp", "needs field")


def test_every_template_ends_its_control_block_with_quit():
    templates = sorted(spice.DECKS.glob("*.sp"))

    assert templates
    for path in templates:
        spice.check_control(path.read_text(), path.name)


# the .control block

def test_check_control_accepts_quit_before_comments_and_blanks():
    spice.check_control(".control\ntran 1p 1n\nQUIT\n* done\n\n.endc\n", "case")


@pytest.mark.parametrize("text, words", [
    (".control\ntran 1p 1n\n.endc\n", ["does not end with quit"]),
    (".control\nquit\necho after\n.endc\n", ["does not end with quit"]),
    (".control\ntran 1p 1n\nquit\n", ["no .endc"]),
    (".control\nquit\n.endc\n.control\ntran 1p 1n\n.endc\n", ["does not end with quit"]),
])
def test_check_control_refuses(text, words):
    refused(lambda: spice.check_control(text, "case_deck"), "case_deck", *words)


# runs

@pytest.mark.ngspice
def test_run_writes_raw_file(tmp_path, kit):
    result = spice.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    assert result.error is None
    assert result.check() is result
    assert result.folder == tmp_path / "rc"
    for name in ("deck.sp", ".spiceinit", "ngspice.log", "rc.raw"):
        assert (result.folder / name).is_file(), name
    output = read_raw(result.raws[0])[0].vector("v(out)")
    assert output[-1] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.ngspice
def test_run_refuses_deck_without_quit(tmp_path, kit):
    # built here, since render would refuse it before any run
    result = spice.run(Job("rc", without_quit(deck("spice_rc.sp")), ["rc.raw"]), runs=tmp_path, kit=kit)

    assert result.error and "quit" in result.error
    refused(result.check, "run rc", "quit")


@pytest.mark.ngspice
def test_logged_error_fails_run(tmp_path, kit):
    result = spice.run(Job("log", deck("spice_log_error.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    # the raw file is there and ngspice exits 0, so only the log shows the failure
    assert (result.folder / "rc.raw").is_file()
    refused(result.check, "run log", "logged an error", "nosuchnode")


@pytest.mark.ngspice
@pytest.mark.parametrize("case, word", [
    ("spice_missing_include.sp", "spice_absent_netlist.sp"),
    ("spice_unknown_model.sp", "Error"),
])
def test_ngspice_error_fails_run(tmp_path, kit, case, word):
    result = spice.run(Job("broken", deck(case), ["rc.raw"]), runs=tmp_path, kit=kit)

    refused(result.check, "run broken", "ngspice", word)


@pytest.mark.ngspice
def test_raw_file_not_written_fails_run(tmp_path, kit):
    result = spice.run(Job("rc", deck("spice_rc.sp"), ["rc.raw", "other.raw"]), runs=tmp_path, kit=kit)

    refused(result.check, "run rc", "raw file other.raw was not written")


@pytest.mark.ngspice
def test_stale_raw_file_of_an_earlier_run_does_not_count(tmp_path, kit):
    folder = tmp_path / "rc"
    folder.mkdir()
    (folder / "other.raw").write_bytes(b"left by an earlier run")

    result = spice.run(Job("rc", deck("spice_rc.sp"), ["rc.raw", "other.raw"]), runs=tmp_path, kit=kit)

    refused(result.check, "raw file other.raw was not written")


def test_non_zero_exit_fails_run(tmp_path, kit, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = tools / "ngspice"
    shutil.copy(CASES / "spice_exit_3.sh", stand_in)
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    result = spice.run(Job("rc", deck("spice_rc.sp"), []), runs=tmp_path / "runs", kit=kit)

    message = refused(result.check, "run rc", "ngspice exited with 3")
    assert "logging" not in message


def test_missing_ngspice_fails_run(tmp_path, kit, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))

    result = spice.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path / "runs", kit=kit)

    refused(result.check, "run rc", "ngspice is not on the path")


def test_kit_without_spiceinit_fails_run(tmp_path):
    (tmp_path / KIT).mkdir()
    kit = Kit(root=tmp_path / KIT)

    refused(lambda: spice.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path / "runs", kit=kit),
            ".spiceinit", "missing")


def test_environment_names_the_kit_and_one_thread(kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")

    environment = spice.environment(kit)

    assert environment["PDK"] == KIT
    assert environment["PDK_ROOT"] == str(kit.root.parent)
    assert environment["OMP_NUM_THREADS"] == "1"


# pool

def test_run_all_refuses_shared_folder(tmp_path, kit):
    jobs = [Job("rc", deck("spice_rc.sp"), ["rc.raw"]), Job("other", deck("spice_rc.sp"), ["rc.raw"]),
            Job("rc", deck("spice_rc.sp"), ["rc.raw"])]

    refused(lambda: spice.run_all(jobs, runs=tmp_path, kit=kit, progress=False), "run folder rc")
    assert not list(tmp_path.iterdir())


@pytest.mark.ngspice
def test_run_all_keeps_job_order(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "2")
    jobs = [Job(name, deck("spice_rc.sp"), ["rc.raw"]) for name in ("second", "first", "third")]

    results = spice.run_all(jobs, runs=tmp_path, kit=kit, progress=False)

    assert [result.job.name for result in results] == ["second", "first", "third"]
    assert [result.folder.name for result in results] == ["second", "first", "third"]
    assert all(result.error is None for result in results)


@pytest.mark.parametrize("value", ["0", "many", "-1", "1.5"])
def test_workers_refuses(monkeypatch, value):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", value)

    refused(spice.workers, "TWINAGEBENCH_JOBS", value)


def test_workers_accepts_one(monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "1")

    assert spice.workers() == 1


def test_workers_defaults_to_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("TWINAGEBENCH_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})

    assert spice.workers() == 2


# kept runs

def with_include(path):
    lines = deck("spice_rc.sp").splitlines(keepends=True)
    return lines[0] + f".include {path}\n" + "".join(lines[1:])


@pytest.fixture
def launches(monkeypatch):
    """The names of the run folders in which ngspice starts."""
    started = launching(monkeypatch)
    return lambda: [folder.name for folder in started]


@pytest.mark.ngspice
def test_a_finished_run_is_kept(tmp_path, kit, launches):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw"])

    first = spice.run(job, runs=tmp_path, kit=kit)
    second = spice.run(job, runs=tmp_path, kit=kit)

    assert launches() == ["rc"]
    assert not first.kept and second.kept
    assert second.check().raws == first.raws


@pytest.mark.ngspice
def test_a_changed_deck_runs_again(tmp_path, kit, launches):
    spice.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    result = spice.run(Job("rc", deck("spice_rc.sp").replace("1k", "2k"), ["rc.raw"]), runs=tmp_path, kit=kit)

    assert launches() == ["rc", "rc"]
    assert not result.kept


@pytest.mark.ngspice
def test_a_changed_included_netlist_runs_again(tmp_path, kit, launches):
    netlist = tmp_path / "part.sp"
    netlist.write_text("* nothing yet\n")
    job = Job("rc", with_include(netlist), ["rc.raw"])
    spice.run(job, runs=tmp_path / "runs", kit=kit)

    netlist.write_text("* a shifted device\n")
    result = spice.run(job, runs=tmp_path / "runs", kit=kit)

    assert launches() == ["rc", "rc"]
    assert not result.kept


@pytest.mark.ngspice
def test_a_deck_reading_a_file_outside_the_key_always_runs(tmp_path, kit, launches):
    job = Job("rc", with_include("unknown_part.sp"), ["rc.raw"])

    assert spice.run_key(job, kit, shutil.which("ngspice")) is None
    spice.run(job, runs=tmp_path, kit=kit)
    spice.run(job, runs=tmp_path, kit=kit)

    assert launches() == ["rc", "rc"]


@pytest.mark.ngspice
def test_a_failed_run_is_not_kept(tmp_path, kit, launches):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw", "other.raw"])

    spice.run(job, runs=tmp_path, kit=kit)
    result = spice.run(job, runs=tmp_path, kit=kit)

    assert launches() == ["rc", "rc"]
    refused(result.check, "raw file other.raw was not written")


@pytest.mark.ngspice
def test_a_kept_run_missing_its_raw_file_runs_again(tmp_path, kit, launches):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw"])
    spice.run(job, runs=tmp_path, kit=kit)
    (tmp_path / "rc" / "rc.raw").unlink()

    result = spice.run(job, runs=tmp_path, kit=kit)

    assert launches() == ["rc", "rc"]
    assert result.check().raws[0].is_file()


def test_the_setup_digest_follows_a_model_file(tmp_path):
    for folder in ("models", "osdi"):
        (tmp_path / folder).mkdir()
    (tmp_path / "ngspice").write_text("simulator")
    (tmp_path / "spiceinit").write_text("* init\n")
    model = tmp_path / "models" / "corner.lib"
    model.write_text("* corner\n")
    arguments = [str(tmp_path / name) for name in ("ngspice", "spiceinit", "models", "osdi")]
    before = spice.setup_digest.__wrapped__(*arguments)

    model.write_text("* another corner\n")

    assert spice.setup_digest.__wrapped__(*arguments) != before


@pytest.mark.ngspice
def test_the_ledger_counts_decks_run_and_kept(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "2")
    jobs = [Job(name, deck("spice_rc.sp"), ["rc.raw"]) for name in ("first", "second")]
    spice.run(jobs[0], runs=tmp_path, kit=kit)
    ledger = []

    spice.run_all(jobs, runs=tmp_path, kit=kit, label="rc stage", progress=False, ledger=ledger)

    stage, = ledger
    assert (stage.label, stage.decks, stage.kept, stage.cores) == ("rc stage", 2, 1, 2)
    assert stage.processor > 0 and stage.wall > 0
