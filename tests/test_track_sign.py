"""Known answers for the track varactor's sign in the fit, the model and the logic bench's checks."""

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
import logic  # noqa: E402
import model_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def measured_case():
    return json.loads((CASES / "model_measured_design.json").read_text())


# Track shape from the measured frequencies

def test_falling_track_varactor():
    # the rework's slow, band 12 run: 7.9438, 7.8646 and 7.7847 GHz at vtrack 0.2, 0.6 and 1.0 V
    shape = fit.track_shape({"0.2": 7.9438e9, "0.6": 7.8646e9, "1.0": 7.7847e9})
    assert shape["knots_v"] == [0.2, 0.6, 1.0]
    assert shape["relative"] == pytest.approx([7.9438 / 7.8646 - 1, 0.0, 7.7847 / 7.8646 - 1], rel=1e-12)
    assert shape["relative"][0] == pytest.approx(0.01007, abs=1e-5)
    assert shape["relative"][2] == pytest.approx(-0.01016, abs=1e-5)


def test_rising_track_varactor_keeps_its_sign():
    shape = fit.track_shape({0.2: 7.88e9, 0.6: 8.0e9, 1.0: 8.16e9})
    assert shape["relative"] == pytest.approx([-0.015, 0.0, 0.02], rel=1e-12)


@pytest.mark.parametrize("points", [
    {"0.2": 7.9e9, "0.6": 7.8e9, "1.0": 7.9e9},
    {"0.2": 7.8e9, "0.6": 7.9e9, "1.0": 7.8e9},
    {"0.2": 7.9e9, "0.6": 7.9e9, "1.0": 7.8e9},
    {"0.2": 7.9e9, "1.0": 7.8e9},
    {"0.2": 7.9e9, "0.6": "7.8e9", "1.0": 7.7e9},
    {"0.2": 7.9e9, "0.6": float("nan"), "1.0": 7.7e9},
])
def test_bad_track_frequencies_fail(points):
    with pytest.raises(fit.FitError):
        fit.track_shape(points)


def test_unmeasured_and_held_sets_have_zero_track_gain():
    case = measured_case()
    del case["track_hz"]
    params = fit.fit(case)
    assert params["track"] == dict(knots_v=[0.2, 0.6, 1.0], relative=[0.0, 0.0, 0.0], measured=False)
    local = fit.local(8e9, 0.6, 120e6, 260e-6, 0.0, dict(r1_ohm=14.1e3, c1_f=20.6e-12, c2_f=1.6e-12), 1.2, 46e-12)
    assert local["track"] == params["track"]
    assert "track" not in local["design_values"]
    assert not hasattr(fit, "DESIGN_TRACK")
    with pytest.raises(logic.LogicError):
        logic.track_sign(params)


# Measured references in the fit

def references():
    return dict(monitor_v=dict(low=0.3985, track_low=0.4985, mid=0.5945, track_high=0.6935, high=0.7935),
                track_ends_v=[0.2495, 0.9435], track_current_a=4.25e-9, track_cap_f=10.18e-12,
                precharge_v=0.6, track_preset_v=0.5959, bg_ok_s=556e-9, fb_rise_s=45.4e-12)


def test_measured_references_replace_the_design_values():
    case = measured_case()
    case.update(references())
    params = fit.fit(case)
    for key, value in references().items():
        assert params[key] == value
        assert key not in params["design_values"]
    assert params["design_values"] == ["detector_threshold_v"]


def test_missing_references_are_listed():
    params = fit.fit(measured_case())
    for key in ("monitor_v", "track_ends_v", "track_current_a", "track_cap_f", "precharge_v", "track_preset_v",
                "bg_ok_s", "fb_rise_s"):
        assert key in params["design_values"]


@pytest.mark.parametrize("key, value", [
    ("monitor_v", dict(low=0.4, track_low=0.6, mid=0.5, track_high=0.7, high=0.8)),
    ("monitor_v", dict(low=0.4, track_low=0.5, mid=0.6, track_high=0.7)),
    ("monitor_v", dict(low=0.4, track_low=0.5, mid=0.6, track_high=0.7, high="0.8")),
    ("monitor_v", [0.4, 0.5, 0.6, 0.7, 0.8]),
    ("track_ends_v", [0.95, 0.25]),
    ("track_ends_v", [0.25]),
    ("track_current_a", -4.2e-9),
    ("track_cap_f", float("inf")),
    ("bg_ok_s", None),
    ("fb_rise_s", 0.0),
])
def test_garbled_references_fail(key, value):
    case = measured_case()
    case[key] = value
    with pytest.raises(fit.FitError):
        fit.fit(case)


# Locked start on a falling varactor

def test_locked_start_on_a_falling_varactor():
    case = measured_case()
    case["track_hz"] = {"0.2": 8.0e9 * 1.016, "0.6": 8.0e9, "1.0": 8.0e9 * 0.985}
    params = fit.fit(case)
    cold = dict(lock=np.ones(3), tail=np.full(3, 13), band=np.full(3, 17), icp=np.full(3, 3))
    # band 17 sits 0.35% low at mid, so vtrack must add 0.35%: below 0.6 V on a falling varactor
    state = model_figures.locked_state(params, cold)
    target = 8e9 / (8e9 * (1 - 0.0035)) - 1
    shift = np.polyval(np.polyfit([0.2, 0.6, 1.0], [0.016, 0.0, -0.015], 2), state["vtrack"])
    assert shift == pytest.approx(target, rel=1e-9)
    assert 0.5 < state["vtrack"] < 0.52
    # band 15 sits 0.35% high, so vtrack goes above 0.6 V
    high = model_figures.locked_state(params, dict(cold, band=np.full(3, 15)))
    assert 0.68 < high["vtrack"] < 0.7


# Tracking rule of the model and of the logic bench's check

def test_held_track_rule_drives_down_on_a_high_vctrl():
    lines = "\n".join(behavioural.held_codes(dict(tail=13, band=17, icp=3), {}, track_rule=True))
    assert "Btrack_dn_state 0 track_dn_state I = 0.0001 * (u(v(track_high_a) - 0.5)" in lines
    assert "Btrack_up_state 0 track_up_state I = 0.0001 * (u(0.5 - v(track_low_a))" in lines
    assert "Btrack_dn track_dn 0 V = v(track_dn_state) * (1 - v(end_low_a))" in lines
    assert "Btrack_up track_up 0 V = v(track_up_state) * (1 - v(end_high_a))" in lines


def trace(points, **initial):
    times = np.arange(16.0, 19.0, 0.01) * 1e-6
    values = {name: np.full(times.size, value, dtype=float) for name, value in initial.items()}
    for name in ("state",):
        values[name] = np.full(times.size, logic.LOCKED)
    for name, value in dict(tail=13, band=17, precharge=0, loop_enable=1, lock=1, fault=0).items():
        values[name] = np.full(times.size, value)
    for at, changes in points:
        for name, value in changes.items():
            values[name][times >= at * 1e-6] = value
    return dict(t=times, **values)


def test_falling_varactor_wants_track_dn_above_the_window():
    rising = trace([(17.1, dict(vctrl=0.72)), (17.2, dict(track_dn=1)), (17.6, dict(track_dn=0, vctrl=0.6))],
                   track_up=0, track_dn=0, vctrl=0.62)
    assert logic.check_drift(rising, 17.0e-6, +1, track_sign=-1) == []
    assert logic.check_drift(rising, 17.0e-6, +1, track_sign=1) == ["no track_up pulse", "track_dn asserted"]
    falling = trace([(17.1, dict(vctrl=0.45)), (17.2, dict(track_up=1)), (17.6, dict(track_up=0, vctrl=0.6))],
                    track_up=0, track_dn=0, vctrl=0.58)
    assert logic.check_drift(falling, 17.0e-6, -1, track_sign=-1) == []
    assert logic.check_drift(falling, 17.0e-6, -1, track_sign=1) == ["no track_dn pulse", "track_up asserted"]
    with pytest.raises(logic.LogicError):
        logic.check_drift(rising, 17.0e-6, +1, track_sign=0)


def test_track_sign_of_a_parameter_set():
    assert logic.track_sign(dict(track=dict(relative=[0.01, 0.0, -0.01]))) == -1
    assert logic.track_sign(dict(track=dict(relative=[-0.01, 0.0, 0.02]))) == 1
    for bad in (dict(track=dict(relative=[0.0, 0.0, 0.0])), dict(), dict(track=dict(relative=[]))):
        with pytest.raises(logic.LogicError):
            logic.track_sign(bad)


def test_written_parameter_sets_match_the_controller():
    # the controller drives vtrack down on a high vctrl, which only a falling varactor corrects
    for corner in ("tt", "slow", "fast"):
        params = json.loads((CASES / f"model_params_{corner}.json").read_text())
        assert logic.track_sign(params) == -1


# fb rise time

def edge_wave(rise, vdd=1.2, period=4e-9, cycles=3, step=1e-12):
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    ramp = np.clip((phase - 1e-9) / (rise / 0.8) + 0.5, 0, 1)
    fall = np.clip((phase - 3e-9) / (rise / 0.8) + 0.5, 0, 1)
    return t, vdd * (ramp - fall)


def test_rise_time_of_a_linear_edge():
    t, v = edge_wave(46e-12)
    assert model_figures.rise_time(t, v, 1.2) == pytest.approx(46e-12, rel=0.03)
    t, v = edge_wave(92e-12)
    assert model_figures.rise_time(t, v, 1.2) == pytest.approx(92e-12, rel=0.03)


def test_rise_time_fails_without_a_whole_edge():
    t, v = edge_wave(46e-12)
    with pytest.raises(Exception):
        model_figures.rise_time(t, 0.5 * v, 1.2)
    bad = v.copy()
    bad[10] = math.nan
    with pytest.raises(Exception):
        model_figures.rise_time(t, bad, 1.2)
    with pytest.raises(Exception):
        model_figures.rise_time(t[:-1], v, 1.2)


# Refit of a written set

def test_refit_refuses_a_set_of_another_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("BOOMSPINE_CORNER", "slow")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    path = tmp_path / "set.json"
    path.write_text((CASES / "model_params_tt.json").read_text())
    with pytest.raises(fit.FitError):
        model_figures.refit_params(path)
    path.write_text(json.dumps(dict(corner="slow")))
    with pytest.raises(fit.FitError):
        model_figures.refit_params(path)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        model_figures.refit_params(path)


def test_refit_refuses_a_set_without_a_measured_track_gain(tmp_path, monkeypatch):
    # the written sets carry a track gain from the reworked line, which their measured figures lack
    monkeypatch.setenv("BOOMSPINE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    path = tmp_path / "set.json"
    text = (CASES / "model_params_tt.json").read_text()
    path.write_text(text)
    with pytest.raises(fit.FitError, match="track gain"):
        model_figures.refit_params(path)
    assert path.read_text() == text
