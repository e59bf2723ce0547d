import os
import re
import shutil
import subprocess
from types import SimpleNamespace

import numpy
import pytest

from twinagebench import arcs, cells, characterise, pool, stimulus
from twinagebench.raw import read_raw
from twinagebench.corners import built_corners, write_netlist
from conftest import refused, state

LATCH = arcs.cell("sg13g2_dlhrq_1")
DATA_TO_Q = LATCH.arc("D", "Q")
CLOCK_GATE = arcs.cell("sg13g2_slgcp_1")
CLOCK_TO_GATED = CLOCK_GATE.arc("CLK", "GCLK")
# a level within this share of the supply counts as the rail
RAIL_SHARE = 0.1
AGREEMENT_SECONDS = 1e-12

PLAIN_HEAD = """.lib cornerMOSlv.lib mos_tt
.include {cell}.sp
.temp {temperature:g}
.option noinit

VVDD VDD 0 {vdd:g}
VVSS VSS 0 0
"""

# The instance line names the ports in the kit's order, which the test checks before the run.
PLAIN_DECK = "* {cell} CLK to GCLK, a plain netlist measured by .meas\n" + PLAIN_HEAD + """VCLK CLK 0 PWL(0 0 {rise_start:.6e} 0 {rise_end:.6e} {vdd:g} {fall_start:.6e} {vdd:g} {fall_end:.6e} 0)
VGATE GATE 0 {vdd:g}
VSCE SCE 0 0
XDUT GCLK CLK GATE SCE VDD VSS {cell}
CLOAD GCLK 0 {load:.6e}

.tran 1p {stop:.6e} 0 1p
.meas tran cell_rise trig v(clk) val={half:g} rise=1 targ v(gclk) val={half:g} rise=1
.meas tran cell_fall trig v(clk) val={half:g} fall=1 targ v(gclk) val={half:g} fall=1
.end
"""


def bypass_check(monkeypatch):
    # the arc table refuses the state under test, so the deck can only be built past its check
    monkeypatch.setattr(arcs, "check_state", lambda cell, arc, side: side)


def run_deck(kit, folder, cell, arc, side, load_index=0):
    """The arc's edge deck at the kit's second slew and one load of its index, run at the typical corner."""
    corner = built_corners()["typ"]
    header = kit.header("typ")
    index = kit.cell_index(cell.name, arc.pin, arc.related_pin, arc.timing_type)
    slew = index.index_1[1] * header.time_scale
    loads = [index.index_2[load_index] * header.capacitance_scale]
    resolved = cells.resolve(cell.name, kit)
    netlist = write_netlist(resolved, corner, folder / "netlist")
    untimed = {output: loads[0] for output in cell.untimed_outputs(arc.pin)}
    job, stim = stimulus.edge_job(f"{arc.name}_{side.name}", resolved, arc, side, corner, slew, loads, untimed,
                                  header, netlist)
    result = pool.run(job, folder / "runs", kit).check()
    return SimpleNamespace(result=result, stim=stim, loads=loads, header=header, corner=corner,
                           plot=read_raw(result.raws[0])[0])


def measured(run, arc, stim=None):
    return characterise.measure_edge(run.result, arc, stim or run.stim, run.loads, run.header, run.corner.vdd)


def run_refused(monkeypatch, kit, folder, cell, arc, side, reason):
    """The deck of a state that the arc table refuses, built past its check and run."""
    refused(lambda: arcs.check_state(cell, arc, side), reason)
    bypass_check(monkeypatch)
    return run_deck(kit, folder, cell, arc, side)


# latch data arc

@pytest.mark.ngspice
def test_data_edge_into_a_closed_latch_is_not_measured(tmp_path, kit, monkeypatch):
    run = run_refused(monkeypatch, kit, tmp_path, LATCH, DATA_TO_Q, state(GATE=0, RESET_B=1), "closes the latch")

    vdd = run.corner.vdd
    assert run.plot.vector("v(d)").max() > (1 - RAIL_SHARE) * vdd
    assert numpy.abs(run.plot.vector("v(q)")).max() < RAIL_SHARE * vdd
    refused(lambda: measured(run, DATA_TO_Q), "no crossing of Q rise")


@pytest.mark.ngspice
def test_data_edge_through_an_open_latch_is_measured(tmp_path, kit):
    (open_state,) = DATA_TO_Q.states
    assert open_state == state(GATE=1, RESET_B=1)

    values = measured(run_deck(kit, tmp_path, LATCH, DATA_TO_Q, open_state), DATA_TO_Q)

    assert set(values) == set(DATA_TO_Q.tables)
    for table, column in values.items():
        assert len(column) == 1 and column[0] > 0, f"{table} is {column}"


# clock gate

@pytest.mark.ngspice
def test_clock_gate_holding_a_zero_passes_no_clock_edge(tmp_path, kit, monkeypatch):
    run = run_refused(monkeypatch, kit, tmp_path, CLOCK_GATE, CLOCK_TO_GATED, state(GATE=0, SCE=0),
                      "passes no clock edge")

    vdd = run.corner.vdd
    clock, gated = run.plot.vector("v(clk)"), run.plot.vector("v(gclk)")
    assert clock.max() > (1 - RAIL_SHARE) * vdd
    assert numpy.abs(gated).max() < RAIL_SHARE * vdd, f"GCLK reaches {numpy.abs(gated).max():.3f} V"


def plain_delays(kit, folder, corner, swings, load):
    """cell_rise and cell_fall (s) of a plain ngspice run of the clock gate with GATE high and SCE low."""
    subckt = kit.subckt(CLOCK_GATE.name)
    assert subckt.ports == ["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"]
    rise_swing, fall_swing = swings
    deck = PLAIN_DECK.format(
        cell=CLOCK_GATE.name, temperature=corner.temperature, vdd=corner.vdd, half=corner.vdd / 2, load=load,
        rise_start=2e-9, rise_end=2e-9 + rise_swing, fall_start=4e-9, fall_end=4e-9 + fall_swing, stop=5.5e-9)
    return plain_measurements(kit, folder, subckt, deck, ("cell_rise", "cell_fall"))


def plain_measurements(kit, folder, subckt, deck, names):
    """The named .meas results (s) of a plain deck run by ngspice beside the cell's kit subcircuit."""
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / f"{subckt.name}.sp").write_text(subckt.text)
    (folder / "plain.sp").write_text(deck)

    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    finished = subprocess.run([ngspice, "-b", "plain.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=120)
    log = finished.stdout + finished.stderr
    assert finished.returncode == 0, log
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s", log, re.M)
        assert match, f"no {name} measurement in the log\n{log}"
        found[name] = float(match.group(1))
    return found


@pytest.mark.ngspice
def test_clock_gate_delay_agrees_with_a_plain_ngspice_run(tmp_path, kit):
    side = state(GATE=1, SCE=0)
    assert side in CLOCK_TO_GATED.states
    run = run_deck(kit, tmp_path, CLOCK_GATE, CLOCK_TO_GATED, side)
    values = measured(run, CLOCK_TO_GATED)

    # the same rise and fall of CLK as the deck's, so only the time it starts differs
    clock = run.stim.waveforms["CLK"].points
    swings = [end[0] - start[0] for start, end in zip(clock, clock[1:]) if end[1] != start[1]]
    assert len(swings) == 2
    plain = plain_delays(kit, tmp_path / "plain", run.corner, swings, run.loads[0])

    for table, value in plain.items():
        assert abs(values[table][0] - value) < AGREEMENT_SECONDS, \
            f"{table}: deck {values[table][0] * 1e12:.3f} ps, plain run {value * 1e12:.3f} ps"


# settling before an asynchronous edge

@pytest.mark.ngspice
def test_phase_that_starts_before_the_output_settles_fails(tmp_path, kit):
    arc = LATCH.arc("RESET_B", "Q")
    run = run_deck(kit, tmp_path, LATCH, arc, state(D=1, GATE=0), load_index=-1)

    assert measured(run, arc)["cell_fall"][0] > 0

    # the same waveforms, timed from 1 ns after the writing edge while Q still climbs
    gate = run.stim.waveforms["GATE"].points
    writing = next(start for (start, first), (_, second) in zip(gate, gate[1:]) if second > first)
    early = stimulus.Phase(writing + 1e-9, run.stim.phases[0].end, "fall", "fall")
    hurried = stimulus.Stimulus(run.stim.waveforms, [early], run.stim.stop, run.stim.largest_load)
    refused(lambda: measured(run, arc, hurried), "not within", "high rail")


# release of the clear while the latch is open

RELEASE_LATCH = arcs.cell("sg13g2_dllrq_1")
(RELEASE,) = [arc for arc in RELEASE_LATCH.arcs if arc.release]

RELEASE_DECK = "* {cell} RESET_B release to Q, a plain netlist measured by .meas\n" + PLAIN_HEAD + """VD D 0 {vdd:g}
VGATE_N GATE_N 0 0
VRESET_B RESET_B 0 PWL(0 0 {rise_start:.6e} 0 {rise_end:.6e} {vdd:g})
XDUT {ports} {cell}
CLOAD Q 0 {load:.6e}

.tran 1p {stop:.6e} 0 1p
.meas tran cell_rise trig v(reset_b) val={half:g} rise=1 targ v(q) val={half:g} rise=1
.end
"""


@pytest.mark.parametrize("side, words", [(state(D=0, GATE_N=0), "also drives"),
                                         (state(D=1, GATE_N=1), "closes the latch"),
                                         (state(D=0, GATE_N=1), "closes the latch")])
def test_a_release_that_cannot_raise_the_output_is_refused(side, words):
    refused(lambda: arcs.check_state(RELEASE_LATCH, RELEASE, side), RELEASE.name, words)


def test_the_release_is_a_positive_preset_arc_of_the_open_latch_with_data_high():
    for cell in (LATCH, RELEASE_LATCH):
        (release,) = [arc for arc in cell.arcs if arc.release]
        clock, active = cell.clock()
        assert (release.name, release.timing_type, release.timing_sense) == (
            "RESET_B_release_to_Q", "preset", "positive_unate")
        assert release.states == (state(D=1, **{clock: active}),)
        assert release.conditional


def test_the_release_waits_as_long_as_a_clear_for_the_largest_load(kit):
    header = kit.header("typ")
    clear = LATCH.arc("RESET_B", "Q")
    (release,) = [arc for arc in LATCH.arcs if arc.release]
    timed = [characteriser_stimulus(LATCH, arc, arc.states[-1], header) for arc in (clear, release)]

    assert timed[0].phases[0].start == pytest.approx(timed[1].phases[0].start)
    assert timed[1].phases[0].input_direction == "rise" and timed[1].phases[0].output_direction == "rise"


def characteriser_stimulus(cell, arc, side, header):
    return stimulus.stimulus(cell, arc, side, 18.6e-12, 0.3e-12, header, 1.2)


@pytest.mark.ngspice
def test_release_delay_agrees_with_a_plain_ngspice_run(tmp_path, kit):
    (side,) = RELEASE.states
    run = run_deck(kit, tmp_path, RELEASE_LATCH, RELEASE, side)
    (deck,) = measured(run, RELEASE)["cell_rise"]

    reset = run.stim.waveforms["RESET_B"].points
    ((start, end),) = [(first[0], second[0]) for first, second in zip(reset, reset[1:]) if second[1] > first[1]]
    corner = run.corner
    subckt = kit.subckt(RELEASE_LATCH.name)
    plain = plain_measurements(kit, tmp_path / "plain", subckt, RELEASE_DECK.format(
        cell=RELEASE_LATCH.name, temperature=corner.temperature, vdd=corner.vdd, half=corner.vdd / 2,
        ports=" ".join(subckt.ports), load=run.loads[0], rise_start=5e-9, rise_end=5e-9 + end - start,
        stop=8e-9), ("cell_rise",))["cell_rise"]

    assert abs(deck - plain) < AGREEMENT_SECONDS, \
        f"deck {deck * 1e12:.3f} ps, plain run {plain * 1e12:.3f} ps"
