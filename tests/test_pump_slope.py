"""Known-answer checks of the pump's charge per second of error near lock, for each sign."""

import pathlib

import numpy as np
import pytest

from waveforms import PS

import pump
from pump import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UA = 1e-6
FC = 1e-15
STEPS = np.array([-10, -20, 0, 10, 20]) * PS


def record(errors, late, early, base=0.3 * FC):
    """Charge per cycle of a pump whose charge rises by LATE per second of later fb and EARLY of earlier."""
    return base + np.where(errors > 0, late * errors, early * errors)


def read_steps(name):
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    errors, charges = np.array(rows, dtype=float).T
    return errors * PS, charges * FC


# slope of each sign

def test_a_linear_pump_reads_its_slope():
    late, early = pump.sign_slopes(STEPS, record(STEPS, 300 * UA, 300 * UA))
    assert late == pytest.approx(300 * UA, rel=1e-9)
    assert early == pytest.approx(300 * UA, rel=1e-9)


def test_errors_off_the_plan_are_used_as_measured():
    errors = STEPS + np.array([0.3, -0.2, -0.6, 0.1, 0.4]) * PS
    late, early = pump.sign_slopes(errors, 0.3 * FC + 280 * UA * errors)
    assert late == pytest.approx(280 * UA, rel=1e-9)
    assert early == pytest.approx(280 * UA, rel=1e-9)


@pytest.mark.parametrize("late, early", [(520 * UA, 260 * UA), (260 * UA, 520 * UA)])
def test_a_factor_of_two_shows_on_its_own_side(late, early):
    slopes = pump.sign_slopes(STEPS, record(STEPS, late, early))
    assert slopes == pytest.approx((late, early), rel=1e-9)


@pytest.mark.parametrize("late, early", [(330 * UA, 270 * UA), (270 * UA, 330 * UA)])
def test_each_sign_is_taken_from_its_own_steps(late, early):
    slopes = pump.sign_slopes(STEPS, record(STEPS, late, early))
    assert slopes == pytest.approx((late, early), rel=1e-9)


def test_a_reversed_record_reads_negative():
    errors = np.sort(STEPS)
    late, early = pump.sign_slopes(errors, record(errors, 300 * UA, 300 * UA)[::-1])
    assert late == pytest.approx(-300 * UA, rel=1e-9)
    assert early == pytest.approx(-300 * UA, rel=1e-9)


def test_the_zero_step_counts_for_both_signs():
    # 1 fC more at zero tilts the late fit down and the early fit up by 1 fC over 20 ps
    charges = record(STEPS, 260 * UA, 260 * UA)
    charges[STEPS == 0] += 1 * FC
    late, early = pump.sign_slopes(STEPS, charges)
    assert late == pytest.approx(210 * UA, rel=1e-9)
    assert early == pytest.approx(310 * UA, rel=1e-9)


def test_the_slope_is_a_least_squares_fit():
    # steps at 0, 9 and 20 ps carrying 0, 3 and 5 fC: the fit gives 247.51 uA where the ends give 250
    errors = np.array([-20, -10, 0, 9, 20]) * PS
    charges = np.array([-5, -2.5, 0, 3, 5]) * FC
    late, early = pump.sign_slopes(errors, charges)
    assert late == pytest.approx(247.51 * UA, rel=1e-4)
    assert early == pytest.approx(250 * UA, rel=1e-9)


def test_slopes_from_the_case_file():
    errors, charges = read_steps("pump_slope_steps.txt")
    late, early = pump.sign_slopes(errors, charges)
    assert late == pytest.approx(330 * UA, rel=1e-3)
    assert early == pytest.approx(270 * UA, rel=1e-3)


def test_garbled_case_file_fails():
    with pytest.raises(MeasurementError):
        pump.sign_slopes(*read_steps("pump_slope_steps_garbled.txt"))


@pytest.mark.parametrize("errors, charges", [
    (STEPS, None),
    (None, np.arange(5) * FC),
    (STEPS, "1 2 3 4 5"),
    (STEPS, np.arange(4) * FC),
    (STEPS, np.array([1, 2, np.nan, 4, 5]) * FC),
    (STEPS + 6 * PS, np.arange(5) * FC),
    (np.array([-10, -20, 0, 10]) * PS, np.arange(4) * FC),
    (np.array([-10, 0, 10, 20]) * PS, np.arange(4) * FC),
    (np.array([0, 10, 20]) * PS, np.arange(3) * FC),
    (np.array([-10, -20, 0, 10, 10]) * PS, np.arange(5) * FC),
])
def test_missing_or_garbled_record_fails(errors, charges):
    with pytest.raises(MeasurementError):
        pump.sign_slopes(errors, charges)


# ratio farthest from 1

@pytest.mark.parametrize("ratios, worst", [
    ([1.3, 0.6], 0.6), ([0.6, 1.3], 0.6),
    ([1.5, 0.8], 1.5), ([0.8, 1.5], 1.5),
    ([1.2, 1.45, 1.3], 1.45), ([1.3, 1.45, 1.2], 1.45),
])
def test_the_ratio_farthest_from_one(ratios, worst):
    assert pump.farthest_from_one(ratios) == worst


@pytest.mark.parametrize("ratios", [None, [], "1.2", [1.2, np.nan], [[1.2, 1.3]]])
def test_missing_ratios_fail(ratios):
    with pytest.raises(MeasurementError):
        pump.farthest_from_one(ratios)


# DC currents

def test_dc_currents_both_positive():
    up, down = pump.dc_currents({"up": np.array([262, 258]) * UA, "down": np.array([-241, -237]) * UA})
    assert up == pytest.approx(np.array([262, 258]) * UA, rel=1e-12)
    assert down == pytest.approx(np.array([241, 237]) * UA, rel=1e-12)


@pytest.mark.parametrize("currents", [
    None,
    {"up": np.array([260]) * UA},
    {"up": np.array([260]) * UA, "down": "-240"},
    {"up": np.array([260, 250]) * UA, "down": np.array([-240]) * UA},
    {"up": np.array([np.nan]), "down": np.array([-240]) * UA},
    {"up": np.array([-260]) * UA, "down": np.array([-240]) * UA},
    {"up": np.array([260]) * UA, "down": np.array([240]) * UA},
])
def test_dc_currents_missing_or_the_wrong_way_round_fail(currents):
    with pytest.raises(MeasurementError):
        pump.dc_currents(currents)


# offset from the steps near zero

def test_offset_takes_only_the_steps_within_10_ps():
    # a curve that bends beyond 10 ps must not move the zero found between -10 and +10 ps
    charges = 300 * UA * (STEPS - 2 * PS)
    charges[np.abs(STEPS) > 10 * PS] += 4 * FC
    zero, slope = pump.search_offset(STEPS, charges)
    assert zero == pytest.approx(2 * PS, abs=1e-4 * PS)
    assert slope == pytest.approx(300 * UA, rel=1e-9)


@pytest.mark.parametrize("offset", [1.5 * PS, -1.5 * PS])
def test_offset_sign(offset):
    zero, _ = pump.search_offset(STEPS, 300 * UA * (STEPS - offset))
    assert zero == pytest.approx(offset, abs=1e-4 * PS)


# the search in the schedules

def asked(plan, parts, part):
    return [plan[k] for k in parts[part]]


@pytest.mark.parametrize("build, cycles", [(pump.schedule, pump.SEARCH_CYCLES), (pump.slope_schedule, pump.SLOPE_CYCLES)])
def test_every_search_step_holds_its_error(build, cycles):
    plan, parts = build()
    assert plan[:pump.SETTLE_CYCLES] == [0.0] * pump.SETTLE_CYCLES
    for k, error in enumerate(pump.SEARCH_ERRORS):
        assert asked(plan, parts, f"search{k}") == [error] * cycles
    assert sorted(pump.SEARCH_ERRORS) == pytest.approx(np.array([-20, -10, 0, 10, 20]) * PS, abs=1e-18)


@pytest.mark.parametrize("cycles", [1, 3])
def test_slope_schedule_takes_its_cycles_a_step(cycles):
    plan, parts = pump.slope_schedule(cycles)
    assert len(plan) == pump.SETTLE_CYCLES + cycles * len(pump.SEARCH_ERRORS)
    assert parts["settle"] == list(range(pump.SETTLE_CYCLES))
    for k, error in enumerate(pump.SEARCH_ERRORS):
        assert parts[f"search{k}"] == list(range(pump.SETTLE_CYCLES + k * cycles, pump.SETTLE_CYCLES + (k + 1) * cycles))
        assert asked(plan, parts, f"search{k}") == [error] * cycles


def test_slope_schedule_refuses_no_cycles():
    with pytest.raises(ValueError):
        pump.slope_schedule(0)


def test_search_moves_at_most_20_ps_a_step():
    plan, parts = pump.schedule()
    search = [k for k in range(len(plan)) if any(k in parts[f"search{j}"] for j in range(len(pump.SEARCH_ERRORS)))]
    assert search == list(range(search[0], search[-1] + 1))
    assert np.max(np.abs(np.diff(plan[search[0] - 1:search[-1] + 1]))) <= 20 * PS * 1.000001


def test_search_steps_average_each_step():
    plan, parts = pump.slope_schedule()
    errors = np.array(plan) + 0.1 * PS * np.arange(len(plan))
    charges = 1 * FC * np.arange(len(plan))
    step_errors, step_charges = pump.search_steps(errors, charges, parts)
    for k in range(len(pump.SEARCH_ERRORS)):
        cycles = parts[f"search{k}"]
        assert step_errors[k] == pytest.approx(np.mean(errors[cycles]), abs=1e-18)
        assert step_charges[k] == pytest.approx(np.mean(charges[cycles]), abs=1e-21)


# enable steps

def enable_record(off_step, on_step, enabled=-0.2 * FC, disabled=0.004 * FC):
    """Charge of every cycle of the bench's schedule with each enable step's charge spread over the
    cycle it falls in (three quarters) and the next (one quarter)."""
    plan, parts = pump.schedule()
    charge = np.full(len(plan), enabled)
    charge[parts["off"]] = disabled
    for first, step in ((parts["off"][0] - 1, off_step), (parts["on"][0] - 1, on_step)):
        charge[first] += 0.75 * step
        charge[first + 1] += 0.25 * step
    return charge, parts


@pytest.mark.parametrize("off_step, on_step", [(0.7 * FC, -0.3 * FC), (-0.3 * FC, 0.7 * FC)])
def test_enable_steps_read_their_own_charge(off_step, on_step):
    charge, parts = enable_record(off_step, on_step)
    assert pump.enable_charges(charge, parts) == pytest.approx((off_step, on_step), abs=1e-21)


def test_enable_steps_are_judged_against_the_zero_step():
    # the zero step reading 0.1 fC lower raises both step charges by 0.1 fC
    charge, parts = enable_record(0.5 * FC, -0.2 * FC)
    charge[parts[f"search{pump.SEARCH_ERRORS.index(0.0)}"]] -= 0.1 * FC
    assert pump.enable_charges(charge, parts) == pytest.approx((0.6 * FC, -0.1 * FC), abs=1e-21)


def test_enable_steps_of_a_settled_pump_read_zero():
    charge, parts = enable_record(0.0, 0.0)
    assert pump.enable_charges(charge, parts) == pytest.approx((0.0, 0.0), abs=1e-21)


def test_enable_without_a_clean_off_cycle_fails():
    charge, parts = enable_record(0.0, 0.0)
    parts = dict(parts, off=parts["off"][:pump.ENABLE_CYCLES])
    with pytest.raises(MeasurementError):
        pump.enable_charges(charge, parts)


@pytest.mark.parametrize("charge", [None, "1 2 3", np.array([np.nan] * 17)])
def test_enable_with_a_garbled_record_fails(charge):
    _, parts = pump.schedule()
    with pytest.raises(MeasurementError):
        pump.enable_charges(charge, parts)
