import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import TwinageError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
# the run store, unless TWINAGEBENCH_RUNS names another that clones and machines share
RUNS = Path(os.environ.get("TWINAGEBENCH_RUNS") or ROOT / "build" / "runs")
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
    """A rendered deck, the raw files it writes and the files it includes.

    The deck names each include by its file name alone, so that the run does not depend on where the clone lies.
    The name serves only progress lines and errors.
    """
    name: str
    deck: str
    raws: list = field(default_factory=list)
    includes: list = field(default_factory=list)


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


def simulate(ngspice, folder, kit):
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment(kit),
                                 stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    return process.returncode


def failure(folder, raws, returncode):
    """Why a finished ngspice run failed, or None."""
    text = (folder / "ngspice.log").read_text(errors="replace")
    line = _first_error(text)
    if returncode != 0:
        return f"ngspice exited with {returncode}" + (f" after logging: {line}" if line else "")
    if line:
        return f"ngspice logged an error: {line}"
    for name in raws:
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
