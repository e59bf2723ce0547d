import functools
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import TwinageError, sources
from .kit import Kit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
RUNS = ROOT / "build" / "runs"
# a run folder holding this file with the run's key is a finished run of that very deck
KEY_FILE = "inputs.sha256"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# ngspice reports most failures in its log and still exits 0
LOG_FAILURES = re.compile(
    r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"incomplete or empty netlist|unknown (device|model|subckt|parameter)|could not find",
    re.IGNORECASE | re.MULTILINE,
)


class RunError(TwinageError):
    pass


class DeckTemplate(Template):
    delimiter = "@"


@dataclass
class Job:
    name: str
    deck: str
    raws: list = field(default_factory=list)


@dataclass
class Result:
    job: Job
    folder: Path
    error: str = None
    kept: bool = False

    @property
    def raws(self):
        return [self.folder / name for name in self.job.raws]

    def check(self):
        if self.error:
            raise RunError(f"run {self.job.name}: {self.error}")
        return self


def render(template, **fields):
    path = DECKS / template
    if not path.is_file():
        raise RunError(f"deck template {template} is missing")
    text = path.read_text()
    try:
        deck = DeckTemplate(text).substitute(fields)
    except KeyError as error:
        raise RunError(f"deck template {template} needs field {error.args[0]}") from error
    except ValueError as error:
        raise RunError(f"deck template {template} has a malformed field ({error})") from error
    check_control(deck, template)
    return deck


def check_control(deck, name):
    """Every .control block must end with quit, which the plan requires of every deck."""
    lines = [line.strip().lower() for line in deck.splitlines()]
    inside, last = False, None
    for line in lines:
        if line.startswith(".control"):
            inside, last = True, None
        elif line.startswith(".endc"):
            if last != "quit":
                raise RunError(f"deck {name}: its .control block does not end with quit")
            inside = False
        elif inside and line and not line.startswith("*"):
            last = line
    if inside:
        raise RunError(f"deck {name}: its .control block has no .endc")


def environment(kit):
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.root.parent)
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    return env


@functools.lru_cache(maxsize=None)
def setup_digest(ngspice, spiceinit, models, osdi):
    """The simulator and the kit's model files, which every deck reads."""
    hasher = hashlib.sha256()
    sources.hash_files(hasher, [ngspice, spiceinit])
    for folder in (models, osdi):
        sources.hash_files(hasher, sorted(path for path in Path(folder).rglob("*") if path.is_file()))
    return hasher.hexdigest()


def run_key(job, kit, ngspice):
    """A digest of the deck and of every file it reads: included netlists, the kit's models and ngspice."""
    hasher = hashlib.sha256()
    spiceinit = kit.spiceinit
    hasher.update(setup_digest(ngspice, str(spiceinit), str(kit.models), str(kit.osdi)).encode())
    hasher.update(job.deck.encode() + b"\0" + "\0".join(job.raws).encode() + b"\0")

    # a deck reading a file that is not hashed here has no key and always runs
    for name in INCLUDE.findall(job.deck):
        path = Path(name.strip("'\""))
        if path.is_absolute() and path.is_file():
            sources.hash_files(hasher, [path])
        elif path.is_absolute() or not (kit.models / path).is_file():
            return None
    return hasher.hexdigest()


def kept(folder, job, key):
    stamp = folder / KEY_FILE
    return (key is not None and stamp.is_file() and stamp.read_text().strip() == key
            and all((folder / name).is_file() for name in job.raws))


def run(job, runs=RUNS, kit=None):
    """Runs one deck, or returns the finished run already in its folder when the key still matches."""
    kit = kit or Kit()
    folder = Path(runs) / job.name
    ngspice = shutil.which("ngspice")
    key = None if ngspice is None else run_key(job, kit, ngspice)
    if kept(folder, job, key):
        return Result(job, folder, kept=True)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")

    # ngspice 45 runs a deck without quit and logs no error, so its log cannot refuse one
    try:
        check_control(job.deck, job.name)
    except RunError as error:
        return Result(job, folder, str(error))

    if ngspice is None:
        return Result(job, folder, "ngspice is not on the path")
    returncode = simulate(ngspice, folder, kit)
    result = Result(job, folder, _failure(folder, job, returncode))
    if result.error is None and key is not None:
        (folder / KEY_FILE).write_text(key + "\n")
    return result


def simulate(ngspice, folder, kit):
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment(kit),
                                 stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return process.returncode


def _failure(folder, job, returncode):
    text = (folder / "ngspice.log").read_text(errors="replace")
    line = _first_error(text)
    if returncode != 0:
        return f"ngspice exited with {returncode}" + (f" after logging: {line}" if line else "")
    if line:
        return f"ngspice logged an error: {line}"
    for name in job.raws:
        if not (folder / name).is_file():
            return f"raw file {name} was not written"
    return None


def _first_error(text):
    match = LOG_FAILURES.search(text)
    if not match:
        return None
    start = text.rfind("\n", 0, match.start()) + 1
    end = text.find("\n", match.end())
    return text[start:end if end >= 0 else len(text)].strip()


def workers():
    value = os.environ.get("TWINAGEBENCH_JOBS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise RunError(f"TWINAGEBENCH_JOBS={value!r} is not a positive count")
        return int(value)
    # the cores this process may run on, which taskset or a container may hold below the machine's
    return len(os.sched_getaffinity(0)) or 1


@dataclass
class Stage:
    label: str
    decks: int
    kept: int
    processor: float
    wall: float
    cores: int


def processor_seconds():
    """Processor time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_all(jobs, runs=RUNS, kit=None, label="runs", progress=True, ledger=None):
    """Runs every job, one ngspice process per core, and returns the results in job order.

    With a ledger list, the batch's processor and wall time are appended to it as a Stage.
    """
    kit = kit or Kit()
    names = [job.name for job in jobs]
    shared = sorted(name for name, count in Counter(names).items() if count > 1)
    if shared:
        raise RunError(f"two jobs share the run folder {shared[0]}")
    results = {}
    cores = workers()
    started, processor = time.monotonic(), processor_seconds()
    with ThreadPoolExecutor(max_workers=cores) as pool:
        futures = {pool.submit(run, job, runs, kit): job.name for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            results[futures[future]] = future.result()
            if progress:
                print(f"{label}: {done} of {len(jobs)} done", file=sys.stderr, flush=True)
    found = [results[name] for name in names]
    if ledger is not None:
        ledger.append(Stage(label, len(found), sum(result.kept for result in found),
                            processor_seconds() - processor, time.monotonic() - started, cores))
    return found
