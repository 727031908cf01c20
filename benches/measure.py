"""Measurements on ngspice waveforms: edges, period, TIE, phase, spur, duty, I/Q spacing, power.

Inputs are what benches/spice.py's read_raw gives: {name: array}, with `time` on ngspice's
adaptive (non-uniform) grid.  Between two samples a waveform is taken as the straight line that
ngspice's own interpolation draws, so edges are linear interpolations and integrals are
trapezoids on the non-uniform grid.  Times are in seconds unless a name says otherwise
(`_ps`, `_deg`, `_pct`, `_dbc`, `_mw`).  Every function raises MeasureError with the name of
the waveform and what was wrong when its input is missing, empty, garbled or too short: a
figure that cannot be measured is never returned as a number.

Definitions follow the specification's rows:
- deterministic jitter: TIE peak-to-peak after the mean period is removed (`tie_pp_ps`);
- lock: peak-to-peak over the last reference cycles of the time from each reference edge to
  the nearest I edge, unwrapped (`lock_err_pp_ps`);
- reference spur: the larger of the two spurs at +-100 MHz from the I carrier.  The row is
  read with `spur_dbc` on I's differential waveform (ip - in), which sees amplitude spurs as
  well as phase spurs, as a spectrum analyser at the lane input would; `spur_from_tie_dbc` on
  I's zero crossings reads the phase part alone and is printed beside it as a diagnostic;
- I/Q: |spacing - 90 deg| and |duty - 50 %|, worst edge pair (`iq_err_deg`, `duty_err_pct`);
- power: both supplies, mean over whole reference cycles (`average_power_mw`).
"""
import math

import numpy as np

# Spur by FFT: the waveform is resampled at SPUR_OVERSAMPLE times its highest harmonic of
# interest, SPUR_HARMONICS times the carrier (5 x 4 x 2.0 GHz = 40 GHz for the I output),
# rounded up to a whole number of samples in the record.
SPUR_HARMONICS = 5
SPUR_OVERSAMPLE = 4
# Bins searched either side of a tone's nominal bin, and bins summed either side of its peak.
SPUR_SEARCH_BINS = 2
SPUR_SUM_BINS = 1
# Fewest offset periods in a spur record (keeps the spur's search clear of the carrier's lobe).
SPUR_MIN_PERIODS = 8
# How far a record may be from a whole number of periods, in periods.
WHOLE_PERIOD_TOL = 0.01
# An edge interval outside these fractions of the median interval is a missing or extra edge.
EDGE_INTERVAL_MIN = 0.5
EDGE_INTERVAL_MAX = 1.5


class MeasureError(ValueError):
    """A figure that cannot be measured: missing, empty, garbled or too short an input."""


# ---------------------------------------------------------------- inputs

def waveform(waves, name):
    """Return (t, v) for `name` from read_raw's {name: array}, checked.

    The names are ngspice's, lower case (`v(ip)`, `i(vvdd)`); time is `time`."""
    if not isinstance(waves, dict) or not waves:
        raise MeasureError(f"no waveforms to take {name!r} from (an empty or missing raw file?)")
    key = name.lower()
    if "time" not in waves:
        raise MeasureError(f"the waveforms have no 'time' (a transient raw file?): "
                           f"{', '.join(sorted(waves))}")
    if key not in waves:
        raise MeasureError(f"no waveform {name!r}; the raw file has: {', '.join(sorted(waves))}")
    t, v = _trace(waves["time"], waves[key], key)
    return t, v


def _trace(t, v, name):
    """Check one sampled waveform: 1-D, equal lengths, >= 2 points, finite, time not decreasing."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric samples ({exc})") from exc
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{name}: samples must be one-dimensional (time {t.shape}, "
                           f"values {v.shape})")
    if t.size != v.size:
        raise MeasureError(f"{name}: {v.size} values against {t.size} time points")
    if t.size < 2:
        raise MeasureError(f"{name}: empty waveform ({t.size} points)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: NaN or inf in the samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time goes backwards (more than one plot in the raw file, "
                           f"or a garbled one)")
    if t[-1] <= t[0]:
        raise MeasureError(f"{name}: the waveform spans no time")
    return t, v


def _edge_times(edge_times_s, name, least=2):
    """Check a list of edge times: 1-D, finite, strictly increasing, at least `least` of them."""
    try:
        e = np.asarray(edge_times_s, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: edge times are not numbers ({exc})") from exc
    if e.ndim != 1:
        raise MeasureError(f"{name}: edge times must be one-dimensional, not {e.shape}")
    if not np.all(np.isfinite(e)):
        raise MeasureError(f"{name}: NaN or inf in the edge times")
    if np.any(np.diff(e) <= 0):
        raise MeasureError(f"{name}: edge times are not strictly increasing")
    require_edges(e, least, name)
    return e


def require_edges(edge_times_s, count, name="edges"):
    """Raise unless there are at least `count` edges; return them as an array.

    The check a caller makes where a measurement needs edges (a waveform that never crosses its
    level, or stops switching, fails here rather than giving a figure from too few cycles)."""
    e = np.asarray(edge_times_s, dtype=float)
    if e.size < count:
        raise MeasureError(f"{name}: {e.size} edges found, at least {count} needed")
    return e


def _regular(e, name):
    """Raise when an edge interval is outside [0.5, 1.5] x the median: a missing or extra edge."""
    d = np.diff(e)
    med = np.median(d)
    bad = np.flatnonzero((d < EDGE_INTERVAL_MIN * med) | (d > EDGE_INTERVAL_MAX * med))
    if bad.size:
        k = bad[0]
        raise MeasureError(f"{name}: edge interval {k} is {d[k] * 1e12:.4g} ps against a median "
                           f"of {med * 1e12:.4g} ps (a missing or extra edge)")


# ---------------------------------------------------------------- edges

def _level_crossings(t, x, direction):
    """Indices j and times of the crossings of x = 0 between samples j and j+1.

    Rise: x[j] < 0 <= x[j+1]; fall: x[j] > 0 >= x[j+1]; time by linear interpolation,
    t = t[j] + (0 - x[j]) (t[j+1] - t[j]) / (x[j+1] - x[j])."""
    if direction == "rise":
        j = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    else:
        j = np.flatnonzero((x[:-1] > 0) & (x[1:] <= 0))
    tc = t[j] + (0.0 - x[j]) * (t[j + 1] - t[j]) / (x[j + 1] - x[j])
    return j, tc


def _hysteresis_edges(t, x, direction, hysteresis_v):
    """Crossings of x = 0 that the signal confirms by leaving the band +-hysteresis_v/2.

    The state is low below -h/2, high above +h/2 and held in between; an edge is a change of
    state, timed at the last crossing of 0 in its direction before the state changes."""
    half = hysteresis_v / 2.0
    s = np.zeros(x.size)
    s[x > half] = 1.0
    s[x < -half] = -1.0
    idx = np.where(s != 0, np.arange(x.size), 0)
    np.maximum.accumulate(idx, out=idx)
    state = s[idx]                                   # held state; 0 until first known
    if direction == "rise":
        k = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1
    else:
        k = np.flatnonzero((state[:-1] == 1) & (state[1:] == -1)) + 1
    j, tc = _level_crossings(t, x, direction)
    pick = np.searchsorted(j, k - 1, side="right") - 1   # last crossing with j <= k - 1
    return tc[pick]


def edges(t, v, level, direction="rise", hysteresis_v=0.0, min_count=1, name="waveform"):
    """Times (s) at which v crosses `level` in `direction` ('rise', 'fall' or 'both').

    A crossing between samples j and j+1 is timed by linear interpolation,
    t_c = t_j + (level - v_j)(t_{j+1} - t_j)/(v_{j+1} - v_j).  With hysteresis_v > 0 an edge
    counts only once v has gone from below level - h/2 to above level + h/2 (or back), and is
    timed at the last crossing of `level` before that: noise near the level gives one edge,
    not several.  Raises MeasureError when fewer than min_count edges are found."""
    t, v = _trace(t, v, name)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"{name}: direction must be 'rise', 'fall' or 'both', not {direction!r}")
    if not np.isfinite(level):
        raise MeasureError(f"{name}: level {level!r} is not a number")
    if hysteresis_v < 0 or not np.isfinite(hysteresis_v):
        raise MeasureError(f"{name}: hysteresis {hysteresis_v!r} V must be >= 0")
    x = v - level
    out = []
    for d in (("rise", "fall") if direction == "both" else (direction,)):
        if hysteresis_v > 0:
            out.append(_hysteresis_edges(t, x, d, hysteresis_v))
        else:
            out.append(_level_crossings(t, x, d)[1])
    e = np.sort(np.concatenate(out))
    if e.size < min_count:
        raise MeasureError(f"{name}: {e.size} {direction} crossings of {level:g} V found, "
                           f"at least {min_count} needed (v spans {v.min():.4g}..{v.max():.4g} V)")
    return e


def diff_edges(t, vp, vn, direction="rise", hysteresis_v=0.0, min_count=1, name="differential"):
    """Times (s) of the zero crossings of vp - vn in `direction` (see `edges`).

    A differential (CML or ECL) signal's edge is where its two halves cross; 'rise' is vp - vn
    going from negative to positive."""
    t, vp = _trace(t, vp, name + " (p)")
    _, vn = _trace(t, vn, name + " (n)")
    return edges(t, vp - vn, 0.0, direction, hysteresis_v, min_count, name)


# ---------------------------------------------------------------- period and TIE

def last_edges(edge_times_s, cycles, name="edges"):
    """The last cycles + 1 edges, which bound the last `cycles` whole cycles (a count window)."""
    e = _edge_times(edge_times_s, name)
    if cycles is None:
        return e
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"{name}: cycles must be a whole number >= 1, not {cycles!r}")
    require_edges(e, int(cycles) + 1, name)
    return e[-(int(cycles) + 1):]


def period_s(edge_times_s, cycles=None, name="edges"):
    """Mean period over whole cycles: T = (e_last - e_first)/(number of edges - 1).

    With `cycles`, over the last `cycles` whole cycles (the settled end of a run)."""
    e = last_edges(edge_times_s, cycles, name)
    return (e[-1] - e[0]) / (e.size - 1)


def frequency_hz(edge_times_s, cycles=None, name="edges"):
    """Mean frequency over whole cycles: f = 1/T with T from `period_s`."""
    return 1.0 / period_s(edge_times_s, cycles, name)


def cycles_window_s(ref_edges_s, cycles=None, name="reference edges"):
    """(t_start, t_stop) of the last `cycles` whole reference cycles (all of them if None)."""
    e = last_edges(ref_edges_s, cycles, name)
    return e[0], e[-1]


def tie_s(edge_times_s, name="edges"):
    """Time-interval error of each edge (s) after the mean period is removed.

    TIE_n = e_n - (a + n T), with a and T the least-squares line through (n, e_n), n the edge
    index.  Edges must be consecutive: an interval outside 0.5..1.5 of the median raises."""
    e = _edge_times(edge_times_s, name, least=3)
    _regular(e, name)
    n = np.arange(e.size, dtype=float)
    x = e - e[0]                                   # conditioning for long records
    slope, icpt = np.polyfit(n, x, 1)
    return x - (icpt + slope * n)


def tie_pp_ps(edge_times_s, name="edges"):
    """TIE peak-to-peak (ps) after the mean period is removed: max(TIE) - min(TIE).

    The specification's deterministic jitter (noiseless run, limit cycles included)."""
    return float(np.ptp(tie_s(edge_times_s, name))) * 1e12


# ---------------------------------------------------------------- phase against the reference

def _nearest(ref, out):
    """For each reference edge bracketed by output edges: (ref index, signed out - ref)."""
    inside = np.flatnonzero((ref >= out[0]) & (ref <= out[-1]))
    r = ref[inside]
    j = np.clip(np.searchsorted(out, r), 1, out.size - 1)
    before, after = out[j - 1], out[j]
    d = np.where(r - before <= after - r, before - r, after - r)
    return inside, d


def phase_to_nearest_ps(ref_edges_s, out_edges_s, name="output"):
    """Phase of the output against the reference (ps), one value a reference edge.

    phi_k = o_j - r_k, o_j the output edge nearest to reference edge r_k (positive: the output
    lags), unwrapped across output periods: a step of about one mean output period T_o between
    neighbouring values (where the nearest edge changes from one output edge to the next) is
    removed, so a drift is read as a drift, never as a jump of T_o.  Reference edges outside
    the span of the output edges are left out."""
    ref = _edge_times(ref_edges_s, "reference edges", least=1)
    out = _edge_times(out_edges_s, name, least=2)
    _, d = _nearest(ref, out)
    if d.size == 0:
        raise MeasureError(f"{name}: no reference edge falls within the output's edges")
    t_out = (out[-1] - out[0]) / (out.size - 1)
    return np.unwrap(d, period=t_out) * 1e12


def ref_edges_within_s(ref_edges_s, out_edges_s, name="output"):
    """The reference edges that `phase_to_nearest_ps` reports, in its order: those within the
    span of the output's edges (out_first <= r_k <= out_last).  Index the phase by these, not
    by the reference edges given, when the output starts after the reference."""
    ref = _edge_times(ref_edges_s, "reference edges", least=1)
    out = _edge_times(out_edges_s, name, least=2)
    return ref[_nearest(ref, out)[0]]


def lock_err_pp_ps(ref_edges_s, out_edges_s, cycles=32, name="I"):
    """Peak-to-peak (ps) of `phase_to_nearest_ps` over the last `cycles` reference edges.

    The specification's lock row: the phase of I against the reference, the time from each
    reference edge to the nearest I edge, unwrapped, peak-to-peak over the last cycles."""
    ph = phase_to_nearest_ps(ref_edges_s, out_edges_s, name)
    if ph.size < cycles:
        raise MeasureError(f"{name}: {ph.size} reference edges within the output's edges, "
                           f"{cycles} needed for the lock figure")
    return float(np.ptp(ph[-cycles:]))


def ref_distance_to_edges_ps(ref_edges_s, ckc_edges_s, cycles=None, name="ckc"):
    """Least distance (ps) of a reference edge from its nearest CKC edge.

    d = min_k |r_k - c_nearest(k)| over the reference edges within CKC's edges (the last
    `cycles` of them if given).  In lock the design review (DR4) wants d >= 2 LSB."""
    ref = _edge_times(ref_edges_s, "reference edges", least=1)
    ckc = _edge_times(ckc_edges_s, name, least=2)
    _, d = _nearest(ref, ckc)
    if cycles is not None:
        if d.size < cycles:
            raise MeasureError(f"{name}: {d.size} reference edges within CKC's edges, "
                               f"{cycles} needed")
        d = d[-cycles:]
    if d.size == 0:
        raise MeasureError(f"{name}: no reference edge falls within CKC's edges")
    return float(np.min(np.abs(d))) * 1e12


def ref_distance_to_edges_lsb(ref_edges_s, ckc_edges_s, cycles=None, name="ckc"):
    """`ref_distance_to_edges_ps` in TDC LSB: d / (Tc/8), Tc the mean CKC period of its edges."""
    tc = period_s(ckc_edges_s, name=name)
    return ref_distance_to_edges_ps(ref_edges_s, ckc_edges_s, cycles, name) * 1e-12 / (tc / 8)


# ---------------------------------------------------------------- spur

def _cumulative(t, y):
    """Trapezoid running integral of y on the non-uniform grid: C_j = int_{t_0}^{t_j} y dt."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))


def _integral_at(t, y, c, tq):
    """C(tq) for the piecewise-linear y (exact): C_j + y_j h + (y_{j+1} - y_j) h^2 / (2 dt_j)."""
    j = np.clip(np.searchsorted(t, tq, side="right") - 1, 0, t.size - 2)
    dt = t[j + 1] - t[j]
    h = tq - t[j]
    slope = np.divide(y[j + 1] - y[j], dt, out=np.zeros_like(h), where=dt > 0)
    return c[j] + y[j] * h + 0.5 * slope * h * h


def _window(t, t_start_s, t_stop_s, name):
    t0 = t[0] if t_start_s is None else float(t_start_s)
    t1 = t[-1] if t_stop_s is None else float(t_stop_s)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"{name}: window {t0:.6g}..{t1:.6g} s is not inside the waveform's "
                           f"{t[0]:.6g}..{t[-1]:.6g} s")
    return t0, t1


def _whole_periods(span_s, freq_hz, name, least=SPUR_MIN_PERIODS):
    """Number of whole periods of freq_hz in span_s; raises unless it is whole and >= least."""
    n = span_s * freq_hz
    if abs(n - round(n)) > WHOLE_PERIOD_TOL:
        raise MeasureError(f"{name}: the record holds {n:.4f} periods of {freq_hz:.6g} Hz, not a "
                           f"whole number (take it between reference edges)")
    if round(n) < least:
        raise MeasureError(f"{name}: the record holds {round(n)} periods of {freq_hz:.6g} Hz, "
                           f"at least {least} needed")
    return int(round(n))


def resample_uniform(t, v, t_start_s, t_stop_s, n):
    """n samples on a uniform grid over [t_start, t_stop], each the mean of v over its slot.

    y_k = (C(g_{k+1}) - C(g_k)) / dt, g_k = t_start + k dt, dt = (t_stop - t_start)/n, with C
    the exact running integral of the piecewise-linear v: a boxcar anti-alias filter, so
    harmonics above the new Nyquist frequency fold back attenuated by sinc(f dt)."""
    c = _cumulative(t, v)
    g = t_start_s + (t_stop_s - t_start_s) * np.arange(n + 1) / n
    cg = _integral_at(t, v, c, g)
    return np.diff(cg) / ((t_stop_s - t_start_s) / n)


def _hann(n):
    """Periodic Hann window, w_k = 0.5 - 0.5 cos(2 pi k / n)."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def _tone_power(spec, k_nominal, name, what):
    """Power of the tone near bin k_nominal: peak of |X|^2 within +-2 bins, summed over
    the peak and one bin each side (the Hann window's main lobe)."""
    lo, hi = k_nominal - SPUR_SEARCH_BINS, k_nominal + SPUR_SEARCH_BINS
    if lo - SPUR_SUM_BINS < 1 or hi + SPUR_SUM_BINS >= spec.size:
        raise MeasureError(f"{name}: the {what} at bin {k_nominal} is too near the spectrum's "
                           f"ends (0..{spec.size - 1})")
    p = np.abs(spec) ** 2
    kp = lo + int(np.argmax(p[lo:hi + 1]))
    return float(np.sum(p[kp - SPUR_SUM_BINS:kp + SPUR_SUM_BINS + 1]))


def spur_dbc(t, v, carrier_hz, offset_hz, t_start_s=None, t_stop_s=None,
             harmonics=SPUR_HARMONICS, name="waveform", min_periods=SPUR_MIN_PERIODS):
    """Larger of the two spurs at carrier +- offset, relative to the carrier (dBc), by FFT.

    The record [t_start, t_stop] must hold a whole number (>= min_periods, 8 unless a bench
    states fewer and prints the resolution, offset / periods) of offset periods; for the
    reference spur the offset is the reference frequency, so take the record between two
    reference edges (`cycles_window_s`).  v is resampled on a uniform grid at
    fs >= SPUR_OVERSAMPLE x harmonics x carrier (4 x 5 x 2.0 GHz = 40 GHz for I), by slot means
    (`resample_uniform`); the mean is removed, a periodic Hann window applied, then an FFT with
    bins 1/T apart.  Each tone is found within +-2 bins of its nominal bin f T and its power is
    summed over the peak bin and one bin each side.  Spur and carrier see the same window, and
    since the offset is a whole number of bins they share the same scalloping.
        spur_dbc = 10 log10( max(P(fc - fm), P(fc + fm)) / P(fc) )
    Reads amplitude and phase modulation both (the I output's waveform carries both)."""
    t, v = _trace(t, v, name)
    if not (0 < offset_hz < carrier_hz):
        raise MeasureError(f"{name}: need 0 < offset ({offset_hz!r} Hz) < carrier "
                           f"({carrier_hz!r} Hz)")
    t0, t1 = _window(t, t_start_s, t_stop_s, name)
    span = t1 - t0
    _whole_periods(span, offset_hz, name, min_periods)
    n = int(math.ceil(span * SPUR_OVERSAMPLE * harmonics * carrier_hz))
    y = resample_uniform(t, v, t0, t1, n)
    y = y - y.mean()
    spec = np.fft.rfft(y * _hann(n))
    k_c = int(round(carrier_hz * span))
    k_m = int(round(offset_hz * span))
    p_c = _tone_power(spec, k_c, name, "carrier")
    if p_c <= 0:
        raise MeasureError(f"{name}: no carrier at {carrier_hz:.6g} Hz")
    p_lo = _tone_power(spec, k_c - k_m, name, "lower spur")
    p_hi = _tone_power(spec, k_c + k_m, name, "upper spur")
    return 10 * math.log10(max(p_lo, p_hi, 1e-300) / p_c)


def spur_from_tie_dbc(edge_times_s, offset_hz, t_start_s=None, t_stop_s=None, name="edges"):
    """Spur at carrier +- offset (dBc) from edge times: phase modulation only, by FFT of TIE.

    The TIE sequence (`tie_s`) is one sample a carrier cycle, fs = fc = 1/mean period.  The
    edges must span a whole number (>= 8) of offset periods; the last edge closes the record
    and is left out of the FFT.  After a periodic Hann window w, the TIE amplitude at fm is
        a = 2 sqrt( sum_{peak +- 1} |X_k|^2 / (N sum w^2) ),
    and for small phase modulation beta = 2 pi fc a each sideband is beta/2 of the carrier:
        spur_dbc = 20 log10(pi fc a).
    With t_start_s and t_stop_s (reference edges, `cycles_window_s`), the edges used run from
    the first at or after t_start to the first at or after t_stop, the same number of whole
    cycles as the window holds.  Blind to amplitude modulation, which `spur_dbc` sees too."""
    e = _edge_times(edge_times_s, name, least=3)
    if t_start_s is not None or t_stop_s is not None:
        if t_start_s is None or t_stop_s is None or not t_start_s < t_stop_s:
            raise MeasureError(f"{name}: give both t_start_s < t_stop_s, not "
                               f"{t_start_s!r}, {t_stop_s!r}")
        i0 = int(np.searchsorted(e, t_start_s, side="left"))
        i1 = int(np.searchsorted(e, t_stop_s, side="left"))
        if i1 >= e.size:
            raise MeasureError(f"{name}: no edge at or after the window's end {t_stop_s:.6g} s")
        e = _edge_times(e[i0:i1 + 1], name, least=3)
    tie = tie_s(e, name)
    fc = 1.0 / ((e[-1] - e[0]) / (e.size - 1))
    if not (0 < offset_hz < fc / 2):
        raise MeasureError(f"{name}: offset {offset_hz!r} Hz must be below half the carrier "
                           f"({fc:.6g} Hz)")
    k_m = _whole_periods(e[-1] - e[0], offset_hz, name)
    x = tie[:-1]
    n = x.size
    w = _hann(n)
    spec = np.fft.rfft((x - x.mean()) * w)
    p = _tone_power(spec, k_m, name, "TIE tone")
    a = 2.0 * math.sqrt(p / (n * np.sum(w * w)))
    return 20 * math.log10(max(math.pi * fc * a, 1e-300))


# ---------------------------------------------------------------- duty and I/Q

def duty_pct(rise_edges_s, fall_edges_s, name="clock"):
    """Duty cycle (%) of each whole cycle: 100 (f_k - r_k) / (r_{k+1} - r_k).

    r_k are rising edges, f_k the one falling edge between r_k and r_{k+1}; rises and falls
    must alternate (none or two falls in a cycle raises)."""
    r = _edge_times(rise_edges_s, name + " rises", least=2)
    f = _edge_times(fall_edges_s, name + " falls", least=1)
    lo = np.searchsorted(f, r[:-1], side="left")
    hi = np.searchsorted(f, r[1:], side="left")
    bad = np.flatnonzero(hi - lo != 1)
    if bad.size:
        k = bad[0]
        raise MeasureError(f"{name}: cycle {k} holds {hi[k] - lo[k]} falling edges, not one "
                           f"(rises and falls do not alternate)")
    return 100.0 * (f[lo] - r[:-1]) / np.diff(r)


def iq_spacing_deg(i_edges_s, q_edges_s, period_s=None, name="I/Q"):
    """Spacing (deg) from each I edge to the next Q edge of the same kind, one a whole I cycle.

    s_k = 360 (q_k - i_k) / T_k, q_k the one Q edge in [i_k, i_{k+1}), T_k = period_s if given,
    else i_{k+1} - i_k.  90 deg when Q follows I by a quarter period; Q late reads above 90,
    Q early below, and Q leading I (I and Q swapped) reads near 270."""
    i = _edge_times(i_edges_s, name + " I edges", least=2)
    q = _edge_times(q_edges_s, name + " Q edges", least=1)
    lo = np.searchsorted(q, i[:-1], side="left")
    hi = np.searchsorted(q, i[1:], side="left")
    bad = np.flatnonzero(hi - lo != 1)
    if bad.size:
        k = bad[0]
        raise MeasureError(f"{name}: I cycle {k} holds {hi[k] - lo[k]} Q edges, not one")
    if period_s is None:
        per = np.diff(i)
    else:
        if not (np.isfinite(period_s) and period_s > 0):
            raise MeasureError(f"{name}: period {period_s!r} s must be a positive number")
        per = period_s
    return 360.0 * (q[lo] - i[:-1]) / per


def _worst_dev(arrays, nominal, name):
    vals = [np.asarray(a, dtype=float).ravel() for a in arrays]
    if not vals or any(a.size == 0 for a in vals):
        raise MeasureError(f"{name}: no values to take the worst of")
    allv = np.concatenate(vals)
    if not np.all(np.isfinite(allv)):
        raise MeasureError(f"{name}: NaN or inf among the values")
    return float(np.max(np.abs(allv - nominal)))


def duty_err_pct(*duty_pct_arrays):
    """Worst |duty - 50 %| over every cycle of every clock given (I and Q)."""
    return _worst_dev(duty_pct_arrays, 50.0, "duty")


def iq_err_deg(*spacing_deg_arrays):
    """Worst |spacing - 90 deg| over every edge pair given (rising pairs, falling pairs)."""
    return _worst_dev(spacing_deg_arrays, 90.0, "I/Q spacing")


# ---------------------------------------------------------------- power

def mean_over_window(t, y, t_start_s, t_stop_s, name="waveform"):
    """Mean of y over [t_start, t_stop]: trapezoid integral on the non-uniform grid, the
    window's ends interpolated, divided by t_stop - t_start."""
    t, y = _trace(t, y, name)
    t0, t1 = _window(t, t_start_s, t_stop_s, name)
    c = _cumulative(t, y)
    c0, c1 = _integral_at(t, y, c, np.array([t0, t1]))
    return float((c1 - c0) / (t1 - t0))


def average_power_mw(t, supplies, ref_edges_s, cycles=None):
    """Average power (mW) delivered by the supplies over whole reference cycles.

    supplies: {name: (supply_v, branch_current_a)}, supply_v a number or the supply's voltage
    waveform.  ngspice's branch current of a voltage source flows from its + node through the
    source, so a supply that delivers current reads negative:
        P = sum over supplies of -mean(v i), mean over the last `cycles` reference cycles.
    Raises when the total is not positive (a source turned round, or the wrong current)."""
    if not supplies:
        raise MeasureError("power: no supply currents given")
    t0, t1 = cycles_window_s(ref_edges_s, cycles)
    total_w = 0.0
    for sname, (volts, amps) in supplies.items():
        t_, i = _trace(t, amps, sname)
        v = np.asarray(volts, dtype=float)
        if v.ndim == 0:
            v = np.full(i.shape, float(v))
        else:
            _, v = _trace(t_, v, sname + " voltage")
        p = v * i
        total_w += -mean_over_window(t_, p, t0, t1, sname)
    if not total_w > 0:
        raise MeasureError(f"power: the supplies deliver {total_w * 1e3:.4g} mW, not a positive "
                           f"power (check the sign of the branch currents)")
    return total_w * 1e3
