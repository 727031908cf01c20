"""loop: the closed loop at one corner, in the specification's two-run form.

A whole transistor loop of 0.7 us takes hours in ngspice here (about 1700 PSP devices, 8 us an
evaluation, 5 ps steps), over the specification's 30 minutes a corner, so two runs serve in its
place (specification, "The check"), each figure naming its run:

  fit       the band and DAC code nearest FCW x 100 MHz from the transistor dco (the dco
            bench's own functions), its gain K_D from codes either side, and the gain of a
            band: the behavioural oscillator is fitted to these at this corner;
  offset    the TDC's lowest fine code f0 at the nominal trim, open loop (Kp = Ki = 0), the
            oscillator 25 MHz above the channel so the residue walks an eighth of a counter
            period a cycle, on the same circuit as the settling run;
  settle    the settling run: behavioural oscillator, DAC and dividers (div, c2c, and the
            counter with the residue former it pairs with, which divides CKC), fitted as above;
            the time amplifier and bias as transistors; the logic through d_cosim driving kit
            buffers; supplies through 1 nH + 0.2 ohm with the IP's decoupling. FCW 40, started
            DAC_OFFSET codes (>= 2 MHz) above the fitted code, the reference accumulator seeded
            at reset release (several LSB of phase error); settles, then holds HOLD_CYCLES;
  transistor  every block as transistors (bias, dac, dco, div, both c2c, counter, residue, ta)
            with the logic, started in lock (DAC preset TR_OFFSET codes above the fitted code),
            TR_CYCLES reference cycles: the right count each cycle and a correction of the right
            sign, and the transistor figures (power, reference spur, REF to CKC distance).

Figures (name = number; all from the schematic, no block is drawn yet):
  lock_err_ps            settle: peak-to-peak over the last 32 reference cycles of the time
                         from each reference edge to the nearest I edge, unwrapped
  pull_in_mhz            settle: |DCO frequency in the first reference cycle once the logic
                         drives its band and preset - locked frequency|
  ref_ckc_distance_lsb   settle: least distance of REF from a CKC edge over the hold, TDC LSB
  ref_spur_dbc           transistor: larger spur at +-100 MHz from the I carrier, FFT of ip - in
                         over the run's last whole reference cycles
  power_mw               transistor: both supplies over the last whole reference cycles
  tr_count_step_min/max  transistor: cnt_r step a cycle (FCW/2 expected)
  tr_dac_first/last, tr_freq_err_first_mhz/last_mhz  transistor: the correction's direction
and the set-up figures (band, code, K_D, f0).  `--behav all` runs one loop on behavioural
blocks alone (development: the first closure of the loop).  Any failed step exits non-zero.
"""
import argparse
import concurrent.futures
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import measure  # noqa: E402

FCW = 40                 # 4.0 GHz channel, the architecture's top channel
F_REF_HZ = 100e6
T_REF_S = 1 / F_REF_HZ
T_RSTN_S = 20e-9         # settling and offset runs: reset release (behavioural ring: no start-up)
CONFIG_CYCLES = 3        # reset releases through two flops on CKR, then band and preset apply
SETTLE_CYCLES = 22       # reference cycles to settle after the configuration applies
HOLD_CYCLES = 32         # locked hold measured by the rows
DAC_OFFSET = 12          # settle preset above the fitted code: >= 2 MHz at ~0.35 MHz a code
TR_OFFSET = 8            # transistor run preset above the fitted code: a correction to make
TR_CYCLES = 10           # transistor run: reference cycles after the configuration applies
KP, KI = 9, 4            # architecture "Loop and budgets": Kp ~ 9, Ki ~ 1/4 (4/16)
TRIM_NOMINAL = 8         # 8 ones: G = 8
OFFSET_DF_HZ = 25e6      # offset run: residue walks 25 MHz x 10 ns = 1/4 DCO cycle a cycle
OFFSET_CYCLES = 10
KD_SPAN = 64             # codes either side of the fitted code for K_D
STEPS_PER_DCO_CYCLE = 50
L_SUPPLY_H, R_SUPPLY_OHM = 1e-9, 0.2
T_RAMP_S = 0.5e-9        # transistor run: supply ramp from zero (as the dco bench's start-up)
SETTLE_BEHAV = ["c2c", "counter", "dac", "dco", "div", "residue"]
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
    loop starts near lock at once."""
    src = [ROOT / "rtl" / n for n in ("logic_cosim.sv", "skaqpll_logic.sv",
                                      "skaqpll_watchdog.sv", "skaqpll_gain_est.sv")]
    cfg = {"FCW": FCW, "KP": kp, "KI": ki, "BAND": band, "TRIM": trim,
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


def loop_deck(header, netlist, behav, folder, fit, t_stop_s, vdd, vcc, t_rstn_s, save, ramp):
    """The loop deck: the top cell, its supplies, REF and RSTN; `behav` blocks behavioural.

    ramp: the supplies rise from 0 in T_RAMP_S and the run starts from zero (uic) instead of
    from an operating point, which the whole transistor deck does not find (a ring's balanced
    point, dynamic nodes); the dco bench starts its ring the same way."""
    models = [f".include {netlist_without(netlist, behav, folder)}"]
    models += [f".include {ROOT / 'behav' / (b + '.sp')}" for b in behav]
    t_step = 1 / (FCW * F_REF_HZ) / STEPS_PER_DCO_CYCLE
    t_ref0 = 3.37e-9      # first REF edge: an arbitrary phase against the ring's start
    params = (f".param dco_f_hz={fit['f_hz']:.6e} dco_code_ref={fit['code']} "
              f"dco_kd_hz={fit['kd_hz']:.6e} dco_band_ref={fit['band']} "
              f"dco_k_band={fit['k_band']:.5f}")
    return f"""* loop: skaqpll closed loop, FCW {FCW}
.include {header}
{chr(10).join(models)}
.include {spice.STDCELL}
.include {ROOT / 'blocks' / 'skaqpll.sp'}
* the behavioural oscillator's fit at this corner (used only where dco is behavioural)
{params}
* supplies through the package: 1 nH + 0.2 ohm each, the IP's own decoupling inside the top
Vvcc vcc_src 0 {f"PWL(0 0 {T_RAMP_S} {vcc})" if ramp else vcc}
Lvcc vcc_src vcc_l {L_SUPPLY_H}
Rvcc vcc_l vcc_pin {R_SUPPLY_OHM}
Vvdd vdd_src 0 {f"PWL(0 0 {T_RAMP_S} {vdd})" if ramp else vdd}
Lvdd vdd_src vdd_l {L_SUPPLY_H}
Rvdd vdd_l vdd_pin {R_SUPPLY_OHM}
* REF: 100 MHz CMOS, 30 ps edges, 50 %, from a 50 ohm driver
Vref ref_src 0 PULSE(0 {vdd} {t_ref0} 30p 30p {T_REF_S / 2 - 30e-12} {T_REF_S})
Rref ref_src ref 50
* RSTN released once the ring and the counter run
Vrstn rstn_src 0 PWL(0 0 {t_rstn_s} 0 {t_rstn_s + 100e-12} {vdd})
Rrstn rstn_src rstn 1k
* the lane loads stand in as 20 fF on each output until the repeaters are built
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Xpll ref rstn ip in qp qn vcc_pin vdd_pin 0 skaqpll
.tran {t_step} {t_stop_s} 0 {t_step}{" uic" if ramp else ""}
.control
set num_threads=1
option method=trap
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
             ramp=False):
    """One loop run in its own folder; returns its waveforms and simulation seconds."""
    c = spice.corner()
    folder = run_folder(run, name)
    build_logic(folder, **logic)
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(header, netlist, behav, folder, fit, t_stop_s, float(c["vdd"]),
                              float(c["vcc"]), t_rstn_s,
                              SAVE_BASE + (" " + SAVE_WORDS if words else ""), ramp))
    log = spice.run(deck, folder)
    secs = [float(ln.split("=")[1]) for ln in log.splitlines()
            if ln.strip().startswith("Total analysis time")]
    return spice.read_raw(folder / "loop.raw"), (secs[0] if secs else float("nan"))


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
    """Band, code, frequency, K_D and band gain of the transistor dco near FCW x 100 MHz."""
    import dco
    band, code = dco.nearest_setting(run, header, netlist, FCW * 100.0)
    code = int(np.clip(code, KD_SPAN, 1023 - KD_SPAN))
    nb = band - 1 if band > 0 else band + 1
    pts = [(band, code - KD_SPAN), (band, code), (band, code + KD_SPAN), (nb, code)]
    tab = dco.sweep(run, header, netlist, pts, tag="fit")
    f_lo, f_c, f_hi, f_nb = (tab[p][0] * 1e6 for p in pts)
    kd = (f_hi - f_lo) / (2 * KD_SPAN)
    if not kd > 0:
        raise spice.SimError(f"dco gain {kd:.4g} Hz a code is not positive at band {band}")
    return {"band": band, "code": code, "f_hz": f_c, "kd_hz": kd,
            "k_band": (f_c / f_nb - 1) / (band - nb)}


def tdc_f0(run, header, netlist, behav, fit, vdd):
    """Lowest fine code at the nominal trim: the oscillator OFFSET_DF_HZ above the channel,
    the loop open (Kp = Ki = 0), the fine code f = cnt_t - cnt_r over OFFSET_CYCLES cycles."""
    code = fit["code"] + int(round((FCW * F_REF_HZ + OFFSET_DF_HZ - fit["f_hz"]) / fit["kd_hz"]))
    t_stop = T_RSTN_S + (CONFIG_CYCLES + OFFSET_CYCLES + 1) * T_REF_S
    w, _ = run_loop(run, "offset", header, netlist, behav, fit,
                    dict(band=fit["band"], preset=code, f0=3, trim=TRIM_NOMINAL, kp=0, ki=0),
                    t_stop, T_RSTN_S, words=True)
    _, r, tq, ovf, _ = cycle_words(w, vdd, T_RSTN_S + CONFIG_CYCLES * T_REF_S)
    f = (tq - r) % 64
    f = f[ovf == 0]
    if f.size < OFFSET_CYCLES // 2:
        raise spice.SimError(f"offset run: only {f.size} cycles with a crossing")
    if np.ptp(f) < 4 or np.ptp(f) > 12:
        raise spice.SimError(f"offset run: fine codes {list(f)} do not span a counter period")
    return int(f.min()), f


def settle_figures(w, vdd):
    """lock_err_ps, pull_in_mhz, ref_ckc_distance_lsb and the settled DAC code."""
    t = w["time"]
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=HOLD_CYCLES + 4, name="REF")
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", min_count=100, name="I")
    ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
    ref_run = ref[ref > T_RSTN_S][CONFIG_CYCLES:]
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


def transistor_figures(w, vdd, preset):
    """The transistor run's count check, correction direction, power and spur."""
    t = w["time"]
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=TR_CYCLES, name="REF")
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", min_count=100, name="I")
    ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
    t_cfg = T_RSTN_TR_S + CONFIG_CYCLES * T_REF_S
    ckr, r, _, _, dac = cycle_words(w, vdd, t_cfg)
    steps = np.diff(r) % 64
    fig = {"tr_count_step_min": float(steps.min()), "tr_count_step_max": float(steps.max())}
    fig["tr_count_ok"] = float(bool(np.all(np.abs(steps - FCW // 2) <= 1)))
    fig["tr_dac_first"], fig["tr_dac_last"] = float(dac[0]), float(dac[-1])
    f_err = []
    for a, b in zip(ckr[:-1], ckr[1:]):
        e = i_edges[(i_edges >= a) & (i_edges <= b)]
        f_err.append(abs(2 * measure.frequency_hz(e, name="I") - FCW * F_REF_HZ) / 1e6)
    fig["tr_freq_err_first_mhz"], fig["tr_freq_err_last_mhz"] = f_err[0], f_err[-1]
    n = min(8, ref[ref > t_cfg].size - 1)
    t0, t1 = measure.cycles_window_s(ref, n)
    # the rows ask for power and spur in lock: only a run that counts right a cycle gives them
    if fig["tr_count_ok"]:
        fig["ref_spur_dbc"] = measure.spur_dbc(t, w["v(ip)"] - w["v(in)"],
                                               FCW * F_REF_HZ / 2, F_REF_HZ, t0, t1, name="I")
        fig["power_mw"] = measure.average_power_mw(
            t, {"vcc": (w["v(vcc_pin)"], w["i(vvcc)"]),
                "vdd": (w["v(vdd_pin)"], w["i(vvdd)"])}, ref, n)
    else:
        fig["tr_power_not_in_lock_mw"] = measure.average_power_mw(
            t, {"vcc": (w["v(vcc_pin)"], w["i(vvcc)"]),
                "vdd": (w["v(vdd_pin)"], w["i(vvdd)"])}, ref, n)
    fig["tr_ref_ckc_distance_lsb"] = measure.ref_distance_to_edges_lsb(ref, ckc, n)
    return fig


T_RSTN_TR_S = 30e-9      # transistor run: the ring starts within about 10 ns (dco bench)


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
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behav", default="", help="'all': one loop on behavioural blocks alone "
                    "(development), with the architecture's oscillator values")
    ap.add_argument("--plot", help="write the settling run's lock transient plot here")
    ap.add_argument("--skip-transistor", action="store_true",
                    help="development: stop after the settling run")
    args = ap.parse_args()
    c = spice.corner()
    vdd = float(c["vdd"])
    run, header, netlist = spice.setup("loop", spice.BLOCKS if args.behav != "all" else [])
    settle_behav = spice.BLOCKS if args.behav == "all" else SETTLE_BEHAV
    settle_behav = [b for b in settle_behav if b != "bias" or args.behav == "all"]
    fit = dict(ARCH_FIT) if args.behav == "all" else dco_fit(run, header, netlist)
    f0, codes = tdc_f0(run, header, netlist, settle_behav, fit, vdd)
    print(f"loop: fit {fit}, f0 {f0} from codes {list(codes)}", file=sys.stderr)
    # the settling run and the transistor run are independent: run them side by side
    t_settle = T_RSTN_S + (CONFIG_CYCLES + SETTLE_CYCLES + HOLD_CYCLES + 1) * T_REF_S
    code_lock = fit["code"] + int(round((FCW * F_REF_HZ - fit["f_hz"]) / fit["kd_hz"]))
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs["settle"] = pool.submit(
            run_loop, run, "settle", header, netlist, settle_behav, fit,
            dict(band=fit["band"], preset=code_lock + DAC_OFFSET, f0=f0, trim=TRIM_NOMINAL),
            t_settle, T_RSTN_S, True)
        if args.behav != "all" and not args.skip_transistor:
            preset = code_lock + TR_OFFSET
            t_tr = T_RSTN_TR_S + (CONFIG_CYCLES + TR_CYCLES + 1) * T_REF_S
            jobs["transistor"] = pool.submit(
                run_loop, run, "transistor", header, netlist, [], fit,
                dict(band=fit["band"], preset=preset, f0=f0, trim=TRIM_NOMINAL),
                t_tr, T_RSTN_TR_S, True, True)
    w, secs = jobs["settle"].result()
    fig = settle_figures(w, vdd)
    for k in ("lock_err_ps", "pull_in_mhz", "ref_ckc_distance_lsb", "f_locked_mhz",
              "phase_first_to_locked_ps", "dac_settled"):
        spice.figure(k, fig[k])
    spice.figure("settle_sim_s", secs)
    if args.plot:
        what = ("behavioural blocks" if args.behav == "all" else
                "transistor TA, fitted behavioural oscillator and dividers")
        plot_lock(w, vdd, args.plot, f"skaqpll lock, FCW {FCW}, {c['corner']}: settling run, "
                  f"schematic\n({what})")
    if "transistor" in jobs:
        w, secs = jobs["transistor"].result()
        trf = transistor_figures(w, vdd, preset)
        if not trf["tr_count_ok"]:
            print("loop: the transistor run does not count FCW/2 each cycle, so it gives no "
                  "power or spur in lock", file=sys.stderr)
        for k in ("ref_spur_dbc", "power_mw", "tr_power_not_in_lock_mw", "tr_count_ok",
                  "tr_count_step_min", "tr_count_step_max", "tr_dac_first", "tr_dac_last",
                  "tr_freq_err_first_mhz", "tr_freq_err_last_mhz", "tr_ref_ckc_distance_lsb"):
            if k in trf:
                spice.figure(k, trf[k])
        spice.figure("transistor_sim_s", secs)
    spice.figure("fit_band", fit["band"])
    spice.figure("fit_code_locked", code_lock)
    spice.figure("fit_kd_mhz_per_lsb", fit["kd_hz"] / 1e6)
    spice.figure("f0", f0)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, subprocess.CalledProcessError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
