"""dco bench: the ECL ring with its tail-current DAC, loaded as in the IP.

Circuit: bias (en high) -> dac (ib_dac) -> dco (itail) -> div (ckp/ckn, ib_div) -> one c2c on
I and one on Q, each c2c output loaded by a kit inverter; 5 fF of wire on each dco output; the
ta's bias pin ends in an hv NMOS diode like the ta's own. Band and code bits are static levels
through 1 kohm, about a kit buffer's output resistance. The dco and dac have their own vcc and
vdd sources, so their power is measured alone.

Measurements:
  first the start-up run: band 0, code 0 (most latch current: the slowest start), both
  supplies ramped from 0 in T_RAMP_NS, no kick, START_CYCLES rough periods of band 0 long
  (a count of the corner's cycles, not a fixed time); start-up time = ramp start to the first
  cycle at 90 % of the settled differential amplitude; its last node voltages become the
  .nodeset of every later point (the whole bench's operating point does not converge without);
  then every band at code 0 and 1023 in one ngspice process (alterparam), supplies on, each
  point from its operating point (the ring starts from its wiring's one asymmetry: an .ic
  kick stopped the operating point at fast, failure note "dco: the kicked points' operating point failed at fast";
  a point whose operating point still fails is run again in a process of its own with every
  node held at the last voltage of the run of the nearest complete point at the same code (of
  the same run where there is one) while its operating point is solved (.ic), and is counted
  in ic_start_points); frequency = N_MEAS cycles /
  the time between rising zero crossings of v(op) - v(on) N_MEAS cycles apart, at the end of
  the run, once each cycle's amplitude is within 1 % of the one before (settling counted in
  cycles); the same points write the collector and emitter of every npn13G2 of the dac and
  dco, and the largest V_CE over the measured cycles is held against vce_max of the kit's
  model card;
  then the band and code nearest 4.0 GHz and codes 64 either side (K_D, power), and that
  setting again with vcc moved 5 % and the temperature 25 K into the specification's ranges
  (the drift estimate).
  Time step: a rough period of the band at the corner / 1.2 / 50; a point lasts 13 such
  periods (x 1.1).
Figures (name = number on stdout, schematic): fmin_mhz, fmax_mhz, overlap_min_pct,
band_step_max_pct (bands around 3.2..4.0 GHz at this corner), band_step_all_max_pct,
dac_span_min_pct (all bands), dac_span_channel_min_pct (the bands around 3.2..4.0 GHz),
drift_est_pct, dac_span_need_est_pct and dac_span_margin_est_pct (the DAC span the design
review's R5 asks of a band: one band step + 2 x (drift + 12.5 MHz + half a band step), an
estimate: the drift's excursions are assumed), kd_mhz_per_lsb, vce_max_v, vce_margin_v,
startup_ns, power_mw (dco and dac), point_s (seconds a point), ic_start_points (points run
from a neighbour's end state, each named on stderr). Any failed step exits
non-zero. Writes build/dco/tuning.png (tuning_<corner>.png away from tt).

The loop bench imports dco_frequency_mhz() and nearest_setting().
Runs outside signoff at slow or fast: SKAQPLL_CORNER=slow (or fast) python3 benches/dco.py; spice.setup
writes that corner's header.
"""
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
import measure  # noqa: E402

CELLS = ["bias", "dac", "dco", "div", "c2c"]
BANDS = 32
CODE_MAX = 1023
F_TARGET_MHZ = 4000.0
STEPS_PER_CYCLE = 50            # trap, 50 steps a cycle for frequency (known on this machine)
N_MEAS = 5                      # cycles the period is averaged over
SETTLE_TOL = 0.01               # settled once each cycle's amplitude is within 1 % of the one
                                # before (the HBTs' self-heating then still creeps ~0.3 %)
SETTLE_CYCLES = 6               # cycles a kicked point takes to settle (4..5 seen at tt)
GUESS_PERIOD_PS = {             # rough period of band 0 at code 0 and band 31 at code 1023 at
    "tt": (457.0, 174.0),       # each corner (explore runs of the PTAT-referenced ring), for
    "slow": (565.0, 218.0),     # step and stop; another corner name takes tt's
    "fast": (372.0, 138.0)}
GUESS_MARGIN = 1.2              # the time step allows a period 20 % under the guess (a band's
                                # DAC span is up to 18 %, and the guess is its code-0 end)
STOP_MARGIN = 1.1               # the point's length allows a period 10 % over the guess
T_RAMP_NS = 0.5                 # supply ramp of the start-up run
START_CYCLES = 36               # start-up run length in cycles of band 0's rough period at the
                                # corner (20 ns at slow): at slow and -40 C the bias block's core
                                # starts ~7 ns late and the swing settles only after it; 10 ns
                                # left 4 settled cycles there, 20 ns passed (failure note on the
                                # dco bench at slow and cold)
NODESET = "dco_nodes.ic"        # the start-up run's last node voltages: OP guesses of the points
KD_SPAN_CODES = 64              # K_D from codes c - 64 and c + 64
BAND_RANGE_MHZ = (3200.0, 4000.0)   # the channels: band steps are judged where they fall
HBT_CELLS = ("dco", "dac")      # blocks whose npn13G2 V_CE the bench watches
HBT_MODEL_LIB = "sg13g2_hbt_mod.lib"    # the kit's HBT model card, which holds vce_max
LOCK_ERR_MHZ = 12.5             # frequency error the loop must pull in after band search
VCC_NOM = 2.5                   # vcc's nominal value; the specification allows +-5 %
DRIFT_VCC_PCT = 5.0             # supply excursion after a lock, % of VCC_NOM (range's width/2)
DRIFT_TEMP_K = 25.0             # assumed die temperature excursion after a lock (estimate)
TEMP_RANGE_C = (-40.0, 125.0)   # the specification's temperature range


DAC_LINE = "Xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dac itail vccd vddd 0 dac"
DCO_LINE = "Xdco op on b0 b1 b2 b3 b4 itail vccd vddd 0 dco"


def step_ps(band):
    """Largest time step in ps: a rough period of the band (period linear in band, as the
    bank's capacitance) shortened by GUESS_MARGIN, over STEPS_PER_CYCLE."""
    return guess_period_ps(band) / GUESS_MARGIN / STEPS_PER_CYCLE


def guess_period_ps(band):
    """Rough period of a band at this corner: linear from band 0 to band 31 (explore runs)."""
    p0, p31 = GUESS_PERIOD_PS.get(spice.corner()["corner"], GUESS_PERIOD_PS["tt"])
    return p0 + (p31 - p0) * band / (BANDS - 1)


def start_ns(band=0):
    """Start-up run length: START_CYCLES rough periods of the band at this corner."""
    return START_CYCLES * guess_period_ps(band) / 1e3


def stop_ns(band):
    """Point length: SETTLE_CYCLES + N_MEAS + 2 cycles of a period STOP_MARGIN longer."""
    return (SETTLE_CYCLES + N_MEAS + 2) * guess_period_ps(band) * STOP_MARGIN / 1e3


def bench_text(header, netlist, kick, init=NODESET):
    """The bench circuit (no .control): supplies, bit drivers, the five cells and the loads.

    kick: True holds the supplies at their value and includes init (NODESET: the operating
    point's guesses; a point's end state, state_name(): every node held at that point's last
    voltage while the operating point is solved); False ramps both supplies from 0 in
    T_RAMP_NS and lets the ring start by itself."""
    c = spice.corner()
    vcc, vdd = float(c["vcc"]), float(c["vdd"])
    if kick:
        sup = lambda v: f"DC {v}"  # noqa: E731
    else:
        sup = lambda v: f"PWL(0 0 {T_RAMP_NS}n {v})"  # noqa: E731
    lines = [f"* dco bench at corner {c['corner']}",
             f".include {header}", f".include {netlist}", f".include {spice.STDCELL}",
             ".param band=0 code=0",
             f"Vccd vccd 0 {sup(vcc)}", f"Vddd vddd 0 {sup(vdd)}",
             f"Vcco vcco 0 {sup(vcc)}", f"Vddo vddo 0 {sup(vdd)}"]
    # static bits: the logic's buffer as a source of 1 kohm (a kit buffer's output resistance
    # is of that order); the bits do not move during a point
    for k in range(10):
        lines.append(f"Vc{k} c{k}s 0 {{{vdd}*(floor(code/{2 ** k})%2)}}")
        lines.append(f"Rc{k} c{k}s c{k} 1k")
    for k in range(5):
        lines.append(f"Vb{k} b{k}s 0 {{{vdd}*(floor(band/{2 ** k})%2)}}")
        lines.append(f"Rb{k} b{k}s b{k} 1k")
    lines += [
        "Xbias vddo ib_dac ib_div ib_ta vcco vddo 0 bias",
        DAC_LINE, DCO_LINE,
        "Xwop op 0 cparasitic c=5f", "Xwon on 0 cparasitic c=5f",
        "Xdiv op on ip in qp qn ib_div vcco 0 div",
        "Xc2ci ip in ckc vcco vddo 0 c2c",
        "Xc2cq qp qn ckq vcco vddo 0 c2c",
        "Xldi ckcb ckc vddo 0 sg13g2_inv_1",
        "Xldq ckqb ckq vddo 0 sg13g2_inv_1",
        "* the ta's bias diode",
        "XMta ib_ta ib_ta 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"]
    if kick:
        lines.append(f".include {init}")
    return "\n".join(lines) + "\n"


def subckts(text):
    """{name: (ports, instance lines)} of the .subckt blocks of a netlist text; continuation
    lines (+) are joined and comments dropped."""
    lines = []
    for ln in text.splitlines():
        ln = ln.split("$")[0].rstrip()
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln.strip() and not ln.lstrip().startswith("*"):
            lines.append(ln.strip())
    out, cur = {}, None
    for ln in lines:
        tok = ln.split()
        low = tok[0].lower()
        if low == ".subckt":
            cur = tok[1].lower()
            out[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif low == ".ends":
            cur = None
        elif cur is not None and low.startswith("x"):
            out[cur][1].append(ln)
    return out


def instance_nodes(line):
    """(instance name, nodes, subcircuit) of an X line: the subcircuit is the last token
    before the first parameter (name=value)."""
    tok = [t.lower() for t in line.split()]
    k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
    if k < 3:
        raise spice.SimError(f"instance line {line!r} has no nodes")
    return tok[0], tok[1:k - 1], tok[k - 1]


def hbt_terminals(text, top_lines=(DAC_LINE, DCO_LINE)):
    """[(path, collector net, emitter net)] of every npn13G2 under the bench's instances
    top_lines, with nets named as ngspice names them (xdco.x1.cp; '0' for ground)."""
    subs = subckts(text)
    found = []

    def walk(line, prefix, netmap):
        name, nodes, sub = instance_nodes(line)
        nodes = [netmap.get(n, prefix + n) for n in nodes]
        if sub == "npn13g2":
            found.append((prefix + name, nodes[0], nodes[2]))
            return
        if sub not in subs:
            return                                  # a kit device: no HBT inside
        ports, body = subs[sub]
        if len(ports) != len(nodes):
            raise spice.SimError(f"{name}: {len(nodes)} nodes on {sub} of {len(ports)} ports")
        inner = dict(zip(ports, nodes))
        for ln in body:
            walk(ln, prefix + name + ".", inner)

    for ln in top_lines:
        walk(ln, "", {"0": "0"})
    if not found:
        raise spice.SimError("no npn13G2 found in the dac and dco netlists")
    return found


def hbt_vectors(pairs):
    """The node vectors a run must write for the V_CE of pairs (ground has none)."""
    return sorted({f"v({n})" for _, c, e in pairs for n in (c, e) if n != "0"})


def vce_max_v(d, pairs, t0, t1):
    """Largest v(c) - v(e) of any device in pairs over [t0, t1]: (V_CE in V, device path)."""
    t = d["time"]
    w = (t >= t0) & (t <= t1)
    if w.sum() < 2:
        raise spice.SimError("V_CE window holds fewer than two samples")
    best = (-np.inf, None)
    for path, c, e in pairs:
        try:
            vc = d[f"v({c})"][w] if c != "0" else 0.0
            ve = d[f"v({e})"][w] if e != "0" else 0.0
        except KeyError as exc:
            raise spice.SimError(f"no vector {exc} for the V_CE of {path}") from None
        v = np.max(vc - ve)
        if not np.isfinite(v):
            raise spice.SimError(f"V_CE of {path} is not a number")
        best = max(best, (float(v), path), key=lambda b: b[0])
    return best


def kit_vce_rating_v(lib=None):
    """vce_max of npn13G2 on the kit's HBT model card (the first model after its .subckt)."""
    lib = Path(lib) if lib else spice.KIT / "libs.tech" / "ngspice" / "models" / HBT_MODEL_LIB
    text = lib.read_text(errors="replace")
    m = re.search(r"^\.subckt\s+npn13G2\s.*?^\+\s*vce_max\s*=\s*([0-9.eE+-]+)", text,
                  re.M | re.S | re.I)
    if not m:
        raise spice.SimError(f"{lib}: no vce_max for npn13G2")
    return float(m.group(1))


def raw_name(band, code, tag="pt"):
    """Waveform file of one point."""
    return f"dco_{tag}_b{band:02d}_c{code:04d}.raw"


def write_deck(run, header, netlist, points, tag="pt", name="dco_points", extra=(), after=(),
               init=NODESET):
    """Write a deck that loops over (band, code) points in one ngspice process, each from an
    operating point guessed by the start-up run's node voltages (.nodeset); the ring starts
    from the one known asymmetry of its wiring. With init a point's end state (state_name)
    the operating point holds every node at that point's last voltage (.ic) and the ring
    starts from that running state when they are let go. Each point's own end state is
    written after its run. extra: more vectors to write; after: control lines run after each
    reset (a supply or temperature change)."""
    ctl = [".control", "set num_threads=1", "option method=trap"]
    vecs = " ".join(["v(op) v(on) i(vccd) i(vddd)", *extra])
    for band, code in points:
        h = step_ps(band)
        ctl += [f"alterparam band={band}", f"alterparam code={code}", "reset", *after,
                f"tran {h:.3f}p {stop_ns(band):.3f}n 0 {h:.3f}p",
                f"write {raw_name(band, code, tag)} {vecs}",
                f"wrnodev {state_name(band, code, tag)}"]
    ctl += ["quit", ".endc", ".end"]
    deck = Path(run) / f"{name}.sp"
    deck.write_text(bench_text(header, netlist, kick=True, init=init) + "\n".join(ctl) + "\n")
    return deck


def rising_crossings_s(t, v):
    """Times where v rises through 0, linearly interpolated between samples."""
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def cycle_amplitudes_v(t, v, tc):
    """Peak-to-peak of v within each cycle between successive rising crossings tc."""
    return np.array([np.ptp(v[(t >= a) & (t < b)]) for a, b in zip(tc[:-1], tc[1:])])


def settled_index(amp):
    """First cycle k from which every cycle's amplitude is within SETTLE_TOL of the one
    before: |A_j - A_(j-1)| <= SETTLE_TOL A_j for all j >= k."""
    ok = np.abs(np.diff(amp)) <= SETTLE_TOL * amp[1:]
    bad = np.where(~ok)[0]
    return 0 if bad.size == 0 else int(bad[-1] + 2)


def frequency_from_wave_mhz(t, v):
    """f = N_MEAS / (tc[-1] - tc[-1 - N_MEAS]) over the last N_MEAS settled cycles of v."""
    tc = rising_crossings_s(t, v)
    if tc.size < N_MEAS + 3:
        raise spice.SimError(f"only {tc.size} rising crossings: the ring did not oscillate")
    amp = cycle_amplitudes_v(t, v, tc)
    if amp[-1] < 0.1:
        raise spice.SimError(f"differential swing {amp[-1]:.3f} V: not a full ECL swing")
    first = settled_index(amp)
    if tc.size - first < N_MEAS + 1:
        raise spice.SimError(f"only {tc.size - first} settled crossings, {N_MEAS + 1} needed")
    return N_MEAS / (tc[-1] - tc[-1 - N_MEAS]) / 1e6




def power_from_wave_mw(d, t0, t1):
    """P = -(mean i(vccd)) vcc - (mean i(vddd)) vdd over [t0, t1], in mW.

    The means are the measurement module's (trapezoids, the window's ends interpolated); a
    window outside the run, or a total that is not positive (currents the wrong way round),
    raises."""
    c = spice.corner()
    try:
        ic = measure.mean_over_window(d["time"], d["i(vccd)"], t0, t1, "i(vccd)")
        idd = measure.mean_over_window(d["time"], d["i(vddd)"], t0, t1, "i(vddd)")
    except measure.MeasureError as exc:
        raise spice.SimError(str(exc)) from exc
    p_mw = -(ic * float(c["vcc"]) + idd * float(c["vdd"])) * 1e3
    if not p_mw > 0:
        raise spice.SimError(f"dco power {p_mw:.4g} mW is not positive: supply currents reversed?")
    return p_mw


IC_STARTS = []                  # (tag, band, code, from tag, band, code) of the points run from
                                # a neighbour's end state in this process


def state_name(band, code, tag="pt"):
    """Node voltages at the end of one point's run (.ic lines): the start of a point whose
    operating point failed."""
    return f"dco_{tag}_b{band:02d}_c{code:04d}.ic"


def neighbour(point, tag, done):
    """Of done [(tag, band, code)], the one nearest point (band, code) at the same code: a run
    of the same tag first, then the nearest band (the lower on a tie). Only the same code
    serves: from another code the DAC's output settles far slower than a point lasts (band 2
    at code 1023 from band 3 at code 0 read 2027 MHz where its neighbours give ~2140, slow
    and -40 C); from the band above or below, a point agrees within 0.3 % (band 4 at code 0
    there: 1913.9 and 1919.2 MHz)."""
    b, c = point
    same = [d for d in done if d[2] == c]
    if not same:
        raise spice.SimError(f"no complete point at code {c} to start band {b} from")
    return min(same, key=lambda d: (d[0] != tag, abs(d[1] - b), d[1]))


DONE = []                       # (tag, band, code) of the complete points in this process, whose
                                # end states (state_name) a failed point may start from


def run_complete(wave, point):
    """True when a point's waveform (a raw file's path, or its read data) reaches the point's
    stop time within a step; a missing or unreadable file is not complete."""
    if not isinstance(wave, dict):
        try:
            wave = spice.read_raw(wave)
        except spice.SimError:
            return False
    t = wave.get("time")
    if t is None or len(t) < 2:
        return False
    return t[-1] >= stop_ns(point[0]) * 1e-9 - 1.5 * step_ps(point[0]) * 1e-12


def sweep(run, header, netlist, points, tag="pt", vce=None, after=()):
    """Frequency (MHz) and power (mW) of each (band, code) point, one ngspice process.

    Returns {(band, code): (f_mhz, p_mw)}. With a dict vce, also fills it with
    {(band, code): (largest V_CE of the dac's and dco's npn13G2 over the measured cycles,
    device)}; after: control lines run after each reset."""
    points = list(dict.fromkeys((int(b), int(c)) for b, c in points))
    for b, c in points:
        if not (0 <= b < BANDS and 0 <= c <= CODE_MAX):
            raise spice.SimError(f"point band {b} code {c} outside the ports' range")
    if not (Path(run) / NODESET).exists():
        startup_ns(run, header, netlist)
    pairs = hbt_terminals(Path(netlist).read_text()) if vce is not None else []
    for b, c in points:
        (Path(run) / raw_name(b, c, tag)).unlink(missing_ok=True)
    deck = write_deck(run, header, netlist, points, tag=tag, name=f"dco_{tag}",
                      extra=hbt_vectors(pairs), after=after)
    try:
        spice.run(deck, run)
    except spice.SimError as exc:
        failed = [p for p in points if not run_complete(Path(run) / raw_name(*p, tag), p)]
        if not failed:
            raise
        print(f"dco: operating point failed at (band, code) {failed} ({exc})", file=sys.stderr)
        bad = {(tag, b, c) for b, c in failed}
        ok = [d for d in DONE if d not in bad] + [(tag, b, c) for b, c in points
                                                  if (b, c) not in failed]
        for b, c in failed:
            nb = neighbour((b, c), tag, ok)
            print(f"dco: band {b} code {c} again from the end state of {nb[0]} band {nb[1]} "
                  f"code {nb[2]} (.ic)", file=sys.stderr)
            IC_STARTS.append((tag, b, c) + nb)
            deck = write_deck(run, header, netlist, [(b, c)], tag=tag,
                              name=f"dco_{tag}_b{b:02d}_c{c:04d}_ic", extra=hbt_vectors(pairs),
                              after=after, init=state_name(nb[1], nb[2], nb[0]))
            spice.run(deck, run)
            ok.append((tag, b, c))
    out = {}
    for b, c in points:
        d = spice.read_raw(Path(run) / raw_name(b, c, tag))
        if not run_complete(d, (b, c)):
            raise spice.SimError(f"the run of band {b} code {c} stopped before its end")
        v = d["v(op)"] - d["v(on)"]
        f = frequency_from_wave_mhz(d["time"], v)
        tc = rising_crossings_s(d["time"], v)
        out[(b, c)] = (f, power_from_wave_mw(d, tc[-1 - N_MEAS], tc[-1]))
        if vce is not None:
            vce[(b, c)] = vce_max_v(d, pairs, tc[-1 - N_MEAS], tc[-1])
    DONE.extend((tag, b, c) for b, c in points)
    return out


def inward(x, dx, lo, hi):
    """x + dx if that stays within [lo, hi], else x - dx: an excursion into the range."""
    return x + dx if lo - 1e-9 <= x + dx <= hi + 1e-9 else x - dx


def drift_pct(run, header, netlist, band, code, f_mhz):
    """Estimated drift after a lock at (band, code), in % of f_mhz:
    |f(vcc + dV) - f| + |f(T + dT) - f|, the two measured one at a time at this corner (both
    vcc sources moved; the temperature of the whole bench), each excursion taken into the
    specification's range (dV = DRIFT_VCC_PCT of VCC_NOM, dT = DRIFT_TEMP_K; up at tt, toward
    nominal at slow and fast). DRIFT_TEMP_K is an assumption of the estimate."""
    c = spice.corner()
    vcc = inward(float(c["vcc"]), VCC_NOM * DRIFT_VCC_PCT / 100, VCC_NOM * 0.95, VCC_NOM * 1.05)
    hot = inward(float(c["temp"]), DRIFT_TEMP_K, *TEMP_RANGE_C)
    f_v = sweep(run, header, netlist, [(band, code)], tag="vcc",
                after=(f"alter vccd dc={vcc:.4f}", f"alter vcco dc={vcc:.4f}"))[(band, code)][0]
    f_t = sweep(run, header, netlist, [(band, code)], tag="temp",
                after=(f"option temp={hot:.2f}",))[(band, code)][0]
    return (abs(f_v - f_mhz) + abs(f_t - f_mhz)) / f_mhz * 100


def span_need_pct(step_pct, drift):
    """DAC span a band needs (the design review, R5): one band step, plus twice the sum of
    the drift after a lock, the loop's LOCK_ERR_MHZ at F_TARGET_MHZ and the band search's
    error (half a band step: the search keeps the nearer of two bands), all in %."""
    return step_pct + 2 * (drift + LOCK_ERR_MHZ / F_TARGET_MHZ * 100 + step_pct / 2)


def dco_frequency_mhz(run, header, netlist, band, code):
    """DCO frequency in MHz at one band and DAC code (the loop bench imports this)."""
    return sweep(run, header, netlist, [(band, code)], tag="one")[(band, code)][0]


def nearest_setting(run, header, netlist, target_mhz, table=None):
    """Band and code whose frequency is nearest target_mhz.

    Without a table: band by bisection at code 512 (frequency rises with band), the nearer of
    the two neighbours; then the code by two secant steps on f(code) from codes 0 and 1023
    (frequency rises with code, close to linearly), the nearest of the codes simulated.
    With table = {(band, code): (f, p)} from a sweep at codes 0 and 1023, the band is the one
    whose range holds the target nearest its middle, and the code the linear guess between
    its ends (no simulation).
    """
    if table:
        def miss(b):
            lo, hi = table[(b, 0)][0], table[(b, CODE_MAX)][0]
            return 0.0 if lo <= target_mhz <= hi else min(abs(lo - target_mhz),
                                                          abs(hi - target_mhz))
        cands = [b for b in range(BANDS) if (b, 0) in table and (b, CODE_MAX) in table]
        mid = lambda b: abs(table[(b, 0)][0] + table[(b, CODE_MAX)][0] - 2 * target_mhz)  # noqa
        band = min(cands, key=lambda b: (miss(b), mid(b)))
        lo, hi = table[(band, 0)][0], table[(band, CODE_MAX)][0]
        code = int(np.clip(round(CODE_MAX * (target_mhz - lo) / (hi - lo)), 0, CODE_MAX))
        return band, code
    f = {}

    def at(points):
        new = [p for p in points if p not in f]
        if new:
            f.update({k: v[0] for k, v in sweep(run, header, netlist, new, tag="near").items()})
        return [f[p] for p in points]

    lo, hi = 0, BANDS - 1
    while hi - lo > 1:
        m = (lo + hi) // 2
        if at([(m, 512)])[0] < target_mhz:
            lo = m
        else:
            hi = m
    at([(lo, 512), (hi, 512)])
    band = min((lo, hi), key=lambda b: abs(f[(b, 512)] - target_mhz))
    c0, c1 = 0, CODE_MAX
    f0, f1 = at([(band, c0), (band, c1)])
    for _ in range(2):
        if f1 == f0:
            break
        c = int(np.clip(round(c0 + (target_mhz - f0) * (c1 - c0) / (f1 - f0)), 0, CODE_MAX))
        fc = at([(band, c)])[0]
        (c0, f0), (c1, f1) = sorted([(c, fc), min([(c0, f0), (c1, f1)],
                                                   key=lambda p: abs(p[1] - target_mhz))])
    code = min((c for b, c in f if b == band), key=lambda c: abs(f[(band, c)] - target_mhz))
    return band, code


def tuning_figures(table):
    """Range, overlap, band step and DAC span from {(band, code): (f, p)} at codes 0, 1023.

    overlap_k = (f(k, 1023) - f(k+1, 0)) / (f(k, 1023) - f(k, 0))   (share of band k's range)
    step_k    = f(k+1, 0) / f(k, 0) - 1;  span_k = f(k, 1023) / f(k, 0) - 1."""
    lo = np.array([table[(b, 0)][0] for b in range(BANDS)])
    hi = np.array([table[(b, CODE_MAX)][0] for b in range(BANDS)])
    if np.any(hi <= lo):
        raise spice.SimError("a band's frequency does not rise from code 0 to 1023")
    if np.any(np.diff(lo) <= 0):
        raise spice.SimError("frequency at code 0 does not rise with band")
    overlap = (hi[:-1] - lo[1:]) / (hi[:-1] - lo[:-1]) * 100
    step = (lo[1:] / lo[:-1] - 1) * 100
    span = (hi / lo - 1) * 100
    touch = [k for k in range(BANDS - 1)
             if hi[k + 1] >= BAND_RANGE_MHZ[0] and lo[k] <= BAND_RANGE_MHZ[1]]
    if not touch:
        raise spice.SimError("no band reaches 3.2..4.0 GHz: band step there not measured")
    chan = sorted({b for k in touch for b in (k, k + 1)})
    return {"fmin_mhz": lo[0], "fmax_mhz": hi[-1], "overlap_min_pct": overlap.min(),
            "band_step_max_pct": step[touch].max(), "band_step_all_max_pct": step.max(),
            "dac_span_min_pct": span.min(), "dac_span_channel_min_pct": span[chan].min()}, lo, hi


def startup_ns(run, header, netlist, band=0, code=0):
    """Ramp start to the first rising crossing of a cycle at >= 90 % of the settled swing.

    Also writes the last node voltages as .nodeset lines (NODESET) for the kicked points:
    without that guess the operating point of the whole bench does not converge."""
    deck = Path(run) / "dco_start.sp"
    ctl = [".control", "set num_threads=1", "option method=trap",
           f"alterparam band={band}", f"alterparam code={code}", "reset",
           f"tran {step_ps(band):.3f}p {start_ns(band):.3f}n 0 {step_ps(band):.3f}p",
           f"write {raw_name(band, code, 'start')} v(op) v(on) i(vccd) i(vddd)",
           "wrnodev dco_nodes.tmp", "quit", ".endc", ".end"]
    (Path(run) / NODESET).unlink(missing_ok=True)
    deck.write_text(bench_text(header, netlist, kick=False) + "\n".join(ctl) + "\n")
    spice.run(deck, run)
    d = spice.read_raw(Path(run) / raw_name(band, code, "start"))
    t, v = d["time"], d["v(op)"] - d["v(on)"]
    frequency_from_wave_mhz(t, v)          # fails unless the ring settled to a full swing
    ns = [ln.replace(".ic ", ".nodeset ", 1) for ln in
          (Path(run) / "dco_nodes.tmp").read_text().splitlines()
          if ln.startswith(".ic ") and "xdco.a1p)" not in ln and "xdco.a1n)" not in ln]
    if len(ns) < 50:
        raise spice.SimError("the start-up run wrote no node voltages")
    (Path(run) / NODESET).write_text("\n".join(ns) + "\n")
    tc = rising_crossings_s(t, v)
    amp = cycle_amplitudes_v(t, v, tc)
    k = int(np.argmax(amp >= 0.9 * amp[-1]))
    return tc[k] * 1e9


def plot_tuning(path, lo, hi):
    """build/dco/tuning.png: frequency against band at codes 0 and 1023."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("matplotlib is not installed: no tuning plot", file=sys.stderr)
        return
    c = spice.corner()["corner"]
    fig, ax = plt.subplots(figsize=(7, 4.5))
    b = np.arange(BANDS)
    ax.plot(b, lo / 1e3, "o-", ms=3, label="DAC code 0")
    ax.plot(b, hi / 1e3, "s-", ms=3, label="DAC code 1023")
    ax.axhspan(BAND_RANGE_MHZ[0] / 1e3, BAND_RANGE_MHZ[1] / 1e3, color="0.9", label="3.2..4.0 GHz")
    ax.set_xlabel("band")
    ax.set_ylabel("DCO frequency (GHz)")
    ax.set_title(f"dco tuning, corner {c} (schematic, divider load)")
    ax.grid(True, alpha=0.4)
    ax.legend()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, bbox_inches="tight")


def main():
    run, header, netlist = spice.setup("dco", CELLS)
    corner = spice.corner()["corner"]
    (Path(run) / NODESET).unlink(missing_ok=True)
    t_start = startup_ns(run, header, netlist)
    t0 = time.time()
    points = [(b, c) for b in range(BANDS) for c in (0, CODE_MAX)]
    vce = {}
    table = sweep(run, header, netlist, points, vce=vce)
    per_point_s = (time.time() - t0) / len(points)
    figs, lo, hi = tuning_figures(table)
    for b in range(BANDS):
        print(f"band {b:2d}: {lo[b]:8.1f} .. {hi[b]:8.1f} MHz", file=sys.stderr)
    band, code = nearest_setting(run, header, netlist, F_TARGET_MHZ, table)
    c_lo, c_hi = max(code - KD_SPAN_CODES, 0), min(code + KD_SPAN_CODES, CODE_MAX)
    near = sweep(run, header, netlist, [(band, c_lo), (band, code), (band, c_hi)], tag="kd")
    kd = (near[(band, c_hi)][0] - near[(band, c_lo)][0]) / (c_hi - c_lo)
    f_set = near[(band, code)][0]
    print(f"4.0 GHz setting: band {band} code {code}: {f_set:.1f} MHz", file=sys.stderr)
    drift = drift_pct(run, header, netlist, band, code, f_set)
    need = span_need_pct(figs["band_step_max_pct"], drift)
    v_max, v_dev = max(vce.values(), key=lambda x: x[0])
    rating = kit_vce_rating_v()
    print(f"largest V_CE {v_max:.3f} V at {v_dev}; kit rating {rating} V", file=sys.stderr)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_min_pct", "band_step_max_pct",
                 "band_step_all_max_pct", "dac_span_min_pct", "dac_span_channel_min_pct"):
        spice.figure(name, figs[name])
    spice.figure("drift_est_pct", drift)
    spice.figure("dac_span_need_est_pct", need)
    spice.figure("dac_span_margin_est_pct", figs["dac_span_channel_min_pct"] - need)
    spice.figure("vce_max_v", v_max)
    spice.figure("vce_margin_v", rating - v_max)
    spice.figure("kd_mhz_per_lsb", kd)
    spice.figure("startup_ns", t_start)
    spice.figure("power_mw", near[(band, code)][1])
    spice.figure("point_s", per_point_s)
    for tag, b, c, ntag, nb, nc in IC_STARTS:
        print(f"run from a neighbour's end state: {tag} band {b} code {c} (from {ntag} band "
              f"{nb} code {nc})", file=sys.stderr)
    spice.figure("ic_start_points", len(IC_STARTS))
    out = spice.ROOT / "build" / "dco" / ("tuning.png" if corner == "tt"
                                          else f"tuning_{corner}.png")
    plot_tuning(out, lo, hi)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, OSError, KeyError, ValueError) as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
