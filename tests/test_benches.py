"""Checks of the oscillator, divider and top-level bench helpers without ngspice."""

import math
import re

import numpy as np
import pytest

from waveforms import NS, PS, ragged_time, sine

import boomspine
import decks
import divider
import measure
import ngspice
import osc
from measure import MeasurementError


# Waveform builders

def square(t, rises, period, low, high, edge=10 * PS):
    """Clock with linear edges centred on the given rising times and half a period high."""
    points, values = [], []
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2, rise + period / 2 + edge / 2]
        values += [low, high, high, low]
    return np.interp(t, points, values, left=low, right=low)


# Band overlap

def chain(widths, overlaps, top=8.9):
    """Tuning ranges falling with the code, each overlapping the one above by the given amount (GHz)."""
    low, high = [], []
    for code, width in enumerate(widths):
        upper = top if code == 0 else low[-1] + overlaps[code - 1]
        high.append(upper)
        low.append(upper - width)
    return low, high


@pytest.mark.parametrize("overlaps, where", [([0.12, 0.2, 0.2, 0.2], 0), ([0.2, 0.2, 0.12, 0.2], 2),
                                             ([0.2, 0.2, 0.2, 0.12], 3)])
def test_overlap_picks_worst_pair_anywhere(overlaps, where):
    low, high = chain([0.4] * 5, overlaps)
    share, code = osc.overlap(low, high)
    assert share == pytest.approx(0.3, abs=1e-9)
    assert code == where


def test_overlap_is_a_share_of_the_narrower_range():
    # pair 0 overlaps 0.1 GHz of a 0.25 GHz range (0.4), pair 1 overlaps 0.12 of 0.6 (0.2)
    low, high = chain([0.5, 0.25, 0.6, 0.6], [0.1, 0.24, 0.12])
    share, code = osc.overlap(low, high)
    assert share == pytest.approx(0.2, abs=1e-9)
    assert code == 2

    low, high = chain([0.5, 0.25, 0.6], [0.1, 0.24])
    assert osc.overlap(low, high) == (pytest.approx(0.4, abs=1e-9), 0)


def test_overlap_either_table_order():
    low, high = chain([0.4, 0.5, 0.3, 0.45], [0.2, 0.15, 0.09])
    expected = (pytest.approx(0.3, abs=1e-9), 2)
    assert osc.overlap(low, high) == expected
    assert osc.overlap(high, low) == expected
    assert osc.overlap(low[::-1], high[::-1]) == (pytest.approx(0.3, abs=1e-9), 0)


@pytest.mark.parametrize("gap, expected", [(0.0, 0.0), (-0.05, -0.125), (-0.2, -0.5)])
def test_overlap_gap_is_negative(gap, expected):
    low, high = chain([0.5, 0.4, 0.5], [0.2, gap])
    assert osc.overlap(low, high) == (pytest.approx(expected, abs=1e-9), 1)


@pytest.mark.parametrize("low, high", [([7.0, 7.3], [7.5]), (None, [7.5, 7.8]), ([7.0, "7.3"], [7.5, 7.8])])
def test_overlap_garbled_tables(low, high):
    with pytest.raises((TypeError, ValueError)):
        osc.overlap(low, high)


@pytest.mark.parametrize("low, high", [([], []), ([7.0], [7.5])])
def test_overlap_needs_two_codes(low, high):
    with pytest.raises(ValueError):
        osc.overlap(low, high)


def test_overlap_rejects_nan():
    low, high = chain([0.4] * 4, [0.2, 0.2, 0.2])
    low[2] = math.nan
    with pytest.raises(ValueError):
        osc.overlap(low, high)


def test_overlap_rejects_unequal_tables():
    low, high = chain([0.4] * 4, [0.2, 0.2, 0.2])
    with pytest.raises(ValueError):
        osc.overlap(low[:3], high)


# Band order and levels

def test_levels_bit_order():
    levels = osc._levels(0b00110, 5, "band", 1.2)
    assert levels == {"band0": 0.0, "band1": 1.2, "band2": 1.2, "band3": 0.0, "band4": 0.0}
    assert osc._levels(16, 5, "tail", 1.14) == {"tail0": 0.0, "tail1": 0.0, "tail2": 0.0, "tail3": 0.0,
                                                "tail4": 1.14}


def test_pwl_steps_only_on_change():
    line = osc._pwl("band0", "band0", [0.0, 1.2, 1.2, 0.0], [1 * NS, 2 * NS, 3 * NS])
    assert line == "Vband0 band0 0 pwl(0 0 1e-09 0 1.02e-09 1.2 3e-09 1.2 3.02e-09 0)"
    assert osc._pwl("tune", "tune", [0.3, 0.3], [1 * NS]) == "Vtune tune 0 pwl(0 0.3)"


# Tail current

@pytest.mark.parametrize("code, milliamps", [(0, 0.78), (1, 0.936), (16, 3.276), (31, 5.616)])
def test_tail_total(code, milliamps):
    assert osc.tail_total(code) == pytest.approx(milliamps * 1e-3, rel=1e-12)


def test_tail_total_missing_code():
    with pytest.raises(TypeError):
        osc.tail_total(None)


# Kicks

def test_kick_weights_fundamental():
    weights = osc.kick_weights(1)
    edge = math.sin(5 * math.pi / 16) / math.sin(7 * math.pi / 16)
    assert list(weights) == [5, 7, 9, 11]
    assert [weights[n] for n in (5, 7, 9, 11)] == pytest.approx([edge, 1.0, 1.0, edge], abs=1e-12)
    assert edge == pytest.approx(0.84776, abs=1e-5)


def test_kick_weights_second_mode_is_odd():
    weights = osc.kick_weights(2)
    inner = math.tan(math.pi / 8)
    assert [weights[n] for n in (5, 7, 9, 11)] == pytest.approx([1.0, inner, -inner, -1.0], abs=1e-12)


def test_kick_weights_without_a_mode():
    with pytest.raises(ZeroDivisionError):
        osc.kick_weights(0)
    with pytest.raises(TypeError):
        osc.kick_weights(None)


def test_kick_lines_current_and_direction():
    lines = osc._kick_lines({5: 1.0, 7: 0.5, 9: 0.0, 11: -1.0}, 25e-15)
    assert lines == ["Ikick5 n5 p5 pulse(0 0.005 1e-11 1p 1p 4e-12 1)",
                     "Ikick7 n7 p7 pulse(0 0.0025 1e-11 1p 1p 4e-12 1)",
                     "Ikick11 n11 p11 pulse(0 -0.005 1e-11 1p 1p 4e-12 1)"]


# Tail trim order

def threshold(passing_from):
    """Fake trial that passes from a code upward and records every code it is asked about."""
    asked = []

    def decide_at(code):
        asked.append(code)
        return code >= passing_from

    return decide_at, asked


@pytest.mark.parametrize("passing_from, chosen, tried", [
    (0, 0, [0]),
    (1, 1, [0, 2, 1]),
    (2, 2, [0, 2, 1]),
    (7, 7, [0, 2, 4, 6, 8, 7]),
    (8, 8, [0, 2, 4, 6, 8, 7]),
    (29, 29, list(range(0, 31, 2)) + [29]),
    (30, 30, list(range(0, 31, 2)) + [29]),
    (31, 31, list(range(0, 31, 2)) + [31]),
])
def test_trim_order_climbs_then_tries_the_code_below(passing_from, chosen, tried):
    decide_at, asked = threshold(passing_from)
    code, codes_tried = osc.trim_order(decide_at)
    assert code == chosen
    assert codes_tried == tried
    assert asked == tried


def test_trim_order_no_code_passes():
    decide_at, asked = threshold(32)
    code, codes_tried = osc.trim_order(decide_at)
    assert code is None
    assert codes_tried == asked == [0, 2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24, 26, 28, 30, 31]


def test_trim_order_range_and_step():
    # only one code below a passing one is tried, so 9 and 10 are never reached from 12
    decide_at, _ = threshold(9)
    assert osc.trim_order(decide_at, lowest=4, highest=20, step=4) == (11, [4, 8, 12, 11])
    decide_at, _ = threshold(12)
    assert osc.trim_order(decide_at, lowest=4, highest=20, step=4) == (12, [4, 8, 12, 11])
    decide_at, _ = threshold(21)
    assert osc.trim_order(decide_at, lowest=4, highest=22, step=4) == (21, [4, 8, 12, 16, 20, 22, 21])
    decide_at, _ = threshold(5)
    assert osc.trim_order(decide_at, lowest=5, highest=10) == (5, [5])


def test_trim_order_empty_range():
    decide_at, _ = threshold(0)
    with pytest.raises(IndexError):
        osc.trim_order(decide_at, lowest=10, highest=4)


# Trim look-ahead

def test_expected_pass_on_a_rising_line():
    assert osc.expected_pass([(8, -42.0), (10, -26.0)]) == pytest.approx(13.25)
    # order of the points does not matter, the last two codes do
    assert osc.expected_pass([(10, -26.0), (2, -70.0), (8, -42.0)]) == pytest.approx(13.25)


def test_expected_pass_unknown_while_flat_falling_or_short():
    assert osc.expected_pass([]) is None
    assert osc.expected_pass([(4, -60.0)]) is None
    assert osc.expected_pass([(4, -60.0), (6, -60.0)]) is None
    assert osc.expected_pass([(4, -50.0), (6, -60.0)]) is None
    assert osc.expected_pass([(4, -10.0), (6, 5.0)]) is None


def test_expected_pass_nan_fails():
    with pytest.raises(MeasurementError):
        osc.expected_pass([(4, -60.0), (6, math.nan)])


def fake_trials(monkeypatch, crossing):
    """osc.trial replaced by a detector input that rises 8 mV a code and crosses zero at CROSSING,
    with lines that fall below CROSSING - 3."""
    started, shorts = [], []

    def trial(code, band=16, short=False, **_):
        started.append(code)
        shorts.append(short)
        return dict(tail_code=code, band=band, tail_source="bias", amplitude_v=0.03 * code,
                    trend="falling" if code < crossing - 3 else "settled",
                    amplitudes={k: 0.03 * code for k in ("tap5", "tap7", "centre", "tap9", "tap11")},
                    peak_line_v=1.0, peak_device_v=1.1, tail_ma=0.1 * code, detector_mv=8.0 * (code - crossing),
                    amp_ok=code > crossing)

    monkeypatch.setattr(osc, "trial", trial)
    return started, shorts


@pytest.mark.parametrize("crossing, chosen", [(13.4, 14), (3.6, 4), (30.5, 31), (12.5, 13)])
def test_trim_look_ahead_keeps_the_order_and_stops_past_the_crossing(monkeypatch, crossing, chosen):
    started, _ = fake_trials(monkeypatch, crossing)
    result = osc.trim(workers=4)
    assert result["tail_code"] == chosen
    decide_at, asked = threshold(math.ceil(crossing))
    assert result["codes_tried"] == osc.trim_order(decide_at)[1]
    # the first four climb codes start blind; after that nothing runs beyond one step past the crossing
    wasted = [code for code in started if code not in result["codes_tried"]]
    assert all(code <= max(6, crossing + 2) for code in wasted)
    assert len(wasted) <= 3


def test_trim_starts_short_trials_only_until_a_line_does_not_fall(monkeypatch):
    started, shorts = fake_trials(monkeypatch, 13.4)
    result = osc.trim(workers=1)
    assert result["tail_code"] == 14
    # codes 0 to 10 fall; 12 is the first that does not, so 14 and 13 run without the short attempt
    assert dict(zip(started, shorts)) == {0: True, 2: True, 4: True, 6: True, 8: True, 10: True, 12: True,
                                          14: False, 13: False}
    started, shorts = fake_trials(monkeypatch, 13.4)
    osc.trim(workers=1, short=False)
    assert not any(shorts)


# Detectors

@pytest.mark.parametrize("missing", ["bias", "bandgap", "tap_buffer", "cml_divider", "amplitude_detector",
                                     "swo_segment", "swo_slice", "track_varactor"])
def test_oscillator_deck_fails_without_a_cell(tmp_path, monkeypatch, missing):
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    for path in (ngspice.ROOT / "build" / "cells").glob("*.spice"):
        if path.stem != missing:
            (cells / path.name).write_text(path.read_text())
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    with pytest.raises(ngspice.SimulationError, match=missing):
        osc._circuit(0.6, 16, 14, 1.2)


@pytest.mark.parametrize("code, expected", [(14, 10), (31, 23), (16, 11), (0, None)])
def test_margin_code_is_just_below_the_fraction(code, expected):
    if expected is None:
        with pytest.raises(ValueError):
            osc.margin_code(code)
        return
    assert osc.margin_code(code) == expected
    assert osc.tail_total(expected) <= 0.8 * osc.tail_total(code) < osc.tail_total(expected + 1)


def test_margin_code_out_of_range():
    with pytest.raises(ValueError):
        osc.margin_code(32)
    with pytest.raises(ValueError):
        osc.margin_code(-1)


def test_cell_detector_takes_the_settled_amp_ok():
    # the settled output decides, even where the comparator's offset goes against the small difference
    assert osc.cell_detector({"amp_ok": True, "detector_mv": -0.4})
    assert not osc.cell_detector({"amp_ok": False, "detector_mv": 0.4})
    with pytest.raises(ngspice.SimulationError):
        osc.cell_detector({"amplitude_v": 0.4, "detector_mv": 0.4})


def test_printed_currents():
    log = "\n".join(["Circuit: swo trim trial", "i(vitail1) = -1.25e-04", "i(vitail0) = 2.5e-04",
                     "No. of Data Rows : 3001"])
    assert osc._printed(log, ["i(vitail0)", "i(vitail1)"]) == [2.5e-4, -1.25e-4]
    with pytest.raises(ngspice.SimulationError):
        osc._printed(log, ["i(vitail0)", "i(vitail2)"])


# Peak voltage

def line_probes():
    """Three samples at the line's peak: p7 swings to 1.55 V, the neighbours to 1.5 V."""
    swing = np.array([1.2, 1.5, 0.9])
    return {"line_p8": swing, "line_n8": 2.4 - swing, "line_p9": swing.copy(), "line_n9": 2.4 - swing,
            "line_p7": np.array([1.2, 1.55, 0.85]), "line_n7": np.array([1.2, 0.85, 1.55]),
            "source7": np.array([0.3, 0.2, 0.2]), "vctrl": np.full(3, 0.6),
            "bank7_p": np.full(3, 0.1), "bank7_n": np.full(3, 0.1)}


def test_peak_voltage_line_only():
    assert osc.peak_voltage(line_probes()) == {"peak_line_v": pytest.approx(1.55), "peak_device_v": pytest.approx(1.55)}


@pytest.mark.parametrize("probe, sample, value, device", [
    ("source7", 1, -0.2, 1.75),     # p7 to the source
    ("source7", 2, -0.25, 1.8),     # n7 to the source
    ("vctrl", 2, -0.3, 1.85),       # n7 to vctrl
    ("vctrl", 1, 2.5, 1.65),        # vctrl above n7
    ("bank7_p", 0, 1.7, 1.7),       # switch node to ground
    ("bank7_n", 2, -0.35, 1.9),     # n7 to its switch node
    ("line_n9", 0, -1.6, 1.6),      # line node outside the peak
])
def test_peak_voltage_worst_device(probe, sample, value, device):
    probes = line_probes()
    probes[probe] = probes[probe].copy()
    probes[probe][sample] = value
    peak = osc.peak_voltage(probes)
    assert peak["peak_device_v"] == pytest.approx(device)
    assert peak["peak_line_v"] == pytest.approx(1.6 if probe == "line_n9" else 1.55)


def test_peak_voltage_missing_probe():
    probes = line_probes()
    del probes["bank7_n"]
    with pytest.raises(KeyError):
        osc.peak_voltage(probes)


def test_peak_voltage_rejects_nan():
    probes = line_probes()
    probes["source7"] = np.array([0.3, np.nan, 0.2])
    with pytest.raises(MeasurementError):
        osc.peak_voltage(probes)


# Envelope and frequency

def test_envelope_window():
    t = ragged_time(4 * NS, 2 * PS)
    v = sine(t, 8e9, amp=np.where(t < 2 * NS, 0.2, 0.35))
    assert osc.envelope(t, v, 2.1 * NS) == pytest.approx(0.35, rel=3e-3)
    assert osc.envelope(t, v, 0.5 * NS, 1.9 * NS) == pytest.approx(0.2, rel=3e-3)
    assert osc.frequency_of(t, v, 1 * NS) == pytest.approx(8e9, rel=1e-5)


# Growth rate

@pytest.mark.parametrize("rate", [2e9, 0.5e9, -1.5e9, -4e9])
def test_growth_rate(rate):
    t = ragged_time(2.4 * NS, 1 * PS, seed=4)
    v = 1e-3 * np.exp(rate * t) * sine(t, 8e9, phase=0.5)
    assert osc._growth_rate(t, v, 0.6 * NS, 2.2 * NS) == pytest.approx(rate, rel=2e-3)


def test_growth_rate_ignores_outside_window():
    t = ragged_time(3 * NS, 1 * PS, seed=5)
    envelope = np.where(t < 1 * NS, np.exp(-3e9 * t), np.exp(-3) * np.exp(1e9 * (t - 1 * NS)))
    v = envelope * sine(t, 7.9e9)
    assert osc._growth_rate(t, v, 1.1 * NS, 3 * NS) == pytest.approx(1e9, rel=2e-3)


def test_growth_rate_too_short_or_flat():
    t = ragged_time(2.4 * NS, 1 * PS)
    with pytest.raises(MeasurementError):
        osc._growth_rate(t, sine(t, 8e9), 1 * NS, 1.6 * NS)
    with pytest.raises(MeasurementError):
        osc._growth_rate(t, np.full_like(t, 0.1), 0.6 * NS, 2.2 * NS)


# Mode amplitudes

@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_mode_amplitudes(first, second):
    t = ragged_time(3 * NS, 1 * PS, seed=6)
    v = sine(t, 8e9, amp=first, phase=0.3) + sine(t, 16e9, amp=second, phase=1.1)
    found = osc.mode_amplitudes(t, v, 1 * NS)
    assert sorted(found) == [1, 2, 3]
    assert found[1][0] == pytest.approx(8e9, abs=40e6)
    assert found[2][0] == pytest.approx(16e9, abs=40e6)
    assert found[1][1] == pytest.approx(first, rel=1e-2)
    assert found[2][1] == pytest.approx(second, rel=1e-2)
    assert found[3][1] < 1e-3


def test_mode_amplitudes_after_start():
    t = ragged_time(4 * NS, 1 * PS, seed=7)
    v = np.where(t < 2 * NS, sine(t, 16e9, amp=0.5), sine(t, 8.2e9, amp=0.25)) + 0.6
    found = osc.mode_amplitudes(t, v, 2 * NS)
    assert found[1][0] == pytest.approx(8.2e9, abs=40e6)
    assert found[1][1] == pytest.approx(0.25, rel=1e-2)
    assert found[2][1] < 0.01 * 0.25


def test_mode_amplitudes_too_few_samples():
    t = ragged_time(3 * NS, 1 * PS)
    with pytest.raises(MeasurementError):
        osc.mode_amplitudes(t, sine(t, 8e9), t[-40])
    with pytest.raises(MeasurementError):
        osc.mode_amplitudes(t, sine(t, 8e9), 4 * NS)


def test_mode_amplitudes_rejects_nan():
    t = ragged_time(3 * NS, 1 * PS)
    v = sine(t, 8e9)
    v[2000] = np.nan
    with pytest.raises(MeasurementError):
        osc.mode_amplitudes(t, v, 1 * NS)


# Divider edges

def test_divider_crossings_match_measure():
    t = ragged_time(2 * NS, 3 * PS)
    v = sine(t, 4e9, amp=0.3, offset=0.6)
    for rising, edge in ((True, "rise"), (False, "fall")):
        np.testing.assert_allclose(divider.crossings(t, v, 0.7, rising), measure.crossings(t, v, 0.7, edge),
                                   rtol=0, atol=1e-6 * PS)
    lift = math.asin(0.1 / 0.3) / (2 * np.pi * 4e9)
    np.testing.assert_allclose(divider.crossings(t, v, 0.7), lift + np.arange(8) / 4e9, atol=0.05 * PS)
    np.testing.assert_allclose(divider.crossings(t, v, 0.7, False), 125 * PS - lift + np.arange(8) / 4e9,
                               atol=0.05 * PS)


def test_divider_crossings_none_is_empty():
    t = ragged_time(1 * NS, 3 * PS)
    assert divider.crossings(t, sine(t, 4e9, amp=0.3), 0.5).size == 0


def test_latest_before():
    edges = np.array([1.0, 2.0, 3.0, 4.0]) * NS
    assert divider.latest_before(edges, 3.5 * NS) == 3 * NS
    assert divider.latest_before(edges, 3 * NS) == 2 * NS
    assert divider.latest_before(edges, 9 * NS) == 4 * NS
    with pytest.raises(ngspice.SimulationError):
        divider.latest_before(edges, 1 * NS)
    with pytest.raises(ngspice.SimulationError):
        divider.latest_before(np.array([]), 1 * NS)


# Divider ratio check

VDD = 1.2


def stage_waves(t, d2_freq, fb_freq=None, stop=None):
    """d2 as a differential sine around zero, fb as a CMOS clock, both optionally stopped."""
    d2 = sine(t, d2_freq, amp=0.3, phase=0.2)
    if stop is not None:
        d2 = np.where(t < stop, d2, -0.3)
    waves = {"d2": d2}
    if fb_freq:
        rises = np.arange(0.3 * NS, t[-1], 1 / fb_freq)
        waves["fb"] = square(t, rises, 1 / fb_freq, 0.0, VDD)
    return waves


@pytest.mark.parametrize("d2_freq, expected", [(4e9, True), (8e9, False), (8e9 / 3, False), (2e9, False),
                                               (4.04e9, False), (3.96e9, False)])
def test_divides_by_two(d2_freq, expected):
    t = ragged_time(20 * NS, 2 * PS)
    assert divider.divides(t, stage_waves(t, d2_freq), VDD, 8e9, 2 * NS) is expected


def test_divides_stopped_stage():
    t = ragged_time(20 * NS, 2 * PS)
    assert not divider.divides(t, stage_waves(t, 4e9, stop=12 * NS), VDD, 8e9, 2 * NS)
    assert not divider.divides(t, stage_waves(t, 4e9, stop=19.5 * NS), VDD, 8e9, 2 * NS)
    assert divider.divides(t, stage_waves(t, 4e9, stop=19.8 * NS), VDD, 8e9, 2 * NS)
    assert not divider.divides(t, stage_waves(t, 4e9, stop=1.5 * NS), VDD, 8e9, 2 * NS)


def test_divides_tolerates_period_wobble():
    t = ragged_time(20 * NS, 1 * PS)
    wobble = 0.01 * np.sin(2 * np.pi * 0.5e9 * t) / (2 * np.pi * 0.5e9)
    v = np.sin(2 * np.pi * 4e9 * (t + wobble))
    assert divider.divides(t, {"d2": v}, VDD, 8e9, 2 * NS)


def test_divides_each_listed_stage_at_its_level():
    t = ragged_time(40 * NS, 5 * PS)
    good = stage_waves(t, 4e9, fb_freq=250e6)
    assert divider.divides(t, good, VDD, 8e9, 2 * NS, stages=("d2", "fb"))
    assert divider.divides(t, good, VDD, 8e9, 2 * NS, stages=("fb",))
    wrong = stage_waves(t, 4e9, fb_freq=500e6)
    assert divider.divides(t, wrong, VDD, 8e9, 2 * NS)
    assert not divider.divides(t, wrong, VDD, 8e9, 2 * NS, stages=("d2", "fb"))
    wrong["xfbdiv.c500m"] = wrong["fb"]
    assert divider.divides(t, wrong, VDD, 8e9, 2 * NS, stages=("d2", "xfbdiv.c500m"))


def test_divides_missing_stage():
    t = ragged_time(20 * NS, 2 * PS)
    with pytest.raises(KeyError):
        divider.divides(t, stage_waves(t, 4e9), VDD, 8e9, 2 * NS, stages=("d2", "fb"))


# Reference source

def pwl_points(line):
    """Times and levels of a PWL source, with {vdd} read as 1."""
    body = re.fullmatch(r"Vref ref_src 0 pwl\((.*)\)", line).group(1).split()
    times = np.array([float(x) for x in body[0::2]])
    levels = np.array([1.0 if x == "{vdd}" else float(x) for x in body[1::2]])
    return times, levels


def test_reference_source_edges():
    period = 1 / boomspine.FREF
    edges = [2.1 * NS, 2.1 * NS + period, 2.1 * NS + 2 * period - 60 * PS, 2.1 * NS + 3 * period]
    lines = decks.reference_source(edges)
    assert lines[1] == "Rref ref_src ref_in 50"
    times, levels = pwl_points(lines[0])
    assert times[0] == 0 and levels[0] == 0
    assert np.all(np.diff(times) > 0)
    assert set(levels) == {0.0, 1.0}
    np.testing.assert_allclose(measure.crossings(times, levels, 0.5, "rise"), edges, rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(times, levels, 0.5, "fall"), np.array(edges) + 2 * NS,
                               rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(times, levels, 0.1, "rise"), np.array(edges) - 12 * PS,
                               rtol=0, atol=1e-3 * PS)


def test_reference_source_late_edges_keep_resolution():
    edges = [600 * NS, 604 * NS - 60 * PS]
    times, levels = pwl_points(decks.reference_source(edges)[0])
    np.testing.assert_allclose(measure.crossings(times, levels, 0.5, "rise"), edges, rtol=0, atol=0.1 * PS)


def test_reference_source_without_edges():
    assert decks.reference_source([]) == ["Vref ref_src 0 0", "Rref ref_src ref_in 50"]


def test_reference_source_early_clearing_edge():
    edges = [20 * PS, 1.73 * NS, 5.73 * NS]
    times, levels = pwl_points(decks.reference_source(edges)[0])
    assert np.all(np.diff(times) > 0)
    np.testing.assert_allclose(measure.crossings(times, levels, 0.5, "rise"), edges, rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(times, levels, 0.5, "fall")[0], 1.73 * NS - 120 * PS,
                               rtol=0, atol=1e-3 * PS)




# ngspice runs

RESISTOR_DECK = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nset num_threads=1\nop\nprint v(b)\nquit\n.endc\n.end\n"


def test_run_keeps_its_own_cpu_time(tmp_path):
    log = ngspice.run(RESISTOR_DECK, "divider", tmp_path)
    assert re.search(r"v\(b\) = 7\.50*e-01", log)
    assert 0 <= ngspice.cpu_seconds(tmp_path, "divider") < 5
    with pytest.raises(ngspice.SimulationError, match="no CPU time"):
        ngspice.cpu_seconds(tmp_path, "other")


def test_run_time_out_fails(tmp_path):
    deck = RESISTOR_DECK.replace("op\nprint v(b)", "tran 1p 20u")
    with pytest.raises(ngspice.SimulationError, match="timed out"):
        ngspice.run(deck, "long", tmp_path, timeout=1)


def test_cpu_by_group_sums_each_folder():
    seconds = {"/runs/osc_trim/trial_t02_b16": 40.0, "/runs/osc_tuning/v3": 300.0,
               "/runs/osc_trim/trial_t04_b16": 45.5, "/runs/spur/spur": 7.0}
    assert ngspice.cpu_by_group(seconds) == {"osc_trim": (2, 85.5), "osc_tuning": (1, 300.0), "spur": (1, 7.0)}
    assert ngspice.cpu_by_group({}) == {}


def test_cpu_by_group_rejects_a_bare_folder():
    with pytest.raises(ngspice.SimulationError, match="outside any group"):
        ngspice.cpu_by_group({"/": 3.0})


# Trials reused within one bench run

def test_trim_hands_back_every_finished_trial(monkeypatch):
    started, _ = fake_trials(monkeypatch, 13.4)
    result = osc.trim(workers=4)
    assert sorted(result["trial_runs"]) == sorted(set(started))
    assert set(result["codes_tried"]) <= set(result["trial_runs"])
    assert all(run["tail_code"] == code for code, run in result["trial_runs"].items())


def trial_record(code, band=16):
    return dict(tail_code=code, band=band, tail_source="bias", amplitude_v=0.4, tail_ma=2.0 + code / 8,
                amplitudes={}, peak_line_v=1.0, peak_device_v=1.2 + code / 100)


@pytest.fixture
def counted_trials(monkeypatch):
    calls = []

    def trial(code, band=16, vctrl=osc.VCTRL_MID, name=None, **_):
        calls.append(("trial", code, name))
        return trial_record(code, band)

    def line_run(code, band=16, vctrl=osc.VCTRL_MID, name=None, **_):
        calls.append(("line", code, name))
        return dict(trial_record(code, band), peak_device_v=1.5)

    monkeypatch.setattr(osc, "trial", trial)
    monkeypatch.setattr(osc, "line_run", line_run)
    return calls


def test_first_trial_peak_reuses_the_trims_code_16(counted_trials):
    runs = {14: trial_record(14), 16: trial_record(16)}
    assert osc.first_trial_peak(trials=runs)["peak_device_v"] == pytest.approx(1.36)
    assert counted_trials == []
    assert osc.first_trial_peak(trials={14: trial_record(14)})["peak_device_v"] == pytest.approx(1.5)
    assert counted_trials == [("line", 16, "first_trial_t16")]


class MarginRunsStarted(Exception):
    pass


def test_start_margin_starts_no_trial(monkeypatch, counted_trials):
    names = []

    def run(deck, name, *_, **__):
        names.append(name)
        raise MarginRunsStarted

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(MarginRunsStarted):
        osc.start_margin(14, 2.6, workers=1)
    assert sorted(names) == ["margin_off", "margin_on"]
    assert counted_trials == []
