import math
import re

import pytest

from twinagebench import cells, switch_level
from twinagebench.kit import Kit
from twinagebench.spread import SpreadError, components, equivalent, paths_of, pull_down, pull_up, split, switching

# the D to Q arc of the latch with GATE high
TRANSPARENT = [{"RESET_B": 1, "GATE": 1, "D": 0}, {"D": 1}, {"D": 0}]


@pytest.fixture(scope="module")
def latch():
    return cells.resolve("sg13g2_dlhrq_1", Kit())


def switch(device, kind, drain, gate, source):
    return switch_level.Switch(device, kind, drain, gate, source)


def refused(call, text):
    with pytest.raises(SpreadError, match=re.escape(text)):
        call()


def inverter():
    return [switch("XP0", "pmos", "Y", "A", "VDD"), switch("XN0", "nmos", "Y", "A", "VSS")]


def nand():
    return [switch("XP0", "pmos", "Y", "A", "VDD"), switch("XP1", "pmos", "Y", "B", "VDD"),
            switch("XN0", "nmos", "Y", "A", "stack"), switch("XN1", "nmos", "stack", "B", "VSS")]


def and_or_invert():
    # Y = !(A B + C)
    return [switch("XPA", "pmos", "top", "A", "VDD"), switch("XPB", "pmos", "top", "B", "VDD"),
            switch("XPC", "pmos", "Y", "C", "top"),
            switch("XNA", "nmos", "Y", "A", "stack"), switch("XNB", "nmos", "stack", "B", "VSS"),
            switch("XNC", "nmos", "Y", "C", "VSS")]


def single(network, ports=("A", "B", "C", "Y", "VDD", "VSS")):
    (component,) = split(network, ports)
    return component, paths_of([component], network)


# worst and best

@pytest.mark.parametrize("ordered", [list, lambda network: network[::-1]], ids=["listed", "reversed"])
@pytest.mark.parametrize("offsets", [
    {"XPA": 3.0, "XPB": 1.0, "XPC": 2.0, "XNA": 0.5, "XNB": 0.25, "XNC": 4.0},
    {"XPA": 1.0, "XPB": 3.0, "XPC": 2.0, "XNA": 2.0, "XNB": 2.0, "XNC": 0.75},
], ids=["greater first", "greater second"])
def test_worst_and_best_take_the_greatest_and_least_paths(ordered, offsets):
    # pull-up paths 5 and 3, pull-down paths 0.75 and 4, in one order or the other
    component, paths = single(ordered(and_or_invert()))

    worst, best = equivalent([component], paths, offsets)
    assert (worst, best) == (5.0 + 4.0, 3.0 + 0.75), f"worst and best path values trade places: {worst}, {best}"


def test_worst_and_best_are_summed_over_the_components():
    network = inverter() + [switch("XP1", "pmos", "Z", "Y", "VDD"), switch("XN1", "nmos", "Z", "Y", "VSS")]
    found = split(network, ("A", "Z", "VDD", "VSS"))
    offsets = {"XP0": 1.0, "XN0": -0.5, "XP1": 2.0, "XN1": 0.25}

    assert equivalent(found, paths_of(found, network), offsets) == (2.75, 2.75)
    assert equivalent(found[:1], paths_of(found, network), offsets) == (0.5, 0.5)


def test_a_side_without_a_path_adds_nothing():
    network = [switch("XN0", "nmos", "Y", "A", "VSS")]
    component, paths = single(network)

    assert pull_up(component, network) == ()
    assert equivalent([component], paths, {"XN0": -1.5}) == (-1.5, -1.5)


# components and paths

def test_an_inverter_is_one_component_with_one_path_each_way():
    network = inverter()
    component, _ = single(network)

    assert (component.devices, component.nodes, component.outputs) == (("XP0", "XN0"), ("Y",), ("Y",))
    assert pull_up(component, network) == (("XP0",),)
    assert pull_down(component, network) == (("XN0",),)


def test_a_nand_has_two_pull_up_paths_and_one_series_pull_down():
    network = nand()
    component, _ = single(network)

    assert component.nodes == ("Y", "stack")
    assert component.outputs == ("Y",)
    assert sorted(pull_up(component, network)) == [("XP0",), ("XP1",)]
    assert pull_down(component, network) == (("XN0", "XN1"),)


def test_the_rails_join_no_components():
    network = nand() + [switch("XP2", "pmos", "Z", "Y", "VDD"), switch("XN2", "nmos", "Z", "Y", "VSS")]

    assert [component.outputs for component in split(network, ("A", "B", "Z", "VDD", "VSS"))] == [("Y",), ("Z",)]


def test_every_transistor_of_the_latch_sits_in_one_component(latch):
    network = switch_level.switches(latch)
    found = components(latch)
    listed = [device for component in found for device in component.devices]
    pulled_up = {device for component in found for path in pull_up(component, network) for device in path}
    # components whose PMOS sit on no pull-up path, and the latch has none
    pass_only = [component for component in found if not pull_up(component, network)]

    assert len(found) == 6
    assert sorted(listed) == sorted(switch.device for switch in network)
    assert pass_only == []
    assert {switch.device for switch in network if switch.kind == "pmos"} <= pulled_up

    (stored,) = [component for component in found if component.outputs == ("qint",)]
    assert sorted(pull_up(stored, network)) == [("XP3", "XP4"), ("XP5", "XP6")]
    assert sorted(pull_down(stored, network)) == [("XN3", "XN4"), ("XN5", "XN6")]


def test_the_d_to_q_arc_of_the_open_latch_switches_the_path_to_q_only(latch):
    moving = {component.outputs for component in switching(latch, TRANSPARENT)}

    assert {("Db",), ("qint",), ("qint_b",), ("Q",)} == moving
    assert ("GATE_B",) not in moving and ("GATE_BB",) not in moving


# refusals

def test_a_component_without_any_path_is_refused():
    network = [switch("XN0", "nmos", "Y", "G", "A")]
    (component,) = split(network, ("A", "G", "Y", "VDD", "VSS"))

    refused(lambda: pull_up(component, network), "has no pull-up or pull-down path")
    refused(lambda: pull_down(component, network), "has no pull-up or pull-down path")


@pytest.mark.parametrize("offsets, text", [
    ({"XPA": 3.0, "XPB": 1.0, "XPC": 2.0, "XNA": 0.5, "XNB": 0.25}, "the offsets lack XNC"),
    ({"XPA": 3.0, "XPB": math.nan, "XPC": 2.0, "XNA": 0.5, "XNB": 0.25, "XNC": 4.0}, "XPB is nan, not a finite"),
    ({"XPA": 3.0, "XPB": 1.0, "XPC": math.inf, "XNA": 0.5, "XNB": 0.25, "XNC": 4.0}, "XPC is inf, not a finite"),
    ({"XPA": "3.0", "XPB": 1.0, "XPC": 2.0, "XNA": 0.5, "XNB": 0.25, "XNC": 4.0}, "XPA is '3.0', not a finite"),
], ids=["missing", "nan", "infinite", "text"])
def test_a_missing_or_garbled_offset_is_refused(offsets, text):
    component, paths = single(and_or_invert())
    refused(lambda: equivalent([component], paths, offsets), text)


def test_no_component_or_a_component_without_paths_is_refused():
    component, _ = single(and_or_invert())
    offsets = dict.fromkeys(component.devices, 0.0)

    refused(lambda: equivalent([], {}, offsets), "no component is given")
    refused(lambda: equivalent([component], {}, offsets), "no paths are given")


def test_a_node_unknown_after_the_first_entry_is_refused(latch):
    # a closed latch never writes its stored state
    refused(lambda: switching(latch, [{"RESET_B": 1, "GATE": 0, "D": 0}, {"D": 1}]),
            "entry 1 of the sequence: Q, qint, qint_b still unknown after the first entry")


@pytest.mark.parametrize("sequence, text", [
    ([], "the sequence of the arc is empty"),
    ([{"GATE": 1, "D": 0}, {"D": 1}], "the first entry of the sequence does not set RESET_B"),
    ([*TRANSPARENT, {"CLK": 1}], "entry 4 of the sequence: CLK is no input pin"),
    ([*TRANSPARENT[:1], {"D": 2}], "entry 2 of the sequence: D level 2 is not 0 or 1"),
], ids=["empty", "unset input", "unknown pin", "bad level"])
def test_a_garbled_sequence_is_refused(latch, sequence, text):
    refused(lambda: switching(latch, sequence), text)
