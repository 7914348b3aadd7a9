"""Known answers for the model's fitter, loop ends, step comparison and tracking summary."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import fit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import model_figures  # noqa: E402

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


def test_design_track_when_the_varactor_is_not_measured():
    case = measured_case()
    del case["track_hz"]
    params = fit.fit(case)
    assert params["track"]["relative"] == list(fit.DESIGN_TRACK)
    assert "track" in params["design_values"]
    assert "track" not in fit.fit(measured_case())["design_values"]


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
