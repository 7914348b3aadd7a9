"""Checks of the held bench's reference path: the receiver's delay, its power and where fb is placed."""

import numpy as np
import pytest

from waveforms import NS, PS, ragged_time

import pump
from pump import MeasurementError

UA = 1e-6
UW = 1e-6


# fb placed on the reference's time at the detector

def test_fb_times_follow_the_reference_at_the_detector():
    plan = [0.0, 12 * PS, -80 * PS]
    times = pump.fb_times(plan, 154 * PS)
    expected = [pump.ref_time(k) + 154 * PS + error for k, error in enumerate(plan)]
    assert times == pytest.approx(expected, abs=0.001 * PS)


def test_fb_times_keep_the_sign_of_the_error():
    late, early = pump.fb_times([30 * PS, -30 * PS], 200 * PS)
    assert late - pump.ref_time(0) == pytest.approx(230 * PS, abs=0.001 * PS)
    assert early - pump.ref_time(1) == pytest.approx(170 * PS, abs=0.001 * PS)


def test_receiver_sits_between_the_source_and_the_detector_pin():
    lines = pump.receiver_lines([6 * NS, 10 * NS])
    assert any(line.startswith("Rref ref_src ref_in ") for line in lines)
    assert "Xreceiver ref_in ref clk VDD 0 ref_receiver" in lines
    assert any(line.startswith("Xclock1 clk ") for line in lines)
    assert not any(line.startswith("Xclock") and " ref " in line for line in lines)


# receiver delay, the same on every edge

def test_receiver_delay_on_every_edge():
    sources = [6 * NS, 10 * NS, 14 * NS, 18 * NS]
    assert pump.group_delay([s + 153.6 * PS for s in sources], sources) == pytest.approx(153.6 * PS, abs=0.01 * PS)


def test_delay_alternating_between_edges_fails():
    # a clock stage loading the ref path alternates its delay by some picoseconds between cycles
    sources = [6 * NS, 10 * NS, 14 * NS, 18 * NS]
    edges = [s + (156.3 if k % 2 else 163.0) * PS for k, s in enumerate(sources)]
    with pytest.raises(MeasurementError):
        pump.group_delay(edges, sources)


# supply power

def pulses(t, period, width, current):
    return np.where((t % period) < width, current, 0.0)


def test_supply_power_of_a_pulse_train():
    t = ragged_time(16 * NS, 2 * PS)
    current = pulses(t, 4 * NS, 1 * NS, -100 * UA)
    power = pump.supply_power(t, current, 1.2, 2 * NS, 14 * NS)
    assert power == pytest.approx(30 * UW, rel=0.02)


@pytest.mark.parametrize("vdd, expected", [(1.14, 57 * UW), (1.26, 63 * UW)])
def test_supply_power_scales_with_the_supply(vdd, expected):
    t = ragged_time(16 * NS, 2 * PS)
    current = pulses(t, 4 * NS, 2 * NS, -100 * UA)
    assert pump.supply_power(t, current, vdd, 2 * NS, 14 * NS) == pytest.approx(expected, rel=0.02)


def test_supply_power_with_the_current_the_wrong_way_fails():
    t = ragged_time(16 * NS, 2 * PS)
    with pytest.raises(MeasurementError):
        pump.supply_power(t, pulses(t, 4 * NS, 1 * NS, 100 * UA), 1.2, 2 * NS, 14 * NS)


@pytest.mark.parametrize("case", ["nan", "short", "outside"])
def test_supply_power_bad_input_fails(case):
    t = ragged_time(16 * NS, 2 * PS)
    current = pulses(t, 4 * NS, 1 * NS, -100 * UA)
    start, stop = 2 * NS, 14 * NS
    if case == "nan":
        current[len(current) // 2] = np.nan
    elif case == "short":
        current = current[:-5]
    else:
        stop = 20 * NS
    with pytest.raises(MeasurementError):
        pump.supply_power(t, current, 1.2, start, stop)


# start state of the held run

def start_waves(**first):
    waves = {"up": [0.0, 0.0], "dn": [0.0, 0.0], "ref": [0.0, 0.0], "fb": [0.0, 0.0], "dummy": [0.6, 0.6]}
    for name, value in first.items():
        waves[name] = [value, value]
    return {name: np.array(values) for name, values in waves.items()}


def test_idle_start_passes():
    pump.check_start(start_waves(), 0.6, 1.2)


@pytest.mark.parametrize("node, value", [("ref", 1.2), ("fb", 1.2), ("up", 0.54), ("dummy", 0.65)])
def test_a_start_away_from_idle_fails(node, value):
    with pytest.raises(pump.ngspice.SimulationError):
        pump.check_start(start_waves(**{node: value}), 0.6, 1.2)


# the run covers the last cycle's charge window

@pytest.mark.parametrize("delay", [0.0, 116.6 * PS, 154.5 * PS, 213.0 * PS])
def test_run_covers_the_last_window(delay):
    cycles = 49
    stop = float(f"{pump.run_stop(cycles, delay):.6e}")
    last = pump.ref_time(cycles - 1) + delay
    t = np.linspace(0, stop, 20001)
    pump.window_charge(t, np.ones(t.size), last - pump.PERIOD / 2, last + pump.PERIOD / 2)


def test_a_run_that_stops_at_the_window_end_fails():
    # the stop that lost two runs: half a period after the last edge, rounded to six digits
    last = pump.ref_time(48) + 154.5317 * PS
    stop = float(f"{last + pump.PERIOD / 2:.6e}")
    t = np.linspace(0, stop, 20001)
    with pytest.raises(MeasurementError):
        pump.window_charge(t, np.ones(t.size), last - pump.PERIOD / 2, last + pump.PERIOD / 2)
