import re

import pytest

from twinagebench import switch_level
from twinagebench.kit import Kit
from twinagebench.spread import SpreadError, stages
from twinagebench.spread.network import Stage
from twinagebench.spread.readings import edge_equivalent, stage_worst, study_arcs
from twinagebench.corners import built_corners
from conftest import resolved


def switch(device, kind, drain, gate, source):
    return switch_level.Switch(device, kind, drain, gate, source)


def refused(call, text):
    with pytest.raises(SpreadError, match=re.escape(text)):
        call()


def inverter(name, source, target):
    return [switch(f"XP{name}", "pmos", target, source, "VDD"), switch(f"XN{name}", "nmos", target, source, "VSS")]


def chain():
    """A drives inverter 1 onto middle, and middle a NAND with B onto Y. Inverter 3 takes A to the port Z."""
    return (inverter(1, "A", "middle")
            + [switch("XP2", "pmos", "Y", "middle", "VDD"), switch("XP4", "pmos", "Y", "B", "VDD"),
               switch("XN2", "nmos", "Y", "middle", "stack"), switch("XN4", "nmos", "stack", "B", "VSS")]
            + inverter(3, "A", "Z"))


PORTS = ("A", "B", "Y", "Z", "VDD", "VSS")


def edge(level):
    """The sequence before A moves to level, with B high so that the NAND passes middle, and the entry after."""
    return [{"A": 1 - level, "B": 1}], {"A": level}


@pytest.mark.parametrize("level, kinds", [(1, ["nmos", "nmos"]), (0, ["pmos", "pmos"])])
def test_a_two_stage_chain_gives_both_stages_with_the_network_that_drives_each(level, kinds):
    found = stages(chain(), PORTS, *edge(level), "A", "Y")

    assert [stage.node for stage in found] == ["middle", "Y"]
    assert [stage.level for stage in found] == [1 - level, level]
    assert [stage.kind for stage in found] == [("nmos" if level else "pmos"), ("pmos" if level else "nmos")]
    first, second = found
    assert first.chains == first.conducting == ((("XN1",),) if level else (("XP1",),))
    if level:
        # Y rises through XP2 alone, since B holds XP4 off
        assert set(second.chains) == {("XP2",), ("XP4",)}
        assert second.conducting == (("XP2",),)
    else:
        assert second.chains == second.conducting == (("XN4", "XN2"),)


def test_a_component_off_the_path_is_left_out():
    found = stages(chain(), PORTS, *edge(1), "A", "Y")

    assert all("XP3" not in stage.component.devices for stage in found)
    assert [stage.node for stage in stages(chain(), PORTS, *edge(1), "A", "Z")] == ["Z"]


def test_an_edge_that_reaches_no_timed_output_is_refused():
    # with B low the NAND holds Y high whatever A does
    refused(lambda: stages(chain(), PORTS, [{"A": 0, "B": 0}], {"A": 1}, "A", "Y"),
            "no chain of gate connections carries the edge of A to Y")


@pytest.mark.parametrize("before, after, text", [
    ([], {"A": 1}, "the sequence before the edge is empty"),
    ([{"A": 0, "B": 1}], {"A": 1, "B": 0}, "the edge moves A, B, not A alone"),
    ([{"A": 0, "B": 1}], {"A": 0}, "the edge moves no input, not A alone"),
])
def test_a_garbled_edge_is_refused(before, after, text):
    refused(lambda: stages(chain(), PORTS, before, after, "A", "Y"), text)


def parallel():
    """Inverter 1 onto middle, then two PMOS in parallel and one NMOS onto Y."""
    return (inverter(1, "A", "middle")
            + [switch("XP2", "pmos", "Y", "middle", "VDD"), switch("XP5", "pmos", "Y", "middle", "VDD"),
               switch("XN2", "nmos", "Y", "middle", "VSS")])


@pytest.mark.parametrize("offsets", [{"XP2": 0.03, "XP5": 0.01}, {"XP2": 0.01, "XP5": 0.03}])
def test_the_worst_of_a_stage_is_its_greatest_conducting_chain_in_either_order(offsets):
    found = stages(parallel(), ("A", "Y", "VDD", "VSS"), [{"A": 0}], {"A": 1}, "A", "Y")
    offsets = {"XP1": 0.0, "XN1": 0.002, "XN2": 0.05, **offsets}

    assert stage_worst(found, offsets) == [0.002, 0.03]
    assert edge_equivalent(found, offsets) == (0.032, 0.012)


def test_the_per_stage_worst_passes_over_a_chain_that_does_not_conduct():
    found = stages(chain(), PORTS, *edge(1), "A", "Y")
    offsets = dict.fromkeys(["XP1", "XN1", "XN2", "XN4", "XP3", "XN3"], 0.0) | {"XP2": 0.01, "XP4": 0.04}

    assert stage_worst(found, offsets) == [0.0, 0.01]
    assert edge_equivalent(found, offsets)[0] == 0.04


@pytest.mark.parametrize("offsets, text", [
    ({"XP1": 0.0, "XN1": 0.0, "XP2": 0.01, "XP5": 0.0}, "the offsets lack XN2"),
    ({"XP1": 0.0, "XN1": 0.0, "XP2": float("nan"), "XP5": 0.0, "XN2": 0.0}, "the offset of XP2 is nan"),
])
def test_a_missing_or_garbled_offset_is_refused(offsets, text):
    found = stages(parallel(), ("A", "Y", "VDD", "VSS"), [{"A": 0}], {"A": 1}, "A", "Y")

    refused(lambda: stage_worst(found, offsets), text)
    refused(lambda: edge_equivalent(found, offsets), text)


def test_no_stage_and_no_conducting_chain_are_refused():
    refused(lambda: stage_worst((), {}), "no stage is given")
    refused(lambda: edge_equivalent((), {}), "no stage is given")
    found = stages(parallel(), ("A", "Y", "VDD", "VSS"), [{"A": 0}], {"A": 1}, "A", "Y")
    stuck = Stage(found[1].component, "Y", 1, "pmos", found[1].chains, ())

    refused(lambda: stage_worst((stuck,), dict.fromkeys(["XP1", "XN1", "XP2", "XP5", "XN2"], 0.0)),
            "no pmos chain to Y conducts once the edge has settled")


def test_the_clock_to_q_rise_of_the_flip_flop_ends_in_its_output_driver():
    kit = Kit()
    arcs = study_arcs(resolved("sg13g2_dfrbp_2"), kit.header("typ"), built_corners()["typ"].vdd)
    rise = next(arc for arc in arcs if (arc.name, arc.edge) == ("CLK_to_Q", "cell_rise"))
    fall = next(arc for arc in arcs if (arc.name, arc.edge) == ("CLK_to_Q", "cell_fall"))

    assert (rise.stages[-1].node, rise.stages[-1].kind) == ("Q", "pmos")
    assert (fall.stages[-1].node, fall.stages[-1].kind) == ("Q", "nmos")
    assert all(stage.conducting for stage in rise.stages + fall.stages)
    assert {stage.component for stage in rise.stages} <= set(rise.components)


def test_a_node_reached_from_two_earlier_nodes_keeps_both_on_the_path():
    # A drives middle and later, both of which gate the NAND onto Y
    network = (inverter(1, "A", "middle") + inverter(6, "A", "later")
               + [switch("XP2", "pmos", "Y", "middle", "VDD"), switch("XP4", "pmos", "Y", "later", "VDD"),
                  switch("XN2", "nmos", "Y", "middle", "stack"), switch("XN4", "nmos", "stack", "later", "VSS")])

    found = stages(network, ("A", "Y", "VDD", "VSS"), [{"A": 0}], {"A": 1}, "A", "Y")

    assert [stage.node for stage in found] == ["middle", "later", "Y"]
    assert found[-1].conducting == (("XP2",), ("XP4",))
