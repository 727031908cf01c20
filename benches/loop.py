"""loop: the closed loop on transistors at one corner (the loop bench of the verification plan).

Set up, in the order a designer would on the bench:
  1. measure what the run needs at this corner, from the blocks themselves: the band and DAC
     code nearest 4.0 GHz (the dco bench's frequency function) and the TDC's lowest fine code
     f0 at the nominal trim (a short residue sweep on the tdc bench's circuit);
  2. run the whole deck - bias, dac, dco, div, both c2c, counter, residue, ta and the logic
     through d_cosim, supplies through 1 nH + 0.2 ohm with the IP's decoupling - at FCW 40,
     started near lock: the integrator preset DAC_OFFSET codes off the locked code (>= 2 MHz
     of frequency error) and the reference accumulator seeded at reset release, which leaves
     a phase error of several LSB; the run settles and then holds HOLD_CYCLES reference cycles;
  3. measure and print, as name = number:
       lock_err_ps       peak-to-peak over the last 32 reference cycles of the time from each
                         reference edge to the nearest I edge, unwrapped
       pull_in_mhz       |DCO frequency in the first reference cycle once the logic drives its
                         band and preset (CONFIG_CYCLES after reset release) - locked frequency|
                         (the run starts off frequency)
       ref_spur_dbc      larger spur at +-100 MHz from the I carrier, FFT of ip - in over the
                         last 32 reference cycles
       power_mw          both supplies, mean over the last 32 reference cycles (lane repeaters
                         are not in the deck)
       ref_ckc_distance_lsb  least distance of REF from a CKC edge at the retimer over the last
                         32 cycles, in TDC LSB (design review DR4 wants >= 2)
     and the set-up figures it used (band, code, f0, the first-cycle phase error).

Every figure here is from the schematic (no block is drawn yet).  `--behav` replaces blocks by
their behavioural models (behav/), for closing the loop before the transistors; sign-off never
passes it.  Any failed step exits non-zero.
"""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
from model import measure  # noqa: E402

FCW = 40                 # 4.0 GHz channel, the architecture's top channel
F_REF_HZ = 100e6
T_REF_S = 1 / F_REF_HZ
T_RSTN_S = 40e-9         # reset release: the ring and counter have started by then
SETTLE_CYCLES = 60       # reference cycles allowed to settle after reset release
HOLD_CYCLES = 32         # locked hold measured by the rows
CONFIG_CYCLES = 3        # reset releases through two flops on CKR, then band and preset apply
DAC_OFFSET = 12          # preset codes above the locked code: >= 2 MHz at ~0.35 MHz a code
KP, KI = 9, 4            # architecture "Loop and budgets": Kp ~ 9, Ki ~ 1/4 (4/16)
TRIM_NOMINAL = 8         # 8 ones: G = 8
STEPS_PER_DCO_CYCLE = 50
L_SUPPLY_H, R_SUPPLY_OHM = 1e-9, 0.2


def bits(value, n):
    """LSB-first list of n bits of value."""
    return [(value >> k) & 1 for k in range(n)]


def loop_deck(header, models, t_stop_s, vdd, vcc, t_step_s):
    """The whole loop deck: the top cell, its supplies, REF, RSTN and the configuration pins."""
    t_ref0 = 3.37e-9      # first REF edge: an arbitrary phase against the ring's start
    return f"""* loop: skaqpll closed loop, FCW {FCW}, started near lock
.include {header}
{models}
.include {spice.STDCELL}
.include {ROOT / 'blocks' / 'skaqpll.sp'}
* supplies through the package: 1 nH + 0.2 ohm each, the IP's own decoupling inside the top
Vvcc vcc_src 0 {vcc}
Lvcc vcc_src vcc_l {L_SUPPLY_H}
Rvcc vcc_l vcc_pin {R_SUPPLY_OHM}
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_l {L_SUPPLY_H}
Rvdd vdd_l vdd_pin {R_SUPPLY_OHM}
* REF: 100 MHz CMOS, 30 ps edges, 50 %, from a 50 ohm driver
Vref ref_src 0 PULSE(0 {vdd} {t_ref0} 30p 30p {T_REF_S / 2 - 30e-12} {T_REF_S})
Rref ref_src ref 50
* RSTN released once the ring and the counter run
Vrstn rstn_src 0 PWL(0 0 {T_RSTN_S} 0 {T_RSTN_S + 100e-12} {vdd})
Rrstn rstn_src rstn 1k
* the lane loads stand in as 20 fF on each output until the repeaters are built
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Xpll ref rstn ip in qp qn vcc_pin vdd_pin 0 skaqpll
.tran {t_step_s} {t_stop_s} 0 {t_step_s}
.control
set num_threads=1
save v(ref) v(ip) v(in) v(xpll.ckc) v(xpll.ckr) i(vvcc) i(vvdd) v(vcc_pin) v(vdd_pin)
run
write loop.raw
.endc
.end
"""


def block_models(behav, run):
    """`.include` lines for the blocks that are behavioural; the rest come from the netlist."""
    lines = []
    for b in behav:
        lines.append(f".include {ROOT / 'behav' / (b + '.sp')}")
    return "\n".join(lines)


def netlist_without(netlist, behav, run):
    """The cells' netlist less the subcircuits that behavioural models replace."""
    if not behav:
        return netlist
    out, skip = [], False
    for ln in Path(netlist).read_text().splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt") and low.split()[1] in behav:
            skip = True
        if not skip:
            out.append(ln)
        if low.startswith(".ends") and skip:
            skip = False
    p = Path(run) / "cells_transistor.spice"
    p.write_text("\n".join(out) + "\n")
    return p


def build_logic(run, band, code, f0, trim):
    """Compile the logic for d_cosim (Icarus) into the run folder, its configuration built in:
    FCW, Kp, Ki, the band, the trim, the integrator preset (DAC_OFFSET codes above the locked
    code) and f0."""
    src = [ROOT / "rtl" / "logic_cosim.sv", ROOT / "rtl" / "skaqpll_logic.sv"]
    cfg = {"FCW": FCW, "KP": KP, "KI": KI, "BAND": band, "TRIM": trim,
           "DAC": code + DAC_OFFSET, "F0": f0}
    subprocess.run(["iverilog", "-g2012", "-s", "logic_cosim", "-o", "logic_cosim.vvp"]
                   + [f"-Plogic_cosim.{k}={v}" for k, v in cfg.items()]
                   + [str(s) for s in src], cwd=run, check=True)


def dco_setting(run, header, netlist, behav):
    """Band and DAC code nearest FCW x 100 MHz at this corner, from the dco bench's function."""
    if "dco" in behav:
        # the behavioural dco's own equation (behav/dco.sp): f = 5.45 GHz / (1 + 0.0426 band)
        f = lambda b, c: 5.45e3 / (1 + 0.0426 * b) * (1 + 8.75e-5 * (c - 512))  # noqa: E731
        band = min(range(32), key=lambda b: abs(f(b, 512) - FCW * 100))
        code = int(round(512 + (FCW * 100 / (5.45e3 / (1 + 0.0426 * band)) - 1) / 8.75e-5))
        return band, int(np.clip(code, 0, 1023 - DAC_OFFSET))
    import dco
    band, code = dco.nearest_setting(run, header, netlist, FCW * 100.0)
    return band, int(np.clip(code, 0, 1023 - DAC_OFFSET))


def tdc_f0(run, header, netlist, behav, trim):
    """The lowest fine code at this trim, from a short residue sweep on the tdc bench's circuit."""
    if {"counter", "residue", "ta"} <= set(behav):
        return 3   # behavioural blocks: G (r Tc + p) + 2 retimer edges, read off a sweep
    import tdc
    return tdc.lowest_code(run, header, netlist, trim, fcnt_mhz=FCW * 50.0)


def measure_loop(raw, vdd, vcc):
    """The loop's figures from its waveforms."""
    w = spice.read_raw(raw)
    t = w["time"]
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=HOLD_CYCLES + 4, name="REF")
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", min_count=100, name="I")
    ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
    ref_run = ref[ref > T_RSTN_S][CONFIG_CYCLES:]
    fig = {}
    fig["lock_err_ps"] = measure.lock_err_pp_ps(ref, i_edges, HOLD_CYCLES, name="I")
    t0, t1 = measure.cycles_window_s(ref, HOLD_CYCLES)
    f_lock = 2 * measure.frequency_hz(i_edges[(i_edges >= t0) & (i_edges <= t1)], name="I")
    first = i_edges[(i_edges >= ref_run[0]) & (i_edges <= ref_run[1])]
    f_first = 2 * measure.frequency_hz(first, name="I, first cycle")
    fig["pull_in_mhz"] = abs(f_first - f_lock) / 1e6
    fig["f_locked_mhz"] = f_lock / 1e6
    fig["ref_spur_dbc"] = measure.spur_dbc(t, w["v(ip)"] - w["v(in)"], f_lock / 2, F_REF_HZ,
                                           t0, t1, name="I")
    fig["ref_spur_tie_dbc"] = measure.spur_from_tie_dbc(i_edges, F_REF_HZ, t0, t1, name="I")
    fig["power_mw"] = measure.average_power_mw(
        t, {"vcc": (w["v(vcc_pin)"], w["i(vvcc)"]), "vdd": (w["v(vdd_pin)"], w["i(vvdd)"])},
        ref, HOLD_CYCLES)
    fig["ref_ckc_distance_lsb"] = measure.ref_distance_to_edges_lsb(ref, ckc, HOLD_CYCLES)
    ph = measure.phase_to_nearest_ps(ref, i_edges, name="I")
    ref_ph = measure.ref_edges_within_s(ref, i_edges)
    first_k = int(np.searchsorted(ref_ph, ref_run[0]))
    fig["phase_first_to_locked_ps"] = abs(ph[first_k] - np.mean(ph[-HOLD_CYCLES:]))
    return fig, w


def plot_lock(w, vdd, path):
    """The lock transient: phase of I against REF and the DCO frequency, cycle by cycle."""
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
    ax[0].set_title("skaqpll lock transient, FCW 40 (schematic, loop bench)")
    for a in ax:
        a.axvline(T_RSTN_S * 1e6, color="grey", lw=0.8)
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behav", default="",
                    help="comma list of blocks to run behavioural (development only), or 'all'")
    ap.add_argument("--plot", help="write the lock transient plot here")
    ap.add_argument("--cycles", type=int, default=SETTLE_CYCLES,
                    help="reference cycles to settle after reset release")
    args = ap.parse_args()
    behav = spice.BLOCKS if args.behav == "all" else [b for b in args.behav.split(",") if b]
    if "dac" in behav or "dco" in behav:
        behav = sorted(set(behav) | {"dac", "dco"})   # their itail interface goes together
    c = spice.corner()
    vdd, vcc = float(c["vdd"]), float(c["vcc"])
    run, header, netlist = spice.setup("loop", [b for b in spice.BLOCKS if b not in behav])
    band, code = dco_setting(run, header, netlist, behav)
    f0 = tdc_f0(run, header, netlist, behav, TRIM_NOMINAL)
    build_logic(run, band, code, f0, TRIM_NOMINAL)
    t_stop = T_RSTN_S + (args.cycles + HOLD_CYCLES + 2) * T_REF_S
    t_step = 1 / (FCW * F_REF_HZ) / STEPS_PER_DCO_CYCLE
    models = f".include {netlist_without(netlist, behav, run)}\n" + block_models(behav, run)
    deck = Path(run) / "loop.sp"
    deck.write_text(loop_deck(header, models, t_stop, vdd, vcc, t_step))
    spice.run(deck, run)
    fig, w = measure_loop(Path(run) / "loop.raw", vdd, vcc)
    for k in ("lock_err_ps", "pull_in_mhz", "ref_spur_dbc", "power_mw", "ref_ckc_distance_lsb",
              "f_locked_mhz", "ref_spur_tie_dbc", "phase_first_to_locked_ps"):
        spice.figure(k, fig[k])
    spice.figure("band", band)
    spice.figure("dac_locked_code", code)
    spice.figure("f0", f0)
    spice.figure("sim_us", t_stop * 1e6)
    if args.plot:
        plot_lock(w, vdd, args.plot)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, subprocess.CalledProcessError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
