"""Checks of the held bench's divider-driven fb input: edge times, group delay and placement."""

import re

import numpy as np
import pytest

from waveforms import NS, PS, ragged_time

import pump
from pump import MeasurementError


def ramps(t, rises, rise_time, fall_time=30 * PS, width=2 * NS, high=1.2):
    """Linear 0 to HIGH edges, 0 to 100 % in RISE_TIME, each held for WIDTH."""
    points, values = [], []
    for rise in rises:
        points += [rise, rise + rise_time, rise + width, rise + width + fall_time]
        values += [0.0, high, high, 0.0]
    return np.interp(t, points, values, left=0.0, right=0.0)


# edge time

def test_rise_time_of_a_linear_ramp():
    t = ragged_time(12 * NS, 1 * PS)
    v = ramps(t, [1 * NS, 5 * NS], 100 * PS)
    times = pump.rise_times(t, v, 0.12, 1.08)
    assert times == pytest.approx([80 * PS, 80 * PS], abs=1 * PS)


@pytest.mark.parametrize("first, second", [(50 * PS, 110 * PS), (110 * PS, 50 * PS)])
def test_rise_times_keep_each_edge(first, second):
    t = ragged_time(12 * NS, 1 * PS)
    v = np.where(t < 3 * NS, ramps(t, [1 * NS], first), ramps(t, [5 * NS], second))
    times = pump.rise_times(t, v, 0.12, 1.08)
    assert times == pytest.approx([0.8 * first, 0.8 * second], abs=1 * PS)


def test_rise_times_ignore_the_falling_edge():
    t = ragged_time(12 * NS, 1 * PS)
    v = ramps(t, [1 * NS], 30 * PS, fall_time=200 * PS)
    assert pump.rise_times(t, v, 0.12, 1.08) == pytest.approx([24 * PS], abs=1 * PS)


def test_rise_times_after_a_time():
    t = ragged_time(12 * NS, 1 * PS)
    v = np.where(t < 3 * NS, ramps(t, [1 * NS], 200 * PS), ramps(t, [5 * NS], 50 * PS))
    assert pump.rise_times(t, v, 0.12, 1.08, after=3 * NS) == pytest.approx([40 * PS], abs=1 * PS)


def test_rise_times_without_a_whole_edge_fail():
    t = ragged_time(4 * NS, 1 * PS)
    half = ramps(t, [1 * NS], 100 * PS, high=0.6)
    with pytest.raises(MeasurementError):
        pump.rise_times(t, half, 0.12, 1.08)
    with pytest.raises(MeasurementError):
        pump.rise_times(t, ramps(t, [1 * NS], 100 * PS), 1.08, 0.12)
    with pytest.raises(MeasurementError):
        pump.rise_times(t, np.full(t.size, np.nan), 0.12, 1.08)


# delay after each clock group

def test_group_delay():
    groups = [6 * NS, 10 * NS, 14 * NS]
    edges = [g + 1.176 * NS for g in groups]
    assert pump.group_delay(edges, groups) == pytest.approx(1.176 * NS, abs=0.01 * PS)


def test_group_delay_late_in_the_group():
    groups = [6 * NS, 10 * NS]
    edges = [2.5 * NS] + [g + 3.9 * NS for g in groups]
    assert pump.group_delay(edges, groups) == pytest.approx(3.9 * NS, abs=0.01 * PS)


@pytest.mark.parametrize("edges", [[7 * NS, 7.5 * NS, 11 * NS], [7 * NS], [7 * NS, 11.002 * NS]])
def test_group_delay_with_a_missing_extra_or_moving_edge_fails(edges):
    with pytest.raises(MeasurementError):
        pump.group_delay(edges, [6 * NS, 10 * NS])


# placement of every fb edge

def test_placement_accepts_small_misses_and_any_first_cycle():
    plan = [0.0, 0.0, 12 * PS, -80 * PS]
    pump.check_placement([9 * PS, -2.5 * PS, 13 * PS, -81.5 * PS], plan)


@pytest.mark.parametrize("errors", [[0.0, 0.0, 12 * PS, -76 * PS], [0.0, 0.0, -12 * PS, -80 * PS],
                                    [0.0, 0.0, 12 * PS], [0.0, -3.5 * PS, 12 * PS, -80 * PS]])
def test_placement_misses_fail(errors):
    with pytest.raises(MeasurementError):
        pump.check_placement(errors, [0.0, 0.0, 12 * PS, -80 * PS])


# the clock that the bench writes

def clock_rises(lines):
    """Middle of every rising ramp of the clock source."""
    source = next(line for line in lines if line.startswith("Vclock"))
    body = re.search(r"pwl\((.*)\)", source).group(1).replace("{vdd}", "1")
    numbers = np.array([float(x) for x in body.split()])
    times, levels = numbers[0::2], numbers[1::2]
    rising = np.nonzero((levels[:-1] == 0) & (levels[1:] == 1))[0]
    return (times[rising] + times[rising + 1]) / 2


def test_clock_groups_lead_each_fb_time_by_the_delay():
    fbs = [6 * NS, 10 * NS + 12 * PS, 14 * NS - 80 * PS]
    rises = clock_rises(pump.divider_lines(fbs, 1.2 * NS))
    expected = [fb - 1.2 * NS + j * NS for fb in fbs for j in range(4)]
    assert rises == pytest.approx(expected, abs=0.01 * PS)
    assert any(line.startswith("Xtspc4 c500m fb ") for line in pump.divider_lines(fbs, 1.2 * NS))
