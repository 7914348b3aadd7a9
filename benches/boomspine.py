#!/usr/bin/env python3
"""Boomspine benches on transistors: `blocks` and `loop` at the run's corner."""

import math
import sys
import time

import numpy as np

import measure
import ngspice
import osc

FREF = 250e6
NDIV = 32
TARGET = FREF * NDIV
TAIL_CODE = 16
KVCO_NOMINAL = 120e6
PUMP_CODE = 3
PRESET_ERROR = 60e-12
STEP = 2.5e-12
SHORT_RUN = 5e-9
PRESET_RUN = 16e-9
ANCHOR = 12e-9
OPEN_LOOP_LIMIT = 600
SECANT_STEPS = 5
SETTLE_TIME = 600e-9
VCTRL_MID = 0.6
LANE_LOAD = 30e-15
LANE_WIRE = 20e-15

SPICE = ["spice/swo.spice", "spice/feedback_divider.spice", "spice/boomspine.spice"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# Bandgap and bias with the outputs that go elsewhere loaded like the receiving cells' diodes
REFERENCES = [
    "Xbandgap iref bg_ok VDD 0 bandgap",
    "Xbias iref tail4 tail3 tail2 tail1 tail0 i7 i6 i5 i4 i3 i2 i1 i0 icp_ref b3 b2 b1 b0 idiv VDD 0 bias",
    *[f"R{name} {name} 0 5k" for name in ("i7", "i6", "i5", "i4", "i3", "i2", "i1", "i0", "b3", "b2", "b1", "b0", "idiv")],
]

def icp_code(kvco):
    """Pump code whose nominal current brings Icp x Kvco nearest the design's 260 uA x 120 MHz/V."""
    if not kvco > 0:
        raise ValueError(f"Kvco must be positive, got {kvco}")
    return min(range(8), key=lambda code: abs((0.7 + 0.1 * code) * kvco - KVCO_NOMINAL))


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


def top_deck(title, band, vctrl, tstop, tail, icp=3, ref_edges=(), pump_on=False, save=()):
    """The whole IP on transistors with preset codes, vctrl and line amplitude."""
    vdd = ngspice.corner()["vdd"]
    lines = [f"* {title}"] + ngspice.header_lines() + [ngspice.include(path) for path in SPICE]
    lines += [
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        *code_sources("tail", 5, tail),
        *code_sources("band", 5, band),
        *code_sources("icp", 3, icp),
        "Vprecharge precharge 0 0",
    ]
    # the pump is enabled at the operating point in every run, so that the divider chain starts in the
    # same state, and open-loop runs turn it off 20 ps later
    if pump_on:
        lines.append("Venable loop_enable 0 {vdd}")
    else:
        lines.append("Venable loop_enable 0 pwl(0 {vdd} 20p {vdd} 70p 0)")
    lines += reference_source(ref_edges)
    lines.append("Xtop ref_in fb tail4 tail3 tail2 tail1 tail0 band4 band3 band2 band1 band0 icp2 icp1 icp0"
                 " precharge loop_enable lane0_p lane0_n lane1_p lane1_n lane2_p lane2_n lane3_p lane3_n"
                 " vctrl mid low high amp_ok bg_ok VDD VSS boomspine")

    # lane loads, 30 fF input and 100 um of wire a side
    for lane in range(4):
        for side in "pn":
            lines.append(f"Clane{lane}{side} lane{lane}_{side} 0 {LANE_LOAD + LANE_WIRE:.3e}")

    # preset vctrl on both filter nodes, and a kick shaped like the fundamental into the lane taps.
    # Holding the line nodes by .ic instead drives large DC currents through the line inductors.
    lines.append(f".ic v(vctrl)={vctrl:.4f} v(xtop.xfilter.n1)={vctrl:.4f}")
    current = osc.TRIAL_CHARGE / osc.KICK_WIDTH
    for node, weight in osc.kick_weights(1).items():
        lines.append(f"Ikick{node} xtop.n{node} xtop.p{node} pulse(0 {current * weight:.6g} 10p 1p 1p "
                     f"{osc.KICK_WIDTH - 1e-12:.3g} 1)")

    signals = ["ref_in", "fb", "xtop.p8", "xtop.n8", "vctrl", "xtop.xfilter.n1", "xtop.up", "xtop.dn", *save]
    lines += [
        ".options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5",
        ".save " + " ".join(f"v({s})" for s in signals) + " i(Vdd)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {tstop:.4e} 0 {STEP:.3e}",
        "wrdata wave.dat " + " ".join(f"v({s})" for s in signals) + " i(Vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", [f"v({s})" for s in signals] + ["i(Vdd)"]


def run_top(name, timeout=None, **kwargs):
    deck, signals = top_deck(name, **kwargs)
    folder = ngspice.workdir(name)
    started = time.time()
    ngspice.run(deck, name, folder, timeout=timeout)
    note(f"{name}: {time.time() - started:.0f} s")
    return ngspice.read_table(ngspice.rundir(folder, name) / "wave.dat", signals)


def open_loop(band, vctrl, tstop, tail, icp=3):
    """Line frequency and feedback edges with the pump off and vctrl held by its preset charge."""
    # A failed operating point falls back to a transient one that runs for tens of minutes (fast
    # corner), so an open-loop run is stopped after ten minutes, several times its usual length
    t, v = run_top(f"open_b{band}_{vctrl * 1000:.0f}mv", timeout=OPEN_LOOP_LIMIT, band=band, vctrl=vctrl,
                   tstop=tstop, tail=tail, icp=icp)
    line = v["v(xtop.p8)"] - v["v(xtop.n8)"]
    freq = measure.frequency(t, line, 0.0, start=tstop - 3e-9)
    if tstop < PRESET_RUN:
        return freq, None, None, None
    vdd = ngspice.corner()["vdd"]
    fb = measure.crossings(t, v["v(fb)"], vdd / 2, "rise")
    start = {name: v[f"v(xtop.{name})"][0] > vdd / 2 for name in ("up", "dn")}
    return freq, fb, fb_rise_time(t, v["v(fb)"], vdd), start


def fb_rise_time(t, fb, vdd):
    """10 to 90% rise time of the feedback clock's last whole edge."""
    high = measure.crossings(t, fb, 0.9 * vdd, "rise")[-1]
    low = measure.crossings(t, fb, 0.1 * vdd, "rise")
    return high - low[low < high][-1]


def choose_band(tail):
    """Band whose tuning range holds 8 GHz near mid vctrl, from short open-loop runs at 0.6 V."""
    middle = open_loop(16, VCTRL_MID, SHORT_RUN, tail)[0]
    top = open_loop(0, VCTRL_MID, SHORT_RUN, tail)[0]
    step = (top - middle) / 16
    band = int(np.clip(round(16 - (TARGET - middle) / step), 0, 31))
    freq = middle if band == 16 else open_loop(band, VCTRL_MID, SHORT_RUN, tail)[0]
    note(f"band choice: {middle / 1e9:.4f} GHz at band 16, {top / 1e9:.4f} GHz at band 0, "
         f"band {band} gives {freq / 1e9:.4f} GHz at {VCTRL_MID} V")
    return band, freq


def preset(band, freq_mid, tail):
    """vctrl for 8 GHz at this band by secant steps on open-loop runs, the pump code for the Kvco found,
    and the feedback edges at that vctrl from a run with that code, so that its start matches the loop's."""
    other = 0.7 if freq_mid < TARGET else 0.5
    points = [(VCTRL_MID, freq_mid), (other, open_loop(band, other, SHORT_RUN, tail)[0])]
    icp = icp_code(abs(points[1][1] - points[0][1]) / abs(points[1][0] - points[0][0]))
    for _ in range(SECANT_STEPS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0)
        vctrl = v1 + (TARGET - f1) / slope
        if not 0.3 <= vctrl <= 0.9:
            raise ngspice.SimulationError(f"band {band} needs vctrl = {vctrl:.3f} V for {TARGET / 1e9:g} GHz")
        freq, fb, rise, start = open_loop(band, vctrl, PRESET_RUN, tail, icp)
        points.append((vctrl, freq))
        note(f"band {band}: {freq / 1e9:.5f} GHz at vctrl {vctrl:.4f} V, fb rise {rise * 1e12:.0f} ps")
        if abs(vctrl - v1) >= 0.01:
            slope = (freq - f1) / (vctrl - v1)
        if abs(freq - TARGET) < 0.5e6:
            # the pump code follows the local Kvco; the run whose start the loop copies must use it too
            if icp_code(slope) != icp:
                icp = icp_code(slope)
                _, fb, rise, start = open_loop(band, vctrl, PRESET_RUN, tail, icp)
            return vctrl, freq, slope, icp, fb, rise, start
    raise ngspice.SimulationError(f"band {band}: no vctrl within 0.5 MHz of {TARGET / 1e9:g} GHz "
                                  f"after {SECANT_STEPS} steps")


# Loop bench, two runs: the settling run and ten reference cycles on transistors

def loop():
    tail = osc.trim()["tail_code"]
    if tail is None:
        raise ngspice.SimulationError("no tail code reaches the detector's threshold")
    note(f"tail code {tail} from the trim at band 16")
    band, freq_mid = choose_band(tail)
    vctrl, freq, kvco, icp, fb, rise, start = preset(band, freq_mid, tail)
    note(f"preset: band {band}, vctrl {vctrl:.4f} V, {freq / 1e9:.5f} GHz, Kvco {kvco / 1e6:.1f} MHz/V, pump code {icp}")
    settling(vctrl, freq, kvco, icp, rise, tail)
    transistor_cycles(band, vctrl, fb, icp, start, tail)


def settling(vctrl, freq, kvco, icp, rise, tail):
    """Settling run: pump, detector, filter and references on transistors, oscillator and divider fitted
    to the open-loop runs (frequency, gain and the feedback edge's rise time)."""
    vdd = ngspice.corner()["vdd"]
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * freq / NDIV * rise)
    first_fb = 2e-9
    phase0 = NDIV * 0.25 - freq * first_fb
    lines = ["* settling run"] + ngspice.header_lines() + [
        "Vdd VDD 0 {vdd}",
        *code_sources("tail", 5, tail),
        *code_sources("icp", 3, icp),
        "Venable loop_enable 0 {vdd}",
        "Vprecharge precharge 0 0",
        f"Vref ref_src 0 pulse(0 {{vdd}} {first_fb - PRESET_ERROR - 15e-12:.6e} 30p 30p {0.5 / FREF - 30e-12:.6e} {1 / FREF:.6e})",
        "Rref ref_src ref_in 50",
        *REFERENCES,
        "Xpfd ref_in fb up upb dn dnb VDD 0 pfd",
        "Xpump up upb dn dnb vctrl icp2 icp1 icp0 icp_ref loop_enable VDD 0 charge_pump",
        "Xfilter vctrl 0 loop_filter",
        "Xmonitor vctrl precharge mid low high VDD 0 vctrl_monitor",

        # line phase in cycles from the fitted tuning line, divided by 32 with a real edge
        f"Bline 0 phase I = {freq:.6e} + {kvco:.6e} * (v(vctrl) - {vctrl:.5f})",
        "Cphase phase 0 1",
        f"Bdivider fb_src 0 V = {{vdd}} / 2 * (1 + tanh({sharpness:.4f} * sin(2 * pi * (v(phase) / {NDIV} - 0.25))))",
        "Rdivider fb_src fb 50",
        "Cwire fb 0 3f",
        "Cwref ref_in 0 15f",

        f".ic v(phase)={phase0:.6f} v(vctrl)={vctrl:.4f} v(xfilter.n1)={vctrl:.4f}",
        ".options method=trap reltol=1e-3",
        ".save v(ref_in) v(fb) v(vctrl)",
        ".control",
        "set num_threads=1",
        f"tran 5p {SETTLE_TIME:.4e} 0 10p",
        "wrdata wave.dat v(ref_in) v(fb) v(vctrl)",
        "quit",
        ".endc",
        ".end",
    ]
    folder = ngspice.workdir("settling")
    started = time.time()
    ngspice.run("\n".join(lines) + "\n", "settling", folder)
    note(f"settling: {time.time() - started:.0f} s")
    t, v = ngspice.read_table(ngspice.rundir(folder, "settling") / "wave.dat", ["ref_in", "fb", "vctrl"])
    errors = measure.phase_error(t, v["ref_in"], v["fb"], vdd / 2)
    note("settling run, feedback minus reference every tenth cycle, ps: "
         + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))
    figure("phase_error_ps", measure.worst_phase_error(t, v["ref_in"], v["fb"], vdd / 2, last=10) * 1e12)


def transistor_cycles(band, vctrl, fb, icp, start, tail):
    """Ten reference cycles of the whole IP on transistors, started in lock with one early reference edge."""
    vdd = ngspice.corner()["vdd"]
    period = 1 / FREF

    # reference on the preset feedback edges through start-up, then on a 250 MHz grid with one edge
    # early by the preset error; the pump runs from the start, as it does in lock
    anchor = fb[fb > ANCHOR][0]
    edges = [edge for edge in fb if edge <= anchor] + [anchor + k * period for k in range(1, 13)]
    kick = len(edges) - 12
    edges[kick] -= PRESET_ERROR

    # The detector's state at the operating point is that of the preset runs. A down pulse held from
    # there is cleared by one early reference edge; an up pulse held from there cannot be cleared.
    if start["up"]:
        raise ngspice.SimulationError("the detector starts with up asserted at the operating point")
    if start["dn"]:
        edges.insert(0, 20e-12)
    tstop = edges[kick + 10] + 0.5e-9

    save = [f"lane{k}_{s}" for k in range(4) for s in "pn"]
    t, v = run_top("cycles", band=band, vctrl=vctrl, tstop=tstop, tail=tail, icp=icp, ref_edges=edges,
                   pump_on=True, save=save)
    ref, fbv = v["v(ref_in)"], v["v(fb)"]
    ref_rises = measure.crossings(t, ref, vdd / 2, "rise")
    errors = measure.phase_error(t, ref, fbv, vdd / 2)
    note("transistor run, feedback minus reference by cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))

    kicked = int(np.argmin(abs(ref_rises - edges[kick])))
    preset_error = errors[kicked]
    window = (ref_rises[kicked] - 0.2e-9, ref_rises[kicked + 10] - 0.2e-9)
    figure("correction_ratio", correction(t, v, preset_error, window, icp))
    figure("cycles_per_ref", measure.cycles_per_ref(t, v["v(xtop.p8)"] - v["v(xtop.n8)"], ref, 0.0, vdd / 2, last=10))

    start = ref_rises[-11]
    lanes = {f"lane{k}": v[f"v(lane{k}_p)"] - v[f"v(lane{k}_n)"] for k in range(4)}
    figure("skew_ps", measure.skew(t, lanes, 0.0, start=start)[0] * 1e12)
    late = t >= start
    figure("power_mw", -np.trapezoid(v["i(Vdd)"][late], t[late]) / (t[-1] - start) * vdd * 1e3)


def correction(t, v, preset_error, window, icp_code):
    """Pump charge over the window from the filter's state, over Icp times the preset error."""
    _, c1, c2 = filter_values()
    charge = c1 * v["v(xtop.xfilter.n1)"] + c2 * v["v(vctrl)"]
    return measure.correction_ratio(t, np.gradient(charge, t), pump_current(icp_code), preset_error, window)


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
