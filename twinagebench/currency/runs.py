import atexit
import functools
import json
import shutil
import tempfile
from pathlib import Path

from .. import TwinageError, arcs, devices, liberty, methods, paths, pool, profiles, store
from ..cells import GRIDS, resolve_all
from ..characterise import Characteriser, planned_jobs
from ..constraints.fragment import head_path
from ..constraints.replay import replayed_jobs, searched_corners
from ..kit import Kit
from ..methods import simulation
from ..spice import RunError
from ..spread.study import study_jobs

# Netlists written for rendering alone, in a folder of this process's own, so that a check never touches the
# build's netlists nor reads a netlist that a second check is writing.
NETLISTS = Path(tempfile.mkdtemp(prefix="twinagebench-currency-"))
atexit.register(shutil.rmtree, NETLISTS, True)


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
    """{corner: trials} behind a committed constraint fragment and those searched with it, replayed from their
    written values, since corners searched together replay together."""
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
    """{group: jobs} of one group of runs, and of the groups rendered with it, each in the order its stage runs
    them, rendered and not run."""
    kind = group[0]
    if kind == "delay":
        _, name, corner = group
        return {group: delay_jobs(name, corner, kit, (histories or {}).get(name))}
    if kind == "constraints":
        _, name, corner = group
        searched = searched_corners(head_path(folder, name, corner))
        return {("constraints", name, found): jobs for found, jobs in constraint_jobs(name, corner, kit, folder).items()
                if found == corner or searched_corners(head_path(folder, name, found)) == searched}
    return {group: study_group(group, kit, folder)}


def study_group(group, kit, folder):
    kind = group[0]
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
