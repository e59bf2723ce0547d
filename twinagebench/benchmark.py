import os
import tempfile
import time

from . import TwinageError, arcs, characterise, pool, spice
from .cells import resolve_all
from .kit import Kit

COMMAND = "python -m twinagebench pool-benchmark"


class BenchmarkError(TwinageError):
    pass


def characterised(cell_names, kit, runs):
    """Each named cell as build --cells makes it, from the kit's grid and refined, into the given run store."""
    resolved = resolve_all(cell_names, kit)
    return [characterise.characterise(resolved[name], runs=runs, kit=kit) for name in cell_names]


def compare(cell_names, cores):
    """Wall times of the same characterisation through the local pool and through a Dask LocalCluster.

    Each side starts from an empty run store, and both must give the same tables.
    """
    from distributed import LocalCluster

    unknown = [name for name in cell_names if name not in arcs.LIBRARY_CELLS]
    if unknown:
        raise BenchmarkError(f"{unknown[0]} is not a cell of the libraries")
    kit = Kit()
    walls = {}
    with tempfile.TemporaryDirectory(prefix="twinagebench-benchmark-") as scratch:
        saved = {name: os.environ.get(name) for name in ("TWINAGEBENCH_JOBS", pool.SCHEDULER)}
        try:
            os.environ["TWINAGEBENCH_JOBS"] = str(cores)
            os.environ.pop(pool.SCHEDULER, None)
            started = time.monotonic()
            local = characterised(cell_names, kit, os.path.join(scratch, "local"))
            walls["local pool"] = time.monotonic() - started

            # the scheduler starts before the clock, as it would on a cluster that is already up
            with LocalCluster(n_workers=cores, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
                os.environ[pool.SCHEDULER] = cluster.scheduler_address
                started = time.monotonic()
                clustered = characterised(cell_names, kit, os.path.join(scratch, "cluster"))
                walls["LocalCluster"] = time.monotonic() - started
                pool.connect(cluster.scheduler_address).close()
                pool.connect.cache_clear()
        finally:
            for name, value in saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
    for one, other in zip(local, clustered):
        if one["corners"] != other["corners"]:
            raise BenchmarkError(f"{one['cell']}: the cluster's tables differ from the local pool's")
    return walls


def lines(cell_names, cores, walls):
    return [f"benchmark: pool: {' '.join(cell_names)} from empty run stores on {cores} cores: "
            + ", ".join(f"{name} wall {wall:.0f} s" for name, wall in walls.items())]


def main(cell_names, cores=None):
    cores = cores or spice.workers()
    print(*lines(cell_names, cores, compare(cell_names, cores)), sep="\n")
    return 0
