"""Line constants and sizing for the standing-wave oscillator.

L' and C' of the differential TopMetal2 pair come from the coupled-microstrip closed form of
Garg and Bahl, "Characteristics of Coupled Microstriplines" (IEEE Trans. MTT, 1979), built on
the single-strip formulas and thickness correction of Hammerstad and Jensen, "Accurate Models
for Microstrip Computer-Aided Design" (IEEE MTT-S Symposium, 1980). The slotted Metal1 shield
is taken as a solid ground and the strips as microstrip with air above, so the passivation over
TopMetal2 is left out and C' is a little low. Length, cell count and gain per cell follow
equation (3) of O'Mahony, Yue, Horowitz and Wong, "A 10-GHz Global Clock Distribution Using
Coupled Standing-Wave Oscillators", Section II, with the cells and loads measured in ngspice.
"""

import cmath
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi
C0 = 1 / math.sqrt(EPS0 * MU0)
ETA0 = MU0 * C0

# Cross-section
WIDTH = 10e-6
GAP = 10e-6
HEIGHT = 9.8e-6
THICKNESS = 3.0e-6
EPS_R = 4.1

# Targets
F_OSC = 8.0e9
Q_LINE = 10.0
SECTIONS = 16
CELLS = 8

TC1 = 3.8e-3

# Bias outputs feeding each gain segment's tail, and its tail mirror; the slices at 1, 3, 13 and 15 carry no pair
TAIL_SHARE = {5: 2.0, 7: 2.0, 9: 2.0, 11: 2.0}
MIRROR = 5
SLICE_NODES = (1, 3, 13, 15)

# Trimmed tail current of the whole line at typical and the centre amplitude it gives, from the trim bench
I_TRIM = 2.28e-3
A_TRIM = 0.35

# Loads outside the cells on the 16-section ladder: tap buffers at 5 7 9 11, divider, detector and
# track varactor at 8
TAP_NODES = (5, 7, 9, 11)
CENTRE = 8
SNUBBER_NODES = (2, 14)
SNUBBER_C = 9.5e-15


def ellipk_ratio(k):
    """K(k')/K(k) by the arithmetic-geometric mean."""
    def ellipk(m):
        a, b = 1.0, math.sqrt(1 - m * m)
        while abs(a - b) > 1e-15:
            a, b = (a + b) / 2, math.sqrt(a * b)
        return math.pi / (2 * a)
    return ellipk(math.sqrt(1 - k * k)) / ellipk(k)


def microstrip(u, eps_r):
    """Single strip of width u = W/h: Z0 and effective permittivity (Hammerstad and Jensen)."""
    a = 1 + math.log((u**4 + (u / 52) ** 2) / (u**4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((eps_r - 0.9) / (eps_r + 3)) ** 0.053
    eps_eff = (eps_r + 1) / 2 + (eps_r - 1) / 2 * (1 + 10 / u) ** (-a * b)
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    z_air = ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u**2))
    return z_air / math.sqrt(eps_eff), eps_eff


def effective_width():
    """Strip width widened for its thickness (Hammerstad and Jensen)."""
    u, t = WIDTH / HEIGHT, THICKNESS / HEIGHT
    return WIDTH + THICKNESS / math.pi * math.log(1 + 4 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))


def odd_mode_capacitance(eps_r):
    """Odd-mode capacitance per metre of one strip of the coupled pair (Garg and Bahl)."""
    u, g = effective_width() / HEIGHT, GAP / HEIGHT
    z0, eps_eff = microstrip(u, eps_r)
    c_plate = EPS0 * eps_r * u
    c_fringe = math.sqrt(eps_eff) / (2 * C0 * z0) - c_plate / 2
    k = g / (g + 2 * u)
    c_gap_air = EPS0 * ellipk_ratio(k)
    c_gap_dielectric = (EPS0 * eps_r / math.pi) * math.log(1 / math.tanh(math.pi * g / 4)) \
        + 0.65 * c_fringe * (0.02 * math.sqrt(eps_r) / g + 1 - eps_r**-2)
    c_gap_thickness = 2 * EPS0 * THICKNESS / GAP
    return c_plate + c_fringe + c_gap_air + c_gap_dielectric + c_gap_thickness


def line_constants(temp=27.0):
    """Differential L', C', R' per metre: L' from the air line, R' for Q_LINE at F_OSC and 27 C."""
    c_odd = odd_mode_capacitance(EPS_R)
    c_odd_air = odd_mode_capacitance(1.0)
    l_diff = 2 / (C0**2 * c_odd_air)
    c_diff = c_odd / 2
    r_diff = 2 * math.pi * F_OSC * l_diff / Q_LINE * (1 + TC1 * (temp - 27))
    z_diff = math.sqrt(l_diff / c_diff)
    return dict(l=l_diff, c=c_diff, r=r_diff, z0=z_diff, eps_eff=c_odd / c_odd_air)


def weights(node):
    """Mode-1 weight of a load at a ladder node, 2 sin^2(pi x / l)."""
    return 2 * math.sin(math.pi * node / SECTIONS) ** 2


def _segment_lines(node, itail_total, drive_p, drive_n):
    """Band 16 (bit 4 on) at vctrl 0.6 V: a gain segment fed like swo feeds it, or a slice."""
    lines = [f"Vp{node} p{node} 0 {drive_p}", f"Vn{node} n{node} 0 {drive_n}"]
    if node in SLICE_NODES:
        return lines + [f"X{node} p{node} n{node} vctrl band4 0 0 0 0 vdd 0 swo_slice"]
    itail = itail_total / CELLS / MIRROR * TAIL_SHARE[node]
    return lines + [f"Itail{node} vdd itail{node} {itail:.6g}",
                    f"X{node} p{node} n{node} vctrl itail{node} band4 0 0 0 0 vdd 0 swo_segment"]


def _bench(title, lines, control):
    return "\n".join([f"* {title}", *ngspice.header_lines(),
                      "Vctrl vctrl 0 0.6", "Vtrack vtrack 0 0.6", "Vband4 band4 0 {vdd}", "Vsupply vdd 0 {vdd}", *lines,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def measure_cell_small(itail_total):
    """Small-signal g_d and c_d at F_OSC of the slices at nodes 1 and 3 and the segments at 5 and 7."""
    nodes = (1, 3, 5, 7)
    lines, control = [], [f"ac lin 1 {F_OSC:g} {F_OSC:g}"]
    for node in nodes:
        lines += _segment_lines(node, itail_total, "dc {vdd} ac 0.5", "dc {vdd} ac 0.5 180")
        control += [f"let y{node} = (i(Vn{node}) - i(Vp{node})) / 2",
                    f"let gd{node} = -real(y{node})",
                    f"let cd{node} = imag(y{node}) / (2 * pi * {F_OSC:g})",
                    f"print gd{node}", f"print cd{node}"]
    log = ngspice.run(_bench("swo_segment small-signal admittance", lines, control),
                      "segment_ac", ngspice.workdir("line"))
    found = ngspice.measures(log, [f"{kind}{node}" for node in nodes for kind in ("gd", "cd")])
    return {node: (found[f"gd{node}"], found[f"cd{node}"]) for node in nodes}


def weighted(cells, index):
    """Average of one figure over the cells with the mode-1 weights 2 sin^2(pi x / l)."""
    return sum(weights(node) * cells[node][index] for node in cells) / sum(weights(node) for node in cells)


def measure_cell_large(itail_total, centre_amplitude):
    """Describing-function g_d and c_d of the cell at each odd node's amplitude and tail current.

    One transient drives two slices and two segments, one per mirror pair of positions, with a
    differential sine at F_OSC and reads the fundamental of each cell's line current.
    """
    nodes = (1, 3, 5, 7)
    cycles, step = 12, 1 / F_OSC / 100
    lines = []
    for node in nodes:
        half = centre_amplitude / 2 * math.sin(math.pi * node / SECTIONS)
        lines += _segment_lines(node, itail_total,
                                f"dc {{vdd}} sin({{vdd}} {half:.5g} {F_OSC:g})",
                                f"dc {{vdd}} sin({{vdd}} {-half:.5g} {F_OSC:g})")
    control = [f"tran {step:.4g} {cycles / F_OSC:.4g} 0 {step:.4g}",
               "wrdata segment_tran.txt " + " ".join(f"v(p{n},n{n}) i(Vp{n}) i(Vn{n})" for n in nodes)]
    folder = ngspice.workdir("line")
    ngspice.run(_bench("swo_segment large-signal admittance", lines, control), "segment_tran", folder)
    columns = [f"{kind}{n}" for n in nodes for kind in ("v", "ip", "in")]
    t, s = ngspice.read_table(ngspice.rundir(folder, "segment_tran") / "segment_tran.txt", columns)
    keep = t >= (cycles - 8) / F_OSC
    grid = np.linspace(t[keep][0], t[keep][0] + 8 / F_OSC, 8 * 64, endpoint=False)
    phasor = np.exp(-2j * math.pi * F_OSC * grid)
    cells = {}
    for n in nodes:
        voltage = 2 * np.mean(np.interp(grid, t, s[f"v{n}"]) * phasor)
        current = 2 * np.mean((np.interp(grid, t, s[f"in{n}"]) - np.interp(grid, t, s[f"ip{n}"])) / 2 * phasor)
        y = current / voltage
        cells[n] = (-y.real, y.imag / (2 * math.pi * F_OSC))
    return cells


def measure_loads():
    """Differential conductance and capacitance at F_OSC of a tap buffer, the divider, the detector and
    the track varactor at its 0.6 V preset."""
    lines = ["Ibuffer vdd ibuffer 100u", "Idivider vdd idivider 100u"]
    cells = {"tap": "tap{n}_p tap{n}_n lane_p lane_n ibuffer vdd 0 tap_buffer",
             "divider": "divider{n}_p divider{n}_n divided_p divided_n idivider vdd 0 cml_divider",
             "detector": "detector{n}_p detector{n}_n amp_ok vdd 0 amplitude_detector",
             "track": "track{n}_p track{n}_n vtrack vdd 0 track_varactor"}
    for name, card in cells.items():
        lines += [f"V{name}p {name}0_p 0 dc {{vdd}} ac 0.5", f"V{name}n {name}0_n 0 dc {{vdd}} ac 0.5 180",
                  f"X{name} " + card.format(n=0)]
    lines += ["Rlane_p lane_p lane_pw 10", "Rlane_n lane_n lane_nw 10", "Clane_p lane_pw 0 40f",
              "Clane_n lane_nw 0 40f", "Cdivided_p divided_p 0 10f", "Cdivided_n divided_n 0 10f"]
    control = [f"ac lin 1 {F_OSC:g} {F_OSC:g}"]
    for name in cells:
        control += [f"let y{name} = (i(V{name}n) - i(V{name}p)) / 2",
                    f"let g{name} = real(y{name})", f"let c{name} = imag(y{name}) / (2 * pi * {F_OSC:g})",
                    f"print g{name}", f"print c{name}"]
    log = ngspice.run(_bench("line loads admittance", lines, control), "loads_ac", ngspice.workdir("line"))
    found = ngspice.measures(log, [f"{kind}{name}" for name in cells for kind in "gc"])
    return {name: (found[f"g{name}"], found[f"c{name}"]) for name in cells}


def propagation(line, length, gd, cd, c_fixed, omega, g_fixed=0.0):
    """Equation (3) of the standing-wave paper, with the fixed loads spread by their weights."""
    series = line["r"] + 1j * omega * line["l"]
    shunt = (g_fixed - CELLS * gd) / length + 1j * omega * (line["c"] + (CELLS * cd + c_fixed) / length)
    gamma = cmath.sqrt(series * shunt)
    return gamma if gamma.imag >= 0 else -gamma


def solve_length(line, gd, cd, c_fixed, g_fixed, aim=F_OSC):
    """Length at which beta * l = pi at AIM (F_OSC unless the line was measured off), by bisection."""
    omega = 2 * math.pi * aim
    low, high = 1e-3, 20e-3
    for _ in range(100):
        mid = (low + high) / 2
        if propagation(line, mid, gd, cd, c_fixed, omega, g_fixed).imag * mid > math.pi:
            high = mid
        else:
            low = mid
    return (low + high) / 2


def measured_frequency(argv):
    """`--measured F_GHZ`: the line's frequency that the blocks bench read at band 16 and vctrl 0.6 V
    at tt on the length now in swo.spice, or None."""
    if "--measured" not in argv:
        return None
    try:
        measured = float(argv[argv.index("--measured") + 1]) * 1e9
    except (IndexError, ValueError):
        raise SystemExit("line.py: --measured needs the frequency in GHz") from None
    if not 0.8 * F_OSC < measured < 1.2 * F_OSC:
        raise SystemExit(f"line.py: {measured / 1e9:g} GHz is not near {F_OSC / 1e9:g} GHz")
    return measured


def swo_length(text, line):
    """Length of the line in the swo deck TEXT, from its first section's inductance."""
    match = re.search(r"^Lp1\s+\S+\s+\S+\s+([0-9.]+)p\s*$", text, re.M)
    if not match:
        raise ValueError("swo deck: no section inductance Lp1")
    return float(match.group(1)) * 1e-12 * 2 * SECTIONS / line["l"]


def resonance(line, length, gd, cd, c_fixed, g_fixed):
    """Frequency at which beta * l = pi for LENGTH, by bisection."""
    low, high = 0.5 * F_OSC, 2 * F_OSC
    for _ in range(100):
        mid = (low + high) / 2
        if propagation(line, length, gd, cd, c_fixed, 2 * math.pi * mid, g_fixed).imag * length > math.pi:
            high = mid
        else:
            low = mid
    return (low + high) / 2


def aim_frequency(predicted, measured):
    """The frequency to solve for: F_OSC, moved by the ratio of what the solve predicts for the present
    length to what the bench read there, because the solve takes its cells at one amplitude and its
    loads small-signal."""
    if measured is None:
        return F_OSC
    return F_OSC * predicted / measured


def main():
    line = line_constants()
    print(f"L' = {line['l'] * 1e6:.4f} nH/mm, C' = {line['c'] * 1e12:.2f} fF/mm, "
          f"R' = {line['r'] * 1e-3:.3f} ohm/mm (Q = {Q_LINE:g} at {F_OSC / 1e9:g} GHz, 27 C)")
    print(f"Z0 = {line['z0']:.1f} ohm differential, effective permittivity {line['eps_eff']:.2f}, "
          f"bare half wave {C0 / math.sqrt(line['eps_eff']) / (2 * F_OSC) * 1e3:.2f} mm")

    small = measure_cell_small(I_TRIM)
    start = measure_cell_small(0.8 * I_TRIM)
    cells = measure_cell_large(I_TRIM, A_TRIM)
    gd_small, cd_small = weighted(small, 0), weighted(small, 1)
    gd_start = weighted(start, 0)
    gd, cd = weighted(cells, 0), weighted(cells, 1)
    print(f"cells at {I_TRIM * 1e3:.3g} mA total, small signal, weighted: g_d = {gd_small * 1e3:.3f} mS, "
          f"c_d = {cd_small * 1e15:.1f} fF; at 0.8 of it: g_d = {gd_start * 1e3:.3f} mS")
    for node, (g, c) in cells.items():
        print(f"cell at node {node} and {SECTIONS - node}, {TAIL_SHARE.get(node, 0.0) * I_TRIM / CELLS * 1e3:.3f} mA, "
              f"{A_TRIM * math.sin(math.pi * node / SECTIONS) * 1e3:.0f} mV: "
              f"g_d = {g * 1e3:.3f} mS, c_d = {c * 1e15:.1f} fF")
    print(f"cells at {A_TRIM * 1e3:.0f} mV centre amplitude, weighted: g_d = {gd * 1e3:.3f} mS, c_d = {cd * 1e15:.1f} fF")
    loads = measure_loads()
    fixed = [(loads["tap"], node) for node in TAP_NODES] + [(loads[name], CENTRE) for name in ("divider", "detector", "track")]
    fixed += [((0.0, SNUBBER_C), node) for node in SNUBBER_NODES]
    c_fixed = sum(c * weights(node) for (g, c), node in fixed)
    g_fixed = sum(g * weights(node) for (g, c), node in fixed)
    for name, (g, c) in loads.items():
        print(f"{name} input: {g * 1e6:.1f} uS, {c * 1e15:.1f} fF")
    print(f"fixed loads, weighted: {c_fixed * 1e15:.1f} fF, {g_fixed * 1e6:.0f} uS")

    measured = measured_frequency(sys.argv)
    swo_path = pathlib.Path(__file__).resolve().parent.parent / "spice" / "swo.spice"
    predicted = None
    if measured is not None:
        present = swo_length(swo_path.read_text(), line)
        predicted = resonance(line, present, gd, cd, c_fixed, g_fixed)
        print(f"present line {present * 1e3:.3f} mm: the solve predicts {predicted / 1e9:.5f} GHz, "
              f"the bench read {measured / 1e9:.5f} GHz")
    aim = aim_frequency(predicted, measured)
    if aim != F_OSC:
        print(f"solving for {aim / 1e9:.5f} GHz, so that the line lands on {F_OSC / 1e9:g} GHz")
    length = solve_length(line, gd, cd, c_fixed, g_fixed, aim)
    omega = 2 * math.pi * F_OSC
    wavelength = 2 * length
    print(f"line length = {length * 1e3:.2f} mm, loading {(CELLS * cd + c_fixed) / (line['c'] * length) * 100:.0f}% "
          f"of the line's own capacitance")
    print(f"section {length / SECTIONS * 1e3:.3f} mm = lambda/{wavelength / (length / SECTIONS):.0f}, "
          f"cell pitch {length / CELLS * 1e3:.3f} mm = lambda/{wavelength / (length / CELLS):.0f}")

    # net loss with and without the cells' gain, and the gain one cell must give
    bare = propagation(line, length, 0.0, cd, c_fixed, omega, g_fixed).real
    loss = propagation(line, length, gd, cd, c_fixed, omega, g_fixed).real
    loss_start = propagation(line, length, gd_start, cd_small, c_fixed, omega, g_fixed).real
    z_loaded = math.sqrt(line["l"] / (line["c"] + (CELLS * cd + c_fixed) / length))
    gd_needed = (line["r"] / z_loaded**2 * length + g_fixed) / CELLS
    print(f"alpha: line alone {bare * 1e-3:.4f} Np/mm, with cells {loss * 1e-3:.4f} Np/mm, "
          f"at 0.8 of the trim {loss_start * 1e-3:.4f} Np/mm")
    print(f"gain per cell: needs g_d = {gd_needed * 1e3:.3f} mS, has {gd_start * 1e3:.3f} mS at 0.8 of the trim "
          f"(margin {gd_start / gd_needed:.2f})")
    print(f"cells: {CELLS} at the odd nodes, fewest for a pitch within lambda/10 is "
          f"{math.ceil(length / (wavelength / 10))}")

    section = length / SECTIONS
    print("per section (differential): "
          f"L = {line['l'] * section * 1e12:.2f} pH, C = {line['c'] * section * 1e15:.3f} fF, "
          f"R = {line['r'] * section:.4f} ohm")
    per_conductor = dict(l=line["l"] * section / 2, r=line["r"] * section / 2, c=2 * line["c"] * section)
    print("per conductor in swo: "
          f"L = {per_conductor['l'] * 1e12:.2f} pH, R = {per_conductor['r']:.4f} ohm, "
          f"C to shield = {per_conductor['c'] * 1e15:.3f} fF")
    if "--swo" in sys.argv:
        path = pathlib.Path(__file__).resolve().parent.parent / "spice" / "swo.spice"
        path.write_text(swo_sections(path.read_text(), per_conductor, length))
        print(f"wrote the line's sections into {path}")


def swo_sections(text, per_conductor, length):
    """The swo deck TEXT with every line section and strip capacitor set to PER_CONDUCTOR (l, r, c
    in H, ohm and F) and its second title line naming the values and LENGTH."""
    l_ph, r_ohm, c_ff = per_conductor["l"] * 1e12, per_conductor["r"], per_conductor["c"] * 1e15
    lines, changed = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"R[pn]\d+", words[0]) and len(words) == 5:
            line = f"{words[0]} {words[1]} {words[2]} {{{r_ohm:.4f}*line_r}} {words[4]}"
            changed += 1
        elif words and re.fullmatch(r"L[pn]\d+", words[0]) and len(words) == 4:
            line = f"{words[0]} {words[1]} {words[2]} {l_ph:.2f}p"
            changed += 1
        elif words and re.fullmatch(r"C[pn]\d+", words[0]) and len(words) == 4:
            line = f"{words[0]} {words[1]} {words[2]} {{{c_ff:.3f}f*line_c}}"
            changed += 1
        elif line.startswith("* Line values per conductor and section"):
            line = (f"* Line values per conductor and section come from model/line.py's run: {l_ph:.2f} pH, "
                    f"{r_ohm:.4f} ohm at 27 C, {c_ff:.3f} fF to the shield ({length * 1e3:.2f} mm line)")
        lines.append(line)
    if changed != 6 * SECTIONS - 2:
        raise ValueError(f"swo deck: {changed} line elements, expected {6 * SECTIONS - 2}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    os.environ.setdefault("BOOMSPINE_CORNER", "tt")
    main()
