"""Known answers for the model's fitter, loop ends, step comparison and tracking summary."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import behavioural  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import model_figures  # noqa: E402
import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def measured_case():
    return json.loads((CASES / "model_measured_design.json").read_text())


# Fitter

def test_curve_span_sets_the_shape():
    # a curve run 10% wider than the table's band: the shape keeps its own share of its span
    case = measured_case()
    case["curve_hz"] = {"0.3": 7.967e9, "0.5": 7.988e9, "0.6": 8.0e9, "0.7": 8.012e9, "0.9": 8.033e9}
    params = fit.fit(case)
    assert params["shape"]["values"][1] == pytest.approx(-12e6 / 66e6, rel=1e-9)
    assert params["shape"]["slopes_per_v"][2] == pytest.approx(120e6 / 66e6, rel=1e-9)
    assert params["span_hz"][16] == pytest.approx(60e6, rel=1e-9)


def test_band_table_and_shape():
    params = fit.fit(measured_case())
    # band 16 runs 7.97 to 8.03 GHz with 8.0 GHz at 0.6 V, so its shape is -0.5 and 0.5 at the ends
    assert params["band_hz"][16] == pytest.approx(8.0e9, rel=1e-12)
    assert params["span_hz"][16] == pytest.approx(60e6, rel=1e-9)
    assert params["shape"]["values"] == pytest.approx([-0.5, -0.2, 0.0, 0.2, 0.5], abs=1e-9)
    # 120 MHz/V over a 60 MHz span is 2 per volt
    assert params["shape"]["slopes_per_v"][1:4] == pytest.approx([2.0, 2.0, 2.0], rel=1e-9)
    # band 20 sits 1.4% below band 16 and keeps its own span
    assert params["band_hz"][20] == pytest.approx(8.0e9 * (1 - 0.014), rel=1e-12)


def test_outer_slopes_follow_the_end_segments():
    params = fit.fit(measured_case())
    # chord 0.3 to 0.5 V is 0.3 / 0.2 = 1.5 per volt, so the end slope is 2 * 1.5 - 2 = 1
    assert params["shape"]["slopes_per_v"][0] == pytest.approx(1.0, rel=1e-9)
    assert params["shape"]["slopes_per_v"][4] == pytest.approx(1.0, rel=1e-9)


def test_unequal_band_curve():
    case = measured_case()
    case["curve_hz"] = {"0.3": 7.97e9, "0.5": 7.99e9, "0.6": 8.0e9, "0.7": 8.015e9, "0.9": 8.03e9}
    case["kvco_hz_per_v"] = {"0.5": 80e6, "0.6": 120e6, "0.7": 160e6}
    params = fit.fit(case)
    assert params["shape"]["values"][1] == pytest.approx(-10e6 / 60e6, rel=1e-9)
    assert params["shape"]["values"][3] == pytest.approx(15e6 / 60e6, rel=1e-9)
    assert params["shape"]["slopes_per_v"][1] == pytest.approx(80e6 / 60e6, rel=1e-9)
    assert params["shape"]["slopes_per_v"][3] == pytest.approx(160e6 / 60e6, rel=1e-9)
    assert params["kvco_hz_per_v"] == {"0.5": 80e6, "0.6": 120e6, "0.7": 160e6}


def test_track_relative_shift():
    params = fit.fit(measured_case())
    assert params["track"]["relative"] == pytest.approx([-0.015, 0.0, 0.016], rel=1e-9)


def test_amplitude_slope_from_band_amplitudes():
    # 0.40 V at band 8 falling to 0.32 V at band 24: -5 mV a code, 0.36 V at band 16
    table = fit.amplitude_table([(0, 0.1), (4, 0.3)], band_amplitudes=[(8, 0.40), (24, 0.32)])
    assert table["band_slope"] == pytest.approx(-0.005 / 0.36, rel=1e-9)
    assert table["tail_codes"] == [0, 4]
    unsorted = fit.amplitude_table([(4, 0.3), (0, 0.1)])
    assert unsorted["centre_v"] == [0.1, 0.3]


def test_design_values_are_listed():
    case = measured_case()
    case["track_current_a"] = 4e-9
    params = fit.fit(case)
    assert params["track_current_a"] == 4e-9
    assert "track_current_a" not in params["design_values"]
    assert "bg_ok_s" in params["design_values"]


def test_no_track_gain_without_a_measured_varactor(tmp_path):
    case = measured_case()
    del case["track_hz"]
    params = fit.fit(case)
    assert params["track"]["relative"] == [0.0, 0.0, 0.0]
    assert params["track"]["measured"] is False
    assert "track" not in params["design_values"]
    measured = fit.fit(measured_case())["track"]
    assert measured["measured"] is True
    assert measured["relative"] == pytest.approx([-0.015, 0.0, 0.016], rel=1e-9)


def test_tracking_refuses_a_set_without_a_measured_track_gain(tmp_path, monkeypatch):
    cold = dict(lock=np.ones(3), tail=np.full(3, 13), band=np.full(3, 17), icp=np.full(3, 3))
    case = measured_case()
    del case["track_hz"]
    stand_in = json.loads((CASES / "model_params_tt.json").read_text())
    for params in (fit.fit(case), stand_in, {key: value for key, value in stand_in.items() if key != "track"}):
        with pytest.raises(behavioural.ModelError):
            model_figures.tracking(params, tmp_path, cold)

    # a measured set gets past the check to the locked start
    class Reached(Exception):
        pass

    def locked_state(params, cold):
        raise Reached

    monkeypatch.setattr(model_figures, "locked_state", locked_state)
    with pytest.raises(Reached):
        model_figures.tracking(fit.fit(measured_case()), tmp_path, cold)


# Partial bank table

def inverse_square_bank(top=8.4e9, step=0.01):
    """A bank whose 1/f^2 rises by STEP of band 0's with every code, 1% higher in f at 0.9 V."""
    low = [top / math.sqrt(1 + step * band) for band in range(32)]
    return [(freq, 1.01 * freq) for freq in low]


def test_partial_table_interpolates_one_over_f_squared():
    full = inverse_square_bank()
    low, high = fit.bank_table({str(band): full[band] for band in (31, 0, 16, 8, 24)})
    assert low == pytest.approx([row[0] for row in full], rel=1e-12)
    assert high == pytest.approx([row[1] for row in full], rel=1e-12)
    # a straight line in f would read band 4 4.5 MHz high
    assert 0.5 * (full[0][0] + full[8][0]) - low[4] == pytest.approx(4.55e6, rel=0.01)


def test_partial_table_extends_the_line_beyond_its_bands():
    full = inverse_square_bank()
    low, high = fit.bank_table({band: full[band] for band in (16, 8, 12, 14, 15)})
    assert low == pytest.approx([row[0] for row in full], rel=1e-12)
    assert high == pytest.approx([row[1] for row in full], rel=1e-12)


def test_partial_table_keeps_each_measured_band():
    full = inverse_square_bank()
    partial = {band: full[band] for band in (0, 8, 16, 24, 31)}
    partial[8] = (2 * full[8][0], 2 * full[8][1])
    low, high = fit.bank_table(partial)
    assert low[8] == pytest.approx(2 * full[8][0], rel=1e-12)
    assert high[8] == pytest.approx(2 * full[8][1], rel=1e-12)
    # band 4 sits half-way in 1/f^2 between band 0 and the doubled band 8, band 12 between it and 16
    assert low[4] == pytest.approx((0.5 / full[0][0] ** 2 + 0.5 / (2 * full[8][0]) ** 2) ** -0.5, rel=1e-12)
    assert low[12] == pytest.approx((0.5 / (2 * full[8][0]) ** 2 + 0.5 / full[16][0] ** 2) ** -0.5, rel=1e-12)
    assert low[20] == pytest.approx(full[20][0], rel=1e-12)


def test_partial_table_extends_along_the_line_of_all_its_bands():
    full = inverse_square_bank()
    bands = (8, 12, 16)
    partial = {band: full[band] for band in bands}
    partial[12] = (2 * full[12][0], 2 * full[12][1])
    low, _ = fit.bank_table(partial)
    inverse = [1 / partial[band][0] ** 2 for band in bands]
    slope = np.polyfit(bands, inverse, 1)[0]
    # the least-squares slope through 8, 12 and 16 is that of 8 and 16 alone
    assert slope == pytest.approx((inverse[2] - inverse[0]) / 8, rel=1e-9)
    assert low[0] == pytest.approx((inverse[0] - 8 * slope) ** -0.5, rel=1e-12)
    assert low[31] == pytest.approx((inverse[2] + 15 * slope) ** -0.5, rel=1e-12)
    assert low[0] == pytest.approx(full[0][0], rel=1e-12)
    assert low[10] == pytest.approx((0.5 * inverse[0] + 0.5 * inverse[1]) ** -0.5, rel=1e-12)


def test_partial_and_full_tables_fit_alike():
    case = measured_case()
    full = fit.fit(case)
    case["tuning_table"] = {str(band): row for band, row in enumerate(case["tuning_table"])}
    assert fit.fit(case)["band_hz"] == pytest.approx(full["band_hz"], rel=1e-12)
    case["tuning_table"] = {band: case["tuning_table"][str(band)] for band in (16, 20)}
    partial = fit.fit(case)
    assert partial["band_hz"][16] == pytest.approx(full["band_hz"][16], rel=1e-12)
    assert partial["span_hz"][20] == pytest.approx(full["span_hz"][20], rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda table: [table.pop(band) for band in (0, 8, 16, 24)],
    lambda table: table.clear(),
    lambda table: table.__setitem__("x", (8e9, 8.1e9)),
    lambda table: table.__setitem__(32, (8e9, 8.1e9)),
    lambda table: table.__setitem__("-1", (8e9, 8.1e9)),
    lambda table: table.__setitem__("8.5", (8e9, 8.1e9)),
    lambda table: table.__setitem__("16", (8e9, 8.1e9)),
    lambda table: table.__setitem__(8, (8.2e9,)),
    lambda table: table.__setitem__(8, (8.2e9, float("nan"))),
    lambda table: table.__setitem__(8, (-8.2e9, 8.3e9)),
    lambda table: table.__setitem__(8, ("8.2e9", 8.3e9)),
    lambda table: table.__setitem__(8, (8.3e9, 8.2e9)),
])
def test_garbled_partial_table_fails(change):
    table = {band: row for band, row in enumerate(inverse_square_bank()) if band in (0, 8, 16, 24, 31)}
    change(table)
    with pytest.raises(fit.FitError):
        fit.tuning_shape(table, {"0.3": 7.97e9, "0.5": 7.988e9, "0.6": 8.0e9, "0.7": 8.012e9, "0.9": 8.03e9},
                         {"0.5": 120e6, "0.6": 120e6, "0.7": 120e6})


def test_tuning_table_of_another_kind_fails():
    for table in ("8e9", None, 8e9):
        with pytest.raises(fit.FitError):
            fit.bank_table(table)


@pytest.mark.parametrize("key", ["tuning_table", "curve_hz", "kvco_hz_per_v", "trim", "icp_a", "offset_s", "filter"])
def test_missing_figure_fails(key):
    case = measured_case()
    del case[key]
    with pytest.raises(fit.FitError):
        fit.fit(case)


@pytest.mark.parametrize("change", [
    lambda case: case["tuning_table"].pop(),
    lambda case: case["tuning_table"][3].__setitem__(1, float("nan")),
    lambda case: case["tuning_table"][3].reverse(),
    lambda case: case["curve_hz"].__setitem__("0.7", 7.9e9),
    lambda case: case["curve_hz"].pop("0.6"),
    lambda case: case["curve_hz"].pop("0.9"),
    lambda case: case.__setitem__("curve_band", 32),
    lambda case: case["track_hz"].__setitem__("1.0", 7.0e9),
    lambda case: case.__setitem__("icp_a", "260u"),
    lambda case: case.__setitem__("trim", [[3, 0.2]]),
])
def test_garbled_figure_fails(change):
    case = measured_case()
    change(case)
    with pytest.raises(fit.FitError):
        fit.fit(case)


# Loop at both ends of the in-lock range

def test_worst_end_picks_the_end_nearest_a_limit():
    values = dict(icp=260e-6, r1=14.1e3, c1=20.6e-12, c2=1.6e-12)
    low_kvco, high_kvco = 100e6, 140e6
    low = loop.figures(low_kvco, **values)
    high = loop.figures(high_kvco, **values)
    for ends in ({0.5: low_kvco, 0.7: high_kvco}, {0.5: high_kvco, 0.7: low_kvco}):
        result = loop.worst_end(ends, **values)
        # 2.67 MHz sits 0.17 MHz above 2.5; 3.69 MHz sits 0.31 MHz below 4
        assert result["bw_mhz"] == pytest.approx(low["bw_mhz"], rel=1e-9)
        assert result["pm_deg"] == pytest.approx(min(low["pm_deg"], high["pm_deg"]), rel=1e-9)
        assert ends[result["bw_vctrl"]] == low_kvco


def test_worst_end_outside_the_range_wins():
    values = dict(icp=260e-6, r1=14.1e3, c1=20.6e-12, c2=1.6e-12)
    result = loop.worst_end({0.5: 120e6, 0.7: 240e6}, **values)
    assert result["bw_mhz"] == pytest.approx(loop.figures(240e6, **values)["bw_mhz"], rel=1e-9)
    assert result["bw_mhz"] > 4


def test_worst_end_needs_two_ends():
    with pytest.raises(ValueError):
        loop.worst_end({0.6: 120e6}, icp=260e-6, r1=14.1e3, c1=20.6e-12, c2=1.6e-12)


# Phase-step comparison

def step_response(t, step, rate=1 / 300e-9, offset=-3e-12):
    """A first-order recovery from a reference step, fb minus reference, with a static offset."""
    return np.where(t < 0, offset, offset - step * np.exp(-np.clip(t, 0, None) * rate))


def test_identical_responses_read_zero():
    t = np.arange(-20, 300) * 4e-9
    wave = (t, step_response(t, 60e-12))
    assert model_figures.step_error_pct(wave, wave, 60e-12) == pytest.approx(0, abs=1e-9)


def test_known_difference_reads_as_its_share():
    t = np.arange(-20, 300) * 4e-9
    model = (t, step_response(t, 60e-12))
    transistor = (t, step_response(t, 60e-12) + np.where(t >= 0, 9e-12, 0))
    # 9 ps of 60 ps is 15%, in either order, and a static offset does not count
    assert model_figures.step_error_pct(model, transistor, 60e-12) == pytest.approx(15, rel=1e-9)
    assert model_figures.step_error_pct(transistor, model, 60e-12) == pytest.approx(15, rel=1e-9)
    shifted = (t, step_response(t, 60e-12, offset=5e-12))
    assert model_figures.step_error_pct(model, shifted, 60e-12) == pytest.approx(0, abs=1e-9)


def test_slower_response_reads_its_largest_gap():
    t = np.arange(-20, 300) * 4e-9
    fast = (t, step_response(t, 60e-12, rate=1 / 200e-9))
    slow = (t, step_response(t, 60e-12, rate=1 / 400e-9))
    # exp(-t/400n) - exp(-t/200n) peaks at 0.25, where exp(-t/400n) = 0.5
    assert model_figures.step_error_pct(fast, slow, 60e-12) == pytest.approx(25, abs=0.05)


def test_swapped_sign_fails_the_limit():
    t = np.arange(-20, 300) * 4e-9
    model = (t, step_response(t, 60e-12))
    swapped = (t, step_response(t, -60e-12))
    assert model_figures.step_error_pct(model, swapped, 60e-12) > 190


def test_different_sampling_is_interpolated():
    fine = np.arange(-80, 1200) * 1e-9
    coarse = np.arange(-20, 300) * 4e-9
    value = model_figures.step_error_pct((fine, step_response(fine, 60e-12)),
                                         (coarse, step_response(coarse, 60e-12)), 60e-12)
    assert value < 0.1


@pytest.mark.parametrize("model, step", [
    (None, 60e-12),
    ((), 60e-12),
    ((np.arange(0, 300) * 4e-9, np.zeros(300)), 60e-12),
    ((np.arange(-20, 60) * 4e-9, np.zeros(80)), 60e-12),
    ((np.arange(-20, 300) * 4e-9, np.full(320, np.nan)), 60e-12),
    ((np.arange(-20, 300) * 4e-9, np.zeros(320)), 0.0),
])
def test_missing_or_garbled_response_fails(model, step):
    t = np.arange(-20, 300) * 4e-9
    with pytest.raises(measure.MeasurementError):
        model_figures.step_error_pct(model, (t, step_response(t, 60e-12)), step)


def test_response_by_cycle_samples_reference_edges():
    fref = 250e6
    t = np.arange(0, 2001) * 1e-9
    error = 1e-12 * t / 1e-6
    times, values = model_figures.response_by_cycle(t, error, 1.004e-6, fref)
    assert times[0] == pytest.approx(-80e-9, abs=1e-15)
    assert times[20] == pytest.approx(0, abs=1e-15)
    assert np.allclose(np.diff(times), 4e-9)
    assert times[-1] == pytest.approx(0.996e-6, abs=1e-15)
    assert values == pytest.approx(1e-12 * (times + 1.004e-6) / 1e-6, rel=1e-9)
    with pytest.raises(Exception):
        model_figures.response_by_cycle(t, error, 0.05e-6, fref)


# Tracking summary

def tracking_case(bump=0.4e-12, slip_at=None):
    t = np.arange(0, 30000) * 1e-8
    start = 10e-6
    error = np.full(t.size, -3e-12) + bump * np.sin(np.pi * np.clip((t - start) / 200e-6, 0, 1))
    if slip_at is not None:
        error[t >= slip_at] += 4e-9
    vctrl = 0.6 + 0.12 * np.sin(np.pi * np.clip((t - start) / 200e-6, 0, 1))
    lock = np.ones(t.size)
    up = ((vctrl > 0.7) | ((t > 150e-6) & (t < 170e-6))).astype(float)
    down = np.zeros(t.size)
    return t, error, vctrl, lock, up, down, start


def test_tracking_error_and_window():
    t, error, vctrl, lock, up, down, start = tracking_case()
    summary = model_figures.track_summary(t, error, vctrl, lock, up, down, start, 250e6)
    assert summary["error_ps"] == pytest.approx(0.4, rel=1e-3)
    assert summary["slips"] == 0
    assert summary["lock_held"]
    assert summary["left"] and summary["back"]
    assert summary["high"] == pytest.approx(0.72, abs=1e-4)


def test_tracking_counts_a_slip_and_a_lost_lock():
    t, error, vctrl, lock, up, down, start = tracking_case(slip_at=100e-6)
    lock[t > 120e-6] = 0
    summary = model_figures.track_summary(t, error, vctrl, lock, up, down, start, 250e6)
    assert summary["slips"] == 1
    assert not summary["lock_held"]
    assert summary["back"]
    vctrl[-1] = 0.71
    assert not model_figures.track_summary(t, error, vctrl, lock, up, down, start, 250e6)["back"]
    assert summary["error_ps"] > 3000


def test_tracking_without_a_baseline_fails():
    t, error, vctrl, lock, up, down, start = tracking_case()
    with pytest.raises(measure.MeasurementError):
        model_figures.track_summary(t, error, vctrl, lock, up, down, 0.0, 250e6)
    with pytest.raises(measure.MeasurementError):
        model_figures.track_summary(t, error[:-1], vctrl, lock, up, down, start, 250e6)


# Transistor figures for the fit

def test_detector_threshold_between_codes():
    amplitudes = {0: 0.10, 2: 0.20, 4: 0.36, 3: 0.30}
    assert model_figures.detector_threshold(amplitudes, 4) == pytest.approx(0.33)
    assert model_figures.detector_threshold({0: 0.1, 2: 0.4}, 2) == pytest.approx(0.4)
    with pytest.raises(fit.FitError):
        model_figures.detector_threshold(amplitudes, None)
    with pytest.raises(fit.FitError):
        model_figures.detector_threshold(amplitudes, 6)


def test_local_kvco_from_centred_differences():
    # 80 MHz/V below 0.6 V, 160 MHz/V above it
    points = {v: 8e9 + (80e6 * (v - 0.6) if v <= 0.6 else 160e6 * (v - 0.6))
              for v in (0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75)}
    kvco = model_figures.local_kvco(points)
    assert kvco[0.5] == pytest.approx(80e6, rel=1e-9)
    assert kvco[0.6] == pytest.approx(120e6, rel=1e-9)
    assert kvco[0.7] == pytest.approx(160e6, rel=1e-9)
    del points[0.75]
    with pytest.raises(fit.FitError):
        model_figures.local_kvco(points)


def test_local_fit_is_one_straight_line():
    params = fit.local(8.0e9, 0.65, 150e6, 250e-6, -2e-12, dict(r1_ohm=14e3, c1_f=20e-12, c2_f=1.6e-12),
                       1.2, 46e-12)
    # f(0.65 V) = 8 GHz, so f(0.6 V) = 8 GHz - 7.5 MHz in every band
    assert params["band_hz"] == pytest.approx([8.0e9 - 7.5e6] * 32, rel=1e-12)
    assert params["span_hz"][0] * params["shape"]["slopes_per_v"][2] == pytest.approx(150e6, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.local(8.0e9, 0.65, -150e6, 250e-6, 0, dict(r1_ohm=1, c1_f=1, c2_f=1), 1.2, 46e-12)


def clock(t, edges, width=2e-9, ramp=30e-12):
    """Rail-to-rail clock rising at the given edges, with straight ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / ramp + 0.5, 0, 1) - np.clip((t - edge - width) / ramp + 0.5, 0, 1)
    return 1.2 * v


def test_transistor_response_reads_each_edge():
    t = np.arange(0, 200e-9, 1e-12)
    reference = 1.94e-9 + 4e-9 * np.arange(48)
    lag = np.where(np.arange(48) < 20, 5e-12, 5e-12 - 60e-12 * np.exp(-(np.arange(48) - 20) / 10))
    times, errors = model_figures.transistor_response(t, clock(t, reference), clock(t, reference + lag), 0.6,
                                                      reference[20] + 0.3e-9)
    # the first reference edge has no fb edge before it, so the moved edge is the 20th kept
    assert times[19] == pytest.approx(0, abs=1e-15)
    assert errors[:19] == pytest.approx([5e-12] * 19, abs=1e-14)
    assert errors[19] == pytest.approx(-55e-12, abs=1e-14)
    assert errors[29] == pytest.approx(5e-12 - 60e-12 / math.e, abs=1e-14)
    with pytest.raises(measure.MeasurementError):
        model_figures.transistor_response(t, clock(t, reference), clock(t, reference + lag), 0.6, 300e-9)


def test_line_frequency_and_locked_start():
    params = fit.fit(measured_case())
    assert model_figures.line_frequency(params, 16, 0.6) == pytest.approx(8.0e9, rel=1e-12)
    assert model_figures.line_frequency(params, 16, 0.7) == pytest.approx(8.012e9, rel=1e-12)
    assert model_figures.line_frequency(params, 20, 0.6) == pytest.approx(8.0e9 * 0.986, rel=1e-12)
    cold = dict(lock=np.ones(3), tail=np.full(3, 13), band=np.full(3, 17), icp=np.full(3, 3))
    # band 17 sits 0.35% low at mid vctrl, so vtrack must add 0.35%: on the parabola through
    # -1.5%, 0 and +1.6% at 0.2, 0.6 and 1.0 V that is about 0.6 + 0.4 * 0.35 / 1.55 V
    state = model_figures.locked_state(params, cold)
    assert state["codes"] == dict(tail=13, band=17, icp=3)
    assert state["vctrl"] == 0.6
    target = 8e9 / (8e9 * (1 - 0.0035)) - 1
    shift = np.polyval(np.polyfit([0.2, 0.6, 1.0], [-0.015, 0.0, 0.016], 2), state["vtrack"])
    assert shift == pytest.approx(target, rel=1e-9)
    assert 0.68 < state["vtrack"] < 0.7
    with pytest.raises(Exception):
        model_figures.locked_state(params, dict(cold, band=np.full(3, 31)))
    with pytest.raises(Exception):
        model_figures.locked_state(params, dict(cold, lock=np.zeros(3)))


@pytest.mark.parametrize("content", [None, "{not json", json.dumps({"fref_hz": 250e6})])
def test_entry_point_fails_on_a_bad_parameter_file(tmp_path, content):
    import subprocess
    path = tmp_path / "params.json"
    if content is not None:
        path.write_text(content)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_figures.py"), str(path)],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "lock_us" not in done.stdout


# Model bench figures

def test_loop_vctrl_interpolates_the_curve():
    curve = {"0.9": 8.05e9, "0.6": 7.99e9, "0.3": 7.96e9, "0.7": 8.01e9, "0.5": 7.98e9}
    # 8 GHz lies half-way from 7.99 GHz at 0.6 V to 8.01 GHz at 0.7 V
    assert model_figures.loop_vctrl(curve) == pytest.approx(0.65, abs=1e-12)
    assert model_figures.loop_vctrl(curve, target=8.04e9) == pytest.approx(0.85, abs=1e-12)


@pytest.mark.parametrize("curve", [
    {0.3: 8.01e9, 0.6: 8.03e9, 0.9: 8.05e9},
    {0.3: 7.91e9, 0.6: 7.93e9, 0.9: 7.95e9},
    {0.3: 8.05e9, 0.6: 8.0e9, 0.9: 7.96e9},
    {0.3: 7.96e9, 0.6: 8.02e9, 0.9: 8.01e9},
    {0.3: 7.96e9, 0.6: float("nan"), 0.9: 8.05e9},
    {0.6: 8.0e9},
    {0.3: 7.96e9, 0.9: "8.05 GHz"},
])
def test_loop_vctrl_fails_off_the_curve(curve):
    with pytest.raises(measure.MeasurementError):
        model_figures.loop_vctrl(curve)


def slope_case(**change):
    return dict(dict(late_a=250e-6, early_a=270e-6, dc_up_a=260e-6, dc_down_a=300e-6, offset_s=-1.2e-12), **change)


def test_pump_slope_takes_each_sign_over_its_own_current():
    slope = model_figures.pump_slope(slope_case())
    assert slope["icp_a"] == pytest.approx(260e-6, rel=1e-12)
    assert slope["late_ratio"] == pytest.approx(250 / 260, rel=1e-12)
    assert slope["early_ratio"] == pytest.approx(0.9, rel=1e-12)
    assert slope["offset_s"] == -1.2e-12
    swapped = model_figures.pump_slope(slope_case(late_a=270e-6, early_a=250e-6))
    assert swapped["late_ratio"] == pytest.approx(270 / 260, rel=1e-12)
    assert swapped["early_ratio"] == pytest.approx(250 / 300, rel=1e-12)


@pytest.mark.parametrize("charge", [
    None,
    {key: value for key, value in slope_case().items() if key != "early_a"},
    slope_case(early_a=-270e-6),
    slope_case(dc_up_a=0.0),
    slope_case(late_a=float("nan")),
    slope_case(offset_s=float("inf")),
    slope_case(late_a="250u"),
    slope_case(dc_down_a=True),
])
def test_pump_slope_fails_on_a_garbled_run(charge):
    with pytest.raises(measure.MeasurementError):
        model_figures.pump_slope(charge)


FILTER = (14.1e3, 20.6e-12, 1.6e-12)


def test_filter_capacitance_between_its_limits():
    # at 3 MHz omega R1 C1 is 5.475, so C1 adds 20.6 pF / (1 + 5.475^2)
    assert model_figures.filter_capacitance(*FILTER, 3e6) == pytest.approx(1.6e-12 + 20.6e-12 / 30.98, rel=1e-3)
    assert model_figures.filter_capacitance(*FILTER, 1e3) == pytest.approx(22.2e-12, rel=1e-4)
    assert model_figures.filter_capacitance(*FILTER, 2e9) == pytest.approx(1.6e-12, rel=1e-4)


def load_case(**change):
    filter_c = model_figures.filter_capacitance(*FILTER, 3e6)
    values = dict(c_line=0.10e-12, c_pump=0.22e-12, c_monitor=0.06e-12, c_filter=filter_c)
    values["c_total"] = sum(values.values())
    values.update(change)
    return values


def test_extra_capacitance_of_the_blocks_on_vctrl():
    assert model_figures.extra_capacitance(load_case(), FILTER, 3e6) == pytest.approx(0.38e-12, rel=1e-9)


@pytest.mark.parametrize("values, filter_values", [
    (load_case(c_filter=2 * model_figures.filter_capacitance(*FILTER, 3e6)), FILTER),
    (load_case(), (14.1e3, 20.6e-12, 3.2e-12)),
    (load_case(), (14.1e3, 20.6e-12)),
    (load_case(c_total=load_case()["c_total"] + 0.22e-12), FILTER),
    (load_case(c_pump=-0.22e-12), FILTER),
    (load_case(c_monitor=float("nan")), FILTER),
    ({key: value for key, value in load_case().items() if key != "c_line"}, FILTER),
    (None, FILTER),
])
def test_extra_capacitance_fails_on_a_garbled_run(values, filter_values):
    with pytest.raises(measure.MeasurementError):
        model_figures.extra_capacitance(values, filter_values, 3e6)


def chirp(changes, stop=5e-9, step=0.5e-12, start_hz=8e9):
    """Sine whose frequency steps at the given (time, new frequency) points, phase continuous."""
    t = np.arange(0, stop, step)
    freq = np.full(t.size, start_hz)
    for at, value in changes:
        freq[t >= at] = value
    return t, np.sin(2 * np.pi * np.cumsum(freq) * step)


def test_settled_holds_each_step_and_keys_the_rows_by_vctrl(tmp_path, monkeypatch):
    monkeypatch.setenv("BOOMSPINE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    asked = {}

    def walk(folder, name, cases, vdd, tail_code, dwells, window, tolerance_mhz, lead_in):
        asked.update(cases=cases, dwells=dwells, window=window, tolerance_mhz=tolerance_mhz, tail_code=tail_code,
                     lead_in=lead_in)
        return [dict(vctrl=vctrl, band=band, f_ghz=8.0 + 0.01 * k, amplitude_v=0.4)
                for k, (vctrl, band) in enumerate(cases) if not (lead_in and k == 0)]

    monkeypatch.setattr(model_figures.osc, "walk", walk)
    rows = model_figures.settled(tmp_path, "steady", 13, 14, (0.6, 0.3, 0.9))
    assert sorted(rows) == [0.3, 0.6, 0.9]
    assert rows[0.6]["f_ghz"] == pytest.approx(8.0)
    assert rows[0.9]["f_ghz"] == pytest.approx(8.02)
    assert asked["cases"] == [(0.6, 13), (0.3, 13), (0.9, 13)]
    assert asked["dwells"] == [model_figures.osc.DWELL_VCTRL] * 2
    assert asked["tolerance_mhz"] == pytest.approx(1.0)
    assert asked["window"] == pytest.approx(0.5e-9)
    assert asked["tail_code"] == 14

    # steps of 50 mV are held for the shorter dwell
    model_figures.settled(tmp_path, "curve", 13, 14, (0.45, 0.5, 0.55))
    assert asked["dwells"] == [model_figures.osc.KVCO_DWELL] * 2

    # the Kvco curve is read in the walk's 1 ns windows to 0.3 MHz
    rows = model_figures.settled(tmp_path, "curve", 13, 14, (0.4, 0.45, 0.5, 0.55), fine=True)
    assert asked["window"] == pytest.approx(1e-9)
    assert asked["tolerance_mhz"] == pytest.approx(0.3)
    # the first level only leads in
    assert asked["lead_in"] and sorted(rows) == [0.45, 0.5, 0.55]


def test_the_line_in_the_loop_has_a_track_varactor(tmp_path, monkeypatch):
    assert model_figures.line_has_track_varactor() is True
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "swo.spice").write_text("* line\n.subckt swo p8 n8 vctrl\n+ VDD VSS\n.ends\n")
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    assert model_figures.line_has_track_varactor() is False
    (tmp_path / "spice" / "swo.spice").write_text("* line\n.subckt swo p8 n8 vctrl\n+ vtrack VDD VSS\n.ends\n")
    assert model_figures.line_has_track_varactor() is True
    (tmp_path / "spice" / "swo.spice").write_text("* line\n.subckt other p8 n8\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        model_figures.line_has_track_varactor()


def test_no_parameter_set_is_written_without_a_track_gain(tmp_path):
    path = tmp_path / "set.json"
    case = measured_case()
    del case["track_hz"]
    with pytest.raises(fit.FitError):
        model_figures.write_params(path, case)
    assert not path.exists()


def test_vctrl_load_deck_puts_every_block_on_vctrl(monkeypatch):
    monkeypatch.setenv("BOOMSPINE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(model_figures.decks, "filter_values", lambda: FILTER)
    values = load_case()
    decks_seen = []

    def run(deck, name, folder, timeout=None):
        decks_seen.append(deck)
        return "\n".join([f"pump_dc = {pump_dc:.6e}"] + [f"{key} = {value:.9e}" for key, value in values.items()])

    monkeypatch.setattr(model_figures.ngspice, "run", run)
    pump_dc = -3e-11
    assert model_figures.vctrl_capacitance(15, 14, 0.6, "unused") == pytest.approx(0.38e-12, rel=1e-6)
    lines = decks_seen[0].splitlines()
    swo = next(line for line in lines if line.startswith("Xswo "))
    assert " vctrl_line " in swo and " vctrl " not in swo
    assert "Xpump up upb dn dnb vctrl_pump icp2 icp1 icp0 icp_ref enable vdd 0 charge_pump" in lines
    assert "Xmonitor vctrl_monitor precharge iref low track_low mid track_high high vdd 0 vctrl_monitor" in lines
    assert "Xfilter vctrl_filter 0 loop_filter" in lines
    assert "Vprobe vctrl 0 dc 0.6000 ac 1" in lines
    assert not [line for line in lines if line.split()[:1] in (["Vtune"], ["Rtune"], ["Xicp_ref_load"])]
    assert not [line for line in lines if line.startswith("Ikick")]
    # band 15 is 01111, and the pump sits at code 3
    assert "Vband4 band4 0 0.0" in lines and "Vband3 band3 0 1.2" in lines
    assert "Vicp1 icp1 0 {vdd}" in lines and "Vicp2 icp2 0 {0}" in lines

    pump_dc = 5e-6
    with pytest.raises(ngspice.SimulationError):
        model_figures.vctrl_capacitance(15, 14, 0.6, "unused")
