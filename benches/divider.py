"""Feedback divider on transistors: ratio, delay, input sensitivity and supply current."""

import numpy as np

import ngspice

LINE_FREQUENCY = 8e9
NOMINAL_AMPLITUDE = 0.7     # V differential peak at node 8 (350 mV a side)
SOURCE_OHMS = 50            # line impedance, each side
PFD_LOAD = "3f"
RATIO = 32

# chain nodes inside feedback_divider, in signal order
STAGES = ["xfbdiv.d2", "xfbdiv.c4g", "xfbdiv.c2g", "xfbdiv.c1g", "xfbdiv.c500m", "fb"]
STAGE_SHARES = {"d2": 2, "xfbdiv.c4g": 2, "xfbdiv.c2g": 4, "xfbdiv.c1g": 8, "xfbdiv.c500m": 16, "fb": RATIO}


def deck(amplitude, frequency, stop, step=2e-12):
    """Testbench text: the divider fed from a 50 ohm a side sine sitting at VDD, as on the line."""
    corner = ngspice.corner()
    half = amplitude / 2
    lines = [f"* feedback divider at {frequency / 1e9:g} GHz, {amplitude * 1e3:.0f} mV differential peak"]
    lines += ngspice.header_lines()
    lines += [ngspice.include("spice/feedback_divider.spice"), ""]
    lines += [
        "* supplies, the chain on its own source",
        "Vdd VDD 0 {vdd}",
        "Vchain VDDC 0 {vdd}",
        "Vss VSS 0 0",
        "",
        "* line node 8",
        f"Vp sp 0 dc {{vdd}} sin({{vdd}} {half} {frequency} 0 0 0)",
        f"Vn sn 0 dc {{vdd}} sin({{vdd}} {-half} {frequency} 0 0 0)",
        f"Rp sp in_p {SOURCE_OHMS}",
        f"Rn sn in_n {SOURCE_OHMS}",
        "",
        "* idiv from a PMOS mirror, as the bias block sends it",
        "Iref pref 0 100u",
        "Xpref pref pref VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2",
        "Xpout idiv_m pref VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2",
        "Vidiv idiv_m idiv 0",
        "",
        "Xfbdiv in_p in_n idiv fb VDDC VSS feedback_divider",
        f"Cpfd fb 0 {PFD_LOAD}",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
        "wrdata wave.txt v(in_p,in_n) v(xfbdiv.d2p,xfbdiv.d2n) "
        + " ".join(f"v({node})" for node in STAGES[1:]) + " i(Vchain) i(Vidiv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", corner


def crossings(time, signal, level, rising=True):
    above = signal >= level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def simulate(amplitude, frequency, stop, name, step=2e-12):
    text, corner = deck(amplitude, frequency, stop, step)
    folder = ngspice.workdir("divider")
    ngspice.run(text, name, folder)
    columns = ["in", "d2"] + STAGES[1:] + ["ichain", "idiv"]
    time, wave = ngspice.read_table(ngspice.rundir(folder, name) / "wave.txt", columns)
    return time, wave, corner


def latest_before(times, limit):
    earlier = times[times < limit]
    if not len(earlier):
        raise ngspice.SimulationError("divider: no triggering edge before the output edge")
    return earlier[-1]


def divides(time, wave, vdd, frequency, start, stages=("d2",)):
    """True when every listed stage toggles at exactly its share of the input after START."""
    for stage in stages:
        level = 0.0 if stage == "d2" else vdd / 2
        edges = crossings(time, wave[stage], level)
        edges = edges[edges > start]
        expected = STAGE_SHARES[stage] / frequency
        if len(edges) < 3 or time[-1] - edges[-1] > 1.5 * expected:
            return False
        # a locked stage keeps the exact mean period, a free-running one drifts
        periods = np.diff(edges)
        if np.any(np.abs(periods - expected) > 0.03 * expected):
            return False
        if abs(periods.mean() - expected) > 0.002 * expected:
            return False
    return True


def characterise(amplitude=NOMINAL_AMPLITUDE, frequency=LINE_FREQUENCY, stop=32e-9, settle=12e-9,
                 name="divider_nominal"):
    """Ratio, input-to-fb delay and supply current from one run at the run's corner.

    The delay runs from the falling zero crossing of in_p - in_n that clocks the CML stage
    to the rising fb edge it causes at VDD/2.
    """
    time, wave, corner = simulate(amplitude, frequency, stop, name)
    vdd = corner["vdd"]

    # fb edges after settling
    fb = crossings(time, wave["fb"], vdd / 2)
    fb = fb[fb > settle]
    if len(fb) < 3:
        raise ngspice.SimulationError(f"divider: {len(fb)} fb edges after {settle * 1e9:g} ns")
    # input cycles elapsed per fb cycle (the source frequency is exact)
    ratio = (fb[-1] - fb[0]) * frequency / (len(fb) - 1)
    periods = np.diff(fb) * frequency

    # walk back from the last fb edge through each stage's triggering edge
    edge = fb[-1]
    for stage in ["xfbdiv.c500m", "xfbdiv.c1g", "xfbdiv.c2g", "xfbdiv.c4g"]:
        edge = latest_before(crossings(time, wave[stage], vdd / 2), edge)
    edge = latest_before(crossings(time, wave["d2"], 0.0, rising=False), edge)
    trigger = latest_before(crossings(time, wave["in"], 0.0, rising=False), edge)
    delay = fb[-1] - trigger

    # duty of the first CMOS clock, which sets the TSPC pulse widths
    rises = crossings(time, wave["xfbdiv.c4g"], vdd / 2)
    falls = crossings(time, wave["xfbdiv.c4g"], vdd / 2, rising=False)
    rises = rises[(rises > fb[0]) & (rises < fb[-1])]
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1]]
    duty = np.mean(highs) * frequency / 2

    # supply over whole fb cycles
    window = (time >= fb[0]) & (time <= fb[-1])
    chain = -np.trapezoid(wave["ichain"][window], time[window]) / (fb[-1] - fb[0])
    idiv = np.trapezoid(wave["idiv"][window], time[window]) / (fb[-1] - fb[0])

    return dict(
        corner=corner["name"],
        deck=name,
        amplitude_mv=amplitude * 1e3,
        ratio=ratio,
        fb_cycles=len(fb) - 1,
        fb_period_spread=float(periods.max() - periods.min()),
        delay_ps=delay * 1e12,
        clock_duty=float(duty),
        chain_ma=chain * 1e3,
        idiv_ma=idiv * 1e3,
        power_mw=(chain + idiv) * vdd * 1e3,
    )


def minimum_amplitude(frequency=LINE_FREQUENCY, low=0.02, high=NOMINAL_AMPLITUDE, steps=5,
                      stop=16e-9, settle=4e-9):
    """Lowest differential peak (V) at which the whole chain still divides by 32, by bisection."""
    def trial(amplitude, name):
        time, wave, corner = simulate(amplitude, frequency, stop, name)
        return divides(time, wave, corner["vdd"], frequency, settle, stages=tuple(STAGE_SHARES))

    if not trial(high, "divider_amp_high"):
        raise ngspice.SimulationError(f"divider: no division at {high * 1e3:.0f} mV")
    if trial(low, "divider_amp_low"):
        return low
    for step in range(steps):
        middle = np.sqrt(low * high)
        if trial(middle, f"divider_amp_{step}"):
            high = middle
        else:
            low = middle
    return high


def frequency_range(frequencies=(7.5e9, 8.5e9), amplitude=NOMINAL_AMPLITUDE, stop=5e-9, settle=2e-9):
    """Whether the CML stage divides at each input frequency."""
    result = {}
    for frequency in frequencies:
        time, wave, corner = simulate(amplitude, frequency, stop, f"divider_{frequency / 1e9:g}g")
        result[frequency] = divides(time, wave, corner["vdd"], frequency, settle)
    return result


def tspc_divides(frequency=5e9, periods=40):
    """Whether a tspc_divider loaded by the next stage halves a clock of FREQUENCY.

    The clock comes through two inverters sized like the cml_to_cmos output, so its edges are
    as slow as in the chain.
    """
    period = 1 / frequency
    rise = 25e-12
    lines = [f"* tspc_divider at {frequency / 1e9:g} GHz"]
    lines += ngspice.header_lines()
    lines += [
        "",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vclk ideal 0 pulse(0 {{vdd}} 0 {rise} {rise} {period / 2 - rise} {period})",
        "Xn1 clkb ideal VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1",
        "Xp1 clkb ideal VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1",
        "Xn2 clk clkb VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1",
        "Xp2 clk clkb VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1",
        "Cwclk clk 0 2f",
        "Xfirst clk half halfb VDD VSS tspc_divider",
        "Cwhalf half 0 2f",
        "Xnext half quarter quarterb VDD VSS tspc_divider",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {periods * period:.4g} 0 0.5p",
        "wrdata tspc.txt v(half) v(halfb) v(quarter)",
        ".endc",
        ".end",
    ]
    folder = ngspice.workdir("divider")
    name = f"tspc_{frequency / 1e9:g}g"
    ngspice.run("\n".join(lines) + "\n", name, folder)
    time, wave = ngspice.read_table(ngspice.rundir(folder, name) / "tspc.txt", ["half", "halfb", "quarter"])
    vdd = ngspice.corner()["vdd"]
    start = periods * period / 2
    for node, ratio in (("half", 2), ("quarter", 4)):
        edges = crossings(time, wave[node], vdd / 2)
        edges = edges[edges > start]
        if len(edges) < 3 or np.any(np.abs(np.diff(edges) * frequency - ratio) > 0.05 * ratio):
            return False
        late = time > start
        if wave[node][late].min() > 0.1 * vdd or wave[node][late].max() < 0.9 * vdd:
            return False
    # every out edge follows an opposite outb edge within half a clock period
    for rising in (True, False):
        out_edges = crossings(time, wave["half"], vdd / 2, rising)
        outb_edges = crossings(time, wave["halfb"], vdd / 2, not rising)
        out_edges = out_edges[out_edges > start]
        outb_edges = outb_edges[outb_edges > start - period]
        for edge in out_edges:
            earlier = outb_edges[outb_edges < edge]
            if not len(earlier) or edge - earlier[-1] > period / 2:
                return False
        if abs(len(outb_edges[outb_edges > start]) - len(out_edges)) > 1:
            return False
    return True


def input_capacitance(frequency=LINE_FREQUENCY):
    """Small-signal load of the divider on each side of node 8 (F), driven differentially."""
    text, corner = deck(0.0, frequency, 1e-9)
    text = text.replace(f"Rp sp in_p {SOURCE_OHMS}", "Vap in_p 0 dc {vdd} ac 0.5")
    text = text.replace(f"Rn sn in_n {SOURCE_OHMS}", "Van in_n 0 dc {vdd} ac 0.5 180")
    kept = [line for line in text.splitlines()
            if not line.startswith(("Vp ", "Vn ", "tran ", "wrdata "))]
    index = kept.index("set num_threads=1") + 1
    kept[index:index] = [
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cside = imag(i(Vap)) / (2 * pi * {frequency:g} * 0.5)",
        "print cside",
    ]
    log = ngspice.run("\n".join(kept) + "\n", "divider_input", ngspice.workdir("divider"))
    return -ngspice.measures(log, ["cside"])["cside"]


def figures():
    """The divider's rows for the bench script at the run's corner (schematic)."""
    result = characterise()
    result["min_amplitude_mv"] = minimum_amplitude() * 1e3
    result["supply_ma"] = result["chain_ma"] + result["idiv_ma"]
    result["input_ff"] = input_capacitance() * 1e15
    return result


def main():
    try:
        result = figures()
        fastest = dict(frequency_range())
        first_stage = tspc_divides(5e9)
    except ngspice.SimulationError as exc:
        raise SystemExit(f"divider: {exc}")
    for name in ("ratio", "delay_ps", "clock_duty", "min_amplitude_mv", "power_mw", "input_ff"):
        print(f"{name} = {float(result[name]):.6g}")
    for frequency, works in fastest.items():
        print(f"divides_{frequency / 1e6:.0f}mhz = {int(works)}")
    print(f"tspc_5ghz = {int(first_stage)}")


if __name__ == "__main__":
    main()
