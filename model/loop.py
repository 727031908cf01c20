"""The loop driver: a controller (the logic's bit-exact reference) closed around the plant.

Timing (architecture, "Logic" and "One reference cycle of the TDC"; design review DR5): at REF
edge k the counter and TDC sample the DCO (model.plant); the logic, clocked by CKR edge k,
reads the words of cycle k - 1 from the counter's output registers and drives band, dac and
trim, which move the DCO from CKR_k + latency on. So a sample acts on the DCO one cycle after
it is taken, and on the phase sampled one cycle after that.

The controller is any object with
    reset()                                  reset asserted and released before edge 0
    step(cnt_r_gray, cnt_t_gray, ovf) -> dict  one CKR edge; the dict holds at least
                                             'band', 'dac' and 'trim' (trim units on, 0..16)
and every other entry it returns (lock, lol, cal_fail, state, e, valid, ...) is recorded.

Injections: dropped REF pulses (no REF edge, so no CKR edge: the logic does not step and the
output registers keep the last cycle's words, so the next word's count steps by about FCW),
sample errors (whole counts added to cnt_r or cnt_t of a cycle), reference phase and frequency
steps (the REF edge times) and DCO frequency steps (an offset added to f_dco).
"""
from dataclasses import dataclass, field

import numpy as np

from model.inputs import ModelError, finite_array, positive

F_REF_HZ = 100e6
REQUIRED = ("band", "dac", "trim")


def reference_edges_s(cycles, f_ref_hz=F_REF_HZ, step_cycle=None, phase_step_s=0.0,
                      freq_step_hz=0.0):
    """REF edge times t_k, k = 0..cycles-1, the first one reference period after t = 0:

        t_k = (k + 1) / f_ref                               k < k_s
        t_k = t_{k_s - 1} + (k - k_s + 1) / (f_ref + df) + dt   k >= k_s

    a phase step dt (REF later: the DCO then appears ahead) and a frequency step df from the
    step cycle k_s on."""
    if not (isinstance(cycles, int) and cycles >= 1):
        raise ModelError(f"cycles {cycles!r}: a whole number >= 1 expected")
    f_ref = positive(f_ref_hz, "f_ref_hz")
    k = np.arange(cycles, dtype=float)
    t = (k + 1) / f_ref
    if step_cycle is not None:
        if not (isinstance(step_cycle, int) and 1 <= step_cycle < cycles):
            raise ModelError(f"step cycle {step_cycle!r}: 1..{cycles - 1} expected")
        f_new = positive(f_ref + freq_step_hz, "f_ref + freq_step_hz")
        after = k >= step_cycle
        t[after] = t[step_cycle - 1] + (k[after] - step_cycle + 1) / f_new + phase_step_s
    return t


@dataclass
class LoopTrace:
    """One run: per-cycle arrays (index k = REF edge k) and the DCO phase's breakpoints."""
    fcw: int
    t_ref_s: np.ndarray
    t_ckr_s: np.ndarray          # NaN where the REF pulse was dropped
    count: np.ndarray            # n, unwrapped count of the CKC edge that makes CKR
    residue_tc: np.ndarray
    fine_code: np.ndarray        # -1 where the REF pulse was dropped
    ovf: np.ndarray
    f_dco_hz: np.ndarray         # DCO frequency after this edge's retune
    dropped: np.ndarray          # bool
    out: dict = field(default_factory=dict)   # controller's outputs, one array a key
    t_bp_s: np.ndarray = None    # breakpoints of the piecewise-linear DCO phase
    phase_bp_cycles: np.ndarray = None


def run_loop(controller, plant, cycles, ref_edges_s=None, dropped=(), sample_errors=None,
             dco_steps_hz=None, reset=True, first_words=None):
    """Run `controller` around `plant` (model.plant.Plant) for `cycles` reference cycles.

    ref_edges_s      REF edge times (default `reference_edges_s(cycles)`, 100 MHz)
    dropped          cycles whose REF pulse is missing
    sample_errors    {cycle: (d_cnt_r, d_cnt_t)} whole counts added to that cycle's words
    dco_steps_hz     {cycle: offset}: from that cycle's retune on, f = f_dco + offset
    reset            call controller.reset() first (a cold start from reset release)
    first_words      the words before edge 0 (model.plant.Words), when the run continues
                     another's; by default the counter's at t = 0 (the DCO ran before reset
                     release)"""
    t_ref = reference_edges_s(cycles) if ref_edges_s is None else \
        finite_array(ref_edges_s, "ref_edges_s", least=cycles)
    if t_ref.size != cycles:
        raise ModelError(f"ref_edges_s: {t_ref.size} edges for {cycles} cycles")
    if t_ref[0] <= 0 or np.any(np.diff(t_ref) <= 0):
        raise ModelError("ref_edges_s: edges must be positive and strictly increasing")
    dropped = set(int(k) for k in dropped)
    errors = dict(sample_errors or {})
    steps = dict(dco_steps_hz or {})
    for name, keys in (("dropped", dropped), ("sample_errors", errors), ("dco_steps_hz", steps)):
        bad = [k for k in keys if not 0 <= k < cycles]
        if bad:
            raise ModelError(f"{name}: cycles {bad} outside 0..{cycles - 1}")
    if reset:
        controller.reset()

    prev = plant.sample(0.0) if first_words is None else first_words
    offset = 0.0
    rec = {k: [] for k in ("t_ckr", "count", "r", "f", "ovf", "fdco")}
    outs = []
    held = None
    for k in range(cycles):
        offset = steps.get(k, offset)
        if k in dropped:
            if held is None:
                raise ModelError(f"dropped REF pulse at cycle {k}: the first cycle must run")
            outs.append(held)
            for key, v in (("t_ckr", np.nan), ("count", prev.count), ("r", np.nan),
                           ("f", -1), ("ovf", 0), ("fdco", plant.f_hz)):
                rec[key].append(v)
            continue
        d_r, d_t = errors.get(k, (0, 0))
        w = plant.sample(float(t_ref[k]), d_r, d_t)
        o = controller.step(prev.cnt_r_gray, prev.cnt_t_gray, prev.ovf)
        if not isinstance(o, dict) or any(key not in o for key in REQUIRED):
            raise ModelError(f"cycle {k}: the controller's step gave {o!r}, a dict with "
                             f"{', '.join(REQUIRED)} expected")
        plant.retune(w.t_ckr_s + plant.latency_s, o["band"], o["dac"], o["trim"], offset)
        held = o
        outs.append(o)
        prev = w
        for key, v in (("t_ckr", w.t_ckr_s), ("count", w.count), ("r", w.residue_tc),
                       ("f", w.fine_code), ("ovf", w.ovf), ("fdco", plant.f_hz)):
            rec[key].append(v)

    # the phase runs on past the last breakpoint to the last REF edge
    t_bp, phase_bp = list(plant.t_bp_s), list(plant.phase_bp)
    if t_ref[-1] > t_bp[-1]:
        t_bp.append(float(t_ref[-1]))
        phase_bp.append(plant.phase_at(t_bp[-1]))
    keys = sorted(set().union(*(o.keys() for o in outs)))
    out = {key: np.asarray([o.get(key) for o in outs]) for key in keys}
    return LoopTrace(fcw=plant.fcw, t_ref_s=t_ref, t_ckr_s=np.asarray(rec["t_ckr"]),
                     count=np.asarray(rec["count"]), residue_tc=np.asarray(rec["r"]),
                     fine_code=np.asarray(rec["f"]), ovf=np.asarray(rec["ovf"]),
                     f_dco_hz=np.asarray(rec["fdco"]),
                     dropped=np.isin(np.arange(cycles), sorted(dropped)), out=out,
                     t_bp_s=np.asarray(t_bp), phase_bp_cycles=np.asarray(phase_bp))
