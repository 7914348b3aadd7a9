"""Known-answer checks of the loop bench's helpers, without ngspice."""

import math
import re

import numpy as np
import pytest

from waveforms import NS, PS

import boomspine
import osc
import measure
import ngspice

TARGET = boomspine.TARGET
LINE = dict(vctrl=0.6, freq=boomspine.TARGET, kvco=120e6, rise=45e-12)
PERIOD = 1 / boomspine.FREF


# Band search

def falling_line(top, step, kvco=150e6):
    """Line frequency at vctrl 0.6 V that falls by STEP a band code from TOP at code 0, and rises by
    KVCO with vctrl."""
    calls = []

    def frequency_at(band):
        calls.append(band)
        return float(top - step * band)

    def frequency_near(band, vctrl):
        calls.append((band, vctrl))
        return float(top - step * band + kvco * (vctrl - 0.6))
    return frequency_at, frequency_near, calls


@pytest.mark.parametrize("top, expected", [
    (TARGET + 10.4 * 30e6, 10),     # 8 GHz at 0.52 V in code 10 (one step) and 0.72 V in code 11 (two)
    (TARGET + 10.6 * 30e6, 11),     # 0.48 V in code 10 (two steps) and 0.68 V in code 11 (one)
    (TARGET + 23.2 * 30e6, 23),
    (TARGET + 23.8 * 30e6, 24),
])
def test_band_search_keeps_the_code_that_settles_nearer_mid(top, expected):
    frequency_at, frequency_near, calls = falling_line(top, 30e6)
    band, trials = osc.band_search(frequency_at, frequency_near)
    assert band == expected
    assert calls[0] == 16
    codes = [call for call in calls if not isinstance(call, tuple)]
    assert len(codes) <= 6
    assert len(set(codes)) == len(codes)
    assert set(trials) == set(codes)


def test_band_search_order_from_band_16():
    frequency_at, frequency_near, calls = falling_line(TARGET + 10.4 * 30e6, 30e6)
    osc.band_search(frequency_at, frequency_near)
    # 16 low, 8 high, 12 low, 10 high, 11 low; then 11 and its neighbour 10 at the track levels, where
    # 10 settles within one step, so 11 is not read at 0.8 V
    assert calls[:5] == [16, 8, 12, 10, 11]
    assert sorted(calls[5:]) == [(10, 0.5), (11, 0.7)]


def test_band_search_reads_the_outer_levels_when_neither_code_is_within_one_step():
    # 8 GHz at 0.45 V in code 10 and at 0.75 V in code 11: both two steps out, so the neighbour stays
    frequency_at, frequency_near, calls = falling_line(TARGET + 10.5 * 30e6, 30e6, kvco=100e6)
    assert osc.band_search(frequency_at, frequency_near)[0] == 10
    assert sorted(calls[5:]) == [(10, 0.4), (10, 0.5), (11, 0.7), (11, 0.8)]


def full_class_choice(frequency_at, frequency_near):
    """The search's choice with both codes' classes read in full, to hold the level-at-a-time reading to."""
    trials = {}
    band, code = 0, 0
    for bit in reversed(range(5)):
        code = band | 1 << bit
        trials[code] = frequency_at(code)
        if trials[code] >= TARGET:
            band = code
    last = code
    other = band + 1 if band == last else band
    if other > 31:
        return last
    trials.setdefault(other, frequency_at(other))
    last_class, other_class = (osc.settle_class(frequency_near, c, trials[c]) for c in (last, other))
    if min(last_class, other_class) == 2:
        return None
    return last if last_class < other_class else other


@pytest.mark.parametrize("kvco", [40e6, 100e6, 160e6, 300e6])
@pytest.mark.parametrize("offset", [0.05, 0.2, 0.35, 0.5, 0.65, 0.8, 0.95])
def test_band_search_chooses_as_the_full_classes_do(kvco, offset):
    frequency_at, frequency_near, _ = falling_line(TARGET + (10 + offset) * 30e6, 30e6, kvco=kvco)
    expected = full_class_choice(frequency_at, frequency_near)
    if expected is None:
        with pytest.raises(ngspice.SimulationError, match="band fault"):
            osc.band_search(frequency_at, frequency_near)
    else:
        assert osc.band_search(frequency_at, frequency_near)[0] == expected


def test_band_search_ties_keep_the_neighbour():
    # 8 GHz at 0.55 V in code 10 and at 0.65 V in code 11: both one step, so the neighbour (10) stays
    frequency_at, frequency_near, _ = falling_line(TARGET + 10.5 * 30e6, 30e6, kvco=300e6)
    assert osc.band_search(frequency_at, frequency_near)[0] == 10


def test_band_search_passes_over_a_band_that_never_reaches_8_ghz():
    # as at fast: code 18 is nearer 8 GHz at mid, but its tuning flattens below mid and stays above
    # 8 GHz, so the loop would rail; code 19 settles within one step of mid
    table = {16: 8.0598e9, 24: 7.8783e9, 20: 7.9653e9, 18: 8.0113e9, 19: 7.9871e9}

    def frequency_near(band, vctrl):
        return {18: {0.5: 8.0089e9, 0.4: 8.0081e9}, 19: {0.7: 8.0019e9, 0.8: 8.01e9}}[band][vctrl]

    band, _ = osc.band_search(lambda band: table[band], frequency_near)
    assert band == 19


def test_band_search_fails_when_both_codes_rail():
    table = {16: 8.0598e9, 24: 7.8783e9, 20: 7.9653e9, 18: 8.0113e9, 19: 7.9871e9}

    def frequency_near(band, vctrl):
        return {18: 8.0081e9, 19: 7.99e9}[band]

    with pytest.raises(ngspice.SimulationError, match="band fault"):
        osc.band_search(lambda band: table[band], frequency_near)


def test_band_search_at_the_ends():
    frequency_at, frequency_near, _ = falling_line(TARGET + 40 * 30e6, 30e6)
    with pytest.raises(ngspice.SimulationError, match="band fault"):
        osc.band_search(frequency_at, frequency_near)
    frequency_at, frequency_near, _ = falling_line(TARGET + 31.3 * 30e6, 30e6)
    assert osc.band_search(frequency_at, frequency_near)[0] == 31
    frequency_at, frequency_near, calls = falling_line(TARGET - 1e6, 30e6)
    assert osc.band_search(frequency_at, frequency_near)[0] == 0
    assert calls[:6] == [16, 8, 4, 2, 1, 0]


@pytest.mark.parametrize("bad", [math.nan, None, "8e9", -1.0])
def test_band_search_rejects_a_missing_frequency(bad):
    with pytest.raises(measure.MeasurementError):
        osc.band_search(lambda band: bad, lambda band, vctrl: 8e9)
    table = {16: 8.0598e9, 24: 7.8783e9, 20: 7.9653e9, 18: 8.0113e9, 19: 7.9871e9}
    with pytest.raises(measure.MeasurementError):
        osc.band_search(lambda band: table[band], lambda band, vctrl: bad)


# Preset

def linear_run(slope, zero, calls):
    """Preset run on a straight tuning line crossing 8 GHz at vctrl ZERO."""
    def run(vctrl):
        calls.append(vctrl)
        return dict(vctrl=vctrl, freq=TARGET + slope * (vctrl - zero), fb=None, rise=45 * PS)
    return run


def test_preset_converges_on_the_tuning_line():
    calls = []
    result, slope = boomspine.preset(12, TARGET - 8e6, 14, run=linear_run(150e6, 0.71, calls))
    assert abs(result["freq"] - TARGET) < boomspine.FREQUENCY_TOLERANCE
    assert result["vctrl"] == pytest.approx(0.71, abs=1e-3)
    assert slope == pytest.approx(150e6, rel=1e-6)
    # first pair around 0.6 V + 8 MHz / 120 MHz/V
    guess = 0.6 + 8e6 / 120e6
    assert sorted(calls[:2]) == pytest.approx([guess - 0.02, guess + 0.02])
    assert len(calls) == 3


def test_preset_on_a_curved_line_uses_the_local_slope():
    calls = []

    def run(vctrl):
        calls.append(vctrl)
        return dict(vctrl=vctrl, freq=TARGET + 60e6 * (vctrl - 0.5) + 300e6 * (vctrl - 0.5) ** 2, fb=None, rise=0)
    result, slope = boomspine.preset(12, TARGET - 1e6, 14, run=run)
    assert abs(result["freq"] - TARGET) < boomspine.FREQUENCY_TOLERANCE
    assert result["vctrl"] == pytest.approx(0.5, abs=0.5e6 / 60e6)
    assert slope == pytest.approx(60e6, rel=0.2)


def test_preset_gives_up_outside_the_control_range():
    with pytest.raises(ngspice.SimulationError):
        boomspine.preset(12, TARGET - 60e6, 14, run=linear_run(20e6, 1.6, []))


def test_preset_rejects_a_falling_line():
    with pytest.raises(ngspice.SimulationError):
        boomspine.preset(12, TARGET, 14, run=linear_run(-120e6, 0.6, []))


# Reference plan for the ten-cycle run

def test_reference_plan():
    fb = np.array([3.1, 7.1, 11.1, 15.1, 19.1]) * NS + 0.37 * PS
    plan = boomspine.reference_plan(fb, settled=11 * NS, period=4 * NS, early=60 * PS)
    edges = np.array(plan["edges"])
    assert plan["anchor"] == fb[2]
    np.testing.assert_allclose(edges[:3], fb[:3], rtol=0, atol=1e-18)
    assert plan["release"] == pytest.approx(fb[2] + 2 * NS, abs=1e-15)
    step = plan["step"]
    assert step == 3 + boomspine.LOCK_CYCLES
    # a phase step: every edge from the step on comes 60 ps early on the 4 ns grid
    grid = (edges[2:] - fb[2]) / (4 * NS)
    early = np.arange(edges.size)[2:] >= step
    np.testing.assert_allclose(grid[~early], np.round(grid[~early]), rtol=0, atol=1e-6)
    np.testing.assert_allclose((grid[early] * 4 * NS - np.round(grid[early]) * 4 * NS), -60 * PS, rtol=0,
                               atol=1e-3 * PS)
    assert edges[step] == pytest.approx(fb[2] + (boomspine.LOCK_CYCLES + 1) * 4 * NS - 60 * PS, abs=1e-15)
    # the last ten reference cycles leave the step out
    assert len(edges) - step - 1 == boomspine.CORRECTION_CYCLES + 1
    assert plan["stop"] == pytest.approx(edges[-1] + 2.4 * NS, abs=1e-15)


def test_reference_plan_without_a_settled_edge():
    with pytest.raises(ngspice.SimulationError):
        boomspine.reference_plan(np.array([3.1, 7.1]) * NS, settled=11 * NS)


# Drift before the early edge

def test_drift():
    assert boomspine.drift([0.0, 0.3 * PS, 0.55 * PS, 0.9 * PS]) == pytest.approx(0.3 * PS)
    assert boomspine.drift([0.0, -2 * PS, -4 * PS]) == pytest.approx(-2 * PS)
    with pytest.raises(measure.MeasurementError):
        boomspine.drift([1 * PS])


# Correction ratio from the filter's state

def filter_trace(charge_at, c1=20.6e-12, c2=1.6e-12, r1=14.1e3):
    """n1 and vctrl after a pump charge of CHARGE_AT(t), shared between C2 and C1 through R1."""
    t = np.linspace(0, 60 * NS, 60001)
    n1, vctrl = np.zeros_like(t), np.zeros_like(t)
    charge = charge_at(t)
    for k in range(1, t.size):
        dt = t[k] - t[k - 1]
        into = charge[k] - charge[k - 1]
        flow = (vctrl[k - 1] - n1[k - 1]) / r1 * dt
        vctrl[k] = vctrl[k - 1] + (into - flow) / c2
        n1[k] = n1[k - 1] + flow / c1
    return t, n1 + 0.6, vctrl + 0.6


def pump_record(errors, locked, icp, gain=1.0, start=10 * NS, period=4 * NS):
    """Filter trace of a pump that puts GAIN x ICP x (error - LOCKED) on vctrl at every edge."""
    def charge_at(t):
        total = 0 * t
        for k, error in enumerate(errors):
            width = gain * (error - locked)
            total = total + np.sign(width) * icp * np.clip(t - (start + k * period), 0, abs(width))
        return total
    return filter_trace(charge_at)


ERRORS = np.array([60, 55, 50.5, 46, 42, 38.5, 35, 32, 29.5, 27]) * PS
LOCKED = 1.5 * PS


@pytest.mark.parametrize("gain, expected", [(1.0, 1.0), (0.5, 0.5), (2.0, 2.0), (0.0, 0.0), (-1.0, -1.0)])
def test_correction_of_a_phase_step(gain, expected):
    icp = 260e-6
    t, n1, vctrl = pump_record(ERRORS, LOCKED, icp, gain)
    window = (10 * NS - 1 * NS, 10 * NS + 39 * NS)
    ratio = boomspine.correction(t, n1, vctrl, 20.6e-12, 1.6e-12, icp, ERRORS, LOCKED, window)
    assert ratio == pytest.approx(expected, abs=2e-3)


def test_correction_takes_each_error_less_the_locked_one():
    icp = 260e-6
    t, n1, vctrl = pump_record(ERRORS, 0.0, icp)
    window = (9 * NS, 49 * NS)
    # the same charge read against a locked error of 10 ps is larger per picosecond
    ratio = boomspine.correction(t, n1, vctrl, 20.6e-12, 1.6e-12, icp, ERRORS, 10 * PS, window)
    assert ratio == pytest.approx(np.sum(ERRORS) / np.sum(ERRORS - 10 * PS), rel=2e-3)


def test_correction_needs_the_whole_capacitance():
    # a C2 taken too small reads the charge low
    icp = 260e-6
    t, n1, vctrl = pump_record(ERRORS, LOCKED, icp)
    window = (9 * NS, 49 * NS)
    ratio = boomspine.correction(t, n1, vctrl, 20.6e-12, 1.2e-12, icp, ERRORS, LOCKED, window)
    assert ratio < 0.97


def test_correction_counts_only_the_window():
    icp = 260e-6
    t, n1, vctrl = pump_record(ERRORS, LOCKED, icp)
    ratio = boomspine.correction(t, n1, vctrl, 20.6e-12, 1.6e-12, icp, ERRORS[:5], LOCKED, (9 * NS, 29 * NS))
    assert ratio == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("window, errors, icp", [((50 * NS, 70 * NS), ERRORS, 260e-6),
                                                  ((20 * NS, 10 * NS), ERRORS, 260e-6),
                                                  ((10 * NS, 20 * NS), np.full(10, LOCKED), 260e-6),
                                                  ((10 * NS, 20 * NS), [], 260e-6),
                                                  ((10 * NS, 20 * NS), [1 * PS, np.nan], 260e-6),
                                                  ((10 * NS, 20 * NS), ERRORS, 0.0)])
def test_correction_rejects_bad_input(window, errors, icp):
    t, n1, vctrl = filter_trace(lambda t: 0 * t)
    with pytest.raises(measure.MeasurementError):
        boomspine.correction(t, n1, vctrl, 20.6e-12, 1.6e-12, icp, errors, LOCKED, window)


# Line cycles between feedback edges

def divided_record(periods, line_hz=8e9, step=2 * PS):
    """A line at LINE_HZ and an fb that rises after each count of line cycles in PERIODS."""
    count = sum(periods) + 4
    t = np.arange(0, (count + 1) / line_hz, step)
    line = np.sin(2 * np.pi * line_hz * t - 0.3)
    rises = np.cumsum([2] + list(periods))
    edges = (rises + 0.35) / line_hz
    fb = np.zeros_like(t)
    for edge in edges:
        fb = np.where((t >= edge) & (t < edge + 8 / line_hz), 1.2, fb)
    return t, line, fb


def test_line_cycles_between_fb_edges():
    t, line, fb = divided_record([32, 32, 32, 32])
    np.testing.assert_array_equal(boomspine.line_cycles(t, line, fb, 0.6), [32, 32, 32, 32])


@pytest.mark.parametrize("periods, worst", [([32, 33, 32, 32], 33), ([32, 32, 31, 32], 31),
                                             ([33, 32, 30], 30), ([30, 32, 33], 30), ([32, 34, 30], 34)])
def test_line_cycles_show_a_wrong_period(periods, worst):
    t, line, fb = divided_record(periods)
    counts = boomspine.line_cycles(t, line, fb, 0.6)
    np.testing.assert_array_equal(counts, periods)
    assert boomspine.worst_count(counts) == worst


def test_line_cycles_need_two_fb_edges():
    t, line, fb = divided_record([32])
    with pytest.raises(measure.MeasurementError):
        boomspine.line_cycles(t, line, fb, 0.6, start=t[-1] / 2)
    with pytest.raises(measure.MeasurementError):
        boomspine.worst_count([])
    with pytest.raises(measure.MeasurementError):
        boomspine.line_cycles(t, line[:-3], fb, 0.6)


# Ten-cycle comparison with the model

def test_step_difference_in_percent_of_the_step():
    model = np.array([60, 50, 42]) * PS
    assert boomspine.step_difference(model, model + np.array([0, 3, -6]) * PS, 60 * PS) == pytest.approx(10.0)
    assert boomspine.step_difference(model + np.array([0, 3, -6]) * PS, model, 60 * PS) == pytest.approx(10.0)
    for bad in ([60 * PS], [60 * PS, np.nan, 1 * PS]):
        with pytest.raises(measure.MeasurementError):
            boomspine.step_difference(bad, bad, 60 * PS)
    with pytest.raises(measure.MeasurementError):
        boomspine.step_difference(model, model[:2], 60 * PS)


def test_correction_over_model():
    model = np.array([60, 55, 50, 45, 40]) * PS
    assert boomspine.correction_over_model(model, model) == pytest.approx(1.0)
    # twice the loop gain corrects twice as far in the same cycles
    fast = np.array([60, 50, 40, 30, 20]) * PS
    assert boomspine.correction_over_model(fast, model) == pytest.approx(2.0)
    assert boomspine.correction_over_model(model, fast) == pytest.approx(0.5)
    # a reversed loop drifts away and reads below zero, a dead one zero
    assert boomspine.correction_over_model(np.array([60, 62, 64, 66, 68]) * PS, model) == pytest.approx(-0.4)
    assert boomspine.correction_over_model(np.full(5, 60 * PS), model) == 0
    with pytest.raises(measure.MeasurementError):
        boomspine.correction_over_model(model, np.full(5, 60 * PS))
    with pytest.raises(measure.MeasurementError):
        boomspine.correction_over_model(model, model[:3])


# Starting state

def test_check_start_passes_and_prints(capsys):
    boomspine.check_start("run", {"vctrl": 0.6004, "xtop.xfilter.n1": 0.5997}, {"vctrl": 0.6, "xtop.xfilter.n1": 0.6})
    assert "vctrl 0.6004 V" in capsys.readouterr().err


@pytest.mark.parametrize("values", [{"vctrl": 0.6, "filter": 0.0}, {"vctrl": 0.55, "filter": 0.6},
                                    {"vctrl": math.nan, "filter": 0.6}])
def test_check_start_fails_off_the_preset(values):
    with pytest.raises(ngspice.SimulationError):
        boomspine.check_start("run", values, {"vctrl": 0.6, "filter": 0.6})


def test_check_start_gives_vtrack_the_integrator_preset_tolerance():
    preset = {"vctrl": 0.6, "vtrack": 0.6}
    boomspine.check_start("run", {"vctrl": 0.6, "vtrack": 0.5959}, preset)
    boomspine.check_start("run", {"vctrl": 0.6, "vtrack": 0.6151}, preset)
    with pytest.raises(ngspice.SimulationError):
        boomspine.check_start("run", {"vctrl": 0.6, "vtrack": 0.579}, preset)
    with pytest.raises(ngspice.SimulationError):
        boomspine.check_start("run", {"vctrl": 0.5959, "vtrack": 0.6}, preset)


def test_check_start_fails_on_a_missing_node():
    with pytest.raises(KeyError):
        boomspine.check_start("run", {"vctrl": 0.6}, {"vctrl": 0.6, "filter": 0.6})


def test_transient_operating_point_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ngspice, "run", lambda deck, name, folder: "Warning: Transient op started\n")
    with pytest.raises(ngspice.SimulationError, match="transient"):
        boomspine.run_checked("* deck\n", "open", ["v(vctrl)"], {"vctrl": 0.6})


# Decks

def test_top_deck_holds_vctrl_with_the_pump_on():
    deck, signals = boomspine.top_deck("open", 12, 0.6543, 10 * NS, 14)
    lines = deck.splitlines()
    assert "Venable loop_enable 0 {vdd}" in lines
    assert "Vhold hold 0 0.65430" in lines
    assert "Vrelease release 0 dc 1" in lines
    # the only .ic is the idle state of the detector and divider, held while ngspice solves
    ic = [line for line in lines if line.startswith(".ic")]
    assert len(ic) == 1 and "vctrl" not in ic[0] and "xpfd.qbu" in ic[0]
    # the controller's reset pump code, 3
    assert {"Vicp0 icp0 0 {vdd}", "Vicp1 icp1 0 {vdd}", "Vicp2 icp2 0 {0}"} <= set(lines)
    assert {"v(vctrl)", "v(xtop.xfilter.n1)", "v(vtrack)"} <= set(signals)
    # tracking idle with the integrator held at its preset, as the controller holds it until lock
    assert {"Vtrack_preset track_preset 0 {vdd}", "Vtrack_up track_up 0 0", "Vtrack_dn track_dn 0 0"} <= set(lines)


def test_hold_source_release():
    lines = boomspine.hold_source(0.6, release=14 * NS)
    assert lines[2] == "Vrelease release 0 pwl(0 1 1.400000e-08 1 1.401000e-08 0)"


def test_settling_deck_first_feedback_edge():
    deck, _, preset = boomspine.settling_deck(dict(LINE, freq=TARGET + 1e6), 14)
    assert preset == {"vctrl": 0.6, "xfilter.n1": 0.6, "phase": 0.0}
    assert not any(line.startswith(".ic") for line in deck.splitlines())
    assert "Vicp0 icp0 0 {vdd}" in deck
    # the divider's sine rises through zero at 2 ns, and the bench lets go of vctrl 2 ns later
    offset = float(re.search(r"v\(phase\) \+ (-?[0-9.]+)\)", deck).group(1))
    phase = lambda t: (TARGET * t + offset) / boomspine.NDIV - 0.25
    assert math.sin(2 * math.pi * phase(2 * NS - 1 * PS)) < 0 < math.sin(2 * math.pi * phase(2 * NS + 1 * PS))
    assert "Vrelease release 0 pwl(0 1 4.000000e-09 1 4.010000e-09 0)" in deck
    assert "Bline 0 phase I = v(run) * (1.000000e+06 + 1.200000e+08 * (v(vctrl) - 0.60000))" in deck


# Operating point for .nodeset

def fake_op(monkeypatch, tmp_path, count, log="Note: Dynamic gmin stepping completed\n"):
    """ngspice replaced by a run that writes an operating point of COUNT inner nodes and the idle state."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("BOOMSPINE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(boomspine, "_operating_points", {})
    values = {"vctrl": 0.5997389, "xtop.xfilter.n1": 0.5997389, "vtrack": 0.6, "fb": 1.2,
              "n.xtop.xm1.nsg13_lv_nmos#bd": -0.1, **boomspine.idle_state()}
    values.update({f"xtop.node{k}": 0.001 * k for k in range(count)})
    names = list(values)

    def run(deck, name, folder):
        lines = ["Title: * fake", f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:",
                 "\t0\ttime\ttime", *[f"\t{k + 1}\tv({node})\tvoltage" for k, node in enumerate(names)],
                 "Values:", " 0\t0.0", *[f"\t{values[node]:.9e}" for node in names]]
        folder = ngspice.rundir(folder, name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "op.raw").write_text("\n".join(lines) + "\n")
        return log
    monkeypatch.setattr(ngspice, "run", run)


def test_operating_point_keeps_inner_nodes_only(monkeypatch, tmp_path):
    fake_op(monkeypatch, tmp_path, 150)
    values = boomspine.operating_point(14)
    assert len(values) == 150 + len(boomspine.idle_state())
    assert values["xtop.node120"] == pytest.approx(0.12)
    assert not {"vctrl", "fb", "xtop.xfilter.n1", "vtrack", "n.xtop.xm1.nsg13_lv_nmos#bd"} & set(values)
    deck, _ = boomspine.top_deck("open", 12, 0.65, 10 * NS, 14, nodeset=values)
    assert ".nodeset v(xtop.node120)=0.12" in deck.splitlines()


@pytest.mark.parametrize("count, log", [(20, "Note: Dynamic gmin stepping completed\n"),
                                        (150, "Warning: Dynamic gmin stepping failed\n"
                                              "Warning: source stepping failed\nNote: Transient op started\n")])
def test_operating_point_fails_without_a_true_one(monkeypatch, tmp_path, count, log):
    fake_op(monkeypatch, tmp_path, count, log)
    with pytest.raises(ngspice.SimulationError, match="node voltages printed|no operating point"):
        boomspine.operating_point(14)


def test_steady_feedback():
    run = dict(freq=8e9 + 0.2e6, fb=np.array([3.707, 7.7106, 11.7106, 15.7106, 19.7106]) * NS)
    np.testing.assert_allclose(boomspine.steady_feedback(run), run["fb"])
    # a short period before the anchor, as at slow while the line settles, is not the run's concern
    run["fb"] = np.array([1.383, 8.1632, 12.1608, 16.1603, 20.1603]) * NS
    np.testing.assert_allclose(boomspine.steady_feedback(run), run["fb"])
    run["fb"] = np.array([3.707, 7.7106, 11.7106, 15.7126, 19.7126]) * NS
    with pytest.raises(ngspice.SimulationError):
        boomspine.steady_feedback(run)
    run["fb"] = np.array([3.707, 7.7106, 11.7106, 15.7106]) * NS
    with pytest.raises(ngspice.SimulationError):
        boomspine.steady_feedback(run)


def test_settling_nodes():
    nodes = boomspine.settling_nodes({"xtop.xbandgap.va": 0.76, "xtop.iref": 0.36, "xtop.xswo.p1": 1.2,
                                      "xtop.dn": 1.2, "xtop.xfbdiv.c4g": 0.0, "fb": 1.2})
    assert nodes == {"xbandgap.va": 0.76, "iref": 0.36, "dn": 1.2}
    deck, _, _ = boomspine.settling_deck(LINE, 14, nodeset={"xbandgap.va": 0.76})
    assert ".nodeset v(xbandgap.va)=0.76" in deck.splitlines()


def test_settling_operating_point_tries_plain_then_the_whole_ip(monkeypatch):
    tried = []

    def node_voltages(deck, name):
        tried.append(".nodeset" in deck)
        if len(tried) == 1:
            return None
        return {"vctrl": 0.6, "xfilter.n1": 0.6, "phase": 0.0, "xbandgap.va": 0.76, "up": 0.0}
    monkeypatch.setattr(boomspine, "node_voltages", node_voltages)
    monkeypatch.setattr(boomspine, "operating_point", lambda tail: {"xtop.xbandgap.va": 0.75})
    values = boomspine.settling_operating_point(LINE, 14, 60 * PS)
    assert tried == [False, True]
    assert values == {"xbandgap.va": 0.76, "up": 0.0}


def test_settling_operating_point_fails_without_one(monkeypatch):
    monkeypatch.setattr(boomspine, "node_voltages", lambda deck, name: None)
    monkeypatch.setattr(boomspine, "operating_point", lambda tail: {"xtop.xbandgap.va": 0.75})
    with pytest.raises(ngspice.SimulationError):
        boomspine.settling_operating_point(LINE, 14, 60 * PS)


def test_loop_prints_the_runs_that_finish(monkeypatch, capsys):
    monkeypatch.setattr(boomspine.osc, "trim", lambda: {"tail_code": 14})
    monkeypatch.setattr(boomspine, "operating_point", lambda tail: {})
    monkeypatch.setattr(boomspine, "choose_band", lambda tail: (15, TARGET - 10e6))
    delays = {"reference": 150 * PS, "divider": 60 * PS, "receiver_power": 50e-6}
    monkeypatch.setattr(boomspine, "detector_delays", lambda: delays)
    monkeypatch.setattr(boomspine, "divider_rise", lambda: 45 * PS)
    monkeypatch.setattr(boomspine, "pair_runs", lambda band, freq, run: [
        dict(vctrl=0.66, freq=TARGET - 3e6), dict(vctrl=0.70, freq=TARGET + 3e6)])
    monkeypatch.setattr(boomspine, "open_loop", lambda *args: pytest.fail("no pair run beyond the first"))
    started = []

    def settling(line, tail):
        started.append(line)
        raise ngspice.SimulationError("settling: no operating point")
    monkeypatch.setattr(boomspine, "settling", settling)
    monkeypatch.setattr(boomspine, "step_run", lambda line, tail: {})
    monkeypatch.setattr(boomspine, "preset_and_cycles", lambda band, freq, pair, tail, vctrl: {
        "correction_ratio": 0.97, "cycles_per_ref": 32.0, "fb_cycles": 32, "skew_ps": 0.01, "power_mw": 23.9})
    slope_delays = []

    def charge_slope(vctrl, folder, delays=None):
        slope_delays.append(delays)
        return {}
    monkeypatch.setattr(boomspine.pump, "charge_slope", charge_slope, raising=False)
    monkeypatch.setattr(boomspine, "vctrl_load", lambda band, tail, vctrl: 0.4e-12)
    with pytest.raises(ngspice.SimulationError, match="settling"):
        boomspine.loop()
    printed = capsys.readouterr()
    out = printed.out
    # the charge slope takes the delays that the receiver's run measured, not a run of its own
    assert slope_delays == [delays]
    assert "receiver delay 150.0 ps" in printed.err
    assert "skew_ps = 0.01" in out and "fb_cycles = 32" in out
    assert "phase_error_ps" not in out and "model_error_pct" not in out
    # the settling deck's line runs through the two pair runs
    assert started[0]["vctrl"] == pytest.approx(0.68) and started[0]["kvco"] == pytest.approx(150e6)


# Local pair for the settling deck's tuning line

def curved_line(vctrl):
    """A tuning line whose slope rises from 100 MHz/V at 0.6 V by 500 MHz/V a volt."""
    return TARGET + 100e6 * (vctrl - 0.72) + 250e6 * ((vctrl - 0.6) ** 2 - 0.12 ** 2)


def test_local_pair_runs_again_when_8_ghz_lies_outside(monkeypatch):
    asked = []

    def pair_run(vctrl):
        asked.append(round(vctrl, 6))
        return dict(vctrl=vctrl, freq=curved_line(vctrl))
    # the search trial at 0.6 V and the design Kvco put the first pair at 0.66 and 0.70 V
    freq_mid = TARGET - 120e6 * 0.08
    runs, (vctrl, slope) = boomspine.local_pair(9, freq_mid, pair_run)
    assert asked[:2] == [0.66, 0.70] and len(asked) == 4
    low, high = sorted(run["vctrl"] for run in runs[-2:])
    assert low <= vctrl <= high
    assert vctrl == pytest.approx(0.72, abs=2e-3)
    # the local slope at 0.72 V, not the first pair's 140 MHz/V
    assert slope == pytest.approx(100e6 + 500e6 * 0.12, rel=0.02)


def test_local_pair_keeps_a_bracketing_first_pair():
    asked = []

    def pair_run(vctrl):
        asked.append(vctrl)
        return dict(vctrl=vctrl, freq=TARGET + 150e6 * (vctrl - 0.67))
    runs, (vctrl, slope) = boomspine.local_pair(9, TARGET - 120e6 * 0.07, pair_run)
    assert len(asked) == 2
    assert vctrl == pytest.approx(0.67) and slope == pytest.approx(150e6)
