#!/usr/bin/env python3
"""Held detector-and-pump bench: static offset, charge slope, dummy node, enable step and pump current."""

import sys
import time

import numpy as np

import decks
import ngspice

FREF = 250e6
PERIOD = 1 / FREF
ICP_CODE = 3
TAIL_CODE = 16
VCTRL_POINTS = (0.4, 0.6, 0.8)
REF_EDGE = 30e-12
CLOCK_EDGE = 46e-12
SOURCE_OHMS = 50
REF_WIRE = 15e-15
REF_PIN_WIRE = 3e-15
FB_WIRE = 3e-15
STEP = 1e-12
MAX_STEP = 25e-12
DELAY_CYCLES = 6
SETTLE_CYCLES = 2
SEARCH_ERRORS = (-10e-12, -20e-12, 0.0, 10e-12, 20e-12)
SEARCH_CYCLES = 1
SLOPE_CYCLES = 2
OFFSET_SPAN = 10e-12
DUMMY_ERROR = 80e-12
LATE_CYCLES = 2
EARLY_CYCLES = 4
OFF_CYCLES = 3
ENABLE_CYCLES = 2
PULSE_TAIL = 60e-12
PLACEMENT_TOLERANCE = 3e-12
SWEEP_ERRORS = tuple(step * 20e-12 for step in range(-4, 5))
SWEEP_CYCLES = 4
STATIC_POINTS = (0.4, 0.6, 0.8)
STATIC_STATES = {"up": (1, 0, 1), "down": (0, 1, 1), "idle": (0, 0, 1), "disabled": (0, 0, 0)}


class MeasurementError(ValueError):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# Measurements

def _series(name, values, length=None):
    if values is None:
        raise MeasurementError(f"{name}: missing")
    array = np.asarray(values, dtype=float) if not isinstance(values, (str, bytes)) else None
    if array is None or array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name}: need a 1-D array of at least two samples")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite samples")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name}: {array.size} samples against {length} time points")
    return array


def window_charge(t, current, start, stop):
    """Integral of CURRENT over [start, stop], with the ends interpolated."""
    t = _series("t", t)
    current = _series("current", current, t.size)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("t: time must increase")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    return float(np.interp(stop, t, cumulative) - np.interp(start, t, cumulative))


def zero_charge_error(errors, charges):
    """Phase error at which the net charge per cycle is zero, from a straight-line fit.

    The charge must rise with the error (fb later gives more up charge). The zero may lie at most
    one span outside the searched errors, because the bench checks the line only that far.
    """
    errors = _series("errors", errors)
    charges = _series("charges", charges, errors.size)
    if np.unique(errors).size < 2:
        raise MeasurementError("errors: need at least two different values")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise MeasurementError(f"charge falls as fb comes later (slope {slope:.3g} C/s)")
    zero = -intercept / slope
    span = errors.max() - errors.min()
    if not errors.min() - span <= zero <= errors.max() + span:
        raise MeasurementError(f"zero-charge error {zero * 1e12:.2f} ps is more than one span outside the "
                               f"searched {errors.min() * 1e12:.1f} to {errors.max() * 1e12:.1f} ps")
    return float(zero), float(slope)


def linearity(errors, charges, up_current, down_current):
    """Charge per cycle over the static current times the error, for every step but the one at zero.

    Both are taken from the step nearest zero error, which must lie within 5 ps of it. A later fb
    (positive error) is set against the up current and an earlier one against the down current,
    both given as positive magnitudes.
    """
    errors = _series("errors", errors)
    charges = _series("charges", charges, errors.size)
    if not (up_current > 0 and down_current > 0):
        raise MeasurementError(f"static currents must be positive (up {up_current:.3g} A, down {down_current:.3g} A)")
    base = int(np.argmin(np.abs(errors)))
    if abs(errors[base]) > 5e-12:
        raise MeasurementError(f"no step within 5 ps of zero error (nearest {errors[base] * 1e12:.2f} ps)")
    shift = np.delete(errors - errors[base], base)
    if np.any(np.abs(shift) < 1e-12):
        raise MeasurementError("errors: two steps at the same error")
    if not (np.any(shift > 0) and np.any(shift < 0)):
        raise MeasurementError("errors: the sweep needs steps of both signs")
    net = np.delete(charges - charges[base], base)
    current = np.where(shift > 0, up_current, down_current)
    return np.delete(errors, base), net / (current * shift)


def sign_slopes(errors, charges):
    """Least-squares charge per cycle against the error, for late and for early fb, in C/s.

    Each sign is fitted over the step nearest zero, which must lie within 5 ps of it, and at least
    two steps of its own sign, so a search at 0, +-10 and +-20 ps gives two fits of three points.
    """
    errors = _series("errors", errors)
    charges = _series("charges", charges, errors.size)
    base = int(np.argmin(np.abs(errors)))
    if abs(errors[base]) > 5e-12:
        raise MeasurementError(f"no step within 5 ps of zero error (nearest {errors[base] * 1e12:.2f} ps)")
    if np.any(np.diff(np.sort(errors)) < 1e-12):
        raise MeasurementError("errors: two steps at the same error")
    others = np.delete(np.arange(errors.size), base)
    shift = errors[others] - errors[base]

    slopes = []
    for sign, name in ((1, "late"), (-1, "early")):
        own = others[sign * shift > 0]
        if own.size < 2:
            raise MeasurementError(f"{name} fb: {own.size} steps besides the one at zero, need two")
        chosen = np.concatenate([[base], own])
        slopes.append(float(np.polyfit(errors[chosen], charges[chosen], 1)[0]))
    return tuple(slopes)


def farthest_from_one(ratios):
    """The ratio farthest from 1 either way."""
    if ratios is None or isinstance(ratios, (str, bytes)):
        raise MeasurementError("ratios: missing")
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise MeasurementError(f"ratios: need finite values, got {ratios}")
    return float(ratios[np.argmax(np.abs(ratios - 1))])


def pulse_windows(t, up, dn, level, tail=PULSE_TAIL):
    """Intervals where up or dn is above LEVEL, each held open TAIL longer."""
    t = _series("t", t)
    up = _series("up", up, t.size)
    dn = _series("dn", dn, t.size)
    active = (up > level) | (dn > level)
    change = np.diff(active.astype(int))
    starts = list(t[1:][change > 0])
    stops = list(t[1:][change < 0])
    if active[0]:
        starts.insert(0, t[0])
    if active[-1]:
        stops.append(t[-1])
    return [(a, min(b + tail, t[-1])) for a, b in zip(starts, stops)]


def pulse_widths(t, v, level, starts):
    """Width of the pulse of V that rises within a quarter period after each start time."""
    rises = rising_crossings(t, v, level)
    falls = rising_crossings(t, -_series("v", v, np.size(t)), -level)
    widths = []
    for start in starts:
        rise = rises[(rises > start) & (rises < start + PERIOD / 4)]
        if rise.size != 1:
            raise MeasurementError(f"{rise.size} pulse starts after {start:.4g} s")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise MeasurementError(f"pulse at {rise[0]:.4g} s never ends")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def pulse_excursion(t, node, reference, windows):
    """Largest |node - reference| inside the windows."""
    t = _series("t", t)
    difference = _series("node", node, t.size) - _series("reference", reference, t.size)
    if not windows:
        raise MeasurementError("no pulse windows")
    worst = 0.0
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if not inside.any():
            raise MeasurementError(f"no samples in the pulse at {start:.4g} s")
        worst = max(worst, float(np.max(np.abs(difference[inside]))))
    return worst


def rising_crossings(t, v, level):
    t = _series("t", t)
    v = _series("v", v, t.size)
    index = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def rise_times(t, v, low, high, after=None):
    """LOW to HIGH time of every rising edge of V that reaches HIGH after the time AFTER."""
    t = _series("t", t)
    v = _series("v", v, t.size)
    if not low < high:
        raise MeasurementError(f"levels {low:.3g} and {high:.3g} V are in the wrong order")
    tops = rising_crossings(t, v, high)
    bottoms = rising_crossings(t, v, low)
    if after is not None:
        tops = tops[tops > after]
    if tops.size == 0:
        raise MeasurementError(f"no rising edge through {high:.3g} V")
    times = []
    for top in tops:
        before = bottoms[bottoms < top]
        if before.size == 0:
            raise MeasurementError(f"edge at {top:.4g} s has no start through {low:.3g} V")
        times.append(top - before[-1])
    return np.array(times)


def paired_errors(ref_edges, fb_edges, nominal):
    """fb minus ref time for every nominal ref edge, each edge found within a quarter period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = []
    for when in nominal:
        ref = ref_edges[np.abs(ref_edges - when) < PERIOD / 4]
        fb = fb_edges[np.abs(fb_edges - when) < PERIOD / 4]
        if ref.size != 1 or fb.size != 1:
            raise MeasurementError(f"edges near {when:.4g} s: {ref.size} ref, {fb.size} fb")
        errors.append(fb[0] - ref[0])
    return np.array(errors)


# Deck

def edge_source(name, node, edges, ramp, level="{vdd}"):
    """CMOS-level pulse train rising at EDGES (50% times), high for half a period."""
    points = ["0 0"]
    for edge in edges:
        fall = edge + PERIOD / 2
        points += [f"{edge - ramp / 2:.6e} 0", f"{edge + ramp / 2:.6e} {level}",
                   f"{fall - ramp / 2:.6e} {level}", f"{fall + ramp / 2:.6e} 0"]
    return [f"V{name} {name}_src 0 pwl(" + " ".join(points) + ")",
            f"R{name} {name}_src {node} {SOURCE_OHMS}"]


def receiver_lines(edges, supply="VDD"):
    """The reference from the bench's source over the long run into the receiver beside the detector,
    and the controller's two clock stages on the receiver's clock output."""
    return [*edge_source("ref", "ref_in", edges, REF_EDGE),
            f"Cref_wire ref_in 0 {REF_WIRE:.3g}",
            f"Xreceiver ref_in ref clk {supply} 0 ref_receiver",
            f"Cref_pin ref 0 {REF_PIN_WIRE:.3g}",
            "Xclock1 clk clk2 clk2b VDD 0 tspc_divider",
            "Cwclk2 clk2 0 2f",
            "Xclock2 clk2 clk4 clk4b VDD 0 tspc_divider",
            "Cwclk4 clk4 0 5f"]


def divider_lines(fbs, delay):
    """The divider's last two stages, clocked at 1 GHz so that fb rises DELAY after each group of four
    clock edges, which is placed at the fb time asked for."""
    clock = []
    for when in fbs:
        clock += [when - delay + j * PERIOD / 4 for j in range(4)]
    points = ["0 0"]
    for edge in clock:
        fall = edge + PERIOD / 8
        points += [f"{edge - CLOCK_EDGE / 2:.6e} 0", f"{edge + CLOCK_EDGE / 2:.6e} {{vdd}}",
                   f"{fall - CLOCK_EDGE / 2:.6e} {{vdd}}", f"{fall + CLOCK_EDGE / 2:.6e} 0"]
    return ["Vclock clock_src 0 pwl(" + " ".join(points) + ")",
            f"Rclock clock_src c1g {SOURCE_OHMS}",
            # wire loads as in the feedback divider
            "Cwc1g c1g 0 2f",
            "Xtspc3 c1g c500m c500mb VDD 0 tspc_divider",
            "Cwc500m c500m 0 2f",
            "Xtspc4 c500m fb fbb VDD 0 tspc_divider",
            f"Cfb_wire fb 0 {FB_WIRE:.3g}"]


def divider_start(vdd):
    # Both stages hold their state on a dynamic node while the clock is low, so the operating point
    # alone leaves the divider's phase to chance. Starting both outputs low makes the first clock
    # edge of every group the one that raises fb.
    return f".ic v(c500mb)={vdd:.4g} v(fbb)={vdd:.4g}"


def schedule():
    """Phase error of every reference edge, and the edges of each part of the run.

    The pump is disabled through the part "off" and enabled everywhere else. Each enable step is
    judged on the cycle it falls in and the next one, so "off" holds a settled disabled cycle between
    its two steps, and the search step at zero serves as the settled enabled state. The search moves
    by at most 20 ps a step, so that one cycle settles it, before the 80 ps steps for the dummy node.
    The early steps come last and get the longer part, because the dummy node's largest excursion
    builds up over them and is still growing in their fourth cycle at the slow corner.
    """
    plan, parts = [], {}

    def add(part, count, error):
        parts[part] = list(range(len(plan), len(plan) + count))
        plan.extend([error] * count)

    add("settle", SETTLE_CYCLES, 0.0)
    add("off", OFF_CYCLES, 0.0)
    add("on", ENABLE_CYCLES - 1, 0.0)
    for k, error in enumerate(SEARCH_ERRORS):
        add(f"search{k}", SEARCH_CYCLES, error)
    add("late", LATE_CYCLES, DUMMY_ERROR)
    add("early", EARLY_CYCLES, -DUMMY_ERROR)
    return plan, parts


def slope_schedule(cycles=SLOPE_CYCLES):
    """Settling cycles and the search alone with CYCLES a step, pump enabled throughout."""
    if cycles < 1:
        raise ValueError(f"slope schedule: {cycles} cycles a step")
    plan, parts = [0.0] * SETTLE_CYCLES, {"settle": list(range(SETTLE_CYCLES))}
    for k, error in enumerate(SEARCH_ERRORS):
        parts[f"search{k}"] = list(range(len(plan), len(plan) + cycles))
        plan.extend([error] * cycles)
    return plan, parts


def ref_time(k):
    return (k + 1.5) * PERIOD


def sweep_schedule():
    """Settling cycles, then every error of the sweep held for SWEEP_CYCLES, pump enabled throughout."""
    plan, parts = [0.0] * SETTLE_CYCLES, {}
    for k, error in enumerate(SWEEP_ERRORS):
        parts[f"step{k}"] = list(range(len(plan), len(plan) + SWEEP_CYCLES))
        plan.extend([error] * SWEEP_CYCLES)
    return plan, parts


def checked_run(text, name, folder):
    """ngspice.run, failing also when ngspice ignored part of the start state."""
    log = ngspice.run(text, name, folder)
    ignored = [line for line in log.splitlines() if "non-existent node" in line]
    if ignored:
        raise ngspice.SimulationError(f"{name}: {ignored[0].strip()}")
    return log


def input_delays(folder):
    """Delays into the detector's pins, from a short run of its inputs alone with every error zero:
    the divider's from the first of four clock edges to fb, and the receiver's from the source's
    edge to ref. Also the receiver's supply power."""
    plan = [0.0] * DELAY_CYCLES
    refs = [ref_time(k) for k in range(len(plan))]
    vdd = ngspice.corner()["vdd"]
    stop = ref_time(len(plan) - 1) + PERIOD
    text = "\n".join([
        "* delays into the detector",
        *ngspice.header_lines(),
        "Vdd VDD 0 {vdd}",
        "Vreceiver receiver_supply 0 {vdd}",
        *receiver_lines(refs, supply="receiver_supply"),
        *divider_lines(refs, 0.0),
        "Xpfd ref fb up upb dn dnb VDD 0 pfd",
        f".ic v(xpfd.qbu)={vdd:.4g} v(xpfd.qbd)={vdd:.4g}",
        divider_start(vdd),
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7",
        ".save v(ref) v(fb) i(Vreceiver)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "wrdata delay.txt v(ref) v(fb) i(Vreceiver)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    checked_run(text, "input_delays", folder)
    t, waves = ngspice.read_table(ngspice.rundir(folder, "input_delays") / "delay.txt", ["ref", "fb", "supply"])
    for name in ("ref", "fb"):
        if waves[name][0] > 0.1 * vdd:
            raise ngspice.SimulationError(f"input_delays: {name} starts at {waves[name][0]:.3f} V")
    divider = group_delay(rising_crossings(t, waves["fb"], vdd / 2), refs[2:])
    if not divider < PERIOD / 4:
        raise MeasurementError(f"fb rises {divider * 1e12:.0f} ps into its clock group, not on the first edge")
    reference = group_delay(rising_crossings(t, waves["ref"], vdd / 2), refs[2:])
    if not reference < PERIOD / 4:
        raise MeasurementError(f"ref reaches the detector {reference * 1e12:.0f} ps after the source's edge")

    power = supply_power(t, waves["supply"], vdd, refs[2] - PERIOD / 2, refs[-1] + PERIOD / 2)
    return dict(divider=divider, reference=reference, receiver_power=power)


def supply_power(t, current, vdd, start, stop):
    """Mean power that a supply delivers over [start, stop], from ngspice's current through its source,
    which is negative while the source delivers."""
    power = -vdd * window_charge(t, current, start, stop) / (stop - start)
    if not power > 0:
        raise MeasurementError(f"the supply takes {-power * 1e6:.3g} uW in, so its current is the wrong way round")
    return power


def run_stop(cycles, reference_delay):
    """End of a run of CYCLES, past the charge window of the last reference edge at the detector.

    The window ends half a period after that edge, so the run goes on a tenth of a period more,
    which also covers the stop time's rounding in the deck.
    """
    return ref_time(cycles - 1) + reference_delay + 0.6 * PERIOD


def fb_times(plan, reference_delay):
    """fb's time at the detector for each cycle: the reference's own time there plus the error asked for."""
    return [ref_time(k) + reference_delay + error for k, error in enumerate(plan)]


def group_delay(edges, groups):
    """Delay of the one rising edge after the start of each group, the same for every group within 1 ps."""
    edges = np.asarray(edges, dtype=float)
    delays = []
    for start in groups:
        after = edges[(edges >= start) & (edges < start + PERIOD)]
        if after.size != 1:
            raise MeasurementError(f"{after.size} rises in the group at {start:.4g} s")
        delays.append(after[0] - start)
    if np.ptp(delays) > 1e-12:
        raise MeasurementError(f"delay moves from {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))


def deck(vctrl, delays, plan=None, parts=None):
    if plan is None:
        plan, parts = schedule()
    refs = [ref_time(k) for k in range(len(plan))]
    fbs = fb_times(plan, delays["reference"])
    stop = run_stop(len(plan), delays["reference"])

    # enable falls and rises a quarter period after the edge before each part
    if "off" in parts:
        off_at = ref_time(parts["off"][0] - 1) + PERIOD / 4
        on_at = ref_time(parts["on"][0] - 1) + PERIOD / 4
        enable = (f"Venable enable 0 pwl(0 {{vdd}} {off_at - 10e-12:.6e} {{vdd}} {off_at + 10e-12:.6e} 0 "
                  f"{on_at - 10e-12:.6e} 0 {on_at + 10e-12:.6e} {{vdd}})")
    else:
        enable = "Venable enable 0 {vdd}"
    level = ["{vdd}" if ICP_CODE >> bit & 1 else "0" for bit in range(3)]
    vdd = ngspice.corner()["vdd"]
    return "\n".join([
        "* held detector and pump",
        *ngspice.header_lines(),
        "Vdd VDD 0 {vdd}",
        *decks.references(TAIL_CODE),
        f"Vcode2 code2 0 {level[2]}",
        f"Vcode1 code1 0 {level[1]}",
        f"Vcode0 code0 0 {level[0]}",
        enable,
        *receiver_lines(refs),
        *divider_lines(fbs, delays["divider"]),
        "Xpfd ref fb up upb dn dnb VDD 0 pfd",
        "Vicp icp_ref icp_in 0",
        "Xcp up upb dn dnb vctrl code2 code1 code0 icp_in enable VDD 0 charge_pump",
        f"Vhold vctrl 0 {vctrl}",
        # the detector's flip-flops are dynamic and have no DC state, so it starts idle by .ic
        f".ic v(xpfd.qbu)={vdd:.4g} v(xpfd.qbd)={vdd:.4g}",
        divider_start(vdd),
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7",
        ".save v(ref) v(fb) v(up) v(dn) v(xcp.dummy) i(Vhold) i(Vicp)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "wrdata wave.txt v(ref) v(fb) v(up) v(dn) v(xcp.dummy) i(Vhold) i(Vicp)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# Analysis of one run

COLUMNS = ["ref", "fb", "up", "dn", "dummy", "ipump", "iref"]


def held_run(vctrl, delays, plan, parts, name, folder):
    """Run the held deck and read it back, failing unless it starts idle."""
    checked_run(deck(vctrl, delays, plan, parts), name, folder)
    t, waves = ngspice.read_table(ngspice.rundir(folder, name) / "wave.txt", COLUMNS)
    check_start(waves, vctrl, ngspice.corner()["vdd"])
    return t, waves


def cycle_charges(t, waves, plan, delays, vdd):
    """Reference times at the detector, the measured error of every cycle, checked against the plan,
    and the charge into the held vctrl in a window of one period centred on each reference edge."""
    level = vdd / 2
    nominal = [ref_time(k) + delays["reference"] for k in range(len(plan))]
    errors = paired_errors(rising_crossings(t, waves["ref"], level),
                           rising_crossings(t, waves["fb"], level), nominal)
    check_placement(errors, plan)
    charge = np.array([window_charge(t, waves["ipump"], when - PERIOD / 2, when + PERIOD / 2)
                       for when in nominal])

    # every cycle but the first must show the detector's own reset pulse on both outputs
    up_edges = rising_crossings(t, waves["up"], level)
    dn_edges = rising_crossings(t, waves["dn"], level)
    for when in nominal[1:]:
        for name, edges in (("up", up_edges), ("dn", dn_edges)):
            if not np.any(np.abs(edges - when) < PERIOD / 4):
                raise MeasurementError(f"no {name} pulse at the edge at {when * 1e9:.2f} ns")
    return nominal, errors, charge


def search_steps(errors, charge, parts):
    """Mean measured error and charge of every search step, in the order of SEARCH_ERRORS."""
    steps = [parts[f"search{k}"] for k in range(len(SEARCH_ERRORS))]
    return np.array([np.mean(errors[s]) for s in steps]), np.array([np.mean(charge[s]) for s in steps])


def search_offset(step_errors, step_charges):
    """Zero-charge error and slope from the search steps within OFFSET_SPAN of zero."""
    near = np.abs(np.array(SEARCH_ERRORS)) <= OFFSET_SPAN
    return zero_charge_error(np.asarray(step_errors)[near], np.asarray(step_charges)[near])


def analyse(t, waves, vctrl, vdd, delays):
    plan, parts = schedule()
    level = vdd / 2
    nominal, errors, charge = cycle_charges(t, waves, plan, delays, vdd)
    after = nominal[SETTLE_CYCLES] - PERIOD / 2
    fb_edge = float(np.mean(rise_times(t, waves["fb"], 0.1 * vdd, 0.9 * vdd, after=after)))
    ref_edge = float(np.mean(rise_times(t, waves["ref"], 0.1 * vdd, 0.9 * vdd, after=after)))

    # static offset near zero, charge slope of each sign out to 20 ps
    step_errors, step_charges = search_steps(errors, charge, parts)
    offset, slope = search_offset(step_errors, step_charges)
    late, early = sign_slopes(step_errors, step_charges)

    # linearity: the slope between the 80 ps steps must agree with the one near zero
    wide = (np.mean(charge[parts["late"][-2:]]) - np.mean(charge[parts["early"][-2:]])) / \
        (np.mean(errors[parts["late"][-2:]]) - np.mean(errors[parts["early"][-2:]]))

    # detector pulse width with the edges together, which is the reset overlap
    zero_step = parts[f"search{SEARCH_ERRORS.index(0.0)}"]
    zero = [nominal[k] for k in zero_step]
    overlap = np.mean(np.concatenate([pulse_widths(t, waves["up"], level, zero),
                                      pulse_widths(t, waves["dn"], level, zero)]))

    # dummy node during every pulse from the search to the end, the pump enabled throughout
    start = nominal[parts["search0"][0]] - PERIOD / 2
    stop = nominal[-1] + PERIOD / 2
    windows = [w for w in pulse_windows(t, waves["up"], waves["dn"], level) if start < w[0] < stop]
    dummy = pulse_excursion(t, waves["dummy"], np.full(t.size, vctrl), windows)

    off_charge, on_charge = enable_charges(charge, parts)
    return dict(offset=offset, icp=slope, late=late, early=early, fb_edge=fb_edge, ref_edge=ref_edge,
                wide_icp=wide, overlap=overlap, dummy=dummy, icp_ref=float(np.mean(waves["iref"])),
                off_charge=off_charge, on_charge=on_charge, errors=errors, charge=charge)


def enable_charges(charge, parts):
    """Charge of the enable's off and on steps beyond what the same cycles carry settled.

    Each step is summed over the cycle it falls in and the next ENABLE_CYCLES - 1, against the search
    step at zero for the enabled state and the off cycles clear of both steps for the disabled one.
    """
    charge = _series("charge", charge)
    clean = parts["off"][ENABLE_CYCLES - 1:-1]
    if not clean:
        raise MeasurementError("the pump is off for no cycle clear of both enable steps")
    enabled = np.mean(charge[parts[f"search{SEARCH_ERRORS.index(0.0)}"]])
    disabled = np.mean(charge[clean])
    first_off, first_on = parts["off"][0] - 1, parts["on"][0] - 1
    off_charge = np.sum(charge[first_off:first_off + ENABLE_CYCLES]) - enabled - (ENABLE_CYCLES - 1) * disabled
    on_charge = np.sum(charge[first_on:first_on + ENABLE_CYCLES]) - disabled - (ENABLE_CYCLES - 1) * enabled
    return float(off_charge), float(on_charge)


def check_placement(errors, plan):
    """Every cycle's measured error but the first's must be the one asked for, or the divider has
    slipped. The first cycle starts from the operating point, and the bench uses none of its figures."""
    errors = np.asarray(errors, dtype=float)
    plan = np.asarray(plan, dtype=float)
    if errors.size != plan.size:
        raise MeasurementError(f"{errors.size} measured errors against {plan.size} cycles")
    miss = np.abs(errors - plan)[1:]
    if np.any(miss > PLACEMENT_TOLERANCE):
        worst = 1 + int(np.argmax(miss))
        raise MeasurementError(f"cycle {worst}: fb at {errors[worst] * 1e12:+.2f} ps, asked "
                               f"{plan[worst] * 1e12:+.2f} ps")


def run_point(vctrl, delays, folder):
    plan, parts = schedule()
    t, waves = held_run(vctrl, delays, plan, parts, f"pump_{int(round(vctrl * 1000))}mv", folder)
    return analyse(t, waves, vctrl, ngspice.corner()["vdd"], delays)


def check_start(waves, vctrl, vdd):
    """The run must start idle: detector inputs and outputs low and the dummy at vctrl."""
    if waves["up"][0] > 0.1 * vdd or waves["dn"][0] > 0.1 * vdd:
        raise ngspice.SimulationError(f"detector starts with up {waves['up'][0]:.3f} V, dn {waves['dn'][0]:.3f} V")
    for name in ("ref", "fb"):
        if waves[name][0] > 0.1 * vdd:
            raise ngspice.SimulationError(f"{name} starts at {waves[name][0]:.3f} V")
    if abs(waves["dummy"][0] - vctrl) > 0.02:
        raise ngspice.SimulationError(f"dummy starts at {waves['dummy'][0]:.4f} V against vctrl {vctrl} V")


def static_currents(folder, points=STATIC_POINTS, states=tuple(STATIC_STATES)):
    """DC currents into vctrl held at each of POINTS, which are evenly spaced, for each of STATES:
    up alone, down alone, idle enabled, idle disabled."""
    level = ["{vdd}" if ICP_CODE >> bit & 1 else "0" for bit in range(3)]
    low, high = min(points), max(points)
    step = (high - low) / (len(points) - 1) if len(points) > 1 else 0.1
    label = "_".join(f"{round(point * 1000)}" for point in points)
    currents = {}
    for name in states:
        up, down, enable = STATIC_STATES[name]
        run = f"static_{name}_{label}"
        text = "\n".join([
            "* pump static currents",
            *ngspice.header_lines(),
            "Vdd VDD 0 {vdd}",
            *decks.references(TAIL_CODE),
            f"Vcode2 code2 0 {level[2]}",
            f"Vcode1 code1 0 {level[1]}",
            f"Vcode0 code0 0 {level[0]}",
            f"Venable enable 0 {'{vdd}' if enable else 0}",
            f"Vup up 0 {'{vdd}' if up else 0}",
            f"Vupb upb 0 {0 if up else '{vdd}'}",
            f"Vdn dn 0 {'{vdd}' if down else 0}",
            f"Vdnb dnb 0 {0 if down else '{vdd}'}",
            "Xcp up upb dn dnb vctrl code2 code1 code0 icp_ref enable VDD 0 charge_pump",
            f"Vhold vctrl 0 {low:.6g}",
            ".control",
            "set num_threads=1",
            f"dc Vhold {low:.6g} {high + step / 2 if len(points) > 1 else high:.6g} {step:.6g}",
            "wrdata static.txt -i(Vhold)",
            "quit",
            ".endc",
            ".end",
            "",
        ])
        ngspice.run(text, run, folder)
        vctrl, values = ngspice.read_table(ngspice.rundir(folder, run) / "static.txt", ["i"])
        if vctrl.size != len(points) or not np.allclose(vctrl, sorted(points), atol=1e-6):
            raise ngspice.SimulationError(f"{run}: swept {vctrl} V, expected {sorted(points)}")
        # current into the held vctrl, positive when the pump raises it
        currents[name] = -values["i"]
    return currents


def dc_currents(currents):
    """Up current into vctrl and down current out of it, both positive, from static_currents()."""
    if not isinstance(currents, dict) or "up" not in currents or "down" not in currents:
        raise MeasurementError("static currents: need both up and down")
    if any(isinstance(currents[name], (str, bytes)) for name in ("up", "down")):
        raise MeasurementError("static currents: text where numbers belong")
    try:
        up, down = (np.atleast_1d(np.asarray(currents[name], dtype=float)) for name in ("up", "down"))
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"static currents: {exc}") from None
    if up.ndim != 1 or up.shape != down.shape or not np.all(np.isfinite(np.concatenate([up, down]))):
        raise MeasurementError(f"static currents: up {currents['up']}, down {currents['down']}")
    down = -down
    if not (np.all(up > 0) and np.all(down > 0)):
        raise MeasurementError(f"static currents the wrong way round: up {up * 1e6} uA into vctrl, "
                               f"down {down * 1e6} uA out of it")
    return up, down


def dc_current(vctrl, folder):
    """Mean of the DC up and down currents with vctrl held at VCTRL, from static_currents()."""
    up, down = dc_currents(static_currents(folder, (vctrl,), ("up", "down")))
    return float(up[0] + down[0]) / 2


def sweep(vctrl, delays, folder):
    """Charge per cycle at every error of the sweep, from the last two cycles of each step."""
    plan, parts = sweep_schedule()
    t, waves = held_run(vctrl, delays, plan, parts, f"sweep_{int(round(vctrl * 1000))}mv", folder)
    _, errors, charge = cycle_charges(t, waves, plan, delays, ngspice.corner()["vdd"])
    steps = [parts[f"step{k}"][-2:] for k in range(len(SWEEP_ERRORS))]
    return np.array([np.mean(errors[s]) for s in steps]), np.array([np.mean(charge[s]) for s in steps])


def charge_slope(vctrl, folder, delays=None, cycles=SLOPE_CYCLES):
    """Charge per second of error of each sign near lock, the DC currents and the static offset, all
    with vctrl held at VCTRL, from a short run of the search alone with CYCLES a step.

    late_a and early_a are the fits of sign_slopes(), dc_up_a and dc_down_a the DC currents into and
    out of vctrl (both positive) and offset_s the zero-charge error, all from runs in FOLDER.
    """
    if delays is None:
        delays = input_delays(folder)
    up, down = dc_currents(static_currents(folder, (vctrl,), ("up", "down")))
    plan, parts = slope_schedule(cycles)
    t, waves = held_run(vctrl, delays, plan, parts, f"slope_{round(vctrl * 1000)}mv", folder)
    _, errors, charge = cycle_charges(t, waves, plan, delays, ngspice.corner()["vdd"])
    step_errors, step_charges = search_steps(errors, charge, parts)
    offset, _ = search_offset(step_errors, step_charges)
    late, early = sign_slopes(step_errors, step_charges)
    return dict(late_a=late, early_a=early, dc_up_a=float(up[0]), dc_down_a=float(down[0]), offset_s=offset)


def linearity_main(vctrl):
    """Charge per cycle against the static current times the error, and the pump's leakage into vctrl."""
    folder = ngspice.workdir("pump_linearity")
    try:
        currents = static_currents(folder)
        up = float(np.interp(vctrl, STATIC_POINTS, currents["up"]))
        down = -float(np.interp(vctrl, STATIC_POINTS, currents["down"]))
        errors, charges = sweep(vctrl, input_delays(folder), folder)
        swept, ratios = linearity(errors, charges, up, down)
    except (ngspice.SimulationError, MeasurementError) as exc:
        raise SystemExit(f"pump linearity: {exc}")

    base = int(np.argmin(np.abs(errors)))
    note(f"vctrl {vctrl:.3f} V, static up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA")
    note("error ps, charge less the zero step fC, static current times the error fC, ratio")
    for error, ratio in zip(swept, ratios):
        shift = error - errors[base]
        charge = charges[np.argmin(np.abs(errors - error))] - charges[base]
        note(f"{error * 1e12:+7.2f}  {charge * 1e15:+8.2f}  {(up if shift > 0 else down) * shift * 1e15:+8.2f}  {ratio:.3f}")
    figure("ratio_late_min", min(ratios[swept > 0]))
    figure("ratio_late_max", max(ratios[swept > 0]))
    figure("ratio_early_min", min(ratios[swept < 0]))
    figure("ratio_early_max", max(ratios[swept < 0]))
    for name in ("idle", "disabled"):
        for point, value in zip(STATIC_POINTS, currents[name]):
            note(f"{name} at vctrl {point:.1f} V: {value * 1e9:+.2f} nA into vctrl")
        figure(f"leak_{name}_na", max(abs(currents[name])) * 1e9)


def main():
    started = time.time()
    try:
        bench()
    finally:
        ngspice.cpu_note("pump", started)


def bench():
    folder = ngspice.workdir("pump")
    try:
        delays = input_delays(folder)
        up, down = dc_currents(static_currents(folder, VCTRL_POINTS, ("up", "down")))
        # The points run one at a time, because side by side on a shared host each run takes about a
        # quarter more CPU time.
        results = {vctrl: run_point(vctrl, delays, folder) for vctrl in VCTRL_POINTS}
    except (ngspice.SimulationError, MeasurementError) as exc:
        raise SystemExit(f"pump: {exc}")

    for vctrl, result in results.items():
        note(f"vctrl {vctrl:.1f} V: ref edge {result['ref_edge'] * 1e12:.1f} ps, fb edge {result['fb_edge'] * 1e12:.1f} ps, offset {result['offset'] * 1e12:+.2f} ps, "
             f"dummy {result['dummy'] * 1e3:.2f} mV, charge slope {result['icp'] * 1e6:.1f} uA near zero "
             f"and {result['wide_icp'] * 1e6:.1f} uA over +-80 ps, overlap {result['overlap'] * 1e12:.0f} ps, "
             f"enable off {result['off_charge'] * 1e15:+.2f} fC, on {result['on_charge'] * 1e15:+.2f} fC")

    # charge per ps out to 20 ps over the DC current of the same sign
    late_ratios = [results[v]["late"] / current for v, current in zip(VCTRL_POINTS, up)]
    early_ratios = [results[v]["early"] / current for v, current in zip(VCTRL_POINTS, down)]
    note("slope over DC current: " + ", ".join(
        f"{v:.1f} V late {results[v]['late'] * 1e6:.1f}/{u * 1e6:.1f} uA = {late:.3f}, "
        f"early {results[v]['early'] * 1e6:.1f}/{d * 1e6:.1f} uA = {early:.3f}"
        for v, u, d, late, early in zip(VCTRL_POINTS, up, down, late_ratios, early_ratios)))

    figure("offset_ps", max(abs(r["offset"]) for r in results.values()) * 1e12)
    figure("dummy_mv", max(r["dummy"] for r in results.values()) * 1e3)
    figure("fb_edge_ps", max(r["fb_edge"] for r in results.values()) * 1e12)
    figure("ref_edge_ps", max(r["ref_edge"] for r in results.values()) * 1e12)
    figure("receiver_delay_ps", delays["reference"] * 1e12)
    figure("receiver_uw", delays["receiver_power"] * 1e6)
    figure("overlap_ps", max(r["overlap"] for r in results.values()) * 1e12)
    figure("enable_fc", max(max(abs(r["off_charge"]), abs(r["on_charge"])) for r in results.values()) * 1e15)
    figure("slope_late_ratio", farthest_from_one(late_ratios))
    figure("slope_early_ratio", farthest_from_one(early_ratios))

    mid = VCTRL_POINTS.index(0.6)
    icp = float(up[mid] + down[mid]) / 2
    r1, _, _ = decks.filter_values()
    icp_ref = results[0.6]["icp_ref"]
    figure("icp_ua", icp * 1e6)
    figure("icp_ref_ua", icp_ref * 1e6)
    note(f"pump current over icp_ref: {icp / icp_ref:.3f} (code 3, vctrl 0.6 V)")
    figure("r1_kohm", r1 / 1e3)
    figure("icp_r1_v", icp * r1)


if __name__ == "__main__":
    if sys.argv[1:2] == ["linearity"]:
        linearity_main(float(sys.argv[2]) if len(sys.argv) > 2 else 0.6)
    else:
        main()
