"""ngspice runs shared by the benches."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# Same corner set as the limits file, for runs outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ", line_c=1.0, line_r=1.0),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs", line_c=1.05, line_r=1.32),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", line_c=0.95, line_r=0.68),
}


class SimulationError(RuntimeError):
    pass


def corner():
    """The run's corner: signoff's environment, else BOOMSPINE_CORNER (default tt)."""
    if "SIGNOFF_CORNER" in os.environ:
        return dict(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            line_c=float(os.environ["SIGNOFF_LINE_C"]),
            line_r=float(os.environ["SIGNOFF_LINE_R"]),
        )
    name = os.environ.get("BOOMSPINE_CORNER", "tt")
    values = CORNERS[name]
    return dict(name=name, vdd=values["vdd"], temp=values["temp"],
                line_c=values["line_c"], line_r=values["line_r"])


def workdir(sub=""):
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / corner()["name"])
    path = base / sub if sub else base
    path.mkdir(parents=True, exist_ok=True)
    return path


def header_lines():
    """Model and netlist includes: signoff's files when run by signoff, else the kit and build/cells."""
    if "SIGNOFF_HEADER" in os.environ:
        return [f".include {os.environ['SIGNOFF_HEADER']}",
                f".include {os.environ['SIGNOFF_NETLIST']}"]
    name = os.environ.get("BOOMSPINE_CORNER", "tt")
    c = CORNERS[name]
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[c["process"]]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param line_c={c['line_c']}",
        f".param line_r={c['line_r']}",
    ]
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        raise SimulationError("no netlists in build/cells: run make first")
    lines += [f".include {path}" for path in cells]
    return lines


def netlist_path(cell):
    """The netlist file that holds CELL in this run: signoff's, else the cell's own in build/cells."""
    if "SIGNOFF_NETLIST" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    return ROOT / "build" / "cells" / f"{cell}.spice"


def include(path):
    return f".include {ROOT / path}"


CPU_SECONDS = {}

# BOOMSPINE_RUNS caps the ngspice processes that one bench keeps running at once, for a shared host
_RUNS = threading.BoundedSemaphore(int(os.environ["BOOMSPINE_RUNS"])) if os.environ.get("BOOMSPINE_RUNS") else None


def run(deck, name, folder, timeout=None):
    """Write DECK as NAME.sp in FOLDER/NAME, run ngspice in batch there, return the log text.

    Every run gets a folder of its own, because ngspice reads .spiceinit from its working folder
    as it starts, and a run that shares one can read another's half-written files. The run's own
    CPU time is kept for cpu_seconds(), since ngspice's "Total analysis time" is elapsed time.
    """
    folder = rundir(folder, name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    if _RUNS is None:
        returncode, log, seconds = _ngspice(folder, name, env, timeout)
    else:
        with _RUNS:
            returncode, log, seconds = _ngspice(folder, name, env, timeout)
    CPU_SECONDS[str(folder)] = seconds
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*error|fatal|could not find|timestep too small|aborted", line, re.I)]
    if returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({returncode}): " + "; ".join(bad[:5]))
    return log


def _ngspice(folder, name, env, timeout):
    """One batch run, reaped by wait4 so that its own CPU time is known; returns the exit code, the
    log (stdout then stderr) and the CPU seconds."""
    out_path, err_path = folder / "stdout.txt", folder / "stderr.txt"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=out, stderr=err)
        expired = []

        def stop():
            expired.append(True)
            proc.kill()

        timer = threading.Timer(timeout, stop) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            if timer:
                timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    if expired:
        raise SimulationError(f"{name}: ngspice timed out")
    return proc.returncode, log, usage.ru_utime + usage.ru_stime


def cpu_seconds(folder, name):
    """CPU time of the last run of NAME under FOLDER."""
    key = str(rundir(folder, name))
    if key not in CPU_SECONDS:
        raise SimulationError(f"{name}: no CPU time recorded")
    return CPU_SECONDS[key]


def cpu_by_group(seconds=None):
    """CPU seconds of the recorded runs by the folder that holds their run folders: {group: (runs, seconds)}."""
    seconds = CPU_SECONDS if seconds is None else seconds
    groups = {}
    for path, value in seconds.items():
        group = pathlib.Path(path).parent.name
        if not group:
            raise SimulationError(f"{path}: a run folder outside any group")
        runs, total = groups.get(group, (0, 0.0))
        groups[group] = (runs + 1, total + value)
    return groups


def cpu_runs_note():
    """Print every recorded run's CPU time, then each group's total, largest first."""
    for path, value in sorted(CPU_SECONDS.items(), key=lambda item: -item[1]):
        folder = pathlib.Path(path)
        print(f"# run {folder.parent.name}/{folder.name}: CPU {value:.1f} s", file=sys.stderr, flush=True)
    for group, (runs, total) in sorted(cpu_by_group().items(), key=lambda item: -item[1][1]):
        print(f"# group {group}: {runs} runs, CPU {total:.1f} s", file=sys.stderr, flush=True)


def rundir(folder, name):
    """The folder that run() gives the deck NAME under FOLDER."""
    return pathlib.Path(folder) / name


def measures(log, names):
    """Values of ngspice .meas/print lines 'name = value'; a missing or failed one raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimulationError("measure not found: " + ", ".join(missing))
    return {n: found[n.lower()] for n in names}


def read_table(path, columns):
    """Read a wrdata file: pairs of (time, value) columns; returns time and a dict of signals."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no waveform written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path.name}: {data.shape[1]} columns, expected {2 * len(columns)}")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def raw_point(path, index=0):
    """Node voltages at point INDEX of an ascii rawfile (ngspice's `write` after `set filetype=ascii`)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no rawfile written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as exc:
        raise SimulationError(f"{path.name}: not an ascii rawfile") from exc
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(fields) != 3 for fields in variables):
        raise SimulationError(f"{path.name}: garbled variable list")

    # each point is its index and the first value on one line, then one value a line
    numbers = []
    for line in lines[values_at:]:
        numbers += line.split()
    block = count + 1
    if len(numbers) < block * (index + 1):
        raise SimulationError(f"{path.name}: no point {index}")
    point = numbers[block * index:block * (index + 1)]
    if point[0] != str(index):
        raise SimulationError(f"{path.name}: point {index} is labelled {point[0]}")
    try:
        values = [float(value) for value in point[1:]]
    except ValueError as exc:
        raise SimulationError(f"{path.name}: unreadable value in point {index}") from exc
    found = {}
    for (_, name, kind), value in zip(variables, values):
        if kind == "voltage":
            found[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = value
    return found


def cpu_note(bench, started):
    """Print the bench's CPU time (its own and every finished child's) and wall time since STARTED."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# {bench} bench: CPU {cpu:.0f} s, wall {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return cpu
