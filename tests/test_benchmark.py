import os

from twinagebench import benchmark, pool
from conftest import refused


def test_the_benchmark_times_both_pools_on_their_own_stores_and_restores_the_environment(monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "3")
    monkeypatch.delenv(pool.SCHEDULER, raising=False)
    seen = []

    def characterised(cell_names, kit, runs):
        seen.append((os.path.basename(runs), os.environ.get("TWINAGEBENCH_JOBS"), os.environ.get(pool.SCHEDULER)))
        return [{"cell": name, "corners": {"typ": {"table": 1.0}}} for name in cell_names]

    monkeypatch.setattr(benchmark, "characterised", characterised)

    walls = benchmark.compare(["sg13g2_slgcp_1"], 2)

    assert list(walls) == ["local pool", "LocalCluster"]
    assert [(store, jobs) for store, jobs, _ in seen] == [("local", "2"), ("cluster", "2")]
    assert seen[0][2] is None and seen[1][2].startswith("tcp://127.0.0.1:")
    assert os.environ["TWINAGEBENCH_JOBS"] == "3" and pool.SCHEDULER not in os.environ
    assert benchmark.lines(["sg13g2_slgcp_1"], 2, {"local pool": 61.2, "LocalCluster": 64.8}) == [
        "benchmark: pool: sg13g2_slgcp_1 from empty run stores on 2 cores: local pool wall 61 s, "
        "LocalCluster wall 65 s"]


def test_tables_that_differ_between_the_pools_fail_the_benchmark(monkeypatch):
    values = iter([1.0, 1.5])
    monkeypatch.setattr(benchmark, "characterised", lambda cell_names, kit, runs: [
        {"cell": name, "corners": {"typ": {"table": next(values)}}} for name in cell_names])

    refused(lambda: benchmark.compare(["sg13g2_slgcp_1"], 1), "sg13g2_slgcp_1",
            "the cluster's tables differ from the local pool's")


def test_a_cell_outside_the_libraries_is_refused():
    refused(lambda: benchmark.compare(["sg13g2_inv_1"], 1), "sg13g2_inv_1 is not a cell of the libraries")
