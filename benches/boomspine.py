#!/usr/bin/env python3
"""Boomspine benches on transistors: `blocks` and `loop` at the run's corner."""

import concurrent.futures
import math
import re
import resource
import sys
import threading
import time

import numpy as np

import measure
import ngspice
import osc
import pump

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
PRESET_NODES = {"vctrl": "vctrl", "filter": "xtop.xfilter.n1", "vtrack": "vtrack"}
IDLE_HIGH = ["xtop.xpfd.qbu", "xtop.xpfd.qbd", "xtop.xfbdiv.xconv.cn",
             *[f"xtop.xfbdiv.{outb}" for outb in ("c2gb", "c1gb", "c500mb", "fbb")]]
IDLE_LOW = [f"xtop.xfbdiv.xtspc{stage}.y" for stage in range(1, 5)]
HELD_NODES = {"xtop.xfilter.n1"}
SETTLING_HELD = {"vctrl", "xfilter.n1", "phase"}

# analysis time of every transient run, in the order they finish
RUN_CPU = []

SPICE = ["spice/swo.spice", "spice/feedback_divider.spice", "spice/boomspine.spice"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# Bandgap and bias with the outputs that go elsewhere loaded like the receiving cells' diodes
REFERENCES = [
    "Xbandgap iref bg_ok VDD 0 bandgap",
    "Xbias iref tail4 tail3 tail2 tail1 tail0 i7 i6 i5 i4 i3 i2 i1 i0 icp_ref b3 b2 b1 b0 idiv itrack VDD 0 bias",
    *[f"R{name} {name} 0 5k" for name in ("i7", "i6", "i5", "i4", "i3", "i2", "i1", "i0", "b3", "b2", "b1", "b0", "idiv")],
    "Xtrack_load1 itrack itrack track_load 0 sg13_lv_nmos w=1u l=2u ng=1 m=40",
    "Xtrack_load2 track_load track_load 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=40",
]


def code_sources(prefix, width, code):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}"
            for bit in range(width)]


# Top-level deck

def reference_source(edges):
    """Reference at CMOS levels with 30 ps edges, rising at the given times, through 50 ohm."""
    if not edges:
        return ["Vref ref_src 0 0", "Rref ref_src ref_in 50"]
    ramp, half = 30e-12, 0.5 / FREF
    points = ["0 0"]
    for edge, following in zip(edges, list(edges[1:]) + [math.inf]):
        fall = min(edge + half, following - 4 * ramp)
        points += [f"{edge - ramp / 2:.6e} 0", f"{edge + ramp / 2:.6e} {{vdd}}",
                   f"{fall - ramp / 2:.6e} {{vdd}}", f"{fall + ramp / 2:.6e} 0"]
    return ["Vref ref_src 0 pwl(" + " ".join(points) + ")", "Rref ref_src ref_in 50"]


def continued(lines, width=100):
    """Source lines with a long value list broken onto continuation lines."""
    result = []
    for line in lines:
        words, current = line.split(" "), ""
        for word in words:
            if current and len(current) + len(word) >= width:
                result.append(current)
                current = "+"
            current = f"{current} {word}" if current else word
        result.append(current)
    return result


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
        *code_sources("tail", 5, tail),
        *code_sources("band", 5, band),
        *code_sources("icp", 3, PUMP_CODE),
        "Vprecharge precharge 0 0",
        "Venable loop_enable 0 {vdd}",
        *hold_source(vctrl, release),
        *reference_source(ref_edges),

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
    analysis = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    seconds = float(analysis.group(1)) if analysis else math.nan
    RUN_CPU.append((name, seconds))
    note(f"{name}: CPU {seconds:.0f} s, wall {time.time() - started:.0f} s")
    if "Transient op started" in log:
        raise ngspice.SimulationError(f"{name}: the operating point failed and ngspice fell back to a "
                                      "transient one, which drops the preset")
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

    band, _ = osc.band_search(frequency_at)
    note(f"band {band} from {len(trials)} trials")
    return band, trials[band]


def preset(band, freq_mid, tail, run=None, pair_run=None):
    """vctrl for 8 GHz at BAND by secant steps on preset runs, two at a time for the first pair.

    The first pair brackets the estimate from the search trial and the design Kvco, in short runs
    (PAIR_RUN) that give the frequency only. The secant steps are whole preset runs, and the last
    one must itself fall within FREQUENCY_TOLERANCE. Returns that run and the local slope of the
    tuning line there.
    """
    if run is None:
        run = lambda vctrl: open_loop(band, vctrl, PRESET_RUN, tail)  # noqa: E731
        pair_run = pair_run or (lambda vctrl: open_loop(band, vctrl, PAIR_RUN, tail))
    pair_run = pair_run or run
    guess = float(np.clip(VCTRL_MID + (TARGET - freq_mid) / KVCO_NOMINAL, *VCTRL_RANGE))
    pair = [guess - PRESET_SPREAD / 2, guess + PRESET_SPREAD / 2]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(pair_run, pair))
    for result in runs:
        note(f"band {band}: {result['freq'] / 1e9:.5f} GHz at vctrl {result['vctrl']:.4f} V")
    for _ in range(PRESET_STEPS):
        # whole runs first among equals, since only they can be returned
        nearest = sorted(runs, key=lambda result: (abs(result["freq"] - TARGET), "fb" not in result))
        # a whole run can repeat a short run's vctrl, which gives no slope
        other = [result for result in nearest[1:] if abs(result["vctrl"] - nearest[0]["vctrl"]) >= 1e-4]
        slope = tuning_slope(nearest[0], other[0] if other else nearest[1])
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


def tuning_slope(first, second):
    if abs(first["vctrl"] - second["vctrl"]) < 1e-4:
        raise ngspice.SimulationError("two preset runs at the same vctrl")
    slope = (first["freq"] - second["freq"]) / (first["vctrl"] - second["vctrl"])
    if not slope > 0:
        raise ngspice.SimulationError(f"tuning line does not rise with vctrl ({slope / 1e6:.1f} MHz/V)")
    return slope


# Loop bench, two runs: the settling run and ten reference cycles on transistors

def loop():
    started = time.time()
    tail = osc.trim()["tail_code"]
    if tail is None:
        raise ngspice.SimulationError("no tail code reaches the detector's threshold")
    note(f"tail code {tail} from the trim at band 16, pump code {PUMP_CODE}")
    operating_point(tail)
    band, freq_mid = choose_band(tail)
    run, kvco = preset(band, freq_mid, tail)
    note(f"preset: band {band}, vctrl {run['vctrl']:.4f} V, {run['freq'] / 1e9:.5f} GHz, "
         f"local Kvco {kvco / 1e6:.1f} MHz/V, fb 10-90% rise at the detector input {run['rise'] * 1e12:.1f} ps")
    steady_feedback(run)

    # the two runs are independent, so one's figures are printed even when the other fails
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        cycles = pool.submit(transistor_cycles, band, run, tail)
        settled = pool.submit(settling, run["vctrl"], run["freq"], kvco, run["rise"], tail)
        try:
            result = settled.result()
            figure("phase_error_ps", result["worst"] * 1e12)
            figure("model_error_pct", model_agreement(run, kvco, pump_current(PUMP_CODE), filter_values(), result,
                                                      band, tail))
        except (ngspice.SimulationError, measure.MeasurementError, RuntimeError, ValueError) as exc:
            failures.append(exc)
        try:
            for name, value in cycles.result().items():
                figure(name, value)
        except (ngspice.SimulationError, measure.MeasurementError) as exc:
            failures.append(exc)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    note(f"loop bench: CPU {cpu:.0f} s, wall {time.time() - started:.0f} s; transient runs: "
         + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in RUN_CPU))
    if failures:
        raise failures[0]


def settling_deck(vctrl, freq, kvco, rise, tail, nodeset=None, moved=None, stop=SETTLE_TIME, delay=0.0):
    """Pump, detector, filter, monitor and references on transistors, with the line as an excess-phase
    integrator on the fitted tuning line and the divider as a clock of the fitted rise time.

    NODESET holds node voltages under this deck's names. With MOVED set, the reference edges from
    that one on come STEP_SIZE early, a phase step for the model comparison. DELAY is the reference
    receiver's, by which every edge at the ref_in pin comes early so that the detector sees it on time.
    """
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * TARGET / NDIV * rise)
    first_fb = 2e-9
    phase0 = NDIV * 0.25 - TARGET * first_fb
    if moved is None:
        reference = [f"Vref ref_src 0 pulse(0 {{vdd}} {first_fb - PRESET_ERROR - 15e-12 - delay:.6e} 30p 30p "
                     f"{0.5 / FREF - 30e-12:.6e} {1 / FREF:.6e})", "Rref ref_src ref_in 50"]
    else:
        edges = [first_fb - PRESET_ERROR + k / FREF for k in range(int(stop * FREF) + 1)]
        edges = [edge for edge in edges if edge < stop]
        edges = [edge - STEP_SIZE if k >= moved else edge for k, edge in enumerate(edges)]
        reference = continued(reference_source([edge - delay for edge in edges]))
    lines = ["* settling run"] + ngspice.header_lines() + [
        "Vdd VDD 0 {vdd}",
        *code_sources("tail", 5, tail),
        *code_sources("icp", 3, PUMP_CODE),
        "Venable loop_enable 0 {vdd}",
        "Vprecharge precharge 0 0",
        *reference,
        *REFERENCES,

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
        f"tran 5p {stop:.4e} 0 {SETTLE_STEP:.3g}",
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


def settling_operating_point(vctrl, freq, kvco, rise, tail):
    """The settling deck's node voltages from an operating point of its own, tried plain and then from the
    whole IP's, for .nodeset in the run. Either start is fragile at some corner (plain needs source
    stepping at tt, the whole IP's fails at slow), and the run must never begin from a transient one."""
    for guess in ({}, settling_nodes(operating_point(tail))):
        deck, _, _ = settling_deck(vctrl, freq, kvco, rise, tail, nodeset=guess, delay=receiver_delay())
        values = node_voltages(deck, "settling_op")
        if values is not None:
            return {node: value for node, value in values.items() if node not in SETTLING_HELD}
    raise ngspice.SimulationError("settling: no operating point, plain or from the whole IP's")


def settling(vctrl, freq, kvco, rise, tail):
    """The settling run with the phase step after it.

    Returns the worst phase error of the last ten reference cycles before the moved edge (seconds),
    their mean, and the run's waveforms with the moved edge's time and the first reference edge's.
    """
    vdd = ngspice.corner()["vdd"]
    first = 2e-9 - PRESET_ERROR
    moved = math.ceil((SETTLE_TIME - first) * FREF)
    stop = first + moved / FREF + STEP_RECORD
    deck, signals, preset = settling_deck(vctrl, freq, kvco, rise, tail, moved=moved, stop=stop,
                                          nodeset=settling_operating_point(vctrl, freq, kvco, rise, tail),
                                          delay=receiver_delay())
    t, v = run_checked(deck, "settling", signals, preset)
    moved_edge = first + moved / FREF - STEP_SIZE
    before = t < moved_edge - 0.5 / FREF
    errors = measure.phase_error(t[before], v["v(ref)"][before], v["v(fb)"][before], vdd / 2)
    note("settling run, feedback minus reference every tenth cycle, ps: "
         + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))
    worst = measure.worst_phase_error(t[before], v["v(ref)"][before], v["v(fb)"][before], vdd / 2, last=10)
    return dict(worst=worst, mean=float(np.mean(errors[-10:])), t=t, ref=v["v(ref)"], fb=v["v(fb)"],
                first=first, moved=moved_edge, stop=stop)


def model_agreement(run, kvco, icp, filter_values, settled, band, tail):
    """The model's response to the settling run's phase step, from this bench's own figures, against
    the settling run's: model_error_pct and both responses."""
    import model_figures
    import fit

    vdd = ngspice.corner()["vdd"]
    r1, c1, c2 = filter_values
    params = fit.local(freq_hz=run["freq"], vctrl=run["vctrl"], kvco_hz_per_v=kvco, icp_a=icp,
                       offset_s=settled["mean"], filter_values=dict(r1_ohm=r1, c1_f=c1, c2_f=c2), vdd=vdd,
                       fb_rise_s=run["rise"])
    note(f"model from this bench: {run['freq'] / 1e9:.5f} GHz at {run['vctrl']:.4f} V, {kvco / 1e6:.1f} MHz/V, "
         f"Icp {icp * 1e6:.1f} uA, R1 {r1:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F, offset "
         f"{settled['mean'] * 1e12:.2f} ps, fb rise {run['rise'] * 1e12:.0f} ps")
    codes = dict(tail=tail, band=band, icp=PUMP_CODE)

    # the model's reference rises at whole cycles from zero, the run's from its first edge
    model = model_figures.held_step(params, codes, PRESET_ERROR, settled["moved"] - settled["first"], -STEP_SIZE,
                                    settled["stop"] - settled["first"], start_vctrl=run["vctrl"],
                                    folder=ngspice.workdir("model"))
    transistor = model_figures.transistor_response(settled["t"], settled["ref"], settled["fb"], vdd / 2,
                                                   settled["moved"])
    error = model_figures.step_error_pct(model, transistor, STEP_SIZE)
    shown = (-1, 0, 1, 2, 5, 10, 20, 40, 80, 120)
    note("phase step response, fb minus reference in ps, model / transistors, at cycles "
         + ", ".join(f"{k}: {value_at(model, k):.1f} / {value_at(transistor, k):.1f}" for k in shown))
    return error


def value_at(response, cycle):
    """A response's error at reference cycle CYCLE from the step, in ps."""
    times, errors = response
    index = int(np.argmin(np.abs(np.asarray(times) - cycle / FREF)))
    return float(errors[index]) * 1e12


def reference_plan(fb, settled=SETTLED, period=1 / FREF, early=PRESET_ERROR):
    """Reference edges for the ten-cycle run from the preset run's feedback edges.

    The reference follows the preset feedback edges up to the first one after SETTLED (the anchor),
    then runs on a 250 MHz grid. The bench releases vctrl half a cycle after the anchor, the loop
    runs LOCK_CYCLES in lock, the next edge comes EARLY, and ELEVEN more follow so that the last ten
    reference cycles leave the early edge out.
    """
    fb = np.asarray(fb, dtype=float)
    after = fb[fb >= settled]
    if after.size == 0:
        raise ngspice.SimulationError(f"no feedback edge after {settled * 1e9:g} ns in the preset run")
    anchor = after[0]
    edges = list(fb[fb <= anchor]) + [anchor + k * period for k in range(1, LOCK_CYCLES + CORRECTION_CYCLES + 3)]
    kick = len(edges) - CORRECTION_CYCLES - 2
    edges[kick] -= early
    # the trace runs past the last edge by more than half a cycle, or the phase error drops that edge
    return dict(edges=edges, anchor=anchor, kick=kick, release=anchor + period / 2,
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


def transistor_cycles(band, preset_run, tail):
    """Ten reference cycles of the whole IP on transistors, started in lock with one early reference edge."""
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

    # in lock from the release to the early edge
    kick = plan["kick"]
    locked = errors[kick - LOCK_CYCLES - 1:kick]
    per_cycle = drift(locked)
    note(f"before the early edge: errors {' '.join(f'{e * 1e12:.2f}' for e in locked)} ps, "
         f"drift {per_cycle * 1e12:.3f} ps a cycle")
    release_index = int(np.searchsorted(t, plan["release"]))
    note(f"vctrl at release {v['v(vctrl)'][release_index]:.4f} V, preset {preset_run['vctrl']:.4f} V")
    if np.max(np.abs(locked)) > START_ERROR or abs(per_cycle) > DRIFT_LIMIT:
        raise ngspice.SimulationError(
            f"cycles: not in lock before the early edge (largest error {np.max(np.abs(locked)) * 1e12:.1f} ps, "
            f"drift {per_cycle * 1e12:.2f} ps a cycle)")

    # correction of the early edge, from the filter's charge
    t0 = errors[kick]
    note(f"early edge: error t0 = {t0 * 1e12:.1f} ps")
    begin = ref_rises[kick] - period / 4
    window = (begin, begin + CORRECTION_CYCLES * period)
    baseline = (ref_rises[kick - LOCK_CYCLES] - period / 4, begin)
    _, c1, c2 = filter_values()
    icp = pump_current(PUMP_CODE)
    n1 = v["v(xtop.xfilter.n1)"]
    for name, span in (("before the early edge", baseline), ("over the window", window)):
        charge = c1 * np.interp(span, t, n1) + c2 * np.interp(span, t, v["v(vctrl)"])
        note(f"filter charge {name}: {(charge[1] - charge[0]) * 1e15:.2f} fC in "
             f"{(span[1] - span[0]) * 1e9:.1f} ns, Icp t0 {icp * t0 * 1e15:.2f} fC")
    ratio = correction(t, n1, v["v(vctrl)"], c1, c2, icp, t0, window)
    # Once the bench lets go of vctrl, the loop drifts toward its own static error and takes charge
    # every cycle, early edge or not. The ratio less that rate is printed to tell the two apart.
    note(f"correction ratio less the charge rate before the early edge: "
         f"{correction(t, n1, v['v(vctrl)'], c1, c2, icp, t0, window, baseline=baseline):.3f}")

    ring = v["v(xtop.p8)"] - v["v(xtop.n8)"]
    last = ref_rises[-CORRECTION_CYCLES - 1]
    lanes = {f"lane{k}": v[f"v(lane{k}_p)"] - v[f"v(lane{k}_n)"] for k in range(4)}
    late = t >= last
    return {
        "correction_ratio": ratio,
        "cycles_per_ref": measure.cycles_per_ref(t, ring, ref, 0.0, vdd / 2, last=CORRECTION_CYCLES),
        "skew_ps": measure.skew(t, lanes, 0.0, start=last)[0] * 1e12,
        "power_mw": -np.trapezoid(v["i(Vdd)"][late], t[late]) / (t[-1] - last) * vdd * 1e3,
    }


def correction(t, n1, vctrl, c1, c2, icp, t0, window, baseline=None):
    """Charge that the pump put on the filter over WINDOW, from its state, over ICP x T0.

    With BASELINE, a span before the early edge, the filter's charge rate over that span is taken
    off the window's charge, which leaves out the loop's own drift (leakage and the pulses of its
    static error) for a diagnosis.
    """
    t = np.asarray(t, dtype=float)
    spans = [window] + ([baseline] if baseline is not None else [])
    for begin, end in spans:
        if not t[0] <= begin < end <= t[-1]:
            raise measure.MeasurementError(f"span ({begin:g}, {end:g}) s is not inside the trace")
    if baseline is not None and baseline[1] > window[0]:
        raise measure.MeasurementError("the baseline must end before the window")
    if not (icp > 0 and t0 != 0 and c1 > 0 and c2 > 0):
        raise measure.MeasurementError("need positive Icp, C1 and C2 and a non-zero error")

    def charge(span):
        return float(np.diff(c1 * np.interp(span, t, n1) + c2 * np.interp(span, t, vctrl))[0])

    moved = charge(window)
    if baseline is not None:
        moved -= charge(baseline) * (window[1] - window[0]) / (baseline[1] - baseline[0])
    return moved / (icp * t0)


_block_figures = {}
_block_figures_lock = threading.Lock()


def once(function):
    """Run FUNCTION once a process for each argument list. Both of the loop bench's runs need the pump
    current and the filter values, and two runs of one deck at once would share a folder."""
    def wrapper(*args):
        with _block_figures_lock:
            key = (function.__name__, args)
            if key not in _block_figures:
                _block_figures[key] = function(*args)
            return _block_figures[key]
    wrapper.__name__ = function.__name__
    wrapper.__doc__ = function.__doc__
    return wrapper


@once
def receiver_delay():
    """The reference receiver's delay from the ref_in pin's edge to the detector's ref pin at the corner,
    from the held bench's short run of the detector's inputs. Reference edges are placed this much
    early so that they reach the detector where the bench means them to."""
    delay = pump.input_delays(ngspice.workdir("receiver"))["reference"]
    note(f"reference receiver delay {delay * 1e12:.1f} ps")
    return delay


@once
def filter_values():
    """R1, C1 and C2 of the loop filter at the corner, from its admittance at 10 kHz, 100 MHz and 2 GHz."""
    control = []
    for name, freq in (("ylow", 1e4), ("ymid", 1e8), ("yhigh", 2e9)):
        control += [f"ac lin 1 {freq:g} {freq:g}", f"let {name}_im = imag(-i(Vprobe)) / (2 * pi * {freq:g})",
                    f"let {name}_re = real(-i(Vprobe))", f"print {name}_im {name}_re"]
    deck = "\n".join(["* loop filter admittance"] + ngspice.header_lines() + [
        "Xfilter node 0 loop_filter",
        "Vprobe node 0 dc 0.6 ac 1",
        ".control",
        "set num_threads=1",
        *control,
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice.run(deck, "filter", ngspice.workdir("filter"))
    values = ngspice.measures(log, ["ylow_im", "ymid_re", "yhigh_im"])
    c2 = values["yhigh_im"]
    return 1 / values["ymid_re"], values["ylow_im"] - c2, c2


@once
def pump_current(code):
    """Mean of the pump's up and down currents into vctrl held at 0.6 V."""
    import pump

    currents = []
    for up, down in ((1, 0), (0, 1)):
        deck = "\n".join(["* pump current"] + ngspice.header_lines() + [
            "Vdd VDD 0 {vdd}",
            *code_sources("icp", 3, code),
            *pump.references(),
            f"Vup up 0 {{{'vdd' if up else 0}}}",
            f"Vupb upb 0 {{{0 if up else 'vdd'}}}",
            f"Vdn dn 0 {{{'vdd' if down else 0}}}",
            f"Vdnb dnb 0 {{{0 if down else 'vdd'}}}",
            "Venable enable 0 {vdd}",
            "Xpump up upb dn dnb vctrl icp2 icp1 icp0 icp_ref enable VDD 0 charge_pump",
            "Vvctrl vctrl 0 0.6",
            ".control",
            "set num_threads=1",
            "op",
            "let ipump = i(Vvctrl)",
            "print ipump",
            "quit",
            ".endc",
            ".end",
        ]) + "\n"
        log = ngspice.run(deck, f"pump_{'up' if up else 'down'}", ngspice.workdir("pump"))
        currents.append(abs(ngspice.measures(log, ["ipump"])["ipump"]))
    return sum(currents) / 2


# Blocks bench

def blocks():
    import model_figures
    import spur

    started = time.time()

    # trim at band 16 on the amplitude detector, upward from code 0
    first = osc.first_trial_peak()
    figure("peak_code16_v", first["peak_device_v"])
    trimmed = osc.trim()
    note(f"trim: codes {trimmed['codes_tried']}, detector {trimmed['detector']}, "
         f"centre {trimmed['amp_centre_mv']:.0f} mV, search peak {trimmed['peak_device_v_search']:.3f} V")
    figure("peak_trim_v", trimmed["peak_device_v_search"])
    if trimmed["tail_code"] is None:
        figure("amp_mid_mv", trimmed["amp_mid_mv"])
        raise ngspice.SimulationError("no tail code reaches the detector's threshold")
    code = trimmed["tail_code"]
    figure("tail_code", code)
    figure("amp_mid_mv", trimmed["amp_mid_mv"])
    figure("tap_ratio", trimmed["tap_ratio"])
    note(f"trim: {time.time() - started:.0f} s")

    # tuning, start margin and the second mode
    tuning = osc.tuning(tail_code=code)
    figure("fmin_ghz", tuning["fmin_ghz"])
    figure("fmax_ghz", tuning["fmax_ghz"])
    figure("overlap_pct", tuning["overlap_pct"])
    kvco = tuning["kvco_mhz_per_v"] * 1e6
    figure("kvco_mhz_per_v", kvco / 1e6)
    for row in tuning["table"]:
        note(f"band {row['band']:2d}: {row['f_low_ghz']:.4f} to {row['f_high_ghz']:.4f} GHz")
    margin = osc.start_margin(tail_code=code)
    figure("start_gain", margin["start_gain"])
    figure("start_fraction", margin["start_fraction"])
    note(f"start margin at tail code {margin['margin_code']}, {margin['tail_ma']:.3f} mA")
    modes = osc.mode2_start()
    figure("mode2_wins", modes["mode2_wins"])
    figure("mode2_ratio", min(value for key, value in modes.items() if key.endswith("_fundamental_over_mode2")))
    note(f"tuning, margin and modes: {time.time() - started:.0f} s")

    # detector, pump and filter at the controller's pump code, then the model's rows from this run's figures
    spur_run = spur.spur(kvco, code=PUMP_CODE)
    figure("spur_dbc", spur_run["spur_dbc"])
    model_figures.blocks_rows(model_figures.measure_blocks(
        trimmed=trimmed, tuning=tuning, offset_s=spur_run["offset_ps"] * 1e-12))
    note(f"blocks: {time.time() - started:.0f} s")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "loop"):
        raise SystemExit("usage: boomspine.py blocks|loop")
    try:
        {"blocks": blocks, "loop": loop}[sys.argv[1]]()
    except (ngspice.SimulationError, measure.MeasurementError) as exc:
        raise SystemExit(f"{sys.argv[1]}: {exc}")


if __name__ == "__main__":
    main()
