"""div bench: the quadrature divider with both c2c as its load, fed at 4.0 GHz.

Set up: the bias block feeds the divider's ib (its other two outputs go into diodes like their
consumers'); a differential clock with 30 ps edges at ECL levels (common mode vcc - 1.2 V,
0.4 V peak-to-peak each side) reaches ckp/ckn through 250 ohm rppd resistors, about the output
impedance of the dco's emitter followers; ip/in drive the c2c that makes ckc, qp/qn an equal
c2c; each c2c output drives 10 fF of wire and a sg13g2_inv_2, the counter's first stage.
Run: a transient of 18 ns (trap, 1 ps steps at most, 250 a DCO cycle), one thread.
Measure, over the output cycles after 12 ns (12 of them): iq_err_deg, duty_err_pct,
ckc_duty_err_pct, power_mw (divider and both c2c, each also alone), swing_mv (the smaller
differential amplitude of I and Q) and fout_mhz, which must be half the input.
Print `name = number`; any failed step exits non-zero.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
import measure  # noqa: E402

F_IN_HZ = 4.0e9          # DCO frequency at the top channel: I and Q at 2.0 GHz (the
                         # first argument, in GHz, moves it for runs outside signoff)
T_EDGE_S = 30e-12        # 0..100 % edge of the clock source
SWING_V = 0.4            # each side, peak-to-peak
T_SETTLE_S = 12e-9       # the c2c self-bias settles in about 3 ns time constants: 4 of them
MIN_CYCLES = 8           # output cycles the figures must be taken over


def t_stop_s(f_in_hz):
    """Run length: settling, then MIN_CYCLES + 4 output cycles: T_SETTLE + (MIN_CYCLES + 4) 2 / f_in."""
    return T_SETTLE_S + (MIN_CYCLES + 4) * 2.0 / f_in_hz


def clock_pwl(period_s, edge_s, cm_below_vcc_v, swing_v, sign):
    """One side of the clock as a repeating PWL that starts at its common mode, mid-edge.

    Starting at the common mode puts the divider's operating point, and so the self-heating of
    each npn13G2, where the running clock holds it on average; a clock that starts at a rail
    heats one side of each clock pair and skews I against Q for tens of ns (thermal time
    constant of npn13G2 Nx=1 about 5 ns). sign = +1 for ckp, -1 for ckn."""
    cm = f"vcc-{cm_below_vcc_v}"
    up, down = ("+", "-") if sign > 0 else ("-", "+")
    hi, lo = f"{{{cm}{up}{swing_v / 2}}}", f"{{{cm}{down}{swing_v / 2}}}"
    mid = f"{{{cm}}}"
    h = edge_s / 2
    pts = [(0, mid), (h, hi), (period_s / 2 - h, hi), (period_s / 2 + h, lo),
           (period_s - h, lo), (period_s, mid)]
    return "PWL(" + " ".join(f"{t:.6g} {v}" for t, v in pts) + ") r=0"


def deck_text(header, netlist, f_in_hz, cm_below_vcc_v=1.2, swing_v=SWING_V, edge_s=T_EDGE_S):
    """The bench deck: cells, sources with real impedance, loads, transient and waveforms."""
    period = 1.0 / f_in_hz
    return f"""* div bench: divider + both c2c, {f_in_hz / 1e9:g} GHz in through rppd source impedance
.include {header}
.include {netlist}
.include {spice.STDCELL}

* supplies: the divider, the c2c pair, the bias block and the counter loads each on their own
* source, so each block's power is read alone
Vccdiv vccd 0 {{vcc}}
Vccc2c vccc 0 {{vcc}}
Vddc2c vddc 0 {{vdd}}
Vccbias vccb 0 {{vcc}}
Vddbias vddb 0 {{vdd}}
Vddload vddl 0 {{vdd}}

* bias block, enabled; ib_dac and ib_ta go into diodes like their consumers'
Xbias vddb ib_dac ib_div ib_ta vccb vddb 0 bias
XMLD ib_dac ib_dac 0 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLT ib_ta ib_ta 0 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* clock: ECL levels, {edge_s * 1e12:g} ps edges, complementary, through 250 ohm of rppd each side
Vckp sp 0 {clock_pwl(period, edge_s, cm_below_vcc_v, swing_v, +1)}
Vckn sn 0 {clock_pwl(period, edge_s, cm_below_vcc_v, swing_v, -1)}
XRSP sp ckp 0 rppd w=1u l=0.69u
XRSN sn ckn 0 rppd w=1u l=0.69u
XCWP ckp 0 cparasitic c=5f
XCWN ckn 0 cparasitic c=5f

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

.control
set num_threads=1
option method=trap
tran 0.5p {t_stop_s(f_in_hz)} 0 1p
write div.raw v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(ckc) v(ckq) i(vccdiv) i(vccc2c) i(vddc2c)
.endc
.end
"""


def figures(w, f_in_hz, vcc, vdd):
    """The bench's figures from its waveforms, in the order they are printed.

    Edges are the differential zero crossings of ip - in and qp - qn (ckc at vdd/2), from
    T_SETTLE_S on; I's rising edges bound the whole output cycles that every figure uses.
    iq_err_deg: worst |360 (q_k - i_k) / T_k - 90| over rising and falling pairs;
    duty_err_pct: worst |duty - 50 %| of I and Q; power: -mean(V i) of each block's supplies."""
    t = w["time"]

    def settled(e):
        return e[e >= T_SETTLE_S]

    i_r, i_f, q_r, q_f = (
        settled(measure.diff_edges(t, w[p], w[n], d, min_count=MIN_CYCLES + 1, name=nm))
        for p, n, d, nm in (("v(ip)", "v(in)", "rise", "I"), ("v(ip)", "v(in)", "fall", "I"),
                            ("v(qp)", "v(qn)", "rise", "Q"), ("v(qp)", "v(qn)", "fall", "Q")))
    c_r, c_f = (settled(measure.edges(t, w["v(ckc)"], vdd / 2, d, min_count=MIN_CYCLES + 1,
                                      name="ckc")) for d in ("rise", "fall"))
    for e, nm in ((i_r, "I"), (q_r, "Q"), (c_r, "ckc")):
        measure.require_edges(e, MIN_CYCLES + 1, nm + " after settling")
    t_out = measure.period_s(i_r, name="I")
    fout_mhz = 1e-6 / t_out
    if abs(fout_mhz - f_in_hz / 2e6) > 0.01 * f_in_hz / 2e6:
        raise measure.MeasureError(f"I at {fout_mhz:.1f} MHz, not half of the input: no division")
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
    }


def amplitude_v(t, v_diff, i_rise_s):
    """Differential amplitude over the measured cycles: (max - min) / 2 of v_diff."""
    m = (t >= i_rise_s[0]) & (t <= i_rise_s[-1])
    return (v_diff[m].max() - v_diff[m].min()) / 2


def main(f_in_hz):
    """Set up, run, measure, print."""
    corner = spice.corner()
    run, header, netlist = spice.setup("div", ["bias", "div", "c2c"])
    deck = run / "div.sp"
    deck.write_text(deck_text(header.resolve(), netlist.resolve(), f_in_hz))
    spice.run(deck, run)
    w = spice.read_raw(run / "div.raw")
    for name, value in figures(w, f_in_hz, float(corner["vcc"]), float(corner["vdd"])).items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main(float(sys.argv[1]) * 1e9 if len(sys.argv) > 1 else F_IN_HZ)
    except (spice.SimError, measure.MeasureError, OSError, KeyError, ValueError) as exc:
        print(f"div bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
