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
  start-up  the analog chain alone (bias, dac, dco, div, both c2c, with the top's wires,
            decoupling, band and dac buffers and loads) at the fitted band and the code the fit
            puts TR_OFFSET_HZ above the channel, START_CYCLES from its operating point, so the
            HBTs' thermal nodes and the c2c's self-bias settle; the dco bench's points are read
            a few ns after their operating point, before the HBTs warm, so the code then moves
            by the warm ring's error and the chain runs START_TRIM_CYCLES more: that code is the
            preset; side by side with the offset run;
  transistor  every block as transistors (bias, dac, dco, div, both c2c, counter, residue, ta)
            with the logic, started from the start-up run's last node voltages (thermal nodes
            included, mapped into the top's hierarchy and held while the operating point is
            solved), RSTN low for T_RSTN_TR_S so the CMOS blocks start cleared; the logic
            drives its reset band and code until the configuration applies two CKR edges
            after the release, then the preset; TR_START_CYCLES + TR_CYCLES reference cycles:
            the count step each cycle, a correction of the right sign, and in lock the
            transistor figures (power, reference spur, REF to CKC distance).

Figures (name = number; all from the schematic, no block is drawn yet):
  lock_err_ps            settle: peak-to-peak over the last 32 reference cycles of the time
                         from each reference edge to the nearest I edge, unwrapped
  pull_in_mhz            settle: |DCO frequency in the first reference cycle once the logic
                         drives its band and preset - locked frequency|
  ref_ckc_distance_lsb   settle: least distance of REF from a CKC edge over the hold, TDC LSB
  tr_count_err_max       transistor: largest |cnt_r step - FCW/2| over the cycles in lock,
                         from the one the logic primes on (the last at the preset before its
                         first correction), counts (a magnitude; a step wrapped to -32..31);
                         tr_count_err_from_config the same from the configuration on
  tr_correction_ok       transistor: 1 when the DAC code moves toward the locked code and the
                         frequency error falls over the run, else 0 (`correction`)
  ref_spur_dbc           transistor, when it counts right: larger spur at +-100 MHz from the I
                         carrier, FFT of ip - in over the run's last whole reference cycles
  power_mw               transistor, when it counts right: both supplies over those cycles
  tr_ref_ckc_distance_lsb  transistor, when it counts right: least distance of REF from a CKC
                         edge over those cycles, TDC LSB
  tr_count_step_min/max, tr_count_cycles, tr_dac_preset/end, tr_code_locked (the run's own
                         line of error against code), tr_kd_run_mhz_per_lsb (its slope),
                         tr_code_locked_startup (by the start-up runs' warm slope, for
                         comparison),
  tr_freq_err_first/end_mhz, tr_cycles_corrected  transistor: the count steps and the
                         correction's parts
  step_err_pct           settle and model: the model (model/) run from the settling run's own
                         start, the largest difference of the two phase-error responses as a
                         share of the run's largest (`model_agreement`); with it
                         model_logic_dac_mismatch (edges where the logic's bit-exact reference,
                         stepped on the run's words, drives another code than the run's logic),
                         model_step_lsb, model_settled_offset_lsb, model_gain_trim and
                         model_tx_ps (the TA alone at the run's trim, the model bench's deck)
and the set-up figures (band, code, K_D, f0, the start-up's codes and frequencies) and the
seconds of each part (wall clock: fit_s; offset_s, the offset run and the start-up runs side
by side; startup_s, the start-up runs; ngspice's analysis time: startup_sim_s, settle_sim_s,
transistor_sim_s).  `--behav all` runs one loop on behavioural blocks
alone (development: the first closure of the loop); --transistor-only leaves out the settling
run.  Any failed step exits non-zero.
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
from logic import CKR_DELAY_S, LATENCY_S  # noqa: E402
from model.controller import Controller  # noqa: E402
from model.dco import dco_law_fit  # noqa: E402
from model.figures import phase_error_lsb, step_err_pct  # noqa: E402
from model.loop import run_loop as model_run_loop  # noqa: E402
from model.plant import Plant, Words  # noqa: E402
from model.tdc import TRIM_BASE_UNITS, TRIM_UNITS, gray  # noqa: E402

FCW = 40                 # 4.0 GHz channel, the architecture's top channel
F_REF_HZ = 100e6
T_REF_S = 1 / F_REF_HZ
T_REF0_S = 3.37e-9       # first REF edge: an arbitrary phase against the ring
T_RSTN_S = 20e-9         # settling and offset runs: reset release (behavioural ring: no start-up)
CONFIG_CYCLES = 3        # reset releases through two flops on CKR, then band and preset apply
SETTLE_CYCLES = 22       # reference cycles to settle after the configuration applies
HOLD_CYCLES = 32         # locked hold measured by the rows
DAC_OFFSET = 12          # settle preset above the fitted code: >= 2 MHz at ~0.35 MHz a code
TR_CYCLES = 10           # transistor run: reference cycles of correction (the specification's ten)
KP, KI = 9, 4            # architecture "Loop and budgets": Kp ~ 9, Ki ~ 1/4 (4/16)
TRIM_NOMINAL = 8         # 8 ones: G = 8
OFFSET_DF_HZ = 25e6      # offset run: residue walks 25 MHz x 10 ns = 1/4 DCO cycle a cycle
OFFSET_CYCLES = 10
KD_SPAN = 64             # codes either side of the fitted code for K_D
STEPS_PER_DCO_CYCLE = 50
L_SUPPLY_H, R_SUPPLY_OHM = 1e-9, 0.2
START_CYCLES = 4         # start-up run: 40 ns from its operating point; the thermal nodes
                         # settle with ~10 ns here (tt: the ring's HBT 4.8, 5.3, 5.6 K up at
                         # 16, 24, 36 ns), the c2c's self-bias with ~4 ns
START_TRIM_CYCLES = 2    # start-up run again from there at the code the warm ring asks
TR_OFFSET_HZ = 12e6      # transistor run: preset this far above the channel, so that ten
                         # cycles show the correction whatever phase the logic primes at
                         # (failure note "The fitted code puts the warm ring tens of MHz off the channel")
TR_START_CYCLES = 4      # transistor run: reset release (two CKR edges), a count step on the
                         # preset band, the priming sample; then TR_CYCLES corrections
CHAIN = ("xbias", "xdac", "xdco", "xwop", "xwon", "xdiv", "xc2c_i", "xc2c_q", "xwckq")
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


def package_supplies(vdd, vcc):
    """vcc and vdd from their sources through the package, 1 nH + 0.2 ohm each, to vcc_pin and
    vdd_pin (the supply currents are i(vvcc) and i(vvdd))."""
    return "\n".join(f"V{n} {n}_src 0 {v}\nL{n} {n}_src {n}_l {L_SUPPLY_H}\n"
                     f"R{n} {n}_l {n}_pin {R_SUPPLY_OHM}" for n, v in (("vcc", vcc), ("vdd", vdd)))


def top_netlist(folder):
    """The top, blocks/skaqpll.sp, for this run's channel. The top ties the counter's static
    pins fcw0..fcw5 for FCW 40 (the counter reads F = floor(FCW/2) from fcw5..fcw1); at another
    channel a copy in folder has them set to FCW's bits, vdd for 1 and vss for 0."""
    top = ROOT / "blocks" / "skaqpll.sp"
    if FCW == 40:
        return top
    pins = " ".join("vdd" if (FCW >> k) & 1 else "vss" for k in range(6))
    text, n = re.subn(r"(?m)^(Xcnt ckc ref cmp)(?: \S+){6} ", rf"\1 {pins} ", top.read_text())
    if n != 1:
        raise spice.SimError(f"the top has {n} counter instances 'Xcnt ckc ref cmp ...', 1 "
                             f"expected")
    out = Path(folder) / "skaqpll_fcw.sp"
    out.write_text(text)
    return out


def loop_deck(header, netlist, behav, folder, fit, t_stop_s, vdd, vcc, t_rstn_s, save,
              start=None):
    """The loop deck: the top cell, its supplies, REF and RSTN; `behav` blocks behavioural.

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
    models += [f".include {ROOT / 'behav' / (b + '.sp')}" for b in behav]
    t_step = 1 / (FCW * F_REF_HZ) / STEPS_PER_DCO_CYCLE
    t_ref0 = T_REF0_S
    params = (f".param dco_f_hz={fit['f_hz']:.6e} dco_code_ref={fit['code']} "
              f"dco_kd_hz={fit['kd_hz']:.6e} dco_band_ref={fit['band']} "
              f"dco_k_band={fit['k_band']:.5f}")
    return f"""* loop: skaqpll closed loop, FCW {FCW}
.include {header}
{chr(10).join(models)}
.include {spice.STDCELL}
.include {top_netlist(folder)}
* the behavioural oscillator's fit at this corner (used only where dco is behavioural)
{params}
* supplies through the package: 1 nH + 0.2 ohm each, the IP's own decoupling inside the top
{package_supplies(vdd, vcc)}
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
             start=None):
    """One loop run in its own folder; returns its waveforms and simulation seconds.
    start: the .ic lines of a start-up run, or None (see loop_deck)."""
    c = spice.corner()
    folder = run_folder(run, name)
    build_logic(folder, **logic)
    deck = folder / "loop.sp"
    if start:
        (folder / "start.ic").write_text("\n".join(start) + "\n")
        start = folder / "start.ic"
    deck.write_text(loop_deck(header, netlist, behav, folder, fit, t_stop_s, float(c["vdd"]),
                              float(c["vcc"]), t_rstn_s,
                              SAVE_BASE + (" " + SAVE_WORDS if words else ""), start))
    log = spice.run(deck, folder)
    secs = [float(ln.split("=")[1]) for ln in log.splitlines()
            if ln.strip().startswith("Total analysis time")]
    return spice.read_raw(folder / "loop.raw"), (secs[0] if secs else float("nan"))


def chain_instances(top_text):
    """The top cell's instance lines of the analog chain (CHAIN, the decoupling and the kit
    buffers of band and dac), continuation lines joined, and the nets they name."""
    body, inside = [], False
    for ln in top_text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt skaqpll "):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("+") and body:
            body[-1] += " " + ln.strip()[1:]
        elif inside and low and not low.startswith("*"):
            body.append(ln.strip())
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
    fit puts TR_OFFSET_HZ above the channel, START_CYCLES from its operating point, giving f1;
    the dco bench reads each point a few ns after its operating point, before the HBTs warm, so
    f1 misses the target; the code c2 = c1 - (f1 - f_target) / K_D (the fit's), and the chain
    runs START_TRIM_CYCLES more from there, giving f2; the warm gain K_w = (f1 - f2) / (c1 - c2)
    (the fit's K_D when c1 = c2 or the slope is not positive) then sets the preset
    c2 - (f2 - f_target) / K_w, within a few codes of c2, where the chain was left. Returns
    (.ic lines for the top, preset code, warm gain in Hz a code, figures)."""
    f_target = FCW * F_REF_HZ + TR_OFFSET_HZ
    kd = fit["kd_hz"]
    c1 = int(np.clip(fit["code"] + round((f_target - fit["f_hz"]) / kd), 0, 1023))
    ic, f1, _, s_a = startup_run(run, header, netlist, fit["band"], c1, START_CYCLES)
    c2 = int(np.clip(c1 - round((f1 - f_target) / kd), 0, 1023))
    ic, f2, _, s_b = startup_run(run, header, netlist, fit["band"], c2, START_TRIM_CYCLES,
                                 warm=ic, name="startup_warm")
    kw = (f1 - f2) / (c1 - c2) if c1 != c2 else kd
    kw = kw if kw > 0 else kd
    preset = int(np.clip(c2 - round((f2 - f_target) / kw), 0, 1023))
    return ic, preset, kw, {"tr_start_code_f_mhz": f1 / 1e6, "tr_start_code": c1,
                            "tr_warm_code": c2, "tr_warm_code_f_mhz": f2 / 1e6,
                            "tr_kd_warm_mhz_per_lsb": kw / 1e6, "tr_preset": preset,
                            "startup_sim_s": s_a + s_b}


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


def count_err_max(cnt_r):
    """Largest |cnt_r step - FCW/2| over successive words, each step taken mod 64 and the
    difference wrapped to -32..31 (a count that runs backwards, 44 a cycle mod 64, is 24 off,
    not 24 ahead); returns (that magnitude, the steps mod 64)."""
    r = np.asarray(cnt_r, dtype=int)
    if r.ndim != 1 or r.size < 3:
        raise measure.MeasureError(f"cnt_r: {r.size} words, at least 3 needed for two steps")
    steps = np.diff(r) % 64
    err = (steps - FCW // 2 + 32) % 64 - 32
    return int(np.abs(err).max()), steps


def first_correction(dac, preset):
    """(a, m): a the first cycle whose code is the preset, m the first after it whose code
    differs (the loop's first correction; None when the code never moves)."""
    dac = np.asarray(dac)
    at = np.flatnonzero(dac == preset)
    if at.size == 0:
        raise measure.MeasureError(f"correction: the DAC never reads its preset {preset}")
    moved = np.flatnonzero((np.arange(dac.size) > at[0]) & (dac != preset))
    return int(at[0]), (int(moved[0]) if moved.size else None)


def correction(dac, f_err_hz, preset, end_cycles=3):
    """Does the loop correct the preset's frequency error with the right sign?

    dac[j] is the code the logic drives over reference cycle j, f_err_hz[j] the DCO frequency
    in that cycle less FCW x f_ref. Cycle m is the first whose code differs from the preset
    (the loop's first correction), m - 1 the last at the preset, with error e0. The locked
    code c_L is where the run's own line of error against code crosses zero: the least-squares
    line f_err = K_run (c - c_L) over cycles m - 1 .. the end (the DCO at the run's own
    operating point and temperature; a slope taken between the start-up runs carries the HBTs'
    warming, failure note "the transistor run at fast reads no correction although its
    frequency error falls"). Over the last end_cycles cycles, the mean code c_end and the mean
    |error| e_end: ok = 1 when K_run > 0 (the frequency rises with the code), |c_end - c_L| <
    |preset - c_L| (the code moved toward the locked code) and e_end < |e0| (the error fell),
    else 0; 0 also when the code never moves, moves fewer than end_cycles cycles before the
    run ends, or takes a single code after the preset (no line)."""
    dac = np.asarray(dac, dtype=float)
    f_err = np.asarray(f_err_hz, dtype=float)
    if dac.ndim != 1 or f_err.ndim != 1 or dac.size != f_err.size or dac.size < 2:
        raise measure.MeasureError(f"correction: {dac.size} codes against {f_err.size} "
                                   f"cycle frequencies")
    if not (np.all(np.isfinite(dac)) and np.all(np.isfinite(f_err))):
        raise measure.MeasureError("correction: NaN in the codes or frequencies")
    at, m = first_correction(dac, preset)
    out = {"tr_dac_preset": float(preset), "tr_freq_err_first_mhz": f_err[at] / 1e6}
    if m is None or dac.size - m < end_cycles or np.unique(dac[m:]).size < 2:
        out.update(tr_correction_ok=0.0, tr_cycles_corrected=float(dac.size - m
                                                                   if m is not None else 0))
        return out
    e0 = f_err[m - 1]
    k_run, b = np.polyfit(dac[m - 1:], f_err[m - 1:], 1)
    c_end = float(np.mean(dac[-end_cycles:]))
    e_end = float(np.mean(np.abs(f_err[-end_cycles:])))
    out.update(tr_cycles_corrected=float(dac.size - m), tr_freq_err_first_mhz=e0 / 1e6,
               tr_freq_err_end_mhz=e_end / 1e6, tr_kd_run_mhz_per_lsb=k_run / 1e6,
               tr_dac_end=c_end)
    if not k_run > 0:
        out["tr_correction_ok"] = 0.0
        return out
    c_lock = -b / k_run
    ok = abs(c_end - c_lock) < abs(preset - c_lock) and e_end < abs(e0)
    out.update(tr_correction_ok=float(ok), tr_code_locked=float(c_lock))
    return out


def cycle_freq_err_hz(edges_s, bounds_s):
    """Frequency of the DCO (twice that of I, whose rising edges are edges_s) in each interval
    between successive bounds_s (CKR edges), less FCW x f_ref."""
    out = []
    for a, b in zip(bounds_s[:-1], bounds_s[1:]):
        e = edges_s[(edges_s >= a) & (edges_s <= b)]
        out.append(2 * measure.frequency_hz(e, name="I") - FCW * F_REF_HZ)
    return np.array(out)


def transistor_run(run, header, netlist, fit, preset, f0, start):
    """The transistor run: every block as transistors, from the start-up run's node voltages;
    RSTN low for T_RSTN_TR_S, then TR_START_CYCLES + TR_CYCLES reference cycles."""
    t_stop = T_REF0_S + (TR_START_CYCLES + TR_CYCLES + 1) * T_REF_S
    return run_loop(run, "transistor", header, netlist, [], fit,
                    dict(band=fit["band"], preset=preset, f0=f0, trim=TRIM_NOMINAL),
                    t_stop, T_RSTN_TR_S, True, start)


def transistor_figures(w, vdd, preset, kd_hz):
    """The transistor run's count check and correction; in lock also power, spur and the
    distance of REF from CKC edges, over its last whole reference cycles.

    The configuration (band, preset) applies at the second CKR rise after RSTN's release. The
    words the logic reads at each later CKR (frozen at the one before) give the count steps;
    the code it drives from each CKR on and the DCO frequency up to the next give the
    correction. A wrong count or no correction is a figure; a missing waveform raises."""
    t = w["time"]
    ckr_all = measure.edges(t, w["v(xpll.ckr)"], vdd / 2, "rise", min_count=3, name="CKR")
    after = ckr_all[ckr_all > T_RSTN_TR_S]
    if after.size < 5:
        raise measure.MeasureError(f"CKR: {after.size} edges after reset release, 5 needed")
    ckr, r, _, _, dac = cycle_words(w, vdd, after[1] - 1e-12)
    i_edges = measure.diff_edges(t, w["v(ip)"], w["v(in)"], "rise", min_count=100, name="I")
    f_err = cycle_freq_err_hz(i_edges, ckr)
    fig = correction(dac[:-1], f_err, preset)
    _, m = first_correction(dac[:-1], preset)
    if m is not None:
        # the locked code by the warm slope of the start-up runs, printed for comparison only
        fig["tr_code_locked_startup"] = preset - f_err[m - 1] / kd_hz
    # in lock from the cycle the logic primes on, the last at the preset before its first
    # correction: the cycles before carry the ring's settling from the logic's reset band and
    # code (band 16, code 512) to the preset; r[j + 1] is the count frozen at the start of
    # cycle j, so the steps of cycles i0.. are those of r[i0 + 1:]; a loop that never acts, or
    # acts too late to leave two steps, is read from the configuration on
    i0 = m - 1 if m is not None and m + 3 <= r.size else 0
    fig["tr_count_err_max"], steps = count_err_max(r[i0 + 1:])
    fig["tr_count_step_min"], fig["tr_count_step_max"] = float(steps.min()), float(steps.max())
    fig["tr_count_cycles"] = float(steps.size)
    fig["tr_count_err_from_config"] = float(count_err_max(r[1:])[0])
    # the rows ask for power and spur in lock: only a run that counts right gives them
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=TR_CYCLES, name="REF")
    n = min(8, ref[ref > after[1]].size - 1)
    t0, t1 = measure.cycles_window_s(ref, n)
    supplies = {"vcc": (w["v(vcc_pin)"], w["i(vvcc)"]), "vdd": (w["v(vdd_pin)"], w["i(vvdd)"])}
    if fig["tr_count_err_max"] <= 1:
        fig["ref_spur_dbc"] = measure.spur_dbc(t, w["v(ip)"] - w["v(in)"],
                                               FCW * F_REF_HZ / 2, F_REF_HZ, t0, t1, name="I")
        fig["power_mw"] = measure.average_power_mw(t, supplies, ref, n)
        ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
        fig["tr_ref_ckc_distance_lsb"] = measure.ref_distance_to_edges_lsb(ref, ckc, n)
    else:
        fig["tr_power_not_in_lock_mw"] = measure.average_power_mw(t, supplies, ref, n)
    return fig


# ---------------------------------------------------------------- model agreement

MODEL_SETTLED_CYCLES = 8  # a response's settled value: its mean over the run's last 8 cycles
T_MODEL_LEAD_S = 1e-9     # the model's plant takes over this long before its first REF edge


def model_bench():
    """benches/model.py as a module (its name is the model package's, so it is loaded by
    path): the TA-alone deck and fit that the model bench uses."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def ta_alone(run, header, netlist, trim):
    """The TA alone at `trim`, as the model bench measures it (its deck and its least-squares
    line t_cmp = G r Tc + t_x): returns (G, t_x)."""
    mb = model_bench()
    c = spice.corner()
    folder = run_folder(run, "ta")
    deck = folder / "ta.sp"
    deck.write_text(mb.ta_deck(header, netlist, float(c["vdd"]), float(c["vcc"]), trim,
                               "ta.raw"))
    spice.run(deck, folder)
    cyc = mb.ta_cycles(spice.read_raw(folder / "ta.raw"), float(c["vdd"]))
    return mb.ta_gain_offset(cyc[:, 0], cyc[:, 1])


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


def model_agreement(w, vdd, law, logic, gain_trim, tx_s):
    """step_err_pct: the model run from the settling run's own start, against that run.

    1. The bit-exact reference of the logic is stepped from reset on the words the logic read
       in the run; its DAC code must be the logic's at every edge (model_logic_dac_mismatch
       counts the edges where it is not), and its band tells when the configuration applies.
    2. From the first REF edge after band and preset apply (the phase and frequency step the run
       starts with), the model's plant takes over: the DCO law of the run's oscillator
       (`settle_dco_law`), the TA's gain and delay at the run's trim measured alone, the run's own REF edges, the
       reference's state from step 1 and the run's words of the cycle before; the DCO's phase
       at T_MODEL_LEAD_S before that edge is the run's (twice CKC's, whose whole count is set
       so that it reads the run's cnt_r at that edge).
    3. The phase error at each REF edge from there, e_k = 4 (FCW k - phi(t_k)) LSB, for both;
       each less its settled value (`responses_lsb`); the step is the run's largest |response|;
       step_err_pct = 100 max |d_model - d_run| / step (model.figures.step_err_pct)."""
    t = w["time"]
    ref = measure.edges(t, w["v(ref)"], vdd / 2, "rise", min_count=HOLD_CYCLES + 4, name="REF")
    ckc = measure.edges(t, w["v(xpll.ckc)"], vdd / 2, "rise", min_count=100, name="CKC")
    ckr, r, tq, ovf, dac = cycle_words(w, vdd, T_RSTN_S)
    cfg = logic_config(logic)
    _, band_ref, dac_ref = replay_logic(cfg, r, tq, ovf)
    # the configuration applies: band and preset both (the preset may equal the reset code)
    at = np.flatnonzero((band_ref == cfg["band_cfg"]) & (dac == cfg["dac_cfg"]))
    if at.size == 0 or at[0] + 3 > r.size:
        raise measure.MeasureError(f"model agreement: the logic drives band {cfg['band_cfg']} "
                                   f"and its preset {cfg['dac_cfg']} too late or never")
    jp = int(at[0])
    ctl, _, _ = replay_logic(cfg, r[:jp + 1], tq[:jp + 1], ovf[:jp + 1])
    k1 = int(np.searchsorted(ref, ckr[jp]))
    refs = ref[k1:]
    refs = refs[refs < ckc[-1]]
    if refs.size <= 2 * MODEL_SETTLED_CYCLES:
        raise measure.MeasureError(f"model agreement: {refs.size} REF edges after the preset")
    t0 = refs[0] - T_MODEL_LEAD_S
    phc = ckc_phase_cycles(ckc, np.r_[t0, refs])
    phc += (int(r[jp + 2]) - int(np.ceil(phc[1]))) % 64
    first = Words(gray(int(r[jp + 1])), gray(int(tq[jp + 1])), int(ovf[jp + 1]),
                  int(r[jp + 1]), float("nan"), int((tq[jp + 1] - r[jp + 1]) % 64),
                  float("nan"), float("nan"))
    gain16 = gain_trim * (TRIM_BASE_UNITS + TRIM_UNITS) / (TRIM_BASE_UNITS + cfg["trim_cfg"])
    plant = Plant(law, FCW, gain16, tx_s + CKR_DELAY_S, latency_s=LATENCY_S,
                  ckr_delay_s=CKR_DELAY_S, band=cfg["band_cfg"], dac=int(dac[jp]),
                  trim=cfg["trim_cfg"], phase_dco_cycles=2 * phc[0])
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
            "model_cycles": float(refs.size), "model_gain_trim": gain_trim,
            "model_tx_ps": tx_s * 1e12}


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
                    help="development: stop after the settling run")
    ap.add_argument("--transistor-only", action="store_true",
                    help="development: the fit, offset, start-up and transistor runs, no "
                    "settling run")
    ap.add_argument("--fcw", type=int, default=FCW,
                    help="the channel (design review R7: one run at FCW 33, outside CI)")
    args = ap.parse_args()
    FCW = args.fcw
    transistor = args.behav != "all" and not args.skip_transistor
    c = spice.corner()
    vdd = float(c["vdd"])
    run, header, netlist = spice.setup("loop" if FCW == 40 else f"loop_fcw{FCW}",
                                       spice.BLOCKS if args.behav != "all" else [])
    settle_behav = spice.BLOCKS if args.behav == "all" else SETTLE_BEHAV
    settle_behav = [b for b in settle_behav if b != "bias" or args.behav == "all"]
    t_wall = time.time()
    ta = None
    if args.behav == "all":
        fit = dict(ARCH_FIT)
    else:
        # the TA alone at the settling run's trim, for the model's run, beside the fit
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            ta_job = None if args.transistor_only else pool.submit(
                ta_alone, run, header, netlist, TRIM_NOMINAL)
            fit = dco_fit(run, header, netlist)
            ta = ta_job.result() if ta_job else None
    fit_s = time.time() - t_wall
    # the offset run and the transistor run's start-up runs are independent: side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        t_wall = time.time()
        f0_job = pool.submit(tdc_f0, run, header, netlist, settle_behav, fit, vdd)
        if transistor:
            start_job = pool.submit(warm_start, run, header, netlist, fit)
            start, preset, kd_warm, start_fig = start_job.result()
            start_fig["startup_s"] = time.time() - t_wall
        f0, codes = f0_job.result()
        offset_s = time.time() - t_wall
    print(f"loop: fit {fit}, f0 {f0} from codes {list(codes)}", file=sys.stderr)
    # the settling run and the transistor run are independent: run them side by side
    t_settle = T_RSTN_S + (CONFIG_CYCLES + SETTLE_CYCLES + HOLD_CYCLES + 1) * T_REF_S
    code_lock = fit["code"] + int(round((FCW * F_REF_HZ - fit["f_hz"]) / fit["kd_hz"]))
    jobs = {}
    settle_logic = dict(band=fit["band"], preset=code_lock + DAC_OFFSET, f0=f0, trim=TRIM_NOMINAL)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        if not args.transistor_only:
            jobs["settle"] = pool.submit(run_loop, run, "settle", header, netlist, settle_behav,
                                         fit, settle_logic, t_settle, T_RSTN_S, True)
        if transistor:
            jobs["transistor"] = pool.submit(transistor_run, run, header, netlist, fit, preset,
                                             f0, start)
    if "settle" in jobs:
        settle_result(jobs["settle"].result(), vdd, args, c, fit, settle_logic, ta)
    if "transistor" in jobs:
        w, secs = jobs["transistor"].result()
        trf = transistor_figures(w, vdd, preset, kd_warm)
        if trf["tr_count_err_max"] > 1:
            print("loop: the transistor run does not count FCW/2 each cycle, so it gives no "
                  "power or spur in lock", file=sys.stderr)
        for k in ("tr_count_err_max", "tr_correction_ok", "ref_spur_dbc", "power_mw",
                  "tr_ref_ckc_distance_lsb", "tr_power_not_in_lock_mw", "tr_count_step_min",
                  "tr_count_step_max", "tr_dac_preset", "tr_dac_end", "tr_code_locked",
                  "tr_freq_err_first_mhz", "tr_freq_err_end_mhz", "tr_cycles_corrected",
                  "tr_kd_run_mhz_per_lsb", "tr_code_locked_startup",
                  "tr_count_cycles", "tr_count_err_from_config"):
            if k in trf:
                spice.figure(k, trf[k])
        for k, v in start_fig.items():
            spice.figure(k, v)
        spice.figure("transistor_sim_s", secs)
    spice.figure("fit_band", fit["band"])
    spice.figure("fit_code_locked", code_lock)
    spice.figure("fit_kd_mhz_per_lsb", fit["kd_hz"] / 1e6)
    spice.figure("f0", f0)
    spice.figure("fit_s", fit_s)
    spice.figure("offset_s", offset_s)


def settle_result(result, vdd, args, c, fit, logic, ta):
    """The settling run's figures, the model's agreement with it (when the TA was measured
    alone: not with --behav all) and its plot."""
    w, secs = result
    fig = settle_figures(w, vdd)
    for k in ("lock_err_ps", "pull_in_mhz", "ref_ckc_distance_lsb", "f_locked_mhz",
              "phase_first_to_locked_ps", "dac_settled"):
        spice.figure(k, fig[k])
    if ta is not None:
        agree = model_agreement(w, vdd, settle_dco_law(fit), logic, *ta)
        for k, v in agree.items():
            spice.figure(k, v)
    spice.figure("settle_sim_s", secs)
    if args.plot:
        what = ("behavioural blocks" if args.behav == "all" else
                "transistor TA, fitted behavioural oscillator and dividers")
        plot_lock(w, vdd, args.plot, f"skaqpll lock, FCW {FCW}, {c['corner']}: settling run, "
                  f"schematic\n({what})")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, subprocess.CalledProcessError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
