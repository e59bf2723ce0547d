import os
import shutil

import pytest

from twinagebench import pool
from twinagebench.spice import Job
from conftest import launching, refused
from test_pool import deck

RESISTORS = ("1k", "2k", "3k")


def jobs():
    return [Job(f"rc_{value}", deck("spice_rc.sp").replace("1k", value), ["rc.raw"]) for value in RESISTORS]


def dated(content):
    """A raw file without its Date line, which ngspice writes from the clock."""
    head, _, rest = content.partition(b"\nDate: ")
    return head + rest[rest.index(b"\n"):]


@pytest.fixture
def cluster(monkeypatch):
    """A LocalCluster of two single-thread worker processes, started here and closed after the test."""
    from distributed import LocalCluster

    def start(**options):
        found = LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None, **options)
        started.append(found)
        return found.scheduler_address

    started = []
    yield start
    for found in started:
        pool.connect(found.scheduler_address).close()
        found.close()
    pool.connect.cache_clear()


@pytest.mark.ngspice
def test_a_cluster_of_two_workers_returns_the_raw_files_of_the_local_pool(tmp_path, kit, monkeypatch, cluster):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "2")
    local = pool.run_all(jobs(), tmp_path / "local", kit, progress=False)

    clustered = pool.run_all(jobs(), tmp_path / "cluster", kit, progress=False, scheduler=cluster())

    for one, other in zip(local, clustered):
        one.check()
        other.check()
        assert one.folder.name == other.folder.name
        # byte for byte, but for the Date line of the header
        assert dated(other.raws[0].read_bytes()) == dated(one.raws[0].read_bytes())
        assert other.raws[0].read_bytes() != b""
        assert (other.folder / "deck.sp").read_bytes() == (one.folder / "deck.sp").read_bytes()


@pytest.mark.ngspice
def test_a_worker_with_another_simulator_fails_its_task_and_stores_nothing(tmp_path, kit, cluster):
    # a second ngspice that differs from the build's by one byte, first on the workers' path
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = shutil.which("ngspice")
    (tools / "ngspice").write_bytes(open(ngspice, "rb").read() + b"\0")
    (tools / "ngspice").chmod(0o755)
    other = pool.setup_digest(kit, tools / "ngspice")
    address = cluster(env={"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}"})

    result = pool.run(jobs()[0], tmp_path / "runs", kit, scheduler=address)

    refused(result.check, "run rc_1k", f"setup {other} differs from the build's {pool.own_setup(kit)}")
    assert not (tmp_path / "runs").exists() or not any(path.is_file() for path in (tmp_path / "runs").rglob("*"))


def test_a_scheduler_that_cannot_be_reached_fails_and_runs_nothing_locally(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(pool, "CONNECT_TIMEOUT", 2)
    started = launching(monkeypatch)
    address = "tcp://127.0.0.1:9"

    refused(lambda: pool.run_all(jobs(), tmp_path / "runs", kit, progress=False, scheduler=address),
            f"the Dask scheduler at {address} cannot be reached", "no deck was run")

    assert started == []
    assert not (tmp_path / "runs").exists() or not any(path.is_file() for path in (tmp_path / "runs").rglob("*"))


def test_the_scheduler_comes_from_the_environment_when_the_build_names_none(monkeypatch):
    monkeypatch.setenv(pool.SCHEDULER, "tcp://127.0.0.1:8786")

    assert pool.scheduler_address() == "tcp://127.0.0.1:8786"
    assert pool.scheduler_address("tcp://127.0.0.2:8786") == "tcp://127.0.0.2:8786"
    monkeypatch.delenv(pool.SCHEDULER)
    assert pool.scheduler_address() is None
