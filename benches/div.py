"""div bench: the quadrature divider clocked by the dco as the top wires it, both c2c as its load.

Set up: bias, dac and dco as in the top (the dco's band and DAC code held at the setting nearest
4.0 GHz at the corner, SETTING), 5 fF of wire on each clock side, the divider's ckp/ckn on the
dco's op/on; ip/in drive the c2c that makes ckc, qp/qn an equal c2c; each c2c output drives 10 fF
of wire and a sg13g2_inv_2, the counter's first stage. Under mismatch every device of the ring,
its bias and DAC, the divider and both c2c carries its own, so the clock's duty error reaches
the divider as it does on the chip.
Start: the operating point (the bias block's own start-up takes far longer than a bench run),
then a 50 ps pulse of 200 uA between op and on kicks the ring out of its balanced point.
Run: a transient of 18 ns (trap, 2 ps steps at most, 125 a DCO cycle), one thread.
Measure, over the output cycles after 12 ns (12 of them): iq_err_deg, duty_err_pct,
ckc_duty_err_pct, clk_duty_err_pct (the ring's differential duty at the divider's clock
input), power_mw (divider and both c2c, each also alone), swing_mv (the smaller differential
amplitude of I and Q), f_in_mhz (the ring's) and fout_mhz, which must be half the input and
within F_TOL of 2.0 GHz.
Print `name = number`; any failed step exits non-zero.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
import measure  # noqa: E402

F_IN_HZ = 4.0e9          # DCO frequency at the top channel: I and Q at 2.0 GHz
F_TOL = 0.08             # the ring's frequency may miss F_IN_HZ by 8 %: under mismatch the
                         # ring's PTAT reference moves it (3801..4097 MHz over 30 samples at tt)
SETTING = {              # (band, DAC code) nearest 4.0 GHz at each corner: the dco bench's
    "tt": (21, 457),     # band table at codes 0 and 1023 and its 4.0 GHz setting, moved along
    "slow": (28, 444),   # the band's slope to 4000 MHz
    "fast": (13, 461)}
KICK = "PULSE(0 200u 0.1n 10p 10p 50p 1)"   # the ring's start: one pulse into op, out of on
T_STEP_S = 2e-12         # largest time step
T_SETTLE_S = 12e-9       # the ring starts in about 3 ns, the c2c self-bias settles in about
                         # 3 ns time constants after it
# operating-point guesses of the bias block's and the ring's references (the nominal operating
# point at tt, those below vcc as offsets from it): without them the operating point failed in
# two of ten mismatch samples at tt, gmin and source stepping included
NODESET = {"xbias.pb": (1, -0.86), "xbias.na": (0, 0.66), "xbias.s": (0, 0.01),
           "xbias.r": (0, 0.06), "ib_dac": (0, 0.82), "ib_div": (0, 0.82), "ib_ta": (0, 0.82),
           "xdco.qa": (0, 0.77), "xdco.qc": (0, 0.72), "xdco.er": (0, 0.056),
           "xdco.qb": (1, -1.01), "xdco.qd": (1, -0.96), "xdco.nt": (0, 0.87),
           "xdco.su": (0, 0.015), "xdiv.tm": (0, 0.56), "xdiv.ts": (0, 0.56)}  # (x vcc, + V)
MIN_CYCLES = 8           # output cycles the figures must be taken over


def t_stop_s(f_in_hz):
    """Run length: settling, then MIN_CYCLES + 4 output cycles: T_SETTLE + (MIN_CYCLES + 4) 2 / f_in."""
    return T_SETTLE_S + (MIN_CYCLES + 4) * 2.0 / f_in_hz


def deck_text(header, netlist, band, code, vdd, vcc):
    """The bench deck: cells, supplies, the ring's bits and kick, loads, transient and waveforms."""
    bits = [f"Vb{k} b{k}s 0 {vdd if (band >> k) & 1 else 0}\nRb{k} b{k}s b{k} 1k"
            for k in range(5)]
    bits += [f"Vc{k} c{k}s 0 {vdd if (code >> k) & 1 else 0}\nRc{k} c{k}s c{k} 1k"
             for k in range(10)]
    return f"""* div bench: divider + both c2c, clocked by the dco at band {band} code {code}
.include {header}
.include {netlist}
.include {spice.STDCELL}

* supplies: the ring (bias, dac, dco), the divider, the c2c pair and the counter loads each on
* their own source, so each block's power is read alone
Vccring vccr 0 {vcc}
Vddring vddr 0 {vdd}
Vccdiv vccd 0 {vcc}
Vccc2c vccc 0 {vcc}
Vddc2c vddc 0 {vdd}
Vddload vddl 0 {vdd}

* band and DAC bits, static: the logic's buffer as a source of 1 kohm
{chr(10).join(bits)}

* the ring as the top wires it; ib_ta ends in a diode like the TA's
Xbias vddr ib_dac ib_div ib_ta vccr vddr 0 bias
Xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dac itail vccr vddr 0 dac
Xdco ckp ckn b0 b1 b2 b3 b4 itail vccr vddr 0 dco
XMLT ib_ta ib_ta 0 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCWP ckp 0 cparasitic c=5f
XCWN ckn 0 cparasitic c=5f
Ikick ckn ckp {KICK}

Xdiv ckp ckn ip in qp qn ib_div vccd 0 div
XCWI1 ip 0 cparasitic c=5f
XCWI2 in 0 cparasitic c=5f
XCWQ1 qp 0 cparasitic c=5f
XCWQ2 qn 0 cparasitic c=5f
Xc2ci ip in ckc vccc vddc 0 c2c
Xc2cq qp qn ckq vccc vddc 0 c2c

* counter's first stage on each c2c: 10 fF of wire and one kit inverter
XCLI ckc 0 cparasitic c=10f
XINVI ckcb ckc vddl 0 sg13g2_inv_2
XCLQ ckq 0 cparasitic c=10f
XINVQ ckqb ckq vddl 0 sg13g2_inv_2

{chr(10).join(f".nodeset v({n})={k * vcc + v:.4g}" for n, (k, v) in NODESET.items())}

.control
set num_threads=1
option method=trap
tran {T_STEP_S / 2:g} {t_stop_s(F_IN_HZ):g} 0 {T_STEP_S:g}
write div.raw v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(ckc) v(ckq) i(vccdiv) i(vccc2c) i(vddc2c)
.endc
.end
"""


def figures(w, vcc, vdd, f_target_hz=F_IN_HZ):
    """The bench's figures from its waveforms, in the order they are printed.

    Edges are the differential zero crossings of ckp - ckn, ip - in and qp - qn (ckc at vdd/2),
    from T_SETTLE_S on; I's rising edges bound the whole output cycles that every figure uses.
    iq_err_deg: worst |360 (q_k - i_k) / T_k - 90| over rising and falling pairs;
    duty_err_pct: worst |duty - 50 %| of I and Q; clk_duty_err_pct: the same of the clock over
    the clock cycles inside I's; power: -mean(V i) of each block's supplies."""
    t = w["time"]

    def settled(e):
        return e[e >= T_SETTLE_S]

    i_r, i_f, q_r, q_f = (
        settled(measure.diff_edges(t, w[p], w[n], d, min_count=MIN_CYCLES + 1, name=nm))
        for p, n, d, nm in (("v(ip)", "v(in)", "rise", "I"), ("v(ip)", "v(in)", "fall", "I"),
                            ("v(qp)", "v(qn)", "rise", "Q"), ("v(qp)", "v(qn)", "fall", "Q")))
    k_r, k_f = (settled(measure.diff_edges(t, w["v(ckp)"], w["v(ckn)"], d,
                                           min_count=2 * MIN_CYCLES + 1, name="clock"))
                for d in ("rise", "fall"))
    c_r, c_f = (settled(measure.edges(t, w["v(ckc)"], vdd / 2, d, min_count=MIN_CYCLES + 1,
                                      name="ckc")) for d in ("rise", "fall"))
    for e, nm in ((i_r, "I"), (q_r, "Q"), (c_r, "ckc")):
        measure.require_edges(e, MIN_CYCLES + 1, nm + " after settling")
    measure.require_edges(k_r, 2 * MIN_CYCLES + 1, "clock after settling")
    t_out = measure.period_s(i_r, name="I")
    fout_mhz = 1e-6 / t_out
    k_in = k_r[(k_r >= i_r[0]) & (k_r <= i_r[-1])]
    f_in_mhz = 1e-6 * measure.frequency_hz(k_in, name="clock")
    if abs(fout_mhz - f_in_mhz / 2) > 0.01 * f_in_mhz / 2:
        raise measure.MeasureError(f"I at {fout_mhz:.1f} MHz, not half of the input "
                                   f"({f_in_mhz:.1f} MHz): no division")
    if abs(f_in_mhz - f_target_hz / 1e6) > F_TOL * f_target_hz / 1e6:
        raise measure.MeasureError(f"the ring runs at {f_in_mhz:.1f} MHz, more than "
                                   f"{100 * F_TOL:g} % from {f_target_hz / 1e6:.0f} MHz")
    k_f_in = k_f[(k_f >= k_in[0]) & (k_f <= k_in[-1])]
    p_div = measure.average_power_mw(t, {"vccdiv": (vcc, w["i(vccdiv)"])}, i_r)
    p_c2c = measure.average_power_mw(t, {"vccc2c": (vcc, w["i(vccc2c)"]),
                                         "vddc2c": (vdd, w["i(vddc2c)"])}, i_r)
    return {
        "fout_mhz": fout_mhz,
        "iq_err_deg": measure.iq_err_deg(measure.iq_spacing_deg(i_r, q_r, name="I/Q rising"),
                                         measure.iq_spacing_deg(i_f, q_f, name="I/Q falling")),
        "duty_err_pct": measure.duty_err_pct(measure.duty_pct(i_r, i_f, "I"),
                                             measure.duty_pct(q_r, q_f, "Q")),
        "ckc_duty_err_pct": measure.duty_err_pct(measure.duty_pct(c_r, c_f, "ckc")),
        "swing_mv": 1e3 * min(amplitude_v(t, w["v(ip)"] - w["v(in)"], i_r),
                              amplitude_v(t, w["v(qp)"] - w["v(qn)"], i_r)),
        "power_div_mw": p_div,
        "power_c2c_mw": p_c2c,
        "power_mw": p_div + p_c2c,
        "f_in_mhz": f_in_mhz,
        "clk_duty_err_pct": measure.duty_err_pct(measure.duty_pct(k_in, k_f_in, "clock")),
    }


def amplitude_v(t, v_diff, i_rise_s):
    """Differential amplitude over the measured cycles: (max - min) / 2 of v_diff."""
    m = (t >= i_rise_s[0]) & (t <= i_rise_s[-1])
    return (v_diff[m].max() - v_diff[m].min()) / 2


def main():
    """Set up, run, measure, print."""
    corner = spice.corner()
    vcc, vdd = float(corner["vcc"]), float(corner["vdd"])
    band, code = SETTING.get(corner["corner"], SETTING["tt"])
    run, header, netlist = spice.setup("div", ["bias", "dac", "dco", "div", "c2c"])
    deck = run / "div.sp"
    deck.write_text(deck_text(header.resolve(), netlist.resolve(), band, code, vdd, vcc))
    spice.run(deck, run)
    w = spice.read_raw(run / "div.raw")
    for name, value in figures(w, vcc, vdd).items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError, KeyError, ValueError) as exc:
        print(f"div bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
