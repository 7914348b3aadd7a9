"""Linear phase-domain model of the charge-pump loop."""

import math

import numpy as np

ICP = 260e-6
R1 = 14.1e3
C1 = 20.6e-12
C2 = 1.6e-12
KVCO = 120e6
N = 32
FREF = 250e6


def impedance(s, r1=R1, c1=C1, c2=C2):
    """Filter impedance at vctrl: R1 in series with C1, both across C2."""
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f, icp=ICP, r1=R1, c1=C1, c2=C2, kvco=KVCO, n=N):
    """Loop gain at frequency f (Hz): Icp/2pi A/rad, Z(s), 2pi Kvco/s rad/s/V, 1/N."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * impedance(s, r1, c1, c2) * 2 * np.pi * kvco / s / n


def closed_loop(f, **values):
    """Reference-to-output transfer normalised to N."""
    gain = open_loop(f, **values)
    return gain / (1 + gain)


def _bisect(function, low, high, steps=200):
    """Root of a function that changes sign once between low and high, on a log scale."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no crossing between %g and %g Hz" % (low, high))
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) * f_low > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures(kvco_hz_per_v=KVCO, icp=ICP, r1=R1, c1=C1, c2=C2, n=N):
    """Crossover (MHz), phase margin (deg), closed-loop -3 dB bandwidth (MHz) and peaking (dB)."""
    values = dict(icp=icp, r1=r1, c1=c1, c2=c2, kvco=kvco_hz_per_v, n=n)
    bad = [name for name, value in values.items() if not value > 0]
    if bad:
        raise ValueError("loop values must be positive: " + ", ".join(bad))
    crossover = _bisect(lambda f: abs(open_loop(f, **values)) - 1, 1e3, FREF)
    margin = 180 + math.degrees(np.angle(open_loop(crossover, **values)))

    # The response peaks above 0 dB before it falls, so search down from the reference.
    grid = np.logspace(3, math.log10(FREF / 2), 4000)
    magnitude = abs(closed_loop(grid, **values))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    start, stop = grid[above[-1]], grid[min(above[-1] + 1, len(grid) - 1)]
    bandwidth = _bisect(lambda f: abs(closed_loop(f, **values)) - 1 / math.sqrt(2), start, stop)

    return dict(
        crossover_mhz=crossover / 1e6,
        pm_deg=margin,
        bw_mhz=bandwidth / 1e6,
        peaking_db=20 * math.log10(magnitude.max()),
    )


def main():
    print("%-18s %10s %8s %8s %8s" % ("case", "cross MHz", "PM deg", "BW MHz", "peak dB"))
    for label, kvco in (("Kvco nominal", KVCO), ("Kvco -15%", 0.85 * KVCO), ("Kvco +15%", 1.15 * KVCO)):
        result = figures(kvco)
        print("%-18s %10.2f %8.1f %8.2f %8.2f" % (label, result["crossover_mhz"], result["pm_deg"],
                                                 result["bw_mhz"], result["peaking_db"]))


if __name__ == "__main__":
    main()


BANDWIDTH_RANGE_MHZ = (2.5, 4.0)


def worst_end(kvco_by_end, icp, r1, c1, c2, n=N):
    """Loop figures at each end of the in-lock vctrl range, and the worse end of each.

    kvco_by_end maps a vctrl (V) to the local Kvco there (Hz/V). The bandwidth of the worse end is
    the one with the least room inside the specification's range (negative when outside), and the
    phase margin is the smaller.
    """
    if len(kvco_by_end) < 2:
        raise ValueError("need Kvco at both ends of the in-lock range")
    low, high = BANDWIDTH_RANGE_MHZ
    ends = {}
    for vctrl, kvco in kvco_by_end.items():
        ends[vctrl] = figures(kvco, icp=icp, r1=r1, c1=c1, c2=c2, n=n)
    room = {vctrl: min(value["bw_mhz"] - low, high - value["bw_mhz"]) for vctrl, value in ends.items()}
    bandwidth_end = min(room, key=room.get)
    margin_end = min(ends, key=lambda vctrl: ends[vctrl]["pm_deg"])
    return dict(bw_mhz=ends[bandwidth_end]["bw_mhz"], bw_vctrl=bandwidth_end,
                pm_deg=ends[margin_end]["pm_deg"], pm_vctrl=margin_end, ends=ends)


def step_response(times, step, kvco_hz_per_v=KVCO, icp=ICP, r1=R1, c1=C1, c2=C2, n=N):
    """fb minus reference (s) after the reference moves later by step (s) at time zero, from the
    continuous loop: E(s) = -step s (1 + s tp) / (s^2 (1 + s tp) + K (1 + s tz))."""
    total = c1 + c2
    zero, pole = r1 * c1, r1 * c1 * c2 / total
    gain = icp * kvco_hz_per_v / (n * total)
    denominator = np.array([pole, 1.0, gain * zero, gain])
    numerator = -np.array([pole, 1.0, 0.0])
    poles = np.roots(denominator)
    residues = [np.polyval(numerator, p) / np.polyval(np.polyder(denominator), p) for p in poles]
    times = np.asarray(times, dtype=float)
    return step * np.real(sum(r * np.exp(p * times) for r, p in zip(residues, poles)))
