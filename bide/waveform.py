"""Delay, slew, charge and energy from a simulated edge."""

from dataclasses import dataclass

import numpy as np

# Thresholds as shares of the supply, as in the kit's Liberty
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# An output has settled once it lies this close to its rail, as a share of the supply
SETTLE_TOLERANCE = 0.01


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One input ramp and the window in which its output is measured."""
    start: float
    ramp: float
    stop: float
    input_rising: bool
    output_rising: bool

    @property
    def input_middle(self):
        return self.start + DELAY_LEVEL * self.ramp


@dataclass(frozen=True)
class EdgeFigures:
    delay: float
    slew: float
    energy: float
    input_charge: float
    settled: bool
    final: float


def _check(time, *traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise WaveformError("a waveform needs at least two time points")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    arrays = []
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise WaveformError("a trace and its time axis differ in length")
        if not np.all(np.isfinite(trace)):
            raise WaveformError("a trace holds a value that is not a number")
        arrays.append(trace)
    return time, arrays


def value_at(time, trace, when):
    time, (trace,) = _check(time, trace)
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, trace))


def last_crossing(time, trace, level, rising, start, stop):
    """Time of the last crossing of level in the given direction between start and stop."""
    time, (trace,) = _check(time, trace)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], trace[inside]
    if len(t) < 2:
        raise WaveformError("the window holds fewer than two points")
    below = v < level
    if rising:
        steps = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        steps = np.nonzero(~below[:-1] & below[1:])[0]
    if len(steps) == 0:
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    k = steps[-1]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def integral(time, trace, start, stop):
    """Trapezoidal integral of a trace between start and stop."""
    time, (trace,) = _check(time, trace)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"cannot integrate from {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, trace)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def settled(final, rising, vdd, tolerance=SETTLE_TOLERANCE):
    rail = vdd if rising else 0.0
    return abs(final - rail) <= tolerance * vdd


def measure(time, input_trace, output_trace, input_current, supply_current, edge, vdd, load, leakage):
    """Figures of one edge.

    supply_current and input_current are the currents into the positive terminal
    of the VDD and input sources, so a source that delivers charge reads negative.
    leakage is the static power from VDD after the edge, in W.
    """
    time, (input_trace, output_trace, input_current, supply_current) = _check(
        time, input_trace, output_trace, input_current, supply_current)
    final = value_at(time, output_trace, edge.stop)
    if not settled(final, edge.output_rising, vdd):
        return EdgeFigures(float("nan"), float("nan"), float("nan"), float("nan"), False, final)

    # delay and slew
    output_middle = last_crossing(time, output_trace, DELAY_LEVEL * vdd, edge.output_rising, edge.start, edge.stop)
    low = last_crossing(time, output_trace, SLEW_LOW * vdd, edge.output_rising, edge.start, edge.stop)
    high = last_crossing(time, output_trace, SLEW_HIGH * vdd, edge.output_rising, edge.start, edge.stop)
    slew = high - low if edge.output_rising else low - high
    if slew <= 0:
        raise WaveformError(f"output slew of {slew:.4g} s is not positive")

    # supply energy less the load's share and leakage
    energy = -vdd * integral(time, supply_current, edge.start, edge.stop)
    if edge.output_rising:
        energy -= load * vdd ** 2
    energy -= leakage * (edge.stop - edge.start)

    charge = -integral(time, input_current, edge.start, edge.stop)
    if not edge.input_rising:
        charge = -charge
    return EdgeFigures(output_middle - edge.input_middle, slew, energy, charge, True, final)


def turn_off(time, input_trace, output_current, input_current, supply_current, edge, vdd, level):
    """Figures of a disable edge: the output is held by a source while its driver turns off.

    The delay runs from the input's middle to the last time the output current
    falls through level times its value at the edge's start. The edge has settled
    once the current at the end of the window lies below that share.
    """
    time, (input_trace, output_current, input_current, supply_current) = _check(
        time, input_trace, output_current, input_current, supply_current)
    before = abs(value_at(time, output_current, edge.start))
    if before == 0:
        raise WaveformError("the output draws no current before the edge, so no driver was on")
    final = abs(value_at(time, output_current, edge.stop))
    if final > level * before:
        return EdgeFigures(float("nan"), float("nan"), float("nan"), float("nan"), False, final)
    off = last_crossing(time, np.abs(output_current), level * before, False, edge.start, edge.stop)
    delay = off - edge.input_middle
    charge = -integral(time, input_current, edge.start, edge.stop)
    if not edge.input_rising:
        charge = -charge
    return EdgeFigures(delay, delay, float("nan"), charge, True, final)
