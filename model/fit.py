"""Model parameter set from the transistor figures of one run and corner."""

import math

import numpy as np

BANDS = 32
SHAPE_KNOTS = (0.3, 0.5, 0.6, 0.7, 0.9)
TRACK_KNOTS = (0.2, 0.6, 1.0)

# Values of cells that have no bench of their own yet: the levels and currents the cells are drawn
# for. A fit that uses any of them lists it under "design_values".
DESIGN = dict(
    monitor_v=dict(low=0.4, track_low=0.5, mid=0.6, track_high=0.7, high=0.8),
    track_ends_v=[0.25, 0.95],
    track_current_a=4.2e-9,
    track_cap_f=10e-12,
    precharge_v=0.6,
    track_preset_v=0.6,
    bg_ok_s=1.0e-6,
    fb_rise_s=46e-12,
    detector_threshold_v=0.35,
)


class FitError(ValueError):
    pass


def _finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name}: not a finite number ({value!r})")
    if positive and value <= 0:
        raise FitError(f"{name}: must be positive, got {value:g}")
    return float(value)


def _point(points, vctrl, name):
    """Value at vctrl from a {vctrl: value} mapping whose keys may be numbers or text."""
    for key, value in points.items():
        if abs(float(key) - vctrl) < 1e-6:
            return _finite(f"{name} at {vctrl:g} V", value, positive=True)
    raise FitError(f"{name}: no point at {vctrl:g} V")


def bank_table(table):
    """Line frequencies at vctrl 0.3 and 0.9 V in every band, from a full or a partial tuning table.

    A full table is a list of 32 rows of (f at 0.3 V, f at 0.9 V) in Hz. A partial table maps two or
    more band codes (numbers or text) to such rows. The bank adds capacitance in proportion to its
    code, so 1/f^2 is a straight line in the code at either end of vctrl. We fill the missing bands
    between two measured ones by linear interpolation of 1/f^2, and those beyond the outermost
    measured bands along the straight line fitted to all of them, moved to pass through the
    outermost band. The first-cut bank's steps at its larger bits differ from that line by up to
    half a step, which is why the model bench measures every band the controller's search visits.
    """
    if isinstance(table, dict):
        rows = {}
        for key, row in table.items():
            try:
                band = int(key)
            except (TypeError, ValueError):
                raise FitError(f"tuning table: {key!r} is not a band code") from None
            if isinstance(key, bool) or str(band) != str(key).strip() or not 0 <= band < BANDS:
                raise FitError(f"tuning table: {key!r} is not a band code")
            if band in rows:
                raise FitError(f"tuning table: band {band} given twice")
            rows[band] = row
        if len(rows) < 2:
            raise FitError(f"partial tuning table: need two or more bands, got {sorted(rows)}")
    elif isinstance(table, (list, tuple)):
        if len(table) != BANDS:
            raise FitError(f"tuning table: {len(table)} rows, need {BANDS}")
        rows = dict(enumerate(table))
    else:
        raise FitError("tuning table: need a list of 32 rows or a partial table by band")

    codes = np.array(sorted(rows))
    bands = np.arange(BANDS)
    ends = []
    for column, name in enumerate(("low", "high")):
        measured = []
        for band in codes:
            row = rows[band]
            if not isinstance(row, (list, tuple)) or len(row) != 2:
                raise FitError(f"tuning table: band {band} needs the frequencies at 0.3 and 0.9 V")
            measured.append(_finite(f"band {band} {name}", row[column], True))
        inverse_square = 1 / np.square(measured)
        slope = np.polyfit(codes, inverse_square, 1)[0]
        filled = np.interp(bands, codes, inverse_square)
        below, above = bands < codes[0], bands > codes[-1]
        filled[below] = inverse_square[0] + slope * (bands[below] - codes[0])
        filled[above] = inverse_square[-1] + slope * (bands[above] - codes[-1])
        if np.any(filled <= 0):
            raise FitError(f"tuning table: the bands at {name} vctrl extrapolate to no frequency")
        ends.append(1 / np.sqrt(filled))
    return ends


def tuning_shape(table, curve_hz, kvco_hz_per_v, band=16):
    """Band frequencies, spans and the shared shape from the tuning table and one band's curve.

    table: the tuning table of bank_table(). curve_hz: {vctrl: f} at 0.3, 0.5, 0.6, 0.7 and 0.9 V
    in BAND, from one run. kvco_hz_per_v: {vctrl: local Kvco} at 0.5, 0.6 and 0.7 V.

    The curve sets the shape on its own span, and the table sets each band's centre and span. The two
    come from separate runs, whose frequencies can differ by the settling of the line after a band
    change, so neither is mixed into the other.
    """
    low, high = bank_table(table)
    span = high - low
    if np.any(span <= 0):
        raise FitError("tuning table: the frequency must rise with vctrl in every band")

    if not 0 <= band < BANDS:
        raise FitError(f"band curve: band {band} is not a band code")
    curve = {vctrl: _point(curve_hz, vctrl, "band curve") for vctrl in SHAPE_KNOTS}
    frequencies = [curve[v] for v in SHAPE_KNOTS]
    if np.any(np.diff(frequencies) <= 0):
        raise FitError("band curve: the frequency must rise through 0.3, 0.5, 0.6, 0.7 and 0.9 V")
    curve_span = curve[0.9] - curve[0.3]
    values = [(curve[v] - curve[0.6]) / curve_span for v in SHAPE_KNOTS]

    inner = [_point(kvco_hz_per_v, v, "Kvco") / curve_span for v in (0.5, 0.6, 0.7)]

    # Outer slopes from the end segments, so the curve leaves its end knots as the chord does
    first = (values[1] - values[0]) / (SHAPE_KNOTS[1] - SHAPE_KNOTS[0])
    last = (values[4] - values[3]) / (SHAPE_KNOTS[4] - SHAPE_KNOTS[3])
    slopes = [max(2 * first - inner[0], 0.1 * first), *inner, max(2 * last - inner[2], 0.1 * last)]

    centre = low - span * values[0]
    return dict(band_hz=centre.tolist(), span_hz=span.tolist(),
                shape=dict(knots_v=list(SHAPE_KNOTS), values=values, slopes_per_v=slopes))


def track_shape(track_hz):
    """Relative frequency shift at vtrack 0.2, 0.6 and 1.0 V from the line frequencies there."""
    values = [_point(track_hz, v, "track varactor") for v in TRACK_KNOTS]
    if not (values[0] < values[1] < values[2] or values[0] > values[1] > values[2]):
        raise FitError("track varactor: the frequency must move one way through 0.2, 0.6 and 1.0 V")
    return dict(knots_v=list(TRACK_KNOTS), relative=[f / values[1] - 1 for f in values], measured=True)


def no_track():
    """Zero track gain, marked as not measured. This is true of a line without a track varactor, and
    a tracking run refuses such a set."""
    return dict(knots_v=list(TRACK_KNOTS), relative=[0.0] * len(TRACK_KNOTS), measured=False)


def amplitude_table(trials, band_amplitudes=None, band=16):
    """Centre amplitude against tail code at the trim band, and its slope against band code.

    trials: (tail code, centre amplitude in V) pairs. band_amplitudes: optional (band, amplitude)
    pairs at the trimmed code, fitted to a straight line as a share per code.
    """
    pairs = sorted((int(code), _finite(f"trim code {code}", value, True)) for code, value in trials)
    codes = [code for code, _ in pairs]
    if len(pairs) < 2 or len(set(codes)) != len(codes):
        raise FitError("trim: need at least two distinct tail codes")
    slope = 0.0
    if band_amplitudes:
        x = np.array([float(b) for b, _ in band_amplitudes])
        y = np.array([_finite(f"band {b} amplitude", a, True) for b, a in band_amplitudes])
        if len(set(x)) < 2:
            raise FitError("band amplitudes: need at least two bands")
        gradient, intercept = np.polyfit(x, y, 1)
        slope = float(gradient / (intercept + gradient * band))
    return dict(tail_codes=codes, centre_v=[value for _, value in pairs], band_slope=slope)


def fit(measured, corner="tt"):
    """Parameter set for model/behavioural.py from one corner's transistor figures.

    measured keys: tuning_table (32 rows of f at 0.3 and 0.9 V, or a partial table by band code,
    see bank_table), curve_band, curve_hz and kvco_hz_per_v ({vctrl: value} at 0.5, 0.6, 0.7 in
    band curve_band), trim ((code, amplitude) pairs), icp_a, offset_s, filter (r1_ohm, c1_f, c2_f),
    vdd; optionally band_amplitudes, track_hz ({vtrack: f} at 0.2, 0.6, 1.0) and any key of DESIGN,
    whose design values stand in otherwise.

    Without track_hz the set has zero track gain, marked with track["measured"] false (see no_track).
    """
    required = ["tuning_table", "curve_band", "curve_hz", "kvco_hz_per_v", "trim", "icp_a", "offset_s",
                "filter", "vdd"]
    missing = [key for key in required if key not in measured]
    if missing:
        raise FitError("measured figures lack " + ", ".join(missing))

    params = dict(fref_hz=250e6, ndiv=32, vdd=_finite("vdd", measured["vdd"], True), corner=corner)
    params.update(tuning_shape(measured["tuning_table"], measured["curve_hz"], measured["kvco_hz_per_v"],
                               band=int(measured["curve_band"])))
    params["kvco_hz_per_v"] = {f"{v:.1f}": _point(measured["kvco_hz_per_v"], v, "Kvco") for v in (0.5, 0.6, 0.7)}
    design = []
    params["track"] = track_shape(measured["track_hz"]) if "track_hz" in measured else no_track()
    params["amplitude"] = amplitude_table(measured["trim"], measured.get("band_amplitudes"))
    params["icp_a"] = _finite("icp_a", measured["icp_a"], True)
    params["offset_s"] = _finite("offset_s", measured["offset_s"])
    params["filter"] = {key: _finite(f"filter {key}", measured["filter"][key], True)
                        for key in ("r1_ohm", "c1_f", "c2_f")}

    for key, value in DESIGN.items():
        if key in measured:
            params[key] = reference(key, measured[key])
        else:
            params[key] = value
            design.append(key)
    params["design_values"] = design
    return params


def reference(key, value):
    """A measured reference, monitor or integrator figure, checked for its kind and order."""
    if key == "monitor_v":
        if not isinstance(value, dict):
            raise FitError("monitor_v: need the five comparator levels by name")
        levels = {name: _finite(f"monitor_v {name}", value.get(name), True) for name in DESIGN["monitor_v"]}
        if list(levels.values()) != sorted(levels.values()) or len(set(levels.values())) != len(levels):
            raise FitError("monitor_v: the levels must rise from low to high")
        return levels
    if key == "track_ends_v":
        if not isinstance(value, (list, tuple)) or len(value) != 2:
            raise FitError("track_ends_v: need the low and the high end")
        ends = [_finite("track_ends_v", end, True) for end in value]
        if not ends[0] < ends[1]:
            raise FitError("track_ends_v: the low end must lie below the high end")
        return ends
    return _finite(key, value, positive=True)


def local(freq_hz, vctrl, kvco_hz_per_v, icp_a, offset_s, filter_values, vdd, fb_rise_s):
    """Parameter set for a run with held codes, from one band's operating point and local gain.

    Every band gets the same straight tuning line through (vctrl, freq_hz), since a run with held
    codes uses one band only. Nothing reads amp_ok without the controller, so the amplitude table is
    a flat placeholder at the threshold. The track gain is zero, since vtrack is held in such a run.
    """
    kvco = _finite("kvco_hz_per_v", kvco_hz_per_v, True)
    centre = _finite("freq_hz", freq_hz, True) - kvco * (_finite("vctrl", vctrl) - 0.6)
    span = kvco * (SHAPE_KNOTS[-1] - SHAPE_KNOTS[0])
    params = dict(fref_hz=250e6, ndiv=32, vdd=_finite("vdd", vdd, True), corner="held codes",
                  band_hz=[centre] * BANDS, span_hz=[span] * BANDS,
                  shape=dict(knots_v=list(SHAPE_KNOTS),
                             values=[(knot - 0.6) * kvco / span for knot in SHAPE_KNOTS],
                             slopes_per_v=[kvco / span] * len(SHAPE_KNOTS)),
                  kvco_hz_per_v={f"{vctrl:.3f}": kvco},
                  track=no_track(),
                  icp_a=_finite("icp_a", icp_a, True), offset_s=_finite("offset_s", offset_s),
                  filter={key: _finite(f"filter {key}", filter_values[key], True)
                          for key in ("r1_ohm", "c1_f", "c2_f")})
    params.update({key: value for key, value in DESIGN.items()})
    params["fb_rise_s"] = _finite("fb_rise_s", fb_rise_s, True)
    params["amplitude"] = dict(tail_codes=[0, 31], centre_v=[DESIGN["detector_threshold_v"]] * 2, band_slope=0.0)
    params["design_values"] = ["amplitude"] + [key for key in DESIGN if key != "fb_rise_s"]
    return params
