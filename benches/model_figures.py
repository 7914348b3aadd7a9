#!/usr/bin/env python3
"""The model bench (the transistor figures the behavioural loop needs, its fit and the model's rows),
and the model's phase-step response for the loop bench."""

import concurrent.futures
import json
import math
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import behavioural  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402
import loop as loop_model  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import osc  # noqa: E402
import pump  # noqa: E402

PUMP_CODE = 3
LOCK_WINDOW_V = (0.5, 0.7)
COLD_START_STOP = 20e-6
LOCK_TAIL = 20e-9
DRIFT = 0.003
DRIFT_TIME = 150e-6
TRACK_RECOVERY = 80e-6
BASELINE = 1e-6


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# Linear loop at both ends of the in-lock range

def loop_figures(kvco_by_vctrl, icp, r1, c1, c2):
    """bw_mhz and pm_deg at the worse end of the in-lock vctrl range, printed."""
    ends = {v: kvco_by_vctrl[v] for v in LOCK_WINDOW_V}
    result = loop_model.worst_end(ends, icp=icp, r1=r1, c1=c1, c2=c2)
    for vctrl, values in result["ends"].items():
        note(f"loop at vctrl {vctrl:g} V, Kvco {ends[vctrl] / 1e6:.1f} MHz/V: bandwidth {values['bw_mhz']:.3f} MHz, "
             f"margin {values['pm_deg']:.1f} deg")
    figure("bw_mhz", result["bw_mhz"])
    figure("pm_deg", result["pm_deg"])
    return result


# Model runs

def lock_us(params, folder, stop_after_lock=None):
    """Cold start to lock (limit 15 us), printed with the codes the controller chose; returns the run.

    A cold start that never locks prints the run's length, which the lock time exceeds, and
    returns None, so the transistor figures of the same bench still stand. With STOP_AFTER_LOCK set,
    the run ends that long after lock is first asserted, and the codes are those it ended with.
    """
    scenario = {} if stop_after_lock is None else dict(stop_after_lock=stop_after_lock)
    result = behavioural.run(params, scenario, folder=folder, name="cold_start", stop=COLD_START_STOP)
    note(f"cold_start: {result['seconds']:.0f} s for {result['t'][-1] * 1e6:.2f} us")
    last = -1
    codes = (f"tail {result['tail'][last]}, band {result['band'][last]}, pump code {result['icp'][last]}, "
             f"vctrl {result['vctrl'][last]:.3f} V, fault {result['fault'][last]:.0f}")
    try:
        time_us = behavioural.lock_time(result) * 1e6
    except behavioural.ModelError:
        note(f"cold start: no lock within {COLD_START_STOP * 1e6:.0f} us, {codes}")
        figure("lock_us", COLD_START_STOP * 1e6)
        return None, None
    note(f"cold start: lock at {time_us:.2f} us, {codes}")
    figure("lock_us", time_us)
    return result, time_us


def held_step(params, codes, start_error_s, moved_edge_s, step_s, stop, cycles=None, folder=None,
              start_vctrl=None):
    """The model's response to a reference edge move with codes held, started like the transistor
    settling run (vctrl and the filter at start_vctrl, else at the precharge level, and fb minus
    reference at start_error_s): (time from the first moved edge, fb minus reference at every
    reference edge).

    params: fit.local() of the same bench's operating point. The model's reference rises at whole
    multiples of 4 ns, so moved_edge_s is counted from the transistor run's first reference edge.
    A positive step_s moves the reference late. With cycles set, only that many reference edges
    move, as in a phase impulse.
    """
    folder = pathlib.Path(folder or ngspice.workdir("model"))
    fref = params["fref_hz"]
    first_moved = round(moved_edge_s * fref) / fref
    start = dict(phase=-start_error_s * fref)
    if start_vctrl is not None:
        start.update(vctrl=start_vctrl, n1=start_vctrl)
    scenario = dict(codes=codes, start=start,
                    ref_step=dict(time=first_moved - 0.5 / fref, seconds=step_s, cycles=cycles))
    result = behavioural.run(params, scenario, folder=folder, name="held_step", stop=stop, output_step=0.5e-9)
    note(f"model step with held codes: {result['seconds']:.0f} s")
    return response_by_cycle(result["t"], result["phase_error_s"], first_moved, fref)


def transistor_response(t, ref, fb, level, moved_edge_s):
    """The transistor run's (time from the moved reference edge, nearest fb edge minus reference) at
    every reference edge with a feedback edge on both sides."""
    reference = measure.crossings(t, ref, level, "rise")
    feedback = measure.crossings(t, fb, level, "rise")
    index = np.searchsorted(feedback, reference)
    inside = (index > 0) & (index < feedback.size)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("fb: too few edges around the reference edges")
    reference, index = reference[inside], index[inside]
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(after - reference < reference - before, after, before)
    moved = reference[np.argmin(np.abs(reference - moved_edge_s))]
    if abs(moved - moved_edge_s) > 1e-9:
        raise measure.MeasurementError(f"ref: no edge within 1 ns of {moved_edge_s * 1e9:.3f} ns")
    return reference - moved, nearest - reference


def response_by_cycle(t, error, first_moved, fref):
    """Error at every reference edge from 20 cycles before the first moved edge, with time counted
    from that edge."""
    edges = (np.arange(-20, math.floor((t[-1] - first_moved) * fref) + 1)) / fref + first_moved
    if edges.size < 40 or edges[0] < t[0]:
        raise behavioural.ModelError("the run does not cover the step")
    return edges - first_moved, np.interp(edges, t, error)


def step_error_pct(model, transistor, step_s):
    """Largest difference of two phase-step responses, as a share of the step in percent.

    Each response is (time from the step, fb minus reference error) in seconds, with samples before
    the step. Its level before the step is taken off, so a static offset does not count.
    """
    step = float(step_s)
    if not math.isfinite(step) or step == 0:
        raise measure.MeasurementError("step: must be a finite, non-zero time")
    curves = []
    for name, wave in (("model", model), ("transistor", transistor)):
        if wave is None or len(wave) != 2:
            raise measure.MeasurementError(f"{name}: need (time, error)")
        t, e = measure._waveforms(wave[0], error=wave[1])
        before = (t < 0) & (t >= -20e-9)
        if np.count_nonzero(before) < 2:
            raise measure.MeasurementError(f"{name}: need samples in the 20 ns before the step")
        curves.append((t, (e - e[before].mean()) / step))
    begin = 0.0
    end = min(curves[0][0][-1], curves[1][0][-1])
    if end - begin < 0.5e-6:
        raise measure.MeasurementError(f"the responses overlap for {end * 1e9:.0f} ns after the step, need 500")
    grid = curves[1][0][(curves[1][0] > begin) & (curves[1][0] <= end)]
    difference = np.interp(grid, *curves[0]) - np.interp(grid, *curves[1])
    return float(100 * np.max(np.abs(difference)))


def tracking(params, folder, cold):
    """Line drift in lock: phase error, slips, lock held, and whether vctrl left the window and came back.

    The drift and the way back take about 230 us, so the run starts locked instead of from a cold
    start: the codes the controller chose in the cold start are held, vctrl sits at mid with vtrack
    where the fitted tuning puts the line on target, and the controller's in-lock track rule drives
    the track integrator. The drift runs at 0.2% in 100 us for 150 us, so that vctrl leaves the
    window even where Kvco is high, and the line slows, which pushes vctrl up. A set without a
    measured track gain (fit.no_track) is refused.
    """
    if not (params.get("track") or {}).get("measured"):
        raise behavioural.ModelError("tracking: the parameter set has no measured track gain")
    state = locked_state(params, cold)
    drift = -DRIFT
    note(f"tracking: band {state['codes']['band']}, tail {state['codes']['tail']}, pump code {state['codes']['icp']}, "
         f"vtrack {state['vtrack']:.3f} V, line drift {drift * 100:+.2f}% over {DRIFT_TIME * 1e6:.0f} us")
    start = BASELINE
    scenario = dict(codes=state["codes"], track_rule=True, drift=[(start, 0.0), (start + DRIFT_TIME, drift)],
                    start=dict(vctrl=state["vctrl"], n1=state["n1"], vtrack=state["vtrack"], phase=state["phase"]))
    stop = start + DRIFT_TIME + TRACK_RECOVERY
    result = behavioural.run(params, scenario, folder=folder, name="tracking", stop=stop, output_step=2e-9)
    note(f"tracking: {result['seconds']:.0f} s for {stop * 1e6:.0f} us")
    summary = track_summary(result["t"], result["cycles_behind"] / params["fref_hz"], result["vctrl"], result["lock"],
                            result["track_up"], result["track_dn"], start, params["fref_hz"])
    note("tracking: vctrl {low:.3f} to {high:.3f} V, left the window {left}, back inside it at the end {back}, "
         "track pulses up {up} down {down}".format(**summary))
    figure("track_error_ps", summary["error_ps"])
    figure("track_slips", summary["slips"])
    figure("track_lock_held", int(summary["lock_held"]))
    figure("track_left_window", int(summary["left"]))
    figure("track_back", int(summary["back"]))
    return summary


def locked_state(params, cold):
    """A locked start for a long run: the codes the cold start's controller chose, vctrl at mid, and
    the vtrack that puts the line on target there by the fitted tuning."""
    if cold["lock"][-1] < 0.5:
        raise behavioural.ModelError("the cold start was not locked at its end")
    codes = dict(tail=int(cold["tail"][-1]), band=int(cold["band"][-1]), icp=int(cold["icp"][-1]))
    mid = params["monitor_v"]["mid"]
    needed = params["fref_hz"] * params["ndiv"] / line_frequency(params, codes["band"], mid) - 1
    knots, shift = params["track"]["knots_v"], params["track"]["relative"]
    low, high = knots[0], knots[-1]
    if not min(shift) <= needed <= max(shift):
        raise behavioural.ModelError(f"no vtrack puts band {codes['band']} on target at {mid} V")

    # bisection on the oscillator's parabola, whichever way the varactor moves the line
    parabola = np.polyfit(knots, shift, 2)
    rising = shift[-1] > shift[0]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (np.polyval(parabola, middle) < needed) == rising:
            low = middle
        else:
            high = middle
    return dict(codes=codes, vctrl=mid, n1=mid, vtrack=0.5 * (low + high),
                phase=-params["offset_s"] * params["fref_hz"])


def line_frequency(params, band, vctrl):
    """Line frequency of a band at vctrl by the fitted tuning, track varactor at its middle point."""
    shape = params["shape"]
    knots, values, slopes = shape["knots_v"], shape["values"], shape["slopes_per_v"]
    if not knots[0] <= vctrl <= knots[-1]:
        raise behavioural.ModelError(f"vctrl {vctrl} V is outside the tuning knots")
    k = min(int(np.searchsorted(knots, vctrl, side="right")) - 1, len(knots) - 2)
    h = knots[k + 1] - knots[k]
    x = (vctrl - knots[k]) / h
    value = ((2 * x ** 3 - 3 * x ** 2 + 1) * values[k] + (x ** 3 - 2 * x ** 2 + x) * h * slopes[k]
             + (-2 * x ** 3 + 3 * x ** 2) * values[k + 1] + (x ** 3 - x ** 2) * h * slopes[k + 1])
    return params["band_hz"][band] + params["span_hz"][band] * value


def track_summary(t, error, vctrl, lock, track_up, track_dn, start, fref):
    """Largest phase error change after START against its level over the microsecond before it."""
    t, error, vctrl, lock, track_up, track_dn = measure._waveforms(
        t, error=error, vctrl=vctrl, lock=lock, track_up=track_up, track_dn=track_dn)
    before = (t >= start - BASELINE) & (t < start)
    after = t >= start
    if np.count_nonzero(before) < 10 or np.count_nonzero(after) < 10:
        raise measure.MeasurementError("tracking: the run does not cover the drift and the time before it")
    baseline = error[before].mean()
    cycles = np.round((error[after] - baseline) * fref)
    low, high = float(vctrl[after].min()), float(vctrl[after].max())
    left = low < LOCK_WINDOW_V[0] or high > LOCK_WINDOW_V[1]
    back = left and LOCK_WINDOW_V[0] <= vctrl[-1] <= LOCK_WINDOW_V[1]
    return dict(error_ps=float(np.max(np.abs(error[after] - baseline)) * 1e12),
                slips=int(np.count_nonzero(np.diff(cycles))),
                lock_held=bool(np.all(lock[after] > 0.5)),
                low=low, high=high, left=left, back=back,
                up=int(np.count_nonzero(np.diff((track_up[after] > 0.5).astype(int)) > 0)),
                down=int(np.count_nonzero(np.diff((track_dn[after] > 0.5).astype(int)) > 0)))


# Transistor figures for the fit

CURVE_POINTS = (0.3, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.9)
CURVE_RUNS = ((0.45, 0.5, 0.55, 0.65, 0.7, 0.75),)
SEARCH_VCTRL = 0.6
BANK_VCTRL = (0.3, 0.9)
TARGET_HZ = 8e9
SETTLE_DWELL = 1.5e-9
SETTLE_TOLERANCE = 1e6
# One cycle a search step, as in the pump bench's own search, because one cycle settles a 20 ps step
SLOPE_CYCLES = 1
# The pump's output capacitance rises above about 10 MHz (0.23 pF at 3 MHz, 0.36 pF at 2 GHz at
# tt), so vctrl's load is read at the loop's bandwidth rather than where R1 isolates C1.
VCTRL_AC_HZ = 3e6
FILTER_MATCH = 0.02
PUMP_IDLE_A = 1e-6
WORKERS = 4


def detector_threshold(trial_amplitudes_v, tail_code):
    """Amplitude at which the transistor trim's detector changed its answer: half-way between the
    trimmed code and the code below it, or the trimmed code's own amplitude when that was not tried."""
    if tail_code is None or tail_code not in trial_amplitudes_v:
        raise fit.FitError("the trim found no tail code")
    if tail_code - 1 in trial_amplitudes_v:
        return 0.5 * (trial_amplitudes_v[tail_code] + trial_amplitudes_v[tail_code - 1])
    return trial_amplitudes_v[tail_code]


def local_kvco(curve):
    """Kvco at 0.5, 0.6 and 0.7 V from centred differences of (vctrl, f) points 50 mV apart."""
    points = dict(curve)
    result = {}
    for vctrl in (0.5, 0.6, 0.7):
        below, above = round(vctrl - 0.05, 3), round(vctrl + 0.05, 3)
        if below not in points or above not in points:
            raise fit.FitError(f"no curve points either side of {vctrl} V")
        result[vctrl] = (points[above] - points[below]) / 0.1
    return result


def loop_vctrl(curve, target=TARGET_HZ):
    """vctrl at which the line is at TARGET, by linear interpolation of the curve's (vctrl, f) points."""
    try:
        points = sorted((float(vctrl), float(freq)) for vctrl, freq in dict(curve).items())
    except (TypeError, ValueError) as exc:
        raise measure.MeasurementError(f"curve: {exc}") from None
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise measure.MeasurementError("curve: need two or more finite (vctrl, f) points")
    vctrl, freq = np.array(points).T
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasurementError("curve: the frequency must rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        raise measure.MeasurementError(f"curve: no {target / 1e9:g} GHz between {vctrl[0]:g} and {vctrl[-1]:g} V "
                                       f"({freq[0] / 1e9:.5f} to {freq[-1] / 1e9:.5f} GHz)")
    return float(np.interp(target, freq, vctrl))


def settling_drift(t, v, ends, window=osc.MEASURE):
    """Frequency in the window that ends at each of ENDS less that in the window before it."""
    t, v = measure._waveforms(t, v=v)
    drift = []
    for end in ends:
        last = (t >= end - window) & (t <= end)
        before = (t >= end - 2 * window) & (t <= end - window)
        if np.count_nonzero(last) < 10 or np.count_nonzero(before) < 10:
            raise measure.MeasurementError(f"no samples in the two windows before {end * 1e9:.3f} ns")
        drift.append(osc.frequency_of(t[last], v[last], t[last][0])
                     - osc.frequency_of(t[before], v[before], t[before][0]))
    return drift


def settled(folder, name, band, tail_code, levels, dwell=SETTLE_DWELL):
    """Line frequency and amplitude in BAND at each vctrl of LEVELS, from one run: {vctrl: row}.

    The run holds the first level for its start and one dwell more, because the amplitude, and the
    frequency with it, settles in about 4 ns after the start. vctrl steps within a band settle in
    about a nanosecond, but a band change upsets the bank's switch nodes for much longer, so every
    run stays in one band. A point whose frequency still moves by SETTLE_TOLERANCE between its
    last two windows fails the run.
    """
    vdd = ngspice.corner()["vdd"]
    cases = [(levels[0], band)] + [(level, band) for level in levels]
    rows, _ = osc._sequence(folder, name, cases, vdd, tail_code, dwell=dwell)
    t, wave = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
    ends = [osc.START_TIME + dwell * index for index in range(1, len(cases))]
    for level, drift in zip(levels, settling_drift(t, wave["centre"], ends)):
        if abs(drift) > SETTLE_TOLERANCE:
            raise measure.MeasurementError(f"{name}: band {band} at {level:g} V still moves {drift / 1e6:+.2f} MHz "
                                           f"in {osc.MEASURE * 1e9:.2f} ns")
    return {round(row["vctrl"], 3): row for row in rows[1:]}


def line_has_track_varactor():
    """Whether the line in the loop (spice/swo.spice) has a vtrack port."""
    text = re.sub(r"\n\+", " ", (ngspice.ROOT / "spice" / "swo.spice").read_text())
    match = re.search(r"^\.subckt\s+swo\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ngspice.SimulationError("spice/swo.spice: no swo cell")
    return "vtrack" in match.group(1).lower().split()


def pump_slope(charge):
    """The model's Icp (the mean of the late and early charge per second of error), the static offset
    and each slope over the DC current of its sign, from pump.charge_slope()."""
    keys = ("late_a", "early_a", "dc_up_a", "dc_down_a", "offset_s")
    if not isinstance(charge, dict) or any(key not in charge for key in keys):
        raise measure.MeasurementError("charge slope: need " + ", ".join(keys))
    values = {}
    for key in keys:
        value = charge[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasurementError(f"charge slope: {key} is not a finite number ({value!r})")
        values[key] = float(value)
    for key in keys[:4]:
        if not values[key] > 0:
            raise measure.MeasurementError(f"charge slope: {key} must be positive, got {values[key]:.4g}")
    return dict(icp_a=0.5 * (values["late_a"] + values["early_a"]), offset_s=values["offset_s"],
                late_ratio=values["late_a"] / values["dc_up_a"], early_ratio=values["early_a"] / values["dc_down_a"])


def filter_capacitance(r1, c1, c2, freq):
    """Im(Y)/omega of the loop filter at FREQ: C2 beside R1 in series with C1."""
    omega = 2 * math.pi * freq
    return c2 + c1 / (1 + (omega * r1 * c1) ** 2)


def extra_capacitance(values, filter_values, freq):
    """vctrl's capacitance beyond the filter's from the AC run's values in F: c_total at the probe,
    and c_line, c_pump, c_monitor and c_filter behind their ammeters. The filter must read what its
    own R1, C1 and C2 (decks.filter_values) give at FREQ."""
    blocks = ("c_line", "c_pump", "c_monitor", "c_filter")
    found = {}
    for name in ("c_total", *blocks):
        value = values.get(name) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasurementError(f"vctrl load: {name} is not a finite number ({value!r})")
        found[name] = float(value)
    if len(filter_values) != 3 or not all(isinstance(value, (int, float)) and value > 0 for value in filter_values):
        raise measure.MeasurementError(f"vctrl load: need the filter's R1, C1 and C2, got {filter_values!r}")
    for name in blocks:
        if not found[name] > 0:
            raise measure.MeasurementError(f"vctrl load: {name} is {found[name]:.4g} F")
    if abs(sum(found[name] for name in blocks) - found["c_total"]) > 1e-3 * found["c_total"]:
        raise measure.MeasurementError("vctrl load: the blocks' currents do not add up to the probe's")
    expected = filter_capacitance(*filter_values, freq)
    if abs(found["c_filter"] - expected) > FILTER_MATCH * expected:
        raise measure.MeasurementError(f"vctrl load: the filter reads {found['c_filter'] * 1e12:.4f} pF at "
                                       f"{freq / 1e6:g} MHz, its own run gives {expected * 1e12:.4f} pF")
    return found["c_total"] - found["c_filter"]


def vctrl_capacitance(band, tail_code, vctrl, folder):
    """Capacitance on vctrl beyond the loop filter's, in F, from an AC run at the operating point.

    vctrl carries the line at BAND and TAIL_CODE with its loads as osc builds it, the pump enabled and
    idle at code 3 on the bias's icp_ref, the monitor on the bandgap's iref with precharge off, and
    the filter. Each block sits behind an ammeter of its own, so the run gives every share, and the
    filter's share is checked against its own R1, C1 and C2. The model's C2 is the filter's C2 plus
    the value returned.
    """
    import bias_bench

    vdd = ngspice.corner()["vdd"]
    circuit, _ = osc._circuit(vctrl, band, tail_code, vdd)
    line, dropped = [], set()
    for text in circuit:
        word = text.split()[0]
        if word in ("Vtune", "Rtune", "Xicp_ref_load") or word.startswith("Ikick"):
            dropped.add(word if not word.startswith("Ikick") else "Ikick")
            continue
        if word == "Xswo":
            text = " ".join("vctrl_line" if port == "vctrl" else port for port in text.split())
        line.append(text)
    if dropped != {"Vtune", "Rtune", "Xicp_ref_load", "Ikick"} or not any(text.startswith("Xswo ") for text in line):
        raise ngspice.SimulationError("vctrl load: the line deck no longer has the parts this run replaces")

    body = [*line,
            "Vline vctrl vctrl_line 0",
            *decks.code_sources("icp", 3, PUMP_CODE),
            "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Venable enable 0 {vdd}",
            "Vpump vctrl vctrl_pump 0",
            "Xpump up upb dn dnb vctrl_pump icp2 icp1 icp0 icp_ref enable vdd 0 charge_pump",
            "Vprecharge precharge 0 0",
            "Vmonitor vctrl vctrl_monitor 0",
            "Xmonitor vctrl_monitor precharge iref low track_low mid track_high high vdd 0 vctrl_monitor",
            "Vfilter vctrl vctrl_filter 0",
            "Xfilter vctrl_filter 0 loop_filter",
            f"Vprobe vctrl 0 dc {vctrl:.4f} ac 1",
            ".control", "set num_threads=1", "op", "let pump_dc = i(Vpump)", "print pump_dc",
            f"ac lin 1 {VCTRL_AC_HZ:g} {VCTRL_AC_HZ:g}", f"let omega = 2 * pi * {VCTRL_AC_HZ:g}",
            "let c_total = imag(-i(Vprobe)) / omega", "let c_line = imag(i(Vline)) / omega",
            "let c_pump = imag(i(Vpump)) / omega", "let c_monitor = imag(i(Vmonitor)) / omega",
            "let c_filter = imag(i(Vfilter)) / omega",
            "print c_total c_line c_pump c_monitor c_filter", "quit", ".endc"]
    cells = [*osc.CELL_NETLISTS, "charge_pump", "vctrl_monitor", "loop_filter"]
    log = ngspice.run(bias_bench.deck("blocks on vctrl, AC", cells, "\n".join(body)), "vctrl_load", folder)
    values = ngspice.measures(log, ["pump_dc", "c_total", "c_line", "c_pump", "c_monitor", "c_filter"])
    if not abs(values["pump_dc"]) < PUMP_IDLE_A:
        raise ngspice.SimulationError(f"vctrl load: the idle pump draws {values['pump_dc'] * 1e6:.3f} uA")
    extra = extra_capacitance(values, decks.filter_values(), VCTRL_AC_HZ)
    note(f"vctrl load at {VCTRL_AC_HZ / 1e6:g} MHz, band {band}, tail {tail_code}, {vctrl:.4f} V: line "
         f"{values['c_line'] * 1e12:.4f} pF, pump {values['c_pump'] * 1e12:.4f} pF, monitor "
         f"{values['c_monitor'] * 1e12:.4f} pF; idle pump {values['pump_dc'] * 1e9:+.2f} nA")
    return extra


# Reference, monitor, integrator and divider figures for the fit

REFERENCE_STOP = 1.2e-6
FB_CLOCK_HZ = 1e9
FB_STOP = 10e-9
TRACK_AC_HZ = 1e6


def rise_time(t, v, vdd):
    """10 to 90% time of the last whole rising edge of V, which must swing rail to rail."""
    t, v = measure._waveforms(t, v=v)
    high = measure.crossings(t, v, 0.9 * vdd, "rise")
    low = measure.crossings(t, v, 0.1 * vdd, "rise")
    if high.size == 0 or low.size == 0 or not np.any(low < high[-1]):
        raise measure.MeasurementError("no whole rising edge from 10 to 90% of the supply")
    return float(high[-1] - low[low < high[-1]][-1])


def fb_rise(folder):
    """Rise time of fb: the last two TSPC stages from a 1 GHz clock with the converter's edges, fb
    loaded by its 3 fF of wire and the detector's input."""
    import bias_bench

    lines = ["* last two divider stages into the detector's fb input", *bias_bench.header(["tspc_divider", "pfd"]),
             "Vdd VDD 0 {vdd}",
             f"Vclk ideal 0 pulse(0 {{vdd}} 0 25p 25p {0.5 / FB_CLOCK_HZ - 25e-12:.4g} {1 / FB_CLOCK_HZ:.4g})",
             "Xn1 clkb ideal 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1",
             "Xp1 clkb ideal VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1",
             "Xn2 c1g clkb 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1",
             "Xp2 c1g clkb VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1",
             "Cwc1g c1g 0 2f",
             "Xtspc3 c1g c500m c500mb VDD 0 tspc_divider",
             "Cwc500m c500m 0 2f",
             "Xtspc4 c500m fb fbb VDD 0 tspc_divider",
             "Cwfb fb 0 3f",
             "Xpfd 0 fb up upb dn dnb VDD 0 pfd",
             ".options method=trap",
             ".control", "set num_threads=1", f"tran 1p {FB_STOP:.4g} 0 2p",
             "wrdata fb_rise.txt v(fb)", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), "fb_rise", folder)
    t, wave = ngspice.read_table(ngspice.rundir(folder, "fb_rise") / "fb_rise.txt", ["fb"])
    return rise_time(t, wave["fb"], ngspice.corner()["vdd"])


def preset_levels(folder):
    """Operating point with precharge and preset on: vctrl on the loop filter and vtrack, and the
    capacitance on vtrack at 1 MHz with the integrator idle."""
    import bias_bench
    import tracking

    vdd = ngspice.corner()["vdd"]
    body = [*tracking.references(), *tracking.varactor_load(),
            "Vup track_up 0 0", "Vdn track_dn 0 0", "Vpre preset 0 {vdd}", "Vpc precharge 0 {vdd}",
            "Xtrack track_up track_dn preset vtrack itrack end_low end_high vdd 0 track_integrator",
            "Xmon vctrl precharge iref low track_low mid track_high high vdd 0 vctrl_monitor",
            "Xfilter vctrl 0 loop_filter",
            # the AC source reaches vtrack only after the operating point of the presets
            "Vac vtrack_ac 0 dc 0.6 ac 1", "Rac vtrack_ac vtrack 1e15",
            ".control", "set num_threads=1", "op",
            "let precharge_level = v(vctrl)", "let preset_level = v(vtrack)", "let ok_level = v(bg_ok)",
            "print precharge_level preset_level ok_level",
            "alter Vpre dc = 0", "alter Vpc dc = 0", "alter Rac = 1",
            f"ac lin 1 {TRACK_AC_HZ:g} {TRACK_AC_HZ:g}",
            f"let ctrack = imag(-i(Vac)) / (2 * pi * {TRACK_AC_HZ:g})", "print ctrack", ".endc"]
    cells = ["bandgap", "bias", "track_integrator", "vctrl_monitor", "loop_filter"]
    log = ngspice.run(bias_bench.deck("presets and the hold capacitance", cells, "\n".join(body)), "presets", folder)
    values = ngspice.measures(log, ["precharge_level", "preset_level", "ok_level", "ctrack"])
    if values["ok_level"] < 0.9 * vdd:
        raise ngspice.SimulationError("presets: bg_ok low at the operating point")
    if not values["ctrack"] > 0:
        raise ngspice.SimulationError(f"presets: hold capacitance {values['ctrack']:.3g} F")
    return dict(precharge_v=values["precharge_level"], track_preset_v=values["preset_level"],
                track_cap_f=values["ctrack"])


def measure_references(folder=None):
    """The monitor's and the track integrator's levels, the track current, the hold capacitance, the
    precharge and preset levels, bg_ok's delay after a supply ramp and fb's rise time, each from a
    short transistor run at the run's corner, as keys of fit.fit."""
    import bias_bench
    import tracking

    folder = pathlib.Path(folder or ngspice.workdir("model_references"))
    vdd = ngspice.corner()["vdd"]
    # the end comparators only near their levels, to keep the runs short
    current, _, sweep, monitor = tracking.dc_figures(folder, track_sweeps=((0.15, 0.35), (0.85, 1.05)),
                                                     monitor_sweep=(0.33, 0.87))
    levels = {name: tracking.crossing(monitor["vctrl"], monitor[name], vdd / 2, rising=True)
              for name in tracking.MONITOR_OUTPUTS}
    ends = [tracking.crossing(sweep["vtrack"], sweep["end_low"], vdd / 2, rising=False),
            tracking.crossing(sweep["vtrack"], sweep["end_high"], vdd / 2, rising=True)]

    # one current both ways in the model: the mean of up and down at the preset
    up, down = current[1], -current[4]
    if not up > 0 or not down > 0:
        raise ngspice.SimulationError(f"track integrator: up {up:.3g} A, down {down:.3g} A at 0.6 V")
    result = dict(monitor_v=levels, track_ends_v=ends, track_current_a=0.5 * (up + down))
    result.update(preset_levels(folder))
    _, bg_ok = bias_bench.references_start(stop=REFERENCE_STOP, folder=folder)
    result["bg_ok_s"] = bg_ok
    result["fb_rise_s"] = fb_rise(folder)
    note("references: monitor " + ", ".join(f"{name} {value:.4f} V" for name, value in levels.items())
         + f"; track ends {ends[0]:.4f} and {ends[1]:.4f} V, up {up * 1e9:.2f} nA, down {down * 1e9:.2f} nA, "
         f"hold {result['track_cap_f'] * 1e12:.2f} pF, preset {result['track_preset_v']:.4f} V; precharge "
         f"{result['precharge_v']:.4f} V; bg_ok at {bg_ok * 1e9:.0f} ns; fb rise {result['fb_rise_s'] * 1e12:.1f} ps")
    return result


# Model bench

NO_TRACK = "the line in the loop has no track varactor (spice/swo.spice has no vtrack port)"
NO_TRACK_SET = (f"no measured track gain, because {NO_TRACK}; the logic bench's drift case needs one, so the "
                "parameter sets in tests/cases stay as they were fitted")


def measure_model():
    """The transistor figures that the fit needs at the run's corner, printed as they come.

    The trim and the band search run in the controller's order. Each search trial runs its band at
    0.6 V for the decision and goes on to 0.3 and 0.9 V, so the bank table holds every band the
    controller visits, and fit.bank_table fills the others. The chosen band's curve takes those
    three points and six more from one run, which costs less than two runs that each wait out
    the line's start. The pump's charge per picosecond
    and vctrl's load follow at the vctrl where the curve crosses 8 GHz, and the short block runs go
    alongside.
    """
    if line_has_track_varactor():
        raise ngspice.SimulationError("the line has a track varactor, and this bench does not measure its gain yet")
    folder = ngspice.workdir("model_line")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        filter_job = pool.submit(decks.filter_values)
        references_job = pool.submit(measure_references, ngspice.workdir("model_references"))

        # trim
        trimmed = osc.trim()
        amplitudes = {int(code): mv / 1e3 for code, mv in trimmed["trial_amplitudes_mv"].items()}
        note("trim: centre amplitude by tail code " + ", ".join(f"{code} {value * 1e3:.0f} mV"
                                                                for code, value in sorted(amplitudes.items())))
        tail = trimmed["tail_code"]
        if tail is None:
            raise ngspice.SimulationError("no tail code reaches the detector's threshold")
        figure("tail_code", tail)

        # band search, and the bank table on the way
        bank = {}

        def frequency_at(band):
            bank[band] = settled(folder, f"search_b{band:02d}", band, tail, (SEARCH_VCTRL, *BANK_VCTRL))
            freq = bank[band][SEARCH_VCTRL]["f_ghz"] * 1e9
            note(f"band trial {band}: {freq / 1e9:.5f} GHz at vctrl {SEARCH_VCTRL} V")
            return freq

        def frequency_near(band, vctrl):
            row = settled(folder, f"class_b{band:02d}_{round(vctrl * 1000)}", band, tail, (vctrl,))[vctrl]
            note(f"band {band}: {row['f_ghz']:.5f} GHz at vctrl {vctrl} V, for where the loop would settle")
            return row["f_ghz"] * 1e9

        band, _ = osc.band_search(frequency_at, frequency_near)
        figure("band", band)

        # the chosen band's curve, with its search run's points
        runs = [pool.submit(settled, folder, f"curve{index}_b{band:02d}", band, tail, levels)
                for index, levels in enumerate(CURVE_RUNS)]
        curve = {vctrl: row["f_ghz"] * 1e9 for vctrl, row in bank[band].items()}
        for run in runs:
            curve.update({vctrl: row["f_ghz"] * 1e9 for vctrl, row in run.result().items()})
        if sorted(curve) != sorted(CURVE_POINTS):
            raise ngspice.SimulationError(f"band {band} curve: points at {sorted(curve)} V")
        note(f"band {band} curve: " + ", ".join(f"{v:g} V {f / 1e9:.5f} GHz" for v, f in sorted(curve.items())))
        kvco = local_kvco(curve)
        figure("kvco_low_mhz_per_v", kvco[0.5] / 1e6)
        figure("kvco_high_mhz_per_v", kvco[0.7] / 1e6)
        vctrl = loop_vctrl(curve)
        note(f"the line is at {TARGET_HZ / 1e9:g} GHz at vctrl {vctrl:.4f} V in band {band}")

        # pump and vctrl's load at the loop's vctrl
        slope_job = pool.submit(pump.charge_slope, vctrl, ngspice.workdir("model_charge_slope"), cycles=SLOPE_CYCLES)
        load_job = pool.submit(vctrl_capacitance, band, tail, vctrl, ngspice.workdir("model_vctrl_load"))

        table = {code: tuple(rows[level]["f_ghz"] * 1e9 for level in BANK_VCTRL) for code, rows in sorted(bank.items())}
        band_amplitudes = [(code, float(np.mean([rows[level]["amplitude_v"] for level in BANK_VCTRL])))
                           for code, rows in sorted(bank.items())]
        note("bank table: " + "; ".join(f"band {code} {low / 1e9:.5f} to {high / 1e9:.5f} GHz"
                                        for code, (low, high) in table.items()))

        slope = pump_slope(slope_job.result())
        note(f"pump at {vctrl:.4f} V: Icp {slope['icp_a'] * 1e6:.2f} uA from the charge slope, offset "
             f"{slope['offset_s'] * 1e12:+.2f} ps")
        figure("slope_late_ratio", slope["late_ratio"])
        figure("slope_early_ratio", slope["early_ratio"])
        extra = load_job.result()
        figure("vctrl_extra_pf", extra * 1e12)
        r1, c1, c2 = filter_job.result()
        references = references_job.result()

    note(f"filter: R1 {r1:.5g} ohm, C1 {c1 * 1e12:.4f} pF, C2 {c2 * 1e12:.4f} pF, and {extra * 1e12:.4f} pF more "
         "on vctrl in the model's C2")
    measured = dict(tuning_table=table, curve_band=band, curve_hz={v: curve[v] for v in fit.SHAPE_KNOTS},
                    kvco_hz_per_v=kvco, trim=sorted(amplitudes.items()), band_amplitudes=band_amplitudes,
                    icp_a=slope["icp_a"], offset_s=slope["offset_s"], filter=dict(r1_ohm=r1, c1_f=c1, c2_f=c2 + extra),
                    vdd=ngspice.corner()["vdd"], detector_threshold_v=detector_threshold(amplitudes, tail),
                    tail_code=tail, loop_vctrl_v=vctrl, filter_c2_f=c2, vctrl_extra_f=extra)
    measured.update(references)
    return measured


def model_bench():
    """Bench model: the transistor figures, the fit, then bw_mhz and pm_deg at both ends of the in-lock
    window and lock_us from a cold start through the controller."""
    started = time.time()
    try:
        measured = measure_model()
        params = fit.fit(measured, corner=ngspice.corner()["name"])
        params["source"] = f"transistor runs of this bench at {params['corner']}"
        note("model fitted; design values for: " + (", ".join(params["design_values"]) or "none"))
        values = params["filter"]
        loop_figures({vctrl: measured["kvco_hz_per_v"][vctrl] for vctrl in LOCK_WINDOW_V}, params["icp_a"],
                     r1=values["r1_ohm"], c1=values["c1_f"], c2=values["c2_f"])
        cold, _ = lock_us(params, ngspice.workdir("model"), stop_after_lock=LOCK_TAIL)
        if cold is not None and int(cold["band"][-1]) != measured["curve_band"]:
            note(f"the model's controller chose band {int(cold['band'][-1])}, the search on transistors band "
                 f"{measured['curve_band']}")
        note(f"tracking: not run, because {NO_TRACK}, so the model's track gain is zero")
    except (fit.FitError, behavioural.ModelError) as exc:
        raise ngspice.SimulationError(f"model: {exc}") from exc
    finally:
        ngspice.cpu_runs_note()
        ngspice.cpu_note("model", started)


def model_figures(params, folder=None):
    """lock_us, and the tracking figures where the set has a measured track gain."""
    folder = pathlib.Path(folder or ngspice.workdir("model"))
    cold, _ = lock_us(params, folder)
    if not (params.get("track") or {}).get("measured"):
        note("tracking: not run, because the parameter set has no measured track gain")
        return
    if cold is None:
        note("tracking: not run, because the cold start did not lock")
        return
    tracking(params, folder, cold)


def write_params(path, measured, how="make model-params (benches/model_figures.py --fit)"):
    """Fit the run's corner and write the set with a header, for the logic bench, whose drift case
    needs a measured track gain."""
    if "track_hz" not in measured:
        raise fit.FitError(NO_TRACK_SET)
    corner = ngspice.corner()["name"]
    if "monitor_v" not in measured:
        measured.update(measure_references())
    try:
        params = fit.fit(measured, corner=corner)
    except fit.FitError:
        # keep what the benches measured, so the failed fit can be read
        pathlib.Path(path).write_text(json.dumps(dict(fit_failed=True, measured=measured), indent=1, default=float))
        raise
    params["generated"] = (f"generated by {how} from the transistor benches at corner {corner}; "
                           f"design values for: {', '.join(params['design_values'])}")
    params["source"] = f"transistor benches at {corner}"
    params["measured"] = measured
    pathlib.Path(path).write_text(json.dumps(params, indent=1, default=float) + "\n")
    note(f"wrote {path}")
    return params


def refit_params(path):
    """Fit a written set again from the block figures stored in it and fresh reference runs, for a
    change of the fit or of the reference cells that leaves the oscillator, pump and filter as they
    were."""
    stored = json.loads(pathlib.Path(path).read_text())
    corner = ngspice.corner()["name"]
    if stored.get("corner") != corner or "measured" not in stored:
        raise fit.FitError(f"{path}: no stored figures of corner {corner}")
    measured = {key: value for key, value in stored["measured"].items() if key not in fit.DESIGN
                or key == "detector_threshold_v"}
    return write_params(path, measured, how="make model-refit (benches/model_figures.py --refit)")


def main():
    usage = ("usage: model_figures.py --corner | --fit OUT.json | --refit SET.json | PARAMS.json\n"
             "  --corner runs the model bench at the run's corner; --fit writes the corner's fitted parameter\n"
             "  set; --refit fits a written set again with fresh reference runs; PARAMS.json runs the model\n"
             "  figures on a set")
    try:
        if len(sys.argv) == 2 and sys.argv[1] == "--corner":
            model_bench()
            return
        if len(sys.argv) == 3 and sys.argv[1] == "--fit":
            if not line_has_track_varactor():
                raise fit.FitError(NO_TRACK_SET)
            write_params(sys.argv[2], measure_model())
            return
        if len(sys.argv) == 3 and sys.argv[1] == "--refit":
            refit_params(sys.argv[2])
            return
        if len(sys.argv) == 2 and not sys.argv[1].startswith("-"):
            params = json.loads(pathlib.Path(sys.argv[1]).read_text())
        else:
            raise SystemExit(usage)
        note(f"parameters from {params.get('source', 'an unnamed source')}")
        model_figures(params)
    except (OSError, ValueError, behavioural.ModelError, fit.FitError, ngspice.SimulationError,
            measure.MeasurementError, pump.MeasurementError) as exc:
        raise SystemExit(f"model: {exc}")


if __name__ == "__main__":
    main()
