"""npn13G2 tables at the corner of the environment: fT, beta and V_BE against collector current,
and the delay of one ECL/CML buffer stage against tail current.

Run: python3 sizing/hbt.py [outdir]        (default outdir build/sizing/<corner>)

1. hbt_ft.csv: npn13G2 with Nx = 1, 2, 4, emitter and bn at 0, V_CE = 1 V.
   A DC sweep of V_BE (0.6..1.3 V, 1 mV steps; at Nx = 1, I_C peaks at 11 mA near 1.33 V
   and then falls: self-heating and base resistance) gives I_C, I_B; V_BE for each target
   I_C (0.1..10 mA, 13 log-spaced points) is interpolated from it, beta = I_C / I_B there.
   fT is the frequency where the short-circuit current gain |h21| = |i_c / i_b| = 1 in an AC run
   (base driven by a voltage source, collector held by a voltage source: h21 = y21 / y11);
   it is not gm / (2 pi C). A second column gives |h21(20 GHz)| x 20 GHz, the -20 dB/decade
   extrapolation, for comparison.
2. hbt_delay.csv: one buffer stage = differential pair (Nx), rppd collector loads sized for a
   300 mV single-ended swing (R = 0.3 V / I_tail), emitter followers (same Nx, each carrying
   I_tail / 2), driven by an identical stage and loaded by one identical stage (fan-out of one).
   Tail and follower currents are ideal sources of this characterisation deck only.
   delay = mean of the rising and falling differential zero-crossing delays from the stage's
   input (the driver's follower outputs) to its own follower outputs, at tail currents
   0.25..8 mA (at most 4 mA per Nx: an Nx = 1 stage at 6 mA did not switch), Nx = 1, 2, 4.
   The measured swing and the pair's largest V_CE are in the table.
Prints a short summary as `name = number`. Two ngspice runs, one thread; any error fails.
All figures are schematic.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

NX = [1, 2, 4]
IC_MA = np.logspace(-1, 1, 13)
VCE_V = 1.0
TAIL_MA = [0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
TAIL_MAX_MA_PER_NX = 4.0    # above ~2x its peak-fT current an Nx = 1 stage no longer switches


def tails_ma(nx):
    """Tail currents swept for a stage of this Nx (up to 4 mA per Nx)."""
    return [it for it in TAIL_MA if it <= TAIL_MAX_MA_PER_NX * nx]
SWING_V = 0.3
RPPD_SHEET_OHM = 257.0      # rppd, ohm per square of drawn l/w (measured: 327 ohm at 1x1 um)
RPPD_END_OHM_UM = 70.0      # rppd, both heads together, ohm times um of width


def rppd_l_um(r_ohm, w_um):
    """Drawn length of an rppd of width w for resistance R: R = 257 l/w + 70/w (l, w in um)."""
    l_um = (r_ohm - RPPD_END_OHM_UM / w_um) * w_um / RPPD_SHEET_OHM
    if l_um < 0.5:
        raise spice.SimError(f"rppd of {r_ohm:.0f} ohm is too short at w = {w_um} um")
    return l_um


def dc_deck(header):
    """DC sweep of V_BE of three npn13G2 (Nx = 1, 2, 4) at V_CE = 1 V."""
    lines = ["* npn13G2 DC sweep of V_BE at V_CE = 1 V", f".include {header}", "vb b 0 0.6"]
    for nx in NX:
        lines += [f"vc{nx} c{nx} 0 {VCE_V}", f"vbb{nx} b b{nx} 0",
                  f"xq{nx} c{nx} b{nx} 0 0 npn13G2 Nx={nx}"]
    sv = " ".join(f"i(vc{nx}) i(vbb{nx})" for nx in NX)
    lines += [".control", "set num_threads=1", f"save {sv}", "dc vb 0.60 1.30 0.001",
              f"write hbt_dc.raw {sv}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vbe_at_ic(data, nx, ic_a):
    """V_BE and I_B at a target I_C, interpolated on log I_C of the DC sweep."""
    vb = data["v(v-sweep)"]
    ic = -data[f"i(vc{nx})"]
    ib = data[f"i(vbb{nx})"]
    ok = ic > 1e-9
    if np.any(np.diff(ic[ok]) <= 0):
        raise spice.SimError(f"Nx={nx}: I_C does not rise monotonically with V_BE")
    vbe = float(np.interp(np.log(ic_a), np.log(ic[ok]), vb[ok]))
    ib_a = float(np.interp(vbe, vb, ib))
    if not (vb[ok][0] < vbe < vb[-1]):
        raise spice.SimError(f"Nx={nx}: I_C = {ic_a * 1e3:.3g} mA outside the V_BE sweep")
    return vbe, ib_a


def ac_deck(header, vbe_table):
    """One AC run per I_C point; |h21| = 1 measured for each Nx."""
    lines = ["* npn13G2 short-circuit current gain against frequency", f".include {header}"]
    for nx in NX:
        lines += [f"vb{nx} b{nx} 0 0.8 ac 1", f"vc{nx} c{nx} 0 {VCE_V}",
                  f"xq{nx} c{nx} b{nx} 0 0 npn13G2 Nx={nx}"]
    lines += [".control", "set num_threads=1"]
    for k in range(len(IC_MA)):
        for nx in NX:
            lines.append(f"alter vb{nx} dc = {vbe_table[nx][k]:.6f}")
        lines.append("ac dec 20 1e8 3e12")
        for nx in NX:
            lines += [f"let h21_{nx} = mag(i(vc{nx}) / i(vb{nx}))",
                      f"let ft_{nx}_{k} = -1",
                      f"let h20g_{nx}_{k} = -1",
                      f"meas ac ft_{nx}_{k} when h21_{nx} = 1 fall = 1",
                      f"meas ac h20g_{nx}_{k} find h21_{nx} at = 20e9",
                      f"echo hbt_ft_row {nx} {k} $&ft_{nx}_{k} $&h20g_{nx}_{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_rows(log, tag):
    """Rows printed by `echo tag ...` in a log, as lists of floats."""
    rows = []
    for ln in log.splitlines():
        if ln.startswith(tag + " "):
            rows.append([float(x) for x in ln.split()[1:]])
    return rows


def stage_lines(name, inp, inn, outp, outn, nx, it_ma, w_um, l_um):
    """One ECL/CML buffer stage: pair, rppd loads, two emitter followers."""
    t = f"{name}_t"
    cp, cn = f"{name}_cp", f"{name}_cn"
    return [f"x{name}q1 {cn} {inp} {t} 0 npn13G2 Nx={nx}",
            f"x{name}q2 {cp} {inn} {t} 0 npn13G2 Nx={nx}",
            f"x{name}r1 vcc {cn} 0 rppd w={w_um}u l={l_um:.3f}u",
            f"x{name}r2 vcc {cp} 0 rppd w={w_um}u l={l_um:.3f}u",
            f"i{name}t {t} 0 {it_ma}m",
            f"x{name}q3 vcc {cp} {outp} 0 npn13G2 Nx={nx}",
            f"x{name}q4 vcc {cn} {outn} 0 npn13G2 Nx={nx}",
            f"i{name}f1 {outp} 0 {it_ma / 2}m",
            f"i{name}f2 {outn} 0 {it_ma / 2}m"]


def delay_deck(header, vcc_v):
    """Chains driver -> stage -> load for every (Nx, I_tail), one transient."""
    vcm = vcc_v - SWING_V / 2 - 0.9
    lo, hi = vcm - SWING_V / 2, vcm + SWING_V / 2
    lines = ["* ECL/CML buffer stage delay against tail current", f".include {header}",
             f"vsup vcc 0 {vcc_v}",
             f"vinp inp 0 pwl(0 {lo} 100p {lo} 120p {hi} 600p {hi} 620p {lo})",
             f"vinn inn 0 pwl(0 {hi} 100p {hi} 120p {lo} 600p {lo} 620p {hi})"]
    saves = []
    for nx in NX:
        for it in tails_ma(nx):
            tag = f"n{nx}i{int(it * 1000)}"
            w_um = max(1.0, it)  # <= 1 mA per um of rppd width
            l_um = rppd_l_um(SWING_V / (it * 1e-3), w_um)
            a, b, c = f"{tag}a", f"{tag}b", f"{tag}c"
            lines += stage_lines(a, "inp", "inn", f"{a}p", f"{a}n", nx, it, w_um, l_um)
            lines += stage_lines(b, f"{a}p", f"{a}n", f"{b}p", f"{b}n", nx, it, w_um, l_um)
            lines += stage_lines(c, f"{b}p", f"{b}n", f"{c}p", f"{c}n", nx, it, w_um, l_um)
            saves += [f"v({a}p)", f"v({a}n)", f"v({b}p)", f"v({b}n)", f"v({b}_cp)",
                      f"v({b}_t)"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              "tran 0.2p 1n 0 0.5p", "write hbt_delay.raw " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing_s(t, v, rising, after_s):
    """First time after after_s where v crosses 0 in the given direction (linear)."""
    s = np.sign(v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    idx = idx[t[idx] > after_s]
    if idx.size == 0:
        raise spice.SimError("no crossing found")
    i = idx[0]
    return float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def stage_delay_ps(data, tag):
    """Mean of rising and falling delay from the stage input to its output, and swing, V_CE."""
    t = data["time"]
    a, b = f"{tag}a", f"{tag}b"
    din = data[f"v({a}p)"] - data[f"v({a}n)"]
    dout = data[f"v({b}p)"] - data[f"v({b}n)"]
    tr_in = crossing_s(t, din, True, 50e-12)
    tr_out = crossing_s(t, dout, True, tr_in)
    tf_in = crossing_s(t, din, False, 400e-12)
    tf_out = crossing_s(t, dout, False, tf_in)
    cp = data[f"v({b}_cp)"]
    settled = (t > 450e-12) & (t < 600e-12)
    low = (t > 900e-12)
    swing = float(np.mean(cp[settled]) - np.mean(cp[low]))
    vce = float(np.max(cp - data[f"v({b}_t)"]))
    return 0.5 * (tr_out - tr_in + tf_out - tf_in) * 1e12, abs(swing) * 1e3, vce


def main():
    c = spice.corner()
    outdir = Path(sys.argv[1]) if len(sys.argv) > 1 else \
        spice.ROOT / "build" / "sizing" / c["corner"]
    outdir.mkdir(parents=True, exist_ok=True)
    run, header, _ = spice.setup("sizing_hbt", cells=[])  # the corner's model header
    (outdir / ".spiceinit").write_text((Path(run) / ".spiceinit").read_text())
    vcc_v = float(c["vcc"])

    deck = outdir / "hbt_dc.sp"
    deck.write_text(dc_deck(header))
    spice.run(deck, outdir)
    dc = spice.read_raw(outdir / "hbt_dc.raw")
    vbe, ib = {}, {}
    for nx in NX:
        pts = [vbe_at_ic(dc, nx, i * 1e-3) for i in IC_MA]
        vbe[nx] = [p[0] for p in pts]
        ib[nx] = [p[1] for p in pts]

    deck = outdir / "hbt_ac.sp"
    deck.write_text(ac_deck(header, vbe))
    log = spice.run(deck, outdir)
    rows = parse_rows(log, "hbt_ft_row")
    if any(min(r[2], r[3]) <= 0 for r in rows):  # a failed meas keeps its preset -1
        raise spice.SimError("an fT point was not measured")
    ft = {(int(r[0]), int(r[1])): r[2] for r in rows}
    ftx = {(int(r[0]), int(r[1])): r[3] * 20e9 for r in rows}
    if len(ft) != len(NX) * len(IC_MA):
        raise spice.SimError(f"fT measured at {len(ft)} of {len(NX) * len(IC_MA)} points")
    with open(outdir / "hbt_ft.csv", "w") as fh:
        fh.write(f"# npn13G2 corner={c['corner']} vce={VCE_V}V ft: |h21|=1 from AC\n")
        fh.write("nx,ic_ma,vbe_v,beta,ft_ghz,ft_20g_extrap_ghz\n")
        for nx in NX:
            for k, ic in enumerate(IC_MA):
                fh.write(f"{nx},{ic:.4g},{vbe[nx][k]:.4f},{ic * 1e-3 / ib[nx][k]:.4g},"
                         f"{ft[(nx, k)] / 1e9:.4g},{ftx[(nx, k)] / 1e9:.4g}\n")
    for nx in NX:
        f = np.array([ft[(nx, k)] for k in range(len(IC_MA))]) / 1e9
        k = int(np.argmax(f))
        spice.figure(f"hbt_nx{nx}_peak_ft_ghz", f[k])
        spice.figure(f"hbt_nx{nx}_peak_ft_20g_extrap_ghz",
                     max(ftx[(nx, j)] for j in range(len(IC_MA))) / 1e9)
        spice.figure(f"hbt_nx{nx}_ic_at_peak_ft_ma", IC_MA[k])
        spice.figure(f"hbt_nx{nx}_beta_at_peak_ft", IC_MA[k] * 1e-3 / ib[nx][k])

    deck = outdir / "hbt_delay.sp"
    deck.write_text(delay_deck(header, vcc_v))
    spice.run(deck, outdir)
    tr = spice.read_raw(outdir / "hbt_delay.raw")
    with open(outdir / "hbt_delay.csv", "w") as fh:
        fh.write(f"# ECL/CML buffer stage, corner={c['corner']} vcc={vcc_v}V, fan-out 1,"
                 " follower current = tail/2 each\n")
        fh.write("nx,itail_ma,delay_ps,swing_mv,vce_pair_max_v\n")
        for nx in NX:
            best = None
            for it in tails_ma(nx):
                d, sw, vce = stage_delay_ps(tr, f"n{nx}i{int(it * 1000)}")
                fh.write(f"{nx},{it:g},{d:.4g},{sw:.4g},{vce:.4g}\n")
                if best is None or d < best[0]:
                    best = (d, it, vce)
            spice.figure(f"stage_nx{nx}_min_delay_ps", best[0])
            spice.figure(f"stage_nx{nx}_itail_at_min_delay_ma", best[1])
            spice.figure(f"stage_nx{nx}_vce_pair_max_v", best[2])
    print(f"wrote {outdir}/hbt_ft.csv and hbt_delay.csv", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
