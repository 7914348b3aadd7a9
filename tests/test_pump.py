"""Checks of the held detector-and-pump bench's measurements on signals with known answers."""

import pathlib

import numpy as np
import pytest

from waveforms import NS, PS, ragged_time

import pump
from pump import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UA = 1e-6
FC = 1e-15


def trapezoid(t, rises, width, edge=20 * PS, high=1.2):
    points, values = [], []
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [0.0, high, high, 0.0]
    return np.interp(t, points, values, left=0.0, right=0.0)


def read_case(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{name}: line {line!r} does not hold an error and a charge")
        rows.append([float(field) for field in fields])
    errors, charges = np.array(rows).T
    return errors * PS, charges * FC


# charge in a window

def test_window_charge_of_a_pulse():
    t = ragged_time(10 * NS, 5 * PS)
    current = np.where((t > 2 * NS) & (t < 2.1 * NS), 260 * UA, 0.0)
    assert pump.window_charge(t, current, 0, 5 * NS) == pytest.approx(26 * FC, rel=0.05)
    assert pump.window_charge(t, -current, 0, 5 * NS) == pytest.approx(-26 * FC, rel=0.05)
    assert pump.window_charge(t, current, 3 * NS, 5 * NS) == pytest.approx(0.0, abs=1e-20)


def test_window_charge_interpolates_the_ends():
    t = np.linspace(0, 10 * NS, 11)
    current = np.full(t.size, 1e-3)
    assert pump.window_charge(t, current, 1.5 * NS, 4.25 * NS) == pytest.approx(2.75e-12, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 2 * NS), (2 * NS, 11 * NS), (3 * NS, 2 * NS)])
def test_window_charge_outside_the_run_fails(start, stop):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasurementError):
        pump.window_charge(t, np.ones(t.size), start, stop)


@pytest.mark.parametrize("current", [None, "0 1 2", np.ones(7), np.array([0.0, np.nan] * 5 + [0.0])])
def test_window_charge_bad_current_fails(current):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasurementError):
        pump.window_charge(t, current, 0, 5 * NS)


# static offset

def test_offset_from_the_case_file():
    errors, charges = read_case("pump_charges.txt")
    zero, slope = pump.zero_charge_error(errors, charges)
    assert zero == pytest.approx(2.5 * PS, abs=0.05 * PS)
    assert slope == pytest.approx(260 * UA, rel=0.01)


@pytest.mark.parametrize("offset", [2.5 * PS, -2.5 * PS, 0.0, 9 * PS])
def test_offset_sign_and_size(offset):
    errors = np.array([-12, 0, 12]) * PS
    charges = 260 * UA * (errors - offset)
    zero, slope = pump.zero_charge_error(errors, charges)
    assert zero == pytest.approx(offset, abs=1e-3 * PS)
    assert slope == pytest.approx(260 * UA, rel=1e-9)


def test_offset_with_half_the_current_keeps_the_zero():
    errors = np.array([-12, 0, 12]) * PS
    zero, slope = pump.zero_charge_error(errors, 130 * UA * (errors - 4 * PS))
    assert zero == pytest.approx(4 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(130 * UA, rel=1e-9)


def test_offset_beyond_one_span_fails():
    errors = np.array([-12, 0, 12]) * PS
    with pytest.raises(MeasurementError):
        pump.zero_charge_error(errors, 260 * UA * (errors - 40 * PS))


def test_offset_with_charge_falling_fails():
    errors = np.array([-12, 0, 12]) * PS
    with pytest.raises(MeasurementError):
        pump.zero_charge_error(errors, -260 * UA * errors)


@pytest.mark.parametrize("errors, charges", [
    (np.array([0.0, 0.0, 0.0]), np.array([1.0, 2.0, 3.0]) * FC),
    (np.array([-12.0, 12.0]) * PS, np.array([1.0]) * FC),
    (None, np.array([1.0, 2.0]) * FC),
    ("-12 0 12", np.array([1.0, 2.0, 3.0]) * FC),
])
def test_offset_bad_inputs_fail(errors, charges):
    with pytest.raises(MeasurementError):
        pump.zero_charge_error(errors, charges)


def test_garbled_case_file_fails():
    with pytest.raises(MeasurementError):
        read_case("pump_charges_garbled.txt")


# dummy node during pulses

def dummy_case(first, second, outside=10e-3):
    """Pulses at 1 and 5 ns, the dummy off by FIRST and SECOND inside them and by OUTSIDE between."""
    t = ragged_time(8 * NS, 2 * PS)
    up = trapezoid(t, [1 * NS], 150 * PS)
    dn = trapezoid(t, [5 * NS], 150 * PS)
    dummy = np.full(t.size, 0.6)
    dummy[(t > 1.05 * NS) & (t < 1.1 * NS)] += first
    dummy[(t > 5.05 * NS) & (t < 5.1 * NS)] += second
    dummy[(t > 3 * NS) & (t < 3.2 * NS)] += outside
    return t, up, dn, dummy


def test_excursion_inside_pulses_only():
    t, up, dn, dummy = dummy_case(1e-3, 2e-3)
    windows = pump.pulse_windows(t, up, dn, 0.6)
    assert len(windows) == 2
    assert pump.pulse_excursion(t, dummy, np.full(t.size, 0.6), windows) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3), (-3e-3, 1e-3), (1e-3, -3e-3)])
def test_excursion_worst_in_either_order_and_sign(first, second):
    t, up, dn, dummy = dummy_case(first, second)
    windows = pump.pulse_windows(t, up, dn, 0.6)
    assert pump.pulse_excursion(t, dummy, np.full(t.size, 0.6), windows) == pytest.approx(3e-3, rel=1e-9)


def test_excursion_window_stays_open_after_the_pulse():
    t, up, dn, dummy = dummy_case(0.0, 0.0)
    late = (t > 1.18 * NS) & (t < 1.2 * NS)
    dummy[late] += 4e-3
    windows = pump.pulse_windows(t, up, dn, 0.6)
    assert pump.pulse_excursion(t, dummy, np.full(t.size, 0.6), windows) == pytest.approx(4e-3, rel=1e-9)


def test_excursion_without_pulses_fails():
    t = ragged_time(8 * NS, 2 * PS)
    flat = np.zeros(t.size)
    with pytest.raises(MeasurementError):
        pump.pulse_excursion(t, flat, flat, pump.pulse_windows(t, flat, flat, 0.6))


# edges and pulse widths

def test_paired_errors_sign():
    t = ragged_time(20 * NS, 2 * PS)
    nominal = [2 * NS, 6 * NS, 10 * NS]
    ref = trapezoid(t, nominal, 2 * NS)
    fb = trapezoid(t, [2 * NS + 5 * PS, 6 * NS - 7 * PS, 10 * NS], 2 * NS, edge=46 * PS)
    errors = pump.paired_errors(pump.rising_crossings(t, ref, 0.6), pump.rising_crossings(t, fb, 0.6), nominal)
    assert errors == pytest.approx(np.array([5, -7, 0]) * PS, abs=0.05 * PS)


def test_paired_errors_missing_edge_fails():
    t = ragged_time(20 * NS, 2 * PS)
    nominal = [2 * NS, 6 * NS]
    ref = trapezoid(t, nominal, 2 * NS)
    fb = trapezoid(t, [2 * NS], 2 * NS)
    with pytest.raises(MeasurementError):
        pump.paired_errors(pump.rising_crossings(t, ref, 0.6), pump.rising_crossings(t, fb, 0.6), nominal)


def test_pulse_widths():
    t = ragged_time(10 * NS, 1 * PS)
    v = trapezoid(t, [1 * NS], 100 * PS) + trapezoid(t, [5 * NS], 250 * PS)
    widths = pump.pulse_widths(t, v, 0.6, [0.9 * NS, 4.9 * NS])
    assert widths == pytest.approx(np.array([100, 250]) * PS, abs=0.5 * PS)


def test_pulse_widths_missing_pulse_fails():
    t = ragged_time(10 * NS, 1 * PS)
    v = trapezoid(t, [1 * NS], 100 * PS)
    with pytest.raises(MeasurementError):
        pump.pulse_widths(t, v, 0.6, [0.9 * NS, 4.9 * NS])


def test_dc_current_is_the_mean_of_up_and_down(monkeypatch, tmp_path):
    asked = []

    def static(folder, points, states):
        asked.append((points, states))
        return {"up": np.array([250e-6]), "down": np.array([-270e-6])}

    monkeypatch.setattr(pump, "static_currents", static)
    assert pump.dc_current(0.672, tmp_path) == pytest.approx(260e-6)
    assert asked == [((0.672,), ("up", "down"))]


def test_dc_current_fails_on_a_reversed_pump(monkeypatch, tmp_path):
    monkeypatch.setattr(pump, "static_currents",
                        lambda folder, points, states: {"up": np.array([-250e-6]), "down": np.array([270e-6])})
    with pytest.raises(pump.MeasurementError):
        pump.dc_current(0.6, tmp_path)
