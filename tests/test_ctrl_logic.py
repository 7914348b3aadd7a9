"""Checks of the logic bench's parsers and trace checks on inputs with known answers."""

import pathlib

import numpy as np
import pytest

import waveforms  # noqa: F401  (puts benches/ on the path)
import logic
from logic import LogicError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def cold_start():
    data = np.genfromtxt(CASES / "ctrl_cold_start_trace.csv", delimiter=",", names=True,
                         skip_header=1)
    trace = {name: data[name].astype(int) for name in data.dtype.names if name != "t_us"}
    trace["t"] = data["t_us"] * 1e-6
    return trace


def shifted(trace, from_index, seconds):
    changed = dict(trace)
    changed["t"] = trace["t"].copy()
    changed["t"][from_index:] += seconds
    return changed


# Icarus logs

def test_reset_count_read():
    assert logic.parse_reset("reset_checks = 216\nreset_unknowns = 3\n") == 3
    assert logic.parse_reset("noise\nreset_checks = 5\nreset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", [
    "", "reset_unknowns = 0\n", "reset_checks = 0\nreset_unknowns = 0\n",
    "reset_checks = 9\nreset_unknowns = x\n",
    "reset_checks = 9\nreset_unknowns = 0\nreset_unknowns = 0\n",
])
def test_reset_log_missing_or_garbled_fails(text):
    with pytest.raises(LogicError):
        logic.parse_reset(text)


def test_cases_read_with_a_missing_one_failed():
    text = (CASES / "ctrl_plant_log.txt").read_text()
    results = logic.parse_cases(text, ["cold_start", "between_codes", "drift_down", "drift_up"])
    assert results == {"cold_start": True, "between_codes": False, "drift_down": True,
                       "drift_up": False}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("failures = 1", "failures = 0"),
    lambda text: text.replace("failures = 1\n", ""),
    lambda text: text.replace("case drift_down: pass", "case drift_down: maybe"),
    lambda text: text + "case cold_start: pass\n",
    lambda text: text.replace("case drift_down: pass", "case unlisted: pass"),
])
def test_cases_log_garbled_fails(edit):
    text = edit((CASES / "ctrl_plant_log.txt").read_text())
    with pytest.raises(LogicError):
        logic.parse_cases(text, ["cold_start", "between_codes", "drift_down"])


# Levels and codes

def test_code_is_bit_zero_first():
    assert logic.code([[0], [1], [1], [0], [1]]).tolist() == [22]
    assert logic.code([[1], [0], [1], [1], [0]]).tolist() == [13]


def test_digital_levels():
    volts = np.array([0.0, 1.2, 1.19, 0.01, 0.0, 1.2] * 50)
    assert logic.digital(volts, 1.2).tolist() == [0, 1, 1, 0, 0, 1] * 50
    assert logic.digital(volts * 0.5, 0.6).tolist() == [0, 1, 1, 0, 0, 1] * 50


@pytest.mark.parametrize("volts", [np.full(300, 0.6), np.array([0.0, np.nan, 1.2] * 10)])
def test_digital_bad_levels_fail(volts):
    with pytest.raises(LogicError):
        logic.digital(volts, 1.2)


def test_runs_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert logic.runs(t, [5, 5, 7, 7, 2]) == [(5, 0.0, 2.0), (7, 2.0, 4.0), (2, 4.0, 4.0)]


@pytest.mark.parametrize("t, values", [([0.0], [1]), ([0.0, 1.0], [1]), ([1.0, 0.0], [1, 1])])
def test_runs_bad_trace_fails(t, values):
    with pytest.raises(LogicError):
        logic.runs(t, values)


def test_lock_time_from_release():
    t = np.array([0.0, 1e-6, 5e-6, 9e-6])
    assert logic.lock_time(t, [0, 0, 1, 1]) == pytest.approx(5e-6)
    assert logic.lock_time(t, [0, 0, 1, 1], start=1e-6) == pytest.approx(4e-6)
    assert logic.lock_time(t, [0, 0, 0, 0]) is None


# Cold start

def test_cold_start_known_answer():
    trace = cold_start()
    failures, seconds = logic.check_cold_start(trace)
    assert failures == []
    assert seconds == pytest.approx(12.528e-6)
    span = logic.first_calibration(trace["t"], trace["state"])
    trim = logic.trials(trace["t"], trace["state"], trace["tail"], logic.TRIM_STATES, span)
    assert [code for code, _, _ in trim] == [0, 2, 4, 6, 8, 10, 12, 11]
    assert trim[0][2] - trim[0][1] == pytest.approx(0.24e-6)
    search = logic.trials(trace["t"], trace["state"], trace["band"], logic.SEARCH_STATES, span)
    assert [code for code, _, _ in search] == [16, 24, 20, 22, 21, 22]


def test_trim_above_the_passing_code_fails():
    trace = cold_start()
    trace["tail"] = trace["tail"].copy()
    trace["tail"][8] = 13
    failures, _ = logic.check_cold_start(trace)
    assert any("trim steps from 12 to 13" in failure for failure in failures)


def test_trim_in_steps_of_one_fails():
    assert logic.check_trim([(0, 0, 1), (1, 1, 2), (2, 2, 3)])
    assert not logic.check_trim([(0, 0, 1), (2, 1, 2), (1, 2, 3)])
    assert logic.check_trim([(2, 0, 1), (4, 1, 2)])


def test_short_trials_fail():
    trace = cold_start()
    failures, _ = logic.check_cold_start(shifted(trace, 2, -0.05e-6))
    assert any("trim trial at code 0 lasted 0.190 us" in failure for failure in failures)
    failures, _ = logic.check_cold_start(shifted(trace, 11, -0.05e-6))
    assert any("band trial at code 24 lasted" in failure for failure in failures)


def test_search_before_trim_fails():
    trace = cold_start()
    trace["state"] = trace["state"].copy()
    trace["state"][1:9] = logic.SEARCH
    trace["state"][9:15] = logic.TRIM_CLIMB
    failures, _ = logic.check_cold_start(trace)
    assert any("state order" in failure for failure in failures)


def test_late_lock_fails_and_early_passes():
    trace = cold_start()
    late = shifted(trace, 18, 2.7e-6)
    failures, seconds = logic.check_cold_start(late)
    assert seconds == pytest.approx(15.228e-6)
    assert "lock after 15.23 us" in failures
    early = shifted(trace, 18, -2.0e-6)
    assert logic.check_cold_start(early)[0] == []


def test_codes_moving_in_lock_fail():
    trace = cold_start()
    trace["band"] = trace["band"].copy()
    trace["band"][19] = 22
    failures, _ = logic.check_cold_start(trace)
    assert "codes moved in lock" in failures


def test_open_loop_in_search_fails():
    trace = cold_start()
    trace["loop_enable"] = trace["loop_enable"].copy()
    trace["loop_enable"][10] = 0
    failures, _ = logic.check_cold_start(trace)
    assert "loop not closed during the band search" in failures


def test_missing_signal_fails():
    trace = cold_start()
    del trace["precharge"]
    with pytest.raises(LogicError):
        logic.check_cold_start(trace)
    trace = cold_start()
    trace["lock"] = trace["lock"][:-1]
    with pytest.raises(LogicError):
        logic.check_cold_start(trace)


# In-lock cases: the cold start, then rows appended at later times

def extended(rows, **extra):
    """The cold start followed by ROWS of (t_us, {signal: value}); EXTRA gives new signals' start."""
    trace = cold_start()
    for name, value in extra.items():
        trace[name] = np.full(len(trace["t"]), value)
    names = [name for name in trace if name != "t"]
    times, columns = list(trace["t"]), {name: list(trace[name]) for name in names}
    for t_us, changes in rows:
        times.append(t_us * 1e-6)
        for name in names:
            columns[name].append(changes.get(name, columns[name][-1]))
    result = {name: np.array(values) for name, values in columns.items()}
    result["t"] = np.array(times)
    return result


def restarted(loss_us):
    return extended([(loss_us, dict(state=logic.WAIT_BIAS, lock=0, precharge=1, loop_enable=0,
                                    tail=0, band=16)),
                     (loss_us + 0.05, dict(state=logic.TRIM_CLIMB)),
                     (19.0, {})])


def test_slip_seen_and_restarted():
    assert logic.check_slip(restarted(16.9), 16.1e-6) == []


def test_slip_seen_late_or_not_restarted_fails():
    assert any("2.20 us after" in failure for failure in logic.check_slip(restarted(18.3), 16.1e-6))
    no_restart = extended([(16.9, dict(state=logic.LOCK_WAIT, lock=0)), (19.0, {})])
    assert logic.check_slip(no_restart, 16.1e-6) == ["calibration did not restart"]
    held = extended([(19.0, {})])
    assert logic.check_slip(held, 16.1e-6) == ["lock held through the slip"]
    assert logic.check_slip(restarted(16.9), 12.0e-6) == ["no lock at the slip (12.00 us)"]


def test_amp_low_sets_status_only():
    trace = extended([(17.05, dict(amp_low=1)), (19.0, {})], amp_low=0)
    assert logic.check_amp_low(trace, 17.0e-6) == []


def test_amp_low_late_early_or_with_code_change_fails():
    late = extended([(17.3, dict(amp_low=1)), (19.0, {})], amp_low=0)
    assert logic.check_amp_low(late, 17.0e-6) == ["amp_low not set and held"]
    early = extended([(16.5, dict(amp_low=1)), (19.0, {})], amp_low=0)
    assert "amp_low set before amp_ok fell" in logic.check_amp_low(early, 17.0e-6)
    stepped = extended([(17.05, dict(amp_low=1)), (17.5, dict(tail=13)), (19.0, {})], amp_low=0)
    assert logic.check_amp_low(stepped, 17.0e-6) == ["codes moved in lock"]
    dropped = extended([(17.05, dict(amp_low=1)), (17.5, dict(lock=0, state=logic.WAIT_BIAS)),
                        (19.0, {})], amp_low=0)
    assert "lock lost" in logic.check_amp_low(dropped, 17.0e-6)


def test_drift_tracks_in_its_own_direction():
    trace = extended([(17.1, dict(vctrl=0.72)), (17.2, dict(track_up=1)),
                      (17.6, dict(track_up=0, vctrl=0.6)), (19.0, {})],
                     track_up=0, track_dn=0, vctrl=0.62)
    assert logic.check_drift(trace, 17.0e-6, +1) == []
    assert logic.check_drift(trace, 17.0e-6, -1) == ["vctrl did not leave 0.5 to 0.7 V",
                                                      "no track_dn pulse", "track_up asserted"]


def test_drift_inside_the_window_fails():
    trace = extended([(17.1, dict(vctrl=0.69)), (17.2, dict(track_up=1)),
                      (17.6, dict(track_up=0, vctrl=0.6)), (19.0, {})],
                     track_up=0, track_dn=0, vctrl=0.62)
    assert logic.check_drift(trace, 17.0e-6, +1) == ["vctrl did not leave 0.5 to 0.7 V"]


def test_fault_after_cause():
    trace = extended([(17.1, dict(fault=1)), (19.0, {})])
    assert logic.check_fault_after(trace, 17.0e-6) == []
    late = extended([(17.3, dict(fault=1)), (19.0, {})])
    assert logic.check_fault_after(late, 17.0e-6) == ["fault not raised and held"]
    assert logic.check_fault_after(trace, 16.0e-6, limit=2.0e-6) == []
    assert "fault before the cause" in logic.check_fault_after(trace, 17.2e-6)


def test_unreachable_target():
    trace = cold_start()
    for name in ("state", "lock", "fault"):
        trace[name] = trace[name].copy()
    trace["state"][15:] = logic.FAULT
    trace["lock"][:] = 0
    trace["fault"][15:] = 1
    assert logic.check_unreachable(trace) == []
    locked = cold_start()
    assert "lock declared" in logic.check_unreachable(locked)
    assert "no fault at the end" in logic.check_unreachable(locked)


def test_value_outside_trace_fails():
    with pytest.raises(LogicError):
        logic.value_at(cold_start(), "lock", 30e-6)


# Targets for the model cases

def linear_params(step_hz=28e6):
    knots = [0.3, 0.5, 0.6, 0.7, 0.9]
    return dict(band_hz=[8e9 - step_hz * (band - 16) for band in range(32)], span_hz=[60e6] * 32,
                shape=dict(knots_v=knots, values=[2.0 * (v - 0.6) for v in knots],
                           slopes_per_v=[2.0] * 5))


def test_line_frequency_linear_shape():
    params = linear_params()
    assert logic.line_frequency(params, 16, 0.6) == pytest.approx(8e9)
    assert logic.line_frequency(params, 16, 0.65) == pytest.approx(8e9 + 6e6)
    assert logic.line_frequency(params, 17, 0.55) == pytest.approx(8e9 - 28e6 - 6e6)


def test_line_frequency_passes_through_knots():
    params = linear_params()
    params["shape"]["values"] = [-0.5, -0.17, 0.0, 0.17, 0.5]
    params["shape"]["slopes_per_v"] = [0.5, 2.0, 2.0, 2.0, 0.5]
    assert logic.line_frequency(params, 16, 0.5) == pytest.approx(8e9 - 0.17 * 60e6)
    assert logic.line_frequency(params, 16, 0.9) == pytest.approx(8e9 + 0.5 * 60e6)
    with pytest.raises(LogicError):
        logic.line_frequency(params, 16, 0.95)


def test_between_codes_picks_the_pair_nearest_0115():
    params = linear_params()
    target, band, distance = logic.between_codes(params)
    assert distance == pytest.approx(28 / 120 / 2, abs=1e-6)
    params["band_hz"][13] = params["band_hz"][12] - 27.6e6
    target, band, distance = logic.between_codes(params)
    assert band == 12
    assert distance == pytest.approx(0.115, abs=1e-6)
    assert target == pytest.approx(params["band_hz"][12] - 0.115 * 120e6)


def test_unreachable_target_above_the_bank():
    assert logic.unreachable_target(linear_params()) == pytest.approx(1.02 * (8e9 + 16 * 28e6 + 36e6))


# Icarus runs that cannot give a result

def test_compile_failure_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.compile_image("reset_test", [tmp_path / "missing.sv"], tmp_path / "missing.vvp")


def test_run_without_finish_fails(tmp_path):
    image = logic.compile_image("ctrl_no_finish", [CASES / "ctrl_no_finish.sv"], tmp_path / "x.vvp")
    with pytest.raises(LogicError):
        logic.simulate(image)


def test_summary_of_a_cold_start():
    assert logic.summary(cold_start()) == "lock at 12.53 us, band 21, tail 12"
    unlocked = cold_start()
    unlocked["lock"] = np.zeros_like(unlocked["lock"])
    assert logic.summary(unlocked) == "no lock"


def test_until_cuts_the_trace():
    trace = logic.until(extended([(17.0, dict(fault=1)), (19.0, {})]), 16.5e-6)
    assert trace["t"][-1] == pytest.approx(16.0e-6)
    assert logic.check_cold_start(trace)[0] == []
    with pytest.raises(LogicError):
        logic.until(cold_start(), -1.0)
