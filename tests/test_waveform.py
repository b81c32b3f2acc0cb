"""Edge measurements on made-up waveforms."""

import math

import numpy as np
import pytest

from bide import waveform
from bide.waveform import Edge, WaveformError

VDD = 3.3
TAU = 100e-12
RAMP = 10e-12
START = 50e-12
STOP = 2e-9


def rc_edge(rising, tau=TAU, stop=STOP):
    """A fast input ramp and an RC output that starts at the ramp's middle."""
    time = np.linspace(0, stop, 200001)
    middle = START + RAMP / 2
    after = np.clip(time - middle, 0, None)
    ramp = np.clip((time - START) / RAMP, 0, 1)
    if rising:
        vin = VDD * (1 - ramp)
        vout = VDD * (1 - np.exp(-after / tau))
    else:
        vin = VDD * ramp
        vout = VDD * np.exp(-after / tau)
    return time, vin, vout


def edge(rising, stop=STOP):
    return Edge(START, RAMP, stop, input_rising=not rising, output_rising=rising)


def measure(time, vin, vout, rising, supply=None, input_current=None, load=0.0, leakage=0.0):
    zeros = np.zeros_like(time)
    return waveform.measure(time, vin, vout, zeros if input_current is None else input_current,
                            zeros if supply is None else supply, edge(rising, time[-1]), VDD, load, leakage)


@pytest.mark.parametrize("rising", [True, False])
def test_rc_delay_and_slew(rising):
    figures = measure(*rc_edge(rising), rising)
    print(f"rising {rising}: delay {figures.delay * 1e12:.3f} ps, slew {figures.slew * 1e12:.3f} ps")
    assert figures.settled
    assert figures.delay == pytest.approx(TAU * math.log(2), rel=1e-4, abs=0)
    assert figures.slew == pytest.approx(TAU * math.log(4), rel=1e-4, abs=0)


# settling

@pytest.mark.parametrize("rising", [True, False])
def test_output_just_inside_the_tolerance_has_settled(rising):
    # 0.99% from the rail after -ln(0.0099) time constants
    stop = START + RAMP / 2 - TAU * math.log(0.0099)
    figures = measure(*rc_edge(rising, stop=stop), rising)
    assert figures.settled


@pytest.mark.parametrize("rising", [True, False])
def test_output_just_past_the_tolerance_has_not_settled(rising):
    stop = START + RAMP / 2 - TAU * math.log(0.0101)
    figures = measure(*rc_edge(rising, stop=stop), rising)
    assert not figures.settled
    assert math.isnan(figures.delay)


def test_settled_compares_with_the_right_rail():
    assert waveform.settled(3.29, True, VDD)
    assert not waveform.settled(3.29, False, VDD)
    assert waveform.settled(0.01, False, VDD)
    assert not waveform.settled(0.01, True, VDD)


# crossings

def test_last_crossing_is_taken_after_a_glitch():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    trace = np.array([0.0, 2.0, 0.0, 0.0, 2.0, 2.0])
    assert waveform.last_crossing(time, trace, 1.0, True, 0.0, 5.0) == pytest.approx(3.5)
    assert waveform.last_crossing(time, trace, 1.0, False, 0.0, 5.0) == pytest.approx(1.5)


def test_no_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(WaveformError, match="no rising crossing"):
        waveform.last_crossing(time, np.zeros(11), 1.0, True, 0, 1)


def test_output_that_never_moves_fails():
    time = np.linspace(0, STOP, 1001)
    flat = np.zeros_like(time)
    with pytest.raises(WaveformError):
        measure(time, flat, flat, False)


# charge and energy

def test_integral_of_a_line():
    time = np.linspace(0, 2, 5)
    assert waveform.integral(time, time, 0.25, 1.75) == pytest.approx((1.75 ** 2 - 0.25 ** 2) / 2)


def test_integral_outside_the_waveform_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(WaveformError):
        waveform.integral(time, time, 0.5, 1.5)


@pytest.mark.parametrize("rising", [True, False])
def test_energy_takes_the_load_off_a_rising_output_only(rising):
    time, vin, vout = rc_edge(rising)
    # 10 fC drawn from VDD over the window, and a load of 1 fF
    supply = np.full_like(time, -10e-15 / (time[-1] - START))
    figures = measure(time, vin, vout, rising, supply=supply, load=1e-15, leakage=1e-9)
    expected = VDD * 10e-15 - (1e-15 * VDD ** 2 if rising else 0.0) - 1e-9 * (time[-1] - START)
    print(f"rising {rising}: energy {figures.energy * 1e15:.4f} fJ")
    assert figures.energy == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_input_charge_is_positive_for_either_input_edge(rising):
    time, vin, vout = rc_edge(rising)
    # a source that delivers charge reads negative
    sign = -1.0 if not rising else 1.0
    current = np.where((time > START) & (time < START + RAMP), sign * 6e-15 * VDD / RAMP, 0.0)
    figures = measure(time, vin, vout, rising, input_current=current)
    assert figures.input_charge == pytest.approx(6e-15 * VDD, rel=1e-3, abs=0)


# garbled waveforms

@pytest.mark.parametrize("case", ["nan", "time_back", "short_trace", "one_point"])
def test_garbled_waveform_fails(case):
    time, vin, vout = rc_edge(True)
    if case == "nan":
        vout = vout.copy()
        vout[500] = np.nan
    elif case == "time_back":
        time = time.copy()
        time[500] = time[499]
    elif case == "short_trace":
        vout = vout[:-1]
    else:
        time, vin, vout = time[:1], vin[:1], vout[:1]
    with pytest.raises(WaveformError):
        measure(time, vin, vout, True)


def test_value_before_or_after_the_waveform_fails():
    time = np.array([0.0, 1.0])
    trace = np.array([0.0, 2.0])
    assert waveform.value_at(time, trace, 0.0) == 0.0 and waveform.value_at(time, trace, 1.0) == 2.0
    for when in (-0.01, 1.01):
        with pytest.raises(WaveformError, match="outside the waveform"):
            waveform.value_at(time, trace, when)


def test_integral_from_the_first_point():
    time = np.linspace(0, 2, 5)
    assert waveform.integral(time, time, 0.0, 2.0) == pytest.approx(2.0, abs=0)


def test_zero_slew_fails():
    # an output so steep that every threshold lands on one time point
    time = np.array([0.0, 1e-9, 1.5e-9, 2e-9])
    vout = np.array([0.0, 0.0, VDD * 1e20, VDD])
    zeros = np.zeros_like(time)
    with pytest.raises(WaveformError, match="slew of 0 s is not positive"):
        waveform.measure(time, zeros, vout, zeros, zeros, Edge(0.0, 1e-10, 2e-9, False, True), VDD, 0.0, 0.0)


# disable edges: the current of a held output dies away

def turn_off_case(final_share, before=1e-4, level=0.1):
    """A current falling linearly from before to final_share of it over 1 ns, after an edge at 0.1 ns."""
    time = np.linspace(0, 2e-9, 2001)
    share = np.clip(1 - (time - 0.1e-9) / 1e-9, final_share, 1)
    current = -before * share
    flat = np.zeros_like(time)
    timed = Edge(0.1e-9, 0.2e-9, 1.9e-9, False, True)
    return waveform.turn_off(time, flat, current, flat, flat, timed, 3.3, level)


def test_turn_off_delay_runs_from_the_input_middle():
    found = turn_off_case(0.0)
    print(found)
    # the current reaches a tenth 0.9 ns after the edge starts, and the input's middle is 0.1 ns in
    assert found.delay == pytest.approx(0.8e-9, rel=1e-3, abs=0)
    assert found.slew == found.delay and found.settled


def test_current_just_below_the_level_has_settled():
    assert turn_off_case(0.0999).settled


def test_current_just_above_the_level_has_not_settled():
    assert not turn_off_case(0.1001).settled


def test_held_output_that_draws_nothing_fails():
    with pytest.raises(WaveformError, match="no driver was on"):
        turn_off_case(0.0, before=0.0)


def test_garbled_disable_waveform_fails():
    time = np.linspace(0, 2e-9, 11)
    current = np.full_like(time, np.nan)
    with pytest.raises(WaveformError):
        waveform.turn_off(time, time * 0, current, time * 0, time * 0, Edge(0.1e-9, 0.2e-9, 1.9e-9, False, True),
                          3.3, 0.1)
