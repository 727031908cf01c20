"""Tests of the model's counter and TDC (model/tdc.py, model/plant.py) with known answers:
Gray words, the TA gain law, the fine code and its time-out, and the phase that the logic
decodes from the plant's words (architecture: theta = 8 cnt_r - (f - f0)).
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from model.inputs import ModelError  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.tdc import (crossing_offset_from_f0_s, fine_code, gray, gray_to_bin,  # noqa: E402
                       residue_tc, ta_gain, tdc_offset_counts, timeout_counts)
from model_stand_ins import linear_law  # noqa: E402


def test_gray_words_round_trip_and_step_one_bit():
    for n in range(200):
        assert gray_to_bin(gray(n)) == n % 64
        assert bin(gray(n) ^ gray(n + 1)).count("1") == 1
    assert gray(2) == 3 and gray(5) == 7


def test_garbled_gray_word_fails():
    for g in (64, -1, 3.0, None):
        with pytest.raises(ModelError):
            gray_to_bin(g)


def test_ta_gain_follows_the_fast_current():
    assert ta_gain(10.0, 16) == pytest.approx(10.0)
    assert ta_gain(10.0, 0) == pytest.approx(6.0)
    assert ta_gain(10.0, 8) == pytest.approx(8.0)
    for n in (-1, 17, 2.5):
        with pytest.raises(ModelError):
            ta_gain(10.0, n)


def test_timeout_counts_follow_the_channel():
    assert timeout_counts(40) == 16 and timeout_counts(32) == 12 and timeout_counts(33) == 12


def test_fine_code_and_time_out():
    assert fine_code(0.5, 8.0, 3.0, 16) == (7, 0)
    assert fine_code(0.99, 8.0, 3.0, 16) == (10, 0)
    assert fine_code(0.0, 8.0, 3.0, 16) == (3, 0)
    assert fine_code(0.9, 10.0, 7.5, 16) == (16, 1)        # 16.5: forced at the time-out
    assert fine_code(0.84, 10.0, 7.5, 16) == (15, 0)
    # the comparator's delay of one Tc and the two retimer edges
    assert tdc_offset_counts(0.5e-9, 0.5e-9) == pytest.approx(3.0)
    # and back from the lowest code, mid-bin: f0 = 3 is t_x = 1.5 Tc, whose f0 is 3 again
    tx = crossing_offset_from_f0_s(3, 0.5e-9)
    assert tx == pytest.approx(0.75e-9)
    assert fine_code(0.0, 8.0, tdc_offset_counts(tx, 0.5e-9), 16) == (3, 0)


def test_measured_code_edges_move_the_code():
    inl = {7: 0.3, 8: -0.2}
    assert fine_code(0.5, 8.0, 3.0, 16, inl) == (6, 0)          # x = 7.0, below 7.3
    assert fine_code(0.5375, 8.0, 3.0, 16, inl) == (7, 0)       # x = 7.3
    assert fine_code(0.475, 8.0, 3.0, 16, inl) == (6, 0)        # x = 6.8
    assert fine_code(0.6125, 8.0, 3.0, 16, inl) == (8, 0)       # x = 7.9, above 7.8
    assert fine_code(0.3, 8.0, 3.0, 16, inl) == (5, 0)          # other codes are ideal
    law = linear_law(4e9, 1.0)
    for bad in ({7: 1.0}, {7: float("nan")}, {7: 0.6, 8: -0.5}, {"x": 0.1}):
        with pytest.raises(ModelError):
            Plant(law, 40, gain16=10.0, crossing_offset_s=0.5e-9, dac=0, inl_counts=bad)


def test_residue_is_ref_to_the_next_ckc_edge():
    assert residue_tc(10.25) == pytest.approx(0.75)
    assert residue_tc(10.0) == 0.0


@pytest.mark.parametrize("fcw", [32, 40])
def test_words_decode_to_the_dco_phase(fcw):
    # G = 8 at trim 8 (G16 = 10); offset of exactly 3 counts, so f0 = 3
    law = linear_law(fcw * 100e6, 0.0 + 1.0, bands=(16,))
    plant = Plant(law, fcw, gain16=10.0, crossing_offset_s=2.0 / (fcw * 100e6), trim=8, dac=0)
    rng = np.random.default_rng(5)
    for t in np.sort(rng.uniform(1e-9, 1e-6, 200)):
        w = plant.sample(t)
        phi_c = w.phase_dco_cycles / 2
        r, tt = gray_to_bin(w.cnt_r_gray), gray_to_bin(w.cnt_t_gray)
        f = (tt - r) % 64
        theta = (8 * r - (f - 3)) % 512
        # theta = 8 n - floor(8 r) lies within one LSB above 8 phi_c (mod 512)
        d = (theta - 8 * phi_c) % 512
        assert 0 <= d < 1 + 1e-9
        assert w.t_ckr_s == pytest.approx(t + w.residue_tc * 2 / (fcw * 100e6))
        assert math.isclose(w.count - phi_c, w.residue_tc)


def test_sample_error_adds_one_count():
    law = linear_law(4e9, 1.0)
    plant = Plant(law, 40, gain16=10.0, crossing_offset_s=0.5e-9, dac=0)
    a = plant.sample(3.3e-9)
    b = plant.sample(3.3e-9, cnt_r_error=1)
    assert gray_to_bin(b.cnt_r_gray) == (gray_to_bin(a.cnt_r_gray) + 1) % 64
    assert b.cnt_t_gray == a.cnt_t_gray


def test_plant_rejects_a_garbled_set_up():
    law = linear_law(4e9, 1.0)
    for kw in (dict(fcw=41), dict(fcw=40.0), dict(gain16=0.0), dict(gain16=float("nan")),
               dict(trim=17), dict(band=3)):
        args = dict(law=law, fcw=40, gain16=10.0, crossing_offset_s=0.5e-9)
        args.update(kw)
        with pytest.raises(ModelError):
            Plant(**args)
