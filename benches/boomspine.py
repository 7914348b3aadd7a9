#!/usr/bin/env python3
"""Boomspine benches on transistors: `blocks` and `loop` at the run's corner."""

import concurrent.futures
import math
import re
import sys
import threading
import time

import numpy as np

import decks
import measure
import model_figures
import ngspice
import osc
import pump
import spur

FREF = 250e6
NDIV = 32
TARGET = FREF * NDIV
TAIL_CODE = 16
KVCO_NOMINAL = 120e6
VCTRL_MID = 0.6
VTRACK_PRESET = 0.6
LANE_LOAD = 30e-15
LANE_WIRE = 20e-15

# loop bench
PUMP_CODE = 3
STEP = 2.5e-12
SEARCH_RUN = 6e-9
SEARCH_WINDOW = 2e-9
PAIR_RUN = 8e-9
PAIR_WINDOW = 4e-9
PRESET_RUN = 24e-9
PRESET_WINDOW = 6e-9
PRESET_SPREAD = 0.04
PAIR_ROUNDS = 2
PRESET_STEPS = 4
VCTRL_RANGE = (0.3, 0.9)
FREQUENCY_TOLERANCE = 0.5e6
SETTLED = 11e-9
FB_PERIOD_SPREAD = 0.01
LOCK_CYCLES = 3
CORRECTION_CYCLES = 10
PRESET_ERROR = 60e-12
START_TOLERANCE = 1e-3
VTRACK_TOLERANCE = 20e-3
HOLD_OHMS = 1
START_ERROR = 5e-12
DRIFT_LIMIT = 1e-12
SETTLE_TIME = 1.2e-6
SETTLE_STEP = 10e-12
STEP_SIZE = 60e-12
STEP_RECORD = 0.6e-6
STEP_LEAD = 24
MODEL_LEAD = 24
PRESET_NODES = {"vctrl": "vctrl", "filter": "xtop.xfilter.n1", "vtrack": "vtrack"}
IDLE_HIGH = ["xtop.xpfd.qbu", "xtop.xpfd.qbd", "xtop.xfbdiv.xconv.cn",
             *[f"xtop.xfbdiv.{outb}" for outb in ("c2gb", "c1gb", "c500mb", "fbb")]]
IDLE_LOW = [f"xtop.xfbdiv.xtspc{stage}.y" for stage in range(1, 5)]
HELD_NODES = {"xtop.xfilter.n1"}
SETTLING_HELD = {"vctrl", "xfilter.n1", "phase"}
VCTRL_WALK = 0.05

# CPU time of every transient run, in the order they finish
RUN_CPU = []

SPICE = ["spice/swo.spice", "spice/feedback_divider.spice", "spice/boomspine.spice"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# Top-level deck

def hold_source(vctrl, release=None):
    """Bench source that holds vctrl through 1 ohm until RELEASE (never when None), then lets go.

    The bench conductance ramps to zero over 10 ps half a reference cycle away from any pump
    pulse. An ngspice sw switch here stops the operating point from converging at every corner.
    """
    control = "dc 1" if release is None else f"pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)"
    return [
        f"Vhold hold 0 {vctrl:.5f}",
        f"Bhold hold vctrl I = v(release) * (v(hold) - v(vctrl)) / {HOLD_OHMS:g}",
        f"Vrelease release 0 {control}",
    ]


def idle_state():
    """The chip's idle state before the line starts: detector reset, the converter's second stage
    parked high by its pull-up, so the first TSPC clock is low, and every TSPC stage holding 0."""
    vdd = ngspice.corner()["vdd"]
    return {**{node: vdd for node in IDLE_HIGH}, **{node: 0.0 for node in IDLE_LOW}}


def top_deck(title, band, vctrl, tstop, tail, ref_edges=(), release=None, save=(), nodeset=None):
    """The whole IP on transistors at the controller's codes, vctrl held by the bench until RELEASE."""
    lines = [f"* {title}"] + ngspice.header_lines() + [ngspice.include(path) for path in SPICE]
    nodeset = nodeset or {"xtop.xfbdiv.c4g": 0.0}
    lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(nodeset.items())]

    # The detector's flip-flop nodes and the TSPC stages' y nodes have no DC path while the clocks
    # stand still, and at fast the converter's pull-up no longer parks its output, so the divider's DC
    # state hangs on millivolts at the converter's self-biased input. Gmin stepping then folds and the
    # operating point fails. The operating point is therefore taken from the idle state by .ic, which
    # ngspice holds only while it solves, and every run checks that it started there.
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(idle_state().items()))]
    lines += [
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        *decks.code_sources("tail", 5, tail),
        *decks.code_sources("band", 5, band),
        *decks.code_sources("icp", 3, PUMP_CODE),
        "Vprecharge precharge 0 0",
        "Venable loop_enable 0 {vdd}",
        *hold_source(vctrl, release),
        *decks.reference_source(ref_edges),

        # tracking idle, and the integrator's preset held as the controller holds it until lock
        "Vtrack_up track_up 0 0",
        "Vtrack_dn track_dn 0 0",
        "Vtrack_preset track_preset 0 {vdd}",
        "Xtop ref_in fb tail4 tail3 tail2 tail1 tail0 band4 band3 band2 band1 band0 icp2 icp1 icp0"
        " precharge loop_enable track_up track_dn track_preset"
        " lane0_p lane0_n lane1_p lane1_n lane2_p lane2_n lane3_p lane3_n"
        " vctrl vtrack low track_low mid track_high high end_low end_high amp_ok bg_ok VDD VSS boomspine",
    ]

    # lane loads, 30 fF input and 100 um of wire a side
    for lane in range(4):
        for side in "pn":
            lines.append(f"Clane{lane}{side} lane{lane}_{side} 0 {LANE_LOAD + LANE_WIRE:.3e}")

    # Start the line with a kick shaped like the fundamental into the lane taps. Holding the line
    # nodes by .ic instead drives large DC currents through the line inductors.
    current = osc.TRIAL_CHARGE / osc.KICK_WIDTH
    for node, weight in osc.kick_weights(1).items():
        lines.append(f"Ikick{node} xtop.n{node} xtop.p{node} pulse(0 {current * weight:.6g} 10p 1p 1p "
                     f"{osc.KICK_WIDTH - 1e-12:.3g} 1)")

    signals = ["ref_in", "fb", "xtop.p8", "xtop.n8", *PRESET_NODES.values(), "xtop.up", "xtop.dn", *IDLE_HIGH,
               *IDLE_LOW, *save]
    lines += [
        ".options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5",
        ".save " + " ".join(f"v({s})" for s in signals) + " i(Vdd)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {tstop:.4e} 0 {STEP:.3e}",
        "wrdata wave.dat " + " ".join(f"v({s})" for s in signals) + " i(Vdd)",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", [f"v({s})" for s in signals] + ["i(Vdd)"]


def run_checked(deck, name, signals, preset):
    """Run a deck, print its CPU time and starting values, and fail on a transient operating point or
    a start away from the preset."""
    folder = ngspice.workdir(name)
    started = time.time()
    log = ngspice.run(deck, name, folder)
    if "Transient op started" in log:
        raise ngspice.SimulationError(f"{name}: the operating point failed and ngspice fell back to a "
                                      "transient one, which drops the preset")
    seconds = ngspice.cpu_seconds(folder, name)
    RUN_CPU.append((name, seconds))
    note(f"{name}: CPU {seconds:.0f} s, wall {time.time() - started:.0f} s")
    t, v = ngspice.read_table(ngspice.rundir(folder, name) / "wave.dat", signals)
    check_start(name, {node: v[f"v({node})"][0] for node in preset}, preset)
    return t, v


def check_start(name, values, preset, tolerance=START_TOLERANCE):
    """Print the starting value of every preset node and fail when one is off its preset.

    vtrack is preset by the integrator's own switch, not by the bench, so it is held to the 0.58 to
    0.62 V that the track_preset row allows.
    """
    note(f"{name} starts at " + ", ".join(f"{node} {values[node]:.4f} V" for node in preset))
    allowed = {node: VTRACK_TOLERANCE if node == "vtrack" else tolerance for node in preset}
    wrong = [node for node in preset if not abs(values[node] - preset[node]) <= allowed[node]]
    if wrong:
        raise ngspice.SimulationError(f"{name}: " + ", ".join(
            f"{node} starts at {values[node]:.4f} V, not {preset[node]:.4f} V" for node in wrong))


def run_top(name, band, vctrl, tstop, tail, **kwargs):
    deck, signals = top_deck(name, band, vctrl, tstop, tail, nodeset=operating_point(tail), **kwargs)
    preset = {node: vctrl for node in PRESET_NODES.values()}
    preset["vtrack"] = VTRACK_PRESET
    preset.update(idle_state())
    return run_checked(deck, name, signals, preset)


_operating_points = {}
_operating_point_lock = threading.Lock()


def operating_point(tail):
    """Node voltages of the whole IP at band 16 and vctrl 0.6 V, used as .nodeset in every top-level run.

    Without them the operating point of some presets (band 15, 0.71 V at tt) fails every stepping
    method in the bandgap's start-up and ngspice falls back to a transient one.
    """
    with _operating_point_lock:
        if tail not in _operating_points:
            _operating_points[tail] = _operating_point(tail)
        return _operating_points[tail]


def _operating_point(tail):
    name = f"op_t{tail}"
    deck, _ = top_deck(name, 16, VCTRL_MID, STEP, tail)
    values = node_voltages(deck, name)
    if values is None:
        raise ngspice.SimulationError(f"{name}: no operating point at vctrl {VCTRL_MID} V")
    preset = {"vctrl": VCTRL_MID, "xtop.xfilter.n1": VCTRL_MID, "vtrack": VTRACK_PRESET, **idle_state()}
    missing = [node for node in preset if node not in values]
    if missing:
        raise ngspice.SimulationError(f"{name}: no voltage for " + ", ".join(missing))
    check_start(name, {node: values[node] for node in preset}, preset)
    values = {node: value for node, value in values.items() if node.startswith("xtop.") and node not in HELD_NODES}
    if len(values) < 100:
        raise ngspice.SimulationError(f"{name}: {len(values)} node voltages printed")
    note(f"{name}: {len(values)} node voltages for .nodeset")
    return values


def node_voltages(deck, name):
    """Node voltages from an operating point of DECK, or None when ngspice needed a transient one.

    The point is the first of a transient one step long, because ngspice holds .ic nodes only in the
    operating point that starts a transient.
    """
    deck = re.sub(r"^\.save .*\n", "", deck[:deck.index(".control")], flags=re.M) + "\n".join(
        [".control", "set num_threads=1", f"tran {STEP:.3e} {STEP:.3e}", "set filetype=ascii", "write op.raw",
         "quit", ".endc", ".end"]) + "\n"
    folder = ngspice.workdir(name)
    log = ngspice.run(deck, name, folder)
    if "Transient op" in log:
        return None
    return {node: value for node, value in ngspice.raw_point(ngspice.rundir(folder, name) / "op.raw").items()
            if "#" not in node}


# Open-loop runs, band search and preset

def open_loop(band, vctrl, tstop, tail):
    """Line frequency with vctrl held at VCTRL, and for a preset run the feedback edges and rise time.

    The line's amplitude, and with it the frequency, settles in about 4 ns, so the search trials and
    the first preset pair read the frequency after that and end early. Only the last preset run must
    reach the settled feedback edges that the ten-cycle run starts from.
    """
    t, v = run_top(f"open_b{band}_{vctrl * 1e4:.0f}_{tstop * 1e9:.0f}", band, vctrl, tstop, tail)
    line = v["v(xtop.p8)"] - v["v(xtop.n8)"]
    window = {SEARCH_RUN: SEARCH_WINDOW, PAIR_RUN: PAIR_WINDOW}.get(tstop, PRESET_WINDOW)
    result = dict(band=band, vctrl=vctrl, freq=measure.frequency(t, line, 0.0, start=tstop - window))
    if tstop >= PRESET_RUN:
        vdd = ngspice.corner()["vdd"]
        fb = measure.crossings(t, v["v(fb)"], vdd / 2, "rise")
        result.update(fb=fb, rise=fb_rise_time(t, v["v(fb)"], vdd))
    return result


def fb_rise_time(t, fb, vdd):
    """10 to 90% rise time of the feedback clock's last whole edge."""
    high = measure.crossings(t, fb, 0.9 * vdd, "rise")[-1]
    low = measure.crossings(t, fb, 0.1 * vdd, "rise")
    return high - low[low < high][-1]


def choose_band(tail):
    trials = {}

    def frequency_at(band):
        trials[band] = open_loop(band, VCTRL_MID, SEARCH_RUN, tail)["freq"]
        note(f"band trial {band}: {trials[band] / 1e9:.4f} GHz at vctrl {VCTRL_MID} V")
        return trials[band]

    def frequency_near(band, vctrl):
        freq = open_loop(band, vctrl, SEARCH_RUN, tail)["freq"]
        note(f"band {band}: {freq / 1e9:.4f} GHz at vctrl {vctrl} V, for where the loop would settle")
        return freq

    band, _ = osc.band_search(frequency_at, frequency_near)
    note(f"band {band} from {len(trials)} trials")
    return band, trials[band]


def pair_runs(band, freq_mid, pair_run):
    """Two short runs either side of the estimate from the search trial, side by side."""
    guess = float(np.clip(VCTRL_MID + (TARGET - freq_mid) / KVCO_NOMINAL, *VCTRL_RANGE))
    pair = [guess - PRESET_SPREAD / 2, guess + PRESET_SPREAD / 2]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(pair_run, pair))
    for result in runs:
        note(f"band {band}: {result['freq'] / 1e9:.5f} GHz at vctrl {result['vctrl']:.4f} V")
    return runs


def pair_line(runs):
    """The tuning line through the last two pair runs: the vctrl for 8 GHz and the slope there."""
    slope = tuning_slope(*runs[-2:])
    vctrl = runs[-2]["vctrl"] + (TARGET - runs[-2]["freq"]) / slope
    if not VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
        raise ngspice.SimulationError(f"the pair runs put {TARGET / 1e9:g} GHz at vctrl {vctrl:.3f} V")
    return vctrl, slope


def local_pair(band, freq_mid, pair_run, rounds=PAIR_ROUNDS):
    """Short pair runs until 8 GHz lies between the last two, so that the settling deck's tuning line
    is the local one. The line curves (at fast its slope rises by a third from 0.69 to 0.73 V), and a
    pair that only extrapolates to 8 GHz gives the settling run the wrong loop gain."""
    runs = pair_runs(band, freq_mid, pair_run)
    for _ in range(rounds):
        vctrl, _ = pair_line(runs)
        low, high = sorted(run["vctrl"] for run in runs[-2:])
        if low <= vctrl <= high:
            return runs, pair_line(runs)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            more = list(pool.map(pair_run, [vctrl - PRESET_SPREAD / 2, vctrl + PRESET_SPREAD / 2]))
        for result in more:
            note(f"band {band}: {result['freq'] / 1e9:.5f} GHz at vctrl {result['vctrl']:.4f} V")
        runs += more
    return runs, pair_line(runs)


def preset(band, freq_mid, tail, run=None, pair_run=None, runs=None):
    """vctrl for 8 GHz at BAND by secant steps on preset runs, two at a time for the first pair.

    The first pair brackets the estimate from the search trial and the design Kvco, in short runs
    (PAIR_RUN) that give the frequency only, unless RUNS brings them. The secant steps are whole
    preset runs, and the last one must itself fall within FREQUENCY_TOLERANCE. Returns that run and
    the local slope of the tuning line there.
    """
    if run is None:
        run = lambda vctrl: open_loop(band, vctrl, PRESET_RUN, tail)  # noqa: E731
        pair_run = pair_run or (lambda vctrl: open_loop(band, vctrl, PAIR_RUN, tail))
    pair_run = pair_run or run
    runs = list(runs) if runs is not None else pair_runs(band, freq_mid, pair_run)
    for _ in range(PRESET_STEPS):
        # whole runs first among equals, since only they can be returned
        nearest = sorted(runs, key=lambda result: (abs(result["freq"] - TARGET), "fb" not in result))
        slope = step_slope(nearest)
        whole = [result for result in nearest if "fb" in result]
        if whole and abs(whole[0]["freq"] - TARGET) < FREQUENCY_TOLERANCE:
            other = [result for result in runs if abs(result["vctrl"] - whole[0]["vctrl"]) >= 1e-4]
            other.sort(key=lambda result: abs(result["freq"] - TARGET))
            return whole[0], tuning_slope(whole[0], other[0] if other else nearest[1])
        vctrl = nearest[0]["vctrl"] + (TARGET - nearest[0]["freq"]) / slope
        if not VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
            raise ngspice.SimulationError(f"band {band} needs vctrl = {vctrl:.3f} V for {TARGET / 1e9:g} GHz")
        runs.append(run(vctrl))
        note(f"band {band}: {runs[-1]['freq'] / 1e9:.5f} GHz at vctrl {vctrl:.4f} V")
    raise ngspice.SimulationError(f"band {band}: no vctrl within {FREQUENCY_TOLERANCE / 1e6:g} MHz of "
                                  f"{TARGET / 1e9:g} GHz after {PRESET_STEPS} steps")


def step_slope(nearest):
    """Slope for the next secant step, from the run nearest 8 GHz and the nearest of its own length.

    A whole run reads the line lower than a short one at the same vctrl (1.9 MHz at tt on the
    reworked line), so a slope across the two lengths is wrong by about that much over the vctrl
    between them. A lone whole run takes the slope of the two nearest short runs instead.
    """
    first = nearest[0]
    # a whole run can repeat a short run's vctrl, which gives no slope
    apart = [result for result in nearest[1:] if abs(result["vctrl"] - first["vctrl"]) >= 1e-4]
    same = [result for result in apart if ("fb" in result) == ("fb" in first)]
    if same:
        return tuning_slope(first, same[0])
    short = [result for result in nearest if "fb" not in result]
    short_apart = [result for result in short[1:] if abs(result["vctrl"] - short[0]["vctrl"]) >= 1e-4] if short else []
    if short_apart:
        return tuning_slope(short[0], short_apart[0])
    return tuning_slope(first, apart[0] if apart else nearest[1])


def tuning_slope(first, second):
    if abs(first["vctrl"] - second["vctrl"]) < 1e-4:
        raise ngspice.SimulationError("two preset runs at the same vctrl")
    slope = (first["freq"] - second["freq"]) / (first["vctrl"] - second["vctrl"])
    if not slope > 0:
        raise ngspice.SimulationError(f"tuning line does not rise with vctrl ({slope / 1e6:.1f} MHz/V)")
    return slope


# Loop bench: the settling run, the phase-step run and ten reference cycles on transistors

def loop():
    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as blocks_pool:
        # short block runs that the runs below and the model comparisons need, while the trim runs
        delay = blocks_pool.submit(receiver_delay)
        rise = blocks_pool.submit(divider_rise)
        tail = osc.trim()["tail_code"]
        if tail is None:
            raise ngspice.SimulationError("no tail code reaches the detector's threshold")
        note(f"tail code {tail} from the trim at band 16, pump code {PUMP_CODE}")
        operating_point(tail)
        band, freq_mid = choose_band(tail)
        pair, (vctrl_line, kvco_line) = local_pair(band, freq_mid,
                                                   lambda vctrl: open_loop(band, vctrl, PAIR_RUN, tail))
        line = dict(vctrl=vctrl_line, freq=TARGET, kvco=kvco_line, rise=rise.result())
        note(f"tuning line from the pair runs: {TARGET / 1e9:g} GHz at vctrl {vctrl_line:.4f} V, "
             f"{kvco_line / 1e6:.1f} MHz/V; divider rise {line['rise'] * 1e12:.1f} ps; receiver delay "
             f"{delay.result() * 1e12:.1f} ps")

    # the settling, phase-step and ten-cycle runs are independent, so they run side by side and one's
    # figures are printed even when another fails
    failures, results = [], {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        jobs = {
            "settling": pool.submit(settling, line, tail),
            "step": pool.submit(step_run, line, tail),
            "cycles": pool.submit(preset_and_cycles, band, freq_mid, pair, tail, vctrl_line),
            "slope": pool.submit(pump.charge_slope, vctrl_line, ngspice.workdir("charge_slope"), detector_delays()),
            "load": pool.submit(vctrl_load, band, tail, vctrl_line),
        }
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (ngspice.SimulationError, measure.MeasurementError, pump.MeasurementError, RuntimeError,
                    ValueError) as exc:
                note(f"{name}: {exc}")
                failures.append(exc)

    if "settling" in results:
        figure("phase_error_ps", results["settling"]["worst"] * 1e12)
    if "cycles" in results:
        for name in ("correction_ratio", "cycles_per_ref", "fb_cycles", "skew_ps", "power_mw"):
            figure(name, results["cycles"][name])

    # the model from this bench's own block runs, against the transistors
    if not failures:
        slope, extra = results["slope"], results["load"]
        icp = 0.5 * (slope["late_a"] + slope["early_a"])
        r1, c1, c2 = decks.filter_values()
        dc = 0.5 * (slope["dc_up_a"] + slope["dc_down_a"])
        note(f"pump charge per ps at the loop's vctrl over its DC current: late {slope['late_a'] / slope['dc_up_a']:.3f}, "
             f"early {slope['early_a'] / slope['dc_down_a']:.3f}; vctrl carries {extra * 1e12:.3f} pF beside "
             f"the filter's C2 of {c2 * 1e12:.3f} pF")
        filter_values = dict(r1_ohm=r1, c1_f=c1, c2_f=c2 + extra)
        try:
            settling_error = settling_agreement(line, icp, slope["offset_s"], filter_values, results["settling"],
                                                results["step"], band, tail)
            cycles_error, versus_model = cycles_agreement(icp, dc, slope["offset_s"], filter_values,
                                                          results["cycles"], band, tail)
            figure("correction_vs_model", versus_model)
            figure("model_error_pct", max(settling_error, cycles_error))
        except (ngspice.SimulationError, measure.MeasurementError, RuntimeError, ValueError) as exc:
            note(f"model comparison: {exc}")
            failures.append(exc)

    note("transient runs: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in RUN_CPU))
    ngspice.cpu_note("loop", started)
    if failures:
        raise failures[0]


def preset_and_cycles(band, freq_mid, pair, tail, load_vctrl):
    """The secant preset from the pair runs, then the ten-cycle run from its state."""
    run, kvco = preset(band, freq_mid, tail, runs=pair)
    note(f"preset: band {band}, vctrl {run['vctrl']:.4f} V, {run['freq'] / 1e9:.5f} GHz, local Kvco "
         f"{kvco / 1e6:.1f} MHz/V, fb 10-90% rise at the detector input {run['rise'] * 1e12:.1f} ps")
    result = transistor_cycles(band, run, tail, load_vctrl)
    result.update(preset=run, kvco=kvco)
    return result


def settling_deck(line, tail, nodeset=None, moved=None, stop=SETTLE_TIME, delay=0.0, start_error=PRESET_ERROR,
                  max_step=SETTLE_STEP):
    """Pump, detector, filter, monitor and references on transistors, with the line as an excess-phase
    integrator on the fitted tuning LINE (vctrl, freq, kvco) and the divider as a clock of its rise time.

    The run starts START_ERROR out of phase. NODESET holds node voltages under this deck's names. With
    MOVED set, the reference edges from that one on come STEP_SIZE early, a phase step for the model
    comparison. DELAY is the reference receiver's, by which every edge at the ref_in pin comes early
    so that the detector sees it on time.
    """
    vctrl, freq, kvco, rise = line["vctrl"], line["freq"], line["kvco"], line["rise"]
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * TARGET / NDIV * rise)
    first_fb = 2e-9
    phase0 = NDIV * 0.25 - TARGET * first_fb
    if moved is None:
        reference = [f"Vref ref_src 0 pulse(0 {{vdd}} {first_fb - start_error - 15e-12 - delay:.6e} 30p 30p "
                     f"{0.5 / FREF - 30e-12:.6e} {1 / FREF:.6e})", "Rref ref_src ref_in 50"]
    else:
        edges = [first_fb - start_error + k / FREF for k in range(int(stop * FREF) + 1)]
        edges = [edge for edge in edges if edge < stop]
        edges = [edge - STEP_SIZE if k >= moved else edge for k, edge in enumerate(edges)]
        reference = decks.continued(decks.reference_source([edge - delay for edge in edges]))
    lines = ["* settling run"] + ngspice.header_lines() + [
        "Vdd VDD 0 {vdd}",
        *decks.code_sources("icp", 3, PUMP_CODE),
        "Venable loop_enable 0 {vdd}",
        "Vprecharge precharge 0 0",
        *reference,
        *decks.references(tail),

        # reference receiver and the controller's clock stages, as in the top level
        "Cwref ref_in 0 15f",
        "Xrefrx ref_in ref refclk VDD 0 ref_receiver",
        "Cwrefpin ref 0 3f",
        "Xclkdiv1 refclk ref2 ref2b VDD 0 tspc_divider",
        "Cwref2 ref2 0 2f",
        "Xclkdiv2 ref2 clk clkb VDD 0 tspc_divider",
        "Cwclk clk 0 5f",
        "Xpfd ref fb up upb dn dnb VDD 0 pfd",
        "Xpump up upb dn dnb vctrl icp2 icp1 icp0 icp_ref loop_enable VDD 0 charge_pump",
        "Xfilter vctrl 0 loop_filter",
        "Xmonitor vctrl precharge iref low track_low mid track_high high VDD 0 vctrl_monitor",
        *hold_source(vctrl, first_fb + 0.5 / FREF),

        # Line phase beyond 8 GHz x time, in cycles, so the integrator holds a small number. It
        # integrates from the first time point, so the operating point sees no current into it.
        "Vrun run 0 pwl(0 0 1p 1)",
        f"Bline 0 phase I = v(run) * ({freq - TARGET:.6e} + {kvco:.6e} * (v(vctrl) - {vctrl:.5f}))",
        "Cphase phase 0 1",
        "Rphase phase 0 1e12",
        f"Bdivider fb_src 0 V = {{vdd}} / 2 * (1 + tanh({sharpness:.4f} * "
        f"sin(2 * pi * (({TARGET:.6e} * time + v(phase) + {phase0:.6f}) / {NDIV} - 0.25))))",
        "Rdivider fb_src fb 50",
        "Cwire fb 0 3f",
        *[f".nodeset v({node})={value:.6g}" for node, value in sorted((nodeset or {}).items())],

        ".options method=trap reltol=1e-3",
        ".save v(ref) v(fb) v(vctrl) v(xfilter.n1) v(phase)",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 {max_step:.3g}",
        "wrdata wave.dat v(ref) v(fb) v(vctrl) v(xfilter.n1) v(phase)",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]
    preset = {"vctrl": vctrl, "xfilter.n1": vctrl, "phase": 0.0}
    return "\n".join(lines) + "\n", ["v(ref)", "v(fb)", "v(vctrl)", "v(xfilter.n1)", "v(phase)"], preset


def settling_nodes(nodeset):
    """The whole IP's node voltages that belong to the settling deck's cells, under the deck's names."""
    cells = ("xbandgap.", "xbias.", "xpfd.", "xpump.", "xmonitor.")
    nets = {"iref", "icp_ref", "itrack", "up", "upb", "dn", "dnb", "low", "track_low", "mid", "track_high", "high"}
    found = {}
    for node, value in nodeset.items():
        name = node[len("xtop."):] if node.startswith("xtop.") else None
        if name and (name.startswith(cells) or name in nets):
            found[name] = value
    return found


def settling_operating_point(line, tail, start_error):
    """The settling deck's node voltages from an operating point of its own, tried plain and then from the
    whole IP's, for .nodeset in the run. Either start is fragile at some corner (plain needs source
    stepping at tt, the whole IP's fails at slow), and the run must never begin from a transient one.
    Where both fail, vctrl is walked from mid to the line's in steps of VCTRL_WALK, each point solved
    from the one before, because the whole IP's point at mid is too far from 0.74 V at fast."""
    whole = settling_nodes(operating_point(tail))
    for guess in ({}, whole):
        values = _settling_point(line, tail, start_error, guess)
        if values is not None:
            return values
    count = max(1, math.ceil(abs(line["vctrl"] - VCTRL_MID) / VCTRL_WALK))
    guess = whole
    for step in range(1, count + 1):
        vctrl = VCTRL_MID + (line["vctrl"] - VCTRL_MID) * step / count
        guess = _settling_point(dict(line, vctrl=vctrl), tail, start_error, guess, f"_walk{step}")
        if guess is None:
            break
    if guess is not None:
        return guess
    raise ngspice.SimulationError("settling: no operating point, plain, from the whole IP's or by a walk "
                                  f"of vctrl from {VCTRL_MID} V")


def _settling_point(line, tail, start_error, guess, suffix=""):
    deck, _, _ = settling_deck(line, tail, nodeset=guess, delay=receiver_delay(), start_error=start_error,
                               stop=SETTLE_STEP)
    values = node_voltages(deck, f"settling_op_{start_error * 1e12:.0f}ps{suffix}")
    if values is None:
        return None
    return {node: value for node, value in values.items() if node not in SETTLING_HELD}


def settling(line, tail, max_step=SETTLE_STEP, name="settling", nodeset=None):
    """The settling run: 1.2 us from PRESET_ERROR out of phase. Returns the worst phase error of the
    last ten reference cycles (seconds) and their mean."""
    vdd = ngspice.corner()["vdd"]
    nodeset = nodeset if nodeset is not None else settling_operating_point(line, tail, PRESET_ERROR)
    deck, signals, preset = settling_deck(line, tail, stop=SETTLE_TIME, delay=receiver_delay(), max_step=max_step,
                                          nodeset=nodeset)
    t, v = run_checked(deck, name, signals, preset)
    errors = measure.phase_error(t, v["v(ref)"], v["v(fb)"], vdd / 2)
    note("settling run, feedback minus reference every tenth cycle, ps: "
         + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))
    worst = measure.worst_phase_error(t, v["v(ref)"], v["v(fb)"], vdd / 2, last=10)
    return dict(worst=worst, mean=float(np.mean(errors[-10:])))


def step_run(line, tail, max_step=SETTLE_STEP, name="step", nodeset=None):
    """The settling deck started in lock, whose reference steps STEP_SIZE early after STEP_LEAD cycles
    and is recorded for STEP_RECORD. Returns its waveforms with the moved edge's time and the first
    reference edge's."""
    first = 2e-9
    stop = first + STEP_LEAD / FREF + STEP_RECORD
    nodeset = nodeset if nodeset is not None else settling_operating_point(line, tail, 0.0)
    deck, signals, preset = settling_deck(line, tail, moved=STEP_LEAD, stop=stop, delay=receiver_delay(),
                                          start_error=0.0, nodeset=nodeset, max_step=max_step)
    t, v = run_checked(deck, name, signals, preset)
    return dict(t=t, ref=v["v(ref)"], fb=v["v(fb)"], first=first, moved=first + STEP_LEAD / FREF - STEP_SIZE,
                stop=stop)


def settling_agreement(line, icp, offset, filter_values, settled, stepped, band, tail):
    """The model's response to the phase-step run's step from the same start, against the run's:
    model_error_pct of the settling deck. The model takes the settling deck's tuning line, the pump's
    charge per picosecond and vctrl's whole capacitance."""
    import fit

    vdd = ngspice.corner()["vdd"]
    params = fit.local(freq_hz=line["freq"], vctrl=line["vctrl"], kvco_hz_per_v=line["kvco"], icp_a=icp,
                       offset_s=settled["mean"], filter_values=filter_values, vdd=vdd, fb_rise_s=line["rise"])
    note(f"model of the settling deck: {line['freq'] / 1e9:.5f} GHz at {line['vctrl']:.4f} V, "
         f"{line['kvco'] / 1e6:.1f} MHz/V, Icp {icp * 1e6:.1f} uA from the charge slope, R1 "
         f"{filter_values['r1_ohm']:.4g} ohm, C1 {filter_values['c1_f']:.4g} F, C2 with vctrl's load "
         f"{filter_values['c2_f']:.4g} F, offset {settled['mean'] * 1e12:.2f} ps (held deck {offset * 1e12:.2f} ps)")
    codes = dict(tail=tail, band=band, icp=PUMP_CODE)

    # the model's reference rises at whole cycles from zero, the run's from its first edge
    model = model_figures.held_step(params, codes, 0.0, stepped["moved"] - stepped["first"], -STEP_SIZE,
                                    stepped["stop"] - stepped["first"], start_vctrl=line["vctrl"],
                                    folder=ngspice.workdir("model_settling"))
    transistor = model_figures.transistor_response(stepped["t"], stepped["ref"], stepped["fb"], vdd / 2,
                                                   stepped["moved"])
    error = model_figures.step_error_pct(model, transistor, STEP_SIZE)
    shown = (-1, 0, 1, 2, 5, 10, 20, 40, 80, 120)
    note("settling deck's phase step, fb minus reference in ps, model / transistors, at cycles "
         + ", ".join(f"{k}: {value_at(model, k):.1f} / {value_at(transistor, k):.1f}" for k in shown)
         + f"; largest difference {error:.2f}% of the step")
    return error


def cycles_agreement(icp, dc, offset, filter_values, cycles, band, tail):
    """The model, from this bench's preset and block runs, replaying the ten-cycle run's phase step from
    its locked state: the largest difference over the ten cycles as a share of the step, and the
    transistors' correction over the model's (the step less the tenth error, each less its locked
    error)."""
    import fit

    vdd = ngspice.corner()["vdd"]
    run = cycles["preset"]
    params = fit.local(freq_hz=run["freq"], vctrl=run["vctrl"], kvco_hz_per_v=cycles["kvco"], icp_a=icp,
                       offset_s=offset, filter_values=filter_values, vdd=vdd, fb_rise_s=run["rise"])
    note(f"model of the ten-cycle run: {run['freq'] / 1e9:.5f} GHz at {run['vctrl']:.4f} V, "
         f"{cycles['kvco'] / 1e6:.1f} MHz/V, Icp {icp * 1e6:.1f} uA from the charge slope (DC {dc * 1e6:.1f} uA), "
         f"offset {offset * 1e12:.2f} ps")
    codes = dict(tail=tail, band=band, icp=PUMP_CODE)
    model = model_figures.held_step(params, codes, cycles["locked_s"], MODEL_LEAD / FREF, -cycles["step_s"],
                                    (MODEL_LEAD + CORRECTION_CYCLES + 12) / FREF, start_vctrl=cycles["vctrl_release"],
                                    folder=ngspice.workdir("model_cycles"))
    model_errors = np.asarray(model[1])
    at_step = int(np.argmin(np.abs(np.asarray(model[0]))))
    model_locked = float(np.mean(model_errors[at_step - LOCK_CYCLES:at_step]))
    model_after = model_errors[at_step:at_step + CORRECTION_CYCLES] - model_locked
    transistor_after = np.asarray(cycles["after_s"])
    note("ten-cycle step, fb minus reference less the locked error in ps, model / transistors: "
         + " ".join(f"{m * 1e12:.1f}/{t * 1e12:.1f}" for m, t in zip(model_after, transistor_after)))
    return step_difference(model_after, transistor_after, STEP_SIZE), correction_over_model(transistor_after,
                                                                                            model_after)


def step_difference(model, transistor, step):
    """Largest difference of two responses over the same cycles, in percent of the step."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.size != transistor.size or model.size < 2:
        raise measure.MeasurementError(f"responses of {model.size} and {transistor.size} cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasurementError("a response has NaN cycles")
    if not step > 0:
        raise measure.MeasurementError("the step must be positive")
    return float(100 * np.max(np.abs(model - transistor)) / step)


def correction_over_model(transistor, model):
    """The transistors' correction (first error less the last) over the model's, each from responses
    that start at the step and are taken less their locked error."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.size != model.size or transistor.size < 2:
        raise measure.MeasurementError(f"responses of {transistor.size} and {model.size} cycles")
    corrected = model[0] - model[-1]
    if not corrected > 0:
        raise measure.MeasurementError(f"the model corrects {corrected * 1e12:.2f} ps, not toward lock")
    return float((transistor[0] - transistor[-1]) / corrected)


def value_at(response, cycle):
    """A response's error at reference cycle CYCLE from the step, in ps."""
    times, errors = response
    index = int(np.argmin(np.abs(np.asarray(times) - cycle / FREF)))
    return float(errors[index]) * 1e12


def reference_plan(fb, settled=SETTLED, period=1 / FREF, early=PRESET_ERROR):
    """Reference edges for the ten-cycle run from the preset run's feedback edges.

    The reference follows the preset feedback edges up to the first one after SETTLED (the anchor),
    then runs on a 250 MHz grid. The bench releases vctrl half a cycle after the anchor, the loop
    runs LOCK_CYCLES in lock, and from the next edge (the step) on every edge comes EARLY. Twelve
    edges follow from the step, so that the last ten reference cycles leave the step out.
    """
    fb = np.asarray(fb, dtype=float)
    after = fb[fb >= settled]
    if after.size == 0:
        raise ngspice.SimulationError(f"no feedback edge after {settled * 1e9:g} ns in the preset run")
    anchor = after[0]
    edges = list(fb[fb <= anchor]) + [anchor + k * period for k in range(1, LOCK_CYCLES + CORRECTION_CYCLES + 3)]
    step = len(edges) - CORRECTION_CYCLES - 2
    edges = edges[:step] + [edge - early for edge in edges[step:]]
    # the trace runs past the last edge by more than half a cycle, or the phase error drops that edge
    return dict(edges=edges, anchor=anchor, step=step, release=anchor + period / 2,
                stop=edges[-1] + 0.6 * period)


def drift(errors):
    """Mean change of the phase error a cycle, in seconds."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise measure.MeasurementError("drift: need at least two cycles")
    return float((errors[-1] - errors[0]) / (errors.size - 1))


def steady_feedback(preset_run):
    """The preset run's feedback edges, when those from the anchor on keep the line's period.

    At slow the line's frequency still settles until about 12 ns, so a period that begins before
    SETTLED can be off by a few picoseconds although the ten-cycle run starts later.
    """
    fb = np.asarray(preset_run["fb"], dtype=float)
    settled = fb[fb >= SETTLED]
    periods = np.diff(settled)
    if settled.size < 3 or np.max(np.abs(periods * preset_run["freq"] - NDIV)) > FB_PERIOD_SPREAD:
        raise ngspice.SimulationError("feedback edges not steady in the preset run: periods "
                                      + " ".join(f"{p * 1e9:.4f}" for p in periods) + " ns")
    return fb


def line_cycles(t, line, fb, level_fb, start=0.0):
    """Line cycles (rising zero crossings of the differential line) between every two rising fb edges
    from START on."""
    t, line, fb = measure._waveforms(t, line=line, fb=fb)
    edges = measure.crossings(t, fb, level_fb, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise measure.MeasurementError(f"{edges.size} fb edges after {start * 1e9:g} ns, need two")
    rises = measure.crossings(t, line, 0.0, "rise")
    return np.diff(np.searchsorted(rises, edges))


def worst_count(counts, expected=NDIV):
    """The count farthest from EXPECTED, the first of equals."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise measure.MeasurementError("no fb periods counted")
    return int(counts[int(np.argmax(np.abs(counts - expected)))])


def transistor_cycles(band, preset_run, tail, load_vctrl):
    """Ten reference cycles of the whole IP on transistors, started in lock, with a phase step."""
    vdd = ngspice.corner()["vdd"]
    period = 1 / FREF
    plan = reference_plan(steady_feedback(preset_run))
    delay = receiver_delay()

    # the detector sees each reference edge one receiver delay after the pin
    save = [f"lane{k}_{s}" for k in range(4) for s in "pn"] + ["xtop.ref"]
    t, v = run_top("cycles", band, preset_run["vctrl"], plan["stop"], tail,
                   ref_edges=[edge - delay for edge in plan["edges"]], release=plan["release"], save=save)
    ref, fbv = v["v(xtop.ref)"], v["v(fb)"]
    ref_rises = measure.crossings(t, ref, vdd / 2, "rise")
    errors = measure.phase_error(t, ref, fbv, vdd / 2)
    if ref_rises.size != errors.size or ref_rises.size != len(plan["edges"]):
        raise ngspice.SimulationError(f"cycles: {ref_rises.size} reference edges and {errors.size} "
                                      f"phase errors, expected {len(plan['edges'])}")
    note("transistor run, feedback minus reference by cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))

    # Line cycles between fb edges, from the anchor on. The mean over the fb periods that answer the
    # last ten reference edges is the lock frequency: counted against the reference itself, the phase
    # step's catch-up would read as a frequency error of about 0.02 cycles a reference cycle.
    ring = v["v(xtop.p8)"] - v["v(xtop.n8)"]
    counts = line_cycles(t, ring, fbv, vdd / 2, start=plan["anchor"] - period / 4)
    note("line cycles between fb edges from the anchor on: " + " ".join(str(c) for c in counts))

    # in lock from the release to the step
    step = plan["step"]
    locked = errors[step - LOCK_CYCLES - 1:step]
    per_cycle = drift(locked)
    locked_error = float(np.mean(locked))
    note(f"before the step: errors {' '.join(f'{e * 1e12:.2f}' for e in locked)} ps, "
         f"drift {per_cycle * 1e12:.3f} ps a cycle")
    release_index = int(np.searchsorted(t, plan["release"]))
    vctrl_release = float(v["v(vctrl)"][release_index])
    note(f"vctrl at release {vctrl_release:.4f} V, preset {preset_run['vctrl']:.4f} V")
    if np.max(np.abs(locked)) > START_ERROR or abs(per_cycle) > DRIFT_LIMIT:
        raise ngspice.SimulationError(
            f"cycles: not in lock before the step (largest error {np.max(np.abs(locked)) * 1e12:.1f} ps, "
            f"drift {per_cycle * 1e12:.2f} ps a cycle)")

    # correction after the step, from the filter's charge with vctrl's whole capacitance
    after = errors[step:step + CORRECTION_CYCLES] - locked_error
    note(f"step: error t0 = {after[0] * 1e12:.1f} ps less the locked {locked_error * 1e12:.2f} ps")
    begin = ref_rises[step] - period / 4
    window = (begin, begin + CORRECTION_CYCLES * period)
    r1, c1, c2 = decks.filter_values()
    extra = vctrl_load(band, tail, load_vctrl)
    icp = pump.dc_current(round(preset_run["vctrl"], 3), ngspice.workdir("pump_dc"))
    ratio = correction(t, v["v(xtop.xfilter.n1)"], v["v(vctrl)"], c1, c2 + extra, icp, errors[step:step + CORRECTION_CYCLES],
                       locked_error, window)
    note(f"correction: filter charge over Icp {icp * 1e6:.1f} uA (DC at the preset vctrl) times the summed "
         f"errors, C2 {c2 * 1e12:.3f} pF with {extra * 1e12:.3f} pF of vctrl's load")

    last = ref_rises[-CORRECTION_CYCLES - 1]
    lanes = {f"lane{k}": v[f"v(lane{k}_p)"] - v[f"v(lane{k}_n)"] for k in range(4)}
    late = t >= last
    return {
        "correction_ratio": ratio,
        "cycles_per_ref": float(np.mean(counts[-CORRECTION_CYCLES:])),
        "fb_cycles": worst_count(counts),
        "skew_ps": measure.skew(t, lanes, 0.0, start=last)[0] * 1e12,
        "power_mw": -np.trapezoid(v["i(Vdd)"][late], t[late]) / (t[-1] - last) * vdd * 1e3,
        "locked_s": locked_error,
        "step_s": float(after[0]),
        "after_s": after.tolist(),
        "vctrl_release": vctrl_release,
    }


def correction(t, n1, vctrl, c1, c2, icp, errors, locked, window):
    """Charge that reached vctrl over WINDOW, from the filter's state (C1 behind R1 and C2, vctrl's whole
    capacitance), over ICP times the sum of ERRORS, each less LOCKED. A right pump reads 1, a dead one
    0 and a reversed one -1."""
    t = np.asarray(t, dtype=float)
    begin, end = window
    if not t[0] <= begin < end <= t[-1]:
        raise measure.MeasurementError(f"span ({begin:g}, {end:g}) s is not inside the trace")
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("need the phase errors of the window")
    if not (icp > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasurementError("need positive Icp, C1 and C2")
    excess = float(np.sum(errors - locked))
    if excess == 0:
        raise measure.MeasurementError("the errors equal the locked error, so there is nothing to correct")
    charge = float(np.diff(c1 * np.interp(window, t, n1) + c2 * np.interp(window, t, vctrl))[0])
    return charge / (icp * excess)


@decks.once
def detector_delays():
    """Delays into the detector's pins at the corner, from the held bench's short run of its inputs."""
    return pump.input_delays(ngspice.workdir("receiver"))


def receiver_delay():
    """The reference receiver's delay from the ref_in pin's edge to the detector's ref pin at the corner.
    Reference edges are placed this much early so that they reach the detector where the bench means
    them to."""
    return detector_delays()["reference"]


@decks.once
def vctrl_load(band, tail, vctrl):
    """Capacitance on vctrl beside the filter's C2, from an AC run of every block on it."""
    return model_figures.vctrl_capacitance(band, tail, vctrl, ngspice.workdir("vctrl_load"))


@decks.once
def divider_rise():
    """Rise time of fb from the divider's last two stages into the detector, for the settling deck."""
    return model_figures.fb_rise(ngspice.workdir("divider_rise"))


def step_check():
    """The settling and phase-step runs at the bench's 10 ps step and at 5 ps, from one tuning line:
    the lock figure of each and the largest difference of the two step responses."""
    started = time.time()
    tail = osc.trim()["tail_code"]
    if tail is None:
        raise ngspice.SimulationError("no tail code reaches the detector's threshold")
    operating_point(tail)
    band, freq_mid = choose_band(tail)
    _, (vctrl_line, kvco_line) = local_pair(band, freq_mid, lambda vctrl: open_loop(band, vctrl, PAIR_RUN, tail))
    line = dict(vctrl=vctrl_line, freq=TARGET, kvco=kvco_line, rise=divider_rise())
    receiver_delay()

    # both steps start from one operating point of each start, since two solves under one name would
    # share a folder
    starts = {error: settling_operating_point(line, tail, error) for error in (PRESET_ERROR, 0.0)}
    steps = {"10ps": SETTLE_STEP, "5ps": SETTLE_STEP / 2}
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        settled = {key: pool.submit(settling, line, tail, step, f"settling_{key}", starts[PRESET_ERROR])
                   for key, step in steps.items()}
        stepped = {key: pool.submit(step_run, line, tail, step, f"step_{key}", starts[0.0]) for key, step in steps.items()}
        settled = {key: job.result() for key, job in settled.items()}
        stepped = {key: job.result() for key, job in stepped.items()}
    vdd = ngspice.corner()["vdd"]
    responses = {key: model_figures.transistor_response(run["t"], run["ref"], run["fb"], vdd / 2, run["moved"])
                 for key, run in stepped.items()}
    for key in steps:
        figure(f"phase_error_{key}_ps", settled[key]["worst"] * 1e12)
    figure("step_response_difference_pct", model_figures.step_error_pct(responses["10ps"], responses["5ps"], STEP_SIZE))
    ngspice.cpu_note("step check", started)


# Blocks bench

def blocks():
    started = time.time()

    # trim at band 16 on the amplitude detector, upward from code 0
    trials = {}
    trimmed = osc.trim(trials=trials)
    note(f"trim: codes {trimmed['codes_tried']} (run {trimmed['codes_run']}), detector {trimmed['detector']}, "
         f"centre {trimmed['amp_centre_mv']:.0f} mV, search peak {trimmed['peak_device_v_search']:.3f} V")
    for code in trimmed["codes_tried"]:
        row = trials[code]
        note(f"trial at code {code}: centre {row['amplitude_v'] * 1e3:.1f} mV after {row['line_ns']:.0f} ns "
             f"({row['trend']}), comparator inputs {row['detector_mv']:+.1f} mV, amp_ok {int(row['amp_ok'])}, "
             f"tail {row['tail_ma']:.3f} mA")
    figure("peak_trim_v", trimmed["peak_device_v_search"])
    first = osc.first_trial_peak(trials=trimmed["trial_runs"])
    figure("peak_code16_v", first["peak_device_v"])
    if trimmed["tail_code"] is None:
        figure("amp_mid_mv", trimmed["amp_mid_mv"])
        raise ngspice.SimulationError("no tail code reaches the detector's threshold")
    code = trimmed["tail_code"]
    figure("tail_code", code)
    figure("tail_ma", trimmed["tail_ma"])
    figure("amp_mid_mv", trimmed["amp_mid_mv"])
    figure("tap_ratio", trimmed["tap_ratio"])
    note(f"trim: {time.time() - started:.0f} s")

    # bank chains, with the start margin and the second mode beside them
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(lambda: (osc.start_margin(code, trimmed["tail_ma"]), osc.mode2_start()))
        tuning = osc.tuning(tail_code=code)
        margin, modes = side.result()
    figure("fmin_ghz", tuning["fmin_ghz"])
    figure("fmax_ghz", tuning["fmax_ghz"])
    figure("overlap_pct", tuning["overlap_pct"])
    figure("step_ratio", tuning["step_ratio"])
    for row in tuning["table"]:
        note(f"band {row['band']:2d}: {row['f_low_ghz']:.4f} to {row['f_high_ghz']:.4f} GHz")
    figure("start_gain", margin["start_gain"])
    figure("start_fraction", margin["start_fraction"])
    figure("gm_id", margin["gm_id"])
    note(f"start margin at tail code {margin['margin_code']}, {margin['tail_ma']:.3f} mA")
    figure("mode2_wins", modes["mode2_wins"])
    figure("mode2_ratio", min(value for key, value in modes.items() if key.endswith("_fundamental_over_mode2")))
    note(f"tuning, margin and modes: {time.time() - started:.0f} s")

    # detector, pump and filter at the controller's pump code. The band search and the Kvco walk
    # belong to the model bench, so the spur's phase integrator takes the steepest chord of the bank
    # table. On the reworked line that chord sat 5 to 7% below the walk's largest local Kvco at tt
    # and slow, about 0.6 dB of spur.
    chord = tuning["chord_hz_per_v"]
    note(f"spur deck Kvco: {chord / 1e6:.1f} MHz/V, the steepest chord from {osc.BANK_VCTRL[0]} to {osc.BANK_VCTRL[1]} V")
    spur_run = spur.spur(chord, code=PUMP_CODE)
    figure("spur_dbc", spur_run["spur_dbc"])
    ngspice.cpu_runs_note()
    ngspice.cpu_note("blocks", started)


def main():
    benches = {"blocks": blocks, "model": model_figures.model_bench, "loop": loop, "step-check": step_check}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit("usage: boomspine.py " + "|".join(benches))
    try:
        benches[sys.argv[1]]()
    except (ngspice.SimulationError, measure.MeasurementError, pump.MeasurementError,
            model_figures.behavioural.ModelError) as exc:
        raise SystemExit(f"{sys.argv[1]}: {exc}")


if __name__ == "__main__":
    main()
