from pathlib import Path

import pytest

from twinagebench import pool, store
from twinagebench.spice import Job
from conftest import launching, refused
from test_pool import deck, kit_copy

CASES = Path(__file__).parent / "cases"


def with_include(path):
    lines = deck("spice_rc.sp").splitlines(keepends=True)
    return Job("rc", lines[0] + f".include {Path(path).name}\n" + "".join(lines[1:]), ["rc.raw"], [path])


@pytest.fixture
def launches(monkeypatch):
    """The job names with which ngspice starts."""
    return launching(monkeypatch)


def entries(runs):
    return sorted(path for path in Path(runs).glob("??/*") if path.is_dir())


@pytest.mark.ngspice
def test_a_finished_run_is_kept(tmp_path, kit, launches):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw"])

    first = pool.run(job, runs=tmp_path, kit=kit)
    second = pool.run(job, runs=tmp_path, kit=kit)

    assert launches == ["rc"]
    assert not first.kept and second.kept
    assert second.check().raws == first.raws
    assert (first.folder / store.KEY_FILE).read_text().strip() == first.folder.name


@pytest.mark.ngspice
def test_a_renumbered_job_reuses_its_run(tmp_path, kit, launches):
    pool.run(Job("sg13g2_dlhrq_1/aged10y/grid/17", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    result = pool.run(Job("sg13g2_dlhrq_1/aged10y/grid/18", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path,
                      kit=kit)

    assert len(launches) == 1
    assert result.kept and result.check().job.name.endswith("/18")


@pytest.mark.ngspice
def test_two_clones_that_share_a_store_run_a_deck_once(tmp_path, kit, launches):
    runs = tmp_path / "store"
    for clone in ("first", "second"):
        netlist = tmp_path / clone / "build" / "netlist" / "part.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text("* the same subcircuit in both clones\n")
        pool.run(with_include(netlist), runs=runs, kit=kit).check()

    assert len(launches) == 1
    assert len(entries(runs)) == 1


@pytest.mark.ngspice
def test_jobs_of_one_batch_with_the_same_deck_run_once(tmp_path, kit, launches):
    jobs = [Job(name, deck("spice_rc.sp"), ["rc.raw"]) for name in ("first", "second")]

    results = pool.run_all(jobs, runs=tmp_path, kit=kit, progress=False)

    assert launches == ["first"]
    assert [result.kept for result in results] == [False, True]
    assert results[0].folder == results[1].folder


@pytest.mark.ngspice
def test_a_changed_deck_line_runs_again(tmp_path, kit, launches):
    pool.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    result = pool.run(Job("rc", deck("spice_rc.sp").replace("1k", "2k"), ["rc.raw"]), runs=tmp_path, kit=kit)

    assert launches == ["rc", "rc"]
    assert not result.kept


@pytest.mark.ngspice
def test_a_changed_netlist_line_runs_again(tmp_path, kit, launches):
    netlist = tmp_path / "part.sp"
    netlist.write_text("* nothing yet\n")
    pool.run(with_include(netlist), runs=tmp_path / "runs", kit=kit)

    netlist.write_text("* a shifted device\n")
    result = pool.run(with_include(netlist), runs=tmp_path / "runs", kit=kit)

    assert launches == ["rc", "rc"]
    assert not result.kept


@pytest.mark.ngspice
def test_a_changed_model_line_runs_again(tmp_path, kit, launches, monkeypatch):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw"])
    copy = kit_copy(tmp_path / "kit")
    pool.run(job, runs=tmp_path / "runs", kit=copy)
    model = copy.models / "cornerMOSlv.lib"
    model.write_text(model.read_text() + "* one more line\n")
    pool._setup_of.cache_clear()

    result = pool.run(job, runs=tmp_path / "runs", kit=copy)

    assert launches == ["rc", "rc"]
    assert not result.kept


@pytest.mark.ngspice
def test_a_failed_run_is_not_kept(tmp_path, kit, launches):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw", "other.raw"])

    pool.run(job, runs=tmp_path, kit=kit)
    result = pool.run(job, runs=tmp_path, kit=kit)

    assert launches == ["rc", "rc"]
    refused(result.check, "raw file other.raw was not written")
    assert entries(tmp_path) == []
    assert (result.folder / "ngspice.log").is_file()


@pytest.mark.ngspice
def test_a_stored_run_missing_its_raw_file_runs_again(tmp_path, kit, launches):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw"])
    first = pool.run(job, runs=tmp_path, kit=kit)
    (first.folder / "rc.raw").unlink()

    result = pool.run(job, runs=tmp_path, kit=kit)

    assert launches == ["rc", "rc"]
    assert result.check().raws[0].is_file()


@pytest.mark.ngspice
@pytest.mark.parametrize("garbled", [b"not a key\n", b"\xff\xfe\x00", None])
def test_a_stored_run_whose_key_file_is_garbled_runs_again(tmp_path, kit, launches, garbled):
    job = Job("rc", deck("spice_rc.sp"), ["rc.raw"])
    first = pool.run(job, runs=tmp_path, kit=kit)
    stamp = first.folder / store.KEY_FILE
    if garbled is None:
        stamp.unlink()
    else:
        stamp.write_bytes(garbled)

    result = pool.run(job, runs=tmp_path, kit=kit)

    assert launches == ["rc", "rc"]
    assert not result.kept
    assert stamp.read_text().strip() == first.folder.name


def test_a_run_on_another_setup_stores_nothing(tmp_path, kit, monkeypatch):
    own = pool.own_setup(kit)
    monkeypatch.setattr(pool, "own_setup", lambda kit: "f" * 64 if launched else own)
    launched = []
    monkeypatch.setattr(pool, "task_of", lambda job, setup: launched.append(job) or pool.Task(
        job.name, job.deck, tuple(job.raws), (), setup))

    result = pool.run(Job("rc", deck("spice_rc.sp"), ["rc.raw"]), runs=tmp_path, kit=kit)

    refused(result.check, "run rc", f"setup {'f' * 64} differs from the build's {own}")
    assert result.folder is None
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_includes_that_share_a_name_are_refused(tmp_path, kit):
    paths = []
    for folder in ("fresh", "aged"):
        path = tmp_path / folder / "cell.sp"
        path.parent.mkdir()
        path.write_text(f"* {folder}\n")
        paths.append(path)
    job = Job("two", with_include(paths[0]).deck, ["rc.raw"], paths)

    refused(lambda: store.key(job, "0" * 64, kit), "run two", "share the name cell.sp")


def test_a_missing_include_is_refused(tmp_path, kit):
    refused(lambda: store.key(with_include(tmp_path / "absent.sp"), "0" * 64, kit), "absent.sp", "cannot be read")
