"""Reference spur of the detector, pump and filter in lock."""


import numpy as np

import decks
import measure
import ngspice

N = 32
FREF = 250e6
VMID = 0.6
ICP_CODE = 3
SETTLE = 100e-9
WINDOW = 25


def deck(kvco_hz_per_v, vmid=VMID, code=ICP_CODE, settle=SETTLE, cycles=WINDOW):
    """Transistor pfd, charge_pump and loop_filter closed through a phase integrator for the oscillator."""
    stop = settle + cycles / FREF
    level = ["{vdd}" if code >> bit & 1 else "0" for bit in range(3)]
    vdd = ngspice.corner()["vdd"]
    return "\n".join([
        "* reference spur, pfd + charge_pump + loop_filter in lock",
        *ngspice.header_lines(),
        "",
        "* supply, bandgap and bias",
        "Vdd VDD 0 {vdd}",
        *decks.references(16),
        f"Vcode2 code2 0 {level[2]}",
        f"Vcode1 code1 0 {level[1]}",
        f"Vcode0 code0 0 {level[0]}",
        "Ven enable 0 {vdd}",
        "",
        "* oscillator and divider as a phase integrator, phase in cycles of fref",
        # The integrator is bench equipment standing in for the line and the divider chain,
        # so that the pump settles to its own static offset instead of ramping vctrl.
        f"Gph 0 phase value={{{kvco_hz_per_v / N:.6g}*(v(vctrl)-{vmid})}}",
        "Cph phase 0 1",
        "Rph phase 0 1e12",
        f"Bref refs 0 v={{vdd/2*(1+tanh(32*sin(2*pi*{FREF:.6g}*time)))}}",
        f"Bfb fbs 0 v={{vdd/2*(1+tanh(32*sin(2*pi*({FREF:.6g}*time+v(phase)))))}}",
        "Rref refs ref 50",
        "Rfb fbs fb 50",
        "Cref ref 0 5f",
        "Cfb fb 0 5f",
        "",
        "* device under test",
        "Xpfd ref fb up upb dn dnb VDD 0 pfd",
        "Xcp up upb dn dnb vctrl code2 code1 code0 icp_ref enable VDD 0 charge_pump",
        "Xlf vctrl 0 loop_filter",
        f".ic v(vctrl)={vmid} v(xlf.n1)={vmid} v(phase)=0 v(xpfd.qbu)={vdd:.4g} v(xpfd.qbd)={vdd:.4g}",
        "",
        ".options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7",
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.6g} 0 25p",
        f"meas tran vavg avg v(vctrl) from={settle:.6g} to={stop:.6g}",
        f"meas tran iavg avg i(vdd) from={settle:.6g} to={stop:.6g}",
        "wrdata spur.txt v(vctrl) v(ref) v(fb) v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ])


def detrended(time, signal, start, cycles=WINDOW, step=1e-12):
    """Signal on a uniform grid over whole cycles from START, less its linear drift."""
    grid = start + np.arange(int(round(cycles / FREF / step))) * step
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise ngspice.SimulationError("waveform does not cover the analysis window")
    values = np.interp(grid, time, signal)
    return grid, values - np.polyval(np.polyfit(grid, values, 1), grid)


def tones(time, signal, start, cycles=WINDOW, harmonics=5):
    """Amplitudes at fref and its harmonics over the window.

    A Hann window keeps the loop's own slow settling out of the fref bins.
    """
    grid, values = detrended(time, signal, start, cycles)
    window = np.hanning(len(grid))
    result = []
    for k in range(1, harmonics + 1):
        phasor = np.exp(-2j * np.pi * k * FREF * grid)
        result.append(float(2 * abs(np.mean(values * window * phasor)) / np.mean(window)))
    return result


def edge_offset(time, ref, fb, start, vdd):
    """Mean fb rising edge minus the nearest ref rising edge (s), over ref edges after START."""
    def rising(signal):
        above = signal > vdd / 2
        index = np.nonzero(~above[:-1] & above[1:])[0]
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        return t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)

    r, f = rising(ref), rising(fb)
    r = r[r > start]
    if len(r) < 10 or len(f) < 10:
        raise ngspice.SimulationError("too few edges in the window")
    nearest = f[np.argmin(abs(f[None, :] - r[:, None]), axis=1)]
    return float(np.mean(nearest - r))


def spur(kvco_hz_per_v, folder=None, vmid=VMID, code=ICP_CODE):
    """Run the lock deck with the measured Kvco (Hz/V); return the spur and the ripple it comes from."""
    folder = folder or ngspice.workdir("spur")
    log = ngspice.run(deck(kvco_hz_per_v, vmid, code), "spur", folder)
    found = ngspice.measures(log, ["vavg", "iavg"])
    time, waves = ngspice.read_table(ngspice.rundir(folder, "spur") / "spur.txt", ["vctrl", "ref", "fb", "up", "dn"])
    vdd = ngspice.corner()["vdd"]
    if waves["up"][0] > 0.1 * vdd or waves["dn"][0] > 0.1 * vdd or abs(waves["vctrl"][0] - vmid) > 1e-3:
        raise ngspice.SimulationError("spur deck does not start idle at the preset vctrl")
    amplitudes = tones(time, waves["vctrl"], SETTLE)
    return dict(
        spur_dbc=measure.spur_dbc(amplitudes[0], kvco_hz_per_v, FREF),
        ripple_mv=1e3 * amplitudes[0],
        harmonics_mv=[1e3 * a for a in amplitudes],
        ripple_pp_mv=1e3 * float(np.ptp(detrended(time, waves["vctrl"], SETTLE)[1])),
        vctrl=found["vavg"],
        offset_ps=1e12 * edge_offset(time, waves["ref"], waves["fb"], SETTLE, vdd),
        supply_ua=-1e6 * found["iavg"],
    )
