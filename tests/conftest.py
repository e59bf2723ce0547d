import functools
from pathlib import Path

import pytest

from twinagebench import TwinageError, cells, spice
from twinagebench.arcs import State
from twinagebench.kit import Kit

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
SIMULATE = spice.simulate


def listed_misses():
    names = set()
    for line in PENDING.read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.lstrip().startswith("#") else ""
        if key.startswith("misses:") and key != "misses:*":
            names.add(key[len("misses:"):])
    return names


def pytest_collection_modifyitems(config, items):
    # A listed miss still runs and is reported. It must keep failing: once it passes, the strict
    # mark fails the run so that its row is removed from signoff/pending.
    misses = listed_misses()
    for item in items:
        if (item.originalname or item.name) in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason="listed miss in signoff/pending"))


def refused(call, *words):
    """Calls call, which must fail with a message holding every word."""
    with pytest.raises(TwinageError) as failure:
        call()
    message = str(failure.value)
    for word in words:
        assert str(word) in message, message
    return message


def state(**levels):
    return State(tuple(sorted(levels.items())))


@pytest.fixture(scope="session")
def kit():
    return Kit()


@functools.cache
def resolved(name):
    """A cell of the arc table, resolved once for the whole run."""
    return cells.resolve(name, Kit())


class Stopped(Exception):
    pass


def launching(monkeypatch, stop_after=None):
    """The job names, as the scratch folders spell them, with which ngspice starts.

    Once stop_after runs have started, the next raises Stopped.
    """
    started = []

    def launch(ngspice, folder, kit):
        if stop_after is not None and len(started) == stop_after:
            raise Stopped(str(folder))
        started.append(Path(folder).name.rsplit("-", 1)[0])
        return SIMULATE(ngspice, folder, kit)

    monkeypatch.setattr(spice, "simulate", launch)
    return started
