import math

import numpy
import pytest

from twinagebench import TwinageError
from twinagebench.measure import charge, crossing, delay, ramp, settled, transition

VDD = 1.2
PS = 1e-12
NS = 1e-9


def pwl(time, corners):
    times, volts = zip(*corners)
    return numpy.interp(time, times, volts)


@pytest.fixture
def time():
    return numpy.arange(0, 2001) * 1 * PS


@pytest.fixture
def rising(time):
    # 0 V until 200 ps, 1.2 V from 500 ps
    return pwl(time, [(0, 0.0), (200 * PS, 0.0), (500 * PS, VDD), (2 * NS, VDD)])


@pytest.fixture
def falling(time):
    return pwl(time, [(0, VDD), (200 * PS, VDD), (500 * PS, 0.0), (2 * NS, 0.0)])


# crossing

def test_crossing_of_a_linear_rise(time, rising):
    assert crossing(time, rising, 0.6, "rise", 0, 2 * NS) == pytest.approx(350 * PS, rel=1e-9)
    assert crossing(time, rising, 0.3, "rise", 0, 2 * NS) == pytest.approx(275 * PS, rel=1e-9)


def test_crossing_of_a_linear_fall(time, falling):
    assert crossing(time, falling, 0.6, "fall", 0, 2 * NS) == pytest.approx(350 * PS, rel=1e-9)
    assert crossing(time, falling, 0.3, "fall", 0, 2 * NS) == pytest.approx(425 * PS, rel=1e-9)


def test_crossing_between_coarse_samples_is_interpolated():
    time = numpy.array([0.0, 100.0, 300.0]) * PS
    values = numpy.array([0.0, 0.2, 1.0])
    # 0.5 V lies 0.3/0.8 of the way from 100 ps to 300 ps
    assert crossing(time, values, 0.5, "rise", 0, 300 * PS) == pytest.approx(175 * PS, rel=1e-12)


def test_crossing_of_an_exponential():
    tau = 100 * PS
    time = numpy.arange(0, 10001) * 0.1 * PS
    values = VDD * (1 - numpy.exp(-time / tau))
    expected = tau * math.log(2)
    assert crossing(time, values, 0.6, "rise", 0, time[-1]) == pytest.approx(expected, rel=1e-5)
    falling = VDD * numpy.exp(-time / tau)
    expected = tau * math.log(VDD / 0.24)
    assert crossing(time, falling, 0.24, "fall", 0, time[-1]) == pytest.approx(expected, rel=1e-5)


def test_crossing_in_the_other_direction_is_ignored(time):
    # falls through 0.6 V at 350 ps and rises through it at 1350 ps
    values = pwl(time, [(0, VDD), (200 * PS, VDD), (500 * PS, 0.0), (1200 * PS, 0.0),
                        (1500 * PS, VDD), (2 * NS, VDD)])
    assert crossing(time, values, 0.6, "rise", 0, 2 * NS) == pytest.approx(1350 * PS, rel=1e-9)
    assert crossing(time, values, 0.6, "fall", 0, 2 * NS) == pytest.approx(350 * PS, rel=1e-9)


def test_no_crossing_names_level_direction_and_window(time, rising):
    with pytest.raises(TwinageError) as failure:
        crossing(time, rising, 0.6, "fall", 100 * PS, 1 * NS, name="v(q)")
    message = str(failure.value)
    assert "no crossing" in message
    assert "v(q) fall" in message
    assert "0.6 V" in message
    assert "1e-10 s to 1e-09 s" in message


def test_two_crossings_are_refused(time):
    values = pwl(time, [(0, 0.0), (200 * PS, VDD), (400 * PS, 0.0), (600 * PS, VDD),
                        (2 * NS, VDD)])
    with pytest.raises(TwinageError, match="2 crossings of v.q. rise through 0.6 V"):
        crossing(time, values, 0.6, "rise", 0, 2 * NS, name="v(q)")

    # the window that holds only the second edge finds it
    assert crossing(time, values, 0.6, "rise", 400 * PS, 2 * NS) == pytest.approx(500 * PS)


def test_crossing_at_the_window_end_is_inside(time, rising):
    at = crossing(time, rising, 0.6, "rise", 0, 2 * NS)
    assert crossing(time, rising, 0.6, "rise", 0, at) == at
    with pytest.raises(TwinageError, match="no crossing"):
        crossing(time, rising, 0.6, "rise", 0, numpy.nextafter(at, 0.0))


def test_crossing_at_the_window_start_is_inside(time, rising):
    at = crossing(time, rising, 0.6, "rise", 0, 2 * NS)
    assert crossing(time, rising, 0.6, "rise", at, 2 * NS) == at
    with pytest.raises(TwinageError, match="no crossing"):
        crossing(time, rising, 0.6, "rise", numpy.nextafter(at, 1.0), 2 * NS)


def test_crossing_on_a_sample_at_the_window_end():
    time = numpy.array([0.0, 100.0, 200.0]) * PS
    values = numpy.array([0.0, 0.6, 1.2])
    assert crossing(time, values, 0.6, "rise", 0, 100 * PS) == 100 * PS
    with pytest.raises(TwinageError, match="no crossing"):
        crossing(time, values, 0.6, "rise", 0, numpy.nextafter(100 * PS, 0.0))


def test_a_level_touched_counts_once():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    values = numpy.array([0.0, 0.6, 0.6, 1.2, 1.2])
    assert crossing(time, values, 0.6, "rise", 0, 4 * NS) == pytest.approx(1 * NS)


@pytest.mark.parametrize("start, end, message", [
    (1 * NS, 1 * NS, "not before its end"),
    (1.5 * NS, 1 * NS, "not before its end"),
    (-1 * PS, 1 * NS, "outside its data"),
    (0, 2 * NS + 1 * PS, "outside its data"),
    (0, math.nan, "window end"),
])
def test_bad_windows_are_refused(time, rising, start, end, message):
    with pytest.raises(TwinageError, match=message):
        crossing(time, rising, 0.6, "rise", start, end)


def test_the_window_may_span_the_whole_data(time, rising):
    assert crossing(time, rising, 0.6, "rise", time[0], time[-1]) == pytest.approx(350 * PS)


def test_unequal_lengths_are_refused_in_both_orders(time, rising):
    with pytest.raises(TwinageError, match="time has 2001 points and waveform has 2000"):
        crossing(time, rising[:-1], 0.6, "rise", 0, 1 * NS)
    with pytest.raises(TwinageError, match="time has 2000 points and waveform has 2001"):
        crossing(time[:-1], rising, 0.6, "rise", 0, 1 * NS)


def test_time_that_does_not_increase_is_refused(time, rising):
    repeated = time.copy()
    repeated[10] = repeated[9]
    with pytest.raises(TwinageError, match="does not increase after point 9"):
        crossing(repeated, rising, 0.6, "rise", 0, 1 * NS)
    reversed_step = time.copy()
    reversed_step[10] = repeated[8]
    with pytest.raises(TwinageError, match="does not increase after point 9"):
        crossing(reversed_step, rising, 0.6, "rise", 0, 1 * NS)


def test_non_finite_samples_are_refused(time, rising):
    values = rising.copy()
    values[700] = math.nan
    with pytest.raises(TwinageError, match="v.q. holds a value that is not finite"):
        crossing(time, values, 0.6, "rise", 0, 1 * NS, name="v(q)")
    stamps = time.copy()
    stamps[-1] = math.inf
    with pytest.raises(TwinageError, match="time of v.q. holds a value that is not finite"):
        crossing(stamps, rising, 0.6, "rise", 0, 1 * NS, name="v(q)")
    with pytest.raises(TwinageError, match="level"):
        crossing(time, rising, math.nan, "rise", 0, 1 * NS)


def test_a_bad_direction_is_refused(time, rising):
    with pytest.raises(TwinageError, match="'rise' or 'fall'"):
        crossing(time, rising, 0.6, "up", 0, 1 * NS)


def test_too_few_samples_are_refused():
    with pytest.raises(TwinageError, match="fewer than two"):
        crossing([0.0], [0.0], 0.6, "rise", 0, 1 * NS)


# delay

def test_delay_between_linear_edges(time, rising, falling):
    output = pwl(time, [(0, VDD), (300 * PS, VDD), (700 * PS, 0.0), (2 * NS, 0.0)])
    # input 50% at 350 ps, output 50% at 500 ps
    measured = delay(time, rising, output, VDD, "rise", "fall", 0, 2 * NS)
    assert measured == pytest.approx(150 * PS, rel=1e-9)
    # input 20% at 260 ps, output 80% falling at 380 ps
    measured = delay(time, rising, output, VDD, "rise", "fall", 0, 2 * NS,
                     input_pct=20.0, output_pct=80.0)
    assert measured == pytest.approx(120 * PS, rel=1e-9)


def test_delay_searches_only_its_own_phase(time):
    # The cell powers up with Q rising at 50 ps, the first clock edge at 200 ps writes
    # Q low, and the measured clock edge at 1000 ps raises Q again at 1100 ps.
    clock = pwl(time, [(0, 0.0), (190 * PS, 0.0), (210 * PS, VDD), (600 * PS, VDD),
                       (620 * PS, 0.0), (990 * PS, 0.0), (1010 * PS, VDD), (2 * NS, VDD)])
    q = pwl(time, [(0, 0.0), (40 * PS, 0.0), (60 * PS, VDD), (240 * PS, VDD),
                   (260 * PS, 0.0), (1090 * PS, 0.0), (1110 * PS, VDD), (2 * NS, VDD)])

    measured = delay(time, clock, q, VDD, "rise", "rise", 900 * PS, 2 * NS)
    assert measured == pytest.approx(100 * PS, rel=1e-9)

    # from time zero the earlier edges of both signals are seen and the point fails
    with pytest.raises(TwinageError, match="2 crossings of input rise"):
        delay(time, clock, q, VDD, "rise", "rise", 0, 2 * NS)
    # a window holding only the power-up edge of Q and no clock edge also fails
    with pytest.raises(TwinageError, match="no crossing of input rise"):
        delay(time, clock, q, VDD, "rise", "rise", 0, 150 * PS)


def test_negative_delay_is_refused(time, rising):
    early = pwl(time, [(0, 0.0), (100 * PS, 0.0), (300 * PS, VDD), (2 * NS, VDD)])
    with pytest.raises(TwinageError, match="negative delay"):
        delay(time, rising, early, VDD, "rise", "rise", 0, 2 * NS,
              input_name="v(clk)", output_name="v(q)")


def test_zero_delay_is_the_limit(time, rising):
    assert delay(time, rising, rising, VDD, "rise", "rise", 0, 2 * NS) == 0.0

    # the same edge one attosecond later passes and one attosecond earlier fails
    def shifted(by):
        return pwl(time, [(0, 0.0), (200 * PS + by, 0.0), (500 * PS + by, VDD), (2 * NS, VDD)])

    assert delay(time, rising, shifted(1e-18), VDD, "rise", "rise", 0, 2 * NS) > 0.0
    with pytest.raises(TwinageError, match="negative delay"):
        delay(time, rising, shifted(-1e-18), VDD, "rise", "rise", 0, 2 * NS)


def test_delay_refuses_unequal_lengths_in_both_orders(time, rising, falling):
    with pytest.raises(TwinageError, match="input has 2000"):
        delay(time, rising[:-1], falling, VDD, "rise", "fall", 0, 2 * NS)
    with pytest.raises(TwinageError, match="output has 2000"):
        delay(time, rising, falling[:-1], VDD, "rise", "fall", 0, 2 * NS)


@pytest.mark.parametrize("vdd, pct", [(0.0, 50.0), (-1.2, 50.0), (VDD, 0.0), (VDD, 100.0)])
def test_delay_refuses_bad_supply_or_threshold(time, rising, falling, vdd, pct):
    with pytest.raises(TwinageError):
        delay(time, rising, falling, vdd, "rise", "fall", 0, 2 * NS, input_pct=pct)


# transition

def test_transition_of_linear_edges(time, rising, falling):
    # full swing in 300 ps, so 20% to 80% takes 180 ps
    assert transition(time, rising, VDD, "rise", 0, 2 * NS, 20, 80) == pytest.approx(
        180 * PS, rel=1e-9)
    assert transition(time, falling, VDD, "fall", 0, 2 * NS, 20, 80) == pytest.approx(
        180 * PS, rel=1e-9)
    assert transition(time, rising, VDD, "rise", 0, 2 * NS, 10, 90) == pytest.approx(
        240 * PS, rel=1e-9)


def test_transition_is_divided_by_the_derate(time, rising):
    assert transition(time, rising, VDD, "rise", 0, 2 * NS, 20, 80, derate=0.5) == \
        pytest.approx(360 * PS, rel=1e-9)


def test_transition_of_an_exponential():
    tau = 100 * PS
    time = numpy.arange(0, 10001) * 0.1 * PS
    # 80% at tau ln 5 and 20% at tau ln 1.25, so tau ln 4 apart either way
    rise = VDD * (1 - numpy.exp(-time / tau))
    fall = VDD * numpy.exp(-time / tau)
    expected = tau * math.log(4)
    assert transition(time, rise, VDD, "rise", 0, time[-1], 20, 80) == pytest.approx(
        expected, rel=1e-5)
    assert transition(time, fall, VDD, "fall", 0, time[-1], 20, 80) == pytest.approx(
        expected, rel=1e-5)


def test_transition_with_thresholds_out_of_order_in_time_is_refused():
    # starts between the thresholds, rises past 80%, drops below 20%, rises past 20%
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = numpy.array([0.6, 1.1, 0.1, 0.6])
    with pytest.raises(TwinageError, match="out of order"):
        transition(time, values, VDD, "rise", 0, 3 * NS, 20, 80)


def test_transition_without_the_upper_threshold_fails(time):
    stalled = pwl(time, [(0, 0.0), (200 * PS, 0.0), (500 * PS, 0.9), (2 * NS, 0.9)])
    with pytest.raises(TwinageError, match="no crossing of output rise through 0.96 V"):
        transition(time, stalled, VDD, "rise", 0, 2 * NS, 20, 80)


@pytest.mark.parametrize("lower, upper, derate, message", [
    (80, 20, 1.0, "wrong order"),
    (50, 50, 1.0, "wrong order"),
    (0, 80, 1.0, "outside 0% to 100%"),
    (20, 100, 1.0, "outside 0% to 100%"),
    (20, 80, 0.0, "derate must be positive"),
    (20, 80, -1.0, "derate must be positive"),
])
def test_transition_refuses_bad_thresholds(time, rising, lower, upper, derate, message):
    with pytest.raises(TwinageError, match=message):
        transition(time, rising, VDD, "rise", 0, 2 * NS, lower, upper, derate=derate)


# settled

def settled_wave(level):
    return numpy.array([0.0, 1.0, 2.0]) * NS, numpy.array([0.6, level, level])


def test_settled_at_exactly_one_percent_passes():
    assert settled(*settled_wave(1.188), VDD, "high", 1 * NS) == 1.188
    assert settled(*settled_wave(1.212), VDD, "high", 1 * NS) == 1.212
    assert settled(*settled_wave(0.012), VDD, "low", 2 * NS) == 0.012
    assert settled(*settled_wave(-0.012), VDD, "low", 2 * NS) == -0.012


@pytest.mark.parametrize("level, rail", [
    (numpy.nextafter(1.188, 0.0), "high"),
    (numpy.nextafter(1.212, 2.0), "high"),
    (numpy.nextafter(0.012, 1.0), "low"),
    (numpy.nextafter(-0.012, -1.0), "low"),
])
def test_settled_just_past_one_percent_fails(level, rail):
    with pytest.raises(TwinageError, match=f"not within 0.012 V of the {rail} rail"):
        settled(*settled_wave(level), VDD, rail, 2 * NS, name="v(q)")


def test_settled_interpolates_between_samples():
    time = numpy.array([0.0, 1.0, 2.0]) * NS
    values = numpy.array([0.0, 1.0, 1.2])
    assert settled(time, values, VDD, "high", 1.94 * NS) == pytest.approx(1.188)
    with pytest.raises(TwinageError, match="not within"):
        settled(time, values, VDD, "high", 1.9 * NS)
    with pytest.raises(TwinageError, match="not within"):
        settled(time, values, VDD, "low", 1.0 * NS)


def test_settled_refuses_bad_input():
    time, values = settled_wave(1.2)
    with pytest.raises(TwinageError, match="outside its data"):
        settled(time, values, VDD, "high", 2.1 * NS)
    with pytest.raises(TwinageError, match="'high' or 'low'"):
        settled(time, values, VDD, "middle", 2 * NS)
    with pytest.raises(TwinageError, match="time has 3 points and waveform has 2"):
        settled(time, values[:2], VDD, "high", 1 * NS)
    with pytest.raises(TwinageError, match="time has 2 points and waveform has 3"):
        settled(time[:2], values, VDD, "high", 1 * NS)


# charge

def test_charge_of_a_constant_current():
    time = numpy.array([0.0, 0.5, 1.0]) * NS
    current = numpy.full(3, 1e-3)
    assert charge(time, current, 0.25 * NS, 0.75 * NS) == pytest.approx(0.5e-12, rel=1e-12)


def test_charge_of_a_ramp_with_interpolated_ends():
    # i = 2 mA t / 1 ns, whose integral from 0.1 ns to 0.7 ns is 1 mA (0.49 - 0.01) ns
    time = numpy.array([0.0, 0.4, 1.0]) * NS
    current = numpy.array([0.0, 0.8e-3, 2e-3])
    assert charge(time, current, 0.1 * NS, 0.7 * NS) == pytest.approx(4.8e-13, rel=1e-12)


def test_charge_of_an_exponential():
    tau = 100 * PS
    time = numpy.arange(0, 5001) * 0.1 * PS
    current = -2e-3 * numpy.exp(-time / tau)
    expected = -2e-3 * tau * (1 - math.exp(-5))
    assert charge(time, current, 0, time[-1]) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("start, end, message", [
    (-1 * PS, 0.5 * NS, "outside its data"),
    (0.5 * NS, 1 * NS + 1 * PS, "outside its data"),
    (0.5 * NS, 0.5 * NS, "not before its end"),
    (0.7 * NS, 0.5 * NS, "not before its end"),
])
def test_charge_refuses_bad_windows(start, end, message):
    time = numpy.array([0.0, 0.5, 1.0]) * NS
    with pytest.raises(TwinageError, match=message):
        charge(time, numpy.ones(3), start, end, name="i(vclk)")


# ramp

def test_ramp_at_the_kit_slew():
    # 18.6 ps from 20% to 80% is 60% of the swing, so the full swing takes 31 ps
    corners = ramp(100 * PS, 18.6 * PS, VDD, "rise", 20, 80, 1.0)
    assert corners[0] == (100 * PS, 0.0)
    assert corners[1][0] == pytest.approx(131 * PS, rel=1e-12)
    assert corners[1][1] == VDD

    corners = ramp(100 * PS, 18.6 * PS, VDD, "fall", 20, 80, 1.0)
    assert corners[0] == (100 * PS, VDD)
    assert corners[1] == (pytest.approx(131 * PS, rel=1e-12), 0.0)


def test_ramp_with_a_derate():
    # 18.6 ps times 0.5 over 60% of the swing
    corners = ramp(0.0, 18.6 * PS, VDD, "rise", 20, 80, 0.5)
    assert corners[1][0] == pytest.approx(15.5 * PS, rel=1e-12)


def test_ramp_measures_back_to_its_slew():
    corners = ramp(100 * PS, 18.6 * PS, VDD, "rise", 20, 80, 1.0)
    time = numpy.linspace(0, 300 * PS, 3001)
    values = pwl(time, [(0, 0.0)] + corners + [(300 * PS, VDD)])
    assert transition(time, values, VDD, "rise", 0, 300 * PS, 20, 80) == pytest.approx(
        18.6 * PS, rel=1e-9)


@pytest.mark.parametrize("start, slew, direction, lower, upper, message", [
    (-1 * PS, 18.6 * PS, "rise", 20, 80, "negative"),
    (0.0, 0.0, "rise", 20, 80, "slew must be positive"),
    (0.0, 18.6 * PS, "down", 20, 80, "'rise' or 'fall'"),
    (0.0, 18.6 * PS, "rise", 80, 20, "wrong order"),
])
def test_ramp_refuses_bad_input(start, slew, direction, lower, upper, message):
    with pytest.raises(TwinageError, match=message):
        ramp(start, slew, VDD, direction, lower, upper, 1.0)
