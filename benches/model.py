"""model bench: the block runs that the phase-domain model fits at this corner, the fits, and the
model's figures (specification, "The check": the model takes its parameters from block
simulations made at the same corner; architecture, "Model" and "Verification", row model).

Block runs, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (schematic), in two lanes of one
ngspice process each, in three steps, and a third lane beside all three:
  1. dco   the dco bench's circuit and functions (benches/dco.py: startup_ns, sweep): the
           start-up run; one operating point whose node voltages become the later runs'
           .nodeset (`op_nodeset`); code 512 at the bank's ends (COARSE_BANDS)
     | dac the DAC alone (its own transistors, the bias block's current into its ib pin) into
           the oscillator's own tail input device (its line read from the dco subcircuit), the
           output current at every code 0..1023 in one DC sweep of the code;
     then the two reference bands, those nearest FCW 32 and FCW 40 at code 512, at
           SHAPE_CODES, one band a process;
  2. dco   the band and code expected nearest each channel FCW 32..38 (`channel_setting` on
           `predicted_hz`), one point each
     | drift the FCW 40 setting at the four ends of temperature (DRIFT_TEMPS_C) and supply
           (vcc 2.5 V +-5 %) together: one short run each (dco.sweep with `option temp`, `alter`);
       noise .noise at the same setting's operating point (the ring's balanced point, where
           the stages cross), default solver, the output at the kicked node and a current
           source into it as the input: each device's noise as a current at that node;
       dco the settings of FCW 39 and 40;
  3. isf   the oscillator at the FCW 40 setting, ISF_KICKS charge kicks of ISF_Q_C into the
           collector node x1.xp of its first stage (a PWL current), ISF_SPACING + 1/ISF_KICKS
           cycles apart so their phases cover the cycle | the same deck without kicks; each
           kick's phase shift is the step of the output edges against the kick-free run's
           (`kick_phase_shifts`).
  tdc (the third lane, from the start, two decks at a time) the corner's transistor TDC: bias,
           counter, residue and ta by the tdc bench's short method (benches/tdc.py,
           measure_tdc) at TDC_FCNT_MHZ in the run's folder tdc/: a lead-in deck, then one deck
           a residue from its end state, each giving the residue r (REF to the CKC edge E0 that
           made CKR), the fine code, ovf, the crossing time after E0 and CKR's delay after E0:
           trim 16 at four residues, the trim that its crossing gain predicts at the seam and
           inside, and a batch between the seam's bounds where the residues leave it. The
           counter clock is the lowest channel's, where the residues as times span the longest
           period, so every channel's residues lie inside the measured ones (TDC_FCNT_MHZ).
Fits: the tuning of a reference band about its code 512 is a quadratic in the DAC's output
current (model.dco.dco_law_from_code_table on the DAC's table, `tuning_shapes_hz`); another
band's is straight in band through the two (`band_shape_hz`). A measured band's law is that
tuning plus the least-squares offset on its points, a band not measured gets f(b, 512) from the
measured bands with the period straight in band (`dco_law`: an estimate; band search visits
those bands, and a channel's loop may lock in one beside its measured setting, which
locked_in_unmeasured_band counts). TDC: model.tdc.MeasuredTdc on the tdc lane's rows: the count
and residue from the measured seam (as a time), the crossing time against the residue as a time
(straight between the measured crossings), another trim moved as the tdc bench's rule replay
moves it (t16 = u + v t_n), the code f = floor(t / Tc - beta) at the channel's own Tc, ovf past
the time-out, and CKR's instant from the measured delays; the logic's f0 pin is the lowest code
that it reads at the channel at trim 16 (`f0_config`). The loop's latency from CKR to the DCO's
new frequency is the design value (`cold_start` says what it is made of: none of it is measured
here).
Model: model.controller.Controller (bit-exact RTL) around model.plant.Plant with the measured
TDC, cold start from reset at each channel for COLD_CYCLES reference cycles.

Figures (name = number; from the model fitted to schematic block runs):
  dj_tie_pp_ps          TIE p-p at I over 20 us from the edge from which LOCK stays set, noise
                        off, limit cycles included, worst of FCW 32..40 (dj_fcw<N>_ps each)
  coldstart_us          reset release (plus the oscillator's start-up) to LOCK, worst channel
                        (coldstart_fcw<N>_us each)
  rj_rms_ps             10 kHz..50 MHz at 4.0 GHz, an estimate (ISF from kicks, device noise at
                        one bias point taken over the whole cycle, an assumed reference floor,
                        the TDC's quantization from the measured code width at FCW 40's locked
                        trim, tdc_lsb40_ps); rj_share_<source>_pct each source's share of the
                        variance
  isf_rms_rad_per_fc    the ISF's rms over the cycle as phase a differential fC
  kd_mhz_per_lsb        the law's K_D at FCW 40's locked code over +-KD_SPAN_CODES (kd_min/max
                        over the channels); the random jitter's loop takes it
  gain16, ta_offset_ps  the least-squares line through the TDC's trim-16 crossings: its slope
                        (the crossing gain at trim 16) and its value at zero residue less CKR's
                        delay (the TA's delay from CKR to the crossing) (`trim16_line`)
  tdc_seam_tc, tdc_seam_gap_tc  the seam (the least residue the retimer takes, Tc at
                        TDC_FCNT_MHZ) and the residues' distance from it
  tdc_trim, tdc_gain    the trim of the measured rows and the crossing gain there (residues
                        0.25 Tc and more above the seam, past the comparator's floor)
  tdc_ckr_delay_ps      CKR after its CKC edge, mean over residues 0.2 Tc and more above the seam
  tdc_f0                the lowest fine code read at TDC_FCNT_MHZ, at tdc_trim
  tdc_lsb40_ps          a code's width as a residue time at FCW 40's locked trim (trim_fcw40)
  tdc_decks, tdc_sim_ref_cycles  the TDC's decks and their simulated time over 10 ns
  cal_fail_channels     channels whose logic ends with cal_fail set (its trim rule read the
                        measured TDC's gain out of reach)
  band_step_max_pct     the channels' bands at code 512, from the law
  drift_mhz             the largest |f(B) - f(A)| of the drift cases at the FCW 40 setting,
                        A an end of temperature and supply and B the opposite one (both
                        moved); drift_temp_mhz and drift_vcc_mhz its two parts, each averaged
                        over the other's ends; drift_end_<T>_<lo|hi>_pct each end's offset from
                        the corner's own frequency there
  drift_lock_held       1 when, at every channel and in every drift case, the model locks at
                        the end A (its DCO law moved by A's offset from reset, so the band
                        search runs there) and LOCK stays set while the DCO drifts to B (the
                        offsets scaled to the channel), else 0
  setting_miss_max_mhz  the largest |f - FCW x 100 MHz| of the measured channel settings
  locked_in_unmeasured_band  channels whose model locks in a band with no measured point (its
                        law is the interpolated one)
and the seconds of each part (dco_s, dac_s, tdc_s, isf_s, noise_s, drift_s, model_s: parts
that ran side by side overlap) and of the whole (wall_s), and the start-up time startup_ns.
Any failed step exits non-zero: a TDC deck that does not run or decode among them (the tdc
bench's own gates, a code that falls or a seam left, are not this bench's: the model takes the
TDC as measured).
Runs outside signoff at slow or fast: SKAQPLL_CORNER=slow python3 benches/model.py.
"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# this file shares its name with the model package: the package's folder goes first
sys.path[:] = [str(ROOT), str(ROOT / "benches")] + [
    p for p in sys.path if Path(p or ".").resolve() not in (ROOT, ROOT / "benches")]
import spice  # noqa: E402
import measure  # noqa: E402
import dco  # noqa: E402
import tdc  # noqa: E402  (benches/tdc.py: the tdc bench's short method)
from logic import LATENCY_S  # noqa: E402
from model import figures, noise  # noqa: E402
from model.controller import DEFAULT_CONFIG, Controller  # noqa: E402
from model.dco import BANDS, CODES, dco_frequency_hz, dco_law_from_code_table, \
    kd_hz_per_lsb, KD_SPAN_CODES  # noqa: E402
from model.inputs import ModelError  # noqa: E402
from model.loop import run_loop  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.tdc import MeasuredTdc, timeout_counts  # noqa: E402

CELLS = ["bias", "dac", "dco", "div", "c2c", "counter", "residue", "ta"]
FCWS = tuple(range(32, 41))
F_REF_HZ = 100e6
COARSE_BANDS = (0, BANDS - 1)    # code 512: the bank's ends, where the channels' bands lie
SHAPE_CODES = (0, 512, CODES - 1)   # the two reference bands' codes: the tuning's shape
CHAN_SPLIT = 7                   # the first 7 channels' settings beside the drift and .noise,
                                 # the last two after them (the two lanes' times alike)
COLD_CYCLES = 4000               # 40 us: lock (<= 25 us) and 20 us of lock after it
DRIFT_START = 2500               # drift case: the ramp starts here (after every lock)
DRIFT_RAMP = 1000                # ... and lasts this many cycles, a step each DRIFT_EVERY
DRIFT_EVERY = 10
DRIFT_CYCLES = 4000
DRIFT_TEMPS_C = (-40.0, 125.0)   # the specification's temperature range (architecture, DCO)
DRIFT_VCC_V = {-1: 2.375, 1: 2.625}   # the specification's vcc, 2.5 V +-5 % (not the corner's
                                 # own vcc +-5 %: at slow and fast that is one end already)
# The TDC: bias, counter, residue and ta on transistors, the tdc bench's short method (a lead-in
# deck, then a deck a residue from its end state). The crossing is a time after the CKC edge
# that makes CKR, and a residue r Tc is a time too, so one curve t(r Tc) serves every channel
# whose residues, as times, lie within the measured ones: a channel reads residue times from the
# seam s Tc_m to s Tc_m + Tc_ch. Measured at the lowest channel's counter clock (FCW 32,
# 1600 MHz, the longest Tc), every channel FCW 33..40 reads its whole period inside the
# measured residues (at FCW 40, up to 0.8 Tc_m); measured at a faster clock, FCW 32's top
# residues would lie up to a quarter of its period past the last measured one, on an
# extrapolated slope.
TDC_FCNT_MHZ = 1600.0
TDC_SIDE_BY_SIDE = 2             # two residue decks at once beside the bench's two lanes
F0_RESIDUES = 256                # residues over a channel's period for its lowest code
# ISF: kicks into the first stage's collector node
ISF_NODE = ("xdco.x1.xp", "xdco.x1.xn")
ISF_KICKS = 20                   # harmonics to 9; with 12 (harmonics to 5) |c0| read 40 %
                                 # smaller at tt, c1 and c3 within 4 %
ISF_SPACING = 3                  # whole cycles between kicks (the swing settles in ~1.5)
ISF_SETTLE = 8                   # cycles from the operating point before the first kick
ISF_Q_C = 0.5e-15                # each kick: a 10 ps triangle of 0.5 fC
ISF_HALF_WIDTH_S = 5e-12
ISF_STEPS = 200                  # steps a cycle for jitter (known on this machine)
ISF_PERIOD_CYCLES = 20           # the period: the kick-free run's last 20 cycles
Q_MAX_C = 1e-15                  # the ISF is read as dphi q_max / q and used as Gamma / q_max:
                                 # q_max cancels (model.noise), any positive value serves
NOISE_F_HZ = (1e3, 100e9)
WHITE_FROM_F_DCO = 5             # white parts read from 5 x f_dco up (noise_by_source)
BIAS_PHASES = 12                 # one bias point's densities taken at 12 phases of the cycle
REF_FLOOR_DBC_HZ = -150.0        # the reference's floor at 100 MHz: assumed, the specification
                                 # states none (a crystal oscillator's order)


# ---------------------------------------------------------------- oscillator

def band_frequencies_hz(coarse_hz):
    """f(b, 512) of every band 0..31 from the measured bands {band: f}: the period taken as a
    straight line in band between the measured bands (the bank adds capacitance linearly)."""
    b = np.array(sorted(coarse_hz), dtype=float)
    if b.size < 2:
        raise spice.SimError("fewer than two bands measured at code 512")
    period = 1.0 / np.array([coarse_hz[int(k)] for k in b])
    if np.any(np.diff(period) >= 0):
        raise spice.SimError("the frequency at code 512 does not rise with band")
    slope = np.polyfit(b, period, 1)
    all_b = np.arange(BANDS, dtype=float)
    p = np.interp(all_b, b, period)
    out = (all_b < b[0]) | (all_b > b[-1])
    p[out] = np.polyval(slope, all_b[out])
    return 1.0 / p


def reference_bands(f512_hz, fcws=FCWS):
    """The bands nearest the lowest and the highest channel (FCW x 100 MHz) at code 512: the
    two bands whose tuning is measured at SHAPE_CODES (two distinct bands, low first)."""
    lo, hi = (int(np.argmin(np.abs(f512_hz - n * F_REF_HZ))) for n in (min(fcws), max(fcws)))
    if hi == lo:
        hi = lo + 1 if lo < BANDS - 1 else lo - 1
    return tuple(sorted((lo, hi)))


def tuning_shapes_hz(code_table, points):
    """The tuning of each reference band about its code 512, from its points {(band, code): f}
    at SHAPE_CODES: a quadratic in the DAC's output (model.dco.dco_law_from_code_table),

        D_b(c) = f_b(c) - f_b(512),   b a reference band;   returns {b: D_b of every code}."""
    bands = sorted({b for b, _ in points})
    if len(bands) != 2:
        raise spice.SimError(f"tuning shape: points of {len(bands)} bands, 2 expected")
    keys = list(points)
    law = dco_law_from_code_table(code_table, [b for b, _ in keys], [c for _, c in keys],
                                  [points[k] for k in keys], order=2)
    for b in bands:
        if law.order[b] != 2:
            raise spice.SimError(f"tuning shape: band {b} has {law.order[b] + 1} codes, "
                                 f"{len(SHAPE_CODES)} needed")
    return {b: law.freq_hz[b] - law.freq_hz[b][512] for b in bands}


def band_shape_hz(shapes, band):
    """D_b(c) of any band: straight in band through the two reference bands' D (the bank
    loads the same ring: a band's span in Hz moves slowly and steadily with band)."""
    (b1, d1), (b2, d2) = sorted(shapes.items())
    return d1 + (band - b1) / (b2 - b1) * (d2 - d1)


def predicted_hz(f512_hz, shapes):
    """Expected f(b, c) of every band and code, f(b, 512) + D_b(c): array (BANDS, CODES)."""
    return np.array([f512_hz[b] + band_shape_hz(shapes, b) for b in range(BANDS)])


def channel_setting(pred_hz, target_hz):
    """(band, code) to measure for a channel: the band whose expected range holds the target
    nearest its middle (dco.nearest_setting's rule), the code whose expected f is nearest."""
    lo, hi = pred_hz.min(axis=1), pred_hz.max(axis=1)
    miss = np.where((lo <= target_hz) & (target_hz <= hi), 0.0,
                    np.minimum(np.abs(lo - target_hz), np.abs(hi - target_hz)))
    mid = np.abs(lo + hi - 2 * target_hz)
    band = min(range(BANDS), key=lambda b: (miss[b], mid[b]))
    return band, int(np.argmin(np.abs(pred_hz[band] - target_hz)))


def dco_law(code_table, points, shapes):
    """The DCO law of every band, f(b, c) = a_b + D_b(c) (`band_shape_hz`): a_b the least-
    squares offset on a band's measured points {(band, code): f}, a_b = mean(f - D_b(c));
    a band not measured gets a_b = f(b, 512) from the measured bands' a_b with the period
    straight in band between them (`band_frequencies_hz`). Each band is handed to model.dco.dco_law_from_code_table as its codes 0, 512 and
    1023: a quadratic in the DAC's output, as D_b is."""
    a = {}
    for b in sorted({b for b, _ in points}):
        d = band_shape_hz(shapes, b)
        a[b] = float(np.mean([f - d[c] for (bb, c), f in points.items() if bb == b]))
    f512 = band_frequencies_hz(a)
    band, code, f = [], [], []
    for b in range(BANDS):
        d = band_shape_hz(shapes, b)
        for c in (0, 512, CODES - 1):
            band.append(b)
            code.append(c)
            f.append(a.get(b, f512[b]) + d[c])
    return dco_law_from_code_table(code_table, band, code, f, order=2)


def op_nodeset(run, header, netlist, band, code):
    """Put the operating point of (band, code) in place of the start-up run's node voltages
    (dco.NODESET, a running ring's) as every later run's .nodeset: from it an operating point
    solves in about a second, from the running ring's in six to nine (gmin stepping, tt). A
    .nodeset only guides the solve; the points start from their own operating point."""
    deck = Path(run) / "model_op.sp"
    deck.write_text(dco.bench_text(header, netlist, kick=True) + "\n".join([
        ".control", "set num_threads=1", f"alterparam band={band}", f"alterparam code={code}",
        "reset", "op", "wrnodev model_op.tmp", "quit", ".endc", ".end", ""]))
    spice.run(deck, run)
    tmp = Path(run) / "model_op.tmp"
    if not tmp.exists():
        raise spice.SimError("the operating point run wrote no node voltages")
    ns = [ln.replace(".ic ", ".nodeset ", 1) for ln in tmp.read_text().splitlines()
          if ln.startswith(".ic ") and "xdco.a1p)" not in ln and "xdco.a1n)" not in ln]
    if len(ns) < 50:
        raise spice.SimError("the operating point run wrote no node voltages")
    (Path(run) / dco.NODESET).write_text("\n".join(ns) + "\n")


def drift_ends_hz(run, header, netlist, band, code):
    """f at (band, code) at the four ends of temperature and supply, each one short run:
    {(T, s): f} for T in DRIFT_TEMPS_C and s = -1, +1 (vcc DRIFT_VCC_V[s]), Hz; the rest of
    the corner (process, passives, vdd) as it is."""
    f = {}
    for t in DRIFT_TEMPS_C:
        for s in (-1, 1):
            v = DRIFT_VCC_V[s]
            f[t, s] = dco.sweep(run, header, netlist, [(band, code)], tag=f"t{t:+.0f}v{s:+d}",
                                after=(f"option temp={t:.2f}", f"alter vccd dc={v:.4f}",
                                       f"alter vcco dc={v:.4f}"))[(band, code)][0] * 1e6
    return f


def drift_parts_hz(ends_hz):
    """The temperature's and the supply's parts of the drift, each averaged over the other's
    two ends (a 2 x 2 factorial):
        d_T = |sum_s f(T_hot, s) - f(T_cold, s)| / 2,  d_V = |sum_T f(T, +1) - f(T, -1)| / 2"""
    cold, hot = DRIFT_TEMPS_C
    d_t = abs(sum(ends_hz[hot, s] - ends_hz[cold, s] for s in (-1, 1))) / 2
    d_v = abs(sum(ends_hz[t, 1] - ends_hz[t, -1] for t in DRIFT_TEMPS_C)) / 2
    return d_t, d_v


def drift_cases(ends_hz):
    """The drift case of the design review's plan: lock at one end of temperature and supply,
    drift to the other (both moved): [(f_A, f_B)] for each end A and its opposite B, Hz."""
    return [(ends_hz[t, s], ends_hz[DRIFT_TEMPS_C[1 - i], -s])
            for i, t in enumerate(DRIFT_TEMPS_C) for s in (-1, 1)]


# ---------------------------------------------------------------- DAC

def tail_load_line(netlist_text):
    """The oscillator's tail input device (the diode on its itail pin) as a bench line on net
    itd: the instance of subcircuit dco whose first two nodes are both itail."""
    subs = dco.subckts(netlist_text)
    if "dco" not in subs:
        raise spice.SimError("the netlist has no subcircuit dco")
    ports, lines = subs["dco"]
    for ln in lines:
        tok = ln.split()
        if len(tok) > 3 and tok[1].lower() == "itail" and tok[2].lower() == "itail":
            return " ".join(["XLOAD", "itd", "itd"] + ["0" if t.lower() == "vss" else t
                                                      for t in tok[3:]])
    raise spice.SimError("the dco subcircuit has no diode on itail")


def dac_deck(header, netlist, vdd, vcc):
    """The DAC alone into the oscillator's tail device, its code a DC sweep of vcode: bit k is
    vdd floor(x / 2^k) mod 2 (x = code + 0.5) through 1 kohm, as the dco bench drives it."""
    bits = []
    for k in range(10):
        x = "(v(vcode)+0.5)"
        bits.append(f"B{k} c{k}s 0 V={vdd}*(floor({x}/{2 ** k})-2*floor({x}/{2 ** (k + 1)}))")
        bits.append(f"Rc{k} c{k}s c{k} 1k")
    return "\n".join([
        "* model bench: the DAC's code table", f".include {header}", f".include {netlist}",
        f"Vcc vcc 0 {vcc}", f"Vdd vdd 0 {vdd}", "Vcode vcode 0 0", *bits,
        "Xbias vdd ib_dac ib_div ib_ta vcc vdd 0 bias",
        "* the bias block's other outputs end in hv NMOS diodes like their consumers'",
        "XMdv ib_div ib_div 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "XMta ib_ta ib_ta 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        " ".join(["Xdac"] + [f"c{k}" for k in range(10)] + ["ib_dac itail vcc vdd 0 dac"]),
        "Vm itail itd 0", tail_load_line(Path(netlist).read_text()),
        ".control", "set num_threads=1", f"dc vcode 0 {CODES - 1} 1",
        "wrdata dac_table.txt i(vm)", "quit", ".endc", ".end", ""])


def read_dac_table(path):
    """The DAC's output current of every code from `wrdata` (two columns: code, i(vm)):
    returns CODES currents (A, out of the DAC); anything else raises."""
    p = Path(path)
    if not p.exists():
        raise spice.SimError(f"no DAC table {p}")
    rows = []
    for ln in p.read_text().splitlines():
        if not ln.strip():
            continue
        try:
            rows.append([float(x) for x in ln.split()])
        except ValueError:
            raise spice.SimError(f"{p}: garbled line {ln!r}") from None
    a = np.array(rows)
    if a.ndim != 2 or a.shape != (CODES, 2):
        raise spice.SimError(f"{p}: {a.shape} values, {CODES} rows of (code, current) expected")
    if not np.all(np.isfinite(a)) or not np.allclose(a[:, 0], np.arange(CODES), atol=1e-6):
        raise spice.SimError(f"{p}: codes not 0..{CODES - 1} in order, or a NaN")
    return a[:, 1]


# ---------------------------------------------------------------- ISF and noise

def kick_times_s(period_s, n=ISF_KICKS):
    """Kick k at (ISF_SETTLE + k (ISF_SPACING + 1/n)) T: their phases step 1/n of a cycle."""
    return np.array([(ISF_SETTLE + k * (ISF_SPACING + 1.0 / n)) * period_s for k in range(n)])


def kick_pwl(times_s, q_c=ISF_Q_C, half_width_s=ISF_HALF_WIDTH_S):
    """PWL current of triangles of charge q (peak q / half width) centred on each time."""
    peak = q_c / half_width_s
    pts = ["0 0"]
    for t in times_s:
        pts += [f"{t - half_width_s:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + half_width_s:.6e} 0"]
    return "PWL(" + " ".join(pts) + ")"


def isf_deck(header, netlist, band, code, period_s, kicks, raw):
    """The dco bench's circuit at (band, code), a current from the first stage's collector
    node xn into xp (a differential kick: a common-mode charge moves no edge)."""
    h = period_s / ISF_STEPS
    stop = (ISF_SETTLE + ISF_KICKS * (ISF_SPACING + 1.0 / ISF_KICKS) + 2) * period_s
    src = kick_pwl(kick_times_s(period_s)) if kicks else "DC 0"
    return (dco.bench_text(header, netlist, kick=True)
            + f"Ikick {ISF_NODE[1]} {ISF_NODE[0]} {src}\n"
            + "\n".join([".control", "set num_threads=1", "option method=trap",
                         f"alterparam band={band}", f"alterparam code={code}", "reset",
                         f"tran {h:.4e} {stop:.4e} 0 {h:.4e}",
                         f"write {raw} v(op) v(on) v({ISF_NODE[0]}) v({ISF_NODE[1]})",
                         "quit", ".endc", ".end", ""]))


def kick_phase_shifts(ref_edges_s, kicked_edges_s, kicks_s, period_s, settle_cycles=1.5):
    """Phase shift of each kick (rad, positive: edges earlier) from the output's rising edges
    of a kicked run and of a kick-free run of the same deck, paired by index:
    D_n = t_kicked,n - t_ref,n; D after kick i is the mean of D over the edges from
    settle_cycles after it to the next kick (the run's end for the last); the shift of kick i
    is -2 pi (D_after,i - D_after,i-1) / T, with D before the first kick the mean over the
    edges of the two cycles before it."""
    ref = np.asarray(ref_edges_s, dtype=float)
    kic = np.asarray(kicked_edges_s, dtype=float)
    k = np.asarray(kicks_s, dtype=float)
    if ref.ndim != 1 or kic.ndim != 1 or k.ndim != 1 or k.size < 1:
        raise measure.MeasureError("kick shifts: one-dimensional edges and kick times needed")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(kic)) and np.all(np.isfinite(k))):
        raise measure.MeasureError("kick shifts: NaN among the edges or kicks")
    n = min(ref.size, kic.size)
    if abs(ref.size - kic.size) > 1:
        raise measure.MeasureError(f"kick shifts: {kic.size} kicked edges against {ref.size}")
    if np.any(np.diff(k) <= 0):
        raise measure.MeasureError("kick shifts: kick times not increasing")
    d = kic[:n] - ref[:n]
    if np.any(np.abs(d) > period_s / 4):
        raise measure.MeasureError("kick shifts: an edge moved by over a quarter period, the "
                                   "runs' edges do not pair (a kick too large?)")
    t = ref[:n]

    def mean_between(a, b, what):
        sel = (t >= a) & (t < b)
        if not sel.any():
            raise measure.MeasureError(f"kick shifts: no edge {what}")
        return float(np.mean(d[sel]))

    before = mean_between(k[0] - 2 * period_s, k[0], "before the first kick")
    ends = np.append(k[1:], t[-1] + period_s)
    after = np.array([mean_between(a + settle_cycles * period_s, b, f"after kick {i}")
                      for i, (a, b) in enumerate(zip(k, ends))])
    return -2 * np.pi * np.diff(np.concatenate([[before], after])) / period_s


def kick_phases_rad(kicks_s, node_rises_s):
    """Phase of each kick in the node's cycle: x = 2 pi (t - t_rise,prev) / (t_rise,next -
    t_rise,prev), from the node's rising crossings in the kick-free run."""
    r = np.asarray(node_rises_s, dtype=float)
    out = []
    for t in np.asarray(kicks_s, dtype=float):
        j = np.searchsorted(r, t)
        if j == 0 or j >= r.size:
            raise measure.MeasureError(f"kick at {t:.4g} s: no node crossing either side")
        out.append(2 * np.pi * (t - r[j - 1]) / (r[j] - r[j - 1]))
    return np.array(out)


def noise_deck(header, netlist, band, code, raw):
    """.noise at the setting's operating point: v(xp, xn) of the kicked stage against a
    current from xn into xp (the kicks' source)."""
    return (dco.bench_text(header, netlist, kick=True)
            + f"Ikick {ISF_NODE[1]} {ISF_NODE[0]} DC 0 AC 1\n"
            + "\n".join([".control", "set num_threads=1",
                         f"alterparam band={band}", f"alterparam code={code}", "reset", "op",
                         f"noise v({ISF_NODE[0]},{ISF_NODE[1]}) ikick dec 10 {NOISE_F_HZ[0]:g} "
                         f"{NOISE_F_HZ[1]:g} 1",
                         "setplot noise1", f"write {raw} all", "quit", ".endc", ".end", ""]))


def source_kind(device, stages):
    """Group of a noise device from its ngspice name (prefix letter, path, model), or None:
    (group, count); its share prints as rj_share_ring_<group>_pct. The first stage's devices
    stand for every stage (count = stages: alike, uncorrelated, the same ISF shifted), the
    other stages' are left out; the dco's own reference (bias), the DAC (dac_tail) and the rest
    are counted once. Kinds: q.* HBT; n.* a MOS (model sg13_*mos) or the kit's resistor; r.*
    the series and thermal resistors inside the kit's capacitors and HBTs."""
    parts = device.lower().split(".")
    if len(parts) < 3:
        return "other", 1
    path, model = parts[1:-1], parts[-1]
    kind = ("hbt" if parts[0] == "q" else
            ("mos" if "mos" in model else "res") if parts[0] == "n" else "parasitic")
    if path[0] == "xdco" and len(path) > 2 and path[1] in stages:
        return (kind, len(stages)) if path[1] == stages[0] else None
    if path[0] == "xdco":
        return "bias", 1
    if path[0] == "xdac":
        return "dac_tail", 1
    return "other", 1


def noise_by_source(nz, stages, white_from_hz):
    """{group: (white A^2/Hz, flicker A^2, count)} of the devices' noise as a current between
    the kicked nodes, `stages` the ring's stage instances (`source_kind` groups them).

    A device's density at the nodes is its output density over |Z|^2 = (onoise / inoise)^2.
    At the operating point the ring's loop is closed at every frequency below its own, so
    there a device away from the nodes is referred through the loop's gain, which the
    switching ring does not have; well above it (f >= white_from_hz) the loop's gain is gone
    and each device is referred where it injects. So a device's white part is the median of
    its density there, and its flicker part K = white x its own flicker corner, read at the
    lowest frequency from its generators: corner = f_lo S_1/f / (S - S_1/f), the 1/f
    generators being those named *_flicker or *_1overf (an estimate: a device's generators
    are taken to reach the nodes alike)."""
    f = nz.get("frequency")
    if f is None or "onoise_spectrum" not in nz or "inoise_spectrum" not in nz:
        raise spice.SimError("the noise run wrote no frequency or spectra")
    hi = f >= white_from_hz
    if hi.sum() < 3:
        raise spice.SimError(f"the noise run has {hi.sum()} frequencies above "
                             f"{white_from_hz:.3g} Hz, 3 needed")
    z2 = (nz["onoise_spectrum"] / nz["inoise_spectrum"]) ** 2
    names = [k[len("onoise_"):] for k in nz if k.startswith("onoise_") and k != "onoise_spectrum"]
    devices = [n for n in names if any(m.startswith(n + "_") for m in names)]
    if not devices:
        raise spice.SimError("the noise run wrote no device contributions")
    groups = {}
    for dev in devices:
        kind = source_kind(dev, stages)
        if kind is None:
            continue
        white = float(np.median(nz["onoise_" + dev][hi] ** 2 / z2[hi]))
        total = nz["onoise_" + dev][0] ** 2
        one_f = sum(nz["onoise_" + m][0] ** 2 for m in names
                    if m.startswith(dev + "_") and m[len(dev) + 1:] in ("flicker", "1overf"))
        corner = f[0] * one_f / (total - one_f) if total > one_f else 0.0
        g = groups.setdefault(kind[0], [0.0, 0.0, kind[1]])
        g[0] += white
        g[1] += white * corner
    return {g: (np.full(BIAS_PHASES, w), np.full(BIAS_PHASES, k), n)
            for g, (w, k, n) in groups.items()}


def ring_stages(netlist_text):
    """Instance names of the ring's stages (dco_stage inside subcircuit dco), in order."""
    subs = dco.subckts(netlist_text)
    names = [dco.instance_nodes(ln)[0] for ln in subs.get("dco", ([], []))[1]
             if dco.instance_nodes(ln)[2] == "dco_stage"]
    if len(names) < 2:
        raise spice.SimError(f"the dco has {len(names)} instances of dco_stage")
    return names


# ---------------------------------------------------------------- model

def channel_tc_s(fcw):
    """The counter's period at a channel: Tc = 2 / (FCW f_ref)."""
    return 2.0 / (fcw * F_REF_HZ)


def f0_config(tdc_m, fcw, trim=16, n=F0_RESIDUES):
    """The logic's f0 pin at a channel: the lowest fine code the measured TDC reads there at
    trim 16 (the trim from reset until the logic's trim rule sets f0 itself), over n residues
    spread evenly over the channel's counter period [s, s + 1) (model.tdc.MeasuredTdc.code;
    min, not the code at the seam: where the transistors' crossing falls at the seam the lowest
    code may lie inside the period)."""
    tc = channel_tc_s(fcw)
    to = timeout_counts(fcw)
    codes = [f for f, ovf in (tdc_m.code(tdc_m.count_residue(-k / n, tc)[1], tc, trim, to)
                              for k in range(n)) if not ovf]
    if not codes:
        raise ModelError(f"FCW {fcw}: every residue reads ovf at trim {trim}")
    return int(min(codes))


def trim16_line(fit):
    """(G16, t_x): the least-squares line t_cmp = G16 r Tc + t0 through the fit's trim-16
    crossings (those without ovf), t_x = t0 less the mean CKR delay of those decks: the crossing
    gain at trim 16 and the TA's delay from CKR to the crossing at zero residue, as the TA-alone
    deck's gain16 and ta_offset_ps were, now inside the transistor TDC."""
    rows16 = fit.get("rows16")
    if rows16 is None:
        raise ModelError("the TDC fit has no trim-16 crossings")
    rows16 = np.asarray(rows16, dtype=float)
    keep = rows16[:, 2] == 0
    if keep.sum() < 3:
        raise ModelError(f"{int(keep.sum())} trim-16 crossings without ovf, 3 needed")
    tc = 1e-6 / fit["f_mhz"]
    g, t0 = np.polyfit(rows16[keep, 0] * tc, rows16[keep, 3], 1)
    return float(g), float(t0 - np.mean(rows16[keep, 4]))


def tdc_rows_text(rows):
    """The fit's rows as text for the log: (r Tc, f, ovf, t_cmp ns, CKR ps) each; '-' for none."""
    if rows is None:
        return "-"
    return "[" + ", ".join(f"({r:.4f}, {int(f)}, {int(o)}, {t * 1e9:.4f}, {d * 1e12:.1f})"
                           for r, f, o, t, d in np.asarray(rows, dtype=float)) + "]"


def cold_start(law, fcw, tdc_m, cycles=COLD_CYCLES, dco_steps_hz=None):
    """The logic's reference closed around the plant from reset, FCW fcw, its f0 pin set to
    the measured TDC's lowest code at the channel (`f0_config`), its other pins the reset
    configuration. The plant's count, residue, code, ovf and CKR instant are the measured TDC's
    (model.plant with tdc=); its gain16 (the trim-16 crossing gain) only passes the plant's
    checks. The logic's outputs move the DCO LATENCY_S after CKR: the RTL's outputs are its
    registers, which change on CKR's rising edge; from there the latency is the output flops'
    clock-to-Q, the DAC's switches and current settling into the ring's tail, and the ring's
    frequency following its tail current. This bench measures none of them (the DAC is swept at
    DC, the oscillator at static codes), so LATENCY_S is the design value (benches/logic.py,
    2 ns; architecture, "Loop and budgets"). The one-cycle delay of the words (cycle k's at CKR
    k + 1) is model.loop's."""
    plant = Plant(law, fcw, tdc_m.gain(16), 0.0, latency_s=LATENCY_S, tdc=tdc_m)
    ctl = Controller(dict(DEFAULT_CONFIG, fcw=fcw, f0_cfg=f0_config(tdc_m, fcw)))
    return run_loop(ctl, plant, cycles, dco_steps_hz=dco_steps_hz)


def drift_steps_hz(from_hz, to_hz, start=DRIFT_START, ramp=DRIFT_RAMP, every=DRIFT_EVERY):
    """The DCO's offset from the law: from_hz from the first cycle (the lock's end), then a
    ramp to to_hz over `ramp` cycles from `start`, a step each `every` cycles: {cycle: offset}."""
    n = ramp // every
    steps = {0: from_hz}
    steps.update({start + k * every: from_hz + (to_hz - from_hz) * (k + 1) / n
                  for k in range(n)})
    return steps


def lock_before(trace, start=DRIFT_START):
    """First cycle from which LOCK stays set up to `start` (the drift's start); None when
    LOCK is not set just before it."""
    lock = np.asarray(trace.out["lock"]).astype(int)[:start]
    if lock.size == 0 or not lock[-1]:
        return None
    off = np.flatnonzero(lock == 0)
    return 0 if off.size == 0 else int(off[-1]) + 1


def lock_held_from(trace, first):
    """1 when LOCK is set at `first` and every cycle after it, else 0."""
    lock = np.asarray(trace.out["lock"]).astype(int)
    return int(lock[first:].all())


def drift_case_held(law, fcw, tdc_m, from_rel, to_rel):
    """One drift case at channel fcw: the DCO off its law by from_rel (of its frequency) from
    reset, so the logic searches its band and locks at that end; then the ramp to to_rel.
    1 when LOCK is set before the drift and stays set to the end, else 0."""
    f_ch = fcw * F_REF_HZ
    trace = cold_start(law, fcw, tdc_m, DRIFT_CYCLES,
                       drift_steps_hz(from_rel * f_ch, to_rel * f_ch))
    k = lock_before(trace)
    if k is None:
        print(f"model: FCW {fcw}: no lock at the drift's first end ({from_rel:+.4f})",
              file=sys.stderr)
        return 0
    return lock_held_from(trace, k)


def worst_channel(figs):
    """(channel, figure) of the largest of {channel: figure} (model.figures.worst)."""
    return figures.worst(figs)


# ---------------------------------------------------------------- main

def timed(secs, name, fn, *args):
    """fn(*args), its wall-clock seconds kept as secs[name]."""
    t0 = time.time()
    out = fn(*args)
    secs[name] = time.time() - t0
    return out


def side_by_side(*jobs):
    """Run the jobs (callables, each one ngspice process at a time) at once, two ngspice
    processes side by side; returns their results in order, the first failure raised."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(j) for j in jobs]
        return [f.result() for f in futures]


def dac_table(run, header, netlist, vdd, vcc):
    """The DAC's output current of every code (`dac_deck`, `read_dac_table`)."""
    deck = Path(run) / "model_dac.sp"
    deck.write_text(dac_deck(header, netlist, vdd, vcc))
    (Path(run) / "dac_table.txt").unlink(missing_ok=True)
    spice.run(deck, run)
    return read_dac_table(Path(run) / "dac_table.txt")


def tdc_fit(run, header, netlist):
    """The corner's transistor TDC (bias, counter, residue, ta from this bench's own header and
    netlist) by the tdc bench's short method at TDC_FCNT_MHZ, in the run's folder tdc/
    (benches/tdc.py, measure_tdc: trim 16 at four residues, the trim its crossing gain predicts
    at the seam and inside, a batch between the seam's bounds where the residues leave it)."""
    return tdc.measure_tdc(TDC_FCNT_MHZ, trim=None, run_dir=Path(run) / "tdc", header=header,
                           netlist=netlist, side_by_side=TDC_SIDE_BY_SIDE)


def isf_wave(run, header, netlist, band, code, period_s, kicks):
    """One ISF run (`isf_deck`), kicked or kick-free: its waves."""
    raw = f"model_isf_{int(kicks)}.raw"
    deck = Path(run) / f"model_isf_{int(kicks)}.sp"
    deck.write_text(isf_deck(header, netlist, band, code, period_s, kicks, raw))
    spice.run(deck, run)
    return spice.read_raw(Path(run) / raw)


def noise_sources(run, header, netlist, band, code, f_dco_hz):
    """Device noise at the setting's operating point, by source (`noise_deck`)."""
    deck = Path(run) / "model_noise.sp"
    deck.write_text(noise_deck(header, netlist, band, code, "model_noise.raw"))
    spice.run(deck, run)
    return noise_by_source(spice.read_raw(Path(run) / "model_noise.raw"),
                           ring_stages(Path(netlist).read_text()), WHITE_FROM_F_DCO * f_dco_hz)


def oscillator_start(run, header, netlist):
    """Start-up, the operating point's .nodeset and code 512 at the bank's ends: returns
    (startup_ns, {(band, code): f in Hz}, the two reference bands)."""
    (Path(run) / dco.NODESET).unlink(missing_ok=True)
    startup_ns = dco.startup_ns(run, header, netlist)
    op_nodeset(run, header, netlist, BANDS // 2, 512)
    coarse = {k: v[0] * 1e6 for k, v in dco.sweep(run, header, netlist,
                                                 [(b, 512) for b in COARSE_BANDS],
                                                 tag="coarse").items()}
    ref = reference_bands(band_frequencies_hz({b: coarse[(b, 512)] for b in COARSE_BANDS}))
    return startup_ns, coarse, ref


def band_points(run, header, netlist, points, tag):
    """dco.sweep of points: {(band, code): f in Hz} ({} for no points)."""
    if not points:
        return {}
    return {k: v[0] * 1e6 for k, v in dco.sweep(run, header, netlist, points, tag).items()}


def main():
    c = spice.corner()
    vdd, vcc = float(c["vdd"]), float(c["vcc"])
    run, header, netlist = spice.setup("model", CELLS)
    secs = {}
    t_all = time.time()
    # the third lane: the transistor TDC, its decks two at a time beside steps 1 to 3
    tdc_lane = ThreadPoolExecutor(max_workers=1)
    tdc_job = tdc_lane.submit(timed, secs, "tdc_s", tdc_fit, run, header, netlist)
    try:
        return _main(run, header, netlist, vdd, vcc, secs, t_all, tdc_job)
    finally:
        tdc_lane.shutdown(wait=True)


def _main(run, header, netlist, vdd, vcc, secs, t_all, tdc_job):
    """main's steps once the TDC's lane runs: the oscillator and the DAC, the fits, the model."""
    # 1. side by side: the oscillator's start-up, its operating point and the bank's ends | the
    #    DAC's code table; then the two reference bands side by side
    (startup_ns, coarse, ref), i_tail = side_by_side(
        lambda: timed(secs, "start_s", oscillator_start, run, header, netlist),
        lambda: timed(secs, "dac_s", dac_table, run, header, netlist, vdd, vcc))
    shape_a, shape_b = side_by_side(*(
        lambda b=b, t=t: timed(secs, t + "_s", band_points, run, header, netlist,
                               [(b, c) for c in SHAPE_CODES], t)
        for b, t in zip(ref, ("shape", "shapeb"))))
    shape = {**shape_a, **shape_b}
    shapes = tuning_shapes_hz(i_tail, shape)
    f512 = band_frequencies_hz({b: f for (b, c), f in {**coarse, **shape}.items() if c == 512})
    pred = predicted_hz(f512, shapes)
    setting = {n: channel_setting(pred, n * F_REF_HZ) for n in FCWS}
    b40, c40 = setting[40]
    print(f"model: reference bands {sorted(shapes)}, settings {setting}", file=sys.stderr)

    # 2. side by side: the channels' settings FCW 32..38 | the drift's four runs at FCW 40's
    #    setting, .noise there, then the settings of FCW 39 and 40
    todo = list(dict.fromkeys(setting.values()))

    def lane_b2():
        d = timed(secs, "drift_s", drift_ends_hz, run, header, netlist, b40, c40)
        n = timed(secs, "noise_s", noise_sources, run, header, netlist, b40, c40,
                  pred[b40, c40])
        return d, n, timed(secs, "chanb_s", band_points, run, header, netlist,
                           todo[CHAN_SPLIT:], "chanb")
    chan_a, (ends, sources, chan_b) = side_by_side(
        lambda: timed(secs, "chan_s", band_points, run, header, netlist, todo[:CHAN_SPLIT],
                      "chan"), lane_b2)
    chan = {**chan_a, **chan_b}
    secs["dco_s"] = sum(secs.pop(k) for k in ("start_s", "shape_s", "shapeb_s", "chan_s",
                                              "chanb_s"))
    d_temp, d_vcc = drift_parts_hz(ends)
    cases = drift_cases(ends)
    drift = max(abs(b - a) for a, b in cases)
    points = {**coarse, **shape, **chan}
    law = dco_law(i_tail, points, shapes)
    f40 = chan[(b40, c40)]
    miss = max(abs(chan[setting[n]] - n * F_REF_HZ) for n in FCWS)

    # 3. side by side: the ISF's kick-free and kicked runs at FCW 40's setting
    t0 = time.time()
    w0, w1 = side_by_side(*(lambda k=k: isf_wave(run, header, netlist, b40, c40, 1 / f40, k)
                            for k in (False, True)))
    edges = [measure.diff_edges(w["time"], w["v(op)"], w["v(on)"], "rise", min_count=20,
                                name="op - on") for w in (w0, w1)]
    # the kick-free run's settled period: its first edges are the start from the balanced
    # operating point's small swing (crossings tens of ps apart)
    period = measure.period_s(edges[0], ISF_PERIOD_CYCLES)
    kt = kick_times_s(1 / f40)
    dphi = kick_phase_shifts(edges[0], edges[1], kt, period)
    node_rises = measure.diff_edges(w0["time"], w0[f"v({ISF_NODE[0]})"],
                                    w0[f"v({ISF_NODE[1]})"], "rise", min_count=20, name="x1")
    x = kick_phases_rad(kt, node_rises)
    isf = noise.isf_fourier(x / (2 * np.pi) * period, dphi, ISF_Q_C, Q_MAX_C, period)
    secs["isf_s"] = time.time() - t0

    # the transistor TDC's fit (its lane may still run)
    fit = tdc_job.result()
    tdc_m = MeasuredTdc(fit)
    gain16, tx16 = trim16_line(fit)
    print("model: TDC at %g MHz, trim %d, beta %.4f, seam %.4f Tc; rows and trim-16 rows (r Tc, "
          "f, ovf, t_cmp ns, CKR ps) %s %s" % (fit["f_mhz"], fit["trim"], fit["beta"], fit["seam"],
                                               tdc_rows_text(fit["rows"]),
                                               tdc_rows_text(fit["rows16"])), file=sys.stderr)

    # the model: cold start, DJ, drift case at each channel
    t0 = time.time()
    dj, cold, kd, held, locked, case_held, trims, f0s, cal = {}, {}, {}, {}, {}, {}, {}, {}, {}
    for n in FCWS:
        f0s[n] = f0_config(tdc_m, n)
        tr = cold_start(law, n, tdc_m)
        t_lock = figures.lock_start_s(tr)
        dj[n] = figures.dj_tie_pp_ps(tr, t_lock)
        cold[n] = figures.coldstart_us(tr, startup_s=startup_ns * 1e-9)
        k_lock = int(np.searchsorted(tr.t_ckr_s, t_lock))
        code = int(tr.out["dac"][-1])
        kd[n] = kd_hz_per_lsb(law, int(tr.out["band"][-1]), code, KD_SPAN_CODES)
        locked[n] = (int(tr.out["band"][-1]), code)
        trims[n] = int(tr.out["trim"][-1])
        cal[n] = int(tr.out["cal_fail"][-1])
        if k_lock >= DRIFT_START:
            raise ModelError(f"FCW {n}: lock at cycle {k_lock}, after the drift's start")
        held_cases = [drift_case_held(law, n, tdc_m, (a - f40) / f40, (b - f40) / f40)
                      for a, b in cases]
        held[n] = min(held_cases)
        case_held[n] = held_cases
        spice.figure(f"dj_fcw{n}_ps", dj[n])
        spice.figure(f"coldstart_fcw{n}_us", cold[n])
    secs["model_s"] = time.time() - t0
    print(f"model: locked (band, code) {locked}; trim {trims}; cal_fail {cal}; "
          f"f0 pin {f0s}", file=sys.stderr)
    print("model: drift cases (end -> opposite end, % of f): "
          + ", ".join(f"{100 * (a - f40) / f40:+.2f} -> {100 * (b - f40) / f40:+.2f}"
                      for a, b in cases) + f"; LOCK held by channel {case_held}",
          file=sys.stderr)
    measured = {b for b, _ in points}

    # random jitter at 4.0 GHz
    f = noise.offset_grid_hz()
    phases = np.arange(BIAS_PHASES) * 2 * np.pi / BIAS_PHASES
    ring = {g: noise.phase_psd_rad2_hz(l) for g, l in noise.ring_phase_noise_by_source(
        f, isf, Q_MAX_C, phases, sources).items()}
    # the TDC's quantization: the measured code width at FCW 40's locked trim, as a residue time
    lsb40 = tdc_m.lsb_s(trims[40], 2 / f40)
    out = noise.output_psd_by_source(f, ring, lsb40, REF_FLOOR_DBC_HZ,
                                     DEFAULT_CONFIG["kp"], DEFAULT_CONFIG["ki"] / 16, kd[40],
                                     40, F_REF_HZ, LATENCY_S)
    rj, share = noise.rj_rms_ps(f, out, 40 * F_REF_HZ)

    _, dj_worst = worst_channel(dj)
    _, cold_worst = worst_channel(cold)
    spice.figure("dj_tie_pp_ps", dj_worst)
    spice.figure("coldstart_us", cold_worst)
    spice.figure("rj_rms_ps", rj)
    for k, v in sorted(share.items()):
        spice.figure("rj_share_" + re.sub(r"\W", "_", k) + "_pct", 100 * v)
    spice.figure("isf_rms_rad_per_fc", isf["rms"] / Q_MAX_C * 1e-15)
    spice.figure("kd_mhz_per_lsb", kd[40] / 1e6)
    spice.figure("kd_min_mhz_per_lsb", min(kd.values()) / 1e6)
    spice.figure("kd_max_mhz_per_lsb", max(kd.values()) / 1e6)
    spice.figure("gain16", gain16)
    spice.figure("ta_offset_ps", tx16 * 1e12)
    spice.figure("tdc_seam_tc", fit["seam"])
    spice.figure("tdc_seam_gap_tc", fit["seam_gap"])
    spice.figure("tdc_trim", fit["trim"])
    spice.figure("tdc_gain", tdc_m.gain(fit["trim"]))
    spice.figure("tdc_ckr_delay_ps", fit["ckr_delay_s"] * 1e12)
    spice.figure("tdc_f0", fit["f0"])
    spice.figure("tdc_lsb40_ps", lsb40 * 1e12)
    spice.figure("tdc_decks", fit["decks"])
    spice.figure("tdc_sim_ref_cycles", fit["sim_s"] / 10e-9)
    spice.figure("trim_fcw40", trims[40])
    spice.figure("cal_fail_channels", sum(cal.values()))
    bands = range(min(b for b, _ in setting.values()), max(b for b, _ in setting.values()) + 1)
    f_b = np.array([dco_frequency_hz(law, b, 512) for b in bands])
    spice.figure("band_step_max_pct", 100 * np.max(f_b[1:] / f_b[:-1] - 1))
    spice.figure("dac_tail_code0_ua", abs(i_tail[0]) * 1e6)
    spice.figure("drift_mhz", drift / 1e6)
    for (t, v), f in ends.items():
        spice.figure(f"drift_end_{'cold' if t < 0 else 'hot'}_{'hi' if v > 0 else 'lo'}_pct",
                     100 * (f - f40) / f40)
    spice.figure("drift_temp_mhz", d_temp / 1e6)
    spice.figure("drift_vcc_mhz", d_vcc / 1e6)
    spice.figure("drift_lock_held", min(held.values()))
    spice.figure("setting_miss_max_mhz", miss / 1e6)
    spice.figure("locked_in_unmeasured_band", sum(b not in measured for b, _ in locked.values()))
    spice.figure("startup_ns", startup_ns)
    secs["wall_s"] = time.time() - t_all
    for k, v in secs.items():
        spice.figure(k, v)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, ModelError, tdc.BenchError, OSError,
            KeyError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
