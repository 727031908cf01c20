"""tdc bench: the TDC of the architecture ("One reference cycle of the TDC"; design review DR1,
DR2, DR8; R3, R4) on transistors: bias, counter, residue and ta (the residue's ped pulse into
the ta's pedestal cancellation), trimmed by the logic's rule predicted
from a measured gain, then a 23-point residue walk across two counter seams at that trim.

Set-up. CKC is a pulse source with 40 ps edges through two kit inverters (the c2c block's kind
of edge and drive) at fcnt_mhz (env SIGNOFF_FCNT_MHZ, 1600 or 2000; 2000 outside signoff).
REF is a 100 MHz pulse with 100 ps edges through two kit inverters; its period is 10 ns plus a
step s (a whole number of Tc plus s), so its edge walks s later against CKC every cycle and the
residue falls by s a cycle, wrapping at each counter seam. FCW = 2 fcnt_mhz / 100 (static pins),
ib_ta from the bias block (its other two outputs into diodes like their consumers'), trim pins
static. Next stages: ckr into a kit flop's clock pin and 10 fF (the logic), cnt_r, cnt_t, ovf
and ckt 3 fF each. The first REF edge is placed so that the first measured cycle's residue is
near half a period, away from a seam.

Each transient is one warm-up cycle and the measured cycles. Each cycle k gives the residue
r_k (REF to the CKC edge that made CKR, in Tc), the fine code f_k = bin(cnt_t) - bin(cnt_r)
mod 64 and ovf from the output registers (read just before the next CKR rise, as the logic
reads them), and the crossing time t_cmp of cmp after that CKC edge.

Two transients a run, 33.8 reference cycles simulated in all (the CI budget is 36):
 1. trim 16, 8 cycles, s = Tc/8 (one counter period): the TA's gain G16 = d t_cmp / d(r Tc),
    a least-squares slope of the crossing times, which are not quantized, so 8 points give it
    to a few hundredths (the crossing times scatter by ~20 ps against 0.6 ns a point).
    G is proportional to I_A = (24 + n) units (ta block), so G(n) = G16 (24 + n)/40 predicts
    the step n* of the logic's rule (DR2): stepping down from 16, the first step with
    G_est <= 8 + 1/8 (half a step of 1/4). G_est = N / h_interior is the density of the
    interior codes, the same slope, so it is predicted by the crossing gain, not by the span.
    The same walk gives the top code's margin to the time-out at full trim (R3): the latest
    crossing of the cycles without ovf, moved along G16 to the top of the residue range.
 2. trim n*, 23 cycles, s = 2 Tc/23: the walk spans 22 s = 1.91 Tc from a residue near half a
    period, so it crosses two seams, as the logic's walk does. Folded onto one period, the
    second pass falls halfway between the first one's residues (23 is odd), so the walk reads
    23 different residues Tc/23 apart, 2.9 a code at G = 8 (a walk of 24 over two periods
    would end on its first residue again). From them: G_est by the DR2 histogram (ovf counted
    as beyond max), whether the rule holds at n* (trim_rule_ok), the codes per period and INL
    from the code transitions, the time-out margin at n* and f0. Its residues fill one period
    to within Tc/23 of each seam on both sides (R4 asks for 0.05 Tc): the lowest and the highest
    lie within 1 - (max - min) of the seam, which the bench checks.
Point counts: a transition is placed between two neighbouring residues, so it is off by at
most half their spacing, Tc/46 = 0.17 LSB at G = 8; read on the 23 residues, an ideal
quantizer of G 7.5..8.5 (any offset) shows an INL of up to 0.32 LSB against the 0.75 LSB
limit, codes per period off by -0.36..+0.49 and G_est off by -0.33..+0.44 (the rule's margin
is 1/8: G_est is read on 23 points as the logic reads it on its own 32; the crossing gain at
n* says where the step truly lies). The former walk of 32 cycles over two periods read 16
residues twice: INL up to 0.46 LSB, codes per period and G_est off by up to 0.56 and 0.5.
Read the same way, 19 residues give INL up to 0.38 LSB and G_est off by up to 0.52, 21 give
0.35 and 0.42 (codes per period: +-0.33 and +-0.23; that error aliases with the point count and
is not least at 23); 25 would fill the budget to 35.8 cycles.
If G_est at n* fails the rule, or the step above is predicted to pass it, trim_rule_ok = 0 is
printed and the figures stay those of n* (no further run).

Prints (name = number): fullscale_err_lsb (|codes per period - 8|), inl_lsb, trim_code,
gain_est (G_est at the chosen trim), gain16_crossing, gain_crossing (crossing-time gain at
trim 16 and at the chosen trim), trim_rule_ok, timeout_margin_counts (R3: at trim 16, the
latest crossing moved to the top of the residue range; printed right after the first walk),
timeout_margin_trim_counts (the same at the chosen trim), seam_gap_tc (the bound on the
distance from each seam to the nearest walked residue), f0, fcnt_mhz, tdc_runs, sim_ref_cycles (simulated
time of all transients over 10 ns), run_s. Diagnostics go to stderr. Exits non-zero on any
failed step: a cycle without a crossing, pre not released 0.8 ns before the next CKR, a cnt_r
step other than FCW/2 +- 1, a code that falls as the residue grows, a residue walk that leaves
a seam more than 0.05 Tc from its nearest residue or does not cross two seams, no gain at trim 16 (crossing gain outside
4..16), ovf at the chosen trim.

Run time: 1764 s at tt, 1600 MHz (566 s and 1198 s; counter of 0a984d5, residue and ta with the
pedestal copy, ~8 % more devices than before, on a machine shared with other runs): over the
17..20 minutes of the former counter; the simulated time (33.8 cycles) is unchanged.
Runs so far (schematic): tt, 1600 MHz: crossing gain 9.02 at trim 16, time-out margin at trim 16
-1.70 counts (failure note "at trim 16 the top code cannot clear the time-out by one count"),
step 12, crossing gain 8.17, G_est 8.76 (trim_rule_ok 0), f0 3, seam gap 0.040 Tc, margin at
step 12 0.10 count; the bench then stopped on a code that falls at the seam (residue -0.092 Tc
reads 5, -0.050 Tc reads 3: failure note "a late CKR at the edge of the retimer's window is
amplified by G + 1"). tt, 2000 MHz (1711 s): crossing gain 8.94 at trim 16, margin at trim 16
1.92 counts, step 12, crossing gain 8.18, G_est 8.47 (trim_rule_ok 0), f0 3, seam gap 0.042 Tc,
margin at step 12 3.45 counts, fullscale_err_lsb 0.45, inl_lsb 0.16. slow, 1600 MHz, trim 16
walk (434 s): crossing gain 9.17, margin at trim 16 -0.62 count, step 11 predicted; its two top
residues (0.749 and 0.873 Tc) crossed only 48 ps apart (5.866 and 5.914 ns), where the line
gives ~0.7 ns: not yet explained (v(C_A) near the comparator's lowest input there is a
candidate). Its walk at step 11 (1458 s in all): crossing gain 8.15, G_est 9.86 (trim_rule_ok 0),
f0 3, seam gap 0.041 Tc, margin 0.44 count, fullscale_err_lsb 1.06, inl_lsb 0.71: residues
-0.107..0.113 Tc all read code 3 (t_cmp 1.16..1.34 ns), the comparator's start at slow (failure
note "with the pedestal cancelled in full the comparator fired on its release"). Fast and the
mismatch samples have not been run with this bench.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

N_WARM = 1
N_SHORT = 8                      # trim-16 transient: one counter period at Tc/8 a cycle
STEP_SHORT_TC = 1 / 8
N_SWEEP = 23                     # chosen-trim transient: two seams, 23 residues
STEP_SWEEP_TC = 2 / 23           # 23 steps = 2 Tc; folded, the second pass halves the first's gaps
R_SPACING_TC = 1 / 23            # folded spacing of the 23 residues
R_FIRST_TC = 0.5                 # residue aimed at for the first measured cycle
G_TARGET = 8.0
G_STEP = 0.25                    # gain per trim unit (architecture: trim range 6..10 in 16 units)
UNITS_FIXED = 24                 # I_A = (24 + n) units (ta block)
N_TRIM = 16
T_REF0_NS = 10.0
SEAM_GAP_TC = 0.05               # walked residues within 0.05 Tc of each seam (design review R4)


class BenchError(RuntimeError):
    """A step of the bench that could not be done or measured."""


def fcnt_mhz():
    """Counter clock in MHz: SIGNOFF_FCNT_MHZ, 2000 when unset; FCW = 2 fcnt / 100 must be 32..40."""
    f = float(os.environ.get("SIGNOFF_FCNT_MHZ", "2000"))
    fcw = 2 * f / 100
    if abs(fcw - round(fcw)) > 1e-9 or not 32 <= round(fcw) <= 40:
        raise BenchError(f"fcnt_mhz {f} gives no integer FCW in 32..40")
    return f


def fcw_of(f_mhz):
    """FCW = 2 fcnt / 100 (oscillator cycles a reference period)."""
    return int(round(2 * f_mhz / 100))


def ref_timing_s(n_cycles, step_tc, f_mhz):
    """(first REF edge, REF period, transient stop) in s. Period T = 10 ns + s Tc; the first edge
    t0 = 0.1 ns + 4 Tc - (R_FIRST + N_WARM s) Tc puts the first measured cycle's REF about
    R_FIRST Tc before a CKC edge; the stop is 1 ns past the REF after the last cycle, so its CKR
    (which the last cycle's words are read before) is in the run."""
    tc = 1e-6 / f_mhz
    tref = T_REF0_NS * 1e-9 + step_tc * tc
    t0 = 0.1e-9 + 4 * tc - (R_FIRST_TC + N_WARM * step_tc) * tc
    return t0, tref, t0 + (N_WARM + n_cycles) * tref + 1e-9


def deck_text(trim_n, n_cycles, step_tc, f_mhz, header, netlist, raw_name):
    """The transient deck of one walk: stimulus, the four cells, their next stages."""
    c = spice.corner()
    vdd, vcc = float(c["vdd"]), float(c["vcc"])
    tc = 1e-6 / f_mhz
    t0, tref, stop = ref_timing_s(n_cycles, step_tc, f_mhz)
    fcw = fcw_of(f_mhz)
    bits = [(fcw >> i) & 1 for i in range(6)]
    trims = ["trh" if i < trim_n else "trl" for i in range(N_TRIM)]
    lines = [
        f"* tdc bench: bias, counter, residue, ta; fcnt {f_mhz:g} MHz, FCW {fcw}, trim {trim_n}, "
        f"{n_cycles} cycles, residue step {step_tc:.5f} Tc",
        f".include {header}",
        f".include {spice.STDCELL}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        f"vcc vcc 0 {vcc}",
        "* CKC: 40 ps edges through two kit inverters",
        f"vck ck0 0 pulse(0 {vdd} 0.1n 40p 40p {tc / 2 - 40e-12:.6e} {tc:.6e})",
        "xck1 ck1 ck0 vdrv 0 sg13g2_inv_1",
        "xck2 ckc ck1 vdrv 0 sg13g2_inv_2",
        "* REF: period 10 ns + s Tc, 100 ps edges through two kit inverters",
        f"vrf rf0 0 pulse(0 {vdd} {t0:.6e} 100p 100p {tref / 2 - 100e-12:.6e} {tref:.6e})",
        "xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1",
        "xrf2 ref rf1 vdrv 0 sg13g2_inv_1",
        "* FCW and trim pins: static levels",
        f"vfh fch 0 {vdd}", "vfl fcl 0 0",
        f"vth trh 0 {vdd}", "vtl trl 0 0",
        "* the cells",
        "xbias vdd ib_dac ib_div ib_ta vcc vdd 0 bias",
        "xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xldiv ib_div ib_div 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xcnt ckc ref cmp " + " ".join("fch" if b else "fcl" for b in bits)
        + " ckr ckt pre ovf r0 r1 r2 r3 r4 r5 t0 t1 t2 t3 t4 t5 msb fch vdd 0 counter",
        "xres ref ckr tin ped vdd 0 residue",
        "xta tin ped ckr pre " + " ".join(trims) + " ib_ta cmp vdd 0 ta",
        "* next stages: the logic's clock pin and input wires",
        "xlck lckq ckr vdrv vdrv vdrv 0 sg13g2_dfrbpq_1",
        "xwck ckr 0 cparasitic c=10f",
    ]
    for n in ["r0", "r1", "r2", "r3", "r4", "r5", "t0", "t1", "t2", "t3", "t4", "t5", "ovf", "ckt"]:
        lines.append(f"xw{n} {n} 0 cparasitic c=3f")
    save = ("v(ckc) v(ref) v(ckr) v(cmp) v(ckt) v(pre) v(ovf) v(tin) "
            + " ".join(f"v(r{i}) v(t{i})" for i in range(6)) + " i(vdd)")
    lines += [".control", "set num_threads=1", "option method=trap",
              f"tran 20p {stop:.6e}", f"write {raw_name} {save}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    s = v - level if rising else level - v
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def gray_to_bin(g):
    """Binary value of a 6-bit Gray word g (int): b = g xor (g >> 1) xor (g >> 2) ..."""
    b = 0
    while g:
        b ^= g
        g >>= 1
    return b


def sample_word(t, wave, names, at, vdd):
    """Integer whose bit i is the level of wave[names[i]] at time at (threshold vdd/2)."""
    w = 0
    for i, n in enumerate(names):
        v = np.interp(at, t, wave[n])
        if abs(v - vdd / 2) < 0.25 * vdd:
            raise BenchError(f"{n} is between levels ({v:.3f} V) at {at * 1e9:.3f} ns")
        w |= int(v > vdd / 2) << i
    return w


def decode_cycles(wave, n_cycles, f_mhz, vdd):
    """Per measured cycle: residue r (Tc), fine code f, ovf, cmp delay after CKR's CKC edge (s),
    bin(cnt_r)."""
    t = wave["time"]
    tc = 1e-6 / f_mhz
    half = vdd / 2
    ckr = crossings(t, wave["v(ckr)"], half)
    ckc = crossings(t, wave["v(ckc)"], half)
    ref = crossings(t, wave["v(ref)"], half)
    cmp_r = crossings(t, wave["v(cmp)"], half)
    pre_f = crossings(t, wave["v(pre)"], half, rising=False)
    if len(ckr) < N_WARM + n_cycles + 1:
        raise BenchError(f"only {len(ckr)} CKR edges")
    rows = []
    for k in range(N_WARM, N_WARM + n_cycles):
        t_ckr, t_next = ckr[k], ckr[k + 1]
        edge = ckc[ckc < t_ckr]
        rf = ref[(ref < t_ckr) & (ref > t_ckr - 3 * tc)]
        if not len(edge) or len(rf) != 1:
            raise BenchError(f"cycle {k}: no CKC edge or REF edge before CKR")
        t_edge = edge[-1]
        r = (t_edge - rf[0]) / tc
        at = t_next - 0.3e-9
        g_r = sample_word(t, wave, [f"v(r{i})" for i in range(6)], at, vdd)
        g_t = sample_word(t, wave, [f"v(t{i})" for i in range(6)], at, vdd)
        ovf = sample_word(t, wave, ["v(ovf)"], at, vdd)
        f = (gray_to_bin(g_t) - gray_to_bin(g_r)) % 64
        if not np.any((pre_f > t_ckr) & (pre_f < t_next - 0.8e-9)):
            raise BenchError(f"cycle {k}: pre not released 0.8 ns before the next CKR")
        c = cmp_r[(cmp_r > t_ckr) & (cmp_r < t_next)]
        t_cmp = c[0] - t_edge if len(c) else np.nan
        rows.append((r, f, ovf, t_cmp, gray_to_bin(g_r)))
    rows = np.array(rows, dtype=float)
    step = np.diff(rows[:, 4]) % 64
    f_half = fcw_of(f_mhz) // 2
    if np.any(np.abs(step - f_half) > 1):
        raise BenchError(f"cnt_r steps {step.astype(int).tolist()}, not FCW/2 = {f_half} +- 1")
    return rows


def _codes(f, ovf=None):
    """Codes (and ovf flags) as int arrays; BenchError on NaN, a fraction, unequal lengths or an
    ovf flag other than 0/1."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or not np.all(np.isfinite(f)) or np.any(f != np.round(f)):
        raise BenchError(f"codes are not whole numbers: {f.tolist()}")
    if ovf is None:
        return f.astype(int)
    o = np.asarray(ovf, dtype=float)
    if o.shape != f.shape or not np.all(np.isin(o, (0, 1))):
        raise BenchError(f"ovf flags {o.tolist()} do not match {len(f)} codes")
    return f.astype(int), o.astype(int)


def gain_estimate(codes, ovf):
    """G_est = (max - min - 1) + (h_min + h_max) / h_interior (DR2), h_interior the mean count of
    the bins between min and max; ovf counts as max + 1."""
    c, o = _codes(codes, ovf)
    good = c[o == 0]
    if not len(good):
        raise BenchError("every sample read ovf")
    c = np.where(o == 1, good.max() + 1, c)
    lo, hi = c.min(), c.max()
    if hi - lo < 2:
        raise BenchError(f"codes span {lo}..{hi}: no interior bin")
    h = np.array([(c == v).sum() for v in range(lo, hi + 1)])
    interior = h[1:-1].mean()
    if interior <= 0:
        raise BenchError("empty interior bins")
    return (hi - lo - 1) + (h[0] + h[-1]) / interior


def code_by_residue(r, f, step=R_SPACING_TC):
    """Samples merged by residue position: sorted residues and the mean code at each, positions
    closer than step/2 merged (a residue read twice, two periods apart)."""
    r = np.asarray(r, dtype=float)
    f = _codes(f)
    if r.shape != f.shape or len(r) < 2 or not np.all(np.isfinite(r)):
        raise BenchError(f"residues {r.tolist()} do not match {len(f)} codes")
    order = np.lexsort((f, r))
    rs, fs = r[order], f[order]
    pos, code = [], []
    for x, c in zip(rs, fs):
        if pos and x - pos[-1][-1] < step / 2:
            pos[-1].append(x)
            code[-1].append(c)
        else:
            pos.append([x])
            code.append([c])
    return np.array([np.mean(p) for p in pos]), np.array([np.mean(c) for c in code])


def transitions(r, f, step=R_SPACING_TC):
    """Residue (Tc) of each code transition j: where the mean code against residue, joined by
    straight lines, crosses j - 1/2 (the midpoint between neighbours of a whole-code step)."""
    rs, fs = code_by_residue(r, f, step)
    if np.any(np.diff(fs) < 0):
        i = int(np.argmax(np.diff(fs) < 0))
        raise BenchError(f"code falls from {fs[i]:.1f} to {fs[i + 1]:.1f} near residue {rs[i]:.3f} Tc")
    out = {}
    for i in range(len(rs) - 1):
        for j in range(int(np.floor(fs[i] + 0.5)) + 1, int(np.floor(fs[i + 1] + 0.5)) + 1):
            level = j - 0.5
            out[j] = rs[i] + (level - fs[i]) * (rs[i + 1] - rs[i]) / (fs[i + 1] - fs[i])
    return out


def codes_per_period(r, f, step=R_SPACING_TC):
    """Codes per counter period: slope of a least-squares line of code index j against its
    transition residue T_j (Tc), so an ideal quantizer of gain G reads G."""
    tr = transitions(r, f, step)
    if len(tr) < 3:
        raise BenchError(f"only {len(tr)} code transitions in one counter period")
    j = np.array(sorted(tr))
    return np.polyfit(np.array([tr[k] for k in j]), j, 1)[0]


def inl_peak(r, f, step=R_SPACING_TC):
    """Peak |INL| in LSB over one counter period: transitions T_j against the line through the
    first and last one, LSB = (T_last - T_first) / (j_last - j_first). Resolution: half the
    residue spacing (0.17 LSB at G = 8 on the 23-point walk)."""
    tr = transitions(r, f, step)
    if len(tr) < 3:
        raise BenchError(f"only {len(tr)} code transitions in one counter period")
    j = np.array(sorted(tr))
    tj = np.array([tr[k] for k in j])
    lsb = (tj[-1] - tj[0]) / (j[-1] - j[0])
    inl = (tj - (tj[0] + (j - j[0]) * lsb)) / lsb
    return np.abs(inl).max()


def crossing_gain(r, t_cmp_s, ovf, f_mhz):
    """TA gain from the crossing times: G = d t_cmp / d(r Tc), the least-squares slope over the
    cycles that read no ovf, leaving out the floor: the lowest residues, where TIN has vanished
    (r Tc + p <= 0) and t_cmp leaves the line (it stops falling, or drops to the TA's start-up
    crossing), i.e. leading points (by residue) whose slope to the next point is off the median
    slope between neighbours by over 35 % either way. Needs 4 points over >= half a period."""
    r = np.asarray(r, dtype=float)
    t = np.asarray(t_cmp_s, dtype=float)
    o = np.asarray(ovf, dtype=float)
    if not (r.shape == t.shape == o.shape) or not np.all(np.isfinite(r)):
        raise BenchError("residues, crossing times and ovf flags do not match")
    keep = o == 0
    if np.any(np.isnan(t[keep])):
        raise BenchError("a cycle without ovf had no crossing before the next CKR")
    tc = 1e-6 / f_mhz
    order = np.argsort(r[keep])
    x, y = r[keep][order], t[keep][order] / tc
    if len(x) < 4:
        raise BenchError(f"only {len(x)} crossings without ovf")
    local = np.diff(y) / np.maximum(np.diff(x), 1e-9)
    first = 0
    while first < len(local) and abs(local[first] / np.median(local) - 1) > 0.35:
        first += 1
    x, y = x[first:], y[first:]
    if len(x) < 4 or np.ptp(x) < 0.5:
        raise BenchError(f"crossings above the floor span {np.ptp(x) if len(x) else 0:.2f} Tc "
                         f"in {len(x)} points")
    return np.polyfit(x, y, 1)[0]


def top_crossing_s(r, t_cmp_s, gain, f_mhz):
    """Latest crossing over the whole residue range: the residues fill [a, a + 1) Tc with the
    lowest sampled one at or above a, so r_top = min(r) + 1 bounds them; the latest sampled
    crossing is moved along the gain to it: t_top = t_cmp(i) + G (r_top - r_i) Tc."""
    r = np.asarray(r, dtype=float)
    t = np.asarray(t_cmp_s, dtype=float)
    if r.shape != t.shape or not len(r) or np.any(~np.isfinite(r)) or np.any(np.isnan(t)):
        raise BenchError("a cycle had no crossing before the next CKR")
    if not 0 < gain < 64:
        raise BenchError(f"gain {gain} cannot place the top crossing")
    i = int(np.argmax(t))
    return t[i] + gain * (r.min() + 1 - r[i]) * 1e-6 / f_mhz


def timeout_margin(t_cmp_s, f_mhz):
    """Counts between CKT of the latest crossing and the time-out (DR1):
    (FCW/2 - 4) - t_cmp/Tc - 2, with t_cmp from the CKC edge that made CKR to cmp (two CKC
    stages retime cmp; at most one count below the slack that the edges give)."""
    t = np.asarray(t_cmp_s, dtype=float)
    if not t.size or np.any(np.isnan(t)):
        raise BenchError("a cycle had no crossing before the next CKR")
    tc = 1e-6 / f_mhz
    return (fcw_of(f_mhz) // 2 - 4) - np.max(t) / tc - 2


def seam_gap_tc(r):
    """Bound on the distance from each counter seam to the nearest walked residue, in Tc: the
    residues fill [a, a + 1) with a unknown, so a lies in (max(r) - 1, min(r)] and both the
    lowest residue (just past the seam) and the highest (just before it) are within
    1 - (max(r) - min(r)) of it."""
    r = np.asarray(r, dtype=float)
    if len(r) < 2 or not np.all(np.isfinite(r)):
        raise BenchError("no residue walk")
    gap = 1 - np.ptp(r)
    if gap < 0:
        raise BenchError(f"residues span {np.ptp(r):.3f} Tc, more than one counter period")
    return gap


def timeout_margin_at_top(r, t_cmp_s, ovf, gain, f_mhz):
    """Time-out margin (counts) of the top code: the crossings of the cycles without ovf, the
    latest moved along the gain to the top of the residue range (top_crossing_s); residues
    that read ovf lie beyond the time-out, so with any ovf the margin is that of the top bound
    and comes out at or below zero. Needs one crossing without ovf."""
    r = np.asarray(r, dtype=float)
    t = np.asarray(t_cmp_s, dtype=float)
    o = np.asarray(ovf, dtype=float)
    if not (r.shape == t.shape == o.shape):
        raise BenchError("residues, crossing times and ovf flags do not match")
    keep = o == 0
    if not keep.any():
        raise BenchError("every cycle read ovf: no crossing to place the top code")
    if np.any(~np.isfinite(r)) or np.any(np.isnan(t[keep])):
        raise BenchError("a cycle without ovf had no crossing before the next CKR")
    if not 0 < gain < 64:
        raise BenchError(f"gain {gain} cannot place the top crossing")
    i = int(np.argmax(np.where(keep, t, -np.inf)))
    top = t[i] + gain * (r.min() + 1 - r[i]) * 1e-6 / f_mhz
    return timeout_margin(np.append(t[keep], top), f_mhz)


def predicted_gain(g16, n):
    """G(n) = G16 (24 + n) / (24 + 16): the gain is proportional to I_A = (24 + n) units."""
    return g16 * (UNITS_FIXED + n) / (UNITS_FIXED + N_TRIM)


def predict_trim(g16, limit=G_TARGET + G_STEP / 2):
    """The logic's rule (DR2) on predicted gains: stepping down from 16, the first trim n with
    G(n) <= limit, i.e. the highest such n; 0 when even G(0) is over it (the logic's cal_fail,
    nearest code kept)."""
    if not np.isfinite(g16) or g16 <= 0:
        raise BenchError(f"gain {g16} at trim 16 predicts no trim")
    ok = [n for n in range(N_TRIM + 1) if predicted_gain(g16, n) <= limit]
    return max(ok) if ok else 0


def trim_rule_ok(g_est, g_cross, n, limit=G_TARGET + G_STEP / 2):
    """1 when the chosen step n is where the logic stops: its G_est passes (<= limit) and the
    step above (none at 16) is predicted to fail, G_cross (25 + n)/(24 + n) > limit; else 0."""
    if not (np.isfinite(g_est) and np.isfinite(g_cross)):
        raise BenchError("no gain to judge the trim rule on")
    above = n >= N_TRIM or g_cross * (UNITS_FIXED + n + 1) / (UNITS_FIXED + n) > limit
    return int(g_est <= limit and above)


def seams_crossed(r):
    """Counter seams the walk crosses: cycles where the residue jumps up by over half a period
    (it falls by s a cycle between seams)."""
    r = np.asarray(r, dtype=float)
    if len(r) < 2 or not np.all(np.isfinite(r)):
        raise BenchError("no residue walk")
    return int(np.sum(np.diff(r) > 0.5))


class Walks:
    """Transients of this bench, one a walk, kept by (trim code, cycles, step)."""

    def __init__(self, f_mhz):
        self.f_mhz = f_mhz
        self.run_dir, self.header, self.netlist = spice.setup("tdc", ["bias", "counter", "residue", "ta"])
        self.vdd = float(spice.corner()["vdd"])
        self.done = {}
        self.sim_s = 0.0

    def walk(self, n, n_cycles, step_tc):
        """Decoded cycles of a walk of n_cycles at trim n, residue step step_tc (simulated once)."""
        key = (n, n_cycles, step_tc)
        if key not in self.done:
            name = f"tdc_trim{n:02d}_{n_cycles}"
            deck = self.run_dir / f"{name}.sp"
            deck.write_text(deck_text(n, n_cycles, step_tc, self.f_mhz, self.header,
                                      self.netlist, f"{name}.raw"))
            t0 = time.time()
            spice.run(deck, self.run_dir)
            self.sim_s += ref_timing_s(n_cycles, step_tc, self.f_mhz)[2]
            wave = spice.read_raw(self.run_dir / f"{name}.raw")
            rows = decode_cycles(wave, n_cycles, self.f_mhz, self.vdd)
            print(f"trim {n}, {n_cycles} cycles: residues {np.round(rows[:, 0], 3).tolist()}, "
                  f"codes {rows[:, 1].astype(int).tolist()}, ovf {int(rows[:, 2].sum())}, "
                  f"t_cmp ns {np.round(rows[:, 3] * 1e9, 3).tolist()}, {time.time() - t0:.0f} s",
                  file=sys.stderr)
            self.done[key] = rows
        return self.done[key]


def main():
    t_start = time.time()
    f_mhz = fcnt_mhz()
    w = Walks(f_mhz)
    limit = G_TARGET + G_STEP / 2

    # 1. trim 16, one counter period: the gain that predicts the step
    rows = w.walk(N_TRIM, N_SHORT, STEP_SHORT_TC)
    g16 = crossing_gain(rows[:, 0], rows[:, 3], rows[:, 2], f_mhz)
    if not 4 < g16 < 16:
        raise BenchError(f"crossing gain {g16:.2f} at trim 16: no gain to trim")
    no_ovf = rows[:, 2] == 0
    transitions(rows[no_ovf, 0], rows[no_ovf, 1], STEP_SHORT_TC)   # fails on a falling code
    # the top code's margin to the time-out at full trim (design review R3)
    spice.figure("timeout_margin_counts",
                 timeout_margin_at_top(rows[:, 0], rows[:, 3], rows[:, 2], g16, f_mhz))
    n = predict_trim(g16, limit)
    print(f"trim 16: crossing gain {g16:.3f}, G_est of 8 points "
          f"{gain_estimate(rows[:, 1], rows[:, 2]):.2f}; predicted step {n}: "
          f"G {predicted_gain(g16, n):.3f}", file=sys.stderr)

    # 2. the predicted step, 23 residues over two seams: the figures
    rows = w.walk(n, N_SWEEP, STEP_SWEEP_TC)
    r, f, ovf, t_cmp = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    if r.min() < -0.5 or r.max() > 1.5 or seam_gap_tc(r) > SEAM_GAP_TC:
        raise BenchError(f"residues span {r.min():.3f}..{r.max():.3f} Tc: the seam is not "
                         f"walked within {SEAM_GAP_TC} Tc on both sides")
    if seams_crossed(r) != 2:
        raise BenchError(f"the residue walk crossed {seams_crossed(r)} seams, not 2")
    g_est = gain_estimate(f, ovf)
    g_cross = crossing_gain(r, t_cmp, ovf, f_mhz)
    rule = trim_rule_ok(g_est, g_cross, n, limit)
    if not rule:
        print(f"trim rule not met at the predicted step {n}: G_est {g_est:.3f}, crossing gain "
              f"{g_cross:.3f}, limit {limit}", file=sys.stderr)
    # figures that need no code transitions first, so a falling code still leaves them printed
    spice.figure("trim_code", n)
    spice.figure("gain_est", g_est)
    spice.figure("gain16_crossing", g16)
    spice.figure("gain_crossing", g_cross)
    spice.figure("trim_rule_ok", rule)
    spice.figure("f0", f.min())
    spice.figure("seam_gap_tc", seam_gap_tc(r))
    spice.figure("fcnt_mhz", f_mhz)
    spice.figure("tdc_runs", len(w.done))
    spice.figure("sim_ref_cycles", w.sim_s / (T_REF0_NS * 1e-9))
    spice.figure("run_s", time.time() - t_start)
    if ovf.any():
        print(f"ovf read in {int(ovf.sum())} of {len(ovf)} cycles at the chosen trim: no "
              f"time-out margin", file=sys.stderr)
        return 1
    spice.figure("timeout_margin_trim_counts",
                 timeout_margin(np.append(t_cmp, top_crossing_s(r, t_cmp, g_cross, f_mhz)), f_mhz))
    spice.figure("fullscale_err_lsb", abs(codes_per_period(r, f) - G_TARGET))
    spice.figure("inl_lsb", inl_peak(r, f))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimError) as exc:
        print(f"tdc bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
