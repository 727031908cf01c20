"""logic bench: the RTL in Icarus, its loops closed around the phase-domain model, checked
against its bit-exact reference every cycle (the specification, "The check"; the architecture,
"Verification", row logic).

Set up: rtl/*.sv (top skaqpll_logic) is built by cocotb's Icarus runner and driven by the cocotb
module benches/logic_cocotb/rtl_loop.py, which closes the loop through model.loop.run_loop:
each reference cycle the bench gives the logic the plant's words of the previous cycle (cnt_r,
cnt_t as Gray words and ovf, stable around CKR edge k + 1, the design review DR5), clocks one
CKR edge, and the logic's band, dac and trim (the thermometer tr that reaches the TA) retune the
plant (model.plant.Plant: DCO phase exact, counter and TA TDC). REF reaches the logic's REF
watchdog with each CKR edge, and the counter's MSB is the count's bit 5 at each REF edge. The
reference model.controller.Controller gets the same words at the same edge, and every output
(band, dac, tr, trim, f0, LOCK, lol, cal_fail, band_err, state, e_out, valid) is compared at
every edge: a difference, or an unknown bit on an RTL output, is a failed check.

The oscillator: until the model bench fits a law at each corner, a plain law stands in,
    f_dco(b, c) = f_b0 r^b + K_D c,   b = 0..31, c = 0..1023,
with K_D = 0.35 MHz a code and r set so that the range is the architecture's 2.35..5.45 GHz
(f(0, 0) = 2.35 GHz, f(31, 1023) = 5.45 GHz; bands 2.5 % apart, each band's DAC span 358 MHz).
Cases scale it (the slow and fast corners), change K_D, or space the bands wider (so that band
search leaves a chosen error). The TDC: gain G16 = 10 at trim 16, so G = 8 at trim 8 (model.tdc
ta_gain), and the comparator's fixed delay set so the fixed part of the fine code,
phi_0 = t_x / Tc + 2, is 3.5 codes at the channel (end bins of half a code) unless a case sets
its end-bin offset. Plant timing: CKR 0.2 ns after the CKC edge, the new DCO setting 2 ns after
CKR (design values).

Cases (the design review DR2, DR3, DR4, DR6, R7, R8; "Second review of the plan: cases that
held", cases 1 and 2): cold starts at FCW 32, 33, 35, 36, 37, 39, 40; band search leaving 0,
40 and 80 MHz of error; K_D at half and double; end-bin offsets of 0.1, 0.5 and 0.9 code (and
0.9 at FCW 39); calibration that cannot succeed, gain too low and too high; a gain of 12 at
trim 16 that trim could still bring to 8; one-count sample errors and a dropped REF pulse in
lock; a run of held samples in lock (BAND again); the band forced far off channel (LOCK never
set, band_err: case 2); band search under the slow corner's law at FCW 32 and 40, whose low
bands give 13 to 14 counts a reference period (case 1), and a search that ends in band 0 (its
sixth step); loss of lock by a DCO frequency step and re-acquisition. Every cold start also
checks that band search ends on the nearest band at code 512 (within one count of its 16-cycle
sum, 12.5 MHz), that trim ends within one trim step of G = 8, and the distance of REF from the
CKC edges in lock: >= 2 LSB at even FCW, >= 1.5 LSB at odd FCW (DR4, R7). Then the Icarus reset
test tests/rtl/tb_reset.sv with CKR stopped (its failures counted here).

Prints, for each case, its figures as `<case>_<figure> = number`, then
    failures = N        failed checks not on KNOWN_MISSES (the reset test's failures included)
    known_misses = M    failed checks on KNOWN_MISSES, each listed with its reason
A check that passes while listed as a known miss is a failure too (the list must be mended).
A crash, a missing tool or file, a case that gives no result or a line of the reset test that
cannot be read exits non-zero with no `failures` line.

With --offset-sweep the RTL is not run: the reference alone is closed around each odd
channel's cold-start plant (FCW 33, 35, 37, 39) with the TDC's end-bin offset at 0.05..0.95 code,
and the least distance of REF from a CKC edge in lock is printed for each, as
`sweep_fcw<F>_offset<O>_ref_ckc_distance_lsb` (O in hundredths), then the least of them
(the design review R7; the failure note on the odd channels' distance).

Usage: python3 benches/logic.py [--cases NAME,NAME | --offset-sweep] (run folder
build/logic-bench/).
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# benches/model.py shares its name with the model package: the package's folder goes first
sys.path[:] = [str(ROOT)] + [p for p in sys.path if Path(p or ".").resolve() != ROOT]

from model.dco import BANDS, CODES, dco_frequency_hz, dco_law_fit  # noqa: E402
from model.tdc import ta_gain  # noqa: E402

RUN_DIR = ROOT / "build" / "logic-bench"
COCOTB_DIR = ROOT / "benches" / "logic_cocotb"
RTL_TOP = "skaqpll_logic"
RESET_TB = ROOT / "tests" / "rtl" / "tb_reset.sv"

F_REF_HZ = 100e6
F_LOW_HZ = 2.35e9            # the architecture's range ("Loop and budgets"): 2.35..5.45 GHz
F_HIGH_HZ = 5.45e9
KD_HZ = 0.35e6               # K_D ~ 0.35 MHz a DAC code
GAIN16 = 10.0                # TA gain at trim 16: G = 8 at trim 8
G_NOMINAL = 8.0              # codes in a counter period (architecture, "Frequency plan")
END_BIN = 0.5                # fractional part of phi_0 unless a case sets it
PHI0_WHOLE = 3               # whole part of phi_0: f0 = 3
LATENCY_S = 2e-9             # CKR to the DCO's new setting (logic clock-to-out, DAC settling)
CKR_DELAY_S = 0.2e-9         # the CKC edge to CKR (retimer clock-to-Q)
SLOW_SCALE = 0.74            # the ring at slow against typical (design review R5, DR7)
FAST_SCALE = 1.27            # a fast ring whose band 0 sits just above 3.2 GHz at code 512

COLD_CYCLES = 2000           # cold starts: 20 us, lock comes within about 8 us
INJECT_AT = 1400             # injections, after lock (every cold start locks before 1000)
HOLD_CYCLES = 256            # lock must hold at least this long at the end of a cold start
FULLSCALE_MAX_LSB = 0.25     # one trim step: the rule stops within half a step of 8 (DR2)
ODD_DISTANCE_MIN_LSB = 1.5   # R7: REF from a CKC edge in lock, odd FCW
EVEN_DISTANCE_MIN_LSB = 2.0  # DR4: even FCW

SEARCH_COUNT_MHZ = 12.5     # one count of band search's 16-cycle sum: 2 x 100 MHz / 16

OUTPUTS = ("band", "dac", "tr", "trim", "f0", "lock", "lol", "cal_fail", "band_err", "state",
           "e", "valid")


class BenchError(RuntimeError):
    """The bench cannot run or cannot read a result: it exits non-zero."""


# ---------------------------------------------------------------- the oscillator's stand-in law
def band_ratio(f_low_hz=F_LOW_HZ, f_high_hz=F_HIGH_HZ, kd_hz=KD_HZ):
    """Band-to-band ratio r of the plain law, from f(0, 0) = f_low and f(31, 1023) = f_high:
        r = ((f_high - 1023 K_D) / f_low)^(1/31)"""
    return ((f_high_hz - (CODES - 1) * kd_hz) / f_low_hz) ** (1.0 / (BANDS - 1))


def plain_law(f_band0_hz=F_LOW_HZ, ratio=None, kd_hz=KD_HZ, scale=1.0):
    """The stand-in law f_dco(b, c) = s (f_b0 r^b + K_D c) for all 32 bands, as a model DcoLaw
    (fitted to three exact points a band, so the model reads it as it reads a measured one)."""
    r = band_ratio(kd_hz=kd_hz) if ratio is None else ratio
    bands = np.repeat(np.arange(BANDS), 3)
    codes = np.tile([0, 512, CODES - 1], BANDS)
    f = scale * (f_band0_hz * r ** bands + kd_hz * codes)
    return dco_law_fit(bands, codes, f)


def law_leaving(fcw, err_hz, band=16, step_ratio=1.05, kd_hz=KD_HZ):
    """A law whose band `band` at code 512 sits err above the channel FCW x 100 MHz, with bands
    a ratio `step_ratio` apart (wider than the plain law's, so that band search keeps `band`
    and leaves the error, the design review DR3):  f_b0 = (f_ch + err - 512 K_D) / r^band."""
    f0 = (fcw * F_REF_HZ + err_hz - 512 * kd_hz) / step_ratio ** band
    return plain_law(f_band0_hz=f0, ratio=step_ratio, kd_hz=kd_hz)


def crossing_offset_s(fcw, end_bin, law_tc_s=None):
    """Comparator delay t_x that puts the fixed part of the fine code at PHI0_WHOLE + end_bin
    codes at the channel: phi_0 = t_x / Tc + 2, Tc = 2 / (FCW f_ref), so
        t_x = (PHI0_WHOLE + end_bin - 2) Tc"""
    if not 0 <= end_bin < 1:
        raise BenchError(f"end-bin offset {end_bin!r}: 0 <= offset < 1 expected")
    tc_s = 2.0 / (fcw * F_REF_HZ) if law_tc_s is None else law_tc_s
    return (PHI0_WHOLE + end_bin - 2) * tc_s


# ---------------------------------------------------------------- the cases
@dataclass
class Case:
    """One run of the RTL around the plant. kind picks the case's checks (see judge)."""
    name: str
    kind: str
    fcw: int = 40
    law: dict = field(default_factory=dict)      # keyword arguments of plain_law or law_leaving
    gain16: float = GAIN16
    end_bin: float = END_BIN
    config: dict = field(default_factory=dict)   # the logic's configuration pins
    cycles: int = COLD_CYCLES
    dropped: tuple = ()
    sample_errors: dict = field(default_factory=dict)
    dco_steps_hz: dict = field(default_factory=dict)
    expect: dict = field(default_factory=dict)   # what a kind's checks compare against

    def make_law(self):
        if "err_hz" in self.law:
            return law_leaving(self.fcw, **self.law)
        return plain_law(**self.law)

    def logic_config(self):
        c = dict(fcw=self.fcw, kp=9, ki=4, force_band=0, skip_search=0, force_trim=0,
                 force_dac=0, band_cfg=16, trim_cfg=16, dac_cfg=512, f0_cfg=PHI0_WHOLE)
        c.update(self.config)
        return c


def _cases():
    cs = []
    for fcw in (32, 33, 35, 36, 37, 39, 40):
        cs.append(Case(f"coldstart_fcw{fcw}", "cold", fcw=fcw))
    for err_mhz in (0, 40, 80):
        cs.append(Case(f"bandsearch_err{err_mhz}mhz", "cold",
                       law=dict(err_hz=err_mhz * 1e6), expect=dict(band=16)))
    cs.append(Case("kd_half", "cold", law=dict(kd_hz=KD_HZ / 2)))
    cs.append(Case("kd_double", "cold", law=dict(kd_hz=KD_HZ * 2)))
    for off in (0.1, 0.5, 0.9):
        cs.append(Case(f"endbin_{int(round(off * 10))}", "cold", end_bin=off,
                       expect=dict(f0=PHI0_WHOLE)))
    cs.append(Case("endbin_9_fcw39", "cold", fcw=39, end_bin=0.9))
    # gain too low: G_est < 8 at trim 16; too high: still over 8 at trim 0 (G(0) = 0.6 G16)
    cs.append(Case("calfail_low", "calfail", gain16=7.0, expect=dict(trim=16)))
    cs.append(Case("calfail_high", "calfail", gain16=14.5, expect=dict(trim=0)))
    # gain 1.5 x at trim 16 (trim could still reach 8 at trim 3: G(3) = 8.1)
    cs.append(Case("trim_from_gain12", "cold", gain16=12.0))
    cs.append(Case("sample_error", "hold",
                   sample_errors={INJECT_AT: (1, 0), INJECT_AT + 100: (0, 1),
                                  INJECT_AT + 200: (1, 1), INJECT_AT + 300: (-1, 0)}))
    cs.append(Case("dropped_ref", "hold", dropped=(INJECT_AT, INJECT_AT + 150)))
    cs.append(Case("dropped_ref_fcw33", "hold", fcw=33, dropped=(INJECT_AT,)))
    # 20 cycles of a fine code outside the window: 16 held in a row clear LOCK and rerun BAND
    cs.append(Case("held_run", "held_run",
                   sample_errors={INJECT_AT + i: (0, 20) for i in range(20)}))
    cs.append(Case("band_forced_far", "band_err", cycles=600,
                   config=dict(force_band=1, band_cfg=0)))
    cs.append(Case("bandsearch_slow_fcw32", "cold", fcw=32, law=dict(scale=SLOW_SCALE)))
    cs.append(Case("bandsearch_slow_fcw40", "cold", fcw=40, law=dict(scale=SLOW_SCALE)))
    cs.append(Case("bandsearch_band0", "cold", fcw=32, law=dict(scale=FAST_SCALE),
                   expect=dict(band=0)))
    cs.append(Case("loss_of_lock", "relock", dco_steps_hz={INJECT_AT: 100e6}))
    return {c.name: c for c in cs}


CASES = _cases()

# Checks that fail and stay in, each with its reason: "<case>.<check>": reason.
_ODD_SEED = ("at odd FCW the two locked phases sit on TDC code edges (the mid-rise loop dithers "
             "about them, about 0.13 LSB), which lie the end-bin offset c from a whole LSB; the "
             "end-bin walk after trim takes the pair of edges nearest 2 and 6 LSB, but at c = 0.5 "
             "both pairs lie 1/2 LSB off (1.5 and 2.5 LSB) and the dither takes REF under 1.5: "
             "1.36..1.37 LSB at FCW 35 and 39 (1.50 at FCW 37 and 1.51 at 33, where trim ends "
             "at G 7.75 and the edges stretch); no seed places a locked phase between two code "
             "edges (the design review, R7; the failure note on the odd channels' distance)")
KNOWN_MISSES = {
    "coldstart_fcw35.ref_ckc_distance": _ODD_SEED,
    "coldstart_fcw39.ref_ckc_distance": _ODD_SEED,
}


# ---------------------------------------------------------------- measurements
def first_lock(lock):
    """Index of the first cycle with LOCK set, or None."""
    lock = _flags(lock, "lock")
    idx = np.flatnonzero(lock)
    return int(idx[0]) if idx.size else None


def relock_cycle(lock, start):
    """First cycle after `start` with LOCK set after it was clear, or None."""
    lock = _flags(lock, "lock")
    off = np.flatnonzero(~lock[start:])
    if off.size == 0:
        return None
    on = np.flatnonzero(lock[start + off[0]:])
    return int(start + off[0] + on[0]) if on.size else None


def lock_time_us(t_ckr_s, t_from_s, k):
    """Time from t_from to the CKR edge of cycle k, in us (cold start: t_from the first REF
    edge, as model.figures.coldstart_us takes it):  t = t_CKR,k - t_from."""
    t = float(np.asarray(t_ckr_s, dtype=float)[k])
    if not (math.isfinite(t) and math.isfinite(float(t_from_s))):
        raise BenchError(f"cycle {k} has no CKR edge to time")
    return (t - float(t_from_s)) * 1e6


def lock_drops(lock, start):
    """Cycles from `start` on with LOCK clear."""
    lock = _flags(lock, "lock")
    if not 0 <= start < lock.size:
        raise BenchError(f"start {start} outside the run's {lock.size} cycles")
    return int(np.count_nonzero(~lock[start:]))


def held_to_end(lock):
    """Cycles at the end of the run with LOCK set in a row."""
    lock = _flags(lock, "lock")
    off = np.flatnonzero(~lock)
    return int(lock.size if off.size == 0 else lock.size - 1 - off[-1])


def ref_ckc_distance_lsb(residue_tc, use):
    """Least distance of REF from a CKC edge over the cycles `use`, in LSB (Tc/8):
        d = min_k 8 min(r_k, 1 - r_k),   r_k the residue REF to the next CKC edge, in Tc."""
    r = np.asarray(residue_tc, dtype=float)
    use = np.asarray(use, dtype=bool)
    if r.shape != use.shape:
        raise BenchError(f"residues {r.shape} and cycles {use.shape} differ")
    r = r[use]
    if r.size == 0:
        raise BenchError("no cycle to take the distance of REF from CKC over")
    if not np.all(np.isfinite(r)) or np.any(r < 0) or np.any(r >= 1):
        raise BenchError("residues must be finite and within 0 <= r < 1 counter period")
    return float(8.0 * np.min(np.minimum(r, 1.0 - r)))


def fullscale_err_lsb(gain16, trim):
    """Full-scale error of the trimmed TDC, |G(trim) - 8| LSB (8 codes a counter period)."""
    return abs(ta_gain(gain16, trim) - G_NOMINAL)


def band_error_mhz(law, band, fcw, code=512):
    """How far band search left the DCO, |f_dco(band, 512) - FCW f_ref|, in MHz."""
    return abs(dco_frequency_hz(law, band, code) - fcw * F_REF_HZ) / 1e6


def nearest_band_error_mhz(law, fcw, code=512):
    """The least |f_dco(b, 512) - FCW f_ref| over the 32 bands, in MHz: what a band search
    that picks the nearest band at code 512 leaves."""
    return min(band_error_mhz(law, b, fcw, code) for b in range(BANDS))


def search_counts(count, state, band_state=0):
    """Count steps a reference cycle while the sequencer is in band search (state 0), the
    first edge of each run of it left out (its step spans the change): n_k - n_{k-1}."""
    n = np.asarray(count, dtype=float)
    st = np.asarray(state)
    if n.shape != st.shape or n.size < 2:
        raise BenchError("counts and states: equal runs of at least two cycles expected")
    steps = np.diff(n)
    sel = (st[1:] == band_state) & (st[:-1] == band_state) & np.isfinite(steps)
    if not np.any(sel):
        raise BenchError("no band-search cycle in the run")
    return steps[sel]


def used_e_lsb(e_half_lsb, valid, start, stop=None):
    """The phase errors |e| of the samples that the filter used (valid) from `start` to
    `stop`, in LSB (e_out is in half LSB)."""
    e = np.asarray(e_half_lsb, dtype=float)
    v = _flags(valid, "valid")
    if e.shape != v.shape:
        raise BenchError(f"e {e.shape} and valid {v.shape} differ")
    seg = np.abs(e[start:stop][v[start:stop]]) / 2.0
    if seg.size == 0:
        raise BenchError(f"no used sample from {start} to {stop}")
    return seg


def max_abs_e_lsb(e_half_lsb, valid, start, stop=None):
    """Largest |e| of the used samples from `start` to `stop`, in LSB."""
    return float(np.max(used_e_lsb(e_half_lsb, valid, start, stop)))


def e_over_count(e_half_lsb, valid, start, limit_lsb=2.0):
    """Used samples from `start` on with |e| > limit (the lock detector's 2 LSB), a count."""
    return int(np.count_nonzero(used_e_lsb(e_half_lsb, valid, start) > limit_lsb))


def compare_outputs(rtl, ref):
    """Outputs that differ between the RTL and the reference at one edge; an unknown RTL bit
    (None) differs from every value. Returns the differing names."""
    missing = [k for k in OUTPUTS if k not in rtl or k not in ref]
    if missing:
        raise BenchError(f"outputs missing from a comparison: {missing}")
    return [k for k in OUTPUTS if rtl[k] is None or int(rtl[k]) != int(ref[k])]


def parse_tb_counts(text):
    """'N passed, M failed', the last line of an Icarus bench, as (N, M); garbled: BenchError."""
    lines = [ln for ln in text.strip().splitlines() if ln.strip()]
    if not lines:
        raise BenchError("the reset test printed nothing")
    m = re.fullmatch(r"\s*(\d+) passed, (\d+) failed\s*", lines[-1])
    if not m:
        raise BenchError(f"the reset test's last line is not 'N passed, M failed': {lines[-1]!r}")
    return int(m.group(1)), int(m.group(2))


def _flags(x, name):
    a = np.asarray(x)
    if a.ndim != 1 or a.size == 0 or not np.all(np.isin(a, (0, 1))):
        raise BenchError(f"{name}: a run of 0 and 1 flags expected")
    return a.astype(bool)


# ---------------------------------------------------------------- judging a case
def judge(case, run):
    """Figures and checks of one case from its run record (the cocotb module's result: the
    trace's per-cycle arrays, the mismatch count, the law's fixed quantities).
    Returns (figures {name: number}, checks {name: (passed, what)})."""
    out, n = run["out"], int(run["cycles"])
    fig, chk = {}, {}
    fig["mismatches"] = int(run["mismatches"])
    chk["bit_exact"] = (run["mismatches"] == 0,
                        f"RTL against the reference: {run['mismatches']} edges differ"
                        + (f", first {run['first_mismatch']}" if run["mismatches"] else ""))
    lock = np.asarray(out["lock"])
    k_lock = first_lock(lock)
    band, trim, f0 = int(out["band"][-1]), int(out["trim"][-1]), int(out["f0"][-1])
    fig.update(band=band, trim=trim, f0=f0, cal_fail=int(out["cal_fail"][-1]))
    fig["fullscale_err_lsb"] = fullscale_err_lsb(case.gain16, trim)
    if k_lock is not None:
        fig["us"] = lock_time_us(run["t_ckr_s"], run["t_ref_s"][0], k_lock)
    fig["held_to_end"] = held_to_end(lock)

    def locked_then_held():
        return k_lock is not None and lock_drops(lock, k_lock) == 0

    if case.kind in ("cold", "calfail", "hold", "relock", "held_run"):
        chk["locks"] = (k_lock is not None, "LOCK is set within the run" if k_lock is not None
                        else f"LOCK never set in {n} cycles")
    if case.kind == "cold":
        chk["lock_held"] = (locked_then_held() and fig["held_to_end"] >= HOLD_CYCLES,
                            f"LOCK set once and held to the end ({fig['held_to_end']} cycles)")
        chk["cal_ok"] = (fig["cal_fail"] == 0, f"cal_fail {fig['cal_fail']}")
        chk["fullscale"] = (fig["fullscale_err_lsb"] <= FULLSCALE_MAX_LSB,
                            f"|G(trim {trim}) - 8| = {fig['fullscale_err_lsb']:.3f} LSB")
        fig["band_err_mhz"] = band_error_mhz(run["law"], band, case.fcw)
        fig["band_nearest_mhz"] = nearest_band_error_mhz(run["law"], case.fcw)
        chk["band_nearest"] = (fig["band_err_mhz"] <= fig["band_nearest_mhz"] + SEARCH_COUNT_MHZ,
                               f"band {band} leaves {fig['band_err_mhz']:.1f} MHz, the nearest "
                               f"band {fig['band_nearest_mhz']:.1f} MHz")
        steps = search_counts(run["count"], out["state"])
        fig["search_counts_min"] = float(np.min(steps))
        fig["search_counts_max"] = float(np.max(steps))
    if case.kind == "calfail":
        chk["cal_fail"] = (fig["cal_fail"] == 1, f"cal_fail {fig['cal_fail']}")
        chk["nearest_kept"] = (trim == case.expect["trim"],
                               f"trim {trim}, the nearest code {case.expect['trim']} expected")
        chk["runs_on"] = (locked_then_held(), "the loop runs on: LOCK set and held")
    if "band" in case.expect:
        chk["band"] = (band == case.expect["band"], f"band {band}, {case.expect['band']} "
                       f"expected")
    if "f0" in case.expect:
        chk["f0"] = (f0 == case.expect["f0"], f"f0 {f0}, {case.expect['f0']} expected")
    if case.kind in ("hold", "relock", "held_run"):
        first = min(list(case.dropped) + list(case.sample_errors) + list(case.dco_steps_hz))
        chk["locked_before"] = (k_lock is not None and k_lock < first and
                                lock_drops(lock[:first], k_lock) == 0 if k_lock is not None
                                else False, f"LOCK set and held before the injection at {first}")
        fig["e_max_lsb"] = max_abs_e_lsb(out["e"], out["valid"], first)
        fig["e_over_2lsb"] = e_over_count(out["e"], out["valid"], first)
        lol = np.asarray(out["lol"])
        if case.kind == "hold":
            chk["lock_held"] = (lock_drops(lock, first) == 0 and int(lol[-1]) == 0,
                                f"LOCK held from the injection on ({lock_drops(lock, first)} "
                                f"cycles clear), lol {int(lol[-1])}")
        else:
            drops = lock_drops(lock, first)
            k_again = relock_cycle(lock, first)
            if k_again is not None:
                fig["relock_us"] = lock_time_us(run["t_ckr_s"], run["t_ref_s"][first], k_again)
            chk["lock_lost"] = (drops > 0 and int(lol[-1]) == 1,
                                f"LOCK cleared ({drops} cycles) and lol set ({int(lol[-1])})")
            chk["relocks"] = (bool(lock[-1]) and fig["held_to_end"] >= HOLD_CYCLES,
                              f"LOCK set again and held to the end ({fig['held_to_end']} cycles)")
        if case.kind == "held_run":
            st = np.asarray(out["state"])
            chk["band_again"] = (bool(np.any(st[first:] == 0)), "band search runs again")
    if case.kind == "band_err":
        chk["never_locks"] = (k_lock is None, "LOCK never set" if k_lock is None
                              else f"LOCK set at cycle {k_lock}")
        chk["band_err"] = (int(out["band_err"][-1]) == 1, f"band_err {int(out['band_err'][-1])}")
        chk["band_kept"] = (bool(np.all(np.asarray(out["band"])[2:] == case.config["band_cfg"])),
                            "the forced band is kept")
    if case.kind == "cold" and k_lock is not None:
        use = np.zeros(n, dtype=bool)
        use[k_lock:] = lock[k_lock:].astype(bool)
        d = ref_ckc_distance_lsb(run["residue_tc"], use)
        fig["ref_ckc_distance_lsb"] = d
        lim = ODD_DISTANCE_MIN_LSB if case.fcw % 2 else EVEN_DISTANCE_MIN_LSB
        chk["ref_ckc_distance"] = (d >= lim, f"REF {d:.3f} LSB from a CKC edge in lock, "
                                   f">= {lim} needed")
    return fig, chk


def tally(results, known=None):
    """failures and known misses over every case's checks: a failed check counts as a known
    miss when listed, a listed check that passes counts as a failure. Returns
    (failures, known_misses, lines describing each)."""
    known = KNOWN_MISSES if known is None else known
    failures, misses, lines = 0, 0, []
    seen = set()
    for case, (_, chk) in results.items():
        for name, (ok, what) in chk.items():
            key = f"{case}.{name}"
            seen.add(key)
            if key in known:
                if ok:
                    failures += 1
                    lines.append(f"# FAIL {key}: listed as a known miss but passes ({what})")
                else:
                    misses += 1
                    lines.append(f"# known miss {key}: {what}; {known[key]}")
            elif not ok:
                failures += 1
                lines.append(f"# FAIL {key}: {what}")
    for key in sorted(set(known) - seen):
        if key.split(".")[0] in results:
            failures += 1
            lines.append(f"# FAIL {key}: a known miss with no such check")
    return failures, misses, lines


# ---------------------------------------------------------------- running
def _tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"missing tool: {name}")
    return path


def run_reset_test(run_dir):
    """Build and run the Icarus reset test tests/rtl/tb_reset.sv; returns (passed, failed)."""
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    if not RESET_TB.is_file():
        raise BenchError(f"missing file: {RESET_TB.relative_to(ROOT)}")
    out = run_dir / "tb_reset.vvp"
    rtl = _rtl_sources()
    p = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_reset", "-o", str(out),
                        *map(str, rtl), str(RESET_TB)], capture_output=True, text=True)
    if p.returncode:
        raise BenchError(f"tb_reset does not build:\n{p.stderr}")
    p = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True)
    (run_dir / "tb_reset.log").write_text(p.stdout + p.stderr)
    passed, failed = parse_tb_counts(p.stdout)
    if p.returncode not in (0, 1) or (p.returncode == 1) != (failed > 0):
        raise BenchError(f"tb_reset exit {p.returncode} with {failed} failed")
    return passed, failed


def _rtl_sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(p.stem == RTL_TOP for p in rtl):
        raise BenchError(f"missing file: rtl/{RTL_TOP}.sv")
    return rtl


def run_cases(names, run_dir):
    """Build the RTL and run the named cases in one Icarus simulation through cocotb; returns
    {case: run record} read from the module's JSON files."""
    _tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise BenchError(f"cocotb is not installed ({exc})") from exc
    res_dir = run_dir / "results"
    shutil.rmtree(res_dir, ignore_errors=True)
    res_dir.mkdir(parents=True)
    runner = get_runner("icarus")
    sim_dir = run_dir / "sim"
    runner.build(sources=_rtl_sources(), hdl_toplevel=RTL_TOP, build_dir=sim_dir,
                 always=True, timescale=("1ns", "1ps"), log_file=run_dir / "build.log")
    # the runner hands this process's sys.path to the simulation as its PYTHONPATH; the
    # project's root stays first, ahead of benches/ (whose model.py is not the model package)
    first = [ROOT, ROOT / "benches", COCOTB_DIR]
    sys.path[:] = [str(p) for p in first] + [
        p for p in sys.path if Path(p or ".").resolve() not in first]
    env = {"LOGIC_BENCH_CASES": ",".join(names), "LOGIC_BENCH_RESULTS": str(res_dir)}
    runner.test(test_module="rtl_loop", hdl_toplevel=RTL_TOP, build_dir=sim_dir,
                test_dir=sim_dir, extra_env=env, seed=1, log_file=run_dir / "sim.log")
    runs = {}
    for name in names:
        f = res_dir / f"{name}.json"
        if not f.is_file():
            raise BenchError(f"case {name} gave no result (see {run_dir / 'sim.log'})")
        runs[name] = json.loads(f.read_text())
        if runs[name].get("error"):
            raise BenchError(f"case {name} crashed: {runs[name]['error']}")
    return runs


def _number(v):
    if isinstance(v, (bool, np.bool_)):
        return str(int(v))
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    if not math.isfinite(v):
        raise BenchError(f"a figure is not a number: {v!r}")
    return f"{v:.6g}"


SWEEP_FCWS = (33, 35, 37, 39)
SWEEP_OFFSETS = tuple(round(0.05 + 0.1 * i, 2) for i in range(10))


def reference_distance_lsb(case, end_bin):
    """The reference (model.controller.Controller, no RTL) closed around the case's plant with
    the TDC's end-bin offset `end_bin`: the least distance of REF from a CKC edge over the
    cycles with LOCK set from the first lock on, in LSB (ref_ckc_distance_lsb); None where LOCK
    is never set."""
    from model.controller import Controller
    from model.loop import run_loop
    from model.plant import Plant
    tc_s = 2.0 / (case.fcw * F_REF_HZ)
    plant = Plant(case.make_law(), case.fcw, case.gain16,
                  crossing_offset_s(case.fcw, end_bin, tc_s), latency_s=LATENCY_S,
                  ckr_delay_s=CKR_DELAY_S)
    trace = run_loop(Controller(case.logic_config()), plant, case.cycles, dropped=case.dropped,
                     sample_errors=case.sample_errors, dco_steps_hz=case.dco_steps_hz)
    lock = np.asarray(trace.out["lock"])
    k = first_lock(lock)
    if k is None:
        return None
    use = np.zeros(lock.size, dtype=bool)
    use[k:] = lock[k:].astype(bool)
    return ref_ckc_distance_lsb(trace.residue_tc, use)


def offset_sweep():
    """Prints the reference's distance at each odd channel and end-bin offset; a run that never
    locks is a BenchError."""
    least = math.inf
    for fcw in SWEEP_FCWS:
        for off in SWEEP_OFFSETS:
            d = reference_distance_lsb(CASES[f"coldstart_fcw{fcw}"], off)
            if d is None:
                raise BenchError(f"FCW {fcw}, end-bin offset {off}: LOCK never set")
            print(f"sweep_fcw{fcw}_offset{int(round(off * 100)):02d}_ref_ckc_distance_lsb = "
                  f"{_number(d)}")
            least = min(least, d)
    print(f"sweep_ref_ckc_distance_min_lsb = {_number(least)}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cases", help="comma-separated case names (default: every case)")
    ap.add_argument("--offset-sweep", action="store_true",
                    help="the reference alone at the odd channels over end-bin offsets")
    args = ap.parse_args(argv)
    if args.offset_sweep:
        if args.cases:
            raise BenchError("--offset-sweep runs no case: give one or the other")
        offset_sweep()
        return 0
    names = list(CASES) if not args.cases else args.cases.split(",")
    unknown = [n for n in names if n not in CASES]
    if unknown:
        raise BenchError(f"unknown cases {unknown}; cases: {', '.join(CASES)}")
    t0 = time.monotonic()
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    runs = run_cases(names, RUN_DIR)
    results = {}
    for name in names:
        run = dict(runs[name])
        run["law"] = CASES[name].make_law()
        results[name] = judge(CASES[name], run)
        for fname, v in results[name][0].items():
            print(f"{name}_{fname} = {_number(v)}")
    for parity, name in ((1, "odd"), (0, "even")):
        d = [results[n][0]["ref_ckc_distance_lsb"] for n in names
             if CASES[n].fcw % 2 == parity and "ref_ckc_distance_lsb" in results[n][0]]
        if d:
            print(f"ref_ckc_distance_{name}_min_lsb = {_number(min(d))}")
    passed, reset_failed = run_reset_test(RUN_DIR)
    print(f"reset_passed = {passed}")
    print(f"reset_failed = {reset_failed}")
    failures, misses, lines = tally(results)
    if reset_failed:
        lines.append(f"# FAIL reset: tb_reset reports {reset_failed} failed checks")
    for ln in lines:
        print(ln)
    print(f"cycles = {sum(int(r['cycles']) for r in runs.values())}")
    print(f"run_s = {time.monotonic() - t0:.1f}")
    print(f"failures = {failures + reset_failed}")
    print(f"known_misses = {misses}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        sys.exit(1)
