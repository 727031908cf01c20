"""Tests of the loop bench's own word reading on synthetic waveforms with known answers.

No ngspice and no Icarus: the functions are fed hand-made logic levels on a seeded non-uniform
grid, as read_raw would give them, and the offset run's simulation is replaced by such a
waveform.  Tolerances catch a swapped bit, a sampling edge one cycle off, or a sign; a missing
or garbled input must fail.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
T_EDGE = 30e-12
T_REF0 = 3.37e-9          # first REF edge of the loop deck; CKR follows it by a few CKC cycles
CKR_DELAY = 1.2e-9
T_LOAD = 8.5e-9           # output registers load at CKR + (FCW/2 - 3) counts of 0.5 ns
T_DAC = 0.1e-9            # the logic's dac moves just after CKR


def grid(t_stop, dt_min=5e-12, dt_max=25e-12, seed=17):
    """Seeded non-uniform time grid from 0 to t_stop, steps in [dt_min, dt_max]."""
    rng = np.random.default_rng(seed)
    n = int(t_stop / dt_min) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(dt_min, dt_max, n))))
    t = t[t < t_stop]
    return np.append(t, t_stop)


def levels(t, times, values, vdd=VDD, bit=0):
    """Logic level of bit `bit` of values[0] before times[0], values[j+1] from times[j] on,
    with linear 30 ps edges centred on the change times."""
    bits = [(int(v) >> bit) & 1 for v in values]
    tp, vp = [t[0]], [bits[0] * vdd]
    for x, a, b in zip(times, bits[:-1], bits[1:]):
        tp += [x - T_EDGE / 2, x + T_EDGE / 2]
        vp += [a * vdd, b * vdd]
    tp.append(t[-1])
    vp.append(vp[-1])
    return np.interp(t, tp, vp)


def gray(b):
    """Gray code of a binary word: g = b xor (b >> 1)."""
    return np.asarray(b) ^ (np.asarray(b) >> 1)


def ckr_rises(t_stop):
    """CKR rising edges, one a reference cycle, up to t_stop."""
    return T_REF0 + CKR_DELAY + loop.T_REF_S * np.arange(int(t_stop / loop.T_REF_S) + 1)


def word_waves(t, ckr, r, tq, ovf, dac, vdd=VDD, t_load=T_LOAD):
    """read_raw's dict for the words: value k of r, tq, ovf is what the output registers hold
    at CKR k (loaded t_load after CKR k-1); dac k is what the logic drives from CKR k on."""
    ckr = ckr[ckr < t[-1]]
    n = ckr.size
    load = ckr[:-1] + t_load
    w = {"time": t}
    ck_times = np.ravel(np.column_stack([ckr, ckr + loop.T_REF_S / 2]))   # rise, fall, ...
    w["v(xpll.ckr)"] = levels(t, ck_times, np.r_[0, np.arange(ck_times.size) % 2 == 0], vdd)
    for k in range(6):
        w[f"v(xpll.r{k})"] = levels(t, load, gray(r[:n]), vdd, k)
        w[f"v(xpll.t{k})"] = levels(t, load, gray(tq[:n]), vdd, k)
    w["v(xpll.ovf)"] = levels(t, load, ovf[:n], vdd, 0)
    for k in range(10):
        w[f"v(xpll.c{k})"] = levels(t, ckr + T_DAC, np.r_[512, dac[:n]], vdd, k)
    return w


# ---------------------------------------------------------------- Gray code

def test_gray_to_bin_all_64_codes_against_the_definition():
    # reference: b5 = g5, b_k = b_(k+1) xor g_k, bit by bit
    def ref(g):
        b = [0] * 6
        b[5] = (g >> 5) & 1
        for k in range(4, -1, -1):
            b[k] = b[k + 1] ^ ((g >> k) & 1)
        return sum(bit << k for k, bit in enumerate(b))

    codes = np.arange(64)
    want = np.array([ref(int(g)) for g in codes])
    assert np.array_equal(loop.gray_to_bin(codes), want)
    assert all(int(loop.gray_to_bin(np.array([g]))[0]) == want[g] for g in codes)
    # and it inverts the binary-to-Gray code the counter follows
    assert np.array_equal(loop.gray_to_bin(gray(codes)), codes)
    assert sorted(want) == list(codes)                 # one binary word for each Gray word


def test_gray_to_bin_leaves_its_input_alone():
    g = gray(np.arange(64))
    before = g.copy()
    loop.gray_to_bin(g)
    assert np.array_equal(g, before)


# ---------------------------------------------------------------- bits and words

def test_bits_of_reads_lsb_first_at_the_given_times():
    t = grid(40e-9)
    words = [1, 32, 0b101101, 63, 0]                  # asymmetric: a reversed order reads 32, 1
    change = np.array([5e-9, 10e-9, 15e-9, 20e-9])
    w = {"time": t}
    for k in range(6):
        w[f"v(xpll.r{k})"] = levels(t, change, words, VDD, k)
    at = np.array([2e-9, 7e-9, 12e-9, 17e-9, 30e-9])
    assert list(loop.bits_of(w, "r", 6, at, VDD)) == words
    # just before and just after a change
    assert list(loop.bits_of(w, "r", 6, [9.9e-9, 10.1e-9], VDD)) == [32, 0b101101]


def test_bits_of_threshold_is_half_vdd():
    t = np.linspace(0, 10e-9, 101)
    w = {"time": t, "v(xpll.c0)": np.full(t.size, 0.62), "v(xpll.c1)": np.full(t.size, 0.58)}
    assert loop.bits_of(w, "c", 2, [5e-9], 1.2)[0] == 0b01       # 0.62 > 0.6 > 0.58
    assert loop.bits_of(w, "c", 2, [5e-9], 1.26)[0] == 0b00      # threshold 0.63


def test_bits_of_fails_on_a_missing_bit():
    t = grid(10e-9)
    w = {"time": t, **{f"v(xpll.r{k})": np.zeros(t.size) for k in range(6) if k != 4}}
    with pytest.raises(MeasureError, match="xpll.r4"):
        loop.bits_of(w, "r", 6, [5e-9], VDD)


def test_bits_of_fails_on_a_garbled_bit():
    t = grid(10e-9)
    w = {"time": t, **{f"v(xpll.r{k})": np.zeros(t.size) for k in range(6)}}
    w["v(xpll.r2)"][10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        loop.bits_of(w, "r", 6, [5e-9], VDD)
    w["v(xpll.r2)"] = np.zeros(t.size - 1)
    with pytest.raises(MeasureError):
        loop.bits_of(w, "r", 6, [5e-9], VDD)


def cycle_data(n):
    """Known words for n reference cycles: cnt_r steps FCW/2 and wraps; fine codes 3..11."""
    k = np.arange(n)
    r = (62 + (loop.FCW // 2) * k) % 64
    f = 3 + (7 * k) % 9
    tq = (r + f) % 64
    ovf = (k % 5 == 4).astype(int)
    dac = (np.array([1, 1023, 700, 512, 2, 1000, 300, 513, 0, 999] * (n // 10 + 1))[:n])
    return r, tq, f, ovf, dac


def test_cycle_words_known_answer():
    t_stop = 120e-9
    t = grid(t_stop)
    ckr = ckr_rises(t_stop)
    r, tq, f, ovf, dac = cycle_data(ckr.size)
    w = word_waves(t, ckr, r, tq, ovf, dac)
    t_from = 30e-9
    got_ckr, got_r, got_t, got_ovf, got_dac = loop.cycle_words(w, VDD, t_from)
    sel = ckr[ckr < t_stop] > t_from
    k = np.flatnonzero(sel)
    assert k.size == 9
    assert np.allclose(got_ckr, ckr[k], atol=5e-12)      # 30 ps edges, 5..25 ps steps
    assert list(got_r) == list(r[k])
    assert list(got_t) == list(tq[k])
    assert list(got_ovf) == list(ovf[k])
    assert list(got_dac) == list(dac[k])
    # the fine code f = cnt_t - cnt_r mod 64 wraps where cnt_t has passed 63 and cnt_r has not
    wrapped = got_t < got_r
    assert np.any(wrapped)
    assert list((got_t - got_r) % 64) == list(f[k])


def test_cycle_words_reads_what_the_logic_reads_at_the_edge():
    # registers that move 0.2 ns after CKR (far sooner than the architecture's hold of 7 ns):
    # the words read are still the ones before each edge, as the logic's flops take them, and
    # dac the one the logic drives after it
    t_stop = 120e-9
    t = grid(t_stop, seed=19)
    ckr = ckr_rises(t_stop)
    r, tq, _, ovf, dac = cycle_data(ckr.size)
    w = word_waves(t, ckr, r, tq, ovf, dac, t_load=0.2e-9)
    _, got_r, got_t, got_ovf, got_dac = loop.cycle_words(w, VDD, 30e-9)
    k = np.flatnonzero(ckr > 30e-9)[:got_r.size]
    assert got_r.size == 9
    assert list(got_r) == list(r[k]) and list(got_t) == list(tq[k])
    assert list(got_ovf) == list(ovf[k]) and list(got_dac) == list(dac[k])


def test_cycle_words_fails_without_ckr():
    t_stop = 60e-9
    t = grid(t_stop)
    ckr = ckr_rises(t_stop)
    r, tq, _, ovf, dac = cycle_data(ckr.size)
    w = word_waves(t, ckr, r, tq, ovf, dac)
    w["v(xpll.ckr)"] = np.full(t.size, 0.05)
    with pytest.raises(MeasureError, match="CKR"):
        loop.cycle_words(w, VDD, 10e-9)
    del w["v(xpll.ckr)"]
    with pytest.raises((KeyError, MeasureError)):
        loop.cycle_words(w, VDD, 10e-9)


def test_cycle_words_fails_on_a_missing_word_bit():
    t_stop = 60e-9
    t = grid(t_stop)
    ckr = ckr_rises(t_stop)
    r, tq, _, ovf, dac = cycle_data(ckr.size)
    w = word_waves(t, ckr, r, tq, ovf, dac)
    del w["v(xpll.t5)"]
    with pytest.raises(MeasureError, match="xpll.t5"):
        loop.cycle_words(w, VDD, 10e-9)


# ---------------------------------------------------------------- the offset run's f0

FIT = {"band": 9, "code": 512, "f_hz": 3.99e9, "kd_hz": 0.35e6, "k_band": 0.035}


def offset_run(monkeypatch, r_list, f_list, ovf_list):
    """Replace the offset run's simulation by words with the given cnt_r, fine codes and ovf,
    cycle by cycle from the first CKR after the configuration applies (cnt_t = cnt_r + f mod
    64); returns what run_loop was asked."""
    asked = {}

    def fake_run_loop(run, name, header, netlist, behav, fit, logic, t_stop_s, t_rstn_s,
                      words=False):
        asked.update(name=name, logic=logic, t_stop_s=t_stop_s, words=words)
        t = grid(t_stop_s)
        ckr = ckr_rises(t_stop_s)
        first = int(np.flatnonzero(ckr > loop.T_RSTN_S + loop.CONFIG_CYCLES * loop.T_REF_S)[0])
        n = ckr.size
        r, f, ov = (np.zeros(n, dtype=int) for _ in range(3))
        m = min(len(f_list), n - first)
        r[first:first + m] = r_list[:m]
        f[first:first + m] = f_list[:m]
        ov[first:first + m] = ovf_list[:m]
        tq = (r + f) % 64
        return word_waves(t, ckr, r, tq, ov, np.full(n, 512)), 1.0

    monkeypatch.setattr(loop, "run_loop", fake_run_loop)
    return asked


def test_f0_is_the_least_fine_code_across_the_wrap(monkeypatch):
    # cnt_r steps 20 a cycle; where it is 62 with f = 4, cnt_t has wrapped to 2: (cnt_t -
    # cnt_r) without the modulo would read -60; the cycle with ovf set holds a smaller code
    # that must not count
    r_list = [26, 46, 2, 22, 42, 62, 18, 38, 58, 14, 34]
    f_list = [9, 8, 7, 6, 5, 4, 11, 10, 2, 9, 8]
    ovf_list = [0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert (r_list[5] + f_list[5]) % 64 < r_list[5]
    asked = offset_run(monkeypatch, r_list, f_list, ovf_list)
    f0, codes = loop.tdc_f0(None, None, None, [], FIT, VDD)
    assert f0 == 4
    assert 2 not in list(codes) and min(codes) == 4 and max(codes) == 11
    assert asked["words"] and asked["logic"]["kp"] == 0 and asked["logic"]["ki"] == 0
    assert asked["logic"]["trim"] == loop.TRIM_BEHAV
    # the oscillator 25 MHz above the channel: 35 MHz above the fit at 0.35 MHz a code
    assert asked["logic"]["preset"] == 512 + 100


def test_f0_fails_on_too_few_cycles_without_ovf(monkeypatch):
    offset_run(monkeypatch, [20 * k % 64 for k in range(11)], [9, 8, 7, 6, 5, 4, 11, 10, 9, 8, 7],
               [1, 1, 1, 0, 1, 1, 0, 1, 1, 0, 1])
    with pytest.raises(spice.SimError, match="cycles with a crossing"):
        loop.tdc_f0(None, None, None, [], FIT, VDD)


@pytest.mark.parametrize("f_list", [[6, 7, 6, 7, 8, 6, 7, 8, 6, 7, 6],       # spans 2
                                    [1, 20, 3, 4, 5, 6, 7, 8, 9, 10, 11]])   # spans 19
def test_f0_fails_when_the_codes_do_not_span_a_counter_period(monkeypatch, f_list):
    offset_run(monkeypatch, [(60 + 20 * k) % 64 for k in range(11)], f_list, [0] * len(f_list))
    with pytest.raises(spice.SimError, match="do not span"):
        loop.tdc_f0(None, None, None, [], FIT, VDD)


# ---------------------------------------------------------------- the transistor run's count

def count_case(steps, ckr_delay=0.42e-9, tc=0.5e-9, slip=None):
    """CKC edges every tc from 1 ns, CKR ckr_delay after its making edge, the making edges
    steps[j] edges apart; cnt_r read at CKR j is the count at CKR j - 1's making edge (0 at
    the first). slip = (j, d): the word read at CKR j off by d counts."""
    ckc = 1e-9 + tc * np.arange(400)
    idx = np.r_[3, 3 + np.cumsum(steps)]
    ckr = ckc[idx] + ckr_delay
    r = np.r_[0, idx[:-1]] % 64
    if slip:
        r[slip[0]] = (r[slip[0]] + slip[1]) % 64
    return ckc, ckr, r


def test_count_check_is_zero_for_a_count_that_follows_the_edges():
    steps = [20, 20, 18, 22, 20, 21, 20]       # any count the edges give, the reset band's too
    ckc, ckr, r = count_case(steps)
    err, st, counted = loop.count_check(ckc, ckr, r, 0.42e-9)
    assert list(err) == [0] * (len(steps) - 1)
    assert list(counted) == steps[:-1] and list(st) == steps[:-1]


def test_count_check_sees_a_count_off_by_one_and_its_sign():
    ckc, ckr, r = count_case([20] * 8, slip=(4, 1))
    err, _, _ = loop.count_check(ckc, ckr, r, 0.42e-9)
    assert list(err) == [0, 0, 1, -1, 0, 0, 0]    # the word read at CKR 4 one count late
    ckc, ckr, r = count_case([20] * 8, slip=(4, -30))
    assert np.abs(loop.count_check(ckc, ckr, r, 0.42e-9)[0]).max() == 30


def test_count_check_takes_the_making_edge_with_the_fitted_delay():
    # a CKR delay near a whole period (slow): the edge just before CKR is not the making one
    ckc, ckr, r = count_case([20, 21, 20, 19, 20], ckr_delay=0.48e-9)
    assert list(loop.making_edges(ckc, ckr, 0.48e-9)) == [3, 23, 44, 64, 83, 103]
    assert not np.any(loop.count_check(ckc, ckr, r, 0.48e-9)[0])


def test_count_check_fails_on_too_few_or_unmatched_words():
    ckc, ckr, r = count_case([20, 20, 20])
    with pytest.raises(MeasureError):
        loop.count_check(ckc, ckr[:2], r[:2], 0.42e-9)
    with pytest.raises(MeasureError):
        loop.count_check(ckc, ckr, r[:-1], 0.42e-9)
    with pytest.raises(MeasureError, match="outside"):
        loop.count_check(ckc, ckr + 1e-6, r, 0.42e-9)


# ---------------------------------------------------------------- the window of locked cycles

def test_lock_window_is_the_last_contiguous_cycles_in_lock():
    nan = np.nan
    e = [nan, nan, -2.5, 3.5, 1.5, 0.5, -0.5, 2.5, 0.5, -1.0, 0.5, 1.5, 0.5, nan]
    # cycles 4..6 in lock, 7 and 8 not (2.5 at edge 7), 8..11 in lock, 12 has no error at 13
    assert loop.lock_window(e) == (8, 4)
    assert loop.lock_window(e[:8]) == (4, 2)


def test_lock_window_bound_is_inclusive_and_none_gives_zero():
    assert loop.lock_window([2.0, -2.0, 2.0]) == (0, 2)
    assert loop.lock_window([2.5, 0.5, 2.5, 0.5]) == (0, 0)
    assert loop.lock_window([np.nan, np.nan]) == (0, 0)


# ---------------------------------------------------------------- the correction of a phase error

@pytest.mark.parametrize("sign", [1, -1])
def test_phase_correction_of_the_right_sign_both_ways(sign):
    nan = np.nan
    e = [nan, nan, nan, sign * 2.5, sign * 1.5, sign * 0.5, -sign * 0.5, sign * 0.5, 0.5]
    used = [0, 0, 0, 1, 1, 1, 1, 1, 1]
    dac = [512, 600, 600, 600 + sign * 11, 600 + sign * 8, 600 + sign * 5, 600, 601, 601]
    out = loop.phase_correction(e, used, dac)
    assert out["tr_correction_ok"] == 1
    assert out["tr_e_first_lsb"] == sign * 2.5 and out["tr_code_step_first"] == sign * 11
    assert out["tr_e_end_lsb"] == pytest.approx(0.5)


def test_phase_correction_of_the_wrong_sign_or_no_fall_fails():
    nan = np.nan
    e = [nan, nan, 2.5, 1.5, 0.5, 0.5, 0.5]
    used = [0, 0, 1, 1, 1, 1, 1]
    assert loop.phase_correction(e, used, [512, 600, 589, 590, 592, 595, 597])[
        "tr_correction_ok"] == 0                              # the code falls for a lag
    e_grow = [nan, nan, 2.5, 3.0, 3.5, 3.0, 2.5]
    assert loop.phase_correction(e_grow, used, [512, 600, 611, 620, 630, 640, 650])[
        "tr_correction_ok"] == 0                              # |e| does not fall


def test_phase_correction_zero_without_a_used_sample_or_error():
    assert loop.phase_correction([np.nan] * 4, [0] * 4, [512, 600, 600, 600])[
        "tr_correction_ok"] == 0
    e = [np.nan, 0.0, 0.5, 0.5, 0.5]
    assert loop.phase_correction(e, [0, 1, 1, 1, 1], [512, 600, 600, 604, 604])[
        "tr_correction_ok"] == 0                              # e0 = 0: no sign to show
    with pytest.raises(MeasureError):
        loop.phase_correction([0.5, 0.5], [1, 1], [600])


def test_replay_outputs_give_the_error_once_primed():
    # DCO on the channel, residue such that the fine code reads f0 + 2: theta's low bits 6,
    # the seed 4: e = 4 - 6 + 1/2 = -1.5 LSB at every edge after the priming one
    cfg = loop.logic_config(dict(band=9, preset=600, f0=4, trim=8))
    n = 8
    r = (np.arange(n) * (loop.FCW // 2)) % 64
    tq = (r + 6) % 64
    e, used, band, dac = loop.replay_outputs(cfg, r, tq, np.zeros(n, dtype=int))
    assert np.all(np.isnan(e[:3])) and used[:3].sum() == 0
    assert list(e[3:]) == [-1.5] * (n - 3) and used[3:].sum() == n - 3
    assert band[2] == 9 and dac[2] == 600


def test_cycle_freq_err_known_answer():
    # I at 2.0025 GHz in the first cycle and 1.9990 GHz in the second: DCO errors +5, -2 MHz
    f1, f2 = 2.0025e9, 1.9990e9
    e1 = 1e-9 + np.arange(0, 10e-9, 1 / f1)
    e2 = e1[-1] + 1 / f2 + np.arange(0, 10e-9, 1 / f2)
    edges = np.concatenate([e1, e2])
    bounds = np.array([1e-9, e1[-1], e2[-1]])
    err = loop.cycle_freq_err_hz(edges, bounds)
    assert err == pytest.approx([5e6, -2e6], abs=1e3)


def test_cycle_freq_err_fails_without_edges_in_a_cycle():
    edges = 1e-9 + np.arange(0, 8e-9, 0.5e-9)            # none from 9 ns on
    with pytest.raises(MeasureError):
        loop.cycle_freq_err_hz(edges, np.array([1e-9, 10e-9, 20e-9]))


# ---------------------------------------------------------------- the start-up run's node map

TOP = """* top
.subckt skaqpll ref rstn fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ip in qp qn vcc vdd vss
Xbias vdd ib_dac ib_div ib_ta vcc vdd vss bias
Xdac c0 c1 ib_dac itail vcc vdd vss dac
Xdco op on b0 itail vcc vdd vss dco
Xwop op vss cparasitic c=5f
Xwon on vss cparasitic c=5f
Xdiv op on ip in qp qn ib_div vcc vss div
Xc2c_i ip in ckc vcc vdd vss c2c
Xc2c_q qp qn ckq vcc vdd vss c2c
Xwckq ckq vss cparasitic c=10f
Xcnt ckc ref cmp vdd vss
+ ckr r0 counter
Xbuf_b0 b0 a_b0 vdd vss sg13g2_buf_1
Xbuf_c0 c0 a_c0 vdd vss sg13g2_buf_1
Xdcc vcc vss cap_cmim w=100u l=100u m=20
.ends
"""


def test_chain_instances_takes_the_analog_chain_of_the_top():
    keep, nets = loop.chain_instances(TOP)
    names = [ln.split()[0].lower() for ln in keep]
    assert "xcnt" not in names and "xta" not in names
    assert set(loop.CHAIN) <= set(names)
    assert {"xbuf_b0", "xbuf_c0", "xdcc"} <= set(names)
    assert {"ckc", "itail", "a_b0", "ib_ta"} <= nets and "ckr" not in nets and "c=5f" not in nets


def test_chain_instances_fails_when_a_block_is_missing():
    with pytest.raises(spice.SimError, match="xdiv"):
        loop.chain_instances(TOP.replace("Xdiv op on", "Xdivider op on"))


def test_chain_ic_keeps_the_top_s_nodes_and_thermal_nodes(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "skaqpll.sp").write_text(TOP)
    _, nets = loop.chain_instances(TOP)
    lines = [".ic v(vcc_pin) = 2.49", ".ic v(ip) = 2.3", ".ic v(vcc_src) = 2.5",
             ".ic v(vcc_l) = 2.50003",
             ".ic v(xpll.a_b0) = 1.2", ".ic v(xpll.ckc) = 0.6", ".ic v(xpll.xckc_load.1) = 0.6",
             ".ic v(xpll.xmta_d.d) = 0.4"]
    lines += [f".ic v(xpll.xdco.x1.n{k}) = 1.{k}" for k in range(250)]
    lines += [".ic v(xpll.xdco.x1.xqp.t) = 5.67"]
    f = tmp_path / "nodes.tmp"
    f.write_text("\n".join(lines) + "\n")
    out = loop.chain_ic(f, nets)
    assert ".ic v(xpll.xdco.x1.xqp.t) = 5.67" in out
    assert ".ic v(vcc_pin) = 2.49" in out and ".ic v(ip) = 2.3" in out
    assert ".ic v(xpll.ckc) = 0.6" in out
    for gone in ("vcc_src", "vcc_l", "xpll.a_b0", "xckc_load", "xmta_d"):
        assert not any(gone in ln for ln in out)
    # too few nodes, or none thermal: the start-up run wrote too little
    f.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(spice.SimError, match="thermal"):
        loop.chain_ic(f, nets)
    f.write_text("")
    with pytest.raises(spice.SimError):
        loop.chain_ic(f, nets)


def test_chain_nodeset_maps_the_dco_bench_names_into_the_top(tmp_path):
    _, nets = loop.chain_instances(TOP)
    lines = [".nodeset v(vccd) = 2.5", ".nodeset v(c0s) = 0", ".nodeset v(c0) = 1e-8",
             ".nodeset v(ckc) = 1.2", ".nodeset v(itail) = 0.7", ".nodeset v(ip) = 2.4",
             ".nodeset v(xc2ci.a) = 0.61", ".nodeset v(xc2cq.a) = 0.62", ".nodeset v(ckcb) = 0"]
    lines += [f".nodeset v(xdco.x1.n{k}) = 1.{k}" for k in range(100)]
    f = tmp_path / "dco_nodes.ic"
    f.write_text("\n".join(lines) + "\n")
    out = loop.chain_nodeset(f, nets)
    assert ".nodeset v(xpll.xc2c_i.a) = 0.61" in out and ".nodeset v(xpll.xc2c_q.a) = 0.62" in out
    assert ".nodeset v(xpll.ckc) = 1.2" in out and ".nodeset v(xpll.itail) = 0.7" in out
    assert ".nodeset v(ip) = 2.4" in out and ".nodeset v(xpll.xdco.x1.n7) = 1.7" in out
    # the dco bench's own supplies, bit drivers and load inverter are not the top's
    assert not any(k in ln for ln in out for k in ("vccd", "c0s", "(c0)", "xpll.c0)", "ckcb"))
    f.write_text("\n".join(lines[:9]) + "\n")
    with pytest.raises(spice.SimError, match="node voltages"):
        loop.chain_nodeset(f, nets)


# ---------------------------------------------------------------- the model's agreement

def test_ckc_phase_is_the_edge_count_between_edges():
    e = np.array([1.0e-9, 1.5e-9, 2.0e-9, 2.6e-9])
    assert loop.ckc_phase_cycles(e, [1.0e-9, 1.25e-9, 2.3e-9, 2.6e-9]) == \
        pytest.approx([0.0, 0.5, 2.5, 3.0])
    with pytest.raises(MeasureError):
        loop.ckc_phase_cycles(e, [0.9e-9])                  # before the first edge
    with pytest.raises(MeasureError):
        loop.ckc_phase_cycles(e, [2.7e-9])                  # after the last
    with pytest.raises(MeasureError):
        loop.ckc_phase_cycles(e[::-1], [1.2e-9])            # garbled order


def test_the_replay_s_gray_words_invert_gray_to_bin():
    for b in range(64):
        assert loop.gray_to_bin(np.array([loop.gray(b)]))[0] == b
    assert loop.gray(2) == 3 and loop.gray(3) == 2


def test_responses_take_each_run_s_own_settled_value():
    run = np.r_[10.0, 6.0, 3.0, 1.0, np.zeros(8)] + 5.0       # settles at 5
    model = np.r_[11.0, 6.0, 2.0, 1.0, np.zeros(8)] - 2.0     # settles at -2
    d_model, d_run = loop.responses_lsb(model, run)
    assert d_run[:4] == pytest.approx([10, 6, 3, 1])
    assert d_model[:4] == pytest.approx([11, 6, 2, 1])
    with pytest.raises(MeasureError):
        loop.responses_lsb(model[:-1], run)
    with pytest.raises(MeasureError):
        loop.responses_lsb(model[:8], run[:8])              # no cycle before the settled ones


def test_logic_config_is_the_forcing_mode_of_build_logic():
    cfg = loop.logic_config(dict(band=9, preset=1100, f0=4, trim=8))
    assert cfg["dac_cfg"] == 1023 and cfg["band_cfg"] == 9 and cfg["trim_cfg"] == 8
    assert cfg["f0_cfg"] == 4 and cfg["fcw"] == loop.FCW
    assert (cfg["kp"], cfg["ki"]) == (loop.KP, loop.KI)
    assert all(cfg[k] == 1 for k in ("force_band", "skip_search", "force_trim", "force_dac"))


def test_replay_drives_the_preset_after_reset_release():
    # words of a DCO exactly on the channel: count FCW/2 a cycle, fine code f0 + 4
    cfg = loop.logic_config(dict(band=9, preset=600, f0=4, trim=8))
    n = 12
    r = (np.arange(n) * (loop.FCW // 2)) % 64
    tq = (r + 8) % 64
    _, band, dac = loop.replay_logic(cfg, r, tq, np.zeros(n, dtype=int))
    assert band[0] == 16 and 9 in band[:4]
    assert dac[0] == 512                       # the reset code until the release flops count
    assert 600 in dac[:4]                      # then the preset


def fake_tdc(seam=-0.1, beta=-0.6, gain=8.0, t0=1.2e-9, ckr=0.42e-9, tc=0.5e-9):
    """A TDC fit as measure_tdc returns it: crossings on a line of `gain` from the seam."""
    from model.tdc import MeasuredTdc
    rs = np.array([-0.09, -0.045, 0.0, 0.045, 0.09, 0.25, 0.5, 0.75]) + (seam + 0.1)
    t = gain * (rs - seam) * tc + t0
    rows = np.column_stack([rs, np.floor(t / tc - beta), np.zeros(rs.size), t,
                            np.full(rs.size, ckr)])
    t16 = gain * 40 / 32 * (rs - seam) * tc + t0          # trim 16: I_A 40 units against 32
    rows16 = np.column_stack([rs, np.floor(t16 / tc - beta), np.zeros(rs.size), t16,
                              np.full(rs.size, ckr)])
    return MeasuredTdc(dict(f_mhz=1e-6 / tc, trim=8, rows=rows, rows16=rows16, beta=beta,
                            seam=seam, seam_gap=0.01, f0=int(rows[:, 1].min()),
                            ckr_delay_s=ckr))


def model_made_run(law, logic, mtdc, cycles, dac_gain=1.0, step_at=10):
    """A settling run made by the model itself, as read_raw would give its waveforms: REF
    from 23.37 ns (the first edge after the loop deck's reset release), SETTLE_STEP_LSB later
    from its step_at-th edge on, CKC from the exact DCO phase, CKR, the output registers'
    words and the logic's DAC code. dac_gain scales the DCO's frequency change with the code
    (a run whose oscillator the law does not describe). Returns (waves, the step's edge)."""
    from model.loop import run_loop
    from model.plant import Plant

    class Scaled:
        """The law, its code slope scaled by dac_gain about the preset."""
        def __init__(self, base, preset, band):
            self.freq_hz = dict(base.freq_hz)
            f = base.freq_hz[band]
            self.freq_hz[band] = f[preset] + dac_gain * (f - f[preset])
            self.order, self.coef = base.order, base.coef

    plant = Plant(Scaled(law, logic["preset"], logic["band"]), loop.FCW, 1.0, 0.0,
                  latency_s=loop.LATENCY_S, trim=logic["trim"], tdc=mtdc)
    t_ref = loop.T_REF0_S + loop.T_REF_S * np.arange(2, cycles + 2)
    t_ref[step_at:] += loop.SETTLE_STEP_LSB / (4 * loop.FCW * loop.F_REF_HZ)
    before = plant.sample(t_ref[0] - loop.T_REF_S)
    ctl = loop.Controller(loop.logic_config(logic))
    tr = run_loop(ctl, plant, cycles, ref_edges_s=t_ref, first_words=before)
    t_stop = t_ref[-1] + 0.5e-9
    t = grid(t_stop, 4e-12, 12e-12)
    phc_bp = tr.phase_bp_cycles / 2
    ckc = np.interp(np.arange(np.ceil(phc_bp[0]), np.floor(phc_bp[-1]) + 1), phc_bp, tr.t_bp_s)
    ckc_t = np.ravel(np.column_stack([ckc, ckc + 0.125e-9]))
    w = word_waves(t, tr.t_ckr_s, np.r_[before.count, tr.count][:-1] % 64,
                   np.r_[before.count + before.fine_code, tr.count + tr.fine_code][:-1] % 64,
                   np.r_[before.ovf, tr.ovf][:-1], tr.out["dac"])
    # the CKR of word_waves is one a reference period from the first: take the model's own
    ck_times = np.ravel(np.column_stack([tr.t_ckr_s, tr.t_ckr_s + loop.T_REF_S / 2]))
    w["v(xpll.ckr)"] = levels(t, ck_times, np.r_[0, np.arange(ck_times.size) % 2 == 0])
    w["v(xpll.ckc)"] = levels(t, ckc_t, np.r_[0, np.arange(ckc_t.size) % 2 == 0])
    ref_t = np.ravel(np.column_stack([t_ref, t_ref + loop.T_REF_S / 2]))
    w["v(ref)"] = levels(t, ref_t, np.r_[0, np.arange(ref_t.size) % 2 == 0])
    return w, float(t_ref[step_at])


def model_case():
    from model.dco import dco_law_fit
    kd, c = 0.5e6, 500
    bands = [9, 9, 9, 16, 16]
    codes = [c - 64, c, c + 64, 448, 576]
    f = [4.0e9 - 64 * kd, 4.0e9, 4.0e9 + 64 * kd, 4.6e9 - 64 * kd, 4.6e9 + 64 * kd]
    law = dco_law_fit(bands, codes, f)
    logic = dict(band=9, preset=c + 40, f0=4, trim=8)     # 20 MHz above the channel
    return law, logic


def test_model_agrees_with_a_run_it_made_itself():
    law, logic = model_case()
    mtdc = fake_tdc()
    w, t_step = model_made_run(law, logic, mtdc, 40)
    out = loop.model_agreement(w, VDD, law, logic, mtdc, loop.LATENCY_S, t_step)
    assert out["model_logic_dac_mismatch"] == 0
    assert out["model_step_lsb"] > loop.SETTLE_STEP_LSB - 1
    assert out["step_err_pct"] < 3


def test_preset_ckr_is_the_first_ckr_at_band_and_preset():
    law, logic = model_case()
    mtdc = fake_tdc()
    w, _ = model_made_run(law, logic, mtdc, 40)
    ckr, r, tq, ovf, dac = loop.cycle_words(w, VDD, loop.T_RSTN_S)
    t = loop.preset_ckr_s(w, VDD, logic)
    j = int(np.flatnonzero(ckr == t)[0])
    assert dac[j] == logic["preset"] and np.all(dac[:j] != logic["preset"])
    with pytest.raises(MeasureError, match="never drives"):
        loop.preset_ckr_s(w, VDD, dict(logic, preset=logic["preset"] + 300))


def test_model_agreement_refuses_a_start_after_the_step():
    law, logic = model_case()
    mtdc = fake_tdc()
    w, _ = model_made_run(law, logic, mtdc, 40)
    with pytest.raises(MeasureError, match="step"):
        loop.model_agreement(w, VDD, law, logic, mtdc, loop.LATENCY_S, 0.0)


def test_model_agreement_sees_an_oscillator_of_another_gain():
    law, logic = model_case()
    mtdc = fake_tdc()
    w, t_step = model_made_run(law, logic, mtdc, 40, dac_gain=2.0)
    out = loop.model_agreement(w, VDD, law, logic, mtdc, loop.LATENCY_S, t_step)
    assert out["model_logic_dac_mismatch"] == 0        # the logic is the same either way
    assert out["step_err_pct"] > 20


def test_settle_dco_law_is_the_behavioural_oscillator_s_line():
    from model.dco import dco_frequency_hz
    fit = dict(band=9, code=480, f_hz=4.01e9, kd_hz=0.4e6, k_band=0.035)
    law = loop.settle_dco_law(fit)
    for c in (300, 480, 700):
        assert dco_frequency_hz(law, 9, c) == pytest.approx(4.01e9 + 0.4e6 * (c - 480))


def test_fcw_pins_carry_the_channel_bit_0_first(monkeypatch):
    monkeypatch.setattr(loop, "FCW", 33)                       # 33 = 100001
    levels = [ln.split()[3] for ln in loop.fcw_pins(1.2).splitlines() if ln.startswith("Vfcw")]
    assert levels == ["1.2", "0", "0", "0", "0", "1.2"]
    monkeypatch.setattr(loop, "FCW", 38)                       # 38 = 100110
    levels = [ln.split()[3] for ln in loop.fcw_pins(1.2).splitlines() if ln.startswith("Vfcw")]
    assert levels == ["0", "1.2", "1.2", "0", "0", "1.2"]


def test_loop_deck_runs_the_top_as_shipped_with_the_channel_on_its_fcw_pins(tmp_path,
                                                                             monkeypatch):
    monkeypatch.setenv("SKAQPLL_CORNER", "tt")
    monkeypatch.setattr(loop, "FCW", 32)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    fit = dict(f_hz=3.2e9, code=500, kd_hz=0.4e6, band=3, k_band=0.03)
    text = loop.loop_deck("H", tmp_path / "cells.spice", [], tmp_path, fit, 100e-9, 1.2, 2.5,
                          5e-9, "v(ref)")
    assert f".include {loop.ROOT / 'blocks' / 'skaqpll.sp'}" in text
    assert "Xpll ref rstn fcw0 fcw1 fcw2 fcw3 fcw4 fcw5 ip in" in text
    assert "Vfcw5 fcw5_src 0 1.2" in text and "Vfcw0 fcw0_src 0 0" in text
    assert not list(tmp_path.glob("skaqpll*.sp"))


def test_the_top_s_counter_and_logic_read_its_fcw_pins():
    top = (loop.ROOT / "blocks" / "skaqpll.sp").read_text()
    head = [ln for ln in top.splitlines() if ln.startswith(".subckt skaqpll ")][0]
    assert head.split()[2:10] == ["ref", "rstn", "fcw0", "fcw1", "fcw2", "fcw3", "fcw4", "fcw5"]
    cnt = [ln for ln in top.splitlines() if ln.startswith("Xcnt ")][0]
    assert cnt.split()[4:10] == [f"fcw{k}" for k in range(6)]
    bridged = top[top.index("Alog_in"):top.index("Alogic")].replace("[", " ").replace("]", " ")
    assert all(f"fcw{k}" in bridged.split() for k in range(6))


# ---------------------------------------------------------------- the first REF edge

def test_tdc_words_at_a_steady_clock_are_the_fit_s_code():
    mtdc = fake_tdc()
    ph = loop.CkcPhase(0.3, 2e9, 2e9)
    for t in (2.0e-9, 2.13e-9, 2.27e-9, 2.41e-9):
        n, f, ovf, r, t_ckr = loop.tdc_words(ph, t, mtdc, 8)
        assert (n, r) == pytest.approx(mtdc.count_residue(ph.at(t), 0.5e-9))
        assert (f, ovf) == mtdc.code(r, 0.5e-9, 8, loop.FCW // 2 - 4)
        assert t_ckr == pytest.approx(ph.time_of(n) + 0.42e-9)


def test_ckc_phase_switches_frequency_and_inverts():
    ph = loop.CkcPhase(0.25, 1.8e9, 2e9, 10e-9)
    assert ph.at(10e-9) == pytest.approx(0.25 + 18)
    assert ph.at(11e-9) == pytest.approx(0.25 + 18 + 2)
    for phi in (3.0, 18.25, 19.0, 30.5):
        assert ph.at(ph.time_of(phi)) == pytest.approx(phi)


def test_first_error_on_the_channel_is_the_seed_less_theta_s_low_bits():
    # a DCO on the channel from t = 0: the logic primes on a sample whose fine code reads
    # f0 + df and sees e = 4 - ((-df) mod 8) + 1/2 LSB at the next edge
    mtdc = fake_tdc()
    cfg = loop.logic_config(dict(band=20, preset=500, f0=3, trim=8))
    for t0 in np.arange(2.0e-9, 2.5e-9, 0.037e-9):
        e, primed = loop.predict_first_error(t0, 0.3, 2e9, 2e9, mtdc, cfg)
        ph = loop.CkcPhase(0.3, 2e9, 2e9)
        _, f, _, _, _ = loop.tdc_words(ph, t0 + primed * loop.T_REF_S + loop.REF_MID_S, mtdc, 8)
        df = f - cfg["f0_cfg"]
        assert primed >= 1
        assert e == 4 - ((-df) % 8) + 0.5


def test_choose_t_ref0_takes_the_middle_of_the_widest_run():
    def predict(t):                       # e falls 1 LSB each 62.5 ps, 8 LSB a Tc
        return 4.5 - ((t - 2e-9) / 62.5e-12) % 8, 1
    t, e, width = loop.choose_t_ref0(predict, 2.0e-9, 2.5e-9, 1e-12)
    assert 2.0 <= abs(e) <= 3.0
    # |e| in 2..3 on e in [2, 3] (t 2.094..2.156 ns) and [-3, -2] (2.406..2.469): equal runs,
    # the first is kept; its middle
    assert t == pytest.approx(2.125e-9, abs=2e-12)
    assert width == pytest.approx(62e-12, abs=3e-12)


def test_choose_t_ref0_fails_when_no_instant_gives_the_error():
    with pytest.raises(spice.SimError, match="first REF edge"):
        loop.choose_t_ref0(lambda t: (0.5, 1), 2e-9, 2.1e-9, 10e-12)
    with pytest.raises(spice.SimError):
        loop.choose_t_ref0(lambda t: (np.nan, -1), 2e-9, 2.1e-9, 10e-12)


# ---------------------------------------------------------------- the model's start and latency

def test_seam_start_is_the_first_residue_clear_of_the_seam_on_both_sides():
    seam = -0.1
    # 0.1 above, 0.95 (0.05 below the next seam at 0.9), 0.2 above: 0.25 is the first clear
    assert loop.seam_start([-0.0, 0.86, 0.1, 0.15, 0.6], seam) == 3
    assert loop.seam_start([0.65, 0.1], seam) == 0        # 0.25 under the seam at 0.9
    with pytest.raises(MeasureError, match="seam"):
        loop.seam_start([-0.05, 0.85, 0.0], seam)


def test_loop_latency_is_the_median_delay_to_the_first_bit_change():
    ckr = 1e-9 + 10e-9 * np.arange(6)
    changes = np.r_[ckr[[0, 1, 3, 4]] + [0.31e-9, 0.29e-9, 0.30e-9, 0.33e-9],
                    ckr[[0, 3]] + 0.5e-9,                  # later bits of the same edges
                    ckr[5] + 7e-9]                         # outside the window: not this edge's
    assert loop.loop_latency_s(ckr, changes) == pytest.approx(0.305e-9)
    with pytest.raises(MeasureError):
        loop.loop_latency_s(ckr, [])


# ---------------------------------------------------------------- the fitted behavioural counter

def gen():
    sys.path.insert(0, str(ROOT / "behav"))
    import counter_gen
    return counter_gen


def test_counter_gen_default_is_the_committed_counter():
    assert gen().counter_text() == (ROOT / "behav" / "counter.sp").read_text()


def test_counter_gen_sets_bridges_take_and_ckr_delay():
    g = gen()
    text = g.counter_text(1.08, 471e-12, 50e-12)
    assert "in_low=0.5400 in_high=0.5400" in text
    assert ".model gtake d_buffer(rise_delay=5.0000e-11" in text
    # the port: 50 ps later clock, 60 ps register, 5 ps half the output edge: 356 ps more
    assert ".model gout d_buffer(rise_delay=3.5600e-10" in text
    assert "Akr k kr gtake" in text and "Arq re req gnull" in text
    late = g.counter_text(1.2, 400e-12, -20e-12)
    assert "Akr k kr gnull" in late and "Arq re req grlag" in late
    assert ".model grlag d_buffer(rise_delay=2.0000e-11" in late
    # the CMP retimer: its first register on CKC's falling edge
    assert "Akf k kf ginv" in text and "Ac1q ce kf NULL NULL c1 NULL dff" in text


def test_counter_gen_refuses_a_delay_it_cannot_give():
    g = gen()
    with pytest.raises(ValueError):
        g.counter_text(1.2, 100e-12, 50e-12)             # under 50 + 60 + 5 ps
    with pytest.raises(ValueError):
        g.counter_text(1.2, 400e-12, 300e-12)            # REF taken near the next edge


def test_pilot_phase_recovers_the_three_parts():
    # CKC at 1.72 GHz from phase 0.37 at t = 0, switching to 2.003 GHz 0.3 ns after CKR 1
    ckr1, lat = 12.9e-9, 0.3e-9
    ph = loop.CkcPhase(0.37, 1.72e9, 2.003e9, ckr1 + lat)
    edges = np.array([ph.time_of(n) for n in range(1, 60)])
    phi0, f_a, f_b, latency, after = loop.pilot_phase(edges, ckr1, 26e-9)
    assert f_a == pytest.approx(1.72e9, rel=1e-9) and f_b == pytest.approx(2.003e9, rel=1e-9)
    assert latency == pytest.approx(lat, abs=1e-13)
    # its edges counted from 0 at the first: the phase at t = 0 is 0.37 - 1, a whole cycle off
    assert (phi0 - 0.37) % 1 == pytest.approx(0, abs=1e-9) or \
        (phi0 - 0.37) % 1 == pytest.approx(1, abs=1e-9)
    tau, dphi = after
    assert dphi == pytest.approx(2.003e9 * tau, abs=1e-9)
    with pytest.raises(MeasureError, match="after the switch"):
        loop.pilot_phase(edges[edges < 15e-9], ckr1, 15e-9)
    with pytest.raises(MeasureError, match="last"):
        loop.pilot_phase(edges[edges < 18e-9], ckr1, 18e-9)


# CKC's rising edges (ps) of the loop bench's pilot at fast, outside signoff: the reset band
# above the channel, an early edge at the switch (13.797 ns), then the preset's 0.50..0.51 ns
FAST_PILOT_CKC_PS = [
    423, 880, 1336, 1806, 2284, 2765, 3246, 3724, 4199, 4670, 5138, 5604, 6068, 6530, 6992,
    7452, 7911, 8370, 8828, 9286, 9743, 10201, 10658, 11114, 11571, 12028, 12484, 12940, 13396,
    13797, 14297, 14796, 15289, 15793, 16304, 16816, 17328, 17839, 18349, 18857, 19363, 19869,
    20373, 20876, 21379, 21882, 22383, 22885, 23386, 23887, 24387, 24888, 25388, 25889, 26389,
    26889]


def test_pilot_phase_takes_the_switch_line_of_the_fast_pilot():
    # a 2 ns line held three of these edges; the bench's window holds four
    edges = np.array(FAST_PILOT_CKC_PS) * 1e-12
    ckr1, t_end = 13.19178e-9, 26.9e-9
    with pytest.raises(MeasureError, match="3 CKC edges after the switch"):
        loop.pilot_phase(edges, ckr1, t_end, switch_s=2e-9)
    phi0, f_a, f_b, latency, after = loop.pilot_phase(edges, ckr1, t_end)
    assert f_a == pytest.approx(2.187e9, rel=1e-3) and f_b == pytest.approx(1.998e9, rel=1e-3)
    # the switch no later than the last edge on the reset line (13.396 ns), and the phase
    # built from the parts gives back the pilot's edges after it
    assert 0 < latency <= 13.396e-9 - ckr1 + 1e-15
    ph = loop.CkcPhase(phi0, f_a, f_b, ckr1 + latency, after)
    for n in range(29, 50):
        assert ph.at(edges[n]) == pytest.approx(n, abs=1e-6)


def settling_ring(t_sw_s, phi0=0.37, f_a=1.38e9, f_b=2.0e9, over_hz=30e6, tau_s=3e-9):
    """A CKC phase that switches at t_sw_s to f_b plus an overshoot over_hz decaying with tau_s
    (the ring after the band's step), as increments after the switch for CkcPhase."""
    x = np.linspace(0, 60e-9, 6001)
    return loop.CkcPhase(phi0, f_a, f_b, t_sw_s,
                         (x, f_b * x + over_hz * tau_s * (1 - np.exp(-x / tau_s))))


def test_pilot_phase_follows_the_ring_settling_after_the_switch():
    # the pilot's phase, moved with the switch, predicts a later run's phase where a line
    # through the pilot's first ns at the preset (the preset's old line) misses by 0.07 cycle
    ckr1_p, lat = 12.9e-9, 0.5e-9
    pilot = settling_ring(ckr1_p + lat)
    t_end = 12.3e-9 + loop.PILOT_AFTER_S
    edges = np.array([pilot.time_of(n) for n in range(1, 60)])
    edges = edges[edges <= t_end]
    phi0, f_a, f_b, latency, after = loop.pilot_phase(edges, ckr1_p, t_end)
    assert f_b == pytest.approx(2.0e9, abs=1.5e6)          # the preset, 1 MHz from settled
    ckr1 = ckr1_p + 0.62e-9                                 # a run whose CKR 1 comes later
    run = settling_ring(ckr1 + lat)
    model = loop.CkcPhase(phi0, f_a, f_b, ckr1 + latency, after)
    k0 = round(model.at(5e-9) - run.at(5e-9))               # the pilot's edge count
    for t in (23e-9, 33e-9):                                # the run's REF 2 and REF 3
        assert model.at(t) - k0 == pytest.approx(run.at(t), abs=0.01)
        assert model.time_of(model.at(t)) == pytest.approx(t, abs=1e-15)
    first = (edges > 15e-9) & (edges < 20.3e-9)              # the old pilot's preset span
    line = loop.CkcPhase(phi0, f_a, np.polyfit(edges[first], np.flatnonzero(first), 1)[0],
                         ckr1 + latency)
    miss = (line.at(33e-9) - line.at(23e-9)) - (run.at(33e-9) - run.at(23e-9))
    assert miss > 0.05                                      # 0.07 cycle, 0.6 LSB


def test_ckc_phase_refuses_increments_that_do_not_rise():
    with pytest.raises(MeasureError):
        loop.CkcPhase(0, 1e9, 2e9, 1e-9, ([0, 1e-9, 1e-9], [0, 2, 4]))
    with pytest.raises(MeasureError):
        loop.CkcPhase(0, 1e9, 2e9, 1e-9, ([1e-10, 1e-9], [0, 2]))


# ---------------------------------------------------------------- the settling run's first REF edge

STEADY_FIT = dict(f_hz=4.0e9, code=512, kd_hz=0.4e6, band=16, k_band=0.035)


def test_behav_dco_is_the_behavioural_oscillator_s_law():
    fit = dict(f_hz=3.9995e9, code=446, kd_hz=0.29e6, band=28, k_band=0.0348)
    assert loop.behav_dco_hz(fit, 28, 446) == pytest.approx(3.9995e9)
    assert loop.behav_dco_hz(fit, 28, 456) == pytest.approx(3.9995e9 + 10 * 0.29e6)
    assert loop.behav_dco_hz(fit, 16, 512) == pytest.approx(
        (3.9995e9 + 66 * 0.29e6) * (1 - 12 * 0.0348))


def test_settle_first_edges_on_a_ring_on_the_channel():
    # reset band and code on the channel: CKC at 2 GHz from SETTLE_PHI0_CKC at t = 0, so every
    # REF edge has one residue; the error is the prediction's from the first REF after release
    mtdc = fake_tdc()
    cfg = loop.logic_config(dict(band=16, preset=512, f0=3, trim=8))
    for t0 in (2.0e-9, 2.13e-9, 2.41e-9, 2.77e-9):
        e, dist = loop.settle_first_edges(t0, STEADY_FIT, mtdc, cfg)
        t_first = t0 + 2 * loop.T_REF_S                     # 22..23 ns, after release at 20
        assert e == loop.predict_first_error(t_first, loop.SETTLE_PHI0_CKC, 2e9, 2e9, mtdc, cfg,
                                             loop.SETTLE_SWITCH_S)[0]
        phi = loop.SETTLE_PHI0_CKC + 2e9 * (t_first + 2 * loop.T_REF_S + loop.REF_MID_S)
        r = mtdc.count_residue(phi, 0.5e-9)[1]
        assert dist == pytest.approx(min(r + 0.1, 0.9 - r))


def test_choose_settle_t_ref0_is_clear_of_the_seam_with_the_error_sought(monkeypatch):
    mtdc = fake_tdc()
    cfg = loop.logic_config(dict(band=16, preset=512, f0=3, trim=8))
    t, e, width = loop.choose_settle_t_ref0(STEADY_FIT, mtdc, cfg)
    e_t, dist = loop.settle_first_edges(t, STEADY_FIT, mtdc, cfg)
    assert e == e_t and width > 0
    assert dist >= loop.SEAM_CLEAR_TC + loop.SETTLE_MARGIN_TC
    assert abs(e) <= loop.SETTLE_E_FIRST_LSB[1]
    # where |e| of 2 LSB is out of reach clear of the seam, the seam rule comes first
    clear = [loop.settle_first_edges(x, STEADY_FIT, mtdc, cfg) for x in
             np.arange(2e-9, 3e-9, 2e-12)]
    top = max(abs(a) for a, d in clear if d >= loop.SEAM_CLEAR_TC + loop.SETTLE_MARGIN_TC)
    assert abs(e) >= min(top, loop.SETTLE_E_FIRST_LSB[0])
    monkeypatch.setattr(loop, "SEAM_CLEAR_TC", 0.6)            # no residue is 0.6 Tc away
    with pytest.raises(spice.SimError, match="clear of the seam"):
        loop.choose_settle_t_ref0(STEADY_FIT, mtdc, cfg)


# ---------------------------------------------------------------- R19 and the start's window

def test_lock_count_err_is_the_step_against_half_fcw_over_the_cycles_in_lock():
    steps = [19, 21, 20, 20, 21, 20, 20]
    # cycles 2..5 in lock: steps 20, 20, 21, 20
    assert loop.lock_count_err(steps, 2, 4, fcw=40) == 1.0
    assert loop.lock_count_err(steps, 2, 2, fcw=40) == 0.0
    # a step that wraps the 6-bit count still reads its distance
    assert loop.lock_count_err([63, 21], 0, 2, fcw=2) == 20.0
    with pytest.raises(MeasureError, match="no count step"):
        loop.lock_count_err(steps, 7, 2, fcw=40)


@pytest.mark.parametrize("r, ok", [([0.3, 0.5], True), ([0.10, 0.5], False),
                                   ([-0.05, 0.5], False), ([0.78, 0.2], False),
                                   ([0.125, 0.775], True), ([], False)])
def test_clear_of_window_keeps_ref_off_both_sides_of_the_late_window(r, ok):
    # seam -0.1: REF up to 0.1 Tc after a CKC edge is taken late; r in [0.125, 0.775] is clear
    assert loop.clear_of_window(r, -0.1) is ok


def test_choose_clear_t_ref0_keeps_the_window_before_the_error():
    # the residue walks down 1 Tc over 0.5 ns; e = 8 (r - 0.45): |e| in 2..3 at r 0.7..0.825
    # and 0.075..0.2; clear (seam -0.1) only r <= 0.775 and >= 0.125
    def predict(t, res):
        r = 0.95 - ((t - 2.0e-9) / 0.5e-9) % 1.0
        res.extend([r, r])
        return 8 * (r - 0.45), 0
    t, e, width = loop.choose_clear_t_ref0(predict, -0.1, 2.0e-9, 2.5e-9, 1e-12)
    assert 2.0 <= abs(e) <= 3.0
    r = 0.95 - (t - 2.0e-9) / 0.5e-9
    assert 0.125 <= r <= 0.775
    # the lock point r - e/8 = 0.45 is clear: both signs allowed, e > 0 (r 0.7..0.775) the
    # longer run; with the lock point at 0.2, e > 0 from r 0.45..0.575 walks REF to it, and
    # e < 0 from r -0.175..-0.05 starts inside the window
    def near(t, res):
        r = 0.95 - ((t - 2.0e-9) / 0.5e-9) % 1.0
        res.extend([r, r])
        return 8 * (r - 0.2), 0
    t, e, _ = loop.choose_clear_t_ref0(near, -0.1, 2.0e-9, 2.5e-9, 1e-12)
    assert 2.0 <= e <= 3.0
    # the first error's sign is the bench's: a leading start, clear only from r 0.125 to the
    # lock point, reaches |e| 0.6 at most, and the window comes first
    e = loop.choose_clear_t_ref0(near, -0.1, 2.0e-9, 2.5e-9, 1e-12, sign=-1)[1]
    assert -0.65 < e < 0
    # with the lock point at 0.45 a leading start (r 0.075..0.2) is clear from r 0.125 on
    t, e, _ = loop.choose_clear_t_ref0(predict, -0.1, 2.0e-9, 2.5e-9, 1e-12, sign=-1)
    assert -3.0 <= e <= -2.0
    # a lock point inside the window: no start is clear
    def stuck(t, res):
        res.extend([0.5, 0.5])
        return 8 * (0.5 - 0.05), 0
    with pytest.raises(spice.SimError, match="late window"):
        loop.choose_clear_t_ref0(stuck, -0.1, 2.0e-9, 2.1e-9, 10e-12)
    # where no clear instant reaches 2 LSB the largest clear |e| is taken
    def small(t, res):
        res.extend([0.5, 0.5])
        return 1.2, 0                     # its lock point 0.35
    assert loop.choose_clear_t_ref0(small, -0.1, 2.0e-9, 2.1e-9, 10e-12)[1] == 1.2
    def inside(t, res):
        res.extend([0.05, 0.5])
        return 2.5, 0
    with pytest.raises(spice.SimError, match="late window"):
        loop.choose_clear_t_ref0(inside, -0.1, 2.0e-9, 2.1e-9, 10e-12)
