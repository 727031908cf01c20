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
    assert asked["logic"]["trim"] == loop.TRIM_NOMINAL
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
