"""Behavioural loop deck: Verilog-A oscillator, analog detector and pump, controller through d_cosim.

The oscillator holds the divided phase ahead of the reference (model/oscillator.va), so a run can
step at tens of picoseconds. The detector, pump, filter, comparators and track integrator are
behavioural sources at the levels and currents of their transistor cells, and the controller is the
compiled RTL running in Icarus.

The parameter set and the scenario hooks are described in model/README.md.
"""

import math
import pathlib
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
OSCILLATOR = BUILD / "oscillator.osdi"
CONTROLLER = BUILD / "controller.vvp"

BANDS = 32
LOGIC_OUTPUTS = (["tail%d" % k for k in range(5)] + ["band%d" % k for k in range(5)]
                 + ["icp%d" % k for k in range(3)]
                 + ["precharge", "loop_enable", "track_up", "track_dn", "track_preset", "lock", "fault", "amp_low"]
                 + ["rdata%d" % k for k in range(8)])
LOGIC_INPUTS = ["ref", "clk", "rst_n", "fb", "low", "track_low", "mid", "track_high", "high",
                "end_low", "end_high", "amp_ok", "bg_ok", "we"] + ["addr%d" % k for k in range(4)] \
               + ["wdata%d" % k for k in range(8)]

# Detector edges: the Poisson kernel with this radius is about 100 ps wide at half height, and a
# count beyond one is forgotten within about 50 ps.
EDGE_R = 0.92
FORGET_RATE = 2e10
SETTLE_RATE = 1e8

# Soft output range of the pump, and the precharge and preset switches
PUMP_SWING = (0.15, 0.15)
PRECHARGE_R = 1e3
PRESET_R = 10e3
FORCE_R = 1e3
AMPLITUDE_LAG = 10e-9
RESET_RELEASE = 20e-9

# The held track rule's state settles in about 10 ns, far inside the controller's 16 ns clock
TRACK_RULE_RATE = 1e8

# Logic bridges
BRIDGE_DELAY = 20e-12
COMPARATOR_DELAY = 1e-9
# Icarus cannot run backwards: an output event inside a time step that ngspice then cuts back made
# it report a time reversal, so the controller's outputs are delayed beyond the longest step.
COSIM_DELAY = 500e-12
DAC_EDGE = 50e-12

SIGNALS = ["vctrl", "n1", "vtrack", "phase", "count", "refshift", "amp"] + LOGIC_OUTPUTS

# Register address read back by default: the controller's status register
READ_ADDRESS = 7

START_TOLERANCE = 0.05

# reltol 1e-3 with a 200 ps step holds the locked phase error within 0.05 ps of a run at 1e-4 and
# 100 ps (cold start at tt), at a fifth of the time points.
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6"


class ModelError(RuntimeError):
    pass


def _vector(values, name, length):
    values = list(values)
    if len(values) != length or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ModelError(f"parameter {name}: need {length} finite numbers")
    return [float(v) for v in values]


def check(params):
    """Raise ModelError when a key is missing or malformed."""
    required = ["fref_hz", "ndiv", "vdd", "band_hz", "span_hz", "shape", "track", "icp_a", "offset_s",
                "filter", "amplitude", "detector_threshold_v", "monitor_v", "track_ends_v",
                "track_current_a", "track_cap_f", "precharge_v", "track_preset_v", "bg_ok_s", "fb_rise_s"]
    missing = [key for key in required if key not in params]
    if missing:
        raise ModelError("parameter set lacks " + ", ".join(missing))
    _vector(params["band_hz"], "band_hz", BANDS)
    _vector(params["span_hz"], "span_hz", BANDS)
    for key in ("knots_v", "values", "slopes_per_v"):
        _vector(params["shape"][key], "shape." + key, 5)
    for key in ("knots_v", "relative"):
        _vector(params["track"][key], "track." + key, 3)
    amplitude = params["amplitude"]
    codes = _vector(amplitude["tail_codes"], "amplitude.tail_codes", len(amplitude["tail_codes"]))
    _vector(amplitude["centre_v"], "amplitude.centre_v", len(codes))
    if len(codes) < 2 or np.any(np.diff(codes) <= 0):
        raise ModelError("amplitude.tail_codes: need at least two rising codes")
    for key in ("r1_ohm", "c1_f", "c2_f"):
        if not params["filter"].get(key, 0) > 0:
            raise ModelError(f"filter.{key} must be positive")
    for key in ("icp_a", "track_current_a", "track_cap_f", "fb_rise_s", "fref_hz", "ndiv", "vdd"):
        if not params[key] > 0:
            raise ModelError(f"{key} must be positive")
    levels = [params["monitor_v"][k] for k in ("low", "track_low", "mid", "track_high", "high")]
    if sorted(levels) != levels:
        raise ModelError("monitor_v: levels must rise from low to high")


def table_scale(params, scenario):
    """Constant factor on the tuning table from the target and shift hooks."""
    nominal = params["fref_hz"] * params["ndiv"]
    target = scenario.get("target_hz", nominal)
    if not target > 0:
        raise ModelError("target_hz must be positive")
    return (1 + scenario.get("shift", 0.0)) * nominal / target


def _pwl(points, hold=None):
    """ngspice pwl() text from (time, value) points, starting at time zero."""
    points = sorted(points)
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    return "pwl(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in points) + ")"


def _slip_start(params, slip, offset_s):
    """Time of the slip: the first instant after slip["time"] where fb sits at the asked phase.

    In lock the divided clock is the reference shifted by the static offset, so its phase is known
    from the time alone.
    """
    fref = params["fref_hz"]
    fraction = float(slip.get("fb_phase", 0.0)) % 1.0
    begin = float(slip["time"])
    phase_now = (fref * (begin - offset_s)) % 1.0
    return begin + ((fraction - phase_now) % 1.0) / fref


def _oscillator_values(params, sharpness=20):
    """Instance values of boomspine_oscillator from the parameter set."""
    values = [f"f{b}={params['band_hz'][b]:.9e}" for b in range(BANDS)]
    values += [f"span{b}={params['span_hz'][b]:.9e}" for b in range(BANDS)]
    shape = params["shape"]
    for k in range(5):
        values += [f"knot{k}={shape['knots_v'][k]:.6g}", f"shape{k}={shape['values'][k]:.9g}",
                   f"slope{k}={shape['slopes_per_v'][k]:.9g}"]
    track = params["track"]
    for k in range(3):
        values += [f"track_knot{k}={track['knots_v'][k]:.6g}", f"track{k}={track['relative'][k]:.9g}"]
    values += [f"ndiv={params['ndiv']:g}", f"fref={params['fref_hz']:.9e}", f"vdd={params['vdd']:g}",
               f"sharpness={sharpness:.6g}"]
    return values


def detector_lines(params):
    """Tri-state detector on the reference phase (refshift) and the divided phase (phase).

    The detector state is the count of reference edges less feedback edges, each edge a smooth
    step of the phase (the integral of a Poisson-kernel pulse), so it follows the edge spacing
    exactly and no sample instant of the simulator enters it. Node `count` forgets every count
    beyond one either way, as the detector's flip-flops do. An edge that arrives while the state
    is past one leaves a fraction behind in it, so the count also settles to the nearest whole
    number, which a static phase error would otherwise have to balance.
    """
    fref = params["fref_hz"]
    offset = params["offset_s"] * fref
    ripple = f"atan({EDGE_R:g} * sin(2 * pi * %s) / (1 - {EDGE_R:g} * cos(2 * pi * %s))) / pi"
    reference = f"({fref:.9e} * time + v(refshift))"
    feedback = f"({fref:.9e} * time + v(phase) + {offset:.9g})"
    return [
        f"Bstate state 0 V = v(refshift) - v(phase) - {offset:.9g} + {ripple % (reference, reference)}"
        f" - {ripple % (feedback, feedback)} - v(count)",
        "Ccount count 0 1p",
        f"Bcount 0 count I = {1e-12 * FORGET_RATE:.6g} * (max(v(state) - 1, 0) - max(-v(state) - 1, 0))"
        f" - {1e-12 * SETTLE_RATE / (2 * math.pi):.6g} * sin(2 * pi * v(count))",
        "Bup up 0 V = min(max(v(state), 0), 1)",
        "Bdn dn 0 V = min(max(-v(state), 0), 1)",
    ]


def pump_lines(params):
    """Pump from the current at node icp (in uA), soft at its output limits."""
    vdd = params["vdd"]
    return [
        f"Bsource_room source_room 0 V = 0.5 * (1 + tanh(({vdd - PUMP_SWING[1]:g} - v(vctrl)) / 0.03))",
        f"Bsink_room sink_room 0 V = 0.5 * (1 + tanh((v(vctrl) - {PUMP_SWING[0]:g}) / 0.03))",
        "Bpump 0 vctrl I = 1e-6 * v(icp) * (v(up) * v(source_room) - v(dn) * v(sink_room))",
    ]


def detector_deck(params, error_s, cycles=40, vctrl=0.6):
    """Detector and pump alone, fb late by error_s, into vctrl held by a source: mean pump current."""
    fref = params["fref_hz"]
    lines = ["* detector and pump with a fixed edge spacing",
             "Vrefshift refshift 0 0",
             f"Vphase phase 0 {-error_s * fref:.9g}",
             f"Vicp icp 0 {params['icp_a'] * 1e6:.6g}",
             f"Vvctrl vctrl 0 {vctrl:g}",
             *detector_lines(params),
             *pump_lines(params),
             ".ic v(count)=0",
             OPTIONS,
             ".control",
             "set num_threads=1",
             f"tran 1p {cycles / fref:.6e} 0 10p uic",
             f"meas tran pump avg i(Vvctrl) from={10.5 / fref:.6e} to={(cycles - 0.5) / fref:.6e}",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def oscillator_deck(params, vctrl, band, vtrack=0.6, stop=200e-9, oscillator=None):
    """The oscillator alone with held inputs: the divided clock's frequency from its rising edges."""
    oscillator = pathlib.Path(oscillator or OSCILLATOR).resolve()
    if not oscillator.exists():
        raise ModelError(f"{oscillator} is missing: run make model")
    fref, vdd = params["fref_hz"], params["vdd"]
    lines = ["* oscillator with held inputs",
             f"Vvctrl vctrl 0 {vctrl:g}",
             f"Vvtrack vtrack 0 {vtrack:g}",
             "Vdrift drift 0 0",
             *[f"Vband{k} band{k} 0 {1 if band >> k & 1 else 0}" for k in range(5)],
             "Nline vctrl vtrack band0 band1 band2 band3 band4 drift phase fb line",
             ".model line boomspine_oscillator " + " ".join(_oscillator_values(params)),
             "Rload fb 0 1meg",
             ".ic v(phase)=0",
             ".control",
             f"pre_osdi {oscillator}",
             "set num_threads=1",
             f"tran 10p {stop:.6g} 0 20p uic",
             f"meas tran first when v(fb)={vdd / 2:g} rise=2",
             f"meas tran last when v(fb)={vdd / 2:g} rise={int(stop * fref * 0.9)}",
             f"let divided = {int(stop * fref * 0.9) - 2} / (last - first)",
             "print divided",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def start_values(params, scenario):
    """Node values at time zero: a cold start from zero, or the preset levels when codes are held."""
    start = dict(vctrl=0.0, vtrack=0.0, phase=0.37)
    if scenario.get("codes"):
        start.update(vctrl=params["precharge_v"], vtrack=params["track_preset_v"])
    start.update(scenario.get("start", {}))
    return start


def held_codes(codes, params, track_rule=False):
    """The controller's outputs in lock, held in its place: the given band, tail and pump codes, loop
    enabled, precharge off, lock high. Without the track rule vtrack is held at its preset; with it,
    track_up and track_dn follow the controller's rule in lock (track_dn set when vctrl rises past
    0.7 V and track_up when it falls below 0.5 V, each cleared when vctrl crosses mid, never past an
    end of vtrack)."""
    levels = {f"{name}{k}": codes[name] >> k & 1 for name, width in (("tail", 5), ("band", 5), ("icp", 3))
              for k in range(width)}
    levels.update(precharge=0, loop_enable=1, lock=1, fault=0, amp_low=0, track_preset=0 if track_rule else 1)
    levels.update({f"rdata{k}": 0 for k in range(8)})
    if not track_rule:
        levels.update(track_up=0, track_dn=0)
    lines = [f"V{name} {name} 0 {level}" for name, level in levels.items()]
    if track_rule:
        rate = 1e-12 * TRACK_RULE_RATE
        lines += [
            "Ctrack_up_state track_up_state 0 1p",
            "Ctrack_dn_state track_dn_state 0 1p",
            f"Btrack_dn_state 0 track_dn_state I = {rate:.6g} * (u(v(track_high_a) - 0.5) * (1 - v(track_dn_state))"
            f" - u(0.5 - v(mid_a)) * v(track_dn_state))",
            f"Btrack_up_state 0 track_up_state I = {rate:.6g} * (u(0.5 - v(track_low_a)) * (1 - v(track_up_state))"
            f" - u(v(mid_a) - 0.5) * v(track_up_state))",
            "Btrack_up track_up 0 V = v(track_up_state) * (1 - v(end_high_a))",
            "Btrack_dn track_dn 0 V = v(track_dn_state) * (1 - v(end_low_a))",
        ]
    return lines


def deck(params, scenario=None, stop=20e-6, step=200e-12, output_step=1e-9, controller=None, oscillator=None):
    """The model deck as text."""
    check(params)
    scenario = dict(scenario or {})
    unknown = set(scenario) - {"target_hz", "shift", "drift", "amp_low_from", "slip", "vtrack_force",
                               "ref_step", "start", "codes", "track_rule", "addr", "stop_after_lock"}
    if unknown:
        raise ModelError("unknown scenario hooks: " + ", ".join(sorted(unknown)))
    controller = pathlib.Path(controller or CONTROLLER).resolve()
    oscillator = pathlib.Path(oscillator or OSCILLATOR).resolve()
    codes = scenario.get("codes")
    after_lock = scenario.get("stop_after_lock")
    if after_lock is not None and (codes or not float(after_lock) >= 2 * output_step):
        raise ModelError("stop_after_lock needs the controller's own lock and at least two output steps")
    for path in (oscillator,) if codes else (controller, oscillator):
        if not path.exists():
            raise ModelError(f"{path} is missing: run make model")

    # ngspice lowercases sim_args, and Icarus then waits for a file that is not there without a word
    if not codes and str(controller) != str(controller).lower():
        raise ModelError(f"{controller}: d_cosim would read the path lowercased; build the model in a folder "
                         "whose path has no capital letters")

    vdd, fref = params["vdd"], params["fref_hz"]
    levels = params["monitor_v"]
    flt = params["filter"]
    start = start_values(params, scenario)

    # Edge sharpness of the tanh clocks from the 10 to 90% rise time
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * fref * params["fb_rise_s"])

    model = _oscillator_values(params, sharpness)

    lines = [
        "* Boomspine behavioural loop",
        "",
        "* reference phase in cycles beyond fref * time",
    ]
    step_hook = scenario.get("ref_step")
    if step_hook:
        # move the reference in the middle of a cycle, well away from its edges
        at = (math.floor(float(step_hook["time"]) * fref) + 0.5) / fref
        shift = -float(step_hook["seconds"]) * fref
        points = [(0, 0), (at, 0), (at + 20e-12, shift)]
        if step_hook.get("cycles"):
            back = at + int(step_hook["cycles"]) / fref
            points += [(back, shift), (back + 20e-12, 0)]
        lines.append(f"Vrefshift refshift 0 {_pwl(points)}")
    else:
        lines.append("Vrefshift refshift 0 0")

    drift = [(0.0, 0.0)] + [(float(t), float(v)) for t, v in scenario.get("drift", [])]
    scale = table_scale(params, scenario)
    lines += [
        "",
        "* oscillator: tuning table, track varactor and drift, divided by ndiv",
        f"Vdrift drift 0 {_pwl([(t, scale * (1 + v) - 1) for t, v in drift])}",
        "Nline vctrl vtrack band0 band1 band2 band3 band4 drift phase fb_src line",
        ".model line boomspine_oscillator " + " ".join(model),
        "Rfb fb_src fb 50",
        "Cfb fb 0 3f",
    ]
    slip = scenario.get("slip")
    if slip:
        cycles = int(slip.get("cycles", -1))
        if cycles not in (-1, 1):
            raise ModelError("slip.cycles must be -1 or 1")
        at = _slip_start(params, slip, params["offset_s"])
        # one divided cycle at twice or at no speed, so fb gains or loses exactly one edge without a glitch
        current = 1e-9 * fref * cycles
        lines.append(f"Islip 0 phase pulse(0 {current:.6g} {at:.9e} 10p 10p {1 / fref - 10e-12:.6e} 1)")

    lines += [
        "",
        "* clocks for the controller: reference, ref/4 and the divided clock",
        f"Bref ref 0 V = {vdd / 2:g} * (1 + tanh({sharpness:.6g} * sin(2 * pi * ({fref:.9e} * time + v(refshift)))))",
        f"Bclk clk 0 V = {vdd / 2:g} * (1 + tanh({sharpness:.6g} * sin(2 * pi * ({fref:.9e} * time + v(refshift)) / 4)))",
        "",
        *detector_lines(params),
        "",
        "* pump: code-3 current scaled 0.7 to 1.4 by the code, gated by enable",
        f"Bicp icp 0 V = {params['icp_a'] * 1e6:.6g} * (0.7 + 0.1 * (v(icp0) + 2 * v(icp1) + 4 * v(icp2))) * v(loop_enable)",
        *pump_lines(params),
        "",
        "* filter, with the measured values of the loop_filter cell",
        f"R1 vctrl n1 {flt['r1_ohm']:.6g}",
        f"C1 n1 0 {flt['c1_f']:.6g}",
        f"C2 vctrl 0 {flt['c2_f']:.6g}",
        f"Bprecharge 0 vctrl I = v(precharge) * ({params['precharge_v']:g} - v(vctrl)) / {PRECHARGE_R:g}",
        "",
        "* track integrator: current into the hold capacitor, preset, and the force hook",
        f"Ctrack vtrack 0 {params['track_cap_f']:.6g}",
        f"Btrack 0 vtrack I = {params['track_current_a']:.6e} * (v(track_up) - v(track_dn)) * (1 - v(track_preset))"
        f" * 0.5 * (1 + tanh(({vdd - 0.1:g} - v(vtrack)) / 0.02)) * 0.5 * (1 + tanh((v(vtrack) - 0.1) / 0.02))"
        f" + v(track_preset) * ({params['track_preset_v']:g} - v(vtrack)) / {PRESET_R:g}",
    ]
    force = scenario.get("vtrack_force")
    if force:
        lines += [f"Vforce force 0 {_pwl([(0, 0), (float(force['time']), 0), (float(force['time']) + 1e-9, 1)])}",
                  f"Bforce 0 vtrack I = v(force) * ({float(force['level_v']):g} - v(vtrack)) / {FORCE_R:g}"]

    amplitude = params["amplitude"]
    table = ", ".join(f"{c:g}, {a:.6g}" for c, a in zip(amplitude["tail_codes"], amplitude["centre_v"]))
    amp_low = scenario.get("amp_low_from")
    gate = "(1 - v(amp_force))" if amp_low is not None else "1"
    lines += [
        "",
        "* centre amplitude from the tail code and band, settled through the detector's lag",
        f"Bamp_raw amp_raw 0 V = pwl(v(tail0) + 2 * v(tail1) + 4 * v(tail2) + 8 * v(tail3) + 16 * v(tail4), {table})"
        f" * (1 + {amplitude['band_slope']:.6g} * (v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3) + 16 * v(band4) - 16))"
        f" * {gate}",
        "Ramp amp_raw amp 1k",
        f"Camp amp 0 {AMPLITUDE_LAG / 1e3:.6g}",
    ]
    if amp_low is not None:
        lines.append(f"Vamp_force amp_force 0 {_pwl([(0, 0), (float(amp_low), 0), (float(amp_low) + 1e-9, 1)])}")

    # comparators as smooth levels, read by adc bridges at half scale
    comparators = {
        "low": f"(v(vctrl) - {levels['low']:g})", "track_low": f"(v(vctrl) - {levels['track_low']:g})",
        "mid": f"(v(vctrl) - {levels['mid']:g})", "track_high": f"(v(vctrl) - {levels['track_high']:g})",
        "high": f"(v(vctrl) - {levels['high']:g})",
        "end_low": f"({params['track_ends_v'][0]:g} - v(vtrack))",
        "end_high": f"(v(vtrack) - {params['track_ends_v'][1]:g})",
        "amp_ok": f"(v(amp) - {params['detector_threshold_v']:g})",
    }
    lines += ["", "* comparators"]
    lines += [f"Bcmp_{name} {name}_a 0 V = 0.5 * (1 + tanh({expression} / 1m))"
              for name, expression in comparators.items()]
    digital_in = {"ref": "ref_d", "clk": "clk_d", "fb": "fb_d"}
    digital_in.update({name: f"{name}_d" for name in ("rst_n", "low", "track_low", "mid", "track_high", "high",
                                                       "end_low", "end_high", "amp_ok", "bg_ok")})
    address = int(scenario.get("addr", READ_ADDRESS))
    if not 0 <= address < 16:
        raise ModelError("addr must be a 4-bit register address")
    digital_in.update({f"addr{k}": "one_d" for k in range(4) if address >> k & 1})
    inputs = [digital_in.get(name, "zero_d") for name in LOGIC_INPUTS]
    outputs = [f"{name}_d" for name in LOGIC_OUTPUTS]
    if codes:
        lines += ["", "* codes held as the controller leaves them in lock, with the loop closed"]
        lines += held_codes(codes, params, scenario.get("track_rule", False))
    else:
        lines += [
            f"Vrst rst_n_a 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-9:.3e} 1)",
            f"Vbg bg_ok_a 0 pwl(0 0 {params['bg_ok_s']:.4e} 0 {params['bg_ok_s'] + 1e-9:.4e} 1)",
            "* controller through Icarus, with every bridge delay set",
            "Aclocks [ref clk fb] [ref_d clk_d fb_d] clock_bridge",
            f".model clock_bridge adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={BRIDGE_DELAY:.3g} "
            f"fall_delay={BRIDGE_DELAY:.3g})",
            "Alevels [rst_n_a low_a track_low_a mid_a track_high_a high_a end_low_a end_high_a amp_ok_a bg_ok_a]"
            " [rst_n_d low_d track_low_d mid_d track_high_d high_d end_low_d end_high_d amp_ok_d bg_ok_d] level_bridge",
            f".model level_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={COMPARATOR_DELAY:.3g} "
            f"fall_delay={COMPARATOR_DELAY:.3g})",
            "Azero zero_d logic_zero",
            ".model logic_zero d_pulldown",
            "Aone one_d logic_one",
            ".model logic_one d_pullup",
        ]
        # d_cosim hands the first node of a port list to the vector's top bit, so both lists run from the top
        lines += [
            f"Acontroller [{' '.join(reversed(inputs))}] [{' '.join(reversed(outputs))}] controller",
            f'.model controller d_cosim simulation="ivlng" sim_args=["{controller}"] delay={COSIM_DELAY:.3g}',
            f"Aoutputs [{' '.join(outputs)}] [{' '.join(o[:-2] for o in outputs)}] logic_dac",
            f".model logic_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={DAC_EDGE:.3g} t_fall={DAC_EDGE:.3g})",
        ]
        if after_lock is not None:
            lines += [
                "* lock, late by the time the run goes on after it",
                "Alock_late lock_d lock_late_d lock_late",
                f".model lock_late d_buffer(rise_delay={float(after_lock):.4g} fall_delay=1e-12)",
                "Alock_stop [lock_late_d] [lock_stop] logic_dac",
            ]

    saved = " ".join(f"v({name})" for name in SIGNALS)
    lines += [
        "",
        f".ic v(vctrl)={start['vctrl']:g} v(n1)={start.get('n1', start['vctrl']):g} v(vtrack)={start['vtrack']:g} "
        f"v(phase)={start['phase']:g} v(count)={start.get('count', 0):g} v(amp)=0",
        OPTIONS + " interp",
        f".save {saved}" + (" v(lock_stop)" if after_lock is not None else ""),
        ".control",
        f"pre_osdi {oscillator}",
        "set num_threads=1",
        *(["stop when v(lock_stop) > 0.5"] if after_lock is not None else []),
        f"tran {output_step:.4g} {stop:.6g} 0 {step:.4g} uic",
        "rusage totiter traniter tranpoints trantime",
        f"wrdata wave.dat {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(params, scenario=None, folder=None, name="model", stop=20e-6, step=200e-12, output_step=1e-9,
        controller=None, oscillator=None, timeout=None):
    """Run the model; return a dict of waveforms (t, vctrl, vtrack, codes, logic outputs, phase_error_s)."""
    import ngspice

    text = deck(params, scenario, stop=stop, step=step, output_step=output_step, controller=controller,
                oscillator=oscillator)
    folder = pathlib.Path(folder or ngspice.workdir("model"))
    started = clock.time()
    ngspice.run(text, name, folder, timeout=timeout)
    elapsed = clock.time() - started
    t, v = ngspice.read_table(ngspice.rundir(folder, name) / "wave.dat", SIGNALS)
    result = dict(t=t, seconds=elapsed, **v)
    for name_, width in (("tail", 5), ("band", 5), ("icp", 3), ("rdata", 8)):
        result[name_] = sum(np.round(v[f"{name_}{k}"]).astype(int) << k for k in range(width))
    # fb minus reference: whole cycles kept for slip counts, and wrapped into one cycle
    result["cycles_behind"] = v["refshift"] - v["phase"]
    result["phase_error_s"] = wrapped_error(result["cycles_behind"], params["fref_hz"])
    check_start(result, params, scenario or {})
    return result


def wrapped_error(cycles_behind, fref):
    """fb minus reference in seconds, from the cycles fb lags, wrapped into half a cycle either way."""
    return (np.mod(np.asarray(cycles_behind, dtype=float) + 0.5, 1.0) - 0.5) / fref


def check_start(result, params, scenario):
    """The run must start from the asked state: ngspice drops .ic without a word when it cannot hold it.

    The first stored row is one output step in, so only the slow nodes are checked, within what they
    can move in that time. In a cold start vctrl is precharged within that step, so it is left out.
    """
    start = start_values(params, scenario)
    for name in ("vctrl", "vtrack", "phase") if scenario.get("codes") else ("vtrack", "phase"):
        value = start[name]
        if abs(result[name][0] - value) > START_TOLERANCE:
            raise ModelError(f"run started with {name} = {result[name][0]:.4g}, asked {value:g}")


def lock_time(result):
    """Time at which lock is first asserted, in seconds; fails when it never is."""
    high = np.flatnonzero(result["lock"] > 0.5)
    if high.size == 0:
        raise ModelError("lock never asserted")
    return float(result["t"][high[0]])
