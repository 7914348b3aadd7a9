"""The Verilog-A oscillator compiles and runs at known frequencies; the detector and pump give the
known mean current; the deck generator refuses bad parameter sets and hooks."""

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import behavioural  # noqa: E402
import fit  # noqa: E402
import ngspice  # noqa: E402


@pytest.fixture(scope="module")
def params():
    return fit.fit(json.loads((ROOT / "tests" / "cases" / "model_measured_design.json").read_text()))


@pytest.fixture(scope="module")
def oscillator(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "oscillator.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "oscillator.va"), "-o", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


@pytest.mark.parametrize("vctrl, band, vtrack, line_ghz", [
    (0.6, 16, 0.6, 8.0),
    (0.7, 16, 0.6, 8.012),
    (0.6, 20, 0.6, 8.0 * (1 - 0.014)),
    (0.6, 16, 1.0, 8.0 * 1.016),
    (0.6, 16, 0.2, 8.0 * 0.985),
    (0.6, 9, 0.6, 8.0 * (1 + 0.0245)),
])
def test_open_loop_frequency(params, oscillator, tmp_path, vctrl, band, vtrack, line_ghz):
    deck = behavioural.oscillator_deck(params, vctrl, band, vtrack, oscillator=oscillator)
    log = ngspice.run(deck, "oscillator", tmp_path)
    divided = ngspice.measures(log, ["divided"])["divided"]
    assert divided * 32 == pytest.approx(line_ghz * 1e9, rel=2e-5)


@pytest.mark.parametrize("vtrack", [0.2, 1.0])
def test_zero_track_gain_ignores_vtrack(oscillator, tmp_path, vtrack):
    case = json.loads((ROOT / "tests" / "cases" / "model_measured_design.json").read_text())
    del case["track_hz"]
    deck = behavioural.oscillator_deck(fit.fit(case), 0.6, 16, vtrack, oscillator=oscillator)
    divided = ngspice.measures(ngspice.run(deck, "oscillator", tmp_path), ["divided"])["divided"]
    assert divided * 32 == pytest.approx(8.0e9, rel=2e-5)


@pytest.mark.parametrize("error_ps", [-100.0, -20.0, 20.0, 100.0])
def test_detector_mean_current(params, tmp_path, error_ps):
    # fb late by error_ps less the static offset (-3.9 ps) gives Icp * that time * fref
    log = ngspice.run(behavioural.detector_deck(params, error_ps * 1e-12), "detector", tmp_path)
    current = ngspice.measures(log, ["pump"])["pump"]
    expected = params["icp_a"] * (error_ps - params["offset_s"] * 1e12) * 1e-12 * params["fref_hz"]
    assert current == pytest.approx(expected, rel=0.05, abs=0.05e-6)


def test_detector_sign_and_offset(params, tmp_path):
    late = ngspice.measures(ngspice.run(behavioural.detector_deck(params, 10e-12), "late", tmp_path), ["pump"])["pump"]
    early = ngspice.measures(ngspice.run(behavioural.detector_deck(params, -10e-12), "early", tmp_path),
                             ["pump"])["pump"]
    assert late > 0 > early
    # the offset moves the balance 3.9 ps early, so a late fb pumps more than an early one pulls
    assert late + early == pytest.approx(2 * params["icp_a"] * 3.9e-12 * params["fref_hz"], rel=0.3)


def test_deck_refuses_a_broken_parameter_set(params, oscillator, tmp_path):
    controller = tmp_path / "controller.vvp"
    controller.write_text("")
    broken = dict(params)
    del broken["icp_a"]
    with pytest.raises(behavioural.ModelError):
        behavioural.deck(broken, controller=controller, oscillator=oscillator)
    short = dict(params, band_hz=params["band_hz"][:31])
    with pytest.raises(behavioural.ModelError):
        behavioural.deck(short, controller=controller, oscillator=oscillator)
    with pytest.raises(behavioural.ModelError):
        behavioural.deck(params, {"temperature_ramp": 1}, controller=controller, oscillator=oscillator)
    with pytest.raises(behavioural.ModelError):
        behavioural.deck(params, controller=tmp_path / "missing.vvp", oscillator=oscillator)


def test_deck_refuses_a_controller_path_with_capitals(params, oscillator, tmp_path):
    folder = tmp_path / "Build"
    folder.mkdir()
    controller = folder / "controller.vvp"
    controller.write_text("")
    with pytest.raises(behavioural.ModelError, match="lowercased"):
        behavioural.deck(params, controller=controller, oscillator=oscillator)
    lower = tmp_path / "controller.vvp"
    lower.write_text("")
    assert "d_cosim" in behavioural.deck(params, controller=lower, oscillator=oscillator)


def test_deck_hooks(params, oscillator, tmp_path):
    controller = tmp_path / "controller.vvp"
    controller.write_text("")
    scenario = dict(target_hz=8.08e9, drift=[(20e-6, 0.0), (120e-6, -0.002)], amp_low_from=30e-6,
                    slip=dict(time=40e-6, fb_phase=0.25, cycles=1), vtrack_force=dict(time=50e-6, level_v=1.1),
                    ref_step=dict(time=60e-6, seconds=60e-12))
    text = behavioural.deck(params, scenario, controller=controller, oscillator=oscillator)
    # the table is scaled by 8 GHz over the target, so the drift source starts at 8/8.08 - 1
    drift = next(line for line in text.splitlines() if line.startswith("Vdrift"))
    assert f"{8e9 / 8.08e9 - 1:.9g}" in drift
    assert f"{8e9 / 8.08e9 * 0.998 - 1:.9g}" in drift
    # a slip at fb phase 0.25 after 40 us falls a quarter cycle after a reference edge, shifted by the offset
    slip = next(line for line in text.splitlines() if line.startswith("Islip"))
    start = float(slip.split()[5])
    assert start == pytest.approx(40e-6 + 1e-9 - 3.9e-12, abs=1e-15)
    assert "Vforce" in text and "Vamp_force" in text
    # the reference moves 60 ps later in the middle of the cycle after 60 us
    step = next(line for line in text.splitlines() if line.startswith("Vrefshift"))
    assert "6.000200000e-05" in step and "-0.015" in step
    with pytest.raises(behavioural.ModelError):
        behavioural.deck(params, dict(slip=dict(time=1e-6, cycles=2)), controller=controller, oscillator=oscillator)


def test_stop_after_lock(params, oscillator, tmp_path):
    controller = tmp_path / "controller.vvp"
    controller.write_text("")
    text = behavioural.deck(params, dict(stop_after_lock=20e-9), controller=controller, oscillator=oscillator)
    lines = text.splitlines()
    assert "Alock_late lock_d lock_late_d lock_late" in lines
    assert ".model lock_late d_buffer(rise_delay=2e-08 fall_delay=1e-12)" in lines
    assert "Alock_stop [lock_late_d] [lock_stop] logic_dac" in lines
    assert lines.index("stop when v(lock_stop) > 0.5") + 1 == next(
        k for k, line in enumerate(lines) if line.startswith("tran "))
    assert next(line for line in lines if line.startswith(".save")).endswith(" v(lock_stop)")
    assert "lock_stop" not in next(line for line in lines if line.startswith("wrdata"))

    # a plain cold start runs to its end
    plain = behavioural.deck(params, controller=controller, oscillator=oscillator)
    assert "lock_stop" not in plain and "stop when" not in plain

    # held codes have no controller lock, and a tail under two output steps can miss the lock sample
    with pytest.raises(behavioural.ModelError):
        behavioural.deck(params, dict(stop_after_lock=20e-9, codes=dict(band=16, tail=14, icp=3)),
                         controller=controller, oscillator=oscillator)
    with pytest.raises(behavioural.ModelError):
        behavioural.deck(params, dict(stop_after_lock=1.5e-9), controller=controller, oscillator=oscillator)


def test_closed_loop_step_matches_the_linear_loop(oscillator, tmp_path):
    import loop
    import model_figures

    values = dict(r1_ohm=14.1e3, c1_f=20.6e-12, c2_f=1.6e-12)
    params = fit.local(8.0e9, 0.6, 120e6, 260e-6, 0.0, values, 1.2, 46e-12)
    first_moved = 0.4e-6
    scenario = dict(codes=dict(band=16, tail=14, icp=3), start=dict(phase=0.0),
                    ref_step=dict(time=first_moved - 2e-9, seconds=60e-12))
    result = behavioural.run(params, scenario, folder=tmp_path, name="step", stop=1.6e-6, output_step=0.5e-9,
                             oscillator=oscillator)
    times, error = model_figures.response_by_cycle(result["t"], result["phase_error_s"], first_moved, 250e6)
    after = times >= 0
    linear = loop.step_response(times[after], 60e-12, kvco_hz_per_v=120e6, icp=260e-6, r1=14.1e3, c1=20.6e-12,
                                c2=1.6e-12)
    # the sampled loop trails the continuous one by a few percent of the step
    assert np.max(np.abs(error[after] - error[times < 0].mean() - linear)) < 0.08 * 60e-12
    assert error[after][0] == pytest.approx(-60e-12, abs=3e-12)


def test_wrapped_error():
    # fb 0.01 cycle late is +40 ps at 250 MHz; whole slips drop out; 0.6 cycle late reads 0.4 early
    cycles = np.array([0.01, -0.01, 3.01, -2.99, 0.6, -0.6])
    expected = np.array([40e-12, -40e-12, 40e-12, 40e-12, -1.6e-9, 1.6e-9])
    assert behavioural.wrapped_error(cycles, 250e6) == pytest.approx(expected, abs=1e-18)
