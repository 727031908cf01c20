"""Tests of the dco bench's own measurements on synthetic waveforms and tables with known answers.

No ngspice: the functions are fed hand-made ring waveforms (sampled on a seeded non-uniform
grid, as ngspice's adaptive steps give) and hand-made tuning tables {(band, code): (f, p)}.
Tolerances catch a factor of 2, a swapped edge or a sign; where a worst is picked, unequal
values are given in both orders; a missing or garbled input must fail.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
from spice import SimError  # noqa: E402

F_RING = 4.0e9


def grid(t_stop, dt_min=1e-12, dt_max=6e-12, seed=3):
    """Seeded non-uniform time grid from 0 to t_stop, steps in [dt_min, dt_max]."""
    rng = np.random.default_rng(seed)
    n = int(t_stop / dt_min) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(dt_min, dt_max, n))))
    t = t[t < t_stop]
    return np.append(t, t_stop)


def ring_wave(t, f_hz=F_RING, amp_v=0.8, tau_s=0.3e-9):
    """v(op) - v(on) of a kicked ring: amp (1 - exp(-t/tau)) sin(2 pi f t), rising zeros at k/f."""
    return amp_v * (1 - np.exp(-t / tau_s)) * np.sin(2 * np.pi * f_hz * t)


@pytest.fixture
def tt(monkeypatch):
    """The typical corner from spice.corner(), whatever the shell that runs the tests sets."""
    monkeypatch.setenv("SKAQPLL_CORNER", "tt")
    for k in ("VCC", "VDD", "CORNER"):
        monkeypatch.delenv("SIGNOFF_" + k, raising=False)


# ---------------------------------------------------------------- crossings and amplitudes

def test_rising_crossings_are_the_rises_only_at_known_times():
    t = grid(3e-9)
    v = 0.4 * np.sin(2 * np.pi * F_RING * t + 0.7)
    tc = dco.rising_crossings_s(t, v)
    k = np.arange(1, 13)
    want = (k - 0.7 / (2 * np.pi)) / F_RING
    assert tc.size == want.size and np.max(np.abs(tc - want)) < 0.05e-12
    # inverted (op and on swapped): the crossings are the falls, half a period away
    fall = dco.rising_crossings_s(t, -v)
    assert np.max(np.abs(fall - (want - 0.5 / F_RING))) < 0.05e-12


def test_rising_crossing_is_interpolated_between_coarse_samples():
    # a ramp from -0.3 V to +0.1 V over 40 ps, sampled every 10 ps: zero at 30 ps
    t = np.array([0.0, 10e-12, 20e-12, 30.5e-12, 40e-12]) + 1e-9
    v = -0.3 + 0.4 * (t - 1e-9) / 40e-12
    tc = dco.rising_crossings_s(t, v)
    assert tc.size == 1 and abs(tc[0] - (1e-9 + 30e-12)) < 1e-18


def test_cycle_amplitudes_are_peak_to_peak_per_cycle():
    t = grid(3e-9)
    a = np.where(t < 1.5e-9, 0.3, 0.5)            # the amplitude steps at 1.5 ns (cycle 6)
    v = 0.2 + a * np.sin(2 * np.pi * F_RING * t)   # an offset does not change a peak-to-peak
    tc = dco.rising_crossings_s(t, v - 0.2)
    amp = dco.cycle_amplitudes_v(t, v, tc)
    assert amp.size == tc.size - 1
    assert np.allclose(amp[:5], 0.6, atol=1e-3)
    assert np.allclose(amp[6:], 1.0, atol=1e-3)


# ---------------------------------------------------------------- settling

def test_settled_index_rising_amplitude():
    # |dA| <= 1 % of A from cycle 5 on; cycle 4 moves 0.01 V against 1 % of 0.80 = 0.008 V
    amp = np.array([0.1, 0.5, 0.7, 0.79, 0.80, 0.801, 0.8015])
    assert dco.settled_index(amp) == 5


def test_settled_index_falling_amplitude_and_the_one_percent_line():
    amp = np.array([1.0, 0.9, 0.85, 0.849, 0.8485])
    assert dco.settled_index(amp) == 3
    assert dco.settled_index(np.array([0.5, 1.0, 1.009])) == 2      # 0.9 % of A_j: settled
    assert dco.settled_index(np.array([0.5, 1.0, 1.015])) == 3      # 1.5 %: not yet
    assert dco.settled_index(np.full(8, 0.8)) == 0


def test_settled_index_a_late_disturbance_counts_early_or_late():
    base = np.full(12, 0.8)
    early, late = base.copy(), base.copy()
    early[2] = 0.7
    late[9] = 0.7
    assert dco.settled_index(early) == 4
    assert dco.settled_index(late) == 11


# ---------------------------------------------------------------- frequency

def test_frequency_of_a_settling_ring_known_answer():
    t = grid(4e-9)
    f = dco.frequency_from_wave_mhz(t, ring_wave(t))
    assert f == pytest.approx(4000.0, rel=1e-5)
    t2 = grid(8e-9, seed=5)
    assert dco.frequency_from_wave_mhz(t2, ring_wave(t2, f_hz=2.0e9)) == \
        pytest.approx(2000.0, rel=1e-5)


def test_frequency_is_taken_at_the_end_of_the_run():
    # the ring starts at 3.6 GHz and pulls to 4.0 GHz with a 0.2 ns time constant: the last
    # cycles are at 4.0 GHz while a mean over the whole run would read ~3.9 GHz
    t = grid(4e-9, seed=7)
    tau = 0.2e-9
    phase = 2 * np.pi * (F_RING * t - 0.4e9 * tau * (1 - np.exp(-t / tau)))
    v = 0.8 * (1 - np.exp(-t / 0.3e-9)) * np.sin(phase)
    assert dco.frequency_from_wave_mhz(t, v) == pytest.approx(4000.0, rel=1e-5)


def test_frequency_fails_on_a_ring_that_does_not_oscillate():
    t = grid(4e-9)
    with pytest.raises(SimError, match="rising crossings"):
        dco.frequency_from_wave_mhz(t, np.full(t.size, 0.02))
    # the ring stops after 1 ns (4 cycles)
    with pytest.raises(SimError, match="rising crossings"):
        dco.frequency_from_wave_mhz(t, np.where(t < 1e-9, ring_wave(t), 0.05))


def test_frequency_fails_on_a_small_swing():
    t = grid(4e-9)
    with pytest.raises(SimError, match="not a full ECL swing"):
        dco.frequency_from_wave_mhz(t, ring_wave(t, amp_v=0.04))


def test_frequency_fails_on_a_ring_still_growing():
    # amplitude grows 3 % a cycle to the end of the run: never settled within 1 %
    t = grid(4e-9)
    v = 0.2 * np.exp(t * F_RING * np.log(1.03)) * np.sin(2 * np.pi * F_RING * t)
    with pytest.raises(SimError, match="settled crossings"):
        dco.frequency_from_wave_mhz(t, v)


def test_frequency_fails_on_a_nan_sample_near_the_end():
    t = grid(4e-9)
    v = ring_wave(t)
    k = np.searchsorted(t, 3.4e-9)
    v[k] = np.nan
    with pytest.raises(SimError):
        dco.frequency_from_wave_mhz(t, v)


# ---------------------------------------------------------------- power

def supply_waves(t, i_vcc_a, i_vdd_a):
    """read_raw's dict with constant branch currents of the dco's and dac's supplies."""
    return {"time": t, "i(vccd)": np.full(t.size, i_vcc_a), "i(vddd)": np.full(t.size, i_vdd_a)}


def test_power_known_answer_at_tt(tt):
    # delivering supplies read negative: 4 mA from 2.5 V and 1 mA from 1.2 V is 11.2 mW
    t = np.linspace(0, 4e-9, 4001)
    d = supply_waves(t, -4e-3, -1e-3)
    assert dco.power_from_wave_mw(d, 1e-9, 3e-9) == pytest.approx(11.2, rel=1e-9)
    # vcc and vdd currents exchanged: 1 mA at 2.5 V + 4 mA at 1.2 V = 7.3 mW
    d = supply_waves(t, -1e-3, -4e-3)
    assert dco.power_from_wave_mw(d, 1e-9, 3e-9) == pytest.approx(7.3, rel=1e-9)


def test_power_uses_the_corners_supplies(monkeypatch):
    monkeypatch.setenv("SKAQPLL_CORNER", "slow")
    for k in ("VCC", "VDD", "CORNER"):
        monkeypatch.delenv("SIGNOFF_" + k, raising=False)
    t = np.linspace(0, 4e-9, 4001)
    d = supply_waves(t, -4e-3, -1e-3)
    assert dco.power_from_wave_mw(d, 1e-9, 3e-9) == pytest.approx(4 * 2.375 + 1.14, rel=1e-9)


def test_power_averages_over_the_window_only(tt):
    # 10 mA drawn before 1 ns, 4 mA from then on: the window after 1 ns reads 4 mA
    t = grid(4e-9)
    i = np.where(t < 1e-9, -10e-3, -4e-3)
    d = {"time": t, "i(vccd)": i, "i(vddd)": np.zeros(t.size)}
    assert dco.power_from_wave_mw(d, 1.5e-9, 3.5e-9) == pytest.approx(10.0, rel=0.01)


def test_power_fails_on_a_missing_current(tt):
    t = np.linspace(0, 4e-9, 401)
    d = supply_waves(t, -4e-3, -1e-3)
    del d["i(vddd)"]
    with pytest.raises(KeyError):
        dco.power_from_wave_mw(d, 1e-9, 3e-9)


def test_power_fails_on_currents_the_wrong_way_round(tt):
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(SimError):
        dco.power_from_wave_mw(supply_waves(t, 4e-3, 1e-3), 1e-9, 3e-9)


def test_power_fails_on_a_window_outside_the_run(tt):
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(SimError):
        dco.power_from_wave_mw(supply_waves(t, -4e-3, -1e-3), 5e-9, 6e-9)


def test_power_window_ends_between_samples(tt):
    # the bench's step (period / 60) and window (N_MEAS cycles between interpolated crossings)
    t = np.arange(0, 601) * (250e-12 / 60)
    d = supply_waves(t, -4e-3, -1e-3)
    t0 = t[100] + 0.9 * (t[101] - t[100])
    t1 = t0 + dco.N_MEAS * 250e-12
    assert dco.power_from_wave_mw(d, t0, t1) == pytest.approx(11.2, rel=1e-4)


# ---------------------------------------------------------------- tuning table

def ladder(step_mhz=100.0, range_mhz=150.0, f0_mhz=2000.0):
    """lo_b = f0 + step b, hi_b = lo_b + range: overlap (range - step) / range of each band."""
    lo = f0_mhz + step_mhz * np.arange(dco.BANDS)
    return lo, lo + range_mhz


def table_of(lo, hi):
    """{(band, code): (f, p)} at codes 0 and 1023 from the two frequency lists."""
    t = {}
    for b in range(dco.BANDS):
        t[(b, 0)] = (float(lo[b]), 10.0)
        t[(b, dco.CODE_MAX)] = (float(hi[b]), 12.0)
    return t


def test_tuning_figures_known_answer():
    lo, hi = ladder()
    figs, lo_out, hi_out = dco.tuning_figures(table_of(lo, hi))
    assert np.array_equal(lo_out, lo) and np.array_equal(hi_out, hi)
    assert figs["fmin_mhz"] == pytest.approx(2000.0)
    assert figs["fmax_mhz"] == pytest.approx(5250.0)               # band 31 at code 1023
    assert figs["overlap_min_pct"] == pytest.approx(100 * 50 / 150)
    assert figs["band_step_all_max_pct"] == pytest.approx(100 * 100 / 2000)   # band 0 to 1
    # band pairs touching 3.2..4.0 GHz: hi(k+1) >= 3200 and lo(k) <= 4000, k = 10..20; the
    # largest step there is band 10 to 11: 100 / 3000
    assert figs["band_step_max_pct"] == pytest.approx(100 * 100 / 3000)
    assert figs["dac_span_min_pct"] == pytest.approx(100 * 150 / 5100)       # band 31


def test_overlap_is_a_share_of_the_lower_bands_range():
    lo, hi = ladder()
    hi[7] = lo[7] + 300.0          # band 7 wider: overlap 7 = (300 - 100) / 300
    hi[8] = lo[8] + 120.0          # band 8 narrower: overlap 8 = (120 - 100) / 120 -> the least
    figs, _, _ = dco.tuning_figures(table_of(lo, hi))
    assert figs["overlap_min_pct"] == pytest.approx(100 * 20 / 120)
    hi[8] = lo[8] + 150.0
    hi[7] = lo[7] + 110.0          # overlap 7 = 10 / 110 (a share of band 8's would be 10 / 150)
    figs, _, _ = dco.tuning_figures(table_of(lo, hi))
    assert figs["overlap_min_pct"] == pytest.approx(100 * 10 / 110)


@pytest.mark.parametrize("k", [2, 27])
def test_a_gap_between_bands_reads_a_negative_overlap(k):
    lo, hi = ladder()
    hi[k] = lo[k] + 80.0           # band k ends 20 MHz below band k+1's start
    figs, _, _ = dco.tuning_figures(table_of(lo, hi))
    assert figs["overlap_min_pct"] == pytest.approx(-100 * 20 / 80)


@pytest.mark.parametrize("first, second", [(3, 25), (25, 3)])
def test_least_overlap_in_either_order(first, second):
    lo, hi = ladder()
    hi[first] = lo[first] + 125.0      # 20 %
    hi[second] = lo[second] + 110.0    # 9.09 %: the least, wherever it is
    figs, _, _ = dco.tuning_figures(table_of(lo, hi))
    assert figs["overlap_min_pct"] == pytest.approx(100 * 10 / 110)


@pytest.mark.parametrize("a, b", [(12, 19), (19, 12)])
def test_largest_band_step_in_range_in_either_order(a, b):
    steps = np.full(dco.BANDS - 1, 100.0)
    steps[a] += 20.0                   # step a -> a+1 larger (< 3.8 %)
    steps[b] += 60.0                   # step b -> b+1 larger still (> 4 %): the largest
    lo = np.r_[2000.0, 2000.0 + np.cumsum(steps)]
    hi = lo + 200.0
    figs, _, _ = dco.tuning_figures(table_of(lo, hi))
    want = 100 * (lo[b + 1] / lo[b] - 1)
    assert figs["band_step_max_pct"] == pytest.approx(want)
    assert figs["band_step_max_pct"] == pytest.approx(100 * steps[b] / lo[b])


def test_band_step_outside_the_channels_counts_only_in_the_all_bands_figure():
    lo, _ = ladder()
    lo_big = lo.copy()
    lo_big[26:] += 300.0               # band 25 to 26 jumps 400 MHz, far above 4.0 GHz
    hi_big = lo_big + 150.0
    hi_big[25] = lo_big[25] + 500.0    # keep the bands overlapping
    figs, _, _ = dco.tuning_figures(table_of(lo_big, hi_big))
    assert figs["band_step_max_pct"] == pytest.approx(100 * 100 / 3000)
    assert figs["band_step_all_max_pct"] == pytest.approx(100 * 400 / lo[25])


@pytest.mark.parametrize("k", [0, 30])
def test_least_dac_span_in_either_place(k):
    lo, hi = ladder(range_mhz=400.0)
    other = 30 if k == 0 else 0
    hi[k] = lo[k] * 1.01               # 1 % span: the least, wherever it is
    hi[other] = lo[other] * 1.02       # 2 %: the next least, on the other side
    figs, _, _ = dco.tuning_figures(table_of(lo, hi))
    assert figs["dac_span_min_pct"] == pytest.approx(1.0)


def test_swapped_bands_fail():
    lo, hi = ladder()
    lo[[12, 13]] = lo[[13, 12]]
    hi[[12, 13]] = hi[[13, 12]]
    with pytest.raises(SimError, match="does not rise with band"):
        dco.tuning_figures(table_of(lo, hi))


def test_codes_swapped_in_a_band_fail():
    lo, hi = ladder()
    lo[9], hi[9] = hi[9], lo[9]
    with pytest.raises(SimError, match="does not rise from code 0 to 1023"):
        dco.tuning_figures(table_of(lo, hi))


def test_no_band_in_the_channels_fails():
    lo, hi = ladder(f0_mhz=4500.0)
    with pytest.raises(SimError, match="no band reaches"):
        dco.tuning_figures(table_of(lo, hi))


def test_a_missing_band_fails():
    lo, hi = ladder()
    tab = table_of(lo, hi)
    del tab[(17, dco.CODE_MAX)]
    with pytest.raises(KeyError):
        dco.tuning_figures(tab)


# ---------------------------------------------------------------- nearest setting from a table

def test_nearest_setting_band_whose_middle_is_nearest_in_either_order():
    tab = table_of(*ladder())
    # 4.0 GHz is inside band 19 (3900..4050, middle 3975) and band 20 (4000..4150, middle 4075)
    assert dco.nearest_setting(None, None, None, 4000.0, tab) == (19, round(1023 * 100 / 150))
    # 4040 MHz: band 20's middle is nearer
    assert dco.nearest_setting(None, None, None, 4040.0, tab) == (20, round(1023 * 40 / 150))
    assert dco.nearest_setting(None, None, None, 3980.0, tab) == (19, round(1023 * 80 / 150))


def test_nearest_setting_outside_the_range_clips():
    tab = table_of(*ladder())
    assert dco.nearest_setting(None, None, None, 1900.0, tab) == (0, 0)
    assert dco.nearest_setting(None, None, None, 6000.0, tab) == (31, dco.CODE_MAX)


def test_nearest_setting_in_a_gap_takes_the_nearer_band_end():
    lo, hi = ladder()
    hi[12] = lo[12] + 80.0             # gap 3280..3300 between band 12 and band 13
    tab = table_of(lo, hi)
    assert dco.nearest_setting(None, None, None, 3285.0, tab) == (12, dco.CODE_MAX)
    assert dco.nearest_setting(None, None, None, 3296.0, tab) == (13, 0)


def test_nearest_setting_with_no_complete_band_fails():
    tab = {(b, 0): (2000.0 + 100 * b, 10.0) for b in range(dco.BANDS)}
    with pytest.raises(ValueError):
        dco.nearest_setting(None, None, None, 4000.0, tab)


@pytest.mark.parametrize("k", [10, 20])
def test_least_dac_span_of_the_channel_bands_in_either_place(k):
    # channel bands of the ladder: 10..21; band 31's span (2.9 %) is the least of all bands
    lo, hi = ladder()
    other = 20 if k == 10 else 10
    hi[k] = lo[k] * 1.030              # 3.0 %: the least of the channel bands
    hi[other] = lo[other] * 1.032      # 3.2 %: the next least, on the other side
    figs, _, _ = dco.tuning_figures(table_of(lo, hi))
    assert figs["dac_span_channel_min_pct"] == pytest.approx(3.0)
    assert figs["dac_span_min_pct"] == pytest.approx(100 * 150 / 5100)


# ---------------------------------------------------------------- DAC span needed

def test_span_need_known_answer():
    # step 3 %, drift 0.5 %: 3 + 2 (0.5 + 12.5/4000 x 100 + 1.5) = 3 + 2 x 2.3125 = 7.625 %
    assert dco.span_need_pct(3.0, 0.5) == pytest.approx(7.625)
    # the step counts twice as much as the drift: a factor 2 in either shows
    assert dco.span_need_pct(6.0, 0.5) == pytest.approx(13.625)
    assert dco.span_need_pct(3.0, 1.0) == pytest.approx(8.625)


# ---------------------------------------------------------------- V_CE of the HBTs

NETLIST = """* two levels, a port on ground, a comment and a continuation line
.subckt leaf a b vss
XQ1 a b m vss npn13G2 Nx=1
* XQ9 a b m vss npn13G2 Nx=1
XR m vss vss rppd w=2u
+ l=3u b=0
.ends leaf
.subckt top p q vcc vss
XQT vcc p q vss npn13G2 Nx=2
X1 p k vss leaf
X2 k
+ q vss leaf
.ends top
"""


def test_hbt_terminals_resolve_ports_and_inner_nets():
    pairs = dco.hbt_terminals(NETLIST, top_lines=("Xdut n1 n2 vccd 0 top",))
    assert sorted(pairs) == sorted([("xdut.xqt", "vccd", "n2"),
                                    ("xdut.x1.xq1", "n1", "xdut.x1.m"),
                                    ("xdut.x2.xq1", "xdut.k", "xdut.x2.m")])
    assert dco.hbt_vectors(pairs) == sorted(["v(vccd)", "v(n1)", "v(n2)", "v(xdut.k)",
                                             "v(xdut.x1.m)", "v(xdut.x2.m)"])


def test_hbt_terminals_of_a_netlist_without_hbts_fail():
    with pytest.raises(SimError, match="no npn13G2"):
        dco.hbt_terminals(".subckt top p q\nXR p q q rppd w=1u l=1u\n.ends top\n",
                          top_lines=("Xdut a b top",))


def test_hbt_terminals_with_a_wrong_port_count_fail():
    with pytest.raises(SimError, match="ports"):
        dco.hbt_terminals(NETLIST, top_lines=("Xdut n1 n2 0 top",))


PAIRS = [("xa", "c1", "e1"), ("xb", "c2", "0")]


def vce_wave():
    t = np.linspace(0, 1e-9, 201)
    return {"time": t, "v(c1)": 1.5 + 0.1 * np.sin(2e10 * t), "v(e1)": np.full(t.size, 0.2),
            "v(c2)": 1.0 + 0.6 * (t > 0.8e-9)}


def test_vce_max_known_answer_and_its_window():
    d = vce_wave()
    v, dev = dco.vce_max_v(d, PAIRS, 0.0, 1e-9)
    assert dev == "xb" and v == pytest.approx(1.6)          # xb steps to 1.6 V at 0.8 ns
    v, dev = dco.vce_max_v(d, PAIRS, 0.0, 0.7e-9)           # before the step: xa at 1.4 V
    assert dev == "xa" and v == pytest.approx(1.4, abs=1e-3)


def test_vce_max_in_either_order():
    d = vce_wave()
    assert dco.vce_max_v(d, PAIRS[::-1], 0.0, 1e-9) == dco.vce_max_v(d, PAIRS, 0.0, 1e-9)


def test_vce_max_fails_on_a_missing_node_or_nan():
    d = vce_wave()
    del d["v(e1)"]
    with pytest.raises(SimError, match="no vector"):
        dco.vce_max_v(d, PAIRS, 0.0, 1e-9)
    d = vce_wave()
    d["v(c2)"][150] = np.nan
    with pytest.raises(SimError, match="not a number"):
        dco.vce_max_v(d, PAIRS, 0.0, 1e-9)
    with pytest.raises(SimError, match="fewer than two"):
        dco.vce_max_v(vce_wave(), PAIRS, 2e-9, 3e-9)


def test_kit_vce_rating_reads_the_npn13g2_card(tmp_path):
    lib = tmp_path / "hbt.lib"
    lib.write_text(".subckt npn13G2 c b e bn\n.model a npn\n+ vbe_max = 1.6\n+ vce_max = 1.6\n"
                   ".ends\n.subckt npn13G2l c b e bn\n.model b npn\n+ vce_max = 1.9\n.ends\n")
    assert dco.kit_vce_rating_v(lib) == pytest.approx(1.6)
    lib.write_text(".subckt npn13G2 c b e bn\n.model a npn\n+ vbe_max = 1.6\n.ends\n")
    with pytest.raises(SimError, match="no vce_max"):
        dco.kit_vce_rating_v(lib)
    with pytest.raises(OSError):
        dco.kit_vce_rating_v(tmp_path / "missing.lib")


def test_drift_excursions_go_into_the_range():
    assert dco.inward(27.0, 25.0, -40.0, 125.0) == pytest.approx(52.0)
    assert dco.inward(125.0, 25.0, -40.0, 125.0) == pytest.approx(100.0)
    assert dco.inward(-40.0, 25.0, -40.0, 125.0) == pytest.approx(-15.0)
    assert dco.inward(2.5, 0.125, 2.375, 2.625) == pytest.approx(2.625)   # the range's end
    assert dco.inward(2.625, 0.125, 2.375, 2.625) == pytest.approx(2.5)
    assert dco.inward(2.375, 0.125, 2.375, 2.625) == pytest.approx(2.5)


# ---------------------------------------------------------------- start-up run length

@pytest.mark.parametrize("name,p0_ps", [("tt", 457.0), ("slow", 565.0), ("fast", 372.0)])
def test_start_up_run_is_a_count_of_the_corners_band_0_cycles(monkeypatch, name, p0_ps):
    monkeypatch.setenv("SKAQPLL_CORNER", name)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert dco.start_ns() == pytest.approx(dco.START_CYCLES * p0_ps / 1e3, rel=1e-9)
    # a higher band's rough period is shorter, so its run is shorter
    assert dco.start_ns(31) < dco.start_ns(0)


def test_start_up_run_at_slow_outlasts_the_late_bias_start(monkeypatch):
    # at slow and -40 C the swing settles ~7 ns late: 10 ns left 4 settled cycles, 20 ns passed
    monkeypatch.setenv("SKAQPLL_CORNER", "slow")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert dco.start_ns() >= 20.0
    # the slow corner's run is the longest (its cycles are the longest)
    lengths = {}
    for name in ("tt", "fast", "slow"):
        monkeypatch.setenv("SKAQPLL_CORNER", name)
        lengths[name] = dco.start_ns()
    assert lengths["fast"] < lengths["tt"] < lengths["slow"]


# ---------------------------------------------------------------- a point's run and its .ic start

def test_run_complete_needs_the_stop_time(tt):
    stop = dco.stop_ns(5) * 1e-9
    assert dco.run_complete({"time": np.array([0.0, stop])}, (5, 0))
    # one step short is within the tolerance, half the run is not
    assert dco.run_complete({"time": np.array([0.0, stop - dco.step_ps(5) * 1e-12])}, (5, 0))
    assert not dco.run_complete({"time": np.array([0.0, stop / 2])}, (5, 0))
    # the stop time is the point's band's: band 0's run is longer than band 31's
    assert not dco.run_complete({"time": np.array([0.0, dco.stop_ns(31) * 1e-9])}, (0, 0))
    assert not dco.run_complete({"time": np.array([0.0])}, (5, 0))
    assert not dco.run_complete({}, (5, 0))


def test_run_complete_of_a_missing_or_garbled_file(tmp_path, tt):
    assert not dco.run_complete(tmp_path / "none.raw", (0, 0))
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: x\nNo. Variables: two\n")
    assert not dco.run_complete(bad, (0, 0))


def fake_sweep_env(monkeypatch, tmp_path, fail_first, fail_second=()):
    """spice.run writes a settled 4 GHz ring and an end state for each point of a deck,
    except the points in fail_first (first deck) or fail_second (later decks), and raises as
    ngspice's failed operating point does when any is left out; returns the decks run."""
    decks = []
    t = grid(dco.stop_ns(0) * 1e-9)

    def run(deck, folder):
        text = Path(deck).read_text()
        decks.append(text)
        left = fail_first if len(decks) == 1 else fail_second
        for ln in text.splitlines():
            if ln.startswith(("write ", "wrnodev ")):
                name = ln.split()[1]
                b, c = int(name.split("_b")[1][:2]), int(name.split("_c")[1][:4])
                if (b, c) not in left:
                    (Path(folder) / name).write_text("ok")
        if left:
            raise SimError("Error: Transient op failed, timestep too small")

    def read_raw(path):
        if not Path(path).exists():
            raise SimError(f"no waveform file {path}")
        b = int(Path(path).name.split("_b")[1][:2])
        tb = np.append(t[t < dco.stop_ns(b) * 1e-9], dco.stop_ns(b) * 1e-9)
        v = ring_wave(tb)
        return {"time": tb, "v(op)": v / 2, "v(on)": -v / 2,
                "i(vccd)": np.full(tb.size, -4e-3), "i(vddd)": np.zeros(tb.size)}

    monkeypatch.setattr(dco.spice, "run", run)
    monkeypatch.setattr(dco.spice, "read_raw", read_raw)
    monkeypatch.setattr(dco, "IC_STARTS", [])
    monkeypatch.setattr(dco, "DONE", [])
    (tmp_path / dco.NODESET).write_text(".nodeset v(op) = 1.4\n")
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")
    return decks


def sweep(tmp_path, points, tag="pt"):
    return dco.sweep(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", points, tag=tag)


def test_a_failed_point_starts_from_its_nearest_neighbours_end_state(monkeypatch, tmp_path, tt):
    decks = fake_sweep_env(monkeypatch, tmp_path, fail_first={(4, 0)})
    out = sweep(tmp_path, [(2, 0), (4, 0), (5, 1023), (7, 0)])
    assert len(decks) == 2
    assert f".include {dco.NODESET}" in decks[0]
    # the same code, then the nearest band: band 2 (two away), not band 5 (code 1023)
    assert f".include {dco.state_name(2, 0)}" in decks[1]
    # the second deck runs the failed point alone
    assert decks[1].count("alterparam band=") == 1 and "alterparam band=4" in decks[1]
    assert "write dco_pt_b04_c0000.raw" in decks[1]
    assert dco.IC_STARTS == [("pt", 4, 0, "pt", 2, 0)]
    assert set(out) == {(2, 0), (4, 0), (5, 1023), (7, 0)}
    assert all(abs(f - F_RING / 1e6) < 1.0 for f, _ in out.values())


@pytest.mark.parametrize("below,above", [(3, 6), (2, 5)])
def test_neighbour_is_the_nearer_band_in_either_order(below, above):
    done = [("pt", above, 0), ("pt", below, 0)]
    want = below if 4 - below < above - 4 else above
    assert dco.neighbour((4, 0), "pt", done)[1] == want
    assert dco.neighbour((4, 0), "pt", done[::-1])[1] == want


def test_neighbour_is_at_the_same_code_and_prefers_its_own_tag():
    done = [("kd", 28, 414), ("pt", 27, 0), ("pt", 28, 1023), ("near", 29, 0)]
    # band 28 at code 1023 is the nearer band but another code: not a start
    assert dco.neighbour((28, 0), "pt", done) == ("pt", 27, 0)
    assert dco.neighbour((28, 0), "near", done) == ("near", 29, 0)
    # a one-point run (the drift's) starts from the same setting of another run
    assert dco.neighbour((28, 414), "vcc", done) == ("kd", 28, 414)
    with pytest.raises(SimError):
        dco.neighbour((28, 415), "vcc", done)
    with pytest.raises(SimError):
        dco.neighbour((28, 414), "vcc", [])


def test_a_later_sweep_starts_from_an_earlier_ones_point(monkeypatch, tmp_path, tt):
    decks = fake_sweep_env(monkeypatch, tmp_path, fail_first=set())
    sweep(tmp_path, [(28, 414)], tag="kd")
    fail_sweep = fake_sweep_env(monkeypatch, tmp_path, fail_first={(28, 414)})
    monkeypatch.setattr(dco, "DONE", [("kd", 28, 414)])
    sweep(tmp_path, [(28, 414)], tag="vcc")
    assert f".include {dco.state_name(28, 414, 'kd')}" in fail_sweep[1]
    assert len(decks) == 1


def test_a_failed_point_with_no_complete_point_fails(monkeypatch, tmp_path, tt):
    fake_sweep_env(monkeypatch, tmp_path, fail_first={(4, 0)})
    with pytest.raises(SimError):
        sweep(tmp_path, [(4, 0)])


def test_a_point_failing_from_its_neighbour_too_fails(monkeypatch, tmp_path, tt):
    fake_sweep_env(monkeypatch, tmp_path, fail_first={(4, 0)}, fail_second={(4, 0)})
    with pytest.raises(SimError):
        sweep(tmp_path, [(3, 0), (4, 0)])


def test_an_error_with_every_point_complete_is_not_retried(monkeypatch, tmp_path, tt):
    decks = fake_sweep_env(monkeypatch, tmp_path, fail_first=set())

    def run(deck, folder):
        decks.append(Path(deck).read_text())
        for ln in decks[-1].splitlines():
            if ln.startswith("write "):
                (Path(folder) / ln.split()[1]).write_text("ok")
        raise SimError("Error: singular matrix")
    monkeypatch.setattr(dco.spice, "run", run)
    with pytest.raises(SimError, match="singular"):
        sweep(tmp_path, [(3, 0)])
    assert len(decks) == 1


def test_a_stale_waveform_does_not_stand_for_a_failed_point(monkeypatch, tmp_path, tt):
    # a file left by an earlier run is removed before the deck runs, so it cannot pass
    fake_sweep_env(monkeypatch, tmp_path, fail_first={(4, 0)}, fail_second={(4, 0)})
    (tmp_path / dco.raw_name(4, 0)).write_text("old")
    with pytest.raises(SimError):
        sweep(tmp_path, [(3, 0), (4, 0)])
