"""Checks of the linear loop model against hand formulas."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import loop  # noqa: E402

DESIGN = dict(icp=260e-6, r1=14.1e3, c1=20.6e-12, c2=1.6e-12, n=32)
KVCO = 120e6

# Filter zero and pole of the design values (Hz)
ZERO = 1 / (2 * math.pi * 14.1e3 * 20.6e-12)
POLE = 1 / (2 * math.pi * 14.1e3 * 20.6e-12 * 1.6e-12 / 22.2e-12)


# Filter and loop gain

@pytest.mark.parametrize("freq", [1e3, 548e3, 2e6, 7.6e6, 1e9])
def test_impedance_is_r1_c1_across_c2(freq):
    s = 2j * math.pi * freq
    branch = 14.1e3 + 1 / (s * 20.6e-12)
    across = 1 / (s * 1.6e-12)
    expected = branch * across / (branch + across)
    assert loop.impedance(s) == pytest.approx(expected, rel=1e-9)


def test_zero_and_pole():
    assert ZERO == pytest.approx(547.9e3, rel=1e-3)
    assert POLE == pytest.approx(7.603e6, rel=1e-3)


@pytest.mark.parametrize("freq", [10e3, 300e3, 2e6, 20e6])
def test_open_loop_gain(freq):
    # Icp/2pi * Z * 2pi Kvco / s / N, with Z = (1 + s/wz) / (s Ctotal (1 + s/wp))
    omega = 2 * math.pi * freq
    magnitude = (260e-6 * KVCO / (omega ** 2 * 32 * 22.2e-12) * math.hypot(1, freq / ZERO)
                 / math.hypot(1, freq / POLE))
    phase = -180 + math.degrees(math.atan(freq / ZERO) - math.atan(freq / POLE))
    gain = loop.open_loop(freq)
    assert abs(gain) == pytest.approx(magnitude, rel=1e-9)
    assert math.degrees(np.angle(gain)) == pytest.approx(phase, abs=1e-6)


def test_open_loop_low_frequency_value():
    assert abs(loop.open_loop(10e3)) == pytest.approx(11125, rel=1e-3)


def test_closed_loop_ends():
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-4)
    assert abs(loop.closed_loop(100e6)) == pytest.approx(abs(loop.open_loop(100e6)), rel=2e-3)
    assert abs(loop.closed_loop(100e6)) < 0.01


# Design figures

def test_figures_at_the_design_point():
    result = loop.figures(KVCO, **DESIGN)
    assert result["crossover_mhz"] == pytest.approx(2.0, abs=0.05)
    assert result["pm_deg"] == pytest.approx(60.0, abs=0.5)
    assert result["bw_mhz"] == pytest.approx(3.18, abs=0.02)
    assert 0.5 < result["peaking_db"] < 3.0


def test_figures_defaults_are_the_design():
    assert loop.figures() == loop.figures(KVCO, **DESIGN)


def test_margin_from_zero_and_pole():
    result = loop.figures(KVCO, **DESIGN)
    crossover = result["crossover_mhz"] * 1e6
    assert abs(loop.open_loop(crossover)) == pytest.approx(1.0, rel=1e-6)
    expected = math.degrees(math.atan(crossover / ZERO) - math.atan(crossover / POLE))
    assert result["pm_deg"] == pytest.approx(expected, abs=1e-4)


def test_bandwidth_is_the_3db_point():
    bandwidth = loop.figures(KVCO, **DESIGN)["bw_mhz"] * 1e6
    assert abs(loop.closed_loop(bandwidth)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(loop.closed_loop(1.05 * bandwidth)) < 1 / math.sqrt(2)


def test_bandwidth_over_kvco_spread():
    # The range is 2.7 to 3.6 MHz to one decimal. The +15% end is 3.64 MHz.
    low = loop.figures(0.85 * KVCO, **DESIGN)
    high = loop.figures(1.15 * KVCO, **DESIGN)
    assert round(low["bw_mhz"], 1) == 2.7
    assert round(high["bw_mhz"], 1) == 3.6
    assert low["bw_mhz"] < loop.figures(KVCO, **DESIGN)["bw_mhz"] < high["bw_mhz"]
    assert min(low["pm_deg"], high["pm_deg"]) > 59


def test_more_pump_current_widens_the_loop():
    nominal = loop.figures(KVCO, **DESIGN)
    doubled = loop.figures(KVCO, **dict(DESIGN, icp=2 * DESIGN["icp"]))
    halved = loop.figures(KVCO, **dict(DESIGN, icp=DESIGN["icp"] / 2))
    assert halved["bw_mhz"] < nominal["bw_mhz"] < doubled["bw_mhz"]
    assert doubled["bw_mhz"] / nominal["bw_mhz"] > 1.6
    assert doubled["crossover_mhz"] / nominal["crossover_mhz"] > 1.6


def test_larger_ratio_narrows_the_loop():
    assert loop.figures(KVCO, **dict(DESIGN, n=64))["bw_mhz"] < loop.figures(KVCO, **DESIGN)["bw_mhz"]


# Bad values

@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("name", ["icp", "kvco_hz_per_v", "n"])
def test_zero_gain_has_no_crossover(name):
    values = dict(DESIGN, kvco_hz_per_v=KVCO)
    values[name] = 0
    with pytest.raises(ValueError):
        loop.figures(**values)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("name, value", [("icp", -260e-6), ("kvco_hz_per_v", -KVCO), ("n", -32), ("r1", 0.0),
                                         ("r1", -14.1e3), ("c1", 0.0), ("c1", -20.6e-12), ("c2", -1.6e-12)])
def test_bad_values_are_rejected(name, value):
    values = dict(DESIGN, kvco_hz_per_v=KVCO)
    values[name] = value
    with pytest.raises(ValueError):
        loop.figures(**values)


# Phase-step response of the continuous loop

def test_step_response_starts_at_the_step_and_settles():
    result = loop.step_response([0.0, 20e-6], 60e-12)
    assert result[0] == pytest.approx(-60e-12, rel=1e-6)
    assert abs(result[1]) < 1e-15


def test_step_response_area_is_zero():
    # a type-2 loop leaves no phase error and pays back the step's integral: the area of E is the
    # final value of E(s)/s = -step (1 + s tp) / (s^2 (1 + s tp) + K (1 + s tz)) at s = 0, times zero
    times = np.linspace(0, 20e-6, 200001)
    error = loop.step_response(times, 60e-12)
    assert np.trapezoid(error, times) == pytest.approx(0, abs=1e-19)


def test_step_response_is_second_order_without_c2():
    # with C2 gone: wn^2 = K = Icp Kvco / (N C1), 2 zeta wn = K R1 C1, and
    # E(t) = -step exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    icp, r1, c1, kvco = 100e-6, 10e3, 20e-12, 100e6
    wn = math.sqrt(icp * kvco / (32 * c1))
    zeta = icp * kvco / (32 * c1) * r1 * c1 / (2 * wn)
    wd = wn * math.sqrt(1 - zeta ** 2)
    for t in (50e-9, 200e-9, 600e-9):
        expected = -60e-12 * math.exp(-zeta * wn * t) * (math.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2)
                                                         * math.sin(wd * t))
        got = loop.step_response(t, 60e-12, kvco_hz_per_v=kvco, icp=icp, r1=r1, c1=c1, c2=1e-20)
        assert got == pytest.approx(expected, rel=1e-3, abs=1e-16)


def test_step_response_follows_the_step_sign():
    times = np.array([10e-9, 100e-9, 300e-9])
    assert loop.step_response(times, -60e-12) == pytest.approx(-loop.step_response(times, 60e-12))
    assert loop.step_response(times, 30e-12) == pytest.approx(0.5 * loop.step_response(times, 60e-12))
