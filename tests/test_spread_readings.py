import numpy
import pytest

from twinagebench.spread.network import Stage
from twinagebench.spread.readings import READINGS, independent, joined_variables, variables
from twinagebench.spread.study import averaged_delays
from twinagebench.spread.variation import Sample
from test_spread_stages import PORTS, chain, refused, stages


class Arc:
    def __init__(self, name, edge):
        self.name, self.edge = name, edge


def test_the_averaged_delay_takes_the_mean_rise_and_the_mean_fall_then_their_mean():
    arcs = [Arc("CLK_to_Q", "cell_rise"), Arc("CLK_to_Q", "cell_fall"), Arc("RESET_B_to_Q", "cell_fall")]
    found = {0: {("CLK_to_Q", "fresh", "cell_rise"): 300e-12, ("CLK_to_Q", "fresh", "cell_fall"): 280e-12,
                 ("RESET_B_to_Q", "fresh", "cell_fall"): 200e-12}}

    # (300 + (280 + 200) / 2) / 2 = 270 ps
    assert averaged_delays(found, [0], arcs, "fresh")[0] == pytest.approx(270e-12)


def test_an_averaged_delay_without_a_falling_arc_is_refused():
    found = {0: {("CLK_to_Q", "fresh", "cell_rise"): 300e-12}}

    refused(lambda: averaged_delays(found, [0], [Arc("CLK_to_Q", "cell_rise")], "fresh"),
            "no arc of the study has a cell_fall delay")


class Edge:
    def __init__(self, found):
        self.stages, self.components, self.paths = found, (), {}


def samples(count=12, seed=3):
    generator = numpy.random.default_rng(seed)
    devices = ["XP1", "XN1", "XP2", "XP4", "XN2", "XN4", "XP3", "XN3"]
    return [Sample(number, dict(zip(devices, generator.normal(0, 0.01, len(devices)))),
                   dict(zip(devices, generator.normal(0, 2e-9, len(devices))))) for number in range(count)]


def test_the_per_stage_reading_gives_a_threshold_and_a_length_for_each_stage():
    rising = Edge(stages(chain(), PORTS, [{"A": 0, "B": 1}], {"A": 1}, "A", "Y"))
    drawn = samples()

    found = variables("per-stage", rising, drawn)

    assert found.shape == (12, 4)
    assert found[0].tolist() == [drawn[0].threshold["XN1"], drawn[0].threshold["XP2"], drawn[0].length["XN1"],
                                 drawn[0].length["XP2"]]


def test_joined_variables_leave_out_a_repeated_column_and_a_linear_sum():
    rising = Edge(stages(chain(), PORTS, [{"A": 0, "B": 1}], {"A": 1}, "A", "Y"))
    falling = Edge(stages(chain(), PORTS, [{"A": 1, "B": 1}], {"A": 0}, "A", "Y"))

    nand = falling.stages[1]
    apart = Edge(tuple(Stage(nand.component, "Y", 0, "nmos", ((device,),), ((device,),)) for device in ("XN4", "XN2")))
    drawn = samples()

    # the rising edge's four columns again, then the falling edge's, whose NAND column is the sum of apart's two
    found = joined_variables("per-stage", [rising, rising, apart, falling], drawn)

    assert found.shape == (12, 10)
    assert found[:, 4].tolist() == [sample.threshold["XN4"] for sample in drawn]
    assert not any(numpy.allclose(found[:, column], [sample.threshold["XN4"] + sample.threshold["XN2"]
                                                     for sample in drawn]) for column in range(10))


def test_an_unknown_reading_is_refused():
    refused(lambda: variables("sideways", Edge(()), samples()), "'sideways' is no reading")
    assert READINGS == ("literal", "edge-aware", "per-stage")


def test_an_edge_aware_reading_with_one_chain_a_stage_keeps_one_column_of_each_offset():
    falling = Edge(stages(chain(), PORTS, [{"A": 1, "B": 1}], {"A": 0}, "A", "Y"))
    rising = Edge(stages(chain(), PORTS, [{"A": 0, "B": 1}], {"A": 1}, "A", "Y"))
    drawn = samples()

    found = variables("edge-aware", falling, drawn)

    # worst and best are the same sum, so each kind of offset keeps one column
    assert found.shape == (12, 2)
    assert found[0, 0] == pytest.approx(drawn[0].threshold["XP1"] + drawn[0].threshold["XN4"]
                                        + drawn[0].threshold["XN2"])
    assert variables("edge-aware", rising, drawn).shape == (12, 4)


def test_a_column_that_never_moves_is_left_out_and_moving_ones_stay_in_order():
    moving = numpy.arange(12.0)
    columns = numpy.column_stack([numpy.full(12, 0.5), moving, moving ** 2, 2 * moving])

    found = independent(columns)

    assert found.shape == (12, 2)
    assert found[:, 0].tolist() == moving.tolist() and found[:, 1].tolist() == (moving ** 2).tolist()
