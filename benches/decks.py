"""Deck pieces and short block runs that more than one bench uses."""

import math
import re
import threading

import ngspice

FREF = 250e6
ITRACK_LOAD = ["Xtrack_load1 itrack itrack track_load 0 sg13_lv_nmos w=1u l=2u ng=1 m=40",
               "Xtrack_load2 track_load track_load 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=40"]


def code_sources(prefix, width, code):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}"
            for bit in range(width)]


def subckt_ports(name):
    """Port names of a cell, read from the netlist that the run uses."""
    path = ngspice.netlist_path(name)
    if not path.exists():
        raise ngspice.SimulationError(f"netlist {path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ngspice.SimulationError(f"no cell {name} in the netlist")
    return match.group(1).split()


def references(tail_code):
    """Bandgap and bias at TAIL_CODE. icp_ref and iref stay open for the deck; itrack ends in the
    integrator's two stacked input diodes and every other output in 5 kohm."""
    lines = ["Xbandgap iref bg_ok VDD 0 bandgap", *code_sources("tail", 5, tail_code)]
    nodes = []
    for port in subckt_ports("bias"):
        bare = re.sub(r"[\[\]]", "", port)
        if port == "VDD":
            nodes.append("VDD")
        elif port == "VSS":
            nodes.append("0")
        elif port in ("iref", "icp_ref", "itrack"):
            nodes.append(port)
        elif port.startswith("tail["):
            nodes.append(bare)
        else:
            nodes.append(bare)
            lines.append(f"R{bare} {bare} 0 5k")
    return ["Xbias " + " ".join(nodes) + " bias", *lines, *ITRACK_LOAD]


def continued(lines, width=100):
    """Source lines with a long value list broken onto continuation lines."""
    result = []
    for line in lines:
        current = ""
        for word in line.split(" "):
            if current and len(current) + len(word) >= width:
                result.append(current)
                current = "+"
            current = f"{current} {word}" if current else word
        result.append(current)
    return result


def reference_source(edges):
    """Reference at CMOS levels with 30 ps edges, rising at the given times, through 50 ohm."""
    if not edges:
        return ["Vref ref_src 0 0", "Rref ref_src ref_in 50"]
    ramp, half = 30e-12, 0.5 / FREF
    points = ["0 0"]
    for edge, following in zip(edges, list(edges[1:]) + [math.inf]):
        fall = min(edge + half, following - 4 * ramp)
        points += [f"{edge - ramp / 2:.6e} 0", f"{edge + ramp / 2:.6e} {{vdd}}",
                   f"{fall - ramp / 2:.6e} {{vdd}}", f"{fall + ramp / 2:.6e} 0"]
    return ["Vref ref_src 0 pwl(" + " ".join(points) + ")", "Rref ref_src ref_in 50"]


# Short block runs, each once a process for each argument list

_results = {}
_locks = {}
_locks_lock = threading.Lock()


def once(function):
    """Run FUNCTION once a process for each argument list. Two runs of one deck at once would share
    a folder, and several of a bench's runs need the same block figure. Each argument list has a lock
    of its own, so one long run does not hold up the others."""
    def wrapper(*args):
        key = (function.__name__, args)
        with _locks_lock:
            lock = _locks.setdefault(key, threading.Lock())
        with lock:
            if key not in _results:
                _results[key] = function(*args)
            return _results[key]
    wrapper.__name__ = function.__name__
    wrapper.__doc__ = function.__doc__
    return wrapper


@once
def filter_values():
    """R1, C1 and C2 of the loop filter at the corner, from its admittance at 10 kHz, 100 MHz and 2 GHz."""
    control = []
    for name, freq in (("ylow", 1e4), ("ymid", 1e8), ("yhigh", 2e9)):
        control += [f"ac lin 1 {freq:g} {freq:g}", f"let {name}_im = imag(-i(Vprobe)) / (2 * pi * {freq:g})",
                    f"let {name}_re = real(-i(Vprobe))", f"print {name}_im {name}_re"]
    deck = "\n".join(["* loop filter admittance"] + ngspice.header_lines() + [
        "Xfilter node 0 loop_filter",
        "Vprobe node 0 dc 0.6 ac 1",
        ".control",
        "set num_threads=1",
        *control,
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice.run(deck, "filter", ngspice.workdir("filter"))
    values = ngspice.measures(log, ["ylow_im", "ymid_re", "yhigh_im"])
    c2 = values["yhigh_im"]
    return 1 / values["ymid_re"], values["ylow_im"] - c2, c2
