import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import ngspice  # noqa: E402
import osc  # noqa: E402

NS = 1e-9


def sine(t, frequency, amplitude=0.35):
    return amplitude * np.sin(2 * math.pi * frequency * t)


def chirp(t, f0, f1, switch, amplitude=0.35, a1=None):
    """A tone at f0 until SWITCH, then at f1 (phase continuous), amplitude stepping to A1."""
    frequency = np.where(t < switch, f0, f1)
    phase = 2 * math.pi * np.concatenate([[0], np.cumsum(frequency[:-1] * np.diff(t))])
    level = np.where(t < switch, amplitude, amplitude if a1 is None else a1)
    return level * np.sin(phase)


T = np.arange(0, 8 * NS, 1e-12)


# Settled points

def test_settled_point_reads_a_steady_tone():
    f, a = osc.settled_point(T, sine(T, 8.0e9), 6 * NS, 0.5 * NS, 1.5)
    assert f == pytest.approx(8.0e9, rel=2e-5)
    assert a == pytest.approx(0.35, rel=3e-3)


def test_settled_point_reads_the_last_window_not_the_first():
    v = chirp(T, 7.9e9, 8.1e9, 2 * NS)
    f, _ = osc.settled_point(T, v, 6 * NS, 0.5 * NS, 1.5)
    assert f == pytest.approx(8.1e9, rel=2e-5)


def test_settled_point_fails_while_the_frequency_moves():
    v = chirp(T, 7.9e9, 8.1e9, 5.4 * NS)
    with pytest.raises(measure.MeasurementError):
        osc.settled_point(T, v, 6 * NS, 0.5 * NS, 1.5)


def test_settled_point_fails_while_the_amplitude_moves():
    v = chirp(T, 8e9, 8e9, 5.4 * NS, 0.35, 0.30)
    with pytest.raises(measure.MeasurementError):
        osc.settled_point(T, v, 6 * NS, 0.5 * NS, 1.5)


def test_settled_point_without_a_tone_fails():
    with pytest.raises(measure.MeasurementError):
        osc.settled_point(T, np.full_like(T, 0.1), 6 * NS, 0.5 * NS, 1.5)


# Detector settling

def detector_waves(final_mv, tau, ok_switch=None, vdd=1.2):
    t = np.arange(0, 15 * NS, 5e-12)
    difference = final_mv * 1e-3 * (1 - np.exp(-t / tau))
    amp_ok = np.full_like(t, vdd if final_mv > 0 else 0.0)
    if ok_switch is not None:
        amp_ok = np.where(t < ok_switch, 0.0, vdd)
    return t, difference, amp_ok


def test_detector_settled_high_and_low():
    assert osc.detector_settled(*detector_waves(20, 1 * NS), 1.2, 15 * NS) is True
    assert osc.detector_settled(*detector_waves(-20, 1 * NS), 1.2, 15 * NS) is False


def test_detector_still_moving_fails():
    with pytest.raises(measure.MeasurementError):
        osc.detector_settled(*detector_waves(60, 8 * NS), 1.2, 15 * NS)


def test_detector_late_switch_fails():
    with pytest.raises(measure.MeasurementError):
        osc.detector_settled(*detector_waves(20, 1 * NS, ok_switch=13 * NS), 1.2, 15 * NS)


def test_detector_check_needs_samples():
    t, difference, amp_ok = detector_waves(20, 1 * NS)
    keep = t < 5 * NS
    with pytest.raises(measure.MeasurementError):
        osc.detector_settled(t[keep], difference[keep], amp_ok[keep], 1.2, 15 * NS)


# Bank steps

def test_step_ratio_even_bank():
    table = 8.5 - 0.03 * np.arange(32)
    assert osc.step_ratio(table) == (pytest.approx(1.0, abs=1e-9), 0)


def test_step_ratio_finds_the_short_step_and_its_code():
    table = list(8.5 - 0.03 * np.arange(8))
    table[5:] = [f + 0.015 for f in table[5:]]
    ratio, code = osc.step_ratio(table)
    mean = (table[0] - table[-1]) / 7
    assert ratio == pytest.approx(0.015 / mean, rel=1e-9)
    assert code == 4


def test_step_ratio_backward_step_is_negative():
    ratio, code = osc.step_ratio([8.3, 8.2, 8.25, 8.0, 7.9])
    assert ratio < 0 and code == 1


def test_step_ratio_rising_table_fails():
    with pytest.raises(ValueError):
        osc.step_ratio([7.9, 8.0, 8.1])


def test_step_ratio_missing_value_fails():
    with pytest.raises(ValueError):
        osc.step_ratio([8.2, float("nan"), 8.0])


# Kvco and the band it is taken at

def test_kvco_table_known_slopes():
    slopes = {0.4: 100e6, 0.5: 120e6, 0.6: 130e6, 0.7: 110e6, 0.8: 90e6}
    frequency, points = 8.0e9, [(0.35, 8.0e9)]
    for at in (0.4, 0.5, 0.6, 0.7, 0.8):
        frequency += slopes[at] * 0.1
        points.append((round(at + 0.05, 2), frequency))
    points.append((0.6, 8.0e9))
    table = osc.kvco_table(points)
    for at, slope in slopes.items():
        assert table[at] == pytest.approx(slope, rel=1e-9)


def test_kvco_table_sign_follows_the_frequency():
    points = [(v, 8e9 - 120e6 * v) for v in (0.35, 0.45, 0.55, 0.65, 0.75, 0.85)]
    assert osc.kvco_table(points)[0.6] == pytest.approx(-120e6, rel=1e-9)


def test_kvco_table_missing_point_fails():
    with pytest.raises(ValueError):
        osc.kvco_table([(v, 8e9) for v in (0.35, 0.45, 0.55, 0.75, 0.85)])


def test_mid_band_picks_the_nearest_midpoint_in_both_orders():
    low = [8.10, 8.05, 7.96, 7.90]
    high = [8.20, 8.09, 8.02, 7.95]
    assert osc.mid_band(low, high) == 2
    assert osc.mid_band(low[::-1], high[::-1]) == 1


def test_mid_band_unequal_tables_fail():
    with pytest.raises(ValueError):
        osc.mid_band([8.0, 7.9], [8.1])


# Tail codes

@pytest.mark.parametrize("trimmed, below", [(16, 11), (26, 19), (4, 2), (0, None), (31, 23)])
def test_start_code_is_just_below_four_fifths(trimmed, below):
    if below is None:
        with pytest.raises(ValueError):
            osc.start_code(trimmed)
        return
    code = osc.start_code(trimmed)
    assert code == below
    assert osc.tail_total(code) <= 0.8 * osc.tail_total(trimmed) < osc.tail_total(code + 1)


def test_start_code_out_of_range():
    with pytest.raises(ValueError):
        osc.start_code(32)


# Cells

def test_bias_ports_map_to_deck_nodes():
    names = ["iref", "tail[4]", "tail[0]", "itail[7]", "itail[0]", "icp_ref", "ibuf[3]", "idiv", "itrack", "VDD", "VSS"]
    assert [osc._bias_node(n) for n in names] == ["iref", "tail4", "tail0", "bias_out7", "bias_out0", "icp_ref",
                                                  "ibuf3", "idiv", "itrack", "vdd", "0"]


def test_subckt_ports_follow_continuation_lines(tmp_path, monkeypatch):
    (tmp_path / "bias.spice").write_text(".subckt bias iref tail[4]\n+ itail[0] VDD VSS\nXM1 a b c d m\n.ends\n")
    monkeypatch.setattr(osc, "CELLS_DIR", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert osc.subckt_ports("bias") == ["iref", "tail[4]", "itail[0]", "VDD", "VSS"]


def test_netlist_without_its_subckt_fails(tmp_path, monkeypatch):
    (tmp_path / "bias.spice").write_text(".subckt bandgap iref ok VDD VSS\n.ends\n")
    monkeypatch.setattr(osc, "CELLS_DIR", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ngspice.SimulationError):
        osc.subckt_ports("bias")


@pytest.mark.parametrize("missing", ["swo_slice", "track_varactor", "bias", "amplitude_detector", "tap_buffer"])
def test_bench_fails_without_a_cell(tmp_path, monkeypatch, missing):
    built = ROOT / "build" / "cells"
    if not (built / "swo_segment.spice").exists():
        pytest.fail("build/cells is empty: run make first")
    cells = tmp_path / "cells"
    shutil.copytree(built, cells)
    (cells / f"{missing}.spice").unlink()
    monkeypatch.setattr(osc, "CELLS_DIR", cells)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    ran = []
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: ran.append(args) or "")
    with pytest.raises(ngspice.SimulationError, match=missing):
        osc.trial(12)
    assert not ran


# Trim order with trials side by side

def fake_trials(monkeypatch, passing_from):
    ran = []

    def trial(code, band=16):
        ran.append(code)
        amplitude = 0.2 + 0.01 * code
        return dict(amp_ok=code >= passing_from, amplitude_v=amplitude, tail_ma=1.0 + code,
                    amplitudes=dict(tap5=0.8 * amplitude, tap7=0.95 * amplitude, centre=amplitude,
                                    tap9=0.95 * amplitude, tap11=0.8 * amplitude),
                    peak_line_v=1.2 + 0.01 * code, peak_device_v=1.25 + 0.01 * code)

    monkeypatch.setattr(osc, "trial", trial)
    return ran


@pytest.mark.parametrize("passing_from, chosen, tried", [
    (13, 13, [0, 2, 4, 6, 8, 10, 12, 14, 13]),
    (14, 14, [0, 2, 4, 6, 8, 10, 12, 14, 13]),
    (0, 0, [0]),
    (31, 31, list(range(0, 32, 2)) + [31]),
])
def test_trim_keeps_the_controllers_order(monkeypatch, passing_from, chosen, tried):
    ran = fake_trials(monkeypatch, passing_from)
    result = osc.trim(workers=3)
    assert result["tail_code"] == chosen
    assert result["codes_tried"] == tried
    assert set(tried) <= set(ran) and len(ran) == len(set(ran))
    assert result["peak_device_v_search"] == pytest.approx(1.25 + 0.01 * max(tried))


def test_trim_with_no_passing_code(monkeypatch):
    fake_trials(monkeypatch, 99)
    result = osc.trim(workers=3)
    assert result["tail_code"] is None
    assert result["codes_tried"][-1] == 31


def test_detector_unsettled_is_a_measurement_error():
    with pytest.raises(osc.DetectorUnsettled):
        osc.detector_settled(*detector_waves(20, 1 * NS, ok_switch=13 * NS), 1.2, 15 * NS)


def test_unsettled_trial_runs_once_more_for_longer(monkeypatch):
    stops = []

    def fake(code, band, vctrl, name, stop):
        stops.append(stop)
        if stop < osc.TRIAL_LONG:
            raise osc.DetectorUnsettled("still moving")
        return dict(amp_ok=True, tail_code=code)

    monkeypatch.setattr(osc, "_trial", fake)
    assert osc.trial(30)["amp_ok"] is True
    assert stops == [osc.TRIAL_TIME, osc.TRIAL_LONG]


def test_trial_unsettled_at_the_longer_run_fails(monkeypatch):
    stops = []

    def fake(code, band, vctrl, name, stop):
        stops.append(stop)
        raise osc.DetectorUnsettled("still moving")

    monkeypatch.setattr(osc, "_trial", fake)
    with pytest.raises(osc.DetectorUnsettled):
        osc.trial(30)
    assert stops == [osc.TRIAL_TIME, osc.TRIAL_LONG]


def test_other_trial_failures_are_not_retried(monkeypatch):
    stops = []

    def fake(code, band, vctrl, name, stop):
        stops.append(stop)
        raise measure.MeasurementError("no tone")

    monkeypatch.setattr(osc, "_trial", fake)
    with pytest.raises(measure.MeasurementError):
        osc.trial(30)
    assert stops == [osc.TRIAL_TIME]
