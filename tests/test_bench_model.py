"""Tests of the model bench's own measurement code (benches/model.py) on signals with known
answers: the kicks' phase shifts and phases on a synthetic kicked clock, the DAC's table reader,
the TA's crossing gain and delay, the noise grouping, the band law and the tuning's shape, the
channels' settings, the worst channel in both orders; garbled inputs fail."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("bench_model", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)
import measure  # noqa: E402  (on the path once the bench is loaded)
import spice  # noqa: E402
from model import figures  # noqa: E402
from model.inputs import ModelError  # noqa: E402
from model.tdc import MeasuredTdc  # noqa: E402

T = 250e-12


def kicked_clock(shifts_rad, kicks_s, n_edges=120, t0=3e-12):
    """Reference edges t0 + n T, and the same edges moved by every earlier kick's shift:
    a phase shift dphi makes the later edges earlier by dphi T / (2 pi)."""
    ref = t0 + np.arange(n_edges) * T
    moved = ref.copy()
    for k, d in zip(kicks_s, shifts_rad):
        moved[ref > k] -= d * T / (2 * np.pi)
    return ref, moved


def test_kick_phase_shifts_read_each_kick():
    kicks = mb.kick_times_s(T, n=10)
    want = np.array([0.02, -0.01, 0.035, 0.0, -0.025, 0.01, 0.015, -0.03, 0.005, 0.02])
    ref, moved = kicked_clock(want, kicks)
    got = mb.kick_phase_shifts(ref, moved, kicks, T)
    assert got == pytest.approx(want, abs=1e-12)
    # the runs swapped give the opposite sign: the sign is read, not assumed
    assert mb.kick_phase_shifts(moved, ref, kicks, T) == pytest.approx(-want, abs=1e-12)


def test_kick_phase_shifts_refuse_garbled_input():
    kicks = mb.kick_times_s(T, n=5)
    ref, moved = kicked_clock(np.full(5, 0.01), kicks)
    with pytest.raises(measure.MeasureError):
        mb.kick_phase_shifts(ref, moved[:-5], kicks, T)          # edges missing
    with pytest.raises(measure.MeasureError):
        mb.kick_phase_shifts(ref, moved, kicks[::-1], T)          # kicks out of order
    bad = moved.copy()
    bad[40] = np.nan
    with pytest.raises(measure.MeasureError):
        mb.kick_phase_shifts(ref, bad, kicks, T)
    with pytest.raises(measure.MeasureError):
        mb.kick_phase_shifts(ref, moved + T / 2, kicks, T)        # edges that do not pair
    with pytest.raises(measure.MeasureError):                     # no edge after a kick
        mb.kick_phase_shifts(ref[:20], moved[:20], kicks, T)


def test_kick_phases_from_node_crossings():
    rises = 1e-12 + np.arange(50) * T
    kicks = rises[[5, 9, 20]] + np.array([0.25, 0.5, 0.9]) * T
    assert mb.kick_phases_rad(kicks, rises) == pytest.approx(
        2 * np.pi * np.array([0.25, 0.5, 0.9]), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        mb.kick_phases_rad([rises[-1] + T], rises)


def test_kick_pwl_carries_the_charge():
    pwl = mb.kick_pwl([1e-9], q_c=0.5e-15, half_width_s=5e-12)
    nums = [float(x) for x in pwl[4:-1].split()]
    t, i = np.array(nums[0::2]), np.array(nums[1::2])
    assert np.trapezoid(i, t) == pytest.approx(0.5e-15, rel=1e-9)
    assert t[np.argmax(i)] == pytest.approx(1e-9)


def write_table(path, currents, codes=None):
    codes = np.arange(len(currents)) if codes is None else codes
    path.write_text("\n".join(f" {c:.6e}\t{i:.6e}" for c, i in zip(codes, currents)) + "\n")


def test_dac_table_reader(tmp_path):
    i = (1023 - np.arange(1024)) * 94e-9
    p = tmp_path / "dac_table.txt"
    write_table(p, i)
    assert mb.read_dac_table(p) == pytest.approx(i, rel=1e-6)
    write_table(p, i[:-1])
    with pytest.raises(spice.SimError):
        mb.read_dac_table(p)                                       # a code missing
    write_table(p, i, codes=np.arange(1024)[::-1])
    with pytest.raises(spice.SimError):
        mb.read_dac_table(p)                                       # codes out of order
    p.write_text(p.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(spice.SimError):
        mb.read_dac_table(p)
    with pytest.raises(spice.SimError):
        mb.read_dac_table(tmp_path / "none.txt")


def test_worst_channel_in_both_orders():
    assert mb.worst_channel({32: 10.0, 40: 20.0}) == (40, 20.0)
    assert mb.worst_channel({32: 20.0, 40: 10.0}) == (32, 20.0)
    with pytest.raises(ValueError):
        mb.worst_channel({32: np.nan, 40: 10.0})


def test_band_frequencies_from_measured_bands():
    # period linear in band: 400 ps at band 0 down 8 ps a band
    coarse = {b: 1 / (400e-12 - 8e-12 * b) for b in (0, 13, 21, 31)}
    f = mb.band_frequencies_hz(coarse)
    assert f[15] == pytest.approx(1 / 280e-12, rel=1e-12)
    with pytest.raises(spice.SimError):
        mb.band_frequencies_hz({0: 3e9, 10: 2.9e9})                 # falls with band
    with pytest.raises(spice.SimError):
        mb.band_frequencies_hz({0: 3e9})


def test_reference_bands():
    f = 1 / (400e-12 - 8e-12 * np.arange(32))
    want = [int(np.argmin(np.abs(1 / f - 1 / (n * 100e6)))) for n in (32, 40)]
    assert mb.reference_bands(f) == tuple(want)
    assert want[1] - want[0] > 3
    fast = 4.5e9 + np.arange(32) * 1e8                             # every channel nearest band 0
    assert mb.reference_bands(fast) == (0, 1)


# a DAC whose output falls 96 nA a code, and a bank whose band b runs at 3.2 GHz + 100 MHz b at
# code 512 with a span of 400 MHz + 2 MHz b, bent by a quadratic of 30 MHz
I_TAIL = (1023 - np.arange(1024)) * 96e-9
U = 2 * np.arange(1024) / 1023 - 1                                  # the code on -1..1


def true_shape_hz(b):
    return (200e6 + 1e6 * b) * U - 30e6 * (U ** 2 - U[512] ** 2) - (200e6 + 1e6 * b) * U[512]


def true_f_hz(b, c):
    return 3.2e9 + 100e6 * b + true_shape_hz(b)[c]


def test_tuning_shapes_from_two_reference_bands():
    pts = {(b, c): true_f_hz(b, c) for b in (13, 21) for c in mb.SHAPE_CODES}
    shapes = mb.tuning_shapes_hz(I_TAIL, pts)
    assert sorted(shapes) == [13, 21]
    for b in (13, 21):
        assert shapes[b] == pytest.approx(true_shape_hz(b), abs=1.0)
        assert shapes[b][512] == 0
    # a band between and a band beyond the two: straight in band
    assert mb.band_shape_hz(shapes, 17) == pytest.approx(true_shape_hz(17), abs=1.0)
    assert mb.band_shape_hz(shapes, 25) == pytest.approx(true_shape_hz(25), abs=1.0)
    with pytest.raises(spice.SimError):                              # one band
        mb.tuning_shapes_hz(I_TAIL, {k: v for k, v in pts.items() if k[0] == 13})
    with pytest.raises(spice.SimError):                              # two codes on a band
        mb.tuning_shapes_hz(I_TAIL, {k: v for k, v in pts.items() if k != (21, 512)})


def test_channel_setting_picks_the_band_nearest_its_middle():
    shapes = {b: true_shape_hz(b) for b in (13, 21)}
    f512 = 3.2e9 + 100e6 * np.arange(32)
    pred = mb.predicted_hz(f512, shapes)
    assert pred[17, 300] == pytest.approx(true_f_hz(17, 300), abs=1.0)
    # a band's middle is f(b, 512) - 30 MHz: 3.69 GHz is +20 MHz from band 5's, -80 from 6's
    band, code = mb.channel_setting(pred, 3.69e9)
    assert band == 5
    assert abs(pred[5, code] - 3.69e9) <= abs(np.diff(pred[5])).max()
    # 3.75 GHz: band 6 is now the nearer middle (-20 MHz against band 5's +80)
    assert mb.channel_setting(pred, 3.75e9)[0] == 6
    # beyond every band's range: the nearest end
    assert mb.channel_setting(pred, 1e9) == (0, int(np.argmin(pred[0])))


def test_dco_law_through_the_measured_points():
    shapes = {b: true_shape_hz(b) for b in (13, 21)}
    pts = {(b, c): true_f_hz(b, c) for b, c in ((0, 512), (31, 512), (15, 200), (16, 700),
                                                 (16, 900), (13, 0), (13, 512), (13, 1023))}
    pts[(15, 200)] += 5e6                                            # the measured point rules
    law = mb.dco_law(I_TAIL, pts, shapes)
    assert mb.dco_frequency_hz(law, 15, 200) == pytest.approx(pts[(15, 200)], abs=10.0)
    assert mb.dco_frequency_hz(law, 15, 800) == pytest.approx(true_f_hz(15, 800) + 5e6, abs=10.0)
    assert mb.dco_frequency_hz(law, 16, 700) == pytest.approx(true_f_hz(16, 700), abs=10.0)
    assert mb.dco_frequency_hz(law, 13, 300) == pytest.approx(true_f_hz(13, 300), abs=10.0)
    # a band not measured: f(b, 512) from its measured neighbours' periods
    f512 = mb.band_frequencies_hz({0: pts[(0, 512)], 13: true_f_hz(13, 512),
                                   15: true_f_hz(15, 512) + 5e6, 16: true_f_hz(16, 512),
                                   31: pts[(31, 512)]})
    assert mb.dco_frequency_hz(law, 20, 512) == pytest.approx(f512[20], rel=1e-9)
    assert mb.dco_frequency_hz(law, 20, 0) - mb.dco_frequency_hz(law, 20, 512) == \
        pytest.approx(true_shape_hz(20)[0], abs=10.0)


def test_side_by_side_keeps_order_and_raises():
    assert mb.side_by_side(lambda: 1, lambda: 2) == [1, 2]

    def bad():
        raise spice.SimError("no run")
    with pytest.raises(spice.SimError):
        mb.side_by_side(lambda: 1, bad)


def test_noise_grouping():
    f = np.geomspace(1e3, 1e11, 81)
    z = 50.0                                   # the output sees the input through 50 ohm
    s_load, s_mos, k_mos = 1.6e-23, 8e-23, 8e-23 * 2e4
    dev = {"n.xdco.x1.xrlp.nr1": (s_load, 0.0),              # first stage: counted 3 times
           "n.xdco.x1.xmt.nsg13_hv_nmos": (s_mos, k_mos),
           "n.xdco.x2.xmt.nsg13_hv_nmos": (s_mos, k_mos),    # another stage: left out
           "n.xdac.xm1.nsg13_hv_nmos": (1e-24, 0.0)}
    nz = {"frequency": f, "inoise_spectrum": np.full(f.size, 1.0)}
    total = np.zeros(f.size)
    for name, (sw, k) in dev.items():
        s = sw + k / f
        nz[f"onoise_{name}"] = np.sqrt(s) * z
        nz[f"onoise_{name}_flicker"] = np.sqrt(k / f) * z
        nz[f"onoise_{name}_thermal"] = np.sqrt(sw) * z
        total += s * z * z
    nz["onoise_spectrum"] = np.sqrt(total)
    nz["inoise_spectrum"] = nz["onoise_spectrum"] / z
    g = mb.noise_by_source(nz, ["x1", "x2", "x3"], 20e9)
    assert set(g) == {"res", "mos", "dac_tail"}
    assert g["res"][0][0] == pytest.approx(s_load, rel=1e-6) and g["res"][2] == 3
    assert g["mos"][0][0] == pytest.approx(s_mos, rel=1e-3)
    assert g["mos"][1][0] == pytest.approx(k_mos, rel=1e-3)
    assert g["dac_tail"][2] == 1
    with pytest.raises(spice.SimError):
        mb.noise_by_source({"frequency": f}, ["x1"], 20e9)
    with pytest.raises(spice.SimError):
        mb.noise_by_source(nz, ["x1", "x2", "x3"], 2e11)            # no frequency that high


def test_source_kinds():
    st = ["x1", "x2", "x3"]
    assert mb.source_kind("q.xdco.x1.xqp.qnpn13g2", st) == ("hbt", 3)
    assert mb.source_kind("n.xdco.x1.xrlp.nr1", st) == ("res", 3)
    assert mb.source_kind("r.xdco.x1.xqp.rt", st) == ("parasitic", 3)
    assert mb.source_kind("q.xdco.x3.xqp.qnpn13g2", st) is None
    assert mb.source_kind("n.xdco.xmr1.nsg13_hv_pmos", st) == ("bias", 1)
    assert mb.source_kind("n.xdiv.xm1.nsg13_lv_nmos", st) == ("other", 1)


def test_tail_load_line_and_stages():
    text = """.subckt dco_stage inp inn outp outn nt nl vcc vss
XQP cp inp e vss npn13G2 Nx=1
.ends dco_stage
.subckt dco op on itail vcc vdd vss
XMD itail itail vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
X1 on op a1p a1n nt itail vcc vss dco_stage
X2 a1p a1n op on nt itail vcc vss dco_stage
.ends dco
"""
    assert mb.tail_load_line(text) == "XLOAD itd itd 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=1"
    assert mb.ring_stages(text) == ["x1", "x2"]
    with pytest.raises(spice.SimError):
        mb.tail_load_line(text.replace("XMD itail itail", "XMD itail x"))


def test_drift_ramp_and_lock_held():
    steps = mb.drift_steps_hz(10e6, -20e6, start=100, ramp=50, every=10)
    assert sorted(steps) == [0, 100, 110, 120, 130, 140]
    assert steps[0] == pytest.approx(10e6)              # the lock's end, from reset
    assert steps[100] == pytest.approx(4e6) and steps[140] == pytest.approx(-20e6)

    class Trace:
        out = {"lock": np.array([0, 0, 1, 1, 1, 1])}
    assert mb.lock_held_from(Trace, 2) == 1
    assert mb.lock_before(Trace, start=4) == 2
    Trace.out = {"lock": np.array([0, 0, 1, 1, 0, 1])}
    assert mb.lock_held_from(Trace, 2) == 0
    assert mb.lock_before(Trace, start=4) == 2
    assert mb.lock_before(Trace, start=5) is None       # not locked just before the drift
    Trace.out = {"lock": np.array([1, 0, 0, 1, 1, 1])}
    assert mb.lock_before(Trace, start=6) == 3


def test_drift_ends_cases_and_parts():
    cold, hot = mb.DRIFT_TEMPS_C
    # hot slows the ring by 100 MHz, vcc + 5 % speeds it by 40 MHz (unequal, so a swap shows)
    ends = {(t, s): 4e9 - (100e6 if t == hot else 0) + (40e6 if s > 0 else 0)
            for t in (cold, hot) for s in (-1, 1)}
    d_t, d_v = mb.drift_parts_hz(ends)
    assert d_t == pytest.approx(100e6) and d_v == pytest.approx(40e6)
    cases = mb.drift_cases(ends)
    assert len(cases) == 4
    # each case moves both temperature and supply: (cold, hi) -> (hot, lo) is the widest
    moves = sorted(b - a for a, b in cases)
    assert moves == pytest.approx([-140e6, -60e6, 60e6, 140e6])
    assert (ends[cold, 1], ends[hot, -1]) in cases and (ends[hot, -1], ends[cold, 1]) in cases


# ---------------------------------------------------------------- the measured TDC
# The rows below are written for these tests (a straight crossing line with the seam 0.1 Tc
# before the CKC edge and CKR late there), not copied from a run.

TDC_F = mb.TDC_FCNT_MHZ
TDC_TC = 1e-6 / TDC_F


def tdc_rows(gain, residues, t0=1.2e-9, beta=-0.3, seam=-0.1, ckr=0.4e-9):
    """(r, f, ovf, t_cmp, CKR delay) of each residue (folded into [seam, seam + 1)) on the line
    t = t0 + G r Tc, f = floor(t / Tc - beta), CKR 80 ps late below zero residue."""
    out = []
    for r in residues:
        r = r if r >= seam else r + 1
        t = t0 + gain * r * TDC_TC
        out.append((r, np.floor(t / TDC_TC - beta), 0, t, ckr + (80e-12 if r < 0 else 0.0)))
    return np.array(out)


def tdc_fit_dict(gain=8.1, trim=11, **kw):
    g16 = gain * 40 / (24 + trim)
    return {"f_mhz": TDC_F, "trim": trim,
            "rows": tdc_rows(gain, (-0.09, -0.045, 0, 0.045, 0.09, 0.25, 0.5, 0.75), **kw),
            "rows16": tdc_rows(g16, (0.3, 0.45, 0.6, 0.75), **kw), "beta": kw.get("beta", -0.3),
            "beta_width": 0.5, "seam": kw.get("seam", -0.1), "seam_gap": 0.01, "f0": 2,
            "ckr_delay_s": 0.4e-9, "decks": 12, "sim_s": 60e-9}


def test_the_bench_netlist_holds_the_tdc_cells():
    assert {"bias", "counter", "residue", "ta"} <= set(mb.CELLS)


def test_every_channel_reads_inside_the_measured_residues():
    # a channel's residues, as times, span one of its periods from the seam: within the
    # measured clock's period at every channel FCW 32..40
    for n in mb.FCWS:
        assert mb.channel_tc_s(n) <= TDC_TC * (1 + 1e-12)


def test_tdc_fit_is_the_short_method_at_the_bench_clock(monkeypatch, tmp_path):
    seen = {}

    def fake(f_mhz, trim=None, run_dir=None, header=None, netlist=None, side_by_side=3):
        seen.update(f_mhz=f_mhz, trim=trim, run_dir=run_dir, header=header, netlist=netlist,
                    side_by_side=side_by_side)
        return "fit"
    monkeypatch.setattr(mb.tdc, "measure_tdc", fake)
    assert mb.tdc_fit(tmp_path, "H", "N") == "fit"
    assert seen == {"f_mhz": 1600.0, "trim": None, "run_dir": tmp_path / "tdc", "header": "H",
                    "netlist": "N", "side_by_side": 2}


def test_trim16_line():
    fit = tdc_fit_dict()
    g, tx = mb.trim16_line(fit)
    assert g == pytest.approx(8.1 * 40 / 35, rel=1e-9)
    assert tx == pytest.approx(1.2e-9 - 0.4e-9, abs=1e-15)     # t0 less CKR's delay
    fit["rows16"] = fit["rows16"].copy()
    fit["rows16"][1:, 2] = 1                                      # ovf: two crossings left
    with pytest.raises(ModelError):
        mb.trim16_line(fit)
    with pytest.raises(ModelError):
        mb.trim16_line(dict(fit, rows16=None))


def test_f0_config_is_the_lowest_code_at_the_channel():
    m = MeasuredTdc(tdc_fit_dict())
    for n in (32, 36, 40):
        tc = mb.channel_tc_s(n)
        # the lowest code is the seam's: t at s Tc_m at trim 16 (the trim-16 line there)
        t16 = m.crossing_s(-0.1 * TDC_TC, 16)
        assert mb.f0_config(m, n) == int(np.floor(t16 / tc + 0.3))
    # a crossing that falls at the seam: the lowest code is then inside the period
    fit = tdc_fit_dict()
    fit["rows"][0, 3] += 1.5 * TDC_TC             # the residue at the seam crosses late
    m2 = MeasuredTdc(fit)
    codes = [m2.code(m2.count_residue(-k / 256, TDC_TC)[1], TDC_TC, 16, 12)[0]
             for k in range(256)]
    assert mb.f0_config(m2, 32) == min(codes) < codes[0]


def test_cold_start_locks_on_the_measured_tdc():
    from model.dco import dco_law_fit
    b = np.repeat(np.arange(32), 3)
    c = np.tile([0, 512, 1023], 32)
    law = dco_law_fit(b, c, 2.8e9 * 1.03 ** b + 0.35e6 * c)
    m = MeasuredTdc(tdc_fit_dict())
    for n in (32, 33, 40):
        tr = mb.cold_start(law, n, m, cycles=2500)
        t_lock = figures.lock_start_s(tr)
        assert t_lock < 20e-6
        assert figures.dj_tie_pp_ps(tr, t_lock, span_s=4e-6) < 100
        # CKR comes the measured delay after its CKC edge: REF + r Tc + d(r)
        k = 100
        tc = 2.0 / tr.f_dco_hz[k - 1]
        assert tr.t_ckr_s[k] - tr.t_ref_s[k] - tr.residue_tc[k] * tc == pytest.approx(
            m.ckr_delay_s(tr.residue_tc[k], tc), abs=1e-13)
