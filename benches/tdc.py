"""tdc bench: the TDC of the architecture ("One reference cycle of the TDC"; design review DR1,
DR2, DR8, R3, R4, R10, R11, R12, R16) on transistors: bias, counter, residue and ta (the
residue's ped pulse into the ta's pedestal cancellation), trimmed where the logic's own rule
stops, its code edges located from each cycle's crossing time.

Set-up. CKC: a 1.2 V sine at fcnt_mhz (env SIGNOFF_FCNT_MHZ: 1600, 1650 or 2000; 2000 outside
signoff) squared by two kit inverters (the c2c block's kind of edge and drive; a sine source
sets no breakpoints, so the solver's steps follow the circuit's own edges). REF: a pulse with
100 ps edges through two kit inverters (outside signoff, with SKAQPLL_REF_SLOW=1, an off-chip
reference instead: 300 ps edges through 50 ohm into a pad's 0.4 pF, design review R17). The
counter is instanced by the top's own line (read from blocks/skaqpll.sp, not rewritten), its
nets driven where the top's ports would be: FCW = 2 fcnt_mhz / 100 on the FCW pins, RSTN high,
vss ground. ib_ta from the bias block (its other two outputs into diodes like their
consumers'), trim pins static. Next stages: ckr into a kit flop's clock pin and 10 fF (the
logic), cnt_r, cnt_t, ovf and ckt 3 fF each.

Decks. A lead-in deck starts from the operating point (C_A and C_B held at vdd there by .ic, as
the precharge leaves them; the counter's timer runs free there) with one REF edge whose CKR
loads the timer; it ends on a whole CKC period after the timer has released the precharge and
writes every node's voltage. Each residue then has a deck of its own that starts from those
voltages (held by .ic while its operating point is taken), places one REF edge r Tc before a CKC
edge (10 ns or more after the lead-in's, as the reference's period), and stops once CKT has
risen; the decks run three side by side. Each gives the residue r (REF to the CKC edge E0 that
made CKR, in Tc, port to port, read from the waveform), the crossing time t (cmp's rise after
E0), CKR's delay after E0, and the fine code f = bin(cnt_t) - bin(cnt_r) mod 64 from the
counter's sample latches (frozen by CKR and by CKT; its output registers copy them at the
release); ovf when no crossing came before CKT (the time-out forced it).

The quantizer. CMP is retimed on CKC, so a crossing at t reads f = floor(t/Tc - beta): the codes
step at t = (beta + j) Tc. Each cycle without ovf bounds beta: f_k <= t_k/Tc - beta < f_k + 1;
together they give beta in (max(t_k/Tc - f_k) - 1, min(t_k/Tc - f_k)], and the midpoint is
taken. An empty interval is a code that disagrees with its crossing: the run fails.

The crossing curve. Within one counter period the residues lie in [s, s + 1), s the seam (the
least residue the retimer takes). The measured crossings, sorted by residue, joined by straight
lines and carried past the end points on the end segments' slopes, give t(r) over the period;
the code edge j is where t(r) = (beta + j) Tc, read on the running maximum of t (on a floor,
where the smallest residues cross at the comparator's start, t may wiggle by up to 0.02 Tc and
holds no edge). From the edges: codes per period = (t(s + 1) - t(s)) / Tc (the full scale, 8 at
G = 8; fullscale_err_lsb = |that - 8|). A crossing that falls by more than 0.02 Tc as r grows is
a code that falls, and the run fails. Through the seam: the codes read on the two residues
nearest it (the top one and the bottom one) must not differ by more than 8 (theta = 8 cnt_r - f
falls at the seam otherwise); more than 8 code edges in a period fails the same way.

INL (R21). The code the logic reads, theta = 8 cnt_r - f, steps eight times in a counter period:
at the n edges inside the period and 8 - n times at the seam, where the period's top code gives
way to the next period's bottom code (once with n = 7; not at all with n = 8, where the top code
and the next bottom code are one code of theta; two or more times where codes are skipped). Each
edge of theta at the seam lies at the residue s. INL is taken over these eight edges against the
endpoint line over one counter period: the line through the period's first edge (the seam's,
where it holds one) and the same edge a period later, 1 Tc and eight codes on, so its LSB is
Tc/8; the peak |INL| in that LSB. So the bottom and top codes' widths count, a floor at the
bottom included, and a full-scale error of e codes enters it as up to about e LSB. The seam is known to half the seam gap; stderr gives the INL with the seam at
either end of its interval.

Residues: trim 16: four, at 0.3, 0.45, 0.6 and 0.75 Tc (above the floor where the smallest
residues cross at the comparator's start, below the top residues that may read ovf at full
trim), giving the crossing gain G16 = dt/d(r Tc) (least squares) and the trim n_x that G16
predicts: G(n) = G16 (24 + n)/40 (I_A is 24 + n units), the highest n with G(n) <= 8 + 1/8. Trim
n_x: eight, five at the seam (-0.09, -0.045, 0, 0.045, 0.09 Tc from the CKC edge at the ports,
so wherever within 0.09 Tc of the ports' edge the retimer decides, the residues nearest the seam
lie within 0.05 Tc of it on both sides, with 0.005 Tc for the residues' placement; the top
code's residue, just under the seam, is one of them) and three inside (0.25, 0.5, 0.75 Tc).

The logic's rule (R12). The trim walk of the logic (model.controller): 32 counted cycles a step,
the reference ramping half an LSB (Tc/16) a cycle, the histogram of codes (ovf a bin beyond the
top) into model.controller.gain_estimate, stepping down from trim 16 until it fits (or G_est < 8
at 16, or trim 0). The bench replays it on its own crossing curves: trim n_x as measured; a trim
m between n_x and 16 on t_m(r) = t_nx(r) + (m - n_x)/(16 - n_x) (t16(r) - t_nx(r)), where t16(r)
= u + v t_nx(r) is fitted at the four trim-16 residues (G is proportional to I_A, so the curve
moves linearly with the trim). ovf where t/Tc + N_RETIME > FCW/2 - 4 (the time-out). The walk is
replayed from eight start phases, Tc/128 apart (its 16 phases a period read G_est to about half
a code, so the stop moves with the phase: rule_stop_min and rule_stop_max). The most common stop
(of a tie, the simulated trim if it is one, else the lower) is the trim the logic leaves; if it
is not n_x, that trim is simulated (eight residues, once) and the rule replayed again on it. The
rows are judged at that trim. trim_rule_ok = 1 when it lies within one trim step of the trim
that the crossing gain at the judged trim predicts.

Time-out margin (R10): counts from the top code's CKT to the time-out, (FCW/2 - 4) - t_top/Tc -
N_RETIME, t_top = t(s + 1), the crossing at the top of the residue range: timeout_margin_counts
at the judged trim (the row), timeout_margin_trim16_counts at trim 16 (on the trim-16 line; a
figure only: the architecture lets top codes read ovf there).

Prints (name = number): fullscale_err_lsb, inl_lsb, timeout_margin_counts, trim_rule_ok,
trim_code, trim_crossing_code (the trim n_x), rule_stop_min, rule_stop_max, gain16_crossing,
gain_crossing (at the judged trim), gain_est (the rule's G_est at the judged trim, first phase),
timeout_margin_trim16_counts, codes_per_period, seam_gap_tc, beta_width_counts (the width of the
quantizer's interval, in counts), ckr_delay_ps (E0 to CKR, mean), f0, fcnt_mhz, tdc_decks,
sim_ref_cycles (simulated time of all decks over 10 ns), run_s. Diagnostics go to stderr. Exits
non-zero on any failed step: a deck that does not simulate, a lead-in deck whose timer does not
release the precharge before its end, a deck without one CKR and a CKT after it, a bit of a
code between levels, a code that disagrees with its crossing, a crossing or code that falls,
residues that leave the seam more than 0.05 Tc away on either side, no gain at trim 16
(crossing gain outside 4..16), ovf in a cycle of the judged trim.

"""
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import spice  # noqa: E402
from model import controller  # noqa: E402

T16_RESIDUES_TC = (0.3, 0.45, 0.6, 0.75)
SEAM_RESIDUES_TC = (-0.09, -0.045, 0.0, 0.045, 0.09)
MID_RESIDUES_TC = (0.25, 0.5, 0.75)
SIDE_BY_SIDE = 3                 # ngspice processes at once
G_TARGET = 8.0
CODES_PER_COUNT = 8              # theta = 8 cnt_r - f: eight codes a counter period
G_STEP = 0.25                    # gain per trim unit (architecture: trim range 6..10 in 16 units)
RULE_LIMIT = G_TARGET + G_STEP / 2
UNITS_FIXED = 24                 # I_A = (24 + n) units (ta block)
N_TRIM = 16
N_RETIME = 1.5                   # CKT: the rising CKC edge after the falling edge that takes CMP (t_retime 1.5 Tc)
T_REF0_NS = 10.0
T_LEAD_S = 0.2e-9                # the lead-in REF edge (lead-in deck)
T_FIRST_MIN_S = 0.3e-9           # a measured deck's first REF edge at least this far in
SEAM_GAP_TC = 0.05               # residues within 0.05 Tc of the seam on both sides (R4)
FLAT_TC = 0.02                   # a floor's crossings may wiggle by 0.02 Tc (0.02 count)
RULE_CYCLES = 32                 # counted cycles of a trim step (model.controller: cyc 2..33)
RULE_RAMP_TC = 1 / 16            # half an LSB a cycle
RULE_PHASES = 8
RULE_TRIMS = 3                   # trims simulated while the rule's replay moves (fast, 1650 MHz: 11, 8, 9)
REF_EDGE_S = 100e-12
SLOW_EDGE_S = 300e-12            # SKAQPLL_REF_SLOW=1: an off-chip reference through a pad (R17)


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


def timeout_count(f_mhz):
    """The time-out, FCW/2 - 4 counts after CKR (floor(FCW/2) at odd FCW, as the counter's timer)."""
    return fcw_of(f_mhz) // 2 - 4


def lead_end_s(f_mhz):
    """End of the lead-in deck: the last whole CKC period (so the sine's phase carries on) before
    T_LEAD_S + 9.9 ns, after the lead-in's precharge is released ((FCW/2 - 3) counts after its
    CKR) and before the next REF could come."""
    tc = 1e-6 / f_mhz
    return np.floor((T_LEAD_S + T_REF0_NS * 1e-9 - 0.1e-9) / tc) * tc


def ref_edge_s(residue, f_mhz):
    """Rising-edge time of a measured deck's REF source, from the lead-in deck's start: r Tc
    before a CKC source edge (the sine rises through mid-level at Tc/4 + i Tc), at least 10 ns
    after the lead-in edge (a period never shorter than the reference's, so the precharge has
    its time) and T_FIRST_MIN_S after the lead-in deck's end. CKC's source and REF's pass
    through two kit inverters each, so the residue at the ports is about r."""
    tc = 1e-6 / f_mhz
    earliest = max(T_LEAD_S + T_REF0_NS * 1e-9, lead_end_s(f_mhz) + T_FIRST_MIN_S)
    i = int(np.ceil((earliest - tc / 4 + residue * tc) / tc - 1e-9))
    return tc / 4 + i * tc - residue * tc


def stop_s(edge, f_mhz):
    """Longest a measured deck runs (from the lead-in deck's start): past the time-out, which
    forces CKT (FCW/2 - 4) counts after CKR, CKR up to a count and D after REF: (FCW/2 - 2) Tc
    + 1 ns after the REF edge. A deck stops earlier, once CKT has risen (stop when)."""
    return edge + (fcw_of(f_mhz) // 2 - 2) * 1e-6 / f_mhz + 1.0e-9


def slow_ref():
    """True when SKAQPLL_REF_SLOW=1 (outside signoff): REF from a source with SLOW_EDGE_S edges
    through 50 ohm and a pad's 0.4 pF, not through two kit inverters."""
    return os.environ.get("SKAQPLL_REF_SLOW", "0") == "1"


def ref_pwl(edges, vdd, t_shift=0.0, edge_s=REF_EDGE_S):
    """PWL of REF's source, its time moved back by t_shift: each rising edge edge_s wide (0 to
    100 %), high for 5 ns."""
    pts = [(0.0, 0.0)]
    for t in np.asarray(edges) - t_shift:
        pts += [(t - edge_s / 2, 0.0), (t + edge_s / 2, vdd),
                (t + 5e-9 - edge_s / 2, vdd), (t + 5e-9 + edge_s / 2, 0.0)]
    if pts[1][0] <= 0:
        raise BenchError("a REF edge before the deck's start")
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


TOP = ROOT / "blocks" / "skaqpll.sp"


def top_lines(top_text):
    """The top cell's element lines (inside .subckt skaqpll), continuation lines joined,
    comments left out."""
    body, inside = [], False
    for ln in top_text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt skaqpll "):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("+") and body:
            body[-1] += " " + ln.strip()[1:].strip()
        elif inside and low and not low.startswith("*"):
            body.append(ln.strip())
    return body


def top_counter_line(top=TOP):
    """The top cell's counter instance (`Xcnt ...`), as the top wires it, continuation lines
    joined; BenchError unless the top holds exactly one."""
    found = [ln for ln in top_lines(Path(top).read_text()) if ln.split()[0].lower() == "xcnt"]
    if len(found) != 1 or found[0].split()[-1].lower() != "counter":
        raise BenchError(f"{top}: {len(found)} counter instances 'Xcnt ... counter', 1 expected")
    return found[0]


def deck_text(trim_n, residue, f_mhz, header, netlist, raw_name, start_ic=""):
    """One transient deck at trim n: stimulus, the four cells, their next stages. With no
    residue (None) it is the lead-in deck: the operating point (C_A and C_B held at vdd there by
    .ic, as the precharge leaves them), one REF edge at T_LEAD_S whose CKR loads the counter's
    timer, until lead_end_s, where it writes every node's voltage (wrnodev). With a residue it
    starts where the lead-in deck ended (start_ic: its node voltages, held by .ic while the
    operating point is taken), places one REF edge, and stops once CKT has risen (seen through
    a 300 ps RC on the observation side, by when the sample latches are frozen) or at stop_s."""
    c = spice.corner()
    vdd, vcc = float(c["vdd"]), float(c["vcc"])
    if residue is None:
        t_shift, edges, stop = 0.0, [T_LEAD_S], lead_end_s(f_mhz)
    else:
        if not start_ic:
            raise BenchError("a measured deck needs the lead-in deck's node voltages")
        edge = ref_edge_s(residue, f_mhz)
        t_shift, edges, stop = lead_end_s(f_mhz), [edge], stop_s(edge, f_mhz) - lead_end_s(f_mhz)
    fcw = fcw_of(f_mhz)
    bits = [(fcw >> i) & 1 for i in range(6)]
    trims = ["trh" if i < trim_n else "trl" for i in range(N_TRIM)]
    lines = [
        f"* tdc bench: bias, counter, residue, ta; fcnt {f_mhz:g} MHz, FCW {fcw}, trim {trim_n}, "
        + ("lead-in" if residue is None else f"residue {residue:g} Tc"),
        f".include {header}",
        f".include {spice.STDCELL}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        f"vcc vcc 0 {vcc}",
        "* CKC: a sine squared by two kit inverters (the lead-in deck ends on a whole period)",
        f"vck ck0 0 sin({vdd / 2:g} {vdd / 2:g} {f_mhz * 1e6:.6e} 0 0 -90)",
        "xck1 ck1 ck0 vdrv 0 sg13g2_inv_1",
        "xck2 ckc ck1 vdrv 0 sg13g2_inv_2",
    ]
    if slow_ref():
        # the source's edge 50 ps later, about the inverter pair's delay, so the port's edge
        # lands near the aimed residue (the residue itself is read from the port)
        lines += ["* REF: one rising edge of 300 ps through 50 ohm into a pad's 0.4 pF",
                  f"vrf rf0 0 pwl({ref_pwl(np.asarray(edges) + 50e-12, vdd, t_shift, SLOW_EDGE_S)})",
                  "rrf rf0 ref 50", "crf ref 0 0.4p"]
    else:
        lines += ["* REF: one rising edge, 100 ps, through two kit inverters",
                  f"vrf rf0 0 pwl({ref_pwl(edges, vdd, t_shift)})",
                  "xrf1 rf1 rf0 vdrv 0 sg13g2_inv_1",
                  "xrf2 ref rf1 vdrv 0 sg13g2_inv_1"]
    lines += [
        "* FCW pins, RSTN and trim pins: static levels; the top's vss is ground",
        *(f"vfcw{i} fcw{i} 0 {vdd if b else 0}" for i, b in enumerate(bits)),
        f"vrstn rstn 0 {vdd}", "vvss vss 0 0",
        f"vth trh 0 {vdd}", "vtl trl 0 0",
        "* the cells",
        "xbias vdd ib_dac ib_div ib_ta vcc vdd 0 bias",
        "xldac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "xldiv ib_div ib_div 0 0 sg13_hv_nmos w=10u l=1u ng=2",
        "* the counter as the top wires it",
        top_counter_line(),
        "xres ref ckr tin ped vdd 0 residue",
        "xta tin ped ckr pre " + " ".join(trims) + " ib_ta cmp vdd 0 ta",
        "* next stages: the logic's clock pin and input wires",
        "xlck lckq ckr vdrv vdrv vdrv 0 sg13g2_dfrbpq_1",
        "xwck ckr 0 cparasitic c=10f",
    ]
    for n in ["r0", "r1", "r2", "r3", "r4", "r5", "t0", "t1", "t2", "t3", "t4", "t5", "ovf", "ckt"]:
        lines.append(f"xw{n} {n} 0 cparasitic c=3f")
    save = "v(ckc) v(ref) v(ckr) v(cmp) v(ckt) v(pre)"
    ctl = [".control", "set num_threads=1", "option method=trap"]
    if residue is None:
        # the operating point: the counter's dynamic nodes have no path at DC; gmin stepping
        # failed on them (44 s of it at tt) before source stepping converged, and in one
        # mismatch sample at tt source stepping failed too. 1 Gohm from every node (rshunt;
        # 5 us on a 5 fF node against the deck's 10 ns) gives them a path, and the operating
        # point is taken by source stepping at once; where that fails, the lead-in runs again
        # with the default stepping (gmin first)
        lines.append(f".ic v(xta.va)={vdd} v(xta.vb)={vdd}")
        ctl += ["option rshunt=1e9 gminsteps=0", f"tran 20p {stop:.6e}", f"write {raw_name} {save}",
                f"wrnodev {Path(raw_name).stem}.ic"]
    else:
        lines += ["* observation: CKT through 10 kohm into 30 fF (the stop condition)",
                  "rckd ckt cktd 10k", "cckd cktd 0 30f", start_ic]
        save += " " + " ".join(f"v(xcnt.sr{i}) v(xcnt.st{i})" for i in range(6))
        ctl += [f"stop when v(cktd) > {vdd / 2:g}", f"tran 20p {stop:.6e}",
                f"write {raw_name} {save}"]
    lines += ctl + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_ic_from(text, trim_nets=("xta.st", "xta.sr")):
    """.ic lines of the lead-in deck's last node voltages (wrnodev's file), less the nodes that
    the trim sets (the trim units' source switches: a deck at another trim solves them itself);
    BenchError when the file holds too few."""
    out = [ln for ln in text.splitlines() if ln.startswith(".ic v(")
           and not any(ln.startswith(f".ic v({p}") for p in trim_nets)]
    if len(out) < 100:
        raise BenchError(f"the lead-in deck wrote {len(out)} node voltages")
    return "\n".join(out)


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


CKR_MIN_DELAY_S = 0.15e-9   # E0 to CKR is never shorter on the counter (0.26..0.50 ns seen)


def decode_cycle(wave, f_mhz, vdd, ckr_min_delay_s=CKR_MIN_DELAY_S):
    """One measured deck's cycle: (residue r in Tc, fine code f, ovf, crossing time t_cmp after E0
    in s (NaN without one), CKR's delay after E0 in s). E0 is the last CKC edge at least
    ckr_min_delay_s before CKR (at slow and 2000 MHz CKR comes about a period after its edge, and
    near the seam after the next edge too; the last edge before CKR took that edge), r the
    time from REF to E0. f = bin(cnt_t) - bin(cnt_r) mod 64 from the sample latches (the output
    registers copy them), cnt_r's 1 ns after CKR (frozen from CKR's rise until its fall), cnt_t's
    at the deck's end, which comes after CKT has risen (frozen by CKT). ovf = 1 when no crossing came before CKT (the time-out
    forced it)."""
    t = wave["time"]
    tc = 1e-6 / f_mhz
    half = vdd / 2
    ckr = crossings(t, wave["v(ckr)"], half)
    ckc = crossings(t, wave["v(ckc)"], half)
    ref = crossings(t, wave["v(ref)"], half)
    cmp_r = crossings(t, wave["v(cmp)"], half)
    ckt = crossings(t, wave["v(ckt)"], half)
    if len(ckr) != 1 or len(ref) != 1:
        raise BenchError(f"{len(ckr)} CKR edges and {len(ref)} REF edges in a deck of one cycle")
    t_ckr = ckr[0]
    edge = ckc[ckc < t_ckr - ckr_min_delay_s]
    if not len(edge) or not ref[0] < t_ckr < ref[0] + 3 * tc:
        raise BenchError("no CKC edge, or no REF edge within three periods, before CKR")
    t_edge = edge[-1]
    ckt = ckt[ckt > t_ckr]
    if not len(ckt) or t[-1] < ckt[0] + 0.15e-9:
        raise BenchError("CKT did not rise after CKR before the deck's end")
    at_r = t_ckr + 1e-9
    if at_r > t[-1] or np.interp(at_r, t, wave["v(ckr)"]) < half:
        raise BenchError("CKR fell within 1 ns of its rise, or the deck ended there")
    g_r = sample_word(t, wave, [f"v(xcnt.sr{i})" for i in range(6)], at_r, vdd) ^ 63
    g_t = sample_word(t, wave, [f"v(xcnt.st{i})" for i in range(6)], t[-1], vdd) ^ 63
    f = (gray_to_bin(g_t) - gray_to_bin(g_r)) % 64
    c = cmp_r[(cmp_r > t_ckr) & (cmp_r < ckt[0])]
    ovf = 0 if len(c) else 1
    t_cmp = c[0] - t_edge if len(c) else np.nan
    return ((t_edge - ref[0]) / tc, f, ovf, t_cmp, t_ckr - t_edge)


def crossing_gain(r, t_cmp_s, ovf, f_mhz):
    """TA gain from the crossing times: G = d t_cmp / d(r Tc), the least-squares slope over the
    cycles without ovf; needs three crossings over at least 0.3 Tc."""
    r = np.asarray(r, dtype=float)
    t = np.asarray(t_cmp_s, dtype=float)
    o = np.asarray(ovf, dtype=float)
    if not (r.shape == t.shape == o.shape) or not np.all(np.isfinite(r)):
        raise BenchError("residues, crossing times and ovf flags do not match")
    keep = o == 0
    if np.any(np.isnan(t[keep])):
        raise BenchError("a cycle without ovf had no crossing")
    if keep.sum() < 3 or np.ptp(r[keep]) < 0.3:
        raise BenchError(f"{int(keep.sum())} crossings without ovf over "
                         f"{np.ptp(r[keep]) if keep.any() else 0:.2f} Tc")
    return np.polyfit(r[keep] * 1e-6 / f_mhz, t[keep], 1)[0]


def predicted_gain(g, n, n_from=N_TRIM):
    """G(n) = G(n_from) (24 + n) / (24 + n_from): the gain is proportional to I_A's units."""
    return g * (UNITS_FIXED + n) / (UNITS_FIXED + n_from)


def predict_trim(g, n_from=N_TRIM, limit=RULE_LIMIT):
    """The trim whose predicted gain first fits stepping down from 16: the highest n with
    G(n) <= limit; 0 when none does (the logic's cal_fail keeps the nearest)."""
    if not np.isfinite(g) or g <= 0:
        raise BenchError(f"gain {g} predicts no trim")
    ok = [n for n in range(N_TRIM + 1) if predicted_gain(g, n, n_from) <= limit]
    return max(ok) if ok else 0


def quantizer_beta(t_cmp_s, codes, ovf, f_mhz):
    """(beta, width): the codes read f = floor(t/Tc - beta); each cycle without ovf bounds beta to
    (t/Tc - f - 1, t/Tc - f], their intersection is (max(x) - 1, min(x)] with x = t/Tc - f;
    beta its midpoint, width its length in counts. BenchError when it is empty (a code that
    disagrees with its crossing) or no cycle is usable."""
    t = np.asarray(t_cmp_s, dtype=float)
    f = np.asarray(codes, dtype=float)
    o = np.asarray(ovf, dtype=float)
    if not (t.shape == f.shape == o.shape):
        raise BenchError("crossing times, codes and ovf flags do not match")
    keep = o == 0
    if not keep.any() or np.any(np.isnan(t[keep])) or np.any(f[keep] != np.round(f[keep])):
        raise BenchError("no cycle with a crossing and a whole code")
    x = t[keep] * f_mhz * 1e6 - f[keep]
    width = 1 - np.ptp(x)
    if width <= 0:
        i, j = int(np.argmin(x)), int(np.argmax(x))
        raise BenchError(f"codes disagree with their crossings: x = t/Tc - f spans "
                         f"{x[i]:.3f}..{x[j]:.3f} counts, over one count")
    return (x.max() - 1 + x.min()) / 2, width


def seam_tc(r):
    """(seam, gap): the residues lie in [s, s + 1) with s in (max(r) - 1, min(r)]; s is taken at
    the midpoint and gap = 1 - (max(r) - min(r)) bounds the distance from the seam to the
    nearest residue on either side."""
    r = np.asarray(r, dtype=float)
    if len(r) < 2 or not np.all(np.isfinite(r)):
        raise BenchError("no residues")
    gap = 1 - np.ptp(r)
    if gap <= 0:
        raise BenchError(f"residues span {np.ptp(r):.3f} Tc, more than one counter period")
    return (r.max() - 1 + r.min()) / 2, gap


class Curve:
    """Crossing time against residue over one counter period [s, s + 1): the measured points
    sorted by residue, joined by straight lines, carried past the end points on the end
    segments' slopes. A floor (crossings at the comparator's start, flat within FLAT_TC of a
    period) may wiggle; a crossing that falls by more than that as the residue grows is a code
    that falls: BenchError. Residues are found on the running maximum of the crossings."""

    def __init__(self, r, t_s, seam, tc_s=None):
        order = np.argsort(r)
        self.r = np.asarray(r, dtype=float)[order]
        self.t = np.asarray(t_s, dtype=float)[order]
        self.seam = seam
        if len(self.r) < 3 or np.any(~np.isfinite(self.t)):
            raise BenchError("a crossing curve needs three crossings")
        if np.any(np.diff(self.r) <= 0):
            raise BenchError("two crossings at one residue")
        flat = FLAT_TC * (tc_s if tc_s is not None else np.ptp(self.t) / 8)
        d = np.diff(self.t)
        if np.any(d < -flat):
            i = int(np.argmax(d < -flat))
            raise BenchError(f"the crossing falls from {self.t[i] * 1e9:.3f} ns at residue "
                             f"{self.r[i]:.3f} Tc to {self.t[i + 1] * 1e9:.3f} ns at "
                             f"{self.r[i + 1]:.3f} Tc: a code that falls")

    def at(self, r):
        """t(r), linear between points and on the end slopes beyond them."""
        r = np.asarray(r, dtype=float)
        lo = self.t[0] + (r - self.r[0]) * (self.t[1] - self.t[0]) / (self.r[1] - self.r[0])
        hi = self.t[-1] + (r - self.r[-1]) * (self.t[-1] - self.t[-2]) / (self.r[-1] - self.r[-2])
        mid = np.interp(r, self.r, self.t)
        return np.where(r < self.r[0], lo, np.where(r > self.r[-1], hi, mid))

    def residue_at(self, t):
        """The residue whose crossing reaches t: the inverse of at on the running maximum of the
        crossings, a flat run (a floor's wiggle) ending at its last point."""
        lo = min(self.t[0], float(self.at(self.seam - 1)))
        hi = max(self.t[-1], float(self.at(self.seam + 2)))
        tt = np.maximum.accumulate(np.concatenate(([lo], self.t, [hi])))
        rr = np.concatenate(([self.seam - 1], self.r, [self.seam + 2]))
        keep = np.append(np.diff(tt) > 0, True)       # the last point of each flat run
        return np.interp(t, tt[keep], rr[keep])

    def scaled(self, u, v, w):
        """The curve t + w ((u + v t) - t) at the same residues: w = 0 this curve, w = 1 the
        curve u + v t."""
        c = Curve.__new__(Curve)
        c.r, c.seam = self.r, self.seam
        c.t = self.t + w * (u + (v - 1) * self.t)
        return c


def code_edges(curve, beta, f_mhz):
    """{j: residue} of every code edge inside the period: t(r) = (beta + j) Tc for
    t(s) < (beta + j) Tc < t(s + 1)."""
    tc = 1e-6 / f_mhz
    t_lo, t_hi = curve.at(curve.seam), curve.at(curve.seam + 1)
    j = np.arange(int(np.floor(t_lo / tc - beta)) + 1, int(np.ceil(t_hi / tc - beta)))
    j = j[((beta + j) * tc > t_lo) & ((beta + j) * tc < t_hi)]
    return {int(k): float(curve.residue_at((beta + k) * tc)) for k in j}


def codes_per_period(curve, f_mhz):
    """Full scale in codes: (t(s + 1) - t(s)) / Tc."""
    return float((curve.at(curve.seam + 1) - curve.at(curve.seam)) * f_mhz * 1e6)


def inl_peak(edges, seam):
    """Peak |INL| in LSB of theta = 8 cnt_r - f over one counter period [s, s + 1): the n code
    edges inside it ({j: residue}, as code_edges gives them) and 8 - n edges of theta at the seam
    s (the top code j_max gives way to the next period's bottom code, which reads as code
    j_max + 8 - n on the same scale), against the line through the period's first edge and the
    same edge a period (1 Tc, eight codes) later; LSB = Tc/8."""
    n = len(edges)
    if not 0 < n <= CODES_PER_COUNT:
        raise BenchError(f"{n} code edges inside one counter period: theta "
                         + ("falls at the seam" if n else "has no edge inside the period"))
    j = np.array(sorted(edges))
    if np.any(np.diff(j) != 1):
        raise BenchError(f"code edges {list(j)} skip a code inside the period")
    k = np.arange(j[-1] - CODES_PER_COUNT + 1, j[-1] + 1)
    r = np.array([edges.get(int(i), seam) for i in k])
    return float(np.abs((r - r[0]) * CODES_PER_COUNT - (k - k[0])).max())


def with_seam(curve, seam):
    """The same crossing curve with its seam moved to seam."""
    c = curve.scaled(0.0, 1.0, 0.0)
    c.seam = seam
    return c


def timeout_margin(t_top_s, f_mhz):
    """Counts from the top code's CKT to the time-out: (FCW/2 - 4) - t_top/Tc - N_RETIME."""
    if not np.isfinite(t_top_s):
        raise BenchError("no top crossing")
    return timeout_count(f_mhz) - t_top_s * f_mhz * 1e6 - N_RETIME


def rule_codes(curve, beta, f_mhz, r_start):
    """The codes of the logic's trim walk on this curve: 32 residues r_start + k Tc/16 folded
    into [s, s + 1), f = floor(t/Tc - beta), ovf where t/Tc + N_RETIME > the time-out.
    Returns (16-bin histogram, ovf count)."""
    tc = 1e-6 / f_mhz
    r = curve.seam + np.mod(r_start + RULE_RAMP_TC * np.arange(RULE_CYCLES) - curve.seam, 1.0)
    t = curve.at(r)
    ovf = t / tc + N_RETIME > timeout_count(f_mhz)
    f = np.floor(t / tc - beta).astype(int)
    hist = [0] * 16
    h_ovf = int(ovf.sum())
    for code in f[~ovf]:
        if not 0 <= code < 16:
            h_ovf += 1
        else:
            hist[code] += 1
    return hist, h_ovf


def rule_stop(curve_of_trim, beta, f_mhz, r_start):
    """Where the logic's trim rule stops (model.controller.gain_estimate on each step's
    histogram, from trim 16 down): (trim, G_est's fit flags of that step)."""
    for m in range(N_TRIM, -1, -1):
        hist, h_ovf = rule_codes(curve_of_trim(m), beta, f_mhz, r_start)
        _has, _lo, fits, low = controller.gain_estimate(hist, h_ovf)
        if (m == N_TRIM and low) or fits or m == 0:
            return m
    return 0


def most_common(stops, prefer=None):
    """The most common trim of a list of stops; of a tie, prefer if it is one of them, else
    the lower."""
    vals, counts = np.unique(np.asarray(stops, dtype=int), return_counts=True)
    tied = vals[counts == counts.max()]
    return int(prefer) if prefer in tied else int(tied.min())


def gain_est(hist, h_ovf):
    """G_est = M N / H of the logic's histogram (its gain_estimate compares 8 M N with 65 H)."""
    codes = [i for i in range(16) if hist[i]]
    if not codes:
        raise BenchError("an empty histogram")
    lo, hi = codes[0], codes[-1]
    n_all = sum(hist) + h_ovf
    m, h_top = (hi - lo, h_ovf) if h_ovf else (hi - lo - 1, hist[hi])
    h_int = n_all - hist[lo] - h_top
    return m * n_all / h_int if h_int > 0 else np.inf


class Decks:
    """The bench's transients: the lead-in deck, then one deck a residue, SIDE_BY_SIDE at a
    time, each started where the lead-in deck ended."""

    def __init__(self, f_mhz, run_dir=None, header=None, netlist=None, side_by_side=SIDE_BY_SIDE,
                 ckr_min_delay_s=CKR_MIN_DELAY_S):
        self.f_mhz = f_mhz
        if run_dir is None:
            self.run_dir, self.header, self.netlist = spice.setup("tdc", ["bias", "counter", "residue", "ta"])
        else:
            # another bench's fit: a folder of its run, its own header and netlist
            self.run_dir, self.header, self.netlist = Path(run_dir), header, netlist
            self.run_dir.mkdir(parents=True, exist_ok=True)
            shutil.copy(spice.KIT / "libs.tech" / "ngspice" / ".spiceinit", self.run_dir / ".spiceinit")
        self.side_by_side = side_by_side
        self.ckr_min_delay_s = ckr_min_delay_s
        self.vdd = float(spice.corner()["vdd"])
        self.start_ic = ""
        self.sim_s = 0.0
        self.n = 0

    def lead_in(self, trim_n):
        """The lead-in deck: its REF edge's CKR loads the counter's timer (or, where the operating
        point left CKR high, the timer runs out by itself); the precharge's last release must
        come 0.1 ns before the deck's end, with pre and CKR low there; its last node voltages
        start every later deck."""
        name = "tdc_00_lead"
        deck = self.run_dir / f"{name}.sp"
        text = deck_text(trim_n, None, self.f_mhz, self.header, self.netlist, f"{name}.raw")
        deck.write_text(text)
        t0 = time.time()
        try:
            spice.run(deck, self.run_dir)
        except spice.SimError as exc:
            print(f"{name}: {exc}; again with the default stepping", file=sys.stderr)
            deck.write_text(text.replace("option rshunt=1e9 gminsteps=0\n", "option rshunt=1e9\n"))
            spice.run(deck, self.run_dir)
        wave = spice.read_raw(self.run_dir / f"{name}.raw")
        t, half = wave["time"], self.vdd / 2
        pre_f = crossings(t, wave["v(pre)"], half, rising=False)
        end = lead_end_s(self.f_mhz)
        pre_r = crossings(t, wave["v(pre)"], half)
        if not np.any(pre_f < end - 0.1e-9) or np.any(pre_r > pre_f.max(initial=0.0)) \
                or wave["v(pre)"][-1] > half or wave["v(ckr)"][-1] > half:
            raise BenchError("the lead-in deck's timer did not release the precharge before its end")
        ic = self.run_dir / f"{name}.ic"
        if not ic.exists():
            raise BenchError("the lead-in deck wrote no node voltages")
        self.start_ic = start_ic_from(ic.read_text())
        self.sim_s += end
        print(f"{name}: {time.time() - t0:.0f} s", file=sys.stderr)

    def _one(self, name, trim_n, residue):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(deck_text(trim_n, residue, self.f_mhz, self.header, self.netlist,
                                  f"{name}.raw", self.start_ic))
        t0 = time.time()
        spice.run(deck, self.run_dir)
        wave = spice.read_raw(self.run_dir / f"{name}.raw")
        row = decode_cycle(wave, self.f_mhz, self.vdd, self.ckr_min_delay_s)
        print(f"{name}: residue {row[0]:.3f} Tc, code {row[1]}, ovf {row[2]}, t_cmp "
              f"{row[3] * 1e9:.3f} ns, CKR {row[4] * 1e12:.1f} ps, {wave['time'][-1] * 1e9:.2f} ns "
              f"simulated, {time.time() - t0:.0f} s", file=sys.stderr)
        return row, wave["time"][-1]

    def run(self, trim_n, residues):
        """Rows (r, f, ovf, t_cmp, CKR delay) of the residues at trim n, one deck each."""
        if not self.start_ic:
            self.lead_in(trim_n)
        names = []
        for _ in residues:
            self.n += 1
            names.append(f"tdc_{self.n:02d}_trim{trim_n:02d}")
        with ThreadPoolExecutor(self.side_by_side) as pool:
            out = list(pool.map(lambda a: self._one(a[0], trim_n, a[1]), zip(names, residues)))
        self.sim_s += sum(o[1] for o in out)
        return np.array([o[0] for o in out], dtype=float)


def trim_figures(rows, f_mhz):
    """(curve, beta, width, seam gap) of the rows of one trim, the curve on the cycles without
    ovf (the caller fails the run on ovf at the judged trim, after its figures); the run fails
    here on a code that disagrees with its crossing, a crossing that falls, residues that leave
    the seam."""
    r, f, ovf, t = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    seam, gap = seam_tc(r)
    if gap > SEAM_GAP_TC:
        raise BenchError(f"residues span {r.min():.3f}..{r.max():.3f} Tc: the seam is not "
                         f"walked within {SEAM_GAP_TC} Tc on both sides")
    beta, width = quantizer_beta(t, f, ovf, f_mhz)
    keep = ovf == 0
    return Curve(r[keep], t[keep], seam, 1e-6 / f_mhz), beta, width, gap


def seam_step(rows):
    """Codes read on the residue just under the seam (the top) less the one just over it (the
    bottom), of the cycles without ovf: theta = 8 cnt_r - f does not fall through the seam while
    it is at most 8."""
    keep = rows[:, 2] == 0
    r, f = rows[keep, 0], rows[keep, 1]
    return int(f[np.argmax(r)] - f[np.argmin(r)])


def seam_residues(r, n=3):
    """Residues placed between the seam's bounds (max(r) - 1, min(r)] when the measured ones leave
    it more than SEAM_GAP_TC away: n of them at equal steps (each is taken either by the CKC edge
    after it, its residue just over the seam, or by the one before, just under it); () when the
    residues already bracket it."""
    r = np.asarray(r, dtype=float)
    _seam, gap = seam_tc(r)
    if gap <= SEAM_GAP_TC:
        return ()
    lo, hi = r.max() - 1, r.min()
    return tuple(float(lo + (hi - lo) * k / (n + 1)) for k in range(1, n + 1))


def measure_tdc(f_mhz, trim=None, run_dir=None, header=None, netlist=None,
                side_by_side=SIDE_BY_SIDE):
    """The short method as another bench's fit of the transistor TDC (the phase-domain model's
    code edges, seam and CKR delay; the loop bench's behavioural counter): the same decks, in
    run_dir with that bench's header and netlist (bias, counter, residue and ta in it).

    trim None: trim 16 at T16_RESIDUES_TC and the trim its crossing gain predicts (n_x) at the
    seam and inside, as the bench measures them (the logic's rule is not replayed: the model's
    logic walks the trim on the curves itself); trim n: trim n alone at those residues. Where
    the residues leave the seam more than SEAM_GAP_TC away (REF after a CKC edge still taken by
    it, CKR late), one more batch between its bounds (`seam_residues`). A fit describes the
    TDC as it is: a crossing or code that falls at the seam is part of it, not a failure; a
    deck that does not run or decode, or codes that disagree with their crossings, fail.

    Returns {f_mhz, trim, rows (r Tc, f, ovf, t_cmp s, CKR delay s; one a deck), rows16 (or
    None), beta, beta_width, seam (Tc), seam_gap, f0 (lowest code read), ckr_delay_s (mean over
    the residues at least 0.2 Tc above the seam), decks, sim_s}."""
    decks = Decks(f_mhz, run_dir, header, netlist, side_by_side, CKR_MIN_DELAY_S)
    rows16 = None
    if trim is None:
        rows16 = decks.run(N_TRIM, T16_RESIDUES_TC)
        g16 = crossing_gain(rows16[:, 0], rows16[:, 3], rows16[:, 2], f_mhz)
        if not 4 < g16 < 16:
            raise BenchError(f"crossing gain {g16:.2f} at trim 16: no gain to trim")
        trim = predict_trim(g16)
    rows = decks.run(trim, SEAM_RESIDUES_TC + MID_RESIDUES_TC)
    extra = seam_residues(rows[:, 0])
    if extra:
        rows = np.vstack([rows, decks.run(trim, extra)])
    seam, gap = seam_tc(rows[:, 0])
    beta, width = quantizer_beta(rows[:, 3], rows[:, 1], rows[:, 2], f_mhz)
    keep = rows[:, 2] == 0
    inner = rows[:, 0] >= seam + 0.2
    return {"f_mhz": f_mhz, "trim": int(trim), "rows": rows, "rows16": rows16, "beta": beta,
            "beta_width": width, "seam": seam, "seam_gap": gap,
            "f0": int(rows[keep, 1].min()), "ckr_delay_s": float(np.mean(rows[inner, 4])),
            "decks": decks.n, "sim_s": decks.sim_s}


def main():
    t_start = time.time()
    f_mhz = fcnt_mhz()
    decks = Decks(f_mhz)

    # 1. trim 16: the crossing gain and the trim it predicts
    rows16 = decks.run(N_TRIM, T16_RESIDUES_TC)
    g16 = crossing_gain(rows16[:, 0], rows16[:, 3], rows16[:, 2], f_mhz)
    if not 4 < g16 < 16:
        raise BenchError(f"crossing gain {g16:.2f} at trim 16: no gain to trim")
    n_x = predict_trim(g16)
    keep16 = rows16[:, 2] == 0
    line16 = np.polyfit(rows16[keep16, 0], rows16[keep16, 3], 1)
    print(f"trim 16: crossing gain {g16:.3f}; trim {n_x} predicted (G {predicted_gain(g16, n_x):.3f})",
          file=sys.stderr)

    # 2. the predicted trim at the seam and inside; the logic's rule replayed on it
    residues = SEAM_RESIDUES_TC + MID_RESIDUES_TC
    judged = {}
    n = n_x
    for _attempt in range(RULE_TRIMS):
        rows = decks.run(n, residues)
        top = rows[rows[:, 2] == 0][np.argsort(rows[rows[:, 2] == 0, 0])][-2:]
        if len(top) == 2:
            seam, _ = seam_tc(rows[:, 0])
            t_top = top[1, 3] + (seam + 1 - top[1, 0]) * (top[1, 3] - top[0, 3]) / (top[1, 0] - top[0, 0])
            print(f"trim {n}: time-out margin from the two top residues {timeout_margin(t_top, f_mhz):.3f} "
                  f"counts (before the seam's checks)", file=sys.stderr)
        curve, beta, width, gap = trim_figures(rows, f_mhz)
        judged[n] = (rows, curve, beta, width, gap)
        if n < N_TRIM:
            t16_at = curve.at(rows16[keep16, 0])
            v, u = np.polyfit(t16_at, rows16[keep16, 3], 1)
        else:
            u, v = 0.0, 1.0

        def curve_of_trim(m, curve=curve, n=n, u=u, v=v):
            if m == n or n == N_TRIM:
                return curve
            return curve.scaled(u, v, (m - n) / (N_TRIM - n))
        phases = curve.seam + np.arange(RULE_PHASES) * RULE_RAMP_TC / RULE_PHASES
        stops = [rule_stop(curve_of_trim, beta, f_mhz, p) for p in phases]
        n_rule = most_common(stops, prefer=n)
        print(f"trim {n}: the logic's rule stops at {stops} (start phases Tc/128 apart)",
              file=sys.stderr)
        if n_rule == n or n_rule in judged:
            break
        n = n_rule
    if n not in judged:
        raise BenchError(f"the logic's rule does not settle: it moved the trim through "
                         f"{list(judged) + [n]} over {RULE_TRIMS} simulated trims")
    rows, curve, beta, width, gap = judged[n]
    g_n = crossing_gain(rows[:, 0], rows[:, 3], rows[:, 2], f_mhz)
    n_cross = predict_trim(g_n, n)
    rule_ok = int(abs(n_rule - n_cross) <= 1)
    hist, h_ovf = rule_codes(curve, beta, f_mhz, phases[0])
    edges = code_edges(curve, beta, f_mhz)
    cpp = codes_per_period(curve, f_mhz)
    step = seam_step(rows)
    margin16 = timeout_margin(np.polyval(line16, curve.seam + 1), f_mhz)

    spice.figure("trim_code", n)
    spice.figure("trim_crossing_code", n_x)
    spice.figure("rule_stop_min", min(stops))
    spice.figure("rule_stop_max", max(stops))
    spice.figure("trim_rule_ok", rule_ok)
    spice.figure("gain16_crossing", g16 * 1.0)
    spice.figure("gain_crossing", g_n)
    spice.figure("gain_est", gain_est(hist, h_ovf))
    spice.figure("timeout_margin_trim16_counts", margin16)
    spice.figure("timeout_margin_counts", timeout_margin(curve.at(curve.seam + 1), f_mhz))
    spice.figure("codes_per_period", cpp)
    spice.figure("fullscale_err_lsb", abs(cpp - G_TARGET))
    if len(edges) <= CODES_PER_COUNT:
        spice.figure("inl_lsb", inl_peak(edges, curve.seam))
    spice.figure("seam_gap_tc", gap)
    spice.figure("beta_width_counts", width)
    spice.figure("ckr_delay_ps", float(np.mean(rows[:, 4])) * 1e12)
    spice.figure("f0", rows[rows[:, 2] == 0, 1].min())
    spice.figure("fcnt_mhz", f_mhz)
    spice.figure("tdc_decks", decks.n)
    spice.figure("sim_ref_cycles", decks.sim_s / (T_REF0_NS * 1e-9))
    spice.figure("run_s", time.time() - t_start)
    print(f"code edges (Tc): {({k: round(v, 4) for k, v in edges.items()})}; seam {curve.seam:.4f} Tc; "
          f"codes across the seam: top - bottom = {step}", file=sys.stderr)
    # find the INL with the seam at either end of its interval (max(r) - 1, min(r)]
    for s_end in (rows[:, 0].max() - 1, rows[:, 0].min()):
        c_end = with_seam(curve, s_end)
        try:
            inl_end = f"{inl_peak(code_edges(c_end, beta, f_mhz), s_end):.3f} LSB"
        except BenchError as exc:
            inl_end = str(exc)
        print(f"INL with the seam at {s_end:.4f} Tc: {inl_end}", file=sys.stderr)
    failed = 0
    if step > G_TARGET or len(edges) > G_TARGET:
        print(f"the TDC falls through the seam: {len(edges)} code edges in a period, top code "
              f"less bottom code {step}", file=sys.stderr)
        failed = 1
    if rows[:, 2].any():
        print(f"ovf read in {int(rows[:, 2].sum())} of {len(rows)} cycles at the judged trim",
              file=sys.stderr)
        failed = 1
    return failed


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimError) as exc:
        print(f"tdc bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
