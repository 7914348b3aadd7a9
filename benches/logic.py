"""Logic bench: the controller's reset test, its plant testbench and its cases around the model."""

import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LOGIC = ROOT / "tests" / "logic"

# Controller states, as numbered in rtl/controller.sv
IDLE, WAIT_BIAS, TRIM_CLIMB, TRIM_BELOW, SEARCH, SEARCH_LAST, AMP_CHECK, LOCK_WAIT, LOCKED, FAULT = range(10)
TRIM_STATES = (TRIM_CLIMB, TRIM_BELOW)
SEARCH_STATES = (SEARCH, SEARCH_LAST)

TRIM_TRIAL_US = 0.2
BAND_TRIAL_US = 0.8
LOCK_LIMIT_US = 15.0
WINDOW_US = 256 / 250.0

PLANT_CASES = [
    "cold_start", "cold_start_even_trim", "cold_start_trim_zero", "cold_start_top_trim",
    "cold_start_trim_29", "between_codes",
    "drift_down", "drift_up", "amp_low_in_lock",
    *[f"slip_{'added' if n % 2 else 'dropped'}_phase_{n}" for n in range(8)],
    "slip_pulled_back_0", "slip_pulled_back_1", "no_false_loss", "vtrack_low_end", "vtrack_high_end",
    "unreachable_high", "unreachable_low", "no_amplitude", "register_overrides",
]

MODEL_CASES = [
    "model_cold_start_tt", "model_cold_start_slow", "model_cold_start_fast",
    "model_between_codes", "model_drift", "model_amp_low",
    *[f"model_slip_phase_{n}" for n in range(4)],
    "model_vtrack_low_end", "model_vtrack_high_end", "model_unreachable",
]


class LogicError(RuntimeError):
    pass


# Icarus runs

def compile_image(top, sources, image):
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        raise LogicError(f"iverilog {top} failed: {proc.stderr.strip()[:500]}")
    return image


def simulate(image, timeout=600):
    try:
        proc = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"{image.name}: vvp timed out") from exc
    if proc.returncode != 0 or "$finish called" not in proc.stdout + proc.stderr:
        raise LogicError(f"{image.name}: vvp did not finish ({proc.returncode})")
    return proc.stdout


def parse_reset(text):
    """Unknown output bits from the reset test's log; a missing or empty test raises."""
    unknowns = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.M)
    checks = re.findall(r"^reset_checks = (\d+)\s*$", text, re.M)
    if len(unknowns) != 1 or len(checks) != 1:
        raise LogicError("reset test printed no single reset_unknowns and reset_checks")
    if int(checks[0]) == 0:
        raise LogicError("reset test made no checks")
    return int(unknowns[0])


def parse_cases(text, expected):
    """Pass or fail of each expected case in a testbench log; a missing case counts as failed."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = re.match(r"^case (\w+): (pass|FAIL \(\d+\))\s*$", line)
        if not match:
            raise LogicError(f"unreadable case line: {line!r}")
        if match.group(1) in results:
            raise LogicError(f"case {match.group(1)} reported twice")
        results[match.group(1)] = match.group(2) == "pass"
    totals = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    if len(totals) != 1:
        raise LogicError("testbench printed no single failures line")
    if int(totals[0]) != sum(not passed for passed in results.values()):
        raise LogicError("testbench failures line disagrees with its cases")
    unknown = set(results) - set(expected)
    if unknown:
        raise LogicError("cases not in the list: " + ", ".join(sorted(unknown)))
    return {name: results.get(name, False) for name in expected}


# Traces of the controller's outputs

def runs(t, values):
    """Runs of equal values: (value, start, end) with the end at the next change or the last time."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values)
    if t.ndim != 1 or values.shape != t.shape or len(t) < 2:
        raise LogicError("trace needs matching time and value arrays of two points or more")
    if np.any(np.diff(t) <= 0):
        raise LogicError("trace time is not increasing")
    change = np.flatnonzero(np.diff(values) != 0) + 1
    starts = np.concatenate([[0], change])
    ends = np.concatenate([change, [len(t) - 1]])
    return [(int(values[s]), float(t[s]), float(t[e])) for s, e in zip(starts, ends)]


def digital(volts, vdd):
    """Logic levels from bridge outputs that swing 0 to vdd; a level between the rails raises."""
    volts = np.asarray(volts, dtype=float)
    if not np.all(np.isfinite(volts)):
        raise LogicError("non-numeric logic level")
    middle = (volts > 0.2 * vdd) & (volts < 0.8 * vdd)
    # An edge may leave one sample between the rails; more than that is a bad level
    if np.count_nonzero(middle) > max(2, len(volts) // 100):
        raise LogicError("logic levels between the rails")
    return (volts > 0.5 * vdd).astype(int)


def code(bits):
    """Integer code from a list of bit arrays, bit 0 first."""
    if not bits:
        raise LogicError("no bits")
    total = np.zeros_like(np.asarray(bits[0], dtype=int))
    for index, bit in enumerate(bits):
        total = total + (np.asarray(bit, dtype=int) << index)
    return total


def first_calibration(t, state):
    """Time span of the first calibration: from leaving wait-for-bias to lock, fault or the end."""
    start = end = None
    for value, begin, finish in runs(t, state):
        if start is None and value in TRIM_STATES + SEARCH_STATES:
            start = begin
        if start is not None and value in (LOCKED, FAULT, WAIT_BIAS, IDLE) and begin > start:
            end = begin
            break
    if start is None:
        raise LogicError("no calibration in the trace")
    return start, end if end is not None else float(t[-1])


def trials(t, state, value, states, span):
    """Runs of a code while the state is one of STATES, within SPAN: (code, start, end)."""
    t = np.asarray(t, dtype=float)
    inside = np.isin(np.asarray(state), states) & (t >= span[0]) & (t <= span[1])
    result = []
    for index, (code_value, start, end) in enumerate(runs(t, np.where(inside, value, -1))):
        if code_value >= 0:
            result.append((code_value, start, end))
    return result


def check_trim(trim):
    """The trim's order of codes and trial lengths. Returns failures."""
    failures = []
    if not trim:
        return ["no trim trial"]
    codes = [c for c, _, _ in trim]
    climb = codes[:-1] if len(codes) > 1 and codes[-1] == codes[-2] - 1 else codes
    if climb[0] != 0:
        failures.append(f"trim starts at code {climb[0]}")
    for before, after in zip(climb, climb[1:]):
        if after != (31 if before == 30 else before + 2):
            failures.append(f"trim steps from {before} to {after}")
    if len(climb) < len(codes) and climb[-1] in (0, 31):
        failures.append(f"trim tests the code below {climb[-1]}")
    for code_value, start, end in trim:
        if (end - start) * 1e6 < TRIM_TRIAL_US - 1e-6:
            failures.append(f"trim trial at code {code_value} lasted {(end - start) * 1e6:.3f} us")
    return failures


def check_search(search):
    failures = []
    if not search:
        return ["no band trial"]
    if search[0][0] != 16:
        failures.append(f"band search starts at {search[0][0]}")
    if len(search) > 6:
        failures.append(f"{len(search)} band trials")
    for code_value, start, end in search:
        if (end - start) * 1e6 < BAND_TRIAL_US - 1e-6:
            failures.append(f"band trial at code {code_value} lasted {(end - start) * 1e6:.3f} us")
    return failures


def lock_time(t, lock, start=0.0):
    """First rise of lock after START, in seconds from START; None when lock never rises."""
    t = np.asarray(t, dtype=float)
    lock = np.asarray(lock)
    high = np.flatnonzero((lock > 0) & (t >= start))
    return None if len(high) == 0 else float(t[high[0]] - start)


TRACE_SIGNALS = ("t", "state", "tail", "band", "precharge", "loop_enable", "lock", "fault")


def require(trace, names=TRACE_SIGNALS):
    missing = [name for name in names if name not in trace]
    if missing:
        raise LogicError("trace lacks " + ", ".join(missing))
    length = len(trace["t"])
    if any(len(trace[name]) != length for name in names):
        raise LogicError("trace signals differ in length")


def check_cold_start(trace, release=0.0):
    """Order, trials, lock time and frozen codes of a cold start. Returns failures and lock time."""
    require(trace)
    t, state = trace["t"], trace["state"]
    failures = []
    span = first_calibration(t, state)
    order = [value for value, start, end in runs(t, state) if span[0] <= start <= span[1]]
    expected = [TRIM_CLIMB, TRIM_BELOW, SEARCH, SEARCH_LAST, AMP_CHECK, LOCK_WAIT, LOCKED]
    positions = [expected.index(value) if value in expected else -1 for value in order]
    if -1 in positions or positions != sorted(positions) or order[0] != TRIM_CLIMB:
        failures.append(f"state order {order}")
    if SEARCH not in order:
        failures.append("no band search")
    trim = trials(t, state, trace["tail"], TRIM_STATES, span)
    search = trials(t, state, trace["band"], SEARCH_STATES, span)
    failures += check_trim(trim)
    failures += check_search(search)
    in_trim = np.isin(state, TRIM_STATES)
    if np.any(trace["band"][in_trim] != 16):
        failures.append("band not 16 during the trim")
    if np.any(trace["precharge"][in_trim] != 1) or np.any(trace["loop_enable"][in_trim] != 0):
        failures.append("loop not open and precharged during the trim")
    in_search = np.isin(state, SEARCH_STATES)
    if np.any(trace["loop_enable"][in_search] != 1) or np.any(trace["precharge"][in_search] != 0):
        failures.append("loop not closed during the band search")
    seconds = lock_time(t, trace["lock"], release)
    if seconds is None:
        failures.append("no lock")
    elif seconds * 1e6 > LOCK_LIMIT_US:
        failures.append(f"lock after {seconds * 1e6:.2f} us")
    if np.any(trace["fault"] != 0):
        failures.append("fault raised")
    failures += check_frozen(trace)
    return failures, seconds


def check_frozen(trace):
    """Band and tail must not move while lock stays high."""
    lock = np.asarray(trace["lock"]) > 0
    steady = lock[1:] & lock[:-1]
    moved = steady & ((np.diff(trace["band"]) != 0) | (np.diff(trace["tail"]) != 0))
    return ["codes moved in lock"] if np.any(moved) else []


def value_at(trace, name, time):
    """Value of a signal at TIME: the last sample at or before it."""
    t = np.asarray(trace["t"], dtype=float)
    if time < t[0] or time > t[-1]:
        raise LogicError(f"{name}: {time * 1e6:.3f} us is outside the trace")
    return int(np.asarray(trace[name])[np.searchsorted(t, time, side="right") - 1])


def after(trace, name, start):
    t = np.asarray(trace["t"], dtype=float)
    return np.asarray(trace[name])[t >= start]


def check_held(trace, start):
    """Lock high and the state locked from START to the end of the trace."""
    failures = []
    if value_at(trace, "lock", start) != 1:
        return [f"no lock at {start * 1e6:.2f} us"]
    if np.any(after(trace, "lock", start) != 1) or np.any(after(trace, "state", start) != LOCKED):
        failures.append("lock lost")
    return failures + check_frozen(trace)


def check_slip(trace, slip_time):
    """A slip must drop lock within two windows and restart the calibration from the trim."""
    require(trace)
    t = np.asarray(trace["t"], dtype=float)
    if value_at(trace, "lock", slip_time) != 1:
        return [f"no lock at the slip ({slip_time * 1e6:.2f} us)"]
    seconds = lock_time(t, 1 - np.asarray(trace["lock"]), slip_time)
    if seconds is None:
        return ["lock held through the slip"]
    failures = []
    if seconds > 2 * WINDOW_US * 1e-6 + 0.1e-6:
        failures.append(f"loss of lock seen {seconds * 1e6:.2f} us after the slip")
    restart = (np.asarray(trace["state"]) == TRIM_CLIMB) & (np.asarray(trace["tail"]) == 0) & \
              (np.asarray(trace["precharge"]) == 1) & (t >= slip_time)
    if not np.any(restart):
        failures.append("calibration did not restart")
    return failures


def check_amp_low(trace, low_from):
    """amp_ok low in lock sets amp_low and changes nothing else."""
    require(trace, TRACE_SIGNALS + ("amp_low",))
    failures = []
    if value_at(trace, "amp_low", low_from) != 0:
        failures.append("amp_low set before amp_ok fell")
    settle = low_from + 0.2e-6
    if value_at(trace, "amp_low", settle) != 1 or np.any(after(trace, "amp_low", settle) != 1):
        failures.append("amp_low not set and held")
    failures += check_held(trace, low_from)
    return failures


def check_drift(trace, start, direction, track_sign=1):
    """A drift in lock asserts the tracking output that brings vctrl back, and only that one, and lock
    holds. DIRECTION is the way vctrl leaves the window (+1 above 0.7 V), and TRACK_SIGN the sign of
    the line frequency's change with vtrack."""
    require(trace, TRACE_SIGNALS + ("track_up", "track_dn", "vctrl"))
    if direction not in (-1, 1) or track_sign not in (-1, 1):
        raise LogicError("check_drift: direction and track_sign must be +1 or -1")
    wanted, other = ("track_up", "track_dn") if direction * track_sign > 0 else ("track_dn", "track_up")
    failures = []
    vctrl = after(trace, "vctrl", start)
    if not np.any(vctrl > 0.7 if direction > 0 else vctrl < 0.5):
        failures.append("vctrl did not leave 0.5 to 0.7 V")
    if not np.any(after(trace, wanted, start) == 1):
        failures.append(f"no {wanted} pulse")
    if np.any(after(trace, other, start) == 1):
        failures.append(f"{other} asserted")
    return failures + check_held(trace, start)


def track_sign(params):
    """+1 when the model's line frequency rises with vtrack, -1 when it falls."""
    try:
        low, high = params["track"]["relative"][0], params["track"]["relative"][-1]
    except (KeyError, IndexError, TypeError) as exc:
        raise LogicError("parameter set has no track varactor shift") from exc
    if not high != low:
        raise LogicError("track varactor shift is flat")
    return 1 if high > low else -1


def check_fault_after(trace, start, limit=0.2e-6):
    """fault rises within LIMIT of START and stays high."""
    failures = []
    if value_at(trace, "fault", start) != 0:
        failures.append("fault before the cause")
    if value_at(trace, "fault", start + limit) != 1 or np.any(after(trace, "fault", start + limit) != 1):
        failures.append("fault not raised and held")
    return failures


def check_unreachable(trace):
    """A target outside the bank: trim as usual, then a fault and no lock."""
    require(trace)
    failures = []
    span = first_calibration(trace["t"], trace["state"])
    failures += check_trim(trials(trace["t"], trace["state"], trace["tail"], TRIM_STATES, span))
    if np.any(np.asarray(trace["lock"]) != 0):
        failures.append("lock declared")
    if trace["state"][-1] != FAULT or trace["fault"][-1] != 1:
        failures.append("no fault at the end")
    return failures


# Cases around the behavioural model

HOOK = 15.5e-6        # in-lock events come after the specification's lock time
PARAMS = ROOT / "tests" / "cases" / "model_params_{corner}.json"


def hermite(x, x0, x1, y0, y1, d0, d1):
    h = x1 - x0
    u = (x - x0) / h
    return ((2 * u ** 3 - 3 * u ** 2 + 1) * y0 + (u ** 3 - 2 * u ** 2 + u) * h * d0
            + (-2 * u ** 3 + 3 * u ** 2) * y1 + (u ** 3 - u ** 2) * h * d1)


def line_frequency(params, band, vctrl):
    """Line frequency of the model's tuning table at a band code and vctrl, vtrack at its preset."""
    shape = params["shape"]
    knots, values, slopes = shape["knots_v"], shape["values"], shape["slopes_per_v"]
    if not knots[0] <= vctrl <= knots[-1]:
        raise LogicError(f"vctrl {vctrl:g} V outside the tuning shape")
    index = min(int(np.searchsorted(knots, vctrl, side="right")) - 1, len(knots) - 2)
    share = hermite(vctrl, knots[index], knots[index + 1], values[index], values[index + 1],
                    slopes[index], slopes[index + 1])
    return params["band_hz"][band] + params["span_hz"][band] * share


def between_codes(params, low_band=8, high_band=23):
    """Target and band pair whose locked vctrl values sit equally far either side of mid, the
    distance nearest 0.115 V: (target_hz, band, distance_v)."""
    best = None
    for band in range(low_band, high_band):
        gap = lambda d: line_frequency(params, band, 0.6 - d) - line_frequency(params, band + 1, 0.6 + d)
        if gap(0.0) <= 0 or gap(0.3) >= 0:
            continue
        low, high = 0.0, 0.3
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if gap(middle) > 0 else (low, middle)
        distance = 0.5 * (low + high)
        if best is None or abs(distance - 0.115) < abs(best[2] - 0.115):
            best = (line_frequency(params, band, 0.6 - distance), band, distance)
    if best is None:
        raise LogicError("no pair of bands straddles mid")
    return best


def unreachable_target(params):
    """A target 2% above the top of the bank (band 0 at the top of the tuning shape)."""
    return 1.02 * line_frequency(params, 0, params["shape"]["knots_v"][-1])


def until(trace, end):
    """The part of a trace up to END, for the checks of the cold start before an in-lock event."""
    keep = np.asarray(trace["t"]) <= end
    if np.count_nonzero(keep) < 2:
        raise LogicError(f"trace ends before {end * 1e6:.2f} us")
    return {name: np.asarray(values)[keep] for name, values in trace.items()}


def model_runs(params):
    """Model runs, each with its scenario, stop time and the checks on its trace."""
    between = between_codes(params["tt"])
    return [
        dict(name="tt_amp_drift", corner="tt", stop=HOOK + 5e-6,
             scenario=dict(amp_low_from=HOOK, drift=[(HOOK + 1e-6, 0.0), (HOOK + 3e-6, -0.003)]),
             checks=[("model_cold_start_tt", lambda w: check_cold_start(until(w, HOOK))[0]),
                     ("model_amp_low", lambda w: check_amp_low(w, HOOK)),
                     ("model_drift", lambda w: check_drift(w, HOOK + 1e-6, +1, track_sign(params["tt"])))]),
        dict(name="slow_slip", corner="slow", stop=HOOK + 2e-6,
             scenario=dict(slip=dict(time=HOOK, fb_phase=0.0, cycles=-1)),
             checks=[("model_cold_start_slow", lambda w: check_cold_start(until(w, HOOK))[0]),
                     ("model_slip_phase_0", lambda w: check_slip(w, HOOK))]),
        dict(name="fast_slip", corner="fast", stop=HOOK + 2e-6,
             scenario=dict(slip=dict(time=HOOK, fb_phase=0.25, cycles=1)),
             checks=[("model_cold_start_fast", lambda w: check_cold_start(until(w, HOOK))[0]),
                     ("model_slip_phase_1", lambda w: check_slip(w, HOOK))]),
        dict(name="tt_between_low_end", corner="tt", stop=HOOK + 0.5e-6,
             scenario=dict(target_hz=between[0], vtrack_force=dict(time=HOOK, level_v=0.2)),
             checks=[("model_between_codes", lambda w: check_between(until(w, HOOK), between[1])),
                     ("model_vtrack_low_end", lambda w: check_fault_after(w, HOOK))]),
        dict(name="tt_slip_half", corner="tt", stop=HOOK + 2e-6,
             scenario=dict(slip=dict(time=HOOK, fb_phase=0.5, cycles=-1)),
             checks=[("model_slip_phase_2", lambda w: check_slip(w, HOOK))]),
        dict(name="tt_slip_three_quarters", corner="tt", stop=HOOK + 2e-6,
             scenario=dict(slip=dict(time=HOOK, fb_phase=0.75, cycles=1)),
             checks=[("model_slip_phase_3", lambda w: check_slip(w, HOOK))]),
        dict(name="tt_high_end", corner="tt", stop=HOOK + 0.5e-6,
             scenario=dict(vtrack_force=dict(time=HOOK, level_v=1.0)),
             checks=[("model_vtrack_high_end", lambda w: check_fault_after(w, HOOK))]),
        dict(name="tt_unreachable", corner="tt", stop=10e-6,
             scenario=dict(target_hz=unreachable_target(params["tt"])),
             checks=[("model_unreachable", check_unreachable)]),
    ]


def check_between(trace, band):
    """Cold start at a target between two codes: lock at one of them, vctrl inside the window."""
    failures, seconds = check_cold_start(trace)
    if seconds is None:
        return failures
    locked = value_at(trace, "band", seconds + 0.1e-6)
    if locked not in (band, band + 1):
        failures.append(f"locked at band {locked}, expected {band} or {band + 1}")
    vctrl = np.asarray(trace["vctrl"])[np.asarray(trace["t"]) >= seconds]
    if np.any(vctrl < 0.4) or np.any(vctrl > 0.8):
        failures.append("vctrl left 0.4 to 0.8 V in lock")
    return failures


def trace_from(result):
    """Controller trace from the model's waveforms; the state comes from the status register."""
    if not all(f"rdata{k}" in result for k in range(4)):
        raise LogicError("the model saves no status register (rdata), so the state is unknown")
    trace = dict(t=np.asarray(result["t"], dtype=float))
    trace["state"] = code([digital(result[f"rdata{k}"], 1.0) for k in range(4)])
    for name in ("tail", "band"):
        trace[name] = np.asarray(result[name], dtype=int)
    for name in ("precharge", "loop_enable", "lock", "fault", "amp_low", "track_up", "track_dn"):
        trace[name] = digital(result[name], 1.0)
    trace["vctrl"] = np.asarray(result["vctrl"], dtype=float)
    return trace


def summary(trace):
    """First lock of a trace, with its codes, as a line of text."""
    seconds = lock_time(trace["t"], trace["lock"])
    if seconds is None:
        return "no lock"
    return (f"lock at {seconds * 1e6:.2f} us, band {value_at(trace, 'band', seconds)}, "
            f"tail {value_at(trace, 'tail', seconds)}")


def model_cases(scratch):
    """Results of the cases around the model: {name: (passed, note)}, and whether a run failed."""
    names = list(MODEL_CASES)
    try:
        sys.path.insert(0, str(ROOT / "model"))
        sys.path.insert(0, str(ROOT / "benches"))
        import behavioural
    except ImportError as exc:
        note = f"not run: the behavioural model's deck generator is missing ({exc})"
        return {name: (False, note) for name in names}, False

    params, absent = {}, {}
    for corner in ("tt", "slow", "fast"):
        path = pathlib.Path(str(PARAMS).format(corner=corner))
        if path.exists():
            params[corner] = json.loads(path.read_text())
        else:
            absent[corner] = f"not run: {path.relative_to(ROOT)} is missing"
            params[corner] = None
    if "tt" in absent:
        return {name: (False, absent["tt"]) for name in names}, False

    controller = compile_image("controller_cosim", RTL, scratch / "controller.vvp")

    def simulate_run(run):
        result = behavioural.run(params[run["corner"]], run["scenario"], folder=scratch,
                                 name=run["name"], stop=run["stop"], controller=controller)
        return trace_from(result)

    # Runs are independent: four at a time keep the bench to a few minutes in CI
    jobs = int(os.environ.get("BOOMSPINE_LOGIC_JOBS", "4"))
    results = {}
    runs_list = []
    for run in model_runs(params):
        if run["corner"] in absent:
            for name, _ in run["checks"]:
                results[name] = (False, absent[run["corner"]])
        else:
            runs_list.append(run)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate_run, run) for run in runs_list]
    crashed = False
    for run, future in zip(runs_list, futures):
        try:
            trace = future.result()
        except (LogicError, RuntimeError, ValueError, OSError) as exc:
            crashed = True
            print(f"logic bench: run {run['name']} failed: {exc}", file=sys.stderr)
            for name, _ in run["checks"]:
                results[name] = (False, f"run {run['name']} failed")
            continue
        print(f"run {run['name']}: {summary(trace)}")
        for name, check in run["checks"]:
            try:
                failures = check(trace)
            except LogicError as exc:
                failures = [str(exc)]
            results[name] = (not failures, "; ".join(failures))
    missing = [name for name in names if name not in results]
    for name in missing:
        results[name] = (False, "not run: no model run holds this case")
    return {name: results[name] for name in names}, crashed


def main():
    started = time.time()
    scratch = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    scratch.mkdir(parents=True, exist_ok=True)
    try:
        reset_image = compile_image("reset_test", RTL + [LOGIC / "reset_test.sv"],
                                    scratch / "reset_test.vvp")
        plant_image = compile_image("plant_bench", RTL + [LOGIC / "plant_bench.sv"],
                                    scratch / "plant_bench.vvp")
        unknowns = parse_reset(simulate(reset_image))
        plant_log = simulate(plant_image)
        (scratch / "plant_bench.log").write_text(plant_log)
        plant = parse_cases(plant_log, PLANT_CASES)
    except LogicError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1

    failures = 0
    for name, passed in plant.items():
        print(f"case {name}: {'pass' if passed else 'FAIL'}")
        failures += not passed
    model, crashed = model_cases(scratch)
    for name, (passed, note) in model.items():
        print(f"case {name}: {'pass' if passed else 'FAIL'}{'' if passed else ' (' + note + ')'}")
        if not passed and note.startswith("not run"):
            print(f"logic bench: {name} {note}", file=sys.stderr)
        failures += not passed

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    ngspice.cpu_note("logic", started)
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
