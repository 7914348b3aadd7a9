"""Checks of the bench measurements on waveforms with known answers."""

import math
import numpy as np
import pytest

from waveforms import NS, PS, ragged_time, sine

import measure
from measure import MeasurementError


# Waveform builders

def pulses(t, rises, high_time, edge=20 * PS, low=0.0, high=1.2):
    """Trapezoid clock with linear edges centred on the given rising times."""
    points, values = [], []
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + high_time - edge / 2, rise + high_time + edge / 2]
        values += [low, high, high, low]
    return np.interp(t, points, values, left=low, right=low)


# crossings

def test_crossings_rise_fall_and_both():
    freq, level = 1 * NS ** -1, 0.3
    t = ragged_time(5 * NS, 10 * PS)
    v = sine(t, freq)
    lift = math.asin(level) / (2 * np.pi)

    rise = measure.crossings(t, v, level, "rise")
    fall = measure.crossings(t, v, level, "fall")
    both = measure.crossings(t, v, level, "both")

    np.testing.assert_allclose(rise, (np.arange(5) + lift) / freq, atol=0.05 * PS)
    np.testing.assert_allclose(fall, (np.arange(5) + 0.5 - lift) / freq, atol=0.05 * PS)
    np.testing.assert_allclose(both, np.sort(np.concatenate((rise, fall))))


def test_crossings_default_is_rising_zero():
    t = ragged_time(3 * NS, 10 * PS)
    v = sine(t, 1e9, phase=np.pi / 2)
    np.testing.assert_allclose(measure.crossings(t, v), [0.75 * NS, 1.75 * NS, 2.75 * NS], atol=0.05 * PS)


def test_crossings_exact_edges_of_pulses():
    t = ragged_time(2 * NS, 4 * PS)
    rises = [0.3 * NS, 1.1 * NS]
    v = pulses(t, rises, 0.2 * NS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.6, "rise"), rises, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.6, "fall"), [0.5 * NS, 1.3 * NS], atol=1e-3 * PS)


@pytest.mark.parametrize("edge", ["rising", "Rise", "", None, 1])
def test_crossings_bad_edge_name(edge):
    t = ragged_time(2 * NS, 10 * PS)
    with pytest.raises(ValueError):
        measure.crossings(t, sine(t, 1e9), 0.0, edge)


def test_crossings_none_found():
    t = ragged_time(2 * NS, 10 * PS)
    with pytest.raises(MeasurementError):
        measure.crossings(t, sine(t, 1e9), level=2.0)


# frequency

def test_frequency_ragged_steps():
    t = ragged_time(4 * NS, 5 * PS)
    assert measure.frequency(t, sine(t, 8e9, amp=0.4, offset=0.6), level=0.6) == pytest.approx(8e9, rel=1e-4)
    t = ragged_time(4 * NS, 1 * PS)
    assert measure.frequency(t, sine(t, 8e9, amp=0.4, offset=0.6), level=0.6) == pytest.approx(8e9, rel=1e-6)


def test_frequency_after_start():
    t = ragged_time(10 * NS, 1 * PS)
    v = np.where(t < 5 * NS, sine(t, 4e9), sine(t, 8e9))
    assert measure.frequency(t, v, start=5.2 * NS) == pytest.approx(8e9, rel=1e-6)
    assert measure.frequency(t, v, start=0.1 * NS) == pytest.approx(58 / (9.625 * NS), rel=1e-5)


def test_frequency_needs_two_rising_crossings():
    t = ragged_time(1.2 * NS, 5 * PS)
    with pytest.raises(MeasurementError):
        measure.frequency(t, sine(t, 1e9))
    with pytest.raises(MeasurementError):
        measure.frequency(t, sine(t, 8e9), start=t[-1] + 1 * PS)


# amplitude

def test_amplitude_differential_and_single():
    t = ragged_time(2 * NS, 3 * PS)
    vp = sine(t, 8e9, amp=0.25, offset=0.6)
    vn = sine(t, 8e9, amp=-0.25, offset=0.6)
    assert measure.amplitude(t, vp, vn) == pytest.approx(0.5, rel=2e-3)
    assert measure.amplitude(t, vp) == pytest.approx(0.25, rel=2e-3)
    assert measure.amplitude(t, vp, vp) == 0.0


def test_amplitude_after_start():
    t = ragged_time(4 * NS, 3 * PS)
    vp = sine(t, 8e9, amp=np.where(t < 2 * NS, 0.5, 0.1))
    assert measure.amplitude(t, vp, start=2 * NS) == pytest.approx(0.1, rel=2e-3)
    assert measure.amplitude(t, vp) == pytest.approx(0.5, rel=2e-3)


# phase error

REF_PERIOD = 10 * NS


def ref_and_fb(lags, period=REF_PERIOD, step=20 * PS, settle=1.0):
    """Reference clock and a feedback clock lagging each reference edge by the given times."""
    count = len(lags)
    rises = period * (settle + np.arange(count))
    t = ragged_time(period * (count + settle + 0.2), step, seed=count)
    ref = pulses(t, rises, period / 2, edge=100 * PS)
    fb = pulses(t, rises + np.asarray(lags), period / 2, edge=100 * PS)
    return t, ref, fb


@pytest.mark.parametrize("lag", [50 * PS, -50 * PS])
def test_phase_error_sign(lag):
    t, ref, fb = ref_and_fb([lag] * 6)
    np.testing.assert_allclose(measure.phase_error(t, ref, fb, 0.6), [lag] * 6, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.phase_error(t, fb, ref, 0.6), [-lag] * 6, atol=1e-3 * PS)


def test_phase_error_drops_edge_matched_off_the_trace():
    rises = REF_PERIOD * np.arange(1, 5)
    t = ragged_time(4 * REF_PERIOD + 0.2 * NS, 20 * PS)
    ref = pulses(t, rises, REF_PERIOD / 2, edge=100 * PS)
    fb = pulses(t, rises + 0.5 * NS, REF_PERIOD / 2, edge=100 * PS)
    np.testing.assert_allclose(measure.phase_error(t, ref, fb, 0.6), [0.5 * NS] * 3, atol=1e-3 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_phase_error_either_sign(sign):
    lags = [5 * PS, -4 * PS, 3 * PS, sign * 30 * PS, -2 * PS, 1 * PS, 2 * PS, -3 * PS, 4 * PS, -1 * PS, 2 * PS]
    t, ref, fb = ref_and_fb(lags)
    assert measure.worst_phase_error(t, ref, fb, 0.6) == pytest.approx(30 * PS, abs=1e-3 * PS)
    assert measure.worst_phase_error(t, fb, ref, 0.6) == pytest.approx(30 * PS, abs=1e-3 * PS)


def test_worst_phase_error_only_last_cycles():
    lags = [-80 * PS, 90 * PS] + [6 * PS, -7 * PS, 5 * PS] * 2
    t, ref, fb = ref_and_fb(lags)
    assert measure.worst_phase_error(t, ref, fb, 0.6, last=6) == pytest.approx(7 * PS, abs=1e-3 * PS)
    assert measure.worst_phase_error(t, ref, fb, 0.6, last=7) == pytest.approx(90 * PS, abs=1e-3 * PS)
    assert measure.worst_phase_error(t, ref, fb, 0.6, last=8) == pytest.approx(90 * PS, abs=1e-3 * PS)
    with pytest.raises(MeasurementError):
        measure.worst_phase_error(t, ref, fb, 0.6, last=9)


@pytest.mark.parametrize("last", [0, -1, 2.5, True, "10"])
def test_worst_phase_error_bad_count(last):
    t, ref, fb = ref_and_fb([1 * PS] * 4)
    with pytest.raises(MeasurementError):
        measure.worst_phase_error(t, ref, fb, 0.6, last=last)


def test_phase_error_without_feedback():
    t, ref, _ = ref_and_fb([0.0] * 3)
    with pytest.raises(MeasurementError):
        measure.phase_error(t, ref, np.zeros_like(t), 0.6)


# cycles per reference

@pytest.mark.parametrize("osc_freq, expected", [(8e9, 64.0), (8.05e9, 64.4)])
def test_cycles_per_ref(osc_freq, expected):
    t = ragged_time(12 * 8 * NS, 6 * PS)
    osc = sine(t, osc_freq, amp=0.3, offset=0.6, phase=0.7)
    ref = pulses(t, 8 * NS * np.arange(1, 12), 4 * NS, edge=50 * PS)
    assert measure.cycles_per_ref(t, osc, ref, 0.6, 0.6, last=10) == pytest.approx(expected, rel=1e-6)


def test_cycles_per_ref_window_not_covered():
    t = ragged_time(12 * 8 * NS, 6 * PS)
    osc = np.where(t > 40 * NS, sine(t, 8e9), -1.0)
    ref = pulses(t, 8 * NS * np.arange(1, 12), 4 * NS, edge=50 * PS)
    assert measure.cycles_per_ref(t, osc, ref, 0.0, 0.6, last=5) == pytest.approx(64.0, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.cycles_per_ref(t, osc, ref, 0.0, 0.6, last=10)
    with pytest.raises(MeasurementError):
        measure.cycles_per_ref(t, osc, ref, 0.0, 0.6, last=11)


# skew

SKEW_PERIOD = 125 * PS


def taps(offsets, cycles=12, settle=1.0):
    t = ragged_time(SKEW_PERIOD * (cycles + settle + 1), 1 * PS, seed=7)
    base = SKEW_PERIOD * (settle + np.arange(cycles))
    return t, {name: pulses(t, base + offset, SKEW_PERIOD / 2, edge=10 * PS) for name, offset in offsets.items()}


@pytest.mark.parametrize("order", [("late", "mid", "early"), ("mid", "early", "late"), ("early", "mid", "late")])
def test_skew_in_any_order(order):
    offsets = {"late": 12 * PS, "mid": 0.0, "early": -5 * PS}
    t, waves = taps({name: offsets[name] for name in order})
    spread, names = measure.skew(t, waves, level=0.6)
    assert spread == pytest.approx(17 * PS, abs=1e-3 * PS)
    assert names == ("late", "early")


def test_skew_ignores_whole_cycle_offset():
    t, waves = taps({"spine": 0.0, "branch": SKEW_PERIOD + 3 * PS})
    spread, names = measure.skew(t, waves, level=0.6)
    assert spread == pytest.approx(3 * PS, abs=1e-3 * PS)
    assert names == ("branch", "spine")

    t, waves = taps({"spine": 0.0, "branch": -SKEW_PERIOD - 3 * PS})
    spread, names = measure.skew(t, waves, level=0.6)
    assert spread == pytest.approx(3 * PS, abs=1e-3 * PS)
    assert names == ("spine", "branch")


def test_skew_averages_over_cycles_after_start():
    t = ragged_time(SKEW_PERIOD * 14, 1 * PS, seed=3)
    base = SKEW_PERIOD * (1 + np.arange(12))
    wander = np.where(np.arange(12) < 6, 20 * PS, np.tile([2 * PS, 6 * PS], 6))
    waves = {"a": pulses(t, base, SKEW_PERIOD / 2, edge=10 * PS),
             "b": pulses(t, base + wander, SKEW_PERIOD / 2, edge=10 * PS)}
    spread, _ = measure.skew(t, waves, level=0.6, start=base[6] - 10 * PS)
    assert spread == pytest.approx(4 * PS, abs=1e-3 * PS)
    spread, _ = measure.skew(t, waves, level=0.6)
    assert spread == pytest.approx(12 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("signals", [None, {}, {"only": np.zeros(3)}, [np.zeros(3), np.zeros(3)]])
def test_skew_needs_two_named_signals(signals):
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.skew(t, signals)


def test_skew_signal_without_edges():
    t, waves = taps({"a": 0.0, "b": 4 * PS})
    waves["dead"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        measure.skew(t, waves, level=0.6)


# duty

@pytest.mark.parametrize("high, expected", [(0.3, 30.0), (0.7, 70.0)])
def test_duty(high, expected):
    t = ragged_time(10 * NS, 4 * PS)
    v = pulses(t, 1 * NS * np.arange(1, 9), high * NS)
    assert measure.duty(t, v, 0.6) == pytest.approx(expected, abs=1e-6)
    assert measure.duty(t, 1.2 - v, 0.6) == pytest.approx(100 - expected, abs=1e-6)


def test_duty_after_start():
    t = ragged_time(10 * NS, 4 * PS)
    v = pulses(t, [1 * NS, 2 * NS, 3 * NS], 0.2 * NS) + pulses(t, [4 * NS, 5 * NS, 6 * NS, 7 * NS], 0.6 * NS)
    assert measure.duty(t, v, 0.6, start=3.5 * NS) == pytest.approx(60.0, abs=1e-6)


def test_duty_needs_a_whole_cycle():
    t = ragged_time(3 * NS, 4 * PS)
    with pytest.raises(MeasurementError):
        measure.duty(t, pulses(t, [1 * NS], 0.5 * NS), 0.6)


# delay

def test_delay_to_next_rising_edge():
    t = ragged_time(10 * NS, 4 * PS)
    rises = 1 * NS * np.arange(1, 9)
    a = pulses(t, rises, 0.5 * NS)
    b = pulses(t, rises + 0.7 * NS, 0.5 * NS)
    assert measure.delay(t, a, b, 0.6, 0.6) == pytest.approx(0.7 * NS, abs=1e-3 * PS)
    assert measure.delay(t, b, a, 0.6, 0.6) == pytest.approx(0.3 * NS, abs=1e-3 * PS)


def test_delay_levels_and_start():
    t = ragged_time(10 * NS, 4 * PS)
    rises = 1 * NS * np.arange(1, 9)
    a = pulses(t, rises, 0.5 * NS)
    lags = np.where(rises < 4.5 * NS, 40 * PS, 90 * PS)
    b = pulses(t, rises + lags, 0.5 * NS, low=0.0, high=3.3)
    assert measure.delay(t, a, b, 0.6, 1.65, start=4.5 * NS) == pytest.approx(90 * PS, abs=1e-3 * PS)
    assert measure.delay(t, a, b, 0.6, 1.65) == pytest.approx(65 * PS, abs=1e-3 * PS)


def test_delay_without_capture_edge():
    t = ragged_time(10 * NS, 4 * PS)
    a = pulses(t, [5 * NS], 0.5 * NS)
    b = pulses(t, [2 * NS], 0.5 * NS)
    with pytest.raises(MeasurementError):
        measure.delay(t, a, b, 0.6, 0.6)


# tone amplitude

def test_tone_amplitude_ragged_steps():
    freq = 8e9
    t = ragged_time(3.01 * NS, 3 * PS, seed=11)
    v = 0.1 + 0.3 * np.sin(2 * np.pi * freq * t + 0.4) + 0.05 * np.sin(2 * np.pi * 3 * freq * t + 1.0)
    assert measure.tone_amplitude(t, v, freq) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(t, v, 3 * freq) == pytest.approx(0.05, rel=1e-2)
    assert measure.tone_amplitude(t, v, 2 * freq) == pytest.approx(0.0, abs=5e-4)


def test_tone_amplitude_after_start():
    freq = 100e6
    t = ragged_time(100 * NS, 50 * PS, seed=5)
    ripple = np.where(t < 40 * NS, 0.0, 2e-3) * np.cos(2 * np.pi * freq * t)
    v = 0.7 + ripple + 0.1 * np.exp(-t / (5 * NS))
    assert measure.tone_amplitude(t, v, freq, start=40 * NS) == pytest.approx(2e-3, rel=1e-3)


def test_tone_amplitude_needs_a_period():
    t = ragged_time(5 * NS, 50 * PS)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(t, sine(t, 100e6), 100e6)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(t, sine(t, 1e9), 0.0)


# spur level

def test_spur_dbc():
    assert measure.spur_dbc(1e-3, 1e9, 100e6) == pytest.approx(20 * math.log10(0.005), abs=1e-9)
    assert measure.spur_dbc(1e-3, 1e9, 100e6) == pytest.approx(-46.0206, abs=1e-4)
    assert measure.spur_dbc(2e-3, 1e9, 100e6) - measure.spur_dbc(1e-3, 1e9, 100e6) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("args", [(0.0, 1e9, 1e8), (-1e-3, 1e9, 1e8), (1e-3, -1e9, 1e8), (1e-3, 1e9, 0.0),
                                  (None, 1e9, 1e8), ("1e-3", 1e9, 1e8), (float("nan"), 1e9, 1e8)])
def test_spur_dbc_bad_inputs(args):
    with pytest.raises(ValueError):
        measure.spur_dbc(*args)


# pump correction

def pump_pulse(start, width, current, edge=5 * PS, stop=10 * NS):
    """Pump current pulse with the corners on the time axis, so the trapezoid sum is exact."""
    corners = np.array([start, start + edge, start + width, start + width + edge])
    t = np.union1d(ragged_time(stop, 7 * PS, seed=2), corners)
    return t, np.interp(t, corners, [0.0, current, current, 0.0])


@pytest.mark.parametrize("error", [20 * PS, -20 * PS])
def test_correction_ratio_right_sign(error):
    icp = 100e-6
    t, i_pump = pump_pulse(2 * NS, abs(error), math.copysign(icp, error))
    assert measure.correction_ratio(t, i_pump, icp, error, (1 * NS, 5 * NS)) == pytest.approx(1.0, rel=1e-9)
    assert measure.correction_ratio(t, -i_pump, icp, error, (1 * NS, 5 * NS)) == pytest.approx(-1.0, rel=1e-9)
    assert measure.correction_ratio(t, i_pump, icp, error, (3 * NS, 5 * NS)) == pytest.approx(0.0, abs=1e-12)


def test_correction_ratio_partial_window():
    icp = 50e-6
    t, i_pump = pump_pulse(2 * NS, 95 * PS, icp)
    inside = measure.correction_ratio(t, i_pump, icp, 50 * PS, (0.5 * NS, 2.0525 * NS))
    assert inside == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("icp, error, window", [(0.0, 20 * PS, (1 * NS, 5 * NS)), (-1e-4, 20 * PS, (1 * NS, 5 * NS)),
                                                (1e-4, 0.0, (1 * NS, 5 * NS)), (1e-4, 20 * PS, (5 * NS, 1 * NS)),
                                                (1e-4, 20 * PS, (1 * NS, 20 * NS)), (1e-4, 20 * PS, (-1 * NS, 5 * NS)),
                                                (1e-4, 20 * PS, None), (1e-4, 20 * PS, (1 * NS,)),
                                                (1e-4, 20 * PS, "window"), (1e-4, 20 * PS, (1 * NS, float("nan")))])
def test_correction_ratio_bad_arguments(icp, error, window):
    t, i_pump = pump_pulse(2 * NS, 15 * PS, 1e-4)
    with pytest.raises(MeasurementError):
        measure.correction_ratio(t, i_pump, icp, error, window)


# Missing and garbled waveforms

T_GOOD = np.linspace(0.0, 10 * NS, 2001)
V_GOOD = sine(T_GOOD, 1e9)
REF_GOOD = pulses(T_GOOD, 1 * NS * np.arange(1, 10), 0.5 * NS, low=-0.6, high=0.6)

CALLS = {
    "crossings": lambda t, v: measure.crossings(t, v),
    "frequency": lambda t, v: measure.frequency(t, v),
    "amplitude": lambda t, v: measure.amplitude(t, v),
    "amplitude_vn": lambda t, v: measure.amplitude(t, V_GOOD, v),
    "duty": lambda t, v: measure.duty(t, v),
    "delay": lambda t, v: measure.delay(t, V_GOOD, v),
    "skew": lambda t, v: measure.skew(t, {"a": V_GOOD, "b": v}),
    "phase_error": lambda t, v: measure.phase_error(t, REF_GOOD, v, 0.0),
    "worst_phase_error": lambda t, v: measure.worst_phase_error(t, v, REF_GOOD, 0.0, last=2),
    "cycles_per_ref": lambda t, v: measure.cycles_per_ref(t, v, REF_GOOD, 0.0, 0.0, last=2),
    "tone_amplitude": lambda t, v: measure.tone_amplitude(t, v, 1e9),
    "correction_ratio": lambda t, v: measure.correction_ratio(t, v, 1e-4, 1 * PS, (1 * NS, 2 * NS)),
}

with_nan = V_GOOD.copy()
with_nan[700] = np.nan
with_inf = V_GOOD.copy()
with_inf[5] = np.inf
backwards = T_GOOD.copy()
backwards[1000], backwards[1001] = backwards[1001], backwards[1000]

GARBLED = {
    "v None": (T_GOOD, None),
    "t None": (None, V_GOOD),
    "v empty": (T_GOOD, []),
    "both empty": ([], []),
    "single sample": (T_GOOD[:1], V_GOOD[:1]),
    "v NaN": (T_GOOD, with_nan),
    "v inf": (T_GOOD, with_inf),
    "t NaN": (np.where(np.arange(T_GOOD.size) == 3, np.nan, T_GOOD), V_GOOD),
    "v short": (T_GOOD, V_GOOD[:-1]),
    "t short": (T_GOOD[:-1], V_GOOD),
    "t reversed": (T_GOOD[::-1], V_GOOD),
    "t swapped pair": (backwards, V_GOOD),
    "t constant": (np.zeros_like(T_GOOD), V_GOOD),
    "v text": (T_GOOD, "0 1 0 1"),
    "v text list": (T_GOOD, [str(x) for x in V_GOOD]),
    "v ragged": (T_GOOD, [[0.0, 1.0], [1.0]] * 1000 + [[0.0]]),
    "v 2-D": (T_GOOD, np.vstack((V_GOOD, V_GOOD))),
    "v objects": (T_GOOD, [None] * T_GOOD.size),
    "v complex": (T_GOOD, V_GOOD + 0j),
    "v flat": (T_GOOD, np.full_like(T_GOOD, -0.5)),
}


def test_good_inputs_pass():
    for name, call in CALLS.items():
        result = call(T_GOOD, REF_GOOD if name in ("phase_error", "worst_phase_error") else V_GOOD)
        assert np.all(np.isfinite(result if name != "skew" else result[0])), name


# A flat trace is a valid input to the amplitude and charge measures, and vn=None selects the
# single-ended amplitude, so those pairs are not garbled.
VALID_PAIRS = {("amplitude", "v flat"), ("amplitude_vn", "v flat"), ("tone_amplitude", "v flat"),
               ("correction_ratio", "v flat"), ("amplitude_vn", "v None")}
GARBLED_PAIRS = [(function, case) for function in sorted(CALLS) for case in sorted(GARBLED)
                 if (function, case) not in VALID_PAIRS]


@pytest.mark.parametrize("function, case", GARBLED_PAIRS)
def test_garbled_input_raises(function, case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        CALLS[function](t, v)
