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
VTRACK_R = 10e3
VTRACK_PRESET = 0.6

# Time step: at least 50 a cycle up to 8.5 GHz, and 50 a cycle of mode 2 in its own runs
STEP = 2.0e-12
STEP_TRIAL = 2.4e-12
STEP_MODE2 = 1.2e-12
KICK_WIDTH = 5e-12
KICK_CHARGE = 25e-15

CELL_NETLISTS = ("swo_segment", "swo_slice", "track_varactor", "bias", "bandgap", "amplitude_detector",
                 "tap_buffer", "cml_divider")
CELLS_DIR = ngspice.ROOT / "build" / "cells"


# Deck pieces

def _netlist_text(cell):
    if "SIGNOFF_NETLIST" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    path = pathlib.Path(CELLS_DIR) / f"{cell}.spice"
    if not path.exists():
        raise ngspice.SimulationError(f"cell {cell} has no netlist ({path})")
    return path.read_text()


def subckt_ports(cell):
    """Port names of CELL's .subckt line; a missing cell raises."""
    text = _netlist_text(cell)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ngspice.SimulationError(f"cell {cell} is not in the netlist")


def _header():
    """Corner models and the cells these benches use; every one of them must be there."""
    for cell in CELL_NETLISTS:
        subckt_ports(cell)
    models = [line for line in ngspice.header_lines() if not line.startswith(".include")]
    if "SIGNOFF_NETLIST" in os.environ:
        return models + [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return models + [f".include {pathlib.Path(CELLS_DIR) / f'{cell}.spice'}" for cell in CELL_NETLISTS]


def tail_total(code):
    return TAIL_BASE + TAIL_STEP * code


def start_code(trim_code, fraction=0.8):
    """Highest tail code whose nominal current is at most FRACTION of the trimmed code's."""
    if not 0 <= trim_code < TAIL_CODES:
        raise ValueError(f"tail code {trim_code} out of range")
    codes = [code for code in range(TAIL_CODES) if tail_total(code) <= fraction * tail_total(trim_code) + 1e-12]
    if not codes:
        raise ValueError(f"no tail code lies below {fraction} of code {trim_code}")
    return codes[-1]


def _levels(value, bits, prefix, vdd):
    return {f"{prefix}{b}": (vdd if value >> b & 1 else 0.0) for b in range(bits)}


def _bias_node(port):
    """Deck node for a port of the bias cell, by its name."""
    name = port.lower()
    for bus, node in (("itail", "bias_out"), ("tail", "tail"), ("ibuf", "ibuf")):
        if name.startswith(bus + "["):
            return f"{node}{int(name[len(bus) + 1:-1])}"
    return {"vdd": "vdd", "vss": "0"}.get(name, name)


def _tail_lines(code, vdd, tails_on=True):
    """Bandgap and bias cells at the tail code, feeding the segments, or with their tails off.

    Outputs that go to other blocks end in diodes like their receivers; with TAILS_ON false the
    itail outputs do too and the segments' tail inputs are grounded.
    """
    ports = subckt_ports("bias")
    lines = ["Xbandgap iref bandgap_ok vdd 0 bandgap",
             "Xbias " + " ".join(_bias_node(port) for port in ports) + " bias",
             "Xicp_ref_load icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=0.5u ng=2"]
    if any(port.lower() == "itrack" for port in ports):
        lines += ["Xitrack_load itrack itrack itrack_stack 0 sg13_lv_nmos w=1u l=2u m=40",
                  "Xitrack_stack itrack_stack itrack_stack 0 0 sg13_lv_nmos w=1u l=2u m=40"]
    lines += [f"V{name} {name} 0 {level}" for name, level in _levels(code, 5, "tail", vdd).items()]
    if tails_on:
        return lines + [f"Vitail{k} bias_out{k} itail{k} 0" for k in range(CELLS)]
    lines += [f"Xbias_out{k}_load bias_out{k} bias_out{k} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2" for k in range(CELLS)]
    return lines + [f"Vitail{k} itail{k} 0 0" for k in range(CELLS)]


def _load_lines():
    """Tap buffers at 5, 7, 9 and 11 into lane loads, divider and detector at 8."""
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


def _circuit(vctrl, band, tail_code, vdd, kick=None, charge=KICK_CHARGE, tails_on=True, vtrack=VTRACK_PRESET):
    ports = ("p5 n5 p7 n7 p9 n9 p11 n11 p8 n8 vctrl vtrack " + " ".join(f"itail{k}" for k in range(CELLS))
             + " band0 band1 band2 band3 band4 vdd 0")
    return [ngspice.include("spice/swo.spice"),
            "Vsupply supply 0 {vdd}", f"Rsupply supply vdd {SUPPLY_R}",
            f"Vtune tune 0 {vctrl}", f"Rtune tune vctrl {VCTRL_R:g}",
            f"Vtrack_preset track_preset 0 {vtrack}", f"Rtrack track_preset vtrack {VTRACK_R:g}",
            *[f"V{name} {name} 0 {level}" for name, level in _levels(band, 5, "band", vdd).items()],
            *_tail_lines(tail_code, vdd, tails_on), *_load_lines(),
            *_kick_lines(kick_weights(1) if kick is None else kick, charge),
            f"Xswo {ports} swo"]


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
START_TIME = 8.0e-9
DWELL_SMALL = 3.0e-9
DWELL_LARGE = 5.0e-9
MEASURE = 0.5e-9
SETTLED_MHZ = 1.5
SETTLED_SHARE = 0.015
KVCO_POINTS = (0.35, 0.45, 0.55, 0.6, 0.65, 0.75, 0.85)
KVCO_AT = (0.4, 0.5, 0.6, 0.7, 0.8)
KVCO_DWELL = 4.0e-9
KVCO_MEASURE = 1.0e-9
KVCO_SETTLED_MHZ = 0.3
TRACK_POINTS = (0.2, 1.0)
TRACK_TIME = 9e-9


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


def settled_point(t, v, end, window, tolerance_mhz, share=SETTLED_SHARE):
    """Frequency and amplitude in the last WINDOW before END, checked against the window before it.

    A point whose frequency moved by more than TOLERANCE_MHZ or whose amplitude moved by more
    than SHARE between the two windows has not settled, and raises.
    """
    figures = []
    for stop in (end - window, end):
        w = _window(t, stop - window, stop)
        figures.append((measure.frequency(t[w], v[w], 0.0), measure.amplitude(t[w], v[w])))
    (f_before, a_before), (f_after, a_after) = figures
    if abs(f_after - f_before) > tolerance_mhz * 1e6 or abs(a_after - a_before) > share * a_after:
        raise measure.MeasurementError(
            f"not settled at {end * 1e9:.2f} ns: {f_before / 1e9:.5f} then {f_after / 1e9:.5f} GHz, "
            f"{a_before * 1e3:.1f} then {a_after * 1e3:.1f} mV")
    return f_after, a_after


def _dwell(previous, case):
    """Switching bit 2 or above, or vctrl, kicks the line, so those steps get longer."""
    return DWELL_LARGE if (previous[1] ^ case[1]) >> 2 or previous[0] != case[0] else DWELL_SMALL


def _sequence(folder, name, cases, vdd, tail_code, dwells=None, window=MEASURE, tolerance_mhz=SETTLED_MHZ):
    """One transient through (vctrl, band) cases: a start, then each case held until settled.

    DWELLS gives each case's hold after the first; every case is checked for settling.
    """
    dwells = dwells or [_dwell(a, b) for a, b in zip(cases, cases[1:])]
    ends = [START_TIME + (2 * window)]
    for dwell in dwells:
        ends.append(ends[-1] + dwell)
    circuit = [line for line in _circuit(cases[0][0], cases[0][1], tail_code, vdd)
               if not line.startswith(("Vband", "Vtune"))]
    circuit.append(_pwl("tune", "tune", [case[0] for case in cases], ends[:-1]))
    for bit in range(5):
        circuit.append(_pwl(f"band{bit}", f"band{bit}", [vdd * (case[1] >> bit & 1) for case in cases], ends[:-1]))
    control = [_tran(ends[-1]), f"wrdata {name}.txt v(p8,n8)"]
    ngspice.run(_deck(f"swo tuning {name}", circuit, control), name, folder, timeout=3600)
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
    results = []
    for (vctrl, band), end in zip(cases, ends):
        f, a = settled_point(t, s["centre"], end, window, tolerance_mhz)
        results.append(dict(vctrl=vctrl, band=band, f_ghz=f / 1e9, amplitude_v=a))
    return results


def _track_run(folder, vtrack, band, vdd, tail_code):
    """Line frequency from a start at VTRACK, band and vctrl held."""
    name = f"track_{int(round(vtrack * 100)):03d}"
    circuit = _circuit(VCTRL_MID, band, tail_code, vdd, vtrack=vtrack)
    control = [_tran(TRACK_TIME), f"wrdata {name}.txt v(p8,n8)", "op", "print i(Vtrack_preset)"]
    log = ngspice.run(_deck(f"swo track varactor {name}", circuit, control), name, folder, timeout=3600)
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
    f, a = settled_point(t, s["centre"], TRACK_TIME, KVCO_MEASURE, KVCO_SETTLED_MHZ)
    return dict(vtrack=vtrack, f_ghz=f / 1e9, amplitude_v=a, leakage_a=-_printed(log, ["i(vtrack_preset)"])[0])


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


def step_ratio(table):
    """Least adjacent-code step over the mean step, for frequencies falling with the code.

    A step that goes the wrong way counts as negative, so a non-monotonic bank reads below zero.
    """
    table = np.asarray(table, dtype=float)
    if table.size < 3 or not np.all(np.isfinite(table)):
        raise ValueError("step ratio needs at least three finite frequencies")
    steps = table[:-1] - table[1:]
    mean = steps.mean()
    if not mean > 0:
        raise ValueError("step ratio: the frequency does not fall with the code")
    return float(steps.min() / mean), int(np.argmin(steps))


def kvco_table(points):
    """Kvco in Hz/V at each of KVCO_AT from the frequencies at the vctrl values around it."""
    found = {round(v, 3): f for v, f in points}
    table = {}
    for at in KVCO_AT:
        low, high = round(at - 0.05, 3), round(at + 0.05, 3)
        if low not in found or high not in found:
            raise ValueError(f"Kvco at {at} V needs frequencies at {low} and {high} V")
        table[at] = (found[high] - found[low]) / (high - low)
    return table


def mid_band(low, high, target=8.0):
    """Band whose midpoint between its low and high vctrl frequencies lies nearest TARGET (GHz)."""
    if len(low) != len(high) or not low:
        raise ValueError("mid band needs two equal tables")
    return min(range(len(low)), key=lambda band: abs((low[band] + high[band]) / 2 - target))


def tuning(tail_code=None, workers=3):
    """Settled frequency at every band code at vctrl 0.3 and 0.9 V, Kvco at the band that holds 8 GHz
    nearest mid vctrl, and the track varactor's reach at that band.

    TAIL_CODE is the trimmed code; without it the trim runs first.
    """
    vdd = ngspice.corner()["vdd"]
    tail_code = trim()["tail_code"] if tail_code is None else tail_code
    folder = ngspice.workdir("osc_tuning")
    # one walk over the bank in Gray order at 0.3 V and back at 0.9 V, cut into one start for each worker
    walk = [(0.3, band) for band in gray_order(BAND_CODES)] + [(0.9, band) for band in gray_order(BAND_CODES)[::-1]]
    size = math.ceil(len(walk) / workers)
    groups = {f"walk{k}": walk[k * size:(k + 1) * size] for k in range(workers)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(_sequence, folder, name, cases, vdd, tail_code) for name, cases in groups.items()}
        rows = [row for job in jobs.values() for row in job.result()]

    def pick(vctrl, band):
        return next(r for r in rows if r["vctrl"] == vctrl and r["band"] == band)

    low = [pick(0.3, b)["f_ghz"] for b in range(BAND_CODES)]
    high = [pick(0.9, b)["f_ghz"] for b in range(BAND_CODES)]
    share, where = overlap(low, high)
    ratio_low, step_low = step_ratio(low)
    ratio_high, step_high = step_ratio(high)
    band = mid_band(low, high)

    # Kvco and the track varactor at the band that holds 8 GHz nearest mid vctrl
    cases = [(vctrl, band) for vctrl in KVCO_POINTS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        kvco_job = pool.submit(_sequence, folder, "kvco", cases, vdd, tail_code, [KVCO_DWELL] * (len(cases) - 1),
                               KVCO_MEASURE, KVCO_SETTLED_MHZ)
        track_jobs = [pool.submit(_track_run, folder, vtrack, band, vdd, tail_code) for vtrack in TRACK_POINTS]
        kvco_rows = kvco_job.result()
        track_rows = [job.result() for job in track_jobs]
    kvco = kvco_table([(r["vctrl"], r["f_ghz"] * 1e9) for r in kvco_rows])
    f_mid = next(r["f_ghz"] for r in kvco_rows if r["vctrl"] == VCTRL_MID)
    f_track = {r["vtrack"]: r["f_ghz"] for r in track_rows}
    f_track[VTRACK_PRESET] = f_mid
    spans = [abs(f_track[v] - f_mid) / f_mid * 100 for v in TRACK_POINTS]
    return dict(fmin_ghz=min(low + high), fmax_ghz=max(low + high), overlap_pct=100 * share, overlap_code=where,
                step_ratio=min(ratio_low, ratio_high), step_code=step_low if ratio_low <= ratio_high else step_high,
                kvco_band=band, kvco_hz_per_v=kvco, kvco_points=[(r["vctrl"], r["f_ghz"]) for r in kvco_rows],
                f_track_ghz=f_track, track_span_pct=min(spans), track_leakage_a=max(r["leakage_a"] for r in track_rows),
                tail_code=tail_code,
                table=[dict(band=b, f_low_ghz=low[b], f_high_ghz=high[b],
                            amplitude_low_v=pick(0.3, b)["amplitude_v"], amplitude_high_v=pick(0.9, b)["amplitude_v"])
                       for b in range(BAND_CODES)])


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
               name=None):
    """Start the line from a kick shaped like MODE and report each mode's amplitude at node 5 and 8."""
    vdd = ngspice.corner()["vdd"]
    name = name or f"mode{mode}_t{tail_code}"
    folder = ngspice.workdir("osc_mode")
    weights = kick_weights(mode) if isinstance(mode, int) else mode
    circuit = _circuit(vctrl, band, tail_code, vdd, kick=weights, charge=charge)
    control = [_tran(stop, STEP_MODE2), f"wrdata {name}.txt v(p5,n5) v(p8,n8) v(p11,n11)"]
    ngspice.run(_deck(f"swo mode start {name}", circuit, control), name, folder, timeout=3600)
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["tap5", "centre", "tap11"])
    start = stop - 2e-9
    result = dict(tail_code=tail_code)
    for node in ("tap5", "centre"):
        for m, (f, a) in mode_amplitudes(t, s[node], start).items():
            result[f"{node}_mode{m}_ghz"] = f / 1e9
            result[f"{node}_mode{m}_v"] = a
    return result


# Tail trim

TRIAL_TIME = 15e-9
TRIAL_LONG = 30e-9
TRIAL_WINDOW = 0.6e-9
TRIAL_CHARGE = 25e-15
DETECTOR_SETTLE = 4e-9
DETECTOR_DRIFT = 2e-3
DETECTOR_MARGIN = 3.0
PEAK_PROBES = {
    "line_p8": "v(p8)", "line_n8": "v(n8)", "line_p7": "v(p7)", "line_n7": "v(n7)",
    "line_p9": "v(p9)", "line_n9": "v(n9)",
    "source7": "v(xswo.xsegment7.source)", "vctrl": "v(vctrl)",
    "bank7_p": "v(xswo.xsegment7.bank4_p)", "bank7_n": "v(xswo.xsegment7.bank4_n)",
}


def threshold_detector(result):
    """Whether the simulated centre amplitude reaches the detector's 350 mV target."""
    return result["amplitude_v"] >= AMPLITUDE_TARGET


def cell_detector(result):
    """amp_ok from the amplitude_detector cell's comparator inputs (peak detector above its replica)."""
    if "detector_mv" not in result:
        raise ngspice.SimulationError("trial ran without the amplitude_detector cell")
    return result["detector_mv"] > 0


class DetectorUnsettled(measure.MeasurementError):
    pass


def detector_settled(t, difference, amp_ok, vdd, stop, settle=DETECTOR_SETTLE, drift=DETECTOR_DRIFT):
    """Check that the detector has stopped moving over the last SETTLE before STOP.

    amp_ok must stay on one side of VDD/2, and the comparator's input difference must move by less
    than DRIFT between the first and the last nanosecond of that span. Returns amp_ok as a bool.
    """
    span = _window(t, stop - settle, stop)
    if np.count_nonzero(span) < 10:
        raise measure.MeasurementError("detector check: too few samples")
    high = amp_ok[span] > vdd / 2
    if high.any() and not high.all():
        raise DetectorUnsettled(f"amp_ok still switching in the last {settle * 1e9:.0f} ns")
    first = np.mean(difference[_window(t, stop - settle, stop - settle + 1e-9)])
    last = np.mean(difference[_window(t, stop - 1e-9, stop)])
    if abs(last - first) > drift:
        raise DetectorUnsettled(f"detector output still moving: {1e3 * (last - first):+.1f} mV "
                                       f"over the last {settle * 1e9:.0f} ns")
    return bool(high.all())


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
    """One trim trial: start the line from a kick at TAIL_CODE and hold until the detector settles.

    A few millivolts above its threshold the detector's comparator slews slowly (over 10 ns at the
    slow corner), so a trial that has not settled in TRIAL_TIME runs once more for TRIAL_LONG.
    """
    try:
        return _trial(tail_code, band, vctrl, name, stop)
    except DetectorUnsettled:
        if stop >= TRIAL_LONG:
            raise
        return _trial(tail_code, band, vctrl, name, TRIAL_LONG)


def _trial(tail_code, band, vctrl, name, stop):
    vdd = ngspice.corner()["vdd"]
    name = name or f"trial_t{tail_code:02d}_b{band:02d}"
    folder = ngspice.workdir("osc_trim")
    circuit = _circuit(vctrl, band, tail_code, vdd, charge=TRIAL_CHARGE)
    probes = ["v(p5,n5)", "v(p7,n7)", "v(p8,n8)", "v(p9,n9)", "v(p11,n11)", *PEAK_PROBES.values(),
              "v(xdetector.det,xdetector.rep)", "v(amp_ok)"]
    control = [_tran(stop, STEP_TRIAL), f"wrdata {name}.txt {' '.join(probes)}", "op",
               *[f"print i(Vitail{k})" for k in range(CELLS)]]
    log = ngspice.run(_deck(f"swo trim trial {name}", circuit, control), name, folder, timeout=3600)
    columns = ["tap5", "tap7", "centre", "tap9", "tap11", *PEAK_PROBES, "detector", "amp_ok"]
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", columns)
    start = stop - TRIAL_WINDOW
    amplitudes = {node: envelope(t, s[node], start) for node in ("tap5", "tap7", "centre", "tap9", "tap11")}
    amp_ok = detector_settled(t, s["detector"], s["amp_ok"], vdd, stop)
    result = dict(tail_code=tail_code, band=band, amplitude_v=amplitudes["centre"], amplitudes=amplitudes,
                  detector_mv=1e3 * float(np.mean(s["detector"][t >= stop - 1e-9])), amp_ok=amp_ok,
                  **peak_voltage(s))
    # Within a few millivolts of its threshold the comparator's own offset decides, so only a clear
    # difference must agree with amp_ok.
    if abs(result["detector_mv"]) > DETECTOR_MARGIN and cell_detector(result) != amp_ok:
        raise measure.MeasurementError(f"{name}: amp_ok is {int(amp_ok)} but the comparator inputs differ by "
                                       f"{result['detector_mv']:+.1f} mV")
    currents = [abs(v) for v in _printed(log, [f"i(vitail{k})" for k in range(CELLS)])]
    result["tail_ma"] = 4e3 * sum(currents)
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


def trim_order(decide_at, lowest=0, highest=TAIL_CODES - 1, step=2):
    """Upward trim: codes lowest, lowest+step, ... until one passes, then the code below it.

    Returns the lowest passing code found and the codes tried. A controller's successive
    approximation starts at code 16, which swings the line past the oxide limit at the fast
    corner, so the search climbs from the bottom and never passes the target by more than
    one step.
    """
    tried = []
    codes = list(range(lowest, highest + 1, step))
    if codes[-1] != highest:
        codes.append(highest)
    for code in codes:
        tried.append(code)
        if decide_at(code):
            below = code - 1
            if below >= lowest and below not in tried:
                tried.append(below)
                if decide_at(below):
                    return below, tried
            return code, tried
    return None, tried


def trim(band=16, workers=3, trials=None):
    """Tail trim at band 16 on the amplitude_detector cell, in the controller's order of codes.

    Trials are independent starts, so the next WORKERS codes of the climb run side by side and
    the decisions are then taken one by one in the controller's order.
    """
    trials = {} if trials is None else trials
    ladder = list(range(0, TAIL_CODES, 2))
    if ladder[-1] != TAIL_CODES - 1:
        ladder.append(TAIL_CODES - 1)

    def decide_at(code):
        if code not in trials:
            batch = [c for c in ladder if c >= code][:workers] if code in ladder else [code]
            with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
                jobs = {c: pool.submit(trial, c, band=band) for c in batch if c not in trials}
                trials.update({c: job.result() for c, job in jobs.items()})
        return trials[code]["amp_ok"]

    code, tried = trim_order(decide_at)
    summary = dict(codes_tried=tried, codes_run=sorted(trials),
                   trial_amplitudes_mv={c: 1e3 * trials[c]["amplitude_v"] for c in tried},
                   peak_line_v_search=max(trials[c]["peak_line_v"] for c in tried),
                   peak_device_v_search=max(trials[c]["peak_device_v"] for c in tried))
    final = trials[code if code is not None else tried[-1]]
    summary.update(tail_code=code, tail_ma=final["tail_ma"], amp_centre_mv=1e3 * final["amplitude_v"],
                   amp_mid_mv=1e3 * min(final["amplitudes"]["tap7"], final["amplitudes"]["tap9"]),
                   tap_ratio=min(final["amplitudes"][k] for k in ("tap5", "tap7", "tap9", "tap11"))
                   / final["amplitudes"]["centre"], above_target=threshold_detector(final))
    return summary


def first_trial_peak(tail_code=TRIM_CODE_FIRST, trials=None):
    """Peak voltages of a successive-approximation trim's first trial (code 16, band 16), reusing the
    upward trim's trial at that code when it ran one."""
    result = (trials or {}).get(tail_code) or trial(tail_code, name=f"first_trial_t{tail_code:02d}")
    return dict(tail_code=tail_code, tail_ma=result["tail_ma"], amplitude_mv=1e3 * result["amplitude_v"],
                peak_line_v=result["peak_line_v"], peak_device_v=result["peak_device_v"],
                within_oxide_limit=result["peak_device_v"] <= OXIDE_LIMIT)


# Start margin

MARGIN_CHARGE = 1.5e-15
MARGIN_TIME = 2.2e-9
PAIR = "n.xswo.xsegment7.xm1.nsg13_lv_nmos"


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


def start_margin(tail_code, trimmed_ma, band=16, vctrl=VCTRL_MID, workers=2):
    """Cell gain over total loss at the tail code just below 0.8 of the trimmed current.

    One run has the bias at that code and grows at rate (gain - loss); the other has the segments'
    tail inputs grounded and decays at the loss rate alone. The gain over the loss is then
    1 + growth / decay. TRIMMED_MA is the bias's measured current at the trimmed code.
    """
    vdd = ngspice.corner()["vdd"]
    folder = ngspice.workdir("osc_margin")
    code = start_code(tail_code)

    # The passive line starts ten times higher, so the divider's own free-running pull stays small beside it.
    def run(label, tails_on, charge, window):
        circuit = _circuit(vctrl, band, code, vdd, charge=charge, tails_on=tails_on)
        name = f"margin_{label}"
        control = [_tran(window[1]), f"wrdata {name}.txt v(p8,n8)", "op",
                   *[f"print i(Vitail{k})" for k in range(CELLS)],
                   f"print @{PAIR}[gm]", f"print @{PAIR}[ids]"]
        log = ngspice.run(_deck(f"swo start margin {label}", circuit, control), name, folder, timeout=1800)
        t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
        return _growth_rate(t, s["centre"], *window), log

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        on = pool.submit(run, "on", True, MARGIN_CHARGE, (0.6e-9, MARGIN_TIME))
        off = pool.submit(run, "off", False, 10 * MARGIN_CHARGE, (0.3e-9, 1.4e-9))
        (growth, log), (decay, _) = on.result(), off.result()
    if decay >= 0:
        raise measure.MeasurementError("the line without gain does not decay")
    tail_ma = 4e3 * sum(abs(v) for v in _printed(log, [f"i(vitail{k})" for k in range(CELLS)]))
    gm, ids = _printed(log, [f"@{PAIR}[gm]".lower(), f"@{PAIR}[ids]".lower()])
    return dict(start_gain=1 + growth / -decay, growth_per_ns=growth * 1e-9, decay_per_ns=-decay * 1e-9,
                start_code=code, tail_ma=tail_ma, start_fraction=tail_ma / trimmed_ma, gm_id=gm / abs(ids),
                method="envelope growth of a tiny kick against the decay with the tails off")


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
