"""Known-answer checks of the reference and tracking measurements."""

import pathlib

import numpy as np
import pytest

import waveforms  # noqa: F401  (puts benches on the path)

import ngspice
from bias_bench import code_levels, line_ratio, line_resistance, settle_time, tail_tc_ppm
from tracking import crossing, segment_figures, worst_slew

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TEMPS = (-40, 27, 125)


# Tail temperature coefficient and line tracking

def test_tail_tc_of_a_straight_line():
    currents = [80e-6 * (1 + 4e-3 * (t - 27)) for t in TEMPS]
    assert tail_tc_ppm(TEMPS, currents) == pytest.approx(4000, rel=1e-9)
    doubled = [80e-6 * (1 + 8e-3 * (t - 27)) for t in TEMPS]
    assert tail_tc_ppm(TEMPS, doubled) == pytest.approx(8000, rel=1e-9)


def test_tail_tc_sign_and_order():
    falling = [80e-6 * (1 - 2e-3 * (t - 27)) for t in TEMPS]
    assert tail_tc_ppm(TEMPS, falling) == pytest.approx(-2000, rel=1e-9)
    assert tail_tc_ppm(TEMPS[::-1], falling[::-1]) == pytest.approx(-2000, rel=1e-9)


def test_tail_tc_rejects_bad_input():
    with pytest.raises(ValueError):
        tail_tc_ppm((-40, 125), [1e-6, 2e-6])
    with pytest.raises(ValueError):
        tail_tc_ppm(TEMPS, [1e-6, 2e-6])
    with pytest.raises(ValueError):
        tail_tc_ppm(TEMPS, [1e-6, float("nan"), 2e-6])


# Tail code levels

def test_code_levels_bit_order():
    assert code_levels(16, 1.2) == [0, 0, 0, 0, 1.2]
    assert code_levels(1, 1.2) == [1.2, 0, 0, 0, 0]
    assert code_levels(31, 1.14) == [1.14] * 5
    assert code_levels(0, 1.26) == [0] * 5
    assert code_levels(6, 1.2) == [0, 1.2, 1.2, 0, 0]


def test_code_levels_rejects_bad_input():
    for code in (-1, 32, 16.0, None):
        with pytest.raises(ValueError):
            code_levels(code, 1.2)
    with pytest.raises(ValueError):
        code_levels(16, 0)


def test_line_ratio_is_one_when_the_tail_follows_the_line():
    currents = [50e-6 * line_resistance(t) for t in TEMPS]
    assert line_ratio(TEMPS, currents) == pytest.approx(1.0, rel=1e-12)


def test_line_ratio_of_a_ptat_tail():
    # absolute-temperature current: 398.15 / 233.15 over the line's 1.3724 / 0.7454
    currents = [1e-9 * (t + 273.15) for t in TEMPS]
    expected = (398.15 / 233.15) / (1.3724 / 0.7454)
    assert line_ratio(TEMPS, currents) == pytest.approx(expected, rel=1e-4)
    assert line_ratio(TEMPS[::-1], currents[::-1]) == pytest.approx(expected, rel=1e-4)
    assert line_ratio(TEMPS, currents[::-1]) == pytest.approx(1 / expected / (1.3724 / 0.7454) ** 2, rel=1e-4)


def test_line_ratio_rejects_bad_input():
    with pytest.raises(ValueError):
        line_ratio((27, 27), [1e-6, 1e-6])
    with pytest.raises(ValueError):
        line_ratio(TEMPS, [1e-6, -1e-6, 2e-6])
    with pytest.raises(ValueError):
        line_ratio(TEMPS, [1e-6, 2e-6])


# Settling

def test_settle_time_of_an_exponential():
    tau = 40e-9
    time = np.linspace(0, 2e-6, 20001)
    wave = 100e-6 * (1 - np.exp(-time / tau))
    assert settle_time(time, wave) == pytest.approx(tau * np.log(100), abs=0.2e-9)
    slower = 100e-6 * (1 - np.exp(-time / (2 * tau)))
    assert settle_time(time, slower) == pytest.approx(2 * tau * np.log(100), abs=0.2e-9)


def test_settle_time_from_a_later_start_and_falling():
    time = np.linspace(0, 2e-6, 20001)
    start = 0.5e-6
    wave = np.where(time < start, 5.0, 1.0 + 4.0 * np.exp(-(time - start) / 30e-9))
    assert settle_time(time, wave, start) == pytest.approx(30e-9 * np.log(400), abs=0.2e-9)


def test_settle_time_rejects_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        settle_time(time, np.ones(11), start=2e-6)
    with pytest.raises(ValueError):
        settle_time(time, np.ones(10))
    with pytest.raises(ValueError):
        settle_time(time, np.full(11, np.nan))


# Trip points

def test_crossing_from_the_case_file():
    vctrl, outputs = ngspice.read_table(CASES / "refs_monitor_sweep.txt", ["rising", "falling"])
    assert crossing(vctrl, outputs["rising"], 0.6, rising=True) == pytest.approx(0.3975, abs=1e-9)
    assert crossing(vctrl, outputs["falling"], 0.6, rising=False) == pytest.approx(0.4025, abs=1e-9)
    with pytest.raises(ValueError):
        crossing(vctrl, outputs["rising"], 0.6, rising=False)


def test_crossing_takes_the_first_edge():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(x, y, 0.5, rising=True) == pytest.approx(0.5)
    assert crossing(x, y, 0.5, rising=False) == pytest.approx(1.5)


def test_crossing_rejects_a_garbled_sweep():
    with pytest.raises((ngspice.SimulationError, ValueError)):
        ngspice.read_table(CASES / "refs_monitor_sweep_garbled.txt", ["rising", "falling"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(CASES / "no_such_sweep.txt", ["rising"])
    with pytest.raises(ValueError):
        crossing([0.0, 1.0], [0.0, np.nan], 0.5, rising=True)
    with pytest.raises(ValueError):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, rising=True)


# Integrator segments

def integrator_run(preset=0.6, drift=0.2e-3, up=0.5e-3, down=-0.4e-3, tau=0.4e-6):
    """vtrack in V: from 0.1 V toward PRESET with TAU until 4 us, DRIFT over the hold, then UP and DOWN V/us."""
    time = np.linspace(0, 34e-6, 34001)
    charge = preset - 0.5 * np.exp(-np.clip(time - 10e-9, 0, None) / tau)
    held = charge[time <= 4e-6][-1]
    later = np.interp(time, [4e-6, 14e-6, 24e-6, 34e-6],
                      [held, held + drift, held + drift + up * 10, held + drift + (up + down) * 10])
    return time, np.where(time <= 4e-6, charge, later)


def test_segment_figures_known_answer():
    figures = segment_figures(*integrator_run())
    assert figures["preset_v"] == pytest.approx(0.6 - 0.5 * np.exp(-(4e-6 - 10e-9) / 0.4e-6), abs=1e-6)
    assert figures["preset_settle_us"] == pytest.approx(0.4 * np.log(0.5 / 0.006), abs=0.01)
    assert figures["hold_drift_mv"] == pytest.approx(0.2, abs=0.01)
    assert figures["slew_up_v_per_us"] == pytest.approx(0.5e-3, rel=1e-6)
    assert figures["slew_dn_v_per_us"] == pytest.approx(-0.4e-3, rel=1e-6)
    slower = segment_figures(*integrator_run(tau=0.2e-6, drift=-0.4e-3))
    assert slower["preset_settle_us"] == pytest.approx(0.2 * np.log(0.5 / 0.006), abs=0.01)
    assert slower["hold_drift_mv"] == pytest.approx(-0.4, abs=0.01)


def test_worst_slew_in_both_orders():
    assert worst_slew(0.5e-3, -0.4e-3) == pytest.approx(0.5e-3)
    assert worst_slew(0.4e-3, -0.5e-3) == pytest.approx(0.5e-3)
    with pytest.raises(ValueError):
        worst_slew(-0.4e-3, 0.5e-3)
    with pytest.raises(ValueError):
        worst_slew(0.4e-3, 0.5e-3)


def test_segment_figures_reject_a_short_or_garbled_run():
    time, vtrack = integrator_run()
    with pytest.raises(ValueError):
        segment_figures(time[:30000], vtrack[:30000])
    vtrack[100] = np.nan
    with pytest.raises(ValueError):
        segment_figures(time, vtrack)
