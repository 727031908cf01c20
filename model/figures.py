"""The model's figures from a loop run (model.loop.LoopTrace), from its exact DCO phase.

- deterministic jitter (specification, "Binding rows"): TIE peak-to-peak at I over 20 us in
  lock after the mean period is removed, noise off, limit cycles included (`dj_tie_pp_ps`);
  the worst channel is the caller's loop over FCW 32..40 (`worst`);
- cold start: reset release to the lock flag (`coldstart_us`);
- the response to a reference phase or frequency step, the phase error each cycle
  (`step_response_lsb`), and its comparison with the transistors' (`step_err_pct`).
The TIE itself is the benches' own measurement (benches/measure.py, `tie_pp_ps`).
"""
import sys
from pathlib import Path

import numpy as np

from model.inputs import ModelError, finite_array, positive

_BENCHES = str(Path(__file__).resolve().parent.parent / "benches")
if _BENCHES not in sys.path:
    sys.path.insert(0, _BENCHES)
import measure  # noqa: E402

DJ_SPAN_S = 20e-6       # the specification's 20 us in lock
LSB_PER_DCO_CYCLE = 4   # LSB = Tc/8 = a quarter DCO period


def dco_phase_cycles(trace, t_s):
    """DCO phase (cycles) at times t, exact: the straight line between the run's breakpoints
    phi(t) = phi_j + (phi_{j+1} - phi_j)(t - t_j)/(t_{j+1} - t_j)."""
    t = np.asarray(t_s, dtype=float)
    if np.any(t < trace.t_bp_s[0]) or np.any(t > trace.t_bp_s[-1]):
        raise ModelError(f"phase asked outside the run's {trace.t_bp_s[0]:.6g}.."
                         f"{trace.t_bp_s[-1]:.6g} s")
    return np.interp(t, trace.t_bp_s, trace.phase_bp_cycles)


def phase_error_lsb(trace):
    """Phase error at each REF edge, exact (not quantized), in LSB, against a reference that
    advances FCW DCO cycles an edge, as the logic's reference accumulator does:

        e_k = 4 (FCW k - phi(t_REF,k))     (LSB = a quarter DCO cycle)

    Positive: the DCO lags (the sign of the logic's e = ref - theta). Its constant part is
    where the run locked; a step response takes it away (`step_response_lsb`)."""
    k = np.arange(trace.t_ref_s.size, dtype=float)
    return LSB_PER_DCO_CYCLE * (trace.fcw * k - dco_phase_cycles(trace, trace.t_ref_s))


def step_response_lsb(trace, step_cycle, settled_cycles=8):
    """Phase error each cycle from the step on, less its mean over the `settled_cycles`
    cycles before the step: d_k = e_k - mean(e_{k_s - m} .. e_{k_s - 1}), k >= k_s."""
    e = phase_error_lsb(trace)
    if not (isinstance(step_cycle, int) and settled_cycles <= step_cycle < e.size):
        raise ModelError(f"step cycle {step_cycle!r}: {settled_cycles}..{e.size - 1} expected")
    return e[step_cycle:] - np.mean(e[step_cycle - settled_cycles:step_cycle])


def step_err_pct(model_err, transistor_err, step):
    """Largest difference of two phase-error responses to the same step, as a share of it:

        step_err_pct = 100 max_k |e_model,k - e_transistor,k| / |step|

    Both responses are one value a reference cycle from the step on, in the step's unit."""
    m = finite_array(model_err, "model response", least=2)
    t = finite_array(transistor_err, "transistor response", least=2)
    if m.size != t.size:
        raise ModelError(f"step responses: {m.size} model cycles against {t.size} transistor "
                         f"cycles")
    s = float(step)
    if not (np.isfinite(s) and s != 0):
        raise ModelError(f"step {step!r}: a nonzero number expected")
    return float(100.0 * np.max(np.abs(m - t)) / abs(s))


def i_edges_s(trace, t_start_s, t_stop_s):
    """Rising edges of I within [t_start, t_stop]: I = DCO/2, so edge m is where phi/2 = m,
    at t = t_j + (2 m - phi_j)(t_{j+1} - t_j)/(phi_{j+1} - phi_j) between breakpoints."""
    ph = dco_phase_cycles(trace, [t_start_s, t_stop_s]) / 2.0
    m = np.arange(np.ceil(ph[0]), np.floor(ph[1]) + 1)
    return np.interp(2.0 * m, trace.phase_bp_cycles, trace.t_bp_s)


def lock_start_s(trace):
    """CKR time of the first edge from which the lock flag stays set to the end of the run."""
    lock = _lock_flags(trace)
    if not lock[-1]:
        raise ModelError("the run ends out of lock")
    off = np.flatnonzero(~lock)
    k = 0 if off.size == 0 else int(off[-1]) + 1
    return float(trace.t_ckr_s[k])


def _lock_flags(trace):
    if "lock" not in trace.out:
        raise ModelError("the controller reports no 'lock'")
    lock = np.asarray(trace.out["lock"])
    if lock.dtype == object or not np.all(np.isin(lock, (0, 1))):
        raise ModelError("lock: 0 or 1 expected every cycle")
    return lock.astype(bool)


def dj_tie_pp_ps(trace, t_start_s, span_s=DJ_SPAN_S):
    """Deterministic jitter: TIE peak-to-peak (ps) of I's edges over [t_start, t_start + span]
    after the mean period is removed (measure.tie_pp_ps), the lock flag set at every reference
    edge of the window."""
    span = positive(span_s, "span_s")
    t1 = t_start_s + span
    if t1 > trace.t_ref_s[-1]:
        raise ModelError(f"the run ends at {trace.t_ref_s[-1] * 1e6:.4g} us, before the "
                         f"window's end {t1 * 1e6:.4g} us")
    inside = (trace.t_ref_s >= t_start_s) & (trace.t_ref_s <= t1)
    if not np.all(_lock_flags(trace)[inside]):
        raise ModelError("the lock flag drops within the window: no jitter in lock")
    return measure.tie_pp_ps(i_edges_s(trace, t_start_s, t1), name="I (model)")


def coldstart_us(trace, startup_s=0.0):
    """Cold start (us): reset release (the run's first REF edge, plus the DCO's start-up time
    before CKR runs) to the first CKR edge with the lock flag set:
        t_cold = t_CKR,first lock - t_REF,0 + t_startup"""
    lock = _lock_flags(trace)
    if not lock.any():
        raise ModelError(f"no lock within the run's {lock.size} cycles")
    k = int(np.argmax(lock))
    return float((trace.t_ckr_s[k] - trace.t_ref_s[0] + startup_s) * 1e6)


def worst(figures):
    """The worst (largest) of {channel: figure}: (channel, figure)."""
    if not figures:
        raise ModelError("no figures to take the worst of")
    vals = {k: float(v) for k, v in figures.items()}
    if not all(np.isfinite(v) for v in vals.values()):
        raise ModelError("NaN or inf among the figures")
    k = max(vals, key=vals.get)
    return k, vals[k]
