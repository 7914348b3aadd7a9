"""Known-answer checks of the settling deck's phase step, the model's replay of it and the preset."""

import re

import numpy as np
import pytest

from waveforms import NS, PS

import boomspine
import decks
import measure
import model_figures

C1, C2, R1 = 22.6e-12, 1.65e-12, 15.8e3
ICP = 218e-6
TARGET = boomspine.TARGET
LINE = dict(vctrl=0.6, freq=TARGET, kvco=120e6, rise=45 * PS)


def filter_trace(charge_at, stop=80 * NS, points=80001):
    """n1 and vctrl of the loop filter after a charge CHARGE_AT(t) into vctrl, by explicit steps."""
    t = np.linspace(0, stop, points)
    n1, vctrl = np.full_like(t, 0.6), np.full_like(t, 0.6)
    charge = charge_at(t)
    for k in range(1, t.size):
        flow = (vctrl[k - 1] - n1[k - 1]) / R1 * (t[k] - t[k - 1])
        vctrl[k] = vctrl[k - 1] + (charge[k] - charge[k - 1] - flow) / C2
        n1[k] = n1[k - 1] + flow / C1
    return t, n1, vctrl


def pulse(t, start, width, current):
    """Charge of a current pulse up to time t."""
    return current * np.clip(t - start, 0, width)


# Settling deck with a phase step

def pwl_times(deck):
    """Rising 50% crossings of the settling deck's reference PWL, with {vdd} read as 1."""
    lines = deck.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("Vref ref_src 0 pwl("))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += line[1:]
    body = re.fullmatch(r"Vref ref_src 0 pwl\((.*)\)", text).group(1).split()
    times = np.array([float(x) for x in body[0::2]])
    levels = np.array([1.0 if x == "{vdd}" else float(x) for x in body[1::2]])
    return measure.crossings(times, levels, 0.5, "rise")


def test_settling_deck_moves_the_reference_from_one_edge():
    stop = 100 * NS
    deck, _, _ = boomspine.settling_deck(LINE, 14, moved=10, stop=stop,
                                         delay=150 * PS)
    edges = pwl_times(deck)
    grid = 2 * NS - boomspine.PRESET_ERROR - 150 * PS + np.arange(edges.size) * 4 * NS
    np.testing.assert_allclose(edges[:10], grid[:10], rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(edges[10:], grid[10:] - boomspine.STEP_SIZE, rtol=0, atol=1e-3 * PS)
    assert edges[-1] <= stop
    assert max(len(line) for line in deck.splitlines()) < 200
    assert f"tran 5p {stop:.4e} 0 {boomspine.SETTLE_STEP:.3g}" in deck


def test_settling_deck_without_a_step_keeps_the_pulse_reference():
    deck, _, _ = boomspine.settling_deck(LINE, 14)
    assert re.search(r"^Vref ref_src 0 pulse\(0 \{vdd\} 1\.925000e-09 30p 30p", deck, re.M)
    deck, _, _ = boomspine.settling_deck(LINE, 14, delay=150 * PS)
    assert re.search(r"^Vref ref_src 0 pulse\(0 \{vdd\} 1\.775000e-09 30p 30p", deck, re.M)
    assert "Xpfd ref fb up upb dn dnb VDD 0 pfd" in deck
    assert "Xrefrx ref_in ref refclk VDD 0 ref_receiver" in deck


def test_continued_keeps_every_word():
    line = "Vref ref_src 0 pwl(" + " ".join(f"{k}e-9 0" for k in range(300)) + ")"
    lines = decks.continued([line, "Rref ref_src ref_in 50"], width=80)
    assert lines[-1] == "Rref ref_src ref_in 50"
    assert all(line.startswith("+ ") for line in lines[1:-1])
    assert " ".join(line.lstrip("+ ") for line in lines[:-1]).split() == line.split()


# Model side of the comparison

def test_held_step_starts_at_the_preset(monkeypatch, tmp_path):
    seen = {}

    def fake_run(params, scenario, folder, name, stop, output_step):
        seen.update(scenario=scenario, stop=stop)
        t = np.arange(0, stop, 0.5 * NS)
        return dict(t=t, phase_error_s=np.where(t >= 400 * NS, 60 * PS, 0.0), seconds=1.0)

    monkeypatch.setattr(model_figures.behavioural, "run", fake_run)
    params = dict(fref_hz=250e6)
    times, errors = model_figures.held_step(params, dict(tail=14, band=9, icp=3), 60 * PS, 401.94 * NS,
                                            -60 * PS, 700 * NS, folder=tmp_path, start_vctrl=0.634)
    start = seen["scenario"]["start"]
    assert start["vctrl"] == start["n1"] == 0.634
    assert start["phase"] == pytest.approx(-60 * PS * 250e6)
    assert seen["scenario"]["ref_step"]["time"] == pytest.approx(398 * NS)
    assert seen["scenario"]["ref_step"]["seconds"] == -60 * PS
    assert times[20] == 0 and errors[20] == pytest.approx(60 * PS)
    assert errors[19] == 0


def test_value_at_picks_the_cycle():
    times = np.arange(-20, 100) * 4 * NS
    errors = np.arange(-20, 100) * 1 * PS
    assert boomspine.value_at((times, errors), 5) == pytest.approx(5.0)
    assert boomspine.value_at((times, errors), -1) == pytest.approx(-1.0)


# Preset with a short first pair

def test_preset_returns_a_whole_run_only():
    short, whole = [], []

    def line(vctrl):
        return TARGET + 150e6 * (vctrl - 0.66)

    def pair_run(vctrl):
        short.append(vctrl)
        return dict(vctrl=vctrl, freq=line(vctrl))

    def run(vctrl):
        whole.append(vctrl)
        return dict(vctrl=vctrl, freq=line(vctrl), fb=[1.0], rise=45 * PS)

    # the short pair brackets 8 GHz, and the answer must come from a whole run
    result, slope = boomspine.preset(9, TARGET - 7.2e6, 31, run=run, pair_run=pair_run)
    assert len(short) == 2 and len(whole) == 1
    assert result["vctrl"] == pytest.approx(0.66, abs=1e-6) and "fb" in result
    assert slope == pytest.approx(150e6, rel=1e-6)


def test_preset_whole_run_on_a_short_run_vctrl():
    whole = []

    def pair_run(vctrl):
        return dict(vctrl=vctrl, freq=TARGET + 150e6 * (vctrl - 0.64))

    def run(vctrl):
        whole.append(vctrl)
        return dict(vctrl=vctrl, freq=TARGET + 150e6 * (vctrl - 0.64), fb=[1.0], rise=45 * PS)

    # the pair's lower run is already on 8 GHz, so the whole run repeats its vctrl
    result, slope = boomspine.preset(9, TARGET - 7.2e6, 31, run=run, pair_run=pair_run)
    assert whole == [pytest.approx(0.64, abs=1e-9)]
    assert slope == pytest.approx(150e6, rel=1e-6)


def test_preset_steps_a_lone_whole_run_on_the_short_runs_slope():
    whole = []

    def pair_run(vctrl):
        return dict(vctrl=vctrl, freq=TARGET + 120e6 * (vctrl - 0.54))

    def run(vctrl):
        # whole runs read the line 1.9 MHz lower than short runs
        whole.append(vctrl)
        return dict(vctrl=vctrl, freq=TARGET - 1.9e6 + 120e6 * (vctrl - 0.54), fb=[1.0], rise=45 * PS)

    result, slope = boomspine.preset(9, TARGET - 7.2e6, 31, run=run, pair_run=pair_run)
    # one whole run at the short runs' 8 GHz point, then one step of 1.9 MHz over 120 MHz/V
    assert len(whole) == 2
    assert whole[1] == pytest.approx(0.54 + 1.9e6 / 120e6, abs=1e-6)
    assert abs(result["freq"] - TARGET) < boomspine.FREQUENCY_TOLERANCE


def test_step_slope_keeps_to_one_run_length():
    short_low = dict(vctrl=0.50, freq=TARGET - 4.8e6)
    short_high = dict(vctrl=0.56, freq=TARGET + 2.4e6)
    whole_a = dict(vctrl=0.54, freq=TARGET - 1.9e6, fb=[1.0])
    whole_b = dict(vctrl=0.55, freq=TARGET - 0.7e6, fb=[1.0])
    # a lone whole run: the short runs' 120 MHz/V, not the 179 MHz/V across the lengths
    assert boomspine.step_slope([whole_a, short_high, short_low]) == pytest.approx(120e6, rel=1e-6)
    # two whole runs: their own slope, in either order of the short runs
    assert boomspine.step_slope([whole_b, whole_a, short_high, short_low]) == pytest.approx(120e6, rel=1e-6)
    assert boomspine.step_slope([whole_b, short_low, whole_a, short_high]) == pytest.approx(120e6, rel=1e-6)
    # a falling pair is refused
    with pytest.raises(boomspine.ngspice.SimulationError):
        boomspine.step_slope([whole_a, dict(vctrl=0.50, freq=TARGET + 1e6), dict(vctrl=0.56, freq=TARGET - 1e6)])
