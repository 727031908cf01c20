"""The loop's linear model, from the bit-exact gains of the logic (architecture, "Loop and
budgets"): Kp and Ki in DAC codes per LSB of phase error (the logic's pins: Kp = kp,
Ki = ki / 16), K_D in Hz a DAC code, the reference period T and the latency tau from the REF
edge to the DCO's new frequency (CKR's place in the cycle, the logic's clock-to-out, the DAC).

Phase is in DCO cycles; an LSB is a quarter of a DCO cycle, so the phase detector's gain is 4.
The sample taken at REF edge k sets the DAC at CKR edge k + 1 (one cycle, z^-1), the DAC holds
its code for a cycle (zero-order hold), and the DCO integrates frequency into phase:

    C(z) = Kp + Ki / (1 - z^-1)                       (I includes this cycle's sample)
    discrete, sampled at REF:  L(z) = 4 K_D C(z) z^-1 ((T - tau) + tau z^-1) z^-1 / (1 - z^-1)
    continuous phase at I:     L(f) = 4 K_D C(z) z^-1 e^{-s tau} (1 - e^{-s T}) / (s^2 T)
                               with s = j 2 pi f, z = e^{s T} (the sampler's baseband term)

Both reduce to 4 K_D Kp / s at low gain-crossing frequencies; the second one is what noise sees
between reference edges (up to half the reference rate, 50 MHz).
"""
import numpy as np

from model.inputs import ModelError, finite_array, positive

LSB_PER_DCO_CYCLE = 4


def _gains(kp, ki, kd_hz_per_lsb, t_ref_s, latency_s):
    t = positive(t_ref_s, "t_ref_s")
    tau = float(latency_s)
    if not 0 <= tau < t:
        raise ModelError(f"latency {latency_s!r} s: 0 <= tau < T expected")
    return float(kp), float(ki), positive(kd_hz_per_lsb, "kd_hz_per_lsb"), t, tau


def controller_gain(z, kp, ki):
    """PI filter in DAC codes per LSB: C(z) = Kp + Ki / (1 - z^-1)."""
    return kp + ki / (1.0 - 1.0 / z)


def loop_gain(f_hz, kp, ki, kd_hz_per_lsb, t_ref_s, latency_s=0.0):
    """Open-loop gain of the continuous DCO phase at offset f (complex, one a frequency):

        L(f) = 4 K_D C(z) z^-1 e^{-s tau} (1 - e^{-s T}) / (s^2 T),   s = j 2 pi f, z = e^{sT}"""
    kp, ki, kd, t, tau = _gains(kp, ki, kd_hz_per_lsb, t_ref_s, latency_s)
    f = finite_array(f_hz, "f_hz")
    if np.any(f <= 0):
        raise ModelError("f_hz: offsets must be > 0")
    s = 2j * np.pi * f
    z = np.exp(s * t)
    zoh = (1.0 - np.exp(-s * t)) / (s * s * t)
    return LSB_PER_DCO_CYCLE * kd * controller_gain(z, kp, ki) / z * np.exp(-s * tau) * zoh


def reference_transfer(f_hz, kp, ki, kd_hz_per_lsb, t_ref_s, latency_s=0.0):
    """Reference (and TDC) phase to output phase: T(f) = L / (1 + L), a low pass."""
    lg = loop_gain(f_hz, kp, ki, kd_hz_per_lsb, t_ref_s, latency_s)
    return lg / (1.0 + lg)


def dco_transfer(f_hz, kp, ki, kd_hz_per_lsb, t_ref_s, latency_s=0.0):
    """DCO phase (ring and DAC noise) to output phase: E(f) = 1 / (1 + L), a high pass."""
    return 1.0 / (1.0 + loop_gain(f_hz, kp, ki, kd_hz_per_lsb, t_ref_s, latency_s))


def phase_margin_deg(kp, ki, kd_hz_per_lsb, t_ref_s, latency_s=0.0):
    """Phase margin at the gain crossing |L(f_c)| = 1: PM = 180 + arg L(f_c) (degrees), with
    f_c found on a fine grid below half the reference rate; also returns f_c (Hz)."""
    f = np.geomspace(1e3, 0.5 / t_ref_s, 20001)
    lg = loop_gain(f, kp, ki, kd_hz_per_lsb, t_ref_s, latency_s)
    cross = np.flatnonzero((np.abs(lg[:-1]) >= 1) & (np.abs(lg[1:]) < 1))
    if cross.size == 0:
        raise ModelError("the loop gain does not cross 1 below half the reference rate")
    j = int(cross[0])
    return float(180.0 + np.degrees(np.angle(lg[j]))), float(f[j])


def phase_step_response_lsb(cycles, step_lsb, kp, ki, kd_hz_per_lsb, t_ref_s, latency_s=0.0):
    """Phase error e_k (LSB) after a reference phase step of s LSB at k = 0, the loop locked
    before it, the linear model sampled at REF (no quantization):

        e_k = s - theta_k,  theta_{k+1} = theta_k + 4 K_D ((T - tau) u_{k-1} + tau u_{k-2})
        u_k = Kp e_k + I_k,  I_k = I_{k-1} + Ki e_k      (u: DAC code less its locked value)

    The DAC set from sample k acts from edge k + 1 (u_{k-1} during cycle k -> k + 1)."""
    kp, ki, kd, t, tau = _gains(kp, ki, kd_hz_per_lsb, t_ref_s, latency_s)
    if not (isinstance(cycles, int) and cycles >= 1):
        raise ModelError(f"cycles {cycles!r}: a whole number >= 1 expected")
    g = LSB_PER_DCO_CYCLE * kd
    e = np.zeros(cycles)
    theta, integ, u1, u2 = 0.0, 0.0, 0.0, 0.0      # u1 = u_{k-1}, u2 = u_{k-2}
    for k in range(cycles):
        e[k] = step_lsb - theta
        theta += g * ((t - tau) * u1 + tau * u2)
        integ += ki * e[k]
        u2, u1 = u1, kp * e[k] + integ
    return e
