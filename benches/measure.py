"""Waveform measurements for the PLL benches."""

import numbers
from collections.abc import Mapping

import numpy as np


class MeasurementError(ValueError):
    pass


# Input checks

def _samples(name, values):
    if values is None:
        raise MeasurementError(f"{name}: missing")
    if isinstance(values, (str, bytes)):
        raise MeasurementError(f"{name}: text instead of samples")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name}: not a sample array") from exc
    if array.dtype.kind not in "iuf":
        raise MeasurementError(f"{name}: not numeric ({array.dtype})")
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name}: need a 1-D array of at least two samples")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite samples")
    return array


def _waveforms(t, /, **signals):
    time = _samples("t", t)
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError("t: time must increase")
    arrays = [time]
    for name, values in signals.items():
        array = _samples(name, values)
        if array.size != time.size:
            raise MeasurementError(f"{name}: {array.size} samples against {time.size} time points")
        arrays.append(array)
    return arrays


def _number(name, value, positive=False, nonzero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{name}: not a number ({value!r})")
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name}: not finite")
    if positive and value <= 0:
        raise MeasurementError(f"{name}: must be positive, got {value:g}")
    if nonzero and value == 0:
        raise MeasurementError(f"{name}: must not be zero")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise MeasurementError(f"{name}: need a positive whole number, got {value!r}")
    return int(value)


def _start(t, start):
    if start is None:
        return float(t[0])
    start = _number("start", start)
    if start >= t[-1]:
        raise MeasurementError(f"start {start:g} s is at or past the end of the trace ({t[-1]:g} s)")
    return start


# Edges

def _edges(t, v, level, edge):
    offset = v - level
    above = offset >= 0
    if edge == "rise":
        hit = ~above[:-1] & above[1:]
    elif edge == "fall":
        hit = above[:-1] & ~above[1:]
    else:
        hit = above[:-1] != above[1:]
    index = np.flatnonzero(hit)
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _rises(name, t, v, level, start=None, least=1):
    edges = _edges(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < least:
        raise MeasurementError(f"{name}: {edges.size} rising crossings of {level:g}, need {least}")
    return edges


def _nearest(edges, targets):
    index = np.searchsorted(edges, targets)
    before = edges[np.clip(index - 1, 0, edges.size - 1)]
    after = edges[np.clip(index, 0, edges.size - 1)]
    return np.where(np.abs(after - targets) < np.abs(before - targets), after, before)


def crossings(t, v, level=0.0, edge="rise"):
    """Interpolated times where v crosses level on the given edge ("rise", "fall" or "both")."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    t, v = _waveforms(t, v=v)
    level = _number("level", level)
    edges = _edges(t, v, level, edge)
    if edges.size == 0:
        raise MeasurementError(f"v: no {edge} crossings of {level:g}")
    return edges


# Clock measurements

def frequency(t, v, level=0.0, start=None):
    """Mean frequency in Hz over the whole cycles between rising crossings after start."""
    t, v = _waveforms(t, v=v)
    level = _number("level", level)
    edges = _rises("v", t, v, level, _start(t, start), least=2)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def amplitude(t, vp, vn=None, start=None):
    """Half the peak-to-peak swing of vp - vn (or vp alone) after start."""
    if vn is None:
        t, vp = _waveforms(t, vp=vp)
        difference = vp
    else:
        t, vp, vn = _waveforms(t, vp=vp, vn=vn)
        difference = vp - vn
    window = t >= _start(t, start)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("fewer than two samples after start")
    difference = difference[window]
    return 0.5 * float(difference.max() - difference.min())


def duty(t, v, level=0.0, start=None):
    """Mean high time over mean period, in percent, over whole cycles after start."""
    t, v = _waveforms(t, v=v)
    level = _number("level", level)
    rises = _rises("v", t, v, level, _start(t, start), least=2)
    falls = _edges(t, v, level, "fall")
    if falls.size == 0:
        raise MeasurementError(f"v: no falling crossings of {level:g}")
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise MeasurementError("v: a cycle without a falling crossing")
    high = falls[index] - rises[:-1]
    return float(100.0 * high.sum() / (rises[-1] - rises[0]))


def delay(t, a, b, level_a=0.0, level_b=0.0, start=None):
    """Mean time from each rising crossing of a after start to the next rising crossing of b."""
    t, a, b = _waveforms(t, a=a, b=b)
    level_a = _number("level_a", level_a)
    level_b = _number("level_b", level_b)
    launch = _rises("a", t, a, level_a, _start(t, start))
    capture = _rises("b", t, b, level_b)
    index = np.searchsorted(capture, launch, side="left")
    paired = index < capture.size
    if not np.any(paired):
        raise MeasurementError("b: no rising crossing after any rising crossing of a")
    return float(np.mean(capture[index[paired]] - launch[paired]))


def skew(t, signals, level=0.0, start=None):
    """Mean spread of rising crossings across clocks and the (latest, earliest) names.

    Every edge is matched to the nearest edge of the first clock, and a cycle counts only
    when all clocks have an edge within half a period of it. A clock that is a whole cycle
    behind therefore shows its fractional offset, as it would in a running design.
    """
    if not isinstance(signals, Mapping) or len(signals) < 2:
        raise MeasurementError("signals: need a mapping of at least two named waveforms")
    names = list(signals)
    arrays = _waveforms(t, **{str(name): signals[name] for name in names})
    t, waves = arrays[0], arrays[1:]
    level = _number("level", level)

    anchor = _rises(str(names[0]), t, waves[0], level, _start(t, start), least=2)
    period = float(np.median(np.diff(anchor)))
    offsets = [np.zeros(anchor.size)]
    for name, wave in zip(names[1:], waves[1:]):
        edges = _rises(str(name), t, wave, level)
        offsets.append(_nearest(edges, anchor) - anchor)
    offsets = np.array(offsets)

    common = np.all(np.abs(offsets) < 0.5 * period, axis=0)
    if not np.any(common):
        raise MeasurementError("signals: no cycle where every clock has a matching edge")
    offsets = offsets[:, common]
    spread = float(np.mean(offsets.max(axis=0) - offsets.min(axis=0)))
    mean = offsets.mean(axis=1)
    return spread, (names[int(np.argmax(mean))], names[int(np.argmin(mean))])


# Loop measurements

def phase_error(t, ref, fb, level):
    """Per reference rising edge, nearest feedback rising edge minus it, in seconds (fb late > 0)."""
    t, ref, fb = _waveforms(t, ref=ref, fb=fb)
    level = _number("level", level)
    reference = _rises("ref", t, ref, level)
    feedback = _rises("fb", t, fb, level)

    # Drop a reference edge within half a period of either end of the trace when the
    # feedback edge on the open side is missing, because its match may lie off the trace.
    if reference.size >= 2:
        half = 0.5 * float(np.median(np.diff(reference)))
        cut = ((reference < feedback[0]) & (reference - t[0] < half)) | \
              ((reference > feedback[-1]) & (t[-1] - reference < half))
        reference = reference[~cut]
        if reference.size == 0:
            raise MeasurementError("ref: no reference edge with a feedback edge in reach")

    return _nearest(feedback, reference) - reference


def worst_phase_error(t, ref, fb, level, last=10):
    """Largest magnitude of the phase error over the last reference cycles, in seconds (>= 0)."""
    last = _count("last", last)
    errors = phase_error(t, ref, fb, level)
    if errors.size < last:
        raise MeasurementError(f"ref: {errors.size} reference edges, need {last}")
    return float(np.max(np.abs(errors[-last:])))


def cycles_per_ref(t, osc, ref, level_osc, level_ref, last=10):
    """Mean oscillator cycles per reference cycle over the last reference cycles, fractional."""
    t, osc, ref = _waveforms(t, osc=osc, ref=ref)
    level_osc = _number("level_osc", level_osc)
    level_ref = _number("level_ref", level_ref)
    last = _count("last", last)
    reference = _rises("ref", t, ref, level_ref, least=last + 1)
    oscillator = _rises("osc", t, osc, level_osc, least=2)

    begin, end = reference[-last - 1], reference[-1]
    if oscillator[0] > begin or oscillator[-1] < end:
        raise MeasurementError("osc: rising crossings do not span the reference window")
    phase = np.interp([begin, end], oscillator, np.arange(oscillator.size))
    return float(phase[1] - phase[0]) / last


def correction_ratio(t, i_pump, icp, phase_error_s, cycles_window):
    """Pump charge over the window divided by icp * phase_error_s.

    i_pump is positive when the pump sources current into the loop filter, which raises
    vctrl and the oscillator frequency. A positive phase error means fb is late and needs
    exactly that, so a correction of the right sign gives a positive ratio for either sign
    of the preset error. One ideal correction pulse gives 1.0.
    """
    t, i_pump = _waveforms(t, i_pump=i_pump)
    icp = _number("icp", icp, positive=True)
    phase_error_s = _number("phase_error_s", phase_error_s, nonzero=True)
    try:
        begin, end = (_number("cycles_window", value) for value in cycles_window)
    except (TypeError, ValueError) as exc:
        raise MeasurementError("cycles_window: need a (start, stop) pair in seconds") from exc
    if not t[0] <= begin < end <= t[-1]:
        raise MeasurementError(f"cycles_window: ({begin:g}, {end:g}) s is not inside the trace")

    inside = (t > begin) & (t < end)
    time = np.concatenate(([begin], t[inside], [end]))
    current = np.concatenate((np.interp([begin], t, i_pump), i_pump[inside], np.interp([end], t, i_pump)))
    charge = float(np.sum(np.diff(time) * 0.5 * (current[1:] + current[:-1])))
    return charge / (icp * phase_error_s)


# Spectral measurements

def tone_amplitude(t, v, frequency, start=None):
    """Amplitude of the component at frequency, fitted over whole periods after start.

    The fit weights every sample by its share of the time axis, so the dense regions of an
    ngspice trace do not dominate and harmonics stay orthogonal to the fitted tone.
    """
    t, v = _waveforms(t, v=v)
    frequency = _number("frequency", frequency, positive=True)
    begin = _start(t, start)
    periods = int(np.floor((t[-1] - begin) * frequency * (1 + 1e-12)))
    if periods < 1:
        raise MeasurementError(f"less than one period of {frequency:g} Hz after start")
    end = begin + periods / frequency

    inside = (t > begin) & (t < end)
    time = np.concatenate(([begin], t[inside], [end]))
    value = np.interp(time, t, v)
    value[1:-1] = v[inside]
    step = np.diff(time)
    weight = np.sqrt(0.5 * (np.concatenate(([0.0], step)) + np.concatenate((step, [0.0]))))

    angle = 2 * np.pi * frequency * (time - begin)
    basis = np.column_stack((np.ones_like(time), np.cos(angle), np.sin(angle)))
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], value * weight, rcond=None)
    return float(np.hypot(solution[1], solution[2]))


def spur_dbc(ripple_amplitude_v, kvco_hz_per_v, fref_hz):
    """Narrowband FM sideband at fref from a control ripple, relative to the carrier, in dBc."""
    ripple = _number("ripple_amplitude_v", ripple_amplitude_v, positive=True)
    kvco = _number("kvco_hz_per_v", kvco_hz_per_v, positive=True)
    fref = _number("fref_hz", fref_hz, positive=True)
    return float(20 * np.log10(ripple * kvco / (2 * fref)))
