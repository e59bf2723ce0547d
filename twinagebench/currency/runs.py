import functools
import json
import tempfile
from pathlib import Path

from .. import TwinageError, arcs, devices, liberty, methods, paths, pool, profiles, store
from ..cells import GRIDS, resolve_all
from ..characterise import Characteriser, planned_jobs
from ..constraints.replay import replayed_jobs, searched_corners
from ..kit import Kit
from ..methods import simulation
from ..spice import RunError
from ..spread.study import study_jobs

# netlists written for rendering alone, so that a check never touches the build's own
NETLISTS = Path(tempfile.gettempdir()) / "twinagebench-currency"


class RunsError(TwinageError):
    pass


def setup_of(kit, recorded=None):
    """This machine's simulator setup, or the recorded one where ngspice is not on the path.

    Without ngspice the decks and their includes are still judged, but the simulator binary is taken as
    the file records it.
    """
    try:
        return pool.own_setup(kit), True
    except RunError:
        if recorded is None:
            raise
        return recorded, False


@functools.lru_cache(maxsize=None)
def _resolved(name, kit_root):
    return resolve_all([name], Kit(Path(kit_root)))[name]


def resolved(name, kit):
    return _resolved(name, str(kit.root))


def committed_history(name, path=GRIDS):
    """The grid of each refinement round of a cell, as grids.json records it."""
    try:
        cells = json.loads(Path(path).read_text())["cells"]
        history = cells[name]["history"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunsError(f"{path} records no refinement history of {name} ({error!r})") from error
    if not isinstance(history, list) or not history:
        raise RunsError(f"{path}: the refinement history of {name} is empty")
    return history


def delay_jobs(name, corner, kit, history=None):
    """Every delay, slew, centre and capacitance deck of one cell at one corner, rendered from its history."""
    cell = resolved(name, kit)
    characteriser = Characteriser(cell, [corner], kit=kit, netlists=NETLISTS / "delay")
    return planned_jobs(characteriser, history if history is not None else committed_history(name))


def constraint_jobs(name, corner, kit, folder=liberty.COMMITTED):
    """The trials behind one committed constraint fragment, replayed from its written values."""
    path = Path(folder) / "constraints" / corner / f"{name}.lib"
    searched = tuple(searched_corners(path))
    return _replayed(name, searched, searched[0], str(kit.root), str(folder))[corner]


@functools.lru_cache(maxsize=16)
def _replayed(name, searched, corner, kit_root, folder):
    # corners searched together replay together, so a cell's second corner comes from the cache
    kit = Kit(Path(kit_root))
    return replayed_jobs(resolved(name, kit), corner, folder, kit, netlists=NETLISTS / "constraints")


def keys(jobs, setup, kit):
    """The store key of each job, or of each (job, outcome) of a search followed by the outcome."""
    found = []
    for item in jobs:
        job, outcome = item if isinstance(item, tuple) else (item, "")
        found.append(f"{store.key(job, setup, kit)} {outcome}" if outcome else store.key(job, setup, kit))
    return found


def job_of(item):
    return item[0] if isinstance(item, tuple) else item


def group_jobs(group, kit, folder=liberty.COMMITTED, histories=None):
    """The jobs of one group of runs, in the order its stage runs them, rendered and not run."""
    kind = group[0]
    if kind == "delay":
        _, name, corner = group
        return delay_jobs(name, corner, kit, (histories or {}).get(name))
    if kind == "constraints":
        _, name, corner = group
        return constraint_jobs(name, corner, kit, folder)
    if kind == "profiles":
        cells = [resolved(name, kit) for name in arcs.LIBRARY_CELLS]
        netlists = profiles.fresh_netlists(cells, NETLISTS / "profiles")
        return profiles.profile_jobs(cells, profiles.load_profiles(), netlists, kit)
    if kind == "drain current":
        return devices.drain_jobs()
    if kind == "methods":
        cells = [resolved(name, kit) for name in arcs.LIBRARY_CELLS]
        sensitivities = methods.read_sensitivity_table()
        return simulation.study_jobs(cells, sensitivities, kit=kit, folder=NETLISTS / "methods")
    if kind == "spread":
        return study_jobs(list(arcs.LIBRARY_CELLS), kit=kit, folder=NETLISTS / "spread")
    if kind == "paths":
        return paths.path_jobs(folder, NETLISTS / "paths" / "pipeline.v", NETLISTS / "paths", kit,
                               paths.COMMITTED_COMMAND)
    raise RunsError(f"no stage renders the runs of {group}")
