"""Track integrator and vctrl monitor on the bandgap and bias cells."""

import sys
import time as clock

import numpy as np

import ngspice
from bias_bench import bias_instance, deck, printed, receivers, settle_time

HOLD_C = 10e-12
TRACK_LEVELS = (0.25, 0.6, 0.95)
MONITOR_OUTPUTS = ("low", "track_low", "mid", "track_high", "high")
MONITOR_LEVELS = (0.4, 0.5, 0.6, 0.7, 0.8)


def references():
    """Bandgap and bias at the controller's reset tail code (0), every output but itrack loaded like its receiver."""
    return ["Vdd vdd 0 {vdd}", "Xbg iref bg_ok vdd 0 bandgap", bias_instance(),
            *[f"Vcode{b} t{b} 0 0" for b in range(5)],
            *[line for line in receivers() if not line.startswith(("Vtr ", "XLtr", "XLmon", "Cwmon"))]]


VARACTOR = "track_varactor"


def varactor_load():
    """The line's track varactor on vtrack, its line nodes at the line's DC level (VDD), behind an
    ammeter for its current."""
    return ["Vvar vtrack vtrack_var 0", f"Xvar vdd vdd vtrack_var vdd 0 {VARACTOR}"]


def logic(name, points):
    """Controller output: PWL of (time, level in VDD) with 100 ps edges through 1 kohm."""
    vdd = ngspice.corner()["vdd"]
    pwl, level = ["0", f"{points[0][1] * vdd}"], points[0][1]
    for time, new in points[1:]:
        pwl += [f"{time}", f"{level * vdd}", f"{time + 100e-12}", f"{new * vdd}"]
        level = new
    return [f"V{name} {name}_src 0 pwl({' '.join(pwl)})", f"R{name} {name}_src {name} 1k"]


def crossing(x, y, level, rising):
    """First X where Y crosses LEVEL in the given direction, interpolated."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y):
        raise ValueError("crossing: need two or more points of equal count")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise ValueError("crossing: a value is not a number")
    above = y > level
    for i in range(len(y) - 1):
        if (not above[i] and above[i + 1]) if rising else (above[i] and not above[i + 1]):
            return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    raise ValueError(f"crossing: no {'rising' if rising else 'falling'} crossing of {level}")


def dc_figures(folder, track_sweeps=((0.15, 1.05),), monitor_sweep=(0.3, 0.9)):
    """vtrack and vctrl forced: currents into vtrack, end comparator and monitor trip points.

    The end comparators are swept over each range of TRACK_SWEEPS and the monitor over MONITOR_SWEEP,
    in 1 mV steps."""
    vdd = ngspice.corner()["vdd"]
    body = [*references(), *varactor_load(),
            "Vup track_up 0 0", "Vdn track_dn 0 0", "Vpre preset 0 0", "Vtr vtrack 0 0.6",
            "Xtrack track_up track_dn preset vtrack itrack end_low end_high vdd 0 track_integrator",
            "Vct vctrl 0 0.6", "Vpc precharge 0 0",
            "Xmon vctrl precharge iref low track_low mid track_high high vdd 0 vctrl_monitor",
            ".control", "set num_threads=1"]
    for up, dn in ((1, 0), (0, 1), (0, 0)):
        body += [f"alter Vup dc = {up * vdd}", f"alter Vdn dc = {dn * vdd}"]
        for level in TRACK_LEVELS:
            body += [f"alter Vtr dc = {level}", "op", "print i(Vtr) i(Vvar) v(bg_ok)"]
    body += ["alter Vup dc = 0", "alter Vdn dc = 0"]
    for index, (low, high) in enumerate(track_sweeps):
        body += [f"dc Vtr {low} {high} 0.001", f"wrdata track_sweep_{index}.txt v(end_low) v(end_high)"]
    body += [f"dc Vct {monitor_sweep[0]} {monitor_sweep[1]} 0.001",
             "wrdata monitor_sweep.txt " + " ".join(f"v({name})" for name in MONITOR_OUTPUTS), ".endc"]
    log = ngspice.run(deck("track integrator and monitor, forced", ["bandgap", "bias", "track_integrator", "vctrl_monitor", VARACTOR],
                           "\n".join(body)), "tracking_dc", folder)
    load = np.array(printed(log, "i(vvar)"))
    current = np.array(printed(log, "i(vtr)")) + load
    ok = np.array(printed(log, "v(bg_ok)"))
    if len(current) != 9 or len(load) != 9 or len(ok) != 9:
        raise ngspice.SimulationError(f"tracking_dc: {len(current)} operating points of 9")
    if (ok < 0.9 * vdd).any():
        raise ngspice.SimulationError("tracking_dc: bg_ok low at an operating point")
    run = ngspice.rundir(folder, "tracking_dc")
    parts = [ngspice.read_table(run / f"track_sweep_{index}.txt", ["end_low", "end_high"])
             for index in range(len(track_sweeps))]
    sweep = {name: np.concatenate([part[1][name] for part in parts]) for name in ("end_low", "end_high")}
    sweep["vtrack"] = np.concatenate([part[0] for part in parts])
    vctrl, monitor = ngspice.read_table(run / "monitor_sweep.txt", list(MONITOR_OUTPUTS))
    monitor["vctrl"] = vctrl
    return current, load, sweep, monitor


# Transient: vtrack pulled low by track_dn at the operating point, then each segment in turn
PRESET_START, PRESET_END = 10e-9, 4e-6
HOLD_END, UP_END, STOP = 14e-6, 24e-6, 34e-6


def tran_figures(folder):
    """Preset from a low vtrack, hold 10 us, up 10 us, down 10 us; vtrack on its own hold capacitor and the varactor."""
    body = [*references(), *varactor_load(),
            *logic("preset", [(0, 0), (PRESET_START, 1), (PRESET_END, 0)]),
            *logic("track_up", [(0, 0), (HOLD_END, 1), (UP_END, 0)]),
            *logic("track_dn", [(0, 1), (PRESET_START, 0), (UP_END, 1), (STOP, 0)]),
            "Xtrack track_up track_dn preset vtrack itrack end_low end_high vdd 0 track_integrator",
            *logic("precharge", [(0, 1), (PRESET_END, 0)]),
            "Xmon vctrl precharge iref low track_low mid track_high high vdd 0 vctrl_monitor",
            "Xfilter vctrl 0 loop_filter",
            f".tran 2n {STOP} 0 20n", ".control", "set num_threads=1", "run",
            "let v0 = v(vtrack)[0]", "let ok0 = v(bg_ok)[0]", "print v0 ok0",
            "linearize v(vtrack) v(vctrl)", "wrdata tracking_tran.txt v(vtrack) v(vctrl)", ".endc"]
    log = ngspice.run(deck("track integrator preset, hold and slew", ["bandgap", "bias", "track_integrator",
                                                                      "vctrl_monitor", "loop_filter", VARACTOR], "\n".join(body)),
                      "tracking_tran", folder)
    start, ok = printed(log, "v0")[0], printed(log, "ok0")[0]
    if start > 0.3 or ok < 0.9 * ngspice.corner()["vdd"]:
        raise ngspice.SimulationError(f"tracking_tran: start state vtrack {start:.3f} V, bg_ok {ok:.2f} V")
    time, wave = ngspice.read_table(ngspice.rundir(folder, "tracking_tran") / "tracking_tran.txt", ["vtrack", "vctrl"])
    if time[-1] < 0.99 * STOP:
        raise ngspice.SimulationError(f"tracking_tran: stopped at {time[-1]*1e6:.2f} us")
    return time, wave


def value_at(time, wave, t):
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"value_at: {t} s is outside the run")
    return float(np.interp(t, time, wave))


def segment_figures(time, vtrack):
    """Preset value and its settling to 1%, drift over the 10 us hold from the release, up and down slew in V/us."""
    time, vtrack = np.asarray(time, float), np.asarray(vtrack, float)
    if len(time) != len(vtrack) or not np.isfinite(vtrack).all():
        raise ValueError("segment_figures: garbled waveform")
    at = lambda t: value_at(time, vtrack, t)
    preset = at(PRESET_END)
    part = (time >= PRESET_START) & (time <= PRESET_END)
    settle = settle_time(time[part], vtrack[part], PRESET_START)
    return dict(preset_v=preset, preset_settle_us=settle * 1e6,
                hold_drift_mv=(at(HOLD_END) - preset) * 1e3,
                slew_up_v_per_us=(at(UP_END) - at(HOLD_END + 0.2e-6)) / 9.8,
                slew_dn_v_per_us=(at(STOP) - at(UP_END + 0.2e-6)) / 9.8)


def worst_slew(up, down):
    """The faster of the two slews in V/us; up must rise and down must fall."""
    if up <= 0 or down >= 0:
        raise ValueError("worst_slew: vtrack moved the wrong way under track_up or track_dn")
    return max(up, -down)


def main():
    started = clock.time()
    folder = ngspice.workdir("tracking")
    current, load, sweep, monitor = dc_figures(folder)
    up, down, leak = current[0:3], -current[3:6], current[6:9]
    figures = {}
    for level, u, d in zip(TRACK_LEVELS, up, down):
        print(f"vtrack {level:.2f} V: up {u*1e9:.3f} nA, down {d*1e9:.3f} nA")
    figures["up_na"] = up.max() * 1e9
    figures["down_na"] = down.max() * 1e9
    figures["up_min_na"] = up.min() * 1e9
    figures["down_min_na"] = down.min() * 1e9
    figures["leak_na"] = np.abs(leak).max() * 1e9
    figures["varactor_leak_na"] = np.abs(load[6:9]).max() * 1e9
    vdd = ngspice.corner()["vdd"]
    figures["end_low_v"] = crossing(sweep["vtrack"], sweep["end_low"], vdd / 2, rising=False)
    figures["end_high_v"] = crossing(sweep["vtrack"], sweep["end_high"], vdd / 2, rising=True)
    for name in MONITOR_OUTPUTS:
        figures[f"monitor_{name}_v"] = crossing(monitor["vctrl"], monitor[name], vdd / 2, rising=True)
    time, wave = tran_figures(folder)
    figures.update(segment_figures(time, wave["vtrack"]))
    figures["monitor_precharge_v"] = value_at(time, wave["vctrl"], PRESET_END)
    figures["slew_v_per_us"] = worst_slew(figures["slew_up_v_per_us"], figures["slew_dn_v_per_us"])
    figures["slew_mv_per_us"] = figures["slew_v_per_us"] * 1e3
    figures["hold_drift_mv"] = abs(figures["hold_drift_mv"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    ngspice.cpu_note("tracking", started)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"tracking: {error}")
        sys.exit(1)
