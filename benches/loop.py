"""loop: the closed loop at one corner, in the specification's two-run form.

A whole transistor loop of 0.7 us takes hours in ngspice here (about 1700 PSP devices, 8 us an
evaluation, 5 ps steps), over the specification's 30 minutes a corner, so two runs serve in its
place (specification, "The check"), each figure naming its run:

  fit       side by side: the band and DAC code nearest FCW x 100 MHz from the transistor dco
            (the dco bench's functions), its gain K_D from codes either side, the gain of a
            band and the frequency at the logic's reset band and code (16, 512); and the
            transistor TDC (bias, counter, residue, ta) at this channel's counter clock by the
            tdc bench's short method (benches/tdc.py, measure_tdc, two decks at a time): trim 16
            at four residues, then the trim that their crossing gain predicts (the trim the
            logic's rule leaves, as the model bench takes it; both runs force it): its crossings
            against the residue, the seam (the least residue the retimer takes), CKR's delay
            after its CKC edge and the lowest fine code f0. f0 configures the logic of both
            runs; the seam and CKR's delay fit the behavioural counter; the whole fit is the
            model's TDC (model.tdc.MeasuredTdc);
  settle    the settling run, started as soon as the fit ends: behavioural oscillator, DAC and
            dividers (div, c2c, and the counter, which divides CKC), the oscillator fitted to
            the dco points and the counter to the TDC fit (behav/counter_gen.py writes a copy
            into the run folder: its bridges at the corner's vdd/2, its CKR register taking REF
            as late after a CKC edge as the transistor retimer does and its CKR at the port the
            measured delay after that edge, its CMP retimer on a falling then a rising edge);
            the residue former, the time amplifier and bias as transistors; the logic through
            d_cosim driving kit buffers; supplies through 1 nH + 0.2 ohm with the IP's
            decoupling. FCW 40 (--fcw another channel) on the top's FCW pins, which the
            counter and the logic read; started DAC_OFFSET codes (>= 2 MHz) above the fitted
            code, the reference accumulator seeded at reset release; settles, then holds
            HOLD_CYCLES;
            its first REF edge placed from the fit (`choose_settle_t_ref0`: the behavioural
            ring's phase follows its law, so no pilot) so that the first REF edge after band
            and preset apply lies 2 LSB or more from the seam, where the model's comparison
            starts, with the logic's first error of 2..4 LSB where the two rules allow it;
            the logic seeds its accumulator so that this error stays small, so REF's phase
            steps SETTLE_STEP_LSB later at its SETTLE_STEP_REF-th edge after the release
            (counted from 0), the specification's reference phase step, which the model's
            comparison spans;
  start-up  side by side with the TDC fit, once the dco fit ends: the analog chain alone
            (bias, dac, dco, div, both c2c, with the top's wires, decoupling, band and dac
            buffers and loads) at the fitted band and the code the fit puts on the channel,
            START_CYCLES from its operating point, so the HBTs' thermal nodes and the c2c's
            self-bias settle; the dco bench's points are read a few ns after their operating
            point, before the HBTs warm, so the code then moves by the warm ring's error and
            the chain runs
            START_TRIM_CYCLES more: the code the warm slope between the two runs puts on the
            channel is the preset (the run's own warm locked code);
  transistor  after the fit and the start-up runs: every block as transistors (bias, dac, dco,
            div, both c2c, counter, residue, ta) with the logic, started from the start-up
            run's last node voltages (thermal nodes included, mapped into the top's hierarchy
            and held while the operating point is solved), RSTN low for T_RSTN_TR_S so the CMOS blocks
            start cleared; the logic drives its reset band and code until the configuration
            applies two CKR edges after the release, then the preset; TR_START_CYCLES +
            TR_CYCLES reference cycles. Its first REF edge is placed with REF's edges up to
            the logic's first sample clear of the retimer's late window (R11), and for a
            phase error of +2..3 LSB there (the DCO lagging, at every corner) where the window
            allows (`choose_clear_t_ref0`), by a prediction: the CKC
            phase in three parts (the reset band and code until the configuration applies
            at CKR 1, plus the switch's latency; the preset after), the TDC fit's count
            and code at each REF edge, and the logic's bit-exact reference stepped on those
            words, which seeds its accumulator at theta's count part + 4 LSB, so that the error
            is set by where REF falls in its counter period. The phase needs better than a
            tenth of a CKC cycle over the ~13 ns at the reset band, so the prediction is
            calibrated on a pilot: the same deck from the same start to PILOT_AFTER_S after its
            second REF edge, with REF placed by the start-up runs alone (their last CKC edges,
            the fit's frequency at the reset band scaled by the warm ring's error, the logic
            bench's latency); its CKC edges give the parts (`pilot_phase`): the reset band's
            line, the switch, and after it the pilot's own phase, moved with the switch (the
            ring's settling after the band's step, tens of MHz off for some ns, which no line
            through the first ns at the preset describes), then the settled preset's frequency
            over the pilot's last PILOT_TAIL_S; the transistor run then starts again from the
            start-up run at the REF edge they place. REF's edges count where they cross vdd/2.

The transistor run's figures. The words the logic reads at each CKR and the code it drives
are read from the waveform; the logic's bit-exact reference (model.controller), stepped on
those words, gives the loop's own phase error e at each REF edge (LSB = Tc/8, e = ref - theta
> 0: the DCO lags). The count is checked exactly: each cycle's cnt_r step against the CKC
rising edges counted in the waveform between the CKC edges that make successive CKRs (the
edge nearest CKR less the fit's CKR delay). A reference cycle is in lock when |e| <= 2 LSB at
both its REF edges; spur, power and REF's distance from CKC edges are taken over the run's last
contiguous cycles in lock (whole reference cycles), and only when there are at least
TR_LOCK_MIN of them. The correction of the right sign is one of a phase error: at the logic's
first used sample, with error e0, the code moves in e0's sign (e0 > 0, the DCO lags, the code
rises), and the mean |e| over the run's last three known edges is below |e0|.

Figures (name = number; from the schematic, the TA from its extracted layout where the
configuration names it):
  lock_err_ps            settle: peak-to-peak over the last 32 reference cycles of the time
                         from each reference edge to the nearest I edge, unwrapped
  pull_in_mhz            settle: |DCO frequency in the first reference cycle once the logic
                         drives its band and preset - locked frequency| (the first whole
                         cycle from the first REF edge after the CKR that applies them)
  ref_ckc_distance_lsb   settle: least distance of REF from a CKC edge over the hold, TDC LSB
  settle_t_ref0_ns       settle: its first REF edge, with settle_e_predicted_lsb (the logic's
                         first error predicted there) and settle_seam_distance_tc (the first REF
                         edge after band and preset apply, from the seam, predicted)
  tr_count_err_max       transistor: largest |cnt_r step - FCW/2| over the cycles in lock (row
                         lock_transistors_count)
  tr_count_vs_edges_max  transistor: largest |cnt_r step - CKC edges counted| over every cycle
                         whose two CKRs the run holds; any miss fails the run; tr_count_cycles
                         how many
  tr_correction_ok       transistor: 1 for a correction of the right sign of a phase error (the
                         rule above), else 0; with tr_e_first_lsb (the error the logic saw at
                         its first used sample), tr_e_end_lsb (the mean |e| over the last
                         three), tr_code_step_first (the code's move there), tr_e_predicted_lsb
                         (what the choice of T_REF0 predicted), tr_t_ref0_ns
  tr_lock_cycles         transistor: reference cycles in the window of lock
  ref_spur_dbc           transistor, over that window: larger spur at +-100 MHz from the I
                         carrier, FFT of ip - in; ref_spur_resolution_mhz = 100 MHz / cycles
  power_mw               transistor, over that window: both supplies
  tr_ref_ckc_distance_lsb  transistor, over that window: least distance of REF from a CKC edge
  tr_dac_preset, tr_dac_end, tr_logic_dac_mismatch (edges where the logic's bit-exact reference
                         drives another code than the run's logic), tr_count_step_min/max;
                         the pilot's calibration: tr_switch_latency_ns (CKR 1 to the ring's
                         new frequency), tr_f_reset_mhz (the ring at the reset band, against
                         tr_f_reset_startup_mhz from the fit and the start-up runs),
                         tr_f_preset_pilot_mhz (the settled preset, the pilot's last ns)
  step_err_pct           settle and model: the model (model/) run from the settling run's own
                         start (before REF's phase step) on the run's REF edges, the largest
                         difference of the two phase-error responses as a
                         share of the run's largest (`model_agreement`), the model's TDC the
                         fit's, its loop latency the run's own (CKR's rise to the DAC bits'
                         change); with it settle_step_ns and settle_step_ps (REF's step: its
                         edge and size), model_logic_dac_mismatch, model_step_lsb,
                         model_settled_offset_lsb, model_latency_ns, model_start_residue_tc
and the set-up figures (band, code, K_D, f0, the seam and CKR delay, the start-up's codes and
frequencies) and the seconds of each part (wall clock: fit_s, the fit stage, and tdc_fit_s, its
TDC part; settle_s, startup_s, pilot_s and transistor_s, each run's own; ngspice's analysis
time: startup_sim_s, settle_sim_s, tr_pilot_sim_s, transistor_sim_s).  `--behav all` runs one loop on behavioural blocks alone
(development: the first closure of the loop; its f0 from an open-loop offset run);
--transistor-only leaves out the settling run, --skip-transistor the start-up and transistor
runs.  Any failed step exits non-zero, and so does a transistor run with fewer than
TR_LOCK_MIN cycles in lock or a count that misses.
"""
import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))      # first: the model package, not benches/model.py
import spice  # noqa: E402
import measure  # noqa: E402
import tdc  # noqa: E402
from logic import LATENCY_S  # noqa: E402
from model.controller import Controller  # noqa: E402
from model.dco import dco_law_fit  # noqa: E402
from model.figures import phase_error_lsb, step_err_pct  # noqa: E402
from model.loop import run_loop as model_run_loop  # noqa: E402
from model.plant import Plant, Words  # noqa: E402
from model.tdc import MeasuredTdc, gray  # noqa: E402

FCW = 40                 # 4.0 GHz channel, the architecture's top channel
F_REF_HZ = 100e6
T_REF_S = 1 / F_REF_HZ
T_REF0_S = 3.37e-9       # offset run and --behav all: first REF edge, an arbitrary phase; the
                         # settling run on the fits places its own (`choose_settle_t_ref0`)
T_RSTN_S = 20e-9         # settling and offset runs: reset release (behavioural ring: no start-up)
CONFIG_CYCLES = 3        # reset releases through two flops on CKR, then band and preset apply
SETTLE_CYCLES = 22       # reference cycles to settle after the configuration applies
HOLD_CYCLES = 32         # locked hold measured by the rows
SETTLE_STEP_REF = 8      # settling run: REF's phase steps at this REF edge after RSTN's release,
                         # counted from 0 (five cycles after band and preset apply, 18 before
                         # the hold)
SETTLE_STEP_LSB = 3      # settling run: the step, REF later by 3 LSB (a quarter DCO period each)
DAC_OFFSET = 12          # settle preset above the fitted code: >= 2 MHz at ~0.35 MHz a code
TR_CYCLES = 10           # transistor run: reference cycles after the priming (the specification's ten)
TR_LOCK_MIN = 4          # transistor run: least cycles in lock for spur, power and distance
TR_LOCK_LSB = 2.0        # a cycle in lock: |e| <= 2 LSB at both its REF edges (DR4's bound)
TR_E_FIRST_LSB = (2.0, 3.0)   # the phase error sought at the logic's first sample (|e|)
TR_E_FIRST_SIGN = 1      # the first error's sign at every corner: the DCO lags (a start with it
                         # leading, -1.5 LSB at slow, did not correct within the ten cycles with
                         # 60 or 140 ns of warm-up: a listed miss, failure note "the transistor
                         # run at slow: a start with the DCO leading does not correct")
WINDOW_CLEAR_TC = 0.125  # transistor run: REF's edges up to the logic's first sample this far
                         # (1 LSB, the pilot's prediction error at slow) from the retimer's late
                         # window on both its sides: residue r in [m, 1 + seam - m]
T_REF0_RANGE_S = (2.0e-9, 3.0e-9)  # transistor run: where its first REF edge may lie (two Tc)
T_REF0_STEP_S = 2e-12
PILOT_AFTER_S = 14e-9    # transistor run's pilot: from its first REF edge to REF 1 + this; after
                         # the band's step the ring settles at the preset within ~10 ns (tt, slow)
PILOT_FIT_S = 6e-9       # pilot: the reset band's line over the CKC edges this long before CKR 1
PILOT_SETTLE_S = 1.5e-9  # pilot: the switch's line from this long after the ring leaves the reset
PILOT_SWITCH_S = 2.5e-9  # pilot: the switch's line over this long: four CKC edges at least, for
                         # CKC periods up to 0.62 ns (2 ns held only three of 0.51 ns at fast)
PILOT_TAIL_S = 4e-9      # pilot: the settled preset's frequency over its last this long
REF_MID_S = 15e-12       # REF crosses vdd/2 this long after its pulse starts (30 ps edges)
SETTLE_PHI0_CKC = -0.10  # settling run: CKC's phase at t = 0 on the reset band's line (the ring's
                         # phase starts at 0; its band and code reach their reset values within
                         # the first cycle): -0.095 at tt, -0.105 at slow
SETTLE_SWITCH_S = 80e-12  # settling run: CKR to the ring's new frequency (kit buffers, the DAC's
                          # 20 ps): the settling runs' lines meet 75 ps (tt), 87 ps (slow) after
SETTLE_E_FIRST_LSB = (2.0, 4.0)  # settling run: the logic's first error sought (|e|)
SETTLE_MARGIN_TC = 0.03  # settling run: the prediction's residue error, twice what it was on the
                         # settling runs at tt and slow (0.013, 0.015 Tc)
KP, KI = 9, 4            # architecture "Loop and budgets": Kp ~ 9, Ki ~ 1/4 (4/16)
TRIM_BEHAV = 8           # --behav all: 8 ones, G = 8 (no transistor TDC to fit a trim on)
OFFSET_DF_HZ = 25e6      # offset run: residue walks 25 MHz x 10 ns = 1/4 DCO cycle a cycle
OFFSET_CYCLES = 10
KD_SPAN = 64             # codes either side of the fitted code for K_D
STEPS_PER_DCO_CYCLE = 50
L_SUPPLY_H, R_SUPPLY_OHM = 1e-9, 0.2
START_CYCLES = 4         # start-up run: 40 ns from its operating point; the thermal nodes
                         # settle with ~10 ns here (tt: the ring's HBT 4.8, 5.3, 5.6 K up at
                         # 16, 24, 36 ns), the c2c's self-bias with ~4 ns
START_TRIM_CYCLES = 2    # start-up run again from there at the code the warm ring asks
TR_START_CYCLES = 4      # transistor run: reset release (two CKR edges), a count step on the
                         # preset band, the priming sample; then TR_CYCLES corrections
CHAIN = ("xbias", "xdac", "xdco", "xwop", "xwon", "xdiv", "xc2c_i", "xc2c_q", "xwckq")
SETTLE_BEHAV = ["c2c", "counter", "dac", "dco", "div"]
RESET_BAND, RESET_DAC = 16, 512   # the logic's outputs until the configuration applies
# architecture values for the behavioural oscillator when nothing is fitted (--behav all)
ARCH_FIT = {"band": 9, "code": 512, "f_hz": 4.0e9, "kd_hz": 0.35e6, "k_band": 0.035}


def bits_of(w, prefix, n, times, vdd):
    """Binary words (LSB first bits v(xpll.<prefix>k)) sampled at times."""
    t = w["time"]
    out = np.zeros(len(times), dtype=int)
    for k in range(n):
        v = np.interp(times, t, measure.waveform(w, f"v(xpll.{prefix}{k})")[1])
        out |= (v > vdd / 2).astype(int) << k
    return out


def gray_to_bin(g):
    """Binary of a 6-bit Gray word: b5 = g5, b_k = b_(k+1) xor g_k."""
    b = np.array(g)
    shift = b >> 1
    while np.any(shift):
        b ^= shift
        shift >>= 1
    return b


def run_folder(run, name):
    """A sub-folder of the bench's run folder with the kit's .spiceinit."""
    sub = Path(run) / name
    sub.mkdir(exist_ok=True)
    shutil.copy(Path(run) / ".spiceinit", sub / ".spiceinit")
    return sub


def build_logic(folder, band, preset, f0, trim, kp=KP, ki=KI):
    """Compile the logic for d_cosim (Icarus) into folder with its configuration built in: the
    forcing mode (band, trim, integrator preset and f0 given; no band search, no trim), so the
    loop starts near lock at once. FCW is not built in: the logic reads the top's FCW pins."""
    src = [ROOT / "rtl" / n for n in ("logic_cosim.sv", "skaqpll_logic.sv",
                                      "skaqpll_watchdog.sv", "skaqpll_gain_est.sv")]
    cfg = {"KP": kp, "KI": ki, "BAND": band, "TRIM": trim,
           "DAC": int(np.clip(preset, 0, 1023)), "F0": f0,
           "FORCE_BAND": 1, "SKIP_SEARCH": 1, "FORCE_TRIM": 1, "FORCE_DAC": 1}
    subprocess.run(["iverilog", "-g2012", "-s", "logic_cosim", "-o", "logic_cosim.vvp"]
                   + [f"-Plogic_cosim.{k}={v}" for k, v in cfg.items()]
                   + [str(s) for s in src], cwd=folder, check=True)


def netlist_without(netlist, behav, folder):
    """The cells' netlist less the subcircuits that behavioural models replace."""
    out, skip = [], False
    for ln in Path(netlist).read_text().splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt") and low.split()[1] in behav:
            skip = True
        if not skip:
            out.append(ln)
        if low.startswith(".ends") and skip:
            skip = False
    p = Path(folder) / "cells_transistor.spice"
    p.write_text("\n".join(out) + "\n")
    return p


def package_supplies(vdd, vcc):
    """vcc and vdd from their sources through the package, 1 nH + 0.2 ohm each, to vcc_pin and
    vdd_pin (the supply currents are i(vvcc) and i(vvdd))."""
    return "\n".join(f"V{n} {n}_src 0 {v}\nL{n} {n}_src {n}_l {L_SUPPLY_H}\n"
                     f"R{n} {n}_l {n}_pin {R_SUPPLY_OHM}" for n, v in (("vcc", vcc), ("vdd", vdd)))


def fcw_pins(vdd):
    """The FCW pins' sources: the channel's bits, bit 0 first, static from a 1 kohm driver."""
    return "\n".join(f"Vfcw{k} fcw{k}_src 0 {vdd if (FCW >> k) & 1 else 0}\n"
                     f"Rfcw{k} fcw{k}_src fcw{k} 1k" for k in range(6))


def ref_source(t_ref0_s, t_stop_s, vdd, step=None):
    """REF's source line: 100 MHz, 30 ps edges, 50 %, first edge at t_ref0_s; step = (k, s):
    every rising edge from the k-th after t_ref0_s on (k = 0 the first) comes s later (a
    reference phase step), as a PWL."""
    if step is None:
        return f"Vref ref_src 0 PULSE(0 {vdd} {t_ref0_s} 30p 30p {T_REF_S / 2 - 30e-12} {T_REF_S})"
    k_step, s_step = step
    pts = ["0 0"]
    for k in range(int((t_stop_s - t_ref0_s) / T_REF_S) + 2):
        t = t_ref0_s + k * T_REF_S + (s_step if k >= k_step else 0.0)
        pts.append(f"{t:.6e} 0 {t + 30e-12:.6e} {vdd} {t + T_REF_S / 2:.6e} {vdd} "
                   f"{t + T_REF_S / 2 + 30e-12:.6e} 0")
    return "Vref ref_src 0 PWL(" + "\n+ ".join(pts) + ")"


def settle_step(t_ref0_s, t_rstn_s):
    """The settling run's reference phase step as ref_source's (k, s): SETTLE_STEP_LSB later
    from the SETTLE_STEP_REF-th REF edge after RSTN's release."""
    k0 = int(np.ceil((t_rstn_s - t_ref0_s) / T_REF_S))
    return k0 + SETTLE_STEP_REF, SETTLE_STEP_LSB / (4 * FCW * F_REF_HZ)


def loop_deck(header, netlist, behav, folder, fit, t_stop_s, vdd, vcc, t_rstn_s, save,
              start=None, t_ref0_s=T_REF0_S, ref_step=None):
    """The loop deck: the top cell, its supplies, REF (first edge at t_ref0_s; a phase step
    ref_step, see `ref_source`) and RSTN;
    `behav` blocks behavioural, each from behav/<name>.sp unless folder holds its fitted copy
    (<name>_fit.sp: the counter, written by `counter_copy`).

    start: None starts from the operating point; or a file of .ic lines (a start-up run's
    node voltages): the whole transistor deck finds no operating point of its own (the ring's
    balanced point, the counter's dynamic nodes), so the operating point is taken with the
    analog chain held where the start-up run left it, HBTs warm (ngspice holds .ic nodes while
    it solves the operating point, then lets them go), the CMOS blocks with RSTN low, which
    clears them; 1 Gohm from every node to ground (option rshunt: 1 nA a volt, a time constant
    of 5 us on a 5 fF node against the run's 0.15 us) gives the dynamic nodes a path at the
    operating point, which without it does not converge (gmin and source stepping fail,
    failure note "The transistor run's start from a start-up run: what did not work on the way"). A start by uic is no way round: .ic cannot reach the devices' internal
    nodes."""
    models = [f".include {netlist_without(netlist, behav, folder)}"]
    for b in behav:
        fitted = Path(folder) / f"{b}_fit.sp"
        models.append(f".include {fitted if fitted.exists() else ROOT / 'behav' / (b + '.sp')}")
    t_step = 1 / (FCW * F_REF_HZ) / STEPS_PER_DCO_CYCLE
    t_ref0 = t_ref0_s
    params = (f".param dco_f_hz={fit['f_hz']:.6e} dco_code_ref={fit['code']} "
              f"dco_kd_hz={fit['kd_hz']:.6e} dco_band_ref={fit['band']} "
              f"dco_k_band={fit['k_band']:.5f}")
    return f"""* loop: skaqpll closed loop, FCW {FCW}
.include {header}
{chr(10).join(models)}
.include {spice.STDCELL}
.include {ROOT / "blocks" / "skaqpll.sp"}
* the behavioural oscillator's fit at this corner (used only where dco is behavioural)
{params}
* supplies through the package: 1 nH + 0.2 ohm each, the IP's own decoupling inside the top
{package_supplies(vdd, vcc)}
* REF: 100 MHz CMOS, 30 ps edges, 50 %, from a 50 ohm driver
{ref_source(t_ref0, t_stop_s, vdd, ref_step)}
Rref ref_src ref 50
* RSTN released once the ring and the counter run
Vrstn rstn_src 0 PWL(0 0 {t_rstn_s} 0 {t_rstn_s + 100e-12} {vdd})
Rrstn rstn_src rstn 1k
* FCW: the channel, static on the top's FCW pins (the counter's and the logic's)
{fcw_pins(vdd)}
* the lane loads stand in as 20 fF on each output until the repeaters are built
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Xpll ref rstn fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ip in qp qn vcc_pin vdd_pin 0 skaqpll
{f".include {start}" if start else ""}
.tran {t_step} {t_stop_s} 0 {t_step}
.control
set num_threads=1
option method=trap
{"option rshunt=1e9" if start else ""}
save {save}
run
write loop.raw
rusage all
.endc
.end
"""


SAVE_BASE = "v(ref) v(ip) v(in) v(xpll.ckc) v(xpll.ckr) i(vvcc) i(vvdd) v(vcc_pin) v(vdd_pin)"
SAVE_WORDS = " ".join(f"v(xpll.r{k}) v(xpll.t{k})" for k in range(6)) + " v(xpll.ovf) " + \
    " ".join(f"v(xpll.c{k})" for k in range(10))


def run_loop(run, name, header, netlist, behav, fit, logic, t_stop_s, t_rstn_s, words=False,
             start=None, t_ref0_s=T_REF0_S, counter=None, ref_step=None):
    """One loop run in its own folder; returns its waveforms and simulation seconds.
    start: the .ic lines of a start-up run, or None (see loop_deck); counter: the text of a
    fitted behavioural counter, written into the folder as counter_fit.sp; ref_step: REF's
    phase step (`ref_source`)."""
    c = spice.corner()
    folder = run_folder(run, name)
    if counter is not None:
        (folder / "counter_fit.sp").write_text(counter)
    build_logic(folder, **logic)
    deck = folder / "loop.sp"
    if start:
        (folder / "start.ic").write_text("\n".join(start) + "\n")
        start = folder / "start.ic"
    deck.write_text(loop_deck(header, netlist, behav, folder, fit, t_stop_s, float(c["vdd"]),
                              float(c["vcc"]), t_rstn_s,
                              SAVE_BASE + (" " + SAVE_WORDS if words else ""), start,
                              t_ref0_s, ref_step))
    log = spice.run(deck, folder)
    secs = [float(ln.split("=")[1]) for ln in log.splitlines()
            if ln.strip().startswith("Total analysis time")]
    return spice.read_raw(folder / "loop.raw"), (secs[0] if secs else float("nan"))


def chain_instances(top_text):
    """The top cell's instance lines of the analog chain (CHAIN, the decoupling and the kit
    buffers of band and dac), continuation lines joined, and the nets they name."""
    body = tdc.top_lines(top_text)
    keep = [ln for ln in body if ln.split()[0].lower() in CHAIN or
            ln.split()[0].lower().startswith(("xdc", "xbuf_b", "xbuf_c"))]
    missing = [n for n in CHAIN if n not in {ln.split()[0].lower() for ln in keep}]
    if missing:
        raise spice.SimError(f"the top cell has no instance {', '.join(missing)}")
    nets = set()
    for ln in keep:
        nets.update(tok.lower() for tok in ln.split()[1:] if "=" not in tok)
    return keep, nets


def chain_deck(header, netlist, folder, band, code, t_stop_s, vdd, vcc, warm=False):
    """The start-up run's deck: the top's analog chain alone (bias, dac, dco, div, both c2c,
    their wires, the decoupling, the band and dac buffers held at band and code), inside a
    cell instanced as xpll so that its node names are the top's; the supplies through the
    package as in the loop deck; CKC loaded as the counter loads it (the c2c's dummy load, 16 fF)
    and ib_ta by the TA's bias diode. It starts from an operating point (the dco bench's node
    voltages as guesses), the ring started by 2 fF more wire on op than on on (an .ic kick on
    the ring stops the operating point at fast, failure note "dco: the kicked points' operating point failed at fast"), or (warm) from the node
    voltages of a start-up run before it (.ic lines in chain_start.ic, held while the
    operating point is solved), and ends by writing every node voltage, the HBTs' thermal
    nodes included (wrnodev writes the nodes of the netlist, not the devices' own internal
    nodes, so a start by uic from them fails at once: the operating point fills those in)."""
    keep, _ = chain_instances((ROOT / "blocks" / "skaqpll.sp").read_text())
    bits = [f"Va_b{k} a_b{k} vss {vdd if (band >> k) & 1 else 0}" for k in range(5)]
    bits += [f"Va_c{k} a_c{k} vss {vdd if (code >> k) & 1 else 0}" for k in range(10)]
    t_step = 1 / (FCW * F_REF_HZ) / STEPS_PER_DCO_CYCLE
    start = ".include chain_start.ic" if warm else ".include chain_nodeset.ic"
    asym = "" if warm else ("* the first run's start: one asymmetry\n"
                            "Xstart_wop op vss cparasitic c=2f")
    return f"""* loop: start-up run of the analog chain, band {band}, dac {code}
.include {header}
.include {netlist_without(netlist, ['counter', 'residue', 'ta'], folder)}
.include {spice.STDCELL}
.subckt skaqpll_chain ip in qp qn vcc vdd vss
{chr(10).join(keep)}
{chr(10).join(bits)}
* CKC's load in the counter: the c2c's dummy carries the same (10 fF and an inverter's gate)
Xckc_load ckc vss cparasitic c=16f
{asym}
* ib_ta ends in the TA's bias diode and its source switch (the TA's XMD and XMDS)
XMta_d ib_ta ib_ta ta_sd vss sg13_lv_nmos w=24u l=2u ng=40 as=4.18p ad=4.18p ps=38.5u pd=38.5u
XMta_s ta_sd vdd vss vss sg13_lv_nmos w=20u l=0.13u ng=40 as=3.49p ad=3.49p ps=34.4u pd=34.4u
.ends
{package_supplies(vdd, vcc)}
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Xpll ip in qp qn vcc_pin vdd_pin 0 skaqpll_chain
{start}
.tran {t_step} {t_stop_s} 0 {t_step}
.control
set num_threads=1
option method=trap
save v(ip) v(in) v(xpll.ckc) i(vvcc) i(vvdd) v(xpll.xdco.x1.xqp.t)
run
write chain.raw
wrnodev chain_nodes.tmp
rusage all
.endc
.end
"""


def chain_nodeset(dco_nodes, nets):
    """The dco bench's node voltages (its start-up run) as .nodeset guesses in the top's
    names: its cells' nodes under xpll (xc2ci, xc2cq are the top's xc2c_i, xc2c_q), its nets
    that the chain shares; its bit drivers and own supplies are left out."""
    rename = {"xc2ci": "xc2c_i", "xc2cq": "xc2c_q"}
    out = []
    for ln in Path(dco_nodes).read_text().splitlines():
        if not ln.startswith(".nodeset v("):
            continue
        node, val = ln[len(".nodeset v("):].split(")", 1)
        head, _, rest = node.partition(".")
        if rest and head in ("xbias", "xdac", "xdco", "xdiv", "xc2ci", "xc2cq"):
            out.append(f".nodeset v(xpll.{rename.get(head, head)}.{rest}){val}")
        elif not rest and node in nets and not re.fullmatch(r"[bc]\d", node) \
                and node not in ("ip", "in", "qp", "qn"):
            out.append(f".nodeset v(xpll.{node}){val}")
        elif node in ("ip", "in", "qp", "qn"):
            out.append(f".nodeset v({node}){val}")
    if len(out) < 100:
        raise spice.SimError(f"{dco_nodes}: only {len(out)} node voltages to guess from")
    return out


def chain_ic(wrnodev_file, nets):
    """The start-up run's last node voltages as .ic lines of the transistor run: the chain's
    nodes under xpll (its nets and the inside of its instances, thermal nodes included) and the
    supply pins and outputs; the chain's own bit sources and loads are left out (the logic's
    bridges and the counter drive those nodes in the top), and so are the nodes between the
    package inductors and their sources: an inductor is a short at the operating point, so a
    node held there a few uV off its source puts a huge current in it at the first step."""
    inst = {ln.split()[0].lower() for ln in
            chain_instances((ROOT / "blocks" / "skaqpll.sp").read_text())[0]}
    out = []
    for ln in Path(wrnodev_file).read_text().splitlines():
        if not ln.startswith(".ic v("):
            continue
        node = ln[len(".ic v("):].split(")", 1)[0]
        if node in ("ip", "in", "qp", "qn", "vcc_pin", "vdd_pin"):
            out.append(ln)
            continue
        if not node.startswith("xpll."):
            continue
        rest = node[len("xpll."):]
        head = rest.split(".", 1)[0]
        if ("." not in rest and rest in nets and not rest.startswith("a_")) or \
                ("." in rest and head in inst):
            out.append(ln)
    thermal = [ln for ln in out if ln.startswith(".ic v(xpll.xdco.") and ".t)" in ln]
    if len(out) < 200 or not thermal:
        raise spice.SimError(f"{wrnodev_file}: {len(out)} node voltages of the chain, "
                             f"{len(thermal)} thermal nodes: the start-up run wrote too few")
    return out


def startup_run(run, header, netlist, band, code, cycles, warm=None, name="startup"):
    """A start-up run: the analog chain at band and code for `cycles` reference cycles, from
    its operating point, or from warm = the .ic lines of the one before; returns (.ic lines
    for the top, the DCO frequency over its last reference cycle, its waveforms, simulation
    seconds)."""
    c = spice.corner()
    folder = run_folder(run, name)
    _, nets = chain_instances((ROOT / "blocks" / "skaqpll.sp").read_text())
    if warm:
        (folder / "chain_start.ic").write_text("\n".join(warm) + "\n")
    else:
        dco_nodes = Path(run) / "dco_nodes.ic"
        if not dco_nodes.exists():
            raise spice.SimError(f"no {dco_nodes}: the fit's dco runs write it")
        (folder / "chain_nodeset.ic").write_text("\n".join(chain_nodeset(dco_nodes, nets))
                                                 + "\n")
    deck = folder / "chain.sp"
    deck.write_text(chain_deck(header, netlist, folder, band, code, cycles * T_REF_S,
                               float(c["vdd"]), float(c["vcc"]), warm=bool(warm)))
    log = spice.run(deck, folder)
    secs = [float(ln.split("=")[1]) for ln in log.splitlines()
            if ln.strip().startswith("Total analysis time")]
    w = spice.read_raw(folder / "chain.raw")
    ic = chain_ic(folder / "chain_nodes.tmp", nets)
    t = w["time"]
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", min_count=20, name="I")
    f_hz = 2 * measure.frequency_hz(i_edges[i_edges >= t[-1] - T_REF_S], name="I")
    return ic, f_hz, w, (secs[0] if secs else float("nan"))


def warm_start(run, header, netlist, fit):
    """The transistor run's start: the analog chain at the fitted band and at the code c1 the
    fit puts on the channel, START_CYCLES from its operating point, giving f1; the dco bench
    reads each point a few ns after its operating point, before the HBTs warm, so f1 misses
    the channel; the code c2 = c1 - (f1 - f_channel) / K_D (the fit's), and the chain runs
    START_TRIM_CYCLES more from there, giving f2; the warm gain K_w = (f1 - f2) / (c1 - c2)
    (the fit's K_D when c1 = c2 or the slope is not positive) then sets the preset
    c2 - (f2 - f_channel) / K_w, within a few codes of c2, where the chain was left. Returns a
    dict: ic (.ic lines for the top), preset, kd_warm_hz, warm_ratio (f1 over the fit's line at
    c1: the warm ring's error), ckc_end_s (the warm run's CKC rising edges less its end time:
    the transistor run's t = 0), figures."""
    f_target = FCW * F_REF_HZ
    kd = fit["kd_hz"]
    c1 = int(np.clip(fit["code"] + round((f_target - fit["f_hz"]) / kd), 0, 1023))
    ic, f1, _, s_a = startup_run(run, header, netlist, fit["band"], c1, START_CYCLES)
    c2 = int(np.clip(c1 - round((f1 - f_target) / kd), 0, 1023))
    ic, f2, w, s_b = startup_run(run, header, netlist, fit["band"], c2, START_TRIM_CYCLES,
                                 warm=ic, name="startup_warm")
    kw = (f1 - f2) / (c1 - c2) if c1 != c2 else kd
    kw = kw if kw > 0 else kd
    preset = int(np.clip(c2 - round((f2 - f_target) / kw), 0, 1023))
    t = w["time"]
    ckc = measure.edges(t, w["v(xpll.ckc)"], float(spice.corner()["vdd"]) / 2, "rise",
                        min_count=20, name="CKC (start-up)")
    return {"ic": ic, "preset": preset, "kd_warm_hz": kw,
            "warm_ratio": f1 / (fit["f_hz"] + kd * (c1 - fit["code"])),
            "ckc_end_s": ckc[ckc >= t[-1] - T_REF_S] - t[-1],
            "fig": {"tr_start_code_f_mhz": f1 / 1e6, "tr_start_code": c1, "tr_warm_code": c2,
                    "tr_warm_code_f_mhz": f2 / 1e6, "tr_kd_warm_mhz_per_lsb": kw / 1e6,
                    "tr_preset": preset, "startup_sim_s": s_a + s_b}}


class CkcPhase:
    """A CKC phase in cycles, rising edge n at phase n, in parts: phi0 at t = 0 and f_a (Hz)
    up to t_switch; after it, the phase increments that a pilot measured since its own switch
    (after = (tau_s, dphi): dphi cycles tau_s after the switch, both increasing from 0), then
    f_b beyond the last of them. Without `after`, f_b from the switch on (a straight line)."""

    def __init__(self, phi0, f_a_hz, f_b_hz, t_switch_s=float("inf"), after=None):
        self.phi0, self.f_a, self.f_b, self.t_sw = float(phi0), float(f_a_hz), float(f_b_hz), \
            float(t_switch_s)
        tau, dphi = ([0.0], [0.0]) if after is None else after
        self.tau = np.asarray(tau, dtype=float)
        self.dphi = np.asarray(dphi, dtype=float)
        if self.tau.size != self.dphi.size or self.tau[0] != 0 or self.dphi[0] != 0 or \
                np.any(np.diff(self.tau) <= 0) or np.any(np.diff(self.dphi) <= 0):
            raise measure.MeasureError("CKC phase: the increments after the switch must start "
                                       "at 0 and increase")

    def at(self, t_s):
        if t_s <= self.t_sw:
            return self.phi0 + self.f_a * t_s
        x = t_s - self.t_sw
        base = self.phi0 + self.f_a * self.t_sw
        if x <= self.tau[-1]:
            return base + float(np.interp(x, self.tau, self.dphi))
        return base + self.dphi[-1] + self.f_b * (x - self.tau[-1])

    def time_of(self, phi):
        """The instant at which the phase reaches phi."""
        phi_sw = self.at(self.t_sw) if np.isfinite(self.t_sw) else float("inf")
        if phi <= phi_sw:
            return (phi - self.phi0) / self.f_a
        d = phi - phi_sw
        if d <= self.dphi[-1]:
            return self.t_sw + float(np.interp(d, self.dphi, self.tau))
        return self.t_sw + self.tau[-1] + (d - self.dphi[-1]) / self.f_b


def tdc_words(ph, t_ref_s, mtdc, trim):
    """The counter and TDC at a REF edge from a CKC phase (CkcPhase) and the TDC fit
    (model.tdc.MeasuredTdc): (n, f, ovf, r, CKR's instant). n and the residue r (Tc) as the fit
    takes them, n = ceil(phi_c + seam); the crossing t(r Tc) after the edge E0 that makes CKR;
    the fine code counts the CKC phase from E0 to the crossing, f = floor(dphi - beta), ovf when
    dphi + 1.5 passes the time-out (the clock may change within the cycle)."""
    phi = ph.at(t_ref_s)
    tc = 1.0 / (ph.f_a if t_ref_s < ph.t_sw else ph.f_b)
    n, r = mtdc.count_residue(phi, tc)
    e0 = ph.time_of(n)
    dphi = ph.at(e0 + mtdc.crossing_s(r * tc, trim)) - n
    timeout = FCW // 2 - 4
    if dphi + 1.5 > timeout:
        f, ovf = timeout, 1
    else:
        f, ovf = int(np.floor(dphi - mtdc.beta)), 0
    return n, f, ovf, r, e0 + mtdc.ckr_delay_s(r, tc)


def predict_first_error(t_ref0_s, phi0, f_reset_ckc_hz, f_lock_ckc_hz, mtdc, cfg,
                        latency_s=LATENCY_S, cycles=8, after=None, residues=None):
    """The phase error (LSB) that the logic sees at its first used sample when the first REF
    edge comes at t_ref0_s: the CKC phase phi0 at t = 0, at f_reset_ckc_hz (the logic's reset
    band and code) until the configuration applies (CKR 1, the second after RSTN's release,
    plus the latency), after it the pilot's increments (`after`, see CkcPhase) and
    f_lock_ckc_hz beyond them; the counter's words at each REF edge (`tdc_words`), taken where
    REF crosses vdd/2, REF_MID_S after the pulse starts, as the TDC fit reads its residues; the
    logic's bit-exact reference stepped on them (at CKR j the words of REF j - 1, the cleared
    registers at CKR 0). Returns (e in LSB, the REF edge it primed on), or
    (nan, -1) when it does not sample within `cycles`; a list given as `residues` receives the
    residue (Tc) at each REF edge."""
    ph = CkcPhase(phi0, f_reset_ckc_hz, f_lock_ckc_hz)
    t_ref = t_ref0_s + T_REF_S * np.arange(cycles)
    ckr1 = tdc_words(ph, t_ref[1] + REF_MID_S, mtdc, cfg["trim_cfg"])[4]
    ph = CkcPhase(phi0, f_reset_ckc_hz, f_lock_ckc_hz, ckr1 + latency_s, after)
    w = [tdc_words(ph, t + REF_MID_S, mtdc, cfg["trim_cfg"]) for t in t_ref]
    if residues is not None:
        residues.extend(x[3] for x in w)
    words = [(0, 0, 0)] + [x[:3] for x in w]
    ctl = Controller(cfg)
    primed_at = -1
    for j, (n, f, ovf) in enumerate(words):
        primed = ctl.primed
        out = ctl.step(gray(n), gray(n + f), ovf)
        if not primed and ctl.primed:
            primed_at = j - 1
        if primed and out["valid"]:
            return out["e"] / 2.0, primed_at
    return float("nan"), -1


def pilot_phase(ckc_rises_s, ckr1_s, t_end_s, fit_s=PILOT_FIT_S, settle_s=PILOT_SETTLE_S,
                switch_s=PILOT_SWITCH_S, tail_s=PILOT_TAIL_S):
    """The CKC phase of a pilot run in the prediction's parts. The reset band and code: a
    straight line through its CKC rising edges (edge j at phase j) over fit_s before CKR 1.
    The switch: where that line meets the line through the edges over switch_s from settle_s
    after the first edge that leaves the reset line by a tenth of a cycle. After the switch:
    the pilot's own phase increments over the reset line's phase at the switch, at each of its
    edges (the ring's settling at the preset, which a straight line misses: after the band's
    step it runs tens of MHz off for some ns), and beyond the pilot's end the frequency of a
    line through its last tail_s (the settled preset). Returns (phi0, f_reset, f_lock, latency,
    after): the first line's phase at t = 0 (the count of its edges is arbitrary, only the
    fraction matters), the two frequencies (CKC, Hz), the switch's delay after CKR 1 and the
    increments (tau_s, dphi) for CkcPhase."""
    e = np.asarray(ckc_rises_s, dtype=float)
    j = np.arange(e.size, dtype=float)
    a = (e > ckr1_s - fit_s) & (e < ckr1_s)
    if a.sum() < 4:
        raise measure.MeasureError(f"pilot: {a.sum()} CKC edges before CKR 1, 4 needed")
    f_a, c_a = np.polyfit(e[a], j[a], 1)
    late = np.flatnonzero((e > ckr1_s) & (np.abs(j - (c_a + f_a * e)) > 0.1))
    if late.size == 0:
        raise measure.MeasureError("pilot: the CKC phase never leaves the reset band's line")
    s0 = e[late[0]] + settle_s
    b = (e > s0) & (e <= min(s0 + switch_s, t_end_s))
    if b.sum() < 4:
        raise measure.MeasureError(f"pilot: {b.sum()} CKC edges after the switch, 4 needed")
    f_s, c_s = np.polyfit(e[b], j[b], 1)
    t_sw = (c_s - c_a) / (f_a - f_s)
    k = (e > t_sw) & (e <= t_end_s)
    if k.any() and j[k][0] <= c_a + f_a * t_sw and late[0] > 0:
        # at fast the ring's first edge after the switch comes early, then falls behind, and
        # the lines meet after edges that already lag the reset line: the switch is then the
        # last edge still on the reset line
        t_sw = e[late[0] - 1]
    tail = (e > t_end_s - tail_s) & (e <= t_end_s) & (e > s0 + switch_s)
    if tail.sum() < 4:
        raise measure.MeasureError(f"pilot: {tail.sum()} CKC edges in its last "
                                   f"{tail_s * 1e9:.1f} ns clear of the switch, 4 needed")
    f_b = np.polyfit(e[tail], j[tail], 1)[0]
    k = (e > t_sw) & (e <= t_end_s)
    tau = np.r_[0.0, e[k] - t_sw]
    dphi = np.r_[0.0, j[k] - (c_a + f_a * t_sw)]
    return float(c_a), float(f_a), float(f_b), float(t_sw - ckr1_s), (tau, dphi)


def choose_t_ref0(predict, lo_s=T_REF0_RANGE_S[0], hi_s=T_REF0_RANGE_S[1],
                  step_s=T_REF0_STEP_S, band=TR_E_FIRST_LSB):
    """The first REF edge: predict(t) -> (e, priming edge); of the instants on a grid over
    [lo, hi] whose |e| lies in band, the middle of the longest run of neighbours (the one
    furthest from an instant that misses, where the prediction's own error matters least).
    Returns (t, e, the run's width in s); raises when no instant gives such an error."""
    ts = np.arange(lo_s, hi_s + step_s / 2, step_s)
    e = np.array([predict(t)[0] for t in ts])
    ok = np.isfinite(e) & (np.abs(e) >= band[0]) & (np.abs(e) <= band[1])
    if not ok.any():
        raise spice.SimError(f"no first REF edge in {lo_s * 1e9:.2f}..{hi_s * 1e9:.2f} ns gives "
                             f"|e| of {band[0]}..{band[1]} LSB at the logic's first sample")
    best, run_start, best_len = 0, None, 0
    for i, v in enumerate(np.r_[ok, False]):
        if v and run_start is None:
            run_start = i
        elif not v and run_start is not None:
            if i - run_start > best_len:
                best, best_len = run_start, i - run_start
            run_start = None
    k = best + (best_len - 1) // 2
    return float(ts[k]), float(e[k]), best_len * step_s


def clear_of_window(residues_tc, seam_tc, margin_tc=WINDOW_CLEAR_TC):
    """True when every residue (Tc, as the fit takes them: r in [seam, seam + 1), seam < 0)
    keeps REF clear of the retimer's late window, the REF edges that come up to -seam after a
    CKC edge and are still taken on it with CKR late (R11): r in [margin, 1 + seam - margin],
    REF at least margin before a CKC edge and margin past the window's end."""
    r = np.asarray(residues_tc, dtype=float)
    return bool(r.size) and bool(np.all((r >= margin_tc) & (r <= 1 + seam_tc - margin_tc)))


def choose_clear_t_ref0(predict, seam_tc, lo_s=T_REF0_RANGE_S[0], hi_s=T_REF0_RANGE_S[1],
                        step_s=T_REF0_STEP_S, band=TR_E_FIRST_LSB, sign=TR_E_FIRST_SIGN):
    """The transistor run's first REF edge: predict(t, residues) -> (e, priming edge), filling
    the list residues with each REF edge's residue; of the instants whose REF edges up to the
    logic's first used sample (the priming edge and the next, residue r1) and the path the
    correction then takes, r1 to the lock point r1 - e/8 (REF moves a Tc/8 for each LSB of
    error: e > 0, the code rises and the CKC edges come earlier), are clear of the late window
    (`clear_of_window`) and whose e has the given sign, those whose |e| lies in band, the middle
    of their longest run (`choose_t_ref0`). At slow the window's near side holds a code that
    does not move (the comparator's floor and CKR's late decision): a correction that walks REF
    into it stalls. |e| of 2 LSB needs REF within about 2 codes of the seam, so where no
    clear instant reaches band's least |e|, the window comes first (the largest |e| clear of
    it). Returns (t, e, the run's width in s); raises when no instant is clear."""
    ts = np.arange(lo_s, hi_s + step_s / 2, step_s)
    clear = {}
    for t in ts:
        res = []
        e, primed = predict(t, res)
        path = res[:primed + 2] + ([res[primed + 1] - e / 8] if len(res) > primed + 1 else [])
        if np.isfinite(e) and np.sign(e) == sign and primed >= 0 and abs(e) <= band[1] and \
                len(path) == primed + 3 and clear_of_window(path, seam_tc):
            clear[float(t)] = e
    if not clear:
        raise spice.SimError(f"transistor run: no first REF edge in {lo_s * 1e9:.2f}.."
                             f"{hi_s * 1e9:.2f} ns keeps REF clear of the late window up to "
                             f"the logic's first sample")
    top = max(abs(e) for e in clear.values())
    return choose_t_ref0(lambda t: (clear.get(float(t), float("nan")), 1), lo_s, hi_s, step_s,
                         band=(min(top, band[0]), band[1]))


def behav_dco_hz(fit, band, code):
    """The behavioural oscillator's frequency (behav/dco.sp) at a band and code:
        f = f_fit (1 + K_D / f_fit (code - code_fit)) (1 + k_band (band - band_fit))."""
    return fit["f_hz"] * (1 + fit["kd_hz"] / fit["f_hz"] * (code - fit["code"])) * \
        (1 + fit["k_band"] * (band - fit["band"]))


def settle_first_edges(t_ref0_s, fit, mtdc, cfg):
    """The settling run's start predicted from the fit: its behavioural ring needs no pilot.
    CKC at half the oscillator's frequency at the reset band and code from the phase
    SETTLE_PHI0_CKC at t = 0, at the preset's after the configuration applies (the second CKR
    after RSTN's release plus SETTLE_SWITCH_S); the counter and TDC the fit's
    (`predict_first_error`, from the first REF edge after the release). Returns (e at the
    logic's first used sample in LSB, the residue's distance from the seam at the first REF
    edge after band and preset apply, in Tc: min(r - s, s + 1 - r))."""
    k0 = int(np.ceil((T_RSTN_S - t_ref0_s) / T_REF_S))
    t_first = t_ref0_s + k0 * T_REF_S
    res = []
    e, _ = predict_first_error(t_first, SETTLE_PHI0_CKC,
                               behav_dco_hz(fit, RESET_BAND, RESET_DAC) / 2,
                               behav_dco_hz(fit, cfg["band_cfg"], cfg["dac_cfg"]) / 2, mtdc, cfg,
                               SETTLE_SWITCH_S, residues=res)
    seam = mtdc.seam_s / mtdc.tc_meas_s
    r = res[2]                            # REF 2 after the release: the first after CKR 1
    return e, float(min(r - seam, seam + 1 - r))


def choose_settle_t_ref0(fit, mtdc, cfg, lo_s=T_REF0_RANGE_S[0], hi_s=T_REF0_RANGE_S[1],
                         step_s=T_REF0_STEP_S):
    """The settling run's first REF edge on `settle_first_edges`: the first REF edge after band
    and preset apply SEAM_CLEAR_TC (2 LSB) + SETTLE_MARGIN_TC or more from the seam, so that
    the model's comparison starts there; of those instants, the ones whose |e| at the logic's
    first used sample lies in SETTLE_E_FIRST_LSB, so that the comparison sees a step of that
    size; the middle of their longest run (`choose_t_ref0`). The logic seeds its accumulator
    so that its first error is set by the residue's place in the counter period: |e| of 2 LSB
    or more needs a residue within about 2 codes of the seam, so the two rules leave a narrow
    choice, and where none clear of the seam reaches SETTLE_E_FIRST_LSB's least |e| the seam
    rule comes first (the largest |e| clear of it). Returns (t, e, the run's width in s);
    raises when no instant is clear of the seam."""
    ts = np.arange(lo_s, hi_s + step_s / 2, step_s)
    pred = [settle_first_edges(t, fit, mtdc, cfg) for t in ts]
    clear = {float(t): e for t, (e, d) in zip(ts, pred)
             if np.isfinite(e) and d >= SEAM_CLEAR_TC + SETTLE_MARGIN_TC
             and abs(e) <= SETTLE_E_FIRST_LSB[1]}
    if not clear:
        raise spice.SimError("settling run: no first REF edge clear of the seam")
    top = max(abs(e) for e in clear.values())
    return choose_t_ref0(lambda t: (clear.get(float(t), float("nan")), 1), lo_s, hi_s, step_s,
                         band=(min(top, SETTLE_E_FIRST_LSB[0]), SETTLE_E_FIRST_LSB[1]))


def cycle_words(w, vdd, t_from_s):
    """cnt_r, cnt_t (binary), ovf and dac as the logic reads them at each CKR rise after
    t_from_s: sampled 0.3 ns before the edge (the output registers hold from CKR's fall)."""
    t = w["time"]
    ckr = measure.edges(t, w["v(xpll.ckr)"], vdd / 2, "rise", min_count=3, name="CKR")
    at = ckr[ckr > t_from_s] - 0.3e-9
    r = gray_to_bin(bits_of(w, "r", 6, at, vdd))
    tq = gray_to_bin(bits_of(w, "t", 6, at, vdd))
    ovf = (np.interp(at, t, measure.waveform(w, "v(xpll.ovf)")[1]) > vdd / 2).astype(int)
    dac = bits_of(w, "c", 10, at + 0.6e-9, vdd)
    return ckr[ckr > t_from_s], r, tq, ovf, dac


def dco_fit(run, header, netlist):
    """Band, code, frequency, K_D and band gain of the transistor dco near FCW x 100 MHz, and
    its frequency at the logic's reset band and code (f_reset_hz)."""
    import dco
    band, code = dco.nearest_setting(run, header, netlist, FCW * 100.0)
    code = int(np.clip(code, KD_SPAN, 1023 - KD_SPAN))
    nb = band - 1 if band > 0 else band + 1
    pts = [(band, code - KD_SPAN), (band, code), (band, code + KD_SPAN), (nb, code),
           (RESET_BAND, RESET_DAC)]
    tab = dco.sweep(run, header, netlist, pts, tag="fit")
    f_lo, f_c, f_hi, f_nb, f_reset = (tab[p][0] * 1e6 for p in pts)
    kd = (f_hi - f_lo) / (2 * KD_SPAN)
    if not kd > 0:
        raise spice.SimError(f"dco gain {kd:.4g} Hz a code is not positive at band {band}")
    return {"band": band, "code": code, "f_hz": f_c, "kd_hz": kd,
            "k_band": (f_c / f_nb - 1) / (band - nb), "f_reset_hz": f_reset}


def tdc_fit(run, header, netlist):
    """The transistor TDC at this channel's counter clock, by the tdc bench's short method
    (benches/tdc.py, measure_tdc), two decks at a time, in <run>/tdc: trim 16 at four residues,
    then the trim that their crossing gain predicts (the rule's trim), where the fit is taken."""
    t_wall = time.time()
    out = tdc.measure_tdc(FCW * F_REF_HZ / 2 / 1e6, trim=None,
                          run_dir=Path(run) / "tdc", header=header, netlist=netlist,
                          side_by_side=2)
    out["wall_s"] = time.time() - t_wall
    return out


def counter_copy(tfit, vdd):
    """The behavioural counter fitted to the TDC fit (behav/counter_gen.py): bridges at vdd/2,
    REF taken up to -seam x Tc after a CKC edge, CKR at the port the fit's delay after it."""
    sys.path.insert(0, str(ROOT / "behav"))
    import counter_gen
    tc = 1e-6 / float(tfit["f_mhz"])
    return counter_gen.counter_text(vdd, float(tfit["ckr_delay_s"]), -float(tfit["seam"]) * tc)


def tdc_f0(run, header, netlist, behav, fit, vdd):
    """Lowest fine code at trim TRIM_BEHAV, for `--behav all` (no transistor TDC to fit): the
    oscillator OFFSET_DF_HZ above the channel, the loop open (Kp = Ki = 0), the fine code
    f = cnt_t - cnt_r over OFFSET_CYCLES cycles."""
    code = fit["code"] + int(round((FCW * F_REF_HZ + OFFSET_DF_HZ - fit["f_hz"]) / fit["kd_hz"]))
    t_stop = T_RSTN_S + (CONFIG_CYCLES + OFFSET_CYCLES + 1) * T_REF_S
    w, _ = run_loop(run, "offset", header, netlist, behav, fit,
                    dict(band=fit["band"], preset=code, f0=3, trim=TRIM_BEHAV, kp=0, ki=0),
                    t_stop, T_RSTN_S, words=True)
    _, r, tq, ovf, _ = cycle_words(w, vdd, T_RSTN_S + CONFIG_CYCLES * T_REF_S)
    f = (tq - r) % 64
    f = f[ovf == 0]
    if f.size < OFFSET_CYCLES // 2:
        raise spice.SimError(f"offset run: only {f.size} cycles with a crossing")
    if np.ptp(f) < 4 or np.ptp(f) > 12:
        raise spice.SimError(f"offset run: fine codes {list(f)} do not span a counter period")
    return int(f.min()), f


def preset_index(cfg, band_ref, dac):
    """Index of the first CKR at which the logic drives its configured band (from its bit-exact
    reference) and preset (the run's code), both: the preset may equal the reset code; None
    when it never does."""
    at = np.flatnonzero((band_ref == cfg["band_cfg"]) & (dac == cfg["dac_cfg"]))
    return int(at[0]) if at.size else None


def preset_ckr_s(w, vdd, logic):
    """The CKR at whose rise the logic first drives its configured band and preset."""
    cfg = logic_config(logic)
    ckr, r, tq, ovf, dac = cycle_words(w, vdd, T_RSTN_S)
    _, band_ref, _ = replay_logic(cfg, r, tq, ovf)
    jp = preset_index(cfg, band_ref, dac)
    if jp is None:
        raise measure.MeasureError(f"settling run: the logic never drives band {cfg['band_cfg']}"
                                   f" and its preset {cfg['dac_cfg']}")
    return float(ckr[jp])


def settle_figures(w, vdd, logic):
    """lock_err_ps, pull_in_mhz, ref_ckc_distance_lsb and the settled DAC code. The first
    reference cycle is the first whole one at the configured band and preset: from the first
    REF edge after the CKR that applies them (`preset_ckr_s`)."""
    t = w["time"]
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=HOLD_CYCLES + 4, name="REF")
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", min_count=100, name="I")
    ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
    ref_run = ref[ref > preset_ckr_s(w, vdd, logic)]
    fig = {"lock_err_ps": measure.lock_err_pp_ps(ref, i_edges, HOLD_CYCLES, name="I")}
    t0, t1 = measure.cycles_window_s(ref, HOLD_CYCLES)
    f_lock = 2 * measure.frequency_hz(i_edges[(i_edges >= t0) & (i_edges <= t1)], name="I")
    first = i_edges[(i_edges >= ref_run[0]) & (i_edges <= ref_run[1])]
    fig["pull_in_mhz"] = abs(2 * measure.frequency_hz(first, name="I, first cycle") - f_lock) / 1e6
    fig["f_locked_mhz"] = f_lock / 1e6
    fig["ref_ckc_distance_lsb"] = measure.ref_distance_to_edges_lsb(ref, ckc, HOLD_CYCLES)
    ph = measure.phase_to_nearest_ps(ref, i_edges, name="I")
    ref_ph = measure.ref_edges_within_s(ref, i_edges)
    first_k = int(np.searchsorted(ref_ph, ref_run[0]))
    fig["phase_first_to_locked_ps"] = abs(ph[first_k] - np.mean(ph[-HOLD_CYCLES:]))
    _, _, _, _, dac = cycle_words(w, vdd, t0)
    fig["dac_settled"] = float(np.round(np.mean(dac)))
    return fig


def making_edges(ckc_rises_s, ckr_rises_s, ckr_delay_s):
    """Index of the CKC rising edge that makes each CKR: the edge nearest CKR less CKR's
    delay (the TDC fit's); raises when a CKR lies outside CKC's edges."""
    c = np.asarray(ckc_rises_s, dtype=float)
    k = np.asarray(ckr_rises_s, dtype=float) - ckr_delay_s
    if c.size < 2 or np.any(np.diff(c) <= 0):
        raise measure.MeasureError(f"CKC: {c.size} rising edges, not two or more increasing")
    half = 0.5 * float(np.median(np.diff(c)))
    if np.any(k < c[0] - half) or np.any(k > c[-1] + half):
        raise measure.MeasureError("CKR: an edge outside CKC's edges")
    i = np.clip(np.searchsorted(c, k), 1, c.size - 1)
    return np.where(np.abs(c[i - 1] - k) <= np.abs(c[i] - k), i - 1, i)


def count_check(ckc_rises_s, ckr_rises_s, cnt_r, ckr_delay_s):
    """The count checked exactly. cnt_r[j] is the word the logic reads at CKR j, the count
    frozen at CKR j - 1's edge, so the step cnt_r[j + 1] - cnt_r[j] (mod 64), j >= 1, must equal
    the CKC rising edges counted in the waveform from the edge that makes CKR j - 1 to the one
    that makes CKR j (`making_edges`). Returns (differences wrapped to -32..31, steps, edges
    counted), one a step."""
    r = np.asarray(cnt_r, dtype=int)
    ckr = np.asarray(ckr_rises_s, dtype=float)
    if r.ndim != 1 or r.size != ckr.size or r.size < 3:
        raise measure.MeasureError(f"count check: {r.size} words for {ckr.size} CKR edges, "
                                   f"at least 3 of each needed")
    idx = making_edges(ckc_rises_s, ckr, ckr_delay_s)
    steps = np.diff(r[1:]) % 64
    counted = np.diff(idx[:-1])
    return (steps - counted % 64 + 32) % 64 - 32, steps, counted


def lock_count_err(steps, k0, n, fcw=None):
    """Row lock_transistors_count's figure: the largest |cnt_r step - FCW/2| over the cycles in
    lock, k0 to k0 + n - 1 (`lock_window`); step i (`count_check`) is cycle i's count, from
    REF i to REF i + 1. Raises when the steps hold none of those cycles."""
    half = (FCW if fcw is None else fcw) // 2
    s = np.asarray(steps, dtype=int)[k0:k0 + n]
    if n < 1 or s.size == 0:
        raise measure.MeasureError(f"count: no count step in cycles {k0}..{k0 + n - 1}")
    d = (s - half + 32) % 64 - 32
    return float(np.abs(d).max())


def lock_window(e_lsb, bound=TR_LOCK_LSB):
    """The run's last contiguous reference cycles in lock: e_lsb[k] the phase error at REF
    edge k (nan where the logic has none); cycle k (REF k to REF k + 1) is in lock when
    |e| <= bound at both its edges. Returns (first cycle, number of cycles); (0, 0) when none."""
    e = np.asarray(e_lsb, dtype=float)
    good = np.isfinite(e) & (np.abs(np.nan_to_num(e, nan=np.inf)) <= bound)
    cyc = good[:-1] & good[1:]
    on = np.flatnonzero(cyc)
    if on.size == 0:
        return 0, 0
    last = int(on[-1])
    first = last
    while first > 0 and cyc[first - 1]:
        first -= 1
    return first, last - first + 1


def replay_outputs(cfg, r, tq, ovf):
    """The bit-exact reference stepped from reset on the run's words (as `replay_logic`), with
    its phase error at each CKR edge: (e in LSB, nan until the accumulator is primed; used, 1
    where the logic used its sample; band; dac)."""
    ctl = Controller(cfg)
    e, used, band, dac = [], [], [], []
    for a, b, o in zip(r, tq, ovf):
        primed = ctl.primed
        out = ctl.step(gray(int(a)), gray(int(b)), int(o))
        e.append(out["e"] / 2.0 if primed else np.nan)
        used.append(int(bool(primed and out["valid"])))
        band.append(out["band"])
        dac.append(out["dac"])
    return np.array(e), np.array(used), np.array(band), np.array(dac)


def phase_correction(e_lsb, used, dac, end_edges=3):
    """A correction of the right sign of a phase error. At the logic's first used sample j0,
    with error e0, the code moves by dac[j0] - dac[j0 - 1]; ok = 1 when it moves in e0's sign
    (e0 > 0: the DCO lags, so the code rises and the frequency with it) and the mean |e| over
    the last end_edges edges with an error is below |e0|; else 0 (also when e0 = 0 or no sample
    is used, or fewer than end_edges edges follow j0)."""
    e = np.asarray(e_lsb, dtype=float)
    u = np.asarray(used, dtype=int)
    d = np.asarray(dac, dtype=float)
    if not (e.size == u.size == d.size):
        raise measure.MeasureError(f"correction: {e.size} errors, {u.size} flags, {d.size} codes")
    at = np.flatnonzero(u == 1)
    if at.size == 0 or at[0] == 0:
        return {"tr_correction_ok": 0.0}
    j0 = int(at[0])
    e0 = e[j0]
    step = d[j0] - d[j0 - 1]
    known = np.flatnonzero(np.isfinite(e))
    known = known[known > j0]
    out = {"tr_e_first_lsb": e0, "tr_code_step_first": step, "tr_dac_preset": d[j0 - 1],
           "tr_dac_end": d[-1]}
    if known.size < end_edges:
        out["tr_correction_ok"] = 0.0
        return out
    e_end = float(np.mean(np.abs(e[known[-end_edges:]])))
    out["tr_e_end_lsb"] = e_end
    out["tr_correction_ok"] = float(e0 != 0 and np.sign(step) == np.sign(e0)
                                    and e_end < abs(e0))
    return out


def cycle_freq_err_hz(edges_s, bounds_s):
    """Frequency of the DCO (twice that of I, whose rising edges are edges_s) in each interval
    between successive bounds_s (CKR edges), less FCW x f_ref."""
    out = []
    for a, b in zip(bounds_s[:-1], bounds_s[1:]):
        e = edges_s[(edges_s >= a) & (edges_s <= b)]
        out.append(2 * measure.frequency_hz(e, name="I") - FCW * F_REF_HZ)
    return np.array(out)


def transistor_run(run, header, netlist, fit, start, f0, trim, t_ref0_s, pilot=False):
    """The transistor run: every block as transistors, from the start-up run's node voltages
    (start["ic"]); RSTN low for T_RSTN_TR_S, the first REF edge at t_ref0_s, then
    TR_START_CYCLES + TR_CYCLES reference cycles and 1 ns, so the last REF edge's CKR and the
    words the logic reads there are in the run. pilot: the same deck to PILOT_AFTER_S after
    its second REF edge, in its own folder."""
    if pilot:
        t_stop = t_ref0_s + T_REF_S + PILOT_AFTER_S
    else:
        t_stop = t_ref0_s + (TR_START_CYCLES + TR_CYCLES + 1) * T_REF_S + 1e-9
    return run_loop(run, "transistor_pilot" if pilot else "transistor", header, netlist, [],
                    fit, transistor_logic(fit, start, f0, trim), t_stop, T_RSTN_TR_S, True,
                    start["ic"], t_ref0_s)


def transistor_logic(fit, start, f0, trim):
    """The transistor run's logic: the fitted band, the warm locked code as preset, f0 and the
    TDC fit's trim (the rule's)."""
    return dict(band=fit["band"], preset=start["preset"], f0=f0, trim=trim)


def transistor_figures(w, vdd, logic, ckr_delay_s):
    """The transistor run's count check, phase errors and correction, and over its last
    contiguous cycles in lock (at least TR_LOCK_MIN) power, spur and REF's distance from CKC
    edges (see the module docstring). A count off or too few cycles in lock is a figure (and
    the bench then fails); a missing waveform raises."""
    t = w["time"]
    ckr, r, tq, ovf, dac = cycle_words(w, vdd, T_RSTN_TR_S)
    ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
    err, steps, counted = count_check(ckc, ckr, r, ckr_delay_s)
    fig = {"tr_count_vs_edges_max": float(np.abs(err).max()), "tr_count_cycles": float(err.size),
           "tr_count_step_min": float(steps.min()), "tr_count_step_max": float(steps.max())}
    e, used, _, dac_ref = replay_outputs(logic_config(logic), r, tq, ovf)
    fig.update(phase_correction(e, used, dac))
    fig["tr_logic_dac_mismatch"] = float(np.sum(dac != dac_ref))
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", min_count=100, name="I")
    f_err = cycle_freq_err_hz(i_edges, ckr)
    fig["tr_freq_err_end_mhz"] = float(np.mean(np.abs(f_err[-3:]))) / 1e6
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=TR_CYCLES, name="REF")
    ref = ref[ref > T_RSTN_TR_S]
    # REF k makes CKR k; the logic's error at CKR k + 1 is REF k's
    e_ref = np.full(ref.size, np.nan)
    m = min(ref.size, e.size - 1)
    e_ref[:m] = e[1:m + 1]
    k0, n = lock_window(e_ref)
    fig["tr_lock_cycles"] = float(n)
    fig["tr_e_lsb"] = e_ref
    if n:
        fig["tr_count_err_max"] = lock_count_err(steps, k0, n)
    if n < TR_LOCK_MIN or fig["tr_count_vs_edges_max"] > 0:
        return fig
    win = ref[k0:k0 + n + 1]
    supplies = {"vcc": (w["v(vcc_pin)"], w["i(vvcc)"]), "vdd": (w["v(vdd_pin)"], w["i(vvdd)"])}
    fig["ref_spur_dbc"] = measure.spur_dbc(t, w["v(ip)"] - w["v(in)"], FCW * F_REF_HZ / 2,
                                           F_REF_HZ, win[0], win[-1], name="I",
                                           min_periods=TR_LOCK_MIN)
    fig["ref_spur_resolution_mhz"] = F_REF_HZ / n / 1e6
    fig["power_mw"] = measure.average_power_mw(t, supplies, win)
    fig["tr_ref_ckc_distance_lsb"] = measure.ref_distance_to_edges_lsb(win, ckc)
    return fig


# ---------------------------------------------------------------- model agreement

MODEL_SETTLED_CYCLES = 8  # a response's settled value: its mean over the run's last 8 cycles
T_MODEL_LEAD_S = 1e-9     # the model's plant takes over this long before its first REF edge
SEAM_CLEAR_TC = 0.25      # the model's start: a residue 2 LSB or more from the seam


def ckc_phase_cycles(ckc_rises_s, t_s):
    """CKC phase (cycles) at times t, rising edge j at phase j and straight between edges:
        phi_c(t) = j + (t - e_j) / (e_(j+1) - e_j)."""
    e = np.asarray(ckc_rises_s, dtype=float)
    t = np.asarray(t_s, dtype=float)
    if e.size < 2 or np.any(np.diff(e) <= 0):
        raise measure.MeasureError(f"CKC: {e.size} rising edges, not two or more increasing")
    if np.any(t < e[0]) or np.any(t > e[-1]):
        raise measure.MeasureError("CKC phase asked outside its edges")
    return np.interp(t, e, np.arange(e.size, dtype=float))


def logic_config(logic):
    """The bit-exact reference's configuration for a run's logic (build_logic's forcing
    mode: band, trim, DAC preset and f0 given, no band search, no trim)."""
    return dict(fcw=FCW, kp=logic.get("kp", KP), ki=logic.get("ki", KI), force_band=1,
                skip_search=1, force_trim=1, force_dac=1, band_cfg=int(logic["band"]),
                trim_cfg=int(logic["trim"]), dac_cfg=int(np.clip(logic["preset"], 0, 1023)),
                f0_cfg=int(logic["f0"]))


def replay_logic(cfg, r, tq, ovf):
    """The bit-exact reference (model.controller) stepped from reset on the words that the
    logic read at each CKR edge (binary counts r, t and ovf): returns (the reference, its
    band and its DAC code after each edge)."""
    ctl = Controller(cfg)
    out = [ctl.step(gray(int(a)), gray(int(b)), int(o)) for a, b, o in zip(r, tq, ovf)]
    return (ctl, np.array([o["band"] for o in out], dtype=int),
            np.array([o["dac"] for o in out], dtype=int))


def responses_lsb(e_model, e_run, settled=MODEL_SETTLED_CYCLES):
    """Each run's phase error less its own settled value (its mean over the last `settled`
    cycles): d = e - mean(e[-settled:]), so a static offset of the model's TDC against the
    transistors' does not count as a difference of response."""
    m = np.asarray(e_model, dtype=float)
    r = np.asarray(e_run, dtype=float)
    if m.size != r.size or m.size <= settled:
        raise measure.MeasureError(f"responses: {m.size} model against {r.size} run cycles, "
                                   f"more than {settled} needed")
    return m - np.mean(m[-settled:]), r - np.mean(r[-settled:])


def settle_dco_law(fit):
    """The model's DCO law at the fitted band: the line that the settling run's behavioural
    oscillator follows, f = f_fit + K_D (c - c_fit) (behav/dco.sp at its band), through
    points KD_SPAN codes either side. The run's oscillator is that line, so the comparison
    judges the model's TDC, logic and timing against the run's transistor TA; how well a line
    describes the transistor oscillator is the model bench's fit to its points."""
    b, c, f, kd = fit["band"], fit["code"], fit["f_hz"], fit["kd_hz"]
    codes = [c - KD_SPAN, c, c + KD_SPAN]
    return dco_law_fit([b] * 3, codes, [f + kd * (x - c) for x in codes])


def loop_latency_s(ckr_rises_s, bit_changes_s, window_s=5e-9):
    """The loop's latency in a run: for each CKR rise after which a DAC bit changes within
    window_s, the delay to the first such change (the logic's clock-to-out, its bridges and
    the kit buffers); their median. bit_changes_s: every instant where a DAC bit crosses
    vdd/2. Raises when no CKR is followed by a change."""
    ch = np.sort(np.asarray(bit_changes_s, dtype=float))
    d = []
    for c in np.asarray(ckr_rises_s, dtype=float):
        k = np.searchsorted(ch, c, side="right")
        if k < ch.size and ch[k] - c <= window_s:
            d.append(ch[k] - c)
    if not d:
        raise measure.MeasureError("latency: no DAC bit changes after a CKR edge")
    return float(np.median(d))


def dac_bit_changes_s(w, vdd):
    """Every instant at which one of the DAC bits v(xpll.c0..9) crosses vdd/2."""
    t = w["time"]
    out = []
    for k in range(10):
        v = measure.waveform(w, f"v(xpll.c{k})")[1] - vdd / 2
        i = np.flatnonzero(np.sign(v[:-1]) * np.sign(v[1:]) < 0)
        out.extend(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def seam_start(residues_tc, seam_tc, least_tc=SEAM_CLEAR_TC):
    """The first REF edge whose residue (in [seam, seam + 1)) lies at least least_tc from the
    seam on either side: min(r - seam, seam + 1 - r) >= least_tc. Raises when none does."""
    r = np.asarray(residues_tc, dtype=float)
    d = np.minimum(r - seam_tc, seam_tc + 1 - r)
    ok = np.flatnonzero(d >= least_tc)
    if ok.size == 0:
        raise measure.MeasureError(f"no residue {least_tc} Tc or more from the seam "
                                   f"{seam_tc:.3f} Tc among {r.size}")
    return int(ok[0])


def model_agreement(w, vdd, law, logic, mtdc, latency_s, t_step_s):
    """step_err_pct: the model run from the settling run's own start, against that run, across
    REF's phase step (SETTLE_STEP_LSB at t_step_s; the model takes the run's own REF edges, so
    it sees the same step).

    1. The bit-exact reference of the logic is stepped from reset on the words the logic read
       in the run; its DAC code must be the logic's at every edge (model_logic_dac_mismatch
       counts the edges where it is not), and its band tells when the configuration applies.
    2. Of the REF edges after band and preset apply, the first whose residue (the run's CKC
       phase at the edge and the TDC fit's seam, `seam_start`) lies at least SEAM_CLEAR_TC (2
       LSB) from the seam starts the model: a start at the seam lets one code move the
       logic's seed by a counter period; it must come before the step's edge. From it the
       model's plant takes over: the DCO law of
       the run's oscillator (`settle_dco_law`), the TDC fit (mtdc: the transistor TDC's
       crossings, seam and CKR delay), the loop latency latency_s (the run's own), the run's
       own REF edges, the reference's state from step 1 and the run's words of the cycle
       before; the DCO's phase at T_MODEL_LEAD_S before that edge is the run's (twice CKC's,
       whose whole count is set so that it reads the run's cnt_r at that edge).
    3. The phase error at each REF edge from there, e_k = 4 (FCW k - phi(t_k)) LSB, for both;
       each less its settled value (`responses_lsb`); the step is the run's largest |response|;
       step_err_pct = 100 max |d_model - d_run| / step (model.figures.step_err_pct)."""
    t = w["time"]
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=HOLD_CYCLES + 4, name="REF")
    ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
    ckr, r, tq, ovf, dac = cycle_words(w, vdd, T_RSTN_S)
    cfg = logic_config(logic)
    _, band_ref, dac_ref = replay_logic(cfg, r, tq, ovf)
    jp = preset_index(cfg, band_ref, dac)
    if jp is None or jp + 3 > r.size:
        raise measure.MeasureError(f"model agreement: the logic drives band {cfg['band_cfg']} "
                                   f"and its preset {cfg['dac_cfg']} too late or never")
    # REF edge of each CKR from jp + 1 on, and its residue from the run's CKC phase
    k1 = int(np.searchsorted(ref, ckr[jp]))
    refs_all = ref[k1:]
    refs_all = refs_all[(refs_all < ckc[-1]) & (refs_all > ckc[0])]
    tc_s = float(np.median(np.diff(ckc)))
    phc_all = ckc_phase_cycles(ckc, refs_all)
    res = np.array([mtdc.count_residue(p, tc_s)[1] for p in phc_all])
    n_before = int(np.sum(refs_all < t_step_s - T_REF_S / 2))
    if n_before < 1:
        raise measure.MeasureError("model agreement: REF's phase step comes before the "
                                   "configuration applies")
    ks = seam_start(res[:n_before], mtdc.seam_s / mtdc.tc_meas_s)
    js = jp + 1 + ks                     # the CKR that the start's REF edge makes
    ctl, _, _ = replay_logic(cfg, r[:js], tq[:js], ovf[:js])
    refs = refs_all[ks:]
    if refs.size <= 2 * MODEL_SETTLED_CYCLES or js + 1 >= r.size:
        raise measure.MeasureError(f"model agreement: {refs.size} REF edges after the start")
    t0 = refs[0] - T_MODEL_LEAD_S
    phc = ckc_phase_cycles(ckc, np.r_[t0, refs])
    n1 = mtdc.count_residue(phc[1], tc_s)[0]
    phc += (int(r[js + 1]) - n1) % 64
    first = Words(gray(int(r[js])), gray(int(tq[js])), int(ovf[js]), int(r[js]),
                  float("nan"), int((tq[js] - r[js]) % 64), float("nan"), float("nan"))
    plant = Plant(law, FCW, 1.0, 0.0, latency_s=latency_s, band=cfg["band_cfg"],
                  dac=int(dac[js - 1]), trim=cfg["trim_cfg"], phase_dco_cycles=2 * phc[0],
                  tdc=mtdc)
    trace = model_run_loop(ctl, plant, int(refs.size), ref_edges_s=refs - t0, reset=False,
                           first_words=first)
    e_model = phase_error_lsb(trace)
    e_run = 4 * (FCW * np.arange(refs.size) - 2 * phc[1:])
    d_model, d_run = responses_lsb(e_model, e_run)
    step = float(np.max(np.abs(d_run)))
    # edges whose code the run shows (cycle_words reads it 0.3 ns after the edge)
    n = int(np.sum(ckr + 0.3e-9 <= t[-1]))
    return {"step_err_pct": step_err_pct(d_model, d_run, step), "model_step_lsb": step,
            "model_logic_dac_mismatch": float(np.sum(dac[:n] != dac_ref[:n])),
            "model_logic_edges": float(n),
            "model_settled_offset_lsb": float(np.mean(e_model[-MODEL_SETTLED_CYCLES:])
                                              - np.mean(e_run[-MODEL_SETTLED_CYCLES:])),
            "model_cycles": float(refs.size), "model_start_edge": float(ks),
            "model_start_residue_tc": float(res[ks]), "model_latency_ns": latency_s * 1e9}


T_RSTN_TR_S = 1e-9       # transistor run: RSTN low from the start (the CMOS blocks start at 0 V)


def plot_lock(w, vdd, path, title):
    """The lock transient: DCO frequency and the phase of I against REF, cycle by cycle."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"]
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", name="REF")
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", name="I")
    ph = measure.phase_to_nearest_ps(ref, i_edges, name="I")
    inside = measure.ref_edges_within_s(ref, i_edges)
    f = []
    for a, b in zip(inside[:-1], inside[1:]):
        e = i_edges[(i_edges >= a) & (i_edges <= b)]
        f.append(2 * (len(e) - 1) / (e[-1] - e[0]) / 1e9 if len(e) > 2 else np.nan)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ax[0].plot(inside[:-1] * 1e6, f, ".-", ms=3)
    ax[0].set_ylabel("DCO frequency (GHz)")
    ax[1].plot(inside * 1e6, ph[:len(inside)], ".-", ms=3)
    ax[1].set_ylabel("REF to nearest I edge (ps)")
    ax[1].set_xlabel("time (us)")
    ax[0].set_title(title, fontsize=9)
    for a in ax:
        a.axvline(T_RSTN_S * 1e6, color="grey", lw=0.8)
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    global FCW
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behav", default="", help="'all': one loop on behavioural blocks alone "
                    "(development), with the architecture's oscillator values")
    ap.add_argument("--plot", help="write the settling run's lock transient plot here")
    ap.add_argument("--skip-transistor", action="store_true",
                    help="development: the fit and the settling run, no start-up and "
                    "transistor runs")
    ap.add_argument("--transistor-only", action="store_true",
                    help="development: the fit, start-up and transistor runs, no settling run")
    ap.add_argument("--fcw", type=int, default=FCW,
                    help="the channel (design review R7: one run at FCW 33, outside CI)")
    args = ap.parse_args()
    FCW = args.fcw
    transistor = args.behav != "all" and not args.skip_transistor
    settle = not args.transistor_only
    c = spice.corner()
    vdd = float(c["vdd"])
    run, header, netlist = spice.setup("loop" if FCW == 40 else f"loop_fcw{FCW}",
                                       spice.BLOCKS if args.behav != "all" else [])
    t_wall = time.time()
    start_job = None
    if args.behav == "all":
        fit, tfit, mtdc, counter = dict(ARCH_FIT), None, None, None
        f0, _ = tdc_f0(run, header, netlist, spice.BLOCKS, fit, vdd)
        settle_behav = spice.BLOCKS
    else:
        # the transistor TDC (two decks at a time) beside the dco fit, then beside the start-up
        # runs on the dco fit's band and code: three ngspice at most
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            tdc_job = pool.submit(tdc_fit, run, header, netlist)
            fit = dco_fit(run, header, netlist)
            if transistor:
                start_job = pool.submit(timed, warm_start, run, header, netlist, fit)
            tfit = tdc_job.result()
        mtdc = MeasuredTdc(tfit)
        f0 = int(tfit["f0"])
        counter = counter_copy(tfit, vdd)
        (Path(run) / "counter_fit.sp").write_text(counter)
        save_json(Path(run) / "fit.json", {"dco": fit, "tdc": tfit})
        settle_behav = SETTLE_BEHAV
        print(f"loop: TDC fit at trim {tfit['trim']}: f0 {f0}, seam {tfit['seam']:.3f} Tc "
              f"(gap {tfit['seam_gap']:.3f}), CKR delay {tfit['ckr_delay_s'] * 1e12:.1f} ps, "
              f"beta {tfit['beta']:.3f}, {tfit['decks']} decks", file=sys.stderr)
    fit_s = time.time() - t_wall
    print(f"loop: fit {fit}, f0 {f0}", file=sys.stderr)
    code_lock = fit["code"] + int(round((FCW * F_REF_HZ - fit["f_hz"]) / fit["kd_hz"]))
    settle_logic = dict(band=fit["band"], preset=code_lock + DAC_OFFSET, f0=f0,
                        trim=TRIM_BEHAV if tfit is None else tfit["trim"])
    t_settle = T_RSTN_S + (CONFIG_CYCLES + SETTLE_CYCLES + HOLD_CYCLES + 1) * T_REF_S
    t_ref0_settle = T_REF0_S
    if mtdc is not None and settle:
        t_ref0_settle, e_settle, w_settle = choose_settle_t_ref0(fit, mtdc,
                                                                 logic_config(settle_logic))
        spice.figure("settle_t_ref0_ns", t_ref0_settle * 1e9)
        spice.figure("settle_e_predicted_lsb", e_settle)
        spice.figure("settle_seam_distance_tc",
                     settle_first_edges(t_ref0_settle, fit, mtdc, logic_config(settle_logic))[1])
        print(f"loop: settling run: first REF edge at {t_ref0_settle * 1e9:.3f} ns, predicted "
              f"error {e_settle:+.1f} LSB at the logic's first sample (over "
              f"{w_settle * 1e12:.0f} ps of first edges)", file=sys.stderr)
    secs = {"fit_s": fit_s}
    step = settle_step(t_ref0_settle, T_RSTN_S)
    t_step = t_ref0_settle + step[0] * T_REF_S + step[1]
    spice.figure("settle_step_ns", t_step * 1e9)
    spice.figure("settle_step_ps", step[1] * 1e12)
    failed = []
    # the settling run from the fit's end; beside it the start-up runs, then the transistor run
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        t_settle0 = time.time()
        settle_job = pool.submit(run_loop, run, "settle", header, netlist, settle_behav, fit,
                                 settle_logic, t_settle, T_RSTN_S, True, None,
                                 t_ref0_settle, counter, step) if settle else None
        trf = {}
        if transistor:
            try:
                start, secs["startup_s"] = start_job.result()
                trf = transistor_part(run, header, netlist, fit, tfit, mtdc, f0, vdd, secs,
                                      start)
            except (spice.SimError, measure.MeasureError, subprocess.CalledProcessError) as exc:
                failed.append(str(exc))
        if trf:
            for k, v in trf.items():
                if k != "tr_e_lsb":
                    spice.figure(k, v)
            print("loop: transistor run, phase error at each REF edge (LSB): "
                  + " ".join(f"{x:+.1f}" for x in trf["tr_e_lsb"]), file=sys.stderr)
            if trf["tr_count_vs_edges_max"] > 0:
                failed.append(f"the count misses the CKC edges counted in the waveform by up "
                              f"to {trf['tr_count_vs_edges_max']:.0f}: no power or spur")
            if trf["tr_lock_cycles"] < TR_LOCK_MIN:
                failed.append(f"{trf['tr_lock_cycles']:.0f} cycles in lock (|e| <= "
                              f"{TR_LOCK_LSB} LSB), {TR_LOCK_MIN} needed: no spur, power or "
                              f"distance")
        if settle_job is not None:
            w, settle_sim = settle_job.result()
            secs["settle_s"] = time.time() - t_settle0
            settle_result(w, settle_sim, vdd, args, c, fit, settle_logic, mtdc, t_step)
    spice.figure("fit_band", fit["band"])
    spice.figure("fit_code_locked", code_lock)
    spice.figure("fit_kd_mhz_per_lsb", fit["kd_hz"] / 1e6)
    spice.figure("f0", f0)
    if tfit is not None:
        spice.figure("tdc_seam_tc", tfit["seam"])
        spice.figure("tdc_ckr_delay_ps", tfit["ckr_delay_s"] * 1e12)
        spice.figure("tdc_fit_s", tfit["wall_s"])
        spice.figure("tdc_decks", tfit["decks"])
        spice.figure("tdc_simulated_ns", tfit["sim_s"] * 1e9)
        spice.figure("fit_f_reset_mhz", fit["f_reset_hz"] / 1e6)
    for k, v in secs.items():
        spice.figure(k, v)
    if failed:
        raise spice.SimError("transistor run: " + "; ".join(failed))


def save_json(path, data):
    """A record of a run's set-up (the fits, the transistor run's start) beside its waveforms,
    so that its figures can be taken again from the run folder."""
    import json

    def plain(x):
        if isinstance(x, dict):
            return {k: plain(v) for k, v in x.items()}
        if isinstance(x, (list, tuple, np.ndarray)):
            return [plain(v) for v in x]
        if isinstance(x, np.generic):
            return x.item()
        return x
    Path(path).write_text(json.dumps(plain(data), indent=1))


def timed(fn, *args):
    """(fn(*args), its wall seconds)."""
    t_wall = time.time()
    return fn(*args), time.time() - t_wall


def transistor_part(run, header, netlist, fit, tfit, mtdc, f0, vdd, secs, start):
    """The choice of the first REF edge from the start-up runs (`warm_start`), the pilot, the
    transistor run and its figures (with the start-up's and the choice's)."""
    ckc_end = start["ckc_end_s"]
    tc_w = float(np.mean(np.diff(ckc_end)))
    phi0 = -ckc_end[-1] / tc_w           # CKC phase at the transistor run's t = 0
    f_reset = fit["f_reset_hz"] * start["warm_ratio"] / 2
    f_lock = FCW * F_REF_HZ / 2
    logic = transistor_logic(fit, start, f0, tfit["trim"])
    cfg = logic_config(logic)
    seam = mtdc.seam_s / mtdc.tc_meas_s
    t_pilot, e_guess, _ = choose_clear_t_ref0(
        lambda t, res: predict_first_error(t, phi0, f_reset, f_lock, mtdc, cfg, residues=res),
        seam)
    # the pilot: the transistor deck over its reset epoch and the switch to the preset; its
    # CKC edges calibrate the prediction (the start's phase, both frequencies, the switch)
    t_wall = time.time()
    wp, pilot_sim = transistor_run(run, header, netlist, fit, start, f0, tfit["trim"], t_pilot,
                                   pilot=True)
    secs["pilot_s"] = time.time() - t_wall
    ckc_p = measure.edges(wp["time"], wp["v(xpll.ckc)"], vdd / 2, "rise", min_count=20,
                          name="CKC (pilot)")
    ckr_p = measure.edges(wp["time"], wp["v(xpll.ckr)"], vdd / 2, "rise", min_count=2,
                          name="CKR (pilot)")
    ckr_p = ckr_p[ckr_p > T_RSTN_TR_S]
    phi0_p, f_reset_p, f_lock_p, latency_p, after_p = pilot_phase(ckc_p, ckr_p[1],
                                                                  wp["time"][-1])

    def predict_p(t, res=None):
        return predict_first_error(t, phi0_p, f_reset_p, f_lock_p, mtdc, cfg, latency_p,
                                   after=after_p, residues=res)
    t_ref0, e_pred, width = choose_clear_t_ref0(predict_p, seam)
    print(f"loop: transistor run: pilot at {t_pilot * 1e9:.3f} ns (the start-up's prediction "
          f"{e_guess:+.1f} LSB, the pilot's {predict_p(t_pilot)[0]:+.1f}); first REF edge at "
          f"{t_ref0 * 1e9:.3f} ns, predicted error {e_pred:+.1f} LSB at the logic's first "
          f"sample (over {width * 1e12:.0f} ps of first edges)", file=sys.stderr)
    save_json(Path(run) / "transistor_start.json",
              {"t_ref0_s": t_ref0, "e_predicted_lsb": e_pred, "phi0": phi0,
               "f_reset_ckc_hz": f_reset, "logic": logic, "t_pilot_s": t_pilot,
               "pilot": [phi0_p, f_reset_p, f_lock_p, latency_p],
               **{k: v for k, v in start.items() if k != "ic"}})
    t_wall = time.time()
    w, sim_s = transistor_run(run, header, netlist, fit, start, f0, tfit["trim"], t_ref0)
    secs["transistor_s"] = time.time() - t_wall
    fig = transistor_figures(w, vdd, logic, tfit["ckr_delay_s"])
    fig.update(start["fig"])
    fig.update(tr_t_ref0_ns=t_ref0 * 1e9, tr_e_predicted_lsb=e_pred,
               tr_t_ref0_width_ps=width * 1e12, transistor_sim_s=sim_s,
               tr_pilot_sim_s=pilot_sim, tr_switch_latency_ns=latency_p * 1e9,
               tr_f_reset_mhz=2 * f_reset_p / 1e6, tr_f_reset_startup_mhz=2 * f_reset / 1e6,
               tr_f_preset_pilot_mhz=2 * f_lock_p / 1e6)
    return fig


def settle_result(w, secs, vdd, args, c, fit, logic, mtdc, t_step_s):
    """The settling run's figures, the model's agreement with it (with the TDC fit: not with
    --behav all; across REF's phase step at t_step_s) and its plot."""
    fig = settle_figures(w, vdd, logic)
    for k in ("lock_err_ps", "pull_in_mhz", "ref_ckc_distance_lsb", "f_locked_mhz",
              "phase_first_to_locked_ps", "dac_settled"):
        spice.figure(k, fig[k])
    if mtdc is not None:
        ckr = measure.edges(w["time"], w["v(xpll.ckr)"], vdd / 2, "rise", min_count=3,
                            name="CKR")
        latency = loop_latency_s(ckr, dac_bit_changes_s(w, vdd))
        agree = model_agreement(w, vdd, settle_dco_law(fit), logic, mtdc, latency, t_step_s)
        for k, v in agree.items():
            spice.figure(k, v)
    spice.figure("settle_sim_s", secs)
    if args.plot:
        what = ("behavioural blocks" if args.behav == "all" else
                "transistor residue former and TA, fitted behavioural oscillator and dividers")
        plot_lock(w, vdd, args.plot, f"skaqpll lock, FCW {FCW}, {c['corner']}: settling run, "
                  f"schematic\n({what})")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, subprocess.CalledProcessError,
            tdc.BenchError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
