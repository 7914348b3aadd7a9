"""Known-answer checks of the pump's charge-per-error linearity against its static currents."""

import numpy as np
import pytest

from waveforms import PS

import pump
from pump import MeasurementError

UA = 1e-6
FC = 1e-15
ERRORS = np.arange(-80, 81, 20) * PS


def linear_charges(errors, up, down, offset=3 * FC):
    return offset + np.where(errors > 0, up * errors, down * errors)


def test_a_linear_pump_reads_one_on_both_sides():
    swept, ratios = pump.linearity(ERRORS, linear_charges(ERRORS, 300 * UA, 150 * UA), 300 * UA, 150 * UA)
    assert swept.size == ERRORS.size - 1
    assert not np.any(swept == 0)
    assert ratios == pytest.approx(np.ones(swept.size), rel=1e-9)


@pytest.mark.parametrize("late, early", [(2.0, 1.0), (1.0, 2.0)])
def test_double_charge_shows_on_its_own_side(late, early):
    charges = linear_charges(ERRORS, late * 260 * UA, early * 240 * UA)
    swept, ratios = pump.linearity(ERRORS, charges, 260 * UA, 240 * UA)
    assert ratios[swept > 0] == pytest.approx(np.full(4, late), rel=1e-9)
    assert ratios[swept < 0] == pytest.approx(np.full(4, early), rel=1e-9)


def test_swapped_currents_read_off_by_their_ratio():
    charges = linear_charges(ERRORS, 300 * UA, 150 * UA)
    swept, ratios = pump.linearity(ERRORS, charges, 150 * UA, 300 * UA)
    assert ratios[swept > 0] == pytest.approx(np.full(4, 2.0), rel=1e-9)
    assert ratios[swept < 0] == pytest.approx(np.full(4, 0.5), rel=1e-9)


def test_a_charge_of_the_wrong_sign_reads_negative():
    charges = -linear_charges(ERRORS, 260 * UA, 260 * UA)
    _, ratios = pump.linearity(ERRORS, charges, 260 * UA, 260 * UA)
    assert np.all(ratios == pytest.approx(-1.0, rel=1e-9))


def test_errors_are_taken_from_the_step_nearest_zero():
    errors = ERRORS - 0.4 * PS
    charges = 5 * FC + 260 * UA * (errors + 0.4 * PS)
    swept, ratios = pump.linearity(errors, charges, 260 * UA, 260 * UA)
    assert swept == pytest.approx(np.delete(errors, 4), abs=1e-18)
    assert ratios == pytest.approx(np.ones(8), rel=1e-9)


def test_a_bent_curve_reads_per_step():
    # charge per cycle 1.5 times linear within 20 ps of zero, linear beyond
    extra = np.clip(np.abs(ERRORS), 0, 20 * PS) * 0.5 * 200 * UA * np.sign(ERRORS)
    charges = 200 * UA * ERRORS + extra
    swept, ratios = pump.linearity(ERRORS, charges, 200 * UA, 200 * UA)
    expected = 1 + 0.5 * np.minimum(20 * PS, np.abs(swept)) / np.abs(swept)
    assert ratios == pytest.approx(expected, rel=1e-9)
    assert ratios[np.argmin(np.abs(swept))] == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("errors, charges, up, down", [
    (ERRORS, None, 260 * UA, 260 * UA),
    (ERRORS, np.ones(5) * FC, 260 * UA, 260 * UA),
    (ERRORS, np.where(ERRORS > 0, np.nan, 1.0) * FC, 260 * UA, 260 * UA),
    (ERRORS, "1 2 3", 260 * UA, 260 * UA),
    (ERRORS + 10 * PS, linear_charges(ERRORS, 260 * UA, 260 * UA), 260 * UA, 260 * UA),
    (np.arange(0, 81, 20) * PS, np.arange(5) * FC, 260 * UA, 260 * UA),
    (np.array([-20, 0, 0, 20]) * PS, np.arange(4) * FC, 260 * UA, 260 * UA),
    (ERRORS, linear_charges(ERRORS, 260 * UA, 260 * UA), 0.0, 260 * UA),
    (ERRORS, linear_charges(ERRORS, 260 * UA, 260 * UA), 260 * UA, -260 * UA),
])
def test_missing_or_garbled_input_fails(errors, charges, up, down):
    with pytest.raises(MeasurementError):
        pump.linearity(errors, charges, up, down)


def test_sweep_schedule_holds_every_error():
    plan, parts = pump.sweep_schedule()
    assert plan[:pump.SETTLE_CYCLES] == [0.0] * pump.SETTLE_CYCLES
    assert len(parts) == len(pump.SWEEP_ERRORS)
    for k, error in enumerate(pump.SWEEP_ERRORS):
        assert [plan[i] for i in parts[f"step{k}"]] == [error] * pump.SWEEP_CYCLES
    assert min(pump.SWEEP_ERRORS) == pytest.approx(-80 * PS) and max(pump.SWEEP_ERRORS) == pytest.approx(80 * PS)
