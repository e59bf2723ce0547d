import functools
import hashlib
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from . import TwinageError, sources, spice
from .kit import Kit
from .spice import RUNS, Result, RunError, Stage
from .store import DECK, LOG, RunStore, key

SCHEDULER = "TWINAGEBENCH_SCHEDULER"
# seconds to reach a scheduler before the build stops with an error
CONNECT_TIMEOUT = 20


@dataclass(frozen=True)
class Task:
    """One deck as a worker receives it: its text, its includes by name and the setup the build expects."""
    name: str
    deck: str
    raws: tuple
    includes: tuple
    setup: str


@dataclass
class Outcome:
    files: dict = field(default_factory=dict)
    error: str = None
    # a run on another simulator setup leaves nothing to keep, not even its log
    keep: bool = True


def setup_digest(kit, ngspice):
    """The simulator and the kit's model files that every deck reads, each named so that its place does not count."""
    hasher = hashlib.sha256()
    try:
        hasher.update(b"ngspice\0" + Path(ngspice).read_bytes() + b"\0")
    except OSError as error:
        raise RunError(f"ngspice at {ngspice} cannot be read ({error.strerror})") from error
    files = [kit.spiceinit]
    for folder in (kit.models, kit.osdi):
        files += sorted(path for path in folder.rglob("*") if path.is_file())
    sources.hash_files(hasher, [path.relative_to(kit.root) for path in files], kit.root)
    return hasher.hexdigest()


@functools.lru_cache(maxsize=None)
def _setup_of(kit_root, ngspice):
    return setup_digest(Kit(root=Path(kit_root)), ngspice)


def own_setup(kit):
    """The setup digest of this process's ngspice and of the kit, hashed once per process."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError("ngspice is not on the path")
    # a kit without its .spiceinit is refused here, before any deck runs
    kit.spiceinit
    return _setup_of(str(kit.root), ngspice)


def execute(task, kit=None):
    """Runs one task in a scratch folder of its own and returns its files, on whatever machine holds the worker."""
    kit = kit or Kit()
    try:
        setup = own_setup(kit)
    except (TwinageError, OSError) as error:
        return Outcome(error=f"the worker cannot hash its simulator setup: {error}", keep=False)
    if setup != task.setup:
        return Outcome(error=f"the worker's simulator setup {setup} differs from the build's {task.setup}",
                       keep=False)

    with tempfile.TemporaryDirectory(prefix=_scratch_prefix(task.name)) as scratch:
        folder = Path(scratch)
        (folder / DECK).write_text(task.deck)
        for name, content in task.includes:
            (folder / name).write_bytes(content)
        shutil.copy(kit.spiceinit, folder / ".spiceinit")

        # ngspice 45 runs a deck without quit and logs no error, so its log cannot refuse one
        try:
            spice.check_control(task.deck, task.name)
        except RunError as error:
            return Outcome({DECK: task.deck.encode()}, str(error))

        returncode = spice.simulate(shutil.which("ngspice"), folder, kit)
        error = spice.failure(folder, task.raws, returncode)
        files = {name: (folder / name).read_bytes() for name in (DECK, LOG, *task.raws) if (folder / name).is_file()}
    return Outcome(files, error)


def _scratch_prefix(name):
    return re.sub(r"[^\w.-]+", "_", name)[-80:] + "-"


def task_of(job, setup):
    return Task(job.name, job.deck, tuple(job.raws),
                tuple((Path(path).name, Path(path).read_bytes()) for path in job.includes), setup)


# executors

def scheduler_address(scheduler=None):
    return scheduler or os.environ.get(SCHEDULER) or None


@contextmanager
def executor(kit, scheduler=None):
    """Yields a submit function and the worker count: a local pool, or the Dask cluster at the scheduler's address."""
    address = scheduler_address(scheduler)
    if address is None:
        cores = spice.workers()
        with ThreadPoolExecutor(max_workers=cores) as local:
            yield (lambda task: local.submit(execute, task, kit)), cores
        return
    client = connect(address)
    cluster = client.get_executor(pure=False)
    yield (lambda task: cluster.submit(execute, task)), cluster_cores(client)


@functools.lru_cache(maxsize=None)
def connect(address):
    """A client of the scheduler at address, whose workers each hash their own setup as they start."""
    from distributed import Client, WorkerPlugin

    class SetupPlugin(WorkerPlugin):
        def setup(self, worker):
            try:
                own_setup(Kit())
            except (TwinageError, OSError):
                # the worker's tasks will fail and say why
                pass

    try:
        client = Client(address, timeout=CONNECT_TIMEOUT, set_as_default=False)
    except (OSError, TimeoutError, ValueError) as error:
        raise RunError(f"the Dask scheduler at {address} cannot be reached ({error}); no deck was run") from error
    client.register_plugin(SetupPlugin(), name="twinagebench-setup")
    return client


def cluster_cores(client):
    return sum(worker["nthreads"] for worker in client.scheduler_info()["workers"].values())


# runs

def run_all(jobs, runs=RUNS, kit=None, label="runs", progress=True, ledger=None, scheduler=None):
    """Runs every job whose run the store does not hold, and returns the results in job order.

    Jobs with the same key run once. With a ledger list, the batch's processor and wall time are appended to it.
    """
    kit = kit or Kit()
    store = RunStore(runs)
    started, processor = time.monotonic(), spice.processor_seconds()
    setup = own_setup(kit)
    keys = [key(job, setup, kit) for job in jobs]

    found, waiting = {}, {}
    for job, run_key in zip(jobs, keys):
        folder = store.find(run_key, job.raws)
        if folder is not None:
            found[run_key] = Result(job, folder, kept=True)
        else:
            waiting.setdefault(run_key, job)

    cores = 0
    if waiting:
        with executor(kit, scheduler) as (submit, cores):
            futures = {submit(task_of(job, setup)): run_key for run_key, job in waiting.items()}
            for done, future in enumerate(as_completed(futures), 1):
                run_key = futures[future]
                outcome = future.result()
                if outcome.error is None:
                    folder = store.put(run_key, outcome.files)
                elif outcome.keep:
                    folder = store.put_failed(run_key, outcome.files)
                else:
                    folder = None
                found[run_key] = Result(waiting[run_key], folder, outcome.error)
                if progress:
                    print(f"{label}: {done} of {len(waiting)} run, {len(jobs) - len(waiting)} kept",
                          file=sys.stderr, flush=True)

    results = []
    for job, run_key in zip(jobs, keys):
        result = found[run_key]
        ran = waiting.get(run_key) is job
        results.append(Result(job, result.folder, result.error, kept=not ran))
    if ledger is not None:
        ledger.append(Stage(label, len(results), len(jobs) - len(waiting), spice.processor_seconds() - processor,
                            time.monotonic() - started, cores or spice.workers()))
    return results


def run(job, runs=RUNS, kit=None, scheduler=None):
    """Runs one deck, or returns its finished run from the store."""
    return run_all([job], runs, kit, progress=False, scheduler=scheduler)[0]
