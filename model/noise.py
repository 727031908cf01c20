"""Random jitter, an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient (specification, "The check"), so the ring's phase noise comes from its impulse
sensitivity function (ISF) and the device noise that .noise gives at the cycle's bias points,
after Hajimiri and Lee's linear time-variant phase-noise model; the TDC's quantization, the
reference's stated floor and the DAC's quantization are added, each through the loop's
transfer function (model.linear). Every spectrum is single-sided phase noise of the DCO in
rad^2/Hz at offset f, S_phi = 2 L(f).

ISF (Hajimiri and Lee): a charge q injected at the oscillator's phase x = 2 pi t / T shifts its
phase by dphi = Gamma(x) q / q_max, q_max the node's charge swing, and
    Gamma(x) = c_0 / 2 + sum_n c_n cos(n x + theta_n),   Gamma_rms^2 = c_0^2/4 + sum c_n^2 / 2
A noise current of single-sided density S_w (white) and K / f (flicker) at phase x of the cycle
(cyclostationary: one .noise run at each bias point) gives, with <.> the mean over the cycle,
    L(f) = [ <Gamma^2 S_w> + <Gamma sqrt(K)>^2 / f ] / (2 q_max^2 (2 pi f)^2)
the white part through every harmonic of the ISF, the flicker through its mean (c_0) alone.
"""
import numpy as np
from scipy.optimize import nnls

from model.inputs import ModelError, finite_array, positive, same_length
from model.linear import dco_transfer, reference_transfer

RJ_BAND_HZ = (10e3, 50e6)      # the specification's random-jitter band


# ---------------------------------------------------------------- the ring: ISF and sources

def isf_fourier(kick_time_s, phase_shift_rad, kick_charge_c, q_max_c, period_s,
                t_zero_s=0.0, harmonics=None):
    """Fourier coefficients of the ISF from charge kicks in one transient.

    Kick i at time t_i (phase x_i = 2 pi frac((t_i - t_0)/T), t_0 a rising crossing of the
    node) of charge q_i shifted the oscillator's phase by dphi_i (rad, positive: edges earlier),
    so Gamma(x_i) = dphi_i q_max / q_i. The series to `harmonics` (default: as many as the kicks
    determine, (N - 1)//2) is fitted by least squares:
        Gamma(x) = c_0/2 + sum_n (a_n cos n x + b_n sin n x),  c_n = |a_n - j b_n|,
        theta_n = arg(a_n - j b_n)
    Returns {'c0', 'c' (c_1..c_N), 'theta' (rad), 'rms'}."""
    t = finite_array(kick_time_s, "kick_time_s", least=3)
    dphi = finite_array(phase_shift_rad, "phase_shift_rad", least=3)
    q = finite_array(np.broadcast_to(kick_charge_c, t.shape), "kick_charge_c", least=3)
    same_length("kicks (time, phase shift)", t, dphi)
    if np.any(q == 0):
        raise ModelError("kick_charge_c: a kick of no charge")
    period = positive(period_s, "period_s")
    qmax = positive(q_max_c, "q_max_c")
    x = 2 * np.pi * np.mod((t - t_zero_s) / period, 1.0)
    if np.unique(np.round(x, 9)).size < t.size:
        raise ModelError("kicks: two kicks at the same phase of the cycle")
    n_h = (t.size - 1) // 2 if harmonics is None else int(harmonics)
    if not 0 <= n_h <= (t.size - 1) // 2:
        raise ModelError(f"harmonics {harmonics!r}: 0..{(t.size - 1) // 2} for {t.size} kicks")
    gamma = dphi * qmax / q
    n = np.arange(1, n_h + 1)
    a = np.column_stack([np.full(t.size, 0.5), np.cos(np.outer(x, n)), np.sin(np.outer(x, n))])
    sol, *_ = np.linalg.lstsq(a, gamma, rcond=None)
    c0, an, bn = sol[0], sol[1:1 + n_h], sol[1 + n_h:]
    cn = np.hypot(an, bn)
    return {"c0": float(c0), "c": cn, "theta": np.arctan2(-bn, an),
            "rms": float(np.sqrt(c0 ** 2 / 4 + np.sum(cn ** 2) / 2))}


def phase_shift_rad(edge_shift_s, period_s):
    """Phase shift of a kick from the shift of the oscillator's later edges against an
    unkicked run: dphi = -2 pi dt / T (edges earlier: a positive phase shift)."""
    return -2 * np.pi * finite_array(edge_shift_s, "edge_shift_s") / positive(period_s,
                                                                                "period_s")


def isf_value(isf, x_rad):
    """Gamma(x) = c_0/2 + sum_n c_n cos(n x + theta_n)."""
    x = np.asarray(x_rad, dtype=float)
    n = np.arange(1, len(isf["c"]) + 1)
    return isf["c0"] / 2 + np.sum(isf["c"] * np.cos(np.multiply.outer(x, n) + isf["theta"]),
                                  axis=-1)


def noise_psd_split(freq_hz, psd_a2_hz):
    """White and flicker parts of a .noise current density at each bias point, by non-negative
    least squares on S(f) = S_w + K / f (relative errors: each frequency weighted by 1/S):
    psd rows are bias points, columns frequencies. Returns (S_w in A^2/Hz, K in A^2)."""
    f = finite_array(freq_hz, "freq_hz", least=2)
    s = np.atleast_2d(finite_array(psd_a2_hz, "psd_a2_hz", least=2, ndim=np.ndim(psd_a2_hz)))
    if s.ndim != 2 or s.shape[1] != f.size:
        raise ModelError(f"psd_a2_hz: one row of {f.size} values a bias point expected, "
                         f"not shape {s.shape}")
    if np.any(f <= 0) or np.any(s <= 0):
        raise ModelError("noise densities and their frequencies must be > 0")
    white, flick = np.empty(s.shape[0]), np.empty(s.shape[0])
    for j, row in enumerate(s):
        a = np.column_stack([np.ones_like(f), 1.0 / f]) / row[:, None]
        (white[j], flick[j]), _ = nnls(a, np.ones_like(f))
    return white, flick


def _cycle_weights(x_rad):
    """Weights of the mean over one cycle for bias points at phases x (periodic trapezoid):
    w_j = (x_{j+1} - x_{j-1}) / (4 pi), neighbours taken round the cycle."""
    x = np.mod(finite_array(x_rad, "bias_phase_rad"), 2 * np.pi)
    order = np.argsort(x)
    xs = x[order]
    if np.unique(xs).size < xs.size:
        raise ModelError("bias_phase_rad: two bias points at the same phase")
    nxt = np.roll(xs, -1)
    nxt[-1] += 2 * np.pi
    prv = np.roll(xs, 1)
    prv[0] -= 2 * np.pi
    w = np.empty_like(x)
    w[order] = (nxt - prv) / (4 * np.pi)
    return w


def ring_phase_noise_dbc_hz(offset_hz, isf, q_max_c, bias_phase_rad, white_a2_hz, flicker_a2,
                            count=1):
    """Phase noise L(f) (dBc/Hz) of the ring from one kind of noise source (`count` alike and
    uncorrelated, e.g. the six load resistors), its density at each bias point of the cycle:

        L(f) = count [<Gamma^2 S_w> + <Gamma sqrt(K)>^2 / f] / (2 q_max^2 (2 pi f)^2)"""
    f = finite_array(offset_hz, "offset_hz")
    if np.any(f <= 0):
        raise ModelError("offset_hz: offsets must be > 0")
    w = _cycle_weights(bias_phase_rad)
    sw = finite_array(white_a2_hz, "white_a2_hz")
    kf = finite_array(flicker_a2, "flicker_a2")
    same_length("bias points (phase, white, flicker)", w, sw, kf)
    if np.any(sw < 0) or np.any(kf < 0):
        raise ModelError("noise densities must be >= 0")
    g = isf_value(isf, bias_phase_rad)
    white = np.sum(w * g * g * sw)
    flick = np.sum(w * g * np.sqrt(kf)) ** 2
    qmax = positive(q_max_c, "q_max_c")
    lin = count * (white + flick / f) / (2 * qmax ** 2 * (2 * np.pi * f) ** 2)
    return 10 * np.log10(lin)


def ring_phase_noise_by_source(offset_hz, isf, q_max_c, bias_phase_rad, sources):
    """L(f) (dBc/Hz) of each kind of source, {name: (white_a2_hz, flicker_a2, count)} with
    densities at the bias points (`noise_psd_split` of each .noise run), by
    `ring_phase_noise_dbc_hz`; returns {name: L(f)}."""
    if not sources:
        raise ModelError("no ring noise sources given")
    return {name: ring_phase_noise_dbc_hz(offset_hz, isf, q_max_c, bias_phase_rad, sw, kf, n)
            for name, (sw, kf, n) in sources.items()}


def phase_psd_rad2_hz(l_dbc_hz):
    """Single-sided phase noise from L(f): S_phi = 2 x 10^(L/10) (rad^2/Hz)."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc_hz, dtype=float) / 10.0)


# ---------------------------------------------------------------- the other sources

def tdc_quantization_psd_rad2_hz(f_hz, lsb_s, f_ref_hz, f_dco_hz):
    """TDC quantization, white at the reference rate, as DCO phase: an error of variance
    LSB^2/12 each reference edge,
        S_phi = (2 pi f_dco)^2 (LSB^2 / 12) (2 / f_ref)   for 0 < f < f_ref / 2."""
    f = finite_array(f_hz, "f_hz")
    lsb = positive(lsb_s, "lsb_s")
    return np.full(f.shape, (2 * np.pi * positive(f_dco_hz, "f_dco_hz")) ** 2 * lsb ** 2 / 12
                   * 2 / positive(f_ref_hz, "f_ref_hz"))


def reference_psd_rad2_hz(f_hz, floor_dbc_hz, fcw):
    """The reference's phase noise, a stated floor L_ref at 100 MHz, as DCO phase (x FCW):
        S_phi = FCW^2 x 2 x 10^(L_ref/10)."""
    f = finite_array(f_hz, "f_hz")
    return np.full(f.shape, float(fcw) ** 2 * 2 * 10 ** (float(floor_dbc_hz) / 10))


def dac_quantization_psd_rad2_hz(f_hz, kd_hz_per_lsb, t_ref_s):
    """The DAC's rounding to whole codes, white at the reference rate and held for a cycle,
    as DCO phase: a frequency error K_D u, u of variance 1/12 code^2,
        S_f = 2 (K_D^2 / 12) T sinc^2(f T),   S_phi = S_f / f^2."""
    f = finite_array(f_hz, "f_hz")
    t = positive(t_ref_s, "t_ref_s")
    s_f = 2 * positive(kd_hz_per_lsb, "kd_hz_per_lsb") ** 2 / 12 * t * np.sinc(f * t) ** 2
    return s_f / f ** 2


# ---------------------------------------------------------------- through the loop

def output_psd_by_source(f_hz, ring_psd_rad2_hz, lsb_s, ref_floor_dbc_hz, kp, ki,
                         kd_hz_per_lsb, fcw, f_ref_hz=100e6, latency_s=0.0):
    """Each source's phase noise at the output (rad^2/Hz) through the loop:

        ring, DAC          |1 / (1 + L)|^2 S        (injected at the DCO)
        TDC, reference     |L / (1 + L)|^2 S        (injected at the phase detector)

    ring_psd_rad2_hz: {source name: open-loop S_phi of the ring}; its entries come back as
    'ring:<name>' beside 'tdc', 'reference' and 'dac'."""
    f = finite_array(f_hz, "f_hz", least=2)
    t = 1.0 / positive(f_ref_hz, "f_ref_hz")
    args = (kp, ki, kd_hz_per_lsb, t, latency_s)
    e2 = np.abs(dco_transfer(f, *args)) ** 2
    t2 = np.abs(reference_transfer(f, *args)) ** 2
    if not ring_psd_rad2_hz:
        raise ModelError("no ring noise sources given")
    out = {}
    for name, s in ring_psd_rad2_hz.items():
        s = finite_array(s, f"ring source {name}")
        same_length(f"ring source {name} against f_hz", s, f)
        out[f"ring:{name}"] = e2 * s
    f_dco = fcw * positive(f_ref_hz, "f_ref_hz")
    out["tdc"] = t2 * tdc_quantization_psd_rad2_hz(f, lsb_s, f_ref_hz, f_dco)
    out["reference"] = t2 * reference_psd_rad2_hz(f, ref_floor_dbc_hz, fcw)
    out["dac"] = e2 * dac_quantization_psd_rad2_hz(f, kd_hz_per_lsb, t)
    return out


def offset_grid_hz(f_lo_hz=RJ_BAND_HZ[0], f_hi_hz=RJ_BAND_HZ[1], points_per_decade=100):
    """Offsets spaced evenly on a log scale from f_lo to f_hi, both ends included."""
    lo, hi = positive(f_lo_hz, "f_lo_hz"), positive(f_hi_hz, "f_hi_hz")
    if not lo < hi:
        raise ModelError("offset grid: f_lo < f_hi expected")
    n = max(2, int(np.ceil(np.log10(hi / lo) * points_per_decade)) + 1)
    return np.geomspace(lo, hi, n)


def integrated_phase_rad2(f_hz, psd_rad2_hz):
    """Phase variance over the grid's span, each interval taken as a power law
    S = S_i (f / f_i)^b (exact for f^-2 and every other power):
        int S df = S_i f_i ((f_{i+1}/f_i)^(b+1) - 1) / (b + 1),  S_i f_i ln(f_{i+1}/f_i) at b = -1
    and as a straight line where S touches 0."""
    f = finite_array(f_hz, "f_hz", least=2)
    s = finite_array(psd_rad2_hz, "psd_rad2_hz", least=2)
    same_length("phase noise against f_hz", f, s)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("f_hz: positive and strictly increasing offsets expected")
    if np.any(s < 0):
        raise ModelError("psd_rad2_hz: a negative density")
    f0, f1, s0, s1 = f[:-1], f[1:], s[:-1], s[1:]
    ratio = f1 / f0
    pos = (s0 > 0) & (s1 > 0)
    b = np.where(pos, np.log(np.where(pos, s1 / s0, 1.0)) / np.log(ratio), 0.0)
    near = np.abs(b + 1) < 1e-9
    power = np.where(near, s0 * f0 * np.log(ratio),
                     s0 * f0 * (ratio ** (b + 1) - 1) / np.where(near, 1.0, b + 1))
    seg = np.where(pos, power, 0.5 * (s0 + s1) * (f1 - f0))
    return float(np.sum(seg))


def rms_jitter_ps(f_hz, psd_rad2_hz, f_dco_hz):
    """rms jitter (ps) over the grid's span: sigma_t = sqrt(int S_phi df) / (2 pi f_dco)."""
    return float(np.sqrt(integrated_phase_rad2(f_hz, psd_rad2_hz))
                 / (2 * np.pi * positive(f_dco_hz, "f_dco_hz")) * 1e12)


def rj_rms_ps(f_hz, output_psd_rad2_hz, f_dco_hz):
    """Random jitter (ps) of all sources together, and each one's share of its variance:
        sigma^2 = sum_i sigma_i^2,  share_i = sigma_i^2 / sigma^2
    over the grid's span (offset_grid_hz: 10 kHz..50 MHz for the specification's row)."""
    if not output_psd_rad2_hz:
        raise ModelError("no noise sources given")
    var = {k: rms_jitter_ps(f_hz, s, f_dco_hz) ** 2 for k, s in output_psd_rad2_hz.items()}
    total = sum(var.values())
    if not total > 0:
        raise ModelError("the sources give no jitter at all")
    return float(np.sqrt(total)), {k: v / total for k, v in var.items()}
