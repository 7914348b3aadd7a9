"""Standing-wave oscillator benches: tuning, start margin, taps, tail trim, peak voltage and mode 2."""

import concurrent.futures
import math
import os
import pathlib
import re
import threading

import numpy as np

import measure
import ngspice

SECTIONS = 16
CELLS = 8
TAP_NODES = (5, 7, 9, 11)
CENTRE = 8

# Nominal tail of the whole line: eight bias outputs of (5 + code) units of 3.9 uA at tt, mirrored 1:5
TAIL_BASE = 0.78e-3
TAIL_STEP = 0.156e-3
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

# Time step: 50 a cycle at 8 GHz, as in the loop bench's whole-IP runs, and 50 a cycle of mode 2 in its
# own runs. Trapezoidal steps read the line low by (omega h)^2/12, 0.13% here against 0.08% at 2 ps.
STEP = 2.5e-12
STEP_MODE2 = 1.2e-12
KICK_WIDTH = 5e-12
KICK_CHARGE = 25e-15

CELL_NETLISTS = ("swo_segment", "swo_slice", "track_varactor", "bias", "bandgap", "amplitude_detector",
                 "tap_buffer", "cml_divider")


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


def _circuit(vctrl, band, tail_code, vdd, kick=None, charge=KICK_CHARGE, tail_scale=None, vtrack=VTRACK_PRESET):
    missing = [cell for cell in ("swo_segment", "swo_slice", "track_varactor") if not _has_cell(cell)]
    if missing:
        raise ngspice.SimulationError("missing cell netlist: " + ", ".join(missing))
    ports = ("p5 n5 p7 n7 p9 n9 p11 n11 p8 n8 vctrl vtrack " + " ".join(f"itail{k}" for k in range(CELLS))
             + " band0 band1 band2 band3 band4 vdd 0")
    tail, source = _tail_lines(tail_code, vdd, tail_scale)
    loads = _load_lines()
    lines = [ngspice.include("spice/swo.spice"),
             "Vsupply supply 0 {vdd}", f"Rsupply supply vdd {SUPPLY_R}",
             f"Vtune tune 0 {vctrl}", f"Rtune tune vctrl {VCTRL_R:g}",
             f"Vtrack_preset track_preset 0 {vtrack}", f"Rtrack track_preset vtrack {VTRACK_R:g}",
             *[f"V{name} {name} 0 {level}" for name, level in _levels(band, 5, "band", vdd).items()],
             *tail, *loads, *_kick_lines(kick_weights(1) if kick is None else kick, charge),
             f"Xswo {ports} swo"]
    return lines, source


def _deck(title, circuit, control):
    return "\n".join([f"* {title}", *_header(), *circuit, ".control", "set num_threads=1", *control,
                      ".endc", ".end", ""])


def _tran(stop, step=STEP, first=None):
    return f"tran {first or step:.3g} {stop:.4g} 0 {step:.3g}"


START_FAILURE = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def failed_at_start(message):
    """Whether ngspice gave up on its very first steps (under a picosecond into the run)."""
    match = START_FAILURE.search(message)
    return bool(match) and float(match.group(1)) < 1e-12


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
BANK_VCTRL = (0.3, 0.9)

# Chain settings. After bit 4 switches on the centre amplitude dips to about half and takes 3.2 ns
# to recover at fast, and after a vctrl step the varactors' bias ladder leaves a tail of about 1.4 ns,
# so each bit and the vctrl step get a dwell of their own. The start runs 6 ns because at slow the
# start of band 24 at 0.3 V held still for 2 ns and then moved 2.4 MHz near 4.5 ns, and the
# frequency still moves by 3 MHz in 0.5 ns at 3.5 ns into a slow start, while the trim's larger
# kick brings the amplitude up sooner. REFERENCE_WALK is the earlier uniform walk, kept for the
# settling comparison.
TUNING_WALK = dict(folder="osc_tuning", start=6.0e-9, kick=50e-15, dwell_vctrl=2.5e-9,
                   dwell_bits=(2.0e-9, 2.5e-9, 2.5e-9, 3.0e-9, 4.0e-9))
REFERENCE_WALK = dict(folder="osc_tuning_reference", start=5.0e-9, kick=25e-15, dwell_vctrl=4.5e-9,
                      dwell_bits=(3.0e-9,) * 5)


def _pwl(name, node, values, times):
    """Stepped levels at the given switching times, with EDGE transitions."""
    points = [f"0 {values[0]:.4g}"]
    for time, before, after in zip(times, values[:-1], values[1:]):
        if after != before:
            points.append(f"{time:.5g} {before:.4g} {time + EDGE:.5g} {after:.4g}")
    return f"V{name} {node} 0 pwl({' '.join(points)})"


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


def tuning(tail_code=None, workers=3, settings=None):
    """Settled frequency at every band code at vctrl 0.3 and 0.9 V, from the bank's symmetric chains.

    A bit that switches off kicks its switch nodes below VSS, and the weak pull-ups take 15 to 20 ns
    to bring them back, while a bit that switches on settles in about 1.5 ns. So the five bits are
    walked in the ten chains of a symmetric chain decomposition, each a fresh start whose every step
    switches exactly one bit on, with vctrl swinging between 0.3 and 0.9 V at every code. Every point
    must pass settled_point. TAIL_CODE is the trimmed code; without it the trim runs first. SETTINGS
    (TUNING_WALK by default) sets the start, the kick and the dwells.
    """
    settings = TUNING_WALK if settings is None else settings
    vdd = ngspice.corner()["vdd"]
    tail_code = trim()["tail_code"] if tail_code is None else tail_code
    folder = ngspice.workdir(settings["folder"])
    chains = sorted(symmetric_chains(5), key=len, reverse=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = []
        for index, chain in enumerate(chains):
            cases, dwells = chain_cases(chain, dwell_bits=settings["dwell_bits"], dwell_vctrl=settings["dwell_vctrl"])
            jobs.append(pool.submit(walk, folder, f"chain{index}", cases, vdd, tail_code, dwells,
                                    start=settings["start"], charge=settings["kick"]))
        rows = [row for job in jobs for row in job.result()]
    return tuning_table(rows, tail_code)


def tuning_table(rows, tail_code):
    """Range, least overlap and least step of the bank from the chains' settled points."""
    def pick(vctrl, band):
        found = [r for r in rows if r["vctrl"] == vctrl and r["band"] == band]
        if len(found) != 1:
            raise measure.MeasurementError(f"tuning: {len(found)} points at band {band}, {vctrl} V")
        return found[0]

    low = [pick(BANK_VCTRL[0], b)["f_ghz"] for b in range(BAND_CODES)]
    high = [pick(BANK_VCTRL[1], b)["f_ghz"] for b in range(BAND_CODES)]
    share, where = overlap(low, high)
    ratio_low, step_low = step_ratio(low)
    ratio_high, step_high = step_ratio(high)
    return dict(fmin_ghz=min(low + high), fmax_ghz=max(low + high), overlap_pct=100 * share, overlap_code=where,
                step_ratio=min(ratio_low, ratio_high), step_code=step_low if ratio_low <= ratio_high else step_high,
                tail_code=tail_code, chord_hz_per_v=chord_slope(low, high),
                table=[dict(band=b, f_low_ghz=low[b], f_high_ghz=high[b],
                            amplitude_low_v=pick(BANK_VCTRL[0], b)["amplitude_v"],
                            amplitude_high_v=pick(BANK_VCTRL[1], b)["amplitude_v"])
                       for b in range(BAND_CODES)])


def chord_slope(low, high, levels=BANK_VCTRL):
    """Steepest chord of the line's tuning, (f at the high level - f at the low level) over the levels'
    difference, in Hz/V over every band; LOW and HIGH are in GHz."""
    if len(low) != len(high) or not low:
        raise ValueError("chord slope needs two equal tables")
    if not np.all(np.isfinite(np.concatenate([low, high]))):
        raise ValueError("chord slope: a frequency is missing")
    slopes = [(f_high - f_low) * 1e9 / (levels[1] - levels[0]) for f_low, f_high in zip(low, high)]
    if min(slopes) <= 0:
        raise ValueError("chord slope: the line does not rise with vctrl in every band")
    return max(slopes)


# Settled walks

WALK_START = 5.0e-9
DWELL_BIT = 3.0e-9
DWELL_VCTRL = 4.5e-9
WALK_WINDOW = 0.5e-9
SETTLED_MHZ = 1.5
SETTLED_SHARE = 0.015
KVCO_POINTS = (0.35, 0.45, 0.55, 0.6, 0.65, 0.75, 0.85)
KVCO_AT = (0.4, 0.5, 0.6, 0.7, 0.8)
KVCO_DWELL = 4.0e-9
KVCO_WINDOW = 1.0e-9
KVCO_SETTLED_MHZ = 0.3
TRACK_POINTS = (0.2, 1.0)
TRACK_TIME = 9e-9
BAND_START = 6e-9


def symmetric_chains(bits):
    """The symmetric chain decomposition of the codes of BITS bits (de Bruijn's construction): chains of
    codes, each step setting one more bit, that together hold every code exactly once."""
    if bits < 1:
        raise ValueError("symmetric chains need at least one bit")
    chains = [[0, 1]]
    for bit in range(1, bits):
        grown = []
        for chain in chains:
            grown.append(chain + [chain[-1] | 1 << bit])
            if len(chain) > 1:
                grown.append([code | 1 << bit for code in chain[:-1]])
        chains = grown
    return chains


def chain_cases(chain, levels=BANK_VCTRL, dwell_bits=(DWELL_BIT,) * 5, dwell_vctrl=DWELL_VCTRL):
    """(vctrl, band) cases for one chain and the dwell before each case after the first: both vctrl
    levels at every code, snaking so that each bit switches on with vctrl held. A bit step dwells
    DWELL_BITS[bit], a vctrl step DWELL_VCTRL."""
    if len(dwell_bits) != 5:
        raise ValueError("chain cases need one dwell for each of the five bits")
    cases, dwells = [], []
    for index, code in enumerate(chain):
        order = levels if index % 2 == 0 else levels[::-1]
        for level in order:
            if cases:
                before_level, before_code = cases[-1]
                if before_level != level:
                    dwells.append(dwell_vctrl)
                else:
                    changed = before_code ^ code
                    if before_code & ~code or bin(changed).count("1") != 1:
                        raise ValueError(f"chain step {before_code} to {code} does not switch exactly one bit on")
                    dwells.append(dwell_bits[changed.bit_length() - 1])
            cases.append((level, code))
    return cases, dwells


def settled_point(t, v, end, window, tolerance_mhz, share=SETTLED_SHARE):
    """Frequency and amplitude in the last WINDOW before END, checked against the window before it.

    A point whose frequency moved by more than TOLERANCE_MHZ or whose amplitude moved by more
    than SHARE between the two windows has not settled, and raises.
    """
    t, v = measure._waveforms(t, v=v)
    figures = []
    for stop in (end - window, end):
        w = _window(t, stop - window, stop)
        if np.count_nonzero(w) < 10:
            raise measure.MeasurementError(f"no samples in the window before {stop * 1e9:.3f} ns")
        figures.append((measure.frequency(t[w], v[w], 0.0), measure.amplitude(t[w], v[w])))
    (f_before, a_before), (f_after, a_after) = figures
    if abs(f_after - f_before) > tolerance_mhz * 1e6 or abs(a_after - a_before) > share * a_after:
        raise measure.MeasurementError(
            f"not settled at {end * 1e9:.2f} ns: {f_before / 1e9:.5f} then {f_after / 1e9:.5f} GHz, "
            f"{a_before * 1e3:.1f} then {a_after * 1e3:.1f} mV")
    return f_after, a_after


def walk(folder, name, cases, vdd, tail_code, dwells, window=WALK_WINDOW, tolerance_mhz=SETTLED_MHZ,
         vtrack=VTRACK_PRESET, start=WALK_START, charge=KICK_CHARGE, lead_in=False):
    """One transient through (vctrl, band) cases: a start from a kick of CHARGE on the first, then each
    case held for its dwell. Every case is read in its last window and checked for settling; with
    LEAD_IN the first case only gets the line going and is neither read nor returned."""
    if len(dwells) != len(cases) - 1:
        raise ValueError("walk: one dwell for each case after the first")
    ends = [start]
    for dwell in dwells:
        if dwell < 2 * window:
            raise ValueError("walk: a dwell shorter than the two windows of its settled check")
        ends.append(ends[-1] + dwell)
    circuit, _ = _circuit(cases[0][0], cases[0][1], tail_code, vdd, charge=charge, vtrack=vtrack)
    circuit = [line for line in circuit if not line.startswith(("Vband", "Vtune"))]
    circuit.append(_pwl("tune", "tune", [case[0] for case in cases], ends[:-1]))
    for bit in range(5):
        circuit.append(_pwl(f"band{bit}", f"band{bit}", [vdd * (case[1] >> bit & 1) for case in cases], ends[:-1]))
    control = [_tran(ends[-1]), f"wrdata {name}.txt v(p8,n8)"]
    try:
        ngspice.run(_deck(f"swo walk {name}", circuit, control), name, folder, timeout=3600)
    except ngspice.SimulationError as exc:
        # At tt on the 4.85 mm line every bank chain stopped 25 fs in on the bandgap's okb node, with
        # ngspice's first step taken from the 2.5 ps output step. The same deck runs when the output
        # step (which sets only the first step) is a tenth of the largest step.
        if not failed_at_start(str(exc)):
            raise
        name = f"{name}_start"
        control = [_tran(ends[-1], first=STEP / 10), f"wrdata {name}.txt v(p8,n8)"]
        ngspice.run(_deck(f"swo walk {name}", circuit, control), name, folder, timeout=3600)
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
    results = []
    for index, ((vctrl, band), end) in enumerate(zip(cases, ends)):
        if lead_in and index == 0:
            continue
        try:
            f, a = settled_point(t, s["centre"], end, window, tolerance_mhz)
        except measure.MeasurementError as exc:
            raise measure.MeasurementError(f"{name}, band {band} at {vctrl} V: {exc}") from None
        results.append(dict(vctrl=vctrl, band=band, f_ghz=f / 1e9, amplitude_v=a))
    return results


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
    """Kvco in Hz/V at each of KVCO_AT from the frequencies at the vctrl values 50 mV either side."""
    found = {round(v, 3): f for v, f in points}
    table = {}
    for at in KVCO_AT:
        low, high = round(at - 0.05, 3), round(at + 0.05, 3)
        if low not in found or high not in found:
            raise ValueError(f"Kvco at {at} V needs frequencies at {low} and {high} V")
        if not (math.isfinite(found[low]) and math.isfinite(found[high])):
            raise ValueError(f"Kvco at {at} V: a frequency is not finite")
        table[at] = (found[high] - found[low]) / (high - low)
    return table


def track_span(f_track):
    """The smaller of the line's moves from vtrack 0.6 V to 0.2 V and to 1.0 V, in % of f at 0.6 V."""
    if any(v not in f_track or not math.isfinite(f_track[v]) or not f_track[v] > 0 for v in (0.2, 0.6, 1.0)):
        raise ValueError("track span needs finite frequencies at vtrack 0.2, 0.6 and 1.0 V")
    mid = f_track[0.6]
    return min(abs(f_track[v] - mid) / mid * 100 for v in TRACK_POINTS)


def controller_band(tail_code):
    """The band of the controller's search (band_search) from settled starts of the line at each
    trial's band, at 0.6 V and at the monitor's levels as the search asks for them."""
    vdd = ngspice.corner()["vdd"]
    folder = ngspice.workdir("osc_band")
    found, lock = {}, threading.Lock()

    def frequency(band, vctrl):
        key = (band, round(vctrl, 3))
        with lock:
            if key in found:
                return found[key]
        name = f"band{band:02d}_{round(vctrl * 1000)}"
        row = walk(folder, name, [(vctrl, band)], vdd, tail_code, [], start=BAND_START)[0]
        with lock:
            found[key] = row["f_ghz"] * 1e9
        return found[key]

    band, trials = band_search(lambda band: frequency(band, VCTRL_MID), frequency)
    return band, trials, found


def kvco_walk(tail_code, band):
    """Settled frequencies at KVCO_POINTS in one walk at BAND, and Kvco at KVCO_AT from them."""
    vdd = ngspice.corner()["vdd"]
    folder = ngspice.workdir("osc_kvco")
    cases = [(vctrl, band) for vctrl in KVCO_POINTS]
    rows = walk(folder, f"kvco_b{band:02d}", cases, vdd, tail_code, [KVCO_DWELL] * (len(cases) - 1),
                KVCO_WINDOW, KVCO_SETTLED_MHZ)
    points = [(r["vctrl"], r["f_ghz"] * 1e9) for r in rows]
    return dict(band=band, points=points, kvco_hz_per_v=kvco_table(points))


def track_run(vtrack, band, tail_code, vctrl=VCTRL_MID):
    """Settled line frequency from a start at VTRACK with band and vctrl held, and the current that
    the preset source gives vtrack at the operating point."""
    vdd = ngspice.corner()["vdd"]
    folder = ngspice.workdir("osc_track")
    name = f"track_b{band:02d}_{round(vtrack * 100):03d}"
    circuit, _ = _circuit(vctrl, band, tail_code, vdd, vtrack=vtrack)
    control = [_tran(TRACK_TIME), f"wrdata {name}.txt v(p8,n8)", "op", "print i(Vtrack_preset)"]
    log = ngspice.run(_deck(f"swo track varactor {name}", circuit, control), name, folder, timeout=3600)
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
    f, a = settled_point(t, s["centre"], TRACK_TIME, KVCO_WINDOW, KVCO_SETTLED_MHZ)
    return dict(vtrack=vtrack, f_ghz=f / 1e9, amplitude_v=a, leakage_a=-_printed(log, ["i(vtrack_preset)"])[0])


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

TRIM_WORKERS = 3
TRIAL_WINDOW = 0.6e-9
TRIAL_CHARGE = 25e-15
TRIM_KICK = 50e-15
LINE_TIMES = (4e-9, 8e-9)
LINE_SHORT = 2e-9
LINE_SETTLED = 0.01
REPLAY_SEGMENT = 1.2e-9
REPLAY_GRID = 2.5e-12
REPLAY_TIMES = (12e-9, 60e-9)
DETECTOR_SETTLE = 4e-9
DETECTOR_DRIFT = 2e-3
DETECTOR_MARGIN = 3.0
MIRROR = 5
PEAK_PROBES = {
    "line_p8": "v(p8)", "line_n8": "v(n8)", "line_p7": "v(p7)", "line_n7": "v(n7)",
    "line_p9": "v(p9)", "line_n9": "v(n9)",
    "source7": "v(xswo.xsegment7.source)", "vctrl": "v(vctrl)",
    "bank7_p": "v(xswo.xsegment7.bank4_p)", "bank7_n": "v(xswo.xsegment7.bank4_n)",
}


class DetectorUnsettled(measure.MeasurementError):
    pass


def cell_detector(result):
    """amp_ok of a trial, as the amplitude_detector cell settled on the trial's own waveform."""
    if "amp_ok" not in result:
        raise ngspice.SimulationError("trial ran without the amplitude_detector cell")
    return bool(result["amp_ok"])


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


def envelope_trend(t, v, stop, window=TRIAL_WINDOW, share=LINE_SETTLED):
    """'settled', 'rising' or 'falling', from the amplitude in the last WINDOW before STOP against
    the window before it."""
    before = envelope(t, v, stop - 2 * window, stop - window)
    after = envelope(t, v, stop - window, stop)
    if not (math.isfinite(before) and math.isfinite(after)):
        raise measure.MeasurementError("envelope: NaN amplitude")
    if abs(after - before) <= share * max(after, before):
        return "settled"
    return "rising" if after > before else "falling"


def whole_periods(t, p, n, length=REPLAY_SEGMENT):
    """The last whole periods of the differential P - N within LENGTH before the end: (start, stop)
    at two rising zero crossings."""
    t, p, n = measure._waveforms(t, p=p, n=n)
    d = p - n
    rising = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    if rising.size < 3:
        raise measure.MeasurementError("replay: fewer than two periods in the trial")
    crossings = t[rising] - d[rising] * (t[rising + 1] - t[rising]) / (d[rising + 1] - d[rising])
    stop = crossings[-1]
    inside = crossings[crossings >= stop - length]
    if inside.size < 2:
        raise measure.MeasurementError("replay: no whole period in the segment")
    return float(inside[0]), float(stop)


def replay_points(t, p, n, start, stop, duration, grid=REPLAY_GRID):
    """PWL points of P and N between START and STOP, resampled on an even grid that divides the
    segment exactly and repeated for DURATION; also the grid step."""
    count = max(2, math.ceil((stop - start) / grid))
    step = (stop - start) / count
    phase = start + step * np.arange(count)
    p_segment, n_segment = np.interp(phase, t, p), np.interp(phase, t, n)
    repeats = math.ceil(duration / (stop - start)) + 1
    times = step * np.arange(count * repeats)
    return times, np.tile(p_segment, repeats), np.tile(n_segment, repeats), step


def _pwl_source(name, node, times, values):
    pairs = [f"{time:.6g} {value:.6g}" for time, value in zip(times, values)]
    lines = [f"V{name} {node} 0 pwl("]
    for index in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[index:index + 8]))
    lines.append("+ )")
    return lines


def detector_settled(t, difference, amp_ok, vdd, stop, settle=DETECTOR_SETTLE, drift=DETECTOR_DRIFT):
    """amp_ok as a bool once the detector has stopped moving over the last SETTLE before STOP.

    amp_ok must stay on one side of VDD/2, and the comparator's input difference must move by less
    than DRIFT between the first and the last nanosecond of that span.
    """
    t, difference, amp_ok = measure._waveforms(t, difference=difference, amp_ok=amp_ok)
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


def replay(t, p, n, name, folder):
    """The trial's centre waveform, whole periods from its end, replayed into the detector alone
    until amp_ok settles: amp_ok and the comparator's input difference in mV.

    The comparator slews slowly for a few millivolts of overdrive, so an unsettled detector, or one
    whose amp_ok disagrees with a difference beyond DETECTOR_MARGIN, runs again for longer; only a
    second failure stops the bench.
    """
    vdd = ngspice.corner()["vdd"]
    start, stop = whole_periods(t, p, n)
    for attempt, duration in enumerate(REPLAY_TIMES):
        times, p_values, n_values, step = replay_points(t, p, n, start, stop, duration)
        label = f"{name}_replay{attempt}"
        circuit = ["Vsupply vdd 0 {vdd}", *_pwl_source("p", "p8", times, p_values),
                   *_pwl_source("n", "n8", times, n_values), "Xdetector p8 n8 amp_ok vdd 0 amplitude_detector"]
        control = [_tran(duration, step), f"wrdata {label}.txt v(xdetector.det,xdetector.rep) v(amp_ok)"]
        ngspice.run(_deck(f"detector replay {label}", circuit, control), label, folder, timeout=1800)
        rt, rs = ngspice.read_table(ngspice.rundir(folder, label) / f"{label}.txt", ["detector", "amp_ok"])
        try:
            amp_ok = detector_settled(rt, rs["detector"], rs["amp_ok"], vdd, duration)
            difference = 1e3 * float(np.mean(rs["detector"][rt >= duration - 1e-9]))
            if abs(difference) > DETECTOR_MARGIN and (difference > 0) != amp_ok:
                raise DetectorUnsettled(f"amp_ok is {int(amp_ok)} but the comparator inputs differ by "
                                        f"{difference:+.1f} mV")
            return amp_ok, difference
        except DetectorUnsettled as exc:
            if attempt == len(REPLAY_TIMES) - 1:
                raise measure.MeasurementError(f"{name}: detector not settled in {duration * 1e9:.0f} ns "
                                               f"of replay: {exc}") from None


def line_run(tail_code, band=16, vctrl=VCTRL_MID, name=None, stop=LINE_TIMES[0], charge=TRIM_KICK):
    """The line at TAIL_CODE from a kick: amplitudes and peak voltages in its last window, its envelope
    trend, the measured tail current and the centre's waveforms for a replay."""
    vdd = ngspice.corner()["vdd"]
    name = name or f"line_t{tail_code:02d}_b{band:02d}"
    folder = ngspice.workdir("osc_trim")
    circuit, source = _circuit(vctrl, band, tail_code, vdd, charge=charge)
    probes = ["v(p5,n5)", "v(p7,n7)", "v(p8,n8)", "v(p9,n9)", "v(p11,n11)", *PEAK_PROBES.values()]
    control = [_tran(stop), f"wrdata {name}.txt {' '.join(probes)}", "op",
               *[f"print i(Vitail{k})" for k in range(CELLS)]]
    log = ngspice.run(_deck(f"swo trim trial {name}", circuit, control), name, folder, timeout=1800)
    columns = ["tap5", "tap7", "centre", "tap9", "tap11", *PEAK_PROBES]
    t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", columns)
    start = stop - TRIAL_WINDOW
    amplitudes = {node: envelope(t, s[node], start) for node in ("tap5", "tap7", "centre", "tap9", "tap11")}
    currents = [abs(v) for v in _printed(log, [f"i(vitail{k})" for k in range(CELLS)])]
    return dict(tail_code=tail_code, band=band, tail_source=source, amplitude_v=amplitudes["centre"],
                amplitudes=amplitudes, trend=envelope_trend(t, s["centre"], stop), line_ns=stop * 1e9,
                tail_ma=MIRROR * 1e3 * sum(currents), waves=(t, s["line_p8"], s["line_n8"]), folder=folder,
                name=name, **peak_voltage(s))


def trial(tail_code, band=16, vctrl=VCTRL_MID, name=None, short=False):
    """One trim trial: the line from a kick until its envelope settles, then its own centre waveform
    replayed into the detector alone until amp_ok settles.

    A trial is taken when the line has settled, when it falls with amp_ok low (its level only drops
    further) or when it rises with amp_ok high. Otherwise the line runs again for longer, and a line
    that is still undecided then stops the bench. With SHORT the line first runs only LINE_SHORT,
    which is taken only when it falls with amp_ok low; any other outcome goes on as without it.
    """
    name = name or f"trial_t{tail_code:02d}_b{band:02d}"
    times = [(LINE_SHORT, "short")] if short else []
    times += list(zip(LINE_TIMES, range(len(LINE_TIMES))))
    for stop, label in times:
        result = line_run(tail_code, band, vctrl, f"{name}_{label}", stop)
        amp_ok, difference = replay(*result["waves"], result["name"], result["folder"])
        if label == "short":
            taken = result["trend"] == "falling" and not amp_ok
        else:
            taken = result["trend"] == "settled" or (result["trend"] == "falling") != amp_ok
        if taken:
            result.update(amp_ok=amp_ok, detector_mv=difference)
            del result["waves"]
            return result
    raise measure.MeasurementError(f"{name}: the line is still {result['trend']} after {stop * 1e9:.0f} ns with "
                                   f"amp_ok {int(amp_ok)}")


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


def trim(detector=None, band=16, workers=TRIM_WORKERS, trials=None, short=True):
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
    trials = {} if trials is None else trials
    running = {}
    climb = climb_codes()
    step = climb[1] - climb[0]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    alive = []

    # Lines at the bottom codes die away within 2 ns, so trials start short until one does not fall.
    def start(code):
        if code not in running:
            running[code] = pool.submit(trial, code, band=band, short=short and not alive)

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
        if trials[code]["trend"] != "falling":
            alive.append(code)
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
        return dict(tail_code=None, detector=detector.__name__, codes_tried=tried, codes_run=sorted(running),
                    trial_runs=runs,
                    trial_amplitudes_mv={c: 1e3 * trials[c]["amplitude_v"] for c in tried},
                    amp_centre_mv=1e3 * top["amplitude_v"],
                    amp_mid_mv=1e3 * min(top["amplitudes"]["tap7"], top["amplitudes"]["tap9"]),
                    peak_line_v_search=max(trials[c]["peak_line_v"] for c in tried),
                    peak_device_v_search=max(trials[c]["peak_device_v"] for c in tried))
    final = trials[code]
    return dict(tail_code=code, tail_ma=final["tail_ma"], tail_source=final["tail_source"],
                detector=detector.__name__, codes_tried=tried, codes_run=sorted(running), trial_runs=runs,
                trial_amplitudes_mv={c: 1e3 * trials[c]["amplitude_v"] for c in tried},
                amp_centre_mv=1e3 * final["amplitude_v"],
                amp_mid_mv=1e3 * min(final["amplitudes"]["tap7"], final["amplitudes"]["tap9"]),
                tap_ratio=min(final["amplitudes"][k] for k in ("tap5", "tap7", "tap9", "tap11"))
                / final["amplitudes"]["centre"],
                peak_line_v_search=max(trials[c]["peak_line_v"] for c in tried),
                peak_device_v_search=max(trials[c]["peak_device_v"] for c in tried))


def first_trial_peak(tail_code=TRIM_CODE_FIRST, trials=None):
    """Peak voltages of a successive-approximation trim's first trial (code 16, band 16), from the
    upward trim's trial at that code when it ran one, else from a line run of its own."""
    result = (trials or {}).get(tail_code) or line_run(tail_code, name=f"first_trial_t{tail_code:02d}")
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


PAIR = "n.xswo.xsegment7.xm1.nsg13_lv_nmos"


def start_margin(tail_code, trimmed_ma, fraction=0.8, band=16, vctrl=VCTRL_MID, workers=2):
    """Cell gain over total loss at the tail code just below FRACTION of the trimmed current.

    One run has the bias at that code and grows at rate (gain - loss); the other has the tails off
    and decays at the loss rate alone. The gain over the loss is then 1 + growth / decay. The first
    run's operating point gives the bias's tail current and the gm/Id of a pair device at node 7.
    TRIMMED_MA is the trim's measured current at the trimmed code.
    """
    vdd = ngspice.corner()["vdd"]
    folder = ngspice.workdir("osc_margin")
    code = margin_code(tail_code, fraction)

    # The passive line starts ten times higher, so the divider's own free-running pull stays small beside it.
    def run(label, scale, charge, window):
        circuit, _ = _circuit(vctrl, band, code, vdd, charge=charge, tail_scale=scale)
        name = f"margin_{label}"
        control = [_tran(window[1]), f"wrdata {name}.txt v(p8,n8)"]
        if scale is None:
            control += ["op", *[f"print i(Vitail{k})" for k in range(CELLS)], f"print @{PAIR}[gm]",
                        f"print @{PAIR}[ids]"]
        log = ngspice.run(_deck(f"swo start margin {label}", circuit, control), name, folder, timeout=1800)
        t, s = ngspice.read_table(ngspice.rundir(folder, name) / f"{name}.txt", ["centre"])
        return _growth_rate(t, s["centre"], *window), log

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        on = pool.submit(run, "on", None, MARGIN_CHARGE, (0.6e-9, MARGIN_TIME))
        off = pool.submit(run, "off", [0.0] * CELLS, 10 * MARGIN_CHARGE, (0.3e-9, 1.4e-9))
        (growth, log), (decay, _) = on.result(), off.result()
    if decay >= 0:
        raise measure.MeasurementError("the line without gain does not decay")
    tail_ma = MIRROR * 1e3 * sum(abs(v) for v in _printed(log, [f"i(vitail{k})" for k in range(CELLS)]))
    gm, ids = _printed(log, [f"@{PAIR}[gm]".lower(), f"@{PAIR}[ids]".lower()])
    return dict(start_gain=1 + growth / -decay, growth_per_ns=growth * 1e-9, decay_per_ns=-decay * 1e-9,
                margin_code=code, tail_ma=tail_ma, start_fraction=tail_ma / trimmed_ma, gm_id=gm / abs(ids),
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


# Settling comparison

LIMITS = (ngspice.ROOT / "signoff" / "boomspine.limits.toml", ngspice.ROOT / "signoff" / "boomspine.toml")
SETTLING_SHARE = 0.1


def row_limits(paths=LIMITS):
    """(min, max) of every spec row by row name and by figure, from the specification's limits and the
    project's own rows."""
    import tomllib
    limits = {}
    specs = [spec for path in paths for spec in tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])]
    for spec in specs:
        bounds = (spec.get("min"), spec.get("max"))
        if bounds == (None, None):
            continue
        limits[spec["name"]] = bounds
        limits[spec["figure"]] = bounds
    return limits


def margin(value, bounds):
    """Distance of VALUE inside its nearest limit; negative outside."""
    if not (isinstance(value, float) and math.isfinite(value)):
        raise measure.MeasurementError(f"margin: value is not finite ({value!r})")
    low, high = bounds
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise ValueError("margin: a row without limits")
    return min(sides)


def settling_shifts(old, new, limits, share=SETTLING_SHARE, only=None):
    """Old and new figures against the old one's margin: a row per figure of OLD that has limits.

    A figure missing from NEW, one whose old value already misses its limit (no margin to share)
    or one that moved by more than SHARE of that margin fails; ONLY, when given, names the figures
    to compare.
    """
    rows, failed = [], []
    for name, before in old.items():
        if name not in limits or (only is not None and name not in only):
            continue
        if name not in new:
            raise measure.MeasurementError(f"settling: {name} is missing from the new run")
        room = margin(before, limits[name])
        after = new[name]
        moved = after - before if math.isfinite(after) else math.nan
        ok = room > 0 and abs(moved) <= share * room
        rows.append(dict(name=name, old=before, new=after, shift=moved, margin=room, ok=ok))
        if not ok:
            failed.append(name)
    if not rows:
        raise measure.MeasurementError("settling: no figure with limits to compare")
    return rows, failed


def run_values(folder):
    """Row values of a finished signoff run: {row: value} from its spec/values.csv."""
    import csv
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise measure.MeasurementError(f"settling: no values in {path}")
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values[row["row"]] = float(row["value"])
    if not values:
        raise measure.MeasurementError(f"settling: {path} holds no rows")
    return values


def _print_shifts(rows, failed, title):
    print(title)
    print("| figure | old | new | shift | margin | shift over margin |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['name']} | {row['old']:.5g} | {row['new']:.5g} | {row['shift']:+.3g} | {row['margin']:.4g} | "
              f"{abs(row['shift']) / row['margin']:.3f} |")
    print("within a tenth of every margin" if not failed else "not within a tenth of its margin: "
          + ", ".join(failed))
    return 1 if failed else 0


def settling_rerun(tail_code=None):
    """The reference walk and the tuning walk on the same cells at the run's corner, compared."""
    tail_code = trim()["tail_code"] if tail_code is None else tail_code
    if tail_code is None:
        raise measure.MeasurementError("settling: no tail code reaches the detector's threshold")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        old, new = pool.map(lambda settings: tuning(tail_code, settings=settings), (REFERENCE_WALK, TUNING_WALK))
    names = ("fmin_ghz", "fmax_ghz", "overlap_pct")
    limits = {name: bounds for name, bounds in row_limits().items() if name in {f"blocks.{n}" for n in names}}
    rows, failed = settling_shifts({f"blocks.{n}": old[n] for n in names}, {f"blocks.{n}": new[n] for n in names},
                                   limits)
    return _print_shifts(rows, failed, f"tuning walks at {ngspice.corner()['name']}, tail code {tail_code}, "
                                       f"step ratio {old['step_ratio']:.3f} then {new['step_ratio']:.3f}")


def main(argv):
    if len(argv) >= 3 and argv[0] == "settling":
        rows, failed = settling_shifts(run_values(argv[1]), run_values(argv[2]), row_limits(),
                                       only=set(argv[3:]) or None)
        return _print_shifts(rows, failed, f"blocks runs {argv[1]} then {argv[2]}")
    if len(argv) in (1, 2) and argv[0] == "settling-rerun":
        return settling_rerun(int(argv[1]) if len(argv) == 2 else None)
    raise SystemExit("usage: osc.py settling OLD_RUN NEW_RUN [ROW...] | osc.py settling-rerun [TAIL_CODE]")


if __name__ == "__main__":
    import sys
    try:
        raise SystemExit(main(sys.argv[1:]))
    except (ngspice.SimulationError, measure.MeasurementError) as exc:
        raise SystemExit(f"settling: {exc}")
