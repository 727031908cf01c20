"""Tests of the model's DCO law (model/dco.py) on points whose law is known, and of the plant
holding one code: it must run at the frequency it was given.

Tolerances catch a factor of 2 or a sign; garbled or missing input must fail.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from model.dco import (dco_frequency_hz, dco_law_fit, dco_law_from_code_table,  # noqa: E402
                       kd_hz_per_lsb)
from model.figures import i_edges_s  # noqa: E402
from model.inputs import ModelError  # noqa: E402
from model.loop import run_loop  # noqa: E402
from model.plant import Plant  # noqa: E402
from model_stand_ins import ConstantController, linear_law  # noqa: E402

KD = 0.35e6


def test_linear_law_gives_its_points_and_slope():
    law = linear_law(3.8e9, KD, bands=(3, 4))
    assert dco_frequency_hz(law, 3, 700) == pytest.approx(3.8e9 + KD * 700, rel=1e-12)
    assert kd_hz_per_lsb(law, 4, 512) == pytest.approx(KD, rel=1e-9)
    assert kd_hz_per_lsb(law, 4, 0) == pytest.approx(KD, rel=1e-9)       # cut at the end


def test_quadratic_law_is_recovered_and_each_band_is_its_own():
    c = np.array([400, 450, 500, 550, 600])
    f5 = 4.0e9 + 0.3e6 * (c - 500) + 200.0 * (c - 500) ** 2
    f6 = 3.9e9 - 0.2e6 * (c - 500)                       # another band, falling
    law = dco_law_fit(np.r_[[5] * 5, [6] * 5], np.r_[c, c], np.r_[f5, f6], order=2)
    assert dco_frequency_hz(law, 5, 520) == pytest.approx(4.0e9 + 0.3e6 * 20 + 200 * 400,
                                                          rel=1e-11)
    # the slope at 500 is the linear term alone: a factor of 2 or a sign would show
    assert kd_hz_per_lsb(law, 5, 500) == pytest.approx(0.3e6, rel=1e-6)
    assert kd_hz_per_lsb(law, 6, 500) == pytest.approx(-0.2e6, rel=1e-6)


def test_band_with_two_codes_gets_a_line():
    law = dco_law_fit([7, 7], [0, 1023], [3.5e9, 3.9e9], order=2)
    assert law.order[7] == 1
    assert dco_frequency_hz(law, 7, 1023) == pytest.approx(3.9e9, rel=1e-12)


def test_code_table_carries_a_missing_unit_into_the_law():
    # tail current falls 77 nA a code (dac block); bit 5 lost 3 of its 32 units
    code = np.arange(1024)
    units = 1023 - code - 3 * ((code >> 5) & 1)
    itail = units * 77e-9
    # measured points: the frequency rises as the tail current falls, 4.0 GHz at 1023 units less
    pts_c = np.array([0, 300, 700, 1023])
    pts_f = 4.0e9 - 0.35e6 * (itail[pts_c] / 77e-9)
    law = dco_law_from_code_table(itail, [9] * 4, pts_c, pts_f)
    def step(c):
        return dco_frequency_hz(law, 9, c + 1) - dco_frequency_hz(law, 9, c)
    assert step(32) == pytest.approx(0.35e6, rel=1e-6)
    assert step(31) == pytest.approx(0.35e6 * (1 + 3), rel=1e-6)      # bit 5 on: 3 units less
    assert step(63) == pytest.approx(0.35e6 * (1 - 3), rel=1e-6)      # bit 5 off: it falls


@pytest.mark.parametrize("fcw", [32, 37, 40])
def test_plant_at_a_constant_code_runs_at_the_frequency_it_was_given(fcw):
    code = 300
    f_given = fcw * 100e6 + 1.234e6
    law = linear_law(f_given - KD * code, KD)
    plant = Plant(law, fcw, gain16=10.0, crossing_offset_s=0.3e-9, dac=code)
    ctl = ConstantController(code)
    trace = run_loop(ctl, plant, 300)
    e = i_edges_s(trace, trace.t_ref_s[10], trace.t_ref_s[-1])
    f_i = (e.size - 1) / (e[-1] - e[0])
    assert 2 * f_i == pytest.approx(f_given, rel=1e-9)               # I = DCO/2
    # the count steps FCW/2 a cycle (1.234 MHz off: 0.006 counts a cycle)
    assert set(np.diff(trace.count[10:])) <= {fcw // 2, fcw // 2 + 1, (fcw + 1) // 2}
    assert np.mean(np.diff(trace.count)) == pytest.approx(f_given / 2 / 100e6, abs=0.01)
    assert ctl.edges == 300


@pytest.mark.parametrize("bad", [
    dict(band=[1, 1], code=[0, 1023], f_hz=[3e9]),                  # unequal lengths
    dict(band=[1, 1], code=[0, 1024], f_hz=[3e9, 4e9]),             # code out of range
    dict(band=[1, 1], code=[0, 1.5], f_hz=[3e9, 4e9]),              # not a whole code
    dict(band=[1, 1], code=[5, 5], f_hz=[3e9, 3e9]),                # one distinct code
    dict(band=[1, 1], code=[0, 1023], f_hz=[3e9, np.nan]),          # garbled
    dict(band=[32, 32], code=[0, 1023], f_hz=[3e9, 4e9]),           # band out of range
    dict(band=[], code=[], f_hz=[]),                                # nothing
])
def test_garbled_points_fail(bad):
    with pytest.raises(ModelError):
        dco_law_fit(**bad)


def test_unfitted_band_and_short_code_table_fail():
    law = linear_law(3.8e9, KD, bands=(3,))
    with pytest.raises(ModelError):
        dco_frequency_hz(law, 4, 10)
    with pytest.raises(ModelError):
        dco_frequency_hz(law, 3, 1024)
    with pytest.raises(ModelError):
        dco_law_from_code_table(np.arange(1000.0), [3, 3], [0, 1], [3e9, 3.1e9])
    with pytest.raises(ModelError):
        dco_law_from_code_table(np.ones(1024), [3, 3], [0, 1], [3e9, 3.1e9])


def test_default_kd_is_the_mean_gain_across_a_non_monotonic_dac_step():
    # bit 6 weighing 32 units, not 64: the table falls by 32 units where code 63 carries into 64
    codes = np.arange(1024)
    table = codes - 32.0 * ((codes >> 6) & 1)
    c = np.array([0, 256, 512, 768, 1023])
    law = dco_law_from_code_table(table, [4] * 5, c, 3.8e9 + KD * table[c])
    assert kd_hz_per_lsb(law, 4, 64, span_codes=8) < 0                 # one step's slope
    assert kd_hz_per_lsb(law, 4, 64) == pytest.approx(KD * (table[128] - table[0]) / 128,
                                                      rel=1e-6)
    assert kd_hz_per_lsb(law, 4, 64) > 0.5 * KD
