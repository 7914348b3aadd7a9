"""Standing-wave oscillator benches: tuning, start margin, taps, tail trim, peak voltage and mode 2."""

import concurrent.futures
import math
import os
import pathlib

import numpy as np

import measure
import ngspice

SECTIONS = 16
CELLS = 8
TAP_NODES = (5, 7, 9, 11)
CENTRE = 8

TAIL_BASE = 0.625e-3
TAIL_STEP = 0.125e-3
TAIL_CODES = 32
BAND_CODES = 32
TRIM_CODE_FIRST = 16
AMPLITUDE_TARGET = 0.35
OXIDE_LIMIT = 1.5

# Loads behind the real cells: a lane (10 ohm and 10 fF of wire, 30 fF of input) and the divider's next stage
LANE_WIRE = 10e-15
LANE_LOAD = 30e-15
DIVIDER_LOAD = 10e-15

SUPPLY_R = 0.05
VCTRL_R = 1e3
VCTRL_MID = 0.6

# Time step: at least 50 a cycle up to 8.5 GHz, and 50 a cycle of mode 2 in its own runs
STEP = 2.0e-12
STEP_MODE2 = 1.2e-12
KICK_WIDTH = 5e-12
KICK_CHARGE = 25e-15

CELL_NETLISTS = ("swo_segment", "bias", "bandgap", "amplitude_detector", "tap_buffer", "cml_divider")


# Deck pieces

def _header():
    """Corner models and only the cells these benches use, so a broken netlist elsewhere cannot stop them."""
    lines = ngspice.header_lines()
    if "SIGNOFF_HEADER" in os.environ:
        return lines
    return [line for line in lines
            if not line.startswith(".include") or any(line.endswith(f"/{cell}.spice") for cell in CELL_NETLISTS)]


def _has_cell(name):
    if "SIGNOFF_NETLIST" in os.environ:
        text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return f".subckt {name} " in text.lower()
    return (ngspice.ROOT / "build" / "cells" / f"{name}.spice").exists()


def tail_total(code):
    return TAIL_BASE + TAIL_STEP * code


def _levels(value, bits, prefix, vdd):
    return {f"{prefix}{b}": (vdd if value >> b & 1 else 0.0) for b in range(bits)}


def _tail_lines(code, vdd, scale=None):
    """Bandgap and bias cells with the tail code, feeding the segments unless SCALE sets their currents.

    With SCALE the bias outputs end in diodes like their receivers and each segment gets SCALE of
    the code's nominal current from a source; the start margin uses it only to turn the tails off.
    """
    missing = [cell for cell in ("bias", "bandgap") if not _has_cell(cell)]
    if missing:
        raise ngspice.SimulationError("missing cell netlist: " + ", ".join(missing))
    tails = " ".join(f"tail{b}" for b in reversed(range(5)))
    itails = " ".join(f"bias_out{k}" for k in reversed(range(CELLS)))
    lines = ["Xbandgap iref bandgap_ok vdd 0 bandgap",
             f"Xbias iref {tails} {itails} icp_ref ibuf3 ibuf2 ibuf1 ibuf0 idiv itrack vdd 0 bias",
             "Xicp_ref_load icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
             # itrack into the track integrator's input, two stacked diodes
             "Xitrack_load itrack itrack itrack_mid 0 sg13_lv_nmos w=1u l=2u ng=1 m=40",
             "Xitrack_load2 itrack_mid itrack_mid 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=40"]
    lines += [f"V{name} {name} 0 {level}" for name, level in _levels(code, 5, "tail", vdd).items()]
    if scale is None:
        lines += [f"Vitail{k} bias_out{k} itail{k} 0" for k in range(CELLS)]
        return lines, "bias"
    lines += [f"Xbias_out{k}_load bias_out{k} bias_out{k} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2"
              for k in range(CELLS)]
    current = tail_total(code) / CELLS / 4
    return lines + [f"Itail{k} vdd itail{k} {current * scale[k]:.6g}" for k in range(CELLS)], "scaled"


def _load_lines():
    """Tap buffers at 5, 7, 9 and 11, divider and detector at 8."""
    missing = [cell for cell in ("tap_buffer", "cml_divider", "amplitude_detector") if not _has_cell(cell)]
    if missing:
        raise ngspice.SimulationError("missing cell netlist: " + ", ".join(missing))
    lines = []
    for lane, node in enumerate(TAP_NODES):
        lines.append(f"Xtap{node} p{node} n{node} lane{lane}_p lane{lane}_n ibuf{lane} vdd 0 tap_buffer")
        for side in "pn":
            lines += [f"Rlane{lane}{side} lane{lane}_{side} lane{lane}_{side}w 10",
                      f"Xlanewire{lane}{side} lane{lane}_{side}w 0 cparasitic c={LANE_WIRE:.3g}",
                      f"Xlane{lane}{side} lane{lane}_{side}w 0 cparasitic c={LANE_LOAD:.3g}"]
    lines += ["Xdivider p8 n8 divided_p divided_n idiv vdd 0 cml_divider",
              f"Xdivided_p divided_p 0 cparasitic c={DIVIDER_LOAD:.3g}",
              f"Xdivided_n divided_n 0 cparasitic c={DIVIDER_LOAD:.3g}"]
    lines.append("Xdetector p8 n8 amp_ok vdd 0 amplitude_detector")
    return lines


def kick_weights(mode):
    """Charge at the exposed line nodes (5, 7, 9, 11) shaped like the given mode."""
    raw = {node: math.sin(mode * math.pi * node / SECTIONS) for node in TAP_NODES}
    peak = max(abs(w) for w in raw.values())
    return {node: w / peak for node, w in raw.items()}


def _kick_lines(weights, charge, start=10e-12):
    """Short differential current pulses into the line taps, the only start a symmetric line gets."""
    lines = []
    current = charge / KICK_WIDTH
    for node, weight in weights.items():
        if weight:
            lines.append(f"Ikick{node} n{node} p{node} pulse(0 {current * weight:.6g} {start:.3g} 1p 1p "
                         f"{KICK_WIDTH - 1e-12:.3g} 1)")
    return lines


def _circuit(vctrl, band, tail_code, vdd, kick=None, charge=KICK_CHARGE, tail_scale=None):
    ports = ("p5 n5 p7 n7 p9 n9 p11 n11 p8 n8 vctrl " + " ".join(f"itail{k}" for k in range(CELLS))
             + " band0 band1 band2 band3 band4 vdd 0")
    tail, source = _tail_lines(tail_code, vdd, tail_scale)
    loads = _load_lines()
    lines = [ngspice.include("spice/swo.spice"),
             "Vsupply supply 0 {vdd}", f"Rsupply supply vdd {SUPPLY_R}",
             f"Vtune tune 0 {vctrl}", f"Rtune tune vctrl {VCTRL_R:g}",
             *[f"V{name} {name} 0 {level}" for name, level in _levels(band, 5, "band", vdd).items()],
             *tail, *loads, *_kick_lines(kick_weights(1) if kick is None else kick, charge),
             f"Xswo {ports} swo"]
    return lines, source


def _deck(title, circuit, control):
    return "\n".join([f"* {title}", *_header(), *circuit, ".control", "set num_threads=1", *control,
                      ".endc", ".end", ""])


def _tran(stop, step=STEP):
    return f"tran {step:.3g} {stop:.4g} 0 {step:.3g}"


# Waveform figures

def _window(t, start, stop=None):
    stop = t[-1] if stop is None else stop
    return (t >= start) & (t <= stop)


def frequency_of(t, v, start):
    return measure.frequency(t, v, 0.0, start)


def envelope(t, v, start, stop=None):
    w = _window(t, start, stop)
    return measure.amplitude(t[w], v[w])


# Tuning

EDGE = 20e-12
START_TIME = 2.5e-9
DWELL = 1.0e-9
MEASURE = 0.45e-9


def _pwl(name, node, values, times):
    """Stepped levels at the given switching times, with EDGE transitions."""
    points = [f"0 {values[0]:.4g}"]
    for time, before, after in zip(times, values[:-1], values[1:]):
        if after != before:
            points.append(f"{time:.5g} {before:.4g} {time + EDGE:.5g} {after:.4g}")
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def gray_order(codes):
    """Band codes in Gray order, so each step switches one bit."""
    return [code ^ (code >> 1) for code in range(codes)]


def _sequence(folder, name, cases, vdd, tail_code, dwell=DWELL):
    """One transient through (vctrl, band) cases: a start, then a dwell on each, measured at its end.

    Switching one of the larger bank bits moves its switch nodes between VDD and ground through
    their capacitors, which kicks the line and dips the amplitude, and the frequency follows the
    amplitude for a nanosecond or two. Steps that switch bit 2 or above get twice the dwell.
    """
    ends, end = [], START_TIME
    for index, (vctrl, band) in enumerate(cases):
        if index:
            changed = cases[index - 1][1] ^ band
            end += dwell * (2 if changed >> 2 else 1)
        ends.append(end)
    switches = ends[:-1]
    circuit, source = _circuit(cases[0][0], cases[0][1], tail_code, vdd)
    circuit = [line for line in circuit if not line.startswith(("Vband", "Vtune"))]
    circuit.append(_pwl("tune", "tune", [case[0] for case in cases], switches))
    for bit in range(5):
        circuit.append(_pwl(f"band{bit}", f"band{bit}", [vdd * (case[1] >> bit & 1) for case in cases], switches))
    control = [_tran(ends[-1]), f"wrdata {name}.txt v(p8,n8)"]
    ngspice.run(_deck(f"swo tuning {name}", circuit, control), name, folder, timeout=3600)
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
    results = []
    for (vctrl, band), end in zip(cases, ends):
        w = _window(t, end - MEASURE, end)
        results.append(dict(vctrl=vctrl, band=band, f_ghz=frequency_of(t[w], s["centre"][w], t[w][0]) / 1e9,
                            amplitude_v=measure.amplitude(t[w], s["centre"][w])))
    return results, source


def overlap(table_low, table_high):
    """Least overlap of adjacent codes as a share of the narrower range, and the lower code of that pair."""
    if len(table_low) != len(table_high) or len(table_low) < 2:
        raise ValueError("overlap needs two equal tables of at least two codes")
    if not np.all(np.isfinite(np.concatenate([table_low, table_high]))):
        raise ValueError("overlap: a frequency is missing")
    worst, where = math.inf, None
    for code in range(len(table_low) - 1):
        low_a, high_a = sorted((table_low[code], table_high[code]))
        low_b, high_b = sorted((table_low[code + 1], table_high[code + 1]))
        share = (min(high_a, high_b) - max(low_a, low_b)) / min(high_a - low_a, high_b - low_b)
        if share < worst:
            worst, where = share, code
    return worst, where


def tuning(tail_code=None, workers=3):
    """Frequency at every band code at vctrl 0.3 and 0.9 V, and Kvco at mid vctrl in band 16.

    TAIL_CODE is the trimmed code; without it the trim runs first.
    """
    vdd = ngspice.corner()["vdd"]
    tail_code = trim()["tail_code"] if tail_code is None else tail_code
    folder = ngspice.workdir("osc_tuning")
    groups = {f"v{int(vctrl * 10)}": [(vctrl, band) for band in gray_order(BAND_CODES)] for vctrl in (0.3, 0.9)}

    # Kvco on its own, because the frequency follows the amplitude, which settles slowly after a band change
    groups["kvco"] = [(0.5, 16), (0.7, 16)]
    dwell = {"kvco": 2 * DWELL}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(_sequence, folder, name, cases, vdd, tail_code, dwell.get(name, DWELL))
                for name, cases in groups.items()}
        runs = {name: job.result() for name, job in jobs.items()}
    rows = [row for name in groups for row in runs[name][0]]

    def pick(vctrl, band):
        return next(r for r in rows if r["vctrl"] == vctrl and r["band"] == band)

    low = [pick(0.3, b)["f_ghz"] for b in range(BAND_CODES)]
    high = [pick(0.9, b)["f_ghz"] for b in range(BAND_CODES)]
    share, where = overlap(low, high)
    return dict(fmin_ghz=min(low + high), fmax_ghz=max(low + high), overlap_pct=100 * share,
                overlap_code=where, kvco_mhz_per_v=(pick(0.7, 16)["f_ghz"] - pick(0.5, 16)["f_ghz"]) * 1e3 / 0.2,
                tail_code=tail_code, tail_source=runs["v3"][1],
                table=[dict(band=b, f_low_ghz=low[b], f_high_ghz=high[b],
                            amplitude_low_v=pick(0.3, b)["amplitude_v"], amplitude_high_v=pick(0.9, b)["amplitude_v"])
                       for b in range(BAND_CODES)])


# Band search

LINE_TARGET = 8e9


MONITOR_LEVELS = (0.4, 0.5, 0.6, 0.7, 0.8)


def settle_class(frequency_near, code, freq_mid, levels=MONITOR_LEVELS):
    """Where the settled loop leaves vctrl in band CODE, as the controller reads it from the monitor's
    comparators: 0 within one step of mid, 1 within two, 2 beyond. FREQ_MID is the line frequency
    at mid; FREQUENCY_NEAR(code, vctrl) gives it at the comparator levels on the side that vctrl
    settles on, nearest first."""
    for step in range(2):
        if settles_within(frequency_near, code, freq_mid, step, levels):
            return step
    return 2


def settles_within(frequency_near, code, freq_mid, step, levels=MONITOR_LEVELS):
    """Whether the loop in band CODE settles within STEP + 1 comparator steps of mid, from one run at
    that level on the side that vctrl settles on."""
    low, track_low, mid, track_high, high = levels
    if freq_mid >= LINE_TARGET:
        return _frequency(frequency_near(code, (track_low, low)[step]), code) <= LINE_TARGET
    return _frequency(frequency_near(code, (track_high, high)[step]), code) >= LINE_TARGET


def _frequency(value, code):
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise measure.MeasurementError(f"band {code}: no line frequency ({value!r})")
    return value


def band_search(frequency_at, frequency_near):
    """The controller's band search on FREQUENCY_AT(band), the line frequency at vctrl 0.6 V.

    Five successive-approximation trials from band 16 keep a bit when the line at mid vctrl is at
    or above 8 GHz, where the settled loop would sit at or below mid. The fifth trial's code and its
    neighbour across 8 GHz are then compared as the controller does, by how far from mid the
    settled loop leaves vctrl in comparator steps (settle_class, from FREQUENCY_NEAR(band, vctrl)),
    and a tie keeps the neighbour. Nearness in frequency at mid is not the same thing, since Kvco at
    fast falls to a third at low vctrl, where a band just above 8 GHz at mid never reaches it.
    Returns the band and every trial's frequency at mid.
    """
    trials, band, code = {}, 0, 0

    def trial(code):
        trials[code] = _frequency(frequency_at(code), code)

    for bit in reversed(range(5)):
        code = band | 1 << bit
        trial(code)
        if trials[code] >= LINE_TARGET:
            band = code
    last = code
    other = band + 1 if band == last else band
    if other > 31:
        if settle_class(frequency_near, last, trials[last]) == 2:
            raise ngspice.SimulationError(f"band search: band {last} leaves vctrl beyond two comparator "
                                          "steps from mid, where the controller raises its band fault")
        return last, trials
    if other not in trials:
        trial(other)

    # Both codes are read one comparator level at a time, side by side. A code within one step of
    # mid decides the choice, so the level beyond it is run only when neither code is.
    classes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for step in range(2):
            asking = [c for c in (last, other) if c not in classes]
            within = list(pool.map(lambda c: settles_within(frequency_near, c, trials[c], step), asking))
            classes.update({c: step for c, inside in zip(asking, within) if inside})
            if classes:
                break
    last_class, other_class = classes.get(last, 2), classes.get(other, 2)
    if min(last_class, other_class) == 2:
        raise ngspice.SimulationError(f"band search: bands {last} and {other} both leave vctrl beyond two "
                                      "comparator steps from mid, where the controller raises its band fault")
    return (last if last_class < other_class else other), trials


# Mode competition

MODE_BANDS_GHZ = {1: (5.5, 11.0), 2: (11.0, 20.0), 3: (20.0, 30.0)}


def mode_amplitudes(t, v, start):
    """Peak amplitude in each mode's frequency band after start, from a Hann-windowed spectrum."""
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasurementError("mode amplitudes: NaN samples")
    w = t >= start
    if np.count_nonzero(w) < 64:
        raise measure.MeasurementError("too few samples after start for a spectrum")
    grid = np.arange(t[w][0], t[w][-1], 0.5e-12)
    samples = np.interp(grid, t, v)
    window = np.hanning(grid.size)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window, 16 * grid.size)) * 2 / window.sum()
    freqs = np.fft.rfftfreq(16 * grid.size, 0.5e-12)
    found = {}
    for mode, (low, high) in MODE_BANDS_GHZ.items():
        band = (freqs >= low * 1e9) & (freqs < high * 1e9)
        k = np.argmax(spectrum[band])
        found[mode] = (float(freqs[band][k]), float(spectrum[band][k]))
    return found


def mode_start(mode, tail_code=TRIM_CODE_FIRST, band=16, vctrl=VCTRL_MID, charge=KICK_CHARGE, stop=8e-9,
               name=None, tail_scale=None):
    """Start the line from a kick shaped like MODE and report each mode's amplitude at node 5 and 8."""
    vdd = ngspice.corner()["vdd"]
    name = name or f"mode{mode}_t{tail_code}"
    folder = ngspice.workdir("osc_mode")
    weights = kick_weights(mode) if isinstance(mode, int) else mode
    circuit, source = _circuit(vctrl, band, tail_code, vdd, kick=weights, charge=charge, tail_scale=tail_scale)
    control = [_tran(stop, STEP_MODE2), f"wrdata {name}.txt v(p5,n5) v(p8,n8) v(p11,n11)"]
    ngspice.run(_deck(f"swo mode start {name}", circuit, control), name, folder, timeout=3600)
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["tap5", "centre", "tap11"])
    start = stop - 2e-9
    result = dict(tail_code=tail_code, tail_source=source)
    for node in ("tap5", "centre"):
        for m, (f, a) in mode_amplitudes(t, s[node], start).items():
            result[f"{node}_mode{m}_ghz"] = f / 1e9
            result[f"{node}_mode{m}_v"] = a
    return result


# Tail trim

TRIAL_TIME = 3.0e-9
TRIM_WORKERS = 4
TRIAL_WINDOW = 0.6e-9
TRIAL_CHARGE = 25e-15
PEAK_PROBES = {
    "line_p8": "v(p8)", "line_n8": "v(n8)", "line_p7": "v(p7)", "line_n7": "v(n7)",
    "line_p9": "v(p9)", "line_n9": "v(n9)",
    "source7": "v(xswo.xsegment7.source)", "vctrl": "v(vctrl)",
    "bank7_p": "v(xswo.xsegment7.bank4_p)", "bank7_n": "v(xswo.xsegment7.bank4_n)",
}


def cell_detector(result):
    """amp_ok from the amplitude_detector cell's comparator inputs (peak detector above its replica).

    The cell's own output needs about 10 ns to slew after its inputs settle, far longer than a
    trial here, so the trial reads the sign of its comparator's inputs over the trial's last
    TRIAL_WINDOW. The peak detector has not settled by then, and the controller reads amp_ok about
    176 ns after a code change, so the settled cell can pass at a lower code than this reading.
    """
    if "detector_mv" not in result:
        raise ngspice.SimulationError("trial ran without the amplitude_detector cell")
    return result["detector_mv"] > 0


def peak_voltage(v):
    """Largest voltage across any two terminals of the devices at the line's peak (segment at node 7)."""
    line = [v["line_p8"], v["line_n8"], v["line_p7"], v["line_n7"], v["line_p9"], v["line_n9"]]
    pairs = [v["line_p7"] - v["source7"], v["line_n7"] - v["source7"],
             v["line_p7"] - v["line_n7"], v["line_p7"] - v["vctrl"], v["line_n7"] - v["vctrl"],
             v["line_p7"] - v["bank7_p"], v["line_n7"] - v["bank7_n"], v["bank7_p"], v["bank7_n"]]
    if not all(np.all(np.isfinite(w)) for w in line + pairs):
        raise measure.MeasurementError("peak voltage: a probe has NaN samples")
    return dict(peak_line_v=float(max(np.max(np.abs(w)) for w in line)),
                peak_device_v=float(max(np.max(np.abs(w)) for w in line + pairs)))


def trial(tail_code, band=16, vctrl=VCTRL_MID, name=None, stop=TRIAL_TIME):
    """One trim trial: start the line from a kick near the target amplitude at TAIL_CODE and settle."""
    vdd = ngspice.corner()["vdd"]
    name = name or f"trial_t{tail_code:02d}_b{band:02d}"
    folder = ngspice.workdir("osc_trim")
    circuit, source = _circuit(vctrl, band, tail_code, vdd, charge=TRIAL_CHARGE)
    detector = any(line.startswith("Xdetector ") for line in circuit)
    probes = ["v(p5,n5)", "v(p7,n7)", "v(p8,n8)", "v(p9,n9)", "v(p11,n11)", *PEAK_PROBES.values()]
    if detector:
        probes.append("v(xdetector.det,xdetector.rep)")
    control = [_tran(stop), f"wrdata {name}.txt {' '.join(probes)}"]
    if source == "bias":
        control += ["op", *[f"print i(Vitail{k})" for k in range(CELLS)]]
    log = ngspice.run(_deck(f"swo trim trial {name}", circuit, control), name, folder, timeout=1800)
    columns = ["tap5", "tap7", "centre", "tap9", "tap11", *PEAK_PROBES] + (["detector"] if detector else [])
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", columns)
    start = stop - TRIAL_WINDOW
    amplitudes = {node: envelope(t, s[node], start) for node in ("tap5", "tap7", "centre", "tap9", "tap11")}
    result = dict(tail_code=tail_code, band=band, tail_source=source,
                  amplitude_v=amplitudes["centre"], amplitudes=amplitudes, **peak_voltage(s))
    if source == "bias":
        currents = [abs(v) for v in _printed(log, [f"i(vitail{k})" for k in range(CELLS)])]
        result["tail_ma"] = 4e3 * sum(currents)
    else:
        result["tail_ma"] = 1e3 * tail_total(tail_code)
    if detector:
        result["detector_mv"] = 1e3 * float(np.mean(s["detector"][t >= start]))
    return result


def _printed(log, names):
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() in names:
            found[parts[0].strip().lower()] = float(parts[1])
    missing = [n for n in names if n not in found]
    if missing:
        raise ngspice.SimulationError("not printed: " + ", ".join(missing))
    return [found[n] for n in names]


def climb_codes(lowest=0, highest=TAIL_CODES - 1, step=2):
    codes = list(range(lowest, highest + 1, step))
    if codes[-1] != highest:
        codes.append(highest)
    return codes


def trim_order(decide_at, lowest=0, highest=TAIL_CODES - 1, step=2):
    """Upward trim: codes lowest, lowest+step, ... until one passes, then the code below it.

    Returns the lowest passing code found and the codes tried. A controller's successive
    approximation starts at code 16, which swings the line past the oxide limit at the fast
    corner, so the search climbs from the bottom and never passes the target by more than
    one step.
    """
    tried = []
    for code in climb_codes(lowest, highest, step):
        tried.append(code)
        if decide_at(code):
            below = code - 1
            if below >= lowest and below not in tried:
                tried.append(below)
                if decide_at(below):
                    return below, tried
            return code, tried
    return None, tried


def expected_pass(points):
    """The code at which the detector's input is expected to cross zero, by a straight line through the
    last two decided (code, detector_mv) points of the climb; None while it does not rise toward zero."""
    if len(points) < 2:
        return None
    (first, low), (second, high) = sorted(points)[-2:]
    if not (math.isfinite(low) and math.isfinite(high)):
        raise measure.MeasurementError("trim: a trial's detector input is NaN")
    if high >= 0 or high <= low:
        return None
    return second + (second - first) * -high / (high - low)


def trim(detector=None, band=16, workers=TRIM_WORKERS):
    """Tail trim at band 16 with DETECTOR(trial result) -> amp_ok.

    The default is the amplitude_detector cell. Trials are independent runs, so the climb's next
    codes run side by side with the one being decided, and the controller's order is replayed on
    their results. A trial that the order never asks for is not counted. Trials are started ahead
    only up to one step past the code where the detector's input is expected to cross zero, with
    the code below that one, because at tt and fast a blind look-ahead ran three trials past the
    trimmed code.
    """
    if detector is None:
        detector = cell_detector
    trials, running = {}, {}
    climb = climb_codes()
    step = climb[1] - climb[0]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)

    def start(code):
        if code not in running:
            running[code] = pool.submit(trial, code, band=band)

    def look_ahead(code):
        points = [(c, trials[c]["detector_mv"]) for c in climb if c in trials and "detector_mv" in trials[c]]
        crossing = expected_pass(points)
        window = climb[climb.index(code) + 1:climb.index(code) + workers]
        if crossing is not None:
            window = [ahead for ahead in window if ahead <= crossing + step]
            passing = next((c for c in window if c >= crossing), None)
            if passing is not None and passing - 1 > code and passing - 1 not in climb:
                window.append(passing - 1)
        for ahead in window:
            start(ahead)

    def decide_at(code):
        start(code)
        if code in climb and not trials:
            for ahead in climb[1:workers]:
                start(ahead)
        trials[code] = running[code].result()
        passed = detector(trials[code])
        if code in climb and not passed:
            look_ahead(code)
        return passed

    try:
        code, tried = trim_order(decide_at)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # every finished trial, look-ahead ones too, for reuse later in the same bench run
    runs = {c: job.result() for c, job in running.items()
            if job.done() and not job.cancelled() and job.exception() is None}
    if code is None:
        top = trials[tried[-1]]
        return dict(tail_code=None, detector=detector.__name__, codes_tried=tried, trial_runs=runs,
                    trial_amplitudes_mv={c: 1e3 * trials[c]["amplitude_v"] for c in tried},
                    amp_centre_mv=1e3 * top["amplitude_v"],
                    amp_mid_mv=1e3 * min(top["amplitudes"]["tap7"], top["amplitudes"]["tap9"]),
                    peak_line_v_search=max(trials[c]["peak_line_v"] for c in tried),
                    peak_device_v_search=max(trials[c]["peak_device_v"] for c in tried))
    final = trials[code]
    return dict(tail_code=code, tail_ma=final["tail_ma"], tail_source=final["tail_source"],
                detector=detector.__name__, codes_tried=tried, trial_runs=runs,
                trial_amplitudes_mv={c: 1e3 * trials[c]["amplitude_v"] for c in tried},
                amp_centre_mv=1e3 * final["amplitude_v"],
                amp_mid_mv=1e3 * min(final["amplitudes"]["tap7"], final["amplitudes"]["tap9"]),
                tap_ratio=min(final["amplitudes"][k] for k in ("tap5", "tap7", "tap9", "tap11"))
                / final["amplitudes"]["centre"],
                peak_line_v_search=max(trials[c]["peak_line_v"] for c in tried),
                peak_device_v_search=max(trials[c]["peak_device_v"] for c in tried))


def reused_trial(trial_runs, tail_code, name, band=16, vctrl=VCTRL_MID):
    """The trial at TAIL_CODE from TRIAL_RUNS, a trim's trials in this bench run, else a new run.

    The trim runs band 16 at mid vctrl only, so other points always get a run of their own.
    """
    if trial_runs and tail_code in trial_runs and (band, vctrl) == (16, VCTRL_MID):
        found = trial_runs[tail_code]
        if found["tail_code"] != tail_code or found["band"] != band:
            raise ngspice.SimulationError(f"trial for code {tail_code} is filed under the wrong code or band")
        return found
    return trial(tail_code, band=band, vctrl=vctrl, name=name)


def first_trial_peak(tail_code=TRIM_CODE_FIRST, trial_runs=None):
    """Peak voltages of a successive-approximation trim's first trial (code 16, band 16)."""
    result = reused_trial(trial_runs, tail_code, f"first_trial_t{tail_code:02d}")
    return dict(tail_code=tail_code, tail_ma=result["tail_ma"], amplitude_mv=1e3 * result["amplitude_v"],
                peak_line_v=result["peak_line_v"], peak_device_v=result["peak_device_v"],
                within_oxide_limit=result["peak_device_v"] <= OXIDE_LIMIT)


# Start margin

MARGIN_CHARGE = 1.5e-15
MARGIN_TIME = 2.2e-9


def _growth_rate(t, v, start, stop):
    """Exponential rate (per second) of the line-frequency tone, fitted in two-period windows."""
    w = _window(t, start, stop)
    f = measure.frequency(t[w], v[w], 0.0)
    edges = np.arange(t[w][0], t[w][-1] - 2 / f, 2 / f)
    if edges.size < 3:
        raise measure.MeasurementError("too few windows for a growth rate")
    centres, amplitudes = [], []
    for edge in edges:
        inside = (t >= edge) & (t <= edge + 2 / f)
        centres.append(edge + 1 / f)
        amplitudes.append(measure.tone_amplitude(t[inside], v[inside], f))
    slope, _ = np.polyfit(centres, np.log(amplitudes), 1)
    return float(slope)


def margin_code(code, fraction=0.8):
    """Highest tail code whose nominal current is at most FRACTION of CODE's."""
    if not 0 <= code < TAIL_CODES:
        raise ValueError(f"tail code {code} out of range")
    below = [c for c in range(TAIL_CODES) if tail_total(c) <= fraction * tail_total(code) + 1e-12]
    if not below:
        raise ValueError(f"no tail code at {fraction} of code {code}")
    return max(below)


def start_margin(tail_code=None, fraction=0.8, band=16, vctrl=VCTRL_MID, trial_runs=None):
    """Cell gain over total loss at the tail code just below FRACTION of the trimmed current.

    One run has the bias at that code and grows at rate (gain - loss); the other has the tails off
    and decays at the loss rate alone. The gain over the loss is then 1 + growth / decay.
    TRIAL_RUNS are the trim's trials from the same bench run, whose tail currents are reused.
    """
    vdd = ngspice.corner()["vdd"]
    folder = ngspice.workdir("osc_margin")
    if tail_code is None:
        trimmed_run = trim()
        tail_code, trial_runs = trimmed_run["tail_code"], trimmed_run["trial_runs"]
    code = margin_code(tail_code, fraction)
    trimmed = reused_trial(trial_runs, tail_code, f"margin_trim_t{tail_code:02d}", band, vctrl)
    reduced = reused_trial(trial_runs, code, f"margin_below_t{code:02d}", band, vctrl)
    rates = {}
    # The passive line starts ten times higher, so the divider's own free-running pull stays small beside it.
    for label, scale, charge, window in (("on", None, MARGIN_CHARGE, (0.6e-9, MARGIN_TIME)),
                                         ("off", [0.0] * CELLS, 10 * MARGIN_CHARGE, (0.3e-9, 1.4e-9))):
        circuit, _ = _circuit(vctrl, band, code, vdd, charge=charge, tail_scale=scale)
        name = f"margin_{label}"
        control = [_tran(window[1]), f"wrdata {name}.txt v(p8,n8)"]
        ngspice.run(_deck(f"swo start margin {label}", circuit, control), name, folder, timeout=1800)
        t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
        rates[label] = _growth_rate(t, s["centre"], *window)
    if rates["off"] >= 0:
        raise measure.MeasurementError("the line without gain does not decay")
    return dict(start_gain=1 + rates["on"] / -rates["off"], growth_per_ns=rates["on"] * 1e-9,
                decay_per_ns=-rates["off"] * 1e-9, margin_code=code, tail_ma=reduced["tail_ma"],
                start_fraction=reduced["tail_ma"] / trimmed["tail_ma"],
                method="envelope growth of a tiny kick through the bias at the margin code, "
                       "against the decay with the tails off")


MIXED_KICK = {5: 0.37, 7: -0.81, 9: 0.55, 11: 0.12}
MODE2_TIME = 7e-9


def mode2_start(tail_code=TRIM_CODE_FIRST, band=16, vctrl=VCTRL_MID):
    """Which mode holds after a start in mode 2, and after a small mixed kick, at TAIL_CODE.

    Returns the fundamental over the 16 GHz amplitude at tap 5 at the end of each start and
    mode2_wins = 1 when mode 2 is the larger after either.
    """
    starts = {"mode2": dict(mode=2, charge=KICK_CHARGE), "mixed": dict(mode=MIXED_KICK, charge=KICK_CHARGE / 20)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(mode_start, spec["mode"], tail_code=tail_code, band=band, vctrl=vctrl,
                                   charge=spec["charge"], stop=MODE2_TIME, name=f"{label}_t{tail_code:02d}")
                for label, spec in starts.items()}
        runs = {label: job.result() for label, job in jobs.items()}
    result = dict(tail_code=tail_code)
    wins = 0
    for label, run in runs.items():
        ratio = run["tap5_mode1_v"] / max(run["tap5_mode2_v"], 1e-9)
        result[f"{label}_fundamental_over_mode2"] = ratio
        result[f"{label}_mode1_mv"] = 1e3 * run["tap5_mode1_v"]
        result[f"{label}_mode2_mv"] = 1e3 * run["tap5_mode2_v"]
        result[f"{label}_mode2_ghz"] = run["tap5_mode2_ghz"]
        wins |= ratio < 1
    result["mode2_wins"] = int(wins)
    return result
