"""Tests of the ta bench's own measurements (benches/ta.py) on crossings and pulses with known
answers and on a measured sweep (tests/cases/ta_crossings_slow_1600.csv); no ngspice."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ta  # noqa: E402
from ta import BenchError  # noqa: E402

TC = 1e-6 / 1600              # 625 ps
LSB = TC / 8                  # 78.125 ps


def line(w, gain=8.0, t0=0.9e-9, w0=90e-12):
    return t0 + gain * (np.asarray(w, dtype=float) - w0)


WIDTHS = 90e-12 + np.linspace(0, TC, 17)


# ---------------------------------------------------------------- endpoint INL and its units

def test_a_straight_crossing_has_no_inl_and_its_slope_as_gain():
    inl, gain = ta.endpoint_inl(WIDTHS, line(WIDTHS, gain=7.5), TC)
    assert gain == pytest.approx(7.5)
    assert np.abs(inl).max() == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("dev_ps, k", [(60.0, 5), (-150.0, 11)])
def test_one_point_off_the_line_reads_its_distance_over_gain_times_a_quarter_dco_period(dev_ps, k):
    t = line(WIDTHS, gain=8.0)
    t[k] += dev_ps * 1e-12
    inl, gain = ta.endpoint_inl(WIDTHS, t, TC)
    assert gain == pytest.approx(8.0)
    # an output time of dev_ps is dev_ps / (8 x 78.125 ps) input LSB, with its sign
    assert inl[k] == pytest.approx(dev_ps / (8 * 78.125))
    assert np.delete(inl, k) == pytest.approx(0, abs=1e-9)


def test_the_lsb_is_an_eighth_of_the_counter_period():
    t = line(WIDTHS)
    t[8] += 100e-12
    inl_1600, _ = ta.endpoint_inl(WIDTHS, t, 1e-6 / 1600)
    inl_2000, _ = ta.endpoint_inl(WIDTHS, t, 1e-6 / 2000)
    assert inl_2000[8] / inl_1600[8] == pytest.approx(2000 / 1600)


def test_the_line_goes_through_the_first_and_last_width_in_any_order():
    t = line(WIDTHS)
    t[0] += 80e-12                 # the seam's crossing late: the line tilts, ends stay on it
    inl, gain = ta.endpoint_inl(WIDTHS, t, TC)
    assert gain == pytest.approx((t[-1] - t[0]) / (WIDTHS[-1] - WIDTHS[0]))
    assert inl[0] == pytest.approx(0, abs=1e-12) and inl[-1] == pytest.approx(0, abs=1e-12)
    p = np.random.default_rng(1).permutation(len(WIDTHS))
    inl_p, gain_p = ta.endpoint_inl(WIDTHS[p], t[p], TC)
    assert gain_p == pytest.approx(gain)
    assert inl_p == pytest.approx(inl[p])


def test_a_floor_at_the_seam_reads_a_negative_inl_at_its_end():
    # flat for 1 LSB of width (the comparator's start), then the line of gain 8 from there
    w = 90e-12 + np.linspace(0, TC, 65)
    t = np.where(w < 90e-12 + LSB, 1.0e-9, 1.0e-9 + 8 * (w - 90e-12 - LSB))
    inl, gain = ta.endpoint_inl(w, t, TC)
    # the line from (seam, 1 ns) to (seam + Tc, 1 ns + 8 x 7 LSB): slope 7, one LSB under it
    assert gain == pytest.approx(7.0)
    k = int(np.argmax(np.abs(inl)))
    assert w[k] - w[0] == pytest.approx(LSB, abs=1e-15)
    assert inl[k] == pytest.approx(-7 * LSB / (7 * LSB))
    assert ta.floor_width(w, t, gain) == pytest.approx(LSB, abs=TC / 64 + 1e-15)


def test_a_comparator_that_fires_on_its_release_is_no_figure():
    with pytest.raises(BenchError, match="does not stretch"):
        ta.endpoint_inl(WIDTHS, np.full(len(WIDTHS), 0.55e-9) + 1e-13 * np.arange(17), TC)
    with pytest.raises(BenchError, match="does not stretch"):
        ta.endpoint_inl(WIDTHS, line(WIDTHS, gain=-8.0), TC)


@pytest.mark.parametrize("w, t", [
    (WIDTHS[:2], line(WIDTHS[:2])),
    (np.array([1e-10, 1e-10, 2e-10]), np.array([1e-9, 2e-9, 3e-9])),
    (WIDTHS, np.where(np.arange(17) == 4, np.nan, line(WIDTHS))),
    (WIDTHS, line(WIDTHS)[:-1]),
])
def test_garbled_sweeps_fail(w, t):
    with pytest.raises(BenchError):
        ta.endpoint_inl(w, t, TC)


def test_a_crossing_that_falls_fails_and_a_wiggle_within_the_tolerance_passes():
    t = line(WIDTHS)
    t[3] = t[2] - 5e-12
    ta.check_rising(WIDTHS, t, 12.5e-12)
    t[3] = t[2] - 20e-12
    with pytest.raises(BenchError, match="falls"):
        ta.check_rising(WIDTHS, t, 12.5e-12)


def test_no_floor_when_the_first_step_is_steep():
    assert ta.floor_width(WIDTHS, line(WIDTHS), 8.0) == 0.0
    with pytest.raises(BenchError):
        ta.floor_width(WIDTHS, np.full(17, 1e-9), 8.0)


# ---------------------------------------------------------------- where the sweep is refined

def test_refinement_fills_around_the_peak_only_inside_the_sweep():
    x = np.arange(17) * LSB / 2
    inl = np.zeros(17)
    inl[3] = -0.4
    more = ta.refine_offsets(x, inl, LSB / 2, LSB / 8)
    assert more == pytest.approx(x[3] + np.array([-3, -2, -1, 1, 2, 3]) * LSB / 8)
    # a peak at the end of the sweep adds nothing past it
    inl = np.zeros(17)
    inl[16] = 0.2
    inl[15] = 0.1
    more = ta.refine_offsets(x, inl, LSB / 2, LSB / 8)
    assert max(more) < x[-1] and len(more) == 3


def test_refinement_takes_a_second_separate_peak_within_the_margin():
    x = np.arange(17) * LSB / 2
    inl = np.zeros(17)
    inl[2], inl[3], inl[12] = 0.30, 0.31, -0.25     # 2 and 3 one hump; 12 a second peak
    more = ta.refine_offsets(x, inl, LSB / 2, LSB / 8, candidates=2, margin=0.1)
    assert len(more) == 12
    assert any(abs(v - x[12]) < LSB / 2 for v in more)
    assert not any(abs(v - x[2]) < LSB / 16 for v in more)   # run already: not again
    more = ta.refine_offsets(x, inl, LSB / 2, LSB / 8, candidates=2, margin=0.05)
    assert len(more) == 6


# ---------------------------------------------------------------- one deck's cycle

def cycle_wave(vdd=1.2, tin=(1.5e-9, 1.6e-9), ped=(1.5e-9, 1.59e-9), ckr=1.55e-9, rep=1.56e-9,
               cmp=2.6e-9):
    t = np.linspace(0, 4e-9, 4001)

    def pulse(a, b):
        return vdd * np.clip(np.minimum((t - a) / 20e-12, (b - t) / 20e-12) + 0.5, 0, 1)

    def step(a):
        return vdd * np.clip((t - a) / 20e-12 + 0.5, 0, 1) if a is not None else 0 * t
    return {"time": t, "v(tin)": pulse(*tin), "v(ped)": pulse(*ped), "v(ckr)": step(ckr),
            "v(xres.ckr_rep)": step(rep), "v(cmp)": step(cmp)}


def test_a_cycle_reads_widths_residue_and_crossing():
    w, p, r, ckr, x = ta.read_cycle(cycle_wave(), 1.2)
    assert w == pytest.approx(100e-12, abs=0.2e-12)
    assert p == pytest.approx(90e-12, abs=0.2e-12)
    assert r == pytest.approx(-10e-12, abs=0.2e-12)
    assert x == pytest.approx(2.6e-9 - 1.55e-9, abs=0.2e-12)


@pytest.mark.parametrize("kw, msg", [
    ({"cmp": None}, "no crossing"),
    ({"cmp": 1.52e-9}, "before CKR"),
    ({"ckr": 1.7e-9}, "not inside TIN"),
])
def test_a_cycle_without_a_crossing_after_ckr_fails(kw, msg):
    with pytest.raises(BenchError, match=msg):
        ta.read_cycle(cycle_wave(**kw), 1.2)


def test_the_deck_runs_the_ta_at_nominal_trim_and_stops_at_the_crossing():
    text = ta.deck_text(1.5e-9, 14e-9, "h.spice", "n.spice", "x.raw")
    ta_line = next(ln for ln in text.splitlines() if ln.startswith("xta "))
    assert ta_line.split()[5:21] == ["trh"] * 8 + ["trl"] * 8
    assert "stop when v(cmp)" in text
    assert "stop when" not in ta.deck_text(1.5e-9, 2e-9, "h", "n", "x.raw", lead_in=True)


# ---------------------------------------------------------------- the pedestal behind the retimer

def pedestal_wave(tin_ps, vdd=1.2, period=1.5e-9, ped_ps=93.0, ckr_missing=None):
    """REF edges one period apart (a lead edge and one for each width), each with a CKR, a TIN
    of the given width and a PED pulse; no CKR after edge ckr_missing."""
    t = np.linspace(0, period * (len(tin_ps) + 1.5), 60001)

    def pulse(a, b):
        return vdd * np.clip(np.minimum((t - a) / 20e-12, (b - t) / 20e-12) + 0.5, 0, 1)
    ref, ckr, tin, ped = (np.zeros_like(t) for _ in range(4))
    for i, w in enumerate([80.0] + list(tin_ps)):
        a = 0.3e-9 + i * period
        ref += pulse(a, a + 0.75e-9)
        tin += pulse(a + 0.15e-9, a + 0.15e-9 + w * 1e-12)
        ped += pulse(a + 0.15e-9, a + 0.15e-9 + ped_ps * 1e-12)
        if i != ckr_missing:
            ckr += pulse(a + 0.15e-9 + w * 1e-12, a + 1.0e-9)
    return {"time": t, "v(ref)": ref, "v(ckr)": ckr, "v(tin)": tin, "v(ped)": ped}


def test_a_pedestal_deck_reads_each_edge_after_the_lead_edge():
    rows = ta.read_pedestal(pedestal_wave([70.0, 64.0, 500.0]), 1.2, 3)
    assert rows[:, 0] * 1e12 == pytest.approx([70.0, 64.0, 500.0], abs=0.2)
    assert rows[:, 1] * 1e12 == pytest.approx([93.0] * 3, abs=0.2)
    with pytest.raises(BenchError, match="REF edges"):
        ta.read_pedestal(pedestal_wave([70.0, 64.0]), 1.2, 3)
    with pytest.raises(BenchError, match="0 CKR"):
        ta.read_pedestal(pedestal_wave([70.0, 64.0], ckr_missing=2), 1.2, 2)


# the narrowest TIN behind the retimer, tt 2000 MHz as measured on the drawn TA: TIN shrinks
# 0.27 ps a ps of REF through the late window, widens at the knee, then REF is taken an edge late
SCAN_D = np.arange(-80, 21, 10) * 1e-12
SCAN_W = np.array([78.7, 75.9, 73.3, 70.6, 67.5, 64.0, 64.4, 121.7, 500.2, 490.3, 480.3]) * 1e-12


def test_the_pedestal_is_the_narrowest_tin_before_the_edge_is_missed():
    rows = np.column_stack([SCAN_W, np.full(len(SCAN_W), 93e-12)])
    k = ta.narrowest(SCAN_D, rows, 0.5e-9)
    assert SCAN_D[k] == pytest.approx(-30e-12) and rows[k, 0] == pytest.approx(64.0e-12)


def test_a_scan_tells_which_side_the_seam_lies_on():
    rows = np.column_stack([SCAN_W, np.full(len(SCAN_W), 93e-12)])
    assert ta.seam_side(SCAN_D, rows, 0.5e-9) == 0
    assert ta.seam_side(SCAN_D[:7], rows[:7], 0.5e-9) == 1
    assert ta.seam_side(SCAN_D[6:], rows[6:], 0.5e-9) == -1
    # a TIN wider by less than half a period is no edge taken late
    wide = rows.copy()
    wide[8:, 0] = 300e-12
    assert ta.seam_side(SCAN_D, wide, 0.5e-9) == 1


def test_a_scan_that_does_not_hold_the_seam_fails():
    rows = np.column_stack([SCAN_W, np.full(len(SCAN_W), 93e-12)])
    # REF never taken an edge late: the seam lies past the scan
    with pytest.raises(BenchError, match="past the scan"):
        ta.narrowest(SCAN_D[:7], rows[:7], 0.5e-9)
    # the narrowest at the earliest offset: the scan starts inside the knee
    with pytest.raises(BenchError, match="earliest"):
        ta.narrowest(SCAN_D[6:], rows[6:], 0.5e-9)


def test_a_pedestal_deck_holds_the_ta_in_precharge_behind_the_counters_retimer():
    d = [-30e-12, -27.5e-12]
    text = ta.pedestal_deck_text(d, "h.spice", "n.spice", "p.raw")
    lines = text.splitlines()
    assert "xfr refi clkr ckrq vdd 0 counter_tspc" in lines
    assert "xres ref ckr tin ped vdd 0 residue" in lines
    # REF, from its kit inverter, drives the residue former and the retimer's data path alone
    assert sorted(ln.split()[0] for ln in lines if " ref " in f" {ln} " and ln[0] in "xX") == [
        "xrb1", "xres", "xrf2"]
    assert "stop when" not in text
    assert any(ln.startswith("vpr pr0 0 ") and "pwl" not in ln for ln in lines)
    # a lead edge at its CKC edge, then each offset three CKC periods on (2000 MHz: 0.5 ns)
    pwl = next(ln for ln in lines if ln.startswith("vrf "))
    pts = [float(v) for v in pwl[pwl.index("(") + 1:pwl.index(")")].split()]
    rise = [(pts[i] + pts[i + 2]) / 2 for i in range(2, len(pts) - 2, 8)]
    e0 = ta.T_CKC0_S + ta.CKC_EDGE_S / 2
    assert np.array(rise) == pytest.approx(e0 + np.array([1.0e-9, 2.5e-9 - 30e-12, 4.0e-9 - 27.5e-12]),
                                           abs=1e-15)


# ---------------------------------------------------------------- the seam's CKR

def test_the_seam_search_steps_on_the_secant_and_backs_off_a_pulse_too_narrow():
    # one deck: a slope of 1
    assert ta.next_ckr([(1.9e-9, 513e-12)], 64e-12) == pytest.approx(1.9e-9 - 449e-12)
    # two: the line through the two nearest the target
    seen = [(1.9e-9, 513e-12), (1.493e-9, 92.6e-12), (1.4734e-9, 65.4e-12)]
    s = ta.next_ckr(seen, 64e-12)
    slope = (92.6 - 65.4) / (1493 - 1473.4)
    assert s == pytest.approx(1.4734e-9 - 1.4e-12 / slope, abs=1e-16)
    # a line that runs to a CKR whose TIN did not hold it: halfway back to the earliest wider
    seen = [(1.9e-9, 513e-12), (1.493e-9, 92.6e-12)]
    s = ta.next_ckr(seen, 64e-12, too_narrow_s=1.470e-9)
    assert s == pytest.approx((1.470e-9 + 1.493e-9) / 2)
    with pytest.raises(BenchError):
        ta.next_ckr([(1.49e-9, 60e-12)], 64e-12, too_narrow_s=1.495e-9)


# ---------------------------------------------------------------- a measured sweep

def test_the_measured_slow_sweep_reads_its_floor_below_the_line():
    rows = np.loadtxt(ROOT / "tests" / "cases" / "ta_crossings_slow_1600.csv", delimiter=",",
                      comments="#") * 1e-12
    w, t = rows[:, 1], rows[:, 2]
    inl, gain = ta.endpoint_inl(w, t, TC)
    # the line through the two ends, written out here
    dev = t - np.interp(w, [w.min(), w.max()], [t[np.argmin(w)], t[np.argmax(w)]])
    assert inl == pytest.approx(dev / (gain * LSB), abs=1e-9)
    k = int(np.argmax(np.abs(inl)))
    assert inl[k] < 0 and 0 < w[k] - w.min() < 2 * LSB
    assert 0 < ta.floor_width(w, t, gain) < LSB
    ta.check_rising(w, t, 0.02 * TC)
