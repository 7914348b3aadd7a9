"""Known answers for the reworked line's benches: settled points, chains, replays and trim decisions."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import line  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import osc  # noqa: E402

NS = 1e-9
CASES = ROOT / "tests" / "cases"
T = np.arange(0, 8 * NS, 1e-12)


def sine(t, frequency, amplitude=0.35):
    return amplitude * np.sin(2 * math.pi * frequency * t)


def chirp(t, f0, f1, switch, amplitude=0.35, a1=None):
    """A tone at F0 until SWITCH, then at F1 (phase continuous), its amplitude stepping to A1."""
    frequency = np.where(t < switch, f0, f1)
    phase = 2 * math.pi * np.concatenate([[0], np.cumsum(frequency[:-1] * np.diff(t))])
    level = np.where(t < switch, amplitude, amplitude if a1 is None else a1)
    return level * np.sin(phase)


# Settled points

def test_settled_point_reads_a_steady_tone():
    f, a = osc.settled_point(T, sine(T, 8.0e9), 6 * NS, 0.5 * NS, 1.5)
    assert f == pytest.approx(8.0e9, rel=2e-5)
    assert a == pytest.approx(0.35, rel=3e-3)


def test_settled_point_reads_the_last_window_not_the_first():
    f, _ = osc.settled_point(T, chirp(T, 7.9e9, 8.1e9, 2 * NS), 6 * NS, 0.5 * NS, 1.5)
    assert f == pytest.approx(8.1e9, rel=2e-5)
    f, _ = osc.settled_point(T, chirp(T, 8.1e9, 7.9e9, 2 * NS), 6 * NS, 0.5 * NS, 1.5)
    assert f == pytest.approx(7.9e9, rel=2e-5)


@pytest.mark.parametrize("f1", [8.004e9, 7.996e9])
def test_settled_point_fails_while_the_frequency_moves(f1):
    with pytest.raises(measure.MeasurementError):
        osc.settled_point(T, chirp(T, 8.0e9, f1, 5.6 * NS), 6 * NS, 0.5 * NS, 1.5)


@pytest.mark.parametrize("a1", [0.33, 0.37])
def test_settled_point_fails_while_the_amplitude_moves(a1):
    with pytest.raises(measure.MeasurementError):
        osc.settled_point(T, chirp(T, 8e9, 8e9, 5.45 * NS, 0.35, a1), 6 * NS, 0.5 * NS, 1.5)


def test_settled_point_without_a_tone_or_samples_fails():
    with pytest.raises(measure.MeasurementError):
        osc.settled_point(T, np.full_like(T, 0.1), 6 * NS, 0.5 * NS, 1.5)
    with pytest.raises(measure.MeasurementError):
        osc.settled_point(T, sine(T, 8e9), 12 * NS, 0.5 * NS, 1.5)


# Bank chains

def test_symmetric_chains_cover_every_code_once_with_one_bit_a_step():
    chains = osc.symmetric_chains(5)
    assert len(chains) == 10
    assert sorted(code for chain in chains for code in chain) == list(range(32))
    for chain in chains:
        for before, after in zip(chain, chain[1:]):
            assert after & before == before and bin(after ^ before).count("1") == 1
        # symmetric: ranks k to 5 - k
        assert bin(chain[0]).count("1") + bin(chain[-1]).count("1") == 5
    assert sorted(len(chain) for chain in chains) == [2] * 5 + [4] * 4 + [6]


def test_symmetric_chains_of_two_bits_and_none():
    assert sorted(map(tuple, osc.symmetric_chains(2))) == [(0, 1, 3), (2,)]
    with pytest.raises(ValueError):
        osc.symmetric_chains(0)


def test_chain_cases_snake_so_bits_switch_with_vctrl_held():
    cases, dwells = osc.chain_cases([4, 5, 7])
    assert cases == [(0.3, 4), (0.9, 4), (0.9, 5), (0.3, 5), (0.3, 7), (0.9, 7)]
    assert dwells == [osc.DWELL_VCTRL, osc.DWELL_BIT, osc.DWELL_VCTRL, osc.DWELL_BIT, osc.DWELL_VCTRL]


def test_chain_cases_give_each_bit_its_own_dwell():
    bits = (1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS)
    cases, dwells = osc.chain_cases([0, 1, 3, 11, 27], dwell_bits=bits, dwell_vctrl=0.7 * NS)
    assert [case[1] for case in cases] == [0, 0, 1, 1, 3, 3, 11, 11, 27, 27]
    assert dwells == [0.7 * NS, 1 * NS, 0.7 * NS, 2 * NS, 0.7 * NS, 4 * NS, 0.7 * NS, 5 * NS, 0.7 * NS]
    with pytest.raises(ValueError):
        osc.chain_cases([0, 1], dwell_bits=bits[:4])


def test_tuning_walk_dwells_cover_two_windows_and_bit_4_is_the_longest():
    for settings in (osc.TUNING_WALK, osc.REFERENCE_WALK):
        assert min(settings["dwell_bits"]) >= 2 * osc.WALK_WINDOW
        assert settings["dwell_vctrl"] >= 2 * osc.WALK_WINDOW
        assert settings["start"] >= 2 * osc.WALK_WINDOW
    assert osc.TUNING_WALK["dwell_bits"][4] == max(osc.TUNING_WALK["dwell_bits"])
    assert osc.TUNING_WALK["folder"] != osc.REFERENCE_WALK["folder"]


@pytest.mark.parametrize("chain", [[7, 5], [1, 7], [1, 2]])
def test_chain_cases_refuse_a_step_that_is_not_one_bit_on(chain):
    with pytest.raises(ValueError):
        osc.chain_cases(chain)


# Bank table and the settling comparison

def rows_of(low, high):
    return ([dict(vctrl=0.3, band=b, f_ghz=f, amplitude_v=0.4) for b, f in enumerate(low)]
            + [dict(vctrl=0.9, band=b, f_ghz=f, amplitude_v=0.41) for b, f in enumerate(high)])


def test_chord_slope_takes_the_steepest_band_either_way_round():
    low = [8.30, 8.20, 8.10]
    high = [8.36, 8.29, 8.13]
    assert osc.chord_slope(low, high) == pytest.approx(0.09e9 / 0.6, rel=1e-9)
    assert osc.chord_slope(low[::-1], high[::-1]) == pytest.approx(0.09e9 / 0.6, rel=1e-9)


@pytest.mark.parametrize("low, high", [([8.3, 8.2], [8.2, 8.3]), ([8.3], [8.4, 8.5]), ([], []),
                                       ([8.3, float("nan")], [8.4, 8.3])])
def test_chord_slope_falling_garbled_or_missing_fails(low, high):
    with pytest.raises(ValueError):
        osc.chord_slope(low, high)


def test_tuning_table_from_chain_rows():
    low = list(8.3 - 0.025 * np.arange(32))
    high = [f + 0.06 for f in low]
    high[31] = low[31] + 0.03
    table = osc.tuning_table(rows_of(low, high), 12)
    assert table["fmin_ghz"] == pytest.approx(low[31])
    assert table["fmax_ghz"] == pytest.approx(high[0])
    assert table["chord_hz_per_v"] == pytest.approx(0.06e9 / 0.6, rel=1e-6)
    assert table["overlap_code"] == 30 and table["tail_code"] == 12
    assert table["table"][5]["amplitude_high_v"] == 0.41


def test_tuning_table_with_a_point_missing_or_doubled_fails():
    low = list(8.3 - 0.025 * np.arange(32))
    rows = rows_of(low, [f + 0.06 for f in low])
    with pytest.raises(measure.MeasurementError):
        osc.tuning_table(rows[1:], 12)
    with pytest.raises(measure.MeasurementError):
        osc.tuning_table(rows + rows[:1], 12)


@pytest.mark.parametrize("value, bounds, expected", [(7.55, (None, 7.85), 0.30), (8.35, (8.15, None), 0.20),
                                                     (110.0, (108, 132), 2.0), (130.0, (108, 132), 2.0),
                                                     (107.0, (108, 132), -1.0)])
def test_margin_to_the_nearer_limit(value, bounds, expected):
    assert osc.margin(value, bounds) == pytest.approx(expected)


def test_margin_without_limits_or_value_fails():
    with pytest.raises(ValueError):
        osc.margin(1.0, (None, None))
    with pytest.raises(measure.MeasurementError):
        osc.margin(float("nan"), (0, 1))


def test_settling_shifts_against_a_tenth_of_the_margin():
    limits = osc.row_limits([CASES / "settling_limits.toml"])
    assert limits["freq_low"] == (None, 7.85) and limits["blocks.overlap_pct"] == (20, None)
    assert "jitter" not in limits
    old, new = osc.run_values(CASES / "settling_old"), osc.run_values(CASES / "settling_new")
    rows, failed = osc.settling_shifts(old, new, limits, only={"freq_low", "freq_high", "band_overlap", "amplitude"})
    found = {row["name"]: row for row in rows}
    # freq_low 10 MHz of 300, freq_high 20 of 200 (exactly a tenth), overlap 3 of 35, amplitude 10 of 70
    assert found["freq_low"]["ok"] and found["band_overlap"]["ok"]
    assert found["freq_high"]["shift"] == pytest.approx(-0.02) and found["freq_high"]["margin"] == pytest.approx(0.2)
    assert failed == ["amplitude"]
    rows, failed = osc.settling_shifts(new, old, limits, only={"freq_low", "band_overlap"})
    assert failed == []


def test_settling_shifts_fail_on_a_missing_figure_or_no_margin():
    limits = osc.row_limits([CASES / "settling_limits.toml"])
    old, new = osc.run_values(CASES / "settling_old"), osc.run_values(CASES / "settling_new")
    with pytest.raises(measure.MeasurementError):
        osc.settling_shifts(old, new, limits)
    rows, failed = osc.settling_shifts(old, dict(old), limits, only={"kvco_low"})
    assert failed == ["kvco_low"]
    with pytest.raises(measure.MeasurementError):
        osc.settling_shifts(old, new, limits, only={"tap_ratio"})


def test_run_values_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        osc.run_values(CASES / "settling_garbled")
    with pytest.raises(measure.MeasurementError):
        osc.run_values(tmp_path)


# Bank steps, Kvco and the track varactor

def test_step_ratio_finds_the_short_step_and_its_code():
    table = list(8.5 - 0.03 * np.arange(8))
    table[5:] = [f + 0.015 for f in table[5:]]
    ratio, code = osc.step_ratio(table)
    assert ratio == pytest.approx(0.015 / ((table[0] - table[-1]) / 7), rel=1e-9)
    assert code == 4


def test_step_ratio_backward_step_is_negative_and_a_rising_table_fails():
    ratio, code = osc.step_ratio([8.3, 8.2, 8.25, 8.0, 7.9])
    assert ratio < 0 and code == 1
    with pytest.raises(ValueError):
        osc.step_ratio([7.9, 8.0, 8.1])
    with pytest.raises(ValueError):
        osc.step_ratio([8.2, float("nan"), 8.0])


def test_kvco_table_known_slopes():
    slopes = {0.4: 100e6, 0.5: 120e6, 0.6: 130e6, 0.7: 110e6, 0.8: 90e6}
    frequency, points = 8.0e9, [(0.35, 8.0e9)]
    for at in osc.KVCO_AT:
        frequency += slopes[at] * 0.1
        points.append((round(at + 0.05, 2), frequency))
    points.append((0.6, 7.5e9))
    table = osc.kvco_table(points)
    for at, slope in slopes.items():
        assert table[at] == pytest.approx(slope, rel=1e-9)


def test_kvco_table_sign_and_missing_points():
    points = [(v, 8e9 - 120e6 * v) for v in (0.35, 0.45, 0.55, 0.65, 0.75, 0.85)]
    assert osc.kvco_table(points)[0.6] == pytest.approx(-120e6, rel=1e-9)
    with pytest.raises(ValueError):
        osc.kvco_table([(v, 8e9) for v in (0.35, 0.45, 0.55, 0.75, 0.85)])
    with pytest.raises(ValueError):
        osc.kvco_table(points[:-1] + [(0.85, float("nan"))])


def test_track_span_takes_the_smaller_move_either_way():
    assert osc.track_span({0.2: 8.12e9, 0.6: 8.0e9, 1.0: 7.9e9}) == pytest.approx(1.25, rel=1e-9)
    assert osc.track_span({0.2: 8.08e9, 0.6: 8.0e9, 1.0: 7.84e9}) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(ValueError):
        osc.track_span({0.2: 8.1e9, 1.0: 7.9e9})
    with pytest.raises(ValueError):
        osc.track_span({0.2: 8.1e9, 0.6: float("nan"), 1.0: 7.9e9})


# Trim trials: envelope, replay and decision

def test_envelope_trend():
    t = np.arange(0, 4 * NS, 1e-12)
    assert osc.envelope_trend(t, sine(t, 8e9), 4 * NS) == "settled"
    assert osc.envelope_trend(t, sine(t, 8e9) * (1 + 0.05 * t / NS), 4 * NS) == "rising"
    assert osc.envelope_trend(t, sine(t, 8e9) * (1 - 0.05 * t / NS), 4 * NS) == "falling"


def test_whole_periods_end_on_rising_crossings():
    t = np.arange(0, 3.95 * NS, 1e-12)
    p = 1.2 + sine(t, 8e9) / 2
    n = 1.2 - sine(t, 8e9) / 2
    start, stop = osc.whole_periods(t, p, n)
    periods = (stop - start) * 8e9
    assert periods == pytest.approx(round(periods), abs=1e-3)
    assert round(periods) == 9
    assert stop == pytest.approx(31 / 8e9, abs=1e-13)
    with pytest.raises(measure.MeasurementError):
        osc.whole_periods(t[:200], p[:200], n[:200])


def test_replay_points_repeat_the_segment_on_an_even_grid():
    t = np.arange(0, 4 * NS, 1e-12)
    p, n = 1.2 + sine(t, 8e9) / 2, 1.2 - sine(t, 8e9) / 2
    start, stop = 2 / 8e9, 12 / 8e9
    times, p_values, n_values, step = osc.replay_points(t, p, n, start, stop, 10 * NS)
    count = round((stop - start) / step)
    assert count * step == pytest.approx(stop - start, rel=1e-12)
    assert step <= osc.REPLAY_GRID
    assert times[-1] >= 10 * NS
    assert np.allclose(np.diff(times), step)
    # the replay at its own time matches the line a whole number of periods later
    assert np.allclose(p_values, 1.2 + sine(times + start, 8e9) / 2, atol=2e-4)
    assert np.allclose(n_values, 1.2 - sine(times + start, 8e9) / 2, atol=2e-4)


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


def test_detector_still_moving_or_switching_is_unsettled():
    with pytest.raises(osc.DetectorUnsettled):
        osc.detector_settled(*detector_waves(60, 8 * NS), 1.2, 15 * NS)
    with pytest.raises(osc.DetectorUnsettled):
        osc.detector_settled(*detector_waves(20, 1 * NS, ok_switch=13 * NS), 1.2, 15 * NS)
    t, difference, amp_ok = detector_waves(20, 1 * NS)
    keep = t < 5 * NS
    with pytest.raises(measure.MeasurementError):
        osc.detector_settled(t[keep], difference[keep], amp_ok[keep], 1.2, 15 * NS)


def fake_trial_runs(monkeypatch, trends, answers):
    """line_run and replay replaced: the line's trend and the replay's amp_ok at each attempt."""
    runs = []

    def line_run(tail_code, band, vctrl, name, stop):
        runs.append(stop)
        return dict(tail_code=tail_code, trend=trends[len(runs) - 1], waves=(None, None, None), name=name,
                    folder=None, amplitude_v=0.3)

    monkeypatch.setattr(osc, "line_run", line_run)
    monkeypatch.setattr(osc, "replay", lambda t, p, n, name, folder: answers[len(runs) - 1])
    return runs


@pytest.mark.parametrize("trend, amp_ok", [("settled", True), ("settled", False), ("falling", False),
                                           ("rising", True)])
def test_trial_taken_at_once(monkeypatch, trend, amp_ok):
    runs = fake_trial_runs(monkeypatch, [trend], [(amp_ok, 5.0 if amp_ok else -5.0)])
    result = osc.trial(12)
    assert result["amp_ok"] is amp_ok
    assert result["detector_mv"] == (5.0 if amp_ok else -5.0)
    assert runs == [osc.LINE_TIMES[0]]
    assert "waves" not in result


def test_short_trial_taken_only_when_the_line_falls_with_amp_ok_low(monkeypatch):
    runs = fake_trial_runs(monkeypatch, ["falling"], [(False, -30.0)])
    result = osc.trial(2, short=True)
    assert runs == [osc.LINE_SHORT] and result["amp_ok"] is False and result["detector_mv"] == -30.0
    assert osc.LINE_SHORT < osc.LINE_TIMES[0]


@pytest.mark.parametrize("trend, amp_ok", [("settled", False), ("settled", True), ("rising", True),
                                           ("falling", True)])
def test_short_trial_otherwise_runs_the_full_line(monkeypatch, trend, amp_ok):
    runs = fake_trial_runs(monkeypatch, [trend, "settled"], [(amp_ok, 1.0), (False, -4.0)])
    result = osc.trial(12, short=True)
    assert runs == [osc.LINE_SHORT, osc.LINE_TIMES[0]]
    assert result["amp_ok"] is False and result["detector_mv"] == -4.0


@pytest.mark.parametrize("trend, amp_ok", [("falling", True), ("rising", False)])
def test_undecided_trial_runs_the_line_longer(monkeypatch, trend, amp_ok):
    runs = fake_trial_runs(monkeypatch, [trend, "settled"], [(amp_ok, 1.0), (False, -4.0)])
    assert osc.trial(12)["amp_ok"] is False
    assert runs == list(osc.LINE_TIMES)
    runs = fake_trial_runs(monkeypatch, [trend, trend], [(amp_ok, 1.0), (amp_ok, 1.0)])
    with pytest.raises(measure.MeasurementError):
        osc.trial(12)


def test_cell_detector_takes_the_settled_amp_ok():
    assert osc.cell_detector({"amp_ok": True, "detector_mv": -0.4})
    assert not osc.cell_detector({"amp_ok": False, "detector_mv": 0.4})
    with pytest.raises(ngspice.SimulationError):
        osc.cell_detector({"detector_mv": 0.4})


# Band search on settled starts

def test_controller_band_runs_each_level_once(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("BOOMSPINE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    ran = []

    def walk(folder, name, cases, vdd, tail_code, dwells, start):
        (vctrl, band), = cases
        ran.append((band, vctrl))
        # 30 MHz a band down from 8.48 GHz at band 0, 120 MHz/V
        return [dict(vctrl=vctrl, band=band, f_ghz=8.48 - 0.03 * band + 0.12 * (vctrl - 0.6), amplitude_v=0.4)]

    monkeypatch.setattr(osc, "walk", walk)
    band, trials, found = osc.controller_band(14)
    # 8 GHz at mid lies at band 16; band 16 sits exactly on it, so vctrl settles at mid there
    assert band == 16
    assert trials[16] == pytest.approx(8.0e9)
    assert len(ran) == len(set(ran))
    assert all(level in osc.MONITOR_LEVELS for _, level in ran)


# Line deck

def test_swo_sections_rewrite_every_element_and_the_title():
    text = (ROOT / "spice" / "swo.spice").read_text()
    new = line.swo_sections(text, dict(l=90.5e-12, r=0.45, c=38.25e-15), 5.3e-3)
    assert "Lp9 p8r p9 90.50p" in new and "Rn16 n15 n15r {0.4500*line_r} tc1=3.8e-3" in new
    assert "Cp15 p15 VSS {38.250f*line_c}" in new
    assert "(5.30 mm line)" in new
    assert new.count("90.50p") == 32 and new.count("{0.4500*line_r}") == 32 and new.count("{38.250f*line_c}") == 30
    with pytest.raises(ValueError):
        line.swo_sections("* empty\n.subckt swo a b\n.ends\n", dict(l=1e-12, r=1.0, c=1e-15), 5e-3)


# A walk whose first steps fail

def test_failed_at_start_reads_the_time_of_the_failure():
    assert osc.failed_at_start('doAnalyses: TRAN:  Timestep too small; time = 2.5e-14, timestep = 3.125e-24: '
                               'trouble with node "xbandgap.okb"')
    assert not osc.failed_at_start("doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1e-21")
    assert not osc.failed_at_start("Error: unknown subckt: swo_segment")
    assert not osc.failed_at_start("")


def fake_walk_runs(monkeypatch, tmp_path, failures):
    """ngspice runs that raise FAILURES in turn and then write a steady 8 GHz line."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("BOOMSPINE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(osc, "_has_cell", lambda name: True)
    decks = []

    def run(deck, name, folder, timeout=None):
        decks.append((name, [line for line in deck.splitlines() if line.startswith("tran")][0]))
        if len(decks) <= len(failures):
            raise ngspice.SimulationError(failures[len(decks) - 1])
        t = np.arange(0, 7e-9, 2.5e-12)
        target = ngspice.rundir(folder, name)
        target.mkdir(parents=True, exist_ok=True)
        np.savetxt(target / f"{name}.txt", np.column_stack([t, 0.35 * np.sin(2 * np.pi * 8e9 * t)]))
        return ""

    monkeypatch.setattr(osc.ngspice, "run", run)
    return decks


def test_walk_reruns_a_start_failure_with_a_finer_first_step(monkeypatch, tmp_path):
    decks = fake_walk_runs(monkeypatch, tmp_path, ["TRAN:  Timestep too small; time = 2.5e-14, timestep = 3e-24"])
    rows = osc.walk(tmp_path, "chain0", [(0.3, 0)], 1.2, 14, [], start=6e-9)
    assert [name for name, _ in decks] == ["chain0", "chain0_start"]
    assert decks[0][1] == "tran 2.5e-12 6e-09 0 2.5e-12"
    assert decks[1][1] == "tran 2.5e-13 6e-09 0 2.5e-12"
    assert rows[0]["f_ghz"] == pytest.approx(8.0, abs=1e-4)


@pytest.mark.parametrize("failure", ["TRAN:  Timestep too small; time = 4.1e-09, timestep = 3e-24",
                                     "no operating point"])
def test_walk_stops_on_any_other_failure(monkeypatch, tmp_path, failure):
    decks = fake_walk_runs(monkeypatch, tmp_path, [failure])
    with pytest.raises(ngspice.SimulationError):
        osc.walk(tmp_path, "chain0", [(0.3, 0)], 1.2, 14, [], start=6e-9)
    assert len(decks) == 1


def test_walk_does_not_read_its_lead_in(monkeypatch, tmp_path):
    fake_walk_runs(monkeypatch, tmp_path, [])
    rows = osc.walk(tmp_path, "curve", [(0.4, 13), (0.45, 13)], 1.2, 14, [3e-9], start=3e-9, lead_in=True)
    assert [row["vctrl"] for row in rows] == [0.45]
    rows = osc.walk(tmp_path, "curve", [(0.4, 13), (0.45, 13)], 1.2, 14, [3e-9], start=3e-9)
    assert [row["vctrl"] for row in rows] == [0.4, 0.45]
