# Each measurement looks only inside its own window, so an edge of an earlier phase,
# such as the power-up state settling, is never taken for the edge being measured.

import math

import numpy

from . import TwinageError

DIRECTIONS = ("rise", "fall")
RAILS = ("high", "low")


class MeasureError(TwinageError):
    pass


def crossing(time, values, level, direction, start, end, *, name="waveform"):
    time, values = _waveform(time, values, name)
    _finite(level, "level", name)
    _direction(direction, name)
    _window(time, start, end, name)

    # every crossing of the whole waveform, then those inside the window
    before, after = values[:-1], values[1:]
    if direction == "rise":
        segments = numpy.flatnonzero((before < level) & (after >= level))
    else:
        segments = numpy.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[segments]) / (after[segments] - before[segments])
    times = time[segments] + fraction * (time[segments + 1] - time[segments])
    inside = times[(times >= start) & (times <= end)]

    described = (f"{name} {direction} through {level:.6g} V in the window "
                 f"{start:.6g} s to {end:.6g} s")
    if inside.size == 0:
        raise MeasureError(f"no crossing of {described}")
    if inside.size > 1:
        listed = ", ".join(f"{moment:.6g} s" for moment in inside)
        raise MeasureError(f"{inside.size} crossings of {described} ({listed})")
    return float(inside[0])


def delay(time, input, output, vdd, input_direction, output_direction, start, end,
          input_pct=50.0, output_pct=50.0, *, input_name="input", output_name="output"):
    _supply(vdd)
    input_level = vdd * _percentage(input_pct, "input_pct") / 100.0
    output_level = vdd * _percentage(output_pct, "output_pct") / 100.0
    launched = crossing(time, input, input_level, input_direction, start, end,
                        name=input_name)
    arrived = crossing(time, output, output_level, output_direction, start, end,
                       name=output_name)
    result = arrived - launched
    if result < 0.0:
        raise MeasureError(f"negative delay {result:.6g} s from {input_name} {input_direction} "
                           f"at {launched:.6g} s to {output_name} {output_direction} "
                           f"at {arrived:.6g} s")
    return result


def transition(time, output, vdd, direction, start, end, lower_pct, upper_pct, derate=1.0,
               *, name="output"):
    _supply(vdd)
    lower_pct = _percentage(lower_pct, "lower_pct")
    upper_pct = _percentage(upper_pct, "upper_pct")
    if lower_pct >= upper_pct:
        raise MeasureError(f"slew thresholds {lower_pct}% and {upper_pct}% are in the "
                           f"wrong order")
    _positive(derate, "slew derate")

    lower = crossing(time, output, vdd * lower_pct / 100.0, direction, start, end, name=name)
    upper = crossing(time, output, vdd * upper_pct / 100.0, direction, start, end, name=name)
    first, last = (lower, upper) if direction == "rise" else (upper, lower)
    if last < first:
        raise MeasureError(f"{name} {direction} crosses {lower_pct}% and {upper_pct}% of "
                           f"{vdd} V out of order ({first:.6g} s then {last:.6g} s)")
    return (last - first) / derate


def settled(time, values, vdd, rail, at, tolerance=0.01, *, name="waveform"):
    time, values = _waveform(time, values, name)
    _supply(vdd)
    if rail not in RAILS:
        raise MeasureError(f"rail of {name} must be 'high' or 'low', not {rail!r}")
    _finite(at, "settling time", name)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"settling time {at:.6g} s of {name} lies outside its data "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    _positive(tolerance, "settling tolerance")

    value = float(numpy.interp(at, time, values))
    target = vdd if rail == "high" else 0.0
    margin = tolerance * vdd
    if not target - margin <= value <= target + margin:
        raise MeasureError(f"{name} is {value:.6g} V at {at:.6g} s, not within "
                           f"{margin:.6g} V of the {rail} rail ({target:.6g} V)")
    return value


def charge(time, current, start, end, *, name="current"):
    time, current = _waveform(time, current, name)
    _window(time, start, end, name)

    inner = (time > start) & (time < end)
    edges = numpy.interp([start, end], time, current)
    window_time = numpy.concatenate(([start], time[inner], [end]))
    window_current = numpy.concatenate(([edges[0]], current[inner], [edges[1]]))
    steps = numpy.diff(window_time)
    return float(numpy.sum(steps * (window_current[:-1] + window_current[1:]) / 2.0))


def ramp(start, slew, vdd, direction, lower_pct, upper_pct, derate):
    _finite(start, "ramp start", "ramp")
    if start < 0.0:
        raise MeasureError(f"ramp start {start:.6g} s is negative")
    _positive(slew, "ramp slew")
    _supply(vdd)
    _direction(direction, "ramp")
    lower_pct = _percentage(lower_pct, "lower_pct")
    upper_pct = _percentage(upper_pct, "upper_pct")
    if lower_pct >= upper_pct:
        raise MeasureError(f"slew thresholds {lower_pct}% and {upper_pct}% are in the "
                           f"wrong order")
    _positive(derate, "slew derate")

    swing = slew * derate * 100.0 / (upper_pct - lower_pct)
    first, last = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    return [(start, first), (start + swing, last)]


def _waveform(time, values, name):
    time = numpy.asarray(time, dtype=numpy.float64)
    values = numpy.asarray(values, dtype=numpy.float64)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"time and {name} must be one-dimensional")
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} points and {name} has {values.size}")
    if time.size < 2:
        raise MeasureError(f"{name} has {time.size} points, fewer than two")
    if not numpy.all(numpy.isfinite(time)):
        raise MeasureError(f"time of {name} holds a value that is not finite")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    steps = numpy.diff(time)
    if numpy.any(steps <= 0.0):
        where = int(numpy.flatnonzero(steps <= 0.0)[0])
        raise MeasureError(f"time of {name} does not increase after point {where} "
                           f"({time[where]:.6g} s)")
    return time, values


def _window(time, start, end, name):
    _finite(start, "window start", name)
    _finite(end, "window end", name)
    if start >= end:
        raise MeasureError(f"window of {name} starts at {start:.6g} s, "
                           f"not before its end at {end:.6g} s")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:.6g} s to {end:.6g} s of {name} lies outside "
                           f"its data ({time[0]:.6g} s to {time[-1]:.6g} s)")


def _finite(value, what, name):
    if not isinstance(value, (int, float, numpy.floating, numpy.integer)) or \
            isinstance(value, bool) or not math.isfinite(value):
        raise MeasureError(f"{what} of {name} must be a finite number, not {value!r}")


def _positive(value, what):
    _finite(value, what, "the measurement")
    if value <= 0.0:
        raise MeasureError(f"{what} must be positive, not {value!r}")


def _supply(vdd):
    _positive(vdd, "supply vdd")


def _percentage(value, what):
    _finite(value, what, "the measurement")
    if not 0.0 < value < 100.0:
        raise MeasureError(f"{what} of {value}% lies outside 0% to 100%")
    return float(value)


def _direction(direction, name):
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction of {name} must be 'rise' or 'fall', not {direction!r}")
