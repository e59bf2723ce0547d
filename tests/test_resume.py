import pytest

from twinagebench import cells, characterise
from conftest import Stopped, launching

CELL = "sg13g2_inv_1"
GRID = {"Y": {"template": "TIMING_DELAY_7x7ds1", "index_1": [0.0186, 0.3534], "index_2": [0.0011, 0.1]}}
# two grid slews, one centre slew and one capacitance deck
DECKS = 4


def build(runs, kit):
    return characterise.characterise(cells.resolve(CELL, kit), ["typ"], indexes=GRID, subset=True, rounds=0,
                                     runs=runs, kit=kit)


@pytest.mark.ngspice
def test_a_stopped_build_runs_only_the_rest_when_started_again(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "1")
    runs = tmp_path / "runs"
    before = launching(monkeypatch, stop_after=2)
    with pytest.raises(Stopped):
        build(runs, kit)

    after = launching(monkeypatch)
    resumed = build(runs, kit)

    assert len(before) == 2
    assert len(after) == DECKS - 2
    assert not set(before) & set(after)
    again = launching(monkeypatch)
    assert build(runs, kit) == resumed
    assert again == []


@pytest.mark.ngspice
def test_a_resumed_build_equals_one_run_straight_through(tmp_path, kit, monkeypatch):
    monkeypatch.setenv("TWINAGEBENCH_JOBS", "1")
    launching(monkeypatch, stop_after=1)
    with pytest.raises(Stopped):
        build(tmp_path / "resumed", kit)
    launching(monkeypatch)

    assert build(tmp_path / "resumed", kit) == build(tmp_path / "straight", kit)
