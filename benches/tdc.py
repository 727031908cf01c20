"""tdc bench: the TDC of the architecture ("One reference cycle of the TDC"; design review DR1,
DR2, DR8) on transistors: bias, counter, residue and ta, trimmed by the logic's rule, then a
32-point residue sweep over two counter seams.

Set-up. CKC is a pulse source with 40 ps edges through two kit inverters (the c2c block's kind
of edge and drive) at fcnt_mhz (env SIGNOFF_FCNT_MHZ, 1600 or 2000; 2000 outside signoff).
REF is a 100 MHz pulse with 100 ps edges through two kit inverters, its period 10 ns + 2 Tc/32,
so over 32 cycles its edge walks 2 Tc against CKC: two counter seams, half an LSB a cycle.
FCW = 2 fcnt_mhz / 100 (static pins), ib_ta from the bias block (its other two outputs into
diodes like their consumers'), trim pins static. Next stages: ckr into a kit flop's clock pin
and 10 fF (the logic), cnt_r, cnt_t, ovf and ckt 3 fF each.

Each run is one transient of a warm-up cycle and the measured cycles. Each cycle k gives the
residue r_k (REF to the CKC edge that made CKR, in Tc), the fine code
f_k = bin(cnt_t) - bin(cnt_r) mod 64 and ovf from the output registers (read just before the
next CKR rise, as the logic reads them), and the crossing time of cmp after CKR.

Trim (DR2): G_est = (max - min - 1) + (h_min + h_max) / h_interior from the code histogram,
ovf counted as one beyond max. From trim 16 step down until G_est <= 8 + 1/8 (half a step of
1/4). Trim 16 is a short sweep (16 cycles: one counter period, the same residues as the
32-point sweep visits twice); the gain, proportional to I_A = (24 + n) units, predicts the
step n*, whose 32-point sweep is the figures' run; the line through the two measured steps
says whether n* + 1 would also pass (if it might, n* + 1 is run too). One transient a step.

Prints (name = number): fullscale_err_lsb, inl_lsb, trim_code, gain_est, timeout_margin_counts,
f0, fcnt_mhz, tdc_runs, run_s. Diagnostics go to stderr. Exits non-zero on any failed step
(a cycle without a crossing, pre not released 0.8 ns before the next CKR, a cnt_r step other
than FCW/2 +- 1, a code that falls as the residue grows, ovf at the chosen trim).

Run time: about 5 s a simulated ns (the counter's ~1150 transistors), so a short sweep takes
~16 minutes and a 32-point sweep ~35; a corner and fcnt takes about an hour, not 6 minutes.
Run so far (schematic): the trim-16 short sweep at tt, 2.0 GHz; the 32-point sweep and the
slow and fast corners have not been run.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

N_WARM = 1
N_SWEEP = 32                      # the final sweep: two counter periods
N_SHORT = 16                      # a trim step's short sweep: one counter period, same residues
G_TARGET = 8.0
G_STEP = 0.25                    # gain per trim unit (architecture: trim range 6..10 in 16 units)
UNITS_FIXED = 24                 # I_A = (24 + n) units (blocks/ta.sp)
T_REF0_NS = 10.0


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


def deck_text(trim_n, n_cycles, f_mhz, header, netlist, raw_name):
    """The transient deck of one sweep: stimulus, the four cells, their next stages."""
    c = spice.corner()
    vdd, vcc = float(c["vdd"]), float(c["vcc"])
    tc = 1e-6 / f_mhz
    tref = T_REF0_NS * 1e-9 + 2 * tc / 32
    fcw = fcw_of(f_mhz)
    stop = 2.13e-9 + (N_WARM + n_cycles) * tref + 1e-9   # to the CKR after the last cycle
    bits = [(fcw >> i) & 1 for i in range(6)]
    trims = ["trh" if i < trim_n else "trl" for i in range(16)]
    lines = [
        f"* tdc bench: bias, counter, residue, ta; fcnt {f_mhz:g} MHz, FCW {fcw}, trim {trim_n}",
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
        "* REF: period 10 ns + 2 Tc/32, 100 ps edges through two kit inverters",
        f"vrf rf0 0 pulse(0 {vdd} 2.13n 100p 100p {tref / 2 - 100e-12:.6e} {tref:.6e})",
        "xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1",
        "xrf2 ref rf1 vdrv 0 sg13g2_inv_1",
        "* FCW and trim pins: static levels",
        "vfh fch 0 {0}".format(vdd), "vfl fcl 0 0",
        "vth trh 0 {0}".format(vdd), "vtl trl 0 0",
        "* the cells",
        "xbias vdd ib_dac ib_div ib_ta vcc vdd 0 bias",
        "xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xldiv ib_div ib_div 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xcnt ckc ref cmp " + " ".join("fch" if b else "fcl" for b in bits)
        + " ckr ckt pre ovf r0 r1 r2 r3 r4 r5 t0 t1 t2 t3 t4 t5 vdd 0 counter",
        "xres ref ckr tin vdd 0 residue",
        "xta tin ckr pre " + " ".join(trims) + " ib_ta cmp vdd 0 ta",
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
        w |= (v > vdd / 2) << i
    return w


def decode_cycles(wave, n_cycles, f_mhz, vdd):
    """Per measured cycle: residue r (Tc), fine code f, ovf, cmp delay after CKR (s), CKR time."""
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


def gain_estimate(codes, ovf):
    """G_est = (max - min - 1) + (h_min + h_max) / h_interior (DR2); ovf counts as max + 1."""
    c = np.array(codes, dtype=int)
    good = c[np.array(ovf) == 0]
    if not len(good):
        raise BenchError("every sample read ovf")
    c = np.where(np.array(ovf) == 1, good.max() + 1, c)
    lo, hi = c.min(), c.max()
    if hi - lo < 2:
        raise BenchError(f"codes span {lo}..{hi}: no interior bin")
    h = np.array([(c == v).sum() for v in range(lo, hi + 1)])
    interior = h[1:-1].mean()
    if interior <= 0:
        raise BenchError("empty interior bins")
    return (hi - lo - 1) + (h[0] + h[-1]) / interior


def codes_per_period(r, f, step=1 / 16):
    """Codes per counter period: slope of a least-squares line of code index j against its
    transition residue T_j (Tc), so an ideal quantizer of gain G reads G."""
    tr = transitions(r, f, step)
    if len(tr) < 3:
        raise BenchError(f"only {len(tr)} code transitions in one counter period")
    j = np.array(sorted(tr))
    return np.polyfit(np.array([tr[k] for k in j]), j, 1)[0]


def code_by_residue(r, f, step):
    """Samples merged by residue position (the two counter periods of a sweep visit the same
    residues): sorted residues and the mean code at each, positions closer than step/2 merged."""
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


def transitions(r, f, step):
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


def inl_peak(r, f, step=1 / 16):
    """Peak |INL| in LSB over one counter period: transitions T_j against the line through the
    first and last one, LSB = (T_last - T_first) / (j_last - j_first). Resolution: half the
    residue step (a quarter LSB at G = 8)."""
    tr = transitions(r, f, step)
    if len(tr) < 3:
        raise BenchError(f"only {len(tr)} code transitions in one counter period")
    j = np.array(sorted(tr))
    tj = np.array([tr[k] for k in j])
    lsb = (tj[-1] - tj[0]) / (j[-1] - j[0])
    inl = (tj - (tj[0] + (j - j[0]) * lsb)) / lsb
    return np.abs(inl).max()


def timeout_margin(t_cmp_s, f_mhz):
    """Counts between CKT of the latest crossing and the time-out (DR1):
    (FCW/2 - 4) - t_cmp/Tc - 2, with t_cmp from the CKC edge that made CKR to cmp (two CKC
    stages retime cmp; at most one count below the slack that the edges give)."""
    if np.any(np.isnan(t_cmp_s)):
        raise BenchError("a cycle had no crossing before the next CKR")
    tc = 1e-6 / f_mhz
    return (fcw_of(f_mhz) // 2 - 4) - np.max(t_cmp_s) / tc - 2


class Sweeps:
    """Transients of this bench, one a sweep, kept by (trim code, cycles)."""

    def __init__(self, f_mhz):
        self.f_mhz = f_mhz
        self.run_dir, self.header, self.netlist = spice.setup("tdc", ["bias", "counter", "residue", "ta"])
        self.vdd = float(spice.corner()["vdd"])
        self.done = {}

    def sweep(self, n, n_cycles):
        """Decoded cycles and G_est of a sweep of n_cycles at trim n (simulated once)."""
        key = (n, n_cycles)
        if key not in self.done:
            name = f"tdc_trim{n:02d}_{n_cycles}"
            deck = self.run_dir / f"{name}.sp"
            deck.write_text(deck_text(n, n_cycles, self.f_mhz, self.header, self.netlist,
                                      f"{name}.raw"))
            t0 = time.time()
            spice.run(deck, self.run_dir)
            wave = spice.read_raw(self.run_dir / f"{name}.raw")
            rows = decode_cycles(wave, n_cycles, self.f_mhz, self.vdd)
            g = gain_estimate(rows[:, 1], rows[:, 2])
            print(f"trim {n}, {n_cycles} cycles: G_est {g:.3f}, codes "
                  f"{rows[:, 1].astype(int).tolist()}, ovf {int(rows[:, 2].sum())}, "
                  f"{time.time() - t0:.0f} s", file=sys.stderr)
            self.done[key] = (rows, g)
        return self.done[key]


def gain_line(points):
    """G(n) = G_a + (G_b - G_a)(n - n_a)/(n_b - n_a) through two trim steps; with one point,
    G(n) = G_a (24 + n)/(24 + n_a), since G is proportional to I_A = (24 + n) units."""
    (na, ga), (nb, gb) = points[0], points[-1]
    if na == nb:
        return lambda n: ga * (UNITS_FIXED + n) / (UNITS_FIXED + na)
    return lambda n: ga + (gb - ga) * (n - na) / (nb - na)


def highest_under(line, limit):
    """The highest trim 0..16 whose predicted gain is <= limit (0 when none is)."""
    ok = [n for n in range(17) if line(n) <= limit]
    return max(ok) if ok else 0


def find_trim(sw, max_runs=5):
    """Logic's rule (DR2): the highest trim, stepping down from 16, with G_est <= 8 + half a step.
    Trim 16 by a short sweep; then the 32-point sweep at the step that the gain line predicts;
    the line through the measured steps says whether the step above would also pass (if it
    might, that step is run too). At most max_runs transients. Returns (n, evidence)."""
    limit = G_TARGET + G_STEP / 2
    rows16, g16 = sw.sweep(16, N_SHORT)
    if not 4 < g16 < 16:
        raise BenchError(f"G_est {g16:.2f} at trim 16: no gain to trim")
    points = [(16, g16)]
    if g16 <= limit:
        return 16, points
    # first guess from the slope of the transitions (end bins that stick at a floor or at ovf
    # inflate G_est but not the slope); the rule itself is judged on G_est
    g_slope = codes_per_period(rows16[:, 0], rows16[:, 1])
    n = highest_under(gain_line([(16, min(g16, g_slope))]), limit)
    for _ in range(max_runs - 1):
        _, g = sw.sweep(n, N_SWEEP)
        points = sorted(set(points + [(n, g)]))
        line = gain_line([p for p in points if p[0] == 16] + [(n, g)])
        if g > limit:
            if n == 0:
                return 0, points
            n -= 1                      # the logic's own step down
            continue
        above = [p for p in points if p[0] == n + 1]
        if n == 15 or (above and above[0][1] > limit) or (not above and line(n + 1) > limit + G_STEP / 2):
            return n, points
        n += 1
    raise BenchError(f"trim not settled in {max_runs} runs: {points}")


def main():
    t_start = time.time()
    f_mhz = fcnt_mhz()
    sw = Sweeps(f_mhz)
    n, points = find_trim(sw)
    print(f"trim steps (code, G_est): {points}", file=sys.stderr)
    rows, g = sw.sweep(n, N_SWEEP)
    r, f, ovf, t_cmp = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    if r.min() < -0.5 or r.max() > 1.5 or np.ptp(r) < 0.8:
        raise BenchError(f"residues span {r.min():.3f}..{r.max():.3f} Tc, not one period")
    slope = codes_per_period(r, f)
    spice.figure("fullscale_err_lsb", abs(slope - G_TARGET))
    spice.figure("inl_lsb", inl_peak(r, f))
    spice.figure("trim_code", n)
    spice.figure("gain_est", g)
    spice.figure("timeout_margin_counts", timeout_margin(t_cmp, f_mhz))
    spice.figure("f0", f.min())
    spice.figure("fcnt_mhz", f_mhz)
    spice.figure("tdc_runs", len(sw.done))
    spice.figure("run_s", time.time() - t_start)
    if ovf.any():
        print(f"ovf read in {int(ovf.sum())} of {len(ovf)} cycles at the chosen trim", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimError) as exc:
        print(f"tdc bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
