"""Characterisation of the bandgap, bias and amplitude detector cells."""

import argparse
import os
import re
import sys
import time as clock

import numpy as np

import ngspice

TAIL_UNIT = 0.125e-3 / 32
TAIL_BASE = 0.625e-3 / 32


def header(cells):
    """Corner models plus only the named cells, so a broken netlist elsewhere cannot stop these runs."""
    lines = ngspice.header_lines()
    if "SIGNOFF_HEADER" in os.environ:
        return lines
    return [line for line in lines
            if not line.startswith(".include") or any(line.endswith(f"/{cell}.spice") for cell in cells)]


def deck(title, cells, body):
    return "\n".join([f"* {title}", *header(cells), body, ".end", ""])


def printed(log, name):
    """Every value of NAME from `print` or `meas` lines, in the order printed."""
    values = [float(v) for v in re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?:\s+from=|\s*$)", log, re.M)]
    if not values:
        raise ngspice.SimulationError(f"nothing printed for {name}")
    return values


def overrides(temp=None, vdd=None):
    """Control lines that move the run off its corner's temperature or supply (crossing runs)."""
    lines = []
    if vdd is not None:
        lines += [f"alterparam vdd={vdd}", "reset"]
    if temp is not None:
        lines.append(f"set temp={temp}")
    return lines


# Receivers

def receivers():
    """NMOS diodes like the receiving cells' inputs, each behind a zero-volt ammeter."""
    lines = []
    for k in range(8):
        lines.append(f"Vt{k} itail{k} rt{k} 0")
        lines.append(f"XLt{k} rt{k} rt{k} 0 0 sg13_lv_nmos w=4u l=0.5u ng=2")
    for k in range(4):
        lines.append(f"Vb{k} ibuf{k} rb{k} 0")
        lines.append(f"XLb{k} rb{k} rb{k} 0 0 sg13_lv_nmos w=10u l=0.13u ng=2")
    lines.append("Vd idiv rd 0")
    lines.append("XLd rd rd 0 0 sg13_lv_nmos w=10u l=0.13u ng=2")
    lines.append("Vc icp rc 0")
    lines.append("XLc rc rc 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=10")
    # the vctrl monitor's copy of the iref diode and its wire, on the bandgap's output
    lines.append("XLmon vdd iref 0 0 sg13_lv_nmos w=16u l=4u ng=4")
    lines.append("Cwmon iref 0 15f")
    lines.append("Vtr itrack rtr 0")
    lines.append("XLtr rtr rtr ntr 0 sg13_lv_nmos w=1u l=2u ng=1 m=40")
    lines.append("XLtr2 ntr ntr 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=40")
    return lines


def bias_instance(iref_node="iref"):
    tails = " ".join(f"t{b}" for b in reversed(range(5)))
    itails = " ".join(f"itail{k}" for k in reversed(range(8)))
    ibufs = " ".join(f"ibuf{k}" for k in reversed(range(4)))
    return f"Xbias {iref_node} {tails} {itails} icp {ibufs} idiv itrack vdd 0 bias"


def iref_mirror():
    """20 uA from a PMOS mirror, as the bandgap would send it."""
    return ["Iset ps 0 20u",
            "XPs ps ps vdd vdd sg13_lv_pmos w=4u l=1u ng=2",
            "XPo iref ps vdd vdd sg13_lv_pmos w=4u l=1u ng=2"]


# Tail DAC at one temperature, every code

def bias_dc(temps=(-40, 27, 125), source="mirror", folder=None):
    """Every tail code at each of TEMPS, fed from a bench mirror or from the bandgap cell (SOURCE)."""
    folder = folder or ngspice.workdir("bias_dc")
    vdd = ngspice.corner()["vdd"]
    code_sources = [f"Vcode{b} t{b} 0 0" for b in range(5)]
    feed = iref_mirror() if source == "mirror" else ["Xbg iref ok vdd 0 bandgap"]
    body = ["Vdd vdd 0 {vdd}", *feed, bias_instance(), *code_sources,
            *receivers(), ".control", "set num_threads=1"]
    for temp in temps:
        body.append(f"set temp={temp}")
        for code in range(32):
            for b in range(5):
                body.append(f"alter Vcode{b} dc = {vdd if code >> b & 1 else 0}")
            body.append("op")
            body.append("print " + " ".join(f"i(Vt{k})" for k in range(8)) +
                        " i(Vc) i(Vb0) i(Vb3) i(Vd) i(Vdd) v(rt0) v(rb0)")
    body.append(".endc")
    log = ngspice.run(deck("bias tail DAC", ["bias", "bandgap"], "\n".join(body)), "bias_dc", folder)
    result = {}
    columns = [f"i(vt{k})" for k in range(8)] + ["i(vc)", "i(vb0)", "i(vb3)", "i(vd)", "i(vdd)", "v(rt0)", "v(rb0)"]
    data = {name: np.array(printed(log, name)) for name in columns}
    for name in columns:
        if len(data[name]) != 32 * len(temps):
            raise ngspice.SimulationError(f"bias_dc: {name} has {len(data[name])} points")
    for i, temp in enumerate(temps):
        part = slice(32 * i, 32 * (i + 1))
        result[temp] = {name: values[part] for name, values in data.items()}
    return result


def report_bias(result):
    """Print the DAC's end points, step, DNL and the fixed outputs at code 16."""
    for temp, data in result.items():
        tails = np.array([data[f"i(vt{k})"] for k in range(8)])
        code = np.arange(32)
        ideal = TAIL_BASE + TAIL_UNIT * code
        fit = np.polyfit(code, tails[0], 1)
        step = np.diff(tails[0])
        print(f"T={temp:4} C: itail0 code0 {tails[0][0]*1e6:6.2f} uA, code31 {tails[0][31]*1e6:6.2f} uA, "
              f"step {fit[0]*1e6:5.3f} uA (ideal {TAIL_UNIT*1e6:.3f}), DNL {((step/fit[0])-1).min():+.2f}/"
              f"{((step/fit[0])-1).max():+.2f} LSB, spread over 8 {np.ptp(tails[:, 16])/tails[:, 16].mean()*100:.2f}%")
        print(f"          code16 itail0 {tails[0][16]*1e6:.2f} uA (ideal {ideal[16]*1e6:.2f}), icp {data['i(vc)'][16]*1e6:.2f}, "
              f"ibuf {data['i(vb0)'][16]*1e6:.1f}/{data['i(vb3)'][16]*1e6:.1f}, idiv {data['i(vd)'][16]*1e6:.1f} uA, "
              f"supply {-data['i(vdd)'][16]*1e6:.0f} uA, v(itail0) {data['v(rt0)'][0]:.3f}..{data['v(rt0)'][31]:.3f} V")


# Bandgap

def bandgap_load():
    """The bias cell's iref diode behind a 1 kohm sense resistor.

    In the start-up transient the branch current of a zero-volt source drifted by several percent
    for microseconds after every device current had settled, so we read the drop across a resistor.
    """
    return ["Vi iref rs 0", "Rsense rs ri 1k", "XLi ri ri 0 0 sg13_lv_nmos w=4u l=1u ng=2"]


def bandgap_dc(temps=(-40, 0, 27, 60, 125), folder=None):
    """Operating point at each of TEMPS: iref, both amplifier inputs, start-up node, ok, gate and supply current."""
    folder = folder or ngspice.workdir("bandgap_dc")
    probes = "i(Vi) v(Xbg.va) v(Xbg.vb) v(Xbg.st) v(ok) v(Xbg.vpg) i(Vdd)"
    body = ["Vdd vdd 0 {vdd}", "Xbg iref ok vdd 0 bandgap", *bandgap_load(), ".control", "set num_threads=1"]
    for temp in temps:
        body += [f"set temp={temp}", "op", f"print {probes}"]
    body.append(".endc")
    log = ngspice.run(deck("bandgap operating point", ["bandgap"], "\n".join(body)), "bandgap_dc", folder)
    return {name: printed(log, name.lower()) for name in probes.split()}


def bandgap_start(ramp=100e-9, stop=2e-6, temp=None, vdd=None, folder=None):
    """Supply ramps from 0 in RAMP; returns when iref settles within 1% and when ok rises.

    TEMP and VDD override the corner's for the crossings (cold start at low supply).
    """
    folder = folder or ngspice.workdir("bandgap_start")
    vdd = vdd or ngspice.corner()["vdd"]
    temp = ngspice.corner()["temp"] if temp is None else temp
    body = [f"Vdd vdd 0 pwl(0 0 {ramp} {vdd})", "Xbg iref ok vdd 0 bandgap", *bandgap_load(),
            f".tran 1n {stop}",
            ".control", "set num_threads=1", f"set temp={temp}", "run",
            "wrdata bandgap_start.txt (v(rs)-v(ri))/1k v(ok) v(Xbg.va) v(Xbg.st)",
            ".endc"]
    ngspice.run(deck("bandgap start-up", ["bandgap"], "\n".join(body)), "bandgap_start", folder)
    time, wave = ngspice.read_table(ngspice.rundir(folder, "bandgap_start") / "bandgap_start.txt", ["iref", "ok", "va", "st"])
    final = wave["iref"][-1]
    outside = np.nonzero(np.abs(wave["iref"] - final) > 0.01 * abs(final))[0]
    settle = time[outside[-1]] if len(outside) else 0.0
    high = np.nonzero(wave["ok"] > vdd / 2)[0]
    low = np.nonzero(wave["ok"] <= vdd / 2)[0]
    if not len(high) or not len(low) or low[-1] > high[-1]:
        raise ngspice.SimulationError("bandgap_start: ok never stays high")
    return dict(iref=final, settle=settle, t_ok=time[low[-1] + 1], ok_final=wave["ok"][-1])


# Amplitude detector

FREQ = 8e9


def line_source(amplitude):
    """Differential sine at VDD, 50 ohm a side; AMPLITUDE is the differential peak (a value or a ramp)."""
    return [f"Bp sp 0 V={{vdd}} + 0.5*({amplitude})*sin(2*pi*{FREQ}*time)",
            f"Bn sn 0 V={{vdd}} - 0.5*({amplitude})*sin(2*pi*{FREQ}*time)",
            "Rp sp in_p 50", "Rn sn in_n 50"]


def detector_levels(amplitudes, stop=80e-9, folder=None):
    """Rectified difference det - rep (mean of the last 10 ns) and amp_ok at fixed amplitudes."""
    folder = folder or ngspice.workdir("detector_levels")
    body = [".param amp=0.3", "Vdd vdd 0 {vdd}", *line_source("amp"),
            "Xdet in_p in_n amp_ok vdd 0 amplitude_detector",
            ".control", "set num_threads=1"]
    for amplitude in amplitudes:
        body += [f"alterparam amp={amplitude}", "reset",
                 f"tran 2.5p {stop} {stop - 10e-9} 2.5p",
                 "let gap = v(Xdet.det) - v(Xdet.rep)",
                 f"meas tran diff avg gap from={stop - 10e-9} to={stop}",
                 f"meas tran ok avg v(amp_ok) from={stop - 10e-9} to={stop}"]
    body.append(".endc")
    log = ngspice.run(deck("amplitude detector levels", ["amplitude_detector"], "\n".join(body)),
                      "detector_levels", folder)
    diff, ok = printed(log, "diff"), printed(log, "ok")
    if len(diff) != len(amplitudes) or len(ok) != len(amplitudes):
        raise ngspice.SimulationError("detector_levels: a measure is missing")
    return list(zip(amplitudes, diff, ok))


def detector_sweep(low=0.25, high=0.45, slope=1e6, temp=None, vdd=None, folder=None):
    """Amplitude ramps LOW to HIGH and back at SLOPE (V/s); returns the amplitudes where amp_ok rises and falls."""
    folder = folder or ngspice.workdir("detector_sweep")
    settle = 40e-9
    ramp = (high - low) / slope
    stop = settle + 2 * ramp
    amplitude = (f"{low} + {slope}*max(0, min(time - {settle}, {ramp}))"
                 f" - {slope}*max(0, time - {settle + ramp})")
    body = ["Vdd vdd 0 {vdd}", *line_source(amplitude),
            "Xdet in_p in_n amp_ok vdd 0 amplitude_detector",
            ".control", "set num_threads=1", *overrides(temp, vdd), f"tran 2.5p {stop} 0 2.5p",
            "linearize amp_ok", "wrdata detector_sweep.txt v(amp_ok)", ".endc"]
    ngspice.run(deck("amplitude detector threshold sweep", ["amplitude_detector"], "\n".join(body)),
                "detector_sweep", folder)
    time, wave = ngspice.read_table(ngspice.rundir(folder, "detector_sweep") / "detector_sweep.txt", ["ok"])
    level = wave["ok"] > (vdd or ngspice.corner()["vdd"]) / 2
    if level[time < settle].any():
        raise ngspice.SimulationError("detector_sweep: amp_ok high below the sweep")
    edges = np.nonzero(np.diff(level.astype(int)))[0]
    rises = [time[i + 1] for i in edges if not level[i]]
    falls = [time[i + 1] for i in edges if level[i]]
    if not rises or not falls or not rises[0] < settle + ramp < falls[-1]:
        raise ngspice.SimulationError(f"detector_sweep: {len(rises)} rises and {len(falls)} falls")
    if len(rises) > 1 or len(falls) > 1:
        print(f"detector_sweep: amp_ok chatters ({len(rises)} rises, {len(falls)} falls), first rise and last fall used")

    def amplitude_at(t):
        return low + slope * (min(t - settle, ramp) - max(0.0, t - settle - ramp))

    return amplitude_at(rises[0]), amplitude_at(falls[-1])


def detector_steps(low=0.25, high=0.45, folder=None):
    """amp_ok delay after a step from LOW to HIGH amplitude at 20 ns and back at 220 ns."""
    folder = folder or ngspice.workdir("detector_steps")
    amplitude = f"{low} + {high - low}*(time > 20n)*(time < 220n)"
    body = ["Vdd vdd 0 {vdd}", *line_source(amplitude),
            "Xdet in_p in_n amp_ok vdd 0 amplitude_detector",
            ".tran 2.5p 420n 0 2.5p",
            ".control", "set num_threads=1", "run",
            "linearize amp_ok", "wrdata detector_steps.txt v(amp_ok)", ".endc"]
    ngspice.run(deck("amplitude detector steps", ["amplitude_detector"], "\n".join(body)), "detector_steps", folder)
    time, wave = ngspice.read_table(ngspice.rundir(folder, "detector_steps") / "detector_steps.txt", ["ok"])
    level = wave["ok"] > ngspice.corner()["vdd"] / 2
    up = time[(time > 20e-9) & level]
    down = time[(time > 220e-9) & ~level]
    if not len(up) or not len(down) or level[time < 20e-9].any():
        raise ngspice.SimulationError("detector_steps: amp_ok did not follow the steps")
    return up[0] - 20e-9, down[0] - 220e-9


def detector_capacitance(folder=None):
    """Differential input capacitance at 8 GHz, cell unpowered by signal (at its operating point)."""
    folder = folder or ngspice.workdir("detector_capacitance")
    body = ["Vdd vdd 0 {vdd}", "Vp in_p 0 dc {vdd} ac 0.5", "Vn in_n 0 dc {vdd} ac 0.5 180",
            "Xdet in_p in_n amp_ok vdd 0 amplitude_detector",
            ".control", "set num_threads=1", f"ac lin 1 {FREQ} {FREQ}",
            f"let cdiff = -imag(i(Vp)) / (2*pi*{FREQ})", "print cdiff", ".endc"]
    log = ngspice.run(deck("amplitude detector input", ["amplitude_detector"], "\n".join(body)),
                      "detector_capacitance", folder)
    return printed(log, "cdiff")[0]


def cold_start(steps=((1.0e-6, 16), (1.2e-6, 8), (1.4e-6, 31), (1.6e-6, 0)), stop=1.8e-6, temp=None, vdd=None,
               folder=None):
    """Bandgap and bias from a 10 ns supply ramp at code 0, then the tail code STEPS (time, code).

    Returns the time each stretch of itail[0] (sensed across 100 ohm) stays outside 1% of its final value.
    """
    folder = folder or ngspice.workdir("cold_start")
    vdd = vdd or ngspice.corner()["vdd"]
    temp = ngspice.corner()["temp"] if temp is None else temp
    edge = 100e-12
    sources = []
    for b in range(5):
        points, level = ["0 0"], 0
        for time, code in steps:
            new = vdd if code >> b & 1 else 0
            points += [f"{time} {level}", f"{time + edge} {new}"]
            level = new
        sources += [f"Vcode{b} c{b} 0 pwl({' '.join(points)})", f"Rcode{b} c{b} t{b} 200"]
    lines = [f"Vdd vdd 0 pwl(0 0 10n {vdd})", "Xbg iref ok vdd 0 bandgap", bias_instance(), *sources,
             *[line for line in receivers() if not line.startswith("Vt0 ")],
             "Rsense itail0 rt0 100",
             f".tran 0.5n {stop}", ".control", "set num_threads=1", f"set temp={temp}", "run",
             "linearize v(itail0) v(rt0) v(ok)",
             "wrdata cold_start.txt (v(itail0)-v(rt0))/100 v(ok)", ".endc"]
    ngspice.run(deck("bandgap and bias cold start", ["bandgap", "bias"], "\n".join(lines)), "cold_start", folder)
    time, wave = ngspice.read_table(ngspice.rundir(folder, "cold_start") / "cold_start.txt", ["itail", "ok"])
    bounds = [0.0] + [t for t, _ in steps] + [stop]
    result = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        part = (time >= start) & (time < end)
        current = wave["itail"][part]
        final = current[-1]
        outside = np.nonzero(np.abs(current - final) > 0.01 * abs(final))[0]
        settle = time[part][outside[-1]] - start if len(outside) else 0.0
        result.append((start, final, settle))
    high = np.nonzero(wave["ok"] > vdd / 2)[0]
    return result, (time[high[0]] if len(high) else None)


# Figures for the refs bench

LINE_TC = 3.8e-3
R1_DEVICE = "rppd w=1u l=54.6u m=1 b=0"
TRACK_CODE = 16
FULL_CODE = 31


def line_resistance(temp):
    """TopMetal2 line resistance relative to 27 C."""
    return 1 + LINE_TC * (temp - 27)


def tail_tc_ppm(temps, currents):
    """Least-squares slope of CURRENTS over TEMPS, relative to the value at 27 C, in ppm/K."""
    temps, currents = np.asarray(temps, float), np.asarray(currents, float)
    if len(temps) < 2 or len(temps) != len(currents) or 27 not in temps:
        raise ValueError("tail_tc_ppm: need two or more temperatures including 27 C")
    if not np.isfinite(currents).all():
        raise ValueError("tail_tc_ppm: a current is not a number")
    slope = np.polyfit(temps, currents, 1)[0]
    return slope / currents[list(temps).index(27)] * 1e6


def line_ratio(temps, currents):
    """Tail current's rise from the coldest to the hottest point over the line resistance's rise."""
    temps, currents = np.asarray(temps, float), np.asarray(currents, float)
    if len(temps) != len(currents) or not np.isfinite(currents).all():
        raise ValueError("line_ratio: garbled currents")
    cold, hot = np.argmin(temps), np.argmax(temps)
    if temps[cold] == temps[hot] or (currents <= 0).any():
        raise ValueError("line_ratio: need two temperatures and positive currents")
    return (currents[hot] / currents[cold]) / (line_resistance(temps[hot]) / line_resistance(temps[cold]))


def settle_time(time, wave, start=0.0, tolerance=0.01):
    """Time after START of the last sample outside TOLERANCE of the final value (0 if none)."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if len(time) != len(wave) or not np.isfinite(wave).all():
        raise ValueError("settle_time: garbled waveform")
    part = time >= start
    if part.sum() < 2:
        raise ValueError("settle_time: no samples after the start")
    current, final = wave[part], wave[part][-1]
    outside = np.nonzero(np.abs(current - final) > tolerance * abs(final))[0]
    return time[part][outside[-1]] - start if len(outside) else 0.0


def code_levels(code, vdd):
    """Gate levels of tail[0] to tail[4] for a tail code."""
    if not isinstance(code, int) or not 0 <= code < 32 or not vdd > 0:
        raise ValueError(f"code_levels: no tail code {code!r} at {vdd!r} V")
    return [vdd if code >> b & 1 else 0 for b in range(5)]


def references_dc(temps=(-40, 27, 125), folder=None):
    """Bandgap and bias at tail code 16 at each of TEMPS, with the filter's R1 device under 1 V beside them.

    itail[0] at full scale (code 31) comes back as "tail_full", one value a temperature.
    """
    folder = folder or ngspice.workdir("references_dc")
    vdd = ngspice.corner()["vdd"]
    codes = [f"Vcode{b} t{b} 0 {level}" for b, level in enumerate(code_levels(TRACK_CODE, vdd))]
    probes = ([f"i(Vt{k})" for k in range(8)] + ["i(Vc)"] + [f"i(Vb{k})" for k in range(4)] +
              ["i(Vd)", "i(Vtr)", "i(Vr1)", "v(ok)"])
    body = ["Vdd vdd 0 {vdd}", "Xbg iref ok vdd 0 bandgap", bias_instance(), *codes, *receivers(),
            "Vr1 r1 0 1", f"XR1 r1 0 0 {R1_DEVICE}", ".control", "set num_threads=1"]
    for temp in temps:
        body += [f"set temp={temp}", "op", "print " + " ".join(probes)]
        body += [f"alter Vcode{b} dc = {level}" for b, level in enumerate(code_levels(FULL_CODE, vdd))]
        body += ["op", "let tail_full = i(Vt0)", "print tail_full"]
        body += [f"alter Vcode{b} dc = {level}" for b, level in enumerate(code_levels(TRACK_CODE, vdd))]
    body.append(".endc")
    log = ngspice.run(deck("bandgap and bias over temperature", ["bias", "bandgap"], "\n".join(body)),
                      "references_dc", folder)
    data = {name: np.array(printed(log, name.lower())) for name in [*probes, "tail_full"]}
    for name, values in data.items():
        if len(values) != len(temps):
            raise ngspice.SimulationError(f"references_dc: {name} has {len(values)} points")
    if (data["v(ok)"] < 0.9 * vdd).any():
        raise ngspice.SimulationError("references_dc: bg_ok low at an operating point")
    data["i(Vr1)"] = -data["i(Vr1)"]
    return data


def references_start(stop=1.5e-6, folder=None):
    """Supply ramp in 10 ns at code 0: settling of itail[0], ibuf[0], icp_ref and itrack, and when bg_ok rises."""
    folder = folder or ngspice.workdir("references_start")
    vdd = ngspice.corner()["vdd"]
    sensed = {"itail0": "Vt0 ", "ibuf0": "Vb0 ", "icp": "Vc ", "itrack": "Vtr "}
    loads = [line for line in receivers() if not line.startswith(tuple(sensed.values()))]
    ammeter = {"itail0": "rt0", "ibuf0": "rb0", "icp": "rc", "itrack": "rtr"}
    sense = [f"Rs{name} {name} {ammeter[name]} 100" for name in sensed]
    signals = " ".join(f"(v({name})-v({ammeter[name]}))/100" for name in sensed)
    nodes = " ".join(f"v({name}) v({ammeter[name]})" for name in sensed)
    body = [f"Vdd vdd 0 pwl(0 0 10n {vdd})", "Xbg iref ok vdd 0 bandgap", bias_instance(),
            *[f"Vcode{b} t{b} 0 0" for b in range(5)], *loads, *sense,
            f".tran 0.5n {stop}", ".control", "set num_threads=1", "run",
            f"linearize {nodes} v(ok)", f"wrdata references_start.txt {signals} v(ok)", ".endc"]
    ngspice.run(deck("bandgap and bias start", ["bandgap", "bias"], "\n".join(body)), "references_start", folder)
    time, wave = ngspice.read_table(ngspice.rundir(folder, "references_start") / "references_start.txt",
                                    [*sensed, "ok"])
    if time[-1] < 0.99 * stop:
        raise ngspice.SimulationError(f"references_start: stopped at {time[-1]*1e9:.0f} ns")
    settle = {name: settle_time(time, wave[name]) for name in sensed}
    high = np.nonzero(wave["ok"] > vdd / 2)[0]
    low = np.nonzero(wave["ok"] <= vdd / 2)[0]
    if not len(high) or (len(low) and low[-1] > high[-1]) or not len(low):
        raise ngspice.SimulationError("references_start: bg_ok never rises and stays high")
    return settle, time[low[-1] + 1]


def reference_figures():
    """Figures of the refs bench, printed as name = value."""
    corner_temp = ngspice.corner()["temp"]
    temps = (-40, 27, 125)
    data = references_dc(temps)
    at = temps.index(int(corner_temp))
    tails = data["i(Vt0)"]
    full = data["tail_full"]
    ibufs = np.array([data[f"i(Vb{k})"][at] for k in range(4)])
    r1 = 1 / data["i(Vr1)"][at]
    for k, temp in enumerate(temps):
        print(f"{temp:4} C: itail0 code 16 {tails[k]*1e6:.2f} uA, code 31 {full[k]*1e6:.2f} uA, "
              f"icp_ref {data['i(Vc)'][k]*1e6:.2f} uA, "
              f"ibuf0 {data['i(Vb0)'][k]*1e6:.2f} uA, idiv {data['i(Vd)'][k]*1e6:.2f} uA, "
              f"itrack {data['i(Vtr)'][k]*1e6:.3f} uA, R1 {1/data['i(Vr1)'][k]/1e3:.3f} kohm")
    print(f"tail DAC full scale (code 31) at 27 C: {full[temps.index(27)]*1e6:.2f} uA a segment, "
          f"{8*full[temps.index(27)]*1e3:.3f} mA for the line")
    settle, t_ok = references_start()
    for name, value in settle.items():
        print(f"{name} settled to 1% at {value*1e9:.0f} ns")
    figures = dict(icp_ref_ua=data["i(Vc)"][at] * 1e6, r1_kohm=r1 / 1e3, icp_r1_v=data["i(Vc)"][at] * r1,
                   ibuf_min_ua=ibufs.min() * 1e6, ibuf_max_ua=ibufs.max() * 1e6,
                   idiv_ua=data["i(Vd)"][at] * 1e6, itrack_ua=data["i(Vtr)"][at] * 1e6,
                   tail_full_ua=full[temps.index(27)] * 1e6,
                   tail_tc_ppm=tail_tc_ppm(temps, tails), tail_line_ratio=line_ratio(temps, tails),
                   bg_ok_ns=t_ok * 1e9, settle_ns=max(settle.values()) * 1e9,
                   bg_ok_margin_ns=(t_ok - max(settle.values())) * 1e9)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def compliance(code=31, folder=None):
    """itail[0] and ibuf[0] against their output voltage, 0.3 to 0.9 V, at one code."""
    folder = folder or ngspice.workdir("compliance")
    vdd = ngspice.corner()["vdd"]
    codes = [f"Vcode{b} t{b} 0 {vdd if code >> b & 1 else 0}" for b in range(5)]
    loads = [line for line in receivers() if not line.startswith(("Vt0 ", "Vb0 "))]
    body = ["Vdd vdd 0 {vdd}", *iref_mirror(), bias_instance(), *codes, *loads,
            "Vout itail0 0 0.6", "Vbuf ibuf0 0 0.6",
            ".control", "set num_threads=1", "dc Vout 0.3 0.9 0.1 Vbuf 0.3 0.9 0.6",
            "let itail = i(Vout)", "let ibuf = i(Vbuf)", "print itail ibuf", ".endc"]
    log = ngspice.run(deck("bias output compliance", ["bias"], "\n".join(body)), "compliance", folder)
    rows = re.findall(r"^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)", log, re.M)
    if len(rows) != 14:
        raise ngspice.SimulationError(f"compliance: {len(rows)} rows")
    volts = [float(r[0]) for r in rows[:7]]
    return volts, [float(r[1]) for r in rows[:7]], (float(rows[0][2]), float(rows[7][2]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["bias", "bandgap", "levels", "detector", "start", "compliance", "figures"])
    parser.add_argument("--levels", type=float, nargs="+", default=[0.0, 0.3, 0.35, 0.4],
                        help="differential peak amplitudes for the levels run (V)")
    parser.add_argument("--temp", type=float, help="override the corner temperature (crossing runs)")
    parser.add_argument("--vdd", type=float, help="override the corner supply (crossing runs)")
    args = parser.parse_args()
    if args.what == "figures":
        started = clock.time()
        try:
            reference_figures()
            ngspice.cpu_note("refs", started)
        except (ngspice.SimulationError, ValueError) as error:
            print(f"refs: {error}")
            sys.exit(1)
    if args.what == "bias":
        for source in ("mirror", "bandgap"):
            print(f"iref from the {source}")
            report_bias(bias_dc(source=source))
    if args.what == "levels":
        for amplitude, diff, ok in detector_levels(args.levels):
            print(f"{amplitude*1e3:4.0f} mV: det-rep {diff*1e3:7.2f} mV, amp_ok {ok:.2f} V")
    if args.what == "compliance":
        volts, tail, buf = compliance()
        print("V out    " + " ".join(f"{v:7.2f}" for v in volts))
        print("itail0   " + " ".join(f"{i*1e6:7.2f}" for i in tail) + "  uA at code 31")
        print(f"ibuf0 {buf[0]*1e6:.2f} uA at 0.3 V, {buf[1]*1e6:.2f} uA at 0.9 V")
    if args.what == "start":
        for temp, vdd in ((None, None), (-40, 1.14), (125, 1.14)):
            result, t_ok = cold_start(temp=temp, vdd=vdd)
            print(f"{temp} C, {vdd} V: ok at {t_ok*1e9:.0f} ns; " + "; ".join(
                f"from {start*1e6:.1f} us itail0 {final*1e6:.2f} uA settled in {settle*1e9:.0f} ns"
                for start, final, settle in result))
    if args.what == "detector":
        print(f"differential input capacitance {detector_capacitance()*1e15:.2f} fF")
        up, down = detector_steps()
        print(f"amp_ok after a step 250 -> 450 mV: {up*1e9:.1f} ns, 450 -> 250 mV: {down*1e9:.1f} ns")
        rise, fall = detector_sweep(temp=args.temp, vdd=args.vdd)
        print(f"{args.temp} C, {args.vdd} V: threshold rising {rise*1e3:.1f} mV, falling {fall*1e3:.1f} mV, mean {(rise+fall)/2*1e3:.1f} mV "
              f"({((rise+fall)/2/0.35-1)*100:+.1f}% of 350 mV)")
    if args.what == "bandgap":
        dc = bandgap_dc()
        for i, temp in enumerate((-40, 0, 27, 60, 125)):
            print(f"T={temp:4} C: " + ", ".join(f"{k} {v[i]:.4g}" for k, v in dc.items()))
        for ramp, temp, vdd in ((10e-9, None, None), (1e-6, None, None), (10e-9, -40, 1.14), (10e-9, 125, 1.14)):
            result = bandgap_start(ramp, temp=temp, vdd=vdd)
            print(f"start, supply ramp {ramp*1e9:.0f} ns, {temp} C, {vdd} V: iref {result['iref']*1e6:.2f} uA, "
                  f"settled to 1% at {result['settle']*1e9:.0f} ns, ok at {result['t_ok']*1e9:.0f} ns")


if __name__ == "__main__":
    main()
